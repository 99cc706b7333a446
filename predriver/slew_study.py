"""The receiver's slew bench at every corner with C_f and without it, and the slew stress bench on copies of the
receiver with capacitance added from D_set and D_rst to GND and with the common-mode path's draw faults, into
doc/NAME/slew_study.md."""

import json
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import netlist, paths, simulate
from .facts import buffer as buffer_facts, receiver as receiver_facts
from .sizing import level_shift, pulse
from .sizing.buffer import SizingError

FIGURES = ("false_toggles", "ho_glitch_v")
SLEWS = (5.0, 1.0)  # V/ns
STRESS_FIGURES = ("drop_v", "block_v", "d_least_v", "ho_pre_v", "ho_end_v", "blanking_ns", "short_ns", "toggled")
HEIGHT = 5.0  # V, every HS ramp of the stress bench
ONSET_SLEW = 5.0  # V/ns
TOP = 400e-15  # F, the most that a search adds
STEPS = 10  # bisection steps, so TOP / 1024
MULTIPLES = (2, 3, 4)  # of the schematic's C_g
BLANKING_RATES = (1.0, 2.0, 3.0, 5.0, 10.0, 20.0, 50.0, 100.0)  # V/ns
RATES = (5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 300.0)  # V/ns
DIRECTIONS = ("rising", "falling")
SIDES = {"set": ("cgs", 0), "reset": ("cgr", 1)}  # the node loaded and HO's held state for a false set or reset
LONGEST_STEP = 20e-12  # s
START = 40e-9  # s, the ramp's start, once D has recovered from the preset pulse with the most C added
FAULT_CORNERS = ("tt_27", "ff_125")
FAULTS = {"XMBSP removed": ("XMBSP", None), "XMBRP removed": ("XMBRP", None),
          "XMBSP at W = 1 um": ("XMBSP", 1.0), "XMBRP at W = 1 um": ("XMBRP", 1.0),
          "XMCLS removed": ("XMCLS", None), "XMCLR removed": ("XMCLR", None)}
CF_VARIANTS = ("with C_f", "without C_f")
OPEN_ROW = "unbuilt:draw:filter_common_mode_path"


# netlist copies

def without_filter_capacitors(text):
    """The pulse filter's netlist with its cap_mim_m3_1 lines left out."""
    kept = [line for line in text.splitlines() if not re.match(r"XCF\w* ", line)]
    if len(kept) == len(text.splitlines()):
        raise ValueError("the pulse filter holds no filter capacitor (XCF...) to take out")
    return "\n".join(kept) + "\n"


def with_added_capacitance(text, cell):
    """The netlist with CGS from DS and CGR from DR to GND inside cell, valued by the deck's cgs and cgr."""
    opening = re.compile(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", re.M | re.I)
    found = opening.findall(text)
    if len(found) != 1:
        raise ValueError(f"the netlist defines {cell} {len(found)} times, where exactly once is needed")
    if "GND" not in found[0].upper().split():
        raise ValueError(f"{cell} has no GND port to tie the added capacitance to")
    if re.search(r"^CG[SR][ \t]", text, re.M | re.I):
        raise ValueError("the netlist already holds an added CGS or CGR")
    return opening.sub(lambda match: match[0] + "\nCGS DS GND {cgs}\nCGR DR GND {cgr}", text, count=1)


def device_lines(text, device):
    found = [line for line in text.splitlines() if line.split()[:1] == [device]]
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} devices named {device}, where exactly one is needed")
    return found[0]


def without_device(text, device):
    line = device_lines(text, device)
    return "\n".join(kept for kept in text.splitlines() if kept != line) + "\n"


def narrowed(text, device, width_um):
    """The netlist with a device's finger width set to width_um, its diffusion areas and perimeters to match."""
    line = device_lines(text, device)
    words = line.split()
    sizes = dict(word.split("=", 1) for word in words[6:])
    if not words[0].upper().startswith("X") or not {"L", "W", "m"} <= sizes.keys():
        raise ValueError(f"{device} is not a g5v0d10v5 device with L, W and m: {line}")
    drawn = netlist.device(words[0][1:], words[5], *words[1:5], width_um, int(sizes["m"]), float(sizes["L"]))
    return "\n".join(drawn if kept == line else kept for kept in text.splitlines()) + "\n"


def faulted(text, fault):
    device, width_um = FAULTS[fault]
    return without_device(text, device) if width_um is None else narrowed(text, device, width_um)


def netlists(out, folder):
    full = simulate.joined_netlist(out, folder / "with_cf.spice")
    bare = folder / "without_cf.spice"
    filter_text, text = out.schematic("pulse_filter").read_text(), full.read_text()
    if text.count(filter_text) != 1:
        raise ValueError(f"{full} does not hold the pulse filter's netlist exactly once")
    bare.write_text(text.replace(filter_text, without_filter_capacitors(filter_text)))
    return {"with C_f": full, "without C_f": bare}


def stress_netlists(out, folder, cells):
    """{variant: (plain netlist, netlist with CGS and CGR)} of the design with and without C_f and of each fault."""
    cell = paths.cell_name("receiver", out.name)
    plain = {"with C_f": cells["with C_f"], "without C_f": cells["without C_f"]}
    base = cells["with C_f"].read_text()
    for fault in FAULTS:
        path = folder / f"{variant_folder(fault)}.spice"
        path.write_text(faulted(base, fault))
        plain[fault] = path
    found = {}
    for variant, path in plain.items():
        loaded = path.with_name(path.stem + "_loaded.spice")
        loaded.write_text(with_added_capacitance(path.read_text(), cell))
        found[variant] = (path, loaded)
    return found


# searches and picks

def first_failing(fails, top=TOP, steps=STEPS):
    """The least value in [0, top] for which fails() holds, to top / 2**steps, by bisection; None when top passes."""
    if not fails(top):
        return None
    if fails(0.0):
        return 0.0
    low, high = 0.0, top
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if fails(middle):
            high = middle
        else:
            low = middle
    return high


def least_found(values):
    """The least of several searches' results, None (nothing toggled) only when every one is None."""
    found = [value for value in values if value is not None]
    return min(found) if found else None


def longest(blankings):
    """(rate, blanking) of the longest blanking over {rate: blanking}; the slower rate on a tie."""
    if not blankings:
        raise ValueError("no blanking was measured")
    return max(sorted(blankings.items()), key=lambda item: item[1])


def highest_passing(toggles):
    """(highest rate up to which no run toggled, first rate that toggled or None) from {rate: toggled}."""
    if not toggles:
        raise ValueError("no rate was run")
    passed, failing = None, None
    for rate in sorted(toggles):
        if toggles[rate]:
            failing = rate
            break
        passed = rate
    return passed, failing


def capacitance_text(value, top=TOP):
    """An added capacitance in fF, or "> top" where nothing toggled up to the search's top."""
    if value is None:
        return f"> {top * 1e15:g}"
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"an added capacitance of {value} F is not a search result")
    return f"{value * 1e15:.3g}"


# hand figures

def hand_onset(c_g, c_d, v_b, height=HEIGHT):
    """Added C per node at which the charge-shared drop height (C_g + dC) / (C_D + dC) of an instant HS step
    reaches V_b, 0 where it already does."""
    if not 0 < v_b < height:
        raise ValueError(f"a blocking depth of {v_b:.3g} V is not inside a {height:g} V step")
    return max(0.0, (v_b * c_d - height * c_g) / (height - v_b))


def ramp_drop(c_g, c_d, r_l, added, slew=ONSET_SLEW, height=HEIGHT):
    """The sizing's drop HB - D at the end of a ramp of slew (V/ns) with added on C_g and C_D."""
    return level_shift.ramp_drop(slew * 1e9, height, r_l, c_g + added, c_d + added)


def ramp_onset(c_g, c_d, r_l, v_b, slew=ONSET_SLEW, top=TOP):
    """The sizing's added C per node at which the drop reaches V_b, None where it stays short up to top."""
    try:
        added = level_shift.drop_onset(slew * 1e9, HEIGHT, r_l, c_g, c_d, v_b)
    except SizingError:
        return None
    return added if added <= top else None


def corner_facts(config, out):
    """{(corner, supply): the schematic's C_g and C_D (no wiring), R_L, V_b, V_sw, vboot, the least predicted swing,
    and the pulse sizing's Tp, t_LS, t_f and t_latch}."""
    if not out.sizing.is_file():
        raise FileNotFoundError(f"{out.sizing} is missing: run python -m predriver size {out.name} first")
    table = json.loads(out.sizing.read_text())
    shifter = table["level_shift"]
    received = receiver_facts.facts(config, out.devices)
    by_supply = {supply: buffer_facts.facts(config.corners, level_shift.supply_swing(config, supply), config.l_um,
                                            cache=out.devices) for supply in level_shift.SUPPLIES}
    found = {}
    for corner in config.corners:
        predicted = table["receiver_predicted"][corner.name]
        for supply in level_shift.SUPPLIES:
            seen, facts_one = receiver_facts.at_supply(received[corner.name], supply), by_supply[supply][corner.name]
            vboot, prefix = level_shift.supply_swing(config, supply), level_shift.supply_prefix(supply)
            timed = table["pulse_predicted"][pulse.point_name(corner.name, supply)]
            found[corner.name, supply] = {
                "c_g": level_shift.ground_capacitance(config, shifter["res_l_um"], facts_one, seen, 0.0),
                "c_d": level_shift.drain_capacitance(config, shifter["res_l_um"], shifter["follower_w_um"], facts_one,
                                                     seen, 0.0),
                "r_l": level_shift.load_resistance(shifter["res_l_um"], seen),
                "v_b": seen["v_block"], "v_sw": seen["v_accept"], "vboot": vboot,
                "swing": min(predicted[f"{prefix}swing_hs{hs:g}"] for hs in (0.0, vboot)),
                **{key: timed[key] for key in ("tp", "t_ls", "t_f", "t_latch")}}
    return found


def sized_blanking(direction, slew, added, one):
    """The pulse sizing's longest blanking for ramps up to slew (V/ns) with C_g + added on both nodes."""
    c_drag = one["c_g"] + added
    if direction == "rising":
        return pulse.rising_blanking(slew * 1e9, one["r_l"], c_drag, one["v_b"], HEIGHT)
    return pulse.falling_blanking(slew * 1e9, one["r_l"], c_drag, one["swing"], one["v_sw"], HEIGHT)


# bench runs

def time_step(slew):
    """A tenth of the ramp at most, rounded down to three digits, and never over LONGEST_STEP."""
    tenth = 0.1 * HEIGHT / slew * 1e-9
    digits = 10 ** (math.floor(math.log10(tenth)) - 2)
    return min(LONGEST_STEP, math.floor(tenth / digits) * digits)


def fF(value):
    return f"{value * 1e15:.5g}fF"


class Stress:
    """The slew stress bench on one configuration's receiver, one folder per run."""

    def __init__(self, config, out, folder):
        self.config, self.out, self.folder = config, out, folder
        self.deck = netlist.write(folder / "slew_stress.sp", netlist.instance_deck(
            "slew_stress", config.name, f"XDUT SET RST HO HB HS 0 {paths.cell_name('receiver', config.name)}"))
        self.count, self.lock = 0, threading.Lock()

    def counted(self, *args):
        with self.lock:
            self.count += 1
        return simulate.run_bench(*args)

    def run(self, cells, corner, supply, where, slew=ONSET_SLEW, **bench):
        params = simulate.bench_params(self.config, corner, 0.0, supply) | {
            "slew": slew, "height": HEIGHT, "start": START, "tstep": time_step(slew), "cgs": 0.0, "cgr": 0.0} | bench
        return self.counted(self.deck, cells, corner, params, self.folder / where, STRESS_FIGURES)

    def slew_bench(self, cells, corner, slew, where):
        """The receiver slew bench at HS starting from 0 V."""
        params = simulate.bench_params(self.config, corner, 0.0) | {"slew": slew}
        return self.counted(self.out.bench("receiver_slew"), cells, corner, params, self.folder / where, FIGURES)

    def toggles(self, cells, corner, supply, where, **bench):
        return self.run(cells, corner, supply, where, **bench)["toggled"] > 0.5


def direction_params(direction):
    if direction not in DIRECTIONS:
        raise ValueError(f"no ramp direction {direction!r}")
    return {"fall": float(direction == "falling")}


def onset_task(stress, cells, corner, supply, one):
    """a: the least C on both nodes at which a rising 5 V/ns ramp takes a blocking output past mid-rail."""
    def task():
        seen = {}

        def fails(added):
            seen[added] = stress.run(cells, corner, supply, f"onset/{corner.name}_{supply}_{fF(added)}", cgs=added,
                                     cgr=added)
            return seen[added]["block_v"] > 0.5 * one["vboot"]

        found = first_failing(fails)
        return ("onset", corner.name, supply), {
            "added_c": found, "drop_v": None if found is None else seen[found]["drop_v"], "v_b": one["v_b"],
            "c_g": one["c_g"], "c_d": one["c_d"], "r_l": one["r_l"],
            "hand_c": hand_onset(one["c_g"], one["c_d"], one["v_b"]),
            "ramp_c": ramp_onset(one["c_g"], one["c_d"], one["r_l"], one["v_b"])}
    return task


def blanking_task(stress, cells, corner, supply, one, multiple, direction, slew):
    """b: one ramp with (multiple - 1) C_g on both nodes; a falling one starts inside a held set pulse."""
    added = (multiple - 1) * one["c_g"]
    where = f"blanking/{corner.name}_{supply}_{multiple}cg_{direction}_{slew:g}"

    def task():
        if direction == "rising":
            value = stress.run(cells, corner, supply, where, slew=slew, cgs=added, cgr=added)["blanking_ns"]
        else:
            ramp = HEIGHT / slew * 1e-9
            value = stress.run(cells, corner, supply, where, slew=slew, cgs=added, cgr=added, fall=1.0, held=0.0,
                               pset=1.0, pulse_at=START - 5e-9, pulse_width=ramp + 10e-9,
                               v_accept=one["v_sw"])["short_ns"]
        return ("blanking", corner.name, supply, multiple, direction, slew), value
    return task


def imbalance_task(stress, cells, variant, corner, side, direction):
    """c: the least C on one node at which a 5 V/ns ramp toggles HO (a false set or reset)."""
    node, held = SIDES[side]

    def task():
        found = first_failing(lambda added: stress.toggles(
            cells, corner, "nominal", f"imbalance/{variant_folder(variant)}_{corner.name}_{side}_{direction}_{fF(added)}",
            held=held, **{node: added}, **direction_params(direction)))
        return ("imbalance", variant, corner.name, side, direction), found
    return task


def common_mode_task(stress, cells, variant, corner, held, direction):
    """c, e: the least C on both nodes at which a 5 V/ns ramp toggles HO."""
    def task():
        found = first_failing(lambda added: stress.toggles(
            cells, corner, "nominal", f"common_mode/{variant_folder(variant)}_{corner.name}_held{held:g}_{direction}_"
            f"{fF(added)}", held=held, cgs=added, cgr=added, **direction_params(direction)))
        return ("common_mode", variant, corner.name, held, direction), found
    return task


def rate_task(stress, cells, corner, supply, slew, direction, held):
    """d: one ramp with nothing added."""
    def task():
        toggled = stress.toggles(cells, corner, supply, f"rates/{corner.name}_{supply}_{slew:g}_{direction}_held{held:g}",
                                 slew=slew, held=held, settle=15e-9, **direction_params(direction))
        return ("rate", corner.name, supply, slew, direction, held), toggled
    return task


def both_pulses_task(stress, cells, variant, corner, held, hs):
    """e: SET and RST together for 8 ns, HS held at 0 or 5 V until the ramp; HO's state just before the ramp."""
    def task():
        figures = stress.run(cells, corner, "nominal", f"both/{variant_folder(variant)}_{corner.name}_held{held:g}_hs{hs:g}",
                             held=held, pset=1.0, prst=1.0, pulse_at=12e-9, pulse_width=8e-9, fall=float(hs > 0))
        half = 0.5 * stress.config.vboot
        kept = figures["ho_pre_v"] > half if held else figures["ho_pre_v"] < half
        return ("both", variant, corner.name, held, hs), {"kept": kept, "d_least_v": figures["d_least_v"]}
    return task


def pulse_ramp_task(stress, cells, variant, corner, direction):
    """e: a set pulse with a 5 V/ns ramp inside it, for the least D - HS."""
    def task():
        figures = stress.run(cells, corner, "nominal", f"pulse_ramp/{variant_folder(variant)}_{corner.name}_{direction}",
                             held=0.0, pset=1.0, pulse_at=START - 1e-9, pulse_width=8e-9,
                             **direction_params(direction))
        return ("pulse_ramp", variant, corner.name, direction), figures["d_least_v"]
    return task


def slew_bench_task(stress, cells, variant, corner, slew):
    def task():
        where = f"slew/{variant_folder(variant)}_{corner.name}_{slew:g}"
        return ("slew", variant, corner.name, slew), stress.slew_bench(cells, corner, slew, where)
    return task


def variant_folder(variant):
    return re.sub(r"\W+", "_", variant).strip("_").lower()


def tasks(config, stress, variants, facts):
    corners = {corner.name: corner for corner in config.corners}
    found = []
    for corner in config.corners:
        for variant in CF_VARIANTS:
            found += [slew_bench_task(stress, variants[variant][0], variant, corner, slew)
                      for slew in SLEWS]
    loaded = variants[CF_VARIANTS[0]][1]
    for corner in config.corners:
        for supply in level_shift.SUPPLIES:
            one = facts[corner.name, supply]
            found.append(onset_task(stress, loaded, corner, supply, one))
            found += [blanking_task(stress, loaded, corner, supply, one, multiple, direction, slew)
                      for multiple in MULTIPLES for direction in DIRECTIONS for slew in BLANKING_RATES]
            found += [rate_task(stress, loaded, corner, supply, slew, direction, held)
                      for slew in RATES for direction in DIRECTIONS for held in (0.0, 1.0)]
        for variant in CF_VARIANTS:
            cells = variants[variant][1]
            found += [imbalance_task(stress, cells, variant, corner, side, direction)
                      for side in SIDES for direction in DIRECTIONS]
            found += [common_mode_task(stress, cells, variant, corner, held, direction)
                      for held in (0.0, 1.0) for direction in DIRECTIONS]
    for fault in FAULTS:
        for name in FAULT_CORNERS:
            cells = variants[fault][1]
            found += [imbalance_task(stress, cells, fault, corners[name], side, direction)
                      for side in SIDES for direction in DIRECTIONS]
            found += [common_mode_task(stress, cells, fault, corners[name], held, direction)
                      for held in (0.0, 1.0) for direction in DIRECTIONS]
            found += [slew_bench_task(stress, variants[fault][0], fault, corners[name], slew)
                      for slew in SLEWS]
    for variant in (CF_VARIANTS[0], *FAULTS):
        cells = variants[variant][1]
        for corner in config.corners:
            found += [both_pulses_task(stress, cells, variant, corner, held, hs) for held in (0.0, 1.0)
                      for hs in (0.0, HEIGHT)]
        for name in FAULT_CORNERS:
            found += [pulse_ramp_task(stress, cells, variant, corners[name], direction) for direction in DIRECTIONS]
    return found


def run(config, out, jobs=5):
    started = time.monotonic()
    folder = out.build / "slew_study"
    folder.mkdir(parents=True, exist_ok=True)
    variants = stress_netlists(out, folder, netlists(out, folder))
    facts = corner_facts(config, out)
    stress = Stress(config, out, folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(lambda task: task(), tasks(config, stress, variants, facts)))
    found = {"results": results, "facts": facts, "seconds": time.monotonic() - started, "jobs": jobs,
             "runs": stress.count}
    (folder / "results.json").write_text(json.dumps(
        {"generated_by": f"python -m predriver.slew_study {config.name}", "seconds": found["seconds"], "runs": stress.count,
         "facts": {f"{corner}, {supply}": one for (corner, supply), one in facts.items()},
         "results": [[list(key), value] for key, value in results.items()]}, indent=1) + "\n")
    return found


# report

def slew_lines(config, results):
    """The receiver slew bench's table with and without C_f."""
    lines = ["| variant | corner | slew (V/ns) | false_toggles | ho_glitch_v (V) |", "|---|---|---|---|---|"]
    for variant, corner, slew, figures in results:
        lines.append(f"| {variant} | {corner} | {slew:g} | {figures['false_toggles']:g} | {figures['ho_glitch_v']:.3g} |")
    toggled = sorted({f"{variant} at {corner}, {slew:g} V/ns" for variant, corner, slew, figures in results
                      if figures["false_toggles"] > 0})
    return lines + ["", "Runs that toggle HO: " + (", ".join(toggled) if toggled else "none") + "."]


def onset_lines(config, results):
    lines = ["| corner | supply | V_b (V) | C_g (fF) | C_D (fF) | onset, simulated (fF) | HB - D at onset (V) "
             "| hand onset, step (fF) | simulated / hand | onset, ramp model (fF) | ramp model's HB - D at the "
             "simulated onset (V) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in config.corners:
        for supply in level_shift.SUPPLIES:
            one = results["onset", corner.name, supply]
            found, hand = one["added_c"], one["hand_c"]
            drop = "" if one["drop_v"] is None else f"{one['drop_v']:.3f}"
            ratio = "" if found is None or hand <= 0 else f"{found / hand:.2f}"
            modelled = "" if found is None else f"{ramp_drop(one['c_g'], one['c_d'], one['r_l'], found):.3f}"
            lines.append(f"| {corner.name} | {supply} | {one['v_b']:.3f} | {one['c_g'] * 1e15:.2f} | "
                         f"{one['c_d'] * 1e15:.2f} | {capacitance_text(found)} | {drop} | {hand * 1e15:.2f} | {ratio} | "
                         f"{capacitance_text(one['ramp_c'])} | {modelled} |")
    return lines


def blanking_text(value):
    """A simulated blanking in ns; the bench's 1000 ns marks a threshold still passed at the window's end."""
    return "whole window" if value >= 1000 else f"{value:.2f}"


def blanking_lines(config, results, facts, direction):
    fastest = max(BLANKING_RATES)
    spec = config.receiver.slew * 1e-9
    lines = [f"| corner | supply | C_g multiple | added C (fF) | longest up to {spec:g} V/ns (ns) | sizing, {spec:g} V/ns "
             f"(ns) | longest up to {fastest:g} V/ns (ns) | at (V/ns) | sizing, {fastest:g} V/ns (ns) | Tp (ns) "
             "| blanked width (ns) | within Tp |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in config.corners:
        for supply in level_shift.SUPPLIES:
            one = facts[corner.name, supply]
            for multiple in MULTIPLES:
                added = (multiple - 1) * one["c_g"]
                measured = {slew: results["blanking", corner.name, supply, multiple, direction, slew]
                            for slew in BLANKING_RATES}
                _, within_spec = longest({slew: value for slew, value in measured.items() if slew <= spec})
                rate, worst = longest(measured)
                width = math.inf if worst >= 1000 else pulse.blanked_width(one["t_ls"], one["t_f"], one["t_latch"],
                                                                          worst * 1e-9)
                shown = "whole window" if math.isinf(width) else f"{width * 1e9:.2f}"
                lines.append(
                    f"| {corner.name} | {supply} | {multiple} | {added * 1e15:.2f} | {blanking_text(within_spec)} | "
                    f"{sized_blanking(direction, spec, added, one) * 1e9:.2f} | {blanking_text(worst)} | "
                    f"{f'{rate:g}' if worst > 0 else 'none'} | "
                    f"{sized_blanking(direction, fastest, added, one) * 1e9:.2f} | {one['tp'] * 1e9:.2f} | {shown} | "
                    f"{'yes' if width <= one['tp'] else 'no'} |")
    return lines


def first_toggle(results, section, variant, corner, cases):
    """(least C, the case that gave it) over several searches, None when none toggled."""
    found = {case: results[(section, variant, corner, *case)] for case in cases}
    least = least_found(found.values())
    return least, [case for case, value in found.items() if value is not None and value == least]


def imbalance_lines(config, results):
    lines = ["| corner | variant | false set, rising (fF) | false set, falling (fF) | false reset, rising (fF) "
             "| false reset, falling (fF) | both nodes, HO high (fF) | both nodes, HO low (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in config.corners:
        for variant in CF_VARIANTS:
            one_node = [capacitance_text(results["imbalance", variant, corner.name, side, direction])
                        for side in SIDES for direction in DIRECTIONS]
            both = [capacitance_text(least_found(results["common_mode", variant, corner.name, held, direction]
                                                 for direction in DIRECTIONS)) for held in (1.0, 0.0)]
            lines.append(f"| {corner.name} | {variant} | " + " | ".join(one_node + both) + " |")
    return lines


def rate_lines(config, results):
    lines = ["| corner | supply | highest rate without a toggle (V/ns) | first toggle |", "|---|---|---|---|"]
    for corner in config.corners:
        for supply in level_shift.SUPPLIES:
            runs = {(slew, direction, held): results["rate", corner.name, supply, slew, direction, held]
                    for slew in RATES for direction in DIRECTIONS for held in (0.0, 1.0)}
            passed, failing = highest_passing({slew: any(toggled for (rate, *_), toggled in runs.items()
                                                         if rate == slew) for slew in RATES})
            cases = [] if failing is None else [f"{direction}, HO held {'high' if held else 'low'}"
                                                for (slew, direction, held), toggled in runs.items()
                                                if slew == failing and toggled]
            first = "none" if failing is None else f"{failing:g} V/ns ({'; '.join(cases)})"
            lines.append(f"| {corner.name} | {supply} | {'none' if passed is None else f'{passed:g}'} | {first} |")
    return lines


def fault_lines(config, results):
    lines = ["| variant | corner | both nodes at first toggle (fF) | one node at first toggle (fF) | least D - HS (V) "
             "| false_toggles at 5 / 1 V/ns | SET and RST together |", "|---|---|---|---|---|---|---|"]
    for variant in (CF_VARIANTS[0], *FAULTS):
        for corner in FAULT_CORNERS:
            both, _ = first_toggle(results, "common_mode", variant, corner,
                                   [(held, direction) for held in (0.0, 1.0) for direction in DIRECTIONS])
            one, cases = first_toggle(results, "imbalance", variant, corner,
                                      [(side, direction) for side in SIDES for direction in DIRECTIONS])
            named = "" if one is None else " (" + "; ".join(f"false {side}, {direction}" for side, direction in cases) + ")"
            least = min([results["pulse_ramp", variant, corner, direction] for direction in DIRECTIONS]
                        + [results["both", variant, corner, held, hs]["d_least_v"] for held in (0.0, 1.0)
                           for hs in (0.0, HEIGHT)])
            toggles = " / ".join(f"{results['slew', variant, corner, slew]['false_toggles']:g}" for slew in SLEWS)
            lines.append(f"| {'healthy' if variant == CF_VARIANTS[0] else variant} | {corner} | "
                         f"{capacitance_text(both)} | {capacitance_text(one)}{named} | {least:.3f} | {toggles} | "
                         f"{both_pulses_text(results, variant, [corner])} |")
    return lines


def both_pulses_text(results, variant, corners):
    """"kept" when HO kept its state in every SET and RST case, else the cases that lost it."""
    lost = []
    for held in (1.0, 0.0):
        for hs in (0.0, HEIGHT):
            where = [corner for corner in corners if not results["both", variant, corner, held, hs]["kept"]]
            if where:
                at = "every corner" if len(where) == len(corners) > 1 else ", ".join(where)
                lost.append(f"HO {'high' if held else 'low'}, HS = {hs:g} V ({at})")
    return "lost with " + "; ".join(lost) if lost else "kept"


def both_pulses_lines(config, results):
    lines = ["| variant | HO at every corner |", "|---|---|"]
    names = [corner.name for corner in config.corners]
    for variant in (CF_VARIANTS[0], *FAULTS):
        lines.append(f"| {'healthy' if variant == CF_VARIANTS[0] else variant} | "
                     f"{both_pulses_text(results, variant, names)} |")
    return lines


def report(config, found):
    results, facts = found["results"], found["facts"]
    slew = [(variant, corner.name, rate, results["slew", variant, corner.name, rate])
            for variant in CF_VARIANTS for corner in config.corners for rate in SLEWS]
    top, step = TOP * 1e15, TOP / 2 ** STEPS * 1e15
    spec = config.receiver.slew * 1e-9
    lines = [f"<!-- generated by predriver.slew_study (python -m predriver.slew_study {config.name}) -->",
             f"# receiver_{config.name}: slew study",
             "",
             "Only C_g, the part of a D node's capacitance tied to GND, is dragged by an HS ramp. A rising ramp lowers "
             "both D nodes below HB, and the blocking inverters, whose threshold is shallower than the accepting "
             "NORs', block both sides while the drop lasts. A falling ramp lifts both D nodes, which shortens a "
             "pulse's own drop and can keep it from the accepting depth while the ramp lasts. This study runs the receiver slew bench on the "
             "schematic with and without the filter capacitors, and the slew stress bench "
             f"(benches/slew_stress.sp) on copies of the receiver netlist in build/{config.name}/slew_study with CGS "
             "from DS and CGR from DR to GND inside the receiver's subcircuit. Every stress ramp is a 5 V step of HS "
             "with HB - HS at the supply's vboot. HO is preset through the operating point by SET or RST, and a run "
             "toggles when HO crosses half swing or ends on the other rail.",
             "",
             "C_g and C_D are the sizing's (predriver/sizing/level_shift.py) at each corner and supply without the "
             "wiring allowance, because the schematic has no wiring. V_b and V_sw are the corner's blocking and "
             "accepting depths from the receiver facts. Every search is a bisection of "
             f"{STEPS} steps over 0 to {top:g} fF, so a found value is the least failing one to {step:.2g} fF, and "
             f"> {top:g} means that nothing toggled at {top:g} fF.",
             "",
             "## Slew bench with and without C_f",
             "",
             f"The bench benches/{config.name}/receiver_slew.sp runs at HS starting from 0 V. false_toggles counts hold "
             "windows in which HO crosses half swing and in-pulse cases that end in the wrong state. ho_glitch_v is "
             "the largest excursion of HO from its held rail.",
             "",
             *slew_lines(config, slew),
             "",
             "## Blanking onset",
             "",
             "The onset is the least C added on both nodes at which a rising 5 V/ns ramp, with no pulse, takes a "
             "blocking inverter's output past mid-rail. HB - D is the larger drop of the two nodes in that run. The "
             "hand onset is the added C at which the charge-shared drop 5 V (C_g + dC) / (C_D + dC) of an instant "
             "step reaches V_b. It bounds the simulated onset from below, because a ramp of finite rate drops D by "
             "less. The ramp model's onset is the added C at which SR R_L C (1 - exp(-t_ramp / R_L C_D)), with C = "
             "C_g + dC, reaches V_b at the end of the 1 ns ramp. Its drop at the simulated onset is set beside the "
             "simulated one.",
             "",
             *onset_lines(config, results),
             "",
             "## Blanking at 2, 3 and 4 C_g",
             "",
             "Each row adds (k - 1) C_g on both nodes. A rising ramp blanks for as long as a blocking output stays "
             "past mid-rail. A falling ramp starts 5 ns into a set pulse that lasts until 5 ns after the ramp, and "
             "blanks for as long as D_set's drop stays short of V_sw. The longest blanking is taken over the rates "
             f"{', '.join(f'{rate:g}' for rate in BLANKING_RATES)} V/ns, first up to the specified {spec:g} V/ns "
             "and then over all of them. The sizing's figures are rising_blanking and falling_blanking of "
             "predriver/sizing/pulse.py for the same C at the same rate. Tp, t_LS, t_f and t_latch are the pulse "
             "sizing's at that corner and supply, and the blanked width is blanked_width of the longest simulated "
             "blanking over all rates.",
             "",
             "### Rising ramps",
             "",
             *blanking_lines(config, results, facts, "rising"),
             "",
             "### Falling ramps inside a set pulse",
             "",
             *blanking_lines(config, results, facts, "falling"),
             "",
             "## Imbalance and common mode at first toggle",
             "",
             "A false set is searched with C on D_set only and HO held low, a false reset with C on D_rst only and HO "
             "held high, each with a rising and a falling 5 V/ns ramp. The last two columns add C on both nodes and "
             "give the least over both ramp directions.",
             "",
             *imbalance_lines(config, results),
             "",
             "## Highest rate with nothing added",
             "",
             f"Each rate of {', '.join(f'{rate:g}' for rate in RATES)} V/ns runs rising and falling with HO held high "
             "and held low, on the design with C_f. The step is a tenth of the ramp at most and never over "
             f"{LONGEST_STEP * 1e12:g} ps. The highest rate is the last one up to which no run toggled.",
             "",
             *rate_lines(config, results),
             "",
             f"## Draw faults of {OPEN_ROW}",
             "",
             "Each fault is one edit of a copy of the receiver netlist with C_f: a blocking pfet removed, a blocking "
             "pfet drawn 1 um wide instead of 4 um, or a D clamp nfet removed. The first-toggle columns give the "
             "least over HO held high and low and over both ramp directions, with the case that gave the one-node "
             "figure. The least D - HS is taken over a set pulse with a rising and with a falling 5 V/ns ramp inside "
             "it and over the SET and RST cases below. false_toggles is the receiver slew bench's figure.",
             "",
             *fault_lines(config, results),
             "",
             "### SET and RST together",
             "",
             "SET and RST are pulsed together for 8 ns, which drops both D nodes to full depth at once, with HO held "
             "high and held low and HS at 0 and at 5 V. HO keeps its state when it is still on its held rail 20 ns "
             "after the pulses end.",
             "",
             *both_pulses_lines(config, results),
             "",
             "## Run",
             "",
             f"`python -m predriver.slew_study {config.name}` made these tables in {found['runs']} ngspice runs, "
             f"{found['jobs']} at a time, each in one thread, in {found['seconds'] / 60:.1f} min.",
             ""]
    return "\n".join(lines)


def main(argv=None):
    return simulate.study_main(sys.argv[1:] if argv is None else argv, "slew_study", run, report, "slew_study.md")


if __name__ == "__main__":
    sys.exit(main())
