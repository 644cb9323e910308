# Layout canvas tests

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cdl"
TEMPLATE = ROOT / "spec" / "template.toml"


def template_text(changes=(), drop=()):
    """The real template with some keys replaced or removed, as TOML text."""
    data = tomllib.loads(TEMPLATE.read_text())
    for key, value in changes:
        table, name = key.rsplit(".", 1)
        data[table][name] = value
    for key in drop:
        table, name = key.rsplit(".", 1)
        del data[table][name]
    lines = []
    for table in ("row", "rail", "nwell", "psd", "activ", "contact", "vbias", "vpbias", "layers"):
        lines.append(f"[{table}]")
        for name, value in data.get(table, {}).items():
            lines.append(f"{name if '.' not in name else repr(name)} = {toml_value(value)}")
    for layer, values in data.get("tracks", {}).items():
        lines.append(f"[tracks.{layer}]")
        lines += [f"{name} = {toml_value(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def load(tmp_path, changes=(), drop=()):
    path = tmp_path / "template.toml"
    path.write_text(template_text(changes, drop))
    return canvas.load_template(path)


def new_canvas(template=None, sites=6):
    cell = cdl.read_cell(CASES / "canvas_cell.cdl")
    return canvas.Canvas(cell, sites, template)


# Template

def test_template_keys_read():
    template = canvas.load_template()
    for table, keys in canvas.TEMPLATE_KEYS.items():
        for key, kind in keys.items():
            assert isinstance(template[table][key], kind), f"{table}.{key}"
    for layer in canvas.TRACK_LAYERS:
        assert set(canvas.TRACK_KEYS) <= set(template["tracks"][layer])


def test_rewritten_template_reads_back(tmp_path):
    assert load(tmp_path)["row"] == canvas.load_template()["row"]


def test_missing_template_fails(tmp_path):
    with pytest.raises(canvas.TemplateError, match="no such file"):
        canvas.load_template(tmp_path / "absent.toml")


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[row\nheight = 3.78\n")
    with pytest.raises(canvas.TemplateError, match="not readable TOML"):
        canvas.load_template(path)


@pytest.mark.parametrize("key", ["row.height", "nwell.bottom", "psd.side", "contact.first_x", "vbias.y",
                                 "vpbias.y", "vpbias.layer", "vpbias.metal3_track_y", "layers.prBoundary"])
def test_missing_key_fails(tmp_path, key):
    print(f"dropping {key}")
    with pytest.raises(canvas.TemplateError, match=f"key {key} is missing"):
        load(tmp_path, drop=[key])


def test_missing_vpbias_table_fails(tmp_path):
    path = tmp_path / "template.toml"
    text = template_text()
    start = text.index("[vpbias]")
    path.write_text(text[:start] + text[text.index("[layers]"):])
    print("template without [vpbias]")
    with pytest.raises(canvas.TemplateError, match=r"table \[vpbias\] is missing"):
        canvas.load_template(path)


def test_missing_track_table_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template_text().split("[tracks.Metal3]")[0])
    with pytest.raises(canvas.TemplateError, match=r"table \[tracks.Metal3\] is missing"):
        canvas.load_template(path)


@pytest.mark.parametrize("key, value, message", [
    ("row.height", "3.78", "is not a number"),
    ("nwell.bottom", True, "is not a number"),
    ("vbias.on_track", 1, "is not a bool"),
    ("rail.layer", "Metal2", "rails on Metal2"),
    ("vbias.layer", "Metal3", "VBIAS on Metal3"),
    ("vpbias.layer", "Metal3", "VPBIAS on Metal3"),
    ("vpbias.layer", "Metal1", "VPBIAS on Metal1"),
    ("vpbias.on_track", 0, "is not a bool"),
    ("vpbias.metal3_track_y", "2.1", "is not a number"),
    ("psd.tie_top", 1.8, "pSD edges are out of order"),
    ("nwell.bottom", 4.5, "nwell.bottom is not below nwell.top"),
    ("activ.vdd_tie_bottom", 0.1, "Activ tie edges are out of order"),
    ("layers.prBoundary", [189], "is not \\[layer, datatype\\]"),
])
def test_bad_value_fails(tmp_path, key, value, message):
    with pytest.raises(canvas.TemplateError, match=message):
        load(tmp_path, changes=[(key, value)])


@pytest.mark.parametrize("key, value", [("vpbias.metal3_track_y", 1.68), ("vbias.metal3_track_y", 2.1)])
def test_bias_straps_on_one_track_fail(tmp_path, key, value):
    print(f"{key} = {value}")
    with pytest.raises(canvas.TemplateError, match=f"VBIAS and VPBIAS share the Metal3 track at {value}"):
        load(tmp_path, changes=[(key, value)])


@pytest.mark.parametrize("key, value", [("vpbias.metal3_track_y", 1.685), ("vbias.metal3_track_y", 2.095)])
def test_bias_straps_on_near_tracks_read(tmp_path, key, value):
    template = load(tmp_path, changes=[(key, value)])
    assert template["vbias"]["metal3_track_y"] != template["vpbias"]["metal3_track_y"]


def test_template_bias_straps():
    template = canvas.load_template()
    assert template["vpbias"]["y"] == template["vbias"]["y"]
    assert template["vpbias"]["layer"] == template["vbias"]["layer"] == "Metal2"
    assert (template["vbias"]["metal3_track_y"], template["vpbias"]["metal3_track_y"]) == (1.68, 2.1)


# Width

@pytest.mark.parametrize("width, sites", [(0.48, 1), (1.44, 3), (1.445, 4), (1.435, 3), (12.0, 25)])
def test_width_snapped_to_site(width, sites):
    assert canvas.sites_for(width, canvas.load_template()) == sites


def test_cell_width_is_whole_sites():
    layout = new_canvas(sites=7)
    assert layout.width == pytest.approx(7 * layout.template["row"]["site_width"])
    layout.fit(2.0)
    assert layout.sites == 5
    assert layout.width == pytest.approx(2.4)


@pytest.mark.parametrize("sites", [0, -1, 2.5, True])
def test_bad_site_count_fails(sites):
    with pytest.raises(canvas.LayoutError):
        new_canvas(sites=sites)


def test_zero_width_fails():
    with pytest.raises(canvas.LayoutError):
        canvas.sites_for(0.0, canvas.load_template())


# Row limits from the template and the kit's rules

def test_row_limits():
    layout = new_canvas()
    assert layout.nmos_bottom() == pytest.approx(0.48)
    assert layout.nmos_top_limit() == pytest.approx(1.44)
    assert layout.pmos_top() == pytest.approx(3.30)
    assert layout.pmos_bottom_limit() == pytest.approx(2.06)


def test_nmos_limit_takes_the_lower_edge(tmp_path):
    # NWell edge binds first, then the pSD edge
    assert new_canvas(load(tmp_path)).nmos_top_limit() == pytest.approx(1.44)
    lifted = load(tmp_path, changes=[("nwell.bottom", 1.90)])
    assert new_canvas(lifted).nmos_top_limit() == pytest.approx(1.46)


def test_pmos_top_takes_the_lower_edge(tmp_path):
    assert new_canvas(load(tmp_path)).pmos_top() == pytest.approx(3.30)
    lowered = load(tmp_path, changes=[("activ.vdd_tie_bottom", 3.45)])
    assert new_canvas(lowered).pmos_top() == pytest.approx(3.20)


def test_nmos_bottom_takes_the_higher_edge(tmp_path):
    assert new_canvas(load(tmp_path)).nmos_bottom() == pytest.approx(0.48)
    raised = load(tmp_path, changes=[("activ.vss_tie_top", 0.30), ("psd.tie_top", 0.33)])
    assert new_canvas(raised).nmos_bottom() == pytest.approx(0.63)
    tie = load(tmp_path, changes=[("activ.vss_tie_top", 0.30)])
    assert new_canvas(tie).nmos_bottom() == pytest.approx(0.55)


def test_nmos_finger_at_limit_fits():
    layout = new_canvas()
    layout.frame()
    string = layout.string("n", 0.2, "Z", ["MN1"])
    assert string.fingers[0].top == pytest.approx(1.44)


def test_nmos_finger_past_limit_fails():
    layout = new_canvas()
    layout.frame()
    with pytest.raises(canvas.LayoutError, match="MN2 is 0.965 um tall"):
        layout.string("n", 0.2, "Z", ["MN2"])


def test_nmos_finger_past_limit_fits_under_lifted_nwell():
    layout = new_canvas(sites=8)
    layout.lift_nwell(0.38, 3.46, 3.39)
    layout.frame(pmos_implant=False)
    string = layout.string("n", 1.3, "Z", ["MN2"])
    assert string.fingers[0].top == pytest.approx(1.445)


def test_pmos_finger_at_and_past_limit():
    layout = new_canvas()
    layout.frame()
    assert layout.string("p", 0.2, "Z", ["MP1"]).fingers[0].bottom == pytest.approx(2.06)
    with pytest.raises(canvas.LayoutError, match="MP2 finger of 1.245 um does not fit"):
        layout.string("p", 1.2, "Z", ["MP2"])


# Strings and completeness

def test_string_follows_nets():
    layout = new_canvas(sites=8)
    layout.frame()
    string = layout.string("n", 0.2, "VSS", ["MN3", "MN3"])
    assert [column.net for column in string.columns] == ["VSS", "Z", "VSS"]
    assert [finger.instance for finger in string.fingers] == ["MN3.1", "MN3.2"]
    assert string.right - string.left == pytest.approx(layout.string_width(["MN3", "MN3"]))


def test_string_with_wrong_net_fails():
    layout = new_canvas()
    with pytest.raises(canvas.LayoutError, match="MN1 does not connect to VDD"):
        layout.string("n", 0.2, "VDD", ["MN1"])


def test_string_in_wrong_row_fails():
    layout = new_canvas()
    with pytest.raises(canvas.LayoutError, match="MP1 is an pmos and cannot sit in the n row"):
        layout.string("n", 0.2, "Z", ["MP1"])


def test_too_many_fingers_fail():
    layout = new_canvas(sites=8)
    layout.frame()
    with pytest.raises(canvas.LayoutError, match="MN3 has 2 fingers in the CDL"):
        layout.string("n", 0.2, "VSS", ["MN3", "MN3", "MN3"])


def test_unplaced_finger_fails_export():
    layout = new_canvas()
    layout.frame()
    with pytest.raises(canvas.LayoutError, match="fingers not placed: MN1 MN2 MN3.1 MN3.2 MP1 MP2"):
        layout.export()


# Frame and pins

def shapes(layout, layer, datatype):
    """(box, text) of each shape on a layer of the exported cell; text is None for a polygon."""
    exported = layout.export()
    top = exported.cell(layout.cell.name)
    index = exported.find_layer(layer, datatype)
    assert index is not None, f"no layer {layer}/{datatype}"
    found = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            found.append(((text.x, text.y), text.string))
        else:
            found.append((shape.dbbox(), None))
    return found


def boxes(layout, layer, datatype):
    return [box for box, text in shapes(layout, layer, datatype) if text is None]


def labels(layout, layer, datatype):
    return [(text, point) for point, text in shapes(layout, layer, datatype) if text is not None]


def placed_canvas(layout=None):
    """The test cell with its strings placed on a 12-site canvas; VBIAS on a pin from 1 to 3 um."""
    layout = layout or new_canvas(sites=12)
    layout.frame()
    layout.string("n", 0.2, "Z", ["MN1"])
    layout.drawn_elsewhere("MN2")
    layout.string("p", 0.2, "Z", ["MP1"])
    layout.drawn_elsewhere("MP2")
    layout.string("n", 2.2, "VSS", ["MN3", "MN3"])
    layout.vbias_pin(1.0, 3.0)
    return layout


def test_vbias_pin_at_mid_height_on_metal2():
    layout = placed_canvas()
    y = layout.template["vbias"]["y"]
    assert y == pytest.approx(layout.height / 2)
    pins = boxes(layout, 10, 2)
    assert len(pins) == 1 and pins[0].center().y == pytest.approx(y)
    assert [(text, round(point[1], 3)) for text, point in labels(layout, 10, 25)] == [("VBIAS", y)]
    assert "VBIAS" not in [text for text, _ in labels(layout, 8, 25)]


def vpbias_cell(tmp_path):
    """The canvas test cell with a VPBIAS port on MP1's gate."""
    text = (CASES / "canvas_cell.cdl").read_text()
    text = text.replace("A Z VBIAS VDD VSS", "A Z VBIAS VPBIAS VDD VSS").replace("VBIAS:I", "VBIAS:I VPBIAS:I")
    text = text.replace("MP1 Z A VDD", "MP1 Z VPBIAS VDD")
    path = tmp_path / "canvas_cell.cdl"
    path.write_text(text)
    return cdl.read_cell(path)


def test_vpbias_pin_beside_vbias_on_metal2(tmp_path):
    layout = placed_canvas(canvas.Canvas(vpbias_cell(tmp_path), 12))
    layout.vpbias_pin(3.5, 4.5)
    y = layout.template["vpbias"]["y"]
    pins = sorted(boxes(layout, 10, 2), key=lambda box: box.left)
    assert [edge for box in pins for edge in (box.left, box.right)] == pytest.approx([1.0, 3.0, 3.5, 4.5])
    assert all(box.center().y == pytest.approx(y) for box in pins)
    assert sorted(text for text, _ in labels(layout, 10, 25)) == ["VBIAS", "VPBIAS"]


def test_vpbias_pin_without_net_fails():
    layout = placed_canvas()
    with pytest.raises(canvas.LayoutError, match="canvas_cell has no net VPBIAS"):
        layout.vpbias_pin(3.5, 4.5)


def test_frame_has_rail_pins_and_boundary():
    layout = placed_canvas()
    boundary = boxes(layout, *layout.template["layers"]["prBoundary"])
    assert len(boundary) == 1
    assert (boundary[0].left, boundary[0].bottom) == (0, 0)
    assert (boundary[0].right, boundary[0].top) == pytest.approx((layout.width, layout.height))
    found = dict(labels(layout, 8, 25))
    assert found["VSS"][1] == pytest.approx(0.0)
    assert found["VDD"][1] == pytest.approx(layout.height)
    half = layout.template["rail"]["width"] / 2
    rails = boxes(layout, 8, 2)
    assert any(box.bottom == pytest.approx(-half) and box.width() == pytest.approx(layout.width) for box in rails)


def load_cell_script(name):
    path = ROOT / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["zarcol_pfbuf_t3_1", "zarcol_pfbias"])
def test_cell_vbias_pin_and_width(tmp_path, name):
    from klayout import db
    module = load_cell_script(name)
    print(f"building {name}")
    path = tmp_path / f"{name}.gds"
    assert canvas.main(name, module.SCHEMATIC, module.draw, [str(path)]) == 0
    template = canvas.load_template()
    exported = db.Layout()
    exported.read(str(path))
    top = exported.cell(name)
    width = top.dbbox_per_layer(exported.find_layer(*template["layers"]["prBoundary"])).width()
    site = template["row"]["site_width"]
    assert width / site == pytest.approx(round(width / site))
    pins = [shape.dbbox() for shape in top.shapes(exported.find_layer(10, 2)).each()]
    assert pins and all(pin.center().y == pytest.approx(template["vbias"]["y"]) for pin in pins)
    assert not top.shapes(exported.find_layer(8, 2)).is_empty()
    texts = {shape.dtext.string for shape in top.shapes(exported.find_layer(8, 25)).each() if shape.is_text()}
    assert "VBIAS" not in texts and {"VDD", "VSS"} <= texts


# Buffer bias pins

BUFFER = "zarcol_pfbuf_t3_1"
LOAD_SIZES = [(None, None), (1.24, 0.2), (1.05, 0.3), (1.05, 0.45), (1.24, 0.45), (1.05, 0.2)]


def build_buffer(tmp_path, width=None, length=None):
    """The buffer's GDS from its CDL, with the loads MP3 and MP4 resized when width and length are given."""
    module = load_cell_script(BUFFER)
    schematic = Path(module.SCHEMATIC)
    if width is not None:
        text = schematic.read_text()
        text, count = re.subn(r"^(MP[34] \S+ VPBIAS VDD VDD sg13_lv_pmos .*?)w=\S+ l=\S+",
                              rf"\g<1>w={width}u l={length}u", text, flags=re.MULTILINE)
        assert count == 2, "the CDL no longer has the two loads on VPBIAS"
        schematic = tmp_path / f"{BUFFER}.cdl"
        schematic.write_text(text)
    print(f"building {BUFFER} from {schematic.name}, loads {width or 'as drawn'} x {length or 'as drawn'} um")
    path = tmp_path / f"{BUFFER}.gds"
    assert canvas.main(BUFFER, schematic, module.draw, [str(path), "--cdl", str(schematic)]) == 0
    return path


def metal2_pins(path):
    """Metal2 pin boxes by label, and every other Metal2 and Via1 box, from a GDS."""
    from klayout import db
    exported = db.Layout()
    exported.read(str(path))
    top = exported.cell(BUFFER)

    def layer(number, datatype):
        index = exported.find_layer(number, datatype)
        return [] if index is None else list(top.shapes(index).each())

    texts = [(shape.dtext.string, shape.dtext.x, shape.dtext.y) for shape in layer(10, 25) if shape.is_text()]
    pins = {}
    for shape in layer(10, 2):
        box = shape.dbbox()
        names = [name for name, x, y in texts if box.contains(db.DPoint(x, y))]
        assert len(names) == 1, f"Metal2 pin at {box} has labels {names}"
        pins[names[0]] = box
    region = db.Region(top.begin_shapes_rec(exported.find_layer(10, 0))).merged()
    metal2 = [polygon.bbox().to_dtype(exported.dbu) for polygon in region.each()]
    vias = [shape.dbbox() for shape in layer(19, 0)]
    return pins, metal2, vias


def via2_room(pin, metal2, vias, template):
    """Widest stretch of a pin where a Via2 from either bias strap fits, with Metal2 clear of other shapes."""
    from c4m.pdk import ihpsg13g2 as kit
    prims = kit.tech.primitives
    via2 = prims["Via2"]
    side = via2.width / 2 + via2.min_bottom_enclosure[0].min()
    reach = via2.width / 2 + via2.min_bottom_enclosure[0].max()
    space = prims["Metal2"].min_space
    straps = [template[name]["metal3_track_y"] for name in ("vbias", "vpbias")]
    low, high = min(straps) - reach, max(straps) + reach
    spans = [(pin.left + side, pin.right - side)]
    blocked = [(box.left - space - side, box.right + space + side) for box in metal2
               if not box.overlaps(pin) and box.bottom < high + space and box.top > low - space]
    blocked += [(box.left - via2.width / 2, box.right + via2.width / 2) for box in vias if box.overlaps(pin)]
    for left, right in blocked:
        spans = [piece for start, end in spans for piece in ((start, min(end, left)), (max(start, right), end))
                 if piece[1] > piece[0] - 1e-9]
    return max((end - start for start, end in spans), default=None)


@pytest.mark.parametrize("width, length", LOAD_SIZES)
def test_buffer_bias_pins(tmp_path, width, length):
    template = canvas.load_template()
    pins, metal2, vias = metal2_pins(build_buffer(tmp_path, width, length))
    assert set(pins) == {"VBIAS", "VPBIAS"}
    vbias, vpbias = pins["VBIAS"], pins["VPBIAS"]
    print(f"VPBIAS {vpbias.left:.3f} to {vpbias.right:.3f}, VBIAS {vbias.left:.3f} to {vbias.right:.3f} um")
    for name, pin in pins.items():
        assert pin.center().y == pytest.approx(template[name.lower()]["y"]), name
        assert pin.height() == pytest.approx(template["tracks"]["Metal2"]["width"]), name
    gap = max(vbias.left - vpbias.right, vpbias.left - vbias.right)
    assert gap >= 0.21 - 1e-9, f"VBIAS and VPBIAS pins are {gap:.3f} um apart"
    for name, pin in pins.items():
        room = via2_room(pin, metal2, vias, template)
        print(f"  {name}: Via2 centres over {room} um")
        assert room is not None and room >= 0, f"no Via2 from either strap lands on the {name} pin"


@pytest.mark.parametrize("width, length, message", [
    (1.185, 0.2, "MP3 has a finger width of 1.185 um"),
    (1.24, 0.325, "MP3 has a finger length of 0.325 um"),
])
def test_buffer_load_off_the_double_grid_fails(tmp_path, width, length, message):
    with pytest.raises(canvas.LayoutError, match=message):
        build_buffer(tmp_path, width, length)


def test_via2_room_finds_blocked_pin():
    from klayout import db
    template = canvas.load_template()
    pin = db.DBox(1.0, 1.79, 1.6, 1.99)
    assert via2_room(pin, [pin], [], template) == pytest.approx(0.4)
    # a wire 0.21 um over the upper strap's Via2 leaves the pin open, 0.205 um closes it
    assert via2_room(pin, [pin, db.DBox(0.0, 2.455, 3.0, 2.655)], [], template) == pytest.approx(0.4)
    assert via2_room(pin, [pin, db.DBox(0.0, 2.45, 3.0, 2.65)], [], template) is None
    # a Via1 under the pin narrows it from either end
    assert via2_room(pin, [pin], [db.DBox(1.005, 1.795, 1.195, 1.985)], template) == pytest.approx(0.21)
    assert via2_room(pin, [pin], [db.DBox(1.305, 1.795, 1.495, 1.985)], template) == pytest.approx(0.11)
