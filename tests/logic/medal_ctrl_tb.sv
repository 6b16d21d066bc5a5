`timescale 1ns / 1ps

module medal_ctrl_tb;

  localparam real TREF_PS = 4000.0;
  localparam real MEDIUM_PS = 1.2;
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

  wire [56:0] all_outputs = {rdata, dco_coarse, dco_medium, dco_fine, dco_run, pfd_clear, pfd_replica,
                             div_clear, div_ratio, duty_coarse, duty_fine, duty_cal, count_en, lock,
                             lol, cal_fail, duty_done, duty_fail, reg_error};

  function automatic bit outputs_known();
    return !$isunknown(all_outputs);
  endfunction

  // behavioural dco, release, pfd and arbiter, one update a reference edge
  real base_ps;
  real coarse_ps [16];
  real search_offset_ps = 10.0;
  real track_offset_ps = 100.0;
  real drift_ps = 0.0;
  real phase_ps = 0.0;
  logic ring_running = 1'b0;
  int compares = 0;

  function automatic real period_ps(input logic [3:0] c, input logic [4:0] m, input logic [5:0] f);
    return base_ps + drift_ps - coarse_ps[c] - MEDIUM_PS * m - FINE_PS * f;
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

  // base period that puts the lock code at (c, m, f) for ratio 16
  task automatic place_target(input int c, input int m, input real f);
    base_ps = TREF_PS / 16.0 + coarse_ps[c] + MEDIUM_PS * m + FINE_PS * f;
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
      if (search_cycles < 0 && dut.state == 3'd4) search_cycles = cycles;
    end
    if (!expect_lock) begin
      check(cal_fail && !lock, {name, ": cal_fail without lock"});
      repeat (20) @(posedge clk);
      check(cal_fail && !lock && dco_run, {name, ": parked with the ring running"});
      $display("%s: cal_fail after %0d cycles, code %0d/%0d/%0d", name, cycles,
               dco_coarse, dco_medium, dco_fine);
      return;
    end
    check(lock, {name, ": lock"});
    check(!cal_fail, {name, ": no cal_fail"});
    code_error = target_code_error(dco_coarse, dco_medium, 6'(dut.integral >>> 8));
    $display("%s: search %0d cycles, lock %0d cycles (%.2f us), code %0d/%0d/%0d, integral %.2f, error %.2f fine steps",
             name, search_cycles, cycles, cycles * 0.004, dco_coarse, dco_medium, dco_fine,
             dut.integral / 256.0, code_error);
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

  logic [15:0] value;
  int lock_cycle;
  int lol_cycle;
  logic [4:0] medium_before;

  initial begin
    rst_n = 1'bx;
    uniform_coarse(16.0);
    #1;

    // reset and a search at mid range
    place_target(6, 21, 40.4);
    search_case("search mid", 900, 1'b1, 1'b1);
    check(dut.state == 3'd4, "search mid: tracking");
    check(div_ratio == 5'd16 && duty_cal == 1'b0 && count_en == 1'b0 && duty_done == 1'b0,
          "defaults on the duty and divider ports");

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
    check(lol_cycle >= 120 && lol_cycle <= 140, "jump: lol after 128 equal decisions");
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
    write_register(4'h3, {7'd0, 4'd3, 5'd21});
    check(duty_coarse == 4'd3 && duty_fine == 5'd21, "write: duty code drives the duty ports");
    write_register(4'h0, control_word(17, 6, 1'b0, 1'b0, 1'b0));
    repeat (2) @(posedge clk);
    check(div_ratio == 5'd17 && !lock && dut.state != 3'd4, "write: new ratio starts a search");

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
