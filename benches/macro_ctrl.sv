// gc_ctrl and its user for the macro bench
`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, most significant bit first:
// in_bits = {clk, rst_n, dout[15:0], rdout}
// out_bits = {ce, we, rfsh, rwe, addr[3:0], din[15:0], rdin, code[3:0], half, cal_done, done}
// A port carries at most 32 bits, so cal_fail follows out_bits as a port of its own.
module macro_ctrl (
  input  logic [18:0] in_bits,
  output logic [31:0] out_bits,
  output logic        cal_fail
);

  localparam logic [2:0] WAIT_CAL     = 3'd0;
  localparam logic [2:0] WRITE        = 3'd1;
  localparam logic [2:0] REFRESH      = 3'd2;
  localparam logic [2:0] REFRESH_WAIT = 3'd3;
  localparam logic [2:0] READ         = 3'd4;
  localparam logic [2:0] FINISH       = 3'd5;
  localparam logic [2:0] DONE         = 3'd6;

  logic        clk, rst_n, rdout;
  logic [15:0] dout;

  logic        req, we, rfsh_req;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        ready, busy, cal_done;
  logic [15:0] rdata;

  logic        ce, mwe, rfsh, rwe, rdin, half;
  logic [3:0]  maddr, code;
  logic [15:0] din;

  logic [2:0]  state;
  logic [3:0]  row;
  logic        inverse;
  logic        done;
  logic        writing, reading;

  assign {clk, rst_n, dout, rdout} = in_bits;
  assign out_bits = {ce, mwe, rfsh, rwe, maddr, din, rdin, code, half, cal_done, done};

  gc_ctrl controller (
    .clk      (clk),
    .rst_n    (rst_n),
    .req      (req),
    .we       (we),
    .addr     (addr),
    .wdata    (wdata),
    .ready    (ready),
    .rdata    (rdata),
    .rfsh_req (rfsh_req),
    .busy     (busy),
    .cal_req  (1'b0),
    .cal_done (cal_done),
    .cal_fail (cal_fail),
    .ce       (ce),
    .mwe      (mwe),
    .rfsh     (rfsh),
    .rwe      (rwe),
    .maddr    (maddr),
    .din      (din),
    .rdin     (rdin),
    .code     (code),
    .half     (half),
    .dout     (dout),
    .rdout    (rdout)
  );

  // Checkerboard row, or its inverse
  function automatic logic [15:0] pattern(input logic [3:0] r, input logic flip);
    pattern = (r[0] ^ flip) ? 16'hAAAA : 16'h5555;
  endfunction

  // Start each phase in the cycle in which its condition is seen
  assign writing = (state == WRITE) || (state == WAIT_CAL && cal_done);
  assign reading = (state == READ) || (state == REFRESH_WAIT && !busy);

  // Drive the user port on rising edges
  // gc_ctrl samples at the next falling edge against the ready seen here, so a
  // request presented while ready is high is taken there and the row advances.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= WAIT_CAL;
      row      <= 4'd0;
      inverse  <= 1'b0;
      done     <= 1'b0;
      req      <= 1'b0;
      we       <= 1'b0;
      addr     <= 4'd0;
      wdata    <= 16'd0;
      rfsh_req <= 1'b0;
    end else if (writing) begin
      // Write every row, and raise the refresh request with the checkerboard's last one
      // The inverse is read straight after its writes, which keeps the run inside CI's time.
      state <= WRITE;
      req   <= 1'b1;
      we    <= 1'b1;
      addr  <= row;
      wdata <= pattern(row, inverse);
      if (ready) begin
        row <= row + 4'd1;
        if (row == 4'd15) begin
          rfsh_req <= !inverse;
          state    <= inverse ? READ : REFRESH;
        end
      end
    end else if (reading) begin
      // Read every row
      state <= READ;
      req   <= 1'b1;
      we    <= 1'b0;
      addr  <= row;
      if (ready) begin
        row <= row + 4'd1;
        if (row == 4'd15) begin
          inverse <= 1'b1;
          state   <= inverse ? FINISH : WRITE;
        end
      end
    end else begin
      req <= 1'b0;
      we  <= 1'b0;
      case (state)
        // Lower the refresh request once gc_ctrl has answered it
        REFRESH: begin
          if (busy) begin
            rfsh_req <= 1'b0;
            state    <= REFRESH_WAIT;
          end
        end

        // Wait one cycle for the last read to reach rdata
        FINISH: state <= DONE;

        DONE: done <= 1'b1;

        default: ;
      endcase
    end
  end

endmodule
