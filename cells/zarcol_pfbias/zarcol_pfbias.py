# zarcol_pfbias layout
#
# The rppd segments come from the kit's SG13_dev PCell through klayout.db (zarcol/rppd.py) and are
# added after the PDKMaster export, because PDKMaster's Rppd primitive draws neither the PolyRes and
# HeatRes layers nor the contact bars by which the kit's extraction knows an rppd. The transistors,
# the wires and the pins are placed with PDKMaster.

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zarcol import canvas, cdl, rppd
from zarcol.canvas import LayoutError, net_x, per_finger, plan_width, snap

CELL = "zarcol_pfbias"
SCHEMATIC = Path(__file__).resolve().with_suffix(".cdl")

# Orientation of a column of the PCell's upright segments laid along x, by (downward, leftward):
# rotation 3 puts the first segment on top and runs it to the right, the mirrored ones follow.
TURNS = {(True, False): (3, False), (False, False): (1, True), (True, True): (3, True), (False, True): (1, False)}

# OTA strings: row, first diffusion, devices, and the diffusion nets the wiring relies on
OTA = {
    "mirror": ("n", "VPBIAS", ["MNMO", "MNDD"], ["VPBIAS", "VSS", "nd"]),
    "pair": ("n", "da", ["MNA", "MNB"], ["da", "otail", "db"]),
    "tail": ("n", "otail", ["MNT"], ["otail", "VSS"]),
    "left": ("p", "nd", ["MPMA", "MPDA"], ["nd", "VDD", "da"]),
    "right": ("p", "db", ["MPDB", "MPMB"], ["db", "VDD", "VPBIAS"]),
}


@dataclass
class Column:
    segments: int
    trans: db.DTrans
    placed: rppd.Rppd


@dataclass
class Stack:
    resistors: list
    width: float
    length: float
    gap: float
    columns: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)

    @property
    def segments(self):
        return len(self.resistors)

    @property
    def bbox(self):
        box = db.DBox()
        for column in self.columns:
            box += column.placed.bbox
        return box

    @property
    def implant(self):
        box = db.DBox()
        for column in self.columns:
            box += column.placed.implant
        return box

    @property
    def terminals(self):
        return self.columns[0].placed.terminals[0], self.columns[-1].placed.terminals[1]

    def join(self, index):
        """Metal1 between segment index and index + 1, counted from VDD."""
        start = 0
        for number, column in enumerate(self.columns):
            if index < start + column.segments - 1:
                return column.placed.joins[index - start]
            if index == start + column.segments - 1:
                return self.jumpers[number]
            start += column.segments
        raise LayoutError(f"{CELL}: no join {index} in a string of {self.segments} segments")


def require(condition, message):
    if not condition:
        raise LayoutError(f"{CELL}: {message}")


# Resistor strings

def series(cell, start, end):
    """The resistors from start to end in series order, starting at start."""
    resistors = [device for device in cell.devices if isinstance(device, cdl.Resistor)]
    ordered, net = [], start
    while net != end:
        found = [device for device in resistors if device not in ordered and net in (device.plus, device.minus)]
        if len(found) != 1:
            raise LayoutError(f"{CELL}: the rppd string from {start} to {end} breaks at {net}")
        ordered.append(found[0])
        net = found[0].minus if found[0].plus == net else found[0].plus
    return ordered


def stacks(cell):
    """The VBIAS string and the divider, each listed from its VDD end."""
    bias = list(reversed(series(cell, "VBIAS", "VDD")))
    divider = list(reversed(series(cell, "VSS", "VDD")))
    resistors = [device for device in cell.devices if isinstance(device, cdl.Resistor)]
    require(sorted(device.name for device in bias + divider) == sorted(device.name for device in resistors),
            "every rppd must lie on the VBIAS string or on the divider")
    found = []
    for chain in (bias, divider):
        first = chain[0]
        for device in chain:
            require(device.model == "rppd" and (device.w, device.l, device.ps) == (first.w, first.l, first.ps),
                    f"{device.name} differs from {first.name}; the segments of a string must be alike")
            require(device.body == "VSS", f"{device.name} has its body on {device.body}, not on VSS")
            require(device.b == 0 and device.m == 1, f"{device.name} must be a straight single rppd (b=0, m=1)")
        found.append(Stack(resistors=chain, width=first.w, length=first.l, gap=0.18))
    return found


def join_net(stack, index):
    """Net between segment index and index + 1, counted from VDD."""
    first, second = stack.resistors[index], stack.resistors[index + 1]
    return ({first.plus, first.minus} & {second.plus, second.minus}).pop()


def column_height(stack, segments):
    return rppd.preview(stack.width, stack.length * segments, segments=segments, gap=stack.gap).bbox.width()


def arrange(stack, rows, left, bottom, leftward=False):
    """Lay a string along x in columns of up to rows segments from left, each column turning back.

    The first column runs down from the top row; the next starts where it ends and runs up, and so
    on, so a full column needs an odd number of rows.
    """
    counts = [min(rows, stack.segments - start) for start in range(0, stack.segments, rows)]
    top = snap(bottom + column_height(stack, counts[0]))
    previews = [rppd.preview(stack.width, stack.length * count, segments=count, gap=stack.gap) for count in counts]
    turns = [db.DTrans(*TURNS[(number % 2 == 0, leftward)], 0.0, 0.0) for number in range(len(counts))]
    widths = [preview.bbox.transformed(turn).width() for preview, turn in zip(previews, turns)]
    cursor = snap(left + sum(widths)) if leftward else snap(left)
    stack.columns, stack.jumpers = [], []
    for number, (count, preview, turn, size) in enumerate(zip(counts, previews, turns, widths)):
        turned = preview.bbox.transformed(turn)
        edge = snap(cursor - size) if leftward else cursor
        rise = top - turned.top if number % 2 == 0 else bottom - turned.bottom
        trans = db.DTrans(snap(edge - turned.left), snap(rise)) * turn
        stack.columns.append(Column(segments=count, trans=trans, placed=preview.transformed(trans)))
        cursor = edge if leftward else snap(edge + size)
    for before, after in zip(stack.columns, stack.columns[1:]):
        stack.jumpers.append(before.placed.terminals[1] + after.placed.terminals[0])
    return stack


# Clearances

def outside(x, half, strips, space):
    """Whether a Metal1 piece at x, half wide, keeps space from every strip."""
    return all(x + half + space <= left + 1e-6 or x - half - space >= right - 1e-6 for left, right in strips)


# Strings

def alternate(cell, names, start):
    """Diffusion nets along a string that starts with the net start."""
    nets, net = [start], start
    for name in per_finger(cell, names):
        device = cell.device(name)
        net = device.source if net == device.drain else device.drain
        nets.append(net)
    return nets


def replica_strings(cell):
    """Replica, diode and MPR with MPC, for any finger counts the wiring can take."""
    count = {name: cell.device(name).ng * cell.device(name).m for name in ("MPR", "MNR2", "MNR7")}
    for name in ("MPR", "MNR2"):
        require(count[name] in (1, 2), f"{name} has {count[name]} fingers; the floorplan takes one or two")
    strings = {
        "cap": ("p", "rload" if count["MPR"] == 1 else "VDD", ["MPR", "MPC"]),
        "load": ("n", "rload" if count["MNR2"] == 1 else "rtail", ["MNR2"]),
        "source": ("n", "rtail", ["MNR5"]),
        "switch": ("n", "rsrc" if count["MNR7"] % 2 else "VSS", ["MNR7", "MN2"]),
        "diode": ("n", "VBIAS", ["MN1"]),
    }
    return {name: (row, start, devices, alternate(cell, devices, start))
            for name, (row, start, devices) in strings.items()}


def plan(layout, strings):
    planned = {}
    for name, (row, start, devices, _) in strings.items():
        try:
            planned[name] = layout.plan_string(row, start, per_finger(layout.cell, devices))
        except LayoutError as error:
            raise LayoutError(f"{CELL}: the {name} string cannot be drawn: {error}; "
                              "a changed ng or m in the CDL needs a new floorplan") from None
    return planned


def column_x(planned, index):
    """x of a column's contacts from the left Activ edge of its string."""
    return planned[1][index].x


def place(layout, strings, lefts):
    placed = {}
    for name, (row, start, devices, nets) in strings.items():
        string = layout.padded_string(row, lefts[name], start, per_finger(layout.cell, devices))
        found = [column.net for column in string.columns]
        if found != nets:
            raise LayoutError(f"{CELL}: the {name} string has diffusions {found}, the floorplan needs {nets}; "
                              "a changed ng or m in the CDL needs a new floorplan")
        placed[name] = string
    return placed


class Floorplan:
    """Places and wires the cell from left to right, reading every size from the CDL.

    The divider sits at the left end and the VBIAS string at the right end, both on the substrate
    under a lifted NWell. Between them lie the OTA, then MPR and MPC over the replica and the diode.
    The VPBIAS pin runs over the divider and the VBIAS pin over the VBIAS string.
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
        self.wide_half = snap(self.half_contact + rules.metal1_contact_enclosure.max())
        self.via_half = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.min())
        self.via_reach = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.max())
        self.half_wire = rules.metal2_width / 2

        # heights in the row
        self.well_edge = snap(rules.nwell_width - template["nwell"]["side"])
        self.lifted = snap(template["activ"]["vdd_tie_bottom"]
                           - (template["nwell"]["top"] - template["activ"]["vdd_tie_top"]))
        self.stack_bottom = snap(template["psd"]["tie_top"] + rules.extblock_psd_space)
        self.pin_y = template["vbias"]["y"]
        require(template["vpbias"]["y"] == self.pin_y, "VBIAS and VPBIAS pins must share the template height")
        self.pitch = snap(rules.metal2_width + rules.metal2_space)
        self.low_track = snap(template["rail"]["width"] / 2 + self.space + self.via_reach)
        self.mid_track = snap(self.low_track + self.pitch)
        self.signal_track = snap(self.pin_y + self.pitch)
        self.high_track = snap(layout.height - template["rail"]["width"] / 2 - self.space - self.via_reach)
        self.strings = {}

    def build(self):
        self.place_divider()
        self.place_ota()
        self.place_replica()
        self.place_bias_string()
        self.draw_frame()
        self.wire_ota()
        self.wire_vpbias()
        self.wire_divider()
        self.wire_replica()
        self.wire_vbias()
        for stack in (self.bias_stack, self.divider):
            for resistor in stack.resistors:
                self.layout.drawn_elsewhere(resistor.name)
        self.layout.check_room()
        return self.layout

    # Placement

    def place_divider(self):
        rules, space = self.rules, self.space

        # rppd columns as high as the lifted NWell allows, an odd number of rows
        self.bias_stack, self.divider = stacks(self.cell)
        divider = self.divider
        ceiling = snap(self.lifted - rules.nwell_nactiv_space)
        rows = max([count for count in (1, 2, 3)
                    if self.stack_bottom + column_height(divider, count) <= ceiling + 1e-6] or [0])
        require(rows > 0, f"one rppd segment of w={divider.width} does not fit under the NWell at {self.lifted}")
        self.rows = rows if rows % 2 else rows - 1

        # divider at the left end; vref's join is tapped wherever it lies
        self.vref = self.cell.device("MNA").gate
        joins = [join_net(divider, index) for index in range(divider.segments - 1)]
        require(self.vref in joins, f"MNA's gate {self.vref} is no join of the divider")
        self.tap = joins.index(self.vref)
        arrange(divider, self.rows, self.well_edge + rules.nwell_nactiv_space, self.stack_bottom)
        self.divider_cut = snap(divider.bbox.right + rules.nwell_nactiv_space)

        # the VSS end drops to the rail, past the column's end where Metal1 lies under it
        end = divider.terminals[1]
        heads = [box for column in divider.columns for box in list(column.placed.terminals) + column.placed.joins]
        heads += divider.jumpers
        below = [box for box in heads if box.top < end.bottom and box.right + space > end.left
                 and box.left - space < end.right]
        self.drop = None
        if below:
            require(end.right > divider.bbox.right - divider.bbox.width() / (2 * len(divider.columns)),
                    "the divider's VSS end is boxed in by its own segments")
            self.drop = snap(max(box.right for box in heads) + space + self.half_contact)

    def place_ota(self):
        layout, rules = self.layout, self.rules
        plans = self.plans = plan(layout, OTA)
        divider_cut = self.divider_cut

        # nd, da and db diffusions of both rows lined up on straight risers
        nmos_top = max(finger.top for name in ("mirror", "pair", "tail") for finger in plans[name][0])
        tall = nmos_top > layout.nmos_top_limit() + 1e-6
        reach = snap(rules.end_column + rules.nwell_nactiv_space)
        lowest = [self.divider.implant.right + rules.psd_nactiv_space,
                  divider_cut + rules.nwell_pactiv_enclosure
                  - (column_x(plans["mirror"], -1) - column_x(plans["left"], 0))]
        if self.drop is not None:
            lowest.append(self.drop + self.half_contact + self.space
                          - (column_x(plans["mirror"], 0) - self.half_contact))
        if tall:
            lowest.append(divider_cut + reach - plans["mirror"][0][0].left)
        lefts = self.lefts = {"mirror": snap(max(lowest))}
        lefts["left"] = snap(lefts["mirror"] + column_x(plans["mirror"], -1) - column_x(plans["left"], 0))
        lefts["pair"] = snap(lefts["left"] + column_x(plans["left"], -1) - column_x(plans["pair"], 0))
        lefts["right"] = snap(lefts["pair"] + column_x(plans["pair"], -1) - column_x(plans["right"], 0))
        lefts["tail"] = snap(lefts["pair"] + plan_width(plans["pair"]) + rules.activ_space)
        require(lefts["pair"] >= lefts["mirror"] + plan_width(plans["mirror"]) + rules.activ_space - 1e-6,
                "the pair runs into the NMOS mirror")
        require(lefts["right"] >= lefts["left"] + plan_width(plans["left"]) + rules.activ_space - 1e-6,
                "MPDB and MPMB run into MPMA and MPDA")

        # NMOS fingers taller than the row get the NWell lifted over them, with the PMOS pSD drawn back
        self.ota_cut = None
        if tall:
            bottom = snap(nmos_top + rules.nwell_nactiv_space)
            right = snap(lefts["tail"] + plans["tail"][0][-1].right + reach)
            pmos_bottom = min(finger.bottom for name in ("left", "right") for finger in plans[name][0])
            require(pmos_bottom >= bottom + rules.nwell_pactiv_enclosure - 1e-6,
                    f"the OTA NMOS reach y = {nmos_top}; the NWell lifted over them leaves no room for "
                    f"its PMOS above, which start at y = {pmos_bottom}")
            self.ota_cut = (divider_cut, right, bottom)
            layout.lift_nwell(*self.ota_cut)

    def place_replica(self):
        layout, rules, space = self.layout, self.rules, self.space
        plans, lefts = self.plans, self.lefts
        replica = replica_strings(self.cell)
        replica_plans = plan(layout, replica)

        # MPR and MPC right of the OTA with room for the VPBIAS contact between; the replica's rload
        # diffusion under MPR's
        right_end = snap(lefts["right"] + plan_width(plans["right"]))
        self.bar_x = snap(right_end + rules.poly_contact_activ_space + self.half_contact)
        cap_first = column_x(replica_plans["cap"], 0) - self.half_contact
        cap_rload, load_rload = net_x(replica_plans["cap"], "rload"), net_x(replica_plans["load"], "rload")
        require(len(cap_rload) == 1 and len(load_rload) == 1, "MPR and MNR2 must share one rload diffusion")
        tail_right = snap(lefts["tail"] + plan_width(plans["tail"]))
        lowest = [self.bar_x + self.wide_half + space - cap_first,
                  tail_right + rules.activ_space + load_rload[0] - cap_rload[0]]
        if self.ota_cut is not None:
            lowest.append(self.ota_cut[1] + rules.nwell_pactiv_enclosure)
        lefts["cap"] = snap(max(lowest))
        strings = dict(OTA)
        strings["cap"] = replica.pop("cap")
        self.strings = place(layout, strings, lefts)
        cap = self.strings["cap"]
        vdd_columns = cap.columns_of("VDD")

        # PMOS strips low enough to meet a riser to the pins
        pin_top = snap(self.pin_y + self.via_reach)
        self.low_strips = [(column.strip[0], column.strip[2]) for string in self.strings.values()
                           if string.row == "p" for column in string.columns if column.strip[1] < pin_top + space]

        # MNR2's VDD contact under the MPC VDD diffusion next to MPR, MNR5's VBIAS contact under an
        # MPC gate clear of that contact
        mpr_fingers = [finger for finger in cap.fingers if finger.device.name == "MPR"]
        self.load_vdd = min((column for column in vdd_columns if column.x > mpr_fingers[-1].right),
                            key=lambda column: column.x)
        lefts["load"] = snap(lefts["cap"] + cap_rload[0] - load_rload[0])
        load_right = snap(lefts["load"] + plan_width(replica_plans["load"]))
        start = snap(max(load_right + rules.activ_space, self.load_vdd.x + self.pad + rules.poly_activ_space))
        spots = [column.x for column in replica_plans["source"][1]] + \
                [finger.centre for finger in replica_plans["source"][0]]
        while not any(self.free_for_vbias(start + x) for x in spots):
            start = snap(start + 4 * canvas.GRID)
        lefts["source"] = start
        source_right = snap(start + plan_width(replica_plans["source"]))

        # MNR7 and MN2 with their VDD contact under an MPC VDD diffusion, or past MPC
        least = snap(source_right + rules.activ_space)
        self.past = snap(cap.columns[-1].strip[2] + space + self.wide_half)
        offsets = net_x(replica_plans["switch"], None)
        options = [(snap(column.x - x), column) for column in vdd_columns for x in offsets
                   if column.x - x >= least - 1e-6]
        options += [(snap(max(least, self.past - x)), None) for x in offsets]
        lefts["switch"], self.switch_vdd = min(options, key=lambda option: (option[0], option[1] is None))

        # diode with a VBIAS diffusion clear of the MPC VDD diffusions for its via
        start = snap(lefts["switch"] + plan_width(replica_plans["switch"]) + rules.activ_space)
        spots = net_x(replica_plans["diode"], "VBIAS")
        while not any(outside(start + x, self.via_half, self.low_strips, space) for x in spots):
            start = snap(start + 4 * canvas.GRID)
        lefts["diode"] = start
        self.strings.update(place(layout, replica, lefts))

    def free_for_vbias(self, x):
        """Whether a VBIAS contact at x can rise to its pin between the MPC VDD strips."""
        apart = snap(2 * self.pad + self.rules.poly_space)
        return outside(x, self.via_half, self.low_strips, self.space) and abs(x - self.load_vdd.x) >= apart

    def place_bias_string(self):
        rules, stack = self.rules, self.bias_stack

        # at the right end, its VBIAS end facing the diode
        self.cap_cut = snap(self.strings["cap"].right + rules.nwell_pactiv_enclosure)
        arrange(stack, self.rows, 0.0, self.stack_bottom, leftward=True)
        shift = snap(max(self.cap_cut + rules.nwell_nactiv_space - stack.bbox.left,
                         self.strings["diode"].right + rules.psd_nactiv_space - stack.implant.left))
        arrange(stack, self.rows, shift + stack.bbox.left, self.stack_bottom, leftward=True)
        end = stack.terminals[1]
        require(end.left - stack.bbox.left < stack.columns[-1].placed.bbox.width() / 2,
                "the VBIAS string ends away from the diode; give its last column an odd number of segments")

    # Frame and wiring

    def draw_frame(self):
        layout, rules = self.layout, self.rules

        # NWell lifted off the substrate over both rppd strings
        layout.set_sites(canvas.sites_for(self.bias_stack.bbox.right + rules.nwell_nactiv_space + self.well_edge,
                                          self.template))
        layout.lift_nwell(self.well_edge, self.divider_cut, self.lifted)
        layout.lift_nwell(self.cap_cut, snap(layout.width - self.well_edge), self.lifted)
        layout.frame()
        if self.ota_cut is not None:
            layout.mark("pSD", self.ota_cut[0], self.ota_cut[2], self.ota_cut[1], self.template["psd"]["pmos_top"])

        # supplies to the rails
        for string in self.strings.values():
            for column in string.columns:
                if column.net in ("VSS", "VDD"):
                    layout.to_rail(column)

        # NMOS diffusions joined on the tracks, each strip long enough for the Metal1 area rule
        strings = self.strings
        for net, y, names in (("otail", self.low_track, ("pair", "tail")), ("rtail", self.low_track, ("load", "source")),
                              ("rsrc", self.mid_track, ("source", "switch")), ("rep", self.low_track, ("switch", "diode"))):
            columns = [column for name in names for column in strings[name].columns_of(net)]
            layout.track(net, y, [layout.via_on(column, y) for column in columns])
            for column in columns:
                strip = column.strip
                if (strip[2] - strip[0]) * (strip[3] - strip[1]) < rules.metal1_area:
                    layout.extend(column, top=snap(strip[1] + rules.metal1_area / (strip[2] - strip[0]) + canvas.GRID))
        self.nmos_strips = [column.strip for string in strings.values() if string.row == "n"
                            for column in string.columns]

    def wire_ota(self):
        layout, rules = self.layout, self.rules
        mirror, pair, tail, left, right = (self.strings[name] for name in ("mirror", "pair", "tail", "left", "right"))

        # nd, da and db straight up, each with its diode gates' contact on it
        risers = {}
        for net, low, high in (("nd", mirror.columns[-1], left.columns[0]), ("da", pair.columns[0], left.columns[-1]),
                               ("db", pair.columns[-1], right.columns[0])):
            require(abs(low.x - high.x) < 1e-6, f"the {net} diffusions of the two rows are not lined up")
            risers[net] = layout.metal1(net, low.strip[0], low.strip[1], low.strip[2], high.strip[3])
        layout.gate_bar(mirror, mirror.fingers, "nd", mirror.columns[-1].x, layout.contact_above(mirror))
        pads = [layout.gate_bar(left, left.fingers, "da", left.columns[-1].x, layout.contact_below(left)),
                layout.gate_bar(right, right.fingers, "db", right.columns[0].x, layout.contact_below(right))]

        # MNA, MNB and MNT contacts raised to their track or pin, between the risers and the PMOS
        # gate contacts
        self.raised = {}
        tall_reach = snap(self.half_contact + rules.metal1_contact_enclosure.max())
        for string, finger, net, y in ((pair, pair.fingers_of("MNA")[0], self.vref, self.signal_track),
                                       (pair, pair.fingers_of("MNB")[0], "rload", self.signal_track),
                                       (tail, tail.fingers_of("MNT")[0], "VBIAS", self.pin_y)):
            obstacles = [(risers[name][0], risers[name][2]) for name in ("da", "db")]
            obstacles += [(pad[0], pad[2]) for pad in pads if pad[1] < y + self.via_reach + self.space]
            x = layout.clear_x(finger.centre, self.via_half, obstacles, finger.device.name)
            low = max(layout.contact_above(string),
                      layout.clear_above(self.nmos_strips, x, self.via_half, tall_reach))
            contact = layout.gate_bar(string, [finger], net, x, low, metal="tall")
            metal1, metal2 = layout.via1(net, x, y, bottom="tall", top="wide")
            bottom, top = min(contact[1], metal1[1]), max(contact[3], metal1[3])
            top = max(top, snap(bottom + rules.metal1_area / (metal1[2] - metal1[0]) + canvas.GRID))
            layout.metal1(net, metal1[0], bottom, metal1[2], top)
            self.raised[net] = metal2
        require(self.raised["rload"][0] - self.raised[self.vref][2] >= rules.metal2_space - 1e-6,
                "the MNA and MNB gates are too close for their two signal vias")

    def wire_vpbias(self):
        layout, rules, half_wire = self.layout, self.rules, self.half_wire
        mirror, right, cap = self.strings["mirror"], self.strings["right"], self.strings["cap"]

        # the mirror's output up to the PMOS track, MPMB's output on it, the pin over the divider
        output = mirror.columns[0]
        metal1, _ = layout.via1("VPBIAS", output.x, self.high_track, bottom="tall", top="wide")
        layout.metal1("VPBIAS", output.strip[0], output.strip[1], output.strip[2], metal1[3])
        _, track_right = layout.via1("VPBIAS", right.columns[-1].x, self.high_track, bottom="tall", top="wide")
        layout.extend(right.columns[-1], self.high_track - self.via_reach, self.high_track + self.via_reach)
        layout.metal2("VPBIAS", output.x - half_wire, self.high_track - half_wire, track_right[2],
                      self.high_track + half_wire)
        _, self.pin_pad = layout.via1("VPBIAS", output.x, self.pin_y, bottom="tall", top="wide")
        layout.vpbias_pin(self.divider.bbox.left, self.pin_pad[2])

        # MPR and MPC gates through a bar over the PMOS row, contacted beside MPMB
        bar_x, pad = self.bar_x, self.pad
        bar_bottom = snap(layout.pmos_top() + rules.poly_activ_space)
        bar_top = snap(bar_bottom + rules.poly_width)
        bar_y = snap(self.high_track + self.via_reach - self.half_contact)
        layout.poly("VPBIAS", bar_x - pad, bar_bottom, cap.fingers[-1].right, bar_top)
        for finger in cap.fingers:
            layout.poly("VPBIAS", finger.left, finger.top, finger.right, bar_top)
        layout.poly("VPBIAS", bar_x - pad, bar_y - pad, bar_x + pad, bar_top)
        metal = layout.poly_contact("VPBIAS", bar_x, bar_y, metal="wide")
        layout.metal1("VPBIAS", right.columns[-1].strip[0], metal[1], metal[2], metal[3])

    def wire_divider(self):
        layout, rules, half_wire, divider, vref = self.layout, self.rules, self.half_wire, self.divider, self.vref

        # vref from its join at the first track height the join covers, then up to MNA's track right
        # of the VPBIAS pin
        join = divider.join(self.tap)
        pad_height = snap(rules.via1 / 2 + rules.via1_metal1_enclosure.min())
        heights = [y for y in (self.signal_track, snap(self.pin_y - self.pitch), snap(join.center().y))
                   if join.bottom - 2 * canvas.GRID <= y - pad_height and y + pad_height <= join.top + 1e-6]
        tap_y = heights[0]
        layout.metal1(vref, join.left, join.bottom, join.right, join.top)
        _, join_pad = layout.via1(vref, snap(join.center().x), tap_y, bottom="wide", top="wide")
        mna = self.raised[vref]
        if tap_y == self.signal_track:
            layout.metal2(vref, join_pad[0], tap_y - half_wire, mna[2], tap_y + half_wire)
        else:
            jog = snap(self.pin_pad[2] + rules.metal2_space + half_wire)
            require(jog + half_wire + rules.metal2_space <= mna[0] + 1e-6,
                    "no room for the vref jog between the VPBIAS pin and MNA")
            layout.metal2(vref, join_pad[0], tap_y - half_wire, jog + half_wire, tap_y + half_wire)
            layout.metal2(vref, jog - half_wire, min(tap_y, self.signal_track) - half_wire, jog + half_wire,
                          max(tap_y, self.signal_track) + half_wire)
            layout.metal2(vref, jog - half_wire, self.signal_track - half_wire, mna[2], self.signal_track + half_wire)

        # ends to the rails, columns joined
        start, end = divider.terminals
        layout.metal1("VDD", start.left, start.bottom, start.right, layout.height)
        if self.drop is None:
            layout.metal1("VSS", end.left, 0.0, end.right, end.top)
        else:
            drop_right = snap(self.drop + self.half_contact)
            layout.metal1("VSS", end.left, end.bottom, drop_right, end.top)
            layout.metal1("VSS", self.drop - self.half_contact, 0.0, drop_right, end.top)
        for index, jumper in enumerate(divider.jumpers):
            last = sum(column.segments for column in divider.columns[:index + 1]) - 1
            layout.metal1(join_net(divider, last), jumper.left, jumper.bottom, jumper.right, jumper.top)

    def wire_replica(self):
        layout, rules, space = self.layout, self.rules, self.space
        cap, load, source, switch = (self.strings[name] for name in ("cap", "load", "source", "switch"))

        # rload: MPR's diffusion straight down to MNR2's, then along the signal track to MNB
        high, low = cap.columns_of("rload")[0], load.columns_of("rload")[0]
        require(abs(low.x - high.x) < 1e-6, "the rload diffusions of MPR and MNR2 are not lined up")
        layout.metal1("rload", low.strip[0], low.strip[1], low.strip[2], high.strip[3])
        _, pad = layout.via1("rload", high.x, self.signal_track, bottom="tall", top="wide")
        layout.metal2("rload", self.raised["rload"][0], self.signal_track - self.half_wire, pad[2],
                      self.signal_track + self.half_wire)

        # NMOS gate contacts under MPC stay a poly space below the MPC gates' ends
        self.highest = snap(min(finger.bottom for finger in cap.fingers) - rules.poly_extension
                            - rules.poly_space - self.pad)

        # MNR2 gates on VDD through the MPC VDD diffusion next to MPR
        metal = self.vdd_contact(load, self.load_vdd.x, self.load_vdd, "MNR2")
        require(outside((metal[0] + metal[2]) / 2, (metal[2] - metal[0]) / 2, [(low.strip[0], low.strip[2])], space),
                "the MNR2 VDD contact is too close to the rload riser")

        # MNR7 and MN2 gates on VDD
        x = self.switch_vdd.x if self.switch_vdd is not None else \
            [column.x for column in switch.columns if column.x >= self.past - 1e-6][0]
        self.vdd_contact(switch, x, self.switch_vdd, "MNR7 and MN2")

        # MNR5 gates on VBIAS, contacted under an MPC gate and raised to the pin
        spots = [x for x in [column.x for column in source.columns] + [finger.centre for finger in source.fingers]
                 if self.free_for_vbias(x)]
        require(spots, "no place over MNR5 for its VBIAS contact clear of the MPC VDD diffusions")
        x = min(spots)
        y = max(layout.contact_above(source),
                layout.clear_above(self.nmos_strips, x, self.wide_half, self.half_contact))
        require(y <= self.highest + 1e-6, f"the MNR5 VBIAS contact at y = {y} runs into the MPC gates")
        metal = layout.gate_bar(source, source.fingers, "VBIAS", x, y)
        metal1, metal2 = layout.via1("VBIAS", x, self.pin_y, bottom="tall", top="wide")
        layout.metal1("VBIAS", metal1[0], metal[1], metal1[2], metal1[3])
        self.vbias_pads = [self.raised["VBIAS"], metal2]

    def vdd_contact(self, string, x, column, name):
        """A VDD gate contact over a string, into an MPC VDD diffusion's strip or up to the rail."""
        layout = self.layout
        y = max(layout.contact_above(string),
                layout.clear_above(self.nmos_strips, x, self.wide_half, self.half_contact))
        require(y <= self.highest + 1e-6, f"the {name} VDD gate contact at y = {y} runs into the MPC gates "
                                          f"(highest {self.highest}); their fingers are too wide for this floorplan")
        metal = layout.gate_bar(string, string.fingers, "VDD", x, y)
        if column is None:
            layout.metal1("VDD", metal[0], metal[1], metal[2], layout.height)
        else:
            layout.metal1("VDD", column.strip[0], metal[1], column.strip[2], column.strip[1])
        return metal

    def wire_vbias(self):
        layout, space, diode, stack = self.layout, self.space, self.strings["diode"], self.bias_stack

        # diode gates joined to both VBIAS diffusions on a bar over the fingers, raised to the pin
        y = layout.contact_above(diode)
        require(y <= self.highest + 1e-6, f"the diode's VBIAS contacts at y = {y} run into the MPC gates")
        contacts = [layout.gate_bar(diode, [finger], "VBIAS", finger.centre, y) for finger in diode.fingers]
        columns = diode.columns_of("VBIAS")
        bar = layout.metal1("VBIAS", columns[0].strip[0], contacts[0][1], columns[-1].strip[2], contacts[0][3])
        for column in diode.columns_of("rep"):
            require(bar[1] - column.strip[3] >= space - 1e-6, "the diode's VBIAS bar is too close to its rep diffusion")
        pads = list(self.vbias_pads)
        for column in columns:
            layout.extend(column, top=bar[3])
            if outside(column.x, self.via_half, self.low_strips, space):
                metal1, metal2 = layout.via1("VBIAS", column.x, self.pin_y, bottom="tall", top="wide")
                layout.metal1("VBIAS", metal1[0], bar[1], metal1[2], metal1[3])
                pads.append(metal2)
        require(len(pads) > len(self.vbias_pads), "every VBIAS diffusion of the diode lies under an MPC VDD diffusion")

        # VBIAS string: its VDD end to the rail, its VBIAS end to the diode, the pin along both
        start, end = stack.terminals
        layout.metal1("VDD", start.left, start.bottom, start.right, layout.height)
        last = columns[-1]
        layout.extend(last, end.bottom, end.top)
        layout.metal1("VBIAS", last.strip[0], end.bottom, end.right, end.top)
        layout.vbias_pin(min(pad[0] for pad in pads), stack.bbox.right)


def write(layout, bias_stack, divider, path):
    """Export the PDKMaster layout, add both rppd strings and write the GDS."""
    exported = layout.export()
    top = exported.cell(layout.cell.name)
    pieces = {}
    for name, stack in (("divider", divider), ("bias", bias_stack)):
        pieces[name] = []
        for number, column in enumerate(stack.columns):
            holder = exported.create_cell(f"{layout.cell.name}_{name}{number}")
            placed = rppd.place(holder, stack.width, stack.length * column.segments, segments=column.segments,
                                gap=stack.gap)
            top.insert(db.DCellInstArray(holder.cell_index(), column.trans))
            pieces[name].append(placed.transformed(column.trans))
    top.flatten(True)
    for piece in pieces["divider"] + pieces["bias"][1:]:
        rppd.check_outside_nwell(top, piece)
    moved = pieces["bias"][0]
    rppd.check_outside_nwell(top, moved)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    exported.write(str(path))
    return exported


def draw(cell, output):
    floorplan = Floorplan(cell)
    layout = floorplan.build()
    write(layout, floorplan.bias_stack, floorplan.divider, output)
    return layout


if __name__ == "__main__":
    sys.exit(canvas.main(CELL, SCHEMATIC, draw))
