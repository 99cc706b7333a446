"""The floating RS latch of own 5 V NOR gates, held reset by the under-voltage detector on HB - HS."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .buffer import SizingError
from .gate import filter_ramp, gate_current

# under-voltage detector, sized by simulation; detector_figures below predicts its thresholds and current, and
# predriver.uv_study sets them beside a slow ramp of the cell (doc/lidar_pulse/uv_detector.md)
UV_DIODE = (0.42, 4.0)  # W, L of the diode pfet that sets the threshold
# a 20 um channel is drawn as five 4 um devices in series: the kit's quasi-static charge model drives the inner
# nodes of 20 um stacks to tens of volts under a 1 to 10 ns supply ramp, and the DC current is the same within 2 %
# (design review B6)
UV_SINK = (0.42, 4.0, 40)  # W, L, count of the series nfets under it
UV_SENSE = (0.42, 10.0)  # W, L of the sensing nfets
UV_LOAD = (0.42, 4.0, 15)  # W, L, count of the series pfet load
UV_INVERTER = (0.42, 0.84)  # nfet, pfet widths of the two output inverters

STEP = 1e-12  # s, Euler step of QB and Q
WINDOW = 20e-9  # s, longest filter ramp integrated

FLOOR = 1e-18  # A, least current of the detector's tables, so that their logarithm stays finite
SCAN = 0.01  # V, step of HB - HS over which the thresholds are searched
# below this HB - HS every device of the detector sits deep in weak inversion and UV is not held yet, so the
# thresholds are searched above it
START = 0.5  # V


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


# under-voltage detector, from the facts of predriver.facts.detector: HB - HS is V and G, X are above HS

def log_current(table, step, v, v_g):
    """ln of a current from its table [V][V_G] on a grid of step volts, interpolated in its logarithm, because the
    detector runs in weak inversion near its thresholds. A row may stop one step past its V, as G never passes HB."""
    y = min(max(v / step, 0.0), len(table) - 1 - 1e-9)
    j = int(y)
    x = min(max(v_g / step, 0.0), len(table[j]) - 1 - 1e-9)
    i = int(x)
    fy, fx = y - j, x - i

    def at(row, column):
        return math.log(max(table[row][column], FLOOR))

    return ((1 - fx) * (1 - fy) * at(j, i) + fx * (1 - fy) * at(j, i + 1)
            + (1 - fx) * fy * at(j + 1, i) + fx * fy * at(j + 1, i + 1))


def log_column(column, step, v):
    """ln of a value from its column on a grid of step volts, interpolated in its logarithm."""
    y = min(max(v / step, 0.0), len(column) - 1 - 1e-9)
    k = int(y)
    return (1 - (y - k)) * math.log(max(column[k], FLOOR)) + (y - k) * math.log(max(column[k + 1], FLOOR))


def diode_current(detector_one, v_sg):
    """MUD, diode-connected below HB, at its source-gate voltage; its body sits on its source."""
    return math.exp(log_column(detector_one["diode_i"], detector_one["diode_step"], v_sg))


def sink_current(detector_one, v, v_g):
    """The series nfets from G to HS, their gates at HB."""
    return math.exp(log_current(detector_one["sink_i"], detector_one["step"], v, v_g))


def sensing_gate_voltage(detector_one, v):
    """G sits one diode drop below HB, where the diode carries the sink's current: V_G = V - V_SG,D(I_sink)."""
    def excess(v_g):
        return math.log(diode_current(detector_one, v - v_g)) - math.log(sink_current(detector_one, v, v_g))

    if not excess(0.0) > 0 > excess(v):
        raise SizingError(f"the detector's diode and sink find no common current at HB - HS = {v:.3g} V")
    return brentq(excess, 0.0, v, xtol=1e-6)


def sensing_current(detector_one, v):
    """MUX at the sensing gate voltage. Its drain X sits at the first inverter's switching threshold, where UV turns."""
    v_g = sensing_gate_voltage(detector_one, v)
    return math.exp(log_current(detector_one["sense_i"], detector_one["step"], v, v_g))


def holding_current(detector_one, v):
    """MUH through MUE, the second sensing path, which conducts only while UV is low (uv_b at HB)."""
    v_g = sensing_gate_voltage(detector_one, v)
    return math.exp(log_current(detector_one["hold_i"], detector_one["step"], v, v_g))


def load_current(detector_one, v):
    """The series pfet load from HB into X at the switching threshold, their gates at HS."""
    return math.exp(log_column(detector_one["load_i"], detector_one["step"], v))


def released_load_current(detector_one, v):
    """The load once UV is low and both sensing paths hold X near HS."""
    return math.exp(log_column(detector_one["load_low_i"], detector_one["step"], v))


def rise(excess, low, high, what, last):
    """The V from low up to high at which excess(V) turns from negative to positive: the first such V, or with last
    the one above which it stays positive."""
    volts = np.arange(low, high + SCAN / 2, SCAN)
    values = [excess(v) for v in volts]
    rising = [k for k in range(1, len(volts)) if values[k - 1] < 0 <= values[k]]
    if not rising:
        raise SizingError(f"the detector's {what} is not found from {low:.3g} to {high:.3g} V")
    if last and not values[-1] >= 0:
        raise SizingError(f"the detector's {what} is not reached by HB - HS = {high:.3g} V")
    k = rising[-1] if last else rising[0]
    return brentq(excess, volts[k - 1], volts[k], xtol=1e-6)


def release_voltage(detector_one, top):
    """HB - HS rising at which the sensing nfet alone takes the load's current, X falls and UV goes low. At 125 C the
    sensing nfet's leakage also passes the load's current below about 0.5 V, so the release is the last crossing."""
    return rise(lambda v: math.log(sensing_current(detector_one, v)) - math.log(load_current(detector_one, v)),
                START, top, "release", last=True)


def fall_voltage(detector_one, release):
    """HB - HS falling from the release at which both sensing paths together no longer take the load's current, X
    rises and UV goes high again."""
    def shortfall(v):
        held = sensing_current(detector_one, v) + holding_current(detector_one, v)
        return math.log(load_current(detector_one, v)) - math.log(held)

    return -rise(lambda u: shortfall(-u), -release, -START, "fall", last=False)


def detector_current(detector_one, v):
    """The detector's current from HB once UV is low: the diode's into the sink, and the load's."""
    return sink_current(detector_one, v, sensing_gate_voltage(detector_one, v)) + released_load_current(detector_one, v)


def working_voltage(detector_one):
    """The least HB - HS at which both devices of a latch or buffer gate conduct at its switching point: V_TN + |V_TP|
    at a constant current per square."""
    return detector_one["v_tn"] + detector_one["v_tp"]


def detector_figures(detector_one, vboot, vboot_low):
    """The detector's thresholds, hysteresis and current at one corner, in V and A."""
    release = release_voltage(detector_one, detector_one["top"])
    fall = fall_voltage(detector_one, release)
    return {"release_v": release, "fall_v": fall, "hysteresis_v": release - fall,
            "working_v": working_voltage(detector_one), "current_a": detector_current(detector_one, vboot),
            "current_low_a": detector_current(detector_one, vboot_low)}


def detector_predictions(config, detector_facts):
    """{corner name: the detector's figures} at every corner, the current at both bootstrap supplies."""
    return {name: detector_figures(one, config.vboot, config.vboot_low) for name, one in detector_facts.items()}
