"""Replica loop phase margin"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BIAS = "zarcol_pfbias"
BUFFER = "zarcol_pfbuf_t3_1"
OPENED = "zarcol_pfbias_opened"
BREAK = "loop_gate"
COUNTS = (1, 64)
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"error|aborted|failed|too small|singular|not found|unknown subckt", re.IGNORECASE)
UNITY_SPREAD = 0.01


class LoopError(Exception):
    pass


# netlist
def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_span(lines, name):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            if start is not None:
                raise LoopError(f"the netlist defines {name} twice")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise LoopError(f"the netlist has no complete subcircuit {name}")
    return start, end


def replica_load(lines, start, end):
    """Indices of the PMOS devices in the bias cell with gate VPBIAS and a drain or source on rload.

    The replica may be drawn as parallel devices (MPR has m=2), so several are taken as one load as
    long as they share their other diffusion and their bulk.
    """
    found, joins = [], set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or "pmos" not in words[5].lower():
            continue
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        if gate == "vpbias" and "rload" in (drain, source):
            found.append(index)
            joins.add((source if drain == "rload" else drain, bulk))
    names = ", ".join(lines[index].split()[0] for index in found)
    if not found:
        raise LoopError("the bias cell has no replica load, a PMOS with gate VPBIAS and drain rload")
    if len(joins) > 1:
        raise LoopError(f"the bias cell has {len(joins)} replica loads, PMOS devices with gate VPBIAS and drain "
                        f"rload that are not in parallel ({names})")
    return found


def open_loop(text):
    """The netlist with the replica load's gate moved to a new port, in a subcircuit of its own name."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, BIAS)
    if any(BREAK in line.lower().split() for line in lines[start:end]):
        raise LoopError(f"the bias cell already has a net {BREAK}")
    loads = replica_load(lines, start, end)

    for index in loads:
        words = lines[index].split()
        words[2] = BREAK
        lines[index] = " ".join(words)
    header = lines[start].split()
    lines[start] = " ".join([header[0], OPENED, *header[2:], BREAK])
    lines[end] = ".ends " + OPENED
    return "\n".join(lines) + "\n", [lines[index].split()[0] for index in loads]


# deck
def circuit(count):
    """The opened bias cell, one enabled buffer on the bus and count - 1 disabled ones."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Venb enb 0 0",
        "Voff off 0 {vdd}",
        "Va a 0 0",
        f"Xbias vbias vpbias vdd 0 {BREAK} {OPENED}",
        f"Xon a enb z vbias vpbias vdd 0 {BUFFER}",
        *(f"Xoff{index} a off z vbias vpbias vdd 0 {BUFFER}" for index in range(1, count)),
        "Cz z 0 50f",
    ]
    return "\n".join(lines)


def ac_deck(count, header, cells):
    return f"""* Replica loop gain, {count} of zarcol_pfbuf_t3_1 on the bias
.include {header}
.include {cells}
{circuit(count)}

* close the loop at DC only and drive the gate through 1T
Lbreak vpbias {BREAK} 1T
Cbreak {BREAK} drive 1T
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 10 100G

* loop gain from MPR's gate back to VPBIAS
let gain = -v(vpbias) / v({BREAK})
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac low_gain_db find gain_db at=10
meas ac low_phase_deg find phase_deg at=10
meas ac high_gain_db find gain_db at=100G
meas ac ugf_first when gain_db=0 fall=1
meas ac ugf_last when gain_db=0 fall=last
meas ac unity_phase_deg find phase_deg when gain_db=0 fall=1
.endc

.end
"""


# results
def read_values(text, names):
    """Values printed as 'name = number', each exactly once; any ngspice failure voids them."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise LoopError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise LoopError(f"{name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise LoopError(f"{name} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise LoopError(f"{name} is not finite: {match.group(2)}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"not printed: {' '.join(missing)}")
    return found


def margin(text):
    """Phase margin in degrees and unity-gain frequency in Hz from one AC log."""
    values = read_values(text, ["low_gain_db", "low_phase_deg", "high_gain_db", "ugf_first", "ugf_last",
                                "unity_phase_deg"])
    if values["low_gain_db"] <= 0:
        raise LoopError(f"the loop gain is {values['low_gain_db']:.1f} dB at 10 Hz, so it never crosses unity")
    if abs(values["low_phase_deg"]) >= 90:
        raise LoopError(f"the loop gain has a phase of {values['low_phase_deg']:.1f} deg at 10 Hz, "
                        f"so the feedback is not negative")
    if values["high_gain_db"] >= 0:
        raise LoopError(f"the loop gain is {values['high_gain_db']:.1f} dB at 100 GHz, above unity again")
    if abs(values["ugf_last"] / values["ugf_first"] - 1) > UNITY_SPREAD:
        raise LoopError(f"the loop gain falls through unity at {values['ugf_first']:.4g} Hz "
                        f"and again at {values['ugf_last']:.4g} Hz")
    return 180 + values["unity_phase_deg"], values["ugf_first"]


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode} on {name}, see {folder / (name + '.log')}")
    return text


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"loop_pm: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        opened, devices = open_loop(netlist.read_text())
        (folder / "opened.spice").write_text(opened)
        print(f"loop_pm: opened the loop at the gate of {' '.join(devices)}")
        results = {}
        for count in COUNTS:
            print(f"loop_pm: running AC with {count} buffer" + "s" * (count > 1))
            text = ngspice(folder, f"loop_ac_{count}", ac_deck(count, header, folder / "opened.spice"))
            results[count] = margin(text)
    except (LoopError, OSError) as error:
        print(f"loop_pm: {error}", file=sys.stderr)
        return 1

    for count, (phase_margin, ugf) in results.items():
        print(f"pm_{count}_deg = {phase_margin:.3f}")
        print(f"ugf_{count}_mhz = {ugf / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
