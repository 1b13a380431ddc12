#!/usr/bin/env python3
"""Capacitor array layout"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sar_analysis.parts import UNITS  # noqa: E402

# the terminating unit is wired like a part whose bottom plate is vss
TERMINATING = len(UNITS)

ROWS = 16
COLUMNS = 32
GRANULE = 4

# Parts of 4 units or fewer sit in six granules of four units next to the centre, from bottom to top. The
# mirrored granule holds the same part, except that each single unit faces its partner there.
SMALL_GRANULES = {
    (15, 1): [13, 21, 27, 36],
    (14, 2): [29, 0, 1, 37],
    (13, 1): [3, 22, 15, 4],
    (12, 2): [5, 6, 5, 6],
    (11, 1): [16, 23, 16, 23],
    (10, 2): [30, 38, 30, 38],
}
PARTNERS = {0: TERMINATING, 1: 2, 13: 20, 14: 21, 27: 35, 28: 36}
PARTNERS.update({partner: part for part, partner in list(PARTNERS.items())})

# Unit geometry, from the lower left corner of its MIM, in um. The unit grew from 1.6 um to 1.7 um when the drawn
# comparator took the top node past its share of the parasitic; the gaps between plates stayed as they were.
MIM = 1.7
PITCH_X = MIM + 1.7
PITCH_Y = MIM + 1.9
PLATE = (-0.6, -1.06, MIM + 0.6, MIM + 0.6)
VMIM = ((MIM - 0.42) / 2, (MIM - 0.42) / 2, (MIM + 0.42) / 2, (MIM + 0.42) / 2)
STRAP = (-0.02, MIM + 0.02)
VIA4_Y = (-1.0, -0.81)
VIA = 0.19
PAD = 0.4
TRACK = 0.2
TRACK_SPAN = MIM + 0.86
TRACKS = 7
GRID = 0.005

# Top plate bus above the last row, and the dummy ring. The dummies stand 1 um further out than the pitch and
# 6.5 um clear of the rows, which keeps about 6 fF of the ring's metal off the top plate.
BUS_Y = (ROWS - 1) * PITCH_Y + PLATE[3] + 0.24
BUS_HEIGHT = 2.0
DUMMY_GAP = 6.5
TOP_DUMMY_Y = (ROWS - 1) * PITCH_Y + MIM + DUMMY_GAP
BOTTOM_DUMMY_Y = -DUMMY_GAP - MIM
LEFT_DUMMY_X = -PITCH_X - 1.0
RIGHT_DUMMY_X = COLUMNS * PITCH_X + 1.0

# Metal2 bottom plate buses below the array: vss first, then bot0 to bot42
COLLECTOR_Y = BOTTOM_DUMMY_Y - 1.33 - 1.07
BUS_PITCH = 0.8
BUS_WIDTH = 0.3

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2_pin": (10, 2), "topmetal1_pin": (126, 2),
}


def placement():
    """Part of every unit, as a dict from (column, row) to dac index."""
    parts = {}

    # place the small granules and their mirrors
    for (column, quarter), granule in SMALL_GRANULES.items():
        for offset, part in enumerate(granule):
            row = quarter * GRANULE + offset
            parts[column, row] = part
            parts[COLUMNS - 1 - column, ROWS - 1 - row] = PARTNERS.get(part, part)

    # count the mirrored granule pairs of every larger part
    pairs = {part: units // (2 * GRANULE) for part, units in enumerate(UNITS) if units >= 2 * GRANULE}
    slots = [(column, quarter) for column in range(COLUMNS // 2) for quarter in range(ROWS // GRANULE)
             if (column, quarter) not in SMALL_GRANULES]
    if len(slots) != sum(pairs.values()):
        raise ValueError(f"{len(slots)} granule slots for {sum(pairs.values())} granule pairs")

    # spread each larger part evenly along the slots, the one furthest behind its share first
    taken = dict.fromkeys(pairs, 0)
    for step, (column, quarter) in enumerate(slots):
        part = max(pairs, key=lambda p: ((step + 1) * pairs[p] / len(slots) - taken[p], -p))
        taken[part] += 1
        for offset in range(GRANULE):
            row = quarter * GRANULE + offset
            parts[column, row] = part
            parts[COLUMNS - 1 - column, ROWS - 1 - row] = part
    return parts


def column_tracks(parts):
    """Track of every part in each column, numbered by its lowest unit."""
    tracks = {}
    for column in range(COLUMNS):
        order = []
        for row in range(ROWS):
            if parts[column, row] not in order:
                order.append(parts[column, row])
        if len(order) > TRACKS:
            raise ValueError(f"column {column} needs {len(order)} bottom plate tracks, more than {TRACKS}")
        tracks[column] = {part: index for index, part in enumerate(order)}
    return tracks


def draw(output, parts, tracks):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar_cdac")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Spread a column's tracks over the width of its plates. At the closest pitch (0.41 um, seven tracks) the
    # tracks of neighbouring parts couple by up to 230 fF, which the reference pays for at every step.
    def track_x(column, index):
        count = len(tracks[column])
        pitch = TRACK_SPAN / (count - 1) if count > 1 else 0.0
        return round((column * PITCH_X + MIM / 2 + (index - (count - 1) / 2) * pitch) / GRID) * GRID

    def bus_y(index):
        return COLLECTOR_Y - index * BUS_PITCH - BUS_WIDTH / 2

    def via(name, x, y, size=VIA):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    left = LEFT_DUMMY_X - 1.33
    right = RIGHT_DUMMY_X + MIM + 1.33

    # draw the units and their bottom plate vias
    for (column, row), part in parts.items():
        x, y = column * PITCH_X, row * PITCH_Y
        box("mim", x, y, x + MIM, y + MIM)
        box("vmim", x + VMIM[0], y + VMIM[1], x + VMIM[2], y + VMIM[3])
        box("metal5", x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
        centre = track_x(column, tracks[column][part])
        drop = y + sum(VIA4_Y) / 2
        via("via4", centre, drop)
        box("metal4", centre - PAD / 2, drop - PAD / 2, centre + PAD / 2, drop + PAD / 2)
        via("via3", centre, drop)

    # run a top plate strap up each column into the bus
    for column in range(COLUMNS):
        x = column * PITCH_X
        box("topmetal1", x + STRAP[0], PLATE[1], x + STRAP[1], BUS_Y)
    box("topmetal1", STRAP[0], BUS_Y, (COLUMNS - 1) * PITCH_X + STRAP[1], BUS_Y + BUS_HEIGHT)
    box("topmetal1_pin", STRAP[0], BUS_Y, (COLUMNS - 1) * PITCH_X + STRAP[1], BUS_Y + BUS_HEIGHT)
    label("topmetal1_pin", "top", (COLUMNS / 2) * PITCH_X, BUS_Y + BUS_HEIGHT / 2)

    # Run each part's Metal3 track down from its highest unit in the column to its bus. The tracks lie under the
    # bottom plates, so no top plate wire runs over or beside them, and two metals below the plates, to keep
    # their coupling to other parts' plates low.
    spans = {0: (left + 1.3, right - 0.3)}
    for column in range(COLUMNS):
        for part, index in tracks[column].items():
            highest = max(row for row in range(ROWS) if parts[column, row] == part)
            centre = track_x(column, index)
            bus = 0 if part == TERMINATING else part + 1
            box("metal3", centre - TRACK / 2, bus_y(bus) - VIA / 2 - 0.05, centre + TRACK / 2,
                highest * PITCH_Y + sum(VIA4_Y) / 2 + VIA / 2 + 0.05)
            via("via2", centre, bus_y(bus))
            if bus:
                low, high = spans.get(bus, (centre, centre))
                spans[bus] = (min(low, centre), max(high, centre))

    # Draw the bottom plate buses, vss first. Each part's bus spans only its own tracks, to keep the coupling
    # between buses, which loads the small drivers, low.
    for bus in range(len(UNITS) + 1):
        y = bus_y(bus)
        start = spans[bus][0] - 1.3
        end = max(spans[bus][1] + 0.3, start + 1.6)
        box("metal2", start, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
        name = "vss" if bus == 0 else f"bot{bus - 1}"
        box("metal2_pin", start, y - BUS_WIDTH / 2, start + 1.0, y + BUS_WIDTH / 2)
        label("metal2_pin", name, start + 0.5, y)

    # tie the substrate to the vss bus at its left end
    tap = (left + 1.2, left + 3.2)
    y = bus_y(0)
    box("activ", tap[0], y - 0.3, tap[1], y + 0.3)
    box("psd", tap[0] - 0.1, y - 0.4, tap[1] + 0.1, y + 0.4)
    box("metal1", tap[0], y - 0.2, tap[1], y + 0.2)
    box("metal2", tap[0], y - 0.2, tap[1], y + 0.2)
    for index in range(4):
        x = tap[0] + 0.25 + index * 0.5
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        via("via1", x, y)

    # draw the dummy ring with its top plates turned outwards, every plate at vss
    ring_bottom = BOTTOM_DUMMY_Y - 1.33
    ring_top = TOP_DUMMY_Y + MIM + 1.33
    box("metal5", left, ring_bottom, LEFT_DUMMY_X + MIM + 0.6, ring_top)
    box("metal5", RIGHT_DUMMY_X - 0.6, ring_bottom, right, ring_top)
    box("metal5", left, ring_bottom, right, BOTTOM_DUMMY_Y + PLATE[3])
    box("metal5", left, TOP_DUMMY_Y + PLATE[0], right, ring_top)

    columns = [LEFT_DUMMY_X, *(column * PITCH_X for column in range(COLUMNS)), RIGHT_DUMMY_X]
    dummies = [(x, BOTTOM_DUMMY_Y, "down") for x in columns]
    dummies += [(x, TOP_DUMMY_Y, "up") for x in columns]
    dummies += [(LEFT_DUMMY_X, row * PITCH_Y, "left") for row in range(ROWS)]
    dummies += [(RIGHT_DUMMY_X, row * PITCH_Y, "right") for row in range(ROWS)]
    for x, y, facing in dummies:
        box("mim", x, y, x + MIM, y + MIM)
        near, far = 0.36, 0.78
        if facing == "down":
            box("vmim", x + VMIM[0], y + near, x + VMIM[2], y + far)
            box("topmetal1", x + STRAP[0], y - 1.65, x + STRAP[1], y + far + 0.42)
            via("topvia1", x + MIM / 2, y - 1.02, 0.42)
        elif facing == "up":
            box("vmim", x + VMIM[0], y + MIM - far, x + VMIM[2], y + MIM - near)
            box("topmetal1", x + STRAP[0], y + MIM - far - 0.42, x + STRAP[1], y + MIM + 1.65)
            via("topvia1", x + MIM / 2, y + MIM + 1.02, 0.42)
        elif facing == "left":
            box("vmim", x + near, y + VMIM[1], x + far, y + VMIM[3])
            box("topmetal1", x - 1.65, y + STRAP[0], x + far + 0.42, y + STRAP[1])
            via("topvia1", x - 1.02, y + MIM / 2, 0.42)
        else:
            box("vmim", x + MIM - far, y + VMIM[1], x + MIM - near, y + VMIM[3])
            box("topmetal1", x + MIM - far - 0.42, y + STRAP[0], x + MIM + 1.65, y + STRAP[1])
            via("topvia1", x + MIM + 1.02, y + MIM / 2, 0.42)

    # tie the vss bus to the ring at both sides
    for centre in (left + 0.4, right - 0.4):
        box("metal3", centre - TRACK / 2, bus_y(0) - VIA / 2 - 0.05, centre + TRACK / 2, ring_bottom + 0.45)
        via("via2", centre, bus_y(0))
        via("via3", centre, ring_bottom + 0.25)
        box("metal4", centre - PAD / 2, ring_bottom + 0.05, centre + PAD / 2, ring_bottom + 0.45)
        via("via4", centre, ring_bottom + 0.25)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"sar_cdac: wrote {output}, {box.width():.2f} um by {box.height():.2f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "sar_cdac.gds")
    args = parser.parse_args()

    # check the placement before drawing it
    parts = placement()
    counts = [0] * (len(UNITS) + 1)
    for part in parts.values():
        counts[part] += 1
    if counts != [*UNITS, 1]:
        sys.exit("sar_cdac: the placement does not hold the part table")
    tracks = column_tracks(parts)
    print(f"sar_cdac: placed {len(parts)} units, at most {max(len(t) for t in tracks.values())} tracks a column")

    draw(args.output, parts, tracks)


if __name__ == "__main__":
    main()
