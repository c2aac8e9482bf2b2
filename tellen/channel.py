"""Coupled RLGC model of the module trace and flex, and the SPICE ladder written from it."""

import argparse
import dataclasses
import functools
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
SPICE_FILE = ROOT / "spice" / "channel.sp"

LIGHT_SPEED = 299792458.0
REFERENCE_FREQUENCY = 1e9
PORT_IMPEDANCE = 50.0

# loss target of the lines alone
LOSS_FREQUENCY = 2e9
LOSS_TARGET_DB = 6.0

# near and far end of the whole channel
PAD_CAPACITANCE = 200e-15
BOND_INDUCTANCE = 1.2e-9
FAR_CAPACITANCE = 250e-15
FAR_RESISTANCE = 50.0
TAP_CAPACITANCE = 100e-12

# pole sets of the skin and dielectric branches
SKIN_POLES = (1e6, 1e11, 8)
DIELECTRIC_POLES = (1e6, 1e11, 7)
DIELECTRIC_CORNERS = (1e5, 1e12)
FIT_BAND = (3e6, 3e10)


@dataclasses.dataclass(frozen=True)
class Line:
    """One coupled pair: modal impedances and effective permittivities, loss per conductor."""

    name: str
    length: float
    odd_impedance: float
    even_impedance: float
    odd_permittivity: float
    even_permittivity: float
    dc_resistance: float
    skin_resistance: float
    loss_tangent: float
    segments: int

    @property
    def segment_length(self):
        return self.length / self.segments

    def inductance(self):
        """Self and mutual external inductance per metre."""
        odd = self.odd_impedance * math.sqrt(self.odd_permittivity) / LIGHT_SPEED
        even = self.even_impedance * math.sqrt(self.even_permittivity) / LIGHT_SPEED
        return (even + odd) / 2, (even - odd) / 2

    def capacitance(self):
        """Capacitance to ground and between conductors per metre at the reference frequency."""
        odd = math.sqrt(self.odd_permittivity) / (LIGHT_SPEED * self.odd_impedance)
        even = math.sqrt(self.even_permittivity) / (LIGHT_SPEED * self.even_impedance)
        return even, (odd - even) / 2


# base values before the loss scale: 75 um by 18 um board copper, 50 um by 12 um flex copper.
# The nominal odd impedances sit below 50 ohm because conductor loss and the falling permittivity
# lift |Z0| of the odd mode to about 50 ohm between 1 and 2 GHz.
TRACE = Line("trace", 0.050, 46.0, 56.0, 3.05, 3.35, 12.7, 150.0, 0.020, 60)
FLEX = Line("flex", 0.040, 45.0, 54.0, 3.20, 3.20, 28.7, 225.0, 0.012, 48)


def _dielectric_log(frequency):
    low, high = DIELECTRIC_CORNERS
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.log((2 * np.pi * high + omega) / (2 * np.pi * low + omega))


def permittivity_ratio(line, frequency):
    """Complex permittivity over its real part at the reference frequency (wideband Debye form).

    A constant loss tangent forces the real part to fall slowly with frequency, so we use the
    causal logarithmic form, scaled to the line's loss tangent and capacitance at 1 GHz.
    """
    reference = _dielectric_log(REFERENCE_FREQUENCY)
    slope = line.loss_tangent / (-reference.imag - line.loss_tangent * reference.real)
    return (1 + slope * _dielectric_log(frequency)) / (1 + slope * reference.real)


def skin_impedance(line, frequency):
    """Series impedance per metre of one conductor, internal part only."""
    ratio = 1j * np.asarray(frequency, dtype=float) / REFERENCE_FREQUENCY
    return line.dc_resistance + line.skin_resistance * math.sqrt(2) * np.sqrt(ratio)


def modal_rlgc(line, frequency, mode="odd"):
    """Series impedance and shunt admittance per metre of the odd or even mode."""
    frequency = np.asarray(frequency, dtype=float)
    self_inductance, mutual_inductance = line.inductance()
    ground, mutual = line.capacitance()
    omega = 2 * np.pi * frequency
    if mode == "odd":
        inductance, capacitance = self_inductance - mutual_inductance, ground + 2 * mutual
    elif mode == "even":
        inductance, capacitance = self_inductance + mutual_inductance, ground
    else:
        raise ValueError(f"unknown mode {mode}")
    impedance = skin_impedance(line, frequency) + 1j * omega * inductance
    admittance = 1j * omega * capacitance * permittivity_ratio(line, frequency)
    return impedance, admittance


def line_abcd(line, frequency, mode="odd"):
    impedance, admittance = modal_rlgc(line, frequency, mode)
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    theta = gamma * line.length
    abcd = np.empty((len(np.atleast_1d(frequency)), 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cosh(theta)
    abcd[:, 0, 1] = characteristic * np.sinh(theta)
    abcd[:, 1, 0] = np.sinh(theta) / characteristic
    abcd[:, 1, 1] = np.cosh(theta)
    return abcd


def _series(impedance):
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def _shunt(admittance):
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def _transfer(abcd, source, load):
    """Twice the load voltage over the source EMF."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 * load / (a * load + b + source * (c * load + d))


def _frequencies(frequency):
    # the log forms are singular at DC, so DC is taken at 1 Hz
    return np.maximum(np.atleast_1d(np.asarray(frequency, dtype=float)), 1.0)


def lines_sdd21(frequency, lines=None):
    """Differential S21 of the lines alone between 50 ohm ports (100 ohm differential)."""
    frequency = _frequencies(frequency)
    abcd = None
    for line in lines or loss_scaled_lines():
        step = line_abcd(line, frequency, "odd")
        abcd = step if abcd is None else abcd @ step
    return _transfer(abcd, PORT_IMPEDANCE, PORT_IMPEDANCE)


def channel_transfer(frequency, lbond=BOND_INDUCTANCE, lines=None):
    """Differential far-end voltage of the whole channel over the EMF, from a 100 ohm source.

    The far-end terminations are the load, so with ideal lines this equals the sdd21 of a
    matched link. The centre tap is a virtual ground for the differential mode.
    """
    frequency = _frequencies(frequency)
    omega = 2 * np.pi * frequency
    abcd = _shunt(1j * omega * PAD_CAPACITANCE) @ _series(1j * omega * lbond)
    for line in lines or loss_scaled_lines():
        abcd = abcd @ line_abcd(line, frequency, "odd")
    load = 1 / (1 / FAR_RESISTANCE + 1j * omega * FAR_CAPACITANCE)
    return _transfer(abcd, PORT_IMPEDANCE, load)


def insertion_loss_db(transfer):
    return -20 * np.log10(np.abs(transfer))


def _scaled(lines, scale):
    return [dataclasses.replace(line, skin_resistance=line.skin_resistance * scale,
                                loss_tangent=line.loss_tangent * scale) for line in lines]


@functools.lru_cache(maxsize=None)
def loss_scale(lines=(TRACE, FLEX)):
    """Common factor on skin resistance and loss tangent that gives the target loss at 2 GHz."""
    def error(scale):
        return insertion_loss_db(lines_sdd21(LOSS_FREQUENCY, _scaled(lines, scale)))[0] - LOSS_TARGET_DB

    return brentq(error, 0.1, 20.0, xtol=1e-12)


def loss_scaled_lines():
    return _scaled((TRACE, FLEX), loss_scale())


# branch fits

def _log_poles(poles):
    low, high, count = poles
    return 2 * np.pi * np.logspace(math.log10(low), math.log10(high), count)


def _fit_band(count=400):
    return np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), count)


def _nonnegative_fit(basis, target):
    # real and imaginary parts are weighted apart: the loss is the small part of a permittivity
    real = 1 / np.abs(target.real)
    imaginary = 1 / np.abs(target.imag)
    matrix = np.vstack([basis.real * real[:, None], basis.imag * imaginary[:, None]])
    coefficients, _ = nnls(matrix, np.concatenate([target.real * real, target.imag * imaginary]))
    return coefficients


def skin_branches(line):
    """Parallel R-L pairs per metre whose series sum follows the skin term of one conductor."""
    poles = _log_poles(SKIN_POLES)
    frequency = _fit_band()
    s = 2j * np.pi * frequency
    target = skin_impedance(line, frequency) - line.dc_resistance
    coefficients = _nonnegative_fit(s[:, None] / (s[:, None] + poles[None, :]), target)
    return [(resistance, resistance / pole) for resistance, pole in zip(coefficients, poles) if resistance > 0]


def dielectric_branches(line):
    """Plain fraction and series R-C branches (as fractions and corner frequencies) of each capacitance."""
    poles = _log_poles(DIELECTRIC_POLES)
    frequency = _fit_band()
    s = 2j * np.pi * frequency
    target = permittivity_ratio(line, frequency)
    basis = np.hstack([np.ones((len(s), 1)), 1 / (1 + s[:, None] / poles[None, :])])
    coefficients = _nonnegative_fit(basis, target)
    return coefficients[0], [(fraction, pole) for fraction, pole in zip(coefficients[1:], poles) if fraction > 0]


def fitted_skin_impedance(line, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.full_like(s, line.dc_resistance)
    for resistance, inductance in skin_branches(line):
        total = total + resistance * s * inductance / (resistance + s * inductance)
    return total


def fitted_permittivity_ratio(line, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    plain, branches = dielectric_branches(line)
    total = np.full_like(s, plain)
    for fraction, pole in branches:
        total = total + fraction / (1 + s / pole)
    return total


# SPICE ladder

def _value(number):
    return f"{number:.6g}"


class _Deck:
    def __init__(self):
        self.lines = []

    def add(self, *fields):
        self.lines.append(" ".join(str(field) for field in fields))


def _series_branch(deck, line, branches, prefix, conductor, index, start, end):
    length = line.segment_length
    node = f"{prefix}{conductor}{index}s"
    deck.add(f"Rs{prefix}{conductor}{index}_0", start, f"{node}1", _value(line.dc_resistance * length))
    for number, (resistance, inductance) in enumerate(branches, 1):
        left, right = f"{node}{number}", f"{node}{number + 1}"
        deck.add(f"Rs{prefix}{conductor}{index}_{number}", left, right, _value(resistance * length))
        deck.add(f"Ls{prefix}{conductor}{index}_{number}", left, right, _value(inductance * length))
    self_inductance, _ = line.inductance()
    deck.add(f"L{prefix}{conductor}{index}", f"{node}{len(branches) + 1}", end, _value(self_inductance * length))


def _shunt_branch(deck, name, node, other, capacitance, dielectric):
    plain, branches = dielectric
    deck.add(f"C{name}", node, other, _value(capacitance * plain))
    for number, (fraction, pole) in enumerate(branches, 1):
        inner = f"{name}d{number}"
        deck.add(f"Rd{name}_{number}", node, inner, _value(1 / (pole * capacitance * fraction)))
        deck.add(f"Cd{name}_{number}", inner, other, _value(capacitance * fraction))


def _line_ladder(deck, line, prefix, ends):
    """Pi sections: half shunts at both ends of the line, full shunts between sections."""
    self_inductance, mutual_inductance = line.inductance()
    ground, mutual = line.capacitance()
    skin = skin_branches(line)
    dielectric = dielectric_branches(line)
    length = line.segment_length

    def node(conductor, index):
        if index == 0:
            return ends[0][conductor]
        if index == line.segments:
            return ends[1][conductor]
        return f"{prefix}{conductor}{index}"

    deck.add(f"* {line.name}: {line.segments} sections of {line.segment_length * 1e3:g} mm")
    for index in range(line.segments + 1):
        weight = 0.5 if index in (0, line.segments) else 1.0
        for conductor in "pn":
            _shunt_branch(deck, f"g{prefix}{conductor}{index}", node(conductor, index), "VSS",
                          weight * ground * length, dielectric)
        _shunt_branch(deck, f"m{prefix}{index}", node("p", index), node("n", index),
                      weight * mutual * length, dielectric)
        if index == line.segments:
            break
        for conductor in "pn":
            _series_branch(deck, line, skin, prefix, conductor, index + 1,
                           node(conductor, index), node(conductor, index + 1))
        deck.add(f"K{prefix}{index + 1}", f"L{prefix}p{index + 1}", f"L{prefix}n{index + 1}",
                 _value(mutual_inductance / self_inductance))


def spice_text():
    lines = loss_scaled_lines()
    deck = _Deck()
    deck.add("* Generated by tellen/channel.py (python3 -m tellen.channel), do not edit by hand")
    deck.add("* " + ", ".join(f"{line.name} {line.length * 1e3:g} mm in {line.segments} sections" for line in lines)
             + f", loss scale {_value(loss_scale())} for {LOSS_TARGET_DB:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz")
    deck.add("")
    deck.add(".subckt channel_lines INP INN OUTP OUTN VSS")
    junction = {"p": "jp", "n": "jn"}
    ends = [({"p": "INP", "n": "INN"}, junction), (junction, {"p": "OUTP", "n": "OUTN"})]
    for line, prefix, pair in zip(lines, "tf", ends):
        _line_ladder(deck, line, prefix, pair)
    deck.add(".ends channel_lines")
    deck.add("")
    deck.add(f".subckt channel PADP PADN FARP FARN VSS params: lbond={BOND_INDUCTANCE * 1e9:g}n")
    for side in "PN":
        deck.add(f"Cpad{side.lower()}", f"PAD{side}", "VSS", _value(PAD_CAPACITANCE))
        deck.add(f"Lbond{side.lower()}", f"PAD{side}", f"line{side.lower()}", "{lbond}")
    deck.add("Xlines linep linen FARP FARN VSS channel_lines")
    for side in "PN":
        deck.add(f"Rfar{side.lower()}", f"FAR{side}", "tap", _value(FAR_RESISTANCE))
        deck.add(f"Cfar{side.lower()}", f"FAR{side}", "VSS", _value(FAR_CAPACITANCE))
    deck.add("Ctap tap VSS", _value(TAP_CAPACITANCE))
    deck.add(".ends channel")
    return "\n".join(deck.lines) + "\n"


def write_spice(path=SPICE_FILE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text())
    return path


# pulse through the analytic lines

def trapezoid(time, width, edge, delay):
    """Unit pulse with linear edges, width measured between the 50 % points."""
    rise = np.clip((time - delay) / edge, 0, 1)
    fall = np.clip((time - delay - width) / edge, 0, 1)
    return rise - fall


def far_end_pulse(step=1e-12, count=2 ** 15, width=250e-12, edge=30e-12, delay=100e-12, lines=None):
    """Differential far-end voltage of the lines between 50 ohm ports for a 1 V differential EMF pulse.

    The record must be long enough for the response to die out, since the FFT wraps it around.
    """
    time = np.arange(count) * step
    source = trapezoid(time, width, edge, delay)
    frequency = np.fft.rfftfreq(count, step)
    transfer = lines_sdd21(frequency, lines)
    return time, np.fft.irfft(np.fft.rfft(source) * transfer / 2, count)


# ngspice output

class DataError(ValueError):
    pass


def read_wrdata(path, names):
    """Scale and vectors from a file of ngspice's wrdata written with wr_vecnames and wr_singlescale.

    A name given twice in a row in the header is a complex vector (real and imaginary columns).
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} lines, expected a header and at least two rows")
    header, body = [name.lower() for name in rows[0]], rows[1:]
    try:
        float(header[0])
        raise DataError(f"{path}: the first line is not a header of vector names")
    except ValueError:
        pass

    for number, row in enumerate(body, 2):
        if len(row) != len(header):
            raise DataError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
    try:
        values = np.array([[float(field) for field in row] for row in body])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: values that are not finite")
    scale = values[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: the scale ({header[0]}) does not rise monotonically")

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            vectors[name] = values[:, column]
            column += 1
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise DataError(f"{path}: no vector {', '.join(missing)}")
    return scale, {name: vectors[name.lower()] for name in names}


# figure

def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 8e9, 800)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, insertion_loss_db(lines_sdd21(frequency)), label="trace and flex")
    for lbond in (BOND_INDUCTANCE, 0.4e-9):
        loss = insertion_loss_db(channel_transfer(frequency, lbond))
        axes.plot(frequency / 1e9, loss, label=f"channel, {lbond * 1e9:g} nH bond wire")
    axes.plot([LOSS_FREQUENCY / 1e9], [LOSS_TARGET_DB], "o", color="black")
    axes.annotate(f"{LOSS_TARGET_DB:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz", (LOSS_FREQUENCY / 1e9, LOSS_TARGET_DB),
                  xytext=(12, -4), textcoords="offset points")
    axes.set_xlim(0, 8)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tellen.channel", description="Write the channel ladder.")
    parser.add_argument("output", nargs="?", help=f"SPICE file to write (default {SPICE_FILE.relative_to(ROOT)})")
    parser.add_argument("--plot", metavar="PNG", help="write the insertion-loss figure instead")
    arguments = parser.parse_args(argv)
    if arguments.plot:
        print(f"wrote {plot_loss(arguments.plot)}")
    if arguments.output or not arguments.plot:
        print(f"wrote {write_spice(arguments.output or SPICE_FILE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
