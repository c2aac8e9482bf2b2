# Output stage

The lane's output is a differential super-buffer after the one described in "5 Gb/s Laser-Driver GaAs IC" (section "Output driver"). Each pad is the source of a follower, so the output resistance is the follower's 1/gm, and the data only moves currents that are switched into the pads. Three cells make it up: `tx_driver` (followers, slices, gate drive, sources and sinks), `predrv` (one for the main tap and one, with crossed inputs, for the post tap) and `zcal` (the replica bridge that sets the follower current against a trimmed resistor).

Every figure below names its deck and corner. The decks are `benches/blocks/driver_tb.sp`, `benches/blocks/driver_cm_tb.sp` (pad common mode under PRBS7), `benches/blocks/powerup_tb.sp` (start from rest) and `benches/blocks/zcal_tb.sp`, run with `scripts/blocksim.sh`. The zcal figures at ss_hot, ss_cold and ff_cold come from `zcal_tb.sp` with `ical_drv` set to that corner's driver ICAL, and they say so. The only mismatch runs of these block decks are the zcal_tb.sp runs under "Mismatch of the bridge".

## How the super-buffer works here

Each pad node (OUTP, OUTN) has four things on it:

- a follower from VDDDRV, nfet_01v8_lvt, 24 fingers of 3 um at L = 0.2, in its own p-well in deep n-well with the body on the source, so there is no gmb and the follower current does not depend on the pad level through the body;
- a cascoded PMOS source, 63 units of 50 uA (3.15 mA nominal), mirrored from ITAIL;
- the drains of the slice switch pairs;
- an NMOS sink of 64 times the current into ICAL.

At a pad, the follower carries I_F = I_sink + I_slices - I_PMOS + I_load. With I_T = 7 mA switched fully to one side at amp 7, the low pad takes 7 mA from the slices and 3.5 mA from the line, and the high pad takes nothing from the slices and gives 3.5 mA to the line, so both followers carry 64 ICAL + 3.5 mA - I_PMOS as long as each follower's gate moves exactly as far as its pad. The gate drive makes that true: a 1/5 copy of the slices, driven by the same pre-drivers and codes, switches its current into res_high_po loads of 265 ohm at 25 C, which gives a gate swing equal to the pad swing into a matched line. With the bench's ITAIL of 100 uA the follower current is 64 ICAL + 0.35 mA at tt (driver_tb.sp, tt).

The follower size is set by the current range. With 96 um the follower reaches 50 ohm at 1.5 mA at tt, which is below the 2 to 3 mA that moderate inversion and the headroom budget call for. At 72 um it needs 2.0 mA at tt and 3.0 mA at ss_hot (driver_tb.sp). A smaller follower needs more overdrive at ss_hot than the headroom allows (at 60 um, 5.5 mA and 1.0 V of Vgs at ss_hot in a scratch sweep of the device alone), because gm per width saturates at short L.

## Slices and codes

There are 40 slices of 175 uA. The main tap has 25 of them, and the post groups have 1, 2, 4 and 8, each of which takes the post pre-driver (PP, PN) when its post bit is 1 and the main pre-driver otherwise. To keep the lane fast, each group is one set of devices with m equal to its size.

Each slice's tail is split into 7, 3, 6 and 12 units of 6.25 uA (W = 6, L = 0.5 each). The 7 units always feed the switch pair, and amp[0], amp[1] and amp[2] move the 3, 6 and 12 units from the bypass pair to the switch pair, so the switched share runs from 7/28 = 25 % to 28/28 in equal steps of 3/28. Each slice steers its units through a switch pair (W = 4, L = 0.15 per side). A bypass pair (W = 2.5, L = 0.5, gate VBY) splits its current equally between the two pads, so the pad common mode and the follower current stay put across amp codes and in idle. idle = 1 puts every unit on the bypass. Select switches (W = 0.5 per unit, L = 0.15) steer each unit, and kit standard cells on VDDD decode the codes.

At amp 7 with idle low every unit is on the switch pairs, and the bypass pairs would carry nothing. Their gates are then pulled to VSS, because an idle bypass device with its gate on VBP keeps its channel on the low pad (about 100 fF a pad in the crossing state). VBY is a net of its own for every bypass gate, the gate-drive copies included. A PMOS pass switch MBYS (4/0.15, n-well on VDDA) joins it to VBP whenever any unit is on the bypass, and an NMOS pull-down MBYD (0.42/0.5) holds it at VSS at amp 7. Two and2_1 cells decode en3, en6 and en12 into all_on, which drives both gates. The pass switch is a PMOS because VBP sits near 1.25 V: it has 1.25 V of Vsg, so VBY stays an ac ground, while an NMOS from VDDD would be left in weak inversion (see the failure below). MBYD is small and long, so that its leakage stays far below what MBYS supplies. XMPBC keeps its gate on VBP.

When the code leaves amp 7, the bypass gates (about 120 um2 of gate, roughly 1.1 pF with overlap) are charged from VBP, which holds 0.8 pF in CBP and little else. Charge sharing pulls VBP down by about 1.25 V x 1.1 / 1.9, some 0.7 V. RBP (about 5.6 kohm, from the 0.46 V it drops at the 82 uA that MBB sinks at ss_hot) then recharges both through MBYS with a time constant near 11 ns, so VBP is back within 1 mV after about 70 ns. These are hand estimates from the gate area and the operating point (VBP 1.254 V at ss_hot), not a transient. During that time PBIAS moves through XMPBC, so a code change is a configuration step and not something to do while data matters.

| Port | Direction | Function |
|---|---|---|
| MP, MN | in | main pre-driver output (predrv levels) |
| PP, PN | in | post pre-driver output, its inputs crossed so the tap subtracts |
| amp[2:0] | in | switched share 25 % to 100 % |
| post[3:0] | in | slices on the post tap, 0 to 15 (the register block limits it to 11) |
| idle | in | every unit on the bypass |
| rtrim[5:0] | in | gate-drive load trim, code 0 is the lowest load |
| ICAL | in | sink bias, the sinks carry 64 x ICAL |
| ITAIL | in | 100 uA, slice tails 70 x ITAIL |
| OUTP, OUTN | inout | pads |
| VDDA, VDDD, VDDDRV, VSS | supply | gate drive and bias, decoding, followers and PMOS sources, ground |

## Pre-driver

`predrv` is two CML stages on VDDA: a 2 mA pair with 300 ohm loads that keeps the load on the CML mux light, and a 5 mA pair (48 um) whose 75 ohm loads hang from a common node VC. VC sits about 0.5 V below VDDA (two res_high_po in parallel, decoupled by a 0.8 pF MIM), which puts the high level at 1.29 V at tt and 1.13 V at ss_hot (driver_tb.sp). That level sets the slice tail node one switch Vgs lower, and was chosen so that the tail units and the switches share the headroom at ss_hot. Each predrv takes 50 uA into IREF and about 12 mA from VDDA. Its output stage is split into two halves that cross high, as described under Pad common mode, and that split costs 4.7 to 4.9 mA of the 12. The 5 mA stage was chosen over 4 mA because the slice switches (6 um each, about 0.4 pF per output with the gate-drive copy) made its edge the slowest in the chain.

## Gate drive and rtrim

GP and GN are loaded by a fixed res_high_po_5p73 and six binary branches of res_high_po_0p35 with PMOS switches. rtrim bit k = 1 opens branch k, so the load rises with the code. The range is -14 % to +20 % around the middle code in steps of about 0.54 %, and the driver bench finds 265 ohm at 25 C at code 30 for tt, 6 for the ss corners and 57 for ff_cold. A bleed (36 um, L = 0.15, 4 fingers) holds the top of the gate drive about 40 mV below VDDA at tt and 30 mV at ss_hot. The gate-drive nodes carry about 180 fF (found by an ac probe in a scratch copy of the bench at tt), which gives a pad edge of about 115 ps from 10 to 90 % in a scratch transient at tt.

Every resistor is its own instance with mult = 1, and parallel resistors are drawn one by one (the trim branches, the predrv loads), because this ngspice ignores `mult` on the fixed-width res_high_po symbols. That behaviour is a known note of the simulator and was not re-run here. The netlists were checked to hold no resistor with mult above 1.

## Pad common mode

The pad common mode (v(OUTP) + v(OUTN))/2 kicks upward at every data edge, and the cause is where the switch gates cross. MP and MN cross at mid-swing (1.115 V at tt, 0.924 V at ss_hot), and at that level each switch passes half the tail current only if the slice tail node drops by about 0.1 V. The main tail node carries 3.8 pF (ac probe at 1 to 4 GHz in a scratch copy of `driver_cm_tb.sp` at tt, made before blocksim took on `ngbehavior=hsa`, like the other scratch runs of this section), 2.3 pF of it the drain junctions of the wide tail units, so during the crossing it falls only 30 mV and the switched current collapses instead. In that run the main pair's current fell from 4.34 to 1.84 mA for about 60 ps. Both pads lose the same share of their slice current and rise. The gate-drive copy loses the same share too (0.88 to 0.35 mA), so the follower gates rise with the pads and the followers do not hold them.

The size of the kick is set by the crossing level and only weakly by the tail capacitance. In scratch copies at tt (before blocksim took on `ngbehavior=hsa`, 75 mVpp there), folding the tail units (half the drain junction) left 72 mVpp and moved the swing, and ideal current sources in place of the gate-drive copy's tails still left 57 mVpp. So the fix lifts the crossing. With CT2 on its tail, the pre-driver's output pair behaves like the slices: its current dips while xp and xn cross, both of its outputs rise for a moment, and MP and MN cross higher. CT2 adds no DC current and moves no static level.

`driver_cm_tb.sp` is the driver bench's front end with 48 bits of PRBS7 at 4 Gb/s (after 1 ns of zeros), amp 7, post 0, at a fixed calibration taken from `driver_tb.sp` (ICAL 26.11 uA and rtrim 30 at tt, 42.89 uA and rtrim 6 at ss_hot, the values of the tables below; with `ngbehavior=hsa` the driver bench now calibrates to 27.12 and 42.76 uA). It reads the common mode from 0.2 ns before the first edge to the end, the 10 to 90 % edges of the first rise and of the fall after four ones, and the smallest differential value at the 42 bit centres. The "before" columns are the same deck on the netlists of the previous design. All are runs of this session with blocksim's present settings, which include `ngbehavior=hsa` as signoff's runs do. The transient uses reltol 1e-4 and a 4 ps step limit, since the common mode is a few per cent of the swing.

| driver_cm_tb.sp | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| pad common mode, mVpp | 77.3 | 64.5 | 88.9 | 80.2 |
| of it above the level before the first edge, mV | 60.4 | 50.5 | 69.0 | 62.9 |
| follower gates' common mode, mVpp | 104.1 | 89.8 | 124.1 | 113.4 |
| crossing of MP and MN, V | 1.115 | 1.132 | 0.924 | 0.935 |
| settled swing, mVppd | 692.5 | 692.5 | 681.2 | 681.2 |
| smallest value at the bit centres, mVppd | 684.4 | 683.7 | 671.4 | 672.3 |
| rise, 10 to 90 %, ps | 115.6 | 111.1 | 129.3 | 125.9 |
| fall, 90 to 10 %, ps | 105.8 | 105.6 | 112.2 | 112.3 |
| CPU time of the run, s | 38 | 45 | 39 | 43 |

Output resistance, static swing and every headroom margin of `driver_tb.sp` came out equal before and after to 0.01 ohm and 0.01 mV at tt and ss_hot (runs of this session, tables below), since CT2 carries no DC current. In the 4 Gb/s transient of `driver_tb.sp` the isolated bit reads 687.4 against 693.8 mVppd at tt and 682.7 against 685.6 at ss_hot, and the transient de-emphasis at post 11 rises by 0.05 dB. The cause of the isolated bit's change was not traced.

Most of the kick remains. The variants below were run in scratch copies before blocksim took on `ngbehavior=hsa`, where the same design read 75.1 mVpp at tt and 88.1 at ss_hot before and 63.1 and 80.2 after. A larger CT2 adds little (8 pF gave 61.6 mVpp at tt). Widening the output pair from 48 to 72 um as well gave 53.6 mVpp at tt and 76.8 at ss_hot with 108 ps of rise, but the lower overdrive lifted the pre-driver's high level by 3 mV at tt, which took 3.0 mV from the switch margin there, so it was not kept. A pre-driver whose outputs cross high by construction removes most of it: two single-ended output halves, each switching against a reference 0.1 V above the middle of xp and xn, gave 33 mVpp at tt with an ideal reference (first stage 3 mA with 375 ohm loads, output devices 96 um). That costs 6 mA more per pre-driver, 5 ps of rise and 20 mV of the smallest bit-centre value. A version built from kit devices only is described next, and it is the pre-driver of the lane. CT2 was the design before it.

### The pre-driver that crosses high

In this version the output pair is split into two 5 mA halves, one per output, and each half switches against a tap of the other side. In the OUTP half the output device (48 um, gate xn) works against a dump (48 um in all, gate xpt), where xpt is a tap at 85 % of the swing of xp. The input stage keeps its 2 mA, but each of its loads becomes 400 ohm (340 ohm from VDDA to the tap, then 60 ohm). The bench's 0.4 V input steers it only partly, so its swing grows from 0.50 to 0.62 V at tt (operating points of `driver_cm_tb.sp`), which is what lets each half steer fully past its offset. Because the dump's gate swings less, xn must rise well above the middle before the output device takes the current, and it gives the current up early when xn falls. So each output falls late and rises early, and MP and MN cross high. In either static state one output device carries the whole 5 mA, so the levels stay where they were. The dump is drawn as two 24 um devices. One returns its current through VC, and the other through a separate node VD that hangs from VDDA on one resistor (RD) with the same drop as VC. VC then carries 7.5 mA in every static state (three RC resistors of L = 2.43 um set its level) and loses half a dump current for a moment at each edge, which lifts MP and MN together and keeps the edges about as fast as before. The ports, the input pair and the output loads are unchanged, and CT2 is not needed. The extra VDDA current is 4.7 to 4.9 mA per pre-driver, 9.4 to 9.9 mA for the lane's two.

The tables compare the CT2 design ("before") with this version ("after"), one pair of figures per corner. All are `scripts/blocksim.sh` runs of this session without mismatch. The "before" runs used the committed netlists, and the "after" runs differ from them only in `predrv`. `driver_cm_tb.sp` was run at the fixed calibrations in its header (26.11, 42.89, 24.00 and 16.86 uA, rtrim 30, 6, 6 and 57), and `driver_tb.sp` calibrates itself (27.12, 42.75, 25.53 and 17.75 uA before).

| driver_cm_tb.sp, before / after | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pad common mode, mVpp | 64.5 / 32.9 | 80.2 / 33.3 | 78.9 / 41.2 | 48.4 / 23.0 |
| of it above the level before the first edge, mV | 50.5 / 21.3 | 62.9 / 20.5 | 60.9 / 24.8 | 39.7 / 15.4 |
| follower gates' common mode, mVpp | 89.8 / 53.5 | 113.4 / 58.4 | 104.9 / 59.2 | 76.4 / 48.4 |
| crossing of MP and MN, V | 1.132 / 1.189 | 0.935 / 1.017 | 1.007 / 1.056 | 1.307 / 1.358 |
| settled swing, mVppd | 692.5 / 693.4 | 681.2 / 682.0 | 677.5 / 675.3 | 694.7 / 695.8 |
| smallest value at the bit centres, mVppd | 683.7 / 671.1 | 672.3 / 671.6 | 676.5 / 660.5 | 661.3 / 653.9 |
| rise, 10 to 90 %, ps | 111.1 / 111.4 | 125.9 / 115.2 | 100.5 / 97.6 | 106.4 / 110.5 |
| fall, 90 to 10 %, ps | 105.6 / 110.5 | 112.3 / 112.4 | 97.3 / 95.8 | 103.3 / 110.7 |

| driver_tb.sp, before / after | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output resistance, pad high, ohm | 51.13 / 51.15 | 52.19 / 52.21 | 50.64 / 50.64 | 51.95 / 51.99 |
| output resistance, pad low, ohm | 48.87 / 48.85 | 47.81 / 47.80 | 49.36 / 49.36 | 48.05 / 48.01 |
| static swing at amp 7, mVppd | 692.3 / 693.2 | 681.3 / 682.1 | 677.4 / 675.2 | 694.5 / 695.6 |
| static swing at amp 0, mVppd | 174.8 / 175.0 | 174.8 / 174.9 | 172.3 / 171.9 | 174.9 / 175.1 |
| de-emphasis at post 11, static, dB | 6.89 / 6.89 | 6.84 / 6.84 | 6.89 / 6.89 | 6.90 / 6.90 |
| de-emphasis at post 11, transient, dB | 6.34 / 6.29 | 6.22 / 6.40 | 6.92 / 6.81 | 6.05 / 5.99 |
| isolated bit at post 0, transient, mVppd | 687.4 / 679.1 | 682.7 / 686.4 | 716.0 / 702.9 | 664.3 / 655.5 |
| pre-driver high level, V | 1.292 / 1.296 | 1.130 / 1.132 | 1.162 / 1.152 | 1.448 / 1.457 |
| margin of slice tail, mV | 269.0 / 272.1 | 97.2 / 98.7 | 127.6 / 120.5 | 453.4 / 460.0 |
| margin of switch at the low pad, mV | 129.7 / 126.0 | 89.2 / 87.2 | 190.8 / 199.6 | 112.1 / 104.5 |
| VDDA, both pre-drivers included, mA | 15.39 / 25.06 | 14.92 / 24.36 | 14.98 / 24.48 | 15.88 / 25.74 |

The sink, PMOS source and PMOS cascode margins moved by at most 1.0 mV. The kick falls to about half at every corner, and the static figures, the margins and the current stay inside what the design allows. The smallest bit-centre value, though, falls by 12.6 mV at tt, 16.0 at ss_cold and 7.4 at ff_cold, and the fall time grows by 4.9 ps at tt and 7.4 at ff_cold. About half of the loss at tt is the slower end of each edge. Read 20 to 40 ps after the bit centres, the smallest value is 7 mV below the CT2 design's, against 13 mV at the centres (from the waveform of the same run). The output device now takes its current late, on the slow end of the input stage's edge, so the last part of each pre-driver edge takes longer (the first fall of MN takes 144 ps from 10 to 90 % at tt, against 108). The rest depends on the pattern. VC lifts at every edge and needs about 100 ps to settle (seen in a scratch copy of the deck that saved VC), so in the 1010 run at the end of the deck MP and MN sit 10 to 30 mV above their static levels at the bit centres, and the slice tail node 6 mV higher. Neither was mended. We took this version all the same: it halves the kick at every corner, the static figures and margins hold, and the loss of 7 to 16 mV out of about 670 mVppd at the bit centres is small against the eye rows, while a common-mode kick of 65 to 80 mVpp radiates and turns into differential noise at any asymmetry.

CPU time of the "after" runs was 23 to 33 s for `driver_cm_tb.sp` and 87 to 102 s for `driver_tb.sp`. The "before" runs were timed by wall clock only, 34 to 41 s and 82 to 167 s with other runs on the machine.

Failures met on the way, each from a run of `driver_cm_tb.sp` at tt unless stated:

- **Dumps into VDDA only, 300 ohm input loads.** MP and MN sat 70 to 90 mV high and took several bits to settle after each edge, and the smallest bit-centre value fell by 17 to 30 mV. With 0.5 V of input-stage swing and the tap at 75 %, a dump kept up to 0.3 mA while its output device was on. The dumps also took their current out of VC, so VC rose at every edge and settled slowly on the 0.8 pF of CC. The input loads went to 400 ohm and the tap to 85 %, which steers fully, and the dumps returned through VC.
- **Every dump into VC.** The levels were right, but rise and fall grew to 119 and 116 ps, because nothing lifted MP and MN while the current changed sides. Half of each dump went back to VDDA.
- **Half of each dump straight into VDDA.** That dump's drain sits 0.5 V higher than its partner's, so channel-length modulation split the current unevenly (2.8 against 2.1 mA at ff_cold). The pre-driver's high level then followed the present one within 17.6 mV at ss_cold and 16.8 mV at ff_cold only, and `driver_tb.sp` lost 13.5 mV of tail margin at ss_cold and 14.1 mV of switch margin at ff_cold. RD now gives that dump the drain voltage of VC, and no margin fell by more than 7.6 mV.
- **Narrower dumps (24 um in all) with a lower tap.** The offset of the width ratio cancels most of the tap's, and the kick stayed at 48 to 68 mVpp.
- **Smallest bit-centre value.** None of the variants below, each a change to the version above, brought it back (`driver_cm_tb.sp` at tt):

| Variant | Pad common mode, mVpp | Smallest bit-centre value, mVppd | Fall, ps |
|---|---|---|---|
| CT2 design | 64.5 | 683.7 | 105.6 |
| version above | 32.9 | 671.1 | 110.5 |
| CC of 30 by 30 um | 39.2 | 676.5 | 110.3 |
| CC of 40 by 40 um | 42.4 | 677.5 | 110.5 |
| CC of 10 by 10 um | 25.2 | 661.0 | 111.8 |
| a quarter of each dump into VD | 32.7 | 661.1 | 113.7 |
| tap at 92 % | 36.0 | 671.6 | 109.2 |
| 500 ohm input loads | 22.5 | 663.8 | 110.3 |
| 2.5 mA input stage, 320 ohm loads | 32.0 | 669.7 | 112.6 |
| cross-coupled pair on xp and xn, 2 um at 0.3 mA | 21.3 | 662.9 | 110.0 |
| cross-coupled pair on xp and xn, 4 um at 0.5 mA | 14.1 | 655.5 | 110.3 |

  The loss follows the slice tail node. While the switch gates cross high and VC is lifted, the tail node rises by 5 to 10 mV, and it falls back over two or three bits, during which the switches pass less than the tail current (8 mV in 250 ps on 3.8 pF is about 0.12 mA of 4.4 mA, an estimate). The bits after each edge therefore undershoot. In the CT2 design the tail node dips during the crossing instead and the following bits overshoot, which costs nothing at the bit centres. A larger CC slows the lift of VC and gives back most of the bit-centre value, but also most of the kick.

The runs of the first two items used hand-written copies of the cell netlist without junction areas, which read 2 to 3 ps faster and about 5 mV higher at the bit centres than the netlisted cell. The others used the netlisted cell or copies of it edited by hand.

## Start-up

The driver's bias lines are large. ITAIL carries the gates of every slice tail and bias copy (about 36 pF, estimated from the gate area in the netlist), PBIAS the 128 PMOS source units (about 22 pF) and ICAL the 129 sink units (about 6.4 pF). From rest they were charged by 100, 100 and 26 uA, and the followers took 700 to 900 ns to reach their current (`powerup_tb.sp`, see the start-up section of "Bias, calibration DAC, supply network and duty detector").

The ITAIL line is now charged by the start-up boost in bias_dac, and the ICAL line right after it. PBIAS has its own: a half source unit (MSX, 10/1) drives 50 kohm (RSX), and while its current is below about two thirds of its final 25 uA an inverter (MSX1P, MSX1N) turns on MSXD (8/0.5), which pulls PBIAS down. The trip current is the inverter's threshold (estimated near 0.8 V, not measured) over a res_high_po, so in the lane it scales with ITAIL, which follows VDDA over the same kind of resistor. With the bench's fixed ITAIL of 100 uA the same scaling puts it at an estimated 55 % (ss_hot) to 83 % (ff_cold) of the sense current. Note that MSXD would also act in an operating point if ITAIL were held below about two thirds of its value. MSX draws 25 uA from VDDDRV in operation.

## Calibration bridge (zcal)

Two replica followers (MR1, MR2) are eight 3 um fingers of the main follower each, a third of it, also in deep n-well, with a common gate VG about 0.27 V below VDDA. Each has a sink of 1.4 I_F/3, made of 224/15 of ICALR (so 32/3 ICALR in the driver's terms) plus 56 units of IREF (1.4 x 125 uA, the driver's 0.375 mA offset over 3). A reference current of 0.8 I_F/3 (16/15 ICALR plus 4 IREF units, through a 1:8 PMOS mirror) enters REFT1 when SWAP = 0, crosses the trimmed reference R_ref into REP1 and leaves through REP1's sink. So REP1 runs at 0.6 I_F/3 and REP2 at 1.4 I_F/3, which is (I_F +- delta)/3 with delta = 0.4 I_F, and REP1 sits higher than REP2. Every finger runs at the main follower's current density.

The nets to read in an operating point are those of the zcal instance (`xz` in the bench):

| SWAP | replica difference | reference drop | ZCMP = 1 when |
|---|---|---|---|
| 0 | V(REP1) - V(REP2) | V(REFT1) - V(REP1) | difference > drop |
| 1 | V(REP2) - V(REP1) | V(REFT2) - V(REP2) | difference < drop |

The difference exceeds the drop when the replica's resistance is above the reference, and then the cal code must rise. With SWAP = 1 the reference current moves to REFT2 and the comparator's decision inverts, so the sequencer reads it inverted and averages the two searches. Only the reference current separates the two replica currents, so an error of the reference mirror scales the difference and the drop alike and cancels.

### Sizes

The replica size is set by the distance between the two SWAP searches. A Vgs offset between MR1 and MR2, or a current offset between their sinks, enters the bridge with opposite signs in the two states. The mean of the searches cancels it, but the searches must stay within cal_limit (63 fine steps) of each other. With single fingers they did not (see "SWAP searches far apart" under the driver bench). Eight fingers cut the offset by sqrt(8), and the mismatch runs below show the searches 13 fine steps apart at 1 sigma.

Everything that carries the replica current scales with it, namely the sinks, the IREF part, the enable switches MSE, the steering switches MSR, the test switch MST, and R_ref, which is 3 x 51.85 = 155.6 ohm instead of 24 x 52.6 ohm. The reference mirror is 1:8 (MRD 4 units, MRS 32), so its input side stays at the current it had.

The sinks hang off ICALR with a ratio of about 15, and their gate line is large (448 units). A trial code reaches the comparator one clock phase (24 ns) after it is applied. With the 2/1 units of the single-finger design and the ICAL of that time, the line of a twelve-finger trial took 30 to 40 ns to settle after ICALR stepped from 38 to 26 uA (a scratch copy of zcal_tb.sp at tt), and the four-finger design was already slow enough for the driver bench to take wrong coarse decisions (see the failures below). Two changes bring the settling under 10 ns (the same check with ICALR stepping between 76 and 52 uA): the ICALR diode, the sinks and MRC use 1/0.5 units (same W/L, a quarter of the gate area), and bias_dac's ICAL is doubled, with tx_driver's sinks at 32 x ICAL instead of 64 x, so the ratio inside zcal halves. The sequencer itself waits cal_settle (64 cycles, 512 ns) before it samples, so the chip has far more time than the bench gives.

R_ref is made of high_po alone. The fixed part is three short units (res_high_po_5p73, L = 0.934 um, two in parallel each) in series. In the kit's model a resistor head has no temperature coefficient, and at this length the heads are almost half of each unit, so the fixed part drifts about half as much as a long resistor. The six trim branches use widths from 0.35 to 5.73 um at lengths of 28 to 31 um, so that their heads stay a small share and match well. The trim law stays close to that of the gate-drive load, and rtrim lands within a code of where the gate drive wants it (30, 5 and 56 against 30, 6 and 57 at tt, ss and ff_cold). R_ref moves by -1.24 % at -20 C and +2.93 % at 105 C against 25 C (zcal_tb.sp, tt), where the single long resistor moved by -1.9 and +4.7 %.

R_ref is trimmed to 3 x 51.85 ohm, chosen so that calibration centres the main driver's span of output resistance (about 4 ohm over codes and levels) on 50 ohm at tt. The replica's chord resistance over 2 delta is 2.0 % above its small-signal resistance, and the main driver at the same current density reads about 4 % lower again, because the pad node carries the source, sink and switch conductances and the bias-line coupling described below. The bench prints the R_ref that would cross exactly at the driver's 50 ohm ICAL.

| zcal_tb.sp, tt | Value |
|---|---|
| rtrim found at 25 C | 30 |
| R_ref at 25 C | 155.55 ohm (51.85 ohm per finger) |
| R_ref at -20 C and 105 C against 25 C | -1.24 %, +2.93 % |
| ICALR where difference and drop are equal | 54.07 uA (driver's 50 ohm ICAL: 52.22 uA) |
| difference = drop at that point | 81.9 mV |
| replica currents | 452 and 970 uA, reference 526 uA |
| chord over 2 delta, against small-signal at the mean current | ratio 1.020 |
| R_ref that crosses at the driver's 50 ohm ICAL | 157.7 ohm |
| decisions at +1 mV, SWAP 0 and 1 | 1, 0 |
| decisions at -1 mV, SWAP 0 and 1 | 0, 1 |
| supply | VDDA 0.79 mA, VDDD 0.07 mA, VDDDRV 1.50 mA, IREF 50 uA |

Since 1 % of output resistance is about 0.8 mV of bridge at tt, a 0.5 mV comparator offset is 0.6 % of output resistance. zcal draws 1.7 mA more than the single-finger design (0.65 mA), about 0.8 pJ/bit at 4 Gb/s. The lane's energy figure (26.0 pJ/bit at tt against 35) was not run again.

### Mismatch of the bridge

The spread between the SWAP states was estimated from operating points of zcal_tb.sp with `MC_MM_SWITCH=1` and `.option seed=N`, at tt (blocksim runs of scratch copies with `quick=1`, which leaves out the comparator transients). Each sample runs the rtrim search, then finds the ICALR where each SWAP state crosses. The comparator's own offset is not in these figures, and neither are the driver's DAC and sinks.

| zcal_tb.sp mismatch runs, tt | samples | bridge offset between states, mV, 1 sigma (largest) | searches apart, fine steps, 1 sigma (largest) | mean crossing, 1 sigma |
|---|---|---|---|---|
| single fingers (the design before) | 6 | 8.6 (16.0) | 48 (78) | 6.1 % |
| four fingers, 2/1 sink units | 10 | 5.2 (8.8) | 25 (44) | 3.1 % |
| eight fingers, 1/0.5 sink units, ICAL doubled | 12 | 3.5 (6.8) | 13 (24) | 3.4 % |

The bridge offset is half the difference of the two states' bridge voltages at the mean crossing. The fine steps are the DAC's step of each design at tt (0.25, 0.371 and 0.977 uA of ICALR). rtrim landed on 29 to 31 in the last set.

The mean of the two crossings is the current the calibration settles on. Its spread of 3.4 % turns into about 1.2 % of output resistance at 1 sigma, since ICAL carries about 83 % of I_F and the output resistance goes about as I_F^-0.43 near the calibrated current. Scratch copies with the same seeds show where it comes from. With 16/8 um units for the ICALR mirror (the diode, the sinks and MRC) the spread fell to 1.4 % (12 samples), and with the same for the IREF mirror it stayed at 3.3 %. The short ICALR units set it, and they are short only because the driver bench gives a trial code 24 ns to settle. The sequencer's cal_settle (512 ns) would leave room for units large enough to match, which would take zcal's share of the sample spread from about 0.6 to 0.25 ohm at 1 sigma (an estimate from the figures above, not run through the driver bench).

### Setting rtrim against RCAL

At production test a 50 ohm 0.1 % resistor goes on RCAL at 25 C. RCAL is then low, so zcal enters test: VG is pulled down (the replicas are off), the replica sinks are off, and the reference current runs REFT1, R_ref, REP1 and out to RCAL. A PMOS copy of the reference mirror (67 units against its 32, behind steering switches at the same current density) adds 2.11 times the reference current into RCAL, so the comparator sees V(REFT1) - V(REP1) against V(RCAL), and balance means R_ref = 3.11 x 50 ohm. ZCMP = 1 asks for a higher code. Without the resistor, a weak pull-up keeps RCAL at VDDA and zcal in mission mode.

zcal_tb.sp does this step at the corner's process and 25 C, with 50 ohm and the pad capacitance on RCAL, ICALR at the bench's value, one operating point per rtrim code of a 6-step binary search comparing V(xz.REFT1) - V(xz.REP1) with V(RCAL), taking the highest code where V(RCAL) is still larger. A 200 ns transient with CMPCLK running then checks the comparator's sense one code below and two above with SWAP = 0 (about 0.4 to 0.9 mV each way). One code is 0.54 % of R_ref, about 0.44 mV of bridge, which is below the comparator offset in test at tt, ss_cold and ff_cold, where the decision a code above was wrong. A single-code check through the comparator therefore needs both SWAP states averaged, as the driver bench does. Then the bench opens RCAL and moves to the corner's temperature.

With RCAL open, the loop through RCAL, the inverter to TEST and MST also has a balance point at mid-rail. A transient leaves it at once, but an operating point can land on it (zcal_tb.sp at ss_hot with SWAP high put RCAL at 0.78 V and TEST at 0.77 V), so the bench holds RCAL at VDDA through 10 kohm in its mission operating points, where no current flows.

### Across corners

| zcal_tb.sp (ical_drv at the corner's value) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim from zcal (gate drive's 265 ohm rule) | 30 (30) | 5 (6) | 5 (6) | 56 (57) |
| R_ref at 25 C, ohm | 155.55 | 155.47 | 155.46 | 155.88 |
| RCAL current ratio | 3.112 | 3.115 | 3.112 | 3.111 |
| R_ref at -20 C and 105 C against 25 C, % | -1.24, +2.93 | -1.33, +3.15 | -1.34, +3.15 | -1.11, +2.64 |
| R_ref at the corner's temperature, ohm | 155.78 | 160.60 | 153.63 | 154.25 |
| R_ref for the driver's 50 ohm ICAL, ohm | 157.72 | 156.93 | 156.85 | 162.39 |
| ICALR at the crossing, uA | 54.07 | 80.15 | 50.84 | 38.77 |
| driver ICAL for 50 ohm, uA | 52.22 | 85.78 | 48.00 | 33.72 |
| estimated calibrated output resistance, ohm | 49.4 | 51.2 | 49.0 | 47.5 |
| chord over small-signal | 1.020 | 1.017 | 1.018 | 1.022 |
| zcal supply, VDDA and VDDDRV, mA | 0.79, 1.50 | 0.99, 2.00 | 0.73, 1.40 | 0.67, 1.21 |

The driver ICAL for 50 ohm is twice the figure driver_tb.sp found with the sinks at 64 x ICAL (26.11, 42.89, 24.00 and 16.86 uA), and driver_tb.sp was not run again. The estimate is 50 ohm times the ratio of the two R_ref rows, a first-order figure, and the driver bench gives the real one. At ss_hot R_ref's drift still leaves about +2.4 %, and ff_cold sits low because its replica offset no longer matches the driver's (0.42 mA in the driver against 0.375 mA in the replica). At ff_cold_rchigh (ff, 1.89 V, -20 C, high resistors, outside sign-off) rtrim now lands on 4, where the single-finger design ended on 1.

### Third attempt on the output-resistance rows

The first two attempts are recorded under the driver bench ("SWAP searches far apart", "Output resistance rows"). This one changed zcal (eight-finger replicas, the ICALR mirror on short units, R_ref with short fixed units), bias_dac (ICAL doubled, a fine step twice as large on the old scale, a lower base) and tx_driver's sink ratio (32 x ICAL). Every figure below comes from a `signoff sim signoff/tellen.toml driver` run of this session on the schematics, with the driver bench as described under "Driver bench". The sample columns are sign-off's statistic over eight fixed-seed samples (mean less or plus 3 sigma). The steps on the way were run as well and are kept in the second table.

| Row, sign-off's statistic over eight samples | Limit | tt | ss_hot |
|---|---|---|---|
| lowest output resistance, mean less 3 sigma, ohm | at least 45 | 45.93 (met) | 44.69 (missed) |
| highest output resistance, mean plus 3 sigma, ohm | at most 55 | 54.87 (met) | 56.57 (missed) |
| sigma of the lowest and highest values, ohm | | 0.74, 0.84 | 1.00, 0.74 |
| failed calibrations | | none | none |

| Nominal (no mismatch) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim | 31 | 5 | 5 | 56 |
| cal searches, SWAP low and high, at the corner | 48, 81 | 159, 160 | 88, 88 | 25, 27 |
| cal applied (index on the 32 x coarse + fine scale) | 81 (49) | 160 (96) | 88 (56) | 26 (26) |
| lowest and highest output resistance, ohm | 49.04, 52.92 | 48.46, 54.84 | 49.19, 51.92 | 45.91, 53.57 |
| follower current, pad high and low, mA | 2.04, 2.04 | 2.93, 2.78 | 1.93, 1.98 | 1.52, 1.73 |
| margin of the switch at the low pad, mV | 125.8 | 66.2 | 180.0 | 112.9 |
| frozen code at -20 C, lowest and highest, ohm | 45.35, 48.60 | 45.48, 48.15 | 45.48, 48.15 | 42.77, 49.74 |
| frozen code at 105 C, lowest and highest, ohm | 55.41, 60.55 | 55.31, 59.94 | 55.31, 59.94 | 52.25, 60.27 |
| ac check, grid less ac, ohm | -0.052 | -0.049 | -0.031 | -0.069 |
| ngspice CPU time, s | 365 | 400 | 329 | 371 |

| tt sample | rtrim | cal SWAP low, high | apart, fine steps | cal applied | lowest, highest output resistance, ohm |
|---|---|---|---|---|---|
| 1 | 32 | 48, 97 | 17 | 89 | 47.71, 51.38 |
| 2 | 31 | 88, 39 | 17 | 80 | 49.36, 53.75 |
| 3 | 28 | 44, 94 | 18 | 85 | 47.00, 51.85 |
| 4 | 30 | 86, 83 | 3 | 85 | 48.34, 52.37 |
| 5 | 31 | 88, 44 | 12 | 82 | 48.39, 52.56 |
| 6 | 29 | 83, 86 | 3 | 85 | 47.79, 52.24 |
| 7 | 30 | 88, 89 | 1 | 89 | 47.76, 51.45 |
| 8 | 31 | 89, 39 | 18 | 80 | 48.86, 53.28 |

| ss_hot sample | rtrim | cal SWAP low, high | apart, fine steps | cal applied | lowest, highest output resistance, ohm |
|---|---|---|---|---|---|
| 1 | 5 | 159, 216 | 25 | 204 | 46.66, 53.71 |
| 2 | 5 | 169, 144 | 25 | 157 | 49.17, 55.60 |
| 3 | 3 | 152, 176 | 24 | 164 | 47.16, 54.26 |
| 4 | 4 | 167, 167 | 0 | 167 | 47.98, 54.15 |
| 5 | 5 | 167, 153 | 14 | 160 | 47.95, 54.79 |
| 6 | 3 | 167, 167 | 0 | 167 | 46.63, 54.04 |
| 7 | 4 | 207, 175 | 0 | 207 | 46.94, 53.29 |
| 8 | 5 | 204, 144 | 28 | 158 | 48.96, 54.98 |

The cal codes of the samples are those at the corner's temperature. CPU time was 339 to 454 s a sample at tt and 385 to 473 s at ss_hot, about what the earlier bench took.

| Step on the way (driver bench) | Corner | Result |
|---|---|---|
| four-finger replicas, 2/1 sink units, 52.0 ohm a finger, DAC step 0.371 uA, sinks at 64 x ICAL | tt, 8 samples and nominal | nominal 48.35 to 52.18 ohm (cal 62 and 91, applied 93), samples 47.29 to 49.07 and 51.18 to 53.80 ohm, sign-off's statistic 46.08 and 54.79 ohm (both rows met at tt), with samples 4 and 7 measured at cal_default (96) after their SWAP-low searches ended on cal 63, a settling error |
| eight fingers, 1/0.5 units, ICAL doubled, fine step 0.75 uA | tt nominal | 48.50 to 52.41 ohm, both searches on cal 94 |
| the same | ss_hot nominal | 47.92 to 54.49 ohm, cal 220 and 222 at 105 C |
| the same | ff_cold nominal | 45.21 to 52.69 ohm, cal 30 and 31 at -20 C |
| the same | tt, first two samples | 47.86 to 51.52 and 49.81 to 54.21 ohm |
| the same | ss_hot, first sample | SWAP high on cal 255 at 105 C, failed, 64.60 to 67.48 ohm at cal_default |

At tt both rows are met, and no sample failed calibration. The two searches were 1 to 18 fine steps apart, against 8 to 112 in the single-finger design. The margins are small (0.93 and 0.13 ohm), and the nominal tt calibration sits on the low-current side of its fine step (49.04 to 52.92 ohm, centre 50.98, against a mean centre of 50.25 over the samples). A step of 0.977 uA of ICAL moves the output resistance by about 0.7 %.

At ss_hot both rows miss. The driver alone spans 6.4 ohm there over codes and levels before mismatch (48.46 to 54.84), against 3.9 ohm at tt, mostly because the gate-drive load's temperature coefficient makes the gate swing larger than the pad swing (see "Open problems"). With samples spreading by 0.7 to 1.0 ohm at 1 sigma, no centring of the calibration fits both rows at ss_hot: at this spread the span would have to be under about 4.8 ohm, and at this span the spread under 0.6 ohm. The calibration itself did what it should at ss_hot. Every sample calibrated, the searches were 0 to 28 fine steps apart, and the calibrated codes sat between index 93 and 111 of 159. ff_cold is in the same position on the low side, with a span of 7.7 ohm, mostly from the coupling of the low pad into ITAIL. Samples were run at tt and ss_hot only, and ss_cold and ff_cold were run nominal (table above).

The sample spread (0.74 to 1.00 ohm at 1 sigma) is larger than zcal's mean spread in the mismatch runs (3.4 % of ICALR, about 0.6 ohm) alone. zcal_tb.sp does not hold the driver side, where the driver's DAC against zcal's copy (each fed by its own bias_ref output) and the driver's sinks against their diode are the likely rest. Neither share was traced, and neither was the origin of zcal's own 3.4 %.

Best figures of this attempt: 45.93 and 54.87 ohm at tt (met), 44.69 and 56.57 ohm at ss_hot (missed), and before mismatch 45.91 to 53.57 ohm at ff_cold and 49.19 to 51.92 ohm at ss_cold. What still stands between the rows and the hot and cold corners is the driver's own spread over levels at ss_hot and ff_cold, a flat R_ref (+2.9 % at 105 C is left), and the sample spread from the DAC copies and sinks.

## Headroom

Margins are Vds - Vdsat at amp 7, post 0 with the calibrated ICAL, the worse of the two data states (driver_tb.sp). The tt and ss_hot columns were run again in this session after CT2 and the start-up boost, with the simulator settings the table was made with, and every figure came out within 0.02 mV of the table. The figures under blocksim's present settings follow the next table.

| mV | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate-drive top, V | 1.757 | 1.678 | 1.685 | 1.822 |
| pad high, V | 0.993 | 0.829 | 0.882 | 1.110 |
| pad low, V | 0.647 | 0.487 | 0.543 | 0.762 |
| tail node, V | 0.357 | 0.207 | 0.206 | 0.534 |
| slice tail | 269 | 95 | 129 | 458 |
| switch at the low pad | 147 | 101 | 207 | 124 |
| sink, pad low | 480 | 233 | 402 | 642 |
| sink, pad high | 827 | 574 | 742 | 991 |
| PMOS source, pad low | 177 | 149 | 131 | 217 |
| PMOS source, pad high | 137 | 119 | 102 | 163 |
| PMOS cascode, pad low | 456 | 482 | 561 | 440 |
| PMOS cascode, pad high | 147 | 165 | 247 | 149 |

At amp 7 and post 0 the switch on the high pad carries no current, so it has no margin to report.

## Figures at amp 7, post 0

| driver_tb.sp | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ICAL for a mean of 50 ohm, uA | 26.11 | 42.89 | 24.00 | 16.86 |
| follower current, pad high and pad low, mA | 2.07, 1.97 | 3.16, 2.85 | 1.91, 1.83 | 1.49, 1.51 |
| output resistance, pad high and pad low, ohm | 50.88, 49.12 | 51.85, 48.15 | 50.51, 49.49 | 51.84, 48.16 |
| near-end swing, static, mVppd | 693 | 683 | 679 | 697 |
| swing at amp 0, static, mVppd | 175 | 175 | 173 | 175 |
| de-emphasis at post 11, static, dB | 6.90 | 6.85 | 6.89 | 6.90 |
| de-emphasis at post 11, transient at the bit centre, dB | 6.30 | 6.20 | 6.63 | 6.12 |
| settled swing in the 4 Gb/s transient, mVppd | 694 | 684 | 679 | 697 |
| VDDA, VDDD, VDDDRV, mA | 15.38, 0.00, 10.46 | 14.91, 0.00, 12.32 | 14.96, 0.00, 9.96 | 15.89, 0.00, 9.45 |

Both sides read the same by symmetry. The VDDA figure includes both pre-drivers (7 mA each). Output resistance is 1/(Re(1/Z) - 1/50) from a 1 A ac probe at 10 MHz with the far-end 50 ohm in place. The transient de-emphasis is lower than the static one because the first bit after a transition is read at its centre, about 125 ps after the crossing, where the edge is not complete. A timed scratch run of the driver deck took 53 s of CPU at tt, and the runs of this session 116 s at tt and 84 s at ss_hot with other runs on the machine. The tt and ss_hot columns come from those runs, after CT2 and the PBIAS boost, with the simulator settings the table was made with. The boost's sense adds 25 uA to VDDDRV, and CT2 moves the transient de-emphasis by 0.04 dB. Every other figure in those two columns came out within 0.01 ohm, 0.01 mA and 0.1 mV of the table. The ss_cold and ff_cold columns were not run again.

blocksim now runs ngspice with `ngbehavior=hsa`, as signoff does, so that a multi-finger device takes the model bin of its finger width. Under that setting the same deck reads as below at tt and ss_hot. Runs of this session before and after CT2 and the PBIAS boost agree to the digits shown, except the two rows marked. The difference from the tables above comes from that setting alone, since the "before" runs use the netlists the tables were made from, and it leaves the switch margin at ss_hot at 89 mV instead of 101.

| driver_tb.sp, ngbehavior=hsa | tt | ss_hot |
|---|---|---|
| ICAL for a mean of 50 ohm, uA | 27.12 | 42.76 |
| follower current, pad high and pad low, mA | 2.13, 2.04 | 3.14, 2.85 |
| output resistance, pad high and pad low, ohm | 51.13, 48.87 | 52.19, 47.81 |
| near-end swing, static, mVppd | 692 | 681 |
| pad high, pad low, tail node, V | 0.976, 0.630, 0.357 | 0.818, 0.477, 0.209 |
| margin of slice tail, switch at the low pad, mV | 269, 130 | 97, 89 |
| margin of sink, pad low and high, mV | 461, 807 | 223, 564 |
| margin of PMOS source, pad low and high, mV | 179, 139 | 151, 121 |
| margin of PMOS cascode, pad low and high, mV | 470, 162 | 490, 174 |
| de-emphasis at post 11, static, dB | 6.89 | 6.84 |
| de-emphasis at post 11, transient, before and after, dB | 6.29, 6.34 | 6.18, 6.22 |
| VDDDRV, before and after, mA | 10.56, 10.59 | 12.28, 12.31 |
| CPU time of the run, before and after, s | 125, 101 | 132, 112 |

### Calibration range

bias_dac gives ICAL = 3.98 + 31.80 coarse + 0.977 fine uA at tt and 3.28 + 26.23 coarse + 0.806 fine uA at ss_hot (bias_tb.sp, see "Bias, calibration DAC, supply network and duty detector"), and tx_driver's sinks carry 32 x ICAL. The sequencer's scale is 32 x coarse + fine, 0 to 159. The driver bench's nominal calibrations land on index 49 at tt, 96 at ss_hot and 56 at ss_cold (runs of the third attempt) and on 25 at ff_cold (runs under "Output resistance over levels", before the 4/2 units that were taken back). Every one leaves the two SWAP searches room on both sides: in the ff_cold samples they ended between 17 and 39.

With the driver bench's far end and ITAIL, driver_tb.sp needs 32.5 uA of ICAL at ff_cold and 97.1 uA at ss_hot for a mean of 50 ohm at amp 7, and its scratch copy 57.4 uA at tt (runs under "Output resistance over levels"). In the lane ITAIL comes from the same reference as the DAC, so the slice current and the PMOS sources scale with it, and with them the follower's offset.

## Output resistance over levels

At amp 7 and post 0 the pad that is high reads a higher output resistance than the pad that is low, and this split, not the calibration, is what the output-resistance rows run into at ff_cold. Each pad's output conductance is the follower's gm + gds plus whatever else on the node moves current with the pad voltage. Four things make the two levels differ.

- **Follower current.** The followers carry the same current at both levels only if the gate moves by the pad swing plus gds/gm of it, because the follower at the high pad has the pad swing less Vds. gds/gm of the follower is about 0.034 at every corner. The gate swing is set by the gate-drive copy (a fifth of the slice current) into the rtrim load, the pad swing by the slice current into the driver and the far end, so their ratio does not depend on the slice current. It does depend on the far end's resistance (50 ohm plus the lines' 1.8 ohm in the driver bench) and on the gate load's temperature coefficient.
- **Slice tail at the low pad.** The switch at the low pad is a poor cascode at ff_cold, where it has only 0.19 V of Vds. The slice tail node follows the low pad by 16 % (6 % at ss_hot), and the tail units' output conductance then adds 0.89 mS to that pad alone (ff_cold, from a 20 uA step into the pad).
- **ITAIL coupling.** The same tail-node motion reaches the ITAIL line through the tail units' gate-drain capacitance. At 10 MHz the line's impedance is mostly its 36 pF, so the coupling has a real part, and the ITAIL ripple moves every slice tail and, through the gate-drive copy, the low pad's follower gate (3.3 % of the pad voltage, opposite in sign, at ff_cold). Both add conductance at the low pad only. Below about 1 MHz the line is held by its diode and the effect goes away, which is why the low pad reads 2.1 ohm less at 10 MHz than at 100 kHz (ff_cold).
- **Swing.** Everything above scales with the swing, which is 829 mVppd at ff_cold and 567 mVppd at ss_hot in the driver bench, because the slice current is (5/9) VDDA over an untrimmed res_high_po.

The reading that the gate swing falls short of the pad swing at -20 C by the load's -2 % is only part of the story. At ff_cold the gate moves 422 mV against 413 mV at the pad, 2.2 % more, but the follower asks for 3.4 % more. The shares below come from scratch copies of `driver_tb.sp` with the far end of the driver bench (51.8 ohm), ITAIL at the corner's value in the driver bench (99.4, 82.0 and 120.6 uA at tt, ss_hot and ff_cold), rtrim at the code the driver bench found (31, 5 and 56), ICAL set for a mean of 50 ohm, and each cause removed in turn. They are nominal runs of the schematic driver, so they read about 1.4 ohm above the extracted driver (see "Extracted against the schematic").

| Pad high / pad low at amp 7, post 0, ohm (span) | tt | ss_hot | ff_cold |
|---|---|---|---|
| as drawn | 51.41 / 48.59 (2.82) | 51.82 / 48.18 (3.64) | 53.30 / 46.70 (6.59) |
| follower current, pad high / pad low, mA | 2.140 / 2.129 | 3.259 / 3.100 | 1.473 / 1.571 |
| 1 uF ideal on ITAIL | | | 52.20 / 47.80 (4.40) |
| gate-load resistor bodies held at 25 C | | 51.94 / 48.06 (3.87) | 52.91 / 47.09 (5.83) |
| gate-drive copy on its own ITAIL line behind 20 kohm | | 51.53 / 48.47 (3.06) | 52.68 / 47.32 (5.35) |
| rtrim 5 codes higher (gate load +2.7 %) | 51.06 / 48.94 (2.12) | 51.74 / 48.26 (3.49) | 52.61 / 47.39 (5.22) |

The 1.8 ohm of line resistance in the driver bench's far end is a large share at ff_cold: with a 50 ohm far end the same copy read 52.06 / 47.95 ohm against 53.16 / 46.84 ohm (rtrim 57), and with ITAIL at 100 uA instead of 120.6 uA and the 50 ohm far end 51.66 / 48.34 ohm. It acts through the follower current, since the pads must swing 3.6 % further for the followers to stay balanced. rtrim's 265 ohm rule in `driver_tb.sp` was set with a 50 ohm far end, which is why that deck now carries the 51.8 ohm of the driver bench. The driver_tb.sp tables under "Headroom" and "Figures at amp 7, post 0" were made with the 50 ohm far end and 100 uA of ITAIL and were not run again.

At ff_cold, then, about a third of the split is the ITAIL coupling, about a third the slice tail's conductance at the low pad, and the rest the follower current, of which the load's temperature coefficient is 0.8 ohm. At ss_hot the coefficient works the other way (the load is 4.6 % high at 105 C, the gate overdrives and the high pad's follower runs 0.16 mA hotter), and holding it at its 25 C value widens the split there. A gate load with half the coefficient, from short units whose heads carry none, is therefore worth about 0.4 ohm at ff_cold and costs about 0.1 ohm at ss_hot. It is not proposed.

### What would narrow it

Two changes to tx_driver narrow the split at every corner in scratch runs. Neither is in the design yet: together they still leave the ff_cold rows short (see Mismatch share below), and they need the layout, the start-up bench and the lane run again, so they wait for the next attempt on the output-resistance rows together with a smaller spread. zcal's RCAL copy already gives part of the second.

1. **The gate-drive copy on its own tail line.** The gates of the gate-drive copy's tail units (XMT7gmain, XMT3gmain, XMT6gmain, XMT12gmain and XMT7, XMT3, XMT6, XMT12 of gp0 to gp3, twenty devices) and of the bleeds XMBLP and XMBLN move from ITAIL to a new net ITG, and one resistor XRTG (res_high_po_0p35, L = 20 um, about 21 kohm at tt) joins ITG to ITAIL. No DC current flows in XRTG, so the copy keeps its DC ratio to the slices. ITG carries about 4 pF of gate (estimated from the gate area), which puts its pole near 2 MHz, so the copy no longer follows the 10 MHz ripple that the low pad puts on ITAIL. The slices still do, which leaves about half of the coupling. Area: one 0.35 by 20 um resistor with its heads, about 3 by 25 um with spacing, next to the gate-drive copy.
2. **A 2.7 % larger gate-drive load at every code.** The gate overdrives by 2.7 % more than today at every corner, which takes current from the low pad's follower and gives it to the high pad's. That offsets the low pad's extra conductance and covers the line resistance of the far end. New lengths (same widths, from the kit's head and body at tt): XRLfP and XRLfN 4.508 um (4.356), XRL0 49.754 (48.421), XRL1 24.420 (23.753), XRL2 11.737 (11.403), XRL3 5.384 (5.217), XRL4 2.207 (2.124), XRL5 0.619 (0.577), on both sides. About 1.5 um2 more resistor, no layout change beyond the lengths. The trim range keeps its codes. zcal's 68th RCAL unit already raises the load by 1.1 % through rtrim (two codes), so the gate overdrives by about 3.8 % more than today in all, seven codes' worth.

Both were run together in a scratch copy of the tx_driver netlist, with `driver_tb.sp` at each corner's ITAIL of the driver bench and rtrim forced to zcal's code (`rtrim_code`), the present codes for the drawn driver (56, 5, 31) and two codes higher for the proposal, as zcal now gives them. The commands are `scripts/blocksim.sh benches/blocks/driver_tb.sp CORNER itail_set=I rtrim_code=N` on commit 60899e8, the after runs on the scratch netlist. These are nominal block runs of the schematic driver.

| driver_tb.sp, before / after | tt | ss_hot | ff_cold |
|---|---|---|---|
| rtrim | 31 / 33 | 5 / 7 | 56 / 58 |
| output resistance, pad high, ohm | 51.41 / 50.55 | 51.84 / 51.42 | 53.28 / 51.78 |
| output resistance, pad low, ohm | 48.59 / 49.45 | 48.21 / 48.63 | 46.72 / 48.22 |
| split between the levels, ohm | 2.81 / 1.10 | 3.63 / 2.78 | 6.56 / 3.56 |
| follower current, pad high and low, mA | 2.14, 2.13 / 2.23, 2.09 | 3.26, 3.10 / 3.34, 3.07 | 1.47, 1.57 / 1.56, 1.51 |
| static swing at amp 7, mVppd | 692 / 705 | 558 / 568 | 822 / 835 |
| gate swing at amp 7, mVppd | 715 / 741 | 594 / 615 | 838 / 869 |
| margin of switch at the low pad, mV | 147 / 136 | 165 / 155 | 63 / 50 |
| margin of slice tail, mV | 225 / 224 | 82 / 81 | 371 / 369 |

The split falls by 61 % at tt, 23 % at ss_hot and 46 % at ff_cold. The follower at the high pad now runs hotter than the one at the low pad, by 0.06 mA at ff_cold and 0.14 to 0.27 mA at tt and ss_hot, which is the intended trade. The cost is 10 to 13 mV of the switch's margin at the low pad, since the larger gate swing takes the low pad further down. This deck feeds both pre-drivers from a fixed 100 uA, so its margins are not those of the driver bench, which read 137 mV for this switch at ff_cold before the layout (see "Attempts on the return-loss rows"), and a sign-off run with `--schematic` must confirm the margin when the change is made. The de-emphasis moves by at most 0.01 dB static and 0.1 dB in the transient. Not run with the change: driver_cm_tb.sp, powerup_tb.sp (ITG now charges through XRTG, an estimated 80 ns behind ITAIL), the return-loss and overshoot benches, and the driver bench.

A slice current taken from zcal's trimmed R_ref would hold the swing near 693 mVppd at every corner. The split scales with the swing, so it would narrow ff_cold by about 0.8 ohm (the 100 uA run above) and widen ss_hot by about as much (567 to 693 mVppd), and it does not touch the ratio of gate swing to pad swing. It is not needed for these rows and was not built.

### Mismatch share

The zcal change described here (ICALR mirror on 4/2 units, a 68-unit RCAL copy) was taken back after the model's bring-up failed with it at ss_hot (see "zcal's ICALR mirror on 4/2 units" under Failures met and their fixes). zcal is again the design of the third attempt, and its sections above describe it. The figures below are kept as the record of this attempt on the output-resistance rows.

The driver bench was run at ff_cold before and after the zcal change of this section and "Mismatch of the bridge" (4/2 ICALR units, 68 RCAL units), on the extracted driver as it stands, with every calibration trial given cal_settle. The commands are `signoff sim signoff/tellen.toml driver --corner ff_cold --samples 8 -j 1` with `--out build/signoff/rout-ff-before` on commit 0788ea6 and `--out build/signoff/rout-ff-after` on 83f1560. The tt run is after the change only (`--corner tt`, `--out build/signoff/rout-tt-after`), and ss_hot and ss_cold were not run with the driver bench after it.

| Driver bench, eight samples | ff_cold before | ff_cold after | tt after |
|---|---|---|---|
| nominal rtrim, cal | 56, 25 | 56, 28 | 32, 81 |
| nominal lowest and highest, ohm | 45.64, 53.59 | 44.15, 51.60 | 48.90, 51.74 |
| samples' rtrim, cal | 55 to 56, 24 to 28 | 56 to 57, 25 to 28 | 31 to 32, 80 to 84 |
| samples' lowest, ohm (sigma) | 43.19 to 46.85 (1.22) | 43.19 to 46.27 (1.02) | 47.32 to 49.26 (0.70) |
| samples' highest, ohm (sigma) | 50.99 to 56.00 (1.53) | 50.99 to 55.18 (1.25) | 50.68 to 52.17 (0.50) |
| mean less 3 sigma, ohm (at least 45) | 41.07 (missed) | 41.58 (missed) | 46.25 (met) |
| mean plus 3 sigma, ohm (at most 55) | 57.41 (missed) | 56.26 (missed) | 52.97 (met) |
| failed calibrations | 0 | 0 | 0 |
| driver CPU s a sample | 109 to 157 | 100 to 133 | 116 to 139 |

At tt both rows are met with 1.25 and 2.03 ohm to spare. The last CI run (the bench before cal_settle, 1/0.5 units) read 45.43 and 53.83 ohm there, but the bench changed between the two, so the difference is not zcal's alone. At ff_cold the sample spread fell by about a sixth on both sides. The nominal calibration at ff_cold moved three fine steps up (cal 25 to 28), which lowers both nominal figures by about 1.5 ohm, while the samples' codes moved by less and the centre of their means by about 0.2 ohm. Why the nominal moved further was not traced. Neither row is met at ff_cold without the tx_driver changes, which take about 3 ohm off the split (table above). With that split and the after spread, mean less and plus 3 sigma would come to about 43.1 and 54.7 ohm if the centre stays where the samples put it (an estimate, not a run). That is 11.7 ohm from end to end against the 10 ohm of the rows, so no centring meets both. The spread has to fall to about 0.85 ohm at 1 sigma, and most of it is now outside zcal.

The sink diode XMSD is 2 units of 3/0.5 against 64 a side, so its offset moves both sinks together, about 1.9 % of the sink current at 1 sigma (the kit's threshold mismatch over its gate area, gm/Id of about 10 per volt) or about 0.35 ohm. Eight units (ratio 8) would halve that, but bias_dac would have to give four times its ICAL (base 16, coarse step 127 and fine step 3.9 uA at tt, 643 uA at code 255). zcal's copy of the DAC is the same cell, so zcal's ICALR sinks would drop to a quarter of their units as well. That costs about 0.2 to 0.35 mA of VDDA in each DAC at the calibrated codes, for about 0.1 ohm at mean plus or minus 3 sigma (0.35 to 0.17 ohm in quadrature with 1.2 ohm). Four units with ICAL doubled would give 0.25 ohm. Neither is proposed now, and neither was run.

The two DACs matter more. The driver's bias_dac and zcal's copy each take their 50 uA from their own bias_ref output, and a difference between them moves the driver's current away from the one zcal calibrated. In a scratch deck with bias_ref feeding both DACs at cal 81 (tt, `MC_MM_SWITCH=1`, seeds 1 to 12, the driver's ICAL into tx_driver's sink diode and zcal's into its ICALR diode), ICAL over ICALR spread by 2.4 % at 1 sigma and by up to 4.2 %. That is about 0.4 ohm of output resistance at 1 sigma, more than zcal's bridge now gives. The likely source is bias_ref's output mirror (40/0.5 PMOS units at 50 uA, short and in moderate inversion), which every DAC scales with. It was not split further. Two remedies were not tried: longer output units in bias_ref (which moves every block's bias), or one reference input for both DACs, with the driver's and zcal's output units behind a shared master in bias_dac, so that only the output units differ.

## Failures met and their fixes

**zcal's ICALR mirror on 4/2 units.** The fourth attempt on the output-resistance rows moved zcal's ICALR mirror from 1/0.5 to 4/2 units for matching and its RCAL copy from 67 to 68 units. The driver bench calibrated with it at every corner (cal 159 at ss_hot), but in the CI run on a fresh clone of commit a448b49 the bring-up of the lane and model benches at ss_hot ended in its error state at cal_swap0: the SWAP-low search ran up to 255. The model takes the bridge from operating points of `benches/model/bridge.sp`, and with the new units several of them at ss_hot read the replica difference above the reference drop at every code (0.249 against 0.170 V at cal 255), against the old units' 0.138 against 0.162 V. The cause was not traced in the time, so the mirror went back to 1/0.5 units and the copy to 67 units.

**Follower current below 2 mA.** With the 96 um follower, calibration set 1.46 and 1.60 mA at tt. The follower was cut to 72 um (3 um fingers, which the replica copies).

**Tail margin at ss_hot after the follower change.** The 72 um follower needs about 0.09 V more Vgs at ss_hot, and the tail margin fell to 24 mV. The tail units went from 3 um by 1 um to 6 um by 0.5 um (Vdsat from 0.15 to 0.09 V, same gate area), the switches from 4 to 6 um, and the pre-driver high level was moved so that tails and switches share what is left (95 and 101 mV at ss_hot).

**Slow gate drive.** The gate-drive nodes carried 280 fF, 89 fF of it the drain of the wide L = 0.5 bleed. A short folded bleed and folded gate-drive copies brought it to 180 fF, and the pre-driver's output stage went from 4 to 5 mA.

**PMOS sources 11 % low at the ss corners.** The NMOS that sets the PMOS reference had its drain held by a 2.3 um cascode on VBP and sat at 80 mV of Vds at ss_cold. That cascode now has the slice switch's current density, so the reference NMOS sits at the tail node level and the sources carry the same mirror error as the slice tails. The follower offset then moves by 0.26 to 0.42 mA across corners instead of 0.19 to 0.45 mA.

**Calibration range.** See above. The sink ratio went from 50 to 64 and the PMOS sources from 57 to 63 units, and the replica's ratios in zcal followed.

**rtrim against a 50 ohm RCAL.** The previous bench used 24 x 52.3 ohm on RCAL. A 96-unit copy of the reference mirror now feeds RCAL in test. Its first switch was a PMOS passing RCAL's 0.1 V, which left the copy in triode by a process-dependent amount (the ratio moved by 7 % between ss and tt). The copy now sits behind PMOS switches at the same current density as the reference's steering switch, so both mirror outputs see the same Vsd, and the ratio stays within 0.2 % across corners.

**Pad common-mode kick.** The pads kicked up by 77 mVpp at tt and 89 at ss_hot under PRBS7 (driver_cm_tb.sp). The switch gates cross at mid-swing, where the slice tail node would have to drop by 0.1 V, and its 3.8 pF let the switched current collapse to about 40 % instead. CT2 on the pre-driver's output tail lifted the crossing and brought the kick to 65 and 80 mVpp with no static change. Splitting the pre-driver's output stage into two halves that cross high then brought it to 33 mVpp at tt, 33 at ss_hot, 41 at ss_cold and 23 at ff_cold.

**Slow PBIAS at power-up.** PBIAS (about 22 pF) was pulled down by the 100 uA of MPB only, about 150 ns after the ITAIL line was up (powerup_tb.sp at tt). A sensed pull-down (MSX, RSX, MSXD) now takes it down in a few ns.

**SWAP searches far apart (third attempt).** The single-finger replicas put the two cal searches 65 to 144 fine steps apart in the driver bench's samples. In zcal_tb.sp mismatch runs at tt the bridge offset between the SWAP states was 8.6 mV at 1 sigma (6 samples). Four-finger replicas brought it to 5.2 mV (10 samples), still 25 fine steps apart at 1 sigma with the DAC of that time. The replicas now have eight fingers each (3.5 mV, 13 fine steps of the present DAC at 1 sigma, 24 at most in 12 samples), with every part that carries their current scaled to match.

**Wrong coarse decisions after a code step.** With four-finger replicas on the 2/1 sink units, two of eight tt samples of a driver bench run ended the SWAP-low search at fine 63 (cal 63) and failed, and the nominal tt run ended it at cal 62 while the SWAP-high search found 91. The coarse trial at cal 80 read the bridge while it was still settling from cal 144 (+9 mV of bridge decided low). The sink gate line on ICALR took 30 to 40 ns to settle against the 24 ns that the bench leaves. The ICALR mirror now uses 1/0.5 units, and bias_dac's ICAL is doubled with tx_driver's sinks at 32 x ICAL, so the line settles in under 10 ns. The nominal tt searches now end one fine step apart (cal 48 and 81, index 48 and 49), and no sample of the final tt and ss_hot runs failed.

**R_ref temperature coefficient.** R_ref (res_high_po) rose 4.7 % from 25 C to 105 C, which put the ss_hot output resistance above 55 ohm before mismatch. A series share of res_xhigh_po was tried first, sized from the kit's temperature coefficient for its body (about -2500 ppm/K at the nominal sheet resistance). Two things stopped it. ngspice drops that coefficient, because the body's resistance is an expression of its own voltage, and a plain resistor with the same model and an expression value showed the same loss in a scratch deck (1111 ohm at -20 C as a constant, 1000 ohm as an expression). Its voltage term also gives the mission operating point a second solution with tens of volts across the xhigh_po part (zcal_tb.sp at tt, nodes inside the xhigh_po units at -2.5 and +50 V, with five units of 1.1 um in parallel, with nine of 2 um, and with the xhigh_po part at either end). R_ref now has short high_po units in its fixed part, whose heads carry no temperature coefficient, and drifts +2.9 % instead. A flat R_ref is still open.

**Calibration range at ss_hot.** At ss_hot the SWAP-high search needed index 146 of 159 on the 32 x coarse + fine scale, and the lower drift of R_ref asks a little more current. A first widening of bias_dac's fine step by half (0.25 to 0.375 uA on the old scale of ICAL) put the nominal ss_hot calibration on index 125, but in the first ss_hot sample of the driver bench the SWAP-high search at 105 C ended on cal 255 while SWAP low found 220, 35 steps lower, and the sample was measured at cal_default (64.6 to 67.5 ohm). The fine step is now twice the old one on that scale (1 uA of the doubled ICAL) and the base fell from 10 to 2 uA, so the codes of every corner sit well inside the range (see "Third attempt on the output-resistance rows").

**Level split read as the gate load's temperature coefficient.** The first reading put the split at ff_cold on the gate-drive load being 2 % low at -20 C. Holding the load's resistor bodies at 25 C in a scratch copy narrowed it by 0.8 of 6.6 ohm. The coupling into ITAIL and the slice tail's conductance at the low pad make two thirds of it, and the gate already moves 2.2 % more than the pad there (see "Output resistance over levels").

**driver_tb.sp's ITAIL setting read as a node.** The first version named its parameter `itail`, and the control script's `let` read the operating point's vector of the node ITAIL instead, so the ITAIL correction ran away and the calibration ended on its 2 uA clamp at ff_cold. The parameter is now `itail_set`.

**zcal_tb.sp's settling check spoiled the comparator checks.** Its first version gave the bench's ICALR source a PWL, which every later transient then followed, so the comparator transients at +1 and -1 mV ran at the crossing current and every decision read 1 (tt and ss_hot). The step now comes from a source of its own that is zero until the check, which runs last.

## Open problems

- The driver's bias_dac and zcal's copy differ by 2.4 % of ICAL at 1 sigma (scratch mismatch deck at tt, see "Mismatch share"), about 0.4 ohm of output resistance, and nothing in the design cancels it.
- Output resistance depends on the level at amp 7, by 2.8 ohm at tt, 3.6 ohm at ss_hot and 6.6 ohm at ff_cold before mismatch (schematic driver, driver bench's far end). The causes and their shares are under "Output resistance over levels". The two tx_driver changes proposed there (the gate-drive copy on its own filtered tail line, a 2.7 % larger gate-drive load) are not in the schematic yet.
- In test mode the comparator decides wrong two codes above the trim point at tt (-0.47 mV) and ff_cold (-0.65 mV), so its offset there is above the 0.5 mV aimed for.
- The slice tail current follows the tail node voltage, because the tail diode's drain is held at 0.77 VDDA minus a Vgs. It is 4 % low at ss_hot and 1.5 % high at ff_cold, and it moves the swing and the follower offset with it.
- The pad common mode still kicks by 33 mVpp at tt, 33 at ss_hot, 41 at ss_cold and 23 at ff_cold (driver_cm_tb.sp), and the high crossing costs 7 to 16 mV of the smallest bit-centre value and up to 7 ps of fall time (see Pad common mode). The lane bench prints its own figure, `pad_common_mode_mvpp`, at every corner.
- After the start-up boost the followers settle within 2 % in 157 to 241 ns (powerup_tb.sp at ff_cold and ss_hot), and at ff_cold they peak at 14.8 mA for about 30 ns (10.2 mA before). The sequencer's first wait and the remaining limits are in the start-up section of "Bias, calibration DAC, supply network and duty detector".

## Driver bench

The driver bench (`benches/driver/calibrate.sp` and `benches/driver/grid.sp`, run by `python3 -m tellen.driver` as the sign-off bench `driver`, or `make driver CORNER=tt`) holds tx_driver with its calibration DAC, zcal on its own DAC copy, both pre-drivers behind their cmos2cml stages, and bias_ref, which feeds every block from one 50 uA output each. The supplies are ideal, and tx_driver has its own VDDA and VDDDRV sources so that its supply current can be read apart from the rest. Code pins and data come from CMOS-level sources through 1 kohm. The pads see the channel's far end as it looks at 10 MHz: 200 fF of pad capacitance, the 1.2 nH bond wire, the lines' 1.8 ohm of DC resistance (an ac run of the channel alone gives 103.6 ohm differential at 1 Hz), and 50 ohm with 250 fF per side to a tap on 100 pF.

A run is two ngspice sessions. `calibrate.sp` holds bias_ref, zcal and zcal's DAC copy and finds rtrim and cal. `grid.sp` holds bias_ref, the DAC, tx_driver and the pre-drivers and measures them at the codes that the first session found. In each session bias_ref's outputs to the blocks that the session leaves out go into diode-connected NMOS loads, as their cells take them. ngspice draws each device's mismatch when it builds the circuit, in netlist order, from the seed in the header, so two sessions with the same seed draw the same values for the instances that come first in both. bias_ref is the first instance in both decks and every other block is in one session only, so both sessions see the same bias_ref and each block keeps its own draw. Each session prints the thresholds of three bias_ref devices (both inputs of its error amplifier and its master mirror), and the bench fails a sample where they differ by more than 10 uV between the sessions (`bias_ref_draw_difference_v`). The difference has been exactly 0 in every run, with and without mismatch.

Each phase of a session is one transient that the control script pauses (`stop when time gt ...`, then `resume`) at every decision or code change, so an operating point is solved once per phase and not once per code. Every decision and every code state is echoed. The Python side replays both searches from the echoed comparator levels and checks them against the codes that the deck applied before it hands them to the grid session.

A run without mismatch (the nominal run) measures output resistance at all 96 code states at data 1 on both pads, takes data 0 from the driver's mirror image, reads the twelve end states at both levels, and adds the ac check, the frozen-code figures, the de-emphasis levels, the supply variation and the static swing at every amp code. A mismatch sample measures only the twelve end states, as described below.

### Calibration

Every trial gives the comparator exactly the time that the chip gives it, from the code change to the latch edge whose result the sequencer takes. The bench derives that time from `rtl/seq.sv` and cal_settle (the register block's reset value, 64 cycles of the 125 MHz logic clock). The sequencer's 3-bit phase counter steps every cycle, zcal_clk is high while the counter reads 4 to 7, a decision is taken at phase 3, and the sequencer arms at phase 7 once the settle count has run out. zcal's latch (MLT on the buffered CMPCLK) resolves on the rising clock edge, and the set-reset pair holds ZCMP until the next one. Counting cycles from the decision edge at which a trial code goes in:

| Cycle | Event |
|---|---|
| 0 | decision edge: the trial code (cal_bridge, SWAP or rtrim) goes in, the counter goes from 3 to 4, zcal_clk rises, the settle count is loaded with cal_settle |
| 60 | zcal_clk falls, compare phase |
| 64 | the settle count reaches 0, zcal_clk rises: the deciding latch edge |
| 68 | the sequencer arms (the first edge out of phase 7 with the count at 0), zcal_clk falls |
| 70 | ZCMP enters the synchroniser |
| 72 | decision on that ZCMP, and the next trial code goes in |

So the deciding edge comes cal_settle x 8 ns = 512 ns after the code change. For a settle count that is not a multiple of 8 the edge lies at the next multiple of 8 cycles past cal_settle - 4, and `deciding_edge_cycles` in `tellen/driver.py` counts it that way. The bench refuses to run if the lines of `seq.sv` that this count rests on (the decide phase, the arming phase, zcal_clk and the ZCMP synchroniser) change. Note that `seq.sv` and the logic note say both comparators decide on the falling edge. That holds for duty_det but not for zcal, whose latch resolves on the rising edge.

The bench changes the code when it reads a decision. The comparator clock (a source through 100 ohm with 200 ps edges) is then held high, in auto-zero, for 480 ns, goes low for 32 ns of compare, and rises at 512 ns. ZCMP is read 8 ns after that edge and the next code goes in at once, so a trial lasts 520 ns of simulated time. The largest step is 16 ns. During the auto-zero it keeps the time points few, and the clock edges are breakpoints of the source. A read lands on the first time point after its read time, so it can come up to one largest step late, and the next trial is shorter than the chip's by as much. The bench checks every echoed read time: each read must come less than 16 ns after its edge plus 8 ns, and each trial's code must have been in for more than 496 ns and at most 512 ns before its edge. A trial is never longer than the chip's. `cal_decision_ns` is printed.

Holding the clock high through the settle gives the same decision as the free-running clock of the chip, because zcal's comparator keeps nothing from one cycle to the next. We checked this in `cells/zcal.sch`. While the clock is high, phz (the AND of two taps of the clock's delay chain) turns on MPZ1P/N, MPZ2P/N and MPZ3P/N, which tie the gates of all three preamplifier stages to VCM, and pha connects the sampling capacitors C1 and C2 to the first bridge node of the pair. The low phase (php) moves the plates to the second node, so the preamplifiers see only the difference between the two phases of this cycle, and the coupling capacitors C3 to C6 are zeroed again in the next high phase. The dynamic latch (MLT, MLP, MLN, MCP, MCN, MKP, MKN) is precharged through MRqm, MRqp, MRxp and MRxn while the clock is low and resolves at the rising edge. Only the set-reset pair XSR1 and XSR2 holds a value across cycles, and the next resolution overwrites it. The cycles that the chip runs during its settle therefore leave no trace in the decision that counts, the last compare phase (480 to 512 ns) is the chip's, and the held clock only makes the last auto-zero longer.

The free-running clock was compared with the held one in scratch copies of the rendered deck of an earlier form of the bench, whose trials held the code for 568 ns (512 ns of auto-zero, 24 ns more and 32 ns of compare). A copy whose clock ran free at 15.6 MHz made the same 28 decisions at tt without mismatch, with bridge voltages within 0.017 mV, at 377 CPU s against 75 s. Largest steps of 2, 8, 16 and 32 ns gave the same decisions with bridge voltages within 0.019 mV, and 64 ns turned the last one. The present 512 ns trial makes the same 28 decisions at tt without mismatch as the 568 ns trial, with bridge voltages within 0.008 mV (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 8b2a6da against the run of commit 0788ea6).

| Step | Temperature | RCAL | Search |
|---|---|---|---|
| rtrim | 25 C | 50 ohm, 2 pF | 6-bit successive approximation with SWAP low, then high, and their mean |
| cal | the corner's | open | the sequencer's search, SWAP low and high |
| cal for the frozen-code figures | 25 C | open | as above, before the corner's search, in nominal runs at corners other than tt |

The cal search is the sequencer's, as described in "Logic" (section "Calibration"). The two coarse bits are tried with fine at 16, a kept coarse bit leaves fine at 0, and then the six fine bits follow. ZCMP = 1 asks for a higher code with SWAP low, and the SWAP-high decision is read inverted. The two results are averaged on the scale 32 x coarse + fine, rounded up, and the mean goes in the higher of the two coarse codes where it fits. A search that ends at fine 0 or 63, or two results more than cal_limit apart on that scale, is a failed calibration. The bench reads the coarse trial from the sequencer's `COARSE_TRIAL_FINE` and cal_limit, cal_default and cal_settle from the register block's reset values every time it runs (16, 63, 0x52 and 64 at present). A sample whose calibration fails is measured at cal_default (82, coarse 1, fine 18), as the error state leaves it, prints a `failed calibration:` line for each reason and `calibration_failed = 1`, and exits 0, because only a failed simulation makes it exit non-zero. The sequencer's flip check at cal 0 is not run.

### Output resistance at every code

After calibration the comparator clock is held high and the 10 MHz probe currents are switched on. The nominal run steps through every amp code (0 to 7) and every post code (0 to 11) at data 1. The codes run as a snake (post up, then down at the next amp), so each slot differs from the one before by one step of one code.

Each slot of 400 ns leaves 100 ns for the new codes to settle, then gives the P pad 1.5 periods of a 200 uA sine and the N pad 1.5 periods, switched at zero crossings, and the bench reads the last full period of each. The transient's largest step is 10 ns. Output resistance is 1/Re(I/V) at 10 MHz, where I is the driver's own pad current (through a 0 V source between the driver pin and the pad) and V the pad voltage, so it is the driver's resistance with the other pad on its load. `rout_min_ohm` and `rout_max_ohm` are the lowest and highest over every state, side and level that the run covers, the end states included, and `rout_states` is the number of code states covered (192 in a nominal run).

Data 0 is not simulated in the every-code pass. Without mismatch the driver is its own mirror image: the P and N halves of tx_driver are the same devices with MP and MN, PP and PN and the two pads exchanged, both pre-drivers are identical cells driven by complementary data, the bench's load is the same on both sides and the codes are common. Flipping the data exchanges the two halves exactly, so the P pad at data 0 reads as the N pad at data 1 (rout_P(0) = rout_N(1)), and the other way round. The extracted layout can break it only through small differences between the two halves' parasitics. A difference of 40 fF on a pad, for example, is about 400 kohm at 10 MHz, far above 50 ohm. Mismatch breaks it, so the samples read both levels. The nominal run reads the end states at both levels as well (below) and prints the largest mirror difference over them, |rout_P(d) - rout_N(1 - d)|, as `rout_mirror_ohm`. The project's row `rout_mirror` in `signoff/tellen.toml` holds it to 0.1 ohm, so the mirror is a gate and not an assumption. It read 0.028 ohm at tt and ss_hot and 0.041 ohm at ff_cold (table below).

The bench's CPU time is set by the number of code changes more than by the length of a slot. A code change costs about 16 time points in the first 20 ns, through the decoders and the slices, against 5 points in 50 ns of probing at the 10 ns step. Reading every code at data 1 on both pads therefore costs half of reading both levels, while a P-pad-only grid at both levels in 250 ns slots saved only 14 % (see the failures below).

Every nominal run checks this method against an ac analysis at 10 MHz, each from a fresh operating point in the same session at the calibrated codes, at three states: amp 7, post 0, data 1; amp 0, post 11, data 0; amp 4, post 6, data 1. The grid's figure at data 0 is the mirror image of its data 1 reading, so the check covers the mirror at an inside code as well. The largest difference, grid less ac, is printed as `rout_check_ohm_error` (-0.041 ohm at tt, see the table below).

A cheaper probe does not give the 10 MHz figure, because the output resistance changes fastest with frequency near 10 MHz. In an ac sweep of a scratch copy (tt, no mismatch, schematic driver, cal 97, rtrim 29, amp 7, post 0, data 1) the pad-high side fell from 53.54 ohm at 1 kHz to 52.68 at 10.9 MHz and 51.90 at 63 MHz, and the pad-low side from 50.64 to 48.53 and 46.25 ohm. A 10 MHz sine in that copy, read over the first full period after switch-on, gave 52.77 and 48.735 ohm with a 5 ns step, 52.751 and 48.692 with 10 ns and 52.661 and 48.431 with 20 ns, against 52.758 and 48.733 ohm from ac, which is why the grid uses 10 ns. The same figures rule out a second probe frequency on the N pad: the pad-low side moves by about 2.3 ohm a decade here, so a frequency within 0.05 ohm of the 10 MHz figure lies within about 5 % of it and needs a window of several microseconds to separate from 10 MHz.

### End states

Every run reads the ends of both code ranges on both pads: amp 0, 6 and 7 with post 0 and 11, at both data levels, twelve states in all. Amp 6 counts as an end because it is the last code that keeps current on the bypass pairs (see below). In the nominal run they follow the every-code pass, and in a mismatch sample they are the only states read. A sample prints `rout_states = 12` and the line `output resistance read at the end states only: amp 0, 6 and 7, post 0 and 11, data 1 and 0`, and its `rout_min_ohm` and `rout_max_ohm` are taken over those states. The order is a snake as in the every-code pass, with a settling slot after the data flip, so every slot after the first jumps across a whole range. After such a jump the pad levels take about 150 ns to settle (common mode and swing read in 20 ns windows of a scratch copy at tt), against the 100 ns that one code step needs. The end-state slots are therefore 600 ns with 300 ns of settling. In scratch copies at tt with the nominal codes, 300 ns read every end state within 0.033 ohm of a copy that settled for 1.8 us, while 100 ns read up to 0.116 ohm low.

The end states hold the rows `rout_low` and `rout_high` because output resistance follows the static pad swing (design review, finding D3). The pad-high side rises and the pad-low side falls with the swing, and the swing grows with every amp step and shrinks with every post step, since each step adds or takes whole slices. The largest swing, and with it both extremes, therefore lies at amp 7, post 0, and the smallest at amp 0, post 11, whatever the mismatch of a die, because mismatch moves a slice's current by a few per cent and never turns the sign of a step. One code breaks the pattern. At amp 6 the bypass pairs carry only the 3-unit share of each slice, their common node sits high, and the bypass device on the low pad is close to triode, so it adds conductance to that pad. At amp 7 VBY turns the bypass off. The low pad can therefore read lower at amp 6 than at amp 7, and the end states include amp 6. The twelve end states hold both extremes. The nominal run checks this at every corner on its every-code pass and the mirrored data 0 states. `rout_extreme_inside_codes` counts the extremes that lie inside the ranges, that is a lowest reading inside below the lowest at the ends, and a highest inside above the highest at the ends, so it is 0, 1 or 2. The project's row `rout_extremes_at_code_ends` in `signoff/tellen.toml` holds it to 0 at every corner, so a design in which an inside code sets an extreme fails sign-off, and the samples would then no longer stand for the row. The run also prints how far the ends' extremes lie beyond the inside ones (`rout_low_end_margin_ohm`, `rout_high_end_margin_ohm`) and a line naming the state of each extreme.

### De-emphasis, swing and the other figures

De-emphasis at post code k is 20 log10(V_transition / V_steady) at amp 7, where V_steady is the differential pad level with main and post both 1 and V_transition the level with main 1 and post 0. V_steady is the level of the every-code state at amp 7, post k, data 1, whose main and post inputs are both 1, taken as the mean over its two probe periods, over which the probe currents average out. V_transition comes from 12 level slots of 100 ns at the end of the grid run, with the probes off, read over the last 20 ns of each. They step through post 0 to 11 with main at 1 and post at 0, so each slot changes the post code alone, and the first gets another 100 ns after the grid's last code. The range is the highest less the lowest value over post 0 to 11, and the step is the largest difference between adjacent codes. Sign-off judges the rows `deemph_range` and `deemph_step` on the nominal run, since they carry no `samples` key, so the samples skip the level slots.

The static swing at post 0 is the data 1 level less the data 0 level, that is 2 x (pad high - pad low), each level the mean over both probe periods of its slot. `swing_amp7_mvppd` comes from the two end-state slots at amp 7, and every run prints it. The nominal run also prints `swing_amp0_mvppd` to `swing_amp6_mvppd` for the datasheet's amplitude table. Amp 0 and 6 take both levels from the end states as well, and amp 1 to 5 take data 1 from the every-code pass and data 0 from its mirror image. At tt they read 177.6, 252.5, 327.4, 401.6, 476.0, 549.6, 623.5 and 697.4 mVppd for amp 0 to 7 (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 1603423). `supply_amp7_ma` is tx_driver's VDDA plus VDDDRV current at amp 7, post 0.

Supply variation is (max - min) / mean of that current over amp 0 to 7, the worst over post codes (data 0 is the mirror image of data 1 and draws the same current). It needs every amp code, so only the nominal run prints it. Its row (`supply_flatness`) is a stretch row without samples, and the samples print no `supply_variation_pct`.

Headroom margins (Vds - Vdsat) and the follower currents are read at amp 7, post 0 at the end of the end-state slot. They need the schematic's device names, so only a run with `--schematic` prints them. The frozen-code figures use the 25 C cal code at -20 C and 105 C, amp 7, post 0, both data states, one transient per temperature. They are made in the nominal run only, together with the 25 C cal search that they need.

### Figures

From `signoff sim signoff/tellen.toml driver` runs of commit 65a2210 on the extracted driver (the other cells as schematics): `--corner ss_hot --samples 0`, `--corner ff_cold --samples 0`, and `--corner tt --samples 2`, whose nominal run gives the tt column. The figure before the slash is from the runs of commit 0788ea6 (400 ns slots at both levels, 568 ns trials), the one after it from the present bench.

| Without mismatch, before / now | tt | ss_hot | ff_cold |
|---|---|---|---|
| rtrim, SWAP low, high and applied | 30, 31, 31 / 30, 31, 31 | 4, 6, 5 / 4, 6, 5 | 56, 56, 56 / 56, 56, 56 |
| cal at the corner, SWAP low, high and applied | 80, 81, 81 / 80, 81, 81 | 160, 160, 160 / 160, 160, 160 | 25, 25, 25 / 25, 25, 25 |
| cal at 25 C, SWAP low, high and applied | as above / as above | 103, 102, 103 / 103, 103, 103 | 33, 33, 33 / 33, 33, 33 |
| lowest and highest output resistance, ohm | 48.83, 51.83 / 48.82, 51.83 | 49.26, 53.42 / 49.25, 53.42 | 45.64, 53.59 / 45.64, 53.59 |
| margin of the ends over the inside, low and high, ohm | 0.119, 0.097 / 0.119, 0.097 | 0.108, 0.097 / 0.108, 0.097 | 0.332, 0.264 / 0.332, 0.264 |
| largest mirror difference, ohm | 0.028 | 0.028 | 0.041 |
| ac check, grid less ac, ohm | -0.041 / -0.041 | -0.052 / -0.052 | -0.072 / -0.072 |
| de-emphasis range and largest step, dB | 6.90, 0.899 / 6.90, 0.900 | 6.87, 0.892 / 6.87, 0.892 | 6.87, 0.893 / 6.87, 0.893 |
| static swing at amp 7, post 0, mVppd | 697 / 697 | 571 / 571 | 831 / 831 |
| supply variation, % | 0.94 / 0.94 | 1.00 / 0.99 | 1.12 / 1.12 |
| frozen code at -20 C, lowest and highest, ohm | 44.64, 47.59 / 44.64, 47.59 | 44.69, 47.22 / 44.69, 47.22 | 42.03, 48.89 / 42.03, 48.89 |
| frozen code at 105 C, lowest and highest, ohm | 56.48, 59.20 / 56.48, 59.20 | 55.63, 58.77 / 55.63, 58.77 | 54.68, 58.41 / 54.68, 58.41 |
| bench CPU time, s | 483 / 329 | 489 / 390 | 540 / 435 |

The calibrations made the same decisions as before but one. At ss_hot the last decision of the 25 C search with SWAP high (code 103) read its bridge at 0.047 mV against 0.057 mV and turned, so that search ends at 103 in place of 102, and the applied code stays 103. Bridge voltages moved by at most 0.008 mV at tt, 0.033 mV at ss_hot and 0.006 mV at ff_cold. Every other figure moved by at most 0.013 ohm and 0.007 dB. The lowest figure at tt (48.817 ohm) now comes from the end states, which settle for 300 ns, where the every-code pass reads 48.830 ohm. The two samples of the tt run repeated the calibrations and the output resistance of the first two samples of the runs before. A repeat of the tt nominal run at commit 2961e7d (`--corner tt --samples 0`) gave the same figures to the digits shown in 345 CPU s.

| Two samples, tt | sample 1 | sample 2 |
|---|---|---|
| rtrim, SWAP low, high and applied | 32, 28, 30 | 30, 32, 31 |
| cal, SWAP low, high and applied | 92, 39, 82 | 95, 39, 83 |
| lowest and highest output resistance, ohm | 48.39, 52.23 | 48.86, 51.95 |
| de-emphasis range and largest step, dB | 6.94, 0.898 | 6.91, 0.899 |
| static swing at amp 7, post 0, mVppd | 674.6 | 685.8 |
| bench CPU time, s | 117.8 | 120.0 |

The eight-sample figures are from `signoff sim signoff/tellen.toml driver --corner CORNER --samples 8` runs of commit 4c39767, the bench before these changes. Its samples read the same end states in the same slots with the 568 ns trial, and the eight-sample runs were not repeated with the present bench. The statistic is the one that sign-off judges (mean less or plus 3 sigma).

| Eight samples | tt | ff_cold |
|---|---|---|
| lowest output resistance, range over samples, ohm | 46.95 to 49.81 | 43.19 to 46.85 |
| mean less 3 sigma, ohm (at least 45) | 45.53 | 41.07 (missed) |
| highest output resistance, range over samples, ohm | 50.45 to 52.96 | 50.99 to 56.00 |
| mean plus 3 sigma, ohm (at most 55) | 53.91 | 57.41 (missed) |
| rtrim | 29 to 31 | 55 to 56 |
| cal searches apart, fine steps on the index scale | 0 to 24 | 3 to 16 |
| failed calibrations | 0 | 0 |
| de-emphasis range, dB | 6.83 to 6.97 | 6.71 to 6.94 |
| de-emphasis largest step, dB | 0.885 to 0.917 | 0.858 to 0.911 |
| static swing at amp 7, post 0, mVppd | 664 to 705 | 790 to 842 |
| bench CPU time, s | 105 to 137 | 123 to 154 |

Both rows are met at tt and missed at ff_cold (`signoff/pending`). The static swing at amp 7 spans 571 mVppd at ss_hot to 831 mVppd at ff_cold before mismatch, which is the spread that finding D3 of the design review traces the ff_cold span to.

The steady de-emphasis levels from the every-code pass in place of their own slots were checked against the bench before them (commit 521b1d4, "before") with `signoff sim signoff/tellen.toml driver --corner tt --samples 0`, `--corner tt --samples 2` and `--corner ff_cold --samples 0` at commit 1603423 ("after"). Only the de-emphasis figures moved. Every output-resistance, calibration, supply and swing figure of the three runs came out the same to the digits printed, and the two samples, which read no level slots, gave the same figures throughout.

| Nominal run, before / after | tt | ff_cold |
|---|---|---|
| de-emphasis range, dB | 6.8953 / 6.8985 | 6.8603 / 6.8630 |
| de-emphasis largest step, dB | 0.8946 / 0.8962 | 0.8884 / 0.8915 |
| de-emphasis at post 11, dB | 6.8956 / 6.8972 | 6.8605 / 6.8636 |
| lowest and highest output resistance, ohm | 48.943, 51.617 / the same | 46.044, 53.338 / the same |
| static swing at amp 0 to 7, post 0, mVppd (after) | 177.6, 252.5, 327.4, 401.6, 476.0, 549.6, 623.5, 697.4 | 210.2, 299.0, 388.0, 476.4, 565.0, 653.1, 741.7, 831.3 |

The largest difference is 0.0033 dB, in the tt range. The every-code state at amp 7, post k reads its level about 150 to 400 ns after one code step with the probe currents on, and the old steady slot 80 to 100 ns after a data change with the probes off. The two levels agree within 0.035 mV at every post code at tt.

### CPU time

The bench prints the CPU seconds of each phase (`driver_cpu_load_and_op_s` and so on, from /proc while ngspice runs) beside `driver_cpu_s` for both sessions and `cpu_s` for the whole bench. A sample prints the grid session as `driver_cpu_grid_load_s` and `driver_cpu_end_states_s`, the second with the operating point in it. The table gives two nominal runs made side by side, `signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commits 521b1d4 and 1603423, and the tt samples of `--samples 2` at commit 1603423. Other simulations shared the eight cores in all of them.

| Phase | Session | Nominal, 521b1d4, s | Nominal, 1603423, s | Sample 1 and 2, 1603423, s |
|---|---|---|---|---|
| netlist expansion and the first operating point | calibration | 8.0 | 8.0 | 5.0, 4.0 |
| rtrim, 12 decisions | calibration | 24.0 | 27.0 | 15.0, 17.0 |
| cal, 16 decisions (32 in a nominal run away from tt) | calibration | 46.2 | 48.0 | 25.5, 25.9 |
| netlist expansion | grid | 6.0 | 4.0 | 2.9, 6.0 |
| frozen code, two temperatures | grid | 19.0 | 20.0 | |
| every code at data 1, 96 slots | grid | 179.9 | 172.9 | |
| end states, 13 slots of 600 ns (with the operating point in a sample) | grid | 28.1 | 27.1 | 21.2, 32.0 |
| level slots and output: 24 before, 12 now | grid | 24.1 | 10.0 | |
| ac check, six operating points | grid | 26.5 | 24.1 | |
| whole bench (`cpu_s`) | | 363.6 | 343.1 | 70.0, 85.3 |

The level slots are the only phase that changed, and they took 14 s less. The rest differs by the machine's load, which moves the CPU time of the same work far more than that: the same two tt samples took 113.8 and 114.8 s at commit 521b1d4 earlier in the day, with the same figures. `--corner ff_cold --samples 0` took 406.2 s at 521b1d4 and 464.6 s at 1603423 at different times, its level slots 22.1 and 13.0 s. In the CI run of a448b49 the nominal run took 359 to 429 s and a sample 97 to 126 s, so neither the nominal budget of 300 s nor the sample budget of 90 s is met yet (see "Samples and nominal runs still over budget" below).

Newton iterations do not depend on the load. A calibration decision costs about 620 of them, about 3.5 ms each, and the grid session of a sample about 4570 of about 9.3 ms, 880 of them for its operating point (`rusage all` in scratch copies of the rendered decks of tt sample 1).

### Failures found

**Calibration trial shorter than the chip's.** The bench gave a trial 24 ns of auto-zero after its code change, where the sequencer waits cal_settle (512 ns). zcal's ICALR units had to stay short to settle in 24 ns, which cost matching (design review, finding D3). Each trial then waited cal_settle with the clock held in auto-zero.

**Calibration trial longer than the chip's.** That fix held the auto-zero for cal_settle and another 24 ns and then ran a 32 ns compare phase, so the deciding edge came 568 ns after the code change against the chip's 512 ns, which flattered a slow bridge. The trial time is now derived from the sequencer's phases (see "Calibration"), and the bench checks every read against it.

**Samples and nominal runs still over budget.** A sample runs 28 calibration decisions, and those are about two thirds of it. A decision takes about 620 Newton iterations (rtrim decisions in a scratch copy of the rendered decks of tt sample 1 at commit 521b1d4, as for every iteration count here): 45 over the code change, 65 over the rest of the auto-zero, 260 over the 32 ns compare phase and 250 from the deciding edge to the read, so the comparator's two clock events cost 80 % of it and nothing in the trial's length does. The grid session of a sample spends about 880 of its 4570 iterations on its operating point, which needs gmin stepping, as did every operating point of the grid and of the calibration that we looked at. None of the following was kept. Saving only the vectors that the decks read left the iteration count the same. `itl4` of 20 and 40 gave the same 8047 iterations for the twelve rtrim decisions. `trtol` of 14 cut them to 6704 but moved the bridge voltages by up to 0.13 mV, where decisions turn on bridges of a few microvolts. For the grid's operating points, source stepping took 780 to 1060 iterations against gmin stepping's 830 to 930, a direct iteration of 400 failed and then needed gmin stepping, `rshunt` of 1e12 ohm and nodesets on bias_ref's loop nodes still ended in gmin stepping, `gminfactor` 3 took 751 against 829, and a transient operating point moved the ac check by up to 0.095 ohm. Code and data changes through 0.2 ns PWL ramps, which give the simulator a breakpoint at each change in place of a step at a pause, took 3708 transient iterations in the end-state pass against 3692, because the decoders and slices switch as fast either way. Reading the frozen-code figure from data 1 alone and its mirror image would save two slots a temperature, but at 105 C the data 0 reading differs from the mirror by 0.050 ohm. Taking the data 1 end states from the every-code pass would save six slots of the nominal run, but they differ by up to 0.044 ohm (amp 7, post 11) from the end-state slots that the mirror row compares. CPU seconds also vary widely with what else runs on the machine: tt sample 1 took 113.8 s in one run and 70.0 s in another, with the same figures (see "CPU time").

**Sample CPU time.** A sample measured all 192 code states, 300 to 490 CPU s on the extracted driver against its budget of 90 s (design review, finding D6). Samples now read the twelve end states, and the nominal run shows that the extremes lie there.

**Nominal CPU time.** With all 192 code states at both levels in 400 ns slots the nominal run took 483 to 540 CPU s on a loaded machine, about 330 to 365 s quiet, against its budget of 300 s. Reading the P pad alone at both levels in 250 ns slots (the end states on both pads after them) took 446 s at tt (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 8b2a6da, grid 280 s against 326 s before), because the 193 code changes and not the probe periods set the cost. The mirror difference of that run was 0.024 ohm. The every-code pass now reads data 1 on both pads, 96 code changes, and takes data 0 from the mirror image.

**Late reads.** In the CI run on a fresh clone of a448b49 the third sample at ss_hot and at ss_cold read its tenth rtrim decision 3.46 ns late, where the check then allowed 1 ns, and both samples failed. A time step of the calibration transient had stepped over the read time. A breakpoint source at every read time put the reads on time, but in `signoff sim signoff/tellen.toml driver --corner ss_hot --samples 3` the third sample's first transient of the cal search then stopped at its initial point. The breakpoint was taken out, and a read may now be up to one largest step (16 ns) late.

**Extreme at amp 6.** On the drawn driver with the group wiring sized for its currents, the nominal run at tt read its lowest output resistance at amp 6, post 0, 0.032 ohm below amp 7 (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 735ccc8), and `rout_extremes_at_code_ends` failed. The cause is the bypass device on the low pad at amp 6 (see above), which VBY removes only at amp 7. Amp 6 joined the end states, so every sample reads it.

**End states read low after a jump.** With the nominal slot (100 ns of settling) the end states read up to 0.116 ohm below a copy that settled for 1.8 us, at amp 0, post 11, data 0 after the jump from amp 7. A jump across a whole range takes about 150 ns to settle, so the end-state slots are 600 ns with 300 ns of settling.

**Probe through the settling time.** A 350 ns slot, with the P probe running from the code change and read from 100 ns after it, took about a fifth less CPU time in a scratch run at tt but read up to 0.34 ohm off after every amp step. The every-code slot stays at 400 ns.

**Slow code edges.** A 5 pF capacitor on every code and data pin (5 ns behind the 1 kohm) was tried to cut the 16 time points after each code change. The scratch run at tt had used 319 CPU s, about what the whole plain grid takes, before it finished, and was stopped.

**Level slots.** Level slots of 60, 100 and 200 ns gave largest de-emphasis steps of 0.901, 0.900 and 0.902 dB in scratch runs at tt, and stepping all steady levels before all transition levels (one data change in place of twelve) gave 0.897 dB at the same cost. The 100 ns slot was kept, so the figures carry about 0.003 dB of this uncertainty. The 24 slots then took 23 to 32 CPU s of a nominal run, about a second a slot, for levels of which the steady half was read already in the every-code pass. The steady levels now come from that pass, and only the 12 transition slots are left (see "Figures" for the check).

**Coarse cal trial on a coarse boundary.** A coarse step of bias_dac is 32 fine steps, so a coarse trial at fine 32 is the next coarse code at fine 0, and a die just below a coarse boundary ended at fine 63. The bench tries the coarse bits at the sequencer's fine 16.

**SWAP searches far apart.** With the single-finger replicas MR1 and MR2 of an earlier zcal, the two cal searches of tt samples landed up to 112 fine steps apart and 5 of 8 samples failed cal_limit, because the replicas' Vgs mismatch enters the bridge with opposite signs in the two SWAP states. That is zcal's (see "Mismatch of the bridge"). The bench reports such a die as a failed calibration and measures it at cal_default.

**Output resistance rows.** The rows are missed at ff_cold with mismatch (`signoff/pending`), because the driver's own span over codes and levels before mismatch is more than calibration can narrow. Not mended here.

**Drift with the code frozen.** Calibrated at 25 C and read at 105 C, the output resistance rises to 56.5 to 59.2 ohm at tt, and at -20 C it falls to 44.6 to 47.6 ohm (table above), so background tracking has to remove about 10 % hot.

**Grid as operating points.** A dc sweep in place of the grid transient fell back to gmin stepping at every point (about 1000 Newton iterations, 2.4 CPU s a point), which costs more than the transient, and its static figure is not the 10 MHz one. Two traps were met. B sources chained through nodes reach their values one Newton iteration a stage, which left the first operating point in a dead state, and a `.func` that calls another `.func` is not expanded inside a B source.

**Device bypass.** `option bypass=1` halved the calibration's analysis time but moved two bridge voltages by 0.13 and 0.14 mV, and the grid read 2.36 ohm below the ac check at ss_hot. The bench does not use it.

**Mirror row on the schematic driver.** `signoff sim signoff/tellen.toml driver --corner tt --samples 0 --schematic` at commit 2961e7d read `rout_mirror_ohm` = 0.106 ohm against the row's 0.1, at amp 7, post 11 (P pad at data 1, 52.616 ohm, against N pad at data 0, 52.510 ohm), while the extracted runs read 0.028 to 0.041 ohm. The schematic is symmetric, so this points to the end states' settling rather than to the mirror. At amp 7, post 11 the every-code pass, which reaches each state by one step, reads 52.631 and 51.599 ohm for the P and N pads at data 1. The end state at data 1 follows the jump from amp 0 and reads 52.616 and 51.665 ohm, and the one at data 0 reads 51.598 (P) and 52.510 ohm (N). Where the end states agree with the every-code pass (amp 7, post 0, and amp 0), the mirror holds within 0.013 ohm on the schematic and the extracted driver alike. The end states at post 11 therefore still carry up to about 0.1 ohm of settling after a jump across the amp range, against the 0.033 ohm found when their slot was set. Not mended here. A longer end-state settle costs every sample, and the extremes, which lie at post 0, are not affected.

**Shorter probe slot.** A 300 ns slot that read each pad over the first period after switch-on read 0.14 ohm above the ac check, against 0.06 ohm below for 400 ns, and saved little.

**Cost of a decision.** A decision costs about 130 time points: about 38 at the falling clock edge and 41 from the rising edge to the read, through the comparator's delay chain and latch, and about 45 over the settle. A 2 ns step limit nearly doubled the calibration's CPU time (139 against 75 s in scratch runs side by side), and the default tolerances and trapezoidal integration are kept, because Gear integration, trtol 20, abstol 1e-10 or chgtol 1e-13 moved bridge voltages or decisions.

**Two sessions.** A check with three devices and the seeded header showed that ngspice draws mismatch in netlist order when it builds the circuit. The bench was split into two sessions on that, with bias_ref first in both decks.

**Planted fault.** `tests/faults/driver_post_groups_swapped.patch` swaps the sizes of the post groups of 2 and 4 slices in the schematic. On the schematic driver it gave a largest step of 1.773 dB against 0.896 dB. Every bench now simulates the drawn driver, so the fault stands as a listed miss in `signoff/pending`.

## Layout

tx_driver is the one drawn block. `layout/tx_driver.tcl` draws it in Magic's batch mode from the kit's device generators (MOS, res_high_po and MIM capacitor) and the kit's standard cells, and `make gds` writes `build/layout/tx_driver.gds`, the layout report `build/layout/tx_driver.report` and then, through `layout/extract.tcl`, the extracted netlist `build/layout/tx_driver.pex.spice` that every bench simulates. `signoff/tx_driver.toml` signs the drawn block off on its own. `layout/plot.py` makes the picture below from the GDS.

![tx_driver layout](layout_tx_driver.png)

### Floor plan

The block is 548 by 635 um (0.348 mm2). Rows of devices run left to right, each with a routing channel under it. The rows are placed by how much their nets load the pads. Every device with a terminal on a pad sits in one cluster of four rows, and everything else (slice tails, selects, decoding, bias and the PMOS sources) is kept out of it. From the bottom:

| Row | Contents |
|---|---|
| decode | the code decoding on VDDD, 45 kit cells (inv_1, and2_1) with a tap cell after each |
| caps | the four MIM decoupling capacitors (PBIAS, PCAS, VBP, VBD) |
| bias | the ITAIL mirrors, the start-up devices, the sink reference and the VBY pull-down MBYD |
| tails_a, tails_b | the slice tails: 40 slices, each four tail units (7, 3, 6 and 12 of 6.25 uA) |
| switch_post, switch_main | the unit selects of each slice group |
| pfets_vdddrv | the PMOS sources (63 fingers of 20/1 a pad), their reference and the start-up sense |
| pairs | cluster: the data and bypass pairs of every slice group |
| sinks | cluster: the calibrated sinks, 32 fingers of 6/0.5 a pad |
| cascodes | cluster: the PMOS cascodes, 20 fingers of 7/0.15 a pad |
| followers | cluster: the two followers, each in its own p-well in deep n-well |
| resistors | the gate-drive loads (res_high_po_5p73 and the six rtrim branches a side), the bias dividers RBD1 and RBD2 (RBD2 in three legs) and RBP, and the start-up resistor |
| pfets_vdda | the rtrim switches, the start-up sense inverter's PMOS and the VBY pass switch MBYS |
| drive_a, drive_b | the gate drive, a fifth of the slices, with the GP and GN bleeds and the pairs on GP and GN first |

In every cluster row OUTP's devices are placed leftwards from the middle of the cluster (x = 240 um) and OUTN's rightwards, so each pad's devices lie on one side only. The devices with the largest current stand nearest the middle: the main group's pairs, then the post groups from the largest to the smallest. The only nets that run from the rest of the block into the cluster are the slice-group nodes (dm_, dq_ and db_ of each group, which join the selects to the pairs), the gates (MP, MN, PP, PN, VBY, GP, GN, ICAL, PCAS), pcP and pcN from the PMOS sources in the row below, and the supplies. The group nodes have their spines next to the rows, beside those of GP, GN, MP, MN, PP and PN, so their tracks stay short.

The slice tails are the part whose matching sets the de-emphasis steps, so they are the array: two mirrored rows of 20 slices, with a dummy of the tail size at each end of each row. Row A reads main main p3 main p2 main main p3 main p1 p0 main p3 main main p2 main p3 main main, and row B is row A reversed with p0's place given to the 25th main slice. Each post group then has its centroid at the middle of both rows, and the main group is off by half a slice in one row. Within a group the tail nodes of its slices are joined in the channel, as the schematic's devices with m = slices have them. The switches of a group are one device each (its fingers are the group's slices), since their currents are set by the tails.

### Wiring

Every device gets a metal2 strap on its source stripes and one on its drain stripes, the gate contacts at both ends of the fingers a metal1 bar, and the guard ring's lower side a metal1 body rail. From each of these a metal3 line runs down to a metal2 track of its net in the channel under the row, and the tracks of a net that appears in several channels meet on a metal4 spine at the left, where every port but the pads is labelled. Tracks, drops and spines are sized for their currents (below). A via2 on a strap keeps 0.3 um from the strap's own via1s, because a via2 tile that overlaps a via1 tile loses its cut in the GDS that Magic writes (see Failures met in the layout).

The pads have no channel track. Each cluster row has a metal4 bus a pad, 2.3 um below the centre of its lowest pad strap, and every pad drop reaches it through a short metal3 jog and a column of via3 cuts. The OUTP buses run right to the OUTP spine and the OUTN buses left to the OUTN spine. Both spines (metal4, 2.8 um wide and 38 um long) stand in the middle of the cluster, 1.6 um apart, and carry the port labels at their top ends, so no pad wire passes the other pad's devices. The two pads couple by 1.8 fF in the extraction. A VSS shield between the spines was not drawn, because it could take away at most those 1.8 fF and would add capacitance of its own to VSS.

Every device that carries DC current is wired for it. A device with a pad terminal, or one that carries more than 0.2 mA, is drawn heavy: its straps grow with the finger width (0.8 to 2.1 um), each stripe lands on its strap through a column of up to five via1 cuts, and source and drain drops alternate 0.7 um apart over the whole device with up to five via2 cuts each. The gate and body drops take the two ends of a slot that is 1.6 um wider than the device. Outside the cluster the heavy devices are the PMOS sources, most selects of the main, p3 and p2 groups, the gate drive's main selects and two of its tails, and the gate drive's main and p3 pairs. A single-finger heavy device (the p1 bypass pair) gets a column of two via1 cuts a stripe. On the data and bypass pairs, the sinks and the cascodes the generator puts metal1 and its contacts only on the half of each stripe where its strap runs, so source and drain stripes face each other on local interconnect but not on metal1. The local interconnect then carries the far half's current, which adds a few ohms to each device that the extraction, being capacitance only, does not see (about 20 mV at the far end of a main-switch stripe at 0.44 mA, by hand). The followers keep full metal1, since their source resistance is part of the output resistance and their fingers copy zcal's replica.

A channel track is as wide as its current needs at the metal2 limit, in steps of 0.1 um and at least 0.4 um, and high enough for the via2 column under its largest drop. Its current is the sum of its devices' source and drain currents in that row, but no more than what its node can carry at once (CAP in the script): the data switches, bypass devices and selects of a group take turns, so a group node carries its group's current once. Each drop lands on its track through a column of via2 cuts for its own current. A spine is as wide as the net's whole current needs at the metal4 limit, and wider where a track's junction needs room for its via2 and via3 array (one cut of each for every 0.26 mA the track carries). Spines stand 0.4 um apart, and 0.6 um next to a wide one.

We size for these DC worst cases, not simulated ones. A slice is 28 units of 6.25 uA (175 uA), and the gate drive's slices are a fifth of that. A data switch carries its group's whole current at amp 7. A bypass device carries half of it in idle, when every unit is on the bypass and both pads share it (amp 0 puts only 21 of the 28 units there). A unit select carries its unit of every slice of its group, and a tail node as much. The sinks carry 32 x 85 uA of ICAL at ss_hot, the PMOS sources and cascodes 63 x 50 uA, and the followers 3.5 mA, the largest follower current the driver bench has read (3.16 mA at ss_hot), rounded up. That current already includes the line's share, since the high pad's follower supplies the 3.5 mA into the line while its PMOS source cancels most of its sink. The bias mirrors are given their currents by W/L against the 6/0.5 tail unit (100 uA for a 96/0.5 mirror), the GP and GN bleeds 0.15 mA each. On VSS this adds up to 14.5 mA (the slice tails 7.0, the sinks 5.44, the gate drive's tails 1.4 and the bias), and on VDDDRV to 13.4 mA.

The layout script prints the electromigration figures into its report, from its own geometry. For every device with a current, each terminal's stripes are given to their nearest drops, which gives the largest current a via1 cut, a via2 cut and a um of strap, and on the pads a via3 cut and a um of jog, bus and spine. For every net with a current it gives the worst track (mA/um), the worst drop (via2 cut and the 0.3 um metal3 line), the spine (mA/um) and the worst spine junction (via2 and via3 cut). The limits are the kit's technology LEF figures at 90 C (sky130_fd_sc_hd nom.tlef: via 0.29 mA, via2 and via3 0.48 mA a cut, metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um), derated by 1.8 to 105 C by Black's law (current exponent 2, 0.9 eV). Widths and cut counts are chosen with 2 % to spare. Every figure is inside its limit (`em_all_inside 1`).

| Pad device (fingers) | DC current, mA | via1, mA a cut | strap, mA/um | via2, mA a cut | via3, mA a cut |
|---|---|---|---|---|---|
| main data switches XWNmain, XWPmain (20 of 5/0.15) | 4.38 | 0.087 (5 a stripe) | 0.21 (2.1 um) | 0.175 (5 a drop) | 0.175 (5 a drop) |
| post data switches p3 and p2 (8 and 4 of 4/0.15) | 1.40, 0.70 | 0.070 | 0.19 (1.8 um) | 0.175 (4) | 0.140 (5) |
| post data switches p1 (2 of 4/0.15) | 0.35 | 0.070 | 0.19 (1.8 um) | 0.087 (4) | 0.070 (5) |
| post data switches p0 (2 of 2/0.15) | 0.18 | 0.087 (2) | 0.22 (0.8 um) | 0.087 (2) | 0.035 (5) |
| main bypass pair (13 of 4.81/0.5) | 2.19 | 0.062 | 0.15 (2.1 um) | 0.062 | 0.062 |
| bypass pairs p3 and p2 | 0.70, 0.35 | 0.070 | 0.17 (2.1 um) | 0.070 | 0.070 |
| bypass pairs p1 and p0 (one finger) | 0.175, 0.088 | 0.088 (2 a stripe) | 0.58 (0.3 um) | 0.175 (1) | 0.035 (5) |
| sinks (32 of 6/0.5) | 2.72 | 0.034 | 0.08 (2.1 um) | 0.034 | 0.085 (2) |
| PMOS cascodes (20 of 7/0.15) | 3.15 | 0.063 | 0.15 (2.1 um) | 0.126 | 0.210 (3) |
| followers (24 of 3/0.2) | 3.5 | 0.073 (4) | 0.22 (1.3 um) | 0.194 (3) | 0.194 (3) |
| limit at 105 C | | 0.161 | 1.556 | 0.267 | 0.267 |

| Pad wire | Width, um | DC current, mA | mA/um (limit 3.78) |
|---|---|---|---|
| metal4 bus, pairs (40 slices at amp 7) | 2.2 | 7.0 | 3.18 |
| metal4 bus, sinks | 1.0 | 2.72 | 2.72 |
| metal4 bus, cascodes | 1.4 | 3.15 | 2.25 |
| metal4 bus, followers | 1.4 | 3.5 | 2.50 |
| metal4 spine (the pairs and sinks together, the most any segment carries) | 2.8 | 9.72 | 3.47 |
| metal3 jogs to the buses | 0.4 | up to 0.88 a jog | up to 2.19 |

The group, tail and supply nets, each by its worst element (the report lists every net, the bias nets and the gate drive's included):

| Net | DC current, mA | worst track, mA/um (width) | worst drop, mA a via2 cut | spine, mA/um (width) | spine junction, mA a cut |
|---|---|---|---|---|---|
| dm_main, db_main | 4.38 | 1.51 (2.9 um, pairs) | 0.250 | 3.65 (1.2 um) | 0.208 (21 cuts) |
| dm_p3, dq_p3, db_p3 | 1.40 | 1.40 (1.0 um, switch_post) | 0.240 | 1.17 (1.2 um) | 0.233 (6) |
| dm_p2, db_p2 | 0.70 | 0.88 (0.8 um) | 0.233 | 0.88 (0.8 um) | 0.233 (3) |
| t12_main | 1.88 | 1.50 (0.6 um, tails_a) | 0.234 | 1.04 (1.8 um) | 0.244 (4) |
| t7_main | 1.09 | 1.42 (0.4 um, tails_b) | 0.219 | 0.91 (1.2 um) | 0.190 (3) |
| t6_main | 0.94 | 1.22 (0.4 um, tails_b) | 0.234 | 1.17 (0.8 um) | 0.244 (2) |
| t3_main | 0.47 | 0.61 (0.4 um) | 0.188 | 1.17 (0.4 um) | 0.244 (1) |
| t12_p3 | 0.60 | 0.75 (0.8 um) | 0.200 | 0.75 (0.8 um) | 0.150 (2) |
| dm_gmain, db_gmain | 0.88 | 1.09 (0.8 um, drive_a) | 0.250 | no spine | |
| GP, GN | 2.77 (the sum of their devices) | 1.36 (0.9 um, drive_b) | 0.219 | 2.31 (1.2 um) | 0.204 (6) |
| pcP, pcN | 3.15 (spine 6.3, both rows summed) | 1.50 (2.1 um, cascodes) | 0.197 | 3.50 (1.8 um) | 0.210 (15) |
| VSS | 14.5 | 1.52 (2.3 um, tails_b) | 0.160 | 3.64 (4.0 um) | 0.245 (2) |
| VDDDRV | 13.4 | 1.52 (4.2 um, pfets_vdddrv) | 0.179 | 3.62 (3.7 um) | 0.213 (30) |
| limit at 105 C | | 1.556 | 0.267 | 3.778 | 0.267 |

Every metal3 drop line is 0.3 um wide and carries at most 0.80 mA (2.65 mA/um, dm_main from the main data switches). Figures are from the layout report that `make gds` writes on commit 6c73dd9.

### Pad capacitance

The extracted metal on each pad, the sum of every capacitor on OUTP or OUTN in `build/layout/tx_driver.pex.spice`, is 239.4 and 239.3 fF. Of the 239.4 fF on OUTP, 53 fF go to VSS (substrate, guard rings and the sinks' sources), 41 to VDDDRV (the cascodes' n-well and the follower's drain), 19 to the cascode's source node, 17 and 14 to the main group's data and bypass nodes, 12 to MN and 11 to ICAL. Most of it is the devices' own interleaved stripes, straps and gate bars rather than wires. The wiring for the group and supply currents added 1.9 fF a pad (237.5 fF before), mostly where the wider tracks of the cluster's channels pass under the pad buses and spines. The 120 fF a pad that the design review asked for is not reached.

The sized wiring costs return loss, about 0.05 to 0.3 dB, more than its 1.9 fF on the pads explains. We think the larger capacitance of the group nodes behind the on switches is the rest, but we did not split it. The rows are still met (`signoff run signoff/tx_driver.toml` on commit 6c73dd9, amp 7, with attempt 5 in parentheses):

| `rl_2g_db`, `rl_4g_db` at amp 7 | 0.4 nH | 1.2 nH |
|---|---|---|
| tt | 12.47, 7.36 (12.62, 7.41) | 15.33, 7.87 (15.55, 7.96) |
| ss_hot | 12.40, 6.93 (12.55, 6.97) | 15.93, 7.63 (16.22, 7.72) |
| ss_cold | 12.58, 7.12 (12.75, 7.17) | 15.72, 7.76 (15.96, 7.86) |
| ff_cold | 11.74, 7.44 (11.90, 7.50) | 12.92, 7.38 (13.05, 7.44) |

The worst code at ss_hot with 0.4 nH is amp 6, 6.66 dB at 4 GHz (6.71 before) and 12.10 dB at 2 GHz (12.27 before).

### Deep n-well

Each follower (nfet_01v8_lvt, 24 fingers of 3/0.2) sits in a p-well of 14.63 by 6.30 um (92.2 um2, perimeter 41.9 um) inside deep n-well, with the generator's p-tap ring as its body contact, wired to the source (the pad). A 2 um n-well ring with its n-tap on metal1 closes the well, tied to VDDDRV, and the deep n-well edge lies 0.4 um inside the ring's outer edge. The two followers are 12 um apart across the middle of the cluster, so their deep n-wells keep the 6.3 um spacing. The return-loss bench takes the p-well's area and perimeter from the layout report.

### Checks and extraction

`signoff run signoff/tx_driver.toml` checks the drawn block: DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen against `build/netlist/tx_driver.spice`, the layout fault and the return-loss row at four corners on the extracted netlist. On the present script both DRCs find no error, LVS matches and the fault is caught. Antenna rules are not run by the sign-off command, and no density check is asked of this block.

Signoff's own extraction gives one device a finger. The benches simulate the project's extraction instead (`extracted =` in both configurations): the same Magic extraction of the flattened layout with capacitance only, with the fingers of each device merged into one instance (`ext2spice merge conservative`) and capacitors under 0.5 fF left out. It holds 507 devices and 1432 capacitors, 17.66 pF in all (16.18 pF before the wiring was sized for its currents). MP and MN carry 150 and 142 fF in it (142 and 130 before), since the wider group tracks lie beside theirs in the pairs' channel.

### Extracted against the schematic

| Driver bench, nominal, tt | schematic | extracted, pad wiring only | extracted, group and supply wiring sized |
|---|---|---|---|
| rtrim, cal | 31, 81 | 31, 81 | 31, 81 |
| lowest and highest output resistance, ohm | 50.28, 53.06 | 48.94, 51.61 | 48.95, 51.62 |
| de-emphasis range and largest step, dB | 6.901, 0.896 | 6.901, 0.894 | 6.895, 0.894 |
| supply current variation, % | 0.93 | 0.95 | 0.95 |
| bench CPU s (loaded machine) | 318 | 465 | 449 |

All runs are `signoff sim signoff/tellen.toml driver --corner tt --samples 0`, the first with `--schematic`, the last on the layout of commit 6c73dd9. With the sized wiring the lowest reading is at amp 6, post 0 (data 0, pad P), 0.032 ohm below the lowest amp 7 end state, so the project's row `rout_extremes_at_code_ends` is missed at tt (`rout_extreme_inside_codes = 1`, `rout_low_end_margin_ohm = -0.032`). The run before the sizing was not kept, so its margin is not known. The layout with the two refinements taken back (see Failures met in the layout) missed the row in the same way, by 0.025 ohm. The extraction holds capacitance only, so the DC resistance did not change. We think the larger capacitance on the group and tail nodes slows the settling after each code step, and the 100 ns inside slots then read slightly low, but this was not checked. Both calibrate to the same codes, since calibration runs zcal and its DAC, which stay schematic. The extracted driver reads 1.34 to 1.45 ohm lower over the whole grid, against 1.42 to 1.51 ohm for the layout before the pad cluster, so the offset hardly moved with the pad metal. The follower current is not probed on the extracted netlist (its devices are renumbered), so the offset was not split between the followers' extracted geometry and the wiring. zcal's replica followers are still schematic, so the calibration does not see it: it is an offset between the replica and the drawn followers, which the output-resistance rows carry at every corner. The return-loss figures of the extracted driver are under "Attempts on the return-loss rows" (attempt 5).

### Failures met in the layout

**Generator cells drawn over each other.** Two devices of different sizes ended up in one cell, with a second device's stripes inside the first. The generator names its cells by a 30-bit hash of the parameters, and two sizes gave the same name, so the second was drawn into the first's cell. The script now names each device cell after its parameters (`device_cell`) and calls the generator's draw procedure itself.

**A via2 with no cut.** A drain drop was open in LVS although the drawing showed its via2. Where a via2 tile overlapped a via1 tile of a stripe, the GDS that Magic wrote had no via2 cut. Drops on a strap now keep 0.3 um from that strap's via1s, and every via lies on a 10 nm grid.

**OUTP shorted to VDDDRV, GP to VDDDRV.** The deep n-well ring of a follower lay in the channel under its row, so the ring's tap and its drop met other tracks. The follower channel now starts 3 um lower.

**Both follower bodies on one node.** The first isolated p-wells were not recognised, and OUTP and OUTN were shorted through the bodies. Magic needs the p-well painted inside the deep n-well to extract it as a node of its own.

**Wrong substrate in the project's extraction.** Extracted cell by cell, Magic gave the substrate the name OUTN and hung 6.7 pF of substrate capacitance on that pad, which read as 0.2 dB of return loss. Flattening the layout before extraction, as signoff does, gives VSS.

**DRC.** The first clean LVS left 262 spacing errors in metal1 and 734 in metal2 and the deep n-well spacing. Via pads stood out of 0.23 um gate bars and 0.3 um straps and made notches (bars and straps are now 0.26 and 0.4 um), the p-channel generator puts its gate contacts 45 nm further out than the n-channel one, the MIM capacitors' top-plate exits came too near their bottom plates, and the two deep n-wells were 5.6 um apart against 6.3.

**Pad drops over their via limit.** In the first drawing of the cluster the gate and body drops took two of the alternating drop places of each pad device, and on the p3 switches and the cascodes one drain drop carried 0.27 to 0.35 mA a via2 cut against 0.267. The gate and body now drop at the ends of a slot 1.6 um wider than the device, and the p3 and p2 data switches use 4 um fingers and the cascodes 7 um fingers, which gives each terminal more drops.

**OUTN's buses over bare substrate.** With the OUTN spine at the right end of the widest cluster row, the OUTN buses of the shorter rows ran up to 150 um past their devices, and OUTN carried 274 fF against OUTP's 240. Both spines now stand in the middle of the cluster, each pad's devices on its own side.

**Group and supply wiring over its limits.** The slice-group, tail and supply nets ran on 0.4 um tracks and spines with one via2 at each track end, so dm_main carried 4.4 mA against 0.62 mA a track and 0.27 mA a cut, and the VSS spine about 14 mA on 0.4 um of metal4. Tracks, drops and spines are now sized from the devices' currents, and the selects of the main and p3 groups are drawn heavy.

**A drop's via column taller than its track.** The gate drive's main pairs put 0.88 mA through one GN drop, which needs four via2 cuts, on a track sized for three. The script stops on such a drop. The track's height is now reserved for the largest drop of its row, estimated from each device's drop spacing.

**Spines past the row edge.** The wider spines took about 10 um more than the free room at the left edge. The light spines now stand 0.8 um apart instead of 0.9, and the rows and the cluster's middle moved 10 um to the right (LEFT 130, MIDDLE 240).

**Tracks at exactly their limit.** A track sized to exactly its current (the p3 group nodes, 1.40 mA on 0.9 um) printed OVER by rounding. Widths and cut counts now keep 2 % to spare.

**A return-loss run that did not finish.** We tried two refinements on top of the sized wiring: the narrow tracks of each channel nearest the row, and plain wiring on the PMOS sources, whose 63 fingers spread 3.15 mA over 27 drops a terminal. With both, the driver_rl run at ff_cold with 1.2 nH stopped after amp 3, data low, and had not finished after signoff's 5 minutes in two sign-off runs, while the first drawing of the sized wiring had run all eight. The return loss at ss_hot with 0.4 nH also fell, to 6.57 dB (`rl_4g_db`) and 11.78 dB (`rl_2g_db`), with the same 239.3 fF on each pad. Both refinements were taken back, and the cause of the stalled run was not found.

## Return loss and overshoot

Two command benches hold the driver to the return-loss rows and to the overshoot row of the specification. Both read tx_driver from `$SIGNOFF_NETLIST` and probe nothing inside it, so the extracted driver can replace the schematic once it is drawn. The figures of the two bench descriptions below come from `signoff sim` runs on the schematics, made before the layout existed, unless they are called scratch runs. The attempt records say which runs their own figures come from.

### Return-loss bench

`python3 -m tellen.driver_rl` runs `benches/driver_rl/return_loss.sp`, which holds tx_driver and nothing else of the project, so the same bench serves the kind-analog configuration `signoff/tx_driver.toml`. The bias pins are fed by bench current sources at the ICAL and ITAIL that bias_dac gives at the corner's calibrated code. The code pins are tied by `spice/codes.sp` (1 ohm to VDDD or VSS a bit) to post 0, idle 0 and the corner's rtrim. MP, MN, PP and PN come from sources at the pre-driver's levels behind 75 ohm, the pre-driver's load resistors. We sweep four amp codes (0, 3, 6 and 7) and at each of them three states: data high (MP above MN), data low, and all four inputs at the level where MP and MN cross during a data edge. The control script sets each amp code by altering the tie resistors of `codes.sp`, so the code reaches tx_driver's pins as a real level, and it reads the code back from the ties after each sweep. The bench fails unless every code and state ran in order with its ties holding that code.

Each pad carries 200 fF of pad and ESD capacitance as an explicit capacitor, the channel model's `PAD_CAPACITANCE`, so that the value is exactly the channel's. The follower's isolated p-well sits on the pad, since its body is tied to the source, and its junction to the deep n-well on VDDDRV is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`. Its area and perimeter are the deck parameters `pwell_area` (600 um2) and `pwell_perimeter` (110 um) until the layout gives them. In a scratch ac run at tt this junction is 196 fF at 1 V of reverse bias. A bond wire of `lbond` (from `SIGNOFF_LBOND`, 0.4 or 1.2 nH) joins each pad to the port. The port is two 50 ohm arms from a 1 V differential source that meet at a tap on 100 pF, as the far-end termination does, so the pads keep their DC load and the followers their current. Each state's operating point is found by source stepping (`option gminsteps=0`). The crossing state, where both switch pairs balance, fails the direct Newton iteration at every corner (at ss_cold at three of the four amp codes), and at tt and ff_cold most data states fail it too. Source stepping needs about 470 and 330 Newton iterations for the crossing state at amp 0 and amp 7 (ss_hot), where gmin stepping needs 1320 and 1760.

The bench takes Zd = Vd / Id at the port, where Id is the differential-mode current (ip - in) / 2, and RL = -20 log10 |(Zd - 100) / (Zd + 100)|. The ac sweep runs from 0.1 to 4 GHz in 100 MHz steps, and 2 GHz belongs to both bands. `rl_2g_db` is the lowest value from 0.1 to 2 GHz over every amp code and state, and `rl_4g_db` the lowest from 2 to 4 GHz, so no code reads worse than the figure that the row judges. The bench also prints each code's worst value in both bands (`rl_2g_amp0_db` and so on), each state's worst over the codes, and the code (`rl_4g_worst_amp`) and frequency of each band's worst. Every worst value has lain at the top of its band, where the return loss falls with frequency, so a finer sweep reads the same figures. The 20 MHz sweeps of the CI run of a448b49, cut to every fifth and every tenth point, gave every `_db` figure of all eight runs exactly, and with 10 MHz steps an earlier run at tt with 1.2 nH gave the same figures to the digits printed.

In `signoff sim signoff/tx_driver.toml driver_rl --corner tt,ss_hot --samples 0` at commit 0788ea6 (the extracted driver alone) every band's worst value lies at amp 7 and at the top of the band. The lower codes read up to 2.0 dB better at 2 GHz and 1.0 dB better at 4 GHz.

| Worst over the three states, dB | amp 0 | amp 3 | amp 6 | amp 7 |
|---|---|---|---|---|
| tt, 0.4 nH, 0.1 to 2 GHz | 11.61 | 11.29 | 10.98 | 10.77 |
| tt, 1.2 nH, 0.1 to 2 GHz | 14.81 | 14.11 | 13.55 | 13.17 |
| tt, 0.4 nH, 2 to 4 GHz | 5.93 | 5.92 | 5.87 | 5.74 |
| tt, 1.2 nH, 2 to 4 GHz | 6.57 | 6.44 | 6.30 | 5.98 |
| ss_hot, 0.4 nH, 0.1 to 2 GHz | 11.21 | 10.98 | 10.66 | 10.11 |
| ss_hot, 1.2 nH, 0.1 to 2 GHz | 14.41 | 13.89 | 13.27 | 12.40 |
| ss_hot, 0.4 nH, 2 to 4 GHz | 5.45 | 5.45 | 5.36 | 4.80 |
| ss_hot, 1.2 nH, 2 to 4 GHz | 6.11 | 6.01 | 5.81 | 5.10 |

| Corner inputs | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim, cal (driver bench in CI) | 31, 81 | 5, 160 | 5, 88 | 56, 26 |
| ICAL, uA | 52.39 | 81.30 | 51.59 | 35.72 |
| ITAIL, uA | 99.38 | 81.98 | 86.98 | 120.64 |
| pre-driver high, low and crossing level, V | 1.296, 0.920, 1.200 | 1.227, 0.872, 1.134 | 1.217, 0.842, 1.139 | 1.366, 0.975, 1.269 |

These come from a scratch deck run with `scripts/blocksim.sh` at each corner. It holds bias_ref, bias_dac at the calibrated code with tx_driver as its load, and both pre-drivers behind cmos2cml. ICAL, ITAIL and the static levels are from its operating point, and the crossing level from a data step in a 2.5 ns transient. ITAIL is the lane's value and not a fixed 100 uA, because bias_dac makes it from bias_ref's output, which moves with the corner. The table sits in `tellen/driver_rl.py`.

| Return loss, dB | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.1 to 2 GHz, 1.2 nH, data high or low | 11.20 | 10.60 | 10.96 | 11.21 |
| 0.1 to 2 GHz, 1.2 nH, crossing | 10.33 | 9.00 | 10.35 | 10.21 |
| 0.1 to 2 GHz, 0.4 nH, data high or low | 9.35 | 8.93 | 9.12 | 9.45 |
| 0.1 to 2 GHz, 0.4 nH, crossing | 8.99 | 7.73 | 8.92 | 9.37 |
| 2 to 4 GHz, 1.2 nH, data high or low | 5.14 | 4.46 | 4.69 | 5.42 |
| 2 to 4 GHz, 1.2 nH, crossing | 4.60 | 3.42 | 4.45 | 5.19 |
| 2 to 4 GHz, 0.4 nH, data high or low | 4.93 | 4.31 | 4.48 | 5.30 |
| 2 to 4 GHz, 0.4 nH, crossing | 4.64 | 3.44 | 4.44 | 5.51 |
| `rl_2g_db` at 0.4 and 1.2 nH (at least 10) | 8.99, 10.33 | 7.73, 9.00 | 8.92, 10.35 | 9.37, 10.21 |
| `rl_4g_db` at 0.4 and 1.2 nH (at least 6) | 4.64, 4.60 | 3.44, 3.42 | 4.44, 4.45 | 5.30, 5.19 |

Every worst value lies at the top of its band (2 or 4 GHz), and data high and data low read the same to the digits shown. The 2 GHz row is met with 1.2 nH at tt, ss_cold and ff_cold only, and the 4 GHz row is missed everywhere. `signoff sim signoff/tx_driver.toml driver_rl --corner tt --samples 0` ran both bond wires through the kind-analog configuration and gave the same figures as the tt column. A whole `signoff run signoff/tx_driver.toml` judged its one row at the four corners and both wires (3.42 to 5.30 dB against 6) and noted DRC, LVS and extraction as not applicable until the layout exists.

The cause is the capacitance at the pad node. Taking the two bond wires out of Zd at tt with 1.2 nH leaves about 50 ohm in parallel with 1.25 pF a side in the data states and 1.43 pF at the crossing, where both switch pairs conduct and the slice tail nodes show through them. Of the 1.25 pF, 0.2 pF is the pad and 0.2 pF the p-well junction, and 0.86 pF is the driver's own devices (scratch runs of the deck at tt, 1.2 nH, with the pad capacitor and the junction each left out). With neither, the data states read 16.0 and 8.7 dB and the crossing 13.8 and 7.2 dB. The design review checked return loss with about 0.6 pF at the pad. The drain junctions on each pad in a scratch operating point at tt (data high) are listed below. Gate overlap and the follower's gate-source capacitance make up the rest.

| Drain junction on OUTP, tt | fF |
|---|---|
| sinks, 64 units of 6/1 | 171 |
| switches of the main and post slices (MW and MX) | 147 |
| bypass pairs (MY) | 89 |
| PMOS source cascode (200/0.15) | 48 |
| follower drain to its p-well | 17 |

The schematic gives every unit its own unshared drain. A layout that shares drains between fingers cuts these junctions, and the sinks are the largest group. That is what the layout can still move, and the return loss of the drawn driver will tell. The crossing state also sees the slice tail nodes, so their capacitance counts there.

### Overshoot bench

`python3 -m tellen.driver_step` runs `benches/driver_step/step.sp`, the lane's output stage with the data made at the bench. A PWL source with 30 ps edges drives a kit buffer (sky130_fd_sc_hd__buf_2) and cmos2cml for each tap, the post stream one UI (250 ps) later, into `tx_output` (both pre-drivers with the post inputs crossed, bias_dac and tx_driver). bias_ref feeds every block as in the driver bench. The codes are amp 0, post 0, idle 0 and the corner's rtrim and cal. The pads see 200 fF, the 1.2 nH bond wire and the far end straight away, 50 ohm and 250 fF a side to a tap on 100 pF, with no line in between. The operating point is the long run of zeros, the data step is at 0.5 ns and the run ends at 4 ns.

The bench reads the far-end differential voltage. The settled level is its mean over the last 0.3 ns, which must span less than 1 % of the step. The peak is looked for between the step and that window, so a trace that only creeps up to its level has none. `overshoot_pct` is 100 (peak - settled) / settled, which is twice the overshoot as a share of the whole step from -settled to +settled. `step_rise_ps` is the 10 to 90 % time of that step.

The p-well junction of the return-loss deck is left out here, because the transient does badly with the kit's diode under KLU. In scratch runs at tt the step took 78 CPU s with the junction and 8 without. In scratch copies that drive tx_driver alone from bench sources, it took 48 s with the junction and KLU, 18 s with the junction and the default solver, and 6 s without the junction. In the scratch run at tt with the junction, the overshoot read 11.8 % against 14.4 % without it.

| driver_step | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `overshoot_pct` (at most 10, stretch) | 14.37 | 20.95 | 22.16 | 9.09 |
| settled far-end level, mV | 87.17 | 72.36 | 75.61 | 103.49 |
| peak, mV | 99.69 | 87.52 | 92.37 | 112.90 |
| `step_rise_ps` | 82.1 | 98.2 | 73.9 | 70.1 |

The stretch row is met at ff_cold only. The overshoot starts in the gate drive. In scratch copies of the deck that saved more nodes, the follower gates (GP less GN) overshoot by 14.4 % of their settled value at tt and 22.2 % at ss_hot, as the pads do, while the main pre-driver's output overshoots by 0.1 %. At amp 7 the same tt deck gives 4.4 % (15 mV) against 14.4 % (12.5 mV) at amp 0, so the overshoot is about a fixed charge per edge, which weighs four times as much against the quarter swing of amp 0. The slice tail nodes dip and recover at every crossing of MP and MN (see Pad common mode), which fits such a charge, but that link was not proven. A passive model of the pad (a 50 ohm source with an 80 ps ramp, 0.4 to 1.25 pF, the bond wire and the far end, in Python) overshoots by at most 2.3 %, so the package alone does not explain it.

### CPU time

| Bench | Runs | ngspice CPU s a run | Bench CPU s a run |
|---|---|---|---|
| driver_rl, one corner and bond wire, four amp codes | 8 in tellen.toml, 8 in tx_driver.toml, 8 under the planted fault | 8.9 to 22.9 | 10.1 to 24.2 |
| driver_step, one corner | 4 | 9.1 to 14.8 | 10.1 to 15.7 |

The driver_rl row is from `signoff sim signoff/tx_driver.toml driver_rl --corner ss_hot --samples 0` and `signoff sim signoff/tellen.toml driver_rl` at tt, ss_hot, ss_cold and ff_cold (`--samples 0`) at commit be93f8a, with other simulations sharing the eight cores. The same bench before that commit took 38 to 40 s at ss_hot on the same machine, and 39 to 69 s in the CI run of a448b49. A return-loss run is twelve operating points and twelve ac sweeps of 40 points. Most of its time goes to the operating points that fail the direct Newton iteration: 4 of the 12 at ss_hot, 3 at ss_cold, 9 at ff_cold and all 12 at tt. The driver_step row covers two rounds of its runs on the schematic, with the same figures in both. The step run is a 4 ns transient with a 5 ps step limit, well inside its budget.

Two changes cut driver_rl's CPU time, and both were checked against the bench before them. The CPU times of the "before" runs at tt, ff_cold and ss_cold come from the loaded CI run and are not a like-for-like comparison.

| Run, `--samples 0` | rl_2g_db before, after | rl_4g_db before, after | largest change of any `_db` figure | CPU s before, after |
|---|---|---|---|---|
| tx_driver.toml, ss_hot, 0.4 nH | 12.1034, 12.1035 | 6.6639, 6.6640 | +0.0008 dB (`rl_4g_amp7_db`) | 40.4, 10.6 |
| tx_driver.toml, ss_hot, 1.2 nH | 15.3866, 15.3868 | 7.3937, 7.3938 | -0.0005 dB (`rl_4g_amp7_db`) | 38.3, 10.1 |
| tellen.toml, tt, 0.4 nH | 12.4439, 12.4434 | 7.2885, 7.2885 | +0.0009 dB (`rl_4g_cross_db`) | 40.2, 23.6 |
| tellen.toml, tt, 1.2 nH | 15.3263, 15.3249 | 7.8676, 7.8678 | -0.0020 dB (`rl_2g_amp0_db`) | 45.7, 22.0 |
| tellen.toml, ff_cold, 0.4 nH | 11.7394, 11.7392 | 7.3883, 7.3883 | +0.0018 dB (`rl_4g_cross_db`) | 66.3, 16.5 |
| tellen.toml, ff_cold, 1.2 nH | 12.9218, 12.9233 | 7.3778, 7.3793 | +0.0047 dB (`rl_2g_amp3_db`) | 68.8, 23.1 |
| tellen.toml, ss_cold, 0.4 nH | 12.5757, 12.5758 | 7.0814, 7.0815 | +0.0019 dB (`rl_2g_cross_db`) | 45.3, 23.6 |
| tellen.toml, ss_cold, 1.2 nH | 15.7196, 15.7223 | 7.7620, 7.7638 | +0.0117 dB (`rl_4g_amp6_db`) | 44.4, 24.2 |

The ss_hot "before" runs are the bench at commit 521b1d4 on the same machine, and the tt, ff_cold and ss_cold "before" runs are the CI run of a448b49, whose tx_driver netlist is the one of 521b1d4 (its ss_hot runs gave the same figures to the digits printed). The largest change is 0.0117 dB (ss_cold, 1.2 nH, amp 6 from 2 to 4 GHz), and the largest change of a row's figure 0.0027 dB. With gmin stepping, the crossing state took 1320 and 1760 Newton iterations at amp 0 and amp 7 (scratch copy of the rendered deck at ss_hot, 0.4 nH), against 470 and 330 by source stepping and 45 for a data state that converges directly. A transient operating point (`optran 0 0 0 100n 10u 0`) took 490 and 1370 and moved the swept return loss by up to 0.07 dB, so it was not taken. The sweep of 40 points in place of 196 gives the same band figures, because the ac analysis solves each frequency on its own and the worst values lie at 2 and 4 GHz, which both grids hold.

### Failures found

**driver_rl over its CPU budget.** In the CI run of a448b49 a run took 39 to 69 CPU s against 30. Gmin stepping for the operating points that fail the direct Newton iteration took most of it, the crossing states above all, and the sweeps of 196 points most of the rest. The operating points now come by source stepping and the sweep has 40 points (see "CPU time"), and a run takes 10 to 25 s on the loaded machine. The planted fault `tests/faults/sink_unit_not_resized.patch` still fails `return_loss_4g`: applied to a copy of commit be93f8a and built with `make netlist gds`, `signoff sim signoff/tellen.toml driver_rl --corner ss_hot --samples 0` read 5.61 dB with 0.4 nH and 5.88 dB with 1.2 nH against 6.

**Return loss below both rows.** The pad node carries 1.25 to 1.43 pF a side against the 0.6 pF that the design review assumed, so `rl_4g_db` reads 3.42 to 5.30 dB against 6, and `rl_2g_db` 7.73 to 10.35 dB against 10. The driver's own 0.86 pF is the part to cut. Three attempts on the schematic (see "Attempts on the return-loss rows") cut the devices' own capacitance on a pad at tt from 0.76 to 1.03 pF to 0.49 to 0.61 pF (sums from operating points, data high to data low) and leave only `rl_4g_db` at ss_hot with 0.4 nH missed on the schematic. On the drawn driver both rows were missed at 2 to 4 GHz until the fifth attempt, which meets them at every corner with about 1 to 2 dB to spare.

**Output resistance 3.7 ohm low with an NMOS pass switch on VBY.** With an NMOS from VDDD passing VBP (1.25 V) to VBY, the pass device had almost no overdrive, so VBY floated in small signal at every code below amp 7 and the bypass gates moved with the pads. The extracted driver read 45.13 to 51.61 ohm at tt and 41.99 to 52.63 ohm at ff_cold, and the bench's ac check was 1.12 and 1.16 ohm off its grid. A PMOS pass switch with its n-well on VDDA holds VBY, and the same runs then read 48.94 to 51.61 and 45.53 to 52.63 ohm with the check within 0.08 ohm. A scratch probe of the pad impedance at 10 MHz (return-loss deck on the schematic, ss_hot, amp 3) read the same with the PMOS as with VBY tied straight to VBP.

**Overshoot at minimum amplitude.** 14.4 to 22.2 % at tt and the slow corners against the 10 % stretch row, from the gate drive (above). Not mended here.

**The step run stopped with timestep too small.** With `reltol=1e-4` and the p-well diode, the first step deck stopped at 3.3 ns with "timestep too small" on PADP. The deck now runs at the default tolerance and without the diode, as described above.

### Attempts on the return-loss rows

Three attempts were made on the schematic of tx_driver to take capacitance off the pad nodes. Each was built on the one before and each is kept, so the schematic now holds all three. Every bench figure in this subsection comes from `signoff sim` runs of this session on the schematics, with the drawn driver's extracted netlist left out of the configuration for these runs. The capacitance and amp 0 figures come from scratch operating points of the rendered return-loss deck, as said where they appear. The return-loss runs are `driver_rl --corner tt,ss_hot --at lbond=0.4n,1.2n --samples 0`, and the driver runs are `driver --corner tt,ss_hot --samples 0` (the nominal run, which calibrates and then measures). The "before" column is the same commands on the schematic as it stood. ss_cold and ff_cold were run before and after the third attempt only. The 8-sample mismatch run of the driver bench was not made for any attempt, so the output-resistance figures below are without mismatch. Attempts 4 and 5 were made on the drawn driver, and their records name their own runs.

#### Where the capacitance sits

Each device's own capacitance at OUTP was read from an operating point of a scratch copy of the rendered return-loss deck (tt, 1.2 nH). It is the drain (or source) junction, the gate overlap and the intrinsic self capacitance (cdd or css) of every device with a terminal on OUTP, summed by group. OUTN reads the same with the data states swapped.

| fF on OUTP, tt | data high (OUTP high) | data low (OUTP low) | crossing |
|---|---|---|---|
| sinks | 265 | 287 | 275 |
| switch pairs (MW and MX) | 227 | 248 | 242 |
| bypass pairs (MY) | 139 | 366 | 292 |
| follower | 76 | 74 | 75 |
| PMOS cascode | 57 | 50 | 53 |
| sum | 764 | 1025 | 936 |

The low pad carries 0.26 pF more than the high pad, and the bypass pairs are the reason. At amp 7 every unit is on the switch pair, so the bypass pair carries no current and its common node floats to the low pad. The bypass device on the low pad then sits at Vds of about 0 with its gate on VBP and its channel formed, and most of its gate area shows on the pad (136 fF of intrinsic capacitance for the 25 main slices alone). At any lower amp code both bypass devices carry current in saturation and this part goes away, but return loss is judged at amp 7, the calibration state.

#### Attempt 1: sink units of 3/0.5

The sinks XMSKP and XMSKN (64 units each) and their diode XMSD (2 units) went from 6/1 to 3/0.5 units. W/L and the ratio of 32 stay, so the current and Vdsat stay (0.162 V at tt and 0.245 V at ss_hot, against 0.166 and 0.246), while the drain junction and the overlap on the pad halve (sinks 133 fF at data high). The sink's output conductance rises from 99 to 136 uS at the high pad and from 125 to 181 uS at the low pad.

The cost is matching, and the mismatch run was not made. From the kit's threshold mismatch (3.356 mV um over the square root of the gate area), the diode's sigma goes from 0.97 to 1.94 mV and each side's sinks from 0.17 to 0.34 mV. The diode moves both sides together, and with gm/Id of about 10 per volt at tt its share goes from 1.0 % to 1.9 % of the sink current at 1 sigma. Since ICAL carries about 83 % of the follower current and the output resistance goes about as I_F^-0.43 (see "Mismatch of the bridge"), that is about 0.36 ohm of output resistance at 1 sigma against 0.18 ohm before. Added in quadrature to the 0.74 to 1.00 ohm that the samples of the third attempt on the output-resistance rows spread by, it adds 0.04 to 0.06 ohm at 1 sigma, or up to 0.2 ohm to mean plus 3 sigma.

#### Attempt 2: bypass units of 2.5/0.5

The bypass pairs XMYP and XMYN went from W = 5 to 2.5 at L = 0.5, and their 1/5 copies in the gate drive with them (12.5 um in 3 fingers for the main copy, 0.5, 1, 2 and 4 um for the post copies). The gate area on the pad halves. At amp 7 the bench's margins do not see the bypass, so its headroom was read from operating points of the return-loss deck with amp set to 0 (scratch copies, main slices). There the bypass carries 21 of each slice's 28 units, and its Vdsat rises from 0.23 to 0.31 V at ss_hot. The bypass devices keep their margin (79 to 105 mV at the low pad at ss_hot), but the tail units that feed the bypass lose 100 mV (247 to 147 mV at ss_hot, 301 to 206 mV at tt), and they lose 2.9 % of their current to it at ss_hot (2.5 % at tt).

#### Attempt 3: switch units of 4/0.15

The switch pairs XMWP, XMWN, XMXP and XMXN went from W = 6 to 4 at L = 0.15, and their 1/5 copies in the gate drive with them (20 um in 5 fingers for the main copy, 0.8, 1.6, 3.2 and 6.4 um for the post copies). The switch's margin at the low pad rises and the slice tail's falls. In an operating point of the return-loss deck at ss_hot (scratch copy, amp 7), the narrower switch needs 50 mV more Vgs, which lowers the tail node by as much, while its Vdsat rises by only 21 mV (0.163 to 0.184 V). The off switch of the main pair leaks 40 uA against 22 uA, and the tail units carry 1.5 % less at their lower drain. The slices then switch about 2 % less current, which lowers the pad swing by 1.5 % and the follower current by 2 %, and raises the output resistance by 0.4 to 0.6 ohm at tt.

#### Figures

| Return loss, dB (`rl_2g_db`, `rl_4g_db`) | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tt, 0.4 nH | 8.99, 4.64 | 9.87, 5.36 | 10.99, 6.34 | 12.52, 6.99 |
| tt, 1.2 nH | 10.33, 4.60 | 11.32, 5.34 | 12.67, 6.37 | 15.17, 7.44 |
| ss_hot, 0.4 nH | 7.73, 3.44 | 8.64, 4.05 | 10.12, 5.15 | 11.37, 5.66 |
| ss_hot, 1.2 nH | 9.00, 3.42 | 10.14, 4.10 | 12.12, 5.37 | 14.19, 6.21 |
| ss_cold, 0.4 nH | 8.92, 4.44 | | | 12.56, 6.76 |
| ss_cold, 1.2 nH | 10.35, 4.45 | | | 15.44, 7.35 |
| ff_cold, 0.4 nH | 9.37, 5.30 | | | 12.74, 7.86 |
| ff_cold, 1.2 nH | 10.21, 5.19 | | | 14.21, 7.76 |

The worst state is still the crossing, and every worst value still lies at 2 or 4 GHz. The driver's own capacitance on OUTP at tt fell from 764, 1025 and 936 fF (data high, data low, crossing) to 487, 612 and 573 fF.

| Driver bench, nominal, tt | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| cal, rtrim | 81, 31 | 81, 31 | 81, 31 | 81, 31 |
| lowest and highest output resistance, ohm | 49.04, 52.92 | 49.25, 53.12 | 49.67, 52.97 | 50.25, 53.34 |
| follower current at amp 7, pad high and low, mA | 2.04, 2.04 | 2.04, 2.03 | 2.03, 2.04 | 1.99, 1.99 |
| pad high and low at amp 7, V | 0.982, 0.630 | 0.982, 0.631 | 0.982, 0.630 | 0.983, 0.637 |
| margin of slice tail, mV | 272.7 | 272.8 | 272.7 | 225.6 |
| margin of switch at the low pad, mV | 125.8 | 126.3 | 126.1 | 154.6 |
| margin of sink, pad low and high, mV | 463.1, 814.7 | 467.0, 817.4 | 466.7, 817.7 | 473.4, 819.2 |
| margin of PMOS source, pad low and high, mV | 179.1, 138.6 | 179.1, 138.6 | 179.1, 138.6 | 178.4, 138.4 |
| margin of PMOS cascode, pad low and high, mV | 471.8, 159.1 | 471.4, 159.0 | 471.6, 158.8 | 465.6, 157.5 |
| de-emphasis range and largest step, dB | 6.885, 0.898 | 6.885, 0.898 | 6.899, 0.897 | 6.895, 0.894 |
| supply current variation, % | 0.93 | 0.94 | 1.16 | 0.93 |

| Driver bench, nominal, ss_hot | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| cal, rtrim | 160, 5 | 160, 5 | 160, 5 | 160, 5 |
| lowest and highest output resistance, ohm | 48.46, 54.84 | 48.67, 55.01 | 50.06, 54.59 | 50.61, 54.73 |
| follower current at amp 7, pad high and low, mA | 2.93, 2.78 | 2.92, 2.75 | 2.90, 2.77 | 2.86, 2.72 |
| pad high and low at amp 7, V | 0.833, 0.545 | 0.834, 0.547 | 0.836, 0.546 | 0.836, 0.553 |
| margin of slice tail, mV | 203.5 | 203.7 | 203.6 | 154.0 |
| margin of switch at the low pad, mV | 66.2 | 67.7 | 66.8 | 100.3 |
| margin of sink, pad low and high, mV | 296.6, 585.1 | 299.0, 586.3 | 298.0, 587.3 | 305.0, 588.1 |
| margin of PMOS source, pad low and high, mV | 143.8, 119.4 | 143.7, 119.3 | 143.8, 119.2 | 143.2, 119.1 |
| margin of PMOS cascode, pad low and high, mV | 473.3, 206.0 | 471.8, 205.0 | 472.8, 204.1 | 466.3, 203.4 |
| de-emphasis range and largest step, dB | 6.829, 0.890 | 6.832, 0.890 | 6.867, 0.893 | 6.857, 0.888 |
| supply current variation, % | 0.95 | 0.96 | 0.95 | 0.98 |

| Driver bench, nominal | ss_cold before | ss_cold after attempt 3 | ff_cold before | ff_cold after attempt 3 |
|---|---|---|---|---|
| cal, rtrim | 88, 5 | 88, 5 | 26, 56 | 26, 56 |
| lowest and highest output resistance, ohm | 49.19, 51.93 | 49.89, 52.57 | 45.91, 53.57 | 47.49, 54.45 |
| follower current at amp 7, pad high and low, mA | 1.93, 1.98 | 1.88, 1.91 | 1.52, 1.73 | 1.47, 1.67 |
| pad high and low at amp 7, V | 0.871, 0.566 | 0.873, 0.574 | 1.083, 0.663 | 1.086, 0.672 |
| margin of slice tail, mV | 188.2 | 146.1 | 358.3 | 302.3 |
| margin of switch at the low pad, mV | 180.0 | 209.6 | 112.9 | 136.9 |
| margin of sink, pad low and high, mV | 421.6, 726.0 | 431.8, 730.8 | 540.5, 960.8 | 552.8, 966.2 |
| margin of PMOS source, pad low and high, mV | 129.5, 104.0 | 128.9, 103.8 | 228.1, 162.5 | 226.8, 162.1 |
| margin of PMOS cascode, pad low and high, mV | 564.5, 282.8 | 557.8, 280.5 | 483.4, 132.2 | 476.2, 130.0 |
| de-emphasis range and largest step, dB | 6.887, 0.885 | 6.880, 0.883 | 6.898, 0.901 | 6.892, 0.900 |
| supply current variation, % | 1.28 | 1.32 | 0.71 | 1.14 |

The pad swing is twice pad high less pad low at amp 7: 703 mVppd before and 693 after at tt, 577 and 567 at ss_hot, 609 and 599 at ss_cold and 840 and 829 at ff_cold. The overshoot bench was run before and after attempt 3 only (`driver_step --corner tt,ss_hot`). `overshoot_pct` went from 14.37 to 13.66 % at tt and from 20.95 to 15.55 % at ss_hot, still above the 10 % stretch row, and `step_rise_ps` from 82.1 to 68.0 ps at tt and from 98.2 to 82.1 ps at ss_hot.

The table under "Figures at amp 7, post 0" reads a larger static swing at ss_hot (683 mVppd from driver_tb.sp), and the difference between the two benches was not traced. A driver run took 131 to 212 CPU s (bench total, other runs sharing the machine) and a return-loss run 2.5 to 4.4 ngspice CPU s.

#### Kept, and why

All three are kept. Together they lift `rl_4g_db` by 2.2 to 2.9 dB and `rl_2g_db` by 3.4 to 5.2 dB, and every return-loss figure run here now meets its row except `rl_4g_db` at ss_hot with 0.4 nH (5.66 dB against 6). The de-emphasis and supply rows stay met at every corner run, and every headroom margin stays above the 50 mV that the plan asks for, the least now being the switch at the low pad at ss_hot (100 mV) and the PMOS source at the high pad at ss_cold (104 mV). The slice tail fell to 154 mV at ss_hot and 146 mV at ss_cold. The narrower bypass also narrowed the output-resistance span at ss_hot from 6.38 to 4.53 ohm (4.12 after attempt 3), and after attempt 3 the span at ff_cold is 6.96 ohm against 7.67. The cause was not traced. At ff_cold the lowest figure rises by 1.58 ohm and the highest by 0.88 ohm, and both of those rows were already missed there.

What the output-resistance rows will read with mismatch is open. Before mismatch the highest figure rises by 0.42 ohm at tt over the three attempts (52.92 to 53.34), most of it from the lower switched current of attempt 3, and attempt 1 adds up to 0.2 ohm of mean plus 3 sigma. The tt row read 54.25 ohm against 55 in the last CI run, so the 8-sample driver run at tt must be made before the sizes go into the layout. If that row is missed, attempt 3 is the one to take back (its switches can return to 6 um), and attempts 1 and 2 alone give 6.34 and 6.37 dB at tt and 5.15 and 5.37 dB at ss_hot.

The drawn driver was redrawn with these sizes (see Layout). Several statements above describe the earlier sizes: the drain-junction table under "Return-loss bench", the 6 um slice switches under "Pre-driver", and the 6.4 pF on ICAL under "Start-up", which is about 1.6 pF with the 3/0.5 units (estimated from the gate area). The driver_tb.sp tables were run with the earlier sizes and were not run again.

#### Attempt 4: the pad devices beside the pad spines

The first drawing spread the pad devices over the rows with every spine at the far left. It had 567 and 575 fF of extracted metal on the pads (119 fF of it between them) and read 6.94 and 2.77 dB (`rl_2g_db`, `rl_4g_db`) at tt with 1.2 nH. Putting the pad devices at the left end of their rows, next to two 4 um metal4 pad spines, cut the metal to 399 and 356 fF and gave 7.89 and 3.13 dB with the earlier device sizes. With the sizes of attempts 1 to 3 the extracted driver read as below, 0.7 to 1.5 dB under the schematic at 4 GHz.

| Extracted, attempt 4 (`rl_2g_db`, `rl_4g_db`) | 0.4 nH | 1.2 nH |
|---|---|---|
| tt | 10.77, 5.74 | 13.17, 5.98 |
| ss_hot | 10.11, 4.80 | 12.40, 5.10 |
| ss_cold | 10.85, 5.55 | 13.46, 5.96 |
| ff_cold | 10.26, 5.90 | 11.98, 6.04 |

#### Attempt 5: bypass gates off at amp 7, 140 um cascodes and the pad cluster

This attempt changed the schematic and the layout together, on the extracted driver:

- VBY: the bypass gates leave VBP and go to VSS at amp 7 (see Slices and codes), which removes the idle bypass channel from the low pad.
- The PMOS cascodes XMPCP and XMPCN went from 200 to 140 um at L = 0.15, and their reference XMPCD from 6.35 to 4.44 um, which keeps the reference branch at the cascodes' current density. 100 um would break the 50 mV headroom rule at ff_cold.
- The floor plan and wiring described under Layout: one pad cluster, metal4 pad buses and spines in its middle, pad devices wired for their currents, and metal1 on half of each stripe of the pairs, sinks and cascodes.

The extracted metal on each pad moved as follows while the layout was built (sums of every capacitor on the pad in the project's extraction):

| Step | OUTP, OUTN, fF |
|---|---|
| attempt 4 | 395, 355 |
| cluster, pad spines at the cluster's two ends, 3-cut drops | 240, 274 |
| straps and via columns for the pad currents, first pass | 274, 308 |
| both spines in the middle of the cluster | 273, 274 |
| metal1 on half of each stripe (pairs, sinks, cascodes) | 213, 214 |
| every drop within its via limits (wider slots, 4 um fingers on p3 and p2, 7 um on the cascodes) | 244, 243 |
| buses sized for each row's current | 237.5, 237.3 |

The straps and via columns that electromigration asks for cost about 30 fF a pad, and the half-metal stripes saved about 60. On the schematic alone, VBY and the 140 um cascodes lifted `rl_4g_db` with 0.4 nH from 5.66 to 6.96 dB at ss_hot and from 7.86 to 8.45 dB at ff_cold (`driver_rl --schematic`, NMOS pass switch then, which does not change the amp 7 state).

| Return loss, extracted (`rl_2g_db`, `rl_4g_db`) | 0.4 nH | 1.2 nH |
|---|---|---|
| tt | 12.62, 7.41 | 15.55, 7.96 |
| ss_hot | 12.55, 6.97 | 16.22, 7.72 |
| ss_cold | 12.75, 7.17 | 15.96, 7.86 |
| ff_cold | 11.90, 7.50 | 13.05, 7.44 |

These are from `signoff run signoff/tx_driver.toml`, which judged both rows at the four corners and both bond wires. Both rows are met everywhere, and the goal of this attempt (6.5 dB from 2 to 4 GHz, 11 dB from 0.1 to 2 GHz) as well: the least values are 6.97 dB at ss_hot and 11.90 dB at ff_cold, both with 0.4 nH. The crossing state is still the worst one at ss_hot.

Return loss is judged at amp 7, the calibration state. Scratch copies of the rendered return-loss deck with 0.4 nH, run with ngspice on the extracted driver with only the amp code changed, read:

| `rl_2g_db`, `rl_4g_db`, 0.4 nH | amp 0 | amp 3 | amp 6 | amp 7 |
|---|---|---|---|---|
| tt | 13.42, 7.47 | 13.00, 7.43 | 12.60, 7.34 | 12.62, 7.41 |
| ss_hot | 12.97, 6.88 | 12.69, 6.86 | 12.27, 6.71 | 12.55, 6.97 |

The lower codes are not all at least as good as amp 7. At ss_hot amp 6 loses 0.26 dB at 4 GHz and 0.28 dB at 2 GHz, and amps 0 and 3 lose about 0.1 dB at 4 GHz. At amp 6 the bypass pairs carry only the 3-unit share, so their common node sits high and the device on the low pad is close to triode, which is the idle channel of before in a smaller form. Every code still meets both rows and this attempt's goal.

Headroom was checked on the schematic, since the driver bench prints its margins only there (`signoff sim signoff/tellen.toml driver --corner ss_hot,ff_cold --samples 0 --schematic`, 140 um cascodes). The "before" columns are attempt 3's figures above.

| Margin (Vds - Vdsat), mV | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|
| PMOS source, pad low and high | 143.2, 119.1 | 90.5, 66.0 | 226.8, 162.1 | 172.4, 108.0 |
| PMOS cascode, pad low and high | 466.3, 203.4 | 469.4, 205.5 | 476.2, 130.0 | 481.0, 135.1 |
| switch at the low pad | 100.3 | 99.7 | 136.9 | 136.7 |
| slice tail | 154.0 | 153.9 | 302.3 | 302.3 |
| sink, pad low and high | 305.0, 588.1 | 304.4, 588.5 | 552.8, 966.2 | 552.5, 966.0 |

The narrower cascode needs about 53 mV more Vsg, and since PCAS is set by its own diode (MCD), that comes out of the PMOS source's Vsd. Every margin stays above the plan's 50 mV, the least being the PMOS source at the high pad at ss_hot (66 mV). At tt the same margin is 86 mV (138 mV before), from the schematic run under Layout, Extracted against the schematic.

The driver bench ran on the new extracted driver at tt and ff_cold (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` and the same at ff_cold, no mismatch). The tt "before" column is attempt 4's extracted driver (Layout, Extracted against the schematic, before this attempt), and the ff_cold one the design review's CI run of 3c3ba75.

| Driver bench, nominal, extracted | tt before | tt | ff_cold before | ff_cold |
|---|---|---|---|---|
| rtrim, cal | 31, 81 | 31, 81 | 56, 26 | 56, 26 |
| lowest and highest output resistance, ohm | 48.83, 51.83 | 48.94, 51.61 | 45.12, 52.90 | 45.53, 52.63 |
| output resistance at amp 7, pad high and low, ohm | | 51.61, 48.98 | 52.90, 45.12 | 52.63, 45.53 |
| de-emphasis range and largest step, dB | 6.893 | 6.901, 0.894 | | 6.868, 0.892 |
| supply current variation, % | | 0.95 | | 1.08 |
| ac check, grid less ac, ohm | | -0.049 | | -0.077 |
| bench CPU s | 232 | 465 | | 514 |

The output-resistance span narrowed by 0.3 ohm at tt and 0.7 ohm at ff_cold, and both extremes are still the amp 7 states. The de-emphasis and supply rows stay met. The CPU times were taken with other runs on the machine.

The overshoot bench (`signoff sim signoff/tellen.toml driver_step --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, extracted driver) before and after this attempt:

| driver_step | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `overshoot_pct` before, after | 4.36, 3.51 | 12.97, 12.11 | 12.79, 11.64 | 0, 0 |
| `step_rise_ps` before, after | 121.7, 119.2 | 137.3, 134.8 | 109.0, 106.1 | 112.4, 110.0 |

The lighter pads took about 1 % off the overshoot and 2 to 3 ps off the rise. The stretch row (10 %) is still missed at ss_hot and ss_cold, since the overshoot comes from the gate drive.

#### Kept, and why, for attempt 5

All of it is kept. The return-loss rows are met with about 1 to 2 dB to spare, the electromigration figures of every pad device and pad wire are inside the kit's derated limits, and DRC, LVS and the layout fault pass. The cost is the narrower cascode's headroom (the PMOS source at the high pad at ss_hot keeps 66 mV) and the few ohms of local-interconnect resistance in the half-metal stripes, which the capacitance-only extraction does not simulate.

#### Attempt 6: one gate bar on the bias-gated pad devices

On top of the wiring sized for the group and supply currents (239.3 fF a pad), we left out the gate bar at the drain end, next to the pad's metal1, on the pad devices whose gates are bias nodes. On the sinks (ICAL), the bypass pairs (VBY) and the PMOS cascodes (PCAS) this gave 237.0 fF a pad, but LVS split the cascodes. Their 0.15 um fingers have gate contacts at alternate ends, so half the fingers lost their gate, and the bar's via pads left metal1 islands under the minimum area (60 met1.6 errors). On the sinks and bypass pairs alone (0.5 um fingers, contacted at both ends) DRC and LVS were clean and the pads carried 238.4 fF, but the return loss fell further: `rl_4g_db` at ss_hot with 0.4 nH 6.58 dB against 6.66 with both bars (the first drawing of the sized wiring), at tt 7.17 against 7.29, and `rl_2g_db` at ss_hot 11.80 (`signoff sim signoff/tx_driver.toml driver_rl --corner ss_hot,tt --samples 0`). The pad's coupling to ICAL fell by 0.7 fF and to VSS rose by 0.8 fF. We did not find why the return loss fell, and both bars stay.

#### What is left

The pad metal is 239 fF a pad against the 120 fF that the design review set. Most of it is the pad devices' own stripes, straps and gate bars, to VSS (53 fF), VDDDRV (41 fF), the cascode's source node, the main group's data and bypass nodes and the gates. Candidates not tried: half metal on the followers (it adds source resistance to the output resistance and breaks the copy of zcal's replica), one gate bar on the data switches (their gates are fast nodes behind 75 ohm), and a tighter cluster row for the pairs, whose OUTP half is 95 um long.
