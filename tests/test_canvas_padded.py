# Padded string tests

from pathlib import Path

import pytest

from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "canvas" / "padded_cell.cdl"
OTHER = ["MN1", "MN2", "MN3", "MN4", "MP1", "MP2"]


def new_canvas(sites=12):
    return canvas.Canvas(cdl.read_cell(CASE), sites)


def geometry(string):
    columns = [(column.net, column.left, column.right, column.bottom, column.top, column.x)
               for column in string.columns]
    fingers = [(finger.left, finger.right, finger.bottom, finger.top) for finger in string.fingers]
    return columns, fingers


def test_contact_band():
    layout = new_canvas()
    assert layout.contact_band() == pytest.approx(0.30)


@pytest.mark.parametrize("devices", [["MN2"], ["MN3"], ["MN2", "MN3"]])
def test_fingers_that_hold_a_contact_match_string(devices):
    print(f"planning {devices}")
    planned = new_canvas()
    fingers, columns = planned.plan_string("n", "Z", devices)
    drawn = new_canvas().string("n", 0.0, "Z", devices)
    expected = geometry(drawn)
    found = geometry(canvas.String(row="n", fingers=fingers, columns=columns))
    assert [value for finger in found[1] for value in finger] == pytest.approx(
        [value for finger in expected[1] for value in finger])
    for mine, theirs in zip(found[0], expected[0]):
        assert mine[0] == theirs[0]
        assert mine[1:] == pytest.approx(theirs[1:])


def test_narrow_finger_gets_padded_columns():
    layout = new_canvas()
    rules = layout.rules
    fingers, columns = layout.plan_string("n", "Z", ["MN1"])
    finger = fingers[0]
    bottom = layout.nmos_bottom()
    assert finger.top - finger.bottom == pytest.approx(0.15)

    # both diffusions are a contact band tall and stay Gat.d clear of the gate
    for column in columns:
        assert column.top - column.bottom == pytest.approx(0.30)
        assert column.bottom == pytest.approx(bottom)
    assert finger.left - columns[0].right == pytest.approx(rules.poly_activ_space)
    assert columns[1].left - finger.right == pytest.approx(rules.poly_activ_space)

    # contacts keep their Activ enclosure from the padded edge
    assert finger.left - columns[0].x == pytest.approx(0.22)
    assert columns[1].x - finger.right == pytest.approx(0.22)
    assert layout.padded_width("n", "Z", ["MN1"]) == pytest.approx(0.37 + 0.8 + 0.37)


def test_just_under_the_band_is_padded():
    layout = new_canvas()
    at_limit_fingers, at_limit = layout.plan_string("n", "Z", ["MN3"])
    under_fingers, under = layout.plan_string("n", "Z", ["MN4"])
    assert at_limit_fingers[0].left - at_limit[0].right == pytest.approx(0.0)
    assert under_fingers[0].left - under[0].right == pytest.approx(layout.rules.poly_activ_space)
    assert under[0].x - at_limit[0].x == pytest.approx(0.0)
    assert layout.padded_width("n", "Z", ["MN4"]) - layout.padded_width("n", "Z", ["MN3"]) == pytest.approx(0.06)
    assert under[0].top - under[0].bottom == pytest.approx(0.30)


@pytest.mark.parametrize("devices, nets", [(["MN1", "MN2"], ["Z", "VSS", "Z"]), (["MN2", "MN1"], ["Z", "VSS", "Z"])])
def test_shared_column_pads_only_the_narrow_side(devices, nets):
    layout = new_canvas()
    rules = layout.rules
    fingers, columns = layout.plan_string("n", "Z", devices)
    assert [column.net for column in columns] == nets
    shared = columns[1]
    narrow, wide = (fingers[0], fingers[1]) if devices[0] == "MN1" else (fingers[1], fingers[0])
    print(f"shared column {shared.left} to {shared.right}, contact at {shared.x}")
    assert shared.top - shared.bottom == pytest.approx(0.30)
    assert abs(shared.x - (narrow.right if narrow.right <= shared.x else narrow.left)) == pytest.approx(0.22)
    assert abs(shared.x - (wide.left if wide.left >= shared.x else wide.right)) == pytest.approx(0.19)
    gap = (shared.left - narrow.right) if narrow.right <= shared.left else (narrow.left - shared.right)
    assert gap == pytest.approx(rules.poly_activ_space)


def test_pmos_band_hangs_from_the_row_top():
    layout = new_canvas()
    _, columns = layout.plan_string("p", "Z", ["MP1"])
    for column in columns:
        assert column.top == pytest.approx(layout.pmos_top())
        assert column.top - column.bottom == pytest.approx(0.30)


def test_padded_string_draws_and_exports():
    layout = new_canvas()
    layout.frame()
    string = layout.padded_string("n", 0.5, "Z", ["MN1", "MN2"])
    assert [finger.instance for finger in string.fingers] == ["MN1", "MN2"]
    assert string.right - string.left == pytest.approx(layout.padded_width("n", "Z", ["MN1", "MN2"]))
    for column in string.columns:
        assert column.strip[0] < column.x < column.strip[2]
    for name in OTHER[2:]:
        layout.drawn_elsewhere(name)
    exported = layout.export()
    assert exported.cell("padded_cell") is not None


@pytest.mark.parametrize("row, start, devices, message", [
    ("n", "VDD", ["MN1"], "MN1 does not connect to VDD"),
    ("n", "Z", [], "at least one finger"),
    ("p", "Z", ["MN1"], "MN1 is an nmos and cannot sit in the p row"),
    ("x", "Z", ["MN1"], "row must be 'n' or 'p'"),
])
def test_bad_strings_fail(row, start, devices, message):
    with pytest.raises(canvas.LayoutError, match=message):
        new_canvas().plan_string(row, start, devices)


def test_finger_past_the_pmos_row_fails():
    with pytest.raises(canvas.LayoutError, match="MP2 finger of 1.0 um does not fit"):
        canvas.Canvas(cdl.read_cell(CASE), 12, template=short_template()).plan_string("p", "Z", ["MP2"])


def short_template():
    template = canvas.load_template()
    template["psd"]["pmos_bottom"] = 2.30
    return template


# Lowered PMOS strings

def test_lowered_pmos_band_hangs_from_its_top():
    layout = new_canvas()
    fingers, columns = layout.plan_string("p", "Z", ["MP1"], top=2.79)
    print(f"finger {fingers[0].bottom} to {fingers[0].top}")
    assert fingers[0].top == pytest.approx(2.79)
    assert fingers[0].bottom == pytest.approx(2.64)
    for column in columns:
        assert column.top == pytest.approx(2.79)
        assert column.bottom == pytest.approx(2.49)


def test_top_at_the_row_top_matches_the_default():
    layout = new_canvas()
    fingers, columns = layout.plan_string("p", "Z", ["MP1"])
    default = geometry(canvas.String(row="p", fingers=fingers, columns=columns))
    fingers, columns = layout.plan_string("p", "Z", ["MP1"], top=layout.pmos_top())
    assert geometry(canvas.String(row="p", fingers=fingers, columns=columns)) == default


def test_top_above_the_row_fails():
    layout = new_canvas()
    with pytest.raises(canvas.LayoutError, match="a PMOS string top at 3.305 is above the row's top at 3.3"):
        layout.plan_string("p", "Z", ["MP1"], top=3.305)


def test_top_in_the_nmos_row_fails():
    with pytest.raises(canvas.LayoutError, match="only a PMOS string takes a top, not the n row"):
        new_canvas().plan_string("n", "Z", ["MN1"], top=1.0)


@pytest.mark.parametrize("top, fits", [(3.06, True), (3.055, False)])
def test_lowered_finger_at_and_past_the_row_bottom(top, fits):
    layout = new_canvas()
    layout.frame()
    print(f"MP2 hanging from {top}")
    if fits:
        string = layout.string("p", 1.2, "Z", ["MP2"], top=top)
        assert string.fingers[0].bottom == pytest.approx(layout.pmos_bottom_limit())
    else:
        with pytest.raises(canvas.LayoutError, match=r"MP2 finger of 1.0 um does not fit the PMOS row \(2.06 to 3.055\)"):
            layout.string("p", 1.2, "Z", ["MP2"], top=top)


def test_lowered_padded_string_draws():
    layout = new_canvas()
    layout.frame()
    string = layout.padded_string("p", 0.5, "Z", ["MP1"], top=2.79)
    assert string.fingers[0].top == pytest.approx(2.79)
    assert string.right - string.left == pytest.approx(layout.padded_width("p", "Z", ["MP1"], top=2.79))
    for column in string.columns:
        assert column.strip[1] > column.bottom and column.strip[3] < column.top


@pytest.mark.parametrize("top, fits", [(2.36, True), (2.355, False)])
def test_lowered_band_at_and_past_the_row_bottom(top, fits):
    layout = new_canvas()
    print(f"MP1 hanging from {top}")
    if fits:
        _, columns = layout.plan_string("p", "Z", ["MP1"], top=top)
        assert min(column.bottom for column in columns) == pytest.approx(layout.pmos_bottom_limit())
    else:
        with pytest.raises(canvas.LayoutError,
                           match=r"the Z diffusion padded to 0.3 um reaches down to 2.055, under the PMOS row \(2.06\)"):
            layout.plan_string("p", "Z", ["MP1"], top=top)
