# zarcol_pfbias layout
#
# The rppd segments come from the kit's SG13_dev PCell through klayout.db (zarcol/rppd.py) and are
# added after the PDKMaster export, because PDKMaster's Rppd primitive draws neither the PolyRes and
# HeatRes layers nor the contact bars by which the kit's extraction knows an rppd. The transistor,
# the wires and the pins are placed with PDKMaster.

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zarcol import canvas, cdl, rppd
from zarcol.canvas import LayoutError, snap

CELL = "zarcol_pfbias"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")
PSD = (14, 0)

# rotation 3 (270 degrees) turns the PCell's upright segments to lie along x, the first on top
ROTATION = 3


@dataclass
class Stack:
    width: float
    length: float
    segments: int
    gap: float
    shift: db.DTrans


def chain(cell, start, end):
    """The resistors from start to end in series order; all must be alike and straight."""
    resistors = [device for device in cell.devices if isinstance(device, cdl.Resistor)]
    ordered, net = [], start
    while net != end:
        found = [device for device in resistors if device not in ordered and net in (device.plus, device.minus)]
        if len(found) != 1:
            raise LayoutError(f"{CELL}: the rppd string from {start} to {end} breaks at {net}")
        ordered.append(found[0])
        net = found[0].minus if found[0].plus == net else found[0].plus
    if len(ordered) != len(resistors):
        raise LayoutError(f"{CELL}: not every rppd lies on the string from {start} to {end}")
    first = ordered[0]
    for device in ordered:
        if device.model != "rppd" or (device.w, device.l, device.ps) != (first.w, first.l, first.ps):
            raise LayoutError(f"{CELL}: {device.name} differs from {first.name}; segments must be alike")
        if device.body != "VSS":
            raise LayoutError(f"{CELL}: {device.name} has its body on {device.body}, not on VSS")
        if device.b != 0 or device.m != 1:
            raise LayoutError(f"{CELL}: {device.name} must be a straight single rppd (b=0, m=1)")
    return ordered


def outline(shapes, segments, pitch, key=None):
    """Bounding box of a stack of upright segments, on one layer or on all."""
    found = db.DBox()
    for layer, polygons in shapes.items():
        if key is None or layer == key:
            for polygon in polygons:
                found += polygon.bbox()
    return db.DBox(found.left, found.bottom, found.right + (segments - 1) * pitch, found.top)


def build(cell, template=None):
    layout = canvas.Canvas(cell, template=template)
    rules, template = layout.rules, layout.template

    # rppd stack from the kit's PCell, clear of the VSS tie pSD and of the well at the cell side
    resistors = chain(cell, "VDD", "VBIAS")
    stack = Stack(width=resistors[0].w, length=resistors[0].l, segments=len(resistors),
                  gap=rules.poly_space, shift=None)
    shapes = rppd.segment_shapes(stack.width, stack.length)
    pitch = snap(stack.width + stack.gap)
    upright = outline(shapes, stack.segments, pitch)
    well_edge = rules.nwell_width - template["nwell"]["side"]
    left = snap(well_edge + rules.nwell_nactiv_space)
    bottom = snap(template["psd"]["tie_top"] + rules.extblock_psd_space)
    stack.shift = db.DTrans(ROTATION, False, left - upright.bottom, bottom + upright.right)
    placed = upright.transformed(stack.shift)
    implant = outline(shapes, stack.segments, pitch, PSD).transformed(stack.shift)
    lifted = snap(template["activ"]["vdd_tie_bottom"] - (template["nwell"]["top"] - template["activ"]["vdd_tie_top"]))
    if placed.top > lifted - rules.nwell_nactiv_space:
        raise LayoutError(f"{CELL}: {stack.segments} rppd segments of w={stack.width} reach y = {placed.top}, "
                          f"too close to the NWell at {lifted}")

    # diode-connected NMOS right of the stack, a VBIAS diffusion next to the resistor's end, then the
    # copy of the buffer's tail switch
    diode_fingers = ["MN1"] * (cell.device("MN1").ng * cell.device("MN1").m)
    switch_fingers = ["MN2"] * (cell.device("MN2").ng * cell.device("MN2").m)
    diode_x = snap(max(implant.right + rules.psd_nactiv_space, placed.right))
    switch_x = snap(diode_x + layout.string_width(diode_fingers) + rules.activ_space)
    diode_right = snap(switch_x + layout.string_width(switch_fingers))
    if not layout.nmos_fits_template("MN1"):
        diode_right = snap(diode_right + rules.nwell_nactiv_space + well_edge)

    # frame, with the NWell lifted off the substrate under the resistor and the diode
    layout.fit(diode_right)
    layout.lift_nwell(well_edge, layout.width - well_edge, lifted)
    layout.frame(pmos_implant=False)
    diode = layout.string("n", diode_x, "VBIAS", diode_fingers)
    switch = layout.string("n", switch_x, "rep", switch_fingers)
    for column in diode.columns_of("VSS") + switch.columns_of("VSS"):
        layout.to_rail(column)
    if [column.net for column in switch.columns] != ["rep", "VSS"]:
        raise LayoutError(f"{CELL}: MN2 must run from rep to VSS in one finger")

    # rep diffusions joined on Metal2 low over the row
    via_reach = rules.via1 / 2 + rules.via1_metal1_enclosure.max()
    rep_track = snap(template["rail"]["width"] / 2 + rules.metal1_space + via_reach)
    layout.track("rep", rep_track, [layout.via_on(column, rep_track)
                                    for column in diode.columns_of("rep") + switch.columns_of("rep")])

    # resistor ends in cell coordinates
    scratch = db.Layout()
    scratch.dbu = 0.001
    probe = rppd.place(scratch.create_cell("probe"), stack.width, stack.length * stack.segments,
                       segments=stack.segments, gap=stack.gap)
    vdd_end, vbias_end = (terminal.transformed(stack.shift) for terminal in probe.terminals)

    # VDD end up to the rail
    layout.metal1("VDD", vdd_end.left, vdd_end.bottom, vdd_end.right, layout.height)

    # gates joined over the NMOS and tied to the VBIAS diffusions on one Metal1 bar
    half_contact = rules.contact / 2
    fingers = diode.fingers
    top = fingers[0].top
    bar_bottom = snap(top + rules.poly_activ_space)
    layout.poly("VBIAS", fingers[0].left, bar_bottom, fingers[-1].right, bar_bottom + rules.poly_width)
    contact_y = snap(top + rules.poly_contact_activ_space + half_contact)
    row = [layout.poly_contact("VBIAS", finger.centre, contact_y, metal="wide") for finger in fingers][0]
    columns = diode.columns_of("VBIAS")
    layout.metal1("VBIAS", columns[0].strip[0], row[1], columns[-1].strip[2], row[3])

    # resistor end to the first VBIAS diffusion
    layout.extend(columns[0], vbias_end.bottom, vbias_end.top)
    layout.metal1("VBIAS", vbias_end.left, vbias_end.bottom, columns[0].strip[2], vbias_end.top)

    # VBIAS pin on Metal2, on the VBIAS diffusions; each via pad is filled down to the bar
    pin_y = template["vbias"]["y"]
    pads = []
    for column in columns:
        metal1, metal2 = layout.via1("VBIAS", column.x, pin_y, bottom="tall", top="wide")
        low, high = min(metal1[1], row[1]), max(metal1[3], row[3])
        layout.extend(column, low, high)
        layout.metal1("VBIAS", metal1[0], low, metal1[2], high)
        pads.append(metal2)
    layout.vbias_pin(min(pad[0] for pad in pads), max(pad[2] for pad in pads))

    # MN2 gate on VDD, straight up to the rail
    gate = switch.fingers[0]
    gate_y = snap(gate.top + rules.poly_contact_activ_space + half_contact)
    layout.poly("VDD", gate.left, gate.top, gate.right, gate_y)
    gate_metal = layout.poly_contact("VDD", gate.centre, gate_y, metal="tall")
    layout.metal1("VDD", gate_metal[0], gate_metal[1], gate_metal[2], layout.height)

    for resistor in resistors:
        layout.drawn_elsewhere(resistor.name)
    return layout, stack


def write(layout, stack, path):
    """Export the PDKMaster layout, add the rppd stack and write the GDS."""
    exported = layout.export()
    top = exported.cell(layout.cell.name)
    holder = exported.create_cell(f"{layout.cell.name}_rppd")
    placed = rppd.place(holder, stack.width, stack.length * stack.segments, segments=stack.segments, gap=stack.gap)
    top.insert(db.DCellInstArray(holder.cell_index(), stack.shift))
    top.flatten(True)
    moved = rppd.Rppd(terminals=tuple(box.transformed(stack.shift) for box in placed.terminals),
                      bbox=placed.bbox.transformed(stack.shift),
                      bodies=[box.transformed(stack.shift) for box in placed.bodies],
                      contacts=[box.transformed(stack.shift) for box in placed.contacts])
    rppd.check_outside_nwell(top, moved)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    exported.write(str(path))
    return exported


def draw(cell, output):
    layout, stack = build(cell)
    write(layout, stack, output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
