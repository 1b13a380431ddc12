bootstrap_stress: device voltages, tracking and power of sar_bootstrap in the converter

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* states, in one run
* ngspice keeps the controller's state across a reset of the circuit, and d_cosim then never drives the outputs
* that it does not change, so a second run starts with the a-halves at vss. Every state therefore follows the last
* in one transient. Each input change falls 250 ns before the frame that it starts tracks.
*   frame 0     power-up, input at the full-scale extremes (1.05 V and 0.05 V) from 200 ohm
*   frames 1-2  full-scale sine, 0.96 V peak differential, from 200 ohm
*   frames 3-4  the same sine from 0 ohm
*   frames 5-7  vinp at vdd and vinn at 0 V, swapped in frame 6 and back in frame 7, from 200 ohm
*   frame 8     the sine from 200 ohm again
*   frame 9     the same sine, reset in the fifth decision for 400 ns, then one frame
.param tmove=250n
.func frame(k) {frame_start + k*frame_period - tmove}
.param rst_again={frame_start + 9*frame_period + 9*tclk + 3n} rst_release={rst_again + 400n}
.param run_end={rst_release + frame_period + 15n}

* inputs
* vinp peaks at the first rising edge of smp in frame 1, and is near its trough one frame later.
.param vcm=0.55 amplitude=0.48 fin=0.95Meg extreme=0.5
.param phase={90 - 360*fin*(frame_start + frame_period)}
.func ramp(t, at) {min(1, max(0, (t - at)/1n))}
.func weight_held(t) {1 - ramp(t, frame(1))}
.func weight_sine(t) {ramp(t, frame(1)) - ramp(t, frame(5)) + ramp(t, frame(8))}
.func weight_rails(t) {ramp(t, frame(5)) - ramp(t, frame(8))}
.func wave(t) {amplitude*sin(2*pi*fin*t + phase*pi/180)}
.func high_p(t) {1 - ramp(t, frame(6)) + ramp(t, frame(7))}
Binp_source vinp_source 0 V = weight_held(time)*(vcm + extreme) + weight_sine(time)*(vcm + wave(time)) + weight_rails(time)*vdd*high_p(time)
Binn_source vinn_source 0 V = weight_held(time)*(vcm - extreme) + weight_sine(time)*(vcm - wave(time)) + weight_rails(time)*vdd*(1 - high_p(time))

* source impedance, 200 ohm, or 1 milliohm in frames 3 and 4
.func source_ohm(t) {200 - (200 - 1m)*(ramp(t, frame(3)) - ramp(t, frame(5)))}
Binp vinp_source vinp I = (v(vinp_source) - v(vinp))/source_ohm(time)
Binn vinn_source vinn I = (v(vinn_source) - v(vinn))/source_ohm(time)

* analysis
.tran 0.5n {run_end}

* figures the post script reads
.meas tran frame_start param='frame_start'
.meas tran frame_period param='frame_period'
.meas tran input_move param='tmove'

.control
define larger(a, b) (a + b + abs(a - b))/2

* record every net of both switches for the post script, and the current of R1, the cell's only path from vdd
* The post script fails on a net that is missing here. nr1 is the r3_cmc device inside the kit's rhigh, read through
* its ibody output.
save v(vdd) v(smp) v(vinp) v(vinn) v(vinp_source) v(vinn_source) v(xadc.top_p) v(xadc.top_n)
save v(xadc.xboot_p.vdd_int) v(xadc.xboot_p.vlow) v(xadc.xboot_p.x) v(xadc.xboot_p.a) v(xadc.xboot_p.b) v(xadc.xboot_p.clamp)
save v(xadc.xboot_p.clamp_tail) v(xadc.xboot_p.gate) v(xadc.xboot_p.boot_top) v(xadc.xboot_p.boot_bottom) v(xadc.xboot_p.link) v(xadc.xboot_p.stack)
save v(xadc.xboot_n.vdd_int) v(xadc.xboot_n.vlow) v(xadc.xboot_n.x) v(xadc.xboot_n.a) v(xadc.xboot_n.b) v(xadc.xboot_n.clamp)
save v(xadc.xboot_n.clamp_tail) v(xadc.xboot_n.gate) v(xadc.xboot_n.boot_top) v(xadc.xboot_n.boot_bottom) v(xadc.xboot_n.link) v(xadc.xboot_n.stack)
save @n.xadc.xboot_p.xr1.nr1[ibody] @n.xadc.xboot_n.xr1.nr1[ibody]

* run every state
run
write stress
echo "run done"
meas tran supply find v(vdd) at=1n
let period = 500n

* time constant of frame 0
* The tail of the settling, from 4 mV to 4 mV/e^2 of the source voltage, gives (200 ohm + Ron)(Ctot + Cp).
let settle_p = abs(v(xadc.top_p) - v(vinp_source))
let settle_n = abs(v(xadc.top_n) - v(vinn_source))
let start_p = 0
let stop_p = 0
let start_n = 0
let stop_n = 0
meas tran start_p when settle_p=4m fall=last to=187n
meas tran stop_p when settle_p=0.541m fall=last to=187n
meas tran start_n when settle_n=4m fall=last to=187n
meas tran stop_n when settle_n=0.541m fall=last to=187n
let tau_p = (stop_p - start_p)/2
let tau_n = (stop_n - start_n)/2
if (start_p < 31n) | (stop_n < 31n) | (start_n < 31n) | (stop_p < 31n)
  echo "error: the settling tail was not found"
end
meas tran end_p find settle_p at=187n
meas tran end_n find settle_n at=187n

* tracking error at the falling edges of smp in frames 1 to 4, the sine from 200 ohm and from 0 ohm
let half = supply/2
let errp = abs(v(xadc.top_p) - v(vinp))
let errn = abs(v(xadc.top_n) - v(vinn))
let track = 0
foreach edge 2 3 4 5
  let edge_time = 0
  meas tran edge_time when v(smp)=$&half fall=$edge
  if (edge_time < ($edge - 1)*period + 150n) | (edge_time > ($edge - 1)*period + 200n)
    echo "error: falling edge $edge of smp not found"
  end
  meas tran at_p find errp at=$&edge_time
  meas tran at_n find errn at=$&edge_time
  let track = larger(track, larger(at_p, at_n))
end

* supply power of both switches over frame 2
meas tran current_p avg @n.xadc.xboot_p.xr1.nr1[ibody] from=1031.25n to=1531.25n
meas tran current_n avg @n.xadc.xboot_n.xr1.nr1[ibody] from=1031.25n to=1531.25n
let power = abs(supply*(current_p + current_n))

* report the tracking figures
let track_error_mv = 1e3*track
let power_uw = 1e6*power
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
