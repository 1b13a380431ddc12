* Cells for the gate netlist tests, pins in the kit's order

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u
.ends

* Library name: sg13g2_stdcell
* Cell name: sg13g2_fill_1
.subckt sg13g2_fill_1 VDD VSS
.ends
