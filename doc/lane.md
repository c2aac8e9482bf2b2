# The lane bench

The lane bench (`python3 -m tellen.lane`, run by `signoff` as the command bench `lane`) carries
PRBS7 from the RTL word source through every transistor block of the lane, the pads, the bond
wires and the channel, and compares the bits at the far end with those sent. It is the model bench
carried one step further. It first trains the lane exactly as the model bench does ("Link model"):
short block runs at its corner give the transfer curves, the lane's own SystemVerilog sequencer
finds rtrim (its production step at 25 °C), cal, dcc and rphase on them, and the model picks the
post preset from the corner's transistor pulse responses. The whole transistor lane then runs with
exactly those codes, amp 7 and idle 0. The driver's DAC takes the mean cal, and zcal's DAC copy
(pins cal_bridge) takes the SWAP-low result with SWAP low, as the sequencer sets them when mission
data starts. No search in the bench script picks a code.

## What runs

| Step | Deck | What it gives |
|---|---|---|
| training | the model bench's decks in `benches/model/` and `benches/clock/clock_net.sp`, then Icarus | rtrim, cal (both SWAP results), dcc, rphase and post, and the model's pulses |
| lane | `benches/lane/lane.sp`, the whole lane, 58 ns | bits, eye, ripple, pad common mode, energy, retime margins, duty at the mux pins, the main mux output's bits and eye |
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

The bench clock swings 0.8 V open-circuit a side around VDDA - 0.2 V, which the on-chip
termination halves, because clk_in's terminations go to a decoupled centre tap with no DC path and
the input common mode comes from the source alone. The lane's operating point is taken with the
reset pin low, so that the divider holds its clocks at clean levels there. A 200 ps high pulse at
200 ps then gives the RTL's asynchronous resets a falling edge, as a power-on reset would, and the
pin is released at 0.6 ns. The word source releases each clock domain on one flop, the generator's
reset word (all ones) goes out first, and PRBS7 reaches the far end at bit 70 (17.5 ns) at tt and
at bit 85 at ss_cold, so the compared window starts at bit 100 (25 ns). The ss_cold figure is from
`signoff sim signoff/tellen.toml lane model --corner ss_cold` on commit 9c116bc, which gave 0 errors
in 130 bits, 264 mVppd and 0.91 UI, and the tt figure from a 45 ns copy of the tt lane deck of the
CI run of a448b49 with the reset and word source of commit 18d137e put in. The retime margins are taken over the same window less its last 2 ns, so that
every sampling edge in it has a data transition after it (the longest run of PRBS7 is 1.75 ns).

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

The main mux output (MAINP - MAINN, where the main pre-driver takes it) is sliced, aligned and
folded the same way over the same window, which gives `main_bit_errors`, `main_eye_height_mvppd`
and `main_eye_width_ui`. The row retime_main_eye holds that eye to at least 400 mVppd, half of the
mux's full differential swing (2 x 0.8 mA x 500 ohm), because below it the retime's stages no
longer steer their tails fully.

The pad common mode is the peak-to-peak of (v(PADP) + v(PADN))/2 over the compared window. The
model's eye height is the superposition of its pulses at the trained post code over the same 130
bits, led by the PRBS7 bits that precede them, and `model_error_pct` is its difference from the
lane's eye height in percent of the lane's. The bench prints `lane_cpu_s` for the lane deck's
ngspice run, `lane_cpu_s_per_bit` over the 232 simulated bits, and `cpu_s` for the whole bench.

## Results

The lane's figures and trained codes at every corner are in the README's results, from the CI run
on a fresh clone of commit 816a881. The same run gave these retime margins and main mux output
figures, which the README does not carry.

| Lane, CI run of 816a881 | tt | ss_hot | ss_cold | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|
| stage-1 retime setup, ps | 150 | 287 | 201 | 145 | 217 |
| stage-1 retime hold, ps | 327 | 171 | 260 | 338 | 251 |
| main mux output eye, mVppd (at least 400) | 762.6 | 677.8 | 753.1 | 812.4 | 599.0 |
| main mux output eye width, UI | 0.990 | 0.984 | 0.988 | 0.992 | 0.983 |
| main mux output bit errors | 0 | 0 | 0 | 0 | 0 |

At ff_hot_lowv the model bench does not run, since none of its rows holds there, so the lane bench
runs every training deck itself.

`doc/eye_tt.png`, `doc/eye_ss_hot.png`, `doc/eye_ss_cold.png` and `doc/eye_ff_cold.png` are the
far-end eyes of the CI run of e8ccf41, on the extracted driver, and `doc/eye_ff_hot_lowv.png` that
of the CI run of 816a881 (each run's `lane/eye.png`, with the palette reduced to 32 colours).

EARLY picks rphase 1 at tt. A run of the lane deck at tt with the same codes but rphase 0, made
by a script that called the bench's `run_lane` (not kept in the repository) on commit e522ca4,
gave 0 errors in 130 bits, 327 mVppd and 0.90 UI, with retime setup and hold of 403 ps and 73 ps,
against 152 ps and 325 ps at rphase 1. Both settings carry the pairs in order, and the one that
EARLY picks has the larger smaller margin. The other corners were not run at their other rphase.

## Run time

The lane bench prints its CPU time with its figures, and the CPU table in the README gives it for
each CI run. Two things keep it down. The window starts as soon as PRBS7 has reached the far end
with some margin (bit 70 of 100 at tt), and the training decks are shared with the model bench.
Within one sign-off run, `tellen/deck.py` keys each training deck by its text and a hash of every
file it includes (less comment lines, since signoff heads each bench's netlist with the bench's
name), and whichever bench reaches a deck first runs it while the other waits and then takes its
log and outputs. The bench says so in a `note:` line and prints `shared_decks`. A deck is shared
only when both benches would simulate exactly the same thing, so at tt, where the model bench runs
the bridge and output-resistance decks at three temperatures and the lane at one, those are run by
each. Outside a sign-off run (a run folder not under `build/signoff/NAME/spec`) nothing is shared.

## Failures met on the way

**No data at the far end.** The first lane run (commit 3834107) showed a static far end. The bench
clock swung from 0 to 0.6 V, so the input common mode was 0.3 V and the clock amplifier was off.
The bench clock now swings around VDDA - 0.2 V.

**RTL word stuck at zero.** The divider holds its clocks while RSTB is low, and the reset pin
started low at time zero, so the RTL's asynchronous resets never saw an edge and its state stayed
unknown, which the bridge reads as 0 (commit 3834107). The bench now pulses the reset pin high
before it releases it.

**Start-up in the window.** A window that began at bit 110 caught the two all-ones words that the
generator sends after reset and gave one error and a closed eye (commit 3834107). The window then
began at bit 132, with the pin released at 3 ns and two flops a domain in the word source. Both
start-up delays were later cut, and the window moved to bit 100 (commit 18d137e).

**Divider dead at ss_cold.** The beta-multiplier bias of the time was 37 % low at ss_cold, the CML
clock swing fell to about 0.28 V a side and the divider after cml2cmos never started (commit
8e5ce33). bias_ref now forces a fraction of VDDA across res_high_po, so the swings hold ("Bias,
calibration DAC, supply network and duty detector").

**Operating point at ss_cold.** With the new reference the lane's operating point at ss_cold did
not converge, and in the CI run of e587953 the ss_cold lane stopped at signoff's time-out: its
operating point converged only through ngspice's transient fallback, and the co-simulated RTL and
the analog solution did not settle together after it. Taking the operating point with the reset
pin low, so that the divider's clocks sit at clean levels, and the rebuilt start-up of bias_ref
made it converge through source stepping (commit 588bc24). Which of the two did it was not
separated.

**A power-up run, tried and dropped.** A lane run from rest (`uic`, supplies ramped from 0 V in
5 ns, reset released at 18 ns) needs no operating point. It showed that bias_ref did not start
within 200 ns of a fast ramp, which led to its new start-up, and that the driver was still nearly
off 80 ns into the run, with 15 of 130 bits wrong at tt (commit 588bc24). A run long enough for
the driver's bias lines would double the lane's time, so the lane keeps its operating point, and
the start-up is covered by the power-up bench ("Bias, calibration DAC, supply network and duty
detector", section Start-up).

**Retime margins with no edge after the last sample.** The ss_cold lane bench stopped with
"sampling edge at 79.91 ns has no data transition on one side", because the margin window ran to
0.5 ns before the end of the run and a run of equal bits left the last sampling edge with no data
transition after it (commit 48e434f). The retime margins and the mux-pin duty now end 2 ns before
the compared window does.
