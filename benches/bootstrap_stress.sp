bootstrap_stress: device voltages, tracking and power of sar_bootstrap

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

* load each top plate with its 2.1 pF array and parasitics
xarray_p outp vss cap_cmim w=36.2u l=36.2u
xarray_n outn vss cap_cmim w=36.2u l=36.2u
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
define larger(a, b) (a + b + abs(a - b))/2

* keep every node, because the post script checks every device of both cells
save all

* run two frames of the sine from 200 ohm, then from 0 ohm
foreach rs 200 1m
  alterparam rsource=$rs
  reset
  tran 0.1n 1.04u
  write stress_$rs
  echo "run from rsource $rs done"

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

  * average the supply power of both switches over the second frame
  meas tran charge integ vvdd#branch from=531.25n to=1031.25n
  let power = -supply*charge/500n
end

* track the input extremes, 0.05 V and 1.05 V, from the far rails
* The tail of the settling, from 4 mV to 4 mV/e^2 of the source voltage, gives
* the time constant (200 ohm + Ron)(Ctot + Cp).
alterparam rsource=200
alterparam amplitude=0.5
alterparam fin=1
reset
tran 0.1n 190n
let settle_p = abs(v(outp) - v(vinp_source))
let settle_n = abs(v(outn) - v(vinn_source))
let start_p = 0
let stop_p = 0
let start_n = 0
let stop_n = 0
meas tran start_p when settle_p=4m fall=last
meas tran stop_p when settle_p=0.541m fall=last
meas tran start_n when settle_n=4m fall=last
meas tran stop_n when settle_n=0.541m fall=last
let tau_p = (stop_p - start_p)/2
let tau_n = (stop_n - start_n)/2
if (start_p < 31n) | (stop_n < 31n) | (start_n < 31n) | (stop_p < 31n)
  echo "error: the settling tail was not found"
end
meas tran end_p find settle_p at=187n
meas tran end_n find settle_n at=187n

* report the tracking figures of both runs
let track_error_mv = 1e3*larger(tran1.track, tran2.track)
let power_uw = 1e6*tran1.power
let tau_ns = 1e9*larger(tau_p, tau_n)
let settled_error_mv = 1e3*larger(end_p, end_n)
echo "track_error_mv = $&track_error_mv"
echo "power_uw = $&power_uw"
echo "tau_ns = $&tau_ns"
echo "settled_error_mv = $&settled_error_mv"
rusage time
quit
.endc

.end
