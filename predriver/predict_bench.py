"""The predict bench, which signoff runs as a command at each corner: the sizing's HI to HO and LI to LO delays and
edges beside the switching bench on signoff's netlist of the block."""

import json
import math
import os
import sys
import tomllib
from pathlib import Path

from . import config as configuration
from . import paths, spice
from .predictions import error_pct
from .sizing.pulse import point_name

BENCH = paths.BENCHES / "switching.sp"
HS_LINE = ".param hs = 0"
DELAYS = ("ho_delay_on", "ho_delay_off", "lo_delay_on", "lo_delay_off")
EDGES = ("ho_rise", "ho_fall", "lo_rise", "lo_fall")
LOW_SUPPLY_SUFFIX = "_low_supply"
TOLERANCE_V = 1e-6


class BenchError(Exception):
    """A corner, a prediction or a simulated figure that the bench can't use."""


def supply_of(config, corner_name, vdd, vboot, process=None, temp=None, res=None, cap=None):
    """(corner, supply) of the sizing for one of signoff's corners: its own name at the nominal supply, or NAME_low_supply
    at the low one. The corner's VDD and HB - HS must be the supply's, and its process, temperature and passives,
    where given, the sizing corner's."""
    corners = {corner.name: corner for corner in config.corners}
    if corner_name in corners:
        corner, supply, values = corners[corner_name], "nominal", (corners[corner_name].vdd, config.vboot)
    elif corner_name.endswith(LOW_SUPPLY_SUFFIX) and corner_name[:-len(LOW_SUPPLY_SUFFIX)] in corners:
        corner, supply, values = corners[corner_name[:-len(LOW_SUPPLY_SUFFIX)]], "low", (config.vdd_low, config.vboot_low)
    else:
        raise BenchError(f"the sizing has no corner for signoff's {corner_name}")
    if abs(vdd - values[0]) > TOLERANCE_V or abs(vboot - values[1]) > TOLERANCE_V:
        raise BenchError(f"signoff's {corner_name} runs at VDD {vdd:g} V, HB - HS {vboot:g} V, where the sizing's "
                         f"{supply} supply is {values[0]:g} V, {values[1]:g} V")
    given = {"process": process, "res": res, "cap": cap}
    differ = [f"{key} {seen}" for key, seen in given.items() if seen is not None and seen != getattr(corner, key)]
    if temp is not None and abs(temp - corner.temp) > TOLERANCE_V:
        differ.append(f"temperature {temp:g} C")
    if differ:
        raise BenchError(f"signoff's {corner_name} differs from the sizing's {corner.name} in {', '.join(differ)}")
    return corner, supply


def signoff_points(config):
    """[(name, corner, supply)] of signoff's run: every corner of the configuration at the nominal supply and signoff's
    own corners at the low one."""
    signoff = paths.ROOT / "signoff" / f"{config.name}.toml"
    if not signoff.is_file():
        raise FileNotFoundError(f"{signoff} is missing, so signoff's corners are not known")
    found = [(corner.name, corner, "nominal") for corner in config.corners]
    for entry in tomllib.loads(signoff.read_text()).get("corner", []):
        if any(entry["name"] == name for name, _, _ in found):
            continue
        params = entry.get("params", {})
        corner, supply = supply_of(config, entry["name"], float(entry["vdd"]), float(params.get("vboot", math.nan)),
                                   entry.get("process"), float(entry["temp"]), entry.get("res", "typ"),
                                   entry.get("cap", "typ"))
        found.append((entry["name"], corner, supply))
    return found


def predicted(table, point, hs):
    """The sizing's figures at one point and HS, in ns."""
    def value(where, key):
        try:
            number = table[where][point][key]
        except (KeyError, TypeError):
            raise BenchError(f"the sizing holds no prediction '{key}' in {where} at {point}, HS {hs:g} V") from None
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                or not number > 0:
            raise BenchError(f"the sizing's {where}.{key} at {point}, HS {hs:g} V is {number!r} s")
        return number

    high, low = "pulse_predicted", "low_predicted"
    found = {"ho_delay_on": value(high, "front_on") + value(high, f"receiver_delay_on_hs{hs:g}"),
             "ho_delay_off": value(high, "front_off") + value(high, f"receiver_delay_off_hs{hs:g}"),
             "ho_rise": value(high, "receiver_rise"), "ho_fall": value(high, "receiver_fall"),
             "lo_delay_on": value(low, "delay_on"), "lo_delay_off": value(low, "delay_off"),
             "lo_rise": value(low, "rise"), "lo_fall": value(low, "fall")}
    return {name: number * 1e9 for name, number in found.items()}


def deck(header, netlist, top, bench_text, hs):
    """The switching bench around the block, at one HS."""
    lines = bench_text.splitlines()
    if sum(line.strip() == HS_LINE for line in lines) != 1 or any(
            line.strip().startswith(".param hs") and line.strip() != HS_LINE for line in lines):
        raise BenchError(f"the switching bench must set HS once, with the line '{HS_LINE}'")
    body = "\n".join(f".param hs = {hs:g}" if line.strip() == HS_LINE else line for line in lines)
    return "\n".join([f"* predict bench, switching at HS {hs:g} V", f".include {header}", f".include {netlist}",
                      f"XDUT HI LI HO LO VDD VCC HB HS 0 {top}", body, ".end", ""])


def worst_errors(pairs):
    """(delay_error_pct, edge_error_pct, rows) over [(hs, predicted, simulated)] in ns; each row names its worst."""
    rows = []
    for hs, guess, seen in pairs:
        for name in DELAYS + EDGES:
            if name not in seen:
                raise BenchError(f"the switching run at HS {hs:g} V printed no {name}_ns")
            rows.append((error_pct(guess[name], seen[name]), name, hs, guess[name], seen[name]))
    if not rows:
        raise BenchError("no switching run to compare")
    delay = max((row for row in rows if row[1] in DELAYS), key=lambda row: row[0])
    edge = max((row for row in rows if row[1] in EDGES), key=lambda row: row[0])
    return delay, edge, rows


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) != 1:
            raise BenchError("usage: python -m predriver.predict_bench CONFIG")
        config = configuration.load(paths.config_file(args[0]))
        keys = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VBOOT", "PROCESS", "TEMP", "RES", "CAP")
        env = {key: os.environ.get(f"SIGNOFF_{key}") for key in keys}
        unset = [f"SIGNOFF_{key}" for key, value in env.items() if not value and key not in ("RES", "CAP")]
        if unset:
            raise BenchError(f"{', '.join(unset)} not set: signoff runs this bench")
        corner, supply = supply_of(config, env["CORNER"], float(env["VDD"]), float(env["VBOOT"]), env["PROCESS"],
                                   float(env["TEMP"]), env["RES"], env["CAP"])
        swing = config.vboot if supply == "nominal" else config.vboot_low
        table = json.loads(paths.Outputs(config.name).sizing.read_text())
        top = paths.cell_name("predriver", config.name)
        pairs = []
        for hs in (0.0, swing):
            text = deck(env["HEADER"], env["NETLIST"], top, BENCH.read_text(), hs)
            log = spice.run(text, Path(env["DIR"]) / f"hs{hs:g}")
            seen = spice.measures(log, [f"{name}_ns" for name in DELAYS + EDGES], f"switching at HS {hs:g} V")
            pairs.append((hs, predicted(table, point_name(corner.name, supply), hs),
                          {name[:-3]: value for name, value in seen.items()}))
        delay, edge, rows = worst_errors(pairs)
    except (BenchError, configuration.ConfigError, spice.SpiceError, OSError, ValueError, TypeError) as error:
        print(f"predict bench: FAILED: {error}", file=sys.stderr)
        return 1
    for error, name, hs, guess, seen in rows:
        print(f"# {name} at HS {hs:g} V: predicted {guess:.4g} ns, simulated {seen:.4g} ns, {error:.3g} %")
    print(f"# worst delay: {delay[1]} at HS {delay[2]:g} V; worst edge: {edge[1]} at HS {edge[2]:g} V")
    print(f"delay_error_pct = {delay[0]:.6g}")
    print(f"edge_error_pct = {edge[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
