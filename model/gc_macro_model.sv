// gc_macro real-number model
`timescale 1ns / 1ps

module gc_macro_model #(
  // a rising clock edge after this long without one starts a refresh burst
  parameter real BURST_GAP_NS = 1000.0,
  // largest storage-node move between two updates of sn seen from outside, 0 for none
  // (sn is then brought up to date at each access, or when a bench calls advance)
  parameter real VIEW_STEP_V = 0.01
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

  localparam int ROWS = 16;
  localparam int COLUMNS = 17;
  localparam int POINTS = 2048;
  localparam int TABLES = 5;
  localparam int IDLE = 0;
  localparam int DISTURB = 1;
  localparam int CAP = 2;
  localparam int ZEROS = 3;
  localparam int ONES = 4;

  // state seen by benches
  real    sn [0:ROWS-1][0:COLUMNS-1];
  real    energy_pj = 0.0;
  real    replica_shift_v = 0.0;
  integer unknown_inputs = 0;

  // every WBL held at vdd between accesses, the bound of writes of 1 in other rows
  bit     disturb_hold = 1'b0;
  integer reads = 0;
  integer writes = 0;
  integer refreshes = 0;
  integer bursts = 0;

  // scalars of the parameter file
  real vdd;
  real sn_one;
  real sn_zero;
  real access_ns;
  real wbl_high_ns;
  real background_ones;
  real background_zeros;
  real e_read_pj;
  real e_write_pj;
  real e_refresh_pj;
  real e_burst_pj;
  real p_idle_uw;

  // tables of the parameter file: leakage out of SN (A), C_SN (F) and RBL at SAE (V),
  // each against SN
  real    table_x [0:TABLES-1][0:POINTS-1];
  real    table_y [0:TABLES-1][0:POINTS-1];
  integer table_n [0:TABLES-1];
  string  table_name [0:TABLES-1];
  real    vref [0:1][0:15];
  bit     vref_seen [0:1][0:15];

  real    updated_ns = 0.0;
  real    wbl_until_ns [0:COLUMNS-1];
  real    last_edge_ns = -1.0e30;
  bit     loaded = 1'b0;

  // parameter file
  string path;
  string seen [$];

  function automatic bit is_number(input string text);
    byte character;
    if (text.len() == 0)
      return 0;
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      if (!((character >= "0" && character <= "9") || character == "." || character == "-" ||
            character == "+" || character == "e" || character == "E"))
        return 0;
    end
    return 1;
  endfunction

  function automatic void append(input integer kind, input real x, input real y, input integer line);
    integer count;
    count = table_n[kind];
    if (count >= POINTS)
      $fatal(1, "model: %s:%0d: %s has more than %0d points", path, line, table_name[kind], POINTS);
    if (count > 0 && x <= table_x[kind][count - 1])
      $fatal(1, "model: %s:%0d: %s does not rise in its first column", path, line, table_name[kind]);
    table_x[kind][count] = x;
    table_y[kind][count] = y;
    table_n[kind] = count + 1;
  endfunction

  task automatic load();
    integer file;
    integer line = 0;
    integer fields;
    integer tap;
    string text;
    string key;
    string first;
    string second;
    string extra;
    real x;
    real y;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    table_name[IDLE] = "leak_idle";
    table_name[DISTURB] = "leak_disturb";
    table_name[CAP] = "c_sn";
    table_name[ZEROS] = "rbl_zeros";
    table_name[ONES] = "rbl_ones";
    foreach (table_n[kind])
      table_n[kind] = 0;
    foreach (vref_seen[half_index, tap_index])
      vref_seen[half_index][tap_index] = 0;

    while ($fgets(text, file)) begin
      line++;
      key = "";
      first = "";
      second = "";
      extra = "";
      fields = $sscanf(text, "%s %s %s %s", key, first, second, extra);
      if (fields <= 0 || key.len() == 0 || key[0] == "#")
        continue;
      if (fields == 4 || fields == 1 || !is_number(first) || (fields == 3 && !is_number(second)))
        $fatal(1, "model: %s:%0d: cannot parse '%s'", path, line, text);
      void'($sscanf(first, "%f", x));
      if (fields == 3)
        void'($sscanf(second, "%f", y));

      // scalars take one value, tables two
      if (fields == 2) begin
        if (key == "vdd")
          vdd = x;
        else if (key == "sn_one")
          sn_one = x;
        else if (key == "sn_zero")
          sn_zero = x;
        else if (key == "access_ns")
          access_ns = x;
        else if (key == "wbl_high_ns")
          wbl_high_ns = x;
        else if (key == "background_ones")
          background_ones = x;
        else if (key == "background_zeros")
          background_zeros = x;
        else if (key == "e_read_pj")
          e_read_pj = x;
        else if (key == "e_write_pj")
          e_write_pj = x;
        else if (key == "e_refresh_pj")
          e_refresh_pj = x;
        else if (key == "e_burst_pj")
          e_burst_pj = x;
        else if (key == "p_idle_uw")
          p_idle_uw = x;
        else if (key != "temp")
          $fatal(1, "model: %s:%0d: unknown value %s", path, line, key);
        seen.push_back(key);
      end else if (key == "leak_idle")
        append(IDLE, x, y, line);
      else if (key == "leak_disturb")
        append(DISTURB, x, y, line);
      else if (key == "c_sn")
        append(CAP, x, y, line);
      else if (key == "rbl_zeros")
        append(ZEROS, x, y, line);
      else if (key == "rbl_ones")
        append(ONES, x, y, line);
      else if (key == "vref_half0" || key == "vref_half1") begin
        tap = $rtoi(x);
        if (x != tap || tap < 0 || tap > 15)
          $fatal(1, "model: %s:%0d: code %s is not 0 to 15", path, line, first);
        vref[key == "vref_half1"][tap] = y;
        vref_seen[key == "vref_half1"][tap] = 1;
      end else
        $fatal(1, "model: %s:%0d: unknown table %s", path, line, key);
    end
    $fclose(file);

    // check that every required value came
    require("vdd");
    require("sn_one");
    require("sn_zero");
    require("access_ns");
    require("wbl_high_ns");
    require("background_ones");
    require("background_zeros");
    if (background_ones <= background_zeros)
      $fatal(1, "model: %s gives background_ones at or below background_zeros", path);
    foreach (table_n[kind])
      if (table_n[kind] < 2)
        $fatal(1, "model: %s gives %0d points of %s, at least 2 needed", path, table_n[kind],
               table_name[kind]);
    foreach (vref_seen[half_index, tap_index])
      if (!vref_seen[half_index][tap_index])
        $fatal(1, "model: %s gives no VREF for half %0d code %0d", path, half_index, tap_index);

    // energy is counted only where the file gives it
    e_read_pj = optional("e_read_pj", e_read_pj, "reads add no energy");
    e_write_pj = optional("e_write_pj", e_write_pj, "writes add no energy");
    e_refresh_pj = optional("e_refresh_pj", e_refresh_pj, "refreshes add no energy");
    e_burst_pj = optional("e_burst_pj", e_burst_pj, "refresh bursts add no clock energy");
    p_idle_uw = optional("p_idle_uw", p_idle_uw, "idle leakage adds no energy");
  endtask

  function automatic bit given(input string key);
    foreach (seen[index])
      if (seen[index] == key)
        return 1;
    return 0;
  endfunction

  function automatic real optional(input string key, input real value, input string meaning);
    if (given(key))
      return value;
    $display("model: %s gives no %s, so %s", path, key, meaning);
    return 0.0;
  endfunction

  function automatic void require(input string key);
    if (!given(key))
      $fatal(1, "model: %s gives no %s", path, key);
  endfunction

  // segment of a table around x: table_x[low] <= x <= table_x[low + 1], ends held
  function automatic integer segment(input integer kind, input real x);
    integer low;
    integer high;
    integer middle;
    low = 0;
    high = table_n[kind] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_x[kind][middle] <= x)
        low = middle;
      else
        high = middle;
    end
    return low;
  endfunction

  // linear interpolation, held at the ends
  function automatic real lookup(input integer kind, input real x);
    integer low;
    real    fraction;
    low = segment(kind, x);
    fraction = (x - table_x[kind][low]) / (table_x[kind][low + 1] - table_x[kind][low]);
    if (fraction < 0.0)
      fraction = 0.0;
    if (fraction > 1.0)
      fraction = 1.0;
    return table_y[kind][low] + (table_y[kind][low + 1] - table_y[kind][low]) * fraction;
  endfunction

  function automatic real capacitance(input real level);
    return lookup(CAP, level);
  endfunction

  function automatic real leakage(input real level, input integer wbl);
    return lookup(wbl, level);
  endfunction

  // Storage node after span_s seconds of dV/dt = -I(V)/C_SN. I is linear in V between table
  // points, so each segment is solved exactly, and a node that meets I = 0 inside a segment
  // approaches it without passing.
  function automatic real drift(input real start, input real span_s, input integer wbl);
    real    level;
    real    left;
    real    current;
    real    slope;
    real    cap;
    real    target;
    real    at_target;
    real    duration;
    integer count;
    integer low;

    level = start;
    left = span_s;
    count = table_n[wbl];
    while (left > 0.0) begin
      if (level < table_x[wbl][0] || level > table_x[wbl][count - 1])
        $fatal(1, "model: SN at %.4f V lies outside %s (%.3f to %.3f V)", level, table_name[wbl],
               table_x[wbl][0], table_x[wbl][count - 1]);
      current = leakage(level, wbl);
      if (current == 0.0)
        return level;

      // segment in the direction of travel
      low = segment(wbl, level);
      if (current > 0.0 && level == table_x[wbl][low]) begin
        if (low == 0)
          $fatal(1, "model: SN at %.4f V leaks below %s", level, table_name[wbl]);
        low--;
      end
      if (current < 0.0 && level == table_x[wbl][low + 1]) begin
        if (low + 1 == count - 1)
          $fatal(1, "model: SN at %.4f V leaks above %s", level, table_name[wbl]);
        low++;
      end

      slope = (table_y[wbl][low + 1] - table_y[wbl][low]) / (table_x[wbl][low + 1] - table_x[wbl][low]);
      cap = 0.5 * (capacitance(table_x[wbl][low]) + capacitance(table_x[wbl][low + 1]));
      target = current > 0.0 ? table_x[wbl][low] : table_x[wbl][low + 1];
      at_target = current + slope * (target - level);

      // time to the segment's end, infinite where I reaches 0 first
      if (slope == 0.0)
        duration = (level - target) * cap / current;
      else if (at_target / current > 0.0)
        duration = -(cap / slope) * $ln(at_target / current);
      else
        duration = 1.0e30;

      if (duration <= left) begin
        level = target;
        left = left - duration;
      end else begin
        if (slope == 0.0)
          level = level - current * left / cap;
        else
          level = level + current * ($exp(-slope * left / cap) - 1.0) / slope;
        left = 0.0;
      end
    end
    return level;
  endfunction

  // Cells that start a span at one level drift alike, so each advance solves every
  // distinct level and history of a row once. A row's cells share a few levels.
  localparam int MEMO = 17;
  real    memo_start [0:MEMO-1];
  real    memo_split [0:MEMO-1];
  real    memo_end [0:MEMO-1];
  integer memo_count;

  function automatic real drift_span(input real start, input real split_ns, input real now_ns);
    real level;
    for (int index = 0; index < memo_count; index++)
      if (memo_start[index] == start && memo_split[index] == split_ns)
        return memo_end[index];
    level = start;
    if (split_ns > updated_ns)
      level = drift(level, (split_ns - updated_ns) * 1e-9, DISTURB);
    if (now_ns > split_ns)
      level = drift(level, (now_ns - split_ns) * 1e-9, IDLE);
    memo_start[memo_count] = start;
    memo_split[memo_count] = split_ns;
    memo_end[memo_count] = level;
    memo_count++;
    return level;
  endfunction

  // bring every storage node and the idle energy up to now
  task automatic advance();
    real now_ns;
    real split_ns [0:COLUMNS-1];
    now_ns = $realtime;
    if (now_ns <= updated_ns)
      return;

    // each column disturbed up to its split, idle after it
    for (int column = 0; column < COLUMNS; column++)
      if (disturb_hold || wbl_until_ns[column] >= now_ns)
        split_ns[column] = now_ns;
      else if (wbl_until_ns[column] <= updated_ns)
        split_ns[column] = updated_ns;
      else
        split_ns[column] = wbl_until_ns[column];

    for (int row = 0; row < ROWS; row++) begin
      memo_count = 0;
      for (int column = 0; column < COLUMNS; column++)
        sn[row][column] = drift_span(sn[row][column], split_ns[column], now_ns);
    end
    energy_pj = energy_pj + p_idle_uw * (now_ns - updated_ns) * 1e-3;
    updated_ns = now_ns;
  endtask

  // time for the fastest node to move VIEW_STEP_V
  function automatic real view_step_ns();
    real step;
    real rate;
    real level;
    real done [0:MEMO-1];
    integer count;
    bit fresh;
    step = 1.0e9;
    count = 0;
    for (int row = 0; row < ROWS; row++)
      for (int column = 0; column < COLUMNS; column++) begin
        level = sn[row][column];
        fresh = 1;
        for (int index = 0; index < count; index++)
          if (done[index] == level)
            fresh = 0;
        if (fresh) begin
          if (count < MEMO) begin
            done[count] = level;
            count++;
          end
          rate = leakage(level, disturb_hold ? DISTURB : IDLE) / capacitance(level);
          if (rate < 0.0)
            rate = -rate;
          if (rate > 0.0 && VIEW_STEP_V / rate * 1e9 < step)
            step = VIEW_STEP_V / rate * 1e9;
        end
      end
    return step < 1.0 ? 1.0 : step;
  endfunction

  // read bitline at SAE over the column's own background
  // The tables were taken with every unselected cell at background_zeros or at
  // background_ones. Between them the bitline is blended by the mean unselected level.
  function automatic real bitline(input integer row, input integer column);
    real ones;
    real share;
    real level;
    ones = 0.0;
    for (int other = 0; other < ROWS; other++)
      if (other != row) begin
        share = (sn[other][column] - background_zeros) / (background_ones - background_zeros);
        ones = ones + (share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share));
      end
    ones = ones / (ROWS - 1);
    level = (1.0 - ones) * lookup(ZEROS, sn[row][column])
            + ones * lookup(ONES, sn[row][column]);
    if (column == COLUMNS - 1)
      level = level + replica_shift_v;
    return level;
  endfunction

  // write bitlines held high by a write of 1
  task automatic drive_ones(input logic [16:0] data);
    for (int column = 0; column < COLUMNS; column++)
      if (data[column])
        wbl_until_ns[column] = $realtime + wbl_high_ns;
  endtask

  task automatic store(input integer row, input logic [16:0] data);
    for (int column = 0; column < COLUMNS; column++)
      sn[row][column] = data[column] ? sn_one : sn_zero;
  endtask

  initial begin
    dout = 'x;
    rdout = 1'bx;
    foreach (wbl_until_ns[column])
      wbl_until_ns[column] = -1.0;
    load();
    foreach (sn[row, column])
      sn[row][column] = sn_zero;
    loaded = 1'b1;

    // keep sn current for benches between accesses
    while (VIEW_STEP_V > 0.0) begin
      #(view_step_ns());
      advance();
    end
  end

  // access at the rising edge
  always @(posedge clk) begin : access
    logic [16:0] latched;
    logic [16:0] written;
    real reference;
    integer row;

    wait (loaded);
    advance();
    if ($realtime - last_edge_ns >= BURST_GAP_NS) begin
      energy_pj = energy_pj + e_burst_pj;
      bursts++;
    end
    last_edge_ns = $realtime;

    if (ce !== 1'b0) begin
      if (ce !== 1'b1 || (^{we, rfsh, rwe, addr, rdin, code, half}) === 1'bx
          || (we === 1'b1 && (^din) === 1'bx)) begin
        // an unknown access changes no cell and reads as unknown
        unknown_inputs++;
        if (we !== 1'b1) begin
          dout <= #(access_ns) 'x;
          rdout <= #(access_ns) 1'bx;
        end
      end else if (we) begin
        row = addr;
        written = {rdin, din};
        store(row, written);
        drive_ones(written);
        energy_pj = energy_pj + e_write_pj;
        writes++;
      end else begin
        row = addr;
        reference = vref[half][code];
        for (int column = 0; column < COLUMNS; column++)
          latched[column] = bitline(row, column) < reference;
        dout <= #(access_ns) latched[15:0];
        rdout <= #(access_ns) latched[16];
        if (rfsh) begin
          written = {rwe ? rdin : latched[16], latched[15:0]};
          store(row, written);
          drive_ones(written);
          energy_pj = energy_pj + e_refresh_pj;
          refreshes++;
        end else begin
          energy_pj = energy_pj + e_read_pj;
          reads++;
        end
      end
    end
  end

endmodule
