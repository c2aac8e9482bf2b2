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


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_sets_each_band(order):
    states = {"high": {"2g": (12.0, 2e9), "4g": (7.0, 4e9)},
              "low": {"2g": (11.0, 1.9e9), "4g": (7.5, 4e9)},
              "cross": {"2g": (13.0, 2e9), "4g": (6.5, 3.9e9)}}
    if order:
        states = dict(reversed(list(states.items())))
    figures = driver_rl.band_figures(states)
    assert figures["rl_2g_db"] == 11.0 and figures["rl_4g_db"] == 6.5
    assert figures["rl_4g_cross_ghz"] == pytest.approx(3.9)


def test_missing_state_fails():
    with pytest.raises(MeasureError):
        driver_rl.band_figures({"high": {"2g": (12.0, 2e9), "4g": (7.0, 4e9)}})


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
