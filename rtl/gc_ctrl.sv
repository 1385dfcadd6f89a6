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

  // Calibration steps, one per falling edge
  localparam logic [3:0] STEP_REFRESH_ONE  = 4'd0;
  localparam logic [3:0] STEP_REFRESH_ZERO = 4'd1;
  localparam logic [3:0] STEP_START_ONE    = 4'd2;
  localparam logic [3:0] STEP_HALF_ONE     = 4'd6;
  localparam logic [3:0] STEP_START_ZERO   = 4'd7;
  localparam logic [3:0] STEP_HALF_ZERO    = 4'd11;
  localparam logic [3:0] STEP_LAST_READ    = 4'd12;
  localparam logic [3:0] STEP_APPLY        = 4'd13;

  localparam logic [3:0] RESET_CODE = 4'd8;

  logic        rfsh_req_last, cal_req_last;
  logic        cal_active;
  logic [3:0]  cal_step;
  logic [3:0]  search_code;
  logic signed [6:0] level_one_x4, level_zero_x4;
  logic [3:0]  refresh_pending;
  logic [3:0]  refresh_row;
  logic        read_pending;

  logic        ce_next, mwe_next, rfsh_next, rwe_next, half_next;
  logic [3:0]  maddr_next, code_next;
  logic [15:0] din_next, rdata_next;
  logic        ready_next, busy_next, cal_done_next;
  logic        cal_active_next, read_pending_next;
  logic [3:0]  cal_step_next, search_code_next;
  logic signed [6:0] level_one_x4_next, level_zero_x4_next;
  logic [3:0]  refresh_pending_next, refresh_row_next;

  logic        rfsh_rise, cal_rise, user_take;
  logic [3:0]  search_weight;
  logic [3:0]  trip_code;
  logic signed [6:0] level_x4;
  logic signed [7:0] level_sum;
  logic signed [7:0] midpoint;

  assign rfsh_rise = rfsh_req && !rfsh_req_last;
  assign cal_rise  = cal_req && !cal_req_last;
  assign user_take = req && ready;

  // Weight of the bit decided by the read that ends at this edge
  always_comb begin
    case (cal_step)
      4'd3, 4'd8:  search_weight = 4'd8;
      4'd4, 4'd9:  search_weight = 4'd4;
      4'd5, 4'd10: search_weight = 4'd2;
      default:     search_weight = 4'd1;
    endcase
  end

  // Keep the trial bit when the replica tripped, otherwise add it
  assign trip_code = rdout ? search_code : search_code + search_weight;

  // Place the level in quarter LSB from the half-LSB read at the trip code
  assign level_x4 = $signed({1'b0, search_code, 2'b00}) - (rdout ? 7'sd3 : 7'sd1);

  // Round the midpoint half up: floor((one + zero + 4) / 8) on the signed sum
  assign level_sum = level_one_x4 + level_zero_x4;
  assign midpoint  = (level_sum + 8'sd4) >>> 3;

  always_comb begin
    ce_next   = 1'b0;
    mwe_next  = 1'b0;
    rfsh_next = 1'b0;
    rwe_next  = 1'b0;
    maddr_next = maddr;
    din_next   = din;
    code_next  = code;
    half_next  = half;

    cal_active_next    = cal_active;
    cal_step_next      = cal_step;
    cal_done_next      = cal_done;
    search_code_next   = search_code;
    level_one_x4_next  = level_one_x4;
    level_zero_x4_next = level_zero_x4;
    refresh_pending_next = refresh_pending;
    refresh_row_next     = refresh_row;
    read_pending_next    = 1'b0;

    // Load read data one cycle after the user read was issued
    rdata_next = read_pending ? dout : rdata;

    if (cal_active) begin
      cal_step_next = cal_step + 4'd1;
      case (cal_step)
        STEP_REFRESH_ONE, STEP_REFRESH_ZERO: begin
          ce_next    = 1'b1;
          rfsh_next  = 1'b1;
          rwe_next   = 1'b1;
          maddr_next = (cal_step == STEP_REFRESH_ONE) ? 4'd0 : 4'd1;
        end

        STEP_START_ONE, STEP_START_ZERO: begin
          if (cal_step == STEP_START_ZERO)
            level_one_x4_next = level_x4;
          ce_next          = 1'b1;
          maddr_next       = (cal_step == STEP_START_ONE) ? 4'd0 : 4'd1;
          search_code_next = 4'd0;
          code_next        = 4'd7;
          half_next        = 1'b0;
        end

        4'd3, 4'd4, 4'd5, 4'd8, 4'd9, 4'd10: begin
          ce_next          = 1'b1;
          search_code_next = trip_code;
          code_next        = trip_code + (search_weight >> 1) - 4'd1;
        end

        STEP_HALF_ONE, STEP_HALF_ZERO: begin
          ce_next          = 1'b1;
          search_code_next = trip_code;
          code_next        = trip_code;
          half_next        = 1'b1;
        end

        STEP_LAST_READ: begin
          level_zero_x4_next = level_x4;
        end

        default: begin
          if (midpoint < 0)
            code_next = 4'd0;
          else if (midpoint > 15)
            code_next = 4'd15;
          else
            code_next = midpoint[3:0];
          half_next       = 1'b0;
          cal_done_next   = 1'b1;
          cal_active_next = 1'b0;
          cal_step_next   = STEP_REFRESH_ONE;
        end
      endcase
    end else if (user_take) begin
      ce_next    = 1'b1;
      mwe_next   = we;
      maddr_next = addr;
      if (we)
        din_next = wdata;
      else
        read_pending_next = 1'b1;
    end else if (refresh_pending != 4'd0) begin
      ce_next    = 1'b1;
      rfsh_next  = 1'b1;
      maddr_next = refresh_row;
      refresh_row_next     = refresh_row + 4'd1;
      refresh_pending_next = refresh_pending - 4'd1;
    end

    // Start calibration at the next edge. A request during calibration is ignored
    if (cal_rise && !cal_active) begin
      cal_active_next = 1'b1;
      cal_step_next   = STEP_REFRESH_ONE;
      cal_done_next   = 1'b0;
    end

    // Count refresh requests, saturating at 15 so none wraps to zero
    if (rfsh_rise && refresh_pending_next != 4'd15)
      refresh_pending_next = refresh_pending_next + 4'd1;

    ready_next = !cal_active_next && (refresh_pending_next == 4'd0);
    busy_next  = cal_active_next || (refresh_pending_next != 4'd0) || (busy && ce_next);
  end

  // Register every output on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ce    <= 1'b0;
      mwe   <= 1'b0;
      rfsh  <= 1'b0;
      rwe   <= 1'b0;
      maddr <= 4'd0;
      din   <= 16'd0;
      rdin  <= 1'b1;
      code  <= RESET_CODE;
      half  <= 1'b0;

      ready    <= 1'b0;
      rdata    <= 16'd0;
      busy     <= 1'b1;
      cal_done <= 1'b0;

      // Treat a request level held through reset as no edge
      rfsh_req_last <= 1'b1;
      cal_req_last  <= 1'b1;

      // Calibrate at the first edge after reset
      cal_active    <= 1'b1;
      cal_step      <= STEP_REFRESH_ONE;
      search_code   <= 4'd0;
      level_one_x4  <= 7'sd0;
      level_zero_x4 <= 7'sd0;
      refresh_pending <= 4'd0;
      refresh_row     <= 4'd0;
      read_pending    <= 1'b0;
    end else begin
      ce    <= ce_next;
      mwe   <= mwe_next;
      rfsh  <= rfsh_next;
      rwe   <= rwe_next;
      maddr <= maddr_next;
      din   <= din_next;
      rdin  <= (maddr_next == 4'd0);
      code  <= code_next;
      half  <= half_next;

      ready    <= ready_next;
      rdata    <= rdata_next;
      busy     <= busy_next;
      cal_done <= cal_done_next;

      rfsh_req_last <= rfsh_req;
      cal_req_last  <= cal_req;

      cal_active    <= cal_active_next;
      cal_step      <= cal_step_next;
      search_code   <= search_code_next;
      level_one_x4  <= level_one_x4_next;
      level_zero_x4 <= level_zero_x4_next;
      refresh_pending <= refresh_pending_next;
      refresh_row     <= refresh_row_next;
      read_pending    <= read_pending_next;
    end
  end

endmodule
