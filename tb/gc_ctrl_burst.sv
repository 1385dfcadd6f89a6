// Refresh burst of the routed gc_ctrl
`timescale 1ns / 1ps

module gc_ctrl_burst;

  localparam real PERIOD = 50.0;
  localparam real ACCESS_NS = 8.0;
  localparam integer ROWS = 16;
  localparam integer IDLE_CYCLES = 4;

  // Replica trip levels of the stand-in, in code units
  localparam real TRIP_ONE = 3.3;
  localparam real TRIP_ZERO = 11.6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic req = 1'b0, we = 1'b0, rfsh_req = 1'b0, cal_req = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic [15:0] dout = 16'd0;
  logic        rdout = 1'b0;
  logic        marker = 1'b0;

  wire        ready, busy, cal_done, cal_fail;
  wire [15:0] rdata, din;
  wire        ce, mwe, rfsh, rwe, rdin, half;
  wire [3:0]  maddr, code;

  gc_ctrl dut (
    .clk (clk), .rst_n (rst_n),
    .req (req), .we (we), .addr (addr), .wdata (wdata), .ready (ready), .rdata (rdata),
    .rfsh_req (rfsh_req), .busy (busy), .cal_req (cal_req), .cal_done (cal_done),
    .cal_fail (cal_fail),
    .ce (ce), .mwe (mwe), .rfsh (rfsh), .rwe (rwe), .maddr (maddr), .din (din),
    .rdin (rdin), .code (code), .half (half), .dout (dout), .rdout (rdout)
  );

  // Stand-in for the macro
  // The rows hold a checkerboard, so that dout moves at every refresh. The replica
  // latch trips when the reference lies above the stored level's trip.
  logic [15:0] rows [0:ROWS-1];
  logic        replica [0:ROWS-1];
  integer refreshes = 0;
  integer row;
  real reference;

  initial
    for (row = 0; row < ROWS; row = row + 1) begin
      rows[row] = row[0] ? 16'haaaa : 16'h5555;
      replica[row] = 1'b1;
    end

  always @(posedge clk)
    if (ce === 1'b1) begin
      reference = code - 0.5 * half;
      if (mwe === 1'b1) begin
        rows[maddr] <= din;
        replica[maddr] <= rdin;
      end else begin
        dout  <= #(ACCESS_NS) rows[maddr];
        rdout <= #(ACCESS_NS) (reference > (replica[maddr] ? TRIP_ONE : TRIP_ZERO));
        if (rfsh === 1'b1) begin
          refreshes = refreshes + 1;
          if (rwe === 1'b1)
            replica[maddr] <= rdin;
        end
      end
    end

  task automatic cycle;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  task automatic fail(input string message);
    $display("burst: FAIL %s", message);
    $fatal(1);
  endtask

  string vcd;
  logic idle_window;
  integer cycles;
  integer count;
  real start;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      fail("no +vcd=FILE given");
    idle_window = $test$plusargs("idle");

    // Reset and calibrate
    repeat (3) cycle;
    #(PERIOD / 4) rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 100) begin
      cycle;
      cycles = cycles + 1;
    end
    if (cal_done !== 1'b1)
      fail($sformatf("no cal_done after %0d cycles", cycles));
    while (busy !== 1'b0 && cycles < 120) begin
      cycle;
      cycles = cycles + 1;
    end
    if (busy !== 1'b0 || cal_fail !== 1'b0)
      fail($sformatf("busy=%b cal_fail=%b after calibration", busy, cal_fail));
    $display("burst: calibrated in %0d cycles, code %0d half %0d", cycles, code, half);

    // Rest with the clock stopped low
    #(4 * PERIOD);
    refreshes = 0;

    // Open the burst's window 20 ns ahead of its first rising edge
    if (!idle_window) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
      $dumpvars(0, marker);
    end
    start = $realtime;
    #5 rfsh_req = 1'b1;
    #15;

    // Clock the burst, lowering the request once busy answers it
    count = 0;
    do begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #5;
      count = count + 1;
      if (rfsh_req && busy === 1'b1)
        rfsh_req = 1'b0;
      if (rfsh_req || busy !== 1'b0)
        #(PERIOD / 2 - 5);
    end while ((rfsh_req || busy !== 1'b0) && count < 40);
    if (busy !== 1'b0)
      fail($sformatf("busy still high after %0d cycles", count));
    if (refreshes != ROWS)
      fail($sformatf("%0d rows refreshed, not %0d", refreshes, ROWS));
    $display("burst: %0d rows refreshed", refreshes);
    $display("burst_cycles %0d", count);
    $display("burst_window_ns %0.3f", $realtime - start);

    // Clock idle cycles after the burst, when nothing but the clock moves
    if (idle_window) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
      $dumpvars(0, marker);
      start = $realtime;
      repeat (IDLE_CYCLES) begin
        #(PERIOD / 2 - 5) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #5;
      end
      $display("idle_cycles %0d", IDLE_CYCLES);
      $display("idle_window_ns %0.3f", $realtime - start);
    end

    // Mark the window's end in the dump
    marker = 1'b1;
    #0 $finish;
  end

endmodule
