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


def test_frozen_runs_read_no_cell_under_cells():
    print("every CDL of the topologies and candidates lies in studies/vddmin, only the drawn pair comes from cells/")
    paths = [decks.CELL, decks.BIAS, decks.REPLICA] + [topology.path for topology in decks.TOPOLOGIES]
    assert all(path.parent == decks.STUDY for path in paths)
    files = decks.subcircuit_files()
    assert files["zarcol_pfbuf_t3_1.sp"] == decks.spice_subcircuit(decks.CELL.read_text())
    assert files["zarcol_pfbias.sp"] == decks.spice_subcircuit(decks.BIAS.read_text())
    assert sorted(path.relative_to(ROOT).parts[0] for path in decks.DRAWN_PATHS.values()) == ["cells", "cells"]
    for cell, name in decks.DRAWN_NAMES.items():
        text = files[f"{name}.sp"]
        assert text.startswith(f"* {name}: {cell} as drawn in cells/")
        assert f".SUBCKT {name} " in text and f".SUBCKT {cell} " not in text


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


def test_commit_inputs_name_only_the_drawn_cells():
    print("of cells/ only the two drawn CDLs are inputs of the study, every named input exists")
    under_cells = sorted(path for path in study.INPUTS if path == "cells" or path.startswith("cells/"))
    assert under_cells == sorted(str(path.relative_to(ROOT)) for path in decks.DRAWN_PATHS.values())
    assert "signoff/window.limits.toml" in study.INPUTS
    assert all((ROOT / path).exists() for path in study.INPUTS)


@pytest.mark.parametrize("failing", ["rev-parse", "studies/review"])
def test_commit_when_git_fails_is_never_clean(monkeypatch, failing):
    print(f"git failing on {failing} must not read as a clean tree")
    answers = {"rev-parse": (0, "abc1234\n")} | {path: (0, "") for path in study.INPUTS}
    answers[failing] = (128, "")
    monkeypatch.setattr(study.subprocess, "run", FakeGit(answers))
    assert "unknown" in study.commit()


# crossed corners
def test_crossed_corners_read():
    print("33 crossed corners, typical first with the typical resistor")
    corners = analysis.read_corners()
    assert len(corners) == 33
    assert list(corners)[0] == "typ_1p20V_25C" and corners["typ_1p20V_25C"] == ("tt", 25, 1.2, "typ")
    assert corners["fs_1p08V_125C_rbcs"] == ("fs", 125, 1.08, "bcs")
    assert {values[2] for name, values in corners.items() if name != "typ_1p20V_25C"} == {1.08, 1.32}


@pytest.mark.parametrize("name", ["corners_garbled.toml", "corners_no_vdd.toml", "corners_twice.toml",
                                  "corners_outside_sweep.toml", "corners_text_temperature.toml",
                                  "corners_none.toml", "no_such_corners.toml"])
def test_garbled_or_missing_corners_fail(name):
    print(f"reading the corners of {name}")
    with pytest.raises(analysis.StudyError):
        analysis.read_corners(CASES / name)


def test_study_corners_are_crossed_corners():
    print("the study's three corners each match one crossed corner")
    matched = analysis.match_corners(study.CORNERS, analysis.read_corners())
    assert matched == {"typ_1p20V_25C": "typ_1p20V_25C", "slow_1p08V_125C": "ss_1p08V_125C_rwcs",
                       "fast_1p32V_m40C": "ff_1p32V_m40C_rbcs"}


def test_corner_without_a_match_or_with_two_fails():
    crossed = {"ss_a": ("ss", 125, 1.08, "wcs"), "ss_b": ("ss", 125, 1.08, "wcs"), "ff": ("ff", -40, 1.32, "bcs")}
    with pytest.raises(analysis.StudyError, match="2 corners"):
        analysis.match_corners({"slow": ("ss", 125, 1.08, "wcs")}, crossed)
    with pytest.raises(analysis.StudyError, match="0 corners"):
        analysis.match_corners({"typ": ("tt", 25, 1.2, "typ")}, crossed)


def test_crossed_limits_read_with_their_suffix():
    print("the crossed rows give the same window as the library's own rows")
    assert analysis.read_limits(analysis.CROSSED, "_crossed") == LIMITS
    with pytest.raises(analysis.StudyError):
        analysis.read_limits(analysis.LIMITS, "_crossed")
    with pytest.raises(analysis.StudyError):
        analysis.read_limits(CASES / "corners_garbled.toml", "_crossed")


# load headroom
def load(rp, **changes):
    values = {"vdd": 1.2, "vpbias": 0.2, "vtp": 0.4, "ibias": 50e-6, "rp": rp, "vdss": 0.45} | changes
    return analysis.load_headroom(values)


def test_load_headroom_just_inside_and_past_triode():
    print("|V_GS| - |V_TP| = 0.6 V: a drop of 599.5 mV keeps the load in triode, 600.5 mV does not")
    inside, past = load(11990), load(12010)
    assert inside["overdrive"] == pytest.approx(0.6) and inside["gate_source"] == pytest.approx(1.0)
    assert inside["drop"] == pytest.approx(0.5995) and past["drop"] == pytest.approx(0.6005)
    assert inside["margin"] == pytest.approx(0.0005) and past["margin"] == pytest.approx(-0.0005)
    assert analysis.in_triode(inside["overdrive"], inside["drop"])
    assert not analysis.in_triode(past["overdrive"], past["drop"])
    assert not analysis.in_triode(0.6, 0.6)


def test_load_minimum_supply_just_past_and_inside_the_line():
    print("V_PBIAS + |V_TP| + I_BIAS R_P at 1.2005 V does not fit 1.2 V, at 1.1995 V fits")
    assert load(12010)["minimum"] == pytest.approx(1.2005)
    assert not analysis.fits(load(12010)["minimum"], 1.2)
    assert analysis.fits(load(11990)["minimum"], 1.2)


def test_load_margin_to_vdss_just_inside_and_past():
    assert load(8990)["vdss_margin"] == pytest.approx(0.0005)
    assert load(9010)["vdss_margin"] == pytest.approx(-0.0005)


@pytest.mark.parametrize("changes", [{"vtp": math.nan}, {"ibias": -50e-6}, {"rp": 0.0}, {"vtp": -0.4},
                                     {"vdss": -0.45}, {"vpbias": 1.2}, {"vpbias": -0.01}, {"vdd": math.inf}])
def test_load_headroom_of_garbled_values_fails(changes):
    print(f"load headroom with {changes}")
    with pytest.raises(analysis.StudyError):
        load(**({"rp": 10000} | changes))


def test_load_headroom_without_a_term_fails():
    with pytest.raises(analysis.StudyError, match="vdss"):
        analysis.load_headroom({"vdd": 1.2, "vpbias": 0.2, "vtp": 0.4, "ibias": 50e-6, "rp": 1e4})


def test_triode_of_nan_fails():
    with pytest.raises(analysis.StudyError):
        analysis.in_triode(math.nan, 0.3)


# sweeps that pass to the bottom
def test_lowest_passing_or_bottom():
    print("a sweep that passes down to 0.70 V gives 0.70 V and says so; the plain search refuses it")
    supplies = analysis.sweep_supplies()
    assert analysis.lowest_passing_or_bottom(sweep(supplies), 1.08) == (pytest.approx(0.7), True)
    assert analysis.lowest_passing_or_bottom(sweep(supplies, {0.89}), 1.08) == (pytest.approx(0.9), False)
    assert analysis.lowest_passing_or_bottom(sweep(supplies, {1.08}), 1.08) == (None, False)
    with pytest.raises(analysis.StudyError):
        analysis.lowest_passing_supply(sweep(supplies), 1.08)


# least and greatest over corners
def test_least_and_greatest_either_order():
    print("least and greatest corner, whichever comes first, and the first of equals")
    assert analysis.least_and_greatest({"ss": 0.07, "ff": 0.38, "tt": 0.2}) == ("ss", "ff")
    assert analysis.least_and_greatest({"ff": 0.38, "tt": 0.2, "ss": 0.07}) == ("ss", "ff")
    assert analysis.least_and_greatest({"a": 0.2, "b": 0.2}) == ("a", "a")


@pytest.mark.parametrize("values", [{}, {"ss": math.nan, "ff": 0.1}, {"ss": None, "ff": 0.1}])
def test_least_and_greatest_of_nothing_or_garbage_fails(values):
    with pytest.raises(analysis.StudyError):
        analysis.least_and_greatest(values)


# drawn netlists
def test_drawn_cells_check_and_nets():
    print("the drawn cells have VPBIAS on the loads and the replica; the decks probe q, rload and vref")
    nets = decks.check_drawn()
    assert nets == decks.DrawnNets("q", "rload", "vref")


@pytest.mark.parametrize("buffer, bias, message", [
    (CASES / "drawn_loads_on_vss.cdl", None, "MP4"),
    (None, CASES / "drawn_bias_no_replica.cdl", "no MPR"),
    (None, CASES / "drawn_bias_wrong_sense.cdl", "MNB"),
    (decks.CELL, None, "ports"),
    (None, decks.BIAS, "ports"),
])
def test_drawn_cells_that_differ_fail(buffer, bias, message):
    print(f"checking {buffer or bias}")
    paths = dict(decks.DRAWN_PATHS)
    if buffer:
        paths[decks.BUFFER] = buffer
    if bias:
        paths[decks.BIAS_CELL] = bias
    with pytest.raises(analysis.StudyError, match=message):
        decks.check_drawn(paths)


def test_missing_drawn_cell_fails():
    paths = dict(decks.DRAWN_PATHS, zarcol_pfbias=CASES / "no_such_bias.cdl")
    with pytest.raises(study.cdl.CdlError, match="no such file"):
        decks.check_drawn(paths)


def test_renamed_cell_and_its_failures():
    text = decks.DRAWN_PATHS[decks.BUFFER].read_text()
    renamed = decks.renamed(text, decks.BUFFER, "drawn_test", "cells/x.cdl")
    first = "* drawn_test: zarcol_pfbuf_t3_1 as drawn in cells/x.cdl, renamed by studies/vddmin"
    assert renamed.splitlines()[0] == first
    assert renamed.count(".SUBCKT drawn_test A ENB Z VBIAS VPBIAS VDD VSS") == 1
    assert renamed.split("\n", 1)[1].replace("drawn_test", decks.BUFFER) == text
    with pytest.raises(analysis.StudyError, match="found 0"):
        decks.renamed(text, "zarcol_pfbias", "drawn_test", "cells/x.cdl")
    with pytest.raises(analysis.StudyError, match="found 2"):
        decks.renamed(text + text, decks.BUFFER, "drawn_test", "cells/x.cdl")


def test_blob_is_git_hash_object():
    path = decks.DRAWN_PATHS[decks.BIAS_CELL]
    shown = subprocess.run(["git", "hash-object", str(path)], cwd=ROOT, capture_output=True, text=True)
    if shown.returncode != 0:
        pytest.fail(f"git hash-object failed: {shown.stderr.strip()}")
    assert decks.blob(path) == shown.stdout.strip()[:7]


def test_drawn_deck_wires_vpbias_and_writes_its_columns():
    deck = decks.drawn_sweep_deck("typ_1p20V_25C", study.CORNERS["typ_1p20V_25C"], decks.check_drawn())
    lines = deck.splitlines()
    assert "xbias vbias vpbias vdd_bias 0 drawn_pfbias" in lines
    assert "xlow 0 enb z_low vbias vpbias vdd_low 0 drawn_pfbuf_t3_1" in lines
    assert f"wrdata drawn_typ_1p20V_25C.dat {' '.join(decks.DRAWN_COLUMNS)}" in lines
    assert lines.index("save all @n.xlow.xmp4.nsg13_lv_pmos[vth]") < lines.index("dc vdd 1.5 0.7 -0.01")
    assert "let load_drop = v(vdd) - v(xlow.q)" in lines


# drawn minimum supply
def drawn_values(**changes):
    values = {"mn5_vgs_v": 0.45, "mn5_vth_v": 0.35, "ibias_ua": 50.0, "switch_vds_v": 0.05, "switch_ids_a": 50e-6,
              "vpbias_v": 0.2, "load_vth_v": 0.4, "load_vds_v": 0.4, "load_ids_a": 50e-6, "load_vdss_v": 0.45,
              "high_drop_mv": 1.0, "low_drop_mv": 400.0}
    return values | changes


def drawn_columns(level_edge, triode_edge, supply_fails=None):
    """Sweep columns whose levels fail below level_edge and whose load leaves triode below triode_edge."""
    columns = {name: [] for name in ["scale", *decks.DRAWN_COLUMNS]}
    for voltage in analysis.sweep_supplies():
        low = 400.0 if voltage >= level_edge - 1e-9 and voltage != supply_fails else 250.0
        columns["scale"].append(voltage)
        columns["high_drop"].append(1.0)
        columns["low_drop"].append(low)
        columns["load_gate"].append(0.2)
        columns["load_overdrive"].append(0.5 if voltage >= triode_edge - 1e-9 else 0.3)
        columns["load_drop"].append(0.4)
    return columns


@pytest.mark.parametrize("level_edge, triode_edge, both", [(0.85, 0.9, 0.9), (0.9, 0.85, 0.9)])
def test_drawn_minimum_takes_the_higher_edge_either_order(level_edge, triode_edge, both):
    print(f"levels pass from {level_edge} V, the load stays in triode from {triode_edge} V")
    entry = study.drawn_minimum(drawn_values(), drawn_columns(level_edge, triode_edge), 1.08, LIMITS)
    assert entry["levels"] == (pytest.approx(level_edge), False)
    assert entry["triode"] == (pytest.approx(triode_edge), False)
    assert entry["both"] == (pytest.approx(both), False)
    assert entry["failing"] == ["swing < 300", "low_drop < 300"]
    assert entry["stack"] == pytest.approx(2 * 0.45 - 0.35 + 0.05)
    assert entry["load"]["minimum"] == pytest.approx(0.2 + 0.4 + 0.4)


def test_drawn_minimum_at_the_bottom_and_failing_at_the_own_supply():
    entry = study.drawn_minimum(drawn_values(), drawn_columns(0.0, 0.0), 1.08, LIMITS)
    assert entry["levels"] == (pytest.approx(0.7), True) and entry["failing"] == []
    assert study.lowest_text(*entry["triode"], 1.08) == "0.70 or below"
    entry = study.drawn_minimum(drawn_values(), drawn_columns(0.8, 0.8, supply_fails=1.08), 1.08, LIMITS)
    assert entry["levels"] == (None, False) and entry["both"] == (None, False)
    assert study.sweep_text(None, entry["failing"], 1.08) == "does not fit, swing < 300, low_drop < 300 at 1.08"


@pytest.mark.parametrize("changes", [{"switch_ids_a": 0.0}, {"load_ids_a": -1e-6}, {"load_ids_a": math.nan},
                                     {"load_vth_v": -0.4}])
def test_drawn_minimum_of_garbled_operating_point_fails(changes):
    print(f"drawn operating point with {changes}")
    with pytest.raises(analysis.StudyError):
        study.drawn_minimum(drawn_values(**changes), drawn_columns(0.85, 0.9), 1.08, LIMITS)


def test_drawn_minimum_of_a_short_sweep_fails():
    columns = drawn_columns(0.85, 0.9)
    columns["load_drop"].pop()
    with pytest.raises(analysis.StudyError, match="80 points"):
        study.drawn_minimum(drawn_values(), columns, 1.08, LIMITS)


def test_drawn_tables_have_one_value_per_column():
    print("rendering the drawn tables for two made-up corners")
    corners = {"ss_x": ("ss", -40, 1.08, "wcs"), "ff_x": ("ff", 125, 1.32, "bcs")}
    results = {("drawn", "ss_x"): (drawn_values(replica_drop_v=0.36, loop_error_mv=-20.0), drawn_columns(0.85, 0.9)),
               ("drawn", "ff_x"): (drawn_values(vpbias_v=0.35, replica_drop_v=0.44, loop_error_mv=1.5,
                                                load_vds_v=0.46, low_drop_mv=460.0), drawn_columns(0.8, 0.7))}
    drawn = study.drawn_supply(results, corners, LIMITS)
    for text in (study.headroom_table(results, corners, drawn), study.drawn_supply_table(results, corners, drawn)):
        rows = [line for line in text.splitlines() if line.startswith("|")]
        counts = {row.replace("\\|", "").count("|") for row in rows}
        assert len(rows) == 4 and len(counts) == 1
    summary, notes = study.drawn_summary(results, corners, drawn)
    assert "| V_PBIAS (V) | 0.200 | ss_x | 0.350 | ff_x |" in summary
    assert "| sweep, levels and triode (V) | 0.80 | ff_x | 0.90 | ss_x |" in summary
    assert notes[1] == "Load out of triode by |V_GS| - |V_TP|: none."
    assert notes[2] == "Load drop at or above PSP vdss: ff_x."


@pytest.mark.parametrize("value, text", [(-0.0001, "0.000"), (0.0004, "0.000"), (-0.0006, "-0.001"), (None, "n/a")])
def test_number_prints_no_negative_zero(value, text):
    assert study.number(value, 3) == text


def test_drawn_deck_runs_at_typical(tmp_path):
    print("one ngspice run of the drawn deck at typ_1p20V_25C")
    nets = decks.check_drawn()
    runner = study.Runner(tmp_path, 1)
    deck = decks.drawn_sweep_deck("typ_1p20V_25C", study.CORNERS["typ_1p20V_25C"], nets)
    values, columns = runner.run("drawn_typ_1p20V_25C", deck, list(decks.drawn_operating_names(nets)),
                                 ("drawn_typ_1p20V_25C.dat", decks.DRAWN_COLUMNS))
    print(f"  VPBIAS {values['vpbias_v']:.3f} V, loop error {values['loop_error_mv']:+.1f} mV")
    assert len(columns["scale"]) == len(analysis.sweep_supplies())
    assert values["load_drop_v"] == pytest.approx(values["load_vds_v"], abs=1e-4)
    assert values["load_gate_source_v"] == pytest.approx(values["load_vgs_v"], abs=1e-4)
    assert values["low_drop_mv"] == pytest.approx(values["load_drop_v"] * 1000, abs=0.1)
    entry = study.drawn_minimum(values, columns, 1.2, LIMITS)
    assert entry["load"]["drop"] == pytest.approx(values["load_vds_v"], rel=0.01)
