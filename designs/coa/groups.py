"""The COA's matched groups as data, and their cells `coa_<group>` built with the library's primitives."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]

import topology  # noqa: E402
from schematic import read_sizes  # noqa: E402

from finmatch import device, gds, rulefile, schematic  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402
from finmatch.primitives import array, mim, pair, renamed, resistor  # noqa: E402

# terminal of each kind that the ring and dummies tie to: body, resistor substrate, bottom plate
BULK = {"nmos": 3, "pmos": 3, "res": 2, "res_p": 2, "cap": 1}

# GROUPS
# Each group: the primitive that draws it, its devices from topology.py and
# the layout's own choices. An array's unit is `fingers` fingers of the size
# table's width and length, so every device takes fingers / unit units.
# Devices whose ratio sets a row are matched across the two sides in one
# common centroid.
GROUPS = {
    # input current buffer; M1's sources are the inputs
    "input": ("pair", ["m1p", "m1n"], {"sources": "separate"}),
    "copies": ("array", ["m2p", "m2n", "mcdp", "mcdn", "mcxp", "mcxn"], {"fingers": 1, "rows": 4}),
    "ib": ("array", ["mibp", "mibn"], {"fingers": 2, "rows": 4}),
    "ibc": ("array", ["mibcp", "mibcn"], {"fingers": 2, "rows": 2}),

    # signal copies' PMOS mirrors and the copies' cascodes
    "pmirror": ("array", ["mpdp", "mpmp", "mpdn", "mpmn"], {"fingers": 1, "rows": 4}),
    "pmirrorc": ("array", ["mpdcp", "mpmcp", "mpdcn", "mpmcn"], {"fingers": 1, "rows": 4}),
    "copyc": ("array", ["mcdcp", "mcxcp", "mcdcn", "mcxcn"], {"fingers": 1, "rows": 4}),

    # common-mode loop at A and B; the sinks mirror mem, which takes the centre
    "cmsource": ("array", ["mcfp", "mcfn"], {"fingers": 1, "rows": 1}),
    "cmsourcec": ("array", ["mcfcp", "mcfcn"], {"fingers": 1, "rows": 1}),
    "cmsink": ("array", ["mem", "mcsp", "mcsn"], {"fingers": 1, "rows": 1}),
    "cmsinkc": ("array", ["mcscp", "mcscn"], {"fingers": 1, "rows": 1}),
    "cmin": ("array", ["mea", "meb"], {"fingers": 2, "rows": 2}),

    # gain stage, its tail and the fold
    "gain": ("pair", ["m15", "m16"], {"sources": "merged"}),
    "tailc": ("array", ["mt2"], {"fingers": 2, "rows": 1}),
    "auxin": ("array", ["mta", "mtb"], {"fingers": 2, "rows": 2}),
    "foldsource": ("array", ["mfsp", "mfsn"], {"fingers": 2, "rows": 2}),
    "fold": ("array", ["mfcp", "mfcn"], {"fingers": 2, "rows": 1}),

    # output mirrors, both sides in one centroid each
    "outn": ("array", ["mndp", "monp", "mocp", "mndn", "monn", "mocn"], {"fingers": 2, "rows": 2}),
    "outp": ("array", ["mqdp", "mopp", "mqdn", "mopn"], {"fingers": 2, "rows": 2}),

    # bias: the reference diode with every NMOS that mirrors it, the PMOS
    # sources of the bias and the amplifiers' tails, and the cascode diodes
    "nbias": ("array", ["mbn", "mt1", "mbp", "mbc"], {"fingers": 2, "rows": 2}),
    "pbias": ("array", ["mpr", "mgs", "mrs", "met", "mtt"], {"fingers": 1, "rows": 2}),
    "pcas": ("array", ["mprc", "mcp"], {"fingers": 2, "rows": 1}),
    "biascg": ("array", ["mgd"], {"fingers": 2, "rows": 1}),

    # One-finger diodes cannot share a centroid with anything, so the
    # amplifiers' loads stand side by side in one ring.
    "loads": ("array", ["mel", "mtl", "mtm"], {"fingers": 1, "rows": 1, "centroid": False}),

    # passives
    "rz": ("string", ["rzp", "rzn"], {}),
    "rbias": ("row", ["rcp", "rgd", "rrt", "rrc"], {"upper": {"rcp": "vdd", "rgd": "gr", "rrt": "rm", "rrc": "rm"}}),
    "cc": ("mim", ["ccp", "ccn"], {}),
    "ct": ("mim", ["ct"], {}),
}


@dataclass
class Group:
    name: str
    primitive: str
    devices: list       # topology.Device
    size: dict          # the devices' one entry of the size table
    options: dict

    @property
    def cell(self):
        return f"coa_{self.name}"

    @property
    def kind(self):
        return self.devices[0].kind

    @property
    def bulk(self):
        return self.devices[0].nets[BULK[self.kind]]


def coverage(groups=GROUPS, table=None):
    """Devices of the topology in no group and in more than one, and names that are no device."""
    table = table if table is not None else topology.devices()
    names = [d.name for d in table]
    seen = {}
    for group, (_, members, _) in groups.items():
        for member in members:
            seen.setdefault(member, []).append(group)
    missing = [name for name in names if name not in seen]
    twice = {name: found for name, found in seen.items() if len(found) > 1}
    unknown = [name for name in seen if name not in names]
    return missing, twice, unknown


def resolve(sizes, groups=GROUPS):
    """Every group with its devices and their one size; anything the primitives cannot draw raises."""
    missing, twice, unknown = coverage(groups)
    problems = []
    if missing:
        problems.append(f"in no group: {', '.join(missing)}")
    if twice:
        problems.append("in two groups: " + ", ".join(f"{n} ({' and '.join(g)})" for n, g in twice.items()))
    if unknown:
        problems.append(f"not in the topology: {', '.join(unknown)}")
    if problems:
        raise ValueError("; ".join(problems))
    table = {d.name: d for d in topology.devices()}
    resolved = []
    for name, (primitive, members, options) in groups.items():
        chosen = [table[member] for member in members]
        keys = {sizes[d.size]["kind"]: None for d in chosen}
        free = ("fingers", "units", "segments") + (("l",) if primitive == "row" else ())
        drawn = {tuple(sorted((k, v) for k, v in sizes[d.size].items() if k not in free)) for d in chosen}
        if len(drawn) > 1 or len(keys) > 1:
            raise ValueError(f"group {name}: {', '.join(members)} are not all of one kind, width and length")
        group = Group(name, primitive, chosen, sizes[chosen[0].size], options)
        if len({d.nets[BULK[group.kind]] for d in chosen}) > 1:
            raise ValueError(f"group {name}: {', '.join(members)} are not on one bulk net")
        resolved.append(group)
    return resolved


# DRAWING, one function a primitive: the device requests and the renamed cell

def _units(group, device_size, unit):
    fingers = device_size["fingers"]
    if fingers % unit:
        raise ValueError(f"group {group.name}: {fingers} fingers are no whole number of {unit}-finger units")
    return fingers // unit


def _array(kit, group, sizes, device_dir):
    size, options = group.size, group.options
    members = [array.Member(d.name, _units(group, sizes[d.size], options["fingers"]), d.nets[0], d.nets[1], d.nets[2])
               for d in group.devices]
    params = dict(kind=group.kind, w=size["w"], l=size["l"], fingers=options["fingers"])
    if device_dir is None:
        return array.requests(kit, **params)
    return array.common_centroid_array(kit, group.cell, members=members, rows=options["rows"], bulk=group.bulk,
                                       centroid=options.get("centroid", True), device_dir=device_dir, **params)


def _pair(kit, group, sizes, device_dir):
    size = group.size
    first, second = group.devices
    params = dict(kind=group.kind, w=size["w"], l=size["l"], fingers=2)
    if device_dir is None:
        return pair.requests(kit, **params)
    units = _units(group, size, 2)
    sources = group.options["sources"]
    drawn = pair.common_centroid_pair(kit, group.cell, units=units, sources=sources, device_dir=device_dir, **params)
    nets = {"da": first.nets[0], "db": second.nets[0], "b": group.bulk}
    if sources == "merged":
        nets.update(ga=first.nets[1], gb=second.nets[1], s=first.nets[2])
    else:
        nets.update(sa=first.nets[2], sb=second.nets[2], g=first.nets[1])
    return renamed(drawn, nets)


def _string(kit, group, sizes, device_dir):
    size = group.size
    first, second = group.devices
    if device_dir is None:
        return resistor.requests(kit, size["w"], size["l"], 2 * size["segments"], size["kind"])
    drawn = resistor.resistor_string(kit, group.cell, w=size["w"], l=size["l"], segments=2 * size["segments"],
                                     device_dir=device_dir, kind=size["kind"])
    return renamed(drawn, {"r1a": first.nets[0], "r1b": first.nets[1], "r2a": second.nets[0],
                           "r2b": second.nets[1], "b": group.bulk})


def _row(kit, group, sizes, device_dir):
    upper = group.options["upper"]
    resistors = []
    for d in group.devices:
        a, b, _ = d.nets
        if upper[d.name] not in (a, b):
            raise ValueError(f"group {group.name}: {upper[d.name]} is no end of {d.name}")
        lower = b if upper[d.name] == a else a
        resistors.append((d.name, sizes[d.size]["l"], upper[d.name], lower))
    width, kind = group.size["w"], group.size["kind"]
    if device_dir is None:
        return resistor.row_requests(kit, width, resistors, kind)
    return resistor.resistor_row(kit, group.cell, width, resistors, bulk=group.bulk, device_dir=device_dir,
                                 kind=kind)


def _mim(kit, group, sizes, device_dir):
    size = group.size
    count = len(group.devices)
    side = math.isqrt(count * size["units"])
    if side * side != count * size["units"]:
        raise ValueError(f"group {group.name}: {count} x {size['units']} units fill no square array")
    params = dict(w=size["w"], l=size["l"], size=side)
    if device_dir is None:
        return mim.requests(kit, **params)
    drawn = mim.mim_array(kit, group.cell, bottom="shared", capacitors=count, device_dir=device_dir, **params)
    nets = {"cb": group.bulk}
    for index, d in enumerate(group.devices):
        nets[f"c{index + 1}t"] = d.nets[0]
    return renamed(drawn, nets)


PRIMITIVES = {"array": _array, "pair": _pair, "string": _string, "row": _row, "mim": _mim}


def requests(kit, group, sizes):
    return list(PRIMITIVES[group.primitive](kit, group, sizes, None))


def draw(kit, group, sizes, device_dir):
    return PRIMITIVES[group.primitive](kit, group, sizes, device_dir)


# BUILD

def build(kit_name, out="build", sizes_path=None, only=None):
    """Every group cell's GDS, SPICE and rule file under out; returns (cell, width, height) in nm."""
    kit = get_kit(kit_name)
    sizes = read_sizes(sizes_path or os.path.join(HERE, f"{kit_name}.toml"))
    groups = [g for g in resolve(sizes) if not only or g.name in only]
    device_dir = os.path.join(out, "devices")
    wanted = [request for group in groups for request in requests(kit, group, sizes)]
    device.draw_all(kit, wanted, os.path.join(device_dir, kit.name))

    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    rows = []
    for group in groups:
        drawn = draw(kit, group, sizes, device_dir)
        gds.write(kit, drawn.cell, os.path.join(out, "gds", f"{group.cell}.gds"))
        schematic.write(drawn, os.path.join(out, "spice", f"{group.cell}.spice"))
        rulefile.write(os.path.join(out, "gds", f"{group.cell}.rules.json"), group.cell, kit.name,
                       drawn.groups, drawn.guarded)
        box = drawn.cell.extent()
        rows.append((group.cell, box.width, box.height))
    return rows


def report(rows):
    lines = [f"{'cell':<16} {'width um':>9} {'height um':>10} {'area um2':>10}"]
    for cell, width, height in rows:
        lines.append(f"{cell:<16} {width / 1000:>9.2f} {height / 1000:>10.2f} {width * height / 1e6:>10.0f}")
    total = sum(width * height for _, width, height in rows) / 1e6
    lines.append(f"{'sum':<16} {'':>9} {'':>10} {total:>10.0f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Build the COA's group cells.")
    parser.add_argument("kit")
    parser.add_argument("groups", nargs="*", help="only these groups")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    print(report(build(args.kit, args.out, only=args.groups)))


if __name__ == "__main__":
    main()
