"""Tests of the bounds that the sizing puts on the swing limiter's bias, which limiter_bias_count sets."""

import copy
import re
from pathlib import Path

import pytest

from predriver import config, paths
from predriver.facts import buffer as buffer_facts, receiver as receiver_facts
from predriver.sizing import level_shift
from predriver.sizing.buffer import SizingError

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
FACTS = {corner.name: buffer_facts.read(CASES / "devices" / f"{corner.name}.json") for corner in LIDAR.corners}
RECEIVED = {corner.name: receiver_facts.read(CASES / "receiver_facts" / f"{corner.name}.json", LIDAR.vboot,
                                             LIDAR.vboot_low) for corner in LIDAR.corners}


def with_bias(corner, supply, current):
    """The committed facts with one corner's bias current at one supply replaced."""
    found = copy.deepcopy(RECEIVED)
    if supply == "nominal":
        found[corner]["i_bias"] = current
    else:
        found[corner]["low"]["i_bias"] = current
    return found


def test_bounds_by_hand():
    # 2/0.5 um diodes are 4 squares, so 4 x 100 nA; the top is the detector's 5 uA
    assert level_shift.bias_current_bounds(LIDAR) == (pytest.approx(400e-9, rel=1e-12), 5e-6)


def test_committed_facts_sit_inside_the_bounds():
    # fifteen 0.42/4 um pfets give 0.78 to 1.91 uA over the corners and supplies
    assert level_shift.bias_misses(LIDAR, RECEIVED) == []


@pytest.mark.parametrize("supply", ["nominal", "low"])
@pytest.mark.parametrize("current, missed", [(399e-9, True), (401e-9, False), (4.99e-6, False), (5.01e-6, True)],
                         ids=["under-least", "at-least", "at-most", "over-most"])
def test_a_bias_just_past_a_bound_is_a_miss(supply, current, missed):
    found = level_shift.bias_misses(LIDAR, with_bias("ss_125", supply, current))
    assert found == ([f"{current * 1e6:.3g} uA at ss_125, {supply} supply"] if missed else [])


@pytest.mark.parametrize("order", [0, 1], ids=["low-first", "high-first"])
def test_misses_at_two_corners_are_both_told(order):
    found = with_bias("ff_m40", "nominal", 6e-6)
    found["ss_125"]["low"]["i_bias"] = 0.3e-6
    if order:
        found = dict(reversed(found.items()))
    misses = level_shift.bias_misses(LIDAR, found)
    assert sorted(misses) == ["0.3 uA at ss_125, low supply", "6 uA at ff_m40, nominal supply"]


def test_sizing_stops_naming_the_count():
    with pytest.raises(SizingError, match=re.escape("receiver.limiter_bias_count = 15 biases the limiter outside "
                                                    "0.4 to 5 uA: 5.01 uA at tt_27, nominal supply")):
        level_shift.size(LIDAR, FACTS, with_bias("tt_27", "nominal", 5.01e-6), receiver_facts.PAIR_LENGTHS_UM)


def test_garbled_bias_fails():
    found = copy.deepcopy(RECEIVED)
    del found["tt_27"]["low"]
    with pytest.raises(receiver_facts.FactError, match="no receiver facts at the supply 'low'"):
        level_shift.bias_misses(LIDAR, found)
    assert level_shift.bias_misses(LIDAR, with_bias("tt_27", "nominal", float("nan"))) == [
        "nan uA at tt_27, nominal supply"]
