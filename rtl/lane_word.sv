// Lane word source for co-simulation: PRBS at 125 MHz through the 32:16 stage, PRBS7 unless PATTERN
// selects PRBS15 (1) or PRBS31 (2) as the mode register does.

`timescale 1ns / 1ps

module lane_word #(
  parameter logic [1:0] PATTERN = 2'd0
) (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,
  output logic [15:0] data
);

  logic        release125;
  logic        release250;
  logic [31:0] word;

  // reset release
  // Reset asserts at once and is released on a clock edge of each domain. One flop is enough here,
  // since the simulator has no metastability, and the lane bench's window then starts a word earlier.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      release125 <= 1'b0;
    else
      release125 <= 1'b1;
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      release250 <= 1'b0;
    else
      release250 <= 1'b1;
  end

  prbs_gen generator (
    .clk    (clk125),
    .rst_n  (release125),
    .enable (1'b1),
    .mode   (PATTERN),
    .word   (word)
  );

  ser32to16 serialiser (
    .clk250 (clk250),
    .clk125 (clk125),
    .rst_n  (release250),
    .word   (word),
    .data   (data)
  );

endmodule
