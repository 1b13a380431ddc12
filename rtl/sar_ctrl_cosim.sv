// sar_ctrl for ngspice d_cosim

// Pack the ports into one input vector and two output vectors, because
// vlnggen reorders ports of different widths. The shim reads outputs with
// 32-bit shifts, so no vector may be wider than 32 bits.
module sar_ctrl_cosim (
    input  logic [3:0]  d_in,
    output logic [30:0] d_out_upper,
    output logic [29:0] d_out_lower
);

  logic        smp, cmp_clk, valid;
  logic [23:0] dac_p, dac_n;
  logic [9:0]  code;

  sar_ctrl controller (
      .clk    (d_in[3]),
      .rst_n  (d_in[2]),
      .cmp_p  (d_in[1]),
      .cmp_n  (d_in[0]),
      .smp    (smp),
      .cmp_clk(cmp_clk),
      .dac_p  (dac_p),
      .dac_n  (dac_n),
      .code   (code),
      .valid  (valid)
  );

  // Listed most significant bit first in the d_cosim instance
  assign d_out_upper = {smp, cmp_clk, dac_p[23:0], dac_n[23:19]};
  assign d_out_lower = {dac_n[18:0], code, valid};

endmodule
