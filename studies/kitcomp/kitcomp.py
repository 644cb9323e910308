"""Kit comparison bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.review import probes  # noqa: E402
from zarcol import cdl  # noqa: E402

DECK = ROOT / "studies" / "kitcomp" / "kitcomp.sp"
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"
CONFIG = "signoff/zarcol.toml"
BUFFER = "zarcol_pfbuf_t3_1"
BIAS = "zarcol_pfbias"
KIT_CELL = "sg13g2_ebufn_2"
CELLS = [BUFFER, BIAS, KIT_CELL]
BUFFER_LEF = ROOT / "views" / "lef" / f"{BUFFER}.lef"
TRAN = "tran 20p 80n 0 20p"
STOP = 80e-9
WAVE = "kitcomp_wave.dat"
WAVE_COLUMNS = ["time", "v(a)", "v(enb)", "v(z_zar)", "v(z_kit)",
                "i(vzardd)", "i(vzarss)", "i(vkitdd)", "i(vkitss)"]
STATIC = ["supply_v", "bias_a", "zar_on_low_a", "zar_on_high_a", "zar_off_low_a", "zar_off_high_a",
          "kit_on_low_a", "kit_on_high_a", "kit_off_low_a", "kit_off_high_a"]
MIN_SWING = 0.1
SETTLE_LIMIT = 1e-3
SETTLE_SPAN = 2e-9
LEVEL_BEFORE = 0.1e-9
WINDOW_BEFORE = 0.5e-9
SUPPLY_TOLERANCE = 1e-6
PRINTING = threading.Lock()
FAILURE = re.compile(r"error|abort|fail|too small|singular", re.IGNORECASE)
ROWS = [
    ("area_um2", "area", "um2", 4),
    ("high_v", "Z high level", "V", None),
    ("low_v", "Z low level", "V", None),
    ("delay_rise_ps", "A to Z delay, Z rising", "ps", 4),
    ("delay_fall_ps", "A to Z delay, Z falling", "ps", 4),
    ("enable_ps", "enable time, ENB or TE_B falling to Z falling", "ps", 4),
    ("idd_on_ua", "supply current, enabled", "uA", 4),
    ("idd_off_na", "supply current, disabled", "nA", 4),
    ("idd_bias_ua", "supply current of the bias cell", "uA", 4),
    ("vdd_pp_ua", "VDD current peak-to-peak over both edges", "uA", 4),
    ("vss_pp_ua", "VSS current peak-to-peak over both edges", "uA", 4),
]


class KitcompError(Exception):
    pass


def say(text):
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


# corners and deck
def corners(limits=LIMITS):
    """Corners of the specification with the kit's model sections that signoff picks for them."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitcompError(f"cannot read the corners: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]), "temp": corner["temp"],
                "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
        except (KeyError, TypeError, ValueError) as error:
            raise KitcompError(f"{limits} has a corner without a usable {error}") from None
    if len(found) != 3:
        raise KitcompError(f"{limits} names {len(found)} corners, not 3")
    return found


def header(corner, kit):
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


def schematic_ports(cells=(BUFFER, BIAS)):
    """Port count of each own cell, from its CDL under cells/."""
    counts = {}
    for cell in cells:
        try:
            counts[cell] = len(cdl.read_cell(ROOT / "cells" / cell / f"{cell}.cdl", cell).ports)
        except cdl.CdlError as error:
            raise KitcompError(str(error)) from None
    return counts


def check_instances(body, ports, source):
    """Every instance of an own cell in the deck must connect as many nodes as the cell has ports."""
    seen = set()
    for number, line in enumerate(body.splitlines(), 1):
        words = line.split()
        if not words or words[0][0].upper() != "X" or words[-1] not in ports:
            continue
        nodes = len(words) - 2
        if nodes != ports[words[-1]]:
            raise KitcompError(f"{source} line {number}: {words[0]} connects {nodes} nodes to {words[-1]}, "
                               f"which has {ports[words[-1]]} ports")
        seen.add(words[-1])
    missing = sorted(set(ports) - seen)
    if missing:
        raise KitcompError(f"{source} places no {' '.join(missing)}")


def deck(name, corner, kit, netlists, source=DECK):
    body = Path(source).read_text()
    if TRAN not in body.splitlines():
        raise KitcompError(f"{source} does not run '{TRAN}'")
    check_instances(body, schematic_ports(), source)
    includes = "".join(f".include {Path(netlists) / (cell + '.spice')}\n" for cell in CELLS)
    title = f"* Kit comparison at {name}, written by studies/kitcomp/kitcomp.py from studies/kitcomp/kitcomp.sp\n"
    return title + header(corner, kit) + includes + body.split("\n", 1)[1]


# extraction
def extract(out, jobs):
    netlists = out / "extracted"
    command = ["signoff", "extract", "-j", str(jobs), "--out", str(out / "extract"), "--to", str(netlists),
               CONFIG] + CELLS
    say(" ".join(command))
    if netlists.exists():
        shutil.rmtree(netlists)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise KitcompError(f"cannot start signoff: {error}") from None
    say((result.stdout + result.stderr).rstrip())
    if result.returncode != 0:
        raise KitcompError(f"signoff extract ended with {result.returncode}")
    for cell in CELLS:
        path = netlists / f"{cell}.spice"
        if not path.exists() or not re.search(rf"(?im)^\.subckt\s+{cell}\s", path.read_text()):
            raise KitcompError(f"signoff extract left no subcircuit {cell} in {path}")
    return netlists


# ngspice output
def check_output(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise KitcompError(f"ngspice reported: {line.strip()}")


def read_static(text):
    check_output(text)
    try:
        return probes.read_measures(text, STATIC)
    except probes.ProbeError as error:
        raise KitcompError(str(error)) from None


def read_wave(path):
    """Columns that wrdata writes with wr_singlescale and wr_vecnames, up to the end of the run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitcompError(f"cannot read the waveform: {error}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != WAVE_COLUMNS:
        raise KitcompError(f"the header of {path} is not {' '.join(WAVE_COLUMNS)}")
    columns = [[] for _ in WAVE_COLUMNS]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(WAVE_COLUMNS):
            raise KitcompError(f"{path} line {number} has {len(words)} columns, not {len(WAVE_COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise KitcompError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise KitcompError(f"{path} line {number} is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise KitcompError(f"{path} line {number} does not move forward in time")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0] or columns[0][-1] < STOP * (1 - 1e-9):
        raise KitcompError(f"{path} ends before {STOP:.3g} s")
    return dict(zip(WAVE_COLUMNS, columns))


# measurements
def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise KitcompError(f"the waveform does not hold {time:.4g} s")
    for index in range(1, len(times)):
        if time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, falling, after=None):
    """First time after 'after' at which values pass level in the given direction."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (falling and before > level >= now) or (not falling and before < level <= now):
            share = (level - before) / (now - before)
            found = times[index - 1] + share * (times[index] - times[index - 1])
            if after is None or found > after:
                return found
    edge = "falling" if falling else "rising"
    raise KitcompError(f"no {edge} crossing of {level:.4f} after {after if after is not None else 0:.4g} s")


def delay(times, trigger, trigger_level, target, target_level, falling, after=None):
    """Trigger edge at its level to the next target edge at its level, both in the same direction."""
    start = crossing(times, trigger, trigger_level, falling, after)
    before = value_at(times, target, start)
    if (falling and before <= target_level) or (not falling and before >= target_level):
        raise KitcompError(f"the target is already past {target_level:.4f} when the trigger crosses")
    return crossing(times, target, target_level, falling, start) - start


def mid_swing(high, low):
    if high - low < MIN_SWING:
        raise KitcompError(f"high {high:.4f} V and low {low:.4f} V are less than {MIN_SWING} V apart")
    return (high + low) / 2


def settled(times, values, time):
    """Level at time, which must have moved less than SETTLE_LIMIT over the SETTLE_SPAN before."""
    level = value_at(times, values, time)
    change = abs(level - value_at(times, values, time - SETTLE_SPAN))
    if change >= SETTLE_LIMIT:
        raise KitcompError(f"the level at {time:.4g} s still moves {change * 1e3:.2f} mV in {SETTLE_SPAN:.3g} s")
    return level


def peak_to_peak(times, values, start, stop):
    if start < times[0] or stop > times[-1] or stop <= start:
        raise KitcompError(f"the window {start:.4g} to {stop:.4g} s is not inside the waveform")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise KitcompError(f"the window {start:.4g} to {stop:.4g} s holds {len(inside)} points")
    return max(inside) - min(inside)


def greatest(values):
    if not values:
        raise KitcompError("no value to pick from")
    return max(values)


# figures of one run
def cell_figures(wave, supply, output, vdd_current, vss_current, mid_from_levels):
    """Levels, delays, enable time and supply ripple of one buffer, currents in A as ngspice prints them."""
    times, a, enb, z = wave["time"], wave["v(a)"], wave["v(enb)"], wave[output]
    half = supply / 2
    enable_at = crossing(times, enb, half, falling=True)
    rise_at = crossing(times, a, half, falling=False, after=enable_at)
    fall_at = crossing(times, a, half, falling=True, after=rise_at)
    high = settled(times, z, fall_at - LEVEL_BEFORE)
    low = settled(times, z, times[-1])
    enabled_low = settled(times, z, rise_at - LEVEL_BEFORE)
    if abs(enabled_low - low) >= SETTLE_LIMIT:
        raise KitcompError(f"the low level after enable ({enabled_low:.4f} V) and at the end ({low:.4f} V) differ")
    level = mid_swing(high, low) if mid_from_levels else half
    if not low < level < high:
        raise KitcompError(f"the threshold {level:.4f} V lies outside the levels {low:.4f} to {high:.4f} V")
    start = rise_at - WINDOW_BEFORE
    return {
        "high_v": high,
        "low_v": low,
        "delay_rise_ps": delay(times, a, half, z, level, falling=False, after=enable_at) * 1e12,
        "delay_fall_ps": delay(times, a, half, z, level, falling=True, after=rise_at) * 1e12,
        "enable_ps": delay(times, enb, half, z, level, falling=True) * 1e12,
        "vdd_pp_ua": peak_to_peak(times, wave[vdd_current], start, times[-1]) * 1e6,
        "vss_pp_ua": peak_to_peak(times, wave[vss_current], start, times[-1]) * 1e6,
    }


def figures(static, wave, vdd):
    if abs(static["supply_v"] - vdd) > SUPPLY_TOLERANCE:
        raise KitcompError(f"the deck ran at {static['supply_v']} V, not at the corner's {vdd} V")
    buffer = cell_figures(wave, vdd, "v(z_zar)", "i(vzardd)", "i(vzarss)", mid_from_levels=True)
    kit = cell_figures(wave, vdd, "v(z_kit)", "i(vkitdd)", "i(vkitss)", mid_from_levels=False)
    for prefix, cell in (("zar", buffer), ("kit", kit)):
        cell["idd_on_ua"] = greatest([static[f"{prefix}_on_low_a"], static[f"{prefix}_on_high_a"]]) * 1e6
        cell["idd_off_na"] = greatest([static[f"{prefix}_off_low_a"], static[f"{prefix}_off_high_a"]]) * 1e9
    return {BUFFER: buffer, KIT_CELL: kit, BIAS: {"idd_bias_ua": static["bias_a"] * 1e6}}


# area
def lef_area(text, cell):
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise KitcompError(f"the LEF has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise KitcompError(f"macro {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def areas(kit):
    kit_lef = Path(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    try:
        return {BUFFER: lef_area(BUFFER_LEF.read_text(), BUFFER), KIT_CELL: lef_area(kit_lef.read_text(), KIT_CELL)}
    except OSError as error:
        raise KitcompError(f"cannot read a LEF: {error}") from None


# runs
def prepare(folder, kit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")


def run_corner(name, corner, out, kit, netlists):
    folder = out / name
    prepare(folder, kit)
    say(f"running {name} in {folder}")
    try:
        text = probes.ngspice(folder, "run", deck(name, corner, kit, netlists))
    except probes.ProbeError as error:
        raise KitcompError(str(error)) from None
    result = figures(read_static(text), read_wave(folder / WAVE), corner["vdd"])
    say(f"finished {name}")
    return result


def number(value, digits):
    """Value to the given significant digits, or to 0.1 mV for a level (digits None)."""
    if digits is None:
        return f"{value:.4f}"
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def table(results, area):
    names = list(results)
    lines = ["| figure | unit | cell | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for key, label, unit, digits in ROWS:
        for cell in (BUFFER, KIT_CELL, BIAS):
            if key == "area_um2":
                if cell not in area:
                    continue
                values = [area[cell]] * len(names)
            elif key in results[names[0]][cell]:
                values = [results[name][cell][key] for name in names]
            else:
                continue
            cells = " | ".join(number(value, digits) for value in values)
            lines.append(f"| {label} | {unit} | {cell} | {cells} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare zarcol_pfbuf_t3_1 with sg13g2_ebufn_2 after extraction")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/kitcomp"))
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = arguments.out if arguments.out.is_absolute() else ROOT / arguments.out
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    try:
        table_corners = corners()
        chosen = arguments.corner or list(table_corners)
        unknown = [name for name in chosen if name not in table_corners]
        if unknown:
            raise KitcompError(f"unknown corner {' '.join(unknown)}")
        out.mkdir(parents=True, exist_ok=True)
        netlists = extract(out, arguments.jobs)
        area = areas(kit)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(run_corner, name, table_corners[name], out, kit, netlists)
                       for name in chosen}
            results = {name: future.result() for name, future in futures.items()}
    except (KitcompError, OSError) as error:
        print(f"kitcomp: {error}", file=sys.stderr)
        return 1
    text = table(results, area)
    (out / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
