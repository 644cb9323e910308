# zarcol_pfbuf_t3_1 layout

import math
import sys
from pathlib import Path

from zarcol import canvas, cdl
from zarcol.canvas import LayoutError, snap

CELL = "zarcol_pfbuf_t3_1"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")

# diffusion nets of each string, left to right
PAIR_NETS = ["nx", "tail", "src", "tail", "q"]
SWITCH_NETS = ["src", "VSS", "en"]
LOAD_NETS = ["nx", "VDD", "q"]
OUTPUT_NETS = ["q", "Z"]
INVERTER_NETS = ["VDD", "en"]


def fingers(cell, name):
    device = cell.device(name)

    # A finger is centred on the grid, so an odd number of grid steps puts its edges between grid lines.
    for size, value in (("length", device.l), ("width", device.finger_w)):
        steps = value / (2 * canvas.GRID)
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{CELL}: {name} has a finger {size} of {value:g} um; the layout needs finger sizes "
                              f"in steps of {2 * canvas.GRID:g} um")
    return [name] * (device.ng * device.m)


def expect(string, nets):
    found = [column.net for column in string.columns]
    if found != nets:
        raise LayoutError(f"{CELL}: string diffusions are {found}, the floorplan needs {nets}; "
                          "a changed ng in the CDL needs a new floorplan")


def require(condition, message):
    if not condition:
        raise LayoutError(f"{CELL}: {message}")


def build(cell, template=None):
    layout = canvas.Canvas(cell, template=template)
    rules = layout.rules
    half_contact = rules.contact / 2
    pad = half_contact + rules.contact_poly_enclosure
    via_reach = rules.via1 / 2 + rules.via1_metal1_enclosure.max()
    via_side = rules.via1 / 2 + rules.via1_metal1_enclosure.min()
    tall_reach = half_contact + rules.metal1_contact_enclosure.max()
    space = rules.metal1_space
    pad_side = rules.via1 / 2 + rules.via1_metal2_enclosure.min()
    metal2 = []

    # NMOS row: the pair around both MN5 fingers, then the tail switch and the ENB inverter
    pair = layout.string("n", rules.activ_space / 2, "nx",
                         fingers(cell, "MN1") + fingers(cell, "MN5") + fingers(cell, "MN2"))
    switch = layout.string("n", pair.right + rules.activ_space, "src", fingers(cell, "MN7") + fingers(cell, "MN8"))
    expect(pair, PAIR_NETS)
    expect(switch, SWITCH_NETS)

    # PMOS row: the loads over the pair's nx end, MP6 over its q end, MP8 over MN8
    loads = layout.string("p", pair.left, "nx", fingers(cell, "MP3") + fingers(cell, "MP4"))
    q_low = pair.columns[-1]
    output_left = snap(q_low.x - (rules.end_column - rules.contact_gate_space - half_contact))
    output = layout.string("p", output_left, "q", fingers(cell, "MP6"))
    inverter_gate = switch.fingers[-1]
    inverter = layout.string("p", inverter_gate.left - rules.end_column, "VDD", fingers(cell, "MP8"))
    expect(loads, LOAD_NETS)
    expect(output, OUTPUT_NETS)
    expect(inverter, INVERTER_NETS)
    require(abs(output.columns[0].x - q_low.x) < 1e-6, "the MP6 q diffusion misses the MN2 q diffusion")
    require(loads.right + rules.activ_space <= output.left + 1e-6, "the loads run into MP6")
    require(output.right + rules.activ_space <= inverter.left + 1e-6, "MP6 runs into MP8")

    # frame around the rows
    layout.fit(max(string.right for string in (pair, switch, loads, output, inverter)))
    layout.frame()
    for string in (pair, switch, loads, output, inverter):
        for column in string.columns:
            if column.net in ("VSS", "VDD"):
                layout.to_rail(column)

    # heights between the rows
    pair_top = max(finger.top for finger in pair.fingers)
    load_bottom = min(finger.bottom for finger in loads.fingers)
    load_strip_bottom = min(column.strip[1] for column in loads.columns)
    metal2_pitch = rules.metal2_width + rules.metal2_space
    metal2_area = layout.prims["Metal2"].min_area
    metal2_length = snap(math.ceil(metal2_area / rules.metal2_width / canvas.GRID - 1e-6) * canvas.GRID)
    low_track = snap(layout.template["rail"]["width"] / 2 + space + via_reach)
    high_track = snap(low_track + metal2_pitch)
    bias_y = layout.template["vbias"]["y"]
    require(layout.template["vpbias"]["y"] == bias_y, "VBIAS and VPBIAS pins are at different heights")

    # Both bias vias sit lower than the pins when the loads' strips come down near them.
    bias_via_y = snap(min(bias_y, load_strip_bottom - space - via_side))

    # tail and src on the NMOS tracks
    for net, y, columns in (("tail", low_track, pair.columns_of("tail")),
                            ("src", high_track, pair.columns_of("src") + switch.columns_of("src"))):
        pads = [layout.via_on(column, y) for column in columns]
        metal2 += [(net, pad) for pad in pads] + [(net, layout.track(net, y, pads))]

    # lengthen the short src strip under MN7 to the Metal1 area rule
    strip = switch.columns[0].strip
    layout.extend(switch.columns[0], bottom=snap(math.floor((strip[3] - rules.metal1_area / (strip[2] - strip[0]))
                                                            / canvas.GRID) * canvas.GRID))

    # nx and en go straight up, q too, and the two PMOS q diffusions meet along the top of the row
    for low, high in ((pair.columns[0], loads.columns[0]), (q_low, output.columns[0]),
                      (switch.columns[-1], inverter.columns[-1])):
        layout.metal1(low.net, low.strip[0], low.strip[1], low.strip[2], high.strip[3])
    load_q, output_q = loads.columns[-1], output.columns[0]
    q_y = snap(min(load_q.strip[3], output_q.strip[3]) - rules.metal1_contact_enclosure.min() - half_contact)
    layout.metal1("q", load_q.strip[0], q_y - half_contact, output_q.strip[2], q_y + half_contact)

    # MN2 gate contact on nx, left of the q riser and under the PMOS row
    nx_gate = pair.fingers_of("MN2")[0]
    nx_x = snap(q_low.strip[0] - space - via_side)
    nx_y = snap(min(load_bottom, output.fingers[0].bottom) - rules.poly_contact_activ_space - half_contact)

    # VBIAS on both MN5 gates through one poly bar, contacted as far right as the nx contact allows
    source_fingers = pair.fingers_of("MN5")
    bar_bottom = snap(pair_top + rules.poly_activ_space)
    layout.poly("VBIAS", source_fingers[0].left, bar_bottom, source_fingers[-1].right, bar_bottom + rules.poly_width)
    vbias_x = snap(min(source_fingers[-1].right - pad, nx_x - 2 * pad - rules.poly_space,
                       nx_x - via_side - space - via_reach))
    require(vbias_x - pad >= source_fingers[-1].left - 1e-6, "the VBIAS contact leaves the MN5 finger")
    vbias_contact_y = snap(pair_top + rules.poly_contact_activ_space + half_contact)
    vbias_metal = layout.poly_contact("VBIAS", vbias_x, vbias_contact_y, metal="tall")
    vbias_metal1, vbias_pad = layout.via1("VBIAS", vbias_x, bias_via_y, bottom="wide", top="tall")
    layout.metal1("VBIAS", vbias_metal[0], vbias_metal[1], vbias_metal[2], vbias_metal1[3])
    require(load_q.strip[1] - vbias_metal1[3] >= space - 1e-6, "the VBIAS via is too close to the loads' q diffusion")
    metal2.append(("VBIAS", vbias_pad))

    # A on MN1, contacted right of the nx riser, with its pin up over the load gate where the loads leave room
    a_gate = pair.fingers_of("MN1")[0]
    a_x = snap(pair.columns[0].x + via_side + space + half_contact)
    tail_left = pair.columns[1].strip
    a_y = snap(max(pair_top + rules.poly_contact_activ_space + half_contact,
                   tail_left[3] + space + tall_reach))
    a_poly = layout.poly("A", a_gate.left, a_gate.top, a_gate.right, a_y)
    a_metal = layout.poly_contact("A", a_x, a_y, metal="tall")
    a_top = snap(layout.height - layout.template["rail"]["width"] / 2 - space)
    for column in loads.columns:
        if column.strip[0] - a_metal[2] < space - 1e-6 and a_metal[0] - column.strip[2] < space - 1e-6:
            a_top = min(a_top, snap(column.strip[1] - space))
    require((a_top - a_metal[1]) * (a_metal[2] - a_metal[0]) >= rules.metal1_area - 1e-6,
            "the A pin is under the Metal1 area rule, the loads come down too far")
    layout.pin("A", a_metal[0], a_metal[1], a_metal[2], a_top)

    # MN2 gate on nx: a riser beside the q wire to a Metal2 track over the bias pins' Via2 landings
    require(nx_y - pad - (bar_bottom + rules.poly_width) >= rules.poly_space - 1e-6,
            "the nx gate contact is too close to the VBIAS bar")
    require(nx_x - pad - (vbias_x + pad) >= rules.poly_space - 1e-6, "the nx gate contact is too close to VBIAS")
    layout.poly("nx", nx_gate.left, nx_gate.top, nx_gate.right, nx_y)
    layout.poly("nx", nx_x - pad, nx_y - pad, nx_gate.right, nx_y + pad)
    nx_metal = layout.poly_contact("nx", nx_x, nx_y, metal="tall")
    via2 = layout.prims["Via2"]
    strap_top = max(layout.template[name]["metal3_track_y"] for name in ("vbias", "vpbias"))
    landing_top = strap_top + via2.width / 2 + via2.min_bottom_enclosure[0].max()
    nx_track = snap(max(load_bottom + rules.contact_activ_enclosure + via_reach,
                        landing_top + rules.metal2_space + rules.metal2_width / 2))
    riser_metal, riser_pad = layout.via1("nx", nx_x, nx_track, bottom="tall", top="wide")
    layout.metal1("nx", nx_metal[0], nx_metal[1], nx_metal[2], riser_metal[3])
    require(q_y - half_contact - riser_metal[3] >= space - 1e-6, "the nx riser runs into the q wire")
    load_pad = layout.via_on(loads.columns[0], nx_track)
    metal2 += [("nx", riser_pad), ("nx", load_pad), ("nx", layout.track("nx", nx_track, [riser_pad, load_pad]))]

    # VPBIAS on the load gates through a bar under the loads, contacted right of A and raised to its pin
    load_fingers = loads.fingers
    load_bar_top = snap(load_bottom - rules.poly_activ_space)
    layout.poly("VPBIAS", load_fingers[0].left, load_bar_top - rules.poly_width, load_fingers[-1].right, load_bar_top)
    for finger in load_fingers:
        layout.poly("VPBIAS", finger.left, load_bar_top, finger.right, finger.bottom)
    vpbias_y = snap(load_bottom - rules.poly_contact_activ_space - half_contact)
    vpbias_x = snap(max(a_poly[2] + rules.poly_space + pad, a_x + pad + rules.poly_space + pad,
                        a_metal[2] + space + via_reach))
    require(vpbias_x - pad < load_fingers[-1].right and vpbias_x + pad > load_fingers[0].left,
            "the VPBIAS contact misses the load gate bar")
    require(vpbias_y - pad - (bar_bottom + rules.poly_width) >= rules.poly_space - 1e-6,
            "the VPBIAS gate contact is too close to the VBIAS bar")
    require(load_bar_top - rules.poly_width - (a_y + pad) >= rules.poly_space - 1e-6,
            "the load gate bar is too close to the A contact")
    if vpbias_y - pad - vbias_contact_y - pad < rules.poly_space - 1e-6:
        require(vbias_x - pad - (vpbias_x + pad) >= rules.poly_space - 1e-6,
                "the VPBIAS gate contact is too close to the VBIAS contact")
    layout.poly("VPBIAS", vpbias_x - pad, vpbias_y - pad, vpbias_x + pad, load_bar_top)
    vpbias_metal = layout.poly_contact("VPBIAS", vpbias_x, vpbias_y, metal="wide")
    vpbias_metal1, vpbias_pad = layout.via1("VPBIAS", vpbias_x, bias_via_y, bottom="wide", top="tall")
    vpbias_top = max(vpbias_metal[3], vpbias_metal1[3])
    vpbias_width = vpbias_metal1[2] - vpbias_metal1[0]
    vpbias_bottom = min(vpbias_metal[1], vpbias_metal1[1], vpbias_top - rules.metal1_area / vpbias_width)
    vpbias_bottom = snap(math.floor(vpbias_bottom / canvas.GRID + 1e-6) * canvas.GRID)
    layout.metal1("VPBIAS", vpbias_metal1[0], vpbias_bottom, vpbias_metal1[2], vpbias_top)
    require(load_strip_bottom - vpbias_top >= space - 1e-6, "the VPBIAS contact is too close to the loads' strips")
    require(vpbias_bottom - max(column.strip[3] for column in pair.columns) >= space - 1e-6,
            "the VPBIAS contact runs into the pair's strips")
    require(vbias_metal1[0] - vpbias_metal1[2] >= space - 1e-6, "the VPBIAS via is too close to the VBIAS riser")
    metal2.append(("VPBIAS", vpbias_pad))

    # Bias pins side by side: VPBIAS from where a router's Via1 on A leaves room, VBIAS from its own via
    vpbias_left = snap(a_x + pad_side + rules.metal2_space)
    vpbias_right = snap(vbias_pad[0] - rules.metal2_space)
    require(vpbias_left <= vpbias_pad[0] + 1e-6 and vpbias_pad[2] <= vpbias_right + 1e-6,
            "the VPBIAS via does not fit between A and the VBIAS via")
    require(vpbias_right - vpbias_left >= metal2_length - 1e-6, "the VPBIAS pin is under the Metal2 area rule")
    vbias_left = vbias_pad[0]
    vbias_right = snap(max(vbias_pad[2] + metal2_pitch, vbias_left + metal2_length))
    metal2.append(("VPBIAS", layout.vpbias_pin(vpbias_left, vpbias_right)))
    metal2.append(("VBIAS", layout.vbias_pin(vbias_left, vbias_right)))
    for net, pin in (("VPBIAS", metal2[-2][1]), ("VBIAS", metal2[-1][1])):
        require(layout.via2_landings(net, pin, metal2), f"no Via2 can land on the {net} pin")

    # en on the MN7 gate, along the gap to the en riser
    en_gate = switch.fingers_of("MN7")[0]
    switch_src = switch.columns[0].strip
    en_y = snap(max(en_gate.top + rules.poly_contact_activ_space + half_contact,
                    switch_src[3] + space + half_contact))
    layout.poly("en", en_gate.left, en_gate.top, en_gate.right, en_y)
    en_metal = layout.poly_contact("en", en_gate.centre, en_y, metal="wide")
    en_riser = switch.columns[-1].strip
    layout.metal1("en", en_metal[0], en_metal[1], en_riser[2], en_metal[3])

    # ENB: MN8 and MP8 share a gate, contacted left of it; a bar over the PMOS row joins MP6
    inverter_poly = switch.fingers[-1]
    layout.poly("ENB", inverter_poly.left, inverter_poly.top, inverter_poly.right, inverter.fingers[0].bottom)
    enb_x = switch.columns[1].x
    enb_y = snap(max(en_metal[3] + space + tall_reach, en_y + 2 * pad + rules.poly_space))
    layout.poly("ENB", enb_x - pad, enb_y - pad, inverter_poly.right, enb_y + pad)
    enb_metal = layout.poly_contact("ENB", enb_x, enb_y, metal="tall")
    inverter_vdd = inverter.columns[0].strip
    enb_top = snap(inverter_vdd[1] - space)
    require(enb_top - enb_metal[3] >= -1e-6, "the ENB contact is too close to the MP8 VDD diffusion")
    layout.pin("ENB", enb_metal[0], enb_metal[1], enb_metal[2], enb_top)
    pmos_top = max(finger.top for finger in inverter.fingers + output.fingers)
    top_bar = snap(pmos_top + rules.poly_activ_space)
    switch_gate = output.fingers[0]
    layout.poly("ENB", switch_gate.left, top_bar, inverter_poly.right, top_bar + rules.poly_width)
    for finger in (switch_gate, inverter.fingers[0]):
        layout.poly("ENB", finger.left, finger.top, finger.right, top_bar)
    require(layout.template["activ"]["vdd_tie_bottom"] - (top_bar + rules.poly_width) >= rules.poly_activ_space - 1e-6,
            "the ENB bar over the PMOS row is too close to the VDD ties")

    # Z pin on the switch output
    layout.pin("Z", *output.columns[1].strip)
    return layout


def draw(cell, output):
    layout = build(cell)
    layout.write(output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
