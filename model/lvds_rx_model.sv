// lvds_rx timed model
`timescale 1ns/1fs

module lvds_rx #(
  parameter string TABLE = "model_table.txt"
) (
  input  real  RXP,
  input  real  RXN,
  input  real  IBIAS,
  input  real  VDD,
  input  real  VSS,
  input  logic EN,
  output logic OUT
);

  localparam int MAX_COLUMNS = 16;
  localparam int MAX_LEVELS = 4;
  localparam int MAX_WORDS = 2 + MAX_COLUMNS + 1;
  localparam int RISE = 0;
  localparam int FALL = 1;
  localparam int SCALARS = 7;
  localparam int COLUMN_KEYS = 9;
  localparam real POWER_GOOD_V = 1.0;

  // Table
  string corner;
  real vdd_v;
  real wake_ns;
  real lookahead_ps;
  real mem_ui_ps;
  real mem_tau_ps;
  real rail_tau_ns;
  int columns;
  int levels;
  real vcm_v [0:MAX_COLUMNS-1];
  real od_mv [0:1][0:MAX_LEVELS-1][0:MAX_COLUMNS-1];
  real delay_ps [0:1][0:MAX_LEVELS-1][0:MAX_COLUMNS-1];
  real sens_ps_per_mv [0:1][0:MAX_COLUMNS-1];
  real rail_ps_per_mv [0:1][0:MAX_COLUMNS-1];
  real mem_ps [0:1][0:MAX_COLUMNS-1];
  real offset_mv [0:MAX_COLUMNS-1];
  real offset_sigma_mv [0:MAX_COLUMNS-1];
  logic loaded = 1'b0;

  // Input path state
  real now;
  real start;
  real tc;
  logic positive;
  real vd_mv;
  real vcm;
  real offset_vcm = -1.0e9;
  real offset_now;
  real sample_time = -1.0;
  real sample_vd;
  real previous_time;
  real previous_vd;
  logic side;
  logic saved_side;
  logic decided_side;
  logic crossed = 1'b0;
  real crossed_at;
  real gap_ps;
  real memory;
  int settle_count = 0;
  int tag_count = 0;
  int pending_tag = 0;
  int saved_tag;
  real pending_time;
  real pending_supply;
  real pending_rail;
  real saved_time;
  real saved_supply;
  real saved_rail;
  int check_tag = 0;
  real decided_at;
  real od;
  real tpd_ps;
  real rail_share;
  int direction;
  real edge_time;
  real last_edge_time = 0.0;
  logic level = 1'b0;

  // Supply and enable state
  logic powered = 1'b0;
  logic rail_started = 1'b0;
  real rail_v;
  real rail_time;
  real rail_target;
  logic awake = 1'b0;
  int wake_count = 0;
  int wake_tag = 0;

  // Table reader

  string table_path;
  int line_number;
  string text;
  int word_start [0:MAX_WORDS-1];
  int word_end [0:MAX_WORDS-1];
  int word_count;
  logic seen_scalar [0:SCALARS-1];
  logic seen_column [0:COLUMN_KEYS-1];
  logic seen_level [0:3][0:MAX_LEVELS-1];
  int column_count [0:COLUMN_KEYS-1];
  int level_count [0:3][0:MAX_LEVELS-1];

  function automatic logic is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Split a line into words, dropping its comment
  function automatic void split_line();
    int start;
    int stop;
    stop = 0;
    while (stop < text.len() && text[stop] != "#") stop++;
    word_count = 0;
    start = -1;
    for (int i = 0; i <= stop; i++) begin
      if (i == stop || is_space(text[i])) begin
        if (start >= 0) begin
          if (word_count == MAX_WORDS)
            $fatal(1, "lvds_rx: %s line %0d: more than %0d words", table_path, line_number, MAX_WORDS);
          word_start[word_count] = start;
          word_end[word_count] = i - 1;
          word_count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic string word(int k);
    return text.substr(word_start[k], word_end[k]);
  endfunction

  function automatic real number(string item);
    real value;
    for (int i = 0; i < item.len(); i++) begin
      byte c;
      c = item[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        $fatal(1, "lvds_rx: %s line %0d: '%s' is not a number", table_path, line_number, item);
    end
    if ($sscanf(item, "%f", value) != 1)
      $fatal(1, "lvds_rx: %s line %0d: '%s' is not a number", table_path, line_number, item);
    return value;
  endfunction

  function automatic void expect_words(int count);
    if (word_count != count)
      $fatal(1, "lvds_rx: %s line %0d: %s takes %0d values, found %0d",
             table_path, line_number, word(0), count - 1, word_count - 1);
  endfunction

  function automatic void repeated(logic seen);
    if (seen)
      $fatal(1, "lvds_rx: %s line %0d: %s given twice", table_path, line_number, word(0));
  endfunction

  function automatic void read_scalar(int key);
    repeated(seen_scalar[key]);
    seen_scalar[key] = 1'b1;
    expect_words(2);
  endfunction

  // Per-column row: vcm_v, sens_rise, sens_fall, offset, offset_sigma, mem_rise, mem_fall,
  // rail_rise, rail_fall
  function automatic void read_columns(int key);
    repeated(seen_column[key]);
    seen_column[key] = 1'b1;
    if (word_count - 1 > MAX_COLUMNS)
      $fatal(1, "lvds_rx: %s line %0d: %s has %0d values, at most %0d",
             table_path, line_number, word(0), word_count - 1, MAX_COLUMNS);
    column_count[key] = word_count - 1;
    for (int j = 0; j < word_count - 1; j++) begin
      real value;
      value = number(word(j + 1));
      case (key)
        0: vcm_v[j] = value;
        1: sens_ps_per_mv[RISE][j] = value;
        2: sens_ps_per_mv[FALL][j] = value;
        3: offset_mv[j] = value;
        4: offset_sigma_mv[j] = value;
        5: mem_ps[RISE][j] = value;
        6: mem_ps[FALL][j] = value;
        7: rail_ps_per_mv[RISE][j] = value;
        8: rail_ps_per_mv[FALL][j] = value;
      endcase
    end
  endfunction

  // Per-level row: od_rise, rise, od_fall, fall
  function automatic void read_level(int key);
    real index;
    int l;
    if (word_count < 2)
      $fatal(1, "lvds_rx: %s line %0d: %s has no level", table_path, line_number, word(0));
    index = number(word(1));
    l = $rtoi(index);
    if (index != l || l < 0 || l >= MAX_LEVELS)
      $fatal(1, "lvds_rx: %s line %0d: level '%s' is not 0 to %0d",
             table_path, line_number, word(1), MAX_LEVELS - 1);
    repeated(seen_level[key][l]);
    seen_level[key][l] = 1'b1;
    if (word_count - 2 > MAX_COLUMNS)
      $fatal(1, "lvds_rx: %s line %0d: %s has %0d values, at most %0d",
             table_path, line_number, word(0), word_count - 2, MAX_COLUMNS);
    level_count[key][l] = word_count - 2;
    for (int j = 0; j < word_count - 2; j++) begin
      real value;
      value = number(word(j + 2));
      case (key)
        0: od_mv[RISE][l][j] = value;
        1: delay_ps[RISE][l][j] = value;
        2: od_mv[FALL][l][j] = value;
        3: delay_ps[FALL][l][j] = value;
      endcase
    end
  endfunction

  function automatic void read_line();
    string key;
    split_line();
    if (word_count == 0) return;
    key = word(0);
    if (key == "corner") begin read_scalar(0); corner = word(1); end
    else if (key == "vdd_v") begin read_scalar(1); vdd_v = number(word(1)); end
    else if (key == "wake_ns") begin read_scalar(2); wake_ns = number(word(1)); end
    else if (key == "lookahead_ps") begin read_scalar(3); lookahead_ps = number(word(1)); end
    else if (key == "mem_ui_ps") begin read_scalar(4); mem_ui_ps = number(word(1)); end
    else if (key == "mem_tau_ps") begin read_scalar(5); mem_tau_ps = number(word(1)); end
    else if (key == "rail_tau_ns") begin read_scalar(6); rail_tau_ns = number(word(1)); end
    else if (key == "vcm_v") read_columns(0);
    else if (key == "sens_rise_ps_per_mv") read_columns(1);
    else if (key == "sens_fall_ps_per_mv") read_columns(2);
    else if (key == "offset_mv") read_columns(3);
    else if (key == "offset_sigma_mv") read_columns(4);
    else if (key == "mem_rise_ps") read_columns(5);
    else if (key == "mem_fall_ps") read_columns(6);
    else if (key == "rail_rise_ps_per_mv") read_columns(7);
    else if (key == "rail_fall_ps_per_mv") read_columns(8);
    else if (key == "od_rise_mv") read_level(0);
    else if (key == "rise_ps") read_level(1);
    else if (key == "od_fall_mv") read_level(2);
    else if (key == "fall_ps") read_level(3);
    else $fatal(1, "lvds_rx: %s line %0d: unknown key '%s'", table_path, line_number, key);
  endfunction

  function automatic string scalar_name(int key);
    case (key)
      0: return "corner";
      1: return "vdd_v";
      2: return "wake_ns";
      3: return "lookahead_ps";
      4: return "mem_ui_ps";
      5: return "mem_tau_ps";
      default: return "rail_tau_ns";
    endcase
  endfunction

  function automatic string column_name(int key);
    case (key)
      0: return "vcm_v";
      1: return "sens_rise_ps_per_mv";
      2: return "sens_fall_ps_per_mv";
      3: return "offset_mv";
      4: return "offset_sigma_mv";
      5: return "mem_rise_ps";
      6: return "mem_fall_ps";
      7: return "rail_rise_ps_per_mv";
      default: return "rail_fall_ps_per_mv";
    endcase
  endfunction

  function automatic string level_name(int key);
    case (key)
      0: return "od_rise_mv";
      1: return "rise_ps";
      2: return "od_fall_mv";
      default: return "fall_ps";
    endcase
  endfunction

  // Check the table for completeness and order
  function automatic void check_table();
    for (int k = 0; k < SCALARS; k++)
      if (!seen_scalar[k]) $fatal(1, "lvds_rx: %s: key %s is missing", table_path, scalar_name(k));
    for (int k = 0; k < COLUMN_KEYS; k++)
      if (!seen_column[k]) $fatal(1, "lvds_rx: %s: key %s is missing", table_path, column_name(k));

    columns = column_count[0];
    if (columns < 2)
      $fatal(1, "lvds_rx: %s: vcm_v has %0d values, at least 2", table_path, columns);
    for (int k = 1; k < COLUMN_KEYS; k++)
      if (column_count[k] != columns)
        $fatal(1, "lvds_rx: %s: %s has %0d values, vcm_v has %0d",
               table_path, column_name(k), column_count[k], columns);
    for (int j = 1; j < columns; j++)
      if (vcm_v[j] <= vcm_v[j - 1])
        $fatal(1, "lvds_rx: %s: vcm_v is not ascending at column %0d", table_path, j);

    levels = 0;
    for (int l = 0; l < MAX_LEVELS; l++)
      for (int k = 0; k < 4; k++)
        if (seen_level[k][l]) levels = l + 1;
    if (levels == 0) $fatal(1, "lvds_rx: %s: no delay levels", table_path);
    for (int l = 0; l < levels; l++)
      for (int k = 0; k < 4; k++) begin
        if (!seen_level[k][l])
          $fatal(1, "lvds_rx: %s: key %s %0d is missing", table_path, level_name(k), l);
        if (level_count[k][l] != columns)
          $fatal(1, "lvds_rx: %s: %s %0d has %0d values, vcm_v has %0d",
                 table_path, level_name(k), l, level_count[k][l], columns);
      end

    if (vdd_v <= POWER_GOOD_V) $fatal(1, "lvds_rx: %s: vdd_v %g V is too low", table_path, vdd_v);
    if (wake_ns < 0.0) $fatal(1, "lvds_rx: %s: wake_ns is negative", table_path);
    if (lookahead_ps <= 0.0) $fatal(1, "lvds_rx: %s: lookahead_ps must be positive", table_path);
    if (mem_ui_ps <= 0.0) $fatal(1, "lvds_rx: %s: mem_ui_ps must be positive", table_path);
    if (mem_tau_ps <= 0.0) $fatal(1, "lvds_rx: %s: mem_tau_ps must be positive", table_path);
    if (rail_tau_ns <= 0.0) $fatal(1, "lvds_rx: %s: rail_tau_ns must be positive", table_path);
    for (int e = RISE; e <= FALL; e++)
      for (int l = 0; l < levels; l++)
        for (int j = 0; j < columns; j++) begin
          if (od_mv[e][l][j] < 0.0)
            $fatal(1, "lvds_rx: %s: negative overdrive at level %0d column %0d", table_path, l, j);
          if (delay_ps[e][l][j] <= 0.0)
            $fatal(1, "lvds_rx: %s: delay not positive at level %0d column %0d", table_path, l, j);
        end
  endfunction

  // Sort each column's levels by overdrive
  function automatic void sort_levels();
    for (int e = RISE; e <= FALL; e++)
      for (int j = 0; j < columns; j++) begin
        for (int l = 1; l < levels; l++)
          for (int m = l; m > 0 && od_mv[e][m][j] < od_mv[e][m - 1][j]; m--) begin
            real od;
            real delay;
            od = od_mv[e][m][j];
            delay = delay_ps[e][m][j];
            od_mv[e][m][j] = od_mv[e][m - 1][j];
            delay_ps[e][m][j] = delay_ps[e][m - 1][j];
            od_mv[e][m - 1][j] = od;
            delay_ps[e][m - 1][j] = delay;
          end
        for (int l = 1; l < levels; l++)
          if (od_mv[e][l][j] == od_mv[e][l - 1][j])
            $fatal(1, "lvds_rx: %s: two levels share the overdrive %g mV at vcm %g V",
                   table_path, od_mv[e][l][j], vcm_v[j]);
      end
  endfunction

  initial begin
    int fd;
    table_path = TABLE;
    if ($value$plusargs("table=%s", table_path))
      ;
    for (int k = 0; k < SCALARS; k++) seen_scalar[k] = 1'b0;
    for (int k = 0; k < COLUMN_KEYS; k++) seen_column[k] = 1'b0;
    for (int k = 0; k < 4; k++)
      for (int l = 0; l < MAX_LEVELS; l++) seen_level[k][l] = 1'b0;

    fd = $fopen(table_path, "r");
    if (fd == 0) $fatal(1, "lvds_rx: cannot read table %s", table_path);
    line_number = 0;
    while ($fgets(text, fd)) begin
      line_number++;
      read_line();
    end
    $fclose(fd);
    check_table();
    sort_levels();
    $display("lvds_rx: table %s, corner %s, %0d columns, %0d levels", table_path, corner, columns, levels);
    loaded = 1'b1;
  end

  // Interpolation

  // Fractional column index of a common mode, clamped to the table
  function automatic real column_position(real cm);
    if (cm <= vcm_v[0]) return 0.0;
    for (int j = 1; j < columns; j++)
      if (cm < vcm_v[j]) return (j - 1) + (cm - vcm_v[j - 1]) / (vcm_v[j] - vcm_v[j - 1]);
    return columns - 1;
  endfunction

  function automatic int column_below(real position);
    int j;
    j = $rtoi(position);
    return (j >= columns - 1) ? columns - 2 : j;
  endfunction

  // Column rows, interpolated in common mode by column_value
  localparam int OFFSET = 0;
  localparam int SENSITIVITY = 1;
  localparam int RAIL = 2;
  localparam int MEMORY = 3;

  function automatic real column_value(int row, int direction, real cm);
    real p;
    int j;
    real below;
    real above;
    p = column_position(cm);
    j = column_below(p);
    case (row)
      OFFSET: begin below = offset_mv[j]; above = offset_mv[j + 1]; end
      SENSITIVITY: begin below = sens_ps_per_mv[direction][j]; above = sens_ps_per_mv[direction][j + 1]; end
      RAIL: begin below = rail_ps_per_mv[direction][j]; above = rail_ps_per_mv[direction][j + 1]; end
      default: begin below = mem_ps[direction][j]; above = mem_ps[direction][j + 1]; end
    endcase
    return below + (p - j) * (above - below);
  endfunction

  // Weight m(gap) of the memory term
  function automatic real memory_weight(real gap);
    if (gap <= mem_ui_ps) return 1.0;
    return $exp(-(gap - mem_ui_ps) / mem_tau_ps);
  endfunction

  // Delay of one column at an overdrive. Above the largest overdrive the
  // delay is held. Below the smallest it follows the line through the two
  // smallest levels, kept between that level's delay and twice it, so the
  // delay never falls as the overdrive shrinks.
  function automatic real column_delay(int direction, int j, real od);
    real od_low;
    real delay_low;
    real slope;
    real delay;
    int last;
    last = levels - 1;
    if (od >= od_mv[direction][last][j]) return delay_ps[direction][last][j];
    for (int l = 1; l < levels; l++)
      if (od >= od_mv[direction][l - 1][j] && od < od_mv[direction][l][j])
        return delay_ps[direction][l - 1][j] + (od - od_mv[direction][l - 1][j])
               * (delay_ps[direction][l][j] - delay_ps[direction][l - 1][j])
               / (od_mv[direction][l][j] - od_mv[direction][l - 1][j]);
    od_low = od_mv[direction][0][j];
    delay_low = delay_ps[direction][0][j];
    slope = (delay_ps[direction][1][j] - delay_low) / (od_mv[direction][1][j] - od_low);
    delay = delay_low + (od - od_low) * slope;
    if (delay < delay_low) delay = delay_low;
    if (delay > 2.0 * delay_low) delay = 2.0 * delay_low;
    return delay;
  endfunction

  function automatic real edge_delay(int direction, real od, real cm);
    real p;
    int j;
    real below;
    real above;
    p = column_position(cm);
    j = column_below(p);
    below = column_delay(direction, j, od);
    above = column_delay(direction, j + 1, od);
    return below + (p - j) * (above - below);
  endfunction

  // Input path

  // Evaluate the pins once per time step, after every pin of that step has
  // been written, because RXP and RXN arrive as separate events.
  always @(RXP, RXN, VSS, loaded)
    if (loaded) settle_count <= settle_count + 1;

  // The input is taken as piecewise linear between its updates, so a driver
  // must update it on a step much finer than the lookahead. A value written
  // again unchanged makes no event, so a held value is taken to start its
  // ramp at most one lookahead before the next update.
  always @(settle_count) begin
    now = $realtime;
    vcm = (RXP + RXN) / 2.0 - VSS;
    if (vcm != offset_vcm) begin
      offset_vcm = vcm;
      offset_now = column_value(OFFSET, RISE, vcm);
    end
    vd_mv = (RXP - RXN) * 1000.0 - offset_now;
    positive = vd_mv > 0.0;

    if (sample_time < 0.0) begin
      // Start settled on the first input
      side = positive;
      level = positive;
      decided_side = positive;
      previous_time = now;
      previous_vd = vd_mv;
      saved_side = side;
      saved_tag = pending_tag;
    end else if (now != sample_time) begin
      previous_time = sample_time;
      previous_vd = sample_vd;
      saved_side = side;
      saved_tag = pending_tag;
      saved_time = pending_time;
      saved_supply = pending_supply;
      saved_rail = pending_rail;
    end else begin
      // A second update within one time step replaces the first
      side = saved_side;
      pending_tag = saved_tag;
      pending_time = saved_time;
      pending_supply = saved_supply;
      pending_rail = saved_rail;
    end
    sample_time = now;
    sample_vd = vd_mv;

    // Register a crossing, dropping any that is still pending
    if (positive != side) begin
      side = positive;
      start = max_real(previous_time, now - lookahead_ps / 1000.0);
      tc = start + (now - start) * previous_vd / (previous_vd - vd_mv);
      tag_count++;
      pending_tag = tag_count;
      pending_time = tc;
      // Read the supply at the first update after the crossing
      pending_supply = VDD - VSS;
      pending_rail = rail_at(now);
      check_tag <= #(max_real(tc + lookahead_ps / 1000.0 - now, 0.0)) tag_count;
    end
  end

  function automatic real max_real(real a, real b);
    return (a > b) ? a : b;
  endfunction

  // Decide a crossing at the end of its lookahead. A crossing that the input
  // undid within the lookahead has lost its tag by now, so pulses shorter
  // than the lookahead never reach OUT. The crossing that undid it comes back
  // to the decided side and is dropped as well, so neither half of such a
  // pulse counts as the previous crossing of the memory term.
  always @(check_tag) begin
    if (check_tag == pending_tag && side != decided_side) begin
      decided_at = $realtime;
      decided_side = side;
      od = (vd_mv < 0.0) ? -vd_mv : vd_mv;
      direction = side ? RISE : FALL;

      // Gap to the previous accepted crossing, infinite before the first
      gap_ps = (pending_time - crossed_at) * 1000.0;
      memory = crossed ? memory_weight(gap_ps) : 0.0;
      crossed = 1'b1;
      crossed_at = pending_time;

      // The rail share of the supply sensitivity sees the filtered supply
      rail_share = column_value(RAIL, direction, vcm);
      tpd_ps = edge_delay(direction, od, vcm)
               + (column_value(SENSITIVITY, direction, vcm) - rail_share) * (pending_supply - vdd_v) * 1000.0
               + rail_share * (pending_rail - vdd_v) * 1000.0
               + column_value(MEMORY, direction, vcm) * memory;

      // Keep edges in time order and never in the past. An edge that the
      // delays would place before the previous one is moved onto it, so the
      // pulse between them vanishes.
      edge_time = max_real(pending_time + tpd_ps / 1000.0, decided_at);
      edge_time = max_real(edge_time, last_edge_time);
      last_edge_time = edge_time;
      level <= #(edge_time - decided_at) side;
    end
  end

  // Supply and enable

  // Filtered supply of the rail, exact for a supply held between its updates
  function automatic real rail_at(real t);
    if (!rail_started) return VDD - VSS;
    return rail_target + (rail_v - rail_target) * $exp(-(t - rail_time) / rail_tau_ns);
  endfunction

  always @(VDD, VSS, loaded) begin
    powered = (VDD - VSS) >= POWER_GOOD_V;
    if (loaded) begin
      rail_v = rail_started ? rail_at($realtime) : VDD - VSS;
      rail_started = 1'b1;
      rail_time = $realtime;
      rail_target = VDD - VSS;
    end
  end

  always @(EN, powered, loaded) begin
    awake = 1'b0;
    wake_count++;
    if (loaded && EN === 1'b1 && powered) wake_tag <= #(wake_ns) wake_count;
  end

  always @(wake_tag)
    if (wake_tag == wake_count && EN === 1'b1 && powered) awake = 1'b1;

  // An EN of X or Z counts as low, so OUT is never unknown
  assign OUT = (EN === 1'b1 && powered && awake) ? level : 1'b0;

endmodule
