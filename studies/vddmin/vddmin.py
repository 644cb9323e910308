"""Minimum-supply study"""

import argparse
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
# cells/ is left out, because the study reads its own frozen copies of the two cells.
INPUTS = ("studies/vddmin", "studies/review", "zarcol/cdl.py", "signoff/zarcol.limits.toml")


class Runner:
    """ngspice runs on a pool of worker folders, one run at a time in each."""

    def __init__(self, folder, jobs):
        self.count = 0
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
            try:
                output = probes.ngspice(run, name, deck)
            except probes.ProbeError as error:
                raise StudyError(str(error)) from None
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


def table(headings, rows):
    """Markdown table; a pipe inside a cell (as in |V_TP|) is escaped."""
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"
    return "\n".join([line(headings), "|" + "---|" * len(headings)] + [line(row) for row in rows])


def number(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def simulate(runner, jobs):
    """Every independent run of the study, in parallel; returns their results by kind."""
    started = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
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
        # paper claims at the typical corner
        paper_names = ["on_high_ua", "on_low_ua", "off_high_ua", "off_low_ua", "high_v", "low_v", "mid_v",
                       "ten_s", "tpd_rise_s", "tpd_fall_s", "z_at_enable_v",
                       "z_least_v", "z_high_at_enable_v", "z_dip_v", "q_disabled_v"]
        for topology in decks.TOPOLOGIES:
            started[("paper", topology.key)] = pool.submit(
                runner.run, f"paper_{topology.key}", decks.paper_deck(topology, CORNERS[TYPICAL]), paper_names)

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


def threshold_checks(runner, results):
    """Constant-current threshold of the cell's MN5 and of topology 2's MP7 at the typical corner."""
    checks = []
    topologies = {topology.key: topology for topology in decks.TOPOLOGIES}
    for key, device, prefix in (("t3_nmos", "MN5", "mn5"), ("t2", "MP7", "switch")):
        topology = topologies[key]
        sizes = cdl.read_cell(topology.path, topology.cell).device(device)
        model, width, length, fingers = sizes.model, sizes.w, sizes.l, sizes.ng
        values, _ = results[("sweep", key, TYPICAL)]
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
        rows.append([f"{key} {device}", f"{bias['vds']:.3f}", f"{bias['vsb']:.3f}", f"{model_vt:.4f}",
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


def supply_tables(found):
    rows = []
    for topology in decks.TOPOLOGIES:
        row = [topology.title]
        for corner, (_, _, supply, _) in CORNERS.items():
            by_expression, by_sweep, failing, _ = found[(topology.key, corner)]
            expression_text = f"{by_expression:.3f} " + ("fits" if analysis.fits(by_expression, supply) else "does not fit")
            if by_sweep is None:
                sweep_text = f"does not fit, {', '.join(failing)} at {supply:.2f}"
            else:
                sweep_text = f"{by_sweep:.2f} fits, below it {', '.join(failing)}"
            row += [expression_text, sweep_text]
        rows.append(row)
    headings = ["topology"]
    for corner in CORNERS:
        headings += [f"{corner} expression (V)", f"{corner} sweep (V)"]
    minimum = table(headings, rows)

    rows = []
    for topology in decks.TOPOLOGIES:
        row = [topology.title]
        for corner in CORNERS:
            values = found[(topology.key, corner)][3]
            row.append(f"{values['low_drop_mv'] - values['high_drop_mv']:.1f} / {values['high_drop_mv']:.1f} / "
                       f"{values['low_drop_mv']:.1f} / {values['ibias_ua']:.1f}")
        rows.append(row)
    levels = table(["topology: swing / high drop / low drop (mV) / tail (uA)"] + list(CORNERS), rows)
    return minimum, levels


def not_fitting(found):
    """Per corner, the topologies that miss by the sweep and by the expression."""
    lines = []
    for corner, (_, _, supply, _) in CORNERS.items():
        by_sweep = [topology.key for topology in decks.TOPOLOGIES if found[(topology.key, corner)][1] is None]
        by_expression = [topology.key for topology in decks.TOPOLOGIES
                         if not analysis.fits(found[(topology.key, corner)][0], supply)]
        lines.append(f"- {corner} ({supply:.2f} V): sweep {', '.join(by_sweep) or 'none'}; "
                     f"expression {', '.join(by_expression) or 'none'}")
    return "\n".join(lines)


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
        # check the netlists and read the limits
        decks.check_core_sizes()
        decks.check_cell_loads()
        limits = analysis.read_limits()

        # run every deck, then the threshold cross-check
        runner = Runner(arguments.folder, arguments.jobs)
        results = simulate(runner, arguments.jobs)
        checks = threshold_checks(runner, results)

        # judge and tabulate
        found = minimum_supply(results, limits)
        minimum, levels = supply_tables(found)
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
    print(f"ngspice runs: {runner.count}, wall time {time.monotonic() - start:.1f} s\n")
    print("## Topologies that do not fit 1.2 V\n")
    print(not_fitting(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
