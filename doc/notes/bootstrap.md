# Bootstrap notes

Every figure in these notes comes from the schematic, in transients of one switch a side with the array load.

The switch turns on in two steps. When smp rises, Mlink connects boot_top to the gate while Mbottom_clamp still holds
boot_bottom at vss, so the gate first charges to about vdd. About a nanosecond later the clamp releases and the weak
Mbottom_in lifts boot_bottom to vin, which raises the gate to about vin plus 0.9 vdd. When smp falls, boot_bottom is
pulled down first and the gate follows boot_top down through Mlink. The stack then takes the gate from about vdd to
vss and turns Mlink off. The failures below were met on the way to that order.

## Boot_bottom released with the gate

The first version released boot_bottom on smp_b, at the same time as the gate started to charge. With boot_bottom
floating, the gate charge pulled boot_top and boot_bottom down together, and boot_bottom reached -0.46 V. The gate
stalled at 0.8 V, and several devices saw up to 1.6 V between smp and the negative node. Boot_bottom now has its own
clamp signal, released 1.0 to 1.4 ns after smp rises, and Mbottom_clamp is 4 um wide so that it sinks the gate charge.

## Delay element coupled into the clamp

A long NMOS driven by smp gave the clamp delay, but its gate capacitance coupled the smp edge into the clamp node,
which reached 1.5 V at ff. With the long device above the switching one, its channel charge pushed the node up
instead, and with it below, charge sharing with its channel dropped the clamp early. The long device (Mclamp_delay)
now sits below a minimum-size switch with its gate at vdd, so its channel never changes, and the wider
Mbottom_clamp gives the clamp node enough capacitance to make the remaining charge sharing small.

## Gate pulled down before boot_bottom

With the stack starting first, the stack node fell faster than the gate, and Mstack_top saw 1.47 V from drain to
source. With boot_top still at vin plus vdd, the gate at vss also put more than vdd across Mcharge. A feedback PMOS
from boot_top to link, meant to turn Mlink off as the gate fell, never switched, because the stack dragged the gate,
boot_top and the floating boot_bottom down together. It also discharged the boot capacitor and pulled vin down by
30 mV before the switch opened. The order is now reversed. Boot_bottom falls first, and Mlink_off is driven from the
stack node so that Mlink carries the gate down with boot_top until the stack starts.

## Vin disturbed as boot_bottom falls

With boot_bottom falling while the switch is still on, a 1 um Mbottom_in drew charge from vin. At tt from 200 ohm,
vin dipped by up to 72 mV and the held sample moved by 9 to 12 mV, against 5 to 6.5 mV with the present device.
Mbottom_in is now 0.15 um by 2 um (about 50 kohm), which also ramps the boost slowly enough for the top plate to
follow. Mbottom_clamp must not be much stronger, because the gate then lags boot_top and gate to boot_bottom exceeds
vdd.

## Long-channel PMOS in the smp_b inverter

A 0.4 um long pull-up in the smp_b inverter, used to slow smp_b, dumped its channel charge into smp_b and lifted it
to 1.42 V at 1.32 V supply. A minimum-size pull-up gives the same delay with a 40 mV overshoot.
