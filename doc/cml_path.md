# CML data and clock path

The 2 Gb/s EVEN and ODD streams leave cmos2cml in CML and are retimed twice, first on the 2 GHz
edge that rphase picks and then on the fixed rising edge. A chain of staggered latches then feeds
the main and post 2:1 muxes, whose outputs go to the two pre-drivers. The 2 GHz clock comes in
through clk_in, which terminates it and trims its duty, and two clk_buf in parallel drive every CML
clock pin of the lane. phase_det tells the sequencer which edge is safe for the first retime.

Every cell uses the lane's CML levels (res_high_po loads to VDDA, 0.4 V single-ended swing) and
takes 50 uA into IREF, mirrored from a diode to VSS. The figures below come from the four block
benches in `benches/blocks`, run with `scripts/blocksim.sh`, and name their deck and corner. A few
figures that explain design choices come from scratch decks that were not kept, and say so.

## Cells

| cell | ports | tail current | load |
|---|---|---|---|
| cml_latch | DP DN CKP CKN QP QN IREF VDDA VSS | 0.4 mA | 1 kohm |
| cml_mux2 | AP AN BP BN CKP CKN YP YN IREF VDDA VSS | 0.8 mA | 500 ohm |
| clk_buf | CKIP CKIN CKOP CKON IREF VDDA VSS | 2 mA | 200 ohm |
| clk_in | CLKP CLKN dcc[5:0] CKP CKN IREF VDDA VSS | 4.5 mA in total | see below |
| phase_det | CK1G CKP CKN EARLY IREF VDDA VDDD VSS | 2.5 mA in total | see below |

The currents are design values set by the mirror ratios.

**cml_latch** is transparent while CKP is above CKN. The track pair (6 um) and the hold pair
(10 um) sit on a clock pair (6 um) and a 400 uA tail. Data and clock share one common mode
(VDDA - 0.2 V), so the node under a data pair sits only one data-pair Vgs below VDDA, and the clock
transistor that conducts works with little Vds. The less Vds it has, the more Vgs it needs, and the
clock transistor that should be off (gate 0.34 to 0.4 V lower) then conducts as well. The track
and hold pairs are therefore nfet_01v8_lvt, which lifts that node by 0.12 to 0.17 V, while the
clock pair keeps the standard threshold so that its low side turns off. The hold pair is made wide,
so that it needs less Vgs and outweighs what the track pair still gets while the latch holds.

**cml_mux2** passes A while CKP is above CKN and B otherwise. It is sized for the pre-driver input
(8 um pair per side plus 20 fF of wire). Its output edge follows the clock steering more than its
own RC, so the clock pair is 20 um. The input pairs are 20 um as well, so that the 0.4 V input
swing steers the whole 0.8 mA at slow, hot corners, and they are lvt for the same reason as the
latch's data pairs, so that a deselected input does not leak into the output.

| cell | device | type | W / L (um) | reason |
|---|---|---|---|---|
| cml_latch | M1, M2 track pair | nfet_01v8_lvt | 6 / 0.15, 2 fingers | switches the 400 uA on 0.4 V, lvt to leave the clock pair its Vds |
| cml_latch | M3, M4 hold pair | nfet_01v8_lvt | 10 / 0.15, 2 fingers | outweighs the track pair while holding, lvt as the track pair |
| cml_latch | M5, M6 clock pair | nfet_01v8 | 6 / 0.15, 2 fingers | standard threshold so that the low side turns off |
| cml_latch | M7 tail, M8 diode | nfet_01v8 | 2 / 0.5, 8 and 1 | 8 x 50 uA |
| cml_latch | R1, R2 loads | res_high_po_0p69 | L = 1 | 1 kohm, 0.4 V at 0.4 mA |
| cml_mux2 | M1 to M4 input pairs | nfet_01v8_lvt | 20 / 0.15, 4 fingers | full steering at slow, hot corners, lvt to leave the clock pair its Vds |
| cml_mux2 | M5, M6 clock pair | nfet_01v8 | 20 / 0.15, 4 fingers | output edge follows the clock, standard threshold so that the low side turns off |
| cml_mux2 | M7 tail, M8 diode | nfet_01v8 | 2 / 0.5, 16 and 1 | 16 x 50 uA |
| cml_mux2 | R1, R2 loads | res_high_po_1p41 | L = 0.96 | 500 ohm, 0.4 V at 0.8 mA |

The table gives a holding latch's clock pair in its operating point, then the share of the tail
that the off side carries and the state that the latch keeps when its data reverse during the hold
(scratch decks with CK from clock_path and IREF from bias_ref, on the netlists of commit 4a6ddbd).

| corner | on side Vds / Vdsat (V) | off side Vgs / Vth (V) | off side current | held state |
|---|---|---|---|---|
| tt | 0.232 / 0.188 | 0.731 / 0.831 | 1.2 % | 0.378 of 0.388 V |
| ff_hot_lowv | 0.247 / 0.216 | 0.715 / 0.729 | 5.2 % | 0.309 of 0.352 V |

The mux's off clock transistor carries 0.3 % of its tail at tt and 3.6 % at ff_hot_lowv, and a
reversed deselected input takes its output from 0.352 to 0.326 V at ff_hot_lowv.

**clk_buf** is one 48 um pair with a gain of about 1.9. Two of them with tied outputs drive the
lane's clock net.

**clk_in** terminates each pin with 50 ohm to a centre tap (four 200 ohm strips of
res_high_po_5p73, heads included) decoupled by 2 x 1.8 pF of cap_mim_m3_1. The tap has no DC
path, so the input common mode is the source's own, and it must lie in the CML input range. The
benches drive 0.8 V open-circuit swing per side around VDDA - 0.2 V, which gives 0.4 V per side at
the pins. Three stages follow. The first (400 ohm, 1 mA) carries a 5 x 5 um MIM cap on each output
so that its edges are slow and predictable, and the duty DAC pulls current from these two nodes. A
gain stage (400 ohm, 1 mA) and an output stage (200 ohm, 2 mA) restore the edges.

The duty DAC works on a unit of 8.9 uA. The 50 uA from IREF is folded up through a 4:5 PMOS
mirror, and the 62.5 uA that comes out feeds a seven-unit NMOS diode. Bit k of dcc[4:0]
steers 2^k units from the CKN side when set and from the CKP side when clear, dcc[5] steers 32
units the other way round, and one fixed unit always loads the CKP side. The differential current
is then 2 x dcc units for every two's-complement code, so dcc = 0 gives no offset, and the total
DAC current (64 units) does not change with the code. A positive code lengthens the high phase of
CKP.

**phase_det** contains, in one leaf:

- a half-scale copy of the retime select mux (select tied on) that makes its sampling clock, so it
  samples with the same delay as the stage-1 latches,
- a replica of the launch, which is CK1G through a clocked CMOS mux stage with constant inputs, an
  output inverter and a cmos2cml pair,
- three CML buffers with 2.3 x 2.3 um MIM loads, adding 97 ps at tt (phase_det_tb),
- latch A (samples on the rising edge) and latch C (holds A's sample for a whole cycle), latch B
  (samples on the falling edge), a CML XOR of C and B, and latch D, open on the low phase, when both
  samples are steady,
- a comparator of three mirrors that turns D's output into the CMOS level EARLY on VDDD.

The detector's CML stages take 200 uA each, half the tail of cml_latch, but not at its current
density. The latches have 6 um track pairs and 10 um hold pairs, and the XOR's data and select pairs
are 12 um. At ss, 1.71 V and 105 °C with low resistors a diode-connected 3 um device needs 1.02 V of
Vgs for 200 uA, 6 um 0.89 V and 12 um 0.80 V (scratch DC sweep). The stages there swing only about
0.3 V, which does not turn the off side of a 3 um pair off. The XOR suffers most, because its select
pair sits under the data pairs at the same CML level and works with 0.03 to 0.3 V of Vds, so it
steers well only when both pairs need little more than the threshold. The clock pairs stay at 3 um,
so the select copy keeps its load and its delay. The wider latches take their samples earlier in the
clock edge than the narrow ones did, we think because the wider hold pair already regenerates on a
smaller share of the tail. In a scratch copy of the bench at tt with 2.5 x 2.5 um MIM loads (106 ps
added) EARLY was undecided at -125 and +110 ps, so the window is about 235 ps wide and sat 8 ps
early. The 2.3 x 2.3 um loads centre it.

The rule is set in the detector's own terms. Let t be the time of a replica transition and r a
rising edge of the sampling clock. EARLY is 1 when (t - r) modulo 500 ps lies between -125 ps and
+125 ps, and 0 otherwise. The sequencer sets rphase = EARLY. Because the sampling clock copies the
retime select delay (21.7 ps against 23.0 ps at tt) and the replica copies the launch, the same
rule holds for the data at the stage-1 latches to within the replica's error.

The detector meets the rule only as well as its delay line. Latch A and latch B see the replica
transition at t plus the added delay, so the window runs from the added delay before the sampling
edge to 250 ps less the added delay after it, shifted by the latches' own sampling offsets. The
added delay is the RC of res_high_po loads and MIM caps and moves with their corners, from 75 ps at
ff_cold to 128 ps at ss_hot, so steps within about 25 ps of the rule's edges can decide either way.
Such a decision still left at least 104 ps between the replica transition and the chosen sampling
edge at the four locked corners and at ss_hot_rclow and ff_cold_rchigh (phase_det_tb at commit
919afcb, see Crossed corners).

## Retime chain

`spice/retime.sp` holds the subcircuit below. Its IREF takes 800 uA, 50 uA for each of its 16 CML
cells (13 latches, the select mux and the two output muxes).

| port | function |
|---|---|
| EP EN, OP ON | EVEN and ODD at 2 Gb/s in CML, changing together |
| CKP CKN | 2 GHz CML clock |
| RPHASE | CMOS on VDDD, 0 retimes stage 1 on the rising edge, 1 on the falling edge |
| MAINP MAINN, POSTP POSTN | 4 Gb/s outputs, POST not inverted |
| IREF VDDA VDDD VSS | bias and rails |

A cml_mux2 picks the stage-1 clock, with CK on its A input, CK crossed on B, and RPHASE and its kit
inverter on the select pins. Stage 1 is a flip-flop on each stream on that clock, stage 2 a
flip-flop on each stream on the rising edge of CK. From stage 2 on, the timing does not depend on
RPHASE, as the table shows. Times are from the rising CK edge at the retime pins (t = 0) after
which stage 2 holds pair n, measured by retime_tb at tt on commit 4a6ddbd. The ss_hot run moves
every change 7 to 10 ps later.

| node | latch open on | changes at (ps) | holds pair n in (ps) | feeds | selected in (ps) |
|---|---|---|---|---|---|
| stage-2 outputs | flip-flop | 38 | 38 to 538 | even_L, odd_L | |
| even_L | low phase | 304 | 304 to 804 | main A | 500 to 750 |
| odd_L | low phase | 289 | 289 to 789 | odd_LH | |
| odd_LH | high phase | 559 | 559 to 1059 | main B | 750 to 1000 |
| even_LH | high phase | 551 | 551 to 1051 | post B | 750 to 1000 |
| odd_LHL | low phase | 805 | 805 to 1305 | post A | 1000 to 1250 |

The muxes switch 37 ps after the clock edge, so MAIN carries even n from 537 to 787 ps and odd n
from 787 to 1037 ps, and POST carries the same bits one UI later. The chain of the plan needed no
change. Each mux input is steady 191 to 199 ps before it is selected and 51 to 59 ps after, which
is a latch's clock-to-output delay against the mux's switching.

## Clock path

`spice/clockpath.sp` holds clk_in and two clk_buf with tied outputs. Its IREF takes 150 uA. The
CK net carries the 13 latch clock pairs and 2 mux clock pairs of the retime chain, the select
mux's two input pairs, phase_det's select copy, duty_det and cml2cmos, about 19 pairs in all, so
each buffer drives about 9.5. No extra ports were needed. At tt the clock has a 20 to 80 % edge of
about 62 ps at the retime pins (scratch run of the retime_tb circuit, not in the benches).

## Results

retime_tb runs two copies side by side, each with its own clock path, five extra latch clock pairs
for the rest of the clock load, data stages fed from CMOS PWL sources through 1 kohm, and
pre-driver stand-ins on MAIN and POST. Copy b's data is 250 ps later than copy a's. The deck
decodes 40 to 43 bits of MAIN and POST at the UI centre per case. Setup and hold are the times from
the data crossing at the stage-1 latch inputs to the sampling clock crossing at their clock pins,
the smallest over both streams. The latch's own aperture is not subtracted.

| corner | RPHASE | copy | RPHASE by the rule | setup (ps) | hold (ps) | main_order_errors | post_delay_errors | MAIN eye at centre (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | a | 1 | 440 | 60 | 0 | 0 | 384 |
| tt | 0 | b | 0 | 190 | 310 | 0 | 0 | 384 |
| tt | 1 | a | 1 | 190 | 310 | 0 | 0 | 384 |
| tt | 1 | b | 0 | 440 | 60 | 0 | 0 | 384 |
| ss_hot | 0 | a | 1 | 461 | 39 | 0 | 0 | 425 |
| ss_hot | 0 | b | 0 | 211 | 289 | 0 | 0 | 425 |
| ss_hot | 1 | a | 1 | 211 | 289 | 0 | 0 | 425 |
| ss_hot | 1 | b | 0 | 461 | 39 | 0 | 0 | 425 |

The table comes from `scripts/blocksim.sh benches/blocks/retime_tb.sp tt` and `ss_hot` at commit
4a6ddbd. With the RPHASE that the rule picks, stage 1 has at least 190 ps of setup and 289 ps of
hold. The other choice still decodes without error here, with 39 ps of hold at ss_hot. The data
phase is fixed against the source clock, so at ss_hot the slower clock path moves it by about
21 ps.

retime_lane_tb runs the retime chain as tx_lane biases, clocks, feeds and loads it, behind
supply_net. bias_ref feeds every leaf as the lane wires it, so the retime's IREF is the sum of its
16 leaves, and the other leaves feed their own blocks or a copy of those blocks' input devices. The
clock comes through clock_path from the lane's source (2 GHz through 50 ohm, 0.8 V open-circuit
swing a side around VDDA - 0.2 V, 40 ps edges), with cml2cmos, duty_det and phase_det on the CK
net. EVEN and ODD carry 200 serial bits of PRBS7 from PWL sources through two kit inverters and
cmos2cml each, and the two pre-drivers load MAIN and POST. RPHASE is 0, and the data phase puts
the stage-1 sampling edge near the centre of the bit. `benches/blocks/retime_lane.py` writes the
PWL sources (`retime_lane_data.sp`) and reads the waveforms with the functions of
`tellen/measure.py`. It compares MAIN after 4 ns with the pattern at its best alignment, and POST
with MAIN one UI earlier. An eye height is the smallest one less the largest zero at the best
sampling phase, and the width is the run of phases around it in which every bit is on its own side
of 0 V (`measure.eye_opening`). The deck also prints the 2 Gb/s eye and the median and slowest edge
(from -60 % to +60 % of the level) of every latch output after stage 1, the stage-1 margins, the
duty and edge of CK and the retime's IREF. A checker that cannot read the waveforms fails the run,
and so does a POST that is a whole UI off, because eye_opening then meets its eye at the edge of
the scan.

| corner | MAIN eye (mV, UI) | MAIN errors | POST eye (mV, UI) | POST errors | even_L, odd_LH eye (mV) | stage-1 setup, hold (ps) | IREF (uA) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 764, 0.990 | 0 of 167 | 757, 0.990 | 0 | 773, 773 | 303, 188 | 797 | 62 |
| ss_hot | 679, 0.983 | 0 of 167 | 675, 0.984 | 0 | 658, 658 | 286, 199 | 657 | 63 |
| ss_cold | 754, 0.988 | 0 of 167 | 748, 0.989 | 0 | 737, 737 | 267, 214 | 701 | 63 |
| ff_cold | 813, 0.993 | 0 of 167 | 807, 0.993 | 0 | 832, 832 | 307, 187 | 966 | 57 |
| ff_hot_lowv | 601, 0.984 | 0 of 167 | 612, 0.985 | 0 | 630, 630 | 299, 188 | 819 | 66 |
| ss_hot_rclow | 637, 0.984 | 0 of 167 | 647, 0.985 | 0 | 641, 641 | 258, 226 | 875 | 56 |

Each row is `scripts/blocksim.sh benches/blocks/retime_lane_tb.sp CORNER` at commit 34c43e8, and
CPU s is its user time with six runs going at once. MAIN's slowest edge is 46 ps at tt and 68 ps at
ff_hot_lowv. ss_hot_rclow is a crossing outside sign-off (see Crossed corners).

phase_det_tb steps the delay of CK1G (through two kit inverters, as from the divider) against the
rising CK edge at the detector pins. Its clock comes through clock_path with 17 extra latch clock
pairs. The replica delay from a falling CK1G edge to the CML edge is 194.4 ps at tt.

| CK1G delay (ps) | replica transition from sampling edge (ps) | EARLY |
|---|---|---|
| 1 | 174 | 0 |
| 64 | 236 | 0 |
| 126 | -201 | 0 |
| 189 | -140 | 0 |
| 251 | -77 | 1 |
| 314 | -15 | 1 |
| 376 | 48 | 1 |
| 439 | 110 | 1 |

EARLY was steady over the last 4 ns of every step (`scripts/blocksim.sh
benches/blocks/phase_det_tb.sp tt` at commit 919afcb, 325 CPU s with other simulations running).

clk_in_tb measures the duty at the clk_in outputs and at the buffer outputs (the clock net), with
clk_in loaded by the two clk_buf and those by 22 latch clock pairs.

| input duty (%) | dcc | clk_in duty (%) | clock net duty (%) |
|---|---|---|---|
| 50 | -32 | 37.43 | 37.06 |
| 50 | 0 | 50.00 | 49.99 |
| 50 | 31 | 62.02 | 62.36 |
| 45 | -32 | 32.23 | 31.83 |
| 45 | 0 | 44.95 | 44.94 |
| 45 | 31 | 56.89 | 57.22 |

The trim spans -12.6 % to +12.0 % at clk_in, 0.390 % a step (`scripts/blocksim.sh
benches/blocks/clk_in_tb.sp tt` at commit 4a6ddbd). A 45 % input needs about code +13. The same
deck with the earlier 7.1 uA DAC unit gave -8.1 % to +7.8 %, 0.252 % a step. The lvt data pairs of
cml_latch and cml_mux2 moved the clock net's duties by at most 0.05 % and the clk_in duties by at
most 0.004 % (the same deck at commit 2f85ee0).

CPU times are the user time of each `scripts/blocksim.sh` run, with other simulations running.

| deck | corner | CPU time |
|---|---|---|
| retime_tb.sp | tt | 92 s (commit 4a6ddbd) |
| retime_tb.sp | ss_hot | 89 s (commit 4a6ddbd) |
| retime_lane_tb.sp | every corner above | 56 to 66 s (commit 34c43e8) |
| phase_det_tb.sp | tt | 324 s (commit 919afcb, beside a second simulation) |
| clk_in_tb.sp | tt | 96 s (commit 4a6ddbd) |

retime_tb, phase_det_tb and clk_in_tb feed IREF from ideal 50 uA-per-cell current sources, since
bias_ref is not part of them, while retime_lane_tb takes it from bias_ref. No mismatch sample was
run.

## Current

The cells of this note draw about 18.7 mA (retime 7.6, clock path 8.6, phase_det 2.5), which is
above the plan's estimate of about 10 mA for the same items. The clock net and the output muxes
take most of it, because stages of L = 0.15 um at this current density have a gain of only 1.3 to
1.9 (scratch DC sweeps).

## Design failures

**Latch followed its input while holding.** At ss_hot a latch with a 6 um hold pair let the master
of a flip-flop pass data during its hold phase (scratch flip-flop deck). Holding against reversed
data, the hold pair needed so much Vgs that the tail node sat at 0.48 V, and the clock transistor
meant to be off had 0.83 V of gate drive and fed the track pair. The held state was 0.26 V of 0.43 V
(scratch operating point, present clock pair). We widened the hold pair to 10 um, which lifts the
tail node to 0.53 V and the held state to 0.38 V in the same operating point. Scratch hold tests
(data reversed during the hold phase) then kept the state at ss_hot, ss_cold and ff_cold, and
retime_tb runs without error at ss_hot.

**Mux steered only part of its tail at ss_hot.** With 12 um input pairs the mux's output swing was
86 % of its tail current times its load at ss_hot and 76 % at ss_hot with low resistors, where
bias_ref gives 31 % more current (operating points with static 0.38 V inputs, crossed-corner runs).
In the lane at ss_hot the far-end eye was 220 mVppd where the model, whose pulses start at
cmos2cml, predicted 271 mVppd (23 %). The input pairs went to 20 um. The lane at ss_hot then gave
253 mVppd against the model's 265 mVppd (4.9 %), and at tt 330 against 327 mVppd (0.7 %), both
`signoff sim signoff/tellen.toml lane` runs on commit 58241b1. The wider pairs add gate load on the clock
net through the select mux of the retime, and the retime margins at the chosen rphase moved by
under 1 ps at tt and ss_hot in those runs.

**Off clock transistors conducted at ff_hot_lowv.** The lane lost bits at ff_hot_lowv (ff, 1.71 V,
105 °C, low resistors and capacitors). retime_lane_tb on commit 2f85ee0 placed the fault in the
retime chain after stage 1. even_1 was clean (679 mV eye), but the MAIN eye fell to 175 mV and
0.675 UI against 739 mV and 0.865 UI at tt, with isolated bits at 65 mV, and POST's eye closed with
one error. The latch outputs lost level while holding (even_L 461 mV, odd_LH 389 mV, against 736 mV
at tt). In scratch operating points with CK from clock_path, the clock transistor that conducts had
0.159 V of Vds against 0.232 V of Vdsat and needed 1.09 V of Vgs. The one that should be off, whose
gate sits 0.343 V lower on this corner's clock swing (0.394 V at tt), was 31 mV above its threshold.
With the data reversed during the hold it carried 10 % of the tail (2.7 % at tt), and the held
state fell to 0.240 of 0.346 V. The mux's off clock transistor carried 7.3 % of its tail (1.0 % at
tt), and a reversed deselected input took the output from 0.345 to 0.294 V. The tail mirrors stayed
saturated with at least 0.28 V to spare. bias_ref's 819 uA (797 uA at tt) was not the cause either, since a
scratch copy of the bench with an ideal 797 uA gave 188 mV.

The same fault stands at a slow crossing. At ss_hot_rclow (ss, 1.71 V, 105 °C, low resistors and
capacitors) the bench at commit 2f85ee0 gave a MAIN eye of 235 mV and 0.706 UI, and POST's eye
closed to 55 mV with one error, so the slow corner needs the fix as well.

Wider clock pairs (12 and 40 um) closed the eye altogether, because the clock net slowed, and wider
data pairs (12 and 20 um in the latch, 40 um in the mux) gave 528 mV at ff_hot_lowv (scratch copies
of the bench). Low-threshold data pairs lift the node above the clock pair at the same sizes and
load, and give 601 mV at ff_hot_lowv and 637 mV at ss_hot_rclow. At the four locked corners MAIN's
eye grew by 12 to 110 mV (retime_lane_tb at 2f85ee0 and 4a6ddbd). In the lane, `signoff sim -j 5
signoff/tellen.toml lane --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_lowv` on the tree of commit
81996a6 compared 130 bits of PRBS7 without error at every corner. MAIN's eye there was 599 mVppd at
ff_hot_lowv (254.9 mVppd before, on commit 4281acf) and 678 to 812 mVppd elsewhere, and the far-end
eye was 188.5 mVppd at ff_hot_lowv (82.7 before), 228.8 at ss_hot (207.7 before) and 256.1 at
ss_cold (255.2 before).

**Kit resistors ignored mult.** A res_high_po instance with mult = 4 read 200 ohm instead of 50 ohm
in scratch ngspice decks (it scaled only when the same deck also used the raw model with m), while
MOSFETs and cap_mim_m3_1 did scale. We draw parallel resistors as separate instances, so the
termination is four instances a side.

**phase_det output stuck high.** The first converter loaded the pair with a PMOS mirror of
W = 1 um, L = 0.5 um, which carries under 1 uA at 0.9 V of Vsg because this device's threshold
is near 1 V (scratch DC sweep). Its output could not rise and sat near 0.3 V whatever the input.
The three-mirror comparator with L = 0.15 um PMOS devices swings rail to rail.

**Clock nearly sinusoidal.** With 24 um pairs at 2 mA in clk_buf and clk_in the gain was about 1.3,
the clock net had 86 ps edges, and the output mux edges, which follow the clock, took 85 to
100 ps (scratch runs). 48 um pairs in clk_buf and in the clk_in output stage, an extra gain stage
in clk_in and a faster first stage (with a larger DAC unit to keep the trim step) brought the clock
net to about 62 ps and the MAIN edge to about 70 ps.

**Comparison in a deck created files.** In the ngspice control language `>` inside `let` is output
redirection. The decks use `gt`, `lt`, `ge` and `le`.

## Clock bench

The clock bench (`python3 -m tellen.clock`, bench `clock` of the sign-off configuration, `make clock
CORNER=tt`) measures the duty at the main mux clock pins after the logic's duty step, from a 45 % and
from a 55 % input, with duty_det's offset in the loop. A run is one corner and one mismatch sample.
Its circuit is the subcircuit `clock_net` in `benches/clock/clock_net.sp`: the clock path and every
block on its clock net as the lane has them (retime chain on static data with 20 fF on the mux
outputs, cml2cmos and divider, duty_det, phase_det), bias_ref and the reset buffer, inside the package
supply network. The bench clock is the lane's, 2 GHz through 50 ohm with 30 ps edges, and a 45 % input
means that CLKP is above CLKN for 45 % of the period.

`benches/clock/clock_path.sp` is the same circuit with static codes. It takes dcc, duty_in, chop,
rphase and stop as parameters and prints duty_mux_pct, duty_clk_in_pct, early and early_steady, which
is what the link model reads for duty against dcc and EARLY.

### How a run works

A chopped duty search in transient would need about 2 us of 2 GHz circuit, because the detector's
filter has a time constant of 84 ns. The bench never runs the search in transient. One ngspice process
in pipe mode holds the circuit, so every step below sees the same mismatch draw, and a single
transient pauses between the steps while the bench rewrites its sources.

| Step | 2 GHz clock | What is measured |
|---|---|---|
| comparator trip | stopped | DUTY_HI with FA and FB held at VDDA/2 plus and minus x/2, x = 2 and -2 mV back to back, then 8, 30, 60 and 120 mV on the side that has not turned over, until the trip is bracketed |
| transfer curves | running | duty at the mux pins and at clk_in, and the averages of the limited phases A and B, at dcc 0 and 24 from 45 % and at dcc -24 and 0 from 55 % with CHOP = 0, then at dcc 0 from both inputs with CHOP = 1 |
| search | paused | the logic's own sequencer (`tellen.bringup.run`, duty step alone, every other register at its default) on this sample's curves, once for each input |
| confirmation | running | duty at the mux pins and at clk_in at the code found from each input, first in the CHOP state that the curves ended in, then in the other |

Nothing loads the filter in DC, so FA - FB settles to the difference of the averages of A and B. A
line of that difference against the pin duty in each CHOP state, and the comparator's trip, give the
pin duty at which DUTY_HI turns over: trip0 with CHOP = 0 and trip1 with CHOP = 1, where DUTY_HI = 1
means a duty below trip1. Chopping takes out everything after the input pairs (loads, followers,
inverters, filter and comparator), so (trip0 - trip1)/2 moves the two searches apart and their mean
does not see it. The rest, (trip0 + trip1)/2 - 50, comes from the two input pairs, which are different
devices in the two CHOP states, and it goes straight into the trimmed duty. The bench prints it as
duty_det_offset_pct.

The curves that the logic gets hold one offset that flips with CHOP (duty_offset_pct), so the bench
takes the part that does not flip out of the duty table: duty_pct is the pin duty less
duty_det_offset_pct, and duty_offset_pct is (trip1 - trip0)/2. The model's detector then turns over at
exactly trip0 and trip1. The pin duties stay in the same file as pin_duty_pct (`clock/curves.json` in
the run folder).

Measurements skip one period after a code or input change and three after a CHOP change, because the
averages of duty_det's limited phases take about two periods to settle when CHOP moves the tail
current to the other pair. Duty is the mean high time over the measured periods, from the differential
crossings, divided by the 500 ps period.

The filter nodes are held from the bench through two ngspice switches (10 ohm closed, 1e14 ohm open)
only while the comparator decides with the clock stopped, and they are held from the operating point
on. `.ic` would have served, but it can be
changed only by reading the circuit again, which takes about 20 s. The comparator's phases are 8 ns of
zeroing and 8 ns of comparing in the bench, against 32 ns each at 15.6 MHz in use. With the filter
held, the storage capacitors keep their charge through a comparison, so a short zeroing phase has
little to restore, and the preamplifier settles in about 5 ns. In a scratch run of one tt sample (not
kept), decisions at +-0.2 and +-0.5 mV came out the same with 16 ns and with 8 ns phases.

### CPU time

A run may take 120 CPU s (`cpu_s`, ngspice and the two searches in Icarus), and we aim at 100 s with
other simulations running. Beside `clock_cpu_s` for the whole ngspice session, the bench prints where that
time went: `clock_cpu_load_s` (reading the circuit), `clock_cpu_trip_s` (operating point and comparator
decisions), `clock_cpu_curves_s` and `clock_cpu_confirm_s`, and `search_cpu_s` for the logic's two
searches. ngspice's own `rusage all` and the CPU seconds after every step go into `clock/clock.log`.

The CPU seconds of an iteration depend on the other simulations running as much as on the bench. The tt
run without mismatch took 3.3 ms an iteration in one `signoff sim` run and 5.0 ms in another of this
session, and tt sample 7 of the first table below took 133.7 s in that table's run and 93.2 s in a
later run with 3812 time points against 3802. So we count iterations. In the tt run without mismatch
before the changes below (`signoff sim signoff/tellen.toml clock --corner tt --samples 0`, this
session) the circuit has 5081 equations, the device evaluation is about 70 % of the analysis time,
and the run took 20398 Newton iterations:

| Part | Iterations | ngspice CPU s |
|---|---|---|
| operating point | 1927 | |
| two trip decisions, clock stopped | 2000 | 10.0 with the operating point |
| curves, 26 periods of running clock | 5412 | 20.9 |
| confirmation, 20 periods | 5642 | 18.1 |
| four decisions at the found codes | 5417 | 18.1 |

A decision costs about 1000 iterations whatever its length, because they fall on its three events
(the held levels, the rising and the falling CMPCLK edge). A period of running clock costs 200 to 280.
Four changes cut the run to 13823 iterations at tt (same kind of run, after the changes):

- The four decisions at the found codes are gone. Nothing read them: no row, no check and no test.
  The filter differences that they decided on are still printed (`filter_difference_chop0_45_mv` and
  the like) beside the comparator's trip. In the tt runs without mismatch they lay 9 to 24 mV from a
  trip of 0 +- 2 mV, so those decisions could only repeat what the trip already says.
- The tail that a step runs past its pause is one period while the clock runs, instead of four. The
  clock's edges are breakpoints, so the pause overshoots by less than a period. Stopped, the tail
  stays at four periods, longer than the 1 ns step limit.
- The confirmation starts in the CHOP state that the curves ended in, so CHOP changes once in it.
- The first two trip decisions (+2 and -2 mV) run in one step.

These changes leave the measurement windows and their settling as they were. They change the step
history, which moved the tt figures without mismatch by up to 0.07 % of duty (duty_error_45_pct
-0.350 against -0.280 %, the same dcc).

Scratch runs of the bench at tt without mismatch (the bench's own code with one option changed, not
kept) tried the simulator's settings. None was kept:

| Change | Effect on iterations | Why it was not kept |
|---|---|---|
| trtol 4 instead of 2 | -24 % | against trtol 1 the untrimmed duty from 55 % moved by 0.20 % and the trimmed error by 0.13 %, where every duty figure at trtol 2 stays within 0.04 % |
| trtol 7 | -36 % | the untrimmed duty and the trimmed error moved by up to 0.15 % against trtol 2 |
| bypass | not counted | the comparator's trip moved from 0 to -5 mV |
| operating point by source stepping | 617 instead of 1927 for the operating point (operating point alone) | held retime latches come up in the other state |
| filter free at the operating point and held 2 ns before the first zeroing | none in the bench (14816 iterations in all, a `signoff sim` run) | the first decision changed and the trip came out at 5 mV instead of 0 |

The last one shows that a decision still remembers a large step on FA and FB from before its
zeroing phase, so the held levels must not jump far ahead of a decision.

The table gives the bench as it is now, eight fixed-seed mismatch samples a corner, run one after
another with `signoff sim -j 1 signoff/tellen.toml clock --corner C` on commit ee0a92a, on the
schematics, with the 8.9 uA trim unit and bias_ref's weak start-up devices, while other runs went on
at the same time. The duty rows are the sign-off's 3-sigma figures. Every sample trimmed from both inputs
at every corner.

| Corner | cpu_s, 8 samples | cpu_s, no mismatch | Comparator decisions | Step (% a code) | duty_cycle_45, 3 sigma | duty_cycle_55, 3 sigma | duty_det_offset_pct, 1 sigma |
|---|---|---|---|---|---|---|---|
| tt | 33.2 to 77.1 | 68.6 | 2 to 3 | 0.337 to 0.394 | -1.13 to +0.46 % | -0.32 to +1.05 % | 0.23 % |
| ss_hot | 43.0 to 70.9 | 54.1 | 2 to 3 | 0.436 to 0.508 | -1.48 to +0.37 % | -0.29 to +0.99 % | 0.36 % |
| ss_cold | 47.9 to 70.7 | 60.8 | 2 to 4 | 0.366 to 0.428 | -1.17 to +0.09 % | -0.60 to +0.75 % | 0.23 % |
| ff_cold | 46.6 to 85.1 | 84.4 | 2 to 3 | 0.260 to 0.307 | -1.10 to +0.48 % | -0.28 to +0.62 % | 0.15 % |

Of a run's ngspice time, reading the circuit took 2.1 to 3.7 s, the comparator trip 5.4 to 21.4 s, the
curves 11.0 to 38.3 s and the confirmation 10.6 to 25.6 s, and the two searches took 1.1 to 2.1 s. The
load still spreads the figures widely: ff_cold sample 2 took 85.1 s here and 44.5 s in an earlier set
of the same runs on the previous bias_ref, which gave 39.0 to 77.0 s over its 32 sample runs and the
same verdicts. ss_hot has the largest step and the largest detector offset, and its sample 2 leaves
-1.00 % after trim from 45 %, so it leads duty_cycle_45.

On the present netlists the runs take longer. In the CI run of a448b49 the 32 sample runs took 98 to
144 CPU s (clock_cpu_trip_s 18.6 to 45.7 s, clock_cpu_curves_s 34.5 to 60.7 s, clock_cpu_confirm_s
24.1 to 43.0 s), and `signoff sim signoff/tellen.toml clock --corner tt --samples 2` and `--corner
ff_cold --samples 2` at commit 521b1d4 took 123.1 and 110.8 s at tt and 129.4 and 130.1 s at ff_cold.
A tt sample makes about 12600 Newton iterations: about 620 for the operating point, about 1000 for
each comparator decision, and 230 to 250 for each period of running clock, of which the curves run
about 23 and the confirmation about 15. Device evaluation is three quarters of the analysis time. The
CI needs about 80 s a run, and the bench does not reach it. Nothing that was tried keeps the figures:

- Source stepping for the operating point (`option gminsteps=0` in the deck, tt sample 2 of the same
  command, not kept) took 729 iterations against 623 by gmin stepping in the bench's first transient,
  and moved duty_error_45_pct and duty_error_55_pct by 0.005 and 0.003 %. A plain `op` of the circuit
  with the bench's first sources takes 1907 iterations by gmin stepping and 731 by source stepping,
  which puts two of the held retime latches in the other state and resolves three that gmin stepping
  leaves near balance.
- The two measured periods of a segment differ by up to 0.19 % of duty in the curves (tt sample 1 above:
  45.72 and 45.52 % from 45 % at dcc 0, CHOP 0) and by up to 0.06 % at the found codes, a spread whose
  cause was not traced. One measured period in place of two, fewer settling periods or any other
  schedule of the running clock would move the curves by about 0.1 %, and with them the found codes,
  beyond the 0.05 % that a change of method may move the duty figures.
- Setting the held filter levels of a decision at the falling CMPCLK edge of the one before would save
  one of a decision's three events, but the latch decides on that edge, and the zeroing starts only
  about 1 ns after it.

### Results

Figures from `signoff sim signoff/tellen.toml clock` on commit e7680f2, on the schematics, with
an earlier duty_det (4/0.6 um input pairs on 100 uA, followers in deep n-well, 7.5 kohm loads) and
dcc_limit at 4 codes: one run
without mismatch (`--samples 0`) and eight fixed-seed mismatch samples at each corner. The 3-sigma
figures are the sign-off statistic of the eight samples. A sample counts as trimmed from an input when
the logic's duty step reached its end (`duty_step_done`), and otherwise the logic leaves dcc at its
default of 0. The ff_cold samples were run after a fix to the bench's pauses: each step's new sources
used to start at the planned pause time, up to one time step behind the paused simulator, and that
stopped ff_cold sample 4 with a time step too small in the divider. The other runs in the table are
from before that fix.

| Corner | Run | duty_error_45_pct | duty_error_55_pct | duty_det_offset_pct | Trimmed from 45 / 55 % | Trimmed errors, % | clock_cpu_s |
|---|---|---|---|---|---|---|---|
| tt | no mismatch | -0.19 | -0.04 | +0.02 | 1 / 1 | | 102 |
| tt | 8 samples, 3 sigma | -9.37 | +10.29 | 0.26 at 1 sigma | 5 / 5 of 8 | -0.66 to +0.50 | 64 to 120 |
| ss_hot | no mismatch | -0.26 | -0.15 | -0.20 | 1 / 1 | | 79 |
| ss_hot | 8 samples, 3 sigma | -10.60 | +11.41 | 0.49 at 1 sigma | 4 / 4 of 8 | -1.02 to +0.60 | 66 to 79 |
| ss_cold | no mismatch | -0.19 | +0.24 | +0.06 | 1 / 1 | | 118 |
| ss_cold | 8 samples, 3 sigma | -10.27 | +11.48 | 0.29 at 1 sigma | 2 / 2 of 8 | -0.75 to -0.14 | 70 to 99 |
| ff_cold | no mismatch | +0.04 | -0.08 | +0.03 | 1 / 1 | | 70 |
| ff_cold | 8 samples, 3 sigma | -9.53 | +11.44 | 0.17 at 1 sigma | 5 / 4 of 8 | -0.63 to +0.36 | 66 to 104 |

After trim the duty at the mux pins and at the clk_in output differ by at most 0.45 % (ss_hot), so
clk_buf and the clock load add little. The eight tt samples put duty_det_offset_pct at 0.26 % at 1
sigma (from -0.45 to +0.44 %), while trip0 - trip1 spreads from -2.3 to +2.9 % (1.5 % at 1 sigma).

### Results with the present detector

duty_det as it is now (8/0.3 um input pairs on a 300 uA tail and 2.5 kohm loads, 16/0.15 um followers
on 100 uA, first inverters 8/3 um, second inverters 2/4 um; section Design failures met) was run with
`signoff sim -j 3 signoff/tellen.toml clock --corner C`, eight fixed-seed mismatch samples a corner, on
commit 58241b1 and on the schematics. The sequencer's dcc_limit is 24 codes at reset in these runs.
trip0 - trip1 is given as the root mean square of the eight samples.

| Corner | duty_cycle_45, 3 sigma | duty_cycle_55, 3 sigma | Trimmed from 45 / 55 % | trip0 - trip1 | duty_det_offset_pct, 1 sigma | clock_cpu_s |
|---|---|---|---|---|---|---|
| tt | -0.58 to +0.58 % | -0.65 to +1.01 % | 8 / 8 of 8 | 0.50 % (-0.78 to +0.75) | 0.23 % | 87 to 134 |
| ss_cold | -1.10 to +0.52 % | -0.55 to +0.49 % | 8 / 8 of 8 | 0.88 % (-0.98 to +1.74) | 0.20 % | 65 to 89 |
| ss_hot | -1.27 to +1.07 % | -1.18 to +1.42 % | 8 / 8 of 8 | 0.66 % (-1.31 to +0.89) | 0.36 % | 76 to 93 |
| ff_cold | -0.45 to +0.47 % | -5.50 to +6.84 % | 8 / 7 of 8 | 0.34 % (-0.63 to +0.54) | 0.15 % | 89 to 124 |

At tt, ss_cold and ss_hot every sample trims from both inputs, and the trimmed duty errors lie within
-0.42 and +0.51 % at tt, -0.74 and +0.17 % at ss_cold and -0.75 and +0.64 % at ss_hot. The two CHOP
searches of a trimmed input lie at most 7 codes apart (ss_cold sample 6), well inside dcc_limit. trip0
- trip1 is within the aim of 0.5 % at 1 sigma at tt and ff_cold but not at ss_hot or ss_cold, where FX
still crosses the first inverters' trip in the upper third of its swing. At ss_hot the 3-sigma figures
are led by the offset that chopping keeps (duty_det_offset_pct, 0.36 % at 1 sigma, -0.64 % in sample
2), which comes from the input pairs and goes straight into the trim.

duty_cycle_55 still misses at ff_cold, on sample 4 alone, and it is the trim range that runs out. That
sample's pin duty is 55.75 % before trim, the trim step at ff_cold is 0.197 % a code, so the 31 codes
below zero reach 49.64 %, and the CHOP = 0 search needs trip0 above that. The detector put trip0 at
49.62 % (trip0 - trip1 of -0.63 %), so the search ended on the end code and the duty step stopped in
its error state, leaving dcc at 0 (duty error +5.74 %). The earlier detector failed the same sample in
the same way (ff_cold runs on the tree before commit 71e4aac). Even a detector without offset would
leave this sample only 1.8 codes of range, so the fix belongs in the trim range at ff_cold (clk_in)
more than in the detector. The other seven ff_cold samples trim within -0.43 and +0.16 %. A larger
DAC unit in clk_in has since fixed this sample (Design failures met, trim range of clk_in).

The limiters are now sound at ss_cold. In the eight ss_cold samples A and B come within 0.1 VDDA of
both rails in every period in which the clock runs (45 a sample), except one partial period just after
the clock restarts in sample 5. At ss_hot they do so in every period, and at tt and ff_cold in every
period but the first after a CHOP change, which the bench leaves out of its measurements. In the eight
ss_cold samples of the earlier detector (table above) A or B fell short of a rail in every period
(read from the runs' transient data).

Two tt samples and two ff_cold samples took 120.5 to 134 s of ngspice CPU, at or above the 120 s that
a sample may take, against 64 to 120 s for the earlier detector's samples. Most of that spread came from the
other simulations running at the same time (section CPU time), and the bench has since been cut to fit.

### Design failures met

**duty_det input pairs too small for an offset that chopping keeps.** The first eight tt samples (the
same bench, before the change) gave duty_det_offset_pct of 0.73 % at 1 sigma and trimmed errors from
-1.47 to +1.28 % in the five samples that trimmed. That part of the offset comes from the two input
pairs, which are different devices in the two CHOP states, and they were 2/0.15 um. In the scratch
deck above at tt, 4/0.6 um pairs brought it from 0.50 to 0.15 % at 1 sigma. Pairs of 8/0.3 um did the
same, but their drain capacitance slowed X and Y so much that A and B were no longer complementary.
The pairs are now 4/0.6 um, which adds about 20 fF to each clock pin (estimated from the gate area).

**duty_det's limiters stuck at the slow corners.** The corner runs of this bench with the pair change
alone showed A and B averaging 0.02 V at ss_cold in every run, with and without mismatch, and 0.08 V
at ss_hot without mismatch, so the detector there answered only with the comparator's offset and the
trims it gave were chance. The followers shift X and Y down by their Vgs, and the first inverters'
trip was matched to the follower output at tt only. In the scratch deck above without mismatch, the
follower output FX swung from 0.46 to 0.98 V at tt with the inverter switching at 0.79 V, and from
0.28 to 0.82 V at ss_cold, where the inverter never switched: slow and cold, the follower's Vgs with
body effect grows more than the inverter's trip. The followers now sit in deep n-well with the body on
the source, as the driver's followers do, and the loads are 7.5 kohm for a 0.75 V swing, so that FX
also reaches far enough down at ff_cold. In the scratch deck FX then swings from 0.22 to 0.93 V at
ss_cold (inverter at about 0.73 V), 0.31 to 0.94 V at ss_hot (0.70 V), 0.40 to 1.08 V at tt (0.93 V)
and 0.56 to 1.22 V at ff_cold (0.94 V), and all eight mismatched copies at ss_cold switch. The larger
swing also cut the spread of trip0 - trip1 at tt from 2.4 to 1.5 % at 1 sigma in the clock bench. On
the clock net itself the ss_cold margin is still thin: without mismatch A and B now switch, but A
peaks anywhere from 0.4 to 1.6 V from period to period and its average settles over several periods
after a change, so the ss_cold figures rest on a detector that is not yet sound there. The change in
the next note made it sound at ss_cold.

**duty_det's chopped offset pushed a CHOP search off the end of the dcc range.** In the eight-sample
runs of the earlier detector (table above) trip0 - trip1 spread by 1.1 to 3.3 % at 1 sigma over the
corners. The logic's duty step gave up in 3 to 6 samples a corner with dcc_limit at 4 codes, and at 3
sigma one of the two searches from a 45 % or 55 % input would run past the end of the dcc range even
with the 24 codes that dcc_limit has now. A scratch deck of duty_det alone (driven from 150 ohm
sources with 0.4 V, 40 ps edges, 12 seeds at tt, with the kit's mismatch switched off in every device
but one group, not kept) split the 1.7 % at 1 sigma of trip0 - trip1 into 1.6 % from the first
inverters, 0.9 % from the followers and their sinks, 0.9 % from the loads, 0.6 % from the second
inverters and 0.2 % from the input pairs. The first inverters (2/1 um at L = 0.15 um) have about 11 mV
of trip mismatch by the kit's mismatch coefficients, and FX reached their trip slowly, because X and Y
settle on 7.5 kohm loads behind a 100 uA tail. The same deck showed why the limiters were unsound at
ss_cold: FX spans 0.26 to 0.93 V there against a trip of 0.75 V, so FX crosses on its flat top, the
inverter barely switches, and A swung only from 0 to 0.63 V. Pushing the trip down with larger or more
NMOS-heavy first inverters loaded FX and made ss_cold worse (2.3 % at 1 sigma with 6/1.5 um), and
low-threshold followers centred FX but carry an extra mismatch term in the kit's model (3.3 % at
ss_cold from the followers alone, 3 seeds).

The fix steepens every edge ahead of the inverters and enlarges the devices that set a trip. The tail
went from 100 to 300 uA into 2.5 kohm loads on 1.41 um poly (the same 0.75 V swing on a third of the
resistance, and 15 um2 of resistor instead of 2.3 um2), with 8/0.3 um pairs, which have the gate area
of the 4/0.6 um pairs and so the same unchopped offset, and switch fully at the higher current. A
scratch deck (0.4 V ramp on CKP at tt, not kept) puts the pin load at 28.3 fF against 24.3 fF before.
The follower sinks went from 50 to 100 uA so that FX falls as fast as X, and the followers from 8 to
16 um so that their Vgs does not grow with the current. The first inverters are 8/3 um (four times the
area, trip a little lower) and the second 2/4 um. In the scratch deck trip0 - trip1 became 0.76 % at
tt, 1.43 % at ss_cold, 0.96 % at ss_hot and 0.68 % at ff_cold at 1 sigma, and A and B swing from rail
to rail at all four corners. The detector draws about 0.40 mA more from VDDA (0.77 against 0.37 mA at
tt in the scratch deck).

**Trim range of clk_in short at ff_cold.** With a DAC unit of 7.1 uA the trim step at the mux pins
was 0.182 to 0.206 % a code at ff_cold, 0.230 to 0.257 % at tt, 0.230 to 0.264 % at ss_cold and
0.292 to 0.331 % at ss_hot (duty_slope_45_pct_per_code and duty_slope_55_pct_per_code of the clock
bench, eight samples a corner, `signoff sim` runs on commit 55cd9de). The DAC current is a fixed copy
of IREF, and it moves the crossing of the first stage by a fixed fraction of that stage's swing, so
the time moved per code is that fraction of the first stage's edge time. The edge is set by the
400 ohm loads and the 5 x 5 um MIM caps, and it is shortest at ff_cold, where the resistors and
capacitors sit at their low corner and the devices are fast. The 31 codes below zero then covered
only about 6 %, and ff_cold sample 4 (55.75 % before trim) ran off the end of the range, as noted
under Results with the present detector.

The DAC reference is now folded through a 4:5 PMOS mirror, which raises the unit to 8.9 uA. The
step grew by 1.4 to 1.5 times, more than the current ratio of 1.25 (the cause was not traced). A
first try with an 8:11 mirror (unit 9.8 uA) gave 0.296 to 0.356 % a code at ff_cold, more than the
step needs. The table gives the clock bench with the 4:5 mirror, eight fixed-seed samples, 3-sigma
figures, `signoff sim signoff/tellen.toml clock` runs on commit 55cd9de.

| Corner | Step (% a code) | dcc from 45 % | dcc from 55 % | duty_cycle_45 | duty_cycle_55 | clock_cpu_s |
|---|---|---|---|---|---|---|
| ff_cold | 0.258 to 0.307 | 13 to 21 | -21 to -16 | -1.14 to +0.50 % | -0.21 to +0.58 % | 118 to 129 |
| tt | 0.337 to 0.397 | 10 to 17 | -17 to -12 | -1.06 to +0.51 % | -0.30 to +1.05 % | 90 to 99 |

ff_cold sample 4 now starts at 55.81 % and trims to +0.04 % at dcc -21. Every sample trims from
both inputs at both corners. At dcc = 0 the duty before trim at tt moved by -0.09 to +0.09 % a
sample against the runs with the old unit. Without mismatch (clock_path.sp at tt, dcc = 0, 50 %
input, `scripts/blocksim.sh`) the duty at the mux pins is 49.999 % against 50.000 % with the old
unit, and the differential swing there is 796.8 mVpp against 796.9 mVpp. The DAC now draws 571 uA
from the first stage's loads instead of 457 uA, which lowers that stage's common mode by about
23 mV.

The step still spreads by a factor of 1.6 to 1.8 between ff_cold and ss_hot, and a larger unit scales
every corner alike, so no single unit gives at least 0.25 % at ff_cold and at most 0.35 % elsewhere.
The tt step is up to 0.40 %, and ss_hot reaches 0.51 % (eight-sample runs with the new unit at every
corner, in section CPU time). The error left after trim is half a step, at most about 0.25 %.

**Clock bench over its CPU budget.** With the present detector some samples took up to 134 CPU s
against the 120 s that a run may take. Six comparator decisions of about 1000 Newton iterations each
made up a third of a run, and four of them, at the found codes, fed nothing that was checked. Those
four were dropped, and a step that ends with the clock running now runs one period past its pause
instead of four (section CPU time). The 32 sample runs then took 33.2 to 85.1 CPU s with the duty
rows met at every corner.
On the present netlists, with phase_det's wider pairs among its loads, the CI run of a448b49 took 98
to 144 s a run again, against the 120 s of the bench and the 80 s that the CI needs. The schedule
and the simulator settings were left as they are, for the reasons in section CPU time.

**Comparator trip beyond the search at ss_cold.** The trip search used to stop at 30 mV. The lvt
data pairs of the retime cells, which stand ahead of duty_det in the clock net deck, changed the
mismatch draws of every device after them, and in the new draw of ss_cold sample 8 duty_det's
comparator had not turned over at +30 mV, so the bench stopped and both duty rows went without a
value at ss_cold (CI run on a fresh clone of 1f83a0e). The search now goes on to 60 and 120 mV,
and a trip within 30 mV takes the same steps as before. `signoff sim -j 8 signoff/tellen.toml clock
--corner ss_cold` on commit 76396f8 puts that sample's trip between 60 and 120 mV, against -19 to
+5 mV in the other seven. The two CHOP searches remove it, and the sample trims to -0.42 % from 45 %
and +0.19 % from 55 %. The rows read -1.53 and -1.04 % at 3 sigma (-2 % allowed). Why one draw in
eight puts the comparator that far out was not traced.
