"""Verilog models with specify delays from the typical Liberty"""

import argparse
import re
import sys
from pathlib import Path

from zarcol.char.cells import CELLS
from zarcol.char.spice import ROOT, CharError

GENERATOR = "zarcol/verilog.py"
TYPICAL = "typ_1p20V_25C"

# The bus load of the two-buffer bench and the kit's second slew point
SLEW_NS = 0.0966
LOAD_PF = 0.05


def read_groups(text, keyword, name):
    """Body of `keyword (name) { ... }`, matched by braces."""
    match = re.search(rf"\b{keyword}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not match:
        raise CharError(f"no {keyword} ({name}) in the Liberty")
    depth, position = 1, match.end()
    while depth:
        if position >= len(text):
            raise CharError(f"{keyword} ({name}) is not closed")
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    return text[match.end():position - 1]


def timing_groups(pin_text):
    """(related pin, timing type, body) of each timing group of a pin."""
    found = []
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
        depth, position = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(pin_text[position], 0)
            position += 1
        body = pin_text[match.end():position - 1]
        related = re.search(r'related_pin\s*:\s*"(\w+)"', body)
        kind = re.search(r"timing_type\s*:\s*(\w+)", body)
        if not related or not kind:
            raise CharError("a timing group has no related_pin or timing_type")
        found.append((related.group(1), kind.group(1), body))
    return found


def table_value(body, kind, indices, slew_ns, load_pf):
    """Entry of a delay table at one slew and load, which must be grid points."""
    match = re.search(rf"\b{kind}\s*\(\s*\w+\s*\)\s*\{{\s*values\s*\(\s*(.*?)\)\s*;", body, re.DOTALL)
    if not match:
        raise CharError(f"no {kind} table")
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]
    slews, loads = indices
    for axis, value in ((slews, slew_ns), (loads, load_pf)):
        if not any(abs(point - value) < 1e-9 for point in axis):
            raise CharError(f"{value} is not a grid point of {axis}")
    i = min(range(len(slews)), key=lambda k: abs(slews[k] - slew_ns))
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - load_pf))
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharError(f"the {kind} table is not {len(slews)} by {len(loads)}")
    return rows[i][j]


def template_indices(text, template):
    body = read_groups(text, "lu_table_template", template)
    axes = []
    for key in ("index_1", "index_2"):
        match = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', body)
        if not match:
            raise CharError(f"template {template} has no {key}")
        axes.append([float(word) for word in match.group(1).split(",")])
    return axes


def delays(text, cell):
    """Specify delays in ns, keyed by related pin."""
    cell_text = read_groups(text, "cell", cell.name)
    pin_text = read_groups(cell_text, "pin", cell.output)
    template = re.search(r"cell_rise\s*\(\s*(\w+)\s*\)", pin_text)
    if not template:
        raise CharError(f"{cell.name} has no cell_rise table")
    indices = template_indices(text, template.group(1))
    found = {}
    for related, kind, body in timing_groups(pin_text):
        rise = table_value(body, "cell_rise", indices, SLEW_NS, LOAD_PF)
        fall = table_value(body, "cell_fall", indices, SLEW_NS, LOAD_PF)
        found[(related, kind)] = (rise, fall)
    return found


def specify(cell, found):
    lines = []
    for input_pin in cell.inputs:
        if (input_pin, "combinational") in found:
            rise, fall = found[(input_pin, "combinational")]
            lines.append(f"    ({input_pin} => {cell.output}) = ({rise:.4f}, {fall:.4f});")
    if cell.three_state:
        enable = found.get((cell.three_state, "three_state_enable"))
        disable = found.get((cell.three_state, "three_state_disable"))
        if not enable or not disable:
            raise CharError(f"{cell.name} lacks an enable or a disable arc")

        # Order: 0-1, 1-0, 0-z, z-1, 1-z, z-0
        values = (enable[0], enable[1], disable[0], enable[0], disable[1], enable[1])
        if min(enable) < 0:
            raise CharError(f"{cell.name} has a negative enable time at the specify point")
        if min(disable) < 0:
            lines.append("    // Z starts to leave its level before ENB reaches half the supply, and Verilog")
            lines.append("    // has no negative delay, so such a disable time is given as 0")
        values = tuple(max(value, 0.0) for value in values)
        lines.append(f"    ({cell.three_state} => {cell.output}) = ({', '.join(f'{value:.4f}' for value in values)});")
    for line in lines:
        if "=>" in line and re.search(r"-\d", line.split("=", 1)[1]):
            raise CharError(f"{cell.name} has a negative specify delay: {line.strip()}")
    return lines


def model(cell, liberty_text, liberty_name):
    ports = [port for port in cell.ports if port not in ("VDD", "VSS")]
    lines = [f"// Generated by {GENERATOR} from {liberty_name}; do not edit.",
             "`timescale 1ns/1ps", f"module {cell.name} ({', '.join(ports)});"]
    for port in ports:
        direction = "output" if port == cell.output or (cell.kind == "bias" and port == cell.bias_pin) else "input"
        lines.append(f"  {direction} {port};")
    if cell.rtl:
        lines += ["", f"  {cell.rtl}"]
    if cell.output:
        lines += ["", "  specify"] + specify(cell, delays(liberty_text, cell)) + ["  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zarcol.verilog")
    parser.add_argument("--liberty", type=Path, default=ROOT / "views" / "lib" / f"zarcol_{TYPICAL}.lib")
    parser.add_argument("--out", type=Path, default=ROOT / "cells")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.liberty.exists():
            raise CharError(f"no Liberty {arguments.liberty}")
        text = arguments.liberty.read_text()
        for name in arguments.cells:
            target = arguments.out / name / f"{name}.v"
            target.parent.mkdir(parents=True, exist_ok=True)
            try:
                shown = arguments.liberty.resolve().relative_to(ROOT)
            except ValueError:
                shown = arguments.liberty
            target.write_text(model(CELLS[name], text, shown))
            print(f"wrote {target}")
    except CharError as error:
        print(f"zarcol.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
