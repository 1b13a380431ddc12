// Controller testbench around the real-number core

`timescale 1ns / 1ps

module sar_ctrl_logic_tb;

  localparam real TCLK          = 31.25;
  localparam real LSB           = 2.0 / 1024.0;
  localparam real COMMON        = 0.55;
  localparam real RAMP_SPAN     = 1.04;
  localparam real RANDOM_SPAN   = 1.05;
  localparam int  RAMP_POINTS   = 8191;
  localparam int  RANDOM_POINTS = 20000;
  localparam int  LATE_CYCLES   = 24;
  localparam int  CYCLE_LIMIT   = 1500000;

  // The core's own quantiser, set by tests/cases/logic_params.txt
  localparam real ATTENUATION = 0.988;
  localparam real OFFSET_LSB  = 2.0;

  // Inputs within this distance of a code edge, in LSB, are converted but not judged. With noise off the core is
  // exact, so only the rounding of its real arithmetic could tip them.
  localparam real EDGE_BAND = 0.001;

  localparam logic [42:0] SAMPLE = {8'h00, 8'hff, 7'h00, 7'h7f, 13'b0_1010_1010_1010};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic crs_en = 1'b1;
  real  vdd = 1.2;
  real  vss = 0.0;
  real  vref = 1.0;
  real  vinp = COMMON;
  real  vinn = COMMON;
  real  vinp_slope = 0.0;
  real  vinn_slope = 0.0;

  logic        cmp_p, cmp_n, smp, cmp_clk, valid;
  logic [42:0] dac_p, dac_n;
  logic [9:0]  code;

  sar_ctrl dut (.*);
  sar_core_model core (.*);

  always #(TCLK / 2) clk = ~clk;

  // Counts
  int    failures = 0;
  int    checked = 0;
  int    excluded = 0;
  int    holds = 0;
  int    cycles = 0;
  string phase = "first reset";

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20) $display("  FAIL %s: %s at %0.2f ns", phase, message, $realtime);
    if (failures == 20) $display("  further failures are counted only");
  endfunction

  // Ideal quantiser of the core
  function automatic real level(input real difference);
    return difference / (ATTENUATION * LSB) + OFFSET_LSB + 512.0;
  endfunction

  function automatic int ideal_code(input real position);
    if (position < 0.0) return 0;
    if (position >= 1023.0) return 1023;
    return int'($floor(position));
  endfunction

  function automatic void judge(input real position, input logic [9:0] value);
    real nearest, distance;
    nearest = $floor(position + 0.5);
    distance = position - nearest;
    if (distance < 0.0) distance = -distance;
    if (nearest >= 1.0 && nearest <= 1023.0 && distance < EDGE_BAND) begin
      excluded++;
    end else begin
      checked++;
      if (value !== 10'(ideal_code(position)))
        fail($sformatf("code %0d where %0d was expected (level %.4f)", value, ideal_code(position), position));
    end
  endfunction

  // Fixed-seed uniform numbers (xorshift32)
  logic [31:0] random_state = 32'h2545_f491;

  function automatic real uniform(input real low, input real high);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return low + (high - low) * (real'(random_state) / 4294967296.0);
  endfunction

  // Frames in flight
  // smp also falls when a hold begins during tracking, which samples nothing, so only a fall outside a hold
  // is a sample.
  real     in_flight[$];
  int      in_flight_cycle[$];
  logic    holding = 1'b0;
  realtime track_start = 0.0;
  realtime hold_start = 0.0;
  realtime last_rise = 0.0;
  event    sampled;

  always @(posedge clk) begin
    cycles++;
    last_rise = $realtime;
  end

  always @(posedge smp) track_start = $realtime;

  always @(negedge smp) begin
    if (rst_n && en) begin
      if ($realtime - track_start < 4.5 * TCLK || $realtime - track_start > 5.5 * TCLK)
        fail($sformatf("tracked for %.2f cycles", ($realtime - track_start) / TCLK));
      in_flight.push_back(level(vinp - vinn));
      in_flight_cycle.push_back(cycles);
      ->sampled;
    end
  end

  // Check each code against its sample
  always @(negedge clk) begin
    if (valid === 1'b1) begin
      if (in_flight.size() == 0) begin
        fail("valid with no sample in flight");
      end else begin
        judge(in_flight.pop_front(), code);
        void'(in_flight_cycle.pop_front());
      end
    end else if (valid !== 1'b0) begin
      fail("valid unknown");
    end
    if (!holding && in_flight.size() > 0 && cycles - in_flight_cycle[0] > LATE_CYCLES) begin
      fail("no code for a sampled input");
      void'(in_flight.pop_front());
      void'(in_flight_cycle.pop_front());
    end
  end

  // Stop a controller that never samples
  always @(posedge clk) begin
    if (cycles > CYCLE_LIMIT) begin
      fail($sformatf("still running after %0d cycles", CYCLE_LIMIT));
      finish();
    end
  end

  // Hold state: smp and cmp_clk low, every dac in the sampling state
  function automatic void check_hold(input logic with_valid);
    if (smp !== 1'b0) fail($sformatf("smp %b in the hold", smp));
    if (cmp_clk !== 1'b0) fail($sformatf("cmp_clk %b in the hold", cmp_clk));
    if (dac_p !== SAMPLE) fail($sformatf("dac_p %h in the hold", dac_p));
    if (dac_n !== SAMPLE) fail($sformatf("dac_n %h in the hold", dac_n));
    if (with_valid && valid !== 1'b0) fail($sformatf("valid %b in the hold", valid));
  endfunction

  function automatic void forget_in_flight();
    in_flight.delete();
    in_flight_cycle.delete();
  endfunction

  // Convert one input and return in the first decision cycle
  task automatic convert(input real difference, input real common);
    vinp = common + difference / 2.0;
    vinn = common - difference / 2.0;
    @(sampled);
    @(negedge clk);
  endtask

  task automatic convert_random();
    real difference;
    difference = uniform(-RANDOM_SPAN, RANDOM_SPAN);
    convert(difference, uniform(0.5, 0.6));
  endtask

  // Let the last code out
  task automatic drain();
    repeat (LATE_CYCLES) @(negedge clk);
  endtask

  // Tracking must start on the first or second rising edge after a hold ends
  task automatic check_resume();
    int edges;
    edges = 0;
    while (edges < 3 && smp !== 1'b1) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (smp !== 1'b1 || edges > 2) fail($sformatf("no tracking %0d edges after the hold", edges));
  endtask

  // Enter a hold in a given cycle of a frame and half of the clock, keep it for a number of cycles and leave it
  // Standby holds at once, as reset does, but valid is registered and may carry the last code until the next
  // rising edge, so it is judged only from that edge on.
  task automatic hold_event(input logic standby, input int cycle, input logic clock_low, input int length);
    convert_random();
    @(posedge smp);
    repeat (cycle) @(posedge clk);
    if (clock_low) #(TCLK * 0.75);
    else #(TCLK * 0.25);

    if (standby) en = 1'b0;
    else rst_n = 1'b0;
    hold_start = $realtime;
    #0.5;
    holding = 1'b1;
    check_hold(!standby);

    repeat (length) begin
      @(negedge clk);
      #1;
      check_hold(!standby || last_rise > hold_start);
      @(posedge clk);
      #1;
      check_hold(1'b1);
    end

    #(TCLK * 0.3);
    check_hold(1'b1);
    forget_in_flight();
    holding = 1'b0;
    if (standby) en = 1'b1;
    else rst_n = 1'b1;
    holds++;

    check_resume();
    repeat (2) convert_random();
  endtask

  // Change mode under reset
  task automatic restart(input logic crs);
    drain();
    rst_n = 1'b0;
    #(TCLK);
    crs_en = crs;
    forget_in_flight();
    #(TCLK * 1.3);
    rst_n = 1'b1;
  endtask

  function automatic void progress(input int count, input string what);
    $display("logic: %s: %0d %s, %0d codes checked, %0d failures so far", phase, count, what, checked, failures);
  endfunction

  task automatic finish();
    $display("checked_codes = %0d", checked);
    $display("edge_excluded = %0d", excluded);
    $display("hold_events = %0d", holds);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // Ramp, random inputs, standby and reset in both modes
  logic modes[2] = '{1'b1, 1'b0};
  logic kinds[2] = '{1'b1, 1'b0};
  logic halves[2] = '{1'b0, 1'b1};
  int   lengths[3] = '{1, 6, 40};

  initial begin
    string mode_name;
    real   difference;
    int    events;

    #(TCLK * 3.3);
    rst_n = 1'b1;

    foreach (modes[m]) begin
      mode_name = modes[m] ? "CRS" : "plain";
      restart(modes[m]);

      phase = {mode_name, " ramp"};
      for (int k = 0; k < RAMP_POINTS; k++) begin
        difference = -RAMP_SPAN + 2.0 * RAMP_SPAN * (real'(k) + 0.318) / real'(RAMP_POINTS);
        convert(difference, COMMON);
      end
      drain();
      progress(RAMP_POINTS, "inputs");

      phase = {mode_name, " random"};
      for (int k = 0; k < RANDOM_POINTS; k++) convert_random();
      drain();
      progress(RANDOM_POINTS, "inputs");

      foreach (kinds[k]) begin
        phase = {mode_name, kinds[k] ? " standby" : " reset"};
        events = 0;
        for (int cycle = 0; cycle < 16; cycle++)
          foreach (halves[h])
            foreach (lengths[l]) begin
              hold_event(kinds[k], cycle, halves[h], lengths[l]);
              events++;
            end
        drain();
        progress(events, "holds");
      end
    end

    phase = "end";
    finish();
  end

endmodule
