// 32:16 serialiser from the 125 MHz word to the 250 MHz lane word.
// Each 125 MHz word is taken whole on the 250 MHz edge in the middle of its cycle, sent as word[15:0],
// and its upper half follows one 250 MHz cycle later.

`timescale 1ns / 1ps

module ser32to16 (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic [15:0] data
);

  logic        ck125_seen;
  logic        load;
  logic [15:0] upper;

  // load phase
  // clk125 is sampled as data on the falling edge of clk250, half a cycle away from its own edges,
  // so the CK125 edges may move almost 2 ns either way from the CK250 rising edge. The sample is
  // retimed on the rising edge and inverted, which gives load one whole CK250 cycle to reach the 32
  // selects and keeps it high before the same edge as a load taken straight from the sample.
  // Neither flop is reset, so that both follow the clocks through reset. A reset load would miss
  // the first word after the release whenever that word comes at the first rising edge.
  always_ff @(negedge clk250)
    ck125_seen <= clk125;

  always_ff @(posedge clk250)
    load <= ~ck125_seen;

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
