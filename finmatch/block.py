"""Group cells placed in rows about a vertical axis, and the nets between them routed on metal3 and metal4."""

from dataclasses import dataclass, field
from math import isqrt

from finmatch.geometry import Cell, Rect, bounding, cut_array, snap_up

# Layers that the router draws on and checks, with the cuts that join them
# The cells' own via3 lands on MiM top plates only, so tracing stops below it.
LAYERS = ("metal1", "via1", "metal2", "via2", "metal3", "metal4")
CUTS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}
CHECKED = ("metal2", "metal3", "metal4")

# The block's own margins, nm
EDGE = 2000         # ports and columns past the outermost cell
JOG_MARGIN = 1000   # from a row's top to its channel's first jog
OVERSHOOT = 50      # metal3 past a via3 pad at an end, for the wider enclosure on one side
CLUSTER = 1200      # length of a strip's cut clusters


class RouteError(ValueError):
    pass


@dataclass
class Net:
    """A net's route: metal4 columns at fixed x, joined by metal3 jogs and by the cells' own metal3."""

    name: str
    columns: list               # x of each column's centre, nm
    width: int = 0              # metal4 width; 0 takes the via3 pad
    jogs: list = field(default_factory=list)    # (row, lane, x0, x1): metal3 in the channel above a row
    port: str = ""              # "", "bottom" or "column": where the block's pin is drawn
    attach: dict = field(default_factory=dict)  # cell -> column index, for a pin that must not take the nearest
    reach: str = "nearest"      # "nearest", or "all" to extend a pin out to every column


@dataclass
class Pair:
    """Two nets that must match in length and via count; a crossing pair also takes two adjacent tracks."""

    first: str
    second: str
    crossing: bool = False


@dataclass
class Placed:
    name: str
    primitive: object
    x: int
    y: int
    orientation: str
    row: int

    def box(self, rect):
        return rect.transformed(self.orientation, self.x, self.y)


@dataclass
class Access:
    """Metal of one net of a placed cell that a column can land on."""

    cell: str
    net: str
    layer: str          # metal3, or metal4 for a pin drawn on metal4
    rect: Rect


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str
    what: str


def compose(outer, inner):
    """The orientation of a shape of orientation `inner` inside a cell placed at `outer`."""
    flips = {"R0": (0, 0), "MX": (0, 1), "MY": (1, 0), "R180": (1, 1)}
    names = {value: key for key, value in flips.items()}
    a, b = flips[outer], flips[inner]
    return names[(a[0] ^ b[0], a[1] ^ b[1])]


def point(orientation, x, y):
    if orientation in ("MY", "R180"):
        x = -x
    if orientation in ("MX", "R180"):
        y = -y
    return x, y


def distance_squared(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return dx * dx + dy * dy


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def traced(cell, layer, rect):
    """Every rectangle of the cell's own metal and vias that is joined to (layer, rect), by layer, in the
    cell's drawing order, so that the block's GDS is the same from one run to the next."""
    shapes = [(name, r) for name, r in cell.rects if name in LAYERS]
    found = {(layer, rect)}
    todo = [(layer, rect)]
    while todo:
        name, current = todo.pop()
        for other_name, other in shapes:
            if (other_name, other) in found or not touches(current, other):
                continue
            joined = (other_name == name and name not in CUTS
                      or other_name in CUTS and name in CUTS[other_name]
                      or name in CUTS and other_name in CUTS[name])
            if joined and (other_name == name or current.overlaps(other)):
                found.add((other_name, other))
                todo.append((other_name, other))
    by_layer = {}
    if (layer, rect) not in shapes:
        by_layer[layer] = [rect]
    for name, r in shapes:
        if (name, r) in found and r not in by_layer.get(name, []):
            by_layer.setdefault(name, []).append(r)
    return by_layer


class Block:
    def __init__(self, kit, name, ports=(), tolerance=0):
        self.kit = kit
        self.name = name
        self.ports = list(ports)
        self.tolerance = tolerance      # length difference allowed in a matched pair, nm
        self.rows = []                  # [(entries, gap)]
        self.nets = {}
        self.pairs = []
        self.keepout = ("mim",)

    # SIZES

    @property
    def pad(self):
        return self.kit.rule("via3.size") + 2 * self.kit.rule("metal4.via3_enclosure")

    @property
    def pitch(self):
        return snap_up(self.pad + self.kit.rule("metal4.space"), 2 * self.kit.grid)

    def track(self, index):
        """Centre of metal4 track `index`; tracks 0 and -1 lie either side of the axis."""
        return (2 * index + 1) * self.pitch // 2

    # FLOORPLAN AND NETS

    def row(self, *entries, gap=2000):
        """A row above the last, `gap` nm over it. An entry is a Primitive centred on the axis, or
        (primitive, x, orientation) for a cell that is placed off the axis or turned."""
        placed = []
        for entry in entries:
            if isinstance(entry, tuple):
                primitive, x, orientation = entry
            else:
                primitive, x, orientation = entry, 0, "R0"
            placed.append((primitive, x, orientation))
        self.rows.append((placed, gap))

    def route(self, name, columns, **options):
        if name in self.nets:
            raise RouteError(f"net {name} is routed twice")
        self.nets[name] = Net(name, list(columns), **options)
        return self.nets[name]

    def side(self, first, second, index, **options):
        """Two nets of the two sides as mirror images: `first` on track -index-1, `second` on track index."""
        self.route(first, [self.track(-index - 1)], **options)
        self.route(second, [self.track(index)], **options)
        self.pairs.append(Pair(first, second))

    def crossing(self, first, second, index, **options):
        """Two nets that cross the axis in opposite directions, on tracks index and index+1."""
        self.route(first, [self.track(index)], **options)
        self.route(second, [self.track(index + 1)], **options)
        self.pairs.append(Pair(first, second, crossing=True))

    # PLACEMENT

    def place(self):
        placed, y = [], 0
        for number, (entries, gap) in enumerate(self.rows):
            boxes = []
            for primitive, x, orientation in entries:
                box = primitive.cell.extent().transformed(orientation, 0, 0)
                boxes.append(box)
            if number:
                y += gap
            bottom = y
            for (primitive, x, orientation), box in zip(entries, boxes):
                placed.append(Placed(primitive.cell.name, primitive, x, bottom - box.y0, orientation, number))
            y = bottom + max(box.height for box in boxes)
        names = [p.name for p in placed]
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise RouteError(f"cells placed twice: {', '.join(twice)}")
        for index, first in enumerate(placed):
            for second in placed[index + 1:]:
                if first.box(first.primitive.cell.extent()).overlaps(second.box(second.primitive.cell.extent())):
                    raise RouteError(f"cells {first.name} and {second.name} overlap")
        return placed

    def row_tops(self, placed):
        tops = {}
        for p in placed:
            box = p.box(p.primitive.cell.extent())
            tops[p.row] = max(tops.get(p.row, box.y1), box.y1)
        return tops

    # ACCESS

    def snapped(self, rect):
        grid = self.kit.grid
        return Rect(rect.x0 - rect.x0 % grid, rect.y0 - rect.y0 % grid, snap_up(rect.x1, grid), snap_up(rect.y1, grid))

    def at_least(self, rect, size):
        """The rectangle grown about its centre to at least `size` each way, on the grid."""
        if rect.width >= size and rect.height >= size:
            return rect
        square = Rect((rect.cx2 - size) // 2, (rect.cy2 - size) // 2, (rect.cx2 + size) // 2, (rect.cy2 + size) // 2)
        return self.snapped(rect.union(square))

    def enclosure(self, metal, cut):
        rules = self.kit.rules
        return rules.get(f"{metal}.{cut}_enclosure_end", rules.get(f"{metal}.{cut}_enclosure"))

    def stack(self, shapes, layer, rect, net, what):
        """Cuts from a metal1 or metal2 pin up to metal3; returns the metal3.

        A long pin such as a ring's side takes a metal3 strip along it, with
        cuts at its ends and in its middle only. Magic's resistance extraction
        joins every cut of a strip to every other, so a full row of cuts along
        a ring turns into thousands of resistors. Anything shorter, such as a
        resistor's head, takes one pad in its middle.
        """
        kit = self.kit
        steps = (("metal1", "via1", "metal2"), ("metal2", "via2", "metal3"))
        long = rect.width >= 4 * rect.height
        if long:
            middle = rect.cx2 // 2 - (rect.cx2 // 2) % kit.grid - CLUSTER // 2
            spots = [Rect(x, rect.y0, x + CLUSTER, rect.y1)
                     for x in sorted({rect.x0, middle, rect.x1 - CLUSTER}) if rect.x0 <= x <= rect.x1 - CLUSTER]
            spots = spots or [rect]
        else:
            x = rect.cx2 // 2 - (rect.cx2 // 2) % kit.grid
            y = rect.cy2 // 2 - (rect.cy2 // 2) % kit.grid
            spots = [Rect(x, y, x, y)]
        for lower, cut, upper in steps[("metal1", "metal2").index(layer):]:
            size = kit.rule(f"{cut}.size")
            margin = max(self.enclosure(lower, cut), self.enclosure(upper, cut))
            grown = []
            for spot in spots:
                bigger = self.at_least(spot, size + 2 * margin)
                if bigger != spot:
                    shapes.append(Shape(lower, bigger, net, what))
                for cut_rect in cut_array(bigger, size, kit.rule(f"{cut}.space"), margin):
                    shapes.append(Shape(cut, cut_rect, net, what))
                shapes.append(Shape(upper, bigger, net, what))
                grown.append(bigger)
            spots = grown
        if long:
            shapes.append(Shape("metal3", rect, net, what))
            return rect
        strip = spots[0]
        area = kit.rule("metal3.area")
        if strip.width * strip.height < area:
            strip = self.at_least(strip, snap_up(isqrt(area) + 1, 2 * kit.grid))
            shapes.append(Shape("metal3", strip, net, what))
        return strip

    def accesses(self, placed, shapes):
        """Metal that each net's columns can land on, cell by cell, and the cells' own metal by net."""
        found, own = [], []
        for p in placed:
            cell = p.primitive.cell
            keepouts = [r for name, r in cell.rects if name in self.keepout]
            margin = self.kit.rule("mim.metal3_space") if keepouts else 0
            named = set()
            for layer, net, rect in cell.pins:
                pieces = traced(cell, layer, rect)
                for name in CHECKED:
                    for r in pieces.get(name, []):
                        named.add((name, r))
                        own.append(Shape(name, p.box(r), net, p.name))
                if layer == "metal4":
                    found.append(Access(p.name, net, "metal4", p.box(rect)))
                    continue
                # a MiM's metal3 plates are not tracks
                tracks = [t for t in pieces.get("metal3", [])
                          if not any(t.overlaps(k.grow(margin)) for k in keepouts)]
                for track in tracks:
                    found.append(Access(p.name, net, "metal3", p.box(track)))
                if layer == "metal1" or layer == "metal2" and not tracks:
                    strip = self.stack(shapes, layer, p.box(rect), net, p.name)
                    found.append(Access(p.name, net, "metal3", strip))
            for name, r in cell.rects:
                if name in CHECKED and (name, r) not in named:
                    own.append(Shape(name, p.box(r), None, p.name))
            for r in keepouts:
                own.append(Shape("keepout", p.box(r), None, p.name))
        return found, own

    # ROUTING

    def build(self):
        """The block's cell and each net's route: length, via3 sites and columns."""
        placed = self.place()
        self.placed = placed
        shapes = []
        found, own = self.accesses(placed, shapes)
        nets = {}
        for access in found:
            nets.setdefault(access.net, []).append(access)
        unrouted = sorted(net for net, accesses in nets.items()
                          if net not in self.nets and (len({a.cell for a in accesses}) > 1 or net in self.ports))
        unrouted += sorted(port for port in self.ports if port not in nets)
        if unrouted:
            raise RouteError(f"nets not routed: {', '.join(unrouted)}")
        unknown = sorted(net for net in self.nets if net not in nets)
        if unknown:
            raise RouteError(f"routes for nets that no cell has: {', '.join(unknown)}")
        for port in self.ports:
            if not self.nets[port].port:
                raise RouteError(f"port {port} has no pin on its route")

        tops = self.row_tops(placed)
        floor = min(p.box(p.primitive.cell.extent()).y0 for p in placed) - EDGE
        report = {name: self.wire(net, nets[name], tops, floor, shapes) for name, net in self.nets.items()}
        self.check(shapes, own)
        self.check_pairs(report)
        return self.draw(placed, shapes, report), report

    def wire(self, net, accesses, tops, floor, shapes):
        kit, pad = self.kit, self.pad
        name, width = net.name, net.width or self.pad
        half = width // 2
        spans = [[] for _ in net.columns]
        sites = []          # (column, rect, cell)
        length = 0

        # JOGS
        for row, lane, x0, x1 in net.jogs:
            if row not in tops:
                raise RouteError(f"net {name}: a jog above row {row}, which does not exist")
            y = tops[row] + JOG_MARGIN + lane * self.pitch + pad // 2
            low, high = min(x0, x1), max(x0, x1)
            if low not in net.columns or high not in net.columns:
                raise RouteError(f"net {name}: a jog from {x0 / 1000:g} to {x1 / 1000:g} um ends at no column")
            shapes.append(Shape("metal3", Rect(low - half - OVERSHOOT, y - pad // 2, high + half + OVERSHOOT,
                                               y + pad // 2), name, "jog"))
            length += high - low
            for index, x in enumerate(net.columns):
                if x in (low, high):
                    spans[index].append((y - pad // 2, y + pad // 2))
                    sites.append((index, Rect(x - half, y - pad // 2, x + half, y + pad // 2), "jog"))

        # PINS
        for access in accesses:
            index = self.column_for(net, access)
            if index is None:
                raise RouteError(f"net {name}: the pin of {access.cell} at {self.where(access.rect)} lies under "
                                 "no column and cannot reach one")
            targets = range(len(net.columns)) if net.reach == "all" and access.layer == "metal3" else [index]
            for target in targets:
                x, y, rect = net.columns[target], access.rect.cy2 // 2, access.rect
                if access.layer == "metal4":
                    spans[target].append((y - pad // 2, y + pad // 2))
                    continue
                spans[target].append((rect.y0, rect.y1))
                if x - half < rect.x0 or x + half > rect.x1:
                    low = min(rect.x0, x - half - OVERSHOOT)
                    high = max(rect.x1, x + half + OVERSHOOT)
                    shapes.append(Shape("metal3", Rect(low, rect.y0, high, rect.y1), name,
                                        f"{access.cell} extended"))
                    length += high - low - rect.width
                sites.append((target, Rect(x - half, rect.y0, x + half, rect.y1), access.cell))

        # COLUMNS
        columns = []
        for index, x in enumerate(net.columns):
            ys = spans[index]
            if not ys:
                raise RouteError(f"net {name}: the column at {x / 1000:g} um reaches no pin and no jog")
            low, high = min(y0 for y0, _ in ys), max(y1 for _, y1 in ys)
            if net.port == "bottom" and index == 0:
                low = min(low, floor)
            columns.append(Rect(x - half, low, x + half, high))
            shapes.append(Shape("metal4", columns[-1], name, "column"))
            length += high - low

        # VIA3
        landed = []
        for index, site, cell in sites:
            cuts = cut_array(site, kit.rule("via3.size"), kit.rule("via3.space"), kit.rule("metal4.via3_enclosure"))
            if not cuts:
                raise RouteError(f"net {name}: no via3 fits where its column crosses its metal3 at "
                                 f"{self.where(site)}")
            shapes.extend(Shape("via3", cut, name, "via") for cut in cuts)
            landed.append((cell, index, site.cy2 // 2, len(cuts)))
        return {"length": length, "vias": len(sites), "columns": columns, "sites": landed, "width": width,
                "port": net.port}

    def column_for(self, net, access):
        if access.cell in net.attach:
            return net.attach[access.cell]
        half = (net.width or self.pad) // 2
        rect = access.rect
        inside = [i for i, x in enumerate(net.columns) if rect.x0 + half <= x <= rect.x1 - half]
        if inside:
            return inside[0]
        if access.layer == "metal4":
            return None
        return min(range(len(net.columns)), key=lambda i: abs(net.columns[i] - rect.cx2 // 2))

    # CHECKS

    def check(self, shapes, own):
        """Metal of two nets closer than the kit's space, and metal over a keepout, fail by name."""
        kit = self.kit
        drawn = [s for s in shapes if s.layer in CHECKED]
        for index, first in enumerate(drawn):
            space = kit.rule(f"{first.layer}.space")
            for second in drawn[index + 1:]:
                if second.layer == first.layer and second.net != first.net \
                        and distance_squared(first.rect, second.rect) < space * space:
                    raise RouteError(f"nets {first.net} and {second.net} on one track: {first.layer} "
                                     f"{self.where(first.rect)} ({first.what}) and {self.where(second.rect)} "
                                     f"({second.what})")
            for other in own:
                if other.layer == "keepout":
                    if first.layer in ("metal3", "metal4") and self.over_keepout(first, other):
                        raise RouteError(f"net {first.net}: {first.layer} {self.where(first.rect)} runs over "
                                         f"the MiM array of {other.what}")
                    continue
                if other.layer != first.layer or other.net == first.net:
                    continue
                if distance_squared(first.rect, other.rect) < space * space:
                    owner = f"net {other.net}" if other.net else "metal of no pin"
                    raise RouteError(f"net {first.net}: {first.layer} {self.where(first.rect)} ({first.what}) "
                                     f"comes too near {owner} in {other.what} at {self.where(other.rect)}")

    def over_keepout(self, shape, keepout):
        margin = self.kit.rule("mim.metal3_space") if shape.layer == "metal3" else 0
        return shape.rect.overlaps(keepout.rect.grow(margin))

    @staticmethod
    def where(rect):
        return f"({rect.x0 / 1000:g}, {rect.y0 / 1000:g}) to ({rect.x1 / 1000:g}, {rect.y1 / 1000:g}) um"

    def check_pairs(self, report):
        for pair in self.pairs:
            first, second = report[pair.first], report[pair.second]
            if first["vias"] != second["vias"]:
                raise RouteError(f"pair {pair.first} and {pair.second}: {first['vias']} and {second['vias']} "
                                 "via3 sites")
            if abs(first["length"] - second["length"]) > self.tolerance:
                raise RouteError(f"pair {pair.first} and {pair.second}: lengths {first['length'] / 1000:g} and "
                                 f"{second['length'] / 1000:g} um differ by more than "
                                 f"{self.tolerance / 1000:g} um")
            if pair.crossing:
                a = self.nets[pair.first].columns
                b = self.nets[pair.second].columns
                if len(a) != 1 or len(b) != 1 or abs(a[0] - b[0]) != self.pitch:
                    raise RouteError(f"crossing pair {pair.first} and {pair.second} is not on two adjacent tracks")
                between = [n for n, net in self.nets.items() if n not in (pair.first, pair.second)
                           and any(min(a[0], b[0]) < x < max(a[0], b[0]) for x in net.columns)]
                if between:
                    raise RouteError(f"crossing pair {pair.first} and {pair.second} has {', '.join(between)} "
                                     "between its tracks")

    # DRAWING

    def draw(self, placed, shapes, report):
        cell = Cell(self.name)
        for p in placed:
            inner = p.primitive.cell
            for layer, rect in inner.rects:
                cell.add(layer, p.box(rect))
            for device, x, y, orientation in inner.refs:
                dx, dy = point(p.orientation, x, y)
                cell.place(device, p.x + dx, p.y + dy, compose(p.orientation, orientation))
            for layer, text, rect in inner.pins:
                cell.label(layer, text, p.box(rect))
        for shape in shapes:
            cell.add(shape.layer, shape.rect)
        for name, net in self.nets.items():
            column = report[name]["columns"][0]
            if net.port == "bottom":
                pin = Rect(column.x0, column.y0, column.x1, column.y0 + column.width)
                cell.pin("metal4", name, pin)
            elif net.port == "column":
                cell.pin("metal4", name, column)
            else:
                cell.label("metal4", name, column)
        return cell


def port_resistance(kit, report, net, cell):
    """Ohms of metal4 from a net's pin at the bottom of its column up to where it lands on `cell`."""
    route = report[net]
    if route["port"] != "bottom":
        raise RouteError(f"net {net} has no pin at the bottom of its column")
    column = route["columns"][0]
    heights = [y for name, index, y, _ in route["sites"] if name == cell and index == 0]
    if not heights:
        raise RouteError(f"net {net} does not land on {cell} from its first column")
    pin = column.y0 + column.width // 2
    return kit.rule("metal4.sheet") / 1000 * (min(heights) - pin) / column.width


def report_lines(report):
    lines = [f"{'net':<8} {'length um':>10} {'via3 sites':>11}"]
    for name in sorted(report):
        lines.append(f"{name:<8} {report[name]['length'] / 1000:>10.1f} {report[name]['vias']:>11}")
    return lines
