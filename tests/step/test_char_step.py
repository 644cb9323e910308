"""Characteriser step against a 2.5 ps run"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from zarcol.char import arcs
from zarcol.char.cells import CELLS
from zarcol.char.spice import load_corners
from zarcol.libread import Liberty

ROOT = Path(__file__).resolve().parents[2]

# The Liberty files that make char-step depends on, which make views later copies to views/lib, and
# the netlists they were made from. CHAR_STEP_NETLISTS and CHAR_STEP_LIBRARIES point elsewhere, for
# a characterisation on stand-in netlists before the layouts exist.
NETLISTS = Path(os.environ.get("CHAR_STEP_NETLISTS", ROOT / "build" / "extracted")).resolve()
LIBRARIES = Path(os.environ.get("CHAR_STEP_LIBRARIES", ROOT / "build" / "lib")).resolve()
RUNS = ROOT / "build" / "tests" / "char_step"
FINE_STEP = 2.5e-12

# ngspice 45 stopped with "timestep too small" at an ENB breakpoint of the fast disable deck at a
# 2 ps step (at 1, 2.5, 3 and 5 ps it did not), and KLU did so too, so the fine runs take 2.5 ps
# and ngspice's default solver; gear stays, and so does the characteriser's noopiter, which keeps
# the first Newton step off the singular rppd node of the bias fixture
FINE_OPTIONS = ".option method=gear noopiter\n"
RELATIVE = 0.05
ABSOLUTE = 2e-12
BUFFER = "zarcol_pfbuf_t3_1"
ARCS = {
    "a_z": ("A", "combinational"),
    "enable": ("ENB", "three_state_enable"),
    "disable": ("ENB", "three_state_disable"),
}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fine_run(corner_name, arc, cell_name=BUFFER):
    """The four corner points of one arc's grid at a 2.5 ps maximum step."""
    corner = load_corners()[corner_name]
    cell = CELLS[cell_name]
    grid = replace(cell, slews_ns=(cell.slews_ns[0], cell.slews_ns[-1]),
                   loads_pf=(cell.loads_pf[0], cell.loads_pf[-1]), step=FINE_STEP)
    for name in (cell_name,) + cell.fixture:
        if not (NETLISTS / f"{name}.spice").exists():
            pytest.fail(f"no extracted netlist {NETLISTS / (name + '.spice')}; run make lib first")
    folder = RUNS / corner_name / (arc if cell_name == BUFFER else f"{cell_name}_{arc}")
    levels = arcs.levels(grid, corner, folder / "levels", NETLISTS)
    _, builder, measure, _ = next(entry for entry in arcs.plan(grid) if entry[0] == arc)
    log = arcs.run(folder, builder(grid, corner, NETLISTS, levels), arc)
    return grid, measure(grid, corner, folder, levels, log)


@pytest.fixture(scope="module")
def fine():
    print("running the four corner points of each arc at a 2.5 ps step, slow and fast corners")
    tasks = [(corner, arc) for corner in ("slow_1p08V_125C", "fast_1p32V_m40C") for arc in ARCS]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(arcs, "options", lambda: FINE_OPTIONS)
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(tasks, pool.map(lambda task: fine_run(*task), tasks)))
    return found


CORNERS = ("slow_1p08V_125C", "fast_1p32V_m40C")

# Listed miss. ENB's fastest edge pulls Z on 1 fF down through MP6 at the slow corner, and the dip
# ends within about a millivolt of mid-swing before Z rebounds and falls for good. At 2.5 ps the dip
# crosses mid-swing (15.1 ps after ENB), at the characteriser's 10.6 ps it does not (220.8 ps).
MISSES = {
    ("slow_1p08V_125C", "enable", 0, 0, "cell_fall"):
        "listed miss: Z's dip on ENB's fastest edge reaches mid-swing at a 2.5 ps step and not at 10.6 ps",
}


def point_id(point):
    corner, arc, i, j, kind = point
    return f"{corner}-{arc}-{'fast' if i == 0 else 'slow'}_edge-{'light' if j == 0 else 'heavy'}_load-{kind}"


def point_param(point):
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[point])] if point in MISSES else []
    return pytest.param(point, id=point_id(point), marks=marks)


POINTS = [point_param((corner, arc, i, j, kind)) for corner in CORNERS for arc in ARCS
          for i in range(2) for j in range(2) for kind in KINDS]


@pytest.mark.parametrize("point", POINTS)
def test_corner_point_against_a_fine_step(fine, point):
    corner, arc, i, j, kind = point
    grid, tables = fine[(corner, arc)]
    liberty = Liberty(LIBRARIES / f"zarcol_{corner}.lib")
    pin = liberty.group(liberty.cell(BUFFER), "pin", "Z")
    related, timing_type = ARCS[arc]
    timing = liberty.group(pin, "timing", related=related, timing_type=timing_type)
    slew, load = grid.slews_ns[i], grid.loads_pf[j]
    listed = liberty.table(timing, kind, slew, load) * 1e-9
    fine_value = tables[kind][i][j]
    allowed = max(RELATIVE * abs(fine_value), ABSOLUTE)
    print(f"  {corner} {arc} {kind} slew {slew} ns load {load} pF: Liberty {listed * 1e12:.1f} ps, "
          f"2.5 ps step {fine_value * 1e12:.1f} ps, allowed {allowed * 1e12:.1f} ps")
    assert abs(listed - fine_value) <= allowed


# The receiver's A to Y grid, each edge from its own operating point
RECEIVER = "zarcol_pfrx_1"
RECEIVER_POINTS = [pytest.param((corner, i, j, kind), id=point_id((corner, "a_y", i, j, kind)))
                   for corner in CORNERS for i in range(2) for j in range(2) for kind in KINDS]


@pytest.fixture(scope="module")
def fine_receiver():
    print("running the four corner points of the receiver's A to Y grid at a 2.5 ps step, slow and fast corners")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(arcs, "options", lambda: FINE_OPTIONS)
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(CORNERS, pool.map(lambda corner: fine_run(corner, "a_y", RECEIVER), CORNERS)))
    return found


@pytest.mark.parametrize("point", RECEIVER_POINTS)
def test_receiver_corner_point_against_a_fine_step(fine_receiver, point):
    corner, i, j, kind = point
    grid, tables = fine_receiver[corner]
    liberty = Liberty(LIBRARIES / f"zarcol_{corner}.lib")
    pin = liberty.group(liberty.cell(RECEIVER), "pin", "Y")
    timing = liberty.group(pin, "timing", related="A", timing_type="combinational")
    slew, load = grid.slews_ns[i], grid.loads_pf[j]
    listed = liberty.table(timing, kind, slew, load) * 1e-9
    fine_value = tables[kind][i][j]
    allowed = max(RELATIVE * abs(fine_value), ABSOLUTE)
    print(f"  {corner} A to Y {kind} slew {slew} ns load {load} pF: Liberty {listed * 1e12:.1f} ps, "
          f"2.5 ps step {fine_value * 1e12:.1f} ps, allowed {allowed * 1e12:.1f} ps")
    assert abs(listed - fine_value) <= allowed


def test_a_table_off_by_more_than_the_allowance_fails():
    print("a Liberty entry 5 ps off a 40 ps fine value must fail the comparison's bound")
    fine_value, listed = 40e-12, 45e-12
    assert abs(listed - fine_value) > max(RELATIVE * fine_value, ABSOLUTE)
