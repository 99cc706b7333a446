"""Runs ngspice on the tool's own decks: one thread, a folder per run, ng_nomodcheck set as signoff sets it.

A run that can't start, exits non-zero, prints an error or leaves a measure unread raises SpiceError,
which names the deck and the first lines that went wrong.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import paths

SEED = 1  # fixed seed of every run (no run of the tool draws mismatch yet)
SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\nset rndseed={SEED}\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"\s*Error: measure\s+\S+\s+(when|trig|targ|find|from)\b.*(out of interval|not found|failed)|"
                            r"\s*\.?meas(ure)?\s.*failed!", re.I)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)
SECONDS = 300  # a safety net for a hung simulator: a run that reaches it fails, it never passes


class SpiceError(Exception):
    """An ngspice run that gave no usable result."""


def model_lines(corner):
    """The lines that load the transistor models of a corner's process (passive corners are not needed here)."""
    return [f".lib {paths.model_library()} {corner.process}", f".temp {corner.temp:g}"]


def run(deck, folder):
    """Write deck (the whole text, title first) into folder, run ngspice there, return the log text."""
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
    # A measure whose edge never comes keeps the default the deck gave it, and the deck prints a failing figure.
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}): " + "; ".join(errors[:3] or log.splitlines()[-3:]))
    return log


def measures(log, names, where="ngspice"):
    """{name: value} of the lines 'name = number' in a log; a name missing, failed or not finite raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
    missing = [name for name in names if name.lower() not in found or not math.isfinite(found[name.lower()])]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def table(path, columns):
    """The rows of a file that ngspice's wrdata wrote, as lists of floats; a short or garbled file raises."""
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
