"""The low side: LI through the high side's input stage, copies of the edge gates, a static level-up to VCC, and
copies of the receiver's slow stages into an LO buffer equal to the HO buffer. It holds no state."""

import dataclasses
import math

from ..facts.receiver import at_supply, supplies
from .buffer import SizingError
from .filter import filter_delay, filter_node_capacitance, filter_resistance, pull_up_resistance
from .latch import q_capacitance, qb_capacitance, set_delay
from .level_shift import SUPPLIES, drain_capacitance, load_resistance, pair_current, supply_swing

# the level-up's cross-coupled pfets lose to its pull-downs by this much at the weakest gate drive
CONTENTION_RATIO = 3.0
PULL_UP_W_UM = 0.42
LENGTH_GRID_UM = 0.1
TRIM_GRID_UM = 0.5
TRIM_SHARE_MAX = 0.5  # of the R_f copy
CENTRING_PASSES = 2  # block runs, each with the line of the pass before
DRIVER_WN_UM = 1.0  # inverter into the R_L copy
DRIVER_WP_UM = 2.5
# absent-VDD detector: an nfet on VDD against series long pfets from VCC, and the hold nfet on the output
DETECT_N = (0.42, 0.5)
DETECT_LOAD = (0.42, 4.0, 15)  # five 4 um devices for each 20 um of channel, as the latch's UV_LOAD
HOLD_N = (0.42, 0.5)


@dataclasses.dataclass(frozen=True)
class LowSide:
    shift_w_um: float  # level-up pull-downs, equal to the pair
    shift_l_um: float
    pull_up_w_um: float  # level-up cross-coupled pfets
    pull_up_l_um: float
    driver_wn_um: float
    driver_wp_um: float
    res_l_um: float  # R_L copy
    filter_res_l_um: float  # R_f copy, less the trim
    trim_um: float  # taken off the R_f copy to centre the line
    cf_side_um: float  # C_f copy
    latch_wn_um: float  # latch gate copies
    latch_wp_um: float


def pull_up_current_max(pull_down_current, ratio):
    """Largest pfet current of the level-up that its pull-down still overcomes by ratio."""
    return pull_down_current / ratio


def pull_up_length(pull_down_current, pfet_current_per_um, l_um, ratio):
    """Length of a least-width pfet whose current, pfet_current_per_um at l_um scaled as 1 / L, stays under the
    pull-down's share."""
    if not pull_down_current > 0:
        raise SizingError(f"the level-up's pull-down drives {pull_down_current!r} A")
    if not pfet_current_per_um > 0:
        raise SizingError(f"the level-up's pfet drives {pfet_current_per_um!r} A/um")
    length = l_um * PULL_UP_W_UM * pfet_current_per_um / pull_up_current_max(pull_down_current, ratio)
    return max(l_um, math.ceil(round(length / LENGTH_GRID_UM, 6)) * LENGTH_GRID_UM)


def contention(config, shifter, receiver_facts, facts):
    """[(pull-down current, pfet current per um)] at every corner and supply: the pair copy at the logic's gate drive
    with half of VCC across it, and the buffer's pfet. facts are the buffer's device facts {supply: {corner: facts}}."""
    return [(shifter.pair_w_um * pair_current(at_supply(receiver_facts[name], supply), shifter.pair_l_um,
                                              0.5 * supply_swing(config, supply)),
             facts[supply][name]["i_rise_50"])
            for name in receiver_facts for supply in SUPPLIES]


def size(config, shifter, filter_, latch_, contention):
    """The copies take the high side's sizes; the level-up's pfets lose to its pull-downs by CONTENTION_RATIO at
    every point of contention [(pull-down current, pfet current per um at the buffer's length)], each pair taken at
    one corner and supply."""
    if not contention:
        raise SizingError("no corner to size the level-up at")
    length = round(max(pull_up_length(down, per_um, config.l_um, CONTENTION_RATIO) for down, per_um in contention), 4)
    return LowSide(shifter.pair_w_um, shifter.pair_l_um, PULL_UP_W_UM, length, DRIVER_WN_UM, DRIVER_WP_UM,
                   shifter.res_l_um, filter_.res_l_um, 0.0, filter_.cf_side_um, latch_.wn_um, latch_.wp_um)


def centre(delay_hs0, delay_hs5):
    """The line's target at one corner, supply and edge: midway between HO's delays at the two HS values."""
    return 0.5 * (delay_hs0 + delay_hs5)


def trim_sensitivity(receiver_facts_one, c_filter):
    """Delay taken off the line per um taken off the R_f copy: ln 2 times the sheet resistance per um times the
    filter node's capacitance."""
    return math.log(2) * receiver_facts_one["rsh_per_um"] * c_filter


def centring_errors(points, trim_um):
    """Line less centre at every point once trim_um is taken off R_f's copy. Each point holds the simulated line,
    the trim it was simulated with, its centre and the trim's sensitivity."""
    return [point["line"] - point["trim_per_um"] * (trim_um - point["trim_um"]) - point["centre"] for point in points]


def missed_runs(simulated):
    """[(corner, run)] of the block runs in which an edge never came."""
    return [(corner, run) for corner, runs in simulated.items() for run, figures in runs.items() if figures["missed"]]


def centring_points(config, shifter, filter_, latch_, low, facts, receiver_facts, simulated):
    """The points of centring_errors at every corner, supply and edge, from the block simulated with the line low,
    leaving out a corner and supply where either HS run missed an edge. facts are the buffer's device facts
    {supply: {corner: facts}}."""
    points = []
    for corner in config.corners:
        one = receiver_facts[corner.name]
        c_filter = filter_node_capacitance(config, filter_, latch_, facts["nominal"][corner.name], one)
        for supply, _, swing in supplies(corner, config):
            seen, runs = at_supply(one, supply), simulated[corner.name]
            low_point, high_point = runs[f"{supply}_hs0"], runs[f"{supply}_hs{swing:g}"]
            if low_point["missed"] or high_point["missed"]:
                continue
            for edge in ("on", "off"):
                points.append({"corner": corner.name, "supply": supply, "edge": edge, "line": low_point[f"lo_{edge}"],
                               "centre": centre(low_point[f"ho_{edge}"], high_point[f"ho_{edge}"]),
                               "trim_um": low.trim_um, "trim_per_um": trim_sensitivity(seen, c_filter)})
    return points


def largest_error(points, trim_um):
    if not points:
        raise SizingError("no point to centre the line at")
    return max(abs(error) for error in centring_errors(points, trim_um))


def trim_length(points, most_um):
    """The trim on a TRIM_GRID_UM grid up to most_um whose largest centring error is least; the shorter of two
    equal ones."""
    if not points:
        raise SizingError("no point to centre the line at")
    trims = [round(k * TRIM_GRID_UM, 4) for k in range(math.floor(round(most_um / TRIM_GRID_UM, 6)) + 1)]
    return min(trims, key=lambda trim: (round(largest_error(points, trim), 15), trim))


def centre_line(config, shifter, filter_, latch_, untrimmed, facts, receiver_facts, run_block):
    """The line after CENTRING_PASSES runs of the block, each with the line of the pass before, because the trim's
    sensitivity is a model. run_block(low) gives the block's facts {corner: {run: figures}} with that line. Returns
    the line, the last block facts and the largest centring error (untrimmed, in the last pass's run, and predicted),
    each None where no run gave every edge, in which case the line stays untrimmed."""
    low, untrimmed_errors = untrimmed, None
    for _ in range(CENTRING_PASSES):
        simulated = run_block(low)
        points = centring_points(config, shifter, filter_, latch_, low, facts, receiver_facts, simulated)
        if low is untrimmed:
            untrimmed_errors = [point["line"] - point["centre"] for point in points]
        trim = trim_length(points, TRIM_SHARE_MAX * filter_.res_l_um) if points else 0.0
        last_errors = centring_errors(points, low.trim_um)
        low = centred(low, trim)
    errors = {"untrimmed": untrimmed_errors, "last_simulated": last_errors,
              "predicted": centring_errors(points, low.trim_um)}
    return low, simulated, {key: max(values, key=abs) if values else None for key, values in errors.items()}


def centred(low, trim_um):
    """The line with trim_um, in place of its own trim, taken off the R_f copy."""
    return dataclasses.replace(low, filter_res_l_um=round(low.filter_res_l_um + low.trim_um - trim_um, 4),
                               trim_um=trim_um)


def up_capacitance(low, facts_one, l_um):
    """U: the driver's gates, the drains of its pull-down, pull-up and hold nfet, and the other pull-up's gate."""
    return (low.driver_wn_um * facts_one["cg_n"] + low.driver_wp_um * facts_one["cg_p"]
            + (low.shift_w_um + HOLD_N[0]) * facts_one["cd_n"] + low.pull_up_w_um * facts_one["cd_p"]
            + low.pull_up_w_um * facts_one["cg_p"] * low.pull_up_l_um / l_um)


def up_bar_capacitance(low, facts_one, l_um):
    """UB: the drains of its pull-down and pull-up, and the other pull-up's gate."""
    return (low.shift_w_um * facts_one["cd_n"] + low.pull_up_w_um * facts_one["cd_p"]
            + low.pull_up_w_um * facts_one["cg_p"] * low.pull_up_l_um / l_um)


def pull_down_current(low, receiver_facts_one, vcc):
    """A level-up pull-down at the logic's gate drive, halfway down VCC."""
    return low.shift_w_um * pair_current(receiver_facts_one, low.shift_l_um, 0.5 * vcc)


def pull_up_current(low, facts_one, l_um):
    """A level-up pull-up, its current per um at l_um scaled as 1 / L."""
    return low.pull_up_w_um * facts_one["i_rise_50"] * l_um / low.pull_up_l_um


def node_fall_time(c_node, vcc, i_down, i_up):
    """A level-up node from VCC to half VCC, its pull-down against the pull-up still on."""
    if not i_down > i_up:
        raise SizingError(f"the level-up's pull-down ({i_down:.3g} A) does not overcome its pull-up ({i_up:.3g} A)")
    return c_node * 0.5 * vcc / (i_down - i_up)


def node_rise_time(c_node, vcc, i_up):
    """A level-up node from GND to half VCC through its pull-up alone."""
    if not i_up > 0:
        raise SizingError(f"the level-up's pull-up drives {i_up!r} A")
    return c_node * 0.5 * vcc / i_up


def level_up_delays(low, facts_one, receiver_facts_one, vcc, l_um):
    """(on, off): on, UB falls and then U rises through its pull-up; off, U falls against its pull-up."""
    i_down, i_up = pull_down_current(low, receiver_facts_one, vcc), pull_up_current(low, facts_one, l_um)
    c_u, c_ub = up_capacitance(low, facts_one, l_um), up_bar_capacitance(low, facts_one, l_um)
    return (node_fall_time(c_ub, vcc, i_down, i_up) + node_rise_time(c_u, vcc, i_up),
            node_fall_time(c_u, vcc, i_down, i_up))


def line_time_constant(config, shifter, low, facts_one, receiver_facts_one):
    """R_L's copy into the copy of C_D."""
    return (load_resistance(low.res_l_um, receiver_facts_one)
            * drain_capacitance(config, low.res_l_um, shifter.follower_w_um, facts_one, receiver_facts_one, 0.0))


def line_delay_on(tau, vcc, v_accept):
    """DL falls from VCC until the accepting gate's copy sees it v_accept down."""
    return tau * math.log(vcc / (vcc - v_accept))


def line_delay_off(tau, vcc, v_accept):
    """DL rises from GND until it is back within v_accept of VCC."""
    return tau * math.log(vcc / v_accept)


def copy_filter_time_constants(config, filter_, latch_, low, facts_one, receiver_facts_one, vcc):
    """(on, off) of the R_f copy: on, the accepting gate's copy pulls up with DL at GND; off, its nfet pulls down,
    whose resistance is left out."""
    c_node = filter_node_capacitance(config, filter_, latch_, facts_one, receiver_facts_one)
    r_f = filter_resistance(low.filter_res_l_um, receiver_facts_one)
    return (r_f + pull_up_resistance(receiver_facts_one, 0.0, vcc)) * c_node, r_f * c_node


def predict(config, shifter, filter_, latch_, low, chain, facts_one, receiver_facts_one, supply, vcc, high_point):
    """LI to LO at one corner and supply, in s, term by term. high_point is the high side's prediction at that point
    (pulse_predicted), whose front end and HO buffer the low side copies; VCC equals HB - HS at each supply."""
    seen = at_supply(receiver_facts_one, supply)
    up_on, up_off = level_up_delays(low, facts_one, seen, vcc, config.l_um)
    tau = line_time_constant(config, shifter, low, facts_one, seen)
    tau_on, tau_off = copy_filter_time_constants(config, filter_, latch_, low, facts_one, seen, vcc)
    c_qb = qb_capacitance(latch_, facts_one, 0.0)
    latch_on, _ = set_delay(seen, vcc, tau_on, c_qb, q_capacitance(latch_, chain[0], facts_one, 0.0, True))
    latch_off, _ = set_delay(seen, vcc, tau_off, c_qb, q_capacitance(latch_, chain[0], facts_one, 0.0, False))
    terms = {"front_on": high_point["front_on"], "front_off": high_point["front_off"], "up_on": up_on,
             "up_off": up_off, "line_on": line_delay_on(tau, vcc, seen["v_accept"]),
             "line_off": line_delay_off(tau, vcc, seen["v_accept"]), "filter_on": filter_delay(tau_on),
             "filter_off": filter_delay(tau_off), "latch_on": latch_on, "latch_off": latch_off,
             "buffer_on": high_point["receiver_buffer_on"], "buffer_off": high_point["receiver_buffer_off"]}
    return terms | {
        "delay_on": sum(terms[f"{name}_on"] for name in STAGES), "delay_off": sum(terms[f"{name}_off"] for name in STAGES),
        "rise": high_point["receiver_rise"], "fall": high_point["receiver_fall"]}


STAGES = ("front", "up", "line", "filter", "latch", "buffer")
