"""Bias-loop study"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.biasloop import analysis, decks, schemes  # noqa: E402
from studies.biasloop.analysis import StudyError, margin_text, table  # noqa: E402

OUT = ROOT / "build" / "biasloop"
REPORT = ROOT / "reports" / "bias-scheme.md"
BEGIN = "<!-- begin figures, written by studies/biasloop/biasloop.py -->"
END = "<!-- end figures -->"
SEEDS = range(1, 31)
MAX_JOBS = 2
LEVEL_TOLERANCE_MV = 1.0
CURRENT_TOLERANCE_UA = 0.1
SIZING_TARGET_MV = 400.0
SIZING_STEPS = 10
# body length of one rppd load (um) over which the sizing bisects
SIZING_BRACKET_UM = (2.0, 32.0)
AREA_FIGURE = f"{schemes.BUFFER}.area_um2"
INPUTS = ("cells/zarcol_pfbias/zarcol_pfbias.cdl", "cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl",
          *(f"benches/{bench}.sp" for bench in ("pfbuf_dc", "pfbias_dc", "bus2", "pfbuf_tran")),
          "studies/biasloop", "signoff/zarcol.limits.toml")

PRINTING = threading.Lock()


def say(text=""):
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


class Runner:
    """ngspice runs in one folder, each deck and log under its own name."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.count = 0
        self.lock = threading.Lock()
        self.stop = threading.Event()
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        try:
            shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        except OSError as error:
            raise StudyError(f"cannot copy the kit's .spiceinit: {error}") from None

    def run(self, name, deck, expected):
        if self.stop.is_set():
            raise StudyError("stopped after a failure in another run")
        (self.folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True,
                                    text=True, env=environment)
        except OSError as error:
            raise StudyError(f"cannot start ngspice: {error}") from None
        with self.lock:
            self.count += 1
        output = result.stdout + result.stderr
        log = self.folder / f"{name}.txt"
        log.write_text(f"* ngspice output of {name}.sp, written by {schemes.GENERATOR}\n{output}")
        if result.returncode != 0:
            raise StudyError(f"{name}: ngspice ended with {result.returncode}, see {log}")
        try:
            return analysis.read_log(output, expected)
        except StudyError as error:
            raise StudyError(f"{name}: {error}, see {log}") from None


def run_all(runner, jobs, tasks, done):
    """Run (key, name, deck, expected) tasks on jobs workers; done(key, values) sees each in task order."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(runner.run, name, deck, expected)) for key, name, deck, expected in tasks]
        try:
            for key, future in futures:
                results[key] = future.result()
                done(key, results[key])
        except BaseException:
            runner.stop.set()
            pool.shutdown(cancel_futures=True)
            raise
    return results


def git_state():
    """Short commit and the study's inputs that differ from it."""
    def git(*words):
        try:
            result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        except OSError:
            return None
        return result.stdout if result.returncode == 0 else None

    head = git("rev-parse", "--short", "HEAD")
    status = git("status", "--porcelain", "--untracked-files=normal", "--", *INPUTS)
    if head is None or status is None:
        raise StudyError("git cannot name the commit or the state of the study's inputs")
    changed = sorted({line[3:].strip() for line in status.splitlines() if line.strip()})
    blobs = []
    for cell in schemes.CELLS:
        blob = git("hash-object", f"cells/{cell}/{cell}.cdl")
        if blob is None:
            raise StudyError(f"git cannot hash cells/{cell}/{cell}.cdl")
        blobs.append(f"{cell}.cdl as blob {blob.strip()[:7]}")
    return (head.strip() + (f" with uncommitted changes ({', '.join(changed)})" if changed else "") +
            f", the drawn CDLs read as {' and '.join(blobs)}")


# phases
def nominal(runner, jobs, found):
    tasks = [((scheme.key, corner.name), f"levels_{scheme.key}_{corner.name}", decks.levels_deck(scheme, corner),
              decks.level_names(scheme)) for scheme in found for corner in decks.CORNERS]

    def done(key, values):
        values = analysis.single(values)
        line = (f"[nominal] {key[0]:16s} {key[1]:20s} swing {values['swing_mv']:6.1f} mV, bus2 low "
                f"{values['b1_low_drop_mv']:6.1f} mV, tail {values['tail_ua']:5.1f} uA")
        if "vpbias_v" in values:
            line += f", VPBIAS {values['vpbias_v']:.3f} V, rload - vref {values['rload_vref_mv']:+6.1f} mV"
        say(line)

    results = run_all(runner, jobs, tasks, done)
    table_of = {scheme.key: {} for scheme in found}
    for (key, corner), values in results.items():
        table_of[key][corner] = analysis.single(values)
    return table_of


def bench_checks(runner, jobs, found, levels):
    """The benches themselves at the typical corner, against the study's own operating-point deck."""
    corner = decks.TYPICAL
    tasks = [((scheme.key, bench), f"{bench}_{scheme.key}_{corner.name}", decks.bench_deck(bench, scheme, corner),
              names) for scheme in found for bench, names in decks.BENCH_NAMES.items()]
    results = run_all(runner, jobs, tasks, lambda key, values: say(f"[bench] {key[0]:16s} {key[1]} read"))
    largest = {"mv": 0.0, "ua": 0.0}
    for scheme in found:
        mine = levels[scheme.key][corner.name]
        pairs = []
        dc = results[(scheme.key, "pfbuf_dc")]
        for name in ("swing_mv", "high_drop_mv", "low_drop_mv"):
            pairs.append((f"pfbuf_dc {name}", mine[name], dc[name][0], "mv"))
        pairs.append(("pfbias_dc ibias_ua, A low", mine["tail_ua"], results[(scheme.key, "pfbias_dc")]["ibias_ua"][0],
                      "ua"))
        bus = results[(scheme.key, "bus2")]
        for name in ("b1_high_drop_mv", "b1_low_drop_mv", "b2_high_drop_mv", "b2_low_drop_mv"):
            pairs.append((f"bus2 {name}", mine[name], bus[name][0], "mv"))
        for what, first, second, unit in pairs:
            tolerance = LEVEL_TOLERANCE_MV if unit == "mv" else CURRENT_TOLERANCE_UA
            analysis.agree(f"{scheme.key} at {corner.name}, {what} (levels deck against bench)", first, second, tolerance)
            largest[unit] = max(largest[unit], abs(first - second))
    say(f"[bench] every scheme's levels deck agrees with pfbuf_dc, pfbias_dc and bus2 at {corner.name}: "
        f"largest difference {largest['mv']:.3f} mV, {largest['ua']:.4f} uA")
    return largest


def size_rppd_loads(runner):
    """Bisect the rppd loads' body length for the target swing at typical; the nearest size wins."""
    swings, sizes = {}, {}

    def measure(total, label):
        size = schemes.split_length(total)
        if size not in swings:
            scheme = schemes.rppd_loads(*size)
            values = runner.run(f"size_rppd_loads_{len(swings)}", decks.levels_deck(scheme, decks.TYPICAL),
                                decks.level_names(scheme))
            swings[size] = analysis.single(values)["swing_mv"]
        say(f"[size] rppd_loads {label:13s} {total:7.3f} um per load as {size[0]} x {size[1]:g} um, "
            f"swing {swings[size]:.1f} mV at {decks.TYPICAL.name}")
        sizes[label] = size
        return swings[size]

    steps = analysis.bisect(measure, *SIZING_BRACKET_UM, SIZING_STEPS, SIZING_TARGET_MV)
    picked = analysis.nearest({label: value for label, _, value in steps}, SIZING_TARGET_MV)
    count, length = sizes[picked]
    say(f"[size] rppd_loads takes {count} x {schemes.RESISTOR_WIDTH:g}/{length:g} um per load ({picked})")
    rows = [(label, total, *sizes[label], value) for label, total, value in steps]
    return schemes.rppd_loads(count, length), rows, picked


def mismatch_corners(levels):
    """Typical, then the corners of the drawn scheme's least and greatest nominal swing."""
    rows = analysis.complete(levels["drawn"], [corner.name for corner in decks.CORNERS], "the drawn scheme's levels")
    least, greatest = analysis.least_greatest({corner: values["swing_mv"] for corner, values in rows})
    by_name = {corner.name: corner for corner in decks.CORNERS}
    picked = [decks.TYPICAL]
    for name in (least, greatest):
        if by_name[name] not in picked:
            picked.append(by_name[name])
    return picked, least, greatest


def mismatch(runner, jobs, found, corners):
    tasks = [((scheme.key, corner.name, seed), f"levels_{scheme.key}_{corner.name}_seed{seed}",
              decks.levels_deck(scheme, corner, seed), decks.level_names(scheme))
             for scheme in found for corner in corners for seed in SEEDS]
    samples = {}

    def done(key, values):
        scheme, corner, seed = key
        samples.setdefault((scheme, corner), []).append(analysis.single(values))
        if seed == SEEDS[-1]:
            spread = summary(samples[(scheme, corner)])
            say(f"[mismatch] {scheme:16s} {corner:20s} swing {spread['swing'][0]:.1f}..{spread['swing'][1]:.1f} mV "
                f"(sigma {spread['swing'][2]:.1f}), bus2 low {spread['low'][0]:.1f}..{spread['low'][1]:.1f} mV "
                f"(sigma {spread['low'][2]:.1f}), bus2 high worst {spread['high']:.1f} mV")

    run_all(runner, jobs, tasks, done)
    return samples


def summary(values):
    """Spreads of one scheme at one corner over its samples; bus2 levels pool both buffers."""
    if len(values) != len(SEEDS):
        raise StudyError(f"{len(values)} samples, not {len(SEEDS)}")
    lows = [sample[name] for sample in values for name in ("b1_low_drop_mv", "b2_low_drop_mv")]
    highs = [sample[name] for sample in values for name in ("b1_high_drop_mv", "b2_high_drop_mv")]
    return {"swing": analysis.spread([sample["swing_mv"] for sample in values]),
            "low": analysis.spread(lows), "high": max(highs)}


def transients(runner, jobs, found):
    tasks = [((scheme.key, corner.name), f"pfbuf_tran_{scheme.key}_{corner.name}",
              decks.bench_deck("pfbuf_tran", scheme, corner), decks.TRAN_NAMES)
             for scheme in found for corner in decks.LIBRARY]

    def done(key, values):
        values = analysis.single(values)
        say(f"[pfbuf_tran] {key[0]:16s} {key[1]:20s} tpd {values['tpd_ps']:.0f} ps, ten {values['ten_ps']:.0f} ps, "
            f"max_rate {values['max_rate_mbps']:.0f} Mb/s")

    results = run_all(runner, jobs, tasks, done)
    return {key: analysis.single(values) for key, values in results.items()}


# tables
def range_text(values, digits=1):
    return f"{min(values):.{digits}f}..{max(values):.{digits}f}"


def scheme_table(found):
    rows = []
    for scheme in found:
        buffer = schemes.parse(scheme.texts[schemes.BUFFER], schemes.BUFFER)
        if any(device.name.upper() in schemes.RESISTOR_LOADS for device in buffer.devices):
            width, length = schemes.load_size(scheme.texts)
            loads = f"{width:g}/{length:g}"
        else:
            count, width, length = schemes.resistor_load_size(scheme.texts[schemes.BUFFER])
            loads = f"rppd, {count} x {width:g}/{length:g} each"
        bias = schemes.parse(scheme.texts[schemes.BIAS], schemes.BIAS)
        replica = [device.m for device in bias.devices if device.name.upper() == "MPR"]
        if scheme.loop:
            chain = schemes.divider(bias)
            divider = (f"{chain.top} + {chain.bottom} of {chain.segments[0].w:g}/{chain.segments[0].l:g}, "
                       f"{chain.share.numerator}/{chain.share.denominator} of VDD")
        else:
            divider = "none"
        rows.append([scheme.key, scheme.title, loads, str(replica[0]) if replica else "none", divider])
    return table(["scheme", "description", "loads W/L (um)", "replica copies (m of MPR)",
                  "divider, segments above + below vref of W/L (um), drop"], rows)


def nominal_tables(found, levels, limits):
    names = [corner.name for corner in decks.CORNERS]
    summary_rows, swing_rows = [], {name: [name] for name in names}
    for scheme in found:
        rows = analysis.complete(levels[scheme.key], names, f"the nominal table of {scheme.key}")
        values = dict(rows)
        swings = {corner: row["swing_mv"] for corner, row in rows}
        least, greatest = analysis.least_greatest(swings)
        outside = [corner for corner, swing in swings.items()
                   if not analysis.inside(min(analysis.margins(swing, swing, limits.swing)))]
        lows = [row[name] for _, row in rows for name in ("b1_low_drop_mv", "b2_low_drop_mv")]
        highs = [row[name] for _, row in rows for name in ("b1_high_drop_mv", "b2_high_drop_mv")]
        low_outside = [corner for corner, row in rows
                       if not analysis.inside(min(analysis.margins(min(row["b1_low_drop_mv"], row["b2_low_drop_mv"]),
                                                                   max(row["b1_low_drop_mv"], row["b2_low_drop_mv"]),
                                                                   limits.bus2_low)))]
        loop = [row for _, row in rows if "vpbias_v" in row]
        summary_rows.append([
            scheme.key, f"{swings[least]:.1f} ({least})", f"{swings[greatest]:.1f} ({greatest})",
            str(len(outside)), range_text(lows), str(len(low_outside)), f"{max(highs):.1f}",
            range_text([row["tail_ua"] for _, row in rows]), f"{max(row['bias_ua'] for _, row in rows):.1f}",
            range_text([row["vpbias_v"] for row in loop], 3) if loop else "n/a",
            range_text([row["rload_vref_mv"] for row in loop]) if loop else "n/a",
        ])
        for corner in names:
            swing_rows[corner].append(f"{values[corner]['swing_mv']:.1f}")
    summary = table(["scheme", "swing least (mV)", "swing greatest (mV)",
                     f"corners outside {limits.swing.low:g}..{limits.swing.high:g}", "bus2 low (mV)",
                     "corners with bus2 low outside", "bus2 high worst (mV)", "tail (uA)",
                     "bias cell supply greatest (uA)", "VPBIAS (V)", "rload - vref (mV)"], summary_rows)
    swing = table(["corner"] + [scheme.key for scheme in found], list(swing_rows.values()))

    drawn = []
    for corner, row in analysis.complete(levels["drawn"], names, "the nominal table of drawn"):
        drawn.append([corner, f"{row['swing_mv']:.1f}", f"{row['b1_low_drop_mv']:.1f}", f"{row['b1_high_drop_mv']:.1f}",
                      f"{row['tail_ua']:.1f}", f"{row['bias_ua']:.1f}", f"{row['vpbias_v']:.3f}",
                      f"{row['rload_vref_mv']:+.1f}", f"{row['otail_v']:.3f}"])
    detail = table(["corner", "swing (mV)", "bus2 low (mV)", "bus2 high (mV)", "tail (uA)", "bias cell supply (uA)",
                    "VPBIAS (V)", "rload - vref (mV)", "OTA tail node (V)"], drawn)

    ota = []
    for corner, row in analysis.complete(levels["ota_5t"], names, "the nominal table of ota_5t"):
        ota.append([corner, f"{row['vpbias_v']:.3f}", f"{row['otail_v']:.3f}", f"{row['rload_vref_mv']:+.1f}",
                    f"{row['swing_mv']:.1f}", f"{levels['drawn'][corner]['vpbias_v']:.3f}"])
    five = table(["corner", "ota_5t VPBIAS (V)", "ota_5t OTA tail node (V)", "ota_5t rload - vref (mV)",
                  "ota_5t swing (mV)", "drawn VPBIAS (V)"], ota)
    return summary, swing, detail, five


def rppd_loads_text(sizing, levels, goal):
    """The rppd-load baseline's sizing steps, body area and nominal spread."""
    scheme, steps, picked = sizing
    count, width, length = schemes.resistor_load_size(scheme.texts[schemes.BUFFER])
    area = schemes.body_area(scheme.texts[schemes.BUFFER])
    rows = [[label + (" (taken)" if label == picked else ""), f"{total:.3f}", str(segments), f"{segment:g}",
             f"{value:.1f}"] for label, total, segments, segment, value in steps]
    names = [corner.name for corner in decks.CORNERS]
    swings = {corner: row["swing_mv"] for corner, row in analysis.complete(levels[scheme.key], names,
                                                                           f"the nominal table of {scheme.key}")}
    least, greatest = analysis.least_greatest(swings)
    if swings[least] <= 0:
        raise StudyError(f"{scheme.key} swings {swings[least]:.1f} mV at {least}")
    low, high = SIZING_BRACKET_UM
    return "\n".join([
        f"The loads are bisected over {low:g} to {high:g} um of body length each, in {SIZING_STEPS} steps on "
        f"{decks.TYPICAL.name}, for a nominal swing of {SIZING_TARGET_MV:g} mV, and the evaluated size nearest "
        f"that swing is taken. A body length is split into the fewest equal segments of at most "
        f"{schemes.LONGEST_SEGMENT:g} um, on the {schemes.GRID * 1000:g} nm grid.", "",
        table(["run", "body length per load (um)", "segments per load", f"segment L (um), W = {width:g} um",
               f"swing at {decks.TYPICAL.name} (mV)"], rows), "",
        f"rppd_loads takes {count} segments of {width:g}/{length:g} um per load, {area:.3f} um2 of rppd body "
        f"(w * l summed over both loads), {100 * area / goal:.0f} % of the {goal:g} um2 area goal of "
        f"{schemes.BUFFER}. Its nominal swing runs from {swings[least]:.1f} mV ({least}) to {swings[greatest]:.1f} mV "
        f"({greatest}) over the {len(names)} corners, a ratio of {swings[greatest] / swings[least]:.2f}.",
    ])


def transient_table(found, tran):
    names = [corner.name for corner in decks.LIBRARY]
    rows = []
    for scheme in found:
        values = dict(analysis.complete({corner: tran[(scheme.key, corner)] for corner in names
                                         if (scheme.key, corner) in tran}, names, f"the pfbuf_tran table of {scheme.key}"))
        rows.append([scheme.key] + [" / ".join(f"{values[corner][name]:.{digits}f}" for corner in names)
                                    for name, digits in (("swing_mv", 1), ("tpd_ps", 0), ("ten_ps", 0),
                                                         ("max_rate_mbps", 0))])
    labels = " / ".join(corner.name for corner in decks.LIBRARY)
    return table(["scheme", f"swing (mV), {labels}", "tpd (ps)", "ten (ps)", "max_rate (Mb/s)"], rows)


def mismatch_tables(found, corners, samples, limits):
    rows, verdict = [], []
    for scheme in found:
        analysis.complete({corner: values for (key, corner), values in samples.items() if key == scheme.key},
                          [corner.name for corner in corners], f"the mismatch table of {scheme.key}")
    for scheme in found:
        worst = None
        for corner in corners:
            spread = summary(samples[(scheme.key, corner.name)])
            swing_low, swing_high = analysis.margins(spread["swing"][0], spread["swing"][1], limits.swing)
            bus_low, bus_high = analysis.margins(spread["low"][0], spread["low"][1], limits.bus2_low)
            high_margin = limits.bus2_high_max - spread["high"]
            rows.append([scheme.key, corner.name, f"{spread['swing'][0]:.1f}..{spread['swing'][1]:.1f}",
                         f"{spread['swing'][2]:.1f}", margin_text(swing_low), margin_text(swing_high),
                         f"{spread['low'][0]:.1f}..{spread['low'][1]:.1f}", f"{spread['low'][2]:.1f}",
                         margin_text(bus_low), margin_text(bus_high), f"{spread['high']:.1f}", margin_text(high_margin)])
            for margin, what in ((swing_low, f"swing, {limits.swing.low:g} mV"),
                                 (swing_high, f"swing, {limits.swing.high:g} mV"),
                                 (bus_low, f"bus2 low, {limits.bus2_low.low:g} mV"),
                                 (bus_high, f"bus2 low, {limits.bus2_low.high:g} mV"),
                                 (high_margin, f"bus2 high, {limits.bus2_high_max:g} mV")):
                if worst is None or margin < worst[0]:
                    worst = (margin, corner.name, what)
        verdict.append([scheme.key, margin_text(worst[0]), worst[1], worst[2]])
    edges = (f"margin to {limits.swing.low:g}", f"margin to {limits.swing.high:g}")
    detail = table(["scheme", "corner", "swing (mV)", "sigma (mV)", *edges, "bus2 low (mV)", "sigma (mV)",
                    f"margin to {limits.bus2_low.low:g}", f"margin to {limits.bus2_low.high:g}",
                    "bus2 high worst (mV)", f"margin to {limits.bus2_high_max:g}"], rows)
    least = table(["scheme", "least margin (mV)", "corner", "figure and edge"], verdict)
    return detail, least


def figures(found, levels, largest, corners, picks, samples, tran, limits, run_line, sizing, goal):
    summary, swing, detail, five = nominal_tables(found, levels, limits)
    resistor = rppd_loads_text(sizing, levels, goal)
    mismatch_detail, least = mismatch_tables(found, corners, samples, limits)
    seeds = f"{SEEDS[0]} to {SEEDS[-1]}"
    return "\n".join([
        run_line, "",
        "### Schemes", "", scheme_table(found), "",
        f"### Nominal, {len(decks.CORNERS)} corners", "", summary, "",
        "Swing (mV) of every scheme at every corner:", "", swing, "",
        "The drawn scheme at every corner:", "", detail, "",
        "The five-transistor OTA against the drawn one:", "", five, "",
        "### rppd loads, a reported baseline", "", resistor, "",
        f"The levels deck agrees with the benches pfbuf_dc, pfbias_dc and bus2 run on each scheme at "
        f"{decks.TYPICAL.name} within {largest['mv']:.3f} mV and {largest['ua']:.4f} uA.", "",
        f"### Mismatch, seeds {seeds}", "",
        f"Corners: {', '.join(corner.name for corner in corners)} (the drawn scheme's least nominal swing is at "
        f"{picks[0]}, its greatest at {picks[1]}). Swing is over {len(SEEDS)} samples, a bus2 level over both "
        f"buffers of each sample ({2 * len(SEEDS)} values), and sigma is the sample standard deviation.", "",
        mismatch_detail, "",
        "Least margin of each scheme over those corners:", "", least, "",
        "### Delay and enable time, pfbuf_tran", "", transient_table(found, tran), "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias-loop study of the bias scheme on the schematic netlists")
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--report", type=Path, default=REPORT, help="report whose figures block is rewritten")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    start = time.monotonic()
    runner = None
    try:
        # check the inputs before any run
        state = git_state()
        limits = analysis.read_limits()
        report_text = arguments.report.read_text()
        analysis.replace_block(report_text, BEGIN, END, "")
        goal = analysis.read_goal(AREA_FIGURE)
        found = schemes.schemes()
        say(f"baseline copies equal git show {schemes.BASELINE_AT}; {len(found)} schemes: "
            f"{', '.join(scheme.key for scheme in found)}, and rppd_loads after its sizing")
        runner = Runner(OUT / "runs")

        # size the rppd loads, a reported baseline
        sizing = size_rppd_loads(runner)
        found.append(sizing[0])

        # nominal levels, the bench check, mismatch, transients
        levels = nominal(runner, arguments.jobs, found)
        largest = bench_checks(runner, arguments.jobs, found, levels)
        corners, least, greatest = mismatch_corners(levels)
        say(f"drawn nominal swing least at {least}, greatest at {greatest}")
        samples = mismatch(runner, arguments.jobs, found, corners)
        tran = transients(runner, arguments.jobs, found)

        # the figures hold only if the drawn CDLs stayed as read
        drawn = next(scheme for scheme in found if scheme.key == "drawn")
        for cell in schemes.CELLS:
            if schemes.read(schemes.drawn_path(cell)) != drawn.texts[cell]:
                raise StudyError(f"cells/{cell}/{cell}.cdl changed during the run")
        if git_state() != state:
            raise StudyError("the study's inputs changed during the run")

        # tables, with the run that made them
        wall = time.monotonic() - start
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
        command = " ".join([".venv/bin/python studies/biasloop/biasloop.py",
                            *(sys.argv[1:] if argv is None else argv)])
        run_line = (f"Made by `{command}` at commit {state}: {runner.count} ngspice runs, "
                    f"{wall:.0f} s wall time, {cpu:.0f} s CPU time.")
        block = figures(found, levels, largest, corners, (least, greatest), samples, tran, limits, run_line,
                        sizing, goal)
    except (StudyError, OSError) as error:
        say(f"biasloop: {error}")
        if runner is not None:
            say(f"biasloop: {runner.count} ngspice runs before the failure, {time.monotonic() - start:.0f} s")
        return 1

    # print and write the figures
    say()
    say(block)
    (OUT / "figures.md").write_text(f"<!-- Generated by {schemes.GENERATOR} -->\n{block}")
    arguments.report.write_text(analysis.replace_block(arguments.report.read_text(), BEGIN, END, block))
    say(f"wrote {OUT.relative_to(ROOT) / 'figures.md'} and the figures of {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
