# Magic LEF writer tests

import os
import re
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lef")
SCRIPT = os.path.join(ROOT, "tools", "lef_write.sh")
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "GatPoly": (5, 0)}
PINS = {"Metal1": ((8, 2), (8, 25)), "Metal2": ((10, 2), (10, 25))}
BOUNDARY = (189, 4)



def build_gds(case, path, drop=()):
    """Write the GDS of a case description; lines whose first word is in drop are left out."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    with open(os.path.join(CASES, case)) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#") or words[0] in drop:
                continue
            kind, rest = words[0], words[1:]
            if kind == "cell":
                cell = layout.create_cell(rest[0])
            elif kind == "boundary":
                cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*map(float, rest)))
            elif kind == "rect":
                cell.shapes(layout.layer(*LAYERS[rest[0]])).insert(db.DBox(*map(float, rest[1:])))
            elif kind in ("pin", "text"):
                layer, name = rest[0], rest[1]
                box = db.DBox(*map(float, rest[2:]))
                pin, label = PINS[layer]
                if kind == "pin":
                    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
                    cell.shapes(layout.layer(*pin)).insert(box)
                center = box.center()
                cell.shapes(layout.layer(*label)).insert(db.DText(name, center.x, center.y))
            elif kind == "place":
                child = layout.cell(rest[0])
                cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(float(rest[1]), float(rest[2]))))
            else:
                raise ValueError(f"unknown line in {case}: {line}")
    layout.write(path)
    return path


def write_lef(tmp_path, cell, gds, cdl, name="run"):
    out = tmp_path / f"{name}.lef"
    env = dict(os.environ, CELL=cell, GDS=str(gds), OUT=str(out), CDL=str(cdl))
    result = subprocess.run([SCRIPT, str(tmp_path / name)], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out


def pin_block(text, name):
    found = re.search(rf"\n  PIN {name}\n(.*?)\n  END {name}\n", text, re.S)
    assert found, f"no pin {name}"
    return found.group(1)


def test_buffer_macro(tmp_path):
    gds = build_gds("buffer.txt", str(tmp_path / "buffer.gds"))
    result, out = write_lef(tmp_path, "zarcol_case_buf", gds, os.path.join(CASES, "buffer.cdl"))
    assert result.returncode == 0
    text = out.read_text()

    # macro header
    for line in ("MACRO zarcol_case_buf\n", "CLASS CORE ;", "SITE CoreSite ;", "SYMMETRY X Y ;",
                 "SIZE 2.400 BY 3.780 ;", "ORIGIN 0.000 0.000 ;"):
        assert line in text

    # pins in the subcircuit's order, with direction and use
    assert re.findall(r"\n  PIN (\S+)\n", text) == ["A", "Z", "VBIAS", "VDD", "VSS"]
    expected = {"A": ("INPUT", "SIGNAL"), "Z": ("OUTPUT", "SIGNAL"), "VBIAS": ("INPUT", "SIGNAL"),
                "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for name, (direction, use) in expected.items():
        block = pin_block(text, name)
        assert f"DIRECTION {direction} ;" in block
        assert f"USE {use} ;" in block
    assert "LAYER Metal2 ;\n        RECT 0.900 1.700 1.300 2.100 ;" in pin_block(text, "VBIAS")
    assert "RECT 0.000 3.560 2.400 4.000 ;" in pin_block(text, "VDD")

    # metal off the pins is an obstruction
    obstruction = re.search(r"\n  OBS\n(.*?)\n  END\n", text, re.S).group(1)
    assert "RECT 0.300 0.220 0.560 1.200 ;" in obstruction


def test_repeatable_without_paths(tmp_path):
    first_gds = build_gds("buffer.txt", str(tmp_path / "one.gds"))
    os.mkdir(tmp_path / "elsewhere")
    second_gds = build_gds("buffer.txt", str(tmp_path / "elsewhere" / "two.gds"))
    cdl = os.path.join(CASES, "buffer.cdl")
    first, first_out = write_lef(tmp_path, "zarcol_case_buf", first_gds, cdl, "first")
    second, second_out = write_lef(tmp_path, "zarcol_case_buf", second_gds, cdl, "second")
    assert first.returncode == 0 and second.returncode == 0
    assert first_out.read_bytes() == second_out.read_bytes()
    assert str(tmp_path) not in first_out.read_text()


def test_subcell_metal_in_obstruction(tmp_path):
    gds = build_gds("hier.txt", str(tmp_path / "hier.gds"))
    result, out = write_lef(tmp_path, "zarcol_case_hier", gds, os.path.join(CASES, "hier.cdl"))
    assert result.returncode == 0
    assert "RECT 1.100 1.000 1.300 2.500 ;" in out.read_text()


def test_missing_gds_fails(tmp_path):
    result, out = write_lef(tmp_path, "zarcol_case_buf", tmp_path / "none.gds",
                            os.path.join(CASES, "buffer.cdl"))
    assert result.returncode != 0 and "no GDS" in result.stderr
    assert not out.exists()


def test_missing_cell_fails(tmp_path):
    gds = build_gds("buffer.txt", str(tmp_path / "buffer.gds"))
    result, out = write_lef(tmp_path, "zarcol_case_hier", gds, os.path.join(CASES, "hier.cdl"))
    assert result.returncode != 0 and "no cell zarcol_case_hier" in result.stderr
    assert not out.exists()


def test_no_pins_fails(tmp_path):
    gds = build_gds("buffer.txt", str(tmp_path / "buffer.gds"), drop=("pin",))
    result, out = write_lef(tmp_path, "zarcol_case_buf", gds, os.path.join(CASES, "buffer.cdl"))
    assert result.returncode != 0 and "no pin labels" in result.stderr
    assert not out.exists()


def test_label_without_pin_shape_fails(tmp_path):
    gds = build_gds("text_only.txt", str(tmp_path / "text.gds"))
    result, out = write_lef(tmp_path, "zarcol_case_text", gds, os.path.join(CASES, "text_only.cdl"))
    assert result.returncode != 0 and "port A has no pin label" in result.stderr
    assert not out.exists()


def test_no_boundary_fails(tmp_path):
    gds = build_gds("buffer.txt", str(tmp_path / "buffer.gds"), drop=("boundary",))
    result, out = write_lef(tmp_path, "zarcol_case_buf", gds, os.path.join(CASES, "buffer.cdl"))
    assert result.returncode != 0 and "no prBoundary" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("cdl, message", [
    ("missing.cdl", "no netlist"),
    ("buffer_extra_port.cdl", "port EXTRA has no pin label"),
    ("buffer_missing_port.cdl", "pin VBIAS of the layout is not a port"),
    ("buffer_bad_pininfo.cdl", "bad *.PININFO entry Z:X"),
    ("buffer_no_pininfo.cdl", "*.PININFO of zarcol_case_buf lacks A Z VBIAS VDD VSS"),
    ("hier.cdl", "no .SUBCKT zarcol_case_buf"),
])
def test_netlist_mismatch_fails(tmp_path, cdl, message):
    gds = build_gds("buffer.txt", str(tmp_path / "buffer.gds"))
    result, out = write_lef(tmp_path, "zarcol_case_buf", gds, os.path.join(CASES, cdl))
    assert result.returncode != 0 and message in result.stderr
    assert not out.exists()


def test_unset_variable_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "CELL"}
    result = subprocess.run([SCRIPT, str(tmp_path / "run")], env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "CELL is not set" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is no stream file\n" * 20)
    result, out = write_lef(tmp_path, "zarcol_case_buf", gds, os.path.join(CASES, "buffer.cdl"))
    assert result.returncode != 0
    assert not out.exists()
