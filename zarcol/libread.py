"""Liberty reader"""

import math
import re
from pathlib import Path

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW", "voltage_unit": "1V"}
TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
PUNCTUATION = set("(){}:;,")


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names, line):
        self.kind = kind
        self.names = names
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"


def tokens(text, path):
    """(token, line) pairs with comments and line continuations taken out."""
    if text.count("/*") != text.count("*/"):
        raise LibertyError(f"{path}: a comment is not closed")
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        position = 0
        for match in TOKEN.finditer(line):
            if line[position:match.start()].strip():
                raise LibertyError(f"{path} line {number}: cannot read '{line[position:match.start()].strip()}'")
            found.append((match.group(0), number))
            position = match.end()
        if line[position:].strip():
            raise LibertyError(f"{path} line {number}: cannot read '{line[position:].strip()}'")
    return found


def word(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text, path):
    """Top-level groups of a Liberty text."""
    stream = tokens(text, path)
    top = Group("", [], 0)
    stack = [top]
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            inside = stack[-1].title if len(stack) > 1 else "the top level"
            raise LibertyError(f"{path}: the file ends inside {inside}")
        token, line = stream[position]
        if expected and token != expected:
            raise LibertyError(f"{path} line {line}: '{expected}' expected, found '{token}'")
        position += 1
        return token, line

    while position < len(stream):
        token, line = take()
        if token == "}":
            if len(stack) == 1:
                raise LibertyError(f"{path} line {line}: '}}' closes no group")
            stack.pop()
            continue
        if token in PUNCTUATION:
            raise LibertyError(f"{path} line {line}: a name expected, found '{token}'")
        name = token
        mark, _ = take()

        # Simple attribute
        if mark == ":":
            value, _ = take()
            if value in PUNCTUATION:
                raise LibertyError(f"{path} line {line}: {name} has no value")
            take(";")
            stack[-1].simple.setdefault(name, []).append(word(value))
            continue
        if mark != "(":
            raise LibertyError(f"{path} line {line}: ':' or '(' expected after {name}, found '{mark}'")

        # Group or complex attribute
        arguments = []
        while True:
            value, argument_line = take()
            if value == ")":
                break
            if value == ",":
                continue
            if value in PUNCTUATION:
                raise LibertyError(f"{path} line {argument_line}: '{value}' inside the arguments of {name}")
            arguments.append(word(value))
        mark, mark_line = take()
        if mark == "{":
            group = Group(name, arguments, line)
            stack[-1].groups.append(group)
            stack.append(group)
        elif mark == ";":
            stack[-1].complex.setdefault(name, []).append(arguments)
        else:
            raise LibertyError(f"{path} line {mark_line}: '{{' or ';' expected after {name} (...), found '{mark}'")
    if len(stack) > 1:
        raise LibertyError(f"{path}: {stack[-1].title} from line {stack[-1].line} is not closed")
    return top.groups


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what} is not finite: '{text}'")
    return value


class Liberty:
    def __init__(self, path, text=None):
        self.path = Path(path)
        if text is None:
            if not self.path.is_file():
                raise LibertyError(f"no Liberty {self.path}")
            try:
                text = self.path.read_text()
            except UnicodeDecodeError as error:
                raise LibertyError(f"{self.path} is not a text file ({error})") from None
        groups = parse_liberty(text, self.path)
        if len(groups) != 1 or groups[0].kind != "library":
            raise LibertyError(f"{self.path} does not hold exactly one library group")
        self.library = groups[0]
        for key, unit in UNITS.items():
            if self.attribute(self.library, key) != unit:
                raise LibertyError(f"{self.path}: {key} is not {unit}")
        if self.library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise LibertyError(f"{self.path}: capacitive_load_unit is not (1,pf)")
        self.vdd = self.value(self.library, "nom_voltage")

    def where(self, group):
        return f"{self.path}: {group.title} (line {group.line})"

    def attribute(self, group, name):
        values = group.simple.get(name, [])
        if len(values) != 1:
            raise LibertyError(f"{self.where(group)} has {len(values)} {name} attributes, not one")
        return values[0]

    def value(self, group, name):
        return number(self.attribute(group, name), f"{self.where(group)} {name}")

    def group(self, parent, kind, name=None, related=None, timing_type=None):
        found = []
        for group in parent.groups:
            if group.kind != kind or (name is not None and group.names != [name]):
                continue
            if related is not None and group.simple.get("related_pin") != [related]:
                continue
            if timing_type is not None and group.simple.get("timing_type") != [timing_type]:
                continue
            found.append(group)
        label = f"{kind} ({name or ''})" + (f" from {related}, {timing_type}" if related else "")
        if not found:
            raise LibertyError(f"{self.where(parent)} has no {label}")
        if len(found) > 1:
            raise LibertyError(f"{self.where(parent)} has {len(found)} groups {label}")
        return found[0]

    def cell(self, name):
        return self.group(self.library, "cell", name)

    def axis(self, group, key):
        lists = group.complex.get(key, [])
        if len(lists) != 1 or len(lists[0]) != 1:
            raise LibertyError(f"{self.where(group)} has no single {key}")
        return [number(item.strip(), f"{self.where(group)} {key}") for item in lists[0][0].split(",")]

    def table(self, parent, kind, slew_ns, load_pf):
        """Entry of a two-index table at a slew and a load that must both be grid points."""
        table = self.group(parent, kind)
        if len(table.names) != 1:
            raise LibertyError(f"{self.where(table)} names no template")
        template = next((group for group in self.library.groups
                         if group.kind in ("lu_table_template", "power_lut_template") and group.names == table.names), None)
        if template is None:
            raise LibertyError(f"{self.where(table)}: no template {table.names[0]} in the library")
        if (self.attribute(template, "variable_1") != "input_net_transition"
                or self.attribute(template, "variable_2") != "total_output_net_capacitance"):
            raise LibertyError(f"{self.where(template)} is not indexed by input slew and then load")
        slews = self.axis(table, "index_1") if "index_1" in table.complex else self.axis(template, "index_1")
        loads = self.axis(table, "index_2") if "index_2" in table.complex else self.axis(template, "index_2")
        lists = table.complex.get("values", [])
        if len(lists) != 1:
            raise LibertyError(f"{self.where(table)} has no single values attribute")
        rows = [[number(item.strip(), f"{self.where(table)} values") for item in row.split(",")] for row in lists[0]]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"{self.where(table)} is not {len(slews)} by {len(loads)}")
        i = grid_point(slews, slew_ns, self.where(table))
        j = grid_point(loads, load_pf, self.where(table))
        return rows[i][j]


def grid_point(axis, value, where):
    for index, point in enumerate(axis):
        if abs(point - value) < 1e-9:
            return index
    raise LibertyError(f"{where}: {value} is not a grid point of {axis}")
