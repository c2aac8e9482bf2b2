# Logic through the OpenROAD flow

The lane's logic is placed and routed on sky130hd by the stock OpenROAD-flow-scripts (ORFS) flow,
driven by one short script, `flow/flow.tcl`. The routed block is `lane_digital`
(`flow/lane_digital.sv`): `lane_logic` with its register block, sequencer and PRBS generator at
125 MHz, and the 32:16 stage `ser32to16` at 250 MHz. No RTL top held all four, so `lane_digital`
joins them as the lane does. Its ports are those of `lane_logic` without `word`, plus `clk250` and
the 16-bit lane word `data`. The 250 MHz reset is released through two flops in that domain, as in
`lane_word`.

## Running it

The flow runs in CI as the command bench `flow` of `signoff/tellen.toml`:

```
signoff sim signoff/tellen.toml flow --out build/signoff/flow_run
make flow        # the script alone in a fresh build/flow, on three threads
```

The bench runs `openroad -exit -no_init -threads 1 flow/flow.tcl` with `NUM_CORES` 1 in an empty
folder of its run folder. The script runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
WORK_HOME=.` up to `6_final.v` in the current folder, so every ORFS file stays under `build/`. The
merged GDS is not built, because nothing here reads it. Once the flow has written `6_final.odb` and
the extracted `6_final.spef`, the same script loads them with the kit's slow and fast Liberty, reads
the SDC, applies the derate and writes the timing reports.

| File | Contents |
|---|---|
| `flow/flow.tcl` | runs ORFS, then times `6_final.odb` at both corners |
| `flow/config.mk` | ORFS design configuration |
| `flow/fastroute.tcl` | global routing layers and capacity (`FASTROUTE_TCL`) |
| `flow/global_route_post.tcl` | the diode pass after global routing (`POST_GLOBAL_ROUTE_TCL`) |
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
| clk125 (port `clk`) | 8 ns, source latency 0.085 ns early and 0.172 ns late | CK125 is CK250 divided by two and rises after every second CK250 rising edge by the last divider stage's delay |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |
| inputs | driven by `buf_2` | |
| outputs | 10 fF | |
| APB inputs and `user_word` | 2.4 ns max, 0 min, on clk125 | the host's own 125 MHz flops, 30 % of the period |
| `prdata`, `pready`, `pslverr` | 2.4 ns max, 0 min | the host samples them at the end of the access cycle; reads are combinational, so PADDR to PRDATA keeps the 40 % in between |
| codes and comparator clocks | 2.4 ns max, 0 min, on clk125 | static codes to the analog blocks, every one from a flop |
| `data[15:0]` | 1.0 ns max, -1.0 ns min, on the falling clk250 edge | the 16:8 stage's input latches close on the falling CK250 edge and need 1000 ps of setup and of hold there (`doc/cmos_tree.md`, stage boundary margins) |
| `zcmp`, `duty_hi`, `early` | false path to the first flop of each synchroniser (`zcmp_sync[0]`, `duty_sync[0]`, `early_sync[0]` in `seq`) | asynchronous comparator outputs; the second stage and all after it stay timed |
| `rst_n` | false path from the port | it reaches only the reset pins of the two reset synchronisers (`reset_sync` and `sync250`), whose release is timed from their own flops |

The clocks are two port clocks, not a generated clock, because the divider is outside the block and
has no pin inside it. The lag of CK125 behind CK250 is a source latency on clk125, taken from the
divider bench (`scripts/blocksim.sh benches/blocks/divider_tb.sp` at each corner, CK2G edge to the
CK250 and CK125 rising edges):

| Corner | CK250 rise, ps | CK125 rise, ps | CK125 behind CK250, ps |
|---|---|---|---|
| ff_cold | 511.3 | 595.8 | 84.6 |
| tt (`doc/cmos_tree.md`) | 643 | 764 | 121 |
| ss_hot | 848.0 | 1020.1 | 172.1 |

Both flow corners take the whole span, early 0.085 ns and late 0.172 ns, so each check sees the end
that is worse for it. The clock-as-data sample of CK125 in the 32:16 stage (the `load` flop on the
falling CK250 edge) is timed against that latency.

The lane word is timed at the 16:8 latches' own edge. The word leaves flops on the rising CK250
edge, so the required time is 1.0 ns after that edge, less the uncertainty. The block's clock
insertion, the flop's clock-to-output and the port buffer take about 2.2 ns at the slow corner, so
the `data` launch cannot meet it there. The cure is in the RTL (below), and the flow was not made to
hide it.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `ADDER_MAP_FILE` | empty | the kit's half and full adders put about 0.5 ns a bit on the sequencer's counters at the slow corner; without them the unbuffered netlist's worst slow path fell from 13.9 to 10.8 ns |
| `DIE_AREA`, `CORE_AREA` | 380 um square, core from (8.28, 8.16) to (371.68, 369.92) um | 28 % of the core for the cells that the flow places (37 254 um2 after global routing on 164eaca), repair and hold buffers included |
| `PLACE_DENSITY` | 0.50 | |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `_DETAIL_PLACEMENT` | 2, 1 | room for pin access on metal 1 |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | signals on metal 1 to 5 and clocks on metal 3 to 5, as the platform has them; 70 % of metal 1, 40 % of metal 2 and 20 % of metal 3 to 5 kept back in global routing |
| `POST_GLOBAL_ROUTE_TCL` | `flow/global_route_post.tcl` | a diode pass against the global route with a 20 % margin on the antenna ratios |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repaired with some margin at the fast corner |
| `GPL_TIMING_DRIVEN`, `SKIP_LAST_GASP`, `SKIP_INCREMENTAL_REPAIR`, `TNS_END_PERCENT` | 0, 1, 1, 5 | CPU: the repair after global routing took 645 CPU s in the first run without moving the worst slack |
| `SKIP_REPORT_METRICS`, `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | 1, empty, empty | no per-step metrics and no IR-drop analysis |
| `OR_SEED` | 1 | the router's seed |
| `NUM_CORES` | 1 in the bench, 3 at most by hand | |

### Run time

Pin access and the detailed router's passes over the whole die are most of the flow's CPU time, so
the flow is set up to do each as few times as the result allows.

- **No second detailed route, most of the time.** ORFS repairs antennas after detailed routing and,
  if it inserted a diode, routes the whole block again, pin access included. The diode pass after
  global routing puts diodes in first, against ratios 20 % tighter than the rule. On the old RTL
  the check after detailed routing then found nothing and the second route did not start. On the
  new sequencer it still found 9 nets (below). `route_passes` counts the detailed routes of a run.
- **A die for the placed cells.** `CORE_UTILIZATION` sizes the core from the synthesised netlist,
  which repair then grows by over 40 %, so the block ended at 51 % on a core meant for 35 %. The
  die is now given outright. Global placement spreads the cells over the whole core, so the die
  sets their density, and the density sets the detailed router's work. On the RTL before the
  sequencer's rework, in one-thread runs on the flow inputs of 3385ff7 with only the die
  changed, the first router iteration left 1535 violations after 288 CPU s on a 300 um die, 1058
  after 137 s on 350 um and 1179 after 147 s on 400 um.
- **Metal 1 kept back.** The cells' pins are on li1 and reached through metal 1, so global routing
  keeps 70 % of metal 1 for them. The platform's own script (20 % everywhere) had crowded metal 1
  and 2 with thousands of shorts for the router to undo.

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
| `route_cpu_s`, `route_share_pct` | the detailed-route step's CPU time from the time line that ends its log, and its share of `flow_cpu_s` |
| `route_passes`, `route_pin_access_cpu_s` | pin-access passes in the detailed-route log and their CPU time (`cpu time` after `Complete pin access.`); each detailed route starts with one |
| `grt_pin_access_cpu_s` | the same in the global-route log |

The bench also prints the CPU time of every ORFS step, one line each. `tests/test_flow.py` checks
the readers on reports and logs with known answers.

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

No complete run exists on the merged RTL. Two runs are reported.

**Old RTL, complete.** A by-hand run of `openroad -exit -no_init -threads 1 flow/flow.tcl` with
`NUM_CORES` 1 on the flow inputs of 3385ff7 without its `DETAILED_ROUTE_ARGS` line (the 350 um die,
the layers, the diode pass and the constraints above, and the RTL before the sequencer's rework).
The bench's readers were run on its reports afterwards. The netlist bring-up was not run.

| Figure | Value | Limit |
|---|---|---|
| route_violations (DRC markers, antenna nets) | 0 (0, 0) | 0 |
| derate_pct | 5 | at least 5 |
| setup_slack_slow_ns | -3.915 | at least 0 (missed) |
| hold_slack_slow_ns | 0.250 | at least 0 |
| setup_slack_fast_ns | 0.044 | at least 0 |
| hold_slack_fast_ns | 0.073 | at least 0 |
| cells, without fill and tap | 3981 | |
| cell area, without fill and tap | 40 347 um2 | |

| Report | Worst path of each group | Slack, ns |
|---|---|---|
| slow setup | `state[2]` to `bit_index[0]` in the sequencer (clk125) | -3.915 |
| | `data[10]` flop to the port `data[10]`, against the falling clk250 edge | -1.360 |
| | `sync250[1]` to `load`, recovery | 1.202 |
| fast setup | `data[10]` flop to the port `data[10]` | 0.044 |
| slow hold | `sync250[1]` to `data[15]`, removal | 0.250 |
| fast hold | `sync250[1]` to `data[15]`, removal | 0.073 |

The `data` path at the slow corner is 0.72 ns of clock insertion, 0.91 ns from the flop's clock to
its output and 0.53 ns through the port buffer, 2.16 ns against the 0.80 ns required.

**Merged RTL, stopped.** `signoff sim signoff/tellen.toml flow --out build/signoff/flow_run` on
164eaca, which still had the detailed router reuse the global route's access points
(`-no_pin_access`). Global routing ended with no overflow and 299 mm of wire. ORFS's antenna
repair put in 25 jumpers and 3 diodes, and the diode pass 8 more. The first detailed route converged to 0 violations. The antenna check after it
found 9 nets, the repair inserted 12 diodes, and the second detailed route stopped on an assertion
in the router, since the new diodes had no access points. No timing was reported. After
clock tree synthesis the worst setup endpoint at the slow corner was `prdata[3]` (-2.25 ns before
routing), with 261 endpoints failing.

## CPU time

CPU seconds of each ORFS step from its own log, on one thread:

| Step | Old RTL, 3385ff7 by hand | Merged RTL, 164eaca |
|---|---|---|
| synthesis | 28.2 | 36.1 |
| floorplan and placement | 37.7 | 48.5 |
| clock tree and its timing repair | 108.5 | 97.8 |
| global routing, with pin access (239 and 226 s), the antenna repairs and the diode pass | 285.4 | 295.1 |
| detailed routing, with pin access (178 s, none on 164eaca) | 671.8 | 885.1, then stopped |
| fill and final report | 16.1 | not run |
| the whole flow script (`flow_cpu_s`) | 1185.3 | not reached |

The detailed route's share was 56.7 % on the old RTL. Its passes over the whole die cost 90 to
200 CPU s each, and four of them ran before the violations were few enough for the router to work
on single tiles. The CPU times of the same step varied by up to a third between runs on this
shared machine (one pin access pass took 178 to 254 s on placements of the same netlist).

## Failures met

**Setup at the slow corner was 6 ns short with the kit's adders.** The first synthesis mapped the
sequencer's counters and comparators onto the kit's half and full adders, whose sum outputs take
about 0.5 ns each at the slow corner. Leaving the adders to the general mapping (`ADDER_MAP_FILE`
empty) took the unbuffered netlist's worst slow path from 13.9 to 10.8 ns.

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

**Global routing stopped on congestion with the clock layers restored.** With clocks held to metal 3
to 5, 80 % of metal 1 and 50 % of metal 2 to 5 kept back, the global route ended with 185 overflows
(GRT-0116), 74 of them on metal 3. Trial global routes on the same placement without pin access
settled the split: 70 % of metal 1, 40 % of metal 2 and 20 % of metal 3 to 5 left none.

**The CK125 latency first stopped synthesis.** `set_clock_latency -source -early 0.121 -late 0.121`
is refused by OpenSTA (STA-0567), since `-early` and `-late` take no value. The two ends are now two
commands.

**The bench's first time limit was too short.** With `minutes = 10` signoff stopped the flow in the
detailed router. The limit is now 45 minutes, which fits the runs above with a second detailed
route.

**Reusing the access points broke the antenna repair.** With `-no_pin_access` the detailed router
read the access points that global routing's pin access had stored, and its first iteration gave
the same 1058 violations as with its own pin access. On the merged RTL the check after detailed
routing still found 9 nets, the repair inserted 12 diodes, and the second detailed route stopped on
an assertion (`frPinAccess` index out of range), since the new diodes had no access points. The
option is out, so every detailed route runs its own pin access again.

**Padding by two sites in detailed placement blocked global routing on the new sequencer.** The
reworked sequencer registers its search results, which added about 4000 um2 of cells (36 920 um2
placed against 32 831). With the detailed-placement padding raised to two sites on a 350 um die the
global route grew from 262 to 325 mm and ended with 3 overflows (GRT-0116). The padding is back to
one site and the die is 380 um.

## Open items

- **The lane word's launch.** The clock insertion, the flop's clock-to-output and the port buffer
  take about 2.2 ns at the slow corner against the 0.8 ns left before the latches' falling edge,
  so `data` must leave on the falling CK250 edge, which gives it the whole cycle to the latches'
  close (4.0 - 1.0 - 0.2 = 2.8 ns). That is a change in `rtl/ser32to16.sv` or
  `flow/lane_digital.sv`, which was not made here. Hold is already timed at the same pins, 1.0 ns
  after the falling edge, so the repair will pad that launch at the fast corner.
- **Setup at the slow corner on the merged RTL** is not measured. After clock tree synthesis the
  APB read path (`prdata[3]`) was the worst endpoint at -2.25 ns.
- **CPU time.** The flow took 1185 CPU s on the old RTL and more than 1360 s on the merged RTL,
  against six minutes. Pin access alone (about 200 s a pass, once in global routing and again in
  each detailed route) and the detailed router's four whole-die passes exceed it.
- The merged GDS is not built and no KLayout DRC or LVS is run on the block.
- The slow Liberty is at 1.60 V, below the lane's 1.71 V, since the kit has no hot slow view nearer.
