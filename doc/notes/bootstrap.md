# Bootstrap notes

Every figure in these notes comes from the schematic of the switch. `bootstrap_stress` runs it inside the converter,
with the comparator and drivers on the schematic and the extracted array, and every other bench runs one switch a side
with the 2.1 pF array load.

## Design

The sampling switch (Mswitch, 1.5 um, two fingers) is boosted by a 254 fF boot capacitor. Everything else in the cell
runs from an internal rail, vdd_int, which R1 and the bleed through Mbleed and R3 hold 70 to 110 mV below vdd. The boot
capacitor is charged to vdd_int, and every logic node swings between vss and vdd_int, so the coupling overshoots of a
few tens of millivolts that every edge leaves on its neighbours stay below vdd. vlow, at the foot of the bleed, sits
130 to 210 mV above vss.

smp drives one device, the PMOS Min, whose drain x never goes below vlow. The kit inverter that drives smp overshoots
both rails (1.34 V at ff, 85 C and 1.32 V), and no device of the cell sees that overshoot against the opposite rail.
When smp falls, x rises within about 0.1 ns, and that edge sets the sampling instant. When smp rises, the weak Mpd
pulls x down over 5 to 7 ns, which is of no concern in a 156 ns tracking phase.

The switch turns on in three steps:

1. As x falls, Mstack_hold begins to lift the stack node while Mstack_bottom still holds it, so the gate moves up
   from vss and never below it.
2. a rises once x is low (Ma_p is weak on purpose), b releases the stack, and Mlink_on pulls link to boot_bottom, still
   clamped at vss. The gate charges from boot_top to about vdd_int.
3. About a nanosecond later clamp falls, and the long Mbottom_in lifts boot_bottom to vin over about 20 ns. The top plate
   follows the ramp, which keeps gate to vout within vdd when the plate started at the far rail.

When smp falls, x rises, a falls and clamp rises, so boot_bottom falls first and the gate follows boot_top down to
about vdd_int through the wide Mlink. b rises later through its weak pull-up and the stack takes the gate to vss, which
also turns Mlink off through Mlink_off. Mcharge then recharges the boot capacitor from vdd_int for the rest of the hold.

Mbottom_in and Mlink_hold sit in an isolated p-well on boot_bottom, and Mstack_top in one on the stack node (isolbox
devices, n-well on vdd_int), so no NMOS terminal sees the boosted gate against vss. The only device with a terminal
above vdd against its bulk is the switch itself, whose gate is the usual exception while its channel is inverted.

## Results

The bench `bootstrap_stress` runs the whole converter with its controller from the power-up state of the full
transients, and its post script checks every device of both switches. The post script reads the subcircuit from the
run's netlist, and an unknown device type stops it. The deck saves each net of the cell by name, so a new net must be
added to its save list, or the post script stops on the missing node. Every terminal pair, bulk included, is compared
with v(vdd) at every time point. The gate to bulk of the switch is excused while the gate is above the lower of its
drain and source. From depletion through weak inversion the oxide sees the gate-to-channel voltage, which the
gate-source and gate-drain pairs bound. A higher threshold cannot be met by any bootstrapped switch at 1.08 V, because
the gate must pass from vin + 0.3 V down to vdd while it turns off a 1.05 V input.

| figure | ff_hot | ss, 1.32 V, -20 C | tt | ss_cold | bench |
|---|---|---|---|---|---|
| worst pair without a rail input, R1 aside, against vdd (mV) | -8.6 | -44.1 | -19.4 | +20.7 | bootstrap_stress |
| worst pair with the inputs at the rails (V) | 1.443 | 1.564 | 1.349 | 1.165 | bootstrap_stress |
| (200 ohm + Ron)(Ctot + Cp) in the power-up frame (ns) | 2.66 | 4.58 | 3.82 | 9.50 | bootstrap_stress |
| error at the falling smp edge (mV) | 4.4 | 5.1 | 5.6 | 10.4 | bootstrap_stress |
| supply power of both switches (uW) | 7.98 | 5.85 | 5.30 | 3.33 | bootstrap_stress |
| HD3 of the sampled sine (dBFS) | -72.2 | -72.0 | -73.6 | -74.9 | bootstrap_distortion |
| largest sample error beyond the fitted sine (mV) | 0.27 | 0.27 | 0.22 | 0.27 | bootstrap_distortion |
| switch capacitance on vout while holding (fF) | 1.10 | not run | 1.10 | 1.10 | bootstrap_cp |

The bootstrap_stress figures come from `signoff sim signoff/sar_adc.toml bootstrap_stress --samples 0 -j 1` at each
corner (`--corner ss_cold --at vdd=1.32` for the second column), with the switch, comparator and drivers on the
schematic and the extracted array. A run takes 280 to 440 seconds of analysis time. The time constant is taken in
the first tracking phase after power-up, when the boot capacitor has charged for only 31 ns (0.75 V against 1.01 V
in later frames at ss_cold), so it is longer than in later frames. The earlier bench, with the boot capacitor charged
at the operating point, gave 4.8 ns at ss_cold. The power is the current of R1, the cell's only path from vdd, averaged over one frame of the sine. The error at the falling edge is almost all the tracking
delay of (200 ohm + Ron) times the top node, which only shifts the sampling instant. `bootstrap_distortion` samples
19 periods of a 0.95 MHz sine in 40 frames and reports HD3 and the largest distance of a sample from the fitted sine,
which is the part of the error that is not a delay. The switch capacitance falls from 1.10 fF to 0.91 fF over
top-plate voltages of 0.05 to 1.05 V, so the switch and the 3 fF route estimate together stay within 0.2 % of Ctot.

## Stress from reachable states

The bench starts only from states that the converter reaches. The full transients start from power-up: the top
plates and boot capacitors are empty at the operating point, and the reset lifts each plate to about 0.49 V before
the first tracking phase. `bootstrap_stress` then runs these states in one transient, each input change falling 250 ns
before the frame that it starts tracks.

| frames | state |
|---|---|
| 0 | power-up, inputs at the full-scale extremes (1.05 V and 0.05 V) from 200 ohm, which gives the time constant |
| 1 and 2 | full-scale sine, 0.96 V peak differential at 0.95 MHz, from 200 ohm |
| 3 and 4 | the same sine from 0 ohm |
| 5 to 8 | vinp at vdd and vinn at 0 V from 200 ohm, swapped in frame 6 and back in frame 7, then the sine again |
| 9 | the sine, a reset entered in the fifth decision and held for 400 ns, then one frame |

The post script reports each state from its input change to the next, so a state also holds the end of the
conversion before it. Without a rail input, every pair of every device stays within vdd at ff_hot, at ss, 1.32 V,
-20 C and at tt. The nearest is Mclamp_delay from gate to drain, 8.6 mV below vdd at ff_hot. R1 sits across the
supply, so its pair from vdd to vss is exactly vdd. At ss_cold the power-up frame takes Mbottom_in to 1.101 V from
drain to source, 20.7 mV above its own 1.08 V supply, because the 1.05 V input sits only 30 mV below vdd while
boot_bottom dips below vss.

With an input at a rail, three pairs exceed vdd, listed below at ff_hot and at ss, 1.32 V, -20 C, with the drivers
returning in two steps (`signoff sim signoff/sar_adc.toml bootstrap_stress --corner ff_hot` and `--corner ss_cold
--at vdd=1.32`, runs in `build/two`). The item stays in `signoff/pending`.

| device, pair | ff_hot | ss, 1.32 V, -20 C | state |
|---|---|---|---|
| Mbottom_in, drain to source | 1.346 V | 1.357 V | start of tracking from a 0 V sample towards an input at vdd |
| Mswitch, drain to source | 1.329 V | 1.351 V | hold cycle after a frame sampled at 0 V, the input already at vdd (1.443 and 1.564 V when every driver returned at once) |
| Mbottom_clamp, gate to drain at ff_hot, and boot_bottom to vss at ss (Mbottom_clamp, Mlink_on, the well) | 1.322 V | 1.343 V | start of the hold with the input at vdd |

The second is a failure of the array's return, described below. In the first, boot_bottom dips 21 to 27 mV below
vss while the gate charges through Mlink, and the gate edge lifts the input node 8 to 11 mV above vdd through
200 ohm. In the third, boot_bottom follows an input at vdd when smp falls. At ff_hot the clamp then dips 29 mV below
vss, and at ss, 1.32 V, -20 C boot_bottom rises 23 mV above vdd. The first and third arise only because the input
sits at exactly vdd, so any coupling at all exceeds it. The earlier bench, which pulled each held plate to a rail
before tracking, found the switch at most 0.16 mV above vdd in the same way, from a start that no operation reaches.

## Attempts on the rail-input return

Three changes to the hold-cycle return of a plate sampled at 0 V were tried, in scratch copies first. The controller
now takes attempt 1 (the controller notes, "Every part returning at once took a plate below ground"), and the
failure described under "Top plate below its sample in the hold cycle" stays open with a smaller excess.

Every figure comes from ngspice on a copy of the deck that `signoff sim signoff/sar_adc.toml tracking_stress` assembles
with `--corner ss_cold --at vdd=1.32` and with `--corner ff_hot` (schematic with the extracted array). The copy drives vinp to vdd and vinn to 0 V through 200 ohm, swaps them 250 ns before the
second frame tracks and swaps them back 250 ns before the third, so top_n returns in the first hold cycle and top_p in
the second, each with its input at vdd. The two sides agree within 0.2 mV and the table gives the worse one. The
switch figure is vin minus the top plate over that hold. The settling column is the falling form of the dac_step
bench (C256b and C1 lowered, 129 units) at ss_cold, in a copy of its assembled deck with the same drivers. The
rising dac_step from `signoff sim signoff/sar_adc.toml dac_step --corner ss_cold` settles in 4.08 ns. Each run
sits in its own folder under `build/return`.

| attempt | change | ss, 1.32 V, -20 C: lowest top, switch | ff_hot: lowest top, switch | falling step settling | verdict | runs |
|---|---|---|---|---|---|---|
| none | all parts return at the start of cycle 15 | -0.244 V, 1.564 V | -0.123 V, 1.443 V | 4.99 ns | reference | ref_ss132, ref_ff, step_fall_ref |
| 1 | C256 parts (dac 27 to 42) return at the start of cycle 15, the rest on the falling edge 15.6 ns later | -0.031 V, 1.351 V | -0.009 V, 1.329 V | drivers unchanged | dip 8 to 14 times shallower, still over vdd, no cost in the frame | two_ss132, two_ff |
| 2 | four steps of 64, 64, 64 and 63 units (C256 64-unit parts, other C256 parts, C128 parts, the rest) at successive half cycles of a two-cycle hold, so `smp` rises in cycle 1 | -0.011 V, 1.331 V | -0.005 V, 1.325 V | drivers unchanged | lowest of the controller changes, still over vdd, tracking 125 ns instead of 156 ns | four_ss132, four_ff |
| 2, ladder | the same hold in steps of C256, C128, C64 and C32, then C16 and below | -0.010 V, 1.330 V | -0.010 V, 1.330 V | drivers unchanged | as deep as equal steps at ss, twice as deep at ff_hot | ladder_ss132, ladder_ff |
| 3 | NMOS of every b-part and C1 at 0.39 um long instead of 0.13 um | -0.129 V, 1.449 V | -0.001 V, 1.321 V | 4.98 ns | halves the dip at ss, and at ff_hot the other plate rises to 1.351 V with its input at 0 V | slow_b039_ss132, slow_b039_ff, step_fall_b039 |
| 3, longer | the same NMOS at 1 um | -0.0006 V, 1.321 V | -0.001 V, 1.321 V | 11.24 ns | the dip is gone, but the other plate rises to 1.380 V (ss, 1.32 V, -20 C) and 1.521 V (ff_hot) above its sample with its input at 0 V | slow_b100_ss132, slow_b100_ff, step_fall_b100 |
| 2 and 3 | attempt 2 with the 1 um NMOS | -0.0006 V, 1.321 V | -0.001 V, 1.321 V | 11.24 ns | the dip is gone, but the other plate rises to 1.326 V (ss, 1.32 V, -20 C) and 1.350 V (ff_hot), worse than attempt 2 alone at ff_hot | fourslow_b100_ss132, fourslow_b100_ff |

In attempts 1 and 2 the plate that returns upward stays at its sample (1.319 V at most).

Only the last step of a return reaches below 0 V. Every earlier step ends above 0 V by the parts still to come, and
its dip stays above that. The depth of the last step depends on how fast its drivers are against the held drivers,
not only on its size. The 15-unit last step of the ladder, on minimum-size drivers, dips 9.5 mV at ss, 1.32 V, -20 C,
nearly as deep as the 63-unit last step of the equal split. On the side that returns upward the held b-halves sit on
their NMOS, so the same driver is the returning one on one side and the holding one on the other. A longer b-part NMOS
therefore trades the dip of one plate for an overshoot of the other, and no single length suits both at both
corners.

None of the attempts removes the excess entirely, and none can. The plate sampled at 0 V already lands 0.5 mV (ss,
1.32 V, -20 C) to 1.0 mV (ff_hot) below 0 V when `smp` falls, from the charge that the switch releases as it turns off. With the next input at
exactly vdd, the switch sees vdd plus that offset through the whole hold even after a return without any dip (1.321 V
in the runs with the 1 um NMOS).

The design takes attempt 1, because it keeps the tracking time and needs only one flip-flop on the falling edge.
Attempt 2 would bring the excess down to 5 to 11 mV, but it costs one tracking cycle (125 ns instead of 156 ns, still
above the 80 ns that 8 tau at tau = 10 ns needs), two flip-flops on the falling edge and a wider output decode, and it
still misses. The drivers, and with them settling and the reference charge, stay as they were. With attempt 1 in the
controller, the converter's own `bootstrap_stress` gives the switch 1.329 V at ff_hot and 1.351 V at ss, 1.32 V,
-20 C, as the scratch runs did.

## Attempts on the switch's turn-on towards an input at vdd

With the two-step return in the design, Mbottom_in is the worst device with an input at a rail: 1.346 V at ff_hot
and 1.357 V at ss, 1.32 V, -20 C from drain to source, 7 to 9 ns after `smp` rises from a plate sampled at 0 V
towards vinp at vdd. Mlink connects the gate to boot_top, and the gate rises from 0.2 to 1.0 V within about 0.1 ns.
boot_top drops by 0.13 V as it shares its charge with the gate, and boot_bottom follows it through the boot
capacitor to 21 mV (ff_hot) and 27 mV (ss, 1.32 V, -20 C) below vss while Mbottom_clamp, whose gate is already
falling, holds it. The same edge lifts the input node 8 to 11 mV above vdd through the switch's overlap and the
200 ohm source. Three changes were tried on
copies of the converter's `bootstrap_stress` deck at both corners, each in its own folder under `build/bootfix`, with
only the cell's device sizes changed in the copy. The figure is the worst pair of any bootstrap device.

| attempt | change | ff_hot | ss, 1.32 V, -20 C | runs |
|---|---|---|---|---|
| none | as designed | 1.346 V (Mbottom_in) | 1.357 V (Mbottom_in) | `build/two` |
| 1 | Mlink_on 0.15 um wide instead of 0.5 um, so link falls and the gate rises more slowly | 1.344 V (boot_bottom at the start of the hold) | 1.374 V (Mbottom_in) | linkon015_ff, linkon015_ss |
| 1, wider | Mlink_on 0.3 um wide | 1.340 V (Mbottom_in) | 1.363 V (Mbottom_in) | linkon03_ff, linkon03_ss |
| 2 | Mclamp_delay 10 um long instead of 5 um, so the clamp holds boot_bottom longer | 1.349 V (Mbottom_in) | 1.367 V (Mbottom_in) | clampdelay10_ff, clampdelay10_ss |
| 3 | Mlink 3 um wide instead of 6 um | 1.347 V (Mbottom_in) | 1.353 V (Mbottom_in) | mlink3_ff, mlink3_ss |

A slower link lowers the gate's slew but leaves boot_bottom floating longer, because the clamp releases it on a
fixed delay, so the dip grows at ss. A longer clamp delay holds boot_bottom through the edge but puts it under the
boost's first charge, and both corners got worse. A narrower Mlink helps at ss by 4 mV and costs 1 mV at ff_hot,
and it was the device that kept Mstack_top within vdd at the start of the hold ("Stack against the gate at the start
of hold" below). None reaches vdd. The input node sits at exactly vdd from 200 ohm, and the switch that connects
it to a plate at 0 V must turn on, so the charge that the turn-on draws or couples moves the input node or
boot_bottom by some millivolts in any sizing. The design keeps its sizes, and the item stays in `signoff/pending`.

## Failures met on the way

### Boot_bottom released with the gate

The first version released boot_bottom on smp_b, at the same time as the gate started to charge. With boot_bottom
floating, the gate charge pulled boot_top and boot_bottom down together, and boot_bottom reached -0.46 V. The gate
stalled at 0.8 V, and several devices saw up to 1.6 V between smp and the negative node. Boot_bottom now has its own
clamp signal, released about a nanosecond after the gate has charged, and Mbottom_clamp is 4 um wide so that it sinks
the gate charge.

### Delay element coupled into the clamp

A long NMOS driven by smp gave the clamp delay, but its gate capacitance coupled the smp edge into the clamp node,
which reached 1.5 V at ff. The long device (Mclamp_delay) now sits below a minimum-size switch with its gate on the
rail, so its channel never changes.

### Gate pulled down before boot_bottom

With the stack starting first, the stack node fell faster than the gate, and Mstack_top saw 1.47 V from drain to
source. The order is now reversed. Boot_bottom falls first, and Mlink_off is driven from the stack node so that Mlink
carries the gate down with boot_top until the stack starts.

### Vin disturbed as boot_bottom falls

With boot_bottom falling while the switch is still on, a 1 um Mbottom_in drew charge from vin, and the held sample
moved by 9 to 12 mV from 200 ohm. Mbottom_in is now 0.15 um by 10 um.

### Long-channel PMOS in the smp_b inverter

A 0.4 um long pull-up in the smp_b inverter dumped its channel charge into smp_b and lifted it to 1.42 V at 1.32 V
supply. A 0.25 um long pull-up in the b inverter later took b 0.17 V below vss in the same way. Both pull-ups are
0.13 um long.

### Bulk pairs that the old bench did not look at

Checked with their bulks, Mstack_top saw 2.2 V from drain to bulk and Mbottom_in and Mlink_hold 2.2 V from gate to
bulk, because their bulks were on vss and their drains or gates on the boosted gate. They now sit in isolated p-wells
on their sources.

### Rail overshoots on every logic node

With the logic on vdd, every inverter output overshot its rail by 20 to 30 mV at the edges (1.35 V at ff_hot), and smp
itself reached 1.33 V against the gates of three NMOS devices. The internal rail and the PMOS-only input removed both.
The boot capacitor charged to exactly vdd left no margin either, because boot_bottom dips a few millivolts below vss
while the gate charges.

### Gate below vss at the start of tracking

Link falling coupled the gate 3.8 mV below vss through Mlink while the stack still held it, which put more than vdd
from gate to a top plate held at vdd. Mstack_hold is driven from x, so it lifts the stack (and the gate) before b
releases Mstack_bottom. At ss, -20 C and 1.08 V a rose before Mstack_hold conducted and the gate went 34 mV below vss,
so Ma_p is weak and a rises only once x is low.

### Boost faster than the top plate

With the switch cut from 8 um to 1.5 um for the top-node budget, a 2 um long Mbottom_in lifted the gate in about a
nanosecond, before the plate had left the far rail, and gate to drain reached 1.43 V at ss and 1.32 V. Mbottom_in is
10 um long, so the boost ramps over about 20 ns.

### Empty boot capacitor after reset

With R1 at 70 kohm, an empty boot capacitor took about 40 ns to recharge through R1, longer than the 31 ns hold cycle
after reset. The first sample at ss_cold was 460 mV off and Mbottom_in saw 1.25 V. R1 is 30 kohm now. From empty boot
capacitors and top plates at the far rails, the first sample of a 0.05 V and a 1.05 V input settles within 0.02 mV at
ss_cold, tt and ff_hot.

### b below vss at the start of hold

A 0.5 um Mb_n coupled the fall of a into b, which dipped 0.17 V below vss while the weak pull-up took over, and
Mstack_bottom saw 1.2 V from gate to drain at ss_cold. Mb_n is 0.15 um.

### Stack against the gate at the start of hold

At ss_cold the gate lagged boot_top with a 4 um Mlink, and Mstack_top saw 1.15 V once b started the stack. Mlink is
6 um and Cb slows the rise of b. A faster b (0.3 um pull-up, no Cb) or a stronger Mlink_hold took Mstack_top to 1.2 to
1.27 V. Deriving b from clamp (a NOR of a and clamp inverted) kept every pair below vdd, but the longer gap between the
fall of boot_bottom and the stack made the sampling instant depend on the input, and HD3 rose to -63 dBFS at ff_hot.

### Small boot capacitor

A 136 fF boot capacitor recharged faster but made the boost depend more on vin, and HD3 was -67 dBFS at ff_hot and
ss_cold. 254 fF gives -72 to -75 dBFS.

### Second run of the converter in one deck

The first converter-based `bootstrap_stress` ran each state as its own transient after alterparam and reset. From the
second run on, the switch read up to 485 mV above vdd at ff_hot. ngspice keeps the controller's state across a reset
of the circuit, and d_cosim drives only the outputs that change, so the a-halves stayed at vss through the power-up
reset and every later sample was taken off the sampling state. The bench now runs every state in one transient.

### Top plate below its sample in the hold cycle

With an input at a rail, the hold cycle that follows a frame sampled at 0 V takes that plate to -0.123 V at ff_hot and
-0.244 V at ss, 1.32 V, -20 C for about a nanosecond, while the input already sits at vdd, so the switch sees 1.443 V
and 1.564 V from drain to source. A full-scale sample of 0.05 V dips to -0.07 V and -0.19 V in the same way, which
stays within vdd because the input is then at most 1.05 V. The parts that return fall from vref to vss through their
drivers' NMOS in about 0.3 ns and pull the top plate down. The top plate drags the bottom plates of the held a-halves
down with it, to about 0.5 V at ff_hot and 0.36 V at ss, 1.32 V, -20 C, faster than their PMOS can hold them at
vref, and they recover over about 2 ns. These edge figures come from hand-run copies of the tracking_stress deck with
the inputs at the rails and the bottom plates saved. The plates that return upward do not overshoot, because the held
b-halves sit on their NMOS. No single device size reaches it, and the three attempts in the section above show that
a return in steps brings the excess down to 5 to 31 mV but no change removes it, because the switch's own charge
release leaves the plate 0.5 to 1 mV below 0 V. The controller now returns the C256 parts at the start of the hold
cycle and the rest on its falling edge (attempt 1), which leaves the plate at -0.009 V at ff_hot and -0.031 V at ss,
1.32 V, -20 C, and the switch at 1.329 and 1.351 V. It stays listed in `signoff/pending`.
