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
Figures from the `signoff run` of `.ci/run` on a fresh clone of commit a448b49, with the output
driver simulated from its extracted layout and the other blocks from their schematics, and with
the codes that the lane's own sequencer found on the link model at each corner. That run had zcal's
ICALR mirror on 4/2 units, with which the bring-up of the lane and the model ended in its error state
at ss_hot. The mirror went back to the 1/0.5 units of the design before, so the ss_hot lane column
comes from `signoff sim signoff/tellen.toml lane --corner ss_hot` on the tree of commit e9bab75. On the committed zcal the driver was run with samples at ss_hot
only (`signoff sim signoff/tellen.toml driver --corner ss_hot --samples 3`, 48.06 to 53.74 ohm at
3 sigma of three samples). The lane compares 130 bits of PRBS7 after 132 bits of start-up. A run this short
proves no low error rate, and ngspice's devices are silent in transient, so the bit count is given
with every error figure. The driver and clock rows are 3 sigma of eight fixed-seed mismatch samples.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 (slow corners) | 269 | 211 | 263 | 316 |
| Far-end eye width, UI | at least 0.60 (slow corners) | 0.89 | 0.88 | 0.91 | 0.94 |
| Model's eye height, mVppd (error) | within 20 % | 268 (0.7 %) | 226 (6.7 %) | 260 (1.2 %) | 310 (1.9 %) |
| Driver-rail ripple, mVpp | at most 40 | 1.35 | 1.27 | 1.44 | 1.65 |
| Pad common mode, mVpp |  | 33 | 28 | 37 | 36 |
| Energy, pJ/bit | at most 35 (tt) | 27.2 | 22.6 | 22.5 | 33.7 |
| Eye width at 1e-12, UI, model estimate | at least 0.45 | 0.64 | 0.73 | 0.67 | 0.64 |
| Output resistance, 3 sigma, ohm (4/2 zcal units) | 45 to 55 | 45.8 to 54.8 | 46.9 to 55.04 (7 samples, missed) | 45.6 to 54.6 (7 samples) | 41.5 to 57.8 (missed) |
| Output resistance without mismatch, ohm (4/2 zcal units) |  | 49.01 to 51.53 | 49.53 to 53.19 | 48.44 to 50.78 | 44.59 to 51.36 |
| Static swing at amp 7, mVppd |  | 699 | 575 | 605 | 831 |
| Return loss 0.1 to 2 GHz, dB, 0.4 and 1.2 nH, worst of amp 0, 3, 6, 7 | at least 10 | 12.4, 15.3 | 12.1, 15.4 | 12.6, 15.7 | 11.7, 12.9 |
| Return loss 2 to 4 GHz, dB, 0.4 and 1.2 nH, worst of amp 0, 3, 6, 7 | at least 6 | 7.29, 7.87 | 6.66, 7.39 | 7.08, 7.76 | 7.39, 7.38 |
| Overshoot at amp 0, % (stretch) | at most 10 | 2.8 | 10.8 | 10.8 | 0.0 |
| Codes: rtrim, cal, dcc, rphase, post |  | 31, 82, 0, 1, 9 | 5, 161, 0, 1, 9 | 7, 87, 0, 1, 8 | 57, 26, 0, 0, 9 |

### CPU time

From the CI run on a fresh clone of a448b49, on eight cores with eight benches
running at once (`scripts/cpu_table.py`). The CPU seconds of a run grow with the load, and the lane
and model ran 40 to 50 % above the figures of the CI run of e910568.

| Bench | Runs in CI | CPU s a run | Budget a run |
|---|---|---|---|
| lane (training and the whole lane) | 4 | 1751 to 1964 | |
| model | 4 | 415 to 595 | 240 |
| driver, nominal | 4 | 359 to 429 | 300 |
| driver, mismatch sample | 32 | 97 to 126 | 90 |
| clock | 32 | 98 to 144 | 120 |
| driver_rl, in both configurations | 16 | 39 to 69 | 30 |
| driver_step | 4 | 21 to 25 | 30 |
<!-- end of the results from scripts/datasheet.py -->

The whole of `.ci/run` stays over the 240 CPU minutes that CI may use (`signoff/pending`,
ci_budget).

### The drawn driver and the open rows

The de-emphasis range (6.86 to 6.89 dB, largest step at most 0.895 dB), supply variation (at most
1.34 %) and duty rows are met at every corner. The datasheet gives every row with its run, but it is still the one
made from the CI run of e910568 (`signoff/pending`, datasheet_run). The return-loss rows
are met with 0.66 dB to spare, after the pad devices moved into one cluster with short pad buses and
the bypass gates (VBY) were pulled off at amp 7 ("Output stage", Attempts on the return-loss rows,
attempt 5). The output-resistance rows stay open at ff_cold after four recorded attempts: before any
mismatch the driver's two levels at amp 7 are 6.6 ohm apart there, and the causes and two proposed
tx_driver changes are in "Output stage" (Output resistance over levels). Every open row and every part
not built yet is listed in `signoff/pending` with its reason, and CI prints the list.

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
