"""Liberty writer for zarcol.char results"""

import argparse
import json
import re
import sys
from fractions import Fraction
from pathlib import Path

from zarcol.char.cells import BUS_LOADS_PF, BUS_LOW_SHARE, CELLS, CMOS_LOADS_PF, SLEWS_NS
from zarcol.char.spice import ROOT, CharError, load_corners

GENERATOR = "zarcol/liberty.py"
TABLE_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Table templates by kind of output, with their slews and loads
TEMPLATES = {"bus_delay": (SLEWS_NS, BUS_LOADS_PF), "bus_energy": (SLEWS_NS, BUS_LOADS_PF),
             "cmos_delay": (SLEWS_NS, CMOS_LOADS_PF)}
DELAY_TEMPLATE = {"pfscl_tristate": "bus_delay", "receiver": "cmos_delay"}
BUS_LOW_TEXT = str(Fraction(BUS_LOW_SHARE).limit_denominator(64))


def lef_area(path):
    """Area in um2 from the SIZE statement of a one-macro LEF."""
    text = Path(path).read_text()
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharError(f"{path} has no SIZE statement")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def number(value, scale=1.0):
    if value is None:
        raise CharError("a table entry is missing")
    return f"{value * scale:.6g}"


def index(values):
    return '"' + ", ".join(f"{value:.6g}" for value in values) + '"'


def table(kind, template, values, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "' + ", ".join(number(value, scale) for value in row) + '"' for row in values)
    return f"{pad}{kind} ({template}) {{\n{pad}  values ( \\\n{rows} );\n{pad}}}\n"


def check_tables(record, arc):
    """Every table of an arc is full and its delays and slews are finite."""
    if arc not in record:
        raise CharError(f"{record['cell']} at {record['corner']} has no {arc} results")
    for key in TABLE_KEYS:
        values = record[arc].get(key)
        if not values or len(values) != len(record["slews_ns"]) or any(len(row) != len(record["loads_pf"]) for row in values):
            raise CharError(f"{record['cell']} {record['corner']} {arc} {key} is not a full table")
        if key.endswith("transition") and any(value is None or value <= 0 for row in values for value in row):
            raise CharError(f"{record['cell']} {record['corner']} {arc} {key} holds a slew of zero or less")


def mean(values):
    values = list(values)
    if not values:
        raise CharError("no values to average")
    return sum(values) / len(values)


def timing_group(related, sense, kind, tables, template):
    text = (f"      timing () {{\n        related_pin : \"{related}\";\n"
            f"        timing_sense : {sense};\n        timing_type : {kind};\n")
    for key in TABLE_KEYS:
        text += table(key, template, tables[key], 1e9, 8)
    return text + "      }\n"


def power_group(related, tables, template):
    text = f"      internal_power () {{\n        related_pin : \"{related}\";\n"
    text += table("rise_power", template, tables["rise_energy"], 1e12, 8)
    text += table("fall_power", template, tables["fall_energy"], 1e12, 8)
    return text + "      }\n"


def greatest(values):
    """Largest of the values measured in each side state, the worst load for the driving net."""
    values = list(values)
    if not values or any(value is None or value != value for value in values):
        raise CharError(f"no usable capacitance among {values}")
    return max(values)


def small_signal(record, pin):
    """Mean AC capacitance of a bias pin from a record."""
    found = record["capacitance"].get(pin, {}).get("small_signal")
    if not found:
        raise CharError(f"{record['cell']} at {record['corner']} has no small-signal capacitance of {pin}")
    return mean(found)


def bias_pins(cell, record, direction):
    return "".join(f"    pin ({pin}) {{\n      direction : {direction};\n"
                   f"      capacitance : {number(small_signal(record, pin), 1e12)};\n    }}\n"
                   for pin in cell.bias_pins)


def input_pin(name, capacitance, slews):
    rise, fall = greatest(capacitance["rise"]), greatest(capacitance["fall"])
    return (f"    pin ({name}) {{\n      direction : input;\n"
            f"      capacitance : {number(max(rise, fall), 1e12)};\n"
            f"      rise_capacitance : {number(rise, 1e12)};\n"
            f"      fall_capacitance : {number(fall, 1e12)};\n"
            f"      max_transition : {slews[-1]:.6g};\n    }}\n")


def buffer_cell(cell, record, area):
    check_tables(record, "a_z")
    check_tables(record, "enable")
    check_tables(record, "disable")
    capacitance = record["capacitance"]
    leakage = record["levels"]["leakage"]
    text = f"  cell ({cell.name}) {{\n    area : {area:.6g};\n"
    text += f"    cell_leakage_power : {number(mean(leakage.values()), 1e9)};\n"
    for when, value in leakage.items():
        text += f"    leakage_power () {{\n      value : {number(value, 1e9)};\n      when : \"{when}\";\n    }}\n"
    for pin in cell.inputs:
        text += input_pin(pin, capacitance[pin], record["slews_ns"])
    text += bias_pins(cell, record, "input")
    output = greatest(capacitance[cell.output]["rise"] + capacitance[cell.output]["fall"])
    text += (f"    pin ({cell.output}) {{\n      direction : output;\n      function : \"{cell.function}\";\n"
             f"      three_state : \"{cell.three_state}\";\n"
             f"      max_capacitance : {record['loads_pf'][-1]:.6g};\n      capacitance : {number(output, 1e12)};\n")
    text += timing_group(cell.function, "positive_unate", "combinational", record["a_z"], "bus_delay")
    text += timing_group(cell.three_state, "negative_unate", "three_state_enable", record["enable"], "bus_delay")
    text += timing_group(cell.three_state, "positive_unate", "three_state_disable", record["disable"], "bus_delay")
    text += power_group(cell.function, record["a_z"], "bus_energy")
    text += power_group(cell.three_state, record["enable"], "bus_energy")
    return text + "    }\n  }\n"


def charge_capacitance(record, pin):
    """Rise and fall capacitance of a pin from its charge runs."""
    found = record["capacitance"].get(pin, {})
    if not found.get("rise") or not found.get("fall"):
        raise CharError(f"{record['cell']} at {record['corner']} has no rise and fall capacitance of {pin}")
    return found


def receiver_cell(cell, record, area):
    check_tables(record, "a_y")
    leakage = record["levels"]["leakage"]
    text = (f"  cell ({cell.name}) {{\n"
            "    /* The receiver draws a static supply current, so its leakage is its static supply power */\n"
            f"    area : {area:.6g};\n"
            f"    cell_leakage_power : {number(mean(leakage.values()), 1e9)};\n")
    for when, value in leakage.items():
        text += f"    leakage_power () {{\n      value : {number(value, 1e9)};\n      when : \"{when}\";\n    }}\n"
    text += input_pin(cell.inputs[0], charge_capacitance(record, cell.inputs[0]), record["slews_ns"])
    text += bias_pins(cell, record, "input")
    text += (f"    pin ({cell.output}) {{\n      direction : output;\n      function : \"{cell.function}\";\n"
             f"      max_capacitance : {record['loads_pf'][-1]:.6g};\n")
    text += timing_group(cell.function, "positive_unate", "combinational", record["a_y"], DELAY_TEMPLATE[cell.kind])
    return text + "    }\n  }\n"


def keeper_cell(cell, record, area):
    """No logic: one inout pin, its capacitance and the supply power with it high and low."""
    leakage = record["levels"]["leakage"]
    pin = cell.inouts[0]
    capacitance = charge_capacitance(record, pin)
    value = greatest(capacitance["rise"] + capacitance["fall"])
    text = (f"  cell ({cell.name}) {{\n"
            f"    /* Leakage with {pin} low is the keeper's static supply power at the bus low level */\n"
            f"    area : {area:.6g};\n    dont_use : true;\n"
            f"    cell_leakage_power : {number(mean(leakage.values()), 1e9)};\n")
    for when, power in leakage.items():
        text += f"    leakage_power () {{\n      value : {number(power, 1e9)};\n      when : \"{when}\";\n    }}\n"
    text += f"    pin ({pin}) {{\n      direction : inout;\n      capacitance : {number(value, 1e12)};\n    }}\n"
    return text + "  }\n"


def bias_cell(cell, record, area):
    leakage = record["levels"]["leakage"][""]
    return (f"  cell ({cell.name}) {{\n    area : {area:.6g};\n    dont_use : true;\n"
            f"    cell_leakage_power : {number(leakage, 1e9)};\n" + bias_pins(cell, record, "output") + "  }\n")


def templates():
    text = ""
    for name, (slews, loads) in TEMPLATES.items():
        kind = "power_lut_template" if name.endswith("energy") else "lu_table_template"
        variable = "input_transition_time" if name.endswith("energy") else "input_net_transition"
        text += (f"  {kind} ({name}) {{\n    variable_1 : {variable};\n"
                 f"    variable_2 : total_output_net_capacitance;\n    index_1 ({index(slews)});\n"
                 f"    index_2 ({index(loads)});\n  }}\n")
    return text


def library(corner, records, areas):
    text = (f"/* Generated by {GENERATOR} from zarcol.char results; do not edit. */\n"
            f"/* Bus pin delays and slews are taken at the mid-swing of the pin's own levels. */\n")
    for name in records:
        if CELLS[name].kind == "receiver":
            text += f"/* A of {name} swings from {BUS_LOW_TEXT} of the supply to the supply. */\n"
    text += (f"library (zarcol_{corner['name']}) {{\n"
            "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
            "  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n"
            "  voltage_unit : \"1V\";\n  default_fanout_load : 1;\n"
            "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n"
            "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
            "  slew_derate_from_library : 1;\n"
            "  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n"
            "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n"
            f"  nom_process : 1;\n  nom_temperature : {corner['temp']:g};\n  nom_voltage : {corner['vdd']:g};\n"
            f"  operating_conditions ({corner['name']}) {{\n    process : 1;\n"
            f"    temperature : {corner['temp']:g};\n    voltage : {corner['vdd']:g};\n  }}\n"
            f"  default_operating_conditions : {corner['name']};\n" + templates())
    writers = {"bias": bias_cell, "pfscl_tristate": buffer_cell, "receiver": receiver_cell, "keeper": keeper_cell}
    for name, record in records.items():
        cell = CELLS[name]
        if cell.kind in DELAY_TEMPLATE:
            slews, loads = TEMPLATES[DELAY_TEMPLATE[cell.kind]]
            if record["slews_ns"] != list(slews) or record["loads_pf"] != list(loads):
                raise CharError(f"{name} at {corner['name']} has other index points than the library's "
                                f"{DELAY_TEMPLATE[cell.kind]} template")
        if abs(record["vdd"] - corner["vdd"]) > 1e-9 or abs(record["temp"] - corner["temp"]) > 1e-9:
            raise CharError(f"{name} was characterised at {record['vdd']} V and {record['temp']} C, not at {corner['name']}")
        text += writers[cell.kind](cell, record, areas[name])
    return text + "}\n"


def write(cells, corners, results, lef_folder, out):
    corner_data = load_corners()
    out.mkdir(parents=True, exist_ok=True)
    areas = {name: lef_area(lef_folder / f"{name}.lef") for name in cells}
    for corner in corners:
        records = {}
        for name in cells:
            path = results / corner / f"{name}.json"
            if not path.exists():
                raise CharError(f"no characterisation record {path}")
            try:
                records[name] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise CharError(f"{path} is not JSON: {error}") from None
        target = out / f"zarcol_{corner}.lib"
        target.write_text(library(corner_data[corner], records, areas))
        print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zarcol.liberty")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(load_corners()))
    parser.add_argument("--results", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.cells, arguments.corners, arguments.results, arguments.lef, arguments.out)
    except CharError as error:
        print(f"zarcol.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
