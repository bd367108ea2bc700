"""MiM capacitor arrays: two capacitors in a checkerboard inside a ring of dummy units."""

from finmatch import device as devices
from finmatch.geometry import Cell, Rect, cut_array, snap_down, snap_up
from finmatch.primitives import Instance, Primitive
from finmatch.rulefile import Group

PINS = ["c1t", "c1b", "c2t", "c2b"]

LANE_WIDTH = 600        # metal4 top-plate lanes, nm
LANE_SPACE = 500        # metal4 lanes from each other, from the strips and from the buses
STUB_HEIGHT = 2000      # metal4 from a top plate to its lane, and a dummy's tie
BUS_WIDTH = 1000
LINE_WIDTH = 400        # metal2 bottom-plate lines

# C1's units and the dummies on c1b are placed as the generator draws them,
# with the bottom-plate strip on the right; C2's and those on c2b are mirrored,
# with the strip on the left. Every dielectric stays on one grid.
ORIENTATIONS = {"c1b": "R0", "c2b": "MY"}
NETS = {"A": ("c1t", "c1b"), "B": ("c2t", "c2b")}


def pattern(size):
    """Active units by row from the bottom, "A" for C1 and "B" for C2."""
    return [["A" if (row + column) % 2 == 0 else "B" for column in range(size)] for row in range(size)]


def dummy_net(column, size):
    """The ring's left half, columns 0 to size/2 of size + 2, is on c1b; the right half on c2b."""
    return "c1b" if column <= size // 2 else "c2b"


def requests(kit, w, l, size):
    return [devices.DeviceRequest(kit.name, "cap", w, l, 1)]


def check(kit, w, l, size):
    if isinstance(size, bool) or not isinstance(size, int) or size < 2 or size % 2:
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


def mim_array(kit, name, w=10000, l=10000, size=2, device_dir="build/devices"):
    """Draw the array and return its Primitive; the unit must have been drawn."""
    check(kit, w, l, size)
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
    lanes = {"c1t": {}, "c2t": {}}
    for k in range(1, size + 1):
        x1 = columns[k] + mim.cx2 - strip.x1 - LANE_SPACE
        lanes["c1t"][k] = (x1 - LANE_WIDTH, x1)
        x0 = columns[k] + strip.x1 + LANE_SPACE
        lanes["c2t"][k] = (x0, x0 + LANE_WIDTH)

    cell = Cell(name)
    instances = []

    # UNITS AND DUMMIES
    letters = pattern(size)
    for r, y in enumerate(rows):
        for k, x in enumerate(columns):
            active = 1 <= r <= size and 1 <= k <= size
            if active:
                group = letters[r - 1][k - 1]
                top_net, bottom_net = NETS[group]
                label = group
            else:
                group, label = "dummy", "D"
                top_net = bottom_net = dummy_net(k, size)
            orientation = ORIENTATIONS[bottom_net]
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
    buses = {
        "c1t": Rect(lanes["c1t"][1][0], rows[-1] + reach_up + LANE_SPACE,
                    lanes["c1t"][size][1], rows[-1] + reach_up + LANE_SPACE + BUS_WIDTH),
        "c2t": Rect(lanes["c2t"][1][0], rows[0] + reach_down - LANE_SPACE - BUS_WIDTH,
                    lanes["c2t"][size][1], rows[0] + reach_down - LANE_SPACE),
    }
    for x0, x1 in lanes["c1t"].values():
        cell.add("metal4", Rect(x0, rows[1] + stub_y0, x1, buses["c1t"].y1))
    for x0, x1 in lanes["c2t"].values():
        cell.add("metal4", Rect(x0, buses["c2t"].y0, x1, rows[size] + stub_y1))

    # BOTTOM-PLATE LINES on metal2, one per column and net, every one the full height of the array
    half = LINE_WIDTH // 2
    lines = {
        "c1b": [(x + line_x - half, x + line_x + half) for x in columns[:-1]],
        "c2b": [(x + mim.cx2 - line_x - half, x + mim.cx2 - line_x + half) for x in columns[1:]],
    }
    buses["c1b"] = Rect(lines["c1b"][0][0], buses["c1t"].y1 + LANE_SPACE,
                        lines["c1b"][-1][1], buses["c1t"].y1 + LANE_SPACE + BUS_WIDTH)
    buses["c2b"] = Rect(lines["c2b"][0][0], buses["c2t"].y0 - LANE_SPACE - BUS_WIDTH,
                        lines["c2b"][-1][1], buses["c2t"].y0 - LANE_SPACE)
    for x0, x1 in lines["c1b"]:
        cell.add("metal2", Rect(x0, rows[0] + plate.y0, x1, buses["c1b"].y1))
    for x0, x1 in lines["c2b"]:
        cell.add("metal2", Rect(x0, buses["c2b"].y0, x1, rows[-1] + plate.y1))

    # BUSES AND PINS
    layers = {"c1t": "metal4", "c2t": "metal4", "c1b": "metal2", "c2b": "metal2"}
    for net in PINS:
        cell.add(layers[net], buses[net])
        cell.pin(layers[net], net, buses[net])
    groups = [Group("array", "top", ["c1t", "c2t"], ["c1b", "c2b"])]
    return Primitive(cell=cell, pins=list(PINS), instances=instances, groups=groups)
