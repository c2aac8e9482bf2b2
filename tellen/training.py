"""Training: block runs at the corner, transfer curves, bring-up on them, pulse responses at the found code."""

import json
import math
import resource
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tellen import bench, deck, limits, measure, model, prbs
from tellen.bench import BenchError
from tellen.loops import Loops

DECKS = bench.ROOT / "benches" / "model"
UI = model.UI
SAMPLES_PER_UI = 32

CAL_FINE = (0, 63)
CAL_CODES = [64 * coarse + fine for coarse in range(4) for fine in CAL_FINE]
RTRIM_CODES = [min(8 * sample, 63) for sample in range(9)]
RAMP_TEMPS = (-20.0, 25.0, 105.0)      # tt carries these for the logic's temperature ramp
TRIM_TEMP = 25.0
DCC_PROBES = (-16, 16)
AMP = 7
PULSE_POST = 6                         # post code of the pulse run: both taps carry slices
RIPPLE_LIMIT = limits.row("ripple")["max"] * 1e-3   # used only when no run gives the ripple

# pulse run timeline, in UI from the start of the transient
SETTLE_UI = 4
MAIN_AT, MAIN_WINDOW = 4, 20
POST_AT, POST_WINDOW = 24, 12
STRETCH_AT, STRETCH_BITS, STRETCH_JUDGED = 38, 24, 16
PULSE_STOP_UI = STRETCH_AT + STRETCH_BITS + 6
EDGE = 40e-12
DRV_STEP = 0.05

# duty run: dcc_first until DUTY_SWITCH, dcc_second after it. EARLY is read over the last 2 ns of
# 12 ns, as the clock bench reads it. phase_det reads 0 until its first decision a few ns after the
# reset pin is released at 3.1 ns, and a run whose EARLY still moves in that window fails.
DUTY_FIRST = (2.0e-9, 4.0e-9)
DUTY_SECOND = (5.0e-9, 11.7e-9)
DUTY_EARLY = (10.0e-9, 12.0e-9)
DUTY_STOP = 12.0e-9
DUTY_SWITCH = 4.0e-9


class Cpu:
    """ngspice CPU seconds, from the rusage of reaped children around each run."""

    def __init__(self):
        self.runs = {}
        self.shared = []

    def run(self, name, corner, folder, path, params=None, expect=(), temp=None):
        before = _children_cpu()
        log, shared = deck.run_shared(corner, folder, path, params=params, temp=temp, expect=expect)
        self.runs[name] = _children_cpu() - before
        if shared:
            self.shared.append(name)
            print(f"note: deck {name} was run by another bench of this sign-off run on the same inputs; its outputs are reused")
        return log

    @property
    def total(self):
        return sum(self.runs.values())


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _echoed(log, tag, fields):
    """Rows the deck echoed as 'tag value ...', each with exactly `fields` numbers."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"garbled {tag} line: {line.strip()}") from None
        if len(values) != fields or not all(math.isfinite(value) for value in values):
            raise BenchError(f"garbled {tag} line: {line.strip()}")
        rows.append(values)
    return rows


# comparator input of the zcal bridge

def trim_input_mv(rcal, reft1, rep1):
    """Production step: the RCAL pad against the trimmed reference's drop; > 0 asks for a higher rtrim."""
    return 1e3 * (rcal - (reft1 - rep1))


def bridge_input_mv(swap, rep1, rep2, reft1, reft2):
    """zcal's comparator input, sign as ZCMP sees it: with SWAP low the replica difference
    rep1 - rep2 against the reference drop reft1 - rep1; SWAP high exchanges the replicas
    and inverts the sign."""
    if swap == 0:
        return 1e3 * ((rep1 - rep2) - (reft1 - rep1))
    if swap == 1:
        return -1e3 * ((rep2 - rep1) - (reft2 - rep2))
    raise BenchError(f"swap {swap} is not 0 or 1")


# block runs

def temperatures(corner, ramp=True):
    return list(RAMP_TEMPS) if corner.name == "tt" and ramp else [corner.temp]


def _temperature_params(temps):
    padded = list(temps) + [temps[-1]] * (3 - len(temps))
    return {"temps": len(temps), "temp1": padded[0], "temp2": padded[1], "temp3": padded[2]}


def trim_curve(corner, cpu):
    log = cpu.run("trim", corner, corner.dir / "trim", DECKS / "trim.sp", temp=TRIM_TEMP)
    rows = _echoed(log, "trim", 4)
    codes = [int(code) for code, *_ in rows]
    if codes != RTRIM_CODES:
        raise BenchError(f"trim run gave codes {codes}, expected {RTRIM_CODES}")
    return codes, [round(trim_input_mv(rcal, reft1, rep1), 4) for _, rcal, reft1, rep1 in rows]


def bridge_curves(corner, cpu, rtrim, temps):
    params = {"rtrim": rtrim, **_temperature_params(temps)}
    log = cpu.run("bridge", corner, corner.dir / "bridge", DECKS / "bridge.sp", params=params)
    rows = _echoed(log, "bridge", 7)
    table = {(temp, swap, code): (rep1, rep2, reft1, reft2) for temp, swap, code, rep1, rep2, reft1, reft2 in rows}
    if len(rows) != len(table) or len(table) != len(temps) * 2 * len(CAL_CODES):
        raise BenchError(f"bridge run echoed {len(rows)} samples, expected {len(temps) * 2 * len(CAL_CODES)}")
    curves = []
    for temp in temps:
        per_swap = []
        for swap in (0, 1):
            try:
                per_swap.append([round(bridge_input_mv(swap, *table[(temp, swap, code)]), 4) for code in CAL_CODES])
            except KeyError as missing:
                raise BenchError(f"bridge run has no sample {missing}") from None
        curves.append(per_swap)
    return curves


def rout_curves(corner, cpu, rtrim, temps):
    """Output resistance per side, mean of both levels: the P side at data 1 is the high side,
    at data 0 the low side, and the N side mirrors it."""
    params = {"rtrim": rtrim, "amp": AMP, "post": 0, **_temperature_params(temps)}
    log = cpu.run("rout", corner, corner.dir / "rout", DECKS / "rout.sp", params=params)
    rows = _echoed(log, "rout", 4)
    table = {(temp, int(code), int(state)): value for temp, code, state, value in rows}
    if len(rows) != len(table) or len(table) != len(temps) * 2 * len(CAL_CODES):
        raise BenchError(f"rout run echoed {len(rows)} samples, expected {len(temps) * 2 * len(CAL_CODES)}")
    curves = []
    for temp in temps:
        row = []
        for code in CAL_CODES:
            high, low = table.get((temp, code, 1)), table.get((temp, code, 0))
            if high is None or low is None or not (0 < high < 1e4 and 0 < low < 1e4):
                raise BenchError(f"rout at cal {code}, {temp} C: {high}, {low} ohm")
            row.append(round((high + low) / 2, 4))
        curves.append(row)
    return curves


def duty_curve(corner, cpu):
    """Duty at the main mux clock pins at two dcc codes in one run, and EARLY at its end."""
    folder = corner.dir / "duty"
    params = {"dcc_first": DCC_PROBES[0], "dcc_second": DCC_PROBES[1], "switch": f"{DUTY_SWITCH:.4g}",
              "stop": f"{DUTY_STOP:.4g}"}
    cpu.run("duty", corner, folder, DECKS / "duty.sp", params=params, expect=["duty.txt"])
    time, traces = measure.load_wrdata(folder / "duty.txt", ["ckp", "ckn", "early", "dcc5"])
    clock = traces["ckp"] - traces["ckn"]
    duties = [round(100 * measure.duty_cycle(time, clock, *window), 4) for window in (DUTY_FIRST, DUTY_SECOND)]
    early = traces["early"][(time >= DUTY_EARLY[0]) & (time <= DUTY_EARLY[1])]
    if early.max() - early.min() > corner.vdd / 2:
        raise BenchError(f"EARLY moved between {DUTY_EARLY[0] * 1e9:g} and {DUTY_EARLY[1] * 1e9:g} ns")
    return list(DCC_PROBES), duties, int(early.mean() > corner.vdd / 2)


# curves

CURVE_KEYS = ("corner", "temp_c", "temps_c", "rtrim_codes", "rtrim_bridge_mv", "cal_codes", "cal_bridge_mv",
              "rout_ohm", "dcc_codes", "duty_pct", "input_duty_pct", "duty_offset_pct", "zcmp_offset_mv", "early")


def check_curves(curves):
    """Hold a curves dict to the contract between the model, the logic and the clock benches."""
    def numbers(key, length=None):
        values = curves[key]
        if not isinstance(values, list) or not values or (length is not None and len(values) != length):
            raise BenchError(f"curves: {key} must be a list of {length or 'some'} numbers")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"curves: {key} holds {value!r}")
        return values

    def ascending(key, low, high):
        codes = numbers(key)
        if any(int(code) != code or not low <= code <= high for code in codes) or codes != sorted(set(codes)):
            raise BenchError(f"curves: {key} must be ascending integer codes from {low} to {high}")
        return codes

    missing = [key for key in CURVE_KEYS if key not in curves]
    if missing:
        raise BenchError(f"curves lack {', '.join(missing)}")
    if curves["corner"] not in limits.CORNERS:
        raise BenchError(f"curves: unknown corner {curves['corner']!r}")
    temps = numbers("temps_c")
    if temps != sorted(set(temps)) or curves["temp_c"] not in temps or len(temps) not in (1, 3):
        raise BenchError(f"curves: temps_c {temps} must ascend, hold temp_c and have one or three entries")
    if len(temps) == 3 and temps != list(RAMP_TEMPS):
        raise BenchError(f"curves: three temperatures must be {list(RAMP_TEMPS)}")

    rtrim = ascending("rtrim_codes", 0, 63)
    if rtrim[0] != 0 or rtrim[-1] != 63:
        raise BenchError("curves: rtrim_codes must hold 0 and 63")
    numbers("rtrim_bridge_mv", len(rtrim))

    cal = ascending("cal_codes", 0, 255)
    for coarse in range(4):
        if 64 * coarse not in cal or 64 * coarse + 63 not in cal:
            raise BenchError(f"curves: cal_codes lack fine 0 or 63 of coarse {coarse}")
    bridge, rout = curves["cal_bridge_mv"], curves["rout_ohm"]
    if not isinstance(bridge, list) or len(bridge) != len(temps) or not isinstance(rout, list) or len(rout) != len(temps):
        raise BenchError("curves: cal_bridge_mv and rout_ohm need one table a temperature")
    for index in range(len(temps)):
        if not isinstance(bridge[index], list) or len(bridge[index]) != 2:
            raise BenchError("curves: cal_bridge_mv needs a table for SWAP 0 and for SWAP 1")
        for swap in (0, 1):
            _row(bridge[index][swap], len(cal), f"cal_bridge_mv[{index}][{swap}]")
        _row(rout[index], len(cal), f"rout_ohm[{index}]")

    dcc = ascending("dcc_codes", -32, 31)
    if len(dcc) < 2:
        raise BenchError("curves: dcc_codes need two codes at least")
    duty = numbers("duty_pct", len(dcc))
    if not duty[-1] > duty[0]:
        raise BenchError("curves: duty must rise with dcc")
    for key in ("input_duty_pct", "duty_offset_pct", "zcmp_offset_mv"):
        value = curves[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"curves: {key} is {value!r}")
    if curves["early"] not in (0, 1) or isinstance(curves["early"], bool):
        raise BenchError(f"curves: early is {curves['early']!r}, not 0 or 1")
    return curves


def _row(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise BenchError(f"curves: {where} must hold {length} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"curves: {where} holds {value!r}")


def write_curves(path, curves):
    check_curves(curves)
    Path(path).write_text(json.dumps(curves, indent=1) + "\n")


# pulse responses of the transistor output stage

class PulseRun(NamedTuple):
    pulses: model.Pulses
    delay_per_volt: float      # pad crossing delay against VDDDRV, s/V
    ripple_v: float            # VDDDRV - VSS peak to peak under the PRBS7 stretch
    stretch_eye_v: float       # far-end eye height of the stretch's judged bits, transistors
    stretch_model_v: float     # the same by superposition of the pulses
    static_swing_v: float      # far-end differential level of a held one


def stretch_bits():
    return list(prbs.prbs_bits(7, 127 + STRETCH_BITS)[127 - 16:127 - 16 + STRETCH_BITS])


def streams():
    """Main and post bit streams of the pulse run, one bit a UI: a main pulse, a post pulse, then
    a PRBS7 stretch on main with the same bits one UI later on post, as the lane sends them."""
    main = [0] * PULSE_STOP_UI
    post = [0] * PULSE_STOP_UI
    main[MAIN_AT] = 1
    post[POST_AT] = 1
    for index, bit in enumerate(stretch_bits()):
        main[STRETCH_AT + index] = bit
        post[STRETCH_AT + index + 1] = bit
    return main, post


def pwl_source(name, bits, vdd):
    points = [(0.0, 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = index * UI
            points += [(time - EDGE / 2, vdd * bits[index - 1]), (time + EDGE / 2, vdd * bits[index])]
    values = " ".join(f"{time:.5e} {level:.4f}" for time, level in points)
    return f"v{name} {name}_src 0 pwl({values})\n"


def _grid(start_ui, length_ui):
    return (start_ui + np.arange(length_ui * SAMPLES_PER_UI) / SAMPLES_PER_UI) * UI


def _window(time, wave, start_ui, length_ui):
    return np.interp(_grid(start_ui, length_ui), time, wave)


def _baseline(time, wave, start_ui, length_ui):
    """Level just before a pulse, as a straight line through the UI ahead of it, carried on."""
    before = (time >= (start_ui - 4) * UI) & (time < start_ui * UI)
    if np.count_nonzero(before) < 4:
        raise BenchError("pulse run: too few points ahead of a pulse for its baseline")
    slope, offset = np.polyfit(time[before], wave[before], 1)
    return slope * _grid(start_ui, length_ui) + offset


def pad_crossings(time, pad):
    edges = measure.crossings(time, pad)
    edges = edges[(edges > MAIN_AT * UI) & (edges < (MAIN_AT + 4) * UI)]
    if len(edges) != 2:
        raise BenchError(f"pulse run: the main pulse crossed the pad {len(edges)} times, expected 2")
    return edges


def pulse_responses(corner, cpu, rtrim, cal):
    folder = corner.dir / "pulse"
    folder.mkdir(parents=True, exist_ok=True)
    main, post = streams()
    (folder / "stimulus.sp").write_text(pwl_source("main", main, corner.vdd) + pwl_source("post", post, corner.vdd))
    params = {"amp": AMP, "post": PULSE_POST, "rtrim": rtrim, "cal": cal, "stop": f"{PULSE_STOP_UI * UI:.4g}",
              "step_stop": f"{(MAIN_AT + 4) * UI:.4g}", "drv_step": DRV_STEP}
    log = cpu.run("pulse", corner, folder, DECKS / "pulse.sp", params=params, expect=["pulse.txt", "pulse_rail.txt"])
    main_high = bench.read_prints(log, ["static_main_high"])["static_main_high"]

    names = ["farp", "farn", "padp", "padn", "vdddrv", "vss", "main_in", "post_in"]
    time, traces = measure.load_wrdata(folder / "pulse.txt", names)
    far = traces["farp"] - traces["farn"]
    settled = _window(time, far, 0, SETTLE_UI)
    if np.ptp(settled) > 1e-4:
        raise BenchError(f"pulse run: the far end moved by {np.ptp(settled) * 1e3:.2f} mV before the first pulse")
    low = settled.mean()

    # a one on a zero background is twice the pulse of a +-1 bit
    main_response = (_window(time, far, MAIN_AT, MAIN_WINDOW) - low) / 2
    post_response = (_window(time, far, POST_AT, POST_WINDOW) - _baseline(time, far, POST_AT, POST_WINDOW)) / 2
    post_response = np.concatenate([post_response, np.zeros(len(main_response) - len(post_response))])

    # held-one levels: both taps together give -low (the stage is symmetric), main alone half the step
    # from low to main_high
    main_level = (main_high - low) / 2
    pulses = model.slice_pulses(main_response, post_response, SAMPLES_PER_UI, PULSE_POST,
                                main_level, -low - main_level)

    # delay against the driver rail: the main pulse's pad crossings at two VDDDRV levels
    rail_time, rail = measure.load_wrdata(folder / "pulse_rail.txt", ["padp", "padn", "vdddrv", "vss", "main_in"])
    nominal = pad_crossings(time, traces["padp"] - traces["padn"])
    raised = pad_crossings(rail_time, rail["padp"] - rail["padn"])
    at = (SETTLE_UI - 1) * UI
    step = (np.interp(at, rail_time, rail["vdddrv"] - rail["vss"]) -
            np.interp(at, time, traces["vdddrv"] - traces["vss"]))
    if not step > DRV_STEP / 2:
        raise BenchError(f"pulse run: VDDDRV moved by {step * 1e3:.1f} mV for a {DRV_STEP * 1e3:.0f} mV step")
    delay_per_volt = float(np.max(np.abs(raised - nominal)) / step)

    # the PRBS7 stretch: rail ripple, and the far-end eye against superposition
    start, stop = STRETCH_AT * UI, (STRETCH_AT + STRETCH_BITS) * UI
    ripple = measure.ripple_pp(time, traces["vdddrv"] - traces["vss"], start, stop)
    judged_from = STRETCH_BITS - STRETCH_JUDGED
    bits = stretch_bits()
    pulse = model.equalised(pulses, PULSE_POST)
    arrival = (np.argmax(pulse) / SAMPLES_PER_UI - 0.5) * UI
    eye = measure.eye_opening(time, far, UI, start + judged_from * UI + arrival, STRETCH_JUDGED,
                              np.array(bits[judged_from:]))
    history = [0] * MAIN_WINDOW + bits
    predicted = model.eye_height(pulse, SAMPLES_PER_UI, history, settle_bits=len(history) - STRETCH_JUDGED)
    return PulseRun(pulses, delay_per_volt, ripple, eye.height, predicted, -low)


# bring-up on the curves

def _bringup(function, curves, folder, **keywords):
    before = _children_cpu()
    result = function(curves, folder, **keywords)
    return result, _children_cpu() - before


def checked(result, step):
    if result.get("state") == "error" or result.get("failed_step") not in (None, "none"):
        raise BenchError(f"{step}: the bring-up ended in its error state at {result.get('failed_step')} "
                         f"({result.get('fail_cause', 'no cause given')}), trace {result.get('trace')}")
    return result


class Training(NamedTuple):
    curves: dict
    codes: dict
    pulse_run: PulseRun
    eye: model.Eye
    eyes: dict
    timing: model.Timing
    duty_error_pct: float
    ripple_source: str
    cpu: Cpu
    bringup_cpu_s: float


def train(corner, ramp=True):
    """Measure the blocks at the corner, bring the logic up on their curves, and build the model.

    ramp=False leaves out the tt curves at the ramp's end temperatures, which only the logic
    bench's curves need; the bring-up at the corner's own temperature reads the same values.
    """
    from tellen import bringup

    cpu = Cpu()
    temps = temperatures(corner, ramp)
    curves = {"corner": corner.name, "temp_c": corner.temp, "temps_c": temps,
              "input_duty_pct": 50.0, "duty_offset_pct": 0.0, "zcmp_offset_mv": 0.0}

    # production step at 25 C
    curves["rtrim_codes"], curves["rtrim_bridge_mv"] = trim_curve(corner, cpu)
    trim, bringup_cpu = _bringup(bringup.run_trim, dict(curves, temp_c=TRIM_TEMP, temps_c=[TRIM_TEMP]),
                                 corner.dir / "bringup_trim")
    rtrim = int(trim["rtrim"])

    # curves at the trimmed reference
    curves["cal_codes"] = CAL_CODES
    curves["cal_bridge_mv"] = bridge_curves(corner, cpu, rtrim, temps)
    curves["rout_ohm"] = rout_curves(corner, cpu, rtrim, temps)
    curves["dcc_codes"], curves["duty_pct"], curves["early"] = duty_curve(corner, cpu)
    check_curves(curves)

    # cal, dcc and rphase, then the pulses at the found cal and the preset the model picks
    first, spent = _bringup(bringup.run, curves, corner.dir / "bringup", registers={"rtrim": rtrim})
    bringup_cpu += spent
    checked(first, "bring-up")
    pulse_run = pulse_responses(corner, cpu, rtrim, int(first["cal"]))
    post, eyes = model.pick_post(pulse_run.pulses)

    registers = {"rtrim": rtrim, "post0": post, "preset": 0}
    final, spent = _bringup(bringup.run, curves, corner.dir / "bringup_preset", registers=registers)
    bringup_cpu += spent
    checked(final, "bring-up with the picked preset")
    for name in ("cal", "dcc", "rphase"):
        if final[name] != first[name]:
            raise BenchError(f"the second bring-up found {name} {final[name]}, the first {first[name]}")
    if final["post"] != post:
        raise BenchError(f"the driver's post pins read {final['post']}, the model picked {post}")

    duty_error = Loops(curves).duty(final["dcc"]) - 50.0

    ripple, source = pulse_run.ripple_v, "the pulse run's PRBS7 stretch with the package supply network"
    if not ripple > 0:
        ripple, source = RIPPLE_LIMIT, f"the lane's {RIPPLE_LIMIT * 1e3:g} mVpp limit, since the pulse run gave no ripple"
    timing = model.timing_budget(eyes[post], duty_error, ripple, pulse_run.delay_per_volt)

    codes = {"rtrim": rtrim, **{name: int(final[name]) for name in ("cal", "cal_swap0", "cal_swap1", "dcc",
                                                                      "rphase", "post")}}
    return Training(curves, codes, pulse_run, eyes[post], eyes, timing, duty_error, source, cpu, bringup_cpu)


def figures(training):
    eye, timing, run = training.eye, training.timing, training.pulse_run
    values = {name: value for name, value in training.codes.items()}
    values.update({
        "eye_width_1e12_ui": timing.width_1e12_ui,
        "eye_height_worst_mvppd": eye.height * 1e3,
        "cursor_mvppd": eye.cursor * 1e3,
        "residual_isi_mvppd": eye.isi * 1e3,
        "eye_width_pda_ui": eye.width,
        "isi_closure_ui": timing.isi_ui,
        "duty_error_pct": training.duty_error_pct,
        "duty_jitter_ui": timing.duty_ui,
        "ripple_mvpp": run.ripple_v * 1e3,
        "delay_sensitivity_ps_per_mv": run.delay_per_volt * 1e12 / 1e3,
        "ripple_jitter_ui": timing.ripple_ui,
        "random_jitter_1e12_ui": timing.random_ui,
        "eye_width_deterministic_ui": timing.width_ui,
        "eye_height_post0_mvppd": training.eyes[0].height * 1e3,
        "deemph_range_db": model.deemphasis_db(run.pulses, max(model.POST_CODES)),
        "stretch_eye_mvppd": run.stretch_eye_v * 1e3,
        "stretch_model_eye_mvppd": run.stretch_model_v * 1e3,
        "stretch_model_error_pct": 100 * (run.stretch_model_v - run.stretch_eye_v) / run.stretch_eye_v,
        "model_cpu_s": training.cpu.total,
        "bringup_cpu_s": training.bringup_cpu_s,
        "shared_decks": len(training.cpu.shared),
    })
    values.update({f"cpu_{name}_s": seconds for name, seconds in training.cpu.runs.items()})
    return values

