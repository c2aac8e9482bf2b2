Design review
=============

The plan was broken on paper before any circuit was drawn: headroom, range, stability and
start-up at the worst corner with real loads, the logic's sequences, and the CPU time of the
longest run. A second reading of the plan added cases S1 to S5. Each row below gives the failing
case, its severity, what the design does about it, and the run that covers it. "Not yet run"
means the covering bench is not built, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Headroom checked only cold. At ss_hot calibration raises the follower current about
       1.6 times, the follower Vgs reaches about 1.05 V and pad low falls to about 0.28 V,
       under the 0.37 V that the slice switch and tail need.
     - high
     - Followers are nfet_01v8_lvt in deep n-well with body on source, PMOS sources at the pads
       carry part of the slices' common-mode current so the follower runs at 2 to 3 mA, and the
       headroom is checked at both slow corners with 50 mV to spare.
     - Driver bench, every corner: Vds - Vdsat of tail, switch, sink, PMOS source and its
       cascode at pad high and low, amp 7, post 0, at the calibrated code. Since the driver is
       drawn, CI simulates its extraction, whose devices are renumbered, so these margins come
       only from runs with ``--schematic`` (``doc/output_stage.md``, Attempts on the return-loss
       rows); ``signoff/pending`` lists the gap (driver_headroom_extracted).
   * - R2
     - With the follower body on VSS the follower current moves by gmb times the swing, and an
       untrimmed gate-drive load is 0.835 of nominal at ff_cold. Pad low then reads 44 to 46 ohm.
     - high
     - Deep n-well followers remove gmb. The gate-drive load is res_high_po trimmed by rtrim.
     - Driver bench, every corner and eight samples: output resistance per side at both
       levels and every code, and the follower current at both levels.
   * - R3
     - The replica bridge had no defined drive, measured a chord rather than 1/gm, and a 5 mV
       comparator offset moved the result by up to 73 codes.
     - high
     - Two replicas at (I_F +- delta)/N, compared with 2 delta/N across a trimmed N x R_ref
       reference set to 100 mV, through a preamplified auto-zeroed comparator, with a coarse
       and fine cal range.
     - Driver bench, eight samples at every corner: both SWAP search codes decided by ZCMP. The
       replica followers' mismatch puts the two searches up to 112 fine steps apart at tt, so the
       register limit on their difference is wide (``doc/logic.md``).
   * - R4
     - Neither search could fail. A stuck comparator gives 63 and 0, whose mean looks valid.
     - high
     - Flip check, end-of-range and disagreement errors, and an error state that holds idle.
     - Logic bench cases ``stuck_0``, ``stuck_1``, ``offset_beyond``, ``needed_beyond``,
       ``disagreement`` and ``timeout``.
   * - R5
     - One calibration at bring-up drifts with die temperature to 56 to 65 ohm.
     - high in use
     - Background tracking on zcal's own DAC copy, one fine step per settled decision.
     - Driver bench figures of output resistance calibrated at 25 °C and read at -20 and
       105 °C with the code frozen; logic bench case ``ramp``.
   * - R6
     - A transient duty search is 570 CPU minutes for the clock rows.
     - high
     - No bench simulates a search in transient. Transfer curves come from short runs and the
       search runs on them.
     - Clock bench: transfer curves and detector decisions in short runs of one session a
       sample, the sequencer's search in Icarus, one confirming run; its CPU seconds a sample
       in the README.
   * - R7
     - The duty detector tapped clk_in, leaving clk_buf's offset outside the loop.
     - medium
     - duty_det taps the main mux clock pins, limits and chops at its input.
     - Clock bench, eight samples at every corner: duty at clk_in and at the mux pins.
   * - R8
     - The CMOS-to-CML retime boundary moves by about 250 ps over corners with no phase choice.
     - medium
     - rphase selects the retime edge, chosen from phase_det.
     - Lane bench prints the stage-1 setup and hold margins at the chosen rphase.
   * - R9
     - A 5-bit rtrim cannot reach +17.3 %, an equal damping bank leaves Q at 2.7, and the VDDD
       resonance is at 712 MHz.
     - low
     - rtrim is 6 bits over -14 % to +20 %, the damping bank is 1.5 times the main one, and the
       supply table gives both resonances.
     - Supply impedance bench (doc/supply_impedance.png); lane bench prints rtrim.
   * - S1
     - A 2 GHz clock sampling the 1 GHz launch clock always reads 1, 0, 1, 0, so a single-edge
       detector says nothing about the retime margin.
     - high
     - phase_det samples a delayed replica on both 2 GHz edges and XORs each rising-edge sample
       with the next falling-edge one. The replica carries 125 ps more, so the decision changes
       midway between the edges.
     - phase_det block bench sweeps the launch delay over one period at tt; the lane bench
       takes rphase from EARLY in its clock runs and prints the stage-1 margins.
   * - S2
     - The SWAP flip check at mid-code fails a good die whose right code is mid-code, when the
       comparator offset exceeds the replica-reference difference there.
     - medium
     - The flip check is made at an end code of cal, at least eight fine steps away from any
       code a die can need, so the offset cannot mask the flip.
     - Logic bench case ``mid_code`` (a die whose code is mid-scale, with 0.4 mV of offset);
       the planted fault that drops the flip check fails the logic bench.
   * - S3
     - Retiming on the falling edge reverses every even-odd pair, since the staggered latches
       suit one edge only.
     - high
     - After the rphase-selected flip-flops, a second pair of flip-flops retimes both streams
       on the fixed rising edge, so the latches and muxes always see one phase.
     - retime block bench at rphase 0 and 1 with the bit order checked (tt and ss_hot). The
       lane bench runs the rphase that EARLY picks; one lane run at tt at the other rphase (0)
       gave 0 errors in 130 bits (doc/lane.md). Other corners not run at their other rphase.
   * - S4
     - The production rtrim is held only in a register and is lost at power-off, and the
       sequencer can calibrate without it, landing near 57 ohm.
     - high
     - The host keeps rtrim and writes it after every reset, and the sequencer waits in idle
       until the host sets a start bit.
     - Logic bench cases ``no_start`` and ``no_rtrim``: no comparator decision without both.
   * - S5
     - A 2 mA step across the replicas measures a chord, about 3.5 % above 1/gm, so
       calibration sets the output low.
     - medium
     - The reference is raised to 24 x 52.6 ohm with the gate-drive load unchanged. At tt the
       replica's chord over 2 delta is 2.1 % above its small-signal 1/gm, less than the
       square-law estimate, because the replicas run in moderate inversion.
     - zcal block bench compares chord and small-signal resistance at tt.

Review of the first lane
------------------------

The first lane was read as it would be at a design review, and its waveforms from a CI run were
measured again by a separate script, which agreed with the lane bench's bits, eye and channel loss.
It added L1 to L6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The post slices are binary groups of 1, 2, 4 and 8, so post codes 12 to 15 reach the
       driver, with de-emphasis steps of 1.06 to 1.58 dB against the 1 dB row.
     - medium
     - The register block saturates every post preset at 11 on its way to the driver pins.
     - Logic bench case ``post_preset`` (a preset of 15 reads 11 at the driver's post pins);
       driver bench over post 0 to 11 (``deemph_step_db``).
   * - L2
     - Every calibration search decided on node voltages of the bridge, so zcal's comparator
       made no decision in any bench and its offset was in no figure.
     - high
     - The driver bench finds rtrim and cal through the clocked, auto-zeroed comparator's ZCMP in
       both SWAP states, with mismatch. It showed that the replica followers' mismatch, not the
       comparator, dominated: the two SWAP searches landed up to 112 fine steps apart at tt. With
       eight-finger replicas and a wider DAC they land at most 28 apart, every sample calibrates,
       and the rout rows are met at tt and ss_cold. They miss at ss_hot (55.25 ohm) and ff_cold
       (42.96 and 56.80 ohm), where the driver's own spread over codes and levels is the larger
       part.
     - Driver bench, eight samples at every corner (``rout_min_ohm``, ``rout_max_ohm``).
   * - L3
     - The pad common mode kicks upward at every transition (91 mVpp in the tt lane), because
       the slice tail node cannot follow the switch gates' mid-swing crossing and the switched
       current collapses for about 60 ps, in the slices and in the gate-drive copy alike.
     - medium
     - The pre-driver's output stage is split into two halves that cross high, so the switch
       pairs never have both sides weak at once. The kick falls to about half at every corner
       (``doc/output_stage.md``), at 7 to 16 mV of the smallest bit-centre value.
     - ``benches/blocks/driver_cm_tb.sp`` at tt and ss_hot; lane bench figure
       ``pad_common_mode_mvpp`` at every corner.
   * - L4
     - The lane ran post 5 at every corner, picked from the channel's pulse with an ideal
       trapezoid, and ss_hot was under-equalised.
     - medium
     - The model picks the preset from each corner's own transistor pulse responses, and the
       lane runs the preset it picked.
     - Model and lane benches at every corner (``post``).
   * - L5
     - bias_ref peaks at about three times its final current, the driver's bias lines were
       nearly off 80 ns after a supply ramp, and nothing tied the sequencer's first wait to it.
     - medium
     - Start-up boosts in bias_dac and tx_driver that release themselves bring the follower
       current within 2 % in 157 to 241 ns. The sequencer's first wait is 1 us. bias_ref's own
       start-up devices were then made weak, so it peaks at 1.07 to 1.14 times its final
       current. With the third-attempt DAC the followers settle in 184 to 276 ns.
     - ``benches/blocks/powerup_tb.sp`` at tt, ss_hot, ss_cold and ff_cold
       (``doc/bias_and_supply.md``).
   * - L6
     - The lane costs about 4 CPU seconds a simulated bit, and four corners took 70 of the
       240 CPU minutes that CI may use.
     - medium
     - Every bench has a CPU budget and prints ``cpu_s``, and CI prints a table of them. The
       lane costs about 3.5 CPU seconds a simulated bit. The clock bench is within its budget.
       The driver bench runs calibration and the code grid in two ngspice sessions. In the CI
       run on a fresh clone of ddc2e75 the whole of ``.ci/run`` took 237.2 CPU minutes against
       240. The driver bench took 124 to 201 CPU s a sample against 90 and the model 285 s at tt
       against 240, and both stay open.
     - ``scripts/cpu_table.py`` in ``.ci/run``; the README's CPU table.
   * - L7
     - The plan's review checked return loss with about 0.6 pF at the pad. The driver's own
       devices put 0.86 pF on each pad in the schematic, and the first drawing added 0.5 pF of
       metal, so the extracted driver read 2.8 dB from 2 to 4 GHz at tt against 6.
     - high
     - The pad devices sit next to two pad spines, with OUTP and OUTN kept apart, and three
       recorded attempts shrank the sinks (3/0.5 units), the bypass pairs (2.5 um) and the switch
       pairs (4 um). The 0.1 to 2 GHz row is met at every corner. The 2 to 4 GHz row reads 4.8 to
       6.0 dB and stays open, with the idle bypass channel on the low pad as the largest part
       left (``doc/output_stage.md``, Attempts on the return-loss rows).
     - ``driver_rl`` on the extracted driver at every corner with 0.4 and 1.2 nH, in both
       configurations.
   * - L8
     - At ff_hot_lowv the retime's off clock transistors conducted, and MAIN's eye fell to 175 mV.
     - high
     - lvt track, hold and mux input pairs (commit 4a6ddbd).
     - ``benches/blocks/retime_lane_tb.sp`` at five corners; the lane at ff_hot_lowv.

Review of the drawn driver
--------------------------

The drawn driver was measured from a fresh clone through ``.ci/run`` and read as it would be at a
design review: the driver's netlist, the return-loss, driver and lane decks, the layout script and
its picture, the logic and its flow. Scratch ac runs of the extracted return-loss deck split the pad
capacitance by device group. It added D1 to D12. D8 to D12 concern the logic's flow and the
documents and belong to the release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Return loss from 2 to 4 GHz read 4.80 and 5.10 dB at ss_hot (0.4 and 1.2 nH) against 6 on
       the extracted driver. Each pad carried 1.13 to 1.22 pF, and the largest part, about
       390 fF, was the extracted metal of the pad nets, which no earlier attempt had touched.
     - high
     - The pad devices (followers, switch and bypass pairs, sinks, PMOS cascodes) sit in one
       cluster with short metal4 pad buses and spines in its middle, and only the slice-group
       nodes cross to it. The pad metal fell from 395 and 355 fF to about 237 fF a pad, against
       a target of 120. The PMOS cascodes went from 200 to 140 um.
     - ``driver_rl`` on the extracted driver at every corner and both bond wires, in both
       configurations, worst over amp 0, 3, 6 and 7 (``rl_4g_amp*_db``).
   * - D2
     - At amp 7 the bypass pairs carry no current, and the device on the low pad keeps its
       channel, about 100 fF more on that pad in the crossing state.
     - medium
     - The bypass gates have their own net (VBY), switched to VBP by a PMOS pass device while
       any unit is on the bypass and pulled to VSS at amp 7. An NMOS pass device was tried first
       and left VBY floating in small signal below amp 7, which moved the output resistance by
       up to 3 ohm.
     - ``driver_rl`` crossing state; the driver bench's de-emphasis and supply rows.
   * - D3
     - Output resistance at ff_cold spanned 45.12 to 52.90 ohm before mismatch and 41.09 to
       57.03 ohm at 3 sigma. The span follows the static swing (829 mVppd at amp 7 against 693
       at tt), through a follower current that differs between pad high and low.
     - high
     - Not mended. The causes at ff_cold are split in ``doc/output_stage.md`` (Output
       resistance over levels): the ITAIL coupling, the slice tail's conductance at the low pad
       and the follower current, with two tx_driver changes proposed. The driver bench now gives
       every calibration trial exactly the sequencer's 512 ns. zcal's ICALR mirror on 4/2 units
       narrowed the sample spread but broke the model's bring-up at ss_hot and was taken back.
       The rows stay in ``signoff/pending``.
     - Driver bench, eight samples at every corner, with ``swing_amp7_mvppd`` printed.
   * - D4
     - One via2 a drop (0.27 mA allowed at 105 C) carried about 0.9 mA on the main switch, and
       one via1 a stripe (0.16 mA) about 0.42 mA.
     - high
     - Via arrays (up to five via1 a stripe and five via2 and via3 a drop) and straps of 0.8 to
       2.1 um on the pad devices. The layout script prints the largest current per cut and per
       um of width of every pad device and pad wire against the kit's limit at 105 C.
     - ``build/layout/tx_driver.report`` (``em`` lines); DRC and LVS in ``signoff/tx_driver.toml``.
   * - D5
     - Reset leaves ``cal`` and ``cal_bridge`` at 0, so the pad is unmatched while ``rst_n`` is
       held.
     - medium
     - Both reset to ``cal_default`` (0x52) (commit 9b12b60).
     - The logic bench's reset test, now on ``lane_digital`` with clk250 running
       (``logic.reset_unknown_outputs``), and a test that reads both codes in and after reset.
   * - D6
     - CI took 280.6 CPU minutes against 240, and a driver sample 300 to 490 CPU s against 90.
     - high
     - The nominal driver run reads every code at data 1 on both pads and takes data 0 from
       the mirror image, with the mirror held to 0.1 ohm at the eight end states and the
       extremes held to the end states by two project rows. Each mismatch sample reads the
       twelve end states (amp 0, 6 and 7, post 0 and 11, both levels). Amp 6 is among them
       because it is the last code with current on the bypass pairs.
     - CPU table of each CI run; rows ``rout_extremes_at_code_ends`` and ``rout_mirror``. In
       the CI run of a448b49 a sample took 97 to 126 CPU s and a nominal run 359 to 429 s, both
       still over their budgets. Later cuts: driver_rl sweeps 40 frequencies with source-stepped
       operating points (39 to 69 s a run down to 10 to 24 s), the nominal driver run reads 12
       level slots in place of 24, the lane's window starts at bit 100 in place of 132, and the
       lane and model benches share their training decks within a sign-off run. The CPU budget
       stays open in ``signoff/pending``.
   * - D7
     - At ss_hot_rclow phase_det's EARLY stayed 0 at every step, so training would pick rphase
       on a dead detector.
     - medium
     - Every CML pair of the detector ran at the latch's current density and could not switch
       on the 0.3 V swing there. The latch pairs now run at half that density (6 and 10 um) and
       the XOR pairs at a quarter (12 um), with the delay line's MIM cut to 2.3 by 2.3 um so
       that the window stays centred at tt.
     - ``benches/blocks/phase_det_tb.sp`` at ss_hot_rclow and the four sign-off corners
       (``doc/crossed_corners.md``).
   * - D8
     - The sequencer's decision path was about 28 cells and 12 ns at the slow corner against
       8 ns.
     - high
     - Every cycle the sequencer registers the outcome of both comparator answers (next trial
       codes, end code, means and distances, the driver's tracking step), and the live bit picks
       one at the decision. ``decide`` and ``raw`` are unchanged. The longest path from the
       synchroniser went from 18 to 11 cells in Yosys's ``ltp`` (commit a913d5c).
     - ``tests/test_logic_traces.py``: the decision traces and outcomes of all 23 logic cases,
       saved from the RTL of 521b1d4, are identical; the flow bench.
   * - D9
     - The 32:16 stage's ``load`` was sampled on the falling CK250 edge and selected all 32
       halves half a cycle later.
     - high
     - The sample is retimed on the rising edge and ``load`` comes from that flop, so the
       selects get a whole cycle; words leave on the same edges (commit 53d6e4d).
     - ``tests/test_ser32to16.py``: 400 random words at CK125 lags of 0.12 and 0.3 ns against
       the earlier stage, no cycle differs.
   * - D10
     - The SDC timed ``data[*]`` against the next rising CK250 edge, while the 16:8 latches close
       on the falling edge, and CK125's 0.3 ns lag had no source.
     - high
     - Both ``data`` delays count from the falling edge, and clk125 has a source latency of
       0.085 to 0.172 ns from divider_tb at ff_cold and ss_hot. Clock insertion, clock-to-output
       and the port buffer come to about 2.2 ns at the slow corner against 0.8, so ``data`` must
       be launched on the falling CK250 edge. That RTL change is not made, and
       ``flow_setup_slow`` stays open in ``signoff/pending``.
     - The flow bench's slow setup.
   * - D11
     - The flow's global routing had lost the platform's clock layers, the die was sized for
       fewer cells than it held, and a run took 1230 CPU s.
     - medium
     - A project ``FASTROUTE_TCL`` (clocks on met3 to met5, more of met1 kept back), a
       diode-only antenna pass after global routing, a 380 um die. A run on the old RTL took
       1185 CPU s on one thread, still far over the 360 s aimed at, and the bench is in
       ``signoff/tellen.toml`` with its rows and ``bench_flow`` open in ``signoff/pending``.
     - The flow bench and its CPU figures (``route_cpu_s``, ``route_share_pct``).
   * - D12
     - The notes read as a record of runs, with figures dated by the working period, an absolute
       run folder in the committed curves, figures that disagreed between notes and schematic,
       and the corner list kept in five places.
     - medium
     - The notes describe the design as it stands, with a short note a failure and every figure
       named by command and commit. The corners are read from ``signoff/tellen.limits.toml``
       (``tellen/limits.py``), the curves carry a project-relative folder, the sink ratio, the
       gate-drive top and the post codes are settled against the netlists, and the model bench
       has a module of its own.
     - ``tests/test_limits.py``, ``tests/test_model_bench.py``; the documents themselves.
   * - D13
     - tx_lane fed zcal's DAC copy from the driver's cal pins, so its own sequencer could not
       calibrate it.
     - high
     - zcal's copy has its own pins, ``cal_bridge[7:0]``.
     - Logic bench, wired_lane, which reads the wiring from ``spice/lane.sp``.
