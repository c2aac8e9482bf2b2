#!/usr/bin/env python3
"""Decode the ser_tree bench: serial order of EVEN and ODD, and setup and hold margins at each boundary."""
import re
import sys

import numpy as np

SIGNALS = (["vdd", "ck1g", "ck1gb", "ck500", "ck500b", "ck250", "ck250b", "even", "odd"]
           + ["d%d" % i for i in range(16)] + ["s500_%d" % i for i in range(8)] + ["s1g_%d" % i for i in range(4)])

# boundary, capture clock and its complement, data nets caught
BOUNDARIES = [
    ("flops_to_16to8", "ck250", "ck250b", ["d%d" % i for i in range(16)]),
    ("16to8_to_8to4", "ck500", "ck500b", ["s500_%d" % i for i in range(8)]),
    ("8to4_to_4to2", "ck1g", "ck1gb", ["s1g_%d" % i for i in range(4)]),
]


def fail(message):
    print("tree_decode: error: %s" % message)
    sys.exit(1)


def read_waves(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        fail("cannot read %s (%s)" % (path, error))
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 100:
        fail("%s has shape %s, expected %d columns" % (path, data.shape, 2 * len(SIGNALS)))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        fail("time column of %s is not increasing" % path)
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def read_words(deck):
    try:
        text = open(deck).read()
    except OSError as error:
        fail("cannot read %s (%s)" % (deck, error))
    words = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"\bw(\d+)\s*=\s*(\d+)", line):
                words[int(key)] = int(value)
    if len(words) < 4 or sorted(words) != list(range(len(words))):
        fail("word parameters w0..wN not found in %s" % deck)
    return [words[k] for k in range(len(words))]


def crossings(time, wave, level):
    """Times where wave crosses level, linearly interpolated, with +1 for rising and -1 for falling."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return when, np.where(above[index + 1], 1, -1)


def main():
    if len(sys.argv) != 4:
        fail("usage: tree_decode.py WAVES DECK T_START_NS")
    time, wave = read_waves(sys.argv[1])
    words = read_words(sys.argv[2])
    t_start = float(sys.argv[3]) * 1e-9
    level = 0.5 * float(np.median(wave["vdd"]))
    edges = {name: crossings(time, wave[name], level) for name in SIGNALS if name != "vdd"}
    t_end = time[-1]

    # Sample EVEN and ODD mid-bit: every CK1G edge starts a 500 ps slot after the mux delay.
    ck_when, _ = edges["ck1g"]
    ck_when = ck_when[ck_when > t_start]
    serial_when = np.concatenate([edges["even"][0], edges["odd"][0]])
    serial_when = serial_when[serial_when > t_start]
    if len(ck_when) < 20 or len(serial_when) < 10:
        fail("too few CK1G edges (%d) or EVEN/ODD transitions (%d) after %.1f ns"
             % (len(ck_when), len(serial_when), t_start * 1e9))
    slot = np.median(np.diff(ck_when))
    previous = ck_when[np.searchsorted(ck_when, serial_when) - 1]
    delay = float(np.median(serial_when - previous))
    sample_when = ck_when + delay + 0.5 * slot
    sample_when = sample_when[sample_when < t_end - 0.1e-9]
    even = (np.interp(sample_when, time, wave["even"]) > level).astype(int)
    odd = (np.interp(sample_when, time, wave["odd"]) > level).astype(int)

    # EVEN and ODD must switch together, once a slot, and never near the sampling point.
    late = 0.0
    for name in ("even", "odd"):
        when = edges[name][0]
        when = when[(when > ck_when[0]) & (when < sample_when[-1])]
        offset = (when - ck_when[np.searchsorted(ck_when, when) - 1]) - delay
        late = max(late, float(np.max(np.abs(offset))))
    even_when = edges["even"][0]
    odd_when = edges["odd"][0]
    even_when = even_when[(even_when > ck_when[0]) & (even_when < sample_when[-1])]
    odd_when = odd_when[(odd_when > ck_when[0]) & (odd_when < sample_when[-1])]
    nearest = odd_when[np.clip(np.searchsorted(odd_when, even_when), 1, len(odd_when) - 1) - 1]
    later = odd_when[np.clip(np.searchsorted(odd_when, even_when), 0, len(odd_when) - 1)]
    gap = np.minimum(np.abs(even_when - nearest), np.abs(even_when - later))
    together = gap[gap < 0.25 * slot]
    print("tree_mux_delay_ps = %.1f" % (delay * 1e12))
    print("tree_even_odd_edge_spread_ps = %.1f" % (late * 1e12))
    print("tree_even_odd_skew_ps = %.1f" % (float(np.max(together)) * 1e12 if len(together) else float("nan")))

    # Expected stream: bit i of word n is serial bit 16 n + i; pair k is (bit 2k, bit 2k+1).
    serial = [(word >> i) & 1 for word in words for i in range(16)]
    pairs = list(zip(serial[0::2], serial[1::2]))
    # w0 is held through reset and the last word until the end, so only w1..w(N-2) count once each.
    checked = range(8, 8 * (len(words) - 1))
    best = None
    for shift in range(-len(even), len(pairs)):
        errors, compared = 0, 0
        for k in checked:
            j = k - shift
            if 0 <= j < len(even):
                compared += 1
                errors += (even[j] != pairs[k][0]) + (odd[j] != pairs[k][1])
        if compared == len(checked) and (best is None or errors < best[0]):
            best = (errors, shift)
    if best is None:
        fail("simulation too short to hold words w1..w%d" % (len(words) - 2))
    errors, shift = best
    for n in range(1, len(words) - 1):
        got = 0
        for j in range(8):
            k = 8 * n + j - shift
            got |= int(even[k]) << (2 * j) | int(odd[k]) << (2 * j + 1)
        print("tree_word %d: sent %04X got %04X" % (n, words[n], got))
    print("tree_words_checked = %d" % (len(words) - 2))
    print("tree_bits_checked = %d" % (16 * (len(words) - 2)))
    print("tree_order_errors = %d" % best[0])

    # Margins: every data transition against the capture edges on either side of it.
    worst_pass = True
    for name, clock, clock_bar, nets in BOUNDARIES:
        fall_when, fall_dir = edges[clock]
        rise_when, rise_dir = edges[clock_bar]
        close_a = fall_when[fall_dir < 0]
        close_b = rise_when[rise_dir > 0]
        count = min(len(close_a), len(close_b))
        first = np.minimum(close_a[:count], close_b[:count])
        last = np.maximum(close_a[:count], close_b[:count])
        period = float(np.median(np.diff(first)))
        setup, hold = np.inf, np.inf
        for net in nets:
            when = edges[net][0]
            when = when[(when > t_start) & (when > last[0]) & (when < first[-1])]
            for t in when:
                after = np.searchsorted(first, t)
                setup = min(setup, first[after] - t)
                hold = min(hold, t - last[after - 1])
        if not np.isfinite(setup):
            fail("no data transitions at boundary %s" % name)
        need = 0.25 * period
        ok = setup >= need and hold >= need
        worst_pass &= ok
        print("margin_%s_setup_ps = %.0f" % (name, setup * 1e12))
        print("margin_%s_hold_ps = %.0f" % (name, hold * 1e12))
        print("margin_%s_need_ps = %.0f %s" % (name, need * 1e12, "ok" if ok else "FAIL"))
    print("tree_margins = %s" % ("ok" if worst_pass else "FAIL"))


if __name__ == "__main__":
    main()
