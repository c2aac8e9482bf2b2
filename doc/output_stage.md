# Output stage

The lane's output is a differential super-buffer after the one described in "5 Gb/s Laser-Driver GaAs IC" (section "Output driver"). Each pad is the source of a follower, so the output resistance is the follower's 1/gm, and the data only moves currents that are switched into the pads. Three cells make it up: `tx_driver` (followers, slices, gate drive, sources and sinks), `predrv` (one for the main tap and one, with crossed inputs, for the post tap) and `zcal` (the replica bridge that sets the follower current against a trimmed resistor).

Every figure below names its deck and corner. The decks are `benches/blocks/driver_tb.sp` and `benches/blocks/zcal_tb.sp`, run with `scripts/blocksim.sh`. The zcal figures at ss_hot, ss_cold and ff_cold come from copies of `zcal_tb.sp` in which only `ical_drv` was set to that corner's driver ICAL, and they say so. No mismatch run was made.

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

Each slice's tail is split into 7, 3, 6 and 12 units of 6.25 uA (W = 6, L = 0.5 each). The 7 units always feed the switch pair, and amp[0], amp[1] and amp[2] move the 3, 6 and 12 units from the bypass pair to the switch pair, so the switched share runs from 7/28 = 25 % to 28/28 in equal steps of 3/28. A bypass pair (W = 5, L = 0.5, gate VBP) splits its current equally between the two pads, so the pad common mode and the follower current stay put across amp codes and in idle. idle = 1 puts every unit on the bypass. Select switches (W = 0.5 per unit, L = 0.15) steer each unit, and kit standard cells on VDDD decode the codes.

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

`predrv` is two CML stages on VDDA: a 2 mA pair with 300 ohm loads that keeps the load on the CML mux light, and a 5 mA pair (48 um) whose 75 ohm loads hang from a common node VC. VC sits about 0.5 V below VDDA (two res_high_po in parallel, decoupled by a 0.8 pF MIM), which puts the high level at 1.29 V at tt and 1.13 V at ss_hot (driver_tb.sp). That level sets the slice tail node one switch Vgs lower, and was chosen so that the tail units and the switches share the headroom at ss_hot. Each predrv takes 50 uA into IREF and 7 mA from VDDA. The 5 mA stage was chosen over 4 mA because the slice switches (6 um each, about 0.4 pF per output with the gate-drive copy) made its edge the slowest in the chain.

## Gate drive and rtrim

GP and GN are loaded by a fixed res_high_po_5p73 and six binary branches of res_high_po_0p35 with PMOS switches. rtrim bit k = 1 opens branch k, so the load rises with the code. The range is -14 % to +20 % around the middle code in steps of about 0.54 %, and the driver bench finds 265 ohm at 25 C at code 30 for tt, 6 for the ss corners and 57 for ff_cold. A bleed (36 um, L = 0.15, 4 fingers) holds the top of the gate drive about 40 mV below VDDA at tt and 30 mV at ss_hot. The gate-drive nodes carry about 180 fF (found by an ac probe in a scratch copy of the bench at tt), which gives a pad edge of about 115 ps from 10 to 90 % in a scratch transient at tt.

Every resistor is its own instance with mult = 1, and parallel resistors are drawn one by one (the trim branches, the predrv loads), because this ngspice ignores `mult` on the fixed-width res_high_po symbols. That behaviour is a known note of the simulator and was not re-run here. The netlists were checked to hold no resistor with mult above 1.

## Calibration bridge (zcal)

Two replica followers (MR1, MR2) are single 3 um fingers of the main follower, also in deep n-well, with a common gate VG about 0.27 V below VDDA. Each has a sink of 1.4 I_F/24, made of 56/15 of ICALR (so 64/24 ICALR in the driver's terms) plus 7 units of IREF (1.4 x 15.6 uA, the driver's 0.375 mA offset over 24). A reference current of 0.8 I_F/24 (32/15 ICALR plus 4 IREF units, through a 1:1 PMOS mirror) enters REFT1 when SWAP = 0, crosses the trimmed reference R_ref into REP1 and leaves through REP1's sink. So REP1 runs at 0.6 I_F/24 and REP2 at 1.4 I_F/24, which is (I_F +- delta)/24 with delta = 0.4 I_F, and REP1 sits higher than REP2.

The nets to read in an operating point are those of the zcal instance (`xz` in the bench):

| SWAP | replica difference | reference drop | ZCMP = 1 when |
|---|---|---|---|
| 0 | V(REP1) - V(REP2) | V(REFT1) - V(REP1) | difference > drop |
| 1 | V(REP2) - V(REP1) | V(REFT2) - V(REP2) | difference < drop |

The difference exceeds the drop when the replica's resistance is above the reference, and then the cal code must rise. With SWAP = 1 the reference current moves to REFT2 and the comparator's decision inverts, so the sequencer reads it inverted and averages the two searches.

R_ref is trimmed to 24 times about 52.5 ohm, chosen so that calibration puts the main driver's small-signal output resistance on 50 ohm at tt. Its size comes from two measured ratios. The replica's chord resistance over 2 delta is 2.0 % above its small-signal resistance (zcal_tb.sp, tt: 1282.0 ohm against 1256.1 ohm at the crossing, so 53.42 and 52.34 ohm per finger), and the main driver at about the same current density reads about 4 % lower again, because the pad node carries the source, sink and switch conductances and the bias-line coupling described below. The bench prints the R_ref that would cross exactly at the driver's 50 ohm ICAL (1260.4 ohm at tt).

| zcal_tb.sp, tt | Value |
|---|---|
| rtrim found at 25 C | 30 |
| R_ref at 25 C | 1262.9 ohm (52.62 ohm per finger) |
| ICALR where difference and drop are equal | 25.87 uA (driver's 50 ohm ICAL: 26.11 uA) |
| difference = drop at that point | 81.5 mV |
| replica currents | 54.7 and 118.3 uA, reference 64.5 uA |
| chord over 2 delta, small-signal at the mean current | 1282.0 and 1256.1 ohm, ratio 1.021 |
| decisions at +1 mV, SWAP 0 and 1 | 1, 0 |
| decisions at -1 mV, SWAP 0 and 1 | 0, 1 |
| supply | VDDA 0.33 mA, VDDD 0.07 mA, VDDDRV 0.25 mA, IREF 50 uA |

Since 1 % of output resistance is about 0.8 mV of bridge at tt, a 0.5 mV comparator offset is 0.6 % of output resistance.

### Setting rtrim against RCAL

At production test a 50 ohm 0.1 % resistor goes on RCAL at 25 C. RCAL is then low, so zcal enters test: VG is pulled down (the replicas are off), the replica sinks are off, and the reference current runs REFT1, R_ref, REP1 and out to RCAL. A PMOS copy of the reference mirror (96 units against its 4, behind steering switches at the same current density) adds 24.2 times the reference current into RCAL, so the comparator sees V(REFT1) - V(REP1) against V(RCAL), and balance means R_ref = 25.2 x 50 ohm. ZCMP = 1 asks for a higher code. Without the resistor, a weak pull-up keeps RCAL at VDDA and zcal in mission mode.

The lane bench should do this step at the corner's process and 25 C: put 50 ohm and the pad capacitance on RCAL, set ICALR to its default code, run one operating point per rtrim code of a 6-step binary search and compare V(xz.REFT1) - V(xz.REP1) with V(RCAL), taking the highest code where V(RCAL) is still larger (zcal_tb.sp does this). A 200 ns transient with CMPCLK running then checks the comparator's sense a little either side of that code (zcal_tb.sp runs one code below and two above with SWAP = 0, about 0.6 mV each way). One code is 0.54 % of R_ref, about 0.45 mV of bridge, which is below the comparator offset seen at the slow corners, so a single-code check through the comparator needs both SWAP states averaged. Then the bench opens RCAL and moves to the corner's temperature.

### Across corners

| Copy of zcal_tb.sp | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rtrim from zcal (from the driver's 265 ohm rule) | 30 (30) | 6 (6) | 6 (6) | 57 (57) |
| R_ref at 25 C, ohm | 1262.9 | 1262.5 | 1262.4 | 1260.7 |
| RCAL current ratio | 25.21 | 25.24 | 25.21 | 25.19 |
| R_ref at the corner's temperature, ohm | 1264.6 | 1322.4 | 1239.8 | 1236.8 |
| R_ref for the driver's 50 ohm ICAL, ohm | 1260.4 | 1256.4 | 1251.0 | 1300.1 |
| ICALR at the crossing, uA | 25.87 | 36.81 | 24.61 | 19.30 |
| driver ICAL for 50 ohm (driver_tb.sp), uA | 26.11 | 42.89 | 24.00 | 16.86 |
| estimated calibrated output resistance, ohm | 50.2 | 52.9 | 49.6 | 47.6 |
| chord over small-signal | 1.021 | 1.018 | 1.019 | 1.022 |

The estimate uses the driver bench's own slope (its mean output resistance at 1.05 times the calibrated ICAL) as a power law. Most of the ss_hot error is the resistor's temperature coefficient (R_ref is 4.7 % higher at 105 C than at 25 C), and ff_cold adds a replica offset that no longer matches the driver's (0.42 mA in the driver against 0.375 mA in the replica).

## Headroom

Margins are Vds - Vdsat at amp 7, post 0 with the calibrated ICAL, the worse of the two data states (driver_tb.sp).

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
| de-emphasis at post 11, transient at the bit centre, dB | 6.26 | 6.16 | 6.63 | 6.12 |
| settled swing in the 4 Gb/s transient, mVppd | 694 | 684 | 679 | 697 |
| VDDA, VDDD, VDDDRV, mA | 15.38, 0.00, 10.44 | 14.91, 0.00, 12.30 | 14.96, 0.00, 9.96 | 15.89, 0.00, 9.45 |

Both sides read the same by symmetry. The VDDA figure includes both pre-drivers (7 mA each). Output resistance is 1/(Re(1/Z) - 1/50) from a 1 A ac probe at 10 MHz with the far-end 50 ohm in place. The transient de-emphasis is lower than the static one because the first bit after a transition is read at its centre, about 125 ps after the crossing, where the edge is not complete. A timed scratch run of the driver deck took 53 s of CPU at tt.

### Calibration range

bias_dac gives ICAL = 9.94 + 7.954 coarse + 0.248 fine uA at tt, scaled by its reference by +5 % at ss_hot, -37 % at ss_cold and +10 % at ff_cold. Keeping 8 fine codes at each end, the usable range is 11.92 to 47.45 uA at tt, 12.52 to 49.82 at ss_hot, 7.51 to 29.89 at ss_cold and 13.11 to 52.19 at ff_cold. With the sinks at 50 x ICAL and the PMOS sources at 2.85 mA, ss_hot needed 53.2 uA and ff_cold 15.7 uA (driver_tb.sp with those values), and no offset fits both, since the needed ICAL spans more than the DAC's ratio after the corner scaling. At 64 x ICAL and 3.15 mA of PMOS source the needed ICAL sits inside every range with spare codes beyond the 8:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ICAL needed, uA (driver_tb.sp) | 26.11 | 42.89 | 24.00 | 16.86 |
| fine codes beyond the 8 to the near end | 57 | 27 | 38 | 14 |

These use the bench's fixed ITAIL of 100 uA. In the lane ITAIL comes from the same reference as the DAC, so the slice current and the PMOS sources scale with it, and with them the follower's offset.

## Failures met and their fixes

**Follower current below 2 mA.** With the 96 um follower, calibration set 1.46 and 1.60 mA at tt. The follower was cut to 72 um (3 um fingers, which the replica copies).

**Tail margin at ss_hot after the follower change.** The 72 um follower needs about 0.09 V more Vgs at ss_hot, and the tail margin fell to 24 mV. The tail units went from 3 um by 1 um to 6 um by 0.5 um (Vdsat from 0.15 to 0.09 V, same gate area), the switches from 4 to 6 um, and the pre-driver high level was moved so that tails and switches share what is left (95 and 101 mV at ss_hot).

**Slow gate drive.** The gate-drive nodes carried 280 fF, 89 fF of it the drain of the wide L = 0.5 bleed. A short folded bleed and folded gate-drive copies brought it to 180 fF, and the pre-driver's output stage went from 4 to 5 mA.

**PMOS sources 11 % low at the ss corners.** The NMOS that sets the PMOS reference had its drain held by a 2.3 um cascode on VBP and sat at 80 mV of Vds at ss_cold. That cascode now has the slice switch's current density, so the reference NMOS sits at the tail node level and the sources carry the same mirror error as the slice tails. The follower offset then moves by 0.26 to 0.42 mA across corners instead of 0.19 to 0.45 mA.

**Calibration range.** See above. The sink ratio went from 50 to 64 and the PMOS sources from 57 to 63 units, and the replica's ratios in zcal followed.

**rtrim against a 50 ohm RCAL.** The previous bench used 24 x 52.3 ohm on RCAL. A 96-unit copy of the reference mirror now feeds RCAL in test. Its first switch was a PMOS passing RCAL's 0.1 V, which left the copy in triode by a process-dependent amount (the ratio moved by 7 % between ss and tt). The copy now sits behind PMOS switches at the same current density as the reference's steering switch, so both mirror outputs see the same Vsd, and the ratio stays within 0.2 % across corners.

## Open problems

- Output resistance depends on the data state by 1.8 % at tt and 3.7 % at ss_hot and ff_cold. At ss_hot most of it is the gate-drive load's temperature coefficient, which makes the gate swing 4.7 % larger than the pad swing at 105 C. At ff_cold most of it is 10 MHz coupling of the low pad into ITAIL through the slice tails' drain capacitance (a 1 uF ideal capacitor on ITAIL in a scratch copy moved the low-pad value from 48.1 to 50.2 ohm).
- The comparator's decision at -1 mV is wrong in SWAP = 0 at ss_hot and ss_cold, and in test mode it is wrong at -0.6 mV (ss_hot), -0.5 mV (ss_cold) and +0.7 mV (ff_cold). Its offset is therefore above the 0.5 mV aimed for at those corners, and differs between the two SWAP states, so averaging the two searches leaves part of it.
- The slice tail current follows the tail node voltage, because the tail diode's drain is held at 0.77 VDDA minus a Vgs. It is 4 % low at ss_hot and 1.5 % high at ff_cold, and it moves the swing and the follower offset with it.
- The driver's bias lines start slowly. ITAIL carries the gates of every slice tail and bias copy (about 1.3 mm of gate width, several pF, estimated from the netlist) and is charged by bias_dac's 100 uA, and bias_dac's own PMOS master gate line (25 units of 8/4) is charged from a 50 uA input. A power-up run of the lane (`doc/lane.md`) showed the driver still nearly off 80 ns after a 5 ns supply ramp at every corner. On a board this costs a start-up of the order of a microsecond, well inside bring-up, but it keeps the lane bench on an operating point. A start-up aid on these lines, as bias_ref now has, is not built.
