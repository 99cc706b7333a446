"""Own guard-ring test layouts, each a deep n-well with its three rings drawn with klayout.db.

Sizes follow SKY130 loosely and are not held to DRC, which the guard-ring check does not judge.
"""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import klayout.db as db

DBU_UM = 0.001
GRID_UM = 0.005

DNWELL = (64, 18)
NWELL = (64, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)

# ring edges, um from the DNW edge
NW_IN = 1.5
NW_OUT = 1.0
NTAP_IN = (0.3, 0.8)
PTAP_OUT = (3.0, 3.5)

IMPLANT_ENCLOSURE = 0.125
CONTACT = 0.17
CONTACT_PITCH = 1.0


@dataclass(frozen=True)
class Ring:
    """One ring of a domain and what is done to it."""

    present: bool = True
    gap_um: float | None = None  # cut in the top side, 0 for abutting pieces
    corner_only: bool = False  # top side meets the right side at a point
    contacts: bool = True
    label: str | None = None
    label_layer: tuple[int, int] = MET1_LABEL
    label_detached: bool = False  # on a separate met1 pad


@dataclass(frozen=True)
class Domain:
    """A deep n-well with its n-well, n+ and p+ rings."""

    x0: float = 0.0
    y0: float = 0.0
    size: float = 20.0  # DNW side, um
    dnw: bool = True
    nwell: Ring = field(default_factory=Ring)
    ntap: Ring = field(default_factory=lambda: Ring(label="HB"))
    ptap: Ring = field(default_factory=lambda: Ring(label="GND"))
    nwell_in: float = NW_IN
    nwell_out: float = NW_OUT
    nwell_fill: bool = False  # no isolated p-well
    short_rings: bool = False  # met1 from the n+ to the p+ ring


def good(**changes) -> Domain:
    """The passing domain, with the given fields replaced."""
    return replace(Domain(), **changes)


def _box(x1: float, y1: float, x2: float, y2: float) -> db.DBox:
    return db.DBox(x1, y1, x2, y2)


def _ring_boxes(outer: db.DBox, width: float, ring: Ring) -> list[db.DBox]:
    """Sides of a ring of the given width just inside outer, with any gap cut at the top side's middle."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    sides = [
        _box(left, bottom, right, bottom + width),  # bottom
        _box(left, bottom + width, left + width, top - width),  # left
        _box(right - width, bottom + width, right, top - width),  # right
    ]
    if ring.corner_only:
        sides.append(_box(left, top - width, right - width, top))
        return sides
    if ring.gap_um is None:
        sides.append(_box(left, top - width, right, top))
        return sides
    middle = round((left + right) / 2 / GRID_UM) * GRID_UM
    sides.append(_box(left, top - width, middle, top))
    sides.append(_box(middle + ring.gap_um, top - width, right, top))
    return sides


def _contacts_along(outer: db.DBox, width: float) -> list[db.DBox]:
    """Contact squares along the middle of a ring."""
    squares = []
    half = CONTACT / 2
    inset = width / 2
    x1, y1 = outer.left + inset, outer.bottom + inset
    x2, y2 = outer.right - inset, outer.top - inset
    steps_x = int((x2 - x1) / CONTACT_PITCH)
    steps_y = int((y2 - y1) / CONTACT_PITCH)
    for i in range(steps_x + 1):
        x = x1 + i * (x2 - x1) / steps_x
        for y in (y1, y2):
            squares.append(_box(x - half, y - half, x + half, y + half))
    for j in range(1, steps_y):
        y = y1 + j * (y2 - y1) / steps_y
        for x in (x1, x2):
            squares.append(_box(x - half, y - half, x + half, y + half))
    return squares


def _grow(box: db.DBox, d: float) -> db.DBox:
    return _box(box.left - d, box.bottom - d, box.right + d, box.top + d)


def _tap_ring(cell: db.Cell, layout: db.Layout, outer: db.DBox, width: float, ring: Ring,
              implant: tuple[int, int], pad_at: db.DPoint) -> db.DBox:
    """Tap ring with its implant, contacts, li1, met1 and label, returning its outer box."""
    shapes = lambda layer: cell.shapes(layout.layer(*layer))  # noqa: E731
    for side in _ring_boxes(outer, width, ring):
        shapes(TAP).insert(side)
    implant_outer = _grow(outer, IMPLANT_ENCLOSURE)
    implant_ring = Ring()
    for side in _ring_boxes(implant_outer, width + 2 * IMPLANT_ENCLOSURE, implant_ring):
        shapes(implant).insert(side)
    # li1 and met1 stay closed, so a gap is cut in the tap only.
    for layer in (LI1, MET1):
        for side in _ring_boxes(outer, width, Ring()):
            shapes(layer).insert(side)
    if ring.contacts:
        for square in _contacts_along(outer, width):
            shapes(LICON).insert(square)
            shapes(MCON).insert(square)
    if ring.label is not None:
        if ring.label_detached:
            pad = _box(pad_at.x - 0.5, pad_at.y - 0.5, pad_at.x + 0.5, pad_at.y + 0.5)
            shapes(MET1).insert(pad)
            where = pad.center()
        else:
            where = db.DPoint(outer.center().x, outer.bottom + width / 2)
        shapes(ring.label_layer).insert(db.DText(ring.label, db.DTrans(where)))
    return outer


def draw_domain(layout: db.Layout, cell: db.Cell, domain: Domain) -> None:
    """Draw one deep n-well with its rings into cell."""
    shapes = lambda layer: cell.shapes(layout.layer(*layer))  # noqa: E731
    dnw = _box(domain.x0, domain.y0, domain.x0 + domain.size, domain.y0 + domain.size)
    if domain.dnw:
        shapes(DNWELL).insert(dnw)
    if domain.nwell.present:
        outer = _grow(dnw, domain.nwell_out)
        if domain.nwell_fill:
            shapes(NWELL).insert(outer)
        else:
            width = domain.nwell_out + domain.nwell_in
            for side in _ring_boxes(outer, width, domain.nwell):
                shapes(NWELL).insert(side)
    ntap_outer = _grow(dnw, -NTAP_IN[0])
    ntap_width = NTAP_IN[1] - NTAP_IN[0]
    if domain.ntap.present:
        _tap_ring(cell, layout, ntap_outer, ntap_width, domain.ntap, NSDM,
                  pad_at=db.DPoint(dnw.center().x, dnw.center().y))
    ptap_outer = _grow(dnw, PTAP_OUT[1])
    ptap_width = PTAP_OUT[1] - PTAP_OUT[0]
    if domain.ptap.present:
        _tap_ring(cell, layout, ptap_outer, ptap_width, domain.ptap, PSDM,
                  pad_at=db.DPoint(dnw.center().x, ptap_outer.bottom - 2.0))
    if domain.short_rings:
        x = dnw.center().x
        shapes(MET1).insert(_box(x - 0.5, ptap_outer.bottom, x + 0.5, ntap_outer.bottom + ntap_width))


def write_case(path, domains: list[Domain], top: str = "guard_ring_case",
               extra_cells: tuple[str, ...] = ()) -> str:
    """Writes the domains into one top cell of a GDS and returns its path as text."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(top)
    for domain in domains:
        draw_domain(layout, cell, domain)
    for name in extra_cells:
        layout.create_cell(name)
    layout.write(str(path))
    return str(path)


def write_empty(path) -> str:
    """GDS library without cells."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.write(str(path))
    return str(path)


def write_hierarchical_case(path, domain: Domain, labels_in_top: bool,
                            offset_um: tuple[float, float] = (7.0, 3.0)) -> str:
    """Domain drawn in a subcell placed once in the top cell, its labels moved up into the top cell on request."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell("guard_ring_top")
    sub = layout.create_cell("guard_ring_domain")
    draw_domain(layout, sub, domain)
    trans = db.DCplxTrans(1.0, 0.0, False, offset_um[0], offset_um[1])
    top.insert(db.DCellInstArray(sub.cell_index(), trans))
    if labels_in_top:
        for index in layout.layer_indexes():
            texts = [s for s in sub.shapes(index).each() if s.is_text()]
            for shape in texts:
                top.shapes(index).insert(shape.dtext.transformed(trans))
                sub.shapes(index).erase(shape)
    layout.write(str(path))
    return str(path)


# HO buffer sizing sample
HO_BUFFER_SIZING = {
    "cell": "ho_buffer",
    "l_um": 0.5,
    "stages": [
        {"name": "s1", "input": "IN", "output": "n1", "wf_n_um": 1.0, "nf_n": 1, "wf_p_um": 2.0, "nf_p": 1},
        {"name": "s2", "input": "n1", "output": "n2", "wf_n_um": 3.4, "nf_n": 1, "wf_p_um": 3.4, "nf_p": 2},
        {"name": "s3", "input": "n2", "output": "n3", "wf_n_um": 3.9, "nf_n": 3, "wf_p_um": 4.6, "nf_p": 5},
        {"name": "s4", "input": "n3", "output": "OUT", "wf_n_um": 5.0, "nf_n": 8, "wf_p_um": 5.0, "nf_p": 16},
    ],
}
