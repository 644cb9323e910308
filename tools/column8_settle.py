# column8 ripple settling time

import argparse
import hashlib
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
OWN_LIB = ROOT / "views/lib/zarcol_slow_1p08V_125C.lib"
ODB = ROOT / "build/column8/final/6_final.odb"
SDC = ROOT / "block/column8/column8.sdc"
RCX_RULES = FLOW_HOME / "platforms/ihp-sg13g2/rcx_patterns.rules"
CORNER = "slow_1p08V_125C"

PIXELS = 8
EDGES = ("rise", "fall")
LIMIT = 0.15
FLOP = re.compile(r"^sg13g2_df\w+$")

STA_SCRIPT = """
read_liberty {kit_lib}
read_liberty {own_lib}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file {rules}

# STA reads the extracted parasitics only through SPEF
write_spef {spef}
read_spef {spef}
puts "SETTLE ANNOTATION"
report_parasitic_annotation -report_unannotated
puts "SETTLE ANNOTATION END"

# The SDC bounds each hit clock against CLK with -ignore_clock_latency, which leaves the ripple
# itself out of the arrival. Lift that bound here, so the path counts from the HIT edge.
unset_path_exceptions -setup -from [get_clocks HIT*] -to [get_clocks CLK]

for {{set pixel 0}} {{$pixel < {pixels}}} {{incr pixel}} {{
  set pin [get_pins "g_pixel\\\\\\[$pixel\\\\\\].u_pixel.g_driver\\\\\\[3\\\\\\].u_driver/A"]
  foreach edge {{rise fall}} {{
    puts "SETTLE PATH $pixel $edge"
    report_checks -path_delay max -${{edge}}_through $pin -format full_clock_expanded \\
      -fields {{slew cap input_pins fanout}} -digits 4
  }}
}}
puts "SETTLE END"
"""

NUMBER = r"-?\d+\.\d+"
PIN_ROW = re.compile(rf"^\s*((?:{NUMBER}|\d+)(?:\s+{NUMBER})*)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
CLOCK_ROW = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)\s*$")
LATENCY_ROW = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock source latency\s*$")
ARRIVAL_ROW = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$")
HEADER_LINES = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): "
                          r"|^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$|^-+$")


class SettleError(Exception):
    pass


# Static timing

class Row:
    """One pin of a reported path."""

    def __init__(self, pin, cell, edge, slew, delay, time, load=None):
        self.pin = pin
        self.cell = cell
        self.edge = edge
        self.slew = slew
        self.delay = delay
        self.time = time
        self.load = load

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else None

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1] if "/" in self.pin else self.pin


def driver_pin(pixel):
    return f"g_pixel[{pixel}].u_pixel.g_driver[3].u_driver/A"


def parse_path(text, where):
    """Read the launch path of one full_clock_expanded report, up to the data arrival time."""
    if "No paths found" in text:
        raise SettleError(f"{where}: no path found")
    if "Startpoint:" not in text:
        raise SettleError(f"{where}: no path report")
    rows = []
    arrived = False
    for line in text.splitlines():
        if not line.strip() or HEADER_LINES.match(line) or CLOCK_ROW.match(line) or LATENCY_ROW.match(line):
            continue
        if ARRIVAL_ROW.match(line):
            arrived = True
            break
        match = PIN_ROW.match(line)
        if not match:
            raise SettleError(f"{where}: line not understood: {line.strip()}")
        numbers, edge, pin, cell = match.groups()
        values = numbers.split()
        if len(values) == 5:
            rows.append(Row(pin, cell, edge, float(values[2]), float(values[3]), float(values[4]), float(values[1])))
        elif len(values) == 3:
            rows.append(Row(pin, cell, edge, *map(float, values)))
        else:
            raise SettleError(f"{where}: line not understood: {line.strip()}")
    if not arrived:
        raise SettleError(f"{where}: the path ends before its data arrival time")
    return rows


def unannotated(text, source):
    """Driver pins that the parasitics leave out."""
    match = re.search(r"^SETTLE ANNOTATION\n(.*?)^SETTLE ANNOTATION END$", text, re.M | re.S)
    if not match:
        raise SettleError(f"{source}: no parasitic annotation report")
    pins = set()
    counted = 0
    for line in match.group(1).splitlines():
        if re.match(r"^Found \d+ (partially )?unannotated drivers\.$", line):
            counted += 1
        elif line.startswith(" ") and len(line.split()) == 1:
            pins.add(line.strip())
        elif line.strip():
            raise SettleError(f"{source}: annotation line not understood: {line.strip()}")
    if counted != 2:
        raise SettleError(f"{source}: the parasitic annotation report is incomplete")
    return pins


def split_sections(text, source):
    """The report of each pixel and edge, keyed by (pixel, edge)."""
    if "SETTLE END" not in text:
        raise SettleError(f"{source}: the STA script ended early")
    text = text[:text.index("SETTLE END")]
    parts = re.split(r"^SETTLE PATH (\S+) (\S+)$", text, flags=re.M)
    sections = {}
    for index in range(1, len(parts), 3):
        pixel, edge, body = parts[index], parts[index + 1], parts[index + 2]
        if not pixel.isdigit() or edge not in EDGES:
            raise SettleError(f"{source}: section not understood: SETTLE PATH {pixel} {edge}")
        key = (int(pixel), edge)
        if key in sections:
            raise SettleError(f"{source}: pixel {pixel} {edge} reported twice")
        sections[key] = body
    for pixel in range(PIXELS):
        for edge in EDGES:
            if (pixel, edge) not in sections:
                raise SettleError(f"{source}: no report for pixel {pixel} {edge}")
    return sections


class Arc:
    """One cell arc of the path, with what STA gives for it."""

    def __init__(self, start, end):
        self.instance = start.instance
        self.cell = start.cell
        self.related = start.port
        self.pin = end.port
        self.slew = start.slew
        self.load = end.load
        self.edge = end.edge
        self.sta = end.delay
        self.liberty = None

    @property
    def name(self):
        return f"{self.instance} {self.related}->{self.pin}"


def path_arcs(rows, pixel, where):
    """Cut the path into cell arcs, from HIT[pixel] to the last counter bit's driver input."""
    if not rows or rows[0].pin != f"HIT[{pixel}]" or rows[0].cell != "in":
        raise SettleError(f"{where}: the path does not start at HIT[{pixel}]")
    ends = [index for index, row in enumerate(rows) if row.pin == driver_pin(pixel)]
    if not ends:
        raise SettleError(f"{where}: the path does not reach {driver_pin(pixel)}")
    rows = rows[:ends[0] + 1]

    # pair each input pin with the output pin of the same instance
    arcs = []
    index = 1
    while index < len(rows) - 1:
        start, end = rows[index], rows[index + 1]
        if start.instance is None or start.instance != end.instance or end.load is None:
            raise SettleError(f"{where}: no cell arc at {start.pin}")
        arcs.append(Arc(start, end))
        index += 2
    if index != len(rows) - 1:
        raise SettleError(f"{where}: the path ends inside a cell")
    return rows, arcs


def check_stages(arcs, pixel, where):
    """The clock gate, four flip-flops and three ripple buffers, in their order."""
    prefix = f"g_pixel[{pixel}].u_pixel."
    stages = []
    for arc in arcs:
        gate = arc.cell == "sg13g2_lgcp_1" and arc.instance == prefix + "u_gate"
        if gate and (arc.related, arc.pin) == ("CLK", "GCLK"):
            stages.append("gate")
        elif FLOP.match(arc.cell) and arc.related == "CLK" and arc.pin in ("Q", "Q_N"):
            stages.append("flip-flop")
        elif arc.instance.startswith(prefix + "g_stage[") and arc.instance.endswith("].g_ripple.u_ripple"):
            stage = arc.instance[len(prefix + "g_stage["):-len("].g_ripple.u_ripple")]
            stages.append(f"u_ripple {stage}")
    expected = ["gate", "flip-flop", "u_ripple 0", "flip-flop", "u_ripple 1", "flip-flop", "u_ripple 2", "flip-flop"]
    if stages != expected:
        flops = stages.count("flip-flop")
        raise SettleError(f"{where}: stages on the path are {', '.join(stages) or 'none'} "
                          f"({flops} flip-flops), expected {', '.join(expected)}")


class SettlePath:
    """The settling path of one pixel and edge."""

    def __init__(self, pixel, edge, rows, arcs):
        self.pixel = pixel
        self.edge = edge
        self.rows = rows
        self.arcs = arcs
        self.settling = rows[-1].time - (rows[0].time - rows[0].delay)
        self.summed = None

    @property
    def ratio(self):
        return self.settling / self.summed


def read_paths(text, source):
    """Every pixel's settling paths from the STA output."""
    sections = split_sections(text, source)
    missing = unannotated(text, source)
    paths = []
    for (pixel, edge), body in sorted(sections.items()):
        where = f"{source}: pixel {pixel} {edge}"
        rows, arcs = path_arcs(parse_path(body, where), pixel, where)
        check_stages(arcs, pixel, where)
        bare = [row.pin for row in rows if row.load is not None and row.pin in missing]
        if bare:
            raise SettleError(f"{where}: no parasitics on the nets of {', '.join(bare)}")
        paths.append(SettlePath(pixel, edge, rows, arcs))
    return paths


def run_sta(odb=ODB, openroad="openroad", timeout=600, kit_lib=KIT_LIB, own_lib=OWN_LIB, sdc=SDC, rules=RCX_RULES):
    """Run the STA session on the routed database and return what it prints."""
    for path, what in ((odb, "database"), (kit_lib, "kit Liberty"), (own_lib, "own Liberty"), (sdc, "SDC"),
                       (rules, "extraction rules")):
        if not Path(path).is_file():
            raise SettleError(f"{what} {path} not found")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "settle.tcl"
        script.write_text(STA_SCRIPT.format(kit_lib=kit_lib, own_lib=own_lib, odb=odb, sdc=sdc, rules=rules,
                                            spef=Path(folder) / "column8.spef", pixels=PIXELS))
        try:
            result = subprocess.run([openroad, "-no_splash", "-no_init", "-exit", str(script)],
                                    capture_output=True, text=True, timeout=timeout, cwd=ROOT)
        except FileNotFoundError:
            raise SettleError(f"{openroad} not found") from None
        except subprocess.TimeoutExpired:
            raise SettleError(f"database {odb}: openroad did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", output, re.M):
        tail = output.strip().splitlines()[-3:]
        raise SettleError(f"database {odb}: openroad exited with {result.returncode}: " + " | ".join(tail))
    return output


# Liberty

TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([A-Za-z0-9_.+\-!*&|\[\]]+)|([(){}:;,])', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]


def tokens(text, source):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise SettleError(f"{source}: Liberty not understood near line {line}")
        position = match.end()
        if match.group(1) is not None:
            yield ("word", match.group(1).replace("\\\n", ""))
        elif match.group(2) is not None:
            yield ("word", match.group(2))
        elif match.group(3) is not None:
            yield ("mark", match.group(3))


def parse_liberty(text, source):
    """Parse Liberty text into nested groups under a root."""
    stream = list(tokens(text, source))
    root = Group("root", [])
    stack = [root]
    index = 0

    def fail(message):
        raise SettleError(f"{source}: Liberty not understood: {message}")

    while index < len(stream):
        kind, value = stream[index]
        if (kind, value) == ("mark", "}"):
            if len(stack) == 1:
                fail("unmatched }")
            stack.pop()
            index += 1
            continue
        if kind != "word" or index + 1 >= len(stream):
            fail(f"unexpected {value!r}")
        mark = stream[index + 1]
        if mark == ("mark", ":"):
            if index + 2 >= len(stream) or stream[index + 2][0] != "word":
                fail(f"attribute {value} without a value")
            stack[-1].attrs[value] = stream[index + 2][1]
            index += 3
            if index < len(stream) and stream[index] == ("mark", ";"):
                index += 1
            continue
        if mark != ("mark", "("):
            fail(f"unexpected {mark[1]!r} after {value}")
        args = []
        index += 2
        while index < len(stream) and stream[index] != ("mark", ")"):
            if stream[index][0] == "word":
                args.append(stream[index][1])
            elif stream[index] != ("mark", ","):
                fail(f"unexpected {stream[index][1]!r} in the arguments of {value}")
            index += 1
        if index >= len(stream):
            fail(f"{value} has no closing )")
        index += 1
        if index < len(stream) and stream[index] == ("mark", "{"):
            group = Group(value, args)
            stack[-1].groups.append(group)
            stack.append(group)
            index += 1
        else:
            stack[-1].attrs.setdefault(value, args)
            if index < len(stream) and stream[index] == ("mark", ";"):
                index += 1
    if len(stack) != 1:
        fail("a group is not closed")
    return root


def block_of(text, start):
    """The text from start up to the brace that closes the group opened there."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    return None


class Liberty:
    """The cells of one Liberty file, parsed when first asked for."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SettleError(f"Liberty {self.path} not found")
        self.text = self.path.read_text(errors="replace")
        if not re.search(r"^\s*library\s*\(", self.text, re.M):
            raise SettleError(f"{self.path}: no library group")
        if not re.search(r'time_unit\s*:\s*"1ns"', self.text):
            raise SettleError(f"{self.path}: time unit is not 1ns")
        if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", self.text):
            raise SettleError(f"{self.path}: capacitance unit is not 1 pF")
        self.templates = {}
        for match in re.finditer(r"lu_table_template\s*\(\s*(\w+)\s*\)\s*\{", self.text):
            group = parse_liberty(block_of(self.text, match.start()), self.path).groups[0]
            self.templates[group.args[0]] = group
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', self.text, re.M)
            if not match:
                self.cells[name] = None
            else:
                block = block_of(self.text, match.start())
                if block is None:
                    raise SettleError(f"{self.path}: cell {name} is not closed")
                self.cells[name] = parse_liberty(block, self.path).groups[0]
        return self.cells[name]


def numbers(text):
    return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]


def interpolate(axis, value):
    """Segment and fraction of value on an axis, extrapolated beyond its ends."""
    if len(axis) == 1:
        return 0, 0.0
    segment = 0
    while segment < len(axis) - 2 and value > axis[segment + 1]:
        segment += 1
    low, high = axis[segment], axis[segment + 1]
    return segment, (value - low) / (high - low)


def table_value(table, template, slew, load, where):
    """Look up a delay table at an input slew and output load."""
    index_1 = table.attrs.get("index_1", template.attrs.get("index_1") if template else None)
    index_2 = table.attrs.get("index_2", template.attrs.get("index_2") if template else None)
    values = table.attrs.get("values")
    if values is not None and table.args == ["scalar"]:
        return numbers(values[0])[0]
    if values is None or index_1 is None:
        raise SettleError(f"{where}: table without index or values")
    variables = [template.attrs.get("variable_1"), template.attrs.get("variable_2")] if template else [None, None]
    rows = [numbers(row) for row in values]
    axis_1 = numbers(index_1[0])
    axis_2 = numbers(index_2[0]) if index_2 else None

    # one axis or two, in either order
    points = {"input_net_transition": slew, "total_output_net_capacitance": load}
    if axis_2 is None:
        if variables[0] not in points:
            raise SettleError(f"{where}: table variable {variables[0]} not understood")
        grid = rows[0] if len(rows) == 1 else [row[0] for row in rows]
        if len(grid) != len(axis_1):
            raise SettleError(f"{where}: table size does not match its index")
        segment, fraction = interpolate(axis_1, points[variables[0]])
        if len(axis_1) == 1:
            return grid[0]
        return grid[segment] + fraction * (grid[segment + 1] - grid[segment])
    if set(variables) != set(points):
        raise SettleError(f"{where}: table variables {variables} not understood")
    if len(rows) != len(axis_1) or any(len(row) != len(axis_2) for row in rows):
        raise SettleError(f"{where}: table size does not match its index")
    first, second = points[variables[0]], points[variables[1]]
    row, fraction_1 = interpolate(axis_1, first)
    column, fraction_2 = interpolate(axis_2, second)
    row_next = min(row + 1, len(axis_1) - 1)
    column_next = min(column + 1, len(axis_2) - 1)
    low = rows[row][column] + fraction_2 * (rows[row][column_next] - rows[row][column])
    high = rows[row_next][column] + fraction_2 * (rows[row_next][column_next] - rows[row_next][column])
    return low + fraction_1 * (high - low)


def arc_delay(libraries, arc):
    """Liberty delay of one arc at the slew and load that STA gives it, the worst of its timing groups."""
    where = f"{arc.cell} {arc.related}->{arc.pin}"
    for library in libraries:
        cell = library.cell(arc.cell)
        if cell is not None:
            break
    else:
        raise SettleError(f"cell {arc.cell} is in no Liberty file")
    pins = cell.find("pin", arc.pin)
    if not pins:
        raise SettleError(f"{library.path}: {arc.cell} has no pin {arc.pin}")
    table_kind = "cell_rise" if arc.edge == "^" else "cell_fall"
    delays = []
    for timing in pins[0].find("timing"):
        if timing.attrs.get("related_pin") != arc.related:
            continue
        for table in timing.find(table_kind):
            template = library.templates.get(table.args[0]) if table.args else None
            if table.args and table.args[0] != "scalar" and template is None:
                raise SettleError(f"{library.path}: {where}: table template {table.args[0]} not found")
            delays.append(table_value(table, template, arc.slew, arc.load, f"{library.path}: {where}"))
    if not delays:
        raise SettleError(f"{library.path}: {where} has no {table_kind} table")
    return max(delays)


def liberty_sum(path, libraries):
    for arc in path.arcs:
        arc.liberty = arc_delay(libraries, arc)
    path.summed = sum(arc.liberty for arc in path.arcs)
    return path.summed


# Comparison

def within(settling, summed, limit=LIMIT):
    """Whether STA and the Liberty sum agree to within the limit, as a fraction of the Liberty sum."""
    if summed <= 0:
        return False
    return abs(settling - summed) <= limit * summed


def worst(paths):
    """The path that settles last."""
    if not paths:
        raise SettleError("no path to compare")
    return max(paths, key=lambda path: path.settling)


def pixel_table(paths):
    lines = [f"{'pixel':<6}{'edge':<6}{'settling ns':>12}{'Liberty sum ns':>16}{'ratio':>8}"]
    for path in paths:
        lines.append(f"{path.pixel:<6}{path.edge:<6}{path.settling:>12.3f}{path.summed:>16.3f}{path.ratio:>8.3f}")
    return "\n".join(lines)


def arc_table(path):
    lines = [f"{'arc':<58}{'cell':<17}{'edge':<6}{'slew ns':>8}{'load fF':>9}{'Liberty ns':>11}{'STA ns':>8}"]
    for arc in path.arcs:
        edge = "rise" if arc.edge == "^" else "fall"
        lines.append(f"{arc.name:<58}{arc.cell:<17}{edge:<6}{arc.slew:>8.4f}{arc.load * 1000:>9.2f}"
                     f"{arc.liberty:>11.4f}{arc.sta:>8.4f}")
    wires = path.settling - sum(arc.sta for arc in path.arcs)
    lines.append(f"{'wires and the HIT port':<81}{'':>11}{wires:>8.4f}")
    lines.append(f"{'total':<81}{path.summed:>11.4f}{path.settling:>8.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Ripple settling time of column8 at the slow corner, from STA of the routed slice, "
                    "against a sum of the Liberty delays along the same path")
    parser.add_argument("--odb", default=str(ODB))
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--kit-lib", default=str(KIT_LIB))
    parser.add_argument("--own-lib", default=str(OWN_LIB))
    parser.add_argument("--sta-output", help="read a saved STA output in place of running openroad")
    parser.add_argument("--save", help="write the STA output to this file")
    args = parser.parse_args(argv)

    try:
        if args.sta_output:
            print(f"column8_settle: reading the STA output {args.sta_output}", flush=True)
            source = Path(args.sta_output)
            if not source.is_file():
                raise SettleError(f"STA output {source} not found")
            output = source.read_text(errors="replace")
        else:
            print(f"column8_settle: STA of {args.odb} at {CORNER}, parasitics extracted by OpenRCX "
                  f"with {RCX_RULES}", flush=True)
            output = run_sta(args.odb, args.openroad, kit_lib=args.kit_lib, own_lib=args.own_lib)
            if args.save:
                digest = hashlib.sha256(Path(args.odb).read_bytes()).hexdigest()[:12]
                Path(args.save).write_text(f"# Generated by tools/column8_settle.py --save on {args.odb} "
                                           f"(SHA-256 {digest}...)\n" + output)
        paths = read_paths(output, args.sta_output or args.odb)

        # sum the Liberty delays along each path
        print(f"column8_settle: reading {args.kit_lib} and {args.own_lib}", flush=True)
        libraries = [Liberty(args.kit_lib), Liberty(args.own_lib)]
        for path in paths:
            liberty_sum(path, libraries)
    except SettleError as error:
        print(f"column8_settle: FAIL: {error}")
        return 1

    print(pixel_table(paths))
    last = worst(paths)
    print(f"column8_settle: arcs of pixel {last.pixel} ({last.edge} at count[3])")
    print(arc_table(last))
    for pixel in range(PIXELS):
        mine = worst([path for path in paths if path.pixel == pixel])
        print(f"column8_settle: pixel {pixel}: {mine.settling:.3f} ns ({mine.edge})")
    print(f"column8_settle: worst ripple settling time {last.settling:.3f} ns, pixel {last.pixel} ({last.edge}), "
          f"Liberty sum {last.summed:.3f} ns, ratio {last.ratio:.3f}")

    # compare each path with its Liberty sum
    missed = [path for path in paths if not within(path.settling, path.summed)]
    for path in missed:
        print(f"column8_settle: FAIL: pixel {path.pixel} {path.edge}: STA {path.settling:.3f} ns against "
              f"Liberty sum {path.summed:.3f} ns, ratio {path.ratio:.3f}, outside {LIMIT:.0%}")
    if missed:
        return 1
    print(f"column8_settle: PASS: STA within {LIMIT:.0%} of the Liberty sum on all {len(paths)} paths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
