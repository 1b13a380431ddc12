# Crossings of the ranges

The shortest bench of each block and the dc bench were run once, outside CI, at the crossings that the operating
ranges allow and that no corner of the sign-off covers. `make crossings` runs them, each in its own folder under
`build/crossings/`. Every figure below comes from the schematic with estimated wire loads, on the nominal mismatch
draw.

| crossing | how it is run |
|---|---|
| ss, -20 C, 1.32 V | `signoff sim signoff/sar_adc.toml BENCH --corner ss_cold --at vdd=1.32` |
| ff, 85 C, 1.08 V | `signoff sim signoff/sar_adc.toml BENCH --corner ff_hot --at vdd=1.08` |
| ss, -20 C, 1.08 V with fast passives (res and cap bcs) | `signoff sim sweeps/crossings.toml BENCH --corner ss_passives_fast` |
| ff, 85 C, 1.32 V with slow passives (res and cap wcs) | `signoff sim sweeps/crossings.toml BENCH --corner ff_passives_slow` |

`sweeps/crossings.toml` includes the converter's configuration and adds the two passive corners and ss_hot (ss,
1.08 V, 85 C with slow passives), so it is not run by CI. The comparator benches alone run at ss_hot, where the
comparator decides slowest: 5.37 ns at 1 mV beyond its offset at 0.5 V (budget 8 ns) and 267 uV rms of noise, an
estimate from .noise (limit 450 uV), from `make crossings` on the schematic.

## Results

| bench | figure | ss, 1.32 V | ff, 1.08 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| dac_step | top-node parasitic (% of Ctot) | 1.37 | 1.43 | 1.45 | 1.36 |
| dac_step | settling of a 129-unit step to 0.25 mV (ns) | 2.17 | 1.23 | 1.84 | 1.57 |
| comparator_offset | decision time at 1 mV beyond the offset, 0.5 V (ns) | 4.73 | 3.40 | 4.28 | 3.71 |
| comparator_offset | input capacitance in reset, 0.5 V (fF) | 8.82 | 9.19 | 8.89 | 9.14 |
| comparator_offset | power (uW) | 13.6 | 7.6 | 6.4 | 14.3 |
| bootstrap_stress | worst pair above vdd (mV) | 0.16 | 0.12 | 0.19 | 0.07 |
| bootstrap_stress | tracking time constant (ns) | 2.55 | 3.05 | 4.00 | 2.57 |
| bootstrap_stress | power of both switches (uW) | 5.8 | 4.6 | 3.9 | 7.0 |
| dc | conversions of the eight inputs | 8 | 8 | 8 | 8 |
| dc | linearity (LSB) | 0.40 | 0.40 | 0.40 | 0.40 |
| dc | gain error (%) | 1.41 | 1.41 | 1.41 | 1.41 |
| dc | common-mode spread at the decisions (mV) | 2.06 | 2.08 | 2.10 | 2.06 |
| dc | CPU seconds | 838 | 735 | 804 | 778 |

Every block works at every crossing. The only figure outside a budget is the switch's drain-to-bulk pair, 0.07 to
0.19 mV above vdd while the bench holds a top plate at exactly vdd, the same case as at the sign-off corners, which
stays listed in `signoff/pending`.

## Full transients stopped in the isolation diodes

The first dc runs at ff, 1.08 V and at ss with the fast passives stopped at the start of a tracking phase with a too
small time step in an isolation-well diode of the bootstrap. The solver settings of the converter's configuration
were mended (see the bench notes), and the runs above are the repeated ones.
