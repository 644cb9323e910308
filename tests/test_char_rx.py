"""Receiver and keeper characterisation tests"""

import json
from dataclasses import replace
from pathlib import Path

import pytest

from zarcol import liberty, verilog
from zarcol.char import arcs, cells, spice, waves
from zarcol.char.cells import CELLS, CMOS_LOADS_PF, bus_levels
from zarcol.char.spice import CharError
from zarcol.libread import Liberty, LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_rx"
BUFFER_CASES = ROOT / "tests" / "cases" / "char"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = 1.2
RECEIVER = "zarcol_pfrx_1"
KEEPER = "zarcol_pfkeep_1"
AREAS = {RECEIVER: 19.9584, KEEPER: 9.072, "zarcol_pfbuf_t3_1": 18.144, "zarcol_pfbias": 43.5456}
LEVELS = {"vbias": 0.674, "vpbias": 0.198}
STEP = 2e-12


def write_table(path, names, columns, scale="time"):
    lines = [" ".join([scale] + names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def record(name):
    data = json.loads((CASES / name).read_text())
    data.pop("generated")
    return data


def records():
    found = {RECEIVER: record("record_rx.json"), KEEPER: record("record_keep.json")}
    for name, case in (("zarcol_pfbuf_t3_1", "record.json"), ("zarcol_pfbias", "record_bias.json")):
        found[name] = json.loads((BUFFER_CASES / case).read_text())
    return found


def one_point():
    return replace(CELLS[RECEIVER], slews_ns=(0.0966,), loads_pf=(0.0234,))


def clamp(value):
    return min(max(value, 0.0), 1.0)


def receiver_waves(folder, delay, slew, end_share=0.0, swap=False):
    """Point files of a 1 by 1 grid: A moves between the bus levels, and Y follows as a straight edge
    whose mid-point lies delay after A's mid-swing, with a 20 to 80 percent time of slew; Y stops
    end_share of the supply short of its rail."""
    low, high = bus_levels(VDD)
    first, stop = arcs.receiver_times(0.0966, 0.0234)
    edge = cells.ramp(0.0966)
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    times[-1] = stop
    middle = first + edge / 2 + delay
    span = slew / 0.6
    for sense, rising in arcs.RX_EDGES:
        a = [low + (high - low) * (clamp((t - first) / edge) if rising else 1 - clamp((t - first) / edge))
             for t in times]
        share = [clamp((t - middle) / span + 0.5) * (1 - end_share) for t in times]
        y = [VDD * (value if rising != swap else 1 - value) for value in share]
        write_table(folder / f"point_0_0_{sense}.txt", ["v(a)", "v(y)"], [times, a, y])


# Bus levels and the deck builders

def test_bus_levels_are_the_replica_target():
    print("A is driven from 9/13 of VDD to VDD, 4/13 of VDD below VDD being the replica loop's target")
    low, high = bus_levels(1.2)
    assert high == 1.2
    assert high - low == pytest.approx(1.2 * 4 / 13)


def test_bus_points_toggle_between_the_levels():
    low, high = bus_levels(1.08)
    points = cells.bus_points(1.08, False, (1e-9,), 0.0966)
    print(points)
    assert points[0] == (0.0, low) and points[-1][1] == high
    assert points[-1][0] - points[-2][0] == pytest.approx(cells.ramp(0.0966))


def test_receiver_levels_deck_holds_a_at_both_levels():
    deck = arcs.levels_deck(CELLS[RECEIVER], CORNER, Path("/nonexistent")).splitlines()
    print("\n".join(line for line in deck if line.startswith(("X", "V"))))
    for line in ("Xdut_a1 a_a1 y_a1 vbias_a1 vpbias_a1 vdd_a1 0 zarcol_pfrx_1", "Va_a1 a_a1 0 1.2",
                 "Xdut_a0 a_a0 y_a0 vbias_a0 vpbias_a0 vdd_a0 0 zarcol_pfrx_1", "Va_a0 a_a0 0 0.830769",
                 "Xfixture_a0 vbias_a0 vpbias_a0 fixture_a0 0 zarcol_pfbias"):
        assert line in deck


def test_receiver_deck_runs_each_edge_from_its_own_level():
    cell = CELLS[RECEIVER]
    deck = arcs.receiver_deck(cell, CORNER, Path("/nonexistent"), LEVELS).splitlines()
    trans = [line for line in deck if line.startswith("tran ")]
    waves_written = [line for line in deck if line.startswith("alter @va[pwl]")]
    print(f"{len(trans)} transients, first steps {[line.split()[1] for line in trans[:4]]}")
    assert len(trans) == 2 * len(cell.slews_ns) * len(cell.loads_pf)
    starts = [float(line.split("= [")[1].split()[1]) for line in waves_written]
    assert starts[0] == pytest.approx(1.2 * 9 / 13, abs=1e-6) and starts[1] == pytest.approx(1.2)
    print("the lightest load takes a 10 ps step, the others 20 ps")
    steps = [float(line.split()[1]) for line in trans]
    assert steps[:2] == [10e-12, 10e-12] and steps[2] == 20e-12


@pytest.mark.parametrize("load, step", [(0.0099, 10e-12), (0.0101, 20e-12)])
def test_receiver_step_either_side_of_the_light_load(load, step):
    print(f"{load} pF: {step * 1e12:g} ps")
    assert arcs.receiver_step(CELLS[RECEIVER], load) == step


def test_receiver_capacitance_deck_holds_a_high_in_the_ac_copies():
    deck = arcs.receiver_capacitance_deck(CELLS[RECEIVER], CORNER, Path("/nonexistent"), LEVELS).splitlines()
    for line in ("Xac0 a_ac0 y_ac0 vbias_ac0 vpbias_ac0 vdd vss zarcol_pfrx_1", "Vbiasac0 vbias_ac0 0 dc 0.674 ac 1",
                 "Vaac0 a_ac0 0 1.2", "Vholdac0vpbias vpbias_ac0 0 0.198", "Vaac1 a_ac1 0 1.2"):
        print(line)
        assert line in deck
    assert "wrdata charge_0.txt v(a) i(va)" in deck


def test_keeper_decks_sweep_z_over_the_bus_levels():
    levels = arcs.levels_deck(CELLS[KEEPER], CORNER, Path("/nonexistent")).splitlines()
    assert "Vz_z1 z_z1 0 1.2" in levels and "Vz_z0 z_z0 0 0.830769" in levels
    deck = arcs.keeper_capacitance_deck(CELLS[KEEPER], CORNER, Path("/nonexistent"), {}).splitlines()
    sweep = next(line for line in deck if line.startswith("dc "))
    print(sweep)
    assert sweep.split()[1:4] == ["vz", "0.830769", "1.2"]
    assert "Xdut z vdd vss zarcol_pfkeep_1" in deck


def test_plan_counts():
    print("receiver: 50 transients and 3 capacitance points; keeper: a sweep and a transient")
    assert [entry[3] for entry in arcs.plan(CELLS[RECEIVER])] == [50, 3]
    assert [entry[3] for entry in arcs.plan(CELLS[KEEPER])] == [2]


# Receiver levels

def receiver_log(y_low=0.0, y_high=1.2, supply_low=3.58e-05):
    return (f"power_a1 = 3.08e-05\nsupply_a1 = 2.57e-05\ny_a1 = {y_high}\nvbias_a1 = 0.674\nvpbias_a1 = 0.198\n"
            f"power_a0 = 4.30e-05\nsupply_a0 = {supply_low}\ny_a0 = {y_low}\nvbias_a0 = 0.675\nvpbias_a0 = 0.199\n")


def test_receiver_levels_from_a_log():
    found = arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log())
    print(found)
    assert found["leakage"] == {"A": 3.08e-05, "!A": 4.30e-05}
    assert found["vbias"] == 0.674 and found["vpbias"] == 0.198


@pytest.mark.parametrize("y_low, y_high, passes", [
    (0.0059, 1.2, True), (0.0061, 1.2, False), (0.0, 1.1941, True), (0.0, 1.1939, False)])
def test_receiver_levels_y_just_either_side_of_its_rail(y_low, y_high, passes):
    print(f"Y {y_low} V with A low and {y_high} V with A high: {'passes' if passes else 'fails'}")
    if passes:
        arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log(y_low, y_high))
    else:
        with pytest.raises(CharError, match="not within 0.5 percent"):
            arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log(y_low, y_high))


def test_receiver_levels_refuse_a_bad_log():
    print("a missing Y, a garbled value and a supply current of zero must fail")
    with pytest.raises(CharError, match="printed no y_a0"):
        arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log().replace("y_a0 = 0.0\n", ""))
    with pytest.raises(CharError, match="not a number"):
        arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log().replace("y_a1 = 1.2", "y_a1 = 1.2V?"))
    with pytest.raises(CharError, match="supply current"):
        arcs.receiver_levels(CELLS[RECEIVER], CORNER, receiver_log(supply_low=0.0))


# Receiver A to Y on written waves

def test_rail_edge_takes_half_the_supply_and_twenty_eighty():
    print("a straight edge from 0 to 1.2 V between 1 and 2 ns")
    times = [index * 1e-11 for index in range(301)]
    values = [1.2 * clamp(t / 1e-9 - 1) for t in times]
    found = waves.rail_edge(times, values, 1.2, True, 0.5e-9, 3e-9, 0.005)
    assert found["time"] == pytest.approx(1.5e-9)
    assert found["slew"] == pytest.approx(0.6e-9)


def test_receiver_delay_from_written_waves(tmp_path):
    print("Y 800 ps after A's mid-swing, slew 150 ps, on both edges")
    receiver_waves(tmp_path, 800e-12, 150e-12)
    tables = arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")
    for sense in ("rise", "fall"):
        print(sense, tables[f"cell_{sense}"][0][0], tables[f"{sense}_transition"][0][0])
        assert tables[f"cell_{sense}"][0][0] == pytest.approx(800e-12, abs=0.1e-12)
        assert tables[f"{sense}_transition"][0][0] == pytest.approx(150e-12, abs=0.1e-12)


@pytest.mark.parametrize("end_share, passes", [(0.0049, True), (0.0051, False)])
def test_receiver_y_just_either_side_of_its_rail(tmp_path, end_share, passes):
    print(f"Y stops {end_share * 100:g} percent of the supply short of its rail")
    receiver_waves(tmp_path, 800e-12, 150e-12, end_share=end_share)
    if passes:
        arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")
    else:
        with pytest.raises(CharError, match="point 0,0, Y after A's rise: the output ends at"):
            arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")


def test_receiver_y_moving_the_wrong_way_fails(tmp_path):
    print("Y falling on A's rise must fail")
    receiver_waves(tmp_path, 800e-12, 150e-12, swap=True)
    with pytest.raises(CharError, match="A's rise"):
        arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")


def test_receiver_missing_or_garbled_point_fails(tmp_path):
    receiver_waves(tmp_path, 800e-12, 150e-12)
    path = tmp_path / "point_0_0_fall.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    print("a garbled fall file must fail")
    with pytest.raises(CharError, match="not numeric"):
        arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")
    print("a missing fall file must fail")
    path.unlink()
    with pytest.raises(CharError, match="wrote no"):
        arcs.measure_receiver(one_point(), CORNER, tmp_path, LEVELS, "")


# Capacitance on written waves

def charge_wave(folder, capacitance, static, name, source, node):
    """A between the bus levels as the capacitance deck drives it, its source carrying C dv/dt and a
    static current that static(v) gives."""
    low, high = bus_levels(VDD)
    if name == "charge.txt":
        first, second, stop = arcs.keeper_capacitance_times()
    else:
        first, second, stop = arcs.receiver_capacitance_times()
    edge = cells.ramp(arcs.CAP_SLEW_NS)
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    times[-1] = stop
    volts, amps = [], []
    for t in times:
        if t < second:
            share, slope = clamp((t - first) / edge), (high - low) / edge if first < t < first + edge else 0.0
        else:
            share, slope = 1 - clamp((t - second) / edge), -(high - low) / edge if second < t < second + edge else 0.0
        volts.append(low + (high - low) * share)
        amps.append(static(volts[-1]) - capacitance * slope)
    write_table(folder / name, [f"v({node})", source], [times, volts, amps])


def keeper_current(volts):
    return 2e-6 * max(VDD - volts, 0.0) ** 1.3


def keeper_sweep(folder, low_end=None, high_end=None, order=1):
    low, high = bus_levels(VDD)
    low = low if low_end is None else low_end
    high = high if high_end is None else high_end
    volts = [low + (high - low) * index / 40 for index in range(41)][::order]
    write_table(folder / "sweep.txt", ["i(vz)"], [volts, [keeper_current(v) for v in volts]], scale="v-sweep")


def test_receiver_capacitance_from_written_waves(tmp_path):
    print("3.5 fF on A with 1 nA of gate leakage")
    charge_wave(tmp_path, 3.5e-15, lambda v: 1e-9, "charge_0.txt", "i(va)", "a")
    log = "bias_capacitance_vbias = 1.2e-14\nbias_capacitance_vpbias = 3.1e-15\n"
    found = arcs.measure_receiver_capacitance(CELLS[RECEIVER], CORNER, tmp_path, LEVELS, log)
    print(found)
    assert found["A"]["rise"][0] == pytest.approx(3.5e-15, rel=0.01)
    assert found["A"]["fall"][0] == pytest.approx(3.5e-15, rel=0.01)
    print("a log without VPBIAS must fail")
    with pytest.raises(CharError, match="printed no bias_capacitance_vpbias"):
        arcs.measure_receiver_capacitance(CELLS[RECEIVER], CORNER, tmp_path, LEVELS, log.splitlines()[0])


def test_keeper_capacitance_leaves_out_the_dc_current(tmp_path):
    print("4.5 fF on Z with a keeper current of about 0.55 uA at the low level")
    charge_wave(tmp_path, 4.5e-15, keeper_current, "charge.txt", "i(vz)", "z")
    keeper_sweep(tmp_path)
    found = arcs.measure_keeper_capacitance(CELLS[KEEPER], CORNER, tmp_path, {}, "")
    print(found)
    assert found["Z"]["rise"][0] == pytest.approx(4.5e-15, rel=0.01)
    assert found["Z"]["fall"][0] == pytest.approx(4.5e-15, rel=0.01)


@pytest.mark.parametrize("low_end, high_end, order, message", [
    (None, 1.198, 1, "not over the bus levels"),
    (0.833, None, 1, "not over the bus levels"),
    (None, None, -1, "does not rise step by step"),
])
def test_keeper_sweep_that_misses_the_levels_fails(tmp_path, low_end, high_end, order, message):
    print(f"sweep from {low_end} to {high_end}, order {order}: {message}")
    charge_wave(tmp_path, 4.5e-15, keeper_current, "charge.txt", "i(vz)", "z")
    keeper_sweep(tmp_path, low_end, high_end, order)
    with pytest.raises(CharError, match=message):
        arcs.measure_keeper_capacitance(CELLS[KEEPER], CORNER, tmp_path, {}, "")


def test_keeper_without_a_sweep_fails(tmp_path):
    print("no sweep.txt must fail")
    charge_wave(tmp_path, 4.5e-15, keeper_current, "charge.txt", "i(vz)", "z")
    with pytest.raises(CharError, match="wrote no"):
        arcs.measure_keeper_capacitance(CELLS[KEEPER], CORNER, tmp_path, {}, "")


@pytest.mark.parametrize("level, passes", [(1.2009, True), (1.2011, False), (0.7991, True), (0.7989, False)])
def test_static_current_just_either_side_of_the_sweep(level, passes):
    volts, amps = [0.8, 1.0, 1.2], [3e-7, 1e-7, 0.0]
    print(f"{level} V against a sweep from 0.8 to 1.2 V")
    if passes:
        arcs.static_current(volts, amps, level)
    else:
        with pytest.raises(CharError, match="outside the DC sweep"):
            arcs.static_current(volts, amps, level)


@pytest.mark.parametrize("pull, passes", [(1e-12, True), (0.0, False), (-1e-12, False)])
def test_keeper_must_pull_up(pull, passes):
    log = f"power_z1 = 4.8e-11\npull_z1 = -4e-14\npower_z0 = 6.4e-07\npull_z0 = {pull}\n"
    print(f"keeper current {pull} A at the low level")
    if passes:
        found = arcs.keeper_levels(CELLS[KEEPER], CORNER, log)
        assert found["leakage"] == {"Z": 4.8e-11, "!Z": 6.4e-07}
    else:
        with pytest.raises(CharError, match="does not pull up"):
            arcs.keeper_levels(CELLS[KEEPER], CORNER, log)


def test_read_table_names_its_scale(tmp_path):
    print("a sweep read as a transient must fail")
    keeper_sweep(tmp_path)
    with pytest.raises(CharError, match="has columns v-sweep"):
        spice.read_table(tmp_path / "sweep.txt", ["i(vz)"])


# Liberty and Verilog

def written():
    return liberty.library(CORNER, records(), AREAS)


def test_liberty_of_the_receiver():
    text = written()
    read = Liberty("rx.lib", text)
    cell = read.cell(RECEIVER)
    timing = read.group(read.group(cell, "pin", "Y"), "timing", related="A", timing_type="combinational")
    data = record("record_rx.json")
    print("the receiver's table at 0.0966 ns and 23.4 fF against its record")
    assert read.table(timing, "cell_rise", 0.0966, 0.0234) == pytest.approx(data["a_y"]["cell_rise"][1][1] * 1e9, rel=1e-5)
    assert read.table(timing, "fall_transition", 2.5074, 0.3) == pytest.approx(data["a_y"]["fall_transition"][4][4] * 1e9, rel=1e-5)
    template = next(group for group in read.library.groups if group.names == ["cmos_delay"])
    assert read.axis(template, "index_2") == list(CMOS_LOADS_PF)
    print("static supply power as leakage, A's capacitance the greater of rise and fall")
    assert "its leakage is its static supply power" in text
    states = {read.attribute(group, "when"): read.value(group, "value") for group in cell.groups if group.kind == "leakage_power"}
    assert states == pytest.approx({"A": data["levels"]["leakage"]["A"] * 1e9, "!A": data["levels"]["leakage"]["!A"] * 1e9}, rel=1e-5)
    capacitance = data["capacitance"]["A"]
    assert read.value(read.group(cell, "pin", "A"), "capacitance") == pytest.approx(
        max(capacitance["rise"] + capacitance["fall"]) * 1e12, rel=1e-5)


def test_liberty_of_the_keeper():
    read = Liberty("keep.lib", written())
    cell = read.cell(KEEPER)
    pin = read.group(cell, "pin", "Z")
    data = record("record_keep.json")
    print(f"Z {read.attribute(pin, 'direction')}, {read.value(pin, 'capacitance')} pF")
    assert read.attribute(pin, "direction") == "inout"
    assert read.value(pin, "capacitance") == pytest.approx(max(data["capacitance"]["Z"]["rise"] + data["capacitance"]["Z"]["fall"]) * 1e12, rel=1e-5)
    assert read.attribute(cell, "dont_use") == "true"
    assert "timing" not in {group.kind for group in pin.groups}


def test_receiver_record_on_the_bus_grid_fails():
    print("a receiver record with the bus loads must fail")
    found = records()
    found[RECEIVER]["loads_pf"] = [0.001, 0.02, 0.05, 0.1, 0.2]
    with pytest.raises(CharError, match="cmos_delay template"):
        liberty.library(CORNER, found, AREAS)


@pytest.mark.parametrize("cell, path, message", [
    (RECEIVER, ("a_y",), "has no a_y results"),
    (RECEIVER, ("capacitance", "A"), "has no rise and fall capacitance of A"),
    (KEEPER, ("capacitance", "Z", "fall"), "has no rise and fall capacitance of Z"),
])
def test_liberty_refuses_a_record_with_a_hole(cell, path, message):
    print(f"{cell} without {'.'.join(path)} must fail")
    found = records()
    parent = found[cell]
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(CharError, match=message):
        liberty.library(CORNER, found, AREAS)


def test_receiver_specify_at_its_own_load():
    read = Liberty("rx.lib", written())
    text = verilog.model(CELLS[RECEIVER], read, Path("rx.lib"))
    data = record("record_rx.json")
    print(text)
    rise, fall = data["a_y"]["cell_rise"][1][1] * 1e9, data["a_y"]["cell_fall"][1][1] * 1e9
    assert f"    (A => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert "module zarcol_pfrx_1 (A, Y, VBIAS, VPBIAS);" in text and "  assign Y = A;" in text


def test_keeper_model_is_a_pullup_on_an_inout():
    text = verilog.model(CELLS[KEEPER], Liberty("keep.lib", written()), Path("keep.lib"))
    print(text)
    assert "module zarcol_pfkeep_1 (Z);\n  inout Z;\n\n  pullup (Z);\nendmodule\n" in text
    assert "specify" not in text


def test_receiver_without_its_arc_fails():
    print("a receiver whose Y has a timing group of another type must fail")
    text = written().replace("timing_type : combinational;\n        cell_rise (cmos_delay)",
                             "timing_type : rising_edge;\n        cell_rise (cmos_delay)")
    with pytest.raises(CharError, match="no combinational arc from A to Y"):
        verilog.specify(CELLS[RECEIVER], verilog.delays(Liberty("rx.lib", text), CELLS[RECEIVER]))


def test_receiver_specify_point_must_be_on_its_grid():
    print("the bus load 0.05 pF is no point of the receiver's grid")
    read = Liberty("rx.lib", written())
    with pytest.raises(LibertyError, match="not a grid point"):
        verilog.delays(read, replace(CELLS[RECEIVER], specify_load_pf=0.05))

