"""Guard-ring check of the deep n-wells in a GDS layout.

Each must sit in a closed n-well ring, a closed n+ tap ring tied to HB and a closed p+ substrate ring tied to GND.
"""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from predriver.layout import tech

DNWELL = tech.DNWELL
NWELL = tech.NWELL
TAP = tech.TAP
NSDM = tech.NSDM
PSDM = tech.PSDM

HB_LABEL = "HB"
GND_LABEL = "GND"

# conductors from a tap up, as far as tech.py defines them
_STACK_NAMES = ("licon", "li1", "mcon", "met1", "via1", "met2",
                "via2", "met3", "via3", "met4", "via4", "met5")
_REQUIRED = 6  # licon to met2


def _stack() -> tuple[tuple[str, tuple[int, int]], ...]:
    stack = []
    for n, name in enumerate(_STACK_NAMES):
        layer = getattr(tech, name.upper(), None)
        if layer is None:
            if n < _REQUIRED:
                raise ImportError(f"predriver/layout/tech.py defines no layer {name.upper()}")
            break
        stack.append((name, layer))
    return tuple(stack)


_STACK = _stack()


def _label_layers() -> dict[str, tuple[tuple[int, int], ...]]:
    """Label, pin and drawing layers whose texts name each routing layer of the stack."""
    drawing = dict(_STACK)
    layers = {}
    for metal, purposes in tech.PIN_LAYERS.items():
        if metal in drawing:
            layers[metal] = (*purposes, drawing[metal])
    return layers


_LABEL_LAYERS = _label_layers()

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, 6 bytes
MAX_GAPS_LISTED = 3


class InputError(Exception):
    """Input that can't be checked because it is missing, unreadable or without the cell."""


@dataclass
class Result:
    """Failures and passing notes of one file."""

    failures: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)


def check(path, cell: str | None = None) -> list[str]:
    """Failure messages for the GDS at path, an empty list being a pass.

    Input that can't be checked, a layout without a deep n-well and a crash inside the check all fail.
    """
    return _check(path, cell).failures


def _check(path, cell: str | None) -> Result:
    result = Result()
    try:
        layout, top = _load(os.fspath(path), cell)
    except InputError as error:
        result.failures.append(str(error))
        return result
    try:
        _check_cell(layout, top, result)
    except Exception as error:  # a crash fails the file
        result.failures.append(f"the check could not run on cell {top.name}: "
                               f"{type(error).__name__}: {_first_line(error)}")
    return result


def _first_line(error: Exception) -> str:
    text = str(error).strip()
    return text.splitlines()[0] if text else "(no message)"


def _load(path: str, cell: str | None) -> tuple[db.Layout, db.Cell]:
    if not os.path.exists(path):
        raise InputError(f"GDS file not found: {path}")
    if not os.path.isfile(path):
        raise InputError(f"not a file: {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise InputError(f"cannot open {path}: {error.strerror}") from None
    if head != GDS_HEADER:
        raise InputError(f"not a GDS file (no GDSII HEADER record at its start): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read GDS {path}: {_first_line(error)}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            names = sorted(c.name for c in layout.each_cell())
            listed = ", ".join(names[:8]) + (", ..." if len(names) > 8 else "")
            raise InputError(f"no cell named {cell} in {path} (cells: {listed or 'none'})")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise InputError(f"several top cells in {path} ({names}): name one with --cell")
    return layout, tops[0]


def _flat(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    """Flat polygons of one layer in top and below, without texts."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _merged(region: db.Region) -> db.Region:
    """Merged copy in which shapes that touch only at a corner stay apart."""
    copy = region.dup()
    copy.min_coherence = True
    return copy.merged()


def _box_um(box: db.Box, dbu: float) -> str:
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def _holes(polygon: db.Polygon) -> db.Region:
    """Holes of a polygon as filled polygons."""
    holes = db.Region()
    for i in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(i))))
    return holes


class _Nets:
    """Flat connectivity of taps and metals, with the top-cell labels of each net."""

    def __init__(self, layout: db.Layout, top: db.Cell, ntap: db.Region, ptap: db.Region):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.ntap = ntap.dup()
        self.ptap = ptap.dup()
        self.l2n.register(self.ntap, "ntap")
        self.l2n.register(self.ptap, "ptap")
        self.layers: dict[str, db.Region] = {}
        for name, layer in _STACK:
            region = _flat(layout, top, layer)
            self.l2n.register(region, name)
            self.layers[name] = region
        for region in (self.ntap, self.ptap, *self.layers.values()):
            self.l2n.connect(region)
        self.l2n.connect(self.ntap, self.layers["licon"])
        self.l2n.connect(self.ptap, self.layers["licon"])
        names = [name for name, _ in _STACK]
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        self.labels: dict[int, set[str]] = {}
        self._collect_labels(layout, top)

    def _collect_labels(self, layout: db.Layout, top: db.Cell) -> None:
        for metal, layers in _LABEL_LAYERS.items():
            for layer in layers:
                index = layout.find_layer(*layer)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if not shape.is_text():
                        continue
                    net = self.l2n.probe_net(self.layers[metal], shape.text_pos)
                    if net is not None:
                        self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def labels_of(self, conductor: db.Region, polygon: db.Polygon) -> set[str]:
        """Labels on the net of a tap polygon drawn in conductor."""
        net = self.l2n.probe_net(conductor, next(iter(polygon.each_point_hull())))
        if net is None:
            return set()
        return set(self.labels.get(net.cluster_id, set()))


def _closed_rings(candidates: db.Region, must_hold: db.Region) -> list[db.Polygon]:
    """Polygons of candidates with a hole that holds all of must_hold."""
    rings = []
    for polygon in candidates.each():
        if polygon.holes() == 0:
            continue
        if (must_hold - _holes(polygon)).is_empty():
            rings.append(polygon)
    return rings


def _tie_message(ring: str, want: str, found: list[set[str]]) -> str | None:
    """None when one ring's net carries the label want and no other."""
    if any(labels == {want} for labels in found):
        return None
    carried = sorted(set().union(*found)) if found else []
    what = f"its net carries {', '.join(carried)}" if carried else "its net carries no label"
    return f"{ring} not tied to {want} ({what})"


def _ring_finding(rings: list[db.Polygon], what: str, tied_name: str, want: str, nets: "_Nets",
                  conductor: db.Region) -> str | None:
    """Finding on the closed rings found for one ring, or None when one is tied to want alone."""
    if not rings:
        return f"{what} missing or open"
    return _tie_message(tied_name, want, [nets.labels_of(conductor, r) for r in rings])


def _check_cell(layout: db.Layout, top: db.Cell, result: Result) -> None:
    dbu = layout.dbu
    dnw_all = _merged(_flat(layout, top, DNWELL))
    if dnw_all.is_empty():
        result.failures.append(f"no deep n-well ({DNWELL[0]}/{DNWELL[1]}) in cell {top.name}")
        return
    nwell = _flat(layout, top, NWELL).merged()
    tap = _flat(layout, top, TAP)
    ntap = (tap & _flat(layout, top, NSDM)).merged()
    ptap = (tap & _flat(layout, top, PSDM)).merged()
    nets = _Nets(layout, top, ntap, ptap)
    p_substrate = _merged(ptap - nwell - dnw_all)

    dnws = sorted(dnw_all.each(), key=lambda p: (p.bbox().left, p.bbox().bottom,
                                                  p.bbox().right, p.bbox().top))
    for polygon in dnws:
        name = f"deep n-well {_box_um(polygon.bbox(), dbu)}"
        before = len(result.failures)

        def fail(what: str) -> None:
            result.failures.append(f"{name}: {what}")

        dnw = db.Region(polygon)
        edge = dnw.sized(1) - dnw.sized(-1)  # one database unit either side
        nwell_ring = nwell.interacting(edge)
        if nwell_ring.is_empty():
            fail("no n-well ring over its edge")
        else:
            gaps = _merged(edge - nwell)
            listed = list(gaps.each())
            for gap in listed[:MAX_GAPS_LISTED]:
                fail(f"n-well ring open at {_box_um(gap.bbox(), dbu)}")
            if len(listed) > MAX_GAPS_LISTED:
                fail(f"n-well ring open at {len(listed) - MAX_GAPS_LISTED} more places")
        inner = dnw - nwell_ring

        if nwell_ring.is_empty():
            fail("n+ tap ring missing or open (no n-well ring to hold it)")
        elif inner.is_empty():
            fail("n-well covers the whole deep n-well: no isolated p-well inside an n-well ring")
            fail("n+ tap ring missing or open (no inner region to ring)")
        else:
            message = _ring_finding(_closed_rings(_merged(ntap & nwell_ring), inner), "n+ tap ring",
                                    "n+ tap ring", HB_LABEL, nets, nets.ntap)
            if message:
                fail(message)

        message = _ring_finding(_closed_rings(p_substrate, dnw + nwell_ring), "p+ substrate ring", "p+ ring",
                                GND_LABEL, nets, nets.ptap)
        if message:
            fail(message)

        if len(result.failures) == before:
            result.notes.append(f"{name}: n-well ring closed, n+ tap ring tied to {HB_LABEL}, "
                                f"p+ substrate ring tied to {GND_LABEL}")


class _ArgumentError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # a FAIL line, not a trace
        raise _ArgumentError(message)


def main(argv: list[str] | None = None) -> int:
    """Checks each GDS given and prints its findings and a last PASS or FAIL line."""
    parser = _Parser(prog="python -m predriver.checks.guard_ring",
                     description="Check the deep n-well guard rings of a GDS layout.")
    parser.add_argument("gds", nargs="*", help="GDS file(s) to check")
    parser.add_argument("--cell", help="top cell to check (default: the one top cell)")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except _ArgumentError as error:
        print(f"guard ring: usage error: {error}")
        print("guard ring: FAIL (usage)")
        return 2
    if not args.gds:
        print("guard ring: FAIL (no GDS file given)")
        return 2
    findings = 0
    failed_files = 0
    for path in args.gds:
        result = _check(path, args.cell)
        for note in result.notes:
            print(f"{path}: {note}")
        for failure in result.failures:
            print(f"{path}: {failure}")
        findings += len(result.failures)
        failed_files += bool(result.failures)
    if findings:
        print(f"guard ring: FAIL ({findings} finding{'s' if findings != 1 else ''} "
              f"in {failed_files} of {len(args.gds)} file{'s' if len(args.gds) != 1 else ''})")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
