* sar_adc analog core

.subckt sar_adc vdd vss vref vinp vinn smp cmp_clk
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_p17 dac_p18 dac_p19 dac_p20 dac_p21 dac_p22 dac_p23 dac_p24 dac_p25 dac_p26 dac_p27 dac_p28 dac_p29 dac_p30 dac_p31 dac_p32 dac_p33 dac_p34 dac_p35 dac_p36 dac_p37 dac_p38 dac_p39 dac_p40 dac_p41 dac_p42
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14 dac_n15 dac_n16 dac_n17 dac_n18 dac_n19 dac_n20 dac_n21 dac_n22 dac_n23 dac_n24 dac_n25 dac_n26 dac_n27 dac_n28 dac_n29 dac_n30 dac_n31 dac_n32 dac_n33 dac_n34 dac_n35 dac_n36 dac_n37 dac_n38 dac_n39 dac_n40 dac_n41 dac_n42
+ cmp_p cmp_n

* sampling switches
xboot_p vdd vss smp vinp top_p sar_bootstrap
xboot_n vdd vss smp vinn top_n sar_bootstrap

* capacitor arrays with their drivers
xdac_p vdd vss vref top_p
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_p17 dac_p18 dac_p19 dac_p20 dac_p21 dac_p22 dac_p23 dac_p24 dac_p25 dac_p26 dac_p27 dac_p28 dac_p29 dac_p30 dac_p31 dac_p32 dac_p33 dac_p34 dac_p35 dac_p36 dac_p37 dac_p38 dac_p39 dac_p40 dac_p41 dac_p42
+ sar_dac
xdac_n vdd vss vref top_n
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14 dac_n15 dac_n16 dac_n17 dac_n18 dac_n19 dac_n20 dac_n21 dac_n22 dac_n23 dac_n24 dac_n25 dac_n26 dac_n27 dac_n28 dac_n29 dac_n30 dac_n31 dac_n32 dac_n33 dac_n34 dac_n35 dac_n36 dac_n37 dac_n38 dac_n39 dac_n40 dac_n41 dac_n42
+ sar_dac

* comparator
xcmp vdd vss cmp_clk top_p top_n cmp_p cmp_n sar_comparator

* estimated wire loads
* top route from switch and array to comparator, the 0.2 % share of the top-node budget
xwire_top_p top_p vss cparasitic c=3f
xwire_top_n top_n vss cparasitic c=3f
* smp and cmp_clk run along the array to both switches
xwire_smp smp vss cparasitic c=12f
xwire_cmp_clk cmp_clk vss cparasitic c=6f
xwire_cmp_p cmp_p vss cparasitic c=4f
xwire_cmp_n cmp_n vss cparasitic c=4f
.ends sar_adc
