import numpy as np
import pytest

from tellen import driver, measure
from tellen.bench import BenchError

VDD = 1.8


# searches

COARSE_FINE = 16
SETTINGS = {"coarse_fine": COARSE_FINE, "cal_limit": 63, "cal_default": 96, "cal_settle": 64}


def decisions_for(search, swap, target, coarse_fine=COARSE_FINE):
    """Decisions of an ideal comparator that asks for a higher code below `target` (index scale for cal)."""
    width = driver.WIDTHS[search]
    code, steps = 0, []
    for position in range(width - 1, -1, -1):
        trial = code | (1 << position)
        point = driver.sar_point(search, trial, position, coarse_fine)
        value = driver.cal_index(point) if search == "cal" else point
        rises = value < target
        high = rises != bool(swap)
        steps.append((position, point, VDD if high else 0.0))
        if rises:
            code = trial
    return steps


@pytest.mark.parametrize("swap", [0, 1])
def test_rtrim_replay_reaches_the_target(swap):
    assert driver.replay("rtrim", swap, decisions_for("rtrim", swap, 29), VDD, COARSE_FINE) == 28


@pytest.mark.parametrize("swap", [0, 1])
def test_cal_replay_tries_coarse_bits_at_fine_16(swap):
    # below index 80: coarse 2 at fine 16 reads high, coarse 1 at fine 16 low, so coarse 1 is kept
    steps = decisions_for("cal", swap, 80)
    assert [point for _, point, _ in steps[:3]] == [128 + 16, 64 + 16, 64 + 32]
    assert driver.replay("cal", swap, steps, VDD, COARSE_FINE) == 64 + 47


def test_cal_search_just_below_a_coarse_boundary_stays_off_the_fine_ends():
    # just below index 64 the trial at coarse 1 fine 16 reads low, so coarse 1 is kept and fine ends
    # at 31; a trial at fine 32 (index 64) reads high, keeps coarse 0 and ends at fine 63
    code = driver.replay("cal", 0, decisions_for("cal", 0, 63.5), VDD, COARSE_FINE)
    assert code == 64 + 31
    assert driver.cal_faults(code, code, 63) == []
    assert driver.replay("cal", 0, decisions_for("cal", 0, 63.5, 32), VDD, 32) == 63


def test_swap_high_reads_the_comparator_inverted():
    assert driver.replay("rtrim", 1, decisions_for("rtrim", 1, 40), VDD, COARSE_FINE) == 39
    # SWAP-high levels read as SWAP low steer the search off the probes that were made
    with pytest.raises(BenchError):
        driver.replay("rtrim", 0, decisions_for("rtrim", 1, 40), VDD, COARSE_FINE)


def test_replay_rejects_a_coarse_trial_at_another_fine_code():
    with pytest.raises(BenchError):
        driver.replay("cal", 0, decisions_for("cal", 0, 80), VDD, 32)


def test_replay_rejects_a_probe_out_of_order():
    steps = decisions_for("rtrim", 0, 29)
    steps[2] = (steps[2][0], steps[2][1] + 1, steps[2][2])
    with pytest.raises(BenchError):
        driver.replay("rtrim", 0, steps, VDD, COARSE_FINE)


def test_replay_rejects_an_undecided_comparator():
    steps = decisions_for("rtrim", 0, 29)
    steps[3] = (steps[3][0], steps[3][1], 0.9)
    with pytest.raises(BenchError):
        driver.replay("rtrim", 0, steps, VDD, COARSE_FINE)


def test_replay_rejects_missing_decisions():
    with pytest.raises(BenchError):
        driver.replay("cal", 0, decisions_for("cal", 0, 100)[:7], VDD, COARSE_FINE)


def test_cal_mean_on_the_index_scale_in_both_orders():
    assert driver.cal_mean(97, 95) == 96
    assert driver.cal_mean(95, 97) == 96
    # index 81 and 79: the mean 80 goes in coarse 2 at fine 16, not at the codes' mean 128
    assert driver.cal_mean(145, 111) == 144
    assert driver.cal_mean(111, 145) == 144
    # index 63 does not reach coarse 2, so it goes in coarse 1
    assert driver.cal_mean(64 + 10, 128 + 20) == 64 + 31
    assert driver.cal_mean(128 + 20, 64 + 10) == 64 + 31


def test_cal_faults_end_codes_and_limit():
    assert driver.cal_faults(128 + 20, 128 + 40, 63) == []
    assert driver.cal_faults(128 + 63, 128 + 60, 63)
    assert driver.cal_faults(128 + 60, 128 + 63, 63)
    assert driver.cal_faults(128 + 0, 128 + 30, 63)
    assert driver.cal_faults(64 + 16, 128 + 40, 12)
    assert driver.cal_faults(128 + 40, 64 + 16, 12)
    assert driver.cal_faults(64 + 16, 128 + 40, 63) == []
    assert driver.rtrim_faults(0, 2)
    assert driver.rtrim_faults(30, 31) == []


DECISION_LINES = ("  assign decide = sampling && armed && phase == 3'd3;\n"
                  "      zcmp_sync  <= {zcmp_sync[0], zcmp};\n"
                  "      zcal_clk <= zcal_run && (phase + 3'd1 >= 3'd4);\n"
                  "      else if (!armed && sampling && phase == 3'd7)\n")


def test_sequencer_settings_from_the_rtl(tmp_path):
    (tmp_path / "regs.sv").write_text("      cal_limit       <= 6'd63;\n      cal_default     <= 8'h60;\n"
                                      "      cal_settle      <= 16'd64;\n"
                                      "          cal_limit <= pwdata[5:0];\n          cal_settle <= pwdata[15:0];\n")
    (tmp_path / "seq.sv").write_text("  localparam logic [5:0] COARSE_TRIAL_FINE = 6'd16;\n" + DECISION_LINES)
    settings = driver.sequencer_settings(tmp_path / "regs.sv", tmp_path / "seq.sv")
    assert settings == {"coarse_fine": 16, "cal_limit": 63, "cal_default": 0x60, "cal_settle": 64}
    # without the decision timing that the trial time is derived from, the settings are refused
    (tmp_path / "seq.sv").write_text("  localparam logic [5:0] COARSE_TRIAL_FINE = 6'd16;\n")
    with pytest.raises(BenchError):
        driver.sequencer_settings(tmp_path / "regs.sv", tmp_path / "seq.sv")


def test_sequencer_settings_fail_without_a_reset_value(tmp_path):
    (tmp_path / "regs.sv").write_text("      cal_default     <= 8'h60;\n")
    (tmp_path / "seq.sv").write_text("  localparam logic [5:0] COARSE_TRIAL_FINE = 6'd16;\n")
    with pytest.raises(BenchError):
        driver.sequencer_settings(tmp_path / "regs.sv", tmp_path / "seq.sv")
    # a zero or missing settle count fails too
    for settle in ("16'd0", ""):
        text = "      cal_limit       <= 6'd63;\n      cal_default     <= 8'h60;\n"
        if settle:
            text += f"      cal_settle      <= {settle};\n"
        (tmp_path / "regs.sv").write_text(text)
        with pytest.raises(BenchError):
            driver.sequencer_settings(tmp_path / "regs.sv", tmp_path / "seq.sv")
    with pytest.raises(BenchError):
        driver.sequencer_settings(tmp_path / "missing.sv", tmp_path / "seq.sv")


def test_sequencer_settings_of_the_project_parse():
    settings = driver.sequencer_settings()
    assert set(settings) == {"coarse_fine", "cal_limit", "cal_default", "cal_settle"}
    assert settings["cal_settle"] * driver.LOGIC_PERIOD >= 24e-9


def trial_lines(decide, times, step=None):
    """Trial timing and one rtrim decision at each of `times`."""
    step = decide + 8e-9 if step is None else step
    return {"trial": [[f"{decide:.6e}", f"{step:.6e}"]],
            "decision": [["rtrim", "25", "0", "5", "32", "1.8", "0.001", f"{when:.6e}"] for when in times]}


def test_deciding_edge_of_the_sequencer():
    # 64 cycles: settle out at 64, armed at 68 (phase 7), decision at 72 on the ZCMP sampled at 70,
    # which the rising zcal_clk edge at 64 set
    assert driver.deciding_edge_cycles(64) == 64
    assert driver.decision_time(SETTINGS) == pytest.approx(512e-9)
    # the edge waits for the next arming phase: 65 to 67 still decide on the edge at 64, 68 on 72
    assert [driver.deciding_edge_cycles(n) for n in (60, 65, 67, 68, 72)] == [64, 64, 64, 72, 72]
    with pytest.raises(BenchError):
        driver.deciding_edge_cycles(0)


def test_decision_timing_is_read_from_the_rtl():
    text = driver.SEQUENCER.read_text()
    driver.check_decision_timing(text)
    # a sequencer that decides in another phase or clocks zcal the other way round is caught
    with pytest.raises(BenchError):
        driver.check_decision_timing(text.replace("phase == 3'd3;", "phase == 3'd5;"))
    with pytest.raises(BenchError):
        driver.check_decision_timing(text.replace("(phase + 3'd1 >= 3'd4)", "(phase + 3'd1 < 3'd4)"))


def test_trials_hold_the_chip_time():
    # latch edges at 512 ns and then every 520 ns, each read 8 ns later at the next code change
    times = [520.2e-9, 1040.1e-9, 1560.3e-9]
    assert driver.check_trials(trial_lines(512e-9, times), SETTINGS) == pytest.approx(512e-9)
    # a read that one largest step of the transient put 3.46 ns late still counts
    assert driver.check_trials(trial_lines(512e-9, [520.2e-9, 1043.46e-9, 1563.5e-9]), SETTINGS) == pytest.approx(512e-9)
    # the trial of the deck before (512 ns of held auto-zero, 24 more and 32 of compare) is caught,
    # and so is half the settle
    with pytest.raises(BenchError):
        driver.check_trials(trial_lines(568e-9, [582.2e-9, 1158.1e-9], step=576e-9), SETTINGS)
    with pytest.raises(BenchError):
        driver.check_trials(trial_lines(256e-9, [264.2e-9, 528.1e-9]), SETTINGS)


def test_trials_reject_a_read_off_its_time():
    # read before its read time, or so late that the next trial is cut short
    for times in ([520.2e-9, 1039.9e-9], [520.2e-9, 1057.5e-9]):
        with pytest.raises(BenchError):
            driver.check_trials(trial_lines(512e-9, times), SETTINGS)
    # a read whose trial would last longer than the chip's: code changed before the previous read time
    with pytest.raises(BenchError):
        driver.check_trials(trial_lines(512e-9, [519.0e-9, 1040.1e-9]), SETTINGS)
    with pytest.raises(BenchError):
        driver.check_trials({"trial": [], "decision": []}, SETTINGS)
    with pytest.raises(BenchError):
        driver.check_trials({"trial": [["5.12e-07", "5.2e-07"]], "decision": []}, SETTINGS)


def cal_lines(code0, code1, applied, mean, failed):
    lines = {"decision": [], "result": [], "code": [["rtrim", "25", "29"]]}
    for swap, code in ((0, code0), (1, code1)):
        for position, point, zcmp in decisions_for("cal", swap, driver.cal_index(code) + 0.5):
            lines["decision"].append(["cal", "25", str(swap), str(position), str(point), str(zcmp), "0", "0"])
        lines["result"].append(["cal", "25", str(swap), str(code)])
        for position, point, zcmp in decisions_for("rtrim", swap, 29.5):
            lines["decision"].append(["rtrim", "25", str(swap), str(position), str(point), str(zcmp), "0", "0"])
        lines["result"].append(["rtrim", "25", str(swap), "29"])
    lines["code"].append(["cal", "25", str(applied), str(mean), str(failed)])
    return lines


def test_calibration_applies_the_mean_when_it_passes():
    codes, faults = driver.calibration(cal_lines(97, 95, 96, 96, 0), VDD, SETTINGS)
    assert codes[("cal", "25")] == (97, 95, 96)
    assert faults == []


def test_sample_at_a_hot_corner_has_only_the_corner_search():
    lines = cal_lines(97, 95, 96, 96, 0)
    for kind in ("decision", "result", "code"):
        for fields in lines[kind]:
            if fields[0] == "cal":
                fields[1] = "105"
    codes, faults = driver.calibration(lines, VDD, SETTINGS)
    assert set(codes) == {("rtrim", "25"), ("cal", "105")}
    assert codes[("cal", "105")] == (97, 95, 96) and faults == []


def test_failed_calibration_is_measured_at_the_register_default():
    # SWAP low ends at fine 63; the mean would have been 249
    codes, faults = driver.calibration(cal_lines(255, 242, 96, 249, 1), VDD, SETTINGS)
    assert codes[("cal", "25")] == (255, 242, 96)
    assert [search for search, _ in faults] == ["cal"]
    # a deck that applies the mean of a failed search, or misses the failure, is caught
    with pytest.raises(BenchError):
        driver.calibration(cal_lines(255, 242, 249, 249, 1), VDD, SETTINGS)
    with pytest.raises(BenchError):
        driver.calibration(cal_lines(255, 242, 96, 249, 0), VDD, SETTINGS)


# small-signal probe

def probe_trace(resistance, reactance_ohm=0.0, offset=0.9, extra=None):
    time = np.linspace(0, 400e-9, 8001)
    current = 200e-6 * np.sin(2 * np.pi * driver.PROBE_HZ * time)
    impedance = resistance + 1j * reactance_ohm
    phasor = 200e-6 * impedance * np.exp(1j * 2 * np.pi * driver.PROBE_HZ * time)
    voltage = offset + np.imag(phasor)
    if extra is not None:
        voltage = voltage + extra(time)
    return time, voltage, current


def test_probe_resistance_known_answer():
    time, voltage, current = probe_trace(48.0)
    assert driver.probe_resistance(time, voltage, current, 50e-9) == pytest.approx(48.0, rel=1e-4)


def test_probe_resistance_takes_the_real_part_of_the_admittance():
    time, voltage, current = probe_trace(50.0, reactance_ohm=20.0)
    expected = 1 / np.real(1 / (50 + 20j))
    assert driver.probe_resistance(time, voltage, current, 100e-9) == pytest.approx(expected, rel=1e-4)


def test_probe_ignores_a_constant_level():
    time, voltage, current = probe_trace(52.0, offset=0.2)
    assert driver.probe_resistance(time, voltage, current, 0.0) == pytest.approx(52.0, rel=1e-4)


def test_probe_rejects_a_sign_error():
    time, voltage, current = probe_trace(50.0)
    with pytest.raises(measure.MeasureError):
        driver.probe_resistance(time, voltage, -current, 50e-9)


def test_probe_rejects_a_window_outside_the_trace():
    time, voltage, current = probe_trace(50.0)
    with pytest.raises(measure.MeasureError):
        driver.probe_resistance(time, voltage, current, 350e-9)


def test_slot_windows_are_the_last_period_of_each_pad():
    # every code: 400 ns slots, P read from 150 ns and N from 300 ns
    assert driver.slot_windows(0) == pytest.approx((150e-9, 300e-9))
    assert driver.slot_windows(2) == pytest.approx((950e-9, 1100e-9))
    # end states: 600 ns slots from their start, P read from 350 ns and N from 500 ns
    assert driver.slot_windows(2, ends=True) == pytest.approx((1550e-9, 1700e-9))
    start = driver.ends_start(False)
    assert start == pytest.approx(96 * 400e-9) and driver.ends_start(True) == 0
    assert driver.slot_windows(1, True, start) == pytest.approx((start + 950e-9, start + 1100e-9))


# code states, extremes and swing

def grid_states(rout):
    """Every code state at both levels, with output resistance rout(data, amp, post, side)."""
    return [{"data": data, "amp": amp, "post": post, "rout_p": rout(data, amp, post, "p"),
             "rout_n": rout(data, amp, post, "n"), "level": 0.0, "supply": 0.0}
            for data, amp, post in sorted(driver.code_states(False))]


def smooth_rout(data, amp, post, side):
    # rises with amp, falls with post, pad high above pad low: extremes at the ends
    high = (side == "p") == (data == 1)
    return 50.0 + (1.0 if high else -1.0) * (0.3 * amp + 0.1 * (11 - post))


def test_code_states_all_and_ends():
    assert len(driver.code_states(False)) == 192
    ends = driver.code_states(True)
    assert len(ends) == 12
    assert {(amp, post) for _, amp, post in ends} == {(0, 0), (0, 11), (6, 0), (6, 11), (7, 0), (7, 11)}


def dip_at(dip_amp):
    def rout(data, amp, post, side):
        value = smooth_rout(data, amp, post, side)
        low = (side == "p") != (data == 1)
        return value - 1.0 if low and amp == dip_amp and post == 0 else value
    return rout


def test_a_dip_at_amp_6_is_an_end_and_at_amp_5_is_inside():
    figures, _ = driver.extreme_figures(grid_states(dip_at(6)))
    assert figures["rout_extreme_inside_codes"] == 0
    # amp 6, post 0 at the low pad, 50 - 1.8 - 1.1 - 1.0, against the inside's amp 7, post 1
    assert figures["rout_low_end_margin_ohm"] == pytest.approx(0.8)
    figures, notes = driver.extreme_figures(grid_states(dip_at(5)))
    assert figures["rout_extreme_inside_codes"] == 1
    # amp 5, post 0 at the low pad: 50 - 1.5 - 1.1 - 1.0 against the ends' 50 - 3.2
    assert figures["rout_low_end_margin_ohm"] == pytest.approx(-0.4)
    assert "amp 5, post 0" in notes[0]


def test_extremes_at_the_ends_pass():
    figures, notes = driver.extreme_figures(grid_states(smooth_rout))
    assert figures["rout_extreme_inside_codes"] == 0
    # lowest 50 - 3.2 at amp 7, post 0; next inside 50 - 3.1 (amp 7, post 1) or 50 - 2.9 (amp 6, post 0)
    assert figures["rout_low_end_margin_ohm"] == pytest.approx(0.1)
    assert figures["rout_high_end_margin_ohm"] == pytest.approx(0.1)
    assert "amp 7, post 0" in notes[0] and "amp 7, post 0" in notes[1]


@pytest.mark.parametrize("low", [True, False])
def test_extreme_inside_the_codes_counts(low):
    def rout(data, amp, post, side):
        value = smooth_rout(data, amp, post, side)
        if (data, amp, post, side) == (1, 4, 6, "p"):
            value = 40.0 if low else 60.0
        return value
    figures, notes = driver.extreme_figures(grid_states(rout))
    assert figures["rout_extreme_inside_codes"] == 1
    margin = "rout_low_end_margin_ohm" if low else "rout_high_end_margin_ohm"
    other = "rout_high_end_margin_ohm" if low else "rout_low_end_margin_ohm"
    # the ends reach 46.8 and 53.2 ohm
    assert figures[margin] == pytest.approx(40.0 - 46.8 if low else 53.2 - 60.0)
    assert figures[other] == pytest.approx(0.1)
    assert "amp 4, post 6, data 1, pad P" in notes[0 if low else 1]


def test_extremes_both_inside_count_two_and_a_tie_counts_none():
    def rout(data, amp, post, side):
        if (data, amp, post, side) == (0, 3, 5, "n"):
            return 70.0
        if (data, amp, post, side) == (1, 2, 9, "n"):
            return 30.0
        return smooth_rout(data, amp, post, side)
    assert driver.extreme_figures(grid_states(rout))[0]["rout_extreme_inside_codes"] == 2
    # an inside state equal to the ends' extreme is no extreme beyond them
    tie = lambda data, amp, post, side: 50.0
    assert driver.extreme_figures(grid_states(tie))[0]["rout_extreme_inside_codes"] == 0


def test_extremes_need_both_groups():
    ends_only = [state for state in grid_states(smooth_rout) if driver.is_end(state)]
    with pytest.raises(BenchError):
        driver.extreme_figures(ends_only)


def swing_states(high, low):
    return [{"data": 1, "amp": 7, "post": 0, "level": high}, {"data": 0, "amp": 7, "post": 0, "level": low},
            {"data": 1, "amp": 7, "post": 11, "level": 0.1}, {"data": 1, "amp": 0, "post": 0, "level": 0.2}]


def test_swing_known_answer():
    # pad high less pad low of 0.35 V each way is 700 mVppd
    assert driver.swing_mvppd(swing_states(0.35, -0.35)) == pytest.approx(700.0)
    assert driver.swing_mvppd(swing_states(0.36, -0.34)) == pytest.approx(700.0)


def test_swing_rejects_a_swapped_sign_or_a_missing_level():
    with pytest.raises(measure.MeasureError):
        driver.swing_mvppd(swing_states(-0.35, 0.35))
    with pytest.raises(measure.MeasureError):
        driver.swing_mvppd(swing_states(0.35, -0.35)[::2])


def level_trace(transition, level_slot=100e-9):
    """Log lines and traces of the transition slots, one a post code in the deck's order."""
    lines, time, diff, stop = {"level": []}, [0.0], [0.0], 0.0
    for post in range(12):
        value = transition[post]
        time += [stop + 1e-9, stop + level_slot]
        diff += [value, value]
        stop += level_slot
        lines["level"].append(["transition", str(post), f"{stop:.6e}"])
    time, diff = np.array(time + [stop + 1e-9]), np.array(diff + [diff[-1]])
    return lines, time, {"padp": diff / 2, "padn": -diff / 2}


def test_transition_levels_by_post():
    transition = {post: 0.35 + 0.001 * post for post in range(12)}
    lines, time, traces = level_trace(transition)
    assert driver.transition_levels(lines, time, traces) == pytest.approx(transition)


def test_steady_levels_come_from_the_every_code_states_at_amp_7():
    states = [{"data": 1, "amp": amp, "post": post, "level": 0.35 - 0.01 * post - 0.04 * (7 - amp)}
              for amp in driver.AMPS for post in driver.POSTS]
    steady = driver.steady_levels(states)
    assert steady == pytest.approx({post: 0.35 - 0.01 * post for post in range(12)})
    decibels = driver.deemphasis_db(steady, {post: 0.35 for post in range(12)})
    assert decibels[11] == pytest.approx(20 * np.log10(0.35 / 0.24))
    with pytest.raises(BenchError):
        driver.steady_levels([state for state in states if state["post"] != 5])


def test_transition_levels_reject_repeats_and_other_kinds():
    lines, time, traces = level_trace({p: 0.35 for p in range(12)})
    lines["level"].append(list(lines["level"][0]))
    with pytest.raises(BenchError):
        driver.transition_levels(lines, time, traces)
    lines["level"][-1] = ["steady", "3", lines["level"][0][2]]
    with pytest.raises(BenchError):
        driver.transition_levels(lines, time, traces)


def test_swing_at_every_amp_code():
    # 0.05 V a code from 0.1 V at amp 0; the end amps have both levels in the end states, 1 mV apart
    # from the mirror, so each figure shows where it came from
    every = driver.mirrored([{"data": 1, "amp": amp, "post": 0, "level": 0.1 + 0.05 * amp, "rout_p": 50.0,
                              "rout_n": 50.0} for amp in driver.AMPS])
    ends = [{"data": data, "amp": amp, "post": 0, "level": (1 if data else -1) * (0.101 + 0.05 * amp)}
            for amp in driver.END_AMPS for data in (0, 1)]
    figures = driver.swing_figures(every, ends)
    assert sorted(figures) == sorted(f"swing_amp{amp}_mvppd" for amp in driver.AMPS)
    for amp in driver.AMPS:
        due = 2 * (0.101 if amp in driver.END_AMPS else 0.1) + 0.1 * amp
        assert figures[f"swing_amp{amp}_mvppd"] == pytest.approx(due * 1e3)


def test_supply_variation_needs_every_amp_code():
    states = [{"data": data, "amp": amp, "post": post, "supply": 10e-3 + 1e-5 * amp * (1 + data)}
              for data, amp, post in driver.code_states(False)]
    # data 1: 10.00 to 10.14 mA, mean 10.07
    assert driver.supply_variation(states) == pytest.approx(0.14 / 10.07 * 100)
    ends = [state for state in states if driver.is_end(state)]
    with pytest.raises(BenchError):
        driver.supply_variation(ends)


# de-emphasis and supply

def test_deemphasis_known_answer():
    steady = {code: 0.35 * (40 - 2 * code) / 40 for code in range(12)}
    transition = {code: 0.35 for code in range(12)}
    decibels = driver.deemphasis_db(steady, transition)
    assert decibels[0] == pytest.approx(0.0, abs=1e-9)
    assert decibels[11] == pytest.approx(20 * np.log10(40 / 18), rel=1e-9)
    span, step = driver.deemphasis_figures(decibels)
    assert span == pytest.approx(6.936, abs=1e-3)
    assert step == pytest.approx(20 * np.log10(20 / 18), rel=1e-9)


def test_deemphasis_step_catches_swapped_groups_in_both_orders():
    # groups of 2 and 4 swapped: post code k drives these many slices
    slices = [0, 1, 4, 5, 2, 3, 6, 7, 8, 9, 12, 13]
    for order in (slices, slices[::-1]):
        decibels = [20 * np.log10(40 / (40 - 2 * count)) for count in order]
        span, step = driver.deemphasis_figures(decibels)
        assert step == pytest.approx(20 * np.log10(22 / 16), rel=1e-9)
        assert span == pytest.approx(20 * np.log10(40 / 14), rel=1e-9)


def test_deemphasis_rejects_missing_codes():
    steady = {code: 0.3 for code in range(12)}
    transition = {code: 0.35 for code in range(11)}
    with pytest.raises(measure.MeasureError):
        driver.deemphasis_db(steady, transition)


def test_deemphasis_rejects_a_negative_level():
    with pytest.raises(measure.MeasureError):
        driver.deemphasis_db({0: 0.3, 1: -0.2}, {0: 0.3, 1: 0.3})


def test_variation_known_answer_both_orders():
    assert driver.variation_pct([10.0, 10.2, 10.4, 10.6, 10.8, 11.0, 11.2, 11.4]) == pytest.approx(1.4 / 10.7 * 100)
    assert driver.variation_pct([11.4, 10.0]) == pytest.approx(1.4 / 10.7 * 100)


def test_variation_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        driver.variation_pct([10.0])
    with pytest.raises(measure.MeasureError):
        driver.variation_pct([10.0, float("nan")])


# the log

def test_parse_log_keeps_echoed_lines_by_kind():
    log = "noise\ndecision rtrim 25 0 5 32 1.8 0.001 7e-08\nresult rtrim 25 0 28\n"
    lines = driver.parse_log(log)
    assert lines["decision"] == [["rtrim", "25", "0", "5", "32", "1.8", "0.001", "7e-08"]]
    assert lines["result"] == [["rtrim", "25", "0", "28"]]


def test_parse_log_rejects_a_garbled_line():
    with pytest.raises(BenchError):
        driver.parse_log("decision rtrim 0 5 32\n")
    # a state line without its pass, or a slot line of the bench before, is caught
    with pytest.raises(BenchError):
        driver.parse_log("state 3 1 7 0 0 0\n")
    with pytest.raises(BenchError):
        driver.parse_log("slot 4e-07 1e-07 1e-07\n")
    lines = driver.parse_log("states 0 96\nstate 0 3 1 0 3 0 0\n")
    assert lines["states"] == [["0", "96"]] and lines["state"] == [["0", "3", "1", "0", "3", "0", "0"]]


def test_headroom_orders_pads_by_level_in_both_states():
    lines = {"headroom": [
        ["1", "p", "0.99", "0.27", "0.0", "0.83", "0.14", "0.15"],
        ["1", "n", "0.65", "0.25", "0.15", "0.48", "0.18", "0.46"],
        ["0", "p", "0.64", "0.26", "0.14", "0.47", "0.17", "0.45"],
        ["0", "n", "0.98", "0.28", "0.0", "0.82", "0.13", "0.16"],
    ]}
    figures = driver.headroom_figures(lines)
    assert figures["margin_tail_mv"] == pytest.approx(250)
    assert figures["margin_sink_pad_low_mv"] == pytest.approx(470)
    assert figures["margin_sink_pad_high_mv"] == pytest.approx(820)
    assert figures["margin_switch_pad_low_mv"] == pytest.approx(140)
    assert figures["margin_psource_pad_high_mv"] == pytest.approx(130)


def test_headroom_rejects_a_missing_side():
    with pytest.raises(BenchError):
        driver.headroom_figures({"headroom": [["1", "p", "1", "0", "0", "0", "0", "0"]] * 4})


def probe_columns(time, on_p, on_n, r_p, r_n):
    phase = np.sin(2 * np.pi * driver.PROBE_HZ * time)
    current_p = np.where(on_p, 200e-6 * phase, 0.0)
    current_n = np.where(on_n, 200e-6 * phase, 0.0)
    return [0.9 + r_p * current_p, 0.6 + r_n * current_n, current_p, current_n]


def write_columns(path, time, columns):
    rows = ["  ".join(f"{t:.9e} {value[index]:.9e}" for value in columns) for index, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def write_probe_file(path, resistances):
    """wrdata-style file of three slots: P then N probe in each, pad resistances given per slot and side."""
    time = np.linspace(0, 3 * driver.SLOT, 9001)
    slot = np.minimum((time // driver.SLOT).astype(int), 2)
    within = time - slot * driver.SLOT - driver.SETTLE
    on_p = (within >= 0) & (within < 1.5 * driver.PERIOD)
    on_n = within >= 1.5 * driver.PERIOD
    r_p = np.array([resistances[index][0] for index in slot])
    r_n = np.array([resistances[index][1] for index in slot])
    write_columns(path, time, probe_columns(time, on_p, on_n, r_p, r_n))


@pytest.mark.parametrize("order", [0, 1])
def test_frozen_figures_take_min_and_max_over_sides_and_levels(tmp_path, order):
    slots = [(51.0, 49.0), (0.0, 0.0), (48.0, 53.0)]
    if order:
        slots = [(53.0, 48.0), (0.0, 0.0), (49.0, 51.0)]
    write_probe_file(tmp_path / "frozen.txt", slots)
    low, high = driver.frozen_figures(tmp_path / "frozen.txt")
    assert low == pytest.approx(48.0, rel=1e-3)
    assert high == pytest.approx(53.0, rel=1e-3)


def test_frozen_runs_only_where_the_figure_is_due():
    nominal = driver.parse_log("frozen -20\nfrozen 105\n")
    assert driver.frozen_temps(nominal, True) == [-20, 105]
    assert driver.frozen_temps(driver.parse_log(""), False) == []
    # a sample that ran them, or a nominal run that missed one, is caught
    with pytest.raises(BenchError):
        driver.frozen_temps(nominal, False)
    with pytest.raises(BenchError):
        driver.frozen_temps(driver.parse_log("frozen 105\n"), True)


def test_frozen_figures_fail_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        driver.frozen_figures(tmp_path / "frozen_105.txt")


def test_process_cpu_seconds_of_a_gone_process_is_none():
    import os
    assert driver.process_cpu_seconds(os.getpid()) >= 0
    assert driver.process_cpu_seconds(2 ** 22 + 12345) is None


def test_phases_after_the_last_poll_end_at_the_total():
    log = "loaded\nstates 0 96\nstates 1 4\nsettle 1 4\nlevel transition 0 4.4e-05\ngrid 4.6e-05\nfinished\n"
    marks = {"grid_load": 10.0, "grid_every": 200.0}
    closed = driver.close_phases(log, marks, 320.0, driver.GRID_PHASES)
    assert closed["end_states"] == 320.0 and closed["levels"] == 320.0 and closed["check"] == 320.0
    assert closed["grid_every"] == 200.0
    # a phase whose line never came stays out, and the every-code pass does not end at its own start
    assert "frozen" not in closed
    assert "grid_every" not in driver.close_phases("loaded\nstates 0 96\n", {}, 9.0, driver.GRID_PHASES)
    assert "end_states" not in driver.close_phases("loaded\n", marks, 320.0, driver.GRID_PHASES)
    # a sample's end states run from the netlist to the grid line, the operating point included
    sample = "loaded\nstates 1 12\nsettle 1 6\ngrid 7.9e-06\nfinished\n"
    closed = driver.close_phases(sample, {"grid_load": 4.0}, 35.0, driver.SAMPLE_GRID_PHASES)
    assert closed == {"grid_load": 4.0, "end_states": 35.0}
    log = "decision rtrim 25\ncode rtrim 25 29\ncalibrated\nbias_ref 0.7 0.7 -0.8\nfinished\n"
    closed = driver.close_phases(log, {"load_and_op": 5.0}, 40.0, driver.CALIBRATE_PHASES)
    assert closed == {"load_and_op": 5.0, "rtrim": 40.0, "cal": 40.0, "cal_end": 40.0}


def bias_lines(*values):
    return {"bias_ref": [[f"{value:.10e}" for value in values]]}


def test_bias_draw_agrees_between_sessions():
    same = driver.same_bias_draw(bias_lines(0.7012, 0.7034, -0.8121), bias_lines(0.7012, 0.7034, -0.8121 + 2e-6))
    assert same == pytest.approx(2e-6)
    # another draw moves a threshold by millivolts, in either session
    with pytest.raises(BenchError):
        driver.same_bias_draw(bias_lines(0.7012, 0.7034, -0.8121), bias_lines(0.7012, 0.7064, -0.8121))
    with pytest.raises(BenchError):
        driver.same_bias_draw(bias_lines(0.7042, 0.7034, -0.8121), bias_lines(0.7012, 0.7034, -0.8121))
    with pytest.raises(BenchError):
        driver.same_bias_draw({"bias_ref": []}, bias_lines(0.7012, 0.7034, -0.8121))


def test_decks_put_bias_ref_first():
    for deck in (driver.CALIBRATE_DECK, driver.GRID_DECK):
        instances = [line.split()[0].lower() for line in deck.read_text().splitlines()
                     if line[:1].lower() == "x"]
        assert instances[0] == "xbias", deck.name


def test_slot_check_known_answer_and_mismatch():
    nominal = ["4e-07", "1e-07", "6e-07", "3e-07", "3.84e-05", "1e-07"]
    driver.check_slot({"slot": [nominal]})
    # the end states start at once in a sample, after every code in a nominal run
    driver.check_slot({"slot": [nominal[:4] + ["0"] + nominal[5:]]}, ends=True)
    with pytest.raises(BenchError):
        driver.check_slot({"slot": [nominal]}, ends=True)
    # a shorter slot, a short level slot or short end-state settling
    for position, value in ((0, "2.5e-07"), (5, "5e-08"), (3, "1e-07")):
        wrong = list(nominal)
        wrong[position] = value
        with pytest.raises(BenchError):
            driver.check_slot({"slot": [wrong]})
    with pytest.raises(BenchError):
        driver.check_slot({"slot": []})


def test_check_takes_the_largest_difference_either_way():
    states = [{"data": 1, "amp": 7, "post": 0, "rout_p": 52.9, "rout_n": 48.9},
              {"data": 0, "amp": 0, "post": 11, "rout_p": 49.0, "rout_n": 52.0},
              {"data": 1, "amp": 4, "post": 6, "rout_p": 52.5, "rout_n": 48.5}]
    rows = [["1", "7", "0", "52.8", "48.8"], ["0", "0", "11", "49.3", "52.0"], ["1", "4", "6", "52.5", "48.4"]]
    assert driver.check_figures({"check": rows}, states) == pytest.approx(-0.3)
    rows[1][3] = "48.7"
    assert driver.check_figures({"check": rows}, states) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        driver.check_figures({"check": rows[:2]}, states)
    with pytest.raises(BenchError):
        driver.check_figures({"check": [rows[0], rows[1], ["1", "5", "5", "50", "50"]]}, states)


def test_schematic_devices_are_told_from_an_extracted_driver(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt bias_ref A B\nXMFP a b c d model\n.ends\n"
                         ".subckt tx_driver OUTP OUTN\nXMFP VDDDRV GP OUTP OUTP lvt W=72\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt tx_driver OUTP OUTN\nX0 VDDDRV gp OUTP OUTP lvt w=3 m=24\n.ends\n"
                         ".subckt zcal A\nXMFP a b c d model\n.ends\n")
    assert driver.has_schematic_devices(schematic)
    assert not driver.has_schematic_devices(extracted)
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt zcal A\nXMFP a b c d model\n.ends\n")
    with pytest.raises(BenchError):
        driver.has_schematic_devices(missing)


# every code on the P pad, the ends on both pads, and the mirror between them

def grid_run(rout, ends=False):
    """State lines and traces of a grid run. rout(data, amp, post, side) gives each pad's resistance; the
    every-code pass (nominal runs only) probes the P pad, the end-state pass both pads."""
    start_time = driver.ends_start(ends)
    lines = {"state": []}
    segments = []
    if not ends:
        order = [(1, amp, post) for amp in driver.AMPS for post in driver.POSTS]
        for index, state in enumerate(order):
            lines["state"].append(["0", str(index), *map(str, state), "0", "0"])
            segments.append((index * driver.SLOT, driver.SLOT, driver.SETTLE, state))
    order = [(1, 0, 0), (1, 0, 11), (1, 6, 11), (1, 6, 0), (1, 7, 0), (1, 7, 11), None,
             (0, 7, 11), (0, 7, 0), (0, 6, 0), (0, 6, 11), (0, 0, 11), (0, 0, 0)]
    for index, state in enumerate(order):
        if state is not None:
            lines["state"].append(["1", str(index), *map(str, state), "0", "0"])
            segments.append((start_time + index * driver.END_SLOT, driver.END_SLOT, driver.END_SETTLE, state))
    step = 0.5e-9
    time = np.arange(0, start_time + len(order) * driver.END_SLOT + step, step)
    on_p = np.zeros_like(time, bool)
    on_n = np.zeros_like(time, bool)
    r_p, r_n = np.full_like(time, 50.0), np.full_like(time, 50.0)
    for begin, slot, settle, (data, amp, post) in segments:
        inside = (time >= begin) & (time < begin + slot)
        within = time - begin - settle
        on_p |= inside & (within >= 0) & (within < 1.5 * driver.PERIOD)
        on_n |= inside & (within >= 1.5 * driver.PERIOD)
        r_p[inside] = rout(data, amp, post, "p")
        r_n[inside] = rout(data, amp, post, "n")
    padp, padn, isensep, isensen = probe_columns(time, on_p, on_n, r_p, r_n)
    traces = {"padp": padp, "padn": padn, "isensep": isensep, "isensen": isensen,
              "idrva": np.full_like(time, -6e-3), "idrvd": np.full_like(time, -6e-3)}
    return lines, time, traces


def test_grid_reads_every_code_at_data_1_and_the_ends_at_both_levels():
    lines, time, traces = grid_run(smooth_rout)
    every, ends = driver.grid_figures(lines, time, traces)
    assert len(every) == 96 and len(ends) == 12
    assert all(state["data"] == 1 for state in every)
    for state in every + ends:
        for side in ("p", "n"):
            expected = smooth_rout(state["data"], state["amp"], state["post"], side)
            assert state[f"rout_{side}"] == pytest.approx(expected, rel=1e-3)
    # a sample has the end pass only
    lines, time, traces = grid_run(smooth_rout, ends=True)
    every, ends = driver.grid_figures(lines, time, traces, ends=True)
    assert every == [] and len(ends) == 12


def test_grid_rejects_missing_repeated_or_foreign_states():
    lines, time, traces = grid_run(smooth_rout)
    for change in (lambda rows: rows[1:], lambda rows: rows + rows[-1:],
                   lambda rows: [["2", *rows[0][1:]]] + rows[1:]):
        with pytest.raises(BenchError):
            driver.grid_figures({"state": change(lines["state"])}, time, traces)
    # a sample that ran the every-code pass is caught too
    with pytest.raises(BenchError):
        driver.grid_figures(lines, time, traces, ends=True)


def test_mirror_gives_data_0_from_data_1():
    every = [{"data": 1, "amp": amp, "post": post, "rout_p": smooth_rout(1, amp, post, "p"),
              "rout_n": smooth_rout(1, amp, post, "n"), "level": 0.3, "supply": 0.012}
             for _, amp, post in sorted(driver.every_code_states())]
    states = driver.mirrored(every)
    assert {(state["data"], state["amp"], state["post"]) for state in states} == driver.code_states(False)
    for state in states:
        for side in ("p", "n"):
            assert state[f"rout_{side}"] == smooth_rout(state["data"], state["amp"], state["post"], side)
        assert state["level"] == (0.3 if state["data"] == 1 else -0.3)
    # the extremes check runs on the mirrored set
    assert driver.extreme_figures(states)[0]["rout_extreme_inside_codes"] == 0
    # a state at data 0 or a repeated one is refused
    with pytest.raises(BenchError):
        driver.mirrored(every + [{**every[0], "data": 0}])
    with pytest.raises(BenchError):
        driver.mirrored(every + every[:1])


@pytest.mark.parametrize("where", [(1, 0, 11), (0, 7, 0)])
def test_mirror_difference_takes_the_worst_state_either_level(where):
    def rout(data, amp, post, side):
        value = smooth_rout(data, amp, post, side)
        # the N pad of the state mirrored onto `where` reads 0.25 ohm high, every other one 0.01
        if side == "n" and (1 - data, amp, post) == where:
            return value + 0.25
        return value + (0.01 if side == "n" else 0.0)
    states = [{"data": data, "amp": amp, "post": post, "rout_p": rout(data, amp, post, "p"),
               "rout_n": rout(data, amp, post, "n")} for data, amp, post in sorted(driver.code_states(True))]
    for order in (states, states[::-1]):
        difference, data, amp, post = driver.mirror_difference(order)
        assert difference == pytest.approx(0.25) and (data, amp, post) == where


def test_mirror_difference_needs_both_levels_and_pads():
    states = [{"data": data, "amp": amp, "post": post, "rout_p": 50.0, "rout_n": 50.0}
              for data, amp, post in sorted(driver.code_states(True))]
    assert driver.mirror_difference(states)[0] == 0
    with pytest.raises(BenchError):
        driver.mirror_difference(states[1:])
    with pytest.raises(BenchError):
        driver.mirror_difference([{key: value for key, value in state.items() if key != "rout_n"}
                                  for state in states])
    with pytest.raises(BenchError):
        driver.mirror_difference([])
