# Comparator notes

Every figure in these notes comes from the schematic, in the comparator_offset and comparator_noise benches at tt,
from before the comparator was drawn. The drawn comparator and its figures are in `doc/notes/comparator_layout.md`.

## Offset search read no input

The first offset bench measured the input with `meas ... find v(inp_s,inn_s)`. A .control `meas` takes a vector, not
a node pair, so every search failed and printed zero. The bench now forms the difference with `let` before it
measures. The same run also took the latch's power-up state as the first flip, because the NOR latch can start with
q high. The flip is now searched from the second clock edge on. The change over common mode was also wrong on a draw whose
offsets all exceeded 1 mV, because the running minimum started at 1 mV. It now starts far outside any offset.

## Decision time failed on every draw with real offset

The decision time was measured with the input switching between plus and minus 1 mV. On a mismatch draw with 13 mV
of offset the output never flipped, so the measure failed and took the whole run with it. The bench now centres the
1 mV steps on the offset that it has just found at 0.8 V.

## Offset moved with common mode

On three fixed-seed mismatch draws of the first comparator at tt, the offset moved by up to 5.5 mV between common
modes of 0.55 and 1.05 V (13.3, 15.2 and 18.8 mV on the worst draw). The preamp gain at the trip point fell from 7.6
at 0.5 V to 2.9 at 1.1 V, so the latch offset was referred through a smaller gain at high common mode. A first attempt
with larger latch devices (inputs 2 um by 0.5 um) cut the worst draw to 2.3 to 7.8 mV, but left the change at 5.5 mV,
slowed the decision to 10.2 ns and stopped the latch regenerating at 0.5 V. The cause went away with the
split-capacitor switching, which keeps the comparator at the input common mode of 0.5 to 0.6 V. The comparator was
then sized for that range, as the sections below describe.

## Slow at 0.5 V

In a scratch deck the first comparator took 10.8 ns to decide at 0.5 V at tt and 13.3 ns at ss_cold, and drew 19 uW.
Its 0.3 um by 2 um tail starved the input pair at low common mode, and the 59 fF capacitors on the latch nodes, with
the current that M8 pushed through M13 and M14 until they released, took most of the power. The tail is now 0.7 um by
0.5 um, the latch capacitors are gone and M8 is 0.5 um by 0.13 um. The decision takes 3.5 ns at tt and 4.5 ns at
ss_cold, at 1.08 V and at 1.32 V, before the tail capacitor below added about 0.3 ns.

## Input capacitance at the limit

The first new input pair (8 um by 0.5 um, four fingers) put 10.4 fF on each top plate in reset, the whole 0.5 % share
of the top-node budget. Most of it scales with width, so the pair is now 4.8 um by 0.84 um in four fingers, still about
4 um2 for offset, with 8.5 fF in reset.

## Offset search pinned at -32 mV

The rewritten offset bench compared each trial's output against half of `v(vdd)`, which it did not save, so every
trial failed and the bisection ran to its lower end. The bench now saves vdd.

## Frozen state out of reach

On trial sizings with a 7 um tail or a 1 um long precharge device the frozen-state search of the noise bench hit its
1.5 V top, the outputs never reached mid-integration and the estimate jumped to 562 uV. The search now reaches 3 V,
and at the top of its range the bench prints no density, so the post script fails instead of reporting a wrong
figure.

## Decision time included input settling

The old decision-time stimulus changed the input at the clock edge, so the figure carried the input's own settling
through 200 ohm. The input now changes in the middle of the reset half cycle, where the controller moves the array.

## Planted fault no longer caught

With the new preamp the old fault (integration capacitors 2.6 um instead of 6.2 um) gave 341 uV at tt, inside the
450 uV row. A decimal slip of the same capacitors, 0.62 um, which leaves under 1 fF, gave 409 uV at tt, 465 uV at
ff_hot and 499 uV at ss_cold before the tail capacitor below was added, and 346 to 396 uV over the three corners
after it, so CI's fault check found no row that it failed. No slip of the integration node that was tried reached
450 uV, because about 14 fF of parasitic stays on each output without the capacitors and the pair cannot reach
strong inversion at 0.5 to 0.6 V. A decimal slip in the input pair's width, 0.48 um
instead of 4.8 um, gave 488 uV at ff_hot, but the latch never tripped at ss_cold and that run stopped on a failed
measure, which is no catch. A pair 8.4 um long, precharge devices 5 um wide and a tail 7 um wide stayed inside the
row, and swapping the pair's width and length stopped every run on a failed measure. The planted fault is now the tail device left at the minimum length, 0.13 um instead of
0.5 um, which gave 258 uV at tt, 333 uV at ff_hot and 81,693 uV at ss_cold in scratch runs of comparator_noise. The
design was not changed to catch it.

## Input pair above vdd at the end of evaluation

The reset_stress bench (a reset entered in the fifth decision at a -1.0 V input, held for 400 ns and released) found
the input pair's drain-to-source voltage at 1.353 V at ff_hot, against 1.32 V. It happens at the end of every
evaluation, not in the reset: cmp_clk falls in about 100 ps, the tail device's channel charge and overlap take the
tail and the discharged output 50 to 70 mV below vss, and the other output still sits near vdd. The three attempts
below were run with the first sampling switch in the converter.

| attempt | change | input pair drain to source at ff_hot |
|---|---|---|
| 0 | none | 1.353 V |
| 1 | 31 fF cap_cmim (4.5 um square) on the tail | 1.341 V |
| 2 | 100 fF cap_cmim (8 um square) on the tail | 1.338 V |
| 3 | attempt 2 with a half-size dummy device on the tail, driven by a local inverted clock | 1.338 V, gate to drain 1.326 V |

Attempt 3 made the gate-to-drain pair worse and was not kept. The tail capacitor of attempt 2 is kept, because it
costs 0.3 ns of decision time (4.79 ns at ss_cold) and 0.5 fF of input capacitance and lowers the noise estimate at
ff_hot from 295 to 280 uV. The rest of the excursion comes from the discharged output, which the tail capacitor does
not reach, so the item stays open with its best figure.

With the present sampling switch the same bench gives 1.338 V from drain to source and 1.326 V from gate to drain at
ff_hot, and 1.345 V and 1.431 V at ss, -20 C, 1.32 V. The larger gate-to-drain figure comes from the tracking edge after
the conversion that follows the reset, not from the reset itself. The drivers return to the sampling state on that
edge while the switch is still off, and the top plate at 0.05 V dips to -0.12 V for about a nanosecond, because the
plates of the parts that hold lag the fast return of the moving parts. With the first switch, which turned on within
a nanosecond, the plate stayed above vss. This is not fixed yet and is listed in `signoff/pending`.

## Input pair gate to drain with an input at a rail

With vinp at vdd and vinn at 0 V through 200 ohm, the input device whose gate sits on the plate sampled at 0 V is
off through the whole first decision, so nothing discharges its drain. When cmp_clk rises, the precharge device
M5 (M4 on the other side) turns off and releases its channel charge into that drain, which goes 28 mV above vdd at
ff_hot (19 mV at ss, 1.32 V, -20 C) and stays there for the evaluation. The gate is 1 to 2 mV below 0 V, so the pair
sees 1.350 V and 1.340 V from gate to drain. Three changes were tried, in scratch copies of the rail-input deck of
the bootstrap notes ("Attempts on the rail-input return", the same stimulus and corners), with the preamp replaced in
the copy's cell netlist. Each run sits in its own folder under `build/cmpvgd`. None of them is in the design.

| attempt | change | ss, 1.32 V, -20 C: gate to drain, drain to source | ff_hot: gate to drain, drain to source | runs |
|---|---|---|---|---|
| none | as designed | 1.340 V, 1.341 V | 1.350 V, 1.344 V | ref_ss132, ref_ff in `build/return` |
| 1 | a PMOS dummy (0.5 um by 0.5 um) with source and drain on each preamp output and its gate on a local inverted clock | 1.336 V, 1.339 V | 1.339 V, 1.344 V | dummy0.5u_ss132, dummy0.5u_ff_hot |
| 1, wider | the dummies 1 um and 1.5 um wide | 1.336 V, 1.336 to 1.338 V | 1.338 V, 1.344 V | dummy1u_*, dummy1.5u_* |
| 2 | precharge devices 0.13 um long instead of 0.5 um | 1.357 V, 1.331 V | 1.332 V, 1.329 V | short_ss132, short_ff_hot |
| 3 | a local clock buffer whose weak PMOS (0.3 um by 1 um) slows the rise of the preamp's clock | 1.343 V, 1.353 V | 1.343 V, 1.351 V | slowclk1u_ss132, slowclk1u_ff_hot |

The dummies act only after the local inverter has switched. The peak comes in the first 100 ps of the clock edge,
before that, so wider dummies leave it where it is. They only pull the drain further down afterwards, 108 mV below
vdd with the 1.5 um dummy, which would move the start of every integration. The shorter precharge device releases a
quarter of the channel charge and halves the peak at ff_hot. But it also recharges the outputs before the hold
cycle's return, which the bootstrap notes describe under "Top plate below its sample in the hold cycle". At ss, 1.32 V,
-20 C the plate's dip to -0.06 V then meets a drain already back at 1.295 V. The slower clock moves the release into
the ramp but delays the tail, and drain to source grows at the end of evaluation.

None can go below vdd. In every reset half cycle the precharge devices hold both outputs at exactly vdd while the
gate sits on a plate sampled at 0 V, which the switch's charge release leaves 0.5 to 1 mV below 0 V. The same runs
give 1.321 V over the reset half cycles alone (attempt 1, outside the clock edges). The design keeps its
precharge devices and no dummies, since no attempt lowers both corners by more than 11 mV and each changes the
comparator that the offset, noise and decision-time rows were closed on. The item stays in `signoff/pending` with
its best figure.

The attempts ran on the controller that returned every driver at once. With the two-step return of the controller
notes, the same deck gives 1.350 V at ff_hot, where the peak is still the first decision, and 1.349 V at ss, 1.32 V,
-20 C (two_ref_ff_hot and two_ref_ss132 in `build/cmpvgd`). At ss the peak moved to the falling edge of the hold
cycle. The parts below C256 return there and take the plate sampled at 0 V to -0.031 V, while the precharged outputs
already sit at 1.318 V. Before, the single return came at the start of the hold cycle, while the outputs were still
rising from the last evaluation, so the comparator did not see the deeper dip. The worst of the two corners stays at
1.350 V. `tracking_stress` and `reset_stress` on the two-step controller give 1.300 V from gate to drain and 1.337 V
from drain to source at ff_hot, and `tracking_stress` gives 1.299 V and 1.342 V at ss, 1.32 V, -20 C (runs in
`build/two`).

## Offset over 30 seeds

`signoff sim signoff/sar_adc.toml comparator_offset --corner tt --samples 30 -j 2`, on the schematic, outside CI, on
the comparator as it stands (with the tail capacitor). The offset sigma is 3.31, 3.36 and 3.42 mV at 0.5, 0.55 and
0.6 V against the 3.5 mV budget. The largest offset is 6.89 mV, the largest change over common mode 0.53 mV against
2 mV, and the decision time 3.70 to 3.84 ns. The same run on the comparator before the tail capacitor was added gave
2.64, 2.63 and 2.62 mV and at most 0.305 mV of change. Each cap_cmim instance draws its own mismatch, so the added
capacitor moved every later draw of the sequence and the two runs are different sets of 30 dies, whose sigmas differ
by about twice the 13 % standard error of a 30-sample estimate. Offsets are in mV.

| seed | 0.50 V | 0.55 V | 0.60 V | change |
|---|---|---|---|---|
| 1 | -1.051 | -1.285 | -1.504 | 0.453 |
| 2 | 0.488 | 0.480 | 0.473 | 0.016 |
| 3 | -1.012 | -1.129 | -1.246 | 0.234 |
| 4 | 3.191 | 3.293 | 3.387 | 0.195 |
| 5 | 1.090 | 0.965 | 0.832 | 0.258 |
| 6 | -3.652 | -3.855 | -4.066 | 0.414 |
| 7 | 4.152 | 4.293 | 4.418 | 0.266 |
| 8 | -5.137 | -5.184 | -5.230 | 0.094 |
| 9 | -0.824 | -0.816 | -0.785 | 0.039 |
| 10 | 5.996 | 6.230 | 6.473 | 0.477 |
| 11 | 4.770 | 4.762 | 4.754 | 0.016 |
| 12 | -3.449 | -3.355 | -3.270 | 0.180 |
| 13 | 4.074 | 4.160 | 4.246 | 0.172 |
| 14 | 0.527 | 0.559 | 0.598 | 0.070 |
| 15 | 0.191 | -0.090 | -0.340 | 0.531 |
| 16 | -2.996 | -3.074 | -3.121 | 0.125 |
| 17 | 1.934 | 1.988 | 2.027 | 0.094 |
| 18 | -0.887 | -0.668 | -0.457 | 0.430 |
| 19 | 3.285 | 3.520 | 3.738 | 0.453 |
| 20 | 2.512 | 2.543 | 2.559 | 0.047 |
| 21 | -0.926 | -1.020 | -1.098 | 0.172 |
| 22 | 2.191 | 2.129 | 2.059 | 0.133 |
| 23 | -2.129 | -2.129 | -2.129 | 0.000 |
| 24 | -6.574 | -6.730 | -6.887 | 0.312 |
| 25 | -1.262 | -1.160 | -1.098 | 0.164 |
| 26 | -3.746 | -3.707 | -3.668 | 0.078 |
| 27 | 6.387 | 6.418 | 6.449 | 0.062 |
| 28 | 2.566 | 2.613 | 2.668 | 0.102 |
| 29 | 1.895 | 1.902 | 1.902 | 0.008 |
| 30 | 3.910 | 3.879 | 3.848 | 0.062 |
