# Comparator notes

Every figure in these notes comes from the schematic, in the comparator_offset and comparator_noise benches at tt.

## Offset search read no input

The first offset bench measured the input with `meas ... find v(inp_s,inn_s)`. A .control `meas` takes a vector, not
a node pair, so every search failed and printed zero. The bench now forms the difference with `let` before it
measures. The same run also took the latch's power-up state as the first flip, because the NOR latch can start with
q high. The flip is now searched from the second clock edge on. The change over common mode was also wrong on a draw whose
offsets all exceeded 1 mV, because the running minimum started at 1 mV. It now starts far outside any offset.

## Decision time failed on every draw with real offset

The decision time was measured with the input switching between plus and minus 1 mV. On a mismatch draw with 13 mV
of offset the output never flipped, so the measure failed and took the whole run with it. The bench now centres the
1 mV steps on the offset that it has just found at 0.8 V.

## Offset moves with common mode

On three fixed-seed mismatch draws at tt the offset moved by up to 5.5 mV between common modes of 0.55 and 1.05 V
(13.3, 15.2 and 18.8 mV on the worst draw), against a budget of 2 mV. The comparator_noise bench at tt shows the preamp
gain at the trip point falling from 7.6 at 0.5 V to 2.9 at 1.1 V, so the latch offset is referred through a smaller
gain at high common mode. The likely cause, not yet confirmed by a sweep, is that the input pair leaves saturation as
its drains fall towards the latch trip point while its gates sit high. This is not fixed yet. It is
listed in the pending list and belongs to the corner and mismatch work on the comparator.

Attempt 1 (not adopted): larger latch devices (inputs M13 and M14 2 um by 0.5 um, cross-coupled NMOS 1.5 um by
0.3 um, cross-coupled PMOS 2 um by 0.3 um), run in a copy of the project on the same three draws at tt. The worst draw
fell from 13.3, 15.2 and 18.8 mV to 2.3, 2.4 and 7.8 mV at 0.55, 0.8 and 1.05 V, so the latch is the larger share of
the offset at low common mode, but the change over common mode stayed at 5.5 mV. The stronger latch inputs also moved
the trip point down to about 0.48 V, the decision time at 1 mV grew from 7.1 to 10.2 ns, and the noise bench failed
at 0.5 V because the latch never regenerated within its window. The next attempt must raise the preamp gain at high
common mode rather than the latch area alone.
