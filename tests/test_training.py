import copy
import json
import math

import pytest

from tellen import training
from tellen.bench import BenchError
from tellen.loops import Loops


def curves(temps=(25.0,)):
    codes = training.CAL_CODES
    bridge = [10.0 - 0.1 * index for index in range(len(codes))]
    return {
        "corner": "tt",
        "temp_c": 25.0,
        "temps_c": list(temps),
        "rtrim_codes": list(range(64)),
        "rtrim_bridge_mv": [15.0 - 0.5 * code for code in range(64)],
        "cal_codes": list(codes),
        "cal_bridge_mv": [[bridge, [-value for value in bridge]] for _ in temps],
        "rout_ohm": [[60.0 - 0.05 * code for code in codes] for _ in temps],
        "dcc_codes": [-16, 16],
        "duty_pct": [46.0, 54.0],
        "input_duty_pct": 50.0,
        "duty_offset_pct": 0.0,
        "zcmp_offset_mv": 0.0,
        "early": 1,
    }


def test_written_curves_read_back_through_the_logic_loops(tmp_path):
    path = tmp_path / "tt.json"
    training.write_curves(path, curves(training.RAMP_TEMPS))
    loops = Loops(json.loads(path.read_text()))
    assert loops.trim_bridge_mv(30) == pytest.approx(0.0)
    assert loops.zcmp_trim(29) == 1 and loops.zcmp_trim(31) == 0
    assert loops.bridge_mv(0, 0, 25.0) == pytest.approx(10.0)
    assert loops.bridge_mv(0, 1, 25.0) == pytest.approx(-10.0)
    assert loops.duty(0) == pytest.approx(50.0)
    assert loops.early() == 1


def test_cal_codes_hold_both_ends_of_every_coarse_value():
    for coarse in range(4):
        assert 64 * coarse in training.CAL_CODES and 64 * coarse + 63 in training.CAL_CODES
    assert training.CAL_CODES == sorted(training.CAL_CODES)


@pytest.mark.parametrize("key", training.CURVE_KEYS)
def test_a_missing_key_fails(key, tmp_path):
    broken = curves()
    del broken[key]
    with pytest.raises(BenchError):
        training.write_curves(tmp_path / "tt.json", broken)
    assert not (tmp_path / "tt.json").exists()


@pytest.mark.parametrize("change", [
    lambda c: c["rtrim_bridge_mv"].pop(),
    lambda c: c["cal_bridge_mv"][0].pop(),
    lambda c: c["cal_bridge_mv"][0][1].__setitem__(3, math.nan),
    lambda c: c["rout_ohm"][0].__setitem__(0, "50"),
    lambda c: c["cal_codes"].remove(63),
    lambda c: c["rtrim_codes"].reverse(),
    lambda c: c.__setitem__("temps_c", [-20.0, 25.0]),
    lambda c: c.__setitem__("duty_pct", [54.0, 46.0]),
    lambda c: c.__setitem__("early", True),
    lambda c: c.__setitem__("corner", "typical"),
])
def test_a_garbled_table_fails(change, tmp_path):
    broken = copy.deepcopy(curves())
    change(broken)
    with pytest.raises(BenchError):
        training.write_curves(tmp_path / "tt.json", broken)


def test_three_temperatures_need_three_tables():
    broken = curves(training.RAMP_TEMPS)
    broken["rout_ohm"].pop()
    with pytest.raises(BenchError):
        training.check_curves(broken)


def test_bridge_sign_in_both_swap_states():
    # replica difference 10 mV against a 9 mV reference drop: replica resistance high, code must rise
    assert training.bridge_input_mv(0, 0.110, 0.100, 0.119, 0.0) == pytest.approx(1.0)
    # the same bridge with the replicas exchanged reads inverted
    assert training.bridge_input_mv(1, 0.100, 0.110, 0.0, 0.119) == pytest.approx(-1.0)
    # and a low replica resistance the other way round in both states
    assert training.bridge_input_mv(0, 0.110, 0.100, 0.121, 0.0) == pytest.approx(-1.0)
    assert training.bridge_input_mv(1, 0.100, 0.110, 0.0, 0.121) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        training.bridge_input_mv(2, 0.1, 0.1, 0.1, 0.1)


def test_trim_sign():
    # RCAL drop above the reference drop: the reference is too small, rtrim must rise
    assert training.trim_input_mv(0.0820, 0.1790, 0.0975) == pytest.approx(0.5)
    assert training.trim_input_mv(0.0810, 0.1790, 0.0975) == pytest.approx(-0.5)


def test_echoed_rows_must_be_whole():
    log = "bridge 25 0 64 0.1 0.2 0.3 0.4\nnoise\n"
    assert training._echoed(log, "bridge", 7) == [[25.0, 0.0, 64.0, 0.1, 0.2, 0.3, 0.4]]
    with pytest.raises(BenchError):
        training._echoed("bridge 25 0 64 0.1 0.2 0.3\n", "bridge", 7)
    with pytest.raises(BenchError):
        training._echoed("bridge 25 0 64 0.1 0.2 nan 0.4\n", "bridge", 7)
    with pytest.raises(BenchError):
        training._echoed("bridge 25 0 64 0.1 0.2 x 0.4\n", "bridge", 7)


def test_streams_send_the_post_tap_one_ui_late():
    main, post = training.streams()
    assert main[training.MAIN_AT] == 1 and sum(main[:training.STRETCH_AT]) == 1
    assert post[training.POST_AT] == 1 and sum(post[:training.STRETCH_AT]) == 1
    stretch = training.stretch_bits()
    assert main[training.STRETCH_AT:training.STRETCH_AT + len(stretch)] == stretch
    assert post[training.STRETCH_AT + 1:training.STRETCH_AT + 1 + len(stretch)] == stretch
    assert 0 < sum(stretch) < len(stretch)


class FakeCorner:
    name = "ss_hot"
    temp = 105.0
    vdd = 1.71

    def __init__(self, folder):
        self.dir = folder


def test_trim_runs_at_25_c_at_a_hot_corner(tmp_path, monkeypatch):
    seen = {}

    def fake_run(corner, folder, path, params=None, temp=None, expect=()):
        seen["temp"] = temp
        return "".join(f"trim {code} 0.0815 {0.170 + 0.0005 * code:.6g} 0.0969\n" for code in training.RTRIM_CODES)

    monkeypatch.setattr(training.deck, "run", fake_run)
    codes, values = training.trim_curve(FakeCorner(tmp_path), training.Cpu())
    assert seen["temp"] == 25.0
    assert codes == training.RTRIM_CODES
    assert values[0] == pytest.approx(1e3 * (0.0815 - (0.170 - 0.0969)))
    assert values[-1] < 0 < values[0]


def test_trim_with_a_missing_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(training.deck, "run", lambda *args, **keywords: "trim 0 0.08 0.17 0.09\n")
    with pytest.raises(BenchError):
        training.trim_curve(FakeCorner(tmp_path), training.Cpu())


def test_the_ramp_temperatures_are_asked_for_at_tt_only():
    class Corner:
        def __init__(self, name, temp):
            self.name, self.temp = name, temp
    assert training.temperatures(Corner("tt", 25.0)) == [-20.0, 25.0, 105.0]
    assert training.temperatures(Corner("tt", 25.0), ramp=False) == [25.0]
    assert training.temperatures(Corner("ss_hot", 105.0)) == [105.0]
