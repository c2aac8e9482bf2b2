# Crossed corners

Sign-off holds the lane to four corners: tt at 1.8 V and 25 °C, ss at 1.71 V at both ends of the
temperature range with high resistors and capacitors, and ff at 1.89 V and -20 °C with low ones.
It also runs the lane's PRBS rows at ff_hot_lowv (ff, 1.71 V, 105 °C, low resistors and
capacitors). The specification allows more than that. Any process corner can meet any supply from 1.71 to
1.89 V and any temperature from -20 to 105 °C, and the kit's resistor and capacitor corners move
independently of the transistors. We ran the shortest block bench of each leaf once at the
crossings where that block is most likely to break, outside sign-off, and read its figures
against the block's own note. These runs look for weak spots and are not part of sign-off.

Every figure below comes from a `scripts/blocksim.sh` run on the tree of commit e9bc30b, which
added this note, unless a section names a later commit (58241b1, c7a9a06, 6673e99, bd757e4 and
1924235 added runs), one run a deck and crossing, with nominal devices (no mismatch). Most benches feed IREF from ideal 50 uA sources, so
at a crossing with low resistors a CML swing comes out smaller than in the lane, where bias_ref
raises IREF as its resistor falls. Where that matters, a scratch copy of the bench with every
IREF source scaled to the bias_ref current of that crossing (from bias_tb) was run as well, and
the tables say so. The schematics of bias_dac, duty_det, predrv and tx_driver changed while these
runs went on. Each run used the netlists present when it started, and all driver_tb runs in the
tables used the same tx_driver and predrv.

## Crossings

`scripts/blocksim.sh` takes these names beside the four locked corners.

| Name | FETs | VDD, V | °C | Resistors, capacitors | What it stresses |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 1.71 | 105 | low | leakage on dynamic nodes at the lowest supply |
| ff_cold_lowv | ff | 1.71 | -20 | low | fast devices at low supply |
| ff_hot | ff | 1.89 | 105 | low | leakage at the highest supply |
| ss_cold_highv, ss_hot_highv | ss | 1.89 | -20, 105 | high | slow devices with the most headroom |
| sf_hot, sf_cold | sf | 1.8 | 105, -20 | nominal | slow NMOS against fast PMOS |
| fs_hot, fs_cold | fs | 1.8 | 105, -20 | nominal | fast NMOS against slow PMOS |
| ss_hot_rclow, ss_cold_rclow | ss | 1.71 | 105, -20 | low | slow devices with small loads and more IREF |
| ff_hot_rchigh, ff_cold_rchigh | ff | 1.89 | 105, -20 | high | fast devices with large loads and less IREF |
| tt_rhigh_clow, tt_rlow_chigh | tt | 1.8 | 25 | resistors and capacitors apart | damping of the supply network |

The divider and the TSPC stages were run where they are slow and where they leak, the CML cells
where their resistors and transistors pull apart, phase_det and the retime chain at the skewed
corners, and the passive blocks at the resistor and capacitor corners.

## Benches and run time

CPU time is user plus system time of one `blocksim.sh` run at tt, after the blocksim change
described below for the six decks rerun at tt (cmos2cml_tb, bias_tb, driver_tb, phase_det_tb,
clk_in_tb, retime_tb) and before it for the others. Other simulations ran at the same time (load
average 6 to 9 on 8 cores), so two runs of one deck can differ by a third.

| Deck | Blocks it is the shortest bench for | CPU s at tt |
|---|---|---|
| supply_tb | decap | 1.3 |
| cmos2cml_tb | cmos2cml | 3.8 |
| bias_start_tb | bias_ref start-up | 3.9 |
| bias_tb | bias_ref, bias_dac | 32.4 |
| zcal_tb | zcal | 67.5 |
| driver_tb | tx_driver, predrv | 105.4 |
| phase_det_tb | phase_det | 125.9 |
| clk_in_tb | clk_in, clk_buf | 156.1 |
| retime_tb | cml_latch, cml_mux2 | 192.8 |
| divider_tb | cml2cmos, tspc_div2 | 276.6 |
| duty_det_tb | duty_det | 306.5 |
| tree_tb | ser_mux2 | 553.4 |

word_tb was not run, since it exercises no leaf cell (the RTL word source and kit buffers only).

## blocksim and signoff disagreed on multi-finger devices

The first crossed runs of retime_tb stopped before the first time step at ff_cold_rchigh, with
"u0 at current temperature is not positive" for the clock pair of a cml_latch (nfet_01v8,
W = 6 um, nf = 2). One-device decks showed the same stop at the locked ff_cold, at ff_cold_lowv and
at ff_hot_lowv, for W = 6 and nf = 2 only (W = 6 and nf = 1 passes, as do tt, ss, sf and fs).
`blocksim.sh` ran ngspice without the settings that signoff writes into its own `.spiceinit`, and
without `ngbehavior=hsa` this ngspice picks the model bin of a multi-finger device by its total
width while BSIM4 evaluates the bin at the width of one finger. A W = 6, nf = 2 device then runs
on the 5 to 7 um bin at 3 um, where the ff parameters go negative. Every multi-finger device was
affected (cml_latch, cml_mux2, clk_buf, clk_in, phase_det, predrv, tx_driver), quietly at tt, ss,
sf and fs.

`blocksim.sh` now writes signoff's settings (`ngbehavior=hsa`, `ng_nomodcheck`, `norefvalue`,
`numdgt=10`, one thread) into each run folder, and fails a run whose log shows a fatal model check
or an aborted analysis, since ngspice exits with status 0 then and the deck goes on to print stale
figures. With those settings the same device runs at ff_cold, and retime_tb at tt moves from a 330
to a 325 mV eye. Figures in "CML data and clock path" and "Output stage" that came from blocksim
before this change carry the old modelling. Every bench with a multi-finger device (retime_tb,
phase_det_tb, clk_in_tb, driver_tb) was rerun after the change, and only those runs are quoted
below. The decks without one (supply_tb, cmos2cml_tb, bias_tb, bias_start_tb, divider_tb, tree_tb,
zcal_tb, duty_det_tb) were partly run before it. cmos2cml_tb at tt gave the same figures to the last
printed digit both ways, and bias_tb at tt the same output and DAC currents within 0.02 % (with a
changed bias_dac netlist in the second run). One side effect: driver_tb at tt now prints its ical_ua
line without a value (the runs at the crossings print it).

## Results

### decap and the supply network (supply_tb)

| Crossing | VDDA and VDDDRV peak | Q | VDDD peak | Q |
|---|---|---|---|---|
| tt | 3.75 ohm at 205 MHz | 1.19 | 5.97 ohm at 499 MHz | 1.33 |
| ss_hot_rclow | 4.31 ohm at 213 MHz | 1.36 | 6.29 ohm at 491 MHz | 1.41 |
| ff_cold_rchigh | 3.34 ohm at 200 MHz | 1.06 | 5.94 ohm at 511 MHz | 1.33 |
| tt_rhigh_clow | 3.93 ohm at 220 MHz | 1.24 | 6.47 ohm at 551 MHz | 1.45 |
| tt_rlow_chigh | 3.64 ohm at 191 MHz | 1.15 | 5.54 ohm at 453 MHz | 1.24 |

Q is the peak over sqrt(L/C) of the main bank. It stays below 1.45 against the limit of 2 that
the architecture sets for the damping.

### cmos2cml (cmos2cml_tb)

| Crossing | Swing per side, mV | Common mode below VDDA, mV | Rise / fall, ps | D to crossing, ps | Data-dependent spread, ps |
|---|---|---|---|---|---|
| tt | 395 | 198 | 30 / 34 | 83 to 86 | 3.3 |
| sf_hot | 413 | 207 | 31 / 35 | 83 to 84 | 0.3 |
| sf_cold | 392 | 196 | 29 / 34 | 82 to 83 | 1.8 |
| fs_hot | 407 | 203 | 32 / 35 | 85 to 94 | 8.5 |
| fs_cold | 386 | 193 | 31 / 34 | 82 to 89 | 6.6 |
| ss_hot_rclow | 337 | 169 | 30 / 31 | 99 to 109 | 9.6 |
| ss_cold_rclow | 321 | 161 | 29 / 29 | 99 to 109 | 10.0 |
| ff_cold_rchigh | 457 | 228 | 34 / 42 | 71 to 72 | 1.7 |
| ff_hot_lowv | 355 | 177 | 27 / 30 | 77 to 83 | 5.7 |
| ss_cold_highv | 437 | 218 | 34 / 38 | 90 to 93 | 2.9 |

Nothing failed. The low swings at the rclow crossings follow from the bench's fixed 50 uA. bias_ref
gives 55.0 and 58.6 uA there (bias_tb), which brings the swing back to about 0.38 V.

### bias_ref and bias_dac (bias_tb, bias_start_tb)

| Crossing | IREF, uA | IREF times a 7 um load, V | Start-up to 90 %, ns | Start-up peak |
|---|---|---|---|---|
| tt | 50.00 | 0.396 | 13.7 | 306 % |
| ss_hot_rclow | 54.96 | 0.376 | not run | not run |
| ss_cold_rclow | 58.64 | 0.377 | 15.4 | 244 % |
| ff_cold_rchigh | 45.50 | 0.416 | 12.2 | 400 % |
| ss_cold_highv | 48.63 | 0.416 | 13.4 | 375 % |
| ff_hot_lowv | 51.42 | 0.375 | 13.7 | 244 % |

The swing holds within 5.2 % of tt, as at the locked corners, since it follows VDDA alone. Two
figures stand out. The start-up peak reaches four times the final current at ff_cold_rchigh,
against 2.9 to 3.2 times at the locked corners.

bias_ref's start-up devices were then made weak (see "Bias reference" in "Bias, calibration DAC,
supply network and duty detector"), and bias_start_tb was run again on the new netlist at the
same crossings (blocksim runs made after that change):

| Crossing | Start-up to 90 %, ns | Start-up peak |
|---|---|---|
| tt | 62.0 | 118 % |
| ss_hot_rclow | 78.3 | 111 % |
| ss_cold_rclow | 73.9 | 118 % |
| ff_cold_rchigh | 49.3 | 126 % |
| ss_cold_highv | 59.6 | 126 % |
| ff_hot_lowv | 63.8 | 110 % |

The second figure is the DAC compliance figure of bias_tb, the change of ICAL and
ITAIL at code 255 between 0.9 and 0.5 V on the outputs, is 0.003 % at tt, ss_hot and ff_cold but
450 to 1160 % at the five crossings, all run before the blocksim change. A scratch copy of the
deck that also prints each operating point, run at ff_hot_lowv after the change, gives 0.0047 %
and steady currents at 0.5, 0.7 and 0.9 V. The bias_dac schematic had changed in between as well,
so this run does not tell which of the two removed the large figures, and bias_tb itself was not
rerun at the crossings.

### cml2cmos and tspc_div2 (divider_tb)

| Crossing | CK2G duty | CK1G / CK1GB duty | Other duties | Worst complement skew, ps | CK2G to CK1G, ps | Second reset against first, ps | Outputs in reset, uV |
|---|---|---|---|---|---|---|---|
| tt | 50.1 % | 48.8 / 49.8 % | 49.5 to 50.9 % | 24 | 707 | 4.8 | 0.07 |
| ff_hot_lowv | 50.8 % | 48.9 / 50.3 % | 49.5 to 51.2 % | 31 | 676 | 4.1 | 0.93 |
| sf_hot | 49.7 % | 47.5 / 49.8 % | 49.3 to 50.8 % | 24 | 715 | 4.8 | 0.10 |
| fs_hot | 52.5 % | 51.5 / 52.5 % | 49.7 to 51.9 % | 67 | 718 | 2.3 | 0.69 |
| ss_hot_rclow | 52.4 % | 49.1 / 51.6 % | 49.4 to 51.7 % | 42 | 946 | 5.3 | 0.08 |
| sf_cold | 48.0 % | 46.4 / 47.6 % | 48.5 to 50.0 % | 60 | 748 | 2.9 | 0.05 |

Every output ran at its frequency. The divider starts on the same 2 GHz edge after a second reset
released 250 ps later in the cycle, and stays quiet in reset, at every crossing. Leakage at
ff_hot_lowv lifts the outputs in reset to about 1 uV and does not disturb the dynamic nodes at
125 MHz. The worst complement skew, 67 ps on CK250 at fs_hot, comes from the kit clock inverters
with slow PMOS, and sits well inside the 500 ps margin that the 16:8 boundary keeps. sf_cold
gives the lowest duties, 48.0 % on CK2G and 46.4 % on CK1G, which shortens every other 2 Gb/s bit
of EVEN and ODD by about 36 ps. tree_tb and retime_tb were not run at sf_cold, so the effect on
the 4:2 and retime margins is not measured. The sf_cold row comes from a run after the blocksim
change, the others from runs before it.

### ser_mux2 (tree_tb)

| Crossing | Order errors in 128 bits | 16:8 setup / hold, ps (need 1000) | 8:4 setup / hold, ps (need 500) | 4:2 setup / hold, ps (need 250) | CK1G to EVEN/ODD, ps | EVEN to ODD skew, ps |
|---|---|---|---|---|---|---|
| tt | 0 | 1742 / 2195 | 761 / 1183 | 479 / 471 | 119 | 13 |
| fs_hot | 0 | 1742 / 2160 | 709 / 1174 | 446 / 469 | 121 | 22 |

The margins are measured as in "CMOS serialiser and clock divider". The tt row comes from a run
before the blocksim change, the fs_hot row from one after it. At fs_hot, with the largest
complement skew of the divider runs, every boundary keeps at least 196 ps more than it needs.

### cml_latch and cml_mux2 (retime_tb)

Copy a of the bench changes its data about 60 ps after the rising sampling edge of RPHASE 0 and
copy b 250 ps later, so the rule of phase_det picks RPHASE 1 for copy a and 0 for copy b.

| Crossing, IREF | At the RPHASE of the rule: setup / hold, ps, errors, MAIN eye, mV | At the other RPHASE: hold, ps, errors, MAIN eye, mV |
|---|---|---|
| tt, 50 uA | 190 / 309, 0, 324 to 325 | 59, 0, 324 to 325 |
| ss_hot (locked), 50 uA | 211 / 289, 0, 338 to 339 | 39, 0, 338 to 339 |
| sf_hot, 50 uA | 195 / 305, 0, 271 to 272 | 55, 0, 271 |
| fs_hot, 50 uA | 198 / 302, 0, 261 to 262 | 52, 0, 261 to 262 |
| ff_cold_rchigh, 50 uA | 193 / 307, 0, 426 | 56, 0, 426 |
| ss_cold_rclow, 58.6 uA (scaled copy) | 174 / 325, 0, 309 to 310 | 75, 0, 309 to 310 |
| ss_hot_rclow, 50 uA | 184 / 316, 13 errors in copy a, 48 (a), 214 (b) | 66, 13 errors in copy a, 9 (a), 39 (b) |
| ss_hot_rclow, 55.0 uA (scaled copy) | 183 / 317, 0, 120 to 124 | 67, 13 errors in copy a, 40 (a), 126 (b) |

Errors count serial-order and post-delay errors together over 40 to 43 bits per case.

**Open: the retime chain at ss_hot_rclow.** Slow transistors with low resistors close the MAIN eye
from 339 mV (ss_hot) to 120 mV at the lane's IREF, and with the bench's own 50 uA the chain gives
wrong bits. The resistors are not the cause. A one-resistor deck shows the latch load tracking
bias_ref's reference within 1 % at every corner run (0.0498 of it at tt, 0.0503 at ss_hot_rclow).
The cause is the steering. In operating points with static 0.38 V inputs (scratch deck, IREF scaled
as above), the output swing of cml_mux2 is 90 % of its tail current times its load at tt, 86 % at
ss_hot and 76 % at ss_hot_rclow, because bias_ref there puts 31 % more current than at ss_hot
through equally slow 12 um input pairs and the input swing no longer turns the off side fully off. A
tracking cml_latch still reaches 96 %. With 20 um input pairs the mux reaches 91 % at ss_hot_rclow,
and a scratch copy of retime_tb whose three muxes have 20 um input pairs gives 0 errors at both
RPHASE settings there, with a MAIN eye of 168 to 179 mV.

The same scratch copy gives 0 errors at tt and ss_hot too, with MAIN eyes of 362 and 386 mV
(325 and 339 with 12 um pairs), MAIN switching 5 to 7 ps later after the clock edge and the
select delay 1 ps longer at tt. That width was then put into cml_mux2 (see the CML data and
clock path note), and the lane at tt and ss_hot was run with it, but the crossings were not run
again with it. The eye at ss_hot_rclow also stays at half of its ss_hot value, so the latches need a
look as well. Until then the chain at ss_hot_rclow
depends on phase_det choosing the right RPHASE, since the other one gives errors.

Before the blocksim change the same deck showed 0 errors and a 150 mV eye at ss_hot_rclow with
50 uA. The old modelling hid this.

With the 20 um pairs in cml_mux2 the crossing was run again (retime_tb and a copy with every IREF
source scaled to 55 uA, `blocksim.sh` runs at ss_hot_rclow made after the cml_mux2 change):

| Crossing, IREF | At the RPHASE of the rule: setup / hold, ps, errors, MAIN eye, mV | At the other RPHASE: hold, ps, errors, MAIN eye, mV |
|---|---|---|
| ss_hot_rclow, 55.0 uA (scaled copy) | 186 / 314, 0, 169 to 180 | 64, 0, 169 to 180 |
| ss_hot_rclow, 50 uA | copy a: 187 / 313, 9 order and 4 post-delay errors, 87; copy b: 187 / 313, 0, 258 | copy a: 63, 0, 131; copy b: 63, 10 order and 4 post-delay errors, 75 |

At the IREF that bias_ref gives in the lane at this crossing the chain now makes no error at either
RPHASE. With the bench's fixed 50 uA, 10 % below it, every case at RPHASE 1 fails whichever copy,
so the failure follows the select path's timing at low swing and not the data phase. The lane
never meets that case, since bias_ref raises IREF as the load resistors fall. The MAIN eye at
ss_hot_rclow is still half of that at ss_hot (339 mV) and is listed below.

retime_lane_tb clocks, feeds and loads the chain as the lane does and takes its IREF from
bias_ref. With the lvt data pairs (commit 34c43e8) it gives a MAIN eye of 601 mV at ff_hot_lowv
and 637 mV at ss_hot_rclow, with no error in 167 bits at either (Results in "CML data and clock
path", whose Design failures give the cause of the eye that ff_hot_lowv closed before). retime_tb
was not run at either crossing with those pairs.

### phase_det (phase_det_tb)

EARLY at each CK1G delay step, against the replica transition time from the sampling edge. The rule
gives 1 between -125 and +125 ps. The detector's own window is set by the delay that its three CML
buffers add to the replica, which moves with the resistor and capacitor corners (see phase_det in
the CML data and clock path note), so a step within about 25 ps of the rule's edges can decide
against the rule. We therefore also give the margin of each decision, the time from the replica
transition to the sampling edge that it picks (the rising edge for EARLY = 0, the falling edge for
EARLY = 1). A decision by the rule leaves at least 125 ps, and retime_tb decodes with 39 to 75 ps at
every crossing above.

The detector as it stands has 6 um track and 10 um hold pairs in its latches, 12 um XOR pairs and
2.3 x 2.3 um MIM loads in its delay line (commit 919afcb). It was run at the four locked corners and
at ss_hot_rclow and ff_cold_rchigh, each run `scripts/blocksim.sh
benches/blocks/phase_det_tb.sp CORNER` at 919afcb, and the same runs were made with the earlier
sizes (3 um track, 5 um hold and 3 um XOR pairs, 3 x 3 um MIM loads) at 3c3ba75 for comparison.

Each cell gives the earlier sizes first and the present ones second. CPU s is user plus system time,
with a second simulation running during most of the runs.

| Corner | Added delay, ps | Decisions against the rule | Smallest margin, ps | CPU s |
|---|---|---|---|---|
| tt | 124.8 / 97.2 | none / none | 140 / 140 | 298 / 325 |
| ss_hot | 166.4 / 127.6 | 1 wrong, 1 undecided / 2 undecided | 107 / 108 | 289 / 252 |
| ss_cold | 151.4 / 115.1 | 2 wrong / 1 wrong, 1 undecided | 108 / 108 | 305 / 307 |
| ff_cold | 93.9 / 74.8 | 2 wrong / 2 wrong | 104 / 104 | 330 / 320 |
| ss_hot_rclow | 105.5 / 85.5 | 4 wrong / 2 wrong | 9 / 115 | 305 / 334 |
| ff_cold_rchigh | 148.5 / 112.2 | 2 wrong / 2 wrong | 116 / 117 | 343 / 290 |

The decisions at each step, as the replica transition from the sampling edge in ps and EARLY (u for
a step where EARLY was still changing after 5 ns, * for a decision against the rule):

| Corner | Step 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt | 174: 0 | 236: 0 | -201: 0 | -140: 0 | -77: 1 | -15: 1 | 48: 1 | 110: 1 |
| ss_hot | 222: 0 | -216: 0 | -142: u | -79: 1 | -17: 1 | 46: 1 | 108: u | 170: 0 |
| ss_cold | -250: 0 | -188: 0 | -142: u | -79: 1 | -17: 1 | 46: 1 | 108: 0 * | 171: 0 |
| ff_cold | 146: 1 * | 209: 0 | -228: 0 | -166: 0 | -109: 0 * | -47: 1 | 16: 1 | 78: 1 |
| ss_hot_rclow | 249: 0 | -189: 0 | -116: 0 * | -53: 1 | 10: 1 | 72: 1 | 135: 1 * | 197: 0 |
| ff_cold_rchigh | 123: 0 * | 185: 0 | 248: 0 | -190: 0 | -133: 1 * | -70: 1 | -8: 1 | 55: 1 |

The earlier sizes decided against the rule at every corner but tt as well, since their window moved
with the delay line in the same way. With the present sizes the smallest margin is 104 ps over the
six runs. At ss_hot_rclow with every IREF source of the bench scaled to the lane's 55.0 uA (a
scratch copy of the deck, same commit) EARLY was 1 at -52, 11 and 73 ps, 0 at -250, -187, -114
(against the rule) and 198 ps, and still changing at 136 ps, with a smallest margin of 114 ps and
84.9 ps of added delay (239 CPU s).

The ports and every device on CKP, CKN and CK1G are unchanged, and so are the latch clock pairs that
load the select copy, so the detector's input capacitance on the clock net and on CK1G did not move.
No tail or mirror changed, and the detector still draws 2.5 mA. The select copy's delay moved from
22.3 to 22.7 ps to 21.6 to 21.9 ps at tt. `signoff sim signoff/tellen.toml clock --corner tt
--samples 0` at 919afcb, which loads the clock net with phase_det, gave duty errors after trim of
-0.35 and +0.32 % from the 45 and 55 % inputs, dcc codes of +14 and -14 and a duty_det_offset_pct of
0.062, against -0.34 and +0.32 %, the same codes and 0.079 with the phase_det netlist of 3c3ba75 in
its place. The run took 102.0 CPU s against 88.6 s. The comparator trip, with the clock stopped,
took 7.7 s of that rise, so the load of other simulations accounts for at least part of it.

The earlier sizes were also run at these crossings, and none of them was repeated with the present
sizes:

| Crossing | Steps | Wrong decisions | EARLY still changing after 5 ns | Replica delay, ps |
|---|---|---|---|---|
| sf_hot | 8 | 0 | none | 199.4 |
| fs_hot | 8 | 0 | at -134 and +116 ps | 208.8 |
| sf_cold | 8 | 0 | at -135 and +115 ps | 190.1 |
| fs_cold | 8 | 0 | none | 191.3 |

At fs_hot and sf_cold the two steps that fell within 10 ps of the rule's edges had not settled by
the end of the step. Either RPHASE then leaves about 115 ps or more between the data and the
sampling edge.

**EARLY stuck at 0 at ss_hot_rclow.** With the earlier sizes EARLY stayed 0 at every step at
ss_hot_rclow, four of eight decisions wrong and a margin of 9 ps, with the bench's 50 uA and, in an
earlier run of the scaled copy, with 55.0 uA (EARLY 0 at -115, -52, 10 and 73 ps), so training would have set rphase on a dead detector. A 3 um
pair at 200 uA needs 1.02 V of Vgs there, and the detector's stages swing only about 0.3 V (the
sampling clock 0.30 V differential), which does not turn the off side of such a pair off. In a
scratch copy of the bench that also writes waveforms (not kept), at the +9 ps step, latches C and B
held the same value at every closing of latch D where they should differ, and the XOR gave -0.12 to
-0.15 V there, its outputs moving between 1.47 and 1.60 V and between 1.51 and 1.63 V. The XOR's
select pair sits under its data pairs at the same CML level, with 0.1 to 0.3 V of Vds (0.03 to 0.3 V
with the present sizes). An earlier scratch change that moved B down by 0.44 V for the select pair
gave the XOR 0.22 V of swing but no decision, because the latches still did not hold their samples.
The latch track and hold pairs were doubled and the XOR pairs made 12 um, which brings Vgs at 200 uA
to 0.89 and 0.80 V. In the same scratch bench with the present sizes, C and B differ at D's closing,
the XOR gives 0.27 V there (outputs 1.47 to 1.69 and 1.40 to 1.64 V) and latch D 0.30 V. At tt the
XOR gives 0.37 V at D's closing, against 0.28 V with the earlier sizes. The wider latches sample
earlier in the clock edge, and the delay line's MIM loads went from 3 x 3 to 2.3 x 2.3 um to centre
the window at tt again.

### Other blocks

These blocks were run and not changed.

**tx_driver and predrv (driver_tb).** Output resistance per side in the two static states after
the bench's own calibration to a 50 ohm mean, amp 7 and post 0, margins as Vds - Vdsat.

| Crossing | rtrim | Rout high / low, ohm | Follower, mA | Swing, mVppd | Tail margin, mV | Switch margin, mV | PMOS source margin, mV | PMOS cascode margin, mV | Post 11, static / transient, dB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 51.13 / 48.87 | 2.13 / 2.04 | 692 | 269 | 130 | 139 | 162 | 6.89 / 6.34 |
| sf_hot | 30 | 52.06 / 47.94 | 2.78 / 2.55 | 690 | 275 | 79 | 130 | 95 | 6.87 / 6.17 |
| fs_hot | 30 | 52.23 / 47.77 | 2.71 / 2.42 | 685 | 209 | 75 | 172 | 112 | 6.82 / 5.87 |
| ss_hot_rclow | 58 | 54.40 / 45.60 | 2.67 / 2.22 | 626 | 179 | 41 | 112 | 164 | 6.70 / 5.43 |
| ff_cold_rchigh | 3 | 51.49 / 48.51 | 1.60 / 1.63 | 687 | 356 | 218 | 170 | 163 | 6.92 / 6.94 |
| ff_hot_lowv | 57 | 51.40 / 48.60 | 2.31 / 1.84 | 577 | 230 | 79 | 186 | 52 | 6.77 / 5.49 |

ss_hot_rclow misses two figures. The low state reads 45.60 ohm, 0.6 ohm above the specification's 45
ohm before any mismatch or comparator offset, and the switch at the low pad keeps 41 mV against the
50 mV that the architecture's headroom table asks for. The spread of the two states (8.8 ohm against
2.3 at tt) fits the cause that Open problems in "Output stage" gives for ss_hot, the gate-drive
load's temperature coefficient, made larger here by the low resistor corner with rtrim near its top
(58 of 63). The switch margin is lost to a pad low of 0.517 V. At ff_cold_rchigh rtrim sits 3 codes
from the bottom of its range. At ff_hot_lowv the static swing at amp 7 falls to 577 mVppd, 17 %
below tt, and the PMOS cascode at the high pad keeps 52 mV. The specification's de-emphasis row is
static (6.70 dB at ss_hot_rclow), and the transient figure at the bit centre is given for
comparison.

driver_tb was run again at ff_hot_lowv and tt on the present netlists (blocksim runs made after
the pre-driver's split output stage and the bias_ref start-up change) to trace the lost swing:

| driver_tb | tt | ff_hot_lowv |
|---|---|---|
| static swing at amp 7, mVppd | 693 | 616 |
| isolated bit in transient, post 0, mVppd | 679 | 530 |
| pre-driver high and low levels, V | 1.296, 0.921 | 1.276, 1.013 |
| switch margin at the low pad, mV | 126 | 22 |
| PMOS cascode margin at the high pad, mV | 162 | 41 |
| static de-emphasis at post 11, dB | 6.89 | 6.74 |

The pre-driver's swing falls from 375 to 262 mV at ff_hot_lowv, so the slice switch pairs no
longer steer all of their tail current, and the pad low of 0.58 V leaves the switch at the low
pad only 22 mV above saturation. The swing is lost in the pre-driver and not in the output stage.
The isolated bit in transient loses more (22 %) than the static swing (11 %), since the switches
also steer more slowly. Nothing was changed.

**zcal (zcal_tb).**

| Crossing | rtrim | RCAL current ratio | ICALR at the crossing, uA | Decisions at +1 mV, SWAP 0 / 1 | Decisions at -1 mV, SWAP 0 / 1 |
|---|---|---|---|---|---|
| tt | 30 | 25.21 | 25.87 | 1 / 0 | 0 / 1 |
| ss_hot_rclow | 58 | 25.21 | 37.29 | 1 / 1 | 0 / 1 |
| ff_cold_rchigh | 1 | 25.20 | 19.38 | 1 / 0 | 0 / 1 |

Two figures fail. At ss_hot_rclow the comparator decides 1 at +1 mV with SWAP = 1, where 0 is right,
so its offset there exceeds 1 mV (Open problems in "Output stage" already reports wrong decisions at
-1 mV at the locked ss corners). At ff_cold_rchigh the rtrim search ends one code from the bottom of
its range, so a little mismatch would end it on code 0, and the driver bench's own trim at the same
crossing differs by 2 codes. The tt row comes from a run before the blocksim change, the crossings
from runs after it.

**clk_in and clk_buf (clk_in_tb).** Duty at the clock net (buffer outputs) against dcc.

| Crossing | 50 % input, dcc -32 / 0 / +31 | 45 % input, dcc -32 / 0 / +31 | Step, % of duty |
|---|---|---|---|
| tt | 41.80 / 50.04 / 57.99 % | 36.67 / 44.99 / 52.91 % | 0.257 |
| ss_hot_rclow | 42.32 / 50.03 / 57.47 % | 37.24 / 45.00 / 52.42 % | 0.240 |
| ff_cold_rchigh | 40.60 / 50.08 / 59.19 % | 35.40 / 44.97 / 54.05 % | 0.295 |

The trim still reaches 50 % from a 45 % input with at least 10 codes to spare at both crossings.
A 55 % input was not run, but the range is symmetric about dcc = 0 within 0.4 % of duty.

**duty_det (duty_det_tb).** At sf_hot the detector reads 48.3 mV per % of duty in both chop
states (40.5 at tt), balances at 49.89 % (49.97 % at tt), and decides right at +1 and -1 mV in
both chop states, with 0.1 mV between its trips stepping up and down. Nothing failed. The
duty_det schematic changed between the tt run and the sf_hot run, so the two runs are of
different netlists.

## Failures and what was done

| Block | Crossing | What failed | Done |
|---|---|---|---|
| every multi-finger device, in blocksim | every ff corner | analysis aborted at the model check (nf = 2, W = 6 um) | blocksim now runs ngspice as signoff does and fails aborted runs |
| cml_mux2 and cml_latch in the retime chain | ss_hot_rclow | 13 errors in 43 bits with 50 uA, and with the lane's 55 uA a 120 mV MAIN eye and errors at the other RPHASE | 20 um mux input pairs in cml_mux2; run again at 55 uA: 0 errors at both RPHASE settings, MAIN eye 169 to 180 mV; at 50 uA RPHASE 1 still fails |
| tx_driver | ss_hot_rclow | low-state output resistance 45.60 ohm before mismatch; switch margin 41 mV | reported |
| tx_driver | ff_hot_lowv | swing at amp 7 577 mVppd (616 on the present netlists) | traced to the pre-driver's swing (262 against 375 mV at tt); reported |
| zcal | ss_hot_rclow | wrong decision at +1 mV with SWAP = 1 | reported |
| zcal | ff_cold_rchigh | rtrim 1 of 0 to 63 | reported |
| bias_ref | ff_cold_rchigh | start-up peak 400 % of the final current | weaker start-up devices; 126 % there and 110 to 126 % at the other crossings run |
| cml_latch and cml_mux2 in the retime chain | ff_hot_lowv | MAIN eye 175 mV and 0.675 UI, POST eye closed with 1 error (retime_lane_tb at 2f85ee0) | lvt track, hold and mux input pairs; MAIN eye 601 mV, no error (34c43e8) |
| cml_latch and cml_mux2 in the retime chain | ss_hot_rclow | MAIN eye 235 mV and 0.706 UI, POST eye 55 mV with 1 error (retime_lane_tb at 2f85ee0) | the same; MAIN eye 637 mV, no error (34c43e8) |
| phase_det | ss_hot_rclow | EARLY stays 0 at every step; the XOR's outputs overlap | latch pairs 6 and 10 um, XOR pairs 12 um, delay-line MIM 2.3 x 2.3 um; EARLY follows the window again, smallest margin 115 ps (114 ps with 55 uA) |

## Not run

- No mismatch sample was run at any crossing, and the lane was not run at any crossing but ff_hot_lowv, which sign-off now holds.
- The retime chain at ss_cold_highv, and retime_tb at ff_hot_lowv.
- For time: zcal_tb at sf_hot and fs_cold, duty_det_tb at fs_cold, divider_tb at fs_cold and
  tree_tb at sf_hot.
- bias_tb and bias_start_tb after the blocksim change at the crossings, and bias_start_tb at
  ss_hot_rclow.
- ff_hot, ss_hot_highv and ff_hot_rchigh are defined in `blocksim.sh` but carried no bench run;
  ff_cold_lowv carried only the one-device decks.
- The crossings with the 20 um input pairs that cml_mux2 now has, other than retime_tb at
  ss_hot_rclow.
- phase_det_tb with the present detector sizes at the sf, fs, supply and other resistor crossings.
