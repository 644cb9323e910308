"""Minimum-supply study"""

import argparse
import math
import os
import queue
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.review import probes  # noqa: E402
from studies.vddmin import analysis, decks  # noqa: E402
from studies.vddmin.analysis import StudyError  # noqa: E402
from zarcol import cdl  # noqa: E402

CORNERS = probes.CORNERS
TYPICAL = "typ_1p20V_25C"
FAST = "fast_1p32V_m40C"
SEEDS = range(1, 31)
SWEEP_COLUMNS = ["high_drop", "low_drop"]
THRESHOLD_POINTS = 500
CRITERION_PER_SQUARE = 100e-9
FAST_TAIL_TARGET_UA = 70.0
WINDOW_MARGIN_MV = 20.0
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# Paths the study reads, for the uncommitted-change note
# Of cells/ only the two drawn CDLs count, because the topology and candidate runs read frozen copies.
INPUTS = ("studies/vddmin", "studies/review", "zarcol/cdl.py", "signoff/zarcol.limits.toml",
          "signoff/window.limits.toml", "cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl",
          "cells/zarcol_pfbias/zarcol_pfbias.cdl")


class Runner:
    """ngspice runs on a pool of worker folders, one run at a time in each."""

    def __init__(self, folder, jobs):
        self.count = 0
        self.busy = 0.0
        self.lock = threading.Lock()
        self.folders = queue.Queue()
        kit = Path(os.environ.setdefault("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        files = decks.subcircuit_files()
        for index in range(jobs):
            run = folder / f"worker{index}"
            if run.exists():
                shutil.rmtree(run)
            run.mkdir(parents=True)
            shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
            for name, text in files.items():
                (run / name).write_text(text)
            self.folders.put(run)

    def run(self, name, deck, names, table=None):
        """Values printed as 'name = number' and, if table is (file, columns), the columns of one wrdata file."""
        run = self.folders.get()
        try:
            with self.lock:
                self.count += 1
            began = time.monotonic()
            try:
                output = probes.ngspice(run, name, deck)
            except probes.ProbeError as error:
                raise StudyError(str(error)) from None
            finally:
                with self.lock:
                    self.busy += time.monotonic() - began
            # refuse any error line, even when the values were printed
            log = (run / f"{name}.out").read_text()
            errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
            if errors:
                raise StudyError(f"{name}: ngspice printed '{errors[0]}', see {run / (name + '.out')}")
            try:
                values = probes.read_measures(output, names)
            except probes.ProbeError as error:
                raise StudyError(f"{name}: {error}, see {run / (name + '.out')}") from None
            columns = None
            if table:
                path = run / table[0]
                if not path.is_file():
                    raise StudyError(f"{name}: ngspice wrote no {table[0]}")
                try:
                    columns = analysis.read_table(path.read_text(), table[1])
                except StudyError as error:
                    raise StudyError(f"{name}: {table[0]}: {error}") from None
                finally:
                    path.unlink()
            return values, columns
        finally:
            self.folders.put(run)


def commit():
    """Short commit of the checkout and whether the study's inputs differ from it."""
    def git(*words):
        try:
            result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        except OSError:
            return None
        return result.stdout.strip() if result.returncode == 0 else None

    head = git("rev-parse", "--short", "HEAD")
    if head is None:
        return "unknown (git rev-parse failed)"
    changed = []
    for path in INPUTS:
        status = git("status", "--porcelain", "--", path)
        if status is None:
            return head + ", with the state of its inputs unknown (git status failed)"
        if status:
            changed.append(path)
    return head + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")


def read_blobs():
    """Blob names of the files that the drawn runs read, which may differ from the commit."""
    paths = [*decks.DRAWN_PATHS.values(), analysis.CROSSED]
    return {path: decks.blob(path) for path in paths}


def table(headings, rows):
    """Markdown table; a pipe inside a cell (as in |V_TP|) is escaped."""
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"
    return "\n".join([line(headings), "|" + "---|" * len(headings)] + [line(row) for row in rows])


def number(value, digits):
    if value is None:
        return "n/a"
    text = f"{value:.{digits}f}"
    # a value that rounds to zero prints without a sign
    return text.lstrip("-") if float(text) == 0 else text


def simulate(runner, jobs, crossed, nets):
    """Every independent run of the study, in parallel; returns their results by kind."""
    started = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # paper claims at the typical corner, first because their transients take longest
        paper_names = ["on_high_ua", "on_low_ua", "off_high_ua", "off_low_ua", "high_v", "low_v", "mid_v",
                       "ten_s", "tpd_rise_s", "tpd_fall_s", "z_at_enable_v",
                       "z_least_v", "z_high_at_enable_v", "z_dip_v", "q_disabled_v"]
        for topology in decks.TOPOLOGIES:
            started[("paper", topology.key)] = pool.submit(
                runner.run, f"paper_{topology.key}", decks.paper_deck(topology, CORNERS[TYPICAL]), paper_names)

        # drawn cells at every crossed corner
        for corner, values in crossed.items():
            name = f"drawn_{corner}"
            started[("drawn", corner)] = pool.submit(
                runner.run, name, decks.drawn_sweep_deck(corner, values, nets),
                list(decks.drawn_operating_names(nets)), (f"{name}.dat", decks.DRAWN_COLUMNS))

        # supply sweeps
        for topology in decks.TOPOLOGIES:
            for corner, values in CORNERS.items():
                name = f"sweep_{topology.key}_{corner}"
                started[("sweep", topology.key, corner)] = pool.submit(
                    runner.run, name, decks.sweep_deck(topology, corner, values),
                    list(decks.operating_names(topology)), (f"{name}.dat", SWEEP_COLUMNS))
        # load and bias candidates, nominal and mismatch
        for corner, values in CORNERS.items():
            started[("nominal", corner)] = pool.submit(
                runner.run, f"candidates_{corner}", decks.candidate_deck(corner, values), list(decks.candidate_names()))
            for seed in SEEDS:
                started[("sample", corner, seed)] = pool.submit(
                    runner.run, f"candidates_{corner}_seed{seed}", decks.candidate_deck(corner, values, seed),
                    list(decks.candidate_names()))

        # collect in submission order
        results = {}
        done = 0
        try:
            for key, future in started.items():
                results[key] = future.result()
                done += 1
                if done % 20 == 0 or done == len(started):
                    print(f"vddmin: {done} of {len(started)} runs read", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def threshold_checks(runner, results, matched):
    """Constant-current threshold of the cell's MN5, of topology 2's MP7 and of the drawn load MP4 at typical."""
    checks = []
    topologies = {topology.key: topology for topology in decks.TOPOLOGIES}
    probed = [(key, topologies[key].path, topologies[key].cell, device, prefix, ("sweep", key, TYPICAL))
              for key, device, prefix in (("t3_nmos", "MN5", "mn5"), ("t2", "MP7", "switch"))]
    probed.append(("drawn", decks.DRAWN_PATHS[decks.BUFFER], decks.BUFFER, "MP4", "load",
                   ("drawn", matched[TYPICAL])))
    for key, path, cell, device, prefix, result in probed:
        sizes = cdl.read_cell(path, cell).device(device)
        model, width, length, fingers = sizes.model, sizes.w, sizes.l, sizes.ng
        values, _ = results[result]
        bias = {name: values[f"{prefix}_{name}_v"] for name in ("vds", "vsb", "vgs")}
        model_vt = values[f"{prefix}_vth_v"]
        name = f"threshold_{key}_{device.lower()}"
        deck = decks.threshold_deck(name, CORNERS[TYPICAL], model, f"{width:g}u", f"{length:g}u", fingers, bias,
                                    THRESHOLD_POINTS)
        checked, columns = runner.run(name, deck, ["check_vth_v"], (f"{name}.dat", ["drain_a"]))
        if abs(checked["check_vth_v"] - model_vt) > 1e-3:
            raise StudyError(f"{name}: the lone device gives vth {checked['check_vth_v']:.4f} V, not the "
                             f"buffer's {model_vt:.4f} V, so its bias is not the buffer's")
        criterion = CRITERION_PER_SQUARE * width / length
        gate = [abs(value) for value in columns["scale"]]
        sweep_vt = analysis.constant_current_vt(gate, columns["drain_a"], criterion)
        ratio = analysis.check_threshold(model_vt, sweep_vt)
        checks.append((key, device, bias, model_vt, criterion, sweep_vt, ratio))
    return checks


def bias_table(results):
    rows = []
    quantities = [
        ("V_BIAS (V)", lambda values: values["vbias_v"], 3),
        ("I_BIAS, tail current (uA)", lambda values: values["ibias_ua"], 2),
        ("V_T of MN5, PSP vth (V)", lambda values: values["mn5_vth_v"], 3),
        ("MN5 Vgs - V_T (V)", lambda values: values["mn5_vgs_v"] - values["mn5_vth_v"], 3),
        ("MN5 Vds (V)", lambda values: values["mn5_vds_v"], 3),
        ("MN5 vdss (V)", lambda values: values["mn5_vdss_v"], 3),
        ("MN2 Vgs (V)", lambda values: values["mn2_vgs_v"], 3),
        ("|V_TP| of MP6, PSP vth (V)", lambda values: values["mp6_vth_v"], 3),
        ("R_N of MN7, Vds / Id (kohm)", lambda values: values["switch_vds_v"] / values["switch_ids_a"] / 1e3, 2),
    ]
    for title, read, digits in quantities:
        rows.append([title] + [number(read(results[("sweep", "t3_nmos", corner)][0]), digits) for corner in CORNERS])
    values = [results[("sweep", "t2", corner)][0] for corner in CORNERS]
    rows.append(["|V_TP| of topology 2's MP7, PSP vth (V)"] + [number(value["switch_vth_v"], 3) for value in values])
    rows.append(["topology 2's MP7 Vsd (V)"] + [number(value["switch_vds_v"], 3) for value in values])
    values = [results[("sweep", "t4", corner)][0] for corner in CORNERS]
    rows.append(["topology 4's MP7 Vsg (V)"] + [number(value["switch_vgs_v"], 3) for value in values])
    rows.append(["|V_TP| of topology 4's MP7, PSP vth (V)"] + [number(value["switch_vth_v"], 3) for value in values])
    return table([f"zarcol_pfbuf_t3_1 at {decks.FROZEN_AT}, A low, enabled"] + list(CORNERS), rows)


def threshold_table(checks):
    rows = []
    for key, device, bias, model_vt, criterion, sweep_vt, ratio in checks:
        rows.append([f"{key} {device}", f"{bias['vds']:.3f}", number(bias["vsb"], 3), f"{model_vt:.4f}",
                     f"{criterion * 1e9:.0f} nA", f"{sweep_vt:.4f}", f"{ratio:.3f}"])
    return table(["device at typ_1p20V_25C", "|Vds| (V)", "Vsb, reverse (V)", "PSP vth (V)",
                  "criterion current", "constant-current V_T (V)", "ratio"], rows)


def switch_table(results):
    rows = []
    for topology in decks.TOPOLOGIES:
        if topology.kind not in ("t2", "t3"):
            continue
        for corner in CORNERS:
            values = results[("sweep", topology.key, corner)][0]
            resistance = values["switch_vds_v"] / values["switch_ids_a"]
            rows.append([topology.title, corner, f"{values['ibias_ua']:.2f}", f"{values['switch_vgs_v']:.3f}",
                         f"{values['switch_vth_v']:.3f}", f"{values['switch_vds_v'] * 1e3:.1f}",
                         f"{resistance / 1e3:.2f}"])
    return table(["topology", "corner", "I_BIAS (uA)", "switch |Vgs| (V)", "switch |V_T| (V)",
                  "I_BIAS R, switch |Vds| (mV)", "R (kohm)"], rows)


def drawn_minimum(values, columns, supply, limits):
    """Expression and sweep minimum supply of the drawn cells at one corner, by levels and by the load's triode.

    Returns the stack expression, the load expression with the load's terms, for the levels, the triode and
    both together the lowest passing supply (None if the corner's own supply fails) and whether the sweep
    passed down to its bottom, and the level limits that fail at the own supply or at the point below."""
    # V_BIAS is MN5's own gate-source voltage, because MN7 sits below MN5
    terms = {"vbias": values["mn5_vgs_v"], "vt": values["mn5_vth_v"], "vtp": 0.0,
             "ibias": values["ibias_ua"] * 1e-6, "rp": switch_resistance(values)}
    stack = analysis.expression("t3", terms)
    load = analysis.load_headroom({"vdd": supply, "vpbias": values["vpbias_v"], "vtp": values["load_vth_v"],
                                   "ibias": values["ibias_ua"] * 1e-6, "rp": load_resistance(values),
                                   "vdss": values["load_vdss_v"]})

    count = len(analysis.sweep_supplies())
    for name in decks.DRAWN_COLUMNS:
        if len(columns[name]) != count:
            raise StudyError(f"the drawn sweep at {supply} V has {len(columns[name])} points of {name}, not {count}")
    level_points, triode_points, both_points, failures = [], [], [], {}
    for index, voltage in enumerate(columns["scale"]):
        voltage = round(voltage, 6)
        missed = analysis.level_failures(columns["high_drop"][index], columns["low_drop"][index], limits)
        triode = analysis.in_triode(columns["load_overdrive"][index], columns["load_drop"][index])
        failures[voltage] = missed
        level_points.append((voltage, not missed))
        triode_points.append((voltage, triode))
        both_points.append((voltage, triode and not missed))
    by_levels = analysis.lowest_passing_or_bottom(level_points, supply)
    by_triode = analysis.lowest_passing_or_bottom(triode_points, supply)
    by_both = analysis.lowest_passing_or_bottom(both_points, supply)
    if by_levels[0] is None:
        failing = failures[round(supply, 6)]
    elif by_levels[1]:
        failing = []
    else:
        failing = failures[max(voltage for voltage in failures if voltage < by_levels[0])]
    return {"stack": stack, "load": load, "levels": by_levels, "triode": by_triode, "both": by_both,
            "failing": failing}


def switch_resistance(values):
    if values["switch_ids_a"] <= 0 or not math.isfinite(values["switch_ids_a"]):
        raise StudyError(f"the tail switch carries {values['switch_ids_a']} A")
    return values["switch_vds_v"] / values["switch_ids_a"]


def load_resistance(values):
    """R_P of the load MP4, its |V_DS| over its drain current."""
    if values["load_ids_a"] <= 0 or not math.isfinite(values["load_ids_a"]):
        raise StudyError(f"the load MP4 carries {values['load_ids_a']} A")
    return values["load_vds_v"] / values["load_ids_a"]


def minimum_supply(results, limits):
    """Expression and sweep minimum supply of every topology at every corner."""
    cell = {corner: results[("sweep", "t3_nmos", corner)][0] for corner in CORNERS}
    t2 = {corner: results[("sweep", "t2", corner)][0] for corner in CORNERS}
    found = {}
    for topology in decks.TOPOLOGIES:
        for corner, (_, _, supply, _) in CORNERS.items():
            values, columns = results[("sweep", topology.key, corner)]
            terms = {"vbias": values["vbias_v"], "vt": cell[corner]["mn5_vth_v"], "vtp": t2[corner]["switch_vth_v"],
                     "ibias": values["ibias_ua"] * 1e-6,
                     "rp": values["switch_vds_v"] / values["switch_ids_a"] if topology.kind == "t3" else 0.0}
            by_expression = analysis.expression(topology.kind, terms)
            points = []
            failing_at_supply = []
            for voltage, high, low in zip(columns["scale"], columns["high_drop"], columns["low_drop"]):
                failures = analysis.level_failures(high, low, limits)
                points.append((round(voltage, 6), not failures))
                if abs(voltage - supply) < 1e-6:
                    failing_at_supply = failures
            if len(points) != len(analysis.sweep_supplies()):
                raise StudyError(f"sweep of {topology.key} at {corner} has {len(points)} points")
            by_sweep = analysis.lowest_passing_supply(points, supply)
            below = []
            if by_sweep is not None:
                for voltage, high, low in zip(columns["scale"], columns["high_drop"], columns["low_drop"]):
                    if abs(voltage - (by_sweep - analysis.SWEEP_STEP)) < 1e-6:
                        below = analysis.level_failures(high, low, limits)
            found[(topology.key, corner)] = (by_expression, by_sweep, failing_at_supply or below, values)
    return found


def drawn_supply(results, corners, limits):
    """drawn_minimum of the drawn cells at each of the given corners."""
    found = {}
    for corner, (_, _, supply, _) in corners.items():
        values, columns = results[("drawn", corner)]
        try:
            found[corner] = drawn_minimum(values, columns, supply, limits)
        except StudyError as error:
            raise StudyError(f"drawn cells at {corner}: {error}") from None
    return found


def add_drawn(found, results, matched, limits):
    """The drawn cells' entries in the frozen topologies' table, at the study's corners and limits."""
    for corner, crossed in matched.items():
        values, columns = results[("drawn", crossed)]
        try:
            entry = drawn_minimum(values, columns, CORNERS[corner][2], limits)
        except StudyError as error:
            raise StudyError(f"drawn cells at {corner}: {error}") from None
        found[("drawn", corner)] = (entry["stack"], entry["levels"][0], entry["failing"], values)
    return found


def table_rows():
    return [(topology.key, topology.title) for topology in decks.TOPOLOGIES] + [("drawn", decks.DRAWN_TITLE)]


def sweep_text(by_sweep, failing, supply):
    if by_sweep is None:
        return f"does not fit, {', '.join(failing)} at {supply:.2f}"
    if not failing:
        return f"{by_sweep:.2f} fits, down to the sweep's bottom"
    return f"{by_sweep:.2f} fits, below it {', '.join(failing)}"


def supply_tables(found):
    rows = []
    for key, title in table_rows():
        row = [title]
        for corner, (_, _, supply, _) in CORNERS.items():
            by_expression, by_sweep, failing, _ = found[(key, corner)]
            expression_text = f"{by_expression:.3f} " + ("fits" if analysis.fits(by_expression, supply) else "does not fit")
            row += [expression_text, sweep_text(by_sweep, failing, supply)]
        rows.append(row)
    headings = ["topology"]
    for corner in CORNERS:
        headings += [f"{corner} expression (V)", f"{corner} sweep (V)"]
    minimum = table(headings, rows)

    rows = []
    for key, title in table_rows():
        row = [title]
        for corner in CORNERS:
            values = found[(key, corner)][3]
            row.append(f"{values['low_drop_mv'] - values['high_drop_mv']:.1f} / {values['high_drop_mv']:.1f} / "
                       f"{values['low_drop_mv']:.1f} / {values['ibias_ua']:.1f}")
        rows.append(row)
    levels = table(["topology: swing / high drop / low drop (mV) / tail (uA)"] + list(CORNERS), rows)
    return minimum, levels


def not_fitting(found):
    """Per corner, the topologies that miss by the sweep and by the expression."""
    lines = []
    for corner, (_, _, supply, _) in CORNERS.items():
        by_sweep = [key for key, _ in table_rows() if found[(key, corner)][1] is None]
        by_expression = [key for key, _ in table_rows() if not analysis.fits(found[(key, corner)][0], supply)]
        lines.append(f"- {corner} ({supply:.2f} V): sweep {', '.join(by_sweep) or 'none'}; "
                     f"expression {', '.join(by_expression) or 'none'}")
    return "\n".join(lines)


def headroom_table(results, corners, drawn):
    """The drawn load's own headroom at each crossed corner."""
    rows = []
    for corner, (_, _, supply, _) in corners.items():
        values = results[("drawn", corner)][0]
        load = drawn[corner]["load"]
        rows.append([corner, f"{supply:.2f}", f"{values['vpbias_v']:.3f}", f"{values['ibias_ua']:.2f}",
                     f"{load_resistance(values) / 1e3:.2f}", f"{load['drop'] * 1e3:.1f}",
                     f"{load['gate_source']:.3f}", f"{values['load_vth_v']:.3f}", f"{load['overdrive']:.3f}",
                     f"{load['margin'] * 1e3:+.1f}", f"{values['load_vdss_v']:.3f}",
                     f"{load['vdss_margin'] * 1e3:+.1f}", f"{values['replica_drop_v'] * 1e3:.1f}",
                     f"{values['loop_error_mv']:+.1f}"])
    return table(["corner", "VDD (V)", "V_PBIAS (V)", "I_BIAS (uA)", "R_P of MP4 (kohm)", "I_BIAS R_P (mV)",
                  "load |V_GS| (V)", "load |V_TP| (V)", "|V_GS| - |V_TP| (V)", "triode margin (mV)",
                  "PSP vdss (V)", "margin to vdss (mV)", "replica drop (mV)", "loop error (mV)"], rows)


def drawn_supply_table(results, corners, drawn):
    rows = []
    for corner, (_, _, supply, _) in corners.items():
        values = results[("drawn", corner)][0]
        entry = drawn[corner]
        cells = [corner, f"{supply:.2f}"]
        for value in (entry["load"]["minimum"], entry["stack"]):
            cells.append(f"{value:.3f} " + ("fits" if analysis.fits(value, supply) else "does not fit"))
        cells.append(sweep_text(entry["levels"][0], entry["failing"], supply))
        for key in ("triode", "both"):
            cells.append(lowest_text(*entry[key], supply))
        cells.append(f"{values['low_drop_mv'] - values['high_drop_mv']:.1f}")
        rows.append(cells)
    return table(["corner", "VDD (V)", "load: V_PBIAS + |V_TP| + I_BIAS R_P (V)",
                  "stack: 2 V_GS5 - V_T + I_BIAS R_N (V)", "sweep, levels (V)", "sweep, load in triode (V)",
                  "sweep, levels and triode (V)", "swing at VDD (mV)"], rows)


def lowest_text(lowest, at_bottom, supply):
    if lowest is None:
        return f"does not fit at {supply:.2f}"
    return f"{lowest:.2f} or below" if at_bottom else f"{lowest:.2f}"


def drawn_summary(results, corners, drawn):
    """Least and greatest of the drawn cells' figures over the crossed corners."""
    quantities = [
        ("V_PBIAS (V)", lambda corner: results[("drawn", corner)][0]["vpbias_v"], "{:.3f}"),
        ("swing (mV)", lambda corner: (results[("drawn", corner)][0]["low_drop_mv"]
                                       - results[("drawn", corner)][0]["high_drop_mv"]), "{:.1f}"),
        ("triode margin (mV)", lambda corner: drawn[corner]["load"]["margin"] * 1e3, "{:+.1f}"),
        ("margin to vdss (mV)", lambda corner: drawn[corner]["load"]["vdss_margin"] * 1e3, "{:+.1f}"),
        ("loop error (mV)", lambda corner: results[("drawn", corner)][0]["loop_error_mv"], "{:+.1f}"),
        ("tail current (uA)", lambda corner: results[("drawn", corner)][0]["ibias_ua"], "{:.2f}"),
    ]
    misfits = [corner for corner in corners if drawn[corner]["both"][0] is None]
    if not misfits:
        quantities.append(("sweep, levels and triode (V)", lambda corner: drawn[corner]["both"][0], "{:.2f}"))
    rows = []
    for title, read, form in quantities:
        values = {corner: read(corner) for corner in corners}
        least, greatest = analysis.least_and_greatest(values)
        rows.append([title, form.format(values[least]), least, form.format(values[greatest]), greatest])
    short = [corner for corner in corners if drawn[corner]["load"]["margin"] <= 0]
    saturated = [corner for corner in corners if drawn[corner]["load"]["vdss_margin"] <= 0]
    lines = [f"Corners whose own supply misses the levels or leaves the load out of triode: "
             f"{', '.join(misfits) or 'none'}.",
             f"Load out of triode by |V_GS| - |V_TP|: {', '.join(short) or 'none'}.",
             f"Load drop at or above PSP vdss: {', '.join(saturated) or 'none'}."]
    return table(["over the crossed corners", "least", "at", "greatest", "at"], rows), lines


def candidate_table(results, limits):
    low_edge, high_edge = limits["swing"]
    rows = []
    summary = []
    for candidate in decks.CANDIDATES:
        key = candidate.key
        margins = {}
        most_fast_tail = None
        for corner in CORNERS:
            nominal = results[("nominal", corner)][0]
            swings = [results[("sample", corner, seed)][0][f"swing_mv_{key}"] for seed in SEEDS]
            tails = [results[("sample", corner, seed)][0][f"ibias_ua_{key}"] for seed in SEEDS]
            smallest, largest = analysis.extremes(swings)
            least_tail, most_tail = analysis.extremes(tails)
            if corner == FAST:
                most_fast_tail = most_tail
            to_low, to_high = analysis.window_margins(smallest, largest, limits["swing"])
            margins[corner] = min(to_low, to_high)
            rows.append([candidate.title, corner, f"{nominal[f'swing_mv_{key}']:.1f}",
                         f"{smallest:.1f} to {largest:.1f}", f"{statistics.stdev(swings):.1f}",
                         f"{to_low:+.1f}", f"{to_high:+.1f}",
                         f"{nominal[f'ibias_ua_{key}']:.2f}", f"{least_tail:.2f} to {most_tail:.2f}",
                         f"{nominal[f'bias_cell_ua_{key}']:.2f}"])
        worst = analysis.worst_corner(margins)
        fast_tail = results[("nominal", FAST)][0][f"ibias_ua_{key}"]
        summary.append([candidate.title, worst, f"{margins[worst]:+.1f}",
                        "yes" if analysis.within(margins[worst], least=WINDOW_MARGIN_MV) else "no",
                        f"{fast_tail:.2f} / {most_fast_tail:.2f}",
                        "yes" if analysis.within(fast_tail, most=FAST_TAIL_TARGET_UA) else "no"])
    detail = table(["candidate", "corner", "swing (mV)", "swing over 30 samples (mV)", "sigma (mV)",
                    f"margin to {low_edge:g} mV", f"margin to {high_edge:g} mV", "tail (uA)",
                    "tail over 30 samples (uA)", "bias cell supply (uA)"], rows)
    verdict = table(["candidate", "worst corner", "least window margin (mV)",
                     f"at least {WINDOW_MARGIN_MV:g} mV", "tail at fast, nominal / largest sample (uA)",
                     f"nominal at most {FAST_TAIL_TARGET_UA:g} uA"], summary)
    return detail, verdict


def paper_table(results, limits):
    vdd = CORNERS[TYPICAL][2]
    rows = []
    for topology in decks.TOPOLOGIES:
        values = results[("paper", topology.key)][0]
        on = (values["on_high_ua"] + values["on_low_ua"]) / 2
        off = (values["off_high_ua"] + values["off_low_ua"]) / 2
        power = vdd * (on + off) / 2
        swing = (values["high_v"] - values["low_v"]) * 1e3
        row = [topology.title, f"{on:.2f}", f"{off * 1e3:.2f}", f"{power:.1f}", f"{swing:.1f}"]
        if analysis.within(swing, *limits["swing"]):
            rise, fall = values["tpd_rise_s"] * 1e12, values["tpd_fall_s"] * 1e12
            mean = (rise + fall) / 2
            row += [f"{rise:.0f}", f"{fall:.0f}", f"{mean:.0f}", f"{power * mean * 1e-3:.1f}",
                    f"{values['ten_s'] * 1e12:.0f}"]
        else:
            row += ["swing out of window"] * 5
        row += [f"{(vdd - values['z_at_enable_v']) * 1e3:.1f}", f"{(vdd - values['z_least_v']) * 1e3:.1f}",
                f"{(vdd - values['z_high_at_enable_v']) * 1e3:.1f}", f"{(vdd - values['z_dip_v']) * 1e3:.1f}",
                f"{values['q_disabled_v']:.3f}"]
        rows.append(row)
    return table(["buffer at typ_1p20V_25C", "I_DD enabled (uA)", "I_DD disabled (nA)", "power at 50% enable (uW)",
                  "swing (mV)", "tpd rise (ps)", "tpd fall (ps)", "tpd mean (ps)", "power-delay product (fJ)",
                  "output enable (ps)",
                  "A low: Z below VDD at enable (mV)", "A low: Z lowest after enable (mV below VDD)",
                  "A high: Z below VDD at enable (mV)", "A high: Z dip after enable (mV below VDD)",
                  "q while disabled, A low (V)"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum-supply study of the PFSCL buffer topologies")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "vddmin", help="run folder")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()
    runner = None
    try:
        # check the netlists and read the limits and corners
        decks.check_core_sizes()
        decks.check_cell_loads()
        nets = decks.check_drawn()
        limits = analysis.read_limits()
        crossed = analysis.read_corners()
        crossed_limits = analysis.read_limits(analysis.CROSSED, "_crossed")
        matched = analysis.match_corners(CORNERS, crossed)

        # run every deck, then the threshold cross-check
        blobs = read_blobs()
        runner = Runner(arguments.folder, arguments.jobs)
        results = simulate(runner, arguments.jobs, crossed, nets)
        checks = threshold_checks(runner, results, matched)
        if read_blobs() != blobs:
            raise StudyError("a drawn CDL or the crossed corners changed during the run")

        # judge and tabulate
        drawn = drawn_supply(results, crossed, crossed_limits)
        found = add_drawn(minimum_supply(results, limits), results, matched, limits)
        minimum, levels = supply_tables(found)
        headroom = headroom_table(results, crossed, drawn)
        drawn_minimum_table = drawn_supply_table(results, crossed, drawn)
        summary, notes = drawn_summary(results, crossed, drawn)
        detail, verdict = candidate_table(results, limits)
        paper = paper_table(results, limits)
    except (StudyError, probes.ProbeError, cdl.CdlError, OSError) as error:
        print(f"vddmin: {error}", file=sys.stderr)
        if runner is not None:
            print(f"vddmin: {runner.count} ngspice runs", file=sys.stderr)
        return 1

    # print the tables, the run count and the misfits last
    command = " ".join([".venv/bin/python studies/vddmin/vddmin.py", *(sys.argv[1:] if argv is None else argv)])
    print(f"# Minimum-supply study\n\nMade by `{command}` at commit {commit()}.\n")
    print("## Bias point\n")
    print(bias_table(results) + "\n")
    print("## Threshold by constant current\n")
    print(threshold_table(checks) + "\n")
    print(f"Each ratio lies inside {analysis.VT_RATIO_LOW:.3f} to {analysis.VT_RATIO_HIGH:.3f}.\n")
    print("## Tail switches\n")
    print(switch_table(results) + "\n")
    print("## Minimum supply, expression and sweep\n")
    print(minimum + "\n")
    print("## Levels at each corner's own supply\n")
    print(levels + "\n")
    print("## Load and bias candidates\n")
    print(detail + "\n")
    print(verdict + "\n")
    print("## Paper claims\n")
    print(paper + "\n")
    print("## Drawn cells at the crossed corners\n")
    read = ", ".join(f"{path.relative_to(ROOT)} (blob {name})" for path, name in blobs.items())
    print(f"The drawn runs read {read}. Each row is the buffer with A low, enabled.\n")
    print(headroom + "\n")
    print(drawn_minimum_table + "\n")
    print(summary + "\n")
    for line in notes:
        print(line + "\n")
    print(f"ngspice runs: {runner.count}, wall time {time.monotonic() - start:.1f} s, "
          f"summed run time {runner.busy:.1f} s\n")
    print("## Topologies that do not fit 1.2 V\n")
    print(not_fitting(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
