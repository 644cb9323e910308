"""pfrx_dc and keep_dc benches"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
RUNS = ROOT / "build" / "tests" / "rx_benches"
CELLS = ("zarcol_pfbias", "zarcol_pfbuf_t3_1", "zarcol_pfrx_1", "zarcol_pfkeep_1")
CORNERS = {
    "typ_1p20V_25C": ("tt", 25, 1.2, "typ"),
    "slow_1p08V_125C": ("ss", 125, 1.08, "wcs"),
    "fast_1p32V_m40C": ("ff", -40, 1.32, "bcs"),
}
TYPICAL = "typ_1p20V_25C"
PFRX_NAMES = ("idd_high_ua", "idd_low_ua", "trip_drop_mv")
KEEP_NAMES = ("idle_drop_mv", "low_drop_mv", "keeper_ua")
FIGURE = re.compile(r"^(\w+)\s*=(.*)$")
FAILURE = re.compile(r"error|aborted|failed|too small", re.IGNORECASE)
STUB_OHMS = 1e6


class BenchError(Exception):
    pass


# ngspice output
def check_output(text):
    """Refuse a run whose log shows an ngspice error, an aborted analysis or a failed measure."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")


def read_figures(text, names):
    """Values printed as 'name = number'; each name exactly once, with a number."""
    check_output(text)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not value:
            raise BenchError(f"{name} printed without a value")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {' '.join(missing)}")
    return found


def messages(text, bench):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(f"{bench}:")]


# decks on the schematic netlists
def subcircuit(text):
    """A CDL cell as an ngspice subcircuit; kit MOS devices are subcircuits, so M becomes XM."""
    return re.sub(r"(?m)^M", "XM", text)


def bench_body(bench):
    """The bench without its title line."""
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        return path.read_text().split("\n", 1)[1]
    except (OSError, IndexError):
        raise BenchError(f"cannot read {path}") from None


def header(title, corner, includes, params=None):
    process, temperature, vdd, resistor = CORNERS[corner]
    lines = [f"* {title} at {corner}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".lib cornerRES.lib res_{resistor}",
             f".temp {temperature}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f".include {include}" for include in includes]
    return "\n".join(lines) + "\n"


def cell_files(stand_ins=None):
    """Netlist file for every cell: the CDL as a subcircuit, or a stand-in from tests/cases/benches."""
    stand_ins = stand_ins or {}
    files = {}
    for cell in CELLS:
        if cell in stand_ins:
            files[f"{cell}.sp"] = (CASES / stand_ins[cell]).read_text()
        else:
            files[f"{cell}.sp"] = subcircuit((ROOT / "cells" / cell / f"{cell}.cdl").read_text())
    return files


def bench_deck(bench, corner=TYPICAL, stand_ins=None, params=None, includes=None, body=None):
    """The bench on the cells' netlists; includes can name a file that is not written, to test a miss."""
    includes = includes or [f"{cell}.sp" for cell in CELLS]
    title = f"{bench} on the schematic netlists"
    if stand_ins:
        title += " with " + ", ".join(sorted(stand_ins.values()))
    return header(title, corner, includes, params) + (body or bench_body(bench)), cell_files(stand_ins)


def run_ngspice(folder, name, deck, files):
    """Run one deck in its own folder under build/tests; a non-zero exit raises with ngspice's first error."""
    run = RUNS / folder
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    for file_name, text in files.items():
        (run / file_name).write_text(text)
    (run / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True,
                                env=environment, timeout=300)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past 300 s on {run / (name + '.sp')}") from None
    text = result.stdout + result.stderr
    (run / f"{name}.out").write_text(text)
    if result.returncode != 0:
        first = next((line.strip() for line in text.splitlines() if FAILURE.search(line)), "no error line")
        raise BenchError(f"ngspice exited with {result.returncode} on {run / (name + '.sp')}: {first}")
    return run, result.stdout


def run_bench(bench, folder=None, **options):
    deck, files = bench_deck(bench, **options)
    print(f"running benches/{bench}.sp in {RUNS / (folder or bench)}")
    return run_ngspice(folder or bench, bench, deck, files)


def no_trip(text):
    """Output of a pfrx_dc run that must carry a reason and no trip_drop_mv line."""
    assert not re.search(r"(?m)^\s*trip_drop_mv\s*=", text)
    with pytest.raises(BenchError, match="not printed: trip_drop_mv"):
        read_figures(text, PFRX_NAMES)
    reasons = messages(text, "pfrx_dc")
    print(f"  {' / '.join(reasons)}")
    assert len(reasons) == 1
    return reasons[0]


# reading cases
def test_case_output_reads():
    figures = read_figures((CASES / "pfrx_dc_output.txt").read_text(), PFRX_NAMES)
    assert figures == {"idd_high_ua": 25.6853, "idd_low_ua": 35.7645, "trip_drop_mv": 178.074}


@pytest.mark.parametrize("case, says", [
    ("pfrx_dc_no_trip.txt", "not printed: trip_drop_mv"),
    ("pfrx_dc_empty.txt", "without a value"),
    ("pfrx_dc_garbled.txt", "not a number"),
    ("pfrx_dc_twice.txt", "printed twice"),
    ("pfrx_dc_error.txt", "ngspice reported"),
])
def test_case_output_fails(case, says):
    print(f"reading {case}")
    with pytest.raises(BenchError, match=says):
        read_figures((CASES / case).read_text(), PFRX_NAMES)


# pfrx_dc on the receiver as drawn
def test_pfrx_prints_each_figure():
    _, text = run_bench("pfrx_dc")
    figures = read_figures(text, PFRX_NAMES)
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    assert messages(text, "pfrx_dc") == []
    assert figures["idd_low_ua"] > figures["idd_high_ua"] > 0


# pfrx_dc on stand-in receivers
@pytest.mark.parametrize("drop", [0.15, 0.2, 0.499])
def test_pfrx_finds_a_known_trip(drop):
    _, text = run_bench("pfrx_dc", folder=f"pfrx_step_{drop * 1000:.0f}",
                        stand_ins={"zarcol_pfrx_1": "pfrx_stub_step.sp"}, params={"stub_drop": drop})
    figures = read_figures(text, PFRX_NAMES)
    print(f"  trip_drop_mv = {figures['trip_drop_mv']:.4f} for a stand-in that trips {drop * 1000:.0f} mV below VDD")
    assert figures["trip_drop_mv"] == pytest.approx(drop * 1000, abs=0.01)


def test_pfrx_trip_past_the_sweep_is_refused():
    _, text = run_bench("pfrx_dc", folder="pfrx_step_501", stand_ins={"zarcol_pfrx_1": "pfrx_stub_step.sp"},
                        params={"stub_drop": 0.501})
    assert "stays high" in no_trip(text)


@pytest.mark.parametrize("stand_in, says", [
    ("pfrx_stub_high.sp", "Y never crosses VDD/2 over the sweep, it stays high"),
    ("pfrx_stub_low.sp", "Y never crosses VDD/2 over the sweep, it stays low"),
    ("pfrx_stub_window.sp", "Y crosses VDD/2 2 times over the sweep, 1 of them rising"),
    ("pfrx_stub_inverted.sp", "Y falls through VDD/2 as A rises"),
])
def test_pfrx_refuses_a_bad_receiver(stand_in, says):
    _, text = run_bench("pfrx_dc", folder=Path(stand_in).stem, stand_ins={"zarcol_pfrx_1": stand_in})
    assert says in no_trip(text)


def test_pfrx_sweep_of_one_point_is_refused():
    sweep = "dc va $sweep_start $sweep_stop 0.5m"
    body = bench_body("pfrx_dc")
    if sweep not in body:
        raise BenchError(f"benches/pfrx_dc.sp has no line '{sweep}'")
    one_point = body.replace(sweep, "dc va $sweep_stop $sweep_stop 0.5m")
    _, text = run_bench("pfrx_dc", folder="pfrx_one_point", body=one_point)
    assert "gave no samples" in no_trip(text)


def test_pfrx_missing_netlist_fails():
    includes = [f"{cell}.sp" for cell in CELLS if cell != "zarcol_pfrx_1"] + ["zarcol_pfrx_1_missing.sp"]
    with pytest.raises(BenchError, match="Could not find include file zarcol_pfrx_1_missing.sp") as failure:
        run_bench("pfrx_dc", folder="pfrx_missing_file", includes=includes)
    print(f"  {failure.value}")


def test_pfrx_missing_subcircuit_fails():
    includes = [f"{cell}.sp" for cell in CELLS if cell != "zarcol_pfrx_1"]
    with pytest.raises(BenchError, match="unknown subckt") as failure:
        run_bench("pfrx_dc", folder="pfrx_missing_cell", includes=includes)
    print(f"  {failure.value}")


# keep_dc
def test_keep_prints_each_figure():
    _, text = run_bench("keep_dc")
    figures = read_figures(text, KEEP_NAMES)
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    assert figures["keeper_ua"] > 0


def test_keep_current_through_a_known_pull_up():
    """A 1 Mohm stand-in passes exactly the low drop over 1 Mohm, in the direction that pulls Z up."""
    _, text = run_bench("keep_dc", folder="keep_resistor", stand_ins={"zarcol_pfkeep_1": "keep_stub_resistor.sp"})
    figures = read_figures(text, KEEP_NAMES)
    expected = figures["low_drop_mv"] * 1e-3 / STUB_OHMS * 1e6
    print(f"  keeper_ua = {figures['keeper_ua']:.6g}, low drop over 1 Mohm = {expected:.6g} uA")
    assert figures["keeper_ua"] == pytest.approx(expected, rel=1e-4)


def test_keep_missing_netlist_fails():
    includes = [f"{cell}.sp" for cell in CELLS if cell != "zarcol_pfkeep_1"] + ["zarcol_pfkeep_1_missing.sp"]
    with pytest.raises(BenchError, match="Could not find include file") as failure:
        run_bench("keep_dc", folder="keep_missing_file", includes=includes)
    print(f"  {failure.value}")
