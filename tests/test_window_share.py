"""Held swing at a crossed corner against the divider's share of VDD"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from studies.biasloop import schemes
from zarcol import cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "share"
BIAS = ROOT / "cells" / "zarcol_pfbias" / "zarcol_pfbias.cdl"
CORNER = "sf_1p32V_m40C_rwcs"
TOLERANCE = 0.10
FIGURE = re.compile(r"^pfbuf_dc \S+: (.*)$")


class ShareError(Exception):
    pass


def corner_supply(corner):
    limits = tomllib.loads((ROOT / "signoff" / "window.limits.toml").read_text())
    found = [entry["vdd"] for entry in limits["corner"] if entry["name"] == corner]
    if len(found) != 1:
        raise ShareError(f"signoff/window.limits.toml has {len(found)} corners named {corner}")
    return found[0]


def read_pfbuf_dc(text):
    """The swing and low drop that signoff sim printed for pfbuf_dc, once each."""
    lines = [FIGURE.match(line.strip()) for line in text.splitlines()]
    lines = [match.group(1) for match in lines if match]
    if len(lines) != 1:
        raise ShareError(f"signoff sim printed {len(lines)} pfbuf_dc lines, not 1")
    values = {}
    for pair in lines[0].split(","):
        name, _, value = pair.strip().partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise ShareError(f"pfbuf_dc printed {name} = {value!r}, not a number") from None
    missing = {"swing_mv", "low_drop_mv"} - set(values)
    if missing:
        raise ShareError(f"pfbuf_dc printed no {', '.join(sorted(missing))}")
    return values


def check_share(measured_mv, expected_mv, tolerance=TOLERANCE):
    """Relative difference of a bench figure from the share's drop; more than the tolerance fails."""
    difference = (measured_mv - expected_mv) / expected_mv
    if abs(difference) > tolerance:
        raise ShareError(f"{measured_mv:.1f} mV lies {100 * difference:+.1f}% from the divider's "
                         f"{expected_mv:.1f} mV, more than {100 * tolerance:.0f}%")
    return difference


# the check itself
@pytest.mark.parametrize("measured", [400.0 * 1.099, 400.0 * 0.901])
def test_just_inside_passes(measured):
    check_share(measured, 400.0)


@pytest.mark.parametrize("measured", [400.0 * 1.101, 400.0 * 0.899])
def test_just_past_fails(measured):
    with pytest.raises(ShareError, match="more than 10%"):
        check_share(measured, 400.0)


def test_sim_output_reads():
    values = read_pfbuf_dc((CASES / "pfbuf_dc.txt").read_text())
    assert values["swing_mv"] == 360.32 and values["low_drop_mv"] == 369.31


@pytest.mark.parametrize("case, message", [("pfbuf_dc_missing.txt", "0 pfbuf_dc lines"),
                                           ("pfbuf_dc_garbled.txt", "not a number"),
                                           ("pfbuf_dc_no_swing.txt", "no swing_mv")])
def test_bad_sim_output_fails(case, message):
    with pytest.raises(ShareError, match=message):
        read_pfbuf_dc((CASES / case).read_text())


# the drawn cells at one crossed corner
def test_held_swing_follows_the_share():
    divider = schemes.divider(cdl.read_cell(BIAS, "zarcol_pfbias"))
    supply = corner_supply(CORNER)
    expected = float(divider.share) * supply * 1000
    print(f"divider {divider.top} of {len(divider.segments)} segments, {expected:.1f} mV at {CORNER}")
    result = subprocess.run(["signoff", "sim", "signoff/window.toml", "pfbuf_dc", "--corner", CORNER, "--samples", "0",
                             "--out", "build/tests/window_share"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ShareError(f"signoff sim failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    values = read_pfbuf_dc(result.stdout)
    print(f"bench low drop {values['low_drop_mv']:.1f} mV, swing {values['swing_mv']:.1f} mV")
    check_share(values["low_drop_mv"], expected)
    check_share(values["swing_mv"], expected)
