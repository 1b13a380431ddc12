# Real-number model and its parameters

`model/sar_core_model.sv` stands in for the analog core (both switches, both arrays, the comparator) with the
ports of sar_adc, plus the slope of each input, so the RTL controller runs around it unchanged. Each side holds its
input plus the switch's sampled error and a kT/C draw at the falling edge of smp. The sampled error is a function of
the input v and its slope s at that edge,

    e = c0 + c1 v + c2 v^2 + c3 v^3 + s (k0 + k1 v + k2 v^2)

where the slope term carries the tracking lag and the switch's turn-off delay, each changing with the input. Its top plate then moves by vref times the step gain of every part
that has left its sampling state, where the step gain of part i is a w_i / 512, with w_i the part's weight in units
and a = Ctot/(Ctot + Cp) the top-node attenuation of that side. At the rising edge of cmp_clk the comparator decides
on the difference of the top plates, less its offset interpolated over their common mode, plus a draw of its
input-referred noise. Every value comes from the parameter file that the bench writes; the model holds no constant of
the circuit.

## Parameters

Every parameter is measured at the run's corner and seed by a deck that the bench assembles from signoff's header and
netlist (`python/sar_analysis/model_params.py`). The parameter file of a run, `model_params.txt` in its folder, lists
the deck behind each line.

| parameter | deck | how |
|---|---|---|
| part weights w_i | `benches/cdac.sp` | the 43 parts of the extracted array stepped one at a time, coupling included, with the capacitor section's mismatch left out |
| this seed's unit draws | `benches/core_params.sp` | the capacitance of every unit of both arrays, printed by name; each part's weight scales by the mean draw of its units |
| unit sigma | `benches/unit_draws.sp` | the 512 units of the extracted array with the mismatch section on, sigma over mean |
| attenuation a | `benches/core_params.sp` | the C256 halves switched on a held top plate, from vcm - 0.25 V to vcm + 0.25 V, against their weights |
| switch error | `benches/core_params.sp` | a 1.0 V peak differential sine at 1.0 MHz through 200 ohm, tracked by the core with its array and comparator in frames of a hold cycle and 156 ns of tracking, sampled at 16 evenly spaced phases; the error of each held plate against the source at the sampling instant (smp at half the supply) is fitted to e(v, s) by least squares, and its rms residual is written in the parameter file |
| comparator offset | `benches/core_params.sp` | a six-step bisection of the held top-plate difference over +-12 mV (3.5 sigma of its mismatch) to 0.375 mV, at common modes 0.5, 0.55 and 0.6 V; an offset beyond the range fails the bench |
| comparator noise | `benches/comparator_noise.sp` | the frozen-evaluation .noise estimate with nominal devices, the worst of the three common modes |
| kT/C | computed | kT over the top node's capacitance (the array's draws over a) |

The core deck instantiates the whole core first, as the full transients do. The kit draws each instance's mismatch in
the order in which the instances are expanded, so at a mismatch seed the core deck's switches, arrays and comparator
take the same draws as the conversions. The core deck runs as four parts side by side (the tracked sine and the
attenuation, and the offset search at each common mode), each with the core as its first instance, and the bench
fails unless every part and the full transient print the same unit draws for both arrays.

## Benches

The model bench (`python3 -m sar_analysis.model_bench`) measures the parameters, then finds the 1023 transition
levels of 200 mismatch draws with noise off. Each draw adds unit mismatch of the measured sigma to the nominal weights
of the drawn array and is taken once with CRS and once with plain switching. A noise-free ramp of 2048 points from
-1.03 to +1.03 V differential (about two a code) brackets every transition between the first input that reaches its
code and the input before. Five bisection rounds then halve all 1023 brackets at once, each round one run of the
model, so every transition lies in a bracket of about 1/60 LSB. The bench prints the widest bracket in the draw's
own LSB as `transition_resolution_lsb`.

DNL and INL follow from the transitions (`transition_linearity` in `python/sar_analysis/density.py`). The LSB is the
average width of codes 1 to 1022, DNL[k] is the width of code k less one LSB, and INL[k] is the error of the transition
into code k after the least-squares line (gain and offset) is removed, positive when the transition comes late. Codes
0 and 1023 are open at one end and carry no DNL, and code 0 has no INL. A code whose upper transition lies at or below its lower one is
missing, with a DNL of -1 or less, and `missing_code_draws_crs` and `missing_code_draws_plain` count the draws that
have one. `yield_count` counts the CRS draws with |DNL| at most 0.6 LSB and |INL| at most 0.8 LSB, and
`inl_sigma_ratio` is the rms INL with CRS over that with plain switching. `sndr_db` is the worst of a 4096-point
coherent sine of 0.96 V peak at 995.6 kHz, taken at three start phases on this seed's own weights, with noise on.

At tt, `signoff sim signoff/sar_adc.toml model --corner tt --samples 0 -j 1`, on the commit that brought the
method (1.6 um units, schematic comparator), gave a yield of 200, a worst DNL of
0.43 LSB, a worst INL of 0.31 LSB, an rms INL of 0.078 LSB with CRS and 0.122 LSB with plain switching (a ratio of
0.64), no missing code and transitions to 0.016 LSB, in 225 CPU seconds. On the same draws of that run's parameter
file, the code density of a 12,288-point ramp with noise on gave a ratio of 0.76 and a worst INL of 0.53 LSB, as CI
did before. The noise in the histogram added about 0.07 LSB rms of INL to both modes. The same ramp with noise off gave
a ratio of 0.66, and a noise-free ramp of 64 points a code agreed with the bisection within 0.017 LSB in DNL and INL
on five draws in both modes.

Plain switching is the controller's own mode with `crs_en` low, which the model bench selects with `+crs=0`: for
every step the higher side lowers the whole a-half and the lower side raises the whole b-half, and no part is
reversed.

The sine on the model carries each side's slope, so a sample near the zero crossing, where the slope is largest,
takes the lag and its change with the input. The DC inputs of the transition search and of the dc bench have no
slope.

The sine bench (`python3 -m sar_analysis.sine_bench`) runs the full transient of eight samples beside the same
parameter decks as the dc bench, then converts the same eight samples on the model, each with its input and slope at
the transistors' sampling instant, with noise off. It prints the transistors' `error_lsb`, the model's
`model_error_lsb` from the same sine fit, and `model_rms_lsb`, the rms code difference.

The dc bench (`python3 -m sar_analysis.dc_bench`) runs the full transient and, beside it, the same parameter decks
apart from the noise and the unit sigma, with the offset searched at 0.55 V alone, where its comparator stays within
2.5 mV in every decision. It then converts the eight inputs on the model with noise off, because ngspice's devices
are silent in a transient. `model_rms_lsb` is the rms code difference.

## Failures met on the way

- The first core deck took 6 minutes at tt. Each transient had a 20 ps print step, which ngspice also takes as the
  largest time step. With 0.5 ns (0.2 ns for the comparator trials) it takes 2 minutes and gives the same sampled
  errors within 0.5 uV.
- The first dc command run finished in 100 seconds with no conversion. The assembler filled in `$ROOT` in the deck
  but not in `converter.inc`, so d_cosim failed to load the controller, and ngspice reported it without a line that
  the error check knew. The assembler now writes every project include in place, and a library that cannot be opened
  or loaded fails the run.
- At ff_hot the core deck stopped with too small a time step in the bootstrap's isolation well, first 6 ns after
  tracking began and, once a hold cycle came first, on two mismatch seeds at ff_hot and ss_cold. With the boot
  capacitors discharged at the start it still stopped at ss_cold in CI, 19 ns into the second level's tracking, each
  level having started from an operating point with its top plates set by .ic. The sampled levels now run as five
  frames of one transient, each a hold cycle and 156 ns of tracking, as in the full transients, which never stopped
  there.
- The second whole CI run stopped in the array-weight fault: on its patched array at ss_cold, mismatch seed 2, the
  framed levels' transient lost its time step in the same isolation-well diode, 13 ns into the second level's
  tracking. The same deck ran through at print steps of 0.2 ns and 1 ns. Each analysis of the core deck now checks
  that it reached its end and otherwise runs once more at a finer print step, printing retry_after_timestep, and the
  bench accepts a collapsed time step only where the deck answered it with such a rerun.
- The first whole CI run took 37 minutes, over its 30. The core deck (153 s at tt alone, 108 s of it the offset
  trials, each with its own reset) ran in every dc and model run, and the fault reran the model bench at six
  corners and seeds. The core deck now runs as four parts side by side, the search takes seven steps, the dc bench
  searches at 0.55 V alone and runs its parameter decks beside the full transient, and the model bench converts
  its two switching modes side by side. The second run took 29.5 minutes, with the drawn array's sign-off still to
  come after it, so `make test` now builds with four jobs and runs the array's sign-off, the array and sequence
  checks and the Python tests beside the converter's sign-off. The third run passed in 32.5 minutes while two
  other jobs shared the 8 cores. The model bench's ramp went from 17,000 to 12,288 points (on the ff_hot draws of
  seed 2 the yield stayed 200 and the largest DNL rose from 0.50 to 0.57 LSB), and the offset search to six
  steps over +-12 mV. The fourth run, with no other job on the machine, passed in 24 minutes.
- `show c` cuts instance names to about 20 characters, so the unit draws could not be matched to their parts. Each
  unit is printed by name with `print @c.<path>.c1[capacitance]`.
- The kit draws mismatch in instance order: in a test deck at seed 4, two units swapped their values when their
  instance lines were swapped, and a resistor or source between them changed nothing. This is why the core deck
  keeps the core as its first instance.
- At ss_cold on mismatch seed 2 the noise deck printed a negative latch noise and the bench stopped. The deck
  measures the preamp's gain with 1 mV at its input, and that draw's offset of several mV reversed the sign. The
  noise is an estimate for the corner, so the noise deck now runs with every mismatch section switched to its
  nominal form.
- The model first read the offset of the ideal-core test at its input, so the gain scaled it. The ideal core's
  offset is now given in codes, as the best-fit line reports it.
- Verilator and Icarus count a failed trailing `%s` of `$sscanf` differently, and Icarus has no associative arrays.
  The parameter reader scans each line twice and keeps its names in queues, so both simulators give the same codes.
- The first tracked-sine deck stopped while reading its netlist: `pi` is not defined in ngspice's `.param`
  expressions, so the sine's phase was undefined. The deck now writes out the constant. Its control section takes
  the frame count and times from `.csparam` vectors, because braces are not expanded there.
- With a fourth column for the slopes, Verilator's `$sscanf` returned -1, not 2, on a line of two values, because
  the line ends before the format does, and Icarus returned 2. The input reader now tries four values and then two,
  and checks for a surplus value separately. A comment in the testbench that began with the simulator's name was
  read as one of its pragmas and stopped the build, so it was reworded.
- The first sine bench at ss_cold stopped in the core deck: the tracked sine's transient lost its time step in the
  bootstrap's isolation-well diode 13 ns into the 15th frame's tracking, and its one rerun at 0.2 ns stopped 13 ns
  into the 14th. The deck now reruns at 0.2 ns, then 1 ns, then 0.1 ns until one reaches the end, and that run
  ended at 1 ns. At tt the 1 ns print step gave a static error within 10 uV of the 0.5 ns one over the input range
  and the same lag within 0.02 ns, in a scratch run of the tracking part alone.
