"""Tests of the block's studies: the matching study's terms, the make mc report and the block crossings' misses."""

import math

import pytest

from predriver import block_crossings, matching_study, monte_carlo

EDGE_START = {"on": 22.1e-9, "off": 72.1e-9}


def crossings(edge, high_steps, low_steps):
    """Stage crossings in s, each stage the given ns after the one before."""
    figures = {}
    for side, steps, stages in (("h", high_steps, matching_study.HIGH_STAGES[edge]),
                                ("l", low_steps, matching_study.LOW_STAGES[edge])):
        t = EDGE_START[edge]
        for (stage, *_), step in zip(stages, steps):
            t += step * 1e-9
            figures[matching_study.crossing_name(side, edge, stage)] = t
    return figures


# the matching study

def test_simulated_terms_by_hand():
    # high: front 0.3, D 0.5, filter 1.7, latch 0.4, buffer 2.0; low adds a 0.45 level-up and a 0.6 line
    figures = crossings("on", [0.3, 0.5, 1.7, 0.4, 2.0], [0.31, 0.45, 0.6, 1.3, 0.42, 2.01])
    terms = matching_study.simulated_terms(figures, "on")
    assert terms == pytest.approx({"front": -0.01, "level-up": -0.45, "D node": -0.1, "filter": 0.4,
                                   "latch": -0.02, "buffer": -0.01}, abs=1e-9)
    assert sum(terms.values()) == pytest.approx((4.9 - 5.09), abs=1e-9)


@pytest.mark.parametrize("edge", ["on", "off"])
def test_a_stage_that_never_crossed_fails(edge):
    figures = crossings(edge, [0.3, 0.5, 1.7, 0.4, 2.0], [0.31, 0.45, 0.6, 1.3, 0.42, 2.01])
    figures[matching_study.crossing_name("l", edge, "filter")] = 0.0
    with pytest.raises(ValueError, match="filter stage of the low side"):
        matching_study.simulated_terms(figures, edge)


def test_predicted_terms_are_ho_less_lo():
    high = {"receiver_t_ls_hs0": 0.5e-9, "receiver_t_f": 1.7e-9, "receiver_t_f_reset": 1.9e-9,
            "receiver_t_latch": 0.4e-9, "receiver_t_latch_reset": 0.2e-9}
    low = {"up_on": 0.3e-9, "up_off": 0.1e-9, "line_on": 0.6e-9, "line_off": 0.7e-9, "filter_on": 1.5e-9,
           "filter_off": 1.1e-9, "latch_on": 0.45e-9, "latch_off": 0.5e-9}
    table = {"pulse_predicted": {"p": high}, "low_predicted": {"p": low}}
    on, total_on = matching_study.terms(table, "p", 0.0, "on")
    off, total_off = matching_study.terms(table, "p", 0.0, "off")
    assert on == pytest.approx({"level-up": -0.3e-9, "D node": -0.1e-9, "filter": 0.2e-9, "latch": -0.05e-9})
    assert off == pytest.approx({"level-up": -0.1e-9, "D node": -0.2e-9, "filter": 0.8e-9, "latch": -0.3e-9})
    assert (total_on, total_off) == (pytest.approx(-0.25e-9), pytest.approx(0.2e-9))


def test_the_stage_probes_measure_every_figure():
    text = "\n".join(matching_study.probes())
    assert all(f"meas tran {name} " in text for name in matching_study.stage_figures())
    assert len(matching_study.stage_figures()) == 22


# the make mc report

def write_samples(folder, values, point="tt_27_hs_0.0"):
    for sample, (on, off) in values.items():
        run = folder / f"{point}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"skew_on_ns = {on}\nskew_off_ns = {off}\nmismatch_ns = {max(abs(on), abs(off))}\n")


def test_samples_are_read_in_order(tmp_path):
    write_samples(tmp_path, {2: (-0.2, 0.1), 1: (0.1, 0.3), 3: (0.0, -0.4)})
    write_samples(tmp_path, {1: (9.0, 9.0)}, point="tt_27_hs_5.0")
    found = monte_carlo.samples(tmp_path, "tt_27_hs_0.0", 3)
    assert list(found) == [1, 2, 3] and found[3]["mismatch_ns"] == pytest.approx(0.4)


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, {1: (0.1, 0.3), 3: (0.0, -0.4)})
    with pytest.raises(monte_carlo.StudyError, match="1 of 3 samples"):
        monte_carlo.samples(tmp_path, "tt_27_hs_0.0", 3)


def test_a_garbled_log_fails(tmp_path):
    write_samples(tmp_path, {1: (0.1, 0.3)})
    (tmp_path / "tt_27_hs_0.0_sample_1" / "run.log").write_text("skew_on_ns = 0.1\nmismatch_ns = x\n")
    with pytest.raises(monte_carlo.StudyError, match="no value"):
        monte_carlo.samples(tmp_path, "tt_27_hs_0.0", 1)


def test_sigma_by_hand():
    assert monte_carlo.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))
    with pytest.raises(monte_carlo.StudyError):
        monte_carlo.sigma([1.0])


@pytest.mark.parametrize("values, worst", [({1: -0.5, 2: 0.3}, 1), ({1: 0.3, 2: -0.5}, 2), ({1: 0.4, 2: -0.4}, 1)])
def test_the_worst_sample_is_farthest_from_zero(values, worst):
    found = {sample: {"skew_on_ns": value} for sample, value in values.items()}
    assert monte_carlo.worst_sample(found, "skew_on_ns") == worst


def test_the_histogram_holds_every_sample():
    bins = monte_carlo.histogram([0.0, 0.1, 0.1, 0.95, 1.0], bins=10)
    assert sum(count for _, _, count in bins) == 5
    assert bins[0][2] == 1 and bins[1][2] == 2 and bins[-1][2] == 2


# the block crossings

def test_a_miss_is_a_figure_just_past_its_limit():
    bounds = {"mismatch_ns": 3.0, "lo_pulse_error_ns": 3.0}
    assert block_crossings.misses({"mismatch_ns": 3.0, "lo_pulse_error_ns": 3.0001}, bounds) == ["lo_pulse"]
    assert block_crossings.misses({"mismatch_ns": 3.0001, "lo_pulse_error_ns": 2.0}, bounds) == ["delay_mismatch"]
    assert block_crossings.misses({"mismatch_ns": math.nan, "lo_pulse_error_ns": 2.0}, bounds) == ["delay_mismatch"]


def test_stage_terms_that_miss_the_benchs_skew_fail():
    from types import SimpleNamespace
    figures = crossings("on", [0.3, 0.5, 1.7, 0.4, 2.0], [0.31, 0.45, 0.6, 1.3, 0.42, 2.01])
    figures |= crossings("off", [0.4, 0.5, 1.9, 0.2, 2.1], [0.4, 0.15, 0.7, 1.1, 0.5, 2.1])
    high = {"receiver_t_ls_hs0": 0.5e-9, "receiver_t_f": 1.7e-9, "receiver_t_f_reset": 1.9e-9,
            "receiver_t_latch": 0.4e-9, "receiver_t_latch_reset": 0.2e-9}
    low = {f"{name}_{edge}": 0.1e-9 for name in ("up", "line", "filter", "latch") for edge in ("on", "off")}
    table = {"pulse_predicted": {"c": high}, "low_predicted": {"c": low}}
    corner = SimpleNamespace(name="c")
    good = figures | {"skew_on_ns": 4.9 - 5.09, "skew_off_ns": 5.1 - 4.95}
    assert len(matching_study.rows(None, [(corner, "nominal", 0.0, good)], table)) == 2
    for edge in ("on", "off"):
        bad = dict(good)
        bad[f"skew_{edge}_ns"] += 0.006
        with pytest.raises(ValueError, match=f"{edge} edge add up"):
            matching_study.rows(None, [(corner, "nominal", 0.0, bad)], table)
