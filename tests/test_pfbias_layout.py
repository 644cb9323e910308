# zarcol_pfbias layout source tests

from pathlib import Path

import klayout.db as db
import pytest

from layout_cases import cdl_variant, load_source
from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "zarcol_pfbias" / "zarcol_pfbias.cdl"


MODULE = load_source("zarcol_pfbias")


def variant(tmp_path, name, **values):
    """The cell's CDL with some parameters of one device replaced."""
    return cdl.read_cell(cdl_variant(tmp_path, "zarcol_pfbias", name, **values), "zarcol_pfbias")


# Room between nets

def boxes_canvas(first, second):
    layout = canvas.CheckedCanvas(cdl.read_cell(SCHEMATIC, "zarcol_pfbias"))
    layout.keep("Metal1", "vref", first)
    layout.keep("Metal1", "rload", second)
    return layout


@pytest.mark.parametrize("gap", [0.18, 0.25])
def test_room_at_the_space_passes(gap):
    boxes_canvas((0.0, 0.0, 0.2, 1.0), (0.2 + gap, 0.0, 0.4 + gap, 1.0)).check_room()


@pytest.mark.parametrize("first, second", [((0.0, 0.0, 0.2, 1.0), (0.375, 0.0, 0.6, 1.0)),
                                           ((0.375, 0.0, 0.6, 1.0), (0.0, 0.0, 0.2, 1.0)),
                                           ((0.0, 0.0, 0.2, 1.0), (0.1, 0.5, 0.3, 1.5))])
def test_room_short_of_the_space_fails(first, second):
    print(f"vref at {first}, rload at {second}")
    with pytest.raises(canvas.LayoutError, match="Metal1 of rload and vref come closer than 0.18 um"):
        boxes_canvas(first, second).check_room()


def test_same_net_may_touch():
    layout = boxes_canvas((0.0, 0.0, 0.2, 1.0), (0.3, 0.0, 0.5, 1.0))
    layout.keep("Metal1", "vref", (0.1, 0.2, 0.4, 0.4))
    with pytest.raises(canvas.LayoutError, match="rload and vref"):
        layout.check_room()
    alone = canvas.CheckedCanvas(cdl.read_cell(SCHEMATIC, "zarcol_pfbias"))
    alone.keep("Metal1", "vref", (0.0, 0.0, 0.2, 1.0))
    alone.keep("Metal1", "vref", (0.25, 0.0, 0.45, 1.0))
    alone.check_room()


# The schematic's own sizes

def test_schematic_builds_with_disjoint_bias_pins(tmp_path):
    cell = cdl.read_cell(SCHEMATIC, "zarcol_pfbias")
    print("building the schematic's sizes")
    layout = MODULE.draw(cell, tmp_path / "zarcol_pfbias.gds")
    exported = db.Layout()
    exported.read(str(tmp_path / "zarcol_pfbias.gds"))
    top = exported.cell("zarcol_pfbias")
    pins = {}
    texts = [shape.dtext for shape in top.shapes(exported.find_layer(10, 25)).each() if shape.is_text()]
    for shape in top.shapes(exported.find_layer(10, 2)).each():
        box = shape.dbbox()
        pins[[text.string for text in texts if box.contains(text.position())][0]] = box
    assert set(pins) == {"VBIAS", "VPBIAS"}
    assert pins["VPBIAS"].right < pins["VBIAS"].left
    assert layout.width / layout.template["row"]["site_width"] == pytest.approx(layout.sites)


# Sizes past the floorplan

@pytest.mark.parametrize("name, values, message", [
    ("MPDA", {"w": "2u"}, "MPDA finger of 2.0 um does not fit the PMOS row"),
    ("MNA", {"w": "2u"}, "leaves no room for its PMOS above"),
    ("MNA", {"ng": "2"}, "needs a new floorplan"),
    ("MPR", {"m": "3"}, "MPR has 3 fingers; the floorplan takes one or two"),
    ("XRD2", {"l": "3u"}, "XRD2 differs from XRD1"),
])
def test_sizes_past_the_floorplan_fail(tmp_path, name, values, message):
    cell = variant(tmp_path, name, **values)
    print(f"{name} with {values}")
    with pytest.raises(canvas.LayoutError, match=message):
        MODULE.Floorplan(cell).build()
