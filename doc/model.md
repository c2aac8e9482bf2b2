# Link model

The link model predicts the far-end eye of the lane from pulse responses of the transistor output
stage, picks the post-cursor preset, and gives the voltage and timing budget and the eye width at
an estimated 1e-12 error rate. Its inputs come from short block runs at the sign-off corner, and
the same runs give the transfer curves that the logic's loops are closed around. The model bench
(`python3 -m tellen.model_bench`, the command bench `model`) measures the blocks, brings the real
logic up on the curves, takes the pulse responses at the codes that the logic found, and prints the
model's figures. The equations are in `tellen/model.py` and the training runs in
`tellen/training.py`, which the lane bench shares. Every run of this note is without mismatch.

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

The rtrim curve bends little: in a run of the trim deck at tt on commit e9bc30b, which swept all
64 codes, straight lines between every eighth code stayed within about 0.05 mV of it, a tenth of a
code. The cal curves are sampled at fine 0 and 63 of every coarse value. A run of the
bridge deck at tt over all 256 codes (outside signoff, commit e9bc30b) found the bridge linear in the fine code to within 0.05 mV, so two samples a coarse value lose
nothing there. The output resistance bends more, since it goes roughly as the inverse square root of
the follower current. In an ac run at tt (same commit), cal 96 read 50.2 ohm where the straight line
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
tail beyond the recorded window is left out of this prediction.

## Results

The model bench of the CI run on a fresh clone of commit a448b49 (tt, ss_cold, ff_cold; the ss_hot
model of that run stopped in its bring-up), and `signoff sim signoff/tellen.toml model --corner tt`
on commit 1efb822, whose zcal differs from a448b49's in its ICALR units ("Output stage", Failures
met and their fixes). Eye figures are differential at the far end, worst-case by peak distortion at
the picked preset unless the row says otherwise.

| Figure | tt, CI of a448b49 | ss_cold, CI of a448b49 | ff_cold, CI of a448b49 | tt, commit 1efb822 |
|---|---|---|---|---|
| rtrim (production step at 25 C) | 31 | 7 | 57 | 30 |
| cal (mean of both SWAP searches) | 82 | 87 | 26 | 82 |
| cal, SWAP low and high | 82, 82 | 87, 87 | 26, 26 | 82, 82 |
| dcc | 0 | 0 | 0 | 0 |
| rphase | 1 | 1 | 0 | 1 |
| post preset picked by the model | 9 | 8 | 9 | 9 |
| cursor, mVppd | 319.3 | 301.7 | 380.1 | 319.3 |
| residual ISI, worst case, mVppd | 101.0 | 82.3 | 135.4 | 100.3 |
| eye height, worst case, mVppd | 218.3 | 219.4 | 244.6 | 218.9 |
| eye height at post 0, worst case, mVppd | 158.3 | 153.1 | 184.4 | 158.9 |
| de-emphasis at post 11, dB | 6.91 | 6.90 | 6.88 | 6.91 |
| peak-distortion width, UI | 0.756 | 0.785 | 0.754 | 0.757 |
| duty error at the found dcc, % | -0.0124 | -0.0029 | -0.0112 | -0.0124 |
| VDDDRV ripple under PRBS7, mVpp | 0.92 | 1.19 | 1.11 | 0.92 |
| driver delay against VDDDRV, ps/mV | 0.283 | 0.231 | 0.247 | 0.284 |
| ripple term, UI | 0.00104 | 0.00110 | 0.00109 | 0.00105 |
| random jitter at 1e-12 (2 ps rms), UI | 0.113 | 0.113 | 0.113 | 0.113 |
| eye width at an estimated 1e-12, UI (row: at least 0.45) | 0.642 | 0.671 | 0.640 | 0.643 |
| PRBS7 stretch at post 6, transistors, mVppd | 294.1 | 276.9 | 341.7 | 294.2 |
| the same by superposition, mVppd | 277.5 | 269.5 | 315.2 | 277.7 |
| stretch model error, % | -5.67 | -2.66 | -7.76 | -5.64 |

The picked preset is 8 or 9, against the 5 that an ideal trapezoid into the channel gave. The
superposition of the pulses agrees with the transistors on the pulse run's own PRBS7 stretch
within the row "stretch model error".

phase_det's EARLY reads 0 until its first decision, which came 5.2 ns after the reset pin's release
at ss_cold and 2.3 ns after it at ss_hot (runs of the duty deck on commit e9bc30b). A run that reads
EARLY sooner sees 0 whatever the phase, so the duty deck reads EARLY over the last 2 ns of 12 ns,
as the clock bench does.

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
operating point. At tt the model bench runs the bridge and output-resistance decks at three
temperatures for the logic's temperature ramp, which is 96 operating points. The lane bench trains
at the corner's own temperature only, since its bring-up reads the curves there and nowhere else.

The pulse deck's step limit is the other part. Most time points of its main transient sit at the
10 ps limit, and the limit also sets the deck's accuracy: with 20 ps at tt the eye height read
282.5 mVppd instead of 292.7 and the delay against VDDDRV 0.53 ps/mV instead of 0.27 (commit
20df828), so the limit stays at 10 ps.

Every deck lets gmin fall by a factor of 3 a step instead of 10 (`gminfactor=3`), so fewer steps
fail, the pulse deck skips the first, failing Newton attempt of each operating point (`noopiter`),
and the duty deck steps at most 10 ps, which moves the duty error at dcc 0 by 0.001 % against 5 ps
(commit 20df828). The bench's CPU time in CI is in the README's CPU table and the pending list.

Tried and not kept, at tt on commit 20df828:

| Change | Result |
|---|---|
| pulse deck steps of at most 20 ps | eye height 3.5 % lower, delay against VDDDRV doubled |
| output resistance from the slope of a dc sweep of the probe current | 1 to 4 ohm above the 10 MHz value, since the bias loops settle at dc |
| codes of the bridge and trim decks as a dc sweep | every point restarted from nothing, no saving |
| the bias nodes of a first operating point as nodesets for the pulse transients, in a second ngspice run | the raised-rail operating point converged in about 50 Newton steps instead of a gmin stepping, but ngspice spends about 0.2 s a step on nodesets in this matrix and the second run parses the deck again, so no saving could be seen |
| nodesets on bias_ref in the output-resistance and bridge decks | more iterations |
| ngspice's bypass option | the far end drifted by 5.9 mV before the first pulse, so the settled check failed |
| source stepping instead of gmin stepping, or 200 iterations a gmin step | more iterations |

## Planted fault

`tests/faults/post_uncrossed.patch` leaves the post pre-driver's inputs uncrossed in the output
stage, so the post tap adds to the main tap. The model then sees de-emphasis of the wrong sign and
picks post 0. The eye width at 1e-12 falls but stays above the specification's 0.45 UI, because this
channel still leaves a wide eye without equalisation: with the fault it reads 0.67, 0.65, 0.60 and
0.67 UI at tt, ss_hot, ss_cold and ff_cold, against 0.76, 0.76, 0.68 and 0.76 UI without it, in
`signoff sim` runs of a patched copy of the project on commit e9bc30b. The fault is caught by
the goal that holds the model's own de-emphasis at post 11 to the specification's 6 dB range. It
reads -6.8 to -6.9 dB with the fault at all four corners and 6.8 to 6.9 dB without it. These fault runs
predate the present pre-driver, bias_ref and decks, and were not repeated.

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
