"""Link model: peak-distortion analysis of the two-tap driver, preset pick, voltage and timing budget."""

import math
from typing import NamedTuple

import numpy as np

UI = 250e-12
SLICES = 40
POST_CODES = range(12)
RJ_RMS = 2e-12                 # random jitter the 1e-12 estimate assumes
ERROR_RATE = 1e-12


class ModelError(ValueError):
    pass


class Pulses(NamedTuple):
    """Far-end differential pulse responses of one slice on each tap, for a data bit of +-1.

    Both are aligned to the start of their own bit on a grid of samples_per_ui points a UI, so
    the post tap's response to data bit k sits one UI after the main tap's. The areas are each
    tap's far-end level for a held one (the sum of its pulse over every UI), which carries the
    tail beyond the recorded window; None leaves the tail out.
    """
    main: np.ndarray
    post: np.ndarray
    samples_per_ui: int
    main_area: float | None = None
    post_area: float | None = None


class Eye(NamedTuple):
    height: float      # worst-case differential eye height, 2 (h0 - sum |hk|)
    cursor: float      # 2 h0 at the best phase
    isi: float         # 2 sum |hk| at the best phase
    phase: float       # best sampling time from the pulse start, in UI
    width: float       # UI over which the worst-case height stays above zero


def q_of(error_rate):
    """Gaussian tail in sigmas for a one-sided error rate (7.03 at 1e-12)."""
    from scipy.stats import norm
    if not 0 < error_rate < 0.5:
        raise ModelError(f"error rate {error_rate} is not between 0 and 0.5")
    return float(norm.isf(error_rate))


def _check_pulse(pulse, samples_per_ui, label="pulse"):
    pulse = np.asarray(pulse, dtype=float)
    if not isinstance(samples_per_ui, (int, np.integer)) or samples_per_ui < 4:
        raise ModelError(f"{label}: need at least 4 samples a UI, got {samples_per_ui}")
    if pulse.ndim != 1 or len(pulse) < 4 * samples_per_ui:
        raise ModelError(f"{label}: need a 1-D response of at least 4 UI")
    if not np.all(np.isfinite(pulse)):
        raise ModelError(f"{label}: non-finite value")
    if not pulse.max() > 0:
        raise ModelError(f"{label}: no positive cursor")
    return pulse


# pulse responses

def slice_pulses(main_response, post_response, samples_per_ui, post, main_level=None, post_level=None):
    """Per-slice pulses from a run at post code `post`: (40 - post) slices on main, post on the post tap.

    main_level and post_level are the far-end levels of a held one on each tap at that code.
    """
    if post not in POST_CODES or post == 0:
        raise ModelError(f"the pulse run needs a post code from 1 to 11, got {post}")
    main = _check_pulse(main_response, samples_per_ui, "main tap")
    other = np.asarray(post_response, dtype=float)
    if other.shape != main.shape or not np.all(np.isfinite(other)):
        raise ModelError("post tap: response missing, garbled or of another length than the main tap's")
    if (main_level is None) != (post_level is None):
        raise ModelError("give the held-one levels of both taps, or of neither")
    if main_level is not None and not (math.isfinite(main_level) and math.isfinite(post_level)):
        raise ModelError("held-one levels must be finite numbers")
    areas = (None, None) if main_level is None else (main_level / (SLICES - post), post_level / post)
    return Pulses(main / (SLICES - post), other / post, samples_per_ui, *areas)


def equalised(pulses, post):
    """Pulse of a data bit at post code `post`: 40 - post slices on main, post slices one UI later."""
    if post not in POST_CODES:
        raise ModelError(f"post code {post} is outside 0 to 11")
    shift = pulses.samples_per_ui
    late = np.concatenate([np.zeros(shift), pulses.post[:-shift]])
    return (SLICES - post) * pulses.main + post * late


def equalised_area(pulses, post):
    """Far-end level of a held one at post code `post`, or None without the taps' areas."""
    if pulses.main_area is None:
        return None
    return (SLICES - post) * pulses.main_area + post * pulses.post_area


def deemphasis_db(pulses, post):
    """Low-frequency de-emphasis at post code `post`: the first bit after a transition (post tap
    against the main tap) over a held bit (both taps together), from the taps' held-one levels."""
    if pulses.main_area is None:
        raise ModelError("de-emphasis needs the taps' held-one levels")
    main = (SLICES - post) * pulses.main_area
    other = post * pulses.post_area
    if not (main + other > 0 and main - other > 0):
        raise ModelError(f"held and transition levels {main + other:.4g} and {main - other:.4g} must be positive")
    return 20 * math.log10((main - other) / (main + other))


# peak distortion

def phase_scan(pulse, samples_per_ui, area=None):
    """Cursor and ISI (both doubled, peak to peak) at every sample from one UI before to one UI after the peak.

    With the held-one level `area`, the tail beyond the record adds at least |area - sum of the
    recorded cursors| to the ISI at every phase.
    """
    pulse = _check_pulse(pulse, samples_per_ui)
    if area is not None and not math.isfinite(area):
        raise ModelError("held-one level is not a finite number")
    peak = int(np.argmax(pulse))
    times = np.arange(peak - samples_per_ui, peak + samples_per_ui + 1)
    times = times[(times >= 0) & (times < len(pulse))]
    cursors = pulse[times]
    isi = []
    for time in times:
        samples = pulse[time % samples_per_ui::samples_per_ui]
        tail = 0.0 if area is None else abs(area - np.sum(samples))
        isi.append(np.sum(np.abs(samples)) - abs(pulse[time]) + tail)
    return times, 2 * cursors, 2 * np.array(isi)


def worst_eye(pulse, samples_per_ui, area=None):
    """Peak-distortion eye: the best phase, its height, and the width over which the height stays open."""
    times, cursors, isi = phase_scan(pulse, samples_per_ui, area)
    heights = cursors - isi
    best = int(np.argmax(heights))
    width = 0.0
    if heights[best] > 0:
        # the open span is bounded by the nearest closed sample on each side of the best phase
        closed_before = np.flatnonzero(heights[:best] <= 0)
        closed_after = np.flatnonzero(heights[best:] <= 0)
        if len(closed_before) == 0 or len(closed_after) == 0:
            raise ModelError("eye stays open over the whole scan: the pulse is too short or too clean")
        first, last = closed_before[-1] + 1, best + closed_after[0] - 1
        opens = first - heights[first] / (heights[first] - heights[first - 1])
        closes = last + heights[last] / (heights[last] - heights[last + 1])
        width = (closes - opens) / samples_per_ui
    return Eye(float(heights[best]), float(cursors[best]), float(isi[best]),
               float(times[best] / samples_per_ui), float(width))


def pick_post(pulses):
    """Post code with the largest worst-case eye height; a tie goes to the lower code."""
    eyes = {post: worst_eye(equalised(pulses, post), pulses.samples_per_ui, equalised_area(pulses, post))
            for post in POST_CODES}
    best = max(eyes[post].height for post in POST_CODES)
    post = min(code for code in POST_CODES if eyes[code].height == best)
    return post, eyes


# budgets

class Timing(NamedTuple):
    isi_ui: float          # 1 - peak-distortion width
    duty_ui: float         # short UI from the duty error left after trim
    ripple_ui: float       # peak-to-peak driver delay change over the rail ripple
    random_ui: float       # 2 Q sigma of the random jitter
    width_ui: float        # deterministic width left
    width_1e12_ui: float   # estimated width at the error rate


def timing_budget(eye, duty_error_pct, ripple_v, delay_per_volt, rj_rms=RJ_RMS, error_rate=ERROR_RATE):
    """Eye width at an estimated error rate: peak-distortion width less duty, ripple and random jitter.

    The half-rate mux makes every other UI short by twice the duty error of the 2 UI clock.
    The rail ripple moves the driver's delay by ripple times its measured delay sensitivity.
    """
    for name, value in (("duty error", duty_error_pct), ("ripple", ripple_v), ("delay sensitivity", delay_per_volt),
                        ("random jitter", rj_rms)):
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number")
    if ripple_v < 0 or rj_rms < 0:
        raise ModelError("ripple and random jitter must not be negative")
    duty_ui = 2 * abs(duty_error_pct) / 100 * 2
    ripple_ui = ripple_v * abs(delay_per_volt) / UI
    random_ui = 2 * q_of(error_rate) * rj_rms / UI
    width = eye.width - duty_ui - ripple_ui
    return Timing(1 - eye.width, duty_ui, ripple_ui, random_ui, width, max(width - random_ui, 0.0))


# superposition

def received(pulse, samples_per_ui, bits):
    """Far-end samples of a bit sequence by superposition, one row a phase and one column a bit.

    Bit k of +-1 starts at k UI; the waveform is taken relative to the static mid level.
    """
    pulse = _check_pulse(pulse, samples_per_ui)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a 1-D sequence of 0 and 1")
    symbols = 2.0 * bits - 1
    length = len(bits) * samples_per_ui + len(pulse)
    wave = np.zeros(length)
    for index, symbol in enumerate(symbols):
        start = index * samples_per_ui
        wave[start:start + len(pulse)] += symbol * pulse
    # a bit's sample is taken at its own pulse's phase, over every phase of one UI around the peak
    peak = int(np.argmax(pulse))
    offsets = np.arange(peak - samples_per_ui // 2, peak + samples_per_ui // 2)
    offsets = offsets[offsets >= 0]
    starts = np.arange(len(bits)) * samples_per_ui
    return offsets, wave[starts[None, :] + offsets[:, None]]


def eye_height(pulse, samples_per_ui, bits, settle_bits=None):
    """Eye height (lowest one less highest zero) of a bit sequence, at its best phase.

    The first settle_bits (default: the pulse's length in UI) have no full history and are not judged.
    """
    settle = len(pulse) // samples_per_ui if settle_bits is None else settle_bits
    _, samples = received(pulse, samples_per_ui, bits)
    bits = np.asarray(bits)[settle:]
    samples = samples[:, settle:]
    if bits.all() or not bits.any():
        raise ModelError("the judged bits hold a single level")
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    return float(opening.max())


def predict_eye_height(pulses, post, bits):
    """Far-end eye height in volts of `bits` sent at post code `post`, by superposition.

    Every bit's history must be in `bits`: give the bits that precede the judged window as well.
    """
    return eye_height(equalised(pulses, post), pulses.samples_per_ui, bits)

