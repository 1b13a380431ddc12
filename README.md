# dibber-sar

dibber-sar is a 10-bit, 2 MS/s differential SAR ADC for IHP SG13G2, built for the multiplexed readout of a sensor
and imaging chip. It samples on the top plates of two split-capacitor cap_cmim arrays through bootstrapped switches,
resolves one bit per cycle of a 32 MHz clock with a dynamic comparator, and moves back parts that an earlier step
switched (correlated reversed switching, CRS), so that the 1.7 um unit is set by kT/C, comparator noise and the
top-node parasitic rather than by matching. The analog blocks use 1.2 V sg13_lv devices, and the controller is
synthesisable SystemVerilog for sg13g2_stdcell. The capacitor array and the comparator are drawn, and every full
transient simulates their extracted netlists.

```
 vinp --[sar_bootstrap]--+-- top_p -----------------+
                         |  sar_cdac p (512 units)  +--[sar_preamp]--[sar_latch]-- cmp_p, cmp_n --+
 vinn --[sar_bootstrap]--+-- top_n -----------------+                                              |
                         |  sar_cdac n (512 units)                                                 |
                         +-- 2 x 43 sar_driver (vref/vss) <-- sg13g2_inv_1 <-- dac_p, dac_n <--[sar_ctrl]
                             smp, cmp_clk <--------------------------------------------+   clk, rst_n, en, crs_en in
                                                                                            code[9:0], valid out
```

## Results

Each row of the specification, at tt, ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C) on the nominal
draw. Transistor figures come from the extracted array and comparator with the switches and drivers on the
schematic, and model figures from the real-number model with its parameters measured in the same run. Every figure
comes from the tree of commit 346fb70: the transistor and noise figures from the nominal runs of its clean-clone CI
run, and the model figures from `signoff sim signoff/sar_adc.toml model --corner CORNER --samples 0`. The noise
comes from the noise deck at each corner, which the model bench runs too.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| conversions of eight DC inputs | 8 | 8 | 8 | at least 8 | dc |
| comparator noise, an estimate from .noise (uV rms) | 216 | 188 | 275 | at most 450 | comparator_noise |
| eight DC inputs from their best-fit line (LSB) | 0.40 | 0.40 | 0.40 | at most 2 | dc |
| gain error, untrimmed (%) | 1.41 | 1.41 | 1.71 | within 2 | dc |
| offset, untrimmed (LSB) | 0 | 0 | 0 | within 6 | dc |
| eight samples of a 0.95 MHz sine from their best-fit codes (LSB) | 0.44 | | | at most 1.5 at tt | sine |
| model mismatch draws within 0.6 LSB DNL and 0.8 LSB INL, of 200 | 200 | 200 | 200 | at least 196 | model |
| model SNDR, 0.96 V peak at 995.6 kHz (dB) | 60.80 | 60.84 | 60.06 | at least 57, stretch 59 | model |
| model INL sigma, CRS over plain switching | 0.63 | 0.69 | 0.79 | stretch at most 0.5 | model |
| total power with reference and controller (uW) | 73.9 | | | at most 120 at tt | dc |
| model against transistor codes, eight DC inputs (LSB rms) | 0 | 0.61 | 0.94 | at most 1 | dc |

The controller's bench around the model and its Icarus reset test find no failure, and its routed netlist has no
violation and 0.242 ns of setup and 0.104 ns of hold slack with a 5 % derate. `signoff/sar_adc.toml`,
`signoff/sar_cdac.toml` and `signoff/sar_comparator.toml` end SIGNOFF PASS in CI. Rows still open beyond the
specification are listed in `signoff/pending`.

## Getting started

With ngspice, Verilator, Icarus, xschem, KLayout, Yosys, OpenROAD, `signoff` and the IHP SG13G2 PDK installed, set
the two paths and run everything that CI runs:

```
export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow
make test
```

`bash .ci/run` does the same on a fresh machine, and installs the packages that it needs first.

## Further results

`doc/datasheet.md` holds the key parameters, pins, timing, modes, power by block and by mode and the main curves.
The table below adds the figures that the design was judged on beyond the specification's rows. Unless a row names
another run, a figure comes from the tree of commit 346fb70: from its CI run where CI runs the bench, and otherwise
from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER --samples 0` (ss, 1.32 V, -20 C is ss_cold with
`--at vdd=1.32`). The fixed-seed mismatch draws are printed by each CI run and are not copied here.

| figure | value | limit | run |
|---|---|---|---|
| comparator noise at ss, 1.08 V, 85 C, an estimate from .noise | 258 uV rms | at most 450 | `signoff sim sweeps/crossings.toml comparator_noise --corner ss_hot` |
| sine error at ss_cold and ff_hot, eight samples at 0.95 MHz, 0.96 V peak | 1.64 LSB at ss_cold (first conversion after power-up, see `doc/notes/sine_corners.md`), 0.61 at ff_hot, on the 1.6 um array and the schematic comparator | at most 1.5 at tt | `make sine-corners` on the commit that brought the tracked-sine switch error |
| the model on the sine's eight samples, parameters from the same run | 0.39 LSB from the best-fit codes at tt, 0.71 LSB rms from the transistors' codes | | sine |
| top-plate common mode at the 80 decisions of the dc run | spread 2.18 mV at each corner | | dc |
| CRS reversals in the eight conversions | 76 at each corner | | dc |
| total power at tt, core from the transient and the routed controller from OpenSTA as shipped | 73.9 uW: 15.1 uW from vdd, 7.0 uW from vref, 51.8 uW controller | at most 120 | dc |
| model mismatch draws: worst DNL and INL of 200, best fit | 0.38 and 0.29 LSB at tt, 0.40 and 0.43 at ss_cold, 0.40 and 0.34 at ff_hot | 0.6 and 0.8 | model |
| switch's sampled-error lag at 0.55 V, from the tracked sine | 2.96 ns at tt, 5.07 at ss_cold, 2.38 at ff_hot; fit residual 41 to 87 uV rms | | model |
| code at 0 V differential input | 511 | 511 or 512 | zero, tt |
| top-node parasitic (extracted array and comparator, schematic switch, estimated route) | 1.49 % of Ctot at tt, 1.38 % at ss_cold, 1.59 % at ff_hot | budget 1.5 % at cap_bcs | dac_step |
| largest DNL of the switching sequence with the weights of the extracted array | 0.086 LSB at tt, 0.079 at ss_cold, 0.094 at ff_hot | at most 0.6 | cdac (`signoff run signoff/sar_cdac.toml`) |
| array area, dummy ring and buses included | 13,213 um² (119.2 by 110.9 um) | | sar_cdac.area_um2 |
| array wiring capacitance | 1,667 fF in all, 22.0 fF from the top plate to vss | | sar_cdac.wiring_fF |
| comparator systematic offset, extracted, worst of 0.5, 0.55 and 0.6 V | 0.012 mV at tt and ss_cold, 0.004 mV at ff_hot | at most 0.5 mV | comparator_offset (`signoff run signoff/sar_comparator.toml`) |
| comparator offset sigma, extracted, 30 fixed seeds | 3.05, 3.12 and 3.19 mV at 0.5, 0.55 and 0.6 V (3.42 to 3.53 mV on the other dies that the same seeds drew on an earlier drawing, see `doc/notes/comparator_layout.md`); change over common mode at most 0.45 mV; largest offset 7.98 mV | 3.5 mV; 2 mV | `signoff sim signoff/sar_comparator.toml comparator_offset --corner tt --samples 30` |
| comparator decision time at 1 mV beyond its offset, 0.5 V, extracted | 4.24 ns at tt, 5.51 ns at ss_cold, 6.14 ns at ss, 1.08 V, 85 C | at most 8 ns | comparator_offset, `signoff sim sweeps/crossings.toml comparator_offset --corner ss_hot` |
| comparator input capacitance in reset, power, extracted | 12.5 fF, 10.7 uW at tt | about 10 fF, about 10 uW | comparator_offset, tt |
| comparator area, preamp and latch | 570 and 161 um² | | `signoff run signoff/sar_comparator.toml` |
| bootstrap device pairs, inputs within 0.05 to 1.05 V, power-up, sine from 200 and 0 ohm, reset in mid-conversion | every pair within vdd | at most vdd | bootstrap_stress, ff_hot and ss, 1.32 V, -20 C |
| bootstrap device pairs, one input at a rail through 200 ohm | Mbottom_in drain to source 1.346 V at ff_hot and 1.356 V at ss, 1.32 V, -20 C; the switch 1.328 and 1.349 V; missed, three attempts each on the return and the turn-on | at most vdd | bootstrap_stress, bootstrap notes |
| bootstrap tracking time constant in the first frame after power-up, power of both switches | 2.95 ns and 8.0 uW at ff_hot, 10.64 ns at ss_cold (over budget, listed in `signoff/pending`) | at most 10 ns; about 8 uW at tt | bootstrap_stress |
| bootstrap third harmonic, full scale at 0.95 MHz | -74.1 dBFS at tt; -75.7 at ss_cold and -72.3 at ff_hot on the 1.6 um array | at most -70 dBFS | bootstrap_distortion, `make sine-corners` |
| comparator input pair across a reset in mid-conversion and over the tracking edge after a full-scale conversion, extracted | 1.294 V gate to drain and 1.237 V drain to source at ff_hot; 1.298 V and 1.273 V at ss, 1.32 V, -20 C | at most vdd | reset_stress, tracking_stress |
| comparator input pair with one input at a rail through 200 ohm, extracted | 1.344 V gate to drain at ff_hot and 1.348 V at ss, 1.32 V, -20 C (missed, three attempts on the schematic); drain to source 1.234 and 1.271 V | at most vdd | a scratch copy of bootstrap_stress that also reads the input pair, on the drawing of commit 04202f5 (`doc/notes/comparator_layout.md`) |
| controller power at tt, routed, eight dc frames | 51.8 uW from OpenSTA with the Liberty as shipped, 40.9 uW from its state-conditioned groups alone, 38.6 uW on the kit's transistors in ngspice | budget 60 uW | `make controller-power`, `make controller-spice` |
| controller bench around the model, both modes, ramp, random inputs, 96 standby and 96 reset holds | 0 failures in 57,465 codes | 0 | logic |
| unknown outputs after reset in Icarus, 664 check instants | 0 | 0 | logic |
| routed controller: violations, setup and hold slack with a 5 % derate | 0; 0.242 ns at the slow corner; 0.104 ns at the fast corner | 0; at least 0; at least 0 | flow |
| CPU time of the full transient of the dc bench | 358 s at tt, 361 s at ss_cold, 352 s at ff_hot, in the CI run | at most 20 minutes at ss_cold | dc |
| CPU time of the model bench | 191 s at tt, 195 s at ss_cold, 191 s at ff_hot, with eight runs at once | | model |

The rows marked missed and every part not built yet are listed in `signoff/pending` with their reasons.
`doc/conversion_read.md` reads two conversions step by step, and `doc/notes/crossings.md` holds the runs at the
crossings of the ranges.

## Blocks

| block | source | ports |
|---|---|---|
| sar_bootstrap | `xschem/sar_bootstrap.sch` | vdd vss smp vin vout |
| sar_cdac | `spice/sar_cdac.spice` (written by `tools/gen_cdac.py`), drawn by `layout/sar_cdac.py` | top bot0..bot42 vss |
| sar_driver | `xschem/sar_driver.sch` and `.sym`, sized by `wp` and `wn` | vref vss in out |
| sar_preamp | `xschem/sar_preamp.sch`, drawn by `layout/sar_comparator.py` | vdd vss clk inp inn outp outn |
| sar_latch | `xschem/sar_latch.sch`, drawn by `layout/sar_comparator.py` | vdd vss clk inp inn q qb |
| sar_comparator | `spice/sar_comparator.spice` | vdd vss clk inp inn outp outn |
| sar_dac | `spice/sar_dac.spice` | vdd vss vref top ctl0..ctl42 |
| sar_adc | `spice/sar_adc.spice` | vdd vss vref vinp vinn smp cmp_clk dac_p0..42 dac_n0..42 cmp_p cmp_n |
| sar_ctrl | `rtl/sar_ctrl.sv`, clock gate `rtl/sar_clock_gate.sv` (sg13g2_lgcp_1 in the flow) | clk rst_n en crs_en cmp_p cmp_n, smp cmp_clk dac_p[42:0] dac_n[42:0] code[9:0] valid |

Each side of the array has 512 units of 1.7 um, every unit its own cap_cmim instance. C2 to C256 are split into an
a-half, at vref while sampling, and a b-half, at vss. The halves of C128 and C256 are split again into binary parts,
so that a later step can move part of them back. C1 and the terminating unit sit at vss while sampling, and the
terminating unit never moves.

| dac index | part | units | sampling state |
|---|---|---|---|
| 0 | C1 | 1 | vss |
| 1 to 12 | C2a, C2b, C4a, C4b up to C64a, C64b | 1, 1, 2, 2 up to 32, 32 | a at vref, b at vss |
| 13 to 19 | C128a parts | 1, 1, 2, 4, 8, 16, 32 | vref |
| 20 to 26 | C128b parts | 1, 1, 2, 4, 8, 16, 32 | vss |
| 27 to 34 | C256a parts | 1, 1, 2, 4, 8, 16, 32, 64 | vref |
| 35 to 42 | C256b parts | 1, 1, 2, 4, 8, 16, 32, 64 | vss |

A high `dac_p[i]` or `dac_n[i]` puts that part's bottom plate at vref. Each control input enters the core through a
kit inverter (sg13g2_inv_1) that drives its own sar_driver, and each driver is sized for its part, so every part
settles in well under the half cycle it is given. `python/sar_analysis/parts.py` holds this table for the scripts.

## Timing and switching

A frame has 16 cycles of the 32 MHz clock. The switches track in cycles 0 to 4, the comparator evaluates while clk is
low in cycles 5 to 14, and cycle 15 holds while the boot capacitors recharge. The controller takes each decision on
the rising edge and moves the drivers right after it, so the array settles for half a cycle while the comparator
resets. The code is registered after the tenth decision and `valid` pulses once a frame, in cycle 15. The drivers
return to the sampling state in cycle 15, while both switches are still off, so each top plate floats back to its own
sample before the switches turn on in cycle 0. The C256 parts return at the start of cycle 15 and the rest on its
falling edge. A plate sampled at 0 V then dips 9 to 31 mV below ground in the return, where it dipped 0.12 to
0.24 V with every part returning at once (bootstrap notes).

After the first decision each step moves the differential top-plate voltage towards zero by 256, 128 and so on down to
1 unit. For 2 units or more the higher side moves down by half the weight and the lower side up by the same amount,
so the common mode at the comparator stays at the input common mode. Each side first moves back a C128 or C256 part
of the right size that an earlier step moved the other way (correlated reversed switching), and otherwise takes the
fresh half of the capacitor of that weight. The last step moves one side by one unit. Of two candidate parts the
C128 part is reversed first, and of two one-unit parts the lower dac index.

Reset, and standby with `en` low, are a hold: `smp` and `cmp_clk` go low and every driver returns to the sampling
state at once, so a hold entered in mid-conversion brings each top plate back to its sampled input. The hold is the
hold cycle, cycle 15, and the first rising clock edge after it ends starts tracking. After power-up, hold reset for
at least 11 cycles, so that the boot capacitors charge before the first tracking phase. With `crs_en` low the controller switches plainly: the higher side lowers the fresh a-half of
each weight and the lower side raises the fresh b-half, and no part is reversed.

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz conversion clock, 16 cycles a frame |
| rst_n | in | asynchronous reset, active low |
| en | in | low holds the converter in standby, as reset does |
| crs_en | in | high for correlated reversed switching, low for plain switching |
| cmp_p, cmp_n | in | comparator latch outputs, cmp_p high when top_p is above top_n |
| smp | out | tracking, high in cycles 0 to 4 |
| cmp_clk | out | comparator clock, the inverted clock in cycles 5 to 14 |
| dac_p[42:0], dac_n[42:0] | out | part controls, high puts the bottom plate at vref |
| code[9:0], valid | out | code of the last frame, and a one-cycle pulse when it changes |

The controller holds no register for a part. The dac controls are decoded from the nine decisions and the step
counter, so only the 4-bit counter and three control flip-flops see every clock edge. The decisions are clocked
through one sg13g2_lgcp_1 in the decision cycles and the code through another once a frame.

## Real-number model

`model/sar_core_model.sv` is a real-number model of the analog core with the ports of sar_adc and the slope of each
input, so `rtl/sar_ctrl.sv` runs around it unchanged in `model/sar_model_tb.sv` (Verilator, `make model`). It holds
each input with the switch's sampled error at that input and slope and with kT/C, moves each top plate by vref times the step gain a w_i / 512 of every part that has left its
sampling state, and decides on the top-plate difference less the comparator's offset at that common mode, plus its
noise. The model, dc and sine benches measure every parameter at the run's corner and seed and write it to
`model_params.txt` in the run folder, naming the deck that gave it. The sine bench converts its eight samples on the
model too, each with its input and slope at the transistors' sampling instant.

| parameter | measured by |
|---|---|
| part weights w_i, coupling included | the cdac deck on the extracted array, mismatch left out, then scaled by this seed's unit draws |
| attenuation a = Ctot/(Ctot + Cp) | the C256 halves switched on a held top plate of the whole core (`benches/core_params.sp`) |
| switch's sampled error against input and its slope | a 1.0 MHz full-scale sine tracked by the whole core through 200 ohm and sampled at 16 phases, fitted as a cubic in the input plus the slope times a quadratic |
| comparator offset at 0.5, 0.55 and 0.6 V | a bisection on held top plates of the whole core |
| comparator noise | the frozen-evaluation .noise deck, nominal devices, an estimate |
| unit sigma | the 512 units of the extracted array with the mismatch section on |

The core deck instantiates the core first, as the full transients do, so its devices take the conversions' mismatch
draws. `doc/notes/model.md` describes the benches and the failures met while building them.

## Running it

You need ngspice with OSDI and XSPICE, Verilator, Icarus Verilog, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`
(default `/opt/pdk`), Python 3 with numpy (the layout script needs the klayout module, the tests pytest and the
plots matplotlib), and `signoff`, the sign-off tool that this project needs.

| command | what it does |
|---|---|
| `make sim` | netlists the xschem leaves, builds the controller for d_cosim, runs the eight DC conversions at typical and prints the codes |
| `make model` | builds the real-number model bench (`build/model/sar_model`) with Verilator |
| `make check-sequence` | converts every mid-code input at three common modes in both modes with the controller around an ideal array in Icarus, and checks codes, reversals, common mode, reset and standby |
| `make logic` | builds the self-checking controller bench around the model (Verilator) and the reset test (Icarus) that the logic bench runs |
| `make flow` | routes the controller through the kit's stock OpenROAD flow into `build/flow` (`flow/run_flow.sh`) |
| `make controller-power` | simulates eight frames of the routed controller in Icarus and prints its power at typical by group, in both readings of the Liberty |
| `make layout` | draws the capacitor array into `build/layout/sar_cdac.gds` and the comparator's two leaves into `build/layout/sar_preamp.gds` and `sar_latch.gds` (needs Python with the klayout module, `PYTHON_EXE`) |
| `make test` | builds the same, runs the sequence check and the Python tests, then `signoff run` on `signoff/sar_adc.toml`, `signoff/sar_cdac.toml` and `signoff/sar_comparator.toml`, and prints the pending list |
| `make crossings` | runs the shortest bench of each block and the dc bench at the crossings of the ranges, and the comparator benches at ss, 1.08 V, 85 C, outside CI |
| `make sine-corners` | runs the sine bench and bootstrap_distortion at ss_cold and ff_hot, outside CI |
| `make controller-spice` | runs the routed controller on the kit's cell netlists in ngspice for eight frames at tt and prints its power beside OpenSTA's two readings, outside CI (about an hour) |
| `make plots` | runs the model, comparator_noise and dc benches under `build/plots` and draws the datasheet's plots into `doc/img`, outside CI |
| `make mode-power` | runs the core in plain mode and in standby at tt and prints its power and codes, outside CI |
| `make layout-image` | draws the pictures of the array and the comparator into `doc/img` |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run
ends SIGNOFF OPEN at best. `signoff/sar_cdac.toml` holds the drawn array's DRC, LVS, extraction and its own row, the
largest DNL of the switching sequence with the extracted weights at tt, ss_cold and ff_hot, and ends SIGNOFF PASS.
`signoff/sar_comparator.toml` holds the drawn comparator's DRC, LVS and extraction and its own rows, its systematic
offset on the nominal draw (at most 0.5 mV) and its noise estimate (at most 450 uV rms) at the same corners, with
the planted layout fault that gives outp a longer route. The converter's configuration simulates the extracted
array and comparator in every bench, the comparator_noise row included.

## Documents

- `doc/datasheet.md` is the converter's datasheet.
- `doc/design_review.rst` holds the findings of the design review with the test or run that covers each.
- `doc/conversion_read.md` reads two conversions of the dc bench step by step.
- `doc/notes/` holds a short note on each design failure met on the way, with its cause and fix, the drawn array
  (`doc/notes/cdac_layout.md`), the drawn comparator (`doc/notes/comparator_layout.md`), the real-number model and its parameters (`doc/notes/model.md`), the runs at the
  crossings of the ranges (`doc/notes/crossings.md`) and the sine at the slow and fast corners
  (`doc/notes/sine_corners.md`).
- `doc/img/` holds the datasheet's plots, each drawn by a make target from a run (`make plots`, `make
  layout-image`).
