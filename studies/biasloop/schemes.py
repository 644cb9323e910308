"""Bias schemes of the study"""

import math
import subprocess
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from studies.biasloop.analysis import StudyError
from zarcol import cdl

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "biasloop"
GENERATOR = "studies/biasloop/biasloop.py"
BIAS = "zarcol_pfbias"
BUFFER = "zarcol_pfbuf_t3_1"
CELLS = (BIAS, BUFFER)
BASELINE_AT = "fade944"
LOADS = {BUFFER: ("MP3", "MP4"), BIAS: ("MPR",)}
LOAD_SIZES = ((1.24, 0.2), (1.05, 0.3), (1.05, 0.45))
SUPPLY, GROUND, TAP = "VDD", "VSS", "vref"
DIVIDER_MODEL = "rppd"
# segments above and below vref of each share variant, with the divider's drawn total length
SHARES = (("share_third", 4, 8), ("share_0p3", 3, 7))
# the drawn OTA's second branch and the NMOS mirror, which the five-transistor OTA does without
SECOND_BRANCH = ("MPDA", "MPMA", "MNDD", "MNMO")
RESISTOR_LOADS = ("MP3", "MP4")
RESISTOR_WIDTH = 0.5
# Segments run from the kit's shortest rppd (0.5 um) to 6.4 um, the longest segment the project draws
# (XR1 to XR3 of the bias cell), on the 5 nm grid.
SHORTEST_SEGMENT = 0.5
LONGEST_SEGMENT = 6.4
GRID = 0.005


@dataclass(frozen=True)
class Scheme:
    key: str
    title: str
    texts: dict
    loop: bool


def drawn_path(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def frozen_path(cell):
    return STUDY / f"{cell}_{BASELINE_AT}.cdl"


def git_show(cell, commit=BASELINE_AT):
    """The cell's CDL at a commit, as git keeps it."""
    path = f"cells/{cell}/{cell}.cdl"
    try:
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
    except OSError as error:
        raise StudyError(f"cannot run git to show {commit}:{path}: {error}") from None
    if shown.returncode != 0:
        raise StudyError(f"git cannot show {commit}:{path}: {shown.stderr.decode(errors='replace').strip()}")
    return shown.stdout


def check_frozen(cell, path=None, commit=BASELINE_AT):
    """The study's copy of a baseline cell must equal the cell at its commit, byte for byte."""
    path = Path(path or frozen_path(cell))
    try:
        kept = path.read_bytes()
    except OSError as error:
        raise StudyError(f"cannot read the baseline copy {path}: {error}") from None
    if kept != git_show(cell, commit):
        raise StudyError(f"{path} differs from git show {commit}:cells/{cell}/{cell}.cdl")


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def parse(text, cell):
    """The one subcircuit of a CDL text."""
    try:
        found = cdl.parse(text)
    except cdl.CdlError as error:
        raise StudyError(f"{cell}: {error}") from None
    for name, subcircuit in found.items():
        if name.upper() == cell.upper():
            return subcircuit
    raise StudyError(f"no .SUBCKT {cell} in the text")


def device_index(lines, name):
    """Index of the one line that places device name."""
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise StudyError(f"found {len(found)} lines for {name}, not 1")
    return found[0]


def um(value):
    return f"{value:g}u"


def nm(value):
    return f"{round(value * 1000):d}n"


# substitutions
def set_size(text, names, width, length):
    """CDL text with w and l of the named devices set, each present exactly once."""
    lines = text.splitlines()
    for name in names:
        index = device_index(lines, name)
        words = lines[index].split()
        for key, value in (("w", um(width)), ("l", nm(length))):
            hits = [position for position, word in enumerate(words) if word.lower().startswith(key + "=")]
            if len(hits) != 1:
                raise StudyError(f"{name} has {len(hits)} '{key}=' parameters")
            words[hits[0]] = f"{key}={value}"
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def set_loads(texts, width, length):
    return {cell: set_size(text, LOADS[cell], width, length) for cell, text in texts.items()}


@dataclass(frozen=True)
class Divider:
    segments: tuple
    top: int

    @property
    def bottom(self):
        return len(self.segments) - self.top

    @property
    def share(self):
        return Fraction(self.top, len(self.segments))

    @property
    def length(self):
        return sum(segment.l for segment in self.segments)


def share_text(top, bottom):
    """A drop of top / (top + bottom) of VDD in words, reduced where it reduces."""
    share = Fraction(top, top + bottom)
    text = f"{top}/{top + bottom}"
    if share.denominator != top + bottom:
        text += f" = {share.numerator}/{share.denominator}"
    return f"{text} of VDD"


def follow(cell, segment, start, users):
    """Segments from segment on, leaving start, up to VDD or VSS, and the net where they end."""
    chain, net = [segment], segment.minus if segment.plus == start else segment.plus
    while net not in (SUPPLY, GROUND):
        if net in cell.ports:
            raise StudyError(f"the divider reaches port {net} after {chain[-1].name}, not VDD or VSS")
        others = [device for device in users.get(net, []) if device is not chain[-1]]
        if not others:
            raise StudyError(f"the divider breaks at {net}: nothing but {chain[-1].name} ends there")
        if len(others) > 1:
            raise StudyError(f"the divider is tapped at {net}: {chain[-1].name} meets "
                             f"{', '.join(device.name for device in others)}")
        following = others[0]
        if not isinstance(following, cdl.Resistor) or net not in (following.plus, following.minus):
            raise StudyError(f"the divider runs from {chain[-1].name} into {following.name} at {net}, "
                             f"which is not a segment")
        if following in chain:
            raise StudyError(f"the divider closes on itself at {following.name}")
        chain.append(following)
        net = following.minus if following.plus == net else following.plus
    return chain, net


def divider(cell):
    """The chain of equal rppd segments from VDD through vref to VSS, listed from VDD."""
    users = {}
    for device in cell.devices:
        for net in set(device.nets):
            users.setdefault(net, []).append(device)
    if TAP not in users:
        raise StudyError(f"{cell.name} has no net {TAP}, so it has no divider")
    for device in cell.devices:
        if isinstance(device, cdl.Resistor) and device.plus == device.minus:
            raise StudyError(f"{device.name} has both ends on {device.plus}")
    touching = [device for device in users[TAP]
                if isinstance(device, cdl.Resistor) and TAP in (device.plus, device.minus)]
    if len(touching) != 2:
        names = f" ({', '.join(device.name for device in touching)})" if touching else ""
        raise StudyError(f"{TAP} meets {len(touching)} resistors{names}, not 2")

    # walk each way from the tap
    sides = {}
    for segment in touching:
        chain, end = follow(cell, segment, TAP, users)
        if end in sides:
            raise StudyError(f"both sides of {TAP} end at {end}")
        sides[end] = chain
    segments = tuple(reversed(sides[SUPPLY])) + tuple(sides[GROUND])

    # check that the segments are equal rppd
    first = segments[0]
    for segment in segments:
        if segment.model != DIVIDER_MODEL:
            raise StudyError(f"divider segment {segment.name} is {segment.model}, not {DIVIDER_MODEL}")
        size = (segment.w, segment.l, segment.m, segment.b, segment.ps, segment.body)
        if size != (first.w, first.l, first.m, first.b, first.ps, first.body):
            raise StudyError(f"the divider's segments differ: {segment.name} is w={segment.w:g}u l={segment.l:g}u "
                             f"m={segment.m} b={segment.b} ps={segment.ps:g}u on {segment.body}, {first.name} is "
                             f"w={first.w:g}u l={first.l:g}u m={first.m} b={first.b} ps={first.ps:g}u on {first.body}")
    return Divider(segments, len(sides[SUPPLY]))


def set_share(text, top, bottom):
    """Bias text with its divider replaced by top + bottom equal segments of the same total length.

    The tap sits top segments below VDD, so the replica's drop is top / (top + bottom) of VDD."""
    if top < 1 or bottom < 1:
        raise StudyError(f"a divider of {top} + {bottom} segments has no tap")
    cell = parse(text, BIAS)
    drawn = divider(cell)
    lines = text.splitlines()
    indexes = [device_index(lines, segment.name) for segment in drawn.segments]
    for index in indexes:
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise StudyError(f"{lines[index].split()[0]} continues on the next line, which the study does not rewrite")

    # build the new chain
    count = top + bottom
    segment = drawn.segments[0]
    length = drawn.length / count
    nodes = [SUPPLY] + [f"vtop{index}" for index in range(1, top)] + [TAP] + \
            [f"vbot{index}" for index in range(1, bottom)] + [GROUND]
    names = [f"XRD{index + 1}" for index in range(count)]
    kept_devices = [device for device in cell.devices if device not in drawn.segments]
    clashes = sorted({name for name in names if any(device.name.upper() == name for device in kept_devices)} |
                     {net for net in nodes[1:-1] if net != TAP and any(net in device.nets for device in kept_devices)})
    if clashes:
        raise StudyError(f"the new divider's names {', '.join(clashes)} are taken by other devices")
    multiplier = "" if segment.m == 1 else f" m={segment.m}"
    placed = [f"{names[index]} {nodes[index]} {nodes[index + 1]} {segment.body} {segment.model} w={nm(segment.w)} "
              f"l={nm(length)} b={segment.b} ps={nm(segment.ps)}{multiplier}" for index in range(count)]
    first = min(indexes)
    kept = [line for index, line in enumerate(lines) if index not in indexes]
    kept[first:first] = placed

    # relabel the comment above the divider, which names the drawn share
    if first > 0 and kept[first - 1].startswith("*") and not kept[first - 1].upper().startswith("*.PININFO"):
        kept[first - 1] = f"* vref {share_text(top, bottom)} below VDD, from {count} equal segments"
    result = "\n".join(kept) + "\n"

    # read the result back
    made = divider(parse(result, BIAS))
    if (made.top, made.bottom) != (top, bottom) or abs(made.length - drawn.length) > count * 0.0005 + 1e-9:
        raise StudyError(f"the rebuilt divider reads as {made.top} + {made.bottom} segments of "
                         f"{made.length:g} um in all, not {top} + {bottom} of {drawn.length:g} um")
    return result


def five_transistor(text):
    """Bias text with the OTA cut to one NMOS pair, one PMOS mirror and the tail.

    MNB's branch keeps its diode MPDB and mirror MPMB, and MNA's drain moves onto VPBIAS, so the loop
    keeps its sense: a higher rload raises VPBIAS."""
    lines = text.splitlines()
    for name in SECOND_BRANCH:
        lines.pop(device_index(lines, name))
    index = device_index(lines, "MNA")
    words = lines[index].split()
    if words[1] != "da":
        raise StudyError(f"MNA's drain is {words[1]}, not da")
    words[1] = "VPBIAS"
    lines[index] = " ".join(words)
    cell = parse("\n".join(lines) + "\n", BIAS)
    if "da" in cell.nets or "nd" in cell.nets:
        raise StudyError("the five-transistor OTA still uses da or nd")
    return "\n".join(lines) + "\n"


def split_length(total):
    """Fewest equal segments, each at most LONGEST_SEGMENT, that make up a body length, on the grid."""
    if not math.isfinite(total) or total < SHORTEST_SEGMENT:
        raise StudyError(f"an rppd load of {total:g} um is shorter than one {SHORTEST_SEGMENT:g} um segment")
    count = math.ceil(total / LONGEST_SEGMENT - 1e-9)
    length = round(total / count / GRID) * GRID
    return count, round(length, 3)


def resistor_loads(text, count, length, width=RESISTOR_WIDTH):
    """Buffer text with MP3 and MP4 each replaced by count equal rppd segments from VDD to its drain."""
    if count < 1:
        raise StudyError(f"a load of {count} rppd segments has no body")
    if not SHORTEST_SEGMENT <= length <= LONGEST_SEGMENT:
        raise StudyError(f"rppd segments of {length:g} um lie outside {SHORTEST_SEGMENT:g} to {LONGEST_SEGMENT:g} um")
    if abs(length / GRID - round(length / GRID)) > 1e-6:
        raise StudyError(f"rppd segments of {length:g} um are off the {GRID * 1000:g} nm grid")
    if width < SHORTEST_SEGMENT:
        raise StudyError(f"rppd segments {width:g} um wide are narrower than the kit's {SHORTEST_SEGMENT:g} um")
    cell = parse(text, BUFFER)
    lines = text.splitlines()
    taken_names = {device.name.upper() for device in cell.devices}
    taken_nets = set(cell.nets)

    # replace each load by its chain
    for name in RESISTOR_LOADS:
        index = device_index(lines, name)
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise StudyError(f"{name} continues on the next line, which the study does not rewrite")
        load = cell.device(name)
        if not isinstance(load, cdl.Mos) or load.source != SUPPLY:
            raise StudyError(f"{name} is not a load with its source on {SUPPLY}")
        label = name[2:]
        names = [f"XRL{label}_{segment + 1}" for segment in range(count)]
        nodes = [SUPPLY] + [f"rl{label}_{segment}" for segment in range(1, count)] + [load.drain]
        clashes = sorted({item for item in names if item.upper() in taken_names} |
                         {net for net in nodes[1:-1] if net in taken_nets})
        if clashes:
            raise StudyError(f"the resistor loads' names {', '.join(clashes)} are taken")
        lines[index:index + 1] = [f"{names[segment]} {nodes[segment]} {nodes[segment + 1]} {GROUND} rppd "
                                  f"w={nm(width)} l={nm(length)} b=0 ps=180n" for segment in range(count)]
    result = "\n".join(lines) + "\n"

    # read the result back
    made = parse(result, BUFFER)
    placed = {device.name.upper() for device in made.devices}
    if placed & set(RESISTOR_LOADS) or len(rppd_body(made)) != 2 * count:
        raise StudyError("the resistor loads did not replace MP3 and MP4")
    return result


def rppd_body(cell):
    """The rppd segments of a cell."""
    return [device for device in cell.devices if isinstance(device, cdl.Resistor) and device.model == DIVIDER_MODEL]


def body_area(text, cell_name=BUFFER):
    """Sum of w * l * m (um2) over the cell's rppd segments."""
    found = rppd_body(parse(text, cell_name))
    if not found:
        raise StudyError(f"{cell_name} has no rppd segments")
    return sum(device.w * device.l * device.m for device in found)


def resistor_load_size(text):
    """Segment count, width and length (um) of each rppd load, which must be alike."""
    cell = parse(text, BUFFER)
    sizes = set()
    for name in RESISTOR_LOADS:
        label = name[2:]
        segments = [device for device in rppd_body(cell) if device.name.upper().startswith(f"XRL{label}_")]
        if not segments:
            raise StudyError(f"{BUFFER} has neither {name} nor rppd segments in its place")
        shapes = sorted({(device.w, device.l) for device in segments})
        if len(shapes) != 1:
            raise StudyError(f"the rppd segments in place of {name} differ: {shapes}")
        sizes.add((len(segments), *shapes[0]))
    if len(sizes) != 1:
        raise StudyError(f"the rppd loads differ: {sorted(sizes)}")
    return sizes.pop()


def rppd_loads(count, length):
    """The baseline cells with MP3 and MP4 replaced by rppd loads: a reported baseline, never a candidate."""
    for cell in CELLS:
        check_frozen(cell)
    baseline = {cell: read(frozen_path(cell)) for cell in CELLS}
    texts = dict(baseline, **{BUFFER: resistor_loads(baseline[BUFFER], count, length)})
    note = (f"baseline at {BASELINE_AT} with MP3 and MP4 each replaced by {count} rppd segments of "
            f"{RESISTOR_WIDTH:g}u/{length:g}u")
    return Scheme("rppd_loads", f"reported baseline, never a candidate: baseline at {BASELINE_AT} with rppd loads "
                                f"of {count} x {RESISTOR_WIDTH:g}/{length:g}", headed(texts, note), False)


def headed(texts, note):
    """Texts with a first line that says how the study made them."""
    return {cell: f"* {cell}, {note}, generated by {GENERATOR}\n{text}" for cell, text in texts.items()}


def load_size(texts):
    """The common W and L (um) of the buffer's loads and of the replica's, if the bias cell has one."""
    sizes = set()
    for cell, names in LOADS.items():
        subcircuit = parse(texts[cell], cell)
        placed = {device.name.upper(): device for device in subcircuit.devices}
        for name in names:
            if name.upper() in placed:
                sizes.add((placed[name.upper()].w, placed[name.upper()].l))
            elif cell == BUFFER:
                raise StudyError(f"{cell} has no load {name}")
    if len(sizes) != 1:
        raise StudyError(f"the loads differ: {sorted(sizes)}")
    return sizes.pop()


def schemes():
    """Every scheme of the study: the baseline, the drawn cells and the drawn cells with one change each."""
    for cell in CELLS:
        check_frozen(cell)
    baseline = {cell: read(frozen_path(cell)) for cell in CELLS}
    drawn = {cell: read(drawn_path(cell)) for cell in CELLS}
    width, length = load_size(drawn)
    drawn_divider = divider(parse(drawn[BIAS], BIAS))
    found = [
        Scheme("baseline", f"baseline at {BASELINE_AT}: rppd mirror, loads 1.05/0.45 on VSS", baseline, False),
        Scheme("drawn", f"drawn: loop, loads {width:g}/{length:g}, drop at "
                        f"{share_text(drawn_divider.top, drawn_divider.bottom)} (divider of {drawn_divider.top} + "
                        f"{drawn_divider.bottom} equal segments)", drawn, True),
    ]
    for load_width, load_length in LOAD_SIZES:
        if (load_width, load_length) == (width, length):
            raise StudyError(f"loads {load_width:g}/{load_length:g} are the drawn size already")
        key = f"loads_{load_width:g}_{load_length:g}".replace(".", "p")
        found.append(Scheme(key, f"drawn with loads {load_width:g}/{load_length:g}",
                            headed(set_loads(drawn, load_width, load_length),
                                   f"drawn with MP3, MP4 and MPR at {load_width:g}u/{load_length:g}u"), True))
    for key, top, bottom in SHARES:
        if Fraction(top, top + bottom) == drawn_divider.share:
            raise StudyError(f"a drop of {share_text(top, bottom)} is the drawn share already")
        share = dict(drawn, **{BIAS: set_share(drawn[BIAS], top, bottom)})
        found.append(Scheme(key, f"drawn with the drop at {share_text(top, bottom)} (divider of {top} + {bottom} "
                                 f"equal segments)", headed(share, f"drawn with a {top}:{bottom} divider"), True))
    ota = dict(drawn, **{BIAS: five_transistor(drawn[BIAS])})
    found.append(Scheme("ota_5t", "drawn with a five-transistor OTA", headed(ota, "drawn with a five-transistor OTA"), True))
    for scheme in found:
        for cell in CELLS:
            parse(scheme.texts[cell], cell)
    return found
