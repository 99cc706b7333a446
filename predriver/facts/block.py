"""Simulated delays of the whole block on the schematic before the line is trimmed: HO's at both HS values, LO's,
and the level-up's, at each corner and supply."""

import math
from pathlib import Path

from .. import paths, spice
from . import receiver
from .cache import cached, checked_table

FOLDER = "block"
# both inputs rise at 22 ns and fall at 72 ns, with the supplies up in the first ns, as in benches/switching.sp
T_ON, T_OFF, T_END = 22.1e-9, 72.1e-9, 94e-9
DELAYS = ("ho_on", "ho_off", "lo_on", "lo_off", "up_on", "up_off")
FIGURES = DELAYS + ("missed",)
SECONDS_MIN, SECONDS_MAX = 1e-12, 20e-9
# crossings measured, each with the end of its window, where a missing one is counted and its delays not judged
CROSSINGS = (("t_ho_on", "vho", "rise", T_ON, T_OFF), ("t_ho_off", "vho", "fall", T_OFF, T_END),
             ("t_lo_on", "v(lo)", "rise", T_ON, T_OFF), ("t_lo_off", "v(lo)", "fall", T_OFF, T_END),
             ("t_el", "v(xb.xli.el)", "rise", T_ON, T_OFF), ("t_elb", "v(xb.xli.elb)", "rise", T_OFF, T_END),
             ("t_u_on", "v(xb.xli.u)", "rise", T_ON, T_OFF), ("t_u_off", "v(xb.xli.u)", "fall", T_OFF, T_END))


class FactError(Exception):
    """Block facts that are missing, garbled or unphysical."""


def points(corner, config):
    """(name, supply, vdd, swing, hs) of each run at one corner; VCC droops with HB - HS at the low supply."""
    return [(f"{supply}_hs{hs:g}", supply, vdd, swing, hs)
            for supply, vdd, swing in receiver.supplies(corner, config) for hs in (0.0, swing)]


def deck(corner, cells_text, top, vdd, swing, hs, cload):
    """The block of cells_text, instanced as top, at one supply and HS."""
    half_logic, half = vdd / 2, swing / 2
    edges = f"pwl(0 0 22n 0 22.2n {vdd} 72n {vdd} 72.2n 0)"
    lines = [f"* block facts at {corner.name}, {vdd:g} V, {swing:g} V, HS {hs:g} V, written by predriver.facts.block",
             *spice.model_lines(corner), f".include {paths.logic_library()}", cells_text,
             f"XB hi li ho lo vdd vcc hb hs 0 {top}",
             f"Vdd vdd 0 pwl(0 0 1n {vdd})", f"Vhs hs 0 {hs}", f"Vcc vcc 0 pwl(0 0 1n {swing})",
             f"Vhb hb hs pwl(0 0 1n {swing})", f"Vhi hi 0 {edges}", f"Vli li 0 {edges}",
             f"Cho ho hs {cload:g}", f"Clo lo 0 {cload:g}"]
    levels = {"vho": half, "v(lo)": half, "v(xb.xli.el)": half_logic, "v(xb.xli.elb)": half_logic,
              "v(xb.xli.u)": half}
    measures = ["let vho = v(ho) - v(hs)", "let missed = 0"]
    for name, node, sense, start, end in CROSSINGS:
        measures += [f"let {name} = 0", f"meas tran {name} when {node}={levels[node]} {sense}=1 from={start:g} to={end:g}",
                     f"if {name} = 0", "  let missed = missed + 1", f"  let {name} = {end:g}", "end"]
    measures += [
        f"let ho_on = t_ho_on - {T_ON:g}",
        f"let ho_off = t_ho_off - {T_OFF:g}",
        f"let lo_on = t_lo_on - {T_ON:g}",
        f"let lo_off = t_lo_off - {T_OFF:g}",
        "let up_on = t_u_on - t_el",
        "let up_off = t_u_off - t_elb",
        *[f"print {name}" for name in FIGURES],
    ]
    return "\n".join([*lines, ".control", f"tran 100p {T_END:g}", *measures, ".endc", ".end", ""])


def decks(corner, config, cells_text, top):
    return {name: deck(corner, cells_text, top, vdd, swing, hs, config.cload)
            for name, _, vdd, swing, hs in points(corner, config)}


def check(facts):
    for point, figures in facts.items():
        if not isinstance(figures, dict):
            raise FactError(f"block facts at {point} are not a table")
        for name in FIGURES:
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FactError(f"block fact {point}.{name} = {value!r} is not a number")
        missed = figures["missed"]
        if not math.isfinite(missed) or missed != int(missed) or not 0 <= missed <= len(CROSSINGS):
            raise FactError(f"block fact {point}.missed = {missed!r} is not a count of 0 to {len(CROSSINGS)} crossings")
        if missed:
            continue
        for name in DELAYS:
            value = figures[name]
            if not SECONDS_MIN <= value <= SECONDS_MAX:
                raise FactError(f"block fact {point}.{name} = {value:.4g} s is outside {SECONDS_MIN:g} to "
                                f"{SECONDS_MAX:g} s")
    if not facts:
        raise FactError("block facts hold no point")


def measure(corner, texts, folder):
    found = {}
    for name, text in texts.items():
        log = spice.run(text, Path(folder) / name)
        found[name] = spice.measures(log, FIGURES, f"block facts at {corner.name}, {name}")
    check(found)
    return found


def read(path):
    facts = checked_table(path, FactError, "block facts", check)
    return {point: {name: float(figures[name]) for name in FIGURES} for point, figures in facts.items()}


def facts(config, cache, cells_text, top, jobs=4):
    """{corner name: {point: figures}} at every corner, both supplies and both HS values, measured once into
    cache/block/."""
    found = cached(config.corners, Path(cache) / FOLDER, lambda corner: decks(corner, config, cells_text, top),
                   measure, read, jobs)
    for corner in config.corners:
        expected = {name for name, *_ in points(corner, config)}
        if set(found[corner.name]) != expected:
            raise FactError(f"block facts at {corner.name} hold the runs {sorted(found[corner.name])}, not "
                            f"{sorted(expected)}")
    return found
