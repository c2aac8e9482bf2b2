import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_checker():
    spec = importlib.util.spec_from_file_location("retime_lane", ROOT / "benches/blocks/retime_lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_pattern_matches_generator():
    checker = load_checker()
    assert (ROOT / "benches/blocks/retime_lane_data.sp").read_text() == checker.pattern_text()


def test_pattern_interleaves_prbs7():
    checker = load_checker()
    bits = checker.serial()
    assert len(bits) == checker.SERIAL_BITS
    # PRBS7 repeats every 127 bits
    assert bits[127:] == bits[:len(bits) - 127]


# Synthetic waveforms in the deck's wrdata layout

STEP = 10e-12
RUN = 46e-9
SWING = 0.4
MAIN_START = 0.9e-9
INPUT_START = 0.2e-9


def nrz(time, bits, period, first, rise):
    """Differential NRZ of bits, bit k from first + k period, with linear edges of rise; bits[0] before first."""
    levels = np.where(np.asarray(bits) == 1, SWING, -SWING)
    knots_time, knots_value = [time[0]], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = first + index * period
            knots_time += [boundary, boundary + rise]
            knots_value += [levels[index - 1], levels[index]]
    return np.interp(time, knots_time, knots_value)


def clock(time, first_rise, rise):
    """A 2 GHz square clock at 50 % duty whose rising edges cross 0 V at first_rise + k 500 ps."""
    cycles = int(RUN / 500e-12) + 2
    return nrz(time, [0] + [1, 0] * cycles, 250e-12, first_rise - 250e-12 - rise / 2, rise)


def waves(checker, main_bits=None, post_delay=None):
    time = np.arange(0, RUN + STEP / 2, STEP)
    bits = np.array(checker.serial())
    main_bits = bits if main_bits is None else main_bits
    post_delay = checker.UI if post_delay is None else post_delay
    result = {
        "main": nrz(time, main_bits, checker.UI, MAIN_START, 30e-12),
        "post": nrz(time, bits, checker.UI, MAIN_START + post_delay, 30e-12),
        "even": nrz(time, bits[0::2], checker.PAIR, INPUT_START, 40e-12),
        "odd": nrz(time, bits[1::2], checker.PAIR, INPUT_START, 40e-12),
        # stage 1 samples in the middle of the input bits
        "select": clock(time, INPUT_START + 270e-12, 40e-12),
        "pins": clock(time, 0.1e-9, 40e-12),
        "iref": np.full_like(time, 800e-6),
    }
    for index, name in enumerate(checker.LATCHES):
        stream = bits[0::2] if name.startswith("even") else bits[1::2]
        result[name] = nrz(time, stream, checker.PAIR, 0.6e-9 + index * 50e-12, 40e-12)
    return time, result


def write_waves(path, checker, time, vectors):
    header = " ".join("time %s" % name for name in checker.COLUMNS)
    columns = [column for name in checker.COLUMNS for column in (time, vectors[name])]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=header, comments="")
    return path


def run_check(path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/blocks/retime_lane.py"), "check", str(path)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


@pytest.fixture(scope="module")
def checker():
    return load_checker()


def test_ideal_waves_give_the_known_figures(checker, tmp_path):
    done, figures = run_check(write_waves(tmp_path / "waves.txt", checker, *waves(checker)))
    assert done.returncode == 0, done.stdout
    assert figures["main_bits"] == 167
    assert figures["main_bit_errors"] == 0
    assert figures["post_delay_errors"] == 0
    for name in ["main", "post"] + checker.LATCHES:
        assert figures["%s_eye_mv" % name] == pytest.approx(800, abs=3)
        assert figures["%s_eye_width_ui" % name] > 0.95
    for name in checker.LATCHES:
        assert figures["%s_errors" % name] == 0
    assert figures["main_level_mv"] == pytest.approx(400, abs=2)
    assert figures["main_smallest_bit_mv"] == pytest.approx(400, abs=2)

    # 30 ps edges take 18 ps from -60 % to +60 % and 40 ps edges 24 ps, plus up to 1 ps a side,
    # because the count stops at the first 1 ps grid point past each level
    assert 18 <= figures["main_edge_ps"] <= 20
    assert 24 <= figures["clock_edge_ps"] <= 26
    assert figures["main_short_edges"] == 0
    assert figures["stage1_setup_ps"] == pytest.approx(250, abs=2)
    assert figures["stage1_hold_ps"] == pytest.approx(250, abs=2)
    assert figures["clock_duty_pct"] == pytest.approx(50, abs=0.1)
    assert figures["iref_retime_ua"] == pytest.approx(800, abs=0.01)


def test_flipped_main_bit_is_one_error(checker, tmp_path):
    bits = np.array(checker.serial())
    bits[80] ^= 1
    done, figures = run_check(write_waves(tmp_path / "waves.txt", checker, *waves(checker, main_bits=bits)))
    assert figures["main_bit_errors"] == 1
    assert figures["post_delay_errors"] == 0


def test_post_without_its_delay_has_errors(checker, tmp_path):
    done, figures = run_check(write_waves(tmp_path / "waves.txt", checker, *waves(checker, post_delay=0)))
    assert figures["post_delay_errors"] > 0

    # eye_opening folds from -0.5 to 1.5 UI, so it meets POST's eye one UI early at the edge of its scan
    assert done.returncode != 0
    assert "POST: eye stays open to the edge of the scan" in done.stdout


def test_garbled_or_truncated_waves_fail(checker, tmp_path):
    path = write_waves(tmp_path / "waves.txt", checker, *waves(checker))
    lines = path.read_text().splitlines(keepends=True)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines[:500]) + lines[500].replace("e", "x", 3) + "".join(lines[501:]))
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("".join(lines[:2000]) + lines[2000][:40])
    short = tmp_path / "short.txt"
    short.write_text("".join(lines[:300]))
    for broken in (garbled, truncated, short, tmp_path / "absent.txt"):
        done, _ = run_check(broken)
        assert done.returncode != 0, broken.name
        assert "retime_lane: error" in done.stdout
