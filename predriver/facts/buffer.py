"""Device facts of the g5v0d10v5 pair at each corner, measured with ngspice and cached as JSON."""

from pathlib import Path

import numpy as np

from .. import spice
from . import cache as store
from .cache import cached, checked_table

FOLDER = "buffer"
W_UM = 10.0  # measured device width
SD_UM = 0.5  # diffusion length beside the gate
STEP_V = 0.05  # dc sweep step
FACTS = ("i_fall_1090", "i_rise_1090", "i_fall_50", "i_rise_50", "cg_n", "cg_p", "cd_n", "cd_p")
UNITS = {"i_fall_1090": "A/um", "i_rise_1090": "A/um", "i_fall_50": "A/um", "i_rise_50": "A/um",
         "cg_n": "F/um", "cg_p": "F/um", "cd_n": "F/um", "cd_p": "F/um"}


class DeviceError(Exception):
    """Device facts that are missing, garbled or unphysical."""


def deck(corner, swing, l_um):
    """Facts deck of one corner."""
    w, ad, pd = W_UM, W_UM * SD_UM, W_UM + 2 * SD_UM
    n = f"sky130_fd_pr__nfet_g5v0d10v5 W={w} L={l_um} ad={ad} as={ad} pd={pd} ps={pd}"
    p = f"sky130_fd_pr__pfet_g5v0d10v5 W={w} L={l_um} ad={ad} as={ad} pd={pd} ps={pd}"
    ramp_up = f"pwl(0 0 1n 0 2n {swing} 3n {swing})"
    ramp_down = f"pwl(0 {swing} 1n {swing} 2n 0 3n 0)"
    return "\n".join([
        f"* device facts of the g5v0d10v5 pair at {corner.name}, written by predriver.facts.buffer",
        *spice.model_lines(corner),
        "* output characteristics at full gate drive",
        f"Vsup vs 0 {swing}",
        f"Vgn gn 0 {swing}", "Vdn dn 0 0", f"XN dn gn 0 0 {n}",
        "Vgp gp 0 0", "Vdp dp 0 0", f"XP dp gp vs vs {p}",
        "* gate charge over the swing, drain and source held",
        f"Vqn qn 0 {ramp_up}", f"XQN 0 qn 0 0 {n}",
        f"Vqp qp 0 {ramp_down}", f"XQP vs qp vs vs {p}",
        "* drain charge over the swing, gate off",
        f"Vrn rn 0 {ramp_up}", f"XRN rn 0 0 0 {n}",
        f"Vrp rp 0 {ramp_down}", f"XRP rp vs vs vs {p}",
        ".control",
        f"dc Vdn 0 {swing} {STEP_V}",
        "wrdata nfet_iv.txt -i(Vdn)",
        f"dc Vdp 0 {swing} {STEP_V}",
        "wrdata pfet_iv.txt i(Vdp)",
        "tran 5p 3n",
        "meas tran qg_n integ i(Vqn) from=0.5n to=3n",
        "meas tran qg_p integ i(Vqp) from=0.5n to=3n",
        "meas tran qd_n integ i(Vrn) from=0.5n to=3n",
        "meas tran qd_p integ i(Vrp) from=0.5n to=3n",
        ".endc",
        ".end",
        "",
    ])


def decks(corner, swing, l_um):
    """{name: text} of the decks that measure() runs for one corner."""
    return {"pair": deck(corner, swing, l_um)}


def averaged_current(volts, amps, low, high):
    """Current that moves a fixed capacitance from low to high in the same time, (high - low) / integral of dV / I."""
    grid = np.linspace(low, high, 201)
    current = np.interp(grid, volts, amps)
    if np.any(current <= 0):
        raise DeviceError(f"the device carries no current between {low:g} V and {high:g} V")
    return (high - low) / np.trapezoid(1.0 / current, grid)


def facts_from(swing, n_rows, p_rows, charges):
    """Facts per um from the sweeps (rows of volts and amps) and the four signed charges in C."""
    vn, i_n = np.array(n_rows).T[:2]

    # the pfet drain is swept up from 0 with its source at the swing, so Vsd = swing - V
    vp, i_p = np.array(p_rows).T[:2]
    vsd, i_p = (swing - vp)[::-1], i_p[::-1]
    if np.any(np.diff(vn) <= 0) or np.any(np.diff(vsd) <= 0):
        raise DeviceError("a DC sweep is not monotonic in voltage")

    facts = {
        # edges, Vds over 10-90 % of the swing
        "i_fall_1090": averaged_current(vn, i_n, 0.1 * swing, 0.9 * swing) / W_UM,
        "i_rise_1090": averaged_current(vsd, i_p, 0.1 * swing, 0.9 * swing) / W_UM,
        # 50 % delays, Vds from the full swing to half
        "i_fall_50": averaged_current(vn, i_n, 0.5 * swing, swing) / W_UM,
        "i_rise_50": averaged_current(vsd, i_p, 0.5 * swing, swing) / W_UM,
    }
    for name, charge in charges.items():
        facts[name] = abs(charge) / swing / W_UM
    check(facts)
    return facts


def check(facts):
    """Stops on facts outside a plausible range, which point to a broken deck or parse."""
    bounds = {"i": (1e-6, 2e-3), "c": (0.05e-15, 20e-15)}
    for name in FACTS:
        if name not in facts:
            raise DeviceError(f"device fact {name} is missing")
        low, high = bounds[name[0]]
        if isinstance(facts[name], bool) or not isinstance(facts[name], (int, float)):
            raise DeviceError(f"device fact {name} = {facts[name]!r} is not a number")
        if not low <= facts[name] <= high:
            raise DeviceError(f"device fact {name} = {facts[name]:.4g} {UNITS[name]} is outside {low:g} to {high:g}")


def measure(corner, swing, l_um, folder, texts=None):
    """Facts of one corner, from a run of its deck (texts, or decks() when not given) in folder."""
    texts = decks(corner, swing, l_um) if texts is None else texts
    log = spice.run(texts["pair"], folder)
    charges = spice.measures(log, ["qg_n", "qg_p", "qd_n", "qd_p"], f"device facts at {corner.name}")
    return facts_from(swing, spice.table(Path(folder) / "nfet_iv.txt", 2), spice.table(Path(folder) / "pfet_iv.txt", 2),
                      {"cg_n": charges["qg_n"], "cg_p": charges["qg_p"], "cd_n": charges["qd_n"], "cd_p": charges["qd_p"]})


def read(path):
    """Facts of one corner from its cached JSON file."""
    facts = checked_table(path, DeviceError, "device facts", check)
    return {name: float(facts[name]) for name in FACTS}


def path(corner, swing, l_um, cache):
    """The cache file of one corner under cache/buffer/."""
    return store.path(Path(cache) / FOLDER, corner, decks(corner, swing, l_um))


def facts(corners, swing, l_um, cache, jobs=2):
    """Facts of every corner by name, measured once and cached under cache/buffer/CORNER-KEY.json."""
    def measured(corner, texts, folder):
        found = measure(corner, swing, l_um, folder, texts)
        return {name: found[name] for name in FACTS} | {"units": UNITS}

    return cached(corners, Path(cache) / FOLDER, lambda corner: decks(corner, swing, l_um), measured, read, jobs)
