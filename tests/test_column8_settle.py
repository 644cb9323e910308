"""Ripple settling time of column8 against the sum of its Liberty delays"""

import re
from pathlib import Path

import pytest

from tools.column8_settle import (KIT_LIB, ODB, OWN_LIB, Arc, Liberty, Row, SettleError, arc_delay, liberty_sum, main,
                                  read_paths, run_sta, within, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column8"
STA = (CASES / "settle_sta.txt").read_text()
CELLS = CASES / "settle_cells.lib"


@pytest.fixture(scope="module")
def libraries():
    return [Liberty(KIT_LIB), Liberty(OWN_LIB)]


def section(text, pixel, edge):
    """The report of one pixel and edge."""
    start = text.index(f"SETTLE PATH {pixel} {edge}\n")
    end = text.index("SETTLE ", start + 1)
    return start, end


def edit_section(text, pixel, edge, change):
    start, end = section(text, pixel, edge)
    new = change(text[start:end])
    assert new != text[start:end]
    return text[:start] + new + text[end:]


def drop_rows(body, pattern):
    """Remove the pin rows whose pin matches pattern."""
    return "".join(line for line in body.splitlines(True) if not re.search(pattern, line))


def scale_launch(body, factor):
    """Scale the Delay and Time columns of the launch path, up to the data arrival time."""
    head, tail = body.split("data arrival time", 1)

    def scaled(match):
        numbers = match.group(1).split()
        numbers[-2:] = [f"{float(value) * factor:.4f}" for value in numbers[-2:]]
        return "  ".join(numbers) + match.group(2)

    head = re.sub(r"^((?:\s*-?\d+(?:\.\d+)?)+)(\s+[\^v] .*)$", scaled, head, flags=re.M)
    return head + "data arrival time" + tail


def test_canned_paths_settle_within_the_limit(libraries):
    paths = read_paths(STA, "case")
    assert [(path.pixel, path.edge) for path in paths] == [
        (pixel, edge) for pixel in range(8) for edge in ("fall", "rise")]
    for path in paths:
        liberty_sum(path, libraries)
        assert within(path.settling, path.summed), (path.pixel, path.edge, path.ratio)
    last = worst(paths)
    assert (last.pixel, last.edge) == (4, "rise")
    assert last.settling == pytest.approx(2.1638, abs=1e-4)
    print(f"worst settling {last.settling:.4f} ns, Liberty sum {last.summed:.4f} ns")


def test_canned_path_holds_every_stage():
    path = next(path for path in read_paths(STA, "case") if (path.pixel, path.edge) == (4, "rise"))
    cells = [arc.cell for arc in path.arcs]
    assert cells.count("sg13g2_lgcp_1") == 1
    assert cells.count("sg13g2_dfrbpq_1") == 4
    assert [arc.instance for arc in path.arcs if arc.instance.endswith("u_ripple")] == [
        f"g_pixel[4].u_pixel.g_stage[{stage}].g_ripple.u_ripple" for stage in range(3)]
    assert path.rows[-1].pin == "g_pixel[4].u_pixel.g_driver[3].u_driver/A"


def test_canned_output_passes(capsys):
    assert main(["--sta-output", str(CASES / "settle_sta.txt")]) == 0
    out = capsys.readouterr().out
    assert "worst ripple settling time 2.164 ns, pixel 4 (rise)" in out
    assert "PASS: STA within 15% of the Liberty sum on all 16 paths" in out


# Limits of the comparison

@pytest.mark.parametrize("settling, summed, agree", [
    (1.1499, 1.0, True), (1.1501, 1.0, False),
    (0.8501, 1.0, True), (0.8499, 1.0, False),
    (2.0, 1.0, False), (1.0, 2.0, False),
    (1.0, 0.0, False),
])
def test_limit_of_fifteen_percent(settling, summed, agree):
    assert within(settling, summed) is agree


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sta_off_by_a_factor_of_two_fails(tmp_path, capsys, factor):
    text = edit_section(STA, 2, "fall", lambda body: scale_launch(body, factor))
    case = tmp_path / "sta.txt"
    case.write_text(text)
    assert main(["--sta-output", str(case)]) == 1
    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if "FAIL" in line] == [
        line for line in out.splitlines() if line.startswith("column8_settle: FAIL: pixel 2 fall: STA ")]
    assert "outside 15%" in out


class Settled:
    def __init__(self, pixel, settling):
        self.pixel = pixel
        self.settling = settling


def test_worst_pixel_in_both_orders():
    slow, fast = Settled(3, 2.2), Settled(5, 2.1)
    assert worst([slow, fast]) is slow
    assert worst([fast, slow]) is slow


def test_worst_of_nothing_fails():
    with pytest.raises(SettleError, match="no path"):
        worst([])


# Missing stages

@pytest.mark.parametrize("pattern, message", [
    (r" _110_/(CLK|Q) ", r"u_ripple 2 \(3 flip-flops\)"),
    (r"g_stage\[1\]\.g_ripple\.u_ripple/", r"u_ripple 0, flip-flop, flip-flop, u_ripple 2, flip-flop \(4 flip-flops\)"),
    (r"u_gate/", r"are flip-flop, u_ripple 0, "),
])
def test_missing_stage_fails(pattern, message):
    text = edit_section(STA, 4, "rise", lambda body: drop_rows(body, pattern))
    with pytest.raises(SettleError, match=r"pixel 4 rise: stages on the path .*" + message):
        read_paths(text, "case")


def test_path_that_misses_the_driver_fails():
    text = edit_section(STA, 6, "fall", lambda body: drop_rows(body, r"g_driver\[3\]\.u_driver/A "))
    with pytest.raises(SettleError, match=r"pixel 6 fall: the path does not reach g_pixel\[6\]"):
        read_paths(text, "case")


def test_path_from_another_input_fails():
    text = edit_section(STA, 1, "rise", lambda body: body.replace("^ HIT[1] (in)", "^ HIT[2] (in)"))
    with pytest.raises(SettleError, match=r"pixel 1 rise: the path does not start at HIT\[1\]"):
        read_paths(text, "case")


# Missing or garbled STA output

def test_missing_pixel_fails():
    start, end = section(STA, 7, "fall")
    with pytest.raises(SettleError, match="no report for pixel 7 fall"):
        read_paths(STA[:start] + STA[end:], "case")


def test_pixel_without_a_path_fails():
    start, end = section(STA, 0, "rise")
    text = STA[:start] + "SETTLE PATH 0 rise\nNo paths found.\n" + STA[end:]
    with pytest.raises(SettleError, match="pixel 0 rise: no path found"):
        read_paths(text, "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("SETTLE END\n", ""), "ended early"),
    (lambda text: text.replace("SETTLE ANNOTATION END\n", ""), "no parasitic annotation report"),
    (lambda text: text.replace("Found 0 partially unannotated drivers.\n", ""), "annotation report is incomplete"),
    (lambda text: text.replace(" _091_/Q\n", " _091_/Q was left out\n"), "annotation line not understood"),
    (lambda text: text.replace("SETTLE PATH 5 fall", "SETTLE PATH 5 both"), "section not understood"),
    (lambda text: text.replace("SETTLE PATH 5 fall", "SETTLE PATH 5 rise"), "pixel 5 rise reported twice"),
    (lambda text: "", "ended early"),
])
def test_broken_sta_output_fails(change, message):
    text = change(STA)
    assert text != STA
    with pytest.raises(SettleError, match=message):
        read_paths(text, "case")


def test_garbled_row_fails():
    def garble(body):
        line = next(line for line in body.splitlines(True) if "u_gate/GCLK" in line)
        return body.replace(line, line.replace(".", "x", 1))

    text = edit_section(STA, 3, "fall", garble)
    with pytest.raises(SettleError, match=r"pixel 3 fall: line not understood: \d+ +0x\d+ .*u_gate/GCLK"):
        read_paths(text, "case")


def test_cut_path_fails():
    text = edit_section(STA, 3, "rise", lambda body: body[:body.rindex("\n", 0, body.index("data arrival time")) + 1])
    with pytest.raises(SettleError, match="pixel 3 rise: the path ends before its data arrival time"):
        read_paths(text, "case")


def test_net_without_parasitics_fails():
    text = STA.replace(" _091_/Q\n", " _091_/Q\n _110_/Q\n", 1)
    with pytest.raises(SettleError, match=r"pixel 4 (fall|rise): no parasitics on the nets of _110_/Q"):
        read_paths(text, "case")


def test_missing_sta_output_fails(capsys):
    assert main(["--sta-output", str(CASES / "absent.txt")]) == 1
    assert "FAIL: STA output" in capsys.readouterr().out


# Liberty

def arc(cell, slew, load, edge):
    start = Row("u_test/A", cell, edge, slew, 0.0, 0.0)
    end = Row("u_test/X", cell, edge, slew, 0.1, 0.1, load)
    return Arc(start, end)


@pytest.mark.parametrize("slew, load, edge, delay", [
    (0.1, 0.01, "^", 0.10), (0.1, 0.03, "^", 0.20), (0.3, 0.01, "^", 0.30),
    (0.2, 0.02, "^", 0.25), (0.5, 0.01, "^", 0.50),
    (0.1, 0.03, "v", 0.20), (0.3, 0.01, "v", 0.30),
])
def test_liberty_lookup_and_axis_order(slew, load, edge, delay):
    assert arc_delay([Liberty(CELLS)], arc("test_buf", slew, load, edge)) == pytest.approx(delay)


def test_kit_table_corner_is_read(libraries):
    kit = libraries[0].cell("sg13g2_buf_1")
    table = next(timing for timing in kit.find("pin", "X")[0].find("timing")).find("cell_rise")[0]
    first = float(table.attrs["values"][0].split(",")[0])
    assert arc_delay(libraries, arc("sg13g2_buf_1", 0.0186, 0.001, "^")) == pytest.approx(first)


def test_cell_in_no_liberty_fails():
    with pytest.raises(SettleError, match="cell sg13g2_buf_1 is in no Liberty file"):
        arc_delay([Liberty(CELLS)], arc("sg13g2_buf_1", 0.1, 0.01, "^"))


def test_garbled_liberty_fails():
    with pytest.raises(SettleError, match="Liberty not understood: unexpected ';' in the arguments of values"):
        arc_delay([Liberty(CASES / "settle_garbled.lib")], arc("test_buf", 0.1, 0.01, "^"))


def test_missing_liberty_fails(capsys):
    assert main(["--sta-output", str(CASES / "settle_sta.txt"), "--own-lib", str(CASES / "absent.lib")]) == 1
    out = capsys.readouterr().out
    assert "FAIL: Liberty" in out and "absent.lib not found" in out


# OpenROAD

def test_missing_database_fails(capsys):
    assert main(["--odb", str(CASES / "absent.odb")]) == 1
    assert "FAIL: database" in capsys.readouterr().out


def test_garbled_database_fails():
    with pytest.raises(SettleError, match="openroad exited with"):
        run_sta(CASES / "garbled.odb")


def test_missing_openroad_fails():
    with pytest.raises(SettleError, match="/nonexistent/openroad not found"):
        run_sta(ODB if ODB.is_file() else CASES / "garbled.odb", openroad="/nonexistent/openroad")


def test_routed_slice(capsys):
    # CI routes the slice in its column8 stage before pytest, and `make` does it before `make test`
    assert ODB.is_file(), f"{ODB} not found: run make column8 first"
    assert main([]) == 0
    out = capsys.readouterr().out
    print(out)
    assert len(re.findall(r"^column8_settle: pixel \d: \d+\.\d+ ns", out, re.M)) == 8
    assert "PASS: STA within 15% of the Liberty sum on all 16 paths" in out
