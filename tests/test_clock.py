"""Clock bench measurements: duty, phase averages, comparator trip, detector trips and curves."""

import numpy as np
import pytest

from tellen import clock
from tellen.bench import BenchError
from tellen.clock import PERIOD, Segment
from tellen.measure import MeasureError


def square(duty, periods=8, delay=0.1e-9, edge=20e-12, step=1e-12):
    """Differential clock of +-0.4 V with linear edges, high for duty of each period after delay."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = (time - delay) % PERIOD
    high = duty * PERIOD
    wave = np.where(phase < high, 0.4, -0.4)
    rising = phase < edge
    falling = (phase >= high) & (phase < high + edge)
    wave = np.where(rising, -0.4 + 0.8 * phase / edge, wave)
    wave = np.where(falling, 0.4 - 0.8 * (phase - high) / edge, wave)
    wave[time < delay] = -0.4
    return time, wave


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.553])
def test_high_share_reads_the_duty(duty):
    time, wave = square(duty)
    assert clock.high_share(time, wave, 1e-9, 3.5e-9) == pytest.approx(duty, abs=2e-4)


def test_high_share_sees_the_inverted_clock():
    time, wave = square(0.45)
    assert clock.high_share(time, -wave, 1e-9, 3.5e-9) == pytest.approx(0.55, abs=2e-4)


def test_high_share_needs_two_rising_edges():
    time, wave = square(0.5)
    with pytest.raises(MeasureError):
        clock.high_share(time, wave, 1.0e-9, 1.2e-9)


def test_high_share_rejects_a_missing_period():
    time, wave = square(0.5)
    wave[(time > 1.6e-9) & (time < 2.2e-9)] = -0.4
    with pytest.raises(MeasureError):
        clock.high_share(time, wave, 1e-9, 3.5e-9)


def test_high_share_rejects_a_window_outside_the_wave():
    time, wave = square(0.5)
    with pytest.raises(MeasureError):
        clock.high_share(time, wave, 1e-9, 9e-9)


def test_window_mean_of_a_full_swing_phase():
    time, wave = square(0.45, edge=1e-12)
    level = (wave + 0.4) / 0.8 * 1.8
    assert clock.window_mean(time, level, 0.1e-9 + PERIOD, 0.1e-9 + 4 * PERIOD) == pytest.approx(0.81, abs=2e-3)


def test_window_mean_rejects_nan():
    time, wave = square(0.5)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        clock.window_mean(time, wave, 1e-9, 2e-9)


def test_level_at_reads_rails_and_refuses_the_middle():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 0.0, 1.8, 1.8])
    assert clock.level_at(time, wave, 0.5e-9, 1.8) == 0
    assert clock.level_at(time, wave, 2.5e-9, 1.8) == 1
    with pytest.raises(MeasureError):
        clock.level_at(time, wave, 1.5e-9, 1.8)
    with pytest.raises(MeasureError):
        clock.level_at(time, wave, 4e-9, 1.8)


def test_trip_brackets_in_either_order():
    decisions = {2.0: 0, -2.0: 0, 8.0: 1}
    assert clock.trip_from_decisions(decisions) == (5.0, 2.0, 8.0)
    assert clock.trip_from_decisions(dict(reversed(list(decisions.items())))) == (5.0, 2.0, 8.0)
    assert clock.trip_from_decisions({-1.0: 0, 1.0: 1}) == (0.0, -1.0, 1.0)
    assert clock.trip_from_decisions({1.0: 1, -1.0: 0}) == (0.0, -1.0, 1.0)


@pytest.mark.parametrize("decisions", [{}, {1.0: 1, -1.0: 1}, {1.0: 0, -1.0: 1}, {1.0: 2, -1.0: 0}])
def test_trip_refuses_unbracketed_or_garbled_decisions(decisions):
    with pytest.raises(BenchError):
        clock.trip_from_decisions(decisions)


def comparator(trip_mv):
    return lambda level: int(level > trip_mv)


@pytest.mark.parametrize("trip", [-25.0, -5.0, -1.5, 0.4, 3.0, 7.0, 18.0, 45.0, -90.0])
def test_trip_search_brackets_the_trip(trip):
    decide, decisions = comparator(trip), {}
    while (level := clock.next_trip_level(decisions)) is not None:
        decisions[level] = decide(level)
    estimate, low, high = clock.trip_from_decisions(decisions)
    assert low < trip < high
    assert len(decisions) <= (4 if abs(trip) < 30 else 6)


def test_trip_search_gives_up_beyond_its_last_step():
    decide, decisions = comparator(150.0), {}
    with pytest.raises(BenchError):
        while (level := clock.next_trip_level(decisions)) is not None:
            decisions[level] = decide(level)


def detector_points(trip0, trip1, sensitivity=0.04):
    """Filter differences (V) of a detector that balances at trip0 (CHOP 0) and trip1 (CHOP 1)."""
    duties = [45.0, 49.0, 52.0, 55.0]
    return {0: [(duty, sensitivity * (duty - trip0)) for duty in duties],
            1: [(duty, -sensitivity * (duty - trip1)) for duty in duties]}


def test_detector_trips_with_and_without_comparator_trip():
    trips = clock.detector_trips(detector_points(50.6, 48.6), 0.0)
    assert trips[0] == pytest.approx(50.6)
    assert trips[1] == pytest.approx(48.6)
    # a +4 mV comparator trip needs 0.1 % more duty with CHOP 0 and 0.1 % less with CHOP 1
    trips = clock.detector_trips(detector_points(50.6, 48.6), 4.0)
    assert trips[0] == pytest.approx(50.7)
    assert trips[1] == pytest.approx(48.5)


def test_detector_trips_refuse_a_wrong_sign():
    points = detector_points(50.0, 50.0)
    swapped = {0: points[1], 1: points[0]}
    with pytest.raises(BenchError):
        clock.detector_trips(swapped, 0.0)


def test_detector_trips_need_two_duties():
    with pytest.raises(BenchError):
        clock.detector_trips({0: [(50.0, 0.0)], 1: [(50.0, 0.0), (52.0, -0.08)]}, 0.0)


def test_model_curves_reproduce_the_trips():
    curves = clock.model_curves("tt", 45, (0, 24), [45.2, 51.3], {0: 50.6, 1: 48.6})
    common = curves["detector_common_offset_pct"]
    assert common == pytest.approx(-0.4)
    assert curves["duty_offset_pct"] == pytest.approx(-1.0)
    assert curves["input_duty_pct"] == 45.0
    # the contract's detector turns over where the measured one does, in both CHOP states
    seen = curves["duty_pct"][0]
    offset = curves["duty_offset_pct"]
    assert seen + common == pytest.approx(45.2)
    assert 50 - offset + common == pytest.approx(50.6)
    assert 50 + offset + common == pytest.approx(48.6)


def test_code_bits_are_twos_complement():
    assert clock.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert clock.code_bits(21) == [0, 1, 0, 1, 0, 1]
    assert clock.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert clock.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(BenchError):
        clock.code_bits(32)


def test_clock_points_give_the_input_duty_between_crossings():
    segments = [Segment("a", 3, 45.0), Segment("stop", 2, None), Segment("b", 3, 55.0)]
    positive = clock.clock_points(segments, 1.2, 2.0, positive=True)
    negative = clock.clock_points(segments, 1.2, 2.0, positive=False)
    time = np.arange(0, 8.5 * PERIOD, 0.5e-12)
    wave = np.interp(time, *zip(*positive)) - np.interp(time, *zip(*negative))
    assert clock.high_share(time, wave, 0, 2.9 * PERIOD) == pytest.approx(0.45, abs=1e-3)
    assert clock.high_share(time, wave, 5 * PERIOD, 7.9 * PERIOD) == pytest.approx(0.55, abs=1e-3)
    stopped = (time > 3.1 * PERIOD) & (time < 4.9 * PERIOD)
    assert np.all(wave[stopped] == pytest.approx(-0.8))


def test_clock_points_refuse_a_duty_the_edges_cannot_make():
    with pytest.raises(BenchError):
        clock.clock_points([Segment("a", 1, 4.0)], 1.2, 2.0)


def test_level_points_step_at_segment_starts():
    segments = [Segment("a", 2, 45.0, chop=0), Segment("b", 2, 45.0, chop=1), Segment("c", 1, 45.0, chop=1)]
    points = clock.level_points(segments, lambda segment: 1.8 * segment.chop)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (2 * PERIOD, 0.0)
    assert points[2] == pytest.approx((2 * PERIOD + clock.RAMP, 1.8))
    assert points[-1][1] == 1.8
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_windows_refuse_a_repeated_name():
    with pytest.raises(BenchError):
        clock.windows([Segment("a", 1, 50.0), Segment("a", 1, 50.0)])


def test_probe_segments_change_chop_once_and_settle_longer_after_it():
    segments = clock.probe_segments(0)
    chops = [segment.chop for segment in segments]
    assert chops == sorted(chops) and chops[0] == 0 and chops[-1] == 1
    for before, segment in zip([None] + segments, segments):
        changed = before is not None and before.chop != segment.chop
        assert segment.settle == (clock.CHOP_SETTLE_PERIODS if changed else clock.SETTLE_PERIODS)
        assert segment.periods == segment.settle + clock.MEASURE_PERIODS
    names = {segment.name for segment in segments}
    assert {"probe_45_0_0", "probe_45_0_1", "probe_55_0_0", "probe_55_0_1"} <= names


def test_confirm_segments_run_each_input_at_its_own_code():
    segments = clock.confirm_segments({45: 21, 55: -19}, first_chop=1)
    assert {(segment.duty, segment.dcc) for segment in segments} == {(45, 21), (55, -19)}
    assert sorted((segment.duty, segment.chop) for segment in segments) == [(45, 0), (45, 1), (55, 0), (55, 1)]


@pytest.mark.parametrize("first_chop", [0, 1])
def test_confirm_segments_start_in_the_present_chop_state(first_chop):
    segments = clock.confirm_segments({45: 14, 55: -14}, first_chop)
    chops = [segment.chop for segment in segments]
    assert chops == [first_chop, first_chop, 1 - first_chop, 1 - first_chop]
    assert [segment.settle for segment in segments] == [clock.SETTLE_PERIODS, clock.SETTLE_PERIODS,
                                                        clock.CHOP_SETTLE_PERIODS, clock.SETTLE_PERIODS]


class PausedSimulator:
    """Stands in for ngspice: writes every probe up to just past each pause, DUTY_HI from a function."""

    def __init__(self, folder, duty_hi=lambda moment: 0.0):
        self.folder = folder
        self.duty_hi = duty_hi
        self.commands = []

    def send(self, commands):
        self.commands.append(commands)
        pause = float(next(command for command in commands if command.startswith("stop when")).split()[-1])
        name = commands[-1].split()[1]
        times = np.arange(0.0, pause + 50e-12, 10e-12)
        columns = []
        for probe in clock.PROBES:
            values = [self.duty_hi(moment) for moment in times] if probe == "duty_hi" else np.zeros_like(times)
            columns += [times, np.asarray(values)]
        np.savetxt(self.folder / name, np.column_stack(columns))
        return ""


def test_tail_is_one_period_while_the_clock_runs_and_longer_while_it_is_stopped(tmp_path):
    transient = clock.Transient(PausedSimulator(tmp_path), 1.8)
    transient.run([Segment("running", 3, 45.0)])
    assert transient.segments[-1].periods == clock.RUNNING_TAIL_PERIODS
    transient.run([Segment("stopped", 2, None)])
    assert transient.segments[-1].periods == clock.STOPPED_TAIL_PERIODS
    assert clock.STOPPED_TAIL_PERIODS * PERIOD > clock.MAX_STEP
    found, _ = clock.windows(transient.segments)
    assert found["stopped"][0] == pytest.approx((3 + clock.RUNNING_TAIL_PERIODS) * PERIOD)
    assert "tran" in transient.session.commands[0][-2] and transient.session.commands[1][-2] == "resume"


@pytest.mark.parametrize("bits", [(1, 0), (0, 1)])
def test_decisions_run_back_to_back_and_each_is_read_in_its_own_window(tmp_path, bits):
    length = (clock.ZERO_PERIODS + clock.COMPARE_PERIODS + clock.READ_PERIODS) * PERIOD
    simulator = PausedSimulator(tmp_path, lambda moment: 1.8 * bits[min(int(moment // length), 1)])
    transient = clock.Transient(simulator, 1.8)
    requests = [("first", 0, 0, 0.9, 0.9), ("second", 5, 1, 0.91, 0.89)]
    assert clock.decide(transient, requests) == list(bits)
    assert len(simulator.commands) == 1


def test_decision_fails_on_a_level_between_the_rails(tmp_path):
    transient = clock.Transient(PausedSimulator(tmp_path, lambda moment: 0.9), 1.8)
    with pytest.raises(MeasureError):
        clock.decide(transient, [("only", 0, 0, 0.9, 0.9)])


def test_session_runs_steps_and_fails_on_an_ngspice_error(tmp_path):
    deck = "* session test\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\n.endc\n.end\n"
    session = clock.Session(tmp_path, "session", deck)
    try:
        output = session.send(["op", "print v(a)"])
        assert "v(a) = 1.000000e+00" in output
        running = session.cpu_now()
        assert running >= 0
        assert "* ngspice cpu" in (tmp_path / "session.log").read_text()
        with pytest.raises(BenchError):
            session.send(["let broken = v(nowhere)"])
    finally:
        session.kill()
    assert session.cpu is not None and session.cpu >= running
