# Lane logic

The lane's logic runs at 125 MHz and has three parts: an APB register block (`regs`), the bring-up
sequencer (`seq`) and the PRBS generator (`prbs_gen`), joined in `lane_logic`. After reset the
sequencer holds the driver idle with its followers biased. Once the host has written rtrim and set
the start bit, it waits for the bias to start, calibrates the followers' bias against the zcal
bridge, trims the clock duty cycle, picks the retime phase, sends the training pattern and then
tracks cal and dcc in the background during mission data. Anything that goes wrong on the way ends
in an error state that keeps the driver idle on safe codes and tells the host which step failed.

The RTL is in `rtl/regs.sv`, `rtl/seq.sv` and `rtl/lane_logic.sv`, with the generator in
`rtl/prbs.sv`. It lints clean with `verilator --lint-only -Wall` and synthesises with Yosys
(`make lint` runs both), giving 531 flops in 4065 generic cells. The flow's top, `flow/lane_digital.sv`,
adds the 32:16 stage of `rtl/ser32to16.sv` (described in `doc/rtl.md`).

## Ports of lane_logic

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 125 MHz clock |
| rst_n | in | 1 | asynchronous reset, released through two flops |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | APB |
| prdata, pready, pslverr | out | 32, 1, 1 | APB; PREADY is always high, PSLVERR answers an address outside the map |
| zcmp | in | 1 | zcal comparator, asynchronous |
| duty_hi | in | 1 | duty_det comparator, asynchronous |
| early | in | 1 | phase_det output, asynchronous |
| user_word | in | 32 | host word for mission data when the pattern bit is clear |
| amp | out | 3 | driver amplitude |
| post | out | 4 | post-cursor of the preset in use, at most 11 |
| idle | out | 1 | every slice on its bypass, followers biased |
| rtrim | out | 6 | reference and gate-drive trim |
| cal | out | 8 | driver's bias_dac code |
| cal_bridge | out | 8 | zcal's own bias_dac copy |
| dcc | out | 6 | clk_in duty trim, two's complement |
| rphase | out | 1 | retime edge |
| swap, chop | out | 1, 1 | zcal SWAP, duty_det CHOP |
| zcal_clk, duty_clk | out | 1, 1 | comparator clocks, 125 MHz / 8, running only while that comparator is in use |
| word | out | 32 | word to the 32:16 stage, bit 0 sent first |

Every output to the analog blocks comes from a flop. The comparator inputs each pass a two-flop
synchroniser inside `seq`. While reset is held, `cal` and `cal_bridge` sit at 0x52 (the reset value
of cal_default) and `dcc` at 0, so the followers are biased on the typical code and the pad stays
matched. At cal 0 the output resistance would be far above 50 ohm at every corner.

## Registers

Addresses are byte addresses. Writes take effect on the APB access cycle and reads are
combinational.

| Address | Register | Bits | Field | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | start | 0 | run bring-up while set; clearing it returns the sequencer to idle |
| | | 1 | trim_start | 0 | run the production rtrim step while set (with start clear) |
| | | 2 | idle | 0 | host's own idle request, added to the sequencer's |
| | | 3 | pattern | 1 | mission data is the PRBS pattern (1) or user_word (0) |
| | | 5:4 | prbs | 0 | 0 PRBS7, 1 PRBS15, 2 PRBS31 (3 also runs PRBS31) |
| 0x04 | DRIVE | 2:0 | amp | 7 | amplitude code |
| | | 6:4 | preset | 0 | post-cursor preset in use |
| 0x08 | PRESETS | 4k+3:4k | post k | 0, 2, 4, 6, 7, 9, 10, 11 | eight post-cursor presets (reset word 0xBA976420) |
| 0x0C | RTRIM | 5:0 | rtrim | 32 | production trim code; any write also sets "rtrim written" |
| 0x10 | PHASE | 0 | rphase_override | 0 | take rphase from the next bit instead of EARLY |
| | | 1 | rphase_value | 0 | rphase under the override |
| 0x14 | ENABLES | 4:0 | enable_bias, enable_duty, enable_rphase, enable_training, enable_tracking | all 1 | step enables |
| 0x18 | LIMITS | 5:0 | cal_limit | 63 | largest difference of the two SWAP results, fine steps |
| | | 13:8 | dcc_limit | 24 | largest difference of the two CHOP results, dcc codes |
| 0x1C | DEFAULTS | 7:0 | cal_default | 0x52 | cal in idle and in the error state (coarse 1, fine 18, the typical code) |
| | | 13:8 | dcc_default | 0 | dcc in idle and in the error state |
| 0x20 | SETTLE | 15:0 | cal_settle | 64 | cycles after a cal, SWAP or rtrim change before a decision |
| | | 31:16 | dcc_settle | 160 | cycles after a dcc or CHOP change before a decision |
| 0x24 | WAITS | 15:0 | startup_wait | 125 | cycles of bias start-up after start |
| | | 31:16 | training_length | 4096 | cycles of training pattern |
| 0x28 | TIMEOUT0 | 15:0 | timeout_startup | 2048 | time-out of the start-up step |
| | | 31:16 | timeout_cal | 4096 | time-out of the flip check, each cal search and the trim |
| 0x2C | TIMEOUT1 | 15:0 | timeout_dcc | 4096 | time-out of each dcc search |
| | | 31:16 | timeout_phase | 8192 | time-out of the retime phase step and of training |

The read-only status:

| Address | Register | Bits | Field |
|---|---|---|---|
| 0x40 | STATUS | 3:0 | state (table below) |
| | | 7:4 | failed step, the state in which the error arose (0 for none) |
| | | 10:8 | cause: 0 none, 1 time-out, 2 flip check, 3 search ended at an end code, 4 results further apart than the limit |
| | | 12 | rtrim written |
| | | 13 | rphase in use |
| | | 14 | idle at the driver |
| | | 15 | trim done |
| | | 19:16 | post at the driver |
| | | 22:20 | preset in use |
| 0x44 | CAL | 7:0, 15:8, 23:16 | cal in use, SWAP-low result, SWAP-high result |
| 0x48 | DCC | 5:0, 13:8, 21:16 | dcc in use, CHOP-low result, CHOP-high result (signed) |
| 0x4C | TRIM | 5:0, 13:8 | trim result, rtrim at the pins |

A post preset above 11 is held at 11 on its way to the driver, because post codes 12 to 15 give
de-emphasis steps over 1 dB. The register itself keeps the value written, and STATUS shows what
reaches the pins.

## Sequencer

| Code | State | What happens | Next |
|---|---|---|---|
| 0 | idle | driver idle, cal and dcc at their defaults, comparator clocks stopped | start-up once start is set and rtrim has been written, or once trim_start alone is set |
| 1 | startup | waits startup_wait cycles for the bias to come up | trim, cal_flip, dcc_chop0 or phase, by mode and enables |
| 2 | cal_flip | SWAP flip check at cal 0 | cal_swap0 |
| 3 | cal_swap0 | coarse and fine search of cal with SWAP low | cal_swap1 |
| 4 | cal_swap1 | the same with SWAP high, read inverted, then the mean | dcc_chop0 or phase |
| 5 | dcc_chop0 | search of dcc with CHOP low | dcc_chop1 |
| 6 | dcc_chop1 | the same with CHOP high, read inverted, then the mean | phase |
| 7 | phase | rphase from EARLY, or from the override | training or mission |
| 8 | training | driver on, PRBS pattern for training_length cycles | mission |
| 9 | mission | driver on, background tracking of cal and dcc | stays |
| 10 | trim | production search of rtrim against RCAL | trim_done |
| 11 | trim_done | driver idle, result in TRIM | idle once trim_start is cleared |
| 15 | error | driver idle, cal and dcc at their defaults, failed step and cause in STATUS | idle once start and trim_start are cleared |

The production rtrim lives in the host and is lost at power-off, so the sequencer never calibrates
without it. A start bit alone is not enough: the host must also have written RTRIM since reset.
Clearing start at any point returns the sequencer to idle, and setting it again runs the whole
bring-up from the start-up wait. This is also how the host retries after an error.

### Decisions

Both comparator clocks run at 125 MHz / 8 (15.6 MHz). The sequencer makes them from a free-running
3-bit phase counter, and they are high while it reads 4 to 7. zcal's latch has its tail switched by
the buffered CMPCLK, so it resolves on the rising edge of `zcal_clk`, and an SR latch holds ZCMP
until the next one. duty_det's latch is switched by the inverted CMPCLK and resolves on the falling
edge of `duty_clk`. After every change of a code, SWAP or CHOP the sequencer counts the step's settle
count, arms in the next phase 7 and decides in the phase 3 after it, once the result has crossed the
synchroniser. A decision therefore reads duty_det from the falling edge three cycles before it and
zcal from the rising edge seven cycles before it, and takes the settle count plus 4 to 12 cycles.

A code changes on the edge that ends a decision, which is also a rising edge of `zcal_clk`. At the
default cal_settle of 64 the zcal edge that the next decision reads comes 512 ns later, 64 cycles
exactly. Counts of 5 to 7 modulo 8 read an edge three to one cycles after the count has run out.
Counts of 1 to 3 modulo 8 read the edge one to three cycles before it (cal_settle 65 reads the edge
64 cycles after the change), and a cal_settle of 0 to 3 reads the very edge that changed the code, on
which the comparator still sees the old code. In the bring-up model such a count ends in the error
state at the flip check. A step entered by a transition (the end of the start-up wait, or training
into mission data) loads its count in any phase, so its first zcal decision can read an edge up to
three cycles early even at 64. `tests/test_bringup.py` keeps counts of 2, 9 and 65 as listed misses.

The arithmetic of a decision is kept off the path from the synchroniser. A decision's inputs other
than the comparator bit change only at a decision or at a transition that clears `armed`, so they
are still for at least four cycles before the next one. Every cycle the sequencer registers, for
each answer of the comparator, the accumulator with that answer's bit, the next trial code of cal,
dcc or rtrim (or the tracked code in mission data), whether the result is an end code, and the mean
and distance of the two results, cal on the index scale with `cal_swap0` or dcc with `dcc_chop0`.
The driver's step toward the mean of the tracked codes is registered too, since it does not depend
on the bit. At the decision the live bit picks one set and the distance is compared with the live
cal_limit or dcc_limit. `decide` and the raw bit are not registered, because a registered raw bit
would halve the comparator's time to its synchroniser. The candidates take 74 of the 531 flops.

### Bias calibration

The flip check comes first. zcal's DAC copy is set to cal 0 (coarse 0, fine 0), where the replica's
output resistance is far above the reference at every corner, so the raw comparator must read 1 with
SWAP low and 0 with SWAP high. The provisional curves put the bridge there at 19 mV (ff_cold) to
93 mV (ss_hot) at the corner's own temperature, far beyond any comparator offset, so the check only
fails on a comparator that does not follow SWAP (or on a die that needs less current than the DAC's
lowest code). A check at mid-code would not do: a good die whose right code is near mid-code has
almost no bridge voltage there, and an offset larger than that voltage makes both SWAP states read
the same. The mid_code case of the logic bench is such a die.

Each search is a successive approximation of the code at which the comparator changes its mind.
The two coarse bits come first, each tried with fine at 16, and then the six fine bits. The
comparator asks for a higher code when it reads 1 with SWAP low (or 0 with SWAP high), and the
search keeps each trial bit that asks for more. A search that ends at fine 0 or 63 is an error,
because the right code may then lie beyond the range.

The fine range covers 63 steps and a coarse step equals 32.07 fine steps (7.954 and 0.248 uA), so
each coarse code overlaps half of the next one. Trying the coarse bits at fine 16 puts the fine
result between 16 and 48 wherever the die's code falls, and never near an end of the fine range
except at the two ends of the whole DAC. For the same reason cal is compared and averaged on the
index scale 32 × coarse + fine, which orders the DAC current to within 0.3 % of a coarse step. The two
results are an error if their indices differ by more than cal_limit. Their mean (rounded up) is put
in the higher of the two coarse codes if it fits there. For example, SWAP-low 97 (coarse 1, fine 33)
and SWAP-high 95 (coarse 1, fine 31) give 96. SWAP-low 145 (coarse 2, fine 17, index 81) and
SWAP-high 111 (coarse 1, fine 47, index 79) give index 80, which is 144 (coarse 2, fine 16). The
mean of the codes themselves would have been 128 (coarse 2, fine 0), 16 fine steps low.

The two SWAP results differ by twice the offset that does not turn over with SWAP, and in zcal
that is mostly the Vgs mismatch of the two replica followers, single 3 by 0.2 um fingers. In the
driver bench's eight tt samples, with the comparator deciding, the two searches landed 0 to 24
fine steps apart (`signoff sim signoff/tellen.toml driver --corner tt --samples 8` on commit
4c39767), and 0 to 28 in its eight ss_hot samples (`signoff sim signoff/tellen.toml driver --corner
ss_hot` on commit 352aea8), about 0.28 mV of bridge a step. The mean removes that offset, but a tight
cal_limit fails good dies, so its default is 63, the largest the field holds. The check then
catches only gross disagreement. A stuck comparator or an offset beyond the range is caught by the
flip check and the end-of-range check. Replicas large enough for a limit of about 12 would need
a couple of hundred times the area.

During the searches the trial codes go to zcal's DAC copy (`cal_bridge`). The driver's own code
(`cal`) stays at cal_default until both searches have passed.

### Duty-cycle correction

dcc is searched the same way on the offset-binary form dcc + 32, with CHOP low and then high.
DUTY_HI = 1 with CHOP low means a long high phase, so dcc must fall. With CHOP high the detector
sees the inverted clock and the sequencer reads it inverted. A result of -32 or 31 is an error, and
so are two results more than dcc_limit apart. The mean goes to clk_in. The two CHOP results differ by twice the offset of duty_det's stages after its input chopper, which the mean removes. In the clock bench (eight samples a corner) that difference was 1.1 to 3.3 % of duty at 1 sigma, 4 to 13 codes, so a limit of 4 codes failed good samples, and dcc_limit is 24 codes (6 %).

### Retime phase, training and mission data

rphase is EARLY, sampled once after cal_settle, unless the override is set, in which case it is
rphase_value whatever the step found. The training step turns the driver on and sends the PRBS
pattern selected in CONTROL for training_length cycles. In mission data the word is that pattern or
user_word, as the pattern bit says.

In mission data the sequencer keeps deciding, in turn with SWAP low, SWAP high, CHOP low and CHOP
high. zcal tracks each SWAP state on its own DAC copy, one fine step up or down a decision, and the
driver's cal moves one fine step toward the mean of the two tracked codes whenever it is more than
half a step away. A step past fine 63 moves to the next coarse code at fine 32, and one below fine 0
to the previous coarse code at fine 31, which is one index step in DAC current. dcc has no copy, so
we move it only when both CHOP decisions at the code in use ask for the same direction. Both codes
stop at the ends of their range.

### Error state

Any failed check, search end, disagreement or step time-out goes to the error state. It holds the
driver idle (every slice on its bypass with the followers biased, so the pad stays matched), returns
both cal outputs and dcc to the register defaults instead of the last trial code, lowers SWAP and
CHOP, stops the comparator clocks and keeps the failed step and cause in STATUS until the next start.

### Trim mode

At production test, with the 50 ohm RCAL fitted, the host sets trim_start without start. The
sequencer waits startup_wait, runs a 6-bit successive approximation of rtrim on ZCMP with SWAP low
(ZCMP = 1 asks for a higher code), puts the result in TRIM and on the rtrim pins, and holds the
driver idle until trim_start is cleared. A result of 0 or 63 is an error with the failed step trim.

## Settle counts and time-outs

| Register | Default | Reason |
|---|---|---|
| startup_wait | 125 cycles, 1 us | the follower current of the power-up bench (`scripts/blocksim.sh benches/blocks/powerup_tb.sp CORNER` on commit c54b779, 5 ns supply ramp) is within 2 % of its final value 184 ns after the ramp at ff_cold, 220 ns at tt, 256 ns at ss_cold and 276 ns at ss_hot, so the wait is 3.6 times the slowest |
| cal_settle | 64 cycles, 512 ns | eight comparator periods at each code, so that the bridge and the comparator's auto-zero see a settled input. Not measured: no transient of the bridge after a code step has been run |
| dcc_settle | 160 cycles, 1.28 us | duty_det's filters have tau of 84 ns at tt. At the high resistor corner, with 10 % more capacitance assumed, tau is about 105 ns, and 160 cycles are 12 tau, which brings the largest step of a search (a 4 % change of duty, 144 mV at the filter) within 0.1 mV |
| training_length | 4096 cycles, 32.8 us | no requirement yet; 131 072 bits of pattern |
| timeout_startup | 2048 | at least four times the default start-up wait and room for a longer one from the power-up bench |
| timeout_cal | 4096 | a cal search needs 8 decisions of at most 76 cycles (608) at the default settle count |
| timeout_dcc | 4096 | a dcc search needs 6 decisions of at most 172 cycles (1032) |
| timeout_phase | 8192 | training needs training_length cycles, the phase step one decision |

A normal bring-up at the default registers reaches mission data about 7620 cycles (61 us) after
the reset is released (normal_tt in the run under Results). Every step decides
on the sequencer's own comparator clock, so no step waits on the analog blocks, and a time-out can
only come from a settle count, wait or training length programmed longer than its time-out allows,
or from a corrupted state. A host that lengthens a settle count must lengthen the time-out with it.

## Word source and the lane

`lane_logic` runs `prbs_gen` with the mode from CONTROL. A mode change takes effect at the next
word and continues from the bits already sent, with the generator's lock-up reload covering an
all-zero window. The co-simulated `lane_word` keeps its ports and now has a parameter PATTERN
(default 0, PRBS7) on the same encoding, so an image for another pattern is compiled with
`iverilog -P lane_word.PATTERN=2`. At the default the image, the PRBS7 sequence and the lane's
behaviour are unchanged, and `tests/test_prbs.py` passes.

## Bring-up against the model

`tellen/loops.py` answers the comparator, detector and phase questions from a corner's transfer
curves (ZCMP at a cal code, SWAP state and temperature, ZCMP against rtrim in trim, DUTY_HI at a dcc
code and CHOP state, EARLY, and the output resistance at a cal code). It interpolates cal in fine
within one coarse code only, temperature linearly between the tables, and duty linearly with
extrapolation. The bridge is linear in fine there, since the DAC's current is, but the output
resistance goes as one over the root of the follower's current, so it is interpolated as 1/R^2.
With the wider DAC of the third calibration attempt a coarse code spans 63 uA, and at ff_cold the
linear reading at cal 27 was 65 ohm where the follower sits near 50. A missing key that a question needs is an error, except the three offsets and input
duty that default to 0, 0 and 50.

`tellen/bringup.py` runs `lane_logic` in Icarus under cocotb with those answers closed around it.
zcal answers 1 ns after each rising edge of `zcal_clk` and the duty detector 1 ns after each falling
edge of `duty_clk`, each from the codes that stood on the pins before the edge, because a code that
changes on the same clock edge reaches the comparator only after it has resolved. EARLY is held at
the curves' value, and the registers are written over APB
before the start bit. `run(curves, folder, registers)` returns the state, the failed step and cause,
every code in use and found, the driver pins and a CSV trace of every decision (cycle, step, code
and comparator bit). `run_trim` runs the production step. Register names are the keys of
`tellen.bringup.FIELDS`. A run that cannot be simulated or read raises BenchError, while a bring-up
that ends in the error state is returned.

## Logic bench

`make logic` runs the bench through signoff (`benches/logic/logic_bench.py`). It reads
`tests/cases/curves/CORNER.json` for each corner, or the provisional curves in
`tests/cases/curves/provisional/` while those are missing, and prints which it used. The provisional
curves are made by `make_provisional.py` from figures of the README and the output stage note, and
are no simulation result. Each case checks its outcome, and a failing case stays in the list as a
miss. The bench prints `failures`, `cases` and `reset_unknown_outputs`.

| Case | Condition | Outcome checked |
|---|---|---|
| normal_CORNER (5) | each corner's curves, default registers | mission data; flip check first; each search result on its comparator's crossing; cal and dcc are the means; output resistance 45 to 55 ohm at cal; rphase = EARLY |
| stuck_0, stuck_1 | ZCMP stuck | error at cal_flip, cause flip, no search run, driver idle, cal and dcc at the defaults |
| restart | ZCMP stuck, then mended; start cleared and set again | first run errs at cal_flip, idle between, second run reaches mission data with good codes |
| offset_beyond | tt: a comparator offset 10 mV past the bridge at the flip-check code; ss_hot: an offset between the bridge at cal 255 and that at the flip code | tt: error at cal_flip, cause flip; ss_hot: error at cal_swap0, cause end |
| needed_beyond | bridge shifted 5 mV past its value at cal 255 at every code, so the needed code lies above cal 255 | error at cal_swap0, cause end |
| disagreement | a comparator offset of (cal_limit + 16) fine steps of the bridge's slope at its crossing, in all | error at cal_swap1, cause limit |
| no_start | rtrim written, no start bit | idle, no decision taken, defaults held |
| no_rtrim | start bit without an rtrim write | idle, no decision taken, rtrim not counted as written |
| timeout | timeout_dcc of 100 cycles, below one dcc decision | error at dcc_chop0, cause time-out, after a good cal search |
| mid_code | crossing between cal 128 and 129, 0.4 mV offset | mission data with good codes; the bench also checks that both SWAP states read 1 at mid-code, so a mid-code flip check would have failed this die |
| ramp | tt curves, bring-up at -20 C, ramp to 105 C in mission data | output resistance at the tracked code at 105 C within 45 to 55 ohm, and cal moved |
| prbs_change | PRBS select 31, 15, 7, 31 written in mission data | every output word follows the reference recurrence of the mode in force (either mode at a change), no zero word |
| post_preset | preset 3 = 15, in use | 11 at the post pins and in STATUS |
| phase_override | ff_cold (EARLY = 0), override to 1 | rphase 1, EARLY not sampled |
| duty_only | curves holding only the duty keys, bias and phase steps disabled | dcc on the detector's crossing, cal untouched |
| wired_lane | tt, with a comparator offset that puts the two SWAP searches 12 fine steps apart; zcal reads, and the driver takes, the logic output bits that `spice/lane.sp` wires to the code pins of each DAC (pin STEM + N takes bit N of output STEM); 1200 cycles of mission data | mission data with good codes; the driver's code within one fine step of the mean of the SWAP results at every SWAP tracking decision, and its output resistance 45 to 55 ohm |
| trim_CORNER (5) | production step at each corner | rtrim on the comparator's crossing, driver idle |

The ramp runs in simulated time far shorter than a die warms. It lasts 20 000 cycles (160 us) and
is held for 4000 more, with cal_settle 16 and dcc_settle 24, so that the tracking makes about 180
rounds of four decisions during the ramp. The code must move about 44 index steps between -20 and
105 C on the tt curves, one a round at most, so the ramp is about four times slower than the fastest
the loop can follow. The case also prints the output resistance at the code found at -20 C and
frozen, which shows what the tracking is for.

The reset test is a separate Icarus run of `lane_digital`, the flow's top, with every register
starting unknown, as Icarus starts them. Inputs are held at 0, `clk` runs at 125 MHz and `clk250` at
250 MHz with its rising edges 0.3 ns ahead of those of `clk`, reset is held for four `clk` cycles and
released, and every output bit (read from the module's port list) is checked for x or z during reset
and four cycles after the release. `data` covers the 32:16 stage and its load flops. The bench prints
the name of every bit that is unknown and `reset_unknown_outputs`, their count.

The decision traces (cycle, step, code and bit) and the outcomes of every case are kept in
`tests/cases/logic/`, written by `scripts/logic_traces.py`. Those of 23 cases are as the RTL of
521b1d4 gave them, and those of normal_ff_hot_lowv, trim_ff_hot_lowv and wired_lane come from the
RTL of 9b12b60, on which they were added. `tests/test_logic_traces.py` runs the cases again and
compares. It passed on the decision candidates (a913d5c), the model's comparator edges (ca0ab85) and
the reset codes (9b12b60).

### Results

From `signoff sim signoff/tellen.toml logic --corner tt` on commit 8cc50f3, with the curves in
`tests/cases/curves/`:

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 26 |
| reset_unknown_outputs | 0 (91 output bits of `lane_digital` checked) |
| cpu_s, the bench's own CPU time | 18.9 s |

| Case | SWAP-low, SWAP-high, cal | dcc | rphase | output resistance, ohm |
|---|---|---|---|---|
| normal_tt | 82, 82, 82 | 0 | 1 | 51.62 |
| normal_ss_hot | 161, 161, 161 | 0 | 1 | 51.86 |
| normal_ss_cold | 88, 88, 88 | 0 | 1 | 51.58 |
| normal_ff_cold | 27, 27, 27 | 0 | 0 | 51.58 |
| normal_ff_hot_lowv | 92, 92, 92 | 0 | 1 | 49.11 |
| mid_code | 97, 96, 97 | 0 | 1 | 47.31 |
| wired_lane | 88, 45, 83 | 0 | 1 | 51.29 |

The trim cases found rtrim 30, 5, 5, 55 and 55 at tt, ss_hot, ss_cold, ff_cold and ff_hot_lowv. In
the wired_lane case the driver's code stayed at 83 at all 22 SWAP tracking decisions. In the ramp
case calibration at -20 C gave cal 40 and tracking took it to 126 at 105 C, where the output
resistance is 45.99 ohm (64.18 ohm had the code stayed at 40). During the ramp and the hold after it
the output resistance at the driver's code stayed within 45.79 to 52.36 ohm. These curves have no
comparator offset, so the normal cases show equal SWAP results, and the offsets come from the
mid_code, disagreement, offset_beyond and wired_lane cases.

### Planted fault

`tests/faults/logic_no_flip_check.patch` removes the failing branch of the flip check, so the check
reads both SWAP states but never fails. A stuck comparator then goes on into the cal search and is
caught only at the end of the SWAP-low search, and the status names the wrong step. In a patched
copy of the tree `signoff sim` printed failures = 3 (stuck_0, stuck_1 and restart, whose first
run names the wrong step), and `signoff run --only faults` on a clean copy passed the fault, 1 of 1
items, in 46 s.

## Failures met

**A die just below a coarse boundary failed calibration.** The first version tried the coarse bits
with fine at 32, mid-scale. The fine result of a coarse code then lies between 32 and 64, and a die
whose code falls within about one step below the point where the next coarse code takes over ends
its fine search at 63, which is an end-of-range error. The mid_code case met it: with 0.4 mV of
offset its SWAP-high search chose coarse 0 and ended at fine 63 (error at cal_swap1, cause end),
while the SWAP-low search found coarse 1. The tt corner's code, 97 (coarse 1, fine 33), sits one step
above such a point. Trying the coarse bits at fine 16 centres every fine result between 16 and 48,
and the case now passes.

**The bring-up model read zcal on the wrong edge.** The model, the sequencer's comments and this
note had both comparators deciding on the falling edge of their clock, and the model read the codes
1 ns after that edge. zcal's latch is switched by CMPCLK itself and resolves on the rising edge, four
cycles earlier, and only duty_det's latch runs on the inverted clock. Reading the codes four cycles
late hid that a cal_settle of 0 to 3 makes a decision read the edge that changed the code. The model
now answers on each comparator's own edge from the codes that stood before it. The traces of all 23
cases stayed the same, and a cal_settle of 1 now ends in the error state at the flip check, as the
latch timing predicts.

**Reset left the pad unmatched.** `cal` and `cal_bridge` were reset to 0, where the output
resistance is far above 50 ohm, so the pad was not matched while `rst_n` was held. Both are now
reset to 0x52, the reset value of cal_default.

**zcal's DAC copy took the driver's code pins.** tx_lane wired its calibration bridge DAC to
the same eight pins as the driver's DAC, while the sequencer drives two codes, `cal` for the driver
and `cal_bridge` for zcal's copy. No bench joined the logic to tx_lane's pins, since the lane bench
ties every code pin and the driver bench gives zcal's copy its own sources. With `cal` on those pins
the bridge never saw a trial code, and bring-up ended in the error state. With `cal_bridge` there the
driver took every trial code, and in mission data it alternated between the two tracked SWAP codes
(45 and 89 at tt with a comparator offset). tx_lane now has pins `cal_bridge[7:0]` for zcal's copy,
and the wired_lane case reads the wiring from the netlist.

**The decision path did not fit the cycle.** At the slow corner the path from the comparator
synchroniser through the search arithmetic (trial code, mean, distance against the limit) into the
code and state registers was far longer than 8 ns. The outcomes of both answers are now registered a
cycle ahead, as described under Decisions.

## Open items

- A zcal decision can read an edge up to three cycles before its settle count has run out (see
  Decisions). Arming a zcal decision only when the count has run out by the next rising edge keeps
  the step, code and bit of every decision in the 23 cases, but moves the decisions of 21 of their
  24 runs 8 cycles later, so the change waits for a decision on the trace set.

- The curves are provisional until the link model writes them from the corner runs.
- cal_settle and dcc_settle are not backed by a transient of the bridge or of duty_det after a
  code step.
- The trim step makes one search with SWAP low, so the comparator's offset goes straight into rtrim
  (about 0.45 mV a code, so 1 mV of offset is two codes, 1.1 % of the reference). Averaging the
  two SWAP states needs a zcal test mode in which SWAP inverts the RCAL comparison, which zcal does
  not document.
- Tracking stops at the ends of the cal and dcc ranges without telling the host.

### Stimuli that follow the curves

The offset_beyond, needed_beyond and disagreement cases first used fixed offsets (40, 30 and
12 mV) chosen on the curves of the first DAC. When the DAC range grew, those offsets no longer
reached past the range or the limit, and the cases reached mission data. Their offsets are now
taken from each corner's curves (the bridge at the flip-check code and at cal 255, and its slope
at the crossing), so each case stays the condition its name gives. At ss_hot an offset between
24 and 38 mV passes the flip check and runs a search off the top, and the case checks that such
an offset exists before it runs.

`doc/training_trace.png` (from `scripts/training_trace.py`) shows the bring-up case `normal_tt` of
the logic bench in the CI run of e8ccf41: each search's trial codes against time, cal with SWAP low
and high, then dcc with chop low and high, ending at cal 82 and dcc 0.
