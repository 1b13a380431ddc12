# Controller flow notes

`flow/run_flow.sh` takes the controller through the kit's stock OpenROAD flow into `build/flow`, with the slow and
fast Liberty as its corners and the constraints of `flow/constraint.sdc`. The flow bench times the routed design at
each corner on its own with the 5 % derate, and `make controller-power` reads its power at the typical Liberty with
eight frames of the dc inputs simulated on the routed netlist in Icarus.

## The clock tree took half the controller's power

With the stock clock-tree settings the builder balanced the comparator's clock gate against the flip-flops and put
eight delay buffers ahead of it, and the tree drew 27.6 uW of a 72.5 uW controller. The tree is now built without
latency balancing (`-no_insertion_delay`) and from sg13g2_buf_1 and sg13g2_buf_2, which gives 8.3 uW in the tree and
57.7 uW in all, at the cost of 24 hold cells (3.9 uW). Setting the delay-buffer derate to 0 had no effect. The
controller with the two-step return, the decision register in two groups and the real loads on smp and cmp_clk
reads 51.8 uW (`make controller-power`).

## en failed the dac budget

The first constraints gave en, crs_en and rst_n 10 ns of input delay, as ordinary inputs. en and crs_en reach the
dac outputs through the decode, so the path missed the 3.0 ns dac budget by 8.5 ns. They now arrive 1.0 ns after
the rising edge, as outputs of the chip's own registers would.

## The flow broke under the calling make's job server

Run from `make -j 4 all`, the stock flow inherited the job server and started its floorplan before synthesis had
written its constraints ("No rule to make target 2_1_floorplan.sdc"). It ran alone and in order when called by
hand. The script now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.

## The return's falling-edge flip-flop reached the C256 controls

The first two-step return decoded every part from one set of steps and masked the C256 parts with the rising-edge
state. `late`, launched on the falling edge, then reached the C256 controls through shared logic, and the flow
bench timed that path against the rising-edge budget: setup slack -14.9 ns at the slow corner. The mask made the
path false in operation, but nothing in the netlist showed it. The parts below C256 are now decoded apart from
the C256 parts, so no path from `late` reaches a C256 control, and the constraints give the parts below C256 a
second budget of 3.0 ns after the falling edge. A path is checked only against the edge that launched it, so a
path from the falling edge is never timed against the rising edge or the other way round. The flow bench then
gave setup slack 0.242 ns at the slow corner and hold slack 0.104 ns at the fast corner, and a report through
the falling-edge flip-flop gave 0.49 ns of setup slack against the falling-edge budget.

## smp and cmp_clk loads below the core's

The constraints loaded smp with one inverter input (3.1 fF) and cmp_clk with 10 fF, while the transistor-level run
of the routed controller (`make controller-spice`) put the core's real loads on them: 12.8 fF on smp (the 12 fF
wire estimate and the input devices of both switches) and 16.1 fF on cmp_clk (the 6 fF wire estimate and the
clocked devices of the preamp and latch). The constraints now carry 12.8 and 16.1 fF. The worst setup and hold
paths are dac outputs and did not move; OpenSTA's power rose by 0.2 uW.
