# zarcol_pfbuf_t3_1 layout

import math
import sys
from pathlib import Path

from zarcol import canvas, cdl
from zarcol.canvas import LayoutError, snap

CELL = "zarcol_pfbuf_t3_1"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")

# diffusion nets of each string, left to right
PAIR_NETS = ["nx", "tail", "nx", "tail", "q", "tail", "q"]
SOURCE_NETS = ["en", "VSS", "src", "tail", "src", "tail", "src", "VSS", "src", "VSS"]
SWITCH_NETS = ["q", "Z", "q"]
LOAD_NETS = ["VDD", "nx", "VDD", "q", "VDD"]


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

    # NMOS row: the pair with its tail, then the inverter, the tail switch and the current source
    lone, *group = fingers(cell, "MN5")
    pair = layout.string("n", rules.activ_space / 2, "nx", fingers(cell, "MN1") + fingers(cell, "MN2"))
    source = layout.string("n", pair.right + rules.activ_space, "en",
                           ["MN8", lone] + fingers(cell, "MN7") + group)
    expect(pair, PAIR_NETS)
    expect(source, SOURCE_NETS)

    # PMOS row: the output switch over the pair's q diffusions, MP8 over MN8, the loads at the right
    end_offset = snap(rules.end_column - rules.contact_gate_space - half_contact)
    switch = layout.string("p", pair.columns[4].x - end_offset, "q", fingers(cell, "MP6"))
    inverter = layout.string("p", source.left, "en", fingers(cell, "MP8"))
    load_names = fingers(cell, "MP3") + fingers(cell, "MP4")
    loads = layout.string("p", source.right - layout.string_width(load_names), "VDD", load_names)
    expect(switch, SWITCH_NETS)
    expect(loads, LOAD_NETS)
    require(abs(switch.columns[2].x - pair.columns[6].x) < 1e-6, "MP6 q diffusions miss the MN2 q diffusions")
    require(switch.right + rules.activ_space <= inverter.left + 1e-6, "MP6 runs into MP8")
    require(inverter.right + rules.activ_space <= loads.left + 1e-6, "the loads run into MP8")

    # frame around the rows
    layout.fit(max(string.right for string in (pair, source, switch, inverter, loads)))
    layout.frame()
    for string in (pair, source, switch, inverter, loads):
        for column in string.columns:
            if column.net in ("VSS", "VDD"):
                layout.to_rail(column)

    # heights between the rows
    pair_top = pair.fingers[0].top
    source_top = max(finger.top for finger in source.fingers)
    switch_bottom = switch.fingers[0].bottom
    load_bottom = loads.fingers[0].bottom
    pair_contact_y = snap(pair_top + rules.poly_contact_activ_space + half_contact)
    source_contact_y = snap(source_top + rules.poly_contact_activ_space + half_contact)
    enb_top = snap(switch_bottom - rules.poly_activ_space)
    load_bar_top = snap(load_bottom - rules.poly_activ_space)
    drop = source.columns[7]
    overhead = [column.strip[1] for column in loads.columns if column.left < drop.right and drop.left < column.right]
    vss_y = snap(min([load_bottom - rules.poly_contact_activ_space - half_contact]
                     + [bottom - rules.metal1_space - half_contact for bottom in overhead]))
    require(enb_top - rules.poly_width - (pair_contact_y + pad) >= rules.poly_space - 1e-6,
            "the ENB poly under MP6 is too close to the nx gate contact; MN1/MN2 or MP6 fingers are too tall")
    require(load_bar_top - rules.poly_width - (source_contact_y + pad) >= rules.poly_space - 1e-6,
            "the load gates' poly is too close to the MN5 gate contact; MN5 or the load fingers are too tall")
    require(vss_y - pad - (source_top + rules.poly_activ_space + rules.poly_width) >= rules.poly_space - 1e-6,
            "the VSS contact of the loads is too close to the MN5 gate poly")

    # Metal2 tracks: two over the NMOS, two over the PMOS
    pitch2 = rules.metal2_width + rules.metal2_space
    low_track = snap(layout.template["rail"]["width"] / 2 + rules.metal1_space + via_reach)
    high_track = snap(low_track + pitch2)
    en_row_top = snap(source_contact_y + half_contact)
    vbias_via_y = snap(max(layout.template["vbias"]["y"],
                           en_row_top + rules.metal1_space + rules.via1 / 2 + rules.via1_metal1_enclosure.min()))
    nx_track = snap(vbias_via_y + rules.via1 / 2 + rules.via1_metal2_enclosure.min() + rules.metal2_space
                    + rules.metal2_width / 2)
    q_track = snap(nx_track + pitch2)
    require(pair_contact_y - half_contact - rules.metal1_contact_enclosure.max()
            - (high_track + via_reach) >= rules.metal1_space - 1e-6,
            "MN1/MN2 fingers are too short for the nx contact above the q track")

    # tail, src and the pair's nx and q on the NMOS tracks
    tail = [layout.via_on(column, low_track) for string in (pair, source) for column in string.columns_of("tail")]
    layout.track("tail", low_track, tail)
    layout.track("src", high_track, [layout.via_on(column, high_track) for column in source.columns_of("src")])
    layout.track("q", high_track, [layout.via_on(column, high_track) for column in pair.columns_of("q")])

    # nx rises on Metal2 at the left end, over the empty PMOS row, and runs to the loads' drain
    riser = pair.columns[0].x
    half = rules.metal2_width / 2
    post = (riser - half, 0.0, riser + half, 0.0)
    layout.track("nx", high_track, [layout.via_on(column, high_track) for column in pair.columns_of("nx")] + [post])
    layout.metal2("nx", riser - half, high_track - half, riser + half, nx_track + half)
    layout.track("nx", nx_track, [layout.via_on(column, nx_track) for column in loads.columns_of("nx")] + [post])

    # q goes straight up from the pair into the switch, and along the PMOS row to the loads
    for low, high in ((pair.columns[4], switch.columns[0]), (pair.columns[6], switch.columns[2])):
        layout.metal1("q", low.strip[0], low.strip[1], low.strip[2], high.strip[3])
    layout.track("q", q_track, [layout.via_on(switch.columns[2], q_track)]
                 + [layout.via_on(column, q_track) for column in loads.columns_of("q")])

    # en goes straight up from MN8 to MP8
    low, high = source.columns[0], inverter.columns[0]
    layout.metal1("en", low.strip[0], low.strip[1], low.strip[2], high.strip[3])

    # A on the MN1 gates, its pin rising over the empty PMOS row
    def lower_bar(net, group, top):
        bottom = snap(top + rules.poly_activ_space)
        return layout.poly(net, group[0].left, bottom, group[-1].right, bottom + rules.poly_width)

    pin_top = snap(layout.pmos_top())
    lower_bar("A", pair.fingers_of("MN1"), pair_top)
    a_metal = layout.poly_contact("A", pair.columns[1].x, pair_contact_y, metal="tall")
    layout.pin("A", a_metal[0], a_metal[1], a_metal[2], pin_top)

    # nx on the MN2 gates, contacted left of the first q riser and tied to the nx diffusion
    nx_x = snap(pair.columns[4].x - rules.contact - rules.metal1_space)
    bar = lower_bar("nx", pair.fingers_of("MN2"), pair_top)
    layout.poly("nx", nx_x - pad, bar[1], bar[2], bar[3])
    nx_metal = layout.poly_contact("nx", nx_x, pair_contact_y, metal="tall")
    nx_column = pair.columns[2]
    layout.extend(nx_column, top=nx_metal[3])
    layout.metal1("nx", nx_column.strip[0], nx_metal[1], nx_metal[2], nx_metal[3])

    # ENB: MN8 and MP8 share a gate, a poly bar under MP6 joins the switch; the pin rises beside A
    inverter_gate = source.fingers[0]
    layout.poly("ENB", inverter_gate.left, inverter_gate.top, inverter_gate.right, inverter.fingers[0].bottom)
    enb_x = snap(a_metal[2] + rules.metal1_space + 3 * rules.contact)
    layout.poly("ENB", enb_x - pad, enb_top - rules.poly_width, inverter_gate.right, enb_top)
    for finger in switch.fingers:
        layout.poly("ENB", finger.left, enb_top - rules.poly_width, finger.right, finger.bottom)
    enb_y = snap(enb_top - pad)
    layout.poly("ENB", enb_x - pad, enb_y - pad, enb_x + pad, enb_top)
    enb_metal = layout.poly_contact("ENB", enb_x, enb_y, metal="tall")
    require(enb_metal[1] - nx_metal[3] >= rules.metal1_space - 1e-6, "the ENB contact is too close to nx")
    layout.pin("ENB", enb_metal[0], enb_metal[1], enb_metal[2], pin_top)

    # en on the MN7 gates, fed along the gap between the rows from the inverter output
    en_fingers = source.fingers_of("MN7")
    lower_bar("en", en_fingers, source_top)
    en_x = en_fingers[0].centre
    en_metal = layout.poly_contact("en", en_x, source_contact_y, metal="wide")
    layout.metal1("en", source.columns[0].strip[0], en_metal[1], en_metal[2], en_metal[3])

    # VBIAS on the lone MN5 gate, contacted over the en wire and raised to the pin
    lone_gate = source.fingers[1]
    lone_x = lone_gate.centre
    lone_y = snap(en_row_top + rules.metal1_space + half_contact)
    require(lone_x + pad + rules.poly_space <= loads.fingers[0].left, "the lone MN5 contact runs into the loads")
    layout.poly("VBIAS", lone_x - pad, lone_gate.top, lone_x + pad, lone_y + pad)
    layout.poly_contact("VBIAS", lone_x, lone_y, metal="wide")
    metal1, metal2 = layout.via1("VBIAS", lone_x, vbias_via_y, bottom="wide", top="wide")
    reach = snap(math.ceil(rules.metal1_area / (metal1[3] - metal1[1]) / 2 / canvas.GRID) * canvas.GRID)
    layout.metal1("VBIAS", lone_x - reach, metal1[1], lone_x + reach, metal1[3])
    pads = [metal2]

    # VBIAS on the other MN5 gates, one contact up to the pin
    group_fingers = source.fingers[-len(group):]
    lower_bar("VBIAS", group_fingers, source_top)
    group_x = group_fingers[1].centre
    group_metal = layout.poly_contact("VBIAS", group_x, source_contact_y, metal="tall")
    metal1, metal2 = layout.via1("VBIAS", group_x, layout.template["vbias"]["y"], bottom="tall", top="wide")
    layout.metal1("VBIAS", group_metal[0], group_metal[1], group_metal[2], metal1[3])
    pads.append(metal2)
    layout.vbias_pin(min(pad[0] for pad in pads), max(pad[2] for pad in pads))

    # VSS on the load gates, dropped into the VSS diffusion between two MN5 fingers
    load_fingers = loads.fingers
    layout.poly("VSS", load_fingers[0].left, load_bar_top - rules.poly_width, load_fingers[-1].right, load_bar_top)
    for finger in load_fingers:
        layout.poly("VSS", finger.left, load_bar_top - rules.poly_width, finger.right, finger.bottom)
    layout.poly("VSS", drop.x - pad, vss_y - pad, drop.x + pad, load_bar_top)
    vss_metal = layout.poly_contact("VSS", drop.x, vss_y, metal="wide")
    layout.extend(drop, top=vss_metal[3])

    # Z pin on the switch output
    layout.pin("Z", *switch.columns[1].strip)
    return layout


def draw(cell, output):
    layout = build(cell)
    layout.write(output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
