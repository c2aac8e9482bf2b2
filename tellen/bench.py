"""Shared plumbing of the command benches: corner, deck assembly, ngspice runs."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
STDCELLS = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# hand-written levels above the leaves, in include order
HIERARCHY = ["divider.sp", "tree.sp", "clockpath.sp", "retime.sp", "supply.sp", "channel.sp", "output_stage.sp",
             "codes.sp", "lane.sp"]

# ngspice says these when a run went wrong but still exits 0
FATAL = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
                   r"|.*could not find a valid modelname|.*unknown subckt|.*no such vector)")


class BenchError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff (make lane)")
    return value


class Corner:
    """The corner signoff hands to a command bench, read from SIGNOFF_* variables."""

    def __init__(self):
        self.name = _env("SIGNOFF_CORNER")
        self.vdd = float(_env("SIGNOFF_VDD"))
        self.temp = float(_env("SIGNOFF_TEMP"))
        self.dir = Path(_env("SIGNOFF_DIR"))
        self.header = Path(_env("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(_env("SIGNOFF_NETLIST"))
        if ".temp" not in self.header:
            raise BenchError("the corner header has no .temp line")

    def head(self, title, temp=None, hierarchy=True):
        """Deck preamble: title, corner models (optionally at another temperature), cells and hierarchy."""
        header = self.header
        if temp is not None:
            header = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", header)
        lines = [f"* {title}", header, f".include {self.netlist}", f".include {STDCELLS}"]
        if hierarchy:
            lines += [f".include {ROOT / 'spice' / name}" for name in HIERARCHY]
        return "\n".join(lines) + "\n"


def run_ngspice(folder, name, deck, expect=()):
    """Run one batch ngspice deck in folder; fail on any error or on a missing output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in expect:
        (folder / output).unlink(missing_ok=True)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = FATAL.search(log)
    if proc.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {proc.returncode}"
        raise BenchError(f"ngspice run {name} failed: {where} (log {folder / name}.log)")
    for output in expect:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"ngspice run {name} wrote no {output}")
    return log


def read_prints(log, names):
    """Values that a deck printed as 'name = value'; every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"expected one value of {name} in the log, found {len(found)}")
        values[name] = float(found[0])
    return values


def emit(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice and Icarus included."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds
