// Tiny routed netlist for the gate netlist tests

module tiny (a,
    clk,
    y,
    q);
 input a;
 input clk;
 output y;
 output [1:0] q;

 wire _0_;
 wire \state[0] ;
 wire \gate.enable ;

 (* keep = 1 *)
 sg13g2_inv_1 _1_ (.Y(_0_),
    .A(a));
 sg13g2_nand2_1 \u_nand.cell  (.B(\state[0] ),
    .A(_0_),
    .Y(\gate.enable ));
 sg13g2_dfrbpq_1 \state[0]$_DFF_  (.RESET_B(1'b1),
    .D(\gate.enable ),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_buf_1 out0 (.A(\state[0] ),
    .X(q[1]));
 sg13g2_fill_1 FILLER_0 ();
 sg13g2_decap_4 DECAP_0 ();
 assign y = _0_;
 assign q[0] = 1'b0;
endmodule
