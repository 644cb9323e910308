"""Second simulations of the characteriser's figures"""

import csv
import importlib.util
import io
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char_second"
CORNER = "typ_1p20V_25C"
BUFFER = "zarcol_pfbuf_t3_1"
BIAS = "zarcol_pfbias"
SLEW_NS = 0.0966
LOAD_PF = 0.05

# Straight ramps whose 20 to 80 percent time is the slew
SLEW_SPAN = 0.6

# Transient settings of the second decks. The step is ten times finer than the characteriser's, so
# that the two runs share no step error.
STEP = 2e-12
LEAD = 1e-9
HALF = 10e-9
READ_EARLY = 1e-9
READ_BEFORE = 0.05e-9
SETTLED = 0.01
AC_HERTZ = 10e6
BIAS_STEP = 0.02
BIAS_RAMP = 0.1e-9
CHARGE_WINDOW = 7e-9

# Window of the characteriser's enable energy
ENABLE_FIRST = 0.3e-9
ENABLE_RELEASE = (0.05e-9, 0.1e-9)
PULL_SIEMENS = 1e-3
SETTLE_TAUS = 12
SETTLE_EXTRA = 0.3e-9
TAU_FACTOR = 1.5
OWN_LOAD = 15e-15

# Bounds
DELAY_RELATIVE = 0.03
HAND_FACTOR = 2.0
HAND_LN2 = 0.69
DISABLE_RELATIVE = 0.05
DISABLE_ABSOLUTE = 3e-12
DISABLE_SHARE = 0.1
CAPACITANCE_RELATIVE = 0.25
GATE_FACTOR = 2.0
LEAKAGE_RELATIVE = 0.10
ENERGY_RELATIVE = 0.10
ENERGY_ABSOLUTE = 2e-15

# VBIAS of zarcol_pfbias drives three gates of MN5's size: the diode MN1 and the two copies (m=2) of
# the replica's MNR5
MIRROR_GATES = 3

PS = ("ps", 1e12)
FF = ("fF", 1e15)
FJ = ("fJ", 1e15)
NW = ("nW", 1e9)
UW = ("uW", 1e6)

FAILURE = re.compile(r"error|failed|aborted|too small|singular", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
UNITS = (
    (r'time_unit\s*:\s*"1ns"\s*;', "time_unit 1ns"),
    (r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", "capacitive_load_unit (1,pf)"),
    (r'leakage_power_unit\s*:\s*"1nW"\s*;', "leakage_power_unit 1nW"),
    (r'voltage_unit\s*:\s*"1V"\s*;', "voltage_unit 1V"),
)

A_TO_Z_NAMES = ("z_low", "z_high", "z_high_early", "z_low_end", "z_low_early", "supply", "bias",
                "pbias", "cell_rise", "cell_fall")
DISABLE_NAMES = ("fall_start", "fall_end", "fall_early", "rise_start", "rise_end", "rise_early",
                 "cell_fall", "cell_rise")
CAPACITANCE_NAMES = ("z_a0", "z_a1", "bias_ac", "bias_cell_ac", "offset", "charge", "pbias_ac", "pbias_cell_ac",
                     "poffset", "pcharge")
ENERGY_NAMES = ("crossing", "rise_charge", "rise_before", "rise_after", "fall_charge", "fall_before",
                "fall_after", "rise_end", "fall_end")
IDD_COUNTS = {"on_ua": 2, "off_ua": 2}
INPUT_COUNTS = {"input_power_w": 2}
BIAS_COUNTS = {"ibias_ua": 2, "iref_ua": 1}


class SecondError(Exception):
    pass


def _load_probes():
    spec = importlib.util.spec_from_file_location("review_probes", ROOT / "studies" / "review" / "probes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probes = _load_probes()


def supply(corner=CORNER):
    return probes.CORNERS[corner][2]


def ramp(slew_ns):
    return slew_ns * 1e-9 / SLEW_SPAN


# ngspice output

def read_printed(text, counts):
    """Values printed as 'name = number', in order, each name exactly as often as counts says."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SecondError(f"ngspice reported: {line.strip()}")
    found = {name: [] for name in counts}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in counts:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SecondError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise SecondError(f"{match.group(1)} is {match.group(2)}")
        found[match.group(1)].append(value)
    for name, count in counts.items():
        if len(found[name]) != count:
            raise SecondError(f"{name} printed {len(found[name])} times, not {count}")
    return found


def read_figures(text, names):
    return {name: values[0] for name, values in read_printed(text, {name: 1 for name in names}).items()}


def read_values_csv(text, corner=CORNER):
    """Layout values of rows idd_off and ibias at one corner from signoff's spec/values.csv, in uA."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SecondError("values.csv lacks the columns row, where, value, unit and netlist")
    found = {"idd_off": [], "ibias": []}
    for row in rows:
        if row["row"] not in found or row["where"] != corner or row["netlist"] != "layout":
            continue
        if row["unit"] != "uA":
            raise SecondError(f"values.csv gives {row['row']} in {row['unit']}, not uA")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SecondError(f"values.csv gives {row['row']} as {row['value']}") from None
        if not math.isfinite(value):
            raise SecondError(f"values.csv gives {row['row']} as {row['value']}")
        found[row["row"]].append(value)
    for name, values in found.items():
        if len(values) != 2:
            raise SecondError(f"values.csv holds {len(values)} layout values of {name} at {corner}, not 2")
    return {"off_ua": found["idd_off"], "ibias_ua": found["ibias"]}


# Liberty

def groups(text, keyword):
    """(name, body) of every `keyword (name) { ... }` in the text, matched by braces."""
    found = []
    for match in re.finditer(rf'\b{keyword}\s*\(\s*"?(\w*)"?\s*\)\s*\{{', text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                raise SecondError(f"{keyword} ({match.group(1)}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def one_group(text, keyword, name, where=""):
    bodies = [body for found, body in groups(text, keyword) if found == name]
    if len(bodies) != 1:
        raise SecondError(f"{where}holds {len(bodies)} groups {keyword} ({name}), not one")
    return bodies[0]


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise SecondError(f"{label} is not a number: {text}") from None
    if not math.isfinite(value):
        raise SecondError(f"{label} is {text}")
    return value


def attribute(body, name, where=""):
    values = re.findall(rf'(?m)^\s*{name}\s*:\s*"?([^";]*)"?\s*;', body)
    if len(values) != 1:
        raise SecondError(f"{where}has {len(values)} {name} attributes, not one")
    return values[0].strip()


def template_axes(text, template):
    bodies = [body for keyword in ("lu_table_template", "power_lut_template")
              for found, body in groups(text, keyword) if found == template]
    if len(bodies) != 1:
        raise SecondError(f"the Liberty has {len(bodies)} templates {template}, not one")
    axes = []
    for key in ("index_1", "index_2"):
        match = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', bodies[0])
        if not match:
            raise SecondError(f"template {template} has no {key}")
        axes.append([number(word, f"{template} {key}") for word in match.group(1).split(",")])
    return axes


def table_entry(text, body, kind, slew_ns, load_pf, where):
    """Entry of one table at a grid point of its template."""
    match = re.search(rf"\b{kind}\s*\(\s*(\w+)\s*\)\s*\{{\s*values\s*\((.*?)\)\s*;\s*\}}", body, re.DOTALL)
    if not match:
        raise SecondError(f"{where} has no {kind} table")
    slews, loads = template_axes(text, match.group(1))
    rows = [[number(word, f"{where} {kind}") for word in row.split(",")]
            for row in re.findall(r'"([^"]*)"', match.group(2))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise SecondError(f"{where} {kind} is not {len(slews)} by {len(loads)}")
    picked = []
    for axis, value in ((slews, slew_ns), (loads, load_pf)):
        near = [index for index, point in enumerate(axis) if abs(point - value) <= 1e-6 * max(abs(value), 1e-3)]
        if len(near) != 1:
            raise SecondError(f"{value} is not a grid point of {axis}")
        picked.append(near[0])
    return rows[picked[0]][picked[1]]


def timing_group(pin_body, related, kind, where):
    bodies = [body for _, body in groups(pin_body, "timing")
              if attribute(body, "related_pin", f"{where} timing ") == related
              and attribute(body, "timing_type", f"{where} timing ") == kind]
    if len(bodies) != 1:
        raise SecondError(f"{where} has {len(bodies)} {kind} arcs from {related}, not one")
    return bodies[0]


def power_group(pin_body, related, where):
    bodies = [body for _, body in groups(pin_body, "internal_power")
              if attribute(body, "related_pin", f"{where} internal_power ") == related]
    if len(bodies) != 1:
        raise SecondError(f"{where} has {len(bodies)} internal_power groups from {related}, not one")
    return bodies[0]


def liberty_figures(text, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """Figures of both cells in SI units at one slew and load."""
    for pattern, label in UNITS:
        if not re.search(pattern, text):
            raise SecondError(f"the Liberty does not give {label}")
    buffer = one_group(text, "cell", BUFFER, "the Liberty ")
    bias = one_group(text, "cell", BIAS, "the Liberty ")
    output = one_group(buffer, "pin", "Z", f"{BUFFER} ")
    figures = {}

    # Read delays, energies and capacitances
    for key, kind in (("a_z", "combinational"), ("disable", "three_state_disable")):
        related = "A" if kind == "combinational" else "ENB"
        body = timing_group(output, related, kind, f"{BUFFER} Z")
        where = f"{BUFFER} {kind}"
        figures[key] = {sense: 1e-9 * table_entry(text, body, f"cell_{sense}", slew_ns, load_pf, where)
                        for sense in ("rise", "fall")}
    body = power_group(output, "ENB", f"{BUFFER} Z")
    figures["enable_energy"] = {sense: 1e-12 * table_entry(text, body, f"{sense}_power", slew_ns, load_pf,
                                                           f"{BUFFER} ENB power")
                                for sense in ("rise", "fall")}
    figures["z_capacitance"] = 1e-12 * number(attribute(output, "capacitance", f"{BUFFER} Z "), "Z capacitance")
    for key, cell, body, pin in (("vbias_capacitance", BUFFER, buffer, "VBIAS"),
                                 ("vpbias_capacitance", BUFFER, buffer, "VPBIAS"),
                                 ("bias_capacitance", BIAS, bias, "VBIAS"),
                                 ("bias_vpbias_capacitance", BIAS, bias, "VPBIAS")):
        group = one_group(body, "pin", pin, f"{cell} ")
        figures[key] = 1e-12 * number(attribute(group, "capacitance", f"{cell} {pin} "), f"{cell} {pin} capacitance")

    # Read leakage by state
    leakage = {}
    for _, body in groups(buffer, "leakage_power"):
        when = attribute(body, "when", f"{BUFFER} leakage_power ")
        if when in leakage:
            raise SecondError(f"{BUFFER} gives leakage when {when} twice")
        leakage[when] = 1e-9 * number(attribute(body, "value", f"{BUFFER} leakage_power "), f"leakage {when}")
    for when in ("A&ENB", "!A&ENB"):
        if when not in leakage:
            raise SecondError(f"{BUFFER} gives no leakage when {when}")
    figures["leakage"] = leakage
    figures["bias_leakage"] = 1e-9 * number(attribute(bias, "cell_leakage_power", f"{BIAS} "), "bias cell leakage")
    return figures


# Comparison rows

@dataclass(frozen=True)
class Row:
    label: str
    text: str
    passed: bool


def _show(value, unit):
    return f"{value * unit[1]:.4g} {unit[0]}"


def check_close(label, reported, reference, relative, absolute=0.0, unit=PS):
    """Reported figure against the second one, within relative of it or absolute, whichever is larger."""
    bound = max(relative * abs(reference), absolute)
    difference = reported - reference
    passed = math.isfinite(reported) and math.isfinite(reference) and abs(difference) <= bound
    text = (f"{label}: {_show(reported, unit)} against {_show(reference, unit)}, "
            f"off by {difference * unit[1]:+.3g} {unit[0]}, allowed {_show(bound, unit)}")
    return Row(label, text, passed)


def check_edges(label, reported, reference, relative, absolute=0.0, unit=PS):
    """Both edges within their bounds, and the second figures far enough apart that a swap fails."""
    rows = [check_close(f"{label} {sense}", reported[sense], reference[sense], relative, absolute, unit)
            for sense in ("rise", "fall")]
    apart = abs(reference["rise"] - reference["fall"])
    needed = 2 * max(max(relative * abs(reference[sense]), absolute) for sense in ("rise", "fall"))
    rows.append(Row(f"{label} apart", f"{label} rise and fall lie {_show(apart, unit)} apart, more than "
                    f"{_show(needed, unit)} is needed to tell them apart", apart > needed))
    return rows


def check_factor(label, value, estimate, factor, unit=PS):
    ratio = value / estimate if estimate else math.inf
    passed = value > 0 and estimate > 0 and 1 / factor <= ratio <= factor
    return Row(label, f"{label}: {_show(value, unit)} against {_show(estimate, unit)}, ratio {ratio:.3g}, "
                      f"allowed a factor of {factor:g}", passed)


def require(rows):
    """The rows when all hold; otherwise an error that lists every row."""
    if not all(row.passed for row in rows):
        lines = [("ok    " if row.passed else "MISS  ") + row.text for row in rows]
        raise SecondError("second simulation disagrees:\n" + "\n".join(lines))
    return rows


# Decks

def header(title, netlists=NETLISTS, corner=CORNER):
    process, temperature, vdd, resistor = probes.CORNERS[corner]
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}",
             f".temp {temperature}", f".param vdd={vdd}"]
    for cell in (BUFFER, BIAS):
        path = Path(netlists) / f"{cell}.spice"
        if not path.exists():
            raise SecondError(f"no extracted netlist {path}; run signoff extract first")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def control(body):
    return ".control\nset num_threads=1\n" + body + ".endc\n.end\n"


def a_to_z_times():
    first = LEAD
    second = LEAD + HALF
    return {"first": first, "second": second, "stop": second + HALF}


def a_to_z_deck(slew_ns=SLEW_NS, load_pf=LOAD_PF, netlists=NETLISTS):
    vdd = supply()
    edge = ramp(slew_ns)
    when = a_to_z_times()
    lines = [header(f"{BUFFER} A to Z at {CORNER}, second simulation", netlists),
             "Vdd vdd 0 {vdd}",
             "Vbiasdd vdd_bias 0 {vdd}",
             f"Xbias vbias vpbias vdd_bias 0 {BIAS}",
             f"Va a 0 pwl(0 0 {when['first']:.6e} 0 {when['first'] + edge:.6e} {vdd} "
             f"{when['second']:.6e} {vdd} {when['second'] + edge:.6e} 0)",
             "Venb enb 0 0",
             f"Xdut a enb z vbias vpbias vdd 0 {BUFFER}",
             f"Cload z 0 {load_pf * 1e-12:.6e}"]

    # Read settled levels first, then time both edges to their midpoint. The run ends half a step
    # past the last reading, because ngspice 45 stopped with "timestep too small" at a stop time on
    # the step grid (21 ns, on the buffer re-sized for area) and not half a step beyond it.
    body = (f"tran {STEP:.3e} {when['stop'] + STEP / 2:.6e} 0 {STEP:.3e}\n"
            f"meas tran z_low find v(z) at={when['first'] - READ_BEFORE:.6e}\n"
            f"meas tran z_high find v(z) at={when['second'] - READ_BEFORE:.6e}\n"
            f"meas tran z_high_early find v(z) at={when['second'] - READ_BEFORE - READ_EARLY:.6e}\n"
            f"meas tran z_low_end find v(z) at={when['stop'] - READ_BEFORE:.6e}\n"
            f"meas tran z_low_early find v(z) at={when['stop'] - READ_BEFORE - READ_EARLY:.6e}\n"
            f"meas tran supply find i(vdd) at={when['first'] - READ_BEFORE:.6e}\n"
            f"meas tran bias find v(vbias) at={when['first'] - READ_BEFORE:.6e}\n"
            f"meas tran pbias find v(vpbias) at={when['first'] - READ_BEFORE:.6e}\n"
            "let middle = (z_low + z_high) / 2\n"
            "set middle = $&middle\n"
            f"meas tran cell_rise trig v(a) val={vdd / 2} rise=1 targ v(z) val=$middle rise=1\n"
            f"meas tran cell_fall trig v(a) val={vdd / 2} fall=1 targ v(z) val=$middle fall=1\n")
    return "\n".join(lines) + "\n" + control(body)


def a_to_z_levels(log):
    """Settled levels, swing, tail current and both bias levels of the enabled buffer from the A to Z run."""
    values = read_figures(log, A_TO_Z_NAMES)
    high, low = values["z_high"], values["z_low"]
    swing = high - low
    if swing < 0.05:
        raise SecondError(f"Z swings {swing * 1e3:.3g} mV between {low:.4g} and {high:.4g} V")
    pairs = ((high, values["z_high_early"], "high"), (values["z_low_end"], values["z_low_early"], "low"),
             (values["z_low_end"], low, "low at the end"))
    for late, early, label in pairs:
        if abs(late - early) > SETTLED * swing:
            raise SecondError(f"Z has not settled at its {label} level: {early:.5g} and {late:.5g} V")
    tail = -values["supply"]
    if tail <= 0:
        raise SecondError(f"the enabled buffer draws {tail:.3g} A")
    return {"high": high, "low": low, "swing": swing, "tail": tail, "middle": 0.5 * (high + low),
            "vbias": values["bias"], "vpbias": values["pbias"], "rise": values["cell_rise"],
            "fall": values["cell_fall"]}


def hand_delay(levels, load_pf):
    return HAND_LN2 * levels["swing"] / levels["tail"] * load_pf * 1e-12


def compare_a_to_z(figures, log, load_pf=LOAD_PF):
    levels = a_to_z_levels(log)
    reported = figures["a_z"]
    rows = check_edges("A to Z", reported, levels, DELAY_RELATIVE)
    estimate = hand_delay(levels, load_pf)
    for sense in ("rise", "fall"):
        rows.append(check_factor(f"A to Z {sense} against 0.69 (swing / I_tail) C", reported[sense], estimate,
                                 HAND_FACTOR))
    return rows


def disable_deck(levels, slew_ns=SLEW_NS, load_pf=LOAD_PF, netlists=NETLISTS):
    """1 to Z against a pull to the low level and 0 to Z against a pull to the high level, one ENB edge."""
    vdd = supply()
    edge = ramp(slew_ns)
    resistance = levels["swing"] / levels["tail"]
    stop = LEAD + HALF
    lines = [header(f"{BUFFER} ENB to Z disable at {CORNER}, second simulation", netlists),
             "Vdd vdd 0 {vdd}",
             "Vhigh a_high 0 {vdd}",
             f"Venb enb 0 pwl(0 0 {LEAD:.6e} 0 {LEAD + edge:.6e} {vdd})"]
    for sense, a, target in (("fall", "a_high", levels["low"]), ("rise", "0", levels["high"])):
        lines += [f"Vbias{sense} vdd_{sense} 0 {{vdd}}",
                  f"Xbias{sense} vbias_{sense} vpbias_{sense} vdd_{sense} 0 {BIAS}",
                  f"X{sense} {a} enb z_{sense} vbias_{sense} vpbias_{sense} vdd 0 {BUFFER}",
                  f"C{sense} z_{sense} 0 {load_pf * 1e-12:.6e}",
                  f"R{sense} z_{sense} target_{sense} {resistance:.6g}",
                  f"Vtarget{sense} target_{sense} 0 {target:.6g}"]
    body = f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    for sense in ("fall", "rise"):
        body += (f"meas tran {sense}_start find v(z_{sense}) at={LEAD:.6e}\n"
                 f"meas tran {sense}_end find v(z_{sense}) at={stop - READ_BEFORE:.6e}\n"
                 f"meas tran {sense}_early find v(z_{sense}) at={stop - READ_BEFORE - READ_EARLY:.6e}\n"
                 f"let {sense}_level = {sense}_start + {DISABLE_SHARE} * ({sense}_end - {sense}_start)\n"
                 f"set {sense}_level = $&{sense}_level\n"
                 f"meas tran cell_{sense} trig v(enb) val={vdd / 2} rise=1 "
                 f"targ v(z_{sense}) val=${sense}_level {sense}=1\n")
    return "\n".join(lines) + "\n" + control(body)


def compare_disable(figures, log, levels):
    values = read_figures(log, DISABLE_NAMES)
    swing = levels["swing"]
    for sense, target, rising in (("fall", levels["low"], False), ("rise", levels["high"], True)):
        start, end, early = values[f"{sense}_start"], values[f"{sense}_end"], values[f"{sense}_early"]
        if (end > start) != rising:
            raise SecondError(f"Z moves the wrong way after the disable ({sense}): {start:.4g} to {end:.4g} V")
        if abs(end - early) > SETTLED * swing or abs(end - target) > SETTLED * swing:
            raise SecondError(f"Z ends at {end:.5g} V after the disable ({sense}), not settled at {target:.5g} V")
    reference = {"rise": values["cell_rise"], "fall": values["cell_fall"]}
    return check_edges("disable", figures["disable"], reference, DISABLE_RELATIVE, DISABLE_ABSOLUTE)


def capacitance_deck(levels, netlists=NETLISTS):
    """Z by AC with the driver off, VBIAS and VPBIAS of both cells by AC, and the buffer's VBIAS and VPBIAS
    by a step's charge."""
    bias, pbias = levels["vbias"], levels["vpbias"]
    lines = [header(f"{BUFFER} and {BIAS} pin capacitance at {CORNER}, second simulation", netlists),
             "Vdd vdd 0 {vdd}",
             "Vhigh a_high 0 {vdd}",
             "Vbiasdd vdd_bias 0 {vdd}",
             f"Xbias vbias_z vpbias_z vdd_bias 0 {BIAS}",
             f"Vholdbias vbias_hold 0 {bias:.6g}",
             f"Vholdpbias vpbias_hold 0 {pbias:.6g}"]

    # Drive Z at mid-swing with ENB high, in both A states
    for state, a in (("a0", "0"), ("a1", "a_high")):
        lines += [f"Xz{state} {a} a_high z_{state} vbias_z vpbias_z vdd 0 {BUFFER}",
                  f"Vz{state} z_{state} 0 dc {levels['middle']:.6g} ac 1"]

    # Drive each bias pin of an enabled buffer with A low, the other held at its level, and each
    # output of a bias cell, the other left to the cell
    lines += [f"Xbiasac 0 0 z_bias vbias_ac vpbias_hold vdd 0 {BUFFER}",
              f"Vbiasac vbias_ac 0 dc {bias:.6g} ac 1",
              f"Xpbiasac 0 0 z_pbias vbias_hold vpbias_ac vdd 0 {BUFFER}",
              f"Vpbiasac vpbias_ac 0 dc {pbias:.6g} ac 1",
              f"Xcellac vbias_cell vpbias_cell_free vdd 0 {BIAS}",
              f"Vcellac vbias_cell 0 dc {bias:.6g} ac 1",
              f"Xpcellac vbias_pcell_free vpbias_pcell vdd 0 {BIAS}",
              f"Vpcellac vpbias_pcell 0 dc {pbias:.6g} ac 1"]

    # Step each bias pin of another enabled buffer
    stop = LEAD + CHARGE_WINDOW
    for tag, pin, level, held in (("", "vbias", bias, "vpbias_hold"), ("p", "vpbias", pbias, "vbias_hold")):
        nodes = f"{pin}_step {held}" if pin == "vbias" else f"{held} {pin}_step"
        lines += [f"X{tag}step 0 0 z_{tag}step {nodes} vdd 0 {BUFFER}",
                  f"V{tag}step {pin}_step 0 pwl(0 {level:.6g} {LEAD:.6e} {level:.6g} {LEAD + BIAS_RAMP:.6e} "
                  f"{level + BIAS_STEP:.6g})"]
    omega = 2 * math.pi * AC_HERTZ
    body = f"ac lin 1 {AC_HERTZ:.3e} {AC_HERTZ:.3e}\n"
    for name, source in (("z_a0", "vza0"), ("z_a1", "vza1"), ("bias_ac", "vbiasac"), ("bias_cell_ac", "vcellac"),
                         ("pbias_ac", "vpbiasac"), ("pbias_cell_ac", "vpcellac")):
        body += f"let {name} = imag(-i({source})) / {omega:.9e}\necho \"{name} = $&{name}\"\n"
    body += f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    for tag in ("", "p"):
        body += (f"meas tran {tag}offset avg i(v{tag}step) from={LEAD / 2:.6e} to={LEAD:.6e}\n"
                 f"meas tran {tag}charge integ i(v{tag}step) from={LEAD:.6e} to={stop:.6e}\n")
    return "\n".join(lines) + "\n" + control(body)


def step_capacitance(values, tag=""):
    """Charge that a bias source gives for its step, less its steady gate current, over the step."""
    return -(values[f"{tag}charge"] - values[f"{tag}offset"] * CHARGE_WINDOW) / BIAS_STEP


def compare_capacitance(figures, log):
    values = read_figures(log, CAPACITANCE_NAMES)
    step = step_capacitance(values)
    pstep = step_capacitance(values, "p")
    rows = [check_close(f"Z, driver off, against AC at mid-swing with A {state[-1]}", figures["z_capacitance"],
                        values[f"z_{state}"], CAPACITANCE_RELATIVE, unit=FF) for state in ("a0", "a1")]
    rows.append(check_close(f"{BUFFER} VBIAS against the charge of a {BIAS_STEP * 1e3:g} mV step",
                            figures["vbias_capacitance"], step, CAPACITANCE_RELATIVE, unit=FF))
    rows.append(check_close(f"{BUFFER} VBIAS against AC at {AC_HERTZ / 1e6:g} MHz", figures["vbias_capacitance"],
                            values["bias_ac"], CAPACITANCE_RELATIVE, unit=FF))
    rows.append(check_close(f"{BIAS} VBIAS against AC at {AC_HERTZ / 1e6:g} MHz", figures["bias_capacitance"],
                            values["bias_cell_ac"], CAPACITANCE_RELATIVE, unit=FF))
    rows.append(check_factor(f"{BIAS} VBIAS against {MIRROR_GATES} times the buffer's VBIAS step charge, "
                             "the diode's and the replica's gates against MN5's",
                             figures["bias_capacitance"], MIRROR_GATES * step, GATE_FACTOR, unit=FF))
    rows.append(check_close(f"{BUFFER} VPBIAS against the charge of a {BIAS_STEP * 1e3:g} mV step",
                            figures["vpbias_capacitance"], pstep, CAPACITANCE_RELATIVE, unit=FF))
    rows.append(check_close(f"{BUFFER} VPBIAS against AC at {AC_HERTZ / 1e6:g} MHz", figures["vpbias_capacitance"],
                            values["pbias_ac"], CAPACITANCE_RELATIVE, unit=FF))
    rows.append(check_close(f"{BIAS} VPBIAS against AC at {AC_HERTZ / 1e6:g} MHz", figures["bias_vpbias_capacitance"],
                            values["pbias_cell_ac"], CAPACITANCE_RELATIVE, unit=FF))
    return rows


def bench_deck(name, netlists=NETLISTS):
    """A bench of the project with the extracted netlists in place of signoff's header."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise SecondError(f"no bench {path}")
    title, _, body = path.read_text().partition("\n")
    return header(f"{title.lstrip('* ')} at {CORNER} on the extracted netlists", netlists) + body


def bench_currents(idd_log, bias_log):
    """Disabled supply currents (A low, then A high), tail currents and the bias cell's own supply current
    in uA, as the benches print them."""
    idd = read_printed(idd_log, IDD_COUNTS)
    bias = read_printed(bias_log, BIAS_COUNTS)
    return {"off_ua": idd["off_ua"], "ibias_ua": bias["ibias_ua"], "iref_ua": bias["iref_ua"]}


def bias_supply(bias_log):
    """Supply current in uA of zarcol_pfbias in the pfbias_dc bench."""
    return read_printed(bias_log, BIAS_COUNTS)["iref_ua"]


def inputs_deck(netlists=NETLISTS):
    """Power that the A and ENB sources deliver into one disabled buffer, A low and then A high."""
    vdd = supply()
    lines = [header(f"{BUFFER} input power, disabled, at {CORNER}, second simulation", netlists)]
    body = "op\n"
    for tag, a in (("low", 0.0), ("high", vdd)):
        lines += [f"Vdd_{tag} vdd_{tag} 0 {{vdd}}",
                  f"Va_{tag} a_{tag} 0 {a}",
                  f"Venb_{tag} enb_{tag} 0 {{vdd}}",
                  f"Vfixture_{tag} fixture_{tag} 0 {{vdd}}",
                  f"Xfixture_{tag} vbias_{tag} vpbias_{tag} fixture_{tag} 0 {BIAS}",
                  f"X{tag} a_{tag} enb_{tag} z_{tag} vbias_{tag} vpbias_{tag} vdd_{tag} 0 {BUFFER}",
                  f"C{tag} z_{tag} 0 50f"]
        body += (f"let input_{tag} = -({a} * i(va_{tag}) + {vdd} * i(venb_{tag}))\n"
                 f'echo "input_power_w = $&input_{tag}"\n')
    return "\n".join(lines) + "\n" + control(body)


def input_power(log):
    """Input power in W of the disabled buffer, A low and then A high."""
    return {"input_w": read_printed(log, INPUT_COUNTS)["input_power_w"]}


def compare_leakage(figures, currents, vdd=None):
    """Liberty's leakage counts every source, so the disabled states add the inputs' power to the supply's.

    The bias cell's leakage is its whole supply current, the reference, the replica, the divider and
    the OTA, so it is compared with the bench's iref and no longer with one buffer's tail.
    """
    vdd = supply() if vdd is None else vdd
    for name in ("off_ua", "input_w"):
        if len(currents.get(name, ())) != 2:
            raise SecondError(f"{name} needs two values, one for each A state")
    if len(currents.get("iref_ua", ())) != 1:
        raise SecondError("iref_ua needs one value, the supply current of the bias cell")
    rows = []
    for when, current, inputs in (("!A&ENB", currents["off_ua"][0], currents["input_w"][0]),
                                  ("A&ENB", currents["off_ua"][1], currents["input_w"][1])):
        rows.append(check_close(f"{BUFFER} leakage when {when} against off_ua times VDD and the inputs' power",
                                figures["leakage"][when], current * 1e-6 * vdd + inputs, LEAKAGE_RELATIVE, unit=NW))
    rows.append(check_close(f"{BIAS} leakage against iref times VDD", figures["bias_leakage"],
                            currents["iref_ua"][0] * 1e-6 * vdd, LEAKAGE_RELATIVE, unit=UW))
    return rows


def energy_window(levels, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """The characteriser's enable window: ENB falls at first, and the run stops a settling time later."""
    tau = TAU_FACTOR * levels["swing"] / levels["tail"] * (load_pf * 1e-12 + OWN_LOAD)
    settle = SETTLE_TAUS * tau + SETTLE_EXTRA
    first = ENABLE_FIRST
    stop = first + ramp(slew_ns) + settle
    return {"first": first, "stop": stop, "before": (0.5 * first, first), "after": (stop - 0.5 * settle, stop)}


def energy_deck(levels, slew_ns=SLEW_NS, load_pf=LOAD_PF, netlists=NETLISTS):
    """Enable from ENB with Z held at VSS (rise, A high) or at VDD (fall, A low) until just before."""
    vdd = supply()
    when = energy_window(levels, slew_ns, load_pf)
    start, end = ENABLE_RELEASE
    lines = [header(f"{BUFFER} ENB enable energy at {CORNER}, second simulation", netlists),
             f"Venb enb 0 pwl(0 {vdd} {when['first']:.6e} {vdd} {when['first'] + ramp(slew_ns):.6e} 0)",
             f"Vhold hold 0 pwl(0 {PULL_SIEMENS:g} {start:.6e} {PULL_SIEMENS:g} {end:.6e} 0)",
             "Vhigh a_high 0 {vdd}"]

    # Drive A from a source of its own, as the characteriser does. Tied to the buffer's supply, the
    # input pair's gate charge came through that supply and added 1.5 fJ to the rising edge.
    for sense, a, pull in (("rise", "a_high", "v(z_rise)"), ("fall", "0", "(v(z_fall) - {vdd})")):
        lines += [f"Vdd{sense} vdd_{sense} 0 {{vdd}}",
                  f"Vbias{sense} vdd_bias_{sense} 0 {{vdd}}",
                  f"Xbias{sense} vbias_{sense} vpbias_{sense} vdd_bias_{sense} 0 {BIAS}",
                  f"X{sense} {a} enb z_{sense} vbias_{sense} vpbias_{sense} vdd_{sense} 0 {BUFFER}",
                  f"C{sense} z_{sense} 0 {load_pf * 1e-12:.6e}",
                  f"B{sense} z_{sense} 0 i=v(hold)*{pull}"]
    body = (f"tran {STEP:.3e} {when['stop']:.6e} 0 {STEP:.3e}\n"
            f"meas tran crossing when v(enb)={vdd / 2} fall=1\n")
    for sense in ("rise", "fall"):
        body += (f"meas tran {sense}_charge integ i(vdd{sense}) from={when['first']:.6e} to={when['stop']:.6e}\n"
                 f"meas tran {sense}_before avg i(vdd{sense}) from={when['before'][0]:.6e} to={when['before'][1]:.6e}\n"
                 f"meas tran {sense}_after avg i(vdd{sense}) from={when['after'][0]:.6e} to={when['after'][1]:.6e}\n"
                 f"meas tran {sense}_end find v(z_{sense}) at={when['stop'] - READ_BEFORE:.6e}\n")
    return "\n".join(lines) + "\n" + control(body)


def enable_energies(values, window, load_pf=LOAD_PF, vdd=None):
    """Supply energy over the window less the disabled current up to ENB's crossing, the enabled current
    after it, and C VDD^2 on the rising edge."""
    vdd = supply() if vdd is None else vdd
    crossing = values["crossing"]
    found = {}
    for sense in ("rise", "fall"):
        charge = (values[f"{sense}_charge"] - values[f"{sense}_before"] * (crossing - window["first"])
                  - values[f"{sense}_after"] * (window["stop"] - crossing))
        found[sense] = -vdd * charge - (load_pf * 1e-12 * vdd * vdd if sense == "rise" else 0.0)
    return found


def compare_energy(figures, log, levels, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    values = read_figures(log, ENERGY_NAMES)
    window = energy_window(levels, slew_ns, load_pf)
    if not window["first"] < values["crossing"] < window["first"] + ramp(slew_ns):
        raise SecondError(f"ENB crosses half the supply at {values['crossing']:.4g} s, outside its ramp")
    for sense, target in (("rise", levels["high"]), ("fall", levels["low"])):
        if abs(values[f"{sense}_end"] - target) > SETTLED * levels["swing"]:
            raise SecondError(f"Z ends the enable ({sense}) at {values[f'{sense}_end']:.5g} V, not at {target:.5g} V")
    reference = enable_energies(values, window, load_pf)
    return check_edges("ENB internal energy", figures["enable_energy"], reference, ENERGY_RELATIVE,
                       ENERGY_ABSOLUTE, FJ)


# Runs

def run(name, deck):
    """One ngspice process in its own folder under build/char_second; the log holds stdout and stderr."""
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    try:
        probes.ngspice(folder, name, deck)
    except probes.ProbeError as error:
        raise SecondError(str(error)) from None
    return (folder / f"{name}.out").read_text()
