// lvds_rx model eye over a long PRBS
`timescale 1ns/1fs

module tb_eye;

  localparam real LEAD_MARGIN_NS = 20.0;
  localparam real TAIL_NS = 10.0;
  localparam real GRID_NS = 0.001;
  localparam real RIPPLE_PERIOD_NS = 20.0;
  localparam real RIPPLE_EDGE_NS = 1.0;
  localparam int MAX_ACTIVE = 256;
  localparam real SETTLED_TOLERANCE = 0.1;
  localparam real SETTLED_BAND = 1e-4;

  real rxp;
  real rxn;
  real ibias = 20e-6;
  real vdd;
  real vss = 0.0;
  logic en = 1'b1;
  logic out;

  // Run settings
  int order = 7;
  int nbits = 100000;
  real rate_mbps = 600.0;
  real vcm = 0.85;
  real vid_mv = 200.0;
  real ripple_mv = 100.0;
  real vdd_v;
  real step_ps = 10.0;
  int wave_start = 200;
  int wave_ui = 200;
  string line_path;
  string out_path;
  int out_fd;
  logic started = 1'b0;
  int unknown_count = 0;
  int out_edges = 0;

  // Line step response on a 1 ps grid
  real response [];
  real response_span_ns;
  real settled;

  real times [$];
  real values [$];

  // Pattern and transitions still settling on the line
  logic pattern [];
  real active_time [0:MAX_ACTIVE-1];
  real active_step [0:MAX_ACTIVE-1];
  int active_head = 0;
  int active_count = 0;
  real base_mv;

  lvds_rx dut (
    .RXP(rxp), .RXN(rxn), .IBIAS(ibias), .VDD(vdd), .VSS(vss), .EN(en), .OUT(out)
  );

  always @(out) begin
    if (started) begin
      if (out !== 1'b0 && out !== 1'b1) begin
        unknown_count++;
        $display("tb_eye: OUT is %b at %.6f ns", out, $realtime);
      end
      out_edges++;
      $fdisplay(out_fd, "o %.15e %b", $realtime * 1e-9, out);
    end
  end

  // Read the step response and resample it on the grid
  task automatic read_line_response();
    int fd;
    int line_number;
    int count;
    int first;
    string text;
    string rest;
    real t_s;
    real v;
    int j;

    fd = $fopen(line_path, "r");
    if (fd == 0) $fatal(1, "tb_eye: cannot read line response %s", line_path);
    line_number = 0;
    while ($fgets(text, fd)) begin
      line_number++;
      first = 0;
      while (first < text.len() && (text[first] == 8'd32 || text[first] == 8'd9)) first++;
      if (first >= text.len() || text[first] == "#" || text[first] == 8'd10 || text[first] == 8'd13)
        continue;
      rest = "";
      if ($sscanf(text, "%f %f %s", t_s, v, rest) != 2)
        $fatal(1, "tb_eye: %s line %0d: expected 't_s v'", line_path, line_number);
      if (times.size() > 0 && t_s * 1e9 <= times[times.size() - 1])
        $fatal(1, "tb_eye: %s line %0d: time does not ascend", line_path, line_number);
      times.push_back(t_s * 1e9);
      values.push_back(v);
    end
    $fclose(fd);
    count = times.size();
    if (count < 2) $fatal(1, "tb_eye: %s has %0d points, need 2 or more", line_path, count);
    if (times[0] < 0.0) $fatal(1, "tb_eye: %s starts before 0 s", line_path);
    settled = values[count - 1];
    if (settled < 1.0 - SETTLED_TOLERANCE || settled > 1.0 + SETTLED_TOLERANCE)
      $fatal(1, "tb_eye: %s settles at %g, not 1", line_path, settled);

    // Trim the tail that stays within 1e-4 of the settled value, because
    // every transition still on the line costs a term on every sample.
    j = count - 1;
    while (j > 0 && values[j - 1] > settled - SETTLED_BAND && values[j - 1] < settled + SETTLED_BAND) j--;
    response_span_ns = times[j] + GRID_NS;
    response = new[$rtoi($ceil(response_span_ns / GRID_NS)) + 1];
    j = 0;
    for (int i = 0; i < response.size(); i++) begin
      real t;
      t = i * GRID_NS;
      while (j < count - 2 && times[j + 1] <= t) j++;
      if (t <= times[0]) response[i] = values[0];
      else if (t >= times[count - 1]) response[i] = settled;
      else response[i] = values[j] + (t - times[j]) * (values[j + 1] - values[j]) / (times[j + 1] - times[j]);
    end
    $display("tb_eye: line response %s, %0d points, settles at %.4f within %.3f ns",
             line_path, count, settled, response_span_ns);
  endtask

  // 50 MHz trapezoid centred on the supply
  function automatic real supply_at(real t);
    real phase;
    real shape;
    phase = t - RIPPLE_PERIOD_NS * $floor(t / RIPPLE_PERIOD_NS);
    if (phase < RIPPLE_EDGE_NS) shape = phase / RIPPLE_EDGE_NS;
    else if (phase < RIPPLE_PERIOD_NS / 2) shape = 1.0;
    else if (phase < RIPPLE_PERIOD_NS / 2 + RIPPLE_EDGE_NS) shape = 1.0 - (phase - RIPPLE_PERIOD_NS / 2) / RIPPLE_EDGE_NS;
    else shape = 0.0;
    return vdd_v + ripple_mv / 1000.0 * (shape - 0.5);
  endfunction

  // PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1, both from all ones
  task automatic make_pattern();
    int state;
    int mask;
    int newest;
    mask = (1 << order) - 1;
    state = mask;
    pattern = new[nbits];
    for (int k = 0; k < nbits; k++) begin
      newest = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1;
      state = ((state << 1) | newest) & mask;
      pattern[k] = newest;
    end
  endtask

  initial begin
    real ui_ns;
    real t0_ns;
    real end_ns;
    real step_ns;
    real t;
    real vd_mv;
    real previous_t;
    real previous_vd;
    int next_bit;
    logic level;
    int crossings;
    int index;
    int slot;
    int point;
    real position;
    int quiet_bit;
    real quiet_end;
    real wave_from_ns;
    real wave_to_ns;

    // Settings
    if ($value$plusargs("prbs=%d", order) && order != 7 && order != 15)
      $fatal(1, "tb_eye: +prbs must be 7 or 15");
    if ($value$plusargs("bits=%d", nbits) && nbits < 1) $fatal(1, "tb_eye: +bits must be positive");
    if ($value$plusargs("rate_mbps=%f", rate_mbps) && rate_mbps <= 0.0) $fatal(1, "tb_eye: +rate_mbps must be positive");
    if ($value$plusargs("vcm=%f", vcm))
      ;
    if ($value$plusargs("vid_mv=%f", vid_mv) && vid_mv <= 0.0) $fatal(1, "tb_eye: +vid_mv must be positive");
    if ($value$plusargs("ripple_mv=%f", ripple_mv) && ripple_mv < 0.0) $fatal(1, "tb_eye: +ripple_mv is negative");
    if ($value$plusargs("step_ps=%f", step_ps) && step_ps <= 0.0) $fatal(1, "tb_eye: +step_ps must be positive");
    if ($value$plusargs("wave_ui=%d", wave_ui) && wave_ui < 0) $fatal(1, "tb_eye: +wave_ui is negative");
    if (!$value$plusargs("line=%s", line_path)) $fatal(1, "tb_eye: no +line=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_eye: no +out=FILE");
    if (wave_start + wave_ui > nbits) wave_start = 0;

    // Quiet line at the idle level through the wake
    base_mv = -vid_mv;
    rxp = vcm + base_mv / 2000.0;
    rxn = vcm - base_mv / 2000.0;
    vdd = 1.8;
    wait (dut.loaded === 1'b1);
    vdd_v = dut.vdd_v;
    if ($value$plusargs("vdd=%f", vdd_v))
      ;
    vdd = supply_at(0.0);
    read_line_response();
    make_pattern();

    ui_ns = 1000.0 / rate_mbps;
    step_ns = step_ps / 1000.0;
    t0_ns = dut.wake_ns + LEAD_MARGIN_NS;
    end_ns = t0_ns + nbits * ui_ns + response_span_ns + TAIL_NS;
    wave_from_ns = t0_ns + wave_start * ui_ns;
    wave_to_ns = t0_ns + (wave_start + wave_ui) * ui_ns;

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "tb_eye: cannot write %s", out_path);
    $fdisplay(out_fd, "# lvds_rx model eye, w: pin differential, p: its zero crossings, o: OUT edges");
    $fdisplay(out_fd, "corner %s", dut.corner);
    $fdisplay(out_fd, "prbs %0d", order);
    $fdisplay(out_fd, "bits %0d", nbits);
    $fdisplay(out_fd, "ui_s %.15e", ui_ns * 1e-9);
    $fdisplay(out_fd, "t0_s %.15e", t0_ns * 1e-9);
    $fdisplay(out_fd, "step_s %.15e", step_ns * 1e-9);
    $fdisplay(out_fd, "vcm_v %.6f", vcm);
    $fdisplay(out_fd, "vid_mv %.6f", vid_mv);
    $fdisplay(out_fd, "ripple_mv %.6f", ripple_mv);
    $fdisplay(out_fd, "vdd_v %.6f", vdd_v);
    $fwrite(out_fd, "pattern ");
    for (int k = 0; k < nbits; k++) $fwrite(out_fd, "%0d", pattern[k]);
    $fwrite(out_fd, "\n");
    $display("tb_eye: corner %s, PRBS%0d, %0d bits at %.1f Mb/s, vcm %.3f V, vid %.1f mV, supply %.3f V with %.1f mV ripple",
             dut.corner, order, nbits, rate_mbps, vcm, vid_mv, vdd_v, ripple_mv);

    // Watch OUT from the first time step on, once the model has driven it
    #(1e-6);
    started = 1'b1;
    if (out !== 1'b0 && out !== 1'b1) begin
      unknown_count++;
      $display("tb_eye: OUT is %b at the start", out);
    end

    // Superpose the step response of every transition
    next_bit = 0;
    level = 1'b0;
    crossings = 0;
    previous_t = 0.0;
    previous_vd = base_mv;
    index = 1;
    t = step_ns;
    while (t <= end_ns) begin
      // Skip the samples of a settled line outside the stretch written for
      // the plot. The pins do not move there, so the model sees the same events.
      if (active_count == 0 && !(t >= wave_from_ns && t < wave_to_ns)) begin
        quiet_bit = next_bit;
        while (quiet_bit < nbits && pattern[quiet_bit] == level) quiet_bit++;
        quiet_end = (quiet_bit < nbits) ? t0_ns + quiet_bit * ui_ns : end_ns;
        if (quiet_end > wave_from_ns && t < wave_from_ns) quiet_end = wave_from_ns;
        if (quiet_end - step_ns > t) begin
          index = $rtoi($floor((quiet_end - step_ns) / step_ns));
          t = index * step_ns;
        end
      end
      #(t - $realtime);

      // Start the transitions that have begun
      while (next_bit < nbits && t0_ns + next_bit * ui_ns <= t) begin
        if (pattern[next_bit] != level) begin
          if (active_count == MAX_ACTIVE) $fatal(1, "tb_eye: more than %0d transitions settling", MAX_ACTIVE);
          active_time[(active_head + active_count) % MAX_ACTIVE] = t0_ns + next_bit * ui_ns;
          active_step[(active_head + active_count) % MAX_ACTIVE] = pattern[next_bit] ? 2.0 * vid_mv : -2.0 * vid_mv;
          active_count++;
          level = pattern[next_bit];
        end
        next_bit++;
      end

      // Fold settled transitions into the base
      while (active_count > 0 && t - active_time[active_head] >= response_span_ns) begin
        base_mv += active_step[active_head] * settled;
        active_head = (active_head + 1) % MAX_ACTIVE;
        active_count--;
      end

      vd_mv = base_mv;
      slot = active_head;
      for (int k = 0; k < active_count; k++) begin
        position = (t - active_time[slot]) / GRID_NS;
        point = $rtoi(position);
        vd_mv += active_step[slot] * (response[point] + (position - point) * (response[point + 1] - response[point]));
        slot = (slot == MAX_ACTIVE - 1) ? 0 : slot + 1;
      end

      rxp = vcm + vd_mv / 2000.0;
      rxn = vcm - vd_mv / 2000.0;
      vdd = supply_at(t);

      // Record the pins
      if ((vd_mv > 0.0) != (previous_vd > 0.0)) begin
        crossings++;
        $fdisplay(out_fd, "p %.15e %0d",
                  (previous_t + (t - previous_t) * previous_vd / (previous_vd - vd_mv)) * 1e-9,
                  vd_mv > 0.0 ? 1 : -1);
      end
      if (t >= wave_from_ns && t < wave_to_ns)
        $fdisplay(out_fd, "w %.15e %.6f", t * 1e-9, vd_mv / 1000.0);
      previous_t = t;
      previous_vd = vd_mv;
      index++;
      t = index * step_ns;
    end

    $fdisplay(out_fd, "end_s %.15e", $realtime * 1e-9);
    $fclose(out_fd);
    $display("tb_eye: %0d pin crossings, %0d OUT edges, %.3f us simulated",
             crossings, out_edges, $realtime / 1000.0);
    if (unknown_count > 0) $fatal(1, "tb_eye: OUT was unknown %0d times", unknown_count);
    $finish;
  end

endmodule
