"""Minimum-supply study logic"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"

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


def read_limits(path=LIMITS):
    """Swing and bus level windows in mV from the specification's rows swing, bus2_high and bus2_low."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"cannot read the limits in {path}: {error}") from None
    try:
        return {
            "swing": (rows["swing"]["min"], rows["swing"]["max"]),
            "high_drop": (None, rows["bus2_high"]["max"]),
            "low_drop": (rows["bus2_low"]["min"], rows["bus2_low"]["max"]),
        }
    except KeyError as error:
        raise StudyError(f"{path} lacks {error}") from None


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
    if lowest is not None and lowest == below[-1][0]:
        raise StudyError(f"every point down to {lowest} V passes, so the sweep does not reach the edge")
    return lowest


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
