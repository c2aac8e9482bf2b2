"""Return-loss bench: tx_driver alone behind its bond wires, at four amp codes and three data states each."""

import os
import re
import resource
import sys
from typing import NamedTuple

import numpy as np

from tellen import bench, deck, driver, measure
from tellen.bench import BenchError
from tellen.channel import PAD_CAPACITANCE
from tellen.measure import MeasureError

DECK = bench.ROOT / "benches" / "driver_rl" / "return_loss.sp"
LAYOUT_REPORT = bench.ROOT / "build" / "layout" / "tx_driver.report"
REFERENCE_OHM = 100.0
SWEEP_HZ = (100e6, 4e9, 100e6)
BANDS = {"2g": (100e6, 2e9), "4g": (2e9, 4e9)}
STATES = ("high", "low", "cross")
AMP_CODES = (0, 3, 6, 7)


class CornerBias(NamedTuple):
    rtrim: int
    cal: int
    ical: float
    itail: float
    level_high: float
    level_low: float
    level_cross: float


# Codes are those the driver bench found in the last CI run. ICAL and ITAIL are what bias_dac, fed
# from bias_ref, gives at that cal code into tx_driver, and the levels are the main pre-driver's
# static outputs and the MP = MN crossing of a data step, behind cmos2cml. All come from one
# scratch deck of bias_ref, bias_dac, both pre-drivers and tx_driver, run with scripts/blocksim.sh
# at each corner (operating point, then a 2.5 ns transient).
CORNERS = {
    "tt": CornerBias(31, 81, 52.39e-6, 99.38e-6, 1.2955, 0.9203, 1.2002),
    "ss_hot": CornerBias(5, 160, 81.30e-6, 81.98e-6, 1.2272, 0.8722, 1.1336),
    "ss_cold": CornerBias(5, 88, 51.59e-6, 86.98e-6, 1.2166, 0.8424, 1.1389),
    "ff_cold": CornerBias(56, 26, 35.72e-6, 120.64e-6, 1.3659, 0.9750, 1.2686),
}


def corner_bias(name):
    if name not in CORNERS:
        raise BenchError(f"no calibrated codes for corner {name}: known are {', '.join(CORNERS)}")
    return CORNERS[name]


def bond_inductance():
    """SIGNOFF_LBOND as the deck takes it (a number with an optional n suffix), and in henry."""
    text = os.environ.get("SIGNOFF_LBOND", "").strip()
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([nN]?)", text)
    if match is None:
        raise BenchError(f"SIGNOFF_LBOND is {text!r}: run the bench through a row with at = {{ lbond = ... }}")
    value = float(match.group(1)) * (1e-9 if match.group(2) else 1.0)
    if not 0 < value < 10e-9:
        raise BenchError(f"bond inductance {text} is outside 0 to 10 nH")
    return text, value


# ac output and return loss

def read_ac(path):
    """Frequency and the complex vectors vd and id from the deck's wrdata of their real and imaginary parts."""
    frequency, traces = measure.load_wrdata(path, ["vd_re", "vd_im", "id_re", "id_im"])
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: frequency does not rise from row to row")
    return frequency, traces["vd_re"] + 1j * traces["vd_im"], traces["id_re"] + 1j * traces["id_im"]


def differential_impedance(voltage, current):
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise MeasureError("voltage and current differ in length")
    if np.any(np.abs(current) == 0):
        raise MeasureError("zero port current, no impedance")
    return voltage / current


def return_loss_db(impedance, reference=REFERENCE_OHM):
    """-20 log10 |(Z - R) / (Z + R)|; a perfect match gives infinity."""
    impedance = np.asarray(impedance, dtype=complex)
    gamma = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(gamma)


def worst_in_band(frequency, values, low, high):
    """Smallest value between low and high (both included) and its frequency."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("frequency and values must be equal 1-D arrays of two points or more")
    slack = 1e-6 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
    index = int(np.argmin(values[inside]))
    return float(values[inside][index]), float(frequency[inside][index])


def state_figures(frequency, voltage, current):
    """Worst return loss and its frequency in each band for one data state."""
    loss = return_loss_db(differential_impedance(voltage, current))
    return {band: worst_in_band(frequency, loss, low, high) for band, (low, high) in BANDS.items()}


def band_figures(by_code):
    """Worst of each band for every amp code, for every data state over the codes, and over all."""
    if set(by_code) != set(AMP_CODES):
        raise MeasureError(f"return loss at amp codes {sorted(by_code)}, expected {list(AMP_CODES)}")
    for amp, by_state in by_code.items():
        if set(by_state) != set(STATES):
            raise MeasureError(f"return loss at amp {amp} in states {sorted(by_state)}, expected {list(STATES)}")
    figures = {}
    for band in BANDS:
        readings = [(by_code[amp][state][band], amp, state) for amp in AMP_CODES for state in STATES]
        (loss, frequency), amp, state = min(readings, key=lambda reading: reading[0][0])
        figures[f"rl_{band}_db"] = loss
        figures[f"rl_{band}_ghz"] = frequency / 1e9
        figures[f"rl_{band}_worst_amp"] = amp
        for code in AMP_CODES:
            figures[f"rl_{band}_amp{code}_db"] = min(by_code[code][state][band][0] for state in STATES)
        for state in STATES:
            figures[f"rl_{band}_{state}_db"] = min(by_code[code][state][band][0] for code in AMP_CODES)
    return figures


def check_states(log):
    """The deck's echoed states: each amp code and data state once, in order, with the ties holding the code."""
    rows = re.findall(r"(?m)^state (\S+) (\S+) (\S+)\s*$", log)
    expected = [(str(amp), str(index)) for amp in AMP_CODES for index in range(len(STATES))]
    if [(amp, index) for amp, index, _ in rows] != expected or not re.search(r"(?m)^finished\s*$", log):
        raise BenchError(f"{DECK.name} ran states {[row[:2] for row in rows]} and did not finish them all")
    for amp, index, tied in rows:
        try:
            held = float(tied)
        except ValueError:
            raise BenchError(f"amp {amp}: tied code {tied!r} is not a number") from None
        if held != int(amp):
            raise BenchError(f"amp {amp}: the code pins were tied to {tied}")


def layout_pwell(report=LAYOUT_REPORT):
    """Area (um2) and perimeter (um) of a follower's p-well in deep n-well, from the layout's report."""
    try:
        text = report.read_text()
    except OSError:
        raise BenchError(f"the driver is extracted but its layout report {report} is missing: run make gds")
    values = {}
    for name in ("pwell_area_um2", "pwell_perimeter_um"):
        found = re.findall(rf"(?m)^{name}\s+([0-9.eE+-]+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{report} gives {len(found)} values of {name}")
        values[name] = float(found[0])
        if not values[name] > 0:
            raise BenchError(f"{report} gives {name} = {found[0]}")
    return values["pwell_area_um2"], values["pwell_perimeter_um"]


def ngspice_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = bench.Corner()
    bias = corner_bias(corner.name)
    lbond_text, lbond = bond_inductance()
    folder = corner.dir / "driver_rl"
    start, stop, step = SWEEP_HZ
    params = {"lbond": lbond_text, "cpad": f"{PAD_CAPACITANCE:.6g}", "rtrim_code": bias.rtrim,
              "ical": f"{bias.ical:.6g}", "itail": f"{bias.itail:.6g}", "level_high": bias.level_high,
              "level_low": bias.level_low, "level_cross": bias.level_cross,
              "fstart": f"{start:g}", "fstop": f"{stop:g}", "fstep": f"{step:g}"}
    # the drawn p-well once the driver is extracted; the deck's own estimate on the schematic
    if not driver.has_schematic_devices(corner.netlist):
        area, perimeter = layout_pwell()
        params.update(pwell_area=f"{area:g}", pwell_perimeter=f"{perimeter:g}")
    outputs = {(amp, state): f"rl_{amp}_{index}.txt" for amp in AMP_CODES for index, state in enumerate(STATES)}

    before = ngspice_cpu_seconds()
    log = deck.run(corner, folder, DECK, params, expect=list(outputs.values()))
    cpu = ngspice_cpu_seconds() - before
    check_states(log)

    by_code = {amp: {} for amp in AMP_CODES}
    for (amp, state), name in outputs.items():
        by_code[amp][state] = state_figures(*read_ac(folder / name))
    figures = band_figures(by_code)
    figures.update(lbond_nh=lbond * 1e9, rtrim=bias.rtrim, cal=bias.cal, ical_ua=bias.ical * 1e6,
                   itail_ua=bias.itail * 1e6, driver_rl_cpu_s=cpu, cpu_s=bench.cpu_seconds())
    bench.emit(figures)
    return 0


def run(main, name):
    """Exit with main's status, or print why the bench failed and exit 1."""
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "driver_rl")
