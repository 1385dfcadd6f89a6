// gc_ctrl testbench around the macro stand-in
`timescale 1ns / 1ps

module gc_ctrl_smoke;

  localparam real PERIOD = 50.0;
  localparam integer CYCLE_LIMIT = 64;

  integer passed = 0;
  integer failed = 0;

  task automatic check(input string name, input logic ok, input string detail);
    if (ok === 1'b1) begin
      passed = passed + 1;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Half-LSB setting that the search should reach for a pair of replica levels
  function automatic real level_estimate(input real trip);
    integer h;
    level_estimate = 14.75;
    for (h = 30; h >= -1; h = h - 1)
      if (h / 2.0 > trip)
        level_estimate = h / 2.0 - 0.25;
  endfunction

  // A search saturates when its replica trips below the lowest setting or never trips
  function automatic logic saturated(input real trip);
    saturated = trip < -0.5 || trip >= 14.5;
  endfunction

  function automatic real expected_setting(input real trip_one, input real trip_zero);
    real midpoint;
    midpoint = (level_estimate(trip_one) + level_estimate(trip_zero)) / 2.0;
    expected_setting = $floor(2.0 * midpoint + 0.5) / 2.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Setup A: macro_ctrl with its own user, as in the macro bench

  logic clk_a = 1'b0;
  logic run_a = 1'b1;
  logic rst_a = 1'b0;
  logic armed_a = 1'b0;
  logic [15:0] dout_a;
  logic        rdout_a;
  logic [31:0] out_a;
  logic        cal_fail_a;

  always begin
    #(PERIOD / 2) if (run_a) clk_a = 1'b1;
    #(PERIOD / 2) clk_a = 1'b0;
  end

  macro_ctrl dut_a (
    .in_bits  ({clk_a, rst_a, dout_a, rdout_a}),
    .out_bits (out_a),
    .cal_fail (cal_fail_a)
  );

  gc_macro_standin macro_a (
    .clk   (clk_a),
    .ce    (out_a[31]),
    .we    (out_a[30]),
    .rfsh  (out_a[29]),
    .rwe   (out_a[28]),
    .addr  (out_a[27:24]),
    .din   (out_a[23:8]),
    .rdin  (out_a[7]),
    .code  (out_a[6:3]),
    .half  (out_a[2]),
    .dout  (dout_a),
    .rdout (rdout_a)
  );

  gc_ctrl_monitor monitor_a (
    .clk      (clk_a),
    .armed    (armed_a),
    .req      (dut_a.req),
    .we       (dut_a.we),
    .addr     (dut_a.addr),
    .wdata    (dut_a.wdata),
    .ready    (dut_a.ready),
    .rdata    (dut_a.rdata),
    .rfsh_req (dut_a.rfsh_req),
    .busy     (dut_a.busy),
    .cal_done (dut_a.cal_done),
    .ce       (dut_a.ce),
    .mwe      (dut_a.mwe),
    .rfsh     (dut_a.rfsh),
    .rwe      (dut_a.rwe),
    .maddr    (dut_a.maddr),
    .din      (dut_a.din),
    .rdin     (dut_a.rdin),
    .code     (dut_a.code),
    .half     (dut_a.half)
  );

  // ---------------------------------------------------------------------------
  // Setup B: gc_ctrl alone, user port driven here

  logic clk_b = 1'b0;
  logic run_b = 1'b1;
  logic rst_b = 1'b0;
  logic armed_b = 1'b0;
  logic        req_b = 1'b0, we_b = 1'b0, rfsh_req_b = 1'b0, cal_req_b = 1'b0;
  logic [3:0]  addr_b = 4'd0;
  logic [15:0] wdata_b = 16'd0;
  logic        ready_b, busy_b, cal_done_b, cal_fail_b;
  logic [15:0] rdata_b;
  logic        ce_b, mwe_b, rfsh_b, rwe_b, rdin_b, half_b, rdout_b;
  logic [3:0]  maddr_b, code_b;
  logic [15:0] din_b, dout_b;
  logic [41:0] outputs_b;

  assign outputs_b = {ready_b, rdata_b, busy_b, cal_done_b, ce_b, mwe_b, rfsh_b, rwe_b,
                      maddr_b, din_b[0], rdin_b, code_b, half_b};

  always begin
    #(PERIOD / 2) if (run_b) clk_b = 1'b1;
    #(PERIOD / 2) clk_b = 1'b0;
  end

  gc_ctrl dut_b (
    .clk      (clk_b),
    .rst_n    (rst_b),
    .req      (req_b),
    .we       (we_b),
    .addr     (addr_b),
    .wdata    (wdata_b),
    .ready    (ready_b),
    .rdata    (rdata_b),
    .rfsh_req (rfsh_req_b),
    .busy     (busy_b),
    .cal_req  (cal_req_b),
    .cal_done (cal_done_b),
    .cal_fail (cal_fail_b),
    .ce       (ce_b),
    .mwe      (mwe_b),
    .rfsh     (rfsh_b),
    .rwe      (rwe_b),
    .maddr    (maddr_b),
    .din      (din_b),
    .rdin     (rdin_b),
    .code     (code_b),
    .half     (half_b),
    .dout     (dout_b),
    .rdout    (rdout_b)
  );

  gc_macro_standin macro_b (
    .clk   (clk_b),
    .ce    (ce_b),
    .we    (mwe_b),
    .rfsh  (rfsh_b),
    .rwe   (rwe_b),
    .addr  (maddr_b),
    .din   (din_b),
    .rdin  (rdin_b),
    .code  (code_b),
    .half  (half_b),
    .dout  (dout_b),
    .rdout (rdout_b)
  );

  gc_ctrl_monitor monitor_b (
    .clk      (clk_b),
    .armed    (armed_b),
    .req      (req_b),
    .we       (we_b),
    .addr     (addr_b),
    .wdata    (wdata_b),
    .ready    (ready_b),
    .rdata    (rdata_b),
    .rfsh_req (rfsh_req_b),
    .busy     (busy_b),
    .cal_done (cal_done_b),
    .ce       (ce_b),
    .mwe      (mwe_b),
    .rfsh     (rfsh_b),
    .rwe      (rwe_b),
    .maddr    (maddr_b),
    .din      (din_b),
    .rdin     (rdin_b),
    .code     (code_b),
    .half     (half_b)
  );

  // ---------------------------------------------------------------------------
  // Helpers for setup B

  // Wait for a falling edge, then let the registers settle
  task automatic fall_b;
    @(negedge clk_b);
    #2;
  endtask

  // Wait for a rising edge, then move the user inputs
  task automatic rise_b;
    @(posedge clk_b);
    #1;
  endtask

  // Assert rst_n 10 ns into a high phase and check that nothing moves before the falling edge
  task automatic reset_in_high_phase_b(input string name);
    logic [41:0] snapshot;
    logic still;
    rise_b();
    #9;
    armed_b = 1'b0;
    snapshot = outputs_b;
    rst_b = 1'b0;
    #1;
    still = (outputs_b === snapshot);
    #13;
    still = still && (outputs_b === snapshot) && (clk_b === 1'b1);
    check({name, "_reset_waits"}, still && macro_b.late_changes == 0,
          "rst_n fell 10 ns into a high phase, outputs unchanged until the falling edge");
    fall_b();
    macro_b.watch = 1'b1;
    check({name, "_reset_values"},
          ce_b === 1'b0 && mwe_b === 1'b0 && rfsh_b === 1'b0 && ready_b === 1'b0
          && busy_b === 1'b1 && cal_done_b === 1'b0 && (^outputs_b) !== 1'bx,
          $sformatf("at the falling edge ce=%b ready=%b busy=%b cal_done=%b code=%0d",
                    ce_b, ready_b, busy_b, cal_done_b, code_b));
    armed_b = 1'b1;
  endtask

  // Release reset in a low phase and count falling edges to cal_done
  task automatic calibrate_b(input string name, input real trip_one, input real trip_zero,
                             inout integer longest);
    integer cycles;
    real setting, wanted, midpoint;
    macro_b.trip_one  = trip_one;
    macro_b.trip_zero = trip_zero;
    reset_in_high_phase_b(name);
    fall_b();
    #8 rst_b = 1'b1;
    cycles = 0;
    while (cal_done_b !== 1'b1 && cycles < 200) begin
      fall_b();
      cycles = cycles + 1;
    end
    if (cycles > longest)
      longest = cycles;
    setting  = code_b - 0.5 * half_b;
    wanted   = expected_setting(trip_one, trip_zero);
    midpoint = (trip_one + trip_zero) / 2.0;
    check({name, "_code"}, cal_done_b === 1'b1 && setting == wanted,
          $sformatf("levels %0.2f and %0.2f: code %0d half %0d (%0.2f), expected %0.2f",
                    trip_one, trip_zero, code_b, half_b, setting, wanted));
    if (trip_one >= 0.0 && trip_zero <= 15.0)
      check({name, "_midpoint"}, setting - midpoint <= 0.5 && midpoint - setting <= 0.5,
            $sformatf("setting %0.2f against midpoint %0.3f", setting, midpoint));
    check({name, "_cal_fail"}, cal_fail_b === (saturated(trip_one) || saturated(trip_zero)),
          $sformatf("levels %0.2f and %0.2f: cal_fail %b, expected %b", trip_one, trip_zero,
                    cal_fail_b, saturated(trip_one) || saturated(trip_zero)));
    check({name, "_cycles"}, cycles <= CYCLE_LIMIT,
          $sformatf("%0d cycles from reset release to cal_done, limit %0d", cycles, CYCLE_LIMIT));
  endtask

  // Stream 16 requests, one a cycle while ready allows, raising rfsh_req at one of them
  task automatic stream_b(input logic write, input logic flip, input integer refresh_at,
                          output integer cycles);
    integer row;
    logic refresh_raised;
    row = 0;
    cycles = 0;
    refresh_raised = 1'b0;
    while (row < 16 && cycles < 100) begin
      rise_b();
      cycles = cycles + 1;
      if (rfsh_req_b && busy_b)
        rfsh_req_b = 1'b0;
      if (row == refresh_at && !refresh_raised) begin
        rfsh_req_b = 1'b1;
        refresh_raised = 1'b1;
      end
      req_b   = 1'b1;
      we_b    = write;
      addr_b  = row[3:0];
      wdata_b = (row[0] ^ flip) ? 16'hAAAA : 16'h5555;
      if (ready_b)
        row = row + 1;
    end
    rise_b();
    req_b = 1'b0;
    we_b  = 1'b0;
  endtask

  // Four-phase refresh request: raise, wait for busy, lower, wait for busy to fall
  task automatic refresh_b(input integer hold, output integer cycles);
    rfsh_req_b = 1'b1;
    cycles = 0;
    while (!(busy_b === 1'b1 && cycles >= hold) && cycles < 100) begin
      rise_b();
      cycles = cycles + 1;
    end
    rfsh_req_b = 1'b0;
    while (busy_b !== 1'b0 && cycles < 200) begin
      rise_b();
      cycles = cycles + 1;
    end
  endtask

  // Lower any answered refresh request and wait until busy has fallen
  task automatic idle_b;
    integer n;
    n = 0;
    while (busy_b !== 1'b0 && n < 100) begin
      rise_b();
      if (busy_b)
        rfsh_req_b = 1'b0;
      n = n + 1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Setup A sequence

  integer falls_a = 0;
  integer cal_cycles_a = -1;
  integer done_cycles_a = -1;

  always @(negedge clk_a) begin
    #2;
    if (rst_a === 1'b1) begin
      falls_a = falls_a + 1;
      if (cal_cycles_a < 0 && out_a[1] === 1'b1)
        cal_cycles_a = falls_a;
    end
  end

  always @(posedge clk_a) begin
    #2;
    if (rst_a === 1'b1 && done_cycles_a < 0 && out_a[0] === 1'b1)
      done_cycles_a = falls_a;
  end

  task automatic run_macro_ctrl;
    integer n;
    real setting, wanted;
    logic [31:0] snapshot;
    logic still;

    check("ports", $bits(dut_a.in_bits) == 19 && $bits(dut_a.out_bits) == 32,
          $sformatf("in_bits %0d bits, out_bits %0d bits", $bits(dut_a.in_bits), $bits(dut_a.out_bits)));

    // Apply reset with the clock running, then release it in a low phase
    macro_a.trip_one  = 4.3;
    macro_a.trip_zero = 12.8;
    repeat (2) @(negedge clk_a);
    #2 armed_a = 1'b1;
    macro_a.watch = 1'b1;
    @(negedge clk_a);
    #10 rst_a = 1'b1;

    n = 0;
    while (out_a[0] !== 1'b1 && n < 400) begin
      @(negedge clk_a);
      n = n + 1;
    end
    repeat (3) @(negedge clk_a);
    #2;

    setting = dut_a.code - 0.5 * dut_a.half;
    wanted  = expected_setting(4.3, 12.8);
    check("macro_ctrl_calibration", setting == wanted && cal_cycles_a > 0 && cal_cycles_a <= CYCLE_LIMIT,
          $sformatf("code %0d half %0d after %0d cycles, expected setting %0.2f",
                    dut_a.code, dut_a.half, cal_cycles_a, wanted));
    check("macro_ctrl_cal_fail", cal_fail_a === 1'b0,
          $sformatf("cal_fail %b with both replicas inside the string", cal_fail_a));
    check("macro_ctrl_done", out_a[0] === 1'b1 && done_cycles_a > 0,
          $sformatf("done after %0d cycles from reset release", done_cycles_a));
    check("macro_ctrl_writes", monitor_a.writes == 32,
          $sformatf("%0d writes taken", monitor_a.writes));
    check("macro_ctrl_reads", monitor_a.reads == 32 && monitor_a.read_errors == 0,
          $sformatf("%0d reads, %0d wrong", monitor_a.reads, monitor_a.read_errors));
    check("macro_ctrl_bursts", monitor_a.bursts == 1 && monitor_a.burst_errors == 0,
          $sformatf("%0d bursts, %0d row counts not one", monitor_a.bursts, monitor_a.burst_errors));
    check("macro_ctrl_calibration_refresh",
          monitor_a.calibrations == 1 && monitor_a.calibration_errors == 0,
          $sformatf("%0d calibrations, %0d row counts not one", monitor_a.calibrations,
                    monitor_a.calibration_errors));
    check("macro_ctrl_idle", out_a[31] === 1'b0 && dut_a.busy === 1'b0 && dut_a.req === 1'b0,
          $sformatf("after done ce=%b busy=%b req=%b", out_a[31], dut_a.busy, dut_a.req));

    // Assert reset in a high phase after the run
    @(posedge clk_a);
    #10;
    armed_a = 1'b0;
    snapshot = out_a;
    rst_a = 1'b0;
    #14;
    still = (out_a[31:1] === snapshot[31:1]);
    @(negedge clk_a);
    #2;
    check("macro_ctrl_reset_waits", still && out_a[31] === 1'b0 && out_a[1] === 1'b0,
          $sformatf("outputs held until the falling edge, then ce=%b cal_done=%b", out_a[31], out_a[1]));
  endtask

  // ---------------------------------------------------------------------------
  // Main sequence

  integer longest_search = 0;
  integer cycles, total_unknown, total_late;

  initial begin
    $display("gc_ctrl testbench: %0.0f ns clock", PERIOD);

    // Setup A, then setup B while A stays in reset
    run_macro_ctrl();
    run_a = 1'b0;

    // Calibrate over replica levels that reach every code bit and both ends
    calibrate_b("cal_a", 3.02, 11.02, longest_search);
    calibrate_b("cal_b", 0.6, 14.9, longest_search);
    calibrate_b("cal_c", 7.4, 7.6, longest_search);
    calibrate_b("cal_d", 1.9, 12.2, longest_search);
    calibrate_b("cal_e", 4.55, 9.8, longest_search);
    calibrate_b("cal_f", 0.4, 13.45, longest_search);
    calibrate_b("cal_g", -2.0, 20.0, longest_search);
    calibrate_b("cal_h", 5.6, 15.3, longest_search);
    calibrate_b("cal_i", -0.8, 9.0, longest_search);
    calibrate_b("cal_k", 0.1, 14.4, longest_search);
    calibrate_b("cal_j", 3.0, 14.6, longest_search);

    // Stream writes and reads with a refresh request in the middle of each
    stream_b(1'b1, 1'b0, 5, cycles);
    idle_b();
    check("stream_writes", monitor_b.writes == 16 && monitor_b.held_off_takes == 0
          && monitor_b.bursts == 1 && monitor_b.burst_errors == 0,
          $sformatf("%0d writes in %0d cycles, %0d taken inside a burst, %0d bursts, %0d row errors",
                    monitor_b.writes, cycles, monitor_b.held_off_takes, monitor_b.bursts,
                    monitor_b.burst_errors));
    stream_b(1'b0, 1'b0, 9, cycles);
    idle_b();
    check("stream_reads", monitor_b.reads == 16 && monitor_b.read_errors == 0
          && monitor_b.rdata_changes == 0 && monitor_b.bursts == 2 && monitor_b.burst_errors == 0,
          $sformatf("%0d reads in %0d cycles, %0d wrong, %0d rdata changes outside reads, %0d bursts",
                    monitor_b.reads, cycles, monitor_b.read_errors, monitor_b.rdata_changes,
                    monitor_b.bursts));

    // Hold the request for longer than a burst: busy must stay high until it falls
    refresh_b(24, cycles);
    check("refresh_held", monitor_b.bursts == 3 && monitor_b.burst_errors == 0 && cycles >= 25,
          $sformatf("request held 24 cycles, busy fell %0d cycles after the raise", cycles));

    // Stop the clock after busy falls, then raise the next request with the clock stopped
    run_b = 1'b0;
    #(3 * PERIOD);
    check("clock_stop_ce", ce_b === 1'b0 && busy_b === 1'b0,
          $sformatf("clock stopped with ce=%b busy=%b", ce_b, busy_b));
    rfsh_req_b = 1'b1;
    #(2 * PERIOD);
    run_b = 1'b1;
    refresh_b(0, cycles);
    run_b = 1'b0;
    #(3 * PERIOD);
    rfsh_req_b = 1'b1;
    #(PERIOD);
    run_b = 1'b1;
    refresh_b(0, cycles);
    check("clock_stop_bursts", monitor_b.bursts == 5 && monitor_b.burst_errors == 0,
          $sformatf("%0d bursts, %0d row counts not one, last burst %0d cycles",
                    monitor_b.bursts, monitor_b.burst_errors, cycles));

    // Recalibrate on cal_req at new levels, then read the data back
    // The last calibration after reset saturated, so cal_fail must be held until cal_req.
    check("cal_fail_held", cal_fail_b === 1'b1,
          $sformatf("cal_fail %b before cal_req", cal_fail_b));
    macro_b.trip_one  = 2.7;
    macro_b.trip_zero = 13.1;
    cal_req_b = 1'b1;
    cycles = 0;
    while (busy_b !== 1'b1 && cycles < 10) begin
      rise_b();
      cycles = cycles + 1;
    end
    cal_req_b = 1'b0;
    idle_b();
    check("cal_req", cal_done_b === 1'b1 && cal_fail_b === 1'b0 && monitor_b.calibrations == 12
          && monitor_b.calibration_errors == 0
          && code_b - 0.5 * half_b == expected_setting(2.7, 13.1),
          $sformatf("code %0d half %0d cal_fail %b, expected setting %0.2f", code_b, half_b,
                    cal_fail_b, expected_setting(2.7, 13.1)));
    stream_b(1'b0, 1'b0, 99, cycles);
    idle_b();
    check("cal_req_keeps_data", monitor_b.reads == 32 && monitor_b.read_errors == 0,
          $sformatf("%0d reads after recalibration, %0d wrong", monitor_b.reads - 16,
                    monitor_b.read_errors));

    // Idle: ce stays low
    repeat (5) rise_b();
    check("idle_ce", ce_b === 1'b0 && busy_b === 1'b0 && ready_b === 1'b1,
          $sformatf("idle ce=%b busy=%b ready=%b", ce_b, busy_b, ready_b));

    // Protocol counts over the whole run
    check("rdin_pattern", monitor_a.rdin_errors + monitor_b.rdin_errors == 0,
          $sformatf("%0d writes or replica refreshes with the wrong rdin",
                    monitor_a.rdin_errors + monitor_b.rdin_errors));
    check("ready", monitor_a.ready_errors + monitor_b.ready_errors == 0,
          $sformatf("%0d edges with ready high during calibration or a burst",
                    monitor_a.ready_errors + monitor_b.ready_errors));
    check("busy", monitor_a.busy_errors + monitor_b.busy_errors == 0,
          $sformatf("%0d edges with ce above busy or busy low on a high request",
                    monitor_a.busy_errors + monitor_b.busy_errors));
    total_late = macro_a.late_changes + macro_b.late_changes;
    check("falling_edges_only", total_late == 0,
          $sformatf("%0d macro input changes in a high phase", total_late));
    check("macro_access", macro_a.unknown_accesses + macro_b.unknown_accesses
          + macro_a.conflicts + macro_b.conflicts == 0,
          $sformatf("%0d accesses with unknown inputs, %0d with we and rfsh",
                    macro_a.unknown_accesses + macro_b.unknown_accesses,
                    macro_a.conflicts + macro_b.conflicts));
    total_unknown = monitor_a.unknown_outputs + monitor_b.unknown_outputs;
    check("unknown_outputs", total_unknown == 0,
          $sformatf("%0d falling edges with an unknown output after reset", total_unknown));

    $display("cal_cycles %0d", cal_cycles_a);
    $display("search_cycles %0d", longest_search);
    $display("sequence_cycles %0d", done_cycles_a);
    $display("unknown_outputs %0d", total_unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a run that hangs
  initial begin
    #(PERIOD * 20000);
    check("time_limit", 1'b0, "the testbench ran out of time");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
