# tellen-drive

tellen-drive is a 4 Gb/s NRZ transmitter lane on SKY130 (1.8 V, -20 to 105 °C) for the retimer
chip of an optical module. It takes a 32-bit word at 125 MHz, serialises it at half rate, and
drives a flex and trace into the 50 Ω input of a modulator driver. The output stage is a
differential super-buffer: its 50 Ω is the 1/gm of source followers held at constant current,
so amplitude and the post-cursor tap move only bypass currents. Every block of the data and
clock path is transistors of the kit, on schematics (the driver's layout is not drawn yet). The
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

Figures from `signoff sim` runs of the lane, model, driver and clock benches made on 2026-12-20
on the schematics (no layout is drawn yet), with the codes that the lane's own sequencer found on
the link model at each corner. The lane compares 130 bits of PRBS7 after 132 bits of start-up. A
run this short proves no low error rate, and ngspice's devices are silent in transient, so the
bit count is given with every error figure. The lane runs at tt, ss_hot and ff_cold were made with
the final data path, before the last changes to clk_in's trim unit and duty_det, which are off the
data path. The ss_cold lane column comes from the `signoff run` on a fresh clone of commit 9860d14
described below, with the final circuits. The driver
and clock rows are 3 sigma of eight fixed-seed mismatch samples.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 (slow corners) | 330 | 253 | 309 | 397 |
| Far-end eye width, UI | at least 0.60 (slow corners) | 0.93 | 0.87 | 0.94 | 0.95 |
| Model's eye height, mVppd (error) | within 20 % | 327 (0.7 %) | 265 (4.9 %) | 303 (1.9 %) | 391 (1.6 %) |
| Driver-rail ripple, mVpp | at most 40 | 1.5 | 1.4 | 1.5 | 1.8 |
| Pad common mode, mVpp |  | 37 | 30 | 36 | 44 |
| Energy, pJ/bit | at most 35 (tt) | 26.0 | 21.2 | 21.8 | 32.8 |
| Eye width at 1e-12, UI, model estimate | at least 0.45 | 0.72 | 0.77 | 0.69 | 0.73 |
| Output resistance, 3 sigma, ohm | 45 to 55 | 43.6 to 57.0 (missed) | 61.8 to 71.1 (missed) | 43.5 to 60.9, 6 samples (missed) | 45.7 to 53.2, nominal only |
| De-emphasis range, largest step, dB | at least 6, at most 1 | 6.89, 0.896 | 6.84, 0.890 | 6.89, 0.885 | 6.90, 0.901 |
| Duty error after trim from 45 and 55 %, 3 sigma, % | -2 to +2 | -1.06 to +1.05 | -1.27 to +1.42 | -1.10 to +0.52 | -1.14 to +0.58 |
| Codes: rtrim, cal, dcc, rphase, post |  | 29, 97, 0, 1, 7 | 5, 243, 0, 1, 7 | 5, 110, 0, 1, 6 | 56, 21, 0, 0, 7 |

The model's eye width at 1e-12 is an estimate: peak-distortion analysis of the transistor pulse
responses, less 2 ps rms of random jitter at 1e-12, the duty error left after trim, and the
driver-rail ripple turned into jitter through the driver's measured delay against its rail. The
ss_hot and ss_cold clock figures were made before clk_in's trim unit grew. The logic bench runs 23
cases with 0 failures, and its reset test finds 0 unknown outputs.

Both output-resistance rows are unmet and stand in `signoff/pending`. The zcal replica followers'
mismatch spreads the two SWAP searches by 65 to 144 fine steps, and at ss_hot the SWAP-high search
runs off the top of the cal range. A sample that fails calibration is measured at the default code,
as the error state leaves it, and 19 of the first 22 samples of a `signoff run` on a fresh clone of
commit 9860d14 failed (its ss_hot and ss_cold driver figures above come from that run, which had
not finished when this was written). At ss_hot the highest figure is over 55 ohm even before
mismatch. Every other open row
and every part not built yet is listed there too, with its reason, and CI prints the list.

### CPU time

| Bench | Runs in CI | CPU s a run | Budget a run |
|---|---|---|---|
| lane (training and the whole lane) | 4 | 1120 to 1250, of which the lane deck 900 to 960 (3.5 s a simulated bit) | |
| model | 4 | about 250 to 320 | 240 |
| driver | 36 | 300 to 470 | 90 |
| clock | 36 | 65 to 134 | 120 |
| logic | 1 | about 27 | |

The driver bench is over its budget, so the whole of CI is over its 240 CPU minutes. CI prints
each bench's CPU time from its `cpu_s` line (`scripts/cpu_table.py`).

## Getting started

The project needs the machine's EDA tools on PATH: ngspice 45 with XSPICE and Icarus
co-simulation, xschem, Icarus Verilog 13, Verilator, Yosys with read_slang, and `signoff`, the
sign-off command. `signoff` judges every figure against the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. The Python parts need numpy, scipy, scikit-rf,
matplotlib, pytest and cocotb (`requirements.txt`).

```
make test                  # netlists, RTL image and lint, then the Python tests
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
| rtl/ | SystemVerilog: register block, bring-up sequencer, PRBS generator, 32:16 stage, the word source co-simulated in the lane |
| tellen/ | Python: channel generator, measurements, link model and its training, loops and bring-up runner, lane, driver and clock benches |
| benches/ | plain ngspice decks of the lane, model, driver and clock benches, the logic bench, and block testbenches in `benches/blocks/` (`scripts/blocksim.sh DECK CORNER [NAME=VALUE]`) |
| signoff/ | the specification's locked rows, the configuration and the pending list |
| tests/ | Python tests, curves and other inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, the design review and plots |

## Documents

- `doc/design_review.rst`: the review of the plan and what covers each finding
- `doc/output_stage.md`: super-buffer driver, pre-driver and calibration bridge
- `doc/cml_path.md`: CML latches, muxes, retime and clock path
- `doc/cmos_tree.md`: divider, CMOS serialiser and level converters
- `doc/bias_and_supply.md`: bias, calibration DAC, decoupling and duty detector
- `doc/channel.md`: the channel model
- `doc/rtl.md`: RTL and its co-simulation
- `doc/logic.md`: register block and bring-up sequencer, and the logic bench
- `doc/model.md`: the link model, its inputs and budgets
- `doc/lane.md`: the lane bench and its runs
- `doc/crossed_corners.md`: block benches at crossed corners
