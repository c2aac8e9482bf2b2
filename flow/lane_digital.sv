// Digital part of the lane as placed and routed: lane_logic at 125 MHz and the 32:16 stage at 250 MHz.

`timescale 1ns / 1ps

module lane_digital (
  input  logic        clk,
  input  logic        clk250,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        zcmp,
  input  logic        duty_hi,
  input  logic        early,
  input  logic [31:0] user_word,

  output logic [2:0]  amp,
  output logic [3:0]  post,
  output logic        idle,
  output logic [5:0]  rtrim,
  output logic [7:0]  cal,
  output logic [7:0]  cal_bridge,
  output logic [5:0]  dcc,
  output logic        rphase,
  output logic        swap,
  output logic        chop,
  output logic        zcal_clk,
  output logic        duty_clk,
  output logic [15:0] data
);

  logic [31:0] word;
  logic [1:0]  sync250;

  // lane_logic, every port by name
  lane_logic logic_block (.*);

  // reset release in the 250 MHz domain, as in lane_word
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      sync250 <= '0;
    else
      sync250 <= {sync250[0], 1'b1};
  end

  ser32to16 serialiser (
    .clk250 (clk250),
    .clk125 (clk),
    .rst_n  (sync250[1]),
    .word   (word),
    .data   (data)
  );

endmodule
