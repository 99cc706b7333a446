"""The floating receiver's stage times from SET or RST to HO at one corner and supply."""

from ..facts.receiver import at_supply
from . import buffer
from .filter import filter_delay, filter_resistance, pull_up_resistance, side_time_constants
from .gate import output_edge, ramp_time
from .latch import q_capacitance, qb_capacitance, reset_delay, set_delay
from .level_shift import (accepting_capacitance, drain_capacitance, level_shift_delay, load_resistance, settled_swing,
                          supply_swing)

# benches/receiver.sp ramps SET and RST from 0 to VDD in 0.2 ns, a 10-90 % edge of 0.16 ns
BENCH_EDGE = 0.16e-9


def supply_gate_drive(config, corner, supply):
    """VDD at a supply, the level-shift pair's gate drive."""
    return {"nominal": corner.vdd, "low": config.vdd_low}[supply]


def figures(config, parts, facts_one, receiver_facts_one, supply, vdd, set_edge, wire):
    """t_LS at both HS values, t_f, t_latch and the HO buffer behind them, for a set (on) and a reset (off).

    facts_one are the buffer's device facts at the supply's swing, set_edge the 10-90 % edge of SET and RST at the
    pair's gate, and wire the wiring on each floating net (0 for the schematic)."""
    shifter, filter_, latch_, chain = parts
    seen, vboot = at_supply(receiver_facts_one, supply), supply_swing(config, supply)
    shifter_sizes = (shifter.pair_w_um, shifter.pair_l_um, shifter.follower_w_um)
    r_load = load_resistance(shifter.res_l_um, seen)
    c_drain = drain_capacitance(config, shifter.res_l_um, shifter.follower_w_um, facts_one, seen, wire)
    c_ok = accepting_capacitance(config, filter_.res_l_um, facts_one, seen, wire)
    r_f = filter_resistance(filter_.res_l_um, seen)
    found = {}
    for hs in (0.0, vboot):
        found[f"t_ls_hs{hs:g}"] = level_shift_delay(seen, shifter_sizes, r_load, c_drain, hs, vboot, vdd,
                                                    ramp_time(set_edge), c_ok, r_f)

    # filter, with the accepting NOR's pull-up at the settled D in series with R_f
    d_above_hs = vboot - settled_swing(seen, shifter_sizes, r_load, 0.0, vboot)
    r_up = pull_up_resistance(seen, d_above_hs, vboot)
    tau_set, tau_reset = side_time_constants(config, filter_, latch_, facts_one, seen, r_up, wire)
    found["t_f"], found["t_f_reset"] = filter_delay(tau_set), filter_delay(tau_reset)

    # latch, and the HO buffer driven by Q's edge
    c_qb = qb_capacitance(latch_, facts_one, wire)
    found["t_latch"], rising = set_delay(seen, vboot, tau_set, c_qb, q_capacitance(latch_, chain[0], facts_one, wire,
                                                                                    True))
    found["t_latch_reset"], falling = reset_delay(seen, vboot, tau_reset, q_capacitance(latch_, chain[0], facts_one,
                                                                                         wire, False))
    found["q_rise"], found["q_fall"] = output_edge(rising, vboot), output_edge(falling, vboot)
    on = buffer.predict(chain, config.cload, vboot, found["q_rise"], facts_one)
    off = buffer.predict(chain, config.cload, vboot, found["q_fall"], facts_one)
    found |= {"buffer_on": on["delay_on"], "buffer_off": off["delay_off"], "rise": on["rise"], "fall": off["fall"]}
    for hs in (0.0, vboot):
        t_ls = found[f"t_ls_hs{hs:g}"]
        found[f"delay_on_hs{hs:g}"] = t_ls + found["t_f"] + found["t_latch"] + found["buffer_on"]
        found[f"delay_off_hs{hs:g}"] = t_ls + found["t_f_reset"] + found["t_latch_reset"] + found["buffer_off"]
    return found
