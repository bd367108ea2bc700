"""The library's own layout rules on a written GDS: centroid, dummies and guard ring."""

import argparse
import glob
import os
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from finmatch import rulefile
from finmatch.kit import KitError, get_kit
from finmatch.rulefile import RuleError

# Terminals of each traced kind by the names that a rule file uses, and the
# terminals along which a series chain runs
TERMINALS = {
    "nmos": {"g": ("G",), "sd": ("S", "D")},
    "pmos": {"g": ("G",), "sd": ("S", "D")},
    "res": {"end": ("A", "B")},
    "cap": {"top": ("A",), "bottom": ("B",)},
}
CHAINS = {"nmos": ("S", "D"), "pmos": ("S", "D"), "res": ("A", "B"), "cap": ()}
SHORTED = {"nmos": "source and drain", "pmos": "source and drain", "res": "heads"}
WORDS = {
    "nmos": {"G": "gate", "S": "diffusion", "D": "diffusion"},
    "pmos": {"G": "gate", "S": "diffusion", "D": "diffusion"},
    "res": {"A": "head", "B": "head"},
    "cap": {"A": "top plate", "B": "bottom plate"},
}

# Tap kinds, and the ring that guards each kind of device. A MiM array has no
# junction to guard: its ring is its ring of dummy units.
TAPS = {
    "p": "P+ in the substrate",
    "n": "N+ in an N-well",
    "p_in_well": "P+ in an N-well",
    "n_in_substrate": "N+ in the substrate",
}
RING_FOR = {"nmos": "p", "pmos": "n", "res": "p"}

# Tap of the right kind this near a group without enclosing it is reported
# as an open ring rather than a missing one
OPEN_REACH = 5000       # nm


@dataclass
class Device:
    kind: str
    nets: dict          # terminal -> net; a net with no label keeps KLayout's $ name
    box: db.Box
    moments: tuple      # twice the body's area, and its first moments in x and y times six
    extent: db.Box = None   # the body with its terminals' diffusion, heads or plates


def moments(polygon):
    """Twice the area and six times the first moments of a polygon, from its outline (shoelace)."""
    total = [0, 0, 0]
    loops = [list(polygon.each_point_hull())]
    loops += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    sign = 0
    for loop in loops:
        area2 = sx = sy = 0
        for a, b in zip(loop, loop[1:] + loop[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            sx += (a.x + b.x) * cross
            sy += (a.y + b.y) * cross
        sign = sign or (1 if area2 > 0 else -1)
        total = [total[0] + sign * area2, total[1] + sign * sx, total[2] + sign * sy]
    return tuple(total)


def body_moments(region):
    total = (0, 0, 0)
    for polygon in region.each_merged():
        total = tuple(t + m for t, m in zip(total, moments(polygon)))
    return total


class Trace:
    """The devices and nets of one GDS, flattened and traced on the kit's layers."""

    def __init__(self, kit, path):
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        if abs(layout.dbu - 0.001) > 1e-12:
            raise RuleError(f"{path}: database unit is {layout.dbu} um, not 1 nm")
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, not one")
        top = layout.cell(tops[0])
        self.cell = top.name
        top.flatten(-1, True)
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        trace = kit.trace
        if not trace:
            raise RuleError(f"kit {kit.name} has no layers for the layout rules")

        drawn = {}

        def layer(name):
            if name not in drawn:
                info = kit.layer(name)
                drawn[name] = l2n.make_polygon_layer(layout.layer(info.number, info.datatype), name)
            return drawn[name]

        def derived(region, name):
            l2n.register(region, name)
            return region

        # DEVICE LAYERS
        well, diff, tap, poly = (layer(trace[role]) for role in ("well", "diff", "tap", "poly"))
        n_implant, p_implant = layer(trace["implants"]["n"]), layer(trace["implants"]["p"])
        marker = layer(trace["resistor"])
        cap_top, cap_bottom = (layer(name) for name in trace["cap"])
        wire = derived(poly - marker, "poly_wire")
        gate = poly & diff
        gates = {
            "nmos": derived(gate & n_implant - well, "n_gate"),
            "pmos": derived(gate & p_implant & well, "p_gate"),
        }
        self.stray_gates = gate - gates["nmos"] - gates["pmos"]
        sd = diff - poly
        sds = {
            "nmos": derived(sd & n_implant - well, "n_sd"),
            "pmos": derived(sd & p_implant & well, "p_sd"),
        }
        self.taps = {
            "p": derived(tap & p_implant - well, "p_tap"),
            "n": derived(tap & n_implant & well, "n_tap"),
            "p_in_well": derived(tap & p_implant & well, "p_tap_in_well"),
            "n_in_substrate": derived(tap & n_implant - well, "n_tap_in_substrate"),
        }
        resistor_body = derived(poly & marker, "resistor_body")

        for kind in ("nmos", "pmos"):
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()),
                                {"SD": sds[kind], "G": gates[kind], "P": wire})
        l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": resistor_body, "C": wire})
        l2n.extract_devices(db.DeviceExtractorCapacitor("CAP", 1.0), {"P1": cap_top, "P2": cap_bottom})

        # CONNECTIVITY, each cut on the first of its lower layers under it
        stand_ins = {trace["diff"]: list(sds.values()), trace["tap"]: list(self.taps.values()),
                     trace["poly"]: [wire]}
        for cut_name, lowers, upper in trace["cuts"]:
            rest = layer(cut_name)
            top_layer = layer(upper)
            l2n.connect(top_layer)
            for lower in lowers:
                regions = stand_ins.get(lower, [layer(lower)])
                under = regions[0].dup()
                for region in regions[1:]:
                    under += region
                part = derived(rest & under, f"{cut_name}_{lower}")
                rest = rest - under
                l2n.connect(part)
                l2n.connect(part, top_layer)
                for region in regions:
                    l2n.connect(region)
                    l2n.connect(part, region)

        # N+ tap reaches its N-well and P+ tap the substrate, so a tap joins a
        # net to the body of every device around it
        self.well = well
        l2n.connect(well)
        l2n.connect(self.taps["n"], well)
        l2n.connect_global(self.taps["p"], "substrate")
        for name, region in drawn.items():
            info = kit.layer(name)
            # a block names its inner nets with plain labels, which make no port
            for purpose, suffix in ((info.pin, "pin"), (info.label, "label")):
                if purpose >= 0:
                    text = l2n.make_text_layer(layout.layer(info.number, purpose), f"{name}_{suffix}")
                    l2n.connect(region, text)
        l2n.extract_netlist()

        # DEVICES AND LABELS
        circuit = l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise RuleError(f"{path}: no circuit traced for {top.name}")
        self.labels, self.shorts, self.opens = {}, [], []
        for net in circuit.each_net():
            names = [name for name in net.name.split(",") if name] if net.name else []
            if len(names) > 1:
                self.shorts.append(names)
            for name in names:
                if name in self.labels and name not in self.opens:
                    self.opens.append(name)
                self.labels[name] = net.expanded_name()
        self.devices = []
        for device in circuit.each_device():
            kind = device.device_class().name.lower()
            nets, shapes = {}, {}
            for definition in device.device_class().terminal_definitions():
                net = device.net_for_terminal(definition.id())
                nets[definition.name] = net.expanded_name() if net else "$"
                shapes[definition.name] = db.Region()
                for region in l2n.shapes_of_terminal(device.terminal_ref(definition.id())).values():
                    shapes[definition.name] += region
            if kind == "res":
                body = resistor_body.interacting(shapes["A"]).interacting(shapes["B"])
            elif kind == "cap":
                body = shapes["A"].merged()
            else:
                body = shapes["G"] & gates[kind]
            if body.is_empty():
                raise RuleError(f"{path}: no body found for a {kind} device at {device.trans}")
            extent = body.bbox()
            for region in shapes.values():
                extent += region.bbox()
            self.devices.append(Device(kind, nets, body.bbox(), body_moments(body), extent))

        # devices by the nets of their chain terminals, for following series chains
        self.chained = {}
        for device in self.devices:
            for net in {device.nets[t] for t in CHAINS[device.kind]}:
                self.chained.setdefault(net, []).append(device)

    def labelled(self, net):
        return not net.startswith("$")

    def net(self, label, what):
        if label not in self.labels:
            raise RuleError(f"{what} names net {label}, which is not in the layout")
        return self.labels[label]

    def _probe(self, region, point):
        net = self.l2n.probe_net(region, point)
        return net.expanded_name() if net is not None else "$"

    def ring_net(self, kind, polygon):
        piece = next(iter(db.Region(polygon).decompose_convex_to_region().each()))
        return self._probe(self.taps[kind], piece.bbox().center())

    def well_net(self, device):
        return self._probe(self.well, device.box.center())


# MEMBERS OF A GROUP

def within(devices, group):
    if not group.box:
        return devices
    box = db.Box(*group.box)
    return [d for d in devices if box.contains(d.box.p1) and box.contains(d.box.p2)]


def members(trace, group):
    """Each member net's devices, following series chains and keeping `only`."""
    found = {}
    only = {terminal: trace.net(label, f"group {group.name}") for terminal, label in group.only.items()}
    for label in group.rails:
        trace.net(label, f"group {group.name}: rails")
    for label in group.members:
        net = trace.net(label, f"group {group.name}")
        chosen = [d for d in within(trace.devices, group)
                  if any(d.nets.get(t) == net for t in TERMINALS[d.kind].get(group.split, ()))]
        if group.follow:
            taken = {id(d) for d in chosen}
            queue = list(chosen)
            while queue:
                device = queue.pop()
                for terminal in CHAINS[device.kind]:
                    inner = device.nets[terminal]
                    if trace.labelled(inner):
                        continue
                    for other in trace.chained.get(inner, []):
                        if id(other) not in taken:
                            taken.add(id(other))
                            chosen.append(other)
                            queue.append(other)
        for terminal, net_only in only.items():
            chosen = [d for d in chosen
                      if any(d.nets.get(t) == net_only for t in TERMINALS[d.kind].get(terminal, ()))]
        if not chosen:
            raise RuleError(f"group {group.name} finds no device for member {label}")
        found[label] = chosen
    kinds = {d.kind for chosen in found.values() for d in chosen}
    if len(kinds) > 1:
        raise RuleError(f"group {group.name} mixes devices of kinds {', '.join(sorted(kinds))}")
    return found, kinds.pop()


def switched_off(trace, group, found, kind):
    """The members without their MOS devices gated by a rail. Such a device never conducts, so it is a
    dummy that its diffusion put into a member, and it is left to the dummy rule."""
    if kind not in ("nmos", "pmos"):
        return found
    rails = {trace.labels[label] for label in group.rails}
    kept = {}
    for label, devices in found.items():
        kept[label] = [d for d in devices if d.nets["G"] not in rails]
        if not kept[label]:
            raise RuleError(f"group {group.name}: every device of member {label} has its gate on a rail")
    return kept


def _nm(value):
    return f"{float(value):.6g}"


def centroid(group, found):
    """The members' area-weighted centroids must coincide exactly; compared as integers."""
    messages = []
    sums = {label: tuple(sum(d.moments[i] for d in devices) for i in range(3))
            for label, devices in found.items()}
    labels = list(found)
    first = sums[labels[0]]
    for label in labels[1:]:
        other = sums[label]
        for axis, i in (("x", 1), ("y", 2)):
            if first[i] * other[0] != other[i] * first[0]:
                difference = abs(Fraction(other[i], 3 * other[0]) - Fraction(first[i], 3 * first[0]))
                messages.append(f"centroid of {labels[0]} and {label} differ by {_nm(difference)} nm in {axis} "
                                f"(group {group.name})")
    counts = {}
    for devices in found.values():
        for key in {id(device) for device in devices}:
            counts[key] = counts.get(key, 0) + 1
    shared = sum(count > 1 for count in counts.values())
    if shared:
        messages.append(f"{shared} devices belong to more than one member of group {group.name}")
    return messages


def shorted(group, found):
    """Member devices whose chain terminals all sit on one net carry nothing."""
    messages = []
    for label, devices in found.items():
        count = sum(1 for d in devices if CHAINS[d.kind] and len({d.nets[t] for t in CHAINS[d.kind]}) == 1)
        if count:
            kind = devices[0].kind
            messages.append(f"{count} of the {len(devices)} devices of member {label} in group {group.name} "
                            f"have their {SHORTED[kind]} on one net")
    return messages


def areas(group, found):
    """The members' areas must stand exactly in the group's ratio, equal when it gives none."""
    messages = []
    ratio = group.ratio or [1] * len(group.members)
    twice = [sum(d.moments[0] for d in found[label]) for label in group.members]
    for i in range(1, len(twice)):
        if twice[0] * ratio[i] != twice[i] * ratio[0]:
            messages.append(f"areas of {group.members[0]} and {group.members[i]} are "
                            f"{_nm(Fraction(twice[0], 2000000))} and {_nm(Fraction(twice[i], 2000000))} um2, "
                            f"not {ratio[0]} to {ratio[i]} (group {group.name})")
    return messages


# DUMMIES

def _lines(devices, along):
    """Devices in rows (along x) or columns (along y): clusters that overlap across."""
    low, high = ("bottom", "top") if along == "x" else ("left", "right")
    ordered = sorted(devices, key=lambda d: getattr(d.box, low))
    lines = []
    for device in ordered:
        if lines and getattr(device.box, low) < lines[-1][1]:
            lines[-1][0].append(device)
            lines[-1][1] = max(lines[-1][1], getattr(device.box, high))
        else:
            lines.append([[device], getattr(device.box, high)])
    return [line for line, _ in lines]


def _span(box, along):
    return (box.left, box.right) if along == "x" else (box.bottom, box.top)


def _across(box, along):
    return (box.bottom, box.top) if along == "x" else (box.left, box.right)


def _units(line, along):
    """Spans of one row's members whose extents touch or overlap, such as the fingers of one unit."""
    units = []
    for low, high in sorted(_span(d.extent or d.box, along) for d in line):
        if units and low <= units[-1][1]:
            units[-1][1] = max(units[-1][1], high)
        else:
            units.append([low, high])
    return units


def _ties(trace, rails, owners, kind, dummy, where):
    messages = []
    for terminal, net in sorted(dummy.nets.items()):
        word = WORDS[kind][terminal]
        if net in rails:
            continue
        if len(owners.get(net, ())) == 1:
            message = f"dummy at the {where} is tied to net {net} of member {min(owners[net])} by its {word}"
        elif trace.labelled(net):
            message = f"dummy at the {where} is tied to signal net {net} by its {word}"
        else:
            message = f"dummy at the {where} has its {word} on no rail"
        if message not in messages:
            messages.append(message)
    nets = sorted(set(dummy.nets.values()))
    if not messages and len(nets) > 1:
        messages.append(f"dummy at the {where} joins rails {' and '.join(nets)}")
    return messages


def dummies(trace, group, found, kind):
    """Evenly spaced units in every row, and a dummy on one rail at each end, no farther out than the
    units are from each other. A MiM array is judged along its columns and at its corners too."""
    messages, ends = [], []
    rails = {trace.labels[label] for label in group.rails}
    matched = [d for devices in found.values() for d in devices]
    inside = {id(d) for d in matched}
    owners = {}
    for label, devices in found.items():
        for device in devices:
            for net in device.nets.values():
                owners.setdefault(net, set()).add(label)
    others = [d for d in within(trace.devices, group) if d.kind == kind and id(d) not in inside]
    reaches = {}
    for along in ("x", "y") if kind == "cap" else ("x",):
        lines = []
        for line in _lines(matched, along):
            low = min(_across(d.box, along)[0] for d in line)
            high = max(_across(d.box, along)[1] for d in line)
            middle = _nm(Fraction(low + high, 2000))
            name = f"row at y = {middle} um" if along == "x" else f"column at x = {middle} um"
            units = _units(line, along)
            gaps = [b[0] - a[1] for a, b in zip(units, units[1:])]
            if gaps and min(gaps) != max(gaps):
                messages.append(f"the units of the {name} of group {group.name} are not evenly spaced, "
                                f"gaps of {min(gaps)} to {max(gaps)} nm")
            lines.append((low, high, name, units, gaps))
        spacing = [max(gaps) for _, _, _, _, gaps in lines if gaps]
        if not spacing:
            messages.append(f"no {'row' if along == 'x' else 'column'} of group {group.name} holds two units, "
                            f"so its dummies cannot be judged")
            return messages, ends
        reaches[along] = max(spacing)
        for low, high, name, units, gaps in lines:
            reach = max(gaps) if gaps else reaches[along]
            beside = [d for d in others
                      if _across(d.box, along)[0] < high and low < _across(d.box, along)[1]]
            for sign in (-1, 1):
                side = {"x": {-1: "left", 1: "right"}, "y": {-1: "bottom", 1: "top"}}[along][sign]
                where = f"{side} end of the {name} of group {group.name}"
                if sign < 0:
                    edge = units[0][0]
                    candidates = [(edge - _span(d.extent or d.box, along)[1], d) for d in beside
                                  if _span(d.extent or d.box, along)[1] <= edge]
                else:
                    edge = units[-1][1]
                    candidates = [(_span(d.extent or d.box, along)[0] - edge, d) for d in beside
                                  if _span(d.extent or d.box, along)[0] >= edge]
                if not candidates:
                    messages.append(f"no dummy at the {where}")
                    continue
                gap, dummy = min(candidates, key=lambda c: c[0])
                cover = min(high, _across(dummy.box, along)[1]) - max(low, _across(dummy.box, along)[0])
                if 2 * cover < high - low:
                    messages.append(f"the nearest device at the {where} covers {cover} nm of its {high - low} nm across")
                    continue
                if gap > reach:
                    messages.append(f"the nearest device at the {where} is {_nm(gap - reach)} nm farther out "
                                    f"than the units are from each other")
                    continue
                ends.append(dummy)
                messages += _ties(trace, rails, owners, kind, dummy, where)

    # CORNERS OF A MIM ARRAY
    if kind == "cap":
        box = db.Box()
        for device in matched:
            box += device.box
        for name, sx, sy in (("lower left", -1, -1), ("lower right", 1, -1),
                             ("upper left", -1, 1), ("upper right", 1, 1)):
            corner_x = box.left if sx < 0 else box.right
            corner_y = box.bottom if sy < 0 else box.top
            near = [d for d in others
                    if 0 <= sx * ((d.box.left if sx > 0 else d.box.right) - corner_x) <= reaches["x"]
                    and 0 <= sy * ((d.box.bottom if sy > 0 else d.box.top) - corner_y) <= reaches["y"]]
            where = f"{name} corner of group {group.name}"
            if not near:
                messages.append(f"no dummy at the {where}")
                continue
            ends.append(near[0])
            messages += _ties(trace, rails, owners, kind, near[0], where)
    return messages, ends


# GUARD RING

def ring(trace, group, kind, devices):
    """The group must lie within one closed tap ring of the kind that guards it, clear of the tap, and
    the ring must be on a rail and, around PMOS, in the devices' own N-well."""
    if kind not in RING_FOR:
        return []
    want = RING_FOR[kind]
    extent = db.Region()
    for device in devices:
        extent.insert(device.extent or device.box)
    enclosing = []
    for tap_kind, region in trace.taps.items():
        # merged with minimum coherence, so tap pieces that meet only at a corner stay apart
        # and a ring closed through that corner has no hole
        for polygon in region.merged(True, 0).each():
            if not polygon.holes():
                continue
            # the area the ring closes around, so a bar across it still counts
            within = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
            if (extent - within).is_empty():
                enclosing.append((tap_kind, polygon))
    right = [polygon for tap_kind, polygon in enclosing if tap_kind == want]
    if right:
        rails = {trace.labels[label] for label in group.rails}
        nets = [trace.ring_net(want, polygon) for polygon in right]
        on_rail = [net for net in nets if net in rails]
        if not on_rail:
            return [f"guard ring of group {group.name} is on net {nets[0]}, which is no rail"]
        if kind == "pmos":
            apart = sum(1 for device in devices if trace.well_net(device) not in on_rail)
            if apart:
                return [f"{apart} of the {len(devices)} devices of group {group.name} "
                        f"sit in an N-well that is not its ring's"]
        return []
    if enclosing:
        return [f"guard ring of group {group.name} is {TAPS[enclosing[0][0]]}, "
                f"where {kind.upper()} needs {TAPS[want]}"]
    if not trace.taps[want].interacting(extent.sized(OPEN_REACH)).is_empty():
        return [f"guard ring around group {group.name} is not closed"]
    return [f"guard ring missing around group {group.name}"]


# ONE CELL AND A FOLDER OF CELLS

def check(gds_path, rules_path):
    """Every rule on one cell; returns the violations. A cell that cannot be judged raises RuleError."""
    cell, kit_name, groups, guarded = rulefile.read(rules_path)
    try:
        kit = get_kit(kit_name)
    except KitError as error:
        raise RuleError(f"rule file {rules_path}: {error}") from None
    trace = Trace(kit, gds_path)
    if trace.cell != cell:
        raise RuleError(f"rule file {rules_path} is for cell {cell}, the layout's top cell is {trace.cell}")
    messages = [f"nets {' and '.join(names)} are shorted" for names in trace.shorts]
    messages += [f"label {name} stands on pieces of metal that are not joined" for name in trace.opens]
    if not trace.stray_gates.is_empty():
        box = trace.stray_gates.bbox()
        messages.append(f"poly crosses diffusion that is neither NMOS nor PMOS near "
                        f"({_nm(Fraction(box.center().x, 1000))}, {_nm(Fraction(box.center().y, 1000))}) um")
    for group in groups:
        found, kind = members(trace, group)
        found = switched_off(trace, group, found, kind)
        messages += centroid(group, found) + areas(group, found) + shorted(group, found)
        dummy_messages, ends = dummies(trace, group, found, kind)
        messages += dummy_messages
        messages += ring(trace, group, kind, [d for chosen in found.values() for d in chosen] + ends)
    for group in guarded:
        found, kind = members(trace, group)
        messages += shorted(group, found)
        messages += ring(trace, group, kind, [d for chosen in found.values() for d in chosen])
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the library's layout rules on every built layout.")
    parser.add_argument("folder", nargs="?", default="build/gds")
    args = parser.parse_args(argv)

    layouts = sorted(glob.glob(os.path.join(args.folder, "*.gds")))
    if not layouts:
        print(f"rules: no layout in {args.folder}")
        return 1
    failed = 0
    for path in layouts:
        cell = os.path.basename(path)[:-4]
        try:
            messages = check(path, os.path.join(args.folder, f"{cell}.rules.json"))
        except RuleError as error:
            messages = [str(error)]
        for message in messages:
            print(f"{cell}: {message}")
        failed += bool(messages)
    for path in sorted(glob.glob(os.path.join(args.folder, "*.rules.json"))):
        if not os.path.exists(path[:-len(".rules.json")] + ".gds"):
            print(f"{os.path.basename(path)}: a rule file with no layout")
            failed += 1
    print(f"rules: {len(layouts)} layouts, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
