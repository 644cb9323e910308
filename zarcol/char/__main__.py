"""zarcol.char command line"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zarcol.char import arcs
from zarcol.char.cells import CELLS
from zarcol.char.spice import ROOT, CharError, load_corners, run


def run_arc(cell, corner, folder, netlists, levels_found, name, builder, measure):
    log = run(folder, builder(cell, corner, netlists, levels_found), name)
    try:
        return measure(cell, corner, folder, levels_found, log)
    except CharError as error:
        raise CharError(f"{cell.name} {corner['name']} {name}: {error}") from None


def characterise(cells, corners, netlists, out, jobs):
    started = time.time()
    corner_data = load_corners()
    for name in corners:
        if name not in corner_data:
            raise CharError(f"unknown corner {name}")
    for name in cells:
        if name not in CELLS:
            raise CharError(f"unknown cell {name}")
        for needed in (name,) + CELLS[name].fixture:
            if not (netlists / f"{needed}.spice").exists():
                raise CharError(f"no extracted netlist {netlists / (needed + '.spice')}; run signoff extract first")

    # Static levels first, because they set every window
    pairs = [(cell, corner) for corner in corners for cell in cells]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda pair: arcs.levels(CELLS[pair[0]], corner_data[pair[1]],
                                                        out / pair[1] / pair[0] / "levels", netlists.resolve()), pairs))
    results = {pair: {"levels": value, "runs": 1, "points": 1} for pair, value in zip(pairs, found)}
    for (cell, corner), value in zip(pairs, found):
        print(f"{cell} {corner}: static levels done", flush=True)

    # Arcs, one ngspice process each
    tasks = []
    for cell, corner in pairs:
        for name, builder, measure, points in arcs.plan(CELLS[cell]):
            tasks.append((cell, corner, name, builder, measure, points))

    def work(task):
        cell, corner, name, builder, measure, points = task
        begun = time.time()
        value = run_arc(CELLS[cell], corner_data[corner], out / corner / cell / name, netlists.resolve(),
                        results[(cell, corner)]["levels"], name, builder, measure)
        print(f"{cell} {corner}: {name} done, {points} points in one ngspice run, {time.time() - begun:.1f} s", flush=True)
        return value

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(work, tasks))
    for task, value in zip(tasks, values):
        cell, corner, name, _, _, points = task
        results[(cell, corner)][name] = value
        results[(cell, corner)]["runs"] += 1
        results[(cell, corner)]["points"] += points

    # Write one record per cell and corner, and the run counts
    print("ngspice runs and points for each cell and corner:")
    for (cell, corner), value in results.items():
        path = out / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        record = dict(value, cell=cell, corner=corner, slews_ns=list(CELLS[cell].slews_ns),
                      loads_pf=list(CELLS[cell].loads_pf), vdd=corner_data[corner]["vdd"],
                      temp=corner_data[corner]["temp"])
        path.write_text(json.dumps(record, indent=1))
        print(f"  {cell:22} {corner:18} {value['runs']:3} runs {value['points']:4} points")
    print(f"characterisation took {time.time() - started:.1f} s with {jobs} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zarcol.char", description="Characterise Zarcol cells with ngspice")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(load_corners()))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        characterise(arguments.cells, arguments.corners, arguments.netlists, arguments.out.resolve(), arguments.jobs)
    except CharError as error:
        print(f"zarcol.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
