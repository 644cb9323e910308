# rppd resistor placement

import os
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

GRID_UM = 0.005
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# PCell layers kept as shapes (Metal1.pin and the TEXT labels are dropped)
KEPT_LAYERS = {
    (5, 0),     # GatPoly
    (6, 0),     # Cont
    (8, 0),     # Metal1
    (14, 0),    # pSD
    (28, 0),    # SalBlock
    (52, 0),    # HeatRes
    (111, 0),   # EXTBlock
    (128, 0),   # PolyRes
}
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
POLYRES = (128, 0)


class RppdError(Exception):
    pass


@dataclass
class Rppd:
    terminals: tuple      # two Metal1 db.DBox, first is the start of segment 0
    bbox: db.DBox
    bodies: list          # PolyRes db.DBox of each segment
    contacts: list        # Cont db.DBox of each terminal, same order as terminals
    joins: list = field(default_factory=list)   # Metal1 db.DBox joining segment i to i + 1
    implant: db.DBox = None                     # pSD around every segment

    def transformed(self, trans):
        """The same resistor moved by a db.DTrans."""
        def move(box):
            return box.transformed(trans)
        return Rppd(terminals=tuple(move(box) for box in self.terminals), bbox=move(self.bbox),
                    bodies=[move(box) for box in self.bodies], contacts=[move(box) for box in self.contacts],
                    joins=[move(box) for box in self.joins],
                    implant=None if self.implant is None else move(self.implant))


_library = None


def kit_klayout_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RppdError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(os.path.join(path, "python", "sg13g2_pycell_lib")):
        raise RppdError(f"kit PCell library not found under {path}")
    return path


def library():
    global _library
    if _library is not None:
        return _library

    # load the kit's PCell package
    path = kit_klayout_dir()
    for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        folder = os.path.join(path, folder)
        if folder not in sys.path:
            sys.path.append(folder)

    # The kit preprocesses some PCell modules into fixed names in the temporary folder and
    # deletes them again, so parallel builds would race. Give this process its own folder.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="zarcol_pcell_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except Exception as error:
            raise RppdError(f"kit PCell library failed to load: {error}") from error
        finally:
            tempfile.tempdir = saved

    found = db.Library.library_by_name(LIBRARY)
    if found is None or "rppd" not in found.layout().pcell_names():
        raise RppdError(f"kit library {LIBRARY} has no rppd PCell")
    _library = found
    return _library


def _grid_check(name, value):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise RppdError(f"{name} = {value} um is off the {GRID_UM} um grid")


def _find_layer(layout, key):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == key:
            return index
    return None


def _layer(layout, key):
    index = _find_layer(layout, key)
    return layout.layer(db.LayerInfo(*key)) if index is None else index


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def segment_shapes(w, l):
    """Flattened shapes of one straight rppd segment, as {(layer, datatype): [DPolygon]}."""
    library()
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = TECHNOLOGY
    top = scratch.create_cell("segment")
    params = {"w": _um(w), "l": _um(l), "b": "0", "ps": "0.18u"}
    variant = scratch.create_cell("rppd", LIBRARY, params)
    if variant is None:
        raise RppdError("kit library gave no rppd variant")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)

    shapes = {}
    for index in scratch.layer_indexes():
        info = scratch.get_info(index)
        key = (info.layer, info.datatype)
        if key not in KEPT_LAYERS:
            continue
        region = db.Region(top.shapes(index)).merged()
        polygons = [polygon.to_dtype(scratch.dbu) for polygon in region.each()]
        if polygons:
            shapes[key] = polygons

    # The PCell clamps a size under the kit's minimum instead of failing, so compare the body.
    bodies = [polygon.bbox() for polygon in shapes.get(POLYRES, [])]
    if len(bodies) != 1 or abs(bodies[0].height() - l) > 1e-6 or abs(bodies[0].width() - w) > 1e-6:
        raise RppdError(f"rppd PCell drew an unexpected body for w={w} l={l}: {bodies}")
    return shapes


def _ends(shapes, key, body):
    below = db.DBox()
    above = db.DBox()
    for polygon in shapes.get(key, []):
        box = polygon.bbox()
        if box.top <= body.bottom:
            below += box
        elif box.bottom >= body.top:
            above += box
    if below.empty() or above.empty():
        raise RppdError(f"rppd PCell drew no layer {key} at both ends")
    return below, above


def place(cell, w, l, origin=(0.0, 0.0), segments=1, gap=0.18):
    """Place an rppd of total length l (um) as straight series segments.

    Segment i has its body from y = origin_y to origin_y + l/segments at
    x = origin_x + i * (w + gap). Ends are joined on Metal1, top then bottom.
    """
    if not isinstance(cell, db.Cell):
        raise RppdError("cell must be a klayout.db.Cell")
    if not w > 0 or not l > 0:
        raise RppdError(f"rppd needs positive w and l, got w={w} l={l}")
    if not isinstance(segments, int) or segments < 1:
        raise RppdError(f"segments must be a positive integer, got {segments}")
    if not gap > 0:
        raise RppdError(f"gap must be positive, got {gap}")
    length = l / segments
    for name, value in (("w", w), ("segment length", length), ("gap", gap)):
        _grid_check(name, value)

    shapes = segment_shapes(w, length)
    layout = cell.layout()
    metal1 = _layer(layout, METAL1)
    pitch = w + gap
    x0, y0 = (origin.x, origin.y) if isinstance(origin, db.DPoint) else origin

    # split Metal1 and Cont into bottom and top ends
    body = shapes[POLYRES][0].bbox()
    heads = _ends(shapes, METAL1, body)
    cuts = _ends(shapes, CONT, body)

    # copy each segment
    bbox = db.DBox()
    bodies = []
    ends = []
    for index in range(segments):
        shift = db.DTrans(x0 + index * pitch, y0)
        for key, polygons in shapes.items():
            target = cell.shapes(_layer(layout, key))
            for polygon in polygons:
                moved = polygon.transformed(shift)
                target.insert(moved)
                bbox += moved.bbox()
        bodies.append(body.transformed(shift))
        ends.append([(heads[0].transformed(shift), cuts[0].transformed(shift)),
                     (heads[1].transformed(shift), cuts[1].transformed(shift))])

    # join the segments on Metal1
    joins = []
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        left = ends[index][side][0]
        right = ends[index + 1][side][0]
        joins.append(db.DBox(left.left, left.bottom, right.right, right.top))
        cell.shapes(metal1).insert(joins[-1])

    implant = db.DBox()
    for polygon in shapes.get(PSD, []):
        implant += polygon.bbox()
    implant = db.DBox(implant.left + x0, implant.bottom + y0, implant.right + x0 + (segments - 1) * pitch,
                      implant.top + y0)

    first = ends[0][0]
    last = ends[-1][1 if segments % 2 == 1 else 0]
    placed = Rppd(terminals=(first[0], last[0]), bbox=bbox, bodies=bodies,
                  contacts=[first[1], last[1]], joins=joins, implant=implant)
    check_outside_nwell(cell, placed)
    return placed


def preview(w, l, segments=1, gap=0.18):
    """Where place() would draw a resistor at the origin, without drawing it anywhere kept."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return place(scratch.create_cell("preview"), w, l, segments=segments, gap=gap)


def check_outside_nwell(cell, placed):
    """Raise if NWell in the cell touches the resistor, whose body must sit on the substrate."""
    layout = cell.layout()
    index = _find_layer(layout, NWELL)
    if index is None:
        return
    nwell = db.Region(cell.begin_shapes_rec(index))
    area = db.Region(placed.bbox.to_itype(layout.dbu))
    if nwell.interacting(area).count() > 0:
        raise RppdError(f"NWell touches the rppd at {placed.bbox}")
