"""Shapes shared by the primitives that place transistor units in rows."""

from finmatch.geometry import Rect, bounding
from finmatch.primitives.guard import ring_width


def channel_sizes(kit):
    """Widths of a metal2 stub and a metal3 track over a via2, the track space, and how far metal2 runs
    past the centre of a via2 and of a via1."""
    stub = kit.rule("via2.size") + 2 * kit.rule("metal2.via2_enclosure")
    track = kit.rule("via2.size") + 2 * kit.rule("metal3.via2_enclosure")
    v2_end = kit.rule("via2.size") // 2 + kit.rule("metal2.via2_enclosure_end")
    v1_end = kit.rule("via1.size") // 2 + kit.rule("metal2.via1_enclosure_end")
    return stub, track, kit.rule("metal3.space"), v2_end, v1_end


def dummy_tie(kit, dummy, x, y, hole_x):
    """Metal1 over every terminal of an end dummy at (x, y), out to the ring on its side."""
    metal = bounding(r.move(x, y) for rects in dummy.terminals.values() for r in rects)
    if x < 0:
        return Rect(-hole_x - ring_width(kit), metal.y0, metal.x1, metal.y1)
    return Rect(metal.x0, metal.y0, hole_x + ring_width(kit), metal.y1)


def row_implant(kit, unit, dummy, dummy_x, y):
    """One implant across a row from dummy to dummy, so that no gap is left between units."""
    implant = kit.rule("implant.tap_enclosure")
    return Rect(-dummy_x + dummy.diff.x0 - implant, y + unit.diff.y0 - implant,
                dummy_x + dummy.diff.x1 + implant, y + unit.diff.y1 + implant)
