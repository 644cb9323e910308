# Layout canvas for the 3.78 um row

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl

TEMPLATE = Path(__file__).resolve().parent.parent / "spec" / "template.toml"
GRID = 0.005

TEMPLATE_KEYS = {
    "row": {"height": float, "site": str, "site_width": float},
    "rail": {"layer": str, "width": float, "side": float},
    "nwell": {"bottom": float, "top": float, "side": float},
    "psd": {"tie_bottom": float, "tie_top": float, "pmos_bottom": float, "pmos_top": float, "side": float},
    "activ": {"vss_tie_bottom": float, "vss_tie_top": float, "vdd_tie_bottom": float, "vdd_tie_top": float,
              "side": float},
    "contact": {"size": float, "pitch": float, "first_x": float, "vss_y": float, "vdd_y": float},
    "vbias": {"layer": str, "y": float, "metal3_track_y": float, "on_track": bool},
    "vpbias": {"layer": str, "y": float, "metal3_track_y": float, "on_track": bool},
    "layers": {"prBoundary": list},
}
TRACK_KEYS = {"direction": str, "pitch": float, "offset": float}
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3")


class TemplateError(Exception):
    pass


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def load_template(path=TEMPLATE):
    """The row template as nested dicts, with every key the canvas needs checked."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: not readable TOML ({error})") from None

    # check presence and types
    wanted = dict(TEMPLATE_KEYS)
    wanted.update({f"tracks.{layer}": TRACK_KEYS for layer in TRACK_LAYERS})
    for table, keys in wanted.items():
        found = data
        for part in table.split("."):
            found = found.get(part) if isinstance(found, dict) else None
        if not isinstance(found, dict):
            raise TemplateError(f"{path}: table [{table}] is missing")
        for key, kind in keys.items():
            if key not in found:
                raise TemplateError(f"{path}: key {table}.{key} is missing")
            value = found[key]
            if kind is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise TemplateError(f"{path}: {table}.{key} = {value!r} is not a number")
                found[key] = float(value)
            elif not isinstance(value, kind):
                raise TemplateError(f"{path}: {table}.{key} = {value!r} is not a {kind.__name__}")

    # check the row makes sense
    row, nwell, psd, activ = data["row"], data["nwell"], data["psd"], data["activ"]
    if not (row["height"] > 0 and row["site_width"] > 0):
        raise TemplateError(f"{path}: row height and site width must be positive")
    if not nwell["bottom"] < nwell["top"]:
        raise TemplateError(f"{path}: nwell.bottom is not below nwell.top")
    if not (psd["tie_bottom"] < psd["tie_top"] < psd["pmos_bottom"] < psd["pmos_top"]):
        raise TemplateError(f"{path}: pSD edges are out of order")
    if not (activ["vss_tie_bottom"] < activ["vss_tie_top"] < activ["vdd_tie_bottom"] < activ["vdd_tie_top"]):
        raise TemplateError(f"{path}: Activ tie edges are out of order")
    if data["rail"]["layer"] != "Metal1":
        raise TemplateError(f"{path}: rails on {data['rail']['layer']}, the canvas draws them on Metal1")
    for name in ("vbias", "vpbias"):
        if data[name]["layer"] != "Metal2":
            raise TemplateError(f"{path}: {name.upper()} on {data[name]['layer']}, the canvas draws it on Metal2")
    if data["vbias"]["metal3_track_y"] == data["vpbias"]["metal3_track_y"]:
        raise TemplateError(f"{path}: VBIAS and VPBIAS share the Metal3 track at {data['vbias']['metal3_track_y']}")
    boundary = data["layers"]["prBoundary"]
    if len(boundary) != 2 or not all(isinstance(number, int) for number in boundary):
        raise TemplateError(f"{path}: layers.prBoundary = {boundary!r} is not [layer, datatype]")
    return data


def sites_for(width, template):
    """Number of sites that holds a width, so the cell width is a multiple of the site."""
    site = template["row"]["site_width"]
    if not width > 0:
        raise LayoutError(f"cell width {width} is not positive")
    return max(1, math.ceil(width / site - 1e-6))


def per_finger(cell, names):
    """Device names repeated once for each finger (ng times m), as the string methods take them."""
    found = []
    for name in names:
        device = cell.device(name)
        found += [name] * (device.ng * device.m)
    return found


def net_x(planned, net):
    """x of the columns of a planned string on a net, or of every column for net None."""
    return [column.x for column in planned[1] if net is None or column.net == net]


def plan_width(planned):
    return planned[1][-1].right


class Rules:
    """Values of the kit's rules, taken from the PDKMaster technology."""

    def __init__(self, tech):
        prims = tech.primitives
        activ, poly, cont, via1 = prims["Activ"], prims["GatPoly"], prims["Cont"], prims["Via1"]
        metal1, metal2 = prims["Metal1"], prims["Metal2"]
        nmos, pmos = prims["sg13g2_lv_nmos"], prims["sg13g2_lv_pmos"]
        spacing = {
            (spacing.primitives1[0].name, spacing.primitives2[0].name): spacing.min_space
            for spacing in prims if type(spacing).__name__ == "Spacing"
        }

        self.activ_space = activ.min_space
        self.sd_width = nmos.computed.min_sd_width
        self.poly_width = poly.min_width
        self.poly_space = poly.min_space
        self.poly_extension = nmos.computed.min_polyactive_extension
        self.poly_activ_space = spacing[("Activ", "GatPoly")]
        self.contact = cont.width
        self.contact_activ_enclosure = cont.min_bottom_enclosure[0].max()
        self.contact_poly_enclosure = cont.min_bottom_enclosure[1].max()
        self.contact_gate_space = nmos.computed.min_contactgate_space
        self.poly_contact_activ_space = spacing[("Cont", "Activ")]
        self.metal1_contact_enclosure = cont.min_top_enclosure[0]
        self.metal1_space = metal1.min_space
        self.metal1_area = metal1.min_area
        self.metal2_width = metal2.min_width
        self.metal2_space = metal2.min_space
        self.via1 = via1.width
        self.via1_metal1_enclosure = via1.min_bottom_enclosure[0]
        self.via1_metal2_enclosure = via1.min_top_enclosure[0]
        self.nwell_width = prims["NWell"].min_width
        self.nwell_pactiv_enclosure = activ.min_well_enclosure[0].max()
        self.nwell_nactiv_space = activ.min_substrate_enclosure.max()
        self.psd_pgate_enclosure = pmos.min_gateimplant_enclosure[0].max()
        self.psd_ngate_space = spacing[("gate:mosfet:sg13g2_lv_nmos", "pSD")]
        self.psd_nactiv_space = spacing[("Activ", "pSD")]
        self.extblock_psd_space = spacing[("EXTBlock", "pSD")]

        # column widths beside a gate
        self.end_column = snap(self.contact_activ_enclosure + self.contact + self.contact_gate_space)
        self.inner_column = snap(2 * self.contact_gate_space + self.contact)


@dataclass
class Finger:
    instance: str
    device: object
    left_net: str
    right_net: str
    left: float
    right: float
    bottom: float
    top: float

    @property
    def centre(self):
        return snap((self.left + self.right) / 2)


@dataclass
class Column:
    net: str
    left: float
    right: float
    bottom: float
    top: float
    x: float = 0.0
    strip: tuple = ()


@dataclass
class String:
    row: str
    fingers: list = field(default_factory=list)
    columns: list = field(default_factory=list)

    @property
    def left(self):
        return self.columns[0].left

    @property
    def right(self):
        return self.columns[-1].right

    def columns_of(self, net):
        return [column for column in self.columns if column.net == net]

    def fingers_of(self, device):
        return [finger for finger in self.fingers if finger.device.name == device]

    @property
    def activ_top(self):
        return max([finger.top for finger in self.fingers] + [column.top for column in self.columns])

    @property
    def activ_bottom(self):
        return min([finger.bottom for finger in self.fingers] + [column.bottom for column in self.columns])


class Canvas:
    """One row cell: the frame of the template, devices of the CDL and the wires between them."""

    def __init__(self, cell, sites=None, template=None):
        from c4m.pdk import ihpsg13g2 as kit
        from pdkmaster.technology import geometry

        self.kit = kit
        self.geometry = geometry
        self.template = template if template is not None else load_template()
        self.cell = cell
        self.rules = Rules(kit.tech)
        self.prims = kit.tech.primitives
        self.height = snap(self.template["row"]["height"])
        self.circuit = cdl.circuit(cell, kit.cktfab)
        self.nets = {net.name: net for net in self.circuit.nets}
        self.instances = {instance.name: instance for instance in self.circuit.instances}
        self.placed = set()
        self.next_finger = {}
        self.nwell_cuts = ()
        self.layouter = kit.layoutfab.new_circuitlayouter(circuit=self.circuit, boundary=None)
        self.sites = self.width = None
        if sites is not None:
            self.set_sites(sites)

    def set_sites(self, sites):
        if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
            raise LayoutError(f"a cell needs a whole number of sites, got {sites!r}")
        self.sites = sites
        self.width = snap(sites * self.template["row"]["site_width"])
        self.layouter.layout.boundary = self.geometry.Rect(left=0.0, bottom=0.0, right=self.width, top=self.height)

    def fit(self, right):
        """Make the cell the fewest sites wide that keep Activ edges up to right clear of a neighbour."""
        self.set_sites(sites_for(right + self.rules.activ_space / 2, self.template))
        return self.width

    def drawn_elsewhere(self, device):
        """Count the fingers of a CDL device as placed by klayout.db code outside the canvas."""
        device = self.cell.device(device)
        for copy in range(device.m):
            for finger in range(getattr(device, "ng", 1)):
                self.placed.add(cdl.finger_name(device, copy, finger))

    # Geometry helpers

    def net(self, name):
        try:
            return self.nets[name]
        except KeyError:
            raise LayoutError(f"{self.cell.name} has no net {name}") from None

    def rect(self, left, bottom, right, top):
        left, bottom, right, top = map(snap, (left, bottom, right, top))
        if not (left < right and bottom < top):
            raise LayoutError(f"empty rectangle ({left}, {bottom}, {right}, {top})")
        return self.geometry.Rect(left=left, bottom=bottom, right=right, top=top)

    def shape(self, net, layer, left, bottom, right, top, pin=False):
        """A rectangle on a conductor layer, on a net of the circuit."""
        params = {"pin": self.prims[f"{layer}.pin"]} if pin else {}
        self.layouter.add_wire(
            net=self.net(net), wire=self.prims[layer], shape=self.rect(left, bottom, right, top), **params,
        )
        return (snap(left), snap(bottom), snap(right), snap(top))

    def mark(self, layer, left, bottom, right, top):
        """A rectangle on a layer without a net, such as an implant or the boundary."""
        self.layouter.add_portless(prim=self.prims[layer], shape=self.rect(left, bottom, right, top))

    def metal1(self, net, left, bottom, right, top):
        return self.shape(net, "Metal1", left, bottom, right, top)

    def metal2(self, net, left, bottom, right, top):
        return self.shape(net, "Metal2", left, bottom, right, top)

    def poly(self, net, left, bottom, right, top):
        return self.shape(net, "GatPoly", left, bottom, right, top)

    def pin(self, net, left, bottom, right, top, layer="Metal1"):
        return self.shape(net, layer, left, bottom, right, top, pin=True)

    def poly_contact(self, net, x, y, metal="wide"):
        """A gate contact; metal 'wide' puts the Metal1 end caps left and right, 'tall' above and below."""
        enclosure = self.rules.metal1_contact_enclosure
        layout = self.layouter.add_wire(
            net=self.net(net), wire=self.prims["Cont"], x=snap(x), y=snap(y), bottom=self.prims["GatPoly"],
            top_enclosure=enclosure.wide() if metal == "wide" else enclosure.tall(),
        )
        return self.bounds(layout, "Metal1")

    def via1(self, net, x, y, bottom="tall", top="tall"):
        """A Via1 with its Metal1 and Metal2 pads; 'wide' or 'tall' chooses where the end caps go."""
        rules = self.rules
        bottom_enclosure = rules.via1_metal1_enclosure
        top_enclosure = rules.via1_metal2_enclosure
        layout = self.layouter.add_wire(
            net=self.net(net), wire=self.prims["Via1"], x=snap(x), y=snap(y),
            bottom_enclosure=bottom_enclosure.wide() if bottom == "wide" else bottom_enclosure.tall(),
            top_enclosure=top_enclosure.wide() if top == "wide" else top_enclosure.tall(),
        )
        return self.bounds(layout, "Metal1"), self.bounds(layout, "Metal2")

    def bounds(self, layout, layer):
        box = layout.bounds(mask=self.prims[layer].mask)
        return (snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    # Row frame

    def lift_nwell(self, left, right, bottom):
        """Start the NWell at bottom instead of the template's edge between left and right.

        The PMOS pSD stripe is left out there too; call this before placing devices under it.
        """
        nwell = self.template["nwell"]
        left, right, bottom = snap(left), snap(right), snap(bottom)
        if not (-nwell["side"] <= left < right) or not nwell["bottom"] < bottom < nwell["top"]:
            raise LayoutError(f"NWell cut ({left}, {right}, {bottom}) does not fit the row")
        for other in self.nwell_cuts:
            if left < other[1] and other[0] < right:
                raise LayoutError(f"NWell cut ({left}, {right}) overlaps ({other[0]}, {other[1]})")
        self.nwell_cuts = tuple(sorted(self.nwell_cuts + ((left, right, bottom),)))

    def frame(self, pmos_implant=True):
        """Boundary, rails with their pins, ties under the rails, NWell and pSD."""
        template, width, height = self.template, self.width, self.height
        if width is None:
            raise LayoutError("set the cell width before drawing the frame")
        rail, side = template["rail"]["width"], template["rail"]["side"]

        # boundary
        self.mark("prBoundary", 0.0, 0.0, width, height)

        # rails with pins
        self.pin("VSS", -side, -rail / 2, width + side, rail / 2)
        self.pin("VDD", -side, height - rail / 2, width + side, height + rail / 2)

        # ties under the rails
        activ, psd, contact = template["activ"], template["psd"], template["contact"]
        side = activ["side"]
        self.shape("VSS", "Activ", -side, activ["vss_tie_bottom"], width + side, activ["vss_tie_top"])
        self.shape("VDD", "Activ", -side, activ["vdd_tie_bottom"], width + side, activ["vdd_tie_top"])
        self.mark("pSD", -psd["side"], psd["tie_bottom"], width + psd["side"], psd["tie_top"])
        size = contact["size"]
        x = contact["first_x"]
        while x + size <= width - contact["first_x"] + 1e-6:
            for net, y in (("VSS", contact["vss_y"]), ("VDD", contact["vdd_y"])):
                self.layouter.add_wire(
                    net=self.net(net), wire=self.prims["Cont"], bottom=self.prims["Activ"],
                    x=snap(x + size / 2), y=snap(y),
                )
            x += contact["pitch"]

        # NWell and the PMOS pSD stripe
        nwell = template["nwell"]
        cuts = self.nwell_cuts
        if cuts and cuts[-1][1] > width + nwell["side"]:
            raise LayoutError(f"NWell cut ends at {cuts[-1][1]}, past the cell")
        pieces, start = [], -nwell["side"]
        for left, right, bottom in cuts:
            pieces.append((start, left, nwell["bottom"]))
            pieces.append((left, right, bottom))
            start = right
        pieces.append((start, width + nwell["side"], nwell["bottom"]))
        for left, right, bottom in pieces:
            if right > left:
                self.shape("VDD", "NWell", left, bottom, right, nwell["top"])
        if pmos_implant:
            start = -psd["side"]
            for left, right, _ in cuts:
                if left > start:
                    self.mark("pSD", start, psd["pmos_bottom"], left, psd["pmos_top"])
                start = right
            if width + psd["side"] > start:
                self.mark("pSD", start, psd["pmos_bottom"], width + psd["side"], psd["pmos_top"])

    # Device rows

    def nmos_bottom(self):
        template, rules = self.template, self.rules
        return snap(max(
            template["psd"]["tie_top"] + rules.psd_ngate_space,
            template["psd"]["tie_top"] + rules.psd_nactiv_space,
            template["activ"]["vss_tie_top"] + rules.activ_space,
            template["activ"]["vss_tie_top"] + rules.poly_activ_space + rules.poly_extension,
        ))

    def nmos_top_limit(self):
        """Highest NMOS Activ edge under the template's NWell and pSD."""
        template, rules = self.template, self.rules
        return snap(min(
            template["nwell"]["bottom"] - rules.nwell_nactiv_space,
            template["psd"]["pmos_bottom"] - rules.psd_ngate_space,
        ))

    def pmos_top(self):
        template, rules = self.template, self.rules
        return snap(min(
            template["psd"]["pmos_top"] - rules.psd_pgate_enclosure,
            template["activ"]["vdd_tie_bottom"] - rules.activ_space,
            template["activ"]["vdd_tie_bottom"] - rules.poly_activ_space - rules.poly_extension,
        ))

    def pmos_bottom_limit(self):
        template, rules = self.template, self.rules
        return snap(max(
            template["nwell"]["bottom"] + rules.nwell_pactiv_enclosure,
            template["psd"]["pmos_bottom"] + rules.psd_pgate_enclosure,
        ))

    def string_width(self, devices):
        """Width of a string of fingers, as string() would place it."""
        rules = self.rules
        lengths = [self.cell.device(name).l for name in devices]
        return snap(sum(lengths) + 2 * rules.end_column + (len(lengths) - 1) * rules.inner_column)

    def nmos_fits_template(self, device):
        """Whether an NMOS finger of a CDL device stays under the template's NWell and pSD."""
        return self.nmos_bottom() + self.cell.device(device).finger_w <= self.nmos_top_limit() + 1e-6

    def take_finger(self, device):
        """Name of the next unplaced circuit instance of a CDL device."""
        index = self.next_finger.get(device.name, 0)
        names = [cdl.finger_name(device, copy, finger) for copy in range(device.m) for finger in range(device.ng)]
        if index >= len(names):
            raise LayoutError(f"{device.name} has {len(names)} fingers in the CDL, the layout asks for more")
        self.next_finger[device.name] = index + 1
        return names[index]

    def follow_fingers(self, row, start, devices, top=None):
        """Each finger of a string as (device, left net, right net, bottom, top), nets followed from start.

        top lowers the Activ edge that PMOS fingers hang from; by default it is the row's own top.
        """
        if top is not None:
            if row != "p":
                raise LayoutError(f"only a PMOS string takes a top, not the {row} row")
            if top > self.pmos_top() + 1e-6:
                raise LayoutError(f"a PMOS string top at {top} is above the row's top at {self.pmos_top()}")
        fingers, net = [], start
        for name in devices:
            device = self.cell.device(name)
            if not isinstance(device, cdl.Mos):
                raise LayoutError(f"{name} is not a transistor")
            kind = "pmos" if device.model.endswith("pmos") else "nmos"
            if (kind == "pmos") != (row == "p"):
                raise LayoutError(f"{name} is an {kind} and cannot sit in the {row} row")
            if net == device.drain:
                other = device.source
            elif net == device.source:
                other = device.drain
            else:
                raise LayoutError(f"{name} does not connect to {net}, the diffusion left of it")
            width = snap(device.finger_w)
            if abs(width - device.finger_w) > 1e-6:
                raise LayoutError(f"{name} finger width {device.finger_w} um is off the {GRID} um grid")
            if row == "n":
                bottom = self.nmos_bottom()
                finger_top = snap(bottom + width)
            else:
                finger_top = self.pmos_top() if top is None else snap(top)
                bottom = snap(finger_top - width)
                if bottom < self.pmos_bottom_limit() - 1e-6:
                    raise LayoutError(
                        f"{name} finger of {width} um does not fit the PMOS row "
                        f"({self.pmos_bottom_limit()} to {finger_top})")
            fingers.append((device, net, other, bottom, finger_top))
            net = other
        return fingers

    def string(self, row, x, start, devices, top=None):
        """Place a string of fingers that share their diffusion; x is the left Activ edge.

        devices names the CDL device of each finger from left to right, start the net of the first
        diffusion. Each finger takes its height from the CDL (w/ng); NMOS sit on the row's lower
        Activ edge and PMOS hang from the upper one.
        """
        rules = self.rules
        if row not in ("n", "p"):
            raise LayoutError(f"row must be 'n' or 'p', got {row!r}")

        # follow the nets from left to right
        fingers = self.follow_fingers(row, start, devices, top)

        # place columns and gates
        result = String(row=row)
        position = snap(x)
        half = rules.contact / 2
        for index, (device, left_net, right_net, bottom, top) in enumerate(fingers):
            column_width = rules.end_column if index == 0 else rules.inner_column
            right = snap(position + column_width)
            result.columns.append(Column(net=left_net, left=position, right=right, bottom=bottom, top=top,
                                         x=snap(right - rules.contact_gate_space - half)))
            position = right
            instance = self.take_finger(device)
            result.fingers.append(Finger(instance=instance, device=device, left_net=left_net, right_net=right_net,
                                         left=position, right=snap(position + device.l), bottom=bottom, top=top))
            position = snap(position + device.l)
        result.columns.append(Column(net=fingers[-1][2], left=position, right=snap(position + rules.end_column),
                                     bottom=fingers[-1][3], top=fingers[-1][4],
                                     x=snap(position + rules.contact_gate_space + half)))

        # shared columns keep the contacts over the shorter finger
        for index, column in enumerate(result.columns):
            beside = [result.fingers[i] for i in (index - 1, index) if 0 <= i < len(result.fingers)]
            column.bottom = max(finger.bottom for finger in beside)
            column.top = min(finger.top for finger in beside)

        for finger in result.fingers:
            self.draw_finger(row, finger)
        for index, column in enumerate(result.columns):
            self.draw_column(row, column, result.fingers[max(index - 1, 0):index + 1])
        return result

    def draw_finger(self, row, finger):
        instance = self.instances[finger.instance]
        if finger.instance in self.placed:
            raise LayoutError(f"{finger.instance} is placed twice")
        if row == "n" and finger.top > self.nmos_top_limit() + 1e-6:
            self.check_lifted(finger)
        self.layouter.place(
            instance, x=finger.centre, y=snap((finger.bottom + finger.top) / 2), sd_width=self.rules.sd_width,
        )
        self.placed.add(finger.instance)

    def check_lifted(self, finger):
        """An NMOS finger above the template's limit needs the NWell and pSD lifted over it."""
        rules = self.rules
        reach = rules.end_column + rules.nwell_nactiv_space
        for left, right, bottom in self.nwell_cuts:
            if (left <= finger.left - reach + 1e-6 and right >= finger.right + reach - 1e-6
                    and bottom >= finger.top + rules.nwell_nactiv_space - 1e-6):
                return
        raise LayoutError(
            f"{finger.instance} is {snap(finger.top - finger.bottom)} um tall and reaches y = {finger.top}, "
            f"above {self.nmos_top_limit()}; lower its w/ng or lift the NWell over it")

    def draw_column(self, row, column, beside):
        rules, prims = self.rules, self.prims
        net = self.net(column.net)
        params, extra = {}, {}
        if row == "p":
            params = {"bottom_implant": prims["pSD"], "bottom_well": prims["NWell"], "well_net": self.net("VDD")}
            extra = {"implant": (prims["pSD"],), "well": prims["NWell"], "well_net": self.net("VDD")}
        self.layouter.add_wire(
            net=net, wire=prims["Activ"], shape=self.rect(column.left, column.bottom, column.right, column.top),
            **extra,
        )
        layout = self.layouter.add_wire(
            net=net, wire=prims["Cont"], bottom=prims["Activ"],
            x=column.x, y=snap((column.bottom + column.top) / 2),
            bottom_height=snap(column.top - column.bottom), **params,
        )
        column.strip = self.bounds(layout, "Metal1")

        # The taller of two fingers keeps its full height only up to Gat.d from the shorter
        # one's gate, so the shorter gate's poly end does not touch Activ.
        for finger in beside:
            if finger.top > column.top + 1e-6 or finger.bottom < column.bottom - 1e-6:
                if finger.left >= column.right:
                    left, right = snap(column.left + rules.poly_activ_space), column.right
                else:
                    left, right = column.left, snap(column.right - rules.poly_activ_space)
                self.layouter.add_wire(
                    net=net, wire=prims["Activ"],
                    shape=self.rect(left, finger.bottom, right, finger.top), **extra,
                )

    # Strings with fingers too narrow for a contact

    def contact_band(self):
        """Least Activ height that holds a diffusion contact."""
        return snap(self.rules.contact + 2 * self.rules.contact_activ_enclosure)

    def plan_string(self, row, start, devices, top=None):
        """Fingers and columns of a padded string with its left Activ edge at x = 0, nothing drawn.

        A column next to a finger lower than a contact's Activ is padded to that height and kept
        Gat.d clear of the low finger's gate, so it is wider than in string(). Where every finger
        holds a contact, the columns are those of string(). Fingers carry no instance name yet.
        """
        rules = self.rules
        if row not in ("n", "p"):
            raise LayoutError(f"row must be 'n' or 'p', got {row!r}")
        if not devices:
            raise LayoutError("a string needs at least one finger")
        band = self.contact_band()
        bare = rules.contact_gate_space
        padded = snap(rules.poly_activ_space + rules.contact_activ_enclosure)
        half = rules.contact / 2

        # fingers with their heights, nets followed as string() does
        fingers = [Finger(instance=None, device=device, left_net=left, right_net=right, left=0.0, right=0.0,
                          bottom=bottom, top=finger_top)
                   for device, left, right, bottom, finger_top in self.follow_fingers(row, start, devices, top)]

        # columns and gates from left to right
        columns, position = [], 0.0
        for index in range(len(fingers) + 1):
            before = fingers[index - 1] if index > 0 else None
            after = fingers[index] if index < len(fingers) else None
            beside = [finger for finger in (before, after) if finger is not None]
            height = max(band, min(snap(finger.top - finger.bottom) for finger in beside))
            before_low, after_low = (finger is not None and snap(finger.top - finger.bottom) < height - 1e-6
                                     for finger in (before, after))
            left_side = rules.contact_activ_enclosure if before is None else (padded if before_low else bare)
            right_side = rules.contact_activ_enclosure if after is None else (padded if after_low else bare)
            width = snap(left_side + rules.contact + right_side)
            if row == "n":
                bottom = max(finger.bottom for finger in beside)
                top = snap(bottom + height)
            else:
                top = min(finger.top for finger in beside)
                bottom = snap(top - height)
                if bottom < self.pmos_bottom_limit() - 1e-6:
                    net = before.right_net if before is not None else after.left_net
                    raise LayoutError(f"the {net} diffusion padded to {height} um reaches down to {bottom}, "
                                      f"under the PMOS row ({self.pmos_bottom_limit()})")
            left = snap(position + (rules.poly_activ_space if before_low else 0.0))
            right = snap(position + width - (rules.poly_activ_space if after_low else 0.0))
            columns.append(Column(net=before.right_net if before is not None else after.left_net,
                                  left=left, right=right, bottom=bottom, top=top,
                                  x=snap(position + left_side + half)))
            position = snap(position + width)
            if after is not None:
                after.left = position
                after.right = snap(position + after.device.l)
                position = after.right
        return fingers, columns

    def padded_width(self, row, start, devices, top=None):
        """Width of a string as padded_string() would place it."""
        _, columns = self.plan_string(row, start, devices, top)
        return columns[-1].right

    def padded_string(self, row, x, start, devices, top=None):
        """Place a string like string(), padding the diffusions beside fingers too narrow for a contact."""
        fingers, columns = self.plan_string(row, start, devices, top)
        shift = snap(x)
        result = String(row=row)
        for finger in fingers:
            finger.left, finger.right = snap(finger.left + shift), snap(finger.right + shift)
            finger.instance = self.take_finger(finger.device)
            result.fingers.append(finger)
        for column in columns:
            column.left, column.right, column.x = (snap(value + shift) for value in (column.left, column.right, column.x))
            result.columns.append(column)

        for finger in result.fingers:
            self.draw_finger(row, finger)
        for index, column in enumerate(result.columns):
            self.draw_column(row, column, result.fingers[max(index - 1, 0):index + 1])
        return result

    # Wiring helpers

    def to_rail(self, column):
        """Run a supply column's strip into its rail."""
        left, bottom, right, top = column.strip
        if column.net == "VSS":
            return self.metal1("VSS", left, 0.0, right, top)
        if column.net == "VDD":
            return self.metal1("VDD", left, bottom, right, self.height)
        raise LayoutError(f"column of {column.net} at x = {column.x} is no supply")

    def extend(self, column, bottom=None, top=None):
        """Lengthen a column's strip; the strip keeps its width."""
        left, low, right, high = column.strip
        low = min(low, bottom) if bottom is not None else low
        high = max(high, top) if top is not None else high
        column.strip = self.metal1(column.net, left, low, right, high)
        return column.strip

    def via_on(self, column, y):
        """A Via1 on a column's strip at height y, with its Metal2 pad along a horizontal track."""
        metal1, metal2 = self.via1(column.net, column.x, y, bottom="tall", top="wide")
        self.extend(column, metal1[1], metal1[3])
        return metal2

    def track(self, net, y, pads):
        """A horizontal Metal2 wire at height y that joins the given Metal2 pads."""
        half = self.rules.metal2_width / 2
        return self.metal2(net, min(pad[0] for pad in pads), y - half, max(pad[2] for pad in pads), y + half)

    # Gates and clearances

    def pad_half(self):
        """Half width of the poly pad under a gate contact."""
        return snap(self.rules.contact / 2 + self.rules.contact_poly_enclosure)

    def gate_bar(self, string, gates, net, x, y, metal="wide"):
        """Gates of a string joined by a poly bar beyond its Activ, with one contact at (x, y)."""
        rules = self.rules
        pad = self.pad_half()
        if string.row == "n":
            bottom = snap(string.activ_top + rules.poly_activ_space)
            top = snap(bottom + rules.poly_width)
            for finger in gates:
                self.poly(net, finger.left, finger.top, finger.right, top)
        else:
            top = snap(string.activ_bottom - rules.poly_activ_space)
            bottom = snap(top - rules.poly_width)
            for finger in gates:
                self.poly(net, finger.left, bottom, finger.right, finger.bottom)
        left = min(min(finger.left for finger in gates), x - pad)
        right = max(max(finger.right for finger in gates), x + pad)
        self.poly(net, left, bottom, right, top)
        self.poly(net, x - pad, min(y - pad, bottom), x + pad, max(y + pad, top))
        return self.poly_contact(net, x, y, metal=metal)

    def contact_above(self, string):
        """Lowest gate contact height over a string's Activ."""
        return snap(string.activ_top + self.rules.poly_contact_activ_space + self.rules.contact / 2)

    def contact_below(self, string):
        """Highest gate contact height under a string's Activ."""
        return snap(string.activ_bottom - self.rules.poly_contact_activ_space - self.rules.contact / 2)

    def clear_above(self, strips, x, half, reach):
        """Least contact height at x whose Metal1 pad, half wide and reaching reach down, clears the strips below."""
        space = self.rules.metal1_space
        tops = [strip[3] for strip in strips if strip[0] - space < x + half and strip[2] + space > x - half]
        return snap(max(tops) + space + reach) if tops else 0.0

    def clear_x(self, centre, half, obstacles, name):
        """The x nearest centre for a Metal1 piece half wide that keeps metal1_space from the obstacles.

        obstacles are (left, right) Metal1 edges; those left of centre bound it from below, the others
        from above.
        """
        space = self.rules.metal1_space
        low = max([right + space + half for left, right in obstacles if right <= centre] or [float("-inf")])
        high = min([left - space - half for left, right in obstacles if left >= centre] or [float("inf")])
        if low > high + 1e-6:
            raise LayoutError(f"{self.cell.name}: no room for the {name} contact between its neighbours "
                              f"({snap(low - high)} um short); the sizes around it need a new floorplan")
        return snap(min(max(centre, low), high))

    # Pins

    def vbias_pin(self, left, right):
        """VBIAS on its own Metal2 pin at the template's height."""
        return self.bias_pin("VBIAS", left, right)

    def vpbias_pin(self, left, right):
        """VPBIAS on its own Metal2 pin at the template's height."""
        return self.bias_pin("VPBIAS", left, right)

    def bias_pin(self, net, left, right):
        y = self.template[net.lower()]["y"]
        half = self.rules.metal2_width / 2
        return self.pin(net, left, y - half, right, y + half, layer="Metal2")

    def via2_landings(self, net, pin, metal2):
        """Centres where a Via2 from either bias strap can land on a bias pin, as (left, right) spans.

        metal2 lists the cell's Metal2 as (net, box). An MX flip swaps the two straps over the pin, so a
        landing needs Metal2 free of other nets from the lower strap's Via2 to the upper one's. Own Via1
        pads are kept clear too, so no Via2 sits on a Via1.
        """
        via2 = self.prims["Via2"]
        enclosure = via2.min_bottom_enclosure[0]
        side = via2.width / 2 + enclosure.min()
        reach = via2.width / 2 + enclosure.max()
        straps = [self.template[name]["metal3_track_y"] for name in ("vbias", "vpbias")]
        low, high = min(straps) - reach, max(straps) + reach
        spans = [span for span in [(pin[0] + side, pin[2] - side)] if span[1] - span[0] >= -1e-6]
        for other, shape in metal2:
            if other == net and shape == pin:
                continue
            space = self.rules.metal2_space if other != net else 0.0
            if shape[1] >= high + space - 1e-6 or shape[3] <= low - space + 1e-6:
                continue
            blocked = (shape[0] - space - side, shape[2] + space + side)
            spans = [piece for left, right in spans
                     for piece in ((left, min(right, blocked[0])), (max(left, blocked[1]), right))
                     if piece[1] - piece[0] >= -1e-6]
        return [(snap(left), snap(right)) for left, right in spans]

    # Output

    def check_complete(self):
        missing = sorted(set(self.instances) - self.placed)
        if missing:
            raise LayoutError(f"{self.cell.name}: fingers not placed: {' '.join(missing)}")

    def gds_layers(self):
        layers = dict(self.kit.gds_layers)
        layers["prBoundary"] = tuple(self.template["layers"]["prBoundary"])
        return layers

    def export(self):
        """The cell as a klayout.db.Layout with the kit's layer numbers and pin labels."""
        from pdkmaster.io.klayout import export2db
        self.check_complete()
        return export2db(
            self.layouter.layout, gds_layers=self.gds_layers(), textgds_layers=self.kit.textgds_layers,
            cell_name=self.cell.name, add_pin_label=True, merge=True,
        )

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout = self.export()
        layout.write(str(path))
        return layout


class CheckedCanvas(Canvas):
    """The row canvas, keeping each net's poly, Metal1 and Metal2 to check the room the floorplan leaves."""

    def __init__(self, cell, template=None):
        super().__init__(cell, template=template)
        self.drawn = {}

    def keep(self, layer, net, box):
        self.drawn.setdefault(layer, {}).setdefault(net, []).append(box)

    def shape(self, net, layer, left, bottom, right, top, pin=False):
        box = super().shape(net, layer, left, bottom, right, top, pin=pin)
        self.keep(layer, net, box)
        return box

    def poly_contact(self, net, x, y, metal="wide"):
        box = super().poly_contact(net, x, y, metal=metal)
        self.keep("Metal1", net, box)
        return box

    def via1(self, net, x, y, bottom="tall", top="tall"):
        metal1, metal2 = super().via1(net, x, y, bottom=bottom, top=top)
        self.keep("Metal1", net, metal1)
        self.keep("Metal2", net, metal2)
        return metal1, metal2

    def draw_finger(self, row, finger):
        super().draw_finger(row, finger)
        reach = self.rules.poly_extension
        self.keep("GatPoly", finger.device.gate, (finger.left, snap(finger.bottom - reach), finger.right,
                                                  snap(finger.top + reach)))

    def draw_column(self, row, column, beside):
        super().draw_column(row, column, beside)
        self.keep("Metal1", column.net, column.strip)

    def check_room(self):
        """Raise where two nets' poly or metal come closer than the kit's space."""
        import klayout.db as db
        rules = self.rules
        for layer, space in (("GatPoly", rules.poly_space), ("Metal1", rules.metal1_space),
                             ("Metal2", rules.metal2_space)):
            regions = {}
            for net, boxes in self.drawn.get(layer, {}).items():
                region = db.Region()
                for box in boxes:
                    region.insert(db.DBox(*box).to_itype(0.001))
                regions[net] = region.merged()
            nets = sorted(regions)
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    touch = regions[first] & regions[second]
                    close = regions[first].separation_check(regions[second], round(space * 1000))
                    if not touch.is_empty() or not close.is_empty():
                        where = (touch.bbox() if not touch.is_empty() else close.bbox()).to_dtype(0.001).center()
                        raise LayoutError(
                            f"{self.cell.name}: {layer} of {first} and {second} come closer than {space} um near "
                            f"({where.x:.3f}, {where.y:.3f}); the sizes in the CDL need a new floorplan there")

    def via1_room(self, net, pin):
        """Heights where a router's Via1 can sit on a vertical Metal1 pin, as (low, high) spans of its centre.

        The Via1's Metal1 pad is as wide as the narrow enclosure allows and as tall as the wide one, and it
        keeps the Metal1 space from every other net's Metal1 drawn so far.
        """
        rules = self.rules
        half = rules.via1 / 2 + rules.via1_metal1_enclosure.min()
        reach = rules.via1 / 2 + rules.via1_metal1_enclosure.max()
        space = rules.metal1_space
        x = (pin[0] + pin[2]) / 2
        spans = [span for span in [(pin[1] + reach, pin[3] - reach)] if span[1] - span[0] >= -1e-6]
        for other, boxes in self.drawn.get("Metal1", {}).items():
            if other == net:
                continue
            for box in boxes:
                if box[0] >= x + half + space - 1e-6 or box[2] <= x - half - space + 1e-6:
                    continue
                blocked = (box[1] - space - reach, box[3] + space + reach)
                spans = [piece for low, high in spans
                         for piece in ((low, min(high, blocked[0])), (max(low, blocked[1]), high))
                         if piece[1] - piece[0] >= -1e-6]
        return [(snap(low), snap(high)) for low, high in spans]


def main(name, schematic, draw, argv=None):
    """Command line of a cell's layout source: read the CDL, draw, write the GDS."""
    import argparse
    parser = argparse.ArgumentParser(description=f"Write the {name} layout as GDS")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--cdl", default=str(schematic), help="schematic to read sizes from")
    args = parser.parse_args(argv)
    print(f"{name}: reading {args.cdl}")
    cell = cdl.read_cell(args.cdl, name)
    layout = draw(cell, args.output)
    print(f"{name}: wrote {args.output}, {layout.sites} sites, {layout.width:.2f} x {layout.height:.2f} um")
    return 0
