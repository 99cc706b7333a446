"""Tests of predriver.sizing.buffer against hand calculations and the committed device facts."""

import dataclasses
import math
from pathlib import Path

import pytest

from predriver import config, paths
from predriver.facts import buffer as buffer_facts
from predriver.sizing import buffer
from predriver.sizing.buffer import SizingError, Stage

CASES = Path(__file__).resolve().parent / "cases" / "devices"
LIDAR = config.load(paths.config_file("lidar_pulse"))
FACTS = {corner.name: buffer_facts.read(CASES / f"{corner.name}.json") for corner in LIDAR.corners}

# made-up facts, A/um and F/um
MADE_UP = {"i_rise_1090": 2e-4, "i_fall_1090": 5e-4, "i_rise_50": 3e-4, "i_fall_50": 6e-4,
           "cg_n": 1.5e-15, "cg_p": 1.5e-15, "cd_n": 0.5e-15, "cd_p": 0.5e-15}


def stage(name, inp, out, wn, wp):
    return Stage(name, inp, out, wn, wp, wn, 1, wp, 1)


# final stage

def test_final_widths_by_hand():
    # cload 10 pF, swing 5 V, t_step 2 ns, beta 2.5
    # W_p: per_um = 0.8 x 5 V / (2 ns x 2e-4 A/um) = 1e13 um/F, own = 0.5 + 0.5 / 2.5 = 0.7 fF/um
    #      W_p = 1e13 x 10 pF / (1 - 1e13 x 0.7 fF) = 100 / 0.993 = 100.705 um
    # W_n: per_um = 4 V / (2 ns x 5e-4 A/um) = 4e12 um/F, load = 10 pF + 100.705 um x 0.5 fF/um = 10.0504 pF
    #      W_n = 4e12 x 10.0504 pF / (1 - 4e12 x 0.5 fF) = 40.2014 / 0.998 = 40.282 um
    wp = buffer.final_pfet_width(10e-12, 5.0, 2e-9, 2.5, {"x": MADE_UP})
    assert wp == pytest.approx(100.705, rel=1e-4)
    assert buffer.final_nfet_width(10e-12, 5.0, 2e-9, wp, {"x": MADE_UP}) == pytest.approx(40.282, rel=1e-4)


@pytest.mark.parametrize("which, current", [("p", "i_rise_1090"), ("n", "i_fall_1090")])
def test_final_width_takes_the_weakest_corner_in_both_orders(which, current):
    def width(facts):
        if which == "p":
            return buffer.final_pfet_width(10e-12, 5.0, 2e-9, 2.5, facts)
        return buffer.final_nfet_width(10e-12, 5.0, 2e-9, 100.0, facts)
    low, high = MADE_UP | {current: 1e-4}, MADE_UP | {current: 4e-4}
    assert width({"a": low}) > width({"b": high})
    for pair in ({"a": low, "b": high}, {"b": high, "a": low}):
        assert width(pair) == width({"a": low})
    low, high = MADE_UP | {current: 4e-4}, MADE_UP | {current: 1e-4}  # the other corner weaker
    for pair in ({"a": low, "b": high}, {"b": high, "a": low}):
        assert width(pair) == width({"b": high})


def test_final_stage_own_drains_alone_missing_the_target_fails():
    # per_um x own = 0.8 x 5 V x 0.7 fF/um / (t_step x 2e-4 A/um) reaches 1 at 14 ps
    with pytest.raises(SizingError, match="own drain charge"):
        buffer.final_pfet_width(10e-12, 5.0, 14e-12 * 0.999, 2.5, {"x": MADE_UP})
    assert buffer.final_pfet_width(10e-12, 5.0, 14e-12 * 1.001, 2.5, {"x": MADE_UP}) > 0


def test_step_edge_target_by_hand():
    # 4 ns / 1.5 - 0.25 x 0.4 ns = 2.6667 - 0.1 = 2.5667 ns
    assert buffer.step_edge_target(4e-9, 1.5, 0.4e-9) == pytest.approx(2.5667e-9, rel=1e-4, abs=0)


def test_step_edge_target_fails_when_the_input_edge_leaves_no_time():
    no_time = 4e-9 / 1.5 / buffer.K_SLOPE  # 10.667 ns uses up all 2.667 ns
    assert buffer.step_edge_target(4e-9, 1.5, no_time * (1 - 1e-6)) > 0
    for edge in (no_time, no_time * (1 + 1e-6)):
        with pytest.raises(SizingError, match="leaves no time"):
            buffer.step_edge_target(4e-9, 1.5, edge)


# taper

@pytest.mark.parametrize("effort, count", [
    (1.99, 1), (0.5, 1), (1.0, 1),  # F below 2, where rounding gives 0
    (15.9, 1), (16.0, 1), (16.2, 3),  # tie at 2 takes 1
    (4 ** 2.9, 3), (4 ** 3.1, 3),
    (255.0, 3), (256.0, 3), (258.0, 5),  # tie at 4 takes 3
    (4 ** 4.1, 5), (4 ** 6.2, 7),
])
def test_stage_count_is_the_nearest_odd(effort, count):
    assert buffer.stage_count(effort) == count


@pytest.mark.parametrize("effort", [0.0, -1.0, math.nan])
def test_stage_count_of_no_effort_fails(effort):
    with pytest.raises(SizingError, match="not positive"):
        buffer.stage_count(effort)


def assert_in_phase_chain(chain):
    """An even count of inverters s1 to sN, chained from IN to OUT."""
    assert len(chain) % 2 == 0, f"{len(chain)} inverters: OUT is inverted"
    assert [s.name for s in chain] == [f"s{k}" for k in range(1, len(chain) + 1)]
    assert chain[0].input == "IN" and chain[-1].output == "OUT"
    for before, after in zip(chain, chain[1:]):
        assert after.input == before.output
    assert len({s.output for s in chain}) == len(chain)


@pytest.mark.parametrize("cload, count", [(1e-12, 2), (10e-12, 4), (50e-12, 4)])
def test_chain_at_1_10_50_pf_keeps_out_in_phase(cload, count):
    # ln F / ln 4 is about 0.94, 2.60 and 3.77, so N = 1, 3 and 3
    chain = buffer.stages(dataclasses.replace(LIDAR, cload=cload), FACTS)
    assert len(chain) == count
    assert_in_phase_chain(chain)
    widths = [s.wn_um for s in chain]
    assert widths == sorted(widths)


def test_chain_with_effort_just_below_2_has_two_inverters():
    beta, typical = buffer.width_ratio(FACTS), FACTS["tt_27"]
    final = buffer.stages(LIDAR, FACTS)[-1]
    c_final = buffer.input_capacitance(final.wn_um, final.wp_um, typical)
    first_wn = c_final / (1.99 * buffer.input_capacitance(1.0, beta, typical))  # F = 1.99
    chain = buffer.stages(dataclasses.replace(LIDAR, first_wn_um=first_wn), FACTS)
    assert len(chain) == 2
    assert_in_phase_chain(chain)


# fingers

@pytest.mark.parametrize("width, finger_max, expected", [
    (0.1, 5.0, (0.42, 1)), (0.42, 5.0, (0.42, 1)), (5.0, 5.0, (5.0, 1)),
    (5.01, 5.0, (2.5, 2)), (78.88, 5.0, (4.93, 16)), (10.0, 5.0, (5.0, 2)), (10.01, 5.0, (3.34, 3)),
])
def test_fingers(width, finger_max, expected):
    finger, count = buffer.fingers(width, finger_max)
    assert (finger, count) == expected
    assert buffer.MIN_W_UM <= finger <= finger_max
    assert abs(finger * count - max(width, buffer.MIN_W_UM)) <= count * buffer.GRID_UM / 2 + 1e-9


def test_fingers_with_finger_max_below_least_width_fails():
    with pytest.raises(SizingError):
        buffer.fingers(1.0, 0.3)


# prediction

def test_stage_step_by_hand():
    # W_p 100 um, W_n 40 um, 10 pF, 5 V
    # rise: 40 pC / (100 um x 2e-4 A/um) = 2 ns, 50 %: 25 pC / (100 um x 3e-4 A/um) = 0.8333 ns
    # fall: 40 pC / (40 um x 5e-4 A/um) = 2 ns, 50 %: 25 pC / (40 um x 6e-4 A/um) = 1.0417 ns
    final = stage("s2", "n1", "OUT", 40.0, 100.0)
    assert buffer.stage_step(final, 10e-12, 5.0, MADE_UP, True) == pytest.approx((0.8333e-9, 2e-9), rel=1e-4, abs=0)
    assert buffer.stage_step(final, 10e-12, 5.0, MADE_UP, False) == pytest.approx((1.0417e-9, 2e-9), rel=1e-4, abs=0)


def test_predict_two_stages_by_hand():
    # s1 1/2 um and s2 10/20 um (n/p), cload 1 pF, 5 V, IN edge 0.4 ns
    # loads: s1 = 30 um x 1.5 fF + 3 um x 0.5 fF = 46.5 fF, s2 = 1 pF + 30 um x 0.5 fF = 1.015 pF
    # every input-slope term, in delay and in edge, is 0.25 x the input edge
    # IN rising
    #   s1 falls: 116.25 fC / 0.6 mA = 0.19375 ns, 186 fC / 0.5 mA = 0.372 ns, so s2 sees 0.372 + 0.1 = 0.472 ns
    #   s2 rises: 2.5375 pC / 6 mA = 0.42292 ns, 4.06 pC / 4 mA = 1.015 ns
    #   delay_on = 0.19375 + 0.1 + 0.42292 + 0.118 = 0.83467 ns, rise = 1.015 + 0.118 = 1.133 ns
    # IN falling
    #   s1 rises: 116.25 fC / 0.6 mA = 0.19375 ns, 186 fC / 0.4 mA = 0.465 ns, so s2 sees 0.565 ns
    #   s2 falls: 2.5375 pC / 6 mA = 0.42292 ns, 4.06 pC / 5 mA = 0.812 ns
    #   delay_off = 0.19375 + 0.1 + 0.42292 + 0.14125 = 0.85792 ns, fall = 0.812 + 0.14125 = 0.95325 ns
    chain = [stage("s1", "IN", "n1", 1.0, 2.0), stage("s2", "n1", "OUT", 10.0, 20.0)]
    found = buffer.predict(chain, 1e-12, 5.0, 0.4e-9, MADE_UP)
    assert found["delay_on"] == pytest.approx(0.83467e-9, rel=1e-4, abs=0)
    assert found["rise"] == pytest.approx(1.133e-9, rel=1e-4, abs=0)
    assert found["delay_off"] == pytest.approx(0.85792e-9, rel=1e-4, abs=0)
    assert found["fall"] == pytest.approx(0.95325e-9, rel=1e-4, abs=0)


def test_predict_two_stages_at_the_low_supply_by_hand():
    # the same chain at 4.5 V, as the receiver's figures drive it at the low supply: every step term is 0.9 of its
    # value at 5 V and every input-slope term is still 0.25 x its input edge
    # IN rising: s1 0.174375 ns and edge 0.3348 ns, so s2 sees 0.4348 ns; s2 0.380625 ns and edge 0.9135 ns
    #   delay_on = 0.174375 + 0.1 + 0.380625 + 0.1087 = 0.7637 ns, rise = 0.9135 + 0.1087 = 1.0222 ns
    # IN falling: s1 edge 0.4185 ns, so s2 sees 0.5185 ns; s2 edge 0.7308 ns
    #   delay_off = 0.174375 + 0.1 + 0.380625 + 0.129625 = 0.784625 ns, fall = 0.7308 + 0.129625 = 0.860425 ns
    chain = [stage("s1", "IN", "n1", 1.0, 2.0), stage("s2", "n1", "OUT", 10.0, 20.0)]
    found = buffer.predict(chain, 1e-12, 4.5, 0.4e-9, MADE_UP)
    assert found == pytest.approx({"delay_on": 0.7637e-9, "rise": 1.0222e-9, "delay_off": 0.784625e-9,
                                   "fall": 0.860425e-9}, rel=1e-9, abs=0)


def test_predict_is_positive_and_a_larger_load_is_slower():
    chain = buffer.stages(LIDAR, FACTS)
    for one in FACTS.values():
        small = buffer.predict(chain, 10e-12, 5.0, 0.4e-9, one)
        large = buffer.predict(chain, 20e-12, 5.0, 0.4e-9, one)
        assert set(small) == {"delay_on", "delay_off", "rise", "fall"}
        for figure in small:
            assert 0 < small[figure] < large[figure], figure
        assert 1.6 < large["rise"] / small["rise"] < 2.0  # the final stage's edge is mostly cload


def test_predict_slower_at_the_slow_corner():
    chain = buffer.stages(LIDAR, FACTS)
    slow, fast = (buffer.predict(chain, 10e-12, 5.0, 0.4e-9, FACTS[name]) for name in ("ss_125", "ff_m40"))
    for figure in slow:
        assert slow[figure] > fast[figure], figure


def test_sized_chain_meets_its_edge_target_at_every_corner():
    chain = buffer.stages(LIDAR, FACTS)
    target = LIDAR.edge_limit / LIDAR.edge_margin
    for name, one in FACTS.items():
        found = buffer.predict(chain, LIDAR.cload, LIDAR.vboot, LIDAR.input_edge, one)
        assert max(found["rise"], found["fall"]) <= target * 1.001, name
