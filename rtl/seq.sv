// Bring-up sequencer of the lane.
// Once the host has written rtrim and set the start bit, we wait for the bias to start, check that the
// zcal comparator flips with SWAP, search cal in both SWAP states and dcc in both CHOP states by
// successive approximation, set rphase, send the training pattern and then track cal and dcc in
// mission data. A failed check or a step time-out ends in the error state, which holds the driver
// idle on the default codes and names the step until the host clears start.

`timescale 1ns / 1ps

module seq (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        trim_start,
  input  logic        rtrim_valid,
  input  logic [5:0]  rtrim_reg,
  input  logic        enable_bias,
  input  logic        enable_duty,
  input  logic        enable_phase,
  input  logic        enable_training,
  input  logic        enable_tracking,
  input  logic        phase_override,
  input  logic        phase_value,
  input  logic [5:0]  cal_limit,
  input  logic [5:0]  dcc_limit,
  input  logic [7:0]  cal_default,
  input  logic [5:0]  dcc_default,
  input  logic [15:0] cal_settle,
  input  logic [15:0] dcc_settle,
  input  logic [15:0] startup_wait,
  input  logic [15:0] training_length,
  input  logic [15:0] timeout_startup,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_dcc,
  input  logic [15:0] timeout_phase,

  input  logic        zcmp,
  input  logic        duty_hi,
  input  logic        early,

  output logic [7:0]  cal,
  output logic [7:0]  cal_bridge,
  output logic [5:0]  dcc,
  output logic [5:0]  rtrim,
  output logic        rphase,
  output logic        swap,
  output logic        chop,
  output logic        zcal_clk,
  output logic        duty_clk,
  output logic        idle_hold,
  output logic        training,

  output logic [3:0]  state,
  output logic [3:0]  failed_step,
  output logic [2:0]  fail_cause,
  output logic [7:0]  cal_swap0,
  output logic [7:0]  cal_swap1,
  output logic [5:0]  dcc_chop0,
  output logic [5:0]  dcc_chop1,
  output logic [5:0]  trim_result,
  output logic        trim_done
);

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] STARTUP   = 4'd1;
  localparam logic [3:0] CAL_FLIP  = 4'd2;
  localparam logic [3:0] CAL_SWAP0 = 4'd3;
  localparam logic [3:0] CAL_SWAP1 = 4'd4;
  localparam logic [3:0] DCC_CHOP0 = 4'd5;
  localparam logic [3:0] DCC_CHOP1 = 4'd6;
  localparam logic [3:0] PHASE     = 4'd7;
  localparam logic [3:0] TRAINING  = 4'd8;
  localparam logic [3:0] MISSION   = 4'd9;
  localparam logic [3:0] TRIM      = 4'd10;
  localparam logic [3:0] TRIM_DONE = 4'd11;
  localparam logic [3:0] ERROR     = 4'd15;

  localparam logic [2:0] CAUSE_NONE    = 3'd0;
  localparam logic [2:0] CAUSE_TIMEOUT = 3'd1;
  localparam logic [2:0] CAUSE_FLIP    = 3'd2;
  localparam logic [2:0] CAUSE_END     = 3'd3;
  localparam logic [2:0] CAUSE_LIMIT   = 3'd4;

  // The coarse bits are tried with fine at 16, not at mid-scale. A coarse step is 32.07 fine steps
  // and the fine range 63, so the fine result then lands in 16 to 48 whichever coarse code is picked.
  // With fine at 32 it lands in 32 to 64, and a die just below a coarse boundary ends at fine 63.
  localparam logic [5:0] COARSE_TRIAL_FINE = 6'd16;

  // cal_default's reset value in regs. Reset holds the followers on it, since at cal 0 the output
  // resistance is far above 50 ohm and the pad would be unmatched while rst_n is low.
  localparam logic [7:0] CAL_RESET = 8'h52;

  // tracking decisions in mission data
  localparam logic [1:0] TRACK_SWAP0 = 2'd0;
  localparam logic [1:0] TRACK_SWAP1 = 2'd1;
  localparam logic [1:0] TRACK_CHOP0 = 2'd2;
  localparam logic [1:0] TRACK_CHOP1 = 2'd3;

  // comparator synchronisers
  logic [1:0] zcmp_sync, duty_sync, early_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zcmp_sync  <= '0;
      duty_sync  <= '0;
      early_sync <= '0;
    end else begin
      zcmp_sync  <= {zcmp_sync[0], zcmp};
      duty_sync  <= {duty_sync[0], duty_hi};
      early_sync <= {early_sync[0], early};
    end
  end

  // cal codes on a linear scale
  // A coarse step is 32 fine steps to within 0.3 %, so 32 coarse + fine orders the DAC current.
  function automatic logic [7:0] cal_index(input logic [7:0] code);
    return {1'b0, code[7:6], 5'd0} + {2'd0, code[5:0]};
  endfunction

  function automatic logic [7:0] cal_up(input logic [7:0] code);
    if (code[5:0] != 6'd63)
      return code + 8'd1;
    else if (code[7:6] != 2'd3)
      return {code[7:6] + 2'd1, 6'd32};
    else
      return code;
  endfunction

  function automatic logic [7:0] cal_down(input logic [7:0] code);
    if (code[5:0] != 6'd0)
      return code - 8'd1;
    else if (code[7:6] != 2'd0)
      return {code[7:6] - 2'd1, 6'd31};
    else
      return code;
  endfunction

  // mean rounded up, (first + second + 1) / 2
  function automatic logic [7:0] half_sum(input logic [7:0] first, input logic [7:0] second);
    return (first >> 1) + (second >> 1) + {7'd0, first[0] | second[0]};
  endfunction

  // The two results may lie in neighbouring coarse codes, so the mean is taken on the index scale and
  // placed in the higher coarse code where it fits.
  function automatic logic [7:0] cal_mean(input logic [7:0] first, input logic [7:0] second);
    logic [7:0] middle;
    logic [1:0] high, low;
    logic [7:0] fine;
    middle = half_sum(cal_index(first), cal_index(second));
    high   = (first[7:6] > second[7:6]) ? first[7:6] : second[7:6];
    low    = (first[7:6] > second[7:6]) ? second[7:6] : first[7:6];
    if (middle >= {1'b0, high, 5'd0}) begin
      fine = middle - {1'b0, high, 5'd0};
      return {high, (fine > 8'd63) ? 6'd63 : fine[5:0]};
    end else begin
      fine = middle - {1'b0, low, 5'd0};
      return {low, (fine > 8'd63) ? 6'd63 : fine[5:0]};
    end
  endfunction

  function automatic logic [7:0] distance(input logic [7:0] first, input logic [7:0] second);
    return (first > second) ? first - second : second - first;
  endfunction

  // comparator clocks and decision timing
  // Both comparator clocks run at 125 MHz / 8 and are high in phases 4 to 7. zcal's latch resolves on
  // the rising edge (into phase 4) and duty_det's on the falling edge (into phase 0). We arm in phase 7
  // once the settle count has run out and decide in phase 3, after the result has crossed the
  // synchroniser, so a decision reads duty_det from the edge three cycles earlier and zcal from the
  // edge seven cycles earlier. When the count runs out in phase 5, 6 or 7, that zcal edge comes one to
  // three cycles before the count has run out.
  logic [2:0]  phase;
  logic [15:0] settle_count;
  logic        armed;
  logic        decide;
  logic        zcal_run, duty_run;
  logic        sampling;

  assign sampling = state == CAL_FLIP || state == CAL_SWAP0 || state == CAL_SWAP1 || state == DCC_CHOP0
                    || state == DCC_CHOP1 || state == PHASE || state == TRIM
                    || (state == MISSION && enable_tracking && (enable_bias || enable_duty));
  assign decide = sampling && armed && phase == 3'd3;

  // search state
  logic [7:0]  accumulator;
  logic [2:0]  bit_index;
  logic [7:0]  onehot;
  logic        raw;
  logic        invert;
  logic        rise;
  logic        trim_mode;
  logic        phase_found;
  logic [15:0] step_timer;
  logic [15:0] step_timeout;
  logic        timed_out;
  logic [15:0] wait_count;

  // tracking state
  logic [1:0]  track_select;
  logic [1:0]  track_first;
  logic [1:0]  track_next;
  logic [7:0]  track0, track1;
  logic [8:0]  track_sum;
  logic        duty_vote;

  assign onehot = 8'd1 << bit_index;

  function automatic logic [7:0] cal_trial(input logic [7:0] base, input logic [2:0] position);
    if (position >= 3'd6)
      return {base[7:6] | (2'b01 << (position - 3'd6)), COARSE_TRIAL_FINE};
    else
      return base | (8'd1 << position);
  endfunction

  function automatic logic end_code(input logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  // offset binary of a signed dcc and back
  function automatic logic [5:0] flip_sign(input logic [5:0] code);
    return code ^ 6'h20;
  endfunction

  function automatic logic [5:0] dcc_mean(input logic [5:0] first, input logic [5:0] second);
    return (first >> 1) + (second >> 1) + {5'd0, first[0] | second[0]};
  endfunction

  always_comb begin
    case (state)
      CAL_FLIP, CAL_SWAP0, CAL_SWAP1, TRIM: raw = zcmp_sync[1];
      DCC_CHOP0, DCC_CHOP1:                 raw = duty_sync[1];
      PHASE:                                raw = early_sync[1];
      default:                              raw = track_select[1] ? duty_sync[1] : zcmp_sync[1];
    endcase
  end

  // SWAP high and CHOP high invert the comparators' sense, so those reads are inverted. DUTY_HI = 1
  // with CHOP low asks for a lower dcc.
  always_comb begin
    case (state)
      CAL_SWAP0, TRIM:      invert = 1'b0;
      CAL_SWAP1, DCC_CHOP0: invert = 1'b1;
      DCC_CHOP1:            invert = 1'b0;
      default:              invert = track_select == TRACK_SWAP1 || track_select == TRACK_CHOP0;
    endcase
  end

  assign rise = raw ^ invert;

  // decision candidates
  // A decision's inputs other than the comparator bit change only at a decision or at a transition
  // that clears armed, so they are still for at least four cycles before the next one. We register
  // every cycle what each comparator answer would give, and the decision picks by the live bit. This
  // keeps the searches' arithmetic off the path from the synchroniser.
  logic [1:0][7:0] found_next, trial_next, mean_next, apart_next;
  logic [1:0]      at_end_next;
  logic [1:0][7:0] found_if, trial_if, mean_if, apart_if;
  logic [1:0]      at_end_if;
  logic [7:0]      cal_toward_next, cal_toward;
  logic [7:0]      found, trial, mean, apart;
  logic            at_end;

  for (genvar answer = 0; answer < 2; answer++) begin : candidate
    logic       up;
    logic [7:0] result;
    logic [7:0] tracked;

    assign up = (answer == 1) ^ invert;

    // accumulator with this answer's bit
    always_comb begin
      if (!up)
        result = accumulator;
      else if ((state == CAL_SWAP0 || state == CAL_SWAP1) && bit_index >= 3'd6)
        result = {accumulator[7:6] | onehot[7:6], 6'd0};
      else if (state == CAL_SWAP0 || state == CAL_SWAP1)
        result = accumulator | onehot;
      else
        result = accumulator | {2'b00, onehot[5:0]};
    end

    assign found_next[answer]  = result;
    assign at_end_next[answer] = end_code(result[5:0]);
    assign tracked             = (track_select == TRACK_SWAP0) ? track0 : track1;

    // next trial code, or the tracked code in mission data
    always_comb begin
      case (state)
        CAL_SWAP0, CAL_SWAP1:
          trial_next[answer] = cal_trial(result, bit_index - 3'd1);
        DCC_CHOP0, DCC_CHOP1:
          trial_next[answer] = {2'b00, flip_sign(result[5:0] | (onehot[5:0] >> 1))};
        TRIM:
          trial_next[answer] = {2'b00, result[5:0] | (onehot[5:0] >> 1)};
        default: begin
          if (!track_select[1])
            trial_next[answer] = up ? cal_up(tracked) : cal_down(tracked);
          else if (duty_vote && up && dcc != 6'h1F)
            trial_next[answer] = {2'b00, dcc + 6'd1};
          else if (!duty_vote && !up && dcc != 6'h20)
            trial_next[answer] = {2'b00, dcc - 6'd1};
          else
            trial_next[answer] = {2'b00, dcc};
        end
      endcase
    end

    // mean and distance of the two results
    always_comb begin
      if (state == DCC_CHOP0 || state == DCC_CHOP1) begin
        mean_next[answer]  = {2'b00, flip_sign(dcc_mean(flip_sign(dcc_chop0), result[5:0]))};
        apart_next[answer] = distance({2'd0, flip_sign(dcc_chop0)}, {2'd0, result[5:0]});
      end else begin
        mean_next[answer]  = cal_mean(cal_swap0, result);
        apart_next[answer] = distance(cal_index(cal_swap0), cal_index(result));
      end
    end
  end

  // driver's code one fine step toward the mean of the tracked codes
  always_comb begin
    if (track_sum > {cal_index(cal), 1'b0} + 9'd1)
      cal_toward_next = cal_up(cal);
    else if (track_sum + 9'd1 < {cal_index(cal), 1'b0})
      cal_toward_next = cal_down(cal);
    else
      cal_toward_next = cal;
  end

  always_ff @(posedge clk) begin
    found_if   <= found_next;
    trial_if   <= trial_next;
    at_end_if  <= at_end_next;
    mean_if    <= mean_next;
    apart_if   <= apart_next;
    cal_toward <= cal_toward_next;
  end

  assign found  = found_if[raw];
  assign trial  = trial_if[raw];
  assign at_end = at_end_if[raw];
  assign mean   = mean_if[raw];
  assign apart  = apart_if[raw];

  // step time-outs
  always_comb begin
    case (state)
      STARTUP:                              step_timeout = timeout_startup;
      CAL_FLIP, CAL_SWAP0, CAL_SWAP1, TRIM: step_timeout = timeout_cal;
      DCC_CHOP0, DCC_CHOP1:                 step_timeout = timeout_dcc;
      default:                              step_timeout = timeout_phase;
    endcase
  end

  assign timed_out = state != IDLE && state != MISSION && state != TRIM_DONE && state != ERROR
                     && step_timer >= step_timeout;

  always_comb begin
    case (state)
      CAL_FLIP, CAL_SWAP0, CAL_SWAP1, TRIM: begin
        zcal_run = 1'b1;
        duty_run = 1'b0;
      end
      DCC_CHOP0, DCC_CHOP1: begin
        zcal_run = 1'b0;
        duty_run = 1'b1;
      end
      MISSION: begin
        zcal_run = enable_tracking && enable_bias;
        duty_run = enable_tracking && enable_duty;
      end
      default: begin
        zcal_run = 1'b0;
        duty_run = 1'b0;
      end
    endcase
  end

  always_comb begin
    track_first = enable_bias ? TRACK_SWAP0 : TRACK_CHOP0;
    case (track_select)
      TRACK_SWAP0: track_next = TRACK_SWAP1;
      TRACK_SWAP1: track_next = enable_duty ? TRACK_CHOP0 : TRACK_SWAP0;
      TRACK_CHOP0: track_next = TRACK_CHOP1;
      default:     track_next = enable_bias ? TRACK_SWAP0 : TRACK_CHOP0;
    endcase
  end

  assign track_sum = {1'b0, cal_index(track0)} + {1'b0, cal_index(track1)};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      failed_step  <= IDLE;
      fail_cause   <= CAUSE_NONE;
      phase        <= '0;
      settle_count <= '0;
      armed        <= 1'b0;
      zcal_clk     <= 1'b0;
      duty_clk     <= 1'b0;
      accumulator  <= '0;
      bit_index    <= '0;
      trim_mode    <= 1'b0;
      phase_found  <= 1'b0;
      step_timer   <= '0;
      wait_count   <= '0;
      track_select <= TRACK_SWAP0;
      track0       <= '0;
      track1       <= '0;
      duty_vote    <= 1'b0;
      cal          <= CAL_RESET;
      cal_bridge   <= CAL_RESET;
      dcc          <= '0;
      rtrim        <= '0;
      rphase       <= 1'b0;
      swap         <= 1'b0;
      chop         <= 1'b0;
      idle_hold    <= 1'b1;
      training     <= 1'b0;
      cal_swap0    <= '0;
      cal_swap1    <= '0;
      dcc_chop0    <= '0;
      dcc_chop1    <= '0;
      trim_result  <= '0;
      trim_done    <= 1'b0;
    end else begin
      phase    <= phase + 3'd1;
      zcal_clk <= zcal_run && (phase + 3'd1 >= 3'd4);
      duty_clk <= duty_run && (phase + 3'd1 >= 3'd4);
      rphase   <= phase_override ? phase_value : phase_found;

      if (step_timer != 16'hFFFF)
        step_timer <= step_timer + 16'd1;

      if (state != TRIM && state != TRIM_DONE)
        rtrim <= rtrim_reg;

      // decision timing
      if (settle_count != 16'd0)
        settle_count <= settle_count - 16'd1;
      else if (!armed && sampling && phase == 3'd7)
        armed <= 1'b1;
      if (decide) begin
        armed        <= 1'b0;
        settle_count <= (state == DCC_CHOP0 || state == DCC_CHOP1 || (state == MISSION && track_next[1]))
                        ? dcc_settle : cal_settle;
      end

      case (state)
        IDLE: begin
          idle_hold  <= 1'b1;
          training   <= 1'b0;
          cal        <= cal_default;
          cal_bridge <= cal_default;
          dcc        <= dcc_default;
          swap       <= 1'b0;
          chop       <= 1'b0;
          if ((start && rtrim_valid) || (trim_start && !start)) begin
            state       <= STARTUP;
            trim_mode   <= !start;
            step_timer  <= '0;
            wait_count  <= startup_wait;
            failed_step <= IDLE;
            fail_cause  <= CAUSE_NONE;
            trim_done   <= 1'b0;
          end
        end

        // bias start-up
        STARTUP: begin
          if (wait_count != 16'd0) begin
            wait_count <= wait_count - 16'd1;
          end else begin
            step_timer   <= '0;
            armed        <= 1'b0;
            settle_count <= (trim_mode || enable_bias) ? cal_settle : dcc_settle;
            accumulator  <= '0;
            bit_index    <= 3'd5;
            if (trim_mode) begin
              state <= TRIM;
              rtrim <= 6'd32;
            end else if (enable_bias) begin
              state      <= CAL_FLIP;
              cal_bridge <= 8'd0;
            end else if (enable_duty) begin
              state <= DCC_CHOP0;
              dcc   <= flip_sign(6'd32);
            end else begin
              state <= PHASE;
            end
          end
        end

        // SWAP flip check at the lowest code: the raw comparator must read 1 with SWAP low, 0 with it high
        CAL_FLIP: begin
          if (decide) begin
            if (raw == swap) begin
              state       <= ERROR;
              failed_step <= CAL_FLIP;
              fail_cause  <= CAUSE_FLIP;
            end else if (!swap) begin
              swap <= 1'b1;
            end else begin
              state       <= CAL_SWAP0;
              step_timer  <= '0;
              swap        <= 1'b0;
              accumulator <= '0;
              bit_index   <= 3'd7;
              cal_bridge  <= cal_trial(8'd0, 3'd7);
            end
          end
        end

        // coarse, then fine, in each SWAP state
        CAL_SWAP0, CAL_SWAP1: begin
          if (decide) begin
            if (bit_index != 3'd0) begin
              accumulator <= found;
              bit_index   <= bit_index - 3'd1;
              cal_bridge  <= trial;
            end else if (state == CAL_SWAP0) begin
              cal_swap0 <= found;
              if (at_end) begin
                state       <= ERROR;
                failed_step <= CAL_SWAP0;
                fail_cause  <= CAUSE_END;
              end else begin
                state       <= CAL_SWAP1;
                step_timer  <= '0;
                swap        <= 1'b1;
                accumulator <= '0;
                bit_index   <= 3'd7;
                cal_bridge  <= cal_trial(8'd0, 3'd7);
              end
            end else begin
              cal_swap1 <= found;
              if (at_end) begin
                state       <= ERROR;
                failed_step <= CAL_SWAP1;
                fail_cause  <= CAUSE_END;
              end else if (apart > {2'd0, cal_limit}) begin
                state       <= ERROR;
                failed_step <= CAL_SWAP1;
                fail_cause  <= CAUSE_LIMIT;
              end else begin
                cal         <= mean;
                cal_bridge  <= mean;
                track0      <= cal_swap0;
                track1      <= found;
                swap        <= 1'b0;
                step_timer  <= '0;
                accumulator <= '0;
                bit_index   <= 3'd5;
                if (enable_duty) begin
                  state        <= DCC_CHOP0;
                  dcc          <= flip_sign(6'd32);
                  settle_count <= dcc_settle;
                end else begin
                  state <= PHASE;
                end
              end
            end
          end
        end

        // dcc searched on offset binary, in each CHOP state
        DCC_CHOP0, DCC_CHOP1: begin
          if (decide) begin
            if (bit_index != 3'd0) begin
              accumulator <= found;
              bit_index   <= bit_index - 3'd1;
              dcc         <= trial[5:0];
            end else if (state == DCC_CHOP0) begin
              dcc_chop0 <= flip_sign(found[5:0]);
              if (at_end) begin
                state       <= ERROR;
                failed_step <= DCC_CHOP0;
                fail_cause  <= CAUSE_END;
              end else begin
                state       <= DCC_CHOP1;
                step_timer  <= '0;
                chop        <= 1'b1;
                accumulator <= '0;
                bit_index   <= 3'd5;
                dcc         <= flip_sign(6'd32);
              end
            end else begin
              dcc_chop1 <= flip_sign(found[5:0]);
              if (at_end) begin
                state       <= ERROR;
                failed_step <= DCC_CHOP1;
                fail_cause  <= CAUSE_END;
              end else if (apart > {2'd0, dcc_limit}) begin
                state       <= ERROR;
                failed_step <= DCC_CHOP1;
                fail_cause  <= CAUSE_LIMIT;
              end else begin
                state        <= PHASE;
                step_timer   <= '0;
                chop         <= 1'b0;
                settle_count <= cal_settle;
                dcc          <= mean[5:0];
              end
            end
          end
        end

        // retime phase from EARLY once the phase detector has settled
        PHASE: begin
          if (!enable_phase || phase_override || decide) begin
            if (enable_phase && !phase_override)
              phase_found <= raw;
            step_timer <= '0;
            wait_count <= training_length;
            if (enable_training) begin
              state <= TRAINING;
            end else begin
              state        <= MISSION;
              track_select <= track_first;
              cal_bridge   <= track0;
              swap         <= 1'b0;
              chop         <= 1'b0;
              settle_count <= enable_bias ? cal_settle : dcc_settle;
              armed        <= 1'b0;
            end
          end
        end

        // training pattern with the driver on
        TRAINING: begin
          idle_hold <= 1'b0;
          training  <= 1'b1;
          if (wait_count != 16'd0) begin
            wait_count <= wait_count - 16'd1;
          end else begin
            state        <= MISSION;
            training     <= 1'b0;
            track_select <= track_first;
            cal_bridge   <= track0;
            swap         <= 1'b0;
            chop         <= 1'b0;
            settle_count <= enable_bias ? cal_settle : dcc_settle;
            armed        <= 1'b0;
          end
        end

        // mission data with background tracking
        // zcal follows each SWAP state on its own DAC copy, and the driver's code moves at most one fine
        // step a decision toward their mean. dcc has no copy, so it moves only when both CHOP states
        // agree about the code in use.
        MISSION: begin
          idle_hold <= 1'b0;
          training  <= 1'b0;
          if (decide) begin
            track_select <= track_next;
            swap         <= track_next == TRACK_SWAP1;
            chop         <= track_next == TRACK_CHOP1;
            case (track_select)
              TRACK_SWAP0: begin
                track0     <= trial;
                cal_bridge <= track1;
              end
              TRACK_SWAP1: begin
                track1     <= trial;
                cal_bridge <= track0;
              end
              TRACK_CHOP0: begin
                duty_vote <= rise;
              end
              default: begin
                dcc <= trial[5:0];
              end
            endcase
            if (!track_select[1])
              cal <= cal_toward;
          end
        end

        // production rtrim against RCAL
        TRIM: begin
          if (decide) begin
            if (bit_index != 3'd0) begin
              accumulator <= found;
              bit_index   <= bit_index - 3'd1;
              rtrim       <= trial[5:0];
            end else begin
              trim_result <= found[5:0];
              rtrim       <= found[5:0];
              if (at_end) begin
                state       <= ERROR;
                failed_step <= TRIM;
                fail_cause  <= CAUSE_END;
              end else begin
                state     <= TRIM_DONE;
                trim_done <= 1'b1;
              end
            end
          end
        end

        TRIM_DONE: begin
          idle_hold <= 1'b1;
        end

        // error: driver idle on the default codes, comparator clocks stopped
        default: begin
          idle_hold  <= 1'b1;
          training   <= 1'b0;
          cal        <= cal_default;
          cal_bridge <= cal_default;
          dcc        <= dcc_default;
          swap       <= 1'b0;
          chop       <= 1'b0;
          if (!start && !trim_start)
            state <= IDLE;
        end
      endcase

      // time-outs, and the host taking its start bit away
      if (timed_out) begin
        state       <= ERROR;
        failed_step <= state;
        fail_cause  <= CAUSE_TIMEOUT;
      end else if (state != IDLE && state != ERROR && (trim_mode ? !trim_start : !start)) begin
        state <= IDLE;
      end
    end
  end

endmodule
