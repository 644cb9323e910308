"""Minimum-supply study decks"""

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from studies.vddmin.analysis import SWEEP_BOTTOM, SWEEP_STEP, SWEEP_TOP, StudyError
from zarcol import cdl

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "vddmin"
# Read the cells as sized when the topology and bias were chosen, because the area redesign has its own study
FROZEN_AT = "54a1ec9"
CELL = STUDY / f"zarcol_pfbuf_t3_1_{FROZEN_AT}.cdl"
BIAS = STUDY / f"zarcol_pfbias_{FROZEN_AT}.cdl"
REPLICA = STUDY / "vddmin_replica_bias.cdl"
CORE = ("MN1", "MN2", "MP3", "MP4", "MN5", "MP6")
LOAD_CAPACITANCE = "50f"

# The cells as drawn, renamed in the run folders so that they sit beside the frozen copies
BUFFER = "zarcol_pfbuf_t3_1"
BIAS_CELL = "zarcol_pfbias"
DRAWN_PATHS = {cell: ROOT / "cells" / cell / f"{cell}.cdl" for cell in (BUFFER, BIAS_CELL)}
DRAWN_NAMES = {BUFFER: "drawn_pfbuf_t3_1", BIAS_CELL: "drawn_pfbias"}
DRAWN_PORTS = {BUFFER: ("A", "ENB", "Z", "VBIAS", "VPBIAS", "VDD", "VSS"),
               BIAS_CELL: ("VBIAS", "VPBIAS", "VDD", "VSS")}
DRAWN_TITLE = "topology 3, NMOS switch below MN5, loads on VPBIAS (cells as drawn)"
DRAWN_COLUMNS = ["high_drop", "low_drop", "load_gate", "load_overdrive", "load_drop"]


@dataclass(frozen=True)
class Topology:
    key: str
    kind: str
    cell: str
    path: Path
    switch: str | None
    title: str


TOPOLOGIES = [
    Topology("t1", "t1", "vddmin_t1", STUDY / "vddmin_t1.cdl", None, "topology 1, loads on ENB"),
    Topology("t2", "t2", "vddmin_t2", STUDY / "vddmin_t2.cdl", "MP7", "topology 2, PMOS below MN5"),
    Topology("t3_pvdd", "t3", "vddmin_t3_pvdd", STUDY / "vddmin_t3_pvdd.cdl", "MP7",
             "topology 3, PMOS 3.6 um, body VDD (paper)"),
    Topology("t3_pvdd_x4", "t3", "vddmin_t3_pvdd_x4", STUDY / "vddmin_t3_pvdd_x4.cdl", "MP7",
             "topology 3, PMOS 14.4 um, body VDD"),
    Topology("t3_psrc", "t3", "vddmin_t3_psrc", STUDY / "vddmin_t3_psrc.cdl", "MP7",
             "topology 3, PMOS 3.6 um, body at source"),
    Topology("t3_psrc_x4", "t3", "vddmin_t3_psrc_x4", STUDY / "vddmin_t3_psrc_x4.cdl", "MP7",
             "topology 3, PMOS 14.4 um, body at source"),
    Topology("t3_nmos", "t3", "zarcol_pfbuf_t3_1", CELL, "MN7",
             f"topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at {FROZEN_AT})"),
    Topology("t4", "t4", "vddmin_t4", STUDY / "vddmin_t4.cdl", "MP7", "topology 4, VBIAS pass and pull-down"),
    Topology("sw", "sw", "vddmin_sw", STUDY / "vddmin_sw.cdl", None, "switch-based buffer"),
]


@dataclass(frozen=True)
class Candidate:
    key: str
    cell: str
    load_width: str
    bias: str
    title: str


CANDIDATES = [
    Candidate("mirror_2p08", "vddmin_load_2p08", "2.08u", "zarcol_pfbias", "rppd mirror, loads 2.08 um"),
    Candidate("mirror_2p26", "vddmin_load_2p26", "2.26u", "zarcol_pfbias", "rppd mirror, loads 2.26 um"),
    Candidate("mirror_2p30", "zarcol_pfbuf_t3_1", "2.30u", "zarcol_pfbias",
              f"rppd mirror, loads 2.30 um (cell at {FROZEN_AT})"),
    Candidate("mirror_2p32", "vddmin_load_2p32", "2.32u", "zarcol_pfbias", "rppd mirror, loads 2.32 um"),
    Candidate("replica_2p30", "zarcol_pfbuf_t3_1", "2.30u", "vddmin_replica_bias",
              f"replica-load bias, loads 2.30 um (cell at {FROZEN_AT})"),
]


def model(device):
    return "nsg13_lv_pmos" if device.upper().startswith("MP") else "nsg13_lv_nmos"


def operating(instance, device, variable):
    """ngspice name of an operating-point variable of one kit device inside an instance."""
    return f"@n.{instance}.x{device.lower()}.{model(device)}[{variable}]"


def spice_subcircuit(text):
    """A CDL cell as an ngspice subcircuit; kit MOS devices are subcircuits, so M becomes XM."""
    return re.sub(r"(?m)^M", "XM", text)


def load_variant(text, name, width):
    """The frozen cell's CDL with MP3 and MP4 set to another width, under another name."""
    pattern = re.compile(r"(?m)^(MP[34] .*?\bw=)(\S+)")
    text, count = pattern.subn(lambda match: match[1] + width, text)
    if count != 2:
        raise StudyError(f"found {count} load devices in {CELL.name}, not 2")
    text, count = re.subn(r"(?mi)^(\.SUBCKT\s+)zarcol_pfbuf_t3_1\b", rf"\g<1>{name}", text)
    if count != 1:
        raise StudyError(f"found {count} .SUBCKT lines for zarcol_pfbuf_t3_1 in {CELL.name}")
    return (f"* {name}: zarcol_pfbuf_t3_1 at {FROZEN_AT} with MP3 and MP4 at w={width}, written by "
            f"studies/vddmin\n" + text)


def check_core_sizes(topologies=TOPOLOGIES, reference_path=CELL):
    """Every topology keeps the frozen cell's core devices, nets aside, at its sizes."""
    reference = cdl.read_cell(reference_path, "zarcol_pfbuf_t3_1")
    for topology in topologies:
        cell = cdl.read_cell(topology.path, topology.cell)
        if cell.ports != reference.ports:
            raise StudyError(f"{topology.cell} has ports {' '.join(cell.ports)}")
        for name in CORE:
            mine, theirs = cell.device(name), reference.device(name)
            if (mine.model, mine.w, mine.l, mine.ng, mine.m) != (theirs.model, theirs.w, theirs.l, theirs.ng, theirs.m):
                raise StudyError(f"{topology.cell} {name} differs from zarcol_pfbuf_t3_1 in {reference_path.name}")


def check_cell_loads(candidates=CANDIDATES, reference_path=CELL):
    """Candidates that use the frozen cell itself name its own load width."""
    reference = cdl.read_cell(reference_path, "zarcol_pfbuf_t3_1")
    for candidate in candidates:
        if candidate.cell != "zarcol_pfbuf_t3_1":
            continue
        stated = float(candidate.load_width.rstrip("u"))
        for name in ("MP3", "MP4"):
            if abs(reference.device(name).w - stated) > 1e-9:
                raise StudyError(f"{candidate.key} names loads of {candidate.load_width}, but {name} of "
                                 f"zarcol_pfbuf_t3_1 in {reference_path.name} is {reference.device(name).w:g} um wide")


@dataclass(frozen=True)
class DrawnNets:
    load: str
    replica: str
    reference: str


def check_drawn(paths=None):
    """Ports and probed devices of the drawn cells; returns the nets that the drawn decks read."""
    paths = paths or DRAWN_PATHS
    cells = {name: cdl.read_cell(paths[name], name) for name in (BUFFER, BIAS_CELL)}
    for name, cell in cells.items():
        if tuple(cell.ports) != DRAWN_PORTS[name]:
            raise StudyError(f"{name} in {paths[name]} has ports {' '.join(cell.ports)}, "
                             f"not {' '.join(DRAWN_PORTS[name])}")

    def device(name, instance, polarity):
        try:
            found = cells[name].device(instance)
        except cdl.CdlError:
            raise StudyError(f"{name} in {paths[name]} has no {instance}") from None
        if not isinstance(found, cdl.Mos) or not found.model.endswith(polarity):
            raise StudyError(f"{instance} of {name} in {paths[name]} is not an {polarity.upper()} device")
        return found

    # loads and their replica on VPBIAS
    for instance in ("MP3", "MP4"):
        if device(BUFFER, instance, "pmos").gate.upper() != "VPBIAS":
            raise StudyError(f"the load {instance} of {BUFFER} in {paths[BUFFER]} has its gate off VPBIAS")
    replica = device(BIAS_CELL, "MPR", "pmos")
    if replica.gate.upper() != "VPBIAS":
        raise StudyError(f"the replica load MPR of {BIAS_CELL} in {paths[BIAS_CELL]} has its gate off VPBIAS")

    # devices whose operating point the decks print
    device(BUFFER, "MN5", "nmos")
    device(BUFFER, "MN7", "nmos")
    sensing = device(BIAS_CELL, "MNB", "nmos")
    if sensing.gate != replica.drain:
        raise StudyError(f"the OTA input MNB of {BIAS_CELL} senses {sensing.gate}, not the replica's {replica.drain}")
    reference = device(BIAS_CELL, "MNA", "nmos")
    return DrawnNets(device(BUFFER, "MP4", "pmos").drain, replica.drain, reference.gate)


def renamed(text, cell, name, source):
    """A drawn cell's CDL under another subcircuit name, with a first line that says so."""
    text, count = re.subn(rf"(?mi)^(\.SUBCKT\s+){cell}(?=\s)", rf"\g<1>{name}", text)
    if count != 1:
        raise StudyError(f"found {count} .SUBCKT lines for {cell} in {source}")
    return f"* {name}: {cell} as drawn in {source}, renamed by studies/vddmin\n" + text


def blob(path):
    """Short git blob name of a file, as git hash-object gives it, so that a run names the CDL it read."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:7]


def drawn_files(paths=None):
    paths = paths or DRAWN_PATHS
    files = {}
    for cell, name in DRAWN_NAMES.items():
        source = paths[cell].relative_to(ROOT) if paths[cell].is_relative_to(ROOT) else paths[cell]
        files[f"{name}.sp"] = spice_subcircuit(renamed(paths[cell].read_text(), cell, name, source))
    return files


def subcircuit_files():
    """File name and text of every subcircuit the decks include."""
    files = {f"{topology.cell}.sp": spice_subcircuit(topology.path.read_text()) for topology in TOPOLOGIES}
    files["zarcol_pfbias.sp"] = spice_subcircuit(BIAS.read_text())
    files["vddmin_replica_bias.sp"] = spice_subcircuit(REPLICA.read_text())
    cell_text = CELL.read_text()
    for candidate in CANDIDATES:
        if candidate.cell != "zarcol_pfbuf_t3_1":
            files[f"{candidate.cell}.sp"] = spice_subcircuit(load_variant(cell_text, candidate.cell,
                                                                          candidate.load_width))
    files.update(drawn_files())
    return files


def header(title, corner, mismatch=False, seed=None):
    process, temperature, _, resistor = corner
    suffix = "_mismatch" if mismatch else ""
    lines = [title, f".lib cornerMOSlv.lib mos_{process}{suffix}", f".lib cornerRES.lib res_{resistor}{suffix}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temperature}")
    return "\n".join(lines)


def echo(names):
    """let and echo lines that print each expression as 'name = value'."""
    lines = []
    for name, expression in names.items():
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines)


def operating_names(topology):
    """Operating-point values that a sweep deck prints for a topology, with their expressions."""
    names = {
        "vbias_v": "v(vbias)",
        "ibias_ua": "i(vilow) * 1e6",
        "ihigh_ua": "i(vihigh) * 1e6",
        "high_drop_mv": "(v(vdd) - v(z_high)) * 1000",
        "low_drop_mv": "(v(vdd) - v(z_low)) * 1000",
        "mn5_vth_v": operating("xlow", "MN5", "vth"),
        "mn5_vgs_v": operating("xlow", "MN5", "vgs"),
        "mn5_vds_v": operating("xlow", "MN5", "vds"),
        "mn5_vsb_v": operating("xlow", "MN5", "vsb"),
        "mn5_vdss_v": operating("xlow", "MN5", "vdss"),
        "mn2_vgs_v": operating("xlow", "MN2", "vgs"),
        "mp6_vth_v": operating("xlow", "MP6", "vth"),
    }
    if topology.switch:
        for variable in ("vth", "vgs", "vds", "vsb"):
            names[f"switch_{variable}_v"] = operating("xlow", topology.switch, variable)
        names["switch_ids_a"] = operating("xlow", topology.switch, "ids")
    return names


def sweep_circuit(vdd, bias, buffer, bias_nets):
    """One bias cell and a buffer with A high and one with A low, each on a supply of its own, up to the op."""
    return f"""vdd vdd 0 {vdd}
vibias vdd vdd_bias 0
vihigh vdd vdd_high 0
vilow vdd vdd_low 0
venb enb 0 0
xbias {bias_nets} vdd_bias 0 {bias}
xhigh vdd enb z_high {bias_nets} vdd_high 0 {buffer}
xlow 0 enb z_low {bias_nets} vdd_low 0 {buffer}
chigh z_high 0 {LOAD_CAPACITANCE}
clow z_low 0 {LOAD_CAPACITANCE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op"""


def sweep_deck(topology, corner_name, corner):
    """Operating point at the corner's supply, then the supply sweep, for one topology with its own bias cell."""
    _, _, vdd, _ = corner
    return f"""{header(f"supply sweep of {topology.cell} at {corner_name}", corner)}
.include {topology.cell}.sp
.include zarcol_pfbias.sp
{sweep_circuit(vdd, "zarcol_pfbias", topology.cell, "vbias")}
{echo(operating_names(topology))}
dc vdd {SWEEP_TOP} {SWEEP_BOTTOM} -{SWEEP_STEP}
let high_drop = (v(vdd) - v(z_high)) * 1000
let low_drop = (v(vdd) - v(z_low)) * 1000
wrdata sweep_{topology.key}_{corner_name}.dat high_drop low_drop
.endc
.end
"""


def drawn_operating_names(nets):
    """Operating-point values that a drawn deck prints, with their expressions."""
    names = {
        "vbias_v": "v(vbias)",
        "vpbias_v": "v(vpbias)",
        "ibias_ua": "i(vilow) * 1e6",
        "bias_cell_ua": "i(vibias) * 1e6",
        "high_drop_mv": "(v(vdd) - v(z_high)) * 1000",
        "low_drop_mv": "(v(vdd) - v(z_low)) * 1000",
        "load_gate_source_v": "v(vdd) - v(vpbias)",
        "load_drop_v": f"v(vdd) - v(xlow.{nets.load})",
        "replica_drop_v": f"v(vdd) - v(xbias.{nets.replica})",
        "loop_error_mv": f"(v(xbias.{nets.replica}) - v(xbias.{nets.reference})) * 1000",
    }
    for variable in ("vth", "vgs", "vds", "vsb"):
        names[f"mn5_{variable}_v"] = operating("xlow", "MN5", variable)
    names["switch_vds_v"] = operating("xlow", "MN7", "vds")
    names["switch_ids_a"] = operating("xlow", "MN7", "ids")
    for variable in ("vth", "vgs", "vds", "vsb", "vdss"):
        names[f"load_{variable}_v"] = operating("xlow", "MP4", variable)
    names["load_ids_a"] = operating("xlow", "MP4", "ids")
    return names


def drawn_sweep_deck(corner_name, corner, nets):
    """Operating point at the corner's supply, then the supply sweep, of the drawn buffers with the drawn bias."""
    _, _, vdd, _ = corner
    buffer, bias = DRAWN_NAMES[BUFFER], DRAWN_NAMES[BIAS_CELL]
    threshold = operating("xlow", "MP4", "vth")
    return f"""{header(f"supply sweep of the drawn {BUFFER} and {BIAS_CELL} at {corner_name}", corner)}
.include {buffer}.sp
.include {bias}.sp
{sweep_circuit(vdd, bias, buffer, "vbias vpbias")}
{echo(drawn_operating_names(nets))}
save all {threshold}
dc vdd {SWEEP_TOP} {SWEEP_BOTTOM} -{SWEEP_STEP}
let high_drop = (v(vdd) - v(z_high)) * 1000
let low_drop = (v(vdd) - v(z_low)) * 1000
let load_gate = v(vpbias)
let load_overdrive = v(vdd) - v(vpbias) - {threshold}
let load_drop = v(vdd) - v(xlow.{nets.load})
wrdata drawn_{corner_name}.dat {' '.join(DRAWN_COLUMNS)}
.endc
.end
"""


def threshold_deck(name, corner, device, width, length, fingers, bias, sweep_points):
    """Id-Vgs sweep of one kit device alone at a given Vds and Vsb (PSP's magnitudes, NMOS sense)."""
    polarity = -1 if device == "sg13_lv_pmos" else 1
    step = 0.002
    return f"""{header(f"constant-current threshold of {name}", corner)}
xm1 d g 0 b {device} w={width} l={length} ng={fingers}
vd d 0 {polarity * bias['vds']:.6f}
vb b 0 {-polarity * bias['vsb']:.6f}
vg g 0 {polarity * bias['vgs']:.6f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{echo({"check_vth_v": f"@n.xm1.n{device}[vth]"})}
dc vg 0 {polarity * sweep_points * step:.3f} {polarity * step}
let drain_a = abs(i(vd))
wrdata {name}.dat drain_a
.endc
.end
"""


def candidate_lines(candidate):
    key = candidate.key
    return f"""vib_{key} vdd vdd_b_{key} 0
vih_{key} vdd vdd_h_{key} 0
vil_{key} vdd vdd_l_{key} 0
xb_{key} vb_{key} vdd_b_{key} 0 {candidate.bias}
xh_{key} vdd 0 zh_{key} vb_{key} vdd_h_{key} 0 {candidate.cell}
xl_{key} 0 0 zl_{key} vb_{key} vdd_l_{key} 0 {candidate.cell}
ch_{key} zh_{key} 0 {LOAD_CAPACITANCE}
cl_{key} zl_{key} 0 {LOAD_CAPACITANCE}"""


def candidate_names():
    names = {}
    for candidate in CANDIDATES:
        key = candidate.key
        names[f"swing_mv_{key}"] = f"(v(zh_{key}) - v(zl_{key})) * 1000"
        names[f"high_drop_mv_{key}"] = f"(v(vdd) - v(zh_{key})) * 1000"
        names[f"low_drop_mv_{key}"] = f"(v(vdd) - v(zl_{key})) * 1000"
        names[f"ibias_ua_{key}"] = f"i(vil_{key}) * 1e6"
        names[f"bias_cell_ua_{key}"] = f"i(vib_{key}) * 1e6"
    return names


def candidate_deck(corner_name, corner, seed=None):
    """Every load and bias candidate at one corner, nominal or one mismatch sample."""
    _, _, vdd, _ = corner
    includes = sorted({candidate.cell for candidate in CANDIDATES} | {candidate.bias for candidate in CANDIDATES})
    title = f"bias candidates at {corner_name}" + (f", mismatch seed {seed}" if seed is not None else "")
    body = "\n".join(candidate_lines(candidate) for candidate in CANDIDATES)
    return f"""{header(title, corner, mismatch=seed is not None, seed=seed)}
{chr(10).join(f".include {name}.sp" for name in includes)}
vdd vdd 0 {vdd}
{body}
.control
set num_threads=1
op
{echo(candidate_names())}
.endc
.end
"""


# Timing of the paper-claims transient (ns)
A_RISE_AT = 2.0
A_FALL_AT = 6.0
DISABLE_AT = 9.0
ENABLE_AT = 31.0
DISABLE_AGAIN_AT = 46.0
A_HIGH_AT = 47.0
ENABLE_AGAIN_AT = 68.0
STOP_AT = 78.0
IDLE_LEAD = 0.5
EDGE = 0.1


def pwl(high, start_high, edges):
    """Piecewise-linear source text from a start level and a list of edge times in ns."""
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points.append((time, level))
        level = high - level
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def paper_deck(topology, corner):
    """Static supply currents and one transient: A up and down, then enable from idle with A low and with A high."""
    _, _, vdd, _ = corner
    half = vdd / 2
    statics = []
    for name, a, enb in (("onh", "vdd", "0"), ("onl", "0", "0"), ("offh", "vdd", "vdd"), ("offl", "0", "vdd")):
        statics.append(f"vi{name} vdd vdd_{name} 0")
        statics.append(f"x{name} {a} {enb} z_{name} vbias vdd_{name} 0 {topology.cell}")
        statics.append(f"c{name} z_{name} 0 {LOAD_CAPACITANCE}")
    names = {
        "on_high_ua": "i(vionh) * 1e6",
        "on_low_ua": "i(vionl) * 1e6",
        "off_high_ua": "i(vioffh) * 1e6",
        "off_low_ua": "i(vioffl) * 1e6",
        "high_v": "v(z_onh)",
        "low_v": "v(z_onl)",
        "mid_v": "(v(z_onh) + v(z_onl)) / 2",
        "q_disabled_v": "v(xoffl.q)",
    }
    return f"""{header(f"paper claims for {topology.cell}", corner)}
.include {topology.cell}.sp
.include zarcol_pfbias.sp
.model idle sw vt=0.5 vh=0 ron=100 roff=1e12
vdd vdd 0 {vdd}
xbias vbias vdd 0 zarcol_pfbias
{chr(10).join(statics)}
xbiasdut vbias_dut vdd 0 zarcol_pfbias
va a 0 {pwl(vdd, False, [A_RISE_AT, A_FALL_AT, A_HIGH_AT])}
venb enb 0 {pwl(vdd, False, [DISABLE_AT, ENABLE_AT, DISABLE_AGAIN_AT, ENABLE_AGAIN_AT])}
xdut a enb z vbias_dut vdd 0 {topology.cell}
cz z 0 {LOAD_CAPACITANCE}
* Hold Z at VDD, the idle bus level, while the buffer is disabled, and let go before ENB falls
vidle idle 0 {pwl(1, False, [DISABLE_AT + IDLE_LEAD, ENABLE_AT - IDLE_LEAD,
                              DISABLE_AGAIN_AT + IDLE_LEAD, ENABLE_AGAIN_AT - IDLE_LEAD])}
sidle z vdd idle 0 idle
.control
set num_threads=1
op
{echo(names)}
set mid = "$&mid_v"
tran 20p {STOP_AT:g}n 0 20p
meas tran tpd_rise_s trig v(a) val={half} rise=1 targ v(z) val=$mid rise=1
meas tran tpd_fall_s trig v(a) val={half} fall=1 targ v(z) val=$mid fall=1
meas tran ten_s trig v(enb) val={half} fall=1 targ v(z) val=$mid fall=1 td={ENABLE_AT - IDLE_LEAD:g}n
meas tran z_at_enable_v find v(z) at={ENABLE_AT:g}n
meas tran z_least_v min v(z) from={ENABLE_AT:g}n to={DISABLE_AGAIN_AT:g}n
meas tran z_high_at_enable_v find v(z) at={ENABLE_AGAIN_AT:g}n
meas tran z_dip_v min v(z) from={ENABLE_AGAIN_AT:g}n to={STOP_AT:g}n
.endc
.end
"""
