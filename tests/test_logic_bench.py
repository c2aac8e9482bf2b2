"""Reference arithmetic and the reset test of the logic bench."""

import importlib.util
import subprocess

import pytest

from tellen.bench import ROOT, BenchError
from tellen.prbs import prbs_words

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_cal_mean_on_the_index_scale():
    assert logic_bench.cal_mean(97, 95) == 96
    assert logic_bench.cal_mean(95, 97) == 96
    # coarse 2 fine 17 and coarse 1 fine 47: index 81 and 79, mean 80 is coarse 2 fine 16
    assert logic_bench.cal_mean(145, 111) == 144
    assert logic_bench.cal_mean(111, 145) == 144
    assert logic_bench.cal_mean(96, 97) == 97


def test_next_code_stays_in_its_coarse_code():
    assert logic_bench.next_code(100) == 101
    assert logic_bench.next_code(127) is None


@pytest.mark.parametrize("order", [7, 15, 31])
def test_advance_follows_the_reference(order):
    words = prbs_words(order, 6)
    assert [logic_bench.advance(word, order) for word in words[:-1]] == words[1:]
    assert logic_bench.advance(0xFFFFFFFF, order) == words[0]


def test_advance_reloads_a_zero_window():
    assert logic_bench.advance(0, 7) == prbs_words(7, 1)[0]


UNRESET = """
`timescale 1ns / 1ps
module leaky (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       d,
  output logic [1:0] q,
  output logic       r
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 1'b0;
    else r <= d;
  always_ff @(posedge clk) q[1] <= q[1] ^ d;
  assign q[0] = r;
endmodule
"""


def test_reset_test_names_an_unreset_output(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text(UNRESET)
    unknown, bits = logic_bench.reset_test(tmp_path / "run", source, "leaky", [source])
    assert unknown == ["q[1]"] and bits == 3


def test_reset_test_of_the_digital_top(tmp_path):
    unknown, bits = logic_bench.reset_test(tmp_path)
    assert unknown == [] and bits == 91
    bench = (tmp_path / "reset_bench.sv").read_text()
    assert "lane_digital dut" in bench and "clk250 = ~clk250" in bench


def test_reset_holds_the_default_cal_codes(tmp_path):
    found = logic_bench.ports(logic_bench.DIGITAL_TOP, "lane_digital")
    lines = ["`timescale 1ns / 1ps", "module cal_bench;"]
    lines += [f"  logic [{width - 1}:0] {name};" for _, width, name in found]
    lines += ["  lane_digital dut (.*);",
              "  always #4 clk = ~clk;",
              "  initial begin #3.7; forever begin clk250 = ~clk250; #2; end end",
              "  initial begin"]
    lines += [f"    {name} = '0;" for direction, _, name in found if direction == "input"]
    lines += ["    repeat (4) @(posedge clk);",
              "    #1 $display(\"cal %h %h\", cal, cal_bridge);",
              "    rst_n = 1;",
              "    repeat (8) @(posedge clk);",
              "    #1 $display(\"cal %h %h\", cal, cal_bridge);",
              "    $finish;",
              "  end",
              "endmodule"]
    (tmp_path / "cal_bench.sv").write_text("\n".join(lines) + "\n")
    sources = [str(path) for path in logic_bench.DIGITAL_RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "cal_bench", "-o", str(tmp_path / "cal_bench.vvp"),
                    str(tmp_path / "cal_bench.sv"), *sources], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "cal_bench.vvp")], check=True, capture_output=True, text=True)
    seen = [line.split()[1:] for line in ran.stdout.splitlines() if line.startswith("cal ")]
    assert seen == [["52", "52"]] * 2


def test_unread_ports_fail(tmp_path):
    source = tmp_path / "odd.sv"
    source.write_text("module odd (input wire clk, output reg q);\nendmodule\n")
    with pytest.raises(BenchError):
        logic_bench.ports(source, "odd")
    with pytest.raises(BenchError):
        logic_bench.ports(source, "absent")


LANE = """* test lane
.subckt tx_lane cal1 cal0 zc1 zc0 VDDA VDDD VSS
xdac cal1 cal0 ib ICAL ITAIL VDDA VDDD VSS bias_dac
xdriver ICAL ITAIL VDDA VSS tx_driver
xdacz zc1 zc0 ib2 ICALR nc VDDA VDDD VSS bias_dac
xzcal ICALR VDDA VSS zcal
.ends tx_lane
"""

LOGIC = """module lane_logic (
  input  logic        clk,
  output logic [1:0]  cal,
  output logic [1:0]  zc
);
endmodule
"""


def lane_tree(tmp_path, lane=LANE):
    """A two-bit DAC leaf, stand-ins for the driver and zcal, and a lane that wires them."""
    (tmp_path / "spice").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "spice" / "lane.sp").write_text(lane)
    pins = {"bias_dac": [("ipin", "cal[1:0]"), ("ipin", "IREF"), ("opin", "ICAL"), ("opin", "ITAIL"),
                         ("iopin", "VDDA"), ("iopin", "VDDD"), ("iopin", "VSS")],
            "tx_driver": [("ipin", "ICAL"), ("ipin", "ITAIL"), ("iopin", "VDDA"), ("iopin", "VSS")],
            "zcal": [("ipin", "ICALR"), ("iopin", "VDDA"), ("iopin", "VSS")]}
    for cell, ports in pins.items():
        lines = [f"C {{devices/{kind}.sym}} 0 0 0 0 {{name=p{number} lab={label}}}"
                 for number, (kind, label) in enumerate(ports)]
        (tmp_path / "cells" / f"{cell}.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "lane_logic.sv").write_text(LOGIC)
    return tmp_path


def test_lane_wiring_reads_each_dac_from_its_own_pins(tmp_path):
    root = lane_tree(tmp_path)
    wiring = logic_bench.lane_wiring(root, root / "lane_logic.sv")
    assert wiring == {"zcal": [("zc", 0), ("zc", 1)], "driver": [("cal", 0), ("cal", 1)]}


def test_lane_wiring_sees_one_code_on_both_dacs(tmp_path):
    root = lane_tree(tmp_path, LANE.replace("xdacz zc1 zc0", "xdacz cal1 cal0"))
    wiring = logic_bench.lane_wiring(root, root / "lane_logic.sv")
    assert wiring["zcal"] == wiring["driver"] == [("cal", 0), ("cal", 1)]


def test_lane_wiring_names_a_bit_on_no_logic_output(tmp_path):
    lane = LANE.replace("zc1 zc0 VDDA", "zc1 cal_spare0 VDDA").replace("xdacz zc1 zc0", "xdacz zc1 cal_spare0")
    root = lane_tree(tmp_path, lane)
    wiring = logic_bench.lane_wiring(root, root / "lane_logic.sv")
    assert wiring["zcal"] == [None, ("zc", 1)]


def test_lane_wiring_without_a_zcal_dac_fails(tmp_path):
    root = lane_tree(tmp_path, LANE.replace("xzcal ICALR VDDA VSS zcal", ""))
    with pytest.raises(BenchError, match="feeds nothing"):
        logic_bench.lane_wiring(root, root / "lane_logic.sv")
