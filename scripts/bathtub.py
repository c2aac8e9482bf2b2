"""Bathtub curves of the link model at every corner, from a sign-off run's model bench.

    python3 scripts/bathtub.py build/signoff/tellen doc/bathtub.png

Each curve is the dual-Dirac bathtub of the model's deterministic eye width (peak distortion less
the duty error and the rail ripple) with the random jitter that its 1e-12 estimate assumes.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tellen import limits, model  # noqa: E402

CORNERS = limits.CORNERS
UI = 250e-12


def deterministic_width(log):
    """The model bench's eye_width_deterministic_ui from its command.log."""
    found = re.findall(r"(?m)^eye_width_deterministic_ui\s*=\s*([-+0-9.eE]+)\s*$", log.read_text())
    if len(found) != 1:
        raise SystemExit(f"bathtub: {log} gives {len(found)} values of eye_width_deterministic_ui")
    width = float(found[0])
    if not 0 < width <= 1:
        raise SystemExit(f"bathtub: {log} gives a deterministic width of {width} UI")
    return width


def bathtub(width_ui, phase_ui, rj_rms=model.RJ_RMS):
    """Error rate at each sampling phase (UI from the eye centre), for edges at +-width/2."""
    sigma = rj_rms / UI
    left = 0.5 * np.array([math.erfc((p + width_ui / 2) / (sigma * math.sqrt(2))) for p in phase_ui])
    right = 0.5 * np.array([math.erfc((width_ui / 2 - p) / (sigma * math.sqrt(2))) for p in phase_ui])
    return 0.5 * (left + right)


def main(run, png):
    phase = np.linspace(-0.5, 0.5, 401)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"bathtub: {log} is missing")
        width = deterministic_width(log)
        rate = np.clip(bathtub(width, phase), 1e-18, 1)
        axes.semilogy(phase, rate, label=f"{corner} ({width:.2f} UI deterministic)")
    axes.axhline(model.ERROR_RATE, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("sampling phase from the eye centre, UI")
    axes.set_ylabel("error rate, estimate")
    axes.set_title(f"link model bathtub, {model.RJ_RMS * 1e12:g} ps rms random jitter", fontsize=10)
    axes.legend(fontsize=7, loc="upper center")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: bathtub.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
