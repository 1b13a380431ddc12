# Reading one conversion

Each full transient of the dc bench writes `dc_record.txt` beside its log, with the comparator output, both top plates
and all 86 control bits. You can read any frame of it step by step:

```
python3 -m sar_analysis.steps build/signoff/sar_adc/spec/dc/tt/dc_record.txt 1.2 31.25e-9 FRAME
```

For each decision the reader lists the parts that moved on the following clock edge (side, part and direction, with
`r` where a part returns to its sampling state, a CRS reversal), the change of the differential top-plate voltage in
LSB, the weight moved in units and the top plates' common mode before the step. Both plates are taken late in the
comparator's reset half cycles, so that no reading carries kickback. A step that moves the difference away from zero
is counted in `steps_away_from_zero`. `tools/plot_conversion.py` draws both plates of one frame with the common mode
at each decision, as in `doc/img/conversion_tt.png`.

![Top plates of frame 0 at tt](img/conversion_tt.png)

The tables come from the dc bench at tt on the schematic, in `signoff run signoff/sar_adc.toml --only spec` of the
commit that brought the split-capacitor switching. The plot comes from `make plot-conversion`, the dc bench at tt
with the extracted array on the commit that brought the two-step return of the hold cycle, whose full transients
start from power-up with both top plates at 0 V. That run gave the same codes in both frames read here. Every step moves the difference towards zero by its
weight times 0.986, the top-node attenuation that also sets the 1.41 % gain error, and the common mode stays within
2.1 mV of the 0.55 V input common mode in all 80 decisions of the run.

## Frame 0, input 0.875 V

This is the first conversion after reset. In the run of the tables it started with the boot capacitors discharged and
the top plates at 0 V and vdd. The p side stays higher for four decisions, so the fresh halves move: the a-halves of C256, C128, C64 and C32
down on the p side and the b-halves up on the n side, each side by half the weight. When the n side passes the p side
in step 5, the C128 parts of 8, 4 and 2 units that step 2 moved are moved back on both sides. The two-unit step takes
the fresh C2 halves, and the one-unit step raises C1 on the lower side alone, since no one-unit part moved earlier.
The code is 966.

| step | decision | parts moved | top step (LSB) | weight moved (units) | common mode (mV) |
|---|---|---|---|---|---|
| 1 | p higher | p.C256a.0- p.C256a.1- p.C256a.2- p.C256a.3- p.C256a.4- p.C256a.5- p.C256a.6- p.C256a.7- n.C256b.0+ n.C256b.1+ n.C256b.2+ n.C256b.3+ n.C256b.4+ n.C256b.5+ n.C256b.6+ n.C256b.7+ | -252.43 | -256 | 549.3 |
| 2 | p higher | p.C128a.0- p.C128a.1- p.C128a.2- p.C128a.3- p.C128a.4- p.C128a.5- p.C128a.6- n.C128b.0+ n.C128b.1+ n.C128b.2+ n.C128b.3+ n.C128b.4+ n.C128b.5+ n.C128b.6+ | -126.20 | -128 | 548.8 |
| 3 | p higher | p.C64a- n.C64b+ | -63.09 | -64 | 548.7 |
| 4 | p higher | p.C32a- n.C32b+ | -31.54 | -32 | 548.7 |
| 5 | n higher | p.C128a.4+r n.C128b.4-r | 15.77 | 16 | 548.7 |
| 6 | n higher | p.C128a.3+r n.C128b.3-r | 7.89 | 8 | 548.7 |
| 7 | n higher | p.C128a.2+r n.C128b.2-r | 3.94 | 4 | 548.7 |
| 8 | p higher | p.C2a- n.C2b+ | -1.97 | -2 | 548.7 |
| 9 | p higher | n.C1+ | -0.99 | -1 | 548.7 |
| 10 | n higher | none | -0.00 | 0 | 549.6 |

## Frame 1, input -0.125 V

The n side is higher at the first decision, and the p side higher at the second, so every step from the second on
finds a C256 part that the first step moved and moves it back: 64, 32, 8, 4, 2, 1 and 1 units, 13 reversals in all.
The one-unit step lowers the raised one-unit C256b part on the higher p side and leaves the n side alone. The code is
447.

| step | decision | parts moved | top step (LSB) | weight moved (units) | common mode (mV) |
|---|---|---|---|---|---|
| 1 | n higher | p.C256b.0+ p.C256b.1+ p.C256b.2+ p.C256b.3+ p.C256b.4+ p.C256b.5+ p.C256b.6+ p.C256b.7+ n.C256a.0- n.C256a.1- n.C256a.2- n.C256a.3- n.C256a.4- n.C256a.5- n.C256a.6- n.C256a.7- | 252.39 | 256 | 549.3 |
| 2 | p higher | p.C256b.7-r n.C256a.7+r | -126.20 | -128 | 549.0 |
| 3 | p higher | p.C256b.6-r n.C256a.6+r | -63.09 | -64 | 548.9 |
| 4 | n higher | p.C32b+ n.C32a- | 31.54 | 32 | 548.9 |
| 5 | p higher | p.C256b.4-r n.C256a.4+r | -15.77 | -16 | 548.9 |
| 6 | p higher | p.C256b.3-r n.C256a.3+r | -7.89 | -8 | 548.9 |
| 7 | p higher | p.C256b.2-r n.C256a.2+r | -3.94 | -4 | 548.9 |
| 8 | p higher | p.C256b.0-r n.C256a.0+r | -1.97 | -2 | 548.9 |
| 9 | p higher | p.C256b.1-r | -0.99 | -1 | 548.9 |
| 10 | p higher | none | 0.00 | 0 | 547.9 |
