"""MiM capacitor arrays: two capacitors in a checkerboard, or one alone, inside a ring of dummy units."""

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, cut_array, snap_down, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.rulefile import Group

PINS = ["c1t", "c1b", "c2t", "c2b"]
SHARED = "cb"           # the one bottom net of a shared array
BOTTOMS = ("split", "shared")

LANE_WIDTH = 600        # metal4 top-plate lanes, nm
LANE_SPACE = 500        # metal4 lanes from each other, from the strips and from the buses
STUB_HEIGHT = 2000      # metal4 from a top plate to its lane, and a dummy's tie
BUS_WIDTH = 1000
LINE_WIDTH = 400        # metal2 bottom-plate lines

# C1's units and the dummies of the ring's left half are placed as the
# generator draws them, with the bottom-plate strip on the right; C2's and
# those of the right half are mirrored, with the strip on the left. A single
# capacitor and its whole ring are placed as drawn, so every unit has the same
# surroundings. Every dielectric stays on one grid.
ORIENTATIONS = {"A": "R0", "B": "MY"}
NETS = {"A": ("c1t", "c1b"), "B": ("c2t", "c2b")}


def pattern(size):
    """Active units by row from the bottom, "A" for C1 and "B" for C2."""
    return [["A" if (row + column) % 2 == 0 else "B" for column in range(size)] for row in range(size)]


def dummy_net(column, size):
    """The ring's left half, columns 0 to size/2 of size + 2, is on c1b; the right half on c2b."""
    return "c1b" if column <= size // 2 else "c2b"


def requests(kit, w, l, size):
    return [devices.DeviceRequest(kit.name, "cap", w, l, 1)]


def pins(bottom, capacitors):
    if bottom == "split":
        return list(PINS)
    return ["c1t", "c2t", SHARED] if capacitors == 2 else ["c1t", SHARED]


def check(kit, w, l, size, bottom="split", capacitors=2):
    if isinstance(capacitors, bool) or not isinstance(capacitors, int) or capacitors not in (1, 2):
        raise ValueError(f"capacitors {capacitors!r} must be 1 or 2")
    if not isinstance(bottom, str) or bottom not in BOTTOMS:
        raise ValueError(f"bottom {bottom!r} is not one of {', '.join(BOTTOMS)}")
    if capacitors == 1 and bottom == "split":
        raise ValueError("a single capacitor needs bottom='shared', because split puts half of its ring on c2b")
    whole = isinstance(size, int) and not isinstance(size, bool)
    if capacitors == 1 and (not whole or size < 1):
        raise ValueError(f"array size {size!r} must be a whole number of at least 1")
    if capacitors == 2 and (not whole or size < 2 or size % 2):
        raise ValueError(f"array size {size!r} must be an even whole number of at least 2")
    devices.validate(kit, "cap", w, l, 1)


def _pitches(kit, unit, shapes):
    mim, strip, top = unit.diff, unit.terminals["c1"][0], unit.terminals["c0"][0]
    space = kit.rule("mim.metal3_space")

    # both strips of a gap face it, with two lanes between them
    lanes = 2 * strip.x1 - mim.cx2 + 3 * LANE_SPACE + 2 * LANE_WIDTH
    plates = []
    for left in ORIENTATIONS.values():
        for right in ORIENTATIONS.values():
            plates.append(shapes(unit.plate, left).x1 + space - shapes(mim, right).x0)
            plates.append(shapes(mim, left).x1 + space - shapes(unit.plate, right).x0)
    pitch_x = snap_up(max([lanes] + plates), 2 * kit.grid)

    reach = max(strip.y1, top.y1, -strip.y0, -top.y0)
    pitch_y = max(unit.plate.y1 + space - mim.y0, mim.y1 + space - unit.plate.y0, 2 * reach + LANE_SPACE)
    return pitch_x, snap_up(pitch_y, 2 * kit.grid)


def mim_array(kit, name, w=10000, l=10000, size=2, bottom="split", capacitors=2, device_dir="build/devices"):
    """Draw the array and return its Primitive; the unit must have been drawn.

    With bottom="shared" every bottom plate and every dummy is on cb, and
    capacitors=1 fills every active unit with C1.
    """
    check(kit, w, l, size, bottom, capacitors)
    (request,) = requests(kit, w, l, size)
    unit = devices.load(kit, request, f"{device_dir}/{kit.name}")
    mim, top, strip, plate = unit.diff, unit.terminals["c0"][0], unit.terminals["c1"][0], unit.plate
    if not mim.x1 < strip.x0:
        raise devices.DeviceError(f"{unit.name}: the bottom-plate strip is not right of the dielectric")

    def shapes(rect, orientation):
        """A unit's rectangle beside its column's origin; mirrored units keep the dielectric in place."""
        return rect if orientation == "R0" else rect.transformed("MY", mim.cx2, 0)

    pitch_x, pitch_y = _pitches(kit, unit, shapes)
    columns = [(2 * k - size - 1) * pitch_x // 2 for k in range(size + 2)]
    rows = [(2 * r - size - 1) * pitch_y // 2 for r in range(size + 2)]
    middle = top.cy2 // 2
    stub_y0 = snap_down(middle - STUB_HEIGHT // 2, kit.grid)
    stub_y1 = stub_y0 + STUB_HEIGHT

    # a column of via2 under the plate between the dielectric and the strip
    line_x = snap_down((mim.x1 + kit.rule("mim.via2_space") + strip.x0) // 2, kit.grid)
    enclosure = kit.rule("metal3.via2_enclosure")
    half_cut = kit.rule("via2.size") // 2
    cuts = cut_array(Rect(line_x - half_cut - enclosure, plate.y0, line_x + half_cut + enclosure, plate.y1),
                     kit.rule("via2.size"), kit.rule("via2.space"), enclosure)
    tie = Rect(top.x1, stub_y0, strip.x0, stub_y1)

    # TOP-PLATE LANES, C1's left of its column and C2's right of it
    lanes = {"c1t": {}, "c2t": {}} if capacitors == 2 else {"c1t": {}}
    for k in range(1, size + 1):
        x1 = columns[k] + mim.cx2 - strip.x1 - LANE_SPACE
        lanes["c1t"][k] = (x1 - LANE_WIDTH, x1)
        if capacitors == 2:
            x0 = columns[k] + strip.x1 + LANE_SPACE
            lanes["c2t"][k] = (x0, x0 + LANE_WIDTH)

    cell = Cell(name)
    instances = []
    nets = NETS if bottom == "split" else {letter: (top_net, SHARED) for letter, (top_net, _) in NETS.items()}

    # UNITS AND DUMMIES
    letters = pattern(size)
    for r, y in enumerate(rows):
        for k, x in enumerate(columns):
            active = 1 <= r <= size and 1 <= k <= size
            if active:
                group = letters[r - 1][k - 1]
                if capacitors == 1:
                    group = "A"
                top_net, bottom_net = nets[group]
                label = side = group
            else:
                group, label = "dummy", "D"
                side = "A" if capacitors == 1 or dummy_net(k, size) == "c1b" else "B"
                top_net = bottom_net = dummy_net(k, size) if bottom == "split" else SHARED
            orientation = ORIENTATIONS[side]
            origin = x if orientation == "R0" else x + mim.cx2
            instances.append(Instance(f"{label}{r}_{k}", unit, {"c0": top_net, "c1": bottom_net},
                                      group, origin, y, orientation))
            cell.place(unit, origin, y, orientation)
            for cut in cuts:
                cell.add("via2", shapes(cut, orientation).move(x, y))

            # a dummy's top plate tied to its strip; a unit's top plate to its lane
            if not active:
                cell.add("metal4", shapes(tie, orientation).move(x, y))
            elif group == "A":
                x0, _ = lanes["c1t"][k]
                cell.add("metal4", Rect(x0, y + stub_y0, x + top.x0 + LANE_WIDTH, y + stub_y1))
            else:
                _, x1 = lanes["c2t"][k]
                cell.add("metal4", Rect(x + mim.cx2 - top.x0 - LANE_WIDTH, y + stub_y0, x1, y + stub_y1))

    reach_up = max(strip.y1, top.y1)
    reach_down = min(strip.y0, top.y0)
    buses = {"c1t": Rect(lanes["c1t"][1][0], rows[-1] + reach_up + LANE_SPACE,
                         lanes["c1t"][size][1], rows[-1] + reach_up + LANE_SPACE + BUS_WIDTH)}
    if capacitors == 2:
        buses["c2t"] = Rect(lanes["c2t"][1][0], rows[0] + reach_down - LANE_SPACE - BUS_WIDTH,
                            lanes["c2t"][size][1], rows[0] + reach_down - LANE_SPACE)
    for x0, x1 in lanes["c1t"].values():
        cell.add("metal4", Rect(x0, rows[1] + stub_y0, x1, buses["c1t"].y1))
    for x0, x1 in lanes.get("c2t", {}).values():
        cell.add("metal4", Rect(x0, buses["c2t"].y0, x1, rows[size] + stub_y1))

    # BOTTOM-PLATE LINES on metal2, one per column and side, every one the full height of the array
    half = LINE_WIDTH // 2
    lines = {"A": [(x + line_x - half, x + line_x + half) for x in (columns[:-1] if capacitors == 2 else columns)]}
    above = Rect(lines["A"][0][0], buses["c1t"].y1 + LANE_SPACE,
                 lines["A"][-1][1], buses["c1t"].y1 + LANE_SPACE + BUS_WIDTH)
    for x0, x1 in lines["A"]:
        cell.add("metal2", Rect(x0, rows[0] + plate.y0, x1, above.y1))
    if capacitors == 2:
        lines["B"] = [(x + mim.cx2 - line_x - half, x + mim.cx2 - line_x + half) for x in columns[1:]]
        below = Rect(lines["B"][0][0], buses["c2t"].y0 - LANE_SPACE - BUS_WIDTH,
                     lines["B"][-1][1], buses["c2t"].y0 - LANE_SPACE)
        for x0, x1 in lines["B"]:
            cell.add("metal2", Rect(x0, below.y0, x1, rows[-1] + plate.y1))

    # BUSES AND PINS
    drawn = [("c1t", "metal4", buses["c1t"]), (nets["A"][1], "metal2", above)]
    if capacitors == 2:
        drawn += [("c2t", "metal4", buses["c2t"]), (nets["B"][1], "metal2", below)]
    for net, layer, bus in drawn:
        cell.add(layer, bus)
        cell.pin(layer, net, bus)

    # Shared buses are joined at the sides. The outermost line of each side
    # runs on past the array to the other bus, which is drawn out to meet it,
    # and the right join is the left one turned about the centre.
    if bottom == "shared" and capacitors == 2:
        left, right = lines["A"][0], lines["B"][-1]
        cell.add("metal2", Rect(left[0], below.y0, left[1], rows[0] + plate.y0))
        cell.add("metal2", Rect(left[0], below.y0, below.x0, below.y1))
        cell.add("metal2", Rect(right[0], rows[-1] + plate.y1, right[1], above.y1))
        cell.add("metal2", Rect(above.x1, above.y0, right[1], above.y1))

    top_nets = ["c1t", "c2t"][:capacitors]
    rails = ["c1b", "c2b"] if bottom == "split" else [SHARED]
    if capacitors == 1:
        return Primitive(cell=cell, pins=pins(bottom, capacitors), instances=instances,
                         guarded=[Group("array", "top", top_nets, rails)])
    return Primitive(cell=cell, pins=pins(bottom, capacitors), instances=instances,
                     groups=[Group("array", "top", top_nets, rails)])
