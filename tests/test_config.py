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
    assert c.cload == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert c.freq == pytest.approx(10e6, rel=1e-12, abs=0)
    assert (c.vcc, c.vboot) == (pytest.approx(5.0), pytest.approx(5.0))
    assert c.vdd == pytest.approx(1.8)
    assert (c.vdd_low, c.vboot_low) == (pytest.approx(1.62), pytest.approx(4.5))
    assert c.edge_limit == pytest.approx(4e-9, rel=1e-12, abs=0)  # ho_rise max
    assert c.l_um == pytest.approx(0.5) and c.first_wn_um == pytest.approx(1.0) and c.finger_max_um == pytest.approx(5.0)
    assert c.input_edge == pytest.approx(0.4e-9, rel=1e-12, abs=0)
    assert [corner.name for corner in c.corners] == CORNERS
    r = c.receiver
    assert r.pair_w_um == 4.0
    assert (r.limiter_diode_w_um, r.limiter_diode_l_um) == (2.0, 0.5)
    assert (r.limiter_bias_w_um, r.limiter_bias_l_um, r.limiter_bias_count) == (0.42, 4.0, 15)
    assert (r.clamp_margin, r.ref_droop) == (pytest.approx(0.3), pytest.approx(0.15))
    assert c.pulse.wiring == pytest.approx(5e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("case, words", [
    ("missing_cload.toml", ["missing key load.cload"]),
    ("wrong_unit_cload.toml", ["load.cload", "'10 pV'", "the unit is F"]),
    ("zero_cload.toml", ["load.cload", "must be more than 0"]),
    ("negative_cload.toml", ["load.cload", "must be more than 0"]),
])
def test_bad_case_raises_naming_the_key(case, words):
    fails(CASES / case, *words)


# each broken case is configs/lidar_pulse.toml with one key broken: put back, the case loads
@pytest.mark.parametrize("case, broken, restored", [
    ("missing_cload.toml", '[load]\n', '[load]\ncload = "10 pF"\n'),
    ("wrong_unit_cload.toml", 'cload = "10 pV"', 'cload = "10 pF"'),
    ("zero_cload.toml", 'cload = "0 pF"', 'cload = "10 pF"'),
    ("negative_cload.toml", 'cload = "-1 pF"', 'cload = "10 pF"'),
    ("not_toml.toml", 'spec = "signoff/lidar_pulse.limits.toml\n', 'spec = "signoff/lidar_pulse.limits.toml"\n'),
])
def test_bad_case_fails_on_its_one_key_only(tmp_path, case, broken, restored):
    text = (CASES / case).read_text()
    assert text.count(broken) == 1
    path = tmp_path / case
    path.write_text(text.replace(broken, restored))
    assert config.load(path) == config.load(LIDAR)


def test_heavy_load_is_lidar_pulse_at_50_pf():
    heavy, lidar = config.load(CASES / "heavy_load.toml"), config.load(LIDAR)
    assert heavy.name == "heavy_load"
    assert heavy.cload == pytest.approx(50e-12, rel=1e-12, abs=0)
    assert (heavy.vdd_low, heavy.vboot_low) == (lidar.vdd_low, lidar.vboot_low)
    assert heavy.receiver == lidar.receiver
    assert heavy.pulse == lidar.pulse


def test_file_that_is_not_toml_fails():
    fails(CASES / "not_toml.toml", "is not TOML")


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.toml", "does not exist")


@pytest.mark.parametrize("old, new, key", [
    ('freq = "10 MHz"', 'freq = "0 MHz"', "load.freq"),
    ('vcc = "5 V"', 'vcc = "0 V"', "supplies.vcc"),
    ('vboot = "5 V"', 'vboot = "-5 V"', "supplies.vboot"),
    ('vdd = "1.8 V"', 'vdd = "0 V"', "supplies.vdd"),
    ('l = "0.5 um" ', 'l = "0 um" ', "buffer.l"),  # the trailing space leaves limiter_diode_l alone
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
    ('l = "0.5 um" ', 'l = "1e-6 um" ', "l_um", 1e-6),
    ('first_wn = "1 um"', 'first_wn = "1 nm"', "first_wn_um", 1e-3),
    ('finger_max = "5 um"', 'finger_max = "1 nm"', "finger_max_um", 1e-3),
    ('input_edge = "0.4 ns"', 'input_edge = "1 fs"', "input_edge", 1e-15),
])
def test_each_quantity_just_past_its_bound_loads(tmp_path, old, new, attribute, value):
    assert getattr(config.load(variant(tmp_path, old, new)), attribute) == pytest.approx(value, rel=1e-9, abs=0)


# the low supply and the swing limiter
NEW_KEYS = [
    ('vdd_low = "1.62 V"', "supplies.vdd_low", "vdd_low", "V", 1e-6),
    ('vboot_low = "4.5 V"', "supplies.vboot_low", "vboot_low", "V", 1e-6),
    ('limiter_diode_w = "2 um"', "receiver.limiter_diode_w", "limiter_diode_w_um", "um", 1e-4),
    ('limiter_diode_l = "0.5 um"', "receiver.limiter_diode_l", "limiter_diode_l_um", "um", 1e-4),
    ('limiter_bias_w = "0.42 um"', "receiver.limiter_bias_w", "limiter_bias_w_um", "um", 1e-4),
    ('limiter_bias_l = "4 um"', "receiver.limiter_bias_l", "limiter_bias_l_um", "um", 1e-4),
    ('clamp_margin = "0.3 V"', "receiver.clamp_margin", "clamp_margin", "V", 1e-6),
    ('ref_droop = "0.15 V"', "receiver.ref_droop", "ref_droop", "V", 1e-6),
    ('wiring = "5 fF"', "pulse.wiring", "wiring", "F", 1e-18),
]


def loaded_value(path, attribute):
    loaded = config.load(path)
    for part in (loaded, loaded.receiver, loaded.pulse):
        if hasattr(part, attribute):
            return getattr(part, attribute)
    raise AttributeError(attribute)


@pytest.mark.parametrize("line, key, attribute, unit, least", NEW_KEYS, ids=[row[1] for row in NEW_KEYS])
def test_new_key_missing_fails_naming_it(tmp_path, line, key, attribute, unit, least):
    fails(variant(tmp_path, line + "\n", ""), f"missing key {key}")


@pytest.mark.parametrize("line, key, attribute, unit, least", NEW_KEYS, ids=[row[1] for row in NEW_KEYS])
@pytest.mark.parametrize("value", ["0 {unit}", "-1 {unit}", "1 A", "1e999 {unit}", "{unit}", 1.0],
                         ids=["zero", "negative", "wrong-unit", "infinite", "no-number", "bare-number"])
def test_new_key_at_its_bound_or_garbled_fails(tmp_path, line, key, attribute, unit, least, value):
    name = line.split(" = ")[0]
    written = f'"{value.format(unit=unit)}"' if isinstance(value, str) else repr(value)
    fails(variant(tmp_path, line, f"{name} = {written}"), key)


@pytest.mark.parametrize("line, key, attribute, unit, least", NEW_KEYS, ids=[row[1] for row in NEW_KEYS])
def test_new_key_just_past_its_bound_loads(tmp_path, line, key, attribute, unit, least):
    # a hair above zero; the widths and lengths are rounded to 1e-4 um, so 1e-4 um is their least
    name = line.split(" = ")[0]
    path = variant(tmp_path, line, f'{name} = "{least:g} {unit}"')
    assert loaded_value(path, attribute) == pytest.approx(least, rel=1e-9, abs=0)


# the limiter's bias pfets in series, a whole number
BIAS_COUNT = "limiter_bias_count = 15"


def test_limiter_bias_count_missing_fails_naming_it(tmp_path):
    fails(variant(tmp_path, BIAS_COUNT, ""), "missing key receiver.limiter_bias_count")


@pytest.mark.parametrize("written", ["0", "-1", "1.5", "3.0", '"3"', "true"],
                         ids=["zero", "negative", "fraction", "float", "string", "boolean"])
def test_limiter_bias_count_at_its_bound_or_garbled_fails(tmp_path, written):
    fails(variant(tmp_path, BIAS_COUNT, f"limiter_bias_count = {written}"), "receiver.limiter_bias_count",
          "whole number")


@pytest.mark.parametrize("count", [1, 2])
def test_limiter_bias_count_from_one_up_loads(tmp_path, count):
    path = variant(tmp_path, BIAS_COUNT, f"limiter_bias_count = {count}")
    assert config.load(path).receiver.limiter_bias_count == count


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
    # signoff's own corners at the nominal supply are the configuration's own corners; those at the low supply
    # (ss_125_low_supply) are a corner of the configuration run at vdd_low with HB - HS and VCC at vboot_low,
    # which the sizing covers at every corner
    signoff = config.read_toml(paths.ROOT / "signoff" / "lidar_pulse.toml", "signoff configuration")
    locked = {entry["name"] for entry in config.read_toml(paths.ROOT / "signoff" / "lidar_pulse.limits.toml", "spec")["corner"]}
    own = [entry for entry in signoff.get("corner", []) if entry["name"] not in locked]
    loaded = config.load(LIDAR)
    at_low = [entry for entry in own if float(entry["params"]["vboot"]) == loaded.vboot_low]
    nominal = [entry for entry in own if entry not in at_low]
    assert [(c.name, c.process, c.temp, c.vdd, c.res, c.cap) for c in loaded.corners if c.name not in locked] == \
        [(e["name"], e["process"], float(e["temp"]), float(e["vdd"]), e["res"], e["cap"]) for e in nominal]
    assert all(float(e["params"]["vboot"]) == loaded.vboot and float(e["params"]["vcc"]) == loaded.vcc
               for e in nominal)

    assert [entry["name"] for entry in at_low] == ["ss_125_low_supply"]
    kinds = {(c.process, c.temp, c.res, c.cap) for c in loaded.corners}
    for entry in at_low:
        assert (float(entry["vdd"]), float(entry["params"]["vcc"])) == (loaded.vdd_low, loaded.vboot_low), entry["name"]
        assert (entry["process"], float(entry["temp"]), entry["res"], entry["cap"]) in kinds, entry["name"]
        assert (float(entry["params"]["cload"]), float(entry["params"]["freq"])) == (loaded.cload, loaded.freq)


def test_an_own_corner_without_its_temperature_fails(tmp_path):
    fails(variant(tmp_path, "temp = 125\n", ""), "a [[corner]] is incomplete")
