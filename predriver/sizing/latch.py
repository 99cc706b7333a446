"""The floating RS latch of own 5 V NOR gates, held reset by the under-voltage detector on HB - HS."""

import dataclasses
import math

from .buffer import SizingError
from .gate import filter_ramp, gate_current

# under-voltage detector, sized by simulation at every corner: thresholds 1.6 to 2.9 V, about 0.25 V of
# hysteresis and at most 4.5 uA at 5 V
UV_DIODE = (0.42, 4.0)  # W, L of the diode pfet that sets the threshold
UV_SINK = (0.42, 20.0, 8)  # W, L, count of the series nfets under it
UV_SENSE = (0.42, 10.0)  # W, L of the sensing nfets
UV_LOAD = (0.42, 20.0, 3)  # W, L, count of the series pfet load
UV_INVERTER = (0.42, 0.84)  # nfet, pfet widths of the two output inverters

STEP = 1e-12  # s, Euler step of QB and Q
WINDOW = 20e-9  # s, longest filter ramp integrated


@dataclasses.dataclass(frozen=True)
class Latch:
    wn_um: float
    wp_um: float  # NOR2; the NOR3 pfets are 1.5 times this


def nor3_pfet_width(wp_um):
    """NOR3 pfets: three in series, 1.5 times the NOR2's two-in-series width for about the same pull-up."""
    return round(1.5 * wp_um, 2)


def size(config):
    return Latch(config.receiver.latch_wn_um, config.receiver.latch_wp_um)


def set_input_capacitance(latch, facts_one):
    """The NOR2's input S."""
    return latch.wn_um * facts_one["cg_n"] + latch.wp_um * facts_one["cg_p"]


def reset_input_capacitance(latch, facts_one):
    """The NOR3's input R."""
    return latch.wn_um * facts_one["cg_n"] + nor3_pfet_width(latch.wp_um) * facts_one["cg_p"]


def qb_capacitance(latch, facts_one, wire):
    """QB: the NOR2's drains and the NOR3's input. The NOR2's inner node sits between two conducting pfets while
    QB falls, so it moves half as far and counts half."""
    wp3 = nor3_pfet_width(latch.wp_um)
    inner = 2 * latch.wp_um * facts_one["cd_p"]
    return (2 * latch.wn_um * facts_one["cd_n"] + latch.wp_um * facts_one["cd_p"] + latch.wn_um * facts_one["cg_n"]
            + wp3 * facts_one["cg_p"] + 0.5 * inner + wire)


def q_capacitance(latch, buffer_first, facts_one, wire, rising):
    """Q: the NOR3's drains, the NOR2's input and the HO buffer's first stage. While Q rises, the NOR3's two inner
    nodes hang below it on conducting pfets and rise with it. While Q falls, the inner node next to it sits between
    two conducting pfets, so it moves half as far and counts half."""
    wp3 = nor3_pfet_width(latch.wp_um)
    own = 3 * latch.wn_um * facts_one["cd_n"] + wp3 * facts_one["cd_p"]
    loads = (latch.wn_um * facts_one["cg_n"] + latch.wp_um * facts_one["cg_p"]
             + buffer_first.wn_um * facts_one["cg_n"] + buffer_first.wp_um * facts_one["cg_p"])
    inner = 2 * wp3 * facts_one["cd_p"]
    return own + loads + (2 * inner if rising else 0.5 * inner) + wire


def set_delay(receiver_facts_one, vboot, tau, c_qb, c_q):
    """t_latch from S at half swing to Q at half swing, and Q's slope there. S charges through the filter, QB falls
    through the NOR2 driven by S, and Q rises through the NOR3 driven by QB."""
    step = receiver_facts_one["gate_step"]
    set_table, rise_table = receiver_facts_one["latch_set_i"], receiver_facts_one["latch_rise_i"]
    qb, q, t = vboot, 0.0, 0.0
    while t < WINDOW:
        qb += gate_current(set_table, step, filter_ramp(vboot, tau, t), qb) / c_qb * STEP
        into_q = gate_current(rise_table, step, qb, q)
        q += into_q / c_q * STEP
        t += STEP
        if q >= 0.5 * vboot:
            return t - tau * math.log(2), into_q / c_q
    raise SizingError(f"the latch does not set within {WINDOW * 1e9:g} ns of the filter's ramp")


def reset_delay(receiver_facts_one, vboot, tau, c_q):
    """t_latch of a reset, from R at half swing to Q at half swing, and Q's slope there. R charges through the
    filter and Q falls through the NOR3 driven by R."""
    step = receiver_facts_one["gate_step"]
    table = receiver_facts_one["latch_reset_i"]
    q, t = vboot, 0.0
    while t < WINDOW:
        into_q = gate_current(table, step, filter_ramp(vboot, tau, t), q)
        q += into_q / c_q * STEP
        t += STEP
        if q <= 0.5 * vboot:
            return t - tau * math.log(2), -into_q / c_q
    raise SizingError(f"the latch does not reset within {WINDOW * 1e9:g} ns of the filter's ramp")
