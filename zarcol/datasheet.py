"""Cell datasheets"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from zarcol import cdl
from zarcol.char.spice import ROOT
from zarcol.libread import Liberty, LibertyError, grid_point, number

GENERATOR = "zarcol/datasheet.py"
CELLS = ("zarcol_pfbias", "zarcol_pfbuf_t3_1")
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
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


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

    # Leakage by state
    states = [group for group in cell.groups if group.kind == "leakage_power"]
    if not states:
        raise DatasheetError(f"{liberty.where(cell)} has no leakage_power groups")
    leakage = {}
    for group in states:
        when = liberty.attribute(group, "when")
        if when in leakage:
            raise DatasheetError(f"{liberty.where(cell)} gives leakage for {when} twice")
        leakage[when] = liberty.value(group, "value")
    figures["leakage"] = leakage

    # Pin capacitance, Z's with the driver off
    figures["capacitance"] = {}
    figures["direction"] = {}
    for pin in ("A", "ENB", "Z", "VBIAS"):
        group = output if pin == "Z" else liberty.group(cell, "pin", pin)
        figures["capacitance"][pin] = 1e3 * liberty.value(group, "capacitance")
        figures["direction"][pin] = liberty.attribute(group, "direction")
    return figures


def bias_figures(liberty, name):
    """Static supply current in uA, VBIAS capacitance in fF."""
    cell = liberty.cell(name)
    pin = liberty.group(cell, "pin", "VBIAS")
    leakage = liberty.value(cell, "cell_leakage_power")
    return {"area": liberty.value(cell, "area"), "vdd": liberty.vdd,
            "supply_ua": leakage / liberty.vdd / 1e3, "dont_use": cell.simple.get("dont_use") == ["true"],
            "capacitance": {"VBIAS": 1e3 * liberty.value(pin, "capacitance")},
            "direction": {"VBIAS": liberty.attribute(pin, "direction")}}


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


def header_comment(path):
    """Comment lines of a CDL file before its .SUBCKT, joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            break
        if line.startswith("*"):
            lines.append(line[1:].strip())
    return " ".join(lines)


def load_limits(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    vdd = {corner.get("name"): corner.get("vdd") for corner in data.get("corner", [])}
    if not corners or None in corners or None in vdd.values():
        raise DatasheetError(f"{path} names no corners with their supplies")
    rows = {}
    for spec in data.get("spec", []):
        rows[spec.get("name")] = spec
    return corners, vdd, rows


def limit_row(rows, name, corners, path):
    if name not in rows:
        raise DatasheetError(f"{path} has no spec row {name}")
    spec = rows[name]
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"spec row {name} in {path} has no limit")
    if "unit" not in spec:
        raise DatasheetError(f"spec row {name} in {path} has no unit")
    return {"name": name, "min": spec.get("min"), "max": spec.get("max"), "unit": spec["unit"],
            "stretch": bool(spec.get("stretch", False)), "corners": list(spec.get("corners", corners))}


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
        rows.append([pin, directions[pin], function, figure(figures_typical["capacitance"][pin])])
    return table(["pin", "direction", "function", f"capacitance at {TYPICAL} (fF)"], rows)


def buffer_page(name, sources, inputs, corners):
    liberty, spec, limits = inputs["liberty"], inputs["spec"], inputs["limits"]
    width, height, directions = inputs["lef"]
    circuit = inputs["circuit"]
    typical = liberty[TYPICAL]
    check_pins(name, directions, typical["direction"], ("A", "ENB", "Z", "VBIAS"))
    check_area(name, width * height, liberty)

    # Devices named in the design notes
    load, switch, source = circuit.device("MP3"), circuit.device("MN7"), circuit.device("MN5")
    if circuit.device("MP4").w != load.w or circuit.device("MP4").l != load.l:
        raise DatasheetError(f"{name}: the loads MP3 and MP4 differ in size")
    if "nmos" not in switch.model or switch.gate != "en":
        raise DatasheetError(f"{name}: the tail switch MN7 is not an NMOS on en, so the design notes no longer hold")
    if "VSS" not in (switch.drain, switch.source) or "VSS" in (source.drain, source.source):
        raise DatasheetError(f"{name}: the tail switch MN7 does not sit below MN5, so the design notes no longer hold")
    if f"{load.w:.2f} um" not in inputs["header"]:
        raise DatasheetError(f"{name}: the CDL header does not give the reason for {load.w:.2f} um loads")

    pins = (("A", "data input, CMOS levels"), ("ENB", "output enable, active low, CMOS levels"),
            ("Z", "bus output, three-state; capacitance with the driver off"),
            ("VBIAS", "tail bias from zarcol_pfbias"))
    text = f"# {name}\n\n"
    text += (
        f"{name} is a PFSCL tristate buffer for the column bus. It follows topology 3 of \"Bus Implementation "
        "Using New Low Power PFSCL Tristate Buffers\" (Pandey et al., 2016, section 4.2.2), with the enable "
        "switch in the current-source leg. Z = A while ENB is low, and Z floats while ENB is high. A and ENB are "
        "CMOS inputs. Z is driven between VDD and a low level one swing below it, and the tail current that sets "
        "the swing is mirrored from zarcol_pfbias through VBIAS. A disabled buffer draws no tail current. You "
        "must connect VBIAS to the VBIAS pin of a zarcol_pfbias, because the buffer has no bias of its own.\n\n")

    text += "## Design\n\n"
    text += (
        f"The tail switch MN7 is an NMOS ({switch.w:g} um / {switch.l * 1e3:g} nm) driven by the inverse of ENB. "
        f"It sits below the current source MN5 ({source.w:g} um / {source.l:g} um), so its gate sees the full "
        "supply when the buffer is enabled, and zarcol_pfbias carries a copy of it under its diode, so that the "
        "mirror sees the same drop. The paper's PMOS switch does not fit 1.2 V. In the minimum-supply study a "
        "3.6 um sg13_lv_pmos switch with its body at VDD left a swing of 89.4 mV at typ_1p20V_25C, and a 14.4 um "
        "one with its body on its own source still fell to 238 mV at slow_1p08V_125C.\n\n"
        "The cell takes the ten sites of sg13g2_ebufn_2. MN5 keeps W/L = 4 at a short length, so the tail "
        "current that the plain rppd mirror sets spreads over the corners about as far as the load resistance "
        "does, and the swing stays nearly flat from the slow to the fast corner. A bias from a replica of the "
        "load would hold the swing only by moving the tail current as far as the load resistance spreads, and "
        "that took the current below the 30 uA ibias limit at the slow corner. "
        f"The PMOS loads MP3 and MP4 are {load.w:.2f} um wide and {load.l * 1e3:g} nm long. Of the widths tried on "
        "the extracted two-buffer bus with this bias, this one left the larger least margin to the 300 and 500 mV "
        "edges over 30 mismatch samples at the three corners.\n\n")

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
    check_pins(name, directions, typical["direction"], ("VBIAS",))
    check_area(name, width * height, liberty)

    resistors = [device for device in circuit.devices if isinstance(device, cdl.Resistor)]
    diode = circuit.device("MN1")
    if not resistors or diode.gate != "VBIAS" or diode.drain != "VBIAS":
        raise DatasheetError(f"{name}: the CDL is not an rppd chain into a diode on VBIAS")
    sizes = {(resistor.w, resistor.l) for resistor in resistors}
    if len(sizes) != 1:
        raise DatasheetError(f"{name}: the rppd segments differ in size")
    segment_w, segment_l = sizes.pop()
    mirror = inputs["mirror"]
    if (mirror.w, mirror.l) != (diode.w, diode.l):
        raise DatasheetError(f"{name}: the buffer's MN5 is not the size of the diode MN1, so the mirror is not 1:1")
    copy = {device.name: device for device in circuit.devices}.get("MN2")
    if copy is None or copy.gate != "VDD" or diode.source not in (copy.drain, copy.source):
        raise DatasheetError(f"{name}: MN2 is not a switch on VDD under the diode, so the design notes no longer hold")

    text = f"# {name}\n\n"
    text += (
        f"{name} sets the tail current of the PFSCL buffers and has no logic. {count_word(len(resistors))} rppd segments of "
        f"{segment_w:g} um by {segment_l:g} um in series from VDD feed the diode-connected NMOS MN1 "
        f"({diode.w:g} um / {diode.l:g} um), whose gate and drain are VBIAS. Each zarcol_pfbuf_t3_1 mirrors the "
        "reference current 1:1, because its current source MN5 has the diode's size. You connect VBIAS to the "
        "VBIAS pins of the buffers that it biases. The reference current flows for as long as the cell is "
        "supplied.\n\n")

    text += "## Design\n\n"
    text += (
        "The CDL lists every drawn rppd segment, because each one adds its own contact resistance of about "
        "140 ohm. MN2 copies the tail switch of zarcol_pfbuf_t3_1, which sits below MN5 there, so the diode's "
        "source sits where MN5's does. The bias is a plain rppd mirror, not a replica of the buffer's load. A "
        "replica-load bias holds the swing only by moving the tail current as far as the load resistance "
        "spreads over the corners, and that took the current below the 30 uA ibias limit at the slow "
        "corner.\n\n")

    text += "## Pins\n\n" + pins_table((("VBIAS", "bias voltage for the VBIAS pins of the buffers"),), directions, typical)
    text += ("\nVDD and VSS are the supply pins. "
             f"The cell is {width:g} um wide and {height:g} um high, an area of {width * height:.6g} um2.")
    if all(figures["dont_use"] for figures in liberty.values()):
        text += " The Liberty marks it dont_use, so synthesis does not pick it."
    text += "\n\n"

    text += "## Supply current and capacitance\n\n"
    text += "The static supply current is the Liberty leakage divided by the corner's supply.\n\n"
    rows = [corner_row("static supply current", "uA", "supply_ua", liberty, corners),
            ["capacitance of VBIAS", "fF"] + [figure(liberty[corner]["capacitance"]["VBIAS"]) for corner in corners]]
    text += table(["figure", "unit"] + corners, rows)

    text += "\n## Tail current\n\n"
    text += ("The tail current is the supply current of one enabled zarcol_pfbuf_t3_1 on this cell's VBIAS, "
             "measured on the extracted netlists with either level of A.\n\n")
    text += spec_table(BIAS_ROWS, limits, spec, corners)

    text += "\n## Run\n\n" + run_text(inputs["commit"], inputs["values"])
    return page_header(sources) + text


def count_word(count):
    words = ("No", "One", "Two", "Three", "Four", "Five", "Six", "Seven", "Eight", "Nine")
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
    limits = {name: limit_row(rows, name, corners, arguments.limits) for name, _ in BUFFER_ROWS + BIAS_ROWS}
    values = read_values(arguments.values)
    libraries = {corner: Liberty(arguments.liberty / f"zarcol_{corner}.lib") for corner in corners}
    for corner, liberty in libraries.items():
        if abs(liberty.vdd - vdd[corner]) > 1e-9:
            raise DatasheetError(f"{liberty.path} is at {liberty.vdd} V, not the {vdd[corner]} V of {corner}")
    mirror = read_circuit(arguments.cdl / "zarcol_pfbuf_t3_1" / "zarcol_pfbuf_t3_1.cdl", "zarcol_pfbuf_t3_1").device("MN5")

    made = {}
    for name in arguments.cells:
        if name not in CELLS:
            raise DatasheetError(f"no datasheet for {name}")
        lef = arguments.lef / f"{name}.lef"
        schematic = arguments.cdl / name / f"{name}.cdl"
        liberty_names = [shown(library.path) for library in libraries.values()]
        sources = liberty_names + [shown(lef), shown(schematic), shown(arguments.values), shown(arguments.limits)]
        if name == "zarcol_pfbuf_t3_1":
            reader, rows_used, page = buffer_figures, BUFFER_ROWS, buffer_page
        else:
            reader, rows_used, page = bias_figures, BIAS_ROWS, bias_page
        inputs = {
            "liberty": {corner: reader(library, name) for corner, library in libraries.items()},
            "spec": spec_figures(values, limits, [row for row, _ in rows_used], corners, arguments.values),
            "limits": limits,
            "lef": lef_macro(lef, name),
            "circuit": read_circuit(schematic, name),
            "header": header_comment(schematic),
            "mirror": mirror,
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
