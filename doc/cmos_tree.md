# CMOS serialiser and clock divider

The 2 GHz CML clock is turned into a full-swing CMOS clock by cml2cmos, and a ripple chain of four
TSPC divide-by-two stages (clk_div) makes 1 GHz, 500, 250 and 125 MHz from it. The 16:2 tree
(ser_tree) is fourteen copies of one cell, ser_mux2, in three stages: 16:8 at 250 MHz, 8:4 at
500 MHz and 4:2 at 1 GHz. Its two 2 Gb/s outputs, EVEN and ODD, go through cmos2cml to the CML
retime. Everything runs on VDDD except the CML stages of cml2cmos and cmos2cml, which sit on VDDA.

The figures below come from the block benches in `benches/blocks`, run with `scripts/blocksim.sh`,
and each names its deck and corner. A few figures that explain a sizing choice come from scratch
decks that were not kept, and say so.

## Cells and blocks

| name | kind | ports |
|---|---|---|
| tspc_div2 | leaf, cells/tspc_div2.sch | CK RSTB Q QB VDDD VSS |
| ser_mux2 | leaf, cells/ser_mux2.sch | D0 D1 CK CKB Y VDDD VSS |
| cml2cmos | leaf, cells/cml2cmos.sch | CKP CKN CK2G IREF VDDA VDDD VSS |
| cmos2cml | leaf, cells/cmos2cml.sch | D QP QN IREF VDDA VDDD VSS |
| clk_div | spice/divider.sp | CK2G RSTB CK1G CK1GB CK500 CK500B CK250 CK250B CK125 CK125B VDDD VSS |
| ser_tree | spice/tree.sp | D0 to D15, CK1G CK1GB CK500 CK500B CK250 CK250B EVEN ODD VDDD VSS |

cml2cmos and each cmos2cml take 50 uA into IREF.

**tspc_div2** is the nine-transistor TSPC flip-flop with its state fed back as D. The master
(MP1, MP2, MN1) follows the inverted state while CK is low, the precharged stage (MP3, MN2, MN3)
evaluates on the rising edge, and the slave (MP4, MN4, MN5) drives the state node N3. Q is one
inverter from N3, behind an always-on pass gate that stands in for the first of the two inverters
on the QB side, so Q and QB switch together. The slave pull-up is 2.5 um and the clocked pull-down
0.84 um, which brings the rise and fall of N3 within about 20 ps of each other. The evaluate stack is 1.5 um, sized
for 2 GHz at ss_hot. In a scratch deck the cell still divided a 3.5 GHz clock at ss_hot.

RSTB low holds the master node high, cuts its pull-down, and pulls N3 high, so Q is low. The reset
is static, which matters because every stage after the first gets no clock while reset is low.
With the master held high the precharged node is discharged in every high phase, so the slave
agrees with the reset pull-up and nothing fights. After release the state toggles on the first
rising edge that follows a full low phase, so every divided clock starts on a known 2 GHz edge.

**ser_mux2** has three static latches and a select. D0 and D1 change shortly after CK rises. A
latch on each input closes when CK falls, which is the capture edge of the stage. A second latch
on the D1 side closes when CK rises and holds D1 for the next half period. The select is two
clocked inverters: the D0 side drives Y while CK is low and the D1 side while CK is high, so Y
carries D0 then D1 and changes at both clock edges. An inverter in front of the D0 latch keeps both
paths non-inverting. The select PMOS are 2.1 um so that Y rises and falls in about the same time,
and the keepers are minimum width, so the latches hold through the 2 ns phases of the 250 MHz
stage. The output inverter (1 and 2 um) drives the next stage and 3 fF of wire, or cmos2cml.

**cml2cmos** has a CML input stage on VDDA (2 um pair, 200 uA tail from IREF, 2.5 kohm
res_high_po loads), so the clock net only sees two small gates. Each output is coupled through a
50 fF cap_mim_m3_1 into an inverter that a 50 kohm res_high_po holds at its own trip point. The
crossing therefore sits at the inverter threshold at every corner and the duty follows the input.
A second pair of inverters, tied by a weak cross-coupled pair, squares the signal, and a 1/2 um
inverter drives CK2G. CK2G is in phase with CKP.

**cmos2cml** makes DP and DN from D with matched delays (two inverters against a pass gate and
one inverter) and switches a 3 um pair with the full CMOS swing. The 200 uA tail is four times
the IREF diode, and the 2 kohm res_high_po loads give 0.4 V per side with the common mode 0.2 V
below VDDA. QP follows D.

## Divider and tree clocks

The four TSPC stages form a ripple chain in which each stage is clocked by the raw Q of the stage
before it, ahead of any driver. Each output pair is driven by kit clock inverters (clkinv_4, and
inv_2 for 125 MHz) with a cross-coupled pair of clkinv_1 that holds true and complement together.
RSTB is buffered once (buf_2) for all four stages.

The tree needs more than the right frequencies. At each stage boundary the data are launched by
the slower clock, which is itself made from the faster one through a TSPC stage, so the launch
lags the capture clock by the TSPC clock-to-Q, the clock driver and the select-to-Y delay of the
mux. That lag scales with process and temperature, while swapping CK and CKB only moves the
capture by a fixed half period. We therefore delay the capture clocks with kit clock delay cells
(clkdlybuf4s15), which track the launch path across corners:

- CK1G and CK1GB go through four delay cells, so the 4:2 latches close in the middle of the bit
  launched on CK500 (which itself carries one delay cell),
- CK500 and CK500B go through one delay cell, which moves the 8:4 capture towards the middle of the
  bit launched on CK250,
- CK250 needs none, as the flops in front of the tree launch early in its 4 ns cycle.

The last delay cell on 1 GHz is the stronger clkdlybuf4s15_2, which keeps CK1G near 50 % duty.

## Serial order

Word bit i of the 250 MHz cycle n leaves as serial bit 16 n + i. Since every ser_mux2 sends D0
first, each stage pairs lines whose bit numbers differ by half the span of the stage before it.
EVEN then carries bits 0, 2, 4 ... 14 of each word and ODD bits 1, 3 ... 15, with the EVEN bit of
each pair first.

| 16:8 cell | D0 | D1 | 8:4 cell | D0 | D1 | 4:2 cell | D0 | D1 |
|---|---|---|---|---|---|---|---|---|
| xa0 | D0 | D8 | xb0 | xa0 (0, 8) | xa1 (4, 12) | xc0, EVEN | xb0 | xb1 |
| xa1 | D4 | D12 | xb1 | xa2 (2, 10) | xa3 (6, 14) | xc1, ODD | xb2 | xb3 |
| xa2 | D2 | D10 | xb2 | xa4 (1, 9) | xa5 (5, 13) | | | |
| xa3 | D6 | D14 | xb3 | xa6 (3, 11) | xa7 (7, 15) | | | |
| xa4 | D1 | D9 | | | | | | |
| xa5 | D5 | D13 | | | | | | |
| xa6 | D3 | D11 | | | | | | |
| xa7 | D7 | D15 | | | | | | |

For example, xb0 puts out bits 0, 4, 8, 12 and xb1 bits 2, 6, 10, 14, so xc0 sends 0, 2, 4 ... 14.
tree_tb sends eight distinct words through the tree (A5C3, 0001, 8000, 1234, FFFF, 5A3C, EDCB,
7FFE, each held for one 250 MHz cycle), rebuilds the serial stream from EVEN and ODD and compares
all 128 bits with the word bits in order.

## Stage boundary margins

A margin is measured at the pins of the catching cells. For every transition of every data net at
a boundary, the setup margin is the time to the next capture edge and the hold margin the time
since the previous one. The capture edge is the CK fall and CKB rise of the catching stage, and
the earlier of the two counts for setup and the later for hold, so skew between them is charged
to the margin. Each figure is the worst over all nets and all transitions from 6 ns to the end of
the run. The required margin is 25 % of the catching stage's clock period, which is the bit time
of the data it catches. The latches' own setup and hold times were not characterised separately.
The order check shows that they fit inside these margins at the three corners run.

| boundary | need (ps) | tt setup / hold | ss_hot setup / hold | ff_cold setup / hold |
|---|---|---|---|---|
| flops (CK250) to 16:8 | 1000 | 1742 / 2195 | 1631 / 2256 | 1799 / 2151 |
| 16:8 to 8:4 | 500 | 761 / 1183 | 664 / 1229 | 811 / 1143 |
| 8:4 to 4:2 | 250 | 479 / 471 | 464 / 456 | 488 / 469 |

All figures are in ps, from tree_tb at the corner named, with 0 order errors in 128 bits at each
corner. ss_cold was not run, and no mismatch run was made. The first boundary is a bench boundary: in the lane the RTL drives the
D pins through its bridges and kit buffers, so its timing there is the lane's to check.

## Other measured figures

| figure | value | deck, corner |
|---|---|---|
| CK2G duty | 50.1 % (tt), 51.7 % (ss_hot), 49.1 % (ff_cold) | divider_tb |
| CK1G / CK1GB duty | 48.8 / 49.8 % (tt), 49.1 / 51.5 % (ss_hot), 48.7 / 49.3 % (ff_cold) | divider_tb |
| CK500, CK250, CK125 duty | 50.5, 49.8, 49.5 % | divider_tb, tt |
| skew of CK1GB against CK1G, at the rising / falling CK1G edge | -12 / +6 ps | divider_tb, tt |
| largest skew of any complement pair | 24 ps (tt, CK500), 42 ps (ss_hot, CK250), 25 ps (ff_cold, CK250) | divider_tb |
| CK2G rising edge to CK1G rise | 707 ps (tt), 946 ps (ss_hot), 563 ps (ff_cold) | divider_tb |
| CK2G rising edge to CK500, CK250, CK125 rise | 570, 643, 764 ps | divider_tb, tt |
| the same after a second reset, released 250 ps later in the 2 GHz cycle | within 5.1 ps at each corner | divider_tb |
| outputs during reset | below 0.1 uV | divider_tb, tt |
| CK1G edge to EVEN/ODD edge (median) | 119 ps (tt), 153 ps (ss_hot), 92 ps (ff_cold) | tree_tb |
| largest EVEN or ODD edge offset from that median | 24 ps (tt), 23 ps (ss_hot), 24 ps (ff_cold) | tree_tb |
| skew between EVEN and ODD edges of the same slot | 13 ps (tt), 21 ps (ss_hot), 9 ps (ff_cold) | tree_tb |
| cmos2cml swing per side, common mode below VDDA | 395 mV, 198 mV | cmos2cml_tb, tt |
| cmos2cml differential rise / fall, 20 to 80 % | 30 / 34 ps | cmos2cml_tb, tt |
| cmos2cml overshoot per side from the gate swing | 37 mV | cmos2cml_tb, tt |
| cmos2cml delay D to crossing, spread over 40 PRBS bits | 83 to 86 ps, 3.3 ps | cmos2cml_tb, tt |
| cmos2cml swing per side at ss_hot / ff_cold | 446 / 345 mV | cmos2cml_tb |
| VDDD: cml2cmos and clk_div / tree / two cmos2cml | 805 / 146 / 19 uA | tree_tb, tt |
| VDDA: cml2cmos / two cmos2cml | 190 / 384 uA | tree_tb, tt |

The cmos2cml benches feed IREF from a fixed 50 uA, so the swing there follows the res_high_po
corner. In the lane IREF comes from bias_ref, whose current goes as the inverse of the same
resistor, which holds the swing near 0.4 V.

## Benches

| deck | what it does | CPU time |
|---|---|---|
| divider_tb | CML clock through 1 kohm per side into cml2cmos and clk_div, the tree (data tied low) and a phase_det stand-in as loads, reset released twice | 241 s (tt), 215 s (ss_hot), 270 s (ff_cold) |
| tree_tb | the same clock path, 16 kit dfxtp_1 flops on CK250 fed from PWL words through 1 kohm, ser_tree, and two cmos2cml each loaded by a CML latch input stand-in, with tree_decode.py checking order and margins | 448 s (tt), 442 s (ss_hot), 444 s (ff_cold) |
| cmos2cml_tb | 40 PRBS7 bits at 2 Gb/s through two kit inverters into cmos2cml, loaded by a 2/0.15 um pair with a 200 uA tail | 3.8 s (tt), 3.2 s (ss_hot), 4.6 s (ff_cold) |

CPU times are user plus system time of the whole blocksim run. bias_ref is stood
in for by a PMOS mirror from an ideal 50 uA, and the phase_det clock input by a kit inv_4 and
5 fF.

## Design failures

**4:2 boundary.** In the first tree run (scratch deck, tt) the 4:2 latches had 100 ps of setup
margin against the 250 ps needed, and four bits came out wrong. The 8:4 outputs changed 270 to
414 ps after a rising CK1G edge (TSPC clock to Q, a clkbuf_4 driver, the 8:4 select), close to the
falling edge on which the 4:2 latches close. Swapping CK and CKB would have helped at one corner
and failed at the other, since it moves the capture by a fixed 500 ps. The fix was the delay cells
in the 1 GHz path. One more went into the 500 MHz path, because the 8:4 setup margin was 564 ps at
tt (scratch deck) and would have shrunk towards its 500 ps limit at ss_hot.

**1 GHz duty.** The same run showed CK1G at 59 % duty, with CK1GB 67 ps away from CK1G at one
edge. The TSPC state node rose 58 ps later than it fell, because the slave pull-up fought the
clocked pull-down until the precharged node had discharged, and the minimum-width pass gate on the
Q side made it worse. Widening the evaluate stack and the slave pull-up, narrowing the slave
pull-down and widening the pass gate brought Q and QB within about 10 ps of each other. The kit
inv_4 output drivers, whose hvt PMOS rise slowly, were replaced by clkinv_4.

**Y rise and fall.** With 1.26 um select PMOS, Y fell about 45 ps later than it rose at 1 GHz
(scratch deck, tt), which showed up as data-dependent edges on EVEN and ODD. At 2.1 um the two are
within about 10 ps.

## Connecting the blocks

- CK1G at the clk_div pin already contains the delay cells. phase_det must take CK1G from that pin,
  and its replica then needs only the 4:2 select and output stage, which matches what the tree
  does.
- EVEN and ODD change about 120 ps (tt) after each CK1G edge. Adding the CK1G delay from
  divider_tb gives about 830 ps after a rising CK2G edge at tt, 1100 ps at ss_hot and 655 ps at
  ff_cold. That spread of about 445 ps is larger than the 250 ps first estimated for this
  boundary, because of the delay cells. rphase picks between edges 250 ps apart, so any spread is
  covered as long as phase_det decides correctly at each corner.
- CK250 must also clock the RTL's 32:16 stage. tree_tb loads it with the 16 flops, and the lane's
  bridges add no load. CK125 carries 10 fF of estimated wire in clk_div.
- The D pins expect CMOS levels that change early in the CK250 cycle, as the kit flops in tree_tb
  do (195 to 260 ps after the rising edge at tt).
