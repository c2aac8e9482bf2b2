# The lane bench

The lane bench (`python3 -m tellen.lane`, run by `signoff` as the command bench `lane`) carries
PRBS7 from the RTL word source through every transistor block of the lane, the pads, the bond
wires and the channel, and compares the bits at the far end with those sent. Before the long run
it finds the codes that the lane uses at its corner from short block runs.

## What runs

| Step | Deck | What it gives |
|---|---|---|
| preset | none (peak-distortion analysis of the channel model's own pulse) | post code, and an estimate of the far-end eye |
| rtrim | zcal on its own bias_dac copy at the corner's process and 25 °C, 50 Ω on RCAL, one operating point a code | the production trim |
| cal | the same bridge at the corner's temperature with RCAL open, one operating point a code, SWAP low and high | both search codes, and their mean |
| clock runs | clock path with its real CML loads (retime chain on static data, cml2cmos and divider, duty and phase detectors), 12 ns, at dcc = -16, 0 and +16 | duty at the main mux clock pins against dcc, and EARLY |
| driver | pre-drivers, driver, its DAC and the channel's DC load, operating points at data 1 and data 0 | follower currents and Vds - Vdsat margins at pad high and low |
| lane | the whole lane, 66 ns | bits, eye, ripple, energy, retime margins, duty at the mux pins |

The cal, dcc and clock steps run in parallel. The searches run in Python on the block figures, as
the sequencer will run them on the comparators, and no search is simulated in transient. The rtrim
search keeps the highest code at which the RCAL pad voltage exceeds the trimmed reference's drop.
The cal search takes the coarse bits with the fine code at mid-scale, then the fine bits, and
raises the code wherever the replica difference exceeds the reference drop (ZCMP = 1). A fine code
at either end of its range fails the bench, as does a disagreement of more than 8 fine steps
between the two SWAP states. The schematics carry no mismatch, so the two searches agree and the
comparator's offset is not in these figures. dcc comes from a straight line through the three
duties, at 50 %. rphase equals EARLY (see `doc/cml_path.md` for the rule). amp is 7.

The lane deck drives only the lane's edges: the supply through 1 nH bond wires from ideal sources
at `{vdd}`, the 2 GHz clock through 50 Ω with 30 ps edges, the reset pin through 1 kΩ, and the
word from `rtl/lane_word.sv` in ngspice's d_cosim under Icarus. The RTL is clocked by the
transistor divider's 250 and 125 MHz outputs through an adc_bridge, and its outputs enter the lane
through kit buffers. The static codes come from kit tie cells.

## Measurements

The far-end differential voltage is sliced at 0 V at the phase with the largest vertical opening,
and the bits are aligned against PRBS7 over every shift of one period. The eye height is the
lowest one minus the highest zero at that phase, and the width is the share of the UI over which
that opening stays positive. Both come from the same folded eye over the compared bits. Ripple is
the peak-to-peak of VDDDRV against VSS on chip over the compared window, and energy is the power
from the three supply sources over that window divided by the bits in it. The stage-1 retime
margins are edge-to-edge times at the first latch's pins: from the last data crossing to the
closing clock edge (setup), and from that edge to the next data crossing (hold). The latch's own
aperture is not subtracted.

## First runs

The lane bench in `signoff run signoff/tellen.toml`, run by `.ci/run` on a fresh clone of commit
3834107 on 2026-12-19, on the schematics. The README carries the table for every corner. At tt:

| Figure | Value |
|---|---|
| bits compared, errors | 130, 0 |
| eye height, width | 327 mVppd, 0.90 UI |
| channel estimate of the eye at post 5 | 341 mVppd |
| ripple on VDDDRV | 1.3 mVpp |
| energy | 21.6 pJ/bit |
| duty at the mux clock pins, dcc 0 | 50.0 % |
| retime stage 1 at rphase 1, setup and hold | 152 ps, 323 ps |
| cal in both SWAP states, rtrim | 97 and 97, 29 |
| ngspice CPU time of the lane deck | 1224 s, with other runs sharing the machine |

`doc/eye_tt.png` is the far-end eye that the lane bench plotted in that run (its `lane/eye.png`),
with its palette reduced.

## Failures met on the way

**No data at the far end.** The first lane run showed a static far end. The bench clock swung
from 0 to 0.6 V, and clk_in's terminations go to a decoupled centre tap with no DC path, so the
input common mode was 0.3 V and the clock amplifier was off. The bench clock now swings 0.8 V
open-circuit a side around VDDA - 0.2 V, which the on-chip termination halves.

**RTL word stuck at zero.** With the clock running the word bus still stayed low. The divider
holds its clocks while RSTB is low, and the reset pin started low at time zero, so the RTL's
asynchronous resets never saw an edge and its state stayed unknown, which the bridge reads as 0.
A real power-on reset gives the edge, so the bench now drives the reset pin high for 100 ps and
then low, and releases it at 3 ns.

**Start-up in the window.** A window that began at bit 110 caught the two all-ones words that the
generator sends after reset and gave one error and a closed eye. PRBS7 reaches the far end near
30 ns at tt, so the window now begins at bit 132 (33 ns).

**Run time.** The first runs took 55 s of CPU a simulated ns with the default sparse solver and a
5 ps step limit. KLU and a 10 ps limit bring it to about 11 s a ns. About 3 minutes of every run is
ngspice expanding the kit's model subcircuits for about 1300 transistors.

**Divider dead at ss_cold.** The first run at every corner passed at tt, ss_hot and ff_cold, and
showed a static far end at ss_cold: the beta-multiplier bias was 37 % low there, the CML clock
swing fell to about 0.28 V a side and the divider after cml2cmos never started. bias_ref now
forces a fraction of VDDA across res_high_po, so the swings hold (see `doc/bias_and_supply.md`),
and a clock run at ss_cold shows the divider running.

**Operating point at ss_cold.** With the new reference the lane's operating point at ss_cold did
not converge (gmin and source stepping both failed). gmin at 1e-10 with a 1e12 Ω shunt on every
node converges it, and the lane deck now sets both.
