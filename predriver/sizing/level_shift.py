"""The pulsed level shifter: two nfet_g5v0d10v5 pulling D_set and D_rst down from HB through res_high_po loads,
each D node held above HS by a follower from HB whose gate sits on the limiter's reference REF."""

import dataclasses
import math

import numpy as np

from ..facts.receiver import FOLLOWER_L_UM, at_supply
from .buffer import SizingError
from .gate import gate_current

STEP = 0.5e-12  # s, Euler step of D and OK
WINDOW = 5e-9  # s, longest t_LS integrated
LENGTH_STEPS = 200  # load lengths tried, from MIN_RES_L_UM up
MIN_RES_L_UM = 2.0
MAX_RES_L_UM = 400.0
FOLLOWER_WIDTHS_UM = (2.0, 4.0, 6.0, 8.0, 10.0, 15.0, 20.0, 30.0, 40.0)
REF_CAP_SIDES_UM = (5.0, 7.0, 10.0, 14.0, 20.0)
SUPPLIES = ("nominal", "low")
# the limiter's bias: at least the diodes' threshold current, the project's 100 nA per square, so that REF stands two
# V_GS above HS as the swing model takes it, and at most the 5 uA that the detector may draw, its share of the idle row
BIAS_PER_SQUARE_MIN = 100e-9  # A
BIAS_MAX = 5e-6  # A


@dataclasses.dataclass(frozen=True)
class LevelShift:
    pair_w_um: float
    pair_l_um: float
    res_l_um: float
    follower_w_um: float
    ref_cap_side_um: float
    swing_bounds: dict  # supply: [least, largest] HB - D in V
    window: tuple  # s, least and largest R_L C
    time_constant: float  # s, R_L C_D at the typical corner
    common_mode_constant: float  # s, R_L C_ground at the typical corner
    common_mode_blocks: bool  # R_L C_g meets the window's least at every corner


def known_supply(supply):
    if supply not in SUPPLIES:
        raise SizingError(f"no supply {supply!r}: the sizing knows {', '.join(SUPPLIES)}")
    return supply


def supply_swing(config, supply):
    """HB - HS at a supply."""
    return {"nominal": config.vboot, "low": config.vboot_low}[known_supply(supply)]


def supply_prefix(supply):
    """Prefix of a supply's predicted figures: none at the nominal supply, low_ at the low one."""
    return {"nominal": "", "low": "low_"}[known_supply(supply)]


def switching_depth(receiver_facts, supply="nominal"):
    """V_sw: the deepest accepting threshold below HB over every corner, at one supply."""
    return max(at_supply(one, supply)["v_accept"] for one in receiver_facts.values())


def blocking_depth(receiver_facts):
    """V_b: the deepest blocking threshold, the one a common-mode drop must pass to block."""
    return max(one["v_block"] for one in receiver_facts.values())


def swing_min(v_sw, margin):
    """dV_min = V_sw times the margin."""
    return v_sw * margin


def swing_max(vboot, clamp_margin):
    """Largest HB - D: D stays clamp_margin above HS, so the clamp to HS never conducts."""
    return vboot - clamp_margin


def load_resistance(res_l_um, receiver_facts_one):
    """R_L of a res_high_po of the receiver's width, heads included."""
    return receiver_facts_one["r_heads"] + receiver_facts_one["rsh_per_um"] * res_l_um


def mim_capacitance(side_um, receiver_facts_one):
    """A square cap_mim_m3_1."""
    return receiver_facts_one["c_mim_area"] * side_um ** 2 + receiver_facts_one["c_mim_perimeter"] * 4 * side_um


def ground_capacitance(config, res_l_um, facts_one, receiver_facts_one, wire=None):
    """C_g: the part of C_D tied to GND (pair drain, load body, wiring), which a ramp of HS drags."""
    wire = config.receiver.wire_c if wire is None else wire
    return config.receiver.pair_w_um * facts_one["cd_n"] + res_l_um * receiver_facts_one["c_res_per_um"] + wire


def floating_capacitance(config, follower_w_um, facts_one):
    """The part of C_D tied to HB and HS: clamps, the follower's source and the filter's gate inputs."""
    sizes = config.receiver
    clamps = sizes.clamp_w_um * (facts_one["cd_n"] + facts_one["cd_p"])
    follower = follower_w_um * facts_one["cd_n"]
    block = sizes.block_wn_um * facts_one["cg_n"] * sizes.block_ln_um / config.l_um + sizes.block_wp_um * facts_one["cg_p"]
    accept = sizes.accept_wn_um * facts_one["cg_n"] + sizes.accept_wp_um * facts_one["cg_p"]
    return clamps + follower + block + accept


def drain_capacitance(config, res_l_um, follower_w_um, facts_one, receiver_facts_one, wire=None):
    """C_D of one D node."""
    return (ground_capacitance(config, res_l_um, facts_one, receiver_facts_one, wire)
            + floating_capacitance(config, follower_w_um, facts_one))


def accepting_capacitance(config, filter_res_l_um, facts_one, receiver_facts_one, wire=None):
    """C at OK: the accepting NOR's own drains, the near half of R_f's body and wiring."""
    sizes = config.receiver
    wire = sizes.wire_c if wire is None else wire
    return (2 * sizes.accept_wn_um * facts_one["cd_n"] + sizes.accept_wp_um * facts_one["cd_p"]
            + 0.5 * filter_res_l_um * receiver_facts_one["c_res_per_um"] + wire)


def time_constant_min(v_block, slew, margin):
    """Least R_L C_g: a ramp at the fastest slew must drag both D nodes past the blocking threshold."""
    return margin * v_block / slew


def time_constant_max(hs_share, swing, v_sw):
    """Largest R_L C_D at one supply: t_LS at HS = 0 stays inside its share of the mismatch budget."""
    if swing <= v_sw:
        raise SizingError(f"a swing of {swing:.3g} V never reaches the switching depth {v_sw:.3g} V")
    return hs_share / math.log(swing / (swing - v_sw))


def pair_current(receiver_facts_one, pair_l_um, vds):
    """Drain current per um of the pair at the supply's gate drive, body current included."""
    table = receiver_facts_one["pair_i_per_um"].get(f"{pair_l_um:g}")
    if table is None:
        raise SizingError(f"no pair facts at L = {pair_l_um:g} um")
    volts = np.arange(len(table)) * receiver_facts_one["pair_vds_step"]
    return float(np.interp(vds, volts, table))


def follower_current(receiver_facts_one, source_above_hs):
    """Current per um that a follower on REF sources into D, with D at source_above_hs over HS."""
    table = receiver_facts_one["follower_i_per_um"]
    volts = np.arange(len(table)) * receiver_facts_one["follower_step"]
    return float(np.interp(source_above_hs, volts, table))


def reference_droop(follower_w_um, q_follower, c_ref):
    """Fall of REF while a follower turns on: its gate charge taken from C_REF."""
    return follower_w_um * q_follower / c_ref


def reference_capacitor_side(follower_w_um, receiver_facts, limit):
    """Least square C_REF that keeps REF's droop under limit at every corner and supply."""
    for side in REF_CAP_SIDES_UM:
        if all(reference_droop(follower_w_um, at_supply(one, supply)["q_follower"], mim_capacitance(side, one)) <= limit
               for one in receiver_facts.values() for supply in SUPPLIES):
            return side
    raise SizingError(f"no C_REF up to {REF_CAP_SIDES_UM[-1]:g} um square keeps REF's droop under {limit:g} V "
                      f"with a {follower_w_um:g} um follower")


def drain_current(receiver_facts_one, shifter_sizes, r_load, hs, top, drain, droop=0.0, share=1.0):
    """Net current into D: the load and the follower from HB, less the pair to GND at a share of its full drive."""
    pair_w, pair_l, follower_w = shifter_sizes
    return ((top - drain) / r_load + follower_w * follower_current(receiver_facts_one, drain - hs + droop)
            - share * pair_w * pair_current(receiver_facts_one, pair_l, drain))


def settled_swing(receiver_facts_one, shifter_sizes, r_load, hs, vboot, droop=0.0):
    """HB - D once a pulse has settled, from the load line of load, follower and pair; D below HS gives vboot."""
    top = hs + vboot
    low, high = hs, top
    if drain_current(receiver_facts_one, shifter_sizes, r_load, hs, top, low, droop) <= 0:
        return vboot
    for _ in range(60):
        drain = 0.5 * (low + high)
        if drain_current(receiver_facts_one, shifter_sizes, r_load, hs, top, drain, droop) < 0:
            high = drain
        else:
            low = drain
    return top - 0.5 * (low + high)


def set_gate(vdd, rise, t):
    """SET t after its edge starts, a linear ramp from 0 to VDD in rise."""
    if rise <= 0:
        return vdd
    return vdd * min(max(t / rise, 0.0), 1.0)


def pair_drive_share(receiver_facts_one, pair_l_um, vgs, vdd, vds):
    """The pair's current at gate voltage vgs over its current at VDD, at the drain bias vds where a pulse starts."""
    table = receiver_facts_one["pair_gate_i_per_um"].get(f"{pair_l_um:g}")
    if table is None:
        raise SizingError(f"no pair gate facts at L = {pair_l_um:g} um")
    gates = np.arange(len(table[0])) * receiver_facts_one["pair_gate_step"]
    biases = receiver_facts_one["pair_gate_vds"]
    shares = [float(np.interp(vgs, gates, column)) / float(np.interp(vdd, gates, column)) for column in table]
    return float(np.interp(vds, biases, shares))


def level_shift_delay(receiver_facts_one, shifter_sizes, r_load, c_drain, hs, vboot, vdd, rise, c_ok, r_f):
    """t_LS: SET at half to OK at half swing. C_D dD/dt is the load and follower less the pair, whose gate follows
    SET's ramp, and C_OK dOK/dt is the accepting NOR's current at D less what R_f takes."""
    pair_l = shifter_sizes[1]
    top = hs + vboot
    table, step = receiver_facts_one["accept_i"], receiver_facts_one["gate_step"]
    drain, output, t = top, 0.0, 0.0
    while t < WINDOW:
        share = pair_drive_share(receiver_facts_one, pair_l, set_gate(vdd, rise, t), vdd, top)
        into_drain = drain_current(receiver_facts_one, shifter_sizes, r_load, hs, top, drain, share=share)
        into_output = gate_current(table, step, drain - hs, output) - output / r_f
        drain += into_drain / c_drain * STEP
        output += into_output / c_ok * STEP
        t += STEP
        if output >= 0.5 * vboot:
            return t - 0.5 * rise
    return math.inf


def largest_load(config, facts, receiver_facts, follower_w_um, high):
    """Longest R_L that keeps R_L C_D under high at every corner (the least switching energy)."""
    res_l = None
    for res in np.linspace(MIN_RES_L_UM, MAX_RES_L_UM, LENGTH_STEPS):
        if all(load_resistance(res, receiver_facts[name])
               * drain_capacitance(config, res, follower_w_um, facts[name], receiver_facts[name]) <= high
               for name in facts):
            res_l = round(float(res), 2)
    return res_l


def swing_points(config, receiver_facts, shifter_sizes, res_l, ref_side):
    """[(corner, supply, hs, settled swing, swing with REF drooped)] at every corner, supply and HS."""
    points = []
    for name, one in receiver_facts.items():
        r_load = load_resistance(res_l, one)
        c_ref = mim_capacitance(ref_side, one)
        for supply in SUPPLIES:
            seen, vboot = at_supply(one, supply), supply_swing(config, supply)
            droop = reference_droop(shifter_sizes[2], seen["q_follower"], c_ref)
            for hs in (0.0, vboot):
                points.append((name, supply, hs, settled_swing(seen, shifter_sizes, r_load, hs, vboot),
                               settled_swing(seen, shifter_sizes, r_load, hs, vboot, droop)))
    return points


def swing_misses(points, bounds):
    """Points whose swing falls short of dV_min or whose drooped swing passes the largest."""
    return [point for point in points
            if point[3] < bounds[point[1]][0] or point[4] > bounds[point[1]][1]]


def limiter_fit(config, facts, receiver_facts, lengths, bounds, high):
    """(follower width, pair length, load length, C_REF side): the least follower, then the longest pair (least
    energy), that keep every swing inside its bounds."""
    nearest = None
    for follower_w in FOLLOWER_WIDTHS_UM:
        res_l = largest_load(config, facts, receiver_facts, follower_w, high)
        if res_l is None:
            raise SizingError(f"no load of {MIN_RES_L_UM:g} um or more keeps R_L C_D under {high * 1e9:.3g} ns "
                              f"with a {follower_w:g} um follower")
        ref_side = reference_capacitor_side(follower_w, receiver_facts, config.receiver.ref_droop)
        for length in sorted(lengths, reverse=True):
            shifter_sizes = (config.receiver.pair_w_um, length, follower_w)
            misses = swing_misses(swing_points(config, receiver_facts, shifter_sizes, res_l, ref_side), bounds)
            if not misses:
                return follower_w, length, res_l, ref_side
            nearest = misses[0]
    name, supply, hs, settled, drooped = nearest
    raise SizingError(f"no follower up to {FOLLOWER_WIDTHS_UM[-1]:g} um and pair length keeps HB - D inside "
                      f"{bounds[supply][0]:.3g} to {bounds[supply][1]:.3g} V: {settled:.3g} V settled, "
                      f"{drooped:.3g} V with REF drooped at {name}, {supply} supply, HS = {hs:g} V")


def bias_current_bounds(config):
    """(least, largest) current of the limiter's bias stack."""
    sizes = config.receiver
    return BIAS_PER_SQUARE_MIN * sizes.limiter_diode_w_um / sizes.limiter_diode_l_um, BIAS_MAX


def bias_misses(config, receiver_facts):
    """Each corner and supply where limiter_bias_count puts the bias current outside its bounds."""
    least, largest = bias_current_bounds(config)
    misses = []
    for name, one in receiver_facts.items():
        for supply in SUPPLIES:
            current = at_supply(one, supply)["i_bias"]
            if not least <= current <= largest:
                misses.append(f"{current * 1e6:.3g} uA at {name}, {supply} supply")
    return misses


def size(config, facts, receiver_facts, lengths):
    """The pair, its loads and the limiter from the switching depth, the R_L C window and the swing bounds at every
    corner, supply and HS."""
    sizes = config.receiver
    typical = config.corners[0].name
    bounds = {supply: [swing_min(switching_depth(receiver_facts, supply), sizes.swing_margin),
                       swing_max(supply_swing(config, supply), sizes.clamp_margin)] for supply in SUPPLIES}
    for supply, (least, largest) in bounds.items():
        if least >= largest:
            raise SizingError(f"at the {supply} supply dV_min {least:.3g} V is not under the largest swing "
                              f"{largest:.3g} V")
    if not lengths:
        raise SizingError("no pair lengths to choose from")
    misses = bias_misses(config, receiver_facts)
    if misses:
        least, largest = bias_current_bounds(config)
        raise SizingError(f"receiver.limiter_bias_count = {sizes.limiter_bias_count} biases the limiter outside "
                          f"{least * 1e6:.3g} to {largest * 1e6:.3g} uA: {'; '.join(misses)}")
    low = time_constant_min(blocking_depth(receiver_facts), sizes.slew, sizes.window_margin)
    high = min(time_constant_max(sizes.hs_share, bounds[supply][0], switching_depth(receiver_facts, supply))
               for supply in SUPPLIES)

    follower_w, length, res_l, ref_side = limiter_fit(config, facts, receiver_facts, lengths, bounds, high)
    r_typ = load_resistance(res_l, receiver_facts[typical])
    tau = r_typ * drain_capacitance(config, res_l, follower_w, facts[typical], receiver_facts[typical])
    tau_g = r_typ * ground_capacitance(config, res_l, facts[typical], receiver_facts[typical])
    blocks = all(load_resistance(res_l, receiver_facts[name])
                 * ground_capacitance(config, res_l, facts[name], receiver_facts[name]) >= low for name in facts)
    return LevelShift(sizes.pair_w_um, length, res_l, follower_w, ref_side, bounds, (low, high), tau, tau_g, blocks)


def predict(config, shifter, facts_one, receiver_facts_one):
    """The settled swing and the swing with REF drooped at each supply and HS, REF's droop and bias current, and the
    common-mode drop of the fastest ramp, at one corner."""
    shifter_sizes = (shifter.pair_w_um, shifter.pair_l_um, shifter.follower_w_um)
    r_load = load_resistance(shifter.res_l_um, receiver_facts_one)
    c_drain = drain_capacitance(config, shifter.res_l_um, shifter.follower_w_um, facts_one, receiver_facts_one)
    c_ground = ground_capacitance(config, shifter.res_l_um, facts_one, receiver_facts_one)
    c_ref = mim_capacitance(shifter.ref_cap_side_um, receiver_facts_one)
    found = {}
    for supply in SUPPLIES:
        seen, vboot = at_supply(receiver_facts_one, supply), supply_swing(config, supply)
        prefix = supply_prefix(supply)
        droop = reference_droop(shifter.follower_w_um, seen["q_follower"], c_ref)
        found[f"{prefix}ref_droop"] = droop
        found[f"{prefix}i_bias"] = seen["i_bias"]
        for hs in (0.0, vboot):
            found[f"{prefix}swing_hs{hs:g}"] = settled_swing(seen, shifter_sizes, r_load, hs, vboot)
            found[f"{prefix}swing_drooped_hs{hs:g}"] = settled_swing(seen, shifter_sizes, r_load, hs, vboot, droop)
    ramp = config.vboot / config.receiver.slew
    tau = r_load * c_drain
    found["common_mode_drop"] = config.receiver.slew * r_load * c_ground * (1 - math.exp(-ramp / tau))
    return found


ONSET_TOP = 1e-12  # F, most capacitance added in the search for a drop's onset
ONSET_STEPS = 40


def ramp_drop(slew, step, r_load, c_ground, c_drain):
    """HB - D at the end of an HS ramp of step volts: SR R_L C_g (1 - exp(-t_ramp / R_L C_D))."""
    return slew * r_load * c_ground * (1 - math.exp(-step / slew / (r_load * c_drain)))


def drop_onset(slew, step, r_load, c_ground, c_drain, depth):
    """Capacitance added from a D node to GND at which the ramp's drop first reaches depth below HB."""
    if ramp_drop(slew, step, r_load, c_ground, c_drain) >= depth:
        return 0.0
    if ramp_drop(slew, step, r_load, c_ground + ONSET_TOP, c_drain + ONSET_TOP) < depth:
        raise SizingError(f"a ramp of {step:.3g} V does not drop D by {depth:.3g} V with {ONSET_TOP * 1e15:.3g} fF "
                          "added")
    low, high = 0.0, ONSET_TOP
    for _ in range(ONSET_STEPS):
        middle = 0.5 * (low + high)
        if ramp_drop(slew, step, r_load, c_ground + middle, c_drain + middle) >= depth:
            high = middle
        else:
            low = middle
    return high


def ground_budget(config, shifter, facts, receiver_facts):
    """Capacitance to GND that the layout may add, at every corner and supply of the fastest ramp: on both D nodes
    before the drop reaches the blocking depth (no blanking), and on one node before its drop reaches the accepting
    depth (no false set or reset, whatever C_f holds off). The schematic's devices, without wiring, are the base."""
    sizes = config.receiver
    points = {}
    for name, facts_one in facts.items():
        for supply in SUPPLIES:
            seen = at_supply(receiver_facts[name], supply)
            r_load = load_resistance(shifter.res_l_um, seen)
            c_ground = ground_capacitance(config, shifter.res_l_um, facts_one, seen, 0.0)
            c_drain = drain_capacitance(config, shifter.res_l_um, shifter.follower_w_um, facts_one, seen, 0.0)
            points[f"{name}, {supply}"] = {
                "both_nodes": drop_onset(sizes.slew, config.vboot, r_load, c_ground, c_drain, seen["v_block"]),
                "one_node": drop_onset(sizes.slew, config.vboot, r_load, c_ground, c_drain, seen["v_accept"])}
    return {"both_nodes": min(one["both_nodes"] for one in points.values()),
            "one_node": min(one["one_node"] for one in points.values()), "points": points}
