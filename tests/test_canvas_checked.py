# Shared floorplan helpers of the canvas

from pathlib import Path

import pytest

from zarcol import canvas, cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "canvas"


def new_canvas():
    return canvas.CheckedCanvas(cdl.read_cell(CASES / "padded_cell.cdl"))


# Fingers of a string

def test_per_finger_repeats_copies_and_fingers():
    cell = cdl.read_cell(CASES / "finger_count.cdl")
    assert canvas.per_finger(cell, ["MP1", "MN1"]) == ["MP1"] + ["MN1"] * 6


def test_per_finger_of_missing_device_fails():
    cell = cdl.read_cell(CASES / "finger_count.cdl")
    with pytest.raises(cdl.CdlError, match="finger_count has no device MN9"):
        canvas.per_finger(cell, ["MN9"])


def test_plan_width_and_net_x():
    layout = new_canvas()
    planned = layout.plan_string("n", "Z", ["MN2", "MN3"])
    print(f"columns at {[column.x for column in planned[1]]}")
    assert canvas.plan_width(planned) == planned[1][-1].right
    assert canvas.net_x(planned, "VSS") == [planned[1][1].x]
    assert canvas.net_x(planned, "Z") == [planned[1][0].x, planned[1][2].x]
    assert canvas.net_x(planned, None) == [column.x for column in planned[1]]
    assert canvas.net_x(planned, "A") == []


# Gate bars

@pytest.mark.parametrize("row, start, device", [("n", "Z", "MN3"), ("p", "Z", "MP1")])
def test_gate_bar_lies_a_space_beyond_the_activ(row, start, device):
    layout = new_canvas()
    rules = layout.rules
    string = layout.padded_string(row, 0.0, start, [device])
    finger = string.fingers[0]
    if row == "n":
        y = layout.contact_above(string)
        bottom = canvas.snap(string.activ_top + rules.poly_activ_space)
        bar = (finger.left, bottom, finger.right, canvas.snap(bottom + rules.poly_width))
        assert y - rules.contact / 2 == pytest.approx(string.activ_top + rules.poly_contact_activ_space)
    else:
        y = layout.contact_below(string)
        top = canvas.snap(string.activ_bottom - rules.poly_activ_space)
        bar = (finger.left, canvas.snap(top - rules.poly_width), finger.right, top)
        assert y + rules.contact / 2 == pytest.approx(string.activ_bottom - rules.poly_contact_activ_space)
    print(f"{device} bar at {bar}, contact at y = {y}")
    layout.gate_bar(string, string.fingers, "A", finger.centre, y)
    assert bar in layout.drawn["GatPoly"]["A"]
    assert any(box[1] <= y - rules.contact / 2 + 1e-6 and box[3] >= y + rules.contact / 2 - 1e-6
               for box in layout.drawn["Metal1"]["A"])


# Clearances

@pytest.mark.parametrize("obstacles, x", [
    ([(0.5, 0.72)], 1.0),
    ([(0.5, 0.73)], 1.01),
    ([(0.5, 0.72), (0.3, 0.75)], 1.03),
    ([(0.3, 0.75), (0.5, 0.72)], 1.03),
    ([(1.5, 1.7)], 1.0),
    ([(1.2, 1.7)], 0.92),
    ([(1.25, 1.7), (1.2, 1.4)], 0.92),
    ([(1.2, 1.4), (1.25, 1.7)], 0.92),
    ([(0.5, 0.9), (1.46, 1.7)], 1.18),
])
def test_clear_x(obstacles, x):
    print(f"Metal1 0.1 um each side of 1.0 among {obstacles}")
    assert new_canvas().clear_x(1.0, 0.1, obstacles, "test") == pytest.approx(x)


def test_clear_x_without_room_fails_with_the_cell_name():
    with pytest.raises(canvas.LayoutError, match=r"^padded_cell: no room for the test contact .*\(0.005 um short\)"):
        new_canvas().clear_x(1.0, 0.1, [(0.5, 0.9), (1.455, 1.7)], "test")


@pytest.mark.parametrize("strips, y", [
    ([], 0.0),
    ([(1.285, 0.0, 1.5, 0.5)], 0.0),
    ([(1.275, 0.0, 1.5, 0.5)], 0.78),
    ([(0.5, 0.0, 0.715, 0.5)], 0.0),
    ([(0.5, 0.0, 0.725, 0.5)], 0.78),
    ([(0.8, 0.0, 1.2, 0.5), (0.8, 0.0, 1.2, 0.7)], 0.98),
    ([(0.8, 0.0, 1.2, 0.7), (0.8, 0.0, 1.2, 0.5)], 0.98),
])
def test_clear_above(strips, y):
    print(f"pad 0.1 um each side of 1.0 over {strips}")
    assert new_canvas().clear_above(strips, 1.0, 0.1, 0.1) == pytest.approx(y)


# Room on Metal2 and Metal1

PIN = (1.0, 1.79, 1.6, 1.99)


@pytest.mark.parametrize("shapes, spans", [
    ([], [(1.1, 1.5)]),
    ([("VPBIAS", (0.0, 2.455, 3.0, 2.655))], [(1.1, 1.5)]),
    ([("VPBIAS", (0.0, 2.45, 3.0, 2.65))], []),
    ([("VPBIAS", (1.81, 1.79, 2.2, 1.99))], [(1.1, 1.5)]),
    ([("VPBIAS", (1.805, 1.79, 2.2, 1.99))], [(1.1, 1.495)]),
    ([("VBIAS", (1.2, 1.795, 1.39, 1.985))], [(1.1, 1.1), (1.49, 1.5)]),
    ([("VPBIAS", (1.81, 1.79, 2.2, 1.99)), ("VPBIAS", (0.0, 1.79, 0.79, 1.99))], [(1.1, 1.5)]),
    ([("VPBIAS", (0.0, 1.79, 0.8, 1.99)), ("VPBIAS", (1.805, 1.79, 2.2, 1.99))], [(1.11, 1.495)]),
    ([("VPBIAS", (1.805, 1.79, 2.2, 1.99)), ("VPBIAS", (0.0, 1.79, 0.8, 1.99))], [(1.11, 1.495)]),
])
def test_via2_landings(shapes, spans):
    print(f"VBIAS pin at {PIN} beside {shapes}")
    metal2 = [("VBIAS", PIN)] + shapes
    assert new_canvas().via2_landings("VBIAS", PIN, metal2) == spans


def test_check_room_names_the_cell():
    layout = new_canvas()
    layout.keep("Metal1", "A", (0.0, 0.0, 0.2, 1.0))
    layout.keep("Metal1", "B", (0.375, 0.0, 0.6, 1.0))
    with pytest.raises(canvas.LayoutError, match=r"^padded_cell: Metal1 of A and B come closer than 0.18 um"):
        layout.check_room()


def test_via2_landings_on_a_pin_too_narrow_are_empty():
    pin = (1.0, 1.79, 1.195, 1.99)
    print(f"VBIAS pin at {pin}")
    assert new_canvas().via2_landings("VBIAS", pin, [("VBIAS", pin)]) == []


def test_via1_room_of_a_pin_without_length_is_empty():
    layout = new_canvas()
    pin = (1.0, 0.5, 1.16, 0.7)
    print(f"A pin at {pin}")
    assert layout.via1_room("A", pin) == []
