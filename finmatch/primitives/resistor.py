"""Poly resistor strings: two resistors interleaved ABBA in one row, inside one guard ring."""

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.primitives.guard import draw_ring, ring_width
from finmatch.primitives.route import Router
from finmatch.rulefile import Group

PINS = ["r1a", "r1b", "r2a", "r2b", "b"]
GROUPS = {"A": "r1", "B": "r2"}


def row_pattern(segments):
    return ["A" if i % 4 in (0, 3) else "B" for i in range(segments)]


def requests(kit, w, l, segments):
    return [devices.DeviceRequest(kit.name, "res", w, l, 1)]


def check(kit, w, l, segments):
    devices.validate(kit, "res", w, l, 1)
    if not isinstance(segments, int) or segments < 4 or segments % 4:
        raise ValueError(f"{segments} segments cannot form ABBA: "
                         "the count must be a multiple of 4 of at least 4")


def chains(pattern):
    """Series chain of each resistor, walked from left to right.

    A chain enters its first segment at the lower head, so the joins alternate
    above and below the row, and with an even count both ends sit below it.
    Returns {letter: [(index, upper net, lower net)]} and the joins as
    (side, left index, right index, net).
    """
    segments, joins = {}, []
    for letter, prefix in GROUPS.items():
        members = [i for i, x in enumerate(pattern) if x == letter]
        nodes = [f"{prefix}a"] + [f"{prefix}_{k}" for k in range(1, len(members))] + [f"{prefix}b"]
        segments[letter] = []
        for k, index in enumerate(members):
            entry, leave = nodes[k], nodes[k + 1]
            upper, lower = (leave, entry) if k % 2 == 0 else (entry, leave)
            segments[letter].append((index, upper, lower))
            if k:
                joins.append(("upper" if k % 2 else "lower", members[k - 1], index, entry))
    return segments, joins


def levels(joins):
    """Track level of each join in its channel, 0 next to the row; a join
    that spans another lies outside it."""
    level = {}
    for join in sorted(joins, key=lambda j: j[2] - j[1]):
        side, left, right, _ = join
        inner = [level[j] for j in level if j[0] == side and left < j[1] and j[2] < right]
        level[join] = 1 + max(inner) if inner else 0
    return level


def resistor_string(kit, name, w=690, l=5000, segments=4, device_dir="build/devices"):
    """Draw the string and return its Primitive; the segment must have been drawn."""
    check(kit, w, l, segments)
    (request,) = requests(kit, w, l, segments)
    unit = devices.load(kit, request, f"{device_dir}/{kit.name}")
    upper_head, lower_head = unit.terminals["r0"][0], unit.terminals["r1"][0]

    # SIZES
    pitch = snap_up(unit.diff.width + kit.rule("res.space"), 2 * kit.grid)
    space = kit.rule("metal1.space")
    track = upper_head.width
    track_pitch = track + space
    device_top = max(unit.bbox.y1, -unit.bbox.y0)

    # ROW, dummies at both ends
    pattern = row_pattern(segments)
    xs = [(2 * i - (segments - 1)) * pitch // 2 for i in range(segments)]
    dummy_x = xs[-1] + pitch
    members, joins = chains(pattern)
    level = levels(joins)
    depth = 1 + max(level.values(), default=-1)

    instances = [Instance(f"{letter}{index}", unit, {"r0": upper, "r1": lower, "b": "b"},
                          letter, xs[index], 0, "R0")
                 for letter in GROUPS for index, upper, lower in members[letter]]
    instances.sort(key=lambda i: i.x)
    ends = [Instance(f"D{side}", unit, {"r0": "b", "r1": "b", "b": "b"}, "dummy", x, 0, "R0")
            for side, x in (("L", -dummy_x), ("R", dummy_x))]
    instances = ends[:1] + instances + ends[1:]

    # JOINS, a metal1 track per join and the heads drawn out to it
    router = Router(kit)
    for join in joins:
        side, left, right, net = join
        sign = 1 if side == "upper" else -1
        head = upper_head if side == "upper" else lower_head
        near = sign * (max(sign * head.y0, sign * head.y1) + space + level[join] * track_pitch)
        far = near + sign * track
        for index in (left, right):
            stub = head.move(xs[index], 0)
            router.add("metal1", Rect(stub.x0, min(stub.y0, far), stub.x1, max(stub.y1, far)), net)
        router.add("metal1", Rect(xs[left] + head.x0, min(near, far), xs[right] + head.x1, max(near, far)), net)

    # RING, clear of the poly and of the outer tracks
    channel = max(upper_head.y1, -lower_head.y0) + space + depth * track_pitch
    hole_x = snap_up(dummy_x + unit.diff.x1 + kit.rule("res.diff_space"), kit.grid)
    hole_y = snap_up(max(channel, device_top + kit.rule("res.diff_space")), kit.grid)
    cell = Cell(name)
    outer, sides = draw_ring(kit, cell, Rect(-hole_x, -hole_y, hole_x, hole_y), "p")

    # One implant over the row and the ring, so that no gap is left between
    # the segments' own psdm and the ring's.
    cell.add("psdm", outer)

    # END DUMMIES, both heads on the ring
    for x in (-dummy_x, dummy_x):
        for head in (upper_head, lower_head):
            head = head.move(x, 0)
            if x < 0:
                router.add("metal1", Rect(outer.x0, head.y0, head.x1, head.y1), "b")
            else:
                router.add("metal1", Rect(head.x0, head.y0, outer.x1, head.y1), "b")

    router.draw(cell)
    for instance in instances:
        cell.place(instance.device, instance.x, instance.y, instance.orientation)

    # PINS, on the chains' lower end heads
    for letter, prefix in GROUPS.items():
        first, last = members[letter][0][0], members[letter][-1][0]
        for index, net in ((first, f"{prefix}a"), (last, f"{prefix}b")):
            cell.pin("metal1", net, cell.add("metal1", lower_head.move(xs[index], 0)))
    cell.pin("metal1", "b", sides[0])
    groups = [Group("string", "end", ["r1a", "r2a"], ["b"], follow=True)]
    return Primitive(cell=cell, pins=list(PINS), instances=instances, groups=groups)
