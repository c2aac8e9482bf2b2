import numpy as np
import pytest

from tellen import driver_rl
from tellen.bench import BenchError
from tellen.measure import MeasureError

FREQUENCY = np.arange(100e6, 4e9 + 1, 10e6)


def write_ac(path, frequency, voltage, current):
    with open(path, "w") as out:
        for f, v, i in zip(frequency, voltage, current):
            out.write(f" {f:.10e} {v.real:.10e} {f:.10e} {v.imag:.10e} {f:.10e} {i.real:.10e} {f:.10e} {i.imag:.10e}\n")


# return loss

def test_matched_port_has_no_reflection():
    assert driver_rl.return_loss_db(np.array([100.0]))[0] == np.inf
    assert driver_rl.return_loss_db(np.array([100.001]))[0] > 100


@pytest.mark.parametrize("impedance", [50.0, 200.0])
def test_half_or_twice_the_reference_gives_9_54_db(impedance):
    assert driver_rl.return_loss_db(np.array([impedance]))[0] == pytest.approx(9.5424, abs=1e-4)


def test_pure_reactance_reflects_everything():
    assert driver_rl.return_loss_db(np.array([100j]))[0] == pytest.approx(0.0, abs=1e-9)


def test_impedance_is_voltage_over_current():
    assert driver_rl.differential_impedance([50.0], [1.0])[0] == 50.0
    assert driver_rl.differential_impedance([1j], [0.02])[0] == pytest.approx(50j)
    with pytest.raises(MeasureError):
        driver_rl.differential_impedance([1.0], [0.0])


# worst in a band

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_smallest_value_at_its_own_frequency(order):
    frequency = np.linspace(0.1e9, 4e9, 40)
    values = np.linspace(20.0, 5.0, 40)[::order]
    loss, where = driver_rl.worst_in_band(frequency, values, 0.1e9, 2e9)
    inside = frequency <= 2e9
    assert loss == values[inside].min()
    assert where == frequency[inside][np.argmin(values[inside])]
    assert where == (frequency[inside][-1] if order == 1 else 0.1e9)


def test_band_edge_belongs_to_both_bands():
    values = np.full(FREQUENCY.size, 12.0)
    values[np.argmin(abs(FREQUENCY - 2e9))] = 3.0
    assert driver_rl.worst_in_band(FREQUENCY, values, 0.1e9, 2e9) == (3.0, pytest.approx(2e9))
    assert driver_rl.worst_in_band(FREQUENCY, values, 2e9, 4e9) == (3.0, pytest.approx(2e9))


def test_sweep_short_of_the_band_fails():
    frequency = np.linspace(0.1e9, 3e9, 30)
    with pytest.raises(MeasureError):
        driver_rl.worst_in_band(frequency, np.ones(30), 2e9, 4e9)


# a port of known impedance, through the deck's output file

def test_parallel_rc_gives_its_analytic_return_loss(tmp_path):
    # 100 ohm across 0.5 pF differential: Z = 100 / (1 + j w 100 C)
    impedance = 100 / (1 + 2j * np.pi * FREQUENCY * 100 * 0.5e-12)
    current = np.full(FREQUENCY.size, 0.005 + 0.001j)
    write_ac(tmp_path / "rl_0.txt", FREQUENCY, impedance * current, current)
    figures = driver_rl.state_figures(*driver_rl.read_ac(tmp_path / "rl_0.txt"))
    for band, stop in (("2g", 2e9), ("4g", 4e9)):
        x = 2 * np.pi * stop * 100 * 0.5e-12 / 2
        loss, where = figures[band]
        assert loss == pytest.approx(-20 * np.log10(x / np.hypot(1, x)), abs=1e-6)
        assert where == pytest.approx(stop)


def code_states(worst_2g, worst_4g):
    """Band figures of every amp code; the code's own worst sits in the crossing state."""
    return {amp: {"high": {"2g": (worst_2g[amp] + 1.0, 2e9), "4g": (worst_4g[amp] + 0.5, 4e9)},
                  "low": {"2g": (worst_2g[amp] + 1.5, 1.9e9), "4g": (worst_4g[amp] + 0.7, 4e9)},
                  "cross": {"2g": (worst_2g[amp], 2e9), "4g": (worst_4g[amp], 3.9e9)}}
            for amp in worst_2g}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_and_state_set_each_band(order):
    # amp 0 worst at 2 GHz, amp 6 worst at 4 GHz; the order of the codes must not matter
    worst_2g = dict(zip((0, 3, 6, 7), [9.0, 10.0, 10.5, 11.0]))
    worst_4g = dict(zip((0, 3, 6, 7), [6.2, 6.1, 5.4, 5.8]))
    states = code_states(worst_2g, worst_4g)
    states = dict(list(states.items())[::order])
    figures = driver_rl.band_figures(states)
    assert figures["rl_2g_db"] == 9.0 and figures["rl_2g_worst_amp"] == 0
    assert figures["rl_4g_db"] == 5.4 and figures["rl_4g_worst_amp"] == 6
    assert figures["rl_4g_ghz"] == pytest.approx(3.9)
    assert figures["rl_2g_amp3_db"] == 10.0 and figures["rl_4g_amp7_db"] == 5.8
    assert figures["rl_2g_low_db"] == 10.5 and figures["rl_4g_cross_db"] == 5.4
    # no code is worse than the figure that the row judges
    for band in ("2g", "4g"):
        assert all(figures[f"rl_{band}_amp{amp}_db"] >= figures[f"rl_{band}_db"] for amp in (0, 3, 6, 7))


def test_worst_moves_with_the_code_either_way():
    low_first = driver_rl.band_figures(code_states({0: 8.0, 3: 9, 6: 9, 7: 12.0}, {0: 5, 3: 5, 6: 5, 7: 4.0}))
    low_last = driver_rl.band_figures(code_states({0: 12.0, 3: 9, 6: 9, 7: 8.0}, {0: 4.0, 3: 5, 6: 5, 7: 5}))
    assert (low_first["rl_2g_worst_amp"], low_first["rl_4g_worst_amp"]) == (0, 7)
    assert (low_last["rl_2g_worst_amp"], low_last["rl_4g_worst_amp"]) == (7, 0)


def test_missing_code_or_state_fails():
    states = code_states({0: 9, 3: 9, 6: 9, 7: 9}, {0: 5, 3: 5, 6: 5, 7: 5})
    with pytest.raises(MeasureError):
        driver_rl.band_figures({amp: states[amp] for amp in (0, 3, 7)})
    del states[6]["cross"]
    with pytest.raises(MeasureError):
        driver_rl.band_figures(states)


def deck_log(rows, finished=True):
    return "".join(f"state {amp} {index} {tied}\n" for amp, index, tied in rows) + ("finished\n" if finished else "")


def test_deck_states_each_code_and_state_with_its_tie():
    rows = [(amp, index, amp) for amp in (0, 3, 6, 7) for index in range(3)]
    driver_rl.check_states(deck_log(rows))
    # a code that the ties do not hold, a state left out, a run cut short, a garbled tie
    bad = list(rows)
    bad[4] = (3, 1, 7)
    for log in (deck_log(bad), deck_log(rows[:-1]), deck_log(rows, finished=False),
                deck_log(rows[:3] + [(3, 0, "x")] + rows[4:])):
        with pytest.raises(BenchError):
            driver_rl.check_states(log)


# missing and garbled output

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        driver_rl.read_ac(tmp_path / "rl_0.txt")


@pytest.mark.parametrize("line", [
    " 4e8 1 4e8 0 4e8 0.01\n",
    " 4e8 1 4e8 0 4e8 0.01 4e8 nope\n",
    " 4e8 1 4e8 0 5e8 0.01 4e8 0\n",
    " 4e8 nan 4e8 0 4e8 0.01 4e8 0\n",
    " 1e8 1 1e8 0 1e8 0.01 1e8 0\n",
])
def test_garbled_row_fails(tmp_path, line):
    path = tmp_path / "rl_0.txt"
    write_ac(path, FREQUENCY[:3], np.ones(3, dtype=complex), np.full(3, 0.01 + 0j))
    with open(path, "a") as out:
        out.write(line)
    with pytest.raises(MeasureError):
        driver_rl.read_ac(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "rl_0.txt").write_text("\n")
    with pytest.raises(MeasureError):
        driver_rl.read_ac(tmp_path / "rl_0.txt")


# bench inputs

def test_bond_inductance_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LBOND", "1.2n")
    assert driver_rl.bond_inductance() == ("1.2n", pytest.approx(1.2e-9))
    monkeypatch.setenv("SIGNOFF_LBOND", "0.4n")
    assert driver_rl.bond_inductance()[1] == pytest.approx(0.4e-9)


@pytest.mark.parametrize("text", [None, "", "lots", "12n"])
def test_bad_or_missing_bond_inductance_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_LBOND", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LBOND", text)
    with pytest.raises(BenchError):
        driver_rl.bond_inductance()


def test_unknown_corner_fails():
    assert driver_rl.corner_bias("ss_hot").cal == 160
    with pytest.raises(BenchError):
        driver_rl.corner_bias("ff_hot")


def test_layout_pwell_reads_the_report(tmp_path):
    report = tmp_path / "tx_driver.report"
    report.write_text("width_um 538.0\npwell_area_um2 92.17\npwell_perimeter_um 41.86\n")
    assert driver_rl.layout_pwell(report) == (92.17, 41.86)
    report.write_text("pwell_area_um2 92.17\n")
    with pytest.raises(BenchError):
        driver_rl.layout_pwell(report)
    report.write_text("pwell_area_um2 0\npwell_perimeter_um 41.86\n")
    with pytest.raises(BenchError):
        driver_rl.layout_pwell(report)
    with pytest.raises(BenchError):
        driver_rl.layout_pwell(tmp_path / "missing.report")
