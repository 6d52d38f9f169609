"""The library's cells: each has a folder cells/<name>/ with <name>.py (layout script,
NAME, PINS, FUNCTION) and <name>.cdl."""
import importlib.util
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CELLS = ["hv_inv_x1"]


def folder(name):
    return REPO / "cells" / name


def script(name):
    return folder(name) / f"{name}.py"


def cdl(name):
    return folder(name) / f"{name}.cdl"


def load(name):
    """The cell's layout script as a module (draw(), NAME, PINS, FUNCTION, WIDTH)."""
    spec = importlib.util.spec_from_file_location(f"cell_{name}", script(name))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
