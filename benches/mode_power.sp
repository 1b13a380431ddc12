dibber-sar core power in plain mode and in standby

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* the eight inputs of the dc bench, at the same instants
.param vcm=0.55 rsource=200
.param vin0=0.875 vin1=-0.125 vin2=0.375 vin3=-0.625
.param vin4=0.625 vin5=-0.375 vin6=0.125 vin7=-0.875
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

* modes: plain switching throughout, standby after the eighth frame
* en falls after the falling edge of the last hold cycle, where no controller output depends on it, so the eight
* frames match those of the dc bench. Standby is read from 300 ns after en falls, because the vdd current still
* decays for the first few hundred nanoseconds.
.param standby_at={frame_start + 8*frame_period - 8n} settle=300n window=400n
.csparam supply_level={vdd} standby_start={standby_at} first_frame={frame_start} period={frame_period}

* analysis
.tran 0.5n {standby_at + settle + window}

* core power in plain mode, over the eight frames as in the dc bench
.meas tran ivdd_plain avg i(vdd_core) from={frame_start} to={frame_start + 8*frame_period}
.meas tran iref_plain avg i(vref_src) from={frame_start} to={frame_start + 8*frame_period}
.meas tran plain_vdd_uw param='-ivdd_plain*vdd*1e6'
.meas tran plain_vref_uw param='-iref_plain*vref*1e6'

* core power in standby
.meas tran ivdd_standby avg i(vdd_core) from={standby_at + settle} to={standby_at + settle + window}
.meas tran iref_standby avg i(vref_src) from={standby_at + settle} to={standby_at + settle + window}
.meas tran standby_vdd_uw param='-ivdd_standby*vdd*1e6'
.meas tran standby_vref_uw param='-iref_standby*vref*1e6'

* switches and comparator held in standby, plates left alone
.meas tran standby_smp_v max v(smp) from={standby_at + 1n} to={standby_at + settle + window}
.meas tran standby_cmp_clk_v max v(cmp_clk) from={standby_at + 1n} to={standby_at + settle + window}
.meas tran swing_p pp v(xadc.top_p) from={standby_at + 1n} to={standby_at + settle + window}
.meas tran swing_n pp v(xadc.top_n) from={standby_at + 1n} to={standby_at + settle + window}
.meas tran standby_top_swing_mv param='1e3*max(swing_p, swing_n)'

.control
* switch plainly from the start and enter standby at standby_at
let standby_low = standby_start + 100p
alter vcrs_en dc = 0
alter ven pwl = [ 0 $&supply_level $&standby_start $&supply_level $&standby_low 0 ]

set record = ( v(smp) v(valid) v(cmp_clk) v(cmp_p) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.top_p) v(xadc.top_n) v(ctl_p0) v(ctl_p1) v(ctl_p2) v(ctl_p3) v(ctl_p4) v(ctl_p5) v(ctl_p6) v(ctl_p7) v(ctl_p8) v(ctl_p9) v(ctl_p10) v(ctl_p11) v(ctl_p12) v(ctl_p13) v(ctl_p14) v(ctl_p15) v(ctl_p16) v(ctl_p17) v(ctl_p18) v(ctl_p19) v(ctl_p20) v(ctl_p21) v(ctl_p22) v(ctl_p23) v(ctl_p24) v(ctl_p25) v(ctl_p26) v(ctl_p27) v(ctl_p28) v(ctl_p29) v(ctl_p30) v(ctl_p31) v(ctl_p32) v(ctl_p33) v(ctl_p34) v(ctl_p35) v(ctl_p36) v(ctl_p37) v(ctl_p38) v(ctl_p39) v(ctl_p40) v(ctl_p41) v(ctl_p42) v(ctl_n0) v(ctl_n1) v(ctl_n2) v(ctl_n3) v(ctl_n4) v(ctl_n5) v(ctl_n6) v(ctl_n7) v(ctl_n8) v(ctl_n9) v(ctl_n10) v(ctl_n11) v(ctl_n12) v(ctl_n13) v(ctl_n14) v(ctl_n15) v(ctl_n16) v(ctl_n17) v(ctl_n18) v(ctl_n19) v(ctl_n20) v(ctl_n21) v(ctl_n22) v(ctl_n23) v(ctl_n24) v(ctl_n25) v(ctl_n26) v(ctl_n27) v(ctl_n28) v(ctl_n29) v(ctl_n30) v(ctl_n31) v(ctl_n32) v(ctl_n33) v(ctl_n34) v(ctl_n35) v(ctl_n36) v(ctl_n37) v(ctl_n38) v(ctl_n39) v(ctl_n40) v(ctl_n41) v(ctl_n42) )
save $record i(vdd_core) i(vref_src)
run
rusage time

* read each frame's code 5 ns after its valid pulse
let half = supply_level/2
foreach frame 0 1 2 3 4 5 6 7
  let from = first_frame + $frame*period
  let to = from + period
  meas tran valid_f$frame when v(valid)=$&half rise=1 from=$&from to=$&to
  let tread = valid_f$frame + 5n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(code$bit) at=$&tread
    let code = code + weight*(level gt half)
    let weight = 2*weight
  end
  echo "code_f$frame = $&code"
end

* write the supply currents, and the dc bench's record columns on an even grid
wrdata mode_supply.txt i(vdd_core) i(vref_src)
linearize $record
set wr_singlescale
wrdata mode_record.txt $record

* stop here, because batch mode would run the analysis again
quit
.endc

.end
