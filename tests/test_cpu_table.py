"""The CPU table that CI prints from the benches' cpu_s lines."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_each_bench(tmp_path, capsys):
    write_run(tmp_path, "driver", "tt", "rout_min_ohm = 49\ncpu_s = 80.5\n")
    write_run(tmp_path, "driver", "tt_sample_1", "cpu_s = 90\n")
    write_run(tmp_path, "lane", "tt", "cpu_s = 1200\n")
    table, unknown = cpu_table.collect(tmp_path)
    assert table == {"driver": {"tt": 80.5, "tt_sample_1": 90.0}, "lane": {"tt": 1200.0}}
    assert unknown == []
    cpu_table.main(["cpu_table.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert "1370" in out and "tt_sample_1" in out


def test_run_without_figure_is_named(tmp_path):
    write_run(tmp_path, "clock", "ss_hot", "clock bench failed: ngspice exited\n")
    write_run(tmp_path, "clock", "tt", "cpu_s = 100\n")
    table, unknown = cpu_table.collect(tmp_path)
    assert unknown == ["clock/ss_hot"]
    assert table["clock"] == {"tt": 100.0}


def test_two_figures_in_one_run_fail(tmp_path):
    write_run(tmp_path, "model", "tt", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(SystemExit):
        cpu_table.collect(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_table.collect(tmp_path / "nothing")
