comparator offset, decision time and input capacitance

* include
.include ../spice/sar_comparator.spice

* options
.option method=gear reltol=1e-4

* sources
vsupply vdd 0 {vdd}
vclock clk0 0 pulse(0 {vdd} 2n 100p 100p 15.5n 31.25n)
xclk1 clk1 clk0 vdd 0 sg13g2_inv_1
xclk2 clk clk1 vdd 0 sg13g2_inv_1

* Both inputs are PWL sources, so the search and the decision run rewrite their points with alter.
vinp inp_s 0 pwl(0 0.55 1u 0.55) ac 1
vinn inn_s 0 pwl(0 0.55 1u 0.55)
rinp inp_s inp 200
rinn inn_s inn 200
xarrayp inp 0 cap_cmim w=38.5u l=38.5u
xarrayn inn 0 cap_cmim w=38.5u l=38.5u

* device under test
* vprobe is an ammeter for the input capacitance, 0 V in every analysis. The comparator
* has its own supply, so its power leaves out the clock driver and the supply of the loads.
vprobe inp inpdut 0
vcomparator vddcomparator 0 {vdd}
xdut vddcomparator 0 clk inpdut inn outp outn sar_comparator
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

* analysis
.control
let supply = 0
let half = 0
let cmv = 0
let lo = 0
let hi = 0
let mid = 0
let vp = 0
let vn = 0
let step = 0
let offset = 0
let offsetmin = 1e3
let offsetmax = -1e3
let offset050 = 0
let vhigh = 0
let vlow = 0
let inplow = 0
let inphigh = 0
let innlow = 0
let innhigh = 0
let tend = 0

* input capacitance in reset
* At time zero the clock source is low, so the operating point is the reset state.
foreach tag 050 060
  let const.cmv = $tag/100
  alter vinp pwl = [ 0 $&cmv 1u $&cmv ]
  alter vinn pwl = [ 0 $&cmv 1u $&cmv ]
  ac lin 1 1meg 1meg
  let cin = 1e15*abs(imag(i(vprobe)))/(2*pi*1e6*abs(real(v(inp))))
  echo cin_ff_cm$tag = $&cin
  destroy all
end

* offset at each common mode
* Bisect the differential input over +-32 mV. Each trial is two evaluations with the
* trial input, and the decision is read late in the second one.
foreach tag 050 055 060
  let const.cmv = $tag/100
  let const.lo = -32m
  let const.hi = 32m
  let const.step = 0
  while step < 13
    let const.mid = (lo + hi)/2
    let const.vp = cmv + mid/2
    let const.vn = cmv - mid/2
    alter vinp pwl = [ 0 $&vp 1u $&vp ]
    alter vinn pwl = [ 0 $&vn 1u $&vn ]
    save clk vdd outp
    tran 20p 48.5n
    let const.supply = v(vdd)[0]
    let const.half = supply/2
    let last = length(v(outp)) - 1
    if v(outp)[last] > half
      let const.hi = mid
    else
      let const.lo = mid
    end
    destroy all
    let const.step = step + 1
  end
  let const.offset = 1000*(lo + hi)/2
  if offset < offsetmin
    let const.offsetmin = offset
  end
  if offset > offsetmax
    let const.offsetmax = offset
  end
  if abs(cmv - 0.5) < 1m
    let const.offset050 = offset
  end
  echo offset_mv_cm$tag = $&offset
end
let offsetchange = offsetmax - offsetmin
echo offset_change_mv = $&offsetchange
let offsetworst = abs(offsetmax)
if abs(offsetmin) > offsetworst
  let offsetworst = abs(offsetmin)
end
echo offset_worst_mv = $&offsetworst

* decision time at 1 mV beyond the offset at 0.5 V
* The input changes sign in the middle of each reset half cycle, where the controller
* moves the array, so each evaluation starts from a settled input.
let const.vhigh = (offset050/1000 + 1m)/2
let const.vlow = (offset050/1000 - 1m)/2
let const.inplow = 0.5 + vlow
let const.inphigh = 0.5 + vhigh
let const.innlow = 0.5 - vhigh
let const.innhigh = 0.5 - vlow
alter vinp pwl = [ 0 $&inplow 56n $&inplow 56.5n $&inphigh 87.25n $&inphigh 87.75n $&inplow 130n $&inplow ]
alter vinn pwl = [ 0 $&innhigh 56n $&innhigh 56.5n $&innlow 87.25n $&innlow 87.75n $&innhigh 130n $&innhigh ]
save clk outp outn i(vcomparator)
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

* power over a frame of ten evaluations and six idle cycles
* Two whole cycles from the third clock edge give the energy of one evaluation, and
* the end of the reset before it gives the idle current.
let const.tend = tup + 62.5n
meas tran charge integ i(vcomparator) from=$&tup to=$&tend
meas tran idlecharge integ i(vcomparator) from=59n to=64n
let energy = -supply*charge/2
let idle = -supply*idlecharge/5n
let power = 1e6*(10*energy + 6*31.25n*idle)/500n
let energypj = 1e12*energy
echo energy_pj = $&energypj
echo power_uw = $&power
rusage time
quit
.endc

.end
