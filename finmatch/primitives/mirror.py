"""Interdigitated cascode mirrors: one row of mirror units, a cascode row above in the same order."""

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, bounding, cut_array, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.primitives.guard import draw_ring
from finmatch.primitives.route import Router
from finmatch.primitives.row import channel_sizes, column_to_track, dummy_tie, row_implant
from finmatch.rulefile import Group

MARGIN = 300        # between a row and its channels, nm
PINS = ["iref", "iout", "vcas", "s", "b"]
WIDE_NETS = ("s",)  # carries every unit's current

# Channel tracks from the bottom up. The gates of the mirror row are iref's
# lower track, and a join at each side ties it to the reference drains above.
# vcas sits next to the cascode row so that the cascode gate stubs end above
# the mirror drain stubs that share their x.
BOTTOM = ["s", "gate"]
MIDDLE = ["xr", "xo", "vcas"]
TOP = ["iref", "iout"]


def row_pattern(ratio):
    """Outputs O and reference R, mirrored about the centre: O R R O for 1, O R O O R O for 2."""
    half = ["O"] * ((ratio + 1) // 2) + ["R"] + ["O"] * (ratio // 2)
    return half + half[::-1]


def requests(kit, kind, w, l, fingers):
    unit = devices.DeviceRequest(kit.name, kind, w, l, fingers)
    dummy = devices.DeviceRequest(kit.name, kind, w, l, 1)
    return unit, dummy


def check(kit, kind, w, l, fingers, ratio):
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"a mirror is drawn of nmos or pmos units, not {kind}")
    devices.validate(kit, kind, w, l, fingers)
    if fingers % 2:
        raise ValueError(f"{fingers} fingers leave a drain at the unit's edge: the count must be even")
    if not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio {ratio} must be a whole number of at least 1")


def _strap(kit, pads):
    """Metal1 across a unit's lower gate contacts, deep enough for a via1."""
    box = bounding(pads)
    return Rect(box.x0, box.y1 - kit.rule("via1.size") - 2 * kit.rule("metal1.via1_enclosure_end"),
                box.x1, box.y1)


def cascode_mirror(kit, name, kind="nmos", w=1000, l=1000, fingers=2, ratio=2, ring_gap=None,
                   device_dir="build/devices"):
    """Draw the mirror and return its Primitive; the devices must have been drawn.

    Each unit of the mirror row has its drain on a cascode unit of the same
    group right above it: xr joins the reference pairs and xo the output ones.
    """
    check(kit, kind, w, l, fingers, ratio)
    unit_request, dummy_request = requests(kit, kind, w, l, fingers)
    outdir = f"{device_dir}/{kit.name}"
    unit = devices.load(kit, unit_request, outdir)
    dummy = devices.load(kit, dummy_request, outdir)
    gap = kit.rule("tap.diff_space") if ring_gap is None else ring_gap

    # SIZES
    diff_space = kit.rule("diff.space")
    pitch = snap_up(unit.diff.width + diff_space, 2 * kit.grid)
    stub, track, space, v2_end, v1_end = channel_sizes(kit)
    low = min(unit.bbox.y0, dummy.bbox.y0)
    high = max(unit.bbox.y1, dummy.bbox.y1)

    # TRACKS AND ROWS, from the bottom up
    tracks, widths = {}, {}
    edge = 0

    def channel(nets):
        nonlocal edge
        for net in nets:
            widths[net] = 2 * track if net in WIDE_NETS else track
            tracks[net] = edge + widths[net] // 2
            edge += widths[net] + space
        edge -= space

    channel(BOTTOM)
    mirror_y = snap_up(edge + MARGIN - low, kit.grid)
    edge = snap_up(mirror_y + high + MARGIN, kit.grid)
    channel(MIDDLE)
    cascode_y = snap_up(edge + MARGIN - low, kit.grid)
    edge = snap_up(cascode_y + high + MARGIN, kit.grid)
    channel(TOP)
    hole_y0 = -MARGIN
    hole_y1 = edge + MARGIN

    pattern = row_pattern(ratio)
    count = len(pattern)
    xs = [(2 * i - (count - 1)) * pitch // 2 for i in range(count)]
    dummy_x = snap_up(xs[-1] + unit.diff.x1 + diff_space - dummy.diff.x0, kit.grid)
    hole_x = dummy_x + dummy.diff.x1 + gap

    # the gate via sits over the drain column nearest the unit's centre, where
    # no source stub runs
    drains = sorted(unit.terminals["d"], key=lambda r: (abs(r.cx2), r.cx2))
    gate_x2 = drains[0].cx2

    router = Router(kit)
    instances = []

    # UNITS, mirror row then cascode row
    for index, (x, letter) in enumerate(zip(xs, pattern)):
        middle = "xr" if letter == "R" else "xo"
        out = "iref" if letter == "R" else "iout"
        rows = [
            ("M", mirror_y, {"d": middle, "g": "iref", "s": "s"}, "gate"),
            ("C", cascode_y, {"d": out, "g": "vcas", "s": middle}, "vcas"),
        ]
        for row, y, nets, gate_track in rows:
            instances.append(Instance(f"{row}{letter}{index}", unit, dict(nets, b="b"), letter, x, y, "R0"))

            strap = _strap(kit, [r.move(x, y) for r in unit.gate_pads("bottom")])
            router.add("metal1", strap, nets["g"])
            gate_x = gate_x2 // 2 + x
            router.via1(2 * gate_x, strap.cy2, nets["g"])
            router.add("metal2", Rect(gate_x - stub // 2, tracks[gate_track] - v2_end,
                                      gate_x + stub // 2, strap.cy2 // 2 + v1_end), nets["g"])
            router.via2(2 * gate_x, 2 * tracks[gate_track], nets["g"])

            for terminal, column in unit.columns():
                net = nets[terminal]
                column_to_track(router, kit, column.move(x, y), tracks[net], net)

    # END DUMMIES, every terminal on the ring
    for y, row in ((mirror_y, "M"), (cascode_y, "C")):
        for side, x in (("L", -dummy_x), ("R", dummy_x)):
            instances.append(Instance(f"{row}D{side}", dummy, {"d": "b", "g": "b", "s": "b", "b": "b"},
                                      "dummy", x, y, "R0"))
            router.add("metal1", dummy_tie(kit, dummy, x, y, hole_x), "b")
        router.add(kit.implants[kind], row_implant(kit, unit, dummy, dummy_x, y))

    # CHANNEL TRACKS, reaching the iref joins over the dummies
    span = dummy_x + stub // 2 + kit.rule("metal3.via2_enclosure")
    cell = Cell(name)
    router.draw(cell)
    pins = {}
    for net, y in tracks.items():
        half = widths[net] // 2
        pins[net] = ("metal3", cell.add("metal3", Rect(-span, y - half, span, y + half)))

    # IREF JOINS, the mirror gates' track to the reference drains' track
    for x in (-dummy_x, dummy_x):
        cell.add("metal2", Rect(x - stub // 2, tracks["gate"] - v2_end, x + stub // 2, tracks["iref"] + v2_end))
        for net in ("gate", "iref"):
            half = widths[net] // 2
            crossing = Rect(x - stub // 2, tracks[net] - half, x + stub // 2, tracks[net] + half)
            for cut in cut_array(crossing, kit.rule("via2.size"), kit.rule("via2.space"),
                                 kit.rule("metal2.via2_enclosure")):
                cell.add("via2", cut)

    for instance in instances:
        cell.place(instance.device, instance.x, instance.y, instance.orientation)

    # GUARD RING
    _, sides = draw_ring(kit, cell, Rect(-hole_x, hole_y0, hole_x, hole_y1), "p" if kind == "nmos" else "n")
    pins["b"] = ("metal1", sides[0])

    for net in PINS:
        layer, rect = pins[net]
        cell.pin(layer, net, rect)
    # the mirror row below each cascode row member, reached through xr or xo
    groups = [
        Group("mirror", "sd", ["iref", "iout"], ["b"], follow=True, only={"g": "iref"}, ratio=[1, ratio]),
        Group("cascode", "sd", ["iref", "iout"], ["b"], only={"g": "vcas"}, ratio=[1, ratio]),
    ]
    return Primitive(cell=cell, pins=list(PINS), instances=instances, groups=groups)
