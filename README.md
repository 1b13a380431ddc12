# dibber-sar

dibber-sar is a 10-bit, 2 MS/s differential SAR ADC for IHP SG13G2, built for the multiplexed readout of a sensor
and imaging chip. It samples on the top plates of two split binary cap_cmim arrays through bootstrapped switches and
resolves one bit per cycle of a 32 MHz clock with a dynamic comparator. After the first decision the controller
reverses capacitors that were already switched, where one of the needed weight is available (correlated reversed
switching, CRS), so that their mismatch errors cancel and the 1.4 um unit is set by kT/C, comparator noise and the
top-node parasitic rather than by matching. The analog blocks use 1.2 V sg13_lv devices, and the controller is
synthesisable SystemVerilog for sg13g2_stdcell.

```
 vinp --[sar_bootstrap]--+-- top_p -----------------+
                         |  sar_cdac p (512 units)  +--[sar_preamp]--[sar_latch]-- cmp_p, cmp_n --+
 vinn --[sar_bootstrap]--+-- top_n -----------------+                                              |
                         |  sar_cdac n (512 units)                                                 |
                         +-- 2 x 24 sar_driver (vref/vss) <-- sg13g2_inv_1 <-- dac_p, dac_n <--[sar_ctrl]
                             smp, cmp_clk <--------------------------------------------+   clk, rst_n in
                                                                                            code[9:0], valid out
```

This is the first cut of the whole converter at the typical corner. Every analog block is transistors on the
schematic with estimated wire loads, and the controller runs inside ngspice through d_cosim. Corners, mismatch, the
drawn array, the real-number model and the controller's flow come next, and everything not met or not built yet is
listed in `signoff/pending`.

## Results at typical

Every figure below comes from the schematic (no figure comes from the model or a layout yet), at tt, 1.2 V and 27 C
unless the run says otherwise. Each names the bench that made it, in a whole
`signoff run signoff/sar_adc.toml` or in `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` for the benches that
no row uses.

| figure | value | limit | run |
|---|---|---|---|
| conversions of the eight DC inputs, first after reset included | 8 at tt, ss_cold and ff_hot | at least 8 | dc |
| comparator input-referred noise, an estimate from .noise | 322 uV rms at tt, 398 at ff_hot, worst at 1.1 V common mode | at most 450 | comparator_noise |
| largest distance from the best-fit line, eight DC inputs | 0.40 LSB at tt, 0.46 at ff_hot | at most 2 | dc |
| gain error, untrimmed | 1.71 % at tt, 1.70 at ff_hot | within 2 % | dc |
| offset, untrimmed | 0 LSB at tt, -0.125 at ff_hot | within 6 LSB | dc |
| linearity and offset on two fixed-seed mismatch draws | 0.58 and 2.67 LSB, offset 2.63 and 10.25 LSB (missed) | 2 LSB, 6 LSB | dc, tt samples 1 and 2 |
| sine error, eight samples at 0.95 MHz, 0.96 V peak differential | 0.50 LSB | at most 1.5 | sine, tt |
| core power from vdd and vref, without the controller | 13.8 uW from vdd and 1.6 uW from vref | total at most 120 (controller not counted yet) | dc, tt |
| CRS reversals in the eight conversions | 40 | | dc, tt |
| code at 0 V differential input | 511 | 511 or 512 | zero, tt |
| top-node step of C256 against ideal | 98.61 % | | dac_step, tt |
| comparator offset change over 0.55 to 1.05 V common mode | below 0.1 mV nominal; 5.5, 0 and 0.7 mV on three mismatch draws (missed) | at most 2 mV | comparator_offset, tt |
| comparator decision time at 1 mV beyond its offset | 7.1 ns | at most 8 ns at ss_cold | comparator_offset, tt |
| worst terminal pair of the bootstrap devices | 1.350 V at ff_hot, 1.367 V at ss, 1.32 V, -20 C (missed) | at most 1.32 V | bootstrap_stress |
| CPU time of one full transient, eight runs sharing 8 cores | 150 s at tt, 147 s at ss_cold | at most 20 minutes at ss_cold | dc |

The rows marked missed, the power row and every part not built yet are listed in `signoff/pending` with their reasons.
`doc/conversion_read.md` shows two conversions read step by step from the dc bench, CRS reversals included.

## Blocks

| block | source | ports |
|---|---|---|
| sar_bootstrap | `xschem/sar_bootstrap.sch` | vdd vss smp vin vout |
| sar_cdac | `spice/sar_cdac.spice` (written by `tools/gen_cdac.py`) | top bot0..bot23 vss |
| sar_driver | `xschem/sar_driver.sch` | vref vss in out |
| sar_preamp | `xschem/sar_preamp.sch` | vdd vss clk inp inn outp outn |
| sar_latch | `xschem/sar_latch.sch` | vdd vss clk inp inn q qb |
| sar_comparator | `spice/sar_comparator.spice` | vdd vss clk inp inn outp outn |
| sar_dac | `spice/sar_dac.spice` | vdd vss vref top ctl0..ctl23 |
| sar_adc | `spice/sar_adc.spice` | vdd vss vref vinp vinn smp cmp_clk dac_p0..23 dac_n0..23 cmp_p cmp_n |
| sar_ctrl | `rtl/sar_ctrl.sv` | clk rst_n cmp_p cmp_n, smp cmp_clk dac_p[23:0] dac_n[23:0] code[9:0] valid |

A high `dac_p[i]` or `dac_n[i]` puts that part's bottom plate at vref. Each control input enters the core through a
kit inverter (sg13g2_inv_1) that drives its sar_driver, so the two inversions make a high bit raise the part and reset
leaves every plate at vss. The array parts are C1 to C64 (dac index 0 to 6), the C128 split into parts of 1, 1, 2, 4,
8, 16, 32 and 64 units (7 to 14), the C256 split into parts of 1, 1, 2, 4, 8, 16, 32, 64 and 128 units (15 to 23), and
one terminating unit at vss.

## Timing

A frame has 16 cycles of the 32 MHz clock. The switches track in cycles 0 to 4, the comparator evaluates while clk is
low in cycles 5 to 14, and cycle 15 holds while the boot capacitors recharge. The controller takes each decision on
the rising edge and moves the drivers right after it, so the array settles for half a cycle while the comparator
resets. The code is registered after the tenth decision and `valid` pulses once a frame. Reset is a hold (`smp`,
`cmp_clk` and every driver low), and the sequencer resumes at cycle 15.

## Running it

You need ngspice with OSDI and XSPICE, Verilator, xschem, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 (the analysis uses only its standard library, and the tests need pytest), and `signoff`, the sign-off tool that this project needs. Two commands do all the set-up:

| command | what it does |
|---|---|
| `make sim` | netlists the xschem leaves, builds the controller for d_cosim, runs the eight DC conversions at typical and prints the codes |
| `make test` | builds the same, runs the Python tests and `signoff run signoff/sar_adc.toml`, then prints the pending list |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run
ends SIGNOFF OPEN at best.

## Documents

- `doc/design_review.rst` holds the findings of the design review with the test or run that covers each.
- `doc/notes/` holds a short note on each design failure met on the way, with its cause and fix.
