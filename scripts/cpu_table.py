#!/usr/bin/env python3
"""CPU time of every bench run of a sign-off run, from the cpu_s line that each bench prints."""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"(?m)^cpu_s\s*=\s*([-+0-9.eE]+)\s*$")


def collect(run_folder):
    """{bench: {run: seconds}} over build/signoff/NAME/spec/BENCH/RUN/command.log, and the runs with no figure."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cpu_table: {spec} is missing")
    table, unknown = defaultdict(dict), []
    for log in sorted(spec.glob("*/*/command.log")):
        bench, run = log.parent.parent.name, log.parent.name
        found = LINE.findall(log.read_text(errors="replace"))
        if len(found) > 1:
            raise SystemExit(f"cpu_table: {log} holds {len(found)} cpu_s lines, expected one")
        if found:
            table[bench][run] = float(found[0])
        else:
            unknown.append(f"{bench}/{run}")
    if not table and not unknown:
        raise SystemExit(f"cpu_table: no bench run under {spec}")
    return table, unknown


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: cpu_table.py build/signoff/NAME")
    table, unknown = collect(argv[1])
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'CPU s':>9} {'largest run':>12}")
    for bench, runs in sorted(table.items()):
        seconds = sum(runs.values())
        total += seconds
        worst = max(runs, key=runs.get)
        print(f"{bench:<10} {len(runs):>5} {seconds:>9.0f} {runs[worst]:>8.0f} ({worst})")
    for run in unknown:
        print(f"{run}: no cpu_s line (the run stopped before its figures), not counted")
    print(f"{'total':<10} {sum(len(runs) for runs in table.values()):>5} {total:>9.0f}   ({total / 60:.1f} CPU minutes)")


if __name__ == "__main__":
    main(sys.argv)
