"""Comparator layout symmetry tests"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal1": (126, 0)}


def asymmetry(layout, cell, layer):
    """Area in um² of one layer that is not covered by its mirror image about x = 0."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return 0.0
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    mirrored = region.transformed(db.Trans(db.Trans.M90))
    return (region ^ mirrored).area() * layout.dbu ** 2


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    print("drawing the comparator into", folder)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, str(ROOT / "layout" / "sar_comparator.py"), "--output", str(folder)], check=True)
    found = {}
    for name in ("sar_preamp", "sar_latch"):
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        found[name] = (layout, layout.top_cell())
    return found


@pytest.mark.parametrize("layer", [name for name in LAYERS if name != "via2"])
def test_preamp_is_its_own_mirror_image(cells, layer):
    # only the vias from the output risers to their own tracks differ between the two sides
    layout, cell = cells["sar_preamp"]
    assert asymmetry(layout, cell, layer) == pytest.approx(0.0, abs=1e-6)


def test_preamp_risers_differ_only_in_their_vias(cells):
    layout, cell = cells["sar_preamp"]
    assert asymmetry(layout, cell, "via2") == pytest.approx(8 * 0.19 * 0.19, rel=1e-6)


@pytest.mark.parametrize("layer", ["activ", "nwell", "psd", "metal4", "metal5", "topmetal1"])
def test_latch_devices_are_mirrored(cells, layer):
    layout, cell = cells["sar_latch"]
    assert asymmetry(layout, cell, layer) == pytest.approx(0.0, abs=1e-6)


def test_latch_outputs_rise_alike(cells):
    layout, cell = cells["sar_latch"]
    top = cell.dbbox().top
    index = layout.find_layer(*LAYERS["metal3"])
    risers = sorted((shape.dbox.left, round(shape.dbox.height(), 3)) for shape in cell.shapes(index).each()
                    if shape.is_box() and abs(shape.dbox.top - top) < 1e-6)
    assert len(risers) == 2
    (left, left_height), (right, right_height) = risers
    assert left == pytest.approx(-(right + 0.2), abs=1e-6)
    assert left_height == right_height


def test_asymmetry_finds_a_moved_shape():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    index = layout.layer(*LAYERS["metal1"])
    cell.shapes(index).insert(db.DBox(-1.0, 0.0, -0.5, 1.0))
    cell.shapes(index).insert(db.DBox(0.5, 0.0, 1.0, 1.0))
    assert asymmetry(layout, cell, "metal1") == 0.0
    cell.shapes(index).insert(db.DBox(1.0, 0.0, 1.1, 1.0))
    assert asymmetry(layout, cell, "metal1") == pytest.approx(0.2)
