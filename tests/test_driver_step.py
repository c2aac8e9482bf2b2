import numpy as np
import pytest

from tellen import driver_step, measure
from tellen.measure import MeasureError

STEP = 0.5e-9
TIME = np.arange(0, 4e-9 + 1e-15, 1e-12)


def second_order(time, amplitude=0.1, zeta=0.5, natural=2 * np.pi * 5e9, start=STEP):
    """A step from -amplitude to +amplitude whose peak overshoots by exp(-pi zeta / sqrt(1 - zeta^2))."""
    t = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * t))
    return -amplitude + 2 * amplitude * response


def exponential(time, amplitude=0.1, tau=40e-12, start=STEP):
    t = np.clip(time - start, 0, None)
    return -amplitude + 2 * amplitude * (1 - np.exp(-t / tau))


def test_second_order_step_has_its_known_overshoot():
    # zeta 0.5: the peak is 16.3 % of the step above the final value, twice that of the settled level
    figures = driver_step.step_figures(TIME, second_order(TIME), STEP)
    assert figures["overshoot_pct"] == pytest.approx(2 * 100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=1e-3)
    assert figures["step_settled_mv"] == pytest.approx(100, abs=0.01)
    assert figures["step_initial_mv"] == pytest.approx(-100, abs=0.01)


def test_monotonic_step_has_no_overshoot_and_its_rise_time():
    figures = driver_step.step_figures(TIME, exponential(TIME), STEP)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_rise_ps"] == pytest.approx(40 * np.log(9), rel=2e-3)


def test_rise_time_scales_with_the_edge():
    slow = driver_step.step_figures(TIME, exponential(TIME, tau=80e-12), STEP)["step_rise_ps"]
    fast = driver_step.step_figures(TIME, exponential(TIME, tau=40e-12), STEP)["step_rise_ps"]
    assert slow == pytest.approx(2 * fast, rel=1e-2)


def test_dip_before_the_edge_does_not_move_the_rise():
    trace = exponential(TIME) - 0.02 * np.exp(-((TIME - STEP - 20e-12) / 15e-12) ** 2)
    figures = driver_step.step_figures(TIME, trace, STEP)
    assert figures["step_rise_ps"] == pytest.approx(40 * np.log(9), rel=0.1)


def test_falling_step_fails():
    with pytest.raises(MeasureError):
        driver_step.step_figures(TIME, -exponential(TIME), STEP)


def test_trace_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        driver_step.step_figures(TIME, exponential(TIME, tau=1.5e-9), STEP)


def test_trace_too_short_fails():
    short = TIME[TIME < 1e-9]
    with pytest.raises(MeasureError):
        driver_step.step_figures(short, exponential(short), STEP)


def test_nan_fails():
    trace = exponential(TIME)
    trace[2000] = np.nan
    with pytest.raises(MeasureError):
        driver_step.step_figures(TIME, trace, STEP)


def test_step_through_the_deck_output_file(tmp_path):
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([TIME, second_order(TIME, zeta=0.7)]))
    time, traces = measure.load_wrdata(path, ["vfar"])
    figures = driver_step.step_figures(time, traces["vfar"], STEP)
    assert figures["overshoot_pct"] == pytest.approx(2 * 100 * np.exp(-np.pi * 0.7 / np.sqrt(0.51)), rel=1e-3)


def test_garbled_or_missing_output_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 -0.1\n1e-12 oops\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["vfar"])
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "none.txt", ["vfar"])
