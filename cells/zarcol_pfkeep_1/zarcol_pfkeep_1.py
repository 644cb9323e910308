# zarcol_pfkeep_1 layout

import math
import sys
from pathlib import Path

from zarcol import canvas
from zarcol.canvas import LayoutError, snap

CELL = "zarcol_pfkeep_1"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")

# diffusion nets of each string, left to right
UPPER_NETS = ["VDD", "mid"]
LOWER_NETS = ["Z", "mid"]


def require(condition, message):
    if not condition:
        raise LayoutError(f"{CELL}: {message}")


def finger(cell, name):
    device = cell.device(name)
    require(device.m * device.ng == 1, f"{name} has {device.m * device.ng} fingers; the floorplan takes one")

    # A finger is centred on the grid, so an odd number of grid steps puts its edges between grid lines.
    for size, value in (("length", device.l), ("width", device.finger_w)):
        steps = value / (2 * canvas.GRID)
        require(abs(steps - round(steps)) < 1e-6,
                f"{name} has a finger {size} of {value:g} um; the layout needs finger sizes "
                f"in steps of {2 * canvas.GRID:g} um")
    return device


def expect(string, nets):
    found = [column.net for column in string.columns]
    require(found == nets, f"string diffusions are {found}, the floorplan needs {nets}")


def track_start(layout, least, contact_x, room):
    """Left Activ edge that puts the Z contact on a Metal2 track, or least where the cell has no room."""
    tracks = layout.template["tracks"]["Metal2"]
    pitch, offset = tracks["pitch"], tracks["offset"]
    steps = math.ceil((least + contact_x - offset) / pitch - 1e-6)
    shift = snap(offset + steps * pitch - contact_x - least)
    return snap(least + shift) if shift <= room + 1e-6 else least


def build(cell, template=None):
    layout = canvas.Canvas(cell, template=template)
    rules = layout.rules
    half_contact = rules.contact / 2
    pad = half_contact + rules.contact_poly_enclosure
    space = rules.metal1_space
    upper_device, lower_device = finger(cell, "MP1"), finger(cell, "MP2")
    require(abs(upper_device.l - lower_device.l) < 1e-6,
            f"MP1 is {upper_device.l:g} um long and MP2 {lower_device.l:g} um; the shared gate needs equal lengths")
    require(upper_device.gate == lower_device.gate == "VSS", "both gates must be on VSS")
    require(upper_device.l >= 2 * pad - 1e-6,
            f"a gate of {upper_device.l:g} um is shorter than the {snap(2 * pad):g} um poly pad of its contact")

    # plan both strings, MP2 under MP1, and shift the one with the narrower left diffusion so the gates line up
    upper_fingers, upper_columns = layout.plan_string("p", "VDD", ["MP1"])
    lower_top = snap(min(column.bottom for column in upper_columns) - rules.activ_space)
    lower_fingers, lower_columns = layout.plan_string("p", "Z", ["MP2"], top=lower_top)
    gate_left = max(upper_fingers[0].left, lower_fingers[0].left)
    upper_shift = snap(gate_left - upper_fingers[0].left)
    lower_shift = snap(gate_left - lower_fingers[0].left)
    string_width = max(upper_columns[-1].right + upper_shift, lower_columns[-1].right + lower_shift)

    # fewest sites, then the Z contact moved onto a Metal2 track where they leave room
    least = snap(rules.activ_space / 2)
    layout.fit(least + string_width)
    left = track_start(layout, least, lower_columns[0].x + lower_shift,
                       layout.width - rules.activ_space - string_width)

    # MP1 at the row's top and MP2 under it, both with mid on the right
    upper = layout.padded_string("p", left + upper_shift, "VDD", ["MP1"])
    lower = layout.padded_string("p", left + lower_shift, "Z", ["MP2"], top=lower_top)
    expect(upper, UPPER_NETS)
    expect(lower, LOWER_NETS)
    layout.frame()

    # VDD to its rail, mid diffusions joined on the right
    layout.to_rail(upper.columns[0])
    upper_mid, lower_mid = upper.columns[-1], lower.columns[-1]
    layout.metal1("mid", min(lower_mid.strip[0], upper_mid.strip[0]), lower_mid.strip[1],
                  max(lower_mid.strip[2], upper_mid.strip[2]), upper_mid.strip[3])

    # one poly over both gates, contacted under MP2 and run down to the VSS rail
    upper_gate, lower_gate = upper.fingers[0], lower.fingers[0]
    gate_x = lower_gate.centre
    gate_y = snap(lower_gate.bottom - rules.poly_contact_activ_space - half_contact)
    layout.poly("VSS", lower_gate.left, gate_y - pad, lower_gate.right, upper_gate.bottom)
    gate_metal = layout.poly_contact("VSS", gate_x, gate_y, metal="tall")
    riser = layout.metal1("VSS", gate_metal[0], 0.0, gate_metal[2], gate_metal[3])

    # Z pin on a bar wide enough for a router's Via1 either way round, from its contact down towards VSS
    z_column = lower.columns[0]
    half_bar = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.max())
    bar_bottom = snap(layout.template["rail"]["width"] / 2 + space)
    z_pin = layout.pin("Z", z_column.x - half_bar, bar_bottom, z_column.x + half_bar, z_column.strip[3])
    require(riser[0] - z_pin[2] >= space - 1e-6, "the VSS riser is too close to the Z pin")
    return layout


def draw(cell, output):
    layout = build(cell)
    layout.write(output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
