"""zarcol_* counts of column8's netlist and routed database"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from tools.column8_counts import (CountError, count_netlist, count_odb, differences, main, net_differences,
                                  parse_net_output, parse_odb_output)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column8"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH_LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SYNTH = {"zarcol_pfbias": 1, "zarcol_pfbuf_t3_1": 2, "zarcol_pfrx_1": 1}


def build_odb(def_text, folder):
    """Write a database from a DEF placement of the own and kit cells."""
    placement = folder / "routed.def"
    placement.write_text(def_text)
    database = folder / "routed.odb"
    script = folder / "build.tcl"
    lefs = [TECH_LEF, KIT_LEF] + sorted((ROOT / "views" / "lef").glob("zarcol_*.lef"))
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs)
                      + f"read_def {placement}\nwrite_db {database}\n")
    result = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return database


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    return build_odb((CASES / "routed.def").read_text(), tmp_path_factory.mktemp("routed"))


def test_netlist_counts():
    assert count_netlist(CASES / "synth.v") == SYNTH


def test_netlist_with_an_unread_line_fails():
    with pytest.raises(CountError, match=r"line \d+ not understood: zarcol_pfrx_1 = u_rx;"):
        count_netlist(CASES / "garbled.v")


def test_truncated_netlist_fails():
    with pytest.raises(CountError, match="no complete module"):
        count_netlist(CASES / "truncated.v")


def test_netlist_without_own_cells_fails():
    with pytest.raises(CountError, match="no zarcol_\\* instance"):
        count_netlist(CASES / "kit_only.v")


def test_missing_netlist_fails():
    with pytest.raises(CountError, match="not found"):
        count_netlist(CASES / "absent.v")


def test_one_fewer_differs_in_both_orders():
    assert differences({"zarcol_pfrx_1": 4}, {"zarcol_pfrx_1": 3}) == ["zarcol_pfrx_1: 4 synthesised, 3 routed"]
    assert differences({"zarcol_pfrx_1": 3}, {"zarcol_pfrx_1": 4}) == ["zarcol_pfrx_1: 3 synthesised, 4 routed"]


def test_a_cell_on_one_side_differs_in_both_orders():
    both = {"zarcol_pfbias": 1}
    assert differences(both | {"zarcol_pfkeep_1": 4}, both) == ["zarcol_pfkeep_1: 4 synthesised, 0 routed"]
    assert differences(both, both | {"zarcol_pfkeep_1": 4}) == ["zarcol_pfkeep_1: 0 synthesised, 4 routed"]


def test_equal_counts_do_not_differ():
    assert differences(SYNTH, dict(SYNTH)) == []


def test_odb_output_is_read():
    text = "[INFO ODB-0227] noise\nCOUNT zarcol_pfbias 1\nCOUNT zarcol_pfrx_1 4\nCOUNT END\n"
    assert parse_odb_output(text, "x.odb") == {"zarcol_pfbias": 1, "zarcol_pfrx_1": 4}


@pytest.mark.parametrize("text, message", [
    ("COUNT zarcol_pfrx_1 four\nCOUNT END\n", "line not understood"),
    ("COUNT zarcol_pfrx_1 4\n", "ended early"),
    ("COUNT END\n", "no zarcol_\\* instance"),
    ("", "ended early"),
])
def test_garbled_odb_output_fails(text, message):
    with pytest.raises(CountError, match=message):
        parse_odb_output(text, "x.odb")


def test_routed_database_counts(routed):
    assert count_odb(routed) == SYNTH


def test_equal_counts_pass(routed, capsys):
    assert main(["--netlist", str(CASES / "synth.v"), "--odb", str(routed)]) == 1
    out = capsys.readouterr().out
    assert "PASS: 4 zarcol_* instances in both" in out
    missing = [f"{name}: net not found" for name in ("VBIAS", "VPBIAS", "bus0", "bus1", "bus2", "bus3")]
    loose = [f"{pin} is unconnected, not on a bus net" for pin in (
        "g_pixel\\[0\\].u_driver/Z of zarcol_pfbuf_t3_1", "g_pixel\\[1\\].u_driver/Z of zarcol_pfbuf_t3_1",
        "u_rx/A of zarcol_pfrx_1")]
    assert [line for line in out.splitlines() if "FAIL" in line] == [
        f"column8_counts: FAIL: {message}" for message in missing + loose]


def test_a_lost_buffer_fails(tmp_path, capsys):
    text = (CASES / "routed.def").read_text()
    text = text.replace("COMPONENTS 5 ;", "COMPONENTS 4 ;")
    text = "".join(line for line in text.splitlines(True) if "g_pixel\\[1\\]" not in line)
    database = build_odb(text, tmp_path)
    assert main(["--netlist", str(CASES / "synth.v"), "--odb", str(database)]) == 1
    assert "FAIL: zarcol_pfbuf_t3_1: 2 synthesised, 1 routed" in capsys.readouterr().out


def test_an_added_buffer_fails(routed, tmp_path, capsys):
    text = (CASES / "synth.v").read_text()
    start = text.index("  zarcol_pfbuf_t3_1 \\g_pixel[1]")
    end = text.index(");", start) + 3
    extra = text[start:end].replace("g_pixel[1]", "g_pixel[2]")
    netlist = tmp_path / "synth.v"
    netlist.write_text(text[:end] + extra + text[end:])
    assert main(["--netlist", str(netlist), "--odb", str(routed)]) == 1
    assert "FAIL: zarcol_pfbuf_t3_1: 3 synthesised, 2 routed" in capsys.readouterr().out


def test_garbled_database_fails():
    with pytest.raises(CountError, match="openroad exited with"):
        count_odb(CASES / "garbled.odb")


def test_missing_database_fails(capsys):
    assert main(["--netlist", str(CASES / "synth.v"), "--odb", str(CASES / "absent.odb")]) == 1
    assert "FAIL: database" in capsys.readouterr().out


def test_missing_openroad_fails(routed):
    with pytest.raises(CountError, match="not found"):
        count_odb(routed, openroad="/nonexistent/openroad")


# Bias and bus nets

DRIVERS = [f"g_pixel\\[{pixel}\\].u_pixel.g_driver\\[{bit}\\].u_driver" for pixel in range(8) for bit in range(4)]
SLICE = {"zarcol_pfbias": 1, "zarcol_pfbuf_t3_1": 32, "zarcol_pfkeep_1": 4, "zarcol_pfrx_1": 4}


def slice_def(routed_nets=("VBIAS", "VPBIAS", "bus0", "bus1", "bus2", "bus3")):
    """DEF of the slice's own cells on their bias and bus nets, with one wire on each routed net."""
    components = [("u_bias", "zarcol_pfbias"), ("u_tie", "sg13g2_tiehi")]
    components += [(name, "zarcol_pfbuf_t3_1") for name in DRIVERS]
    components += [(f"u_keep{bit}", "zarcol_pfkeep_1") for bit in range(4)]
    components += [(f"u_rx{bit}", "zarcol_pfrx_1") for bit in range(4)]
    placed = [f"    - {name} {master} + PLACED ( {5000 * (number % 10)} {3780 * (number // 10)} ) N ;\n"
              for number, (name, master) in enumerate(components)]

    # pins of each net
    users = {}
    for name in ("VBIAS", "VPBIAS"):
        users[name] = ([f"PIN {name}", f"u_bias {name}"] + [f"{driver} {name}" for driver in DRIVERS]
                       + [f"u_rx{bit} {name}" for bit in range(4)])
    for bit in range(4):
        users[f"bus{bit}"] = ([f"{driver} Z" for driver in DRIVERS[bit::4]]
                              + [f"u_keep{bit} Z", f"u_rx{bit} A"])
    nets = []
    for name, pins in users.items():
        route = f"\n      + ROUTED Metal2 ( 0 1890 ) ( 40000 1890 )" if name in routed_nets else ""
        nets.append(f"    - {name} " + " ".join(f"( {pin} )" for pin in pins) + f" + USE SIGNAL{route} ;\n")

    return ("VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN column8 ;\n"
            "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 50000 30240 ) ;\n"
            f"COMPONENTS {len(placed)} ;\n" + "".join(placed) + "END COMPONENTS\n"
            "PINS 2 ;\n"
            "    - VBIAS + NET VBIAS + DIRECTION INOUT + USE SIGNAL ;\n"
            "    - VPBIAS + NET VPBIAS + DIRECTION INOUT + USE SIGNAL ;\n"
            "END PINS\n"
            f"NETS {len(nets)} ;\n" + "".join(nets) + "END NETS\nEND DESIGN\n")


def slice_netlist(folder):
    """Write a netlist with the own cells of the slice in the form that Yosys writes."""
    lines = ["module column8(VBIAS, VPBIAS);"]
    for master, count in SLICE.items():
        lines += [f"  {master} \\u_{master}_{number}  (\n  );" for number in range(count)]
    netlist = folder / "slice.v"
    netlist.write_text("\n".join(lines + ["endmodule", ""]))
    return netlist


def test_slice_passes(tmp_path, capsys):
    database = build_odb(slice_def(), tmp_path)
    assert main(["--netlist", str(slice_netlist(tmp_path)), "--odb", str(database)]) == 0
    out = capsys.readouterr().out
    assert "PASS: 41 zarcol_* instances in both" in out
    assert "PASS: VBIAS, VPBIAS and bus0, bus1, bus2, bus3 connected and routed" in out
    assert "bus2         40.0  -         8 zarcol_pfbuf_t3_1/Z, 1 zarcol_pfkeep_1/Z, 1 zarcol_pfrx_1/A" in out


def test_slice_with_an_unrouted_net_fails(tmp_path, capsys):
    database = build_odb(slice_def(routed_nets=("VBIAS", "VPBIAS", "bus0", "bus2", "bus3")), tmp_path)
    assert main(["--netlist", str(slice_netlist(tmp_path)), "--odb", str(database)]) == 1
    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if "FAIL" in line] == ["column8_counts: FAIL: bus1: no wires"]


# Canned output of the OpenROAD script on the routed slice

GOOD = (CASES / "nets_good.txt").read_text()
NETS = ("VBIAS", "VPBIAS", "bus0", "bus1", "bus2", "bus3")
DRIVER = re.compile(r"^NETCHECK PIN (\S+) (\S+) zarcol_pfbuf_t3_1 Z$", re.M)


def edit(text, old, new):
    """Replace a line that must be there exactly once."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


def remove_pin(text, net, instance, master, pin):
    return edit(text, f"NETCHECK PIN {net} {instance} {master} {pin}\n", "")


def add_pin(text, net, instance, master, pin):
    """List one more pin under a net, just below its NET line."""
    header = re.search(rf"^NETCHECK NET {net} .*\n", text, re.M).group(0)
    return edit(text, header, header + f"NETCHECK PIN {net} {instance} {master} {pin}\n")


def reconnect(text, instance, master, pin, old, new):
    """Move a pin to another net, to a net outside the listing, or to none with '-'."""
    if old != "-":
        text = remove_pin(text, old, instance, master, pin)
    if new in NETS:
        text = add_pin(text, new, instance, master, pin)
    cell = f"NETCHECK CELL {instance} {master} {pin}"
    return edit(text, f"{cell} {old}\n", f"{cell} {new}\n")


def faults(text):
    return net_differences(*parse_net_output(text, "case"))


def driver_on(text, bus):
    return next(instance for net, instance in DRIVER.findall(text) if net == bus)


def swap_order(text):
    """List the nets last to first and the cells last to first."""
    lines = text.splitlines(True)
    blocks = []
    for line in lines:
        if line.startswith("NETCHECK NET"):
            blocks.append([])
        if line.startswith(("NETCHECK NET", "NETCHECK TERM", "NETCHECK PIN")):
            blocks[-1].append(line)
    cells = [line for line in lines if line.startswith("NETCHECK CELL")]
    rest = [line for line in lines if not line.startswith("NETCHECK")]
    return "".join(rest + [line for block in reversed(blocks) for line in block] + cells[::-1] + ["NETCHECK END\n"])


def test_good_nets_pass():
    nets, cells = parse_net_output(GOOD, "case")
    assert net_differences(nets, cells) == []
    assert [len(nets[name].pins) for name in NETS] == [37, 37, 10, 10, 10, 10]


def test_bias_net_missing_one_buffer_pin_fails():
    driver = driver_on(GOOD, "bus2")
    text = reconnect(GOOD, driver, "zarcol_pfbuf_t3_1", "VBIAS", "VBIAS", "-")
    assert faults(text) == [f"VBIAS: {driver}/VBIAS of zarcol_pfbuf_t3_1 is unconnected"]


def test_bias_net_split_in_two_fails():
    text = reconnect(GOOD, "u_rx3", "zarcol_pfrx_1", "VPBIAS", "VPBIAS", "net17")
    assert faults(text) == ["VPBIAS: u_rx3/VPBIAS of zarcol_pfrx_1 is on net net17"]


def test_bias_net_with_a_foreign_pin_fails():
    text = add_pin(GOOD, "VBIAS", "u_tie", "sg13g2_tiehi", "L_HI")
    assert faults(text) == ["VBIAS: foreign pin u_tie/L_HI of sg13g2_tiehi"]


def test_bias_pin_on_the_other_bias_net_fails():
    text = reconnect(GOOD, "u_rx0", "zarcol_pfrx_1", "VPBIAS", "VPBIAS", "VBIAS")
    assert faults(text) == ["VBIAS: foreign pin u_rx0/VPBIAS of zarcol_pfrx_1",
                            "VPBIAS: u_rx0/VPBIAS of zarcol_pfrx_1 is on net VBIAS"]


def test_bias_net_without_its_block_terminal_fails():
    text = edit(GOOD, "NETCHECK TERM VPBIAS VPBIAS\n", "NETCHECK TERM VPBIAS VBIAS_1\n")
    assert faults(text) == ["VPBIAS: block terminal VPBIAS is not on the net", "VPBIAS: foreign block terminal VBIAS_1"]


def test_bias_net_without_its_source_fails():
    text = reconnect(GOOD, "u_bias", "zarcol_pfbias", "VBIAS", "VBIAS", "-")
    assert faults(text) == ["VBIAS: 0 zarcol_pfbias VBIAS pins, expected 1",
                            "VBIAS: u_bias/VBIAS of zarcol_pfbias is unconnected"]


@pytest.mark.parametrize("source, target", [("bus1", "bus0"), ("bus0", "bus1")])
def test_bus_net_with_nine_drivers_fails_in_both_orders(source, target):
    text = reconnect(GOOD, driver_on(GOOD, source), "zarcol_pfbuf_t3_1", "Z", source, target)
    assert faults(text) == [f"{name}: {count} zarcol_pfbuf_t3_1 Z pins, expected 8"
                            for name, count in sorted([(target, 9), (source, 7)])]


def test_bus_net_with_a_foreign_driver_fails():
    text = add_pin(GOOD, "bus3", "u_hold", "sg13g2_buf_1", "X")
    assert faults(text) == ["bus3: foreign pin u_hold/X of sg13g2_buf_1"]


def test_bus_net_with_its_keeper_on_another_net_fails():
    text = reconnect(GOOD, "u_keep0", "zarcol_pfkeep_1", "Z", "bus0", "net42")
    assert faults(text) == ["bus0: 0 zarcol_pfkeep_1 Z pins, expected 1",
                            "u_keep0/Z of zarcol_pfkeep_1 is on net net42, not on a bus net"]


@pytest.mark.parametrize("source, target", [("bus2", "bus3"), ("bus3", "bus2")])
def test_keeper_on_the_next_bus_net_fails_in_both_orders(source, target):
    text = reconnect(GOOD, f"u_keep{source[-1]}", "zarcol_pfkeep_1", "Z", source, target)
    assert faults(text) == [f"{name}: {count} zarcol_pfkeep_1 Z pins, expected 1"
                            for name, count in sorted([(target, 2), (source, 0)])]


def test_unconnected_receiver_input_fails():
    text = reconnect(GOOD, "u_rx1", "zarcol_pfrx_1", "A", "bus1", "-")
    assert faults(text) == ["bus1: 0 zarcol_pfrx_1 A pins, expected 1",
                            "u_rx1/A of zarcol_pfrx_1 is unconnected, not on a bus net"]


@pytest.mark.parametrize("name", ["VBIAS", "bus2"])
def test_net_without_wires_fails(name):
    text = re.sub(rf"^NETCHECK NET {name} wire \S+$", f"NETCHECK NET {name} wire none", GOOD, flags=re.M)
    assert text != GOOD
    assert faults(text) == [f"{name}: no wires"]


def test_net_with_an_empty_wire_fails():
    text = re.sub(r"^NETCHECK NET bus3 wire \S+$", "NETCHECK NET bus3 wire 0.000", GOOD, flags=re.M)
    assert faults(text) == ["bus3: wire of zero length"]


def test_missing_net_fails():
    text = re.sub(r"^NETCHECK (NET|TERM|PIN) VPBIAS .*\n", "", GOOD, flags=re.M)
    text = edit(text, "NETCHECK NET bus0 ", "NETCHECK NET VPBIAS absent\nNETCHECK NET bus0 ")
    assert "VPBIAS: net not found" in faults(text)


def test_swapped_order_gives_the_same_result():
    assert swap_order(GOOD) != GOOD
    assert faults(swap_order(GOOD)) == []
    nine = reconnect(GOOD, driver_on(GOOD, "bus1"), "zarcol_pfbuf_t3_1", "Z", "bus1", "bus0")
    assert faults(swap_order(nine)) == faults(nine) == [
        "bus0: 9 zarcol_pfbuf_t3_1 Z pins, expected 8", "bus1: 7 zarcol_pfbuf_t3_1 Z pins, expected 8"]


def test_garbled_net_listing_fails():
    with pytest.raises(CountError, match=r"line not understood: NETCHECK PIN VBIAS u_bias zarcol_pfbias$"):
        parse_net_output((CASES / "nets_garbled.txt").read_text(), "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("NETCHECK END\n", ""), "ended early"),
    (lambda text: text + "NETCHECK NET bus4 wire 1.000\n", "line after the end"),
    (lambda text: re.sub(r"^NETCHECK (NET|TERM|PIN) bus3 .*\n", "", text, flags=re.M), "net bus3 not listed"),
    (lambda text: text.replace("NETCHECK NET bus0 ", "NETCHECK NET bus1 wire 1.000\nNETCHECK NET bus0 ", 1),
     "net bus1 listed twice"),
    (lambda text: re.sub(r"^NETCHECK NET bus1 .*\n", "", text, flags=re.M), "pin of an unlisted net"),
    (lambda text: re.sub(r"^NETCHECK CELL .*\n", "", text, flags=re.M), "no zarcol_\\* pin listed"),
    (lambda text: text.replace("NETCHECK NET VBIAS wire ", "NETCHECK NET VBIAS wire long"), "line not understood"),
    (lambda text: "", "ended early"),
])
def test_broken_net_listing_fails(change, message):
    with pytest.raises(CountError, match=message):
        parse_net_output(change(GOOD), "case")


def test_count_listing_alone_fails():
    with pytest.raises(CountError, match="the net script ended early"):
        parse_net_output("COUNT zarcol_pfbias 1\nCOUNT END\n", "case")


def test_garbled_listing_fails_the_run(monkeypatch, capsys):
    monkeypatch.setattr("tools.column8_counts.read_odb", lambda *args: (CASES / "nets_garbled.txt").read_text())
    assert main(["--netlist", str(CASES / "synth.v"), "--odb", "case.odb"]) == 1
    out = capsys.readouterr().out
    assert "FAIL: database case.odb: line not understood: NETCHECK PIN VBIAS u_bias zarcol_pfbias" in out
