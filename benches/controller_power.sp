controller_power: routed sar_ctrl on the kit's cell netlists, supply power over whole frames

* include
* The kit cells and the mos_tt section of the kit's models; the controller and its comparator decisions are
* written into build/ctrl_spice by make controller-spice.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/ctrl_spice/sar_ctrl.spice
.include ../build/ctrl_spice/decisions.inc

* options
* Gear and reltol=1e-4, or a flip-flop stops with "timestep too small".
.options method=gear reltol=1e-4 klu
.temp 27

* parameters
* rst_release and frame_start come from the Icarus run in decisions.inc, so both runs share one timeline.
.param vdd=1.2 tclk=31.25n tedge=100p cycles=16 frames=8
.param tframe={cycles*tclk}
.param tstop={frame_start + frames*tframe + tclk}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tframe={tframe}
.csparam frames={frames}
.csparam frame_start={frame_start}
.csparam tstop={tstop}

* supplies
* Only vctrl feeds the controller; the loads and the inputs have sources of their own.
vctrl vdd_ctrl 0 {vdd}
vload vdd_load 0 {vdd}

* clock, reset, mode
* The clock edges sit where the Icarus clock toggles (every half cycle from tclk/2). 400 ohm is about the linear
* output resistance of sg13g2_buf_4, the port driver of the constraints (270 ohm low, 460 ohm high at tt).
vclk clk_source 0 pulse(0 {vdd} {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_source clk 400
vrst rst_source 0 pwl(0 0 {rst_release - tedge/2} 0 {rst_release + tedge/2} {vdd})
rrst rst_source rst_n 400
ven en 0 {vdd}
vcrs_en crs_en 0 {vdd}

* comparator decisions
* vcmp_p and vcmp_n in decisions.inc hold the latch outputs that the Icarus run fed the controller, each
* changing 4 ns after the falling clock edge. 1 kohm stands in for the latch's output stage.
rcmp_p cmp_p_source cmp_p 1k
rcmp_n cmp_n_source cmp_n 1k

* device under test
xctrl clk cmp_clk cmp_n cmp_p crs_en en rst_n smp valid code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 dac_n42 dac_n41 dac_n40 dac_n39 dac_n38 dac_n37 dac_n36 dac_n35 dac_n34 dac_n33 dac_n32 dac_n31
+ dac_n30 dac_n29 dac_n28 dac_n27 dac_n26 dac_n25 dac_n24 dac_n23 dac_n22 dac_n21 dac_n20 dac_n19 dac_n18
+ dac_n17 dac_n16 dac_n15 dac_n14 dac_n13 dac_n12 dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4
+ dac_n3 dac_n2 dac_n1 dac_n0 dac_p42 dac_p41 dac_p40 dac_p39 dac_p38 dac_p37 dac_p36 dac_p35 dac_p34 dac_p33
+ dac_p32 dac_p31 dac_p30 dac_p29 dac_p28 dac_p27 dac_p26 dac_p25 dac_p24 dac_p23 dac_p22 dac_p21 dac_p20
+ dac_p19 dac_p18 dac_p17 dac_p16 dac_p15 dac_p14 dac_p13 dac_p12 dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6
+ dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ vdd_ctrl 0 sar_ctrl

* core loads on smp and cmp_clk
* smp: the core's 12 fF wire estimate and the input devices of both bootstrap switches (0.8 fF of gate charge
* over the swing). cmp_clk: the 6 fF wire estimate and the clocked devices of the preamp and latch (10.1 fF).
csmp smp 0 12.8f
ccmp_clk cmp_clk 0 16.1f

* core loads on the dac controls, and the same input cell on code and valid
xload_dac_p0 dac_p0_b dac_p0 vdd_load 0 sg13g2_inv_1
xload_dac_p1 dac_p1_b dac_p1 vdd_load 0 sg13g2_inv_1
xload_dac_p2 dac_p2_b dac_p2 vdd_load 0 sg13g2_inv_1
xload_dac_p3 dac_p3_b dac_p3 vdd_load 0 sg13g2_inv_1
xload_dac_p4 dac_p4_b dac_p4 vdd_load 0 sg13g2_inv_1
xload_dac_p5 dac_p5_b dac_p5 vdd_load 0 sg13g2_inv_1
xload_dac_p6 dac_p6_b dac_p6 vdd_load 0 sg13g2_inv_1
xload_dac_p7 dac_p7_b dac_p7 vdd_load 0 sg13g2_inv_1
xload_dac_p8 dac_p8_b dac_p8 vdd_load 0 sg13g2_inv_1
xload_dac_p9 dac_p9_b dac_p9 vdd_load 0 sg13g2_inv_1
xload_dac_p10 dac_p10_b dac_p10 vdd_load 0 sg13g2_inv_1
xload_dac_p11 dac_p11_b dac_p11 vdd_load 0 sg13g2_inv_1
xload_dac_p12 dac_p12_b dac_p12 vdd_load 0 sg13g2_inv_1
xload_dac_p13 dac_p13_b dac_p13 vdd_load 0 sg13g2_inv_1
xload_dac_p14 dac_p14_b dac_p14 vdd_load 0 sg13g2_inv_1
xload_dac_p15 dac_p15_b dac_p15 vdd_load 0 sg13g2_inv_1
xload_dac_p16 dac_p16_b dac_p16 vdd_load 0 sg13g2_inv_1
xload_dac_p17 dac_p17_b dac_p17 vdd_load 0 sg13g2_inv_1
xload_dac_p18 dac_p18_b dac_p18 vdd_load 0 sg13g2_inv_1
xload_dac_p19 dac_p19_b dac_p19 vdd_load 0 sg13g2_inv_1
xload_dac_p20 dac_p20_b dac_p20 vdd_load 0 sg13g2_inv_1
xload_dac_p21 dac_p21_b dac_p21 vdd_load 0 sg13g2_inv_1
xload_dac_p22 dac_p22_b dac_p22 vdd_load 0 sg13g2_inv_1
xload_dac_p23 dac_p23_b dac_p23 vdd_load 0 sg13g2_inv_1
xload_dac_p24 dac_p24_b dac_p24 vdd_load 0 sg13g2_inv_1
xload_dac_p25 dac_p25_b dac_p25 vdd_load 0 sg13g2_inv_1
xload_dac_p26 dac_p26_b dac_p26 vdd_load 0 sg13g2_inv_1
xload_dac_p27 dac_p27_b dac_p27 vdd_load 0 sg13g2_inv_1
xload_dac_p28 dac_p28_b dac_p28 vdd_load 0 sg13g2_inv_1
xload_dac_p29 dac_p29_b dac_p29 vdd_load 0 sg13g2_inv_1
xload_dac_p30 dac_p30_b dac_p30 vdd_load 0 sg13g2_inv_1
xload_dac_p31 dac_p31_b dac_p31 vdd_load 0 sg13g2_inv_1
xload_dac_p32 dac_p32_b dac_p32 vdd_load 0 sg13g2_inv_1
xload_dac_p33 dac_p33_b dac_p33 vdd_load 0 sg13g2_inv_1
xload_dac_p34 dac_p34_b dac_p34 vdd_load 0 sg13g2_inv_1
xload_dac_p35 dac_p35_b dac_p35 vdd_load 0 sg13g2_inv_1
xload_dac_p36 dac_p36_b dac_p36 vdd_load 0 sg13g2_inv_1
xload_dac_p37 dac_p37_b dac_p37 vdd_load 0 sg13g2_inv_1
xload_dac_p38 dac_p38_b dac_p38 vdd_load 0 sg13g2_inv_1
xload_dac_p39 dac_p39_b dac_p39 vdd_load 0 sg13g2_inv_1
xload_dac_p40 dac_p40_b dac_p40 vdd_load 0 sg13g2_inv_1
xload_dac_p41 dac_p41_b dac_p41 vdd_load 0 sg13g2_inv_1
xload_dac_p42 dac_p42_b dac_p42 vdd_load 0 sg13g2_inv_1
xload_dac_n0 dac_n0_b dac_n0 vdd_load 0 sg13g2_inv_1
xload_dac_n1 dac_n1_b dac_n1 vdd_load 0 sg13g2_inv_1
xload_dac_n2 dac_n2_b dac_n2 vdd_load 0 sg13g2_inv_1
xload_dac_n3 dac_n3_b dac_n3 vdd_load 0 sg13g2_inv_1
xload_dac_n4 dac_n4_b dac_n4 vdd_load 0 sg13g2_inv_1
xload_dac_n5 dac_n5_b dac_n5 vdd_load 0 sg13g2_inv_1
xload_dac_n6 dac_n6_b dac_n6 vdd_load 0 sg13g2_inv_1
xload_dac_n7 dac_n7_b dac_n7 vdd_load 0 sg13g2_inv_1
xload_dac_n8 dac_n8_b dac_n8 vdd_load 0 sg13g2_inv_1
xload_dac_n9 dac_n9_b dac_n9 vdd_load 0 sg13g2_inv_1
xload_dac_n10 dac_n10_b dac_n10 vdd_load 0 sg13g2_inv_1
xload_dac_n11 dac_n11_b dac_n11 vdd_load 0 sg13g2_inv_1
xload_dac_n12 dac_n12_b dac_n12 vdd_load 0 sg13g2_inv_1
xload_dac_n13 dac_n13_b dac_n13 vdd_load 0 sg13g2_inv_1
xload_dac_n14 dac_n14_b dac_n14 vdd_load 0 sg13g2_inv_1
xload_dac_n15 dac_n15_b dac_n15 vdd_load 0 sg13g2_inv_1
xload_dac_n16 dac_n16_b dac_n16 vdd_load 0 sg13g2_inv_1
xload_dac_n17 dac_n17_b dac_n17 vdd_load 0 sg13g2_inv_1
xload_dac_n18 dac_n18_b dac_n18 vdd_load 0 sg13g2_inv_1
xload_dac_n19 dac_n19_b dac_n19 vdd_load 0 sg13g2_inv_1
xload_dac_n20 dac_n20_b dac_n20 vdd_load 0 sg13g2_inv_1
xload_dac_n21 dac_n21_b dac_n21 vdd_load 0 sg13g2_inv_1
xload_dac_n22 dac_n22_b dac_n22 vdd_load 0 sg13g2_inv_1
xload_dac_n23 dac_n23_b dac_n23 vdd_load 0 sg13g2_inv_1
xload_dac_n24 dac_n24_b dac_n24 vdd_load 0 sg13g2_inv_1
xload_dac_n25 dac_n25_b dac_n25 vdd_load 0 sg13g2_inv_1
xload_dac_n26 dac_n26_b dac_n26 vdd_load 0 sg13g2_inv_1
xload_dac_n27 dac_n27_b dac_n27 vdd_load 0 sg13g2_inv_1
xload_dac_n28 dac_n28_b dac_n28 vdd_load 0 sg13g2_inv_1
xload_dac_n29 dac_n29_b dac_n29 vdd_load 0 sg13g2_inv_1
xload_dac_n30 dac_n30_b dac_n30 vdd_load 0 sg13g2_inv_1
xload_dac_n31 dac_n31_b dac_n31 vdd_load 0 sg13g2_inv_1
xload_dac_n32 dac_n32_b dac_n32 vdd_load 0 sg13g2_inv_1
xload_dac_n33 dac_n33_b dac_n33 vdd_load 0 sg13g2_inv_1
xload_dac_n34 dac_n34_b dac_n34 vdd_load 0 sg13g2_inv_1
xload_dac_n35 dac_n35_b dac_n35 vdd_load 0 sg13g2_inv_1
xload_dac_n36 dac_n36_b dac_n36 vdd_load 0 sg13g2_inv_1
xload_dac_n37 dac_n37_b dac_n37 vdd_load 0 sg13g2_inv_1
xload_dac_n38 dac_n38_b dac_n38 vdd_load 0 sg13g2_inv_1
xload_dac_n39 dac_n39_b dac_n39 vdd_load 0 sg13g2_inv_1
xload_dac_n40 dac_n40_b dac_n40 vdd_load 0 sg13g2_inv_1
xload_dac_n41 dac_n41_b dac_n41 vdd_load 0 sg13g2_inv_1
xload_dac_n42 dac_n42_b dac_n42 vdd_load 0 sg13g2_inv_1
xload_code0 code0_b code0 vdd_load 0 sg13g2_inv_1
xload_code1 code1_b code1 vdd_load 0 sg13g2_inv_1
xload_code2 code2_b code2 vdd_load 0 sg13g2_inv_1
xload_code3 code3_b code3 vdd_load 0 sg13g2_inv_1
xload_code4 code4_b code4 vdd_load 0 sg13g2_inv_1
xload_code5 code5_b code5 vdd_load 0 sg13g2_inv_1
xload_code6 code6_b code6 vdd_load 0 sg13g2_inv_1
xload_code7 code7_b code7 vdd_load 0 sg13g2_inv_1
xload_code8 code8_b code8 vdd_load 0 sg13g2_inv_1
xload_code9 code9_b code9 vdd_load 0 sg13g2_inv_1
xload_valid valid_b valid vdd_load 0 sg13g2_inv_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
save vctrl#branch clk valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
* KLU with a 0.5 ns step limit gave the first frame's power within 0.03 % of the sparse solver with a 0.1 ns
* limit, in 58 % of the time.
tran 0.5n $&tstop

* average supply power over whole frames, frame by frame and in all
let first = frame_start
let last = frame_start + frames*tframe
let supply_current = -i(vctrl)
let ictrl = -1
meas tran ictrl avg supply_current from=$&first to=$&last
if ictrl < 0
  echo "Error: the supply current over the frames was not measured"
  quit 1
end
let controller_power_uw = ictrl*vdd*1e6
echo "frames_averaged = $&frames"
let first_ns = first*1e9
let last_ns = last*1e9
echo "window_ns = $&first_ns to $&last_ns"
echo "controller_power_uw = $&controller_power_uw"

* code and valid at each frame's valid pulse, on the falling edge of cycle 15
let code_now = (v(code0) gt vdd/2) + 2*(v(code1) gt vdd/2) + 4*(v(code2) gt vdd/2) + 8*(v(code3) gt vdd/2)
+ + 16*(v(code4) gt vdd/2) + 32*(v(code5) gt vdd/2) + 64*(v(code6) gt vdd/2) + 128*(v(code7) gt vdd/2)
+ + 256*(v(code8) gt vdd/2) + 512*(v(code9) gt vdd/2)
let frame = 0
while frame < frames
  let start = frame_start + frame*tframe
  let stop = start + tframe
  let at = start + 15.5*tclk
  let frame_current = -1
  let valid_at = -1
  let code_at = -1
  meas tran frame_current avg supply_current from=$&start to=$&stop
  meas tran valid_at find v(valid) at=$&at
  meas tran code_at find code_now at=$&at
  let frame_power = frame_current*vdd*1e6
  echo "frame $&frame power_uw $&frame_power valid $&valid_at code $&code_at"
  let frame = frame + 1
end
quit 0
.endc

.end
