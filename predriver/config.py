"""Reads configs/NAME.toml and the locked specification it names into one Config.

Every physical value is a string with its unit, such as "10 pF".
"""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import paths

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)([A-Za-z]+)\s*")


class ConfigError(Exception):
    """A configuration that can't be used, named by its key."""


@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner of the locked specification."""

    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


@dataclasses.dataclass(frozen=True)
class Receiver:
    pair_w_um: float  # level-shift pair, several times the least width
    res_w_um: float  # res_high_po width of R_L and R_f
    clamp_w_um: float
    block_wn_um: float  # blocking inverter: weak long nfet, strong pfet
    block_ln_um: float
    block_wp_um: float
    accept_wn_um: float  # accepting NOR
    accept_wp_um: float
    latch_wn_um: float
    latch_wp_um: float
    cf_side_um: float  # side of each MIM square of C_f, in series
    wire_c: float  # F, routing on each D node
    slew: float  # V/s, fastest HS ramp
    swing_margin: float
    window_margin: float
    filter_margin: float
    delay_share: float  # s, SET to HO
    hs_share: float  # s, t_LS at HS = 0 less t_LS at HS = 5 V
    limiter_diode_w_um: float  # each of the two diode nfets that set REF above HS
    limiter_diode_l_um: float
    limiter_bias_w_um: float  # series pfets from HB that bias the diodes
    limiter_bias_l_um: float
    limiter_bias_count: int
    clamp_margin: float  # V, least D - HS during a pulse
    ref_droop: float  # V, largest fall of REF while a follower turns on


@dataclasses.dataclass(frozen=True)
class Pulse:
    stage_cap_side_um: float  # square MIM on each delay-line inverter
    margin: float  # Tp over t_LS + t_f + t_latch
    recovery_margin: float  # T_min - Tp over the D node's recovery
    wiring: float  # F, on each floating net of the receiver in the stage times that Tp covers


@dataclasses.dataclass(frozen=True)
class Config:
    name: str
    cload: float  # F, on HO and LO
    freq: float  # Hz
    vcc: float  # V, low side
    vboot: float  # V, HB - HS
    vdd: float  # V, logic
    vdd_low: float  # V, logic at the low supply
    vboot_low: float  # V, HB - HS at the low supply
    edge_margin: float  # edge limit over final-stage target
    l_um: float  # buffer gate length
    first_wn_um: float  # first-stage nfet width
    finger_max_um: float  # widest finger
    input_edge: float  # s, 10-90 % at IN
    edge_limit: float  # s, ho_rise max
    pulse_error_limit: float  # s, ho_pulse max
    receiver: Receiver
    pulse: Pulse
    corners: tuple  # Corner, in specification order
    spec_path: Path


def quantity(table, key, unit, low=None, section=""):
    """Value of table[key], written as 'number unit', in SI units and more than low."""
    where = f"{section}.{key}" if section else key
    if key not in table:
        raise ConfigError(f"missing key {where} (a value in {unit})")
    text = table[key]
    match = QUANTITY.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise ConfigError(f"{where} = {text!r}: write a number and its unit, such as '10 {unit}'")
    number, prefix, found = match.groups()
    if found != unit:
        raise ConfigError(f"{where} = {text!r}: the unit is {unit}, not {prefix}{found}")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise ConfigError(f"{where} = {text!r}: not a finite number")
    if low is not None and not value > low:
        raise ConfigError(f"{where} = {text!r}: must be more than {low:g} {unit}")
    return value


def ratio(table, key, low, section=""):
    where = f"{section}.{key}" if section else key
    if key not in table:
        raise ConfigError(f"missing key {where} (a plain number)")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > low:
        raise ConfigError(f"{where} = {value!r}: must be a plain number more than {low:g}")
    return float(value)


def count(table, key, section=""):
    where = f"{section}.{key}" if section else key
    if key not in table:
        raise ConfigError(f"missing key {where} (a whole number)")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ConfigError(f"{where} = {value!r}: must be a whole number of at least 1")
    return value


def section(table, name):
    if not isinstance(table.get(name), dict):
        raise ConfigError(f"missing section [{name}]")
    return table[name]


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{what} {path} is not TOML: {error}") from None


def corner_of(entry, path):
    try:
        return Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                      entry.get("res", "typ"), entry.get("cap", "typ"))
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: a [[corner]] is incomplete or garbled ({error})") from None


def corners_of(spec, spec_path):
    found = [corner_of(entry, spec_path) for entry in spec.get("corner", [])]
    if not found:
        raise ConfigError(f"{spec_path} has no [[corner]]")
    return tuple(found)


def own_corners(table, path):
    """The configuration's own [[corner]] entries, added to the specification's."""
    return tuple(corner_of(entry, path) for entry in table.get("corner", []))


def receiver_of(table):
    def um(key):
        return round(quantity(table, key, "m", 0.0, "receiver") * 1e6, 4)

    return Receiver(
        pair_w_um=um("pair_w"), res_w_um=um("res_w"), clamp_w_um=um("clamp_w"),
        block_wn_um=um("block_wn"), block_ln_um=um("block_ln"), block_wp_um=um("block_wp"),
        accept_wn_um=um("accept_wn"), accept_wp_um=um("accept_wp"),
        latch_wn_um=um("latch_wn"), latch_wp_um=um("latch_wp"), cf_side_um=um("cf_side"),
        wire_c=quantity(table, "wire_c", "F", 0.0, "receiver"),
        slew=ratio(table, "slew_v_per_ns", 0.0, "receiver") * 1e9,
        swing_margin=ratio(table, "swing_margin", 1.0, "receiver"),
        window_margin=ratio(table, "window_margin", 1.0, "receiver"),
        filter_margin=ratio(table, "filter_margin", 1.0, "receiver"),
        delay_share=quantity(table, "delay_share", "s", 0.0, "receiver"),
        hs_share=quantity(table, "hs_share", "s", 0.0, "receiver"),
        limiter_diode_w_um=um("limiter_diode_w"), limiter_diode_l_um=um("limiter_diode_l"),
        limiter_bias_w_um=um("limiter_bias_w"), limiter_bias_l_um=um("limiter_bias_l"),
        limiter_bias_count=count(table, "limiter_bias_count", "receiver"),
        clamp_margin=quantity(table, "clamp_margin", "V", 0.0, "receiver"),
        ref_droop=quantity(table, "ref_droop", "V", 0.0, "receiver"),
    )


def pulse_of(table):
    return Pulse(
        stage_cap_side_um=round(quantity(table, "stage_cap_side", "m", 0.0, "pulse") * 1e6, 4),
        margin=ratio(table, "margin", 1.0, "pulse"),
        recovery_margin=ratio(table, "recovery_margin", 1.0, "pulse"),
        wiring=quantity(table, "wiring", "F", 0.0, "pulse"),
    )


def limit_of(spec, row, spec_path):
    """Max of a specification row, in its printed unit."""
    for entry in spec.get("spec", []):
        if entry.get("name") == row and "max" in entry:
            return float(entry["max"])
    raise ConfigError(f"{spec_path} has no [[spec]] row {row} with a max")


def check_corner_params(spec, values, spec_path):
    """Stops where a configuration value differs from a parameter of a locked corner."""
    for entry in spec.get("corner", []):
        for key, value in values.items():
            given = entry.get("params", {}).get(key)
            if given is None or abs(float(given) - value) > 1e-9 * max(abs(value), 1e-30):
                raise ConfigError(f"{key} = {value:g} differs from corner {entry.get('name')}'s {key} = {given} in {spec_path}")


def load(path):
    """Config of configs/NAME.toml with the corners and limits of its specification."""
    path = Path(path)
    table = read_toml(path, "configuration")
    name = table.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ConfigError(f"{path}: missing key name (lower-case letters, digits and _)")
    load_, supplies = section(table, "load"), section(table, "supplies")
    margins, buffer = section(table, "margins"), section(table, "buffer")

    if "spec" not in table or not isinstance(table["spec"], str):
        raise ConfigError(f"{path}: missing key spec (the locked limits file)")
    spec_path = paths.ROOT / table["spec"]
    spec = read_toml(spec_path, "specification")

    # values that the locked corners repeat
    values = dict(
        cload=quantity(load_, "cload", "F", 0.0, "load"),
        freq=quantity(load_, "freq", "Hz", 0.0, "load"),
        vcc=quantity(supplies, "vcc", "V", 0.0, "supplies"),
        vboot=quantity(supplies, "vboot", "V", 0.0, "supplies"),
    )
    check_corner_params(spec, values, spec_path)

    return Config(
        name=name,
        **values,
        vdd=quantity(supplies, "vdd", "V", 0.0, "supplies"),
        vdd_low=quantity(supplies, "vdd_low", "V", 0.0, "supplies"),
        vboot_low=quantity(supplies, "vboot_low", "V", 0.0, "supplies"),
        edge_margin=ratio(margins, "edge", 1.0, "margins"),
        l_um=quantity(buffer, "l", "m", 0.0, "buffer") * 1e6,
        first_wn_um=quantity(buffer, "first_wn", "m", 0.0, "buffer") * 1e6,
        finger_max_um=quantity(buffer, "finger_max", "m", 0.0, "buffer") * 1e6,
        input_edge=quantity(buffer, "input_edge", "s", 0.0, "buffer"),
        edge_limit=limit_of(spec, "ho_rise", spec_path) * 1e-9,  # ns
        pulse_error_limit=limit_of(spec, "ho_pulse", spec_path) * 1e-9,
        receiver=receiver_of(section(table, "receiver")),
        pulse=pulse_of(section(table, "pulse")),
        corners=corners_of(spec, spec_path) + own_corners(table, path),
        spec_path=spec_path,
    )
