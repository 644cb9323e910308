"""Review probes"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {
    "typ_1p20V_25C": ("tt", 25, 1.2, "typ"),
    "slow_1p08V_125C": ("ss", 125, 1.08, "wcs"),
    "fast_1p32V_m40C": ("ff", -40, 1.32, "bcs"),
}
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class ProbeError(Exception):
    pass


def read_measures(text, names):
    """Values printed as 'name = number'; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ProbeError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ProbeError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ProbeError(f"not printed: {' '.join(missing)}")
    return found


def read_sweep(text):
    """Two columns of numbers, as ngspice's wrdata writes them."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ProbeError(f"line {number} has {len(words)} columns, not 2")
        try:
            points.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ProbeError(f"line {number} is not numeric: {line.strip()}") from None
    return points


def knee(points, first, second, tolerance):
    """Lowest x from which y stays within tolerance below the line through y(first) and y(second)."""
    points = sorted(points)
    if len(points) < 5:
        raise ProbeError(f"{len(points)} sweep points are too few")

    def at(x):
        near = [point for point in points if abs(point[0] - x) < 1e-9]
        if not near:
            raise ProbeError(f"the sweep has no point at {x}")
        return near[0][1]

    slope = (at(second) - at(first)) / (second - first)
    found = None
    for x, y in reversed(points):
        if x > second:
            continue
        if at(first) + slope * (x - first) - y > tolerance:
            break
        found = x
    if found is None:
        raise ProbeError("the sweep leaves the line at its top point")
    return found


def subcircuits(run):
    """Copy the CDLs as ngspice subcircuits that call the kit's devices."""
    for cell in ("zarcol_pfbuf_t3_1", "zarcol_pfbias"):
        text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
        (run / f"{cell}.sp").write_text(re.sub(r"(?m)^M", "XM", text))


def ngspice(run, name, deck):
    (run / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True,
                            env=environment)
    (run / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProbeError(f"ngspice failed on {name}, see {run / (name + '.out')}")
    return result.stdout


def prepare(name):
    run = ROOT / "build" / "review" / name
    run.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    subcircuits(run)
    return run, kit


def idle_bus(arguments):
    """Eight disabled buffers on 100 fF, started 400 mV below VDD and left to leakage for 200 us."""
    run, _ = prepare("idle_bus")
    times = ["1u", "10u", "100u", "200u"]
    print(f"{'corner':16s}" + "".join(f"{'z_' + time:>10s}" for time in times) + "   (V)")
    for corner, (process, temperature, vdd, resistor) in CORNERS.items():
        drivers = "\n".join(f"xdrv{index} {'vdd' if index % 2 == 0 else '0'} enb z vb vdd 0 zarcol_pfbuf_t3_1"
                            for index in range(1, 9))
        measures = "\n".join(f"meas tran z_{time} find v(z) at={time}" for time in times)
        deck = f"""idle bus probe at {corner}
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{resistor}
.include zarcol_pfbuf_t3_1.sp
.include zarcol_pfbias.sp
.temp {temperature}
vdd vdd 0 {vdd}
xbias vb vdd 0 zarcol_pfbias
venb enb 0 {vdd}
{drivers}
cbus z 0 100f
.ic v(z)={vdd - 0.4:.3f}
.control
set num_threads=1
tran 1u 200u uic
{measures}
.endc
.end
"""
        values = read_measures(ngspice(run, corner, deck), [f"z_{time}" for time in times])
        print(f"{corner:16s}" + "".join(f"{values['z_' + time]:10.3f}" for time in times))


def tran_time(arguments):
    """Wall time of one buffer, its bias cell and one sg13g2_ebufn_2 through 6 ns at a 2 ps step."""
    run, kit = prepare("tran_time")
    deck = f"""transient run time probe
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include zarcol_pfbuf_t3_1.sp
.include zarcol_pfbias.sp
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 1.2
vbiasdd vbiasdd 0 1.2
xbias vb vbiasdd 0 zarcol_pfbias
va a 0 pulse(0 1.2 1n 50p 50p 2n 4n)
venb enb 0 0
xdut a enb z vb vdd 0 zarcol_pfbuf_t3_1
cz z 0 50f
xkit a enb zk vdd 0 sg13g2_ebufn_2
czk zk 0 50f
.control
set num_threads=1
tran 2p 6n
meas tran zlow find v(z) at=5n
.endc
.end
"""
    for index in range(1, arguments.runs + 1):
        start = time.monotonic()
        read_measures(ngspice(run, f"probe{index}", deck), ["zlow"])
        print(f"run {index}: {time.monotonic() - start:.2f} s")


def tail_knee(arguments):
    """Supply at which the tail current leaves its line, with the bias cell held at 1.08 V."""
    run, _ = prepare("tail_knee")
    deck = """tail current against the buffer supply at slow_1p08V_125C
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include zarcol_pfbuf_t3_1.sp
.include zarcol_pfbias.sp
.temp 125
vbiasdd vbiasdd 0 1.08
xbias vb vbiasdd 0 zarcol_pfbias
vdd vdd 0 1.08
va a 0 0
venb enb 0 0
xdut a enb z vb vdd 0 zarcol_pfbuf_t3_1
.control
set num_threads=1
set wr_singlescale
op
let vds_mv = v(xdut.src) * 1e3
let vdss_mv = @n.xdut.xmn5.nsg13_lv_nmos[vdss] * 1e3
echo "vds_mv = $&vds_mv"
echo "vdss_mv = $&vdss_mv"
dc vdd 0.90 1.20 0.01
let itail_ua = -i(vdd) * 1e6
wrdata knee.dat itail_ua
.endc
.end
"""
    values = read_measures(ngspice(run, "knee", deck), ["vds_mv", "vdss_mv"])
    supply = knee(read_sweep((run / "knee.dat").read_text()), 1.10, 1.20, 1.0)
    print(f"vds_mv = {values['vds_mv']:.0f}")
    print(f"vdss_mv = {values['vdss_mv']:.0f}")
    print(f"headroom_by_vdss_mv = {values['vds_mv'] - values['vdss_mv']:.0f}")
    print(f"knee_vdd = {supply:.2f}")
    print(f"headroom_by_knee_mv = {(1.08 - supply) * 1000:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic probes behind the design review table")
    commands = parser.add_subparsers(dest="probe", required=True)
    commands.add_parser("idle_bus").set_defaults(run=idle_bus)
    timing = commands.add_parser("tran_time")
    timing.add_argument("--runs", type=int, default=5)
    timing.set_defaults(run=tran_time)
    commands.add_parser("tail_knee").set_defaults(run=tail_knee)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ProbeError, OSError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
