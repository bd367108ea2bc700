"""Poly resistors in one row inside one guard ring: two interleaved ABBA, or single segments of their own lengths."""

from itertools import combinations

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


def requests(kit, w, l, segments, kind="res"):
    return [devices.DeviceRequest(kit.name, kind, w, l, 1)]


def whole_length(kit, length, of=""):
    """The generator centres a body on its origin and draws a half-grid end outward, so 3555 nm comes
    out 3560 nm long against a netlist of 3555."""
    if length % (2 * kit.grid):
        raise ValueError(f"length {length} nm{of} is not a multiple of {2 * kit.grid} nm, "
                         "so the generator would draw it longer")


def resistor_kind(kind):
    if kind not in devices.RESISTORS:
        raise ValueError(f"{kind} is no resistor kind, known: {', '.join(devices.RESISTORS)}")


def check(kit, w, l, segments, kind="res"):
    resistor_kind(kind)
    devices.validate(kit, kind, w, l, 1)
    whole_length(kit, l)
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


def marker_layer(kit, kind):
    try:
        return kit.markers[kind]
    except KeyError:
        raise KeyError(f"kit {kit.name} has no implant marker for resistor kind '{kind}'") from None


def _marker(kit, unit):
    name = marker_layer(kit, unit.request.kind)
    layer = kit.layer(name)
    boxes = [p.bounding_box() for p in unit.cell.polygons if (p.layer, p.datatype) == (layer.number, layer.datatype)]
    if len(boxes) != 1:
        raise devices.DeviceError(f"{unit.name}: {len(boxes)} {name} markers, not one")
    (x0, y0), (x1, y1) = boxes[0]
    return Rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def marker_bridges(kit, placed):
    """Marker between neighbours of a row, given as (x, unit) from left to right.

    Markers of wide segments stand closer than their spacing rule allows at
    the poly pitch, so each such gap is filled to merge the two.
    """
    bridges = []
    for (x_left, left), (x_right, right) in zip(placed, placed[1:]):
        a, b = _marker(kit, left).move(x_left, 0), _marker(kit, right).move(x_right, 0)
        if 0 < b.x0 - a.x1 < kit.rule(f"{marker_layer(kit, left.request.kind)}.space"):
            bridges.append(Rect(a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1)))
    return bridges


def resistor_string(kit, name, w=690, l=5000, segments=4, device_dir="build/devices", kind="res"):
    """Draw the string and return its Primitive; the segment must have been drawn."""
    check(kit, w, l, segments, kind)
    (request,) = requests(kit, w, l, segments, kind)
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

    for bridge in marker_bridges(kit, [(instance.x, instance.device) for instance in instances]):
        cell.add(marker_layer(kit, kind), bridge)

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


# ROW OF SINGLE SEGMENTS

SIDES = {"upper": 1, "lower": -1}
DUMMIES = ("DL", "DR")


def row_requests(kit, w, resistors, kind="res"):
    lengths = dict.fromkeys(length for _, length, _, _ in resistors)
    return [devices.DeviceRequest(kit.name, kind, w, length, 1) for length in lengths]


def _word(value, what):
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise ValueError(f"{what} {value!r} must be one word")


def row_joins(resistors, bulk):
    """Joins of the heads that share a net on one side, as (side, left, right, net) -> head indices.

    Two joins on one side must not overlap unless one lies between two heads
    of the other, and a head on `bulk` must have no join over it, because its
    tie runs straight out to the ring.
    """
    heads = {}
    for index, (_, _, upper, lower) in enumerate(resistors):
        heads.setdefault(("upper", upper), []).append(index)
        heads.setdefault(("lower", lower), []).append(index)
    joins = {(side, taken[0], taken[-1], net): taken
             for (side, net), taken in heads.items() if net != bulk and len(taken) > 1}

    for first, second in combinations(joins, 2):
        if first[0] != second[0] or first[2] < second[1] or second[2] < first[1]:
            continue
        outer, inner = (first, second) if first[1] < second[1] else (second, first)
        if inner[2] > outer[2] or any(inner[1] < i < inner[2] for i in joins[outer]):
            raise ValueError(f"the {outer[0]} joins of {outer[3]} and {inner[3]} cross; order the row "
                             f"so that one of them lies between two heads of the other")

    for side in SIDES:
        for index in heads.get((side, bulk), []):
            for join in joins:
                if join[0] == side and join[1] < index < join[2]:
                    raise ValueError(f"the {side} head of {resistors[index][0]} on {bulk} cannot reach "
                                     f"the ring past the join of {join[3]}")
    return joins


def check_row(kit, w, resistors, bulk="b", kind="res"):
    _word(bulk, "bulk net")
    resistor_kind(kind)
    if not isinstance(resistors, (list, tuple)) or not resistors:
        raise ValueError("a resistor row needs at least one resistor")
    names, sides = set(), {}
    for entry in resistors:
        if not isinstance(entry, (list, tuple)) or len(entry) != 4:
            raise ValueError(f"resistor {entry!r} must be (name, length, upper net, lower net)")
        name, length, upper, lower = entry
        _word(name, "resistor name")
        if name in names or name in DUMMIES or name == "dummy":
            raise ValueError(f"resistor name {name} is taken")
        names.add(name)
        _word(upper, f"upper net of {name}")
        _word(lower, f"lower net of {name}")
        devices.validate(kit, kind, w, length, 1)
        whole_length(kit, length, f" of {name}")
        if upper == lower:
            raise ValueError(f"both heads of {name} are on {upper}")
        for side, net in (("upper", upper), ("lower", lower)):
            if net == bulk:
                continue
            other_side, other = sides.setdefault(net, (side, name))
            if other_side != side:
                raise ValueError(f"net {net} is on the {other_side} head of {other} and the {side} head of "
                                 f"{name}; swap the heads of one of them so that the net stays on one side")
    row_joins(resistors, bulk)


def resistor_row(kit, name, w, resistors, bulk="b", device_dir="build/devices", kind="res"):
    """Draw one segment a resistor, left to right, and return its Primitive; the segments must have been drawn."""
    check_row(kit, w, resistors, bulk, kind)
    units = {request.l: devices.load(kit, request, f"{device_dir}/{kit.name}")
             for request in row_requests(kit, w, resistors, kind)}
    row = [units[length] for _, length, _, _ in resistors]

    # SIZES
    pitch = max(snap_up(unit.diff.width + kit.rule("res.space"), 2 * kit.grid) for unit in units.values())
    space = kit.rule("metal1.space")
    track = row[0].terminals["r0"][0].width
    count = len(resistors)
    xs = [(2 * i - (count - 1)) * pitch // 2 for i in range(count)]
    dummy_x = xs[-1] + pitch

    def head(index, side):
        return row[index].terminals["r0" if side == "upper" else "r1"][0].move(xs[index], 0)

    def reach(rect, side):
        return rect.y1 if side == "upper" else -rect.y0

    # INSTANCES
    instances = [Instance(resistor, unit, {"r0": upper, "r1": lower, "b": bulk}, resistor, x, 0, "R0")
                 for (resistor, _, upper, lower), unit, x in zip(resistors, row, xs)]
    ends = [Instance(DUMMIES[0], row[0], {"r0": bulk, "r1": bulk, "b": bulk}, "dummy", -dummy_x, 0, "R0"),
            Instance(DUMMIES[1], row[-1], {"r0": bulk, "r1": bulk, "b": bulk}, "dummy", dummy_x, 0, "R0")]
    instances = ends[:1] + instances + ends[1:]

    # TRACKS, each beyond the heads it passes and the tracks nested in it
    joins = row_joins(resistors, bulk)
    near = {}
    for join in sorted(joins, key=lambda j: j[2] - j[1]):
        side, left, right, _ = join
        inner = [near[j] + track for j in near if j[0] == side and left < j[1] and j[2] < right]
        near[join] = space + max(inner + [reach(head(i, side), side) for i in range(left, right + 1)])

    router = Router(kit)
    for join, taken in joins.items():
        side, left, right, net = join
        sign = SIDES[side]
        inside, outside = sign * near[join], sign * (near[join] + track)
        for index in taken:
            stub = head(index, side)
            router.add("metal1", Rect(stub.x0, min(stub.y0, outside), stub.x1, max(stub.y1, outside)), net)
        router.add("metal1", Rect(head(left, side).x0, min(inside, outside),
                                  head(right, side).x1, max(inside, outside)), net)

    # RING, clear of the poly, the heads and the tracks on each side
    hole = {}
    for side in SIDES:
        edges = [reach(head(i, side), side) + space for i in range(count)]
        edges += [near[j] + track + space for j in joins if j[0] == side]
        edges += [reach(unit.bbox, side) + kit.rule("res.diff_space") for unit in units.values()]
        hole[side] = snap_up(max(edges), kit.grid)
    hole_x = snap_up(dummy_x + max(unit.diff.x1 for unit in units.values()) + kit.rule("res.diff_space"), kit.grid)
    cell = Cell(name)
    outer, sides = draw_ring(kit, cell, Rect(-hole_x, -hole["lower"], hole_x, hole["upper"]), "p")
    cell.add("psdm", outer)

    # BULK HEADS, straight out to the ring
    for index, (_, _, upper, lower) in enumerate(resistors):
        if upper == bulk:
            stub = head(index, "upper")
            router.add("metal1", Rect(stub.x0, stub.y0, stub.x1, outer.y1), bulk)
        if lower == bulk:
            stub = head(index, "lower")
            router.add("metal1", Rect(stub.x0, outer.y0, stub.x1, stub.y1), bulk)

    # END DUMMIES, both heads on the ring
    for dummy in ends:
        for terminal in ("r0", "r1"):
            stub = dummy.device.terminals[terminal][0].move(dummy.x, 0)
            if dummy.x < 0:
                router.add("metal1", Rect(outer.x0, stub.y0, stub.x1, stub.y1), bulk)
            else:
                router.add("metal1", Rect(stub.x0, stub.y0, outer.x1, stub.y1), bulk)

    for bridge in marker_bridges(kit, [(instance.x, instance.device) for instance in instances]):
        cell.add(marker_layer(kit, kind), bridge)

    router.draw(cell)
    for instance in instances:
        cell.place(instance.device, instance.x, instance.y, instance.orientation)

    # PINS, each net on its first head
    pins = []
    for index, (_, _, upper, lower) in enumerate(resistors):
        for side, net in (("upper", upper), ("lower", lower)):
            if net != bulk and net not in pins:
                pins.append(net)
                cell.pin("metal1", net, cell.add("metal1", head(index, side)))
    cell.pin("metal1", bulk, sides[0])

    reached = [upper if upper != bulk else lower for _, _, upper, lower in resistors]
    guarded = [Group("row", "end", list(dict.fromkeys(reached)), [bulk])]
    return Primitive(cell=cell, pins=pins + [bulk], instances=instances, groups=[], guarded=guarded)
