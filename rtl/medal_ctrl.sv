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
    output logic        duty_copy,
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
  localparam logic [3:0] ADDR_SEARCH       = 4'hB;

  // register defaults (gains in fine steps, 8 fraction bits)
  localparam logic [4:0]  RATIO_DEFAULT        = 5'd16;
  localparam logic [3:0]  DUTY_DEFAULT         = 4'd5;
  localparam logic [15:0] KP_DEFAULT           = 16'h0030;
  localparam logic [15:0] KI_DEFAULT           = 16'h0006;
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
  localparam logic [4:0] COARSE_UPDATES = 5'd7;
  localparam logic [4:0] MEDIUM_UPDATES = 5'd9;
  localparam logic [4:0] FINE_UPDATES   = 5'd20;
  localparam logic [2:0] FINE_REVERSALS = 3'd6;

  // duty calibration: ring codes, count window and fixed point (periods in units of 2^-18 Tref)
  localparam logic [3:0] DUTY_COARSE_TOP = 4'd15;
  localparam logic [4:0] DUTY_FINE_TOP = 5'd31;
  localparam logic [3:0] DUTY_SETTLE_LAST = 4'd3;
  localparam logic [7:0] DUTY_WINDOW_LAST = 8'd203;
  localparam logic [3:0] DUTY_READ_LAST = 4'd1;
  localparam logic [13:0] COUNT_FULL = 14'h3FFF;
  localparam int DUTY_K = 18;
  localparam int PERIOD_BITS = DUTY_K + 9;
  localparam int DIVIDE_BITS = PERIOD_BITS + 6;
  localparam int SPAN_BITS = 22;
  localparam logic [7:0] DIVIDE_LAST = 8'(DIVIDE_BITS - 1);

  // tracking limits
  localparam logic [3:0] TRACK_VALID = 4'd3;
  localparam logic signed [17:0] INTEGRAL_MAX = 18'sd16383;
  localparam logic signed [17:0] LOCK_BAND = 18'sd512;
  localparam logic [5:0] ROLL_HIGH = 6'd52;
  localparam logic [5:0] ROLL_LOW = 6'd11;
  localparam logic [7:0] ROLL_LAST = 8'd255;
  localparam logic [5:0] LOL_HIGH = 6'd61;
  localparam logic [5:0] LOL_LOW = 6'd2;
  localparam logic [7:0] LOL_RUN = 8'd128;
  localparam logic [7:0] LOL_SHARE_HIGH = 8'd112;
  localparam logic [7:0] LOL_SHARE_LOW = 8'd16;
  localparam logic [127:0] WINDOW_START = {64{2'b01}};
  localparam logic [9:0] LOCK_WAIT_LAST = 10'd767;
  localparam logic signed [17:0] SLEW_KP = 18'sd2048;
  localparam logic signed [17:0] ENTRY_SLEW_KP = 18'sd1024;
  localparam logic [5:0] HOLD_SLEW_REVERSALS = 6'd4;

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
  logic restart_requested;
  logic restart_refused;
  logic control_accepted;
  logic start_preset;
  logic start_search;
  logic write_refused;

  // a restart under hold, stored or in the same word, would stop the ring until hold
  // clears, so it is refused
  assign write_control = we && addr == ADDR_CONTROL;
  assign control_valid = wdata[4:0] >= 5'd14 && wdata[4:0] <= 5'd18
                      && wdata[11:8] >= 4'd3 && wdata[11:8] <= 4'd7;
  assign restart_requested = wdata[15] || wdata[4:0] != ratio;
  assign restart_refused = (hold || wdata[12]) && restart_requested;
  assign control_accepted = write_control && control_valid && !restart_refused;
  assign start_preset = control_accepted && wdata[15] && wdata[13];
  assign start_search = control_accepted && !start_preset && restart_requested;
  assign write_refused = we && ((addr == ADDR_CONTROL && (!control_valid || restart_refused))
                             || addr == ADDR_DCO_CODE || addr == ADDR_DUTY_CODE
                             || addr > ADDR_PRESET);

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
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: begin
          if (control_accepted) begin
            ratio <= wdata[4:0];
            duty_setting <= wdata[11:8];
            hold <= wdata[12];
            preset_enable <= wdata[13];
          end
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
  logic       coarse_stepped;
  logic       coarse_step_up;
  logic       medium_stepped;
  logic       medium_step_up;
  logic [3:0] coarse_resteps;
  logic [5:0] medium_resteps;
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
  logic [127:0] decisions;
  logic [7:0]  decisions_up;
  logic [9:0]  lock_wait;
  logic        held;
  logic        slewing;
  logic        entry_slew;
  logic        rolling;
  logic        roll_up;
  logic [4:0]  roll_medium;
  logic [7:0]  roll_count;
  logic [7:0]  roll_accumulator;

  // search decision
  logic       up;
  logic [5:0] stage_code;
  logic [5:0] stage_max;
  logic [3:0] last_tick;
  logic [4:0] stage_updates;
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
  logic       coarse_at_end;
  logic       medium_at_end;
  logic       coarse_restep;
  logic       medium_restep;
  logic       search_fail;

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
        stage_updates = COARSE_UPDATES;
      end
      MEDIUM: begin
        stage_code = {1'b0, dco_medium};
        stage_max = 6'd31;
        last_tick = LAST_MEDIUM;
        stage_updates = MEDIUM_UPDATES;
      end
      default: begin
        stage_code = dco_fine;
        stage_max = 6'd63;
        last_tick = LAST_FINE;
        stage_updates = FINE_UPDATES;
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

    // every stage also ends on its update count, so noisy decisions cannot stretch the search
    reversals_next = reversals_at_one + {2'b00, reversal && step == 5'd1};
    stage_pinned = push && pushes == 2'd1;
    if (state == FINE)
      stage_done = reversals_next == FINE_REVERSALS || updates + 5'd1 == stage_updates;
    else
      stage_done = (reversal && step == 5'd1) || updates + 5'd1 == stage_updates;

    // re-steps of the stage above, and the ends that stop them
    coarse_at_end = up ? dco_coarse == 4'd15 : dco_coarse == 4'd0;
    medium_at_end = up ? dco_medium == 5'd31 : dco_medium == 5'd0;
    coarse_restep = stage_pinned && !coarse_at_end
                 && (state == MEDIUM || (state == FINE && medium_at_end));
    medium_restep = stage_pinned && state == FINE && !medium_at_end;
    search_fail = (stage_pinned && state == FINE && medium_at_end && coarse_at_end)
               || (coarse_restep && coarse_stepped && coarse_step_up != up)
               || (medium_restep && medium_stepped && medium_step_up != up);
  end

  // tracking arithmetic
  localparam int TRACK_WIDTH = 18 + 18 + 8 + 6 + 3;

  function automatic logic signed [17:0] clamp_integral(input logic signed [17:0] value);
    if (value < 0) clamp_integral = 18'sd0;
    else if (value > INTEGRAL_MAX) clamp_integral = INTEGRAL_MAX;
    else clamp_integral = value;
  endfunction

  // one tracking update for a given decision: integral, anchor, sigma-delta, fine code,
  // roll start up and down, lock band
  function automatic logic [TRACK_WIDTH-1:0] track_step(
      input logic step_up, input logic signed [17:0] integral_now,
      input logic signed [17:0] anchor_now, input logic [7:0] sigma_now,
      input logic signed [17:0] kp_now, input logic signed [17:0] ki_now,
      input logic signed [17:0] shift, input logic [4:0] medium_now,
      input logic rolling_now, input logic roll_up_now, input logic roll_end,
      input logic roll_carry);
    logic signed [17:0] moved;
    logic signed [17:0] integral_next;
    logic signed [17:0] anchor_next;
    logic signed [17:0] control_word;
    logic signed [17:0] fine_value;
    logic signed [17:0] distance;
    logic [8:0] sigma_sum;
    logic [5:0] fine_next;
    logic start_up;
    logic start_down;
    logic in_band;

    moved = clamp_integral(step_up ? integral_now + ki_now : integral_now - ki_now);

    start_up = !rolling_now && moved[13:8] >= ROLL_HIGH && medium_now != 5'd31;
    start_down = !rolling_now && moved[13:8] <= ROLL_LOW && medium_now != 5'd0;
    integral_next = moved;
    anchor_next = anchor_now;
    if (roll_end && roll_up_now) begin
      integral_next = clamp_integral(moved - shift);
      anchor_next = anchor_now - shift;
    end else if (roll_end) begin
      integral_next = clamp_integral(moved + shift);
      anchor_next = anchor_now + shift;
    end

    // first-order sigma-delta on the fraction of the fine code
    control_word = step_up ? integral_next + kp_now : integral_next - kp_now;
    sigma_sum = {1'b0, sigma_now} + {1'b0, control_word[7:0]};
    // the carry is cast to signed, because an unsigned operand would turn the shift logical
    fine_value = (control_word >>> 8) + $signed({17'd0, sigma_sum[8]});
    if (rolling_now && !roll_end && roll_carry)
      fine_value = roll_up_now ? fine_value - (shift >>> 8) : fine_value + (shift >>> 8);
    if (fine_value < 0) fine_next = 6'd0;
    else if (fine_value > 18'sd63) fine_next = 6'd63;
    else fine_next = fine_value[5:0];

    distance = integral_next - anchor_next;
    in_band = distance <= LOCK_BAND && distance >= -LOCK_BAND;
    track_step = {integral_next, anchor_next, sigma_sum[7:0], fine_next, start_up, start_down,
                  in_band};
  endfunction

  logic               gear_active;
  logic signed [17:0] kp_active;
  logic signed [17:0] ki_active;
  logic signed [17:0] roll_shift;
  logic [8:0]         roll_sum;
  logic               roll_carry;
  logic               roll_end;
  logic [4:0]         roll_neighbour;
  logic [TRACK_WIDTH-1:0] track_up;
  logic [TRACK_WIDTH-1:0] track_down;
  logic signed [17:0] integral_next;
  logic signed [17:0] anchor_next;
  logic [7:0]         sigma_next;
  logic [5:0]         fine_next;
  logic               roll_start_up;
  logic               roll_start_down;
  logic               in_band;
  logic [5:0]         transition_count;
  logic               transition_new;
  logic [7:0]         run_length_next;
  logic [7:0]         decisions_up_next;
  logic               lock_found;
  logic               lock_lost;
  logic               lock_timeout;
  logic               slew_end;
  logic               hold_slew_end;

  // on entry to tracking and after a hold the phase can be hundreds of ps off while the
  // integral is close, so the loop slews on a proportional step and starts the gear at the
  // end of the slew; on entry the integral stays still and the slew ends at the first
  // reversal, because an integral pull-in of that phase would wind the integral several
  // steps past the lock code
  // the entry slew of 4 fine steps outruns the bias that the search leaves, and overshoots
  // half as far as the 8 steps that a long hold needs
  assign gear_active = gear_count < gear_length;
  assign kp_active = slewing ? (entry_slew ? ENTRY_SLEW_KP : SLEW_KP)
                             : $signed({2'b00, gear_active ? gear_kp : kp});
  assign ki_active = slewing && entry_slew ? 18'sd0
                   : $signed({2'b00, slewing || gear_active || rolling ? gear_ki : ki});
  assign roll_shift = $signed({4'b0000, medium_ratio, 8'h00});

  // a roll dithers the medium code toward its neighbour with a duty that ramps over 256
  // cycles, the fine code stepping back by medium_ratio in every dithered cycle, so the
  // integral takes up the medium step's departure from the ratio as it appears and the
  // mean frequency does not jump; the integral runs on gear_ki during the ramp to keep
  // up, and the roll starts 9 codes short of the loss-of-lock band to leave it room
  assign roll_sum = {1'b0, roll_accumulator} + {1'b0, roll_count};
  assign roll_carry = roll_sum[8];
  assign roll_end = rolling && roll_count == ROLL_LAST;
  assign roll_neighbour = roll_up ? roll_medium + 5'd1 : roll_medium - 5'd1;

  // both outcomes are computed from the rising-edge state, so the decision sampled
  // on the falling edge only drives the final select within the half cycle
  assign track_up = track_step(1'b1, integral, anchor, sigma_delta, kp_active, ki_active,
                               roll_shift, dco_medium, rolling, roll_up, roll_end, roll_carry);
  assign track_down = track_step(1'b0, integral, anchor, sigma_delta, kp_active, ki_active,
                                 roll_shift, dco_medium, rolling, roll_up, roll_end, roll_carry);
  assign {integral_next, anchor_next, sigma_next, fine_next, roll_start_up, roll_start_down,
          in_band} = up ? track_up : track_down;

  assign transition_new = have_previous && up != previous_track_up;

  always_comb begin
    transition_count = '0;
    for (int i = 0; i < 31; i++) transition_count = transition_count + {5'd0, transitions[i]};
    transition_count = transition_count + {5'd0, transition_new};

    if (have_previous && up == previous_track_up)
      run_length_next = run_length == LOL_RUN ? LOL_RUN : run_length + 8'd1;
    else
      run_length_next = 8'd1;

    // a cycle slip leaves short runs the other way, so the share of the last 128 decisions
    // catches it long before a run of 128
    decisions_up_next = decisions_up + {7'd0, up} - {7'd0, decisions[127]};

    lock_found = in_band && anchor_age >= 6'd31 && transition_count >= 6'd4;
    lock_lost = lock && (run_length_next == LOL_RUN || decisions_up_next >= LOL_SHARE_HIGH
                         || decisions_up_next <= LOL_SHARE_LOW
                         || dco_fine <= LOL_LOW || dco_fine >= LOL_HIGH);
    lock_timeout = !lock && !lock_found && lock_wait == LOCK_WAIT_LAST;

    // the slew after a hold also drifts the integral on gear_ki, so it runs on until the phase
    // dithers (4 reversals in 31 cycles) and has pulled the integral back from its overshoot
    hold_slew_end = slewing && !entry_slew && transition_new
                 && transition_count >= HOLD_SLEW_REVERSALS;
    slew_end = slewing && transition_new && (entry_slew || hold_slew_end);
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
      coarse_stepped <= 1'b0;
      coarse_step_up <= 1'b0;
      medium_stepped <= 1'b0;
      medium_step_up <= 1'b0;
      coarse_resteps <= '0;
      medium_resteps <= '0;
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
      decisions <= WINDOW_START;
      decisions_up <= 8'd64;
      lock_wait <= '0;
      held <= 1'b0;
      slewing <= 1'b0;
      entry_slew <= 1'b0;
      rolling <= 1'b0;
      roll_up <= 1'b0;
      roll_medium <= '0;
      roll_count <= '0;
      roll_accumulator <= '0;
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
        rolling <= 1'b0;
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
            rolling <= 1'b0;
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
              coarse_stepped <= 1'b0;
              medium_stepped <= 1'b0;
              coarse_resteps <= '0;
              medium_resteps <= '0;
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
              end else if (state == MEDIUM && (stage_done || (stage_pinned && coarse_at_end))) begin
                // a medium stage pinned with the coarse code at its end hands over as well
                state <= FINE;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                visited <= 1'b0;
                step <= 5'd16;
              end else if (search_fail) begin
                // a band gap, or every stage pinned at its end
                state <= PARK;
                cal_fail <= 1'b1;
                pfd_clear_request <= 1'b1;
                div_clear_request <= 1'b0;
                dco_run_request <= 1'b1;
              end else if (coarse_restep) begin
                state <= MEDIUM;
                dco_coarse <= up ? dco_coarse + 4'd1 : dco_coarse - 4'd1;
                dco_medium <= 5'd16;
                dco_fine <= 6'd32;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                step <= 5'd8;
                coarse_stepped <= 1'b1;
                coarse_step_up <= up;
                medium_stepped <= 1'b0;
                if (coarse_resteps != 4'd15) coarse_resteps <= coarse_resteps + 4'd1;
              end else if (state == MEDIUM) begin
                dco_medium <= code_moved[4:0];
              end else if (medium_restep) begin
                dco_medium <= up ? dco_medium + 5'd1 : dco_medium - 5'd1;
                dco_fine <= 6'd32;
                first <= 1'b1;
                pushes <= '0;
                reversals_at_one <= '0;
                updates <= '0;
                visited <= 1'b0;
                step <= 5'd16;
                medium_stepped <= 1'b1;
                medium_step_up <= up;
                if (medium_resteps != 6'd63) medium_resteps <= medium_resteps + 6'd1;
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
              decisions <= WINDOW_START;
              decisions_up <= 8'd64;
              lock_wait <= '0;
              held <= 1'b0;
              // the ring restarts here with the replica off, so the whole release offset
              // (110 to 185 ps in the corner parameter sets) is a phase error, which the
              // slew takes out before the gear starts
              slewing <= 1'b1;
              entry_slew <= 1'b1;
              rolling <= 1'b0;
              if (tick == 4'd0) begin
                dco_run_request <= 1'b1;
                div_clear_request <= 1'b0;
              end
              if (tick == 4'd1) pfd_clear_request <= 1'b0;
            end else if (hold) begin
              // hold freezes every code and counter of the running loop
              held <= 1'b1;
            end else begin
              integral <= integral_next;
              sigma_delta <= sigma_next;
              dco_fine <= fine_next;
              if (gear_active && !slewing) gear_count <= gear_count + 10'd1;
              if (slew_end) slewing <= 1'b0;

              // roll into the medium code
              if (rolling) begin
                roll_count <= roll_count + 8'd1;
                roll_accumulator <= roll_sum[7:0];
                if (roll_end) rolling <= 1'b0;
                dco_medium <= roll_end || roll_carry ? roll_neighbour : roll_medium;
              end else if (roll_start_up || roll_start_down) begin
                rolling <= 1'b1;
                roll_up <= roll_start_up;
                roll_medium <= dco_medium;
                roll_count <= 8'd1;
                roll_accumulator <= '0;
              end

              // lock detector
              if (in_band) begin
                anchor <= anchor_next;
                if (anchor_age != 6'd32) anchor_age <= anchor_age + 6'd1;
              end else begin
                anchor <= integral_next;
                anchor_age <= '0;
              end
              transitions <= {transitions[29:0], transition_new};
              have_previous <= 1'b1;
              previous_track_up <= up;
              run_length <= run_length_next;
              decisions <= {decisions[126:0], up};
              decisions_up <= decisions_up_next;
              // the time-out after a hold counts from the end of its slew
              lock_wait <= lock || hold_slew_end ? 10'd0 : lock_wait + 10'd1;

              if (held) begin
                // released from hold: slew, then the gear, and the lock detector starts again
                held <= 1'b0;
                slewing <= 1'b1;
                entry_slew <= 1'b0;
                lock <= 1'b0;
                gear_count <= '0;
                anchor <= integral_next;
                anchor_age <= '0;
                transitions <= '0;
                have_previous <= 1'b0;
                run_length <= '0;
                decisions <= WINDOW_START;
                decisions_up <= 8'd64;
                lock_wait <= '0;
              end else if (lock_lost || lock_timeout) begin
                lock <= 1'b0;
                lol <= 1'b1;
                state <= STOP;
                launch_track <= 1'b0;
                dco_run_request <= 1'b0;
                rolling <= 1'b0;
              end else if (lock_found) begin
                lock <= 1'b1;
                // the share counts only decisions made in lock, because a slew leaves long
                // runs in the window
                if (!lock) begin
                  decisions <= WINDOW_START;
                  decisions_up <= 8'd64;
                end
              end
            end
          end

          default: ;
        endcase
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
        ADDR_STATUS: rdata <= {5'd0, state, rolling, gear_active && state == TRACK,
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
        ADDR_SEARCH: rdata <= {4'd0, coarse_resteps, 2'd0, medium_resteps};
        default: rdata <= '0;
      endcase
    end
  end

  // duty calibration
  typedef enum logic [2:0] {
    DUTY_START  = 3'd0,
    DUTY_SETTLE = 3'd1,
    DUTY_COUNT  = 3'd2,
    DUTY_READ   = 3'd3,
    DUTY_DIVIDE = 3'd4,
    DUTY_STORE  = 3'd5,
    DUTY_IDLE   = 3'd6,
    DUTY_FLAG   = 3'd7
  } duty_state_t;

  // steps 0 to 9 measure the copy ring, then the line at coarse 0, 1, 2, 3, 4, 8 and 15 at fine 0
  // and at (0, 31) and (15, 31); steps 10 to 12 divide for the pulse, choose the coarse code and
  // divide for the fine code
  localparam logic [3:0] STEP_COPY = 4'd0;
  localparam logic [3:0] STEP_TOP = 4'd9;
  localparam logic [3:0] STEP_PULSE = 4'd10;
  localparam logic [3:0] STEP_COARSE = 4'd11;
  localparam logic [3:0] STEP_FINE_CODE = 4'd12;
  localparam int STEP_BITS = PERIOD_BITS + 2;
  localparam logic [DIVIDE_BITS-1:0] PERIOD_DIVIDEND = DIVIDE_BITS'(2 * (int'(DUTY_WINDOW_LAST) + 1)) << DUTY_K;

  duty_state_t duty_state;
  logic [3:0]  duty_step;
  logic [7:0]  duty_tick;
  logic [13:0] count_before;
  logic        measure_bad;
  logic        measured;
  logic        remap_pending;
  logic [PERIOD_BITS-1:0] period_copy;
  logic [PERIOD_BITS-1:0] period_low;
  logic [PERIOD_BITS-1:0] period_one;
  logic [PERIOD_BITS-1:0] period_two;
  logic [PERIOD_BITS-1:0] period_three;
  logic [PERIOD_BITS-1:0] period_four;
  logic [PERIOD_BITS-1:0] period_eight;
  logic [PERIOD_BITS-1:0] period_high;
  logic [PERIOD_BITS-1:0] period_fine;
  logic [PERIOD_BITS-1:0] period_top;
  logic [15:0] pulse;
  logic [1:0]  coarse_high;
  logic [3:0]  coarse_result;
  logic        flag_fail;
  logic [DIVIDE_BITS-1:0] div_remainder;
  logic [DIVIDE_BITS-1:0] div_quotient;
  logic [DIVIDE_BITS-1:0] div_divisor;
  logic        div_busy;
  logic [7:0]  div_tick;
  logic        period_waiting;

  logic        remap_request;
  logic [13:0] count_measured;
  logic        count_bad;
  logic [DIVIDE_BITS:0]   div_shifted;
  logic        div_fits;
  logic [DIVIDE_BITS-1:0] div_remainder_next;
  logic [15:0] pulse_now;
  logic signed [STEP_BITS-1:0] target;
  logic signed [STEP_BITS-1:0] short_one;
  logic signed [STEP_BITS-1:0] short_two;
  logic signed [STEP_BITS-1:0] short_three;
  logic signed [STEP_BITS-1:0] long_one;
  logic signed [STEP_BITS-1:0] long_two;
  logic signed [STEP_BITS-1:0] long_three;
  logic [7:0][STEP_BITS-1:0] steps;
  logic        line_ok;
  logic [DIVIDE_BITS-1:0] pulse_dividend;
  logic [DIVIDE_BITS-1:0] pulse_divisor;
  logic [DIVIDE_BITS-1:0] wanted;
  logic [3:0][DIVIDE_BITS-1:0] upper;
  logic [3:0][DIVIDE_BITS-1:0] lower;
  logic [1:0]  high_choice;
  logic [DIVIDE_BITS-1:0] upper_rest;
  logic [1:0]  low_choice;
  logic [DIVIDE_BITS-1:0] fine_rest;
  logic [3:0]  coarse_choice;
  logic [DIVIDE_BITS-1:0] fine_scale;
  logic [DIVIDE_BITS-1:0] fine_rest_kept;
  logic [DIVIDE_BITS-1:0] fine_dividend;
  logic [DIVIDE_BITS-1:0] fine_divisor;
  logic        fine_over;

  // a new setting or ratio remaps from the stored periods; one that lands while the
  // arithmetic runs is kept pending, because the pulse division has already read the registers
  assign remap_request = control_accepted && (wdata[11:8] != duty_setting || wdata[4:0] != ratio);

  // the counter is never cleared, so a window is the difference of two reads; a window of W
  // reference cycles counts 1 + floor((W - s) / T) for a start delay s, on average W / T + 1/2
  // less s / T, so the period is taken as 2 W / (2 count - 1) and not W / count, which reads
  // every ring short by about T^2 / 2W
  assign count_measured = count - count_before;
  assign count_bad = count_measured == 14'd0 || count_measured == COUNT_FULL;

  // restoring divider, one quotient bit a cycle
  assign div_shifted = {div_remainder, div_quotient[DIVIDE_BITS-1]};
  assign div_fits = div_shifted >= {1'b0, div_divisor};
  assign div_remainder_next = div_fits ? DIVIDE_BITS'(div_shifted - {1'b0, div_divisor})
                                       : div_shifted[DIVIDE_BITS-1:0];

  // the pulse is T_A - T_B, so the line must add the pulse less its own intercept
  assign pulse_now = duty_step == STEP_PULSE ? div_quotient[15:0] : pulse;
  assign target = $signed(STEP_BITS'(pulse_now)) + $signed(STEP_BITS'(period_copy))
                - $signed(STEP_BITS'(period_low));

  // delays of the short chain at l = 1 to 3, and of the long chain at h = 1 to 3
  assign short_one = $signed(STEP_BITS'(period_one)) - $signed(STEP_BITS'(period_low));
  assign short_two = $signed(STEP_BITS'(period_two)) - $signed(STEP_BITS'(period_low));
  assign short_three = $signed(STEP_BITS'(period_three)) - $signed(STEP_BITS'(period_low));
  assign long_one = $signed(STEP_BITS'(period_four)) - $signed(STEP_BITS'(period_low));
  assign long_two = $signed(STEP_BITS'(period_eight)) - $signed(STEP_BITS'(period_low));
  assign long_three = $signed(STEP_BITS'(period_high)) - $signed(STEP_BITS'(period_three));

  // every step of either chain and both fine spans lie within 1 to 2^22 - 1 units, or the line
  // fails: the bound keeps the fine division within the divider's width
  assign steps[0] = short_one;
  assign steps[1] = short_two - short_one;
  assign steps[2] = short_three - short_two;
  assign steps[3] = long_one;
  assign steps[4] = long_two - long_one;
  assign steps[5] = long_three - long_two;
  assign steps[6] = $signed(STEP_BITS'(period_fine)) - $signed(STEP_BITS'(period_low));
  assign steps[7] = $signed(STEP_BITS'(period_top)) - $signed(STEP_BITS'(period_high));

  function automatic logic step_ok(input logic [STEP_BITS-1:0] value);
    step_ok = value[STEP_BITS-1:SPAN_BITS] == '0 && value != '0;
  endfunction

  assign line_ok = step_ok(steps[0]) && step_ok(steps[1]) && step_ok(steps[2]) && step_ok(steps[3])
                && step_ok(steps[4]) && step_ok(steps[5]) && step_ok(steps[6]) && step_ok(steps[7]);

  // pulse = round(2^K d / (10 N))
  assign pulse_dividend = (DIVIDE_BITS'(duty_setting) << (DUTY_K + 1)) + DIVIDE_BITS'(ratio) * 10;
  assign pulse_divisor = DIVIDE_BITS'(ratio) * 20;

  // the coarse code 4 h + l is the largest whose delay does not pass the target
  assign wanted = DIVIDE_BITS'(target[STEP_BITS-2:0]);
  assign upper[0] = '0;
  assign upper[1] = DIVIDE_BITS'(long_one[STEP_BITS-2:0]);
  assign upper[2] = DIVIDE_BITS'(long_two[STEP_BITS-2:0]);
  assign upper[3] = DIVIDE_BITS'(long_three[STEP_BITS-2:0]);
  assign lower[0] = '0;
  assign lower[1] = DIVIDE_BITS'(short_one[STEP_BITS-2:0]);
  assign lower[2] = DIVIDE_BITS'(short_two[STEP_BITS-2:0]);
  assign lower[3] = DIVIDE_BITS'(short_three[STEP_BITS-2:0]);

  assign high_choice = 2'(upper[1] <= wanted) + 2'(upper[2] <= wanted) + 2'(upper[3] <= wanted);

  assign upper_rest = wanted - upper[coarse_high];

  assign low_choice = 2'(lower[1] <= upper_rest) + 2'(lower[2] <= upper_rest) + 2'(lower[3] <= upper_rest);

  assign fine_rest = (upper_rest - lower[low_choice]) << 1;
  assign coarse_choice = {coarse_high, low_choice};

  // fine = round(465 R / (2 S)) with R twice the rest, so that the rounding term S is whole, and S
  // fifteen times the fine span at the coarse code, interpolated between the spans at coarse 0
  // and 15; R is capped at S / 4, which already gives a code past 31, so that the dividend fits
  // when the target lies far past the line
  assign fine_scale = DIVIDE_BITS'(DUTY_COARSE_TOP - coarse_choice) * DIVIDE_BITS'(steps[6][SPAN_BITS-1:0])
                    + DIVIDE_BITS'(coarse_choice) * DIVIDE_BITS'(steps[7][SPAN_BITS-1:0]);
  assign fine_rest_kept = fine_rest > fine_scale >> 2 ? fine_scale >> 2 : fine_rest;
  assign fine_dividend = fine_rest_kept * DIVIDE_BITS'(int'(DUTY_FINE_TOP) * int'(DUTY_COARSE_TOP)) + fine_scale;
  assign fine_divisor = fine_scale << 1;
  assign fine_over = div_quotient > DIVIDE_BITS'(DUTY_FINE_TOP);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      duty_state <= DUTY_START;
      duty_step <= '0;
      duty_tick <= '0;
      duty_cal <= 1'b0;
      count_en <= 1'b0;
      count_before <= '0;
      measure_bad <= 1'b0;
      measured <= 1'b0;
      remap_pending <= 1'b0;
      period_copy <= '0;
      period_low <= '0;
      period_one <= '0;
      period_two <= '0;
      period_three <= '0;
      period_four <= '0;
      period_eight <= '0;
      period_high <= '0;
      period_fine <= '0;
      period_top <= '0;
      pulse <= '0;
      coarse_high <= '0;
      coarse_result <= '0;
      flag_fail <= 1'b0;
      div_remainder <= '0;
      div_quotient <= '0;
      div_divisor <= '0;
      div_busy <= 1'b0;
      div_tick <= '0;
      period_waiting <= 1'b0;
      duty_coarse_code <= DUTY_COARSE_DEFAULT;
      duty_fine_code <= DUTY_FINE_DEFAULT;
      duty_done <= 1'b0;
      duty_fail <= 1'b0;
    end else begin
      if (remap_request) remap_pending <= 1'b1;

      if (div_busy) begin
        div_tick <= div_tick + 8'd1;
        div_remainder <= div_remainder_next;
        div_quotient <= {div_quotient[DIVIDE_BITS-2:0], div_fits};
        if (div_tick == DIVIDE_LAST) begin
          div_tick <= '0;
          div_busy <= 1'b0;
        end
      end

      // a window's period is divided while the next window settles and counts
      if (period_waiting && !div_busy) begin
        period_waiting <= 1'b0;
        case (duty_step)
          4'd1: period_copy <= div_quotient[PERIOD_BITS-1:0];
          4'd2: period_low <= div_quotient[PERIOD_BITS-1:0];
          4'd3: period_one <= div_quotient[PERIOD_BITS-1:0];
          4'd4: period_two <= div_quotient[PERIOD_BITS-1:0];
          4'd5: period_three <= div_quotient[PERIOD_BITS-1:0];
          4'd6: period_four <= div_quotient[PERIOD_BITS-1:0];
          4'd7: period_eight <= div_quotient[PERIOD_BITS-1:0];
          4'd8: period_high <= div_quotient[PERIOD_BITS-1:0];
          default: period_fine <= div_quotient[PERIOD_BITS-1:0];
        endcase
      end

      case (duty_state)
        DUTY_START: begin
          duty_state <= DUTY_SETTLE;
          duty_step <= STEP_COPY;
          duty_tick <= '0;
          duty_cal <= 1'b1;
          measure_bad <= 1'b0;
        end

        // the ring stands still with its mode and code set
        DUTY_SETTLE: begin
          duty_tick <= duty_tick + 8'd1;
          if (duty_tick == 8'(DUTY_SETTLE_LAST)) begin
            duty_tick <= '0;
            count_before <= count;
            count_en <= 1'b1;
            duty_state <= DUTY_COUNT;
          end
        end

        DUTY_COUNT: begin
          duty_tick <= duty_tick + 8'd1;
          if (duty_tick == DUTY_WINDOW_LAST) begin
            duty_tick <= '0;
            count_en <= 1'b0;
            duty_state <= DUTY_READ;
          end
        end

        // the ripple counter settles after the ring stops
        DUTY_READ: begin
          duty_tick <= duty_tick + 8'd1;
          if (duty_tick == 8'(DUTY_READ_LAST)) begin
            duty_tick <= '0;
            if (count_bad) measure_bad <= 1'b1;
            div_remainder <= '0;
            div_quotient <= PERIOD_DIVIDEND;
            div_divisor <= DIVIDE_BITS'({count_measured, 1'b0}) - DIVIDE_BITS'(1);
            div_busy <= 1'b1;
            if (duty_step == STEP_TOP) begin
              duty_state <= DUTY_DIVIDE;
            end else begin
              period_waiting <= 1'b1;
              duty_step <= duty_step + 4'd1;
              duty_state <= DUTY_SETTLE;
            end
          end
        end

        DUTY_DIVIDE: begin
          if (div_tick == DIVIDE_LAST) duty_state <= DUTY_STORE;
        end

        DUTY_STORE: begin
          case (duty_step)
            STEP_TOP: begin
              period_top <= div_quotient[PERIOD_BITS-1:0];
              duty_cal <= 1'b0;
              measured <= !measure_bad;
              if (measure_bad) begin
                flag_fail <= 1'b1;
                duty_state <= DUTY_FLAG;
              end else begin
                remap_pending <= remap_request;
                div_remainder <= '0;
                div_quotient <= pulse_dividend;
                div_divisor <= pulse_divisor;
                div_busy <= 1'b1;
                duty_step <= STEP_PULSE;
                duty_state <= DUTY_DIVIDE;
              end
            end

            // a line that does not grow with its code, or a target short of code (0, 0), keeps
            // the code in force, so that the load never loses its clock
            STEP_PULSE: begin
              pulse <= div_quotient[15:0];
              if (!line_ok) begin
                measured <= 1'b0;
                flag_fail <= 1'b1;
                duty_state <= DUTY_FLAG;
              end else if (target < 0) begin
                flag_fail <= 1'b1;
                duty_state <= DUTY_FLAG;
              end else begin
                coarse_high <= high_choice;
                duty_step <= STEP_COARSE;
              end
            end

            STEP_COARSE: begin
              coarse_result <= coarse_choice;
              div_remainder <= '0;
              div_quotient <= fine_dividend;
              div_divisor <= fine_divisor;
              div_busy <= 1'b1;
              duty_step <= STEP_FINE_CODE;
              duty_state <= DUTY_DIVIDE;
            end

            // a fine code past 31 fails at any coarse code: below 15 it marks a long step that
            // the short chain and the fine span do not bridge
            default: begin
              duty_coarse_code <= coarse_result;
              duty_fine_code <= fine_over ? DUTY_FINE_TOP : div_quotient[4:0];
              flag_fail <= fine_over;
              duty_state <= DUTY_FLAG;
            end
          endcase
        end

        // the flag follows the code by a cycle, so that the code is steady when it rises, and
        // waits while a remap is pending, unless the periods were not measured
        DUTY_FLAG: begin
          if (!measured || (!remap_pending && !remap_request)) begin
            if (flag_fail) duty_fail <= 1'b1;
            else duty_done <= 1'b1;
          end
          duty_state <= DUTY_IDLE;
        end

        // the flags fall with the write that asks for a remap
        default: begin
          if (remap_request && measured) begin
            duty_done <= 1'b0;
            duty_fail <= 1'b0;
          end
          if (remap_pending) begin
            remap_pending <= remap_request;
            if (measured) begin
              duty_done <= 1'b0;
              duty_fail <= 1'b0;
              div_remainder <= '0;
              div_quotient <= pulse_dividend;
              div_divisor <= pulse_divisor;
              div_busy <= 1'b1;
              duty_step <= STEP_PULSE;
              duty_state <= DUTY_DIVIDE;
            end
          end
        end
      endcase
    end
  end

  // the ring takes its code from the step while calibrating
  always_comb begin
    case (duty_step)
      4'd2: duty_coarse = 4'd1;
      4'd3: duty_coarse = 4'd2;
      4'd4: duty_coarse = 4'd3;
      4'd5: duty_coarse = 4'd4;
      4'd6: duty_coarse = 4'd8;
      4'd7, STEP_TOP: duty_coarse = DUTY_COARSE_TOP;
      default: duty_coarse = 4'd0;
    endcase
    duty_fine = duty_step == 4'd8 || duty_step == STEP_TOP ? DUTY_FINE_TOP : 5'd0;
    if (!duty_cal) begin
      duty_coarse = duty_coarse_code;
      duty_fine = duty_fine_code;
    end
  end

  assign duty_copy = duty_cal && duty_step == STEP_COPY;
  assign div_ratio = ratio;

endmodule
