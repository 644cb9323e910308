# Constraint search

import math
from dataclasses import dataclass

MAX_STEPS = 6


class SearchError(Exception):
    """A search that cannot give a bound; calls is the number of simulations it spent."""

    def __init__(self, entry, reason, calls=0):
        super().__init__(f"{entry}: {reason}")
        self.entry = entry
        self.reason = reason
        self.calls = calls


@dataclass(frozen=True)
class Search:
    constraint: float     # least time that worked
    failed: float         # greatest time that failed
    calls: int
    probes: tuple         # (time, worked) in call order


@dataclass(frozen=True)
class Table:
    values: list          # constraints, rows of columns (a flat list for a pulse-width row)
    searches: list        # Search of each entry, same shape
    calls: int


def _check_number(entry, label, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(entry, f"{label} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise SearchError(entry, f"{label} must be above zero, got {value!r}")


def _check_steps(entry, steps):
    if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= MAX_STEPS:
        raise SearchError(entry, f"steps must be a count from 1 to {MAX_STEPS}, got {steps!r}")


def search(works, start, step, resolution, steps=MAX_STEPS, entry="entry"):
    """Least working time near start, with at most `steps` calls of works(time)."""
    _check_number(entry, "start", start)
    _check_number(entry, "step", step, positive=True)
    _check_number(entry, "resolution", resolution, positive=True)
    _check_steps(entry, steps)

    worked = None
    failed = None
    probes = []
    time = start
    while len(probes) < steps:
        # run one simulation
        outcome = works(time)
        if not isinstance(outcome, bool):
            raise SearchError(entry, f"works({time!r}) returned {outcome!r}, not a bool",
                              len(probes) + 1)
        probes.append((time, outcome))
        if outcome:
            worked = time
        else:
            failed = time

        # stop once the bracket is fine enough
        if worked is not None and failed is not None and worked - failed <= resolution:
            break

        # pick the next time
        if failed is None:
            time = worked - step
            step *= 2
        elif worked is None:
            time = failed + step
            step *= 2
        else:
            time = (failed + worked) / 2

    calls = len(probes)
    if worked is None:
        raise SearchError(entry, f"no working time in {calls} calls, "
                                 f"highest tried {failed!r}", calls)
    if failed is None:
        raise SearchError(entry, f"no failing time in {calls} calls, "
                                 f"lowest tried {worked!r}", calls)
    return Search(worked, failed, calls, tuple(probes))


def search_bracket(works, low, high, resolution, steps=MAX_STEPS, entry="entry"):
    """Cold search that starts in the middle of the caller's bracket (low, high)."""
    _check_number(entry, "bracket low", low)
    _check_number(entry, "bracket high", high)
    if not low < high:
        raise SearchError(entry, f"bracket ({low!r}, {high!r}) must have low below high")

    # probe the middle, then the end that can close the bracket
    return search(works, (low + high) / 2, (high - low) / 2, resolution, steps, entry)


def _search_entry(works, bracket, previous, step, resolution, steps, entry, calls):
    # the first entry starts from the bracket, every later one from its neighbour
    try:
        if previous is None:
            if not isinstance(bracket, (tuple, list)) or len(bracket) != 2:
                raise SearchError(entry, f"bracket must be (low, high), got {bracket!r}")
            return search_bracket(works, bracket[0], bracket[1], resolution, steps, entry)
        return search(works, previous, step, resolution, steps, entry)
    except SearchError as error:
        total = calls + error.calls
        raise SearchError(entry, f"{error.reason}; {total} calls in this table", total)


def fill_table(works, rows, columns, bracket, step, resolution, steps=MAX_STEPS,
               name="table"):
    """Constraint table of works(row, column, time), each entry started from an adjacent one.

    Rows are filled in turn. The first entry starts from the bracket, the first entry of
    each later row from the entry above it, and every other entry from the one to its left.
    """
    rows = list(rows)
    columns = list(columns)
    if not rows or not columns:
        raise SearchError(name, "needs at least one row and one column")

    values = [[None] * len(columns) for _ in rows]
    searches = [[None] * len(columns) for _ in rows]
    calls = 0
    for row_index, row in enumerate(rows):
        for column_index, column in enumerate(columns):
            entry = f"{name} at row {row_index} ({row!r}), column {column_index} ({column!r})"
            if column_index:
                previous = values[row_index][column_index - 1]
            elif row_index:
                previous = values[row_index - 1][0]
            else:
                previous = None

            def works_here(time, row=row, column=column):
                return works(row, column, time)

            found = _search_entry(works_here, bracket, previous, step, resolution, steps, entry,
                                  calls)
            values[row_index][column_index] = found.constraint
            searches[row_index][column_index] = found
            calls += found.calls
    return Table(values, searches, calls)


def fill_row(works, slews, bracket, step, resolution, steps=MAX_STEPS, name="pulse width"):
    """Pulse-width row of works(slew, time), each point started from the one before it."""
    slews = list(slews)
    if not slews:
        raise SearchError(name, "needs at least one slew")

    values = []
    searches = []
    calls = 0
    for index, slew in enumerate(slews):
        entry = f"{name} at point {index} ({slew!r})"
        previous = values[-1] if values else None

        def works_here(time, slew=slew):
            return works(slew, time)

        found = _search_entry(works_here, bracket, previous, step, resolution, steps, entry,
                              calls)
        values.append(found.constraint)
        searches.append(found)
        calls += found.calls
    return Table(values, searches, calls)
