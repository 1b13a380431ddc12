core parameters of the real-number model

* The core is instantiated first, as in the full transients, so that at a mismatch seed its devices take the same
* draws as in the conversions. Other instances with mismatch must stay below the core and its loads.
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* frames, inputs and comparator clock
* The tracking part runs frames of the full transients: a hold cycle, then 156 ns of tracking. A full-scale sine at
* 3/16 of the frame rate (1.0 MHz, next to the converter's Nyquist) is sampled at the end of 17 frames, so the
* last 16 samples fall on 16 evenly spaced phases and the last one near the common mode, where the C256 step then
* measures the attenuation. The offset trials push the frames past their end and start each evaluation from an
* operating point with the top plates set by .ic.
.param vcm=0.55 peak=1.0 rsource=200 tedge=100p teval=1
.param tstart=20n tframe=187.5n tcycle=31.25n frames=17
.param track_hz={3/(16*tframe)}
.param track_phase={-2*3.14159265358979*track_hz*frames*tframe}
.param vtop_p={vcm} vtop_n={vcm}
.func frame(k) {tstart + k*tframe}
.param tdown={frame(frames) + 12.5n} tup={frame(frames) + 37.5n} tend={frame(frames) + 70n}
.csparam track_vcm={vcm}
.csparam track_peak={peak}
.csparam track_hz={track_hz}
.csparam track_phase={track_phase}
.csparam track_start={tstart}
.csparam track_frames={frames}
.csparam track_down={tdown}
.csparam track_up={tup}
.csparam track_end={tend}

* supplies and core, as in the full transients
vdd_core vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vref_src vref_source 0 {vref}
rref vref_source vref 5
xadc vdd 0 vref vinp vinn smp cmp_clk
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ hi hi hi hi hi hi hi 0 0 0 0 0 0 0
+ a256 a256 a256 a256 a256 a256 a256 a256 b256 b256 b256 b256 b256 b256 b256 b256
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0
+ hi hi hi hi hi hi hi 0 0 0 0 0 0 0
+ a256 a256 a256 a256 a256 a256 a256 a256 b256 b256 b256 b256 b256 b256 b256 b256
+ cmp_p cmp_n
+ sar_adc
xload_p cmp_p_b cmp_p vdd_logic 0 sg13g2_inv_1
xload_n cmp_n_b cmp_n vdd_logic 0 sg13g2_inv_1

* drivers: every part in its sampling state until the C256 steps
* C256a falls at tdown, then C256a and C256b rise together at tup, so the top plates move from vcm - 0.25 V to
* vcm + 0.25 V, across the range that the decisions use.
vhi hi 0 {vdd}
va256 a256 0 pwl(0 {vdd} {tdown} {vdd} {tdown+tedge} 0 {tup} 0 {tup+tedge} {vdd})
vb256 b256 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd})

* inputs through the source resistance
vinp_src vinp_source 0 sin({vcm} {peak/2} {track_hz} {tstart} 0 {track_phase*180/3.14159265358979})
vinn_src vinn_source 0 sin({vcm} {-peak/2} {track_hz} {tstart} 0 {track_phase*180/3.14159265358979})
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

* controller outputs through the logic cell output resistance
* The pulses stop after the last frame, while smp is low, so that the plates stay held for the C256 step.
vsmp smp_pulse 0 pulse(0 {vdd} {frame(0)+tcycle} {tedge} {tedge} {tframe-tcycle-tedge} {tframe})
bsmp smp_logic 0 v = v(smp_pulse) * (time < {frame(frames)+tcycle/2} ? 1 : 0)
rsmp smp_logic smp 1k
vcmp_clk cmp_clk_logic 0 pwl(0 0 {teval} 0 {teval+tedge} {vdd})
rcmp_clk cmp_clk_logic cmp_clk 1k

* top plates at the trial voltages, boot capacitors discharged as in the full transients
.ic v(xadc.top_p)={vtop_p} v(xadc.top_n)={vtop_n}
.ic v(xadc.xboot_p.boot_top)=0 v(xadc.xboot_p.boot_bottom)=0
.ic v(xadc.xboot_n.boot_top)=0 v(xadc.xboot_n.boot_bottom)=0

.control
* parts of the run; the bench script may narrow them and run the parts side by side
set tracking = 1
set offsets = 1
set cmtags = ( 500 550 600 )

let cm = 0
let vp = 0
let vn = 0
let lo = 0
let hi = 0
let mid = 0
let trial = 0
let half = 0

* sampled plates of the tracked sine, 3 ns after each sampling edge
* The post script takes each edge's time, where smp crosses half the supply, as the sampling instant, and reads
* the input and its slope there from the sine printed below.
if $tracking = 1
save xadc.top_p xadc.top_n smp vref_source vdd
tran 0.5n $&track_end

* Retry at other print steps while the time step collapsed. The bootstrap's isolation-well diode stopped some
* runs about 13 ns into a tracking phase, and the same circuit ran through at another print step. The run then
* says so.
let reached = time[length(time) - 1]
foreach step 0.2n 1n 0.1n
  if reached < track_end - 1n
    destroy all
    echo "retry_after_timestep = 1"
    tran $step $&track_end
    let reached = time[length(time) - 1]
  end
end
echo "track_vcm = $&track_vcm"
echo "track_peak = $&track_peak"
echo "track_hz = $&track_hz"
echo "track_phase = $&track_phase"
echo "track_start = $&track_start"
let const.half = v(vdd)[0]/2
let edge_number = 2
while edge_number <= track_frames
  let edge = -1
  let held_p = 10
  let held_n = 10
  meas tran edge when v(smp)=$&half fall=$&edge_number
  let held_at = edge + 3n
  meas tran held_p find v(xadc.top_p) at=$&held_at
  meas tran held_n find v(xadc.top_n) at=$&held_at
  echo "track_edge = $&edge"
  echo "track_held_p = $&held_p"
  echo "track_held_n = $&held_n"
  let edge_number = edge_number + 1
end

* top-node attenuation: the C256 swing on the last held plates, 20 ns and 25 ns after each edge
let at_low = track_down + 20n
let at_high = track_up + 25n
let at_vref = track_down - 10n
meas tran low_p find v(xadc.top_p) at=$&at_low
meas tran low_n find v(xadc.top_n) at=$&at_low
meas tran high_p find v(xadc.top_p) at=$&at_high
meas tran high_n find v(xadc.top_n) at=$&at_high
meas tran vref_volts find v(vref_source) at=$&at_vref
let swing_p = high_p - low_p
let swing_n = high_n - low_n
echo "c256_swing_p = $&swing_p"
echo "c256_swing_n = $&swing_n"
echo "c256_vref = $&vref_volts"
destroy all
end

* comparator offset at each common mode (in mV), bisecting the held top-plate difference over +-12 mV (3.5 sigma of
* its mismatch) to 0.375 mV
* Each trial is one evaluation from the reset state, read just before the comparator resets. An offset beyond the
* range is printed as railed, so that the bench script refuses it.
if $offsets = 1
alterparam tstart=1
alterparam peak=0
alterparam teval=2n
foreach cmtag $cmtags
  let const.cm = $cmtag/1000
  let const.lo = -12m
  let const.hi = 12m
  let const.trial = 0
  while trial < 6
    let const.mid = (lo + hi)/2
    let const.vp = cm + mid/2
    let const.vn = cm - mid/2
    alterparam vcm=$&cm
    alterparam vtop_p=$&vp
    alterparam vtop_n=$&vn
    reset
    save cmp_p vdd
    tran 0.2n 17n
    let reached = time[length(time) - 1]
    if reached < 16.9n
      destroy all
      echo "retry_after_timestep = 1"
      tran 0.1n 17n
    end
    let const.half = v(vdd)[0]/2
    let last = length(v(cmp_p)) - 1
    if v(cmp_p)[last] > half
      let const.hi = mid
    else
      let const.lo = mid
    end
    destroy all
    let const.trial = trial + 1
  end
  let offset = (lo + hi)/2
  echo "offset_cm$cmtag = $&offset"
  if hi = 12m
    echo "offset_railed_cm$cmtag = 1"
  end
  if lo = -12m
    echo "offset_railed_cm$cmtag = 1"
  end
end
end

rusage time
quit
.endc

.end
