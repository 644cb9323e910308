"""bus2 bench: settling and the worst of its cases"""

import re
from pathlib import Path

import pytest

from test_pfbuf_tran import BenchError, bench_deck, check_output, run_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
COUNTS = {"b1_high_drop_mv": 1, "b1_low_drop_mv": 1, "b2_high_drop_mv": 1, "b2_low_drop_mv": 1, "settle_mv": 1,
          "high_drop_mv": 1, "low_drop_mv": 2}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SETTLED_MV = 0.1
OFFSET = 0.01


def read_values(text, counts=COUNTS):
    """Every value printed under each name, in order; each name exactly as often as counts says."""
    check_output(text)
    found = {name: [] for name in counts}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in counts:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    for name, count in counts.items():
        if len(found[name]) != count:
            raise BenchError(f"{name} printed {len(found[name])} times, not {count}")
    return found


def offset_deck(buffer):
    """bus2 with one buffer on its own supply 10 mV below VDD, so that its levels sit lower."""
    deck = bench_deck("bus2", "typ_1p20V_25C")
    line = {"xb1": "Xb1 a enb1 z vbias vpbias vdd 0 zarcol_pfbuf_t3_1",
            "xb2": "Xb2 b enb2 z vbias vpbias vdd 0 zarcol_pfbuf_t3_1"}[buffer]
    if line not in deck:
        raise BenchError(f"benches/bus2.sp has no line '{line}'")
    lowered = line.replace(" vdd 0 ", " vdd_low 0 ") + f"\nVlow vdd_low 0 {{vdd-{OFFSET}}}"
    return deck.replace(line, lowered)


# parsing cases
def test_case_output_reads():
    values = read_values((CASES / "bus2_output.txt").read_text())
    assert values["low_drop_mv"] == [340.8, 342.9]


@pytest.mark.parametrize("case", ["bus2_missing.txt", "bus2_garbled.txt", "bus2_once.txt"])
def test_case_output_fails(case):
    print(f"reading {case}")
    with pytest.raises(BenchError):
        read_values((CASES / case).read_text())


# runs on the schematic netlists
def test_levels_settle_at_slow_corner():
    print("running benches/bus2.sp on the schematic netlists at slow_1p08V_125C")
    _, text = run_bench("bus2", "slow_1p08V_125C")
    values = read_values(text)
    for name, found in values.items():
        print(f"  {name} = {', '.join(f'{value:.4g}' for value in found)}")
    assert values["settle_mv"][0] < SETTLED_MV


@pytest.mark.parametrize("buffer", ["xb1", "xb2"])
def test_worst_cases_in_either_order(buffer):
    print(f"running benches/bus2.sp at typ_1p20V_25C with {buffer} {OFFSET * 1000:.0f} mV low")
    _, text = run_bench("bus2", "typ_1p20V_25C", deck=offset_deck(buffer), folder=f"bus2_{buffer}")
    values = read_values(text)
    highs = [values["b1_high_drop_mv"][0], values["b2_high_drop_mv"][0]]
    lows = [values["b1_low_drop_mv"][0], values["b2_low_drop_mv"][0]]
    print(f"  high drops {highs}, low drops {lows}")
    print(f"  high_drop_mv {values['high_drop_mv']}, low_drop_mv {values['low_drop_mv']}")
    lowered = 0 if buffer == "xb1" else 1
    assert highs[lowered] > highs[1 - lowered] + 5
    assert lows[lowered] > lows[1 - lowered] + 5
    assert values["high_drop_mv"] == [max(highs)]
    assert values["low_drop_mv"] == [min(lows), max(lows)]
