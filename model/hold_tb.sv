// Retention hold on the gc_macro model
`timescale 1ns / 1ps

module hold_tb;
  localparam real PERIOD = 50.0;
  // ones in data columns 0 to 7, zeros in 8 to 15, as in the retention bench's trip reads
  localparam logic [15:0] PATTERN = 16'h00ff;

  logic        clk = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic        rfsh = 1'b0;
  logic        rwe = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = PATTERN;
  logic        rdin = 1'b1;
  logic [3:0]  code;
  logic        half;
  logic [15:0] dout;
  logic        rdout;

  // sn is read only through accesses, so the model keeps no view of it between them
  gc_macro_model #(.VIEW_STEP_V(0.0)) model (.*);

  integer setting_code;
  integer setting_half;
  integer disturb;
  real    first_ns;
  real    ratio;
  real    stop_s;
  real    written_ns [0:15];
  real    passed_s;
  real    read_s;
  real    next_ns;
  integer reads;
  integer row;

  // one access whose rising edge comes half a period after the inputs are set
  task automatic access(input logic write, input logic [3:0] row_address);
    ce = 1'b1;
    we = write;
    addr = row_address;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    ce = 1'b0;
    we = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", setting_code) || !$value$plusargs("half=%d", setting_half))
      $fatal(1, "hold: give +code=N and +half=N");
    if (!$value$plusargs("disturb=%d", disturb))
      disturb = 0;
    if (!$value$plusargs("first_ns=%f", first_ns))
      first_ns = 100.0;
    if (!$value$plusargs("ratio=%f", ratio))
      ratio = 1.005;
    if (!$value$plusargs("stop_s=%f", stop_s))
      stop_s = 100.0;
    code = setting_code;
    half = setting_half;

    // write every row
    #(PERIOD / 2);
    for (row = 0; row < 16; row++) begin
      written_ns[row] = $realtime + PERIOD / 2;
      access(1'b1, row);
    end
    model.disturb_hold = disturb != 0;
    $display("hold: %0d rows written, code %0d half %0d, %s", 16, setting_code, setting_half,
             disturb ? "every WBL held at vdd" : "WBL idle at 0 V");

    // read one row at a time at times rising by ratio from the last write
    passed_s = 0.0;
    reads = 0;
    next_ns = written_ns[15] + first_ns;
    forever begin
      row = reads % 16;
      if (next_ns - PERIOD / 2 > $realtime)
        #(next_ns - PERIOD / 2 - $realtime);
      read_s = ($realtime + PERIOD / 2 - written_ns[row]) * 1e-9;
      if (read_s > stop_s)
        $fatal(1, "hold: every read passed up to %.4g s, the end of the record", passed_s);
      access(1'b0, row);
      #(model.access_ns);
      reads++;
      if (dout !== PATTERN) begin
        $display("hold: read %0d of row %0d fails at %.6g s: %h against %h (%s lost)", reads, row,
                 read_s, dout, PATTERN, (PATTERN & ~dout) != 0 ? "a 1" : "a 0");
        $display("model_retention_s = %.6g", passed_s > 0.0 ? $sqrt(passed_s * read_s) : read_s);
        $finish;
      end
      passed_s = read_s;
      next_ns = written_ns[15] + (next_ns - written_ns[15]) * ratio;
    end
  end

endmodule
