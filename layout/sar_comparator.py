#!/usr/bin/env python3
"""Comparator layout"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_pin": (8, 2), "metal2_pin": (10, 2), "metal3_pin": (30, 2), "metal4_pin": (50, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]

# rules used by the hand-drawn parts, in um
CONT = 0.16
VIA = 0.19
TOPVIA = 0.42
WIRE = 0.2
STRIP = 0.21
PAD = 0.38
POLY_CONT_GAP = 0.15
POLY_ENCLOSURE = 0.07

# input pair: four fingers a device and a dummy at each row end, both rows mirrored about x = 0
PAIR_FINGER = {"w": "1.2u", "l": "0.84u", "ng": "1"}
PAIR_PITCH = 1.92
CHANNEL = 2.5
ROWS = ("DABBAD", "DBAABD")


def kit_library():
    """Load the kit's PCell library into this process."""
    source = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(source), str(source / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


class Device:
    """A placed kit transistor: its diffusion, gate fingers and source and drain strips, in cell coordinates."""

    def __init__(self, name, activ, gates, strips):
        self.name = name
        self.activ = activ
        self.gates = gates
        self.strips = strips


class Canvas:
    """One cell of the layout, with the few drawing steps that the comparator needs."""

    def __init__(self, layout, name):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layer = {key: layout.layer(*number) for key, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer[layer]).insert(self.db.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, box):
        self.box(f"{layer}_pin", box.x1, box.y1, box.x2, box.y2)
        text = self.db.DText(name, self.db.DTrans(self.db.DVector(box.cx, box.cy)))
        self.cell.shapes(self.layer[f"{layer}_pin"]).insert(text)

    def kit_cell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no {kind} PCell for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        """Place a kit cell with its diffusion's lower left corner (lower right if mirrored) at x, y."""
        db = self.db
        activ = cell.dbbox_per_layer(self.layer["activ"])
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + activ.left, y - activ.bottom))
        else:
            trans = db.DTrans(db.DVector(x - activ.left, y - activ.bottom))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def transistor(self, name, kind, params, x, y, mirror=False):
        """Place a transistor whose diffusion's centre is at x and whose diffusion starts at y."""
        cell = self.kit_cell(kind, params)
        activ = cell.dbbox_per_layer(self.layer["activ"])
        left = x - activ.width() / 2
        trans = self.place(cell, x + activ.width() / 2 if mirror else left, y, mirror)

        def placed(layer):
            boxes = []
            for shape in cell.shapes(self.layer[layer]).each():
                if shape.is_box():
                    found = shape.dbox.transformed(trans)
                    found = Box(found.left, found.bottom, found.right, found.top)
                    if all((found.x1, found.y1, found.x2, found.y2) != (b.x1, b.y1, b.x2, b.y2) for b in boxes):
                        boxes.append(found)
            return sorted(boxes, key=lambda b: b.x1)

        strips = placed("metal1")
        gates = placed("gatpoly")
        return Device(name, Box(x - activ.width() / 2, y, x + activ.width() / 2, y + activ.height()), gates, strips)

    def via(self, x, y, bottom, top, pads=True):
        """Stack vias from one metal to another at x, y, with a landing pad on every metal between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            self.square(f"via{index + 1}", x, y, VIA)
        if pads:
            for index in range(low, high + 1):
                self.square(METALS[index], x, y, 0.31 if index == 0 else PAD)

    def gate_contact(self, device, finger, side, offset=0.0, reach=0.0):
        """Contact one gate finger beyond its diffusion, on the top or bottom side, and return the Metal1 pad.

        The poly is carried out to the contact, widened where the finger is narrower than a contact needs.
        """
        gate = device.gates[finger]
        x = gate.cx + offset
        sign = 1 if side == "top" else -1
        edge = device.activ.y2 if side == "top" else device.activ.y1
        near = edge + sign * (POLY_CONT_GAP + reach)
        far = near + sign * CONT
        centre = (near + far) / 2
        half = max(gate.x2 - gate.x1, CONT + 2 * POLY_ENCLOSURE) / 2
        width = max(abs(x - gate.cx) + CONT / 2 + POLY_ENCLOSURE, half)
        self.box("gatpoly", gate.cx - max(half, width) if offset < 0 else gate.cx - half,
                 edge, gate.cx + max(half, width) if offset > 0 else gate.cx + half, far + sign * POLY_ENCLOSURE)
        self.square("cont", x, centre, CONT)
        return self.box("metal1", x - STRIP / 2, centre - 0.215, x + STRIP / 2, centre + 0.215)

    def strip_via(self, strip, y, top="metal2"):
        """Drop a via from a source or drain strip at height y up to a track."""
        self.box("metal1", strip.cx - STRIP / 2, y - 0.23, strip.cx + STRIP / 2, y + 0.23)
        self.via(strip.cx, y, "metal1", top, pads=False)
        for index in range(1, METALS.index(top)):
            self.square(METALS[index], strip.cx, y, PAD)

    def mim(self, x, y, size):
        """Place a square MIM capacitor with its lower left corner at x, y."""
        cell = self.kit_cell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        mim = cell.dbbox_per_layer(self.layout.layer(36, 0))
        self.cell.insert(self.db.DCellInstArray(cell.cell_index(),
                                                self.db.DTrans(self.db.DVector(x - mim.left, y - mim.bottom))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"{self.cell.name}: wrote {path}, {box.width():.2f} um by {box.height():.2f} um")


def preamp(layout):
    """Dynamic preamplifier: input pair, tail, precharge devices and integration capacitors."""
    canvas = Canvas(layout, "sar_preamp")
    box, via = canvas.box, canvas.via

    # vertical plan, from the bottom up
    c3_size = 8.0
    c3_y = 0.6
    tail_y = c3_y + c3_size + 0.6 + 1.6
    bottom_tap_y = tail_y + 0.35 + 1.3
    row2_y = bottom_tap_y + 0.5 + 1.0
    row1_y = row2_y + 1.2 + CHANNEL
    top_tap_y = row1_y + 1.2 + 1.0
    pmos_y = top_tap_y + 0.5 + 1.4
    cap_y = pmos_y + 0.5 + 2.2
    cap_size = 6.2

    riser = 6.2
    clock_riser = 7.3
    width = 8.8

    # Tracks over each row, from its bottom, with the tail between the outputs to keep their coupling low. Each
    # output has one track next to the channel, beside its own device's gate track, and one at the row's far side
    # under a vss shield.
    tracks = ({"outn": 0.19, "tail": 0.6, "outp": 1.01}, {"outn": 0.19, "tail": 0.6, "outp": 1.01})
    # The gate tracks stand well apart in the channel and span only the fingers, because whatever couples to
    # them adds to the array's top node.
    gate_track = {"inp": row1_y - CHANNEL / 2 + 0.5, "inn": row1_y - CHANNEL / 2 - 0.5}
    gate_span = 1.5 * PAIR_PITCH + 0.21 + 0.25

    # input pair and dummies
    # Right of the axis a finger has its source inside, and left of it the mirror image, so each device has one
    # finger of each orientation in each row.
    fingers = []
    for row_index, (row, y) in enumerate(zip(ROWS, (row1_y, row2_y))):
        for slot, role in enumerate(row):
            x = (slot - 2.5) * PAIR_PITCH
            device = canvas.transistor(f"{role}{row_index}{slot}", "nmos", PAIR_FINGER, x, y, mirror=x < 0)
            fingers.append((row_index, x, role, device))

    for row_index, x, role, device in fingers:
        y = (row1_y, row2_y)[row_index]
        inner, outer = (device.strips[0], device.strips[1]) if x > 0 else (device.strips[1], device.strips[0])
        if role == "D":
            # tie each dummy's gate, source and drain to the vss tap beyond the row's far side
            side = "top" if row_index == 0 else "bottom"
            pad = canvas.gate_contact(device, 0, side)
            sign = 1 if side == "top" else -1
            edge = device.activ.y2 if side == "top" else device.activ.y1
            far = edge + sign * 1.25
            box("metal1", inner.x1, edge, inner.x2, pad.cy)
            box("metal1", outer.x1, edge, outer.x2, far)
            box("metal1", min(inner.x1, outer.x1), pad.cy - 0.13, max(inner.x2, outer.x2), pad.cy + 0.13)
            continue

        # sources to the tail track, drains to their output's track
        drain = "outn" if role == "A" else "outp"
        canvas.strip_via(inner, y + tracks[row_index]["tail"])
        canvas.strip_via(outer, y + tracks[row_index][drain])

        # gates to their input track in the channel; the two rows' contacts stand apart in x
        side = "bottom" if row_index == 0 else "top"
        offset = (-0.21 if row_index == 0 else 0.21) * (1 if x > 0 else -1)
        pad = canvas.gate_contact(device, 0, side, offset)
        net = "inp" if role == "A" else "inn"
        target = gate_track[net]
        box("metal1", pad.x1, min(pad.y1, target - 0.145), pad.x2, max(pad.y2, target + 0.145))
        via(pad.cx, target, "metal1", "metal2", pads=False)

    # Metal2 tracks over both rows and in the channel
    for y, track in zip((row1_y, row2_y), tracks):
        for net, offset in track.items():
            box("metal2", -riser - 0.2, y + offset - WIRE / 2, riser + 0.2, y + offset + WIRE / 2)
    for net, y in gate_track.items():
        box("metal2", -gate_span, y - WIRE / 2, gate_span, y + WIRE / 2)

    # Shield the outer output tracks with vss beyond each row, tied to the dummies' bars, because the clock bars
    # above and below the pair stand at unequal distances from them.
    for y in (row1_y + 1.2 + POLY_CONT_GAP + CONT / 2, row2_y - POLY_CONT_GAP - CONT / 2):
        box("metal2", -riser - 0.2, y - WIRE / 2, riser + 0.2, y + WIRE / 2)
        for x in (-2.5 * PAIR_PITCH, 2.5 * PAIR_PITCH):
            via(x, y, "metal1", "metal2", pads=False)

    # output risers, outp left and outn right, and the tail on the axis
    top_edge = cap_y + cap_size + 0.6
    for net, x in (("outp", -riser), ("outn", riser)):
        for y, track in zip((row1_y, row2_y), tracks):
            via(x, y + track[net], "metal2", "metal3", pads=False)
        box("metal3", x - WIRE / 2, row2_y, x + WIRE / 2, top_edge)
    for y, track in zip((row1_y, row2_y), tracks):
        via(0, y + track["tail"], "metal2", "metal3", pads=False)

    # tail device on the axis, two fingers around a shared drain, gates joined in poly above the diffusion
    tail = canvas.transistor("M3", "nmos", {"w": "0.7u", "l": "0.5u", "ng": "2"}, 0, tail_y)
    left_gate, right_gate = tail.gates[0], tail.gates[-1]
    bar_y = tail.activ.y2 + 0.18
    box("gatpoly", left_gate.x1, bar_y, right_gate.x2, bar_y + 0.45)
    canvas.square("cont", 0, bar_y + 0.29, CONT)
    clock_pad = box("metal1", -0.13, bar_y + 0.29 - 0.18, 0.13, bar_y + 0.29 + 0.18)
    via(0, clock_pad.cy, "metal1", "metal2", pads=False)
    box("metal2", -clock_riser - 0.2, clock_pad.cy - WIRE / 2, clock_riser + 0.2, clock_pad.cy + WIRE / 2)
    drain = tail.strips[1]
    canvas.strip_via(drain, tail.activ.cy, top="metal3")
    box("metal3", -WIRE / 2, c3_y + 1.0, WIRE / 2, row1_y + tracks[0]["tail"] + 0.19)
    for strip in (tail.strips[0], tail.strips[2]):
        box("metal1", strip.x1, tail.activ.y1, strip.x2, bottom_tap_y + 0.25)

    # substrate taps above and below the pair, joined at both sides
    for y in (bottom_tap_y, top_tap_y):
        tap = canvas.kit_cell("ptap1", {"w": f"{2 * width - 1.0:.2f}u", "l": "0.5u"})
        canvas.place(tap, -width + 0.5, y)

    # tail capacitor on the axis; its top plate is vss, so the plate on the tail faces the substrate
    canvas.mim(-c3_size / 2, c3_y, c3_size)
    via(0, c3_y - 0.3, "metal3", "metal5")
    box("metal3", -WIRE / 2, c3_y - 0.5, WIRE / 2, c3_y + 1.0)

    # precharge devices, drains outside, with the well tap between them on the axis
    precharge = []
    for name, x in (("M4", -2.0), ("M5", 2.0)):
        device = canvas.transistor(name, "pmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}, x, pmos_y, mirror=x < 0)
        inner, outer = (device.strips[0], device.strips[1]) if x > 0 else (device.strips[1], device.strips[0])
        precharge.append((device, inner, outer))
    well_tap = canvas.kit_cell("ntap1", {"w": "1u", "l": "0.6u"})
    canvas.place(well_tap, -0.5, pmos_y)
    box("nwell", -3.1, pmos_y - 0.6, 3.1, pmos_y + 1.4)
    supply = box("metal1", -2.0 + 0.44 - 0.08, pmos_y + 0.12, 2.0 - 0.44 + 0.08, pmos_y + 0.38)

    # precharge drains to the output risers, gates to the clock bar above
    clock_top = pmos_y + 0.5 + 0.75
    for (device, inner, outer), x in zip(precharge, (-riser, riser)):
        canvas.strip_via(outer, pmos_y + 0.25)
        box("metal2", min(outer.cx, x) - 0.15, pmos_y + 0.25 - WIRE / 2, max(outer.cx, x) + 0.15, pmos_y + 0.25 + WIRE / 2)
        via(x, pmos_y + 0.25, "metal2", "metal3")
        pad = canvas.gate_contact(device, 0, "top")
        box("metal1", pad.x1, pad.y1, pad.x2, clock_top + 0.145)
        via(pad.cx, clock_top, "metal1", "metal2", pads=False)
    clock = box("metal2", -clock_riser - 0.2, clock_top - WIRE / 2, clock_riser + 0.2, clock_top + WIRE / 2)

    # clock risers at both sides, from the tail's gate bar to the precharge gates
    for x in (-clock_riser, clock_riser):
        via(x, clock_pad.cy, "metal2", "metal4")
        via(x, clock_top, "metal2", "metal4")
        box("metal4", x - WIRE / 2, clock_pad.cy - 0.19, x + WIRE / 2, clock_top + 0.19)

    # integration capacitors above, C1 on outp at the left and C2 on outn at the right, top plates on vss
    # Keep the two MIMs 1.5 um apart, because their Metal5 plates reach 0.6 um beyond them and, being wide, need
    # 0.24 um between them along their whole height (Mn.e).
    gap = 0.75
    for x, mim_x in ((-riser, -gap - cap_size), (riser, gap)):
        canvas.mim(mim_x, cap_y, cap_size)
        via(x, cap_y - 0.3, "metal3", "metal5")
    box("topmetal1", -gap - 0.1, cap_y - 0.05, gap + 0.1, cap_y + cap_size + 0.05)

    # vss: the capacitors' top plates down to Metal1 rails at both sides, which join the substrate taps
    rail = width - 0.5
    for x in (-rail, rail):
        for y, inner in ((cap_y + cap_size / 2, gap + cap_size), (c3_y + c3_size / 2, c3_size / 2)):
            sign = 1 if x > 0 else -1
            box("topmetal1", sign * (inner - 1.5), y - 0.82, x + sign * 0.82, y + 0.82)
            canvas.square("topvia1", x, y, TOPVIA)
            canvas.square("metal5", x, y, TOPVIA + 0.2)
            via(x, y, "metal1", "metal5")
        box("metal1", x - 0.25, c3_y + c3_size / 2 - 0.3, x + 0.25, cap_y + cap_size / 2 + 0.3)
    for y in (bottom_tap_y, top_tap_y):
        box("metal1", -rail, y + 0.12, rail, y + 0.38)

    # ports
    canvas.pin("metal1", "vdd", supply)
    canvas.pin("metal1", "vss", Box(-rail - 0.25, bottom_tap_y + 0.12, -rail + 0.25, bottom_tap_y + 0.38))
    canvas.pin("metal2", "clk", Box(-0.5, clock.y1, 0.5, clock.y2))
    for net, sign in (("inp", -1), ("inn", 1)):
        y = gate_track[net]
        canvas.pin("metal2", net, Box(sign * gate_span, y - WIRE / 2, sign * (gate_span - 0.4), y + WIRE / 2))
    for net, x in (("outp", -riser), ("outn", riser)):
        canvas.pin("metal3", net, Box(x - WIRE / 2, top_edge - 0.6, x + WIRE / 2, top_edge))
    return canvas


def latch(layout):
    """Latch: cross-coupled regeneration stage and the set-reset output latch, mirrored about x = 0."""
    canvas = Canvas(layout, "sar_latch")
    box, via = canvas.box, canvas.via
    n_long = {"w": "1u", "l": "0.5u", "ng": "1"}
    short = {"w": "0.3u", "l": "0.13u", "ng": "1"}
    p_short = {"w": "0.5u", "l": "0.13u", "ng": "1"}

    # rows, from the bottom up: regeneration nmos, regeneration pmos, output pmos, output nmos
    bottom_tap_y = 0.2
    n1_y, p1_y, well_tap_y, p2_y, n2_y = 1.8, 5.0, 6.35, 7.6, 10.4
    top_tap_y = 11.6
    width = 6.5
    rail = 5.0
    riser = 6.2

    # devices right of the axis, each with the nets of its inner and outer strip; the left side is the mirror
    # image with set and rst, q and qb, inn and inp exchanged
    right = [
        ("M10", "nmos", n_long, 1.7, n1_y, "vss", "set"),
        ("M13", "nmos", n_long, 3.4, n1_y, "set", "vss"),
        ("M9", "pmos", n_long, 1.7, p1_y, "tail", "set"),
        ("M15", "pmos", p_short, 1.7, p2_y, "vdd", "n1"),
        ("M16", "pmos", p_short, 2.75, p2_y, "n1", "qb"),
        ("M17", "nmos", short, 1.7, n2_y, "qb", "vss"),
        ("M18", "nmos", short, 2.75, n2_y, "vss", "qb"),
    ]
    left_names = {"M10": "M12", "M13": "M14", "M9": "M11", "M15": "M19", "M16": "M20", "M17": "M21", "M18": "M22"}
    devices = {}
    for name, kind, params, x, y, inner, outer in right:
        for sign, device_name in ((1, name), (-1, left_names[name])):
            device = canvas.transistor(device_name, kind, params, sign * x, y, mirror=sign < 0)
            devices[device_name] = device

    # clock inverter and the second stage's tail switch on the axis
    devices["M8"] = canvas.transistor("M8", "pmos", {"w": "0.5u", "l": "0.13u", "ng": "2"}, 0, p1_y)
    devices["M7"] = canvas.transistor("M7", "pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, 0, p2_y)
    devices["M6"] = canvas.transistor("M6", "nmos", short, 0, n2_y)

    def strip(name, side):
        """The inner or outer strip of a mirrored device, or the left, middle or right strip of one on the axis."""
        device = devices[name]
        if side in ("inner", "outer"):
            outward = device.activ.cx > 0
            return device.strips[-1 if (side == "outer") == outward else 0]
        return device.strips[{"left": 0, "middle": 1, "right": -1}[side]]

    def pair(right_name):
        return (right_name, 1), (left_names[right_name], -1)

    # sources to the substrate taps and the well tap
    for name, side, target in (("M10", "inner", bottom_tap_y), ("M13", "outer", bottom_tap_y),
                               ("M17", "outer", top_tap_y), ("M18", "inner", top_tap_y),
                               ("M15", "inner", well_tap_y)):
        for device_name, _ in pair(name):
            found = strip(device_name, side)
            low, high = sorted((found.cy, target + 0.25))
            box("metal1", found.x1, low, found.x2, high)
    for side, target in (("middle", well_tap_y), ):
        found = strip("M8", side)
        box("metal1", found.x1, found.cy, found.x2, target + 0.25)
    found = strip("M7", "left")
    box("metal1", found.x1, well_tap_y + 0.25, found.x2, found.cy)
    found = strip("M6", "left")
    box("metal1", found.x1, found.cy, found.x2, top_tap_y + 0.25)

    # taps and wells
    for y in (bottom_tap_y, top_tap_y):
        canvas.place(canvas.kit_cell("ptap1", {"w": f"{2 * rail + 0.5:.2f}u", "l": "0.5u"}), -rail - 0.25, y)
    for x in (-rail, rail):
        box("metal1", x - 0.25, bottom_tap_y + 0.12, x + 0.25, top_tap_y + 0.38)
    canvas.place(canvas.kit_cell("ntap1", {"w": "3.6u", "l": "0.6u"}), -1.8, well_tap_y)
    box("nwell", -3.5, 4.4, 3.5, 8.9)
    box("psd", -2.47, p1_y - 0.3, 2.47, p1_y + 1.3)
    box("psd", -3.335, p2_y - 0.3, 3.335, p2_y + 0.9)

    # second-stage tail from the switch's outer strips to the cross-coupled pmos sources
    for sign in (1, -1):
        switch = strip("M8", "right" if sign > 0 else "left")
        source = strip("M9" if sign > 0 else "M11", "inner")
        box("metal1", min(switch.x1, source.x1), p1_y + 0.12, max(switch.x2, source.x2), p1_y + 0.38)
        via(sign * 0.92, p1_y + 0.25, "metal1", "metal2", pads=False)
    box("metal2", -0.92 - 0.145, p1_y + 0.15, 0.92 + 0.145, p1_y + 0.35)

    # set from M10, M9 and M13, rst from their mirrors
    for (name, sign) in pair("M10"):
        drain = strip(name, "outer")
        box("metal1", drain.cx - STRIP / 2, 1.35, drain.cx + STRIP / 2, p1_y + 0.5)
        partner = strip("M13" if sign > 0 else "M14", "inner")
        box("metal1", drain.x1 if sign > 0 else partner.x1, 1.35, partner.x2 if sign > 0 else drain.x2, 1.6)
        box("metal1", partner.x1, 1.35, partner.x2, partner.cy)

    # regeneration gates joined in poly through the gap, contacted between the rows
    cross_y = {"set": 3.3, "rst": 4.0}
    for name, sign in pair("M10"):
        gate = devices[name].gates[0]
        box("gatpoly", gate.x1, n1_y + 1.0, gate.x2, p1_y)
        canvas.square("cont", gate.cx, 3.65, CONT)
        box("metal1", gate.cx - STRIP / 2, 3.155, gate.cx + STRIP / 2, 4.145)

    # cross-couple: set drives the left gates, rst the right ones
    for net, sign in (("set", 1), ("rst", -1)):
        drain_x = sign * 2.14
        gate_x = -sign * 1.7
        y = cross_y[net]
        via(drain_x, y, "metal1", "metal2", pads=False)
        via(gate_x, y, "metal1", "metal2", pads=False)
        box("metal2", min(drain_x, gate_x) - 0.145, y - WIRE / 2, max(drain_x, gate_x) + 0.145, y + WIRE / 2)

    # tail switch gates joined below the row, clkb contacted on the axis
    left_gate, right_gate = devices["M8"].gates[0], devices["M8"].gates[-1]
    box("gatpoly", left_gate.x1, 4.4, right_gate.x2, left_gate.y1)
    canvas.square("cont", 0, 4.55, CONT)
    box("metal1", -STRIP / 2, 4.335, STRIP / 2, 4.765)
    via(0, 4.55, "metal1", "metal2", pads=False)
    box("metal2", -0.145, 4.45, 0.25 + 0.19, 4.65)

    # output stage gates joined in poly through the gap
    rows = {"set_stub": 8.5, "q": 8.95, "qb": 9.4, "clock": 10.0}
    for name, sign in pair("M15"):
        gate = devices[name].gates[0]
        box("gatpoly", gate.x1, p2_y + 0.5, gate.x2, n2_y)
        box("gatpoly", gate.cx - 0.15, 8.35, gate.cx + 0.15, 8.65)
        canvas.square("cont", gate.cx, 8.5, CONT)
        box("metal1", gate.cx - STRIP / 2, 8.285, gate.cx + STRIP / 2, 8.715)
    for name, sign in pair("M16"):
        gate = devices[name].gates[0]
        pad_x = sign * 2.3
        box("gatpoly", gate.x1, p2_y + 0.5, gate.x2, n2_y)
        box("gatpoly", min(pad_x, gate.cx) - 0.15, 9.025, max(pad_x, gate.cx) + 0.15, 9.325)
        canvas.square("cont", pad_x, 9.175, CONT)
        box("metal1", pad_x - STRIP / 2, 8.805, pad_x + STRIP / 2, 9.545)
    gate = devices["M7"].gates[0]
    box("gatpoly", gate.x1, p2_y + 0.6, gate.x2, n2_y)
    box("gatpoly", -0.6, 9.7, gate.x2, 10.0)
    canvas.square("cont", -0.45, 9.85, CONT)
    clock = box("metal1", -0.45 - STRIP / 2, 9.635, -0.45 + STRIP / 2, 10.065)

    # set and rst rise on Metal3 to the output stage gates
    for net, sign in (("set", 1), ("rst", -1)):
        x = sign * 2.14
        via(x, cross_y[net], "metal2", "metal3")
        via(x, rows["set_stub"], "metal2", "metal3", pads=False)
        box("metal3", x - WIRE / 2, cross_y[net] - 0.19, x + WIRE / 2, rows["set_stub"] + 0.19)
        via(sign * 1.7, rows["set_stub"], "metal1", "metal2", pads=False)
        box("metal2", min(x, sign * 1.7) - 0.145, rows["set_stub"] - WIRE / 2, max(x, sign * 1.7) + 0.145,
            rows["set_stub"] + WIRE / 2)

    # n1 and n2 between the series pmos
    for name, sign in pair("M15"):
        drain = strip(name, "outer")
        partner = strip("M16" if sign > 0 else "M20", "inner")
        box("metal1", min(drain.x1, partner.x1), p2_y + 0.12, max(drain.x2, partner.x2), p2_y + 0.38)

    # qb from M16, M18 and M17, q from their mirrors
    for name, sign in pair("M16"):
        drain = strip(name, "outer")
        box("metal1", drain.cx - STRIP / 2, p2_y + 0.25, drain.cx + STRIP / 2, n2_y + 0.15)
        inner = strip("M17" if sign > 0 else "M21", "inner")
        canvas.strip_via(drain, n2_y + 0.15)
        canvas.strip_via(inner, n2_y + 0.15)
        box("metal2", min(drain.cx, inner.cx) - 0.145, n2_y + 0.05, max(drain.cx, inner.cx) + 0.145, n2_y + 0.25)

    # cross-couple the output latch: q drives the right gates, qb the left ones
    output_x = strip("M16", "outer").cx
    for net, sign in (("q", -1), ("qb", 1)):
        y = rows[net]
        via(sign * output_x, y, "metal1", "metal2", pads=False)
        via(-sign * 2.3, y, "metal1", "metal2", pads=False)
        box("metal2", min(sign * output_x, -sign * 2.3) - 0.145, y - WIRE / 2,
            max(sign * output_x, -sign * 2.3) + 0.145, y + WIRE / 2)

    # clkb from the inverter up to the tail switch's gate
    clkb = strip("M7", "right")
    box("metal1", clkb.x1, clkb.cy, clkb.x2, n2_y + 0.15)
    via(clkb.cx, rows["clock"], "metal1", "metal3")
    via(clkb.cx, 4.55, "metal2", "metal3")
    box("metal3", clkb.cx - WIRE / 2, 4.55 - 0.19, clkb.cx + WIRE / 2, rows["clock"] + 0.19)

    # outputs rise to the top edge by equal Metal3 risers
    top_edge = top_tap_y + 0.5 + 0.6
    for net, sign in (("q", -1), ("qb", 1)):
        x = sign * output_x
        via(x, rows[net], "metal2", "metal3")
        box("metal3", x - WIRE / 2, rows["q"] - 0.19, x + WIRE / 2, top_edge)
        canvas.pin("metal3", net, Box(x - WIRE / 2, top_edge - 0.6, x + WIRE / 2, top_edge))

    # inputs from the bottom edge to the input devices' gates
    for name, sign in pair("M13"):
        gate = devices[name].gates[0]
        pad = canvas.gate_contact(devices[name], 0, "bottom")
        via(gate.cx, 1.57, "metal1", "metal2", pads=False)
        box("metal2", min(gate.cx, sign * riser) - 0.145, 1.47, max(gate.cx, sign * riser) + 0.145, 1.67)
        via(sign * riser, 1.57, "metal2", "metal3", pads=False)
        box("metal3", sign * riser - WIRE / 2, 0, sign * riser + WIRE / 2, 1.76)
        canvas.pin("metal3", "inn" if sign > 0 else "inp", Box(sign * riser - WIRE / 2, 0, sign * riser + WIRE / 2, 0.6))

    # supplies and clock
    canvas.pin("metal1", "vdd", Box(-1.0, well_tap_y + 0.17, 1.0, well_tap_y + 0.43))
    canvas.pin("metal1", "vss", Box(-rail - 0.25, bottom_tap_y + 0.12, -rail + 0.25, bottom_tap_y + 0.38))
    canvas.pin("metal1", "clk", clock)
    return canvas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout")
    args = parser.parse_args()

    kit_library()
    import klayout.db as db

    for draw in (preamp, latch):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        canvas = draw(layout)
        canvas.write(args.output / f"{canvas.cell.name}.gds")


if __name__ == "__main__":
    main()
