# Bench notes

## Every full transient ran twice

In batch mode ngspice runs the netlist's analysis again after a .control section that has its own run, and in
the second pass every .meas with param= failed. The full transients now end their .control section with quit,
which halves their CPU time and leaves one set of figures in the log.

## Zero-input bench read no supply

The zero bench saves only the code bits, so its `meas ... find v(vdd)` failed and the code could not be formed. It
now saves v(vdd) as well.
