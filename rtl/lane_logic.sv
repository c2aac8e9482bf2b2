// Lane logic at 125 MHz: register block, bring-up sequencer and the word source.
// The word is the PRBS pattern selected in the registers during training, and in mission data either
// that pattern or the host's word. Every output to the analog blocks leaves a flop.

`timescale 1ns / 1ps

module lane_logic (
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
  output logic [31:0] word
);

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic        start, trim_start, idle_request, pattern;
  logic [1:0]  prbs_select;
  logic [3:0]  post_value;
  logic [5:0]  rtrim_reg;
  logic        rtrim_valid;
  logic        phase_override, phase_value;
  logic        enable_bias, enable_duty, enable_phase, enable_training, enable_tracking;
  logic [5:0]  cal_limit, dcc_limit;
  logic [7:0]  cal_default;
  logic [5:0]  dcc_default;
  logic [15:0] cal_settle, dcc_settle, startup_wait, training_length;
  logic [15:0] timeout_startup, timeout_cal, timeout_dcc, timeout_phase;

  logic [3:0]  state, failed_step;
  logic [2:0]  fail_cause;
  logic [7:0]  cal_swap0, cal_swap1;
  logic [5:0]  dcc_chop0, dcc_chop1;
  logic [5:0]  trim_result;
  logic        trim_done;
  logic        idle_hold, training;
  logic [2:0]  amp_value;
  logic [31:0] prbs_word;

  // reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  regs registers (
    .clk             (clk),
    .rst_n           (reset_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .start           (start),
    .trim_start      (trim_start),
    .idle            (idle_request),
    .pattern         (pattern),
    .prbs_select     (prbs_select),
    .amp             (amp_value),
    .post            (post_value),
    .rtrim           (rtrim_reg),
    .rtrim_valid     (rtrim_valid),
    .phase_override  (phase_override),
    .phase_value     (phase_value),
    .enable_bias     (enable_bias),
    .enable_duty     (enable_duty),
    .enable_phase    (enable_phase),
    .enable_training (enable_training),
    .enable_tracking (enable_tracking),
    .cal_limit       (cal_limit),
    .dcc_limit       (dcc_limit),
    .cal_default     (cal_default),
    .dcc_default     (dcc_default),
    .cal_settle      (cal_settle),
    .dcc_settle      (dcc_settle),
    .startup_wait    (startup_wait),
    .training_length (training_length),
    .timeout_startup (timeout_startup),
    .timeout_cal     (timeout_cal),
    .timeout_dcc     (timeout_dcc),
    .timeout_phase   (timeout_phase),
    .state           (state),
    .failed_step     (failed_step),
    .fail_cause      (fail_cause),
    .rphase          (rphase),
    .idle_out        (idle),
    .trim_done       (trim_done),
    .cal             (cal),
    .cal_swap0       (cal_swap0),
    .cal_swap1       (cal_swap1),
    .dcc             (dcc),
    .dcc_chop0       (dcc_chop0),
    .dcc_chop1       (dcc_chop1),
    .trim_result     (trim_result),
    .rtrim_out       (rtrim)
  );

  seq sequencer (
    .clk             (clk),
    .rst_n           (reset_n),
    .start           (start),
    .trim_start      (trim_start),
    .rtrim_valid     (rtrim_valid),
    .rtrim_reg       (rtrim_reg),
    .enable_bias     (enable_bias),
    .enable_duty     (enable_duty),
    .enable_phase    (enable_phase),
    .enable_training (enable_training),
    .enable_tracking (enable_tracking),
    .phase_override  (phase_override),
    .phase_value     (phase_value),
    .cal_limit       (cal_limit),
    .dcc_limit       (dcc_limit),
    .cal_default     (cal_default),
    .dcc_default     (dcc_default),
    .cal_settle      (cal_settle),
    .dcc_settle      (dcc_settle),
    .startup_wait    (startup_wait),
    .training_length (training_length),
    .timeout_startup (timeout_startup),
    .timeout_cal     (timeout_cal),
    .timeout_dcc     (timeout_dcc),
    .timeout_phase   (timeout_phase),
    .zcmp            (zcmp),
    .duty_hi         (duty_hi),
    .early           (early),
    .cal             (cal),
    .cal_bridge      (cal_bridge),
    .dcc             (dcc),
    .rtrim           (rtrim),
    .rphase          (rphase),
    .swap            (swap),
    .chop            (chop),
    .zcal_clk        (zcal_clk),
    .duty_clk        (duty_clk),
    .idle_hold       (idle_hold),
    .training        (training),
    .state           (state),
    .failed_step     (failed_step),
    .fail_cause      (fail_cause),
    .cal_swap0       (cal_swap0),
    .cal_swap1       (cal_swap1),
    .dcc_chop0       (dcc_chop0),
    .dcc_chop1       (dcc_chop1),
    .trim_result     (trim_result),
    .trim_done       (trim_done)
  );

  prbs_gen generator (
    .clk    (clk),
    .rst_n  (reset_n),
    .enable (1'b1),
    .mode   (prbs_select),
    .word   (prbs_word)
  );

  // driver controls and word
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      amp  <= 3'd7;
      post <= 4'd0;
      idle <= 1'b1;
      word <= '0;
    end else begin
      amp  <= amp_value;
      post <= post_value;
      idle <= idle_hold || idle_request;
      word <= (training || pattern) ? prbs_word : user_word;
    end
  end

endmodule
