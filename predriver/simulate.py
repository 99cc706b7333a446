"""Runs a bench of benches/ on a netlist at the specification's corners, with the tool's own decks.

This is the tool's second simulation, beside signoff's: it gives the simulated figures that stand beside the
predictions in build/NAME/predictions.csv, for the schematic and for the netlist that signoff extracts.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, spice

BUFFER_FIGURES = ("rise_ns", "fall_ns", "delay_on_ns", "delay_off_ns")


def run_bench(bench_path, netlist_path, corner, params, folder, figures):
    """{figure: value} of one run; a missing figure or a failed run raises SpiceError."""
    title = f"{Path(bench_path).stem} at {corner.name}, " + ", ".join(f"{k}={v:g}" for k, v in params.items())
    log = spice.run(netlist.bench_deck(bench_path, netlist_path, corner, params, title), folder)
    return spice.measures(log, figures, f"{title} in {folder}")


def buffer_runs(config, netlist_path, folder, hs_values=(0.0, 5.0), jobs=2):
    """[(corner, hs, figures)] of the buffer bench at every corner and HS."""
    bench = netlist.paths.ROOT / "benches" / "buffer.sp"
    points = [(corner, hs) for corner in config.corners for hs in hs_values]

    def one(point):
        corner, hs = point
        params = {"vdd": corner.vdd, "vcc": config.vcc, "vboot": config.vboot, "cload": config.cload,
                  "freq": config.freq, "hs": hs}
        return corner, hs, run_bench(bench, netlist_path, corner, params, Path(folder) / f"{corner.name}_hs{hs:g}",
                                     BUFFER_FIGURES)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))
