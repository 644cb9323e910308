# Datasheet generator tests

import json
import re
import shutil

import pytest

from zarcol import datasheet, liberty
from zarcol.char.cells import CELLS
from zarcol.char.spice import ROOT, load_corners
from zarcol.datasheet import Liberty
from zarcol.libread import LibertyError

CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = ROOT / "build" / "tests" / "datasheet"
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"
CONFIG = ROOT / "signoff" / "zarcol.toml"
TYPICAL_LIBERTY = ROOT / "views" / "lib" / "zarcol_typ_1p20V_25C.lib"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
SPEC_ROWS = [name for name, _ in datasheet.BUFFER_ROWS + datasheet.BIAS_ROWS + datasheet.LOOP_ROWS]
NEW_ROWS = [name for name, _ in datasheet.RECEIVER_ROWS + datasheet.OWN_RECEIVER_ROWS + datasheet.KEEPER_ROWS]
COMMITTED = ["zarcol_pfbias", "zarcol_pfbuf_t3_1"]


def limits():
    corners, _, rows = datasheet.load_limits(LIMITS)
    rows.update(datasheet.spec_rows(datasheet.read_toml(CONFIG)))
    return {name: datasheet.limit_row(rows, name, corners, LIMITS) for name in SPEC_ROWS + NEW_ROWS}


def spec(name, rows=SPEC_ROWS):
    path = CASES / name
    return datasheet.spec_figures(datasheet.read_values(path), limits(), rows, CORNERS, path)


def run(folder, *extra):
    """The generator's command line into a fresh folder; its exit code and the pages it left."""
    out = RUN / folder
    shutil.rmtree(out, ignore_errors=True)
    code = datasheet.main(["--out", str(out), "--run-commit", "0000000", *map(str, extra)])
    return code, sorted(path.name for path in out.glob("*.md")) if out.exists() else []


# worst value of a row
@pytest.mark.parametrize("values", [[48.3233, 48.3214], [48.3214, 48.3233]])
def test_worst_against_a_maximum_is_the_greatest(values):
    print(f"at most 75 from {values}")
    assert datasheet.worst(values, None, 75) == 48.3233


@pytest.mark.parametrize("values", [[562.3, 283.9], [283.9, 562.3]])
def test_worst_against_a_minimum_is_the_least(values):
    print(f"at least 400 from {values}")
    assert datasheet.worst(values, 400, None) == 283.9


@pytest.mark.parametrize("values", [[480.0, 330.0], [330.0, 480.0]])
def test_worst_against_a_window_has_the_smallest_margin(values):
    print(f"300 to 500 from {values}: 480 is 20 from its edge, 330 is 30")
    assert datasheet.worst(values, 300, 500) == 480.0


def test_worst_needs_values_and_a_limit():
    print("no values, then no limit")
    with pytest.raises(LibertyError, match="no values"):
        datasheet.worst([], None, 75)
    with pytest.raises(LibertyError, match="no limit"):
        datasheet.worst([1.0, 2.0])


def test_spec_rows_pick_the_worst_in_both_orders():
    print("idd_on has the greater value first at typical and second at slow")
    found = spec("values.csv")
    assert found["idd_on"]["typ_1p20V_25C"]["value"] == 48.3233
    assert found["idd_on"]["slow_1p08V_125C"]["value"] == 33.8903
    assert found["ibias"]["slow_1p08V_125C"]["value"] == 33.8894
    assert found["ibias"]["fast_1p32V_m40C"]["value"] == 67.0672
    print("the schematic swing at typical is left out")
    assert found["swing"]["typ_1p20V_25C"]["value"] == 348.008
    print("ibias_typ holds at the typical corner only")
    assert list(found["ibias_typ"]) == ["typ_1p20V_25C"]


# limits
def test_a_value_just_past_a_limit_is_missed():
    rows = limits()
    cases = [("idd_on", 75.0, True), ("idd_on", 75.001, False), ("swing", 300.0, True), ("swing", 299.999, False),
             ("swing", 500.001, False), ("max_rate", 399.999, False), ("max_rate", 400.0, True)]
    for name, value, met in cases:
        print(f"{name} {value}: {'met' if met else 'missed'}")
        assert datasheet.meets(value, rows[name]) is met


def test_stretch_rows_say_so_and_misses_are_printed():
    rows = limits()
    found = spec("values.csv")
    text = datasheet.spec_table(datasheet.BUFFER_ROWS, rows, found, CORNERS)
    print(text)
    assert "| ps | at most 500 (stretch goal) | 425.4, met | 735.6, missed | 297.4, met |" in text
    assert "| uA | at most 75 | 48.32, met | 33.89, met | 67.07, met |" in text


# independent reading of the Liberty
def table_by_text(text, related, timing_type, kind, row, column):
    """One entry of a table found with plain text searches, apart from zarcol.libread."""
    pin = text[text.index("cell (zarcol_pfbuf_t3_1)"):]
    pin = pin[pin.index("pin (Z)"):]
    for body in pin.split("timing () {")[1:]:
        if f'related_pin : "{related}";' in body and f"timing_type : {timing_type};" in body:
            values = body[body.index(f"{kind} ("):]
            rows = re.findall(r'"([^"]*)"', values[:values.index(");")])
            return float(rows[row].split(",")[column])
    raise AssertionError(f"no {kind} from {related} ({timing_type}) in the text")


# The point 0.0966 ns and 50 fF is row 1, column 2 of the full grid and row 1, column 1 of the excerpt
@pytest.mark.parametrize("path, row, column", [(TYPICAL_LIBERTY, 1, 2), (CASES / "excerpt_typ.lib", 1, 1)])
def test_delays_agree_with_a_text_search(path, row, column):
    text = path.read_text()
    figures = datasheet.buffer_figures(Liberty(path), "zarcol_pfbuf_t3_1")
    pairs = {("A", "combinational"): "a_z", ("ENB", "three_state_enable"): "enable",
             ("ENB", "three_state_disable"): "disable"}
    for (related, timing_type), name in pairs.items():
        rise = table_by_text(text, related, timing_type, "cell_rise", row, column)
        fall = table_by_text(text, related, timing_type, "cell_fall", row, column)
        print(f"{path.name} {name}: rise {rise * 1e3:.3f} ps, fall {fall * 1e3:.3f} ps")
        assert figures[f"{name}.cell_rise"] == pytest.approx(rise * 1e3, abs=1e-9)
        assert figures[f"{name}.cell_fall"] == pytest.approx(fall * 1e3, abs=1e-9)


def test_excerpt_figures():
    liberty = Liberty(CASES / "excerpt_typ.lib")
    figures = datasheet.buffer_figures(liberty, "zarcol_pfbuf_t3_1")
    print("A to Z slew and the capacitances of the excerpt")
    assert figures["a_z.rise_transition"] == pytest.approx(582.758)
    assert figures["a_z.fall_transition"] == pytest.approx(1377.58)
    assert figures["capacitance"]["Z"] == pytest.approx(1.01049)
    assert figures["capacitance"]["VPBIAS"] == pytest.approx(14.3498)
    assert figures["direction"]["VPBIAS"] == "input"
    assert figures["leakage"]["!A&ENB"] == pytest.approx(0.111246)
    bias = datasheet.bias_figures(liberty, "zarcol_pfbias")
    print(f"bias supply current {bias['supply_ua']:.4f} uA, VPBIAS {bias['capacitance']['VPBIAS']} fF")
    assert bias["supply_ua"] == pytest.approx(263097 / 1.2 / 1e3)
    assert bias["capacitance"] == pytest.approx({"VBIAS": 15.2137, "VPBIAS": 91.9918})
    assert bias["direction"] == {"VBIAS": "output", "VPBIAS": "output"}


def test_a_point_off_the_grid_fails():
    liberty = Liberty(CASES / "excerpt_typ.lib")
    timing = liberty.group(liberty.group(liberty.cell("zarcol_pfbuf_t3_1"), "pin", "Z"), "timing",
                           related="A", timing_type="combinational")
    print("slew 0.1 ns is not a grid point")
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.table(timing, "cell_rise", 0.1, 0.05)


# missing and garbled inputs
@pytest.mark.parametrize("name, message", [
    ("excerpt_unclosed.lib", "is not closed"),
    ("excerpt_bad_number.lib", "is not a number: '0.42x24'"),
])
def test_garbled_liberty_fails(name, message):
    print(f"{name}: {message}")
    with pytest.raises(LibertyError, match=message):
        datasheet.buffer_figures(Liberty(CASES / name), "zarcol_pfbuf_t3_1")


def test_missing_table_fails():
    print("excerpt_no_cell_fall.lib")
    with pytest.raises(LibertyError, match="has no cell_fall"):
        datasheet.buffer_figures(Liberty(CASES / "excerpt_no_cell_fall.lib"), "zarcol_pfbuf_t3_1")


def test_missing_liberty_fails():
    print("no Liberty in tests/cases/datasheet/none")
    with pytest.raises(LibertyError, match="no Liberty"):
        Liberty(CASES / "none" / "zarcol_typ_1p20V_25C.lib")


def test_lef_without_size_fails():
    print("lef_no_size.lef")
    with pytest.raises(LibertyError, match="0 SIZE statements"):
        datasheet.lef_macro(CASES / "lef_no_size.lef", "zarcol_pfbias")
    print("the committed LEF of the buffer")
    width, height, directions = datasheet.lef_macro(ROOT / "views" / "lef" / "zarcol_pfbuf_t3_1.lef", "zarcol_pfbuf_t3_1")
    assert height == 3.78
    assert directions["Z"] == "output"


@pytest.mark.parametrize("name, message", [
    ("values_missing_row.csv", "no value of row ten at typ_1p20V_25C"),
    ("values_garbled.csv", "line 27 value is not a number: 'n/a'"),
    ("values_wrong_unit.csv", "row idd_off at fast_1p32V_m40C is in nA, not uA"),
    ("values_schematic_only.csv", "no value of row swing at typ_1p20V_25C on the extracted netlist"),
    ("values_columns.csv", "has the columns"),
    ("values_none.csv", "no specification values"),
])
def test_bad_spec_values_fail(name, message):
    print(f"{name}: {message}")
    with pytest.raises(LibertyError, match=message):
        spec(name)


# the command line
def check_whole(folder, pages):
    for page in pages:
        lines = (RUN / folder / page).read_text().splitlines()
        print(f"{page}: {lines[0][:60]}")
        assert lines[0].startswith("<!-- Generated by zarcol/datasheet.py from ")
        assert lines[0].endswith("; do not edit. -->")
        assert "commit 0000000" in "\n".join(lines)
        for line in lines:
            if line.startswith("|") and not line.startswith("|---"):
                assert all(cell.strip() for cell in line.strip("|").split("|")), line


def test_pages_are_written_whole():
    code, pages = run("good", "--values", CASES / "values.csv", "--cells", *COMMITTED)
    print(f"exit {code}, pages {pages}")
    assert code == 0
    assert pages == ["zarcol_pfbias.md", "zarcol_pfbuf_t3_1.md"]
    check_whole("good", pages)


@pytest.mark.parametrize("folder, extra, message", [
    ("missing_row", ["--values", CASES / "values_missing_row.csv"], "row ten"),
    ("no_values", ["--values", CASES / "values_none.csv"], "no specification values"),
    ("no_liberty", ["--values", CASES / "values.csv", "--liberty", CASES / "none"], "no Liberty"),
    ("no_lef", ["--values", CASES / "values.csv", "--lef", CASES / "none"], "no LEF"),
])
def test_command_fails_and_writes_nothing(folder, extra, message, capsys):
    code, pages = run(folder, *extra)
    error = capsys.readouterr().err
    print(f"{folder}: exit {code}, pages {pages}, {error.strip()}")
    assert code == 1
    assert pages == []
    assert message in error


# design notes against the CDLs
BIAS_CDL = ROOT / "cells" / "zarcol_pfbias" / "zarcol_pfbias.cdl"
BUFFER_CDL = ROOT / "cells" / "zarcol_pfbuf_t3_1" / "zarcol_pfbuf_t3_1.cdl"


def page_inputs(name, schematic):
    """Inputs of one page: the excerpt at every corner, the case values, and a LEF of the excerpt's area."""
    liberty = Liberty(CASES / "excerpt_typ.lib")
    reader = datasheet.buffer_figures if name == "zarcol_pfbuf_t3_1" else datasheet.bias_figures
    figures = reader(liberty, name)
    buffer = datasheet.read_circuit(BUFFER_CDL, "zarcol_pfbuf_t3_1")
    return {
        "liberty": {corner: figures for corner in CORNERS},
        "spec": spec("values.csv"),
        "limits": limits(),
        "lef": (figures["area"] / 3.78, 3.78, dict(figures["direction"])),
        "circuit": datasheet.read_circuit(schematic, name),
        "header": datasheet.header_comment(schematic),
        "mirror": buffer.device("MN5"),
        "load": buffer.device("MP3"),
        "share": datasheet.divider_tap(datasheet.read_circuit(BIAS_CDL, "zarcol_pfbias"))[0],
        "commit": "0000000",
        "values": "values.csv",
    }


def test_bias_page_gives_the_reasons_for_the_scheme():
    text = datasheet.bias_page("zarcol_pfbias", ["case"], page_inputs("zarcol_pfbias", BIAS_CDL), CORNERS)
    print(text)
    for phrase in ("The tail stays on the plain rppd mirror", "outside the ibias and idd_on rows",
                   "Loads of the resistor's own kind", "headroom ratio in too much area",
                   "set vref 4/13 of VDD below VDD", "an OTA drives VPBIAS", "m = 2",
                   "Thirteen equal rppd segments of 0.5 um by 2.95 um", "rather than at a third of VDD",
                   "| VPBIAS | output | load gate bias for the VPBIAS pins of the buffers | 91.99 |",
                   "| capacitance of VPBIAS | fF | 91.99 | 91.99 | 91.99 |"):
        assert phrase in text, phrase


def test_buffer_page_lists_vpbias():
    text = datasheet.buffer_page("zarcol_pfbuf_t3_1", ["case"], page_inputs("zarcol_pfbuf_t3_1", BUFFER_CDL),
                                 CORNERS)
    print(text)
    for phrase in ("| VPBIAS | input | load gate bias from zarcol_pfbias | 14.35 |", "on VPBIAS",
                   "1.24 um wide and 350 nm long", "| capacitance of VPBIAS | fF | 14.35 | 14.35 | 14.35 |"):
        assert phrase in text, phrase
    assert "1.05 um" not in text and "gates on VSS" in text


@pytest.mark.parametrize("name, schematic, message", [
    ("zarcol_pfbias", "pfbias_replica_gate_vss.cdl", "MPR and MNR5 are not a copy"),
    ("zarcol_pfbias", "pfbias_ota_off_divider.cdl", "the OTA's input MNA is on VDD, not on a tap of the divider"),
    ("zarcol_pfbias", "pfbias_no_reason.cdl", "does not give the reason for vref at 4/13 of VDD"),
    ("zarcol_pfbias", "pfbias_branch.cdl", "2 rppd segments continue the chain from VBIAS at join2"),
    ("zarcol_pfbuf_t3_1", "pfbuf_loads_on_vss.cdl", "the loads' gates are not on VPBIAS"),
])
def test_design_notes_that_no_longer_hold_fail(name, schematic, message):
    print(f"{schematic}: {message}")
    page = datasheet.bias_page if name == "zarcol_pfbias" else datasheet.buffer_page
    with pytest.raises(LibertyError, match=message):
        page(name, ["case"], page_inputs(name, CASES / schematic), CORNERS)


def test_a_third_of_vdd_needs_no_reason():
    print("a divider of three segments with its tap one segment below VDD")
    schematic = CASES / "pfbias_third.cdl"
    assert datasheet.divider_tap(datasheet.read_circuit(schematic, "zarcol_pfbias"))[0] == "1/3"
    text = datasheet.bias_page("zarcol_pfbias", ["case"], page_inputs("zarcol_pfbias", schematic), CORNERS)
    assert "Three equal rppd segments of 0.5 um by 12.8 um from VDD to VSS set vref 1/3 of VDD below VDD" in text
    assert "The tap sits" not in text


def test_a_page_without_vpbias_in_the_lef_fails():
    print("a LEF without VPBIAS must fail on either page")
    for name, schematic in (("zarcol_pfbias", BIAS_CDL), ("zarcol_pfbuf_t3_1", BUFFER_CDL)):
        inputs = page_inputs(name, schematic)
        del inputs["lef"][2]["VPBIAS"]
        page = datasheet.bias_page if name == "zarcol_pfbias" else datasheet.buffer_page
        with pytest.raises(LibertyError, match="the LEF has no pin VPBIAS"):
            page(name, ["case"], inputs, CORNERS)


def test_resistor_chains_of_the_bias_cell():
    circuit = datasheet.read_circuit(BIAS_CDL, "zarcol_pfbias")
    reference = [resistor.name for resistor in datasheet.resistor_chain(circuit, "VBIAS", "VDD")]
    divider = [resistor.name for resistor in datasheet.resistor_chain(circuit, "VSS", "VDD")]
    print(f"reference {reference}, divider {divider}")
    assert reference == ["XR3", "XR2", "XR1"]
    assert divider == [f"XRD{index}" for index in range(13, 0, -1)]
    print("a chain from VDD is ambiguous, because both chains start there")
    with pytest.raises(LibertyError, match="2 rppd segments continue the chain from VDD"):
        datasheet.resistor_chain(circuit, "VDD", "VBIAS")


# the replica loop's own rows on the bias page
def test_bias_page_shows_the_loop_rows():
    text = datasheet.bias_page("zarcol_pfbias", ["case"], page_inputs("zarcol_pfbias", BIAS_CDL), CORNERS)
    section = text[text.index("## Replica loop"):text.index("## Run")]
    for name, _ in datasheet.LOOP_ROWS:
        assert f"(`{name}`)" in section
    assert "at least 45" in section and "at most 5" in section
    assert "with no receivers on the bias nets" in section and "every bit rises fails the 5 ns" in section


def test_a_missing_loop_row_fails(capsys):
    code, pages = run("no_loop_row", "--values", CASES / "values_no_loop_row.csv")
    assert code == 1 and pages == []
    assert "pm_64" in capsys.readouterr().err


# receiver and keeper pages, from Liberty written from the characteriser's records of the stand-ins
RECORDS = ROOT / "tests" / "cases" / "char_rx"
NEW_CELLS = ["zarcol_pfrx_1", "zarcol_pfkeep_1"]
AREAS = {"zarcol_pfrx_1": 5.28 * 3.78, "zarcol_pfkeep_1": 2.4 * 3.78}
RX_CDL = ROOT / "cells" / "zarcol_pfrx_1" / "zarcol_pfrx_1.cdl"
KEEP_CDL = ROOT / "cells" / "zarcol_pfkeep_1" / "zarcol_pfkeep_1.cdl"


def new_records(corner):
    found = {}
    for name, case in (("zarcol_pfrx_1", "record_rx.json"), ("zarcol_pfkeep_1", "record_keep.json")):
        data = json.loads((RECORDS / case).read_text())
        data.update(corner=corner["name"], vdd=corner["vdd"], temp=corner["temp"])
        found[name] = data
    return found


def new_libraries():
    """Liberty at every corner from the typical records, each taken as made at its corner."""
    folder = RUN / "rx_liberty"
    folder.mkdir(parents=True, exist_ok=True)
    for name, corner in load_corners().items():
        (folder / f"zarcol_{name}.lib").write_text(liberty.library(corner, new_records(corner), AREAS))
    return folder


def new_inputs(name, schematic, share="4/13"):
    folder = new_libraries()
    reader = datasheet.receiver_figures if name == "zarcol_pfrx_1" else datasheet.keeper_figures
    buffer = datasheet.read_circuit(BUFFER_CDL, "zarcol_pfbuf_t3_1")
    return {
        "liberty": {corner: reader(Liberty(folder / f"zarcol_{corner}.lib"), name) for corner in CORNERS},
        "spec": spec("values_rx.csv", NEW_ROWS),
        "limits": limits(),
        "lef": datasheet.lef_macro(CASES / "lef_rx" / f"{name}.lef", name),
        "circuit": datasheet.read_circuit(schematic, name),
        "header": datasheet.header_comment(schematic),
        "mirror": buffer.device("MN5"),
        "load": buffer.device("MP3"),
        "share": share,
        "commit": "0000000",
        "values": "values_rx.csv",
    }


def test_new_pages_are_written_whole():
    folder = new_libraries()
    code, pages = run("new", "--values", CASES / "values_rx.csv", "--cells", *NEW_CELLS, "--liberty", folder,
                      "--lef", CASES / "lef_rx")
    print(f"exit {code}, pages {pages}")
    assert code == 0
    assert pages == ["zarcol_pfkeep_1.md", "zarcol_pfrx_1.md"]
    check_whole("new", pages)


def test_receiver_page():
    text = datasheet.receiver_page("zarcol_pfrx_1", ["case"], new_inputs("zarcol_pfrx_1", RX_CDL), CORNERS)
    print(text)
    record = json.loads((RECORDS / "record_rx.json").read_text())
    high = datasheet.figure(record["levels"]["leakage"]["A"] / 1.2 * 1e6)
    low = datasheet.figure(record["levels"]["leakage"]["!A"] / 1.2 * 1e6)
    rise = datasheet.figure(record["a_y"]["cell_rise"][1][1] * 1e12)
    for phrase in ("| A | input | bus input, from 9/13 of VDD to VDD |", "| Y | output | data output, CMOS levels | not listed |",
                   "| A low level | V | 0.8308 | 0.7477 | 0.9138 |", "| A delay threshold | V | 1.015 | 0.9138 | 1.117 |",
                   "| input trip point below VDD (`rx_trip`) | mV | 100 to 250 | 201.3, met | not a corner of the row | not a corner of the row |",
                   "| input trip point below VDD, slow and fast corners (`rx_trip_slow_fast`) | mV | 100 to 250 | not a corner of the row | 140.6, met | 225.4, met |",
                   f"| static supply current, A high | uA | {high} |", f"| static supply current, A low | uA | {low} |",
                   f"| A to Y delay, rise | ps | {rise} |", "a load of 23.4 fF", "its static supply power",
                   "1/2 of the width of a buffer load", "1/4 of a buffer's tail current"):
        assert phrase in text, phrase


def test_keeper_page():
    text = datasheet.keeper_page("zarcol_pfkeep_1", ["case"], new_inputs("zarcol_pfkeep_1", KEEP_CDL), CORNERS)
    print(text)
    record = json.loads((RECORDS / "record_keep.json").read_text())
    capacitance = datasheet.figure(max(record["capacitance"]["Z"]["rise"] + record["capacitance"]["Z"]["fall"]) * 1e15)
    for phrase in (f"| Z | inout | bus bit, pulled towards VDD | {capacitance} |",
                   "| bus level below VDD, every driver disabled (`keep_idle`) | mV | at most 50 | 0.04000, met |",
                   "(`keep_low`) | mV | 300 to 500 | 372.2, met | 347.3, met | 397.9, met |",
                   "each 0.15 um wide and 4 um long", "The Liberty marks it dont_use",
                   "a logic simulation shows an idle bit earlier than the silicon"):
        assert phrase in text, phrase


@pytest.mark.parametrize("name, schematic, message", [
    ("zarcol_pfrx_1", "pfrx_one_copy.cdl", "MP3 is not two copies of the mirror devices"),
    ("zarcol_pfkeep_1", "pfkeep_gate_on_z.cdl", "not two PMOS in series from VDD to Z"),
])
def test_new_design_notes_that_no_longer_hold_fail(name, schematic, message):
    print(f"{schematic}: {message}")
    page = datasheet.receiver_page if name == "zarcol_pfrx_1" else datasheet.keeper_page
    with pytest.raises(LibertyError, match=message):
        page(name, ["case"], new_inputs(name, CASES / schematic), CORNERS)


@pytest.mark.parametrize("name", NEW_CELLS)
def test_bus_levels_must_follow_the_replica_loop(name):
    print(f"{name} against a loop that holds the bus a third of VDD below VDD")
    page = datasheet.receiver_page if name == "zarcol_pfrx_1" else datasheet.keeper_page
    schematic = RX_CDL if name == "zarcol_pfrx_1" else KEEP_CDL
    with pytest.raises(LibertyError, match="low level at 9/13 of VDD, but the replica loop holds the bus 1/3"):
        page(name, ["case"], new_inputs(name, schematic, share="1/3"), CORNERS)


def test_keeper_lef_direction_must_agree():
    print("a keeper LEF that gives Z as an output must fail against the Liberty's inout")
    inputs = new_inputs("zarcol_pfkeep_1", KEEP_CDL)
    inputs["lef"][2]["Z"] = "output"
    with pytest.raises(LibertyError, match="Z is output in the LEF and inout in the Liberty"):
        datasheet.keeper_page("zarcol_pfkeep_1", ["case"], inputs, CORNERS)


def test_keeper_leakage_of_one_state_fails():
    print("a keeper Liberty without its leakage at Z low must fail")
    folder = new_libraries()
    text = (folder / "zarcol_typ_1p20V_25C.lib").read_text()
    cut = re.sub(r'    leakage_power \(\) \{\n      value : [^;]+;\n      when : "!Z";\n    \}\n', "", text)
    assert cut.count("leakage_power ()") == text.count("leakage_power ()") - 1
    with pytest.raises(LibertyError, match="gives leakage for Z, not for !Z, Z"):
        datasheet.keeper_figures(Liberty("cut.lib", cut), "zarcol_pfkeep_1")


def test_receiver_page_needs_its_trip_row(capsys):
    folder = new_libraries()
    code, pages = run("no_rx_trip", "--values", CASES / "values.csv", "--cells", "zarcol_pfrx_1", "--liberty", folder,
                      "--lef", CASES / "lef_rx")
    error = capsys.readouterr().err
    print(f"exit {code}, {error.strip()}")
    assert code == 1 and pages == []
    assert "no value of row rx_trip at typ_1p20V_25C" in error


def test_sampled_row_without_corners_is_read_at_typical_only():
    corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    rows = {"sampled": {"min": 1, "unit": "mV", "samples": 30},
            "placed": {"min": 1, "unit": "mV", "samples": 30, "corners": ["slow_1p08V_125C"]},
            "plain": {"min": 1, "unit": "mV"}}
    found = {name: datasheet.limit_row(rows, name, corners, "case")["corners"] for name in rows}
    print(found)
    assert found == {"sampled": ["typ_1p20V_25C"], "placed": ["slow_1p08V_125C"], "plain": corners}
