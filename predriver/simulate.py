"""The tool's own bench runs at every corner, beside signoff's."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import config as configuration
from . import netlist, paths, spice
from .sizing.level_shift import SUPPLIES, supply_swing

BUFFER_FIGURES = ("rise_ns", "fall_ns", "delay_on_ns", "delay_off_ns")
RECEIVER_FIGURES = BUFFER_FIGURES + ("t_accept_ns", "t_filter_ns", "t_latch_ns", "t_accept_reset_ns",
                                     "t_filter_reset_ns", "t_latch_reset_ns")
HIGH_SIDE_FIGURES = ("delay_on_ns", "delay_off_ns", "rise_ns", "fall_ns", "pulse_error_ns", "after_short_v")
HIGH_SIDE_STAGE_FIGURES = ("tp_ns", "t_min_ns")
RECEIVER_PARTS = ("ho_buffer", "level_shifter", "pulse_filter", "rs_latch", "receiver")
HIGH_SIDE_PARTS = RECEIVER_PARTS + ("input_stage", "pulse_generator", "high_side")
BLOCK_PARTS = HIGH_SIDE_PARTS + ("low_side", "predriver")


def joined_netlist(out, path, parts=RECEIVER_PARTS):
    """One file with the cells of a configuration, for the tool's own runs."""
    texts = []
    for part in parts:
        source = out.schematic(part)
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing: run make {out.name} first")
        texts.append(source.read_text())
    if any(netlist.LOGIC_PREFIX in text for text in texts):
        texts.insert(0, f".include {paths.logic_library()}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(texts))
    return path


def run_bench(bench_path, netlist_path, corner, params, folder, figures):
    title = f"{Path(bench_path).stem} at {corner.name}, " + ", ".join(f"{k}={v:g}" for k, v in params.items())
    log = spice.run(netlist.bench_deck(bench_path, netlist_path, corner, params, title), folder)
    return spice.measures(log, figures, f"{title} in {folder}")


def bench_params(config, corner, hs, supply="nominal"):
    """A bench's parameters; at the low supply VDD, HB - HS and VCC take the configuration's low values."""
    params = {"vdd": corner.vdd, "vcc": config.vcc, "vboot": config.vboot, "cload": config.cload, "freq": config.freq,
              "hs": hs}
    if supply == "low":
        return params | {"vdd": config.vdd_low, "vcc": config.vboot_low, "vboot": config.vboot_low}
    if supply != "nominal":
        raise ValueError(f"no supply {supply!r}: benches run at the nominal and the low supply")
    return params


def buffer_runs(config, bench_path, netlist_path, folder, hs_values=(0.0, 5.0), jobs=2):
    return runs(config, bench_path, netlist_path, folder, BUFFER_FIGURES, hs_values, jobs)


def runs(config, bench_path, netlist_path, folder, figures, hs_values=(0.0, 5.0), jobs=2, supply="nominal"):
    """[(corner, hs, figures)] of a bench at every corner and HS, at one supply."""
    points = [(corner, hs) for corner in config.corners for hs in hs_values]

    def one(point):
        corner, hs = point
        where = Path(folder) / (f"{corner.name}_hs{hs:g}" if supply == "nominal" else
                                f"{corner.name}_{supply}_supply_hs{hs:g}")
        return corner, hs, run_bench(bench_path, netlist_path, corner, bench_params(config, corner, hs, supply), where,
                                     figures)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def supply_runs(config, bench_path, netlist_path, folder, figures, jobs=2):
    """[(corner, supply, hs, figures)] of a bench at every corner, at both supplies and at HS = 0 and HB - HS."""
    found = []
    for supply in SUPPLIES:
        hs_values = (0.0, supply_swing(config, supply))
        found += [(corner, supply, hs, values) for corner, hs, values in
                  runs(config, bench_path, netlist_path, folder, figures, hs_values, jobs, supply)]
    return found


def study_main(argv, module, run, report, file_name):
    """python -m predriver.MODULE CONFIG: runs a study outside CI and writes its report to doc/NAME/FILE_NAME."""
    if len(argv) != 1:
        print(f"usage: python -m predriver.{module} CONFIG", file=sys.stderr)
        return 2
    config = configuration.load(paths.config_file(argv[0]))
    out = paths.Outputs(config.name)
    text = report(config, run(config, out))
    path = out.doc / file_name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    return 0
