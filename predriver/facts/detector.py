"""Device facts of the latch's under-voltage detector at each corner: its diode, sink, sensing paths and load, each
drawn alone at the detector's sizes, and the thresholds of the latch's gates."""

import math
from pathlib import Path

import numpy as np

from .. import netlist, spice
from ..sizing import latch
from . import cache as store
from . import receiver
from .cache import cached, checked_table

FOLDER = "uv_detector"
STEP = 0.1  # V, both sweeps of the stack tables
DIODE_STEP = 0.01  # V, source-gate sweep of the diode
HEADROOM = 1.0  # V, the sweeps run this far past the higher bootstrap supply
THRESHOLD_CURRENT = 100e-9  # A per square, the constant-current threshold of the latch's devices
TABLES = ("sink_i", "sense_i", "hold_i")  # rows over HB, each over G from HS to one step past HB
COLUMNS = ("load_i", "load_low_i", "x_v")


class FactError(receiver.FactError):
    """Detector facts that are missing, garbled or unphysical."""


def sweep_top(config):
    """The top of both sweeps: the higher bootstrap supply and the headroom, on a whole step."""
    return math.ceil(round((max(config.vboot, config.vboot_low) + HEADROOM) / STEP, 6)) * STEP


def stack(name, kind, top, bottom, gate, body, size, prefix):
    """count devices of W x L in series from top to bottom, all on one gate, their inner nodes prefix1, prefix2..."""
    width, length, count = size
    nodes = [top] + [f"{prefix}{k}" for k in range(1, count)] + [bottom]
    return [netlist.mos(f"{name}{k}", kind, nodes[k], gate, nodes[k + 1], body, width, length) for k in range(count)]


def deck(corner, config):
    """The nested sweep runs HB (node top) over its outer loop and G over its inner one, both from HS. X follows a
    replica of the first inverter with its input on its output, so every current into X is taken at the inverter's
    switching threshold at that supply."""
    top = sweep_top(config)
    sizes = config.receiver
    d_w, d_l = latch.UV_DIODE
    m_w, m_l = latch.UV_SENSE
    i_n, i_p = latch.UV_INVERTER
    n_fet, p_fet = netlist.NFET, netlist.PFET
    lines = [f"* under-voltage detector facts at {corner.name}, written by predriver.facts.detector",
             *spice.model_lines(corner), "Vtop top 0 0", "Vg g 0 0", "Vd d 0 0",
             netlist.mos("MRN", n_fet, "m", "m", "0", "0", i_n, 0.5),
             netlist.mos("MRP", p_fet, "m", "m", "top", "top", i_p, 0.5),
             "Ex x 0 m 0 1",
             # sensing nfet, and the second path with MUE on (uv_b at HB)
             "Vmx x xs 0", netlist.mos("MUX", n_fet, "xs", "g", "0", "0", m_w, m_l),
             "Vmh x xh 0", netlist.mos("MUH", n_fet, "xh", "g", "h", "0", m_w, m_l),
             netlist.mos("MUE", n_fet, "h", "top", "0", "0", i_n, 0.5),
             # load into X and into HS
             "Vml xl x 0", *stack("MUL", p_fet, "xl", "top", "0", "top", latch.UV_LOAD, "j"),
             "Vmo xo 0 0", *stack("MUO", p_fet, "xo", "top", "0", "top", latch.UV_LOAD, "o"),
             # sink from G, and the diode with its source swept above its gate and drain
             "Vms g k0 0", *stack("MUS", n_fet, "k0", "0", "top", "0", latch.UV_SINK, "k"),
             netlist.mos("MUD", p_fet, "0", "0", "d", "d", d_w, d_l),
             # thresholds of the latch's gates: each device diode-connected at a fixed current per square
             f"Itn 0 tn {THRESHOLD_CURRENT * sizes.latch_wn_um / 0.5:g}",
             netlist.mos("MTN", n_fet, "tn", "tn", "0", "0", sizes.latch_wn_um, 0.5),
             f"Vtp tp0 0 {top:g}",
             f"Itp tp 0 {THRESHOLD_CURRENT * sizes.latch_wp_um / 0.5:g}",
             netlist.mos("MTP", p_fet, "tp", "tp", "tp0", "tp0", sizes.latch_wp_um, 0.5)]
    return "\n".join([
        *lines,
        ".control",
        "op",
        "let v_tn = v(tn)",
        "let v_tp = v(tp0) - v(tp)",
        "print v_tn v_tp",
        f"dc Vd 0 {top:g} {DIODE_STEP:g}",
        "wrdata diode.txt -i(Vd)",
        f"dc Vg 0 {top:g} {STEP:g} Vtop 0 {top:g} {STEP:g}",
        "wrdata stacks.txt i(Vms) i(Vmx) i(Vmh) i(Vml) i(Vmo) v(x)",
        ".endc",
        ".end",
        "",
    ])


def decks(corner, config):
    return {"detector": deck(corner, config)}


def grid(top, step):
    return np.round(np.arange(0.0, top + step / 2, step), 9)


def swept(column, top, step, what):
    """Stops unless a sweep column runs from 0 to top in step."""
    expected = grid(top, step)
    if len(column) != len(expected) or np.max(np.abs(np.asarray(column) - expected)) > 1e-6:
        raise FactError(f"the {what} sweep does not run from 0 to {top:g} V in {step:g} V steps")


def row_length(row, points):
    return min(row + 2, points)


def rounded(values):
    return [float(f"{value:.6g}") for value in values]


def facts_from(top, diode_rows, stack_rows, v_tn, v_tp):
    """The facts of one corner from the wrdata rows of both sweeps and the two thresholds."""
    volts = grid(top, STEP)
    points = len(volts)
    diode = np.array(diode_rows)
    swept(diode[:, 0], top, DIODE_STEP, "diode source")
    rows = np.array(stack_rows)
    if rows.shape[0] != points * points:
        raise FactError(f"the stack sweep holds {rows.shape[0]} rows where {points} x {points} were written")
    for block in range(points):
        swept(rows[block * points:(block + 1) * points, 0], top, STEP, "G")
    table = {name: rows[:, 2 * k + 1].reshape(points, points) for k, name in enumerate((*TABLES, *COLUMNS))}

    # G never rises above HB, so each row keeps G up to one step past HB, which halves the cache files
    facts = {"step": STEP, "top": volts[-1].item(), "diode_step": DIODE_STEP,
             "diode_i": rounded(diode[:, 1]), "v_tn": v_tn, "v_tp": v_tp,
             **{name: [rounded(row[:row_length(j, points)]) for j, row in enumerate(table[name])] for name in TABLES},
             # the load and X do not move with G, so each is the first column of its sweep
             **{name: rounded(table[name][:, 0]) for name in COLUMNS}}
    check(facts)
    return facts


def finite(column, points):
    return (isinstance(column, list) and len(column) == points
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in column))


def check(facts):
    """A corner's facts: every table whole and finite, the devices conducting where they must, the thresholds
    plausible."""
    for name in ("step", "top", "diode_step"):
        value = facts.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FactError(f"detector fact {name} = {value!r} is not a positive number")
    top = facts["top"]
    points, diode_points = round(top / facts["step"]) + 1, round(top / facts["diode_step"]) + 1
    if not finite(facts.get("diode_i"), diode_points):
        raise FactError(f"detector fact diode_i is not {diode_points} currents")
    for name in TABLES:
        rows = facts.get(name)
        if not isinstance(rows, list) or len(rows) != points or not all(
                finite(row, row_length(j, points)) for j, row in enumerate(rows)):
            raise FactError(f"detector fact {name} is not {points} rows of currents up to one step past HB")
    for name in COLUMNS:
        if not finite(facts.get(name), points):
            raise FactError(f"detector fact {name} is not {points} values")

    # at 4 V each device conducts: the diode at 2 V, the sink with G at 2 V, the sensing paths with G at 3 V
    at_four, at_two, at_three = round(4.0 / facts["step"]), round(2.0 / facts["step"]), round(3.0 / facts["step"])
    conducting = {"diode_i": facts["diode_i"][round(2.0 / facts["diode_step"])],
                  "sink_i": facts["sink_i"][at_four][at_two], "sense_i": facts["sense_i"][at_four][at_three],
                  "hold_i": facts["hold_i"][at_four][at_three], "load_i": facts["load_i"][at_four],
                  "load_low_i": facts["load_low_i"][at_four]}
    for name, value in conducting.items():
        if not 1e-10 < value < 1e-3:
            raise FactError(f"detector fact {name} = {value:.3g} A at 4 V is not a current of a few uA")
    x_four = facts["x_v"][at_four]
    if not 1.0 < x_four < 3.0:
        raise FactError(f"detector fact x_v = {x_four:.3g} V at 4 V is not near half of it")
    for name in ("v_tn", "v_tp"):
        value = facts.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.2 < value < 2.0:
            raise FactError(f"detector fact {name} = {value!r} is not a threshold of 0.2 to 2 V")


def measure(corner, config, folder, texts=None):
    texts = decks(corner, config) if texts is None else texts
    log = spice.run(texts["detector"], folder)
    found = spice.measures(log, ["v_tn", "v_tp"], f"detector facts at {corner.name}")
    top = sweep_top(config)
    return facts_from(top, spice.table(Path(folder) / "diode.txt", 2),
                      spice.table(Path(folder) / "stacks.txt", 2 * (len(TABLES) + len(COLUMNS))),
                      found["v_tn"], found["v_tp"])


def read(path):
    return checked_table(path, FactError, "detector facts", check)


def path(corner, config, cache):
    """The cache file of one corner under cache/uv_detector/."""
    return store.path(Path(cache) / FOLDER, corner, decks(corner, config))


def facts(config, cache, jobs=2):
    """{corner name: facts} at every corner of the configuration, measured once into cache/uv_detector/."""
    return cached(config.corners, Path(cache) / FOLDER, lambda corner: decks(corner, config),
                  lambda corner, texts, folder: measure(corner, config, folder, texts), read, jobs)
