import numpy as np
import pytest

from tellen import pda


def staircase(cursors, samples_per_ui=8):
    """Pulse response that holds each cursor value for a whole UI."""
    return np.repeat(np.asarray(cursors, dtype=float), samples_per_ui)


def test_worst_eye_known_cursors():
    eye = pda.worst_eye(staircase([0, 0, 1.0, 0.5, 0.25, 0, 0, 0]), 8)
    assert eye.cursor == pytest.approx(1.0)
    assert eye.isi == pytest.approx(0.75)
    assert eye.height == pytest.approx(0.5)


def test_worst_eye_counts_precursor_and_sign():
    eye = pda.worst_eye(staircase([0, -0.1, 1.0, -0.3, 0, 0, 0, 0]), 8)
    assert eye.height == pytest.approx(2 * (1.0 - 0.4))


def test_tap_weights_and_deemphasis():
    assert pda.tap_weights(0) == (1.0, 0.0)
    assert pda.tap_weights(10) == (0.75, -0.25)
    assert pda.deemphasis_db(10) == pytest.approx(20 * np.log10(2.0))
    assert pda.deemphasis_db(11) == pytest.approx(20 * np.log10(40 / 18))
    with pytest.raises(ValueError):
        pda.tap_weights(12)


def test_post_tap_is_one_ui_late_and_negative():
    pulse = staircase([0, 0, 1.0, 0, 0, 0, 0, 0])
    out = pda.equalised(pulse, 8, 10)
    assert out[16] == pytest.approx(0.75)
    assert out[24] == pytest.approx(-0.25)
    assert out[8] == pytest.approx(0.0)


@pytest.mark.parametrize("tail", [[0.6, 0.3, 0.15], [0.0, 0.0, 0.0]])
def test_pick_post_follows_the_tail(tail):
    # a long decaying tail wants the strongest de-emphasis; a clean pulse wants none
    pulse = staircase([0, 0, 1.0, *tail, 0, 0, 0])
    post, eyes = pda.pick_post(pulse, 8)
    if tail[0] > 0:
        assert post == 11
        assert eyes[11].height == pytest.approx(2 * (0.725 - 0.28))
        assert eyes[0].height == pytest.approx(2 * (1 - 1.05))
    else:
        assert post == 0


def test_worst_eye_rejects_bad_pulse():
    with pytest.raises(ValueError):
        pda.worst_eye([0.0, 1.0, 0.0], 8)
    with pytest.raises(ValueError):
        pda.worst_eye(np.full(64, np.nan), 8)
