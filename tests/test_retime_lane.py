import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_checker():
    spec = importlib.util.spec_from_file_location("retime_lane", ROOT / "benches/blocks/retime_lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_pattern_matches_generator():
    checker = load_checker()
    assert (ROOT / "benches/blocks/retime_lane_data.sp").read_text() == checker.pattern_text()


def test_pattern_interleaves_prbs7():
    checker = load_checker()
    bits = checker.serial()
    assert len(bits) == checker.SERIAL_BITS
    # PRBS7 repeats every 127 bits
    assert bits[127:] == bits[:len(bits) - 127]
