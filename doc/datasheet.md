# dibber-sar datasheet

dibber-sar is a 10-bit, 2 MS/s differential SAR ADC for IHP SG13G2, for the multiplexed readout of a sensor and
imaging chip. It samples each input on the top plate of a split-capacitor cap_cmim array of 512 units through a
bootstrapped switch, resolves one bit per cycle of a 32 MHz clock with a dynamic preamplifier and latch, and moves
back parts that an earlier step switched (correlated reversed switching, CRS), so that the unit is sized by kT/C
and comparator noise rather than by matching. The analog core uses 1.2 V sg13_lv devices, and the controller is
synthesisable SystemVerilog on sg13g2_stdcell. Gain and offset are untrimmed.

## Key parameters

Typical figures are at tt, 1.2 V, 27 C. Minimum and maximum are over the sign-off corners tt, ss_cold (ss, 1.08 V,
-20 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives) unless the row says otherwise. The source column
says whether a figure comes from the real-number model, the extracted layout (the capacitor array and the
comparator extracted, the switches and drivers on the schematic with estimated wire loads) or the schematic, and the
run column names the run. Runs named `sim` are `signoff sim signoff/sar_adc.toml BENCH --corner CORNER --samples 0`
on the nominal mismatch draw, made on the tree of commit 346fb70, except `sim dc` and `sim sine`, which are the nominal
runs of the same decks in that commit's clean-clone CI run.
The model rows cover 200 model mismatch draws in each run.

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| resolution | | 10 | | bit | design | |
| conversion rate (32 MHz clock, 16 cycles a frame) | | 2 | | MS/s | design | |
| supply vdd | 1.08 | 1.2 | 1.32 | V | design | |
| reference vref | | 1.0 | | V | design | |
| temperature | -20 | 27 | 85 | C | design | |
| full scale, differential | -1.0 | | 1.0 | V | design | |
| LSB | | 1.953 | | mV | design | |
| input common mode | 0.5 | 0.55 | 0.6 | V | design, offset measured at these three | model bench |
| input range of each side for device voltages within vdd | 0.05 | | 1.05 | V | extracted layout | bootstrap_stress, ff_hot and ss 1.32 V -20 C |
| sampling capacitance of each side (512 units of 1.7 um) | | 2.36 | | pF | schematic units with the kit's mismatch draws | unit draws in the model bench's core deck, tt |
| gain error, untrimmed | 1.41 | 1.41 | 1.71 | % | extracted layout | sim dc |
| offset, untrimmed, nominal draw | 0 | 0 | 0 | LSB | extracted layout | sim dc |
| largest distance of eight DC inputs from their best-fit line | 0.40 | 0.40 | 0.40 | LSB | extracted layout | sim dc |
| model against transistor codes, eight DC inputs | 0 | 0 | 0.94 | LSB rms | model and extracted layout | sim dc |
| eight samples of a 0.95 MHz sine, 0.96 V peak, from the best-fit ideal codes, tt | | 0.44 | | LSB | extracted layout | sim sine |
| DNL, worst of 200 mismatch draws, best fit | 0.38 | 0.38 | 0.40 | LSB | model | sim model |
| INL, worst of 200 mismatch draws, best fit | 0.29 | 0.29 | 0.43 | LSB | model | sim model |
| draws within 0.6 LSB DNL and 0.8 LSB INL, of 200 | 200 | 200 | | | model | sim model |
| SNDR, 0.96 V peak at 995.6 kHz, worst of three phases | 60.06 | 60.80 | 60.84 | dB | model | sim model |
| SFDR, same sine, worst of three phases | 69.2 | 73.0 | 73.0 | dB | model | sim model |
| ENOB, from the SNDR | 9.68 | 9.81 | 9.81 | bit | model | sim model |
| INL sigma with CRS over plain switching, same draws | 0.63 | 0.63 | 0.79 | | model | sim model |
| comparator input-referred noise, worst of 0.5 to 0.6 V, an estimate from .noise | 188 | 216 | 275 | uV rms | extracted layout | sim model (its noise deck) |
| comparator systematic offset, worst of 0.5 to 0.6 V | | 0.012 | 0.012 | mV | extracted layout | `signoff run signoff/sar_comparator.toml` |
| comparator offset sigma over 30 fixed seeds, 0.5 to 0.6 V | 3.05 | 3.12 | 3.19 | mV | extracted layout | comparator_offset, tt, 30 samples |
| comparator decision time at 1 mV beyond its offset, 0.5 V | | 4.24 | 6.14 (ss, 1.08 V, 85 C) | ns | extracted layout | comparator_offset, `sweeps/crossings.toml` |
| third harmonic of the sampled sine, switch alone | | -74.1 | | dBFS | schematic | bootstrap_distortion, tt |
| total power, reference and controller included | | 73.9 | | uW | extracted layout and routed netlist | sim dc, tt |
| capacitor array area, one side, dummy ring and buses included | | 13,213 | | um² | layout | `signoff run signoff/sar_cdac.toml` |
| comparator area, preamp and latch | | 731 | | um² | layout | `signoff run signoff/sar_comparator.toml` |

The sine at ss_cold and ff_hot and the switch's third harmonic there were last run on the 1.6 um array with the
schematic comparator (`make sine-corners` on the commit that brought the tracked-sine switch error): 1.64 LSB at
ss_cold (the first conversion after power-up, see Timing) and 0.61 at ff_hot, and -75.7 and -72.3 dBFS.

The whole `.ci/run` on a clean clone of commit 346fb70, with an empty HOME and only PATH, HOME and PDK_ROOT set,
took 17.1 minutes on 8 cores and 100 CPU minutes (user and system), and ended SIGNOFF PASS for sar_adc, sar_cdac and
sar_comparator with every planted fault caught. It runs the dc and noise decks above at the three corners and the
sine at tt, and adds fixed mismatch seeds. On its four dc draws at tt every code lay on the best-fit line (0 LSB),
the gain error was 1.5625 % on each and the offset -1.5 to 2.5 LSB. On its model seeds the lowest SNDR was 59.96 dB
(ff_hot, seed 2), every draw count was 200 of 200 and the INL sigma ratio at most 0.83.

The power row takes the controller from OpenSTA on its routed netlist with the kit's Liberty as shipped (51.8 uW).
The same netlist on the kit's transistors in ngspice draws 38.6 uW over eight frames (`make controller-spice`),
and OpenSTA without the flip-flops' unconditioned clock-pin group gives 40.9 uW, so the figure above is conservative
by 11 to 13 uW.

## Pins

| port | direction | function |
|---|---|---|
| vinp, vinn | analog in | differential input, sampled on the falling edge of smp |
| vref | analog in | 1.0 V reference for the array's drivers |
| vdd, vss | supply | 1.2 V core supply and ground |
| clk | in | 32 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| en | in | low holds the converter in standby |
| crs_en | in | high for correlated reversed switching, low for plain switching |
| code[9:0] | out | offset-binary code of the last frame, 512 at zero differential input |
| valid | out | one-cycle pulse when a new code is registered |

smp, cmp_clk, cmp_p, cmp_n and the 86 dac controls run between the controller and the core and are not pins of the
macro. The codes reach 0 and 1023 a little inside -1.0 and +1.0 V differential, because the top-node parasitic
narrows the range to 2.0 V/(1 + Cp/Ctot), which is the gain error above.

## Timing

A frame has 16 cycles of clk. The switches track in cycles 0 to 4 (156 ns), the comparator takes one decision per
cycle in cycles 5 to 14, and cycle 15 holds while the boot capacitors recharge. The input is sampled where smp falls,
at the start of cycle 5. The code is registered at the start of cycle 15 and valid pulses in that cycle, so a code
appears 10 cycles (312.5 ns) after its sampling instant and one frame (500 ns) after the previous code. The drivers
return to their sampling state in cycle 15, while both switches are off: the C256 parts at its start and the rest
on its falling edge.

After power-up, hold rst_n low for at least 11 clock cycles (344 ns) once the supplies have settled, so that the boot
capacitors charge before the first tracking phase. The benches hold reset for 20 ns from empty boot capacitors: the
first conversion after that start stays within the DC limits at every corner, but at ss_cold it converted the first
sample of the sine 2 codes low (`doc/notes/sine_corners.md`). When rst_n rises, the controller is in the hold cycle,
and the next rising clock edge starts tracking.

## Modes

| mode | how | what it does |
|---|---|---|
| CRS | crs_en high | each step first moves back a C128 or C256 part of its size that an earlier step moved the other way, so that the mismatch of that part cancels |
| plain | crs_en low | each step moves fresh halves and never reverses a part |
| standby | en low | smp and cmp_clk low, every driver in its sampling state, the boot capacitors kept charged; the frame resumes at the hold cycle when en rises |
| reset | rst_n low | the same hold as standby, with the code and valid cleared |

A standby or reset entered in mid-conversion returns each top plate to its sampled input, so leaving it moves no
plate. The frame that was interrupted gives no code.

## Power by block

The figures are at tt, 1.2 V, 27 C, from `sim dc` over eight conversions after reset, in the CI run of commit
346fb70. The core's figures come from the supply currents of the full transient, with the
extracted array and comparator, and the controller's from OpenSTA on its routed netlist with activity from the same eight frames in Icarus.

| block | power (uW) |
|---|---|
| core from vdd (comparator, both switches, the drivers' input inverters) | 15.1 |
| core from vref (the array's drivers) | 7.0 |
| controller, OpenSTA with the Liberty as shipped | 51.8 |
| total | 73.9 |

The controller's own budget is 60 uW. By group it draws 17.2 uW in the step counter and control flip-flops (the
falling-edge flip-flop of the two-step return among them), 6.0 uW in the decisions, 1.5 uW in the code register,
10.7 uW in the decode logic, 8.0 uW in the clock tree, 3.4 uW in the three clock gates, 3.6 uW in hold repair cells
and 1.5 uW in port buffers (`make controller-power`).

## Power by mode

The core's power in plain mode and in standby comes from one full transient at tt on transistors, with the extracted
array and comparator and the other blocks on the schematic, in `signoff sim signoff/sar_adc.toml mode_power --corner tt
--samples 0` (`make mode-power`) on commit 346fb70. It converts the eight inputs of the dc bench with
crs_en low, from the same power-up state and at the same instants, and then holds en low. The plain-mode codes equal
those of `sim dc` at tt, and no part is reversed. The standby figures are averaged from 300 to 700 ns after en
falls, by which time the vdd power changes by less than 0.01 uW in 100 ns. The CRS row is `sim dc` at tt on the same
tree, which gives the core figures of Power by block again.

| mode | core from vdd (uW) | core from vref (uW) | run |
|---|---|---|---|
| CRS (crs_en high), eight DC inputs | 15.1 | 7.0 | sim dc |
| plain (crs_en low), the same eight inputs | 15.3 | 9.5 | sim mode_power |
| standby (en low) | 5.1 | 0.0002 | sim mode_power |

In plain mode the reference draws 37 % more than with CRS. In standby nearly all of the vdd power flows through the
bias chains of the two switches, and the drivers draw only leakage from vref. smp and cmp_clk stay low, no dac
control moves, and each top plate holds within 0.22 mV. The controller's three clock gates stay closed in standby,
so its decision and code registers are not clocked, but the step counter and the three control flip-flops still see
every clock edge and hold their state. The controller's standby power has not been measured.

## Curves

The transfer and linearity plots come from the real-number model, with the parameters that `sim model` measured at
tt and one mismatch draw converted in both switching modes (`make plot-model`).

![Model transfer curve and its distance from the ideal codes, CRS and plain switching](img/model_transfer.png)

![Model DNL and INL of one mismatch draw in both modes](img/model_dnl_inl.png)

The spectrum is the model's 4096-point coherent sine near Nyquist at tt, the worst of the three start phases
(`make plot-model`).

![Model spectrum of a 995.6 kHz sine at 0.96 V peak](img/model_spectrum.png)

The comparator noise comes from the extracted comparator's .noise deck swept over the common mode at each corner, an
estimate (`make plot-noise`).

![Comparator input-referred noise against common mode at tt, ss_cold and ff_hot](img/comparator_noise_cm.png)

The conversion shows both top plates of the first frame of `sim dc` at tt, with the extracted array and comparator,
on the commit that drew the comparator (`make plot-conversion`). The plates start from the power-up
state, track the input, and step towards each other while the common mode stays at the input's. At the right, in
the hold cycle, the C256 parts take each plate about half way back to its sample and the rest of the parts finish the
return on the falling edge.

![Top plates of one conversion, extracted array](img/conversion_tt.png)

The array layout of one side, drawn by `layout/sar_cdac.py`, and the comparator, drawn by `layout/sar_comparator.py`
with the latch on the preamp's top edge (`make layout-image`).

![Capacitor array layout](img/sar_cdac_layout.png)

![Comparator layout](img/sar_comparator_layout.png)

## Limits of use

Keep each input within 0.05 to 1.05 V. An input driven to a rail through the source impedance converts to the end
code, but some pairs then exceed vdd for a fraction of a nanosecond in each frame: in the sampling switch's cell
Mbottom_in up to 1.357 V and the switch up to 1.351 V from drain to source at ss, 1.32 V, -20 C, and the comparator's
input pair up to 1.350 V from gate to drain at ff_hot. Both stresses are listed in `signoff/pending`. The comparator's input pair also reaches 1.34 V from drain to source at the end of every
evaluation at the fast and high-supply corners, listed there too.
