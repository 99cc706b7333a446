"""Tests of the low side's sizing and of its LI to LO prediction against hand calculations and the committed facts."""

import functools
import math
from pathlib import Path

import pytest

from predriver import config, paths
from predriver.facts import block as block_facts, buffer as buffer_facts, receiver as receiver_facts
from predriver.sizing import buffer, latch, level_shift, low_side
from predriver.sizing import filter as pulse_filter
from predriver.sizing.buffer import SizingError

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
NAMES = [corner.name for corner in LIDAR.corners]
SUPPLIES = (("nominal", LIDAR.vboot), ("low", LIDAR.vboot_low))

# committed facts, sized as python -m predriver size does it
FACTS = {name: buffer_facts.read(CASES / "devices" / f"{name}.json") for name in NAMES}
FACTS_LOW = {name: buffer_facts.read(CASES / "devices_low" / f"{name}.json") for name in NAMES}
BY_SUPPLY = {"nominal": FACTS, "low": FACTS_LOW}
RECEIVED = {name: receiver_facts.read(CASES / "receiver_facts" / f"{name}.json", LIDAR.vboot, LIDAR.vboot_low)
            for name in NAMES}
CHAIN = buffer.stages(LIDAR, FACTS)
SHIFTER = level_shift.size(LIDAR, FACTS, RECEIVED, receiver_facts.PAIR_LENGTHS_UM)
LATCH = latch.size(LIDAR)
FILTER = pulse_filter.size(LIDAR, LATCH, FACTS, RECEIVED)
MOST_UM = low_side.TRIM_SHARE_MAX * FILTER.res_l_um

# made-up sizes, each its own value so that a swapped one shows
HAND_SHIFTER = level_shift.LevelShift(3.0, 0.6, 24.0, 6.0, 10.0, {"nominal": [3.1, 4.8], "low": [2.9, 4.3]},
                                      (0.0, 1.0), 0.0, 0.0, False)
HAND_FILTER = pulse_filter.Filter(7.0, 60.0, 1.5e-9, 6.0)
HAND_LATCH = latch.Latch(1.5, 3.5)
HAND_LOW = low_side.LowSide(4.0, 0.6, 0.42, 0.7, 1.0, 2.5, 24.0, 60.0, 0.0, 7.0, 1.5, 3.5)
# fF and uA scale device facts; 0.5 V steps of the pair's current per um at L = 0.6 um, to 5 V
HAND_FACTS = {"cg_n": 1e-15, "cg_p": 2e-15, "cd_n": 0.5e-15, "cd_p": 0.25e-15, "i_rise_50": 3e-4}
HAND_RECEIVED = {"pair_vds_step": 0.5,
                 "pair_i_per_um": {"0.6": [0.0, 20e-6, 40e-6, 50e-6, 55e-6, 60e-6, 62e-6, 64e-6, 66e-6, 68e-6, 70e-6]}}


def contention():
    """The level-up's points of contention as python -m predriver size lists them."""
    return low_side.contention(LIDAR, SHIFTER, RECEIVED, BY_SUPPLY)


@functools.cache
def simulated(pass_name):
    """The committed block facts of one centring pass."""
    return {name: block_facts.read(CASES / "block_facts" / pass_name / f"{name}.json") for name in NAMES}


def points_of(low, pass_name):
    return low_side.centring_points(LIDAR, SHIFTER, FILTER, LATCH, low, BY_SUPPLY, RECEIVED, simulated(pass_name))


def point(error_ns, per_um_ns, trim_um=0.0):
    """A centring point whose line stands error_ns from its centre when simulated with trim_um."""
    return {"line": 5e-9 + error_ns * 1e-9, "centre": 5e-9, "trim_um": trim_um, "trim_per_um": per_um_ns * 1e-9}


# the level-up's pfets

def test_pull_up_current_max_by_hand():
    assert low_side.pull_up_current_max(3e-4, 3.0) == pytest.approx(1e-4, rel=1e-12, abs=0)


# 0.5 um x 0.42 um x 100 uA/um x 3 = 63 uA um, so the length leaves 0.5 um below a pull-down of 126 uA
@pytest.mark.parametrize("down, length", [(1.27e-4, 0.5), (1.26e-4, 0.5), (1.25e-4, 0.6), (9e-5, 0.7),
                                          (8.99e-5, 0.8)], ids=["above", "at", "below", "on-grid", "past-grid"])
def test_pull_up_length_either_side_of_its_least_value(down, length):
    # 63e-6 / 125e-6 = 0.504 um rounds up to 0.6; 63e-6 / 90e-6 = 0.7 um exactly stays 0.7
    assert low_side.pull_up_length(down, 1e-4, 0.5, 3.0) == pytest.approx(length, abs=1e-9)


def test_pull_up_length_grows_with_the_ratio():
    # 6 x 0.5 x 0.42 x 100 uA/um / 90 uA = 1.4 um
    assert low_side.pull_up_length(9e-5, 1e-4, 0.5, 6.0) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("down", [0.0, -1e-4, math.nan], ids=["zero", "negative", "nan"])
def test_pull_up_length_without_a_pull_down_fails(down):
    with pytest.raises(SizingError, match="pull-down drives"):
        low_side.pull_up_length(down, 1e-4, 0.5, 3.0)


@pytest.mark.parametrize("per_um", [0.0, -1e-4], ids=["zero", "negative"])
def test_pull_up_length_without_a_pfet_current_fails(per_um):
    with pytest.raises(SizingError):
        low_side.pull_up_length(1e-4, per_um, 0.5, 3.0)


@pytest.mark.parametrize("order", [1, -1], ids=["long-first", "long-last"])
def test_size_takes_the_longest_pull_up_of_the_contention_points(order):
    # 0.6 um at 125 uA and 0.7 um at 90 uA
    low = low_side.size(LIDAR, HAND_SHIFTER, HAND_FILTER, HAND_LATCH, [(9e-5, 1e-4), (1.25e-4, 1e-4)][::order])
    assert low.pull_up_l_um == 0.7


def test_size_copies_the_high_side():
    low = low_side.size(LIDAR, HAND_SHIFTER, HAND_FILTER, HAND_LATCH, [(1.25e-4, 1e-4)])
    assert (low.shift_w_um, low.shift_l_um, low.res_l_um) == (3.0, 0.6, 24.0)
    assert (low.filter_res_l_um, low.trim_um, low.cf_side_um) == (60.0, 0.0, 7.0)
    assert (low.latch_wn_um, low.latch_wp_um, low.pull_up_w_um) == (1.5, 3.5, 0.42)


def test_size_without_a_contention_point_fails():
    with pytest.raises(SizingError, match="no corner"):
        low_side.size(LIDAR, HAND_SHIFTER, HAND_FILTER, HAND_LATCH, [])


def test_committed_facts_give_the_sized_pull_up():
    # 0.7 um, as build/lidar_pulse/sizing.json of the 2026-12-23 run holds it
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    assert len(contention()) == 2 * len(NAMES)
    assert low.pull_up_l_um == 0.7
    assert (low.filter_res_l_um, low.trim_um) == (FILTER.res_l_um, 0.0)


# centring

def test_centre_is_the_mean_of_the_two_hs_values():
    assert low_side.centre(4e-9, 5e-9) == pytest.approx(4.5e-9, rel=1e-12, abs=0)
    assert low_side.centre(5e-9, 4e-9) == pytest.approx(4.5e-9, rel=1e-12, abs=0)


def test_trim_sensitivity_by_hand():
    # ln 2 x 1 kohm/um x 50 fF = 34.66 ps/um
    assert low_side.trim_sensitivity({"rsh_per_um": 1000.0}, 50e-15) == pytest.approx(3.4657359e-11, rel=1e-7, abs=0)


@pytest.mark.parametrize("trim, error", [(2.0, 0.5e-9), (4.0, 0.3e-9), (0.0, 0.7e-9), (9.0, -0.2e-9)])
def test_centring_error_is_line_less_centre_and_a_longer_trim_is_earlier(trim, error):
    # simulated at 2 um, 0.5 ns late, 0.1 ns earlier for every um more
    assert low_side.centring_errors([point(0.5, 0.1, 2.0)], trim) == [pytest.approx(error, rel=1e-9, abs=1e-21)]


@pytest.mark.parametrize("order", [1, -1], ids=["late-first", "early-first"])
def test_largest_error_takes_the_largest_magnitude_in_either_order(order):
    assert low_side.largest_error([point(0.2, 0.0), point(-0.3, 0.0)][::order], 0.0) == pytest.approx(0.3e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["late-first", "early-first"])
def test_trim_length_minimises_the_largest_error_in_either_order(order):
    # late: 1 - t ns; early: -0.2 - 0.5 t ns; largest 1.0, 0.5, 0.7 ns at 0, 0.5, 1 um
    points = [point(1.0, 1.0), point(-0.2, 0.5)][::order]
    assert low_side.trim_length(points, 5.0) == 0.5
    # the late point alone is centred at 1 um
    assert low_side.trim_length(points[::order][:1], 5.0) == 1.0


def test_trim_length_takes_the_shorter_of_two_equal_trims():
    # 0.75 - t ns stands 0.25 ns off at both 0.5 and 1 um
    assert low_side.trim_length([point(0.75, 1.0)], 5.0) == 0.5
    assert low_side.trim_length([point(0.75, 1.0), point(0.75, 1.0)], 5.0) == 0.5


@pytest.mark.parametrize("most, trim", [
    (2.0, 2.0), (2.2, 2.0), (0.0, 0.0),
    (2.3, 2.0), (1.9, 1.5)])
def test_trim_length_stays_within_most_um(most, trim):
    # 10 ns late wants every um there is
    assert low_side.trim_length([point(10.0, 1.0)], most) == trim


def test_trim_length_without_a_point_fails():
    with pytest.raises(SizingError):
        low_side.trim_length([], MOST_UM)


def test_centred_takes_the_new_trim_off_the_untrimmed_copy():
    untrimmed = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    first = low_side.centred(untrimmed, 12.5)
    assert (first.filter_res_l_um, first.trim_um) == (37.5, 12.5)
    second = low_side.centred(first, 11.0)
    assert (second.filter_res_l_um, second.trim_um) == (39.0, 11.0)
    assert second.res_l_um == untrimmed.res_l_um and second.cf_side_um == untrimmed.cf_side_um


def test_centring_points_by_hand_at_tt_27():
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    points = points_of(low, "pass1")
    assert len(points) == len(NAMES) * 2 * 2
    found = {(one["corner"], one["supply"], one["edge"]): one for one in points}
    # tests/cases/block_facts/pass1/tt_27.json: LO at HS = 0 against HO at both HS values
    on, off = found["tt_27", "nominal", "on"], found["tt_27", "low", "off"]
    assert on["line"] == 5.41986e-09 and on["centre"] == pytest.approx(0.5 * (4.80274e-09 + 4.56942e-09), rel=1e-12)
    assert off["line"] == 6.05629e-09 and off["centre"] == pytest.approx(0.5 * (5.72524e-09 + 5.45674e-09), rel=1e-12)
    c_filter = pulse_filter.filter_node_capacitance(LIDAR, FILTER, LATCH, FACTS["tt_27"], RECEIVED["tt_27"])
    assert on["trim_per_um"] == pytest.approx(math.log(2) * RECEIVED["tt_27"]["rsh_per_um"] * c_filter, rel=1e-12)
    assert on["trim_um"] == 0.0


def test_centring_points_of_a_run_missing_a_point_fail():
    runs = {name: dict(figures) for name, figures in simulated("pass1").items()}
    del runs["tt_125"]["low_hs4.5"]
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    with pytest.raises(KeyError, match="low_hs4.5"):
        low_side.centring_points(LIDAR, SHIFTER, FILTER, LATCH, low, BY_SUPPLY, RECEIVED, runs)


def test_committed_passes_reach_the_sized_trim():
    # build/lidar_pulse/sizing.json of the 2026-12-23 run: 11.5 um off the 50 um R_f copy, after 13 um in pass 1
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    trims = []
    for pass_name in ("pass1", "pass2"):
        points = points_of(low, pass_name)
        assert {one["trim_um"] for one in points} == {low.trim_um}
        trims.append(low_side.trim_length(points, MOST_UM))
        low = low_side.centred(low, trims[-1])
    assert trims == [13.0, 11.5]
    assert (low.filter_res_l_um, low.trim_um, low.pull_up_l_um) == (38.5, 11.5, 0.7)
    assert low_side.largest_error(points, 11.5) < low_side.largest_error(points, 11.0)
    assert low_side.largest_error(points, 11.5) < low_side.largest_error(points, 12.0)


# the level-up

def test_level_up_node_capacitances_by_hand():
    # U: 1 x 1 + 2.5 x 2 + (4 + 0.42) x 0.5 + 0.42 x 0.25 + 0.42 x 2 x 0.7 / 0.5 = 9.491 fF
    # UB: 4 x 0.5 + 0.42 x 0.25 + 1.176 = 3.281 fF
    assert low_side.up_capacitance(HAND_LOW, HAND_FACTS, 0.5) == pytest.approx(9.491e-15, rel=1e-12, abs=0)
    assert low_side.up_bar_capacitance(HAND_LOW, HAND_FACTS, 0.5) == pytest.approx(3.281e-15, rel=1e-12, abs=0)


def test_level_up_currents_by_hand():
    # pull-up: 0.42 um x 300 uA/um x 0.5 / 0.7 = 90 uA; pull-down: 4 um x 60 uA/um at 2.5 V, half of VCC
    assert low_side.pull_up_current(HAND_LOW, HAND_FACTS, 0.5) == pytest.approx(9e-5, rel=1e-12, abs=0)
    assert low_side.pull_down_current(HAND_LOW, HAND_RECEIVED, 5.0) == pytest.approx(240e-6, rel=1e-12, abs=0)
    # at 4.5 V, 2.25 V: midway between 55 and 60 uA/um
    assert low_side.pull_down_current(HAND_LOW, HAND_RECEIVED, 4.5) == pytest.approx(230e-6, rel=1e-12, abs=0)


def test_node_times_by_hand():
    # 10 fF x 2.5 V / (300 - 100) uA = 125 ps; 10 fF x 2.5 V / 100 uA = 250 ps
    assert low_side.node_fall_time(10e-15, 5.0, 300e-6, 100e-6) == pytest.approx(1.25e-10, rel=1e-12, abs=0)
    assert low_side.node_rise_time(10e-15, 5.0, 100e-6) == pytest.approx(2.5e-10, rel=1e-12, abs=0)


def test_node_fall_time_just_past_its_pull_up():
    # 1 nA over 100 uA: 10 fF x 2.5 V / 1 nA = 25 us
    assert low_side.node_fall_time(10e-15, 5.0, 100.001e-6, 100e-6) == pytest.approx(2.5e-5, rel=1e-6, abs=0)


@pytest.mark.parametrize("down", [100e-6, 99.999e-6], ids=["equal", "below"])
def test_node_fall_time_without_a_winning_pull_down_fails(down):
    with pytest.raises(SizingError, match="does not overcome"):
        low_side.node_fall_time(10e-15, 5.0, down, 100e-6)


def test_node_rise_time_without_a_pull_up_fails():
    with pytest.raises((SizingError, ZeroDivisionError)):
        low_side.node_rise_time(10e-15, 5.0, 0.0)


def test_node_rise_time_with_a_negative_pull_up_fails():
    with pytest.raises(SizingError):
        low_side.node_rise_time(10e-15, 5.0, -100e-6)


def test_level_up_delays_by_hand():
    # 240 uA down against 90 uA up: on, UB falls and U rises; off, U falls
    on, off = low_side.level_up_delays(HAND_LOW, HAND_FACTS, HAND_RECEIVED, 5.0, 0.5)
    assert on == pytest.approx(3.281e-15 * 2.5 / 150e-6 + 9.491e-15 * 2.5 / 90e-6, rel=1e-12, abs=0)
    assert off == pytest.approx(9.491e-15 * 2.5 / 150e-6, rel=1e-12, abs=0)


# the line and the filter's copy

def test_line_delays_by_hand_with_an_off_centre_threshold():
    # 1 ns, 1.5 V of 5 V: ln(5 / 3.5) = 0.3567 ns falling, ln(5 / 1.5) = 1.2040 ns rising
    assert low_side.line_delay_on(1e-9, 5.0, 1.5) == pytest.approx(3.5667494e-10, rel=1e-7, abs=0)
    assert low_side.line_delay_off(1e-9, 5.0, 1.5) == pytest.approx(1.2039728e-9, rel=1e-7, abs=0)


def test_line_time_constant_is_the_level_shifters_without_its_wiring():
    # the level shifter's R_L C_D at tt_27 holds 2 fF of wiring, which the copy leaves out
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    r_l = level_shift.load_resistance(SHIFTER.res_l_um, RECEIVED["tt_27"])
    tau = low_side.line_time_constant(LIDAR, SHIFTER, low, FACTS["tt_27"], RECEIVED["tt_27"])
    assert LIDAR.receiver.wire_c == pytest.approx(2e-15)
    assert tau == pytest.approx(SHIFTER.time_constant - r_l * LIDAR.receiver.wire_c, rel=1e-12, abs=0)


def test_copy_filter_time_constants_take_the_trimmed_copy():
    low = low_side.centred(low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention()), 11.0)
    one = RECEIVED["tt_27"]
    c_node = pulse_filter.filter_node_capacitance(LIDAR, FILTER, LATCH, FACTS["tt_27"], one)
    r_up = pulse_filter.pull_up_resistance(one, 0.0, 5.0)
    tau_on, tau_off = low_side.copy_filter_time_constants(LIDAR, FILTER, LATCH, low, FACTS["tt_27"], one, 5.0)
    assert tau_off == pytest.approx((one["r_heads"] + one["rsh_per_um"] * 39.0) * c_node, rel=1e-12, abs=0)
    assert tau_on == pytest.approx(tau_off + r_up * c_node, rel=1e-12, abs=0)


# LI to LO

# made-up high side terms, each its own value
HIGH_POINT = {"front_on": 0.31e-9, "front_off": 0.47e-9, "receiver_buffer_on": 1.41e-9, "receiver_buffer_off": 1.73e-9,
              "receiver_rise": 2.15e-9, "receiver_fall": 2.07e-9}


@pytest.mark.parametrize("supply, vcc", SUPPLIES, ids=["nominal", "low"])
def test_predict_is_the_sum_of_its_terms_by_hand(supply, vcc):
    low = low_side.centred(low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention()), 11.0)
    facts, one = BY_SUPPLY[supply]["tt_27"], RECEIVED["tt_27"]
    seen = receiver_facts.at_supply(one, supply)
    found = low_side.predict(LIDAR, SHIFTER, FILTER, LATCH, low, CHAIN, facts, one, supply, vcc, HIGH_POINT)

    # each term worked out again
    up_on, up_off = low_side.level_up_delays(low, facts, seen, vcc, LIDAR.l_um)
    tau = low_side.line_time_constant(LIDAR, SHIFTER, low, facts, seen)
    line_on = tau * math.log(vcc / (vcc - seen["v_accept"]))
    line_off = tau * math.log(vcc / seen["v_accept"])
    tau_on, tau_off = low_side.copy_filter_time_constants(LIDAR, FILTER, LATCH, low, facts, seen, vcc)
    c_qb = latch.qb_capacitance(LATCH, facts, 0.0)
    latch_on, _ = latch.set_delay(seen, vcc, tau_on, c_qb, latch.q_capacitance(LATCH, CHAIN[0], facts, 0.0, True))
    latch_off, _ = latch.set_delay(seen, vcc, tau_off, c_qb, latch.q_capacitance(LATCH, CHAIN[0], facts, 0.0, False))
    on = 0.31e-9 + up_on + line_on + math.log(2) * tau_on + latch_on + 1.41e-9
    off = 0.47e-9 + up_off + line_off + math.log(2) * tau_off + latch_off + 1.73e-9

    assert found["delay_on"] == pytest.approx(on, rel=1e-12, abs=0)
    assert found["delay_off"] == pytest.approx(off, rel=1e-12, abs=0)
    assert found["line_on"] == pytest.approx(line_on, rel=1e-12)
    assert found["line_off"] == pytest.approx(line_off, rel=1e-12)
    assert (found["rise"], found["fall"]) == (2.15e-9, 2.07e-9)


def test_predict_sees_the_threshold_off_centre_on_each_edge():
    # v_accept 2.21 V of 5 V: DL falls 2.21 V but rises 2.79 V, so the rising (off) line is the longer
    low = low_side.centred(low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention()), 11.0)
    found = low_side.predict(LIDAR, SHIFTER, FILTER, LATCH, low, CHAIN, FACTS["tt_27"], RECEIVED["tt_27"], "nominal",
                             5.0, HIGH_POINT)
    v_accept = RECEIVED["tt_27"]["v_accept"]
    assert 2.0 < v_accept < 2.4
    assert found["line_off"] / found["line_on"] == pytest.approx(math.log(5 / v_accept) / math.log(5 / (5 - v_accept)),
                                                                 rel=1e-12)
    assert found["line_off"] > 1.3 * found["line_on"]
    assert found["filter_on"] > found["filter_off"]


@pytest.mark.parametrize("run", ["low_hs0", "low_hs4.5"])
def test_centring_leaves_out_a_supply_whose_run_missed_an_edge(run):
    runs = {name: {key: dict(figures) for key, figures in table.items()} for name, table in simulated("pass1").items()}
    runs["tt_125"][run]["missed"] = 1.0
    low = low_side.size(LIDAR, SHIFTER, FILTER, LATCH, contention())
    points = low_side.centring_points(LIDAR, SHIFTER, FILTER, LATCH, low, BY_SUPPLY, RECEIVED, runs)
    assert low_side.missed_runs(runs) == [("tt_125", run)]
    assert len(points) == len(NAMES) * 4 - 2
    assert {(one["corner"], one["supply"]) for one in points if one["corner"] == "tt_125"} == {("tt_125", "nominal")}
