# The sine and the switch's distortion at the slow and fast corners

`make sine-corners` runs the sine bench and bootstrap_distortion at ss_cold and ff_hot, each in its own folder under
`build/sine_corners/`, outside CI. The sine bench converts eight samples of a 0.95 MHz sine at 0.96 V peak
differential on the transistors, with the extracted array and the other blocks on the schematic, and the same eight
samples on the model with the parameters that the same run measures, each sample with its input and slope at the
transistors' sampling instant. bootstrap_distortion samples a full-scale sine with the two switches alone, on the
schematic. The tt figures come from `signoff sim signoff/sar_adc.toml sine --corner tt` and from the bootstrap notes.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| sine error on the transistors (LSB) | 0.51 | 1.64 (missed) | 0.61 | at most 1.5 |
| sine error on the model, same samples (LSB) | 0.51 | 0.37 | 0.61 | |
| model against transistor codes (LSB rms) | 0 | 1.17 | 0 | |
| HD3 of the sampled sine (dBFS) | -73.9 | -75.7 | -72.3 | at most -70 |
| largest sample error beyond the fitted sine (mV) | | 0.24 | 0.26 | |

## The first conversion after power-up at ss_cold

At ss_cold the first of the eight samples, the first conversion after power-up, converts 2 codes below the sine
that the other seven fit. Without it the transistors' error is 0.31 LSB. The benches start with the boot capacitors
empty and hold reset for 20 ns, so the boot capacitors charge only in that time and in the hold cycle before the
first tracking phase. At ss, 1.08 V, -20 C that is too short, and the weakly boosted switch leaves the first
sample, at 1.02 V on vinp, 2.6 mV short. In a scratch run of the same deck at ss_cold with reset held for 520 ns,
the eight samples fitted within 0.34 LSB. In normal operation the boot capacitors recharge in the 11 cycles between
two tracking phases, so only the first conversion after power-up is concerned.

The fix is a requirement on the user, in the datasheet: hold `rst_n` low for at least 11 clock cycles (344 ns) after
the supplies settle. The full transients keep their 20 ns reset, because the dc bench's first conversion after
reset counts as one of the eight, and at ss_cold that conversion stays within the dc limits (0.40 LSB from the
best-fit line). The sine's 1.64 LSB at ss_cold stays recorded here as a miss of the 1.5 LSB that the specification
binds at typical alone.

The model does not hold the boot capacitor's charge, so it does not see this first sample, and its own error at
ss_cold is 0.37 LSB. On the other seven samples model and transistor codes differ by at most one code.
