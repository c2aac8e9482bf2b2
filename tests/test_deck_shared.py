"""Decks shared between the benches of one sign-off run."""

from pathlib import Path

from tellen import deck


class StubCorner:
    def __init__(self, run_folder, netlist):
        self.dir = Path(run_folder)
        self.netlist = Path(netlist)

    def head(self, title, temp=None, hierarchy=False):
        return f"* {title}\n.include {self.netlist}\n"


DECK = """* divider
.param top=1
vin in 0 1
xdiv in out 0 divider
.control
op
echo out_v = $&v(out)
.endc
.end
"""


def make_run(root, bench, netlist_text):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n{netlist_text}")
    return StubCorner(folder, netlist)


def divider(top):
    return f".subckt divider in out vss\nr1 in out {top}\nr2 out vss 1k\n.ends\n"


def test_second_bench_takes_the_first_run(tmp_path):
    source = tmp_path / "divider.sp"
    source.write_text(DECK)
    first = make_run(tmp_path / "run", "model", divider("1k"))
    second = make_run(tmp_path / "run", "lane", divider("1k"))
    log_first, shared_first = deck.run_shared(first, first.dir / "trim", source)
    log_second, shared_second = deck.run_shared(second, second.dir / "trim", source)
    assert (shared_first, shared_second) == (False, True)
    assert log_second == log_first
    assert "out_v = 0.5" in log_second
    assert (second.dir / "trim" / "divider.log").read_text() == log_first


def test_different_cells_are_run_again(tmp_path):
    source = tmp_path / "divider.sp"
    source.write_text(DECK)
    first = make_run(tmp_path / "run", "model", divider("1k"))
    second = make_run(tmp_path / "run", "lane", divider("3k"))
    deck.run_shared(first, first.dir / "trim", source)
    log, shared = deck.run_shared(second, second.dir / "trim", source)
    assert not shared
    assert "out_v = 0.25" in log


def test_outside_a_signoff_run_nothing_is_shared(tmp_path):
    source = tmp_path / "divider.sp"
    source.write_text(DECK)
    alone = StubCorner(tmp_path / "folder", tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(divider("1k"))
    _, shared = deck.run_shared(alone, tmp_path / "folder" / "trim", source)
    assert not shared
    _, shared = deck.run_shared(alone, tmp_path / "folder" / "trim", source)
    assert not shared
