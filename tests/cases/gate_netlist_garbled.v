// Routed netlist cut off inside an instance

module tiny (a, y);
 input a;
 output y;
 sg13g2_inv_1 _1_ (.Y(y),
    .A(a)
