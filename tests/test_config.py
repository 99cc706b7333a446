"""Tests of predriver.config on configs/lidar_pulse.toml, its variants and the cases in tests/cases/configs/."""

from pathlib import Path

import pytest

from predriver import config, paths
from predriver.config import ConfigError

CASES = Path(__file__).resolve().parent / "cases" / "configs"
LIDAR = paths.config_file("lidar_pulse")
CORNERS = ["tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125", "ss_125_low"]


def variant(tmp_path, old, new):
    """configs/lidar_pulse.toml with one line changed, written to tmp_path."""
    text = LIDAR.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {LIDAR}"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def fails(path, *words):
    with pytest.raises(ConfigError) as error:
        config.load(path)
    for word in words:
        assert word in str(error.value), f"{word!r} not in: {error.value}"


def test_lidar_pulse_loads():
    c = config.load(LIDAR)
    assert c.name == "lidar_pulse"
    assert c.cload == pytest.approx(10e-12, rel=1e-12)
    assert c.freq == pytest.approx(10e6, rel=1e-12)
    assert (c.vcc, c.vboot) == (pytest.approx(5.0), pytest.approx(5.0))
    assert c.vdd == pytest.approx(1.8)
    assert c.edge_limit == pytest.approx(4e-9)  # ho_rise max
    assert c.l_um == pytest.approx(0.5) and c.first_wn_um == pytest.approx(1.0) and c.finger_max_um == pytest.approx(5.0)
    assert c.input_edge == pytest.approx(0.4e-9)
    assert [corner.name for corner in c.corners] == CORNERS


@pytest.mark.parametrize("case, words", [
    ("missing_cload.toml", ["missing key load.cload"]),
    ("wrong_unit_cload.toml", ["load.cload", "'10 pV'", "the unit is F"]),
    ("zero_cload.toml", ["load.cload", "must be more than 0"]),
    ("negative_cload.toml", ["load.cload", "must be more than 0"]),
])
def test_bad_case_raises_naming_the_key(case, words):
    fails(CASES / case, *words)


def test_file_that_is_not_toml_fails():
    fails(CASES / "not_toml.toml", "is not TOML")


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.toml", "does not exist")


@pytest.mark.parametrize("old, new, key", [
    ('freq = "10 MHz"', 'freq = "0 MHz"', "load.freq"),
    ('vcc = "5 V"', 'vcc = "0 V"', "supplies.vcc"),
    ('vboot = "5 V"', 'vboot = "-5 V"', "supplies.vboot"),
    ('vdd = "1.8 V"', 'vdd = "0 V"', "supplies.vdd"),
    ('l = "0.5 um"', 'l = "0 um"', "buffer.l"),
    ('first_wn = "1 um"', 'first_wn = "0 um"', "buffer.first_wn"),
    ('finger_max = "5 um"', 'finger_max = "0 um"', "buffer.finger_max"),
    ('input_edge = "0.4 ns"', 'input_edge = "0 ns"', "buffer.input_edge"),
    ('cload = "10 pF"', "cload = 10e-12", "load.cload"),  # bare number
    ('cload = "10 pF"', 'cload = "10pF pF"', "load.cload"),
    ('vdd = "1.8 V"', 'vdd = "1.8 A"', "supplies.vdd"),
])
def test_each_quantity_at_its_bound_or_garbled_fails(tmp_path, old, new, key):
    fails(variant(tmp_path, old, new), key)


@pytest.mark.parametrize("old, new, attribute, value", [
    ('vdd = "1.8 V"', 'vdd = "1 uV"', "vdd", 1e-6),
    ('l = "0.5 um"', 'l = "1e-6 um"', "l_um", 1e-6),
    ('first_wn = "1 um"', 'first_wn = "1 nm"', "first_wn_um", 1e-3),
    ('finger_max = "5 um"', 'finger_max = "1 nm"', "finger_max_um", 1e-3),
    ('input_edge = "0.4 ns"', 'input_edge = "1 fs"', "input_edge", 1e-15),
])
def test_each_quantity_just_past_its_bound_loads(tmp_path, old, new, attribute, value):
    assert getattr(config.load(variant(tmp_path, old, new)), attribute) == pytest.approx(value, rel=1e-9)


def test_quantity_just_past_zero_passes_and_zero_fails():
    # cload, freq, vcc and vboot must also match the locked corners, so their bound is tried here alone
    assert config.quantity({"cload": "1e-30 F"}, "cload", "F", 0.0) == pytest.approx(1e-30)
    with pytest.raises(ConfigError, match="cload"):
        config.quantity({"cload": "0 F"}, "cload", "F", 0.0)


def test_edge_margin_of_exactly_one_fails(tmp_path):
    fails(variant(tmp_path, "edge = 1.5", "edge = 1.0"), "margins.edge")


def test_edge_margin_just_above_one_loads(tmp_path):
    assert config.load(variant(tmp_path, "edge = 1.5", "edge = 1.0001")).edge_margin == pytest.approx(1.0001)


@pytest.mark.parametrize("new", ["edge = true", 'edge = "1.5"'])
def test_edge_margin_not_a_number_fails(tmp_path, new):
    fails(variant(tmp_path, "edge = 1.5", new), "margins.edge")


@pytest.mark.parametrize("old, new, key", [
    ('cload = "10 pF"', 'cload = "11 pF"', "cload"),
    ('cload = "10 pF"', 'cload = "9.999 pF"', "cload"),
    ('freq = "10 MHz"', 'freq = "20 MHz"', "freq"),
    ('vboot = "5 V"', 'vboot = "4.5 V"', "vboot"),
])
def test_disagreement_with_the_locked_corners_fails(tmp_path, old, new, key):
    fails(variant(tmp_path, old, new), f"{key} = ", "differs from corner tt_27")


def test_missing_section_fails(tmp_path):
    fails(variant(tmp_path, "[margins]", "[margin]"), "missing section [margins]")


@pytest.mark.parametrize("old, new, key", [
    ('cload = "10 pF"', 'cload = "1e999 pF"', "load.cload"),
    ("edge = 1.5", "edge = inf", "margins.edge"),
    ("edge = 1.5", "edge = nan", "margins.edge"),
])
def test_a_value_that_is_not_finite_fails(tmp_path, old, new, key):
    fails(variant(tmp_path, old, new), key)


def test_own_corners_agree_with_the_signoff_configuration():
    signoff = config.read_toml(paths.ROOT / "signoff" / "lidar_pulse.toml", "signoff configuration")
    locked = {entry["name"] for entry in config.read_toml(paths.ROOT / "signoff" / "lidar_pulse.limits.toml", "spec")["corner"]}
    own = [entry for entry in signoff.get("corner", []) if entry["name"] not in locked]
    loaded = config.load(LIDAR)
    assert [(c.name, c.process, c.temp, c.vdd, c.res, c.cap) for c in loaded.corners if c.name not in locked] == \
        [(e["name"], e["process"], float(e["temp"]), float(e["vdd"]), e["res"], e["cap"]) for e in own]


def test_an_own_corner_without_its_temperature_fails(tmp_path):
    fails(variant(tmp_path, "temp = 125\n", ""), "a [[corner]] is incomplete")
