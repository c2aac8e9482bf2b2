"""Decision traces and outcomes of the logic bench cases against the saved reference cases."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "logic_traces.py"
SAVED = Path(__file__).resolve().parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_traces", SCRIPT)
logic_traces = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_traces)


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_traces")
    return folder, logic_traces.run_cases(folder)


def test_every_case_is_saved(rerun):
    saved = json.loads((SAVED / "outcomes.json").read_text())
    _, cases = rerun
    assert len(cases) == 26
    assert {name: case["runs"] for name, case in cases.items()} == \
        {name: case["runs"] for name, case in saved["cases"].items()}
    assert all(not case["misses"] for case in cases.values())


def test_traces_and_outcomes_are_unchanged(rerun):
    saved = json.loads((SAVED / "outcomes.json").read_text())
    folder, cases = rerun
    runs = [run for case in cases.values() for run in case["runs"]]
    assert len(runs) == len(saved["runs"])
    changed = []
    for run in runs:
        if logic_traces.trace_lines(folder / run / "trace.csv") != logic_traces.trace_lines(SAVED / f"{run}.csv"):
            changed.append(f"{run} trace")
        if logic_traces.outcome(folder, run) != saved["runs"][run]:
            changed.append(f"{run} outcome")
    assert changed == []
