"""The floating HO buffer, a tapered chain of g5v0d10v5 inverters between HB and HS that drives cload."""

import dataclasses
import math

MIN_W_UM = 0.42  # least g5v0d10v5 width
GRID_UM = 0.01  # finger widths sit on this grid so that m x W stays exact in LVS
K_SLOPE = 0.25  # input edge share of the output edge
ITERATIONS = 4  # sizings of the chain
K_DELAY = 0.5  # weight of half the input edge in a stage delay


class SizingError(Exception):
    """Sizes that the equations can't give."""


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    input: str
    output: str
    wn_um: float  # finger width x count
    wp_um: float
    wf_n_um: float
    nf_n: int
    wf_p_um: float
    nf_p: int


def width_ratio(facts):
    """W_p / W_n for equal edges, from the corner with the weakest rise."""
    weakest = min(facts.values(), key=lambda one: one["i_rise_1090"])
    return weakest["i_fall_1090"] / weakest["i_rise_1090"]


def input_capacitance(wn_um, wp_um, facts):
    """Gate capacitance of an inverter, in F."""
    return wn_um * facts["cg_n"] + wp_um * facts["cg_p"]


def self_capacitance(wn_um, wp_um, facts):
    """Drain capacitance at an inverter's output, in F."""
    return wn_um * facts["cd_n"] + wp_um * facts["cd_p"]


def step_edge_target(edge_limit, margin, input_edge):
    """Step-response edge that the final stage is sized for, in s."""
    target = edge_limit / margin - K_SLOPE * input_edge
    if target <= 0:
        raise SizingError(f"the input edge {input_edge * 1e9:.3g} ns leaves no time for the output edge")
    return target


def final_pfet_width(cload, swing, t_step, beta, facts):
    """Final-stage W_p in um, from the rise at the corner that needs the widest."""
    def at(one):
        per_um = 0.8 * swing / (t_step * one["i_rise_1090"])  # um of W_p per F of load
        own = one["cd_p"] + one["cd_n"] / beta  # F of own drains per um of W_p, with W_n = W_p / beta
        if per_um * own >= 1:
            raise SizingError("the final stage's own drain charge alone misses the edge target")
        return per_um * cload / (1 - per_um * own)
    return max(at(one) for one in facts.values())


def final_nfet_width(cload, swing, t_step, wp_um, facts):
    """Final-stage W_n in um, from the fall at the corner that needs the widest."""
    def at(one):
        per_um = 0.8 * swing / (t_step * one["i_fall_1090"])
        own = one["cd_n"]
        if per_um * own >= 1:
            raise SizingError("the final stage's own drain charge alone misses the edge target")
        return per_um * (cload + wp_um * one["cd_p"]) / (1 - per_um * own)
    return max(at(one) for one in facts.values())


def path_effort(c_final_in, c_first_in):
    """Electrical effort F of the taper, final-stage input over first-stage input."""
    if c_first_in <= 0:
        raise SizingError("the first stage has no input capacitance")
    return c_final_in / c_first_in


def stage_count(effort):
    """Taper stage count N, the odd integer of at least 1 nearest ln F / ln 4."""
    if not effort > 0:
        raise SizingError(f"path effort {effort!r} is not positive")
    ideal = math.log(effort) / math.log(4)

    # odd N, so that OUT follows IN
    odd = [n for n in range(1, 2 * int(max(ideal, 0)) + 4, 2)]
    return min(odd, key=lambda n: (abs(n - ideal), n))


def stage_effort(effort, count):
    """f = F^(1/N)."""
    return effort ** (1.0 / count)


def fingers(width_um, finger_max_um):
    """Finger width and count of a device, the fewest fingers no wider than finger_max_um."""
    if finger_max_um < MIN_W_UM:
        raise SizingError(f"finger_max {finger_max_um:g} um is under the least device width {MIN_W_UM:g} um")
    if width_um < MIN_W_UM:
        width_um = MIN_W_UM
    count = math.ceil(width_um / finger_max_um - 1e-9)
    finger = max(MIN_W_UM, round(width_um / count / GRID_UM) * GRID_UM)
    return round(finger, 2), count


def chain_of(config, facts, t_step):
    """Chain from first to final stage, the final stage sized for a step edge of t_step."""
    beta = width_ratio(facts)
    typical = facts[config.corners[0].name]  # first corner taken as typical
    wn1 = config.first_wn_um

    # final stage
    wp_final = final_pfet_width(config.cload, config.vboot, t_step, beta, facts)
    wn_final = final_nfet_width(config.cload, config.vboot, t_step, wp_final, facts)

    # taper
    c_first = input_capacitance(wn1, beta * wn1, typical)
    c_final = input_capacitance(wn_final, wp_final, typical)
    effort = path_effort(c_final, c_first)
    count = stage_count(effort)
    f = stage_effort(effort, count)
    widths = [(wn1 * f ** k, beta * wn1 * f ** k) for k in range(count)] + [(wn_final, wp_final)]

    # fingers and nets
    chain, total = [], len(widths)
    for k, (wn, wp) in enumerate(widths, 1):
        wf_n, nf_n = fingers(wn, config.finger_max_um)
        wf_p, nf_p = fingers(wp, config.finger_max_um)
        chain.append(Stage(f"s{k}", "IN" if k == 1 else f"n{k - 1}", "OUT" if k == total else f"n{k}",
                           round(wf_n * nf_n, 4), round(wf_p * nf_p, 4), wf_n, nf_n, wf_p, nf_p))
    return chain


def final_input_edge(chain, cload, swing, input_edge, facts):
    """Slower 10-90 % edge into the final stage at one corner, in s."""
    if len(chain) < 2:
        return input_edge
    return max(stage_edges(chain, cload, swing, input_edge, facts, in_rises)[-2][1] for in_rises in (True, False))


def stages(config, facts):
    """Sized chain for a configuration and the facts of every corner."""
    # final input edge from the sizing before, a step at first
    t_final_in = 0.0
    for _ in range(ITERATIONS):
        chain = chain_of(config, facts, step_edge_target(config.edge_limit, config.edge_margin, t_final_in))
        t_final_in = max(final_input_edge(chain, config.cload, config.vboot, config.input_edge, one)
                         for one in facts.values())
    return chain


def loads(chain, cload, facts):
    """Capacitance that each stage drives at one corner, in F."""
    found = []
    for k, stage in enumerate(chain):
        outside = cload if k == len(chain) - 1 else input_capacitance(chain[k + 1].wn_um, chain[k + 1].wp_um, facts)
        found.append(outside + self_capacitance(stage.wn_um, stage.wp_um, facts))
    return found


def stage_step(stage, load, swing, facts, output_rises):
    """50 % delay and 10-90 % edge of one stage's step response, in s."""
    if output_rises:
        return (0.5 * swing * load / (stage.wp_um * facts["i_rise_50"]),
                0.8 * swing * load / (stage.wp_um * facts["i_rise_1090"]))
    return (0.5 * swing * load / (stage.wn_um * facts["i_fall_50"]),
            0.8 * swing * load / (stage.wn_um * facts["i_fall_1090"]))


def stage_edges(chain, cload, swing, input_edge, facts, in_rises):
    """50 % delay and 10-90 % output edge of each stage in turn at one corner, in s."""
    found, t_in, rising = [], input_edge, in_rises
    for stage, load in zip(chain, loads(chain, cload, facts)):
        step, t_out = stage_step(stage, load, swing, facts, output_rises=not rising)
        found.append((step + K_DELAY * 0.5 * t_in, t_out + K_SLOPE * t_in))
        t_in, rising = found[-1][1], not rising
    return found


def predict(chain, cload, swing, input_edge, facts):
    """Predicted delay_on, delay_off, rise and fall of OUT at one corner, in s."""
    found = {}
    for in_rises, delay_name, edge_name in ((True, "delay_on", "rise"), (False, "delay_off", "fall")):
        walk = stage_edges(chain, cload, swing, input_edge, facts, in_rises)
        found[delay_name], found[edge_name] = sum(delay for delay, _ in walk), walk[-1][1]
    return found
