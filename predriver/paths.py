"""Every path the tool reads or writes."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ROOT / "configs"
BENCHES = ROOT / "benches"
DEVICE_CASES = ROOT / "tests" / "cases" / "devices"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the tool reads the kit's models from $PDK_ROOT/sky130A")
    return Path(root)


def model_library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"the kit's combined model library {path} is missing")
    return path


def logic_library():
    """The kit's SPICE netlists of the sky130_fd_sc_hd cells."""
    path = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"the kit's logic cell netlists {path} are missing")
    return path


def config_file(name):
    """configs/NAME.toml, or the path itself where NAME names a .toml file."""
    if str(name).endswith(".toml"):
        return Path(name).resolve()
    return CONFIGS / f"{name}.toml"


def cell_name(part, name):
    """A cell of one configuration: ho_buffer of lidar_pulse is ho_buffer_lidar_pulse."""
    return f"{part}_{name}"


class Outputs:
    """Where one configuration's files go, under a root (the project's, or a scratch folder)."""

    def __init__(self, name, root=ROOT):
        self.name = name
        self.root = Path(root)

    @property
    def build(self):
        return self.root / "build" / self.name

    @property
    def cells(self):
        return self.root / "cells" / self.name

    @property
    def benches(self):
        return self.root / "benches" / self.name

    @property
    def doc(self):
        return self.root / "doc" / self.name

    @property
    def devices(self):
        return self.build / "devices"

    @property
    def extracted(self):
        return self.build / "extracted"

    @property
    def sizing(self):
        return self.build / "sizing.json"

    @property
    def predictions(self):
        return self.build / "predictions.csv"

    def gds(self, part):
        return self.build / f"{cell_name(part, self.name)}.gds"

    def schematic(self, part):
        return self.cells / f"{cell_name(part, self.name)}.spice"

    def extracted_netlist(self, part):
        return self.extracted / f"{cell_name(part, self.name)}.spice"

    def bench(self, bench):
        return self.benches / f"{bench}.sp"

    def report(self, part):
        return self.doc / f"{part}_predictions.md"
