"""Tests of predriver.crossings: supplies at the crossings and the limits it reports against."""

import dataclasses
import math

import pytest

from predriver import config, crossings, paths, simulate

LIDAR = config.load(paths.config_file("lidar_pulse"))
MET = {"delay_on_ns": 7.0, "delay_off_ns": 8.0, "rise_ns": 2.6, "fall_ns": 2.7, "pulse_error_ns": 0.9,
       "after_short_v": 0.0}


def test_low_supply_droops_vdd_vboot_and_vcc_and_nominal_keeps_the_configuration():
    corner = crossings.CROSSINGS[0]
    nominal = simulate.bench_params(LIDAR, corner, 5.0, "nominal")
    low = simulate.bench_params(LIDAR, corner, 5.0, "low")
    assert (nominal["vdd"], nominal["vboot"], nominal["vcc"], nominal["hs"]) == (1.8, 5.0, 5.0, 5.0)
    assert (low["vdd"], low["vboot"], low["vcc"], low["hs"]) == (1.62, 4.5, 4.5, 5.0)
    assert low["cload"] == nominal["cload"] == LIDAR.cload


LIMITS = crossings.limits(LIDAR)


def test_limits_come_from_the_locked_rows():
    assert LIMITS == {"delay_on_ns": 15.0, "delay_off_ns": 15.0, "rise_ns": 4.0, "fall_ns": 4.0, "pulse_error_ns": 3.0,
                      "after_short_v": 0.5}


@pytest.mark.parametrize("name", list(LIMITS))
def test_a_figure_just_past_its_limit_is_a_miss_and_one_at_it_is_not(name):
    limit = LIMITS[name]
    assert crossings.misses(MET | {name: limit * 1.001 + 1e-6}, LIMITS) == [name]
    assert crossings.misses(MET | {name: limit}, LIMITS) == []


def test_a_figure_that_is_not_a_number_is_a_miss():
    assert crossings.misses(MET | {"rise_ns": math.nan}, LIMITS) == ["rise_ns"]


def test_a_run_without_a_figure_fails():
    with pytest.raises(KeyError):
        crossings.misses({key: value for key, value in MET.items() if key != "after_short_v"}, LIMITS)


def test_report_names_every_run_that_misses():
    results = [("ss_m40_high", "nominal", 0.0, MET), ("ff_125_low", "low", 5.0, MET | {"delay_off_ns": 15.2})]
    text = crossings.report(LIDAR, results)
    assert "| ff_125_low | low | 5 |" in text and "delay_off_ns |" in text
    assert "Runs that miss a limit: ff_125_low at low supply, HS 5 V." in text
    assert text.rstrip().endswith("doc/high_side.md (section Crossings) gives its cause.")
    assert crossings.report(LIDAR, results[:1]).rstrip().endswith("Runs that miss a limit: none.")


def test_a_specification_without_a_row_fails(tmp_path):
    spec = tmp_path / "nokit.limits.toml"
    spec.write_text(LIDAR.spec_path.read_text().replace('name = "ho_pulse"', 'name = "ho_pulse_elsewhere"'))
    with pytest.raises(config.ConfigError, match="no \\[\\[spec\\]\\] row ho_pulse with a max"):
        crossings.limits(dataclasses.replace(LIDAR, spec_path=spec))
