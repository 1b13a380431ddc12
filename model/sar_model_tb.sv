// Model testbench: controller around the real-number core

`timescale 1ns / 1ps

module sar_model_tb;

  localparam real TCLK  = 31.25;
  localparam int  FRAME = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic crs_en = 1'b1;
  real  vdd = 1.2;
  real  vss = 0.0;
  real  vref = 1.0;
  real  vinp = 0.55;
  real  vinn = 0.55;
  real  vinp_slope = 0.0;
  real  vinn_slope = 0.0;

  logic        cmp_p, cmp_n, smp, cmp_clk, valid;
  logic [42:0] dac_p, dac_n;
  logic [9:0]  code;

  always #(TCLK / 2) clk = ~clk;

  sar_ctrl controller (.clk, .rst_n, .en(1'b1), .crs_en, .cmp_p, .cmp_n, .smp, .cmp_clk, .dac_p, .dac_n, .code, .valid);

  sar_core_model core (.*);

  real input_p[$];
  real input_n[$];
  real slope_p[$];
  real slope_n[$];
  int  codes_fd;
  int  written = 0;
  int  cycles = 0;

  // Read the inputs and step through them, one a frame
  // A line holds vinp and vinn in volts, and may add the slope of each at the sampling edge in volts a second.
  initial begin : run
    string file, line, word;
    real   p, n, dp, dn;
    int    fd, setting, count;

    if (!$value$plusargs("inputs=%s", file)) $fatal(1, "sar_model: no +inputs=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sar_model: cannot open %s", file);
    while ($fgets(line, fd) != 0) begin
      word = "";
      if ($sscanf(line, "%s", word) != 1 || word.len() == 0 || word[0] == "#") continue;
      // Read four values, else two; $sscanf may return -1 where a line ends before its format does
      count = $sscanf(line, "%g %g %g %g", p, n, dp, dn);
      if (count == 4 && $sscanf(line, "%s %s %s %s %s", word, word, word, word, word) == 5) count = 5;
      if (count != 4) begin
        dp = 0.0;
        dn = 0.0;
        count = $sscanf(line, "%g %g", p, n);
        if (count == 2 && $sscanf(line, "%s %s %s", word, word, word) == 3) count = 3;
      end
      if (count != 2 && count != 4)
        $fatal(1, "sar_model: %s: expected 'vinp vinn' or 'vinp vinn slope_p slope_n' in: %s", file, line);
      input_p.push_back(p);
      input_n.push_back(n);
      slope_p.push_back(dp);
      slope_n.push_back(dn);
    end
    $fclose(fd);
    if (input_p.size() == 0) $fatal(1, "sar_model: %s holds no inputs", file);

    if (!$value$plusargs("codes=%s", file)) $fatal(1, "sar_model: no +codes=FILE");
    codes_fd = $fopen(file, "w");
    if (codes_fd == 0) $fatal(1, "sar_model: cannot write %s", file);
    if ($value$plusargs("crs=%d", setting)) crs_en = setting != 0;
    $display("sar_model: converting %0d inputs with %0s switching", input_p.size(), crs_en ? "CRS" : "plain");

    // Release reset between edges after three cycles
    #(TCLK * 3.3);
    rst_n = 1'b1;

    // Change the input half a cycle after each sampling edge
    foreach (input_p[k]) begin
      vinp = input_p[k];
      vinn = input_n[k];
      vinp_slope = slope_p[k];
      vinn_slope = slope_n[k];
      @(negedge smp);
      @(negedge clk);
    end
  end

  // Write each code at valid and stop after the last
  always @(negedge clk) begin
    cycles++;
    if (rst_n && valid) begin
      $fdisplay(codes_fd, "%0d", code);
      written++;
      if (written == input_p.size()) begin
        $fclose(codes_fd);
        $display("sar_model: wrote %0d codes", written);
        $finish;
      end
    end
    if (cycles > FRAME * (input_p.size() + 4)) $fatal(1, "sar_model: %0d codes after %0d cycles", written, cycles);
  end

endmodule
