"""Bring-up runs of the RTL in Icarus against small hand-made curves."""

import json
import subprocess
import sys

import pytest

from tellen import bringup, driver
from tellen.bench import ROOT, BenchError

FAST = {"cal_settle": 4, "dcc_settle": 4, "startup_wait": 8, "training_length": 8}


def curves(crossing=100.5, duty_zero=-2.6):
    """Bridge falling 0.4 mV a fine code through zero at crossing, where the follower is at 50 ohm
    with its current linear in the DAC index; duty 50 % at dcc duty_zero."""
    codes = [64 * coarse + fine for coarse in range(4) for fine in (0, 63)]
    index = [32 * (code // 64) + code % 64 for code in codes]
    level = 32 * (crossing // 64) + crossing % 64
    rout = [50.0 * ((32 + level) / (32 + value)) ** 0.5 for value in index]
    swap0 = [0.4 * (level - value) for value in index]
    return {
        "corner": "tt", "temp_c": 25, "temps_c": [25],
        "rtrim_codes": [0, 63], "rtrim_bridge_mv": [10.0, -15.2],
        "cal_codes": codes, "cal_bridge_mv": [[swap0, [-value for value in swap0]]],
        "rout_ohm": [rout],
        "dcc_codes": [-32, 31], "duty_pct": [50 + 0.25 * (-32 - duty_zero), 50 + 0.25 * (31 - duty_zero)],
        "early": 0,
    }


def test_bringup_finds_the_crossings(tmp_path):
    result = bringup.run(curves(), tmp_path, dict(FAST))
    assert result["state"] == "mission" and result["failed_step"] == "none"
    # highest code that still reads low: fine 36 of coarse 1
    assert result["cal_swap0"] == result["cal_swap1"] == result["cal"] == 100
    # duty crosses 50 % between dcc -3 and -2
    assert result["dcc_chop0"] == result["dcc_chop1"] == result["dcc"] == -3
    assert result["rphase"] == 0 and result["idle"] == 0
    lines = (tmp_path / "trace.csv").read_text().splitlines()
    assert lines[0] == "cycle,step,code,bit"
    assert [line.split(",")[1:] for line in lines[1:3]] == [["cal_flip", "0", "1"], ["cal_flip", "0", "0"]]


def test_trim_finds_the_crossing(tmp_path):
    # 10 mV at 0 falling 0.4 mV a code: zero at 25
    result = bringup.run_trim(curves(), tmp_path, registers=dict(FAST))
    assert result["state"] == "trim_done" and result["rtrim"] == 24


def test_offset_and_limit(tmp_path):
    # 2 mV of offset puts the two searches 10 codes apart: within a limit of 12, not of 8
    within = bringup.run(dict(curves(), zcmp_offset_mv=2.0), tmp_path / "within", dict(FAST))
    assert (within["cal_swap0"], within["cal_swap1"], within["cal"]) == (105, 95, 100)
    beyond = bringup.run(dict(curves(), zcmp_offset_mv=2.0), tmp_path / "beyond", dict(FAST, cal_limit=8))
    assert (beyond["state"], beyond["failed_step"], beyond["fail_cause"]) == ("error", "cal_swap1", "limit")
    assert beyond["cal"] == driver.sequencer_settings()["cal_default"] and beyond["idle"] == 1


def test_missing_curve_key_is_an_error(tmp_path):
    broken = curves()
    del broken["cal_bridge_mv"]
    with pytest.raises(BenchError):
        bringup.run(broken, tmp_path, dict(FAST))


def test_unknown_or_oversized_register_is_an_error():
    with pytest.raises(BenchError):
        bringup.field_bits("gain", 1)
    with pytest.raises(BenchError):
        bringup.field_bits("amp", 8)
    assert bringup.field_bits("dcc_default", -1) == (0x1C, 8, 6, 63)


def test_command_line(tmp_path):
    source = tmp_path / "curves.json"
    source.write_text(json.dumps(curves()))
    out = tmp_path / "out.json"
    arguments = [f"--register={name}={value}" for name, value in FAST.items()]
    done = subprocess.run([sys.executable, "-m", "tellen.bringup", str(source), str(out), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "cal = 100" in done.stdout.splitlines()
    assert json.loads(out.read_text())["dcc"] == -3
    bad = subprocess.run([sys.executable, "-m", "tellen.bringup", str(tmp_path / "absent.json"), str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert bad.returncode != 0


# A phase-3 decision reads the zcal_clk rising edge that starts the cycle seven before it, and the code
# it judges changed at the start of the cycle after the previous decision. With a settle count that runs
# out in phase 5, 6 or 7 that edge comes before the count has run out, and with 1 to 3 cycles it is the
# edge that changed the code, where the flip check fails. Those counts are listed misses.
EARLY_EDGE = pytest.mark.xfail(strict=True, reason="zcal decision reads an edge before the settle count runs out")


@pytest.mark.parametrize("settle", [4, 8, pytest.param(2, marks=EARLY_EDGE), pytest.param(9, marks=EARLY_EDGE),
                                    64, pytest.param(65, marks=EARLY_EDGE), 69])
def test_zcal_edge_follows_the_settle_count(tmp_path, settle):
    result = bringup.run(curves(), tmp_path, dict(FAST, cal_settle=settle))
    rows = [line.split(",") for line in (tmp_path / "trace.csv").read_text().splitlines()[1:]]
    searches = [(int(cycle), step) for cycle, step, _, _ in rows if step.startswith("cal_swap")]
    edges = [cycle - 7 - (previous + 1) for (previous, first), (cycle, second) in zip(searches, searches[1:])
             if first == second]
    assert result["state"] == "mission"
    assert edges and min(edges) >= settle
