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

Figures from the `signoff run` of `.ci/run` on a fresh clone of commit ddc2e75, on the
schematics (no layout is drawn yet), with the codes that the lane's own sequencer found on the
link model at each corner. The lane compares 130 bits of PRBS7 after 132 bits of start-up. A run
this short proves no low error rate, and ngspice's devices are silent in transient, so the bit
count is given with every error figure. The driver and clock rows are 3 sigma of eight fixed-seed
mismatch samples.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 (slow corners) | 331 | 252 | 308 | 396 |
| Far-end eye width, UI | at least 0.60 (slow corners) | 0.94 | 0.87 | 0.94 | 0.95 |
| Model's eye height, mVppd (error) | within 20 % | 328 (0.8 %) | 264 (4.8 %) | 303 (1.9 %) | 391 (1.4 %) |
| Driver-rail ripple, mVpp | at most 40 | 1.5 | 1.4 | 1.5 | 1.8 |
| Pad common mode, mVpp |  | 37 | 30 | 36 | 44 |
| Energy, pJ/bit | at most 35 (tt) | 27.2 | 22.7 | 22.6 | 33.7 |
| Eye width at 1e-12, UI, model estimate | at least 0.45 | 0.72 | 0.77 | 0.69 | 0.73 |
| Output resistance, 3 sigma, ohm | 45 to 55 | 46.63 to 54.25 | 46.44 to 55.25 (missed) | 47.71 to 52.93 | 42.96 to 56.80 (missed) |
| Output resistance without mismatch, ohm |  | 49.04 to 52.92 | 48.46 to 54.84 | 49.19 to 51.92 | 45.91 to 53.57 |
| De-emphasis range, largest step, dB | at least 6, at most 1 | 6.88, 0.898 | 6.83, 0.890 | 6.89, 0.885 | 6.90, 0.901 |
| Duty error after trim from 45 and 55 %, 3 sigma, % | -2 to +2 | -1.13 to +1.05 | -1.48 to +0.99 | -1.17 to +0.75 | -1.10 to +0.62 |
| Codes: rtrim, cal, dcc, rphase, post |  | 30, 82, 0, 1, 7 | 5, 161, 0, 1, 7 | 5, 88, 0, 1, 6 | 55, 27, 0, 0, 7 |

The model's eye width at 1e-12 is an estimate: peak-distortion analysis of the transistor pulse
responses, less 2 ps rms of random jitter at 1e-12, the duty error left after trim, and the
driver-rail ripple turned into jitter through the driver's measured delay against its rail. The
logic bench runs 23 cases with 0 failures, and its reset test finds 0 unknown outputs.

The output-resistance rows stay unmet at ss_hot (highest 55.25 ohm) and ff_cold (42.96 and
56.80 ohm) after three recorded attempts (`doc/output_stage.md`). Every sample now calibrates,
with its two SWAP searches at most 28 fine steps apart, and the rows are met at tt and ss_cold.
What is left at ss_hot and ff_cold is mostly the driver's own spread over codes and levels before
any mismatch (6.4 and 7.7 ohm, against 3.9 ohm at tt), which calibration moves but cannot narrow.
Every other open row and every part not built yet is listed in `signoff/pending` with its reason,
and CI prints the list.

### CPU time

From the same CI run on a fresh clone of ddc2e75, on this machine's eight cores (`scripts/cpu_table.py`
and the shell's `times`):

| Bench | Runs in CI | CPU s a run | Budget a run |
|---|---|---|---|
| lane (training and the whole lane) | 4 | 1115 to 1182, of which the lane deck 861 to 948 (3.26 to 3.59 s a simulated bit) | |
| model | 4 | 194 to 285 (tt 285) | 240 |
| driver | 36 | 124 to 201 | 90 |
| clock | 32 | 32 to 74 | 120 |
| logic | 1 | 16 | |
| the three planted faults | 6 | 22 to 293 | |

The benches took 218.8 CPU minutes and the whole of `.ci/run` 237.2 (234 min 10 s user and
2 min 59 s system), against 240, in 42 min 28 s. The driver bench (two ngspice sessions a sample)
and the model at tt are over their own budgets, and both stand in `signoff/pending`. CI prints each
bench's CPU time from its `cpu_s` line.

## Getting started

The project needs the machine's EDA tools on PATH: ngspice 45 with XSPICE and Icarus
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
```

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints the CPU time of every bench and `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf schematics, one cell a file |
| spice/ | hand-written SPICE above the leaves: divider, CMOS tree, clock path, retime, output stage, supply network, code pins, lane, and the generated channel |
| layout/ | the output driver's Magic script, its extraction script and the picture's generator |
| rtl/ | SystemVerilog: register block, bring-up sequencer, PRBS generator, 32:16 stage, the word source co-simulated in the lane |
| tellen/ | Python: channel generator, measurements, link model and its training, loops and bring-up runner, lane, driver and clock benches |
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
- `doc/logic.md`: register block and bring-up sequencer, and the logic bench
- `doc/model.md`: the link model, its inputs and budgets
- `doc/lane.md`: the lane bench and its runs
- `doc/crossed_corners.md`: block benches at crossed corners
