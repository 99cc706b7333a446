"""The pulse filter: a set passes only while D_set is deep and D_rst is still high, then through R_f into C_f."""

import dataclasses
import math

from ..facts import ratings
from .buffer import SizingError
from .gate import gate_current
from .latch import reset_input_capacitance, set_input_capacitance
from .level_shift import load_resistance, mim_capacitance

LENGTH_STEP_UM = 0.5
MAX_RES_L_UM = 400.0
PULL_UP_PROBE_V = 0.5  # below the top rail, where the accepting NOR's output resistance is read
# C_f is this many MIM squares in series, because one square at vboot = 5 V would sit at its 5.0 V rating
FILTER_CAP_COUNT = 2
MIM_RATING_V = ratings.MIM_RATING_V
FILTER_CAP_SHARE = 0.8  # of the rating, at most, at the top rail
# the forward bias that the device-voltage check allows a junction of the 5 V devices, the project's figure
FORWARD_LIMIT_V = ratings.G5_FORWARD_V
MIM_STEP_UM = 0.1
MAX_HOLD_SIDE_UM = 30.0


@dataclasses.dataclass(frozen=True)
class Filter:
    cf_side_um: float
    res_l_um: float
    t_f_min: float  # s
    hold_side_um: float  # MIM from each accepting NOR's inner node to HB


def threshold_gap(receiver_facts_one):
    """V_acc - V_b: how far a common-mode drop runs between blocking and accepting."""
    return receiver_facts_one["v_accept"] - receiver_facts_one["v_block"]


def glitch_duration(vboot, slew):
    """The differential glitch lasts the ramp, dV_HS / SR."""
    return vboot / slew


def filter_delay_min(margin, glitch):
    """t_f that outlasts the glitch by the margin."""
    return margin * glitch


def filter_capacitance(side_um, receiver_facts_one):
    """C_f: equal square cap_mim_m3_1 in series."""
    return mim_capacitance(side_um, receiver_facts_one) / FILTER_CAP_COUNT


def filter_capacitor_voltage(vboot):
    """The voltage across each capacitor of C_f when the filter node reaches the top rail."""
    return vboot / FILTER_CAP_COUNT


def filter_resistance(res_l_um, receiver_facts_one):
    """R_f, a res_high_po of the same width as the loads."""
    return load_resistance(res_l_um, receiver_facts_one)


def pull_up_resistance(receiver_facts_one, d_above_hs, vboot):
    """The accepting NOR's output resistance near the top rail, with D settled at d_above_hs."""
    current = gate_current(receiver_facts_one["accept_i"], receiver_facts_one["gate_step"], d_above_hs,
                           vboot - PULL_UP_PROBE_V)
    if not current > 0:
        raise SizingError(f"the accepting NOR drives no current with D {d_above_hs:.3g} V above HS")
    return PULL_UP_PROBE_V / current


def filter_time_constant(r_f, r_up, c_f, c_input, c_body, wire):
    """tau_f = (R_f + R_up) (C_f + C_in + C_body / 2 + wiring), C_in the latch input and C_body R_f's body."""
    return (r_f + r_up) * (c_f + c_input + 0.5 * c_body + wire)


def filter_delay(tau):
    """t_f: the filter node reaches half swing after OK steps up, tau ln 2."""
    return tau * math.log(2)


def gate_step_charge(width_um, facts_one, vboot):
    """The charge that the upper pfet's channel and overlaps push into the inner node as its gate steps up by vboot:
    half of its gate charge over the step, the drain's share on a fast edge."""
    return 0.5 * width_um * facts_one["cg_p"] * vboot


def inner_node_capacitance(width_um, facts_one):
    """The inner node's own capacitance, the upper pfet's drain and the lower one's source."""
    return 2 * width_um * facts_one["cd_p"]


def hold_capacitance(charge, c_inner, limit):
    """The least capacitance from the inner node to HB that keeps its rise past HB, charge / (C_inner + C_hold), at
    the limit when the charge lands on it with both pfets off."""
    return charge / limit - c_inner


def hold_capacitor_side(config, facts, receiver_facts):
    """The least square MIM, on a 0.1 um grid, that holds the inner node's rise to FORWARD_LIMIT_V at every corner
    and both supplies."""
    width = config.receiver.accept_wp_um
    for step in range(1, round(MAX_HOLD_SIDE_UM / MIM_STEP_UM) + 1):
        side = round(step * MIM_STEP_UM, 1)
        if all(mim_capacitance(side, one) >= hold_capacitance(gate_step_charge(width, facts[name], vboot),
                                                              inner_node_capacitance(width, facts[name]), FORWARD_LIMIT_V)
               for name, one in receiver_facts.items() for vboot in (config.vboot, config.vboot_low)):
            return side
    raise SizingError(f"no MIM up to {MAX_HOLD_SIDE_UM:g} um square holds the accepting NOR's inner node within "
                      f"{FORWARD_LIMIT_V:g} V of HB")


def side_time_constants(config, filter_, latch_, facts_one, receiver_facts_one, r_up, wire):
    """tau_f of the set side (into the latch's NOR2) and of the reset side (into its NOR3)."""
    r_f = filter_resistance(filter_.res_l_um, receiver_facts_one)
    c_f = filter_capacitance(filter_.cf_side_um, receiver_facts_one)
    c_body = filter_.res_l_um * receiver_facts_one["c_res_per_um"]
    return (filter_time_constant(r_f, r_up, c_f, set_input_capacitance(latch_, facts_one), c_body, wire),
            filter_time_constant(r_f, r_up, c_f, reset_input_capacitance(latch_, facts_one), c_body, wire))


def size(config, latch_, facts, receiver_facts):
    """The shortest R_f whose t_f meets its least at every corner, and the hold capacitor of the accepting NORs. The
    set side, the lighter, binds t_f, and neither the pull-up's resistance nor wiring is counted, because both only
    lengthen it."""
    sizes = config.receiver
    for name, one in receiver_facts.items():
        if threshold_gap(one) <= 0:
            raise SizingError(f"at {name} the blocking threshold is not shallower than the accepting one")
    for vboot in (config.vboot, config.vboot_low):
        if filter_capacitor_voltage(vboot) > FILTER_CAP_SHARE * MIM_RATING_V:
            raise SizingError(f"each filter capacitor sees {filter_capacitor_voltage(vboot):.3g} V at vboot {vboot:g} V, "
                              f"more than {FILTER_CAP_SHARE:g} of its {MIM_RATING_V:g} V rating")
    target = filter_delay_min(sizes.filter_margin, glitch_duration(config.vboot, sizes.slew))
    hold = hold_capacitor_side(config, facts, receiver_facts)
    length = LENGTH_STEP_UM
    while length <= MAX_RES_L_UM:
        trial = Filter(sizes.cf_side_um, length, target, hold)
        if all(filter_delay(side_time_constants(config, trial, latch_, facts[name], one, 0.0, 0.0)[0]) >= target
               for name, one in receiver_facts.items()):
            return trial
        length += LENGTH_STEP_UM
    raise SizingError(f"no filter resistor up to {MAX_RES_L_UM:g} um gives t_f of {target * 1e9:.3g} ns")


def predict(config, filter_, receiver_facts_one):
    return {"r_f": filter_resistance(filter_.res_l_um, receiver_facts_one),
            "c_f": filter_capacitance(filter_.cf_side_um, receiver_facts_one)}


def filter_node_capacitance(config, filter_, latch_, facts_one, receiver_facts_one):
    """The set side's filter node: C_f, the latch's NOR2 input and half of R_f's body."""
    c_f = filter_capacitance(filter_.cf_side_um, receiver_facts_one)
    c_body = filter_.res_l_um * receiver_facts_one["c_res_per_um"]
    return c_f + set_input_capacitance(latch_, facts_one) + 0.5 * c_body
