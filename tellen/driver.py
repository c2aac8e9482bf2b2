"""Driver bench: rtrim and cal through zcal's comparator, then output resistance at every code and at
the ends of the code ranges, or at the ends only in a mismatch sample.

Two ngspice sessions make a sample: calibrate.sp finds the codes, and grid.sp measures the data path
at them. Both put bias_ref first, so the mismatch that both sessions share is drawn the same in each,
which the bench checks.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from collections import defaultdict

import numpy as np

from tellen import bench, deck, measure
from tellen.bench import BenchError

CALIBRATE_DECK = bench.ROOT / "benches" / "driver" / "calibrate.sp"
GRID_DECK = bench.ROOT / "benches" / "driver" / "grid.sp"
REGISTERS = bench.ROOT / "rtl" / "regs.sv"
SEQUENCER = bench.ROOT / "rtl" / "seq.sv"
PROBE_HZ = 10e6
PERIOD = 1 / PROBE_HZ
# Slot of one code state and its settling before 1.5 probe periods on each pad: every code at data 1,
# one step of one code from the last, or the end states, which jump across the whole range. After such
# a jump the pad levels take about 150 ns to settle.
SLOT, SETTLE = 400e-9, 100e-9
END_SLOT, END_SETTLE = 600e-9, 300e-9
LEVEL_SLOT = 100e-9          # a static level for de-emphasis
LEVEL_WINDOW = 20e-9         # end of a level slot over which its pad level is read
AMPS = range(8)
POSTS = range(12)            # post codes the register block can send
# amp 6 is the last code with current on the bypass pairs, whose device on the low pad is then near
# triode and adds conductance to that pad, so it joins the ends of the amp range
END_AMPS = (0, 6, 7)
END_POSTS = (0, 11)
GRID_SLOTS = len(AMPS) * len(POSTS)   # every code at data 1
RTRIM_DISAGREEMENT = 8       # codes between the two SWAP searches of rtrim
BIAS_DRAW_TOLERANCE = 1e-5   # V of threshold between the sessions' bias_ref; a different draw moves it by mV
FROZEN_TEMPS = (-20, 105)
LOGIC_PERIOD = 8e-9          # the sequencer's 125 MHz clock, in which cal_settle counts
COMPARATOR_CYCLES = 8        # zcal_clk, 125 MHz / 8
READ_DELAY = 8e-9            # ZCMP is read this long after the latch edge
# a read lands on the first time point after its due time, at most one largest step of the calibration
# transient (cal_step, 16 ns) later, and the next trial is that much shorter than the chip's
READ_TOLERANCE = 16e-9
WIDTHS = {"rtrim": 6, "cal": 8}
COARSE_BITS = {"rtrim": 0, "cal": 2}


# the sequencer's settings, from the RTL

def verilog_number(text):
    """Value of a Verilog literal such as 6'd63, 8'h60 or 12."""
    match = re.fullmatch(r"\s*(?:(\d+)'([dhb]))?([0-9a-fA-F_]+)\s*", text)
    if match is None:
        raise BenchError(f"not a Verilog number: {text}")
    base = {"d": 10, "h": 16, "b": 2, None: 10}[match.group(2)]
    try:
        return int(match.group(3).replace("_", ""), base)
    except ValueError:
        raise BenchError(f"not a Verilog number: {text}") from None


def register_default(text, name):
    """Reset value of a register: its one assignment of a literal."""
    values = re.findall(rf"(?m)^\s*{name}\s*<=\s*(\d+'[dhb][0-9a-fA-F_]+|\d+)\s*;", text)
    if len(values) != 1:
        raise BenchError(f"the register block gives {len(values)} reset values of {name}")
    return verilog_number(values[0])


def localparam(text, name):
    values = re.findall(rf"localparam\b[^;=]*\b{name}\s*=\s*([^;]+);", text)
    if len(values) != 1:
        raise BenchError(f"the sequencer defines {name} {len(values)} times")
    return verilog_number(values[0])


# The sequencer's phase counter steps every logic cycle. zcal_clk is high while the counter reads 4 to 7,
# a decision is taken at phase 3 and the sequencer arms at phase 7 once the settle count has run out.
# zcal's latch resolves on the rising edge of its clock, and the SR latch behind it holds ZCMP.
DECISION_TIMING = {"decide": r"assign\s+decide\s*=.*phase\s*==\s*3'd3\s*;",
                   "arm": r"else\s+if\s*\(\s*!armed\s*&&\s*sampling\s*&&\s*phase\s*==\s*3'd7\s*\)",
                   "clock": r"zcal_clk\s*<=\s*zcal_run\s*&&\s*\(\s*phase\s*\+\s*3'd1\s*>=\s*3'd4\s*\)\s*;",
                   "synchroniser": r"zcmp_sync\s*<=\s*\{\s*zcmp_sync\[0\]\s*,\s*zcmp\s*\}\s*;"}


def deciding_edge_cycles(settle):
    """Logic cycles from a code change to the zcal latch edge whose result the sequencer takes.

    The code changes on a decision edge, where the phase counter goes from 3 to 4 and zcal_clk rises.
    The settle count runs out `settle` cycles later, the sequencer arms on the next edge that leaves
    phase 7 and decides 4 cycles after that. It takes ZCMP from the synchroniser, that is as sampled
    2 cycles before the decision, and the last rising zcal_clk edge before that sample lies 8 cycles
    before the decision.
    """
    if settle < 1:
        raise BenchError(f"cal_settle of {settle} cycles")
    half = COMPARATOR_CYCLES // 2
    arm = settle + 1
    while arm % COMPARATOR_CYCLES != half:
        arm += 1
    return arm + half - COMPARATOR_CYCLES


def check_decision_timing(text):
    """The sequencer must still time its decisions as deciding_edge_cycles assumes."""
    missing = [name for name, pattern in DECISION_TIMING.items() if re.search(pattern, text) is None]
    if missing:
        raise BenchError(f"the sequencer's decision timing has changed ({', '.join(missing)}); "
                         "the bench's trial time must be derived again")


def sequencer_settings(registers=REGISTERS, sequencer=SEQUENCER):
    """Coarse trial, SWAP limit, error-state cal code and trial settle count, as the logic has them."""
    try:
        regs, seq = Path(registers).read_text(), Path(sequencer).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the RTL: {error}") from None
    settings = {"coarse_fine": localparam(seq, "COARSE_TRIAL_FINE"),
                "cal_limit": register_default(regs, "cal_limit"),
                "cal_default": register_default(regs, "cal_default"),
                "cal_settle": register_default(regs, "cal_settle")}
    if (not 0 < settings["coarse_fine"] < 64 or not 0 <= settings["cal_default"] < 256
            or not 0 < settings["cal_settle"] < 65536):
        raise BenchError(f"sequencer settings out of range: {settings}")
    check_decision_timing(seq)
    return settings


def decision_time(settings):
    """Seconds from a code change to the deciding latch edge in the chip."""
    return deciding_edge_cycles(settings["cal_settle"]) * LOGIC_PERIOD


# searches

def sar_point(search, trial, position, coarse_fine):
    """Code that the search applies when it tries `trial`: coarse bits go in at fine `coarse_fine`."""
    fine = WIDTHS[search] - COARSE_BITS[search]
    return trial + coarse_fine if position >= fine else trial


def replay(search, swap, decisions, vdd, coarse_fine):
    """The successive approximation again from its echoed decisions (position, point, ZCMP).

    ZCMP = 1 asks for a higher code with SWAP low; with SWAP high the decision is read inverted.
    A kept coarse bit leaves fine at 0, as in the sequencer.
    """
    width = WIDTHS[search]
    if [position for position, _, _ in decisions] != list(range(width - 1, -1, -1)):
        raise BenchError(f"{search} search, swap {swap}: decisions at positions "
                         f"{[position for position, _, _ in decisions]}")
    code = 0
    for position, point, zcmp in decisions:
        trial = code | (1 << position)
        due = sar_point(search, trial, position, coarse_fine)
        if point != due:
            raise BenchError(f"{search} search, swap {swap}: tried {point} where {due} was due")
        if 0.2 * vdd < zcmp < 0.8 * vdd:
            raise BenchError(f"{search} search, swap {swap}: ZCMP at {zcmp:.3f} V is no logic level")
        high = zcmp > vdd / 2
        if high != bool(swap):
            code = trial
    return code


def cal_index(code):
    """Position of a cal code on the scale 32 coarse + fine, which orders bias_dac's current."""
    if not 0 <= code < 256:
        raise BenchError(f"cal code {code} out of range")
    return 32 * (code >> 6) + (code & 0x3F)


def cal_mean(code0, code1):
    """Mean of the two SWAP searches on the index scale, rounded up, in the higher coarse code where
    it fits and else in the lower one."""
    middle = (cal_index(code0) + cal_index(code1) + 1) // 2
    coarse = max(code0 >> 6, code1 >> 6)
    if middle < 32 * coarse:
        coarse = min(code0 >> 6, code1 >> 6)
    return 64 * coarse + min(middle - 32 * coarse, 63)


def cal_faults(code0, code1, cal_limit):
    """The sequencer's reasons to fail a calibration, empty when it passes."""
    faults = [f"cal search with SWAP {swap} ended at fine code {code & 0x3F}"
              for swap, code in ((0, code0), (1, code1)) if code & 0x3F in (0, 0x3F)]
    apart = abs(cal_index(code0) - cal_index(code1))
    if apart > cal_limit:
        faults.append(f"cal searches {code0} and {code1} are {apart} fine steps apart, above cal_limit {cal_limit}")
    return faults


def rtrim_faults(code0, code1):
    faults = [f"rtrim search with SWAP {swap} ended at code {code}"
              for swap, code in ((0, code0), (1, code1)) if code in (0, 0x3F)]
    if abs(code0 - code1) > RTRIM_DISAGREEMENT:
        faults.append(f"rtrim searches {code0} and {code1} are {abs(code0 - code1)} codes apart")
    return faults


# small-signal probe

def probe_admittance(time, voltage, current, start):
    """Current over voltage at 10 MHz over one probe period from `start`."""
    stop = start + PERIOD
    if time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"probe window {start:.4e} to {stop:.4e} s is outside the trace")
    grid = np.linspace(start, stop, 2001)[:-1]
    turn = np.exp(-2j * np.pi * PROBE_HZ * (grid - start))
    v = np.mean(np.interp(grid, time, voltage) * turn)
    i = np.mean(np.interp(grid, time, current) * turn)
    if abs(v) == 0:
        raise measure.MeasureError("no probe voltage in the window")
    return i / v


def probe_resistance(time, voltage, current, start):
    admittance = probe_admittance(time, voltage, current, start)
    if not admittance.real > 0:
        raise measure.MeasureError(f"probe admittance {admittance:.4g} S has no positive real part")
    return 1 / admittance.real


def window_mean(time, value, start, stop):
    if time[0] > start or time[-1] < stop or not stop > start:
        raise measure.MeasureError(f"window {start:.4e} to {stop:.4e} s is outside the trace")
    grid = np.linspace(start, stop, 1001)
    return float(np.mean(np.interp(grid, time, value)))


def ends_start(ends):
    """Time at which the end states begin: at once in a sample, after every code in a nominal run."""
    return 0.0 if ends else GRID_SLOTS * SLOT


def slot_windows(index, ends=False, start_time=0.0):
    """Probe windows of slot `index`, the last full period of each pad's 1.5 periods."""
    start = start_time + index * END_SLOT + END_SETTLE if ends else index * SLOT + SETTLE
    return start + 0.5 * PERIOD, start + 2 * PERIOD


# figures from levels and currents

def deemphasis_db(steady, transition):
    """De-emphasis at each post code from the static levels: transition bit over steady bit."""
    codes = sorted(steady)
    if codes != sorted(transition) or codes != list(range(len(codes))) or len(codes) < 2:
        raise measure.MeasureError(f"de-emphasis needs both levels at codes 0 to N, got {codes}")
    result = []
    for code in codes:
        if not steady[code] > 0 or not transition[code] > 0:
            raise measure.MeasureError(f"post {code}: levels {steady[code]:.4g} and {transition[code]:.4g} V")
        result.append(20 * np.log10(transition[code] / steady[code]))
    return result


def deemphasis_figures(decibels):
    """Range (highest less lowest) and largest step between adjacent codes."""
    if len(decibels) < 2:
        raise measure.MeasureError("de-emphasis needs two codes at least")
    steps = np.abs(np.diff(decibels))
    return max(decibels) - min(decibels), float(steps.max())


def variation_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not values.mean() > 0:
        raise measure.MeasureError(f"supply currents {values} give no variation")
    return float((values.max() - values.min()) / values.mean() * 100)


# the ngspice log

LINE_FIELDS = {"trial": {3}, "slot": {7}, "decision": {9}, "result": {5}, "code": {4, 6}, "state": {8},
               "states": {3}, "headroom": {9}, "level": {4}, "frozen": {2}, "settle": {3}, "grid": {2},
               "check": {6}, "finished": {1}, "bias_ref": {4}}


def parse_log(log):
    """Echoed lines of the deck, by kind; each must have its own number of fields."""
    lines = defaultdict(list)
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in LINE_FIELDS:
            continue
        kind = fields[0]
        if len(fields) not in LINE_FIELDS[kind]:
            raise BenchError(f"garbled {kind} line: {line.strip()}")
        lines[kind].append(fields[1:])
    return lines


def number(text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"not a number: {text}") from None


def check_slot(lines, ends=False):
    """The deck's slots and settling times must be the ones the windows here assume."""
    if len(lines["slot"]) != 1:
        raise BenchError("the deck did not print its slot")
    printed = [number(value) for value in lines["slot"][0]]
    due = [SLOT, SETTLE, END_SLOT, END_SETTLE, ends_start(ends), LEVEL_SLOT]
    if max(abs(a - b) for a, b in zip(printed, due)) > 1e-12:
        raise BenchError(f"the deck's slot, settling, end-state slot and settling, end-state start and "
                         f"level slot {printed} differ from the bench's {due}")


def check_trials(lines, settings):
    """Each trial must give the comparator exactly the chip's time from the code change to the deciding
    latch edge. The deck changes the code when it reads a decision, so each read must come READ_DELAY
    after its own edge, and the first trial of a run starts from the operating point at time 0."""
    if len(lines["trial"]) != 1:
        raise BenchError("the calibration deck did not print its trial timing")
    decide, step = (number(value) for value in lines["trial"][0])
    due = decision_time(settings)
    if abs(decide - due) > 1e-12 or abs(step - (due + READ_DELAY)) > 1e-12:
        raise BenchError(f"the deck's trials decide {decide * 1e9:.4g} ns after the code change and last "
                         f"{step * 1e9:.4g} ns, where the sequencer gives {due * 1e9:.4g} and "
                         f"{(due + READ_DELAY) * 1e9:.4g} ns")
    times = defaultdict(list)
    for search, tag, *_, when in lines["decision"]:
        times[(search, tag)].append(number(when))
    if not times:
        raise BenchError("the calibration deck printed no decisions")
    for (search, tag), whens in times.items():
        change = 0.0
        for index, when in enumerate(whens):
            edge = decide + index * step
            late = when - edge - READ_DELAY
            trial = edge - change
            if not 0 <= late < READ_TOLERANCE or not decide - READ_TOLERANCE < trial <= decide + 1e-12:
                raise BenchError(f"{search} decision {index} at {tag} C read at {when * 1e9:.2f} ns, "
                                 f"{late * 1e9:.2f} ns after its read time, and its code held "
                                 f"{trial * 1e9:.2f} ns before its latch edge against {decide * 1e9:.4g} ns")
            change = when
    return decide


def same_bias_draw(calibrate_lines, grid_lines, tolerance=BIAS_DRAW_TOLERANCE):
    """bias_ref's thresholds in the two sessions, which agree only if both drew its mismatch alike."""
    if len(calibrate_lines["bias_ref"]) != 1 or len(grid_lines["bias_ref"]) != 1:
        raise BenchError("each session must print bias_ref's thresholds once")
    first = [number(value) for value in calibrate_lines["bias_ref"][0]]
    second = [number(value) for value in grid_lines["bias_ref"][0]]
    worst = max(abs(a - b) for a, b in zip(first, second))
    if worst > tolerance:
        raise BenchError(f"bias_ref differs between the sessions by {worst * 1e3:.3f} mV of threshold, "
                         "so its mismatch was not drawn alike")
    return worst


def calibration(lines, vdd, settings):
    """Replayed searches; returns (SWAP low, SWAP high, applied code) by search and temperature tag,
    and the failures. A failed cal search leaves cal at the register default, as the error state does."""
    decisions = defaultdict(list)
    for search, tag, swap, position, point, zcmp, _, _ in lines["decision"]:
        decisions[(search, tag, int(swap))].append((int(position), int(number(point)), number(zcmp)))
    results = {(search, tag, int(swap)): int(number(code)) for search, tag, swap, code in lines["result"]}
    if set(decisions) != set(results):
        raise BenchError(f"searches with decisions {sorted(decisions)} and results {sorted(results)}")
    found = {}
    for key, steps in decisions.items():
        code = replay(key[0], key[2], steps, vdd, settings["coarse_fine"])
        if code != results[key]:
            raise BenchError(f"{key}: the deck's search gave {results[key]}, its decisions give {code}")
        found[key] = code
    codes, faults = {}, []
    for search, tag, applied, *deck_mean in lines["code"]:
        code0, code1 = found.get((search, tag, 0)), found.get((search, tag, 1))
        if code0 is None or code1 is None:
            raise BenchError(f"{search} at {tag} C lacks a SWAP search")
        if search == "cal":
            if len(deck_mean) != 2:
                raise BenchError(f"cal at {tag} C: the deck printed no mean and failure flag")
            mean, failures = cal_mean(code0, code1), cal_faults(code0, code1, settings["cal_limit"])
            due = settings["cal_default"] if failures else mean
            if int(number(deck_mean[0])) != mean or bool(int(number(deck_mean[1]))) != bool(failures):
                raise BenchError(f"cal at {tag} C: the deck's mean {deck_mean[0]} and failure flag {deck_mean[1]}, "
                                 f"the searches give {mean} and {int(bool(failures))}")
        else:
            due, failures = (code0 + code1 + 1) // 2, rtrim_faults(code0, code1)
        if due != int(number(applied)):
            raise BenchError(f"{search} at {tag} C: the deck applied {applied}, the searches give {due}")
        codes[(search, tag)] = (code0, code1, due)
        faults += [(search, f"{fault} at {tag} C") for fault in failures]
    for search in ("rtrim", "cal"):
        if not any(key[0] == search for key in codes):
            raise BenchError(f"the log has no {search} code")
    return codes, faults


def code_states(ends):
    """(data, amp, post) of every state: all codes, or the ends of both ranges, at both levels."""
    amps, posts = (END_AMPS, END_POSTS) if ends else (AMPS, POSTS)
    return {(data, amp, post) for data in (0, 1) for amp in amps for post in posts}


def every_code_states():
    """States of the every-code pass of a nominal run: data 1 only, the mirror gives data 0."""
    return {state for state in code_states(False) if state[0] == 1}


def grid_figures(lines, time, traces, ends=False):
    """Output resistance, levels and supply current of each code state of the grid run: the every-code
    states at data 1 and the end states at both levels."""
    diff = traces["padp"] - traces["padn"]
    supply = -(traces["idrva"] + traces["idrvd"])
    start_time = ends_start(ends)
    passes = {"0": [], "1": []}
    for fields in lines["state"]:
        if fields[0] not in passes:
            raise BenchError(f"state line of pass {fields[0]}")
        passes[fields[0]].append(fields[1:])
    for run, due in (("0", set() if ends else every_code_states()), ("1", code_states(True))):
        found = [(int(data), int(amp), int(post)) for _, data, amp, post, _, _ in passes[run]]
        if set(found) != due or len(found) != len(due):
            raise BenchError(f"grid run, pass {run}: {len(found)} states, expected {len(due)}, each once")

    result = {}
    for run, rows in passes.items():
        result[run] = []
        for index, data, amp, post, ifp, ifn in rows:
            p_start, n_start = slot_windows(int(number(index)), run == "1", start_time)
            windows = (p_start, n_start)
            result[run].append({
                "data": int(data), "amp": int(amp), "post": int(post),
                "rout_p": probe_resistance(time, traces["padp"], traces["isensep"], p_start),
                "rout_n": probe_resistance(time, traces["padn"], traces["isensen"], n_start),
                "level": float(np.mean([window_mean(time, diff, start, start + PERIOD) for start in windows])),
                "supply": float(np.mean([window_mean(time, supply, start, start + PERIOD) for start in windows])),
                "ifollow_p": number(ifp) * 1e3, "ifollow_n": number(ifn) * 1e3})
    return result["0"], result["1"]


def mirrored(states):
    """Every-code states at data 1 and their mirror images at data 0. Without mismatch the driver is its
    own mirror image: the P pad at data 0 reads as the N pad at data 1, and the other way round."""
    keys = [(state["data"], state["amp"], state["post"]) for state in states]
    if any(data != 1 for data, _, _ in keys) or len(set(keys)) != len(keys):
        raise BenchError("the mirror needs every-code states at data 1, each once")
    images = [{**state, "data": 0, "rout_p": state["rout_n"], "rout_n": state["rout_p"],
               "level": -state["level"]} for state in states]
    return list(states) + images


def mirror_difference(states):
    """Largest |rout_P(d) - rout_N(1 - d)| over the states read on both pads, and where it lies."""
    by_key = {(state["data"], state["amp"], state["post"]): state for state in states}
    worst = None
    for (data, amp, post), state in sorted(by_key.items()):
        other = by_key.get((1 - data, amp, post))
        if other is None or "rout_n" not in other:
            raise BenchError(f"amp {amp}, post {post}: no N pad reading at data {1 - data} to mirror")
        difference = abs(state["rout_p"] - other["rout_n"])
        if worst is None or difference > worst[0]:
            worst = (difference, data, amp, post)
    if worst is None:
        raise BenchError("no states to compare with their mirror image")
    return worst


def is_end(state):
    return state["amp"] in END_AMPS and state["post"] in END_POSTS


def describe(state, side):
    pad = "P" if side == "rout_p" else "N"
    return f"{state[side]:.3f} ohm at amp {state['amp']}, post {state['post']}, data {state['data']}, pad {pad}"


def extreme_figures(states):
    """Where the lowest and highest output resistance lie. A mismatch sample reads only the ends of the
    amp and post ranges, so each extreme found inside them counts, and each margin is how far the
    ends' own extreme lies beyond the inside's (negative when the inside reaches further)."""
    readings = [(state[side], state, side) for state in states for side in ("rout_p", "rout_n")]
    ends = [reading for reading in readings if is_end(reading[1])]
    inside = [reading for reading in readings if not is_end(reading[1])]
    if not ends or not inside:
        raise BenchError("the extremes check needs states at the ends and inside the code ranges")
    end_low, end_high = min(ends, key=lambda r: r[0]), max(ends, key=lambda r: r[0])
    inside_low, inside_high = min(inside, key=lambda r: r[0]), max(inside, key=lambda r: r[0])
    low_margin = inside_low[0] - end_low[0]
    high_margin = end_high[0] - inside_high[0]
    figures = {"rout_extreme_inside_codes": int(low_margin < 0) + int(high_margin < 0),
               "rout_low_end_margin_ohm": low_margin, "rout_high_end_margin_ohm": high_margin}
    lowest = end_low if low_margin >= 0 else inside_low
    highest = end_high if high_margin >= 0 else inside_high
    notes = [f"lowest output resistance {describe(lowest[1], lowest[2])}",
             f"highest output resistance {describe(highest[1], highest[2])}"]
    return figures, notes


def swing_mvppd(states, amp=7):
    """Static differential swing at post 0: data 1 level less data 0 level, 2 x (pad high - pad low)."""
    levels = {state["data"]: state["level"] for state in states if state["amp"] == amp and state["post"] == 0}
    if set(levels) != {0, 1}:
        raise measure.MeasureError(f"the swing needs amp {amp}, post 0 at both data levels, got {sorted(levels)}")
    if not levels[1] > 0 > levels[0]:
        raise measure.MeasureError(f"amp {amp}, post 0: data 1 at {levels[1]:.4g} V and data 0 at {levels[0]:.4g} V "
                                   "are not of opposite signs with data 1 above")
    return (levels[1] - levels[0]) * 1e3


def headroom_figures(lines):
    """Vds - Vdsat at amp 7, post 0, by pad level; the tail is the worst unit of either state."""
    rows = lines["headroom"]
    if len(rows) != 4:
        raise BenchError(f"expected four headroom lines, found {len(rows)}")
    by_data = defaultdict(dict)
    for data, side, pad, *margins in rows:
        by_data[data][side] = (number(pad), [number(value) for value in margins])
    figures, worst = {}, defaultdict(lambda: np.inf)
    for data, sides in by_data.items():
        if set(sides) != {"p", "n"}:
            raise BenchError(f"headroom at data {data}: sides {sorted(sides)}")
        high = max(sides, key=lambda side: sides[side][0])
        for side, (pad, margins) in sides.items():
            where = "high" if side == high else "low"
            figures[f"pad_{where}_v"] = pad
            worst["margin_tail_mv"] = min(worst["margin_tail_mv"], margins[0] * 1e3)
            for name, value in zip(("switch", "sink", "psource", "pcascode"), margins[1:]):
                key = f"margin_{name}_pad_{where}_mv"
                worst[key] = min(worst[key], value * 1e3)
    figures.update(worst)
    return figures


def frozen_temps(lines, frozen):
    """Temperatures of the frozen-code runs: all of them where the figure is due, none elsewhere."""
    temps = [int(number(fields[0])) for fields in lines["frozen"]]
    expected = list(FROZEN_TEMPS) if frozen else []
    if temps != expected:
        raise BenchError(f"frozen-code runs at {temps} C, expected {expected}")
    return temps


def frozen_figures(path):
    time, traces = measure.load_wrdata(path, ["padp", "padn", "isensep", "isensen"])
    values = []
    for index in (0, 2):
        p_start, n_start = slot_windows(index)
        values.append(probe_resistance(time, traces["padp"], traces["isensep"], p_start))
        values.append(probe_resistance(time, traces["padn"], traces["isensen"], n_start))
    return min(values), max(values)


def transition_levels(lines, time, traces):
    """Differential pad level of each transition slot (main 1 after a post 0), by post code."""
    levels = {}
    diff = traces["padp"] - traces["padn"]
    for kind, post, stop in lines["level"]:
        if kind != "transition" or int(number(post)) in levels:
            raise BenchError(f"level line of kind {kind} at post {post} is unknown or repeated")
        stop = number(stop)
        levels[int(number(post))] = window_mean(time, diff, stop - LEVEL_WINDOW, stop)
    return levels


def steady_levels(states, amp=7):
    """Differential level of the every-code states at data 1, main and post both 1, by post code."""
    levels = {state["post"]: state["level"] for state in states if state["data"] == 1 and state["amp"] == amp}
    if sorted(levels) != list(POSTS):
        raise BenchError(f"steady levels at amp {amp} for post codes {sorted(levels)}")
    return levels


def swing_figures(states, end_states):
    """Static swing at post 0 for every amp code. The end amps take both levels from the end states,
    the others take data 0 from the mirror image."""
    figures = {}
    for amp in AMPS:
        source = end_states if amp in END_AMPS else states
        figures[f"swing_amp{amp}_mvppd"] = swing_mvppd(source, amp)
    return figures


def check_figures(lines, states):
    """Grid resistance against the ac analysis at the same codes; the largest difference either way."""
    rows = lines["check"]
    if len(rows) != 3:
        raise BenchError(f"expected three ac check lines, found {len(rows)}")
    errors = []
    for data, amp, post, ac_p, ac_n in rows:
        key = (int(number(data)), int(number(amp)), int(number(post)))
        match = [state for state in states if (state["data"], state["amp"], state["post"]) == key]
        if len(match) != 1:
            raise BenchError(f"the grid has no state data {key[0]}, amp {key[1]}, post {key[2]}")
        errors += [match[0]["rout_p"] - number(ac_p), match[0]["rout_n"] - number(ac_n)]
    return max(errors, key=abs)


def calibrated_codes(lines, vdd, settings, frozen=True):
    """Figures and faults of the calibration session, and the codes that the grid session applies."""
    figures = {}
    codes, faults = calibration(lines, vdd, settings)
    rtrim0, rtrim1, rtrim = codes[("rtrim", "25")]
    figures.update(rtrim_swap0=rtrim0, rtrim_swap1=rtrim1, rtrim=rtrim)
    corner_tags = [tag for search, tag in codes if search == "cal" and tag != "25"]
    corner_tag = corner_tags[0] if corner_tags else "25"
    cal0, cal1, cal = codes[("cal", corner_tag)]
    figures.update(cal_swap0=cal0, cal_swap1=cal1, cal=cal)
    if frozen and corner_tag != "25" and ("cal", "25") not in codes:
        raise BenchError("the frozen-code figure needs the 25 C cal search, which the log lacks")
    if corner_tag != "25" and ("cal", "25") in codes:
        cal0, cal1, cal = codes[("cal", "25")]
        figures.update(cal_25c_swap0=cal0, cal_25c_swap1=cal1, cal_25c=cal)
    figures["calibration_failed"] = int(any(search == "cal" for search, _ in faults))
    applied = {"rtrim_code": figures["rtrim"], "cal_code": figures["cal"],
               "cal_frozen": figures.get("cal_25c", figures["cal"])}
    return figures, [fault for _, fault in faults], applied


def has_schematic_devices(netlist):
    """True when tx_driver in the netlist is the schematic, whose devices keep their names."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+tx_driver\s.*?^\.ends", text)
    if match is None:
        raise BenchError(f"{netlist} holds no subckt tx_driver")
    return re.search(r"(?im)^XMFP\s", match.group(0)) is not None


def supply_variation(states):
    """Worst supply variation over amp codes at any post code and data level; needs every amp code."""
    variations = []
    for data in (0, 1):
        for post in POSTS:
            currents = {state["amp"]: state["supply"] for state in states
                        if state["data"] == data and state["post"] == post}
            if sorted(currents) != list(AMPS):
                raise BenchError(f"supply variation at data {data}, post {post} has amp codes {sorted(currents)}")
            variations.append(variation_pct(list(currents.values())))
    return max(variations)


def measure_grid(lines, folder, frozen=True, probes=True, ends=False):
    """Figures of the grid session, and lines that say where the extremes lie or which states were read."""
    figures, notes = {}, []
    names = ["padp", "padn", "isensep", "isensen", "idrva", "idrvd"]
    time, traces = measure.load_wrdata(folder / "grid.txt", names)
    every, end_states = grid_figures(lines, time, traces, ends)
    states = end_states if ends else mirrored(every)
    read = states + ([] if ends else end_states)
    routs = [state[side] for state in read for side in ("rout_p", "rout_n")]
    figures["rout_min_ohm"] = min(routs)
    figures["rout_max_ohm"] = max(routs)
    figures["rout_states"] = len(states)
    if ends:
        notes.append("output resistance read at the end states only: amp 0, 6 and 7, post 0 and 11, data 1 and 0")
    else:
        extremes, notes = extreme_figures(states)
        figures.update(extremes)
        # the every-code states stand for data 0 only as far as the mirror holds
        difference, data, amp, post = mirror_difference(end_states)
        figures["rout_mirror_ohm"] = difference
        notes.append(f"largest mirror difference {difference:.4f} ohm: P pad at data {data} against N pad at "
                     f"data {1 - data}, amp {amp}, post {post}")

    # the de-emphasis rows are judged on the run without mismatch, so samples read no level slots
    if ends:
        if lines["level"]:
            raise BenchError("a mismatch sample printed de-emphasis level slots")
        figures["swing_amp7_mvppd"] = swing_mvppd(end_states)
    else:
        decibels = deemphasis_db(steady_levels(states), transition_levels(lines, time, traces))
        figures["deemph_range_db"], figures["deemph_step_db"] = deemphasis_figures(decibels)
        figures["deemph_post11_db"] = decibels[-1]
        figures.update(swing_figures(states, end_states))

    # supply variation needs every amp code, so mismatch samples leave it out
    if not ends:
        figures["supply_variation_pct"] = supply_variation(states)
    at_amp7 = [state["supply"] for state in states if state["amp"] == 7 and state["post"] == 0]
    figures["supply_amp7_ma"] = float(np.mean(at_amp7)) * 1e3

    for state in end_states:
        if state["amp"] == 7 and state["post"] == 0:
            high, low = ("p", "n") if state["data"] == 1 else ("n", "p")
            if probes:
                figures[f"ifollow_{high}_pad_high_ma"] = state[f"ifollow_{high}"]
                figures[f"ifollow_{low}_pad_low_ma"] = state[f"ifollow_{low}"]
            figures[f"rout_{high}_pad_high_amp7_ohm"] = state[f"rout_{high}"]
            figures[f"rout_{low}_pad_low_amp7_ohm"] = state[f"rout_{low}"]
    if probes:
        figures.update(headroom_figures(lines))
    elif lines["headroom"]:
        raise BenchError("the grid printed headroom lines with its device probes off")
    if lines["check"]:
        figures["rout_check_ohm_error"] = check_figures(lines, states)

    for temp in frozen_temps(lines, frozen):
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        low, high = frozen_figures(folder / f"frozen_{temp}.txt")
        figures[f"rout_frozen_{label}c_min_ohm"] = low
        figures[f"rout_frozen_{label}c_max_ohm"] = high
    return figures, notes


def run_deck(corner, folder, source, outputs, params, phase_ends):
    """Render and run one deck; its output goes straight to the log, so a long run can be followed."""
    name = source.stem
    folder.mkdir(parents=True, exist_ok=True)
    for output in [f"{name}.log", f"{name}.err", *outputs]:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck.render(corner, source, params=params))
    # ngspice's notes on stderr would break echoed lines apart, so they go to a file of their own
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        # line-buffered, so that each phase's last line reaches the log when it is printed
        proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err)
        phases = follow_phases(proc, folder / f"{name}.log", phase_ends)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = bench.FATAL.search(text + (folder / f"{name}.err").read_text(errors="replace"))
    if proc.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {proc.returncode}"
        raise BenchError(f"ngspice run failed: {where} (log {folder / f'{name}.log'})")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"{source.name} wrote no {output}")
    return text, phases


# first echoed line of each phase's end, and the name of the phase it ends, in each session
CALIBRATE_PHASES = [("decision rtrim", "load_and_op"), ("code rtrim", "rtrim"), ("calibrated", "cal"),
                    ("finished", "cal_end")]
GRID_PHASES = [("loaded", "grid_load"), ("frozen 105", "frozen"), ("states 1", "grid_every"),
               ("level transition 0", "end_states"), ("grid", "levels"), ("finished", "check")]
# a sample prints its states line before the first operating point and has no level slots
SAMPLE_GRID_PHASES = [("loaded", "grid_load"), ("grid", "end_states")]


def process_cpu_seconds(pid):
    """CPU seconds of a running process from /proc, or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def follow_phases(proc, log_path, phase_ends, poll=1.0):
    """Wait for ngspice, noting its CPU time when each phase's last line reaches the log."""
    marks, cpu = {}, 0.0
    while proc.poll() is None:
        now = process_cpu_seconds(proc.pid)
        cpu = now if now is not None else cpu
        text = log_path.read_text(errors="replace") if log_path.is_file() else ""
        for marker, phase in phase_ends:
            if phase not in marks and re.search(rf"(?m)^{marker}\b", text):
                marks[phase] = cpu
        time.sleep(poll)
    return marks


def close_phases(log, marks, total, phase_ends):
    """Phases that ended after the last poll, which in a short tail is every one left, end at `total`."""
    closed = dict(marks)
    for marker, phase in phase_ends:
        if phase not in closed and re.search(rf"(?m)^{marker}\b", log):
            closed[phase] = total
    return closed


def ngspice_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def session(corner, folder, source, outputs, params, phase_ends):
    """One deck run: its parsed log, the log itself, its CPU seconds and their split over phases."""
    before = ngspice_cpu_seconds()
    log, phases = run_deck(corner, folder, source, outputs, params, phase_ends)
    cpu = ngspice_cpu_seconds() - before
    lines = parse_log(log)
    if not lines["finished"]:
        raise BenchError(f"{source.name} did not reach its end")
    phases = close_phases(log, phases, cpu, phase_ends)
    split, previous = {}, 0.0
    for _, phase in phase_ends:
        if phase in phases:
            split[f"driver_cpu_{phase}_s"] = phases[phase] - previous
            previous = phases[phase]
    return lines, cpu, split


def main():
    corner = bench.Corner()
    folder = corner.dir / "driver"
    settings = sequencer_settings()
    # The ac check, the 25 C search, the frozen-code figure, the supply variation and the codes inside
    # the amp and post ranges go in the run without mismatch only. Samples read the end states, where
    # the nominal run shows the extremes to lie.
    nominal = re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", corner.header) is None

    params = {"temp_corner": f"{corner.temp:g}", "frozen": int(nominal), **settings,
              "tdecide": f"{decision_time(settings) * 1e9:g}n"}
    calibrate_lines, calibrate_cpu, calibrate_split = session(corner, folder, CALIBRATE_DECK, [], params,
                                                              CALIBRATE_PHASES)
    figures, faults, applied = calibrated_codes(calibrate_lines, corner.vdd, settings, frozen=nominal)
    figures["cal_decision_ns"] = check_trials(calibrate_lines, settings) * 1e9

    outputs = ["grid.txt"] + ([f"frozen_{temp}.txt" for temp in FROZEN_TEMPS] if nominal else [])
    # follower currents and headroom margins need the schematic's device names, so on the
    # extracted driver they are left out; a run with --schematic prints them
    probes = has_schematic_devices(corner.netlist)
    params = {"temp_corner": f"{corner.temp:g}", "check": int(nominal), "frozen": int(nominal),
              "ends": int(not nominal), "slot": f"{SLOT * 1e9:g}n", "settle": f"{SETTLE * 1e9:g}n",
              "end_slot": f"{END_SLOT * 1e9:g}n", "end_settle": f"{END_SETTLE * 1e9:g}n",
              "ends_start": f"{ends_start(not nominal) * 1e9:g}n", "device_probes": int(probes), **applied}
    grid_lines, grid_cpu, grid_split = session(corner, folder, GRID_DECK, outputs, params,
                                               GRID_PHASES if nominal else SAMPLE_GRID_PHASES)
    check_slot(grid_lines, ends=not nominal)
    if not grid_lines["grid"]:
        raise BenchError("the grid session did not reach the end of its grid run")
    expected = ([["0", str(GRID_SLOTS)]] if nominal else []) + [["1", str(len(END_AMPS) * len(END_POSTS))]]
    if grid_lines["states"] != expected:
        raise BenchError(f"the grid deck set out {grid_lines['states']} code states a level and pass, "
                         f"expected {expected}")
    if nominal and not grid_lines["check"]:
        raise BenchError("the nominal run printed no ac check")
    figures["bias_ref_draw_difference_v"] = same_bias_draw(calibrate_lines, grid_lines)
    grid, notes = measure_grid(grid_lines, folder, frozen=nominal, probes=probes, ends=not nominal)
    figures.update(grid)
    figures["driver_device_probes"] = int(probes)

    figures["driver_cpu_s"] = calibrate_cpu + grid_cpu
    figures.update(calibrate_split)
    figures.update(grid_split)
    for note in notes:
        print(note)
    for fault in faults:
        print(f"failed calibration: {fault}")
    figures["cpu_s"] = bench.cpu_seconds()
    bench.emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
