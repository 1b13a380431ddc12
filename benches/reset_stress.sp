dibber-sar comparator input devices across a reset in mid-conversion

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* full-scale negative input, the case that drove a held top plate below ground
.param vcm=0.55 rsource=200 vin=-1.0
vinp_src vinp_source 0 {vcm+vin/2}
vinn_src vinn_source 0 {vcm-vin/2}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

* reset in the fifth decision of the first frame, held for 400 ns
.param rst_again={frame_start + 9*tclk + 3n} rst_release={frame_start + 9*tclk + 403n}

* analysis
.tran 0.5n {rst_release + 2*frame_period}

.control
set pins = ( v(xadc.top_p) v(xadc.top_n) v(xadc.xcmp.xpre.tail) v(xadc.xcmp.dp) v(xadc.xcmp.dn) )
save $pins v(smp) v(valid) v(vdd) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
rusage time

* worst terminal pairs of the input pair from the reset on; the bulk is vss
define span(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b))/2
meas tran supply find v(vdd) at=1n
meas tran reset_at when v(rst_n)=0.6 fall=1 from=100n
let window = time ge reset_at
let gate_p = v(xadc.top_p) * window
let gate_n = v(xadc.top_n) * window
let tail = v(xadc.xcmp.xpre.tail) * window
let drain_p = v(xadc.xcmp.dn) * window
let drain_n = v(xadc.xcmp.dp) * window
let input_vgs_v = larger(span(gate_p, tail), span(gate_n, tail))
let input_vgd_v = larger(span(gate_p, drain_p), span(gate_n, drain_n))
let input_vds_v = larger(span(drain_p, tail), span(drain_n, tail))
let input_vgb_v = larger(vecmax(abs(gate_p)), vecmax(abs(gate_n)))
let low_p = vecmin(v(xadc.top_p) + 2*(1 - window))
let low_n = vecmin(v(xadc.top_n) + 2*(1 - window))
let lowest_top_v = -larger(-low_p, -low_n)
echo "input_vgs_v = $&input_vgs_v"
echo "input_vgd_v = $&input_vgd_v"
echo "input_vds_v = $&input_vds_v"
echo "input_vgb_v = $&input_vgb_v"
echo "lowest_top_v = $&lowest_top_v"

* code of the first frame after the reset, read 5 ns after its valid pulse
let release = reset_at + 400n
meas tran valid_at when v(valid)=0.6 rise=1 from=$&release
let tread = valid_at + 5n
let code_after_reset = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(code$bit) at=$&tread
  let code_after_reset = code_after_reset + weight*(level gt supply/2)
  let weight = 2*weight
end
echo "code_after_reset = $&code_after_reset"
quit
.endc

.end
