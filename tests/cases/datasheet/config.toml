kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[bench]]
name = "lane"
command = "python3 -m tellen.lane"
cell = ["clk_in", "tx_driver"]

[[bench]]
name = "model"
command = "python3 -m tellen.model"
cell = ["clk_in", "tx_driver"]

[[bench]]
name = "driver"
command = "python3 -m tellen.driver"
cell = ["tx_driver", "zcal"]

[[spec]]
name = "eye_height"
about = "Far-end eye height"
figure = "lane.eye_height_mvppd"
min = 150
unit = "mVppd"
corners = ["ss_hot"]

[[spec]]
name = "rout_low"
about = "Output resistance, lowest"
figure = "driver.rout_min_ohm"
min = 45
unit = "ohm"
samples = 8
statistic = "3sigma"

[[spec]]
name = "return_loss_4g"
about = "Return loss from 2 to 4 GHz, extracted"
figure = "driver_rl.rl_4g_db"
min = 6
unit = "dB"
at = { lbond = ["0.4n", "1.2n"] }

[[spec]]
name = "eye_width_1e12"
about = "Eye width at an estimated 1e-12 error rate (model)"
figure = "model.eye_width_1e12_ui"
min = 0.45
unit = "UI"

[[spec]]
name = "logic_bench"
about = "Logic bench failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]

[[spec]]
name = "overshoot"
about = "Overshoot at minimum amplitude"
figure = "driver_step.overshoot_pct"
max = 10
unit = "%"
stretch = true
