# Bench notes

## Every full transient ran twice

In batch mode ngspice runs the netlist's analysis again after a .control section that has its own run, and in
the second pass every .meas with param= failed. The full transients now end their .control section with quit,
which halves their CPU time and leaves one set of figures in the log.

## Zero-input bench read no supply

The zero bench saves only the code bits, so its `meas ... find v(vdd)` failed and the code could not be formed. It
now saves v(vdd) as well.

## Step read showed every step 5 % short

The first step-by-step read took the top plates 1 ns before the capture edge and half a cycle after it, both while
the comparator was evaluating. The preamp's kickback on the top plates then made every step look about 5 % short of
its weight on the schematic at tt, against a gain error of 1.7 %. The reader now takes both plates late in the
comparator's reset half cycles, and the steps agree with the gain error.

## Driver sizes never reached the netlist

xschem writes a schematic's parameters on its `.subckt` line only where it expands the schematic's symbol, never for
the schematic netlisted as the top level, so the sized drivers of the array first came out with no `wp` and `wn`.
sar_driver now has a symbol, and the Makefile netlists it below a one-instance wrapper and keeps its own `.subckt`
block, which carries the parameters with their defaults.

## Raw file named after a loop variable

`write stress_$rs.raw` inside a `foreach rs` loop made ngspice look for a variable named `rs.raw` and write nothing,
so the post script of bootstrap_stress had no record. The bench writes `stress_$rs` without an extension.

## Failed sample measure kept the last sample

In bootstrap_distortion a failed `meas ... find` would leave the previous frame's sample in place and pass it to the
harmonic analysis as if it were new. Each sample now starts at 10 V before its measure, and the post script rejects any
sample outside the input range.

## Full transients stopped at the start of tracking

With the bootstrap's isolated p-wells in the converter, every full transient at tt, ss_cold and ff_hot, and one of
the four mismatch draws, stopped at the start of a tracking phase with "Timestep too small" in an isolation-well
diode of the switch (the kit's isolbox). Shunt resistors of 1 Tohm on every node, maxord=2 and trtol=1 did not help.
gmin=1e-10 alone carried the three corners and the four draws through, but two crossings (ff at 1.08 V, and ss with
the fast passives) stopped in the same diodes. gmin=1e-10 with reltol=1e-4 carried all of them through, at about
400 to 460 CPU seconds a run against 300, and is kept. The gmin leakage through the switch junctions moves a held top
plate by about 12 uV over a conversion. Without the isolation diodes the runs also went through, but they stay in,
because they are part of the switch as it must be drawn.
## Top plate above vdd at the start of every full transient

The full transients set the top plates to 0 V and vdd for the operating point, where every control bit is still
low. The controller's reset then put the a-halves at vref within a nanosecond, which lifted both plates by about
0.49 V, so top_n sat at 1.69 V for the 30 ns before the first tracking phase. The starting state now sets each plate
255/512 of vref lower, and the plates sit at 0 V and vdd once the reset has taken hold.

That start still left top_n at exactly vdd, a state that no operation reaches, and it was the only source of the
switch's excess over vdd in the full transients. The full transients now start from power-up, with both top plates
and both boot capacitors at 0 V. The reset lifts each plate to about 0.49 V before the first tracking phase.
