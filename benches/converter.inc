* converter with its controller, shared by the full transients

* clock, reset and supplies
.param tclk=31.25n trst=20n frame_period=500n frame_start=31.25n
* a second reset, from rst_again to rst_release, lies beyond every run unless a bench moves it
.param rst_again=1 rst_release=2
vdd_core vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vref_src vref_source 0 {vref}
rref vref_source vref 5
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd} {rst_again} {vdd} {rst_again+100p} 0
+ {rst_release} 0 {rst_release+100p} {vdd})

* controller in d_cosim, built from the RTL by make cosim
* The input nodes fill the wrapper's input vector from its top bit: clk, rst_n, cmp_p, cmp_n, en and crs_en.
* The output nodes fill its four output vectors in order: smp, cmp_clk, valid, code[9:0], dac_p[42:0] and
* dac_n[42:0].
* en and crs_en are held high, so the controller converts with CRS.
ven en 0 {vdd}
vcrs_en crs_en 0 {vdd}
aclk_in [clk rst_n cmp_p cmp_n en crs_en] [d_clk d_rst_n d_cmp_p d_cmp_n d_en d_crs_en] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst_n d_cmp_p d_cmp_n d_en d_crs_en]
+ [d_smp d_cmp_clk d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_p42 d_p41 d_p40 d_p39 d_p38 d_p37 d_p36 d_p35 d_p34 d_p33 d_p32 d_p31
+ d_p30 d_p29 d_p28 d_p27 d_p26 d_p25 d_p24 d_p23 d_p22 d_p21 d_p20 d_p19 d_p18 d_p17 d_p16 d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6
+ d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_n42 d_n41 d_n40 d_n39 d_n38 d_n37 d_n36 d_n35 d_n34 d_n33 d_n32 d_n31 d_n30 d_n29 d_n28 d_n27 d_n26 d_n25 d_n24
+ d_n23 d_n22 d_n21 d_n20 d_n19 d_n18 d_n17 d_n16 d_n15 d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ controller
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=100p
aout [d_smp d_cmp_clk] [smp_logic cmp_clk_logic] to_core
aout_p [d_p42 d_p41 d_p40 d_p39 d_p38 d_p37 d_p36 d_p35 d_p34 d_p33 d_p32 d_p31 d_p30 d_p29 d_p28 d_p27 d_p26 d_p25 d_p24 d_p23 d_p22 d_p21 d_p20 d_p19 d_p18 d_p17 d_p16 d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [ctl_p42 ctl_p41 ctl_p40 ctl_p39 ctl_p38 ctl_p37 ctl_p36 ctl_p35 ctl_p34 ctl_p33 ctl_p32 ctl_p31 ctl_p30 ctl_p29 ctl_p28 ctl_p27 ctl_p26 ctl_p25 ctl_p24 ctl_p23 ctl_p22 ctl_p21 ctl_p20 ctl_p19 ctl_p18 ctl_p17 ctl_p16 ctl_p15 ctl_p14 ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0] to_core
aout_n [d_n42 d_n41 d_n40 d_n39 d_n38 d_n37 d_n36 d_n35 d_n34 d_n33 d_n32 d_n31 d_n30 d_n29 d_n28 d_n27 d_n26 d_n25 d_n24 d_n23 d_n22 d_n21 d_n20 d_n19 d_n18 d_n17 d_n16 d_n15 d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ [ctl_n42 ctl_n41 ctl_n40 ctl_n39 ctl_n38 ctl_n37 ctl_n36 ctl_n35 ctl_n34 ctl_n33 ctl_n32 ctl_n31 ctl_n30 ctl_n29 ctl_n28 ctl_n27 ctl_n26 ctl_n25 ctl_n24 ctl_n23 ctl_n22 ctl_n21 ctl_n20 ctl_n19 ctl_n18 ctl_n17 ctl_n16 ctl_n15 ctl_n14 ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0] to_core
acode [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] to_core
.model to_core dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* logic cell output resistance on the two clocks
rsmp smp_logic smp 1k
rcmp_clk cmp_clk_logic cmp_clk 1k

* device under test
xadc vdd 0 vref vinp vinn smp cmp_clk
+ ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_p7 ctl_p8 ctl_p9 ctl_p10 ctl_p11 ctl_p12 ctl_p13 ctl_p14 ctl_p15 ctl_p16 ctl_p17 ctl_p18 ctl_p19 ctl_p20 ctl_p21 ctl_p22 ctl_p23 ctl_p24 ctl_p25 ctl_p26 ctl_p27 ctl_p28 ctl_p29 ctl_p30 ctl_p31 ctl_p32 ctl_p33 ctl_p34 ctl_p35 ctl_p36 ctl_p37 ctl_p38 ctl_p39 ctl_p40 ctl_p41 ctl_p42
+ ctl_n0 ctl_n1 ctl_n2 ctl_n3 ctl_n4 ctl_n5 ctl_n6 ctl_n7 ctl_n8 ctl_n9 ctl_n10 ctl_n11 ctl_n12 ctl_n13 ctl_n14 ctl_n15 ctl_n16 ctl_n17 ctl_n18 ctl_n19 ctl_n20 ctl_n21 ctl_n22 ctl_n23 ctl_n24 ctl_n25 ctl_n26 ctl_n27 ctl_n28 ctl_n29 ctl_n30 ctl_n31 ctl_n32 ctl_n33 ctl_n34 ctl_n35 ctl_n36 ctl_n37 ctl_n38 ctl_n39 ctl_n40 ctl_n41 ctl_n42
+ cmp_p cmp_n
+ sar_adc

* controller input cells on the comparator outputs
xload_p cmp_p_b cmp_p vdd_logic 0 sg13g2_inv_1
xload_n cmp_n_b cmp_n vdd_logic 0 sg13g2_inv_1

* starting state: power-up, with empty top plates and boot capacitors
* The supplies are on from the operating point, and only the floating nodes start at 0 V. A supply ramp would need
* the controller's bridges to follow it, because they drive fixed levels and would put a control bit above a kit
* inverter's supply while vdd rises. The reset then puts the a-halves at vref, which lifts each top plate to about
* 0.49 V before the first tracking phase.
.ic v(xadc.top_p)=0 v(xadc.top_n)=0
.ic v(xadc.xboot_p.boot_top)=0 v(xadc.xboot_p.boot_bottom)=0
.ic v(xadc.xboot_n.boot_top)=0 v(xadc.xboot_n.boot_bottom)=0
