"""Peak-distortion analysis of a two-tap transmitter over a pulse response."""

from typing import NamedTuple

import numpy as np

SLICES = 40
POST_CODES = range(12)


class WorstEye(NamedTuple):
    height: float     # worst-case differential eye height, same unit as the pulse
    cursor: float     # main cursor at the sampling point
    isi: float        # sum of the magnitudes of every other cursor
    phase: float      # sampling point within the UI, 0 to 1


def tap_weights(post):
    """Main and post weights of the 40-slice driver with post slices on the post tap."""
    if post not in POST_CODES:
        raise ValueError(f"post code {post} is outside 0 to 11")
    return (SLICES - post) / SLICES, -post / SLICES


def deemphasis_db(post):
    main, post_weight = tap_weights(post)
    return 20 * np.log10(1 / (main + post_weight))


def equalised(pulse, samples_per_ui, post):
    """Pulse response of the two-tap driver: main weight on the pulse, post weight one UI later."""
    main, post_weight = tap_weights(post)
    pulse = np.asarray(pulse, dtype=float)
    delayed = np.concatenate([np.zeros(samples_per_ui), pulse[:-samples_per_ui]])
    return main * pulse + post_weight * delayed


def worst_eye(pulse, samples_per_ui, phases=32):
    """Worst-case eye of NRZ data over a pulse response sampled at samples_per_ui points a UI.

    The cursor is taken near the pulse peak, the eye at the phase with the largest
    worst-case height. The height is 2 (h0 - sum |hk|), for data of +-1.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or samples_per_ui < 2 or len(pulse) < 4 * samples_per_ui:
        raise ValueError("pulse response too short for a worst-case eye")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("pulse response holds a non-finite value")
    peak = int(np.argmax(pulse))
    best = None
    for step in range(phases):
        index = peak - samples_per_ui // 2 + (step * samples_per_ui) // phases
        if index < 0:
            continue
        cursors = pulse[index % samples_per_ui::samples_per_ui]
        main_index = index // samples_per_ui
        cursor = cursors[main_index]
        isi = np.sum(np.abs(cursors)) - abs(cursor)
        eye = WorstEye(2 * (cursor - isi), cursor, isi, (index % samples_per_ui) / samples_per_ui)
        if best is None or eye.height > best.height:
            best = eye
    return best


def pick_post(pulse, samples_per_ui):
    """Post code with the largest worst-case eye, and that eye."""
    eyes = {post: worst_eye(equalised(pulse, samples_per_ui, post), samples_per_ui) for post in POST_CODES}
    post = max(eyes, key=lambda code: eyes[code].height)
    return post, eyes
