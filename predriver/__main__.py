"""python -m predriver size|netlist|layout|predict|all CONFIG [--out DIR]"""

import argparse
import dataclasses
import json
import sys
import time

from . import config as configuration
from . import netlist, paths, predictions, simulate, spice
from .facts import block as block_facts, buffer as buffer_facts, detector as detector_facts, logic as logic_facts
from .facts import receiver as receiver_facts
from .sizing import buffer, filter as pulse_filter, latch, level_shift, low_side, pulse, receiver

STEPS = ("size", "netlist", "layout", "predict", "all")
BUFFER = "ho_buffer"
PARTS = ("level_shifter", "pulse_filter", "rs_latch", "receiver", "input_stage", "pulse_generator", "high_side",
         "low_side", "predriver")


def banner(text):
    print(f"== {text}", flush=True)


def size(config, out):
    facts = buffer_facts.facts(config.corners, config.vboot, config.l_um, cache=out.devices)
    facts_low = buffer_facts.facts(config.corners, config.vboot_low, config.l_um, cache=out.devices)
    chain = buffer.stages(config, facts)
    predicted = {name: buffer.predict(chain, config.cload, config.vboot, config.input_edge, one)
                 for name, one in facts.items()}
    received = receiver_facts.facts(config, out.devices)
    shifter = level_shift.size(config, facts, received, receiver_facts.PAIR_LENGTHS_UM)
    latch_ = latch.size(config)
    uv_predicted = latch.detector_predictions(config, detector_facts.facts(config, out.devices))
    filter_ = pulse_filter.size(config, latch_, facts, received)
    parts = (shifter, filter_, latch_, chain)
    by_supply = {"nominal": facts, "low": facts_low}

    # the receiver on the schematic, as its stage bench drives it
    receiver_predicted = {}
    for corner in config.corners:
        name = corner.name
        figures = level_shift.predict(config, shifter, facts[name], received[name])
        figures |= pulse_filter.predict(config, filter_, received[name])
        for supply in level_shift.SUPPLIES:
            prefix = level_shift.supply_prefix(supply)
            found = receiver.figures(config, parts, by_supply[supply][name], received[name], supply,
                                     receiver.supply_gate_drive(config, corner, supply), receiver.BENCH_EDGE, 0.0)
            figures |= {prefix + key: value for key, value in found.items()}
        receiver_predicted[name] = figures

    logic = logic_facts.facts(config, out.devices, shifter.pair_l_um)
    generator, terms = pulse.size(config, parts, by_supply, received, receiver_predicted, logic)

    # the high side on the schematic: the receiver behind the edge gates, at both supplies
    pulse_predicted = {}
    for corner in config.corners:
        for supply in level_shift.SUPPLIES:
            point = pulse.point_name(corner.name, supply)
            lines = logic_facts.at_supply(logic[corner.name], supply)
            edge = max(lines["set_edge"], lines["rst_edge"])
            behind = receiver.figures(config, parts, by_supply[supply][corner.name], received[corner.name], supply,
                                      receiver.supply_gate_drive(config, corner, supply), edge, 0.0)
            pulse_predicted[point] = pulse.predict(generator, terms[point], lines) | {
                f"receiver_{key}": value for key, value in behind.items()}

    # the low side, its line centred between HO's simulated delays at both HS values
    untrimmed = low_side.size(config, shifter, filter_, latch_,
                              low_side.contention(config, shifter, received, by_supply))
    cells = {part: paths.cell_name(part, config.name) for part in (BUFFER, *PARTS)}

    def run_block(low):
        texts = cell_texts(config, cells, chain, shifter, filter_, latch_, generator, low)
        simulated = block_facts.facts(config, out.devices, "\n".join(texts.values()), cells["predriver"])
        for corner, run in low_side.missed_runs(simulated):
            print(f"  note: an edge of HO, LO or the level-up never came in the block run at {corner}, {run}, so "
                  "that corner and supply are left out of the line's centring")
        return simulated

    low, simulated, errors = low_side.centre_line(config, shifter, filter_, latch_, untrimmed, by_supply, received,
                                                  run_block)
    low_predicted = {}
    for corner in config.corners:
        for supply, swing in (("nominal", config.vboot), ("low", config.vboot_low)):
            point = pulse.point_name(corner.name, supply)
            low_predicted[point] = low_side.predict(config, shifter, filter_, latch_, low, chain,
                                                    by_supply[supply][corner.name], received[corner.name], supply,
                                                    swing, pulse_predicted[point])
    budget = level_shift.ground_budget(config, shifter, facts, received)
    out.sizing.parent.mkdir(parents=True, exist_ok=True)
    out.sizing.write_text(json.dumps({
        "generated_by": "predriver size", "config": config.name, "cell": paths.cell_name(BUFFER, config.name),
        "l_um": config.l_um, "stages": [dataclasses.asdict(stage) for stage in chain], "predicted_s": predicted,
        "level_shift": dataclasses.asdict(shifter), "filter": dataclasses.asdict(filter_),
        "latch": dataclasses.asdict(latch_), "uv_predicted": uv_predicted, "receiver_predicted": receiver_predicted,
        "pulse": dataclasses.asdict(generator), "pulse_predicted": pulse_predicted,
        "low_side": dataclasses.asdict(low), "low_predicted": low_predicted, "block_simulated_s": simulated,
        "centring_error_s": errors, "ground_budget_f": budget,
    }, indent=1) + "\n")
    print(f"  {len(chain)} stages; final nfet {chain[-1].wn_um:g} um, pfet {chain[-1].wp_um:g} um")
    print(f"  pair {shifter.pair_w_um:g}/{shifter.pair_l_um:g} um, R_L {shifter.res_l_um:g} um, "
          f"follower {shifter.follower_w_um:g} um, C_REF {shifter.ref_cap_side_um:g} um square, "
          f"R_f {filter_.res_l_um:g} um, C_f {pulse_filter.FILTER_CAP_COUNT} squares of {filter_.cf_side_um:g} um in "
          f"series, hold capacitor {filter_.hold_side_um:g} um square")
    releases = [figures["release_v"] for figures in uv_predicted.values()]
    hysteresis = [figures["hysteresis_v"] for figures in uv_predicted.values()]
    print(f"  under-voltage release {min(releases):.3g} to {max(releases):.3g} V of HB - HS, hysteresis "
          f"{min(hysteresis):.3g} to {max(hysteresis):.3g} V predicted")
    for supply in level_shift.SUPPLIES:
        prefix = level_shift.supply_prefix(supply) + "swing_"
        swings = [value for figures in receiver_predicted.values() for key, value in figures.items()
                  if key.startswith(prefix)]
        least, largest = shifter.swing_bounds[supply]
        print(f"  HB - D at the {supply} supply: {min(swings):.3g} to {max(swings):.3g} V predicted, "
              f"bounds {least:.3g} to {largest:.3g} V")
    slowest = max(pulse_predicted, key=lambda point: pulse_predicted[point]["t_min"])
    shown = {key: "no run to centre at" if value is None else f"{value * 1e9:.3g} ns" for key, value in errors.items()}
    print(f"  R_f copy {low.filter_res_l_um:g} um ({low.trim_um:g} um trimmed); largest line less centre "
          f"{shown['predicted']} predicted, {shown['last_simulated']} in the last pass's run, {shown['untrimmed']} "
          "untrimmed")
    print(f"  pulse line {generator.pulse_stages} stages, hold line {generator.hold_stages} stages; at {slowest} "
          f"Tp {pulse_predicted[slowest]['tp'] * 1e9:.3g} ns, T_min {pulse_predicted[slowest]['t_min'] * 1e9:.3g} ns; "
          f"wrote {out.sizing}")
    print(f"  layout budget to GND on each D node: {budget['both_nodes'] * 1e15:.3g} fF on both before a ramp blanks "
          f"the filter, {budget['one_node'] * 1e15:.3g} fF on one alone before its drop reaches the accepting depth")
    if not shifter.common_mode_blocks:
        print(f"  note: R_L C_g {shifter.common_mode_constant * 1e9:.3g} ns is under the window's least "
              f"{shifter.window[0] * 1e9:.3g} ns, so an HS ramp does not block the filter")


def read_sizing(out):
    if not out.sizing.is_file():
        raise FileNotFoundError(f"{out.sizing} is missing: run python -m predriver size {out.name} first")
    table = json.loads(out.sizing.read_text())
    return table, [buffer.Stage(**stage) for stage in table["stages"]]


def cell_texts(config, cells, chain, shifter, filter_, latch_, generator, low):
    """{part: netlist text} of every cell of the block."""
    return {BUFFER: netlist.buffer_netlist(config, chain, cells[BUFFER]),
             "level_shifter": netlist.level_shifter_netlist(config, shifter, cells["level_shifter"]),
             "pulse_filter": netlist.pulse_filter_netlist(config, filter_, cells["pulse_filter"]),
             "rs_latch": netlist.rs_latch_netlist(config, latch_, cells["rs_latch"]),
             "receiver": netlist.receiver_netlist(config, cells),
             "input_stage": netlist.input_stage_netlist(config, generator, cells["input_stage"]),
             "pulse_generator": netlist.pulse_generator_netlist(config, generator, cells["pulse_generator"]),
             "high_side": netlist.high_side_netlist(config, cells),
             "low_side": netlist.low_side_netlist(config, shifter, low, cells),
             "predriver": netlist.predriver_netlist(config, cells)}


def write_netlist(config, out):
    table, chain = read_sizing(out)
    cell = table["cell"]
    cells = {part: paths.cell_name(part, config.name) for part in (BUFFER, *PARTS)}
    shifter = level_shift.LevelShift(**{key: tuple(value) if key == "window" else value
                                        for key, value in table["level_shift"].items()})
    texts = cell_texts(config, cells, chain, shifter, pulse_filter.Filter(**table["filter"]),
                       latch.Latch(**table["latch"]), pulse.PulseGenerator(**table["pulse"]),
                       low_side.LowSide(**table["low_side"]))
    written = [netlist.write(out.schematic(part), text) for part, text in texts.items()]
    written.append(netlist.write(out.bench("buffer"), netlist.instance_deck("buffer", config.name,
                                                                          f"XDUT IN OUT HB HS 0 {cell}")))
    for bench in ("receiver", "receiver_stages", "receiver_slew", "receiver_common_mode"):
        written.append(netlist.write(out.bench(bench), netlist.instance_deck(
            bench, config.name, f"XDUT SET RST HO HB HS 0 {cells['receiver']}")))
    for bench in ("high_side", "high_side_stages", "slew_in_pulse", "slew_slow", "brownout", "short_low"):
        written.append(netlist.write(out.bench(bench), netlist.instance_deck(
            bench, config.name, f"XDUT HI HO VDD HB HS 0 {cells['high_side']}")))
    for bench in ("switching", "slew", "idle", "startup"):
        written.append(netlist.write(out.bench(bench), netlist.instance_deck(
            bench, config.name, f"XDUT HI LI HO LO VDD VCC HB HS 0 {cells['predriver']}")))
    print("  wrote " + ", ".join(map(str, written)))


def layout(config, out):
    from .layout import ho_buffer  # klayout is needed from here on only

    table, _ = read_sizing(out)
    ho_buffer.write_gds(table, out.gds(BUFFER))
    print(f"  wrote {out.gds(BUFFER)}")


def predict(config, out):
    table, chain = read_sizing(out)
    folder = out.build / "predict"
    bench = out.bench("buffer")
    schematic = simulate.buffer_runs(config, bench, out.schematic(BUFFER), folder / "schematic")
    extracted_path = out.extracted_netlist(BUFFER)
    if not extracted_path.is_file():
        raise FileNotFoundError(f"{extracted_path} is missing: run make extract-{config.name} (signoff extract) first")
    extracted = simulate.buffer_runs(config, bench, extracted_path, folder / "extracted")
    rows = predictions.rows(table["predicted_s"], schematic, extracted)
    report = out.report(BUFFER)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(predictions.report(config, chain, rows, paths.cell_name(BUFFER, config.name)))

    cells = simulate.joined_netlist(out, folder / "receiver_cells.spice")
    received = simulate.supply_runs(config, out.bench("receiver_stages"), cells, folder / "receiver",
                                    simulate.RECEIVER_FIGURES)
    receiver_rows = predictions.receiver_rows(table, received)
    out.report("receiver").write_text(predictions.receiver_report(config, table, receiver_rows))

    cells = simulate.joined_netlist(out, folder / "high_side_cells.spice", simulate.HIGH_SIDE_PARTS)
    switched = simulate.supply_runs(config, out.bench("high_side"), cells, folder / "high_side",
                                    simulate.HIGH_SIDE_FIGURES)
    staged = simulate.supply_runs(config, out.bench("high_side_stages"), cells, folder / "high_side_stages",
                                  simulate.HIGH_SIDE_STAGE_FIGURES)
    merged = [(corner, supply, hs, values | more)
              for (corner, supply, hs, values), (_, _, _, more) in zip(switched, staged)]
    high_side_rows = predictions.high_side_rows(table, merged)
    ratios = predictions.simulated_ratios(received, staged)
    out.report("high_side").write_text(predictions.high_side_report(
        config, table, high_side_rows, pulse.TEST_PULSE - config.pulse_error_limit, ratios))
    predictions.write_csv(out.predictions, rows + receiver_rows + high_side_rows)
    print(f"  wrote {out.predictions}, {report}, {out.report('receiver')} and {out.report('high_side')}")
    for column in ("schematic_error_pct", "extracted_error_pct"):
        worst = predictions.worst(rows, column)
        if worst:
            print(f"  worst {column}: {worst[column]:.1f} % ({worst['figure']} at {worst['corner']}, HS {worst['hs_v']:g} V)")


ACTIONS = {"size": [size], "netlist": [write_netlist], "layout": [layout], "predict": [predict],
           "all": [size, write_netlist, layout]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m predriver")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("config", help="a name in configs/, or a .toml file")
    parser.add_argument("--out", default=str(paths.ROOT), help="root of cells/, benches/, build/ and doc/")
    args = parser.parse_args(argv)
    try:
        config = configuration.load(paths.config_file(args.config))
        out = paths.Outputs(config.name, args.out)
        for action in ACTIONS[args.step]:
            banner(f"{action.__name__} {config.name}: start")
            started = time.monotonic()
            action(config, out)
            banner(f"{action.__name__} {config.name}: done in {time.monotonic() - started:.1f} s")
    except (configuration.ConfigError, buffer_facts.DeviceError, receiver_facts.FactError, logic_facts.FactError,
            block_facts.FactError, spice.SpiceError, buffer.SizingError, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"predriver {args.step} {args.config}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
