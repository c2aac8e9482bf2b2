# Lane measurements on ngspice waveforms: bits, eye, rail ripple and energy
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

EYE_STEPS = 256
PHASE_STEPS = 64


class MeasureError(ValueError):
    pass


class Alignment(NamedTuple):
    bits_compared: int
    bit_errors: int
    shift: int
    inverted: bool


class Eye(NamedTuple):
    height: float
    width: float
    phase: float


# Reading ngspice output

def load_wrdata(path, names):
    """Read a file written by ngspice's wrdata with the vectors `names` in that order.

    Every vector is written as a (time, value) column pair. A header line from
    wr_vecnames is accepted when it names the same vectors.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not rows and fields[0].lower() == "time":
            expected = [word for name in names for word in ("time", name.lower())]
            if [field.lower() for field in fields] != expected:
                raise MeasureError(f"{path}:{number}: header {fields} does not match {names}")
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns} for {names}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric text: {line.strip()[:80]}") from None

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")

    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {names[index]} differs from the first")
    _check_trace(time, data[:, 1], str(path))
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def _check_trace(t, v, label="trace"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{label}: time and value must be 1-D of equal length")
    if len(t) < 2:
        raise MeasureError(f"{label}: fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{label}: NaN or infinite value")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError(f"{label}: time goes backwards at point {int(np.argmax(steps < 0)) + 1}")
    if t[-1] <= t[0]:
        raise MeasureError(f"{label}: zero time span")
    return t, v


def _covered(t, start, stop, label):
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{label}: needs {start:.4g} to {stop:.4g} s, waveform holds {t[0]:.4g} to {t[-1]:.4g} s")


def resample(t, v, dt):
    """Linear resampling on t[0] + k dt up to the last point."""
    t, v = _check_trace(t, v)
    if not dt > 0:
        raise MeasureError(f"resample step must be positive, got {dt}")
    count = int(math.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1
    grid = t[0] + dt * np.arange(count)
    return grid, np.interp(grid, t, v)


# Bits

def _sample(t, v, ui, t_first, n_bits, phases):
    """Samples at t_first + (k + phase) ui, one row a phase and one column a bit."""
    t, v = _check_trace(t, v)
    if not ui > 0 or n_bits < 1:
        raise MeasureError(f"bad unit interval {ui} or bit count {n_bits}")
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    times = t_first + (np.arange(n_bits)[None, :] + phases[:, None]) * ui
    _covered(t, times.min(), times.max(), "sampling")
    return np.interp(times, t, v)


def slice_bits(t, v, ui, t_first, n_bits, phase):
    """Decisions at 0 V for bit k at t_first + (k + phase) ui (0 V itself reads as 0)."""
    return (_sample(t, v, ui, t_first, n_bits, phase)[0] > 0).astype(np.int8)


def _plateau_centre(values, circular):
    """Index of the largest value, taken at the middle of the longest flat top."""
    values = np.asarray(values, dtype=float)
    peak = values.max()
    top = values >= peak - 1e-12 - 1e-9 * abs(peak)
    count = len(values)

    # rotate a circular scan so that no flat top wraps around the end
    rotation = int(np.argmin(top)) if circular and not top.all() else 0
    top = np.roll(top, -rotation)

    best_start, best_length, start = 0, 0, None
    for index in range(count + 1):
        if index < count and top[index]:
            if start is None:
                start = index
        elif start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return (best_start + (best_length - 1) // 2 + rotation) % count


def best_phase(t, v, ui, t_first, n_bits):
    """Sampling phase in [0, 1) UI, in 1/64 UI steps, with the widest blind opening.

    The opening is the lowest sample above 0 V minus the highest sample at or below 0 V.
    """
    phases = np.arange(PHASE_STEPS) / PHASE_STEPS
    samples = _sample(t, v, ui, t_first, n_bits, phases)
    ones = np.where(samples > 0, samples, np.inf).min(axis=1)
    zeros = np.where(samples <= 0, samples, -np.inf).max(axis=1)
    opening = ones - zeros
    if not np.any(np.isfinite(opening)):
        raise MeasureError("no phase sees both levels, no eye to find")
    opening = np.where(np.isfinite(opening), opening, -np.inf)
    return float(phases[_plateau_centre(opening, circular=True)])


def align_and_compare(rx_bits, ref_bits, max_shift, polarity_free=False):
    """Compare rx_bits[k] with ref_bits[k + shift] for the shift in 0..max_shift with fewest errors.

    The shift is chosen over every received bit, not over a leading block, so an
    error early in the stream cannot pick a wrong shift. A wrong shift of a PRBS
    disagrees in about half the bits, so the minimum cannot hide real errors. An
    inverted stream counts as all errors unless polarity_free is set.
    """
    rx = np.asarray(rx_bits)
    ref = np.asarray(ref_bits)
    for label, bits in (("received", rx), ("reference", ref)):
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise MeasureError(f"{label} bits must be a 1-D array of 0 and 1")
    if max_shift < 0:
        raise MeasureError(f"max_shift must not be negative, got {max_shift}")
    count = len(rx)
    if len(ref) < count + max_shift:
        raise MeasureError(f"reference holds {len(ref)} bits, needs {count} + {max_shift}")

    # A random stream must not lock with zero errors by chance (below 1e-6 over every candidate).
    candidates = (max_shift + 1) * (2 if polarity_free else 1)
    if count < math.log2(candidates) + 20:
        raise MeasureError(f"{count} bits are too few to align over {candidates} candidates")

    rx = rx.astype(np.int8)
    windows = np.lib.stride_tricks.sliding_window_view(ref.astype(np.int8), count)[: max_shift + 1]
    errors = np.count_nonzero(windows != rx[None, :], axis=1)
    inverted_errors = count - errors

    shift = int(np.argmin(errors))
    inverted_shift = int(np.argmin(inverted_errors))
    if inverted_errors[inverted_shift] < errors[shift]:
        bit_errors = int(inverted_errors[inverted_shift]) if polarity_free else count
        return Alignment(count, bit_errors, inverted_shift, True)
    return Alignment(count, int(errors[shift]), shift, False)


# Eye

def eye_opening(t, v, ui, t_first, n_bits, bits):
    """Eye of bits[k] sent in the UI starting at t_first + k ui.

    The eye is folded on a 1/256 UI grid of phases from -0.5 to 1.5 UI, so an eye
    centred anywhere in the first UI is seen whole. The waveform must cover
    t_first - ui/2 to t_first + (n_bits + 1/2) ui. Height is the lowest one minus
    the highest zero at the best phase and can be negative. Width is the part of
    the UI around that phase where every one is above 0 V and every zero below.
    """
    bits = np.asarray(bits)
    if bits.shape != (n_bits,) or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"need {n_bits} known bits of 0 and 1")
    if bits.all() or not bits.any():
        raise MeasureError("known bits hold a single level, no eye to measure")

    phases = -0.5 + np.arange(2 * EYE_STEPS + 1) / EYE_STEPS
    samples = _sample(t, v, ui, t_first, n_bits, phases)
    lowest_one = samples[:, bits == 1].min(axis=1)
    highest_zero = samples[:, bits == 0].max(axis=1)
    opening = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)

    best = _plateau_centre(opening, circular=False)
    height = float(opening[best])
    if margin[best] <= 0:
        return Eye(height, 0.0, float(phases[best]))

    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(margin) - 1:
        raise MeasureError("eye stays open to the edge of the scan, check t_first and the bits")

    # zero crossings of the margin, interpolated between grid points
    left_edge = left - margin[left] / (margin[left] - margin[left - 1])
    right_edge = right + margin[right] / (margin[right] - margin[right + 1])
    width = (right_edge - left_edge) / EYE_STEPS
    return Eye(height, float(width), float(phases[best]))


def plot_eye(t, v, ui, t_first, n_bits, path, title):
    """Folded eye over two UI, bit k drawn from t_first + k ui, as a 600 x 400 PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, v = _check_trace(t, v)
    if n_bits < 2:
        raise MeasureError("need at least 2 bits to draw a two-UI eye")
    _covered(t, t_first, t_first + (n_bits + 1) * ui, "eye plot")
    step = ui / 64
    offsets = np.arange(129) * step
    traces = np.interp(t_first + np.arange(n_bits)[:, None] * ui + offsets[None, :], t, v)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(offsets / ui, traces.T * 1e3, color="tab:blue", linewidth=0.6, alpha=0.4)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Supplies

def _window(t, v, t_start, t_stop, label):
    t, v = _check_trace(t, v, label)
    if not t_stop > t_start:
        raise MeasureError(f"{label}: window {t_start} to {t_stop} is empty")
    _covered(t, t_start, t_stop, label)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, v)


def ripple_pp(t, v, t_start, t_stop):
    """Peak-to-peak of v from t_start to t_stop, in volts."""
    _, values = _window(t, v, t_start, t_stop, "ripple")
    return float(values.max() - values.min())


def energy_per_bit(t, supplies, t_start, t_stop, bit_rate):
    """Net energy delivered by ideal sources over the window, in joules a bit.

    Currents are as ngspice gives them, positive into the source's plus terminal,
    so a source delivers -V I. A net delivered energy at or below zero raises,
    because it means a current was passed with the wrong sign.
    """
    t = np.asarray(t, dtype=float)
    if not supplies:
        raise MeasureError("no supplies given")
    if not bit_rate > 0:
        raise MeasureError(f"bit rate must be positive, got {bit_rate}")

    energy = 0.0
    for index, (voltage, current) in enumerate(supplies):
        current = np.asarray(current, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        if voltage.ndim and voltage.shape != current.shape:
            raise MeasureError(f"supply {index}: voltage and current differ in length")
        power = -voltage * current
        times, values = _window(t, power, t_start, t_stop, f"supply {index}")
        energy += float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))

    if energy <= 0:
        raise MeasureError(f"sources deliver {energy:.4g} J in the window, check the current sign")
    return energy / ((t_stop - t_start) * bit_rate)


# Clock and timing

def crossings(t, v, level=0.0, direction=0):
    """Interpolated times where v crosses level: rising (+1), falling (-1) or both (0)."""
    t, v = _check_trace(t, v)
    if direction not in (-1, 0, 1):
        raise MeasureError(f"direction must be -1, 0 or 1, got {direction}")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def duty_cycle(t, v, t_start, t_stop):
    """High share of v (above 0 V) over the whole periods between t_start and t_stop."""
    t, v = _check_trace(t, v)
    _covered(t, t_start, t_stop, "duty window")
    rising = crossings(t, v, 0.0, 1)
    falling = crossings(t, v, 0.0, -1)
    rising = rising[(rising >= t_start) & (rising <= t_stop)]
    if len(rising) < 3:
        raise MeasureError(f"duty window holds {len(rising)} rising edges, need at least 3")
    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rising edges at {begin:.4g} and {end:.4g} s")
        high += fall[0] - begin
    return high / (rising[-1] - rising[0])


class Margins(NamedTuple):
    setup: float      # least time from a data transition to the next sampling edge
    hold: float       # least time from a sampling edge to the next data transition
    samples: int


def sampling_margins(data_edges, sample_edges, t_start, t_stop):
    """Setup and hold margins of the sampling edges between t_start and t_stop.

    Every sampling edge in the window must have a data transition before and after it,
    since otherwise its margin is unknown.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    sample_edges = np.asarray(sample_edges, dtype=float)
    sample_edges = sample_edges[(sample_edges >= t_start) & (sample_edges <= t_stop)]
    if len(sample_edges) == 0:
        raise MeasureError("no sampling edge in the margin window")
    setup = hold = math.inf
    for edge in sample_edges:
        before = data_edges[data_edges <= edge]
        after = data_edges[data_edges > edge]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError(f"sampling edge at {edge:.4g} s has no data transition on one side")
        setup = min(setup, edge - before[-1])
        hold = min(hold, after[0] - edge)
    return Margins(setup, hold, len(sample_edges))
