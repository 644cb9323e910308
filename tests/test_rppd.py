# rppd placement tests

import os
import subprocess
import sys

import klayout.db as db
import pytest

from zarcol import rppd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


LAYOUTS = []


def new_cell():
    # keep the layout alive, a Cell does not own it
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("top")


def shapes_on(cell, key):
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == key:
            found += [shape for shape in cell.shapes(index).each()]
    return found


def near(box, left, bottom, right, top):
    return all(abs(a - b) < 1e-6 for a, b in
               zip((box.left, box.bottom, box.right, box.top), (left, bottom, right, top)))


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_segments_and_terminals(segments):
    cell = new_cell()
    placed = rppd.place(cell, 0.5, 24.0, origin=(1.0, 2.0), segments=segments)
    length = 24.0 / segments

    # bodies side by side
    assert len(placed.bodies) == segments
    for index, body in enumerate(placed.bodies):
        assert near(body, 1.0 + index * 0.68, 2.0, 1.5 + index * 0.68, 2.0 + length)
    assert len(shapes_on(cell, rppd.POLYRES)) == segments

    # first terminal below segment 0, last at the far end of the last segment
    first, last = placed.terminals
    assert first.top < 2.0 and first.left > 1.0 and first.right < 1.5
    last_body = placed.bodies[-1]
    assert last.left > last_body.left and last.right < last_body.right
    if segments % 2:
        assert last.bottom > last_body.top
    else:
        assert last.top < last_body.bottom
    for terminal, contact in zip(placed.terminals, placed.contacts):
        assert terminal.contains(contact.center())
    assert (placed.bbox + first + last) == placed.bbox


def test_joins_alternate_ends():
    cell = new_cell()
    placed = rppd.place(cell, 0.5, 24.0, segments=3)
    metal1 = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(8, 0))).merged()
    pieces = sorted((polygon.bbox().to_dtype(0.001) for polygon in metal1.each()),
                    key=lambda box: (box.left, box.bottom))

    # terminal, top join of 0-1, bottom join of 1-2, terminal
    assert len(pieces) == 4
    top_join = [box for box in pieces if box.bottom > placed.bodies[0].top and box.width() > 1.0]
    bottom_join = [box for box in pieces if box.top < placed.bodies[0].bottom and box.width() > 1.0]
    assert len(top_join) == 1 and top_join[0].left < placed.bodies[0].right < top_join[0].right
    assert len(bottom_join) == 1 and bottom_join[0].left < placed.bodies[1].right < bottom_join[0].right


def test_flat_without_labels():
    cell = new_cell()
    rppd.place(cell, 0.5, 10.0, segments=2)
    assert cell.child_instances() == 0
    layout = cell.layout()
    assert [name for name in (layout.cell(index).name for index in layout.each_cell_top_down())] == ["top"]
    for index in layout.layer_indexes():
        assert not any(shape.is_text() for shape in cell.shapes(index).each())
    assert shapes_on(cell, (8, 2)) == []
    assert shapes_on(cell, (63, 0)) == []


@pytest.mark.parametrize("w, l", [(0.5, 0.0), (0.0, 10.0), (-0.5, 10.0), (0.5, -10.0)])
def test_zero_or_negative_size_fails(w, l):
    with pytest.raises(rppd.RppdError):
        rppd.place(new_cell(), w, l)


def test_width_under_kit_minimum_fails():
    with pytest.raises(rppd.RppdError, match="unexpected body"):
        rppd.place(new_cell(), 0.3, 10.0)


@pytest.mark.parametrize("kwargs", [{"segments": 0}, {"segments": 1.5}, {"gap": 0.0},
                                    {"gap": 0.181}, {"segments": 7}])
def test_bad_arguments_fail(kwargs):
    with pytest.raises(rppd.RppdError):
        rppd.place(new_cell(), 0.5, 10.0, **kwargs)


def test_nwell_over_resistor_fails():
    cell = new_cell()
    nwell = cell.layout().layer(31, 0)
    cell.shapes(nwell).insert(db.DBox(0.0, 5.0, 3.0, 6.0))
    with pytest.raises(rppd.RppdError, match="NWell"):
        rppd.place(cell, 0.5, 10.0, segments=2)


def test_nwell_apart_passes():
    cell = new_cell()
    nwell = cell.layout().layer(31, 0)
    cell.shapes(nwell).insert(db.DBox(10.0, 0.0, 12.0, 10.0))
    rppd.place(cell, 0.5, 10.0, segments=2)


def run_without_kit(environment):
    script = "from zarcol import rppd; import klayout.db as db; " \
             "l = db.Layout(); rppd.place(l.create_cell('t'), 0.5, 10.0)"
    env = dict(os.environ, PYTHONPATH=ROOT, **environment)
    if environment.get("PDK_ROOT") is None:
        env.pop("PDK_ROOT")
    return subprocess.run([sys.executable, "-c", script], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def test_kit_library_missing_fails(tmp_path):
    result = run_without_kit({"PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "kit PCell library not found" in result.stderr


def test_pdk_root_unset_fails():
    result = run_without_kit({"PDK_ROOT": None})
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


# joins, implant, preview and moves

def test_joins_listed_in_series_order():
    cell = new_cell()
    placed = rppd.place(cell, 0.5, 24.0, origin=(1.0, 2.0), segments=3)
    assert len(placed.joins) == 2
    top_join, bottom_join = placed.joins
    print(f"joins at {top_join} and {bottom_join}")

    # join 0 bridges segments 0 and 1 past the far end, join 1 segments 1 and 2 before the near end
    assert top_join.bottom > placed.bodies[0].top
    assert top_join.left < placed.bodies[0].right and top_join.right > placed.bodies[1].left
    assert bottom_join.top < placed.bodies[1].bottom
    assert bottom_join.left < placed.bodies[1].right and bottom_join.right > placed.bodies[2].left

    # each join is drawn on Metal1
    metal1 = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(8, 0)))
    for join in placed.joins:
        assert metal1.interacting(db.Region(join.to_itype(0.001))).count() == 1


def test_single_segment_has_no_join():
    assert rppd.place(new_cell(), 0.5, 10.0).joins == []


@pytest.mark.parametrize("segments", [1, 3])
def test_implant_covers_every_segment(segments):
    cell = new_cell()
    placed = rppd.place(cell, 0.5, 12.0, origin=(0.5, 1.0), segments=segments)
    implant = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*rppd.PSD))).merged()
    assert implant.bbox().to_dtype(0.001) == placed.implant
    for body in placed.bodies:
        assert placed.implant.contains(body.p1) and placed.implant.contains(body.p2)
    assert placed.bbox.contains(placed.implant.p1) and placed.bbox.contains(placed.implant.p2)


def test_preview_matches_place_and_draws_nothing_kept():
    cell = new_cell()
    placed = rppd.place(cell, 0.5, 19.2, segments=3)
    seen = rppd.preview(0.5, 19.2, segments=3)
    assert seen.bbox == placed.bbox and seen.implant == placed.implant
    assert seen.terminals == placed.terminals and seen.joins == placed.joins and seen.bodies == placed.bodies
    assert shapes_on(new_cell(), rppd.POLYRES) == []


@pytest.mark.parametrize("kwargs, message", [({"segments": 0}, "segments must be a positive integer"),
                                             ({"gap": 0.181}, "off the 0.005 um grid")])
def test_preview_bad_arguments_fail(kwargs, message):
    with pytest.raises(rppd.RppdError, match=message):
        rppd.preview(0.5, 10.0, **kwargs)


def test_transformed_moves_every_box():
    placed = rppd.preview(0.5, 12.0, segments=2)
    trans = db.DTrans(3, False, 1.0, 5.0)
    moved = placed.transformed(trans)
    assert moved.bbox == placed.bbox.transformed(trans)
    assert moved.implant == placed.implant.transformed(trans)
    assert moved.terminals == tuple(box.transformed(trans) for box in placed.terminals)
    assert moved.bodies == [box.transformed(trans) for box in placed.bodies]
    assert moved.contacts == [box.transformed(trans) for box in placed.contacts]
    assert moved.joins == [box.transformed(trans) for box in placed.joins]

    # rotation 3 lays the upright segments along x, the first on top
    assert moved.bodies[0].width() == pytest.approx(6.0) and moved.bodies[0].height() == pytest.approx(0.5)
    assert moved.bodies[0].bottom > moved.bodies[1].top
