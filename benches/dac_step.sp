dac_step: top-node step of one sar_dac side with its switch and comparator

* include
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* options
* A unit step is 2 mV on a 0.55 V node, so reltol is tighter than usual.
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14

* parameters
* whole raises the C256b half (128 units) with C1; 0 leaves C1 to step alone
.param whole=1
.param tedge=2n
.param vcm=0.55

* supplies
Vvdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 5

* control steps, 100 ps edges
* The a-halves sit at vref and everything else at vss, the sampling state.
Vhigh high_ctl 0 {vdd}
Vwhole whole_source 0 PULSE(0 {vdd*whole} {tedge} 100p 100p 1 2)
Rwhole whole_source whole_ctl 100
Vunit unit_source 0 PULSE(0 {vdd} {tedge} 100p 100p 1 2)
Runit unit_source unit_ctl 100

* device under test
* dac index: C1, C2a/b to C64a/b, C128a and C128b parts, C256a and C256b parts
Xdac vdd 0 vref top
+ unit_ctl high_ctl 0 high_ctl 0 high_ctl 0 high_ctl 0 high_ctl 0 high_ctl 0
+ high_ctl high_ctl high_ctl high_ctl high_ctl high_ctl high_ctl
+ 0 0 0 0 0 0 0
+ high_ctl high_ctl high_ctl high_ctl high_ctl high_ctl high_ctl high_ctl
+ whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl
+ sar_dac

* holding switch and comparator in reset, the rest of the top node
Vin in_source 0 {vcm}
Rin in_source in 200
Vsmp smp 0 0
Xswitch vdd 0 smp in top sar_bootstrap
Vcmp_clk cmp_clk 0 0
Vother other 0 {vcm}
Xcmp vdd 0 cmp_clk top other outp outn sar_comparator
Xloadp loadp outp vdd 0 sg13g2_inv_1
Xloadn loadn outn vdd 0 sg13g2_inv_1
Xroute top 0 cparasitic c=3f

* top plate sampled at the input common mode
.ic v(top)={vcm}

* analysis and figures
.control
save top vref_source

* step the C256b half and C1 together, 129 units
tran 5p 30n
meas tran vref_volts find v(vref_source) at=1n
meas tran start find v(top) at=1.9n
meas tran final find v(top) at=30n
let step = final - start
let ideal = vref_volts * 129 / 512
let error = abs(v(top) - final)
meas tran settled when error=0.25m cross=last
* ctl crosses half supply 50 ps after tedge
let top_step_mv = 1e3 * step
let gain_pct = 100 * step / ideal
let top_parasitic_pct = 100 * (ideal / step - 1)
let settle_ns = 1e9 * (settled - 2.05n)
echo "top_step_mv = $&top_step_mv"
echo "gain_pct = $&gain_pct"
echo "top_parasitic_pct = $&top_parasitic_pct"
echo "settle_ns = $&settle_ns"

* step C1 alone
alterparam whole=0
reset
tran 5p 30n
meas tran unit_start find v(top) at=1.9n
meas tran unit_final find v(top) at=30n
let unit_step_uv = 1e6 * (unit_final - unit_start)
echo "unit_step_uv = $&unit_step_uv"
rusage totalcputime
.endc

.end
