# Controller notes

## Outputs above bit 31 never reached the core

The first co-simulation wrapper packed all 61 controller outputs into one vector. The d_cosim shim that vlnggen
compiles reads each output bit with a shift of a 32-bit int, so bits above 31 came out wrong and the upper
drivers never moved. The wrapper now packs the 99 outputs of the split-capacitor controller into four vectors of
25, 25, 25 and 24 bits (`d_out_a` to `d_out_d`). Every one is of Verilator's 32-bit port class (17 to 32 bits), so
vlnggen keeps them in declaration order, which the ngspice instance lists most significant bit first: `smp`,
`cmp_clk`, `valid`, `code[9:0]`, `dac_p[42:0]`, `dac_n[42:0]`. A vector of 16 bits or fewer falls into another
class, which vlnggen may place elsewhere.

## Input order of the wrapper

d_cosim maps the first node of a vector port to its most significant bit. The first cut wired clk to bit 0, so
the controller took cmp_n as its clock and stayed in reset. The wrapper now takes clk as d_in[3].

## One output list for the four vectors

The first converter include gave the d_cosim instance one bracketed node list for each output vector of the
wrapper. ngspice refused the instance ("Too many connections"), because d_cosim has exactly one input and one
output port. The instance now lists all 99 output nodes in one bracket, and the shim splits them over the wrapper's
four vectors in declaration order.
