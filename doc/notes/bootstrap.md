# Bootstrap notes

Every figure in these notes comes from the schematic, in transients of one switch a side with the 2.1 pF array load.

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

The bench `bootstrap_stress` checks every device of both cells over two frames of the full-scale sine from 200 ohm and
from 0 ohm. Its post script reads the subcircuit from the run's netlist, so a new device is checked without an edit,
and an unknown device type stops it. It compares every terminal pair, bulk included, with v(vdd) at every time point.
The gate to bulk of the switch is excused while the gate is above the lower of its drain and source. From depletion
through weak inversion the oxide sees the gate-to-channel voltage, which the gate-source and gate-drain pairs bound.
A higher threshold cannot be met by any bootstrapped switch at 1.08 V, because the gate must pass from vin + 0.3 V down
to vdd while it turns off a 1.05 V input.

| figure | ff_hot | ss, 1.32 V, -20 C | tt | ss_cold | bench |
|---|---|---|---|---|---|
| worst terminal pair (V) | 1.3201 | 1.3202 | 1.2001 | 1.0801 | bootstrap_stress |
| over vdd (mV) | 0.10 | 0.16 | 0.14 | 0.11 | bootstrap_stress |
| worst pair of any other device, below vdd by (mV) | 18 | 56 | 23 | 21 | bootstrap_stress |
| (200 ohm + Ron)(Ctot + Cp) (ns) | 2.1 | 2.5 | 2.7 | 4.8 | bootstrap_stress |
| error at the falling smp edge (mV) | 3.7 | 4.4 | 4.8 | 8.9 | bootstrap_stress |
| supply power of both switches (uW) | 8.0 | 5.8 | 5.3 | 3.3 | bootstrap_stress |
| HD3 of the sampled sine (dBFS) | -72.2 | -72.0 | -73.6 | -74.9 | bootstrap_distortion |
| largest sample error beyond the fitted sine (mV) | 0.27 | 0.27 | 0.22 | 0.27 | bootstrap_distortion |
| switch capacitance on vout while holding (fF) | 1.10 | not run | 1.10 | 1.10 | bootstrap_cp |

The error at the falling edge is almost all the tracking delay of (200 ohm + Ron) times the array, 2 to 5 ns, which
only shifts the sampling instant. `bootstrap_distortion` samples 19 periods of a 0.95 MHz sine in 40 frames and
reports HD3 and the largest distance of a sample from the fitted sine, which is the part of the error that is not a
delay. The switch capacitance falls from 1.10 fF to 0.91 fF over top-plate voltages of 0.05 to 1.05 V, so the switch and
the 3 fF route estimate together stay within 0.2 % of Ctot.

## Top plate held at vdd

Every pair that still exceeds vdd, by 0.16 mV at most, belongs to the switch while the bench holds a top plate at
exactly vdd before tracking. When the gate rises, its overlap capacitance lifts the floating plate by about 0.1 mV
before the channel forms (drain to bulk), and the first edges of x reach the gate through the stack and move it by
0.01 to 0.04 mV below vss (gate to drain). Both pairs start at exactly vdd, so any coupling at all exceeds it. Putting
the switch in its own isolated p-well on vlow removed the drain-to-bulk part, but it raised the hold leakage at ff,
85 C from 0.6 to 1.5 nA for a 0.05 V input and a 1.05 V plate, and the gate-to-drain part remained, so it was not
kept.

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
