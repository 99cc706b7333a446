"""Runs ngspice on the tool's own decks in one thread, one folder per run."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import paths

SEED = 1  # fixed, no run draws mismatch yet
SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\nset rndseed={SEED}\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"\s*Error: measure\s+\S+\s+(when|trig|targ|find|from)\b.*(out of interval|not found|failed)|"
                            r"\s*\.?meas(ure)?\s.*failed!", re.I)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)
SECONDS = 300  # hung simulator guard, reaching it fails the run


class SpiceError(Exception):
    """An ngspice run that gave no usable result."""


def library_section(path, name):
    """The cards of one .lib section, with whole include paths."""
    text = Path(path).read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{path} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            lines.append(f".include {Path(path).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def model_lines(corner):
    """Model and temperature lines of a corner.

    The kit's process sections load typical passives, so the corner's res and cap sections are swapped in.
    """
    if corner.res == "typ" and corner.cap == "typ":
        return [f".lib {paths.model_library()} {corner.process}", f".temp {corner.temp:g}"]
    if "typ" in (corner.res, corner.cap):
        raise SpiceError(f"corner {corner.name}: the kit pairs res and cap corners, so both or neither must be typical")
    res = {"typ": "nom"}.get(corner.res, corner.res)
    cap = {"typ": "nom"}.get(corner.cap, corner.cap)
    text = "\n".join(library_section(paths.model_library(), corner.process))
    if "res_nom" not in text or "cap_nom" not in text:
        raise SpiceError(f"section {corner.process} of the model library names no typical passives to replace")
    text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    text = text.replace("res_typical__cap_typical", rescap)
    return [*text.splitlines(), f".temp {corner.temp:g}"]


def run(deck, folder):
    """Runs deck (the whole text, title line first) in folder and returns the log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "deck.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {path} did not end within {SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    # failed measures are let through, because the deck's default then prints a failing figure
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}): " + "; ".join(errors[:3] or log.splitlines()[-3:]))
    return log


def measures(log, names, where="ngspice"):
    """Values of the named 'name = number' lines in a log, each required and finite."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
    missing = [name for name in names if name.lower() not in found or not math.isfinite(found[name.lower()])]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def table(path, columns):
    """Rows of a wrdata file as lists of floats, refusing a short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != columns:
            raise SpiceError(f"{path}:{number}: {len(row)} columns where {columns} were written")
        rows.append(row)
    if len(rows) < 3:
        raise SpiceError(f"{path} holds {len(rows)} rows, too few for a sweep")
    return rows
