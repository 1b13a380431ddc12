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

## Drivers returned in cycle 0 kicked a top plate below ground

The first cut of the decoded controller returned every driver to the sampling state at the end of cycle 0, one
cycle after `smp` rises, so that the switches would conduct and the source would hold each top plate. The
tracking_stress bench (a -1.0 V input, then the tracking edge after that full-scale conversion) showed the
opposite. During cycle 0 the switch had already pulled top_p to its new input of 0.05 V, and the drivers that then
dropped the raised b-parts moved it by another half of vref within their edge, far faster than the 200 ohm source
and the switch can supply the charge. top_p fell to -0.41 V at ff_hot and -0.46 V at ss, 1.32 V, -20 C, and the
comparator's input pair saw 1.72 and 1.77 V from gate to drain (`signoff sim signoff/sar_adc.toml tracking_stress`
at those corners, schematic with the extracted array).

The drivers now return at the start of the hold cycle, cycle 15, while both switches are still off. Each top plate
then floats back to its own sample by charge conservation, and the switch turns on in cycle 0 from a plate that is
already inside the input range. The same runs give 1.299 V (ff_hot) and 1.290 V (ss, 1.32 V, -20 C) from gate to
drain, and the lowest top plate is -0.07 and -0.19 V. The controller that returned the drivers on the edge that
raises `smp` gave 1.431 V there, because the switch was turning on while the drivers moved.

## smp stayed high in a standby entered while tracking

With `en` taken only at the clock edge, a standby entered in cycle 2 left `smp` high until the next rising edge.
The sequence test now enters standby while tracking, and `smp` and `cmp_clk` are gated by `en` directly.

## Stale decisions after a standby

A standby entered outside the decision cycles left the previous frame's decisions in the register, and the
decode of the first cut, which held the last state through cycles 15 and 0, showed them there after leaving it. A
`loaded` flag, cleared on the first edge of a standby, masked them. The tracking test of the sequence bench caught
this; the mid-conversion test did not. Since the drivers return in the hold cycle, the decode shows nothing in
cycles 15 and 0 and every decision is written before it is decoded, so the flag no longer changes any output. It
is still in the routed controller whose figures are recorded.

## Power on the kit's transistors

`make controller-spice` runs the routed controller in ngspice on the kit's cell netlists, outside CI, so that you
can check OpenSTA's power against the transistors. `sar_analysis.gate_netlist` writes `6_final.v` as a subcircuit
of the kit's cells and places each net's total capacitance from `6_final.spef` on it as one capacitor to ground.
`benches/controller_power.sp` then runs that subcircuit at tt, 1.2 V and 27 C on one thread. The comparator
decisions, the reset release and the frame start come from the same Icarus power testbench that
`make controller-power` reads, so both tools see the same eight frames of the dc inputs. The run refuses its
figure unless every frame shows `valid` high and the Icarus code at its valid pulse. All eight did (959, 447,
703, 191, 831, 319, 575 and 63).

| reading | controller power | run |
|---|---|---|
| ngspice on the kit's cell netlists, routed wire capacitance | 43.6 uW | `make controller-spice`, tt, 1.2 V, 27 C, eight frames |
| OpenSTA, Liberty as shipped | 57.7 uW | `make controller-power`, typical Liberty (1.2 V, 25 C), eight frames |
| OpenSTA, state-conditioned groups alone | 44.4 uW | `make controller-power`, the same run |

Every figure comes from the routed netlist with the parasitics of OpenROAD's SPEF, not from an extracted layout.
The transistor figure is 1.7 % below the conditioned reading and 24 % below the reading as shipped, which
supports case V2 of the design review. The power row still takes the reading as shipped. The eight frames gave
42.4 to 45.9 uW each, the first one the highest. The ngspice run took 58 CPU minutes.

The transistor figure is the average current of the controller's own supply over the eight whole frames after
reset (109.4 to 4109.4 ns), times 1.2 V. It contains:

- all 407 cells of the routed netlist (2,934 devices), with their short-circuit current and their leakage, which
  is about 0.07 uW at the operating point in reset,
- 1,528 fF of routed wire capacitance, lumped on each net, with coupling capacitance counted as capacitance to
  ground,
- the charge into the port loads. An sg13g2_inv_1 input is placed on every dac control, code bit and `valid`
  (3.7 fF of gate charge over a full swing, where the constraints give 3.1 fF). smp carries 12.8 fF (the core's
  12 fF wire estimate and the input devices of both bootstrap switches, 3.1 fF in the constraints), and cmp_clk
  16.1 fF (the 6 fF wire estimate and the clocked devices of the preamp and latch, 10 fF in the constraints).

It leaves out the wire resistance and the 2,590 fill cells (sg13g2_fill_1 and sg13g2_fill_2), whose kit
subcircuits contain no devices. The charge that the clock and input sources put into the controller's input pins
is not counted either, which matches OpenSTA, whose total is the sum of its instances' power. The decisions
change 4 ns after each falling clock edge rather than at the comparator's own decision times, and the run is at
tt alone.
