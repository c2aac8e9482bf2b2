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

Figures from the `signoff run` of `.ci/run` on a fresh clone of commit e8ccf41 (the run of
e910568 gave the same), with the output
driver simulated from its extracted layout and the other blocks from their schematics, and with
the codes that the lane's own sequencer found on the link model at each corner. The "schematic"
column gives the figure of the CI run of ddc2e75, before the layout and the return-loss attempts,
where it moved. The lane compares 130 bits of PRBS7 after 132 bits of start-up. A run this short
proves no low error rate, and ngspice's devices are silent in transient, so the bit count is given
with every error figure. The driver and clock rows are 3 sigma of eight fixed-seed mismatch samples.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 (slow corners) | 285 | 216 | 265 | 334 |
| the same, schematic driver (ddc2e75) | | 331 | 252 | 308 | 396 |
| Far-end eye width, UI | at least 0.60 (slow corners) | 0.89 | 0.87 | 0.90 | 0.93 |
| Model's eye height, mVppd (error) | within 20 % | 285 (4.1 %) | 234 (5.4 %) | 277 (0.1 %) | 326 (5.6 %) |
| Driver-rail ripple, mVpp | at most 40 | 1.4 | 1.2 | 1.4 | 1.6 |
| Pad common mode, mVpp |  | 32 | 28 | 37 | 35 |
| Energy, pJ/bit (VDDA, VDDD, VDDDRV) | at most 35 (tt) | 27.1 (21.3, 0.5, 5.3) | 22.6 | 22.5 | 33.7 |
| Eye width at 1e-12, UI, model estimate | at least 0.45 | 0.66 | 0.73 | 0.68 | 0.65 |
| Output resistance, 3 sigma, ohm | 45 to 55 | 45.43 to 53.83 | 46.72 to 54.44 | 45.89 to 53.15 | 41.09 to 57.03 (missed) |
| Output resistance without mismatch, ohm |  | 48.83 to 51.83 | 49.26 to 53.42 | 48.35 to 51.12 | 45.12 to 52.90 |
| Return loss 0.1 to 2 GHz, dB, 0.4 and 1.2 nH | at least 10 | 10.8, 13.2 | 10.1, 12.4 | 10.8, 13.5 | 10.3, 12.0 |
| Return loss 2 to 4 GHz, dB, 0.4 and 1.2 nH | at least 6 | 5.7, 6.0 (missed) | 4.8, 5.1 (missed) | 5.6, 6.0 (missed) | 5.9, 6.0 (missed) |
| De-emphasis range, largest step, dB | at least 6, at most 1 | 6.89, 0.899 | 6.88, 0.893 | 6.90, 0.890 | 6.88, 0.895 |
| Overshoot at amp 0, % (stretch) | at most 10 | 4.4 | 13.0 | 12.8 | 0.0 |
| Duty error after trim from 45 and 55 %, 3 sigma, % | -2 to +2 | -1.13 to +1.05 | -1.48 to +0.99 | -1.17 to +0.75 | -1.10 to +0.62 |
| Codes: rtrim, cal, dcc, rphase, post |  | 30, 82, 0, 1, 8 | 5, 161, 0, 1, 9 | 5, 88, 0, 1, 8 | 55, 27, 0, 0, 8 |

The model's eye width at 1e-12 is an estimate: peak-distortion analysis of the transistor pulse
responses, less 2 ps rms of random jitter at 1e-12, the duty error left after trim, and the
driver-rail ripple turned into jitter through the driver's measured delay against its rail. The
logic bench runs 23 cases with 0 failures, and its reset test finds 0 unknown outputs. The drawn
driver passes DRC in the kit's KLayout deck and in Magic's full rules, and matches its schematic in
LVS (`signoff/tx_driver.toml`). Its four planted faults' catches and misses are in `signoff/pending`.

The extracted driver's eye height is 14 to 16 % below the schematic's at every corner. The layout
puts about 0.1 pF of metal on each pad and 0.15 pF on each follower gate (GP, GN), and the return-loss
attempts narrowed the switch pairs, which switch about 2 % less current; both slow the edge into the
channel, and the model, fed from the same extracted driver, follows within 5.6 %. The output-resistance
rows are met at tt, ss_hot and ss_cold and missed at ff_cold after three recorded attempts, where the
driver's own spread over codes and levels before mismatch (7.8 ohm) is the larger part. The return
loss from 2 to 4 GHz misses by up to 1.2 dB after four recorded attempts on the pad capacitance
(`doc/output_stage.md`). Every open row and every part not built yet is listed in `signoff/pending`
with its reason, and CI prints the list.

![drawn output driver](doc/layout_tx_driver.png)

### CPU time

From the CI run on a fresh clone of e910568 (the figures above came out the same to the digit),
on this machine's eight cores with nothing else running (`scripts/cpu_table.py` and the shell's
`times`):

| Bench | Runs in CI | CPU s a run | Budget a run |
|---|---|---|---|
| lane (training and the whole lane) | 4 | up to 1264 | |
| model | 4 | up to 307 (tt) | 240 |
| driver | 36 | up to 306 | 90 |
| clock | 32 | up to 90 | 120 |
| driver_rl, in both configurations | 16 | up to 8 | 30 |
| driver_step | 4 | up to 15 | 30 |
| logic | 1 | 17 | |

The benches took 268.7 CPU minutes and the whole of `.ci/run` 280.6 (277 min 14 s user and
3 min 25 s system) in 49 min 55 s, over the 240 that CI may use. The clock bench, whose code has not
changed since the CI run of c54b779 (232.8 CPU minutes in all, 1865 s for the clock bench), took
2318 s here, 24 % more, so the same work measures slower on this machine now, and the rest of the
rise is the extracted driver (the driver bench is about 18 % slower on it than on the schematic in
runs side by side), the return-loss and overshoot benches and the drawn block's own checks. The
budget stands in `signoff/pending` (ci_budget), with the driver bench, the model at tt and the flow
bench, which is built but costs 1230 CPU s a run and is not yet in CI.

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
make flow                  # the logic through OpenROAD-flow-scripts (by hand, not in CI)
make datasheet RUN=build/signoff       # doc/datasheet.md from a whole sign-off run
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
- `doc/flow.md`: the logic through OpenROAD-flow-scripts
- `doc/datasheet.md`: the datasheet, generated from a sign-off run by `scripts/datasheet.py`
- `doc/logic.md`: register block and bring-up sequencer, and the logic bench
- `doc/model.md`: the link model, its inputs and budgets
- `doc/lane.md`: the lane bench and its runs
- `doc/crossed_corners.md`: block benches at crossed corners
