# Bias, calibration DAC, supply network and duty detector

The lane's bias starts in one current reference (`bias_ref`) whose current is a fixed fraction of VDDA over a res_high_po, so every CML swing follows VDDA alone. A calibration DAC (`bias_dac`) turns the cal code into the driver's sink current, a decoupling unit (`decap`) and the package network (`spice/supply.sp`) hold the rails, and the duty-cycle detector (`duty_det`) tells the sequencer which way to trim the clock. The block decks are plain ngspice decks in `benches/blocks/`, run as `scripts/blocksim.sh DECK CORNER`, and every figure names the deck, corner and commit of its run. No mismatch run was made of these decks, so every offset quoted here is systematic.

## Bias reference

`bias_ref` makes its current as a fixed fraction of VDDA over a res_high_po_0p35 resistor, the same poly and width as the CML loads. A divider of nine equal res_high_po_0p35 units (L = 20 um, about 188 kohm in all, 9.6 uA at tt) gives VREF = 5/9 VDDA, which is 1.0 V at tt. An error amplifier drives the mirror gate line PB so that the master unit, a 40/0.5 PMOS with its 40/0.5 cascode, forces VREF across RREF (res_high_po_0p35, L = 19.15 um, 20.0 kohm at tt). The current is then I = (5/9) VDDA / RREF, and the swing of a CML load is I times R_load = (5/9) VDDA times R_load / RREF. The ratio of two res_high_po_0p35 resistors (L = 21 um against 7 um, one operating point a corner) stays within 0.3 % over the corners, so the swing follows only VDDA. As an example, a 7 um load (7.92 kohm at tt) gives 0.396 V at tt and 0.377 V at ss_cold.

The amplifier is a five-transistor stage: an NMOS pair (8/1) with VR on the diode side, a PMOS mirror load (20/0.5) and an NMOS tail (5/2, about 40 uA) mirrored from the diode node NA. The load units run at the current density of the mirror units, so their diode node sits within 40 mV of PB and VR stays within 0.6 mV of VREF in every corner. The pair is wide because at ss_cold its inputs sit at 0.95 V and the tail node at 0.17 V. The loop has its dominant pole on PB, which carries the gates of 43 mirror devices (about 7 pF, estimated) and a 1.8 pF cap_mim_m3_1 to VDDA. The cap also holds the mirror Vsg through a supply step. The pole at VR (20 kohm with an estimated 0.1 pF) lies well above the unity-gain frequency, and a 5 % step of VDDA gives no overshoot.

Every output is a 40/0.5 mirror unit with a 40/0.5 cascode. The cascodes take their gate PC from a small diode (4/0.5) fed by an NMOS copy of a second mirror branch, which runs into the 5/2 diode at NA. The mirror keeps about 0.23 V of Vds, and an output holds its current down to VDDA - 0.4 V.

The amplifier tail and the cascode bias both come from NA, so the loop has a zero-current state. Start-up senses the delivered current with a cascoded half-unit copy (`MSD`, `MSDC`, 20/0.5 each) into a res_high_po_0p35 of 2.5 times RREF (`RSU`, L = 48 um), so SU sits at about 0.5 x VREF x 2.5 = 1.2 V at full current (a ratio of like resistors; 1.24, 1.17, 1.17 and 1.30 V at tt, ss_hot, ss_cold and ff_cold at the end of the bias_start_tb.sp runs), and crosses the trip of the kit-device inverter `MSB1P`/`MSB1N`, estimated at 0.8 V and not measured, at about two thirds of it. While SU is below the trip, SUB is high and three devices act together: `MSPD` (4/0.5) pulls the mirror gate line PB down, `MSPC` (4/0.5) pulls the cascode gates PC down, and `MSI` (1/1, gate from the second inverter's full-swing SUN) injects about 75 uA into NA (estimated from its size, not measured), which raises the amplifier tail. PB and PC must fall together, because with PB pulled down alone the cascodes held the current off until PC had crept down through its own NMOS copy, and the current then overshot five times. `MSPD` and `MSPC` are 1/2 and `MSI` is 1/1, weak on purpose, so that the loop's 40 uA tail can pull PB back once the current passes the trip. They bring the current up over 46 to 83 ns, and it peaks at 118 % of its final value at tt, 113 % at ss_hot, 121 % at ss_cold and ff_cold and 126 % at ff_cold_rchigh (`blocksim.sh bias_start_tb.sp CORNER` on commit bd757e4). The amplifier then sees VR below VREF and carries the loop the rest of the way. In normal operation SU sits near 1.2 V, SUB is low and the three start-up devices are off; the first inverter's PMOS is 1 um long to keep its leak small at that input.

| Port | Direction | Function |
|---|---|---|
| IOUT[39:0] | out | 50 uA each at tt, sourced into a diode-connected NMOS of the receiving cell |
| VDDA, VSS | supply | core about 200 uA plus the outputs |

| `blocksim.sh bias_tb.sp CORNER`, commit 3834107 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output current, uA | 50.00 | 41.21 | 43.98 | 60.68 |
| current against tt | | -17.6 % | -12.0 % | +21.4 % |
| res_high_po_0p35 of L = 7 um, kohm | 7.921 | 9.103 | 8.562 | 6.868 |
| current times that load (CML swing), V | 0.3960 | 0.3752 | 0.3766 | 0.4167 |
| swing against tt | | -5.3 % | -4.9 % | +5.2 % |
| output change, 0.5 V to VDDA - 0.4 V, against 0.9 V | -0.20 to +0.08 % | -0.18 to +0.08 % | -0.15 to +0.09 % | -0.19 to +0.08 % |
| output after a 5 % drop of VDDA in 2 ns, lowest and final | -5.43 %, -5.02 % | -5.34 %, -5.02 % | -5.69 %, -5.03 % | -5.46 %, -5.02 % |

The swing moves with VDDA (-5 % at the ss corners, +5 % at ff_cold), and the remaining 0.3 % comes from the resistor ratio and the amplifier offset. The current itself spreads with the resistor corner and its temperature coefficient, from -18 % to +21 %, and everything that sets a transconductance or a bandwidth from IREF sees that spread. The core draws about 200 uA (master, second copy and cascode bias branches of 50 uA each, tail about 40 uA, divider 10 uA, sense 4 uA).

A beta multiplier would not do here. Its current goes as 1/(mu R^2), and at ss_cold the higher mobility in the cold and the high res_high_po corner together left an earlier one 37 % low, so the clock swing fell to about 0.28 V a side and the CMOS divider after cml2cmos never started (see Design failures met).

## Calibration DAC

`bias_dac` takes 50 uA into a diode (W/L = 20/8, long so that the 1:1 NMOS copy with its drain 0.35 V lower stays within 0.6 %). That copy feeds a cascoded PMOS master of 25 large units (8/4, 2 uA each). ITAIL is 50 large units with cascodes (100 uA). ICAL is the sum of a fixed base and eight code bits:

| Part of ICAL | Units | Nominal |
|---|---|---|
| base, always on | 2 large | 4 uA |
| cal[6], cal[7] (coarse) | 16 and 32 large | 32 and 64 uA |
| cal[0] to cal[5] (fine) | 1 to 32 small | 1 to 32 uA |

The small units (1/4) cannot be mirrored straight from the large master, because at W = 1 um the kit's narrow-width effect nearly doubles the current per width. The fine bits therefore have their own master of 32 small units, fed by sixteen large units through an NMOS mirror (8/4 diode and copy), so a fine step is half a large unit by ratio of identical devices. Sixteen large units rather than one also let the fine gate line (about 3 pF) settle sixteen times faster at power-up. To change a range, change the `mult` of the base, coarse or fine instances, or the master count. Every unit has a cascode and a PMOS switch pair that steers its current either to ICAL or to VSS, so a unit's current does not depend on the code. The switch gates are cal and its complement made by two kit inverters on VDDD.

| Port | Direction | Function |
|---|---|---|
| cal[7:0] | in | CMOS code on VDDD, coarse cal[7:6], fine cal[5:0] |
| IREF | in | 50 uA from bias_ref |
| ICAL | out | 4 + 32 coarse + 1 fine uA into a diode-connected NMOS |
| ITAIL | out | 100 uA into a diode-connected NMOS |
| VDDA, VDDD, VSS | supply | |

| `blocksim.sh bias_tb.sp tt`, commit 352aea8 | Value |
|---|---|
| ITAIL | 99.38 uA |
| ICAL base, coarse step, fine step | 3.98, 31.80, 0.977 uA |
| ICAL at code 255 | 160.8 uA |
| fine step inside each coarse segment | 0.981 to 1.001 LSB |
| superposition check at the carries | 0.09 LSB |
| ICAL and ITAIL change between 0.5 V and 0.9 V at code 255 | 0.10 % and 0.008 % |
| VDDA current of the bench (both DACs and bias_ref) | 3.017 mA |

The bench's ICAL load is a 12/1 diode like tx_driver's, because a 2/1 diode left the top codes out of compliance (17 LSB of superposition error at 160 uA). The fine step is 1.7 % below 1/32 of the coarse step, which the overlap of the fine range over a coarse step absorbs. At ss_hot (same commit) the deck gives ITAIL 81.98 uA, base 3.28 uA, coarse step 26.23 uA, fine step 0.806 uA, a superposition error of 0.18 LSB and compliance figures of 0.19 % and 0.009 %.

The range is set by the calibration bridge. A fine step moves the follower current by 31 uA (0.977 uA of ICAL times tx_driver's 32), and code 0 gives 127 uA. The nominal calibrations of the driver bench land on index 26 at ff_cold and 96 at ss_hot of the 160 codes of the 32 x coarse + fine scale, which leaves room at both ends for the two SWAP searches, about 13 fine steps apart at 1 sigma in the mismatch runs of zcal_tb.sp, and for the sample-to-sample spread of their mean ("Output stage", Calibration range).

The bench finds every code by superposition. It solves code 0 and each bit alone, sums them, and then checks the sum against full operating points at codes 31, 32, 63, 64, 127, 128, 192 and 255. A direct operating point per code converges only through gmin stepping and took 56 s for the 256 codes. The fine DAC is monotonic by construction, since a larger code only adds units. The coarse step (32 uA, 32 fine steps) is smaller than the fine range (62 uA), so the code as a whole is not monotonic across a coarse carry, and the search must run coarse first, then fine. The whole DAC scales with IREF. The DAC's range was not run at ss_cold with `bias_tb.sp`.

## Start-up

`benches/blocks/powerup_tb.sp` starts the output stage from rest: bias_ref, both pre-drivers, bias_dac and tx_driver (the `tx_output` subcircuit), with `uic`, every supply ramped from 0 V in 5 ns, codes from kit buffers at the lane's tt codes (amp 7, post 5, cal 82, rtrim 30), static data 1 from a CML stage, and the pads into the channel's far-end termination (50 ohm each to a 100 pF tap) without the line. bias_ref drives 29 outputs as in the lane. The bench prints the last time at which either follower is more than 2 % from its final current, taken as the mean of the last 50 ns of the 1 us run, and the peaks of bias_ref's output into bias_dac and of the followers.

The chain is slow without help. PB, the DAC's master gate line (about 25 pF), falls at the 50 uA of its input, the driver's ITAIL line (about 36 pF) rises at 100 uA, PBIAS falls at 100 uA, and the fine master's line settles on its own small current, so the followers took 700 to 900 ns to reach their current before the boosts below (commit 504a660).

bias_dac has a start-up boost. A replica of two of the driver's tail units (MSR, 6/0.5) on the ITAIL pin pulls SUS against 120 kohm (RSS), so SUS stays high while the replica carries less than about 8 uA, two thirds of its final 12.5 uA. A NOR of SUB (SUS inverted) and a timer node tmr (150 kohm and about 1 pF from VDDA) drives SUD. SUD turns on MSPB (2/0.5) on PB, MSPC (4/0.5) on the cascode gates PC and MSPF (1/0.5) on the fine master's line PBF, so every output unit runs hot and the driver's ITAIL line is up about 55 ns after the start of the ramp at tt. SUD also turns on MSPI (4/0.15), which holds the ICAL pin low meanwhile. The ICAL line has less capacitance for its current than the ITAIL line, and without MSPI it overshot and drove the sinks at several times their current. It charges after the release, while PB returns. The boost ends when the ITAIL line is up, or when tmr passes the NOR's trip (about 90 ns after the ramp, estimated from the RC), whichever comes first. In any operating point tmr sits at VDDA, so the boost stays off whatever the ITAIL pin does (bias_tb.sp forces it to 0.5 V for the compliance figure). The trip current is an inverter's trip voltage over a res_high_po, and in the lane the replica current follows IREF, which is VDDA over the same kind of resistor, so the trip holds its share of the final current across corners. tx_driver pulls its own PBIAS line down in the same way (see the start-up section of "Output stage"). The boost and a fine master fed by sixteen large units add about 25 uA to each bias_dac's VDDA current.

| `blocksim.sh powerup_tb.sp CORNER`, commit c54b779 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| follower within 2 % of its final current, ns | 220 | 276 | 256 | 184 |
| peak follower current, mA | 11.1 | 7.80 | 10.2 | 16.2 |
| bias_ref output into bias_dac, final, uA | 50.0 | 41.2 | 44.0 | 60.7 |
| its peak, times final | 1.12 | 1.07 | 1.14 | 1.14 |

At tt, ss_hot and ss_cold the follower peak comes at the end of the ramp, when the followers charge the 100 pF tap. At ff_cold the ITAIL and ICAL lines overshoot after the release, and for about 30 ns the slices and sinks draw up to 16.2 mA through one follower. Its cause was not traced further. What sets the remaining time is PB's own return from the boost, with a time constant of about 25 ns (an estimated 25 pF against the master's 50 uA), which the ICAL and ITAIL lines follow.

The sequencer's first wait after reset must be at least 512 ns (64 cycles of the 125 MHz clock). The slowest settling time is 276 ns at ss_hot, so 512 ns is 1.9 times it, and the sequencer's own first wait of 1 us is 3.6 times it. Other cal codes were not run, and the margin is meant to cover them.

## Decoupling and package supply

One `decap` unit is a 10.0 pF main bank (six cap_mim_m3_1 of 30 x 27.5 um) and a damping branch of 23.7 ohm (fifteen res_high_po_5p73 of L = 5 um in parallel) in series with a 20.0 pF bank (twelve of the same MIM). The damping bank is twice the main bank, which puts the best damping at a peak impedance near 1.4 sqrt(L/C). Ten units in parallel give 2.37 ohm against sqrt(1 nH / 100 pF) = 3.2 ohm, and five give 4.7 ohm against 4.5 ohm, so one cell serves all three rails. A unit covers about 14,900 um^2 of MIM, and the 25 units about 0.37 mm^2.

The fifteen damping resistors are separate instances on purpose. ngspice as run by `blocksim.sh` ignores `mult`/`m` on the res_high_po_XpYY symbols (the wrapper subcircuit drops it), so a single instance with mult = 15 simulates as one 356 ohm resistor. The generic `res_high_po` and the MIM and FET symbols do honour `m`.

`spice/supply.sp` holds the package side: 1 nH with 0.1 ohm of wire and contact resistance from each package pin to its on-chip rail, two such wires in parallel on VSS, ten units on VDDA and on VDDDRV and five on VDDD. `supply_tb.sp` drives each on-chip rail against on-chip VSS with a 1 A ac current probe, with ideal {vdd} sources on the package pins. Q is given two ways: the centre frequency over the half-power width, and the peak impedance over sqrt(1 nH / main bank).

| Rail (`blocksim.sh supply_tb.sp tt`, commit 17452a9) | Peak | At | Q, half-power | Q, peak over sqrt(L/C) |
|---|---|---|---|---|
| VDDA, 100 pF | 3.75 ohm | 205 MHz | 0.69 | 1.19 |
| VDDDRV, 100 pF | 3.75 ohm | 205 MHz | 0.69 | 1.19 |
| VDDD, 50 pF | 5.97 ohm | 499 MHz | 1.23 | 1.33 |

![Rail impedance](supply_impedance.png)

The figure is made by `benches/blocks/supply_plot.py` from the data that `supply_tb.sp` writes at tt. The peaks sit below the 500 MHz and 712 MHz of a bare 1 nH wire with the main bank, because the damping bank adds capacitance near resonance and the shared VSS wires add 0.5 nH to each loop. The VDDA and VDDDRV curves have their highest point at 205 MHz, where all three rails move together against the VSS wires, and a second, lower bump near 330 MHz, their own loop. Single ss_hot and ff_cold runs of the same deck (same commit) gave Q (peak over sqrt(L/C)) of 1.05 to 1.36 and 1.39 to 1.41.

## Duty-cycle detector

`duty_det` taps the main mux clock pins. Its input stage is two NMOS pairs of 8/0.3 um on shared 2.5 kohm loads (res_high_po_1p41, L = 10.7 um) and a 300 uA tail. CHOP steers the tail to the straight pair (CHOP = 0) or to the crossed pair (CHOP = 1), so the chopping happens before any gain. The loads swing 0.75 V below VDDA. NMOS followers (16/0.15, 100 uA, in deep n-well with the body on the source) shift each side down to FX and FY, and two inverters in a row limit each to 0 V and VDDA. The first inverter (8/3 um at L = 0.15 um) has its trip near 0.75 V, close to the middle of FX at tt (0.41 to 1.09 V in a deck of duty_det alone on commit 71e4aac). The second (2/4 um) drives the filter. Each full-swing phase (A follows CKP, B follows CKN when CHOP = 0) drives a 45 kohm res_high_po and a 1.8 pF cap_mim_m3_1, for tau of about 84 ns at tt and 62 ns at the low resistor and capacitor corners. The filtered difference FA - FB is 2 VDDA (d - 0.5) for duty d.

Everything between the input pairs and the comparator is shared by the two CHOP states, so its offset flips sign with CHOP. The sequencer's mean of its two CHOP searches removes it, but the two searches lie apart by that offset, and from a 45 % or 55 % input the one further out must still end inside the dcc range. Most of that offset is the first inverters' trip mismatch and the followers' Vgs mismatch, turned into time by the slope of FX at the trip, so the input stage runs 300 uA into 2.5 kohm loads to steepen X and Y, and the inverters and followers are large. The offset that chopping keeps comes from the two input pairs, which are different devices in the two CHOP states.

The comparator is auto-zeroed by output offset storage. A preamplifier (8/0.5 pair, 50 uA, 20 kohm loads, gain about 6) drives two 200 fF storage capacitors. While zeroing, its two inputs both sit on FB and the far plates are held at 0.6 VDDD. While comparing, the first input moves to FA. A second stage (gain about 4, 100 fF on each output) follows, because a StrongARM latch straight on the floating storage nodes kicked them by 50 to 100 mV and reversed decisions. The latch feeds a NOR set-reset latch through two inverters, which keep the state of the set-reset latch off the latch nodes.

| CMPCLK | Detector |
|---|---|
| high | compares, FA on the preamplifier |
| falling edge | latch decides, DUTY_HI updates within 1 ns and holds for the whole period |
| low, from about 1 ns after the fall | zeroes the preamplifier (six kit delay buffers set the 1 ns) |

| Port | Direction | Function |
|---|---|---|
| CKP, CKN | in | CML clock at the main mux clock pins |
| CHOP | in | CMOS on VDDD, 1 exchanges the two phases at the input |
| CMPCLK | in | CMOS on VDDD, 15.6 MHz |
| DUTY_HI | out | CMOS on VDDD, 1 when the high phase of CKP is longer than half a period with CHOP = 0 |
| IREF | in | 50 uA |
| VDDA, VDDD, VSS | supply | |

The output is not demodulated. With CHOP = 1 the decision inverts, so DUTY_HI = 1 then means that the high phase of CKP is shorter than half a period, and the sequencer must read it inverted.

`duty_det_tb.sp` drives each detector from a CML stand-in for the clock buffer (W = 20 pair, 400 ohm loads, 1 mA tail, with a copy of the mux clock pair as its load), fed by 2 GHz pulses with 40 ps edges through 50 ohm. The duty is measured at the pins from the differential crossings. The filter capacitors start at their averages through `.ic`, and each case runs 21 cycles. The filtered difference is the mean of A - B over the last 16 cycles, which is the level the filter settles to. The comparator runs with the clock inputs static and the filter nodes forced from the bench, which isolates the comparator. Its recorded figures are of the detector's first form (2/0.15 um pairs on 6 kohm loads), and the deck was not run on the present detector. The figures of the present detector, with mismatch, come from the clock bench ("CML data and clock path", section Clock bench).

## Open points

- IREF spreads from -18 % (ss_hot) to +21 % (ff_cold) with the resistor corner, by design, so CML swings hold. The driver's tail current and the calibration DAC range follow that spread; the lane bench checks the cal search at each corner.
- duty_det draws about 0.77 mA at tt (a deck of duty_det alone, not kept, on commit 71e4aac), and each bias_dac about 90 uA by design (master 50 uA, cascode bias about 10 uA, fine master 16 uA, start-up sense about 13 uA) besides its ICAL and ITAIL. Together they exceed the 0.5 mA that the energy budget of the tellen-drive architecture (section Budgets) gives zcal, bias_dac and duty_det.
- After the output stage's start-up boost the followers peak at 16.2 mA at ff_cold for about 30 ns, while the overdriven ITAIL and ICAL lines settle. No limit was set on it. A boost that stops PB nearer its own level would lower it, but a pull-down through a PMOS held one threshold above VSS was too weak to help (see Design failures met).
- The zcal DAC copy has its ITAIL pin on VDDA, so its boost never acts and its ICALR line starts without help. It matters only if calibration begins before that line is up. The sequencer's first wait (startup_wait, 125 cycles, 1 us at reset) was not checked against that line, which was not simulated.
- No mismatch run was made for any block here, so the comparator offset, the DAC steps and the output spread of bias_ref are nominal figures.

## Design failures met

Each row names the commit that brought the fix. Where a row names a deck, the failure was seen in a run of that deck on the tree before it.

| Failure | Cause | Fix | Commit |
|---|---|---|---|
| at ss_cold the CMOS divider after cml2cmos never started (lane bench) | a beta-multiplier reference, whose current goes as 1/(mu R^2), was 37 % low there (31.5 uA in bias_tb.sp), and the clock swing fell to about 0.28 V a side | the current is 5/9 VDDA over a res_high_po, the same kind of resistor as the loads | 3834107 |
| with 4/0.5 pull-downs and a 2/0.5 injector bias_ref peaked at 306 % of its final current at tt, 284 % at ss_hot, 318 % at ff_cold and 401 % at ff_cold_rchigh (bias_start_tb.sp) | the current passed the trip while PB was still falling fast, and the loop's 40 uA tail could not pull PB back | weak start-up devices (1/2 pull-downs, 1/1 injector) | bd757e4 |
| in a power-up with a 2 ns ramp bias_ref was still off after 200 ns at tt (bias_start_tb.sp in its first form) | the 1/1 injector raised a tail of about 11 uA, which slewed the 9 pF gate line PB at about 1 V/us, and the cascode gates PC crept down through their NMOS copy | a resistor-sensed trip at two thirds of the current, pull-downs on PB and PC and a stronger injector while it is below | 588bc24 |
| bias_ref stayed at zero current at tt | the injector pulled the mirror gates down, but the cascode bias sat near VDDA - Vth and held every cascode off | inject into the NMOS diode node, which also pulls the cascode bias down through its NMOS copy | 17452a9 |
| start-up ended 0.4 to 1.7 us after the ramp, and at ff_cold the DAC outputs were still low at 3 us | the uncascoded sense device turned the injector off while the cascodes still blocked the core current | cascode the sense like the outputs | 17452a9 |
| at ss_cold the injector stayed on after start-up (SU at 0.62 V) | the weak pull-down (0.42/8, 6 uA) beat the sense at the low ss_cold current | pull-down 0.42/15 and a sense of 20 um | 17452a9 |
| ss runs stopped with "Pclm is not positive" | the ss models reject 0.42 um devices at L = 20 um | keep L at 15 um or less | 17452a9 |
| the followers took 700 to 900 ns to reach their current after a 5 ns ramp (powerup_tb.sp at tt, ss_cold and ff_cold) | PB (25 pF) fell on 50 uA, the driver's ITAIL line (36 pF) and PBIAS (22 pF) moved on 100 uA, the fine master line on 2 uA | boost on PB, PC and PBF in bias_dac until the ITAIL line is up, PBIAS pull-down in tx_driver, fine master on four large units | 504a660 |
| with the bias_dac boost alone the followers took 323 ns at tt and peaked at 17 mA | PBIAS still fell on 100 uA, and the fine master's line (2.4 pF on 2 uA, an estimated 44 ns time constant) came back slowly while ICAL was overdriven | PBIAS pull-down in tx_driver (312 ns), then the fine master on four large units (179 ns) | 504a660 |
| a boost that also released on the ICAL line, with a weaker PB pull-down (1/0.5), left the ITAIL line stalled at 0.23 V for 100 ns at tt | the ICAL line charges about twice as fast for its capacitance and released the boost first | release on the ITAIL line alone, pull-down 4/0.5 | 504a660 |
| with the boost the followers peaked at 14.4 mA at tt and 20.4 mA at ff_cold (powerup_tb.sp) | the ICAL line charged faster than the ITAIL line and overshot to 1.0 V, and PB came back slowly from 0.28 V | MSPI holds the ICAL pin low during the boost and MSPB went from 4/0.5 to 2/0.5: peaks 9.7 and 14.8 mA, settling 13 to 20 ns longer | 504a660 |
| bias_tb.sp's compliance figures read 767 % and 785 % with the boost | the figure forces the ITAIL pin to 0.5 V, which the boost's sense takes for an uncharged line | boost gated by a 90 ns timer that sits at VDDA in any operating point | 504a660 |
| a PMOS in series with MSPB, to stop the pull-down about one threshold above VSS, lengthened the start to 400 ns at tt | with its well on PB its threshold left too little pull-down current | dropped | 504a660 |
| the decap damping resistor was 356 ohm instead of 23.7 ohm | ngspice drops `mult` on res_high_po_XpYY instances | fifteen separate instances | 17452a9 |
| fine DAC step 0.48 uA instead of 0.25 uA | narrow-width effect between 1 um and 8 um units | a separate fine master of identical small units | 17452a9 |
| ITAIL 1.8 % low | the NMOS copy of IREF sat at 0.6 V Vds against 0.96 V on the diode | L = 8 um for the diode and its copy (0.6 % left) | 17452a9 |
| a 256-point code sweep took 56 s | each operating point needed gmin stepping | superposition of single bits, checked at the carries | 17452a9 |
| a differential amplifier with current-mirror load cannot limit the clock (found from device sweeps before it was drawn) | with its inputs near 1.6 V the NMOS drains cannot go below about 1 V, while the PMOS diode needs 0.8 to 1 V | followers down to the inverter trip, then inverters | 17452a9 |
| the limited phases were stuck high or low | 12 uA followers slewed 0.8 V/ns, and a 6 kohm load on 0.69 um poly gave 150 ps | 50 uA followers and 0.35 um poly | 17452a9 |
| comparator decisions reversed | latch kickback of 50 to 100 mV onto the floating storage nodes | a second stage and 100 fF on the latch inputs | 17452a9 |
| comparator repeated its last decision | the set-reset NAND inputs loaded the latch nodes unequally by state | two inverters and a NOR set-reset latch | 17452a9 |
| ss_cold runs stopped in the kit's dlygate4sd3_1 | its 0.42/0.5 hvt PMOS fails the ss model check | six clkdlybuf4s25_1 | 17452a9 |
| the comparator part of the bench ran ten times slower with the 2 GHz sources stopped | a flat pulse source keeps its breakpoints every 250 ps | flat pulses get a 2 s period | 17452a9 |
| in the clock bench trip0 - trip1 spread by 1.1 to 3.3 % at 1 sigma over the corners, so a CHOP search ran past the end of the dcc range | the first inverters' trip mismatch (about 11 mV with 2/1 um) and the followers' Vgs mismatch, turned into time by FX edges of about 3 mV/ps behind 7.5 kohm loads | 300 uA tail into 2.5 kohm loads on 1.41 um poly, 8/0.3 um pairs, 100 uA follower sinks, 16 um followers, 8/3 um first and 2/4 um second inverters | 71e4aac |
| A and B fell short of the rails at ss_cold (0 to 0.63 V) | FX spanned 0.26 to 0.93 V against a 0.75 V trip, so it crossed on its flat top | the same change: faster X and FX edges reach the trip well before their final level | 71e4aac |
