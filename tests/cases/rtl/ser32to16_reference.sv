// 32:16 stage as of commit 521b1d4, kept as the reference of tests/test_ser32to16.py.

`timescale 1ns / 1ps

module ser32to16_reference (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic [15:0] data
);

  logic        load;
  logic [15:0] upper;

  // load phase
  // clk125 is sampled as data on the falling edge of clk250, half a cycle away from its own edges,
  // so the CK125 edges may move almost 2 ns either way from the CK250 rising edge. load is then high
  // exactly before the clk250 rising edge in the middle of the 125 MHz cycle, where the word has
  // had close to 4 ns to settle.
  always_ff @(negedge clk250 or negedge rst_n) begin
    if (!rst_n)
      load <= 1'b0;
    else
      load <= clk125;
  end

  // halves
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      upper <= '0;
    end else if (load) begin
      data  <= word[15:0];
      upper <= word[31:16];
    end else begin
      data <= upper;
    end
  end

endmodule
