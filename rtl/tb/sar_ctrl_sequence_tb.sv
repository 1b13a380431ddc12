// Switching sequence testbench for sar_ctrl

`timescale 1ns / 1ps

module sar_ctrl_sequence_tb;

  localparam real TCLK  = 31.25;
  localparam real VREF  = 1.0;
  localparam real UNIT  = VREF / 512.0;
  localparam real LSB   = 2.0 * VREF / 1024.0;
  localparam int  PARTS = 43;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b1;
  logic        crs_en = 1'b1;
  logic        cmp_p = 1'b0;
  logic        cmp_n = 1'b1;
  logic        smp, cmp_clk, valid;
  logic [42:0] dac_p, dac_n;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(TCLK / 2) clk = ~clk;

  `include "sar_array.svh"

  // Array and ideal comparator
  real vinp, vinn, held_p, held_n;

  function automatic real top_p();
    return held_p + UNIT * moved_units(dac_p);
  endfunction

  function automatic real top_n();
    return held_n + UNIT * moved_units(dac_n);
  endfunction

  always @(negedge smp) begin
    held_p = vinp;
    held_n = vinn;
  end

  always @(posedge cmp_clk) begin
    cmp_p <= top_p() > top_n();
    cmp_n <= top_p() <= top_n();
  end

  function automatic string mode_name();
    return crs_en ? "CRS" : "plain";
  endfunction

  // Report a failed check; the first few are printed
  int  passed, failed, errors, reversals;
  real worst_common;

  function automatic void error(input string message);
    errors++;
    if (failed + errors <= 12) $display("  FAIL %s", message);
  endfunction

  // Find a part of the given size that has moved away from its sampling state
  // in the direction that this side's move would reverse
  function automatic logic can_reverse(input logic [42:0] dac, input logic higher, input int size);
    for (int i = 1; i < PARTS; i++)
      if (units(i) == size && (i >= 13 || size == 1))
        if (higher ? (!is_a(i) && dac[i]) : (is_a(i) && !dac[i])) return 1'b1;
    return 1'b0;
  endfunction

  // Convert one input, from the edge that ends cycle 0 to the same edge a frame later
  task automatic convert(input int target, input real common);
    real         input_diff, middle;
    logic [42:0] last_p, last_n, was_p, was_n;
    logic [42:0] was_high, was_low, now_high, now_low;
    int          moves_p[PARTS], moves_n[PARTS];
    int          step_p, step_n, weight, valid_count;
    logic        higher_p, reverse_high, reverse_low;

    errors = 0;
    input_diff = (target + 0.5) * LSB - VREF;
    vinp = common + input_diff / 2.0;
    vinn = common - input_diff / 2.0;
    foreach (moves_p[i]) begin
      moves_p[i] = 0;
      moves_n[i] = 0;
    end
    valid_count = 0;

    if (smp !== 1'b1) error("not tracking in cycle 1");
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error("drivers not in the sampling state while tracking");
    last_p = dac_p;
    last_n = dac_n;

    // Track
    @(negedge smp);
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error("drivers left the sampling state while tracking");

    // Decide and step
    for (int decision = 1; decision <= 10; decision++) begin
      @(posedge cmp_clk);
      #1;
      middle = (top_p() + top_n()) / 2.0 - common;
      if (middle < 0.0) middle = -middle;
      if (middle > worst_common) worst_common = middle;
      if (middle > UNIT / 2.0 + 1e-9)
        error($sformatf("code %0d decision %0d: common mode %.3f mV off", target, decision, middle * 1e3));

      higher_p = cmp_p;
      weight = 1 << (9 - decision);
      reverse_high = decision < 10 && can_reverse(higher_p ? dac_p : dac_n, 1'b1, weight == 1 ? 1 : weight / 2);
      reverse_low  = decision < 10 && can_reverse(higher_p ? dac_n : dac_p, 1'b0, weight == 1 ? 1 : weight / 2);
      was_p = dac_p;
      was_n = dac_n;

      @(posedge clk);
      #1;
      for (int i = 0; i < PARTS; i++) begin
        if (dac_p[i] !== last_p[i]) moves_p[i]++;
        if (dac_n[i] !== last_n[i]) moves_n[i]++;
        if (decision < 10 && dac_p[i] !== was_p[i] && dac_p[i] === SAMPLE[i]) reversals++;
        if (decision < 10 && dac_n[i] !== was_n[i] && dac_n[i] === SAMPLE[i]) reversals++;
      end
      last_p = dac_p;
      last_n = dac_n;
      if (valid) valid_count++;

      was_high = higher_p ? was_p : was_n;
      was_low  = higher_p ? was_n : was_p;
      now_high = higher_p ? dac_p : dac_n;
      now_low  = higher_p ? dac_n : dac_p;
      step_p = moved_units(dac_p) - moved_units(was_p);
      step_n = moved_units(dac_n) - moved_units(was_n);
      if (decision == 10) begin
        // The C256 parts return at the start of the hold cycle, the rest on its falling edge
        if (dac_p[42:27] !== SAMPLE[42:27] || dac_n[42:27] !== SAMPLE[42:27])
          error($sformatf("code %0d: C256 parts not back at the start of the hold cycle", target));
        if (dac_p[26:0] !== was_p[26:0] || dac_n[26:0] !== was_n[26:0])
          error($sformatf("code %0d: parts below C256 left their state at the start of the hold cycle", target));
        @(negedge clk);
        #1;
        for (int i = 0; i < 27; i++) begin
          if (dac_p[i] !== last_p[i]) moves_p[i]++;
          if (dac_n[i] !== last_n[i]) moves_n[i]++;
        end
        last_p = dac_p;
        last_n = dac_n;
        if (dac_p !== SAMPLE || dac_n !== SAMPLE)
          error($sformatf("code %0d: drivers not back in the sampling state on the hold cycle's falling edge", target));
      end else begin
        if (step_p - step_n != (higher_p ? -weight : weight))
          error($sformatf("code %0d step %0d: differential moved %0d units, not %0d", target, decision + 1,
                          step_p - step_n, higher_p ? -weight : weight));
        if (weight > 1 && step_p != -step_n)
          error($sformatf("code %0d step %0d: sides moved %0d and %0d units", target, decision + 1, step_p, step_n));
        if (crs_en && reverse_high && (was_high & ~SAMPLE & ~now_high) == 0)
          error($sformatf("code %0d step %0d: higher side reversed no part", target, decision + 1));
        if (crs_en && reverse_low && (weight > 1 || !reverse_high) && (SAMPLE & ~was_low & now_low) == 0)
          error($sformatf("code %0d step %0d: lower side reversed no part", target, decision + 1));
      end
    end

    // Hold and read the code
    if (valid !== 1'b1) error($sformatf("code %0d: valid low in the hold cycle", target));
    if (code !== 10'(target)) error($sformatf("code %0d: converted to %0d", target, code));

    // Stay in the sampling state through the tracking edge and cycle 0
    @(posedge clk);
    #1;
    if (valid) valid_count++;
    if (valid_count != 1) error($sformatf("code %0d: valid high in %0d cycles", target, valid_count));
    if (smp !== 1'b1) error($sformatf("code %0d: no tracking in cycle 0", target));
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error($sformatf("code %0d: drivers moved on the tracking edge", target));
    @(posedge clk);
    #1;
    if (dac_p !== SAMPLE || dac_n !== SAMPLE)
      error($sformatf("code %0d: drivers left the sampling state in cycle 0", target));
    for (int i = 0; i < PARTS; i++)
      if (moves_p[i] > 2 || moves_n[i] > 2)
        error($sformatf("code %0d: part %0d moved %0d and %0d times", target, i, moves_p[i], moves_n[i]));

    if (errors == 0) passed++;
    else failed++;
  endtask

  real commons[3] = '{0.5, 0.55, 0.6};

  // Enter reset or standby in mid-conversion or while tracking, check the hold, and convert after leaving it
  task automatic check_hold(input logic standby, input logic crs_after, input logic tracking);
    string name, where;
    int    failed_before;

    name = standby ? "standby" : "reset";
    errors = 0;
    vinp = 0.55 - 0.4375;
    vinn = 0.55 + 0.4375;

    // Stop after the fifth decision, or in cycle 2 while tracking, in the low half of the clock
    if (tracking) begin
      #(TCLK * 1.6);
      if (smp !== 1'b1 || dac_p !== SAMPLE || dac_n !== SAMPLE) error({name, " test not in tracking"});
    end else begin
      @(negedge smp);
      repeat (5) @(posedge clk);
      #(TCLK * 0.6);
      if (dac_p === SAMPLE && dac_n === SAMPLE) error({name, " test found no part moved"});
    end
    if (standby) en = 1'b0;
    else rst_n = 1'b0;
    #0.001;
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error({name, " did not restore the sampling state at once"});
    if (top_p() != held_p || top_n() != held_n) error("top plates not back at their sampled inputs");
    if (smp !== 1'b0 || cmp_clk !== 1'b0) error({name, " did not stop tracking and the comparator"});

    // Hold for three cycles, switching the mode if asked
    crs_en = crs_after;
    repeat (6) begin
      #(TCLK / 2);
      if (dac_p !== SAMPLE || dac_n !== SAMPLE || smp !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0)
        error({name, " did not hold"});
      if ((^{smp, cmp_clk, valid, code, dac_p, dac_n}) === 1'bx) error({"unknown output in ", name});
    end

    // Leave the hold; the next edge starts tracking and moves no part
    @(negedge clk);
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error({"drivers moved on leaving ", name});
    if (standby) en = 1'b1;
    else rst_n = 1'b1;
    #0.001;
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error({"drivers moved on leaving ", name});
    @(posedge clk);
    #1;
    if (smp !== 1'b1 || dac_p !== SAMPLE || dac_n !== SAMPLE) error({"no tracking after ", name});
    #(TCLK / 2);
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) error({"drivers left the sampling state in cycle 0 after ", name});
    @(posedge clk);
    #1;

    if (errors == 0) passed++;
    else failed++;
    where = tracking ? "while tracking" : "in mid-conversion";
    $display("%s %s, %s: %s", name, where, mode_name(), errors == 0 ? "pass" : "FAIL");

    // Convert the next frames exactly
    failed_before = failed;
    convert(100, 0.55);
    convert(923, 0.55);
    $display("%s: the two frames after it %s", name, failed == failed_before ? "pass" : "FAIL");
  endtask

  // Convert every mid-code input at the three common modes
  task automatic sweep();
    foreach (commons[c]) begin
      reversals = 0;
      worst_common = 0.0;
      for (int target = 0; target < 1024; target++) begin
        convert(target, commons[c]);
        if (target % 256 == 255)
          $display("%s, common mode %.2f V: codes %4d to %4d done, %0d failed so far", mode_name(),
                   commons[c], target - 255, target, failed);
      end
      $display("%s, common mode %.2f V: %0d reversals over 1024 inputs, common mode within %.3f mV",
               mode_name(), commons[c], reversals, worst_common * 1e3);
      if (crs_en && reversals == 0) begin
        $display("  FAIL no reversal with CRS");
        failed++;
      end
      if (!crs_en && reversals != 0) begin
        $display("  FAIL %0d reversals in plain mode", reversals);
        failed++;
      end
    end
  endtask

  initial begin
    passed = 0;
    failed = 0;
    vinp = 0.55;
    vinn = 0.55;

    // Release the first reset between edges and wait for cycle 1
    #(TCLK * 2.7);
    rst_n = 1'b1;
    @(posedge smp);
    #1;
    if (dac_p !== SAMPLE || dac_n !== SAMPLE) begin
      $display("  FAIL drivers not in the sampling state after the first reset");
      failed++;
    end
    @(posedge clk);
    #1;

    // Check CRS, then plain switching, each with a reset and a standby
    check_hold(1'b0, 1'b1, 1'b0);
    sweep();
    check_hold(1'b1, 1'b0, 1'b0);
    sweep();
    check_hold(1'b0, 1'b0, 1'b0);
    check_hold(1'b1, 1'b0, 1'b1);
    check_hold(1'b1, 1'b1, 1'b0);
    check_hold(1'b1, 1'b1, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequence check failed");
    $finish;
  end

endmodule
