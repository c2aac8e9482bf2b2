"""Corners and rows of the specification, as signoff/tellen.limits.toml gives them."""

import sys
import tomllib
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "signoff" / "tellen.limits.toml"


def _load():
    with PATH.open("rb") as handle:
        return tomllib.load(handle)


LIMITS = _load()
CORNERS = tuple(corner["name"] for corner in LIMITS["corner"])


def row(name):
    """One [[spec]] row of the limits file by its name."""
    for spec in LIMITS["spec"]:
        if spec["name"] == name:
            return spec
    raise KeyError(f"{PATH.name} has no row {name}")


def corner(name):
    """Process, supply, temperature and resistor and capacitor corner of a sign-off corner."""
    for entry in LIMITS["corner"]:
        if entry["name"] == name:
            return (entry["process"], entry["vdd"], entry["temp"], entry.get("res", "nom"), entry.get("cap", "nom"))
    raise KeyError(f"{PATH.name} has no corner {name}")


# without an argument the corner names, with one the corner as blocksim.sh reads it
if __name__ == "__main__":
    if len(sys.argv) == 1:
        print(" ".join(CORNERS))
        sys.exit(0 if CORNERS else 1)
    try:
        print(*corner(sys.argv[1]))
    except KeyError as error:
        sys.exit(error.args[0])
