| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Far-end eye height | at least 150 | 252.41 | mVppd | ss_hot | 252.41 | 252.41 | met on the schematic |
| Output resistance, lowest | at least 45 | 42.958 | ohm | ss_hot, 3sigma of 8 samples | 42.958 | 50.584 | missed on the schematic |
| Return loss from 2 to 4 GHz, extracted | at least 6 | 4.7987 | dB | ss_hot lbond=0.4n | 4.7987 | 6.0399 | missed |
| Eye width at an estimated 1e-12 error rate (model) | at least 0.45 | 0.69434 | UI | tt | 0.69434 | 0.7715 | met on the schematic |
| Logic bench failures | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Overshoot at minimum amplitude | at most 10 |  | % |  |  |  | not measured (stretch) |
