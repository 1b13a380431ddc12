# Reading one conversion

Each full transient of the dc bench writes `dc_steps.txt` beside its log, with the comparator output, both top plates
and all 48 control bits. You can read any frame of it step by step:

```
python3 -m sar_analysis.steps build/signoff/sar_adc/spec/dc/tt/dc_steps.txt 1.2 31.25e-9 FRAME
```

For each decision the reader lists the parts that moved on the following clock edge and the change of the
differential top-plate voltage in LSB, both plates taken late in the comparator's reset half cycles so that no
reading carries kickback. A step that moves the difference away from zero is counted in `steps_away_from_zero`.

The tables below come from the dc bench at tt on the schematic, in a whole `signoff run` of the commit that added the
bootstrap switch and the comparator. Frame 0 is the first conversion after reset (0.875 V), which starts with the boot capacitors discharged and the
top plates at 0 V and vdd. The p side is higher at the first decision, so only the n side moves: fresh capacitors
rise while the p side stays higher, and the C128 parts raised in step 2 are lowered again (n12, n11, n10) when the
n side has passed the p side. Frame 3 (-0.625 V) moves only the p side and reverses C128 parts in steps 3, 5, 6, 7
and 9. Every step moves the difference towards zero by its weight times 0.982, the top-node attenuation that also
sets the 1.7 % gain error.

## Frame 0, input 0.875 V

| step | decision | parts moved | top step (LSB) | weight moved (units) |
|---|---|---|---|---|
| 1 | p higher | n15+ n16+ n17+ n18+ n19+ n20+ n21+ n22+ n23+ | -251.31 | -256 |
| 2 | p higher | n7+ n8+ n9+ n10+ n11+ n12+ n13+ n14+ | -125.70 | -128 |
| 3 | p higher | n6+ | -62.86 | -64 |
| 4 | p higher | n5+ | -31.43 | -32 |
| 5 | n higher | n12- | 15.72 | 16 |
| 6 | n higher | n11- | 7.86 | 8 |
| 7 | n higher | n10- | 3.93 | 4 |
| 8 | p higher | n1+ | -1.96 | -2 |
| 9 | p higher | n0+ | -0.98 | -1 |
| 10 | p higher | none | 0.00 | 0 |

## Frame 3, input -0.625 V

| step | decision | parts moved | top step (LSB) | weight moved (units) |
|---|---|---|---|---|
| 1 | n higher | p15+ p16+ p17+ p18+ p19+ p20+ p21+ p22+ p23+ | 251.33 | 256 |
| 2 | n higher | p7+ p8+ p9+ p10+ p11+ p12+ p13+ p14+ | 125.71 | 128 |
| 3 | p higher | p14- | -62.86 | -64 |
| 4 | n higher | p5+ | 31.43 | 32 |
| 5 | p higher | p12- | -15.72 | -16 |
| 6 | p higher | p11- | -7.86 | -8 |
| 7 | p higher | p10- | -3.93 | -4 |
| 8 | n higher | p1+ | 1.96 | 2 |
| 9 | p higher | p8- | -0.98 | -1 |
| 10 | n higher | none | -0.00 | 0 |
