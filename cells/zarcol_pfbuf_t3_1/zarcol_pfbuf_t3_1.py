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
    metal2_pitch = rules.metal2_width + rules.metal2_space
    low_track = snap(layout.template["rail"]["width"] / 2 + space + via_reach)
    high_track = snap(low_track + metal2_pitch)
    vbias_y = layout.template["vbias"]["y"]

    # tail and src on the NMOS tracks
    layout.track("tail", low_track, [layout.via_on(column, low_track) for column in pair.columns_of("tail")])
    layout.track("src", high_track, [layout.via_on(column, high_track)
                                     for column in pair.columns_of("src") + switch.columns_of("src")])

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

    # VBIAS on both MN5 gates through one poly bar, contacted over the right finger and raised to the pin
    source_fingers = pair.fingers_of("MN5")
    bar_bottom = snap(pair_top + rules.poly_activ_space)
    layout.poly("VBIAS", source_fingers[0].left, bar_bottom, source_fingers[-1].right, bar_bottom + rules.poly_width)
    vbias_x = source_fingers[-1].centre
    vbias_contact_y = snap(pair_top + rules.poly_contact_activ_space + half_contact)
    vbias_metal = layout.poly_contact("VBIAS", vbias_x, vbias_contact_y, metal="tall")
    metal1, metal2 = layout.via1("VBIAS", vbias_x, vbias_y, bottom="tall", top="wide")
    layout.metal1("VBIAS", vbias_metal[0], vbias_metal[1], vbias_metal[2], metal1[3])
    require(load_q.strip[1] - metal1[3] >= space - 1e-6, "the VBIAS via is too close to the loads' q diffusion")
    layout.vbias_pin(snap(metal2[0] - 2 * metal2_pitch), snap(metal2[2] + metal2_pitch))

    # A on MN1, contacted right of the nx riser, with its pin up over the load gate
    a_gate = pair.fingers_of("MN1")[0]
    a_x = snap(pair.columns[0].x + via_side + space + half_contact)
    tail_left = pair.columns[1].strip
    a_y = snap(max(pair_top + rules.poly_contact_activ_space + half_contact,
                   tail_left[3] + space + tall_reach))
    layout.poly("A", a_gate.left, a_gate.top, a_gate.right, a_y)
    a_metal = layout.poly_contact("A", a_x, a_y, metal="tall")
    pin_top = snap(layout.height - layout.template["rail"]["width"] / 2 - space)
    load_vdd = loads.columns[1].strip
    require(load_vdd[0] - (a_metal[2]) >= space - 1e-6, "the A pin runs into the loads' VDD diffusion")
    layout.pin("A", a_metal[0], a_metal[1], a_metal[2], pin_top)

    # MN2 gate on nx: a contact above the VBIAS bar, a riser beside the q wire, a Metal2 track to the loads
    nx_gate = pair.fingers_of("MN2")[0]
    nx_x = snap(q_low.strip[0] - space - via_side)
    nx_y = snap(min(load_bottom, output.fingers[0].bottom) - rules.poly_contact_activ_space - half_contact)
    require(nx_y - pad - (bar_bottom + rules.poly_width) >= rules.poly_space - 1e-6,
            "the nx gate contact is too close to the VBIAS bar")
    layout.poly("nx", nx_gate.left, nx_gate.top, nx_gate.right, nx_y)
    layout.poly("nx", nx_x - pad, nx_y - pad, nx_gate.right, nx_y + pad)
    nx_metal = layout.poly_contact("nx", nx_x, nx_y, metal="tall")
    nx_track = snap(load_bottom + rules.contact_activ_enclosure + via_reach)
    riser_metal, riser_pad = layout.via1("nx", nx_x, nx_track, bottom="tall", top="wide")
    layout.metal1("nx", nx_metal[0], nx_metal[1], nx_metal[2], riser_metal[3])
    require(q_y - half_contact - riser_metal[3] >= space - 1e-6, "the nx riser runs into the q wire")
    layout.track("nx", nx_track, [riser_pad, layout.via_on(loads.columns[0], nx_track)])

    # VSS on the load gates through a bar under the loads, dropped over the left MN5 finger to the rail
    load_fingers = loads.fingers
    load_bar_top = snap(load_bottom - rules.poly_activ_space)
    layout.poly("VSS", load_fingers[0].left, load_bar_top - rules.poly_width, load_fingers[-1].right, load_bar_top)
    for finger in load_fingers:
        layout.poly("VSS", finger.left, load_bar_top, finger.right, finger.bottom)
    drop_x = source_fingers[0].centre
    vss_y = snap(min(load_vdd[1] - space - half_contact,
                     load_bottom - rules.poly_contact_activ_space - half_contact))
    layout.poly("VSS", drop_x - pad, vss_y - pad, drop_x + pad, load_bar_top)
    vss_metal = layout.poly_contact("VSS", drop_x, vss_y, metal="wide")
    drop_half = half_contact
    layout.metal1("VSS", drop_x - drop_half, 0.0, drop_x + drop_half, vss_metal[3])
    require(vss_y - pad - (bar_bottom + rules.poly_width) >= rules.poly_space - 1e-6,
            "the VSS gate contact is too close to the VBIAS bar")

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
