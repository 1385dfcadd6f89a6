// gc_ctrl testbench around the macro model
`timescale 1ns / 1ps

module gc_ctrl_tb;

  localparam real    PERIOD = 50.0;
  localparam integer SEED   = 1312;

  integer checks = 0;
  integer failures = 0;

  task automatic fail(input string name, input string detail);
    failures = failures + 1;
    $display("FAIL %s at %0.1f ns: %s", name, $realtime, detail);
  endtask

  task automatic check(input string name, input logic ok, input string detail);
    checks = checks + 1;
    if (ok !== 1'b1)
      fail(name, detail);
  endtask

  // Clock, idle low, stopped by clearing run
  logic clk = 1'b0;
  logic run = 1'b1;

  always begin
    #(PERIOD / 2) if (run) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // Controller and model
  logic        rst_n = 1'b0;
  logic        req = 1'b0, we = 1'b0, rfsh_req = 1'b0, cal_req = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        ready, busy, cal_done, cal_fail;
  logic [15:0] rdata;
  logic        ce, mwe, rfsh, rwe, rdin, half, rdout;
  logic [3:0]  maddr, code;
  logic [15:0] din, dout;

  gc_ctrl dut (.*);

  // the macro side of gc_ctrl names we and addr for the macro
  gc_macro_model macro (.*, .we(mwe), .addr(maddr));

  // Second model, driven here to find the replica trip points independently
  logic        probe_clk = 1'b0, probe_ce = 1'b0, probe_half = 1'b0;
  logic [3:0]  probe_addr = 4'd0, probe_code = 4'd0;
  logic [15:0] probe_dout;
  logic        probe_rdout;

  gc_macro_model probe (
    .clk   (probe_clk),
    .ce    (probe_ce),
    .we    (1'b0),
    .rfsh  (1'b0),
    .rwe   (1'b0),
    .addr  (probe_addr),
    .din   (16'd0),
    .rdin  (1'b0),
    .code  (probe_code),
    .half  (probe_half),
    .dout  (probe_dout),
    .rdout (probe_rdout)
  );

  // ---------------------------------------------------------------------------
  // Scoreboard, run at every falling edge while armed

  logic        armed = 1'b0;
  logic [15:0] memory [0:15];
  integer      refresh_rows [0:15];
  integer      calibration_rows [0:15];
  logic        request_open = 1'b0;
  logic        request_last = 1'b1;
  logic        read_last = 1'b0;
  logic [15:0] read_expected;
  integer      writes = 0, reads = 0, requests = 0, calibrations = 0;
  integer      late_changes = 0;
  integer      row;

  function automatic logic [49:0] outputs;
    outputs = {ready, rdata, busy, cal_done, cal_fail, ce, mwe, rfsh, rwe, maddr, din, rdin, code, half};
  endfunction

  function automatic integer rows_left;
    integer r;
    rows_left = 0;
    for (r = 0; r < 16; r = r + 1)
      if (refresh_rows[r] == 0)
        rows_left = rows_left + 1;
  endfunction

  // Check that every row was refreshed exactly once for the open request
  task automatic close_request;
    integer r;
    string counts;
    logic once;
    if (request_open) begin
      once = 1'b1;
      counts = "";
      for (r = 0; r < 16; r = r + 1) begin
        once = once && refresh_rows[r] == 1;
        counts = {counts, $sformatf(" %0d", refresh_rows[r])};
      end
      check("refresh_once", once, {"rows refreshed per request:", counts});
      request_open = 1'b0;
    end
  endtask

  task automatic clear_calibration_rows;
    integer r;
    for (r = 0; r < 16; r = r + 1)
      calibration_rows[r] = 0;
  endtask

  always @(negedge clk) begin : scoreboard
    logic take, take_we, rise, cal_seen, rfsh_seen, cal_done_before;
    logic [3:0]  take_addr;
    logic [15:0] take_data, rdata_before;
    integer      left_before;

    // Sample the user side as the edge sees it
    take            = armed && req === 1'b1 && ready === 1'b1;
    take_we         = we;
    take_addr       = addr;
    take_data       = wdata;
    rfsh_seen       = armed && rfsh_req === 1'b1;
    cal_seen        = armed && cal_req === 1'b1;
    rise            = rfsh_seen && !request_last;
    request_last    = !armed || rfsh_seen;
    cal_done_before = cal_done;
    rdata_before    = rdata;
    left_before     = request_open ? rows_left() : 0;

    #1;
    if (armed) begin
      check("outputs_known",
            (^outputs()) !== 1'bx,
            $sformatf("ready=%b busy=%b cal_done=%b cal_fail=%b ce=%b code=%b rdata=%h din=%h",
                      ready, busy, cal_done, cal_fail, ce, code, rdata, din));

      // Hold off user requests while a refresh request has rows left
      if (take && left_before > 0)
        fail("held_off", $sformatf("request taken with %0d rows of a refresh left", left_before));

      // Compare read data with the reference memory one edge after the read
      if (read_last) begin
        reads = reads + 1;
        check("read_data", rdata === read_expected,
              $sformatf("read %h, expected %h", rdata, read_expected));
      end else begin
        check("rdata_held", rdata === rdata_before,
              $sformatf("rdata moved from %h to %h without a read", rdata_before, rdata));
      end
      read_last = take && !take_we;
      if (take && take_we) begin
        memory[take_addr] = take_data;
        writes = writes + 1;
      end else if (take) begin
        read_expected = memory[take_addr];
      end

      // Open a request on each rising edge of rfsh_req
      if (rise) begin
        close_request();
        request_open = 1'b1;
        requests = requests + 1;
        for (row = 0; row < 16; row = row + 1)
          refresh_rows[row] = 0;
      end

      // Count refreshed rows, with the calibration's apart
      if (cal_done_before && !cal_done)
        clear_calibration_rows();
      if (ce && rfsh) begin
        if (!cal_done)
          calibration_rows[maddr] = calibration_rows[maddr] + 1;
        else if (request_open)
          refresh_rows[maddr] = refresh_rows[maddr] + 1;
        else
          fail("refresh_unasked", $sformatf("row %0d refreshed with no request open", maddr));
      end
      if (!cal_done_before && cal_done) begin
        calibrations = calibrations + 1;
        for (row = 0; row < 16; row = row + 1)
          check("calibration_refresh", calibration_rows[row] == 1,
                $sformatf("row %0d refreshed %0d times by the calibration", row, calibration_rows[row]));
        clear_calibration_rows();
      end

      // Check the macro port
      if (ce && (mwe || rwe))
        check("rdin_pattern", rdin === (maddr != 4'd1),
              $sformatf("rdin %b on row %0d", rdin, maddr));
      if (ce)
        check("single_operation", !(mwe && rfsh), "we and rfsh both high");

      // Hold ready low during calibration and while refresh rows are pending
      if (ready)
        check("ready", cal_done && !(request_open && rows_left() > 0),
              $sformatf("ready high with cal_done=%b and %0d rows pending", cal_done,
                        request_open ? rows_left() : 0));

      // Keep busy high while ce is high, a request is high or rows are pending
      if (!busy)
        check("busy", !ce && !rfsh_seen && !cal_seen && !(request_open && rows_left() > 0),
              $sformatf("busy low with ce=%b rfsh_req=%b cal_req=%b", ce, rfsh_seen, cal_seen));
    end
  end

  // Count macro inputs that move in a high phase
  always @(ce, mwe, rfsh, rwe, maddr, din, rdin, code, half)
    if (armed && clk === 1'b1)
      late_changes = late_changes + 1;

  // ---------------------------------------------------------------------------
  // Helpers

  // Wait for a rising edge, then move the user inputs
  task automatic rise;
    @(posedge clk);
    #1;
  endtask

  // Wait for a falling edge, then let the scoreboard run
  task automatic fall;
    @(negedge clk);
    #2;
  endtask

  // Clock until busy is low, lowering any request that busy has answered
  task automatic settle(input string name);
    integer n;
    n = 0;
    while (busy !== 1'b0 && n < 200) begin
      rise();
      if (busy === 1'b1) begin
        rfsh_req = 1'b0;
        cal_req  = 1'b0;
      end
      n = n + 1;
    end
    check({name, "_settles"}, busy === 1'b0, $sformatf("busy still %b after %0d cycles", busy, n));
    close_request();
  endtask

  // ---------------------------------------------------------------------------
  // Replica trip points measured on the probe model

  integer longest_search = 0;
  integer low_saturations = 0, high_saturations = 0, unsaturated = 0;

  // Read one replica at every half-LSB setting the search can reach
  // Settings run from code 0 with half (-0.5 LSB) to code 15 with half (14.5 LSB), as
  // setting = 2 * code - half. The result is the lowest setting that reads 1, or 30 when
  // none does, which the search takes as a level of 14.75 LSB.
  task automatic probe_trip(input logic [3:0] probe_row, output integer trip);
    integer setting;
    logic tripped;
    trip = 30;
    tripped = 1'b0;
    for (setting = -1; setting <= 29; setting = setting + 1) begin
      probe_addr = probe_row;
      probe_code = (setting + 1) / 2;
      probe_half = setting[0];
      probe_ce   = 1'b1;
      #(PERIOD / 2) probe_clk = 1'b1;
      #(PERIOD / 2) probe_clk = 1'b0;
      if (probe_rdout === 1'b1 && !tripped) begin
        trip = setting;
        tripped = 1'b1;
      end
      check("probe_monotonic", probe_rdout === 1'b1 || !tripped,
            $sformatf("row %0d read %b at setting %0d after tripping at %0d", probe_row,
                      probe_rdout, setting, trip));
    end
    probe_ce = 1'b0;
  endtask

  // Estimated level in quarter LSB: a trip at setting s puts the level a quarter LSB below s / 2
  function automatic integer quarter_level(input integer trip);
    quarter_level = 2 * trip - 1;
  endfunction

  // Compare the controller's code with the one the probe's trip points give
  task automatic expect_code(input string name);
    integer r, c, trip_one, trip_zero, sum, wanted, found;
    logic saturated;

    // Copy the array into the probe with the clock stopped, both brought up to now
    run = 1'b0;
    #(PERIOD);
    macro.advance();
    probe.advance();
    for (r = 0; r < 16; r = r + 1)
      for (c = 0; c <= 16; c = c + 1)
        probe.sn[r][c] = macro.sn[r][c];
    for (c = 0; c <= 16; c = c + 1)
      probe.wbl_until_ns[c] = macro.wbl_until_ns[c];
    probe.replica_shift_v = macro.replica_shift_v;
    probe_trip(4'd0, trip_one);
    probe_trip(4'd1, trip_zero);
    run = 1'b1;

    // Midpoint in half-LSB settings, rounded half up
    sum    = quarter_level(trip_one) + quarter_level(trip_zero);
    wanted = (sum + 2 >= 0) ? (sum + 2) / 4 : -((-(sum + 2) + 3) / 4);
    found  = code;
    found  = 2 * found - half;
    saturated = trip_one == -1 || trip_one == 30 || trip_zero == -1 || trip_zero == 30;
    if (trip_one == -1 || trip_zero == -1)
      low_saturations = low_saturations + 1;
    if (trip_one == 30 || trip_zero == 30)
      high_saturations = high_saturations + 1;
    if (!saturated)
      unsaturated = unsaturated + 1;

    check({name, "_code"}, cal_done === 1'b1 && found == wanted,
          $sformatf("replica trips at settings %0d and %0d: code %0d half %0d, expected setting %0d (code %0d half %0d)",
                    trip_one, trip_zero, code, half, wanted, (wanted + 1) / 2, wanted & 1));
    check({name, "_cal_fail"}, cal_fail === saturated,
          $sformatf("replica trips at settings %0d and %0d: cal_fail %b, expected %b",
                    trip_one, trip_zero, cal_fail, saturated));
  endtask

  // Calibrate on cal_req, counting falling edges from the request to cal_done
  task automatic calibrate(input string name, input real shift);
    integer edges;
    macro.replica_shift_v = shift;
    rise();
    cal_req = 1'b1;
    fall();
    edges = 1;
    rise();
    check({name, "_busy"}, busy === 1'b1, "busy low one edge after cal_req rose");
    cal_req = 1'b0;
    while (cal_done !== 1'b1 && edges < 200) begin
      fall();
      edges = edges + 1;
    end
    if (edges > longest_search)
      longest_search = edges;
    $display("%s: replica shift %0.3f V, calibrated in %0d cycles to code %0d half %0d, cal_fail %b",
             name, shift, edges, code, half, cal_fail);
    settle(name);
    expect_code(name);
  endtask

  // ---------------------------------------------------------------------------
  // User traffic

  integer seed = SEED;

  // Present one request and hold it until an edge takes it
  // Called just after a rising edge. ready then holds until the falling edge that decides.
  task automatic access(input logic write, input logic [3:0] row, input logic [15:0] data);
    logic taken;
    req   = 1'b1;
    we    = write;
    addr  = row;
    wdata = data;
    taken = 1'b0;
    while (!taken) begin
      taken = ready === 1'b1;
      rise();
    end
  endtask

  // Stream random requests, one presented every cycle until taken
  // refresh_gap > 0 raises rfsh_req every refresh_gap cycles once the last burst has ended,
  // and lowers it when busy answers. cal_at >= 0 raises cal_req after that many requests.
  task automatic stream(input string name, input integer count, input integer write_percent,
                        input integer refresh_gap, input integer cal_at);
    integer taken, cycles, since_refresh, calibrations_before;
    logic presented, burst_ended, cal_raised;
    taken = 0;
    cycles = 0;
    since_refresh = 0;
    burst_ended = 1'b1;
    cal_raised = 1'b0;
    calibrations_before = calibrations;
    rise();
    while (taken < count && cycles < 20 * count + 200) begin
      req   = 1'b1;
      we    = ($unsigned($random(seed)) % 100) < write_percent;
      addr  = $random(seed);
      wdata = $random(seed);
      presented = 1'b0;
      while (!presented && cycles < 20 * count + 200) begin
        presented = ready === 1'b1;

        // Four-phase requests: lower each once busy has answered
        if (ready === 1'b1 && !rfsh_req)
          burst_ended = 1'b1;
        since_refresh = since_refresh + 1;
        if (refresh_gap > 0 && since_refresh >= refresh_gap && burst_ended) begin
          rfsh_req = 1'b1;
          burst_ended = 1'b0;
          since_refresh = 0;
        end
        if (cal_at >= 0 && taken >= cal_at && !cal_raised) begin
          cal_req = 1'b1;
          cal_raised = 1'b1;
        end

        rise();
        cycles = cycles + 1;
        if (rfsh_req && busy === 1'b1)
          rfsh_req = 1'b0;
        if (cal_req && busy === 1'b1)
          cal_req = 1'b0;
      end
      if (presented)
        taken = taken + 1;
    end
    req = 1'b0;
    we  = 1'b0;
    check({name, "_taken"}, taken == count,
          $sformatf("%0d of %0d requests taken in %0d cycles", taken, count, cycles));
    if (cal_at >= 0)
      check({name, "_calibrated"}, calibrations == calibrations_before + 1,
            $sformatf("%0d calibrations during the stream", calibrations - calibrations_before));
    $display("%s: %0d requests in %0d cycles, %0d refresh requests so far", name, taken, cycles,
             requests);
  endtask

  // Write every row in order
  task automatic fill(input string name);
    integer r;
    rise();
    for (r = 0; r < 16; r = r + 1)
      access(1'b1, r, $random(seed));
    req = 1'b0;
    we  = 1'b0;
    rise();
  endtask

  // Read every row in order
  task automatic read_all(input string name);
    integer r;
    rise();
    for (r = 0; r < 16; r = r + 1)
      access(1'b0, r, 16'd0);
    req = 1'b0;
    rise();
    rise();
  endtask

  // ---------------------------------------------------------------------------
  // Reset

  // Assert rst_n 10 ns into a high phase: nothing may move before the falling edge
  task automatic reset_in_high_phase(input string name);
    logic [49:0] snapshot;
    logic still;
    @(posedge clk);
    #10;
    snapshot = outputs();
    armed = 1'b0;
    rst_n = 1'b0;
    #1;
    still = outputs() === snapshot;
    #13;
    still = still && clk === 1'b1 && outputs() === snapshot;
    check({name, "_waits"}, still, "outputs moved in the high phase in which rst_n fell");
    fall();
    check({name, "_values"},
          ce === 1'b0 && mwe === 1'b0 && rfsh === 1'b0 && rwe === 1'b0 && ready === 1'b0
          && busy === 1'b1 && cal_done === 1'b0 && cal_fail === 1'b0 && rdata === 16'd0
          && din === 16'd0 && code === 4'd8 && half === 1'b0,
          $sformatf("at the falling edge ce=%b ready=%b busy=%b cal_done=%b rdata=%h code=%0d",
                    ce, ready, busy, cal_done, rdata, code));
  endtask

  // Release rst_n in a low phase and calibrate, counting falling edges to cal_done
  task automatic release_reset(input string name);
    integer edges;
    fall();
    #6;
    rst_n = 1'b1;
    request_last = 1'b1;
    read_last = 1'b0;
    request_open = 1'b0;
    clear_calibration_rows();
    armed = 1'b1;
    edges = 0;
    while (cal_done !== 1'b1 && edges < 200) begin
      fall();
      edges = edges + 1;
    end
    if (edges > longest_search)
      longest_search = edges;
    $display("%s: reset released, calibrated in %0d cycles to code %0d half %0d, cal_fail %b",
             name, edges, code, half, cal_fail);
    settle(name);
    expect_code(name);
  endtask

  // ---------------------------------------------------------------------------
  // Clock stopped between refresh requests

  // Hold the request past a burst, lower it, stop the clock once busy falls, raise it again
  task automatic stopped_clock(input string name, input logic toggle);
    integer n, requests_before;
    logic held;
    requests_before = requests;
    rise();
    rfsh_req = 1'b1;
    held = 1'b1;
    for (n = 0; n < 24; n = n + 1) begin
      rise();
      held = held && busy === 1'b1;
    end
    check({name, "_held"}, held, "busy fell while rfsh_req was still high");
    rfsh_req = 1'b0;
    settle(name);

    // Stop the clock with busy low, then raise the request with the clock stopped
    run = 1'b0;
    #(3 * PERIOD);
    check({name, "_stopped"}, ce === 1'b0 && busy === 1'b0,
          $sformatf("clock stopped with ce=%b busy=%b", ce, busy));
    rfsh_req = 1'b1;
    if (toggle) begin
      #(PERIOD);
      rfsh_req = 1'b0;
      #(PERIOD);
      rfsh_req = 1'b1;
    end
    #(PERIOD);
    run = 1'b1;

    // Lower the request once busy answers, and stop again when busy falls
    n = 0;
    while (busy !== 1'b1 && n < 4) begin
      rise();
      n = n + 1;
    end
    check({name, "_answered"}, busy === 1'b1, "busy did not rise for a request raised with the clock stopped");
    rfsh_req = 1'b0;
    settle(name);
    run = 1'b0;
    #(3 * PERIOD);
    check({name, "_requests"}, requests == requests_before + 2 && ce === 1'b0,
          $sformatf("%0d refresh requests seen of 2, ce=%b with the clock stopped",
                    requests - requests_before, ce));
    run = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence

  integer unknown_start, shift_step;
  real shift;

  initial begin
    $display("gc_ctrl testbench around gc_macro_model, %0.0f ns clock, seed %0d", PERIOD, SEED);
    clear_calibration_rows();
    for (row = 0; row < 16; row = row + 1)
      refresh_rows[row] = 0;

    // Power up with rst_n low across two falling edges
    @(negedge clk);
    @(negedge clk);
    #2;
    unknown_start = macro.unknown_inputs;
    check("power_up_values",
          ce === 1'b0 && ready === 1'b0 && busy === 1'b1 && cal_done === 1'b0 && cal_fail === 1'b0
          && (^outputs()) !== 1'bx,
          $sformatf("after two falling edges in reset ce=%b ready=%b busy=%b cal_done=%b code=%b",
                    ce, ready, busy, cal_done, code));
    release_reset("power_up");

    // Sweep the replica levels across the string and past both ends
    $display("calibration over replica shifts from -0.60 to 0.30 V");
    for (shift_step = -20; shift_step <= 10; shift_step = shift_step + 1) begin
      shift = 0.03 * shift_step;
      calibrate($sformatf("sweep_%0d_mv", 30 * shift_step), shift);
    end
    check("sweep_range", low_saturations > 0 && high_saturations > 0 && unsaturated > 0,
          $sformatf("%0d searches saturated low, %0d high, %0d unsaturated the string", low_saturations,
                    high_saturations, unsaturated));
    calibrate("nominal", 0.0);

    // Random reads and writes
    $display("random reads and writes");
    fill("fill");
    stream("random", 200, 50, 0, -1);
    settle("random");

    // Stream requests every cycle while refreshes are requested
    $display("requests streamed with refresh requests");
    stream("refresh_stream", 300, 50, 37, -1);
    settle("refresh_stream");
    read_all("refresh_stream_read");

    // Stop the clock between refresh requests
    $display("refresh requests with the clock stopped");
    stopped_clock("stopped_clock", 1'b0);
    stopped_clock("stopped_clock_toggle", 1'b1);
    read_all("stopped_clock_read");

    // Recalibrate in the middle of traffic and keep the data
    $display("cal_req in the middle of traffic");
    stream("cal_traffic", 200, 50, 41, 100);
    settle("cal_traffic");
    check("cal_traffic_done", cal_done === 1'b1 && cal_fail === 1'b0,
          $sformatf("cal_done=%b cal_fail=%b", cal_done, cal_fail));
    read_all("cal_traffic_read");

    // Assert reset in a high phase during a write, then calibrate and use the macro again
    $display("reset in a high phase");
    rise();
    req   = 1'b1;
    we    = 1'b1;
    addr  = 4'd5;
    wdata = 16'h1234;
    reset_in_high_phase("reset_high_phase");
    req = 1'b0;
    we  = 1'b0;
    release_reset("after_reset");
    fill("after_reset_fill");
    stream("after_reset", 60, 50, 23, -1);
    settle("after_reset");
    read_all("after_reset_read");

    // Protocol counts over the whole run
    check("writes_and_reads", writes > 250 && reads > 250,
          $sformatf("%0d writes and %0d reads checked", writes, reads));
    check("late_changes", late_changes == 0,
          $sformatf("%0d macro input changes in a high phase", late_changes));
    check("unknown_inputs", macro.unknown_inputs == unknown_start,
          $sformatf("%0d macro accesses with an unknown input after reset",
                    macro.unknown_inputs - unknown_start));

    $display("search_cycles %0d", longest_search);
    $display("%0d checks, %0d failures", checks, failures);
    $finish(0);
  end

  // Stop a run that hangs
  initial begin
    #(PERIOD * 40000);
    fail("time_limit", "the testbench ran out of time");
    $display("%0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
