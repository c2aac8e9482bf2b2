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


if __name__ == "__main__":
    print(" ".join(CORNERS))
    sys.exit(0 if CORNERS else 1)
