"""Cell datasheets"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

from zarcol import cdl
from zarcol.char import cells as char_cells
from zarcol.char.spice import ROOT
from zarcol.libread import Liberty, LibertyError, grid_point, number

GENERATOR = "zarcol/datasheet.py"
CELLS = ("zarcol_pfbias", "zarcol_pfbuf_t3_1", "zarcol_pfrx_1", "zarcol_pfkeep_1")
TYPICAL = "typ_1p20V_25C"

# The point of the Verilog specify delays: the kit's second slew and the bus2 load
SLEW_NS = 0.0966
LOAD_PF = 0.05

BUFFER_ROWS = (
    ("swing", "swing"),
    ("idd_on", "supply current, enabled"),
    ("idd_off", "supply current, disabled"),
    ("tpd", "delay A to Z, mean of rise and fall"),
    ("ten", "output enable time"),
    ("max_rate", "maximum rate"),
    ("idd_ripple", "supply current ripple"),
)
BIAS_ROWS = (
    ("ibias", "tail current in one buffer"),
    ("ibias_typ", "tail current in one buffer, typical"),
)
LOOP_ROWS = (
    ("pm_1", "phase margin, one buffer on the bias nets"),
    ("pm_64", "phase margin, 64 buffers on the bias nets"),
    ("start_1us", "start-up after a 1 us supply ramp"),
    ("start_100us", "start-up after a 100 us supply ramp"),
    ("recover", "recovery of both bias nets after a bus hand-over"),
)
RECEIVER_ROWS = (
    ("rx_trip", "input trip point below VDD"),
)
OWN_RECEIVER_ROWS = (
    ("rx_trip_slow_fast", "input trip point below VDD, slow and fast corners"),
)
KEEPER_ROWS = (
    ("keep_idle", "bus level below VDD, every driver disabled"),
    ("keep_low", "bus low level below VDD, one buffer driving against the keeper"),
)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BUFFER_PINS = ("A", "ENB", "Z", "VBIAS", "VPBIAS")
BIAS_PINS = ("VBIAS", "VPBIAS")
RECEIVER_PINS = ("A", "Y", "VBIAS", "VPBIAS")
KEEPER_PINS = ("Z",)


class DatasheetError(LibertyError):
    pass


# Figures from Liberty

def state_label(when):
    """'A&!ENB' as 'A 1, ENB 0'."""
    words = []
    for term in when.split("&"):
        term = term.strip()
        if not re.fullmatch(r"!?\w+", term):
            raise DatasheetError(f"leakage state '{when}' is not a product of pins")
        words.append(f"{term.lstrip('!')} {'0' if term.startswith('!') else '1'}")
    return ", ".join(words)


def buffer_figures(liberty, name):
    """Delays and slews in ps at the datasheet point, leakage in nW, capacitance in fF."""
    cell = liberty.cell(name)
    output = liberty.group(cell, "pin", "Z")
    figures = {"area": liberty.value(cell, "area"), "vdd": liberty.vdd}
    arcs = (("a_z", "A", "combinational"), ("enable", "ENB", "three_state_enable"),
            ("disable", "ENB", "three_state_disable"))
    for key, related, timing_type in arcs:
        timing = liberty.group(output, "timing", related=related, timing_type=timing_type)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            figures[f"{key}.{table}"] = 1e3 * liberty.table(timing, table, SLEW_NS, LOAD_PF)

    figures["leakage"] = leakage_states(liberty, cell)

    # Pin capacitance, Z's with the driver off
    figures["capacitance"] = {}
    figures["direction"] = {}
    for pin in BUFFER_PINS:
        group = output if pin == "Z" else liberty.group(cell, "pin", pin)
        figures["capacitance"][pin] = 1e3 * liberty.value(group, "capacitance")
        figures["direction"][pin] = liberty.attribute(group, "direction")
    return figures


def leakage_states(liberty, cell):
    """Leakage in nW by the state that its when gives."""
    states = [group for group in cell.groups if group.kind == "leakage_power"]
    if not states:
        raise DatasheetError(f"{liberty.where(cell)} has no leakage_power groups")
    leakage = {}
    for group in states:
        when = liberty.attribute(group, "when")
        if when in leakage:
            raise DatasheetError(f"{liberty.where(cell)} gives leakage for {when} twice")
        leakage[when] = liberty.value(group, "value")
    return leakage


def needs_states(liberty, cell, leakage, states):
    if sorted(leakage) != sorted(states):
        raise DatasheetError(f"{liberty.where(cell)} gives leakage for {', '.join(sorted(leakage))}, "
                             f"not for {', '.join(sorted(states))}")


def receiver_figures(liberty, name):
    """Delays and slews in ps at the cell's own point, static supply current in uA, capacitance in fF."""
    cell = liberty.cell(name)
    output = liberty.group(cell, "pin", "Y")
    figures = {"area": liberty.value(cell, "area"), "vdd": liberty.vdd}
    timing = liberty.group(output, "timing", related="A", timing_type="combinational")
    load = char_cells.CELLS[name].specify_load_pf
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        figures[f"a_y.{table}"] = 1e3 * liberty.table(timing, table, SLEW_NS, load)
    leakage = leakage_states(liberty, cell)
    needs_states(liberty, cell, leakage, ("A", "!A"))
    figures["leakage"] = leakage
    figures["supply_ua"] = {state: watts / liberty.vdd / 1e3 for state, watts in leakage.items()}
    figures["capacitance"], figures["direction"] = {}, {}
    for pin in RECEIVER_PINS:
        group = output if pin == "Y" else liberty.group(cell, "pin", pin)
        figures["direction"][pin] = liberty.attribute(group, "direction")
        if pin != "Y":
            figures["capacitance"][pin] = 1e3 * liberty.value(group, "capacitance")
    return figures


def keeper_figures(liberty, name):
    """Z's capacitance in fF, the supply power in nW and the current in uA with Z high and low."""
    cell = liberty.cell(name)
    pin = liberty.group(cell, "pin", "Z")
    leakage = leakage_states(liberty, cell)
    needs_states(liberty, cell, leakage, ("Z", "!Z"))
    return {"area": liberty.value(cell, "area"), "vdd": liberty.vdd, "leakage": leakage,
            "supply_ua": {state: watts / liberty.vdd / 1e3 for state, watts in leakage.items()},
            "dont_use": cell.simple.get("dont_use") == ["true"],
            "capacitance": {"Z": 1e3 * liberty.value(pin, "capacitance")},
            "direction": {"Z": liberty.attribute(pin, "direction")}}


def bias_figures(liberty, name):
    """Static supply current in uA, VBIAS and VPBIAS capacitance in fF."""
    cell = liberty.cell(name)
    pins = {pin: liberty.group(cell, "pin", pin) for pin in BIAS_PINS}
    leakage = liberty.value(cell, "cell_leakage_power")
    return {"area": liberty.value(cell, "area"), "vdd": liberty.vdd,
            "supply_ua": leakage / liberty.vdd / 1e3, "dont_use": cell.simple.get("dont_use") == ["true"],
            "capacitance": {pin: 1e3 * liberty.value(group, "capacitance") for pin, group in pins.items()},
            "direction": {pin: liberty.attribute(group, "direction") for pin, group in pins.items()}}


# LEF, CDL, limits and the specification table

def lef_macro(path, name):
    """(width, height) in um and the direction of each pin, from a one-macro LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no LEF {path}")
    text = path.read_text()
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    if macros != [name]:
        raise DatasheetError(f"{path} holds the macros {macros}, not {name} alone")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(size) != 1:
        raise DatasheetError(f"{path} has {len(size)} SIZE statements, not one")
    width = number(size[0][0], f"{path} SIZE width")
    height = number(size[0][1], f"{path} SIZE height")
    directions = {}
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.MULTILINE | re.DOTALL):
        match = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        if not match:
            raise DatasheetError(f"{path}: pin {pin} has no DIRECTION")
        directions[pin] = match.group(1).lower()
    return width, height, directions


def read_circuit(path, name):
    try:
        return cdl.read_cell(path, name)
    except cdl.CdlError as error:
        raise DatasheetError(str(error)) from None


def device(circuit, name):
    try:
        return circuit.device(name)
    except cdl.CdlError as error:
        raise DatasheetError(f"{error}, so the design notes no longer hold") from None


def resistor_chain(circuit, start, end):
    """rppd segments in series from net start to net end, in order; every net on the way joins two."""
    left = [device for device in circuit.devices if isinstance(device, cdl.Resistor)]
    found, net = [], start
    while net != end:
        steps = [resistor for resistor in left if net in (resistor.plus, resistor.minus)]
        if len(steps) != 1:
            raise DatasheetError(f"{circuit.name}: {len(steps)} rppd segments continue the chain from {start} "
                                 f"at {net}, not one, so the design notes no longer hold")
        step = steps[0]
        left.remove(step)
        found.append(step)
        net = step.minus if step.plus == net else step.plus
    return found


def divider_tap(circuit):
    """Share of VDD below VDD at the OTA's reference input, as text, and the divider from VSS to VDD."""
    chain = resistor_chain(circuit, "VSS", "VDD")
    nets = ["VSS"]
    for resistor in chain:
        nets.append(resistor.minus if resistor.plus == nets[-1] else resistor.plus)
    gate = device(circuit, "MNA").gate
    if gate not in nets[1:-1]:
        raise DatasheetError(f"{circuit.name}: the OTA's input MNA is on {gate}, not on a tap of the divider from "
                             "VDD to VSS, so the design notes no longer hold")
    above = len(chain) - nets.index(gate)
    common = math.gcd(above, len(chain))
    return f"{above // common}/{len(chain) // common}", chain


def same_size(first, second):
    return math.isclose(first.w, second.w, rel_tol=1e-9) and math.isclose(first.l, second.l, rel_tol=1e-9)


def segment_size(chain, circuit, label):
    sizes = {(resistor.w, resistor.l) for resistor in chain}
    if len(sizes) != 1:
        raise DatasheetError(f"{circuit.name}: the rppd segments of the {label} differ in size")
    return sizes.pop()


def header_comment(path):
    """Comment lines of a CDL file before its .SUBCKT, joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            break
        if line.startswith("*"):
            lines.append(line[1:].strip())
    return " ".join(lines)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def spec_rows(data):
    return {spec.get("name"): spec for spec in data.get("spec", [])}


def load_limits(path):
    data = read_toml(path)
    corners = [corner.get("name") for corner in data.get("corner", [])]
    vdd = {corner.get("name"): corner.get("vdd") for corner in data.get("corner", [])}
    if not corners or None in corners or None in vdd.values():
        raise DatasheetError(f"{path} names no corners with their supplies")
    return corners, vdd, spec_rows(data)


def limit_row(rows, name, corners, path):
    if name not in rows:
        raise DatasheetError(f"{path} has no spec row {name}")
    spec = rows[name]
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"spec row {name} in {path} has no limit")
    if "unit" not in spec:
        raise DatasheetError(f"spec row {name} in {path} has no unit")
    # A sampled row with no corners of its own is run at the typical corner only, as signoff runs it.
    default = [TYPICAL] if "samples" in spec else corners
    return {"name": name, "min": spec.get("min"), "max": spec.get("max"), "unit": spec["unit"],
            "stretch": bool(spec.get("stretch", False)), "corners": list(spec.get("corners", default))}


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no specification values {path}; run signoff run signoff/zarcol.toml first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        heading = next(reader, None)
        if heading != VALUE_COLUMNS:
            raise DatasheetError(f"{path} has the columns {heading}, not {VALUE_COLUMNS}")
        found = []
        for line, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path} line {line} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            row, where, value, unit, netlist = fields
            if not row or not where.split():
                raise DatasheetError(f"{path} line {line} names no row or corner")
            found.append((row, where, number(value, f"{path} line {line} value"), unit, netlist))
    return found


def worst(values, low=None, high=None):
    """The value nearest a limit: the greatest against a maximum, the least against a minimum, and
    against both the one with the smaller margin."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick from")
    if low is None and high is None:
        raise DatasheetError("no limit to pick the worst value against")
    if low is None:
        return max(values)
    if high is None:
        return min(values)
    return min(values, key=lambda value: min(value - low, high - value))


def meets(value, limit):
    return ((limit["min"] is None or value >= limit["min"])
            and (limit["max"] is None or value <= limit["max"]))


def spec_figures(values, limits, names, corners, path):
    """Worst extracted value of each row at each of its corners."""
    figures = {}
    for name in names:
        limit = limits[name]
        figures[name] = {}
        for corner in limit["corners"]:
            picked = []
            for row, where, value, unit, netlist in values:
                if row != name or where.split()[0] != corner:
                    continue
                if unit != limit["unit"]:
                    raise DatasheetError(f"{path}: row {name} at {corner} is in {unit}, not {limit['unit']}")
                if netlist == "layout":
                    picked.append(value)
            if not picked:
                raise DatasheetError(f"{path} has no value of row {name} at {corner} on the extracted netlist")
            value = worst(picked, limit["min"], limit["max"])
            figures[name][corner] = {"value": value, "met": meets(value, limit)}
    return figures


# Page text

def figure(value, digits=4):
    """Four significant digits, in plain notation."""
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def limit_text(limit):
    if limit["min"] is not None and limit["max"] is not None:
        text = f"{limit['min']:g} to {limit['max']:g}"
    elif limit["max"] is not None:
        text = f"at most {limit['max']:g}"
    else:
        text = f"at least {limit['min']:g}"
    return text + (" (stretch goal)" if limit["stretch"] else "")


def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def spec_table(rows, limits, figures, corners):
    body = []
    for name, label in rows:
        limit = limits[name]
        cells = []
        for corner in corners:
            if corner not in figures[name]:
                cells.append("not a corner of the row")
                continue
            found = figures[name][corner]
            cells.append(f"{figure(found['value'])}, {'met' if found['met'] else 'missed'}")
        body.append([f"{label} (`{name}`)", limit["unit"], limit_text(limit)] + cells)
    return table(["row", "unit", "limit"] + corners, body)


def corner_row(label, unit, key, corner_figures, corners):
    return [label, unit] + [figure(corner_figures[corner][key]) for corner in corners]


def notes_text():
    return (
        "Bus-side delays and slews are taken at the mid-swing of Z's own levels, with slews between 20 "
        "and 80 percent of the excursion, and CMOS input thresholds at half the supply. An enable starts "
        "with Z at the other rail, as the Liberty arcs do. The disable time is taken where Z has moved a "
        "tenth of the way to the level that a resistor of the load's size pulls it to, so it can be "
        "negative. The internal energy of Z in the Liberty is negative, because timing tools count "
        "C VDD^2 for every net while a PFSCL bus draws no net charge for its load.\n")


def run_text(commit, values):
    return (
        f"The Liberty and specification figures on this page come from commit {commit}. The Liberty views "
        "were made by `make lib`, which runs `python -m zarcol.char` on the netlists that `signoff extract` "
        "writes and then `python -m zarcol.liberty`. The specification table comes from `signoff run "
        f"signoff/zarcol.toml`, read from {values}, and each value is the worst of the row's values at that "
        "corner on the extracted netlists. This page was written by `.venv/bin/python -m zarcol.datasheet`.\n")


def pins_table(pins, directions, figures_typical):
    rows = []
    for pin, function in pins:
        capacitance = figures_typical["capacitance"].get(pin)
        rows.append([pin, directions[pin], function, "not listed" if capacitance is None else figure(capacitance)])
    return table(["pin", "direction", "function", f"capacitance at {TYPICAL} (fF)"], rows)


def buffer_page(name, sources, inputs, corners):
    liberty, spec, limits = inputs["liberty"], inputs["spec"], inputs["limits"]
    width, height, directions = inputs["lef"]
    circuit = inputs["circuit"]
    typical = liberty[TYPICAL]
    check_pins(name, directions, typical["direction"], BUFFER_PINS)
    check_area(name, width * height, liberty)

    # Devices named in the design notes
    load, switch, source = device(circuit, "MP3"), device(circuit, "MN7"), device(circuit, "MN5")
    if not same_size(device(circuit, "MP4"), load):
        raise DatasheetError(f"{name}: the loads MP3 and MP4 differ in size")
    if any(device(circuit, load_name).gate != "VPBIAS" for load_name in ("MP3", "MP4")):
        raise DatasheetError(f"{name}: the loads' gates are not on VPBIAS, so the design notes no longer hold")
    if "nmos" not in switch.model or switch.gate != "en":
        raise DatasheetError(f"{name}: the tail switch MN7 is not an NMOS on en, so the design notes no longer hold")
    if "VSS" not in (switch.drain, switch.source) or "VSS" in (source.drain, source.source):
        raise DatasheetError(f"{name}: the tail switch MN7 does not sit below MN5, so the design notes no longer hold")
    if f"{load.w:.2f} um" not in inputs["header"]:
        raise DatasheetError(f"{name}: the CDL header does not give the reason for {load.w:.2f} um loads")

    pins = (("A", "data input, CMOS levels"), ("ENB", "output enable, active low, CMOS levels"),
            ("Z", "bus output, three-state; capacitance with the driver off"),
            ("VBIAS", "tail bias from zarcol_pfbias"), ("VPBIAS", "load gate bias from zarcol_pfbias"))
    text = f"# {name}\n\n"
    text += (
        f"{name} is a PFSCL tristate buffer for the column bus. It follows topology 3 of \"Bus Implementation "
        "Using New Low Power PFSCL Tristate Buffers\" (Pandey et al., 2016, section 4.2.2), with the enable "
        "switch in the current-source leg. Z = A while ENB is low, and Z floats while ENB is high. A and ENB are "
        "CMOS inputs. Z is driven between VDD and a low level one swing below it. The tail current is mirrored "
        "from zarcol_pfbias through VBIAS, and the gates of the PMOS loads sit on VPBIAS, which zarcol_pfbias "
        f"sets so that the swing is about {inputs['share']} of VDD. A disabled buffer draws no tail current. You "
        "must connect VBIAS and VPBIAS to the pins of the same names of one zarcol_pfbias, because the buffer has "
        "no bias of its own.\n\n")

    text += "## Design\n\n"
    text += (
        f"The tail switch MN7 is an NMOS ({switch.w:g} um / {switch.l * 1e3:g} nm) driven by the inverse of ENB. "
        f"It sits below the current source MN5 ({source.w:g} um / {source.l:g} um), so its gate sees the full "
        "supply when the buffer is enabled, and zarcol_pfbias carries a copy of it under its diode, so that the "
        "mirror sees the same drop. The paper's PMOS switch does not fit 1.2 V. In the minimum-supply study a "
        "3.6 um sg13_lv_pmos switch with its body at VDD left a swing of 89.4 mV at typ_1p20V_25C, and a 14.4 um "
        "one with its body on its own source still fell to 238 mV at slow_1p08V_125C.\n\n"
        "The cell takes the ten sites of sg13g2_ebufn_2. MN5 keeps W/L = 4 at a short length, and the tail "
        "current follows the rppd mirror of zarcol_pfbias. The swing is the tail current times the resistance "
        "of a load, and both spread over process, supply, temperature and the resistor's corner. A replica of "
        f"this cell's low side in zarcol_pfbias holds its own drop at {inputs['share']} of VDD by moving VPBIAS, "
        "so every buffer on the same VPBIAS swings by about that much. "
        f"The PMOS loads MP3 and MP4 are {load.w:.2f} um wide and {load.l * 1e3:g} nm long. A load can only be "
        "weakened by raising its gate above VSS, so the loads are sized strong enough that the loop needs VPBIAS "
        "above VSS at every corner. They are no shorter, because a shorter load needs a higher VPBIAS, which "
        "leaves it nearer saturation. Near saturation a small mismatch of current or threshold moves the low "
        "level further than it did with the gates on VSS, so mismatch weighs more on the bus window than "
        "before.\n\n")

    text += "## Pins\n\n" + pins_table(pins, directions, typical)
    text += ("\nVDD and VSS are the supply pins. "
             f"The cell is {width:g} um wide and {height:g} um high, an area of {width * height:.6g} um2.\n\n")

    text += "## Timing, leakage and capacitance\n\n"
    text += (f"The Liberty figures below are taken at an input slew of {SLEW_NS:g} ns and a load of "
             f"{LOAD_PF * 1e3:g} fF.\n\n")
    rows = []
    arcs = (("a_z", "A to Z delay", ("rise", "fall")), ("enable", "ENB to Z enable time", ("Z to 1", "Z to 0")),
            ("disable", "ENB to Z disable time", ("0 to Z", "1 to Z")))
    for key, label, edges in arcs:
        rows.append(corner_row(f"{label}, {edges[0]}", "ps", f"{key}.cell_rise", liberty, corners))
        rows.append(corner_row(f"{label}, {edges[1]}", "ps", f"{key}.cell_fall", liberty, corners))
        if key == "a_z":
            rows.append(corner_row("A to Z slew, rise", "ps", "a_z.rise_transition", liberty, corners))
            rows.append(corner_row("A to Z slew, fall", "ps", "a_z.fall_transition", liberty, corners))
    states = list(typical["leakage"])
    for corner in corners:
        if sorted(liberty[corner]["leakage"]) != sorted(states):
            raise DatasheetError(f"{name}: the leakage states at {corner} differ from those at {TYPICAL}")
    for state in states:
        rows.append([f"leakage, {state_label(state)}", "nW"] + [figure(liberty[corner]["leakage"][state]) for corner in corners])
    for pin, _ in pins:
        rows.append([f"capacitance of {pin}", "fF"] + [figure(liberty[corner]["capacitance"][pin]) for corner in corners])
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## PFSCL figures\n\n"
    text += ("Each value is measured by the specification's benches on 50 fF, with the buffer biased by "
             "zarcol_pfbias, and is judged against the row's limit. Stretch goals gate nothing.\n\n")
    text += spec_table(BUFFER_ROWS, limits, spec, corners)

    text += "\n## How the figures are taken\n\n" + notes_text()
    text += "\n## Run\n\n" + run_text(inputs["commit"], inputs["values"])
    return page_header(sources) + text


def bias_page(name, sources, inputs, corners):
    liberty, spec, limits = inputs["liberty"], inputs["spec"], inputs["limits"]
    width, height, directions = inputs["lef"]
    circuit = inputs["circuit"]
    typical = liberty[TYPICAL]
    check_pins(name, directions, typical["direction"], BIAS_PINS)
    check_area(name, width * height, liberty)

    # Reference: an rppd chain from VDD into the diode on VBIAS, with a copy of the tail switch below it
    diode = device(circuit, "MN1")
    if diode.gate != "VBIAS" or diode.drain != "VBIAS":
        raise DatasheetError(f"{name}: MN1 is not a diode on VBIAS, so the design notes no longer hold")
    reference = resistor_chain(circuit, "VBIAS", "VDD")
    segment_w, segment_l = segment_size(reference, circuit, "reference")
    mirror = inputs["mirror"]
    if not same_size(mirror, diode):
        raise DatasheetError(f"{name}: the buffer's MN5 is not the size of the diode MN1, so the mirror is not 1:1")
    copy = device(circuit, "MN2")
    if copy.gate != "VDD" or diode.source not in (copy.drain, copy.source):
        raise DatasheetError(f"{name}: MN2 is not a switch on VDD under the diode, so the design notes no longer hold")

    # Replica, divider, OTA and capacitor
    replica, tail = device(circuit, "MPR"), device(circuit, "MNR5")
    if replica.gate != "VPBIAS" or not same_size(replica, inputs["load"]) or not same_size(tail, mirror):
        raise DatasheetError(f"{name}: MPR and MNR5 are not a copy of the buffer's load and tail on VPBIAS and "
                             "VBIAS, so the design notes no longer hold")
    copies = {device(circuit, part).m for part in ("MPR", "MNR2", "MNR5", "MNR7")}
    if len(copies) != 1:
        raise DatasheetError(f"{name}: MPR, MNR2, MNR5 and MNR7 have different multipliers, so the replica is not "
                             "a whole number of copies of the buffer's low side")
    copies = copies.pop()
    share, divider = divider_tap(circuit)
    tap = device(circuit, "MNA").gate
    divider_w, divider_l = segment_size(divider, circuit, "divider")
    if device(circuit, "MNB").gate != replica.drain:
        raise DatasheetError(f"{name}: the OTA's input MNB is not on the replica's drain, so the design notes no "
                             "longer hold")
    if share != "1/3" and share not in inputs["header"]:
        raise DatasheetError(f"{name}: the CDL header does not give the reason for vref at {share} of VDD")
    capacitor = device(circuit, "MPC")
    if capacitor.gate != "VPBIAS" or {capacitor.drain, capacitor.source, capacitor.bulk} != {"VDD"}:
        raise DatasheetError(f"{name}: MPC is not a PMOS gate from VPBIAS to VDD, so the design notes no longer hold")

    text = f"# {name}\n\n"
    text += (
        f"{name} sets the tail current and the load bias of the PFSCL buffers and has no logic. "
        f"{count_word(len(reference))} rppd segments of {segment_w:g} um by {segment_l:g} um in series from VDD "
        f"feed the diode-connected NMOS MN1 ({diode.w:g} um / {diode.l:g} um), whose gate and drain are VBIAS. "
        "Each zarcol_pfbuf_t3_1 mirrors the reference current 1:1, because its current source MN5 has the "
        "diode's size. VPBIAS drives the gates of the buffers' PMOS loads, and a loop in this cell moves it so "
        f"that each buffer swings by about {share} of VDD. You connect VBIAS and VPBIAS to the pins of the same "
        "names of the buffers that it biases. The cell draws its supply current for as long as it is "
        "supplied.\n\n")

    text += "## Design\n\n"
    text += (
        "The swing of a buffer is its tail current times the resistance of its loads, and both spread over "
        "process, supply, temperature and the resistor's corner. The tail stays on the plain rppd mirror, "
        "because a loop that moved VBIAS to hold the swing would push the tail current outside the ibias and "
        "idd_on rows. Loads of the resistor's own kind would track the reference, but they left too small a "
        "headroom ratio in too much area. So the swing is held through the load gates instead. "
        "MPR, MNR2, MNR5 and MNR7 copy one buffer's low side with its tail switch closed, MPR with its gate on "
        f"VPBIAS like the buffer's loads.{replica_text(copies)} {count_word(len(divider))} equal rppd segments of "
        f"{divider_w:g} um by {divider_l:g} um from VDD to VSS set {tap} {share} of VDD below VDD, and an OTA "
        f"drives VPBIAS until the replica's drain, {replica.drain}, sits on {tap}. The replica's drop, and with it "
        "the swing of every buffer, then follows the supply rather than the sheet resistance."
        f"{share_text(share)}\n\n"
        f"The OTA's NMOS pair (MNA on {tap}, MNB on {replica.drain}) takes its tail current from VBIAS through "
        "MNT. Its PMOS diode loads are mirrored to two output branches, MPMB to VPBIAS directly and MPMA "
        "through the NMOS mirror MNDD and MNMO, so that VPBIAS can be pulled close to VSS. A plain "
        "five-transistor OTA stops at its own tail node, above the lowest VPBIAS that the loop needs over the "
        "crossed corners. MPC, a PMOS gate from VPBIAS to VDD, holds a load's gate-source voltage steady on "
        "supply noise and sets the loop's dominant pole.\n\n"
        "The CDL lists every drawn rppd segment, because each one adds its own contact resistance of about "
        "140 ohm. MN2 copies the tail switch of zarcol_pfbuf_t3_1, which sits below MN5 there, so the diode's "
        "source sits where MN5's does.\n\n")

    pins = (("VBIAS", "tail bias for the VBIAS pins of the buffers"),
            ("VPBIAS", "load gate bias for the VPBIAS pins of the buffers"))
    text += "## Pins\n\n" + pins_table(pins, directions, typical)
    text += ("\nVDD and VSS are the supply pins. "
             f"The cell is {width:g} um wide and {height:g} um high, an area of {width * height:.6g} um2.")
    if all(figures["dont_use"] for figures in liberty.values()):
        text += " The Liberty marks it dont_use, so synthesis does not pick it."
    text += "\n\n"

    text += "## Supply current and capacitance\n\n"
    text += ("The static supply current is the Liberty leakage divided by the corner's supply. It carries the "
             "reference, the replica, the divider and the OTA.\n\n")
    rows = [corner_row("static supply current", "uA", "supply_ua", liberty, corners)]
    rows += [[f"capacitance of {pin}", "fF"] + [figure(liberty[corner]["capacitance"][pin]) for corner in corners]
             for pin, _ in pins]
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## Tail current\n\n"
    text += ("The tail current is the supply current of one enabled zarcol_pfbuf_t3_1 on this cell's VBIAS, "
             "measured on the extracted netlists with either level of A.\n\n")
    text += spec_table(BIAS_ROWS, limits, spec, corners)

    text += "\n## Replica loop\n\n"
    text += ("The project's own benches judge the loop on the extracted netlists. benches/loop_pm.py opens it at "
             "the replica load's gate and runs an AC analysis with one buffer and with 64 buffers on the bias "
             "nets. benches/loop_start.sp ramps the supply from 0 V and takes the time from the ramp's end until "
             "VPBIAS and one buffer's low level stay within 5 mV of their final values, with one 1 ns step as "
             "the least figure. benches/loop_kick.sp hands a four-bit bus among 32 buffers from a pixel that "
             "drives every bit high to one that drives every bit low, with no receivers on the bias nets, and "
             "takes the time until VPBIAS and VBIAS stay within 2 mV. With the four receivers of column8 on the "
             "bias nets, recovery takes longer, and a hand-over in which every bit rises fails the 5 ns.\n\n")
    text += spec_table(LOOP_ROWS, limits, spec, corners)

    text += "\n## Run\n\n" + run_text(inputs["commit"], inputs["values"])
    return page_header(sources) + text


def share_of(part, whole):
    """part / whole as a small fraction, such as 1/4."""
    value = Fraction(part / whole).limit_denominator(16)
    if not math.isclose(float(value), part / whole, rel_tol=1e-6):
        raise DatasheetError(f"{part:g} / {whole:g} is no simple fraction")
    return f"{value.numerator}/{value.denominator}"


def bus_low_share(share):
    """The receiver's low level of A as a share of VDD, which must be the replica loop's target."""
    low = Fraction(char_cells.BUS_LOW_SHARE).limit_denominator(64)
    if 1 - low != Fraction(share):
        raise DatasheetError(f"A is characterised with its low level at {low} of VDD, but the replica loop holds "
                             f"the bus {share} of VDD below VDD")
    return f"{low.numerator}/{low.denominator}"


def receiver_page(name, sources, inputs, corners):
    liberty, spec, limits = inputs["liberty"], inputs["spec"], inputs["limits"]
    width, height, directions = inputs["lef"]
    circuit = inputs["circuit"]
    typical = liberty[TYPICAL]
    check_pins(name, directions, typical["direction"], RECEIVER_PINS)
    check_area(name, width * height, liberty)
    low = bus_low_share(inputs["share"])

    # Reference, comparator and output stages named in the design notes
    replica, tail, switch = device(circuit, "MPR"), device(circuit, "MNR5"), device(circuit, "MNR7")
    if replica.gate != "VPBIAS" or tail.gate != "VBIAS" or tail.drain != replica.drain or switch.gate != "VDD":
        raise DatasheetError(f"{name}: MPR on VPBIAS over MNR5 on VBIAS and the switch MNR7 no longer form the "
                             "reference, so the design notes no longer hold")
    vref = replica.drain
    pair, other, mirror, copy = (device(circuit, part) for part in ("MN1", "MN2", "MP1", "MP2"))
    if pair.gate != "A" or other.gate != vref or mirror.gate != mirror.drain or copy.gate != mirror.drain:
        raise DatasheetError(f"{name}: MN1 on A and MN2 on {vref} no longer feed the mirror MP1 and MP2, so the "
                             "design notes no longer hold")
    second, sink, source = device(circuit, "MP3"), device(circuit, "MN3"), device(circuit, "MNC")
    if (second.gate != copy.drain or not math.isclose(second.w * second.m, 2 * copy.w * copy.m, rel_tol=1e-9)
            or not math.isclose(second.l, copy.l, rel_tol=1e-9) or not same_size(sink, source)
            or sink.gate != "VBIAS"):
        raise DatasheetError(f"{name}: MP3 is not two copies of the mirror devices over one copy of the tail, so "
                             "the second stage adds an offset")
    up, down = device(circuit, "MP4"), device(circuit, "MN4")
    if up.drain != "Y" or down.drain != "Y" or up.gate != second.drain or down.gate != second.drain:
        raise DatasheetError(f"{name}: MP4 and MN4 are not the output inverter from {second.drain} to Y")
    load, mirror_source = inputs["load"], inputs["mirror"]
    width_share = share_of(replica.w * replica.m, load.w * load.m)
    current_share = share_of(tail.w * tail.m, mirror_source.w * mirror_source.m)

    pins = (("A", f"bus input, from {low} of VDD to VDD"), ("Y", "data output, CMOS levels"),
            ("VBIAS", "tail bias from zarcol_pfbias"), ("VPBIAS", "load gate bias from zarcol_pfbias"))
    text = f"# {name}\n\n"
    text += (
        f"{name} receives a bit of the column bus and gives it at CMOS levels, so Y = A. A swings between VDD "
        f"and a low level about {inputs['share']} of VDD below it, as the zarcol_pfbuf_t3_1 buffers drive it. "
        "The receiver compares A with a reference that follows the bus swing, and the comparator and its "
        "reference take their currents from VBIAS and VPBIAS. You must connect VBIAS and VPBIAS to the pins of "
        "the same names of the zarcol_pfbias that biases the buffers on the bus. The cell draws a static supply "
        "current for as long as it is supplied.\n\n")

    text += "## Design\n\n"
    text += (
        f"The reference vref is the drop of MPR, which has {width_share} of the width of a buffer load at its "
        f"length ({replica.w:g} um / {replica.l * 1e3:g} nm) with its gate on VPBIAS. MNR5 and its switch MNR7 "
        f"carry {current_share} of a buffer's tail current from VBIAS. vref therefore follows the swing over "
        "process, supply and temperature. Because the loads run near saturation, the smaller current on the "
        "narrower device drops close to half the swing, which puts vref near mid-swing. A skewed inverter "
        "could not serve, because its trip point follows the threshold voltages.\n\n"
        f"The NMOS pair MN1 (on A) and MN2 (on vref), each {pair.w:g} um / {pair.l * 1e3:g} nm, takes its tail "
        f"current from MNC on VBIAS and drives the PMOS mirror MP1 and MP2. MP3 is two copies of the mirror "
        "devices and MN3 one copy of the tail, so the second stage carries the same current as the pair when "
        "the pair is balanced and adds no offset. MN3 draws current only while A is low, so the supply current "
        f"is higher with A low. MP4 ({up.w:g} um) and MN4 ({down.w:g} um) form the output inverter.\n\n")

    text += "## Pins\n\n" + pins_table(pins, directions, typical)
    text += ("\nVDD and VSS are the supply pins. "
             f"The cell is {width:g} um wide and {height:g} um high, an area of {width * height:.6g} um2.\n\n")

    text += "## Input levels\n\n"
    text += (f"The Liberty views drive A between {low} of VDD and VDD, the bus levels that the replica loop "
             "aims at, and take its delay threshold at mid-swing and its slews between 20 and 80 percent of the "
             "swing. Y's thresholds are at half the supply and its slews between 20 and 80 percent of the "
             "supply.\n\n")
    fraction = float(Fraction(low))
    rows = [["A low level", "V"] + [figure(liberty[corner]["vdd"] * fraction) for corner in corners],
            ["A high level", "V"] + [figure(liberty[corner]["vdd"]) for corner in corners],
            ["A delay threshold", "V"] + [figure(liberty[corner]["vdd"] * (1 + fraction) / 2) for corner in corners]]
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## Trip point\n\n"
    text += ("The trip point is VDD less the level of A at which Y crosses half the supply. The specification's "
             "pfrx_dc bench sweeps A on the extracted netlists with the receiver biased by zarcol_pfbias, over "
             "30 mismatch samples, and the row keeps it inside the bus window with 50 mV to spare.\n\n")
    text += spec_table(RECEIVER_ROWS + OWN_RECEIVER_ROWS, limits, spec, corners)

    text += "\n## Timing, supply current and capacitance\n\n"
    text += (f"The delays and slews below are taken at an input slew of {SLEW_NS:g} ns and a load of "
             f"{char_cells.CELLS[name].specify_load_pf * 1e3:g} fF, the point of the Verilog model's specify "
             "delays. The receiver draws a static supply current, so the leakage that the Liberty gives for each "
             "level of A is its static supply power, and the current below is that power over the corner's "
             "supply.\n\n")
    rows = [corner_row("A to Y delay, rise", "ps", "a_y.cell_rise", liberty, corners),
            corner_row("A to Y delay, fall", "ps", "a_y.cell_fall", liberty, corners),
            corner_row("A to Y slew, rise", "ps", "a_y.rise_transition", liberty, corners),
            corner_row("A to Y slew, fall", "ps", "a_y.fall_transition", liberty, corners)]
    for state, label in (("A", "A high"), ("!A", "A low")):
        rows.append([f"static supply current, {label}", "uA"]
                    + [figure(liberty[corner]["supply_ua"][state]) for corner in corners])
    for pin in ("A", "VBIAS", "VPBIAS"):
        rows.append([f"capacitance of {pin}", "fF"] + [figure(liberty[corner]["capacitance"][pin]) for corner in corners])
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## How the figures are taken\n\n"
    text += ("Each edge of A starts from the operating point of the level before it, with the bias cell on a "
             "supply of its own. The capacitance of A is the charge that A's source delivers over the bus swing, "
             "and the capacitance of VBIAS and VPBIAS comes from an AC analysis at 1 MHz with A high.\n")
    text += "\n## Run\n\n" + run_text(inputs["commit"], inputs["values"])
    return page_header(sources) + text


def keeper_page(name, sources, inputs, corners):
    liberty, spec, limits = inputs["liberty"], inputs["spec"], inputs["limits"]
    width, height, directions = inputs["lef"]
    circuit = inputs["circuit"]
    typical = liberty[TYPICAL]
    check_pins(name, directions, typical["direction"], KEEPER_PINS)
    check_area(name, width * height, liberty)
    low = bus_low_share(inputs["share"])

    # Two PMOS in series from VDD to Z, gates on VSS
    upper, lower = device(circuit, "MP1"), device(circuit, "MP2")
    if ("pmos" not in upper.model or "pmos" not in lower.model or upper.gate != "VSS" or lower.gate != "VSS"
            or "VDD" not in (upper.drain, upper.source) or "Z" not in (lower.drain, lower.source)
            or not {upper.drain, upper.source} & {lower.drain, lower.source} - {"VDD", "Z"}):
        raise DatasheetError(f"{name}: MP1 and MP2 are not two PMOS in series from VDD to Z with their gates on VSS, "
                             "so the design notes no longer hold")
    current = typical["supply_ua"]["!Z"]

    pins = (("Z", "bus bit, pulled towards VDD"),)
    text = f"# {name}\n\n"
    text += (
        f"{name} holds an idle bit of the column bus at VDD. It has no logic and no enable, and its Verilog "
        "model is a pullup on Z. The model restores a released bit at once, while the cell recharges it slowly "
        "from the low level, so a logic simulation shows an idle bit earlier than the silicon. One keeper goes "
        "on every bus bit.\n\n")

    text += "## Design\n\n"
    text += (
        f"Two PMOS in series, MP1 and MP2, each {upper.w:g} um wide and {upper.l:g} um long, pull Z towards VDD "
        "with their gates on VSS. Once every buffer on a bit is disabled, only leakage pulls the bit down, so "
        "the keeper only has to win against leakage and is kept weak. While a buffer drives the bit low, the "
        "keeper's current flows into that buffer's load, which runs near saturation, so each microampere moves "
        f"the low level by some tens of millivolts. At {TYPICAL} the keeper passes {figure(current)} uA with Z "
        "at the bus low level.\n\n")

    text += "## Pins\n\n" + pins_table(pins, directions, typical)
    text += ("\nVDD and VSS are the supply pins. "
             f"The cell is {width:g} um wide and {height:g} um high, an area of {width * height:.6g} um2.")
    if all(figures["dont_use"] for figures in liberty.values()):
        text += " The Liberty marks it dont_use, so synthesis does not pick it."
    text += "\n\n"

    text += "## Bus levels\n\n"
    text += ("The specification's keep_dc bench measures both levels of a bus bit with the keeper on the "
             "extracted netlists, and each value is judged against the row's limit.\n\n")
    text += spec_table(KEEPER_ROWS, limits, spec, corners)

    text += "\n## Capacitance and supply current\n\n"
    text += (f"Z is driven between {low} of VDD and VDD. Its capacitance is the charge over that swing, less "
             "the keeper's own DC current at each level of Z. The Liberty gives the supply power with Z at either "
             "level as the cell's leakage, and the current is that power over the corner's supply.\n\n")
    rows = [["capacitance of Z", "fF"] + [figure(liberty[corner]["capacitance"]["Z"]) for corner in corners],
            ["leakage, Z at VDD", "nW"] + [figure(liberty[corner]["leakage"]["Z"]) for corner in corners],
            ["static supply power, Z low", "nW"] + [figure(liberty[corner]["leakage"]["!Z"]) for corner in corners],
            ["keeper current, Z low", "uA"] + [figure(liberty[corner]["supply_ua"]["!Z"]) for corner in corners]]
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## Run\n\n" + run_text(inputs["commit"], inputs["values"])
    return page_header(sources) + text


def replica_text(copies):
    if copies == 1:
        return ""
    return (f" Each of them is {count_word(copies).lower()} devices in parallel (m = {copies}), so the replica "
            f"carries {count_word(copies).lower()} tail currents and adds less mismatch of its own.")


def share_text(share):
    if share == "1/3":
        return ""
    return (f" The tap sits at {share} rather than at a third of VDD, because with a third the loads sat so near "
            "saturation that mismatch samples of the low level passed the window's 500 mV edge, and "
            f"{share} shares the margin between the 300 mV edge at the lowest supply and the 500 mV edge at the "
            "highest.")


def count_word(count):
    words = ("No", "One", "Two", "Three", "Four", "Five", "Six", "Seven", "Eight", "Nine", "Ten", "Eleven",
             "Twelve", "Thirteen", "Fourteen", "Fifteen", "Sixteen", "Seventeen", "Eighteen", "Nineteen", "Twenty")
    return words[count] if count < len(words) else str(count)


def page_header(sources):
    return f"<!-- Generated by {GENERATOR} from {', '.join(sources)}; do not edit. -->\n"


def check_pins(name, lef_directions, liberty_directions, pins):
    for pin in pins:
        if pin not in lef_directions:
            raise DatasheetError(f"{name}: the LEF has no pin {pin}")
        if lef_directions[pin] != liberty_directions[pin]:
            raise DatasheetError(f"{name}: {pin} is {lef_directions[pin]} in the LEF and "
                                 f"{liberty_directions[pin]} in the Liberty")


def check_area(name, area, liberty):
    for corner, figures in liberty.items():
        if abs(figures["area"] - area) > 1e-3:
            raise DatasheetError(f"{name}: the Liberty at {corner} gives an area of {figures['area']:g} um2, "
                                 f"the LEF {area:g} um2")


# Command line

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def pages(arguments):
    """Text of every page, by cell; nothing is written until all are made."""
    corners, vdd, rows = load_limits(arguments.limits)
    if TYPICAL not in corners:
        raise DatasheetError(f"{arguments.limits} has no corner {TYPICAL}")
    limits = {name: limit_row(rows, name, corners, arguments.limits)
              for name, _ in BUFFER_ROWS + BIAS_ROWS + RECEIVER_ROWS + KEEPER_ROWS}
    own = spec_rows(read_toml(arguments.config))
    limits.update({name: limit_row(own, name, corners, arguments.config) for name, _ in LOOP_ROWS + OWN_RECEIVER_ROWS})
    values = read_values(arguments.values)
    libraries = {corner: Liberty(arguments.liberty / f"zarcol_{corner}.lib") for corner in corners}
    for corner, liberty in libraries.items():
        if abs(liberty.vdd - vdd[corner]) > 1e-9:
            raise DatasheetError(f"{liberty.path} is at {liberty.vdd} V, not the {vdd[corner]} V of {corner}")
    buffer = read_circuit(arguments.cdl / "zarcol_pfbuf_t3_1" / "zarcol_pfbuf_t3_1.cdl", "zarcol_pfbuf_t3_1")
    mirror, load = device(buffer, "MN5"), device(buffer, "MP3")
    share, _ = divider_tap(read_circuit(arguments.cdl / "zarcol_pfbias" / "zarcol_pfbias.cdl", "zarcol_pfbias"))

    made = {}
    for name in arguments.cells:
        if name not in CELLS:
            raise DatasheetError(f"no datasheet for {name}")
        lef = arguments.lef / f"{name}.lef"
        schematic = arguments.cdl / name / f"{name}.cdl"
        liberty_names = [shown(library.path) for library in libraries.values()]
        sources = liberty_names + [shown(lef), shown(schematic), shown(arguments.values), shown(arguments.limits)]
        reader, rows_used, page = {
            "zarcol_pfbias": (bias_figures, BIAS_ROWS + LOOP_ROWS, bias_page),
            "zarcol_pfbuf_t3_1": (buffer_figures, BUFFER_ROWS, buffer_page),
            "zarcol_pfrx_1": (receiver_figures, RECEIVER_ROWS + OWN_RECEIVER_ROWS, receiver_page),
            "zarcol_pfkeep_1": (keeper_figures, KEEPER_ROWS, keeper_page),
        }[name]
        inputs = {
            "liberty": {corner: reader(library, name) for corner, library in libraries.items()},
            "spec": spec_figures(values, limits, [row for row, _ in rows_used], corners, arguments.values),
            "limits": limits,
            "lef": lef_macro(lef, name),
            "circuit": read_circuit(schematic, name),
            "header": header_comment(schematic),
            "mirror": mirror,
            "load": load,
            "share": share,
            "commit": arguments.run_commit,
            "values": shown(arguments.values),
        }
        made[name] = page(name, sources, inputs, corners)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zarcol.datasheet")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--liberty", type=Path, default=ROOT / "views" / "lib")
    parser.add_argument("--lef", type=Path, default=ROOT / "views" / "lef")
    parser.add_argument("--cdl", type=Path, default=ROOT / "cells")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "zarcol" / "spec" / "values.csv")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zarcol.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "zarcol.toml",
                        help="configuration whose own rows (the replica loop's) the bias cell's page shows")
    parser.add_argument("--out", type=Path, default=ROOT / "views" / "datasheets")
    parser.add_argument("--run-commit", default=None)
    arguments = parser.parse_args(argv)
    try:
        if arguments.run_commit is None:
            arguments.run_commit = head_commit()
        made = pages(arguments)
        arguments.out.mkdir(parents=True, exist_ok=True)
        for name, text in made.items():
            target = arguments.out / f"{name}.md"
            target.write_text(text)
            print(f"wrote {target}")
    except LibertyError as error:
        print(f"zarcol.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
