// Activity testbench for the routed controller

`timescale 1ns / 1ps

module sar_ctrl_power_tb;

  localparam real TCLK   = 31.25;
  localparam real VREF   = 1.0;
  localparam real UNIT   = VREF / 512.0;
  localparam real COMMON = 0.55;
  localparam int  PARTS  = 43;
  localparam int  FRAMES = 8;
  localparam int  CYCLES = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b1;
  logic        crs_en = 1'b1;
  logic        cmp_p = 1'b0;
  logic        cmp_n = 1'b1;
  wire         smp, cmp_clk, valid;
  wire  [42:0] dac_p, dac_n;
  wire  [9:0]  code;

  sar_ctrl dut (.*);

  always #(TCLK / 2) clk = ~clk;

  `include "sar_array.svh"

  // Ideal array and comparator
  real vinp, vinn, held_p, held_n;

  always @(negedge smp) begin
    held_p = vinp;
    held_n = vinn;
  end

  always @(posedge cmp_clk) begin
    cmp_p <= held_p + UNIT * moved_units(dac_p) > held_n + UNIT * moved_units(dac_n);
    cmp_n <= held_p + UNIT * moved_units(dac_p) <= held_n + UNIT * moved_units(dac_n);
  end

  // Print each code as it is registered
  int frame = -1;

  always @(negedge clk)
    if (valid === 1'b1 && frame >= 0) $display("code %0d %0d", frame, code);

  real inputs[FRAMES] = '{0.875, -0.125, 0.375, -0.625, 0.625, -0.375, 0.125, -0.875};
  string vcd;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "sar_ctrl_power.vcd";
    vinp = COMMON;
    vinn = COMMON;

    // Release reset between edges, then start the record where the first frame starts tracking
    #(TCLK * 2.7);
    rst_n = 1'b1;
    @(posedge smp);
    $dumpfile(vcd);
    $dumpvars(2, dut);

    // One frame for each input, set while the switches track
    for (frame = 0; frame < FRAMES; frame++) begin
      vinp = COMMON + inputs[frame] / 2.0;
      vinn = COMMON - inputs[frame] / 2.0;
      $display("frame %0d input %.3f", frame, inputs[frame]);
      repeat (CYCLES) @(posedge clk);
    end
    $display("done");
    $finish;
  end

endmodule
