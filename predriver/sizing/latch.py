"""The floating RS latch of own 5 V NOR gates, held reset by the under-voltage detector on HB - HS."""

import dataclasses

# under-voltage detector, sized by simulation at every corner: thresholds 1.6 to 2.9 V, about 0.25 V of
# hysteresis and at most 4.5 uA at 5 V
UV_DIODE = (0.42, 4.0)  # W, L of the diode pfet that sets the threshold
UV_SINK = (0.42, 20.0, 8)  # W, L, count of the series nfets under it
UV_SENSE = (0.42, 10.0)  # W, L of the sensing nfets
UV_LOAD = (0.42, 20.0, 3)  # W, L, count of the series pfet load
UV_INVERTER = (0.42, 0.84)  # nfet, pfet widths of the two output inverters


@dataclasses.dataclass(frozen=True)
class Latch:
    wn_um: float
    wp_um: float  # NOR2; the NOR3 pfets are 1.5 times this


def nor3_pfet_width(wp_um):
    """NOR3 pfets: three in series, 1.5 times the NOR2's two-in-series width for about the same pull-up."""
    return round(1.5 * wp_um, 2)


def gate_delay(load, width_um, current_per_um, swing):
    """50 % delay of a gate's step response: 0.5 vboot C / (W I_50)."""
    return 0.5 * swing * load / (width_um * current_per_um)


def size(config):
    return Latch(config.receiver.latch_wn_um, config.receiver.latch_wp_um)


def predict(config, latch, buffer_first, facts_one):
    """t_latch from a set: QB falls through one NOR2 nfet, then Q rises through three NOR3 pfets in series."""
    wp3 = nor3_pfet_width(latch.wp_um)
    nor2_in = latch.wn_um * facts_one["cg_n"] + latch.wp_um * facts_one["cg_p"]
    nor3_in = latch.wn_um * facts_one["cg_n"] + wp3 * facts_one["cg_p"]
    own = 3 * latch.wn_um * facts_one["cd_n"] + wp3 * facts_one["cd_p"]
    buffer_in = buffer_first.wn_um * facts_one["cg_n"] + buffer_first.wp_um * facts_one["cg_p"]
    qb_fall = gate_delay(nor3_in + 2 * latch.wn_um * facts_one["cd_n"] + latch.wp_um * facts_one["cd_p"],
                         latch.wn_um, facts_one["i_fall_50"], config.vboot)
    q_rise = gate_delay(nor2_in + buffer_in + own, wp3 / 3, facts_one["i_rise_50"], config.vboot)
    return {"t_latch": qb_fall + q_rise}
