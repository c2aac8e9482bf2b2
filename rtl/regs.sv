// APB register block of the lane: driver settings, sequencer settings and read-only status.
// Writes take effect on the APB access cycle, reads are combinational, and an address outside the
// map answers with PSLVERR. A post preset above 11 is held at 11 on its way to the driver, because
// post codes 12 to 15 give de-emphasis steps over 1 dB.

`timescale 1ns / 1ps

module regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        start,
  output logic        trim_start,
  output logic        idle,
  output logic        pattern,
  output logic [1:0]  prbs_select,
  output logic [2:0]  amp,
  output logic [3:0]  post,
  output logic [5:0]  rtrim,
  output logic        rtrim_valid,
  output logic        phase_override,
  output logic        phase_value,
  output logic        enable_bias,
  output logic        enable_duty,
  output logic        enable_phase,
  output logic        enable_training,
  output logic        enable_tracking,
  output logic [5:0]  cal_limit,
  output logic [5:0]  dcc_limit,
  output logic [7:0]  cal_default,
  output logic [5:0]  dcc_default,
  output logic [15:0] cal_settle,
  output logic [15:0] dcc_settle,
  output logic [15:0] startup_wait,
  output logic [15:0] training_length,
  output logic [15:0] timeout_startup,
  output logic [15:0] timeout_cal,
  output logic [15:0] timeout_dcc,
  output logic [15:0] timeout_phase,

  input  logic [3:0]  state,
  input  logic [3:0]  failed_step,
  input  logic [2:0]  fail_cause,
  input  logic        rphase,
  input  logic        idle_out,
  input  logic        trim_done,
  input  logic [7:0]  cal,
  input  logic [7:0]  cal_swap0,
  input  logic [7:0]  cal_swap1,
  input  logic [5:0]  dcc,
  input  logic [5:0]  dcc_chop0,
  input  logic [5:0]  dcc_chop1,
  input  logic [5:0]  trim_result,
  input  logic [5:0]  rtrim_out
);

  // addresses
  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] DRIVE    = 8'h04;
  localparam logic [7:0] PRESETS  = 8'h08;
  localparam logic [7:0] RTRIM    = 8'h0C;
  localparam logic [7:0] PHASE    = 8'h10;
  localparam logic [7:0] ENABLES  = 8'h14;
  localparam logic [7:0] LIMITS   = 8'h18;
  localparam logic [7:0] DEFAULTS = 8'h1C;
  localparam logic [7:0] SETTLE   = 8'h20;
  localparam logic [7:0] WAITS    = 8'h24;
  localparam logic [7:0] TIMEOUT0 = 8'h28;
  localparam logic [7:0] TIMEOUT1 = 8'h2C;
  localparam logic [7:0] STATUS   = 8'h40;
  localparam logic [7:0] CAL      = 8'h44;
  localparam logic [7:0] DCC      = 8'h48;
  localparam logic [7:0] TRIM     = 8'h4C;

  localparam logic [3:0] POST_MAX = 4'd11;

  logic [2:0]  preset_select;
  logic [31:0] presets;
  logic [3:0]  preset_value;
  logic        write;
  logic        mapped;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  always_comb begin
    case (paddr)
      CONTROL, DRIVE, PRESETS, RTRIM, PHASE, ENABLES, LIMITS, DEFAULTS, SETTLE, WAITS, TIMEOUT0, TIMEOUT1,
      STATUS, CAL, DCC, TRIM: mapped = 1'b1;
      default:                mapped = 1'b0;
    endcase
  end

  assign pslverr = psel && penable && !mapped;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start           <= 1'b0;
      trim_start      <= 1'b0;
      idle            <= 1'b0;
      pattern         <= 1'b1;
      prbs_select     <= 2'd0;
      amp             <= 3'd7;
      preset_select   <= 3'd0;
      presets         <= 32'hBA97_6420;
      rtrim           <= 6'd32;
      rtrim_valid     <= 1'b0;
      phase_override  <= 1'b0;
      phase_value     <= 1'b0;
      enable_bias     <= 1'b1;
      enable_duty     <= 1'b1;
      enable_phase    <= 1'b1;
      enable_training <= 1'b1;
      enable_tracking <= 1'b1;
      cal_limit       <= 6'd63;
      dcc_limit       <= 6'd24;
      cal_default     <= 8'h52;
      dcc_default     <= 6'd0;
      cal_settle      <= 16'd64;
      dcc_settle      <= 16'd160;
      startup_wait    <= 16'd125;
      training_length <= 16'd4096;
      timeout_startup <= 16'd2048;
      timeout_cal     <= 16'd4096;
      timeout_dcc     <= 16'd4096;
      timeout_phase   <= 16'd8192;
    end else if (write) begin
      case (paddr)
        CONTROL: begin
          start       <= pwdata[0];
          trim_start  <= pwdata[1];
          idle        <= pwdata[2];
          pattern     <= pwdata[3];
          prbs_select <= pwdata[5:4];
        end
        DRIVE: begin
          amp           <= pwdata[2:0];
          preset_select <= pwdata[6:4];
        end
        PRESETS: presets <= pwdata;
        RTRIM: begin
          rtrim       <= pwdata[5:0];
          rtrim_valid <= 1'b1;
        end
        PHASE: begin
          phase_override <= pwdata[0];
          phase_value    <= pwdata[1];
        end
        ENABLES: begin
          enable_bias     <= pwdata[0];
          enable_duty     <= pwdata[1];
          enable_phase    <= pwdata[2];
          enable_training <= pwdata[3];
          enable_tracking <= pwdata[4];
        end
        LIMITS: begin
          cal_limit <= pwdata[5:0];
          dcc_limit <= pwdata[13:8];
        end
        DEFAULTS: begin
          cal_default <= pwdata[7:0];
          dcc_default <= pwdata[13:8];
        end
        SETTLE: begin
          cal_settle <= pwdata[15:0];
          dcc_settle <= pwdata[31:16];
        end
        WAITS: begin
          startup_wait    <= pwdata[15:0];
          training_length <= pwdata[31:16];
        end
        TIMEOUT0: begin
          timeout_startup <= pwdata[15:0];
          timeout_cal     <= pwdata[31:16];
        end
        TIMEOUT1: begin
          timeout_dcc   <= pwdata[15:0];
          timeout_phase <= pwdata[31:16];
        end
        default: ;
      endcase
    end
  end

  // post cursor at the driver
  assign preset_value = presets[{preset_select, 2'b00} +: 4];
  assign post         = (preset_value > POST_MAX) ? POST_MAX : preset_value;

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CONTROL:  prdata = {26'd0, prbs_select, pattern, idle, trim_start, start};
        DRIVE:    prdata = {25'd0, preset_select, 1'b0, amp};
        PRESETS:  prdata = presets;
        RTRIM:    prdata = {26'd0, rtrim};
        PHASE:    prdata = {30'd0, phase_value, phase_override};
        ENABLES:  prdata = {27'd0, enable_tracking, enable_training, enable_phase, enable_duty, enable_bias};
        LIMITS:   prdata = {18'd0, dcc_limit, 2'd0, cal_limit};
        DEFAULTS: prdata = {18'd0, dcc_default, cal_default};
        SETTLE:   prdata = {dcc_settle, cal_settle};
        WAITS:    prdata = {training_length, startup_wait};
        TIMEOUT0: prdata = {timeout_cal, timeout_startup};
        TIMEOUT1: prdata = {timeout_phase, timeout_dcc};
        STATUS:   prdata = {9'd0, preset_select, post, trim_done, idle_out, rphase, rtrim_valid, 1'b0,
                            fail_cause, failed_step, state};
        CAL:      prdata = {8'd0, cal_swap1, cal_swap0, cal};
        DCC:      prdata = {10'd0, dcc_chop1, 2'd0, dcc_chop0, 2'd0, dcc};
        TRIM:     prdata = {18'd0, rtrim_out, 2'd0, trim_result};
        default:  prdata = '0;
      endcase
    end
  end

endmodule
