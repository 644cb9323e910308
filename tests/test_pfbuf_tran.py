"""pfbuf_tran bench and its hand check"""

import importlib.util
import math
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
spec = importlib.util.spec_from_file_location("probes", ROOT / "studies" / "review" / "probes.py")
probes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probes)

LOAD = 50e-15
FIGURES = ["swing_mv", "tpd_ps", "tpd_fall_ps", "tpd_rise_ps", "fall_ps", "rise_ps", "idd_ripple_ua",
           "idle_drop_mv", "ten_ps", "max_rate_mbps"]
WAVE_COLUMNS = ["time", "v(a)", "v(z)", "i(vdd)"]
SLOPE_TOLERANCE = 0.30
RATE_TOLERANCE = 0.30
READING_PS = 2.0
RIPPLE_WINDOW = (0.5e-9, 40.95e-9)
LOW_AT = 20.95e-9
FAILURE = re.compile(r"error|aborted|failed|too small", re.IGNORECASE)


class BenchError(Exception):
    pass


# ngspice output and waveform
def check_output(text):
    """Refuse a run whose log shows an ngspice error, an aborted analysis or a failed measure."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")


def read_figures(text, names=FIGURES):
    check_output(text)
    try:
        return probes.read_measures(text, names)
    except probes.ProbeError as error:
        raise BenchError(str(error)) from None


def read_wave(text):
    """Columns of wrdata with wr_singlescale and wr_vecnames; time must rise."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != WAVE_COLUMNS:
        raise BenchError(f"the waveform header is not {' '.join(WAVE_COLUMNS)}")
    columns = [[] for _ in WAVE_COLUMNS]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(WAVE_COLUMNS):
            raise BenchError(f"waveform line {number} has {len(words)} columns, not {len(WAVE_COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"waveform line {number} is not numeric: {' '.join(words)}") from None
        if columns[0] and values[0] < columns[0][-1]:
            raise BenchError(f"waveform line {number} goes back in time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 100:
        raise BenchError(f"the waveform has {len(columns[0])} points, too few for one run")
    return dict(zip(WAVE_COLUMNS, columns))


# readings from the waveform
def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index] and times[index] > times[index - 1]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"the waveform does not reach {time:.3g} s")


def crossing(times, values, level, falling, after=0.0):
    """First time after 'after' at which values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (falling and before > level >= now) or (not falling and before < level <= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BenchError(f"no {'falling' if falling else 'rising'} crossing of {level:.4f} after {after:.3g} s")


def resample(times, values, step, start, stop):
    if times[0] > start or times[-1] < stop:
        raise BenchError(f"the waveform runs from {times[0]:.3g} to {times[-1]:.3g} s, "
                         f"not over {start:.3g} to {stop:.3g} s")
    result, index = [], 1
    for count in range(int((stop - start) / step) + 1):
        time = start + count * step
        while times[index] < time:
            index += 1
        span = times[index] - times[index - 1]
        share = (time - times[index - 1]) / span if span > 0 else 0.0
        result.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return result


def slopes(times, values, start, stop, step=2e-12):
    """Steepest rise and steepest fall (as a positive number) in V/s, on a uniform grid."""
    samples = resample(times, values, step, start, stop)
    differences = [(samples[index] - samples[index - 1]) / step for index in range(1, len(samples))]
    return max(max(differences), 0.0), max(-min(differences), 0.0)


# hand estimates
def ripple_bound(swing, rise, fall):
    return LOAD * swing / 2 * (1 / rise + 1 / fall)


def slope_estimate(rise_slope, fall_slope):
    return LOAD * (rise_slope + fall_slope)


def rate_estimate(rise, fall):
    """Single pole: tau = t(10-90%) / ln 9, and a 0101 pattern keeps tanh(T / 2 tau) of the swing."""
    tau = (rise + fall) / 2 / math.log(9)
    return 1 / (2 * math.atanh(0.9) * tau)


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# checks on one run
def check_ripple_bound(figures):
    ripple = figures["idd_ripple_ua"] * 1e-6
    bound = ripple_bound(figures["swing_mv"] * 1e-3, figures["rise_ps"] * 1e-12, figures["fall_ps"] * 1e-12)
    if ripple < bound:
        raise BenchError(f"ripple {ripple * 1e6:.2f} uA is below the bound {bound * 1e6:.2f} uA")
    return bound


def check_ripple_slopes(figures, wave):
    ripple = figures["idd_ripple_ua"] * 1e-6
    estimate = slope_estimate(*slopes(wave["time"], wave["v(z)"], *RIPPLE_WINDOW))
    if not within(ripple, estimate, SLOPE_TOLERANCE):
        raise BenchError(f"ripple {ripple * 1e6:.2f} uA is not within {SLOPE_TOLERANCE:.0%} of "
                         f"C (max dVz/dt + max -dVz/dt) = {estimate * 1e6:.2f} uA")
    return estimate


def check_rate(figures):
    estimate = rate_estimate(figures["rise_ps"] * 1e-12, figures["fall_ps"] * 1e-12) / 1e6
    if not within(figures["max_rate_mbps"], estimate, RATE_TOLERANCE):
        raise BenchError(f"max_rate {figures['max_rate_mbps']:.1f} Mb/s is not within {RATE_TOLERANCE:.0%} "
                         f"of the single-pole estimate {estimate:.1f} Mb/s")
    return estimate


def wave_readings(figures, wave):
    """Delays and 10-90% edges read again from the waveform of the first run."""
    times, a, z = wave["time"], wave["v(a)"], wave["v(z)"]
    supply = a[0]
    swing = figures["swing_mv"] * 1e-3
    low = value_at(times, z, LOW_AT)
    mid = supply - swing / 2
    a_fall = crossing(times, a, supply / 2, falling=True)
    a_rise = crossing(times, a, supply / 2, falling=False, after=a_fall)
    z_fall = crossing(times, z, mid, falling=True, after=a_fall)
    z_rise = crossing(times, z, mid, falling=False, after=a_rise)
    fall_start = crossing(times, z, low + 0.9 * swing, falling=True)
    fall_end = crossing(times, z, low + 0.1 * swing, falling=True, after=fall_start)
    rise_start = crossing(times, z, low + 0.1 * swing, falling=False, after=a_rise)
    rise_end = crossing(times, z, low + 0.9 * swing, falling=False, after=rise_start)
    return {"tpd_fall_ps": (z_fall - a_fall) * 1e12, "tpd_rise_ps": (z_rise - a_rise) * 1e12,
            "fall_ps": (fall_end - fall_start) * 1e12, "rise_ps": (rise_end - rise_start) * 1e12}


def check_readings(figures, readings):
    for name, value in readings.items():
        if abs(figures[name] - value) > READING_PS:
            raise BenchError(f"{name} is {figures[name]:.1f} ps, the waveform gives {value:.1f} ps")
    mean = (figures["tpd_fall_ps"] + figures["tpd_rise_ps"]) / 2
    if abs(figures["tpd_ps"] - mean) > 0.5:
        raise BenchError(f"tpd_ps {figures['tpd_ps']:.1f} is not the mean of its edges, {mean:.1f}")


# bench on the schematic netlists
def bench_deck(name, corner):
    process, temperature, vdd, resistor = probes.CORNERS[corner]
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    return (f"* {name} on the schematic netlists at {corner}\n"
            f".lib cornerMOSlv.lib mos_{process}\n"
            f".lib cornerRES.lib res_{resistor}\n"
            f".temp {temperature}\n"
            f".param vdd={vdd}\n"
            ".include zarcol_pfbuf_t3_1.sp\n"
            ".include zarcol_pfbias.sp\n" + body)


def run_bench(name, corner, deck=None, folder=None):
    run = ROOT / "build" / "tests" / (folder or name)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    probes.subcircuits(run)
    try:
        text = probes.ngspice(run, name, deck or bench_deck(name, corner))
    except probes.ProbeError as error:
        raise BenchError(str(error)) from None
    return run, text


# unit cases
def square(rise_first, low=0.84, high=1.2, rise=1e-9, fall=1.5e-9, step=5e-12):
    """Z as straight edges: a rise over 'rise' and a fall over 'fall', in either order."""
    times, values, time = [], [], 0.0
    edges = [(rise, high), (fall, low)] if rise_first else [(fall, low), (rise, high)]
    level = low if rise_first else high
    for length, target in edges:
        for _ in range(200):
            times.append(time)
            values.append(level)
            time += step
        count = round(length / step)
        for index in range(count):
            times.append(time)
            values.append(level + (target - level) * index / count)
            time += step
        level = target
    times.append(time)
    values.append(level)
    return times, values


@pytest.mark.parametrize("rise_first", [True, False])
def test_slopes_pick_each_edge_in_either_order(rise_first):
    print(f"straight edges, rise first: {rise_first}")
    times, values = square(rise_first)
    rise_slope, fall_slope = slopes(times, values, times[0], times[-1])
    assert rise_slope == pytest.approx(0.36 / 1e-9, rel=0.02)
    assert fall_slope == pytest.approx(0.36 / 1.5e-9, rel=0.02)


@pytest.mark.parametrize("falling", [True, False])
def test_crossing_interpolates(falling):
    values = [1.0, 0.0] if falling else [0.0, 1.0]
    assert crossing([0.0, 1e-9], values, 0.25 if falling else 0.75, falling) == pytest.approx(0.75e-9)


def test_crossing_missing_fails():
    with pytest.raises(BenchError):
        crossing([0.0, 1e-9, 2e-9], [1.0, 0.9, 0.95], 0.5, falling=True)


def figures_for(ripple_ua, rate_mbps=None):
    figures = {"swing_mv": 360.0, "rise_ps": 1000.0, "fall_ps": 1500.0, "idd_ripple_ua": ripple_ua}
    figures["max_rate_mbps"] = rate_mbps if rate_mbps is not None else rate_estimate(1e-9, 1.5e-9) / 1e6
    return figures


def slope_wave():
    times, values = square(True)
    times = [time + RIPPLE_WINDOW[0] for time in times] + [RIPPLE_WINDOW[1]]
    return {"time": times, "v(z)": values + values[-1:]}


def test_slopes_outside_the_waveform_fail():
    times, values = square(True)
    with pytest.raises(BenchError):
        slopes(times, values, *RIPPLE_WINDOW)


@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_ripple_against_slope_estimate(ratio, passes):
    wave = slope_wave()
    estimate = slope_estimate(*slopes(wave["time"], wave["v(z)"], *RIPPLE_WINDOW))
    figures = figures_for(ratio * estimate * 1e6)
    print(f"ripple at {ratio} of the slope estimate {estimate * 1e6:.2f} uA")
    if passes:
        check_ripple_slopes(figures, wave)
    else:
        with pytest.raises(BenchError):
            check_ripple_slopes(figures, wave)


@pytest.mark.parametrize("ratio, passes", [(1.001, True), (0.999, False)])
def test_ripple_against_bound(ratio, passes):
    bound = ripple_bound(0.36, 1e-9, 1.5e-9)
    figures = figures_for(ratio * bound * 1e6)
    print(f"ripple at {ratio} of the bound {bound * 1e6:.2f} uA")
    if passes:
        check_ripple_bound(figures)
    else:
        with pytest.raises(BenchError):
            check_ripple_bound(figures)


@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_rate_against_single_pole(ratio, passes):
    estimate = rate_estimate(1e-9, 1.5e-9) / 1e6
    figures = figures_for(20.0, ratio * estimate)
    print(f"rate at {ratio} of the estimate {estimate:.1f} Mb/s")
    if passes:
        check_rate(figures)
    else:
        with pytest.raises(BenchError):
            check_rate(figures)


@pytest.mark.parametrize("name", ["tpd_fall_ps", "tpd_rise_ps", "fall_ps", "rise_ps"])
@pytest.mark.parametrize("offset, passes", [(1.9, True), (2.1, False), (-2.1, False)])
def test_readings_tolerance(name, offset, passes):
    readings = {"tpd_fall_ps": 380.0, "tpd_rise_ps": 430.0, "fall_ps": 1450.0, "rise_ps": 1030.0}
    figures = dict(readings, tpd_ps=405.0)
    figures[name] += offset
    figures["tpd_ps"] = (figures["tpd_fall_ps"] + figures["tpd_rise_ps"]) / 2
    if passes:
        check_readings(figures, readings)
    else:
        with pytest.raises(BenchError):
            check_readings(figures, readings)


def test_readings_catch_swapped_edges():
    readings = {"tpd_fall_ps": 380.0, "tpd_rise_ps": 430.0, "fall_ps": 1450.0, "rise_ps": 1030.0}
    swapped = {"tpd_fall_ps": 430.0, "tpd_rise_ps": 380.0, "fall_ps": 1030.0, "rise_ps": 1450.0, "tpd_ps": 405.0}
    with pytest.raises(BenchError):
        check_readings(swapped, readings)


def test_readings_catch_wrong_mean():
    readings = {"tpd_fall_ps": 380.0, "tpd_rise_ps": 430.0, "fall_ps": 1450.0, "rise_ps": 1030.0}
    with pytest.raises(BenchError, match="mean"):
        check_readings(dict(readings, tpd_ps=430.0), readings)


# parsing cases
def test_case_output_reads():
    figures = read_figures((CASES / "pfbuf_tran_output.txt").read_text())
    assert figures["max_rate_mbps"] == pytest.approx(572.549)


@pytest.mark.parametrize("case", ["pfbuf_tran_missing.txt", "pfbuf_tran_garbled.txt", "pfbuf_tran_aborted.txt",
                                  "pfbuf_tran_twice.txt"])
def test_case_output_fails(case):
    print(f"reading {case}")
    with pytest.raises(BenchError):
        read_figures((CASES / case).read_text())


def test_case_wave_reads():
    wave = read_wave((CASES / "wave_good.dat").read_text())
    assert len(wave["time"]) == 120


@pytest.mark.parametrize("case", ["wave_garbled.dat", "wave_columns.dat", "wave_header.dat", "wave_short.dat",
                                  "wave_backwards.dat"])
def test_case_wave_fails(case):
    print(f"reading {case}")
    with pytest.raises(BenchError):
        read_wave((CASES / case).read_text())


# hand check of one run
def test_bench_hand_check():
    print("running benches/pfbuf_tran.sp on the schematic netlists at typ_1p20V_25C")
    run, text = run_bench("pfbuf_tran", "typ_1p20V_25C")
    figures = read_figures(text)
    for name in FIGURES:
        print(f"  {name} = {figures[name]:.4g}")
    wave = read_wave((run / "pfbuf_tran_wave.dat").read_text())

    bound = check_ripple_bound(figures)
    estimate = check_ripple_slopes(figures, wave)
    print(f"ripple {figures['idd_ripple_ua']:.2f} uA, bound {bound * 1e6:.2f} uA, "
          f"slope estimate {estimate * 1e6:.2f} uA")
    rate = check_rate(figures)
    print(f"max_rate {figures['max_rate_mbps']:.1f} Mb/s, single-pole estimate {rate:.1f} Mb/s")
    readings = wave_readings(figures, wave)
    print("waveform readings: " + ", ".join(f"{name} {value:.1f}" for name, value in readings.items()))
    check_readings(figures, readings)
