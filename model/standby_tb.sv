// Standby power on the gc_macro model
`timescale 1ns / 1ps

module standby_tb;
  localparam real PERIOD = 50.0;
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

  gc_macro_model #(.VIEW_STEP_V(0.0)) model (.*);

  integer setting_code;
  integer setting_half;
  integer bursts;
  integer errors;
  integer burst;
  real    interval_ns;
  real    start_ns;
  real    start_pj;
  real    stop_pj;

  // rows alternate between the pattern and its inverse, and the replica holds gc_ctrl's
  // pattern (0 on row 1, 1 elsewhere)
  function automatic logic [15:0] row_data(input integer row);
    return row % 2 ? ~PATTERN : PATTERN;
  endfunction

  // one access whose rising edge comes half a period after the inputs are set
  task automatic access(input logic write, input logic refresh, input integer row);
    ce = 1'b1;
    we = write;
    rfsh = refresh;
    addr = row;
    din = row_data(row);
    rdin = row != 1;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    ce = 1'b0;
    we = 1'b0;
    rfsh = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", setting_code) || !$value$plusargs("half=%d", setting_half)
        || !$value$plusargs("interval_ns=%f", interval_ns) || !$value$plusargs("bursts=%d", bursts))
      $fatal(1, "standby: give +code=N, +half=N, +interval_ns=T and +bursts=N");
    code = setting_code;
    half = setting_half;

    // write every row
    #(PERIOD / 2);
    for (int row = 0; row < 16; row++)
      access(1'b1, 1'b0, row);

    // refresh every row once each interval, the clock stopped low between bursts
    #(interval_ns);
    model.advance();
    start_ns = $realtime;
    start_pj = model.energy_pj;
    for (burst = 0; burst < bursts; burst++) begin
      if (start_ns + burst * interval_ns > $realtime)
        #(start_ns + burst * interval_ns - $realtime);
      for (int row = 0; row < 16; row++)
        access(1'b0, 1'b1, row);
    end
    #(start_ns + bursts * interval_ns - $realtime);
    model.advance();
    stop_pj = model.energy_pj;

    // read every row back
    errors = 0;
    for (int row = 0; row < 16; row++) begin
      access(1'b0, 1'b0, row);
      #(model.access_ns);
      if (dout !== row_data(row) || rdout !== (row != 1)) begin
        errors++;
        $display("standby: row %0d reads %h %b against %h %b", row, dout, rdout, row_data(row),
                 row != 1);
      end
    end
    $display("standby: %0d bursts every %.6g ns, %0d refreshes, %0d counted as bursts", bursts,
             interval_ns, model.refreshes, model.bursts);
    $display("errors = %0d", errors);
    $display("standby_uw = %.6g", (stop_pj - start_pj) / (bursts * interval_ns) * 1e3);
    $finish;
  end

endmodule
