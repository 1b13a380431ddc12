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

The drivers then returned at the start of the hold cycle, cycle 15, while both switches were still off, and they now
return in that cycle in two steps (next section). Each top plate floats back to its own sample by charge
conservation, and the switch turns on in cycle 0 from a plate that is already inside the input range. The same runs
gave 1.299 V (ff_hot) and 1.290 V (ss, 1.32 V, -20 C) from gate to drain, and the lowest top plate was -0.07 and
-0.19 V. With the two-step return they give 1.300 and 1.299 V, and the lowest top plate is 0.041 and 0.019 V. The controller that returned the drivers on the edge that
raises `smp` gave 1.431 V there, because the switch was turning on while the drivers moved.

## Every part returning at once took a plate below ground

With an input at a rail, the hold cycle that follows a sample at 0 V took that top plate to -0.12 V at ff_hot and
-0.24 V at ss, 1.32 V, -20 C for about a nanosecond, while every driver returned at once and the input already sat
at vdd, so the sampling switch saw 1.443 and 1.564 V from drain to source. The bootstrap notes give the cause and
three attempts ("Attempts on the rail-input return"). The controller now takes the first of them. The C256 parts
(dac 27 to 42) return at the start of the hold cycle and the rest on its falling edge, 15.6 ns later, so the plate
is already back near its sample when the last parts move.

A flip-flop `late` on the falling edge holds the steps of the parts below C256 through the first half of the hold
cycle, and those parts are decoded apart from the C256 parts, so `late` reaches no C256 control. It is clocked by
the gated clock of the last five decisions, whose gate stays open for the last decision cycle too. It therefore
sees six edges a frame instead of sixteen, and `valid` marks the hold cycle that ends a conversion, so a `late` left
set by a standby shows nothing. The sequence bench checks both steps in every frame (`make check-sequence`, 6,162
frames). The flow times the falling-edge outputs against the falling edge, with the same 3.0 ns
(`flow/constraint.sdc`). In `bootstrap_stress` the switch now sees 1.329 V at ff_hot and 1.351 V at ss, 1.32 V,
-20 C (`signoff sim signoff/sar_adc.toml bootstrap_stress --corner ff_hot`, and `--corner ss_cold --at vdd=1.32`,
runs in `build/two`).

## smp stayed high in a standby entered while tracking

With `en` taken only at the clock edge, a standby entered in cycle 2 left `smp` high until the next rising edge.
The sequence test now enters standby while tracking, and `smp` and `cmp_clk` are gated by `en` directly.

## Stale decisions after a standby

A standby entered outside the decision cycles left the previous frame's decisions in the register, and the
decode of the first cut, which held the last state through cycles 15 and 0, showed them there after leaving it. A
`loaded` flag, cleared on the first edge of a standby, masked them. The tracking test of the sequence bench caught
this; the mid-conversion test did not. Since the drivers return in the hold cycle, the decode shows nothing in
cycles 15 and 0 and every decision is written before it is decoded, so the flag no longer changed any output. It
was removed together with the two-step return, and the sequence, logic and reset benches pass without it.

## The return's flip-flop on the free clock broke the power budget

The first two-step controller clocked `late` on every falling edge of clk, and the resizer made it a
sg13g2_dfrbpq_2. With the loaded flag removed it read 60.6 uW as shipped (2.2 uW of it in `late`), over the 60 uW
budget, where the controller before the return had read 57.7 uW. `late` needs only two edges a frame, so it now
runs on the falling edges of the last decision group's gated clock, and the decision register is split (next
section). A first split declared both groups as slices of one `decision` vector, which Verilator refused
(MULTIDRIVEN, two always blocks on different clocks); each group now has its own register, joined into `decision`
by an assignment.

## Decision register clocked as one group

One clock gate fed all nine decision flip-flops for nine cycles a frame, 81 flip-flop clocks for nine captures,
10.1 uW of the 57.7 uW that OpenSTA read with the Liberty as shipped. The register is now two groups, the first
four decisions and the last five, each behind its own gate and clocked only in its own decision cycles. That is 46
clocks a frame including the last group's extra edge for `late`, and the register reads 6.0 uW. With the two-step
return, the split register and the constraints' real loads on smp and cmp_clk, OpenSTA reads 51.8 uW as shipped
and 40.9 uW from the state-conditioned groups (`make controller-power`).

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
| ngspice on the kit's cell netlists, routed wire capacitance | 38.6 uW | `make controller-spice`, tt, 1.2 V, 27 C, eight frames |
| OpenSTA, Liberty as shipped | 51.8 uW | `make controller-power`, typical Liberty (1.2 V, 25 C), eight frames |
| OpenSTA, state-conditioned groups alone | 40.9 uW | `make controller-power`, the same run |

These are the controller with the two-step return and the decision register in two groups. Every figure comes from
the routed netlist with the parasitics of OpenROAD's SPEF, not from an extracted layout. The transistor figure is
5.6 % below the conditioned reading and 26 % below the reading as shipped, which supports case V2 of the design
review. The power row still takes the reading as shipped. The eight frames gave 37.7 to 41.4 uW each, the first one
the highest, and every code equalled Icarus's. The ngspice run took 50 CPU minutes. Its last step, OpenSTA's
reading of the same frames, stopped because the power testbench's new include was not yet on Icarus's path. The
ngspice figure and both OpenSTA readings above were then read from that run's log and folder with the fixed path,
without running ngspice again. The controller before these changes gave 43.6, 57.7 and 44.4 uW.

The transistor figure is the average current of the controller's own supply over the eight whole frames after
reset (109.4 to 4109.4 ns), times 1.2 V. It contains:

- all 412 cells of the routed netlist (2,970 devices), with their short-circuit current and their leakage,
- 1,471 fF of routed wire capacitance, lumped on each net, with coupling capacitance counted as capacitance to
  ground,
- the charge into the port loads. An sg13g2_inv_1 input is placed on every dac control, code bit and `valid`
  (3.7 fF of gate charge over a full swing, where the constraints give 3.1 fF, the Liberty's pin capacitance).
  smp carries 12.8 fF (the core's 12 fF wire estimate and the input devices of both bootstrap switches) and
  cmp_clk 16.1 fF (the 6 fF wire estimate and the clocked devices of the preamp and latch), as the constraints now
  do.

It leaves out the wire resistance and the 2,570 fill cells (sg13g2_fill_1 and sg13g2_fill_2), whose kit
subcircuits contain no devices. The charge that the clock and input sources put into the controller's input pins
is not counted either, which matches OpenSTA, whose total is the sum of its instances' power. The decisions
change 4 ns after each falling clock edge rather than at the comparator's own decision times, and the run is at
tt alone.
