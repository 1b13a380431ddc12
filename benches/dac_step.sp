dac_step: top-node step of one sar_dac side

* include
.include ../spice/sar_dac.spice

* options
* A unit step is 2 mV on a 0.55 V node, so reltol is tighter than usual.
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14 noinit

* parameters
* whole sets the C256 parts above the unit part; 0 leaves ctl15 to step alone
.param whole=1
.param tedge=2n

* supplies
Vvdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 5

* control steps, 100 ps edges
Vwhole whole_source 0 PULSE(0 {vdd*whole} {tedge} 100p 100p 1 2)
Rwhole whole_source whole_ctl 100
Vunit unit_source 0 PULSE(0 {vdd} {tedge} 100p 100p 1 2)
Runit unit_source unit_ctl 100

* device under test
Xdac vdd 0 vref top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ unit_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl whole_ctl sar_dac

* comparator input and sampling switch stand-in, about 10 fF
Xload top 0 cap_cmim w=2.5u l=2.5u

* top plate sampled at the input common mode
.ic v(top)=0.55

* analysis and figures
.control
save top vref_source

* step the whole C256
tran 5p 30n
meas tran vref_volts find v(vref_source) at=1n
meas tran start find v(top) at=1.9n
meas tran final find v(top) at=30n
let step = final - start
let half_scale = vref_volts / 2
let error = abs(v(top) - final)
meas tran settled when error=0.5m cross=last
* ctl crosses half supply 50 ps after tedge
let top_step_mv = 1e3 * step
let gain_pct = 100 * step / half_scale
let top_parasitic_pct = 100 * (half_scale / step - 1)
let settle_ns = 1e9 * (settled - 2.05n)
echo "top_step_mv = $&top_step_mv"
echo "gain_pct = $&gain_pct"
echo "top_parasitic_pct = $&top_parasitic_pct"
echo "settle_ns = $&settle_ns"

* step the unit part alone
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
