"""Training trace of one bring-up case of the logic bench: each search's trial codes against time.

    python3 scripts/training_trace.py build/signoff/tellen/spec/logic/tt/normal_tt doc/training_trace.png

Reads the case's trace.csv (cycle, step, code, comparator bit) and result.json (the codes found).
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCK_NS = 8.0      # the logic's 125 MHz clock
SEARCHES = {"cal_swap0": "cal, SWAP low", "cal_swap1": "cal, SWAP high",
            "dcc_chop0": "dcc, chop low", "dcc_chop1": "dcc, chop high"}


def read_trace(path):
    """The trace's rows as (cycle, step, code, bit); every row must parse."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["cycle", "step", "code", "bit"]:
            raise SystemExit(f"training_trace: {path} has the header {header}")
        for number, row in enumerate(reader, start=2):
            try:
                cycle, step, code, bit = int(row[0]), row[1], int(row[2]), int(row[3])
            except (IndexError, ValueError):
                raise SystemExit(f"training_trace: {path} line {number} does not parse: {row}")
            if bit not in (0, 1):
                raise SystemExit(f"training_trace: {path} line {number} has the bit {bit}")
            rows.append((cycle, step, code, bit))
    if not rows:
        raise SystemExit(f"training_trace: {path} holds no decision")
    return rows


def searches(rows):
    """Per search step, its (time in us, trial code, bit) in order."""
    found = {}
    for cycle, step, code, bit in rows:
        if step in SEARCHES:
            found.setdefault(step, []).append((cycle * CLOCK_NS * 1e-3, code, bit))
    return found


def main(case, png):
    case = Path(case)
    rows = read_trace(case / "trace.csv")
    result = json.loads((case / "result.json").read_text())
    figure, (cal_axes, dcc_axes) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for step, points in searches(rows).items():
        axes = cal_axes if step.startswith("cal") else dcc_axes
        times = [point[0] for point in points]
        codes = [point[1] for point in points]
        axes.step(times, codes, where="post", label=SEARCHES[step])
        axes.plot(times, codes, "o", markersize=3, color=axes.lines[-1].get_color())
    cal_axes.axhline(result["cal"], color="grey", linestyle=":", linewidth=1)
    dcc_axes.axhline(result["dcc"] if result["dcc"] < 32 else result["dcc"] - 64, color="grey", linestyle=":",
                     linewidth=1)
    cal_axes.set_ylabel("cal code")
    dcc_axes.set_ylabel("dcc code")
    dcc_axes.set_xlabel("time after reset, us")
    cal_axes.set_title(f"bring-up {case.name}: cal {result['cal']}, dcc {result['dcc']}, "
                       f"rphase {result['rphase']}, mission at {result['mission_cycle'] * CLOCK_NS * 1e-3:.1f} us",
                       fontsize=9)
    for axes in (cal_axes, dcc_axes):
        axes.legend(fontsize=7)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: training_trace.py CASE_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
