"""The tool's own bench runs at every corner, beside signoff's."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, spice

BUFFER_FIGURES = ("rise_ns", "fall_ns", "delay_on_ns", "delay_off_ns")


def run_bench(bench_path, netlist_path, corner, params, folder, figures):
    title = f"{Path(bench_path).stem} at {corner.name}, " + ", ".join(f"{k}={v:g}" for k, v in params.items())
    log = spice.run(netlist.bench_deck(bench_path, netlist_path, corner, params, title), folder)
    return spice.measures(log, figures, f"{title} in {folder}")


def bench_params(config, corner, hs):
    return {"vdd": corner.vdd, "vcc": config.vcc, "vboot": config.vboot, "cload": config.cload, "freq": config.freq,
            "hs": hs}


def buffer_runs(config, bench_path, netlist_path, folder, hs_values=(0.0, 5.0), jobs=2):
    """[(corner, hs, figures)] of the buffer bench at every corner and HS."""
    points = [(corner, hs) for corner in config.corners for hs in hs_values]

    def one(point):
        corner, hs = point
        return corner, hs, run_bench(bench_path, netlist_path, corner, bench_params(config, corner, hs),
                                     Path(folder) / f"{corner.name}_hs{hs:g}", BUFFER_FIGURES)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))
