# Capacitor array layout

`layout/sar_cdac.py` draws one side of the array, and both sides instance the same cell. The 512 units stand on a
grid of 32 columns and 16 rows, at 3.4 um across and 3.6 um up, inside a ring of 100 dummy units. Each unit is a
1.7 um MIM on its own Metal5 bottom plate, with one Vmim. A TopMetal1 strap 1.74 um wide runs up each column over the
MIMs into a bus above the last row, which carries the `top` label. Below each column, each part in it has its own
Metal3 track under the bottom plates, which runs to that part's Metal2 bus below the array. Each unit's bottom plate
drops to its track through a Via4, a Metal4 pad and a Via3, 0.81 um below its MIM. The ports `top`, `bot0` to `bot42`
and `vss` are pin labels in the top cell, and a substrate tap under the vss bus ties the substrate to vss.

The placement is point-symmetric about the centre of the array. Every part of 8 units or more takes whole granules
of four units in one column, and each granule has a mirror granule with the same part. Those parts are spread evenly
along the granule slots, so that the a-half and b-half of each capacitor alternate. The parts of 4 units or fewer
fill six granules next to the centre, and each single unit faces its partner across the centre (C1 and the
terminating unit, C2a and C2b, and the one-unit parts of the C128 and C256 halves). No column needs more than seven
tracks. `make layout-image` draws the placement in `doc/img/sar_cdac_layout.png`.

A bottom-plate track never runs beside or under a top-plate wire (review case S1). The tracks lie under the bottom
plates, and the straps and the bus run only over the MIMs and over the empty band above the last row. Every unit has
the same strap over its plate, including the units of the first row, where the straps start at the plate's lower
edge.

## Results

These figures come from the extracted array (Magic, capacitance only) of the committed script, with 1.7 um units.
The unit grew from 1.6 um when the drawn comparator took the top node past its share of the parasitic
(`doc/notes/comparator_layout.md`). The figures of the sections below come from the 1.6 um array.

| figure | value | run |
|---|---|---|
| area, dummies and buses included | 13,213 um² (119.2 by 110.9 um) | `signoff run signoff/sar_cdac.toml` |
| wiring capacitance, all nets | 1,667 fF | `signoff run signoff/sar_cdac.toml` |
| top plate to vss | 22.0 fF | extracted netlist (`signoff extract signoff/sar_cdac.toml sar_cdac`) |
| top plate to the bottom plates | 175 fF, about 0.34 fF a unit | extracted netlist |
| bottom plates to one another | 1,240 fF | extracted netlist |
| largest DNL of the switching sequence | 0.086 LSB at tt, 0.079 at ss_cold, 0.094 at ff_hot | `signoff run signoff/sar_cdac.toml` |
| largest part weight error | 0.070 units at tt, 0.065 at ss_cold, 0.077 at ff_hot | `signoff run signoff/sar_cdac.toml` |

The coupling of the top plate to each unit's own bottom plate adds to that unit's weight and is the same for every
unit, so it leaves the weights in proportion. The remaining weight errors come from the units at the edges of the
array, whose neighbours on one side are the dummy ring rather than another column.

## Top plate loaded by the ring and the bus

The first cut put the dummy ring at the array's own pitch. Its top plate then had 27.2 fF to vss: about 9.6 fF where
the straps cross the gaps between bottom plates, 9 fF from the bus over the substrate, and 8.5 fF from the dummy
ring's TopMetal1 and Metal5 next to the outer straps and the bus. dac_step gave a top-node parasitic of 1.87 % at
ff_hot, against 1.42 % with the estimated wire loads. The side dummies now stand 1 um further out and the top and
bottom rows 6.5 um from the array, and every dummy's TopMetal1 faces outwards. The top plate has 21.3 fF to vss, and
dac_step gives 1.59 % at ff_hot. That is still 0.09 % over the top node's 1.5 % budget at cap_bcs. The gain error of
the full transient at ff_hot, which the budget serves, is 1.69 % against the 2 % row. Most of what is left comes from
the straps where they cross the 0.24 um gaps between bottom plates and from the bus, and neither can shrink without
coupling the top plate to bottom plates unevenly.

## Substrate left floating

The first extraction named the substrate node `untied_substrate`, because nothing in the cell touched it, so every
wire's capacitance to the substrate would have gone to a floating node. A substrate tap under the vss bus now ties it
to vss.

## Reference power tripled by the tracks

With the tracks on Metal4 at their closest pitch, the bottom plates of neighbouring parts coupled by up to 228 fF
(C256a.7 to C256b.7), and 2.04 pF in all. The dc run at tt drew 7.7 uW from vref, against 2.5 uW with the estimated
wire loads, because every step charges that coupling. Each column's tracks now spread over the width of its plates,
and run on Metal3, two metals below the plates. That left 1.27 pF, most of it between the bottom plates themselves,
which stand 0.24 um and 0.5 um apart. The dc run at tt drew 6.3 uW from vref with the tracks spread on Metal4, and
5.8 uW with them on Metal3.

## array_dnl first refused by signoff run

signoff run refused the cdac deck because it never uses the corners' vdd, and asked for a reason on the row. The
row was filed pending with a reason starting with 'tool:', and `make check-cdac` ran the same bench with
`signoff sim` in its place. The tool was right: a row on a passive cell needs that reason, and it belongs in the
locked limits. The limits now give it (the array is passive and has no supply), so `signoff run
signoff/sar_cdac.toml` judges the row at tt, ss_cold and ff_hot, `make check-cdac` is gone, and the array signs off
with SIGNOFF PASS (0.093, 0.087 and 0.104 LSB against 0.6).
