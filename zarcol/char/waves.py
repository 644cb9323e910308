"""Waveform measurements"""

import math

from zarcol.char.spice import CharError

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.005
ROUNDING = 1e-13


def window(times, values, start, stop):
    """Samples with start < t < stop, and the values interpolated at both ends."""
    if stop <= start:
        raise CharError(f"an empty window from {start:.4g} to {stop:.4g} s")
    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return [(start, value_at(times, values, start))] + inner + [(stop, value_at(times, values, stop))]


def value_at(times, values, when):
    """Linear interpolation at one time inside the run; 0.1 ps of rounding is allowed at its ends."""
    if times and times[-1] < when <= times[-1] + ROUNDING:
        when = times[-1]
    if times and times[0] - ROUNDING <= when < times[0]:
        when = times[0]
    if not times or when < times[0] or when > times[-1]:
        raise CharError(f"time {when:.4g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= when:
            before, after = times[index - 1], times[index]
            if after == before:
                return values[index]
            share = (when - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising, start, stop=math.inf):
    """First time after start at which the wave crosses level in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        hit = before < level <= after if rising else before > level >= after
        if hit:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    sense = "rise" if rising else "fall"
    raise CharError(f"the wave does not {sense} through {level:.4g} V after {start:.4g} s")


def settled_level(times, values, stop, span):
    """Level at stop, which must have moved less than SETTLED of the swing over the span before it."""
    end = value_at(times, values, stop)
    earlier = value_at(times, values, stop - span)
    return end, abs(end - earlier)


def edge(times, values, begin, settle, stop):
    """Delay reference and slew of one output edge between two steady levels.

    The output threshold lies halfway between the level before the edge and the settled level at
    stop, and the slew is taken between 20 and 80 percent of that excursion.
    """
    start = value_at(times, values, begin)
    end, drift = settled_level(times, values, stop, settle)
    swing = end - start
    if abs(swing) < 1e-3:
        raise CharError(f"the output moves only {swing * 1e3:.3g} mV after {begin:.4g} s")
    if drift > SETTLED * abs(swing):
        raise CharError(f"the output has not settled by {stop:.4g} s: it moved {drift * 1e3:.3g} mV "
                        f"of a {abs(swing) * 1e3:.3g} mV edge in the last {settle:.3g} s")
    rising = swing > 0
    middle = crossing(times, values, start + 0.5 * swing, rising, begin, stop)
    low = crossing(times, values, start + SLEW_LOW * swing, rising, begin, stop)
    high = crossing(times, values, start + SLEW_HIGH * swing, rising, begin, stop)
    if high <= low:
        raise CharError(f"the 80 percent point comes before the 20 percent point after {begin:.4g} s")
    return {"time": middle, "slew": high - low, "start": start, "end": end, "rising": rising}


def rail_edge(times, values, vdd, rising, begin, stop, share):
    """Delay reference and slew of a CMOS output edge, at half the supply and between 20 and 80 percent
    of it; the output must start and end within share of the supply of its rails."""
    start = value_at(times, values, begin)
    end = value_at(times, values, stop)
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(start - before) > share * vdd:
        raise CharError(f"the output is at {start:.4g} V at {begin:.4g} s, not within {share * 100:g} percent "
                        f"of the supply of {before:g} V")
    if abs(end - after) > share * vdd:
        raise CharError(f"the output ends at {end:.4g} V at {stop:.4g} s, not within {share * 100:g} percent "
                        f"of the supply of {after:g} V")
    middle = crossing(times, values, 0.5 * vdd, rising, begin, stop)
    low = crossing(times, values, SLEW_LOW * vdd, rising, begin, stop)
    high = crossing(times, values, SLEW_HIGH * vdd, rising, begin, stop)
    return {"time": middle, "slew": abs(high - low), "start": start, "end": end, "rising": rising}


def input_time(times, values, vdd, rising, begin):
    """Input crossing at half the supply."""
    return crossing(times, values, 0.5 * vdd, rising, begin)


def integral(times, values, start, stop):
    """Trapezoidal integral between start and stop."""
    picked = window(times, values, start, stop)
    total = 0.0
    for (t0, v0), (t1, v1) in zip(picked, picked[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def average(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)
