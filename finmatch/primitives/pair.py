"""Common-centroid pairs: two rows, ABBA over BAAB, inside one guard ring."""

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, cut_array, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.primitives.guard import draw_ring
from finmatch.primitives.route import Router
from finmatch.primitives.row import channel_sizes, column_to_track, dummy_tie, gate_to_track, row_implant
from finmatch.rulefile import Group

MARGIN = 300        # between a row and its channels, nm
JOIN_SPACE = 320    # between vertical joins at the sides, nm

# Nets that carry a half's whole current to its pin get tracks twice as wide
# and joins three stubs wide
WIDE_NETS = ("sa", "sb")

# Net layout per source style: pins, the slots of the source and drain channel
# from the axis outwards, the slots of the gate channel, the joins at the left
# side (the right ones mirror them), a net whose two tracks merge across the
# axis, and the terminal and nets that tell A from B in the rule file
STYLES = {
    "merged": {
        "pins": ["da", "db", "ga", "gb", "s", "b"],
        "sd_slots": ["s", "da", "db"],
        "gate_slots": ["ga", "gb"],
        "left": ["ga", "da"],
        "axis": "s",
        "split": ("g", ["ga", "gb"]),
    },
    "separate": {
        "pins": ["da", "db", "sa", "sb", "g", "b"],
        "sd_slots": ["da", "sa", "sb", "db"],
        "gate_slots": ["g"],
        "left": ["g", "da", "sa"],
        "split": ("sd", ["da", "db"]),
    },
}

SWAP = {"da": "db", "db": "da", "ga": "gb", "gb": "ga", "sa": "sb", "sb": "sa"}


def swap(net):
    return SWAP.get(net, net)


def row_pattern(units):
    """First row, ABBA repeated and cut at `units`; the second row is its complement."""
    return ["A" if i % 4 in (0, 3) else "B" for i in range(units)]


def requests(kit, kind, w, l, fingers):
    unit = devices.DeviceRequest(kit.name, kind, w, l, fingers)
    dummy = devices.DeviceRequest(kit.name, kind, w, l, 1)
    return unit, dummy


def check(kit, kind, w, l, fingers, units, sources):
    devices.validate(kit, kind, w, l, fingers)
    if sources not in STYLES:
        raise ValueError(f"sources '{sources}' is not one of {sorted(STYLES)}")
    if not isinstance(units, int) or units < 2 or units % 2:
        raise ValueError(f"{units} units per device cannot form ABBA over BAAB: "
                         "it must be an even whole number of at least 2")


def common_centroid_pair(kit, name, kind="nmos", w=1000, l=500, fingers=2, units=4,
                         sources="merged", ring_gap=None, device_dir="build/devices"):
    """Draw the pair and return its Primitive; the devices must have been drawn.

    ring_gap is the space from the end dummies to the ring, the kit's tap
    spacing when not given.
    """
    check(kit, kind, w, l, fingers, units, sources)
    style = STYLES[sources]
    unit_request, dummy_request = requests(kit, kind, w, l, fingers)
    outdir = f"{device_dir}/{kit.name}"
    unit = devices.load(kit, unit_request, outdir)
    dummy = devices.load(kit, dummy_request, outdir)
    ring_type = "p" if kind == "nmos" else "n"
    gap = kit.rule("tap.diff_space") if ring_gap is None else ring_gap

    # SIZES
    diff_space = kit.rule("diff.space")
    pitch = snap_up(unit.diff.width + diff_space, 2 * kit.grid)
    stub, track, _, v2_end, _ = channel_sizes(kit)
    track_pitch = snap_up(track + kit.rule("metal3.space"), 2 * kit.grid)

    # ROWS
    first = row_pattern(units)
    xs = [(2 * i - (units - 1)) * pitch // 2 for i in range(units)]
    sd_tracks, widths = {}, {}
    edge = kit.rule("metal3.space") // 2
    for net in style["sd_slots"]:
        widths[net] = 2 * track if net in WIDE_NETS else track
        sd_tracks[net] = edge + widths[net] // 2
        edge += widths[net] + kit.rule("metal3.space")
    sd_top = edge - kit.rule("metal3.space")
    row_y = snap_up(sd_top + MARGIN - min(unit.bbox.y0, dummy.bbox.y0), kit.grid)
    device_top = row_y + max(unit.bbox.y1, dummy.bbox.y1)
    gate_base = snap_up(device_top + MARGIN + track // 2, kit.grid)
    gate_tracks = {net: gate_base + k * track_pitch for k, net in enumerate(reversed(style["gate_slots"]))}

    dummy_x = snap_up(xs[-1] + unit.diff.x1 + diff_space - dummy.diff.x0, kit.grid)
    hole_x = dummy_x + dummy.diff.x1 + gap
    hole_y = max(gate_tracks.values()) + track // 2 + MARGIN

    router = Router(kit)
    instances = []

    # UPPER ROW, drawn once; the lower row is its mirror with A and B swapped
    for index, (x, letter) in enumerate(zip(xs, first)):
        drain = "da" if letter == "A" else "db"
        source = {"merged": "s", "separate": "sa" if letter == "A" else "sb"}[sources]
        gate = {"merged": "ga" if letter == "A" else "gb", "separate": "g"}[sources]
        instances.append(Instance(f"{letter}1{index}", unit, {"d": drain, "g": gate, "s": source},
                                  letter, x, row_y, "R0"))

        gate_to_track(router, kit, unit, x, row_y, gate_tracks[gate], gate)
        for terminal, column in unit.columns():
            net = drain if terminal == "d" else source
            column_to_track(router, kit, column.move(x, row_y), sd_tracks[net], net)

    # END DUMMIES, every terminal on the ring
    for side, x in (("L", -dummy_x), ("R", dummy_x)):
        instances.append(Instance(f"D{side}1", dummy, {"d": "b", "g": "b", "s": "b"}, "dummy", x, row_y, "R0"))
        router.add("metal1", dummy_tie(kit, dummy, x, row_y, hole_x), "b")

    # ROW IMPLANT
    router.add(kit.implants[kind], row_implant(kit, unit, dummy, dummy_x, row_y))

    # SIDE JOIN PLACES, from the end dummy outwards
    places = []
    x = dummy_x
    for net in style["left"]:
        width = stub * (3 if net in WIDE_NETS else 1)
        if places:
            x += places[-1][2] // 2 + JOIN_SPACE + width // 2
        places.append((net, x, width))

    # CHANNEL TRACKS, as wide as the side joins reach
    span = x + width // 2 + kit.rule("metal3.via2_enclosure")
    tracks = {**sd_tracks, **gate_tracks}
    for net, y in tracks.items():
        if net == style.get("axis"):
            continue        # drawn below as one track across the axis
        half = widths.get(net, track) // 2
        router.add("metal3", Rect(-span, y - half, span, y + half), net)

    # LOWER ROW, the upper one mirrored with A and B swapped
    cell = Cell(name)
    for layer, rect, net in router.shapes:
        cell.add(layer, rect)
        cell.add(layer, rect.transformed("MX", 0, 0))
    for instance in list(instances):
        lower_name = (instance.name[:2] + "2" if instance.group == "dummy"
                      else {"A": "B", "B": "A"}[instance.group] + "2" + instance.name[2:])
        lower = Instance(lower_name,
                         instance.device, {t: swap(n) for t, n in instance.nets.items()},
                         {"A": "B", "B": "A"}.get(instance.group, "dummy"),
                         instance.x, -instance.y, "MX")
        instances.append(lower)
    for instance in instances:
        instance.nets["b"] = "b"
        cell.place(instance.device, instance.x, instance.y, instance.orientation)

    # SIDE JOINS between the two rows' channels, left nets and their mirrors on the right
    pins = {"b": None}
    for net, x, width in places:
        for sign, this in ((-1, net), (1, swap(net))):
            upper = tracks[this]
            lower = -tracks[swap(this)]
            rect = cell.add("metal2", Rect(sign * x - width // 2, lower - v2_end,
                                           sign * x + width // 2, upper + v2_end))
            pins.setdefault(this, ("metal2", rect))
            for y in (upper, lower):
                half = widths.get(this, track) // 2
                crossing = Rect(sign * x - width // 2, y - half, sign * x + width // 2, y + half)
                for cut in cut_array(crossing, kit.rule("via2.size"), kit.rule("via2.space"),
                                     kit.rule("metal2.via2_enclosure")):
                    cell.add("via2", cut)

    # SHARED SOURCE, one wide track across the axis, as it carries both halves
    if "axis" in style:
        y = sd_tracks[style["axis"]] + widths[style["axis"]] // 2
        pins[style["axis"]] = ("metal3", cell.add("metal3", Rect(-span, -y, span, y)))

    # GUARD RING
    _, sides = draw_ring(kit, cell, Rect(-hole_x, -hole_y, hole_x, hole_y), ring_type)
    pins["b"] = ("metal1", sides[0])

    # PINS
    for net in style["pins"]:
        layer, rect = pins[net]
        cell.pin(layer, net, rect)
    split, members = style["split"]
    return Primitive(cell=cell, pins=style["pins"], instances=instances,
                     groups=[Group("pair", split, members, ["b"])])
