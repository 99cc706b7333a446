"""Every path the tool reads or writes, from one place."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ROOT / "configs"
CELLS = ROOT / "cells"
BUILD = ROOT / "build"
DEVICE_CACHE = BUILD / "devices"
DEVICE_CASES = ROOT / "tests" / "cases" / "devices"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the tool reads the kit's models from $PDK_ROOT/sky130A")
    return Path(root)


def model_library():
    """The combined sky130 model library, read only."""
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"the kit's combined model library {path} is missing")
    return path


def config_file(name):
    return CONFIGS / f"{name}.toml"


def build_dir(name):
    return BUILD / name


def sizing_file(name):
    return build_dir(name) / "sizing.json"


def predictions_file(name):
    return build_dir(name) / "predictions.csv"


def gds_file(name, cell):
    return build_dir(name) / f"{cell}.gds"


def schematic_file(cell):
    return CELLS / f"{cell}.spice"
