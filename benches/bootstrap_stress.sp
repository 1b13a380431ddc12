bootstrap_stress: device voltages and tracking of sar_bootstrap

* set frame timing and input
.param tclk=31.25n tstart=31.25n frame=500n
.param vcm=0.55 amplitude=0.48 fin=0.95Meg rsource=200
* vinp peaks at the first rising edge of smp and is near its trough at the second
.param phase={90 - 360*fin*tstart}
.param pull_open={5*tclk + 4n} pull_close={frame - 2n}

* add supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vlogic vdd_logic 0 {vdd}

* drive smp from a kit inverter pair through 1 kOhm and 10 fF, as in the converter
Vsmp smp_source 0 PULSE(0 {vdd} {tstart} 100p 100p {5*tclk - 100p} {16*tclk})
xinv_a smp_bar smp_source vdd_logic vss sg13g2_inv_1
xinv_b smp_logic smp_bar vdd_logic vss sg13g2_inv_1
Rsmp smp_logic smp 1k
Csmp smp vss 10f

* apply a full-scale sine, 0.96 V peak differential
Vinp_source vinp_source 0 SIN({vcm} {amplitude} {fin} 0 0 {phase})
Vinn_source vinn_source 0 SIN({vcm} {amplitude} {fin} 0 0 {phase + 180})
Rinp vinp_source vinp {rsource}
Rinn vinn_source vinn {rsource}

* place the switches under test
xdut_p vdd vss smp vinp outp sar_bootstrap
xdut_n vdd vss smp vinn outn sar_bootstrap

* load each top plate with its array and parasitics
xarray_p outp vss cap_cmim w=31.6u l=31.6u
xarray_n outn vss cap_cmim w=31.6u l=31.6u
Cpar_p outp vss 13f
Cpar_n outn vss 13f

* pull each top plate to the rail far from its next input while holding
* The pull starts 4 ns after smp falls and stops 2 ns before it rises, so every
* sample is taken undisturbed and every tracking phase starts from a rail.
* The window is built from time alone, because a PULSE window stopped a 32 us run
* with a too small time step at one of its edges.
Bframe frame_start 0 V = {tstart} + {frame}*floor((time - {tstart})/{frame})
Bwindow window 0 V = min(1, max(0, (time - v(frame_start) - {pull_open})/1n))
+ * min(1, max(0, ({pull_close} - time + v(frame_start))/1n))
Bnext_p target_p 0 V = {vcm} + {amplitude}*sin(2*pi*{fin}*(v(frame_start) + {frame}) + {phase}*pi/180) > {vcm} ? 0 : {vdd}
Bnext_n target_n 0 V = {vcm} - {amplitude}*sin(2*pi*{fin}*(v(frame_start) + {frame}) + {phase}*pi/180) > {vcm} ? 0 : {vdd}
Bpull_p outp vss I = v(window)*(v(outp) - v(target_p))/1k
Bpull_n outn vss I = v(window)*(v(outn) - v(target_n))/1k

.control
define span(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b))/2

* list the terminals of every device of xdut_p
set devices = ( minv_n minv_p mclamp_p mclamp_n mclamp_delay mswitch mbottom_in mbottom_clamp mcharge mlink mlink_off mlink_hold mlink_on mstack_top mstack_bottom mstack_hold )
set drains = ( xdut_p.smp_b xdut_p.smp_b xdut_p.clamp xdut_p.clamp xdut_p.clamp_tail outp vinp xdut_p.boot_bottom vdd xdut_p.gate xdut_p.link xdut_p.link xdut_p.link xdut_p.gate xdut_p.stack xdut_p.stack )
set gates = ( smp smp smp smp vdd xdut_p.gate xdut_p.gate xdut_p.clamp xdut_p.gate xdut_p.link xdut_p.stack xdut_p.gate smp vdd xdut_p.smp_b xdut_p.smp_b )
set sources = ( vss vdd vdd xdut_p.clamp_tail vss vinp xdut_p.boot_bottom vss xdut_p.boot_top xdut_p.boot_top vdd xdut_p.boot_bottom xdut_p.boot_bottom xdut_p.stack vss vdd )

save vdd vss smp vinp vinn outp outn vvdd#branch xdut_p.smp_b xdut_p.clamp xdut_p.clamp_tail xdut_p.gate
+ xdut_p.boot_top xdut_p.boot_bottom xdut_p.link xdut_p.stack

* run from 200 ohm, then from 0 ohm
foreach rs 200 1m
  alterparam rsource=$rs
  reset
  tran 0.1n 1.04u
  echo "run from rsource $rs done"

  * find the worst pair voltages of each device
  let vgs = vector(16)
  let vgd = vector(16)
  let vds = vector(16)
  let i = 0
  foreach name $devices
    let k = i + 1
    set d = $drains[$&k]
    set g = $gates[$&k]
    set s = $sources[$&k]
    let vgs[i] = span(v($g), v($s))
    let vgd[i] = span(v($g), v($d))
    let vds[i] = span(v($d), v($s))
    let i = i + 1
  end

  * measure the tracking error at both falling edges of smp
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let errp = abs(v(outp) - v(vinp))
  let errn = abs(v(outn) - v(vinn))
  let track = 0
  foreach edge 1 2
    let edge_time = 0
    meas tran edge_time when v(smp)=$&half fall=$edge
    if edge_time < 150n
      echo "error: falling edge $edge of smp not found"
    end
    meas tran at_p find errp at=$&edge_time
    meas tran at_n find errn at=$&edge_time
    let track = larger(track, larger(at_p, at_n))
  end

  * average the supply power per side over the second frame
  meas tran charge integ vvdd#branch from=531.25n to=1031.25n
  let power = -supply*charge/500n/2
end

* report the worst of both runs
let wgs = larger(tran1.vgs, tran2.vgs)
let wgd = larger(tran1.vgd, tran2.vgd)
let wds = larger(tran1.vds, tran2.vds)
set gs = _vgs_v
set gd = _vgd_v
set ds = _vds_v
let i = 0
foreach name $devices
  let x = wgs[i]
  if x > 1.2
    echo "$name$gs = $&x"
  end
  let x = wgd[i]
  if x > 1.2
    echo "$name$gd = $&x"
  end
  let x = wds[i]
  if x > 1.2
    echo "$name$ds = $&x"
  end
  let i = i + 1
end
let worst_vgs_v = vecmax(wgs)
let worst_vgd_v = vecmax(wgd)
let worst_vds_v = vecmax(wds)
let worst = larger(worst_vgs_v, larger(worst_vgd_v, worst_vds_v))
let over_vdd_mv = 1e3*(worst - tran2.supply)
let track_error_mv = 1e3*larger(tran1.track, tran2.track)
let power_uw = 1e6*tran1.power
echo "worst_vgs_v = $&worst_vgs_v"
echo "worst_vgd_v = $&worst_vgd_v"
echo "worst_vds_v = $&worst_vds_v"
echo "over_vdd_mv = $&over_vdd_mv"
echo "track_error_mv = $&track_error_mv"
echo "power_uw = $&power_uw"
rusage time
quit
.endc

.end
