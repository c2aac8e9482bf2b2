# tellen-drive

tellen-drive is a 4 Gb/s NRZ transmitter lane on SKY130 (1.8 V, -20 to 105 °C) for the retimer
chip of an optical module. It takes a 32-bit word at 125 MHz, serialises it at half rate, and
drives a flex and trace into the 50 Ω input of a modulator driver. The output stage is a
differential super-buffer: its 50 Ω is the 1/gm of source followers held at constant current,
so amplitude and the post-cursor tap move only bypass currents. This is the first cut. Every
block of the data and clock path is transistors of the kit, the lane carries PRBS7 through pads
and channel at the typical corner, and the logic, the link model and the driver's layout are
still to come.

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

Figures from `signoff sim signoff/tellen.toml lane --corner tt`, run on 2026-12-19 on the
schematics (no layout is drawn yet). The lane compares 130 bits of PRBS7 after 132 bits of
start-up. A run this short proves no low error rate, and ngspice's devices are silent in
transient, so the bit count is given with every error figure.

| Row of the specification | Limit | tt, schematic |
|---|---|---|
| PRBS7 bit errors, transistor lane and channel | 0 | 0 of 130 |
| Far-end eye height | at least 150 mVppd (slow corners) | 334 mVppd |
| Far-end eye width | at least 0.60 UI (slow corners) | 0.91 UI |
| Driver-rail ripple under PRBS7 at amp 7 | at most 40 mVpp | 1.3 mVpp |
| Energy per bit, clock buffers included | at most 35 pJ/bit | 22.1 pJ/bit |

Every other row of the specification is open. `signoff/pending` lists each open row and each part
that is not built yet, with its reason, and CI prints it.

The lane run at tt takes about 12 CPU minutes for the whole transistor lane (704 s of ngspice in
the run above) and about 3 more for the three short clock runs that find the duty trim and the
retime phase.

## Getting started

The project needs the machine's EDA tools on PATH: ngspice 45 with XSPICE and Icarus
co-simulation, xschem, Icarus Verilog 13, Verilator, Yosys with read_slang, and `signoff`, the
sign-off command. `signoff` judges every figure against the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. The Python parts need numpy, scipy, scikit-rf and
matplotlib (`requirements.txt`).

```
make lane CORNER=tt      # builds the netlists and the RTL image, then runs the lane bench at tt
make test                # netlists, RTL image and lint, then the Python tests
```

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf schematics, one cell a file |
| spice/ | hand-written SPICE above the leaves: divider, CMOS tree, clock path, retime, supply network, lane, and the generated channel |
| rtl/ | SystemVerilog: PRBS generator, 32:16 stage, the word source co-simulated in the lane |
| tellen/ | Python: channel generator, measurements, peak-distortion analysis, the lane bench |
| benches/blocks/ | block testbenches, run with `scripts/blocksim.sh DECK CORNER` |
| signoff/ | the specification's locked rows, the configuration and the pending list |
| doc/ | design notes, the design review and plots |

## Documents

- `doc/design_review.rst`: the review of the plan and what covers each finding
- `doc/output_stage.md`: super-buffer driver, pre-driver and calibration bridge
- `doc/cml_path.md`: CML latches, muxes, retime and clock path
- `doc/cmos_tree.md`: divider, CMOS serialiser and level converters
- `doc/bias_and_supply.md`: bias, calibration DAC, decoupling and duty detector
- `doc/channel.md`: the channel model
- `doc/rtl.md`: RTL and its co-simulation
- `doc/lane.md`: the lane bench and its first runs
