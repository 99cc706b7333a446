"""The floating HO buffer: a tapered chain of g5v0d10v5 inverters between HB and HS that drives cload.

Design note (architecture section 4, Buffer; design review R2 and R3), one function per equation:

    final stage   W_p >= 0.8 vboot (cload + C_self) / (t_step I_p'),  t_step = t_edge / margin - k_slope t_in
                  W_n the same from the fall, each at the corner that needs the widest device;
                  t_in is the taper's slowest edge into the final stage, so the chain is sized again
                  with the t_in of the sizing before (ITERATIONS times, from t_in = 0)
    taper         F = C_final_in / C_first_in,  N the odd integer >= 1 nearest ln F / ln 4,  f = F^(1/N)
                  (N taper stages and the final stage make N + 1 inversions: an even count, so OUT follows IN)
    prediction    each stage's 50 % delay 0.5 vboot C_load / (W I_50') plus half the input's 10-90 % edge
                  times k_delay; the 10-90 % edge 0.8 vboot C_load / (W I') plus k_slope times the input's edge

I' is the current averaged over the 10-90 % output swing and I_50' over the first half of the swing
(predriver.devices); C_load is the next stage's gate charge per volt plus the stage's own drain charge.
"""

import dataclasses
import math

MIN_W_UM = 0.42  # least width of a g5v0d10v5 device (the kit's models and difftap rules)
GRID_UM = 0.01  # finger widths are written on this grid, so that m x W is exact in LVS
K_SLOPE = 0.25  # share of the input's 10-90 % edge that adds to the output's (input-slope term)
ITERATIONS = 4  # sizings of the chain, each with the final input edge of the one before
K_DELAY = 0.5  # share of the input's 10-90 % edge that adds to a stage's 50 % delay


class SizingError(Exception):
    """A sizing that the equations can't give."""


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    input: str
    output: str
    wn_um: float  # finger width x finger count
    wp_um: float
    wf_n_um: float
    nf_n: int
    wf_p_um: float
    nf_p: int


def width_ratio(facts):
    """W_p / W_n for equal rise and fall: the n to p current ratio at the weakest corner for the rise."""
    weakest = min(facts.values(), key=lambda one: one["i_rise_1090"])
    return weakest["i_fall_1090"] / weakest["i_rise_1090"]


def input_capacitance(wn_um, wp_um, facts):
    """Gate charge per volt of an inverter, in F."""
    return wn_um * facts["cg_n"] + wp_um * facts["cg_p"]


def self_capacitance(wn_um, wp_um, facts):
    """Drain charge per volt of an inverter's output, in F."""
    return wn_um * facts["cd_n"] + wp_um * facts["cd_p"]


def step_edge_target(edge_limit, margin, input_edge):
    """The step-response edge that the final stage is sized for, in s."""
    target = edge_limit / margin - K_SLOPE * input_edge
    if target <= 0:
        raise SizingError(f"the input edge {input_edge * 1e9:.3g} ns leaves no time for the output edge")
    return target


def final_pfet_width(cload, swing, t_step, beta, facts):
    """W_p of the final stage, in um, at the corner that needs the widest (the rise into cload + C_self)."""
    def at(one):
        per_um = 0.8 * swing / (t_step * one["i_rise_1090"])  # um of W_p per F of load
        own = one["cd_p"] + one["cd_n"] / beta  # F of self load per um of W_p
        if per_um * own >= 1:
            raise SizingError("the final stage's own drain charge alone misses the edge target")
        return per_um * cload / (1 - per_um * own)
    return max(at(one) for one in facts.values())


def final_nfet_width(cload, swing, t_step, wp_um, facts):
    """W_n of the final stage, in um, from the fall at the corner that needs the widest, with W_p fixed."""
    def at(one):
        per_um = 0.8 * swing / (t_step * one["i_fall_1090"])
        own = one["cd_n"]
        if per_um * own >= 1:
            raise SizingError("the final stage's own drain charge alone misses the edge target")
        return per_um * (cload + wp_um * one["cd_p"]) / (1 - per_um * own)
    return max(at(one) for one in facts.values())


def path_effort(c_final_in, c_first_in):
    """F: the electrical effort of the taper from the first stage's input to the final stage's input."""
    if c_first_in <= 0:
        raise SizingError("the first stage has no input capacitance")
    return c_final_in / c_first_in


def stage_count(effort):
    """N: the odd integer >= 1 nearest ln F / ln 4 (N taper stages + the final stage = an even count)."""
    if not effort > 0:
        raise SizingError(f"path effort {effort!r} is not positive")
    ideal = math.log(effort) / math.log(4)
    odd = [n for n in range(1, 2 * int(max(ideal, 0)) + 4, 2)]
    return min(odd, key=lambda n: (abs(n - ideal), n))


def stage_effort(effort, count):
    """f = F^(1/N)."""
    return effort ** (1.0 / count)


def fingers(width_um, finger_max_um):
    """(finger width, finger count) of a device: the fewest fingers no wider than finger_max_um."""
    if finger_max_um < MIN_W_UM:
        raise SizingError(f"finger_max {finger_max_um:g} um is under the least device width {MIN_W_UM:g} um")
    if width_um < MIN_W_UM:
        width_um = MIN_W_UM
    count = math.ceil(width_um / finger_max_um - 1e-9)
    finger = max(MIN_W_UM, round(width_um / count / GRID_UM) * GRID_UM)
    return round(finger, 2), count


def chain_of(config, facts, t_step):
    """The whole chain, first stage to final stage, with the final stage sized for a step edge of t_step."""
    beta = width_ratio(facts)
    typical = facts[config.corners[0].name]
    wn1 = config.first_wn_um
    c_first = input_capacitance(wn1, beta * wn1, typical)
    wp_final = final_pfet_width(config.cload, config.vboot, t_step, beta, facts)
    wn_final = final_nfet_width(config.cload, config.vboot, t_step, wp_final, facts)
    c_final = input_capacitance(wn_final, wp_final, typical)
    effort = path_effort(c_final, c_first)
    count = stage_count(effort)
    f = stage_effort(effort, count)
    widths = [(wn1 * f ** k, beta * wn1 * f ** k) for k in range(count)] + [(wn_final, wp_final)]
    chain, total = [], len(widths)
    for k, (wn, wp) in enumerate(widths, 1):
        wf_n, nf_n = fingers(wn, config.finger_max_um)
        wf_p, nf_p = fingers(wp, config.finger_max_um)
        chain.append(Stage(f"s{k}", "IN" if k == 1 else f"n{k - 1}", "OUT" if k == total else f"n{k}",
                           round(wf_n * nf_n, 4), round(wf_p * nf_p, 4), wf_n, nf_n, wf_p, nf_p))
    return chain


def final_input_edge(chain, cload, swing, input_edge, facts):
    """The slower of the two 10-90 % edges at the final stage's input at one corner, in s: the taper's last edge."""
    if len(chain) < 2:
        return input_edge
    return max(stage_edges(chain, cload, swing, input_edge, facts, in_rises)[-2][1] for in_rises in (True, False))


def stages(config, facts):
    """The chain from the configuration and the facts of every corner.

    The final stage's step edge is the edge limit over the margin less the input-slope term of its input edge,
    which the taper before it sets: the chain is sized again with the slowest final input edge over all corners,
    a fixed number of times (ITERATIONS), starting from a step input.
    """
    t_final_in = 0.0
    for _ in range(ITERATIONS):
        chain = chain_of(config, facts, step_edge_target(config.edge_limit, config.edge_margin, t_final_in))
        t_final_in = max(final_input_edge(chain, config.cload, config.vboot, config.input_edge, one)
                         for one in facts.values())
    return chain


def loads(chain, cload, facts):
    """The capacitance each stage drives at one corner, in F: the next stage's gates (or cload) and its own drains."""
    found = []
    for k, stage in enumerate(chain):
        outside = cload if k == len(chain) - 1 else input_capacitance(chain[k + 1].wn_um, chain[k + 1].wp_um, facts)
        found.append(outside + self_capacitance(stage.wn_um, stage.wp_um, facts))
    return found


def stage_step(stage, load, swing, facts, output_rises):
    """(50 % delay, 10-90 % edge) of one stage's step response into its load, in s."""
    if output_rises:
        return (0.5 * swing * load / (stage.wp_um * facts["i_rise_50"]),
                0.8 * swing * load / (stage.wp_um * facts["i_rise_1090"]))
    return (0.5 * swing * load / (stage.wn_um * facts["i_fall_50"]),
            0.8 * swing * load / (stage.wn_um * facts["i_fall_1090"]))


def stage_edges(chain, cload, swing, input_edge, facts, in_rises):
    """[(50 % delay, 10-90 % output edge)] of each stage in turn at one corner, in s, for IN rising (in_rises) or
    falling: each stage's step response plus the input-slope terms of the edge that drives it."""
    found, t_in, rising = [], input_edge, in_rises
    for stage, load in zip(chain, loads(chain, cload, facts)):
        step, t_out = stage_step(stage, load, swing, facts, output_rises=not rising)
        found.append((step + K_DELAY * 0.5 * t_in, t_out + K_SLOPE * t_in))
        t_in, rising = found[-1][1], not rising
    return found


def predict(chain, cload, swing, input_edge, facts):
    """Predicted delays (IN rising to OUT rising: delay_on; falling: delay_off) and OUT's 10-90 % rise and
    fall at one corner, in s. input_edge is IN's 10-90 % edge."""
    found = {}
    for in_rises, delay_name, edge_name in ((True, "delay_on", "rise"), (False, "delay_off", "fall")):
        walk = stage_edges(chain, cload, swing, input_edge, facts, in_rises)
        found[delay_name], found[edge_name] = sum(delay for delay, _ in walk), walk[-1][1]
    return found
