"""The hand-written SPICE hierarchy of the lane, traced down to the xschem leaves and the kit's logic cells."""

import os
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    group: str


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_spice(paths):
    """Hand-written subcircuits, each instance with the comment that heads its group."""
    subckts = {}
    for path in paths:
        current, group, after_blank = None, "", True
        for line in joined_lines(path.read_text()):
            words = line.split()
            if not words:
                after_blank = True
                continue
            if line.startswith("*"):
                if current is not None and after_blank:
                    group = line.lstrip("* ").strip()
                    after_blank = False
                continue
            after_blank = False
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subckt(words[1], ports, [])
                subckts[words[1].lower()] = current
                group, after_blank = "", True
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                terms = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if len(terms) < 2:
                    raise NetlistError(f"{path}: instance {words[0]} without nodes")
                current.instances.append(Instance(words[0], terms[:-1], terms[-1], group))
    return subckts


def expand_bus(label):
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", label)
    if not match:
        return [label]
    high, low = int(match[2]), int(match[3])
    step = -1 if high > low else 1
    return [f"{match[1]}[{index}]" for index in range(high, low + step, step)]


def read_leaf_pins(folder):
    """{cell: [(port, direction, supply)]} from the pins of each xschem leaf, in netlist order."""
    kinds = {"ipin": "input", "opin": "output", "iopin": "inout"}
    leaves = {}
    for path in sorted(folder.glob("*.sch")):
        pins = []
        for kind, label in re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\}.*?\blab=([^\s}]+)", path.read_text(),
                                      re.M):
            for port in expand_bus(label):
                supply = None
                if kind == "iopin" and re.match(r"VDD|RAIL$", port):
                    supply = "power"
                elif kind == "iopin" and port.startswith("VSS"):
                    supply = "ground"
                pins.append((port, kinds[kind], supply))
        if not pins:
            raise NetlistError(f"{path} has no pins")
        leaves[path.stem.lower()] = pins
    return leaves


def read_kit_cells(spice_path, lef_path, names):
    """{cell: [(port, direction, supply)]} of the kit's standard cells among `names`."""
    for path in (spice_path, lef_path):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    ports = {}
    for line in spice_path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() in names:
            ports[words[1].lower()] = words[2:]

    pins, macro, pin = defaultdict(dict), None, None
    for line in lef_path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1].lower() if words[1].lower() in names else None
        elif macro and words[0] == "PIN":
            pin = words[1]
            pins[macro][pin] = ["inout", None]
        elif macro and pin and words[0] == "DIRECTION":
            pins[macro][pin][0] = words[1].lower()
        elif macro and pin and words[0] == "USE":
            pins[macro][pin][1] = {"POWER": "power", "GROUND": "ground"}.get(words[1].rstrip(";"))
        elif macro and pin and words[0] == "END" and words[1:] == [pin]:
            pin = None

    cells = {}
    for name in names:
        if name not in ports or name not in pins:
            raise NetlistError(f"kit cell {name} is not in {spice_path.name} and {lef_path.name}")
        cells[name] = [(port, *pins[name].get(port, ["inout", None])) for port in ports[name]]
    return cells


@dataclass
class Terminal:
    path: tuple
    cell: str
    port: str
    direction: str
    supply: str


class Hierarchy:
    def __init__(self, root):
        self.subckts = read_spice(sorted((root / "spice").glob("*.sp")))
        self.leaves = read_leaf_pins(root / "cells")
        kit = set()
        for subckt in self.subckts.values():
            kit |= {instance.cell.lower() for instance in subckt.instances
                    if instance.cell.lower().startswith("sky130_fd_sc_")}
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
        library = library / "libs.ref" / "sky130_fd_sc_hd"
        self.kit = read_kit_cells(library / "spice" / "sky130_fd_sc_hd.spice",
                                  library / "lef" / "sky130_fd_sc_hd.lef", kit) if kit else {}

    def pins_of(self, cell):
        cell = cell.lower()
        if cell in self.leaves:
            return self.leaves[cell]
        if cell in self.kit:
            return self.kit[cell]
        return None

    def reach(self, cell, port, path=()):
        """Every leaf or kit-cell port that `port` of `cell` reaches."""
        pins = self.pins_of(cell)
        if pins is not None:
            for name, direction, supply in pins:
                if name.lower() == port.lower():
                    return [Terminal(path, cell, name, direction, supply)]
            raise NetlistError(f"{cell} has no port {port}")
        subckt = self.subckts.get(cell.lower())
        if subckt is None:
            raise NetlistError(f"subcircuit {cell} is defined nowhere")
        terminals = []
        for instance in subckt.instances:
            terminals += self.reach_instance(instance, port, path)
        return terminals

    def reach_instance(self, instance, net, path):
        cell = instance.cell.lower()
        if cell.startswith("sky130_fd_pr__"):
            return []
        pins = self.pins_of(cell)
        ports = [name for name, *_ in pins] if pins is not None else None
        if ports is None:
            subckt = self.subckts.get(cell)
            if subckt is None:
                raise NetlistError(f"subcircuit {instance.cell} of {instance.name} is defined nowhere")
            ports = subckt.ports
        if len(ports) != len(instance.nodes):
            raise NetlistError(f"{instance.name}: {len(instance.nodes)} nodes on {instance.cell}'s {len(ports)} ports")
        terminals = []
        for node, port in zip(instance.nodes, ports):
            if node.lower() == net.lower():
                terminals += self.reach(instance.cell, port, path + (instance.name,))
        return terminals


def subckt_at(hierarchy, top, path):
    """The subcircuit that holds the last instance of path, and that instance."""
    subckt = hierarchy.subckts.get(top.lower())
    if subckt is None:
        raise NetlistError(f"subcircuit {top} is defined nowhere")
    for depth, name in enumerate(path):
        instance = next((item for item in subckt.instances if item.name.lower() == name.lower()), None)
        if instance is None:
            raise NetlistError(f"{subckt.name} has no instance {name}")
        if depth == len(path) - 1:
            return subckt, instance
        subckt = hierarchy.subckts.get(instance.cell.lower())
        if subckt is None:
            raise NetlistError(f"subcircuit {instance.cell} of {name} is defined nowhere")
    raise NetlistError("an empty instance path")


def dac_code_pins(hierarchy, top="tx_lane", dac="bias_dac", output="ICAL", code="cal"):
    """{block: [top pin on code bit 0, 1, ...]} for every DAC below top, named by the block that its
    output current feeds. A code bit that no pin of top reaches is None."""
    subckt = hierarchy.subckts.get(top.lower())
    if subckt is None:
        raise NetlistError(f"subcircuit {top} is defined nowhere")
    pins = hierarchy.pins_of(dac)
    if pins is None:
        raise NetlistError(f"{dac} is no leaf cell")
    names = [name for name, *_ in pins]
    width = sum(1 for name in names if re.fullmatch(rf"{code}\[\d+\]", name))
    if not width or output not in names:
        raise NetlistError(f"{dac} has no {code} bus or no {output} port")

    bits = defaultdict(dict)
    for port in subckt.ports:
        for instance in subckt.instances:
            for terminal in hierarchy.reach_instance(instance, port, ()):
                match = re.fullmatch(rf"{code}\[(\d+)\]", terminal.port)
                if terminal.cell.lower() == dac and match:
                    if int(match[1]) in bits[terminal.path]:
                        raise NetlistError(f"{'.'.join(terminal.path)} {terminal.port} is on two pins of {top}")
                    bits[terminal.path][int(match[1])] = port

    found = {}
    for path, code_pins in bits.items():
        parent, instance = subckt_at(hierarchy, top, path)
        net = instance.nodes[names.index(output)]
        fed = set()
        for other in parent.instances:
            if other is not instance:
                fed |= {terminal.cell.lower() for terminal in hierarchy.reach_instance(other, net, path[:-1])}
        if len(fed) != 1:
            raise NetlistError(f"{dac} {'.'.join(path)} feeds {sorted(fed) or 'nothing'} from {output}, not one block")
        block = fed.pop()
        if block in found:
            raise NetlistError(f"two {dac} instances feed {block}")
        found[block] = [code_pins.get(bit) for bit in range(width)]
    return found
