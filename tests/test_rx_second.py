"""Second methods for the pfrx_dc trip point and the keep_dc idle drop"""

import math
from pathlib import Path

import pytest

from test_rx_benches import (CASES, CELLS, CORNERS, KEEP_NAMES, PFRX_NAMES, TYPICAL, BenchError, cell_files, header,
                             read_figures, run_bench, run_ngspice)

TRIP_TOLERANCE_MV = 20.0
RAMP_SECONDS = 5e-6
RAMP_SPAN = 0.5
RAMP_STEP = 2e-9
RAMP_COLUMNS = ["time", "v(a)", "v(y)", "v(vdd)"]
SWEEP_COLUMNS = ["v-sweep", "v(z)", "i(vz)"]
SWEEP_SPAN = 1e-3
SWEEP_STEP = 1e-4

# The idle drop is a few tens of microvolts, so the bound comes from what can move it. Over the 1 mV
# of the keeper sweep a triode PMOS with 0.8 V of overdrive changes its conductance by about 0.06%,
# and over the drop itself (under 0.1 mV) the subthreshold and gate leakages change by at most 0.3%,
# so 1% covers the model. The bench runs at ngspice's default abstol of 1 pA, and each of the ten branches on Z
# (eight buffers, the receiver, the keeper) may carry that much error, which the keeper turns
# into a voltage through its resistance.
MODEL_SHARE = 0.01
BENCH_ABSTOL = 1e-12
BRANCHES = 10
SECOND_OPTIONS = ".option abstol=1e-15"


# waveform files written by wrdata with wr_singlescale and wr_vecnames
def read_wave(text, columns, least=3):
    """Columns under a header of vector names; leading lines that begin with '*' are notes."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    while lines and lines[0][0].startswith("*"):
        lines.pop(0)
    if not lines or lines[0] != columns:
        raise BenchError(f"the wave header is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise BenchError(f"wave line {number} has {len(words)} columns, not {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"wave line {number} is not numeric: {' '.join(words)}") from None
        if any(math.isnan(value) for value in rows[-1]):
            raise BenchError(f"wave line {number} holds nan")
        if len(rows) > 1 and rows[-1][0] <= rows[-2][0]:
            raise BenchError(f"wave line {number} does not move forward in {columns[0]}")
    if len(rows) < least:
        raise BenchError(f"the wave has {len(rows)} points, fewer than {least}")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


def read_wave_file(path, columns, least=3):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    return read_wave(text, columns, least)


# trip point from a slow ramp
def crossings(times, values, level):
    """Every crossing of level as (time, rising), interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if (before < level) != (now < level):
            share = (level - before) / (now - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), now > before))
    return found


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"the wave does not reach {time:.4g} s")


def ramp_trips(wave, turn):
    """Drops below VDD of A where Y crosses VDD/2, once rising while A rises and once falling after."""
    times, a, y = wave["time"], wave["v(a)"], wave["v(y)"]
    supply = wave["v(vdd)"][0]
    found = crossings(times, y, supply / 2)
    up = [time for time, rising in found if time < turn]
    down = [time for time, rising in found if time >= turn]
    senses = [rising for time, rising in found if time < turn] + [not rising for time, rising in found if time >= turn]
    if len(up) != 1 or len(down) != 1:
        raise BenchError(f"Y crosses VDD/2 {len(up)} times while A rises and {len(down)} times while it falls, "
                         f"not once each")
    if not all(senses):
        raise BenchError("Y moves against A, so the receiver inverts")
    return [(supply - value_at(times, a, time)) * 1000 for time in (up[0], down[0])]


def check_trip(bench_mv, ramp_mv, tolerance=TRIP_TOLERANCE_MV):
    if abs(bench_mv - ramp_mv) > tolerance:
        raise BenchError(f"trip_drop_mv {bench_mv:.2f} is not within {tolerance:g} mV of the ramp's {ramp_mv:.2f}")


def ramp_deck(corner):
    """pfrx_dc's circuit with A ramped up and back over 5 us each way, and Y written out."""
    vdd = CORNERS[corner][2]
    low = vdd - RAMP_SPAN
    body = f"""{SECOND_OPTIONS}

* supply the bias cell and the receiver
Vdd vdd 0 {vdd}
Xbias vbias vpbias vdd 0 zarcol_pfbias

* A ramps up and back at 0.1 mV/ns, so a delay of 1 ns moves the reading by 0.1 mV
Va a 0 pwl(0 {low} {RAMP_SECONDS} {vdd} {2 * RAMP_SECONDS} {low})
Xrx a y vbias vpbias vdd 0 zarcol_pfrx_1
Cy y 0 10f

.control
set num_threads=1
save a y vdd
tran {RAMP_STEP} {2 * RAMP_SECONDS} 0 {RAMP_STEP}
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(a) v(y) v(vdd)
.endc
.end
"""
    includes = [f"{cell}.sp" for cell in CELLS]
    return header("zarcol_pfrx_1 trip point from a slow ramp of A", corner, includes) + body


# idle drop from the keeper's resistance and the leakage on Z
def keeper_line(wave, supply):
    """Resistance of the keeper near VDD and the current it draws from Z at VDD, by least squares.

    i(vz) is the current that the keeper drives into Z, so a pull-up gives a positive current below VDD."""
    drops = [supply - level for level in wave["v(z)"]]
    currents = wave["i(vz)"]
    count = len(drops)
    mean_drop = sum(drops) / count
    mean_current = sum(currents) / count
    spread = sum((drop - mean_drop) ** 2 for drop in drops)
    if spread <= 0:
        raise BenchError("the keeper sweep does not move Z")
    slope = sum((drop - mean_drop) * (current - mean_current) for drop, current in zip(drops, currents)) / spread
    if slope <= 0:
        raise BenchError(f"the keeper passes less current further below VDD (slope {slope:.3g} A/V)")
    own = -(mean_current - slope * mean_drop)
    return 1 / slope, own


def idle_bound(resistance, predicted_mv):
    return MODEL_SHARE * abs(predicted_mv) + BRANCHES * BENCH_ABSTOL * resistance * 1000


def check_idle(bench_mv, predicted_mv, bound_mv):
    if (bench_mv > 0) != (predicted_mv > 0):
        raise BenchError(f"idle_drop_mv {bench_mv:.4g} and the estimate {predicted_mv:.4g} have opposite signs")
    if abs(bench_mv - predicted_mv) > bound_mv:
        raise BenchError(f"idle_drop_mv {bench_mv:.4g} is not within {bound_mv:.3g} mV of the estimate "
                         f"{predicted_mv:.4g} mV")


def keeper_deck(corner):
    vdd = CORNERS[corner][2]
    title = "zarcol_pfkeep_1 alone, Z swept just below VDD"
    return header(title, corner, ["zarcol_pfkeep_1.sp"]) + f"""{SECOND_OPTIONS}

* keeper alone, Z held by a source
Vdd vdd 0 {vdd}
Vz z 0 {vdd}
Xkeep z vdd 0 zarcol_pfkeep_1

.control
set num_threads=1
dc vz {vdd - SWEEP_SPAN:.6f} {vdd:.6f} {SWEEP_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata keeper.dat v(z) i(vz)
.endc
.end
"""


def loads_deck(corner, idle_mv):
    """The eight disabled buffers and the receiver of keep_dc on a Z held at the bench's idle level."""
    vdd = CORNERS[corner][2]
    level = vdd - idle_mv * 1e-3
    buffers = "\n".join(f"Xb{index} {'a_low' if index <= 4 else 'a_high'} enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1"
                        for index in range(1, 9))
    includes = [f"{cell}.sp" for cell in CELLS if cell != "zarcol_pfkeep_1"]
    return header("leakage into Z of keep_dc's idle loads", corner, includes) + f"""{SECOND_OPTIONS}

* loads of the idle bus, Z held at the bench's idle level
Vdd vdd 0 {vdd}
Vz z 0 {level:.9f}
Xbias vbias vpbias vdd 0 zarcol_pfbias
Valow a_low 0 0
Vahigh a_high 0 {vdd}
Venb enb 0 {vdd}
{buffers}
Xrx z y vbias vpbias vdd 0 zarcol_pfrx_1

.control
set num_threads=1
op
let pull_down = -i(vz)
echo "pull_down_a = $&pull_down"
.endc
.end
"""


def idle_parts(corner):
    """Bench idle drop, keeper resistance and own draw, and the loads' pull-down current."""
    _, text = run_bench("keep_dc", folder="second_keep_dc", corner=corner)
    bench_mv = read_figures(text, KEEP_NAMES)["idle_drop_mv"]
    supply = CORNERS[corner][2]
    run, _ = run_ngspice("second_keeper", "keeper", keeper_deck(corner), cell_files())
    resistance, own = keeper_line(read_wave_file(run / "keeper.dat", SWEEP_COLUMNS), supply)
    _, text = run_ngspice("second_loads", "loads", loads_deck(corner, bench_mv), cell_files())
    pull_down = read_figures(text, ("pull_down_a",))["pull_down_a"]
    print(f"  idle_drop_mv {bench_mv:.5g}, keeper {resistance / 1e3:.1f} kohm drawing {own * 1e12:.2f} pA at VDD, "
          f"loads pull Z {'down' if pull_down > 0 else 'up'} with {abs(pull_down) * 1e12:.3f} pA")
    return bench_mv, resistance, own, pull_down


# unit cases
def ramp_wave(trip, inverted=False, twice=False, supply=1.2):
    """A ramp of A up and back, with Y switching where A passes supply - trip."""
    times, a, y = [], [], []
    steps = 1000
    for index in range(2 * steps + 1):
        time = index * RAMP_SECONDS / steps
        level = supply - RAMP_SPAN + RAMP_SPAN * (index if index <= steps else 2 * steps - index) / steps
        high = level > supply - trip
        if twice:
            high = high and level < supply - trip / 2
        times.append(time)
        a.append(level)
        y.append(supply if high != inverted else 0.0)
    return {"time": times, "v(a)": a, "v(y)": y, "v(vdd)": [supply] * len(times)}


def test_ramp_trips_read_both_edges():
    up, down = ramp_trips(ramp_wave(0.18), RAMP_SECONDS)
    print(f"ramp trips {up:.2f} and {down:.2f} mV for a 180 mV stand-in")
    assert up == pytest.approx(180.0, abs=0.5)
    assert down == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("wave, says", [
    (ramp_wave(0.18, inverted=True), "inverts"),
    (ramp_wave(0.18, twice=True), "crosses VDD/2 2 times"),
    (ramp_wave(0.6), "0 times"),
])
def test_ramp_trips_refuse_a_bad_receiver(wave, says):
    with pytest.raises(BenchError, match=says):
        ramp_trips(wave, RAMP_SECONDS)


@pytest.mark.parametrize("bench, ramp, passes", [
    (180.0, 160.1, True), (180.0, 159.9, False), (160.1, 180.0, True), (159.9, 180.0, False),
    (356.0, 178.0, False), (1022.0, 178.0, False)])
def test_trip_agreement(bench, ramp, passes):
    print(f"bench {bench} mV against ramp {ramp} mV")
    if passes:
        check_trip(bench, ramp)
    else:
        with pytest.raises(BenchError):
            check_trip(bench, ramp)


@pytest.mark.parametrize("bench, predicted, passes", [
    (0.0250, 0.0201, True), (0.0250, 0.0199, False), (0.0201, 0.0250, True), (0.0199, 0.0250, False),
    (-0.0010, 0.0010, False), (0.0010, -0.0010, False)])
def test_idle_agreement(bench, predicted, passes):
    print(f"idle drop {bench} mV against estimate {predicted} mV, bound 0.005 mV")
    if passes:
        check_idle(bench, predicted, 0.005)
    else:
        with pytest.raises(BenchError):
            check_idle(bench, predicted, 0.005)


def test_keeper_line_reads_a_resistor_with_an_offset():
    supply = 1.2
    levels = [supply - SWEEP_SPAN + index * SWEEP_STEP for index in range(11)]
    wave = {"v(z)": levels, "i(vz)": [(supply - level) / 5e5 - 40e-12 for level in levels]}
    resistance, own = keeper_line(wave, supply)
    assert resistance == pytest.approx(5e5, rel=1e-6)
    assert own == pytest.approx(40e-12, rel=1e-4)


def test_keeper_line_refuses_a_pull_down():
    supply = 1.2
    levels = [supply - SWEEP_SPAN + index * SWEEP_STEP for index in range(11)]
    with pytest.raises(BenchError, match="less current"):
        keeper_line({"v(z)": levels, "i(vz)": [-(supply - level) / 5e5 for level in levels]}, supply)


def test_case_sweep_reads():
    wave = read_wave_file(CASES / "keeper_sweep.dat", SWEEP_COLUMNS)
    assert len(wave["v(z)"]) == 11


@pytest.mark.parametrize("case, says", [
    ("keeper_sweep_header.dat", "header"),
    ("keeper_sweep_garbled.dat", "not numeric"),
    ("keeper_sweep_short.dat", "fewer than"),
    ("keeper_sweep_nan.dat", "nan"),
    ("keeper_sweep_missing.dat", "cannot read"),
])
def test_case_sweep_fails(case, says):
    print(f"reading {case}")
    with pytest.raises(BenchError, match=says):
        read_wave_file(CASES / case, SWEEP_COLUMNS)


# second methods at the typical corner
def test_trip_from_a_slow_ramp():
    _, text = run_bench("pfrx_dc", folder="second_pfrx_dc")
    bench_mv = read_figures(text, PFRX_NAMES)["trip_drop_mv"]
    print("running a slow ramp of A on zarcol_pfrx_1 at typ_1p20V_25C")
    run, _ = run_ngspice("second_ramp", "ramp", ramp_deck(TYPICAL), cell_files())
    up, down = ramp_trips(read_wave_file(run / "ramp.dat", RAMP_COLUMNS, least=100), RAMP_SECONDS)
    print(f"  trip_drop_mv {bench_mv:.3f}, ramp {up:.3f} rising and {down:.3f} falling")
    check_trip(bench_mv, (up + down) / 2)


def test_idle_drop_from_keeper_resistance_and_leakage():
    bench_mv, resistance, own, pull_down = idle_parts(TYPICAL)
    predicted_mv = resistance * (own + pull_down) * 1000
    bound = idle_bound(resistance, predicted_mv)
    print(f"  R x (keeper's own draw + loads) = {predicted_mv:.5g} mV against {bench_mv:.5g} mV, bound {bound:.3g} mV")
    check_idle(bench_mv, predicted_mv, bound)


@pytest.mark.xfail(strict=True, raises=BenchError,
                   reason="listed miss: the keeper's own gate leakage, not the loads', sets most of the idle drop")
def test_idle_drop_from_load_leakage_alone():
    bench_mv, resistance, own, pull_down = idle_parts(TYPICAL)
    predicted_mv = resistance * pull_down * 1000
    bound = idle_bound(resistance, predicted_mv)
    print(f"  R x loads = {predicted_mv:.5g} mV against {bench_mv:.5g} mV, bound {bound:.3g} mV")
    check_idle(bench_mv, predicted_mv, bound)
