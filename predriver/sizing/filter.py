"""The pulse filter: a set passes only while D_set is deep and D_rst is still high, then through R_f into C_f."""

import dataclasses
import math

from .buffer import SizingError
from .gate import gate_current
from .latch import reset_input_capacitance, set_input_capacitance
from .level_shift import load_resistance, mim_capacitance

LENGTH_STEP_UM = 0.5
MAX_RES_L_UM = 400.0
PULL_UP_PROBE_V = 0.5  # below the top rail, where the accepting NOR's output resistance is read


@dataclasses.dataclass(frozen=True)
class Filter:
    cf_side_um: float
    res_l_um: float
    t_f_min: float  # s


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
    """C_f of a square cap_mim_m3_1."""
    return mim_capacitance(side_um, receiver_facts_one)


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


def side_time_constants(config, filter_, latch_, facts_one, receiver_facts_one, r_up, wire):
    """tau_f of the set side (into the latch's NOR2) and of the reset side (into its NOR3)."""
    r_f = filter_resistance(filter_.res_l_um, receiver_facts_one)
    c_f = filter_capacitance(filter_.cf_side_um, receiver_facts_one)
    c_body = filter_.res_l_um * receiver_facts_one["c_res_per_um"]
    return (filter_time_constant(r_f, r_up, c_f, set_input_capacitance(latch_, facts_one), c_body, wire),
            filter_time_constant(r_f, r_up, c_f, reset_input_capacitance(latch_, facts_one), c_body, wire))


def size(config, latch_, facts, receiver_facts):
    """The shortest R_f whose t_f meets its least at every corner. The set side, the lighter, binds, and neither the
    pull-up's resistance nor wiring is counted, because both only lengthen t_f."""
    sizes = config.receiver
    for name, one in receiver_facts.items():
        if threshold_gap(one) <= 0:
            raise SizingError(f"at {name} the blocking threshold is not shallower than the accepting one")
    target = filter_delay_min(sizes.filter_margin, glitch_duration(config.vboot, sizes.slew))
    length = LENGTH_STEP_UM
    while length <= MAX_RES_L_UM:
        trial = Filter(sizes.cf_side_um, length, target)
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
