"""Report readers of the flow bench and the netlist wrapper for the bring-up."""

import pytest

from tellen import flow
from tellen.bench import BenchError

DRC = """violation type: Short
	srcs: net:_1168_ net:logic_block.registers.timeout_startup\\[14\\]
	bbox = (107.7550, 232.2750) - (107.8000, 232.5050) on Layer met1
violation type: Metal Spacing
	srcs: net:_1224_ net:net266
	bbox = (132.0900, 120.9400) - (132.4100, 121.0700) on Layer met2
"""


def path(startpoint, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: {startpoint} (rising edge-triggered flip-flop clocked by clk125)
Endpoint: logic_block.sequencer.dcc[4]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk125)
Path Group: clk125
Path Type: max
Corner: slow

   Delay     Time   Description
-----------------------------------------------------------
   0.300    0.300   clock clk125 (rise edge)
   0.890    3.294 v logic_block.sequencer.state[0]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_2)
            9.876   data required time
-----------------------------------------------------------
{slack:12.3f}   slack ({state})

"""


def write(folder, name, text):
    target = folder / name
    target.write_text(text)
    return target


def test_drc_report_counts_markers(tmp_path):
    assert flow.route_violations(write(tmp_path, "drc.rpt", DRC)) == 2
    assert flow.route_violations(write(tmp_path, "clean.rpt", "")) == 0


def test_drc_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.route_violations(tmp_path / "none.rpt")
    with pytest.raises(BenchError):
        flow.route_violations(write(tmp_path, "bad.rpt", DRC + "[ERROR DRT-0001] aborted\n"))


ANTENNA = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
detailed_route -output_drc 5_route_drc.rpt
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def test_antenna_nets_from_the_last_check(tmp_path):
    assert flow.antenna_violations(write(tmp_path, "route.log", ANTENNA)) == 1
    with pytest.raises(BenchError):
        flow.antenna_violations(write(tmp_path, "none.log", "detailed_route\n"))
    with pytest.raises(BenchError):
        flow.antenna_violations(tmp_path / "missing.log")


def test_worst_slack_is_the_lowest_in_either_order(tmp_path):
    for first, second in ((1.234, -0.456), (-0.456, 1.234)):
        report = write(tmp_path, "setup.rpt", path("a", first) + path("b", second))
        assert flow.worst_slack(report) == -0.456
    assert flow.worst_slack(write(tmp_path, "met.rpt", path("a", 2.5) + path("b", 0.75))) == 0.75


def test_negative_slack_reads_negative(tmp_path):
    assert flow.worst_slack(write(tmp_path, "hold.rpt", path("a", -4.02))) == -4.02


def test_timing_report_missing_empty_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.worst_slack(tmp_path / "none.rpt")
    with pytest.raises(BenchError):
        flow.worst_slack(write(tmp_path, "empty.rpt", "No paths found.\n"))
    with pytest.raises(BenchError):
        flow.worst_slack(write(tmp_path, "garbled.rpt", path("a", 1.0).replace("1.000   slack", "1.0x0   slack")))
    with pytest.raises(BenchError):
        flow.worst_slack(write(tmp_path, "sign.rpt", path("a", 1.0).replace("(MET)", "(VIOLATED)")))
    with pytest.raises(BenchError):
        flow.worst_slack(write(tmp_path, "cut.rpt", path("a", 1.0) + path("b", 2.0).split("-----")[0]))


def test_derate_from_the_written_constraints(tmp_path):
    sdc = "create_clock -name clk -period 8.0000 [get_ports {clk}]\n"
    assert flow.derate_pct(write(tmp_path, "a.sdc", sdc + "set_timing_derate -early 0.9500\n"
                                 "set_timing_derate -late 1.0500\n")) == pytest.approx(5.0)
    assert flow.derate_pct(write(tmp_path, "b.sdc", sdc + "set_timing_derate -early 0.9000\n"
                                 "set_timing_derate -late 1.0500\n")) == pytest.approx(5.0)
    assert flow.derate_pct(write(tmp_path, "c.sdc", sdc + "set_timing_derate -early 0.9000\n"
                                 "set_timing_derate -late 1.1000\n")) == pytest.approx(10.0)
    # late on cells alone leaves the nets underated
    assert flow.derate_pct(write(tmp_path, "d.sdc", sdc + "set_timing_derate -early 0.9500\n"
                                 "set_timing_derate -cell_delay -late 1.0500\n")) == 0.0


def test_derate_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.derate_pct(tmp_path / "none.sdc")
    with pytest.raises(BenchError):
        flow.derate_pct(write(tmp_path, "none.sdc", "create_clock -period 8 [get_ports clk]\n"))
    with pytest.raises(BenchError):
        flow.derate_pct(write(tmp_path, "bad.sdc", "set_timing_derate -early -late 0.95\n"))


def test_figures_need_every_report(tmp_path):
    results, reports, logs = flow.flow_folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    write(logs, "5_2_route.log", ANTENNA)
    write(reports, "5_route_drc.rpt", DRC)
    write(reports, "timing_constraints.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    for corner, setup, hold in (("slow", -0.25, 0.31), ("fast", 3.5, 0.12)):
        write(reports, f"timing_{corner}_setup.rpt", path("a", setup))
        write(reports, f"timing_{corner}_hold.rpt", path("a", hold))
    assert flow.flow_figures(tmp_path) == {
        "route_violations": 3, "drc_markers": 2, "antenna_nets": 1, "derate_pct": 5.0, "setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.31,
        "setup_slack_fast_ns": 3.5, "hold_slack_fast_ns": 0.12}
    (reports / "timing_fast_hold.rpt").unlink()
    with pytest.raises(BenchError):
        flow.flow_figures(tmp_path)



ROUTE_LOG = """detailed_route -output_drc 5_route_drc.rpt -or_seed 1 -verbose 1
[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 2153 pins.
[INFO DRT-0166] Complete pin access.
[INFO DRT-0267] cpu time = 00:01:57, elapsed time = 00:02:03, memory = 164.13 (MB), peak = 164.08 (MB)
[INFO DRT-0181] Start track assignment.
[INFO DRT-0267] cpu time = 00:00:04, elapsed time = 00:00:04, memory = 170.00 (MB), peak = 170.00 (MB)
[INFO DRT-0165] Start pin access.
[INFO DRT-0166] Complete pin access.
[INFO DRT-0267] cpu time = 01:00:01, elapsed time = 01:00:05, memory = 164.13 (MB), peak = 164.08 (MB)
Elapsed time: 2:31.08[h:]min:sec. CPU time: user 140.25 sys 1.50 (93%). Peak memory: 287340KB.
"""


def test_pin_access_passes_and_step_cpu(tmp_path):
    _, _, logs = flow.flow_folders(tmp_path)
    logs.mkdir(parents=True)
    write(logs, "5_2_route.log", ROUTE_LOG)
    write(logs, "5_1_grt.log", ROUTE_LOG.split("[INFO DRT-0181]")[0]
          + "Elapsed time: 0:40.00[h:]min:sec. CPU time: user 38.50 sys 0.50 (97%). Peak memory: 1KB.\n")
    assert flow.pin_access_cpu(logs / "5_2_route.log") == [117, 3601]
    steps, figures = flow.cpu_figures(tmp_path, 283.5)
    assert steps == {"5_1_grt": pytest.approx(39.0), "5_2_route": pytest.approx(141.75)}
    assert figures == {"route_cpu_s": 141.8, "route_share_pct": 50.0, "route_passes": 2,
                       "route_pin_access_cpu_s": 3718, "grt_pin_access_cpu_s": 117}


def test_cpu_logs_missing_or_garbled_fail(tmp_path):
    _, _, logs = flow.flow_folders(tmp_path)
    logs.mkdir(parents=True)
    write(logs, "5_1_grt.log", ROUTE_LOG)
    with pytest.raises(BenchError):
        flow.cpu_figures(tmp_path, 100.0)
    write(logs, "5_2_route.log", ROUTE_LOG.replace("Elapsed time", "Elapsed"))
    with pytest.raises(BenchError):
        flow.cpu_figures(tmp_path, 100.0)
    write(logs, "5_2_route.log", ROUTE_LOG.replace("cpu time = 00:01:57", "cpu time = 1:57"))
    with pytest.raises(BenchError):
        flow.pin_access_cpu(logs / "5_2_route.log")
    write(logs, "5_2_route.log", ROUTE_LOG.split("[INFO DRT-0267] cpu time = 01")[0])
    with pytest.raises(BenchError):
        flow.pin_access_cpu(logs / "5_2_route.log")

NETLIST = """
  sky130_fd_sc_hd__dfrtp_1 \\logic_block.sequencer.state[0]$_DFFE_PN0P_  (.CLK(clk));
  sky130_fd_sc_hd__dfrtp_1 \\logic_block.sequencer.state[1]$_DFFE_PN0P_  (.CLK(clk));
  sky130_fd_sc_hd__dfstp_1 \\logic_block.sequencer.state[10]$_DFF_PN1_  (.CLK(clk));
"""


def test_register_bits_found_by_exact_name():
    found = flow.register_instances(NETLIST, ["logic_block.sequencer.state[1]", "logic_block.sequencer.state[0]"])
    assert found == {"logic_block.sequencer.state[1]": "logic_block.sequencer.state[1]$_DFFE_PN0P_",
                     "logic_block.sequencer.state[0]": "logic_block.sequencer.state[0]$_DFFE_PN0P_"}
    with pytest.raises(BenchError):
        flow.register_instances(NETLIST, ["logic_block.sequencer.state[2]"])
