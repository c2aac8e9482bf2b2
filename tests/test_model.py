import numpy as np
import pytest

from tellen import model

S = 8


def piecewise(values_at_ui, lead_ui=2, length_ui=12):
    """Pulse through the given values at whole UI, straight between them, zero elsewhere."""
    knots = np.zeros(length_ui + 1)
    knots[lead_ui:lead_ui + len(values_at_ui)] = values_at_ui
    grid = np.arange(length_ui * S) / S
    return np.interp(grid, np.arange(length_ui + 1), knots)


def taps(main_values, post_sign=-1.0):
    main = piecewise(main_values)
    return model.Pulses(main, post_sign * main, S)


# peak distortion

def test_worst_eye_of_a_known_pulse():
    eye = model.worst_eye(piecewise([0.1, 1.0, 0.2]), S)
    assert eye.height == pytest.approx(2 * (1.0 - 0.3), abs=1e-9)
    assert eye.cursor == pytest.approx(2.0, abs=1e-9)
    assert eye.isi == pytest.approx(0.6, abs=1e-9)
    assert eye.phase == pytest.approx(3.0)
    # open from 0.389 UI before the peak to 0.4375 UI after it
    assert eye.width == pytest.approx(0.7 / 1.8 + 0.7 / 1.6, abs=1e-6)


@pytest.mark.parametrize("values", [[0.3, 1.0, 0.1], [0.1, 1.0, 0.3]])
def test_worst_eye_sums_unequal_cursors_in_either_order(values):
    eye = model.worst_eye(piecewise(values), S)
    assert eye.height == pytest.approx(1.2, abs=1e-9)


def test_tail_beyond_the_record_counts_from_the_held_one_level():
    pulse = piecewise([0.1, 1.0, 0.2])
    # a held one at 1.5 leaves 0.2 of tail outside the record, which the worst case adds
    assert model.worst_eye(pulse, S, area=1.5).height == pytest.approx(2 * (1.0 - 0.5), abs=1e-9)
    # a tail of the other sign counts the same
    assert model.worst_eye(pulse, S, area=1.1).height == pytest.approx(2 * (1.0 - 0.5), abs=1e-9)


def test_pick_post_cancels_a_post_cursor():
    # per slice: h0 = 40 - Q, h1 = 10 - 1.25 Q, h2 = 5 - 0.375 Q, h3 = -0.125 Q; best at Q = 8, 29 a slice
    pulses = taps([1.0, 0.25, 0.125])
    post, eyes = model.pick_post(pulses)
    assert post == 8
    assert eyes[8].height == pytest.approx(2 * 29.0, abs=1e-9)
    assert eyes[0].height == pytest.approx(2 * 25.0, abs=1e-9)
    assert eyes[7].height < eyes[8].height and eyes[9].height < eyes[8].height


def test_pick_post_with_an_adding_tap_takes_none():
    pulses = taps([1.0, 0.25, 0.125], post_sign=+1.0)
    post, eyes = model.pick_post(pulses)
    assert post == 0
    assert eyes[1].height < eyes[0].height


def test_equalised_puts_the_post_tap_one_ui_late():
    pulse = model.equalised(taps([1.0]), 4)
    peak = int(np.argmax(pulse))
    assert pulse[peak] == pytest.approx(36.0)
    assert pulse[peak + S] == pytest.approx(-4.0)


def test_slice_pulses_divide_by_the_slices_of_each_tap():
    main, post = piecewise([34.0]), piecewise([-6.0])
    pulses = model.slice_pulses(main, post, S, 6, main_level=17.0, post_level=-3.0)
    assert pulses.main.max() == pytest.approx(1.0)
    assert pulses.post.min() == pytest.approx(-1.0)
    assert model.equalised_area(pulses, 6) == pytest.approx(17.0 - 3.0)
    assert model.equalised_area(pulses, 0) == pytest.approx(40 * 0.5)


def test_deemphasis_of_crossed_and_uncrossed_taps():
    crossed = model.Pulses(piecewise([1.0]), -piecewise([1.0]), S, 0.5, -0.5)
    assert model.deemphasis_db(crossed, 11) == pytest.approx(20 * np.log10(40 / 18))
    assert model.deemphasis_db(crossed, 0) == pytest.approx(0.0)
    adding = crossed._replace(post_area=0.5)
    assert model.deemphasis_db(adding, 11) == pytest.approx(-20 * np.log10(40 / 18))
    with pytest.raises(model.ModelError):
        model.deemphasis_db(crossed._replace(main_area=None), 11)


# budgets

@pytest.mark.parametrize("duty", [0.5, -0.5])
def test_timing_budget(duty):
    eye = model.Eye(0.3, 0.4, 0.1, 2.0, 0.8)
    timing = model.timing_budget(eye, duty, 0.002, 1e-9)
    assert timing.duty_ui == pytest.approx(0.02)
    assert timing.ripple_ui == pytest.approx(2e-12 / 250e-12)
    assert timing.random_ui == pytest.approx(2 * 7.0345 * 2e-12 / 250e-12, rel=1e-4)
    assert timing.width_1e12_ui == pytest.approx(0.8 - 0.02 - 0.008 - 0.112552, abs=1e-4)
    assert timing.isi_ui == pytest.approx(0.2)


def test_q_of_1e12():
    assert model.q_of(1e-12) == pytest.approx(7.0345, abs=1e-3)


# superposition

def test_predicted_eye_of_a_two_tap_pulse():
    bits = [0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]
    pulse = piecewise([1.0, 0.25])
    # ones sit at 1 +- 0.25 and zeros at -1 +- 0.25
    assert model.eye_height(pulse, S, bits, settle_bits=3) == pytest.approx(1.5, abs=1e-9)
    # the same through the driver at post 0, judged after the pulse's 12 UI of history
    pulses = model.Pulses(pulse / 40, -pulse / 40, S)
    assert model.predict_eye_height(pulses, 0, bits) == pytest.approx(1.5, abs=1e-9)


# missing and garbled inputs

def test_garbled_pulse_fails():
    pulse = piecewise([0.1, 1.0, 0.2])
    pulse[5] = np.nan
    with pytest.raises(model.ModelError):
        model.worst_eye(pulse, S)
    with pytest.raises(model.ModelError):
        model.worst_eye(pulse[:3 * S], S)
    with pytest.raises(model.ModelError):
        model.worst_eye(-piecewise([1.0]), S)


def test_missing_post_response_fails():
    main = piecewise([34.0])
    with pytest.raises(model.ModelError):
        model.slice_pulses(main, [], S, 6)
    with pytest.raises(model.ModelError):
        model.slice_pulses(main, main, S, 0)
    with pytest.raises(model.ModelError):
        model.slice_pulses(main, main, S, 6, main_level=1.0)
    with pytest.raises(model.ModelError):
        model.slice_pulses(main, main, S, 6, main_level=np.nan, post_level=1.0)


def test_bad_bits_and_budget_inputs_fail():
    pulse = piecewise([1.0, 0.25])
    with pytest.raises(model.ModelError):
        model.eye_height(pulse, S, [0, 2, 1, 0])
    with pytest.raises(model.ModelError):
        model.eye_height(pulse, S, [1] * 30, settle_bits=3)
    with pytest.raises(model.ModelError):
        model.timing_budget(model.Eye(0.3, 0.4, 0.1, 2.0, 0.8), np.nan, 0.002, 1e-9)
    with pytest.raises(model.ModelError):
        model.timing_budget(model.Eye(0.3, 0.4, 0.1, 2.0, 0.8), 0.5, -0.002, 1e-9)
