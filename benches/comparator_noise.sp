comparator noise in the frozen evaluation state

* include
.include ../spice/sar_comparator.spice

* options
* .noise needs the sparse solver, KLU gives wrong results here
.option method=gear reltol=1e-4 sparse

* parameters
.param vcm=0.55
.param vd=1m
.param vlatch=0.7

* sources
vsupply vdd 0 {vdd}
vclock clk0 0 pulse(0 {vdd} 2n 100p 100p 15.5n 31.25n)
xclk1 clk1 clk0 vdd 0 sg13g2_inv_1
xclk2 clk clk1 vdd 0 sg13g2_inv_1

* Flip the input after the first cycle, so the second decision is a real transition.
vinp inp_s 0 pwl(0 {vcm-vd/2} 20n {vcm-vd/2} 20.5n {vcm+vd/2})
vinn inn_s 0 pwl(0 {vcm+vd/2} 20n {vcm+vd/2} 20.5n {vcm-vd/2})
rinp inp_s inp 200
rinn inn_s inn 200
xarrayp inp 0 cap_cmim w=38.5u l=38.5u
xarrayn inn 0 cap_cmim w=38.5u l=38.5u

* device under test
xdut vdd 0 clk inp inn outp outn sar_comparator
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

* gain reference
* A second preamp with its latch clock held low integrates without latch kickback.
xgainpre vdd 0 clk inp inn gainp gainn sar_preamp
xgainlat vdd 0 0 gainp gainn gainq gainqb sar_latch

* frozen preamp
* The clock is held high, so the tail carries its evaluation current. The precharge
* devices keep their gates on that clock and get their sources from vlift, which the
* search below raises until both outputs sit at mid-integration.
vlift lift 0 {vdd+0.8}
vfrozenclk frozenclk 0 {vdd}
vfrozencm frozeninn 0 {vcm}
vfrozend frozeninp frozeninn dc 0 ac 1
xfrozen lift 0 frozenclk frozeninp frozeninn frozenp frozenn sar_preamp
xfrozenlat vdd 0 0 frozenp frozenn frozenq frozenqb sar_latch

* frozen latch
vlatchclk latchclk 0 {vdd}
vlatchcm latchinn 0 {vlatch}
vlatchd latchinp latchinn dc 0 ac 1
xlatch vdd 0 latchclk latchinp latchinn latchq latchqb sar_latch

* analysis
.control
let half = 0
let trip = 0
let mid = 0
let tint = 0
let treg = 0
let gain = 0
let lo = 0
let hi = 0
let step = 0
let x = 0
let vl = 0
let density = 0
let latchdensity = 0
let latchrms = 0
let cmv = 0
let supply = 0

* Common modes are tags over cmscale volts, and each tag names its printed figures. A sweep outside CI sets
* both, for example tags in mV with cmscale 1000. The tags are quoted, because set drops a number's leading zero.
set cmtags = ( "050" "055" "060" )
set cmscale = 100
foreach tag $cmtags
  let const.cmv = $tag/$cmscale
  alterparam vcm = $&cmv
  reset
  save clk vdd xdut.dp xdut.dn xdut.xlat.set gainp gainn frozenp frozenn
  tran 10p 48n
  let const.supply = v(vdd)[0]
  let const.half = supply/2

  * trip point and integration time
  meas tran tclk when v(clk)=$&half rise=1 from=33n
  meas tran tset when v(xdut.xlat.set)=$&half rise=1 from=33n
  meas tran tstart when v(xdut.xlat.set)=0.2 rise=1 from=33n
  meas tran vtripp find v(xdut.dp) at=tstart
  meas tran vtripn find v(xdut.dn) at=tstart
  let const.trip = (vtripp+vtripn)/2
  let const.mid = supply - (supply-trip)/2
  meas tran tcross when v(xdut.dn)=$&trip fall=1 from=33n
  let const.tint = tcross - tclk
  let const.treg = tset - tstart

  * preamp gain at the trip point
  meas tran tgain when v(gainn)=$&trip fall=1 from=33n
  meas tran vgainp find v(gainp) at=tgain
  meas tran vgainn find v(gainn) at=tgain
  let const.gain = (vgainp-vgainn)/1m

  * Clear the save list, because .noise writes nothing while one is set.
  delete all

  * find the lift that holds the frozen outputs at mid-integration
  * A lift at the top of the range means the frozen state was never reached, so its
  * density is left unprinted and the post script fails on the missing figure.
  let const.lo = 0
  let const.hi = 3
  let const.step = 0
  while step < 24
    let const.x = (lo+hi)/2
    let const.vl = supply + x
    alter vlift dc = $&vl
    op
    if v(frozenp) > mid
      let const.hi = x
    else
      let const.lo = x
    end
    let const.step = step + 1
  end

  * preamp density, flat part between the flicker corner and the gate-noise rise
  noise v(frozenp,frozenn) vfrozend dec 10 1k 1g
  setplot previous
  let band = (frequency ge 20e6) * (frequency le 200e6)
  let const.density = mean(inoise_spectrum^2*band)/mean(band)

  * Refer the latch density through its own regeneration time and the preamp gain.
  alter vlatchcm dc = $&trip
  noise v(xlatch.set,xlatch.rst) vlatchd dec 10 1k 1g
  setplot previous
  let band = (frequency ge 20e6) * (frequency le 200e6)
  let const.latchdensity = mean(inoise_spectrum^2*band)/mean(band)
  let const.latchrms = sqrt(latchdensity/(2*treg))/gain
  setplot const

  echo trip_cm$tag = $&trip
  echo gain_cm$tag = $&gain
  echo lift_cm$tag = $&x
  if x < 2.99
    echo density_cm$tag = $&density
  end
  echo tint_cm$tag = $&tint
  echo latch_cm$tag = $&latchrms
end
rusage time
quit
.endc

.end
