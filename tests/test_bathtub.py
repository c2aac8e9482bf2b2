import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bathtub.py"
spec = importlib.util.spec_from_file_location("bathtub", SCRIPT)
bathtub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bathtub)


def test_an_edge_reads_a_quarter_and_the_centre_is_open():
    rate = bathtub.bathtub(0.6, np.array([-0.3, 0.0, 0.3]), rj_rms=2e-12)
    assert rate[0] == pytest.approx(0.25, rel=1e-3)
    assert rate[2] == pytest.approx(0.25, rel=1e-3)
    assert rate[1] < 1e-30


def test_a_wider_eye_has_a_lower_rate_at_the_same_phase():
    narrow = bathtub.bathtub(0.5, np.array([0.2]))[0]
    wide = bathtub.bathtub(0.8, np.array([0.2]))[0]
    assert wide < narrow / 1e3


def test_a_missing_or_garbled_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("eye_width_1e12_ui = 0.65\n")
    with pytest.raises(SystemExit):
        bathtub.deterministic_width(log)
    log.write_text("eye_width_deterministic_ui = 1.7\n")
    with pytest.raises(SystemExit):
        bathtub.deterministic_width(log)
    log.write_text("eye_width_deterministic_ui = 0.77\n")
    assert bathtub.deterministic_width(log) == pytest.approx(0.77)
