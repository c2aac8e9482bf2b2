"""The 32:16 stage against its earlier form on random words, at two CK125 lags."""

import random
import shutil
import subprocess

import pytest

from tellen.bench import ROOT

WORDS = 400
SEED = 32016
LAGS_NS = (0.12, 0.3)

BENCH = """`timescale 1ns / 1ps
module ser_bench;
  logic        clk250 = 0, clk125 = 0, rst_n = 0;
  logic [1:0]  sync250;
  logic [31:0] word = '0;
  logic [31:0] words [{count}];
  logic [15:0] data, reference;
  int          next = 0;

  ser32to16 stage (.clk250, .clk125, .rst_n(sync250[1]), .word, .data);
  ser32to16_reference earlier (.clk250, .clk125, .rst_n(sync250[1]), .word, .data(reference));

  always #2 clk250 = ~clk250;
  initial begin
    #{lag};
    forever begin
      clk125 = 1;
      #4 clk125 = 0;
      #4;
    end
  end

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) sync250 <= '0;
    else sync250 <= {{sync250[0], 1'b1}};

  always @(posedge clk125) begin
    word <= (next < {count}) ? words[next] : '0;
    next <= next + 1;
  end

  always @(posedge clk250) #1 $display("cycle %0d %0d %h %h", $time / 4, sync250[1], data, reference);

  initial begin
    $readmemh("words.hex", words);
    #21 rst_n = 1;
    #({count} * 8 + 40) $finish;
  end
endmodule
"""


def simulate(folder, lag, words):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.hex").write_text("".join(f"{word:08x}\n" for word in words))
    (folder / "ser_bench.sv").write_text(BENCH.format(count=len(words), lag=lag))
    image = folder / "ser_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ser_bench", "-o", str(image), str(folder / "ser_bench.sv"),
                    str(ROOT / "rtl" / "ser32to16.sv"), str(ROOT / "tests" / "cases" / "rtl" / "ser32to16_reference.sv")],
                   check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, check=True, capture_output=True, text=True)
    rows = []
    for line in ran.stdout.splitlines():
        if line.startswith("cycle "):
            _, cycle, released, data, reference = line.split()
            rows.append((int(cycle), int(released), data, reference))
    return rows


@pytest.mark.parametrize("lag", LAGS_NS)
def test_same_words_on_the_same_edges(tmp_path, lag):
    source = random.Random(SEED)
    words = [source.getrandbits(32) for _ in range(WORDS)]
    rows = simulate(tmp_path, lag, words)
    assert len(rows) >= 2 * WORDS
    assert "x" not in "".join(data + reference for _, released, data, reference in rows if released)
    differ = [cycle for cycle, released, data, reference in rows if released and data != reference]
    assert differ == []

    # every word from the first one after the release leaves whole and in order, lower half first
    stream = [int(data, 16) for _, released, data, _ in rows if released]
    halves = [half for word in words for half in (word & 0xFFFF, word >> 16)] + [0] * len(stream)
    first = next(index for index, half in enumerate(stream) if half)
    start = halves.index(stream[first])
    assert start % 2 == 0
    assert stream[first:] == halves[start:start + len(stream) - first]
    assert len(words) - start // 2 > WORDS - 10
