comparator offset and decision time

* include
.include ../spice/sar_comparator.spice

* options
.option method=gear reltol=1e-4

* parameters
.param period=31.25n
.param vcm=0.8
.param center=0
.param span=40m
.param cycles=40
.param tramp={2n+cycles*period}

* sources
vsupply vdd 0 {vdd}
vclock clk0 0 pulse(0 {vdd} 2n 100p 100p 15.5n {period})
xclk1 clk1 clk0 vdd 0 sg13g2_inv_1
xclk2 clk clk1 vdd 0 sg13g2_inv_1

* The differential input ramps from center-span/2 to center+span/2 over the cycles.
vinp inp_s 0 pwl(0 {vcm+center/2-span/4} 2n {vcm+center/2-span/4} {tramp} {vcm+center/2+span/4})
vinn inn_s 0 pwl(0 {vcm-center/2+span/4} 2n {vcm-center/2+span/4} {tramp} {vcm-center/2-span/4})
rinp inp_s inp 200
rinn inn_s inn 200
xarrayp inp 0 cap_cmim w=31.6u l=31.6u
xarrayn inn 0 cap_cmim w=31.6u l=31.6u

* device under test
xdut vdd 0 clk inp inn outp outn sar_comparator
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

* analysis
.control
let supply = 0
let half = 0
let first = 0
let settled = 0
let edge = 0
let coarse = 0
let fine = 0
let step = 0
let cmv = 0
let offset = 0
let offsetmin = 1e3
let offsetmax = -1e3
let offset080 = 0
let vhigh = 0
let vlow = 0
let inplow = 0
let inphigh = 0
let innlow = 0
let innhigh = 0
let tend = 0

foreach tag 055 080 105
  let const.cmv = $tag/100

  * coarse ramp, 1 mV a cycle
  alterparam vcm = $&cmv
  alterparam center = 0
  alterparam span = 40m
  alterparam cycles = 40
  reset
  save clk vdd outp inp_s inn_s
  let const.tend = 2n + 41*31.25n
  tran 20p $&tend
  let const.supply = v(vdd)[0]
  let const.half = supply/2
  meas tran tfirst when v(clk)=$&half rise=1
  let const.first = tfirst
  let const.settled = first + 31.25n
  meas tran tflip when v(outp)=$&half rise=1 from=$&settled
  let const.edge = first + 31.25n*floor((tflip-first)/31.25n)
  let vdiff = v(inp_s) - v(inn_s)
  meas tran vflip find vdiff at=$&edge
  let const.coarse = vflip - 0.5m

  * fine ramp, 0.1 mV a cycle around the coarse result
  alterparam center = $&coarse
  alterparam span = 3m
  alterparam cycles = 30
  reset
  save clk vdd outp inp_s inn_s
  let const.tend = 2n + 31*31.25n
  tran 20p $&tend
  meas tran tflip when v(outp)=$&half rise=1 from=$&settled
  let const.edge = first + 31.25n*floor((tflip-first)/31.25n)
  let vdiff = v(inp_s) - v(inn_s)
  meas tran vflip find vdiff at=$&edge
  let const.offset = 1000*(vflip - 0.05m)
  if offset < offsetmin
    let const.offsetmin = offset
  end
  if offset > offsetmax
    let const.offsetmax = offset
  end
  if abs(cmv - 0.8) < 1m
    let const.offset080 = offset
  end
  echo offset_mv_cm$tag = $&offset
end
let offsetchange = offsetmax - offsetmin
echo offset_change_mv = $&offsetchange

* decision time at 1 mV beyond the offset at 0.8 V, the input changing sign every cycle
alterparam vcm = 0.8
reset
save clk vdd outp outn
let const.vhigh = (offset080/1000 + 1m)/2
let const.vlow = (offset080/1000 - 1m)/2
let const.inplow = 0.8 + vlow
let const.inphigh = 0.8 + vhigh
let const.innlow = 0.8 - vhigh
let const.innhigh = 0.8 - vlow
alter vinp pwl = [ 0 $&inplow 64.5n $&inplow 65n $&inphigh 95.75n $&inphigh 96.25n $&inplow 130n $&inplow ]
alter vinn pwl = [ 0 $&innhigh 64.5n $&innhigh 65n $&innlow 95.75n $&innlow 96.25n $&innhigh 130n $&innhigh ]
tran 20p 130n
meas tran tup when v(clk)=$&half rise=3
meas tran trise when v(outp)=$&half rise=1 from=$&tup
meas tran tdown when v(clk)=$&half rise=4
meas tran tfall when v(outn)=$&half rise=1 from=$&tdown
let decision = 1e9*(trise-tup)
if tfall-tdown > trise-tup
  let decision = 1e9*(tfall-tdown)
end
echo decision_ns = $&decision
rusage time
quit
.endc

.end
