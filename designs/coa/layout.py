"""The COA's floorplan and routes as data, and the block `coa` built from its group cells."""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]

import groups  # noqa: E402
import topology  # noqa: E402
from schematic import read_sizes  # noqa: E402

from finmatch import device, gds, rulefile  # noqa: E402
from finmatch.block import Block, port_resistance, report_lines  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402

# FLOORPLAN
# Rows from the bottom: the input buffers next to inp and inn, the signal
# copies and their PMOS mirrors, the common-mode loop, the tail with its
# auxiliary amplifier, the bias, the gain stage, the fold and the output
# mirrors, then the nulling resistors and the compensation array above them.
# Every group is centred on the axis. The gain pair sits under the fold, so
# that its drains take short routes and run beside neither A nor B. ct has no
# partner and takes its own row under cc, off the axis and turned so that its
# top plate faces down; in the row of rz its vss pin and rz's would drop
# overlapping vias onto the same strap.
ROWS = [
    ["input"], ["copies"], ["ibc"], ["ib"], ["pmirror"], ["pmirrorc"], ["copyc"], ["cmsinkc"], ["cmsink"],
    ["cmsourcec"], ["cmsource"], ["tailc"], ["cmin"], ["loads"], ["auxin"], ["nbias"], ["pbias"],
    ["pcas"], ["rbias"], ["biascg"], ["gain"], ["foldsource"], ["fold"], ["outn"], ["outp"], ["rz"], ["ct"], ["cc"],
]
OFF_AXIS = {"ct": (-40000, "MX")}
GAPS = {"cc": 3000}         # room under the array for the zn bus and the vss strap

# ROUTES
# Tracks of the block's metal4 grid; a side pair takes track -k-1 for side p
# and k for side n, so the two are mirror images about the axis.
SIDES = {
    ("fp", "fn"): 1, ("dp", "dn"): 3, ("qp", "qn"): 4, ("yp", "yn"): 5, ("xcp", "xcn"): 8,
    ("x1p", "x1n"): 9, ("ibp", "ibn"): 10, ("ycp", "ycn"): 11, ("hcp", "hcn"): 12, ("fcp", "fcn"): 13,
    ("scp", "scn"): 14, ("ocp", "ocn"): 24,
}
INPUTS = ("inp", "inn"), 20, 2000      # wide columns from the pins at the bottom
# outp joins side p's NMOS mirror to side n's PMOS mirror and outn the reverse,
# so they take the two tracks either side of the axis
CROSSING = ("outp", "outn"), -1
# the nulling resistors' heads fix where A, B and zn leave the string
SHARED = {
    "a": -8, "b": -3, "zn": 2, "tail": 2, "pc": 6, "vcasp": 7, "gs": -7, "rs": 15, "t1": -15, "vcm": 16,
    "el": -16, "es": 17, "tl": -17, "rm": 18, "ts": -18, "pr": 22, "cp": -23, "gr": -24,
}
SUPPLIES = {"vss": 80000, "vdd": 83000}
SUPPLY_WIDTH = 2000
IREF_X = -73000
ZP = {"side": 86000, "top": 20000}
TOLERANCE = 4000            # length difference allowed in a matched pair, nm; the cells place the two sides' tracks apart
INPUT_BUDGET = 3.0          # ohms from an input pin to the M1 and M2 split


def floorplan(kit, drawn):
    """The block with its rows and routes; `drawn` maps each group to its Primitive."""
    block = Block(kit, "coa", ports=topology.PORTS, tolerance=TOLERANCE)
    for row in ROWS:
        entries = []
        for name in row:
            if name in OFF_AXIS:
                x, orientation = OFF_AXIS[name]
                entries.append((drawn[name], x, orientation))
            else:
                entries.append(drawn[name])
        block.row(*entries, gap=GAPS.get(row[0], 2000))
    top = len(ROWS) - 1

    for (first, second), index in SIDES.items():
        block.side(first, second, index)
    (first, second), index, width = INPUTS
    block.side(first, second, index, width=width, port="bottom")
    (first, second), index = CROSSING
    block.crossing(first, second, index, port="column")
    for net, index in SHARED.items():
        block.route(net, [block.track(index)])
    for net, x in SUPPLIES.items():
        block.route(net, [-x, x], width=SUPPLY_WIDTH, reach="all", port="column")
    block.route("iref", [IREF_X], port="column")
    block.route("vt2", [vt2_column(kit, drawn["ct"])])
    block.route("zp", [ZP["side"], ZP["top"]], jogs=[(top, 0, ZP["top"], ZP["side"])], attach={"coa_rz": 0})
    return block


def vt2_column(kit, ct):
    """The middle of ct's top-plate pin once ct is placed off the axis."""
    x, orientation = OFF_AXIS["ct"]
    rect = next(rect for layer, net, rect in ct.cell.pins if net == "vt2")
    placed = rect.transformed(orientation, x, 0)
    return placed.cx2 // 2 - (placed.cx2 // 2) % kit.grid


# BUILD

def build(kit_name, out="build"):
    kit = get_kit(kit_name)
    sizes = read_sizes(os.path.join(HERE, f"{kit_name}.toml"))
    resolved = groups.resolve(sizes)
    device_dir = os.path.join(out, "devices")
    wanted = [request for group in resolved for request in groups.requests(kit, group, sizes)]
    device.draw_all(kit, wanted, os.path.join(device_dir, kit.name))
    drawn = {group.name: groups.draw(kit, group, sizes, device_dir) for group in resolved}

    block = floorplan(kit, {name: drawn[name] for name in drawn})
    cell, report = block.build()
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    gds.write(kit, cell, os.path.join(out, "gds", "coa.gds"))
    # every matched group of the block under its own group's name, within its own cell
    matched, guarded = [], []
    for placed in block.placed:
        name = placed.name.removeprefix("coa_")
        box = placed.box(placed.primitive.cell.extent())
        for index, group in enumerate(placed.primitive.groups + placed.primitive.guarded):
            group.name = name if index == 0 else f"{name}_{index}"
            group.box = [box.x0, box.y0, box.x1, box.y1]
        matched += placed.primitive.groups
        guarded += placed.primitive.guarded
    rulefile.write(os.path.join(out, "gds", "coa.rules.json"), "coa", kit.name, matched, guarded)
    return kit, cell, report


def main():
    parser = argparse.ArgumentParser(description="Build the COA block from its group cells.")
    parser.add_argument("kit")
    parser.add_argument("--out", default="build")
    parser.add_argument("--nets", action="store_true", help="print every net's length and via3 sites")
    args = parser.parse_args()
    kit, cell, report = build(args.kit, args.out)
    box = cell.extent()
    print(f"coa: {box.width / 1000:.2f} x {box.height / 1000:.2f} um")
    if args.nets:
        print("\n".join(report_lines(report)))
    failed = False
    for net in ("inp", "inn"):
        ohms = port_resistance(kit, report, net, "coa_input")
        print(f"{net}: {ohms:.2f} Ohm from its pin to the M1 and M2 split (budget {INPUT_BUDGET:g} Ohm)")
        failed |= ohms > INPUT_BUDGET
    if failed:
        sys.exit("an input route is over its budget")


if __name__ == "__main__":
    main()
