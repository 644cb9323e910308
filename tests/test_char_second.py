"""Second simulations of the characteriser's figures"""

import copy
import functools
import re
from pathlib import Path

import pytest

from zarcol import cdl
from zarcol.char import second
from zarcol.char.second import SecondError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_second"
LIBRARY = ROOT / "views" / "lib" / f"zarcol_{second.CORNER}.lib"
VALUES = ROOT / "build" / "signoff" / "zarcol" / "spec" / "values.csv"
VDD = 1.2
HEAVY_PF = 0.1

LOGS = {
    "a_to_z": ("a_to_z.txt",),
    "disable": ("disable.txt",),
    "capacitance": ("capacitance.txt",),
    "energy": ("energy.txt",),
    "leakage": ("pfbuf_idd.txt", "pfbias_dc.txt", "inputs.txt"),
}
NAMES = {
    "a_to_z.txt": second.A_TO_Z_NAMES,
    "disable.txt": second.DISABLE_NAMES,
    "capacitance.txt": second.CAPACITANCE_NAMES,
    "energy.txt": second.ENERGY_NAMES,
    "pfbuf_idd.txt": tuple(second.IDD_COUNTS),
    "pfbias_dc.txt": tuple(second.BIAS_COUNTS),
    "inputs.txt": tuple(second.INPUT_COUNTS),
}
VALUE_CASES = [(helper, log, name) for helper, logs in LOGS.items() for log in logs for name in NAMES[log]]


def case(name):
    return (CASES / name).read_text()


@functools.lru_cache
def _case_figures():
    return second.liberty_figures(case("typ.lib"))


def case_figures():
    return copy.deepcopy(_case_figures())


def case_levels():
    return second.a_to_z_levels(case("a_to_z.txt"))


def compare(helper, figures, logs=None):
    """Rows of one comparison helper on the case logs, or on the logs given."""
    logs = logs or {name: case(name) for name in LOGS[helper]}
    if helper == "a_to_z":
        return second.compare_a_to_z(figures, logs["a_to_z.txt"])
    if helper == "disable":
        return second.compare_disable(figures, logs["disable.txt"], case_levels())
    if helper == "capacitance":
        return second.compare_capacitance(figures, logs["capacitance.txt"])
    if helper == "energy":
        return second.compare_energy(figures, logs["energy.txt"], case_levels())
    currents = second.bench_currents(logs["pfbuf_idd.txt"], logs["pfbias_dc.txt"])
    currents.update(second.input_power(logs["inputs.txt"]))
    return second.compare_leakage(figures, currents, VDD)


def row(rows, part):
    """The row labelled part, or else the one row whose label holds part."""
    found = [item for item in rows if item.label == part] or [item for item in rows if part in item.label]
    assert len(found) == 1, f"{len(found)} rows hold '{part}'"
    return found[0]


def show(rows):
    for item in rows:
        print(("  ok    " if item.passed else "  MISS  ") + item.text)


def drop(text, name):
    """The log without the first line that prints name."""
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if re.match(rf"^\s*{name}\s*=", line))
    return "\n".join(lines[:index] + lines[index + 1:])


def garble(text, name, word):
    changed, count = re.subn(rf"(?m)^(\s*{name}\s*=\s*)\S+", rf"\g<1>{word}", text, count=1)
    assert count == 1
    return changed


# ngspice output

def test_case_logs_pass_every_helper():
    for helper in LOGS:
        print(f"case logs of {helper} against the case Liberty")
        rows = second.require(compare(helper, case_figures()))
        show(rows)


@pytest.mark.parametrize("helper, log, name", VALUE_CASES)
def test_missing_value_fails(helper, log, name):
    print(f"{helper}: {log} without {name} must fail")
    logs = {item: case(item) for item in LOGS[helper]}
    logs[log] = drop(logs[log], name)
    with pytest.raises(SecondError, match="printed"):
        compare(helper, case_figures(), logs)


@pytest.mark.parametrize("word", ["4.9.1e-10", "nan", "inf", "failed"])
@pytest.mark.parametrize("helper, log, name", VALUE_CASES)
def test_garbled_value_fails(helper, log, name, word):
    print(f"{helper}: {name} printed as {word} must fail")
    logs = {item: case(item) for item in LOGS[helper]}
    logs[log] = garble(logs[log], name, word)
    with pytest.raises(SecondError):
        compare(helper, case_figures(), logs)


@pytest.mark.parametrize("helper", LOGS)
def test_failed_measure_and_aborted_run_fail(helper):
    for added in (case("failed_measure.txt"), "doAnalyses: TRAN:  Timestep too small; time = 4.0e-09\n"
                  "tran simulation(s) aborted\n"):
        logs = {item: case(item) for item in LOGS[helper]}
        first = LOGS[helper][0]
        logs[first] = logs[first] + "\n" + added
        print(f"{helper}: a log that reports '{added.splitlines()[-1].strip()[:40]}' must fail")
        with pytest.raises(SecondError, match="ngspice reported"):
            compare(helper, case_figures(), logs)


def test_value_printed_twice_fails():
    print("cell_rise printed twice must fail")
    text = case("a_to_z.txt") + "\ncell_rise = 4.9e-10\n"
    with pytest.raises(SecondError, match="2 times"):
        second.a_to_z_levels(text)


def test_leakage_needs_one_bias_supply_current():
    currents = second.bench_currents(case("pfbuf_idd.txt"), case("pfbias_dc.txt"))
    currents.update(second.input_power(case("inputs.txt")))
    for value in ([], [219.0, 219.0]):
        print(f"iref_ua given as {value} must fail")
        with pytest.raises(SecondError, match="iref_ua needs one value"):
            second.compare_leakage(case_figures(), dict(currents, iref_ua=value), VDD)
    print("no iref_ua must fail")
    del currents["iref_ua"]
    with pytest.raises(SecondError, match="iref_ua needs one value"):
        second.compare_leakage(case_figures(), currents, VDD)


def test_bias_leakage_against_one_tail_fails():
    print("the bias cell's leakage compared with one buffer's tail, as before the replica loop, must fail")
    currents = second.bench_currents(case("pfbuf_idd.txt"), case("pfbias_dc.txt"))
    currents.update(second.input_power(case("inputs.txt")))
    rows = second.compare_leakage(case_figures(), dict(currents, iref_ua=currents["ibias_ua"][:1]), VDD)
    assert not row(rows, "against iref times VDD").passed


def test_bench_prints_each_state_once():
    print("a third off_ua must fail")
    with pytest.raises(SecondError, match="3 times"):
        second.bench_currents(case("pfbuf_idd.txt") + "\noff_ua = 0.0005\n", case("pfbias_dc.txt"))


# checks

@pytest.mark.parametrize("reported, passes", [(102.99, True), (103.01, False), (97.01, True), (96.99, False)])
def test_close_bound_relative(reported, passes):
    print(f"{reported} against 100 within 3 percent: {passes}")
    assert second.check_close("x", reported * 1e-12, 100e-12, 0.03).passed == passes


@pytest.mark.parametrize("reported, passes", [(12.9, True), (13.1, False), (7.1, True), (6.9, False)])
def test_close_bound_absolute_floor(reported, passes):
    print(f"{reported} ps against 10 ps within 5 percent or 3 ps: {passes}")
    assert second.check_close("x", reported * 1e-12, 10e-12, 0.05, 3e-12).passed == passes


@pytest.mark.parametrize("ratio, passes", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_factor_bound(ratio, passes):
    print(f"ratio {ratio} within a factor of 2: {passes}")
    assert second.check_factor("x", ratio * 250e-12, 250e-12, 2.0).passed == passes


def test_hand_delay_in_numbers():
    print("0.69 x 0.35 V / 50 uA x 50 fF is 241.5 ps")
    assert second.hand_delay({"swing": 0.35, "tail": 50e-6}, 0.05) == pytest.approx(241.5e-12)


def test_step_capacitance_in_numbers():
    print("0.7 fC for 20 mV with 10 pA of gate current over 7 ns is 35 fF")
    values = {"charge": -0.7e-15 - 10e-12 * 7e-9, "offset": -10e-12}
    assert second.step_capacitance(values) == pytest.approx(35e-15)


def test_energy_window_in_numbers():
    print("the characteriser's window at 0.0966 ns and 50 fF ends at 9.1872 ns")
    window = second.energy_window({"swing": 0.348011, "tail": 48.3224e-6})
    assert window["first"] == pytest.approx(0.3e-9)
    assert window["stop"] == pytest.approx(9.18717e-9, abs=1e-14)
    assert window["before"] == pytest.approx((0.15e-9, 0.3e-9))
    assert window["after"][0] == pytest.approx(9.18717e-9 - 0.5 * 8.72617e-9, abs=1e-14)


def test_enable_energies_in_numbers():
    print("70 fC above the static terms on the rise less C VDD^2 is 12 fJ; 17 fC below on the fall is -20.4 fJ")
    window = {"first": 0.3e-9, "stop": 9.3e-9}
    static = -(1e-9 * 0.1e-9 + 50e-6 * 8.9e-9)
    values = {"crossing": 0.4e-9, "rise_before": -1e-9, "rise_after": -50e-6, "rise_charge": static - 70e-15,
              "fall_before": -1e-9, "fall_after": -50e-6, "fall_charge": static + 17e-15}
    energies = second.enable_energies(values, window, 0.05, 1.2)
    assert energies["rise"] == pytest.approx(12e-15, abs=1e-18)
    assert energies["fall"] == pytest.approx(-20.4e-15, abs=1e-18)


def test_edges_too_close_to_tell_apart_fail():
    print("rise and fall 5 ps apart with a 3 ps bound each must fail")
    rows = second.check_edges("x", {"rise": 100e-12, "fall": 105e-12}, {"rise": 100e-12, "fall": 105e-12},
                              0.0, 3e-12)
    assert row(rows, "x rise").passed and row(rows, "x fall").passed
    assert not row(rows, "x apart").passed
    with pytest.raises(SecondError):
        second.require(rows)


# bounds of each helper, with the references of the case logs

def references():
    levels = case_levels()
    disable = second.read_figures(case("disable.txt"), second.DISABLE_NAMES)
    energy = second.read_figures(case("energy.txt"), second.ENERGY_NAMES)
    energies = second.enable_energies(energy, second.energy_window(levels))
    capacitance = second.read_figures(case("capacitance.txt"), second.CAPACITANCE_NAMES)
    currents = second.bench_currents(case("pfbuf_idd.txt"), case("pfbias_dc.txt"))
    inputs = second.input_power(case("inputs.txt"))["input_w"]
    return {
        ("a_z", "rise"): levels["rise"], ("a_z", "fall"): levels["fall"],
        ("disable", "rise"): disable["cell_rise"], ("disable", "fall"): disable["cell_fall"],
        ("enable_energy", "rise"): energies["rise"], ("enable_energy", "fall"): energies["fall"],
        ("z_capacitance", None): capacitance["z_a0"],
        ("vbias_capacitance", None): second.step_capacitance(capacitance),
        ("bias_capacitance", None): capacitance["bias_cell_ac"],
        ("vpbias_capacitance", None): second.step_capacitance(capacitance, "p"),
        ("bias_vpbias_capacitance", None): capacitance["pbias_cell_ac"],
        ("leakage", "!A&ENB"): currents["off_ua"][0] * 1e-6 * VDD + inputs[0],
        ("leakage", "A&ENB"): currents["off_ua"][1] * 1e-6 * VDD + inputs[1],
        ("bias_leakage", None): currents["iref_ua"][0] * 1e-6 * VDD,
    }


CLOSE_BOUNDS = [
    ("a_to_z", "a_z", "rise", "A to Z rise", 0.03, 0.0),
    ("a_to_z", "a_z", "fall", "A to Z fall", 0.03, 0.0),
    ("disable", "disable", "rise", "disable rise", 0.05, 3e-12),
    ("disable", "disable", "fall", "disable fall", 0.05, 3e-12),
    ("energy", "enable_energy", "rise", "energy rise", 0.10, 2e-15),
    ("energy", "enable_energy", "fall", "energy fall", 0.10, 2e-15),
    ("capacitance", "z_capacitance", None, "with A 0", 0.25, 0.0),
    ("capacitance", "vbias_capacitance", None, "VBIAS against the charge of a", 0.25, 0.0),
    ("capacitance", "bias_capacitance", None, "zarcol_pfbias VBIAS against AC", 0.25, 0.0),
    ("capacitance", "vpbias_capacitance", None, "VPBIAS against the charge of a", 0.25, 0.0),
    ("capacitance", "bias_vpbias_capacitance", None, "zarcol_pfbias VPBIAS against AC", 0.25, 0.0),
    ("leakage", "leakage", "!A&ENB", "when !A&ENB", 0.10, 0.0),
    ("leakage", "leakage", "A&ENB", "when A&ENB", 0.10, 0.0),
    ("leakage", "bias_leakage", None, "against iref times VDD", 0.10, 0.0),
]


def set_figure(figures, key, sense, value):
    if sense is None:
        figures[key] = value
    else:
        figures[key][sense] = value


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("helper, key, sense, label, relative, absolute", CLOSE_BOUNDS)
def test_helper_bound(helper, key, sense, label, relative, absolute, sign, share, passes):
    reference = references()[(key, sense)]
    bound = max(relative * abs(reference), absolute)
    figures = case_figures()
    set_figure(figures, key, sense, reference + sign * share * bound)
    print(f"{helper}: {key} {sense or ''} at {sign * share:+} of its bound from the second figure")
    rows = compare(helper, figures)
    assert row(rows, label).passed == passes
    if not passes:
        with pytest.raises(SecondError):
            second.require(rows)


FACTOR_BOUNDS = [
    ("a_to_z", "a_z", "rise", "A to Z rise against", "hand"),
    ("a_to_z", "a_z", "fall", "A to Z fall against", "hand"),
    ("capacitance", "bias_capacitance", None, "the diode's and the replica's gates", "vbias_step"),
]


@pytest.mark.parametrize("ratio, passes", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
@pytest.mark.parametrize("helper, key, sense, label, base", FACTOR_BOUNDS)
def test_helper_factor_bound(helper, key, sense, label, base, ratio, passes):
    if base == "hand":
        estimate = second.hand_delay(case_levels(), second.LOAD_PF)
    else:
        step = second.step_capacitance(second.read_figures(case("capacitance.txt"), second.CAPACITANCE_NAMES))
        estimate = second.MIRROR_GATES * step
    figures = case_figures()
    set_figure(figures, key, sense, ratio * estimate)
    print(f"{helper}: {key} {sense or ''} at {ratio:.3f} times its estimate")
    rows = compare(helper, figures)
    assert row(rows, label).passed == passes
    if not passes:
        with pytest.raises(SecondError):
            second.require(rows)


def test_mirror_gates_follow_the_cdl():
    bias = cdl.read_cell(ROOT / "cells" / "zarcol_pfbias" / "zarcol_pfbias.cdl")
    tail = cdl.read_cell(ROOT / "cells" / "zarcol_pfbuf_t3_1" / "zarcol_pfbuf_t3_1.cdl").device("MN5")
    gates = sum(device.m for device in bias.devices if isinstance(device, cdl.Mos) and device.gate == "VBIAS"
                and (device.w, device.l) == (tail.w, tail.l))
    print(f"gates of MN5's size on VBIAS of the bias cell: {gates}")
    assert gates == second.MIRROR_GATES


@pytest.mark.parametrize("helper, key, label", [("a_to_z", "a_z", "A to Z"), ("disable", "disable", "disable"),
                                               ("energy", "enable_energy", "ENB internal energy")])
def test_swapped_rise_and_fall_fail(helper, key, label):
    figures = case_figures()
    figures[key] = {"rise": figures[key]["fall"], "fall": figures[key]["rise"]}
    print(f"{helper}: Liberty {key} with rise and fall swapped must fail")
    rows = compare(helper, figures)
    show(rows)
    assert not row(rows, f"{label} rise").passed
    assert not row(rows, f"{label} fall").passed
    with pytest.raises(SecondError):
        second.require(rows)


def test_hand_estimate_catches_a_wrong_tail():
    print("a tail current five times too small must fail the hand estimate")
    text = garble(case("a_to_z.txt"), "supply", "-9.665552e-06")
    with pytest.raises(SecondError, match="0.69"):
        second.require(second.compare_a_to_z(case_figures(), text))


def test_disable_moving_the_wrong_way_fails():
    print("a disable log whose 0 to Z edge falls must fail")
    text = garble(garble(case("disable.txt"), "rise_start", "1.25"), "rise_end", "1.198700")
    with pytest.raises(SecondError, match="wrong way"):
        second.compare_disable(case_figures(), text, case_levels())


def test_enable_that_ends_at_the_wrong_level_fails():
    print("an enable log whose rising Z ends at the low level must fail")
    text = garble(case("energy.txt"), "rise_end", "0.7861140")
    with pytest.raises(SecondError, match="not at"):
        second.compare_energy(case_figures(), text, case_levels())


def test_unsettled_levels_fail():
    print("a high level that still moves 10 mV in its last nanosecond must fail")
    text = garble(case("a_to_z.txt"), "z_high_early", "1.188705")
    with pytest.raises(SecondError, match="settled"):
        second.a_to_z_levels(text)


# Liberty

def test_liberty_figures_of_the_case():
    figures = second.liberty_figures(case("typ.lib"))
    print(f"case Liberty: {figures}")
    assert figures["a_z"]["rise"] == pytest.approx(0.42024e-9)
    assert figures["a_z"]["fall"] == pytest.approx(0.479603e-9)
    assert figures["disable"]["rise"] == pytest.approx(-0.0233146e-9)
    assert figures["disable"]["fall"] == pytest.approx(0.0643488e-9)
    assert figures["enable_energy"]["rise"] == pytest.approx(-0.00115228e-12)
    assert figures["enable_energy"]["fall"] == pytest.approx(-0.0259335e-12)
    assert figures["z_capacitance"] == pytest.approx(0.00101049e-12)
    assert figures["vbias_capacitance"] == pytest.approx(0.00585152e-12)
    assert figures["vpbias_capacitance"] == pytest.approx(0.0143498e-12)
    assert figures["bias_capacitance"] == pytest.approx(0.0152137e-12)
    assert figures["bias_vpbias_capacitance"] == pytest.approx(0.0919918e-12)
    assert figures["leakage"]["A&ENB"] == pytest.approx(0.109617e-9)
    assert figures["leakage"]["!A&ENB"] == pytest.approx(0.111246e-9)
    assert figures["bias_leakage"] == pytest.approx(263097e-9)


LIBERTY_FAULTS = [
    ("time unit", 'time_unit : "1ns";', 'time_unit : "1ps";'),
    ("garbled delay", '"0.117287, 0.238384, 0.42024,', '"0.117287, 0.238384, 0.42O24,'),
    ("short row", '"0.117287, 0.238384, 0.42024, 0.724354, 1.33448"', '"0.117287, 0.238384, 0.42024, 0.724354"'),
    ("no disable arc", "timing_type : three_state_disable;", "timing_type : three_state_enable;"),
    ("no ENB power", 'related_pin : "ENB";\n        rise_power', 'related_pin : "A";\n        rise_power'),
    ("no leakage state", 'when : "A&ENB";', 'when : "A&!ENB";'),
    ("no VBIAS capacitance", "capacitance : 0.00585152;", ""),
    ("no VPBIAS capacitance", "capacitance : 0.0143498;", ""),
    ("no VPBIAS pin on the bias cell", "pin (VPBIAS) {\n      direction : output;", "pin (VP) {\n      direction : output;"),
    ("garbled VPBIAS capacitance of the bias cell", "capacitance : 0.0919918;", "capacitance : 0.09l9918;"),
    ("garbled leakage", "cell_leakage_power : 263097;", "cell_leakage_power : 26309?;"),
    ("truncated", 'internal_power () {\n        related_pin : "ENB";', None),
    ("no bias cell", "cell (zarcol_pfbias)", "cell (zarcol_other)"),
]


@pytest.mark.parametrize("name, old, new", LIBERTY_FAULTS)
def test_liberty_faults_fail(name, old, new):
    text = case("typ.lib")
    assert old in text
    print(f"Liberty with {name} must fail")
    with pytest.raises(SecondError):
        second.liberty_figures(text.replace(old, new, 1) if new is not None else text[:text.index(old)])


def test_liberty_point_off_the_grid_fails():
    print("a slew between grid points must fail")
    with pytest.raises(SecondError, match="grid point"):
        second.liberty_figures(case("typ.lib"), slew_ns=0.1)


# values.csv

def test_values_csv_reads():
    values = second.read_values_csv(case("values.csv"))
    print(f"values.csv: {values}")
    assert values == {"off_ua": [0.000466904, 0.000465252], "ibias_ua": [48.3214, 48.3233]}


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_unit.csv", "values_one.csv", "values_columns.csv"])
def test_values_csv_faults_fail(name):
    print(f"{name} must fail")
    with pytest.raises(SecondError):
        second.read_values_csv(case(name))


# runs that cannot start

def test_missing_netlists_fail(tmp_path):
    print("decks without extracted netlists must fail")
    with pytest.raises(SecondError, match="signoff extract"):
        second.a_to_z_deck(netlists=tmp_path)


def test_ngspice_error_fails():
    print("a deck that calls an unknown cell must fail")
    deck = second.header("broken deck") + "X1 a b no_such_cell\n" + second.control("op\necho \"bias = 1\"\n")
    with pytest.raises(SecondError):
        second.read_figures(second.run("broken", deck), ["bias"])


# second simulations at the typical corner

@pytest.fixture(scope="module")
def library():
    print(f"reading {LIBRARY.relative_to(ROOT)}")
    return second.liberty_figures(LIBRARY.read_text())


@pytest.fixture(scope="module")
def a_to_z_log():
    print("running the A to Z deck")
    return second.run("a_to_z", second.a_to_z_deck())


@pytest.fixture(scope="module")
def levels(a_to_z_log):
    found = second.a_to_z_levels(a_to_z_log)
    print(f"levels {found['low']:.4f} to {found['high']:.4f} V, tail {found['tail'] * 1e6:.2f} uA, "
          f"VBIAS {found['vbias']:.4f} V")
    return found


# Listed miss. With the loads on VPBIAS the typical A to Z rise and fall at 50 fF lie 10.9 ps apart in
# the second simulation, less than the 25.8 ps that their 3 percent bounds need to tell a swap, while
# both delays lie within their bounds. The 100 fF test below keeps the swap in view.
@pytest.mark.xfail(strict=True, raises=SecondError,
                   reason="listed miss: A to Z rise and fall at 50 fF lie too close to tell a swap")
def test_a_to_z_delays(library, a_to_z_log):
    rows = second.compare_a_to_z(library, a_to_z_log)
    show(rows)
    second.require(rows)


def test_a_to_z_delays_on_a_heavier_load():
    print(f"running the A to Z deck at {HEAVY_PF * 1e3:g} fF, where rise and fall lie far enough apart to tell a swap")
    log = second.run("a_to_z_heavy", second.a_to_z_deck(load_pf=HEAVY_PF))
    figures = second.liberty_figures(LIBRARY.read_text(), second.SLEW_NS, HEAVY_PF)
    rows = second.compare_a_to_z(figures, log, HEAVY_PF)
    show(rows)
    second.require(rows)


def test_disable_delays(library, levels):
    print("running the disable deck")
    rows = second.compare_disable(library, second.run("disable", second.disable_deck(levels)), levels)
    show(rows)
    second.require(rows)


def test_pin_capacitance(library, levels):
    print("running the capacitance deck")
    rows = second.compare_capacitance(library, second.run("capacitance", second.capacitance_deck(levels)))
    show(rows)
    second.require(rows)


def test_disabled_leakage(library):
    bias_log = None
    if VALUES.exists():
        print(f"reading {VALUES.relative_to(ROOT)}")
        currents = second.read_values_csv(VALUES.read_text())
    else:
        print("no values.csv from signoff run; running benches pfbuf_idd and pfbias_dc on the extracted netlists")
        bias_log = second.run("pfbias_dc", second.bench_deck("pfbias_dc"))
        currents = second.bench_currents(second.run("pfbuf_idd", second.bench_deck("pfbuf_idd")), bias_log)

    # values.csv holds the specification rows only, so the bias cell's own supply comes from its bench
    if bias_log is None:
        print("running bench pfbias_dc on the extracted netlists for the bias cell's supply current")
        currents["iref_ua"] = second.bias_supply(second.run("pfbias_dc", second.bench_deck("pfbias_dc")))
    print("running the input power deck of the disabled buffer")
    currents.update(second.input_power(second.run("inputs", second.inputs_deck())))
    rows = second.compare_leakage(library, currents)
    show(rows)
    second.require(rows)


def test_enable_energy(library, levels):
    print("running the enable energy deck")
    rows = second.compare_energy(library, second.run("energy", second.energy_deck(levels)), levels)
    show(rows)
    second.require(rows)


def test_a_to_z_load_slope_against_hand(levels):
    print("delay added by 50 fF more load against 0.69 (swing/I_tail) 50 fF, rise and fall")
    text = LIBRARY.read_text()
    near = second.liberty_figures(text, second.SLEW_NS, 0.05)["a_z"]
    far = second.liberty_figures(text, second.SLEW_NS, 0.1)["a_z"]
    estimate = second.hand_delay(levels, 0.1) - second.hand_delay(levels, 0.05)
    rows = [second.check_factor(f"A to Z {sense} from 50 to 100 fF", far[sense] - near[sense], estimate, 2)
            for sense in ("rise", "fall")]
    show(rows)
    second.require(rows)
