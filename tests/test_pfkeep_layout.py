# zarcol_pfkeep_1 layout source tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from layout_cases import cdl_variant, load_source
from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "zarcol_pfkeep_1" / "zarcol_pfkeep_1.cdl"
CELL = "zarcol_pfkeep_1"


MODULE = load_source(CELL)


def variant(tmp_path, name, line=None, **values):
    """The cell's CDL with one device line replaced, or some of its parameters."""
    return cdl_variant(tmp_path, CELL, name, line, **values)


def both_lengths(tmp_path, length):
    path = variant(tmp_path, "MP1", l=length)
    text = re.sub(r"^(MP2 .*)\bl=\S+", rf"\g<1>l={length}", path.read_text(), flags=re.M)
    path.write_text(text)
    return cdl.read_cell(path, CELL)


# The schematic's own sizes

def pin_boxes(path):
    exported = db.Layout()
    exported.read(str(path))
    top = exported.cell(CELL)
    texts = [shape.dtext for shape in top.shapes(exported.find_layer(8, 25)).each() if shape.is_text()]
    pins = {}
    for shape in top.shapes(exported.find_layer(8, 2)).each():
        box = shape.dbbox()
        pins[[text.string for text in texts if box.contains(text.position())][0]] = box
    return pins


def test_schematic_builds_with_room_for_a_via_on_z(tmp_path):
    print("building the schematic's sizes")
    layout = MODULE.draw(cdl.read_cell(SCHEMATIC, CELL), tmp_path / f"{CELL}.gds")
    rules = layout.rules
    print(f"{layout.sites} sites")
    assert layout.sites <= 12
    pins = pin_boxes(tmp_path / f"{CELL}.gds")
    assert set(pins) == {"Z", "VDD", "VSS"}

    # a Via1 fits the Z pin either way round, centred on a Metal2 track
    reach = rules.via1 / 2 + rules.via1_metal1_enclosure.max()
    z_pin = pins["Z"]
    assert z_pin.width() >= 2 * reach - 1e-6 and z_pin.height() >= 2 * reach - 1e-6
    tracks = layout.template["tracks"]["Metal2"]
    centres = [tracks["offset"] + step * tracks["pitch"] for step in range(layout.sites + 1)]
    assert any(z_pin.left + reach - 1e-6 <= x <= z_pin.right - reach + 1e-6 for x in centres)


@pytest.mark.parametrize("room, on_track", [(0.225, True), (0.22, False)])
def test_z_contact_moves_onto_a_track_only_with_room(room, on_track):
    layout = canvas.Canvas(cdl.read_cell(SCHEMATIC, CELL))
    left = MODULE.track_start(layout, 0.105, 0.15, room)
    print(f"room {room}: left Activ edge at {left}")
    assert left == pytest.approx(0.33 if on_track else 0.105)


# Sizes past the floorplan

@pytest.mark.parametrize("name, values, message", [
    ("MP1", {"ng": "2", "w": "300n"}, "MP1 has 2 fingers; the floorplan takes one"),
    ("MP2", {"m": "2"}, "MP2 has 2 fingers; the floorplan takes one"),
    ("MP1", {"l": "3u"}, "MP1 is 3 um long and MP2 4 um; the shared gate needs equal lengths"),
    ("MP2", {"l": "3u"}, "MP1 is 4 um long and MP2 3 um; the shared gate needs equal lengths"),
    ("MP1", {"l": "4.005u"}, "MP1 has a finger length of 4.005 um"),
    ("MP2", {"w": "155n"}, "MP2 has a finger width of 0.155 um"),
    ("MP2", {"w": "740n"}, r"MP2 finger of 0.74 um does not fit the PMOS row \(2.06 to 2.79\)"),
    ("MP1", {"w": "740n"}, r"the Z diffusion padded to 0.3 um reaches down to 2.05, under the PMOS row \(2.06\)"),
])
def test_sizes_past_the_floorplan_fail(tmp_path, name, values, message):
    cell = cdl.read_cell(variant(tmp_path, name, **values), CELL)
    print(f"{name} with {values}")
    with pytest.raises(canvas.LayoutError, match=message):
        MODULE.build(cell)


@pytest.mark.parametrize("name, values", [("MP2", {"w": "730n"}), ("MP1", {"w": "730n"})])
def test_widest_fingers_fit(tmp_path, name, values):
    cell = cdl.read_cell(variant(tmp_path, name, **values), CELL)
    print(f"{name} with {values}")
    layout = MODULE.draw(cell, tmp_path / f"{CELL}.gds")
    assert layout.sites <= 12


@pytest.mark.parametrize("name", ["MP1", "MP2"])
def test_unpadded_finger_keeps_the_gates_in_line(tmp_path, name):
    cell = cdl.read_cell(variant(tmp_path, name, w="300n"), CELL)
    print(f"{name} 300n wide, the other 150n")
    MODULE.draw(cell, tmp_path / f"{CELL}.gds")
    exported = db.Layout()
    exported.read(str(tmp_path / f"{CELL}.gds"))
    poly = db.Region(exported.cell(CELL).begin_shapes_rec(exported.find_layer(5, 0))).merged()
    assert poly.count() == 1 and poly.is_box()


@pytest.mark.parametrize("length, message", [
    ("290n", "a gate of 0.29 um is shorter than the 0.3 um poly pad of its contact"),
    ("360n", "the VSS riser is too close to the Z pin"),
])
def test_short_gates_fail(tmp_path, length, message):
    print(f"both gates {length} long")
    with pytest.raises(canvas.LayoutError, match=message):
        MODULE.build(both_lengths(tmp_path, length))


def test_shortest_gate_builds(tmp_path):
    print("both gates 370n long")
    layout = MODULE.build(both_lengths(tmp_path, "370n"))
    assert layout.sites == 3


@pytest.mark.parametrize("name, line", [
    ("MP1", "MP1 mid Z VDD VDD sg13_lv_pmos m=1 w=150n l=4u ng=1"),
    ("MP2", "MP2 Z VDD mid VDD sg13_lv_pmos m=1 w=150n l=4u ng=1"),
])
def test_gate_off_vss_fails(tmp_path, name, line):
    print(line)
    with pytest.raises(canvas.LayoutError, match="both gates must be on VSS"):
        MODULE.build(cdl.read_cell(variant(tmp_path, name, line=line), CELL))


def test_renamed_middle_net_fails(tmp_path):
    path = tmp_path / f"{CELL}.cdl"
    path.write_text(re.sub(r"\bmid\b", "x", SCHEMATIC.read_text()))
    with pytest.raises(canvas.LayoutError, match=r"string diffusions are \['VDD', 'x'\], the floorplan needs"):
        MODULE.build(cdl.read_cell(path, CELL))


# Missing or garbled input

def test_missing_device_fails(tmp_path):
    path = tmp_path / f"{CELL}.cdl"
    path.write_text(re.sub(r"^MP2 .*\n", "", SCHEMATIC.read_text(), flags=re.M))
    with pytest.raises(cdl.CdlError, match="zarcol_pfkeep_1 has no device MP2"):
        MODULE.build(cdl.read_cell(path, CELL))


def test_missing_schematic_fails(tmp_path):
    missing = tmp_path / "missing.cdl"
    with pytest.raises(cdl.CdlError, match="no such file"):
        canvas.main(CELL, SCHEMATIC, MODULE.draw, [str(tmp_path / f"{CELL}.gds"), "--cdl", str(missing)])
    assert not (tmp_path / f"{CELL}.gds").exists()
