"""Bring-up of the lane logic in Icarus under cocotb, its loops closed around a corner's curves."""

import argparse
import csv
import json
import logging
import os
import re
import shutil
import sys
from pathlib import Path

from tellen.bench import ROOT, BenchError
from tellen.loops import CurvesError, Loops

RTL = [ROOT / "rtl" / name for name in ("prbs.sv", "regs.sv", "seq.sv", "lane_logic.sv")]
TOP = "lane_logic"
PERIOD_NS = 8
POLL_CYCLES = 16
MAX_CYCLES = 200_000

STATES = {0: "idle", 1: "startup", 2: "cal_flip", 3: "cal_swap0", 4: "cal_swap1", 5: "dcc_chop0",
          6: "dcc_chop1", 7: "phase", 8: "training", 9: "mission", 10: "trim", 11: "trim_done",
          15: "error"}
STEPS = {**STATES, 0: "none"}
CAUSES = {0: "none", 1: "timeout", 2: "flip", 3: "end", 4: "limit"}

# register fields: address, lowest bit, width
FIELDS = {
    "start": (0x00, 0, 1), "trim_start": (0x00, 1, 1), "idle": (0x00, 2, 1), "pattern": (0x00, 3, 1),
    "prbs": (0x00, 4, 2),
    "amp": (0x04, 0, 3), "preset": (0x04, 4, 3),
    **{f"post{index}": (0x08, 4 * index, 4) for index in range(8)},
    "rtrim": (0x0C, 0, 6),
    "rphase_override": (0x10, 0, 1), "rphase_value": (0x10, 1, 1),
    "enable_bias": (0x14, 0, 1), "enable_duty": (0x14, 1, 1), "enable_rphase": (0x14, 2, 1),
    "enable_training": (0x14, 3, 1), "enable_tracking": (0x14, 4, 1),
    "cal_limit": (0x18, 0, 6), "dcc_limit": (0x18, 8, 6),
    "cal_default": (0x1C, 0, 8), "dcc_default": (0x1C, 8, 6),
    "cal_settle": (0x20, 0, 16), "dcc_settle": (0x20, 16, 16),
    "startup_wait": (0x24, 0, 16), "training_length": (0x24, 16, 16),
    "timeout_startup": (0x28, 0, 16), "timeout_cal": (0x28, 16, 16),
    "timeout_dcc": (0x2C, 0, 16), "timeout_phase": (0x2C, 16, 16),
}
STATUS, CAL, DCC, TRIM = 0x40, 0x44, 0x48, 0x4C
SIGNED = {"dcc_default"}

PRBS_SELECT = {7: 0, 15: 1, 31: 2}


def field_bits(name, value):
    """Register word bits of one field; dcc_default takes a signed code."""
    if name not in FIELDS:
        raise BenchError(f"no register field {name}; known: {', '.join(sorted(FIELDS))}")
    address, low, width = FIELDS[name]
    value = int(value)
    if name in SIGNED:
        if not -(1 << (width - 1)) <= value < 1 << (width - 1):
            raise BenchError(f"{name} = {value} does not fit {width} signed bits")
        value &= (1 << width) - 1
    elif not 0 <= value < 1 << width:
        raise BenchError(f"{name} = {value} does not fit {width} bits")
    return address, low, width, value


def unsigned(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def signed6(value):
    return value - 64 if value >= 32 else value


# simulation side

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.simtime import get_sim_time
    from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
except ImportError:          # the runner side reports a missing cocotb itself
    cocotb = None


class Board:
    """The lane logic with the zcal comparator, duty detector and phase detector around it."""

    def __init__(self, dut, job):
        self.dut = dut
        self.job = job
        self.loops = Loops(job["curves"])
        self.temp_c = job.get("temp_c")
        self.trace = []
        self.ramp = job.get("ramp")
        self.mission_ns = None
        self.rout_seen = []
        self.error = None
        self.before_edge = None
        self.wiring = job.get("wiring")
        self.driver_codes = []

    def wired(self, block, values):
        """The code at a DAC's bits, read from the logic outputs that the lane wires to them."""
        return sum(((values[name] >> bit) & 1) << position
                   for position, (name, bit) in enumerate(self.wiring[block]))

    def outputs(self, names):
        return {name: unsigned(getattr(self.dut, name)) for name in names}

    def now_cycle(self):
        return int(get_sim_time("ns") // PERIOD_NS)

    def temperature(self):
        if self.ramp and self.mission_ns is not None:
            done = (get_sim_time("ns") - self.mission_ns) / (self.ramp["cycles"] * PERIOD_NS)
            done = min(max(done, 0.0), 1.0)
            return self.ramp["from"] + (self.ramp["to"] - self.ramp["from"]) * done
        return self.temp_c

    # codes at the comparators' inputs as they stand before a clock edge
    async def watch_codes(self):
        names = {"cal_bridge", "swap", "rtrim", "dcc", "chop"}
        if self.wiring:
            names |= {name for bits in self.wiring.values() for name, _ in bits}
        while True:
            self.before_edge = self.outputs(names)
            await FallingEdge(self.dut.clk)

    # zcal's latch resolves on the rising edge of zcal_clk and duty_det's on the falling edge of
    # duty_clk. Each answers 1 ns after its edge from the codes that stood before the edge, since codes
    # that change on the same clock edge reach the comparator only after it has resolved.
    async def zcal(self):
        while True:
            await RisingEdge(self.dut.zcal_clk)
            codes = self.before_edge
            await Timer(1, unit="ns")
            stuck = self.job.get("zcmp_stuck")
            try:
                if stuck is not None:
                    value = stuck
                elif self.job.get("mode") == "trim":
                    value = self.loops.zcmp_trim(codes["rtrim"])
                else:
                    code = self.wired("zcal", codes) if self.wiring else codes["cal_bridge"]
                    value = self.loops.zcmp(code, codes["swap"], self.temperature())
            except CurvesError as error:
                self.error = f"zcal comparator: {error}"
                return
            self.dut.zcmp.value = value

    async def duty(self):
        stuck = self.job.get("duty_stuck")
        while True:
            await FallingEdge(self.dut.duty_clk)
            codes = self.before_edge
            await Timer(1, unit="ns")
            try:
                value = stuck if stuck is not None else self.loops.duty_hi(signed6(codes["dcc"]), codes["chop"])
            except CurvesError as error:
                self.error = f"duty detector: {error}"
                return
            self.dut.duty_hi.value = value

    async def decisions(self):
        sequencer = self.dut.sequencer
        while True:
            await RisingEdge(sequencer.decide)
            state = STATES.get(unsigned(sequencer.state), "unknown")
            track = unsigned(sequencer.track_select)
            if state in ("dcc_chop0", "dcc_chop1") or (state == "mission" and track >= 2):
                code = signed6(unsigned(self.dut.dcc))
            elif state == "trim":
                code = unsigned(self.dut.rtrim)
            elif state == "phase":
                code = unsigned(self.dut.early)
            else:
                code = unsigned(self.dut.cal_bridge)
            if state == "mission" and track < 2:
                step = f"track_swap{track}"
            elif state == "mission":
                step = f"track_chop{track - 2}"
            else:
                step = state
            self.trace.append((self.now_cycle(), step, code, unsigned(sequencer.raw)))
            if state == "mission" and track < 2:
                driver = unsigned(self.dut.cal)
                if self.wiring:
                    driver = self.wired("driver", self.outputs({name for name, _ in self.wiring["driver"]}))
                    self.driver_codes.append(driver)
                if "rout_ohm" in self.loops.curves:
                    temp = self.temperature()
                    self.rout_seen.append((temp, self.loops.rout(driver, temp)))

    # APB
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await FallingEdge(dut.clk)
        error = unsigned(dut.pslverr)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        if error:
            raise BenchError(f"APB write to 0x{address:02x} answered with PSLVERR")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 0, 0
        dut.paddr.value = address
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await FallingEdge(dut.clk)
        value = unsigned(dut.prdata)
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def set_fields(self, fields):
        by_address = {}
        for name, value in fields.items():
            address, low, width, bits = field_bits(name, value)
            by_address.setdefault(address, []).append((low, width, bits))
        for address, parts in by_address.items():
            word = await self.read(address)
            for low, width, bits in parts:
                word = (word & ~(((1 << width) - 1) << low)) | (bits << low)
            await self.write(address, word)

    async def get_field(self, name):
        address, low, width = FIELDS[name]
        return (await self.read(address) >> low) & ((1 << width) - 1)

    async def wait_for(self, states, limit):
        sequencer = self.dut.sequencer
        start = self.now_cycle()
        while self.now_cycle() - start < limit:
            await ClockCycles(self.dut.clk, POLL_CYCLES)
            if self.error:
                raise BenchError(self.error)
            if STATES.get(unsigned(sequencer.state)) in states:
                return True
        return False

    async def capture_words(self, events, cycles):
        """Output words each cycle while PRBS select writes go in at their cycle offsets."""
        words = []
        pending = sorted(events)
        start = self.now_cycle()
        dut = self.dut

        async def record():
            while True:
                await RisingEdge(dut.clk)
                await Timer(1, unit="ns")
                words.append((self.now_cycle() - start, unsigned(dut.registers.prbs_select),
                              unsigned(dut.word)))

        recorder = cocotb.start_soon(record())
        for offset, order in pending:
            while self.now_cycle() - start < offset:
                await ClockCycles(dut.clk, 1)
            await self.set_fields({"prbs": PRBS_SELECT[order]})
        while self.now_cycle() - start < cycles:
            await ClockCycles(dut.clk, POLL_CYCLES)
        recorder.cancel()
        return words

    async def status(self):
        status, cal, dcc, trim = [await self.read(address) for address in (STATUS, CAL, DCC, TRIM)]
        dut = self.dut
        outputs = self.outputs({name for bits in self.wiring.values() for name, _ in bits}) if self.wiring else {}
        return {
            "state": STATES.get(status & 0xF, f"unknown {status & 0xF}"),
            "failed_step": STEPS.get((status >> 4) & 0xF, f"unknown {(status >> 4) & 0xF}"),
            "fail_cause": CAUSES.get((status >> 8) & 0x7, f"unknown {(status >> 8) & 0x7}"),
            "rtrim_valid": (status >> 12) & 1,
            "status_rphase": (status >> 13) & 1,
            "status_idle": (status >> 14) & 1,
            "trim_done": (status >> 15) & 1,
            "status_post": (status >> 16) & 0xF,
            "preset": (status >> 20) & 0x7,
            "status_cal": cal & 0xFF,
            "cal_swap0": (cal >> 8) & 0xFF,
            "cal_swap1": (cal >> 16) & 0xFF,
            "status_dcc": signed6(dcc & 0x3F),
            "dcc_chop0": signed6((dcc >> 8) & 0x3F),
            "dcc_chop1": signed6((dcc >> 16) & 0x3F),
            "trim_result": trim & 0x3F,
            "status_rtrim": (trim >> 8) & 0x3F,
            "cal": unsigned(dut.cal),
            "cal_bridge": unsigned(dut.cal_bridge),
            "dcc": signed6(unsigned(dut.dcc)),
            "rphase": unsigned(dut.rphase),
            "post": unsigned(dut.post),
            "amp": unsigned(dut.amp),
            "idle": unsigned(dut.idle),
            "rtrim": unsigned(dut.rtrim),
            "swap": unsigned(dut.swap),
            "chop": unsigned(dut.chop),
            **({"driver_code": self.wired("driver", outputs), "zcal_code": self.wired("zcal", outputs)}
               if self.wiring else {}),
        }

    async def run(self):
        dut, job = self.dut, self.job
        registers = dict(job.get("registers") or {})
        trim = job.get("mode") == "trim"

        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "zcmp", "duty_hi", "user_word"):
            getattr(dut, name).value = 0
        early = job.get("early_stuck")
        if early is None:
            try:
                early = self.loops.early()
            except CurvesError:
                if registers.get("enable_rphase", 1) and not registers.get("rphase_override", 0) and not trim:
                    raise
                early = 0
        dut.early.value = early
        dut.rst_n.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        await ClockCycles(dut.clk, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 4)

        cocotb.start_soon(self.watch_codes())
        cocotb.start_soon(self.zcal())
        cocotb.start_soon(self.duty())
        cocotb.start_soon(self.decisions())

        if job.get("write_rtrim", True) and not trim:
            registers.setdefault("rtrim", job.get("rtrim", await self.get_field("rtrim")))
        if registers:
            await self.set_fields(registers)
        if trim:
            await self.set_fields({"trim_start": 1})
        elif job.get("start", True):
            await self.set_fields({"start": 1})

        ends = ("trim_done", "error") if trim else ("mission", "error")
        limit = job.get("max_cycles", MAX_CYCLES)
        await self.wait_for(ends, limit)
        result = {"end_cycle": self.now_cycle()}

        # the host clears start after an error and sets it again, with the comparator mended
        if job.get("restart") and STATES.get(unsigned(dut.sequencer.state)) == "error":
            first = await self.status()
            result["first"] = {name: first[name] for name in ("state", "failed_step", "fail_cause", "idle")}
            self.job["zcmp_stuck"] = None
            await self.set_fields({"start": 0})
            await ClockCycles(dut.clk, POLL_CYCLES)
            result["between"] = STATES.get(unsigned(dut.sequencer.state))
            await self.set_fields({"start": 1})
            await self.wait_for(ends, limit)

        if STATES.get(unsigned(dut.sequencer.state)) == "mission":
            self.mission_ns = get_sim_time("ns")
            result["mission_cycle"] = self.now_cycle()
            if job.get("prbs_events") is not None:
                result["words"] = await self.capture_words(job["prbs_events"], job.get("capture_cycles", 256))
            mission = job.get("mission_cycles", 0)
            if mission:
                await self.wait_for((), mission)
                if self.error:
                    raise BenchError(self.error)
        result.update(await self.status())
        result["temp_c"] = self.temperature()
        if self.rout_seen:
            result["rout_track_min"] = min(value for _, value in self.rout_seen)
            result["rout_track_max"] = max(value for _, value in self.rout_seen)
        if not trim and "rout_ohm" in self.loops.curves and result["temp_c"] is not None:
            result["rout_ohm"] = self.loops.rout(result.get("driver_code", result["cal"]), result["temp_c"])
        result["decisions"] = len(self.trace)
        if self.wiring:
            result["driver_codes"] = self.driver_codes
        result["cycles"] = self.now_cycle()
        return result


if cocotb is not None:
    @cocotb.test()
    async def bringup_job(dut):
        folder = Path(os.environ["TELLEN_BRINGUP_DIR"])
        job = json.loads((folder / "job.json").read_text())
        board = Board(dut, job)
        result = await board.run()
        with open(folder / "trace.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cycle", "step", "code", "bit"])
            writer.writerows(board.trace)
        result["trace"] = str(folder / "trace.csv")
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


# runner side

def build(build_dir):
    """Compile the logic for Icarus in build_dir, unless an image newer than the sources is there."""
    if cocotb is None:
        raise BenchError("cocotb is not installed (pip install -r requirements.txt)")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    from cocotb_tools.runner import get_runner
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)       # an image reused from an earlier run is no warning here
    log = build_dir / "build.log"
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"), log_file=log)
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus build of {TOP} failed: {error} (log {log})")
    return runner


def simulate(job, folder, build_dir=None, seed=1):
    """Run one job in Icarus and return its result; any failure to run raises BenchError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("result.json", "trace.csv"):
        (folder / name).unlink(missing_ok=True)
    Loops(job.get("curves"))
    (folder / "job.json").write_text(json.dumps(job) + "\n")
    runner = build(build_dir or folder / "sim_build")
    from cocotb_tools.check_results import get_results
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    log = folder / "sim.log"
    try:
        results = runner.test(test_module="tellen.bringup", hdl_toplevel=TOP, test_dir=folder, seed=seed,
                              results_xml=str(folder / "results.xml"),
                              extra_env={"TELLEN_BRINGUP_DIR": str(folder), "PYTHONPATH": python_path},
                              log_file=log)
        tests, failed = get_results(Path(results))
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus run in {folder} failed: {error} (log {log})")
    if tests != 1 or failed:
        reasons = re.findall(r"(?m)^\s*((?:tellen\.\w+\.)?(?:BenchError|CurvesError): .*)$",
                             log.read_text() if log.is_file() else "")
        reason = reasons[-1].strip() if reasons else f"{failed} of {tests} tests failed"
        raise BenchError(f"Icarus run in {folder} failed: {reason} (log {log})")
    try:
        return json.loads((folder / "result.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no readable result in {folder}: {error}")


def run(curves, folder, registers=None, seed=1, **job):
    """Normal bring-up, with the APB fields in registers (names as in FIELDS) written before start.

    Keywords add bench conditions: zcmp_stuck, duty_stuck, early_stuck (0 or 1); start or write_rtrim
    False to leave that write out; temp_c; ramp ({"from", "to", "cycles"}) with mission_cycles;
    prbs_events ([(cycle, order)]) with capture_cycles; restart; max_cycles; build_dir; wiring
    ({"zcal": [(output, bit)], "driver": [(output, bit)]}, the logic output bit on each DAC code bit,
    lowest first), which makes zcal read and the driver take the codes so wired.
    """
    job = {"mode": "bringup", "curves": curves, "registers": registers or {}, **job}
    if "temp_c" not in job and "temp_c" in curves:
        job["temp_c"] = curves["temp_c"]
    return simulate(job, folder, build_dir=job.pop("build_dir", None), seed=seed)


def run_trim(curves, folder, seed=1, registers=None, **job):
    """Production rtrim step against RCAL at 25 C."""
    job = {"mode": "trim", "curves": curves, "registers": registers or {}, "temp_c": 25.0, **job}
    result = simulate(job, folder, build_dir=job.pop("build_dir", None), seed=seed)
    result["rtrim"] = result["trim_result"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves")
    parser.add_argument("out")
    parser.add_argument("--trim", action="store_true")
    parser.add_argument("--register", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    registers = {}
    for item in args.register:
        name, _, value = item.partition("=")
        if not value:
            parser.error(f"--register {item}: expected NAME=VALUE")
        registers[name] = int(value, 0)
    try:
        curves = json.loads(Path(args.curves).read_text())
        out = Path(args.out)
        folder = out.parent / (out.stem + "_sim")
        if args.trim:
            result = run_trim(curves, folder, registers=registers)
        else:
            result = run(curves, folder, registers=registers)
    except (OSError, json.JSONDecodeError, CurvesError, BenchError) as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(result, indent=1) + "\n")
    for name in ("state", "failed_step", "fail_cause", "rtrim", "cal", "cal_swap0", "cal_swap1", "dcc",
                 "dcc_chop0", "dcc_chop1", "rphase", "post", "amp", "idle"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
