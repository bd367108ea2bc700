"""Closed tap rings: P+ in the substrate, or N+ in an N-well."""

from finmatch.geometry import Cell, Rect, cut_array
from finmatch.primitives import Primitive

RING_TYPES = {"p": ("psdm", "vss"), "n": ("nsdm", "vdd")}


def ring_width(kit):
    return kit.rule("licon.size") + 2 * kit.rule("licon.tap_enclosure")


def _sides(outer, width):
    """Bottom and top across the full width, left and right between them."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]


def draw_ring(kit, cell, hole, ring_type, bars=()):
    """Draw a ring around `hole` into `cell`; returns the outer edge and the metal1 sides.

    Each entry of `bars` is the lower edge of a tap bar of the ring's width
    across the hole, joined to both sides.
    """
    if ring_type not in RING_TYPES:
        raise ValueError(f"ring type '{ring_type}' is not one of {sorted(RING_TYPES)}")
    implant, _ = RING_TYPES[ring_type]
    width = ring_width(kit)
    outer = hole.grow(width)
    sides = _sides(outer, width)
    strips = sides + [Rect(hole.x0, y, hole.x1, y + width) for y in bars]

    for side in strips:
        cell.add("tap", side)
        cell.add("li", side)
        cell.add("metal1", side)
    enclose = kit.rule("implant.tap_enclosure")
    for side in _sides(outer.grow(enclose), width + 2 * enclose):
        cell.add(implant, side)
    for y in bars:
        cell.add(implant, Rect(hole.x0, y, hole.x1, y + width).grow(enclose))
    if ring_type == "n":
        cell.add("nwell", outer.grow(kit.rule("nwell.tap_enclosure")))

    # CONTACTS
    tap_enclosure = kit.rule("licon.tap_enclosure")
    for side in strips:
        for cut in cut_array(side, kit.rule("licon.size"), kit.rule("licon.space"), tap_enclosure):
            cell.add("licon", cut)
        for cut in cut_array(side, kit.rule("mcon.size"), kit.rule("mcon.space"), tap_enclosure):
            cell.add("mcon", cut)
    return outer, sides


def guard_ring(kit, name, box, ring_type):
    """A ring on its own around an empty box of `box` x `box` nm, for the ring's sign-off."""
    if box <= 0 or box % (2 * kit.grid):
        raise ValueError(f"box {box} nm must be a positive multiple of {2 * kit.grid} nm")
    cell = Cell(name)
    half = box // 2
    _, sides = draw_ring(kit, cell, Rect(-half, -half, half, half), ring_type)
    net = RING_TYPES[ring_type][1]
    cell.pin("metal1", net, sides[0])
    return Primitive(cell=cell, pins=[net])
