"""Channel ladder against scikit-rf and against the FFT of the analytic S21."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from tellen import channel

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice" / "channel.sp"

AC_POINTS_PER_DECADE = 60
AC_START, AC_STOP = 10e6, 8e9
PULSE = dict(width=250e-12, edge=30e-12, delay=100e-12)
PULSE_WINDOW = 3e-9
PULSE_STEP = 2e-12
PULSE_STOP = 3.7e-9

# instance suffix and parameter override; the first takes the default of 1.2 nH
BOND_WIRES = {"long": "", "short": " lbond=0.4n"}
BOND_INDUCTANCE = {"long": 1.2e-9, "short": 0.4e-9}

FATAL = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
                   r"|.*unknown subckt|.*no such vector|.*unable to find definition)")


def port_node(instance, port):
    return f"p{instance}_{port}"


def ac_deck():
    """Four copies of the lines, each driven at one port, and the whole channel driven differentially."""
    lines = ["* channel ladder ac", f".include {SPICE}"]
    vectors = []
    for driven in range(1, 5):
        nodes = [port_node(driven, port) for port in range(1, 5)]
        lines.append(f"Xlines{driven} {' '.join(nodes)} 0 channel_lines")
        for port, node in enumerate(nodes, 1):
            if port == driven:
                lines.append(f"Rport{driven}_{port} {node} src{driven} 50")
                lines.append(f"Vport{driven} src{driven} 0 dc 0 ac 1")
            else:
                lines.append(f"Rport{driven}_{port} {node} 0 50")
            vectors.append(f"v({node})")

    # whole channel at both bond wires, 0.5 V EMF a side in antiphase
    lines += ["Vpadp srcp 0 dc 0 ac 0.5", "Vpadn srcn 0 dc 0 ac 0.5 180"]
    for name, lbond in BOND_WIRES.items():
        lines += [f"Rpadp{name} srcp padp{name} 50", f"Rpadn{name} srcn padn{name} 50",
                  f"Xchannel{name} padp{name} padn{name} farp{name} farn{name} 0 channel" + lbond]
        vectors += [f"v(farp{name})", f"v(farn{name})"]
    lines += [".control", "set num_threads=1", "option klu", "set wr_vecnames", "set wr_singlescale",
              f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
              "wrdata ac.txt " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def pulse_deck():
    width, edge, delay = PULSE["width"], PULSE["edge"], PULSE["delay"]
    flat = width - edge
    lines = ["* channel ladder pulse", f".include {SPICE}",
             f"Vsrcp srcp 0 pulse(0 0.5 {delay:g} {edge:g} {edge:g} {flat:g} 1)",
             f"Vsrcn srcn 0 pulse(0 -0.5 {delay:g} {edge:g} {edge:g} {flat:g} 1)",
             "Rsrcp srcp inp 50", "Rsrcn srcn inn 50",
             "Xlines inp inn outp outn 0 channel_lines",
             "Rloadp outp 0 50", "Rloadn outn 0 50",
             ".control", "set num_threads=1", "option klu", "set wr_vecnames", "set wr_singlescale",
             f"tran {PULSE_STEP:g} {PULSE_STOP:g} 0 {PULSE_STEP:g}",
             "wrdata pulse.txt v(outp) v(outn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v(outp)", "v(outn)"]


def start(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder, name, output):
    # a hung run is a failure, never a pass
    try:
        code = process.wait(timeout=300)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise AssertionError(f"ngspice {name} ran past 300 s")
    log = (folder / f"{name}.log").read_text()
    bad = FATAL.search(log)
    assert code == 0 and not bad, f"ngspice {name} failed: {bad.group(0) if bad else code}\n{log[-2000:]}"
    return folder / output


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both ngspice runs, started together to keep the wall time down."""
    folder = tmp_path_factory.mktemp("channel")
    ac_text, ac_vectors = ac_deck()
    pulse_text, pulse_vectors = pulse_deck()
    ac = start(folder, "ac", ac_text)
    pulse = start(folder, "pulse", pulse_text)
    ac_file = finish(ac, folder, "ac", "ac.txt")
    pulse_file = finish(pulse, folder, "pulse", "pulse.txt")
    return {"ac": channel.read_wrdata(ac_file, ac_vectors), "pulse": channel.read_wrdata(pulse_file, pulse_vectors)}


def ladder_network(runs):
    """Single-ended four-port of the ladder (INP, INN, OUTP, OUTN), 50 ohm each."""
    frequency, vectors = runs["ac"]
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for driven in range(1, 5):
        for port in range(1, 5):
            voltage = vectors[f"v({port_node(driven, port)})"]
            s[:, port - 1, driven - 1] = 2 * voltage - (1 if port == driven else 0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def skrf_lines(frequency):
    """Trace and flex as single-ended four-ports built from scikit-rf modal lines, cascaded."""
    axis = skrf.Frequency.from_f(frequency, unit="hz")
    cascade = None
    for line in channel.loss_scaled_lines():
        s = np.zeros((len(frequency), 4, 4), dtype=complex)
        for mode, block in (("odd", slice(0, 2)), ("even", slice(2, 4))):
            impedance, admittance = channel.modal_rlgc(line, frequency, mode)
            media = DefinedGammaZ0(axis, z0_port=50, z0=np.sqrt(impedance / admittance),
                                   gamma=np.sqrt(impedance * admittance))
            s[:, block, block] = media.line(line.length, "m").s

        # modal lines in 50 ohm are the differential and common blocks at 100 and 25 ohm
        mixed = skrf.Network(frequency=axis, s=s, z0=np.array([100, 100, 25, 25]))
        mixed.gmm2se(p=2)
        cascade = mixed if cascade is None else cascade ** mixed
    return cascade


def mixed_mode(network):
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


def sdd21(network):
    return mixed_mode(network).s[:, 1, 0]


def db(value):
    return 20 * np.log10(np.abs(value))


# generated file

def test_generated_file_is_current():
    text = channel.spice_text()
    assert text == channel.spice_text()
    assert SPICE.read_text() == text, "spice/channel.sp differs from its generator: run python3 -m tellen.channel"
    assert text.startswith("* Generated by tellen/channel.py")


def test_ladder_uses_plain_elements():
    text = SPICE.read_text()
    subckts = re.findall(r"(?ms)^\.subckt (\S+) (.*?)$(.*?)^\.ends", text)
    assert [name for name, _, _ in subckts] == ["channel_lines", "channel"]
    assert subckts[0][1].split() == ["INP", "INN", "OUTP", "OUTN", "VSS"]
    assert subckts[1][1].split() == ["PADP", "PADN", "FARP", "FARN", "VSS", "params:", "lbond=1.2n"]
    for name, _, body in subckts:
        for line in body.splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            allowed = "RLCKX" if name == "channel" else "RLCK"
            assert line[0].upper() in allowed, line
            assert "eq" not in [field.lower() for field in line.split()[1:3]], line
    assert not re.search(r"(?i)\b(ltra|txl|cpl)\b", text)


def test_sections_are_short():
    for line in channel.loss_scaled_lines():
        wavelength = channel.LIGHT_SPEED / np.sqrt(max(line.odd_permittivity, line.even_permittivity)) / 8e9
        assert line.segment_length < wavelength / 20, line.name


def test_branches_follow_skin_and_loss_tangent():
    frequency = np.logspace(7, np.log10(8e9), 400)
    for line in channel.loss_scaled_lines():
        skin = channel.skin_impedance(line, frequency)
        fitted = channel.fitted_skin_impedance(line, frequency)
        assert np.max(np.abs(fitted.real / skin.real - 1)) < 0.05
        permittivity = channel.permittivity_ratio(line, frequency)
        fitted = channel.fitted_permittivity_ratio(line, frequency)
        assert np.max(np.abs(fitted.imag / permittivity.imag - 1)) < 0.05
        assert np.max(np.abs(fitted.real / permittivity.real - 1)) < 0.01


def test_model_agrees_with_skrf():
    frequency = np.logspace(7, np.log10(8e9), 200)
    reference = sdd21(skrf_lines(frequency))
    assert np.max(np.abs(channel.lines_sdd21(frequency) / reference - 1)) < 1e-9


# ngspice against scikit-rf

def test_ladder_loss_at_2ghz(runs):
    ladder = ladder_network(runs)
    frequency = ladder.f
    loss = -np.interp(np.log(channel.LOSS_FREQUENCY), np.log(frequency), db(sdd21(ladder)))
    model = channel.insertion_loss_db(channel.lines_sdd21(channel.LOSS_FREQUENCY))[0]
    print(f"\nladder loss at 2 GHz {loss:.3f} dB, model {model:.3f} dB")
    assert abs(model - 6.0) <= 0.3
    assert abs(loss - 6.0) <= 0.3


def test_ladder_sdd21_against_skrf(runs):
    ladder = ladder_network(runs)
    error = np.abs(db(sdd21(ladder)) - db(sdd21(skrf_lines(ladder.f))))
    low = ladder.f <= 4e9
    print(f"\nsdd21 against scikit-rf: {error[low].max():.3f} dB to 4 GHz, {error.max():.3f} dB to 8 GHz")
    assert error[low].max() <= 0.5
    assert error.max() <= 1.0


def test_ladder_complex_against_skrf(runs):
    """Magnitude alone misses an impedance error, so the complex sdd21, sdd11 and scc21 are held too."""
    ladder = mixed_mode(ladder_network(runs))
    reference = mixed_mode(skrf_lines(ladder.f))
    through = np.abs(ladder.s[:, 1, 0] - reference.s[:, 1, 0]).max()
    reflection = np.abs(ladder.s[:, 0, 0] - reference.s[:, 0, 0]).max()
    common = np.abs(ladder.s[:, 3, 2] - reference.s[:, 3, 2]).max()
    print(f"\ncomplex difference to scikit-rf: sdd21 {through:.4f}, sdd11 {reflection:.4f}, scc21 {common:.4f}")
    assert through <= 0.02
    assert reflection <= 0.01
    assert common <= 0.02


@pytest.mark.parametrize("name", list(BOND_WIRES))
def test_channel_subckt_against_model(runs, name):
    frequency, vectors = runs["ac"]
    transfer = 2 * (vectors[f"v(farp{name})"] - vectors[f"v(farn{name})"])
    model = channel.channel_transfer(frequency, BOND_INDUCTANCE[name])
    error = np.abs(db(transfer) - db(model))
    low = frequency <= 4e9
    print(f"\nwhole channel, {BOND_INDUCTANCE[name] * 1e9:g} nH, against the model: "
          f"{error[low].max():.3f} dB to 4 GHz, {error.max():.3f} dB to 8 GHz, "
          f"complex {np.abs(transfer - model).max():.4f}")
    assert error[low].max() <= 0.5
    assert error.max() <= 1.0
    assert np.abs(transfer - model).max() <= 0.02


def test_pulse_against_fft(runs):
    time, vectors = runs["pulse"]
    ladder = vectors["v(outp)"] - vectors["v(outn)"]
    reference_time, reference = channel.far_end_pulse(**PULSE)
    peak = reference.max()

    # arrival where the reference first passes 5 % of its peak
    arrival = np.argmax(reference > 0.05 * peak)
    window = (reference_time >= reference_time[arrival]) & (reference_time <= reference_time[arrival] + PULSE_WINDOW)
    assert reference_time[window][-1] <= time[-1], "the transient run ends before the window"
    error = np.abs(np.interp(reference_time[window], time, ladder) - reference[window])
    print(f"\npulse: peak {peak * 1e3:.1f} mV (ladder {ladder.max() * 1e3:.1f} mV), arrival "
          f"{reference_time[arrival] * 1e12:.0f} ps, largest error {100 * error.max() / peak:.2f} % of peak")
    assert error.max() <= 0.05 * peak


# wrdata loader

def write(path, text):
    path.write_text(text)
    return path


GOOD = " frequency v(a) v(a) time\n 1e6 0.5 0.1 2\n 2e6 0.4 0.2 3\n"


def test_loader_reads_complex_and_real(tmp_path):
    scale, vectors = channel.read_wrdata(write(tmp_path / "good.txt", GOOD), ["v(a)", "time"])
    assert np.allclose(scale, [1e6, 2e6])
    assert np.allclose(vectors["v(a)"], [0.5 + 0.1j, 0.4 + 0.2j])
    assert np.allclose(vectors["time"], [2, 3])


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n",
    " frequency v(a) v(a)\n 1e6 0.5 0.1\n",
    " 1e6 0.5 0.1\n 2e6 0.4 0.2\n 3e6 0.3 0.3\n",
    " frequency v(a) v(a)\n 1e6 0.5 0.1\n 2e6 0.4\n",
    " frequency v(a) v(a)\n 1e6 0.5 0.1\n 2e6 0.4 0.2 7\n",
    " frequency v(a) v(a)\n 1e6 0.5 0.1\n 2e6 0.4 x0.2\n",
    " frequency v(a) v(a)\n 1e6 0.5 0.1\n 2e6 nan 0.2\n",
    " frequency v(a) v(a)\n 2e6 0.5 0.1\n 1e6 0.4 0.2\n",
    " frequency v(b) v(b)\n 1e6 0.5 0.1\n 2e6 0.4 0.2\n",
], ids=["empty", "header only", "one row", "no header", "short row", "long row", "garbled", "nan",
        "scale falls", "wrong vector"])
def test_loader_rejects_bad_files(tmp_path, text):
    with pytest.raises(channel.DataError):
        channel.read_wrdata(write(tmp_path / "bad.txt", text), ["v(a)"])


def test_loader_rejects_missing_file(tmp_path):
    with pytest.raises(channel.DataError):
        channel.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
