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


def column_to_track(router, kit, column, track_y, net):
    """A via1 on a source or drain column, a metal2 stub up or down to its track, and a via2 there."""
    stub, _, _, v2_end, v1_end = channel_sizes(kit)
    x, centre = column.cx2 // 2, column.cy2 // 2
    router.via1(column.cx2, column.cy2, net)
    if track_y < centre:
        rect = Rect(x - stub // 2, track_y - v2_end, x + stub // 2, centre + v1_end)
    else:
        rect = Rect(x - stub // 2, centre - v1_end, x + stub // 2, track_y + v2_end)
    router.add("metal2", rect, net)
    router.via2(column.cx2, 2 * track_y, net)


def gate_to_track(router, kit, unit, x, y, track_y, net):
    """Metal1 across a unit's upper gate contacts, a via1 on the unit's centre line and a metal2 stub
    up to its track."""
    stub, _, _, v2_end, v1_end = channel_sizes(kit)
    strap = bounding(pad.move(x, y) for pad in unit.gate_pads("top"))
    strap = Rect(strap.x0, strap.y0, strap.x1,
                 strap.y0 + kit.rule("via1.size") + 2 * kit.rule("metal1.via1_enclosure_end"))
    router.add("metal1", strap, net)
    router.via1(2 * x, strap.cy2, net)
    router.add("metal2", Rect(x - stub // 2, strap.cy2 // 2 - v1_end, x + stub // 2, track_y + v2_end), net)
    router.via2(2 * x, 2 * track_y, net)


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
