"""The input stage and pulse generator on VDD: a hold gate that keeps every HI level for at least T_min, and
a delay line of Tp that turns each edge into a SET or RST pulse."""

import dataclasses
import math

from ..facts.logic import at_supply as logic_at_supply
from ..facts.receiver import at_supply
from . import receiver
from .buffer import SizingError
from .level_shift import SUPPLIES, drain_capacitance, ground_capacitance, load_resistance, supply_prefix, supply_swing
from .receiver import supply_gate_drive

TEST_PULSE = 20e-9  # s, the long HI pulse of the switching bench
MAX_STAGES = 200


@dataclasses.dataclass(frozen=True)
class PulseGenerator:
    pulse_stages: int  # even, so the tap is in phase with the line's input
    hold_stages: int  # odd, so the tap is the inverse that the hold gate takes
    cap_side_um: float


def line_delay(count, logic_one, input_rises=True):
    """Delay of count inverters, each into its MIM, for one edge at the line's input."""
    falls = (count + 1) // 2 if input_rises else count // 2
    return falls * logic_one["stage_fall"] + (count - falls) * logic_one["stage_rise"]


def receiver_time(t_ls, t_f, t_latch):
    """t_LS + t_f + t_latch: how long a pulse must last for the latch to take it."""
    return t_ls + t_f + t_latch


def rising_blanking(slew, r_load, c_drag, v_block, vboot):
    """Longest blanking by a rising HS ramp: the slowest ramp whose drag SR R_L C reaches V_b lasts vboot / SR.
    None of the ramps up to slew blocks when slew R_L C stays under V_b."""
    if slew * r_load * c_drag < v_block:
        return 0.0
    return vboot * r_load * c_drag / v_block


def falling_blanking(slew, r_load, c_drag, swing, v_sw, vboot):
    """Longest blanking by a falling HS ramp, which lifts both D nodes by SR R_L C, so that a pulse's drop
    can't reach V_sw while SR > (dV - V_sw) / (R_L C)."""
    if swing <= v_sw:
        raise SizingError(f"a swing of {swing:.3g} V never reaches the switching depth {v_sw:.3g} V")
    if slew * r_load * c_drag < swing - v_sw:
        return 0.0
    return vboot * r_load * c_drag / (swing - v_sw)


def blanked_width(t_ls, t_f, t_latch, blanking):
    """Pulse width that a set or reset needs when a ramp starts just before the filter completes: the blanking,
    then a fresh t_f + t_latch."""
    if blanking <= 0:
        return receiver_time(t_ls, t_f, t_latch)
    return t_ls + t_f + blanking + t_f + t_latch


def recovery_time(r_load, c_drain, swing, v_block):
    """D's return from HB - dV to the blocking depth once its pulse ends, through R_L."""
    if swing <= v_block:
        return 0.0
    return r_load * c_drain * math.log(swing / v_block)


def pulse_width_needed(margin, t_ls, t_f, t_latch, blanking):
    """Tp: the margin over t_LS + t_f + t_latch, and at least the width that the longer blanking asks."""
    return max(margin * receiver_time(t_ls, t_f, t_latch), blanked_width(t_ls, t_f, t_latch, blanking))


def pulse_stages(needed, logic):
    """Least even count whose delay meets the needed Tp at every corner."""
    for count in range(2, MAX_STAGES + 1, 2):
        if all(line_delay(count, logic[name]) >= needed[name] for name in needed):
            return count
    short = max(needed, key=lambda name: needed[name] - line_delay(MAX_STAGES, logic[name]))
    raise SizingError(f"no delay line of up to {MAX_STAGES} stages gives Tp of {needed[short] * 1e9:.3g} ns at {short}")


def hold_stages(count_pulse, recovery, margin, logic):
    """Least odd count whose T_min, of a high and of a low level, exceeds Tp by the margin over the recovery at
    every corner."""
    if count_pulse % 2:
        raise SizingError(f"a pulse line of {count_pulse} stages is odd, so its tap is not in phase with its input")

    def shortfall(count, name):
        held = min(line_delay(count, logic[name]), line_delay(count, logic[name], input_rises=False))
        return line_delay(count_pulse, logic[name]) + margin * recovery[name] - held

    for count in range(count_pulse + 1, MAX_STAGES + 1, 2):
        if all(shortfall(count, name) <= 0 for name in recovery):
            return count
    short = max(recovery, key=lambda name: shortfall(MAX_STAGES - 1, name))
    raise SizingError(f"no hold line of up to {MAX_STAGES} stages outlasts Tp and the D node's recovery at {short}")


def held_widths(count, logic_one):
    """T_min of a high and of a low level: the hold line, then the hold gate's edge."""
    return (line_delay(count, logic_one) + logic_one["hold_fall"],
            line_delay(count, logic_one, input_rises=False) + logic_one["hold_rise"])


def set_width(count, logic_one):
    """Tp as SET's width: the pulse line, less the edge gate's turn-on, plus its turn-off."""
    return line_delay(count, logic_one) + logic_one["set_fall"] - logic_one["set_rise"]


def point_name(name, supply):
    """A corner at a supply, as the sizing names it."""
    return name if supply == "nominal" else f"{name}, low supply"


def corner_terms(config, parts, facts_one, receiver_facts_one, predicted_one, logic_one, vdd, supply):
    """The receiver's figures at one corner and supply that the pulse width must cover: the slower of a set and a
    reset, with the wiring allowance on every floating net and SET's edge as the edge gates give it."""
    shifter = parts[0]
    seen, vboot = at_supply(receiver_facts_one, supply), supply_swing(config, supply)
    set_edge = max(logic_one["set_edge"], logic_one["rst_edge"])
    sized = receiver.figures(config, parts, facts_one, receiver_facts_one, supply, vdd, set_edge, config.pulse.wiring)
    r_load = load_resistance(shifter.res_l_um, seen)
    # the recovery and the drag take D's own wiring, as the level shifter's sizing does; the allowance above covers
    # the stage times that Tp must outlast
    c_drain = drain_capacitance(config, shifter.res_l_um, shifter.follower_w_um, facts_one, seen, config.receiver.wire_c)
    c_drag = ground_capacitance(config, shifter.res_l_um, facts_one, seen, config.receiver.wire_c)
    prefix = supply_prefix(supply)
    swings = [predicted_one[f"{prefix}swing_hs{hs:g}"] for hs in (0.0, vboot)]
    v_block, v_sw = seen["v_block"], seen["v_accept"]
    slew = config.receiver.slew
    return {
        "t_ls": max(sized["t_ls_hs0"], sized[f"t_ls_hs{vboot:g}"]),
        "t_f": max(sized["t_f"], sized["t_f_reset"]),
        "t_latch": max(sized["t_latch"], sized["t_latch_reset"]),
        "blank_rise": rising_blanking(slew, r_load, c_drag, v_block, vboot),
        "blank_fall": falling_blanking(slew, r_load, c_drag, min(swings), v_sw, vboot),
        "recovery": recovery_time(r_load, c_drain, max(swings), v_block),
    }


def size(config, parts, facts, receiver_facts, receiver_predicted, logic):
    """The pulse and hold lines over every corner at both supplies. facts and logic are {supply: {corner: facts}}."""
    terms, lines = {}, {}
    for corner in config.corners:
        for supply in SUPPLIES:
            point = point_name(corner.name, supply)
            lines[point] = logic_at_supply(logic[corner.name], supply)
            terms[point] = corner_terms(config, parts, facts[supply][corner.name], receiver_facts[corner.name],
                                        receiver_predicted[corner.name], lines[point],
                                        supply_gate_drive(config, corner, supply), supply)
    needed = {point: pulse_width_needed(config.pulse.margin, one["t_ls"], one["t_f"], one["t_latch"],
                                        max(one["blank_rise"], one["blank_fall"])) for point, one in terms.items()}
    count_pulse = pulse_stages(needed, lines)
    count_hold = hold_stages(count_pulse, {point: one["recovery"] for point, one in terms.items()},
                             config.pulse.recovery_margin, lines)

    # the 20 ns pulse must end after its set has recovered, with the pulse row's error to spare, and must not be
    # stretched; a held width of up to the pulse itself stretches nothing
    room = TEST_PULSE - config.pulse_error_limit
    for point, one in terms.items():
        t_p, t_min = set_width(count_pulse, lines[point]), max(held_widths(count_hold, lines[point]))
        if t_p + one["recovery"] > room:
            raise SizingError(f"at {point} Tp {t_p * 1e9:.3g} ns and the recovery {one['recovery'] * 1e9:.3g} ns "
                              f"pass {room * 1e9:.3g} ns")
        if t_min > TEST_PULSE or t_min > 0.5 / config.freq:
            raise SizingError(f"at {point} T_min {t_min * 1e9:.3g} ns passes {TEST_PULSE * 1e9:.3g} ns or half a "
                              "period")
    return PulseGenerator(count_pulse, count_hold, config.pulse.stage_cap_side_um), terms


def predict(generator, terms_one, logic_one):
    """Tp (SET's width), T_min (the held width of a short HI pulse), and the front end's delays at one corner and
    supply."""
    t_p = line_delay(generator.pulse_stages, logic_one)
    high, low = held_widths(generator.hold_stages, logic_one)
    return {
        "tp": set_width(generator.pulse_stages, logic_one),
        "t_min": high,
        "t_min_low": low,
        "tp_ratio": t_p / receiver_time(terms_one["t_ls"], terms_one["t_f"], terms_one["t_latch"]),
        "front_on": logic_one["hold_rise"] + logic_one["set_rise"],
        "front_off": logic_one["hold_fall"] + logic_one["rst_rise"],
    } | terms_one
