"""Delays of the sky130_fd_sc_hd cells of the input stage and pulse generator at each corner and supply, with their
loads."""

from pathlib import Path

from .. import paths, spice
from . import cache as store
from . import receiver
from .cache import cached, checked_table

FOLDER = "logic"
STAGE = "sky130_fd_sc_hd__inv_1"
HOLD = "sky130_fd_sc_hd__maj3_1"
EDGE = "sky130_fd_sc_hd__and2b_1"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CHAIN = 6
FACTS = ("stage_rise", "stage_fall", "hold_rise", "hold_fall", "set_rise", "set_fall", "rst_rise", "rst_fall",
         "set_edge", "rst_edge")
SECONDS_MIN, SECONDS_MAX = 1e-12, 20e-9


class FactError(Exception):
    """Logic facts that are missing, garbled or unphysical."""


def stage_lines(name, source, output, cap_side_um):
    """One delay-line stage: an inv_1 into a square cap_mim_m3_1 to GND."""
    return [f"X{name} {source} 0 0 vdd vdd {output} {STAGE}",
            f"X{name}c {output} 0 {MIM} w={cap_side_um:g} l={cap_side_um:g}"]


def decks(corner, config, pair_l_um):
    """{supply: text} of the decks that measure() runs for one corner, the edge gates loaded by the pair at its
    sized length."""
    return {name: deck(corner, config, pair_l_um, vdd, top) for name, vdd, top in receiver.supplies(corner, config)}


def deck(corner, config, pair_l_um, vdd=None, top=None):
    """HI rises at 2 ns and falls at 30 ns. The hold input starts low, so the operating point has y low, and then
    releases each edge. The delayed line input turns SET off at 10 ns and RST off at 38 ns. The pair's drains sit
    at top, HB above HS."""
    vdd = corner.vdd if vdd is None else vdd
    top = config.vboot if top is None else top
    side = config.pulse.stage_cap_side_um
    pair = receiver.nfet(pair_l_um, config.receiver.pair_w_um)
    lines = [f"* logic facts at {corner.name}, {vdd:g} V and {top:g} V, written by predriver.facts.logic",
             *spice.model_lines(corner), f".include {paths.logic_library()}",
             f"Vdd vdd 0 {vdd}", f"Vtop top 0 {top}",
             f"Vin in 0 pwl(0 0 2n 0 2.2n {vdd} 30n {vdd} 30.2n 0)",
             f"Vhold hold 0 pwl(0 0 1n 0 1.2n {vdd} 15n {vdd} 15.2n 0)",
             f"Vdel del 0 pwl(0 0 10n 0 10.2n {vdd} 38n {vdd} 38.2n 0)",
             # hold gate with its loads: two delay lines and both edge gates
             f"XH in hold y 0 0 vdd vdd y {HOLD}",
             *stage_lines("L1", "y", "l1", side), *stage_lines("L2", "y", "l2", side),
             f"XS del y 0 0 vdd vdd set {EDGE}", f"XR y del 0 0 vdd vdd rst {EDGE}",
             f"XMS top set 0 0 {pair}", f"XMR top rst 0 0 {pair}"]
    # delay line alone
    node = "in"
    for k in range(1, CHAIN + 1):
        lines += stage_lines(f"D{k}", node, f"d{k}", side)
        node = f"d{k}"
    half = vdd / 2
    measures = [f"meas tran {name}_{edge} when v({name})={half} cross={when}"
                for name in ("in", "y", "del", "d2", "d3", "d4") for edge, when in (("up", 1), ("down", 2))]
    measures += [
        f"meas tran set_on when v(set)={half} rise=1",
        f"meas tran set_off when v(set)={half} fall=1",
        f"meas tran rst_on when v(rst)={half} rise=1",
        f"meas tran rst_off when v(rst)={half} fall=1",
        *[f"meas tran {name}_{level} when v({name})={level / 100 * vdd} rise=1" for name in ("set", "rst")
          for level in (10, 90)],
        # d3 is inverted: its output falls while in goes up, and rises while in goes down
        "let stage_rise = 0.5 * ((d4_up - d3_up) + (d3_down - d2_down))",
        "let stage_fall = 0.5 * ((d3_up - d2_up) + (d4_down - d3_down))",
        "let hold_rise = y_up - in_up",
        "let hold_fall = y_down - in_down",
        "let set_rise = set_on - y_up",
        "let set_fall = set_off - del_up",
        "let rst_rise = rst_on - y_down",
        "let rst_fall = rst_off - del_down",
        "let set_edge = set_90 - set_10",
        "let rst_edge = rst_90 - rst_10",
        *[f"print {name}" for name in FACTS],
    ]
    return "\n".join([*lines, ".control", "tran 5p 45n", *measures, ".endc", ".end", ""])


def check_delays(facts, where=""):
    """The eight delays at one supply."""
    for name in FACTS:
        value = facts.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FactError(f"logic fact {where}{name} = {value!r} is not a number")
        if not SECONDS_MIN <= value <= SECONDS_MAX:
            raise FactError(f"logic fact {where}{name} = {value:.4g} s is outside {SECONDS_MIN:g} to {SECONDS_MAX:g} s")


def check(facts):
    """A corner's delays at the nominal supply and those at the low supply under "low"."""
    check_delays(facts)
    if not isinstance(facts.get("low"), dict):
        raise FactError("logic facts hold no table for the low supply")
    check_delays(facts["low"], "low.")


def at_supply(facts_one, supply):
    """One corner's delays as seen at a supply: the low supply's own delays over the nominal ones."""
    if supply == "nominal":
        return facts_one
    if supply != "low" or not isinstance(facts_one.get("low"), dict):
        raise FactError(f"no logic facts at the supply {supply!r}")
    return facts_one | facts_one["low"]


def measure_at(corner, text, vdd, top, folder, where=""):
    log = spice.run(text, folder)
    found = spice.measures(log, FACTS, f"logic facts at {corner.name}, {vdd:g} V and {top:g} V")
    check_delays(found, where)
    return found


def measure(corner, config, folder, texts):
    """A corner's delays at the nominal supply, with those at the low supply under "low", from a run of each deck of
    texts in its own folder."""
    (_, vdd, top), (_, vdd_low, top_low) = receiver.supplies(corner, config)
    facts = measure_at(corner, texts["nominal"], vdd, top, Path(folder) / "nominal")
    facts["low"] = measure_at(corner, texts["low"], vdd_low, top_low, Path(folder) / "low", "low.")
    check(facts)
    return facts


def read(path):
    facts = checked_table(path, FactError, "logic facts", check)
    return {name: float(facts[name]) for name in FACTS} | {"low": {name: float(facts["low"][name]) for name in FACTS}}


def path(corner, config, cache, pair_l_um):
    """The cache file of one corner under cache/logic/."""
    return store.path(Path(cache) / FOLDER, corner, decks(corner, config, pair_l_um))


def facts(config, cache, pair_l_um, jobs=2):
    """{corner name: facts} at every corner of the configuration, measured once into cache/logic/."""
    return cached(config.corners, Path(cache) / FOLDER, lambda corner: decks(corner, config, pair_l_um),
                  lambda corner, texts, folder: measure(corner, config, folder, texts), read, jobs)
