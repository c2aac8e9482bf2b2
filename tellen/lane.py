"""Lane bench: the link model trains the lane, then PRBS7 crosses the whole transistor lane with its codes."""

import os
import re
import resource
import shutil
import sys

import numpy as np

from tellen import bench, deck, measure, model, prbs, training
from tellen.loops import CurvesError
from tellen.bench import BenchError

UI = 250e-12
BIT_RATE = 1 / UI
COMPARED_BITS = 130          # bits sliced and compared after start-up
START_BITS = 100             # reset, the generator's first words and pipeline latency before the window
RETIME_TAIL = 2e-9           # retime margins and mux-pin duty end this long before the window, so that
                             # every sampling edge has a transition after it (PRBS7's longest run: 1.75 ns)
DECK = bench.ROOT / "benches" / "lane" / "lane.sp"
VVP = bench.ROOT / "build" / "rtl" / "lane_word.vvp"
CODE_NAMES = ("amp", "post", "idle", "rtrim", "cal", "cal_bridge", "dcc", "rphase")
SUPPLIES = ("vdda", "vddd", "vdddrv")
PRBS7_PERIOD = 127


def ngspice_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_lane(corner, codes):
    """The lane deck at `codes`; returns the lane's figures and the PRBS7 shift of the compared bits."""
    folder = corner.dir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: build the RTL first (make rtl)")
    shutil.copy(VVP, folder / "lane_word.vvp")
    params = {name: codes[name] for name in CODE_NAMES}
    params["stop"] = f"{(START_BITS + COMPARED_BITS + 2) * UI:.4e}"
    before = ngspice_cpu_seconds()
    deck.run(corner, folder, DECK, params, expect=["lane.txt", "retime.txt"])
    cpu = ngspice_cpu_seconds() - before

    names = ["farp", "farn", "vdddrv", "vss", "ivdda", "ivddd", "ivdddrv", "padp", "padn"]
    time, traces = measure.load_wrdata(folder / "lane.txt", names)
    figures, shift = analyse_lane(corner, time, traces, folder)
    names = ["ep", "en", "op", "on", "cksp", "cksn", "ckp", "ckn", "mainp", "mainn"]
    time, traces = measure.load_wrdata(folder / "retime.txt", names)
    figures.update(analyse_retime(time, traces))
    figures.update(analyse_main(time, traces))
    stop_bits = START_BITS + COMPARED_BITS + 2
    figures.update(lane_cpu_s=cpu, lane_cpu_s_per_bit=cpu / stop_bits)
    return figures, shift


def analyse_retime(time, traces):
    """Stage-1 margins of the retime (edge to edge at the latch pins) and duty at the mux clock pins."""
    t_start, t_stop = START_BITS * UI, (START_BITS + COMPARED_BITS) * UI - RETIME_TAIL
    data = np.concatenate([measure.crossings(time, traces["ep"] - traces["en"]),
                           measure.crossings(time, traces["op"] - traces["on"])])

    # the stage-1 master latch closes when cksp rises above cksn
    samples = measure.crossings(time, traces["cksp"] - traces["cksn"], 0.0, 1)
    margins = measure.sampling_margins(data, samples, t_start, t_stop)
    duty = measure.duty_cycle(time, traces["ckp"] - traces["ckn"], t_start, t_stop)
    return {"retime_setup_ps": margins.setup * 1e12, "retime_hold_ps": margins.hold * 1e12,
            "duty_mux_pins_pct": duty * 100}


def compare_prbs7(time, diff, t_first):
    """COMPARED_BITS of diff from t_first, sliced at their best phase and aligned on PRBS7, and their eye."""
    n_bits = COMPARED_BITS
    phase = measure.best_phase(time, diff, UI, t_first, n_bits)
    received = measure.slice_bits(time, diff, UI, t_first, n_bits, phase)
    reference = prbs.prbs_bits(7, n_bits + 254)
    alignment = measure.align_and_compare(received, reference, max_shift=254)
    sent = reference[alignment.shift:alignment.shift + n_bits]
    return alignment, measure.eye_opening(time, diff, UI, t_first, n_bits, sent)


def analyse_main(time, traces):
    """The main mux output, where the pre-driver takes it, against PRBS7 over the same window."""
    alignment, eye = compare_prbs7(time, traces["mainp"] - traces["mainn"], (START_BITS + 0.5) * UI)
    return {"main_bit_errors": alignment.bit_errors, "main_eye_height_mvppd": eye.height * 1e3,
            "main_eye_width_ui": eye.width}


def analyse_lane(corner, time, traces, folder):
    diff = traces["farp"] - traces["farn"]
    t_first = (START_BITS + 0.5) * UI
    n_bits = COMPARED_BITS
    alignment, eye = compare_prbs7(time, diff, t_first)

    t_stop = t_first + n_bits * UI
    ripple = measure.ripple_pp(time, traces["vdddrv"] - traces["vss"], t_first, t_stop)
    common = measure.ripple_pp(time, (traces["padp"] + traces["padn"]) / 2, t_first, t_stop)
    supplies = {name: (corner.vdd, traces[f"i{name}"]) for name in SUPPLIES}
    energy = measure.energy_per_bit(time, list(supplies.values()), t_first, t_stop, BIT_RATE)
    rails = {f"energy_{name}_pj_per_bit": measure.energy_per_bit(time, [supply], t_first, t_stop, BIT_RATE) * 1e12
             for name, supply in supplies.items()}
    measure.plot_eye(time, diff, UI, t_first + (eye.phase - 0.5) * UI, n_bits, folder / "eye.png",
                     f"far-end eye, {corner.name}, {n_bits} bits")
    figures = {
        "bits_compared": alignment.bits_compared,
        "bit_errors": alignment.bit_errors,
        "eye_height_mvppd": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "ripple_mvpp": ripple * 1e3,
        "pad_common_mode_mvpp": common * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        **rails,
    }
    return figures, alignment.shift


def sent_with_history(shift, history):
    """The compared PRBS7 bits from position `shift`, led by `history` bits that precede them.

    The generator starts from all ones, a state of its own cycle, so bit n is bit n mod 127.
    """
    period = prbs.prbs_bits(7, PRBS7_PERIOD)
    return [period[(shift - history + index) % PRBS7_PERIOD] for index in range(history + COMPARED_BITS)]


def model_eye(trained, shift):
    """The model's far-end eye height of the lane's compared bits, by superposition of its pulses."""
    pulses, post = trained.pulse_run.pulses, trained.codes["post"]
    history = len(model.equalised(pulses, post)) // pulses.samples_per_ui
    return model.predict_eye_height(pulses, post, sent_with_history(shift, history))


def model_error_pct(model_eye, lane_eye):
    """The model's eye height against the transistor lane's, in percent of the lane's."""
    if not lane_eye > 0:
        raise BenchError(f"the lane's eye is closed ({lane_eye * 1e3:.1f} mV), no model error to give")
    return 100 * abs(model_eye - lane_eye) / lane_eye


def main():
    corner = bench.Corner()
    trained = training.train(corner, ramp=False)
    # zcal's DAC copy as mission data starts: the SWAP-low result, with SWAP low
    codes = dict(trained.codes, amp=training.AMP, idle=0, cal_bridge=trained.codes["cal_swap0"])
    figures = training.figures(trained)

    # A code sweep holds the post code with --at post=N, and post still prints the model's own pick.
    # signoff also puts .param post in the corner header, but every deck sets its own post after it.
    held = os.environ.get("SIGNOFF_POST", "").strip()
    if held:
        if not re.fullmatch(r"\d+(\.0*)?", held) or float(held) not in model.POST_CODES:
            raise BenchError(f"SIGNOFF_POST is {held!r}, which is no post code")
        codes["post"] = figures["lane_post"] = int(float(held))
        trained = trained._replace(codes=dict(trained.codes, post=codes["post"]))

    lane_figures, shift = run_lane(corner, codes)
    figures.update(lane_figures)

    # the model against the transistors, on the same bits
    predicted = model_eye(trained, shift)
    figures["model_eye_height_mvppd"] = predicted * 1e3
    figures["model_error_pct"] = model_error_pct(predicted, lane_figures["eye_height_mvppd"] / 1e3)
    figures["cpu_s"] = bench.cpu_seconds()
    bench.emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, model.ModelError, CurvesError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
