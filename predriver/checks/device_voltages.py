"""Voltages across devices on the schematic benches, against the kit's ratings."""

from __future__ import annotations

import argparse
import fnmatch
import math
import re
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from predriver import config as configuration
from predriver import netlist, paths, simulate, spice
from predriver.facts.ratings import NO_RATING, RATING_TABLE

DOCUMENT = 'SKY130 PDK documentation, "Device Details"'
KIT_PREFIX = "sky130_fd_pr__"

# each kind's terminals in the model's order, and its quantities: (name, plus, minus, magnitude);
# a signed figure is V(plus) - V(minus), a magnitude its absolute value
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "res": ("r0", "r1", "b"), "cap": ("c0", "c1")}
_MOS = (("gate-source", "g", "s", True), ("gate-body", "g", "b", True), ("gate-drain", "g", "d", True),
        ("drain-source", "d", "s", True))
QUANTITIES = {
    # an nfet's junction blocks when its terminal is above the body and conducts when the body is above it
    "nfet": _MOS + (("source junction reverse", "s", "b", False), ("drain junction reverse", "d", "b", False),
                    ("source junction forward", "b", "s", False), ("drain junction forward", "b", "d", False)),
    # a pfet's the other way round
    "pfet": _MOS + (("source junction reverse", "b", "s", False), ("drain junction reverse", "b", "d", False),
                    ("source junction forward", "s", "b", False), ("drain junction forward", "d", "b", False)),
    "res": (("r0-r1", "r0", "r1", True), ("body to r0", "b", "r0", True), ("body to r1", "b", "r1", True)),
    "cap": (("c0-c1", "c0", "c1", True),),
}
# the rating columns of each kind, in the order of the table's rows below; the MOS forward column holds both junctions
COLUMNS = {
    "nfet": ("gate-source", "gate-body", "gate-drain", "drain-source", "source junction reverse",
             "drain junction reverse", "junction forward"),
    "res": ("r0-r1", "body"),
    "cap": ("c0-c1",),
}
COLUMNS["pfet"] = COLUMNS["nfet"]

NO_RATING_NOTE = "no rating in the documentation: the terminal sits under field oxide, not a junction"
CLAMP_NOTE = "junction clamp, conducts by design while the bench ramps its rail"
# a clamp's drain junction in a run whose bench ramps the clamp's rail, where it conducts by design
RAMP_FORWARD = "drain junction forward under ramps of its rail"
# an open excess in a reason of signoff/pending: [device voltages open: GLOB QUANTITY up to X V], or with
# " in BENCH" after the V for one bench's excesses alone
OPEN_MARK = "device voltages open"
PROJECT_ROWS = "unbuilt"  # first field of the project's own rows of signoff/pending
OPEN_ENTRY = re.compile(r"\[device voltages open: (\S+) ([a-z][a-z0-9 -]*?) up to (\d+(?:\.\d+)?) V(?: in (\S+))?\]")
RAW = "voltages.raw"
# the 88 runs of lidar_pulse take about 700 s of ngspice in all, so about 2 min at 6 jobs on 8 idle cores
DEFAULT_JOBS = 6
CHECK_MODULE = "predriver.checks.device_voltages"
ROOT = "xdut"
HS_LEVELS = ("both", "zero", "own")


@dataclass(frozen=True)
class Bench:
    name: str
    parts: tuple  # the cells its netlist joins
    hs: str  # both: HS = 0 and vboot; zero: HS = 0 only; own: the bench ramps HS itself
    supplies: tuple = ()  # supply rails the bench ramps itself, as nets of its top level


# HS and HB move together under the slew benches' HS ramps. The startup bench drops VDD as well, but its
# ramped supplies are HB - HS and VCC, and the only devices on VDD with gate, source and body on one net are
# tied-off inputs of the kit's logic cells, so VDD is not listed and those stay judged.
BENCHES = (Bench("receiver", simulate.RECEIVER_PARTS, "both"),
           Bench("receiver_slew", simulate.RECEIVER_PARTS, "own"),
           Bench("high_side", simulate.HIGH_SIDE_PARTS, "both"),
           Bench("switching", simulate.BLOCK_PARTS, "both"),
           Bench("slew", simulate.BLOCK_PARTS, "own"),
           Bench("idle", simulate.BLOCK_PARTS, "both"),
           Bench("startup", simulate.BLOCK_PARTS, "zero", ("hb", "vcc")))


@dataclass(frozen=True)
class Rating:
    model: str
    kind: str
    section: str
    limits: dict  # quantity -> V, or None when the documentation gives none

    def limit(self, quantity: str) -> float | None:
        return self.limits["drain junction forward" if quantity == RAMP_FORWARD else quantity]


def _ratings() -> dict[str, Rating]:
    ratings = {}
    for model, kind, section, figures in RATING_TABLE:
        if len(figures) != len(COLUMNS[kind]):
            raise ValueError(f"rating row {model} has {len(figures)} figures for the {len(COLUMNS[kind])} "
                             f"columns of a {kind}")
        columns = dict(zip(COLUMNS[kind], figures))
        limits = {}
        for name, *_ in QUANTITIES[kind]:
            if name in columns:
                limits[name] = columns[name]
            elif name.endswith("junction forward"):
                limits[name] = columns["junction forward"]
            elif name.startswith("body to "):
                limits[name] = columns["body"]
            else:
                raise ValueError(f"rating row {model}: no column for {name}")
        ratings[model] = Rating(model, kind, section, limits)
    return ratings


RATINGS = _ratings()


class CheckError(Exception):
    """Input the check cannot read or judge."""


# the flattener

@dataclass(frozen=True)
class Device:
    """One kit device of the flattened netlist, named and wired as ngspice saves it."""

    name: str  # hierarchical, lower case: xdut.xpf.xmbsp
    model: str
    nets: tuple  # in the model's terminal order
    where: str  # file:line of its instance

    @property
    def rating(self) -> Rating:
        return RATINGS[self.model]

    @property
    def terminals(self) -> dict[str, str]:
        return dict(zip(TERMINALS[self.rating.kind], self.nets))

    @property
    def clamp(self) -> bool:
        """A MOS device whose gate, source and body are one net: its drain junction is a clamp diode."""
        if self.rating.kind not in ("nfet", "pfet"):
            return False
        nets = self.terminals
        return nets["g"] == nets["s"] == nets["b"]

    def note(self, quantity: str) -> str | None:
        """Why a figure is reported and not judged, or None when it is judged."""
        if self.rating.limit(quantity) is None:
            return NO_RATING_NOTE
        if self.clamp and quantity == RAMP_FORWARD:
            return CLAMP_NOTE
        return None


@dataclass
class _Line:
    path: Path
    number: int
    text: str

    @property
    def where(self) -> str:
        return f"{self.path}:{self.number}"


@dataclass
class _Subckt:
    name: str
    ports: list
    line: _Line
    body: list = field(default_factory=list)  # X lines
    unread: list = field(default_factory=list)  # failures of lines not understood, told when the cell is used


class _Library:
    """The .subckt blocks of a netlist and the files it includes."""

    def __init__(self):
        self.cells: dict[str, list[_Subckt]] = {}
        self.failures: list[str] = []
        self._read: set[Path] = set()

    def read(self, path, parents=()):
        path = Path(path)
        if not path.is_file():
            self.failures.append(f"netlist {path} is missing")
            return
        resolved = path.resolve()
        if resolved in parents:
            self.failures.append(f"{path} includes itself")
            return
        if resolved in self._read:
            return
        self._read.add(resolved)
        current = None
        for line in _statements(path, self.failures):
            word = line.text.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    self.failures.append(f"{line.where}: .subckt inside .subckt {current.name} is not understood")
                    continue
                current = _subckt(line, self.failures)
            elif word == ".ends":
                if current is None:
                    self.failures.append(f"{line.where}: .ends without a .subckt")
                elif current.name:
                    self.cells.setdefault(current.name, []).append(current)
                current = None
            elif word == ".param":
                continue
            elif word in (".include", ".inc"):
                match = netlist.INCLUDE.match(line.text)
                if current is not None or not match:
                    self.failures.append(f"{line.where}: not understood: {line.text[:60]!r}")
                    continue
                included = Path(match[1])
                included = included if included.is_absolute() else path.parent / included
                if not included.is_file():
                    self.failures.append(f"{line.where}: included file {included} is missing")
                    continue
                self.read(included, (*parents, resolved))
            elif word.startswith("x"):
                if current is None:
                    self.failures.append(f"{line.where}: instance outside any .subckt, not under the bench's "
                                         f"{ROOT.upper()}: {line.text[:60]!r}")
                else:
                    current.body.append(line)
            else:
                message = f"{line.where}: not understood by the flattener: {line.text[:60]!r}"
                (current.unread if current is not None else self.failures).append(message)
        if current is not None:
            self.failures.append(f"{current.line.where}: .subckt {current.name} has no .ends")


def _statements(path: Path, failures: list[str]) -> list[_Line]:
    """A file's statements, continuation lines joined, comments and blank lines left out."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        failures.append(f"cannot read netlist {path}: {error}")
        return []
    found: list[_Line] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if found:
                found[-1].text += " " + stripped[1:].strip()
            else:
                failures.append(f"{path}:{number}: continuation line with nothing to continue")
            continue
        found.append(_Line(path, number, stripped))
    for line in found:
        line.text = re.sub(r"\s*=\s*", "=", line.text)
    return found


def _words(text: str) -> list[str]:
    """Names and nodes of a line, less its parameters."""
    words = []
    for word in text.split():
        if "=" in word or word.lower() == "params:":
            break
        words.append(word)
    return words


def _subckt(line: _Line, failures: list[str]) -> _Subckt:
    words = _words(line.text)
    if len(words) < 2:
        failures.append(f"{line.where}: .subckt without a name")
        return _Subckt("", [], line)
    return _Subckt(words[1].lower(), [port.lower() for port in words[2:]], line)


def _instance(line: _Line) -> tuple[str, list[str], str]:
    words = _words(line.text)
    if len(words) < 2:
        raise CheckError(f"{line.where}: instance without a subcircuit: {line.text[:60]!r}")
    return words[0].lower(), [node.lower() for node in words[1:-1]], words[-1].lower()


def flatten(netlist_path, root_line: str, root_where: str = "the bench") -> tuple[list[Device], list[str]]:
    """The kit devices under the bench's root instance, and the failures of the lines not understood.

    netlist_path is the netlist the run simulated; root_line the bench's top-level instance line.
    """
    library = _Library()
    library.read(netlist_path)
    failures = list(library.failures)
    devices: list[Device] = []
    told: set[str] = set()
    words = _words(re.sub(r"\s*=\s*", "=", root_line.strip()))
    if len(words) < 2:
        return [], failures + [f"{root_where}: the root instance names no subcircuit: {root_line[:60]!r}"]
    name, nodes, cell = words[0].lower(), [node.lower() for node in words[1:-1]], words[-1].lower()

    def expand(path, nodes, cell, where, stack):
        definitions = library.cells.get(cell)
        if definitions:
            if len(definitions) > 1:
                places = ", ".join(d.line.where for d in definitions)
                failures.append(f"{where}: {path} instantiates {cell}, defined {len(definitions)} times ({places})")
                return
            sub = definitions[0]
            if cell in stack:
                failures.append(f"{where}: {path} instantiates {cell} inside itself")
                return
            if cell not in told:
                failures.extend(sub.unread)
                told.add(cell)
            if len(sub.ports) != len(nodes):
                failures.append(f"{where}: {path} gives {len(nodes)} nets to {cell}, whose .subckt at "
                                f"{sub.line.where} has {len(sub.ports)} ports")
                return
            nets = dict(zip(sub.ports, nodes))
            for line in sub.body:
                try:
                    child, child_nodes, child_cell = _instance(line)
                except CheckError as error:
                    failures.append(str(error))
                    continue
                mapped = [node if node == "0" else nets.get(node, f"{path}.{node}") for node in child_nodes]
                expand(f"{path}.{child}", mapped, child_cell, line.where, (*stack, cell))
        elif cell in RATINGS:
            kind = RATINGS[cell].kind
            if len(nodes) != len(TERMINALS[kind]):
                failures.append(f"{where}: {path} gives {len(nodes)} nets to {cell}, which has "
                                f"{len(TERMINALS[kind])} terminals ({' '.join(TERMINALS[kind])})")
                return
            devices.append(Device(path, cell, tuple(nodes), where))
        elif cell.startswith(KIT_PREFIX):
            failures.append(f"{where}: {path} is a {cell}, a kit device with no rating in the check's table")
        else:
            failures.append(f"{where}: {path} instantiates {cell}, which no .subckt defines and which is not a kit device")

    expand(name, nodes, cell, root_where, ())
    return devices, failures


# the raw file

@dataclass
class Waves:
    """Time and node voltages of one transient, read from an ngspice raw file."""

    time: np.ndarray
    voltages: dict  # node (as ngspice saves it, without v()) -> array
    path: Path

    def voltage(self, node: str) -> np.ndarray | None:
        if node == "0":
            return np.zeros_like(self.time)
        return self.voltages.get(node)


HEADER_END = b"Binary:\n"
_COUNT = re.compile(r"^(No\. Variables|No\. Points|Flags):\s*(.*?)\s*$", re.M)


def read_raw(path) -> Waves:
    """Node voltages of an ngspice binary raw file of real data, refusing a missing, truncated or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    end = data.find(b"\n" + HEADER_END)
    if not data.startswith(b"Title:") or end < 0:
        raise CheckError(f"{path} is garbled: not an ngspice binary raw file (no Title: and Binary: lines)")
    try:
        header = data[:end + 1].decode("ascii")
    except UnicodeDecodeError:
        raise CheckError(f"{path} is garbled: its header is not text") from None
    fields = {match[1]: match[2] for match in _COUNT.finditer(header)}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CheckError(f"{path} is garbled: no numbers of variables and points in its header") from None
    flags = fields.get("Flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise CheckError(f"{path} is garbled: its flags are {fields.get('Flags')!r} where a transient writes real")
    if count < 2 or points < 2:
        raise CheckError(f"{path} holds {count} variables and {points} points, too few for a transient")
    listing = header.split("\nVariables:\n", 1)
    rows = listing[1].splitlines() if len(listing) == 2 else []
    names = []
    for index, row in enumerate(rows):
        words = row.split()
        if len(words) < 3 or words[0] != str(index):
            raise CheckError(f"{path} is garbled: variable line {index} reads {row!r}")
        names.append((words[1].lower(), words[2].lower()))
    if len(names) != count:
        raise CheckError(f"{path} is garbled: {len(names)} variables listed where its header says {count}")
    if names[0] != ("time", "time"):
        raise CheckError(f"{path} is garbled: its first variable is {names[0][0]}, not time")
    body = data[end + 1 + len(HEADER_END):]
    size = count * points * 8
    if len(body) < size:
        raise CheckError(f"{path} is truncated: {len(body)} bytes of data where {count} variables "
                         f"by {points} points need {size}")
    if len(body) > size:
        raise CheckError(f"{path} is garbled: {len(body) - size} bytes past its {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(table).all():
        raise CheckError(f"{path} is garbled: it holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise CheckError(f"{path} is garbled: its time runs backwards")
    voltages = {}
    for column, (name, kind) in enumerate(names[1:], 1):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = table[:, column]
    return Waves(time, voltages, path)


# runs

@dataclass(frozen=True)
class Run:
    bench: str
    corner: configuration.Corner
    hs: float | None  # None: the bench ramps HS itself
    supplies: tuple = ()  # supply rails the bench ramps itself

    @property
    def ramped(self) -> tuple:
        """The rails the bench moves after power-up: HS with HB riding on it, and its own supply ramps."""
        return tuple(dict.fromkeys((("hs", "hb") if self.hs is None else ()) + tuple(self.supplies)))

    @property
    def label(self) -> str:
        text = f"{self.bench}, {self.corner.name}, " + ("HS ramp" if self.hs is None else f"HS = {self.hs:g} V")
        return text + (f", {_rails(self.supplies)} ramps" if self.supplies else "")

    @property
    def folder(self) -> str:
        return f"{self.bench}_{self.corner.name}" + ("" if self.hs is None else f"_hs{self.hs:g}")


def _rails(nets) -> str:
    names = [net.upper() for net in nets]
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def plan(config) -> list[Run]:
    """Every run of the check at every corner: each bench at HS = 0 and vboot, at HS = 0, or once with its own
    HS ramps."""
    runs = []
    for bench in BENCHES:
        levels = {"both": (0.0, config.vboot), "zero": (0.0,), "own": (None,)}.get(bench.hs)
        if levels is None:
            raise ValueError(f"bench {bench.name}: HS level {bench.hs!r} is none of {', '.join(HS_LEVELS)}")
        for corner in config.corners:
            runs += [Run(bench.name, corner, hs, bench.supplies) for hs in levels]
    return runs


def with_write(deck: str, raw_name: str = RAW) -> str:
    """A copy of a deck that writes its node voltages right after the one tran line of its .control block."""
    lines = deck.splitlines()
    found, control = [], False
    for number, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control and re.match(r"tran\s", word):
            found.append(number)
    if len(found) != 1:
        raise CheckError(f"the deck has {len(found)} tran lines in its .control block, where the check needs one")
    at = found[0] + 1
    return "\n".join([*lines[:at], "set filetype=binary", f"write {raw_name}", *lines[at:]]) + "\n"


def root_line(bench_path) -> str:
    """The bench's top-level XDUT instance line."""
    found = [line for line in netlist.deck_lines(bench_path) if line.split()[:1] and line.split()[0].lower() == ROOT]
    if len(found) != 1:
        raise CheckError(f"{bench_path} has {len(found)} {ROOT.upper()} lines, where the check needs one")
    return found[0]


@dataclass(frozen=True)
class Figure:
    value: float  # V
    time: float  # s
    run: Run


def measure(devices, waves: Waves, run: Run) -> tuple[dict, list[str]]:
    """Each device's largest figure of each quantity in one run, and the device nets with no saved voltage."""
    figures, missing = {}, []
    for device in devices:
        nets = device.terminals
        volts = {terminal: waves.voltage(net) for terminal, net in nets.items()}
        absent = [terminal for terminal, value in volts.items() if value is None]
        if absent:
            missing += [f"{device.name} ({device.model}, {device.where}): net {nets[t]} of its terminal {t} has no "
                        f"saved voltage in {waves.path}" for t in absent]
            continue
        for quantity, plus, minus, magnitude in QUANTITIES[device.rating.kind]:
            values = volts[plus] - volts[minus]
            if magnitude:
                values = np.abs(values)
            at = int(np.argmax(values))
            if device.clamp and quantity == "drain junction forward" and nets["s"] in run.ramped:
                quantity = RAMP_FORWARD
            figures[(device.name, quantity)] = Figure(float(values[at]), float(waves.time[at]), run)
    return figures, missing


def _quantity_order() -> dict[str, float]:
    order = {q[0]: k for kind in QUANTITIES.values() for k, q in enumerate(kind)}
    return order | {RAMP_FORWARD: order["drain junction forward"] + 0.5}


def millivolts(value: float) -> int:
    return math.floor(value * 1000.0 + 0.5)


def exceeds(value: float, limit: float) -> bool:
    """Past the rating at 1 mV resolution: the value rounded to the mV is more than the rating."""
    return millivolts(value) > millivolts(limit)


# open excesses on signoff/pending

@dataclass(frozen=True)
class OpenEntry:
    pattern: str  # glob on the device's hierarchical name
    quantity: str
    bound: float  # V, the largest figure the entry lets stand
    where: str  # the pending row's file:line
    bench: str | None = None  # None: every bench

    def covers(self, excess) -> bool:
        return (fnmatch.fnmatchcase(excess.device.name, self.pattern) and excess.quantity == self.quantity
                and millivolts(excess.figure.value) <= millivolts(self.bound)
                and self.bench in (None, excess.bench))

    @property
    def text(self) -> str:
        scope = "" if self.bench is None else f" in {self.bench}"
        return f"{self.pattern} {self.quantity} up to {self.bound:g} V{scope} ({self.where})"


def row_configuration(key: str) -> str | None:
    """The configuration pattern of a row of signoff/pending (NAME of NAME:CHECK:ITEM), or None for the project's own
    rows (unbuilt:...), which hold for every configuration."""
    head, colon, _ = key.partition(":")
    if not colon or not head:
        raise ValueError(f"{key!r} is no row key of the form NAME:CHECK")
    return None if head == PROJECT_ROWS else head


def open_entries(path, name: str) -> tuple[list[OpenEntry], list[str]]:
    """The entries of signoff/pending that let a listed excess of configuration name stand open, and the failures of
    ones not read. An entry under a row of another configuration is not this one's."""
    path = Path(path)
    if not path.is_file():
        return [], [f"the open list {path} is missing"]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return [], [f"the open list {path} can't be read as text: {error}"]
    known = {name for kind in QUANTITIES.values() for name, *_ in kind}
    benches = [bench.name for bench in BENCHES]
    entries, failures = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if OPEN_MARK not in line or line.lstrip().startswith("#"):
            continue
        where = f"{path.name}:{number}"
        try:
            owner = row_configuration(line.split()[0])
        except ValueError as error:
            failures.append(f"{where}: an entry stands under no row: {error}")
            continue
        if owner is not None and not fnmatch.fnmatchcase(name, owner):
            continue
        found = list(OPEN_ENTRY.finditer(line))
        if len(found) != line.count(OPEN_MARK):
            failures.append(f"{where}: an entry of the form [{OPEN_MARK}: GLOB QUANTITY up to X V] is not read: "
                            f"{line.strip()[:80]!r}")
        for match in found:
            if match[2] not in known:
                failures.append(f"{where}: {match[2]!r} is no quantity of the check")
                continue
            if match[4] is not None and match[4] not in benches:
                failures.append(f"{where}: {match[4]!r} is none of the check's benches ({', '.join(benches)})")
                continue
            entries.append(OpenEntry(match[1], match[2], float(match[3]), where, match[4]))
    return entries, failures


# the check

@dataclass
class Excess:
    """A device's figure past its rating: the largest over the runs of one bench."""

    device: Device
    quantity: str
    figure: Figure
    runs_past: int
    bench_runs: int  # runs of its bench

    @property
    def limit(self) -> float:
        return self.device.rating.limit(self.quantity)

    @property
    def bench(self) -> str:
        return self.figure.run.bench

    def line(self) -> str:
        return (f"{self.device.name} ({self.device.model}) {self.quantity} {self.figure.value:.3f} V, past its "
                f"{self.limit:g} V, at {self.figure.run.label}, t = {self.figure.time * 1e9:.3f} ns "
                f"(past in {self.runs_past} of {self.bench_runs} {self.bench} runs)")


@dataclass
class Result:
    name: str
    cells: Path = paths.ROOT
    runs: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)  # name -> Device
    figures: dict = field(default_factory=dict)  # (device name, quantity) -> largest Figure over the runs
    # each bench's own largest figures, so that one bench's excess does not hide a smaller one of another
    by_bench: dict = field(default_factory=dict)  # (device name, quantity, bench) -> largest Figure of its runs
    past: Counter = field(default_factory=Counter)  # (device name, quantity, bench) -> runs in which it is past
    errors: list = field(default_factory=list)
    entries: list = field(default_factory=list)  # OpenEntry of signoff/pending

    def add(self, devices, figures: dict) -> None:
        """Merges one run's figures: the largest of each device's quantity stays, overall and per bench."""
        for device in devices:
            self.devices.setdefault(device.name, device)
        for (name, quantity), figure in figures.items():
            device = self.devices[name]
            key = (name, quantity, figure.run.bench)
            if device.note(quantity) is None and exceeds(figure.value, device.rating.limit(quantity)):
                self.past[key] += 1
            for table, at in ((self.figures, (name, quantity)), (self.by_bench, key)):
                known = table.get(at)
                if known is None or figure.value > known.value:
                    table[at] = figure

    def error(self, message: str) -> None:
        if message not in self.errors:
            self.errors.append(message)

    @property
    def excesses(self) -> list[Excess]:
        """Every device quantity past its rating, once per bench, benches in the order of the runs."""
        counts = Counter(run.bench for run in self.runs)
        found = []
        for (name, quantity, bench), figure in self.by_bench.items():
            device = self.devices[name]
            if device.note(quantity) is None and exceeds(figure.value, device.rating.limit(quantity)):
                found.append(Excess(device, quantity, figure, self.past[(name, quantity, bench)], counts[bench]))
        benches = {bench: k for k, bench in enumerate(dict.fromkeys(run.bench for run in self.runs))}
        order = {model: k for k, (model, *_) in enumerate(RATING_TABLE)}
        quantity_order = _quantity_order()
        return sorted(found, key=lambda e: (benches.get(e.bench, len(benches)), e.bench, order[e.device.model],
                                            quantity_order[e.quantity], -e.figure.value, e.device.name))

    def cover(self, excess) -> OpenEntry | None:
        return next((entry for entry in self.entries if entry.covers(excess)), None)

    @property
    def unlisted(self) -> list[Excess]:
        """Excesses that no entry of signoff/pending lets stand."""
        return [excess for excess in self.excesses if self.cover(excess) is None]

    @property
    def stale(self) -> list[OpenEntry]:
        """Entries under which nothing is past: each must be removed."""
        return [entry for entry in self.entries if not any(entry.covers(excess) for excess in self.excesses)]

    @property
    def passed(self) -> bool:
        return not self.errors and not self.excesses and not self.entries and bool(self.figures)

    @property
    def open(self) -> bool:
        """Every excess stands on signoff/pending, and every entry there still covers one."""
        return (not self.errors and bool(self.figures) and bool(self.excesses) and not self.unlisted
                and not self.stale)


class _Cells:
    """A configuration's cell netlists in a folder, as simulate.joined_netlist reads them."""

    def __init__(self, name: str, folder):
        self.name = name
        self.folder = Path(folder)

    def schematic(self, part):
        return self.folder / f"{paths.cell_name(part, self.name)}.spice"


def check(config, cells=None, runs=None, jobs: int = DEFAULT_JOBS, folder=None, pending=None) -> Result:
    """Runs and judges a configuration: cells is the folder of its netlists (cells/NAME by default), runs the plan's
    runs (every one by default), folder where the runs go (build/NAME/device_voltages by default), pending the open
    list whose entries let a listed excess stand (signoff/pending by default)."""
    out = paths.Outputs(config.name)
    source = _Cells(config.name, cells if cells is not None else out.cells)
    folder = Path(folder) if folder is not None else out.build / "device_voltages"
    runs = plan(config) if runs is None else list(runs)
    result = Result(config.name, source.folder, runs)
    result.entries, failures = open_entries(paths.ROOT / "signoff" / "pending" if pending is None else pending,
                                            config.name)
    for failure in failures:
        result.error(failure)
    if not runs:
        result.error("no runs to judge")
        return result

    known = {bench.name: bench for bench in BENCHES}
    for name in dict.fromkeys(run.bench for run in runs if run.bench not in known):
        result.error(f"runs of bench {name}, which is none of the check's benches ({', '.join(known)})")
    benches = {}  # bench -> (bench path, netlist path, devices)
    for bench in BENCHES:
        if not any(run.bench == bench.name for run in runs):
            continue
        try:
            joined = simulate.joined_netlist(source, folder / f"{bench.name}_cells.spice", bench.parts)
            bench_path = out.bench(bench.name)
            devices, failures = flatten(joined, root_line(bench_path), f"{bench_path} ({ROOT.upper()})")
        except (CheckError, OSError, RuntimeError, ValueError) as error:
            result.error(f"{bench.name}: {error}")
            continue
        for failure in failures:
            result.error(failure)
        if not devices:
            result.error(f"{bench.name}: no kit devices found under {ROOT.upper()}")
            continue
        unknown = unknown_rails(devices, {rail for run in runs if run.bench == bench.name for rail in run.ramped})
        for message in unknown:
            result.error(f"{bench.name}: {message}")
        if not unknown:
            benches[bench.name] = (bench_path, joined, devices)

    def one(run: Run):
        if run.bench not in benches:
            return run, [], {}, []  # its failure is told above
        bench_path, joined, devices = benches[run.bench]
        where = folder / run.folder
        raw = where / RAW
        try:
            raw.unlink(missing_ok=True)  # never read a raw file of an earlier run
            params = simulate.bench_params(config, run.corner, 0.0 if run.hs is None else run.hs)
            title = f"{run.bench} at {run.corner.name}, " + ", ".join(f"{k}={v:g}" for k, v in params.items())
            deck = with_write(netlist.bench_deck(bench_path, joined, run.corner, params, title))
            spice.run(deck, where)
            figures, missing = measure(devices, read_raw(raw), run)
        except (CheckError, spice.SpiceError, OSError, RuntimeError, ValueError) as error:
            return run, devices, {}, [f"{run.label}: {error}"]
        except Exception as error:  # a crash fails the run, not the whole check
            return run, devices, {}, [f"{run.label}: the check could not run: {type(error).__name__}: {error}"]
        return run, devices, figures, missing

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for run, devices, figures, errors in pool.map(one, runs):
            for message in errors:
                result.error(message)
            result.add(devices, figures)
    return result


def unknown_rails(devices, rails) -> list[str]:
    """Failures of the ramped rails that no device's terminal is on, as a misspelt rail would be."""
    nets = {net for device in devices for net in device.nets}
    return [f"the ramped rail {rail} is no net of the devices under {ROOT.upper()}" for rail in sorted(rails)
            if rail not in nets]


# the report

def _rows(result: Result) -> list[tuple]:
    """(model, quantity, note, largest figure, device) per device kind and quantity, clamps' forward figures apart."""
    rows = {}
    for (name, quantity), figure in result.figures.items():
        device = result.devices[name]
        key = (device.model, quantity, device.note(quantity))
        if key not in rows or figure.value > rows[key][3].value:
            rows[key] = (*key, figure, device)
    order = {model: k for k, (model, *_) in enumerate(RATING_TABLE)}
    quantity_order = _quantity_order()
    return sorted(rows.values(), key=lambda row: (order[row[0]], quantity_order[row[1]], row[2] or ""))


def _short(model: str) -> str:
    return model.removeprefix(KIT_PREFIX)


def _plan_text(runs) -> str:
    """What the runs cover, such as 'receiver at HS = 0 and 5 V, receiver_slew with its own HS ramps'."""
    parts = []
    for bench in dict.fromkeys(run.bench for run in runs):
        own = [run for run in runs if run.bench == bench]
        levels = list(dict.fromkeys(run.hs for run in own))
        if levels == [None]:
            text = f"{bench} with its own HS ramps"
        else:
            values = [f"{hs:g}" for hs in levels if hs is not None]
            text = f"{bench} at HS = {' and '.join(values)} V"
            text += " and with its own HS ramps" if None in levels else ""
        supplies = list(dict.fromkeys(rail for run in own for rail in run.supplies))
        parts.append(text + (f" with its own {_rails(supplies)} ramps" if supplies else ""))
    return ", ".join(parts)


def _clamp_text(runs) -> str:
    """Which runs hold clamps' forward figures apart, such as 'on HS and HB in the receiver_slew runs'."""
    grouped = {}
    for bench in dict.fromkeys(run.bench for run in runs):
        rails = list(dict.fromkeys(rail for run in runs if run.bench == bench for rail in run.ramped))
        if rails:
            grouped.setdefault(_rails(rails), []).append(bench)
    return ", ".join(f"on {rails} in the {' and '.join(benches)} runs" for rails, benches in grouped.items())


def _relative(path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(paths.ROOT)) if path.is_relative_to(paths.ROOT) else str(path)


def report(config, result: Result, command: str) -> str:
    runs = result.runs
    corners = list(dict.fromkeys(run.corner.name for run in runs))
    lines = [f"<!-- generated by {CHECK_MODULE} ({command}) -->",
             f"# {config.name}: voltages across devices",
             "",
             f"The benches of benches/{config.name}/ run on the schematic netlists of {_relative(result.cells)}/ at "
             f"{len(corners)} corner{'s' if len(corners) != 1 else ''} ({', '.join(corners)}), {len(runs)} "
             f"run{'s' if len(runs) != 1 else ''}: {_plan_text(runs)}. For every device the check takes the "
             f"largest figure of each quantity over the whole transient and holds it against the device's rating "
             f"from the {DOCUMENT}, each device's \"Operating Voltages where SPICE models are valid\", at 1 mV. "
             f"Gate and drain-source figures are magnitudes. Junction figures are signed: reverse is the blocking "
             f"voltage, forward the conducting one.",
             "",
             f"The g5v0d10v5 sections give no forward range (V_BS starts at 0 V), so the forward bias of their "
             f"junctions is held to 0.3 V, the forward end of the 1.8 V NMOS FET's range. That limit is the "
             f"project's, because a transient run overshoots the rails by a few mV at every switching node.",
             "",
             f"Reported and not judged: the res_high_po's third terminal sits under field oxide, not a junction, and "
             f"the documentation gives it no rating, so its largest voltage to each end stands without one. A MOS "
             f"device whose gate, source and body are one net is a junction clamp, and its drain junction conducts by "
             f"design while that net (its rail) ramps. Its forward figure therefore stands apart in the runs whose "
             f"bench ramps its rail" + (f" ({_clamp_text(runs)})" if _clamp_text(runs) else "") + ", and it is judged "
             f"in every other run. The clamps' other figures and every junction of the other devices are judged in "
             f"every run.",
             ""]
    if any(run.supplies for run in runs):
        lines += [f"A bench that ramps its own supplies also powers the block down, and the nodes that sit at a "
                  f"falling rail then discharge through their junctions into the well. Those forward figures are "
                  f"judged like any other, because only the clamps conduct by design."
                  + (" The startup bench steps VDD as well, but VDD is not taken as a ramped rail, because the only "
                     "devices on VDD with gate, source and body on one net are tied-off inputs of the kit's logic "
                     "cells." if any(run.bench == "startup" for run in runs) else ""),
                  ""]
    lines += [f"Each excess is listed once per bench, with the run of its largest figure, so that a large figure "
              f"of one bench does not hide a smaller excess of the same device in another. An excess that an entry "
              f"[{OPEN_MARK}: GLOB QUANTITY up to X V] of signoff/pending names stands open up to X in every "
              f"bench, and one that ends in \"V in BENCH]\" in that bench alone. An entry under which nothing is "
              f"past fails the check.",
              "",
              "| device kind | quantity | rating (V) | largest (V) | device | run | t (ns) |",
              "|---|---|---|---|---|---|---|"]
    for model, quantity, note, figure, device in _rows(result):
        limit = RATINGS[model].limit(quantity)
        if note == CLAMP_NOTE:
            rating, what = f"{limit:g}, not judged", f"{quantity} (junction clamps)"
        elif note is not None:
            rating, what = "none", quantity
        else:
            rating, what = f"{limit:g}", quantity
        lines.append(f"| {_short(model)} | {what} | {rating} | {figure.value:.3f} | {device.name} | "
                     f"{figure.run.label} | {figure.time * 1e9:.3f} |")
    excesses = result.excesses
    lines += ["", f"## Excesses: {len(excesses)}"]
    bench = None
    for excess in excesses:
        if excess.bench != bench:
            bench = excess.bench
            count = sum(1 for other in excesses if other.bench == bench)
            lines += ["", f"### {bench}: {count}", ""]
        entry = result.cover(excess)
        lines.append(f"- {excess.line()}" + (f", open on signoff/pending: {entry.text}" if entry else ""))
    if not excesses:
        lines += ["", "None."]
    if result.stale:
        lines += ["", f"## Entries of signoff/pending under which nothing is past: {len(result.stale)}", ""]
        lines += [f"- {entry.text}" for entry in result.stale]
    if result.errors:
        lines += ["", f"## Not judged: {len(result.errors)}", ""]
        lines += [f"- {message}" for message in result.errors]
    lines += ["", f"Result: {verdict(result)}", ""]
    return "\n".join(lines)


def verdict(result: Result) -> str:
    if result.passed:
        return "PASS"
    if result.open:
        return f"OPEN ({len(result.excesses)} excess{'es' if len(result.excesses) != 1 else ''}, each on signoff/pending)"
    parts = []
    if result.unlisted:
        parts.append(f"{len(result.unlisted)} excess{'es' if len(result.unlisted) != 1 else ''} not on signoff/pending")
    if result.stale:
        parts.append(f"{len(result.stale)} entr{'ies' if len(result.stale) != 1 else 'y'} of signoff/pending "
                     f"under which nothing is past")
    if result.errors:
        parts.append(f"{len(result.errors)} finding{'s' if len(result.errors) != 1 else ''} it could not judge")
    return f"FAIL ({', '.join(parts) or 'no figures'})"


# the command

class _ArgumentError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # a FAIL line, not a trace
        raise _ArgumentError(message)


def _jobs(text: str) -> int:
    value = int(text)
    if value < 1:
        raise ValueError(text)
    return value


def main(argv: list[str] | None = None) -> int:
    """Checks one configuration, prints the report and a last PASS, OPEN or FAIL line."""
    parser = _Parser(prog=f"python -m {CHECK_MODULE}",
                     description="Check every device's voltages on the schematic against its rating.")
    parser.add_argument("name", help="configuration (configs/NAME.toml)")
    parser.add_argument("--jobs", type=_jobs, default=DEFAULT_JOBS, help=f"parallel runs (default {DEFAULT_JOBS})")
    parser.add_argument("--report", action="store_true", help="also write doc/NAME/device_voltages.md")
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        args = parser.parse_args(argv)
    except _ArgumentError as error:
        print(f"device voltages: usage error: {error}")
        print("device voltages: FAIL (usage)")
        return 2
    try:
        config = configuration.load(paths.config_file(args.name))
    except (configuration.ConfigError, OSError) as error:
        print(f"device voltages: {error}")
        print("device voltages: FAIL (configuration)")
        return 2
    command = " ".join(["python -m", CHECK_MODULE, *argv])
    result = check(config, jobs=args.jobs)
    text = report(config, result, command)
    print(text)
    if args.report:
        path = paths.Outputs(config.name).doc / "device_voltages.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    print(f"device voltages: {verdict(result)}")
    return 0 if result.passed or result.open else 1


if __name__ == "__main__":
    sys.exit(main())
