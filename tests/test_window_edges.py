"""Edge corners of the bus window"""

from pathlib import Path

import pytest

from tools import window_edges
from tools.window_edges import EdgeError, check

CASES = Path(__file__).resolve().parent / "cases" / "window"


def test_rows_at_the_edges_pass(capsys):
    assert check(CASES / "values.csv", CASES / "window.toml") == ("ff_1p08V_125C_rwcs", "ss_1p32V_125C_rbcs")
    assert "2 sampled rows sit at the edge corners" in capsys.readouterr().out


def test_edges_follow_the_values_in_both_orders():
    swing = {"a": 360.0, "b": 455.0, "c": 400.0}
    assert window_edges.edges(swing, ["a", "b", "c"]) == ("a", "b")
    swing = {"a": 455.0, "b": 360.0, "c": 400.0}
    assert window_edges.edges(swing, ["a", "b", "c"]) == ("b", "a")


def test_swapped_edges_keep_the_same_rows():
    assert check(CASES / "values_swapped.csv", CASES / "window.toml") == ("ss_1p32V_125C_rbcs", "ff_1p08V_125C_rwcs")


def test_a_row_at_another_corner_fails(capsys):
    with pytest.raises(EdgeError, match="1 sampled rows do not sit"):
        check(CASES / "values.csv", CASES / "window_wrong.toml")
    assert "bus2_low_edges samples typ_1p20V_25C" in capsys.readouterr().out


def test_a_missing_corner_fails():
    with pytest.raises(EdgeError, match="no nominal swing at ss_1p32V_125C_rbcs"):
        check(CASES / "values_missing.csv", CASES / "window.toml")


def test_garbled_values_fail():
    with pytest.raises(EdgeError, match="value"):
        check(CASES / "values_garbled.csv", CASES / "window.toml")


def test_two_values_at_one_corner_fail():
    with pytest.raises(EdgeError, match="two nominal values"):
        check(CASES / "values_twice.csv", CASES / "window.toml")


def test_schematic_values_fail():
    with pytest.raises(EdgeError, match="not the extracted layout"):
        check(CASES / "values_schematic.csv", CASES / "window.toml")


def test_no_values_file_fails():
    with pytest.raises(EdgeError, match="no specification values"):
        check(CASES / "absent.csv", CASES / "window.toml")


def test_a_config_without_sampled_rows_fails():
    with pytest.raises(EdgeError, match="no row with samples"):
        check(CASES / "values.csv", CASES / "window_unsampled.toml")


def test_equal_swing_everywhere_fails():
    with pytest.raises(EdgeError, match="same swing"):
        window_edges.edges({"a": 400.0, "b": 400.0}, ["a", "b"])


def test_main_reports_failure(capsys):
    assert window_edges.main(["--values", str(CASES / "values_missing.csv"),
                              "--config", str(CASES / "window.toml")]) == 1
    assert "window edges: no nominal swing" in capsys.readouterr().out
