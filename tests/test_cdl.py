# CDL reader tests

from pathlib import Path

import pytest

from zarcol import cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cdl"
CELLS = ["zarcol_pfbuf_t3_1", "zarcol_pfbias"]


@pytest.mark.parametrize("name", CELLS)
def test_real_cell_reads(name):
    cell = cdl.read_cell(ROOT / "cells" / name / f"{name}.cdl")
    assert cell.name == name
    assert set(cell.directions) == set(cell.ports)
    assert {"VDD", "VSS"} <= set(cell.ports)
    for device in cell.devices:
        assert device.w > 0 and device.l > 0
        assert set(device.nets) <= set(cell.nets)


def test_buffer_keeps_schematic_names():
    cell = cdl.read_cell(ROOT / "cells" / "zarcol_pfbuf_t3_1" / "zarcol_pfbuf_t3_1.cdl")
    assert cell.ports == ("A", "ENB", "Z", "VBIAS", "VPBIAS", "VDD", "VSS")
    names = {device.name for device in cell.devices}
    assert names == {"MN1", "MN2", "MP3", "MP4", "MN7", "MN5", "MP6", "MP8", "MN8"}
    assert cell.device("MP3").gate == "VPBIAS"
    assert cell.device("MN5").gate == "VBIAS"
    assert {"nx", "q", "tail", "src", "en"} <= set(cell.nets)


@pytest.mark.parametrize("name", CELLS)
def test_real_cell_circuit(name):
    cell = cdl.read_cell(ROOT / "cells" / name / f"{name}.cdl")
    circuit = cdl.circuit(cell)
    fingers = sum(device.m * getattr(device, "ng", 1) for device in cell.devices)
    assert len(list(circuit.instances)) == fingers
    assert {port.name for port in circuit.ports} == set(cell.ports)
    assert {net.name for net in circuit.nets} == set(cell.nets)


def test_continuations_and_suffixes():
    cell = cdl.read_cell(CASES / "continued.cdl")
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert cell.directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    nmos = cell.device("MN1")
    assert (nmos.w, nmos.l, nmos.m, nmos.ng) == (0.74, 0.13, 2, 2)
    assert nmos.finger_w == pytest.approx(0.37)
    pmos = cell.device("MP1")
    assert (pmos.w, pmos.l) == (1.12, 0.13)
    resistor = cell.device("XR1")
    assert (resistor.plus, resistor.minus, resistor.body) == ("VDD", "Y", "VSS")
    assert (resistor.w, resistor.l, resistor.b, resistor.ps) == (0.5, 2.2, 0, 0.18)
    names = sorted(instance.name for instance in cdl.circuit(cell).instances)
    assert names == ["MN1.1.1", "MN1.1.2", "MN1.2.1", "MN1.2.2", "MP1", "XR1"]


def test_two_cells_by_name():
    cells = cdl.read(CASES / "two_cells.cdl")
    assert list(cells) == ["first", "second"]
    assert cdl.read_cell(CASES / "two_cells.cdl", "second").device("MN1").l == 0.5
    with pytest.raises(cdl.CdlError, match="no .SUBCKT third"):
        cdl.read_cell(CASES / "two_cells.cdl", "third")


@pytest.mark.parametrize("text, value", [
    ("130n", 130e-9), ("2.2u", 2.2e-6), ("1e-6", 1e-6), ("0.5U", 0.5e-6),
    ("1meg", 1e6), ("3m", 3e-3), ("10", 10.0), (".5p", 0.5e-12), ("-2k", -2e3),
])
def test_number(text, value):
    assert cdl.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "2.2x", "1.2.3", "2uu", "w"])
def test_bad_number(text):
    with pytest.raises(ValueError):
        cdl.number(text)


@pytest.mark.parametrize("case, message", [
    ("unknown_element", "line 3: unknown element C1"),
    ("missing_parameter", "line 3: MN1 lacks parameter l"),
    ("bad_number", "line 3: MN1 w: bad number '1x'"),
    ("unknown_model", "line 3: MN1 uses unknown model nokit_nmos"),
    ("no_ends", "line 1: .SUBCKT bad has no .ENDS"),
    ("ends_alone", "line 1: .ENDS without .SUBCKT"),
    ("outside", "line 1: device MN1 outside a .SUBCKT"),
    ("undeclared_pin", "line 2: \\*.PININFO names Y, which is not a port of bad"),
    ("missing_pininfo", "line 1: \\*.PININFO of bad lacks Y"),
    ("bad_direction", "line 2: bad \\*.PININFO entry A:X"),
    ("duplicate_device", "line 4: device MN1 defined twice"),
    ("unknown_parameter", "line 3: unknown parameter nf on MN1"),
    ("wrong_terminals", "line 3: MN1 needs drain, gate, source, bulk and a model"),
    ("leading_continuation", "line 1: continuation line with nothing to continue"),
    ("wrong_ends", "line 4: .ENDS other closes .SUBCKT bad"),
    ("nested", "line 3: .SUBCKT inside .SUBCKT bad"),
    ("fractional_fingers", "line 3: MN1 ng = 1.5 is not a whole number"),
    ("zero_width", "line 3: MN1 w = 0 is not positive"),
    ("empty_cell", "line 1: .SUBCKT bad holds no device"),
    ("no_subckt", "no .SUBCKT found"),
    ("unsupported_statement", "line 3: unsupported statement .PARAM"),
    ("binary", "not a text file"),
])
def test_garbled_file_fails(case, message):
    print(f"reading {case}.cdl")
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(CASES / f"{case}.cdl")


def test_missing_file_fails():
    with pytest.raises(cdl.CdlError, match="no such file"):
        cdl.read(CASES / "absent.cdl")


def test_error_names_the_file():
    with pytest.raises(cdl.CdlError, match="unknown_model.cdl: line 3"):
        cdl.read(CASES / "unknown_model.cdl")
