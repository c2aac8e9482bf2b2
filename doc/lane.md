# The lane bench

The lane bench (`python3 -m tellen.lane`, run by `signoff` as the command bench `lane`) carries
PRBS7 from the RTL word source through every transistor block of the lane, the pads, the bond
wires and the channel, and compares the bits at the far end with those sent. It is the model bench
carried one step further. It first trains the lane exactly as the model bench does
(`doc/model.md`): short block runs at its corner give the transfer curves, the lane's own
SystemVerilog sequencer finds rtrim (its production step at 25 °C), cal, dcc and rphase on them,
and the model picks the post preset from the corner's transistor pulse responses. The whole
transistor lane then runs with exactly those codes, amp 7 and idle 0. No search in the bench script
picks a code.

## What runs

| Step | Deck | What it gives |
|---|---|---|
| training | the model bench's decks in `benches/model/` and `benches/clock/clock_net.sp`, then Icarus | rtrim, cal (both SWAP results), dcc, rphase and post, and the model's pulses |
| lane | `benches/lane/lane.sp`, the whole lane, 66 ns | bits, eye, ripple, pad common mode, energy, retime margins, duty at the mux pins |
| model against lane | superposition of the model's pulses over the same 130 bits and the bits ahead of them | `model_eye_height_mvppd`, `model_error_pct` |

`benches/lane/lane.sp` is a plain ngspice deck. Its codes are `.param` lines, and the bench puts
the trained codes in as overrides. `scripts/blocksim.sh benches/lane/lane.sp tt cal=97` runs it by
hand, with `build/rtl/lane_word.vvp` copied into the run folder first.

The lane deck drives only the lane's edges: the supply through 1 nH bond wires from ideal sources,
the 2 GHz clock through 50 Ω with 30 ps edges, the reset pin through 1 kΩ, and the
word from `rtl/lane_word.sv` in ngspice's d_cosim under Icarus. The RTL is clocked by the
transistor divider's 250 and 125 MHz outputs through an adc_bridge, and its outputs enter the lane
through kit buffers. The static codes are tied to VDDD or VSS (`spice/codes.sp`), as tie cells
would hold them.

The lane's operating point is taken with the reset pin low, so that the divider holds its clocks
at clean levels there. A 200 ps high pulse at 200 ps then gives the RTL's asynchronous resets a
falling edge, and the pin is released at 3 ns. The compared window starts at bit 132 (33 ns); the
retime margins are taken over the same window less its last 2 ns, so that every sampling edge in
it has a data transition after it (the longest run of PRBS7 is 1.75 ns).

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

The pad common mode is the peak-to-peak of (v(PADP) + v(PADN))/2 over the compared window. The
model's eye height is the superposition of its pulses at the trained post code over the same 130
bits, led by the PRBS7 bits that precede them, and `model_error_pct` is its difference from the
lane's eye height in percent of the lane's. The bench prints `lane_cpu_s` for the lane deck's
ngspice run, `lane_cpu_s_per_bit` over the 264 simulated bits, and `cpu_s` for the whole bench.

## Runs with trained codes

The lane bench of the `signoff run` in `.ci/run` on a fresh clone of commit ddc2e75, on the
schematics with the third-attempt zcal and DAC, each corner training the lane and then running it
with those codes. The earlier runs of this note (`signoff sim` runs on 2026-12-20 with the first
zcal and DAC) gave eyes within 2 mVppd of these, at cal codes of 97, 243, 110 and 21, and 0.8 to
1.5 pJ/bit less. The difference is the current that the third attempt added in zcal and
bias_dac, which was not measured apart.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bits compared, errors | 130, 0 | 130, 0 | 130, 0 | 130, 0 |
| eye height, mVppd | 331 | 252 | 308 | 396 |
| eye width, UI | 0.94 | 0.87 | 0.94 | 0.95 |
| model's eye height, mVppd (error) | 328 (0.8 %) | 264 (4.8 %) | 303 (1.9 %) | 391 (1.4 %) |
| pad common mode, mVpp | 37 | 30 | 36 | 44 |
| ripple on VDDDRV, mVpp | 1.5 | 1.4 | 1.5 | 1.8 |
| energy, pJ/bit | 27.2 | 22.7 | 22.6 | 33.7 |
| retime stage 1 setup and hold, ps | 150, 327 | 289, 169 | 202, 258 | 146, 337 |
| rtrim, cal, dcc, rphase, post | 30, 82, 0, 1, 7 | 5, 161, 0, 1, 7 | 5, 88, 0, 1, 6 | 55, 27, 0, 0, 7 |
| CPU s of the lane deck (a simulated bit) | 861 (3.26) | 896 (3.40) | 890 (3.37) | 948 (3.59) |
| CPU s of the whole bench | 1115 | 1121 | 1126 | 1182 |

Before the model picked the preset (post 5 at every corner, from the channel's pulse with an ideal
trapezoid), the ss_hot eye was 205 mVppd. With post 7 from the corner's own pulses it was 220, and
with the wider cml_mux2 input pairs 253. Before the pre-driver was made to cross high, the tt lane's
pad common mode was 91 mVpp.

`doc/eye_tt.png`, `doc/eye_ss_hot.png`, `doc/eye_ss_cold.png` and `doc/eye_ff_cold.png` are the
far-end eyes of the CI run of e8ccf41, on the extracted driver (each run's `lane/eye.png`, with the
palette reduced to 32 colours).

**The other rphase.** EARLY picks rphase 1 at tt. One run of the lane deck at tt with the same codes
but rphase 0, made outside CI by a scratch script that called the bench's `run_lane` (not kept in
the repository), gave 0 errors in 130 bits, 327 mVppd and 0.90 UI, with retime setup and hold of
403 ps and 73 ps, against 152 ps and 325 ps at rphase 1. Both settings carry the pairs in order, and
the one that EARLY picks has the larger smaller margin. The other corners were not run at their
other rphase.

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
5 ps step limit. KLU and a 10 ps limit bring it to about 11 to 20 s a ns. Expanding the kit's model
subcircuits takes about 11 s of a lane run under the `.spiceinit` that signoff gives its benches
(`ng_nomodcheck` among its settings). An earlier note here put it at 3 minutes; that figure came
from runs outside signoff without those settings (150 s, measured again on a copy of the lane deck).

**Divider dead at ss_cold.** The first run at every corner passed at tt, ss_hot and ff_cold, and
showed a static far end at ss_cold: the beta-multiplier bias was 37 % low there, the CML clock
swing fell to about 0.28 V a side and the divider after cml2cmos never started. bias_ref now
forces a fraction of VDDA across res_high_po, so the swings hold (see `doc/bias_and_supply.md`),
and a clock run at ss_cold shows the divider running.

**Operating point at ss_cold.** With the new reference the lane's operating point at ss_cold did
not converge (gmin and source stepping both failed). gmin at 1e-10 with a 1e12 Ω shunt on every
node converged it, and the lane deck set both for a while (see the next note).

**Time-out at ss_cold.** The CI run of the landing try (commit e587953) stopped the ss_cold lane
after signoff's 40 minutes. Runs of a copy of that lane deck at ss_cold showed why: its operating
point converged only through ngspice's transient fallback (gmin stepping, then source stepping
failed; 562 s and 23,410 iterations in all), and a 12 ns transient after it had not finished
after 40 CPU minutes, against about 18 s a ns at tt. With the operating point forced through a
6 ns transient (ngspice's `optran`), the deck with the RTL and its bridges replaced by static word
inputs ran 2 ns in 66 s, while with them in place the transient operating point started a second
time and the run had not finished after 20 minutes: the analog solution and the co-simulated RTL
did not settle together there. On top of that, the cal searches ran all 256
codes in both SWAP states and rtrim all 64, at about 2.5 s an operating point (about 12 minutes of
the ss_cold run). Fixes: the searches now run in the deck as successive approximations (6 and 8
operating points; rtrim and both cal searches took 49 s at ss_cold, and at tt, ss_hot and ff_cold the cal and rtrim
codes came out as the full sweeps of the CI run of commit 3834107 had given them), and the operating point is taken with the reset pin low, so that the divider's clocks
sit at clean levels. The reference's start-up was also rebuilt in the same change (next note).
With both changes and no extra solver options, a copy of the lane deck at ss_cold converged
through source stepping and ran 10 ns in 400 s in all, and at tt through gmin stepping in 244 s.
Which of the two changes made the ss_cold point converge was not separated.

**A power-up run, tried and dropped.** A lane run from rest (`uic`, supplies ramped from 0 V in
5 ns, reset released at 18 ns) needs no operating point at all. It first showed that bias_ref did
not start within 200 ns of a fast ramp, which led to its new start-up (`doc/bias_and_supply.md`).
With that, the clocks ran by 17 ns at ss_cold, but at every corner the driver was still nearly
off 80 ns into the run: at tt VDDDRV carried 0.2 mA, the far-end swing was about 10 mV a side
and 15 of 130 bits were wrong (`signoff sim` of the lane at the four corners, with the power-up
deck). The driver's tail line and bias_dac's master gate lines are charged by 50 to 100 uA
sources through several pF each, which is an estimated start-up of the order of 100 ns; that was
not simulated to its end. A run that long would double the lane's time, so the lane keeps its
operating point. The slow start of bias_dac and of the driver's bias lines is listed as an open
point of the output stage.

**Retime margins with no edge after the last sample.** In the power-up runs above, the ss_cold lane
bench stopped with "sampling edge at 79.91 ns has no data transition on one side": the margin
window ran to 0.5 ns before the end of the run, and a run of equal bits left the last sampling
edge with no data transition after it. The retime margins and the mux-pin duty now end 2 ns before
the compared window does, longer than PRBS7's longest run of 1.75 ns.
