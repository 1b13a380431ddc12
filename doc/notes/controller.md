# Controller notes

## Outputs above bit 31 never reached the core

The first co-simulation wrapper packed all 61 controller outputs into one vector. The d_cosim shim that vlnggen
compiles reads each output bit with a shift of a 32-bit int, so bits above 31 came out wrong and the upper
drivers never moved. The wrapper now has two output vectors of 31 and 30 bits. Both are of Verilator's 32-bit
port class, so vlnggen keeps them in declaration order, which the ngspice instance lists most significant bit
first.

## Input order of the wrapper

d_cosim maps the first node of a vector port to its most significant bit. The first cut wired clk to bit 0, so
the controller took cmp_n as its clock and stayed in reset. The wrapper now takes clk as d_in[3].
