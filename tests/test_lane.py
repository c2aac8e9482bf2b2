"""The lane bench's own arithmetic: the compared bits with their history, and the model's error."""

import pytest

from tellen import lane, prbs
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
