# column8 cell counts, bias nets and bus nets

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

PREFIX = "zarcol_"
INSTANCE = re.compile(r"^\s*(zarcol_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
ODB_LINE = re.compile(r"^COUNT (zarcol_\w+) (\d+)$")
ODB_END = "COUNT END"

BIAS_NETS = ("VBIAS", "VPBIAS")
BUS_NETS = ("bus0", "bus1", "bus2", "bus3")
BIAS_CELLS = ("zarcol_pfbias", "zarcol_pfbuf_t3_1", "zarcol_pfrx_1")
BUS_PINS = {("zarcol_pfbuf_t3_1", "Z"): 8, ("zarcol_pfkeep_1", "Z"): 1, ("zarcol_pfrx_1", "A"): 1}
NET_LINE = re.compile(r"^NETCHECK NET (\S+) (?:absent|wire (none|\d+\.\d+))$")
TERM_LINE = re.compile(r"^NETCHECK TERM (\S+) (\S+)$")
PIN_LINE = re.compile(r"^NETCHECK PIN (\S+) (\S+) (\S+) (\S+)$")
CELL_LINE = re.compile(r"^NETCHECK CELL (\S+) (zarcol_\w+) (\S+) (\S+)$")
NET_END = "NETCHECK END"

ODB_SCRIPT = """
import sys
import odb
from collections import Counter
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
chip = db.getChip()
if chip is None or chip.getBlock() is None:
    raise SystemExit("no block in " + sys.argv[1])
counts = Counter(inst.getMaster().getName() for inst in chip.getBlock().getInsts())
for master, count in sorted(counts.items()):
    if master.startswith("zarcol_"):
        print("COUNT", master, count)
print("COUNT END")

block = chip.getBlock()
micron = block.getDbUnitsPerMicron()
for name in sys.argv[2:]:
    net = block.findNet(name)
    if net is None:
        print("NETCHECK NET", name, "absent")
        continue
    wire = net.getWire()
    length = "none" if wire is None else "%.3f" % (wire.getLength() / micron)
    print("NETCHECK NET", name, "wire", length)
    for bterm in net.getBTerms():
        print("NETCHECK TERM", name, bterm.getName())
    for iterm in net.getITerms():
        print("NETCHECK PIN", name, iterm.getInst().getName(), iterm.getInst().getMaster().getName(),
              iterm.getMTerm().getName())
for inst in block.getInsts():
    master = inst.getMaster().getName()
    if not master.startswith("zarcol_"):
        continue
    for iterm in inst.getITerms():
        if iterm.getSigType() in ("POWER", "GROUND"):
            continue
        net = iterm.getNet()
        print("NETCHECK CELL", inst.getName(), master, iterm.getMTerm().getName(),
              "-" if net is None else net.getName())
print("NETCHECK END")
"""


class CountError(Exception):
    pass


def count_netlist(path):
    """Count zarcol_* instances in a Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"netlist {path} not found")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*module\s", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise CountError(f"netlist {path} holds no complete module")
    counts = Counter()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith(PREFIX):
            continue
        match = INSTANCE.match(line)
        if not match:
            raise CountError(f"netlist {path} line {number} not understood: {line.strip()}")
        counts[match.group(1)] += 1
    if not counts:
        raise CountError(f"netlist {path} holds no {PREFIX}* instance")
    return counts


def parse_odb_output(text, source):
    """Read the lines that the OpenROAD script prints."""
    counts = Counter()
    ended = False
    for line in text.splitlines():
        if not line.startswith("COUNT"):
            continue
        if line == ODB_END:
            ended = True
            continue
        match = ODB_LINE.match(line)
        if not match or ended:
            raise CountError(f"database {source}: line not understood: {line}")
        counts[match.group(1)] = int(match.group(2))
    if not ended:
        raise CountError(f"database {source}: the count script ended early")
    if not counts:
        raise CountError(f"database {source} holds no {PREFIX}* instance")
    return counts


class Net:
    """What the OpenROAD script found on one net."""

    def __init__(self, name, present=True, length=None):
        self.name = name
        self.present = present
        self.length = length
        self.terms = []
        self.pins = []


def parse_net_output(text, source):
    """Read the nets and the zarcol_* pins that the OpenROAD script prints."""
    nets = {}
    cells = []
    ended = False
    for line in text.splitlines():
        if not line.startswith("NETCHECK"):
            continue
        if ended:
            raise CountError(f"database {source}: line after the end of the net listing: {line}")
        if line == NET_END:
            ended = True
            continue

        # read a net, then its terminals and pins
        match = NET_LINE.match(line)
        if match:
            name, length = match.groups()
            if name in nets:
                raise CountError(f"database {source}: net {name} listed twice")
            present = line.split()[3] == "wire"
            nets[name] = Net(name, present, None if length in (None, "none") else float(length))
            continue
        match = TERM_LINE.match(line) or PIN_LINE.match(line)
        if match:
            net = nets.get(match.group(1))
            if net is None or not net.present:
                raise CountError(f"database {source}: pin of an unlisted net: {line}")
            if len(match.groups()) == 2:
                net.terms.append(match.group(2))
            else:
                net.pins.append(match.groups()[1:])
            continue
        match = CELL_LINE.match(line)
        if match:
            instance, master, pin, net = match.groups()
            cells.append((instance, master, pin, None if net == "-" else net))
            continue
        raise CountError(f"database {source}: line not understood: {line}")

    if not ended:
        raise CountError(f"database {source}: the net script ended early")
    for name in BIAS_NETS + BUS_NETS:
        if name not in nets:
            raise CountError(f"database {source}: net {name} not listed")
    if not cells:
        raise CountError(f"database {source}: no {PREFIX}* pin listed")
    return nets, cells


def bias_differences(net, cells):
    """Each way a bias net departs from one net on the bias pins only, as a message."""
    name = net.name
    messages = []
    if name not in net.terms:
        messages.append(f"{name}: block terminal {name} is not on the net")
    for term in sorted(set(net.terms) - {name}):
        messages.append(f"{name}: foreign block terminal {term}")
    for instance, master, pin in sorted(net.pins):
        if master not in BIAS_CELLS or pin != name:
            messages.append(f"{name}: foreign pin {instance}/{pin} of {master}")
    sources = sum(1 for _, master, pin in net.pins if master == "zarcol_pfbias" and pin == name)
    if sources != 1:
        messages.append(f"{name}: {sources} zarcol_pfbias {name} pins, expected 1")
    for instance, master, pin, on in sorted(cells, key=lambda cell: cell[:3]):
        if master in BIAS_CELLS and pin == name and on != name:
            where = "unconnected" if on is None else f"on net {on}"
            messages.append(f"{name}: {instance}/{pin} of {master} is {where}")
    return messages


def bus_differences(net):
    """Each way a bus net departs from eight drivers, one keeper and one receiver, as a message."""
    name = net.name
    messages = []
    for term in sorted(net.terms):
        messages.append(f"{name}: foreign block terminal {term}")
    for instance, master, pin in sorted(net.pins):
        if (master, pin) not in BUS_PINS:
            messages.append(f"{name}: foreign pin {instance}/{pin} of {master}")
    for (master, pin), expected in BUS_PINS.items():
        found = sum(1 for _, other, other_pin in net.pins if (other, other_pin) == (master, pin))
        if found != expected:
            messages.append(f"{name}: {found} {master} {pin} pins, expected {expected}")
    return messages


def net_differences(nets, cells):
    """Each fault of the bias and bus nets, as a message, in a fixed order."""
    messages = []
    for name in BIAS_NETS + BUS_NETS:
        net = nets[name]
        if not net.present:
            messages.append(f"{name}: net not found")
            continue
        if net.length is None:
            messages.append(f"{name}: no wires")
        elif net.length == 0:
            messages.append(f"{name}: wire of zero length")
        if name in BIAS_NETS:
            messages.extend(bias_differences(net, cells))
        else:
            messages.extend(bus_differences(net))

    # find bus pins off the bus nets
    for instance, master, pin, on in sorted(cells, key=lambda cell: cell[:3]):
        if (master, pin) in BUS_PINS and on not in BUS_NETS:
            where = "unconnected" if on is None else f"on net {on}"
            messages.append(f"{instance}/{pin} of {master} is {where}, not on a bus net")
    return messages


def net_table(nets):
    lines = [f"{'net':<7} {'wire um':>9}  {'terminal':<9} pins"]
    for name in BIAS_NETS + BUS_NETS:
        net = nets[name]
        if not net.present:
            lines.append(f"{name:<7} {'absent':>9}")
            continue
        length = "none" if net.length is None else f"{net.length:.1f}"
        terms = ",".join(sorted(net.terms)) or "-"
        kinds = Counter(f"{master}/{pin}" for _, master, pin in net.pins)
        pins = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items())) or "-"
        lines.append(f"{name:<7} {length:>9}  {terms:<9} {pins}")
    return "\n".join(lines)


def read_odb(path, openroad="openroad", timeout=300):
    """Run the count and net script on an OpenROAD database and return what it prints."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"database {path} not found")
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(ODB_SCRIPT)
    try:
        result = subprocess.run(
            [openroad, "-no_splash", "-no_init", "-exit", "-python", script.name, str(path), *BIAS_NETS, *BUS_NETS],
            capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CountError(f"{openroad} not found") from None
    except subprocess.TimeoutExpired:
        raise CountError(f"database {path}: openroad did not finish in {timeout} s") from None
    finally:
        os.unlink(script.name)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise CountError(f"database {path}: openroad exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def count_odb(path, openroad="openroad", timeout=300):
    """Count zarcol_* instances in an OpenROAD database."""
    return parse_odb_output(read_odb(path, openroad, timeout), path)


def differences(synthesised, routed):
    """Each cell whose counts differ, as a message."""
    messages = []
    for cell in sorted(set(synthesised) | set(routed)):
        if synthesised.get(cell, 0) != routed.get(cell, 0):
            messages.append(f"{cell}: {synthesised.get(cell, 0)} synthesised, {routed.get(cell, 0)} routed")
    return messages


def table(synthesised, routed):
    lines = [f"{'cell':<20} {'synthesised':>11} {'routed':>7}"]
    for cell in sorted(set(synthesised) | set(routed)):
        lines.append(f"{cell:<20} {synthesised.get(cell, 0):>11} {routed.get(cell, 0):>7}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare zarcol_* counts of a netlist and a routed database, and check its bias and bus nets")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--odb", required=True)
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    try:
        print(f"column8_counts: reading {args.netlist}", flush=True)
        synthesised = count_netlist(args.netlist)
        print(f"column8_counts: reading {args.odb}", flush=True)
        output = read_odb(args.odb, args.openroad)
        routed = parse_odb_output(output, args.odb)
        nets, cells = parse_net_output(output, args.odb)
    except CountError as error:
        print(f"column8_counts: FAIL: {error}")
        return 1

    # compare the instance counts
    print(table(synthesised, routed))
    missed = differences(synthesised, routed)
    for message in missed:
        print(f"column8_counts: FAIL: {message}")
    if not missed:
        print(f"column8_counts: PASS: {sum(routed.values())} {PREFIX}* instances in both")

    # check the bias and bus nets
    print(net_table(nets))
    faults = net_differences(nets, cells)
    for message in faults:
        print(f"column8_counts: FAIL: {message}")
    if not faults:
        print(f"column8_counts: PASS: {', '.join(BIAS_NETS)} and {', '.join(BUS_NETS)} connected and routed")
    return 1 if missed or faults else 0


if __name__ == "__main__":
    sys.exit(main())
