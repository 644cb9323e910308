"""Minimum-supply study logic"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"
CROSSED = ROOT / "signoff" / "window.limits.toml"

# Supply sweep grid, counted in 10 mV steps
SWEEP_TOP = 1.50
SWEEP_BOTTOM = 0.70
SWEEP_STEP = 0.01

# Ratio band of the two threshold methods; a factor of 2 or a sign error always lands outside
VT_RATIO_LOW = 1 / math.sqrt(2)
VT_RATIO_HIGH = math.sqrt(2)


class StudyError(Exception):
    pass


def sweep_supplies():
    """Supplies of the sweep, from the top down, rounded to the 10 mV grid."""
    count = round((SWEEP_TOP - SWEEP_BOTTOM) / SWEEP_STEP)
    return [round(SWEEP_TOP - index * SWEEP_STEP, 2) for index in range(count + 1)]


def read_limits(path=LIMITS, suffix=""):
    """Swing and bus level windows in mV from the rows swing, bus2_high and bus2_low, each name with suffix."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the limits in {path}: {error}") from None
    try:
        return {
            "swing": (rows[f"swing{suffix}"]["min"], rows[f"swing{suffix}"]["max"]),
            "high_drop": (None, rows[f"bus2_high{suffix}"]["max"]),
            "low_drop": (rows[f"bus2_low{suffix}"]["min"], rows[f"bus2_low{suffix}"]["max"]),
        }
    except KeyError as error:
        raise StudyError(f"{path} lacks {error}") from None


def read_corners(path=CROSSED):
    """Corners by name as (process, temperature, supply, resistor), in the file's order; resistor typ if unset."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"cannot read the corners in {path}: {error}") from None
    corners = {}
    for number, entry in enumerate(entries, 1):
        try:
            name, process, resistor = entry["name"], entry["process"], entry.get("res", "typ")
            temperature, supply = entry["temp"], float(entry["vdd"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise StudyError(f"corner {number} in {path} has no usable {error}") from None
        if not all(isinstance(word, str) and word.isidentifier() for word in (name, process, resistor)):
            raise StudyError(f"corner {number} in {path} has a name, process or resistor that is not a word")
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
            raise StudyError(f"corner {name} in {path} has temperature {temperature!r}")
        if not (math.isfinite(supply) and SWEEP_BOTTOM < supply <= SWEEP_TOP):
            raise StudyError(f"corner {name} in {path} has supply {supply}, outside the sweep")
        if name in corners:
            raise StudyError(f"corner {name} appears twice in {path}")
        corners[name] = (process, temperature, supply, resistor)
    if not corners:
        raise StudyError(f"{path} names no corner")
    return corners


def match_corners(wanted, corners):
    """For each wanted corner, the name of the corner with the same settings among corners."""
    found = {}
    for name, settings in wanted.items():
        same = [other for other, values in corners.items() if values == settings]
        if len(same) != 1:
            raise StudyError(f"{len(same)} corners have the settings of {name} {settings}, not 1")
        found[name] = same[0]
    return found


def level_failures(high_drop_mv, low_drop_mv, limits):
    """The level limits that one point misses, as 'name < edge' or 'name > edge'; an empty list passes."""
    values = {"swing": low_drop_mv - high_drop_mv, "high_drop": high_drop_mv, "low_drop": low_drop_mv}
    failures = []
    for name, (low, high) in limits.items():
        value = values[name]
        if not math.isfinite(value):
            raise StudyError(f"{name} is {value}")
        if low is not None and value < low:
            failures.append(f"{name} < {low:g}")
        elif high is not None and value > high:
            failures.append(f"{name} > {high:g}")
    return failures


def lowest_passing_supply(points, supply):
    """Lowest supply from which every point up to supply passes; None if supply itself fails.

    points holds (supply, passed) pairs in any order and must contain supply itself."""
    lowest, at_bottom = lowest_passing_or_bottom(points, supply)
    if at_bottom:
        raise StudyError(f"every point down to {lowest} V passes, so the sweep does not reach the edge")
    return lowest


def lowest_passing_or_bottom(points, supply):
    """As lowest_passing_supply, with a second value that is True when every point down to the bottom passes."""
    ordered = sorted(points, key=lambda point: point[0], reverse=True)
    below = [point for point in ordered if point[0] <= supply + 1e-9]
    if not below or abs(below[0][0] - supply) > 1e-9:
        raise StudyError(f"the sweep has no point at {supply} V")
    if len(below) < 2:
        raise StudyError(f"the sweep has no point below {supply} V")
    lowest = None
    for voltage, passed in below:
        if not passed:
            break
        lowest = voltage
    return lowest, lowest is not None and lowest == below[-1][0]


def fits(minimum_supply, supply):
    """True when a minimum supply lies at or below the corner's own supply."""
    if minimum_supply is None:
        return False
    if not math.isfinite(minimum_supply):
        raise StudyError(f"minimum supply is {minimum_supply}")
    return minimum_supply <= supply + 1e-9


def worst_corner(margins):
    """Corner with the least margin; margins maps corner to a number, None meaning no fit."""
    if not margins:
        raise StudyError("no corner to pick from")
    worst = None
    for corner, margin in margins.items():
        if margin is not None and not math.isfinite(margin):
            raise StudyError(f"margin at {corner} is {margin}")
        if worst is None:
            worst = corner
        elif margin is None:
            if margins[worst] is not None:
                worst = corner
        elif margins[worst] is not None and margin < margins[worst]:
            worst = corner
    return worst


def least_and_greatest(values):
    """Keys of the least and the greatest value; the first of equal values wins."""
    if not values:
        raise StudyError("no value to pick from")
    least = greatest = None
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"value at {key} is {value}")
        if least is None or value < values[least]:
            least = key
        if greatest is None or value > values[greatest]:
            greatest = key
    return least, greatest


def window_margins(smallest, largest, window):
    """Distance of the smallest sample to the window's lower edge and of the largest to its upper edge."""
    low, high = window
    if smallest > largest:
        raise StudyError(f"smallest {smallest} exceeds largest {largest}")
    return smallest - low, high - largest


def within(value, least=None, most=None):
    """True when value lies inside the given bounds, edges included."""
    if not math.isfinite(value):
        raise StudyError(f"value is {value}")
    return (least is None or value >= least) and (most is None or value <= most)


def extremes(values):
    """Smallest and largest of a list of samples."""
    if not values:
        raise StudyError("no samples")
    for value in values:
        if not math.isfinite(value):
            raise StudyError(f"sample is {value}")
    return min(values), max(values)


def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise StudyError("the table holds no data")
    header = lines[0]
    if header[1:] != list(names):
        raise StudyError(f"the table's columns are {' '.join(header)}, not the scale and {' '.join(names)}")
    columns = {name: [] for name in ["scale", *names]}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise StudyError(f"table line {number} has {len(words)} columns, not {len(header)}")
        for name, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise StudyError(f"table line {number} is not numeric: {' '.join(words)}") from None
            if not math.isfinite(value):
                raise StudyError(f"table line {number} holds {word}")
            columns[name].append(value)
    return columns


def constant_current_vt(gate_voltages, currents, criterion):
    """Gate voltage at which the drain current magnitude first reaches criterion, interpolated in log(I)."""
    if len(gate_voltages) != len(currents) or len(currents) < 5:
        raise StudyError(f"{len(currents)} sweep points are too few")
    points = sorted(zip(gate_voltages, (abs(current) for current in currents)))
    if points[0][1] >= criterion:
        raise StudyError(f"the current at the sweep's start already exceeds {criterion:.3g} A")
    for (voltage_1, current_1), (voltage_2, current_2) in zip(points, points[1:]):
        if current_1 < criterion <= current_2:
            if current_1 <= 0:
                return voltage_2
            fraction = math.log(criterion / current_1) / math.log(current_2 / current_1)
            return voltage_1 + fraction * (voltage_2 - voltage_1)
    raise StudyError(f"the current never reaches {criterion:.3g} A")


def check_threshold(model_vt, sweep_vt):
    """Ratio of the model's threshold to the constant-current one; fails outside the band."""
    if not (math.isfinite(model_vt) and math.isfinite(sweep_vt)) or sweep_vt <= 0:
        raise StudyError(f"threshold values {model_vt} and {sweep_vt} cannot be compared")
    ratio = model_vt / sweep_vt
    if not VT_RATIO_LOW <= ratio <= VT_RATIO_HIGH:
        raise StudyError(f"the model's threshold {model_vt:.4f} V is {ratio:.2f} times the constant-current "
                         f"{sweep_vt:.4f} V, outside {VT_RATIO_LOW:.3f} to {VT_RATIO_HIGH:.3f}")
    return ratio


def load_headroom(values):
    """Headroom of a PMOS load whose gate sits on VPBIAS, from its operating point (volts, amperes, ohms).

    values holds vdd, vpbias, vtp (the load's |V_TP|), ibias, rp (the load's |V_DS| / I_D) and vdss (the
    model's saturation voltage). The load stays in triode while I_BIAS R_P lies below |V_GS| - |V_TP|."""
    names = ("vdd", "vpbias", "vtp", "ibias", "rp", "vdss")
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"the load headroom lacks {' '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise StudyError(f"the load's {name} is {values[name]}")
    for name in ("ibias", "rp", "vtp", "vdss"):
        if values[name] <= 0:
            raise StudyError(f"the load's {name} is {values[name]}, not positive")
    if not 0 <= values["vpbias"] < values["vdd"]:
        raise StudyError(f"VPBIAS {values['vpbias']} V lies outside VSS to VDD {values['vdd']} V")
    gate_source = values["vdd"] - values["vpbias"]
    overdrive = gate_source - values["vtp"]
    drop = values["ibias"] * values["rp"]
    return {
        "gate_source": gate_source,
        "overdrive": overdrive,
        "drop": drop,
        "margin": overdrive - drop,
        "vdss_margin": values["vdss"] - drop,
        "minimum": values["vpbias"] + values["vtp"] + drop,
    }


def in_triode(overdrive, drop):
    """True when a load's drop lies below its |V_GS| - |V_TP|; the edge itself counts as saturated."""
    if not (math.isfinite(overdrive) and math.isfinite(drop)):
        raise StudyError(f"overdrive {overdrive} and drop {drop} cannot be compared")
    return drop < overdrive


def expression(topology, values):
    """The paper's minimum supply for a topology kind from V_BIAS, V_T, |V_TP| and I_BIAS R_P (volts)."""
    base = 2 * values["vbias"] - values["vt"]
    if topology in ("t1", "t4", "sw"):
        return base
    if topology == "t2":
        return base + values["vtp"]
    if topology == "t3":
        return base + values["ibias"] * values["rp"]
    raise StudyError(f"no expression for {topology}")
