// gc_ctrl macro controller
`timescale 1ns / 1ps

module gc_ctrl (
  input  logic        clk,
  input  logic        rst_n,

  // user port
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic        ready,
  output logic [15:0] rdata,
  input  logic        rfsh_req,
  output logic        busy,
  input  logic        cal_req,
  output logic        cal_done,
  output logic        cal_fail,

  // macro port
  output logic        ce,
  output logic        mwe,
  output logic        rfsh,
  output logic        rwe,
  output logic [3:0]  maddr,
  output logic [15:0] din,
  output logic        rdin,
  output logic [3:0]  code,
  output logic        half,
  input  logic [15:0] dout,
  input  logic        rdout
);

  // Calibration steps, one per falling edge. Steps 0 to 15 refresh the rows
  localparam logic [4:0] STEP_START_ONE  = 5'd16;
  localparam logic [4:0] STEP_HALF_ONE   = 5'd20;
  localparam logic [4:0] STEP_START_ZERO = 5'd21;
  localparam logic [4:0] STEP_HALF_ZERO  = 5'd25;
  localparam logic [4:0] STEP_APPLY      = 5'd26;

  localparam logic [3:0] RESET_CODE = 4'd8;
  localparam logic [4:0] BURST_ROWS = 5'd16;

  logic [1:0]  reset_sync;
  logic        reset_active;

  logic        clk_n, user_clk, search_clk;
  logic        user_enable, search_enable;

  logic        rfsh_req_last, cal_req_last;
  logic        cal_active;
  logic [4:0]  cal_step;
  logic [3:0]  cal_row;
  logic [3:0]  search_code;
  logic [5:0]  level_one;
  logic [4:0]  rows_pending;
  logic [3:0]  refresh_row;
  logic        read_pending;

  logic        ce_next, mwe_next, rfsh_next, rwe_next, half_next;
  logic [3:0]  maddr_next, code_next;
  logic        cal_active_next, cal_done_next, cal_fail_next;
  logic [4:0]  cal_step_next;
  logic [3:0]  search_code_next;
  logic [5:0]  level_one_next;
  logic [4:0]  rows_pending_now, rows_pending_next;
  logic [3:0]  refresh_row_next;
  logic        write_take, read_take;

  logic        rfsh_rise, cal_rise, user_take;
  logic [3:0]  search_weight;
  logic [3:0]  trip_code;
  logic [5:0]  level;
  logic [7:0]  level_sum;
  logic [5:0]  setting, setting_less;
  logic [3:0]  final_code;
  logic        final_half;
  logic        one_saturated, zero_saturated;

  // Synchronise reset to the falling edge
  // The flops clear at once, but the registers below sample the result only on a
  // falling edge, so rst_n in a high phase moves no macro input until that edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_active = !reset_sync[1];

  assign cal_row   = cal_step[3:0];
  assign rfsh_rise = rfsh_req && !rfsh_req_last;
  assign cal_rise  = cal_req && !cal_req_last;
  assign user_take = req && ready;

  // Weight of the bit decided by the read that ends at this edge
  always_comb begin
    case (cal_step)
      5'd17, 5'd22: search_weight = 4'd8;
      5'd18, 5'd23: search_weight = 4'd4;
      5'd19, 5'd24: search_weight = 4'd2;
      default:      search_weight = 4'd1;
    endcase
  end

  // Keep the trial bit when the replica tripped, otherwise add it
  assign trip_code = rdout ? search_code : search_code + search_weight;

  // Place the level from the half-LSB read at the trip code
  // Levels are in quarter LSB and offset by one LSB, so that a level below
  // code 0 stays positive: a trip at s - 0.5 gives 4s + 1, no trip gives 4s + 3.
  assign level = {search_code, 2'b00} + (rdout ? 6'd1 : 6'd3);

  // Round the midpoint to the nearest half-LSB setting, ties upward
  // setting is twice the reference level in LSB plus 2. It spans 1 to 32 for
  // any pair of levels, so code = (setting - 1) / 2 and half = setting[0].
  assign level_sum    = {2'b00, level_one} + {2'b00, level} + 8'd2;
  assign setting      = level_sum[7:2];
  assign setting_less = setting - 6'd1;
  assign final_code   = setting_less[4:1];
  assign final_half   = setting[0];

  // Flag a search that ended at an end of its range
  // A level of 1 tripped even at code 0 with half set, and 63 never tripped at code 15
  // with half set. The midpoint is still applied, with that end in place of the level.
  assign one_saturated  = (level_one == 6'd1) || (level_one == 6'd63);
  assign zero_saturated = (level == 6'd1) || (level == 6'd63);

  always_comb begin
    ce_next   = 1'b0;
    mwe_next  = 1'b0;
    rfsh_next = 1'b0;
    rwe_next  = 1'b0;
    maddr_next = maddr;
    code_next  = code;
    half_next  = half;

    cal_active_next  = cal_active;
    cal_step_next    = cal_step;
    cal_done_next    = cal_done;
    cal_fail_next    = cal_fail;
    search_code_next = search_code;
    level_one_next   = level_one;
    refresh_row_next = refresh_row;
    write_take = 1'b0;
    read_take  = 1'b0;

    // Start a burst of every row on each rising edge of rfsh_req
    rows_pending_now  = rfsh_rise ? BURST_ROWS : rows_pending;
    rows_pending_next = rows_pending_now;

    if (cal_active) begin
      cal_step_next = cal_step + 5'd1;

      // Refresh every row, writing the replica pattern
      if (cal_step < STEP_START_ONE) begin
        ce_next    = 1'b1;
        rfsh_next  = 1'b1;
        rwe_next   = 1'b1;
        maddr_next = cal_row;
      end else begin
        case (cal_step)
          STEP_START_ONE, STEP_START_ZERO: begin
            if (cal_step == STEP_START_ZERO)
              level_one_next = level;
            ce_next          = 1'b1;
            maddr_next       = (cal_step == STEP_START_ONE) ? 4'd0 : 4'd1;
            search_code_next = 4'd0;
            code_next        = 4'd7;
            half_next        = 1'b0;
          end

          STEP_HALF_ONE, STEP_HALF_ZERO: begin
            ce_next          = 1'b1;
            search_code_next = trip_code;
            code_next        = trip_code;
            half_next        = 1'b1;
          end

          STEP_APPLY: begin
            code_next       = final_code;
            half_next       = final_half;
            cal_done_next   = 1'b1;
            cal_fail_next   = one_saturated || zero_saturated;
            cal_active_next = 1'b0;
            cal_step_next   = 5'd0;
          end

          default: begin
            ce_next          = 1'b1;
            search_code_next = trip_code;
            code_next        = trip_code + (search_weight >> 1) - 4'd1;
          end
        endcase
      end
    end else if (user_take) begin
      ce_next    = 1'b1;
      mwe_next   = we;
      maddr_next = addr;
      write_take = we;
      read_take  = !we;
    end else if (rows_pending_now != 5'd0) begin
      ce_next    = 1'b1;
      rfsh_next  = 1'b1;
      rwe_next   = 1'b1;
      maddr_next = refresh_row;
      refresh_row_next  = refresh_row + 4'd1;
      rows_pending_next = rows_pending_now - 5'd1;
    end

    // Calibrate from the next edge, starting again on a request during calibration
    if (cal_rise) begin
      cal_active_next = 1'b1;
      cal_step_next   = 5'd0;
      cal_done_next   = 1'b0;
      cal_fail_next   = 1'b0;
    end
  end

  // Gate the clock of registers that a refresh leaves alone
  // The cell gates its rising edge, so it is fed the inverted clock and its gated
  // edge falls with clk. Its latch holds the enable through the low phase of clk.
  assign clk_n         = ~clk;
  assign user_enable   = reset_active || write_take || read_pending;
  assign search_enable = reset_active || cal_active;

  sky130_fd_sc_hd__dlclkp_1 user_gate (
    .GCLK (user_clk),
    .GATE (user_enable),
    .CLK  (clk_n)
  );

  sky130_fd_sc_hd__dlclkp_1 search_gate (
    .GCLK (search_clk),
    .GATE (search_enable),
    .CLK  (clk_n)
  );

  // Register the macro controls and user status on every falling edge
  always_ff @(negedge clk) begin
    if (reset_active) begin
      ce    <= 1'b0;
      mwe   <= 1'b0;
      rfsh  <= 1'b0;
      rwe   <= 1'b0;
      maddr <= 4'd0;
      rdin  <= 1'b1;

      ready    <= 1'b0;
      busy     <= 1'b1;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;

      // Treat a request level held through reset as no edge
      rfsh_req_last <= 1'b1;
      cal_req_last  <= 1'b1;

      // Calibrate from the first edge after reset
      cal_active   <= 1'b1;
      rows_pending <= 5'd0;
      refresh_row  <= 4'd0;
      read_pending <= 1'b0;
    end else begin
      ce    <= ce_next;
      mwe   <= mwe_next;
      rfsh  <= rfsh_next;
      rwe   <= rwe_next;
      maddr <= maddr_next;
      rdin  <= (maddr_next != 4'd1);

      // Hold off the user while calibrating or while rows are pending
      ready    <= !cal_active_next && (rows_pending_next == 5'd0);
      busy     <= rfsh_req || cal_req || cal_active_next
                  || (rows_pending_next != 5'd0) || ce_next;
      cal_done <= cal_done_next;
      cal_fail <= cal_fail_next;

      rfsh_req_last <= rfsh_req;
      cal_req_last  <= cal_req;

      cal_active   <= cal_active_next;
      rows_pending <= rows_pending_next;
      refresh_row  <= refresh_row_next;
      read_pending <= read_take;
    end
  end

  // Load write data and read data only for user accesses
  always_ff @(posedge user_clk) begin
    if (reset_active) begin
      din   <= 16'd0;
      rdata <= 16'd0;
    end else begin
      if (write_take)
        din <= wdata;
      if (read_pending)
        rdata <= dout;
    end
  end

  // Step the search and its code only while calibrating
  always_ff @(posedge search_clk) begin
    if (reset_active) begin
      code        <= RESET_CODE;
      half        <= 1'b0;
      cal_step    <= 5'd0;
      search_code <= 4'd0;
      level_one   <= 6'd0;
    end else begin
      code        <= code_next;
      half        <= half_next;
      cal_step    <= cal_step_next;
      search_code <= search_code_next;
      level_one   <= level_one_next;
    end
  end

endmodule
