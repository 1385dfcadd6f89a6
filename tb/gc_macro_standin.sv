// Behavioural stand-in for gc_macro
`timescale 1ns / 1ps

module gc_macro_standin #(
  parameter real ACCESS_NS = 8.0
) (
  input  logic        clk,
  input  logic        ce,
  input  logic        we,
  input  logic        rfsh,
  input  logic        rwe,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        rdin,
  input  logic [3:0]  code,
  input  logic        half,
  output logic [15:0] dout,
  output logic        rdout
);

  // Replica levels in code units, set by the testbench
  real trip_one  = 3.3;
  real trip_zero = 11.6;

  // Unknown inputs are counted once reset has reached the controller
  logic watch = 1'b0;

  logic [16:0] memory [0:15];
  integer late_changes = 0;
  integer unknown_accesses = 0;
  integer conflicts = 0;

  logic [15:0] data;
  logic        replica;
  real         reference;

  // Latch output of the replica column: 1 when VREF lies above the RBL
  function automatic logic replica_latch(input logic stored);
    reference = code - 0.5 * half;
    if (stored === 1'b1)
      replica_latch = reference > trip_one;
    else if (stored === 1'b0)
      replica_latch = reference > trip_zero;
    else
      replica_latch = 1'bx;
  endfunction

  initial begin
    dout  = 16'hxxxx;
    rdout = 1'bx;
  end

  // Count inputs that move in a high phase
  always @(ce, we, rfsh, rwe, addr, din, rdin, code, half)
    if (clk === 1'b1)
      late_changes = late_changes + 1;

  // Access on the rising edge
  // dout is unknown from the rising edge until the access time has passed, so a
  // controller that samples it early reads x.
  always @(posedge clk) begin
    if (ce === 1'bx) begin
      if (watch)
        unknown_accesses = unknown_accesses + 1;
    end else if (ce) begin
      if ((^{we, rfsh, rwe, addr, rdin, code, half}) === 1'bx || (we && (^din) === 1'bx))
        unknown_accesses = unknown_accesses + 1;
      if (we && rfsh)
        conflicts = conflicts + 1;

      if (we) begin
        memory[addr] <= {rdin, din};
      end else begin
        data    = memory[addr][15:0];
        replica = replica_latch(memory[addr][16]);
        dout  <= 16'hxxxx;
        rdout <= 1'bx;
        dout  <= #(ACCESS_NS) data;
        rdout <= #(ACCESS_NS) replica;
        if (rfsh)
          memory[addr] <= {rwe ? rdin : replica, data};
      end
    end
  end

endmodule
