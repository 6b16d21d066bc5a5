`timescale 1ns / 1ps

module medal_ctrl_tb;

  localparam real TREF_PS = 4000.0;
  localparam real FINE_PS = 0.06;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        lead = 1'b0;
  logic [13:0] count = '0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [3:0]  dco_coarse;
  logic [4:0]  dco_medium;
  logic [5:0]  dco_fine;
  logic        dco_run;
  logic        pfd_clear;
  logic        pfd_replica;
  logic        div_clear;
  logic [4:0]  div_ratio;
  logic [3:0]  duty_coarse;
  logic [4:0]  duty_fine;
  logic        duty_cal;
  logic        duty_copy;
  logic        count_en;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        duty_done;
  logic        duty_fail;
  logic        reg_error;

  medal_ctrl dut (.*);

  always #2 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  wire [57:0] all_outputs = {rdata, dco_coarse, dco_medium, dco_fine, dco_run, pfd_clear, pfd_replica,
                             div_clear, div_ratio, duty_coarse, duty_fine, duty_cal, duty_copy, count_en, lock,
                             lol, cal_fail, duty_done, duty_fail, reg_error};

  function automatic bit outputs_known();
    return !$isunknown(all_outputs);
  endfunction

  // behavioural dco, release, pfd and arbiter, one update a reference edge
  real base_ps;
  real coarse_ps [16];
  real medium_step_ps [32];
  real medium_sum_ps [33];
  real search_offset_ps = 10.0;
  real track_offset_ps = 100.0;
  real drift_ps = 0.0;
  real phase_ps = 0.0;
  logic ring_running = 1'b0;
  int compares = 0;

  function automatic real medium_ps(input int m);
    return medium_sum_ps[m];
  endfunction

  function automatic real period_ps(input logic [3:0] c, input logic [4:0] m, input logic [5:0] f);
    return base_ps + drift_ps - coarse_ps[c] - medium_ps(m) - FINE_PS * f;
  endfunction

  function automatic real target_code_error(input logic [3:0] c, input logic [4:0] m,
                                            input logic [5:0] f);
    return (period_ps(c, m, f) - TREF_PS / div_ratio) / FINE_PS;
  endfunction

  always @(posedge clk) begin
    if (ring_running) begin
      phase_ps = phase_ps + div_ratio * period_ps(dco_coarse, dco_medium, dco_fine) - TREF_PS;
      if (!pfd_clear) begin
        compares++;
        lead <= #1 (phase_ps < 0.0);
      end
    end
    if (!ring_running && dco_run) phase_ps = pfd_replica ? search_offset_ps : track_offset_ps;
    ring_running = dco_run;
  end

  // release timing: run and clears move on the falling edge only, the divider
  // leaves its clear well before the release edge, and the pfd clear falls after it
  realtime run_rise_time = 0.0;
  realtime div_clear_fall_time = 0.0;
  int releases = 0;
  int release_violations = 0;
  int off_edge_changes = 0;
  logic released_last_edge = 1'b0;
  logic run_at_last_edge = 1'b0;

  always @(dco_run or div_clear or pfd_clear)
    if (rst_n === 1'b1 && clk !== 1'b0) off_edge_changes++;
  always @(posedge dco_run) run_rise_time = $realtime;
  always @(negedge div_clear) div_clear_fall_time = $realtime;

  always @(posedge clk) begin
    // a parked loop runs the ring with the detector held clear
    if (released_last_edge && pfd_clear !== 1'b0 && !cal_fail) release_violations++;
    released_last_edge = 1'b0;
    if (dco_run && !run_at_last_edge) begin
      releases++;
      released_last_edge = 1'b1;
      if ($realtime - run_rise_time < 1.9 || div_clear !== 1'b0
          || $realtime - div_clear_fall_time < 1.9 || pfd_clear !== 1'b1) begin
        release_violations++;
        $display("release at %0t: run %.3f ns and div_clear %.3f ns before, clears %b %b", $realtime,
                 $realtime - run_rise_time, $realtime - div_clear_fall_time, div_clear, pfd_clear);
      end
    end
    run_at_last_edge = dco_run;
  end

  // unknown outputs at any time after the first reset
  bit reset_seen = 1'b0;
  int unknown_samples = 0;

  always @(negedge clk) if (reset_seen && !outputs_known()) unknown_samples++;

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    value = rdata;
  endtask

  function automatic logic [15:0] control_word(input int ratio, input int duty, input bit hold,
                                               input bit preset, input bit restart);
    return {restart, 1'b0, preset, hold, 4'(duty), 3'b000, 5'(ratio)};
  endfunction

  task automatic uniform_coarse(input real step_ps);
    for (int i = 0; i < 16; i++) coarse_ps[i] = step_ps * i;
  endtask

  // medium steps alternately dnl_ps above and below step_ps
  task automatic set_medium(input real step_ps, input real dnl_ps);
    for (int i = 0; i < 32; i++) medium_step_ps[i] = step_ps + (i % 2 == 0 ? dnl_ps : -dnl_ps);
    sum_medium();
  endtask

  task automatic sum_medium();
    medium_sum_ps[0] = 0.0;
    for (int i = 0; i < 32; i++) medium_sum_ps[i + 1] = medium_sum_ps[i] + medium_step_ps[i];
  endtask

  // base period that puts the lock code at (c, m, f) for ratio 16
  task automatic place_target(input int c, input int m, input real f);
    base_ps = TREF_PS / 16.0 + coarse_ps[c] + medium_ps(m) + FINE_PS * f;
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    #3;
    check(outputs_known(), "outputs known during reset");
    check(dco_run === 1'b0 && div_clear === 1'b1 && pfd_clear === 1'b1, "ring and clears held in reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    reset_seen = 1'b1;
    check(outputs_known(), "outputs known after reset");
  endtask

  // worst case of the search arithmetic with the re-steps taken, from the release of the reset
  function automatic int search_bound();
    return 3 + 7 * 7 + (1 + dut.coarse_resteps) * 9 * 11
         + (1 + dut.coarse_resteps + dut.medium_resteps) * 20 * 15;
  endfunction

  // search from reset, then tracking to lock
  task automatic search_case(input string name, input int cycle_limit, input bit expect_lock,
                             input bit check_bound);
    int cycles;
    int search_cycles;
    int held;
    real code_error;
    cycles = 0;
    search_cycles = -1;
    held = 0;
    apply_reset();
    while (cycles < cycle_limit && !lock && !cal_fail) begin
      @(posedge clk);
      cycles++;
      if (search_cycles < 0 && (dut.state == 3'd4 || dut.state == 3'd5)) search_cycles = cycles;
    end
    check(search_cycles > 0 && search_cycles <= search_bound(),
          {name, ": search within the search arithmetic with its re-steps"});
    if (!expect_lock) begin
      check(cal_fail && !lock, {name, ": cal_fail without lock"});
      repeat (20) @(posedge clk);
      check(cal_fail && !lock && dco_run, {name, ": parked with the ring running"});
      $display("%s: cal_fail after %0d cycles (bound %0d, re-steps %0d coarse %0d medium), code %0d/%0d/%0d",
               name, cycles, search_bound(), dut.coarse_resteps, dut.medium_resteps,
               dco_coarse, dco_medium, dco_fine);
      return;
    end
    check(lock, {name, ": lock"});
    check(!cal_fail, {name, ": no cal_fail"});
    code_error = target_code_error(dco_coarse, dco_medium, 6'(dut.integral >>> 8));
    $display("%s: search %0d cycles (bound %0d), lock %0d cycles (%.2f us), code %0d/%0d/%0d, integral %.2f, error %.2f fine steps",
             name, search_cycles, search_bound(), cycles, cycles * 0.004, dco_coarse, dco_medium,
             dco_fine, dut.integral / 256.0, code_error);
    repeat (200) begin
      @(posedge clk);
      if (lock && phase_ps <= 15.0 && phase_ps >= -15.0) held++;
    end
    check(held == 200, {name, ": lock held with phase within 15 ps"});
    check(!lol, {name, ": no loss of lock"});
    if (check_bound) begin
      check(search_cycles <= 3 + 448, {name, ": search within the search arithmetic"});
      check(cycles <= 575, {name, ": lock within 2.3 us"});
    end
  endtask

  // preset restart, then the gear pulls in the 100 ps of the release path
  task automatic preset_case(input int fine_code, input bit check_overshoot);
    string name;
    realtime write_time;
    realtime run_time;
    real phase_log [0:511];
    real peak_after;
    real peak_late;
    int settle;
    int first_inside;
    int lock_cycle;
    name = $sformatf("preset fine %0d", fine_code);
    lock_cycle = -1;
    apply_reset();
    repeat (20) @(posedge clk);
    write_register(4'hA, {1'b0, 4'd6, 5'd21, 6'(fine_code)});
    @(negedge clk);
    addr = 4'h0;
    wdata = control_word(16, 5, 1'b0, 1'b1, 1'b1);
    we = 1'b1;
    @(posedge clk);
    write_time = $realtime;
    @(negedge clk);
    we = 1'b0;
    #0.1 check(dco_run == 1'b0, {name, ": ring stopped by the restart"});
    @(posedge dco_run);
    run_time = $realtime;
    compares = 0;
    check(run_time - write_time >= 9.999 && run_time - write_time < 10.001,
          {name, ": dco_run on the falling edge 2.5 cycles after the write"});
    check(pfd_replica == 1'b0, {name, ": replica off in tracking"});
    check({dco_coarse, dco_medium, dco_fine} == {4'd6, 5'd21, 6'(fine_code)}, {name, ": code loaded"});
    wait (compares > 0);
    for (int i = 0; i < 512; i++) begin
      if (i > 0) @(posedge clk);
      #0.1 phase_log[i] = phase_ps;
      if (lock && lock_cycle < 0) lock_cycle = i;
    end
    settle = 0;
    for (int i = 0; i < 512; i++) if (phase_log[i] > 15.0 || phase_log[i] < -15.0) settle = i + 1;
    first_inside = 511;
    for (int i = 511; i >= 0; i--) if (phase_log[i] < 0.0) first_inside = i;
    peak_after = 0.0;
    peak_late = 0.0;
    for (int i = first_inside; i < 512; i++) begin
      if (-phase_log[i] > peak_after) peak_after = -phase_log[i];
      if (i >= 96 && (phase_log[i] > peak_late || -phase_log[i] > peak_late))
        peak_late = phase_log[i] < 0.0 ? -phase_log[i] : phase_log[i];
    end
    $display("%s: dco_run %.3f ns after the write edge, within 15 ps after %0d cycles, overshoot %.1f ps, lock at cycle %0d, peak after the gear %.1f ps",
             name, run_time - write_time, settle, peak_after, lock_cycle, peak_late);
    check(settle <= 96, {name, ": phase settled within the gear"});
    if (check_overshoot) check(peak_after <= 15.0, {name, ": overshoot within 15 ps"});
    check(lock_cycle >= 0 && lock_cycle < 128, {name, ": lock within 128 cycles"});
    check(lock && peak_late <= 15.0, {name, ": lock held with phase within 15 ps after the gear"});
  endtask


  task automatic preset_restart(input int c, input int m, input int f);
    write_register(4'hA, {1'b0, 4'(c), 5'(m), 6'(f)});
    write_register(4'h0, control_word(16, 5, 1'b0, 1'b1, 1'b1));
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  // hold for a number of cycles while locked, then release and relock
  task automatic hold_case(input int hold_cycles);
    string name;
    int relock;
    int held;
    int run_drops;
    logic [7:0] run_before;
    logic [14:0] code;
    real phase_at_release;
    name = $sformatf("hold %0d", hold_cycles);
    run_drops = 0;
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b0, 1'b0));
    run_before = dut.run_length;
    code = {dco_coarse, dco_medium, dco_fine};
    repeat (hold_cycles) begin
      @(posedge clk);
      if (dco_run !== 1'b1) run_drops++;
    end
    #0.1 check(code == {dco_coarse, dco_medium, dco_fine} && dut.run_length == run_before,
               {name, ": codes and the equal-decision run frozen"});
    phase_at_release = phase_ps;
    write_register(4'h0, control_word(16, 5, 1'b0, 1'b0, 1'b0));
    @(posedge clk);
    #0.1 check(!lock, {name, ": lock cleared on release"});
    relock = 1;
    while (!lock && relock < 800) begin
      @(posedge clk);
      relock++;
      if (dco_run !== 1'b1) run_drops++;
    end
    held = 0;
    repeat (200) begin
      @(posedge clk);
      if (dco_run !== 1'b1) run_drops++;
      if (lock && phase_ps <= 15.0 && phase_ps >= -15.0) held++;
    end
    $display("%s: phase %.1f ps at release, lock again after %0d cycles (%.2f us)", name,
             phase_at_release, relock, relock * 0.004);
    check(run_drops == 0 && !lol && dut.state == 3'd4, {name, ": ring kept running, no loss of lock"});
    check(relock < 750, {name, ": lock again within 3 us"});
    check(held == 200, {name, ": lock held with phase within 15 ps after relock"});
  endtask

  // drift across rolls into the medium code, both ways
  task automatic roll_case(input string name, input real step_ps, input real dnl_ps, input int ratio);
    int cycles;
    int outside;
    int lost;
    real worst_phase;
    real worst_error;
    real window [16];
    real mean;
    logic [4:0] medium_start;
    logic [4:0] medium_top;
    set_medium(step_ps, dnl_ps);
    drift_ps = 0.0;
    place_target(6, 21, 40.5);
    apply_reset();
    write_register(4'h9, 16'(ratio));
    preset_restart(6, 21, 40);
    wait_lock(300, cycles);
    repeat (100) @(posedge clk);
    medium_start = dco_medium;
    medium_top = dco_medium;
    outside = 0;
    lost = 0;
    worst_phase = 0.0;
    worst_error = 0.0;
    mean = 0.0;
    for (int i = 0; i < 16; i++) window[i] = 0.0;
    for (int i = 0; i < 9000; i++) begin
      @(posedge clk);
      if (i < 4000) drift_ps = drift_ps + 45.0 * FINE_PS / 4000.0;
      else if (i >= 4500 && i < 8500) drift_ps = drift_ps - 45.0 * FINE_PS / 4000.0;
      if (dco_medium > medium_top) medium_top = dco_medium;
      #0.1;
      if (!lock || lol) lost++;
      if (phase_ps > worst_phase) worst_phase = phase_ps;
      if (-phase_ps > worst_phase) worst_phase = -phase_ps;
      if (phase_ps > 15.0 || phase_ps < -15.0) outside++;
      mean += (target_code_error(dco_coarse, dco_medium, dco_fine) - window[i % 16]) / 16.0;
      window[i % 16] = target_code_error(dco_coarse, dco_medium, dco_fine);
      if (i >= 16 && (mean > worst_error || -mean > worst_error))
        worst_error = mean < 0.0 ? -mean : mean;
    end
    $display("%s: medium %0d up to %0d and back to %0d, worst phase %.1f ps, worst 16-cycle mean frequency error %.2f fine steps",
             name, medium_start, medium_top, dco_medium, worst_phase, worst_error);
    check(medium_top > medium_start && dco_medium < medium_top, {name, ": rolled up and down"});
    check(lost == 0 && outside == 0, {name, ": lock kept with phase within 15 ps"});
    check(worst_error <= 1.0, {name, ": mean frequency within one fine step through the rolls"});
    drift_ps = 0.0;
    set_medium(1.2, 0.0);
  endtask

  logic [15:0] value;
  int lock_cycle;
  int lol_cycle;
  int roll_reads;
  logic [4:0] medium_before;

  initial begin
    rst_n = 1'bx;
    uniform_coarse(16.0);
    set_medium(1.2, 0.0);
    #1;

    // reset and a search at mid range
    place_target(6, 21, 40.4);
    search_case("search mid", 900, 1'b1, 1'b1);
    check(dut.state == 3'd4, "search mid: tracking");
    check(div_ratio == 5'd16 && duty_cal == 1'b1 && duty_done == 1'b0 && duty_fail == 1'b0,
          "divider at its default, duty calibration alongside the search");

    // target 0.95 of a wide coarse step above the end code of the coarse stage
    for (int i = 0; i < 16; i++) coarse_ps[i] = i <= 7 ? 16.0 * i : 16.0 * i + 14.0;
    place_target(7, 16, 32.0);
    base_ps = base_ps + 0.95 * 30.0;
    search_case("search pinned medium", 900, 1'b1, 1'b0);
    check(dco_coarse == 4'd8, "search pinned medium: coarse stepped to 8");

    // target in the outer half of the last coarse band
    uniform_coarse(16.0);
    place_target(15, 26, 32.0);
    search_case("search coarse end", 900, 1'b1, 1'b1);
    check(dco_coarse == 4'd15, "search coarse end: coarse at its end");

    // target beyond reach
    place_target(15, 31, 63.0);
    base_ps = base_ps + 25.0;
    search_case("search out of reach", 900, 1'b0, 1'b0);

    // preset restarts into tracking with the whole release path as phase error
    place_target(6, 21, 40.0);
    preset_case(38, 1'b0);
    preset_case(42, 1'b0);
    preset_case(39, 1'b1);
    preset_case(41, 1'b1);
    preset_case(40, 1'b1);

    // temperature-like drift over 40 fine steps rolls into the medium code
    medium_before = dco_medium;
    for (int i = 0; i < 4000; i++) begin
      @(posedge clk);
      drift_ps = drift_ps + 40.0 * FINE_PS / 4000.0;
    end
    repeat (200) @(posedge clk);
    $display("drift: medium %0d -> %0d, fine %0d, lock %0d, lol %0d", medium_before, dco_medium,
             dco_fine, lock, lol);
    check(dco_medium == medium_before + 5'd1 || dco_medium == medium_before + 5'd2, "drift: rolled into medium");
    check(lock && !lol, "drift: lock kept");
    check(phase_ps <= 15.0 && phase_ps >= -15.0, "drift: phase within 15 ps");
    drift_ps = 0.0;

    // a jump of one coarse step trips loss of lock, and the search locks again
    drift_ps = 16.0;
    lol_cycle = -1;
    lock_cycle = -1;
    for (int i = 0; i < 1200 && lock_cycle < 0; i++) begin
      @(posedge clk);
      if (lol_cycle < 0 && lol) begin
        lol_cycle = i;
        check(!lock, "jump: lock cleared with lol");
      end
      if (lol_cycle >= 0 && lock) lock_cycle = i - lol_cycle;
    end
    $display("jump: lol after %0d cycles, lock again %0d cycles later, code %0d/%0d/%0d", lol_cycle,
             lock_cycle, dco_coarse, dco_medium, dco_fine);
    // from a balanced window, 112 of 128 decisions the same way take at least 80 cycles
    check(lol_cycle >= 80 && lol_cycle <= 140, "jump: lol on the share of equal decisions");
    check(lock_cycle > 0 && lock_cycle < 750, "jump: lock again within 3 us");
    check(lol, "jump: lol kept until cleared");
    write_register(4'h1, 16'h0002);
    check(!lol, "jump: lol cleared");
    drift_ps = 0.0;

    // hold freezes the codes, and the readback shows them
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b1, 1'b0));
    value = {1'b0, dco_coarse, dco_medium, dco_fine};
    repeat (20) @(posedge clk);
    check(value == {1'b0, dco_coarse, dco_medium, dco_fine}, "hold: codes frozen");
    read_register(4'h2, value);
    check(value == {1'b0, dco_coarse, dco_medium, dco_fine}, "read: dco code");
    write_register(4'h0, control_word(16, 5, 1'b0, 1'b1, 1'b0));

    // register abuse
    write_register(4'h0, control_word(20, 5, 1'b0, 1'b0, 1'b0));
    check(reg_error && div_ratio == 5'd16, "write: ratio 20 refused");
    write_register(4'h1, 16'h0020);
    check(!reg_error, "write: reg_error cleared");
    write_register(4'h0, control_word(16, 9, 1'b0, 1'b0, 1'b0));
    read_register(4'h0, value);
    check(reg_error && value[11:8] == 4'd5, "write: duty 90 % refused");
    value = {7'd0, duty_coarse, duty_fine};
    write_register(4'h3, {7'd0, 4'd3, 5'd21});
    check(reg_error && {7'd0, duty_coarse, duty_fine} == value, "write: duty code register refused");
    write_register(4'h1, 16'h0020);
    write_register(4'h0, control_word(17, 6, 1'b0, 1'b0, 1'b0));
    repeat (2) @(posedge clk);
    check(div_ratio == 5'd17 && !lock && dut.state != 3'd4, "write: new ratio starts a search");


    // medium pinned with the coarse code at an end hands over to the fine stage
    uniform_coarse(16.0);
    set_medium(1.2, 0.0);
    place_target(15, 31, 50.0);
    search_case("search top end", 900, 1'b1, 1'b1);
    check({dco_coarse, dco_medium} == {4'd15, 5'd31}, "search top end: coarse and medium at their ends");
    place_target(0, 0, 12.0);
    search_case("search bottom end", 900, 1'b1, 1'b1);
    check({dco_coarse, dco_medium} == {4'd0, 5'd0}, "search bottom end: coarse and medium at their ends");

    // target in a gap between two coarse bands
    for (int i = 0; i < 16; i++) coarse_ps[i] = i <= 7 ? 16.0 * i : 16.0 * i + 60.0;
    base_ps = TREF_PS / 16.0 + 170.0;
    search_case("search band gap", 2000, 1'b0, 1'b0);
    check(dut.coarse_resteps >= 1, "search band gap: a coarse re-step before the reversal");
    read_register(4'hB, value);
    check(value[11:8] == dut.coarse_resteps && value[5:0] == dut.medium_resteps,
          "search band gap: re-steps read back");
    uniform_coarse(16.0);

    // target in a gap between two medium codes, wider than the fine reach
    medium_step_ps[20] = 6.0;
    sum_medium();
    base_ps = TREF_PS / 16.0 + coarse_ps[6] + medium_ps(20) + 4.9;
    search_case("search medium gap", 2000, 1'b0, 1'b0);
    check(dut.medium_resteps >= 1, "search medium gap: a medium re-step before the reversal");
    set_medium(1.2, 0.0);

    // hold set in mid-search acts once tracking runs
    place_target(6, 21, 40.5);
    apply_reset();
    repeat (30) @(posedge clk);
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b0, 1'b0));
    check(dut.state != 3'd4 && !reg_error, "hold in search: accepted while searching");
    lock_cycle = 0;
    while (dut.state != 3'd4 && lock_cycle < 600) begin
      @(posedge clk);
      lock_cycle++;
    end
    check(dut.state == 3'd4, "hold in search: search ran to tracking");
    repeat (5) @(posedge clk);
    value = {1'b0, dco_coarse, dco_medium, dco_fine};
    lol_cycle = 0;
    repeat (100) begin
      @(posedge clk);
      if (dco_run !== 1'b1 || value != {1'b0, dco_coarse, dco_medium, dco_fine}) lol_cycle++;
    end
    check(lol_cycle == 0, "hold in search: ring running and codes frozen in tracking");

    // restarts refused while hold is set
    write_register(4'h0, control_word(18, 5, 1'b1, 1'b0, 1'b0));
    check(reg_error && div_ratio == 5'd16 && dco_run && dut.state == 3'd4, "hold: ratio write refused");
    write_register(4'h1, 16'h0020);
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b0, 1'b1));
    check(reg_error && dco_run && dut.state == 3'd4, "hold: restart refused");
    write_register(4'h1, 16'h0020);
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b1, 1'b1));
    check(reg_error && dco_run && dut.state == 3'd4, "hold: preset restart refused");
    write_register(4'h1, 16'h0020);
    write_register(4'h0, control_word(16, 5, 1'b0, 1'b0, 1'b0));
    wait_lock(750, lock_cycle);
    check(lock, "hold in search: lock after the release");

    // a restart that sets hold in the same word is refused as well
    write_register(4'h0, control_word(16, 5, 1'b1, 1'b0, 1'b1));
    check(reg_error && !dut.hold && dco_run && dut.state == 3'd4 && lock,
          "hold: restart with hold in the same word refused");
    write_register(4'h1, 16'h0020);

    // holds while locked, the frozen code half a fine step off either way
    repeat (300) @(posedge clk);
    hold_case(20);
    hold_case(120);
    hold_case(300);
    hold_case(600);
    hold_case(900);

    // tracking that cannot reach lock times out into a new search
    place_target(6, 21, 40.0);
    apply_reset();
    preset_restart(8, 21, 40);
    lock_cycle = 0;
    while (!lol && lock_cycle < 1000) begin
      @(posedge clk);
      lock_cycle++;
      if (lock) lol_cycle = -1;
    end
    $display("lock time-out: lol %0d cycles after the preset restart", lock_cycle);
    check(lol && lock_cycle >= 770 && lock_cycle <= 775 && lol_cycle != -1,
          "lock time-out: lol after 768 tracking cycles without lock");
    repeat (2) @(posedge clk);
    check(dut.state != 3'd4 && dut.pfd_replica, "lock time-out: search restarted");
    wait_lock(700, lock_cycle);
    check(lock, "lock time-out: the search locks");

    // rolls with the medium step away from the ratio register
    roll_case("roll ratio 22 dnl 2.5", 1.32, 0.15, 20);
    roll_case("roll ratio 17.5 dnl 2.5", 1.05, 0.15, 20);
    roll_case("roll ratio 25 set", 1.5, 0.15, 25);

    // a restart in mid-roll leaves no rolling flag in the search
    place_target(6, 21, 40.5);
    apply_reset();
    preset_restart(6, 21, 40);
    wait_lock(300, lock_cycle);
    lol_cycle = 0;
    while (!dut.rolling && lol_cycle < 6000) begin
      @(posedge clk);
      drift_ps = drift_ps + 45.0 * FINE_PS / 4000.0;
      lol_cycle++;
    end
    check(dut.rolling && lock, "restart in roll: roll under way");
    write_register(4'h0, control_word(16, 5, 1'b0, 1'b0, 1'b1));
    roll_reads = 0;
    repeat (40) begin
      read_register(4'h1, value);
      if (value[7] || dut.rolling) roll_reads++;
    end
    check(roll_reads == 0 && dut.state != 3'd4, "restart in roll: status shows no roll in the search");
    drift_ps = 0.0;

    $display("releases %0d, release timing violations %0d, run or clear changes off the falling edge %0d",
             releases, release_violations, off_edge_changes);
    check(releases > 100 && release_violations == 0, "release: 1.9 ns setup, clears in order");
    check(off_edge_changes == 0, "release: run and clears change on the falling edge");
    check(unknown_samples == 0, "no unknown output after reset");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic smoke bench failed");
    $finish;
  end

endmodule
