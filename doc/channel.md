# Channel model

The driver sees a short module link: a differential trace on the module board followed by a flex,
each modelled as a symmetric coupled pair of RLGC lines. `tellen/channel.py` holds the analytic
model and writes it as a SPICE ladder into `spice/channel.sp`, which the lane and the return-loss
bench include. The ladder uses only R, L, C and K elements, because LTRA stalls and TXL and CPL
give no valid ac answer in ngspice.

## Line model

Each pair is defined by its odd- and even-mode impedance and effective permittivity. From these we
get the external self and mutual inductance and the capacitances to ground and between the
conductors. Two loss terms are added on top.

- Conductor loss per conductor is `Rdc + Rs sqrt(j f / 1 GHz) sqrt(2)`. Its real part rises as
  sqrt(f), and the internal inductance that comes with it is kept so that the line stays causal.
- The dielectric follows a wideband Debye (logarithmic) permittivity with its corners at 100 kHz
  and 1 THz. G rises nearly in proportion to f at a constant loss tangent, and the real
  permittivity falls slowly with frequency, as causality requires. One complex factor scales all
  three capacitances, so both modes see the same loss tangent.

The base values are typical of 75 um by 18 um board copper and 50 um by 12 um flex copper. They
give 2.8 dB at 2 GHz, well short of the 6 dB that the specification sets for the channel, so one
common factor (2.30, found by a root search in `loss_scale`) multiplies the skin resistance and
the loss tangent of both lines until the lines alone lose exactly 6.0 dB at 2 GHz between 50 ohm
ports. The nominal odd impedances (46 and 45 ohm) are below 50 ohm because the loss and the
falling permittivity raise |Z0| to about 50 ohm between 1 and 2 GHz.

| value (per metre, 1 GHz unless noted) | trace | flex |
|---|---|---|
| length | 50 mm | 40 mm |
| sections | 60 of 0.83 mm | 48 of 0.83 mm |
| odd / even \|Z0\| | 50.9 / 60.6 ohm | 52.2 / 61.2 ohm |
| odd \|Z0\| at 2 GHz | 49.9 ohm | 50.4 ohm |
| self / mutual external inductance | 304.9 / 37.0 nH | 295.4 / 26.9 nH |
| capacitance to ground / between conductors | 109.0 / 8.81 pF | 110.5 / 11.05 pF |
| resistance per conductor at DC / 1 GHz | 12.7 / 358 ohm | 28.7 / 546 ohm |
| loss tangent | 0.046 | 0.028 |
| odd-mode G | 0.037 S | 0.023 S |
| odd-mode delay at 2 GHz | 309 ps | 263 ps |

## Ladder

The ladder is built of pi sections of 0.83 mm, about a 25th of the wavelength at 8 GHz in the
trace (20.5 mm). Each section has, per conductor, a DC resistor, eight parallel R-L
pairs in series and the external inductor, with a K element between the two inductors. The R-L
pairs have poles spread from 1 MHz to 100 GHz and are fitted (non-negative least squares) to the
skin term from 3 MHz to 30 GHz. Each of the three capacitances is a plain capacitor with seven
series R-C branches, fitted in the same way to the permittivity. From 10 MHz to 8 GHz the fitted
resistance is within 1.7 % of the sqrt(f) law, the fitted G within 2.6 % of the model and the
capacitance within 0.12 %. The two line ends carry half shunts. The file holds 4256 resistors,
1946 inductors, 2645 capacitors and 108 K elements.

Sections of 0.5 mm were used first. The lane deck of commit 521b1d4, run for 8 ns at tt, took
221 CPU s with that ladder and 155 s with the channel replaced by 50 ohm loads, so the sections were
lengthened until the complex checks below still held with margin. Over 45 ns at tt the lane deck
with this ladder (and the reset pin released at 0.6 ns, as the lane bench now does) took 810 CPU s
against 900 s with the old ladder and the old release, both run side by side. At 1 mm the complex scc21 came to
0.023 against 0.02, and at 0.83 mm it is 0.015. Fewer skin or dielectric poles fail the fit of the
loss tangent (15 % off with six and five poles), so the branches were kept.

`spice/channel.sp` contains two subcircuits. `channel_lines INP INN OUTP OUTN VSS` is the trace
followed by the flex and nothing else. `channel PADP PADN FARP FARN VSS` is the whole channel with
parameter `lbond` (1.2n by default, 0.4n in the return-loss bench).

| port of channel | what it connects |
|---|---|
| PADP, PADN | driver pads, each with 200 fF of pad and ESD capacitance to VSS, then a bond wire of `lbond` (the two wires are not coupled) into the trace |
| FARP, FARN | far end of the flex, the nodes the lane samples, each with 50 ohm to a centre tap and 250 fF to VSS |
| VSS | ground |

The centre tap is decoupled to VSS by 100 pF. The far-end parts are off-chip, so they are plain
resistors and capacitors.

![Differential insertion loss](channel_loss.png)

The figure is drawn from the analytic model (`lines_sdd21` and `channel_transfer`), not from the
ladder, which the tests below show to agree within 0.06 dB. Read from the same functions, the
whole channel loses 6.07 dB at 2 GHz with the 1.2 nH bond wire (6.05 dB with 0.4 nH), 9.51 dB at
4 GHz (9.34 dB) and 15.66 dB at 8 GHz (14.87 dB), against 9.20 dB and 14.38 dB for the lines alone.

## Checks

`tests/test_channel.py` runs two ngspice batch runs (one thread, KLU) side by side. The ac run
holds four copies of `channel_lines`, each driven at one port through 50 ohm, which gives the full
single-ended four-port from 10 MHz to 8 GHz (60 points a decade). scikit-rf converts it to mixed
mode (`se2gmm`). The reference is scikit-rf's own: odd- and even-mode lines (`DefinedGammaZ0`) made
from the same RLGC per unit length, assembled as a mixed-mode four-port, converted to single ended
and cascaded trace then flex. The same ac run drives the whole `channel` at both bond wires and
compares it with `channel_transfer`.

The transient run drives a 250 ps differential pulse (50 % width, 30 ps edges, 1 V differential
EMF) through 50 ohm a side into `channel_lines` with 50 ohm loads, with a 2 ps step to 3.7 ns. The
reference is the same pulse through the analytic S21 by FFT (1 ps, 2^15 points). Arrival is where
the reference first passes 5 % of its peak, and the two are compared at every picosecond for 3 ns
from there.

Magnitude alone is a weak check: a scratch copy of the ladder with its mutual inductance removed
stayed within the magnitude limits (0.26 dB) but was 0.27 off in complex sdd21. The tests therefore
also hold the complex sdd21, sdd11 and scc21.

The figures below were printed by `python3 -m pytest -q -s tests/test_channel.py` with ngspice-45
and scikit-rf 2.3.0 on the ladder of 0.83 mm sections, 23 tests passed.

| check | limit | measured |
|---|---|---|
| insertion loss of the lines at 2 GHz, ladder | 6.0 +- 0.3 dB | 6.010 dB (model 6.000 dB) |
| \|sdd21\|, ladder against scikit-rf, to 4 GHz | 0.5 dB | 0.069 dB |
| \|sdd21\|, ladder against scikit-rf, to 8 GHz | 1 dB | 0.070 dB |
| complex sdd21 / sdd11 / scc21, ladder against scikit-rf | 0.02 / 0.01 / 0.02 | 0.0116 / 0.0033 / 0.0154 |
| whole channel against the model, 1.2 nH, to 4 and 8 GHz | 0.5 and 1 dB | 0.070 dB, complex 0.0099 |
| whole channel against the model, 0.4 nH, to 4 and 8 GHz | 0.5 and 1 dB | 0.071 dB, complex 0.0111 |
| pulse against the FFT, first 3 ns after arrival | 5 % of peak | 1.53 % (peak 353.3 mV, ladder 350.3 mV, arrival 627 ps) |

The tests also check that the analytic model matches scikit-rf to 1e-9, that the fitted branches
follow the skin and dielectric terms, that sections stay under a twentieth of a wavelength at
8 GHz, that the file holds only R, L, C and K elements in the ladder, and that `spice/channel.sp`
equals what the generator writes now. The loader of ngspice's `wrdata` output raises on a missing,
empty, ragged, garbled or non-finite file and on a missing vector.

## Regenerating

`python3 -m tellen.channel` rewrites `spice/channel.sp`, and `python3 -m tellen.channel PATH`
writes the ladder elsewhere. `python3 -m tellen.channel --plot doc/channel_loss.png` redraws the
figure. Both are deterministic. After a change to the model, regenerate the file and rerun the
tests, since the test of the file fails until it matches the generator.

The model claims no compliance with any standard. It carries no mode conversion (the pairs are
exactly symmetric) and no coupling between the bond wires.
