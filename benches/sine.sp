dibber-sar eight samples of a full-scale sine

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* full-scale sine, 0.96 V peak differential (-0.35 dBFS) at 0.95 MHz
.param vcm=0.55 rsource=200 sine_hz=0.95meg peak=0.96 phase=0.3
vinp_src vinp_source 0 sin({vcm} {peak/2} {sine_hz} 0 0 {phase*180/3.14159265358979})
vinn_src vinn_source 0 sin({vcm} {-peak/2} {sine_hz} 0 0 {phase*180/3.14159265358979})
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

* analysis
.tran 0.5n {frame_start + 8*frame_period + 10n}

* figures the bench script reads
.meas tran supply param='vdd'
.meas tran frame_start param='frame_start'
.meas tran frame_period param='frame_period'
.meas tran sine_hz param='sine_hz'
.meas tran sine_peak param='peak'
.meas tran sine_phase param='phase'
.meas tran vcm_in param='vcm'

.control
set record = ( v(smp) v(valid) v(cmp_clk) v(cmp_p) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.top_p) v(xadc.top_n) v(ctl_p0) v(ctl_p1) v(ctl_p2) v(ctl_p3) v(ctl_p4) v(ctl_p5) v(ctl_p6) v(ctl_p7) v(ctl_p8) v(ctl_p9) v(ctl_p10) v(ctl_p11) v(ctl_p12) v(ctl_p13) v(ctl_p14) v(ctl_p15) v(ctl_p16) v(ctl_p17) v(ctl_p18) v(ctl_p19) v(ctl_p20) v(ctl_p21) v(ctl_p22) v(ctl_p23) v(ctl_p24) v(ctl_p25) v(ctl_p26) v(ctl_p27) v(ctl_p28) v(ctl_p29) v(ctl_p30) v(ctl_p31) v(ctl_p32) v(ctl_p33) v(ctl_p34) v(ctl_p35) v(ctl_p36) v(ctl_p37) v(ctl_p38) v(ctl_p39) v(ctl_p40) v(ctl_p41) v(ctl_p42) v(ctl_n0) v(ctl_n1) v(ctl_n2) v(ctl_n3) v(ctl_n4) v(ctl_n5) v(ctl_n6) v(ctl_n7) v(ctl_n8) v(ctl_n9) v(ctl_n10) v(ctl_n11) v(ctl_n12) v(ctl_n13) v(ctl_n14) v(ctl_n15) v(ctl_n16) v(ctl_n17) v(ctl_n18) v(ctl_n19) v(ctl_n20) v(ctl_n21) v(ctl_n22) v(ctl_n23) v(ctl_n24) v(ctl_n25) v(ctl_n26) v(ctl_n27) v(ctl_n28) v(ctl_n29) v(ctl_n30) v(ctl_n31) v(ctl_n32) v(ctl_n33) v(ctl_n34) v(ctl_n35) v(ctl_n36) v(ctl_n37) v(ctl_n38) v(ctl_n39) v(ctl_n40) v(ctl_n41) v(ctl_n42) )
save $record
run
rusage time

* write the record on an even grid for the bench script
linearize $record
set wr_singlescale
wrdata sine_record.txt $record

* stop here, because batch mode would run the analysis again
quit
.endc

.end
