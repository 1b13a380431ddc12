// Reset testbench of sar_ctrl from power-up

`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real TCLK   = 31.25;
  localparam int  FRAMES = 10;

  localparam int  PARTS  = 43;

  `include "sar_array.svh"

  // rst_n starts unknown, as every register does
  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic crs_en = 1'b1;
  logic cmp_p = 1'b0;
  logic cmp_n = 1'b1;

  logic        smp, cmp_clk, valid;
  logic [42:0] dac_p, dac_n;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // Comparator stand-in with fixed-seed decisions
  logic [31:0] random_state = 32'h1234_5678;

  always @(posedge cmp_clk) begin
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    #2;
    cmp_p = random_state[0];
    cmp_n = !random_state[0];
  end

  // Count unknowns, one for each output bit at each check instant
  // In reset a bit also counts when it is not in the hold state: smp and cmp_clk low, every dac in the sampling
  // state.
  int    unknowns = 0;
  int    instants = 0;
  string stage = "power-up";

  function automatic void report(input string what, input int count);
    if (count == 0) return;
    if (unknowns < 20) $display("  %s: %0d unknown bits of %s at %0.2f ns", stage, count, what, $realtime);
    unknowns += count;
  endfunction

  function automatic int unknown_bits(input logic [42:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  function automatic int wrong_bits(input logic [42:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 43; i++) if (value[i] !== SAMPLE[i]) count++;
    return count;
  endfunction

  function automatic void check(input logic in_reset);
    instants++;
    if (in_reset) begin
      report("smp", smp !== 1'b0);
      report("cmp_clk", cmp_clk !== 1'b0);
      report("dac_p", wrong_bits(dac_p));
      report("dac_n", wrong_bits(dac_n));
    end else begin
      report("smp", unknown_bits(43'(smp), 1));
      report("cmp_clk", unknown_bits(43'(cmp_clk), 1));
      report("dac_p", unknown_bits(dac_p, 43));
      report("dac_n", unknown_bits(dac_n, 43));
    end
    report("code", unknown_bits(43'(code), 10));
    report("valid", unknown_bits(43'(valid), 1));
  endfunction

  // Check 1 ns after each clock edge for a number of cycles
  task automatic check_cycles(input int count, input logic in_reset);
    repeat (count) begin
      @(posedge clk);
      #1;
      check(in_reset);
      @(negedge clk);
      #1;
      check(in_reset);
    end
  endtask

  function automatic void progress();
    $display("reset: %s: %0d check instants, %0d unknowns so far", stage, instants, unknowns);
  endfunction

  // Count codes, so that a controller that stops after reset is never read as clean; it counts one unknown
  int frames;

  always @(posedge valid) frames++;

  initial begin
    // Power up with the clock running, then assert reset
    #(TCLK * 2.2);
    stage = "power-up reset";
    rst_n = 1'b0;
    #1;
    check(1'b1);
    check_cycles(4, 1'b1);
    progress();

    // Release between edges and convert
    stage = "conversions after power-up";
    #(TCLK * 0.3);
    rst_n = 1'b1;
    frames = 0;
    #1;
    check(1'b0);
    check_cycles(16 * FRAMES, 1'b0);
    progress();
    if (frames < FRAMES - 1) begin
      $display("  %s: %0d codes in %0d frames", stage, frames, FRAMES);
      unknowns++;
    end

    // Reset in the seventh decision, while the comparator evaluates, and change to plain switching
    stage = "reset in mid-conversion";
    @(posedge smp);
    repeat (11) @(posedge clk);
    #(TCLK * 0.7);
    rst_n = 1'b0;
    #1;
    check(1'b1);
    check_cycles(3, 1'b1);
    crs_en = 1'b0;
    check_cycles(3, 1'b1);
    progress();

    stage = "plain conversions after reset";
    #(TCLK * 0.3);
    rst_n = 1'b1;
    frames = 0;
    #1;
    check(1'b0);
    check_cycles(16 * FRAMES, 1'b0);
    progress();
    if (frames < FRAMES - 1) begin
      $display("  %s: %0d codes in %0d frames", stage, frames, FRAMES);
      unknowns++;
    end

    $display("check_instants = %0d", instants);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
