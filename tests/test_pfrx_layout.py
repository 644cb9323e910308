# zarcol_pfrx_1 layout source tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from layout_cases import cdl_variant, load_source
from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "zarcol_pfrx_1" / "zarcol_pfrx_1.cdl"


MODULE = load_source("zarcol_pfrx_1")


def variant(tmp_path, name, **values):
    """The cell's CDL with some parameters of one device replaced."""
    return cdl.read_cell(cdl_variant(tmp_path, "zarcol_pfrx_1", name, **values), "zarcol_pfrx_1")


def pins(path):
    """Pin boxes of a written GDS by label, with the layer number of each."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("zarcol_pfrx_1")
    found = {}
    for number in (8, 10):
        texts = [shape.dtext for shape in top.shapes(layout.find_layer(number, 25)).each() if shape.is_text()]
        for shape in top.shapes(layout.find_layer(number, 2)).each():
            box = shape.dbbox()
            for text in texts:
                if box.contains(text.position()):
                    found[text.string] = (number, box)
    return found


# The schematic's own sizes

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("pfrx") / "zarcol_pfrx_1.gds"
    print("building the schematic's sizes")
    layout = MODULE.draw(cdl.read_cell(SCHEMATIC, "zarcol_pfrx_1"), path)
    return layout, pins(path)


def test_schematic_fits_eighteen_sites(drawn):
    layout, _ = drawn
    print(f"{layout.sites} sites, {layout.width} um")
    assert layout.sites <= 18
    assert layout.width == pytest.approx(layout.sites * layout.template["row"]["site_width"])


def test_signal_pins_on_metal1_and_bias_pins_on_metal2(drawn):
    layout, found = drawn
    assert set(found) == {"A", "Y", "VBIAS", "VPBIAS", "VDD", "VSS"}
    assert found["A"][0] == 8 and found["Y"][0] == 8
    for net in ("VBIAS", "VPBIAS"):
        number, box = found[net]
        assert number == 10
        assert box.center().y == pytest.approx(layout.template[net.lower()]["y"])
    assert found["VPBIAS"][1].right < found["VBIAS"][1].left


def test_signal_pins_hold_a_via1(drawn):
    layout, found = drawn
    for net in ("A", "Y"):
        box = found[net][1]
        spans = layout.via1_room(net, (box.left, box.bottom, box.right, box.top))
        print(f"{net} pin {box}, Via1 centres {spans}")
        assert spans and max(high - low for low, high in spans) >= 0.0


# Via1 room on a pin

def room_canvas(*boxes):
    layout = canvas.CheckedCanvas(cdl.read_cell(SCHEMATIC, "zarcol_pfrx_1"))
    for net, box in boxes:
        layout.keep("Metal1", net, box)
    return layout


PIN = (1.0, 0.5, 1.16, 2.5)


def test_via1_room_on_a_free_pin():
    assert room_canvas(("A", PIN)).via1_room("A", PIN) == [(0.645, 2.355)]


@pytest.mark.parametrize("box, spans", [
    ((1.36, 1.0, 1.5, 1.2), [(0.645, 0.675), (1.525, 2.355)]),
    ((1.365, 1.0, 1.5, 1.2), [(0.645, 2.355)]),
    ((0.6, 0.0, 0.795, 3.0), [(0.645, 2.355)]),
    ((0.6, 0.0, 0.8, 3.0), []),
    ((0.6, 0.0, 0.8, 0.3), [(0.645, 2.355)]),
    ((0.6, 0.0, 0.8, 0.6), [(0.925, 2.355)]),
])
def test_via1_room_kept_from_another_net(box, spans):
    print(f"Y Metal1 at {box}")
    layout = room_canvas(("A", PIN), ("Y", box))
    assert layout.via1_room("A", PIN) == spans


def test_part_keeps_the_columns_beside_its_fingers():
    layout = MODULE.Floorplan(cdl.read_cell(SCHEMATIC, "zarcol_pfrx_1"))
    layout.place()
    stage = MODULE.part(layout.strings["stage"], ["MP3"])
    output = MODULE.part(layout.strings["output"], ["MN3"])
    assert [finger.device.name for finger in stage.fingers] == ["MP3", "MP3"]
    assert [column.net for column in stage.columns] == ["VDD", "o2", "VDD"]
    assert [column.net for column in output.columns] == ["VSS", "o2"]


# Sizes past the floorplan

@pytest.mark.parametrize("name, values, message", [
    ("MN1", {"w": "2u"}, "leaves no room for the mirror PMOS"),
    ("MPR", {"w": "1.24u"}, "leaves no room for the load PMOS"),
    ("MP3", {"ng": "1", "w": "700n"}, "needs a new floorplan"),
    ("MP4", {"l": "200n"}, "MN4 and MP4 are not lined up"),
    ("MP1", {"w": "2u"}, "MP1 finger of 2.0 um does not fit the PMOS row"),
    ("MPR", {"w": "1.2u"}, "^zarcol_pfrx_1: GatPoly of VPBIAS and vref come closer than 0.18 um"),
])
def test_sizes_past_the_floorplan_fail(tmp_path, name, values, message):
    cell = variant(tmp_path, name, **values)
    print(f"{name} with {values}")
    with pytest.raises(canvas.LayoutError, match=message):
        MODULE.Floorplan(cell).build()


def test_missing_device_fails(tmp_path):
    path = tmp_path / "zarcol_pfrx_1.cdl"
    path.write_text(re.sub(r"^MNC .*\n", "", SCHEMATIC.read_text(), flags=re.M))
    print("the schematic without MNC")
    with pytest.raises(cdl.CdlError, match="zarcol_pfrx_1 has no device MNC"):
        MODULE.Floorplan(cdl.read_cell(path, "zarcol_pfrx_1")).build()


def test_missing_schematic_fails(tmp_path):
    missing = tmp_path / "none.cdl"
    print(f"reading {missing}")
    with pytest.raises(cdl.CdlError, match="no such file"):
        MODULE.canvas.main(MODULE.CELL, missing, MODULE.draw, [str(tmp_path / "out.gds")])
