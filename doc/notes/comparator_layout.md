# Comparator layout

`layout/sar_comparator.py` draws sar_preamp and sar_latch as two cells, each from the kit's PCells placed one at a
time, with plain shapes for the contacts, vias and routes. Both cells are mirror images about x = 0, and the latch
sits on the preamp's top edge, where the preamp's outputs (Metal3 at x = -6.2 and +6.2 um) meet the latch's inputs.
`make layout` writes `build/layout/sar_preamp.gds` and `build/layout/sar_latch.gds`, and `make layout-image` draws
`doc/img/sar_comparator_layout.png`.

## Preamp

The input pair stands in two rows of six fingers, 1.2 um by 0.84 um each, in the order dummy A B B A dummy over
dummy B A A B dummy (A is M1 on inp, B is M2 on inn). Each device has two fingers in each row, one of each
orientation, so gradients along x and y cancel. The dummies' gates, sources and drains are tied to the substrate
taps beyond each row. Three Metal2 tracks run over each row, outn, the tail and outp from the bottom, so that each
output has one track beside the channel between the rows, next to the gate track of its own device (outn beside
inp, outp beside inn), and one at the row's far side. A Metal2 vss shield, tied to the dummies, runs beyond each row
over that outer track. The two gate tracks lie in the channel, 1 um apart, and span the fingers only.

The tail M3 sits on the axis below the pair, as two fingers around a shared drain with their gates joined in poly,
and C3 (8 um square) lies on the axis below it. The precharge devices M4 and M5 stand above the pair at x = -2 and
+2 um with the well tap between them, and C1 and C2 (6.2 um square) lie side by side above them. outp rises on
Metal3 at x = -6.2 um under C1 and outn at +6.2 um under C2, so the two outputs run the same length to the latch. The
MIMs have their top plates on vss, so TopMetal1 over them shields the integrating nodes from routes above. The clock
reaches M3's gate bar and the precharge gates by two Metal4 risers, one at each side.

## Latch

The latch holds four rows: the regeneration nmos (inputs M14 and M13 outermost, M12 and M10 inside them), the
regeneration pmos (M11 and M9 with the tail switch M8 on the axis), the output pmos (M19, M20 and M15, M16 with M7
on the axis) and the output nmos (M21, M22 and M17, M18 with M6 on the axis). Each cross-coupled pair and each input
device has its mirror image across the axis, and the rst side (inp, q) lies left and the set side (inn, qb) right.
The gates of each regeneration inverter are joined in poly through the gap between the nmos and pmos rows, and set
and rst cross the axis on Metal2. q and qb reach the top edge on Metal3 risers of equal length at x = -3.0 and
+3.0 um. M8 is two fingers with vdd in the middle, and its two tail halves are joined on Metal2 over the row.

## Results

The figures come from the extracted cells (Magic, capacitance only). The comparator's figures come from
`signoff run signoff/sar_comparator.toml` in the clean-clone CI run of commit 346fb70, which ends SIGNOFF PASS, and
the outside runs from the same tree, unless the row names another run.

| figure | extracted | schematic | run |
|---|---|---|---|
| DRC errors, LVS | 0, match | | `signoff run signoff/sar_comparator.toml` |
| area, preamp and latch | 570 and 161 um² (18.2 by 31.3 um, 12.7 by 12.7 um) | | same |
| systematic offset, worst of 0.5, 0.55 and 0.6 V, nominal draw | 0.012 mV at tt and ss_cold, 0.004 mV at ff_hot (the bisection's step is 0.008 mV) | | comparator_offset |
| input-referred noise, an estimate from .noise, worst of 0.5 to 0.6 V | 216 uV rms at tt, 188 at ss_cold, 275 at ff_hot, 258 at ss, 1.08 V, 85 C | 224, 196, 280, 267 | comparator_noise in the model bench; `signoff sim sweeps/crossings.toml comparator_noise --corner ss_hot` |
| preamp gain at the latch trip, 0.5 to 0.6 V, tt | 6.7 to 5.9 | 7.3 to 6.5 | comparator_noise |
| decision time at 1 mV beyond the offset, 0.5 V | 4.24 ns at tt, 5.51 at ss_cold, 6.14 at ss, 1.08 V, 85 C | 3.75, 4.79, 5.37 | comparator_offset; `signoff sim sweeps/crossings.toml comparator_offset --corner ss_hot` |
| input capacitance in reset, 0.5 V | 12.5 fF | 9.0 fF | comparator_offset, tt |
| power in conversion | 10.7 uW at tt | 9.6 uW | comparator_offset, tt |
| offset sigma over 30 fixed seeds at 0.5, 0.55 and 0.6 V | 3.05, 3.12, 3.19 mV | 3.31, 3.36, 3.42 mV | `signoff sim signoff/sar_comparator.toml comparator_offset --corner tt --samples 30` |
| largest offset and largest change over common mode of those 30 | 7.98 mV, 0.45 mV | 6.89 mV, 0.53 mV | same |
| input pair, reset in mid-conversion and tracking edge | 1.294 V gate to drain, 1.237 V drain to source at ff_hot; 1.298 and 1.273 V at ss, 1.32 V, -20 C | 1.300 and 1.337 V; 1.299 and 1.342 V | reset_stress, tracking_stress |
| input pair, one input at a rail through 200 ohm | 1.344 V gate to drain at ff_hot, 1.348 V at ss, 1.32 V, -20 C | 1.350 and 1.349 V | a scratch copy of bootstrap_stress that also reads the input pair (`build/railcmp`, not kept), on the drawing of commit 04202f5, whose C1 and C2 stood 1.42 um apart |

The schematic figures come from the earlier runs recorded in the comparator notes and the README of the commit before
the drawing, and the two 30-seed runs are different sets of dies, because the drawn pair draws each finger's mismatch
apart. The same 30 seeds on the drawing of commit 04202f5, whose extracted netlist listed its devices in another
order and so drew other dies, gave 3.42, 3.47 and 3.53 mV. The two sets differ by about the 13 % standard error of a
30-sample estimate, so the true sigma lies near the 3.5 mV budget rather than well inside it. The preamp's gain at the
trip is about 9 % lower on the extracted cells, which refers more of the latch's offset to the input.

The planted layout fault `preamp_long_output_route` takes outp to the latch round the outside of the cell, about
50 um of Metal3 more than outn. In `signoff run signoff/sar_comparator.toml` it gave systematic offsets of 2.2 to
3.9 mV over the three corners against the 0.5 mV row.

## Top node

The drawn comparator adds 3.5 fF to each top node in reset (12.5 fF against 9.0 fF on the schematic). Of that, the
gate tracks, the gate contacts and their stubs make about 3.3 fF: 1.4 fF to vss, 1.1 fF between inp and inn, 0.6 fF
to the output beside its gate track and 0.2 fF to the tail. That is more than the 3 fF that the comparator and the
switch may add between them. With 1.6 um units and the drawn preamp (the latch does not touch the top node), dac_step
gave a top-node parasitic of 1.75 % at ff_hot against
1.59 % with the schematic comparator, and the dc bench a gain error of 1.84 % at ff_hot, at the 1.85 % design target.
The array's unit therefore grew to 1.7 um. dac_step now gives 1.49 % at tt, 1.38 % at ss_cold and 1.59 % at ff_hot,
and the dc bench a gain error of 1.41 %, 1.41 % and 1.71 %.

## Outputs coupled to each other

To keep the clock off the outputs (below), a second cut put the tails outermost in both rows and the two outputs
side by side in the middle. The outputs then had 7.7 fF between them, and the preamp's gain at the latch trip fell to
6.1, 5.7 and 5.4 at 0.5, 0.55 and 0.6 V at tt. The 30-seed offset sigma came out at 3.48, 3.55 and 3.62 mV, over the
3.5 mV budget. The tail went back between the outputs, and the outer output tracks got the vss shields, which screen
them from the clock bars. The outputs then had 1.9 fF between them, the gain at the trip was 6.6, 6.2 and 5.9, and
the sigma 3.42, 3.47 and 3.53 mV on the same set of dies as the 7.7 fF cut. With C1 and C2 now 1.5 um apart (below)
the outputs have 1.5 fF between them and 6.5 fF each to vss, clk couples 0.461 fF to each output, and the gain at the
trip is 6.7, 6.3 and 5.9.

## Clock coupled unequally to the outputs

The first cut put the tracks over each row in the order outn, tail, outp, the same in both rows. The extracted
preamp then had 0.69 fF from clk to outn and 0.50 fF to outp, although the drawing was a mirror image in every layer
but the output risers. The nets were not mirror images: outn took the bottom track of both rows, so its row 2 track
lay nearest the clock bar below, while outp's nearest track lay further from the clock bar above. A 0.18 fF
difference on about 70 fF, kicked by a full clock edge at the start of every evaluation, is a few mV at the
preamp's output and some tenths of a mV at its input. The vss shields beyond the rows now screen the outer output
tracks from the clock bars (see above).

## Gate tracks loaded the top node

The first cut ran both gate tracks across the whole cell, 0.21 um apart, to pins at its sides. dac_step at ff_hot
gave a top-node parasitic of 1.96 % against 1.59 % with the schematic comparator, about 8.5 fF more, of which 4.5 fF
lay between inp and inn, which counts twice in a conversion because the two top plates move apart. The gate tracks
now span the fingers only and stand 1 um apart, and the channel is centred on them, so each output's track lies
equally far from the gate track beside it. In scratch extractions, moving the gate tracks to Metal3 with the tail
joined by side risers gave 0.06 fF less, and contacts 0.27 um off the finger centres (which broke the Metal1 spacing)
0.19 fF less, so neither was kept.

## Integration capacitors too close

The first cut placed C1 and C2 1.42 um apart. A cmim PCell's Metal5 plate reaches 0.6 um beyond its MIM, so the two
plates stood 0.22 um apart over their whole 7.4 um height. That meets the plain Metal5 space (0.21 um) but not Mn.e,
which asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um. The kit's KLayout deck, as
`signoff run` runs it, reports no error there, so the fault was found by a check outside the project. C1 and C2 now
stand 1.5 um apart, with 0.3 um between their plates, and the cell keeps its size.

## Tail halves left open

The first latch drew M8 as two fingers with vdd in the middle and joined each outer finger to its own side's pmos
source, so LVS found two tails and nine pmos devices. A Metal2 strap over the row now joins the two halves.

## Rules met on the way

The kit's ntap1 draws nBuLay, which must be 1 um wide, so the well tap is 0.6 um long. A cmim PCell's TopMetal1 does
not cover its whole MIM, and TopMetal1 gaps under 1.64 um between C1 and C2 are notches, so the two top plates are
joined over their whole height. Fingers of 0.25 um are drawn as dog bones whose poly ends 0.155 um beyond the
diffusion, so M8's gate bar starts there. In the array, the wider track spacing of 1.7 um units put some tracks off
the 5 nm grid, and the script now rounds each track's position to the grid.

## Planted noise fault no longer caught

The comparator's circuit fault, the preamp's tail left at 0.13 um, was carried into the layout script so that the
drawn preamp still matched its schematic. In the first whole CI run with the drawn comparator it gave 249, 202 and
327 uV at tt, ss_cold and ff_hot, inside the 450 uV row, so the fault check failed. On the schematic it had given
81,693 uV at ss_cold, where the latch barely tripped. On the extracted cells, with their extra output capacitance
and the shields, the shorter tail integrates faster but the latch still trips with gain. The patch stays in
`tests/faults` as a listed miss in `signoff/pending`. The planted fault is now the latch's input devices drawn
0.3 um wide instead of 1 um, which release set and rst before the preamp has its full gain. The first try drew them
0.15 um wide: it gave 35,464 uV at tt and 717 uV at ss_cold, but its ff_hot run stopped with a division by zero in the
noise deck, where the gain at the trip was 0, and the fault check took that run's error as no catch. At 0.3 um,
scratch runs of the comparator's configuration gave 478 uV at tt, 289 uV at ss_cold and 34,909 uV at ff_hot, with a
gain at the trip of 3.6, 4.5 and 0.09 at 0.55 V. The design was not changed to catch it.
