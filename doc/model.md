# Link model

The link model predicts the far-end eye of the lane from pulse responses of the transistor output
stage, picks the post-cursor preset, and gives the voltage and timing budget and the eye width at
an estimated 1e-12 error rate. Its inputs come from short block runs at the sign-off corner, and
the same runs give the transfer curves that the logic's loops are closed around. The model bench
(`python3 -m tellen.model`, the command bench `model`) measures the blocks, brings the real logic up
on the curves, takes the pulse responses at the codes that the logic found, and prints the model's
figures. The figures in this note come from the model bench in `signoff sim` runs made in this
session on the schematics, without mismatch, except where a sentence names a development run of one
deck.

## Equations

The driver has 40 slices. At post code P, 40 - P slices follow the main pre-driver and P follow the
post pre-driver, whose inputs are crossed and whose stream is one UI late. With h_m(t) and h_p(t)
the far-end differential pulse responses of one slice on each tap to a data bit of +-1, a data bit
at post code P gives

    h_P(t) = (40 - P) h_m(t) + P h_p(t - UI)

and the far-end waveform of a bit sequence b_k in {-1, +1} is the sum of b_k h_P(t - k UI). This
superposition is what `tellen.model.predict_eye_height` evaluates for a given sequence, and the
lane bench compares it with the transistor lane.

Peak-distortion analysis takes the worst pattern at every sampling time t around the pulse peak:

    height(t) = 2 [ h_P(t) - sum over k != 0 of |h_P(t + k UI)| - |A_P - sum over k of h_P(t + k UI)| ]

The last term is the tail beyond the recorded window. A_P is the far-end level of a held one, which
is the sum of the pulse over every UI, so whatever the window misses adds at least that much ISI.
The channel's dielectric loss gives a slow tail (the channel model's own pulse still holds about 8 % of
its cursor beyond 20 UI), so this term matters. The eye height is the largest height(t). The
peak-distortion width is the span of t around that phase over which height(t) stays above zero,
interpolated between the 32 samples a UI.

The preset is the post code from 0 to 11 with the largest worst-case height, the lower code on a
tie. The de-emphasis that the model prints is that of the held-one levels at post 11,
20 log10((L_m - L_p) / (L_m + L_p)) with L_m and L_p the main and post taps' parts of the held level.

The timing budget subtracts from the peak-distortion width:

| Term | Equation |
|---|---|
| duty-cycle error after trim | 2 x 2 x (duty - 50 %) of the 2 UI clock, since the half-rate mux makes every other UI short by twice the error |
| driver-rail ripple | ripple (Vpp) x the driver's delay against VDDDRV (s/V), over UI |
| random jitter | 2 Q sigma over UI, sigma = 2 ps rms and Q = 7.03 at 1e-12 |

The eye width at 1e-12 is what is left. It is an estimate. The transistor runs are noiseless, the
random jitter is assumed and not measured, and peak distortion takes every pattern as equally
likely, which makes the width pessimistic for any real error rate.

## Inputs

| Input | Run | Deck |
|---|---|---|
| rtrim_bridge_mv | zcal bridge with 50 ohm on RCAL at the corner's process and 25 C, rtrim 0, 8, ..., 56 and 63, one operating point a code | `benches/model/trim.sp` |
| cal_bridge_mv | zcal on its own bias_dac copy, RCAL open, SWAP low and high, one operating point a code, at the trimmed rtrim | `benches/model/bridge.sp` |
| rout_ohm | pre-drivers, DAC and driver (tx_output) at amp 7 and post 0 with 50 ohm a side to a decoupled centre tap, a 10 MHz current probe at the pad | `benches/model/rout.sp` |
| duty_pct, early | the clock path with its real loads (`benches/clock/clock_net.sp`), dcc -16 until 4 ns and +16 after it, 12 ns with steps of at most 10 ps, EARLY over the last 2 ns | `benches/model/duty.sp` |
| pulse responses, ripple, delay against VDDDRV | tx_output from two cmos2cml stages into the channel (lbond = 1.2 nH) with the package supply network, at the found cal and post 6, steps of at most 10 ps | `benches/model/pulse.sp` |

The rtrim curve bends little: in the first development run of the trim deck at tt, which swept all
64 codes, straight lines between every eighth code stayed within about 0.05 mV of it, a tenth of a
code. The cal curves are sampled at fine 0 and 63 of every coarse value. A development run of the
bridge deck at tt over all 256 codes (outside signoff, with the bias_dac netlist of that morning)
found the bridge linear in the fine code to within 0.05 mV, so two samples a coarse value lose
nothing there. The output resistance bends more, since it goes roughly as the inverse square root of
the follower current. In a development ac run at tt, cal 96 read 50.2 ohm where the straight line
between fine 0 and 63 reads 51.6 ohm. Only the logic's temperature-ramp case reads rout_ohm.

The comparator inputs are taken from the bridge's operating points, as the comparator's
switched-capacitor front end sees them:

| SWAP | comparator input, positive means ZCMP = 1 |
|---|---|
| 0 | (V(REP1) - V(REP2)) - (V(REFT1) - V(REP1)) |
| 1 | -[(V(REP2) - V(REP1)) - (V(REFT2) - V(REP2))] |
| trim (RCAL at 50 ohm) | V(RCAL) - (V(REFT1) - V(REP1)) |

The comparators' offsets are not measured here, so zcmp_offset_mv and duty_offset_pct are 0. The
driver and clock benches carry them with mismatch.

The output resistance is measured on the P side at data 1 (its high level) and data 0 (its low
level). Without mismatch the N side is the P side's mirror image, so the mean of the two is the
mean of both sides and both levels.

The pulse run feeds the main and post streams as CMOS levels with 40 ps edges through 1 kohm and a
kit buffer into the two cmos2cml stages, which drive the pre-drivers as the retime muxes do. It
sends a lone one on the main stream at 1 ns, a lone one on the post stream at 6 ns, and then 24 bits
of PRBS7 on main with the same bits one UI later on post. One operating point with the main
stream held high gives the split of the held level between the taps. The main response is taken
against the settled level, and the post response against a straight line through the UI before
it, which carries the main pulse's tail. A second transient with VDDDRV 50 mV higher at the package
gives the delay of the pad crossings against the rail. The ripple is VDDDRV against VSS on chip over
the PRBS7 stretch, and the stretch's far-end eye is compared with the model's superposition of the
same bits.

## Bring-up

The bench runs the logic's production step (`tellen.bringup.run_trim`) on the rtrim curve first,
measures the cal curves at the rtrim that it found, then runs the normal bring-up
(`tellen.bringup.run`) for cal, dcc and rphase. The pulse responses are taken at that cal, the
model picks the preset, and a second bring-up with the preset written into preset slot 0 must
end in mission with the same codes and the picked value at the driver's post pins. The curves go to
`curves.json` in the run folder, and `make curves` copies them into `tests/cases/curves/`.

## Use from the lane bench

`tellen.training.train(corner)` makes every run above in the corner's run folder and returns the
curves, the codes (rtrim, cal, cal_swap0, cal_swap1, dcc, rphase, post), the pulse responses and
the model's eye and budget. `tellen.model.predict_eye_height(pulses, post, bits)` gives the far-end
eye height in volts of a bit sequence by superposition. The sequence must carry at least 20 bits of
history ahead of the judged bits, since only the bits after the pulse's length are judged. The
tail beyond the recorded window is left out of this prediction. On the pulse run's own PRBS7
stretch the prediction and the transistors agree to within 3.3 % at every corner.

## Results

The model bench in `signoff sim signoff/tellen.toml model --corner CORNER --samples 0` runs of this
session on the schematics, with the bias_ref that has weak start-up devices. Each ran beside a run
of the committed decks (see CPU time). Eye figures are differential at the far end, worst-case by
peak distortion at the picked preset unless the row says otherwise.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim (production step at 25 C) | 29 | 5 | 5 | 56 |
| cal (mean of both SWAP searches) | 97 | 243 | 110 | 21 |
| cal, SWAP low | 97 | 243 | 110 | 21 |
| cal, SWAP high | 97 | 243 | 110 | 21 |
| cal with the third-attempt zcal and DAC (CI run on ddc2e75) | 82 | 161 | 88 | 27 |
| dcc | 0 | 0 | 0 | 0 |
| rphase | 1 | 1 | 1 | 0 |
| post preset picked by the model | 7 | 7 | 6 | 7 |
| cursor, mVppd | 378.2 | 305.2 | 353.5 | 451.1 |
| residual ISI, worst case, mVppd | 85.5 | 59.6 | 91.4 | 100 |
| eye height, worst case, mVppd | 292.7 | 245.7 | 262.2 | 351 |
| eye height at post 0, worst case, mVppd | 252.9 | 188.1 | 222.9 | 290.8 |
| de-emphasis at post 11, dB | 6.88 | 6.79 | 6.88 | 6.88 |
| peak-distortion width, UI | 0.831 | 0.885 | 0.808 | 0.844 |
| duty error at the found dcc, % | -0.0136 | -0.0145 | -0.0016 | -0.0117 |
| duty-cycle term, UI | 0.000544 | 0.00058 | 0.000064 | 0.000468 |
| VDDDRV ripple under PRBS7, mVpp | 1.12 | 0.927 | 1.31 | 1.37 |
| driver delay against VDDDRV, ps/mV | 0.269 | 0.12 | 0.201 | 0.288 |
| ripple term, UI | 0.0012 | 0.000447 | 0.00105 | 0.00157 |
| random jitter at 1e-12 (2 ps rms), UI | 0.113 | 0.113 | 0.113 | 0.113 |
| eye width at an estimated 1e-12, UI (row: at least 0.45) | 0.717 | 0.771 | 0.694 | 0.729 |
| PRBS7 stretch at post 6, transistors, mVppd | 357 | 286 | 312 | 426 |
| the same by superposition, mVppd | 348 | 280 | 316 | 414 |
| stretch model error, % | -2.63 | -2.11 | 1.08 | -2.81 |

The bench's CPU time is in the section below.

The cal found at ss_hot (243 of 255) left 12 fine codes above it, close to the 8 that the plan
keeps in reserve at each end of the range. With the wider DAC of the third calibration attempt the
codes are 82, 161, 88 and 27 (index 50, 97, 56 and 27 of 159), and the model's other figures in
the table came out within 1.5 mVppd and 0.001 UI of the values shown (`signoff sim` runs
`--out build/signoff/m5` of this session, and the CI run on a fresh clone of ddc2e75). The rtrim at tt
moved from 29 to 30 and at ff_cold from 56 to 55. The preset is 6 or 7, against the 5 that the lane picked
from an ideal trapezoid. The superposition of the pulses agrees with the transistors on the pulse
run's own PRBS7 stretch within the row "stretch model error".

phase_det's EARLY reads 0 until its first decision, which came 5.2 ns after the reset pin's release
at ss_cold and 2.3 ns after it at ss_hot (a development run of the duty deck at ss_cold, and an
earlier `signoff sim` run of the patched copy at ss_hot). A run that reads EARLY sooner sees 0
whatever the phase, so the duty deck reads EARLY over the last 2 ns of 12 ns, as the clock bench
does.

## CPU time

The bench has a budget of 240 CPU s a corner, and the lane bench runs the same training before its
own deck. Nearly all of it is ngspice, and two things set it.

Operating points come first. Each one starts from nothing, its first Newton attempt fails, and
ngspice reaches the solution only by gmin stepping. That takes 700 to 800 Newton iterations for a
code of the output-resistance or bridge deck, and 1700 to 3400 for each of the three operating
points of the pulse deck, whose matrix holds 15150 equations, most of them the channel's. ngspice's
HSPICE compatibility mode, which the sign-off's settings select, restarts every point of a dc sweep
the same way, so sweeping the codes saves nothing over a loop of operating points. The output
resistance needs an ac analysis at every code and level, and each ac analysis makes its own
operating point. At tt the model bench runs the bridge and output-resistance decks at three temperatures for the
logic's temperature ramp, which is 96 operating points. The lane bench trains at the corner's own
temperature only, since its bring-up reads the curves there and nowhere else.

The pulse deck's step limit is the other part. In the `signoff sim` run of the committed deck at tt
with the previous bias_ref, 1603 of the 1883 time points of its main transient sat at the 10 ps
limit. The limit also sets the deck's accuracy. In a development run at tt with 20 ps the eye height
read 282.5 mVppd instead of 292.7 and the delay against VDDDRV 0.53 ps/mV instead of 0.27, so the
limit stays at 10 ps and the 17 ns and 2 ns transients cost what they did.

We changed three things in the decks:

- Every deck lets gmin fall by a factor of 3 a step instead of 10 (`gminfactor=3`), so fewer steps
  fail. In development runs at tt the output-resistance deck's 16 operating points at 25 C took
  10076 Newton iterations instead of 12738 and printed the same values, and the pulse deck's
  operating point with main high took 1707 instead of 2142 and gave the same level.
- The pulse deck skips the first, failing Newton attempt of each operating point (`noopiter`), as
  the other decks already did.
- The duty deck steps at most 10 ps instead of 5 ps. In development runs of the deck at tt the two
  duty readings moved from 44.536 and 55.436 % to 44.551 and 55.419 %, which moves the duty error
  at dcc 0 by 0.001 %. dcc stays 0 at every corner.

In the paired runs below the codes and the de-emphasis came out as before at every corner, the eye
heights within 0.01 % and the peak-distortion widths within 0.002 %. The duty-cycle term of the
budget follows the duty error, which sits within 0.02 % of 50 % and moves with the step limit. It
moved most at ss_cold, from 0.00043 to 0.00006 UI (duty error -0.0108 to -0.0016 %), which moves the
eye width at 1e-12 from 0.6938 to 0.6942 UI. Elsewhere that width moved by less than 0.0001 UI.

| CPU s, before / after | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bench, cpu_s | 400 / 346 | 216 / 207 | 279 / 251 | 256 / 261 |
| trim deck | 7 / 4 | 7 / 8 | 12 / 11 | 7 / 6 |
| bridge deck | 64 / 58 | 14 / 16 | 25 / 24 | 22 / 22 |
| output resistance deck | 115 / 85 | 22 / 23 | 24 / 25 | 31 / 44 |
| duty deck | 60 / 42 | 38 / 27 | 59 / 45 | 60 / 40 |
| pulse deck | 148 / 154 | 130 / 129 | 155 / 142 | 131 / 146 |
| bring-up in Icarus | 4 / 3 | 3 / 2 | 3 / 3 | 2 / 2 |

CPU time on this machine depends on what else runs on its eight cores, and the load was heavy
while these runs were made. So each corner in the table was run twice at the same time, once with
the committed decks in a copy of the project and once with these, both with the bias_ref that has
weak start-up devices. Earlier single runs of this session with the previous bias_ref took 345,
298, 305 and 288 CPU s (tt, ss_hot, ss_cold, ff_cold) with the committed decks and 222, 200, 200
and 268 CPU s with these.

Tried and not kept:

| Change | Result in development runs at tt |
|---|---|
| pulse deck steps of at most 20 ps | eye height 3.5 % lower, delay against VDDDRV doubled |
| output resistance from the slope of a dc sweep of the probe current | 1 to 4 ohm above the 10 MHz value, since the bias loops settle at dc |
| codes of the bridge and trim decks as a dc sweep | every point restarted from nothing, no saving |
| the bias nodes of a first operating point as nodesets for the pulse transients, in a second session | the raised-rail operating point converged in about 50 Newton steps instead of a gmin stepping, but ngspice spends about 0.2 s a step on nodesets in this matrix and the second session parses the deck again, so the saving stayed within the spread that the load gives |
| nodesets on bias_ref in the output-resistance and bridge decks | more iterations |
| ngspice's bypass option | the far end drifted by 5.9 mV before the first pulse, so the settled check failed |
| source stepping instead of gmin stepping, or 200 iterations a gmin step | more iterations |

The bench still takes more than 180 CPU s at every corner at this load, and more than its 240 s
at tt, ss_cold and ff_cold. What remains is the pulse deck's three operating points and its 19 ns of
transient at 10 ps, and at tt the 96 operating points of the bridge and output resistance.

## Planted fault

`tests/faults/post_uncrossed.patch` leaves the post pre-driver's inputs uncrossed in the output
stage, so the post tap adds to the main tap. The model then sees de-emphasis of the wrong sign and
picks post 0. The eye width at 1e-12 falls but stays above the specification's 0.45 UI, because this
channel still leaves a wide eye without equalisation: with the fault it reads 0.67, 0.65, 0.60 and
0.67 UI at tt, ss_hot, ss_cold and ff_cold, against 0.76, 0.76, 0.68 and 0.76 UI without it, in
`signoff sim` runs of a patched copy of the project made with the same bench. The fault is caught by
the goal that holds the model's own de-emphasis at post 11 to the specification's 6 dB range. It
reads -6.8 to -6.9 dB with the fault at all four corners and 6.8 to 6.9 dB without it. These fault runs
were made before the pre-driver and bias_ref changes and the deck changes of CPU time, and were not
repeated with them.

## Assumptions and limits

- The slices add linearly: the pulse at any post code is built from the run at post 6. The post
  pre-driver's load changes with the code, which this leaves out.
- The recorded windows are 20 UI for the main tap and 12 UI for the post tap. Beyond them only the
  tail's sum is known, and it is counted at full weight.
- The pulse run starts from cmos2cml, not from the retime latches and muxes of the lane, so their
  edges and their data-dependent jitter are not in the pulses.
- The ripple comes from a 24-bit stretch through the output stage alone, whose VSS carries only the
  output stage's current. The lane's own ripple (1.2 to 1.8 mVpp in the lane bench) is larger.
- Random jitter is assumed at 2 ps rms. Nothing in these runs has noise.
- No mismatch is simulated, so both SWAP searches and both CHOP states agree, and the comparators'
  offsets are left to the driver and clock benches.

`doc/bathtub.png` (from `scripts/bathtub.py`) draws the error rate against the sampling phase at
every corner of the CI run of e8ccf41: the dual-Dirac bathtub of the model's deterministic eye
width with the 2 ps rms of random jitter that its 1e-12 estimate assumes. It is an estimate of the
same kind as that row, not a measured error rate.
