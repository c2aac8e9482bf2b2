"""Logic bench: bring-up cases with the loops closed around the corners' curves, and the reset test."""

import copy
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tellen import bringup, limits                          # noqa: E402
from tellen.bench import ROOT, BenchError, emit             # noqa: E402
from tellen.driver import sequencer_settings                # noqa: E402
from tellen.bench import cpu_seconds as bench_cpu_seconds   # noqa: E402
from tellen.loops import CurvesError, Loops                 # noqa: E402
from tellen.netlist import Hierarchy, NetlistError, dac_code_pins   # noqa: E402
from tellen.prbs import TAPS, pack_words                    # noqa: E402

CORNERS = list(limits.CORNERS)
CURVES = ROOT / "tests" / "cases" / "curves"
ROUT_LIMITS = (limits.row("rout_low")["min"], limits.row("rout_high")["max"])

# register defaults that the checks need
SEQUENCER = sequencer_settings()
CAL_DEFAULT = SEQUENCER["cal_default"]
CAL_LIMIT = SEQUENCER["cal_limit"]
CAL_TOP = 255
DCC_DEFAULT = 0

# shortened settle counts and training for the cases that run long in mission data
SHORT = {"cal_settle": 16, "dcc_settle": 24, "training_length": 64}

# temperature ramp in mission data: 180 tracking rounds of four decisions, about four times the 44
# rounds that the code needs to follow -20 to 105 C at one step a round
RAMP = {"from": -20.0, "to": 105.0, "cycles": 20000}
RAMP_HOLD = 4000

# lane wiring case: a comparator offset that puts the SWAP searches 12 fine steps apart, as a tt die
# can land, then about 20 SWAP tracking decisions in mission data
WIRED_APART = 12
WIRED_MISSION = 1200
LOGIC_TOP = ROOT / "rtl" / "lane_logic.sv"


def curves_path(corner):
    real = CURVES / f"{corner}.json"
    return real if real.is_file() else CURVES / "provisional" / f"{corner}.json"


def load_curves(corner):
    path = curves_path(corner)
    try:
        return json.loads(path.read_text()), path
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read curves {path}: {error}")


# reference arithmetic of the checks

def index(code):
    return 32 * (code // 64) + code % 64


def next_code(code):
    """The code one fine step up in DAC current, within the coarse code where possible."""
    if code % 64 != 63:
        return code + 1
    return None


def cal_mean(first, second):
    middle = (index(first) + index(second) + 1) // 2
    high, low = max(first // 64, second // 64), min(first // 64, second // 64)
    coarse = high if middle >= 32 * high else low
    return 64 * coarse + min(middle - 32 * coarse, 63)


def check(failures, condition, text):
    if not condition:
        failures.append(text)


def expect_error(failures, result, step, cause):
    check(failures, result["state"] == "error", f"state {result['state']}, expected error")
    check(failures, result["failed_step"] == step, f"failed step {result['failed_step']}, expected {step}")
    check(failures, result["fail_cause"] == cause, f"cause {result['fail_cause']}, expected {cause}")
    expect_held(failures, result)


def expect_held(failures, result):
    """Driver idle with the followers biased, codes back at the register defaults."""
    check(failures, result["idle"] == 1, "driver not idle")
    check(failures, result["cal"] == CAL_DEFAULT, f"cal {result['cal']}, expected the default {CAL_DEFAULT}")
    check(failures, result["cal_bridge"] == CAL_DEFAULT, f"zcal cal {result['cal_bridge']}, expected the default")
    check(failures, result["dcc"] == DCC_DEFAULT, f"dcc {result['dcc']}, expected the default {DCC_DEFAULT}")
    check(failures, result["swap"] == 0 and result["chop"] == 0, "SWAP or CHOP left high")


def trace_steps(result):
    lines = Path(result["trace"]).read_text().splitlines()
    if not lines or lines[0] != "cycle,step,code,bit":
        raise BenchError(f"trace {result['trace']} has no header")
    return [line.split(",")[1] for line in lines[1:]]


def check_cal(failures, loops, result, temp):
    """Both results sit on their comparator's crossing, and the code in use is their mean."""
    for swap, name in ((0, "cal_swap0"), (1, "cal_swap1")):
        code = result[name]
        rises = [loops.zcmp(code, swap, temp) ^ swap]
        above = next_code(code)
        if above is not None:
            rises.append(loops.zcmp(above, swap, temp) ^ swap)
        check(failures, rises[0] == 1 and (len(rises) == 1 or rises[1] == 0),
              f"{name} {code} is not on the comparator's crossing")
    mean = cal_mean(result["cal_swap0"], result["cal_swap1"])
    check(failures, result["cal"] == mean, f"cal {result['cal']}, expected the mean {mean}")
    check(failures, result["status_cal"] == result["cal"], "status cal differs from the cal pins")
    if "rout_ohm" in loops.curves:
        rout = loops.rout(result["cal"], temp)
        check(failures, ROUT_LIMITS[0] <= rout <= ROUT_LIMITS[1], f"output resistance {rout:.2f} ohm at cal")


def lane_wiring(root=ROOT, source=LOGIC_TOP):
    """{block: [(output, bit)]}: the lane_logic output bit on each code bit of the DAC that feeds zcal and
    of the one that feeds tx_driver, lowest bit first, as tx_lane's netlist wires them. A pin named
    STEM + N takes bit N of the logic output STEM; a code bit on no such pin is None."""
    widths = {name: width for direction, width, name in ports(source, "lane_logic") if direction == "output"}
    try:
        pins = dac_code_pins(Hierarchy(root))
    except NetlistError as error:
        raise BenchError(f"tx_lane's DAC code pins not read: {error}")
    wiring = {}
    for block in ("zcal", "tx_driver"):
        if block not in pins:
            raise BenchError(f"no DAC of tx_lane feeds {block}")
        bits = []
        for pin in pins[block]:
            match = re.fullmatch(r"(\w+?)(\d+)", pin or "")
            source_bit = None
            if match and int(match[2]) < widths.get(match[1], 0):
                source_bit = (match[1], int(match[2]))
            bits.append(source_bit)
        wiring["driver" if block == "tx_driver" else block] = bits
    return wiring


def check_dcc(failures, loops, result):
    for chop, name in ((0, "dcc_chop0"), (1, "dcc_chop1")):
        code = result[name]
        rise = loops.duty_hi(code, chop) ^ (1 - chop)
        rise_above = loops.duty_hi(code + 1, chop) ^ (1 - chop) if code < 31 else 0
        check(failures, rise == 1 and rise_above == 0, f"{name} {code} is not on the detector's crossing")
    mean = (result["dcc_chop0"] + result["dcc_chop1"] + 1) // 2
    check(failures, result["dcc"] == mean, f"dcc {result['dcc']}, expected the mean {mean}")
    check(failures, result["status_dcc"] == result["dcc"], "status dcc differs from the dcc pins")


# cases

class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.build_dir = self.folder / "sim_build"
        self.curves = {}
        self.sources = {}
        for corner in CORNERS:
            self.curves[corner], self.sources[corner] = load_curves(corner)

    def run(self, name, curves, registers=None, **job):
        return bringup.run(curves, self.folder / name, registers=registers, build_dir=self.build_dir, **job)

    def normal(self, corner):
        curves = self.curves[corner]
        loops = Loops(curves)
        result = self.run(f"normal_{corner}", curves)
        failures = []
        check(failures, result["state"] == "mission", f"state {result['state']}, failed step "
              f"{result['failed_step']} ({result['fail_cause']})")
        if result["state"] != "mission":
            return failures
        check(failures, result["idle"] == 0, "driver still idle in mission data")
        steps = trace_steps(result)
        check(failures, steps[:2] == ["cal_flip", "cal_flip"], "no SWAP flip check ahead of the search")
        check_cal(failures, loops, result, curves["temp_c"])
        check_dcc(failures, loops, result)
        check(failures, result["rphase"] == loops.early(), f"rphase {result['rphase']}, EARLY {loops.early()}")
        check(failures, result["post"] == 0 and result["amp"] == 7, "post or amp not at their defaults")
        return failures

    def stuck(self, value):
        result = self.run(f"stuck_{value}", self.curves["tt"], zcmp_stuck=value)
        failures = []
        expect_error(failures, result, "cal_flip", "flip")
        check(failures, not any(step.startswith("cal_swap") for step in trace_steps(result)),
              "cal was searched after a failed flip check")
        return failures

    def restart(self):
        result = self.run("restart", self.curves["tt"], dict(SHORT), zcmp_stuck=0, restart=True)
        failures = []
        first = result.get("first", {})
        check(failures, first.get("failed_step") == "cal_flip", f"first run ended {first}")
        check(failures, result.get("between") == "idle", f"state {result.get('between')} with start cleared")
        check(failures, result["state"] == "mission" and result["failed_step"] == "none",
              f"second run ended in {result['state']} ({result['failed_step']}, {result['fail_cause']})")
        if result["state"] == "mission":
            check_cal(failures, Loops(self.curves["tt"]), result, self.curves["tt"]["temp_c"])
        return failures

    def bridge_ends(self, corner):
        """zcal's bridge with SWAP low at the flip-check code and at the top of the range."""
        curves = self.curves[corner]
        loops = Loops(curves)
        return loops.bridge_mv(0, 0, curves["temp_c"]), loops.bridge_mv(CAL_TOP, 0, curves["temp_c"])

    def offset_beyond(self):
        # An offset past the bridge at the flip-check code makes both SWAP states decide alike. One
        # between the bridge at the top of the range and that at the flip code passes the flip check
        # and runs the SWAP-low search off the top; such an offset exists at ss_hot, where the top
        # of the range lies closest to the trip. Both must end in the error state.
        failures = []
        flip, _ = self.bridge_ends("tt")
        result = self.run("offset_beyond", dict(self.curves["tt"], zcmp_offset_mv=flip + 10.0))
        expect_error(failures, result, "cal_flip", "flip")
        flip, top = self.bridge_ends("ss_hot")
        check(failures, -top < flip, f"no offset at ss_hot passes the flip check ({flip:.1f} mV) and runs "
              f"off the top ({top:.1f} mV)")
        result = self.run("offset_beyond_end", dict(self.curves["ss_hot"], zcmp_offset_mv=(flip - top) / 2))
        expect_error(failures, result, "cal_swap0", "end")
        return failures

    def shifted(self, shift):
        """Curves whose bridge is shifted by shift mV at every code, the same way in both SWAP states."""
        curves = copy.deepcopy(self.curves["tt"])
        for table in curves["cal_bridge_mv"]:
            table[0] = [value + shift for value in table[0]]
            table[1] = [value - shift for value in table[1]]
        return curves

    def needed_beyond(self):
        # shifted past the bridge at the top of the range, so that no code balances it
        _, top = self.bridge_ends("tt")
        result = self.run("needed_beyond", self.shifted(-top + 5.0))
        failures = []
        expect_error(failures, result, "cal_swap0", "end")
        return failures

    def offset_apart(self, steps):
        """Comparator offset (mV) that puts the two SWAP searches at tt `steps` fine steps apart.

        An offset of d mV moves each search d / slope fine steps, the two in opposite directions.
        """
        curves = self.curves["tt"]
        loops = Loops(curves)
        temp = curves["temp_c"]
        crossing = next(code for code in range(CAL_TOP) if code % 64 < 63
                        and loops.bridge_mv(code, 0, temp) > 0 >= loops.bridge_mv(code + 1, 0, temp))
        low, high = max(crossing - 8, crossing // 64 * 64), min(crossing + 8, crossing // 64 * 64 + 63)
        slope = (loops.bridge_mv(low, 0, temp) - loops.bridge_mv(high, 0, temp)) / (high - low)
        return steps * slope / 2

    def disagreement(self):
        # (cal_limit + 16) steps apart puts the searches past the limit, below the flip check
        curves = self.curves["tt"]
        offset = self.offset_apart(CAL_LIMIT + 16)
        failures = []
        flip, _ = self.bridge_ends("tt")
        check(failures, offset < flip, f"an offset of {offset:.1f} mV fails the flip check ({flip:.1f} mV)")
        result = self.run("disagreement", dict(curves, zcmp_offset_mv=offset))
        expect_error(failures, result, "cal_swap1", "limit")
        return failures

    def no_start(self):
        result = self.run("no_start", self.curves["tt"], start=False, max_cycles=4000)
        failures = []
        check(failures, result["state"] == "idle", f"state {result['state']}, expected idle")
        check(failures, result["decisions"] == 0, f"{result['decisions']} comparator decisions without start")
        expect_held(failures, result)
        return failures

    def no_rtrim(self):
        result = self.run("no_rtrim", self.curves["tt"], write_rtrim=False, max_cycles=4000)
        failures = []
        check(failures, result["state"] == "idle", f"state {result['state']}, expected idle")
        check(failures, result["rtrim_valid"] == 0, "rtrim counted as written")
        check(failures, result["decisions"] == 0, f"{result['decisions']} comparator decisions without rtrim")
        expect_held(failures, result)
        return failures

    def timeout(self):
        result = self.run("timeout", self.curves["tt"], {"timeout_dcc": 100})
        failures = []
        expect_error(failures, result, "dcc_chop0", "timeout")
        check(failures, result["cal_swap0"] != 0 and result["cal_swap1"] != 0, "cal search did not run first")
        return failures

    def mid_code(self):
        # a good die whose crossing lies between codes 128 and 129, with 0.4 mV of comparator offset
        tt = Loops(self.curves["tt"])
        temp = self.curves["tt"]["temp_c"]
        shift = -(tt.bridge_mv(128, 0, temp) + tt.bridge_mv(129, 0, temp)) / 2
        curves = self.shifted(shift)
        curves["zcmp_offset_mv"] = 0.4
        loops = Loops(curves)
        failures = []
        check(failures, loops.zcmp(128, 0, temp) == 1 and loops.zcmp(128, 1, temp) == 1,
              "the die would pass a flip check at mid-code, so the case shows nothing")
        result = self.run("mid_code", curves)
        check(failures, result["state"] == "mission", f"state {result['state']}, failed step "
              f"{result['failed_step']} ({result['fail_cause']})")
        if result["state"] == "mission":
            check_cal(failures, loops, result, temp)
        return failures

    def ramp(self):
        curves = self.curves["tt"]
        loops = Loops(curves)
        failures = []
        if len(loops.temps()) < 3:
            return [f"tt curves hold temperatures {loops.temps()}, not -20 to 105 C"]
        result = self.run("ramp", curves, dict(SHORT), temp_c=RAMP["from"], ramp=RAMP,
                          mission_cycles=RAMP["cycles"] + RAMP_HOLD)
        check(failures, result["state"] == "mission", f"state {result['state']} after the ramp")
        check(failures, result["temp_c"] == RAMP["to"], f"ramp ended at {result['temp_c']} C")
        rout = loops.rout(result["cal"], RAMP["to"])
        check(failures, ROUT_LIMITS[0] <= rout <= ROUT_LIMITS[1], f"output resistance {rout:.2f} ohm at 105 C")
        found = cal_mean(result["cal_swap0"], result["cal_swap1"])
        frozen = loops.rout(found, RAMP["to"])
        check(failures, result["cal"] != found, "cal did not move during the ramp")
        print(f"ramp: cal {found} found at -20 C, {result['cal']} at 105 C; output resistance at 105 C "
              f"{rout:.2f} ohm tracked, {frozen:.2f} ohm at the code found; {result['rout_track_min']:.2f} "
              f"to {result['rout_track_max']:.2f} ohm during the ramp")
        return failures

    def prbs_change(self):
        events = [(100, 31), (250, 15), (400, 7), (480, 31)]
        result = self.run("prbs_change", self.curves["tt"], dict(SHORT), prbs_events=events, capture_cycles=640)
        failures = []
        check(failures, result["state"] == "mission", f"state {result['state']}")
        words = result.get("words") or []
        check(failures, len(words) >= 600, f"{len(words)} words captured")
        orders = {0: 7, 1: 15, 2: 31, 3: 31}
        changes = [number for number in range(1, len(words)) if words[number][1] != words[number - 1][1]]
        check(failures, len(changes) == len(events), f"{len(changes)} mode changes seen, {len(events)} written")
        mismatches = 0
        for number in range(1, len(words)):
            previous, word = words[number - 1][2], words[number][2]
            check(failures, word != 0, f"zero word at cycle {words[number][0]}")
            near = [change for change in changes if -1 <= number - change <= 2]
            allowed = {orders[words[number][1]], orders[words[number - 1][1]]}
            if near:
                allowed |= {orders[words[change - 1][1]] for change in near}
            if not any(advance(previous, order) == word for order in allowed):
                mismatches += 1
        check(failures, mismatches == 0, f"{mismatches} words off the reference sequence")
        return failures

    def post_preset(self):
        result = self.run("post_preset", self.curves["tt"], dict(SHORT, post3=15, preset=3))
        failures = []
        check(failures, result["post"] == 11, f"post pins {result['post']} for a preset of 15")
        check(failures, result["status_post"] == 11, f"status post {result['status_post']}")
        check(failures, result["preset"] == 3, f"preset in use {result['preset']}")
        return failures

    def phase_override(self):
        loops = Loops(self.curves["ff_cold"])
        value = 1 - loops.early()
        result = self.run("phase_override", self.curves["ff_cold"],
                          dict(SHORT, rphase_override=1, rphase_value=value))
        failures = []
        check(failures, result["state"] == "mission", f"state {result['state']}")
        check(failures, result["rphase"] == value, f"rphase {result['rphase']} under the override {value}")
        check(failures, "phase" not in trace_steps(result), "EARLY sampled under the override")
        return failures

    def duty_only(self):
        source = self.curves["ss_cold"]
        curves = {key: source[key] for key in ("dcc_codes", "duty_pct", "duty_offset_pct") if key in source}
        curves["duty_pct"] = [value + 2.0 for value in curves["duty_pct"]]
        result = self.run("duty_only", curves, dict(SHORT, enable_bias=0, enable_rphase=0))
        failures = []
        check(failures, result["state"] == "mission", f"state {result['state']}")
        check_dcc(failures, Loops(curves), result)
        check(failures, result["cal"] == CAL_DEFAULT, "cal moved with bias calibration disabled")
        return failures

    def trim(self, corner):
        loops = Loops(self.curves[corner])
        result = bringup.run_trim(self.curves[corner], self.folder / f"trim_{corner}", build_dir=self.build_dir)
        failures = []
        check(failures, result["state"] == "trim_done", f"state {result['state']}")
        code = result["rtrim"]
        check(failures, 0 < code < 63 and loops.zcmp_trim(code) == 1 and loops.zcmp_trim(code + 1) == 0,
              f"rtrim {code} is not on the comparator's crossing")
        check(failures, result["idle"] == 1, "driver not idle in trim")
        return failures

    def wired_lane(self):
        # lane_logic on tx_lane's code pins as the netlist wires them: zcal must see the trial codes,
        # and the driver hold the mean of the two SWAP results through mission data
        wiring = lane_wiring()
        failures = []
        for block, bits in wiring.items():
            loose = [str(bit) for bit, source in enumerate(bits) if source is None]
            check(failures, not loose, f"{block} DAC code bits {', '.join(loose)} on no lane_logic output")
        if failures:
            return failures
        sources = {block: " ".join(f"{name}[{bit}]" for name, bit in reversed(bits)) for block, bits in wiring.items()}
        print("lane wiring: " + "; ".join(f"{block} DAC from {text}" for block, text in sources.items()))
        curves = dict(self.curves["tt"], zcmp_offset_mv=self.offset_apart(WIRED_APART))
        loops = Loops(curves)
        result = self.run("wired_lane", curves, dict(SHORT), wiring=wiring, mission_cycles=WIRED_MISSION)
        check(failures, result["state"] == "mission", f"state {result['state']}, failed step "
              f"{result['failed_step']} ({result['fail_cause']})")
        if result["state"] != "mission":
            return failures
        check_cal(failures, loops, result, curves["temp_c"])
        mean = cal_mean(result["cal_swap0"], result["cal_swap1"])
        codes = result["driver_codes"]
        check(failures, len(codes) >= 8, f"{len(codes)} SWAP tracking decisions in mission data")
        far = sorted({code for code in codes if abs(index(code) - index(mean)) > 1})
        check(failures, not far, f"driver code {far} at tracking decisions, more than one fine step from the "
              f"mean {mean} of the SWAP results")
        rout = [loops.rout(code, curves["temp_c"]) for code in codes]
        check(failures, rout and ROUT_LIMITS[0] <= min(rout) and max(rout) <= ROUT_LIMITS[1],
              f"output resistance {min(rout, default=0):.2f} to {max(rout, default=0):.2f} ohm at the driver's codes")
        return failures

    def cases(self):
        cases = [(f"normal_{corner}", lambda corner=corner: self.normal(corner)) for corner in CORNERS]
        cases += [("stuck_0", lambda: self.stuck(0)), ("stuck_1", lambda: self.stuck(1)), ("restart", self.restart),
                  ("offset_beyond", self.offset_beyond), ("needed_beyond", self.needed_beyond),
                  ("disagreement", self.disagreement), ("no_start", self.no_start), ("no_rtrim", self.no_rtrim),
                  ("timeout", self.timeout), ("mid_code", self.mid_code), ("ramp", self.ramp),
                  ("prbs_change", self.prbs_change), ("post_preset", self.post_preset),
                  ("phase_override", self.phase_override), ("duty_only", self.duty_only),
                  ("wired_lane", self.wired_lane)]
        cases += [(f"trim_{corner}", lambda corner=corner: self.trim(corner)) for corner in CORNERS]
        return cases


def advance(word, order):
    near, far = TAPS[order]
    bits = [(word >> position) & 1 for position in range(32)]
    if not any(bits[32 - far:]):
        bits = [1] * 32
    for _ in range(32):
        bits.append(bits[-near] ^ bits[-far])
    return pack_words(bits[32:], 32)[0]


# reset test

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$", re.M)


def ports(source, top):
    """Ports of module top, one a line as the RTL declares them."""
    text = source.read_text()
    match = re.search(rf"(?s)module\s+{top}\s*(?:#\(.*?\)\s*)?\((.*?)\);", text)
    if not match:
        raise BenchError(f"no module {top} in {source}")
    found = [(direction, int(width or 0) + 1, name) for direction, width, name in PORT.findall(match.group(1))]
    declared = len(re.findall(r"\b(?:input|output|inout)\b", match.group(1)))
    if not any(direction == "output" for direction, _, _ in found) or len(found) != declared:
        raise BenchError(f"ports of {top} in {source} not read: {len(found)} of {declared}")
    return found


DIGITAL_TOP = ROOT / "flow" / "lane_digital.sv"
DIGITAL_RTL = [*bringup.RTL, ROOT / "rtl" / "ser32to16.sv", DIGITAL_TOP]


def reset_test(folder, source=DIGITAL_TOP, top="lane_digital", sources=DIGITAL_RTL):
    """Every register starts unknown, as Icarus starts it; list the output bits still x or z after reset.

    clk runs at 125 MHz, and clk250, where the top has it, at 250 MHz with its rising edges 0.3 ns
    ahead of those of clk, as the divider gives them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = ports(source, top)
    inputs = [(width, name) for direction, width, name in found if direction == "input"]
    outputs = [(width, name) for direction, width, name in found if direction == "output"]
    if {"clk", "rst_n"} - {name for _, name in inputs}:
        raise BenchError(f"{top} has no clk and rst_n inputs")
    lines = ["`timescale 1ns / 1ps", "module reset_bench;"]
    lines += [f"  logic [{width - 1}:0] {name};" for width, name in inputs + outputs]
    lines.append(f"  {top} dut (" + ", ".join(f".{name}({name})" for _, name in inputs + outputs) + ");")
    lines.append("  always #4 clk = ~clk;")
    if "clk250" in {name for _, name in inputs}:
        lines.append("  initial begin #3.7; forever begin clk250 = ~clk250; #2; end end")
    lines.append("  task automatic report(input string moment);")
    for width, name in outputs:
        lines.append(f"    for (int i = 0; i < {width}; i++) if ($isunknown({name}[i])) "
                     f"$display(\"unknown %s {name}[%0d]\", moment, i);")
    lines.append("  endtask")
    lines.append("  initial begin")
    lines += [f"    {name} = '0;" for _, name in inputs if name not in ("clk", "clk250")]
    lines += ["    clk250 = 0;"] if "clk250" in {name for _, name in inputs} else []
    lines.append("    clk = 0;")
    lines.append("    repeat (4) @(posedge clk);")
    lines.append("    #1 report(\"in_reset\");")
    lines.append("    rst_n = 1;")
    lines.append("    repeat (4) @(posedge clk);")
    lines.append("    #1 report(\"after_reset\");")
    lines.append("    $display(\"reset test done\");")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    (folder / "reset_bench.sv").write_text("\n".join(lines) + "\n")
    image = folder / "reset_bench.vvp"
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    sources = [str(path) for path in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(image),
                               str(folder / "reset_bench.sv"), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset bench does not compile: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    (folder / "reset_bench.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "reset test done" not in ran.stdout:
        raise BenchError(f"reset bench did not finish (log {folder / 'reset_bench.log'})")
    unknown = sorted({line.split()[2] for line in ran.stdout.splitlines() if line.startswith("unknown ")})
    return unknown, sum(width for width, _ in outputs)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    bench = Bench(folder)
    for corner in CORNERS:
        print(f"curves {corner}: {bench.sources[corner].relative_to(ROOT)}")

    failures, broken = [], []
    cases = bench.cases()
    for name, case in cases:
        try:
            problems = case()
        except (BenchError, CurvesError, KeyError, OSError) as error:
            problems = [f"could not run: {error}"]
            broken.append(name)
        if problems:
            failures.append(name)
            print(f"case {name}: FAIL: {'; '.join(problems)}")
        else:
            print(f"case {name}: pass")

    try:
        unknown, bits = reset_test(folder / "reset")
        for name in unknown:
            print(f"unknown after reset: {name}")
        print(f"reset test: {bits} output bits checked")
        reset_unknown = len(unknown)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test could not run: {error}")
        broken.append("reset")
        reset_unknown = None

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"misses: {', '.join(failures) if failures else 'none'}")
    print(f"CPU time of the Icarus runs: {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.time() - start:.1f} s")
    emit({"failures": len(failures), "cases": len(cases), "cpu_s": round(bench_cpu_seconds(), 1)})
    if reset_unknown is not None:
        emit({"reset_unknown_outputs": reset_unknown})
    if broken:
        print(f"could not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
