"""Kit comparison bench and its hand checks"""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies.kitcomp import kitcomp  # noqa: E402
from studies.review import probes  # noqa: E402

KitcompError = kitcomp.KitcompError
CASES = ROOT / "tests" / "cases" / "kitcomp"
FIXTURES = ROOT / "tests" / "fixtures" / "kitcomp"
RUN = ROOT / "build" / "tests" / "kitcomp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TYPICAL = "typ_1p20V_25C"
LOAD = 50e-15
INPUT_EDGE = 100e-12

# signoff's pfbuf_idd bench on the extracted buffer with its loads on VPBIAS and the 4/13 divider
# at typ_1p20V_25C (on_ua 48.364 and 48.401)
PFBUF_IDD_ON_UA = 48.38
STATIC_TOLERANCE = 0.005

# The single-pole estimate leaves out MP6, the input pair's switching point and the input edge, which
# put the delays at 1.45 to 2.2 times R C ln 2 over the corners. The band still fails a factor of 2.
RC_BAND = (1.2, 2.4)
LIBERTY_TOLERANCE = 0.10
SLOPE_TOLERANCE = 0.25
SECOND_RUN_PS = 2.0
SECOND_RUN_SHARE = 0.02

GOOD = {
    kitcomp.BUFFER: {"high_v": 1.2, "low_v": 0.85, "delay_rise_ps": 750.0, "delay_fall_ps": 850.0,
                     "enable_ps": 650.0, "vdd_pp_ua": 24.0, "vss_pp_ua": 3.0,
                     "idd_on_ua": 48.3233, "idd_off_na": 0.466904},
    kitcomp.KIT_CELL: {"high_v": 1.2, "low_v": 0.0, "delay_rise_ps": 100.0, "delay_fall_ps": 200.0,
                       "enable_ps": 150.0, "vdd_pp_ua": 1020.0, "vss_pp_ua": 910.0,
                       "idd_on_ua": 2.54328e-4, "idd_off_na": 0.112085},
    kitcomp.BIAS: {"idd_bias_ua": 49.3228},
}


def ramp(levels, step=1e-12):
    """Times on a step grid and values through (time, value) corners."""
    times, values = [], []
    for (start, first), (stop, last) in zip(levels, levels[1:]):
        count = round((stop - start) / step)
        for index in range(count):
            times.append(start + index * step)
            values.append(first + (last - first) * index / count)
    times.append(levels[-1][0])
    values.append(levels[-1][1])
    return times, values


# ngspice output
def test_static_reads():
    print("reading the static currents of a good run")
    values = kitcomp.read_static((CASES / "static_good.txt").read_text())
    assert values["zar_on_high_a"] == pytest.approx(4.83233e-5)
    assert values["kit_off_low_a"] == pytest.approx(8.75217e-11)


@pytest.mark.parametrize("case", ["static_missing.txt", "static_garbled.txt", "static_aborted.txt",
                                  "static_twice.txt"])
def test_static_bad_output_fails(case):
    print(f"reading {case}")
    with pytest.raises(KitcompError):
        kitcomp.read_static((CASES / case).read_text())


def test_wave_reads():
    wave = kitcomp.read_wave(CASES / "wave_good.dat")
    print(f"{len(wave['time'])} rows up to {wave['time'][-1]:.3g} s")
    assert len(wave["time"]) == 26
    assert wave["i(vkitss)"][21] == pytest.approx(9e-4)


@pytest.mark.parametrize("case", ["wave_missing.dat", "wave_empty.dat", "wave_garbled.dat", "wave_columns.dat",
                                  "wave_header.dat", "wave_backwards.dat", "wave_nan.dat", "wave_short.dat",
                                  "wave_early_end.dat"])
def test_wave_bad_file_fails(case):
    print(f"reading {case}")
    with pytest.raises(KitcompError):
        kitcomp.read_wave(CASES / case)


# crossing and delay
@pytest.mark.parametrize("falling", [True, False])
def test_crossing_at_the_level(falling):
    values = [1.0, 0.5] if falling else [0.0, 0.5]
    print(f"edge that just reaches the level, falling {falling}")
    assert kitcomp.crossing([0.0, 1e-9], values, 0.5, falling) == pytest.approx(1e-9)


@pytest.mark.parametrize("falling", [True, False])
def test_crossing_just_short_fails(falling):
    values = [1.0, 0.5 + 1e-6] if falling else [0.0, 0.5 - 1e-6]
    with pytest.raises(KitcompError):
        kitcomp.crossing([0.0, 1e-9], values, 0.5, falling)


def test_crossing_skips_an_edge_before_after():
    times, values = ramp([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0), (3e-9, 1.0)])
    assert kitcomp.crossing(times, values, 0.5, falling=False) == pytest.approx(0.5e-9)
    assert kitcomp.crossing(times, values, 0.5, falling=False, after=0.6e-9) == pytest.approx(2.5e-9)


def test_crossing_wrong_direction_fails():
    times, values = ramp([(0, 0.0), (1e-9, 1.0)])
    with pytest.raises(KitcompError):
        kitcomp.crossing(times, values, 0.5, falling=True)


@pytest.mark.parametrize("falling", [True, False])
def test_delay_of_each_edge(falling):
    start, end = (1.2, 0.0) if falling else (0.0, 1.2)
    times, trigger = ramp([(0, start), (1e-9, start), (1.1e-9, end), (3e-9, end)])
    _, target = ramp([(0, start), (1.3e-9, start), (1.5e-9, end), (3e-9, end)])
    assert kitcomp.delay(times, trigger, 0.6, target, 0.6, falling) * 1e12 == pytest.approx(350.0, abs=0.01)


@pytest.mark.parametrize("offset, passes", [(1e-4, True), (-1e-4, False)])
def test_delay_target_already_past_fails(offset, passes):
    times, trigger = ramp([(0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2), (3e-9, 1.2)])
    _, target = ramp([(0, 0.6 - offset), (1.05e-9, 0.6 - offset), (1.5e-9, 1.2), (3e-9, 1.2)])
    print(f"target {offset * 1e3:+.1f} mV from the level when the trigger crosses")
    if passes:
        assert kitcomp.delay(times, trigger, 0.6, target, 0.6, falling=False) > 0
    else:
        with pytest.raises(KitcompError):
            kitcomp.delay(times, trigger, 0.6, target, 0.6, falling=False)


def test_delay_without_target_edge_fails():
    times, trigger = ramp([(0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2), (3e-9, 1.2)])
    with pytest.raises(KitcompError):
        kitcomp.delay(times, trigger, 0.6, [0.0] * len(times), 0.6, falling=False)


# levels
@pytest.mark.parametrize("swing, passes", [(0.1001, True), (0.0999, False), (-0.35, False)])
def test_mid_swing_limit(swing, passes):
    print(f"swing {swing * 1e3:.1f} mV")
    if passes:
        assert kitcomp.mid_swing(1.2, 1.2 - swing) == pytest.approx(1.2 - swing / 2)
    else:
        with pytest.raises(KitcompError):
            kitcomp.mid_swing(1.2, 1.2 - swing)


@pytest.mark.parametrize("change, passes", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_settled_limit(change, passes):
    times, values = ramp([(0, 0.85), (1e-9, 0.85), (3e-9, 0.85 + change)])
    print(f"level moves {change * 1e3:+.2f} mV over the last 2 ns")
    if passes:
        assert kitcomp.settled(times, values, 3e-9) == pytest.approx(0.85 + change)
    else:
        with pytest.raises(KitcompError):
            kitcomp.settled(times, values, 3e-9)


# picks
@pytest.mark.parametrize("values", [[-60e-6, -36e-6, -48e-6], [-36e-6, -60e-6, -48e-6]])
def test_peak_to_peak_either_order(values):
    times = [0.0, 1e-9, 2e-9]
    print(f"peak-to-peak of {values}")
    assert kitcomp.peak_to_peak(times, values, 0.0, 2e-9) == pytest.approx(24e-6)


def test_peak_to_peak_keeps_to_its_window():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [5.0, 1.0, 2.0, 1.5]
    assert kitcomp.peak_to_peak(times, values, 1e-9, 3e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(-1e-12, 2e-9), (0.0, 2e-9 + 1e-12), (1.2e-9, 1.8e-9), (1e-9, 1e-9)])
def test_peak_to_peak_bad_window_fails(start, stop):
    print(f"window {start:.3g} to {stop:.3g} s")
    with pytest.raises(KitcompError):
        kitcomp.peak_to_peak([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.5], start, stop)


@pytest.mark.parametrize("values", [[4.83214e-5, 4.83233e-5], [4.83233e-5, 4.83214e-5]])
def test_greatest_either_order(values):
    assert kitcomp.greatest(values) == 4.83233e-5


def test_greatest_of_nothing_fails():
    with pytest.raises(KitcompError):
        kitcomp.greatest([])


# figures of a written waveform
def test_figures_of_the_case():
    print("figures of wave_good.dat at 1.2 V")
    static = kitcomp.read_static((CASES / "static_good.txt").read_text())
    results = kitcomp.figures(static, kitcomp.read_wave(CASES / "wave_good.dat"), 1.2)
    for cell, expected in GOOD.items():
        for name, value in expected.items():
            print(f"  {cell} {name} = {results[cell][name]:.6g}")
            assert results[cell][name] == pytest.approx(value, rel=1e-6, abs=1e-9), f"{cell} {name}"


@pytest.mark.parametrize("vdd, passes", [(1.2 + 0.9e-6, True), (1.2 + 1.1e-6, False), (1.2 - 1.1e-6, False),
                                         (1.32, False)])
def test_figures_at_another_supply(vdd, passes):
    static = kitcomp.read_static((CASES / "static_good.txt").read_text())
    wave = kitcomp.read_wave(CASES / "wave_good.dat")
    print(f"deck at 1.2 V read for a corner at {vdd:.7f} V")
    if passes:
        kitcomp.figures(static, wave, vdd)
    else:
        with pytest.raises(KitcompError):
            kitcomp.figures(static, wave, vdd)


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_figures_low_levels_must_agree(shift, passes):
    wave = kitcomp.read_wave(CASES / "wave_good.dat")
    wave["v(z_zar)"] = [value + shift if time >= 61.4e-9 else value
                        for time, value in zip(wave["time"], wave["v(z_zar)"])]
    print(f"last low level {shift * 1e3:.1f} mV above the one after enable")
    if passes:
        kitcomp.cell_figures(wave, 1.2, "v(z_zar)", "i(vzardd)", "i(vzarss)", mid_from_levels=True)
    else:
        with pytest.raises(KitcompError):
            kitcomp.cell_figures(wave, 1.2, "v(z_zar)", "i(vzardd)", "i(vzarss)", mid_from_levels=True)


@pytest.mark.parametrize("low, passes", [(0.5999, True), (0.6001, False)])
def test_figures_threshold_between_the_levels(low, passes):
    wave = kitcomp.read_wave(CASES / "wave_good.dat")
    wave["v(z_kit)"] = [max(value, low) for value in wave["v(z_kit)"]]
    print(f"kit low level {low} V against the 0.6 V threshold")
    if passes:
        kitcomp.cell_figures(wave, 1.2, "v(z_kit)", "i(vkitdd)", "i(vkitss)", mid_from_levels=False)
    else:
        with pytest.raises(KitcompError, match="threshold"):
            kitcomp.cell_figures(wave, 1.2, "v(z_kit)", "i(vkitdd)", "i(vkitss)", mid_from_levels=False)


# area
def test_areas_from_the_lefs():
    area = kitcomp.areas(KIT)
    print(f"areas {area}")
    assert area[kitcomp.BUFFER] == pytest.approx(4.8 * 3.78)
    liberty = (KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    listed = re.search(r"cell \(sg13g2_ebufn_2\) \{\s*area : ([0-9.]+);", liberty)
    assert listed, "the kit's Liberty lists no area for sg13g2_ebufn_2"
    assert area[kitcomp.KIT_CELL] == pytest.approx(float(listed.group(1)))
    assert area[kitcomp.KIT_CELL] == pytest.approx(18.144)


@pytest.mark.parametrize("case", ["lef_no_size.lef", "lef_other_macro.lef"])
def test_lef_without_the_size_fails(case):
    with pytest.raises(KitcompError):
        kitcomp.lef_area((CASES / case).read_text(), kitcomp.BUFFER)


# corners and deck
@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_header_matches_signoff(name):
    print(f"header at {name} against signoff's pfbuf_idd deck")
    copied = [line.strip() for line in (FIXTURES / f"signoff_header_{name}.sp").read_text().splitlines()
              if line.startswith(".")]
    written = [line.strip() for line in kitcomp.header(kitcomp.corners()[name], "/opt/pdk/ihp-sg13g2").splitlines()]
    assert written == copied


@pytest.mark.parametrize("case", ["limits_two_corners.toml", "limits_garbled.toml", "limits_no_vdd.toml",
                                  "limits_missing.toml"])
def test_corners_bad_limits_fail(case):
    print(f"reading the corners of {case}")
    with pytest.raises(KitcompError):
        kitcomp.corners(CASES / case)


def test_deck_keeps_the_fixed_step():
    text = kitcomp.deck(TYPICAL, kitcomp.corners()[TYPICAL], KIT, RUN / "extracted")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "kitcomp.py" in lines[0]
    assert "set num_threads=1" in lines
    assert kitcomp.TRAN in lines
    assert "* Kit comparison of zarcol_pfbuf_t3_1" not in text, "the body's title line must give way to the run's"


def test_deck_with_another_step_fails():
    print("deck that runs tran 100p")
    with pytest.raises(KitcompError):
        kitcomp.deck(TYPICAL, kitcomp.corners()[TYPICAL], KIT, RUN / "extracted", CASES / "deck_no_tran.sp")


# ports of the own cells
def test_ports_come_from_the_cells():
    print("zarcol_pfbuf_t3_1 and zarcol_pfbias with VPBIAS")
    assert kitcomp.schematic_ports() == {kitcomp.BUFFER: 7, kitcomp.BIAS: 4}


def test_decks_place_the_cells_with_every_port():
    print("the comparison deck and the second deck connect every port of both own cells")
    ports = kitcomp.schematic_ports()
    kitcomp.check_instances(kitcomp.DECK.read_text(), ports, kitcomp.DECK.name)
    kitcomp.check_instances(SECOND_DECK, ports, "the second deck")


@pytest.mark.parametrize("case, message", [("deck_old_ports.sp", "connects 3 nodes"), ("deck_no_bias.sp", "places no")])
def test_deck_with_old_ports_or_without_a_cell_fails(case, message):
    print(f"writing the deck from {case}")
    with pytest.raises(KitcompError, match=message):
        kitcomp.deck(TYPICAL, kitcomp.corners()[TYPICAL], KIT, RUN / "extracted", CASES / case)


def test_ports_of_a_missing_cell_fail():
    with pytest.raises(KitcompError):
        kitcomp.schematic_ports(("zarcol_nosuchcell_1",))


def test_unknown_corner_fails(capsys):
    assert kitcomp.main(["--corner", "typ_1p2V_25C", "--out", str(RUN / "unknown")]) == 1
    assert "unknown corner" in capsys.readouterr().err


# the kit's Liberty as a second source
def liberty_table(text, cell, related, timing_type, table):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    for block in body.split("timing () {")[1:]:
        if f'related_pin : "{related}";' not in block or f"timing_type : {timing_type};" not in block:
            continue
        match = re.search(rf'{table} \(\w+\) \{{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);'
                          r'\s*values \((.*?)\);', block, re.DOTALL)
        if match:
            slews = [float(word) for word in match.group(1).split(",")]
            loads = [float(word) for word in match.group(2).split(",")]
            rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]+)"', match.group(3))]
            return slews, loads, rows
    raise AssertionError(f"no {table} of {related} ({timing_type}) in {cell}")


def bilinear(slews, loads, rows, slew, load):
    def bracket(index, value):
        for position in range(len(index) - 1):
            if index[position] <= value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1] - index[position])
        raise AssertionError(f"{value} lies outside {index}")

    row, row_share = bracket(slews, slew)
    column, column_share = bracket(loads, load)
    low = rows[row][column] + column_share * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + column_share * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + row_share * (high - low)


def test_bilinear_corners_and_middle():
    slews, loads, rows = [0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [5.0, 7.0]]
    assert bilinear(slews, loads, rows, 0.0, 0.0) == pytest.approx(1.0)
    assert bilinear(slews, loads, rows, 1.0, 2.0) == pytest.approx(7.0)
    assert bilinear(slews, loads, rows, 0.5, 1.0) == pytest.approx(4.0)
    with pytest.raises(AssertionError):
        bilinear(slews, loads, rows, 1.5, 1.0)


# second run with ngspice's own measures
SECOND_DECK = """* Second run of the kit comparison, measured by ngspice
{header}{includes}
* supply each buffer and the bias cell on its own
Vbiasdd bias_supply 0 {{vdd}}
Vzd zd 0 {{vdd}}
Vzs zs 0 0
Vkd kd 0 {{vdd}}
Vks ks 0 0
Vpull pull 0 {{vdd}}

* drive enable at 20 ns, rise at 40 ns and fall at 60 ns, each over 100 ps
Vin in 0 pwl(0 0 40n 0 40.1n {{vdd}} 60n {{vdd}} 60.1n 0)
Voe oe 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)

* place the buffers on 50 fF
Xbias bias pbias bias_supply 0 zarcol_pfbias
Xzar in oe zout bias pbias zd zs zarcol_pfbuf_t3_1
Xkit kout in oe kd ks sg13g2_ebufn_2
Czl zout 0 50f
Ckl kout 0 50f

* hold both outputs at VDD through 1 kohm switches until 19.5 ns
Vkeep keep 0 pwl(0 1 19.5n 1 19.54n 0)
Szar pull zout keep 0 hold
Skit pull kout keep 0 hold
.model hold sw(vt=0.5 vh=0 ron=1k roff=1e12)

.control
set num_threads=1
tran 20p 80n 0 20p

* read the levels and thresholds
let half = v(pull)[0] / 2
set half = $&half
meas tran zhigh find v(zout) at=59.95n
meas tran zlow find v(zout) at=79.98n
let zmid = (zhigh + zlow) / 2
set zmid = $&zmid

* measure each edge, the enable edge being the first fall of Z
meas tran zar_rise trig v(in) val=$half rise=1 targ v(zout) val=$zmid rise=1
meas tran zar_fall trig v(in) val=$half fall=1 targ v(zout) val=$zmid fall=2
meas tran zar_enable trig v(oe) val=$half fall=1 targ v(zout) val=$zmid fall=1
meas tran kit_rise trig v(in) val=$half rise=1 targ v(kout) val=$half rise=1
meas tran kit_fall trig v(in) val=$half fall=1 targ v(kout) val=$half fall=2
meas tran kit_enable trig v(oe) val=$half fall=1 targ v(kout) val=$half fall=1

* measure the supply currents from 0.5 ns before A rises
meas tran zdd_max max i(vzd) from=39.55n to=80n
meas tran zdd_min min i(vzd) from=39.55n to=80n
meas tran zss_max max i(vzs) from=39.55n to=80n
meas tran zss_min min i(vzs) from=39.55n to=80n
meas tran kdd_max max i(vkd) from=39.55n to=80n
meas tran kdd_min min i(vkd) from=39.55n to=80n
meas tran kss_max max i(vks) from=39.55n to=80n
meas tran kss_min min i(vks) from=39.55n to=80n

let zar_rise_ps = zar_rise * 1e12
let zar_fall_ps = zar_fall * 1e12
let zar_enable_ps = zar_enable * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let kit_enable_ps = kit_enable * 1e12
let zar_vdd_pp_ua = (zdd_max - zdd_min) * 1e6
let zar_vss_pp_ua = (zss_max - zss_min) * 1e6
let kit_vdd_pp_ua = (kdd_max - kdd_min) * 1e6
let kit_vss_pp_ua = (kss_max - kss_min) * 1e6
echo "zar_rise_ps = $&zar_rise_ps"
echo "zar_fall_ps = $&zar_fall_ps"
echo "zar_enable_ps = $&zar_enable_ps"
echo "kit_rise_ps = $&kit_rise_ps"
echo "kit_fall_ps = $&kit_fall_ps"
echo "kit_enable_ps = $&kit_enable_ps"
echo "zar_vdd_pp_ua = $&zar_vdd_pp_ua"
echo "zar_vss_pp_ua = $&zar_vss_pp_ua"
echo "kit_vdd_pp_ua = $&kit_vdd_pp_ua"
echo "kit_vss_pp_ua = $&kit_vss_pp_ua"
.endc

.end
"""
SECOND = {"rise_ps": "delay_rise_ps", "fall_ps": "delay_fall_ps", "enable_ps": "enable_ps",
          "vdd_pp_ua": "vdd_pp_ua", "vss_pp_ua": "vss_pp_ua"}


def second_run(netlists, corner):
    folder = RUN / "second"
    kitcomp.prepare(folder, KIT)
    includes = "".join(f".include {netlists / (cell + '.spice')}\n" for cell in kitcomp.CELLS)
    deck = SECOND_DECK.format(header=kitcomp.header(corner, KIT), includes=includes)
    text = probes.ngspice(folder, "second", deck)
    kitcomp.check_output(text)
    names = [f"{prefix}_{name}" for prefix in ("zar", "kit") for name in SECOND]
    return probes.read_measures(text, names)


def max_slopes(times, values, start):
    """Steepest rise and steepest fall (as a positive number) after start, in V/s."""
    slopes = [(values[index] - values[index - 1]) / (times[index] - times[index - 1])
              for index in range(1, len(times)) if times[index - 1] >= start]
    return max(slopes), -min(slopes)


@pytest.fixture(scope="module")
def typical_run():
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    print(f"extracting into {RUN}")
    netlists = kitcomp.extract(RUN, 1)
    corner = kitcomp.corners()[TYPICAL]
    results = kitcomp.run_corner(TYPICAL, corner, RUN, KIT, netlists)
    wave = kitcomp.read_wave(RUN / TYPICAL / kitcomp.WAVE)
    return netlists, corner, results, wave


def test_static_current_against_pfbuf_idd(typical_run):
    _, _, results, _ = typical_run
    current = results[kitcomp.BUFFER]["idd_on_ua"]
    print(f"enabled supply current {current:.4f} uA, pfbuf_idd on_ua {PFBUF_IDD_ON_UA} uA")
    assert abs(current / PFBUF_IDD_ON_UA - 1) <= STATIC_TOLERANCE


def test_buffer_delays_against_rc(typical_run):
    _, _, results, _ = typical_run
    buffer = results[kitcomp.BUFFER]
    resistance = (buffer["high_v"] - buffer["low_v"]) / (buffer["idd_on_ua"] * 1e-6)
    estimate = resistance * LOAD * math.log(2) * 1e12
    print(f"R_load {resistance:.0f} ohm, R C ln 2 = {estimate:.1f} ps")
    for name in ("delay_rise_ps", "delay_fall_ps", "enable_ps"):
        ratio = buffer[name] / estimate
        print(f"  {name} {buffer[name]:.1f} ps, {ratio:.2f} times the estimate")
        assert RC_BAND[0] <= ratio <= RC_BAND[1], name


@pytest.mark.parametrize("name, related, timing_type, table", [
    ("delay_rise_ps", "A", "combinational", "cell_rise"),
    ("delay_fall_ps", "A", "combinational", "cell_fall"),
    # Listed miss: the bench gives 173.0 ps and the kit's table 229.1 ps at this point
    pytest.param("enable_ps", "TE_B", "three_state_enable", "cell_fall", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the kit's enable table grows with load faster than this bench"))])
def test_kit_delays_against_liberty(typical_run, name, related, timing_type, table):
    _, _, results, _ = typical_run
    kit = results[kitcomp.KIT_CELL]
    text = (KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{TYPICAL}.lib").read_text()
    slew = 0.6 * INPUT_EDGE * 1e9
    listed = bilinear(*liberty_table(text, kitcomp.KIT_CELL, related, timing_type, table), slew, LOAD * 1e12)
    print(f"{name} {kit[name]:.1f} ps, Liberty {table} {listed * 1e3:.1f} ps at {slew * 1e3:.0f} ps slew")
    assert abs(kit[name] / (listed * 1e3) - 1) <= LIBERTY_TOLERANCE


def test_kit_ripple_against_slopes(typical_run):
    _, _, results, wave = typical_run
    kit = results[kitcomp.KIT_CELL]
    start = kitcomp.crossing(wave["time"], wave["v(a)"], 0.6, falling=False) - kitcomp.WINDOW_BEFORE
    rise, fall = max_slopes(wave["time"], wave["v(z_kit)"], start)
    for name, estimate in (("vdd_pp_ua", LOAD * rise * 1e6), ("vss_pp_ua", LOAD * fall * 1e6)):
        print(f"  {name} {kit[name]:.1f} uA, C dV/dt {estimate:.1f} uA")
        assert abs(kit[name] / estimate - 1) <= SLOPE_TOLERANCE, name


def test_second_run_with_ngspice_measures(typical_run):
    netlists, corner, results, _ = typical_run
    print("running the second deck")
    second = second_run(netlists, corner)
    for prefix, cell in (("zar", kitcomp.BUFFER), ("kit", kitcomp.KIT_CELL)):
        for name, figure in SECOND.items():
            value, other = results[cell][figure], second[f"{prefix}_{name}"]
            print(f"  {cell} {figure} {value:.2f}, second run {other:.2f}")
            if name.endswith("_ps"):
                assert abs(value - other) <= SECOND_RUN_PS, f"{cell} {figure}"
            else:
                assert abs(value / other - 1) <= SECOND_RUN_SHARE, f"{cell} {figure}"
