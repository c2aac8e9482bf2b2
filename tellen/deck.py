"""Bench decks under benches/: plain ngspice files, run at the sign-off corner with parameter overrides."""

import fcntl
import hashlib
import re
import shutil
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


# Decks shared between the benches of one sign-off run. The lane and model benches both train the
# lane at each corner from the same block decks, so whichever bench gets to a deck first runs it and
# the other takes its outputs. The key is the deck text with every include replaced by a hash of the
# included file less its comment lines, so a deck is shared only when the two runs would simulate
# exactly the same thing.

SHARED = "shared_decks"


def _include_hashes(text, folder):
    def replace(match):
        target = Path(match.group(2).strip().strip('"'))
        if not target.is_absolute():
            target = Path(folder) / target
        if not target.is_file():
            raise BenchError(f"deck includes {target}, which does not exist")
        # comment lines left out: signoff heads each bench's netlist with the bench's name
        text = "".join(line for line in target.read_text().splitlines(keepends=True) if not line.startswith("*"))
        return f"{match.group(1)}sha256:{hashlib.sha256(text.encode()).hexdigest()}"
    return re.sub(r"(?im)^(\s*\.include\s+)(.+)$", replace, text)


def shared_folder(corner):
    """build/signoff/NAME/shared_decks for a run under build/signoff/NAME/spec/BENCH/RUN, else None."""
    run = Path(corner.dir).resolve()
    if len(run.parents) < 3 or run.parents[1].name != "spec":
        return None
    return run.parents[2] / SHARED


def run_shared(corner, folder, path, params=None, temp=None, expect=()):
    """As run(), but an identical deck already run by another bench of the same sign-off run is
    not run again: its log and expected outputs are copied. Returns (log, shared)."""
    store = shared_folder(corner)
    if store is None:
        return run(corner, folder, path, params=params, temp=temp, expect=expect), False

    path, folder = Path(path), Path(folder)
    name = path.stem
    text = render(corner, path, params, temp)

    folder.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha256(f"{name}\n{_include_hashes(text, folder)}".encode()).hexdigest()
    entry = store / key
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file():
            for output in expect:
                shutil.copyfile(entry / output, folder / output)
            (folder / f"{name}.sp").write_text(text)
            log = (entry / "log").read_text()
            (folder / f"{name}.log").write_text(log)
            (folder / f"{name}.shared").write_text(f"outputs taken from {(entry / 'done').read_text()}")
            return log, True
        log = bench.run_ngspice(folder, name, text, expect)
        for output in expect:
            shutil.copyfile(folder / output, entry / output)
        (entry / "log").write_text(log)
        (entry / "done").write_text(f"{folder}\n")
        return log, False
