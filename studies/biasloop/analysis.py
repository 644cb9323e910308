"""Bias-loop study logic"""

import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$")
# ngspice goes on after some of these, so a log that printed every value can still be a failed run.
# A singular matrix during an operating point's Newton steps is not among them: ngspice then steps gmin,
# and an analysis that still fails says so with "Error" or "aborted".
TROUBLE = re.compile(r"\berror\b|\bfatal\b|aborted|interrupted|timestep too small|no convergence", re.IGNORECASE)


class StudyError(Exception):
    pass


# ngspice logs
def read_log(text, expected):
    """Values printed as 'name = number', each name exactly as often as expected[name] says.

    Returns a dict of name to the list of its values in printed order. Any error line, a value that
    is not a finite number, a name printed too often and a name printed too rarely all fail."""
    found = {name: [] for name in expected}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if TROUBLE.search(stripped):
            raise StudyError(f"line {number} reports a failure: {stripped}")
        match = MEASURE.match(stripped)
        if match is None or match[1] not in found:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise StudyError(f"line {number}: {name} is not a number: '{word}'") from None
        if not math.isfinite(value):
            raise StudyError(f"line {number}: {name} is {word}")
        found[name].append(value)
        if len(found[name]) > expected[name]:
            raise StudyError(f"line {number}: {name} printed more than {expected[name]} times")
    short = [f"{name} ({len(values)} of {expected[name]})" for name, values in found.items()
             if len(values) < expected[name]]
    if short:
        raise StudyError(f"the log ends without {', '.join(short)}")
    return found


def single(values):
    """The log's values as one number per name, for names printed once."""
    out = {}
    for name, printed in values.items():
        if len(printed) != 1:
            raise StudyError(f"{name} printed {len(printed)} times, not once")
        out[name] = printed[0]
    return out


# window
@dataclass(frozen=True)
class Window:
    low: float
    high: float


@dataclass(frozen=True)
class Limits:
    swing: Window
    bus2_low: Window
    bus2_high_max: float


def read_limits(path=LIMITS):
    """The swing window and the bus2 edges (mV) from the rows swing, bus2_low and bus2_high."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the limits in {path}: {error}") from None
    try:
        return Limits(Window(float(rows["swing"]["min"]), float(rows["swing"]["max"])),
                      Window(float(rows["bus2_low"]["min"]), float(rows["bus2_low"]["max"])),
                      float(rows["bus2_high"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} gives no usable swing, bus2_low or bus2_high bound ({error})") from None


def margins(least, greatest, window):
    """Distance of the least value above the lower edge and of the greatest below the upper edge."""
    for value in (least, greatest):
        if not math.isfinite(value):
            raise StudyError(f"cannot judge {value} against the window")
    if least > greatest:
        raise StudyError(f"least {least} exceeds greatest {greatest}")
    return least - window.low, window.high - greatest


def inside(margin):
    """A margin of zero sits on the edge, which the window includes."""
    if not math.isfinite(margin):
        raise StudyError(f"margin is {margin}")
    return margin >= 0


def margin_text(margin):
    return f"{margin:+.1f}" + ("" if inside(margin) else " outside")


# picks and spreads
def least_greatest(values):
    """Keys of the least and the greatest value of a dict; the first key wins a tie."""
    if not values:
        raise StudyError("no values to pick from")
    least = greatest = None
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{key} has no usable value ({value})")
        if least is None or value < values[least]:
            least = key
        if greatest is None or value > values[greatest]:
            greatest = key
    return least, greatest


def nearest(values, target):
    """Key of the value nearest target; the first key wins a tie."""
    if not values:
        raise StudyError("no values to pick from")
    best = None
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{key} has no usable value ({value})")
        if best is None or abs(value - target) < abs(values[best] - target):
            best = key
    return best


def bisect(measure, low, high, steps, target):
    """Bisection of an increasing measure for target over low..high, a fixed count of steps.

    measure(argument, label) returns the figure. Returns (label, argument, value) of every evaluation,
    the two ends first. Ends that do not bracket the target, or a midpoint outside its bracket's
    values, fail."""
    if steps < 1 or not low < high:
        raise StudyError(f"cannot bisect {low:g}..{high:g} in {steps} steps")
    done = [("low end", low, measure(low, "low end")), ("high end", high, measure(high, "high end"))]
    at_low, at_high = done[0][2], done[1][2]
    for value in (at_low, at_high):
        if not math.isfinite(value):
            raise StudyError(f"the measure is {value} at an end")
    if not at_low < target < at_high:
        raise StudyError(f"{low:g}..{high:g} gives {at_low:.4g}..{at_high:.4g}, which does not bracket {target:g}")

    # halve the bracket
    for step in range(1, steps + 1):
        middle = (low + high) / 2
        label = f"step {step} of {steps}"
        value = measure(middle, label)
        if not (math.isfinite(value) and at_low <= value <= at_high):
            raise StudyError(f"{label}: {value:.4g} at {middle:g} lies outside {at_low:.4g}..{at_high:.4g}, "
                             f"so the measure does not increase")
        done.append((label, middle, value))
        if value < target:
            low, at_low = middle, value
        else:
            high, at_high = middle, value
    return done


def read_goal(figure, path=LIMITS):
    """The max of the [[goal]] row for figure."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("goal", []) if row.get("figure") == figure]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, AttributeError) as error:
        raise StudyError(f"cannot read the goals in {path}: {error}") from None
    if len(rows) != 1:
        raise StudyError(f"{path} has {len(rows)} goals for {figure}, not 1")
    try:
        value = float(rows[0]["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} gives no usable max for {figure} ({error})") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{path} gives {value} as the max for {figure}")
    return value


def spread(samples):
    """Least, greatest and sample standard deviation of a list of samples."""
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} samples are too few for a spread")
    for value in samples:
        if not math.isfinite(value):
            raise StudyError(f"a sample is {value}")
    if max(samples) == min(samples):
        raise StudyError(f"all {len(samples)} samples are equal ({samples[0]}), so the mismatch draws did not vary")
    return min(samples), max(samples), statistics.stdev(samples)


def complete(table, corners, what):
    """The table's rows in corner order; a missing or unexpected corner fails, naming it."""
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise StudyError(f"{', '.join(missing)} missing from {what}")
    extra = [corner for corner in table if corner not in corners]
    if extra:
        raise StudyError(f"{what} holds {', '.join(extra)}, which is not a corner of the study")
    return [(corner, table[corner]) for corner in corners]


def agree(what, first, second, tolerance):
    """Two ways to the same figure must agree within tolerance."""
    if not (math.isfinite(first) and math.isfinite(second)) or abs(first - second) > tolerance:
        raise StudyError(f"{what}: {first:.4g} against {second:.4g}, more than {tolerance:g} apart")


# markdown
def table(headings, rows):
    def line(cells):
        return "| " + " | ".join(str(cell) for cell in cells) + " |"
    widths = {len(row) for row in rows}
    if widths - {len(headings)}:
        raise StudyError(f"a table row has {sorted(widths)} cells for {len(headings)} headings")
    return "\n".join([line(headings), "|" + "---|" * len(headings)] + [line(row) for row in rows])


def replace_block(text, begin, end, block):
    """Report text with everything between the begin and end marker lines set to block."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StudyError(f"the report needs exactly one '{begin}' line followed by one '{end}' line")
    return "\n".join(lines[:starts[0] + 1] + block.rstrip("\n").splitlines() + lines[ends[0]:]) + "\n"
