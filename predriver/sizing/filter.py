"""The pulse filter: a set passes only while D_set is deep and D_rst is still high, then through R_f into C_f."""

import dataclasses
import math

from .buffer import SizingError
from .level_shift import load_resistance, mim_capacitance

LENGTH_STEP_UM = 0.5
MAX_RES_L_UM = 400.0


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


def filter_delay(r_f, c_f, vboot, v_latch):
    """t_f: C_f charges through R_f from HS until the latch input crosses, vboot - v_latch above HS."""
    if not 0 < v_latch < vboot:
        raise SizingError(f"a latch threshold {v_latch:.3g} V below HB lies outside the swing")
    return r_f * c_f * math.log(vboot / v_latch)


def size(config, receiver_facts):
    sizes = config.receiver
    for name, one in receiver_facts.items():
        if threshold_gap(one) <= 0:
            raise SizingError(f"at {name} the blocking threshold is not shallower than the accepting one")
    target = filter_delay_min(sizes.filter_margin, glitch_duration(config.vboot, sizes.slew))
    length = LENGTH_STEP_UM
    while length <= MAX_RES_L_UM:
        if all(filter_delay(filter_resistance(length, one), filter_capacitance(sizes.cf_side_um, one), config.vboot,
                            one["v_latch"]) >= target for one in receiver_facts.values()):
            return Filter(sizes.cf_side_um, length, target)
        length += LENGTH_STEP_UM
    raise SizingError(f"no filter resistor up to {MAX_RES_L_UM:g} um gives t_f of {target * 1e9:.3g} ns")


def predict(config, filter_, receiver_facts_one):
    r_f = filter_resistance(filter_.res_l_um, receiver_facts_one)
    c_f = filter_capacitance(filter_.cf_side_um, receiver_facts_one)
    return {"t_f": filter_delay(r_f, c_f, config.vboot, receiver_facts_one["v_latch"]), "r_f": r_f, "c_f": c_f}
