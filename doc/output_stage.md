# Output stage

The lane's output is a differential super-buffer after the one described in "5 Gb/s Laser-Driver GaAs IC" (section "Output driver"). Each pad is the source of a follower, so the output resistance is the follower's 1/gm, and the data only moves currents that are switched into the pads. Three cells make it up: `tx_driver` (followers, slices, gate drive, sources and sinks), `predrv` (one for the main tap and one, with crossed inputs, for the post tap) and `zcal` (the replica bridge that sets the follower current against a trimmed resistor). tx_driver is drawn in Magic, and every bench simulates its extracted netlist (see Layout).

A figure in this note names the command and the commit of the run that made it. The block decks are `benches/blocks/driver_tb.sp`, `driver_cm_tb.sp` (pad common mode under PRBS7), `powerup_tb.sp` (start from rest) and `zcal_tb.sp`, run as `scripts/blocksim.sh DECK CORNER`. The sign-off benches are run as `signoff sim signoff/tellen.toml BENCH --corner CORNER`, with `--schematic` where the schematic driver was simulated.

## How the super-buffer works here

Each pad node (OUTP, OUTN) has four things on it:

- a follower from VDDDRV, nfet_01v8_lvt, 24 fingers of 3 um at L = 0.2, in its own p-well in deep n-well with the body on the source, so there is no gmb and the follower current does not depend on the pad level through the body;
- a cascoded PMOS source, 63 units of 50 uA (3.15 mA nominal), mirrored from ITAIL;
- the drains of the slice switch pairs;
- an NMOS sink of 32 times the current into ICAL (64 units of 3/0.5 against a diode of 2).

At a pad, the follower carries I_F = I_sink + I_slices - I_PMOS + I_load. With I_T = 7 mA switched fully to one side at amp 7, the low pad takes 7 mA from the slices and 3.5 mA from the line, and the high pad takes nothing from the slices and gives 3.5 mA to the line. Both followers then carry 32 ICAL + 3.5 mA - I_PMOS, about 32 ICAL + 0.35 mA with ITAIL at 100 uA, as long as each follower's gate moves exactly as far as its pad. The gate drive makes that true: a 1/5 copy of the slices, driven by the same pre-drivers and codes, switches its current into res_high_po loads of 265 ohm at 25 C, which gives a gate swing equal to the pad swing into a matched line.

The follower size is set by the current range. A 96 um follower reached 50 ohm at 1.5 mA at tt, below the 2 to 3 mA that moderate inversion and the headroom budget call for. At 72 um the driver bench calibrates the followers to 2.0 mA at tt and 2.7 to 2.9 mA at ss_hot (`signoff sim signoff/tellen.toml driver --corner tt,ss_hot --samples 0` on the schematic driver, commit f72d505). A smaller follower needs more overdrive at ss_hot than the headroom allows, because gm per width saturates at short L.

## Slices and codes

There are 40 slices of 175 uA. The main tap has 25 of them, and the post groups have 1, 2, 4 and 8, each of which takes the post pre-driver (PP, PN) when its post bit is 1 and the main pre-driver otherwise. To keep the lane fast, each group is one set of devices with m equal to its size.

Each slice's tail is split into 7, 3, 6 and 12 units of 6.25 uA (W = 6, L = 0.5 each). The 7 units always feed the switch pair, and amp[0], amp[1] and amp[2] move the 3, 6 and 12 units from the bypass pair to the switch pair, so the switched share runs from 7/28 = 25 % to 28/28 in equal steps of 3/28. Each slice steers its units through a switch pair (W = 4, L = 0.15 per side). A bypass pair (W = 2.5, L = 0.5, gate VBY) splits its current equally between the two pads, so the pad common mode and the follower current stay put across amp codes and in idle. idle = 1 puts every unit on the bypass. Select switches (W = 0.5 per unit, L = 0.15) steer each unit, and kit standard cells on VDDD decode the codes.

At amp 7 with idle low every unit is on the switch pairs, and the bypass pairs would carry nothing. Their gates are then pulled to VSS, because an idle bypass device with its gate on VBP keeps its channel on the low pad (about 100 fF a pad in the crossing state). VBY is a net of its own for every bypass gate, the gate-drive copies included. A PMOS pass switch MBYS (4/0.15, n-well on VDDA) joins it to VBP whenever any unit is on the bypass, and an NMOS pull-down MBYD (0.42/0.5) holds it at VSS at amp 7. Two and2_1 cells decode en3, en6 and en12 into all_on, which drives both gates. The pass switch is a PMOS because VBP sits near 1.25 V. With 1.25 V of Vsg it keeps VBY an ac ground, while an NMOS from VDDD would be left in weak inversion (see Failures met and their fixes). MBYD is small and long, so that its leakage stays far below what MBYS supplies. XMPBC keeps its gate on VBP.

When the code leaves amp 7, the bypass gates (about 120 um2 of gate, roughly 1.1 pF with overlap) are charged from VBP, which holds 0.8 pF in CBP and little else. Charge sharing pulls VBP down by about 1.25 V x 1.1 / 1.9, some 0.7 V. RBP (about 5.6 kohm) then recharges both through MBYS with a time constant near 11 ns, so VBP is back within 1 mV after about 70 ns. These are hand estimates from the gate area and the operating point, not a transient. During that time PBIAS moves through XMPBC, so a code change is a configuration step and not something to do while data matters.

| Port | Direction | Function |
|---|---|---|
| MP, MN | in | main pre-driver output (predrv levels) |
| PP, PN | in | post pre-driver output, its inputs crossed so the tap subtracts |
| amp[2:0] | in | switched share 25 % to 100 % |
| post[3:0] | in | slices on the post tap, 0 to 15 (the register block limits it to 11) |
| idle | in | every unit on the bypass |
| rtrim[5:0] | in | gate-drive load trim, code 0 is the lowest load |
| ICAL | in | sink bias, the sinks carry 32 x ICAL |
| ITAIL | in | 100 uA, slice tails 70 x ITAIL |
| OUTP, OUTN | inout | pads |
| VDDA, VDDD, VDDDRV, VSS | supply | gate drive and bias, decoding, followers and PMOS sources, ground |

## Pre-driver

`predrv` is two CML stages on VDDA. The input stage is a 2 mA pair with 400 ohm loads (340 ohm from VDDA to a tap, then 60 ohm), which keeps the load on the CML mux light. The output stage switches 5 mA into 75 ohm loads that hang from a common node VC, about 0.5 V below VDDA and decoupled by a 0.8 pF MIM. That puts the high level at 1.30 V at tt and 1.13 V at ss_hot with a fixed 50 uA into IREF (`blocksim.sh driver_tb.sp` on commit 2bcaefa). With the lane's own IREF, which falls with the resistor corner, the level at ss_hot is 1.23 V (see Return-loss bench). The high level sets the slice tail node one switch Vgs lower, and it was chosen so that the tail units and the switches share the headroom at ss_hot. The 5 mA output stage was chosen over 4 mA because the slice switches' gates made its edge the slowest in the chain.

The output stage is split into two 5 mA halves, one per output, and each half switches against a tap of the other side, so that MP and MN cross high. In the OUTP half the output device (48 um, gate xn) works against a dump (48 um in all, gate xpt), where xpt is the input stage's tap at 85 % of the swing of xp. Because the dump's gate swings less, xn must rise well above the middle before the output device takes the current, and it gives the current up early when xn falls. So each output falls late and rises early. In either static state one output device carries the whole 5 mA, so the static levels are those of a plain pair. The dump is drawn as two 24 um devices. One returns its current through VC, and the other through a separate node VD that hangs from VDDA on one resistor (RD) with the same drop as VC, so that both halves of the dump see the same drain voltage. VC carries 7.5 mA in every static state (three RC resistors of L = 2.43 um set its level) and loses half a dump current for a moment at each edge, which lifts MP and MN together and keeps the edges fast. Each predrv takes 50 uA into IREF and about 12 mA from VDDA, 4.7 to 4.9 mA of it for the split.

## Gate drive and rtrim

GP and GN are loaded by a fixed res_high_po_5p73 and six binary branches of res_high_po_0p35 with PMOS switches. rtrim bit k = 1 opens branch k, so the load rises with the code. The range is -14 % to +20 % around the middle code in steps of about 0.54 %. zcal's production step finds rtrim against RCAL (see Setting rtrim against RCAL), and the driver bench lands on 31 at tt, 5 at the ss corners and 56 at ff_cold (`signoff sim signoff/tellen.toml driver --samples 0` at each corner, commit 352aea8). A bleed (36 um, L = 0.15, 4 fingers) from each gate-drive node holds the top of the gate drive about 40 mV below VDDA (1.757 V at tt and 1.678 V at ss_hot, `blocksim.sh driver_tb.sp CORNER` on commit a363690). The gate-drive nodes carry about 180 fF, which gave a pad edge of about 115 ps from 10 to 90 % at tt in a copy of `driver_tb.sp` on commit 3834107.

Every resistor is its own instance with mult = 1, and parallel resistors are drawn one by one (the trim branches, the predrv loads), because this ngspice ignores `mult` on the fixed-width res_high_po symbols. The netlists hold no resistor with mult above 1.

## Pad common mode

A pre-driver whose outputs cross at mid-swing makes the pad common mode (v(OUTP) + v(OUTN))/2 kick upward at every data edge. At the mid-swing crossing each switch passes half the tail current only if the slice tail node drops by about 0.1 V. The main tail node carries about 3.8 pF, so it falls only some 30 mV and the switched current collapses for about 60 ps instead. Both pads lose the same share of their slice current and rise, and the gate-drive copy loses the same share, so the follower gates rise with the pads and the followers do not hold them. Lifting the crossing is what removes it, which is why the pre-driver crosses high.

`driver_cm_tb.sp` drives the output stage with 48 bits of PRBS7 at 4 Gb/s, amp 7, post 0, at a fixed calibration from its header. It reads the common mode from 0.2 ns before the first edge to the end, the 10 to 90 % edges of the first rise and of the fall after four ones, and the smallest differential value at the 42 bit centres. The transient uses reltol 1e-4 and a 4 ps step limit, since the common mode is a few per cent of the swing.

| `blocksim.sh driver_cm_tb.sp CORNER`, commit 2bcaefa | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pad common mode, mVpp | 32.9 | 33.3 | 41.2 | 23.0 |
| of it above the level before the first edge, mV | 21.3 | 20.5 | 24.8 | 15.4 |
| follower gates' common mode, mVpp | 53.5 | 58.4 | 59.2 | 48.4 |
| crossing of MP and MN, V | 1.189 | 1.017 | 1.056 | 1.358 |
| settled swing, mVppd | 693.4 | 682.0 | 675.3 | 695.8 |
| smallest value at the bit centres, mVppd | 671.1 | 671.6 | 660.5 | 653.9 |
| rise, 10 to 90 %, ps | 111.4 | 115.2 | 97.6 | 110.5 |
| fall, 90 to 10 %, ps | 110.5 | 112.4 | 95.8 | 110.7 |

Against the pre-driver before it, which crossed at mid-swing with a capacitor (CT2) on its output tail, the kick is half as large at every corner (64.5, 80.2, 78.9 and 48.4 mVpp, the same deck on the netlists before the split). The cost is 7 to 16 mV of the smallest bit-centre value at tt, ss_cold and ff_cold and up to 7 ps of fall time. The slice switches and bypass pairs were made narrower after these runs (see Attempts on the return-loss rows), and no later run of this deck is recorded. The output device takes its current on the slow end of the input stage's edge, and VC lifts at every edge and needs about 100 ps to settle, so the slice tail node rises by 5 to 10 mV while the switch gates cross high and falls back over two or three bits, during which the switches pass slightly less than the tail current. The bits after each edge therefore undershoot a little. We took this trade because 7 to 16 mV out of about 670 mVppd is small against the eye rows, while a common-mode kick of 65 to 80 mVpp radiates and turns into differential noise at any asymmetry. The lane bench prints its own figure, `pad_common_mode_mvpp`, at every corner (28 to 37 mVpp in the README's results).

With the split, the output resistance of `driver_tb.sp` moved by at most 0.04 ohm and the static swing by at most 2.2 mV, and no margin fell by more than 7.6 mV (same commit). The extra VDDA current is 9.4 to 9.9 mA for the lane's two pre-drivers.

## Start-up

The driver's bias lines are large. ITAIL carries the gates of every slice tail and bias copy (about 36 pF, estimated from the gate area in the netlist), PBIAS the 128 PMOS source units (about 22 pF) and ICAL the 129 sink units (about 1.6 pF). From rest, with nothing but their bias currents, the followers took 700 to 900 ns to reach their current (`powerup_tb.sp`, commit 504a660). bias_dac's start-up boost charges the ITAIL line, and the ICAL line right after it (see "Bias, calibration DAC, supply network and duty detector", section Start-up).

PBIAS has a start-up of its own. A half source unit (MSX, 10/1) drives 50 kohm (RSX), and while its current is below about two thirds of its final 25 uA an inverter (MSX1P, MSX1N) turns on MSXD (8/0.5), which pulls PBIAS down. The trip current is the inverter's threshold (estimated near 0.8 V, not measured) over a res_high_po, so in the lane it scales with ITAIL, which follows VDDA over the same kind of resistor. Note that MSXD would also act in an operating point if ITAIL were held below about two thirds of its value. MSX draws 25 uA from VDDDRV in operation.

## Calibration bridge (zcal)

Two replica followers (MR1, MR2) are eight 3 um fingers of the main follower each, a third of it, also in deep n-well, with a common gate VG about 0.27 V below VDDA. Each has a sink of 1.4 I_F/3, made of 224/15 of ICALR (so 32/3 ICALR in the driver's terms) plus 56 units of IREF (1.4 x 125 uA, the driver's 0.375 mA offset over 3). A reference current of 0.8 I_F/3 (16/15 ICALR plus 4 IREF units, through a 1:8 PMOS mirror) enters REFT1 when SWAP = 0, crosses the trimmed reference R_ref into REP1 and leaves through REP1's sink. So REP1 runs at 0.6 I_F/3 and REP2 at 1.4 I_F/3, which is (I_F +- delta)/3 with delta = 0.4 I_F, and REP1 sits higher than REP2. Every finger runs at the main follower's current density. zcal has its own copy of bias_dac, which turns the cal code into ICALR.

The nets to read in an operating point are those of the zcal instance (`xz` in `zcal_tb.sp`):

| SWAP | replica difference | reference drop | ZCMP = 1 when |
|---|---|---|---|
| 0 | V(REP1) - V(REP2) | V(REFT1) - V(REP1) | difference > drop |
| 1 | V(REP2) - V(REP1) | V(REFT2) - V(REP2) | difference < drop |

The difference exceeds the drop when the replica's resistance is above the reference, and then the cal code must rise. With SWAP = 1 the reference current moves to REFT2 and the comparator's decision inverts, so the sequencer reads it inverted and averages the two searches. Only the reference current separates the two replica currents, so an error of the reference mirror scales the difference and the drop alike and cancels.

### Sizes

The replica size is set by the distance between the two SWAP searches. A Vgs offset between MR1 and MR2, or a current offset between their sinks, enters the bridge with opposite signs in the two states. The mean of the searches cancels it, but the searches must stay within cal_limit (63 fine steps) of each other, which single-finger replicas did not do (see Failures met and their fixes). Eight fingers cut the offset by sqrt(8), and the mismatch runs below show the searches 13 fine steps apart at 1 sigma.

Everything that carries the replica current scales with it, namely the sinks, the IREF part, the enable switches MSE, the steering switches MSR, the test switch MST, and R_ref, which is 3 x 51.85 = 155.6 ohm. The reference mirror is 1:8 (MRD 4 units, MRS 32).

The sinks hang off ICALR with a ratio of about 15, and their gate line is large (448 units). The ICALR diode, the sinks and MRC use 1/0.5 units, and bias_dac's ICAL is doubled with tx_driver's sinks at 32 x ICAL rather than 64 x, which halves the ratio inside zcal. The line then settles in under 10 ns after ICALR steps between 76 and 52 uA (`zcal_tb.sp` at tt, commit 352aea8). The sequencer waits cal_settle (64 cycles, 512 ns) before it samples, and the driver bench gives every trial that time.

R_ref is made of high_po alone. The fixed part is three short units (res_high_po_5p73, L = 0.934 um, two in parallel each) in series. In the kit's model a resistor head has no temperature coefficient, and at this length the heads are almost half of each unit, so the fixed part drifts about half as much as a long resistor. The six trim branches use widths from 0.35 to 5.73 um at lengths of 28 to 31 um, so that their heads stay a small share and match well. The trim law stays close to that of the gate-drive load, and rtrim lands within a code of where the gate drive wants it (30, 5 and 56 against 30, 6 and 57 at tt, ss and ff_cold). R_ref moves by -1.24 % at -20 C and +2.93 % at 105 C against 25 C, where a single long resistor moved by -1.9 and +4.7 %.

R_ref is trimmed to 3 x 51.85 ohm, chosen so that calibration centres the main driver's span of output resistance (about 4 ohm over codes and levels) on 50 ohm at tt. The replica's chord resistance over 2 delta is 2.0 % above its small-signal resistance, and the main driver at the same current density reads about 4 % lower again, because the pad node carries the source, sink and switch conductances and the bias-line coupling described under Output resistance over levels. `zcal_tb.sp` prints the R_ref that would cross exactly at the driver's 50 ohm ICAL.

| `blocksim.sh zcal_tb.sp CORNER`, commit 352aea8 (ical_drv at the corner's value) | tt | ss_hot | ss_cold | ff_cold |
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

The estimated output resistance is 50 ohm times the ratio of the two R_ref rows, a first-order figure, and the driver bench gives the real one. At ss_hot R_ref's drift still leaves about +2.4 %, and ff_cold sits low because its replica offset does not match the driver's (0.42 mA in the driver against 0.375 mA in the replica). At tt the deck also reads 81.9 mV of difference and drop at the crossing, replica currents of 452 and 970 uA with 526 uA of reference, and comparator decisions of 1, 0 at +1 mV and 0, 1 at -1 mV (SWAP 0 and 1). Since 1 % of output resistance is about 0.8 mV of bridge at tt, a 0.5 mV comparator offset is 0.6 % of output resistance.

### Mismatch of the bridge

The spread between the SWAP states was estimated from operating points of `zcal_tb.sp` with `MC_MM_SWITCH=1` and `.option seed=N` at tt, in copies with `quick=1`, which leaves out the comparator transients (commit 352aea8). Each sample runs the rtrim search, then finds the ICALR where each SWAP state crosses. The comparator's own offset is not in these figures, and neither are the driver's DAC and sinks.

| zcal_tb.sp mismatch runs, tt | samples | bridge offset between states, mV, 1 sigma (largest) | searches apart, fine steps, 1 sigma (largest) | mean crossing, 1 sigma |
|---|---|---|---|---|
| single fingers | 6 | 8.6 (16.0) | 48 (78) | 6.1 % |
| four fingers, 2/1 sink units | 10 | 5.2 (8.8) | 25 (44) | 3.1 % |
| eight fingers, 1/0.5 sink units, ICAL doubled (the design) | 12 | 3.5 (6.8) | 13 (24) | 3.4 % |

The bridge offset is half the difference of the two states' bridge voltages at the mean crossing. The fine steps are the DAC's step of each design at tt (0.25, 0.371 and 0.977 uA of ICALR). rtrim landed on 29 to 31 in the last set.

The mean of the two crossings is the current the calibration settles on. Its spread of 3.4 % turns into about 1.2 % of output resistance at 1 sigma, since ICAL carries about 83 % of I_F and the output resistance goes about as I_F^-0.43 near the calibrated current. With 16/8 um units for the ICALR mirror (the diode, the sinks and MRC) the spread fell to 1.4 % in copies with the same seeds, and with the same for the IREF mirror it stayed at 3.3 %. The short ICALR units set it. Larger units were tried in the design (see "zcal's ICALR mirror on 4/2 units" under Failures met and their fixes) and taken back.

### Setting rtrim against RCAL

At production test a 50 ohm 0.1 % resistor goes on RCAL at 25 C. RCAL is then low, so zcal enters test: VG is pulled down (the replicas are off), the replica sinks are off, and the reference current runs REFT1, R_ref, REP1 and out to RCAL. A PMOS copy of the reference mirror (67 units against its 32, behind steering switches at the same current density) adds 2.11 times the reference current into RCAL, so the comparator sees V(REFT1) - V(REP1) against V(RCAL), and balance means R_ref = 3.11 x 50 ohm. ZCMP = 1 asks for a higher code. Without the resistor, a weak pull-up keeps RCAL at VDDA and zcal in mission mode.

`zcal_tb.sp` does this step at the corner's process and 25 C, with 50 ohm and the pad capacitance on RCAL, ICALR at the bench's value, one operating point per rtrim code of a 6-step binary search comparing V(xz.REFT1) - V(xz.REP1) with V(RCAL), taking the highest code where V(RCAL) is still larger. A 200 ns transient with CMPCLK running then checks the comparator's sense one code below and two above with SWAP = 0 (about 0.4 to 0.9 mV each way). One code is 0.54 % of R_ref, about 0.44 mV of bridge, which is below the comparator offset in test at tt, ss_cold and ff_cold, where the decision a code above was wrong. A single-code check through the comparator therefore needs both SWAP states averaged, as the driver bench does. Then the bench opens RCAL and moves to the corner's temperature.

With RCAL open, the loop through RCAL, the inverter to TEST and MST also has a balance point at mid-rail. A transient leaves it at once, but an operating point can land on it (at ss_hot with SWAP high it put RCAL at 0.78 V and TEST at 0.77 V), so the bench holds RCAL at VDDA through 10 kohm in its mission operating points, where no current flows.

### Calibration range

bias_dac gives ICAL = 3.98 + 31.80 coarse + 0.977 fine uA at tt and 3.28 + 26.23 coarse + 0.806 fine uA at ss_hot (see "Bias, calibration DAC, supply network and duty detector"), and the sinks carry 32 x ICAL. The sequencer's scale is 32 x coarse + fine, 0 to 159. The driver bench's nominal calibrations land on index 49 at tt, 96 at ss_hot, 56 at ss_cold and 26 at ff_cold (cal 81, 160, 88 and 26, `signoff sim signoff/tellen.toml driver --samples 0` at each corner on commit 352aea8). Each leaves the two SWAP searches room on both sides.

### Third attempt on the output-resistance rows

The first two attempts are recorded under Driver bench ("SWAP searches far apart", "Output resistance rows"). The third changed zcal (eight-finger replicas, the ICALR mirror on short units, R_ref with short fixed units), bias_dac (ICAL doubled, a fine step of 0.977 uA, a base of about 4 uA) and tx_driver's sink ratio (32 x ICAL). Its figures come from `signoff sim signoff/tellen.toml driver --corner CORNER` on commit 352aea8, on the schematics and the driver bench as described under Driver bench, with eight fixed-seed samples at tt and ss_hot and nominal runs at the four corners. The sample columns are sign-off's statistic (mean less or plus 3 sigma).

| Row, sign-off's statistic over eight samples | Limit | tt | ss_hot |
|---|---|---|---|
| lowest output resistance, mean less 3 sigma, ohm | at least 45 | 45.93 (met) | 44.69 (missed) |
| highest output resistance, mean plus 3 sigma, ohm | at most 55 | 54.87 (met) | 56.57 (missed) |
| sigma of the lowest and highest values, ohm | | 0.74, 0.84 | 1.00, 0.74 |
| samples' cal searches apart, fine steps | | 1 to 18 | 0 to 28 |
| failed calibrations | | none | none |

| Nominal (no mismatch) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim | 31 | 5 | 5 | 56 |
| cal searches, SWAP low and high, at the corner | 48, 81 | 159, 160 | 88, 88 | 25, 27 |
| cal applied (index on the 32 x coarse + fine scale) | 81 (49) | 160 (96) | 88 (56) | 26 (26) |
| lowest and highest output resistance, ohm | 49.04, 52.92 | 48.46, 54.84 | 49.19, 51.92 | 45.91, 53.57 |
| follower current, pad high and low, mA | 2.04, 2.04 | 2.93, 2.78 | 1.93, 1.98 | 1.52, 1.73 |
| frozen code at -20 C, lowest and highest, ohm | 45.35, 48.60 | 45.48, 48.15 | 45.48, 48.15 | 42.77, 49.74 |
| frozen code at 105 C, lowest and highest, ohm | 55.41, 60.55 | 55.31, 59.94 | 55.31, 59.94 | 52.25, 60.27 |

Steps on the way, each a driver bench run: four-finger replicas on 2/1 sink units with the sinks at 64 x ICAL met both rows at tt (46.08 and 54.79 ohm) only because two samples, whose SWAP-low searches ended on cal 63 from a settling error, were measured at cal_default. A first widening of the fine step (0.75 uA) left the first ss_hot sample with its SWAP-high search on cal 255 (64.60 to 67.48 ohm at cal_default).

At tt both rows are met, with 0.93 and 0.13 ohm to spare. At ss_hot both miss. The driver alone spans 6.4 ohm there over codes and levels before mismatch, against 3.9 ohm at tt, and with samples spreading by 0.7 to 1.0 ohm at 1 sigma no centring of the calibration fits both rows: at this spread the span would have to be under about 4.8 ohm, and at this span the spread under 0.6 ohm. ff_cold is in the same position on the low side, with a span of 7.7 ohm. The sample spread is larger than zcal's own (3.4 % of ICALR, about 0.6 ohm), and the driver's DAC against zcal's copy and the driver's sinks against their diode are the likely rest (see Mismatch share).

## Headroom

Margins are Vds - Vdsat at amp 7, post 0 with the calibrated ICAL, the worse of the two data states. The driver bench prints them only when it simulates the schematic driver, because the extracted driver's devices are renumbered. The figures below are from `signoff sim signoff/tellen.toml driver --corner ss_hot,ff_cold --samples 0 --schematic` on commit e9e224f, the sizes of the design, and the plan's rule is 50 mV at every level.

| Margin (Vds - Vdsat), mV | ss_hot | ff_cold |
|---|---|---|
| PMOS source, pad low and high | 90.5, 66.0 | 172.4, 108.0 |
| PMOS cascode, pad low and high | 469.4, 205.5 | 481.0, 135.1 |
| switch at the low pad | 99.7 | 136.7 |
| slice tail | 153.9 | 302.3 |
| sink, pad low and high | 304.4, 588.5 | 552.5, 966.0 |

The least margin is the PMOS source at the high pad at ss_hot (66 mV). The 140 um cascodes need about 53 mV more Vsg than the 200 um ones they replaced, and since PCAS is set by its own diode (MCD), that comes out of the PMOS source's Vsd. At tt the same margin is 86 mV (the `--schematic` run under Extracted against the schematic). At ss_cold the last schematic run was made with the 200 um cascodes (PMOS source 128.9 and 103.8 mV, slice tail 146.1 mV, switch 209.6 mV, commit f72d505). At amp 7 and post 0 the switch on the high pad carries no current, so it has no margin to report.

`driver_tb.sp` prints the same margins on the schematic driver with ITAIL held at 100 uA (`blocksim.sh driver_tb.sp CORNER` on commit a363690). At tt it reads 86.7 mV for the PMOS source at the high pad, 224 mV for the slice tail and 147 mV for the switch at the low pad. At ss_hot its fixed ITAIL is 22 % above the lane's 82 uA, and the slice tail reads 46.9 mV there, against 153.9 mV in the driver bench, whose ITAIL is the lane's.

## Output resistance over levels

At amp 7 and post 0 the pad that is high reads a higher output resistance than the pad that is low, and this split, not the calibration, is what the output-resistance rows run into at ff_cold. Each pad's output conductance is the follower's gm + gds plus whatever else on the node moves current with the pad voltage. Four things make the two levels differ.

- **Follower current.** The followers carry the same current at both levels only if the gate moves by the pad swing plus gds/gm of it, because the follower at the high pad has the pad swing less Vds. gds/gm of the follower is about 0.034 at every corner. The gate swing is set by the gate-drive copy (a fifth of the slice current) into the rtrim load, the pad swing by the slice current into the driver and the far end, so their ratio does not depend on the slice current. It does depend on the far end's resistance (50 ohm plus the lines' 1.8 ohm in the driver bench) and on the gate load's temperature coefficient.
- **Slice tail at the low pad.** The switch at the low pad is a poor cascode at ff_cold, where it has only 0.19 V of Vds. The slice tail node follows the low pad by 16 % (6 % at ss_hot), and the tail units' output conductance then adds 0.89 mS to that pad alone (ff_cold, from a 20 uA step into the pad).
- **ITAIL coupling.** The same tail-node motion reaches the ITAIL line through the tail units' gate-drain capacitance. At 10 MHz the line's impedance is mostly its 36 pF, so the coupling has a real part, and the ITAIL ripple moves every slice tail and, through the gate-drive copy, the low pad's follower gate (3.3 % of the pad voltage, opposite in sign, at ff_cold). Both add conductance at the low pad only. Below about 1 MHz the line is held by its diode and the effect goes away, which is why the low pad reads 2.1 ohm less at 10 MHz than at 100 kHz (ff_cold).
- **Swing.** Everything above scales with the swing, which is 829 mVppd at ff_cold and 567 mVppd at ss_hot in the driver bench, because the slice current is (5/9) VDDA over an untrimmed res_high_po.

At ff_cold the gate moves 422 mV against 413 mV at the pad, 2.2 % more, but the follower asks for 3.4 % more. The shares below come from copies of `driver_tb.sp` on commit 60899e8 with the far end of the driver bench (51.8 ohm), ITAIL at the corner's value in the driver bench (99.4, 82.0 and 120.6 uA at tt, ss_hot and ff_cold), rtrim at the code the driver bench found (31, 5 and 56), ICAL set for a mean of 50 ohm, and each cause removed in turn. They are nominal runs of the schematic driver, so they read about 1.4 ohm above the extracted driver.

| Pad high / pad low at amp 7, post 0, ohm (span) | tt | ss_hot | ff_cold |
|---|---|---|---|
| as drawn | 51.41 / 48.59 (2.82) | 51.82 / 48.18 (3.64) | 53.30 / 46.70 (6.59) |
| follower current, pad high / pad low, mA | 2.140 / 2.129 | 3.259 / 3.100 | 1.473 / 1.571 |
| 1 uF ideal on ITAIL | | | 52.20 / 47.80 (4.40) |
| gate-load resistor bodies held at 25 C | | 51.94 / 48.06 (3.87) | 52.91 / 47.09 (5.83) |
| gate-drive copy on its own ITAIL line behind 20 kohm | | 51.53 / 48.47 (3.06) | 52.68 / 47.32 (5.35) |
| rtrim 5 codes higher (gate load +2.7 %) | 51.06 / 48.94 (2.12) | 51.74 / 48.26 (3.49) | 52.61 / 47.39 (5.22) |

The 1.8 ohm of line resistance in the driver bench's far end is a large share at ff_cold: with a 50 ohm far end the same copy read 52.06 / 47.95 ohm against 53.16 / 46.84 ohm (rtrim 57), and with ITAIL at 100 uA instead of 120.6 uA and the 50 ohm far end 51.66 / 48.34 ohm. It acts through the follower current, since the pads must swing 3.6 % further for the followers to stay balanced. This is why `driver_tb.sp` carries the 51.8 ohm of the driver bench.

At ff_cold, then, about a third of the split is the ITAIL coupling, about a third the slice tail's conductance at the low pad, and the rest the follower current, of which the load's temperature coefficient is 0.8 ohm. At ss_hot the coefficient works the other way (the load is 4.6 % high at 105 C, the gate overdrives and the high pad's follower runs 0.16 mA hotter), and holding it at its 25 C value widens the split there. A gate load with half the coefficient is therefore worth about 0.4 ohm at ff_cold and costs about 0.1 ohm at ss_hot, and it is not proposed.

### What would narrow it

Two changes to tx_driver narrow the split at every corner. Neither is in the design yet: together they still leave the ff_cold rows short (see Mismatch share), and they need the layout, the start-up bench and the lane run again.

1. **The gate-drive copy on its own tail line.** The gates of the gate-drive copy's tail units (XMT7gmain, XMT3gmain, XMT6gmain, XMT12gmain and XMT7, XMT3, XMT6, XMT12 of gp0 to gp3, twenty devices) and of the bleeds XMBLP and XMBLN move from ITAIL to a new net ITG, and one resistor XRTG (res_high_po_0p35, L = 20 um, about 21 kohm at tt) joins ITG to ITAIL. No DC current flows in XRTG, so the copy keeps its DC ratio to the slices. ITG carries about 4 pF of gate (estimated from the gate area), which puts its pole near 2 MHz, so the copy no longer follows the 10 MHz ripple that the low pad puts on ITAIL. The slices still do, which leaves about half of the coupling. Area: one 0.35 by 20 um resistor with its heads, about 3 by 25 um with spacing, next to the gate-drive copy.
2. **A 2.7 % larger gate-drive load at every code.** The gate overdrives by 2.7 % more than today at every corner, which takes current from the low pad's follower and gives it to the high pad's. That offsets the low pad's extra conductance and covers the line resistance of the far end. New lengths (same widths, from the kit's head and body at tt): XRLfP and XRLfN 4.508 um (4.356), XRL0 49.754 (48.421), XRL1 24.420 (23.753), XRL2 11.737 (11.403), XRL3 5.384 (5.217), XRL4 2.207 (2.124), XRL5 0.619 (0.577), on both sides. About 1.5 um2 more resistor, no layout change beyond the lengths. The trim range keeps its codes.

Both were run together in a copy of the tx_driver netlist, with `scripts/blocksim.sh benches/blocks/driver_tb.sp CORNER itail_set=I rtrim_code=N` on commit 60899e8 at each corner's ITAIL of the driver bench. rtrim was forced to the drawn driver's codes (31, 5, 56) and two codes higher for the proposal, where a 68-unit RCAL copy in zcal would put it. These are nominal block runs of the schematic driver.

| driver_tb.sp, design / proposal | tt | ss_hot | ff_cold |
|---|---|---|---|
| rtrim | 31 / 33 | 5 / 7 | 56 / 58 |
| output resistance, pad high, ohm | 51.41 / 50.55 | 51.84 / 51.42 | 53.28 / 51.78 |
| output resistance, pad low, ohm | 48.59 / 49.45 | 48.21 / 48.63 | 46.72 / 48.22 |
| split between the levels, ohm | 2.81 / 1.10 | 3.63 / 2.78 | 6.56 / 3.56 |
| follower current, pad high and low, mA | 2.14, 2.13 / 2.23, 2.09 | 3.26, 3.10 / 3.34, 3.07 | 1.47, 1.57 / 1.56, 1.51 |
| static swing at amp 7, mVppd | 692 / 705 | 558 / 568 | 822 / 835 |
| margin of switch at the low pad, mV | 147 / 136 | 165 / 155 | 63 / 50 |
| margin of slice tail, mV | 225 / 224 | 82 / 81 | 371 / 369 |

The split falls by 61 % at tt, 23 % at ss_hot and 46 % at ff_cold, at a cost of 10 to 13 mV of the switch's margin at the low pad. This deck feeds both pre-drivers from a fixed 100 uA, so its margins are not those of the driver bench, and a sign-off run with `--schematic` must confirm the margin when the change is made. Not run with the change: driver_cm_tb.sp, powerup_tb.sp (ITG charges through XRTG, an estimated 80 ns behind ITAIL), the return-loss and overshoot benches, and the driver bench.

A slice current taken from zcal's trimmed R_ref would hold the swing near 693 mVppd at every corner. The split scales with the swing, so it would narrow ff_cold by about 0.8 ohm and widen ss_hot by about as much, and it does not touch the ratio of gate swing to pad swing. It was not built.

### Mismatch share

This is the fourth recorded attempt on the output-resistance rows. It moved zcal's ICALR mirror to 4/2 units and its RCAL copy to 68 units, and it was taken back (see "zcal's ICALR mirror on 4/2 units" under Failures met and their fixes). zcal is again the design of the third attempt. The driver bench was run at ff_cold before and after the change, on the extracted driver, with every calibration trial given cal_settle: `signoff sim signoff/tellen.toml driver --corner ff_cold --samples 8 -j 1` on commit 0788ea6 (before) and on 83f1560 (after), and `--corner tt` after the change only.

| Driver bench, eight samples | ff_cold before | ff_cold after | tt after |
|---|---|---|---|
| nominal rtrim, cal | 56, 25 | 56, 28 | 32, 81 |
| nominal lowest and highest, ohm | 45.64, 53.59 | 44.15, 51.60 | 48.90, 51.74 |
| samples' lowest, ohm (sigma) | 43.19 to 46.85 (1.22) | 43.19 to 46.27 (1.02) | 47.32 to 49.26 (0.70) |
| samples' highest, ohm (sigma) | 50.99 to 56.00 (1.53) | 50.99 to 55.18 (1.25) | 50.68 to 52.17 (0.50) |
| mean less 3 sigma, ohm (at least 45) | 41.07 (missed) | 41.58 (missed) | 46.25 (met) |
| mean plus 3 sigma, ohm (at most 55) | 57.41 (missed) | 56.26 (missed) | 52.97 (met) |
| failed calibrations | 0 | 0 | 0 |

At ff_cold the 4/2 units cut the sample spread by about a sixth on both sides. Neither row is met at ff_cold without the tx_driver changes, which take about 3 ohm off the split. With that split and the spread after the change, mean less and plus 3 sigma would come to about 43.1 and 54.7 ohm (an estimate, not a run), 11.7 ohm from end to end against the 10 ohm of the rows, so no centring meets both. The spread has to fall to about 0.85 ohm at 1 sigma, and most of it is outside zcal.

The sink diode XMSD is 2 units of 3/0.5 against 64 a side, so its offset moves both sinks together, about 1.9 % of the sink current at 1 sigma (the kit's threshold mismatch over its gate area, gm/Id of about 10 per volt) or about 0.35 ohm. Eight units would halve that, but bias_dac would have to give four times its ICAL, and zcal's copy of the DAC would follow. That costs about 0.2 to 0.35 mA of VDDA in each DAC for about 0.1 ohm at mean plus or minus 3 sigma. It was not run.

The two DACs matter more. The driver's bias_dac and zcal's copy each take their 50 uA from their own bias_ref output, and a difference between them moves the driver's current away from the one zcal calibrated. In a deck with bias_ref feeding both DACs at cal 81 (tt, `MC_MM_SWITCH=1`, seeds 1 to 12, the driver's ICAL into tx_driver's sink diode and zcal's into its ICALR diode), ICAL over ICALR spread by 2.4 % at 1 sigma and by up to 4.2 %. That is about 0.4 ohm of output resistance at 1 sigma, more than zcal's bridge gives. The likely source is bias_ref's output mirror (40/0.5 PMOS units at 50 uA, short and in moderate inversion), which every DAC scales with. Two remedies were not tried: longer output units in bias_ref, or one reference input for both DACs with the driver's and zcal's output units behind a shared master in bias_dac.

## Failures met and their fixes

**zcal's ICALR mirror on 4/2 units.** The fourth attempt on the output-resistance rows moved zcal's ICALR mirror from 1/0.5 to 4/2 units for matching and its RCAL copy from 67 to 68 units. The driver bench calibrated with it at every corner, but in the CI run on a fresh clone of commit a448b49 the bring-up of the lane and model benches at ss_hot ended in its error state at cal_swap0, because the SWAP-low search ran up to 255. With the new units several operating points of `benches/model/bridge.sp` at ss_hot read the replica difference above the reference drop at every code (0.249 against 0.170 V at cal 255), against the old units' 0.138 against 0.162 V. The cause was not traced, so the mirror went back to 1/0.5 units and the copy to 67 units (commit e9bab75).

**Follower current below 2 mA.** With a 96 um follower, calibration set 1.46 and 1.60 mA at tt in `driver_tb.sp`. The follower was cut to 72 um (3 um fingers, which the replica copies), on commit 3834107.

**Tail margin at ss_hot after the follower change.** The 72 um follower needs about 0.09 V more Vgs at ss_hot, and the tail margin fell to 24 mV. The tail units went from 3 um by 1 um to 6 um by 0.5 um (Vdsat from 0.15 to 0.09 V, same gate area), and the pre-driver high level was moved so that tails and switches share what is left (`driver_tb.sp` at ss_hot, commit 3834107).

**Slow gate drive.** The gate-drive nodes carried 280 fF, 89 fF of it the drain of a wide L = 0.5 bleed. A short folded bleed and folded gate-drive copies brought it to 180 fF, and the pre-driver's output stage went from 4 to 5 mA (commit 3834107).

**PMOS sources 11 % low at the ss corners.** The NMOS that sets the PMOS reference had its drain held by a 2.3 um cascode on VBP and sat at 80 mV of Vds at ss_cold. That cascode now has the slice switch's current density, so the reference NMOS sits at the tail node level and the sources carry the same mirror error as the slice tails (`driver_tb.sp` at the ss corners, commit 3834107).

**rtrim against a 50 ohm RCAL.** The RCAL copy of the reference mirror first had a PMOS switch passing RCAL's 0.1 V, which left the copy in triode by a process-dependent amount (the ratio moved by 7 % between ss and tt). The copy now sits behind PMOS switches at the same current density as the reference's steering switch, and the ratio stays within 0.2 % across corners (`zcal_tb.sp`, commit 3834107).

**Pad common-mode kick.** The pads kicked up by 77 mVpp at tt and 89 at ss_hot under PRBS7 with the mid-swing pre-driver. CT2 on the pre-driver's output tail brought it to 65 and 80 mVpp, and the split output stage that crosses high to 23 to 41 mVpp (see Pad common mode). On the way to it, dumps into VDDA alone left MP and MN 70 to 90 mV high for several bits after each edge, dumps all into VC slowed the edges to 119 and 116 ps, and half of each dump straight into VDDA split the current unevenly by channel-length modulation (2.8 against 2.1 mA at ff_cold), which RD now prevents. Larger or smaller VC capacitors, other taps and loads, and cross-coupled pairs on the input stage each traded the kick against the smallest bit-centre value without gaining both (`driver_cm_tb.sp` at tt, commit 2bcaefa).

**Output resistance 3.7 ohm low with an NMOS pass switch on VBY.** An NMOS from VDDD passing VBP (1.25 V) to VBY had almost no overdrive, so VBY floated in small signal at every code below amp 7 and the bypass gates moved with the pads. The extracted driver read 45.13 to 51.61 ohm at tt and 41.99 to 52.63 ohm at ff_cold, and the bench's ac check was 1.12 and 1.16 ohm off its grid. With the PMOS pass switch the same runs read 48.94 to 51.61 and 45.53 to 52.63 ohm, with the check within 0.08 ohm (`signoff sim signoff/tellen.toml driver --corner tt,ff_cold --samples 0`, commit aa7a194).

**Slow PBIAS at power-up.** PBIAS (about 22 pF) was pulled down by the 100 uA of MPB only, about 150 ns after the ITAIL line was up (`powerup_tb.sp` at tt). The sensed pull-down (MSX, RSX, MSXD) takes it down in a few ns (commit 2bcaefa).

**SWAP searches far apart.** The single-finger replicas put the two cal searches 65 to 144 fine steps apart in the driver bench's samples. The replicas now have eight fingers each, with every part that carries their current scaled to match (see Mismatch of the bridge, commit 352aea8).

**Wrong coarse decisions after a code step.** With four-finger replicas on 2/1 sink units, a driver bench run ended the SWAP-low search at cal 63 in two of eight tt samples, because a coarse trial read the bridge while the sink gate line was still settling from the code before (30 to 40 ns against the 24 ns that the bench then left). The ICALR mirror now uses 1/0.5 units and ICAL is doubled with the sinks at 32 x ICAL, so the line settles in under 10 ns (commit 352aea8), and the bench now gives every trial the sequencer's cal_settle (commit efe6cd0).

**R_ref temperature coefficient.** A long res_high_po R_ref rose 4.7 % from 25 C to 105 C, which put the ss_hot output resistance above 55 ohm before mismatch. A series share of res_xhigh_po was tried first and failed twice: ngspice drops its temperature coefficient, because the body's resistance is an expression of its own voltage, and its voltage term gave the mission operating point a second solution with tens of volts across the xhigh_po part. R_ref now has short high_po units in its fixed part and drifts +2.9 % (`zcal_tb.sp` at tt, commit 352aea8). A flat R_ref is still open.

**Calibration range at ss_hot.** At ss_hot the SWAP-high search needed index 146 of 159, and a first widening of bias_dac's fine step by half still let the SWAP-high search of an ss_hot sample end on cal 255. The fine step is now 0.977 uA of the doubled ICAL and the base about 4 uA, so the codes of every corner sit well inside the range (see Calibration range, commit 352aea8).

**driver_tb.sp's ITAIL setting read as a node.** A parameter named `itail` made the control script's `let` read the operating point's vector of the node ITAIL instead, so the ITAIL correction ran away and the calibration ended on its clamp at ff_cold. The parameter is `itail_set` (commit 60899e8).

**zcal_tb.sp's settling check spoiled the comparator checks.** A PWL on the bench's ICALR source was followed by every later transient, so the comparator transients at +1 and -1 mV ran at the crossing current and every decision read 1. The step now comes from a source of its own that is zero until the check, which runs last (commit 60899e8).

## Open problems

- Output resistance depends on the level at amp 7, by 2.8 ohm at tt, 3.6 ohm at ss_hot and 6.6 ohm at ff_cold before mismatch, and the rows stay open at ff_cold (see Output resistance over levels). The two tx_driver changes proposed there are not in the schematic yet.
- The driver's bias_dac and zcal's copy differ by 2.4 % of ICAL at 1 sigma, about 0.4 ohm of output resistance, and nothing in the design cancels it (see Mismatch share).
- In test mode the comparator decides wrong two codes above the trim point at tt (-0.47 mV) and ff_cold (-0.65 mV), so its offset there is above the 0.5 mV aimed for.
- The slice tail current follows the tail node voltage, because the tail diode's drain is held at 0.77 VDDA minus a Vgs. It is 4 % low at ss_hot and 1.5 % high at ff_cold, and it moves the swing and the follower offset with it.
- The pad common mode still kicks by 23 to 41 mVpp, and the high crossing costs 7 to 16 mV of the smallest bit-centre value (see Pad common mode).
- The overshoot at amp 0 is above the 10 % stretch row at the slow corners (see Overshoot bench).

## Driver bench

The driver bench (`benches/driver/calibrate.sp` and `benches/driver/grid.sp`, run by `python3 -m tellen.driver` as the sign-off bench `driver`, or `make driver CORNER=tt`) holds tx_driver with its calibration DAC, zcal on its own DAC copy, both pre-drivers behind their cmos2cml stages, and bias_ref, which feeds every block from one 50 uA output each. The supplies are ideal, and tx_driver has its own VDDA and VDDDRV sources so that its supply current can be read apart from the rest. Code pins and data come from CMOS-level sources through 1 kohm. The pads see the channel's far end as it looks at 10 MHz: 200 fF of pad capacitance, the 1.2 nH bond wire, the lines' 1.8 ohm of DC resistance (an ac run of the channel alone gives 103.6 ohm differential at 1 Hz), and 50 ohm with 250 fF per side to a tap on 100 pF.

A run is two ngspice sessions. `calibrate.sp` holds bias_ref, zcal and zcal's DAC copy and finds rtrim and cal. `grid.sp` holds bias_ref, the DAC, tx_driver and the pre-drivers and measures them at the codes that the first session found. In each session bias_ref's outputs to the blocks that the session leaves out go into diode-connected NMOS loads, as their cells take them. ngspice draws each device's mismatch when it builds the circuit, in netlist order, from the seed in the header, so two sessions with the same seed draw the same values for the instances that come first in both. bias_ref is the first instance in both decks and every other block is in one session only, so both sessions see the same bias_ref and each block keeps its own draw. Each session prints the thresholds of three bias_ref devices (both inputs of its error amplifier and its master mirror), and the bench fails a sample where they differ by more than 10 uV between the sessions (`bias_ref_draw_difference_v`). The difference has been exactly 0 in every run, with and without mismatch.

Each phase of a session is one transient that the control script pauses (`stop when time gt ...`, then `resume`) at every decision or code change, so an operating point is solved once per phase and not once per code. Every decision and every code state is echoed. The Python side replays both searches from the echoed comparator levels and checks them against the codes that the deck applied before it hands them to the grid session.

A run without mismatch (the nominal run) measures output resistance at all 96 code states at data 1 on both pads, takes data 0 from the driver's mirror image, reads the twelve end states at both levels, and adds the ac check, the frozen-code figures, the de-emphasis levels and the supply variation. A mismatch sample measures only the twelve end states, as described below.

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

De-emphasis at post code k is 20 log10(V_transition / V_steady) at amp 7, where V_steady is the differential pad level with main and post both 1 and V_transition the level with main 1 and post 0. Both come from 24 level slots of 100 ns at the end of the grid run, with the probes off, read over the last 20 ns of each. They step through post 0 to 11 with steady first at even codes and last at odd ones, so each slot changes one input, and the first gets another 100 ns after the grid's last code. The range is the highest less the lowest value over post 0 to 11, and the step is the largest difference between adjacent codes. The nominal run makes them. Sign-off judges the rows `deemph_range` and `deemph_step` on the nominal run, since they carry no `samples` key, so the samples skip the level slots.

`swing_amp7_mvppd` is the static differential swing at amp 7, post 0: the data 1 level less the data 0 level, that is 2 x (pad high - pad low), from the means over both probe periods of the two end-state slots. Every run prints it. `supply_amp7_ma` is tx_driver's VDDA plus VDDDRV current at amp 7, post 0.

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

### CPU time

The split by phase below is from the tt runs above. Other simulations shared the machine's eight cores during all of them (a load average of 4 to 7), so the times are those of a loaded machine. The quiet CI run of e910568 gave at most 306 s for a run of the bench that took 452 s on this machine under such load, so these times run about 1.48 times high. The CI run on a quiet machine will give the figures that the budget judges.

| Phase | Session | Nominal before (0788ea6), s | Nominal now, s | Sample now, s |
|---|---|---|---|---|
| netlist expansion and the first operating point | calibration | 6.9 | 5.8 | 6.4 |
| rtrim, 12 decisions | calibration | 28.0 | 25.2 | 26.9 |
| cal, 16 decisions | calibration | 42.3 | 41.7 | 42.4 |
| netlist expansion | grid | 4.0 | 3.0 | 4.0 |
| frozen code, two temperatures | grid | 16.0 | 15.0 | |
| every code: 192 slots at both levels before, 96 at data 1 now | grid | 326.4 | 158.0 | |
| end states, nine slots of 600 ns | grid | | 23.0 | 21.0 |
| level slots (24) and output | grid | 28.1 | 28.0 | 17.0 |
| ac check, six operating points | grid | 28.3 | 27.7 | |
| whole bench (`cpu_s`) | | 483 | 329 | 118 |

The nominal run now takes 329 s at tt, 390 s at ss_hot and 435 s at ff_cold on the loaded machine. The ss_hot and ff_cold runs shared it with more simulations than the others (a load average of 9 to 12 on eight cores), and their calibration phases took 92 and 96 s against 73 and 87 s in the runs before. The every-code pass is exactly the data 1 half of the earlier grid, which took 152 and 157 s in those runs, so at their load the present runs would take about 343 s at ss_hot and 391 s at ff_cold (the earlier totals less the data 0 half, plus the end states). Divided by 1.48 that is about 222 s at tt, 232 s at ss_hot and 264 s at ff_cold on a quiet machine, within the budget of 300 s, with the least margin at ff_cold, whose nominal run makes two cal searches. The every-code pass costs 1.6 to 2.0 s a slot, most of it in the first 20 ns after the code change, and the calibration is now the next largest part. A sample takes 118 to 120 s loaded, about 80 s quiet against its 90 s, of which the calibration is 75 s. The 512 ns trial saves 56 ns of simulated time a decision, which costs little, since the auto-zero takes few time points.

### Failures found

**Calibration trial shorter than the chip's.** The bench gave a trial 24 ns of auto-zero after its code change, where the sequencer waits cal_settle (512 ns). zcal's ICALR units had to stay short to settle in 24 ns, which cost matching (design review, finding D3). Each trial then waited cal_settle with the clock held in auto-zero.

**Calibration trial longer than the chip's.** That fix held the auto-zero for cal_settle and another 24 ns and then ran a 32 ns compare phase, so the deciding edge came 568 ns after the code change against the chip's 512 ns, which flattered a slow bridge. The trial time is now derived from the sequencer's phases (see "Calibration"), and the bench checks every read against it.

**Sample CPU time.** A sample measured all 192 code states, 300 to 490 CPU s on the extracted driver against its budget of 90 s (design review, finding D6). Samples now read the eight end states, and the nominal run shows that the extremes lie there.

**Nominal CPU time.** With all 192 code states at both levels in 400 ns slots the nominal run took 483 to 540 CPU s on a loaded machine, about 330 to 365 s quiet, against its budget of 300 s. Reading the P pad alone at both levels in 250 ns slots (the end states on both pads after them) took 446 s at tt (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 8b2a6da, grid 280 s against 326 s before), because the 193 code changes and not the probe periods set the cost. The mirror difference of that run was 0.024 ohm. The every-code pass now reads data 1 on both pads, 96 code changes, and takes data 0 from the mirror image.

**Late reads.** In the CI run on a fresh clone of a448b49 the third sample at ss_hot and at ss_cold read its tenth rtrim decision 3.46 ns late, where the check then allowed 1 ns, and both samples failed. A time step of the calibration transient had stepped over the read time. A breakpoint source at every read time put the reads on time, but in `signoff sim signoff/tellen.toml driver --corner ss_hot --samples 3` the third sample's first transient of the cal search then stopped at its initial point. The breakpoint was taken out, and a read may now be up to one largest step (16 ns) late.

**Extreme at amp 6.** On the drawn driver with the group wiring sized for its currents, the nominal run at tt read its lowest output resistance at amp 6, post 0, 0.032 ohm below amp 7 (`signoff sim signoff/tellen.toml driver --corner tt --samples 0` at commit 735ccc8), and `rout_extremes_at_code_ends` failed. The cause is the bypass device on the low pad at amp 6 (see above), which VBY removes only at amp 7. Amp 6 joined the end states, so every sample reads it.

**End states read low after a jump.** With the nominal slot (100 ns of settling) the end states read up to 0.116 ohm below a copy that settled for 1.8 us, at amp 0, post 11, data 0 after the jump from amp 7. A jump across a whole range takes about 150 ns to settle, so the end-state slots are 600 ns with 300 ns of settling.

**Probe through the settling time.** A 350 ns slot, with the P probe running from the code change and read from 100 ns after it, took about a fifth less CPU time in a scratch run at tt but read up to 0.34 ohm off after every amp step. The every-code slot stays at 400 ns.

**Slow code edges.** A 5 pF capacitor on every code and data pin (5 ns behind the 1 kohm) was tried to cut the 16 time points after each code change. The scratch run at tt had used 319 CPU s, about what the whole plain grid takes, before it finished, and was stopped.

**Level slots.** Level slots of 60, 100 and 200 ns gave largest de-emphasis steps of 0.901, 0.900 and 0.902 dB in scratch runs at tt, and stepping all steady levels before all transition levels (one data change in place of twelve) gave 0.897 dB at the same cost. The 100 ns slot was kept, so the figures carry about 0.003 dB of this uncertainty.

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

The extracted metal on each pad, the sum of every capacitor on OUTP or OUTN in `build/layout/tx_driver.pex.spice` (`make gds` on commit 6c73dd9), is 239.4 and 239.3 fF. Of the 239.4 fF on OUTP, 53 fF go to VSS (substrate, guard rings and the sinks' sources), 41 to VDDDRV (the cascodes' n-well and the follower's drain), 19 to the cascode's source node, 17 and 14 to the main group's data and bypass nodes, 12 to MN and 11 to ICAL. Most of it is the devices' own interleaved stripes, straps and gate bars rather than wires. The wiring for the group and supply currents adds 1.9 fF a pad, mostly where the wider tracks of the cluster's channels pass under the pad buses and spines. The 120 fF a pad that the design review asked for is not reached (see What is left).

The return-loss rows are met on the extracted driver (`signoff run signoff/tx_driver.toml` on commit 6c73dd9, amp 7):

| `rl_2g_db`, `rl_4g_db` at amp 7 | 0.4 nH | 1.2 nH |
|---|---|---|
| tt | 12.47, 7.36 | 15.33, 7.87 |
| ss_hot | 12.40, 6.93 | 15.93, 7.63 |
| ss_cold | 12.58, 7.12 | 15.72, 7.76 |
| ff_cold | 11.74, 7.44 | 12.92, 7.38 |

The worst code at ss_hot with 0.4 nH is amp 6, 6.66 dB at 4 GHz and 12.10 dB at 2 GHz, where the bypass pairs carry only the 3-unit share and the device on the low pad is close to triode. The sized wiring cost 0.05 to 0.3 dB against the layout before it, more than its 1.9 fF on the pads explains. We think the larger capacitance of the group nodes behind the on switches is the rest, but it was not split.

### Deep n-well

Each follower (nfet_01v8_lvt, 24 fingers of 3/0.2) sits in a p-well of 14.63 by 6.30 um (92.2 um2, perimeter 41.9 um) inside deep n-well, with the generator's p-tap ring as its body contact, wired to the source (the pad). A 2 um n-well ring with its n-tap on metal1 closes the well, tied to VDDDRV, and the deep n-well edge lies 0.4 um inside the ring's outer edge. The two followers are 12 um apart across the middle of the cluster, so their deep n-wells keep the 6.3 um spacing. The return-loss bench takes the p-well's area and perimeter from the layout report.

### Checks and extraction

`signoff run signoff/tx_driver.toml` checks the drawn block: DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen against `build/netlist/tx_driver.spice`, the layout fault and the return-loss row at four corners on the extracted netlist. In the CI run on a fresh clone of commit a448b49 it passed: both DRCs found no error, LVS matched and the fault was caught. Antenna rules are not run by the sign-off command, and no density check is asked of this block.

Signoff's own extraction gives one device a finger. The benches simulate the project's extraction instead (`extracted =` in both configurations): the same Magic extraction of the flattened layout with capacitance only, with the fingers of each device merged into one instance (`ext2spice merge conservative`) and capacitors under 0.5 fF left out. On commit 6c73dd9 it holds 507 devices and 1432 capacitors, 17.66 pF in all. MP and MN carry 150 and 142 fF in it, since the wide group tracks lie beside theirs in the pairs' channel.

### Extracted against the schematic

| Driver bench, nominal, tt | schematic | extracted |
|---|---|---|
| rtrim, cal | 31, 81 | 31, 81 |
| lowest and highest output resistance, ohm | 50.28, 53.06 | 48.95, 51.62 |
| de-emphasis range and largest step, dB | 6.901, 0.896 | 6.895, 0.894 |
| supply current variation, % | 0.93 | 0.95 |

Both are `signoff sim signoff/tellen.toml driver --corner tt --samples 0`, the first with `--schematic`, the second on the layout of commit 6c73dd9. Both calibrate to the same codes, since calibration runs zcal and its DAC, which stay schematic. The extracted driver reads 1.34 to 1.45 ohm lower over the whole grid. The follower current is not probed on the extracted netlist (its devices are renumbered), so the offset was not split between the followers' extracted geometry and the wiring. zcal's replica followers are schematic, so the calibration does not see it: it is an offset between the replica and the drawn followers, which the output-resistance rows carry at every corner.

In the extracted run the lowest reading is at amp 6, post 0 (data 0, pad P), 0.032 ohm below the lowest amp 7 end state, so the project's row `rout_extremes_at_code_ends` was missed at tt (`rout_extreme_inside_codes = 1`, `rout_low_end_margin_ohm = -0.032`). The extraction holds capacitance only, so we think the larger capacitance on the group and tail nodes slows the settling after each code step, and the 100 ns inside slots then read slightly low, but this was not checked. amp 6 has since joined the end states of the driver bench (see Driver bench).

### Failures met in the layout

Each of these was found by `make gds` or `signoff run signoff/tx_driver.toml` on the tree before the commit that is named with its fix.

**Generator cells drawn over each other.** The generator names its cells by a 30-bit hash of the parameters, and two device sizes gave the same name, so the second was drawn into the first's cell. The script names each device cell after its parameters (`device_cell`) and calls the generator's draw procedure itself (commit e8ccf41).

**A via2 with no cut.** Where a via2 tile overlapped a via1 tile of a stripe, the GDS that Magic wrote had no via2 cut, and LVS found the drop open. Drops on a strap keep 0.3 um from that strap's via1s, and every via lies on a 10 nm grid (commit e8ccf41).

**OUTP and GP shorted to VDDDRV.** The deep n-well ring of a follower lay in the channel under its row, so the ring's tap and its drop met other tracks. The follower channel starts 3 um lower (commit e8ccf41).

**Both follower bodies on one node.** Magic extracts an isolated p-well as a node of its own only when the p-well is painted inside the deep n-well (commit e8ccf41).

**Wrong substrate in the project's extraction.** Extracted cell by cell, Magic named the substrate OUTN and hung 6.7 pF on that pad. The layout is flattened before extraction, as signoff does, which gives VSS (commit e8ccf41).

**DRC.** Via pads standing out of 0.23 um gate bars and 0.3 um straps made notches (bars and straps are 0.26 and 0.4 um), the p-channel generator puts its gate contacts 45 nm further out than the n-channel one, the MIM capacitors' top-plate exits came too near their bottom plates, and the two deep n-wells were 5.6 um apart against 6.3 (commit e8ccf41).

**Pad drops over their via limit.** Gate and body drops took two of the alternating drop places of each pad device, and one drain drop on the p3 switches and the cascodes carried 0.27 to 0.35 mA a via2 cut against 0.267. Gate and body drop at the ends of a wider slot, and the p3 and p2 data switches use 4 um fingers and the cascodes 7 um fingers (commit e9e224f).

**OUTN's buses over bare substrate.** With the OUTN spine at the right end of the widest cluster row, OUTN carried 274 fF against OUTP's 240. Both spines stand in the middle of the cluster (commit e9e224f).

**Group and supply wiring over its limits.** The slice-group, tail and supply nets first ran on 0.4 um tracks and spines with one via2 at each track end, so dm_main carried 4.4 mA against 0.62 mA a track. Tracks, drops and spines are sized from the devices' currents, with 2 % to spare so that a track at exactly its current does not print OVER by rounding, and the script stops on a drop whose via column is taller than its track (commit 40fa246).

**A return-loss run that did not finish.** Two refinements of the sized wiring (the narrow tracks nearest the row, and plain wiring on the PMOS sources) left the driver_rl run at ff_cold with 1.2 nH unfinished after signoff's 5 minutes in two sign-off runs, and lowered `rl_4g_db` at ss_hot to 6.57 dB. Both were taken back (commit 6c73dd9), and the cause of the stalled run was not found.

## Return loss and overshoot

Two command benches hold the driver to the return-loss rows and to the overshoot row of the specification. Both read tx_driver from `$SIGNOFF_NETLIST` and probe nothing inside it, so they simulate the extracted driver.

### Return-loss bench

`python3 -m tellen.driver_rl` runs `benches/driver_rl/return_loss.sp`, which holds tx_driver and nothing else of the project, so the same bench serves the kind-analog configuration `signoff/tx_driver.toml`. The bias pins are fed by bench current sources at the ICAL and ITAIL that bias_dac gives at the corner's calibrated code. The code pins are tied by `spice/codes.sp` (1 ohm to VDDD or VSS a bit) to post 0, idle 0 and the corner's rtrim. MP, MN, PP and PN come from sources at the pre-driver's levels behind 75 ohm, the pre-driver's load resistors. We sweep four amp codes (0, 3, 6 and 7) and at each of them three states: data high (MP above MN), data low, and all four inputs at the level where MP and MN cross during a data edge. The control script sets each amp code by altering the tie resistors of `codes.sp`, so the code reaches tx_driver's pins as a real level, and it reads the code back from the ties after each sweep. The bench fails unless every code and state ran in order with its ties holding that code.

Each pad carries 200 fF of pad and ESD capacitance as an explicit capacitor, the channel model's `PAD_CAPACITANCE`, so that the value is exactly the channel's. The follower's isolated p-well sits on the pad, since its body is tied to the source, and its junction to the deep n-well on VDDDRV is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`, with the area and perimeter of the layout report. A bond wire of `lbond` (from `SIGNOFF_LBOND`, 0.4 or 1.2 nH) joins each pad to the port. The port is two 50 ohm arms from a 1 V differential source that meet at a tap on 100 pF, as the far-end termination does, so the pads keep their DC load and the followers their current.

The bench takes Zd = Vd / Id at the port, where Id is the differential-mode current (ip - in) / 2, and RL = -20 log10 |(Zd - 100) / (Zd + 100)|. The ac sweep runs from 0.1 to 4 GHz in 20 MHz steps, and 2 GHz belongs to both bands. `rl_2g_db` is the lowest value from 0.1 to 2 GHz over every amp code and state, and `rl_4g_db` the lowest from 2 to 4 GHz, so no code reads worse than the figure that the row judges. The bench also prints each code's worst value in both bands (`rl_2g_amp0_db` and so on), each state's worst over the codes, and the code (`rl_4g_worst_amp`) and frequency of each band's worst. Every worst value lies at the top of its band. A run with 10 MHz steps gave the same figures to the digits printed and took twice as long.

The bias inputs are the lane's values at each corner, kept in `tellen/driver_rl.py`. They come from a deck with bias_ref, bias_dac at the calibrated code with tx_driver as its load, and both pre-drivers behind cmos2cml, run with `scripts/blocksim.sh` at each corner on commit 0da60d7: ICAL, ITAIL and the static levels from its operating point, and the crossing level from a data step in a 2.5 ns transient.

| Corner inputs | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim, cal | 31, 81 | 5, 160 | 5, 88 | 56, 26 |
| ICAL, uA | 52.39 | 81.30 | 51.59 | 35.72 |
| ITAIL, uA | 99.38 | 81.98 | 86.98 | 120.64 |
| pre-driver high, low and crossing level, V | 1.296, 0.920, 1.200 | 1.227, 0.872, 1.134 | 1.217, 0.842, 1.139 | 1.366, 0.975, 1.269 |

The return-loss figures of the design are under Pad capacitance and in the README's results.

### Overshoot bench

`python3 -m tellen.driver_step` runs `benches/driver_step/step.sp`, the lane's output stage with the data made at the bench. A PWL source with 30 ps edges drives a kit buffer (sky130_fd_sc_hd__buf_2) and cmos2cml for each tap, the post stream one UI (250 ps) later, into `tx_output` (both pre-drivers with the post inputs crossed, bias_dac and tx_driver). bias_ref feeds every block as in the driver bench. The codes are amp 0, post 0, idle 0 and the corner's rtrim and cal. The pads see 200 fF, the 1.2 nH bond wire and the far end straight away, 50 ohm and 250 fF a side to a tap on 100 pF, with no line in between. The operating point is the long run of zeros, the data step is at 0.5 ns and the run ends at 4 ns.

The bench reads the far-end differential voltage. The settled level is its mean over the last 0.3 ns, which must span less than 1 % of the step. The peak is looked for between the step and that window, so a trace that only creeps up to its level has none. `overshoot_pct` is 100 (peak - settled) / settled, which is twice the overshoot as a share of the whole step from -settled to +settled. `step_rise_ps` is the 10 to 90 % time of that step.

The p-well junction of the return-loss deck is left out here, because the transient does badly with the kit's diode under KLU (78 CPU s against 8 s at tt), and with it the first step deck stopped at 3.3 ns with "timestep too small". With the junction the overshoot read 11.8 % against 14.4 % without it, on the schematic driver of commit 0da60d7.

| `signoff sim signoff/tellen.toml driver_step --samples 0`, extracted driver, commit e9e224f | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `overshoot_pct` (at most 10, stretch) | 3.51 | 12.11 | 11.64 | 0 |
| `step_rise_ps` | 119.2 | 134.8 | 106.1 | 110.0 |

The stretch row is missed at ss_hot and ss_cold (10.8 % at both in the README's results). The overshoot starts in the gate drive. In copies of the deck that saved more nodes (schematic driver, commit 0da60d7), the follower gates (GP less GN) overshot by 14.4 % of their settled value at tt and 22.2 % at ss_hot, as the pads did then, while the main pre-driver's output overshot by 0.1 %. At amp 7 the same tt deck gave 4.4 % (15 mV) against 14.4 % (12.5 mV) at amp 0, so the overshoot is about a fixed charge per edge, which weighs four times as much against the quarter swing of amp 0. The slice tail nodes dip and recover at every crossing of MP and MN, which fits such a charge, but that link was not proven. A passive model of the pad (a 50 ohm source with an 80 ps ramp, 0.4 to 1.25 pF, the bond wire and the far end, in Python) overshoots by at most 2.3 %, so the package alone does not explain it.

### CPU time

A return-loss run is twelve operating points and twelve ac sweeps of 196 points, and the operating points take about four fifths of it, about 750 Newton iterations each in gmin stepping. ngspice solves a fresh operating point for every ac analysis and takes `.nodeset` only from the netlist. Skipping the direct Newton iteration (`option noopiter`), a longer direct iteration (`itl1=400`) and source stepping in place of gmin stepping were tried on copies of the rendered deck and not kept: the first two saved nothing, and the third moved return loss by up to 0.035 dB and one of its steppings failed. The CPU time of both benches in CI is in the README's CPU table and the pending list.

### Attempts on the return-loss rows

The pad node of the first schematic carried 1.25 to 1.43 pF a side against the 0.6 pF that the design review assumed, and both rows were missed. Six attempts followed. The first three changed the schematic, each built on the one before and each kept, and were run with `signoff sim signoff/tellen.toml driver_rl --corner tt,ss_hot --at lbond=0.4n,1.2n --samples 0` on the schematic (commit f72d505, ss_cold and ff_cold before and after the third only). The others were run on the extracted driver with `signoff run signoff/tx_driver.toml`. No mismatch run of the driver bench was made for any attempt.

1. **Sink units of 3/0.5** (from 6/1, same W/L and ratio). The sinks' drain junction and overlap on the pad halve. The diode's mismatch doubles, worth up to 0.2 ohm of mean plus 3 sigma by estimate.
2. **Bypass units of 2.5/0.5** (from 5/0.5), with their gate-drive copies. At amp 0 the tail units that feed the bypass lose 100 mV of margin (247 to 147 mV at ss_hot) and 2.9 % of their current to it.
3. **Switch units of 4/0.15** (from 6/0.15), with their gate-drive copies. The switch at the low pad gains margin and the slice tail loses it (154 mV at ss_hot), and the output resistance rises by 0.4 to 0.6 ohm at tt.
4. **Pad devices beside the pad spines.** The first drawing spread the pad devices over the rows with every spine at the far left, 567 and 575 fF of pad metal. Pad devices at the left end of their rows next to two pad spines cut it to 395 and 355 fF (commit e8ccf41).
5. **Bypass gates off at amp 7, 140 um cascodes and the pad cluster** (commit e9e224f). VBY leaves VBP at amp 7, the PMOS cascodes go from 200 to 140 um with their reference XMPCD from 6.35 to 4.44 um (100 um would break the 50 mV headroom rule at ff_cold), and the floor plan and wiring of Layout put every pad device in one cluster with metal1 on half of each stripe of the pairs, sinks and cascodes. The pad metal fell to 213 fF a pad and rose to 237.5 fF with every drop within its via limits.
6. **One gate bar on the bias-gated pad devices.** Leaving out the drain-end gate bar on the sinks and bypass pairs gave 238.4 fF a pad with DRC and LVS clean (on the cascodes it split LVS), but `rl_4g_db` at ss_hot with 0.4 nH fell to 6.58 dB against 6.66 (`signoff sim signoff/tx_driver.toml driver_rl --corner ss_hot,tt --samples 0`). Both bars stay.

| `rl_2g_db`, `rl_4g_db`, dB | 0.4 nH, tt | 0.4 nH, ss_hot | 1.2 nH, tt | 1.2 nH, ss_hot |
|---|---|---|---|---|
| first schematic | 8.99, 4.64 | 7.73, 3.44 | 10.33, 4.60 | 9.00, 3.42 |
| attempt 1, schematic | 9.87, 5.36 | 8.64, 4.05 | 11.32, 5.34 | 10.14, 4.10 |
| attempt 2, schematic | 10.99, 6.34 | 10.12, 5.15 | 12.67, 6.37 | 12.12, 5.37 |
| attempt 3, schematic | 12.52, 6.99 | 11.37, 5.66 | 15.17, 7.44 | 14.19, 6.21 |
| attempt 4, extracted | 10.77, 5.74 | 10.11, 4.80 | 13.17, 5.98 | 12.40, 5.10 |
| attempt 5, extracted | 12.62, 7.41 | 12.55, 6.97 | 15.55, 7.96 | 16.22, 7.72 |
| attempt 5 with the wiring sized for its currents (commit 6c73dd9) | 12.47, 7.36 | 12.40, 6.93 | 15.33, 7.87 | 15.93, 7.63 |

After attempt 3 the driver's own capacitance on OUTP at tt was 487, 612 and 573 fF (data high, data low, crossing) against 764, 1025 and 936 fF, summed from operating points of a copy of the rendered return-loss deck, and only `rl_4g_db` at ss_hot with 0.4 nH was still missed on the schematic. The de-emphasis and supply rows stayed met at every corner run. Attempt 5 meets both rows at every corner and both bond wires on the extracted driver, and the design keeps it with the sized wiring. Its cost is the narrower cascode's headroom (see Headroom) and a few ohms of local-interconnect resistance in the half-metal stripes, which the capacitance-only extraction does not simulate.

### What is left

The pad metal is 239 fF a pad against the 120 fF that the design review set. Most of it is the pad devices' own stripes, straps and gate bars, to VSS (53 fF), VDDDRV (41 fF), the cascode's source node, the main group's data and bypass nodes and the gates. Candidates not tried: half metal on the followers (it adds source resistance to the output resistance and breaks the copy of zcal's replica), one gate bar on the data switches (their gates are fast nodes behind 75 ohm), and a tighter cluster row for the pairs, whose OUTP half is 95 um long.
