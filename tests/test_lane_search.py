"""The calibration searches' replay: the successive approximation that checks each deck's own."""

import pytest

from tellen import lane
from tellen.bench import BenchError


def level(sweep, code):
    """What the bridge compares, in fine steps: cal's coarse step is 32 fine steps (bias_dac)."""
    return code if sweep == "rtrim" else 32 * (code >> 6) + (code & 63)


def bridge_values(sweep, code, turn):
    """Echoed (replica, other, reference, pad) of a bridge that asks to rise below `turn`."""
    rises = level(sweep, code) < turn
    if sweep == "rtrim":
        # rises when pad > reference - replica
        return [0.04, 0.35, 0.08, 0.05 if rises else 0.03]
    # cal rises when (replica - other) > (reference - replica)
    return [1.0, 0.5 if rises else 0.9, 1.2, 0.0]


def probes_for(sweep, turn):
    """The probes that a correct deck echoes, found here by brute force over the bits."""
    width = lane.Codes.WIDTHS[sweep]
    fine = width - lane.COARSE[sweep]
    code, probes = 0, []
    for position in range(width - 1, -1, -1):
        trial = code | (1 << position)
        probe = trial | (1 << (fine - 1)) if position >= fine else trial
        values = bridge_values(sweep, probe, turn)
        probes.append((probe, values))
        if level(sweep, probe) < turn:
            code = trial
    return probes


@pytest.mark.parametrize("turn", [1, 5, 37, 63])
def test_rtrim_ends_below_the_turn(turn):
    assert lane.replay("rtrim", probes_for("rtrim", turn)) == turn - 1


@pytest.mark.parametrize("turn, code", [(50, (0 << 6) | 49), (97, (2 << 6) | 32), (100, (2 << 6) | 35),
                                        (129, (3 << 6) | 32)])
def test_cal_coarse_at_mid_fine_then_fine(turn, code):
    probes = probes_for("cal", turn)
    assert probes[0][0] == (2 << 6) | 32
    assert lane.replay("cal", probes) == code
    assert level("cal", code) == turn - 1


def test_decision_sign_matters():
    probes = probes_for("cal", 97)
    flipped = [(probe, [1.0, 0.9 if values[1] == 0.5 else 0.5, 1.2, 0.0]) for probe, values in probes]
    with pytest.raises(BenchError):
        lane.replay("cal", flipped)


def test_probe_out_of_order_fails():
    probes = probes_for("rtrim", 20)
    probes[2], probes[3] = probes[3], probes[2]
    with pytest.raises(BenchError):
        lane.replay("rtrim", probes)
