# Logic through the OpenROAD flow

The lane's logic is placed and routed on sky130hd by the stock OpenROAD-flow-scripts (ORFS) flow,
driven by one short script, `flow/flow.tcl`. The routed block is `lane_digital`
(`flow/lane_digital.sv`): `lane_logic` with its register block, sequencer and PRBS generator at
125 MHz, and the 32:16 stage `ser32to16` at 250 MHz. No RTL top held all four, so `lane_digital`
joins them as the lane does. Its ports are those of `lane_logic` without `word`, plus `clk250` and
the 16-bit lane word `data`. The 250 MHz reset is released through two flops in that domain, as in
`lane_word`.

## Running it

```
make flow        # the script in a fresh build/flow, on three threads
```

which is `openroad -exit -no_init -threads 3 flow/flow.tcl` run inside `build/flow`. The script runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=.` up to
`6_final.v` in the current folder, so every ORFS file stays under `build/`. The merged GDS is not
built, because nothing here reads it. Once the flow has written `6_final.odb` and the extracted
`6_final.spef`, the same script loads them with the kit's slow and fast Liberty, reads the SDC,
applies the derate and writes the timing reports.

| File | Contents |
|---|---|
| `flow/flow.tcl` | runs ORFS, then times `6_final.odb` at both corners |
| `flow/config.mk` | ORFS design configuration |
| `flow/lane_digital.sdc` | constraints, read by every ORFS step and by the final timing |
| `flow/lane_digital.sv` | the routed top |

| Report (under `reports/sky130hd/lane_digital/base`) | Written by |
|---|---|
| `5_route_drc.rpt` | the detailed router's DRC markers, empty when clean |
| `timing_slow_setup.rpt`, `timing_slow_hold.rpt` | `report_checks` at the slow corner, worst path of each group |
| `timing_fast_setup.rpt`, `timing_fast_hold.rpt` | the same at the fast corner |
| `timing_constraints.sdc` | `write_sdc` after the derate, so the derate in force is on record |

## Corners and derate

| Corner | Liberty | Against the lane's corners |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | slower than ss_hot (1.71 V, 105 C), since the kit has no hot slow view at 1.71 V |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | faster than ff_cold (1.89 V, -20 C) |

Both corners are loaded in one session (`CORNERS = slow fast`), so the flow repairs setup and hold
against both. Parasitics come from OpenRCX with the platform's rules, one extraction for both
corners. The final timing applies `set_timing_derate -early 0.95` and `-late 1.05` to cell and net
delays alike, with propagated clocks.

## Constraints

| Item | Constraint | Why |
|---|---|---|
| clk250 | 4 ns | CK250 from the divider |
| clk125 (port `clk`) | 8 ns, rising edge at 0.3 ns | CK125 is CK250 divided by two and follows every second CK250 rising edge by the divider's delay, 0.3 ns as the 32:16 stage assumes |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |
| inputs | driven by `buf_2` | |
| outputs | 10 fF | |
| APB inputs and `user_word` | 2.4 ns max, 0 min, on clk125 | the host's own 125 MHz flops, 30 % of the period |
| `prdata`, `pready`, `pslverr` | 2.4 ns max, 0 min | the host samples them at the end of the access cycle; reads are combinational, so PADDR to PRDATA keeps the 40 % in between |
| codes and comparator clocks | 2.4 ns max, 0 min, on clk125 | static codes to the analog blocks, every one from a flop |
| `data[15:0]` | 1.0 ns max, 0 min, on clk250 | the 16:8 stage samples them on CK250 |
| `zcmp`, `duty_hi`, `early` | false path to the first flop of each synchroniser (`zcmp_sync[0]`, `duty_sync[0]`, `early_sync[0]` in `seq`) | asynchronous comparator outputs; the second stage and all after it stay timed |
| `rst_n` | false path from the port | it reaches only the reset pins of the two reset synchronisers (`reset_sync` and `sync250`), whose release is timed from their own flops |

The clocks are two port clocks with their phase stated, not a generated clock, because the divider
is outside the block and has no pin inside it. The clock-as-data sample of CK125 in the 32:16
stage (the `load` flop on the falling CK250 edge) is timed against that phase.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `ADDER_MAP_FILE` | empty | the kit's half and full adders put about 0.5 ns a bit on the sequencer's counters at the slow corner; without them the unbuffered netlist's worst slow path fell from 13.9 to 10.8 ns |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.50 | room for pin access on metal 1 |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `_DETAIL_PLACEMENT` | 2, 1 | the same |
| `FASTROUTE_TCL`, `ROUTING_LAYER_ADJUSTMENT` | empty, 0.5 | the platform's script keeps 80 % of each layer for global routing, which crowded metal 1 and 2 |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repaired with some margin at the fast corner |
| `GPL_TIMING_DRIVEN`, `SKIP_LAST_GASP`, `SKIP_INCREMENTAL_REPAIR`, `TNS_END_PERCENT` | 0, 1, 1, 5 | CPU: the repair after global routing took 645 CPU s in the first run without moving the worst slack |
| `SKIP_REPORT_METRICS`, `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | 1, empty, empty | no per-step metrics and no IR-drop analysis |
| `OR_SEED` | 1 | the router's seed |
| `NUM_CORES` | 1 in the bench, 3 at most by hand | |

## The flow bench

`python3 -m tellen.flow` (bench `flow`, no corners) runs the flow script from an empty folder in
its run folder every time. It does not read a flow that `make flow` ran, because such a folder can
be older than the tree it is signed off with. It then reads the reports above and prints the
figures, and it fails (exit 1) on a report that is missing, a line it cannot read, or a timing
report without a path.

| Figure | Read from |
|---|---|
| `route_violations` | `drc_markers` plus `antenna_nets` |
| `drc_markers` | `violation type:` entries of `5_route_drc.rpt`; every line must be a marker, source or box line |
| `antenna_nets` | the last antenna check in the detailed-route log (`Found N net violations`), after the router's own antenna repair |
| `derate_pct` | the smallest of (1 - early) and (late - 1) in `timing_constraints.sdc`, over cell and net delays; a kind of delay with no derate counts as 0 |
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | the lowest `slack` line of each report; the number of paths must equal the number of slack lines, and a negative slack must be marked VIOLATED |
| `netlist_bringup_failures` | below |
| `cells`, `cell_area_um2` | the final report's cell type table, without fill and tap cells |
| `flow_cpu_s`, `netlist_bringup_cpu_s`, `cpu_s` | the bench's own and its children's CPU time |

`tests/test_flow.py` checks the readers on reports with known answers.

### Routed netlist against the RTL

The bench runs the logic bench's normal bring-up at tt (`normal_tt`, on the same curves the logic
bench uses) twice in Icarus: once on the RTL, and once on `6_final.v` with the kit's cell models
(`primitives.v` and `sky130_fd_sc_hd.v`, with `FUNCTIONAL` and `UNIT_DELAY #1`, which puts 1 ns on
each flop and none on the gates). Both runs go through `tellen/bringup.py` and the logic bench's own
case and checks. A generated wrapper named `lane_logic` stands around the netlist for the harness.
It drives `clk250` 0.3 ns ahead of each CK125 rising edge, gives `word` from the `word` flops, and
has two probe instances, `sequencer` and `registers`, that the harness reads. The routed netlist
keeps every flop under its RTL name but not the wires `decide` and `raw`, so the probe forms them
from the flops as `seq` does, with 0.2 ns of delay to swallow zero-width glitches.

`netlist_bringup_failures` counts the checks of the logic bench that fail on either run, the result
fields that differ between them (state, failed step and cause, every code found and in use, the
driver pins and the number of decisions) and a difference anywhere in the decision trace (cycle,
step, code and comparator bit of every decision). A netlist in which the first stage of the zcmp
synchroniser was tied low gave 10, with the routed bring-up ending in the error state at cal_flip.

## Results

From `signoff sim signoff/tellen.toml flow --corner tt` in this session, with the settings above:

| Figure | Value | Limit |
|---|---|---|
| route_violations (DRC markers, antenna nets) | 0 (0, 0) | 0 |
| derate_pct | 5 | at least 5 |
| setup_slack_slow_ns | -4.003 | at least 0 (missed) |
| hold_slack_slow_ns | 0.264 | at least 0 |
| setup_slack_fast_ns | 0.296 | at least 0 |
| hold_slack_fast_ns | 0.077 | at least 0 |
| netlist_bringup_failures | 0 | |
| cells, without fill and tap | 3888 | |
| cell area, without fill and tap | 38 960 um2 on a 280 um square die | |

| Report | Worst path of each group | Slack, ns |
|---|---|---|
| slow setup | `bit_index[1]` to `dcc[0]` in the sequencer (clk125) | -4.003 |
| | `load` to `data[0]` in the 32:16 stage (clk250) | -2.765 |
| | `sync250[1]` to `load`, recovery | 1.168 |
| fast setup | `load` to `data[0]` | 0.296 |
| | `paddr[0]` to `prdata[22]` | 0.902 |
| slow hold | `sync250[1]` to `data[14]`, removal | 0.264 |
| fast hold | `sync250[1]` to `data[14]`, removal | 0.077 |
| | `pwdata[4]` to `cal_limit[4]` | 0.116 |

The routed bring-up ended in mission data with the RTL's codes (cal 82 from SWAP results 82 and 82,
dcc 0, rphase 1) after the same 31 decisions, cycle for cycle.

Setup at the slow corner is the one row missed. Two paths fail there, and neither can be mended by
the flow:

- **The sequencer's decision logic at 125 MHz.** The worst path runs from the sequencer's state or
  `bit_index` flops through the search arithmetic (the trial bit, the mean and distance of the two
  results, the time-out compare) and the state machine's priority into `settle_count`, `dcc` and
  `cal_bridge`. It is about 28 cells deep and needs about 12 ns at the slow corner against 8 ns.
  Timing repair took it from -7.5 to -3.0 ns at clock tree synthesis, and it ends at -4.0 ns after
  routing with the derate. A decision is
  taken only in phase 3 of the eight-cycle comparator period, so the RTL can register the trial
  bit, the mean, the distance and the time-out a cycle ahead of their use without changing any
  outcome.
- **The 32:16 stage's `load` at 250 MHz.** `load` is sampled on the falling CK250 edge and selects
  all 32 halves on the next rising edge, half a cycle (2 ns) later. At the slow corner the flop's
  clock-to-output alone is 1.1 ns, and with the buffering of 32 loads and the mux the path missed
  by 1.28 ns with the best buffering seen (a by-hand run of the script at 35 % without padding) and
  by 2.77 ns in this run, where the repair, held to the worst 5 % of endpoints, left the net on
  `clkbuf_1` cells. A second flop that
  retimes `load` on the rising edge, with its inverse used one cycle later (the sample alternates
  every CK250 cycle), would give the selects a whole cycle.

Both paths are in RTL files of their own blocks (`rtl/seq.sv` and `rtl/ser32to16.sv`), and the flow
configuration was not weakened to hide them.

## CPU time

From the same run, on one thread (`NUM_CORES` 1), CPU seconds of each ORFS step from its own log:

| Step | CPU s |
|---|---|
| synthesis | 11.7 |
| floorplan and placement | 15.7 |
| clock tree and its timing repair | 25.3 |
| global routing, with pin access (102 s) and antenna repair | 130.6 |
| detailed routing, with pin access twice (117 and 120 s), a stubborn-tile iteration (149 s) and a second pass after the antenna repair | 1003.8 |
| fill and final report | 13.1 |
| the whole flow script, timing included (`flow_cpu_s`) | 1223.2 |
| netlist and RTL bring-up (`netlist_bringup_cpu_s`) | 6.5 |
| the bench (`cpu_s`) | 1230.2 |

The run took 20 min 36 s of wall time. The same settings on three threads gave the same figures for
1436 CPU s in 10 min 14 s (an earlier `signoff sim` run of this session, before the antenna count
was added), so the bench runs on one thread.

## Failures met

**Setup at the slow corner was 6 ns short with the kit's adders.** The first synthesis mapped the
sequencer's counters and comparators onto the kit's half and full adders, whose sum outputs take
about 0.5 ns each at the slow corner. Leaving the adders to the general mapping (`ADDER_MAP_FILE`
empty) took the unbuffered netlist's worst slow path from 13.9 to 10.8 ns. The rest is the RTL
structure above.

**The detailed router took most of the CPU and first stalled.** At 40 % utilisation with the
platform's global routing adjustment of 0.2, the first pass left about 3000 violations, mostly
metal 1 shorts and spacing at the cells' pins, and a stubborn-tile iteration sat on 42 for minutes
before the run was stopped. At 35 % the router converged to 0 but took 1781 CPU s on three threads.
Padding the cells by 2 and 1 sites and keeping half of each layer back in global routing
(`ROUTING_LAYER_ADJUSTMENT` 0.5) cut the first pass to 1607 violations and the router to 1100 CPU s
on three threads. Going further (30 % with padding of 3 and 2 sites) spread the cells so far that
the global routing wire length grew from 258 to 286 mm and global routing stopped on congestion
(GRT-0116), which the bench reported as a failed run.

**Global routing's timing repair took 645 CPU s without moving the worst slack**, because the
failing paths are structural. It is skipped (`SKIP_INCREMENTAL_REPAIR`).

**The probe first used an `inside` expression**, which Icarus 13 does not support, so the wrapper
did not compile and the bench failed as it must. The probe now compares ranges.

## Open items

- Setup at the slow corner (both paths above) needs the RTL changes described.
- The flow's CPU time (1223 s) is far above the six minutes that the CI plan gives the logic and the
  flow together. Pin access alone, which ORFS runs before global routing, before detailed routing
  and again after the antenna repair, takes about two CPU minutes each time.
- The merged GDS is not built and no KLayout DRC or LVS is run on the block.
- The slow Liberty is at 1.60 V, below the lane's 1.71 V, since the kit has no hot slow view nearer.
