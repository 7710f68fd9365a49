// lvds_rx model testbench
`timescale 1ns/1fs

module tb_lvds_rx_model;

  localparam real STEP_NS = 0.01;
  localparam real RAMP_NS = 0.04;
  localparam real TOLERANCE_PS = 1.0;
  localparam real WAKE_NS = 300.0;
  localparam real MEM_UI_PS = 1666.67;
  localparam real MEM_TAU_PS = 1500.0;
  localparam real RAIL_TAU_NS = 5.0;
  // Settle longer than 20 memory time constants before a timed edge, so the
  // memory term stays below 1 fs unless a check asks for it.
  localparam real SETTLE_NS = 40.0;

  real rxp;
  real rxn;
  real ibias = 20e-6;
  real vdd = 1.8;
  real vss = 0.0;
  logic en;
  logic out;

  real vcm_now = 0.85;
  real diff_now = -100.0;
  int passed = 0;
  int failed = 0;
  logic en_known = 1'b0;
  int out_changes = 0;
  real out_time = 0.0;
  int unknown_count = 0;

  lvds_rx #(.TABLE("tests/cases/model_table.txt")) dut (
    .RXP(rxp), .RXN(rxn), .IBIAS(ibias), .VDD(vdd), .VSS(vss), .EN(en), .OUT(out)
  );

  // Record every OUT change
  always @(out) begin
    out_changes++;
    out_time = $realtime;
    if (en_known && out !== 1'b0 && out !== 1'b1) begin
      unknown_count++;
      $display("FAIL OUT is %b at %.3f ns", out, $realtime);
    end
  end

  function automatic void report(string name, logic ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s (%s)", name, detail);
    end else begin
      failed++;
      $display("FAIL %s (%s)", name, detail);
    end
  endfunction

  function automatic void set_pins(real vcm, real diff_mv);
    vcm_now = vcm;
    diff_now = diff_mv;
    rxp = vcm + diff_mv / 2000.0;
    rxn = vcm - diff_mv / 2000.0;
  endfunction

  // Move the differential linearly on the sample step
  task automatic ramp(real to_mv, real ramp_ns);
    real from_mv;
    int steps;
    from_mv = diff_now;
    steps = $rtoi(ramp_ns / STEP_NS + 0.5);
    for (int k = 1; k <= steps; k++) begin
      #(STEP_NS);
      set_pins(vcm_now, from_mv + (to_mv - from_mv) * k / steps);
    end
  endtask

  // Settle on one side, cross with a short ramp and time the OUT edge
  task automatic check_delay(string name, real vcm, real from_mv, real to_mv,
                             real threshold_mv, real expected_ps);
    real start;
    real crossing;
    real delay_ps;
    int changes;
    logic target;
    string detail;
    set_pins(vcm, diff_now);
    ramp(from_mv, 1.0);
    #(SETTLE_NS);
    start = $realtime;
    changes = out_changes;
    ramp(to_mv, RAMP_NS);
    #(3.0);
    crossing = start + RAMP_NS * (threshold_mv - from_mv) / (to_mv - from_mv);
    delay_ps = (out_time - crossing) * 1000.0;
    target = to_mv > from_mv;
    $sformat(detail, "%0d edge, OUT %b, delay %.3f ps, expected %.3f ps",
             out_changes - changes, out, delay_ps, expected_ps);
    report(name, out_changes - changes == 1 && out === target
                 && delay_ps > expected_ps - TOLERANCE_PS && delay_ps < expected_ps + TOLERANCE_PS,
           detail);
  endtask

  // Cross between -100 and +100 mV, cross back a gap later and time the
  // second OUT edge
  task automatic check_memory(string name, real vcm, logic rising, real gap_ps, real expected_ps);
    real start;
    real crossing;
    real delay_ps;
    real swing_mv;
    int changes;
    string detail;
    swing_mv = rising ? 100.0 : -100.0;
    set_pins(vcm, diff_now);
    ramp(swing_mv, 1.0);
    #(SETTLE_NS);
    start = $realtime;
    changes = out_changes;
    ramp(-swing_mv, RAMP_NS);
    #(gap_ps / 1000.0 - RAMP_NS);
    ramp(swing_mv, RAMP_NS);
    #(3.0);
    crossing = start + gap_ps / 1000.0 + RAMP_NS / 2.0;
    delay_ps = (out_time - crossing) * 1000.0;
    $sformat(detail, "%0d edges, OUT %b, delay %.3f ps, expected %.3f ps",
             out_changes - changes, out, delay_ps, expected_ps);
    report(name, out_changes - changes == 2 && out === rising
                 && delay_ps > expected_ps - TOLERANCE_PS && delay_ps < expected_ps + TOLERANCE_PS,
           detail);
  endtask

  // Step the supply a lead time before the crossing of a 0.85 V edge
  task automatic check_supply_step(string name, logic rising, real step_mv, real lead_ns,
                                   real expected_ps);
    fork
      check_delay(name, 0.85, rising ? -100.0 : 100.0, rising ? 100.0 : -100.0, 0.0, expected_ps);
      begin
        #(1.0 + SETTLE_NS + RAMP_NS / 2.0 - lead_ns);
        vdd = 1.8 + step_mv / 1000.0;
      end
    join
    vdd = 1.8;
  endtask

  // Share of a supply step that the rail has taken a time after it, read
  // one sample step after the crossing
  function automatic real rail_share(real after_ns);
    return 1.0 - $exp(-(after_ns + STEP_NS) / RAIL_TAU_NS);
  endfunction

  // Hold OUT and count its changes over a stretch of input
  task automatic expect_quiet(string name, logic level, real vcm, real from_mv, real to_mv, real hold_ns);
    int changes;
    string detail;
    changes = out_changes;
    set_pins(vcm, diff_now);
    ramp(from_mv, 1.0);
    ramp(to_mv, RAMP_NS);
    #(hold_ns);
    $sformat(detail, "%0d changes, OUT %b", out_changes - changes, out);
    report(name, out_changes == changes && out === level, detail);
  endtask

  initial begin
    real start;
    int changes;
    real delay_ps;
    string detail;
    set_pins(0.85, 100.0);
    en = 1'b0;
    #(0.001);
    en_known = 1'b1;
    out_changes = 0;

    // Reset and wake
    #(50.0);
    report("EN low holds OUT low", out === 1'b0 && out_changes == 0,
           $sformatf("OUT %b after 50 ns", out));
    start = $realtime;
    en = 1'b1;
    #(WAKE_NS - 0.01);
    report("OUT low during the wake", out === 1'b0 && out_changes == 0,
           $sformatf("OUT %b at %.2f ns after EN", out, $realtime - start));
    #(0.02);
    report("OUT takes the input level after the wake", out === 1'b1 && out_time - start > WAKE_NS - 0.001
           && out_time - start < WAKE_NS + 0.001,
           $sformatf("OUT %b, rose %.4f ns after EN", out, out_time - start));

    // Delays at table points
    check_delay("fall at a table point", 0.85, 100.0, -100.0, 0.0, 500.0);
    check_delay("rise at a table point", 0.85, -100.0, 100.0, 0.0, 600.0);
    check_delay("rise at the low table level", 0.85, -10.0, 10.0, 0.0, 800.0);

    // Interpolation
    check_delay("rise between common-mode columns", 0.55, -100.0, 100.0, 0.0, 550.0);
    check_delay("fall between common-mode columns", 0.55, 100.0, -100.0, 0.0, 450.0);
    check_delay("rise between overdrive levels", 0.85, -55.0, 55.0, 0.0, 700.0);
    check_delay("fall between overdrive levels", 0.85, 55.0, -55.0, 0.0, 600.0);
    check_delay("rise above the largest overdrive", 0.85, -200.0, 200.0, 0.0, 600.0);
    check_delay("rise below the smallest overdrive", 0.85, -5.0, 5.0, 0.0, 800.0 + 5.0 * 200.0 / 90.0);
    check_delay("rise held at twice the smallest level's delay", 0.25, -50.0, 50.0, 0.0, 1400.0);
    check_delay("fall held at the smallest level's delay", 0.25, 5.0, -5.0, 0.0, 300.0);
    check_delay("rise beyond the last column", 1.6, -97.0, 103.0, 3.0, 700.0);

    // Supply sensitivity
    vdd = 1.85;
    check_delay("rise with the supply 50 mV high", 0.85, -100.0, 100.0, 0.0, 600.0 + 50.0 * 0.5);
    check_delay("fall with the supply 50 mV high", 0.85, 100.0, -100.0, 0.0, 500.0 + 50.0 * 0.6);
    vdd = 1.8;

    // Supply steps that the rail has not yet followed
    check_supply_step("rise just after a supply step sees the direct part", 1'b1, 50.0, 0.09,
                      600.0 + 50.0 * (0.5 - 0.4) + 50.0 * 0.4 * rail_share(0.09));
    check_supply_step("rise one rail time constant after a supply step", 1'b1, 50.0, 4.99,
                      600.0 + 50.0 * (0.5 - 0.4) + 50.0 * 0.4 * rail_share(4.99));
    check_supply_step("fall one rail time constant after a supply step", 1'b0, 50.0, 4.99,
                      500.0 + 50.0 * (0.6 - 0.1) + 50.0 * 0.1 * rail_share(4.99));

    // Offset at 1.45 V is +3 mV
    expect_quiet("+2 mV stays below a +3 mV offset", 1'b0, 1.45, -20.0, 2.0, 5.0);
    check_delay("+4 mV clears a +3 mV offset", 1.45, 2.0, 4.0, 3.0, 900.0 + 9.0 * 200.0 / 90.0);

    // Pulses shorter than the lookahead
    set_pins(0.85, diff_now);
    ramp(-100.0, 1.0);
    #(SETTLE_NS);
    start = out_changes;
    ramp(100.0, RAMP_NS);
    #(0.1);
    ramp(-100.0, RAMP_NS);
    #(3.0);
    report("140 ps pulse is filtered", out_changes == start && out === 1'b0,
           $sformatf("%0d changes", out_changes - start));

    // Memory of the previous crossing at vcm 0.85 V
    check_memory("rise one memory UI after a fall", 0.85, 1'b1, MEM_UI_PS, 600.0 - 40.0);
    check_memory("rise 0.6 memory UI after a fall", 0.85, 1'b1, 0.6 * MEM_UI_PS, 600.0 - 40.0);
    check_memory("rise one memory UI plus tau after a fall", 0.85, 1'b1, MEM_UI_PS + MEM_TAU_PS,
                 600.0 - 40.0 / $exp(1.0));
    check_memory("rise after a settled run", 0.85, 1'b1, 1000.0 * SETTLE_NS, 600.0);
    check_memory("fall one memory UI after a rise", 0.85, 1'b0, MEM_UI_PS, 500.0 - 16.0);
    check_memory("fall one memory UI plus tau after a rise", 0.85, 1'b0, MEM_UI_PS + MEM_TAU_PS,
                 500.0 - 16.0 / $exp(1.0));

    // Memory between and beyond the common-mode columns
    check_memory("rise memory between common-mode columns", 0.55, 1'b1, MEM_UI_PS, 550.0 - 30.0);
    check_memory("fall memory between common-mode columns", 0.55, 1'b0, MEM_UI_PS, 450.0 - 13.0);
    check_memory("rise memory below the first column", 0.1, 1'b1, MEM_UI_PS, 500.0 - 20.0);

    // A filtered pulse is no previous crossing
    set_pins(0.85, diff_now);
    ramp(-100.0, 1.0);
    #(SETTLE_NS);
    start = $realtime;
    changes = out_changes;
    ramp(100.0, RAMP_NS);
    #(0.1);
    ramp(-100.0, RAMP_NS);
    #(MEM_UI_PS / 1000.0 - RAMP_NS);
    ramp(100.0, RAMP_NS);
    #(3.0);
    // The pulse falls back through zero 160 ps after the start
    delay_ps = (out_time - (start + 0.16 + MEM_UI_PS / 1000.0)) * 1000.0;
    report("rise one memory UI after a filtered pulse has no memory",
           out_changes - changes == 1 && out === 1'b1 && delay_ps > 600.0 - TOLERANCE_PS
           && delay_ps < 600.0 + TOLERANCE_PS,
           $sformatf("%0d edges, delay %.3f ps, expected 600.000 ps", out_changes - changes, delay_ps));

    // EN low and unknown
    ramp(100.0, RAMP_NS);
    #(3.0);
    en = 1'b0;
    #(0.001);
    report("EN low forces OUT low at once", out === 1'b0, $sformatf("OUT %b", out));
    expect_quiet("OUT stays low with EN low", 1'b0, 0.85, -100.0, 100.0, 5.0);
    en = 1'bx;
    #(0.001);
    expect_quiet("OUT stays low with EN unknown", 1'b0, 0.85, -100.0, 100.0, 5.0);
    en = 1'b1;
    #(WAKE_NS + 1.0);
    report("OUT follows again after a new wake", out === 1'b1, $sformatf("OUT %b", out));

    // Supply below 1 V
    vdd = 0.9;
    #(0.001);
    report("OUT low without power", out === 1'b0, $sformatf("OUT %b", out));
    vdd = 1.8;
    #(WAKE_NS - 1.0);
    report("OUT low during the wake after power returns", out === 1'b0, $sformatf("OUT %b", out));
    #(2.0);
    report("OUT follows after power returns", out === 1'b1, $sformatf("OUT %b", out));

    report("OUT never unknown", unknown_count == 0, $sformatf("%0d unknown values", unknown_count));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_lvds_rx_model: %0d checks failed", failed);
    $finish;
  end

endmodule
