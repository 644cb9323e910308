"""Buffer area study: output reader, margins, searches, area estimate and the drawn check"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.bufarea import bufarea  # noqa: E402
from zarcol import cdl  # noqa: E402

StudyError = bufarea.StudyError
Figure = bufarea.Figure
CASES = ROOT / "tests" / "cases" / "bufarea"
FROZEN = ROOT / "studies" / "vddmin" / "zarcol_pfbuf_t3_1_54a1ec9.cdl"
TYP, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"
ALL = [TYP, SLOW, FAST]
EDGES = bufarea.Window(300.0, 500.0, 50.0)
BEFORE = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "before")


def case(name):
    return (CASES / name).read_text()


def levels(low, high, drop):
    return {"low_drop_mv": Figure(low, high), "high_drop_mv": Figure(0.0, drop)}


# values and bench lines
@pytest.mark.parametrize("text, low, high", [
    ("392.49", 392.49, 392.49), ("0.00012277..0.00012378", 0.00012277, 0.00012378),
    ("362.52..440.81(sigma 19.6)", 362.52, 440.81), ("-2.2282e-05", -2.2282e-05, -2.2282e-05),
])
def test_value_reads(text, low, high):
    print(f"reading {text}")
    assert bufarea.parse_value(text) == Figure(low, high)


@pytest.mark.parametrize("text", ["nan", "3x2.1", "44O.81", "50.1..49.9", "", "1.2..", "12(sigma)"])
def test_bad_value_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(StudyError):
        bufarea.parse_value(text)


@pytest.mark.parametrize("name, bench, corners, samples, corner, figure, expected", [
    ("pfbias_dc.txt", "pfbias_dc", ALL, False, TYP, "ibias_ua", Figure(49.991, 50.094)),
    ("pfbias_dc.txt", "pfbias_dc", ALL, False, FAST, "ibias_ua", Figure(71.805, 71.975)),
    ("pfbias_dc_typ.txt", "pfbias_dc", [TYP], False, TYP, "ibias_ua", Figure(49.991, 50.094)),
    ("pfbias_dc_missed.txt", "pfbias_dc", [TYP], False, TYP, "ibias_ua", Figure(57.248, 57.248)),
    ("pfbuf_dc.txt", "pfbuf_dc", ALL, False, SLOW, "swing_mv", Figure(396.03, 396.03)),
    ("pfbuf_idd.txt", "pfbuf_idd", ALL, False, SLOW, "off_ua", Figure(0.00038826, 0.00038851)),
    ("pfbuf_tran_typ.txt", "pfbuf_tran", [TYP], False, TYP, "ten_ps", Figure(504.83, 504.83)),
    ("pfbuf_tran_typ.txt", "pfbuf_tran", [TYP], False, TYP, "idd_ripple_ua", Figure(56.824, 56.824)),
    ("bus2_slow.txt", "bus2", [SLOW], True, SLOW, "low_drop_mv", Figure(362.52, 440.81)),
    ("bus2_slow.txt", "bus2", [SLOW], True, SLOW, "high_drop_mv", Figure(2.155, 19.901)),
])
def test_output_reads(name, bench, corners, samples, corner, figure, expected):
    print(f"reading {figure} at {corner} from {name}")
    figures = bufarea.read_output(case(name), bench, corners, samples)
    assert sorted(figures) == sorted(corners)
    assert figures[corner][figure] == expected


@pytest.mark.parametrize("name, bench, corners, samples", [
    ("pfbuf_dc_missing.txt", "pfbuf_dc", ALL, False),
    ("bus2_garbled.txt", "bus2", [SLOW], True),
    ("bus2_no_samples.txt", "bus2", [SLOW], True),
    ("pfbias_dc_truncated.txt", "pfbias_dc", [TYP, SLOW], False),
    ("pfbuf_idd_twice.txt", "pfbuf_idd", ALL, False),
    ("pfbuf_dc_error.txt", "pfbuf_dc", ALL, False),
    ("bus2_error.txt", "bus2", [FAST], True),
    ("pfbuf_tran_crash.txt", "pfbuf_tran", [TYP], False),
    ("pfbias_dc_typ.txt", "pfbias_dc", ALL, False),
    ("pfbias_dc.txt", "pfbias_dc", [TYP], False),
    ("bus2_slow.txt", "bus2", [SLOW], False),
    ("pfbuf_dc.txt", "pfbias_dc", ALL, False),
])
def test_bad_output_fails(name, bench, corners, samples):
    print(f"reading {name} as {bench} at {' '.join(corners)}")
    with pytest.raises(StudyError):
        bufarea.read_output(case(name), bench, corners, samples)


def test_empty_output_fails():
    print("reading an empty output")
    with pytest.raises(StudyError):
        bufarea.read_output("", "pfbuf_dc", ALL, False)


# the runner around signoff sim
def fake(monkeypatch, tmp_path, name, code):
    monkeypatch.setenv("FAKE_SIGNOFF_OUTPUT", str(CASES / name))
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", str(code))
    return bufarea.Runner(ALL, logs=tmp_path, signoff=(sys.executable, str(CASES / "fake_signoff.py")))


def test_runner_reads_a_good_run(monkeypatch, tmp_path):
    print("running the stand-in on a good pfbuf_idd output")
    runner = fake(monkeypatch, tmp_path, "pfbuf_idd.txt", 0)
    figures = runner.sim("build/bufarea/x.toml", "pfbuf_idd")
    assert figures[FAST]["on_ua"] == Figure(71.805, 71.975)
    assert runner.count == 1
    assert (tmp_path / "001.x.pfbuf_idd.txt").read_text().startswith("# Output of")


def test_runner_takes_a_missed_row(monkeypatch, tmp_path):
    print("running the stand-in on a missed ibias_typ row with exit code 1")
    runner = fake(monkeypatch, tmp_path, "pfbias_dc_missed.txt", 1)
    assert runner.sim("build/bufarea/x.toml", "pfbias_dc", TYP)[TYP]["ibias_ua"].low == 57.248


@pytest.mark.parametrize("name, code, bench, corner", [
    ("pfbias_dc_typ.txt", 1, "pfbias_dc", TYP),
    ("pfbias_dc_typ.txt", 2, "pfbias_dc", TYP),
    ("pfbuf_dc_error.txt", 1, "pfbuf_dc", None),
    ("pfbuf_tran_crash.txt", 1, "pfbuf_tran", TYP),
])
def test_runner_fails_a_bad_run(monkeypatch, tmp_path, name, code, bench, corner):
    print(f"running the stand-in on {name} with exit code {code}")
    runner = fake(monkeypatch, tmp_path, name, code)
    with pytest.raises(StudyError):
        runner.sim("build/bufarea/x.toml", bench, corner)


def test_runner_without_signoff_fails(tmp_path):
    print("running a signoff that is not there")
    runner = bufarea.Runner(ALL, logs=tmp_path, signoff=(str(tmp_path / "no_signoff"),))
    with pytest.raises(StudyError):
        runner.sim("build/bufarea/x.toml", "pfbuf_dc")


def test_runner_stops_after_a_failure(tmp_path):
    print("asking a stopped runner for a run")
    runner = bufarea.Runner(ALL, logs=tmp_path)
    runner.stop.set()
    with pytest.raises(StudyError):
        runner.sim("build/bufarea/x.toml", "pfbuf_dc")
    assert runner.count == 0


# least margin
def test_edges_come_from_the_limits():
    print("reading the bus2 edges from the limits")
    assert bufarea.window(bufarea.load_limits()) == EDGES
    assert bufarea.corners(bufarea.load_limits()) == (ALL, TYP)


@pytest.mark.parametrize("low, high, drop, value, edge", [
    (299.9, 400.0, 10.0, -0.1, "low 300"),
    (300.1, 400.0, 10.0, 0.1, "low 300"),
    (400.0, 500.1, 10.0, -0.1, "low 500"),
    (400.0, 499.9, 10.0, 0.1, "low 500"),
    (400.0, 400.0, 50.1, -0.1, "high 50"),
    (400.0, 400.0, 49.9, 0.1, "high 50"),
])
def test_margin_at_each_edge(low, high, drop, value, edge):
    print(f"low {low}..{high} mV, high drop {drop} mV")
    margin = bufarea.least_margin({SLOW: levels(low, high, drop)}, EDGES)
    assert margin.value == pytest.approx(value, abs=1e-9)
    assert (margin.edge, margin.corner) == (edge, SLOW)


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_margin_picks_the_worst_corner(order):
    print(f"corners in the order {' '.join(order)}")
    found = {SLOW: levels(310.0, 400.0, 10.0), FAST: levels(400.0, 400.0, 45.0)}
    margin = bufarea.least_margin({corner: found[corner] for corner in order}, EDGES)
    assert (margin.value, margin.corner, margin.edge) == (pytest.approx(5.0), FAST, "high 50")


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_margin_picks_the_worst_edge_of_equal_corners(order):
    print(f"low edge at slow, upper edge at fast, in the order {' '.join(order)}")
    found = {SLOW: levels(306.0, 400.0, 10.0), FAST: levels(400.0, 493.0, 10.0)}
    margin = bufarea.least_margin({corner: found[corner] for corner in order}, EDGES)
    assert (margin.value, margin.corner, margin.edge) == (pytest.approx(6.0), SLOW, "low 300")


def test_margin_without_levels_fails():
    print("judging no levels")
    with pytest.raises(StudyError):
        bufarea.least_margin({}, EDGES)


@pytest.mark.parametrize("tried", [
    [(1.9, bufarea.Margin(10.0, SLOW, "low 500")), (2.1, bufarea.Margin(20.0, FAST, "high 50"))],
    [(2.1, bufarea.Margin(20.0, FAST, "high 50")), (1.9, bufarea.Margin(10.0, SLOW, "low 500"))],
])
def test_width_with_the_largest_margin_is_kept(tried):
    print(f"widths tried in the order {[width for width, _ in tried]}")
    assert bufarea.pick_width(tried)[0] == 2.1


def test_width_of_negative_margins_is_the_least_bad():
    print("two widths outside the window")
    tried = [(1.9, bufarea.Margin(-30.0, SLOW, "low 500")), (2.5, bufarea.Margin(-2.0, SLOW, "low 300"))]
    assert bufarea.pick_width(tried)[0] == 2.5
    assert bufarea.pick_width(tried[::-1])[0] == 2.5


def test_no_width_fails():
    print("no width tried")
    with pytest.raises(StudyError):
        bufarea.pick_width([])


# rppd search
def test_bisection_finds_the_length():
    print("bisecting 100 / length for 50")
    calls = []

    def measure(length):
        calls.append(length)
        return 100.0 / length

    (length, value), tried = bufarea.bisect_length(measure, 1.0, 20.0, 50.0, 12)
    assert length == pytest.approx(2.0, abs=0.005)
    assert len(calls) == 14 and len(tried) == 14
    assert calls[:2] == [1.0, 20.0]


@pytest.mark.parametrize("value", [40.0, 60.0, 50.0])
def test_bisection_without_a_bracket_fails(value):
    print(f"bisecting a constant {value}")
    with pytest.raises(StudyError):
        bufarea.bisect_length(lambda length: value, 2.0, 20.0, 50.0, 12)


# schematics of the candidates
def test_before_reads_the_frozen_copies_of_the_old_cells(tmp_path):
    before = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "before")
    for cell in bufarea.CELLS:
        print(f"comparing the before base of {cell} with git show {bufarea.BEFORE_COMMIT}")
        path = bufarea.base_path(before, cell)
        assert path == ROOT / "studies" / "vddmin" / f"{cell}_{bufarea.BEFORE_COMMIT}.cdl"
        result = subprocess.run(["git", "show", f"{bufarea.BEFORE_COMMIT}:cells/{cell}/{cell}.cdl"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        (tmp_path / f"{cell}.cdl").write_text(result.stdout)
        bufarea.check_same(path, tmp_path / f"{cell}.cdl", cell)


# ports that the benches pass
DRAWN_PORTS = {bufarea.BUFFER: ("A", "ENB", "Z", "VBIAS", "VPBIAS", "VDD", "VSS"),
               bufarea.BIAS: ("VBIAS", "VPBIAS", "VDD", "VSS")}


@pytest.mark.parametrize("name", [candidate.name for candidate in bufarea.CANDIDATES])
def test_every_candidate_has_the_ports_of_the_benches(name):
    print(f"ports of {name}'s schematics")
    candidate = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == name)
    texts = bufarea.texts(candidate, None, candidate.widths[0] if candidate.widths else None)
    for cell in bufarea.CELLS:
        parsed = bufarea.parse_cell(texts[cell], cell)
        assert tuple(parsed.ports) == DRAWN_PORTS[cell]
        assert parsed.directions["VPBIAS"] == ("input" if cell == bufarea.BUFFER else "output")


def test_before_gets_the_port_and_keeps_its_devices(tmp_path):
    print("the before schematics hold the frozen devices, with loads on VSS and VPBIAS unused")
    texts = bufarea.texts(BEFORE)
    for cell in bufarea.CELLS:
        written, frozen = bufarea.parse_cell(texts[cell], cell), cdl.read_cell(bufarea.base_path(BEFORE, cell), cell)
        assert [bufarea.device_key(device) for device in written.devices] == \
            [bufarea.device_key(device) for device in frozen.devices]
        assert not any("VPBIAS" in device.nets for device in written.devices)
        assert "with the unused port VPBIAS" in texts[cell].splitlines()[0]
    assert {bufarea.parse_cell(texts[bufarea.BUFFER], bufarea.BUFFER).device(name).gate for name in bufarea.LOADS} \
        == {"VSS"}


@pytest.mark.parametrize("port, after, message", [("VBIAS", "VBIAS", "already"), ("VPBIAS", "VREF", "no port VREF")])
def test_port_that_cannot_be_added_fails(port, after, message):
    print(f"adding {port} after {after}")
    with pytest.raises(StudyError, match=message):
        bufarea.add_port(FROZEN.read_text(), bufarea.BUFFER, port, after, "I")


def test_port_on_a_garbled_cell_fails():
    print("adding a port to a text without the cell, with it twice and without its *.PININFO line")
    text = FROZEN.read_text()
    with pytest.raises(StudyError, match="found 0"):
        bufarea.add_port(text, bufarea.BIAS, "VPBIAS", "VBIAS", "O")
    with pytest.raises(StudyError, match="found 2"):
        bufarea.add_port(text + text, bufarea.BUFFER, "VPBIAS", "VBIAS", "I")
    no_pininfo = "\n".join(line for line in text.splitlines() if not line.startswith("*.PININFO"))
    with pytest.raises(StudyError, match="PININFO"):
        bufarea.add_port(no_pininfo, bufarea.BUFFER, "VPBIAS", "VBIAS", "I")


def test_rewrite_keeps_the_order_and_adds_at_the_end():
    print("replacing MN5, removing MP6 and adding MX9")
    text = bufarea.rewrite(FROZEN.read_text(), {
        "MN5": bufarea.nmos("src", "VBIAS", "VSS", "1u", "1u", 1), "MP6": None,
        "MN9": bufarea.nmos("x", "A", "VSS", "1u", "130n", 1)})
    names = [device.name for device in bufarea.parse_cell(text, bufarea.BUFFER).devices]
    assert names == ["MN1", "MN2", "MP3", "MP4", "MN7", "MN5", "MP8", "MN8", "MN9"]


def test_rewrite_of_a_missing_device_fails():
    print("removing a device that is not there")
    with pytest.raises(StudyError):
        bufarea.rewrite(FROZEN.read_text(), {"MN9": None})


@pytest.mark.parametrize("devices, key", [(["MP3", "MN9"], "w"), (["MP3"], "ad")])
def test_parameter_on_a_missing_device_fails(devices, key):
    print(f"setting {key} on {devices}")
    with pytest.raises(StudyError):
        bufarea.set_parameter(FROZEN.read_text(), devices, key, "1u")


def test_candidate_sizes_follow_the_search():
    print("writing top_switch at rppd 6.5 um and 1.2 um loads")
    candidate = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "top_switch")
    texts = bufarea.texts(candidate, 6.5, 1.2)
    bias, buffer = (bufarea.parse_cell(texts[cell], cell) for cell in bufarea.CELLS)
    drawn = cdl.read_cell(ROOT / "cells" / bufarea.BIAS / f"{bufarea.BIAS}.cdl", bufarea.BIAS)
    assert [device.name for device in bias.devices] == [device.name for device in drawn.devices if device.name != "MN2"]
    assert {bias.device(name).l for name in bufarea.RPPD_SEGMENTS} == {6.5}
    assert (buffer.device("MP3").w, buffer.device("MP4").w) == (1.2, 1.2)
    assert buffer.device("MN7").source == "src" and buffer.device("MN5").source == "VSS"
    assert all(text.startswith("* Generated by") for text in texts.values())


# the drawn check
@pytest.mark.parametrize("name", ["before_mn5_wider.cdl", "before_reordered.cdl", "before_no_mp6.cdl"])
def test_cdl_that_differs_fails(name):
    print(f"comparing {name} with the frozen cell")
    with pytest.raises(StudyError):
        bufarea.check_same(CASES / name, FROZEN, bufarea.BUFFER)


def test_cdl_with_other_comments_passes():
    print("comparing before_recommented.cdl with the frozen cell")
    bufarea.check_same(CASES / "before_recommented.cdl", FROZEN, bufarea.BUFFER)


def test_drawn_candidate_is_the_cell(tmp_path):
    print("writing the drawn candidate and comparing it with cells/*/*.cdl")
    drawn = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "drawn")
    assert not (drawn.buffer or drawn.bias or drawn.widths or drawn.tune)
    bufarea.write_run("drawn", bufarea.texts(drawn), out=tmp_path)
    bufarea.check_drawn(drawn, out=tmp_path)


def test_drawn_candidate_with_an_override_fails(tmp_path):
    print("writing a drawn candidate with a wider MN5")
    drawn = bufarea.Candidate(name="drawn", base="cells", floorplan={},
                              buffer={"MN5": bufarea.nmos("tail", "VBIAS", "src", "9u", "400n", 2)})
    bufarea.write_run("drawn", bufarea.texts(drawn), out=tmp_path)
    with pytest.raises(StudyError):
        bufarea.check_drawn(drawn, out=tmp_path)


def test_drawn_candidate_with_a_tuned_rppd_fails(tmp_path):
    print("writing the drawn candidate at another rppd length")
    drawn = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "drawn")
    bufarea.write_run("drawn", bufarea.texts(drawn, rppd=9.99), out=tmp_path)
    with pytest.raises(StudyError):
        bufarea.check_drawn(drawn, out=tmp_path)


# area estimate
def test_old_floorplan_gives_26_sites():
    print("estimating the frozen cell with the strings of its old layout source")
    sites, rows, notes = bufarea.estimate_sites(cdl.read_cell(FROZEN, bufarea.BUFFER), BEFORE.floorplan)
    assert (sites, rows["n"].sites, notes) == (26, 26, [])


def test_wider_row_sets_the_sites():
    print("estimating the frozen cell with 3 um long loads")
    sites, rows, _ = bufarea.estimate_sites(cdl.read_cell(CASES / "wide_load.cdl", bufarea.BUFFER),
                                            BEFORE.floorplan)
    assert rows["p"].sites > rows["n"].sites == 26
    assert sites == rows["p"].sites > 26


def test_tall_finger_is_noted():
    print("estimating the frozen cell with 1.3 um load fingers")
    _, _, notes = bufarea.estimate_sites(cdl.read_cell(CASES / "tall_load.cdl", bufarea.BUFFER), BEFORE.floorplan)
    assert [note.split()[0] for note in notes] == ["MP3", "MP4"]


@pytest.mark.parametrize("change", ["drop a finger", "unknown device", "broken string", "pmos in n", "extra finger"])
def test_bad_floorplan_fails(change):
    print(f"estimating a floorplan with a {change}")
    floorplan = {"n": [list(string) for string in BEFORE.floorplan["n"]],
                 "p": [list(string) for string in BEFORE.floorplan["p"]]}
    if change == "drop a finger":
        floorplan["n"][0].pop()
    elif change == "unknown device":
        floorplan["n"].append(["MN9"])
    elif change == "broken string":
        floorplan["n"][0] = ["MN1", "MN2", "MN1", "MN2", "MN1", "MN2"]
    elif change == "pmos in n":
        floorplan["n"].append(floorplan["p"].pop(1))
    else:
        floorplan["p"][0].append("MP6")
    with pytest.raises(StudyError):
        bufarea.estimate_sites(cdl.read_cell(FROZEN, bufarea.BUFFER), floorplan)


def test_every_candidate_floorplan_reads():
    for candidate in bufarea.CANDIDATES:
        width = candidate.widths[0] if candidate.widths else None
        print(f"estimating {candidate.name}")
        text = bufarea.texts(candidate, None, width)[bufarea.BUFFER]
        sites, _, _ = bufarea.estimate_sites(bufarea.parse_cell(text, bufarea.BUFFER), candidate.floorplan)
        assert sites > 0


# table
def test_table_has_one_value_per_column():
    print("rendering a table from the captured outputs")
    bias = bufarea.read_output(case("pfbias_dc.txt"), "pfbias_dc", ALL, False)
    slow = bufarea.read_output(case("bus2_slow.txt"), "bus2", [SLOW], True)[SLOW]
    drawn = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "drawn")
    result = bufarea.Result(
        drawn, rppd=5.87, load=1.05, bias=bias, bus2={corner: slow for corner in ALL},
        margin=bufarea.least_margin({corner: slow for corner in ALL}, EDGES),
        dc=bufarea.read_output(case("pfbuf_dc.txt"), "pfbuf_dc", ALL, False),
        idd=bufarea.read_output(case("pfbuf_idd.txt"), "pfbuf_idd", ALL, False),
        tran=bufarea.read_output(case("pfbuf_tran_typ.txt"), "pfbuf_tran", [TYP], False),
        sites=10, kept=bufarea.texts(drawn), rows={"n": bufarea.Row(4.62, 10), "p": bufarea.Row(4.21, 9)})
    result.widths = [(None, result.margin, result.bus2)]
    table = bufarea.render([result], ALL, TYP, "## Buffer-area candidates, schematic netlists")
    rows = [line for line in table.splitlines() if line.startswith("|")]
    assert "schematic" in table.splitlines()[0]
    for first, second, row in ((0, 1, 2), (3, 4, 5), (6, 7, 8), (9, 10, 11)):
        assert rows[first].count("|") == rows[second].count("|") == rows[row].count("|")
    assert "| drawn | 10 | 50.0 / 31.5 / 71.8 |" in rows[2]
    assert "362.5..440.8" in rows[2] and "30.1 (typ, high 50)" in rows[2]
    assert rows[11] == "| drawn | 4.620 (10 sites) | 4.210 (9 sites) | 10 |"


def test_drawn_floorplan_matches_the_lef_view():
    print("the drawn floorplan's estimate against the SIZE of views/lef/zarcol_pfbuf_t3_1.lef")
    drawn = next(candidate for candidate in bufarea.CANDIDATES if candidate.name == "drawn")
    text = bufarea.texts(drawn)[bufarea.BUFFER]
    sites, _, _ = bufarea.estimate_sites(bufarea.parse_cell(text, bufarea.BUFFER), drawn.floorplan)
    lef = (ROOT / "views" / "lef" / "zarcol_pfbuf_t3_1.lef").read_text()
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    assert size, "the LEF view has no SIZE"
    assert sites == round(float(size.group(1)) / 0.48)
