// PRBS pattern generator, 32 serial bits a clock.
// The word register doubles as the LFSR state: its 31 upper bits are the latest serial bits, and the
// next word runs the serial recurrence 32 times from them, so word[0] is the first bit on the line.
// Reset loads ones, and the pattern then carries on as if ones had been sent before it.

`timescale 1ns / 1ps

// The file is named after the block, not the module.
/* verilator lint_off DECLFILENAME */
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [1:0]  mode,
  output logic [31:0] word
);

  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;

  logic [31:0] word_next;

  function automatic logic [31:0] advance(input logic [31:0] start, input logic [1:0] select);
    logic [31:0] line;
    logic        feedback;
    logic        stuck;

    // lock-up guard
    // A mode change can leave the new pattern's window all zero (PRBS31 has runs of 30 zeros,
    // PRBS7 reads only the last 7 bits), which would lock the register. Reload ones in that case.
    case (select)
      PRBS7:   stuck = ~|start[31:25];
      PRBS15:  stuck = ~|start[31:17];
      default: stuck = ~|start[31:1];
    endcase
    line = stuck ? '1 : start;

    // serial steps
    // After each step the newest bit sits at index 31, so the bit sent d steps earlier is at index 32 - d.
    for (int step = 0; step < 32; step++) begin
      case (select)
        PRBS7:   feedback = line[26] ^ line[25];
        PRBS15:  feedback = line[18] ^ line[17];
        default: feedback = line[4]  ^ line[1];
      endcase
      line = {feedback, line[31:1]};
    end
    return line;
  endfunction

  assign word_next = advance(word, mode);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word <= '1;
    else if (enable)
      word <= word_next;
  end

endmodule
