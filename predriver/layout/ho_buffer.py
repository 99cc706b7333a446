"""HO buffer layout: the tapered inverter chain in its own deep n-well domain, drawn from a sizing."""

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import primitives as pr
from . import tech
from .tech import nm, snap_up

PEAK_CURRENT_MA = 20.0  # final stage, on HB, HS and OUT
GATE_RISER_UM = 0.6  # two via1 columns
CLEAR_UM = max(tech.M1_WIDE_SPACE, tech.M2_WIDE_SPACE) + 0.02  # wide-metal spacing and margin
MAX_FINGER_W_UM = 10.0  # inside the 15 um tap reach of LU.2.1, LU.3
PORTS = ("IN", "OUT", "HB", "HS", "GND")
STAGE_KEYS = ("name", "input", "output", "wf_n_um", "nf_n", "wf_p_um", "nf_p")


class SizingError(ValueError):
    """A sizing that can't be drawn, with the stage and key named in the message."""


@dataclass(frozen=True)
class Stage:
    name: str
    input: str
    output: str
    wn: float  # um, per finger
    nfn: int
    wp: float  # um, per finger
    nfp: int

    @property
    def width_um(self):
        """Gate width of both devices, um."""
        return self.wn * self.nfn + self.wp * self.nfp


def _number(where, key, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"sizing: {where}: {key} is {value!r}, not a number")
    if value < low or (high is not None and value > high):
        bound = f"from {low:g} to {high:g}" if high is not None else f"at least {low:g}"
        raise SizingError(f"sizing: {where}: {key} = {value:g}, it must be {bound}")
    try:
        nm(value)
    except ValueError:
        raise SizingError(f"sizing: {where}: {key} = {value:g} um is not on the {tech.GRID} um grid") from None
    return float(value)


def _count(where, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"sizing: {where}: {key} is {value!r}, not a whole number of fingers")
    if value < 1:
        raise SizingError(f"sizing: {where}: {key} = {value}, at least 1 finger is needed")
    return value


def read_sizing(sizing):
    """Top cell name, gate length in um and stages of a sizing dict."""
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing: expected a JSON object, got {type(sizing).__name__}")
    for key in ("l_um", "stages"):
        if key not in sizing:
            raise SizingError(f"sizing: the key {key!r} is missing")
    cell = sizing.get("cell", "ho_buffer")
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise SizingError(f"sizing: cell {cell!r} is no cell name")
    l_um = _number("l_um", "l_um", sizing["l_um"], tech.GATE_MIN_L_MV)
    if not isinstance(sizing["stages"], list) or not sizing["stages"]:
        raise SizingError("sizing: stages must be a list of at least one stage")
    stages = []
    for n, raw in enumerate(sizing["stages"], 1):
        if not isinstance(raw, dict):
            raise SizingError(f"sizing: stage {n} is {raw!r}, not an object")
        where = f"stage {n} ({raw.get('name', '?')})"
        if missing := [key for key in STAGE_KEYS if key not in raw]:
            raise SizingError(f"sizing: {where}: the key {missing[0]!r} is missing")
        for key in ("name", "input", "output"):
            if not isinstance(raw[key], str) or not re.fullmatch(r"[A-Za-z_]\w*", raw[key]):
                raise SizingError(f"sizing: {where}: {key} {raw[key]!r} is no net or stage name")
        stages.append(Stage(raw["name"], raw["input"], raw["output"],
                            _number(where, "wf_n_um", raw["wf_n_um"], tech.GATE_MIN_W, MAX_FINGER_W_UM), _count(where, "nf_n", raw["nf_n"]),
                            _number(where, "wf_p_um", raw["wf_p_um"], tech.GATE_MIN_W, MAX_FINGER_W_UM), _count(where, "nf_p", raw["nf_p"])))
    expected = "IN"
    for n, stage in enumerate(stages, 1):
        if stage.input != expected:
            raise SizingError(f"sizing: stage {n} ({stage.name}): input {stage.input!r}, but the chain brings {expected!r}")
        last = n == len(stages)
        if last and stage.output != "OUT":
            raise SizingError(f"sizing: stage {n} ({stage.name}): the last stage's output is {stage.output!r}, not 'OUT'")
        if not last and (stage.output in PORTS or stage.output in [one.output for one in stages[:n - 1]]):
            raise SizingError(f"sizing: stage {n} ({stage.name}): output {stage.output!r} is a port or an earlier stage's net")
        expected = stage.output
    return cell, l_um, stages


def _current_width(current_ma, density_ma_per_um):
    """Metal width in nm that carries a current at a density."""
    return snap_up(math.ceil(current_ma / density_ma_per_um / tech.DBU))


def _box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def draw(sizing, peak_current_ma=PEAK_CURRENT_MA):
    """Buffer drawn into a new db.Layout, returned with its top cell."""
    cell_name, l_um, stages = read_sizing(sizing)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell_name)
    clear, gate_width = nm(CLEAR_UM), nm(GATE_RISER_UM)

    # rows in y
    wn_max = max(nm(stage.wn) for stage in stages)
    wp_max = max(nm(stage.wp) for stage in stages)
    middle = snap_up(nm(max(2 * pr.bar_reach_um() + tech.NPC_SPACE, tech.HVNWELL_NDIFF_SPACE + tech.HVNWELL_PDIFF_ENC)))
    p_bottom = wn_max + middle
    y_p = p_bottom + wp_max
    rail = max(_current_width(peak_current_ma, tech.MET1_J_RMS), nm(tech.M1_WIDTH))
    hs_top, hb_bottom = -clear, y_p + clear
    hs_rail_y, hb_rail_y = (hs_top - rail, hs_top), (hb_bottom, hb_bottom + rail)
    hs_tap_y = -nm(max(tech.NDIFF_PTAP_MV_SPACE, tech.GATE_TAP_SPACE)) - nm(pr.TAP_STRIP)
    hb_tap_y = y_p + nm(max(tech.DIFF_MV_TAP_SPACE, tech.GATE_TAP_SPACE))

    # columns in x, IN riser first
    final = stages[-1].width_um
    out_risers, gate_riser = [], db.Box(0, hs_top + clear, gate_width, hb_bottom - clear)
    pr.draw_box(top, tech.MET1, gate_riser)
    pins = {"IN": ("met1", gate_riser)}
    left = gate_riser.right + clear
    for n, stage in enumerate(stages):
        nfet = pr.mos(top, "n", left, 0, l_um, stage.wn, stage.nfn, bar="top")
        pfet = pr.mos(top, "p", left, y_p - nm(stage.wp), l_um, stage.wp, stage.nfp, bar="bottom")
        right = max(nfet.diff.right, pfet.diff.right)
        for index in nfet.sources:
            strip = nfet.strips[index]
            pr.rect(top, tech.MET1, strip.left, hs_top, strip.right, strip.top)
        for index in pfet.sources:
            strip = pfet.strips[index]
            pr.rect(top, tech.MET1, strip.left, strip.bottom, strip.right, hb_bottom)
        for device in (nfet, pfet):  # gate straps to the left riser
            pr.rect(top, tech.MET1, gate_riser.left, device.strap.bottom, device.strap.right, device.strap.top)

        # drain buses and output riser
        current = peak_current_ma * stage.width_um / final
        out_width = max(gate_width, _current_width(current, tech.MET2_J_RMS))
        out_x = (right + clear, right + clear + out_width)
        buses = []
        for device in (nfet, pfet):
            height = max(device.diff.height(), _current_width(current, tech.MET2_J_RMS), nm(tech.VIA1_SIZE + 2 * tech.M2_VIA1_ENC_DIR))
            centre = device.diff.center().y
            bottom = tech.snap_down(centre - height // 2)
            bus = pr.rect(top, tech.MET2, device.strips[device.drains[0]].left, bottom, out_x[1], bottom + snap_up(height))
            buses.append(bus)
            for index in device.drains:
                pr.via1s(top, device.strips[index] & bus)
        out_riser = pr.rect(top, tech.MET2, out_x[0], buses[0].bottom, out_x[1], buses[1].top)
        out_risers.append(out_riser)
        if n + 1 < len(stages):  # next gate riser under its right part
            gate_riser = pr.rect(top, tech.MET1, out_riser.right - gate_width, hs_top + clear, out_riser.right, hb_bottom - clear)
            pr.via1s(top, gate_riser & out_riser)
        left = out_riser.right + clear
    pins["OUT"] = ("met2", out_risers[-1])
    right_edge = out_risers[-1].right

    # rails, taps and domain
    hs_tap, hs_mcons = pr.tap_strip(top, "p", 0, right_edge, hs_tap_y)
    hb_tap, hb_mcons = pr.tap_strip(top, "n", 0, right_edge, hb_tap_y)
    hs_rail = pr.rect(top, tech.MET1, 0, hs_rail_y[0], right_edge, hs_rail_y[1])
    hb_rail = pr.rect(top, tech.MET1, 0, hb_rail_y[0], right_edge, hb_rail_y[1])
    enclosure = nm(tech.M1_MCON_ENC_DIR)
    for rail_box, contacts, name in ((hs_rail, hs_mcons, "HS"), (hb_rail, hb_mcons, "HB")):
        if not rail_box.contains(contacts.enlarged(enclosure, enclosure).p1) or not rail_box.contains(contacts.enlarged(enclosure, enclosure).p2):
            raise pr.LayoutError(f"the {name} rail does not cover its tap strip's mcons with m1.5's enclosure")
    pins["HS"], pins["HB"] = ("met1", hs_rail), ("met1", hb_rail)
    content = _box(0, hs_rail.bottom, right_edge, hb_rail.top)
    hb_well = _box(0, p_bottom - nm(tech.HVNWELL_PDIFF_ENC), right_edge, hb_rail.top)

    domain = pr.deep_nwell_domain(top, content, [hb_well])
    if domain.guard_met1:  # guard ring to the HB rail
        pr.rect(top, tech.MET1, 0, hb_rail.top, right_edge, domain.guard_met1[1].bottom)
    if domain.substrate_met1:
        pins["GND"] = ("met1", domain.substrate_met1[0])
    for name, (metal, box) in pins.items():
        pr.label(top, name, metal, box)
    return layout, top


def write_gds(sizing, path, peak_current_ma=PEAK_CURRENT_MA):
    """Writes the top cell drawn from a sizing to path and returns its width and height in um."""
    layout, top = draw(sizing, peak_current_ma)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.bbox()
    return box.width() * tech.DBU, box.height() * tech.DBU


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m predriver.layout.ho_buffer SIZING.json OUT.gds", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    print(f"== layout: HO buffer from {source}")
    try:
        sizing = json.loads(source.read_text())
        width, height = write_gds(sizing, target)
    except OSError as error:
        print(f"layout FAILED: can't read {source} or write {target}: {error}", file=sys.stderr)
        return 1
    except json.JSONDecodeError as error:
        print(f"layout FAILED: {source} is not JSON: {error}", file=sys.stderr)
        return 1
    except (SizingError, pr.LayoutError) as error:
        print(f"layout FAILED: {error}", file=sys.stderr)
        return 1
    print(f"== layout: wrote {target}, {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
