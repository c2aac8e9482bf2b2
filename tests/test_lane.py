"""The lane bench's own arithmetic: the compared bits with their history, and the model's error."""

import numpy as np
import pytest

from tellen import lane, measure, prbs
from tellen.bench import BenchError


def test_history_leads_the_compared_bits():
    reference = prbs.prbs_bits(7, 400)
    bits = lane.sent_with_history(shift=200, history=12)
    assert len(bits) == 12 + lane.COMPARED_BITS
    assert bits == reference[188:200 + lane.COMPARED_BITS]


def test_history_wraps_before_the_first_bit():
    # shift 3 with 10 bits of history reaches 7 bits before the generator's first bit
    bits = lane.sent_with_history(shift=3, history=10)
    period = prbs.prbs_bits(7, 127)
    assert bits[:7] == period[120:127]
    assert bits[7:] == prbs.prbs_bits(7, 3 + lane.COMPARED_BITS)


def test_model_error_is_relative_to_the_lane():
    assert lane.model_error_pct(0.30, 0.25) == pytest.approx(20.0)
    assert lane.model_error_pct(0.25, 0.30) == pytest.approx(100 * 0.05 / 0.30)


def test_closed_lane_eye_has_no_model_error():
    with pytest.raises(BenchError):
        lane.model_error_pct(0.2, 0.0)
    with pytest.raises(BenchError):
        lane.model_error_pct(0.2, -0.01)


def nrz(bits, level=0.2, samples=32):
    """An ideal NRZ waveform of bits, one UI each, from t = 0."""
    values = np.repeat(np.where(np.asarray(bits) == 1, level, -level), samples)
    return np.arange(len(values)) * lane.UI / samples, values


def main_traces(bits, level=0.2):
    time, diff = nrz(bits, level)
    return time, {"mainp": 0.9 + diff / 2, "mainn": 0.9 - diff / 2}


def test_main_stream_with_a_known_answer():
    bits = prbs.prbs_bits(7, 300)[17:17 + lane.START_BITS + lane.COMPARED_BITS + 4]
    figures = lane.analyse_main(*main_traces(bits))
    assert figures["main_bit_errors"] == 0
    assert figures["main_eye_height_mvppd"] == pytest.approx(400, abs=1)
    assert figures["main_eye_width_ui"] > 0.95


def test_main_stream_counts_a_flipped_bit_and_an_inverted_stream():
    bits = prbs.prbs_bits(7, 300)[17:17 + lane.START_BITS + lane.COMPARED_BITS + 4]
    flipped = list(bits)
    flipped[lane.START_BITS + 40] ^= 1
    assert lane.analyse_main(*main_traces(flipped))["main_bit_errors"] == 1
    inverted = [1 - bit for bit in bits]
    assert lane.analyse_main(*main_traces(inverted))["main_bit_errors"] == lane.COMPARED_BITS


def test_main_stream_too_short_fails():
    bits = prbs.prbs_bits(7, 300)[:lane.START_BITS + 20]
    with pytest.raises(measure.MeasureError, match="waveform holds"):
        lane.analyse_main(*main_traces(bits))
