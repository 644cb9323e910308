"""ngspice runs for the characteriser"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zarcol.limits.toml"
RESISTOR_CORNER = {"wcs": "res_wcs", "bcs": "res_bcs", None: "res_typ"}
CAPACITOR_CORNER = {"wcs": "cap_wcs", "bcs": "cap_bcs", None: "cap_typ"}
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|could not find", re.IGNORECASE | re.MULTILINE)


class CharError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load_corners(path=LIMITS):
    """Corners of the specification, in the order the limits file gives them."""
    data = tomllib.loads(Path(path).read_text())
    corners = data.get("corner")
    if not corners:
        raise CharError(f"{path} names no corner")
    found = {}
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CharError(f"corner {corner.get('name', '?')} in {path} has no {key}")
        found[corner["name"]] = corner
    return found


def header(title, corner, seed=1):
    """Title, the kit's corner models, temperature and supply, as signoff's own decks have them."""
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CharError(f"corner {corner['name']} has an unknown process {process}")
    diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    lines = [
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {RESISTOR_CORNER[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib {CAPACITOR_CORNER[corner.get('cap')]}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {diode}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Run folder with the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.exists():
        raise CharError(f"the kit's .spiceinit is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")
    return folder


def run(folder, deck, name="run"):
    """One ngspice process in its own folder; any error voids the run."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode} in {path}: {last_lines(log)}")
    match = ERROR.search(log)
    if match:
        raise CharError(f"ngspice reported '{match.group(0).strip()}' in {path}: {last_lines(log)}")
    return log


def last_lines(text, count=3):
    lines = [line for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:])


def read_table(path, names, scale="time"):
    """Columns that wrdata wrote with wr_vecnames and wr_singlescale; the header must name them."""
    path = Path(path)
    if not path.exists():
        raise CharError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharError(f"{path} has {max(len(lines) - 1, 0)} data rows")
    heading = lines[0].split()
    expected = [scale] + list(names)
    if [word.lower() for word in heading] != [word.lower() for word in expected]:
        raise CharError(f"{path} has columns {' '.join(heading)}, not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(expected):
            raise CharError(f"{path} line {number} has {len(words)} columns, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharError(f"{path} line {number} is not numeric: {line.strip()}") from None
    columns = list(zip(*rows))
    return {name: list(column) for name, column in zip(expected, columns)}


def read_values(text, names):
    """Values printed as 'name = number'; every name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"ngspice printed no {' '.join(missing)}")
    return found
