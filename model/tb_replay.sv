// lvds_rx model replay of transistor-level pins
`timescale 1ns/1fs

module tb_replay;

  localparam real LEAD_MARGIN_NS = 20.0;
  localparam real TAIL_NS = 10.0;

  real rxp;
  real rxn;
  real ibias = 20e-6;
  real vdd;
  real vss = 0.0;
  logic en = 1'b1;
  logic out;

  string pins_path;
  int pins_fd;
  int line_number;
  real t_s;
  real vp;
  real vn;
  real supply;
  real last_vp;
  real last_vn;
  real last_supply;
  real step_ps = 10.0;
  string edges_path;
  int edges_fd = 0;
  real lead_ns;
  logic started = 1'b0;
  int unknown_count = 0;

  lvds_rx dut (
    .RXP(rxp), .RXN(rxn), .IBIAS(ibias), .VDD(vdd), .VSS(vss), .EN(en), .OUT(out)
  );

  // Write every OUT change against the lead
  always @(out) begin
    if (started) begin
      if (out !== 1'b0 && out !== 1'b1) begin
        unknown_count++;
        $display("tb_replay: OUT is %b at %.6f ns", out, $realtime);
      end
      $fdisplay(edges_fd, "%.15e %b", ($realtime - lead_ns) * 1e-9, out);
    end
  end

  function automatic logic is_blank(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != 8'd32 && text[i] != 8'd9 && text[i] != 8'd10 && text[i] != 8'd13) return 1'b0;
    return 1'b1;
  endfunction

  // Read one sample line, skipping comments and blank lines
  function automatic int next_sample();
    string text;
    string rest;
    int first;
    while ($fgets(text, pins_fd)) begin
      line_number++;
      first = 0;
      while (first < text.len() && (text[first] == 8'd32 || text[first] == 8'd9)) first++;
      if (is_blank(text) || text[first] == "#") continue;
      rest = "";
      if ($sscanf(text, "%f %f %f %f %s", t_s, vp, vn, supply, rest) != 4)
        $fatal(1, "tb_replay: %s line %0d: expected 't_s vp vn vdd', got '%s'",
               pins_path, line_number, text.substr(0, text.len() - 2));
      return 1;
    end
    return 0;
  endfunction

  initial begin
    int samples;
    real last_s;

    if (!$value$plusargs("pins=%s", pins_path)) $fatal(1, "tb_replay: no +pins=FILE");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "tb_replay: no +edges=FILE");
    if ($value$plusargs("step_ps=%f", step_ps) && step_ps <= 0.0) $fatal(1, "tb_replay: +step_ps must be positive");
    pins_fd = $fopen(pins_path, "r");
    if (pins_fd == 0) $fatal(1, "tb_replay: cannot read %s", pins_path);
    line_number = 0;
    if (!next_sample())
      $fatal(1, "tb_replay: %s holds no samples", pins_path);

    // Hold the first sample through the wake
    rxp = vp;
    rxn = vn;
    vdd = supply;
    wait (dut.loaded === 1'b1);
    lead_ns = dut.wake_ns + LEAD_MARGIN_NS;
    edges_fd = $fopen(edges_path, "w");
    if (edges_fd == 0) $fatal(1, "tb_replay: cannot write %s", edges_path);
    $fdisplay(edges_fd, "# lead_s %.15e", lead_ns * 1e-9);

    // Watch OUT from the first time step on, once the model has driven it
    #(1e-6);
    started = 1'b1;
    if (out !== 1'b0 && out !== 1'b1) begin
      unknown_count++;
      $display("tb_replay: OUT is %b at the start", out);
    end
    if (t_s < 0.0) $fatal(1, "tb_replay: %s starts at a negative time", pins_path);

    // Play the samples, with straight-line points between them no further
    // apart than the step. The model sees no event for a value that does not
    // change, so it needs points inside every ramp to place its crossings.
    samples = 1;
    last_s = t_s;
    last_vp = vp;
    last_vn = vn;
    last_supply = supply;
    #(lead_ns + t_s * 1e9 - $realtime);
    while (next_sample()) begin
      int points;
      if (t_s <= last_s)
        $fatal(1, "tb_replay: %s line %0d: time %g s does not ascend", pins_path, line_number, t_s);
      points = $rtoi($ceil((t_s - last_s) * 1e12 / step_ps - 1e-9));
      for (int k = 1; k <= points; k++) begin
        real fraction;
        fraction = real'(k) / points;
        #(lead_ns + (last_s + fraction * (t_s - last_s)) * 1e9 - $realtime);
        rxp = last_vp + fraction * (vp - last_vp);
        rxn = last_vn + fraction * (vn - last_vn);
        vdd = last_supply + fraction * (supply - last_supply);
      end
      last_s = t_s;
      last_vp = vp;
      last_vn = vn;
      last_supply = supply;
      samples++;
    end
    $fclose(pins_fd);

    #(TAIL_NS);
    $fclose(edges_fd);
    $display("tb_replay: %0d samples over %.3f ns, lead %.3f ns", samples, last_s * 1e9, lead_ns);
    if (unknown_count > 0) $fatal(1, "tb_replay: OUT was unknown %0d times", unknown_count);
    $finish;
  end

endmodule
