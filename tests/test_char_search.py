# Constraint search tests

import math

import pytest

from zarcol.char import search as char_search
from zarcol.char.search import MAX_STEPS, SearchError, fill_row, fill_table, search, search_bracket

# times in ns
SLEWS = [0.02, 0.2, 1.0]
RESOLUTION = 0.005
NEIGHBOUR_STEP = 0.005
BRACKET = (-0.5, 1.5)


class Counted:
    """works(time) that counts its calls."""

    def __init__(self, works):
        self.works = works
        self.calls = 0

    def __call__(self, *arguments):
        self.calls += 1
        return self.works(*arguments)


def above(threshold):
    return Counted(lambda time: time >= threshold)


def setup_threshold(constrained, related):
    return 0.10 + 0.03 * constrained + 0.02 * related


def hold_threshold(constrained, related):
    return 0.05 - 0.02 * constrained - 0.015 * related


def check_search(found, threshold, counter):
    print(f"  constraint {found.constraint:.6f} failed {found.failed:.6f} calls {found.calls}")
    assert found.failed < threshold <= found.constraint
    assert found.calls == counter.calls == len(found.probes)
    assert found.calls <= MAX_STEPS
    worked = [time for time, outcome in found.probes if outcome]
    failed = [time for time, outcome in found.probes if not outcome]
    assert found.constraint == min(worked)
    assert found.failed == max(failed)


# single searches
def test_cold_bracket():
    print("threshold 0.137 ns from the bracket (0, 1)")
    works = above(0.137)
    found = search_bracket(works, 0.0, 1.0, RESOLUTION)
    check_search(found, 0.137, works)
    assert found.calls == 6
    assert [time for time, _ in found.probes[:2]] == [0.5, 0.0]


def test_start_above_expands_down():
    print("start 0.2 above the threshold, step 0.01")
    works = above(0.137)
    found = search(works, 0.2, 0.01, RESOLUTION)
    check_search(found, 0.137, works)
    times = [time for time, _ in found.probes]
    assert times[:4] == pytest.approx([0.2, 0.19, 0.17, 0.13])


def test_start_below_expands_up():
    print("start 0.1 below the threshold, step 0.01")
    works = above(0.137)
    found = search(works, 0.1, 0.01, RESOLUTION)
    check_search(found, 0.137, works)
    times = [time for time, _ in found.probes]
    assert times[:4] == pytest.approx([0.1, 0.11, 0.13, 0.17])


def test_start_on_threshold_works():
    print("a start exactly on the threshold counts as working")
    works = above(0.125)
    found = search(works, 0.125, 0.0625, 0.0625)
    check_search(found, 0.125, works)
    assert (found.constraint, found.failed, found.calls) == (0.125, 0.0625, 2)


def test_negative_constraint():
    print("hold constraints can be negative")
    works = above(-0.043)
    found = search(works, 0.0, 0.01, RESOLUTION)
    check_search(found, -0.043, works)


def test_resolution_stop_at_limit_and_past_it():
    print("bracket 0.125 wide stops at resolution 0.125 and goes on at 0.12")
    works = above(0.3)
    found = search(works, 0.25, 0.125, 0.125)
    check_search(found, 0.3, works)
    assert found.calls == 2

    works = above(0.3)
    found = search(works, 0.25, 0.125, 0.12)
    check_search(found, 0.3, works)
    assert found.calls == 3
    assert found.constraint == 0.3125


def test_steps_limit():
    print("six steps are the most a search may take")
    for steps in (1, 6):
        works = above(0.137)
        try:
            search(works, 0.137, 0.01, RESOLUTION, steps=steps)
        except SearchError:
            pass
        print(f"  steps {steps}: {works.calls} calls")
        assert works.calls <= steps
    for steps in (0, 7, 6.0, True):
        works = above(0.137)
        with pytest.raises(SearchError, match="steps"):
            search(works, 0.2, 0.01, RESOLUTION, steps=steps)
        assert works.calls == 0


def test_fewer_steps_stop_early():
    print("three steps from a cold bracket give a wider bracket")
    works = above(0.137)
    found = search_bracket(works, 0.0, 1.0, RESOLUTION, steps=3)
    check_search(found, 0.137, works)
    assert found.calls == 3
    assert (found.failed, found.constraint) == (0.0, 0.25)


# searches that cannot give a bound
def test_never_works_raises():
    print("a cell that never works")
    works = Counted(lambda time: False)
    with pytest.raises(SearchError, match="setup D at row 1.*no working time") as error:
        search(works, 0.2, 0.01, RESOLUTION, entry="setup D at row 1")
    print(f"  {error.value}")
    assert error.value.calls == works.calls == 6
    assert error.value.entry == "setup D at row 1"


def test_always_works_raises():
    print("a cell that always works")
    works = Counted(lambda time: True)
    with pytest.raises(SearchError, match="hold D.*no failing time") as error:
        search_bracket(works, 0.0, 1.0, RESOLUTION, entry="hold D")
    print(f"  {error.value}")
    assert error.value.calls == works.calls == 6


def test_single_step_raises():
    print("one step can never close a bracket")
    works = above(0.137)
    with pytest.raises(SearchError, match="no failing time"):
        search(works, 0.2, 0.01, RESOLUTION, steps=1)


@pytest.mark.parametrize("outcome", [None, 1, 0, "yes", 0.5, math.nan])
def test_garbled_outcome_raises(outcome):
    print(f"works returns {outcome!r}")
    works = Counted(lambda time: outcome)
    with pytest.raises(SearchError, match="not a bool") as error:
        search(works, 0.2, 0.01, RESOLUTION, entry="removal")
    assert error.value.calls == works.calls == 1


def test_simulation_error_passes_through():
    print("an error from the simulation is not swallowed")

    def works(time):
        raise RuntimeError("ngspice aborted")

    with pytest.raises(RuntimeError, match="ngspice aborted"):
        search(works, 0.2, 0.01, RESOLUTION)


@pytest.mark.parametrize("start, step, resolution", [
    (math.nan, 0.01, RESOLUTION),
    (math.inf, 0.01, RESOLUTION),
    (None, 0.01, RESOLUTION),
    ("0.2", 0.01, RESOLUTION),
    (0.2, 0.0, RESOLUTION),
    (0.2, -0.01, RESOLUTION),
    (0.2, math.nan, RESOLUTION),
    (0.2, 0.01, 0.0),
    (0.2, 0.01, -RESOLUTION),
])
def test_bad_arguments_raise(start, step, resolution):
    print(f"start {start!r} step {step!r} resolution {resolution!r}")
    works = above(0.137)
    with pytest.raises(SearchError):
        search(works, start, step, resolution)
    assert works.calls == 0


@pytest.mark.parametrize("bracket", [(1.0, 0.0), (0.5, 0.5), (0.0, math.nan), (0.0,),
                                     (0.0, 0.5, 1.0), 0.5, None])
def test_bad_bracket_raises(bracket):
    print(f"bracket {bracket!r}")
    works = Counted(lambda constrained, related, time: time >= 0.137)
    with pytest.raises(SearchError, match="bracket"):
        fill_table(works, SLEWS, SLEWS, bracket, NEIGHBOUR_STEP, RESOLUTION)
    assert works.calls == 0


# non-monotonic outcomes
def test_window_below_start_gives_upper_edge():
    print("works below 0.02, fails up to 0.137, works above: the upper edge is found")
    works = Counted(lambda time: time < 0.02 or time >= 0.137)
    found = search(works, 0.2, 0.01, RESOLUTION)
    check_search(found, 0.137, works)


def test_limit_window_jumped_by_expansion():
    print("LIMIT: a working window below the threshold that the expansion lands in")
    # Works in [0.04, 0.08) and above 0.2. Every probe lies inside the bracket found so far,
    # so no outcome can contradict another and the search cannot see the fault. It returns
    # a constraint inside the window instead of 0.2.
    works = Counted(lambda time: 0.04 <= time < 0.08 or time >= 0.2)
    found = search(works, 0.3, 0.25, RESOLUTION)
    print(f"  constraint {found.constraint:.6f} failed {found.failed:.6f} calls {found.calls}")
    assert found.constraint < 0.2


def test_limit_window_without_failure():
    print("LIMIT: the expansion meets only working times and reports no failing time")
    works = Counted(lambda time: time < 0.1 or time >= 0.2)
    with pytest.raises(SearchError, match="no failing time") as error:
        search(works, 0.3, 0.25, RESOLUTION)
    print(f"  {error.value}")


# tables
def cold_table(threshold):
    values = []
    calls = 0
    for constrained in SLEWS:
        row = []
        for related in SLEWS:
            works = above(threshold(constrained, related))
            found = search_bracket(works, *BRACKET, RESOLUTION)
            check_search(found, threshold(constrained, related), works)
            row.append(found.constraint)
            calls += found.calls
        values.append(row)
    return values, calls


def check_table(table, threshold, counter):
    assert table.calls == counter.calls == sum(found.calls for row in table.searches
                                               for found in row)
    for row_index, constrained in enumerate(SLEWS):
        for column_index, related in enumerate(SLEWS):
            found = table.searches[row_index][column_index]
            print(f"  [{row_index}][{column_index}] threshold "
                  f"{threshold(constrained, related):.4f} constraint {found.constraint:.4f} "
                  f"calls {found.calls}")
            assert found.calls <= MAX_STEPS
            assert found.failed < threshold(constrained, related) <= found.constraint
            assert table.values[row_index][column_index] == found.constraint


@pytest.mark.parametrize("threshold", [setup_threshold, hold_threshold])
def test_table_neighbour_start_saves_calls(threshold):
    print(f"{threshold.__name__}: 3 by 3 from neighbours against cold starts")
    works = Counted(lambda constrained, related, time: time >= threshold(constrained, related))
    table = fill_table(works, SLEWS, SLEWS, BRACKET, NEIGHBOUR_STEP, RESOLUTION,
                       name=threshold.__name__)
    check_table(table, threshold, works)

    _, cold_calls = cold_table(threshold)
    print(f"  calls from neighbours {table.calls}, from cold starts {cold_calls}")
    assert table.calls < cold_calls


def test_table_start_order():
    print("every entry after the first starts from the one on its left, or above in column 0")
    works = Counted(lambda constrained, related, time: time >= setup_threshold(constrained,
                                                                              related))
    table = fill_table(works, SLEWS, SLEWS, BRACKET, NEIGHBOUR_STEP, RESOLUTION)
    assert table.searches[0][0].probes[0][0] == sum(BRACKET) / 2
    for row_index in range(3):
        for column_index in range(3):
            if column_index:
                neighbour = table.values[row_index][column_index - 1]
            elif row_index:
                neighbour = table.values[row_index - 1][0]
            else:
                continue
            assert table.searches[row_index][column_index].probes[0][0] == neighbour


def test_table_unequal_rows_and_columns():
    print("a 2 by 3 table keeps rows as constrained slews and columns as related slews")
    works = Counted(lambda constrained, related, time: time >= setup_threshold(constrained,
                                                                              related))
    table = fill_table(works, SLEWS[:2], SLEWS, BRACKET, NEIGHBOUR_STEP, RESOLUTION)
    assert len(table.values) == 2 and all(len(row) == 3 for row in table.values)
    assert table.values[1][0] >= setup_threshold(SLEWS[1], SLEWS[0])
    assert table.values[0][2] >= setup_threshold(SLEWS[0], SLEWS[2])


def test_table_steep_step_raises_with_entry_and_calls():
    print("a jump that six steps from the neighbour cannot reach")

    def threshold(constrained, related):
        return 0.9 if (constrained, related) == (SLEWS[2], SLEWS[1]) else 0.1

    works = Counted(lambda constrained, related, time: time >= threshold(constrained, related))
    with pytest.raises(SearchError, match=r"recovery at row 2 \(1.0\), column 1 \(0.2\).*"
                                          r"no working time") as error:
        fill_table(works, SLEWS, SLEWS, BRACKET, NEIGHBOUR_STEP, RESOLUTION, name="recovery")
    print(f"  {error.value}")
    assert error.value.calls == works.calls


def test_table_empty_raises():
    print("a table without rows or columns")
    works = Counted(lambda constrained, related, time: True)
    for rows, columns in (([], SLEWS), (SLEWS, [])):
        with pytest.raises(SearchError, match="at least one"):
            fill_table(works, rows, columns, BRACKET, NEIGHBOUR_STEP, RESOLUTION)
    assert works.calls == 0


# pulse-width rows
def pulse_threshold(slew):
    return 0.15 + 0.04 * slew


# Listed miss: with a neighbour step equal to the resolution no point converges early, so the
# neighbour start costs as many calls as a cold start (18 and 18)
@pytest.mark.parametrize("step", [
    pytest.param(NEIGHBOUR_STEP, marks=pytest.mark.xfail(strict=True, reason="listed miss: no call saved at a step equal to the resolution")),
    2 * NEIGHBOUR_STEP,
])
def test_pulse_row_neighbour_start_saves_calls(step):
    print(f"3-point pulse-width row from neighbours with step {step} against cold starts")
    works = Counted(lambda slew, time: time >= pulse_threshold(slew))
    row = fill_row(works, SLEWS, BRACKET, step, RESOLUTION, name="min_pulse CLK high")
    cold_calls = 0
    for index, slew in enumerate(SLEWS):
        found = row.searches[index]
        print(f"  [{index}] threshold {pulse_threshold(slew):.4f} "
              f"constraint {found.constraint:.4f} calls {found.calls}")
        assert found.failed < pulse_threshold(slew) <= found.constraint == row.values[index]
        assert found.calls <= MAX_STEPS
        cold = above(pulse_threshold(slew))
        cold_calls += search_bracket(cold, *BRACKET, RESOLUTION).calls
    assert row.calls == works.calls
    assert row.searches[1].probes[0][0] == row.values[0]
    assert row.searches[2].probes[0][0] == row.values[1]
    print(f"  calls from neighbours {row.calls}, from cold starts {cold_calls}")
    assert row.calls < cold_calls


def test_pulse_row_failure_names_point():
    print("a pulse width that never works")
    works = Counted(lambda slew, time: slew != SLEWS[1] and time >= 0.2)
    with pytest.raises(SearchError, match=r"min_pulse at point 1 \(0.2\)") as error:
        fill_row(works, SLEWS, BRACKET, NEIGHBOUR_STEP, RESOLUTION, name="min_pulse")
    print(f"  {error.value}")
    assert error.value.calls == works.calls


def test_pulse_row_empty_raises():
    with pytest.raises(SearchError, match="at least one"):
        fill_row(lambda slew, time: True, [], BRACKET, NEIGHBOUR_STEP, RESOLUTION)


def test_module_budget():
    print(f"step budget is {char_search.MAX_STEPS}")
    assert char_search.MAX_STEPS == 6
