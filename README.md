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

Figures from the lane bench in `signoff run signoff/tellen.toml`, run by `.ci/run` on a fresh
clone of commit 588bc24 on 2026-12-20, on the schematics (no layout is drawn yet). The lane
compares 130 bits of PRBS7 after 132 bits of start-up. A run this short proves no low error rate,
and ngspice's devices are silent in transient, so the bit count is given with every error figure.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared | at least 127 | 130 | 130 | 130 | 130 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, mVppd | at least 150 (slow corners) | 329 | 205 | 310 | 410 |
| Far-end eye width, UI | at least 0.60 (slow corners) | 0.89 | 0.80 | 0.91 | 0.91 |
| Driver-rail ripple, mVpp | at most 40 | 1.3 | 1.2 | 1.3 | 1.8 |
| Energy, pJ/bit | at most 35 (tt) | 21.7 | 17.8 | 17.9 | 27.0 |
| Retime stage-1 setup, ps |  | 152 | 289 | 203 | 146 |
| Retime stage-1 hold, ps |  | 325 | 169 | 258 | 335 |
| cal code (SWAP low and high agree) |  | 97 | 243 | 110 | 21 |
| rtrim code |  | 29 | 5 | 5 | 56 |
| rphase |  | 1 | 1 | 1 | 0 |
| dcc |  | 0 | 0 | 0 | 0 |
| ngspice CPU time of the lane deck, s |  | 1234 | 1194 | 1340 | 1344 |

Every other row of the specification is open. `signoff/pending` lists each open row and each part
that is not built yet, with its reason, and CI prints it.

The lane bench at tt took 25 minutes of wall time in that run, with the other three corners
running beside it on the machine's 8 cores: 17 s for the rtrim search, then 1.1 minutes for both
cal searches beside 2.8 for the three clock runs, 1 minute for the driver's operating points and
20.6 for the whole transistor lane (1234 s of ngspice CPU). The whole `.ci/run` took 27 minutes.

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
