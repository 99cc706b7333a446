"""SKY130 layout primitives that draw into a db.Cell, in nm, from sizes given in um."""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .tech import nm, snap_down, snap_up


class LayoutError(ValueError):
    """A primitive was asked for something its rules can't draw."""


# shapes
def rect(cell, layer, x0, y0, x1, y1):
    """Rectangle in nm on a (layer, datatype) pair, returned as a db.Box."""
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"empty rectangle on layer {layer[0]}/{layer[1]}: {box}")
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def draw_box(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def label(cell, text, metal, box):
    """Port label (purpose 5) at the box's centre, with a pin shape (purpose 16) over the box."""
    text_layer, pin_layer = tech.PIN_LAYERS[metal]
    centre = box.center()
    cell.shapes(cell.layout().layer(*text_layer)).insert(db.Text(text, db.Trans(centre.x, centre.y)))
    draw_box(cell, pin_layer, box)


def _fit(low, high, size, space):
    """Cut positions, at least space apart and centred between low and high."""
    count = (high - low - size) // (size + space) + 1 if high - low >= size else 0
    if count <= 0:
        return []
    span = count * size + (count - 1) * space
    start = low + snap_down((high - low - span) // 2)
    return [start + n * (size + space) for n in range(count)]


def cuts(cell, layer, box, size_um, space_um, what):
    """Fills box, the room left inside the enclosures, with square cuts and returns their extent."""
    size, space = nm(size_um), nm(space_um)
    xs, ys = _fit(box.left, box.right, size, space), _fit(box.bottom, box.top, size, space)
    if not xs or not ys:
        raise LayoutError(f"no {what} fits in {box.width() / 1000:g} x {box.height() / 1000:g} um")
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def licons(cell, box):
    return cuts(cell, tech.LICON, box, tech.LICON_SIZE, tech.LICON_SPACE, "licon")


def mcons(cell, box):
    return cuts(cell, tech.MCON, box, tech.MCON_SIZE, tech.MCON_SPACE, "mcon")


def via1s(cell, box):
    """via1 cuts in the overlap box of met1 and met2, inside both metals' enclosures."""
    enc = nm(max(tech.M1_VIA1_ENC_DIR, tech.M2_VIA1_ENC_DIR))
    side = nm(max(tech.M1_VIA1_ENC, tech.M2_VIA1_ENC))
    # larger enclosure along the length
    dx, dy = (side, enc) if box.height() >= box.width() else (enc, side)
    room = db.Box(box.left + dx, box.bottom + dy, box.right - dx, box.top - dy)
    return cuts(cell, tech.VIA1, room, tech.VIA1_SIZE, tech.VIA1_SPACE, "via1")


# taps
TAP_STRIP = tech.LICON_SIZE + 2 * tech.LICON_TAP_ENC_DIR  # um, licon.7 both sides


def tap_strip(cell, kind, x0, x1, y0):
    """Horizontal p+ or n+ tap strip from x0 to x1 with its bottom at y0, returned as (tap box, mcon box).

    The strip stops at mcon, so the caller must cover the mcons with met1.
    """
    height, enc = nm(TAP_STRIP), nm(tech.LICON_TAP_ENC_DIR)
    tap = rect(cell, tech.TAP, x0, y0, x1, y0 + height)
    implant = nm(tech.IMPLANT_DIFF_ENC)
    draw_box(cell, tech.PSDM if kind == "p" else tech.NSDM, tap.enlarged(implant, implant))
    row = licons(cell, db.Box(x0 + enc, y0 + enc, x1 - enc, y0 + height - enc))
    li = nm(tech.LI_LICON_ENC_DIR)
    rect(cell, tech.LI1, x0, row.bottom - li, x1, row.top + li)
    m1 = nm(tech.M1_MCON_ENC_DIR)
    contacts = mcons(cell, db.Box(x0 + m1, row.bottom, x1 - m1, row.top))
    return tap, contacts


def tap_ring(cell, kind, outer, width_um=TAP_STRIP):
    """Closed p+ or n+ tap ring just inside outer, contacted to met1 all round.

    Returns its met1 sides as boxes (bottom, top, left, right).
    """
    width = nm(width_um)
    inner = outer.enlarged(-width, -width)
    if inner.width() <= 0 or inner.height() <= 0:
        raise LayoutError(f"a tap ring {width_um} um wide does not fit in {outer}")
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    implant = nm(tech.IMPLANT_DIFF_ENC)
    ring = db.Region(outer) - db.Region(inner)
    for layer, grow in ((tech.TAP, 0), (tech.PSDM if kind == "p" else tech.NSDM, implant), (tech.LI1, 0), (tech.MET1, 0)):
        shape = (db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))) if grow else ring
        cell.shapes(cell.layout().layer(*layer)).insert(shape)
    across = (width - nm(tech.LICON_SIZE)) // 2  # licon.7 across the ring
    if across < nm(tech.LICON_TAP_ENC_DIR):
        raise LayoutError(f"a tap ring {width_um} um wide leaves less than licon.7's {tech.LICON_TAP_ENC_DIR} um round its licons")
    for n, side in enumerate(sides):
        if n < 2:  # bottom and top, corners included
            room = side.enlarged(-across, -across)
            licons(cell, room)
            mcons(cell, room)
        else:  # left and right, clear of the corner cuts
            for cut, space in ((licons, tech.LICON_SPACE), (mcons, tech.MCON_SPACE)):
                gap = nm(space) - across
                cut(cell, db.Box(side.left + across, side.bottom + gap, side.right - across, side.top - gap))
    return sides


# transistors
@dataclass
class Mos:
    """Terminal boxes of a drawn transistor, in nm."""
    kind: str
    diff: db.Box
    strips: list  # met1 per source or drain, left to right
    strap: db.Box  # met1 over the gate bar
    bar: db.Box  # poly
    extent: db.Box
    drains: list = field(default_factory=list)  # strip indices

    @property
    def sources(self):
        return [n for n in range(len(self.strips)) if n not in self.drains]


def sd_end_um():
    """Diffusion past an outer gate (licon.11, licon, licon.5c), at least poly.7."""
    return max(tech.LICON_GATE_SPACE + tech.LICON_SIZE + tech.LICON_DIFF_ENC_DIR, tech.SD_LENGTH)


def sd_inner_um():
    """Diffusion between two gates (a licon with licon.11 to each), at least poly.2."""
    return max(2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE, tech.POLY_SPACE)


STRIP_WIDTH = tech.VIA1_SIZE + 2 * 0.07  # um, room for via.4a and m1.5
SD_LI_WIDTH = tech.LICON_SIZE + 2 * 0.01  # um, margin on li.6


def bar_offset_um():
    """Diffusion edge to the gate-bar licons, the largest distance any rule asks."""
    sd_li_past = tech.LI_LICON_ENC_DIR - tech.LICON_DIFF_ENC_DIR  # li1 past the diffusion
    return max(tech.POLY_LICON_PDIFF_SPACE, tech.POLY_LICON_DIFF_SPACE,
               tech.NPC_GATE_SPACE + tech.NPC_LICON_ENC,
               sd_li_past + tech.LI_SPACE + tech.LI_LICON_ENC_DIR,
               tech.M1_SPACE + tech.M1_MCON_ENC_DIR,
               tech.POLY_ENDCAP + tech.LICON_POLY_ENC_DIR)


def bar_reach_um():
    """Reach of the gate bar's shapes (npc the farthest) past the diffusion edge."""
    return bar_offset_um() + tech.LICON_SIZE + max(tech.NPC_LICON_ENC, tech.LICON_POLY_ENC_DIR, tech.LI_LICON_ENC_DIR, tech.M1_MCON_ENC_DIR)


def mos_length_um(l_um, nf):
    return 2 * sd_end_um() + nf * l_um + (nf - 1) * sd_inner_um()


def mos(cell, kind, x0, y0, l_um, w_um, nf, bar="top"):
    """Thick-oxide (g5v0d10v5) nfet or pfet of nf fingers along x from (x0, y0), gate bar on top or bottom."""
    if kind not in ("n", "p"):
        raise LayoutError(f"transistor kind {kind!r}: use 'n' or 'p'")
    if bar not in ("top", "bottom"):
        raise LayoutError(f"gate bar {bar!r}: use 'top' or 'bottom'")
    if nf < 1 or int(nf) != nf:
        raise LayoutError(f"finger count {nf}: it must be a whole number of at least 1")
    if w_um < tech.GATE_MIN_W:
        raise LayoutError(f"finger width {w_um} um is under difftap.2's {tech.GATE_MIN_W} um")
    if l_um < tech.GATE_MIN_L_MV:
        raise LayoutError(f"gate length {l_um} um is under poly.13's {tech.GATE_MIN_L_MV} um for a 5 V device")
    L, W = nm(l_um), nm(w_um)
    end, inner = nm(sd_end_um()), nm(sd_inner_um())
    length = nm(mos_length_um(l_um, nf))

    # local y has the diffusion from 0 to W and the bar above, mirrored for a bar below
    def drawn_y(low_local, high_local):
        if bar == "top":
            return y0 + low_local, y0 + high_local
        return y0 + W - high_local, y0 + W - low_local

    def local_rect(layer, xa, ya, xb, yb):
        low, high = drawn_y(ya, yb)
        return rect(cell, layer, x0 + xa, low, x0 + xb, high)

    drawn = []

    def keep(box):
        drawn.append(box)
        return box

    diff = local_rect(tech.DIFF, 0, 0, length, W)
    implant, hvi = nm(tech.IMPLANT_DIFF_ENC), nm(tech.HVI_DIFF_ENC)
    keep(draw_box(cell, tech.NSDM if kind == "n" else tech.PSDM, diff.enlarged(implant, implant)))
    keep(draw_box(cell, tech.HVI, diff.enlarged(hvi, hvi)))
    if kind == "n":
        tip = nm(tech.HVNTM_DIFF_ENC)
        keep(draw_box(cell, tech.HVNTM, diff.enlarged(tip, tip)))
    else:
        well = nm(tech.HVNWELL_PDIFF_ENC)
        keep(draw_box(cell, tech.NWELL, diff.enlarged(well, well)))

    # sources and drains
    licon, gate_space, cut_enc = nm(tech.LICON_SIZE), nm(tech.LICON_GATE_SPACE), nm(tech.LICON_DIFF_ENC_DIR)
    li_enc, m1_enc = nm(tech.LI_LICON_ENC_DIR), nm(tech.M1_MCON_ENC_DIR)
    strip_half, li_half = nm(STRIP_WIDTH) // 2, nm(SD_LI_WIDTH) // 2
    strips = []
    for region in range(nf + 1):
        left = end - gate_space - licon if region == 0 else end + region * L + (region - 1) * inner + gate_space
        centre = left + licon // 2
        column = licons(cell, db.Box(x0 + left, drawn_y(cut_enc, W - cut_enc)[0], x0 + left + licon, drawn_y(cut_enc, W - cut_enc)[1]))
        li_box = rect(cell, tech.LI1, x0 + centre - li_half, column.bottom - li_enc, x0 + centre + li_half, column.top + li_enc)
        if li_box.area() < round(tech.LI_MIN_AREA * 1e6):
            raise LayoutError(f"li1 over a source/drain of a {w_um} um finger is under li.6's area")
        mcons(cell, db.Box(x0 + left, max(li_box.bottom, y0 + m1_enc), x0 + left + licon, min(li_box.top, y0 + W - m1_enc)))
        strips.append(rect(cell, tech.MET1, x0 + centre - strip_half, y0, x0 + centre + strip_half, y0 + W))

    # gates and bar
    offset = snap_up(nm(bar_offset_um()))
    poly_enc, poly_enc_dir = nm(tech.LICON_POLY_ENC), nm(tech.LICON_POLY_ENC_DIR)
    bar_low, bar_high = W + offset - poly_enc_dir, W + offset + licon + poly_enc_dir
    first, last = end, end + nf * L + (nf - 1) * inner
    for finger in range(nf):
        gate_x = end + finger * (L + inner)
        keep(local_rect(tech.POLY, gate_x, -nm(tech.POLY_ENDCAP), gate_x + L, bar_low))
    bar_box = local_rect(tech.POLY, first, bar_low, last, bar_high)
    row = licons(cell, db.Box(x0 + first + poly_enc, drawn_y(W + offset, W + offset + licon)[0], x0 + last - poly_enc, drawn_y(W + offset, W + offset + licon)[1]))
    npc = nm(tech.NPC_LICON_ENC)
    keep(draw_box(cell, tech.NPC, row.enlarged(npc, npc)))
    local_rect(tech.LI1, first, W + offset - li_enc, last, W + offset + licon + li_enc)
    mcons(cell, db.Box(x0 + first + m1_enc, row.bottom, x0 + last - m1_enc, row.top))
    strap = local_rect(tech.MET1, first, W + offset - m1_enc, last, W + offset + licon + m1_enc)

    extent = db.Box()
    for box in drawn + strips + [bar_box, strap]:
        extent += box
    return Mos(kind, diff, strips, strap, bar_box, extent, drains=list(range(1, nf + 1, 2)))


# floating domain
@dataclass
class Domain:
    """Deep n-well and rings of a domain in nm, the guard ring's met1 for HB and the substrate ring's for GND."""
    dnwell: db.Box
    outer: db.Box  # substrate ring included
    guard_met1: list = field(default_factory=list)  # bottom, top, left, right
    substrate_met1: list = field(default_factory=list)


def content_gap_um():
    """Content (diffusion, taps, met1) to the n-well ring's inner edge."""
    return max(tech.HVNWELL_NDIFF_SPACE, tech.HVNWELL_PTAP_SPACE,
               tech.NWELL_MV_TO_PTAP_SPACE - tech.HVNWELL_NTAP_ENC,  # p+ tap to n+ ring
               tech.M1_WIDE_SPACE - tech.HVNWELL_NTAP_ENC)  # met1 to ring met1


def guard_tap_inset_um():
    """Inner and outer edges of the n+ tap ring, in um inside the DNW edge."""
    inner = tech.NWELL_DNW_IN - tech.HVNWELL_NTAP_ENC
    outer = inner - TAP_STRIP
    if outer + tech.HVNWELL_NTAP_ENC > tech.NWELL_DNW_IN + tech.NWELL_DNW_OUT:
        raise LayoutError("the n+ tap ring does not fit in the n-well ring with difftap.19 on both sides")
    return inner, outer


def substrate_ring_gap_um():
    """N-well ring's outer edge to the p+ substrate ring."""
    ntap_to_nwell_edge = tech.NWELL_DNW_OUT + guard_tap_inset_um()[1]
    return max(tech.HVNWELL_PTAP_SPACE, tech.HVI_DIFF_SPACE, tech.NWELL_MV_TO_PTAP_SPACE - ntap_to_nwell_edge)


def _nwell_ring(cell, dnwell):
    """N-well ring over the DNW edge (nwell.5a, nwell.6) with its closed n+ tap ring."""
    inside, outside = nm(tech.NWELL_DNW_IN), nm(tech.NWELL_DNW_OUT)
    outer, hole = dnwell.enlarged(outside, outside), dnwell.enlarged(-inside, -inside)
    cell.shapes(cell.layout().layer(*tech.NWELL)).insert(db.Region(outer) - db.Region(hole))
    tap_outer = dnwell.enlarged(-nm(guard_tap_inset_um()[1]), -nm(guard_tap_inset_um()[1]))
    return tap_ring(cell, "n", tap_outer)


def _substrate_ring(cell, dnwell):
    """Closed p+ substrate ring outside the n-well ring."""
    inner = dnwell.enlarged(nm(tech.NWELL_DNW_OUT) + snap_up(nm(substrate_ring_gap_um())),
                            nm(tech.NWELL_DNW_OUT) + snap_up(nm(substrate_ring_gap_um())))
    width = nm(TAP_STRIP)
    return tap_ring(cell, "p", inner.enlarged(width, width))


def deep_nwell_domain(cell, content, hb_nwells=()):
    """Deep n-well, pfet n-wells, guard ring, hvi and substrate ring around content, returned as a Domain.

    The caller draws the p-well taps inside and ties the rings' met1.
    """
    gap = snap_up(nm(content_gap_um()))
    dnwell = content.enlarged(gap + nm(tech.NWELL_DNW_IN), gap + nm(tech.NWELL_DNW_IN))
    if min(dnwell.width(), dnwell.height()) < nm(tech.DNW_WIDTH):
        raise LayoutError(f"the deep n-well would be under dnwell.1's {tech.DNW_WIDTH} um")
    draw_box(cell, tech.DNWELL, dnwell)
    well_edge = dnwell.enlarged(-nm(tech.NWELL_DNW_IN), -nm(tech.NWELL_DNW_IN))
    reach = nm(tech.HV_NWELL_SPACE)

    # A pfet well side within nwell.8's 2 um of the ring is stretched to merge with it.
    for well in hb_nwells:
        well = db.Box(well_edge.left if well.left - well_edge.left < reach else well.left,
                      well_edge.bottom if well.bottom - well_edge.bottom < reach else well.bottom,
                      well_edge.right if well_edge.right - well.right < reach else well.right,
                      well_edge.top if well_edge.top - well.top < reach else well.top)
        draw_box(cell, tech.NWELL, well)

    hvi = dnwell.enlarged(nm(tech.NWELL_DNW_OUT), nm(tech.NWELL_DNW_OUT))
    draw_box(cell, tech.HVI, hvi)
    domain = Domain(dnwell, hvi)
    domain.guard_met1 = _nwell_ring(cell, dnwell)
    domain.substrate_met1 = _substrate_ring(cell, dnwell)
    for side in domain.substrate_met1:
        domain.outer += side
    return domain
