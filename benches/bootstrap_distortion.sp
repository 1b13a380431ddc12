bootstrap_distortion: sampled sine of sar_bootstrap

* set frame timing and input
.param tclk=31.25n tstart=31.25n frame=500n
.param vcm=0.55 amplitude=0.48 fin=0.95Meg rsource=200
* 19 periods in 40 frames, so the samples are coherent and each phase is sampled once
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

* load each top plate with its 2.3 pF array (512 units of 1.7 um in one capacitor) and parasitics
xarray_p outp vss cap_cmim w=38.5u l=38.5u
xarray_n outn vss cap_cmim w=38.5u l=38.5u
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
save vdd smp outp outn

* run 40 frames from 200 ohm
tran 0.1n 20.05u
echo "run of 40 frames done"

* sample the held difference 2 ns after each falling edge of smp
meas tran supply find v(vdd) at=1n
let half = supply/2
let held = v(outp) - v(outn)
let frame = 0
while frame < 40
  let edge = frame + 1
  let edge_time = 0
  meas tran edge_time when v(smp)=$&half fall=$&edge
  if edge_time < 150n
    echo "error: falling edge $&edge of smp not found"
  end
  let sample_time = edge_time + 2n
  * a failed measure would keep the last sample, so start from an impossible one
  let value = 10
  meas tran value find held at=$&sample_time
  echo "sample_$&frame = $&value"
  let frame = frame + 1
end
echo "fin_hz = 0.95e6"
echo "frame_s = 500e-9"
rusage time
quit
.endc

.end
