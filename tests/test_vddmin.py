"""Minimum-supply study logic and parsers"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.vddmin import analysis, decks  # noqa: E402
from studies.vddmin import vddmin as study  # noqa: E402
from studies.review import probes  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vddmin"
LIMITS = analysis.read_limits()


def sweep(supplies, failing=()):
    """(supply, passed) pairs on the study's grid with the given supplies failing."""
    return [(supply, supply not in failing) for supply in supplies]


# worst-corner pick
def test_worst_corner_either_order():
    print("least margin wins whichever corner comes first")
    assert analysis.worst_corner({"typ": 0.29, "slow": 0.05}) == "slow"
    assert analysis.worst_corner({"slow": 0.05, "typ": 0.29}) == "slow"


def test_worst_corner_no_fit_is_worst_either_order():
    print("a corner without a fit is worse than any margin")
    assert analysis.worst_corner({"typ": -0.4, "slow": None}) == "slow"
    assert analysis.worst_corner({"slow": None, "typ": -0.4}) == "slow"


def test_worst_corner_fails_on_nan_and_nothing():
    with pytest.raises(analysis.StudyError):
        analysis.worst_corner({"typ": math.nan, "slow": 0.1})
    with pytest.raises(analysis.StudyError):
        analysis.worst_corner({})


def test_extremes_either_order():
    print("smallest and largest swing over samples")
    assert analysis.extremes([331.5, 378.4, 350.0]) == (331.5, 378.4)
    assert analysis.extremes([378.4, 350.0, 331.5]) == (331.5, 378.4)
    with pytest.raises(analysis.StudyError):
        analysis.extremes([])
    with pytest.raises(analysis.StudyError):
        analysis.extremes([340.0, math.nan])


# the 1.2 V line
def test_expression_just_past_and_inside_the_line():
    print("2 V_BIAS - V_T + I R_P at 1.2005 V does not fit, at 1.1995 V fits")
    past = analysis.expression("t3", {"vbias": 0.6, "vt": 0.25, "vtp": 0.5, "ibias": 50e-6, "rp": 5010})
    inside = analysis.expression("t3", {"vbias": 0.6, "vt": 0.25, "vtp": 0.5, "ibias": 50e-6, "rp": 4990})
    assert past == pytest.approx(1.2005)
    assert inside == pytest.approx(1.1995)
    assert not analysis.fits(past, 1.2)
    assert analysis.fits(inside, 1.2)


def test_expression_kinds():
    values = {"vbias": 0.55, "vt": 0.25, "vtp": 0.5, "ibias": 40e-6, "rp": 1000}
    assert analysis.expression("t1", values) == pytest.approx(0.85)
    assert analysis.expression("t4", values) == pytest.approx(0.85)
    assert analysis.expression("t2", values) == pytest.approx(1.35)
    assert analysis.expression("t3", values) == pytest.approx(0.89)
    with pytest.raises(analysis.StudyError):
        analysis.expression("t5", values)


def test_sweep_point_just_past_and_inside_the_line():
    print("a sweep failing at 1.20 V does not fit; one failing at 1.19 V fits from 1.20 V")
    supplies = analysis.sweep_supplies()
    assert analysis.lowest_passing_supply(sweep(supplies, {1.2}), 1.2) is None
    assert not analysis.fits(analysis.lowest_passing_supply(sweep(supplies, {1.2}), 1.2), 1.2)
    assert analysis.lowest_passing_supply(sweep(supplies, {1.19}), 1.2) == pytest.approx(1.2)
    assert analysis.fits(1.2, 1.2)


# sweep logic
def test_sweep_grid_is_counted():
    supplies = analysis.sweep_supplies()
    assert len(supplies) == 81
    assert supplies[0] == 1.5 and supplies[-1] == 0.7
    assert {1.08, 1.2, 1.32} <= set(supplies)


def test_lowest_passing_supply_stops_at_a_failing_point_in_the_middle():
    print("0.95 V fails between passing points, so the answer is 0.96 V, not the bottom")
    supplies = analysis.sweep_supplies()
    failing = {supply for supply in supplies if supply < 0.80} | {0.95}
    assert analysis.lowest_passing_supply(sweep(supplies, failing), 1.2) == pytest.approx(0.96)
    assert analysis.lowest_passing_supply(list(reversed(sweep(supplies, failing))), 1.2) == pytest.approx(0.96)


def test_lowest_passing_supply_ignores_points_above_the_corner():
    supplies = analysis.sweep_supplies()
    failing = {1.3, 1.25} | {supply for supply in supplies if supply < 1.0}
    assert analysis.lowest_passing_supply(sweep(supplies, failing), 1.08) == pytest.approx(1.0)


def test_lowest_passing_supply_without_the_corner_point_fails():
    supplies = [supply for supply in analysis.sweep_supplies() if supply != 1.08]
    with pytest.raises(analysis.StudyError):
        analysis.lowest_passing_supply(sweep(supplies, {0.7}), 1.08)


def test_lowest_passing_supply_that_never_fails_is_an_error():
    print("a sweep that passes down to its bottom has not found the edge")
    with pytest.raises(analysis.StudyError):
        analysis.lowest_passing_supply(sweep(analysis.sweep_supplies()), 1.2)


# level limits
def test_limits_come_from_the_specification():
    assert LIMITS == {"swing": (300, 500), "high_drop": (None, 50), "low_drop": (300, 500)}


def test_limits_without_bus_rows_fail():
    with pytest.raises(analysis.StudyError):
        analysis.read_limits(CASES / "limits_without_bus2.toml")
    with pytest.raises(analysis.StudyError):
        analysis.read_limits(CASES / "no_such_limits.toml")


@pytest.mark.parametrize("high, low, expected", [
    (0.4, 300.5, []),
    (0.6, 300.5, ["swing < 300"]),
    (0.0, 299.9, ["swing < 300", "low_drop < 300"]),
    (0.0, 499.9, []),
    (0.0, 500.1, ["swing > 500", "low_drop > 500"]),
    (49.9, 360.0, []),
    (50.1, 360.0, ["high_drop > 50"]),
])
def test_level_limits_just_past_and_inside(high, low, expected):
    print(f"high drop {high} mV, low drop {low} mV: {expected or 'passes'}")
    assert analysis.level_failures(high, low, LIMITS) == expected


def test_level_limits_fail_on_nan():
    with pytest.raises(analysis.StudyError):
        analysis.level_failures(0.4, math.nan, LIMITS)


def test_window_margins_just_past_and_inside():
    print("20 mV to the window edge passes, 19.9 mV does not")
    low, high = analysis.window_margins(320.0, 470.1, LIMITS["swing"])
    assert (low, high) == (pytest.approx(20.0), pytest.approx(29.9))
    assert analysis.within(min(low, high), least=20.0)
    low, high = analysis.window_margins(319.9, 480.0, LIMITS["swing"])
    assert not analysis.within(min(low, high), least=20.0)
    with pytest.raises(analysis.StudyError):
        analysis.window_margins(400.0, 350.0, LIMITS["swing"])


def test_fast_tail_target_just_past_and_inside():
    assert analysis.within(69.99, most=study.FAST_TAIL_TARGET_UA)
    assert not analysis.within(70.01, most=study.FAST_TAIL_TARGET_UA)


# constant-current threshold
def test_constant_current_threshold_on_a_made_up_table():
    print("360 nA lies between 100 nA at 0.4 V and 1 uA at 0.5 V, a decade apart")
    columns = analysis.read_table((CASES / "iv_made_up.dat").read_text(), ["drain_a"])
    expected = 0.4 + 0.1 * math.log10(3.6)
    assert analysis.constant_current_vt(columns["scale"], columns["drain_a"], 360e-9) == pytest.approx(expected)
    reversed_vt = analysis.constant_current_vt(columns["scale"][::-1], columns["drain_a"][::-1], 360e-9)
    assert reversed_vt == pytest.approx(expected)


def test_constant_current_threshold_out_of_range_fails():
    columns = analysis.read_table((CASES / "iv_made_up.dat").read_text(), ["drain_a"])
    with pytest.raises(analysis.StudyError):
        analysis.constant_current_vt(columns["scale"], columns["drain_a"], 1e-3)
    with pytest.raises(analysis.StudyError):
        analysis.constant_current_vt(columns["scale"], columns["drain_a"], 1e-12)
    with pytest.raises(analysis.StudyError):
        analysis.constant_current_vt(columns["scale"][:3], columns["drain_a"][:3], 1e-10)


@pytest.mark.parametrize("model_vt, passes", [
    (0.2560, True),
    (0.2058 * 1.41, True),
    (0.2058 * 1.42, False),
    (0.2058 * 0.71, True),
    (0.2058 * 0.70, False),
    (0.2560 * 2, False),
    (0.2560 / 2, False),
    (-0.2560, False),
])
def test_threshold_cross_check_catches_factor_two_and_sign(model_vt, passes):
    print(f"model {model_vt:.4f} V against constant-current 0.2058 V: {'passes' if passes else 'fails'}")
    if passes:
        analysis.check_threshold(model_vt, 0.2058)
    else:
        with pytest.raises(analysis.StudyError):
            analysis.check_threshold(model_vt, 0.2058)


# ngspice output
def test_measures_read_from_a_good_output():
    values = probes.read_measures((CASES / "output_good.txt").read_text(), ["vbias_v", "ibias_ua"])
    assert values == {"vbias_v": 0.543772, "ibias_ua": 48.3216}


@pytest.mark.parametrize("name", ["output_truncated.txt", "output_garbled.txt"])
def test_missing_or_garbled_measure_fails(name):
    print(f"reading {name}")
    with pytest.raises(probes.ProbeError):
        probes.read_measures((CASES / name).read_text(), ["vbias_v", "ibias_ua"])


def test_sweep_table_reads():
    columns = analysis.read_table((CASES / "good_sweep.dat").read_text(), study.SWEEP_COLUMNS)
    assert columns["scale"] == [1.5, 1.49]
    assert columns["low_drop"] == [360.0, 361.0]


@pytest.mark.parametrize("name", ["garbled_sweep.dat", "short_row_sweep.dat", "nan_sweep.dat",
                                  "wrong_columns_sweep.dat", "header_only_sweep.dat", "empty_sweep.dat"])
def test_garbled_or_missing_sweep_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(analysis.StudyError):
        analysis.read_table((CASES / name).read_text(), study.SWEEP_COLUMNS)


def test_ngspice_run_without_its_table_fails(tmp_path):
    print("a run that prints its value but writes no sweep file must fail")
    runner = study.Runner(tmp_path, 1)
    with pytest.raises(analysis.StudyError, match="wrote no"):
        runner.run("no_wrdata", (CASES / "no_wrdata.sp").read_text(), ["value_v"],
                   ("sweep_no_wrdata.dat", study.SWEEP_COLUMNS))
    assert runner.count == 1


def test_ngspice_run_with_an_error_line_fails(tmp_path):
    print("a run in which ngspice prints an error must fail even though the value is echoed")
    runner = study.Runner(tmp_path, 1)
    with pytest.raises(analysis.StudyError, match="ngspice printed"):
        runner.run("error_line", (CASES / "error_line.sp").read_text(), ["value_v"])


def test_ngspice_run_without_a_value_fails(tmp_path):
    runner = study.Runner(tmp_path, 1)
    with pytest.raises(analysis.StudyError, match="not printed"):
        runner.run("no_wrdata", (CASES / "no_wrdata.sp").read_text(), ["value_v", "other_v"])


# netlists
def test_topologies_keep_the_cell_core_sizes():
    decks.check_core_sizes()


def test_topology_with_a_changed_core_device_fails():
    wrong = decks.Topology("wrong", "t3", "wrong_core", CASES / "wrong_core.cdl", "MP7", "MN5 halved")
    with pytest.raises(analysis.StudyError, match="MN5"):
        decks.check_core_sizes([wrong])


def test_cell_candidates_name_the_cell_loads():
    decks.check_cell_loads()


def test_cell_candidate_with_another_load_width_fails():
    print("a candidate that says 2.26 um on the cell's own netlist must fail")
    wrong = decks.Candidate("wrong", "zarcol_pfbuf_t3_1", "2.26u", "zarcol_pfbias", "wrong width")
    with pytest.raises(analysis.StudyError, match="MP3"):
        decks.check_cell_loads([wrong])


def test_load_variant_changes_only_the_loads():
    text = decks.load_variant(decks.CELL.read_text(), "load_test", "2.08u")
    loads = [line for line in text.splitlines() if "w=2.08u" in line and not line.startswith("*")]
    assert [line.split()[0] for line in loads] == ["MP3", "MP4"]
    assert ".SUBCKT load_test " in text
    with pytest.raises(analysis.StudyError):
        decks.load_variant(decks.CELL.read_text().replace("MP4 ", "XP4 "), "load_test", "2.08u")


# frozen copies of the cells
@pytest.mark.parametrize("copy, original", [
    (decks.CELL, "cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl"),
    (decks.BIAS, "cells/zarcol_pfbias/zarcol_pfbias.cdl"),
])
def test_frozen_copy_is_the_cell_at_its_commit(copy, original):
    print(f"{copy.name} against git show {decks.FROZEN_AT}:{original}")
    shown = subprocess.run(["git", "show", f"{decks.FROZEN_AT}:{original}"], cwd=ROOT, capture_output=True,
                           text=True)
    if shown.returncode != 0:
        pytest.fail(f"git cannot show {decks.FROZEN_AT}:{original}: {shown.stderr.strip()}")
    first, rest = copy.read_text().split("\n", 1)
    assert first.startswith("* ") and decks.FROZEN_AT in first and original in first
    assert rest == shown.stdout


def test_study_reads_no_cell_under_cells():
    print("every CDL the decks include lies in studies/vddmin")
    paths = [decks.CELL, decks.BIAS, decks.REPLICA] + [topology.path for topology in decks.TOPOLOGIES]
    assert all(path.parent == decks.STUDY for path in paths)
    files = decks.subcircuit_files()
    assert files["zarcol_pfbuf_t3_1.sp"] == decks.spice_subcircuit(decks.CELL.read_text())
    assert files["zarcol_pfbias.sp"] == decks.spice_subcircuit(decks.BIAS.read_text())


def test_reference_without_the_cell_fails():
    print("a reference CDL that lacks zarcol_pfbuf_t3_1 or does not exist must fail")
    with pytest.raises(study.cdl.CdlError, match="zarcol_pfbuf_t3_1"):
        decks.check_core_sizes(reference_path=CASES / "wrong_core.cdl")
    with pytest.raises(study.cdl.CdlError, match="zarcol_pfbuf_t3_1"):
        decks.check_cell_loads(reference_path=CASES / "wrong_core.cdl")
    with pytest.raises(study.cdl.CdlError, match="no such file"):
        decks.check_core_sizes(reference_path=CASES / "no_such_cell.cdl")


# commit stamp
class FakeGit:
    """Stands in for subprocess.run with git's answers per command and path."""

    def __init__(self, answers):
        self.answers = answers
        self.asked = []

    def __call__(self, command, **_):
        key = command[1] if command[1] != "status" else command[-1]
        self.asked.append(key)
        returncode, stdout = self.answers[key]
        return subprocess.CompletedProcess(command, returncode, stdout, "")


def test_commit_names_only_the_changed_inputs(monkeypatch):
    print("a change under studies/vddmin is named, the inputs that are clean are not")
    answers = {"rev-parse": (0, "abc1234\n"), "studies/vddmin": (0, " M studies/vddmin/decks.py\n")}
    answers.update({path: (0, "") for path in study.INPUTS if path != "studies/vddmin"})
    fake = FakeGit(answers)
    monkeypatch.setattr(study.subprocess, "run", fake)
    assert study.commit() == "abc1234 with uncommitted changes in studies/vddmin"
    assert fake.asked == ["rev-parse", *study.INPUTS]


def test_commit_of_a_clean_tree(monkeypatch):
    answers = {"rev-parse": (0, "abc1234\n")} | {path: (0, "") for path in study.INPUTS}
    monkeypatch.setattr(study.subprocess, "run", FakeGit(answers))
    assert study.commit() == "abc1234"


def test_commit_inputs_leave_out_the_cells():
    print("the cells under cells/ are no input of the study, every named input exists")
    assert not any(path == "cells" or path.startswith("cells/") for path in study.INPUTS)
    assert all((ROOT / path).exists() for path in study.INPUTS)


@pytest.mark.parametrize("failing", ["rev-parse", "studies/review"])
def test_commit_when_git_fails_is_never_clean(monkeypatch, failing):
    print(f"git failing on {failing} must not read as a clean tree")
    answers = {"rev-parse": (0, "abc1234\n")} | {path: (0, "") for path in study.INPUTS}
    answers[failing] = (128, "")
    monkeypatch.setattr(study.subprocess, "run", FakeGit(answers))
    assert "unknown" in study.commit()
