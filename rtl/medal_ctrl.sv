`timescale 1ns / 1ps

module medal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        lead,
    input  logic [13:0] count,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [3:0]  dco_coarse,
    output logic [4:0]  dco_medium,
    output logic [5:0]  dco_fine,
    output logic        dco_run,
    output logic        pfd_clear,
    output logic        pfd_replica,
    output logic        div_clear,
    output logic [4:0]  div_ratio,
    output logic [3:0]  duty_coarse,
    output logic [4:0]  duty_fine,
    output logic        duty_cal,
    output logic        count_en,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        duty_done,
    output logic        duty_fail,
    output logic        reg_error
);

  // register map
  localparam logic [3:0] ADDR_CONTROL      = 4'h0;
  localparam logic [3:0] ADDR_STATUS       = 4'h1;
  localparam logic [3:0] ADDR_DCO_CODE     = 4'h2;
  localparam logic [3:0] ADDR_DUTY_CODE    = 4'h3;
  localparam logic [3:0] ADDR_KP           = 4'h4;
  localparam logic [3:0] ADDR_KI           = 4'h5;
  localparam logic [3:0] ADDR_GEAR_KP      = 4'h6;
  localparam logic [3:0] ADDR_GEAR_KI      = 4'h7;
  localparam logic [3:0] ADDR_GEAR_LENGTH  = 4'h8;
  localparam logic [3:0] ADDR_MEDIUM_RATIO = 4'h9;
  localparam logic [3:0] ADDR_PRESET       = 4'hA;

  // register defaults (gains in fine steps, 8 fraction bits)
  localparam logic [4:0]  RATIO_DEFAULT        = 5'd16;
  localparam logic [3:0]  DUTY_DEFAULT         = 4'd5;
  localparam logic [15:0] KP_DEFAULT           = 16'h0040;
  localparam logic [15:0] KI_DEFAULT           = 16'h0008;
  localparam logic [15:0] GEAR_KP_DEFAULT      = 16'h0200;
  localparam logic [15:0] GEAR_KI_DEFAULT      = 16'h0010;
  localparam logic [9:0]  GEAR_LENGTH_DEFAULT  = 10'd96;
  localparam logic [5:0]  MEDIUM_RATIO_DEFAULT = 6'd20;
  localparam logic [3:0]  DUTY_COARSE_DEFAULT  = 4'd8;
  localparam logic [4:0]  DUTY_FINE_DEFAULT    = 5'd16;

  // search timing
  localparam int CLEAR_CYCLES = 2;
  localparam logic [3:0] LAST_COARSE = 4'(CLEAR_CYCLES + 4);
  localparam logic [3:0] LAST_MEDIUM = 4'(CLEAR_CYCLES + 8);
  localparam logic [3:0] LAST_FINE   = 4'(CLEAR_CYCLES + 12);
  localparam logic [4:0] FINE_TIMEOUT = 5'd20;
  localparam logic [2:0] FINE_REVERSALS = 3'd6;

  // tracking limits
  localparam logic [3:0] TRACK_VALID = 4'd3;
  localparam logic signed [17:0] INTEGRAL_MAX = 18'sd16383;
  localparam logic signed [17:0] LOCK_BAND = 18'sd512;
  localparam logic [5:0] ROLL_HIGH = 6'd59;
  localparam logic [5:0] ROLL_LOW = 6'd4;
  localparam logic [5:0] LOL_HIGH = 6'd61;
  localparam logic [5:0] LOL_LOW = 6'd2;
  localparam logic [7:0] LOL_RUN = 8'd128;

  typedef enum logic [2:0] {
    STOP   = 3'd0,
    COARSE = 3'd1,
    MEDIUM = 3'd2,
    FINE   = 3'd3,
    TRACK  = 3'd4,
    PARK   = 3'd5
  } state_t;

  // synchronous release of the reset
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // lead is sampled in mid-cycle, clear of the comparison edge
  logic lead_sample;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) lead_sample <= 1'b0;
    else lead_sample <= lead;
  end

  // registers
  logic [4:0]  ratio;
  logic [3:0]  duty_setting;
  logic        hold;
  logic        preset_enable;
  logic [15:0] kp;
  logic [15:0] ki;
  logic [15:0] gear_kp;
  logic [15:0] gear_ki;
  logic [9:0]  gear_length;
  logic [5:0]  medium_ratio;
  logic [14:0] preset_code;
  logic [3:0]  duty_coarse_code;
  logic [4:0]  duty_fine_code;

  logic write_control;
  logic control_valid;
  logic start_preset;
  logic start_search;
  logic write_refused;

  assign write_control = we && addr == ADDR_CONTROL;
  assign control_valid = wdata[4:0] >= 5'd14 && wdata[4:0] <= 5'd18
                      && wdata[11:8] >= 4'd3 && wdata[11:8] <= 4'd7;
  assign start_preset = write_control && control_valid && wdata[15] && wdata[13];
  assign start_search = write_control && control_valid && !start_preset
                     && (wdata[15] || wdata[4:0] != ratio);
  assign write_refused = we && ((addr == ADDR_CONTROL && !control_valid)
                             || addr == ADDR_DCO_CODE || addr > ADDR_PRESET);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ratio <= RATIO_DEFAULT;
      duty_setting <= DUTY_DEFAULT;
      hold <= 1'b0;
      preset_enable <= 1'b0;
      kp <= KP_DEFAULT;
      ki <= KI_DEFAULT;
      gear_kp <= GEAR_KP_DEFAULT;
      gear_ki <= GEAR_KI_DEFAULT;
      gear_length <= GEAR_LENGTH_DEFAULT;
      medium_ratio <= MEDIUM_RATIO_DEFAULT;
      preset_code <= {4'd8, 5'd16, 6'd32};
      duty_coarse_code <= DUTY_COARSE_DEFAULT;
      duty_fine_code <= DUTY_FINE_DEFAULT;
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: begin
          if (control_valid) begin
            ratio <= wdata[4:0];
            duty_setting <= wdata[11:8];
            hold <= wdata[12];
            preset_enable <= wdata[13];
          end
        end
        ADDR_DUTY_CODE: begin
          duty_coarse_code <= wdata[8:5];
          duty_fine_code <= wdata[4:0];
        end
        ADDR_KP: kp <= wdata;
        ADDR_KI: ki <= wdata;
        ADDR_GEAR_KP: gear_kp <= wdata;
        ADDR_GEAR_KI: gear_ki <= wdata;
        ADDR_GEAR_LENGTH: gear_length <= wdata[9:0];
        ADDR_MEDIUM_RATIO: medium_ratio <= wdata[5:0];
        ADDR_PRESET: preset_code <= wdata[14:0];
        default: ;
      endcase
    end
  end

  // sequencer state
  state_t state;
  logic   launch_track;
  logic [3:0] tick;
  logic [4:0] step;
  logic       first;
  logic       previous_up;
  logic [1:0] pushes;
  logic [2:0] reversals_at_one;
  logic [4:0] updates;
  logic       visited;
  logic [5:0] visited_min;
  logic [5:0] visited_max;
  logic       dco_run_request;
  logic       div_clear_request;
  logic       pfd_clear_request;

  // tracking state
  logic signed [17:0] integral;
  logic [7:0]  sigma_delta;
  logic [9:0]  gear_count;
  logic signed [17:0] anchor;
  logic [5:0]  anchor_age;
  logic [30:0] transitions;
  logic        have_previous;
  logic        previous_track_up;
  logic [7:0]  run_length;

  // search decision
  logic       up;
  logic [5:0] stage_code;
  logic [5:0] stage_max;
  logic [3:0] last_tick;
  logic       reversal;
  logic       push;
  logic [4:0] step_next;
  logic [6:0] code_up;
  logic [6:0] code_down;
  logic [5:0] code_moved;
  logic [5:0] min_next;
  logic [5:0] max_next;
  logic       visit;
  logic [2:0] reversals_next;
  logic       stage_done;
  logic       stage_pinned;
  logic [6:0] visited_sum;

  assign up = !lead_sample;
  assign code_up = {1'b0, stage_code} + {2'b00, step_next};
  assign code_down = {1'b0, stage_code} - {2'b00, step_next};
  assign code_moved = up ? (code_up > {1'b0, stage_max} ? stage_max : code_up[5:0])
                         : (code_down[6] ? 6'd0 : code_down[5:0]);

  always_comb begin
    case (state)
      COARSE: begin
        stage_code = {2'b00, dco_coarse};
        stage_max = 6'd15;
        last_tick = LAST_COARSE;
      end
      MEDIUM: begin
        stage_code = {1'b0, dco_medium};
        stage_max = 6'd31;
        last_tick = LAST_MEDIUM;
      end
      default: begin
        stage_code = dco_fine;
        stage_max = 6'd63;
        last_tick = LAST_FINE;
      end
    endcase

    reversal = !first && up != previous_up;
    push = up ? stage_code == stage_max : stage_code == 6'd0;
    step_next = (reversal && step != 5'd1) ? step >> 1 : step;

    visit = step == 5'd1;
    min_next = visited_min;
    max_next = visited_max;
    if (visit && (!visited || stage_code < visited_min)) min_next = stage_code;
    if (visit && (!visited || stage_code > visited_max)) max_next = stage_code;
    visited_sum = (visit || visited) ? {1'b0, min_next} + {1'b0, max_next}
                                     : {stage_code, 1'b0};

    reversals_next = reversals_at_one + {2'b00, reversal && step == 5'd1};
    stage_pinned = push && pushes == 2'd1;
    if (state == FINE)
      stage_done = reversals_next == FINE_REVERSALS || updates + 5'd1 == FINE_TIMEOUT;
    else
      stage_done = reversal && step == 5'd1;
  end

  // tracking arithmetic
  typedef struct packed {
    logic signed [17:0] integral;
    logic signed [17:0] anchor;
    logic [7:0]         sigma_delta;
    logic [5:0]         fine;
    logic               roll_up;
    logic               roll_down;
    logic               in_band;
  } track_step_t;

  function automatic logic signed [17:0] clamp_integral(input logic signed [17:0] value);
    if (value < 0) return 18'sd0;
    if (value > INTEGRAL_MAX) return INTEGRAL_MAX;
    return value;
  endfunction

  function automatic track_step_t track_step(input logic step_up,
                                             input logic signed [17:0] integral_now,
                                             input logic signed [17:0] anchor_now,
                                             input logic [7:0] sigma_now,
                                             input logic signed [17:0] kp_now,
                                             input logic signed [17:0] ki_now,
                                             input logic signed [17:0] shift,
                                             input logic [4:0] medium_now);
    track_step_t result;
    logic signed [17:0] moved;
    logic signed [17:0] control;
    logic signed [17:0] fine_value;
    logic signed [17:0] distance;
    logic [8:0] sigma_sum;

    moved = clamp_integral(step_up ? integral_now + ki_now : integral_now - ki_now);

    // roll the fine code into the medium code before it reaches the loss-of-lock band
    result.roll_up = moved[13:8] >= ROLL_HIGH && medium_now != 5'd31;
    result.roll_down = moved[13:8] <= ROLL_LOW && medium_now != 5'd0;
    if (result.roll_up) begin
      result.integral = clamp_integral(moved - shift);
      result.anchor = anchor_now - shift;
    end else if (result.roll_down) begin
      result.integral = clamp_integral(moved + shift);
      result.anchor = anchor_now + shift;
    end else begin
      result.integral = moved;
      result.anchor = anchor_now;
    end

    // first-order sigma-delta on the fraction of the fine code
    control = step_up ? result.integral + kp_now : result.integral - kp_now;
    sigma_sum = {1'b0, sigma_now} + {1'b0, control[7:0]};
    result.sigma_delta = sigma_sum[7:0];
    fine_value = (control >>> 8) + {17'd0, sigma_sum[8]};
    if (fine_value < 0) result.fine = 6'd0;
    else if (fine_value > 18'sd63) result.fine = 6'd63;
    else result.fine = fine_value[5:0];

    distance = result.integral - result.anchor;
    result.in_band = distance <= LOCK_BAND && distance >= -LOCK_BAND;
    return result;
  endfunction

  logic               gear_active;
  logic signed [17:0] kp_active;
  logic signed [17:0] ki_active;
  logic signed [17:0] roll_shift;
  track_step_t        track_up;
  track_step_t        track_down;
  track_step_t        track_next;
  logic               in_band;
  logic [5:0]         transition_count;
  logic               transition_new;
  logic [7:0]         run_length_next;
  logic               lock_found;
  logic               lock_lost;

  assign gear_active = gear_count < gear_length;
  assign kp_active = $signed({2'b00, gear_active ? gear_kp : kp});
  assign ki_active = $signed({2'b00, gear_active ? gear_ki : ki});
  assign roll_shift = $signed({4'b0000, medium_ratio, 8'h00});

  // both outcomes are computed from the rising-edge state, so the decision sampled
  // on the falling edge only drives the final select within the half cycle
  assign track_up = track_step(1'b1, integral, anchor, sigma_delta, kp_active, ki_active,
                               roll_shift, dco_medium);
  assign track_down = track_step(1'b0, integral, anchor, sigma_delta, kp_active, ki_active,
                                 roll_shift, dco_medium);
  assign track_next = up ? track_up : track_down;
  assign in_band = hold || track_next.in_band;

  assign transition_new = have_previous && up != previous_track_up;

  always_comb begin
    transition_count = '0;
    for (int i = 0; i < 31; i++) transition_count = transition_count + {5'd0, transitions[i]};
    transition_count = transition_count + {5'd0, transition_new};

    if (have_previous && up == previous_track_up)
      run_length_next = run_length == LOL_RUN ? LOL_RUN : run_length + 8'd1;
    else
      run_length_next = 8'd1;

    lock_found = in_band && anchor_age >= 6'd31 && transition_count >= 6'd4;
    lock_lost = lock && (run_length_next == LOL_RUN || dco_fine <= LOL_LOW || dco_fine >= LOL_HIGH);
  end

  // sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= STOP;
      launch_track <= 1'b0;
      tick <= '0;
      step <= 5'd4;
      first <= 1'b1;
      previous_up <= 1'b0;
      pushes <= '0;
      reversals_at_one <= '0;
      updates <= '0;
      visited <= 1'b0;
      visited_min <= '0;
      visited_max <= '0;
      dco_coarse <= 4'd8;
      dco_medium <= 5'd16;
      dco_fine <= 6'd32;
      dco_run_request <= 1'b0;
      div_clear_request <= 1'b1;
      pfd_clear_request <= 1'b1;
      pfd_replica <= 1'b1;
      integral <= 18'sd8192;
      sigma_delta <= '0;
      gear_count <= '0;
      anchor <= '0;
      anchor_age <= '0;
      transitions <= '0;
      have_previous <= 1'b0;
      previous_track_up <= 1'b0;
      run_length <= '0;
      lock <= 1'b0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      reg_error <= 1'b0;
    end else begin
      if (write_refused) reg_error <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[5]) reg_error <= 1'b0;
      if (we && addr == ADDR_STATUS && wdata[1]) lol <= 1'b0;

      if (start_preset || start_search) begin
        // stop the ring now, load the first code on the next edge
        state <= STOP;
        launch_track <= start_preset;
        dco_run_request <= 1'b0;
        lock <= 1'b0;
        lol <= 1'b0;
        cal_fail <= 1'b0;
      end else if (hold && state != STOP) begin
        // hold freezes the sequencer and every code
      end else begin
        case (state)
          STOP: begin
            tick <= '0;
            div_clear_request <= 1'b1;
            pfd_clear_request <= 1'b1;
            first <= 1'b1;
            pushes <= '0;
            reversals_at_one <= '0;
            updates <= '0;
            visited <= 1'b0;
            lock <= 1'b0;
            if (launch_track) begin
              state <= TRACK;
              pfd_replica <= 1'b0;
              dco_coarse <= preset_code[14:11];
              dco_medium <= preset_code[10:6];
              dco_fine <= preset_code[5:0];
              integral <= $signed({4'b0000, preset_code[5:0], 8'h00});
            end else begin
              state <= COARSE;
              pfd_replica <= 1'b1;
              step <= 5'd4;
              dco_coarse <= 4'd8;
              dco_medium <= 5'd16;
              dco_fine <= 6'd32;
            end
          end

          COARSE, MEDIUM, FINE: begin
            if (tick == last_tick) begin
              tick <= '0;
              div_clear_request <= 1'b1;
              pfd_clear_request <= 1'b1;
              first <= 1'b0;
              previous_up <= up;
              updates <= updates + 5'd1;
              reversals_at_one <= reversals_next;
              pushes <= push ? pushes + 2'd1 : pushes;
              step <= step_next;
              if (state == FINE) begin
                visited <= visited || visit;
                visited_min <= min_next;
                visited_max <= max_next;
              end

              if (state == COARSE && (stage_done || stage_pinned)) begin
                state <= MEDIUM;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                step <= 5'd8;
              end else if (state == COARSE) begin
                dco_coarse <= code_moved[3:0];
              end else if (state == MEDIUM && stage_done) begin
                state <= FINE;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                visited <= 1'b0;
                step <= 5'd16;
              end else if ((state == MEDIUM && stage_pinned)
                        || (state == FINE && stage_pinned
                            && (up ? dco_medium == 5'd31 : dco_medium == 5'd0))) begin
                // pinned medium stage, or pinned fine stage with the medium code at its end
                if (up ? dco_coarse == 4'd15 : dco_coarse == 4'd0) begin
                  state <= PARK;
                  cal_fail <= 1'b1;
                  pfd_clear_request <= 1'b1;
                  div_clear_request <= 1'b0;
                  dco_run_request <= 1'b1;
                end else begin
                  state <= MEDIUM;
                  dco_coarse <= up ? dco_coarse + 4'd1 : dco_coarse - 4'd1;
                  dco_medium <= 5'd16;
                  dco_fine <= 6'd32;
                  first <= 1'b1;
                  pushes <= '0;
                  reversals_at_one <= '0;
                  updates <= '0;
                  step <= 5'd8;
                end
              end else if (state == MEDIUM) begin
                dco_medium <= code_moved[4:0];
              end else if (stage_pinned) begin
                dco_medium <= up ? dco_medium + 5'd1 : dco_medium - 5'd1;
                dco_fine <= 6'd32;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                visited <= 1'b0;
                step <= 5'd16;
              end else if (stage_done) begin
                // fine stage ends on the mean of its extreme codes at step 1
                state <= TRACK;
                pfd_replica <= 1'b0;
                dco_fine <= visited_sum[6:1];
                integral <= $signed({4'b0000, visited_sum, 7'h00});
              end else begin
                dco_fine <= code_moved;
              end
            end else begin
              tick <= tick + 4'd1;
              if (tick == 4'd0) begin
                dco_run_request <= 1'b1;
                div_clear_request <= 1'b0;
              end
              if (tick == 4'd1) pfd_clear_request <= 1'b0;
              // stop the ring after the last comparison edge
              if (tick == last_tick - 4'd1) dco_run_request <= 1'b0;
            end
          end

          TRACK: begin
            if (tick != TRACK_VALID) begin
              tick <= tick + 4'd1;
              sigma_delta <= '0;
              gear_count <= '0;
              anchor <= integral;
              anchor_age <= '0;
              transitions <= '0;
              have_previous <= 1'b0;
              run_length <= '0;
              if (tick == 4'd0) begin
                dco_run_request <= 1'b1;
                div_clear_request <= 1'b0;
              end
              if (tick == 4'd1) pfd_clear_request <= 1'b0;
            end else begin
              integral <= track_next.integral;
              sigma_delta <= track_next.sigma_delta;
              dco_fine <= track_next.fine;
              if (track_next.roll_up) dco_medium <= dco_medium + 5'd1;
              if (track_next.roll_down) dco_medium <= dco_medium - 5'd1;
              if (gear_active) gear_count <= gear_count + 10'd1;

              if (in_band) begin
                anchor <= track_next.anchor;
                if (anchor_age != 6'd32) anchor_age <= anchor_age + 6'd1;
              end else begin
                anchor <= track_next.integral;
                anchor_age <= '0;
              end
              transitions <= {transitions[29:0], transition_new};
              have_previous <= 1'b1;
              previous_track_up <= up;
              run_length <= run_length_next;

              if (lock_found) lock <= 1'b1;
              if (lock_lost) begin
                lock <= 1'b0;
                lol <= 1'b1;
                state <= STOP;
                launch_track <= 1'b0;
                dco_run_request <= 1'b0;
              end
            end
          end

          default: ;
        endcase
      end

      // loss of lock under hold: flag it, keep every code
      if (hold && !start_preset && !start_search && state == TRACK && tick == TRACK_VALID) begin
        transitions <= {transitions[29:0], transition_new};
        have_previous <= 1'b1;
        previous_track_up <= up;
        run_length <= run_length_next;
        if (lock_lost) begin
          lock <= 1'b0;
          lol <= 1'b1;
        end
      end
    end
  end

  // The ring's run and the clears change on the falling edge, half a cycle after
  // their requests. The release flop samples dco_run on the rising edge of ref, so
  // it then sees about 2 ns of setup and hold, and the divider leaves its clear 2 ns
  // before the ring starts. pfd_clear falls one cycle later, after the release edge.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dco_run <= 1'b0;
      div_clear <= 1'b1;
      pfd_clear <= 1'b1;
    end else begin
      dco_run <= dco_run_request;
      div_clear <= div_clear_request;
      pfd_clear <= pfd_clear_request;
    end
  end

  // read port, one cycle behind addr
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) rdata <= '0;
    else begin
      case (addr)
        ADDR_CONTROL: rdata <= {2'b00, preset_enable, hold, duty_setting, 3'b000, ratio};
        ADDR_STATUS: rdata <= {5'd0, state, 1'b0, gear_active && state == TRACK,
                               reg_error, duty_fail, duty_done, cal_fail, lol, lock};
        ADDR_DCO_CODE: rdata <= {1'b0, dco_coarse, dco_medium, dco_fine};
        ADDR_DUTY_CODE: rdata <= {7'd0, duty_coarse_code, duty_fine_code};
        ADDR_KP: rdata <= kp;
        ADDR_KI: rdata <= ki;
        ADDR_GEAR_KP: rdata <= gear_kp;
        ADDR_GEAR_KI: rdata <= gear_ki;
        ADDR_GEAR_LENGTH: rdata <= {6'd0, gear_length};
        ADDR_MEDIUM_RATIO: rdata <= {10'd0, medium_ratio};
        ADDR_PRESET: rdata <= {1'b0, preset_code};
        default: rdata <= '0;
      endcase
    end
  end

  // duty code straight from its register, no calibration yet
  assign div_ratio = ratio;
  assign duty_coarse = duty_coarse_code;
  assign duty_fine = duty_fine_code;
  assign duty_cal = 1'b0;
  assign count_en = 1'b0;
  assign duty_done = 1'b0;
  assign duty_fail = 1'b0;

  // the counter is read by the duty calibration, which is not built yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic [13:0] count_unused;
  assign count_unused = count;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
