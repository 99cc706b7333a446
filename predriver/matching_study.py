"""The matching study: each term of HO's delay less LO's, predicted at every corner, supply and HS, beside the
switching bench on the schematic, into doc/NAME/matching_study.md."""

import json
import sys
from pathlib import Path

from . import netlist, simulate
from .sizing.pulse import point_name

FIGURES = ("ho_delay_on_ns", "ho_delay_off_ns", "lo_delay_on_ns", "lo_delay_off_ns", "skew_on_ns", "skew_off_ns")
LIMIT_NS = 3.0
SUM_TOLERANCE_NS = 0.005
# (name, high side's term at an edge, low side's term at that edge); the front end and the buffer copy exactly
TERMS = (
    ("level-up", lambda high, hs, edge: 0.0, lambda low, edge: low[f"up_{edge}"]),
    ("D node", lambda high, hs, edge: high[f"receiver_t_ls_hs{hs:g}"], lambda low, edge: low[f"line_{edge}"]),
    ("filter", lambda high, hs, edge: high["receiver_t_f" if edge == "on" else "receiver_t_f_reset"],
     lambda low, edge: low[f"filter_{edge}"]),
    ("latch", lambda high, hs, edge: high["receiver_t_latch" if edge == "on" else "receiver_t_latch_reset"],
     lambda low, edge: low[f"latch_{edge}"]),
)


# stage outputs crossed at half swing on each edge, (name, node, level, sense); HB - HS or VCC is "h" or "l"
HIGH_STAGES = {"on": (("front", "v(xdut.xhi.set)", "vdd", "rise"),
                      ("D node", "v(xdut.xhi.xrx.xpf.oks) - v(hs)", "h", "rise"),
                      ("filter", "v(xdut.xhi.xrx.s) - v(hs)", "h", "rise"),
                      ("latch", "v(xdut.xhi.xrx.q) - v(hs)", "h", "rise"),
                      ("buffer", "v(ho) - v(hs)", "h", "rise")),
               "off": (("front", "v(xdut.xhi.rst)", "vdd", "rise"),
                       ("D node", "v(xdut.xhi.xrx.xpf.okr) - v(hs)", "h", "rise"),
                       ("filter", "v(xdut.xhi.xrx.r) - v(hs)", "h", "rise"),
                       ("latch", "v(xdut.xhi.xrx.q) - v(hs)", "h", "fall"),
                       ("buffer", "v(ho) - v(hs)", "h", "fall"))}
LOW_STAGES = {"on": (("front", "v(xdut.xli.el)", "vdd", "rise"), ("level-up", "v(xdut.xli.u)", "l", "rise"),
                     ("D node", "v(xdut.xli.okl)", "l", "rise"), ("filter", "v(xdut.xli.fl)", "l", "rise"),
                     ("latch", "v(xdut.xli.ql)", "l", "rise"), ("buffer", "v(lo)", "l", "rise")),
              "off": (("front", "v(xdut.xli.elb)", "vdd", "rise"), ("level-up", "v(xdut.xli.u)", "l", "fall"),
                      ("D node", "v(xdut.xli.okl)", "l", "fall"), ("filter", "v(xdut.xli.fl)", "l", "fall"),
                      ("latch", "v(xdut.xli.ql)", "l", "fall"), ("buffer", "v(lo)", "l", "fall"))}
WINDOWS = {"on": ("$&t_in_on", "$&t_in_off"), "off": ("$&t_in_off", "94n")}
STAGE_NAMES = ("front", "level-up", "D node", "filter", "latch", "buffer")


def crossing_name(side, edge, stage):
    return f"x_{side}_{edge}_{stage.replace(' ', '_').replace('-', '_')}"


def probes():
    """Measures of every stage output's crossing, each 0 where it never comes."""
    lines = ["let half_vdd = 0.5 * logic_v"]
    for side, stages in (("h", HIGH_STAGES), ("l", LOW_STAGES)):
        for edge, chain in stages.items():
            start, end = WINDOWS[edge]
            for stage, node, level, sense in chain:
                name = crossing_name(side, edge, stage)
                half = {"vdd": "half_vdd", "h": "half_h", "l": "half_l"}[level]
                lines += [f"let {name}_v = {node}", f"let {name} = 0",
                          f"meas tran {name} when {name}_v = $&{half} {sense}=1 from={start} to={end}",
                          f'echo "{name} = $&{name}"']
    return lines


def stage_bench(out, folder):
    """The switching bench with the stage probes added before its control block ends."""
    text = netlist.bench_body(out.bench("switching"))
    if text.count(".endc") != 1 or text.count(".control") != 1:
        raise ValueError("the switching bench must hold one control block")
    text = text.replace(".control", ".csparam logic_v = {vdd}\n.control").replace(".endc", "\n".join(probes()) + "\n.endc")
    path = Path(folder) / "switching_stages.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* switching bench with stage probes, written by predriver.matching_study\n{text}\n")
    return path


def stage_figures():
    return tuple(crossing_name(side, edge, stage) for side, stages in (("h", HIGH_STAGES), ("l", LOW_STAGES))
                 for edge, chain in stages.items() for stage, _, _, _ in chain)


def simulated_terms(figures, edge):
    """{term: HO's part less LO's, in ns} from the stage crossings of one run."""
    start = {"on": 22.1e-9, "off": 72.1e-9}[edge]
    parts = {}
    for side, stages in (("h", HIGH_STAGES), ("l", LOW_STAGES)):
        before, found = start, {}
        for stage, _, _, _ in stages[edge]:
            crossing = figures[crossing_name(side, edge, stage)]
            if not crossing > before:
                raise ValueError(f"the {stage} stage of the {'high' if side == 'h' else 'low'} side never crossed "
                                 f"after the one before it on the {edge} edge")
            found[stage], before = (crossing - before) * 1e9, crossing
        parts[side] = found
    return {stage: parts["h"].get(stage, 0.0) - parts["l"].get(stage, 0.0) for stage in STAGE_NAMES}


def run(config, out, jobs=4):
    folder = out.build / "matching_study"
    cells = simulate.joined_netlist(out, folder / "block_cells.spice", simulate.BLOCK_PARTS)
    bench = stage_bench(out, folder)
    found = simulate.supply_runs(config, bench, cells, folder, FIGURES + stage_figures(), jobs)
    return found, json.loads(out.sizing.read_text())


def terms(table, point, hs, edge):
    """{term: HO's less LO's, in s} at one point, HS and edge, and their sum."""
    high, low = table["pulse_predicted"][point], table["low_predicted"][point]
    found = {name: ho(high, hs, edge) - lo(low, edge) for name, ho, lo in TERMS}
    return found, sum(found.values())


def rows(config, found, table):
    """(corner, supply, hs, edge, predicted terms, predicted skew, simulated skew, simulated terms), in ns."""
    result = []
    for corner, supply, hs, figures in found:
        for edge in ("on", "off"):
            parts, total = terms(table, point_name(corner.name, supply), hs, edge)
            seen = simulated_terms(figures, edge)
            if abs(sum(seen.values()) - figures[f"skew_{edge}_ns"]) > SUM_TOLERANCE_NS:
                raise ValueError(f"the stage terms at {corner.name}, {supply} supply, HS {hs:g} V, {edge} edge add up "
                                 f"to {sum(seen.values()):.4f} ns, not the bench's skew of "
                                 f"{figures[f'skew_{edge}_ns']:.4f} ns")
            result.append((corner.name, supply, hs, edge, {name: value * 1e9 for name, value in parts.items()},
                           total * 1e9, figures[f"skew_{edge}_ns"], seen))
    return result


def predicted_term(parts, name):
    """A term of the sizing's model; the front end and the buffer copy exactly, so the model gives them 0."""
    return parts.get(name, 0.0)


def report(config, found):
    results, table = found
    table_rows = rows(config, results, table)
    names = [name for name, _, _ in TERMS]
    lines = [
        f"<!-- generated by predriver.matching_study (python -m predriver.matching_study {config.name}) -->",
        f"# predriver_{config.name}: matching of HO's and LO's delays",
        "",
        "The low side copies the high side's input stage, edge gates, filter and HO buffer with the same cells and "
        "sizes, so their delays cancel in the skew. The terms that do not copy are the level-up from VDD to VCC, "
        "which only the low side has, the D node (the pair's current into R_L and C_D on the high side, an inverter "
        "through R_L's copy into C_D's copy on the low side), the filter (the high side's reset side has its own "
        "latch input, and the low side's off edge is pulled down by the accepting gate's nfet), and the latch "
        "(a reset passes one gate, the copy's off edge two). HO's D node term depends on HS, and the line can't see "
        "HS, so the line is centred between HO's delays at HS = 0 and HB - HS by the trim of R_f's copy "
        f"({table['low_side']['trim_um']:g} um off {table['filter']['res_l_um']:g} um), which the filter term holds.",
        "",
        "Each term is HO's part less LO's. The predicted terms come from the sizing (predriver.sizing.low_side and "
        "predriver.sizing.receiver). The simulated ones come from "
        f"benches/{config.name}/switching.sp on the schematic with probes on each stage's output at half swing, "
        "run by this study at every corner, both supplies and both HS values: the front end ends at SET, RST, EL or "
        "ELB, the level-up at U, the D node at the accepting gate's output, the filter at the latch input and the "
        "latch at Q.",
        "",
        "| corner | supply | HS (V) | edge | " + " | ".join(f"{name} (ns)" for name in names)
        + " | predicted skew (ns) | simulated skew (ns) |",
        "|---|---|---|---|" + "---|" * len(names) + "---|---|",
    ]
    for corner, supply, hs, edge, parts, total, simulated, _ in table_rows:
        lines.append(f"| {corner} | {supply} | {hs:g} | {edge} | "
                     + " | ".join(f"{parts[name]:.3f}" for name in names) + f" | {total:.3f} | {simulated:.3f} |")
    lines += ["", "The simulated terms at the same points:", "",
              "| corner | supply | HS (V) | edge | " + " | ".join(f"{name} (ns)" for name in STAGE_NAMES) + " |",
              "|---|---|---|---|" + "---|" * len(STAGE_NAMES)]
    for corner, supply, hs, edge, _, _, _, seen in table_rows:
        lines.append(f"| {corner} | {supply} | {hs:g} | {edge} | "
                     + " | ".join(f"{seen[name]:.3f}" for name in STAGE_NAMES) + " |")
    worst = max(table_rows, key=lambda row: abs(row[6]))
    corner, supply, hs, edge, parts, total, simulated, seen = worst
    lines += [
        "",
        f"The largest simulated skew is {simulated:.3f} ns ({corner}, {supply} supply, HS = {hs:g} V, {edge} edge), "
        f"{abs(simulated) / LIMIT_NS * 100:.1f} % of the {LIMIT_NS:g} ns limit, where {total:.3f} ns is predicted. "
        "Its terms:",
        "",
        "| term | predicted (ns) | simulated (ns) | simulated share of 3 ns (%) |",
        "|---|---|---|---|",
    ]
    for name in STAGE_NAMES:
        lines.append(f"| {name} | {predicted_term(parts, name):.3f} | {seen[name]:.3f} | "
                     f"{abs(seen[name]) / LIMIT_NS * 100:.1f} |")
    lines.append(f"| total | {total:.3f} | {sum(seen.values()):.3f} | {abs(simulated) / LIMIT_NS * 100:.1f} |")
    lines += ["", "The largest of each term over every corner, supply, HS and edge:", "",
              "| term | largest predicted (ns) | where | largest simulated (ns) | where | share of 3 ns (%) |",
              "|---|---|---|---|---|---|"]
    for name in STAGE_NAMES:
        guess = max(table_rows, key=lambda one: abs(predicted_term(one[4], name)))
        seen_row = max(table_rows, key=lambda one: abs(one[7][name]))
        lines.append(f"| {name} | {predicted_term(guess[4], name):.3f} | {guess[0]}, {guess[1]}, HS {guess[2]:g} V, "
                     f"{guess[3]} | {seen_row[7][name]:.3f} | {seen_row[0]}, {seen_row[1]}, HS {seen_row[2]:g} V, "
                     f"{seen_row[3]} | {abs(seen_row[7][name]) / LIMIT_NS * 100:.1f} |")
    spread = max(table_rows, key=lambda row: abs(row[5] - row[6]))
    lines += ["", f"The predicted skew differs from the simulated one by at most {spread[5] - spread[6]:.3f} ns "
                  f"({spread[0]}, {spread[1]} supply, HS = {spread[2]:g} V, {spread[3]} edge). The trim is chosen on "
                  "the simulated block, not on these predictions, so the model's offset does not move the line. Each "
                  "simulated stage is timed from the one before, so the simulated terms add up to the bench's skew.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    return simulate.study_main(sys.argv[1:] if argv is None else argv, "matching_study", run, report,
                               "matching_study.md")


if __name__ == "__main__":
    sys.exit(main())
