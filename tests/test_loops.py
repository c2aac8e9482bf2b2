"""Loop answers from transfer curves: known answers, and missing or garbled curves."""

import copy
import json

import pytest

from tellen.loops import CurvesError, Loops, load

# coarse values 0 to 3 sampled at fine 0, 32 and 63
CODES = [64 * coarse + fine for coarse in range(4) for fine in (0, 32, 63)]


def current(code):
    # the DAC: linear in fine within each coarse value, with coarse steps below the fine range
    coarse, fine = divmod(code, 64)
    return 1.0 + 0.5 * coarse + fine / 63


def resistance(code, scale=1.0):
    # a follower: resistance as one over the root of its current
    return 50.0 * scale / current(code) ** 0.5


def bridge(temp_shift):
    # linear in fine within each coarse value; coarse 1 crosses zero at fine 40 at 25 C
    row = []
    for code in CODES:
        coarse, fine = divmod(code, 64)
        row.append(100.0 * (1 - coarse) + 0.5 * (40 - fine) + temp_shift)
    return row


def curves():
    swap0 = {-20: bridge(-4.0), 25: bridge(0.0)}
    return {
        "corner": "tt",
        "temp_c": 25,
        "temps_c": [-20, 25],
        "rtrim_codes": [0, 32, 63],
        "rtrim_bridge_mv": [8.0, -8.0, -23.5],
        "cal_codes": list(CODES),
        "cal_bridge_mv": [[swap0[temp], [-value for value in swap0[temp]]] for temp in (-20, 25)],
        "rout_ohm": [[resistance(code, 0.97) for code in CODES], [resistance(code) for code in CODES]],
        "dcc_codes": [-32, 0, 31],
        "duty_pct": [42.0, 50.0, 57.75],
        "early": 1,
    }


# known answers

def test_bridge_interpolates_in_fine_within_one_coarse():
    loops = Loops(curves())
    assert loops.bridge_mv(64 + 40, 0, 25) == pytest.approx(0.0)
    assert loops.bridge_mv(64 + 16, 0, 25) == pytest.approx(12.0)
    assert loops.bridge_mv(64 + 48, 0, 25) == pytest.approx(-4.0)
    # code 64 is coarse 1 fine 0, not a blend with coarse 0 fine 63
    assert loops.bridge_mv(64, 0, 25) == pytest.approx(20.0)
    assert loops.bridge_mv(63, 0, 25) == pytest.approx(88.5)


def test_zcmp_crossing_swap_and_offset():
    loops = Loops(curves())
    assert [loops.zcmp(code, 0, 25) for code in (64 + 39, 64 + 40, 64 + 41)] == [1, 0, 0]
    assert [loops.zcmp(code, 1, 25) for code in (64 + 39, 64 + 40, 64 + 41)] == [0, 0, 1]
    shifted = Loops(dict(curves(), zcmp_offset_mv=1.2))
    # +1.2 mV moves the SWAP 0 crossing up by 2.4 fine codes and the SWAP 1 crossing down
    assert [shifted.zcmp(code, 0, 25) for code in (64 + 42, 64 + 43)] == [1, 0]
    assert [shifted.zcmp(code, 1, 25) for code in (64 + 37, 64 + 38)] == [0, 1]


def test_temperature_interpolation():
    loops = Loops(curves())
    assert loops.bridge_mv(64 + 40, 0, -20) == pytest.approx(-4.0)
    assert loops.bridge_mv(64 + 40, 0, 2.5) == pytest.approx(-2.0)
    # output resistance goes as one over the root of the current, which is linear in fine
    for code in (64, 64 + 8, 96, 96 + 8, 127):
        assert loops.rout(code, 25) == pytest.approx(resistance(code))
        assert loops.rout(code, -20) == pytest.approx(resistance(code, 0.97))


def test_trim_crossing():
    loops = Loops(curves())
    assert loops.trim_bridge_mv(16) == pytest.approx(0.0)
    assert [loops.zcmp_trim(code) for code in (15, 16, 17)] == [1, 0, 0]
    assert loops.trim_bridge_mv(63) == pytest.approx(-23.5)


def test_duty_and_detector_sense():
    loops = Loops(curves())
    assert loops.duty(0) == pytest.approx(50.0)
    assert loops.duty(4) == pytest.approx(51.0)
    assert loops.duty(-16) == pytest.approx(46.0)
    assert [loops.duty_hi(dcc, 0) for dcc in (-1, 0, 1)] == [0, 0, 1]
    assert [loops.duty_hi(dcc, 1) for dcc in (-1, 0, 1)] == [1, 0, 0]
    # the detector offset adds in both chop states, so chopping cancels it
    offset = Loops(dict(curves(), duty_offset_pct=0.6))
    assert [offset.duty_hi(dcc, 0) for dcc in (-3, -2)] == [0, 1]
    assert [offset.duty_hi(dcc, 1) for dcc in (2, 3)] == [1, 0]


def test_duty_extrapolates_and_defaults():
    loops = Loops({"dcc_codes": [0, 8], "duty_pct": [49.0, 51.0]})
    assert loops.duty(-32) == pytest.approx(41.0)
    assert loops.input_duty() == 50.0
    assert loops.duty_hi(5, 0) == 1


def test_early():
    assert Loops(curves()).early() == 1
    assert Loops(dict(curves(), early=0)).early() == 0


def test_load(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(curves()))
    assert load(path).zcmp(64 + 39, 0, 25) == 1


# missing or garbled curves

@pytest.mark.parametrize("key, question", [
    ("cal_bridge_mv", lambda loops: loops.zcmp(100, 0, 25)),
    ("cal_codes", lambda loops: loops.zcmp(100, 0, 25)),
    ("temps_c", lambda loops: loops.rout(100, 25)),
    ("temp_c", lambda loops: loops.rout(100, 25)),
    ("rout_ohm", lambda loops: loops.rout(100, 25)),
    ("rtrim_bridge_mv", lambda loops: loops.zcmp_trim(10)),
    ("dcc_codes", lambda loops: loops.duty_hi(0, 0)),
    ("duty_pct", lambda loops: loops.duty_hi(0, 0)),
    ("early", lambda loops: loops.early()),
])
def test_missing_key_fails(key, question):
    broken = curves()
    del broken[key]
    with pytest.raises(CurvesError, match=key):
        question(Loops(broken))


def garble(path, value):
    broken = curves()
    target = broken
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    return broken


@pytest.mark.parametrize("path, value, question", [
    (["cal_bridge_mv", 1, 0, 3], "x", lambda loops: loops.zcmp(100, 0, 25)),
    (["cal_bridge_mv", 1, 0, 3], float("nan"), lambda loops: loops.zcmp(100, 0, 25)),
    (["cal_bridge_mv", 1], [[1.0] * len(CODES)], lambda loops: loops.zcmp(100, 0, 25)),
    (["rout_ohm", 0], [50.0] * (len(CODES) - 1), lambda loops: loops.rout(100, 25)),
    (["cal_codes", 2], 62, lambda loops: loops.zcmp(100, 0, 25)),
    (["cal_codes", 1], 70, lambda loops: loops.zcmp(100, 0, 25)),
    (["temps_c"], [25, -20], lambda loops: loops.rout(100, 25)),
    (["temps_c"], [-20, 30], lambda loops: loops.rout(100, 25)),
    (["rtrim_codes"], [0, 32, 62], lambda loops: loops.zcmp_trim(10)),
    (["duty_pct"], [42.0, 50.0], lambda loops: loops.duty_hi(0, 0)),
    (["dcc_codes"], [0, -32, 31], lambda loops: loops.duty_hi(0, 0)),
    (["early"], 2, lambda loops: loops.early()),
    (["early"], True, lambda loops: loops.early()),
    (["zcmp_offset_mv"], "0.4", lambda loops: loops.zcmp(100, 0, 25)),
])
def test_garbled_curves_fail(path, value, question):
    with pytest.raises(CurvesError):
        question(Loops(garble(path, value)))


@pytest.mark.parametrize("question", [
    lambda loops: loops.zcmp(256, 0, 25),
    lambda loops: loops.zcmp(-1, 0, 25),
    lambda loops: loops.zcmp(100.5, 0, 25),
    lambda loops: loops.zcmp(100, 2, 25),
    lambda loops: loops.zcmp(100, 0, 60),
    lambda loops: loops.zcmp_trim(64),
    lambda loops: loops.duty_hi(32, 0),
    lambda loops: loops.duty_hi(0, 3),
])
def test_questions_out_of_range_fail(question):
    with pytest.raises(CurvesError):
        question(Loops(curves()))


def test_single_temperature_answers_only_there():
    single = copy.deepcopy(curves())
    single.update(temps_c=[25], cal_bridge_mv=single["cal_bridge_mv"][1:], rout_ohm=single["rout_ohm"][1:])
    loops = Loops(single)
    assert loops.zcmp(64 + 39, 0, 25) == 1
    with pytest.raises(CurvesError):
        loops.zcmp(64 + 39, 0, 105)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(CurvesError):
        load(tmp_path / "absent.json")
    path = tmp_path / "broken.json"
    path.write_text("{\"corner\": ")
    with pytest.raises(CurvesError):
        load(path)
    with pytest.raises(CurvesError):
        Loops([1, 2, 3])
