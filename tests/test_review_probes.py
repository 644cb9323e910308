"""Review probe parsers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("probes", ROOT / "studies" / "review" / "probes.py")
probes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probes)


def line(deficit_at_knee):
    """Sweep on y = 10 x, bent below 1.00 so that 1.00 sits deficit_at_knee under the line."""
    points = [(round(1.0 + 0.01 * step, 2), round(10 * (1.0 + 0.01 * step), 6)) for step in range(21)]
    points.append((0.99, 10 * 0.99 - deficit_at_knee - 0.5))
    points.append((0.98, 10 * 0.98 - deficit_at_knee - 1.0))
    points[0] = (1.0, 10.0 - deficit_at_knee)
    return points


# measures
def test_measures_read():
    print("reading two measures")
    values = probes.read_measures("z_1u = 0.9\nother = 3\nz_10u               =  1.1e+00\n", ["z_1u", "z_10u"])
    assert values == {"z_1u": 0.9, "z_10u": 1.1}


@pytest.mark.parametrize("text", ["z_1u = 0.9\n", "z_1u = 0.9\nz_10u = nan?\n", "z_1u = 1\nz_1u = 2\nz_10u = 1\n", ""])
def test_measures_missing_or_garbled_fail(text):
    print(f"reading {text!r}")
    with pytest.raises(probes.ProbeError):
        probes.read_measures(text, ["z_1u", "z_10u"])


# sweep file
@pytest.mark.parametrize("text", ["1.0 2.0 3.0\n", "1.0 x\n", "abc\n"])
def test_sweep_garbled_fails(text):
    with pytest.raises(probes.ProbeError):
        probes.read_sweep(text)


# knee
def test_knee_just_inside_tolerance():
    print("deficit 0.99 at 1.00 stays on the line")
    assert probes.knee(line(0.99), 1.10, 1.20, 1.0) == pytest.approx(1.00)


def test_knee_just_past_tolerance():
    print("deficit 1.01 at 1.00 leaves the line")
    assert probes.knee(line(1.01), 1.10, 1.20, 1.0) == pytest.approx(1.01)


def test_knee_ignores_point_order():
    points = line(1.01)
    assert probes.knee(points, 1.10, 1.20, 1.0) == probes.knee(list(reversed(points)), 1.10, 1.20, 1.0)


def test_knee_too_few_points_fails():
    with pytest.raises(probes.ProbeError):
        probes.knee([(1.1, 1.0), (1.2, 2.0)], 1.10, 1.20, 1.0)


def test_knee_missing_anchor_fails():
    points = [point for point in line(0.5) if abs(point[0] - 1.10) > 1e-9]
    with pytest.raises(probes.ProbeError):
        probes.knee(points, 1.10, 1.20, 1.0)
