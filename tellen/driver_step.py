"""Overshoot bench: a far-end step at minimum amplitude through the bond wires, pre-drivers in place."""

import re

import numpy as np

from tellen import bench, channel, deck, measure
from tellen.bench import BenchError
from tellen.driver_rl import corner_bias, ngspice_cpu_seconds, run
from tellen.measure import MeasureError

DECK = bench.ROOT / "benches" / "driver_step" / "step.sp"
STEP_TIME = 0.5e-9
STOP_TIME = 4e-9
MAX_STEP = 5e-12
LEVEL_WINDOW = 0.3e-9        # before the step, and at the end of the run
SETTLED_SPAN = 0.01          # of the step, across the closing window
LOW, HIGH = 0.1, 0.9


def window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the trace or holds under two points")
    return value[inside]


def first_rise(time, value, level, start):
    """Time at which the trace first rises through `level` after `start`, interpolated."""
    after = np.nonzero((time[1:] > start) & (value[:-1] < level) & (value[1:] >= level))[0]
    if after.size == 0:
        raise MeasureError(f"the trace never rises through {level:.4g} V after {start:.4g} s")
    k = after[0]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def step_figures(time, value, step_time, level_window=LEVEL_WINDOW):
    """Initial and settled levels, overshoot in per cent of the settled level, and 10 to 90 % rise.

    The peak is looked for between the step and the closing window, so a trace that only creeps up
    to its final value has no overshoot.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise MeasureError("the trace has a NaN or a time that does not rise")
    end = time[-1]
    if end - step_time < 4 * level_window:
        raise MeasureError(f"the trace ends {end - step_time:.3g} s after the step, too soon to settle")
    initial = float(np.mean(window(time, value, step_time - level_window, step_time)))
    closing = window(time, value, end - level_window, end)
    settled = float(np.mean(closing))
    step = settled - initial
    if not settled > 0 or not step > 0:
        raise MeasureError(f"no rising step about zero: from {initial:.4g} to {settled:.4g} V")
    if np.ptp(closing) > SETTLED_SPAN * step:
        raise MeasureError(f"not settled: the last {level_window:.3g} s span {np.ptp(closing):.4g} V")
    peak = float(np.max(window(time, value, step_time, end - level_window)))
    overshoot = max(0.0, (peak - settled) / settled * 100)
    rise = (first_rise(time, value, initial + HIGH * step, step_time)
            - first_rise(time, value, initial + LOW * step, step_time))
    return {"overshoot_pct": overshoot, "step_rise_ps": rise * 1e12, "step_initial_mv": initial * 1e3,
            "step_settled_mv": settled * 1e3, "step_peak_mv": peak * 1e3}


def main():
    corner = bench.Corner()
    bias = corner_bias(corner.name)
    folder = corner.dir / "driver_step"
    params = {"lbond": f"{channel.BOND_INDUCTANCE:.6g}", "cpad": f"{channel.PAD_CAPACITANCE:.6g}",
              "rfar": f"{channel.FAR_RESISTANCE:g}", "cfar": f"{channel.FAR_CAPACITANCE:.6g}",
              "ctap": f"{channel.TAP_CAPACITANCE:.6g}", "rtrim_code": bias.rtrim, "cal_code": bias.cal,
              "amp_code": 0, "tstep": f"{STEP_TIME:g}", "tstop": f"{STOP_TIME:g}", "tmax": f"{MAX_STEP:g}"}

    before = ngspice_cpu_seconds()
    log = deck.run(corner, folder, DECK, params, expect=["step.txt"])
    cpu = ngspice_cpu_seconds() - before
    echoed = re.findall(r"(?m)^step\s+(\S+)\s+(\S+)\s*$", log)
    if len(echoed) != 1 or not re.search(r"(?m)^finished\s*$", log):
        raise BenchError(f"{DECK.name} did not run its step to the end")
    if abs(float(echoed[0][0]) - STEP_TIME) > 1e-15 or abs(float(echoed[0][1]) - STOP_TIME) > 1e-15:
        raise BenchError(f"the deck stepped at {echoed[0][0]} s and stopped at {echoed[0][1]} s, "
                         f"the bench expects {STEP_TIME:g} and {STOP_TIME:g}")

    time, traces = measure.load_wrdata(folder / "step.txt", ["vfar"])
    figures = step_figures(time, traces["vfar"], STEP_TIME)
    figures.update(rtrim=bias.rtrim, cal=bias.cal, lbond_nh=channel.BOND_INDUCTANCE * 1e9,
                   driver_step_cpu_s=cpu, cpu_s=bench.cpu_seconds())
    bench.emit(figures)
    return 0


if __name__ == "__main__":
    run(main, "driver_step")
