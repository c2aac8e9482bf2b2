# tellen-drive

tellen-drive is a 4 Gb/s NRZ transmitter lane on SKY130 (1.8 V, -20 to 105 °C) for the retimer
chip of an optical module. It takes a 32-bit word at 125 MHz, serialises it at half rate, and
drives a flex and trace into the 50 Ω input of a modulator driver. The output stage is a
differential super-buffer: its 50 Ω is the 1/gm of source followers held at constant current,
so amplitude and the post-cursor tap move only bypass currents. Every block of the data and
clock path is transistors of the kit. The output driver is drawn in Magic and simulated from its
extracted netlist, and the other blocks are schematics. The
lane trains itself: its own SystemVerilog sequencer finds the calibration, duty and retime codes
on a link model built from block runs at each corner, the model picks the post-cursor preset, and
the transistor lane then carries PRBS7 through pads and channel with exactly those codes.

```
 word[31:0] @125 MHz -> 32:16 (RTL, 250 MHz) -> 16:8 -> 8:4 -> 4:2 -> cmos2cml -> retime (rphase) -> main 2:1 CML --+
                        CMOS tree, TSPC-clocked: 250 M, 500 M, 1 GHz      |                                         |
                                                                          +-> staggered CML latches -> post 2:1 ---+
                                                                                                                    v
 2 GHz bench clock -> clk_in (50 ohm, duty trim) -> clk_buf -> mux clock pins -> duty_det     predrv -> tx_driver -> pad
                         +-> cml2cmos -> TSPC /2 /2 /2 /2 (1 G, 500 M, 250 M, 125 M)                    ^     -> bond wire
                                            bias_dac <- cal code <- zcal (replica followers, trimmed res_high_po)  -> channel
```

## Results

<!-- results from scripts/datasheet.py: make datasheet rewrites everything down to the end marker -->
<!-- run: 816a881 tellen@9d84bbed9b7b tx_driver@968705ac45e0 -->

Figures from the `signoff run` of tellen and tx_driver on the tree at commit 816a881, finished 2026-12-22 00:36 UTC. `doc/datasheet.md` gives every row of that run at every corner. The lane runs with the codes that its own sequencer found on the link model at each corner and compares 130 bits of PRBS7, and the driver figures come from its runs without mismatch.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 bits | 130 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | at most 0 bits | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 mVppd (ss_hot, ss_cold) | 268.8 | 228.8 | 256.1 | 334.4 | 188.5 |
| Far-end eye width, UI | at least 0.6 UI (ss_hot, ss_cold) | 0.9242 | 0.8928 | 0.878 | 0.9301 | 0.8392 |
| Model's eye height, mVppd (error) | at most 20 % (tt, ss_hot, ss_cold, ff_cold) | 267.9 (0.3525 %) | 225.6 (1.41 %) | 261.2 (2.013 %) | 309.2 (7.521 %) | 201.6 (6.95 %) |
| Driver-rail ripple, mVpp | at most 40 mVpp (tt, ss_hot, ss_cold, ff_cold) | 1.347 | 1.243 | 1.412 | 1.624 | 1.102 |
| Pad common mode, mVpp |  | 34.03 | 29.55 | 38.15 | 37.69 | 17.69 |
| Energy, pJ/bit | at most 35 pJ/bit (tt) | 27.16 | 22.66 | 22.54 | 33.73 | 26.94 |
| Eye width at 1e-12, UI, model estimate | at least 0.45 UI (tt, ss_hot, ss_cold, ff_cold) | 0.6434 | 0.727 | 0.6751 | 0.6373 |  |
| Output resistance without mismatch, ohm |  | 48.94 to 51.62 | 49.34 to 53.1 | 48.32 to 50.94 | 46.04 to 53.34 |  |
| Static swing at amp 0 and amp 7, mVppd |  | 177.6, 697.4 | 147.3, 572.7 | 153.8, 601.9 | 210.2, 831.3 |  |
| Codes: rtrim, cal, dcc, rphase, post |  | 30, 82, 0, 1, 9 | 5, 161, 0, 1, 9 | 5, 88, 0, 1, 8 | 55, 27, 0, 0, 8 | 55, 92, 0, 1, 10 |

Rows that this run missed, with their figures:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot_lowv | Configuration and status |
|---|---|---|---|---|---|---|---|
| Output resistance per side after calibration, lowest over every code, level and side, mismatch included (mean ± 3σ of 8 mismatch samples) | at least 45 ohm | 45.54 to 51.86 | 47.37 to 51.2 | 45.46 to 51.24 | 41.45 to 49.67 |  | tellen, missed on the schematic |
| Output resistance per side after calibration, highest over every code, level and side, mismatch included (mean ± 3σ of 8 mismatch samples) | at most 55 ohm | 49.33 to 54.64 | 51.74 to 54.52 | 48.76 to 54.26 | 48.47 to 58.49 |  | tellen, missed on the schematic |
| Setup slack, slow corner, 5 % derate | at least 0 ns | -3.104 |  |  |  |  | tellen, missed |

### CPU time

CPU seconds of each bench run from its cpu_s line (`scripts/cpu_table.py`).

| Configuration | Bench | Runs | Least CPU s | Greatest CPU s | Total CPU s |
|---|---|---|---|---|---|
| tellen | clock, mismatch samples | 32 | 26 | 47 | 1212 |
| tellen | driver | 4 | 105 | 111 | 431 |
| tellen | driver, mismatch samples | 32 | 30 | 39 | 1094 |
| tellen | driver_rl | 8 | 5 | 7 | 51 |
| tellen | driver_step | 4 | 7 | 7 | 29 |
| tellen | flow | 1 | 824 | 824 | 824 |
| tellen | lane | 5 | 726 | 818 | 3786 |
| tellen | logic | 1 | 18 | 18 | 18 |
| tellen | model | 4 | 4 | 89 | 100 |
| tx_driver | driver_rl | 8 | 5 | 8 | 55 |

The benches took 7600 CPU s in all (126.7 CPU minutes).
<!-- end of the results from scripts/datasheet.py -->

That run of `.ci/run` took 136.9 CPU minutes in all (the shell's `times`) and 31 minutes on eight
cores, against the 240 CPU minutes that CI may use. The CI run of 970f4dd took 324.5 CPU minutes
for the same benches less the lane at ff_hot_lowv, because every bench took 2.1 to 3.3 times the
CPU seconds there, so the budget stays open (`signoff/pending`, ci_budget). The five lane runs take half
of it, and the flow 824 CPU s on one thread.

### The drawn driver and the open rows

The return-loss rows are met at every corner and both bond wires, after the pad devices moved into
one cluster with short pad buses and the bypass gates (VBY) were pulled off at amp 7 ("Output
stage", Attempts on the return-loss rows, attempt 5). The output-resistance rows stay open at
ff_cold after four recorded attempts: before any mismatch the driver's two levels at amp 7 are
about 7 ohm apart there, and the causes and two proposed tx_driver changes are in "Output stage"
(Output resistance over levels). The routed logic meets every flow row but setup at the slow
corner, where the sequencer's step time-out compare and the launch of the lane word are still too
slow ("Logic through the OpenROAD flow"). Every open row and every part not built yet is listed in
`signoff/pending` with its reason, and CI prints the list. `make sweep-codes` records the driver at
every code and the lane at post 0 and 11 (`doc/sweep_codes.md`).

![drawn output driver](doc/layout_tx_driver.png)

## Getting started

The project needs these EDA tools on PATH: ngspice 45 with XSPICE and Icarus
co-simulation, xschem, Magic, Icarus Verilog 13, Verilator, Yosys with read_slang, and `signoff`,
the sign-off command (which runs KLayout, Magic and Netgen for the drawn driver's checks). The
layout picture needs a Python with the klayout module (`$PYTHON_EXE`). `signoff` judges every figure against the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. The Python parts need numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb (`requirements.txt`).

```
make test                  # netlists, RTL image, the driver's GDS and extraction, lint, then the Python tests
make layout CORNER=ss_hot  # draw and extract the driver, sign it off (signoff/tx_driver.toml), then the lane
make lane CORNER=ss_hot    # training on the model, then PRBS7 through the transistor lane
make model CORNER=tt       # block runs, curves, bring-up and the link model alone
make driver CORNER=tt      # output resistance, de-emphasis and supply, eight mismatch samples
make clock CORNER=tt       # duty error after trim from 45 and 55 % inputs, eight samples
make logic                 # the logic bench: bring-up and failure cases, reset test
make curves RUN=build/signoff/tellen   # the model's curves of a sign-off run into tests/cases
make flow                  # the logic through OpenROAD-flow-scripts (by hand, not in CI)
make datasheet RUN=build/signoff       # doc/datasheet.md and the results above from a whole sign-off run
make sweep-codes           # the driver at every code, the lane at its preset and post 0 and 11 (not in CI)
```

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints the CPU time of every bench and `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf schematics, one cell a file |
| spice/ | hand-written SPICE above the leaves: divider, CMOS tree, clock path, retime, output stage, supply network, code pins, lane, and the generated channel |
| layout/ | the output driver's Magic script, its extraction script and the picture's generator |
| flow/ | the logic's OpenROAD flow script, its configuration, constraints and top |
| rtl/ | SystemVerilog: register block, bring-up sequencer, PRBS generator, 32:16 stage, the word source co-simulated in the lane |
| tellen/ | Python: channel generator, measurements, link model, its training and its bench, loops and bring-up runner, lane, driver and clock benches, the corner list read from the limits file |
| benches/ | plain ngspice decks of the lane, model, driver and clock benches, the logic bench, and block testbenches in `benches/blocks/` (`scripts/blocksim.sh DECK CORNER [NAME=VALUE]`) |
| signoff/ | the specification's locked rows, the two configurations (the lane and the drawn driver) and the pending list |
| tests/ | Python tests, curves and other inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, the design review and plots |

## Documents

- `doc/design_review.rst`: the review of the plan and what covers each finding
- `doc/output_stage.md`: super-buffer driver, pre-driver, calibration bridge, and the driver's layout (`doc/layout_tx_driver.png`, from `layout/plot.py`)
- `doc/cml_path.md`: CML latches, muxes, retime and clock path
- `doc/cmos_tree.md`: divider, CMOS serialiser and level converters
- `doc/bias_and_supply.md`: bias, calibration DAC, decoupling and duty detector
- `doc/channel.md`: the channel model
- `doc/rtl.md`: RTL and its co-simulation
- `doc/flow.md`: the logic through OpenROAD-flow-scripts
- `doc/datasheet.md`: the datasheet, generated from a sign-off run by `scripts/datasheet.py`
- `doc/sweep_codes.md`: the code sweep and its margin plot (`doc/sweep_margin.png`), generated by `scripts/sweep_codes.py`
- `doc/logic.md`: register block and bring-up sequencer, and the logic bench
- `doc/model.md`: the link model, its inputs and budgets
- `doc/lane.md`: the lane bench and its runs
- `doc/crossed_corners.md`: block benches at crossed corners
