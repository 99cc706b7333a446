"""Device facts of the floating receiver at each corner: level-shift pair, passives and gate thresholds."""

import math
from pathlib import Path

import numpy as np

from .. import spice
from . import cache as store
from .cache import cached, checked_table

FOLDER = "receiver"
W_UM = 10.0
SD_UM = 0.5
PAIR_LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)
VDS_MAX = 10.5
VDS_STEP = 0.1
RES_LENGTHS_UM = (10.0, 20.0)
MIM_SIDES_UM = (5.0, 10.0)
FOLLOWER_L_UM = 0.5
FOLLOWER_STEP = 0.05  # V, source sweep of the follower
KNEE_V = 0.4  # the follower's source steps from the top rail to this, for its gate charge
GATE_STEP = 0.25  # V, both sweeps of the gate tables
PAIR_GATE_STEPS = 36  # steps of the pair's gate sweep from 0 to VDD, so it ends on VDD at either supply
# (name, driven input, input count) of the gates whose output current the stage models integrate: the accepting
# NOR on D, the latch's NOR2 on S, and its NOR3 on QB (Q rising) and on R (Q falling)
STAGE_GATES = (("accept", 0, 2), ("latch_set", 0, 2), ("latch_rise", 2, 3), ("latch_reset", 0, 3))
SCALARS = ("rsh_per_um", "r_heads", "c_res_per_um", "c_mim_area", "c_mim_perimeter", "v_block", "v_accept",
           "v_latch")
# facts that move with the supply, measured again at the low one under the key "low"
SUPPLY_SCALARS = ("v_block", "v_accept", "v_latch", "v_ref", "i_bias", "q_follower")
SUPPLY_TABLES = ("pair_vds_step", "pair_i_per_um", "follower_step", "follower_i_per_um", "gate_step",
                 *[f"{name}_i" for name, _, _ in STAGE_GATES], "pair_gate_step", "pair_gate_vds", "pair_gate_i_per_um")


class FactError(Exception):
    """Receiver facts that are missing, garbled or unphysical."""


def nfet(l_um, w_um=W_UM):
    area, perimeter = w_um * SD_UM, w_um + 2 * SD_UM
    return (f"sky130_fd_pr__nfet_g5v0d10v5 W={w_um:g} L={l_um:g} ad={area:g} as={area:g} pd={perimeter:g} "
            f"ps={perimeter:g}")


def pfet(l_um, w_um):
    area, perimeter = w_um * SD_UM, w_um + 2 * SD_UM
    return (f"sky130_fd_pr__pfet_g5v0d10v5 W={w_um:g} L={l_um:g} ad={area:g} as={area:g} pd={perimeter:g} "
            f"ps={perimeter:g}")


def gate_lines(name, gate, inputs, output, top, config):
    """An inverter or NOR of the receiver with its other inputs held low, between top and 0."""
    sizes = config.receiver
    if gate == "block":
        return [f"X{name}n {output} {inputs} 0 0 {nfet(sizes.block_ln_um, sizes.block_wn_um)}",
                f"X{name}p {output} {inputs} {top} {top} {pfet(0.5, sizes.block_wp_um)}"]
    wn, wp = (sizes.accept_wn_um, sizes.accept_wp_um) if gate == "accept" else (sizes.latch_wn_um, sizes.latch_wp_um)
    return [f"X{name}na {output} {inputs} 0 0 {nfet(0.5, wn)}",
            f"X{name}nb {output} 0 0 0 {nfet(0.5, wn)}",
            f"X{name}pa {output} {inputs} {name}m {top} {pfet(0.5, wp)}",
            f"X{name}pb {name}m 0 {top} {top} {pfet(0.5, wp)}"]


def limiter_lines(config, ref, top, sense, suffix):
    """The swing limiter's reference: long pfets in series from top into two diode nfets stacked from 0 (HS)."""
    sizes = config.receiver
    diode = nfet(sizes.limiter_diode_l_um, sizes.limiter_diode_w_um)
    bias = pfet(sizes.limiter_bias_l_um, sizes.limiter_bias_w_um)
    nodes = [sense] + [f"{ref}_b{k}" for k in range(1, sizes.limiter_bias_count)] + [ref]
    return [f"V{sense} {top} {sense} 0",
            *[f"XLB{k}{suffix} {nodes[k + 1]} 0 {nodes[k]} {top} {bias}" for k in range(sizes.limiter_bias_count)],
            f"XLD0{suffix} {ref}_0 {ref}_0 0 0 {diode}",
            f"XLD1{suffix} {ref} {ref} {ref}_0 0 {diode}"]


def stage_gate_lines(name, driven, count, wn, wp, output, top):
    """A NOR as the netlister draws it, its pfets in reverse input order from top, one input on node sin and the
    others at 0."""
    lines = [f"X{name}n{k} {output} {'sin' if k == driven else 0} 0 0 {nfet(0.5, wn)}" for k in range(count)]
    upper = top
    for k in reversed(range(count)):
        lower = output if k == 0 else f"{name}_m{k}"
        lines.append(f"X{name}p{k} {lower} {'sin' if k == driven else 0} {upper} {top} {pfet(0.5, wp)}")
        upper = lower
    return lines


def stage_lines(config, vdd, swing):
    """Decks lines and control lines of the stage models' tables: each gate's output current over its input and
    output, and the pair's current over its gate at the two drain biases where a pulse starts."""
    sizes = config.receiver
    widths = {"accept": (sizes.accept_wn_um, sizes.accept_wp_um), "latch_set": (sizes.latch_wn_um, sizes.latch_wp_um)}
    widths["latch_rise"] = widths["latch_reset"] = (sizes.latch_wn_um, round(1.5 * sizes.latch_wp_um, 2))
    lines = ["Vsin sin 0 0", "Vsout sout 0 0"]
    for name, driven, count in STAGE_GATES:
        lines += [f"Vo{name} sout o{name} 0", *stage_gate_lines(name, driven, count, *widths[name], f"o{name}", "top")]
    lines += ["Vpg pg 0 0", f"Vpd0 pd0 0 {swing}", f"Vpd1 pd1 0 {2 * swing}"]
    for k, length in enumerate(PAIR_LENGTHS_UM):
        lines += [f"Vpa{k} pd0 pa{k} 0", f"XPA{k} pa{k} pg 0 0 {nfet(length, sizes.pair_w_um)}",
                  f"Vpb{k} pd1 pb{k} 0", f"XPB{k} pb{k} pg 0 0 {nfet(length, sizes.pair_w_um)}"]
    control = [f"dc Vsin 0 {swing} {GATE_STEP} Vsout 0 {swing} {GATE_STEP}",
               "wrdata gates.txt " + " ".join(f"i(Vo{name})" for name, _, _ in STAGE_GATES),
               f"dc Vpg 0 {vdd} {vdd / PAIR_GATE_STEPS:.6g}",
               "wrdata pair_gate.txt " + " ".join(f"i(Vpa{k}) i(Vpb{k})" for k in range(len(PAIR_LENGTHS_UM)))]
    return lines, control


def supplies(corner, config):
    """(name, vdd, vboot) of each supply the facts are measured at."""
    return (("nominal", corner.vdd, config.vboot), ("low", config.vdd_low, config.vboot_low))


def decks(corner, config):
    """{supply: text} of the decks that measure() runs for one corner."""
    return {name: deck(corner, config, vdd, swing) for name, vdd, swing in supplies(corner, config)}


def deck(corner, config, vdd=None, swing=None):
    vdd = corner.vdd if vdd is None else vdd
    swing = config.vboot if swing is None else swing
    lines = [f"* receiver facts at {corner.name}, {vdd:g} V and {swing:g} V, written by predriver.facts.receiver",
             *spice.model_lines(corner), f"Vtop top 0 {swing}", f"Vg g 0 {vdd}", "Vd d 0 0"]
    # the pair at its own width, because narrow devices carry more per um
    for k, length in enumerate(PAIR_LENGTHS_UM):
        lines += [f"Vm{k} d d{k} 0", f"XP{k} d{k} g 0 0 {nfet(length, config.receiver.pair_w_um)}"]
    ramp = f"pwl(0 0 1n 0 2n {swing} 3n {swing})"

    # the resistors at the configured width, because the sizing takes their facts per um of length
    res_w = config.receiver.res_w_um
    for k, length in enumerate(RES_LENGTHS_UM):
        lines += [f"Vr{k} r{k} 0 1", f"XR{k} r{k} 0 0 sky130_fd_pr__res_high_po w={res_w:g} l={length:g}",
                  f"Vc{k} c{k} 0 {ramp}", f"XRC{k} c{k} c{k} 0 sky130_fd_pr__res_high_po w={res_w:g} l={length:g}"]
    for k, side in enumerate(MIM_SIDES_UM):
        lines += [f"Vmim{k} m{k} 0 {ramp}", f"XC{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += ["Vin in 0 0", *gate_lines("B", "block", "in", "yb", "top", config),
              *gate_lines("A", "accept", "in", "ya", "top", config), *gate_lines("L", "latch", "in", "yl", "top", config)]

    # follower on the limiter's REF, its source swept; a second one's gate charge as its source steps down
    lines += [*limiter_lines(config, "ref", "top", "tb", ""), "Vfs fs 0 0", "Vfm top fd 0",
              f"XLF fd ref fs 0 {nfet(FOLLOWER_L_UM)}",
              *limiter_lines(config, "refq", "top", "tq", "Q"), "Cq refq 0 1n", "Vqg refq qg 0",
              f"Vqs qs 0 pwl(0 {swing} 1n {swing} 2n {KNEE_V} 3n {KNEE_V})",
              f"XLQ top qg qs 0 {nfet(FOLLOWER_L_UM)}"]
    stage, stage_control = stage_lines(config, vdd, swing)
    lines += stage
    currents = " ".join(f"i(Vm{k})" for k in range(len(PAIR_LENGTHS_UM)))
    lines += [
        ".control",
        *stage_control,
        "op",
        *[f"let ir{k} = i(Vr{k})" for k in range(len(RES_LENGTHS_UM))],
        *[f"print ir{k}" for k in range(len(RES_LENGTHS_UM))],
        "let v_ref_at = v(ref)",
        "let i_bias_at = i(Vtb)",
        "print v_ref_at i_bias_at",
        f"dc Vfs 0 {swing} {FOLLOWER_STEP}",
        "wrdata follower_iv.txt i(Vfm)",
        f"dc Vd 0 {VDS_MAX} {VDS_STEP}",
        f"wrdata pair_iv.txt {currents}",
        f"dc Vin 0 {swing} 0.005",
        f"meas dc v_block_at when v(yb)={swing / 2} fall=1",
        f"meas dc v_accept_at when v(ya)={swing / 2} fall=1",
        f"meas dc v_latch_at when v(yl)={swing / 2} fall=1",
        "tran 5p 3n",
        *[f"meas tran q_res{k} integ i(Vc{k}) from=0.5n to=3n" for k in range(len(RES_LENGTHS_UM))],
        *[f"meas tran q_mim{k} integ i(Vmim{k}) from=0.5n to=3n" for k in range(len(MIM_SIDES_UM))],
        "meas tran q_follower integ i(Vqg) from=0.5n to=3n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pair_table(rows, width_um):
    """{length: [current per um at each Vds step]} from the wrdata rows of the pair sweep at width_um."""
    array = np.array(rows)
    volts = array[:, 0]
    expected = np.arange(0, VDS_MAX + VDS_STEP / 2, VDS_STEP)
    if len(volts) != len(expected) or np.max(np.abs(volts - expected)) > 1e-6:
        raise FactError("the pair sweep does not run from 0 to 10.5 V in 0.1 V steps")
    table = {}
    for k, length in enumerate(PAIR_LENGTHS_UM):
        current = array[:, 2 * k + 1] / width_um
        if np.any(current[1:] <= 0):
            raise FactError(f"the pair at L = {length:g} um carries no current")
        table[f"{length:g}"] = [float(value) for value in current]
    return table


def follower_table(rows, swing):
    """[current per um at each source step] of the follower on REF, source swept up from HS."""
    array = np.array(rows)
    volts = array[:, 0]
    expected = np.arange(0, swing + FOLLOWER_STEP / 2, FOLLOWER_STEP)
    if len(volts) != len(expected) or np.max(np.abs(volts - expected)) > 1e-6:
        raise FactError(f"the follower sweep does not run from 0 to {swing:g} V in {FOLLOWER_STEP:g} V steps")
    return [float(value) for value in array[:, 1] / W_UM]


def swept(column, stop, step, what):
    """Stops unless a sweep column runs from 0 to stop in step."""
    expected = np.arange(0, stop + step / 2, step)
    if len(column) != len(expected) or np.max(np.abs(np.asarray(column) - expected)) > 1e-6:
        raise FactError(f"the {what} sweep does not run from 0 to {stop:g} V in {step:g} V steps")


def gate_tables(rows, swing):
    """{NAME_i: [[current into the output at each input step] for each output step]} from the rows of the gate
    sweep, whose input is the inner sweep."""
    array = np.array(rows)
    points = round(swing / GATE_STEP) + 1
    if array.shape[0] != points * points:
        raise FactError(f"the gate sweep holds {array.shape[0]} rows where {points} x {points} were written")
    for block in range(points):
        swept(array[block * points:(block + 1) * points, 0], swing, GATE_STEP, "gate input")
    found = {"gate_step": GATE_STEP}
    for k, (name, _, _) in enumerate(STAGE_GATES):
        found[f"{name}_i"] = (-array[:, 2 * k + 1]).reshape(points, points).tolist()
    return found


def pair_gate_table(rows, vdd, swing, width_um):
    """The pair's current per um over its gate, at Vds = swing and 2 swing, one pair of lists per length."""
    array = np.array(rows)
    step = vdd / PAIR_GATE_STEPS
    swept(array[:, 0], vdd, step, "pair gate")
    columns = {f"{length:g}": [(array[:, 4 * k + 1] / width_um).tolist(), (array[:, 4 * k + 3] / width_um).tolist()]
               for k, length in enumerate(PAIR_LENGTHS_UM)}
    return {"pair_gate_step": step, "pair_gate_vds": [swing, 2 * swing], "pair_gate_i_per_um": columns}


def limiter_from(swing, rows, v_ref, i_bias, q_follower):
    """The limiter's facts at one supply: REF above HS, the bias current and the follower per um."""
    return {"follower_step": FOLLOWER_STEP, "follower_i_per_um": follower_table(rows, swing), "v_ref": v_ref,
            "i_bias": abs(i_bias), "q_follower": abs(q_follower) / W_UM}


def facts_from(swing, rows, resistances, charges, crossings, limiter, stages, pair_w_um):
    """The facts of one corner from its sweeps, resistances (ohm), charges (C), input crossings (V above 0), the
    limiter's facts and the stage models' tables."""
    r_short, r_long = resistances
    rsh_per_um = (r_long - r_short) / (RES_LENGTHS_UM[1] - RES_LENGTHS_UM[0])
    q_res = [abs(q) for q in charges["res"]]
    c_res_per_um = (q_res[1] - q_res[0]) / swing / (RES_LENGTHS_UM[1] - RES_LENGTHS_UM[0])
    q_mim = [abs(q) / swing for q in charges["mim"]]
    (a0, a1), (p0, p1) = [side * side for side in MIM_SIDES_UM], [4 * side for side in MIM_SIDES_UM]
    c_mim_perimeter = (q_mim[0] * a1 - q_mim[1] * a0) / (p0 * a1 - p1 * a0)
    c_mim_area = (q_mim[1] - c_mim_perimeter * p1) / a1
    facts = {
        "pair_vds_step": VDS_STEP,
        "pair_i_per_um": pair_table(rows, pair_w_um),
        "rsh_per_um": rsh_per_um,
        "r_heads": r_short - rsh_per_um * RES_LENGTHS_UM[0],
        "c_res_per_um": c_res_per_um,
        "c_mim_area": c_mim_area,
        "c_mim_perimeter": c_mim_perimeter,
        # depth below the top rail at which each gate's output crosses mid-swing
        "v_block": swing - crossings["block"],
        "v_accept": swing - crossings["accept"],
        "v_latch": swing - crossings["latch"],
    } | limiter | stages
    check_supply(facts, swing)
    check(facts, swing)
    return facts


def check_number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FactError(f"receiver fact {name} = {value!r} is not a number")
    if not low <= value <= high:
        raise FactError(f"receiver fact {name} = {value:.4g} is outside {low:g} to {high:g}")


def check_supply(facts, swing, where=""):
    """The facts that move with the supply: thresholds, the limiter and the pair at that supply's gate drive."""
    bounds = {"v_block": (0.05, swing), "v_accept": (0.05, swing), "v_latch": (0.05, swing),
              "v_ref": (0.3, swing), "i_bias": (1e-9, 20e-6), "q_follower": (1e-17, 1e-14)}
    for name, (low, high) in bounds.items():
        check_number(where + name, facts.get(name), low, high)
    if facts["v_block"] >= facts["v_accept"]:
        raise FactError(f"{where}the blocking threshold ({facts['v_block']:.3g} V below the top rail) is not "
                        f"shallower than the accepting one ({facts['v_accept']:.3g} V)")

    step = positive_step(facts, "pair_vds_step", where)
    table = facts.get("pair_i_per_um")
    if not isinstance(table, dict) or sorted(table, key=float) != [f"{length:g}" for length in PAIR_LENGTHS_UM]:
        raise FactError(f"receiver fact {where}pair_i_per_um does not hold every pair length")
    points = round(VDS_MAX / step) + 1
    for length, column in table.items():
        if not currents(column, points) or not all(value > 0 for value in column[1:]):
            raise FactError(f"receiver fact {where}pair_i_per_um at L = {length} um is not {points} positive currents")

    step = positive_step(facts, "follower_step", where)
    column = facts.get("follower_i_per_um")
    points = round(swing / step) + 1
    if not currents(column, points):
        raise FactError(f"receiver fact {where}follower_i_per_um is not {points} currents")
    if not column[0] > 1e-6:
        raise FactError(f"receiver fact {where}follower_i_per_um: the follower carries no current with its source "
                        f"at HS ({column[0]:.3g} A/um)")

    # the stage models' tables: a low input pulls a NOR's output up and a high one pulls it down
    step = positive_step(facts, "gate_step", where)
    points = round(swing / step) + 1
    for name, _, _ in STAGE_GATES:
        grid = facts.get(f"{name}_i")
        if not isinstance(grid, list) or len(grid) != points or not all(currents(row, points) for row in grid):
            raise FactError(f"receiver fact {where}{name}_i is not {points} x {points} currents")
        if not (grid[0][0] > 0 > grid[-1][-1]):
            raise FactError(f"receiver fact {where}{name}_i: the gate does not pull its output up with its input "
                            f"low and down with it high")
    step = positive_step(facts, "pair_gate_step", where)
    biases = facts.get("pair_gate_vds")
    if not currents(biases, 2) or not 0 < biases[0] < biases[1]:
        raise FactError(f"receiver fact {where}pair_gate_vds = {biases!r} is not two rising drain biases")
    table = facts.get("pair_gate_i_per_um")
    if not isinstance(table, dict) or sorted(table, key=float) != [f"{length:g}" for length in PAIR_LENGTHS_UM]:
        raise FactError(f"receiver fact {where}pair_gate_i_per_um does not hold every pair length")
    for length, columns in table.items():
        if (not isinstance(columns, list) or len(columns) != 2
                or not all(currents(column, len(columns[0])) and column[-1] > 0 for column in columns)
                or len(columns[0]) < 3):
            raise FactError(f"receiver fact {where}pair_gate_i_per_um at L = {length} um is not two columns of "
                            f"currents that end positive")


def positive_step(facts, name, where):
    step = facts.get(name)
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not step > 0:
        raise FactError(f"receiver fact {where}{name} = {step!r} is not a positive number")
    return step


def currents(column, points):
    """True for a list of points finite numbers."""
    return (isinstance(column, list) and len(column) == points
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in column))


def check(facts, swing, low_swing=None):
    """A corner's facts; with low_swing, also those measured again at the low supply under "low"."""
    bounds = {"rsh_per_um": (100.0, 1e5), "r_heads": (0.0, 1e5), "c_res_per_um": (1e-19, 1e-15),
              "c_mim_area": (0.5e-15, 5e-15), "c_mim_perimeter": (-1e-15, 1e-15)}
    for name, (low, high) in bounds.items():
        check_number(name, facts.get(name), low, high)
    check_supply(facts, swing)
    if low_swing is not None:
        if not isinstance(facts.get("low"), dict):
            raise FactError("receiver facts hold no table for the low supply")
        check_supply(facts["low"], low_swing, "low.")


def at_supply(facts_one, supply):
    """One corner's facts as seen at a supply: the low supply's own facts over the nominal ones."""
    if supply == "nominal":
        return facts_one
    if supply != "low" or "low" not in facts_one:
        raise FactError(f"no receiver facts at the supply {supply!r}")
    return facts_one | facts_one["low"]


def measure_at(corner, config, text, vdd, swing, folder):
    log = spice.run(text, folder)
    names = [f"ir{k}" for k in range(len(RES_LENGTHS_UM))] + [f"q_res{k}" for k in range(len(RES_LENGTHS_UM))]
    names += [f"q_mim{k}" for k in range(len(MIM_SIDES_UM))]
    names += ["v_block_at", "v_accept_at", "v_latch_at", "v_ref_at", "i_bias_at", "q_follower"]
    found = spice.measures(log, names, f"receiver facts at {corner.name}, {vdd:g} V and {swing:g} V")
    resistances = [1.0 / abs(found[f"ir{k}"]) for k in range(len(RES_LENGTHS_UM))]
    charges = {"res": [found[f"q_res{k}"] for k in range(len(RES_LENGTHS_UM))],
               "mim": [found[f"q_mim{k}"] for k in range(len(MIM_SIDES_UM))]}
    crossings = {"block": found["v_block_at"], "accept": found["v_accept_at"], "latch": found["v_latch_at"]}
    rows = spice.table(Path(folder) / "pair_iv.txt", 2 * len(PAIR_LENGTHS_UM))
    limiter = limiter_from(swing, spice.table(Path(folder) / "follower_iv.txt", 2), found["v_ref_at"],
                           found["i_bias_at"], found["q_follower"])
    pair_w = config.receiver.pair_w_um
    stages = gate_tables(spice.table(Path(folder) / "gates.txt", 2 * len(STAGE_GATES)), swing)
    stages |= pair_gate_table(spice.table(Path(folder) / "pair_gate.txt", 4 * len(PAIR_LENGTHS_UM)), vdd, swing,
                              pair_w)
    return facts_from(swing, rows, resistances, charges, crossings, limiter, stages, pair_w)


def measure(corner, config, folder, texts=None):
    """A corner's facts at the nominal supply, with those at the low supply under "low", from a run of each deck of
    texts (or of decks() when not given) in its own folder."""
    texts = decks(corner, config) if texts is None else texts
    (_, vdd, swing), (_, vdd_low, swing_low) = supplies(corner, config)
    facts = measure_at(corner, config, texts["nominal"], vdd, swing, Path(folder) / "nominal")
    low = measure_at(corner, config, texts["low"], vdd_low, swing_low, Path(folder) / "low")
    facts["low"] = {name: low[name] for name in (*SUPPLY_SCALARS, *SUPPLY_TABLES)}
    check(facts, swing, swing_low)
    return facts


def read(path, swing, low_swing):
    return checked_table(path, FactError, "receiver facts", lambda facts: check(facts, swing, low_swing))


def path(corner, config, cache):
    """The cache file of one corner under cache/receiver/."""
    return store.path(Path(cache) / FOLDER, corner, decks(corner, config))


def facts(config, cache, jobs=2):
    """{corner name: facts} at every corner of the configuration, measured once into cache/receiver/."""
    return cached(config.corners, Path(cache) / FOLDER, lambda corner: decks(corner, config),
                  lambda corner, texts, folder: measure(corner, config, folder, texts),
                  lambda file: read(file, config.vboot, config.vboot_low), jobs)
