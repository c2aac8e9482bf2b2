from pathlib import Path

import numpy as np
import pytest

from tellen.measure import (MeasureError, align_and_compare, best_phase, eye_opening, energy_per_bit,
                            load_wrdata, plot_eye, resample, ripple_pp, slice_bits)
from tellen import measure
from tellen.prbs import prbs_bits

CASES = Path(__file__).parent / "cases"
UI = 250e-12
STEP = 1e-12
LEAD = 3
T0 = 1e-9
T_FIRST = T0 + LEAD * UI
PATTERN = np.array(prbs_bits(7, 127), dtype=np.int8)


# Synthetic NRZ

def nrz_knots(bits, rise, skew=0.0):
    """Knots of a +-1 NRZ with linear edges of `rise` (0 to 100 %), rising edges late by skew and falling early."""
    levels = 2.0 * np.asarray(bits) - 1
    times, values = [T0 - UI], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        centre = T0 + k * UI + (skew if levels[k] > 0 else -skew)
        times += [centre - rise / 2, centre + rise / 2]
        values += [levels[k - 1], levels[k]]
    times.append(T0 + (len(levels) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def lane_wave(amplitude, rise, post=0.0, offset=0.0, skew=0.0):
    """PRBS7 period with LEAD bits before and 3 after, amplitude A (x(t) + post x(t - UI)) + offset."""
    stream = np.concatenate((PATTERN[-LEAD:], PATTERN, PATTERN[:3]))
    knot_t, knot_v = nrz_knots(stream, rise, skew)
    t = T0 + STEP * np.arange(int(round(len(stream) * UI / STEP)) + 1)
    v = amplitude * (np.interp(t, knot_t, knot_v) + post * np.interp(t - UI, knot_t, knot_v)) + offset
    return t, v


def level_wave(levels, rise=0.2 * UI):
    """Bit k held at levels[k] over the UI from T0 + k UI, with linear edges of `rise` between bits."""
    times, values = [], []
    for k, level in enumerate(levels):
        times += [T0 + k * UI + rise / 2, T0 + (k + 1) * UI - rise / 2]
        values += [level, level]
    return np.array(times), np.array(values)


def profile_wave(signs, profile):
    """Bit k is sign[k] times a profile given at phases 0, 1/4, 1/2, 3/4 and 1 UI."""
    phases = np.array([0.0, 0.25, 0.5, 0.75])
    times = (T0 + (np.arange(len(signs))[:, None] + phases[None, :]) * UI).ravel()
    values = (np.asarray(signs, dtype=float)[:, None] * np.asarray(profile[:4])[None, :]).ravel()
    return np.append(times, T0 + len(signs) * UI), np.append(values, 0.0)


def stream_signs():
    stream = np.concatenate((PATTERN[-LEAD:], PATTERN, PATTERN[:3]))
    return 2 * stream - 1


# wrdata reader

def test_wrdata_reads_ngspice_file():
    t, vectors = load_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "v(b)", "i(v1)"])
    assert len(t) == 78 and t[0] == 0 and t[-1] == pytest.approx(600e-12)
    assert np.interp(50e-12, t, vectors["v(a)"]) == pytest.approx(0.5)
    assert np.interp(200e-12, t, vectors["v(a)"]) == pytest.approx(1.0)
    current = -(vectors["v(a)"] - vectors["v(b)"]) / 1e3
    assert np.max(np.abs(vectors["i(v1)"] - current)) < 1e-9


def test_wrdata_accepts_matching_header(tmp_path):
    path = tmp_path / "named.txt"
    lines = (CASES / "wrdata_rc.txt").read_text().splitlines()
    path.write_text("\n".join([" time v(a) time v(b) time i(v1)"] + lines) + "\n")
    t, _ = load_wrdata(path, ["v(a)", "v(b)", "i(v1)"])
    assert len(t) == 78
    with pytest.raises(MeasureError, match="header"):
        load_wrdata(path, ["v(b)", "v(a)", "i(v1)"])


def garble(text, kind):
    lines = text.splitlines()
    if kind == "empty":
        return ""
    if kind == "truncated":
        return "\n".join(lines[:40]) + "\n" + lines[40][:30]
    if kind == "text":
        return "\n".join(lines[:20] + ["Error: simulation interrupted"] + lines[20:])
    if kind == "word":
        return "\n".join(lines[:20] + [lines[20].replace(lines[20].split()[3], "overflow")] + lines[21:])
    if kind == "nan":
        return "\n".join(lines[:20] + [" ".join(lines[20].split()[:5] + ["nan"])] + lines[21:])
    if kind == "scale":
        fields = lines[20].split()
        fields[4] = lines[21].split()[0]
        return "\n".join(lines[:20] + [" ".join(fields)] + lines[21:])
    if kind == "backwards":
        return "\n".join(lines[:20] + [lines[30]] + lines[21:])
    if kind == "columns":
        return "\n".join(" ".join(line.split()[:4]) for line in lines)
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["empty", "truncated", "text", "word", "nan", "scale", "backwards", "columns"])
def test_wrdata_rejects_bad_file(tmp_path, kind):
    path = tmp_path / f"{kind}.txt"
    path.write_text(garble((CASES / "wrdata_rc.txt").read_text(), kind))
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)", "v(b)", "i(v1)"])


def test_wrdata_rejects_missing_file_and_wrong_names(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="columns"):
        load_wrdata(CASES / "wrdata_rc.txt", ["v(a)", "v(b)"])


# Sampling

def test_resample_is_linear():
    grid, values = resample([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], 0.5)
    assert np.allclose(grid, [0, 0.5, 1, 1.5, 2, 2.5, 3])
    assert np.allclose(values, [0, 1, 2, 2.5, 3, 3.5, 4])
    with pytest.raises(MeasureError):
        resample([0.0, 1.0], [0.0, np.nan], 0.5)


def test_slice_bits_reads_pattern_and_follows_t_first():
    t, v = lane_wave(0.2, 0.6 * UI, post=0.25)
    assert np.array_equal(slice_bits(t, v, UI, T_FIRST, 127, 0.5), PATTERN)
    assert np.array_equal(slice_bits(t, v, UI, T_FIRST + UI, 126, 0.5), PATTERN[1:])
    assert np.array_equal(slice_bits(t, -v, UI, T_FIRST, 127, 0.5), 1 - PATTERN)
    with pytest.raises(MeasureError, match="needs"):
        slice_bits(t, v, UI, T_FIRST, 140, 0.5)


def test_best_phase_finds_plateau_centre_and_wraps():
    t, v = lane_wave(0.3, 0.4 * UI, skew=0.1 * UI)
    assert best_phase(t, v, UI, T_FIRST, 127) == 0.5
    assert best_phase(t, v, UI, T_FIRST + 0.25 * UI, 127) == 0.25
    assert best_phase(t, v, UI, T_FIRST + 0.625 * UI, 127) == 0.875


@pytest.mark.parametrize("profile, phase", [([0, 0.15, 0.05, 0.25], 0.75), ([0, 0.25, 0.05, 0.15], 0.25)])
def test_best_phase_picks_larger_opening_in_either_order(profile, phase):
    t, v = profile_wave(stream_signs(), profile)
    assert best_phase(t, v, UI, T_FIRST, 127) == phase
    eye = eye_opening(t, v, UI, T_FIRST, 127, PATTERN)
    assert eye.phase == phase
    assert eye.height == pytest.approx(0.5)
    assert eye.width == pytest.approx(1.0)


# Bit comparison

REFERENCE = np.array(prbs_bits(7, 127 + 140), dtype=np.int8)


def test_align_finds_shift():
    rx = REFERENCE[37:37 + 127]
    assert align_and_compare(rx, REFERENCE, 127) == (127, 0, 37, False)


def test_align_inverted_counts_all_errors_unless_polarity_free():
    rx = 1 - REFERENCE[90:90 + 127]
    assert align_and_compare(rx, REFERENCE, 127) == (127, 127, 90, True)
    assert align_and_compare(rx, REFERENCE, 127, polarity_free=True) == (127, 0, 90, True)


@pytest.mark.parametrize("where", [[3, 40, 41, 88, 126], [0, 1, 2, 3, 4, 5, 6, 7]])
def test_align_counts_injected_errors_exactly(where):
    rx = REFERENCE[12:12 + 127].copy()
    rx[where] ^= 1
    assert align_and_compare(rx, REFERENCE, 127) == (127, len(where), 12, False)
    assert align_and_compare(1 - rx, REFERENCE, 127, polarity_free=True) == (127, len(where), 12, True)


def test_align_random_stream_gives_many_errors_at_every_shift():
    rx = np.random.default_rng(7).integers(0, 2, 127)
    for shift in range(128):
        assert align_and_compare(rx, REFERENCE[shift:], 0).bit_errors >= 40
    assert align_and_compare(rx, REFERENCE, 127).bit_errors >= 40
    assert align_and_compare(rx, REFERENCE, 127, polarity_free=True).bit_errors >= 40


def test_align_rejects_short_or_bad_streams():
    with pytest.raises(MeasureError, match="too few"):
        align_and_compare(REFERENCE[:20], REFERENCE, 127)
    with pytest.raises(MeasureError, match="reference holds"):
        align_and_compare(REFERENCE[:127], REFERENCE[:200], 127)
    with pytest.raises(MeasureError, match="0 and 1"):
        align_and_compare(2 * REFERENCE[:127], REFERENCE, 127)


# Eye

def test_eye_with_post_cursor_isi():
    # lowest one A (1 - c), edges at c tr / 2 and 1 UI
    t, v = lane_wave(0.2, 0.6 * UI, post=0.25)
    eye = eye_opening(t, v, UI, T_FIRST, 127, PATTERN)
    assert eye.height == pytest.approx(0.3, abs=1e-9)
    assert eye.width == pytest.approx(1 - 0.25 * 0.6 / 2, abs=1e-6)
    assert eye.phase == 0.5


def test_eye_width_is_taken_at_zero_volts():
    # an offset o moves the zeros' edges in by tr o / 2A on the left and tr o / 2A (1 - c) on the right
    t, v = lane_wave(0.2, 0.6 * UI, post=0.25, offset=0.02)
    eye = eye_opening(t, v, UI, T_FIRST, 127, PATTERN)
    assert eye.height == pytest.approx(0.3, abs=1e-9)
    assert eye.width == pytest.approx(1 - 0.6 * (0.125 + 0.05 + 0.02 / 0.3), abs=1e-6)


def test_eye_with_duty_cycle_distortion():
    t, v = lane_wave(0.3, 0.4 * UI, skew=0.1 * UI)
    eye = eye_opening(t, v, UI, T_FIRST, 127, PATTERN)
    assert eye.height == pytest.approx(0.6, abs=1e-9)
    assert eye.width == pytest.approx(0.8, abs=1e-6)
    assert eye.phase == 0.5


def test_eye_centred_near_window_edge_is_seen_whole():
    t, v = lane_wave(0.2, 0.6 * UI, post=0.25)
    eye = eye_opening(t, v, UI, T_FIRST - 0.45 * UI, 127, PATTERN)
    assert eye.width == pytest.approx(0.925, abs=1e-6)
    assert eye.phase == pytest.approx(0.95, abs=1 / 256)


@pytest.mark.parametrize("one, zero, height", [(0.1, -0.2, 0.3), (0.2, -0.02, 0.22), (-0.05, 0.02, -0.07)])
@pytest.mark.parametrize("one_first", [True, False])
def test_eye_height_takes_lowest_one_and_highest_zero(one, zero, height, one_first):
    stream = np.concatenate((PATTERN[-LEAD:], PATTERN, PATTERN[:3]))
    levels = np.where(stream == 1, 0.3, -0.3)
    # A closed eye needs isolated weak bits, so that the weak level is worst on its flat top.
    lone = np.zeros(len(stream), dtype=bool)
    lone[1:-1] = (stream[1:-1] != stream[:-2]) & (stream[1:-1] != stream[2:])
    if height > 0:
        lone[:] = True
    ones = [k for k in np.nonzero(lone & (stream == 1))[0] if LEAD <= k < LEAD + 127]
    zeros = [k for k in np.nonzero(lone & (stream == 0))[0] if LEAD <= k < LEAD + 127]
    levels[ones[0] if one_first else ones[-1]] = one
    levels[zeros[-1] if one_first else zeros[0]] = zero
    t, v = level_wave(levels)
    eye = eye_opening(t, v, UI, T_FIRST, 127, PATTERN)
    assert eye.height == pytest.approx(height, abs=1e-9)
    assert eye.phase == 0.5
    if height < 0:
        assert eye.width == 0.0


@pytest.mark.parametrize("lag", [-1, 1])
def test_eye_cut_by_scan_edge_raises(lag):
    stream = np.concatenate((PATTERN[-LEAD:], PATTERN, PATTERN[:3]))
    t, v = lane_wave(0.2, 0.6 * UI, post=0.25)
    with pytest.raises(MeasureError, match="edge of the scan"):
        eye_opening(t, v, UI, T_FIRST, 127, stream[LEAD + lag:LEAD + lag + 127])


def test_eye_rejects_bad_bits_and_short_wave():
    t, v = lane_wave(0.2, 0.6 * UI)
    with pytest.raises(MeasureError):
        eye_opening(t, v, UI, T_FIRST, 127, PATTERN[:100])
    with pytest.raises(MeasureError, match="single level"):
        eye_opening(t, v, UI, T_FIRST, 127, np.ones(127, dtype=int))
    with pytest.raises(MeasureError, match="needs"):
        eye_opening(t, v, UI, T_FIRST + 3 * UI, 127, PATTERN)


def test_plot_eye_writes_png(tmp_path):
    import matplotlib.image

    t, v = lane_wave(0.2, 0.6 * UI, post=0.25)
    path = tmp_path / "eye.png"
    plot_eye(t, v, UI, T_FIRST, 127, path, "synthetic eye")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)
    with pytest.raises(MeasureError):
        plot_eye(t, v, UI, T_FIRST, 130, tmp_path / "late.png", "late")


# Supplies

def test_ripple_in_window_either_order():
    t = np.linspace(0, 30e-9, 3001)
    for first, second in ((1.83, 1.78), (1.78, 1.83)):
        v = np.full_like(t, 1.8)
        v[1200], v[1700], v[100] = first, second, 2.0
        assert ripple_pp(t, v, 10e-9, 20e-9) == pytest.approx(0.05)
    assert ripple_pp(t, t * 1e6, 10.05e-9, 12.55e-9) == pytest.approx(2.5e-3)
    with pytest.raises(MeasureError):
        ripple_pp(t, v, 10e-9, 40e-9)


def test_energy_of_constant_supply():
    t = np.linspace(0, 200e-9, 101)
    current = np.full_like(t, -10e-3)
    assert energy_per_bit(t, [(1.8, current)], 50e-9, 150e-9, 4e9) == pytest.approx(4.5e-12)
    with pytest.raises(MeasureError, match="sign"):
        energy_per_bit(t, [(1.8, -current)], 50e-9, 150e-9, 4e9)


def test_energy_sums_sources_with_sign():
    t = np.sort(np.random.default_rng(3).uniform(0, 100e-9, 20000))
    t = np.concatenate(([0.0], t, [100e-9]))
    phase = 2 * np.pi * 1e9 * t
    supplies = [
        (1.8, np.full_like(t, -10e-3)),
        (1.8 + 0.1 * np.sin(phase), -(10e-3 + 2e-3 * np.sin(phase))),
        (1.0, np.full_like(t, 1e-3)),
    ]
    # 18 mW + (18 + 0.1) mW - 1 mW absorbed, over 4e9 bits a second
    assert energy_per_bit(t, supplies, 0.0, 100e-9, 4e9) == pytest.approx(35.1e-3 / 4e9, rel=1e-3)


def test_energy_window_ends_between_points():
    t = np.linspace(0, 10e-9, 11)
    supplies = [(1.0, -1e6 * t)]
    energy = 1e6 * ((7.5e-9) ** 2 - (2.5e-9) ** 2) / 2
    assert energy_per_bit(t, supplies, 2.5e-9, 7.5e-9, 1e9) == pytest.approx(energy / 5)


# clock and timing

def _square(period, high, edge, count, step=1e-12, offset=0.0):
    """Differential square wave of +-0.2 V with linear edges; high time between 0 V crossings."""
    t = np.arange(0, period * count, step)
    low = period - high
    phase = np.mod(t - offset + low / 2, period) - low / 2
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high) / edge + 0.5, 0, 1)
    return t, 0.4 * (rise - fall) - 0.2


def test_crossings_directions_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0, -1.0])
    assert measure.crossings(t, v, 0.0, 1) == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.0, -1) == pytest.approx([2.75])
    assert measure.crossings(t, v, 2.0, 0) == pytest.approx([1.5, 2.25])
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.0, 2)


@pytest.mark.parametrize("high", [200e-12, 300e-12])
def test_duty_cycle_known(high):
    t, v = _square(500e-12, high, 30e-12, 24)
    assert measure.duty_cycle(t, v, 1e-9, 11e-9) == pytest.approx(high / 500e-12, abs=2e-4)
    # the inverted clock has the complement
    assert measure.duty_cycle(t, -v, 1e-9, 11e-9) == pytest.approx(1 - high / 500e-12, abs=2e-4)


def test_duty_cycle_needs_edges():
    t, v = _square(500e-12, 250e-12, 30e-12, 24)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v, 1e-9, 1.6e-9)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, np.full_like(v, 0.1), 1e-9, 11e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_margins_pick_the_worst_in_both_orders(order):
    data = np.array([0.0, 500.0, 1000.0, 1500.0])[::order]
    samples = np.array([300.0, 640.0, 1400.0])[::order]
    margins = measure.sampling_margins(data, samples, 100.0, 1450.0)
    assert margins.setup == pytest.approx(140.0)   # 640 after the 500 transition
    assert margins.hold == pytest.approx(100.0)    # 1400 before the 1500 transition
    assert margins.samples == 3


def test_sampling_margins_fail_without_data_on_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.sampling_margins([100.0], [50.0], 0.0, 200.0)
    with pytest.raises(measure.MeasureError):
        measure.sampling_margins([100.0, 200.0], [150.0], 300.0, 400.0)
