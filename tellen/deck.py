"""Bench decks under benches/: plain ngspice files, run at the sign-off corner with parameter overrides."""

import re
from pathlib import Path

from tellen import bench
from tellen.bench import BenchError


def _declared(body):
    """Names that the deck's own .param lines define (continuation lines included)."""
    names, in_param = set(), False
    for line in body.splitlines():
        stripped = line.strip()
        if re.match(r"(?i)\.param\b", stripped):
            in_param, stripped = True, stripped[len(".param"):]
        elif stripped.startswith("+") and in_param:
            stripped = stripped[1:]
        else:
            in_param = False
            continue
        names.update(re.findall(r"([A-Za-z_]\w*)\s*=", re.sub(r"\{[^}]*\}", "", stripped)))
    return names


def render(corner, path, params=None, temp=None):
    """Deck text for this corner: title, corner header, leaf netlists, then the deck's body.

    Overrides go in as .param lines just ahead of the .control block, after the deck's
    defaults, since ngspice keeps the last definition. Each must name a parameter the deck has.
    """
    path = Path(path)
    title, _, body = path.read_text().partition("\n")
    params = params or {}
    unknown = set(params) - _declared(body)
    if unknown:
        raise BenchError(f"{path.name} has no parameter {', '.join(sorted(unknown))}")
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    match = re.search(r"(?im)^\.control\b|^\.end\b", body)
    if match is None:
        raise BenchError(f"{path.name} has neither .control nor .end")
    body = body[:match.start()] + overrides + body[match.start():]
    body = body.replace("$ROOT", str(bench.ROOT))
    return corner.head(title.lstrip("* ").strip(), temp=temp, hierarchy=False) + body


def run(corner, folder, path, params=None, temp=None, expect=(), name=None):
    """Render and run one deck in folder; returns the log."""
    path = Path(path)
    return bench.run_ngspice(folder, name or path.stem, render(corner, path, params, temp), expect)
