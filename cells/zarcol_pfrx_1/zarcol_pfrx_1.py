# zarcol_pfrx_1 layout

import math
import sys
from pathlib import Path

from zarcol import canvas
from zarcol.canvas import LayoutError, net_x, per_finger, plan_width, snap

CELL = "zarcol_pfrx_1"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")

# strings: row, first diffusion, devices, and the diffusion nets the wiring relies on
STRINGS = {
    "output": ("n", "Y", ["MN4", "MN3"], ["Y", "VSS", "o2"]),
    "pair": ("n", "d1", ["MN1", "MN2"], ["d1", "ctail", "o1"]),
    "reference": ("n", "vref", ["MNR5", "MNR7", "MNC"], ["vref", "rsrc", "VSS", "ctail"]),
    "stage": ("p", "Y", ["MP4", "MP3"], ["Y", "VDD", "o2", "VDD"]),
    "mirror": ("p", "d1", ["MP1", "MP2"], ["d1", "VDD", "o1"]),
    "load": ("p", "vref", ["MPR"], ["vref", "VDD"]),
}

# PMOS strings and the NMOS column each lines up with, by net
ABOVE = {"stage": ("output", "Y"), "mirror": ("pair", "d1"), "load": ("reference", "vref")}


def require(condition, message):
    if not condition:
        raise LayoutError(f"{CELL}: {message}")


def part(string, names):
    """Some devices of a string with the columns beside them, as a string of their own."""
    indexes = [index for index, finger in enumerate(string.fingers) if finger.device.name in names]
    columns = sorted({column for index in indexes for column in (index, index + 1)})
    return canvas.String(row=string.row, fingers=[string.fingers[index] for index in indexes],
                         columns=[string.columns[index] for index in columns])


def column_of(string, net):
    found = string.columns_of(net)
    require(len(found) == 1, f"the {string.row} string has {len(found)} diffusions on {net}, the floorplan needs one")
    return found[0]


class Floorplan:
    """Places and wires the cell from left to right, reading every size from the CDL.

    The NMOS row holds the output stage, the pair and the reference with the pair's tail source. The
    PMOS row holds MP4 and MP3 over the output stage, the mirror over the pair and MPR over the
    reference, each lined up with the NMOS diffusion it shares a net with.
    """

    def __init__(self, cell, template=None):
        self.cell = cell
        self.layout = layout = canvas.CheckedCanvas(cell, template=template)
        rules, template = layout.rules, layout.template
        self.rules, self.template = rules, template

        # pad sizes
        self.space = rules.metal1_space
        self.half_contact = rules.contact / 2
        self.pad = layout.pad_half()
        self.tall_half = self.half_contact
        self.via_half = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.min())
        self.via_reach = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.max())
        self.pad_side = snap(rules.via1 / 2 + rules.via1_metal2_enclosure.min())
        area = layout.prims["Metal2"].min_area
        self.metal2_length = snap(math.ceil(area / rules.metal2_width / canvas.GRID - 1e-6) * canvas.GRID)

        # heights in the row
        self.pin_y = template["vbias"]["y"]
        require(template["vpbias"]["y"] == self.pin_y, "VBIAS and VPBIAS pins must share the template height")
        rail = template["rail"]["width"] / 2
        self.low_track = snap(rail + self.space + self.via_reach)
        self.high_track = snap(layout.height - rail - self.space - self.via_reach)
        self.strings = {}
        self.cut = None
        self.metal2 = []

    def build(self):
        self.place()
        self.draw_frame()
        self.wire_tail()
        self.wire_vbias()
        self.wire_output()
        self.wire_pair()
        self.wire_vref()
        self.wire_second_stage()
        self.wire_reference()
        self.draw_pins()
        self.layout.check_room()
        return self.layout

    # Placement

    def place(self):
        layout, rules, cell = self.layout, self.rules, self.cell
        gap = rules.activ_space
        plans = {}
        for name, (row, start, devices, _) in STRINGS.items():
            try:
                plans[name] = layout.plan_string(row, start, per_finger(cell, devices))
            except LayoutError as error:
                raise LayoutError(f"{CELL}: the {name} string cannot be drawn: {error}") from None

        # NMOS strings side by side
        lefts = {"output": snap(gap / 2)}
        lefts["pair"] = snap(lefts["output"] + plan_width(plans["output"]) + gap)
        lefts["reference"] = snap(lefts["pair"] + plan_width(plans["pair"]) + gap)

        # each PMOS string over the NMOS diffusion of its net
        for name, (below, net) in ABOVE.items():
            lefts[name] = snap(lefts[below] + net_x(plans[below], net)[0] - net_x(plans[name], net)[0])
        order = ["stage", "mirror", "load"]
        for first, second in zip(order, order[1:]):
            require(lefts[second] >= lefts[first] + plan_width(plans[first]) + gap - 1e-6,
                    f"the {first} and {second} PMOS strings run into each other")

        # Pair fingers taller than the row get the NWell lifted over them, with the PMOS pSD drawn back.
        pair_fingers = plans["pair"][0]
        nmos_top = max(finger.top for finger in pair_fingers)
        if nmos_top > layout.nmos_top_limit() + 1e-6:
            reach = snap(rules.end_column + rules.nwell_nactiv_space)
            self.cut = (snap(lefts["pair"] + pair_fingers[0].left - reach),
                        snap(lefts["pair"] + pair_fingers[-1].right + reach),
                        snap(nmos_top + rules.nwell_nactiv_space))
            for name in order:
                overlaps = (lefts[name] < self.cut[1] and lefts[name] + plan_width(plans[name]) > self.cut[0])
                lowest = min(finger.bottom for finger in plans[name][0])
                require(not overlaps or lowest >= self.cut[2] + rules.nwell_pactiv_enclosure - 1e-6,
                        f"the pair reaches y = {nmos_top}; the NWell lifted over it leaves no room for "
                        f"the {name} PMOS, which start at y = {lowest}")
            layout.lift_nwell(*self.cut)

        # draw the strings
        for name, (row, start, devices, nets) in STRINGS.items():
            string = layout.padded_string(row, lefts[name], start, per_finger(cell, devices))
            found = [column.net for column in string.columns]
            if found != nets:
                raise LayoutError(f"{CELL}: the {name} string has diffusions {found}, the floorplan needs {nets}; "
                                  "a changed ng or m in the CDL needs a new floorplan")
            self.strings[name] = string
        for name, (below, net) in ABOVE.items():
            low, high = column_of(self.strings[below], net), column_of(self.strings[name], net)
            require(abs(low.x - high.x) < 1e-6, f"the {net} diffusions of the two rows are not lined up")

    def draw_frame(self):
        layout = self.layout
        layout.fit(max(string.right for string in self.strings.values()))
        layout.frame()
        if self.cut is not None:
            layout.mark("pSD", self.cut[0], self.cut[2], self.cut[1], self.template["psd"]["pmos_top"])
        for string in self.strings.values():
            for column in string.columns:
                if column.net in ("VSS", "VDD"):
                    layout.to_rail(column)

    # Wiring

    def lengthen(self, column):
        """Lengthen a short strip upwards to the Metal1 area rule."""
        rules = self.rules
        strip = column.strip
        if (strip[2] - strip[0]) * (strip[3] - strip[1]) < rules.metal1_area - 1e-9:
            top = snap(math.ceil((strip[1] + rules.metal1_area / (strip[2] - strip[0])) / canvas.GRID - 1e-6)
                       * canvas.GRID)
            self.layout.extend(column, top=top)

    def wire_tail(self):
        layout = self.layout
        pair, reference = self.strings["pair"], self.strings["reference"]

        # ctail on the low track under the pair and the reference
        columns = [column_of(pair, "ctail"), column_of(reference, "ctail")]
        pads = [layout.via_on(column, self.low_track) for column in columns]
        self.metal2 += [("ctail", pad) for pad in pads] + [("ctail", layout.track("ctail", self.low_track, pads))]
        for string in (pair, reference):
            for column in string.columns:
                if column.net not in ("VSS", "VDD"):
                    self.lengthen(column)

    def wire_vbias(self):
        layout = self.layout
        output, reference = self.strings["output"], self.strings["reference"]

        # MN3, MNR5 and MNC gates each contacted over their finger, joined on a Metal2 track
        gates = [part(output, ["MN3"]), part(reference, ["MNR5"]), part(reference, ["MNC"])]
        self.vbias_y = max(layout.contact_above(gate) for gate in gates)
        pads, self.vbias_metal = [], []
        for gate in gates:
            for finger in gate.fingers:
                metal = layout.gate_bar(gate, [finger], "VBIAS", finger.centre, self.vbias_y, metal="tall")
                metal1, metal2 = layout.via1("VBIAS", finger.centre, self.vbias_y, bottom="tall", top="wide")
                pads.append(metal2)

                # lengthen the pad down over the finger to the Metal1 area rule
                bottom = snap(math.floor((metal1[3] - self.rules.metal1_area / (metal1[2] - metal1[0]))
                                         / canvas.GRID + 1e-6) * canvas.GRID)
                if bottom < min(metal[1], metal1[1]):
                    metal1 = layout.metal1("VBIAS", metal1[0], bottom, metal1[2], metal1[3])
                self.vbias_metal.append((metal, metal1))
        self.metal2 += [("VBIAS", pad) for pad in pads] + [("VBIAS", layout.track("VBIAS", self.vbias_y, pads))]

        # MNC's pad rises to the pin
        metal, metal1 = self.vbias_metal[-1]
        x = snap((metal[0] + metal[2]) / 2)
        pin_metal1, self.vbias_pad = layout.via1("VBIAS", x, self.pin_y, bottom="tall", top="tall")
        layout.metal1("VBIAS", pin_metal1[0], metal1[1], pin_metal1[2], pin_metal1[3])
        self.metal2.append(("VBIAS", self.vbias_pad))

    def wire_output(self):
        layout, rules, space = self.layout, self.rules, self.space
        output, stage = self.strings["output"], self.strings["stage"]

        # Y straight up
        low, high = column_of(output, "Y"), column_of(stage, "Y")
        self.y_strip = (low.strip[0], low.strip[1], low.strip[2], high.strip[3])

        # inverter gate straight across, contacted right of Y on the height of the o2 wire
        lower, upper = output.fingers_of("MN4")[0], stage.fingers_of("MP4")[0]
        require(abs(lower.left - upper.left) < 1e-6 and abs(lower.right - upper.right) < 1e-6,
                "MN4 and MP4 are not lined up")
        layout.poly("o2", lower.left, lower.top, lower.right, upper.bottom)
        x = layout.clear_x(lower.centre, self.tall_half, [(self.y_strip[0], self.y_strip[2])], "inverter")
        vbias_top = max(metal1[3] for _, metal1 in self.vbias_metal)
        self.o2_y = snap(max(lower.top + rules.poly_contact_activ_space + self.half_contact,
                             vbias_top + space + self.half_contact))
        require(self.o2_y + rules.poly_contact_activ_space + self.half_contact <= upper.bottom + 1e-6,
                "no room for the inverter's gate contact between MN4 and MP4")
        layout.poly("o2", min(x - self.pad, lower.left), self.o2_y - self.pad, max(x + self.pad, lower.right),
                    self.o2_y + self.pad)
        inverter = layout.poly_contact("o2", x, self.o2_y, metal="tall")

        # o2 wire from the gate contact to both o2 diffusions
        nmos_o2, pmos_o2 = column_of(output, "o2"), column_of(stage, "o2")
        wire_bottom, wire_top = snap(self.o2_y - self.half_contact), snap(self.o2_y + self.half_contact)
        layout.metal1("o2", inverter[0], wire_bottom, nmos_o2.strip[2], wire_top)
        layout.extend(nmos_o2, top=wire_top)
        layout.extend(pmos_o2, bottom=wire_bottom)

    def wire_pair(self):
        layout, rules, space = self.layout, self.rules, self.space
        pair, mirror = self.strings["pair"], self.strings["mirror"]

        # d1 straight up, with the mirror gates' contact on it
        low, high = column_of(pair, "d1"), column_of(mirror, "d1")
        layout.metal1("d1", low.strip[0], low.strip[1], low.strip[2], high.strip[3])
        d1_metal = layout.gate_bar(mirror, mirror.fingers, "d1", high.x, layout.contact_below(mirror))

        # A over MN1, with its pin up to the mirror's strips
        finger = pair.fingers_of("MN1")[0]
        a_metal = layout.gate_bar(pair, [finger], "A", finger.centre, layout.contact_above(pair), metal="tall")
        top = snap(layout.height - self.template["rail"]["width"] / 2 - space)
        for box in [column.strip for column in mirror.columns] + [d1_metal]:
            if box[0] - a_metal[2] < space - 1e-6 and a_metal[0] - box[2] < space - 1e-6:
                top = min(top, snap(box[1] - space))
        require((top - a_metal[1]) * (a_metal[2] - a_metal[0]) >= rules.metal1_area - 1e-6,
                "the A pin is under the Metal1 area rule, the mirror comes down too far")
        self.a_pin = (a_metal[0], a_metal[1], a_metal[2], top)

        # o1 from the pair up to MP2, jogging between the rows
        low, high = column_of(pair, "o1"), column_of(mirror, "o1")
        jog = snap((low.strip[3] + high.strip[1]) / 2)
        layout.metal1("o1", low.strip[0], low.strip[1], low.strip[2], jog + self.half_contact)
        layout.metal1("o1", min(low.strip[0], high.strip[0]), jog - self.half_contact, max(low.strip[2], high.strip[2]),
                      jog + self.half_contact)
        layout.metal1("o1", high.strip[0], jog - self.half_contact, high.strip[2], high.strip[3])

    def wire_vref(self):
        layout = self.layout
        pair, reference, load = self.strings["pair"], self.strings["reference"], self.strings["load"]

        # vref straight up, with MN2's gate brought over the o1 diffusion to a contact on it
        low, high = column_of(reference, "vref"), column_of(load, "vref")
        layout.metal1("vref", low.strip[0], low.strip[1], low.strip[2], high.strip[3])
        finger = pair.fingers_of("MN2")[0]
        self.vref_metal = layout.gate_bar(pair, [finger], "vref", low.x, layout.contact_above(pair))

    def wire_second_stage(self):
        layout, stage, mirror = self.layout, self.strings["stage"], self.strings["mirror"]

        # MP3 gates on a bar under them, contacted under the finger nearest the mirror and raised to the
        # high track, which runs to MP2's o1 diffusion
        gates = part(stage, ["MP3"])
        finger = gates.fingers[-1]
        metal = layout.gate_bar(gates, gates.fingers, "o1", finger.centre, layout.contact_below(gates), metal="tall")
        metal1, metal2 = layout.via1("o1", finger.centre, self.high_track, bottom="tall", top="wide")
        layout.metal1("o1", metal1[0], metal[1], metal1[2], metal1[3])
        pads = [metal2, layout.via_on(column_of(mirror, "o1"), self.high_track)]
        self.metal2 += [("o1", pad) for pad in pads] + [("o1", layout.track("o1", self.high_track, pads))]

    def wire_reference(self):
        layout, rules, space = self.layout, self.rules, self.space
        reference, load = self.strings["reference"], self.strings["load"]
        load_vdd = column_of(load, "VDD")

        # MNR7 gate on VDD, contacted over the finger and run up to the rail right of MPR's VDD strip
        finger = reference.fingers_of("MNR7")[0]
        x = layout.clear_x(finger.centre, self.tall_half, [(load_vdd.strip[0], load_vdd.strip[2])], "MNR7")
        strips = [column.strip for column in reference.columns]
        reach = snap(self.half_contact + rules.metal1_contact_enclosure.max())
        y = max(layout.contact_above(part(reference, ["MNR7"])),
                layout.clear_above(strips, x, self.tall_half, reach))
        layout.poly("VDD", finger.left, finger.top, finger.right, y)
        layout.poly("VDD", min(x - self.pad, finger.left), y - self.pad, max(x + self.pad, finger.right), y + self.pad)
        metal = layout.poly_contact("VDD", x, y, metal="tall")
        layout.metal1("VDD", metal[0], metal[1], metal[2], layout.height)

        # MPR gate on VPBIAS, contacted under MPR between the vref and VDD risers, down to the pin
        gate = load.fingers_of("MPR")[0]
        obstacles = [(self.vref_metal[0], self.vref_metal[2]), (metal[0], metal[2])]
        x = layout.clear_x(gate.centre, self.via_half, obstacles, "VPBIAS")
        contact = layout.gate_bar(load, [gate], "VPBIAS", x, layout.contact_below(load), metal="tall")
        metal1, self.vpbias_pad = layout.via1("VPBIAS", x, self.pin_y, bottom="tall", top="tall")
        layout.metal1("VPBIAS", metal1[0], metal1[1], metal1[2], max(contact[3], metal1[3]))
        self.metal2.append(("VPBIAS", self.vpbias_pad))

    # Pins

    def draw_pins(self):
        layout, rules = self.layout, self.rules
        layout.pin("Y", *self.y_strip)
        layout.pin("A", *self.a_pin)
        for net, pin in (("Y", self.y_strip), ("A", self.a_pin)):
            require(layout.via1_room(net, pin), f"no Via1 can sit on the {net} pin")

        # bias pins beside their vias, VPBIAS to the left and VBIAS to the right
        vpbias = (snap(self.vpbias_pad[2] - max(self.metal2_length, self.vpbias_pad[2] - self.vpbias_pad[0])),
                  self.vpbias_pad[2])
        vbias = (self.vbias_pad[0], snap(self.vbias_pad[0] + self.metal2_length))
        a_pad = snap((self.a_pin[0] + self.a_pin[2]) / 2 + self.pad_side)
        require(vpbias[0] >= a_pad + rules.metal2_space - 1e-6, "the VPBIAS pin leaves no room for a Via1 on A")
        require(vbias[0] - vpbias[1] >= rules.metal2_space - 1e-6, "the VPBIAS and VBIAS pins run into each other")
        require(vbias[1] <= layout.width - rules.metal2_space / 2 + 1e-6, "the VBIAS pin runs past the cell")
        self.metal2.append(("VPBIAS", layout.vpbias_pin(*vpbias)))
        self.metal2.append(("VBIAS", layout.vbias_pin(*vbias)))
        for net, pin in self.metal2[-2:]:
            require(layout.via2_landings(net, pin, self.metal2), f"no Via2 can land on the {net} pin")


def draw(cell, output):
    layout = Floorplan(cell).build()
    layout.write(output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
