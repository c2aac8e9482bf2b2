#!/usr/bin/env python3
"""Datasheet of a sign-off run: doc/datasheet.md from the run folders and the project's sources."""

import argparse
import csv
import fnmatch
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tellen.netlist import Hierarchy, NetlistError   # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_LABELS = {"schematic": "schematic", "layout": "extracted", "configured": "bench"}
CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
RAIL_FIGURE = re.compile(r"^energy_(\w+)_pj_per_bit$")
STATISTIC = re.compile(r"^(\w+) of (\d+) samples?$")
RAIL_TOLERANCE = 0.01
SAMPLE_RUN = re.compile(r"_sample_\d+$")
AMP_CODES = range(8)
README_BEGIN = "<!-- results from scripts/datasheet.py: make datasheet rewrites everything down to the end marker -->"
README_END = "<!-- end of the results from scripts/datasheet.py -->"
STAMP_LINE = re.compile(r"<!-- run: (.+?) -->")


class DatasheetError(Exception):
    pass


# configuration

@dataclass
class Config:
    name: str
    kind: str
    corners: list
    rows: list
    benches: list


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def load_config(root, path):
    """The configuration with its included files, as signoff adds them up."""
    data = load_toml(path)
    merged = {"kind": "", "corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_toml(root / include)
        merged["kind"] = part.get("kind", merged["kind"])
        for key in ("corner", "spec", "bench"):
            merged[key] += part.get(key, [])
    merged["kind"] = data.get("kind", merged["kind"])
    for key in ("corner", "spec", "bench"):
        merged[key] += data.get(key, [])

    corners = [corner["name"] for corner in merged["corner"]]
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    rows = []
    for row in merged["spec"]:
        if "name" not in row or "about" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without name or about")
        rows.append(dict(row, corners=row.get("corners", corners)))
    return Config(data.get("name", Path(path).stem), merged["kind"], corners, rows, merged["bench"])


def configuration_files(root):
    files = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not files:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    return files


# spec/table.md and spec/values.csv

@dataclass
class TableRow:
    text: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


@dataclass
class Value:
    row: str
    corner: str
    qualifier: str
    value: float
    unit: str
    netlist: str


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError("not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    try:
        header = split_cells(lines[0])
        rule = split_cells(lines[1])
    except ValueError:
        raise DatasheetError(f"{path}: the first lines are no table header")
    if header != TABLE_HEADER or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise DatasheetError(f"{path}: header {header} is not {TABLE_HEADER}")

    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        try:
            cells = split_cells(line)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: not a table line: {line!r}")
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        if not cells[0] or not cells[7]:
            raise DatasheetError(f"{path}:{line_number}: a row without text or status")
        rows.append(TableRow(*cells))
    return rows


def parse_where(where, corners):
    """('tt', '3sigma of 8 samples') from 'tt, 3sigma of 8 samples', ('tt', 'lbond=0.4n') from 'tt lbond=0.4n'."""
    match = re.fullmatch(r"(\w+)(?:,\s*|\s+)?(.*)", where.strip())
    if not match or match[1] not in corners:
        raise ValueError(f"no corner of {corners} in {where!r}")
    return match[1], match[2].strip()


def read_values(path, corners):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = record
        try:
            corner, qualifier = parse_where(where, corners)
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}:{line_number}: {error}")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value {text!r}")
        if netlist not in NETLIST_LABELS:
            raise DatasheetError(f"{path}:{line_number}: netlist {netlist!r} is none of {sorted(NETLIST_LABELS)}")
        values.append(Value(row, corner, qualifier, value, unit, netlist))
    return values


def number(value):
    """Four significant digits, no exponent over the range a datasheet prints."""
    if value == 0:
        return "0"
    if not 1e-3 <= abs(value) < 1e6:
        return f"{value:.3e}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def corner_figure(values):
    """One table cell from the values of one row at one corner."""
    by_qualifier = defaultdict(list)
    for value in values:
        by_qualifier[value.qualifier].append(value.value)
    parts = []
    for qualifier, numbers in by_qualifier.items():
        if STATISTIC.match(qualifier) and len(numbers) == 2:
            text = f"{number(min(numbers))} to {number(max(numbers))}"
        else:
            text = ", ".join(number(item) for item in numbers)
        if qualifier and not STATISTIC.match(qualifier):
            text += f" ({qualifier})"
        parts.append(text)
    return ", ".join(parts)


def source_label(text, values, cells=(), extracted=()):
    """Where a row's figure comes from: the link model, or the netlists that the bench simulated.

    signoff's netlist column reads schematic for a models configuration even where a bench runs an
    extracted cell, so the cells that the bench's runs took extracted count as well.
    """
    if "(model)" in text:
        return "model"
    labels = []
    for netlist in sorted({value.netlist for value in values}):
        drawn = set(cells) if netlist == "layout" else set(extracted)
        label = NETLIST_LABELS[netlist]
        if drawn and set(cells) <= drawn:
            label = "extracted"
        elif drawn:
            label = f"extracted {', '.join(sorted(drawn))}, schematic rest"
        labels.append(label)
    return ", ".join(labels)


def bench_cells(config, row):
    """The cells of the bench that prints a row's figure."""
    bench_name = row["figure"].split(".")[0]
    for bench in config.benches:
        if bench["name"] == bench_name:
            cells = bench.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    return []


def statistic_note(values):
    for value in values:
        match = STATISTIC.match(value.qualifier)
        if match:
            if match[1] == "3sigma":
                return f"mean ± 3σ of {match[2]} mismatch samples"
            return f"{match[1]} of {match[2]} mismatch samples"
    return ""


@dataclass
class SpecRow:
    name: str
    text: str
    limit: str
    unit: str
    figures: dict
    source: str
    status: str
    statistic: str
    stretch: bool


def spec_rows(config, table, values, extracted=None):
    """Every row of the table with its figure at each corner, in the table's order."""
    by_text = {}
    for row in config.rows:
        if row["about"] in by_text:
            raise DatasheetError(f"{config.name}: two rows read {row['about']!r}")
        by_text[row["about"]] = row
    names = {row["name"] for row in config.rows}
    for value in values:
        if value.row not in names:
            raise DatasheetError(f"{config.name}: values.csv names row {value.row!r}, which the configuration lacks")

    rows = []
    for line in table:
        row = by_text.get(line.text)
        if row is None:
            raise DatasheetError(f"{config.name}: table.md row {line.text!r} is in no [[spec]] row")
        own = [value for value in values if value.row == row["name"]]
        figures = {}
        for corner in config.corners:
            at_corner = [value for value in own if value.corner == corner]
            figures[corner] = corner_figure(at_corner) if at_corner else ""
        bench_name = row["figure"].split(".")[0]
        source = source_label(line.text, own, bench_cells(config, row), (extracted or {}).get(bench_name, ()))
        rows.append(SpecRow(row["name"], line.text, line.limit, line.unit, figures, source, line.status,
                            statistic_note(own), bool(row.get("stretch"))))
    missing = names - {row.name for row in rows}
    if missing:
        raise DatasheetError(f"{config.name}: table.md lacks rows {sorted(missing)}")
    return rows


# run folders

def read_figures(log):
    return {name: float(text) for name, text in FIGURE_LINE.findall(log.read_text(errors="replace"))}


def extracted_cells(spec):
    """{bench: cells} that the runs of each bench took extracted, from the headers of their cells.spice."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        sets = set()
        for cells in sorted(bench.glob("*/cells.spice")):
            sets.add(frozenset(re.findall(r"^\* (\S+), extracted\b", cells.read_text(errors="replace"), re.M)))
        if len(sets) > 1:
            raise DatasheetError(f"{bench}: runs took different cells extracted {sorted(map(sorted, sets))}")
        found[bench.name] = set(next(iter(sets))) if sets else set()
    return found


def bench_cpu(spec):
    """{bench: (least, greatest, runs, total)} from the cpu_s line of every run's command.log, with a
    bench's mismatch samples apart from its other runs."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = defaultdict(list)
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.is_file():
                raise DatasheetError(f"{log} is missing")
            found = CPU_LINE.findall(log.read_text(errors="replace"))
            if len(found) != 1:
                raise DatasheetError(f"{log}: {len(found)} cpu_s lines, expected one")
            label = f"{bench.name}, mismatch samples" if SAMPLE_RUN.search(run.name) else bench.name
            try:
                seconds[label].append(float(found[0]))
            except ValueError:
                raise DatasheetError(f"{log}: cpu_s {found[0]!r} is no number")
        if not seconds:
            raise DatasheetError(f"{bench} holds no run")
        for label, values in sorted(seconds.items()):
            table[label] = (min(values), max(values), len(values), sum(values))
    return table


@dataclass
class Run:
    config: Config
    folder: Path
    finished: str
    rows: list
    cpu: dict
    lane_figures: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    digest: str = ""


def read_run(config, folder):
    spec = folder / "spec"
    table_path = spec / "table.md"
    table = read_table(table_path)
    values = read_values(spec / "values.csv", config.corners)
    cpu = bench_cpu(spec)
    for bench in config.benches:
        if not (spec / bench["name"]).is_dir():
            raise DatasheetError(f"{spec / bench['name']}: no run of bench {bench['name']}")
    finished = datetime.fromtimestamp(table_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    lane = {}
    if (spec / "lane").is_dir():
        for run in sorted((spec / "lane").iterdir()):
            lane[run.name] = read_figures(run / "command.log")
    nominal = defaultdict(dict)
    for log in sorted(spec.glob("*/*/command.log")):
        if log.parent.name in config.corners:
            nominal[log.parent.parent.name][log.parent.name] = read_figures(log)
    extracted = extracted_cells(spec)
    return Run(config, folder, finished, spec_rows(config, table, values, extracted), cpu, lane, extracted,
               dict(nominal), run_digest(spec))


def run_digest(spec):
    """Twelve hex digits over the run's table, values and every bench log, which tell one run from another."""
    digest = hashlib.sha256()
    for path in [spec / "table.md", spec / "values.csv", *sorted(spec.glob("*/*/command.log"))]:
        digest.update(str(path.relative_to(spec)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12]


def run_stamp(runs, commit):
    """What names one sign-off run in the datasheet and the README alike."""
    return f"{commit} " + " ".join(f"{run.config.name}@{run.digest}" for run in runs)


def bench_corners(config, bench):
    """The corners at which some row holds a figure of the bench, in the configuration's order."""
    held = set()
    for row in config.rows:
        if str(row.get("figure", "")).split(".")[0] == bench:
            held.update(row["corners"])
    return [corner for corner in config.corners if corner in held]


def corner_figures(run, bench, names):
    """{corner: figures} of a bench's runs without mismatch, at every corner where it ran or where a row
    holds one of its figures; each of those corners must have a run that prints every name."""
    runs = run.nominal.get(bench, {})
    held = bench_corners(run.config, bench)
    found = {}
    for corner in [corner for corner in run.config.corners if corner in runs or corner in held]:
        if corner not in runs:
            raise DatasheetError(f"{run.config.name}: no {bench} run without mismatch at {corner}")
        missing = [name for name in names if name not in runs[corner]]
        if missing:
            raise DatasheetError(f"{run.config.name}: the {bench} run at {corner} prints no {', '.join(missing)}")
        found[corner] = runs[corner]
    return found


# energy by rail

def energy_by_rail(lane_figures):
    """{corner: {'total': pJ/bit, rail: pJ/bit}} and the rails; no rails where the runs print none."""
    table, rails = {}, None
    for corner, figures in lane_figures.items():
        if "energy_pj_per_bit" not in figures:
            raise DatasheetError(f"lane run {corner} prints no energy_pj_per_bit")
        found = {RAIL_FIGURE.match(name)[1]: value for name, value in figures.items() if RAIL_FIGURE.match(name)}
        if rails is None:
            rails = sorted(found)
        elif sorted(found) != rails:
            raise DatasheetError(f"lane run {corner} prints rails {sorted(found)}, another run {rails}")
        total = figures["energy_pj_per_bit"]
        if found and abs(sum(found.values()) - total) > RAIL_TOLERANCE * total:
            raise DatasheetError(f"lane run {corner}: rails add up to {sum(found.values()):.4g} pJ/bit "
                                 f"against the total {total:.4g}")
        table[corner] = dict(found, total=total)
    return table, rails or []


# pending list

def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    entries = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise DatasheetError(f"{path}:{line_number}: a key without its reason: {line!r}")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(entries, config_name, row_name):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != "spec":
            continue
        name, item = parts[0], ":".join(parts[2:])
        if not (fnmatch.fnmatchcase(config_name, name) or name.startswith(config_name + "-")):
            continue
        if fnmatch.fnmatchcase(row_name, item.split("/")[0]):
            return reason
    return None


def unmet(status):
    return not status.startswith("met")


# lane pins and rails

def direction_of(terminals):
    if any(terminal.supply == "power" for terminal in terminals):
        return "supply"
    if any(terminal.supply == "ground" for terminal in terminals):
        return "ground"
    if any(terminal.direction == "output" for terminal in terminals):
        return "output"
    if all(terminal.direction == "input" for terminal in terminals):
        return "input"
    return "inout"


BIT = re.compile(r"^(.*)\[(\d+)\]$")


def compress(names):
    """'amp[2:0]' from amp[2], amp[1], amp[0]; other names as they are, in first-seen order."""
    order, bits = [], defaultdict(list)
    for name in names:
        match = BIT.match(name)
        stem = match[1] if match else name
        if stem not in bits:
            order.append(stem)
        if match:
            bits[stem].append(int(match[2]))
        else:
            bits[stem]
    out = []
    for stem in order:
        indices = bits[stem]
        if len(indices) > 1:
            out.append(f"{stem}[{max(indices)}:{min(indices)}]")
        elif indices:
            out.append(f"{stem}[{indices[0]}]")
        else:
            out.append(stem)
    return out


@dataclass
class Pin:
    names: list
    direction: str
    function: str
    reaches: list


def lane_pins(hierarchy, top="tx_lane"):
    """The lane's pins, buses gathered, with direction, the heading of their first block and the leaf ports."""
    subckt = hierarchy.subckts.get(top)
    if subckt is None:
        raise DatasheetError(f"subcircuit {top} is defined nowhere")
    pins = []
    for port in subckt.ports:
        terminals, group = [], None
        for instance in subckt.instances:
            found = hierarchy.reach_instance(instance, port, (instance.name,))
            if found and group is None:
                group = instance.group
            terminals += found
        if not terminals:
            raise DatasheetError(f"{top} pin {port} reaches no block")
        direction = direction_of(terminals)
        reaches = []
        for terminal in terminals:
            text = f"{terminal.cell} {terminal.port}"
            if text not in reaches:
                reaches.append(text)
        if direction in ("supply", "ground"):
            group, reaches = "", []
        pins.append(Pin([port], direction, group or "", reaches))

    gathered = []
    for pin in pins:
        last = gathered[-1] if gathered else None
        match, previous = re.fullmatch(r"([A-Za-z_]+)(\d+)", pin.names[0]), None
        if last is not None:
            previous = re.fullmatch(r"([A-Za-z_]+)(\d+)", last.names[-1])
        if (match and previous and match[1] == previous[1] and abs(int(match[2]) - int(previous[2])) == 1
                and last.direction == pin.direction and last.function == pin.function):
            last.names.append(pin.names[0])
            last.reaches += [text for text in pin.reaches if text not in last.reaches]
        else:
            gathered.append(pin)
    return gathered


def pin_name(names):
    if len(names) == 1:
        return names[0]
    stem = re.fullmatch(r"([A-Za-z_]+)\d+", names[0])[1]
    indices = [int(name[len(stem):]) for name in names]
    return f"{stem}[{max(indices)}:{min(indices)}]"


def reaches_text(reaches):
    by_cell = defaultdict(list)
    for text in reaches:
        cell, port = text.split(" ", 1)
        by_cell[cell].append(port)
    return ", ".join(f"{cell} {' '.join(compress(ports))}" for cell, ports in by_cell.items())


def rail_blocks(hierarchy, rail, top="tx_lane"):
    """{block: instances} that take `rail` at a supply port; the kit's logic cells counted together."""
    subckt = hierarchy.subckts[top]
    instances = defaultdict(set)
    for instance in subckt.instances:
        for terminal in hierarchy.reach_instance(instance, rail, (instance.name,)):
            if terminal.supply:
                cell = "kit logic cells" if terminal.cell.lower().startswith("sky130_fd_sc_") else terminal.cell
                instances[cell].add(terminal.path)
    return {cell: len(paths) for cell, paths in instances.items()}


# pins of the digital part

@dataclass
class DigitalPin:
    name: str
    direction: str
    width: int
    function: str


def read_port_doc(path, heading="Ports of lane_logic"):
    """{port: (direction, width, function)} from the port table of the logic note."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    section = re.search(rf"^## {heading}\s*$(.*?)(?=^## |\Z)", path.read_text(), re.M | re.S)
    if not section:
        raise DatasheetError(f"{path} has no {heading} section")
    ports = {}
    for line in section[1].splitlines():
        if not line.startswith("|"):
            continue
        cells = split_cells(line)
        if len(cells) != 4 or cells[0] == "Port" or all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        names, widths = [name.strip() for name in cells[0].split(",")], [width.strip() for width in cells[2].split(",")]
        if len(widths) == 1:
            widths *= len(names)
        if len(widths) != len(names) or not all(width.isdigit() for width in widths):
            raise DatasheetError(f"{path}: port row {cells[0]!r} gives widths {cells[2]!r}")
        direction = {"in": "input", "out": "output"}.get(cells[1], cells[1])
        pieces = [piece.strip() for piece in cells[3].split(",")]
        for index, (name, width) in enumerate(zip(names, widths)):
            ports[name] = (direction, int(width), pieces[index] if len(pieces) == len(names) > 1 else cells[3])
    if not ports:
        raise DatasheetError(f"{path}: the {heading} section holds no port table")
    return ports


def digital_pins(source_path, doc_path):
    """The ports of the placed logic's top, each with the logic note's function or the port it drives."""
    if not source_path.is_file():
        raise DatasheetError(f"{source_path} is missing")
    source = re.sub(r"//[^\n]*", "", source_path.read_text())
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", source, re.S)
    if not header:
        raise DatasheetError(f"{source_path} holds no module with a port list")
    documented = read_port_doc(doc_path)
    pins = []
    for direction, high, low, name in re.findall(r"\b(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                                                 header[2]):
        width = int(high) - int(low) + 1 if high else 1
        if name in documented:
            doc_direction, doc_width, function = documented[name]
            if (doc_direction, doc_width) != (direction, width):
                raise DatasheetError(f"{source_path}: port {name} is {direction} of {width} bits, {doc_path} "
                                     f"gives {doc_direction} of {doc_width}")
        else:
            found = [f"{module} {port}" for module, body in
                     re.findall(r"^\s*(\w+)\s+\w+\s*\((.*?)\);", header[3], re.M | re.S)
                     for port in re.findall(rf"\.(\w+)\s*\(\s*{name}\s*\)", body)]
            if not found:
                raise DatasheetError(f"{source_path}: port {name} is neither in {doc_path} nor connected by name")
            function = ", ".join(found)
        pins.append(DigitalPin(name, direction, width, function))
    if not pins:
        raise DatasheetError(f"{source_path}: module {header[1]} has no ports")
    return header[1], pins


# registers

@dataclass
class Register:
    address: int
    name: str
    bits: str
    field: str
    width: int
    access: str
    reset: str
    function: str


def verilog_value(width, base, digits):
    value = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base.lower()])
    return f"0x{value:X}" if base.lower() == "h" and value > 9 else str(value)


def bit_range(high, low):
    return str(high) if high == low else f"{high}:{low}"


def read_register_doc(path):
    """[(address, bit ranges or None, text)] from the tables of the Registers section."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    section = re.search(r"^## Registers\s*$(.*?)(?=^## |\Z)", path.read_text(), re.M | re.S)
    if not section:
        raise DatasheetError(f"{path} has no Registers section")
    rows, header, address = [], None, None
    for line in section[1].splitlines():
        if not line.startswith("|"):
            header = None
            continue
        try:
            cells = split_cells(line)
        except ValueError:
            raise DatasheetError(f"{path}: a broken table line in Registers: {line!r}")
        if header is None:
            header = cells
            continue
        if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        record = dict(zip(header, cells))
        if record.get("Address"):
            if not re.fullmatch(r"0x[0-9A-Fa-f]+", record["Address"]):
                raise DatasheetError(f"{path}: register address {record['Address']!r}")
            address = int(record["Address"], 16)
        text = record.get("Function") or record.get("Field", "")
        ranges = []
        for part in record.get("Bits", "").split(","):
            match = re.fullmatch(r"\s*(\d+)(?::(\d+))?\s*", part)
            if not match:
                ranges = None
                break
            ranges.append((int(match[1]), int(match[2] if match[2] else match[1])))
        rows.append((address, ranges, text))
    if not rows:
        raise DatasheetError(f"{path}: the Registers section holds no table")
    return rows


def register_function(doc_rows, address, high, low):
    at_address = [row for row in doc_rows if row[0] == address]
    for _, ranges, text in at_address:
        if ranges is None:
            if len(at_address) == 1:
                return text
            continue
        for index, (top, bottom) in enumerate(ranges):
            if bottom <= low and high <= top:
                pieces = [piece.strip() for piece in text.split(",")]
                chosen = text
                if len(ranges) > 1 and len(pieces) == len(ranges):
                    # a closing note in parentheses holds for every field of the list
                    note = re.search(r"\s*\([^()]*\)$", pieces[-1])
                    chosen = pieces[index]
                    if note and not chosen.endswith(note[0].strip()):
                        chosen += note[0]
                return re.sub(r"\s*\((?:see )?table (?:below|above)\)", "", chosen)
    return None


def read_registers(rtl_path, doc_path):
    if not rtl_path.is_file():
        raise DatasheetError(f"{rtl_path} is missing")
    source = re.sub(r"//[^\n]*", "", rtl_path.read_text())
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[7:0\]\s*(\w+)\s*=\s*8'h([0-9A-Fa-f]+)\s*;", source)}
    widths = {}
    for high, low, name in re.findall(r"\blogic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,;)]", source):
        widths[name] = int(high) - int(low) + 1 if high else 1

    reset_block = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\s+else", source, re.S)
    write_block = re.search(r"else\s+if\s*\(\s*write\s*\)\s*begin\s*case\s*\(\s*paddr\s*\)(.*?)endcase", source, re.S)
    read_block = re.search(r"prdata\s*=\s*'0;.*?case\s*\(\s*paddr\s*\)(.*?)endcase", source, re.S)
    if not (addresses and reset_block and write_block and read_block):
        raise DatasheetError(f"{rtl_path}: no address map, reset, write or read block found")

    resets = {name: verilog_value(*value) for name, *value in
              re.findall(r"(\w+)\s*<=\s*(\d+)'([dhbDHB])([0-9A-Fa-f_]+)\s*;", reset_block[1])}
    written = set()
    for label, body in re.findall(r"(\w+)\s*:\s*(begin.*?\bend\b|[^;]*;)", write_block[1], re.S):
        for name in re.findall(r"(\w+)\s*<=\s*pwdata\b", body):
            written.add((label, name))

    doc_rows = read_register_doc(doc_path)
    registers = []
    for label, concatenation in re.findall(r"(\w+)\s*:\s*prdata\s*=\s*(\{.*?\}|\w+)\s*;", read_block[1], re.S):
        if label not in addresses:
            raise DatasheetError(f"{rtl_path}: read case {label} has no address")
        items = [item.strip() for item in concatenation.strip("{}").split(",")]
        layout, position = [], 0
        for item in reversed(items):
            constant = re.fullmatch(r"(\d+)'[dhbDHB][0-9A-Fa-f_]+", item)
            if constant:
                position += int(constant[1])
                continue
            if item not in widths:
                raise DatasheetError(f"{rtl_path}: {label} reads {item!r}, whose width is not declared")
            layout.append((item, position + widths[item] - 1, position))
            position += widths[item]
        if position != 32:
            raise DatasheetError(f"{rtl_path}: {label} reads {position} bits, expected 32")
        for name, high, low in reversed(layout):
            function = register_function(doc_rows, addresses[label], high, low)
            if function is None:
                raise DatasheetError(f"{doc_path}: no register row for {label} bits {bit_range(high, low)} ({name})")
            access = "read/write" if (label, name) in written else "read-only"
            registers.append(Register(addresses[label], label, bit_range(high, low), name, high - low + 1, access,
                                      resets.get(name, ""), function))
    registers.sort(key=lambda register: (register.address, int(register.bits.split(":")[-1])))
    return registers


# commit and README

def commit_of(root, commit, commit_file):
    if commit:
        return commit
    if commit_file:
        path = Path(commit_file)
        if not path.is_file() or not path.read_text().strip():
            raise DatasheetError(f"{path} is missing or empty")
        return path.read_text().split()[0]
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit given and git rev-parse failed in {root}: {error}")
    return result.stdout.strip()


def introduction(readme):
    """The first two sentences of the README's opening paragraph."""
    if not readme.is_file():
        raise DatasheetError(f"{readme} is missing")
    paragraphs = [part for part in readme.read_text().split("\n\n") if part.strip() and not part.startswith("#")]
    if not paragraphs:
        raise DatasheetError(f"{readme} has no opening paragraph")
    sentences = re.split(r"(?<=\.)\s+(?=[A-Z])", " ".join(paragraphs[0].split()))
    if len(sentences) < 2:
        raise DatasheetError(f"{readme}: the opening paragraph has fewer than two sentences")
    return " ".join(sentences[:2])


# document

def shown_path(path, root):
    """A run folder relative to the project, or to the checkout it was run in (build/signoff/NAME)."""
    path = Path(path).resolve()
    if path.is_relative_to(root):
        return path.relative_to(root)
    parts = path.parts
    if "build" in parts:
        return Path(*parts[len(parts) - 1 - parts[::-1].index("build"):])
    return Path(path.name)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def render(root, runs, commit, pins, registers, rails_of, digital=None):
    lines = ["<!-- Generated by scripts/datasheet.py from a sign-off run. Do not edit by hand. -->",
             f"<!-- run: {run_stamp(runs, commit)} -->",
             "", "# tellen-drive datasheet", "", introduction(root / "README.md"), ""]

    lines += ["## Sign-off run", "",
              "Every figure below comes from one `signoff run` of each configuration on the tree at the "
              "commit given here.", ""]
    lines += table(["Configuration", "Kind", "Commit", "Run finished", "Folder"],
                   [[run.config.name, run.config.kind, commit, run.finished, shown_path(run.folder, root)]
                    for run in runs])
    lines.append("")

    lines += ["## Specification", "",
              "Each row is given at every corner at which it is held, and a blank cell is a corner at which "
              "the row is not held. Where a row has mismatch samples, the cell gives mean ± 3σ over the samples "
              "as a range. The source column says whether a figure is the link model's estimate (model), or was "
              "simulated on the schematic or the extracted layout. A stretch row is printed and gates nothing.",
              ""]
    pending = read_pending(root / "signoff" / "pending")
    for run in runs:
        corners = run.config.corners
        lines += [f"### {run.config.name}", ""]
        body = []
        for row in run.rows:
            text = row.text + (f" ({row.statistic})" if row.statistic else "") + (" (stretch)" if row.stretch else "")
            body.append([text, f"{row.limit} {row.unit}".strip(), *(row.figures[corner] for corner in corners),
                         row.source, row.status])
        lines += table(["Row", "Limit", *corners, "Source", "Status"], body)
        for bench in run.config.benches:
            if "no_corners" in bench:
                lines += ["", f"The {bench['name']} bench's figures are marked bench: {bench['no_corners']}."]
        if any("extracted" in row.source and "on the schematic" in row.status for row in run.rows):
            cells = sorted(set().union(*run.extracted.values()))
            lines += ["", f"The status column is the sign-off command's own wording. It reads \"on the schematic\" "
                          f"in this configuration even for the benches whose runs took {', '.join(cells)} extracted, "
                          f"as the source column shows from the cells that each run simulated."]
        lines.append("")

    lines += ["## Unmet rows", ""]
    lines += unmet_list(runs, pending) or ["Every row is met."]
    lines.append("")

    lines += amplitude_section(runs)
    lines += energy_section(runs, rails_of)
    lines += ["## Pins", "",
              "The pins of the lane (tx_lane). Direction and the leaf ports reached are traced through the "
              "hierarchy to the leaf cells and the kit's logic cells, and the function is the heading of the "
              "first block that a pin enters.", ""]
    body = []
    for pin in pins:
        if pin.direction in ("supply", "ground"):
            body.append([pin_name(pin.names), pin.direction, "rail, see Energy per bit by rail and block", ""])
        else:
            body.append([pin_name(pin.names), pin.direction, pin.function, reaches_text(pin.reaches)])
    lines += table(["Pin", "Direction", "Function", "Leaf ports"], body)
    lines.append("")

    if digital is not None:
        top, ports = digital
        lines += [f"The pins of the placed and routed logic ({top}), with the function that the logic note gives "
                  f"or else the block port that it connects to.", ""]
        lines += table(["Pin", "Direction", "Width", "Function"],
                       [[port.name, port.direction, port.width, port.function] for port in ports])
        lines.append("")

    lines += ["## Registers", "",
              "APB registers of the lane logic, at byte addresses. Bits that no row names read as 0.", ""]
    lines += table(["Address", "Register", "Bits", "Field", "Width", "Access", "Reset", "Function"],
                   [[f"0x{register.address:02X}", register.name, register.bits, register.field, register.width,
                     register.access, register.reset, register.function] for register in registers])
    lines.append("")

    lines += ["## CPU time", "",
              "CPU seconds from the cpu_s line of each bench run, ngspice and Icarus included, as "
              "scripts/cpu_table.py reads them.", ""]
    lines += cpu_table(runs, with_configuration=True)
    lines.append("")
    return "\n".join(lines)


def cpu_table(runs, with_configuration):
    body = []
    for run in runs:
        for bench, (least, greatest, count, total) in run.cpu.items():
            body.append(([run.config.name] if with_configuration else []) +
                        [bench, count, f"{least:.0f}", f"{greatest:.0f}", f"{total:.0f}"])
    header = ["Bench", "Runs", "Least CPU s", "Greatest CPU s", "Total CPU s"]
    grand = sum(total for run in runs for *_, total in run.cpu.values())
    lines = table((["Configuration"] if with_configuration else []) + header, body)
    return lines + ["", f"The benches took {grand:.0f} CPU s in all ({grand / 60:.1f} CPU minutes)."]


def amplitude_section(runs):
    """Static swing at every amp code and corner from the driver bench's runs without mismatch."""
    names = [f"swing_amp{code}_mvppd" for code in AMP_CODES]
    driven = [run for run in runs if "driver" in run.nominal]
    if not driven:
        raise DatasheetError("no configuration of the run holds driver runs without mismatch, so no amplitude table")
    lines = ["## Amplitude", ""]
    for run in driven:
        swing = corner_figures(run, "driver", names)
        corners = list(swing)
        lines += [f"Static differential swing peak to peak at post 0 at each amp code (the DRIVE register's amp "
                  f"field), from the driver bench's runs without mismatch in {run.config.name}, in mVppd.", ""]
        lines += table(["amp", *corners], [[code, *(number(swing[corner][name]) for corner in corners)]
                                           for code, name in zip(AMP_CODES, names)])
        lines.append("")
    return lines


def unmet_list(runs, pending):
    lines = []
    for run in runs:
        for row in run.rows:
            if unmet(row.status):
                reason = pending_reason(pending, run.config.name, row.name) or "failed, no reason on record"
                lines.append(f"- {row.text} ({run.config.name} {row.name}, {row.status}): {reason}")
    return lines


def energy_section(runs, rails_of):
    lines = ["## Energy per bit by rail and block", ""]
    lane_runs = [run for run in runs if run.lane_figures]
    if not lane_runs:
        raise DatasheetError("no configuration of the run holds lane runs, so no energy per bit")
    for run in lane_runs:
        energy, rails = energy_by_rail(run.lane_figures)
        corners = [corner for corner in run.config.corners if corner in energy]
        held = [row for row in run.config.rows if row.get("figure") == "lane.energy_pj_per_bit" and "max" in row]
        limit = "".join(f" The specification's limit of {number(row['max'])} pJ/bit holds at "
                        f"{', '.join(row['corners'])}." for row in held)
        lines += [f"Energy per bit of the whole lane over the compared bits of PRBS7, from the lane runs of "
                  f"{run.config.name}.{limit}", ""]
        if not rails:
            lines += ["The lane runs of this sign-off run print no figure by rail (they predate the lane "
                      "bench's rail figures), so only the total is given.", ""]
        body = [["total", *(number(energy[corner]["total"]) for corner in corners)]]
        for rail in rails:
            body.append([rail.upper(), *(f"{number(energy[corner][rail])} "
                                         f"({100 * energy[corner][rail] / energy[corner]['total']:.0f} %)"
                                         for corner in corners)])
        lines += table(["pJ/bit", *corners], body)
        lines.append("")

    lines += ["Each supply pin of the lane feeds these blocks (instances):", ""]
    lines += table(["Rail", "Blocks"], [[rail, ", ".join(f"{cell} ({count})" for cell, count in blocks.items())]
                                        for rail, blocks in rails_of.items()])
    lines.append("")
    return lines


# README results

# label, bench, figures and how a cell joins them
README_FIGURES = [
    ("PRBS7 bits compared", "lane", ["bits_compared"], "each"),
    ("PRBS7 bit errors", "lane", ["bit_errors"], "each"),
    ("Far-end eye height, mVppd", "lane", ["eye_height_mvppd"], "each"),
    ("Far-end eye width, UI", "lane", ["eye_width_ui"], "each"),
    ("Model's eye height, mVppd (error)", "lane", ["model_eye_height_mvppd", "model_error_pct"], "error"),
    ("Driver-rail ripple, mVpp", "lane", ["ripple_mvpp"], "each"),
    ("Pad common mode, mVpp", "lane", ["pad_common_mode_mvpp"], "each"),
    ("Energy, pJ/bit", "lane", ["energy_pj_per_bit"], "each"),
    ("Eye width at 1e-12, UI, model estimate", "model", ["eye_width_1e12_ui"], "each"),
    ("Output resistance without mismatch, ohm", "driver", ["rout_min_ohm", "rout_max_ohm"], "range"),
    ("Static swing at amp 0 and amp 7, mVppd", "driver", ["swing_amp0_mvppd", "swing_amp7_mvppd"], "each"),
    ("Codes: rtrim, cal, dcc, rphase, post", "lane", ["rtrim", "cal", "dcc", "rphase", "post"], "codes"),
]


def readme_cell(values, join):
    if join == "range":
        return f"{number(values[0])} to {number(values[1])}"
    if join == "error":
        return f"{number(values[0])} ({number(values[1])} %)"
    if join == "codes":
        return ", ".join(f"{value:.0f}" for value in values)
    return ", ".join(number(value) for value in values)


def figure_limit(run, bench, names):
    """The limits of the rows that judge these figures, each with its corners where it holds at fewer."""
    by_name = {row["name"]: row for row in run.config.rows}
    limits = {}
    for row in run.rows:
        figure = by_name[row.name].get("figure", "")
        # a row held on mismatch samples judges their spread, not the figure of the run without mismatch
        if (row.stretch or row.statistic or "samples" in by_name[row.name] or row.limit == ""
                or figure not in [f"{bench}.{name}" for name in names]):
            continue
        text = f"{row.limit} {row.unit}".strip()
        limits.setdefault(text, set()).update(by_name[row.name]["corners"])
    parts = []
    for text, corners in limits.items():
        if set(run.config.corners) <= corners:
            parts.append(text)
        else:
            parts.append(f"{text} ({', '.join(corner for corner in run.config.corners if corner in corners)})")
    return ", ".join(parts)


def readme_section(runs, commit):
    """The README's results: the run, its main figures at each corner, the rows it missed and its CPU time."""
    lane_runs = [run for run in runs if "lane" in run.nominal]
    if len(lane_runs) != 1:
        raise DatasheetError(f"the README's results need exactly one configuration with lane runs, found "
                             f"{len(lane_runs)}")
    main = lane_runs[0]
    corners = main.config.corners
    wanted = defaultdict(list)
    for _, bench, names, _ in README_FIGURES:
        wanted[bench] += names
    figures = {bench: corner_figures(main, bench, names) for bench, names in wanted.items()}

    finished = sorted(run.finished for run in runs)
    bits = sorted({lane["bits_compared"] for lane in figures["lane"].values()})
    lines = [f"<!-- run: {run_stamp(runs, commit)} -->", "",
             f"Figures from the `signoff run` of {' and '.join(run.config.name for run in runs)} on the tree at "
             f"commit {commit}, finished {finished[-1]}. `doc/datasheet.md` gives every row of that run at every "
             f"corner. The lane runs with the codes that its own sequencer found on the link model at each "
             f"corner and compares {' to '.join(number(value) for value in bits)} bits of PRBS7, and the "
             f"driver figures come from its runs without mismatch.", ""]
    body = []
    for label, bench, names, join in README_FIGURES:
        body.append([label, figure_limit(main, bench, names),
                     *(readme_cell([figures[bench][corner][name] for name in names], join)
                       if corner in figures[bench] else "" for corner in corners)])
    lines += table(["Figure", "Limit", *corners], body)
    lines.append("")

    missed = []
    for run in runs:
        unknown = [corner for corner in run.config.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"{run.config.name} has corners {unknown} that the lane runs lack")
        for row in run.rows:
            if unmet(row.status) and not row.stretch and any(row.figures.values()):
                text = row.text + (f" ({row.statistic})" if row.statistic else "")
                missed.append([text, f"{row.limit} {row.unit}".strip(),
                               *(row.figures.get(corner, "") for corner in corners), f"{run.config.name}, {row.status}"])
    unmeasured = sum(unmet(row.status) and not row.stretch and not any(row.figures.values())
                     for run in runs for row in run.rows)
    if missed:
        lines += ["Rows that this run missed, with their figures:", ""]
        lines += table(["Row", "Limit", *corners, "Configuration and status"], missed)
    else:
        lines += ["This run missed no measured row."]
    if unmeasured:
        lines += ["", f"The run gives no figure for {unmeasured} more rows, which `doc/datasheet.md` lists under "
                      f"Unmet rows with their reasons."]
    lines += ["", "### CPU time", "", "CPU seconds of each bench run from its cpu_s line (`scripts/cpu_table.py`).", ""]
    lines += cpu_table(runs, with_configuration=len(runs) > 1)
    return "\n".join(lines)


def readme_parts(text, path="README.md"):
    """(before, section, after) around the marker comments."""
    begins, ends = text.count(README_BEGIN), text.count(README_END)
    if begins != 1 or ends != 1:
        raise DatasheetError(f"{path} must hold each results marker once (begin {begins}, end {ends}): "
                             f"{README_BEGIN} and {README_END}")
    before, rest = text.split(README_BEGIN)
    section, after = rest.split(README_END)
    if not section.startswith("\n") or not section.endswith("\n"):
        raise DatasheetError(f"{path}: each results marker must stand on a line of its own")
    return before, section[1:-1], after


def replace_readme(text, section, path="README.md"):
    before, _, after = readme_parts(text, path)
    return f"{before}{README_BEGIN}\n{section}\n{README_END}{after}"


def stamp_of(text, path):
    found = STAMP_LINE.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{path} names {len(found)} runs, expected one (a <!-- run: ... --> line)")
    return found[0]


def check_outputs(readme_text, datasheet_text, expected=None):
    """The README's results and the datasheet must name the same run, and equal what the run gives."""
    _, section, _ = readme_parts(readme_text)
    ours, theirs = stamp_of(section, "the README's results"), stamp_of(datasheet_text, "the datasheet")
    if ours != theirs:
        raise DatasheetError(f"the README's results come from run {ours}, the datasheet from run {theirs}")
    if expected is not None:
        datasheet_due, section_due = expected
        if datasheet_text != datasheet_due:
            raise DatasheetError("the datasheet differs from what the run gives")
        if section != section_due:
            raise DatasheetError("the README's results differ from what the run gives")
    return ours


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run.")
    parser.add_argument("--run", type=Path, help="folder that holds one run folder per configuration "
                                                 "(default: build/signoff of the source tree)")
    parser.add_argument("--root", type=Path, default=ROOT, help="source tree of the run (default: this project)")
    parser.add_argument("--commit", help="commit of the source tree (default: git rev-parse --short HEAD)")
    parser.add_argument("--commit-file", help="file whose first word is the commit")
    parser.add_argument("--out", type=Path, help="output (default: doc/datasheet.md of the source tree)")
    parser.add_argument("--readme", type=Path, help="README whose results it rewrites (default: the source tree's)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing: the README's results and the datasheet must name one run, and equal "
                             "what the run gives where its folder is given")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    run_root = args.run or root / "build" / "signoff"
    out = args.out or root / "doc" / "datasheet.md"
    readme = args.readme or root / "README.md"
    try:
        if args.check and args.run is None:
            for path in (readme, out):
                if not path.is_file():
                    raise DatasheetError(f"{path} is missing")
            stamp = check_outputs(readme.read_text(), out.read_text())
            print(f"datasheet: {shown_path(readme, root)} and {shown_path(out, root)} name run {stamp}; "
                  f"give --run to compare them with the run itself")
            return 0
        runs = []
        for path in configuration_files(root):
            config = load_config(root, path)
            folder = run_root / config.name
            if not folder.is_dir():
                raise DatasheetError(f"{folder} is missing: no run of configuration {config.name}")
            runs.append(read_run(config, folder))
        if args.check and not (args.commit or args.commit_file) and out.is_file():
            # the tree has moved on since the datasheet was made, so its own run line gives the commit
            commit = stamp_of(out.read_text(), out).split()[0]
        else:
            commit = commit_of(root, args.commit, args.commit_file)
        hierarchy = Hierarchy(root)
        pins = lane_pins(hierarchy)
        rails = {pin.names[0]: rail_blocks(hierarchy, pin.names[0]) for pin in pins
                 if pin.direction in ("supply", "ground")}
        registers = read_registers(root / "rtl" / "regs.sv", root / "doc" / "logic.md")
        digital = digital_pins(root / "flow" / "lane_digital.sv", root / "doc" / "logic.md")
        text = render(root, runs, commit, pins, registers, rails, digital)
        section = readme_section(runs, commit)
        if not readme.is_file():
            raise DatasheetError(f"{readme} is missing")
        if args.check:
            for path in (readme, out):
                if not path.is_file():
                    raise DatasheetError(f"{path} is missing")
            stamp = check_outputs(readme.read_text(), out.read_text(), (text, section))
            print(f"datasheet: {shown_path(readme, root)} and {shown_path(out, root)} are what run {stamp} gives")
            return 0
        readme_text = replace_readme(readme.read_text(), section, readme)
    except (DatasheetError, NetlistError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    readme.write_text(readme_text)
    print(f"datasheet: {out} and the results of {readme} from {run_root} at {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
