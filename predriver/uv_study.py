"""The latch's under-voltage detector on the committed rs_latch cell alone, HB - HS ramped slowly up and down at every
corner of signoff's run, beside the sizing's prediction, into doc/NAME/uv_detector.md."""

import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import paths, predict_bench, simulate, spice
from .facts import detector

RATE = 3e3  # V/s, HB - HS up and down
CHECK_RATE = RATE / 2  # a second, slower ramp, which must give the same thresholds
SAMPLE_V = 0.5e-3  # V, largest step of HB - HS between samples
HEADROOM = 1.0  # V, the ramp's top above vboot
TOP_TOLERANCE_V = 1e-3
NEAR_V = 5e-3  # the up ramp's samples this close to vboot are averaged
# below this HB - HS no gate of the cell switches, so no crossing of UV is read there
READ_FROM_V = 0.5
JOBS = 4
QUASI_STATIC_V = 5e-3  # the two ramps may differ by this much
RELEASE_LIMIT_V = 4.0
MISS_LIMIT_V = 0.3
COLUMNS = ("hb", "uv", "q", "i_vhb")  # wrdata, each after a time column
FIGURES = ("release_v", "fall_v", "hysteresis_v")


class StudyError(Exception):
    """A run whose output can't be read, or a point that the sizing does not cover."""


def supply_vboot(config, supply):
    return config.vboot if supply == "nominal" else config.vboot_low


def deck(corner, cell_path, cell, vboot, rate):
    """The cell with S and R at HS, HB - HS ramped from 0 to vboot + 1 V and back."""
    top = vboot + HEADROOM
    rise = top / rate
    return "\n".join([
        f"* under-voltage study of {cell} at {corner.name}, {rate * 1e-3:g} V/ms, written by predriver.uv_study",
        *spice.model_lines(corner), f".include {Path(cell_path).resolve()}",
        "Vhs hs 0 0", f"Vhb hb hs pwl(0 0 {rise:g} {top:g} {2 * rise:g} 0)", f"XL hs hs q hb hs {cell}",
        ".control",
        f"tran {SAMPLE_V / rate:g} {2 * rise:g} 0 {SAMPLE_V / rate:g}",
        "wrdata ramp.txt v(hb) v(xl.uv) v(q) i(Vhb)",
        ".endc",
        ".end",
        "",
    ])


def interpolated(hb, below, k):
    """HB - HS where below (UV less half of HB - HS) passes zero between samples k - 1 and k."""
    share = below[k - 1] / (below[k - 1] - below[k])
    return float(hb[k - 1] + share * (hb[k] - hb[k - 1]))


def current_at(hb, current, vboot):
    """The current from HB where HB - HS first passes vboot between two samples."""
    for k in range(1, len(hb)):
        if (hb[k - 1] - vboot) * (hb[k] - vboot) <= 0 and hb[k] != hb[k - 1]:
            share = (vboot - hb[k - 1]) / (hb[k] - hb[k - 1])
            return float(current[k - 1] + share * (current[k] - current[k - 1]))
    raise StudyError(f"the ramp never passes vboot = {vboot:g} V")


def mean_near(hb, current, vboot):
    """The mean current of the samples within NEAR_V of vboot."""
    near = np.abs(hb - vboot) < NEAR_V
    if not near.any():
        raise StudyError(f"the ramp has no sample within {NEAR_V * 1e3:g} mV of vboot = {vboot:g} V")
    return float(np.mean(current[near]))


def ramp_figures(rows, top, vboot):
    """Release, fall, Q at the top and the current at vboot from the rows of ramp.txt. The release is UV's last fall
    through half of HB - HS on the way up and the fall its first rise through it on the way down, both above
    READ_FROM_V. The current is read at vboot on the way down. On the way up the supply's current alternates from
    sample to sample, which is the trapezoidal rule's ringing, so there only the mean of the samples near vboot is
    kept, as a check."""
    array = np.array(rows, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2 * len(COLUMNS):
        raise StudyError(f"the ramp's output holds no {2 * len(COLUMNS)} columns")
    if not np.all(np.isfinite(array)):
        raise StudyError("the ramp's output holds a value that is not a number")
    hb, uv, q, into_source = (array[:, 2 * k + 1] for k in range(len(COLUMNS)))
    current = -into_source
    peak = int(np.argmax(hb))
    if abs(hb[peak] - top) > TOP_TOLERANCE_V:
        raise StudyError(f"the ramp reaches {hb[peak]:.4g} V, not its top of {top:.4g} V")
    if peak == len(hb) - 1 or hb[-1] > TOP_TOLERANCE_V:
        raise StudyError("the ramp does not come back down to 0")
    above = uv - hb / 2
    if not above[peak] < 0:
        raise StudyError(f"UV is still high at the ramp's top of {top:.4g} V")

    read = hb > READ_FROM_V
    released = [k for k in range(1, peak + 1) if read[k - 1] and above[k - 1] >= 0 > above[k]]
    if not released:
        raise StudyError("UV was never high on the way up")
    fallen = [k for k in range(peak + 1, len(hb)) if read[k] and above[k - 1] < 0 <= above[k]]
    if not fallen:
        raise StudyError("UV never rises again on the way down")
    return {"release_v": interpolated(hb, above, released[-1]), "fall_v": interpolated(hb, above, fallen[0]),
            "q_top_v": float(q[peak]), "q_high": bool(q[peak] > top / 2),
            "current_a": current_at(hb[peak:], current[peak:], vboot),
            "current_up_a": mean_near(hb[:peak + 1], current[:peak + 1], vboot)}


def read_run(folder, top, vboot):
    """The figures of one run from its folder."""
    found = ramp_figures(spice.table(Path(folder) / "ramp.txt", 2 * len(COLUMNS)), top, vboot)
    return found | {"hysteresis_v": found["release_v"] - found["fall_v"]}


def run_one(corner, cell_path, cell, vboot, rate, folder):
    started = time.monotonic()
    spice.run(deck(corner, cell_path, cell, vboot, rate), folder)
    return read_run(folder, vboot + HEADROOM, vboot) | {"seconds": time.monotonic() - started}


def predicted(table, corner, supply):
    """The sizing's figures of one corner, its current at the supply's vboot."""
    try:
        figures = table["uv_predicted"][corner.name]
    except (KeyError, TypeError):
        raise StudyError(f"the sizing holds no under-voltage prediction at {corner.name}: run python -m predriver "
                         "size first") from None
    figures = figures | {"current_a": figures.get("current_a" if supply == "nominal" else "current_low_a")}
    for name in (*FIGURES, "working_v", "current_a"):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"the sizing's uv_predicted.{corner.name}.{name} = {value!r} is not a number")
    return figures


def run(config, out, jobs=JOBS):
    table = json.loads(out.sizing.read_text())
    cell = paths.cell_name("rs_latch", config.name)
    cell_path = out.schematic("rs_latch")
    if not cell_path.is_file():
        raise FileNotFoundError(f"{cell_path} is missing: run make {config.name} first")
    folder = out.build / "uv_study"
    chosen = predict_bench.signoff_points(config)
    runs = [(name, corner, supply, rate) for name, corner, supply in chosen for rate in (RATE, CHECK_RATE)]

    def one(item):
        name, corner, supply, rate = item
        return run_one(corner, cell_path, cell, supply_vboot(config, supply), rate,
                       folder / f"{name}_{rate * 1e-3:g}V_per_ms")

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, runs))
    results = []
    for k, (name, corner, supply) in enumerate(chosen):
        results.append((name, supply_vboot(config, supply), found[2 * k], found[2 * k + 1],
                        predicted(table, corner, supply)))
    return results, time.monotonic() - started


def rate_difference(simulated, slower):
    """The larger change of release and fall from one ramp to the slower one."""
    return max(abs(simulated["release_v"] - slower["release_v"]), abs(simulated["fall_v"] - slower["fall_v"]))


def worst(rows, key):
    """The row of rows with the largest magnitude of key(row)."""
    if not rows:
        raise StudyError("no run to judge")
    return max(rows, key=lambda row: abs(key(row)))


def least(rows):
    """The row of (name, value) rows with the least value."""
    if not rows:
        raise StudyError("no run to judge")
    return min(rows, key=lambda row: row[1])


def findings(results):
    """Plain sentences on every point that releases above the limit, falls below the latch's working voltage, misses
    the prediction by more than the limit, differs between the two ramps, or ends its up ramp with Q high."""
    lines = []
    for name, vboot, simulated, slower, guess in results:
        if not simulated["release_v"] > simulated["fall_v"]:
            lines.append(f"{name} releases at {simulated['release_v']:.3f} V, not above its fall.")
        if simulated["release_v"] > RELEASE_LIMIT_V:
            lines.append(f"{name} releases at {simulated['release_v']:.3f} V, above {RELEASE_LIMIT_V:g} V.")
        if simulated["fall_v"] < guess["working_v"]:
            lines.append(f"{name} falls at {simulated['fall_v']:.3f} V, below the latch's working voltage of "
                         f"{guess['working_v']:.3f} V.")
        for figure in FIGURES:
            miss = simulated[figure] - guess[figure]
            if abs(miss) > MISS_LIMIT_V:
                lines.append(f"{name}: the {figure[:-2]} is predicted {miss * 1e3:+.0f} mV off.")
        moved = rate_difference(simulated, slower)
        if moved > QUASI_STATIC_V:
            lines.append(f"{name}: the slower ramp moves a threshold by {moved * 1e3:.1f} mV.")
        if simulated["q_high"]:
            lines.append(f"{name}: Q is high at the top of the ramp ({simulated['q_top_v']:.3f} V).")
    return lines


def report(config, found):
    results, seconds = found
    lines = [f"<!-- generated by predriver.uv_study (.venv/bin/python -m predriver.uv_study {config.name}) -->",
             f"# rs_latch_{config.name}: under-voltage detector at every corner",
             "",
             f"The committed cell cells/{config.name}/rs_latch_{config.name}.spice runs alone with S and R at HS. "
             f"HB - HS rises from 0 to vboot + {HEADROOM:g} V at {RATE * 1e-3:g} V/ms and falls back to 0 at the same "
             f"rate, sampled at least every {SAMPLE_V * 1e3:g} mV. The release is the HB - HS at which UV last falls "
             "through half of HB - HS on the way up, and the fall is where UV first rises through it on the way down, "
             f"both read above {READ_FROM_V:g} V. Q is read at the top of the ramp. The current is the cell's draw "
             "from HB as the ramp passes vboot on the way down. On the way up that current alternates from sample "
             "to sample (the trapezoidal rule's ringing), so there only the mean of the samples within "
             f"{NEAR_V * 1e3:g} mV of vboot is kept, as a check.",
             "",
             f"The predictions are those of `python -m predriver size {config.name}` in "
             f"build/{config.name}/sizing.json, from predriver/sizing/latch.py on the device facts of "
             "predriver/facts/detector.py. The working voltage is V_TN + |V_TP| of the latch's devices at "
             f"{detector.THRESHOLD_CURRENT * 1e9:g} nA per square, the least HB - HS at which both devices of a "
             "latch or buffer gate conduct at its switching point.",
             "",
             "| corner | vboot (V) | release sim (V) | release pred (V) | diff (mV) | fall sim (V) | fall pred (V) "
             "| diff (mV) | hysteresis sim (V) | hysteresis pred (V) | diff (mV) | working (V) | Q at top "
             "| current sim (uA) | current pred (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, vboot, simulated, _, guess in results:
        cells = [name, f"{vboot:g}"]
        for figure in FIGURES:
            cells += [f"{simulated[figure]:.3f}", f"{guess[figure]:.3f}",
                      f"{round((simulated[figure] - guess[figure]) * 1e3):+d}"]
        cells += [f"{guess['working_v']:.3f}", "high" if simulated["q_high"] else "low",
                  f"{simulated['current_a'] * 1e6:.2f}", f"{guess['current_a'] * 1e6:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    misses = [(name, figure, simulated[figure] - guess[figure]) for name, _, simulated, _, guess in results
              for figure in FIGURES]
    largest = worst(misses, lambda row: row[2])
    moved = worst([(name, rate_difference(simulated, slower)) for name, _, simulated, slower, _ in results],
                  lambda row: row[1])
    drawn = worst([(name, simulated["current_a"] / guess["current_a"] - 1)
                   for name, _, simulated, _, guess in results], lambda row: row[1])
    rung = worst([(name, simulated["current_up_a"] / simulated["current_a"] - 1)
                  for name, _, simulated, _, _ in results], lambda row: row[1])
    settled = worst([(name, slower["current_a"] / simulated["current_a"] - 1)
                     for name, _, simulated, slower, _ in results], lambda row: row[1])
    releases = [simulated["release_v"] for _, _, simulated, _, _ in results]
    hysteresis = [simulated["hysteresis_v"] for _, _, simulated, _, _ in results]
    margin = least([(name, simulated["fall_v"] - guess["working_v"]) for name, _, simulated, _, guess in results])
    longest = max(max(simulated["seconds"], slower["seconds"]) for _, _, simulated, slower, _ in results)
    shown = findings(results)
    lines += ["",
              f"The simulated release runs from {min(releases):.3f} to {max(releases):.3f} V and the hysteresis from "
              f"{min(hysteresis):.3f} to {max(hysteresis):.3f} V. The largest miss of the prediction is "
              f"{largest[2] * 1e3:+.0f} mV ({largest[1][:-2]} at {largest[0]}), and the current is predicted within "
              f"{abs(drawn[1]) * 100:.1f} % ({drawn[0]}). The fall stays at least {margin[1]:.3f} V above the working "
              f"voltage ({margin[0]}).",
              "",
              f"A second ramp at {CHECK_RATE * 1e-3:g} V/ms moves no threshold by more than {moved[1] * 1e3:.1f} mV "
              f"({moved[0]}) and the current by no more than {abs(settled[1]) * 100:.2f} % ({settled[0]}), so the "
              f"ramps are quasi-static. The mean of the up ramp's samples near vboot differs from it by at most "
              f"{abs(rung[1]) * 100:.1f} % ({rung[0]}). The "
              f"{2 * len(results)} runs took {seconds:.0f} s, {JOBS} at a time with one thread each, the longest "
              f"{longest:.0f} s.",
              "",
              "Findings (a release above 4.0 V, a fall below the working voltage, a miss above 0.3 V, ramps more than "
              f"{QUASI_STATIC_V * 1e3:g} mV apart, Q high): " + (" ".join(shown) if shown else "none."),
              ""]
    return "\n".join(lines)


def main(argv=None):
    return simulate.study_main(sys.argv[1:] if argv is None else argv, "uv_study", run, report, "uv_detector.md")


if __name__ == "__main__":
    sys.exit(main())
