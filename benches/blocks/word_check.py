#!/usr/bin/env python3
"""Sample the lane word bench mid-cycle and compare it with the PRBS7 reference."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tellen.prbs import prbs_words  # noqa: E402

PERIOD = 4e-9
CYCLES = 50
START_LIMIT = 8


def read_table(path):
    rows = Path(path).read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if not row.strip():
            continue
        values = [float(field) for field in row.split()]
        if len(values) != len(names):
            raise ValueError(f"{path}: row has {len(values)} fields, header has {len(names)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossings(time, wave, level, rising):
    found = []
    for n in range(1, len(time)):
        before, after = wave[n - 1] - level, wave[n] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(time[n - 1] + (time[n] - time[n - 1]) * before / (before - after))
    return found


def value_at(time, wave, when, start):
    n = start
    while time[n] < when:
        n += 1
    fraction = (when - time[n - 1]) / (time[n] - time[n - 1])
    return wave[n - 1] + fraction * (wave[n] - wave[n - 1]), n


def main(path):
    table = read_table(path)
    time = table["time"]
    clock = table["v(ck250)"]
    reset = table["v(rst)"]
    data = [table[f"v(data{bit})"] for bit in range(16)]
    level = max(clock) / 2

    release = crossings(time, reset, level, True)
    if len(release) != 1:
        raise SystemExit(f"word_check: expected one reset release, found {len(release)}")
    edges = [edge for edge in crossings(time, clock, level, True) if edge > release[0]]
    edges = [edge for edge in edges if edge + PERIOD / 2 < time[-1]][:CYCLES]
    if len(edges) < CYCLES:
        raise SystemExit(f"word_check: {len(edges)} clock cycles after reset, need {CYCLES}")

    # mid-cycle words
    seen = []
    cursor = [1] * 16
    for edge in edges:
        word = 0
        for bit in range(16):
            voltage, cursor[bit] = value_at(time, data[bit], edge + PERIOD / 2, cursor[bit])
            word |= (voltage > level) << bit
        seen.append(word)

    # clock to data at the buffer outputs
    delays = []
    for bit in range(16):
        for rising in (True, False):
            for when in crossings(time, data[bit], level, rising):
                earlier = [edge for edge in edges if edge < when]
                if earlier and when < edges[-1]:
                    delays.append(when - earlier[-1])

    # compare from the first PRBS word
    expected = prbs_words(7, CYCLES, 16)
    start = seen.index(expected[0]) if expected[0] in seen[:START_LIMIT] else START_LIMIT
    errors = sum(value not in (0x0000, 0xFFFF) for value in seen[:start])
    errors += sum(a != b for a, b in zip(seen[start:], expected))
    shown = ["----"] * start + [f"{word:04x}" for word in expected[:CYCLES - start]]

    # The progress line of ngspice ends without a newline.
    print()
    for first in range(0, CYCLES, 10):
        print(f"seen     {first:2d}: " + " ".join(f"{word:04x}" for word in seen[first:first + 10]))
        print(f"expected {first:2d}: " + " ".join(shown[first:first + 10]))
    print(f"first_prbs_cycle = {start}")
    print(f"words_compared = {CYCLES - start}")
    if delays:
        print(f"clock_to_data = {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps")
    print(f"word_errors = {errors}")


if __name__ == "__main__":
    main(sys.argv[1])
