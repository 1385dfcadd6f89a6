// Protocol monitor for gc_ctrl
`timescale 1ns / 1ps

module gc_ctrl_monitor (
  input logic        clk,
  input logic        armed,
  input logic        req,
  input logic        we,
  input logic [3:0]  addr,
  input logic [15:0] wdata,
  input logic        ready,
  input logic [15:0] rdata,
  input logic        rfsh_req,
  input logic        busy,
  input logic        cal_done,
  input logic        ce,
  input logic        mwe,
  input logic        rfsh,
  input logic        rwe,
  input logic [3:0]  maddr,
  input logic [15:0] din,
  input logic        rdin,
  input logic [3:0]  code,
  input logic        half
);

  logic [15:0] expected [0:15];
  integer burst_rows [0:15];
  integer calibration_rows [0:15];

  integer writes = 0, reads = 0, read_errors = 0, rdata_changes = 0;
  integer bursts = 0, burst_errors = 0, held_off_takes = 0;
  integer calibrations = 0, calibration_errors = 0;
  integer ready_errors = 0, busy_errors = 0, rdin_errors = 0;
  integer unknown_outputs = 0;

  logic        burst_open = 1'b0;
  logic        request_last = 1'b1;
  logic        read_last = 1'b0;
  logic [3:0]  read_row;
  logic        take, rise, busy_before, cal_done_before;
  logic [15:0] rdata_before;
  integer      row;

  // Check each falling edge against the values just before and just after it
  always @(negedge clk) begin
    take            = armed && req === 1'b1 && ready === 1'b1;
    rise            = armed && rfsh_req === 1'b1 && !request_last;
    request_last    = !armed || rfsh_req === 1'b1;
    busy_before     = busy;
    cal_done_before = cal_done;
    rdata_before    = rdata;

    if (take && burst_open && rows_left() > 0)
      held_off_takes = held_off_takes + 1;

    // Open a burst and clear its row counts
    if (rise) begin
      if (burst_open)
        burst_errors = burst_errors + 1;
      burst_open = 1'b1;
      for (row = 0; row < 16; row = row + 1)
        burst_rows[row] = 0;
    end

    #1;
    if (armed) begin
      if ((^{ready, rdata, busy, cal_done, ce, mwe, rfsh, rwe, maddr, din, rdin, code, half}) === 1'bx)
        unknown_outputs = unknown_outputs + 1;

      // Log user accesses and check read data one edge after the read
      if (take && we) begin
        expected[addr] = wdata;
        writes = writes + 1;
      end
      if (read_last) begin
        reads = reads + 1;
        if (rdata !== expected[read_row])
          read_errors = read_errors + 1;
      end else if (rdata !== rdata_before) begin
        rdata_changes = rdata_changes + 1;
      end
      read_last = take && !we;
      read_row  = addr;

      // Count refreshed rows, with the calibration's apart
      if (cal_done_before && !cal_done)
        for (row = 0; row < 16; row = row + 1)
          calibration_rows[row] = 0;
      if (ce && rfsh) begin
        if (!cal_done)
          calibration_rows[maddr] = calibration_rows[maddr] + 1;
        else
          burst_rows[maddr] = burst_rows[maddr] + 1;
      end
      if (ce && (mwe || rwe) && rdin !== (maddr != 4'd1))
        rdin_errors = rdin_errors + 1;

      // Hold ready low while calibrating and while rows are pending
      if (ready && !cal_done)
        ready_errors = ready_errors + 1;
      if (ready && burst_open && rows_left() > 0)
        ready_errors = ready_errors + 1;

      // Keep busy high while ce is high
      if (ce && !busy)
        busy_errors = busy_errors + 1;

      // Close a burst when busy falls: every row once, request seen low
      if (busy_before && !busy && burst_open) begin
        burst_open = 1'b0;
        bursts = bursts + 1;
        if (rfsh_req !== 1'b0)
          busy_errors = busy_errors + 1;
        for (row = 0; row < 16; row = row + 1)
          if (burst_rows[row] != 1)
            burst_errors = burst_errors + 1;
      end

      // Check the calibration refresh when cal_done rises
      if (!cal_done_before && cal_done) begin
        calibrations = calibrations + 1;
        for (row = 0; row < 16; row = row + 1)
          if (calibration_rows[row] != 1)
            calibration_errors = calibration_errors + 1;
      end
    end else begin
      burst_open = 1'b0;
      read_last  = 1'b0;
      for (row = 0; row < 16; row = row + 1)
        calibration_rows[row] = 0;
    end
  end

  function automatic integer rows_left;
    integer r;
    rows_left = 0;
    for (r = 0; r < 16; r = r + 1)
      if (burst_rows[r] == 0)
        rows_left = rows_left + 1;
  endfunction

endmodule
