"""Bias-loop study: logs, windows, picks, tables, schemes, dividers, the baseline copies and the rppd loads"""

import dataclasses
import math
from fractions import Fraction
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.biasloop import analysis, decks, schemes  # noqa: E402
from studies.biasloop import biasloop as study  # noqa: E402

StudyError = analysis.StudyError
CASES = ROOT / "tests" / "cases" / "biasloop"
WINDOW = analysis.Window(300.0, 500.0)
LIMITS = analysis.Limits(WINDOW, WINDOW, 50.0)
NAMES = [corner.name for corner in decks.CORNERS]
FOUND = schemes.schemes()
BY_KEY = {scheme.key: scheme for scheme in FOUND}


def case(name):
    return (CASES / name).read_text()


def drawn_values():
    return analysis.single(analysis.read_log(case("levels_drawn_typ.txt"), decks.level_names(BY_KEY["drawn"])))


def baseline_values():
    return analysis.single(analysis.read_log(case("levels_baseline_typ.txt"), decks.level_names(BY_KEY["baseline"])))


def nominal_levels():
    """Every scheme at every corner, with the logged values and a swing that differs per corner."""
    levels = {}
    for scheme in FOUND:
        base = drawn_values() if scheme.loop else baseline_values()
        levels[scheme.key] = {name: dict(base, swing_mv=base["swing_mv"] + index) for index, name in enumerate(NAMES)}
    return levels


# the baseline copies
@pytest.mark.parametrize("cell", schemes.CELLS)
def test_baseline_copy_equals_git_show(cell):
    print(f"studies/biasloop copy of {cell} against git show {schemes.BASELINE_AT}")
    shown = subprocess.run(["git", "show", f"{schemes.BASELINE_AT}:cells/{cell}/{cell}.cdl"], cwd=ROOT,
                           capture_output=True)
    assert shown.returncode == 0, shown.stderr.decode()
    assert schemes.frozen_path(cell).read_bytes() == shown.stdout
    schemes.check_frozen(cell)


def test_changed_baseline_copy_fails(tmp_path):
    print("a copy with one load 10 nm wider must not pass as the baseline")
    text = schemes.frozen_path(schemes.BUFFER).read_text().replace("w=1.05u l=450n", "w=1.06u l=450n", 1)
    (tmp_path / "copy.cdl").write_text(text)
    with pytest.raises(StudyError, match="differs from git show"):
        schemes.check_frozen(schemes.BUFFER, tmp_path / "copy.cdl")


def test_baseline_at_a_missing_commit_fails():
    with pytest.raises(StudyError, match="git cannot show"):
        schemes.check_frozen(schemes.BUFFER, commit="0000000")


# ngspice logs
def test_levels_log_reads():
    print("reading the drawn scheme's levels log")
    values = drawn_values()
    assert values["swing_mv"] == 412.594
    assert values["rload_vref_mv"] == -13.8882
    assert values["b2_low_drop_mv"] == 413.888


def test_singular_matrix_that_gmin_stepping_solved_reads():
    print("a singular matrix warning followed by gmin stepping is a converged operating point")
    values = analysis.read_log(case("levels_singular_matrix.txt"), decks.level_names(BY_KEY["drawn"]))
    assert values["b2_low_drop_mv"] == [447.484]


def test_baseline_log_lacks_the_loop():
    print("the baseline log has no VPBIAS, so reading it as a loop scheme fails")
    assert baseline_values()["swing_mv"] == 373.775
    with pytest.raises(StudyError, match="vpbias_v"):
        analysis.read_log(case("levels_baseline_typ.txt"), decks.level_names(BY_KEY["drawn"]))


@pytest.mark.parametrize("name, message", [
    ("levels_error.txt", "reports a failure"),
    ("levels_garbled.txt", "tail_ua is not a number"),
    ("levels_truncated.txt", "ends without"),
    ("levels_nan.txt", "swing_mv is nan"),
    ("levels_twice.txt", "swing_mv printed more than 1 times"),
])
def test_bad_levels_log_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(StudyError, match=message):
        analysis.read_log(case(name), decks.level_names(BY_KEY["drawn"]))


def test_empty_log_fails():
    with pytest.raises(StudyError, match="ends without"):
        analysis.read_log("", decks.LEVEL_NAMES)


@pytest.mark.parametrize("count, passes", [(2, True), (1, False), (3, False)])
def test_bench_log_counts(count, passes):
    print(f"pfbias_dc prints ibias_ua twice; expecting it {count} times")
    expected = {"ibias_ua": count, "iref_ua": 1}
    if passes:
        assert analysis.read_log(case("pfbias_dc_baseline_typ.txt"), expected)["ibias_ua"] == [48.3725, 48.4077]
    else:
        with pytest.raises(StudyError):
            analysis.read_log(case("pfbias_dc_baseline_typ.txt"), expected)


def test_single_refuses_repeated_values():
    with pytest.raises(StudyError):
        analysis.single(analysis.read_log(case("pfbias_dc_baseline_typ.txt"), decks.BENCH_NAMES["pfbias_dc"]))


# the runner
def fake_ngspice(tmp_path, monkeypatch, log, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return study.Runner(tmp_path / "runs")


def test_runner_reads_a_good_run(tmp_path, monkeypatch):
    print("a stand-in ngspice that prints the drawn levels log")
    runner = fake_ngspice(tmp_path, monkeypatch, "levels_drawn_typ.txt", 0)
    values = runner.run("good", "* deck\n.end\n", decks.level_names(BY_KEY["drawn"]))
    assert values["swing_mv"] == [412.594] and runner.count == 1
    assert (tmp_path / "runs" / "good.txt").read_text().startswith("* ngspice output of good.sp")


@pytest.mark.parametrize("log, code, message", [
    ("levels_error.txt", 0, "reports a failure"),
    ("levels_drawn_typ.txt", 1, "ngspice ended with 1"),
    ("levels_truncated.txt", 0, "ends without"),
])
def test_runner_fails_a_bad_run(tmp_path, monkeypatch, log, code, message):
    print(f"a stand-in ngspice that prints {log} and ends with {code}")
    runner = fake_ngspice(tmp_path, monkeypatch, log, code)
    with pytest.raises(StudyError, match=message):
        runner.run("bad", "* deck\n.end\n", decks.level_names(BY_KEY["drawn"]))


def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    print("no ngspice on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    runner = study.Runner(tmp_path / "runs")
    with pytest.raises(StudyError, match="cannot start ngspice"):
        runner.run("none", "* deck\n.end\n", decks.LEVEL_NAMES)


def test_stopped_runner_runs_nothing(tmp_path):
    runner = study.Runner(tmp_path / "runs")
    runner.stop.set()
    with pytest.raises(StudyError, match="stopped"):
        runner.run("none", "* deck\n.end\n", decks.LEVEL_NAMES)
    assert runner.count == 0


# window margins
@pytest.mark.parametrize("least, greatest, low, high, low_inside, high_inside", [
    (299.9, 400.0, -0.1, 100.0, False, True),
    (300.0, 400.0, 0.0, 100.0, True, True),
    (400.0, 500.1, 100.0, -0.1, True, False),
    (400.0, 500.0, 100.0, 0.0, True, True),
])
def test_margin_at_each_edge(least, greatest, low, high, low_inside, high_inside):
    print(f"samples {least}..{greatest} mV in the 300..500 mV window")
    to_low, to_high = analysis.margins(least, greatest, WINDOW)
    assert (to_low, to_high) == (pytest.approx(low, abs=1e-9), pytest.approx(high, abs=1e-9))
    assert (analysis.inside(to_low), analysis.inside(to_high)) == (low_inside, high_inside)
    assert ("outside" in analysis.margin_text(to_low)) != low_inside
    assert ("outside" in analysis.margin_text(to_high)) != high_inside


@pytest.mark.parametrize("least, greatest", [(450.0, 350.0), (math.nan, 400.0), (300.0, math.inf)])
def test_margin_of_bad_samples_fails(least, greatest):
    with pytest.raises(StudyError):
        analysis.margins(least, greatest, WINDOW)


def test_limits_come_from_the_specification():
    print("reading the swing and bus2 edges from signoff/zarcol.limits.toml")
    assert analysis.read_limits() == LIMITS


def test_limits_without_the_rows_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "swing"\nmin = 300\nmax = 500\n')
    with pytest.raises(StudyError, match="bus2"):
        analysis.read_limits(tmp_path / "limits.toml")
    with pytest.raises(StudyError):
        analysis.read_limits(tmp_path / "none.toml")


def test_mismatch_margin_just_past_an_edge_is_listed_outside():
    print("one sample at 299.9 mV in the bus2 low level must show as outside in the table")
    samples = []
    for seed in study.SEEDS:
        values = drawn_values()
        values.update(b1_low_drop_mv=400.0 + seed, b2_low_drop_mv=410.0 + seed, swing_mv=350.0 + seed)
        samples.append(values)
    samples[4]["b2_low_drop_mv"] = 299.9
    samples[7]["swing_mv"] = 500.1
    found = [BY_KEY["drawn"]]
    detail, least = study.mismatch_tables(found, [decks.TYPICAL], {("drawn", decks.TYPICAL.name): samples}, LIMITS)
    row = [line for line in detail.splitlines() if line.startswith("| drawn")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[4] == "+51.0" and cells[5] == "-0.1 outside"
    assert cells[8] == "-0.1 outside" and cells[9] == "+60.0"
    assert "| drawn | -0.1 outside |" in least


# least and greatest
@pytest.mark.parametrize("values", [
    {"ss_1p32V_m40C_bcs": 456.0, "ff_1p08V_125C_wcs": 360.0, "tt_1p20V_25C_typ": 412.0},
    {"tt_1p20V_25C_typ": 412.0, "ff_1p08V_125C_wcs": 360.0, "ss_1p32V_m40C_bcs": 456.0},
])
def test_least_and_greatest_in_either_order(values):
    print(f"picking from {list(values)}")
    assert analysis.least_greatest(values) == ("ff_1p08V_125C_wcs", "ss_1p32V_m40C_bcs")


def test_two_values_in_both_orders():
    assert analysis.least_greatest({"a": 1.0, "b": 2.0}) == ("a", "b")
    assert analysis.least_greatest({"b": 2.0, "a": 1.0}) == ("a", "b")


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": None}])
def test_pick_without_usable_values_fails(values):
    with pytest.raises(StudyError):
        analysis.least_greatest(values)


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_corners_follow_the_drawn_swing(reverse):
    print(f"least swing at ff_1p08V_125C_wcs, greatest at ss_1p32V_m40C_bcs, corners {'reversed' if reverse else 'in order'}")
    swings = {name: 400.0 for name in NAMES}
    swings["ff_1p08V_125C_wcs"] = 360.0
    swings["ss_1p32V_m40C_bcs"] = 456.0
    order = NAMES[::-1] if reverse else NAMES
    levels = {"drawn": {name: {"swing_mv": swings[name]} for name in order}}
    corners, least, greatest = study.mismatch_corners(levels)
    assert (least, greatest) == ("ff_1p08V_125C_wcs", "ss_1p32V_m40C_bcs")
    assert [corner.name for corner in corners] == ["tt_1p20V_25C_typ", least, greatest]


def test_spread_needs_varied_samples():
    assert analysis.spread([1.0, 3.0])[:2] == (1.0, 3.0)
    with pytest.raises(StudyError, match="did not vary"):
        analysis.spread([400.0] * 30)
    with pytest.raises(StudyError):
        analysis.spread([400.0])


# corners in the tables
def test_nominal_tables_hold_every_corner():
    print("tabulating 33 corners of every scheme")
    summary, swing, detail, five = study.nominal_tables(FOUND, nominal_levels(), LIMITS)
    assert len([line for line in swing.splitlines() if line.startswith("| ")]) == 1 + len(NAMES)
    assert len([line for line in detail.splitlines() if line.startswith("| ")]) == 1 + len(NAMES)
    assert "412.6 (tt_1p20V_25C_typ)" in summary


@pytest.mark.parametrize("scheme, corner", [("drawn", "fs_1p08V_125C_bcs"), ("baseline", "tt_1p20V_25C_typ"),
                                            ("ota_5t", "sf_1p32V_m40C_wcs")])
def test_corner_missing_from_the_nominal_table_fails(scheme, corner):
    print(f"dropping {corner} of {scheme}")
    levels = nominal_levels()
    del levels[scheme][corner]
    with pytest.raises(StudyError, match=f"{corner} missing from the nominal table of {scheme}"):
        study.nominal_tables(FOUND, levels, LIMITS)


def test_unknown_corner_in_a_table_fails():
    levels = nominal_levels()
    levels["drawn"]["tt_1p20V_27C_typ"] = levels["drawn"]["tt_1p20V_25C_typ"]
    with pytest.raises(StudyError, match="tt_1p20V_27C_typ"):
        study.nominal_tables(FOUND, levels, LIMITS)


def varied_samples(count):
    return [dict(drawn_values(), swing_mv=400.0 + seed, b1_low_drop_mv=390.0 + seed, b2_low_drop_mv=395.0 + seed)
            for seed in range(count)]


def test_corner_missing_from_the_mismatch_table_fails():
    samples = {("drawn", decks.TYPICAL.name): varied_samples(len(study.SEEDS))}
    corner = decks.LIBRARY[1]
    with pytest.raises(StudyError, match=f"{corner.name} missing from the mismatch table of drawn"):
        study.mismatch_tables([BY_KEY["drawn"]], [decks.TYPICAL, corner], samples, LIMITS)


def test_short_sample_set_fails():
    samples = {("drawn", decks.TYPICAL.name): varied_samples(len(study.SEEDS) - 1)}
    with pytest.raises(StudyError, match="29 samples"):
        study.mismatch_tables([BY_KEY["drawn"]], [decks.TYPICAL], samples, LIMITS)


def test_corner_missing_from_the_transient_table_fails():
    values = {"swing_mv": 400.0, "tpd_ps": 400.0, "ten_ps": 480.0, "max_rate_mbps": 550.0}
    tran = {("drawn", corner.name): values for corner in decks.LIBRARY[:2]}
    with pytest.raises(StudyError, match=f"{decks.LIBRARY[2].name} missing from the pfbuf_tran table of drawn"):
        study.transient_table([BY_KEY["drawn"]], tran)


# schemes
def test_schemes_are_the_brief_set():
    assert [scheme.key for scheme in FOUND] == ["baseline", "drawn", "loads_1p24_0p2", "loads_1p05_0p3",
                                                "loads_1p05_0p45", "share_third", "share_0p3", "ota_5t"]
    assert BY_KEY["drawn"].texts == {cell: schemes.drawn_path(cell).read_text() for cell in schemes.CELLS}
    assert BY_KEY["baseline"].texts == {cell: schemes.frozen_path(cell).read_text() for cell in schemes.CELLS}


def test_drawn_label_states_the_drawn_share():
    print(f"drawn scheme: {BY_KEY['drawn'].title}")
    assert BY_KEY["drawn"].title.endswith("drop at 4/13 of VDD (divider of 4 + 9 equal segments)")
    assert "a third" not in BY_KEY["drawn"].title


@pytest.mark.parametrize("key, size", [("loads_1p24_0p2", (1.24, 0.2)), ("loads_1p05_0p3", (1.05, 0.3)),
                                       ("loads_1p05_0p45", (1.05, 0.45))])
def test_load_variants_change_only_the_loads(key, size):
    print(f"{key}: MP3, MP4 and MPR at {size}, every other device as drawn")
    variant, drawn = BY_KEY[key], BY_KEY["drawn"]
    assert schemes.load_size(variant.texts) == size
    for cell in schemes.CELLS:
        mine, theirs = schemes.parse(variant.texts[cell], cell), schemes.parse(drawn.texts[cell], cell)
        changed = [device.name for device, other in zip(mine.devices, theirs.devices)
                   if dataclasses.replace(device, line=0) != dataclasses.replace(other, line=0)]
        assert changed == list(schemes.LOADS[cell])
        assert [device.m for device in mine.devices] == [device.m for device in theirs.devices]


@pytest.mark.parametrize("key, top, bottom, length", [("share_third", 4, 8, 3.196), ("share_0p3", 3, 7, 3.835)])
def test_share_variant_keeps_the_drawn_length(key, top, bottom, length):
    print(f"{key}: {top} + {bottom} segments of {length} um, the drawn 13 x 2.95 um in all")
    bias = schemes.parse(BY_KEY[key].texts[schemes.BIAS], schemes.BIAS)
    chain = schemes.divider(bias)
    segments = [device for device in bias.devices if device.name.startswith("XRD")]
    assert len(segments) == top + bottom and all(segment.l == pytest.approx(length) for segment in segments)
    assert (chain.top, chain.bottom, chain.share) == (top, bottom, Fraction(top, top + bottom))
    assert chain.length == pytest.approx(13 * 2.95, abs=0.0005 * (top + bottom))
    nets = [segments[0].plus] + [segment.minus for segment in segments]
    assert nets[0] == "VDD" and nets[top] == "vref" and nets[-1] == "VSS"
    assert {(segment.w, segment.body, segment.b, segment.ps) for segment in segments} == {(0.5, "VSS", 0, 0.18)}


def devices_besides_the_divider(text, cell):
    return [dataclasses.replace(device, line=0) for device in schemes.parse(text, cell).devices
            if not device.name.startswith("XRD")]


@pytest.mark.parametrize("key", ["share_third", "share_0p3"])
def test_share_variant_changes_only_the_divider(key):
    print(f"{key}: every device but the divider as drawn, in both cells")
    for cell in schemes.CELLS:
        assert devices_besides_the_divider(BY_KEY[key].texts[cell], cell) == \
            devices_besides_the_divider(BY_KEY["drawn"].texts[cell], cell)


def test_share_variant_relabels_the_divider_comment():
    text = BY_KEY["share_third"].texts[schemes.BIAS]
    assert "* vref 4/12 = 1/3 of VDD below VDD, from 12 equal segments\nXRD1 VDD vtop1 " in text
    assert "* vref 4/13 of VDD below VDD, from thirteen" not in text


# dividers
def test_drawn_divider_reads_four_above_nine_below():
    print("reading the drawn divider from cells/zarcol_pfbias/zarcol_pfbias.cdl")
    chain = schemes.divider(schemes.parse(schemes.drawn_path(schemes.BIAS).read_text(), schemes.BIAS))
    assert [segment.name for segment in chain.segments] == [f"XRD{index}" for index in range(1, 14)]
    assert (chain.top, chain.bottom, chain.share) == (4, 9, Fraction(4, 13))
    assert {segment.l for segment in chain.segments} == {2.95}


def test_segments_written_either_way_read_alike():
    print("XRD2 and XRD9 written from their lower end")
    drawn = schemes.divider(schemes.parse(schemes.drawn_path(schemes.BIAS).read_text(), schemes.BIAS))
    chain = schemes.divider(schemes.parse(case("divider_reversed.cdl"), schemes.BIAS))
    assert [segment.name for segment in chain.segments] == [segment.name for segment in drawn.segments]
    assert (chain.top, chain.bottom) == (4, 9)
    assert schemes.divider(schemes.parse(schemes.set_share(case("divider_reversed.cdl"), 4, 8), schemes.BIAS)).top == 4


@pytest.mark.parametrize("name, message", [
    ("divider_broken.cdl", "the divider breaks at vbotx: nothing but XRD7 ends there"),
    ("divider_unequal.cdl", "the divider's segments differ: XRD6 is w=0.5u l=3u"),
    ("divider_no_vref.cdl", "zarcol_pfbias has no net vref, so it has no divider"),
    ("divider_tapped.cdl", "the divider is tapped at vbot3: XRD7 meets XRD8, MNA"),
    ("divider_both_to_vss.cdl", "both sides of vref end at VSS"),
    ("divider_rsil.cdl", "divider segment XRD11 is rsil, not rppd"),
])
def test_bad_divider_fails(name, message):
    print(f"reading {name}")
    cell = schemes.parse(case(name), schemes.BIAS)
    with pytest.raises(StudyError, match=message):
        schemes.divider(cell)
    with pytest.raises(StudyError, match=message):
        schemes.set_share(case(name), 4, 8)


def test_vref_on_one_segment_fails():
    text = case("divider_broken.cdl").replace("XRD5 vref vbot1 ", "XRD5 vrefx vbot1 ")
    with pytest.raises(StudyError, match=r"vref meets 1 resistors \(XRD4\), not 2"):
        schemes.divider(schemes.parse(text, schemes.BIAS))


def test_divider_ending_on_another_port_fails():
    text = schemes.drawn_path(schemes.BIAS).read_text().replace("XRD13 vbot8 VSS ", "XRD13 vbot8 VBIAS ")
    with pytest.raises(StudyError, match="reaches port VBIAS after XRD13"):
        schemes.divider(schemes.parse(text, schemes.BIAS))


def test_divider_without_taps_fails():
    text = schemes.drawn_path(schemes.BIAS).read_text()
    for top, bottom in ((0, 12), (12, 0)):
        with pytest.raises(StudyError, match="has no tap"):
            schemes.set_share(text, top, bottom)


def test_new_divider_names_taken_by_other_devices_fail():
    print("the mirror's first net named vtop1 while the drawn divider's nets are named up1..up3")
    text = schemes.drawn_path(schemes.BIAS).read_text().replace("vtop", "up").replace("join1", "vtop1")
    assert schemes.divider(schemes.parse(text, schemes.BIAS)).top == 4
    with pytest.raises(StudyError, match="vtop1 are taken by other devices"):
        schemes.set_share(text, 4, 8)


@pytest.mark.parametrize("top, bottom, words", [(4, 9, "4/13 of VDD"), (4, 8, "4/12 = 1/3 of VDD"),
                                                (3, 7, "3/10 of VDD"), (1, 1, "1/2 of VDD")])
def test_share_text(top, bottom, words):
    assert schemes.share_text(top, bottom) == words


@pytest.mark.parametrize("shares", [(("share_again", 4, 9),), (("share_third", 4, 8), ("share_doubled", 8, 18))])
def test_variant_at_the_drawn_share_fails(monkeypatch, shares):
    print(f"share variants {shares} against the drawn 4/13")
    monkeypatch.setattr(schemes, "SHARES", shares)
    with pytest.raises(StudyError, match="is the drawn share already"):
        schemes.schemes()


def test_scheme_table_reads_each_divider():
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
            for line in study.scheme_table(FOUND).splitlines()[2:]}
    assert rows["drawn"][-1] == "4 + 9 of 0.5/2.95, 4/13 of VDD"
    assert rows["share_third"][-1] == "4 + 8 of 0.5/3.196, 1/3 of VDD"
    assert rows["share_0p3"][-1] == "3 + 7 of 0.5/3.835, 3/10 of VDD"
    assert rows["baseline"][-1] == "none" and rows["drawn"][-2] == "2"


def test_five_transistor_ota_has_one_output_branch():
    bias = schemes.parse(BY_KEY["ota_5t"].texts[schemes.BIAS], schemes.BIAS)
    names = {device.name for device in bias.devices}
    assert not names & set(schemes.SECOND_BRANCH)
    assert bias.device("MNA").drain == "VPBIAS" and bias.device("MPMB").drain == "VPBIAS"
    assert bias.device("MPMB").gate == bias.device("MNB").drain == "db"


def test_substitution_of_a_missing_device_fails():
    with pytest.raises(StudyError, match="MPR"):
        schemes.set_size(schemes.frozen_path(schemes.BIAS).read_text(), ["MPR"], 1.24, 0.2)
    with pytest.raises(StudyError):
        schemes.set_share(schemes.frozen_path(schemes.BIAS).read_text(), 3, 7)
    with pytest.raises(StudyError):
        schemes.five_transistor(schemes.frozen_path(schemes.BIAS).read_text())


# decks
def test_baseline_decks_leave_out_vpbias():
    print("the baseline cells have no VPBIAS port, so no instance may carry one")
    deck = decks.levels_deck(BY_KEY["baseline"], decks.TYPICAL)
    assert "xbias vbias vdd_bias 0 zarcol_pfbias" in deck
    assert "xb1 a enb1 z vbias vdd 0 zarcol_pfbuf_t3_1" in deck
    body = decks.bench_body("bus2", BY_KEY["baseline"])
    assert "Xb2 b enb2 z vbias vdd 0 zarcol_pfbuf_t3_1" in body and "vpbias" not in body.lower()


def test_mismatch_deck_names_its_seed():
    deck = decks.levels_deck(BY_KEY["drawn"], decks.LIBRARY[1], seed=17)
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in deck and ".lib cornerRES.lib res_wcs_mismatch" in deck
    assert ".option seed=17" in deck and ".temp 125" in deck and "vdd vdd 0 1.08" in deck
    assert deck.startswith("* bias scheme drawn at ss_1p08V_125C_wcs, mismatch seed 17, generated by")


def test_instance_without_a_net_fails():
    with pytest.raises(StudyError, match="VPBIAS"):
        decks.instance("xb1", schemes.BUFFER, ("A", "VPBIAS"), {"A": "a"})


def test_corners_are_the_33_crossed_ones():
    assert len(NAMES) == len(set(NAMES)) == 33
    assert NAMES[0] == "tt_1p20V_25C_typ" and "fs_1p08V_m40C_wcs" in NAMES
    assert [corner.name for corner in decks.LIBRARY] == ["tt_1p20V_25C_typ", "ss_1p08V_125C_wcs", "ff_1p32V_m40C_bcs"]


# the report block
def test_report_block_is_replaced():
    text = f"# Title\n\n{study.BEGIN}\nold\n{study.END}\n\nafter\n"
    assert analysis.replace_block(text, study.BEGIN, study.END, "new\ntable") == \
        f"# Title\n\n{study.BEGIN}\nnew\ntable\n{study.END}\n\nafter\n"


@pytest.mark.parametrize("text", ["# Title\n", f"{study.END}\n{study.BEGIN}\n", f"{study.BEGIN}\n{study.BEGIN}\n{study.END}\n"])
def test_report_without_its_markers_fails(text):
    with pytest.raises(StudyError, match="exactly one"):
        analysis.replace_block(text, study.BEGIN, study.END, "new")


def test_the_report_has_its_markers():
    analysis.replace_block(study.REPORT.read_text(), study.BEGIN, study.END, "")


# the rppd-load baseline
RPPD = schemes.rppd_loads(3, 5.19)
WITH_RPPD = FOUND + [RPPD]
FROZEN_BUFFER = schemes.frozen_path(schemes.BUFFER).read_text()


def test_rppd_loads_replace_only_mp3_and_mp4():
    print("rppd_loads: MP3 and MP4 of the fade944 buffer become 3 segments of 0.5/5.19 um each")
    text = RPPD.texts[schemes.BUFFER]
    buffer = schemes.parse(text, schemes.BUFFER)
    frozen = schemes.parse(FROZEN_BUFFER, schemes.BUFFER)
    kept = [dataclasses.replace(device, line=0) for device in buffer.devices if not device.name.startswith("XRL")]
    assert kept == [dataclasses.replace(device, line=0) for device in frozen.devices
                    if device.name not in schemes.RESISTOR_LOADS]
    assert buffer.ports == frozen.ports and not RPPD.loop
    assert RPPD.texts[schemes.BIAS].endswith(schemes.frozen_path(schemes.BIAS).read_text())
    assert "reported baseline, never a candidate" in RPPD.title
    assert text.startswith("* zarcol_pfbuf_t3_1, baseline at fade944 with MP3 and MP4 each replaced by 3 rppd")


def test_rppd_loads_run_from_vdd_to_each_drain():
    buffer = schemes.parse(RPPD.texts[schemes.BUFFER], schemes.BUFFER)
    for label, drain in (("3", "nx"), ("4", "q")):
        segments = [buffer.device(f"XRL{label}_{index}") for index in (1, 2, 3)]
        assert [segments[0].plus] + [segment.minus for segment in segments] == \
            ["VDD", f"rl{label}_1", f"rl{label}_2", drain]
        assert {(segment.w, segment.l, segment.body, segment.model) for segment in segments} == \
            {(0.5, 5.19, "VSS", "rppd")}


def test_rppd_body_area():
    print("rppd_loads body: 2 loads x 3 segments x 0.5 x 5.19 um")
    assert schemes.body_area(RPPD.texts[schemes.BUFFER]) == pytest.approx(2 * 3 * 0.5 * 5.19)
    assert schemes.resistor_load_size(RPPD.texts[schemes.BUFFER]) == (3, 0.5, 5.19)
    assert schemes.body_area(schemes.frozen_path(schemes.BIAS).read_text(), schemes.BIAS) == pytest.approx(3 * 0.5 * 6.4)


def test_rppd_body_area_of_a_buffer_without_resistors_fails():
    with pytest.raises(StudyError, match="zarcol_pfbuf_t3_1 has no rppd segments"):
        schemes.body_area(FROZEN_BUFFER)


@pytest.mark.parametrize("name, message", [
    ("buffer_no_mp3.cdl", "found 0 lines for MP3, not 1"),
    ("buffer_mp3_continued.cdl", "MP3 continues on the next line"),
    ("buffer_mp4_reversed.cdl", "MP4 is not a load with its source on VDD"),
    ("buffer_truncated.cdl", "has no .ENDS"),
])
def test_rppd_loads_on_a_bad_buffer_fail(name, message):
    print(f"replacing the loads of {name}")
    with pytest.raises(StudyError, match=message):
        schemes.resistor_loads(case(name), 3, 5.19)


@pytest.mark.parametrize("count, length, width, message", [
    (3, 6.405, 0.5, "outside 0.5 to 6.4 um"),
    (3, 0.495, 0.5, "outside 0.5 to 6.4 um"),
    (3, 5.192, 0.5, "off the 5 nm grid"),
    (0, 5.19, 0.5, "has no body"),
    (3, 5.19, 0.495, "narrower than"),
])
def test_rppd_loads_of_a_bad_size_fail(count, length, width, message):
    print(f"{count} segments of {width}/{length} um")
    with pytest.raises(StudyError, match=message):
        schemes.resistor_loads(FROZEN_BUFFER, count, length, width)


@pytest.mark.parametrize("length", [0.5, 6.4])
def test_rppd_loads_at_the_segment_limits_pass(length):
    text = schemes.resistor_loads(FROZEN_BUFFER, 1, length)
    assert schemes.resistor_load_size(text) == (1, 0.5, length)


def test_rppd_load_names_taken_fail():
    text = FROZEN_BUFFER.replace("MN7 src en", "MN7 rl3_1 en").replace("MN5 tail VBIAS src", "MN5 tail VBIAS rl3_1")
    with pytest.raises(StudyError, match="rl3_1 are taken"):
        schemes.resistor_loads(text, 3, 5.19)


@pytest.mark.parametrize("text, message", [
    (case("buffer_rppd_unequal.cdl"), "the rppd segments in place of MP4 differ"),
    (FROZEN_BUFFER, "has neither MP3 nor rppd segments"),
])
def test_rppd_load_size_of_bad_loads_fails(text, message):
    with pytest.raises(StudyError, match=message):
        schemes.resistor_load_size(text)


def test_rppd_loads_of_unequal_counts_fail():
    text = schemes.resistor_loads(FROZEN_BUFFER, 2, 5.19).replace("XRL4_2 rl4_1 q ", "XRL4_2 rl4_1 rl4_2 ")
    text = text.replace("MN5 tail", "XRL4_3 rl4_2 q VSS rppd w=500n l=5190n b=0 ps=180n\nMN5 tail")
    with pytest.raises(StudyError, match="the rppd loads differ"):
        schemes.resistor_load_size(text)


@pytest.mark.parametrize("total, size", [(6.4, (1, 6.4)), (6.42, (2, 3.21)), (15.564, (3, 5.19)),
                                         (0.5, (1, 0.5)), (32.0, (5, 6.4))])
def test_split_length(total, size):
    assert schemes.split_length(total) == size


@pytest.mark.parametrize("total", [0.49, math.nan, -1.0])
def test_split_of_a_short_load_fails(total):
    with pytest.raises(StudyError, match="shorter than one"):
        schemes.split_length(total)


def test_rppd_loads_deck_has_no_vpbias():
    deck = decks.levels_deck(RPPD, decks.TYPICAL)
    assert "XRL3_1 VDD rl3_1 VSS rppd w=500n l=5190n b=0 ps=180n" in deck
    assert "xb1 a enb1 z vbias vdd 0 zarcol_pfbuf_t3_1" in deck and "vpbias" not in deck.lower()
    assert "XMP3" not in deck and "XMN5 tail VBIAS src VSS" in deck


# the sizing bisection
def recorder(function):
    calls = []

    def measure(argument, label):
        calls.append(label)
        return function(argument)
    return measure, calls


def test_bisection_converges_in_its_steps():
    print("bisecting 20 * x for 400 over 2..32 in 10 steps")
    measure, calls = recorder(lambda total: 20.0 * total)
    done = analysis.bisect(measure, 2.0, 32.0, 10, 400.0)
    assert calls == ["low end", "high end"] + [f"step {step} of 10" for step in range(1, 11)]
    assert abs(done[-1][1] - 20.0) <= 30.0 / 2 ** 10
    assert done[2] == ("step 1 of 10", 17.0, 340.0)


@pytest.mark.parametrize("function", [lambda total: 100.0 + total, lambda total: 500.0 + total,
                                      lambda total: 800.0 - 20.0 * total])
def test_ends_that_do_not_bracket_fail(function):
    measure, _ = recorder(function)
    with pytest.raises(StudyError, match="does not bracket 400"):
        analysis.bisect(measure, 2.0, 32.0, 10, 400.0)


def test_measure_that_does_not_increase_fails():
    measure, calls = recorder(lambda total: {2.0: 30.0, 32.0: 790.0}.get(total, 900.0))
    with pytest.raises(StudyError, match="step 1 of 10: 900 at 17 lies outside 30..790"):
        analysis.bisect(measure, 2.0, 32.0, 10, 400.0)
    assert len(calls) == 3


@pytest.mark.parametrize("low, high, steps", [(2.0, 32.0, 0), (32.0, 2.0, 10)])
def test_bisection_of_a_bad_range_fails(low, high, steps):
    with pytest.raises(StudyError, match="cannot bisect"):
        analysis.bisect(lambda argument, label: argument, low, high, steps, 400.0)


def test_bisection_with_a_broken_measure_fails():
    with pytest.raises(StudyError, match="nan at an end"):
        analysis.bisect(lambda argument, label: math.nan, 2.0, 32.0, 10, 400.0)


@pytest.mark.parametrize("values", [{"step 9": 399.1, "step 10": 399.8, "step 6": 400.6},
                                    {"step 6": 400.6, "step 10": 399.8, "step 9": 399.1}])
def test_nearest_in_either_order(values):
    assert analysis.nearest(values, 400.0) == "step 10"


def test_nearest_tie_keeps_the_first():
    assert analysis.nearest({"a": 399.0, "b": 401.0}, 400.0) == "a"
    assert analysis.nearest({"b": 401.0, "a": 399.0}, 400.0) == "b"


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": None}])
def test_nearest_without_usable_values_fails(values):
    with pytest.raises(StudyError):
        analysis.nearest(values, 400.0)


def test_sizing_takes_the_size_nearest_the_target(monkeypatch):
    print("a stand-in runner whose swing is 26 mV per um of load body")

    class Stand:
        def run(self, name, deck, expected):
            segments = [line.split() for line in deck.splitlines() if line.startswith("XRL3_")]
            length = float(segments[0][6].removeprefix("l=").removesuffix("n")) / 1000
            return {name: [26.0 * len(segments) * length] for name in expected}

    scheme, rows, picked = study.size_rppd_loads(Stand())
    assert len(rows) == 2 + study.SIZING_STEPS and scheme.key == "rppd_loads"
    swing = {label: value for label, *_, value in rows}
    assert all(abs(swing[picked] - 400.0) <= abs(value - 400.0) for value in swing.values())
    assert schemes.resistor_load_size(scheme.texts[schemes.BUFFER])[0] == 3


# the area goal
def test_area_goal_comes_from_the_limits():
    assert analysis.read_goal(study.AREA_FIGURE) == 18.144


@pytest.mark.parametrize("text, message", [
    ("", "0 goals"),
    ('[[goal]]\nfigure = "zarcol_pfbuf_t3_1.area_um2"\nmax = 18.144\n' * 2, "2 goals"),
    ('[[goal]]\nfigure = "zarcol_pfbuf_t3_1.area_um2"\nmax = "wide"\n', "no usable max"),
    ('[[goal]]\nfigure = "zarcol_pfbuf_t3_1.area_um2"\n', "no usable max"),
    ('[[goal]]\nfigure = "zarcol_pfbuf_t3_1.area_um2"\nmax = 0\n', "gives 0.0 as the max"),
    ("[[goal]\n", "cannot read the goals"),
])
def test_bad_area_goal_fails(tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(StudyError, match=message):
        analysis.read_goal(study.AREA_FIGURE, tmp_path / "limits.toml")


# the rppd-load tables
def rppd_levels():
    levels = nominal_levels()
    levels["rppd_loads"] = {name: dict(baseline_values(), swing_mv=440.0 + 9.0 * index)
                            for index, name in enumerate(NAMES)}
    return levels


SIZING_ROWS = [("low end", 2.0, 1, 2.0, 31.4), ("high end", 32.0, 5, 6.4, 786.4),
               ("step 1 of 1", 17.0, 3, 5.19, 399.8)]


def test_rppd_loads_text_gives_area_and_ratio():
    text = study.rppd_loads_text((RPPD, SIZING_ROWS, "step 1 of 1"), rppd_levels(), 18.144)
    print(text)
    assert "| step 1 of 1 (taken) | 17.000 | 3 | 5.19 | 399.8 |" in text
    assert "15.570 um2 of rppd body" in text and "86 % of the 18.144 um2 area goal" in text
    assert "from 440.0 mV (tt_1p20V_25C_typ) to 728.0 mV (fs_1p32V_125C_wcs)" in text
    assert "a ratio of 1.65" in text


def test_rppd_loads_text_without_a_corner_fails():
    levels = rppd_levels()
    del levels["rppd_loads"]["sf_1p08V_125C_bcs"]
    with pytest.raises(StudyError, match="sf_1p08V_125C_bcs missing from the nominal table of rppd_loads"):
        study.rppd_loads_text((RPPD, SIZING_ROWS, "step 1 of 1"), levels, 18.144)


def test_tables_hold_the_rppd_loads():
    summary, swing, _, _ = study.nominal_tables(WITH_RPPD, rppd_levels(), LIMITS)
    assert "| rppd_loads | 440.0 (tt_1p20V_25C_typ) | 728.0 (fs_1p32V_125C_wcs) |" in summary
    assert swing.splitlines()[0].endswith("| ota_5t | rppd_loads |")
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
            for line in study.scheme_table(WITH_RPPD).splitlines()[2:]}
    assert rows["rppd_loads"][2:] == ["rppd, 3 x 0.5/5.19 each", "none", "none"]
    assert rows["baseline"][2] == "1.05/0.45"


def test_rppd_loads_text_with_no_swing_fails():
    levels = rppd_levels()
    levels["rppd_loads"]["ss_1p08V_125C_bcs"]["swing_mv"] = 0.0
    with pytest.raises(StudyError, match="rppd_loads swings 0.0 mV at ss_1p08V_125C_bcs"):
        study.rppd_loads_text((RPPD, SIZING_ROWS, "step 1 of 1"), levels, 18.144)
