dibber-sar eight DC conversions

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* inputs, ordered to make large steps; the first is near full scale
.param vcm=0.55 rsource=200
.param vin0=0.875 vin1=-0.125 vin2=0.375 vin3=-0.625
.param vin4=0.625 vin5=-0.375 vin6=0.125 vin7=-0.875
* each input moves 250 ns before its frame tracks, while the switches hold
.param tmove=250n
.func move(k) {frame_start + k*frame_period - tmove}
vinp_src vinp_source 0 pwl(0 {vcm+vin0/2}
+ {move(1)} {vcm+vin0/2} {move(1)+1n} {vcm+vin1/2} {move(2)} {vcm+vin1/2} {move(2)+1n} {vcm+vin2/2}
+ {move(3)} {vcm+vin2/2} {move(3)+1n} {vcm+vin3/2} {move(4)} {vcm+vin3/2} {move(4)+1n} {vcm+vin4/2}
+ {move(5)} {vcm+vin4/2} {move(5)+1n} {vcm+vin5/2} {move(6)} {vcm+vin5/2} {move(6)+1n} {vcm+vin6/2}
+ {move(7)} {vcm+vin6/2} {move(7)+1n} {vcm+vin7/2})
vinn_src vinn_source 0 pwl(0 {vcm-vin0/2}
+ {move(1)} {vcm-vin0/2} {move(1)+1n} {vcm-vin1/2} {move(2)} {vcm-vin1/2} {move(2)+1n} {vcm-vin2/2}
+ {move(3)} {vcm-vin2/2} {move(3)+1n} {vcm-vin3/2} {move(4)} {vcm-vin3/2} {move(4)+1n} {vcm-vin4/2}
+ {move(5)} {vcm-vin4/2} {move(5)+1n} {vcm-vin5/2} {move(6)} {vcm-vin5/2} {move(6)+1n} {vcm-vin6/2}
+ {move(7)} {vcm-vin6/2} {move(7)+1n} {vcm-vin7/2})
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

* analysis
.tran 0.5n {frame_start + 8*frame_period + 10n}

* figures the post script reads
.meas tran supply param='vdd'
.meas tran frame_start param='frame_start'
.meas tran frame_period param='frame_period'
.meas tran vcm_in param='vcm'
.meas tran reset_end param='trst'
.meas tran vin_f0 param='vin0'
.meas tran vin_f1 param='vin1'
.meas tran vin_f2 param='vin2'
.meas tran vin_f3 param='vin3'
.meas tran vin_f4 param='vin4'
.meas tran vin_f5 param='vin5'
.meas tran vin_f6 param='vin6'
.meas tran vin_f7 param='vin7'

* core power over the eight frames, kit inverters included
.meas tran ivdd avg i(vdd_core) from={frame_start} to={frame_start + 8*frame_period}
.meas tran iref avg i(vref_src) from={frame_start} to={frame_start + 8*frame_period}
.meas tran core_vdd_uw param='-ivdd*vdd*1e6'
.meas tran core_vref_uw param='-iref*vref*1e6'

.control
set record = ( v(smp) v(valid) v(cmp_clk) v(cmp_p) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.top_p) v(xadc.top_n) v(ctl_p0) v(ctl_p1) v(ctl_p2) v(ctl_p3) v(ctl_p4) v(ctl_p5) v(ctl_p6) v(ctl_p7) v(ctl_p8) v(ctl_p9) v(ctl_p10) v(ctl_p11) v(ctl_p12) v(ctl_p13) v(ctl_p14) v(ctl_p15) v(ctl_p16) v(ctl_p17) v(ctl_p18) v(ctl_p19) v(ctl_p20) v(ctl_p21) v(ctl_p22) v(ctl_p23) v(ctl_p24) v(ctl_p25) v(ctl_p26) v(ctl_p27) v(ctl_p28) v(ctl_p29) v(ctl_p30) v(ctl_p31) v(ctl_p32) v(ctl_p33) v(ctl_p34) v(ctl_p35) v(ctl_p36) v(ctl_p37) v(ctl_p38) v(ctl_p39) v(ctl_p40) v(ctl_p41) v(ctl_p42) v(ctl_n0) v(ctl_n1) v(ctl_n2) v(ctl_n3) v(ctl_n4) v(ctl_n5) v(ctl_n6) v(ctl_n7) v(ctl_n8) v(ctl_n9) v(ctl_n10) v(ctl_n11) v(ctl_n12) v(ctl_n13) v(ctl_n14) v(ctl_n15) v(ctl_n16) v(ctl_n17) v(ctl_n18) v(ctl_n19) v(ctl_n20) v(ctl_n21) v(ctl_n22) v(ctl_n23) v(ctl_n24) v(ctl_n25) v(ctl_n26) v(ctl_n27) v(ctl_n28) v(ctl_n29) v(ctl_n30) v(ctl_n31) v(ctl_n32) v(ctl_n33) v(ctl_n34) v(ctl_n35) v(ctl_n36) v(ctl_n37) v(ctl_n38) v(ctl_n39) v(ctl_n40) v(ctl_n41) v(ctl_n42) )
save $record i(vdd_core) i(vref_src)
run
rusage time

* write the record on an even grid for the post script and the step-by-step read
linearize $record
set wr_singlescale
wrdata dc_record.txt $record

* stop here, because batch mode would run the analysis again
quit
.endc

.end
