// gc_ctrl reset test
`timescale 1ns / 1ps

module gc_ctrl_reset;

  localparam real PERIOD = 50.0;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;

  logic clk = 1'b0;
  logic run = 1'b1;

  always begin
    #(PERIOD / 2) if (run) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  logic        rst_n;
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

  task automatic check(input string name, input logic ok, input string detail);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %s at %0.1f ns: %s", name, $realtime, detail);
    end
  endtask

  // Count every output that is unknown just after a falling edge
  logic watching = 1'b0;
  string case_name = "";

  task automatic known(input string port, input logic unknown);
    checks = checks + 1;
    if (unknown) begin
      unknown_outputs = unknown_outputs + 1;
      failures = failures + 1;
      $display("FAIL %s at %0.1f ns: %s unknown", case_name, $realtime, port);
    end
  endtask

  always @(negedge clk) begin
    #1;
    if (watching) begin
      known("ready", (^ready) === 1'bx);
      known("busy", (^busy) === 1'bx);
      known("rdata", (^rdata) === 1'bx);
      known("cal_done", (^cal_done) === 1'bx);
      known("cal_fail", (^cal_fail) === 1'bx);
      known("ce", (^ce) === 1'bx);
      known("we", (^mwe) === 1'bx);
      known("rfsh", (^rfsh) === 1'bx);
      known("rwe", (^rwe) === 1'bx);
      known("addr", (^maddr) === 1'bx);
      known("din", (^din) === 1'bx);
      known("rdin", (^rdin) === 1'bx);
      known("code", (^code) === 1'bx);
      known("half", (^half) === 1'bx);
    end
  end

  task automatic rise;
    @(posedge clk);
    #1;
  endtask

  // Start watching from the falling edge that applies reset
  // Reset is applied on the falling edge after rst_n is seen low, so outputs may be
  // unknown before it at power-up and are checked from that edge on.
  task automatic watch_from_next_fall(input string name);
    @(negedge clk);
    case_name = name;
    watching = 1'b1;
  endtask

  // Run calibration and a little traffic with every output watched
  task automatic exercise(input string name);
    integer n;

    // Wait for reset to clear cal_done, then for the calibration to end
    n = 0;
    while (cal_done === 1'b1 && n < 4) begin
      rise();
      n = n + 1;
    end
    check({name, "_reset"}, cal_done === 1'b0, "cal_done still high after reset");
    n = 0;
    while (cal_done !== 1'b1 && n < 100) begin
      rise();
      n = n + 1;
    end
    check({name, "_calibrated"}, cal_done === 1'b1, $sformatf("no cal_done after %0d cycles", n));

    // Write, read and refresh
    rise();
    req = 1'b1;
    we = 1'b1;
    addr = 4'd3;
    wdata = 16'hC3A5;
    rise();
    rise();
    we = 1'b0;
    rise();
    rise();
    req = 1'b0;
    rfsh_req = 1'b1;
    rise();
    rise();
    rfsh_req = 1'b0;
    n = 0;
    while (busy !== 1'b0 && n < 40) begin
      rise();
      n = n + 1;
    end
    check({name, "_read"}, rdata === 16'hC3A5, $sformatf("read %h after writing c3a5", rdata));
    check({name, "_idle"}, busy === 1'b0 && ce === 1'b0, $sformatf("busy=%b ce=%b", busy, ce));
  endtask

  initial begin
    $display("gc_ctrl reset test, %0.0f ns clock", PERIOD);

    // Power up with rst_n low and the clock running
    rst_n = 1'b0;
    @(negedge clk);
    watch_from_next_fall("power_up");
    @(negedge clk);
    #8 rst_n = 1'b1;
    exercise("power_up");

    // Assert rst_n in the high phase of a write and release it in a high phase
    $display("reset asserted and released in high phases");
    rise();
    req = 1'b1;
    we = 1'b1;
    addr = 4'd9;
    wdata = 16'h0F0F;
    @(posedge clk);
    #10 rst_n = 1'b0;
    req = 1'b0;
    we = 1'b0;
    repeat (3) @(posedge clk);
    #12 rst_n = 1'b1;
    exercise("high_phase");

    // Assert rst_n with the clock stopped, then start the clock
    $display("reset asserted with the clock stopped");
    run = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    run = 1'b1;
    repeat (2) @(negedge clk);
    #8 rst_n = 1'b1;
    exercise("stopped_clock");

    // Pulse rst_n for 5 ns inside a low phase
    $display("short reset pulse in a low phase");
    @(negedge clk);
    #10 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    exercise("short_pulse");

    // Hold rfsh_req and cal_req high through reset: neither counts as a new request
    $display("requests held through reset");
    rise();
    rfsh_req = 1'b1;
    cal_req = 1'b1;
    @(negedge clk);
    #8 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #8 rst_n = 1'b1;
    repeat (32) rise();
    check("held_requests_busy", busy === 1'b1, "busy low while both requests are held high");
    rfsh_req = 1'b0;
    cal_req = 1'b0;
    repeat (3) rise();
    check("held_requests_ignored", busy === 1'b0 && cal_done === 1'b1,
          $sformatf("busy=%b cal_done=%b after the held requests fell", busy, cal_done));

    watching = 1'b0;
    $display("unknown_outputs %0d", unknown_outputs);
    $display("%0d checks, %0d failures", checks, failures);
    $finish(0);
  end

  initial begin
    #(PERIOD * 5000);
    check("time_limit", 1'b0, "the reset test ran out of time");
    $display("unknown_outputs %0d", unknown_outputs);
    $display("%0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
