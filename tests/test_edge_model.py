"""Second simulation of the edge model: the lidar_pulse final stage alone at tt_27 into 10 pF."""

import pytest

from predriver import config, paths, spice
from predriver.facts import buffer as buffer_facts
from predriver.netlist import NFET, PFET
from predriver.sizing import buffer

pytestmark = pytest.mark.spice

CORNER = "tt_27"
CLOAD = 10e-12
TOLERANCE = 0.30  # predicted_edges limit


def inverter(name, out, wf_n, nf_n, wf_p, nf_p, l_um):
    def x(kind, model, body, wf, nf):
        ad, pd = wf * buffer_facts.SD_UM, wf + 2 * buffer_facts.SD_UM
        return (f"XM{kind}{name} {out} IN {body} {body} {model} W={wf:g} m={nf} L={l_um:g} "
                f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
    return [x("N", NFET, "0", wf_n, nf_n), x("P", PFET, "HB", wf_p, nf_p), f"CL{name} {out} 0 {CLOAD:g}"]


def edges(name, out):
    return [
        f"meas tran {name}_f90 when v({out})=4.5 fall=1", f"meas tran {name}_f10 when v({out})=0.5 fall=1",
        f"meas tran {name}_r10 when v({out})=0.5 rise=1", f"meas tran {name}_r90 when v({out})=4.5 rise=1",
        f"let {name}_fall_ns = ({name}_f10 - {name}_f90) * 1e9", f"let {name}_rise_ns = ({name}_r90 - {name}_r10) * 1e9",
        f'echo "{name}_fall_ns = $&{name}_fall_ns"', f'echo "{name}_rise_ns = $&{name}_rise_ns"',
    ]


def deck(corner, final, skewed, l_um):
    return "\n".join([
        f"* final HO buffer stage alone at {corner.name} into 10 pF, written by tests/test_edge_model.py",
        *spice.model_lines(corner),
        "VHB HB 0 5",
        "* IN rises at 2 ns (OUT falls) and falls at 15 ns (OUT rises), 20 ps from rail to rail",
        "VIN IN 0 pwl(0 0 2n 0 2.02n 5 15n 5 15.02n 0)",
        *inverter("final", "out", final.wf_n_um, final.nf_n, final.wf_p_um, final.nf_p, l_um),
        *inverter("skewed", "outs", skewed.wf_n_um, skewed.nf_n, skewed.wf_p_um, skewed.nf_p, l_um),
        ".control", "tran 5p 30n", *edges("final", "out"), *edges("skewed", "outs"), ".endc", ".end", "",
    ])


def predicted(stage, facts):
    """Rise and fall in ns from buffer.stage_step, into 10 pF and the stage's own drains."""
    # the 16 ps input edge adds 0.25 x 16 ps, under 0.2 % of the edge, so the input-slope term is left out
    load = CLOAD + buffer.self_capacitance(stage.wn_um, stage.wp_um, facts)
    return tuple(buffer.stage_step(stage, load, 5.0, facts, rises)[1] * 1e9 for rises in (True, False))


def test_stage_edges_agree_with_a_second_simulation(tmp_path):
    lidar = config.load(paths.config_file("lidar_pulse"))
    cases = paths.ROOT / "tests" / "cases" / "devices"
    facts = {c.name: buffer_facts.read(cases / f"{c.name}.json") for c in lidar.corners}
    final = buffer.stages(lidar, facts)[-1]
    assert (final.wf_n_um, final.nf_n, final.wf_p_um, final.nf_p) == (4.59, 8, 4.74, 17)

    # the final stage has equal edges, so a copy with half the pfet fingers is needed to show a swapped edge
    skewed = buffer.Stage("skewed", "IN", "OUT", final.wn_um, final.wp_um / 2, final.wf_n_um, final.nf_n,
                          final.wf_p_um, final.nf_p // 2)
    corner = next(c for c in lidar.corners if c.name == CORNER)

    log = spice.run(deck(corner, final, skewed, lidar.l_um), tmp_path / "run")
    sim = spice.measures(log, ["final_rise_ns", "final_fall_ns", "skewed_rise_ns", "skewed_fall_ns"], "edge model deck")

    for name, stage in (("final", final), ("skewed", skewed)):
        rise, fall = predicted(stage, facts[CORNER])
        sim_rise, sim_fall = sim[f"{name}_rise_ns"], sim[f"{name}_fall_ns"]
        note = f"{name}: predicted rise {rise:.3f} ns, fall {fall:.3f} ns; simulated rise {sim_rise:.3f} ns, fall {sim_fall:.3f} ns"
        assert abs(rise - sim_rise) <= TOLERANCE * sim_rise, note
        assert abs(fall - sim_fall) <= TOLERANCE * sim_fall, note
        # swapped edge, where rise and fall differ by more than 10 %
        if abs(sim_rise / sim_fall - 1) > 0.10 or abs(rise / fall - 1) > 0.10:
            assert (sim_rise > sim_fall) == (rise > fall), note
    # skewed copy exercises that check
    assert sim["skewed_rise_ns"] > 1.5 * sim["skewed_fall_ns"]
