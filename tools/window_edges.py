# Edge corners of the bus window

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zarcol.datasheet import read_values  # noqa: E402
from zarcol.libread import LibertyError  # noqa: E402

NOMINAL_ROW = "swing_crossed"


class EdgeError(Exception):
    pass


def nominal_swing(values, row=NOMINAL_ROW):
    """Nominal extracted value of a row at each corner; a corner may appear once only."""
    found = {}
    for name, where, value, _unit, netlist in values:
        if name != row:
            continue
        words = where.split()
        if len(words) != 1:
            continue
        if netlist != "layout":
            raise EdgeError(f"{row} at {where} comes from the {netlist} netlist, not the extracted layout")
        if words[0] in found:
            raise EdgeError(f"{row} has two nominal values at {words[0]}")
        found[words[0]] = value
    if not found:
        raise EdgeError(f"the run printed no nominal {row}")
    return found


def edges(swing, corners):
    """Corners of the least and the greatest swing; every corner of the window must have a value."""
    missing = [corner for corner in corners if corner not in swing]
    if missing:
        raise EdgeError(f"no nominal swing at {', '.join(missing)}")
    unknown = sorted(set(swing) - set(corners))
    if unknown:
        raise EdgeError(f"swing at corners the window does not name: {', '.join(unknown)}")
    least = min(corners, key=lambda corner: swing[corner])
    greatest = max(corners, key=lambda corner: swing[corner])
    if swing[least] == swing[greatest]:
        raise EdgeError("every corner gives the same swing, so no edge corner can be told apart")
    return least, greatest


def read_config(path):
    """Corners of the window and the corners of each sampled row of the configuration."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise EdgeError(f"{path}: cannot read the configuration and its limits ({error})") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    sampled = {spec["name"]: spec.get("corners", []) for spec in config.get("spec", []) if spec.get("samples")}
    if not corners:
        raise EdgeError(f"{path}: the included limits name no corner")
    if not sampled:
        raise EdgeError(f"{path}: no row with samples")
    return corners, sampled


def check(values_path, config_path):
    corners, sampled = read_config(config_path)
    try:
        values = read_values(values_path)
    except LibertyError as error:
        raise EdgeError(str(error)) from None
    swing = nominal_swing(values)
    least, greatest = edges(swing, corners)
    print(f"least swing {swing[least]:.2f} mV at {least}, greatest {swing[greatest]:.2f} mV at {greatest}")
    wrong = {name: found for name, found in sampled.items() if sorted(found) != sorted([least, greatest])}
    for name, found in sorted(wrong.items()):
        print(f"row {name} samples {', '.join(found) or 'no corner'}, not {least} and {greatest}")
    if wrong:
        raise EdgeError(f"{len(wrong)} sampled rows do not sit at the edge corners of the nominal run")
    print(f"{len(sampled)} sampled rows sit at the edge corners")
    return least, greatest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that the window's sampled rows sit at the edge corners")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "window" / "spec" / "values.csv")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "window.toml")
    args = parser.parse_args(argv)
    try:
        check(args.values, args.config)
    except EdgeError as error:
        print(f"window edges: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
