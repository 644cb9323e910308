"""Buffer area study"""

import argparse
import dataclasses
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zarcol import canvas, cdl  # noqa: E402

OUT = ROOT / "build" / "bufarea"
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"
GENERATOR = "studies/bufarea/bufarea.py"
BUFFER = "zarcol_pfbuf_t3_1"
BIAS = "zarcol_pfbias"
CELLS = (BIAS, BUFFER)
BEFORE_COMMIT = "54a1ec9"

# the minimum-supply study keeps the cells of BEFORE_COMMIT, and tests/test_vddmin.py compares them with git
FROZEN = ROOT / "studies" / "vddmin"

# Every bench now passes VPBIAS, which the cells of BEFORE_COMMIT lack. Their schematics get the port,
# unused inside, so their loads stay on VSS as they were: (port, the port it follows, direction).
ADDED_PORTS = {BUFFER: ("VPBIAS", "VBIAS", "I"), BIAS: ("VPBIAS", "VBIAS", "O")}

TARGET_IBIAS_UA = 50.0
RPPD_RANGE_UM = (2.0, 20.0)
RPPD_STEPS = 12
RPPD_SEGMENTS = ("XR1", "XR2", "XR3")
LOADS = ("MP3", "MP4")
SAMPLES = 30
MAX_JOBS = 2

FIGURES = {
    "pfbias_dc": ("ibias_ua", "iref_ua"),
    "pfbuf_dc": ("swing_mv", "high_drop_mv", "low_drop_mv"),
    "pfbuf_idd": ("on_ua", "off_ua"),
    "pfbuf_tran": ("tpd_ps", "ten_ps", "max_rate_mbps", "idd_ripple_ua"),
    "bus2": ("high_drop_mv", "low_drop_mv", "settle_mv"),
}
AS_PRINTED = {"bus2": ["high_drop_mv"], "pfbuf_idd": ["off_ua"]}
BENCH_ORDER = ("bus2", "pfbuf_dc", "pfbias_dc", "pfbuf_tran", "pfbuf_idd")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?")
BENCH_LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ITEM = re.compile(r"^(\w+)=(.*)$")
CLOSING = "Not a sign-off."
MISSED = re.compile(r"^row \w+, missed on the schematic: ")

PRINTING = threading.Lock()


class StudyError(Exception):
    pass


def say(text):
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


# candidates
def nmos(drain, gate, source, w, l, ng):
    return f"{drain} {gate} {source} VSS sg13_lv_nmos m=1 w={w} l={l} ng={ng}"


def pmos(drain, gate, source, w, l, ng):
    return f"{drain} {gate} {source} VDD sg13_lv_pmos m=1 w={w} l={l} ng={ng}"


@dataclass
class Candidate:
    name: str
    base: str
    floorplan: dict
    buffer: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    widths: tuple = ()
    tune: bool = False


BOTTOM_SWITCH_BUFFER = {
    "MN1": nmos("nx", "A", "tail", "0.8u", "130n", 1),
    "MN2": nmos("q", "nx", "tail", "0.8u", "130n", 1),
    "MP3": pmos("nx", "VSS", "VDD", "1.9u", "1u", 2),
    "MP4": pmos("q", "VSS", "VDD", "1.9u", "1u", 2),
    "MN5": nmos("tail", "VBIAS", "src", "3.6u", "1u", 4),
    "MN7": nmos("src", "en", "VSS", "0.9u", "130n", 1),
}
BOTTOM_SWITCH_BIAS = {
    "MN1": nmos("VBIAS", "VBIAS", "rep", "3.6u", "1u", 4),
    "MN2": nmos("rep", "VDD", "VSS", "0.9u", "130n", 1),
}
SHORT_BUFFER = {
    "MN1": nmos("nx", "A", "tail", "0.8u", "130n", 1),
    "MN2": nmos("q", "nx", "tail", "0.8u", "130n", 1),
    "MP3": pmos("nx", "VSS", "VDD", "1.2u", "0.5u", 1),
    "MP4": pmos("q", "VSS", "VDD", "1.2u", "0.5u", 1),
    "MN5": nmos("tail", "VBIAS", "src", "1.92u", "0.49u", 2),
    "MN7": nmos("src", "en", "VSS", "0.9u", "130n", 1),
    "MP6": pmos("Z", "ENB", "q", "1u", "130n", 1),
}
SHORT_BIAS = {
    "MN1": nmos("VBIAS", "VBIAS", "rep", "1.92u", "0.49u", 2),
    "MN2": nmos("rep", "VDD", "VSS", "0.9u", "130n", 1),
}
PAIR_AROUND_SOURCE = [["MN1", "MN5", "MN5", "MN2"], ["MN7", "MN8"]]
LOADS_BESIDE_INVERTER = [["MP8", "MP3", "MP3", "MP4", "MP4"], ["MP6"]]
LOADS_BESIDE_SWITCH = [["MP3", "MP4", "MP6"], ["MP8"]]

CANDIDATES = [
    Candidate(
        name="before", base="before",
        floorplan={"n": [["MN1"] * 3 + ["MN2"] * 3, ["MN8", "MN5"] + ["MN7"] * 4 + ["MN5"] * 3],
                   "p": [["MP6"] * 2, ["MP8"], ["MP3"] * 2 + ["MP4"] * 2]}),
    Candidate(
        name="bottom_switch", base="cells", tune=True, widths=(1.9, 2.1, 2.3),
        buffer=BOTTOM_SWITCH_BUFFER, bias=BOTTOM_SWITCH_BIAS,
        floorplan={"n": [["MN1", "MN5", "MN5", "MN5", "MN5", "MN2"], ["MN7", "MN8"]],
                   "p": LOADS_BESIDE_INVERTER}),
    Candidate(
        name="source_1u", base="cells", tune=True, widths=(1.9, 2.1, 2.3, 2.5),
        buffer=dict(BOTTOM_SWITCH_BUFFER, MN5=nmos("tail", "VBIAS", "src", "1.92u", "1u", 2)),
        bias=dict(BOTTOM_SWITCH_BIAS, MN1=nmos("VBIAS", "VBIAS", "rep", "1.92u", "1u", 2)),
        floorplan={"n": PAIR_AROUND_SOURCE, "p": LOADS_BESIDE_INVERTER}),
    Candidate(
        name="short_0p49", base="cells", tune=True, widths=(1.16, 1.2, 1.24),
        buffer=SHORT_BUFFER, bias=SHORT_BIAS,
        floorplan={"n": PAIR_AROUND_SOURCE, "p": LOADS_BESIDE_SWITCH}),
    Candidate(
        name="top_switch", base="cells", tune=True, widths=(1.16, 1.2, 1.24),
        buffer=dict(SHORT_BUFFER, MN5=nmos("src", "VBIAS", "VSS", "1.92u", "0.49u", 2),
                    MN7=nmos("tail", "en", "src", "0.9u", "130n", 1)),
        bias={"MN1": nmos("VBIAS", "VBIAS", "VSS", "1.92u", "0.49u", 2), "MN2": None},
        floorplan={"n": [["MN1", "MN2"], ["MN8", "MN5", "MN7"], ["MN5"]], "p": LOADS_BESIDE_SWITCH}),
    Candidate(
        name="drawn", base="cells",
        floorplan={"n": PAIR_AROUND_SOURCE, "p": [["MP3", "MP4"], ["MP6"], ["MP8"]]}),
]


# specification
def load_limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def corners(limits):
    """Corner names in the order of the limits file, and the typical one."""
    names = [corner.get("name") for corner in limits.get("corner", [])]
    typical = [corner.get("name") for corner in limits.get("corner", []) if corner.get("process") == "tt"]
    if len(names) != 3 or None in names or len(typical) != 1:
        raise StudyError(f"the limits name corners {names}, not three with one tt")
    return names, typical[0]


@dataclass(frozen=True)
class Window:
    low_min: float
    low_max: float
    high_max: float


def window(limits):
    """The bus2 edges: low level 300 to 500 mV below VDD, high level at most 50 mV below it."""
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    try:
        return Window(float(rows["bus2_low"]["min"]), float(rows["bus2_low"]["max"]),
                      float(rows["bus2_high"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"the limits give no usable bus2_low or bus2_high bound ({error})") from None


# signoff sim output
@dataclass(frozen=True)
class Figure:
    low: float
    high: float


def parse_value(text):
    """A value as signoff prints it: 392.49, 49.991..50.094 or 362.52..440.81(sigma 19.6)."""
    match = VALUE.fullmatch(text.strip())
    if match is None:
        raise StudyError(f"'{text}' is not a number or a range")
    low = float(match[1])
    high = float(match[2]) if match[2] is not None else low
    if high < low:
        raise StudyError(f"range '{text}' runs downwards")
    return Figure(low, high)


def read_output(text, bench, wanted, samples):
    """The figures of one bench at each wanted corner; anything missing, garbled or failed raises."""
    found, closed = {}, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(CLOSING):
            closed = True
        if line.startswith("row ") and ", not measured" in line:
            raise StudyError(f"signoff could not measure a row: {line}")
        match = BENCH_LINE.match(line)
        if match is None or match[1] != bench:
            continue
        corner = match[2]
        if corner not in wanted:
            raise StudyError(f"{bench} printed corner {corner}, which was not asked for")
        if bool(match[3]) != samples:
            raise StudyError(f"{bench} at {corner} {'lacks' if samples else 'has'} the mismatch mark")
        if corner in found:
            raise StudyError(f"{bench} printed {corner} twice")
        figures = {}
        for item in match[4].split(", "):
            pair = ITEM.match(item)
            if pair is None:
                raise StudyError(f"{bench} at {corner} gave no figures: {match[4]}")
            if pair[1] in figures:
                raise StudyError(f"{bench} at {corner} printed {pair[1]} twice")
            try:
                figures[pair[1]] = parse_value(pair[2])
            except StudyError as error:
                raise StudyError(f"{bench} at {corner}, {pair[1]}: {error}") from None
        found[corner] = figures

    if not closed:
        raise StudyError(f"{bench} output ends before signoff's closing line")
    for corner in wanted:
        if corner not in found:
            raise StudyError(f"{bench} printed nothing at {corner}")
        missing = [name for name in FIGURES[bench] if name not in found[corner]]
        if missing:
            raise StudyError(f"{bench} at {corner} printed no {' '.join(missing)}")
    return found


class Runner:
    """signoff sim calls, counted, each logged under build/bufarea/logs."""

    def __init__(self, corners, logs=OUT / "logs", signoff=("signoff",)):
        self.corners = corners
        self.logs = Path(logs)
        self.signoff = list(signoff)
        self.count = 0
        self.lock = threading.Lock()
        self.stop = threading.Event()

    def sim(self, config, bench, corner=None, samples=0):
        if self.stop.is_set():
            raise StudyError("stopped after a failure in another candidate")
        command = self.signoff + ["sim", str(config), bench, "--schematic"]
        if corner:
            command += ["--corner", corner]
        if samples:
            command += ["--samples", str(samples)]
        with self.lock:
            self.count += 1
            number = self.count
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise StudyError(f"cannot start {' '.join(command)}: {error}") from None
        output = result.stdout + result.stderr
        self.logs.mkdir(parents=True, exist_ok=True)
        log = self.logs / f"{number:03d}.{Path(config).stem}.{bench}{'.' + corner if corner else ''}.txt"
        log.write_text(f"# Output of '{' '.join(command)}', run by {GENERATOR}\n{output}")
        failed = StudyError(f"'{' '.join(command)}' ended with {result.returncode}, see {log}")
        if result.returncode not in (0, 1):
            raise failed
        try:
            figures = read_output(output, bench, [corner] if corner else self.corners, bool(samples))
        except StudyError as error:
            raise StudyError(f"{error}; see {log}") from None

        # signoff sim exits with 1 when a row of the limits is missed, which the study expects of some sizes
        if result.returncode == 1 and not any(MISSED.match(line.strip()) for line in output.splitlines()):
            raise failed
        return figures


# margins and searches
@dataclass(frozen=True)
class Margin:
    value: float
    corner: str
    edge: str


def least_margin(levels, edges):
    """Smallest distance to a bus2 edge over the corners; negative when a level is outside."""
    worst = None
    for corner, figures in levels.items():
        low, high = figures["low_drop_mv"], figures["high_drop_mv"]
        for value, edge in ((low.low - edges.low_min, f"low {edges.low_min:g}"),
                            (edges.low_max - low.high, f"low {edges.low_max:g}"),
                            (edges.high_max - high.high, f"high {edges.high_max:g}")):
            if worst is None or value < worst.value:
                worst = Margin(value, corner, edge)
    if worst is None:
        raise StudyError("no bus2 levels to judge")
    return worst


def pick_width(tried):
    """The (width, margin) with the largest least margin; the first of equals."""
    best = None
    for width, margin in tried:
        if best is None or margin.value > best[1].value:
            best = (width, margin)
    if best is None:
        raise StudyError("no load width was tried")
    return best


def bisect_length(measure, low, high, target, steps):
    """Length nearest target for a measure that falls with length: both ends, then steps halvings."""
    tried = []

    def run(length):
        value = measure(length)
        tried.append((length, value))
        return value

    if not run(low) > target:
        raise StudyError(f"{low} um already gives {tried[-1][1]:.3f}, not above {target}")
    if not run(high) < target:
        raise StudyError(f"{high} um still gives {tried[-1][1]:.3f}, not below {target}")
    for _ in range(steps):
        middle = round((low + high) / 2, 3)
        if middle in (low, high):
            break
        if run(middle) > target:
            low = middle
        else:
            high = middle
    return min(tried, key=lambda item: abs(item[1] - target)), tried


# schematics
def base_path(candidate, cell):
    if candidate.base == "before":
        return FROZEN / f"{cell}_{BEFORE_COMMIT}.cdl"
    if candidate.base == "cells":
        return ROOT / "cells" / cell / f"{cell}.cdl"
    raise StudyError(f"{candidate.name}: unknown base {candidate.base}")


def rewrite(text, replacements):
    """CDL text with device lines replaced, removed (None) or added by instance name, order kept."""
    pending = {name.upper(): (name, line) for name, line in replacements.items()}
    lines = []
    for raw in text.splitlines():
        words = raw.split()
        if raw.lstrip().startswith("+"):
            raise StudyError("continuation lines are not supported")
        if words and words[0][0].upper() in "MX" and words[0].upper() in pending:
            name, line = pending.pop(words[0].upper())
            if line is not None:
                lines.append(f"{words[0]} {line}")
            continue
        if words and words[0].upper() == ".ENDS":
            for name, line in pending.values():
                if line is None:
                    raise StudyError(f"cannot remove {name}, which the CDL does not hold")
                lines.append(f"{name} {line}")
            pending = {}
        lines.append(raw)
    if pending:
        raise StudyError(f"no .ENDS to add {' '.join(name for name, _ in pending.values())} before")
    return "\n".join(lines) + "\n"


def set_parameter(text, devices, key, value):
    """CDL text with key=value on each of the named devices."""
    wanted = {name.upper() for name in devices}
    done = set()
    lines = []
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].upper() in wanted:
            changed, count = re.subn(rf"(?i)(?<=\s){key}=\S+", f"{key}={value}", raw)
            if count != 1:
                raise StudyError(f"{words[0]} has {count} '{key}=' parameters")
            raw = changed
            done.add(words[0].upper())
        lines.append(raw)
    if done != wanted:
        raise StudyError(f"no device {' '.join(sorted(wanted - done))} to set {key} on")
    return "\n".join(lines) + "\n"


def add_port(text, cell, port, after, direction):
    """CDL text with port placed after another port of cell, on its .SUBCKT and *.PININFO lines."""
    subckt = re.compile(rf"(?i)^\.SUBCKT\s+{re.escape(cell)}(\s|$)")
    lines, found, placed = [], 0, False
    for raw in text.splitlines():
        words = raw.split()
        if raw.lstrip().startswith("+"):
            raise StudyError("continuation lines are not supported")
        if subckt.match(raw):
            found += 1
            ports = [word.upper() for word in words[2:]]
            if port.upper() in ports:
                raise StudyError(f"{cell} already has the port {port}")
            if after.upper() not in ports:
                raise StudyError(f"{cell} has no port {after} to place {port} after")
            words.insert(ports.index(after.upper()) + 3, port)
            raw = " ".join(words)
        elif found and not placed and raw.upper().startswith("*.PININFO"):
            entries = [word.split(":")[0].upper() for word in words[1:]]
            if after.upper() not in entries:
                raise StudyError(f"the *.PININFO line of {cell} has no {after}")
            words.insert(entries.index(after.upper()) + 2, f"{port}:{direction}")
            raw = " ".join(words)
            placed = True
        lines.append(raw)
    if found != 1:
        raise StudyError(f"found {found} .SUBCKT lines for {cell}")
    if not placed:
        raise StudyError(f"{cell} has no *.PININFO line")
    return "\n".join(lines) + "\n"


def read_bases(candidate):
    """The base CDL texts of a candidate, read once so that every run of it sees the same cells."""
    bases = {}
    for cell in CELLS:
        path = base_path(candidate, cell)
        try:
            bases[cell] = path.read_text()
        except OSError as error:
            raise StudyError(f"cannot read {path}: {error}") from None
    return bases


def schematic(candidate, cell, rppd=None, width=None, bases=None):
    path = base_path(candidate, cell)
    text = (bases or read_bases(candidate))[cell]
    text = rewrite(text, candidate.bias if cell == BIAS else candidate.buffer)
    source = path.relative_to(ROOT)
    if candidate.base == "before":
        text = add_port(text, cell, *ADDED_PORTS[cell])
        source = f"{source} with the unused port {ADDED_PORTS[cell][0]}"
    if cell == BIAS and rppd is not None:
        text = set_parameter(text, RPPD_SEGMENTS, "l", f"{rppd:g}u")
    if cell == BUFFER and width is not None:
        text = set_parameter(text, LOADS, "w", f"{width:g}u")
    return f"* Generated by {GENERATOR} for candidate {candidate.name} from {source}\n" + text


CONFIG = """# Generated by {generator}
include = "signoff/zarcol.limits.toml"
name = "bufarea-{name}"

[library]
cells = ["zarcol_pfbias", "zarcol_pfbuf_t3_1"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/bufarea/{name}/{{cell}}.cdl"
"""


def write_run(name, schematics, out=OUT):
    """build/bufarea/NAME/ with the two CDLs, and build/bufarea/NAME.toml for signoff sim."""
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in schematics.items():
        path = folder / f"{cell}.cdl"
        path.write_text(text)
        try:
            cdl.read_cell(path, cell)
        except cdl.CdlError as error:
            raise StudyError(f"candidate schematic does not read: {error}") from None
    benches = ""
    for bench in BENCH_ORDER:
        benches += f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n'
        if bench in AS_PRINTED:
            benches += "as_printed = [" + ", ".join(f'"{name}"' for name in AS_PRINTED[bench]) + "]\n"
    config = Path(out) / f"{name}.toml"
    config.write_text(CONFIG.format(generator=GENERATOR, name=name) + benches)
    return config.relative_to(ROOT) if config.is_relative_to(ROOT) else config


def device_key(device):
    values = dataclasses.asdict(device)
    values.pop("line")
    return type(device).__name__, values


def check_same(path, reference, cell):
    """Fail unless the CDL at path holds the devices of reference, with the same nets and sizes, in order."""
    try:
        mine, theirs = cdl.read_cell(path, cell), cdl.read_cell(reference, cell)
    except cdl.CdlError as error:
        raise StudyError(str(error)) from None
    if mine.ports != theirs.ports:
        raise StudyError(f"{path} has ports {mine.ports}, {reference} has {theirs.ports}")
    ours = [device_key(device) for device in mine.devices]
    cells = [device_key(device) for device in theirs.devices]
    for index in range(max(len(ours), len(cells))):
        first = ours[index] if index < len(ours) else None
        second = cells[index] if index < len(cells) else None
        if first != second:
            raise StudyError(f"{path} differs from {reference} at device {index + 1}: {first} against {second}")


def parse_cell(text, name):
    for key, cell in cdl.parse(text).items():
        if key.upper() == name.upper():
            return cell
    raise StudyError(f"no .SUBCKT {name}")


def rppd_length(text):
    lengths = {parse_cell(text, BIAS).device(name).l for name in RPPD_SEGMENTS}
    if len(lengths) != 1:
        raise StudyError(f"the rppd segments differ in length: {sorted(lengths)}")
    return lengths.pop()


# area
def string_nets(cell, row, string):
    """Diffusion nets of a string of fingers, left to right, or an error if they cannot share diffusion."""
    devices = []
    for name in string:
        device = cell.device(name)
        if not isinstance(device, cdl.Mos):
            raise StudyError(f"{name} is not a transistor")
        if (device.model.endswith("pmos")) != (row == "p"):
            raise StudyError(f"{name} cannot sit in the {row} row")
        devices.append(device)
    for start in (devices[0].drain, devices[0].source):
        nets = [start]
        for device in devices:
            if nets[-1] == device.drain:
                nets.append(device.source)
            elif nets[-1] == device.source:
                nets.append(device.drain)
            else:
                break
        else:
            return nets
    raise StudyError(f"the string {' '.join(string)} does not share its diffusions")


@dataclass(frozen=True)
class Row:
    width: float
    sites: int


def estimate_sites(cell, floorplan, template=None):
    """Sites of the widest row, with strings packed from the left as Canvas.fit would frame them.

    Returns the sites, the width and sites of each row and notes on fingers taller than their row.
    """
    try:
        layout = canvas.Canvas(cell, template=template)
        rules = layout.rules
        used, rows = {}, {}
        for row, strings in floorplan.items():
            if row not in ("n", "p") or not strings:
                raise StudyError(f"floorplan row {row!r} is not 'n' or 'p' with strings")
            right = rules.activ_space / 2 - rules.activ_space
            for string in strings:
                if not string:
                    raise StudyError(f"an empty string in row {row}")
                string_nets(cell, row, string)
                right += rules.activ_space + layout.string_width(string)
                for name in string:
                    used[name.upper()] = used.get(name.upper(), 0) + 1
            width = canvas.snap(right + rules.activ_space / 2)
            rows[row] = Row(width, canvas.sites_for(width, layout.template))

        # every finger once
        notes = []
        for device in cell.devices:
            if not isinstance(device, cdl.Mos):
                continue
            count = used.pop(device.name.upper(), 0)
            if count != device.m * device.ng:
                raise StudyError(f"the floorplan places {count} fingers of {device.name}, the CDL has "
                                 f"{device.m * device.ng}")
            if device.model.endswith("pmos"):
                room = layout.pmos_top() - layout.pmos_bottom_limit()
            else:
                room = layout.nmos_top_limit() - layout.nmos_bottom()
            if device.finger_w > room + 1e-6:
                notes.append(f"{device.name} fingers are {device.finger_w:g} um, the row holds {room:g} um")
        if used:
            raise StudyError(f"the floorplan names {' '.join(sorted(used))}, which the CDL does not hold")
    except (cdl.CdlError, canvas.LayoutError) as error:
        raise StudyError(str(error)) from None
    return max(row.sites for row in rows.values()), rows, notes


# one candidate
@dataclass
class Result:
    candidate: Candidate
    rppd: float = 0.0
    width: float = None
    load: float = 0.0
    kept: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)
    bus2: dict = field(default_factory=dict)
    margin: Margin = None
    bias: dict = field(default_factory=dict)
    dc: dict = field(default_factory=dict)
    idd: dict = field(default_factory=dict)
    tran: dict = field(default_factory=dict)
    sites: int = 0
    rows: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def texts(candidate, rppd=None, width=None, bases=None):
    bases = bases or read_bases(candidate)
    return {cell: schematic(candidate, cell, rppd, width, bases) for cell in CELLS}


def check_drawn(candidate, out=OUT):
    for cell in CELLS:
        check_same(Path(out) / candidate.name / f"{cell}.cdl", ROOT / "cells" / cell / f"{cell}.cdl", cell)


def study(candidate, bases, runner, edges, typical):
    name = candidate.name
    result = Result(candidate)
    first_width = candidate.widths[0] if candidate.widths else None

    # tune the rppd length on the typical tail current
    if candidate.tune:
        def measure(length):
            config = write_run(f"{name}-rppd", texts(candidate, length, first_width, bases))
            value = runner.sim(config, "pfbias_dc", typical)[typical]["ibias_ua"].low
            say(f"[{name}] rppd {length:g} um: ibias {value:.3f} uA")
            return value

        (result.rppd, ibias), _ = bisect_length(measure, *RPPD_RANGE_UM, TARGET_IBIAS_UA,
                                                                RPPD_STEPS)
        say(f"[{name}] kept rppd {result.rppd:g} um: ibias {ibias:.3f} uA at {typical}")
        rppd = result.rppd
    else:
        rppd = None
        result.rppd = rppd_length(schematic(candidate, BIAS, bases=bases))

    # sweep the load width on bus2
    for width in candidate.widths or (None,):
        run = name if width is None else f"{name}-w{width:g}"
        config = write_run(run, texts(candidate, rppd, width, bases))
        levels = {corner: runner.sim(config, "bus2", corner, SAMPLES)[corner] for corner in runner.corners}
        margin = least_margin(levels, edges)
        result.widths.append((width, margin, levels))
        shown = "unchanged" if width is None else f"{width:g} um"
        say(f"[{name}] loads {shown}: least margin {margin.value:.1f} mV at {margin.corner}, {margin.edge}")
    result.width, result.margin = pick_width([(width, margin) for width, margin, _ in result.widths])
    result.bus2 = next(levels for width, _, levels in result.widths if width == result.width)
    if candidate.widths:
        say(f"[{name}] kept loads {result.width:g} um")

    # run the other benches at the kept sizes
    kept = texts(candidate, rppd, result.width, bases)
    result.kept = kept
    result.load = parse_cell(kept[BUFFER], BUFFER).device(LOADS[0]).w
    config = write_run(name, kept)
    if name == "drawn":
        check_drawn(candidate)
    result.bias = runner.sim(config, "pfbias_dc")
    say(f"[{name}] ibias " + ", ".join(f"{corner} {figures['ibias_ua'].low:.2f} uA"
                                       for corner, figures in result.bias.items()))
    result.dc = runner.sim(config, "pfbuf_dc")
    result.idd = runner.sim(config, "pfbuf_idd")
    result.tran = runner.sim(config, "pfbuf_tran", typical)
    say(f"[{name}] done")
    return result


# table
def short(corner):
    return corner.split("_")[0]


def size(device):
    return f"{device.w:g}/{device.l:g} x{device.ng}"


def sizes(kept):
    """Switch place and W/L (um) with fingers of the devices that the candidates change."""
    buffer, bias = parse_cell(kept[BUFFER], BUFFER), parse_cell(kept[BIAS], BIAS)
    switch = buffer.device("MN7")
    names = [device.name.upper() for device in bias.devices]
    return ["below MN5" if switch.source == "VSS" else "above MN5", size(buffer.device("MN1")),
            size(buffer.device("MP3")), size(buffer.device("MN5")), size(switch), size(buffer.device("MP6")),
            size(bias.device("MN1")), size(bias.device("MN2")) if "MN2" in names else "none"]


def render(results, corner_names, typical, heading):
    def three(figures, name, scale=1.0, digits=1):
        return " / ".join(f"{figures[corner][name].low * scale:.{digits}f}" for corner in corner_names)

    labels = " / ".join(short(corner) for corner in corner_names)
    columns = ["candidate", "sites", f"ibias {labels} (uA)", f"swing {labels} (mV)",
               *(f"bus2 low {short(corner)} (mV)" for corner in corner_names),
               "least margin (mV)", "high drop max (mV)", "tpd (ps)", "ten (ps)", "max_rate (Mb/s)",
               "idd_ripple (uA)", "idd_on max (uA)", "idd_off max (nA)"]
    lines = [heading, "", "| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]
    for result in results:
        bus2, tran = result.bus2, result.tran[typical]
        margin = result.margin
        cells = [
            result.candidate.name, str(result.sites),
            three(result.bias, "ibias_ua"), three(result.dc, "swing_mv"),
            *(f"{bus2[corner]['low_drop_mv'].low:.1f}..{bus2[corner]['low_drop_mv'].high:.1f}"
              for corner in corner_names),
            f"{margin.value:.1f} ({short(margin.corner)}, {margin.edge})",
            f"{max(bus2[corner]['high_drop_mv'].high for corner in corner_names):.1f}",
            f"{tran['tpd_ps'].low:.0f}", f"{tran['ten_ps'].low:.0f}", f"{tran['max_rate_mbps'].low:.0f}",
            f"{tran['idd_ripple_ua'].low:.1f}",
            f"{max(result.idd[corner]['on_ua'].high for corner in corner_names):.1f}",
            f"{max(result.idd[corner]['off_ua'].high for corner in corner_names) * 1000:.2f}",
        ]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "| candidate | rppd l (um) | load W (um) | bus2 settle max (mV) "
                  "| least margin at each load width tried (mV) |",
              "|---|---|---|---|---|"]
    for result in results:
        tried = "; ".join(
            f"{'unchanged' if width is None else f'{width:g} um'}: {margin.value:.1f} "
            f"({short(margin.corner)}, {margin.edge})" for width, margin, _ in result.widths)
        settle = max(result.bus2[corner]["settle_mv"].high for corner in corner_names)
        lines.append(f"| {result.candidate.name} | {result.rppd:g} | {result.load:g} | {settle:.3g} | {tried} |")

    lines += ["", "| candidate | tail switch | pair | loads | MN5 | MN7 | MP6 | bias diode | bias switch copy |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append("| " + " | ".join([result.candidate.name] + sizes(result.kept)) + " |")

    lines += ["", "| candidate | NMOS row, diffusion only (um) | PMOS row, diffusion only (um) | sites |",
              "|---|---|---|---|"]
    for result in results:
        widths = [f"{result.rows[row].width:.3f} ({result.rows[row].sites} sites)" for row in ("n", "p")]
        lines.append(f"| {result.candidate.name} | {widths[0]} | {widths[1]} | {result.sites} |")

    notes = [f"{result.candidate.name}: {note}" for result in results for note in result.notes]
    if notes:
        lines += ["", "Fingers taller than the row's diffusion room:", ""] + [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells/*/*.cdl", "benches", "signoff",
                              "studies/bufarea"],
                             cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise StudyError("git cannot name the commit")
    dirty = [line[3:] for line in changed.stdout.splitlines() if line.strip()]
    return commit.stdout.strip(), dirty


def main(argv=None):
    parser = argparse.ArgumentParser(description="Buffer area sizing study on the schematic netlists")
    parser.add_argument("--jobs", type=int, default=1, help=f"candidates studied at once, at most {MAX_JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    start = time.monotonic()
    table_path = OUT / "table.md"
    runner = None
    try:
        OUT.mkdir(parents=True, exist_ok=True)
        table_path.unlink(missing_ok=True)
        commit, dirty = git_state()
        limits = load_limits()
        corner_names, typical = corners(limits)
        edges = window(limits)
        runner = Runner(corner_names)

        # check the drawn candidate and every floorplan before any run
        bases = {candidate.name: read_bases(candidate) for candidate in CANDIDATES}
        for candidate in CANDIDATES:
            first_width = candidate.widths[0] if candidate.widths else None
            write_run(candidate.name, texts(candidate, None, first_width, bases[candidate.name]))
            cell = cdl.read_cell(OUT / candidate.name / f"{BUFFER}.cdl", BUFFER)
            sites, _, _ = estimate_sites(cell, candidate.floorplan)
            say(f"[{candidate.name}] floorplan reads, {sites} sites at its first sizes")
        check_drawn(next(candidate for candidate in CANDIDATES if candidate.name == "drawn"))
        say("drawn: the schematic equals cells/*/*.cdl")

        # run the candidates
        results, errors = {}, []
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {pool.submit(study, candidate, bases[candidate.name], runner, edges, typical): candidate
                       for candidate in CANDIDATES}
            for future, candidate in futures.items():
                try:
                    results[candidate.name] = future.result()
                except (StudyError, OSError, cdl.CdlError) as error:
                    runner.stop.set()
                    errors.append(f"{candidate.name}: {error}")
        if errors:
            for error in errors:
                say(f"bufarea: {error}")
            say(f"bufarea: {runner.count} signoff sim calls, {time.monotonic() - start:.0f} s, no table written")
            return 1

        # estimate areas at the kept sizes
        ordered = [results[candidate.name] for candidate in CANDIDATES]
        for result in ordered:
            cell = cdl.read_cell(OUT / result.candidate.name / f"{BUFFER}.cdl", BUFFER)
            result.sites, result.rows, result.notes = estimate_sites(cell, result.candidate.floorplan)
        check_drawn(next(candidate for candidate in CANDIDATES if candidate.name == "drawn"))

        heading = "## Buffer-area candidates, schematic netlists"
        state = f"at {commit}" + (f" with changes in {', '.join(dirty)}" if dirty else "")
        table = render(ordered, corner_names, typical, heading)
        table_path.write_text(f"<!-- Generated by {GENERATOR} --jobs {arguments.jobs} {state} -->\n" + table)
        say("")
        say(table)
        say(f"wrote {table_path.relative_to(ROOT)} ({state})")
        say(f"{runner.count} signoff sim calls, {time.monotonic() - start:.0f} s wall time")
        return 0
    except (StudyError, cdl.CdlError) as error:
        say(f"bufarea: {error}")
        if runner is not None:
            say(f"bufarea: {runner.count} signoff sim calls before the failure")
        return 1


if __name__ == "__main__":
    sys.exit(main())
