"""Characteriser, Liberty and Verilog generator tests"""

import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from zarcol import cdl, liberty, verilog
from zarcol.libread import Liberty, LibertyError, grid_point
from zarcol.char import arcs, cells, spice, waves
from zarcol.char.cells import CELLS
from zarcol.char.spice import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
LEVELS = {"high": 1.2, "low": 0.85, "swing": 0.35, "tail": 50e-6, "vbias": 0.54, "vpbias": 0.21}
BUFFER = "zarcol_pfbuf_t3_1"
BIAS = "zarcol_pfbias"
AREAS = {BUFFER: 18.144, BIAS: 43.5456}


def exponential_edge(start, end, begin, tau, stop, step=2e-12):
    """A wave that holds start until begin and then relaxes towards end."""
    times, values = [], []
    count = int(stop / step) + 1
    for index in range(count):
        t = index * step
        times.append(t)
        values.append(start if t <= begin else end + (start - end) * math.exp(-(t - begin) / tau))
    return times, values


def write_table(path, names, columns):
    lines = [" ".join(["time"] + names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ngspice output files

def test_read_table_reads_named_columns():
    print("reading a good wrdata file")
    data = spice.read_table(CASES / "good.txt", ["v(a)", "v(z)"])
    assert data["time"][0] == 0.0
    assert data["v(z)"][-1] == pytest.approx(0.85)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "wrote no"),
    ("garbled.txt", "not numeric"),
    ("short_row.txt", "columns, not"),
    ("wrong_header.txt", "has columns"),
    ("one_row.txt", "data rows"),
])
def test_read_table_refuses_bad_files(name, message):
    print(f"a bad wrdata file must fail: {name}")
    with pytest.raises(CharError, match=message):
        spice.read_table(CASES / name, ["v(a)", "v(z)"])


def test_read_values_needs_each_name_once():
    print("printed values: missing, twice and not a number must fail")
    assert spice.read_values("power = 5.8e-05\nvbias = 0.54\n", ["power", "vbias"]) == {"power": 5.8e-05, "vbias": 0.54}
    with pytest.raises(CharError, match="printed no vbias"):
        spice.read_values("power = 5.8e-05\n", ["power", "vbias"])
    with pytest.raises(CharError, match="twice"):
        spice.read_values("power = 1\npower = 2\n", ["power"])
    with pytest.raises(CharError, match="not a number"):
        spice.read_values("power = nonsense\n", ["power"])


def test_ngspice_error_voids_the_run(tmp_path):
    print("an ngspice deck that includes a missing netlist must fail")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = spice.header("broken", CORNER) + '.include "no_such_netlist.spice"\nX1 a b no_such_cell\n.control\nop\nquit\n.endc\n.end\n'
    with pytest.raises(CharError):
        spice.run(tmp_path / "run", deck, "broken")


def test_corners_come_from_the_limits():
    print("corners of the locked limits file")
    corners = spice.load_corners()
    assert list(corners) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert corners["slow_1p08V_125C"]["vdd"] == 1.08
    text = spice.header("t", corners["slow_1p08V_125C"])
    assert "mos_ss" in text and "res_wcs" in text and ".temp 125" in text


def test_corner_file_without_corners_fails(tmp_path):
    print("a limits file with no corner must fail")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match="names no corner"):
        spice.load_corners(path)


# Edge measurement

def test_edge_takes_mid_swing_and_twenty_eighty():
    print("an RC edge: mid-swing at ln 2 tau, slew at ln 4 tau")
    tau = 100e-12
    times, values = exponential_edge(1.2, 0.85, 0.2e-9, tau, 2.2e-9)
    found = waves.edge(times, values, 0.2e-9, tau, 2.2e-9)
    assert not found["rising"]
    assert found["time"] - 0.2e-9 == pytest.approx(tau * math.log(2), rel=0.01)
    assert found["slew"] == pytest.approx(tau * math.log(4), rel=0.01)


def test_edge_settling_limit():
    print("an edge that has not settled by the window's end must fail; one just inside passes")
    tau = 100e-12
    times, values = exponential_edge(1.2, 0.85, 0.0, tau, 3e-9)

    # Drift over the last tau is e^(-t/tau) (e - 1) of the swing: 0.5 percent at about t = 5.84 tau
    inside = 6.0 * tau
    outside = 5.6 * tau
    waves.edge(times, values, 0.0, tau, inside)
    with pytest.raises(CharError, match="not settled"):
        waves.edge(times, values, 0.0, tau, outside)


def test_edge_without_swing_fails():
    print("an output that does not move must fail")
    times = [i * 1e-11 for i in range(100)]
    with pytest.raises(CharError, match="moves only"):
        waves.edge(times, [1.2] * 100, 0.1e-9, 1e-10, 0.9e-9)


def test_crossing_not_found_fails():
    print("a level the wave never reaches must fail")
    with pytest.raises(CharError, match="does not rise"):
        waves.crossing([0, 1, 2], [0.0, 0.1, 0.2], 0.5, True, 0)


def test_value_outside_run_fails():
    print("a time past the run must fail")
    with pytest.raises(CharError, match="outside the run"):
        waves.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


# A to Z measurement on written waves

def a_to_z_case(folder, swap):
    """Point files for a 1 by 1 grid: A rises then falls, Z follows (or moves the other way)."""
    cell = cells.Cell(name="test", ports=("A", "ENB", "Z", "VBIAS", "VDD", "VSS"), kind="pfscl_tristate",
                      inputs=("A", "ENB"), output="Z", slews_ns=(0.0966,), loads_pf=(0.05,))
    settle, tau = cells.settle_time(LEVELS, 0.05)
    first, second, stop = arcs._edges(0.0966, settle)
    edge = cells.ramp(0.0966)
    step = 2e-12
    times = [index * step for index in range(int(stop / step) + 1)]
    times[-1] = stop
    a, z, current = [], [], []
    high, low = (0.85, 1.2) if swap else (1.2, 0.85)
    for t in times:
        a.append(min(max((t - first) / edge, 0), 1) * 1.2 if t < second else (1 - min((t - second) / edge, 1)) * 1.2)
        if t <= first + edge / 2:
            z.append(low)
        elif t <= second + edge / 2:
            z.append(high + (low - high) * math.exp(-(t - first - edge / 2) / tau))
        else:
            z.append(low + (high - low) * math.exp(-(t - second - edge / 2) / tau))
        current.append(-50e-6)
    write_table(folder / "point_0_0.txt", ["v(a)", "v(z)", "i(vvdd)"], [times, a, z, current])
    return cell, tau


def test_a_to_z_delay_from_written_waves(tmp_path):
    print("A to Z on a written RC wave: delay is ln 2 tau after the input's midpoint")
    cell, tau = a_to_z_case(tmp_path, swap=False)
    tables = arcs.measure_data(cell, CORNER, tmp_path, LEVELS, "")
    assert tables["cell_rise"][0][0] == pytest.approx(tau * math.log(2), rel=0.02)
    assert tables["cell_fall"][0][0] == pytest.approx(tau * math.log(2), rel=0.02)
    assert tables["rise_transition"][0][0] == pytest.approx(tau * math.log(4), rel=0.02)


def test_swapped_rise_and_fall_fail(tmp_path):
    print("Z falling on A's rise must fail")
    cell, _ = a_to_z_case(tmp_path, swap=True)
    with pytest.raises(CharError, match="wrong way"):
        arcs.measure_data(cell, CORNER, tmp_path, LEVELS, "")


def test_missing_point_file_fails(tmp_path):
    print("a point that ngspice did not write must fail")
    cell, _ = a_to_z_case(tmp_path, swap=False)
    (tmp_path / "point_0_0.txt").unlink()
    with pytest.raises(CharError, match="wrote no"):
        arcs.measure_data(cell, CORNER, tmp_path, LEVELS, "")


def test_load_energy_goes_to_the_rising_edge():
    print("C VDD^2 of the load is charged to the rising edge only")
    assert arcs.load_energy(0.05, 1.2, True) == pytest.approx(0.05e-12 * 1.44)
    assert arcs.load_energy(0.05, 1.2, False) == 0.0


# Worst-state pick

@pytest.mark.parametrize("values", [[2.7e-15, 3.4e-15], [3.4e-15, 2.7e-15]])
def test_greatest_capacitance_in_both_orders(values):
    print(f"greatest of {values}")
    assert liberty.greatest(values) == 3.4e-15


def test_greatest_refuses_empty_and_missing():
    print("no value or a missing value must fail")
    with pytest.raises(CharError):
        liberty.greatest([])
    with pytest.raises(CharError):
        liberty.greatest([1e-15, None])
    with pytest.raises(CharError):
        liberty.greatest([1e-15, float("nan")])


# Liberty writer

def record(corner="typ_1p20V_25C", name="record.json"):
    path = CASES / name
    data = json.loads(path.read_text())
    data["corner"] = corner
    return data


def both_records():
    return {BIAS: record(name="record_bias.json"), BUFFER: record()}


def test_liberty_from_a_record():
    print("a Liberty library from a written record")
    text = liberty.library(CORNER, {"zarcol_pfbuf_t3_1": record()}, {"zarcol_pfbuf_t3_1": 47.174})
    assert 'three_state : "ENB";' in text
    assert "timing_type : three_state_disable;" in text
    assert text.startswith("/* Generated by zarcol/liberty.py")


def test_liberty_refuses_a_hole_in_a_table():
    print("a table with a missing entry must fail")
    data = record()
    data["a_z"]["cell_rise"][0][0] = None
    with pytest.raises(CharError):
        liberty.library(CORNER, {"zarcol_pfbuf_t3_1": data}, {"zarcol_pfbuf_t3_1": 47.174})


def test_liberty_refuses_a_zero_slew():
    print("a slew of zero must fail")
    data = record()
    data["enable"]["fall_transition"][1][1] = 0.0
    with pytest.raises(CharError, match="slew of zero"):
        liberty.library(CORNER, {"zarcol_pfbuf_t3_1": data}, {"zarcol_pfbuf_t3_1": 47.174})


def test_liberty_refuses_another_corner():
    print("a record made at another supply must fail")
    data = record()
    data["vdd"] = 1.08
    with pytest.raises(CharError, match="characterised at"):
        liberty.library(CORNER, {"zarcol_pfbuf_t3_1": data}, {"zarcol_pfbuf_t3_1": 47.174})


def test_lef_area_needs_size(tmp_path):
    print("a LEF without SIZE must fail")
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\nEND x\n")
    with pytest.raises(CharError, match="SIZE"):
        liberty.lef_area(path)
    path.write_text("MACRO x\n  SIZE 12.48 BY 3.78 ;\nEND x\n")
    assert liberty.lef_area(path) == pytest.approx(47.1744)


# Verilog generator

def test_specify_takes_the_bus_point():
    print("specify delays are the typical table entries at 0.0966 ns and 50 fF")
    text = liberty.library(CORNER, {"zarcol_pfbuf_t3_1": record()}, {"zarcol_pfbuf_t3_1": 47.174})
    found = verilog.delays(Liberty("written.lib", text), cells.CELLS["zarcol_pfbuf_t3_1"])
    data = record()
    assert found[("A", "combinational")][0] == pytest.approx(data["a_z"]["cell_rise"][1][2] * 1e9, rel=1e-5)
    assert found[("A", "combinational")][1] == pytest.approx(data["a_z"]["cell_fall"][1][2] * 1e9, rel=1e-5)
    assert found[("ENB", "three_state_disable")][0] == pytest.approx(data["disable"]["cell_rise"][1][2] * 1e9, rel=1e-5)


def test_specify_refuses_a_repeated_arc():
    print("two timing groups for one arc must fail")
    text = liberty.library(CORNER, {"zarcol_pfbuf_t3_1": record()}, {"zarcol_pfbuf_t3_1": 47.174})
    start = text.index("      timing () {")
    end = text.index("      timing () {", start + 1)
    doubled = text[:end] + text[start:end] + text[end:]
    with pytest.raises(LibertyError, match="repeats the arc"):
        verilog.delays(Liberty("doubled.lib", doubled), cells.CELLS["zarcol_pfbuf_t3_1"])


def test_specify_refuses_a_negative_enable():
    print("a negative enable time must fail")
    with pytest.raises(CharError, match="negative enable"):
        verilog.specify(cells.CELLS["zarcol_pfbuf_t3_1"], {
            ("A", "combinational"): (0.4, 0.3),
            ("ENB", "three_state_enable"): (-0.01, 0.3),
            ("ENB", "three_state_disable"): (0.05, 0.05)})


def test_specify_gives_a_negative_disable_as_zero():
    print("a negative disable time is written as 0 with its reason")
    lines = verilog.specify(cells.CELLS["zarcol_pfbuf_t3_1"], {
        ("A", "combinational"): (0.4, 0.3),
        ("ENB", "three_state_enable"): (0.5, 0.4),
        ("ENB", "three_state_disable"): (-0.02, 0.05)})
    assert "(ENB => Z) = (0.5000, 0.4000, 0.0000, 0.5000, 0.0500, 0.4000);" in lines[-1]
    assert any("no negative delay" in line for line in lines)


def test_specify_point_must_be_on_the_grid():
    print("a specify point off the grid must fail")
    assert grid_point([0.01, 0.05], 0.05, "loads") == 1
    with pytest.raises(LibertyError, match="not a grid point"):
        grid_point([0.01, 0.02], 0.05, "loads")


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_models_match_the_committed_typical_liberty(name):
    print(f"cells/{name}/{name}.v equals what zarcol/verilog.py writes from views/lib")
    source = Liberty(ROOT / "views" / "lib" / "zarcol_typ_1p20V_25C.lib")
    path = ROOT / "cells" / name / f"{name}.v"
    assert path.is_file(), f"no committed model {path}"
    assert path.read_text() == verilog.model(CELLS[name], source, Path("views/lib/zarcol_typ_1p20V_25C.lib"))


# Step of one grid point
def test_point_step_just_either_side_of_the_cell_step():
    print("a time constant just under 25 cell steps gives a finer step, just over gives the cell's")
    buffer = CELLS["zarcol_pfbuf_t3_1"]
    assert cells.point_step(buffer, 0.49e-9) == pytest.approx(19.6e-12)
    assert cells.point_step(buffer, 0.51e-9) == pytest.approx(20e-12)


def test_point_step_needs_a_positive_time_constant():
    print("a zero or negative time constant must fail")
    for tau in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError, match="not positive"):
            cells.point_step(CELLS["zarcol_pfbuf_t3_1"], tau)


def test_light_load_points_get_the_finer_step():
    print("the A to Z deck writes a finer step on 1 fF than on 200 fF")
    buffer = CELLS["zarcol_pfbuf_t3_1"]
    levels = {"high": 1.2, "swing": 0.4, "tail": 50e-6}
    deck = arcs.data_deck(buffer, {"name": "typ_1p20V_25C", "vdd": 1.2, "temp": 25, "process": "tt"},
                          Path("/nonexistent"), levels)
    steps = [float(line.split()[1]) for line in deck.splitlines() if line.startswith("tran ")]
    assert len(steps) == len(buffer.slews_ns) * len(buffer.loads_pf)
    assert min(steps) < 20e-12 and max(steps) == pytest.approx(20e-12)


# Bias pins: VBIAS and VPBIAS

def test_cell_ports_follow_the_cdl():
    for name, cell in CELLS.items():
        circuit = cdl.read_cell(ROOT / "cells" / name / f"{name}.cdl", name)
        print(f"{name}: {' '.join(cell.ports)} against the CDL's {' '.join(circuit.ports)}")
        assert cell.ports == circuit.ports
        for pin in cell.bias_pins:
            assert circuit.directions[pin] == ("output" if cell.kind == "bias" else "input"), pin


def test_fixture_drives_both_bias_nets():
    print("the bias fixture of the buffer drives VBIAS and VPBIAS")
    buffer = CELLS[BUFFER]
    line = cells.fixture_instance(buffer, BIAS, "Xf", "vdd_f", "0", "_t")
    assert line == "Xf vbias_t vpbias_t vdd_f 0 zarcol_pfbias"
    lines = cells.dut(buffer)
    assert "Xdut a enb z vbias vpbias vdd vss zarcol_pfbuf_t3_1" in lines
    assert "Xfixture0 vbias vpbias vdd_fixture0 vss zarcol_pfbias" in lines


def test_fixture_that_drives_other_pins_fails():
    print("a fixture whose outputs are not the cell's bias pins, or an unknown one, must fail")
    one_pin = replace(CELLS[BUFFER], bias_pins=("VBIAS",))
    with pytest.raises(CharError, match="drives VBIAS VPBIAS, not the bias pins VBIAS of"):
        cells.fixture_instance(one_pin, BIAS, "Xf", "vdd_f", "0")
    with pytest.raises(CharError, match="unknown fixture"):
        cells.fixture_instance(CELLS[BUFFER], "no_such_bias", "Xf", "vdd_f", "0")


def test_levels_deck_biases_every_state():
    print("each of the four states has its own fixture on both bias nets and prints both levels")
    deck = arcs.levels_deck(CELLS[BUFFER], CORNER, Path("/nonexistent"))
    for a, enb in arcs.STATES:
        tag = f"_a{a}e{enb}"
        assert f"Xdut{tag} a{tag} enb{tag} z{tag} vbias{tag} vpbias{tag} vdd{tag} 0 zarcol_pfbuf_t3_1" in deck
        assert f"Xfixture{tag} vbias{tag} vpbias{tag} fixture{tag} 0 zarcol_pfbias" in deck
        assert f'echo "vbias{tag} = ' in deck and f'echo "vpbias{tag} = ' in deck
    print("the bias cell prints its power and both outputs")
    deck = arcs.levels_deck(CELLS[BIAS], CORNER, Path("/nonexistent"))
    assert "Xdut vbias vpbias vdd vss zarcol_pfbias" in deck
    assert 'echo "vbias = ' in deck and 'echo "vpbias = ' in deck


def test_capacitance_deck_drives_each_bias_pin():
    print("the buffer's AC copies drive one bias pin each and hold the other at its level")
    deck = arcs.capacitance_deck(CELLS[BUFFER], CORNER, Path("/nonexistent"), LEVELS).splitlines()
    for line in ("Xac0 a_ac0 enb_ac0 z_ac0 vbias_ac0 vpbias_ac0 vdd vss zarcol_pfbuf_t3_1",
                 "Vbiasac0 vbias_ac0 0 dc 0.54 ac 1", "Vholdac0vpbias vpbias_ac0 0 0.21",
                 "Vbiasac1 vpbias_ac1 0 dc 0.21 ac 1", "Vholdac1vbias vbias_ac1 0 0.54"):
        assert line in deck
    print("the bias cell's AC copies drive one output each and leave the other to the cell")
    deck = arcs.capacitance_deck(CELLS[BIAS], CORNER, Path("/nonexistent"), {"vbias": 0.54, "vpbias": 0.21})
    assert "Xac0 vbias_ac0 vpbias_ac0 vdd vss zarcol_pfbias" in deck.splitlines()
    assert "Vbiasac0 vbias_ac0 0 dc 0.54 ac 1" in deck and "Vbiasac1 vpbias_ac1 0 dc 0.21 ac 1" in deck
    assert "Vhold" not in deck


def test_capacitance_log_without_vpbias_fails(tmp_path):
    bias = CELLS[BIAS]
    log = "bias_capacitance_vbias = 1.5e-14\nbias_capacitance_vpbias = 9.2e-14\n"
    print("both bias capacitances read from a log")
    found = arcs.measure_capacitance(bias, CORNER, tmp_path, {}, log)
    assert found == {"VBIAS": {"small_signal": [1.5e-14]}, "VPBIAS": {"small_signal": [9.2e-14]}}
    print("a log without VPBIAS must fail")
    with pytest.raises(CharError, match="printed no bias_capacitance_vpbias"):
        arcs.measure_capacitance(bias, CORNER, tmp_path, {}, log.splitlines()[0])


def test_plan_counts_both_bias_pins():
    print("the bias cell has two AC points, the buffer 109 points after its levels' one")
    assert [entry[3] for entry in arcs.plan(CELLS[BIAS])] == [2]
    assert [entry[3] for entry in arcs.plan(CELLS[BUFFER])] == [25, 50, 25, 8]


def test_liberty_lists_both_bias_pins():
    text = liberty.library(CORNER, both_records(), AREAS)
    read = Liberty("both.lib", text)
    for name, direction in ((BUFFER, "input"), (BIAS, "output")):
        for pin in ("VBIAS", "VPBIAS"):
            group = read.group(read.cell(name), "pin", pin)
            expected = both_records()[name]["capacitance"][pin]["small_signal"][0] * 1e12
            print(f"{name} {pin}: {read.attribute(group, 'direction')}, {read.value(group, 'capacitance')} pF")
            assert read.attribute(group, "direction") == direction
            assert read.value(group, "capacitance") == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("name", [BUFFER, BIAS])
def test_liberty_refuses_a_record_without_vpbias(name):
    print(f"a record of {name} without VPBIAS's capacitance must fail")
    records = both_records()
    del records[name]["capacitance"]["VPBIAS"]
    with pytest.raises(CharError, match="no small-signal capacitance of VPBIAS"):
        liberty.library(CORNER, records, AREAS)


def test_models_list_vpbias_in_the_cdl_order():
    read = Liberty("both.lib", liberty.library(CORNER, both_records(), AREAS))
    buffer = verilog.model(CELLS[BUFFER], read, Path("both.lib"))
    bias = verilog.model(CELLS[BIAS], read, Path("both.lib"))
    print(buffer + bias)
    assert "module zarcol_pfbuf_t3_1 (A, ENB, Z, VBIAS, VPBIAS);" in buffer
    assert "  input VBIAS;\n  input VPBIAS;" in buffer
    assert "module zarcol_pfbias (VBIAS, VPBIAS);" in bias
    assert "  output VBIAS;\n  output VPBIAS;" in bias
