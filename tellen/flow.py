"""Flow bench: lane_digital through OpenROAD-flow-scripts, its timing at slow and fast, and the routed netlist's bring-up."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

from tellen import bringup
from tellen.bench import PDK, PDK_ROOT, ROOT, BenchError, cpu_seconds, emit
from tellen.loops import CurvesError

FLOW = ROOT / "flow"
DESIGN = "lane_digital"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 1
CELL_MODELS = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
LOGIC_BENCH = ROOT / "benches" / "logic" / "logic_bench.py"
BRINGUP_CORNER = "tt"

# result fields that the routed netlist must end on exactly as the RTL does
CODES = ("state", "failed_step", "fail_cause", "cal", "cal_bridge", "cal_swap0", "cal_swap1", "dcc", "dcc_chop0",
         "dcc_chop1", "rphase", "rtrim", "post", "amp", "idle", "swap", "chop", "decisions")


def flow_folders(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


# report readers

DRC_LINE = re.compile(r"^(violation type: .+|\s*srcs:.*|\s*congestion information:.*"
                      r"|\s*bbox = \( *[-0-9.]+, *[-0-9.]+ *\) - \( *[-0-9.]+, *[-0-9.]+ *\) on Layer \S+)$")


def route_violations(path):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no detailed-route DRC report {path}")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise BenchError(f"{path}:{number}: unreadable DRC report line: {line.strip()[:80]}")
        if line.startswith("violation type:"):
            count += 1
    return count


def antenna_violations(path):
    """Nets that break the antenna rule after the router's last check, from its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no detailed-route log {path}")
    found = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", path.read_text())
    if not found:
        raise BenchError(f"{path} holds no antenna check")
    return int(found[-1])


SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(path):
    """Lowest slack over the paths of one report_checks report, in ns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no timing report {path}")
    text = path.read_text()
    starts = len(re.findall(r"(?m)^Startpoint: ", text))
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: unreadable slack line: {line.strip()[:80]}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise BenchError(f"{path}:{number}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise BenchError(f"{path} holds no path")
    if starts != len(slacks):
        raise BenchError(f"{path} has {starts} paths but {len(slacks)} slack lines")
    return min(slacks)


DERATE = re.compile(r"^set_timing_derate((?:\s+-(?:rise|fall|clock|data|cell_delay|cell_check|net_delay))*)"
                    r"\s+-(early|late)((?:\s+-(?:rise|fall|clock|data|cell_delay|cell_check|net_delay))*)"
                    r"\s+([0-9.]+)\s*$")


def derate_pct(path):
    """Smallest on-chip-variation margin, in %, over the early and late derates of the written SDC.

    Cell and net delays must both carry an early and a late derate; one left at 1 gives 0.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no written constraints {path}")
    margins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise BenchError(f"{path}:{number}: unreadable derate line: {line.strip()[:80]}")
        options = (match.group(1) + match.group(3)).split()
        factor = float(match.group(4))
        margin = (1 - factor if match.group(2) == "early" else factor - 1) * 100
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options] or ["-cell_delay", "-net_delay"]
        for kind in kinds:
            key = (kind, match.group(2))
            margins[key] = min(margins.get(key, margin), margin)
    needed = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("early", "late")]
    if not margins:
        raise BenchError(f"{path} sets no timing derate")
    return min(margins.get(key, 0.0) for key in needed)


def flow_figures(work):
    """The flow's figures from its own reports in work; any missing or unreadable report raises BenchError."""
    _, reports, logs = flow_folders(work)
    markers = route_violations(reports / "5_route_drc.rpt")
    antennas = antenna_violations(logs / "5_2_route.log")
    figures = {"route_violations": markers + antennas, "drc_markers": markers, "antenna_nets": antennas,
               "derate_pct": round(derate_pct(reports / "timing_constraints.sdc"), 3)}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst_slack(reports / f"timing_{corner}_setup.rpt")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(reports / f"timing_{corner}_hold.rpt")
    return figures


def cell_summary(work):
    """Cell count and area of the routed block without fill and tap cells, from the final report's log."""
    _, _, logs = flow_folders(work)
    path = logs / "6_report.log"
    text = path.read_text() if path.is_file() else ""
    table = re.search(r"(?ms)^Cell type report:.*?\n(.*?)^\s*Total\s+\d+\s+[0-9.]+\s*$", text)
    if not table:
        raise BenchError(f"no cell type report in {path}")
    count, area = 0, 0.0
    for line in table.group(1).splitlines():
        row = re.match(r"^\s*(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$", line)
        if not row:
            raise BenchError(f"{path}: unreadable cell type line: {line.strip()[:80]}")
        if row.group(1) not in ("Fill cell", "Tap cell"):
            count += int(row.group(2))
            area += float(row.group(3))
    return count, area


STEP_CPU = re.compile(r"(?m)^Elapsed time: \S+ CPU time: user ([0-9.]+) sys ([0-9.]+)")
PHASE_CPU = re.compile(r"^\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d),")


def step_cpu(work):
    """CPU seconds of each ORFS step, from the time line that ends its log, keyed by the log's name."""
    _, _, logs = flow_folders(work)
    steps = {}
    for path in sorted(logs.glob("*.log")):
        found = STEP_CPU.findall(path.read_text())
        if not found:
            raise BenchError(f"{path} holds no CPU time")
        user, system = found[-1]
        steps[path.stem] = float(user) + float(system)
    if "5_2_route" not in steps:
        raise BenchError(f"no detailed-route log in {logs}")
    return steps


def pin_access_cpu(path):
    """CPU seconds of every pin-access pass in a router log, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no router log {path}")
    passes, waiting = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("[INFO DRT-0166] Complete pin access."):
            waiting = True
        elif waiting and line.startswith("[INFO DRT-0267]"):
            match = PHASE_CPU.match(line)
            if not match:
                raise BenchError(f"{path}:{number}: unreadable CPU time line: {line.strip()[:80]}")
            hours, minutes, seconds = (int(group) for group in match.groups())
            passes.append(3600 * hours + 60 * minutes + seconds)
            waiting = False
    if waiting:
        raise BenchError(f"{path}: a pin-access pass without its CPU time")
    return passes


def cpu_figures(work, flow_cpu):
    """The detailed route's CPU time, its share of the flow's and its pin-access passes, read from the logs."""
    _, _, logs = flow_folders(work)
    steps = step_cpu(work)
    route_access = pin_access_cpu(logs / "5_2_route.log")
    if not route_access:
        raise BenchError(f"{logs / '5_2_route.log'} holds no pin access")
    return steps, {"route_cpu_s": round(steps["5_2_route"], 1),
                   "route_share_pct": round(100 * steps["5_2_route"] / flow_cpu, 1),
                   "route_passes": len(route_access),
                   "route_pin_access_cpu_s": sum(route_access),
                   "grt_pin_access_cpu_s": sum(pin_access_cpu(logs / "5_1_grt.log"))}


# flow run

def run_flow(work):
    """The flow script from an empty folder; its output goes to flow.log there."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set (the OpenROAD-flow-scripts install)")
    log = work / "flow.log"
    env = dict(os.environ, NUM_CORES=str(THREADS), TMPDIR="/tmp")
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "flow.tcl")],
                              cwd=work, stdout=handle, stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = log.read_text().strip().splitlines()[-3:]
        raise BenchError(f"flow script exit {done.returncode} (log {log}): {' | '.join(tail)}")


# routed netlist in place of the RTL

def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", LOGIC_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def register_instances(netlist_text, names):
    """Instance name of the flop that holds each register bit, as the routed netlist calls it."""
    found = {}
    for name in names:
        pattern = re.compile(r"\\(" + re.escape(name) + r"\$_DFF\w*)\s")
        matches = set(pattern.findall(netlist_text))
        if len(matches) != 1:
            raise BenchError(f"register bit {name} found {len(matches)} times in the routed netlist")
        found[name] = matches.pop()
    return found


def shim(netlist_text, ports):
    """Verilog of a lane_logic that wraps the routed lane_digital, with the probes that the bring-up reads."""
    bits = {"state": 4, "armed": 1, "phase": 3, "track_select": 2, "zcmp_sync": 2, "duty_sync": 2,
            "early_sync": 2}
    wanted = [f"logic_block.sequencer.{name}[{bit}]" if width > 1 or name.endswith("sync") else
              f"logic_block.sequencer.{name}" for name, width in bits.items() for bit in range(width)]
    enables = [f"logic_block.registers.{name}" for name in ("enable_tracking", "enable_bias", "enable_duty")]
    selects = [f"logic_block.registers.prbs_select[{bit}]" for bit in range(2)]
    words = [f"logic_block.word[{bit}]" for bit in range(32)]
    instances = register_instances(netlist_text, wanted + enables + selects + words)

    def q(name):
        return f"netlist.\\{instances[name]} .Q"

    def bus(prefix, width):
        return "{" + ", ".join(q(f"{prefix}[{bit}]") for bit in reversed(range(width))) + "}"

    sequencer = "logic_block.sequencer"
    lines = ["`timescale 1ns / 1ps", "", "module lane_logic ("]
    lines.append(",\n".join(f"  {direction} logic [{width - 1}:0] {name}" for direction, width, name in ports))
    lines += [");", "", "  logic clk250;", "  logic [15:0] data;", ""]
    # CK250 leads each CK125 rising edge by 0.3 ns, as the divider makes them
    lines += ["  initial begin", "    clk250 = 1'b0;", "    #3.7;", "    forever begin",
              "      clk250 = 1'b1;", "      #2;", "      clk250 = 1'b0;", "      #2;", "    end", "  end", ""]
    connections = [f".{name}({name})" for _, _, name in ports if name != "word"]
    lines.append("  lane_digital netlist (" + ", ".join(connections + [".clk250(clk250)", ".data(data)"]) + ");")
    lines += ["", f"  assign word = {bus('logic_block.word', 32)};", ""]
    lines.append("  sequencer_probe sequencer (")
    lines.append(f"    .state({bus(sequencer + '.state', 4)}),")
    lines.append(f"    .armed({q(sequencer + '.armed')}),")
    lines.append(f"    .phase({bus(sequencer + '.phase', 3)}),")
    lines.append(f"    .track_select({bus(sequencer + '.track_select', 2)}),")
    lines.append(f"    .zcmp_synced({q(sequencer + '.zcmp_sync[1]')}),")
    lines.append(f"    .duty_synced({q(sequencer + '.duty_sync[1]')}),")
    lines.append(f"    .early_synced({q(sequencer + '.early_sync[1]')}),")
    lines.append(f"    .enable_tracking({q('logic_block.registers.enable_tracking')}),")
    lines.append(f"    .enable_bias({q('logic_block.registers.enable_bias')}),")
    lines.append(f"    .enable_duty({q('logic_block.registers.enable_duty')})")
    lines.append("  );")
    lines.append(f"  register_probe registers (.prbs_select({bus('logic_block.registers.prbs_select', 2)}));")
    lines += ["", "endmodule", "", PROBES]
    return "\n".join(lines) + "\n"


# decide and raw are wires of seq that the routed netlist does not keep, so the probe forms them again
# from the flops, as seq.sv does; the delay swallows the zero-width glitches of that logic
PROBES = """module sequencer_probe (
  input  logic [3:0] state,
  input  logic       armed,
  input  logic [2:0] phase,
  input  logic [1:0] track_select,
  input  logic       zcmp_synced,
  input  logic       duty_synced,
  input  logic       early_synced,
  input  logic       enable_tracking,
  input  logic       enable_bias,
  input  logic       enable_duty
);
  logic sampling, decide, raw;

  assign sampling = (state >= 4'd2 && state <= 4'd7) || state == 4'd10
                    || (state == 4'd9 && enable_tracking && (enable_bias || enable_duty));
  assign #0.2 decide = sampling && armed && phase == 3'd3;

  always_comb
    case (state)
      4'd2, 4'd3, 4'd4, 4'd10: raw = zcmp_synced;
      4'd5, 4'd6:              raw = duty_synced;
      4'd7:                    raw = early_synced;
      default:                 raw = track_select[1] ? duty_synced : zcmp_synced;
    endcase
endmodule

module register_probe (
  input logic [1:0] prbs_select
);
endmodule
"""


@contextmanager
def sources(files):
    """bringup compiles these in place of the RTL for the duration."""
    saved = bringup.RTL
    bringup.RTL = list(files)
    try:
        yield
    finally:
        bringup.RTL = saved


def compare(reference, routed):
    """Names of the result fields and trace rows in which the routed bring-up differs from the RTL's."""
    differences = [name for name in CODES if reference.get(name) != routed.get(name)]
    traces = [Path(result["trace"]).read_text().splitlines() for result in (reference, routed)]
    if traces[0] != traces[1]:
        differences.append("decision trace")
    return differences


def netlist_bringup(netlist, folder):
    """The logic bench's normal bring-up at tt on the RTL and on the routed netlist; returns the misses."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise BenchError(f"no routed netlist {netlist}")
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (CELL_MODELS / name).is_file():
            raise BenchError(f"no cell model {CELL_MODELS / name}")
    logic_bench = load_logic_bench()
    folder.mkdir(parents=True, exist_ok=True)
    ports = logic_bench.ports(ROOT / "rtl" / "lane_logic.sv", "lane_logic")
    (folder / "defines.v").write_text("`define FUNCTIONAL\n`define UNIT_DELAY #1\n")
    (folder / "lane_logic_netlist.sv").write_text(shim(netlist.read_text(), ports))
    files = [folder / "defines.v", CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", netlist,
             folder / "lane_logic_netlist.sv"]

    reference_bench = logic_bench.Bench(folder / "rtl")
    misses = [f"RTL: {problem}" for problem in reference_bench.normal(BRINGUP_CORNER)]
    reference = read_result(folder / "rtl" / f"normal_{BRINGUP_CORNER}")
    with sources(files):
        routed_bench = logic_bench.Bench(folder / "routed")
        misses += [f"netlist: {problem}" for problem in routed_bench.normal(BRINGUP_CORNER)]
    routed = read_result(folder / "routed" / f"normal_{BRINGUP_CORNER}")
    misses += [f"netlist differs from the RTL in {name}" for name in compare(reference, routed)]
    return misses, reference, routed


def read_result(folder):
    path = Path(folder) / "result.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no bring-up result {path}: {error}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "flow"

    start = cpu_seconds()
    run_flow(work)
    flow_cpu = cpu_seconds() - start
    figures = flow_figures(work)
    steps, cpu = cpu_figures(work, flow_cpu)
    for step, seconds in steps.items():
        print(f"step {step}: {seconds:.1f} CPU s")
    cells, area = cell_summary(work)
    results, _, _ = flow_folders(work)
    print(f"routed {DESIGN}: {cells} cells, {area:.0f} um2 of cell area")

    start = cpu_seconds()
    misses, reference, routed = netlist_bringup(results / "6_final.v", folder / "netlist_bringup")
    bringup_cpu = cpu_seconds() - start
    for miss in misses:
        print(f"netlist bring-up: {miss}")
    print("netlist bring-up at tt: " + ", ".join(f"{name} {routed.get(name)}" for name in CODES))

    figures.update(netlist_bringup_failures=len(misses), cells=cells, cell_area_um2=round(area, 1),
                   flow_cpu_s=round(flow_cpu, 1), **cpu, netlist_bringup_cpu_s=round(bringup_cpu, 1),
                   cpu_s=round(cpu_seconds(), 1))
    emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, CurvesError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
