# Helpers for the layout source tests

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_source(cell):
    """A cell's layout source as a module."""
    path = ROOT / "cells" / cell / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cdl_variant(tmp_path, cell, name, line=None, **values):
    """The cell's CDL written to tmp_path with one device line replaced, or some of its parameters."""
    schematic = ROOT / "cells" / cell / f"{cell}.cdl"
    text = schematic.read_text()

    def change(match):
        if line is not None:
            return line
        found = match.group(0)
        for key, value in values.items():
            found = re.sub(rf"\b{key}=\S+", f"{key}={value}", found)
        return found

    text, count = re.subn(rf"^{name} .*$", change, text, flags=re.M)
    assert count == 1, f"no device {name} in {schematic}"
    path = tmp_path / f"{cell}.cdl"
    path.write_text(text)
    return path
