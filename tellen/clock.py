"""Clock bench: duty at the main mux clock pins after trim, from a 45 % and a 55 % input."""

import json
import os
import select
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tellen import bench, deck, measure
from tellen.bench import BenchError

DECK = bench.ROOT / "benches" / "clock" / "clock_trim.sp"
PERIOD = 500e-12
EDGE = 30e-12              # bench clock edges, as in the lane
RAMP = 50e-12              # edges of the code and control levels
INPUT_DUTIES = (45, 55)
PROBE_CODES = {45: (0, 24), 55: (-24, 0)}      # dcc 0 gives the duty before trim
SETTLE_PERIODS = 1         # after a code or input change
CHOP_SETTLE_PERIODS = 3    # after a CHOP change: duty_det's limited phases settle over about two periods
MEASURE_PERIODS = 2        # each chop state at each probe code
CONFIRM_PERIODS = 2        # each chop state at the found code
START_PERIODS = 2          # clock path settling once the clock starts
RUNNING_TAIL_PERIODS = 1   # the clock's edges are breakpoints, so a pause overshoots by well under a period
STOPPED_TAIL_PERIODS = 4   # longer than MAX_STEP, the furthest a pause can overshoot
ZERO_PERIODS = 16          # comparator zeroing, filter held, clock stopped
COMPARE_PERIODS = 16       # comparator comparing, filter held, clock stopped
READ_PERIODS = 6           # DUTY_HI is read this long after CMPCLK falls
TRIP_LEVELS_MV = (2.0, -2.0, 8.0, -8.0, 30.0, -30.0, 60.0, -60.0, 120.0, -120.0)   # 1 mV of filter difference is 0.025 % of duty
TIME_LIMIT = 1e-6          # transient stop time; every run pauses well before it
MAX_STEP = 1e-9            # step limit while the clock is stopped; its edges set the step while it runs
SESSION_TIMEOUT = 1800     # seconds of wall time for one ngspice step
DUTY_REGISTERS = {"enable_bias": 0, "enable_duty": 1, "enable_rphase": 0, "enable_training": 0,
                  "enable_tracking": 0}


# stimulus schedule

class Segment(NamedTuple):
    name: str
    periods: int
    duty: float | None     # input duty in percent; None stops the clock
    dcc: int = 0
    chop: int = 0
    cmpclk: int = 0
    hold: int = 0
    force_a: float = 0.0   # held filter levels in volts, while hold is high
    force_b: float = 0.0
    settle: int = SETTLE_PERIODS   # periods left out of the measurement


def code_bits(dcc):
    """Two's complement bits of a signed dcc code, MSB first."""
    if not -32 <= dcc <= 31:
        raise BenchError(f"dcc {dcc} is outside -32 to 31")
    word = dcc & 0x3F
    return [(word >> position) & 1 for position in range(5, -1, -1)]


def level_points(segments, value):
    """PWL points of a control level that steps at segment starts."""
    points, time_now, last = [], 0.0, None
    for segment in segments:
        level = value(segment)
        if last is None:
            points.append((0.0, level))
        elif level != last:
            points += [(time_now, last), (time_now + RAMP, level)]
        last = level
        time_now += segment.periods * PERIOD
    points.append((time_now + PERIOD, last))
    return points


def clock_points(segments, low, high, positive=True):
    """PWL points of one side of the bench clock; the positive side is high for duty percent
    of each period, measured between differential crossings."""
    first, second = (low, high) if positive else (high, low)
    points, time_now = [(0.0, first)], 0.0
    for segment in segments:
        for _ in range(segment.periods):
            if segment.duty is not None:
                high_time = segment.duty / 100 * PERIOD
                if not EDGE < high_time < PERIOD - 2 * EDGE:
                    raise BenchError(f"input duty {segment.duty} % does not fit the bench clock's edges")
                points += [(time_now, first), (time_now + EDGE, second),
                           (time_now + high_time, second), (time_now + high_time + EDGE, first)]
            time_now += PERIOD
    points.append((time_now + PERIOD, first))
    return points


def pwl_vector(points):
    text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
    return f"[ {text} ]"


def schedule_commands(segments, vdd):
    """alter commands that write every bench source for this schedule."""
    sources = {
        "vclkp": clock_points(segments, vdd - 0.6, vdd + 0.2, positive=True),
        "vclkn": clock_points(segments, vdd - 0.6, vdd + 0.2, positive=False),
        "vchop": level_points(segments, lambda segment: vdd * segment.chop),
        "vcmpclk": level_points(segments, lambda segment: vdd * segment.cmpclk),
        "vhold": level_points(segments, lambda segment: vdd * segment.hold),
        "vforcea": level_points(segments, lambda segment: segment.force_a),
        "vforceb": level_points(segments, lambda segment: segment.force_b),
    }
    for index, position in enumerate(range(5, -1, -1)):
        sources[f"vdcc{position}"] = level_points(segments, lambda segment, i=index: vdd * code_bits(segment.dcc)[i])
    return [f"alter @{name}[pwl] = {pwl_vector(points)}" for name, points in sources.items()]


def windows(segments):
    """Start, stop and settling periods of each named segment."""
    found, time_now = {}, 0.0
    for segment in segments:
        stop = time_now + segment.periods * PERIOD
        if segment.name in found:
            raise BenchError(f"segment {segment.name} appears twice")
        found[segment.name] = (time_now, stop, segment.settle)
        time_now = stop
    return found, time_now


# one ngspice session a sample

class Session:
    """ngspice in pipe mode: one circuit, one mismatch draw, commands sent step by step."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        os.set_blocking(self.process.stdout.fileno(), False)
        self.steps = 0
        self.cpu = None
        self.send([])

    def send(self, commands):
        """Run control-language commands; returns what ngspice printed, and fails on any error."""
        self.steps += 1
        marker = f"step_done_{self.steps}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended before step {self.steps}") from None
        output, deadline = b"", time.monotonic() + SESSION_TIMEOUT
        while f"\n{marker}\n".encode() not in output.replace(b"\r", b""):
            left = deadline - time.monotonic()
            if left <= 0:
                raise BenchError(f"ngspice step {self.steps} took longer than {SESSION_TIMEOUT} s")
            ready, _, _ = select.select([self.process.stdout], [], [], min(left, 5.0))
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                if not chunk:
                    raise BenchError(f"ngspice ended during step {self.steps} (log {self.log.name})")
                output += chunk
        decoded = output.decode(errors="replace")
        self.log.write(decoded)
        self.log.write(f"* ngspice cpu {self.cpu_now():.2f} s after step {self.steps}\n")
        self.log.flush()
        bad = bench.FATAL.search(decoded)
        if bad:
            raise BenchError(f"ngspice step {self.steps} failed: {bad.group(0).strip()} (log {self.log.name})")
        return decoded

    def cpu_now(self):
        """CPU seconds that ngspice has used so far, from /proc."""
        fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rpartition(")")[2].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """Quit ngspice; returns its CPU seconds."""
        if self.cpu is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
            self.log.close()
        return self.cpu

    def kill(self):
        if self.cpu is None and self.process.poll() is None:
            self.process.kill()
        self.close()


# a paused transient: the schedule grows run by run, and the circuit keeps its mismatch

PROBES = {"ckp": "v(CKP)", "ckn": "v(CKN)", "ckinp": "v(xnet.xclock.ckinp)", "ckinn": "v(xnet.xclock.ckinn)",
          "a": "v(xnet.xduty.a)", "b": "v(xnet.xduty.b)", "duty_hi": "v(DUTY_HI)"}


class Transient:
    """One transient run in steps: each step appends segments, runs to their end and pauses.

    Every step rewrites the whole stimulus, the past unchanged, and ends with a tail that repeats
    its last segment. The pause falls up to one time step after the planned time, inside the tail,
    and the next step's segments follow the whole tail, so no source steps under the simulator.
    """

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.segments = []
        self.started = False
        self.pauses = 0

    def run(self, segments):
        if not segments:
            raise BenchError("a transient step needs at least one segment")
        self.segments += segments
        _, pause_at = windows(self.segments)
        tail = RUNNING_TAIL_PERIODS if segments[-1].duty is not None else STOPPED_TAIL_PERIODS
        self.segments.append(segments[-1]._replace(name=f"tail{self.pauses}", periods=tail))
        commands = schedule_commands(self.segments, self.vdd)
        commands += ["delete all", f"stop when time > {pause_at:.6e}"]
        if self.started:
            commands.append("resume")
        else:
            commands.append(f"tran 2p {TIME_LIMIT:.3e} 0 {MAX_STEP:.3e}")
            self.started = True
        self.pauses += 1
        name = f"part{self.pauses}.txt"
        commands.append(f"wrdata {name} {' '.join(PROBES.values())}")
        self.session.send(commands)
        time, traces = measure.load_wrdata(self.session.folder / name, list(PROBES))
        if time[-1] < pause_at:
            raise BenchError(f"the transient ended at {time[-1]:.4g} s, before its pause at {pause_at:.4g} s")
        return time, traces, windows(self.segments)[0]


# measurements

def high_share(time, wave, start, stop, period=PERIOD):
    """Mean high time of wave (above 0 V) over the periods that rise in [start, stop), in periods."""
    measure._covered(np.asarray(time), start, stop, "duty window")
    rising = measure.crossings(time, wave, 0.0, 1)
    falling = measure.crossings(time, wave, 0.0, -1)
    rising = rising[(rising >= start) & (rising < stop)]
    if len(rising) < 2:
        raise measure.MeasureError(f"{len(rising)} rising edges from {start:.4g} to {stop:.4g} s, need 2")
    highs = []
    for edge in rising:
        after = falling[falling > edge]
        if not len(after) or after[0] - edge >= period:
            raise measure.MeasureError(f"no falling edge within a period of the rising edge at {edge:.4g} s")
        highs.append(after[0] - edge)
    if np.any(np.diff(rising) < 0.9 * period) or np.any(np.diff(rising) > 1.1 * period):
        raise measure.MeasureError(f"rising edges from {start:.4g} to {stop:.4g} s are not one period apart")
    return float(np.mean(highs)) / period


def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop, by the trapezoid rule on the simulator's points."""
    times, values = measure._window(time, wave, start, stop, "mean window")
    return float(np.trapezoid(values, times) / (stop - start))


def level_at(time, wave, moment, vdd):
    """CMOS level of wave at moment: 1 or 0, and an error when it sits between the rails."""
    measure._covered(time, moment, moment, "level")
    value = float(np.interp(moment, time, wave))
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise measure.MeasureError(f"level {value:.3f} V at {moment:.4g} s is neither high nor low")


def segment_figures(time, traces, window):
    """Duty at the mux pins and at clk_in, and the detector's phase averages, in one segment."""
    start, stop, settle = window
    start += settle * PERIOD
    return {
        "duty_mux": 100 * high_share(time, traces["ckp"] - traces["ckn"], start, stop),
        "duty_clk_in": 100 * high_share(time, traces["ckinp"] - traces["ckinn"], start, stop),
        "mean_a": window_mean(time, traces["a"], start, stop),
        "mean_b": window_mean(time, traces["b"], start, stop),
    }


def fit_line(xs, ys):
    """Slope and value at zero of a least-squares line; needs two distinct xs."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 2 or np.ptp(xs) <= 0:
        raise BenchError(f"a line needs two distinct points, got {list(xs)}")
    slope, offset = np.polyfit(xs, ys, 1)
    return float(slope), float(offset)


def trip_from_decisions(decisions):
    """Comparator trip (mV of FA - FB) bracketed by decisions {level_mv: DUTY_HI}.

    DUTY_HI must be 1 above the trip and 0 below it; returns (estimate, low, high).
    """
    if not decisions:
        raise BenchError("no comparator decisions")
    ones = [level for level, bit in decisions.items() if bit == 1]
    zeros = [level for level, bit in decisions.items() if bit == 0]
    if len(ones) + len(zeros) != len(decisions):
        raise BenchError(f"decisions must be 0 or 1: {decisions}")
    if ones and zeros and min(ones) < max(zeros):
        raise BenchError(f"DUTY_HI is not monotonic in the filter difference: {sorted(decisions.items())}")
    if not ones or not zeros:
        raise BenchError(f"the decisions do not bracket the comparator trip: {sorted(decisions.items())}")
    low, high = max(zeros), min(ones)
    return (low + high) / 2, low, high


def next_trip_level(decisions):
    """Next held difference of the trip search, or None once the trip is bracketed."""
    steps = sorted({abs(level) for level in TRIP_LEVELS_MV})
    if not decisions:
        return steps[0]
    ones = [level for level, bit in decisions.items() if bit]
    zeros = [level for level, bit in decisions.items() if not bit]
    if ones and zeros:
        return None
    if len(decisions) == 1:
        return -next(iter(decisions))
    # all alike: the trip lies further out on the side of the decisions that were all 0 or all 1
    side = 1 if zeros else -1
    tried = {abs(level) for level in decisions if level * side > 0}
    larger = [step for step in steps if step not in tried and step > max(tried, default=0)]
    if not larger:
        raise BenchError(f"comparator trip beyond {side * steps[-1]} mV: {sorted(decisions.items())}")
    return side * larger[0]


def detector_trips(points, trip_mv):
    """Pin duty (%) at which the detector turns over in each chop state.

    points: {chop: [(pin duty %, mean A - mean B in volts)]}. With CHOP = 0, A follows CKP and the
    difference rises with the duty; with CHOP = 1 it falls. DUTY_HI turns over where the difference
    equals the comparator's trip.
    """
    trips = {}
    for chop in (0, 1):
        slope, offset = fit_line(*zip(*points[chop]))
        if (slope <= 0) if chop == 0 else (slope >= 0):
            raise BenchError(f"the detector's difference moves the wrong way with duty at CHOP = {chop}: "
                             f"{slope * 1e3:.3g} mV/%")
        trips[chop] = (trip_mv / 1e3 - offset) / slope
    return trips


def model_curves(corner_name, input_duty, codes, pin_duties, trips):
    """Curves for the logic's duty step.

    The contract gives the detector a single offset that flips with CHOP, so the part of its offset
    that chopping does not remove is taken out of the duty table, which is then the duty that the
    detector sees. The duty at the pins is kept beside it.
    """
    common = (trips[0] + trips[1]) / 2 - 50
    return {
        "corner": corner_name,
        "dcc_codes": list(codes),
        "duty_pct": [duty - common for duty in pin_duties],
        "input_duty_pct": float(input_duty),
        "duty_offset_pct": (trips[1] - trips[0]) / 2,
        "pin_duty_pct": list(pin_duties),
        "detector_common_offset_pct": common,
    }


# the bench

def measured(name, input_duty, dcc, chop, periods, last_chop):
    """A segment measured over `periods` after its settling, which is longer after a CHOP change."""
    settle = CHOP_SETTLE_PERIODS if chop != last_chop else SETTLE_PERIODS
    return Segment(name, settle + periods, input_duty, dcc=dcc, chop=chop, settle=settle)


def probe_segments(first_chop):
    """CHOP 0 at every probe code, then CHOP 1 at dcc 0 from both inputs, so that CHOP changes once.

    The CHOP 1 line of the detector rests on the two inputs' untrimmed duties, which lie either
    side of its trip.
    """
    plan = [(duty, dcc, 0) for duty in INPUT_DUTIES for dcc in PROBE_CODES[duty]]
    plan += [(duty, 0, 1) for duty in reversed(INPUT_DUTIES)]
    segments, last = [], first_chop
    for duty, dcc, chop in plan:
        segments.append(measured(f"probe_{duty}_{dcc}_{chop}", duty, dcc, chop, MEASURE_PERIODS, last))
        last = chop
    return segments


def confirm_segments(codes, first_chop):
    """Both inputs at their found codes in the CHOP state that the transient is in, then in the other."""
    plan = [(duty, first_chop) for duty in INPUT_DUTIES]
    plan += [(duty, 1 - first_chop) for duty in reversed(INPUT_DUTIES)]
    segments, last = [], first_chop
    for duty, chop in plan:
        segments.append(measured(f"confirm_{duty}_{chop}", duty, codes[duty], chop, CONFIRM_PERIODS, last))
        last = chop
    return segments


def decision_segments(name, dcc, chop, force_a, force_b):
    held = dict(dcc=dcc, chop=chop, hold=1, force_a=force_a, force_b=force_b)
    return [Segment(f"{name}_zero", ZERO_PERIODS, None, **held),
            Segment(f"{name}_compare", COMPARE_PERIODS, None, cmpclk=1, **held),
            Segment(f"{name}_read", READ_PERIODS, None, **held)]


def decide(transient, requests):
    """DUTY_HI after each decision of requests [(name, dcc, chop, force_a, force_b)], run back to back."""
    segments = [segment for request in requests for segment in decision_segments(*request)]
    time, traces, found = transient.run(segments)
    return [level_at(time, traces["duty_hi"], found[f"{request[0]}_read"][1] - PERIOD, transient.vdd)
            for request in requests]


def comparator_trip(transient, middle):
    """Trip of duty_det's comparator with its filter held around middle, clock stopped."""
    def request(level, index):
        return (f"trip_{index}", 0, 0, middle + level / 2e3, middle - level / 2e3)

    # the first two levels never depend on a decision
    first = next_trip_level({})
    levels = [first, next_trip_level({first: 0})]
    requests = [request(level, index) for index, level in enumerate(levels)]
    decisions = dict(zip(levels, decide(transient, requests)))
    while (level := next_trip_level(decisions)) is not None:
        decisions[level] = decide(transient, [request(level, len(decisions))])[0]
    return trip_from_decisions(decisions), decisions


def search(curves, folder):
    """The logic's own duty step on this sample's curves, every other register at its default."""
    from tellen import bringup
    return bringup.run(curves, folder, registers=DUTY_REGISTERS)


def run_sample(corner):
    folder = corner.dir / "clock"
    figures = {}
    session = Session(folder, "clock", deck.render(corner, DECK))
    spent = 0.0

    def lap(step):
        nonlocal spent
        now = session.cpu_now()
        figures[f"clock_cpu_{step}_s"] = now - spent
        spent = now

    try:
        transient = Transient(session, corner.vdd)
        lap("load")

        # comparator trip, clock stopped
        (trip_mv, trip_low, trip_high), decisions = comparator_trip(transient, corner.vdd / 2)
        figures.update(comparator_trip_mv=trip_mv, comparator_trip_low_mv=trip_low,
                       comparator_trip_high_mv=trip_high, comparator_decisions=len(decisions))
        lap("trip")

        # transfer curves
        first = PROBE_CODES[INPUT_DUTIES[0]][0]
        segments = [Segment("start", START_PERIODS, INPUT_DUTIES[0], dcc=first)] + probe_segments(0)
        time, traces, found = transient.run(segments)
        lap("curves")
        probes = {segment.name: segment_figures(time, traces, found[segment.name])
                  for segment in segments[1:]}

        points = {0: [], 1: []}
        for segment in segments[1:]:
            result = probes[segment.name]
            points[segment.chop].append((result["duty_mux"], result["mean_a"] - result["mean_b"]))
        trips = detector_trips(points, trip_mv)
        figures.update(duty_det_trip_chop0_pct=trips[0], duty_det_trip_chop1_pct=trips[1],
                       duty_det_offset_pct=(trips[0] + trips[1]) / 2 - 50)

        # the logic's search on this sample's curves
        search_start = bench.cpu_seconds()
        found_codes, all_curves = {}, {}
        for input_duty in INPUT_DUTIES:
            codes = PROBE_CODES[input_duty]
            at_code = {dcc: [result for name, result in probes.items()
                             if name.startswith(f"probe_{input_duty}_{dcc}_")] for dcc in codes}
            pins = [float(np.mean([result["duty_mux"] for result in at_code[dcc]])) for dcc in codes]
            inputs = [float(np.mean([result["duty_clk_in"] for result in at_code[dcc]])) for dcc in codes]
            curves = model_curves(corner.name, input_duty, codes, pins, trips)
            all_curves[input_duty] = curves
            slope, _ = fit_line(codes, pins)
            before = codes.index(0)
            figures.update({f"duty_mux_untrimmed_{input_duty}_pct": pins[before],
                            f"duty_clk_in_untrimmed_{input_duty}_pct": inputs[before],
                            f"duty_slope_{input_duty}_pct_per_code": slope})
            result = search(curves, folder / f"bringup_{input_duty}")
            found_codes[input_duty] = result["dcc"]
            figures.update({f"dcc_{input_duty}": result["dcc"], f"dcc_chop0_{input_duty}": result["dcc_chop0"],
                            f"dcc_chop1_{input_duty}": result["dcc_chop1"],
                            f"duty_step_done_{input_duty}": int(result["state"] == "mission")})
        (folder / "curves.json").write_text(json.dumps(all_curves, indent=1) + "\n")
        figures["search_cpu_s"] = bench.cpu_seconds() - search_start

        # confirmation at the found codes
        segments = confirm_segments(found_codes, transient.segments[-1].chop)
        time, traces, found = transient.run(segments)
        lap("confirm")
        confirm = {segment.name: segment_figures(time, traces, found[segment.name]) for segment in segments}
        for input_duty in INPUT_DUTIES:
            parts = [confirm[f"confirm_{input_duty}_{chop}"] for chop in (0, 1)]
            duty = float(np.mean([part["duty_mux"] for part in parts]))
            figures.update({f"duty_error_{input_duty}_pct": duty - 50,
                            f"duty_mux_{input_duty}_pct": duty,
                            f"duty_clk_in_{input_duty}_pct": float(np.mean([part["duty_clk_in"] for part in parts]))})

        for segment in segments:
            part = confirm[segment.name]
            name = f"filter_difference_chop{segment.chop}_{segment.duty:g}_mv"
            figures[name] = 1e3 * (part["mean_a"] - part["mean_b"])
        session.send(["rusage all"])   # the simulator's own breakdown, into the log
    except BaseException:
        session.kill()
        raise
    figures["clock_cpu_s"] = session.close()
    if session.process.returncode != 0:
        raise BenchError(f"ngspice exited with {session.process.returncode} (log {session.log.name})")
    return figures


def main():
    corner = bench.Corner()
    figures = run_sample(corner)
    figures["cpu_s"] = bench.cpu_seconds()
    bench.emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
