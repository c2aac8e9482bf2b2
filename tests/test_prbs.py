"""PRBS reference against sequence properties, hand-derived bits and the RTL under Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tellen.prbs import MODES, TAPS, pack_words, prbs_bits, prbs_words

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def periods(bits, candidates):
    return [length for length in candidates
            if all(bits[n] == bits[n + length] for n in range(len(bits) - length))]


# sequence properties

def test_prbs7_period_and_balance():
    bits = prbs_bits(7, 2 * 127)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert periods(bits, [1]) == []


def test_prbs15_period_and_balance():
    bits = prbs_bits(15, 2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    # 32767 = 7 * 31 * 151, so a shorter period would divide it
    assert periods(bits, [1, 7, 31, 151, 217, 1057, 4681]) == []


def test_longest_runs():
    for order, period in ((7, 127), (15, 32767)):
        text = "".join(map(str, prbs_bits(order, 2 * period)))
        assert "1" * order in text and "1" * (order + 1) not in text
        assert "0" * (order - 1) in text and "0" * order not in text


def test_prbs31_recurrence():
    near, far = TAPS[31]
    bits = [1] * far + prbs_bits(31, 4000)
    assert all(bits[n] == bits[n - near] ^ bits[n - far] for n in range(far, len(bits)))
    assert 1800 < sum(bits[far:]) < 2200


# leading bits from ones
# Worked by hand from the recurrence with every bit before the start equal to one.
# PRBS7, b[n] = b[n-6] ^ b[n-7]: b0..b5 = 1^1 = 0, b6 = b0^1 = 1, b7..b11 = 0, b12 = b6^b5 = 1,
# b13 = b7^b6 = 1, b14..b17 = 0, b18 = b12^b11 = 1, b19 = b13^b12 = 0, b20 = b14^b13 = 1,
# b21..b23 = 0, b24..b27 = 1, b28 = b29 = 0, b30 = b24^b23 = 1, b31 = b25^b24 = 0.
# PRBS15, b[n] = b[n-14] ^ b[n-15]: b0..b13 = 0, b14 = b0^1 = 1, b15..b27 = 0, b28 = b14^b13 = 1,
# b29 = b15^b14 = 1, b30 = b31 = 0.
# PRBS31, b[n] = b[n-28] ^ b[n-31]: b0..b27 = 0, b28..b30 = b0..b2 ^ 1 = 1, b31 = b3^b0 = 0.
LEADING = {
    7: "000000" "1" "00000" "11" "0000" "1" "0" "1" "000" "1111" "00" "1" "0",
    15: "0" * 14 + "1" + "0" * 13 + "11" + "00",
    31: "0" * 28 + "111" + "0",
}


@pytest.mark.parametrize("order", sorted(LEADING))
def test_leading_bits(order):
    assert len(LEADING[order]) == 32
    assert "".join(map(str, prbs_bits(order, 32))) == LEADING[order]


def test_pack_words_bit_order():
    assert pack_words([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1], 16) == [0x8001]
    assert prbs_words(7, 2, 16) == pack_words(prbs_bits(7, 32), 16)


# RTL under Icarus

def run_icarus(folder, top, bench, sources):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed"
    (folder / "bench.sv").write_text(bench)
    image = folder / "bench.vvp"
    subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image), str(folder / "bench.sv"),
                    *map(str, sources)], check=True, cwd=folder, timeout=120)
    result = subprocess.run([vvp, "-n", str(image)], check=True, cwd=folder, timeout=120,
                            capture_output=True, text=True)
    return [line.split() for line in result.stdout.splitlines()]


PRBS_BENCH = """
`timescale 1ns / 1ps
module bench;
  logic clk = 0, rst_n = 1, enable = 0;
  logic [1:0] mode;
  logic [31:0] word;

  prbs_gen dut (.clk(clk), .rst_n(rst_n), .enable(enable), .mode(mode), .word(word));

  always #4 clk = ~clk;

  initial begin
    for (int m = 0; m < 4; m++) begin
      mode = m;
      #1 rst_n = 0;
      #2 $display("reset %0d %h", m, word);
      rst_n = 1;
      @(posedge clk);
      #1 $display("idle %0d %h", m, word);
      enable = 1;
      for (int n = 0; n < 20; n++) begin
        @(posedge clk);
        #1 $display("word %0d %h", m, word);
      end
      enable = 0;
      @(posedge clk);
      #1 $display("hold %0d %h", m, word);
      @(negedge clk);
    end
    $finish;
  end
endmodule
"""


def test_prbs_gen_matches_reference(tmp_path):
    lines = run_icarus(tmp_path, "bench", PRBS_BENCH, [RTL / "prbs.sv"])
    records = [(kind, int(mode), int(value, 16)) for kind, mode, value, *_ in lines
               if kind in ("reset", "idle", "word", "hold")]
    assert len(records) == 4 * 23
    orders = {mode: order for order, mode in MODES.items()}
    orders[3] = 31
    for mode, order in orders.items():
        seen = [value for kind, m, value in records if m == mode]
        assert seen[0] == 0xFFFFFFFF and seen[1] == 0xFFFFFFFF
        assert seen[2:22] == prbs_words(order, 20), f"mode {mode}"
        assert seen[22] == seen[21]


SWITCH_BENCH = """
`timescale 1ns / 1ps
module bench;
  logic clk = 0, rst_n = 1;
  logic [1:0] mode = 0;
  logic [31:0] word;
  integer seed = 7;

  prbs_gen dut (.clk(clk), .rst_n(rst_n), .enable(1'b1), .mode(mode), .word(word));

  always #4 clk = ~clk;

  initial begin
    #1 rst_n = 0;
    #2 rst_n = 1;
    repeat (20000) begin
      @(negedge clk);
      if ($random(seed) % 2 == 0)
        mode = $random(seed);
      $display("step %0d %h", mode, word);
    end
    $finish;
  end
endmodule
"""


def next_word(word, order):
    near, far = TAPS[order]
    bits = [(word >> index) & 1 for index in range(32)]
    if not any(bits[32 - far:]):
        bits = [1] * 32
    for _ in range(32):
        bits.append(bits[-near] ^ bits[-far])
    return pack_words(bits[32:], 32)[0]


def test_prbs_gen_mode_changes(tmp_path):
    lines = run_icarus(tmp_path, "bench", SWITCH_BENCH, [RTL / "prbs.sv"])
    steps = [(int(fields[1]), int(fields[2], 16)) for fields in lines if fields[:1] == ["step"]]
    assert len(steps) == 20000
    orders = {0: 7, 1: 15, 2: 31, 3: 31}
    stuck = 0
    for (mode, word), (_, following) in zip(steps, steps[1:]):
        far = TAPS[orders[mode]][1]
        stuck += not any((word >> index) & 1 for index in range(32 - far, 32))
        assert following == next_word(word, orders[mode])
        assert following != 0
    # the run must reach the lock-up guard
    assert stuck > 0


LANE_BENCH = """
`timescale 1ns / 1ps
module bench;
  logic clk250 = 0, clk125 = 0, rst_n = 1;
  logic [15:0] data;

  lane_word dut (.clk250(clk250), .clk125(clk125), .rst_n(rst_n), .data(data));

  always #2 clk250 = ~clk250;
  always @(posedge clk250) clk125 <= #(DELAY) ~clk125;

  initial begin
    #1 rst_n = 0;
    #20.7 rst_n = 1;
    repeat (60) begin
      @(posedge clk250);
      #2 $display("data %h", data);
    end
    $finish;
  end
endmodule
"""


# 125 MHz edge after the 250 MHz one: none, out of the divider, and late enough to take the
# neighbouring 250 MHz edge as its reference
@pytest.mark.parametrize("delay", ["0", "0.3", "1.5", "2.5", "3.7"])
def test_lane_word_order(tmp_path, delay):
    sources = [RTL / "prbs.sv", RTL / "ser32to16.sv", RTL / "lane_word.sv"]
    bench = LANE_BENCH.replace("DELAY", delay)
    lines = run_icarus(tmp_path, "bench", bench, sources)
    seen = [int(fields[1], 16) for fields in lines if fields[:1] == ["data"]]
    assert len(seen) == 60
    expected = prbs_words(7, 40, 16)
    assert expected[0] in seen[:12]
    start = seen.index(expected[0])
    assert all(value in (0x0000, 0xFFFF) for value in seen[:start])
    assert seen[start:start + 40] == expected
