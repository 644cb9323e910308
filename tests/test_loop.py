"""Replica loop benches and their second method"""

import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
spec = importlib.util.spec_from_file_location("loop_pm", ROOT / "benches" / "loop_pm.py")
loop_pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_pm)
spec = importlib.util.spec_from_file_location("probes", ROOT / "studies" / "review" / "probes.py")
probes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probes)

LoopError = loop_pm.LoopError
CORNER = "typ_1p20V_25C"
STEP_AT = 20e-9
STEP_STOP = 150e-9
AGREEMENT_DEG = 8.0
CRITICAL_DEG = 76.35
SLOWED_BELOW_DEG = 35.0


# second-order relation
def damping(overshoot):
    """Damping ratio of a second-order step with this fractional overshoot."""
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def second_order_margin(zeta):
    """Phase margin in degrees of the open loop whose unity-feedback closed loop has this damping."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_margin(before, peak, final):
    """Phase margin from a step's overshoot; a step with none gives the critical margin, as a bound."""
    overshoot = (peak - final) / (final - before)
    if overshoot <= 0:
        return CRITICAL_DEG, True
    if overshoot >= 1:
        raise LoopError(f"the step overshoots by {overshoot:.0%}, so the loop is not stable")
    return second_order_margin(damping(overshoot)), False


def check_agreement(ac_margin, step, bound):
    if bound:
        if ac_margin < step - AGREEMENT_DEG:
            raise LoopError(f"the step has no overshoot, so at least {step:.1f} deg, "
                            f"and AC gives {ac_margin:.1f} deg")
    elif abs(ac_margin - step) > AGREEMENT_DEG:
        raise LoopError(f"AC gives {ac_margin:.1f} deg and the step {step:.1f} deg, "
                        f"more than {AGREEMENT_DEG:.0f} deg apart")


# runs
def run_folder(name):
    folder = ROOT / "build" / "tests" / "loop" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode} on {name}, see {folder / (name + '.log')}")
    return text


def schematic_loop(folder, extra=""):
    """Header and opened netlist of the schematics at CORNER, with extra lines inside the bias cell."""
    process, temperature, vdd, resistor = probes.CORNERS[CORNER]
    (folder / "header.spice").write_text(f"* {CORNER}\n"
                                         f".lib cornerMOSlv.lib mos_{process}\n"
                                         f".lib cornerRES.lib res_{resistor}\n"
                                         f".temp {temperature}\n"
                                         f".param vdd={vdd}\n")
    probes.subcircuits(folder)
    cells = "".join((folder / f"{cell}.sp").read_text() for cell in (loop_pm.BUFFER, loop_pm.BIAS))
    opened, _ = loop_pm.open_loop(cells)
    if extra:
        opened = opened.replace(f".ends {loop_pm.OPENED}", f"{extra}\n.ends {loop_pm.OPENED}")
    (folder / "opened.spice").write_text(opened)
    return folder / "header.spice", folder / "opened.spice"


def step_deck(header, cells):
    """The AC deck's loop, closed through a 1 mV step in series with the replica load's gate."""
    return f"""* Replica loop step, 1 of {loop_pm.BUFFER} on the bias
.include {header}
.include {cells}
{loop_pm.circuit(1)}
Vstep {loop_pm.BREAK} vpbias pwl(0 0 {STEP_AT} 0 {STEP_AT + 10e-12} 1m)

.control
set num_threads=1
tran 50p {STEP_STOP} 0 50p
meas tran before find v(vpbias) at={STEP_AT - 1e-9}
meas tran final find v(vpbias) at={STEP_STOP - 1e-9}
meas tran highest max v(vpbias) from={STEP_AT} to={STEP_STOP}
meas tran lowest min v(vpbias) from={STEP_AT} to={STEP_STOP}
.endc

.end
"""


def both_methods(name, extra=""):
    folder = run_folder(name)
    header, cells = schematic_loop(folder, extra)
    ac_margin, ugf = loop_pm.margin(ngspice(folder, "ac", loop_pm.ac_deck(1, header, cells)))
    values = loop_pm.read_values(ngspice(folder, "step", step_deck(header, cells)),
                                 ["before", "final", "highest", "lowest"])
    falling = values["final"] < values["before"]
    peak = values["lowest"] if falling else values["highest"]
    step, bound = step_margin(values["before"], peak, values["final"])
    print(f"  AC: {ac_margin:.1f} deg at {ugf / 1e6:.1f} MHz; step: {'at least ' * bound}{step:.1f} deg, "
          f"response {(values['final'] - values['before']) * 1e3:.3f} mV")
    return ac_margin, step, bound


# second method on the schematics
def test_step_agrees_with_ac():
    print(f"AC and step of the replica loop with one buffer, schematics at {CORNER}")
    ac_margin, step, bound = both_methods("nominal")
    check_agreement(ac_margin, step, bound)


def test_step_agrees_with_ac_on_a_slowed_loop():
    print("the same loop with 1 pF on rload, which leaves it near 20 deg")
    ac_margin, step, bound = both_methods("slowed", "Cslow rload VSS 1p")
    check_agreement(ac_margin, step, bound)
    assert not bound and step < SLOWED_BELOW_DEG and ac_margin < SLOWED_BELOW_DEG


@pytest.mark.parametrize("zeta, margin", [(0.2, 22.6), (0.5, 51.8), (0.7, 65.2)])
def test_second_order_relation(zeta, margin):
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"zeta {zeta}: overshoot {overshoot:.1%}")
    assert damping(overshoot) == pytest.approx(zeta, rel=1e-9)
    assert second_order_margin(zeta) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("falling", [True, False])
def test_step_margin_either_direction(falling):
    sign = -1 if falling else 1
    step, bound = step_margin(0.3, 0.3 + sign * 1.163e-3, 0.3 + sign * 1e-3)
    assert not bound and step == pytest.approx(51.8, abs=0.2)


def test_step_margin_without_overshoot_is_a_bound():
    assert step_margin(0.3, 0.301, 0.301) == (CRITICAL_DEG, True)


def test_step_margin_unstable_fails():
    with pytest.raises(LoopError, match="not stable"):
        step_margin(0.3, 0.3021, 0.301)


@pytest.mark.parametrize("ac_margin, step, passes", [(52.0, 45.1, True), (52.0, 43.9, False),
                                                     (45.1, 52.0, True), (43.9, 52.0, False)])
def test_agreement_limit(ac_margin, step, passes):
    if passes:
        check_agreement(ac_margin, step, False)
    else:
        with pytest.raises(LoopError, match="apart"):
            check_agreement(ac_margin, step, False)


@pytest.mark.parametrize("ac_margin, passes", [(68.4, True), (68.3, False)])
def test_agreement_limit_on_a_bound(ac_margin, passes):
    if passes:
        check_agreement(ac_margin, CRITICAL_DEG, True)
    else:
        with pytest.raises(LoopError, match="no overshoot"):
            check_agreement(ac_margin, CRITICAL_DEG, True)


# netlist cases
def test_schematic_opens_at_the_replica_load():
    text = (ROOT / "cells" / loop_pm.BIAS / f"{loop_pm.BIAS}.cdl").read_text().replace("\nM", "\nXM")
    opened, devices = loop_pm.open_loop(text)
    print(f"opened at {' '.join(devices)}")
    assert devices == ["XMPR"]
    assert f"XMPR rload {loop_pm.BREAK} VDD VDD" in opened
    assert f".SUBCKT {loop_pm.OPENED} VBIAS VPBIAS VDD VSS {loop_pm.BREAK}" in opened


def test_parallel_devices_open_together():
    opened, devices = loop_pm.open_loop((CASES / "bias_fingers.spice").read_text())
    assert devices == ["X0", "X1"]
    assert f"X0 VDD {loop_pm.BREAK} rload VDD sg13_lv_pmos" in opened
    assert f"X1 rload {loop_pm.BREAK} VDD VDD sg13_lv_pmos" in opened
    assert "w=1.24u l=0.35u pre_layout=0\nX1" in opened
    assert "X4 VPBIAS db VDD VDD" in opened


@pytest.mark.parametrize("case, message", [("bias_none.spice", "no replica load"),
                                           ("bias_two.spice", "2 replica loads"),
                                           ("bias_other_cell.spice", "no complete subcircuit zarcol_pfbias")])
def test_netlist_cases_fail(case, message):
    print(f"opening {case}")
    with pytest.raises(LoopError, match=message):
        loop_pm.open_loop((CASES / case).read_text())


def test_break_net_already_used_fails():
    text = (CASES / "bias_fingers.spice").read_text().replace("otail", loop_pm.BREAK)
    with pytest.raises(LoopError, match="already has a net"):
        loop_pm.open_loop(text)


# AC log cases
def test_good_log_reads():
    phase_margin, ugf = loop_pm.margin((CASES / "ac_good.txt").read_text())
    assert phase_margin == pytest.approx(72.4645, abs=1e-3)
    assert ugf == pytest.approx(121.5945e6)


@pytest.mark.parametrize("case, message", [("ac_missing.txt", "not printed: ugf_first ugf_last unity_phase_deg"),
                                           ("ac_garbled.txt", "ugf_first is not a number"),
                                           ("ac_twice.txt", "ugf_last is printed twice"),
                                           ("ac_no_unity.txt", "ngspice reported: Error: measure")])
def test_log_cases_fail(case, message):
    print(f"reading {case}")
    with pytest.raises(LoopError, match=message):
        loop_pm.margin((CASES / case).read_text())


def ac_log(low_gain=30.0, low_phase=-0.01, high_gain=-60.0, first=1.0e8, last=1.0e8, phase=-110.0):
    return (f"low_gain_db = {low_gain}\nlow_phase_deg = {low_phase}\nhigh_gain_db = {high_gain}\n"
            f"ugf_first = {first}\nugf_last = {last}\nunity_phase_deg = {phase}\n")


@pytest.mark.parametrize("low_gain, passes", [(0.1, True), (-0.1, False)])
def test_low_gain_limit(low_gain, passes):
    if passes:
        assert loop_pm.margin(ac_log(low_gain=low_gain)) == (70.0, 1.0e8)
    else:
        with pytest.raises(LoopError, match="never crosses unity"):
            loop_pm.margin(ac_log(low_gain=low_gain))


@pytest.mark.parametrize("high_gain, passes", [(-0.1, True), (0.1, False)])
def test_high_gain_limit(high_gain, passes):
    if passes:
        loop_pm.margin(ac_log(high_gain=high_gain))
    else:
        with pytest.raises(LoopError, match="above unity again"):
            loop_pm.margin(ac_log(high_gain=high_gain))


@pytest.mark.parametrize("low_phase, passes", [(89.9, True), (-89.9, True), (90.1, False), (-90.1, False)])
def test_low_phase_limit(low_phase, passes):
    if passes:
        loop_pm.margin(ac_log(low_phase=low_phase))
    else:
        with pytest.raises(LoopError, match="not negative"):
            loop_pm.margin(ac_log(low_phase=low_phase))


@pytest.mark.parametrize("first, last, passes", [(1.0e8, 1.009e8, True), (1.0e8, 1.011e8, False),
                                                 (1.011e8, 1.0e8, False)])
def test_unity_crossings_limit(first, last, passes):
    if passes:
        loop_pm.margin(ac_log(first=first, last=last))
    else:
        with pytest.raises(LoopError, match="again"):
            loop_pm.margin(ac_log(first=first, last=last))


def test_margin_below_zero_reads():
    assert loop_pm.margin(ac_log(phase=-190.0))[0] == pytest.approx(-10.0)


# bench decks on made-up waveforms
def control_deck(bench, sources):
    """The bench's parameters, supply and control block, with sources in place of the cells."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    kept = [line for line in lines if line.startswith(".param") or line.lower().startswith("vdd ")]
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    return "\n".join([f"* {bench} control block on made-up waveforms", ".param vdd=1.2", *kept, *sources,
                      *control, ".end", ""])


def run_control(name, bench, sources, names):
    folder = run_folder(name)
    text = ngspice(folder, bench, control_deck(bench, sources))
    return loop_pm.read_values(text, names)


def settling(node, final, offset=0.0, settle=0.0, start=None):
    """A node offset from final from the ramp's end until settle after it, then at final 1 ns later."""
    points = [("0", final if start is None else start), ("{tramp}", final + offset)]
    if settle:
        points += [(f"{{tramp + {settle}}}", final + offset), (f"{{tramp + {settle + 1e-9}}}", final)]
    return f"V{node} {node} 0 pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


START = ["start_1us_ns", "start_100us_ns"]


@pytest.mark.parametrize("vpbias_settle, z_settle", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_start_takes_the_later_node(vpbias_settle, z_settle):
    print(f"VPBIAS settles {vpbias_settle * 1e9:.0f} ns and Z {z_settle * 1e9:.0f} ns after the ramp")
    values = run_control(f"start_{vpbias_settle * 1e9:.0f}", "loop_start",
                         [settling("vpbias", 0.2, 0.02, vpbias_settle), settling("z", 0.8, 0.02, z_settle)], START)
    for name in START:
        assert values[name] == pytest.approx(300.75, abs=1.0)


@pytest.mark.parametrize("offset, passes", [(4.9e-3, True), (5.1e-3, False)])
def test_start_band_limit(offset, passes):
    values = run_control(f"start_band_{offset * 1e4:.0f}", "loop_start",
                         [settling("vpbias", 0.2, offset, 500e-9), settling("z", 0.8)], START)
    for name in START:
        assert values[name] == (1 if passes else pytest.approx(500, abs=1.0))


def test_start_away_from_operating_point_reads_the_window():
    values = run_control("start_stuck", "loop_start",
                         [settling("vpbias", 0.2, start=0.21), settling("z", 0.8)], START)
    assert values == {name: 4000 for name in START}


KICK = ["kick_mv", "recover_ns", "bus_settle_ns"]


def kick_sources(vpbias=(0.0, 0.0), settle=None):
    """VPBIAS kicked up and then down at 5 ns; settle gives a node and its deviation up to a time."""
    up, down = vpbias
    sources = [f"Vvpbias vpbias 0 pwl(0 0.2 5n 0.2 5.5n {0.2 + up} 6n {0.2 - down} 7n 0.2)",
               "Vvbias vbias 0 0.67"]
    sources += [f"Vz{bit} z{bit} 0 pwl(0 1.2 5n 1.2 6n 0.8)" for bit in range(4)]
    if settle:
        node, offset, time = settle
        final = {"vpbias": 0.2, "vbias": 0.67}.get(node, 0.8)
        sources = [line for line in sources if not line.startswith(f"V{node} ")]
        sources.append(f"V{node} {node} 0 pwl(0 {final} 5n {final} 5.5n {final + offset} {time} {final + offset} "
                       f"{time + 1e-9} {final})")
    return sources


@pytest.mark.parametrize("up, down", [(6e-3, 3e-3), (3e-3, 6e-3)])
def test_kick_takes_the_larger_side(up, down):
    print(f"VPBIAS kicked {up * 1e3:.0f} mV up and {down * 1e3:.0f} mV down")
    values = run_control(f"kick_{up * 1e4:.0f}", "loop_kick", kick_sources((up, down)), KICK)
    assert values["kick_mv"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("node, offset, figure", [("vpbias", 4e-3, "recover_ns"), ("vbias", -4e-3, "recover_ns"),
                                                  ("z3", 10e-3, "bus_settle_ns"), ("z0", -10e-3, "bus_settle_ns")])
def test_recover_takes_the_last_node(node, offset, figure):
    print(f"{node} {offset * 1e3:.0f} mV off until 15 ns")
    values = run_control(f"recover_{node}", "loop_kick", kick_sources(settle=(node, offset, 15e-9)), KICK)
    assert values[figure] == pytest.approx(10.5, abs=0.05)


@pytest.mark.parametrize("node", ["z3", "z0"])
def test_recover_leaves_the_bus_out(node):
    values = run_control(f"recover_bus_{node}", "loop_kick", kick_sources(settle=(node, 10e-3, 15e-9)), KICK)
    assert values["recover_ns"] < 1.0


@pytest.mark.parametrize("node, offset, passes, figure", [("vbias", 1.9e-3, True, "recover_ns"),
                                                          ("vbias", 2.1e-3, False, "recover_ns"),
                                                          ("z1", 4.9e-3, True, "bus_settle_ns"),
                                                          ("z1", 5.1e-3, False, "bus_settle_ns")])
def test_recover_band_limits(node, offset, passes, figure):
    values = run_control(f"recover_band_{node}_{offset * 1e4:.0f}", "loop_kick",
                         kick_sources(settle=(node, offset, 25e-9)), KICK)
    if passes:
        assert values[figure] < 1.0
    else:
        assert values[figure] == pytest.approx(20.0, abs=0.1)


def test_recover_drifting_bus_reads_most_of_the_window():
    sources = kick_sources()[:-1] + ["Vz3 z3 0 pwl(0 1.2 5n 1.2 6n 0.8 65n 0.75)"]
    values = run_control("recover_drift", "loop_kick", sources, KICK)
    assert values["bus_settle_ns"] == pytest.approx(54.1, abs=0.2)


# bench command
def test_command_fails_on_a_netlist_without_replica_load(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* empty header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "bias_none.spice"))
    assert loop_pm.main() == 1
    output = capsys.readouterr()
    assert "no replica load" in output.err
    assert "=" not in output.out


def test_command_fails_without_its_variables(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop_pm.main() == 1
    assert "is not set" in capsys.readouterr().err
