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
