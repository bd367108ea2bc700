"""Common-centroid arrays: devices of one kind, each with its own unit count and nets, in rows inside one guard ring."""

from dataclasses import dataclass
from fractions import Fraction
from math import gcd

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, cut_array, snap_down, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.primitives.guard import draw_ring, ring_width
from finmatch.primitives.route import Router
from finmatch.primitives.row import channel_sizes, column_to_track, dummy_tie, gate_to_track, row_implant
from finmatch.rulefile import Group

MARGIN = 300        # between a row and its channels, nm
JOIN_SPACE = 320    # between vertical joins at the sides, nm
RING_TYPES = {"nmos": "p", "pmos": "n"}


@dataclass(frozen=True)
class Member:
    """One device of the array: its unit count and the nets of its drain, gate and source."""

    name: str
    units: int
    d: str
    g: str
    s: str


def check(kit, kind, w, l, fingers, members, rows, bulk, centroid=True):
    if kind not in RING_TYPES:
        raise ValueError(f"an array is drawn of nmos or pmos units, not {kind}")
    devices.validate(kit, kind, w, l, fingers)
    if not members:
        raise ValueError("an array needs at least one member")
    names = [m.name for m in members]
    if len(set(names)) != len(names):
        raise ValueError(f"member names repeat: {', '.join(names)}")
    if "dummy" in names:
        raise ValueError("no member may be named dummy, the name of the end units")
    for member in members:
        if isinstance(member.units, bool) or not isinstance(member.units, int) or member.units < 1:
            raise ValueError(f"member {member.name}: {member.units!r} units must be a whole number of at least 1")
        nets = (member.d, member.g, member.s)
        if not all(isinstance(net, str) and net for net in nets):
            raise ValueError(f"member {member.name}: every net must be named")
        if member.d == member.s:
            raise ValueError(f"member {member.name} has its drain and source on one net, {member.d}")
    drains = [m.d for m in members]
    if len(set(drains)) != len(drains):
        raise ValueError(f"members share a drain net ({', '.join(drains)}), so no rule can tell them apart")
    if bulk in drains:
        raise ValueError(f"drain net {bulk} is the bulk net")
    for member in members:
        for other in members:
            if other.s == member.d:
                raise ValueError(f"drain net {member.d} of {member.name} is the source of {other.name}, "
                                 "so no rule can tell the two apart")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"{rows!r} rows must be a whole number of at least 1")
    total = sum(m.units for m in members)
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows")
    # one odd member makes the total odd, so its rows and columns are odd too
    if centroid:
        odd = [m.name for m in members if m.units % 2]
        if len(odd) > 1:
            raise ValueError(f"members {', '.join(odd)} have odd unit counts: a common centroid takes at most "
                             "one, in the centre cell")


def pattern(members, rows, centroid=True):
    """Member names by row from the bottom.

    Half of each member's units are spread evenly over the first half of the
    cells in row order, and the other half is the first turned about the
    centre, so every member is point-symmetric about the array's centre. The
    one member with an odd count takes the centre cell. Without centroid the
    members follow each other in the order given.
    """
    total = sum(m.units for m in members)
    columns = total // rows
    if centroid:
        order = sorted((Fraction(2 * k + 1, 2 * (member.units // 2)), index)
                       for index, member in enumerate(members) for k in range(member.units // 2))
        cells = [None] * total
        for position, (_, index) in enumerate(order):
            cells[position] = cells[total - 1 - position] = members[index].name
        for member in members:
            if member.units % 2:
                cells[total // 2] = member.name
    else:
        cells = [member.name for member in members for _ in range(member.units)]
    return [cells[r * columns:(r + 1) * columns] for r in range(rows)]


def requests(kit, kind, w, l, fingers):
    unit = devices.DeviceRequest(kit.name, kind, w, l, fingers)
    dummy = devices.DeviceRequest(kit.name, kind, w, l, 1)
    return unit, dummy


def _slots(members, gate):
    """Nets of a channel in their order: sources first and wide, then drains, or the gates."""
    order = []
    for net in ([m.g for m in members] if gate else [m.s for m in members] + [m.d for m in members]):
        if net not in order:
            order.append(net)
    return order


def common_centroid_array(kit, name, kind="nmos", w=1000, l=1000, fingers=2, members=(), rows=1,
                          bulk="b", centroid=True, ring_gap=None, device_dir="build/devices"):
    """Draw the array and return its Primitive; the devices must have been drawn.

    Every row has its source and drain tracks below it and its gate tracks
    above it on metal3, and metal2 joins at both sides tie each net's tracks
    together. A net on the bulk is tied to the ring through the end dummies'
    metal1. A tap bar of the ring runs between every two rows, because the
    inner rows of a large array lie farther than 15 um from the ring (LU.2).
    """
    members = [m if isinstance(m, Member) else Member(*m) for m in members]
    check(kit, kind, w, l, fingers, members, rows, bulk, centroid)
    unit_request, dummy_request = requests(kit, kind, w, l, fingers)
    outdir = f"{device_dir}/{kit.name}"
    unit = devices.load(kit, unit_request, outdir)
    dummy = devices.load(kit, dummy_request, outdir)
    gap = kit.rule("tap.diff_space") if ring_gap is None else ring_gap
    by_name = {m.name: m for m in members}
    sources = {m.s for m in members}

    # SIZES
    diff_space = kit.rule("diff.space")
    pitch = snap_up(unit.diff.width + diff_space, 2 * kit.grid)
    stub, track, space, v2_end, _ = channel_sizes(kit)
    low = min(unit.bbox.y0, dummy.bbox.y0)
    high = max(unit.bbox.y1, dummy.bbox.y1)

    def width(net):
        return 2 * track if net in sources else track

    # ROW FRAME: source and drain channel, the row, the gate channel; every row the same height
    letters = pattern(members, rows, centroid)
    present = [[by_name[n] for n in dict.fromkeys(row)] for row in letters]

    def stack(nets):
        centres, edge = {}, 0
        for net in nets:
            centres[net] = edge + width(net) // 2
            edge += width(net) + space
        return centres, edge - space

    sd = [stack(_slots(row, False)) for row in present]
    gates = [stack(_slots(row, True)) for row in present]
    sd_height = max(height for _, height in sd)
    device_y = snap_up(sd_height + MARGIN - low, kit.grid)
    gate_base = snap_up(device_y + high + MARGIN, kit.grid)
    gate_top = gate_base + max(height for _, height in gates)
    frame = gate_top + 2 * MARGIN + ring_width(kit)
    row_pitch = snap_up(frame, 2 * kit.grid)
    row_ys = [(2 * r - (rows - 1)) * row_pitch // 2 for r in range(rows)]
    tracks = {}     # net -> [(y, width)]
    for r, y in enumerate(row_ys):
        base = y - device_y
        for net, centre in sd[r][0].items():
            tracks.setdefault(net, []).append((base + centre, width(net)))
        for net, centre in gates[r][0].items():
            tracks.setdefault(net, []).append((base + gate_base + centre, width(net)))

    columns = len(letters[0])
    xs = [(2 * i - (columns - 1)) * pitch // 2 for i in range(columns)]
    dummy_x = snap_up(xs[-1] + unit.diff.x1 + diff_space - dummy.diff.x0, kit.grid)
    hole_x = dummy_x + dummy.diff.x1 + gap
    hole_y0 = row_ys[0] - device_y - MARGIN
    hole_y1 = row_ys[-1] - device_y + gate_top + MARGIN
    bars = [y - device_y + gate_top + MARGIN for y in row_ys[:-1]]

    router = Router(kit)
    instances = []
    counts = {}

    # UNITS
    for r, y in enumerate(row_ys):
        for x, member_name in zip(xs, letters[r]):
            member = by_name[member_name]
            counts[member.name] = counts.get(member.name, 0) + 1
            nets = {"d": member.d, "g": member.g, "s": member.s, "b": bulk}
            instances.append(Instance(f"{member.name}_{counts[member.name]}", unit, nets, member.name,
                                      x, y, "R0"))

            gate_to_track(router, kit, unit, x, y, gates[r][0][member.g] + y - device_y + gate_base, member.g)
            for terminal, column in unit.columns():
                net = nets[terminal]
                column_to_track(router, kit, column.move(x, y), sd[r][0][net] + y - device_y, net)

    # END DUMMIES, every terminal on the ring
    ties = []
    for r, y in enumerate(row_ys):
        for side, x in (("L", -dummy_x), ("R", dummy_x)):
            instances.append(Instance(f"D{side}{r}", dummy, {"d": bulk, "g": bulk, "s": bulk, "b": bulk},
                                      "dummy", x, y, "R0"))
            ties.append(router.add("metal1", dummy_tie(kit, dummy, x, y, hole_x), bulk))
        router.add(kit.implants[kind], row_implant(kit, unit, dummy, dummy_x, y))

    # SIDE JOIN PLACES, from the end dummy outwards; a net on the bulk first, over the dummies' ties
    nets = sorted(tracks, key=lambda net: net != bulk)
    places, x = [], dummy_x
    for net in nets:
        join = stub * (3 if net in sources else 1)
        if places:
            x += places[-1][2] // 2 + JOIN_SPACE + join // 2
        places.append((net, x, join))
    span = x + join // 2 + kit.rule("metal3.via2_enclosure")

    cell = Cell(name)
    router.draw(cell)
    for net, rows_of_net in tracks.items():
        for y, size in rows_of_net:
            cell.add("metal3", Rect(-span, y - size // 2, span, y + size // 2))

    # SIDE JOINS, both sides alike
    pins = {}
    for net, x, join in places:
        ys = [y for y, _ in tracks[net]]
        if net == bulk:
            ys += [snap_down(tie.cy2 // 2, kit.grid) for tie in ties]
        for sign in (-1, 1):
            rect = cell.add("metal2", Rect(sign * x - join // 2, min(ys) - v2_end, sign * x + join // 2,
                                           max(ys) + v2_end))
            pins.setdefault(net, ("metal2", rect))
            for y, size in tracks[net]:
                crossing = Rect(sign * x - join // 2, y - size // 2, sign * x + join // 2, y + size // 2)
                for cut in cut_array(crossing, kit.rule("via2.size"), kit.rule("via2.space"),
                                     kit.rule("metal2.via2_enclosure")):
                    cell.add("via2", cut)
            if net == bulk:
                cuts = Router(kit)
                for tie in ties:
                    if tie.x0 <= sign * x <= tie.x1:
                        cuts.via1(2 * sign * x, 2 * snap_down(tie.cy2 // 2, kit.grid), bulk)
                cuts.draw(cell)

    for instance in instances:
        cell.place(instance.device, instance.x, instance.y, instance.orientation)

    # GUARD RING
    _, sides = draw_ring(kit, cell, Rect(-hole_x, hole_y0, hole_x, hole_y1), RING_TYPES[kind], bars)
    pins[bulk] = ("metal1", sides[0])

    order = list(dict.fromkeys(_slots(members, True) + _slots(members, False)))
    order = [net for net in order if net != bulk] + [bulk]
    for net in order:
        layer, rect = pins[net]
        cell.pin(layer, net, rect)

    divisor = gcd(*(m.units for m in members))
    group = Group("array", "sd", [m.d for m in members], [bulk], ratio=[m.units // divisor for m in members])
    if centroid and len(members) > 1:
        return Primitive(cell=cell, pins=order, instances=instances, groups=[group])
    group.ratio = []
    return Primitive(cell=cell, pins=order, instances=instances, guarded=[group])
