"""The pulsed level shifter: two nfet_g5v0d10v5 pulling D_set and D_rst down from HB through res_high_po loads."""

import dataclasses
import math

import numpy as np

from .buffer import SizingError

CLAMP_DROP = 0.6  # V, a clamp junction starts to conduct
DRAIN_STEPS = 4000  # Euler steps over the level-shift transient
LENGTH_STEPS = 200  # load lengths tried, from MIN_RES_L_UM up
MIN_RES_L_UM = 2.0
MAX_RES_L_UM = 400.0


@dataclasses.dataclass(frozen=True)
class LevelShift:
    pair_w_um: float
    pair_l_um: float
    res_l_um: float
    swing_min: float  # V
    window: tuple  # s, least and largest R_L C
    time_constant: float  # s, R_L C_D at the typical corner
    common_mode_constant: float  # s, R_L C_ground at the typical corner
    common_mode_blocks: bool  # R_L C_g meets the window's least at every corner


def switching_depth(receiver_facts):
    """V_sw: the deepest accepting threshold below HB over every corner."""
    return max(one["v_accept"] for one in receiver_facts.values())


def blocking_depth(receiver_facts):
    """V_b: the deepest blocking threshold, the one a common-mode drop must pass to block."""
    return max(one["v_block"] for one in receiver_facts.values())


def swing_min(v_sw, margin):
    """dV_min = V_sw times the margin."""
    return v_sw * margin


def load_resistance(res_l_um, receiver_facts_one):
    """R_L of a res_high_po of the receiver's width, heads included."""
    return receiver_facts_one["r_heads"] + receiver_facts_one["rsh_per_um"] * res_l_um


def ground_capacitance(config, res_l_um, facts_one, receiver_facts_one):
    """C_g: the part of C_D tied to GND (pair drain, load body, wiring), which a ramp of HS drags."""
    return (config.receiver.pair_w_um * facts_one["cd_n"] + res_l_um * receiver_facts_one["c_res_per_um"]
            + config.receiver.wire_c)


def floating_capacitance(config, facts_one):
    """The part of C_D tied to HB and HS: clamps and the filter's gate inputs."""
    sizes = config.receiver
    clamps = sizes.clamp_w_um * (facts_one["cd_n"] + facts_one["cd_p"])
    block = sizes.block_wn_um * facts_one["cg_n"] * sizes.block_ln_um / config.l_um + sizes.block_wp_um * facts_one["cg_p"]
    accept = sizes.accept_wn_um * facts_one["cg_n"] + sizes.accept_wp_um * facts_one["cg_p"]
    return clamps + block + accept


def drain_capacitance(config, res_l_um, facts_one, receiver_facts_one):
    """C_D of one D node."""
    return (ground_capacitance(config, res_l_um, facts_one, receiver_facts_one)
            + floating_capacitance(config, facts_one))


def time_constant_min(v_block, slew, margin):
    """Least R_L C_g: a ramp at the fastest slew must drag both D nodes past the blocking threshold."""
    return margin * v_block / slew


def time_constant_max(hs_share, swing, v_sw):
    """Largest R_L C_D: t_LS at HS = 0 stays inside its share of the mismatch budget."""
    if swing <= v_sw:
        raise SizingError(f"a swing of {swing:.3g} V never reaches the switching depth {v_sw:.3g} V")
    return hs_share / math.log(swing / (swing - v_sw))


def pair_current(receiver_facts_one, pair_l_um, vds):
    """Drain current per um of the pair at 1.8 V gate drive, body current included."""
    table = receiver_facts_one["pair_i_per_um"].get(f"{pair_l_um:g}")
    if table is None:
        raise SizingError(f"no pair facts at L = {pair_l_um:g} um")
    volts = np.arange(len(table)) * receiver_facts_one["pair_vds_step"]
    return float(np.interp(vds, volts, table))


def settled_swing(receiver_facts_one, w_um, l_um, r_load, top):
    """HB - D once a pulse has settled: the pair's current against its load line, with HB at top above GND."""
    low, high = 0.0, top
    for _ in range(60):
        drain = 0.5 * (low + high)
        if w_um * pair_current(receiver_facts_one, l_um, drain) * r_load > top - drain:
            high = drain
        else:
            low = drain
    return top - 0.5 * (low + high)


def level_shift_delay(receiver_facts_one, w_um, l_um, r_load, c_drain, top, depth):
    """t_LS: time for D to fall from HB to depth below it, C_D dD/dt = (HB - D) / R_L - I_pair(D)."""
    step = 20 * r_load * c_drain / DRAIN_STEPS
    drain = top
    for n in range(DRAIN_STEPS):
        if top - drain >= depth:
            return n * step
        current = (top - drain) / r_load - w_um * pair_current(receiver_facts_one, l_um, drain)
        drain += current / c_drain * step
    return math.inf


def size(config, facts, receiver_facts, lengths):
    """The pair and its loads from the switching depth, the R_L C window and the weakest corner's current."""
    sizes = config.receiver
    typical = config.corners[0].name
    v_sw = switching_depth(receiver_facts)
    swing = swing_min(v_sw, sizes.swing_margin)
    low = time_constant_min(blocking_depth(receiver_facts), sizes.slew, sizes.window_margin)
    high = time_constant_max(sizes.hs_share, swing, v_sw)

    # largest load inside the window's top, at every corner
    res_l = None
    for res in np.linspace(MIN_RES_L_UM, MAX_RES_L_UM, LENGTH_STEPS):
        if all(load_resistance(res, receiver_facts[name])
               * drain_capacitance(config, res, facts[name], receiver_facts[name]) <= high for name in facts):
            res_l = round(float(res), 2)
    if res_l is None:
        raise SizingError(f"no load of {MIN_RES_L_UM:g} um or more keeps R_L C_D under {high * 1e9:.3g} ns")

    # longest pair that still swings dV_min at every corner (least energy)
    pair_l = None
    for length in lengths:
        if all(settled_swing(receiver_facts[name], sizes.pair_w_um, length,
                             load_resistance(res_l, receiver_facts[name]), config.vboot) >= swing for name in facts):
            pair_l = length
    if pair_l is None:
        raise SizingError(f"no pair length gives a swing of {swing:.3g} V at every corner")

    r_typ = load_resistance(res_l, receiver_facts[typical])
    tau = r_typ * drain_capacitance(config, res_l, facts[typical], receiver_facts[typical])
    tau_g = r_typ * ground_capacitance(config, res_l, facts[typical], receiver_facts[typical])
    blocks = all(load_resistance(res_l, receiver_facts[name])
                 * ground_capacitance(config, res_l, facts[name], receiver_facts[name]) >= low for name in facts)
    return LevelShift(sizes.pair_w_um, pair_l, res_l, swing, (low, high), tau, tau_g, blocks)


def predict(config, shifter, facts_one, receiver_facts_one):
    """t_LS at HS = 0 and 5 V, the settled swings and the common-mode drop of the fastest ramp at one corner."""
    r_load = load_resistance(shifter.res_l_um, receiver_facts_one)
    c_drain = drain_capacitance(config, shifter.res_l_um, facts_one, receiver_facts_one)
    c_ground = ground_capacitance(config, shifter.res_l_um, facts_one, receiver_facts_one)
    found = {}
    for hs in (0.0, config.vboot):
        top = hs + config.vboot
        found[f"t_ls_hs{hs:g}"] = level_shift_delay(receiver_facts_one, shifter.pair_w_um, shifter.pair_l_um, r_load,
                                                  c_drain, top, receiver_facts_one["v_accept"])
        found[f"swing_hs{hs:g}"] = settled_swing(receiver_facts_one, shifter.pair_w_um, shifter.pair_l_um, r_load, top)
    ramp = config.vboot / config.receiver.slew
    tau = r_load * c_drain
    found["common_mode_drop"] = config.receiver.slew * r_load * c_ground * (1 - math.exp(-ramp / tau))
    found["clamped_at_hs5"] = found[f"swing_hs{config.vboot:g}"] > config.vboot + CLAMP_DROP
    return found
