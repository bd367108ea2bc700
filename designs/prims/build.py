"""Build the primitives' sign-off cells: GDS and SPICE under build/."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]

from cells import UNIT, cells  # noqa: E402

from finmatch import device, gds, rulefile, schematic  # noqa: E402
from finmatch.geometry import Rect, bounding  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402
from finmatch.primitives import Instance  # noqa: E402
from finmatch.primitives import mim  # noqa: E402
from finmatch.primitives import mirror  # noqa: E402
from finmatch.primitives import resistor  # noqa: E402
from finmatch.primitives.guard import guard_ring  # noqa: E402
from finmatch.primitives.pair import check, common_centroid_pair, requests  # noqa: E402
from finmatch.primitives.route import Router  # noqa: E402

WITNESS = {"p": "nmos", "n": "pmos"}


def witness_request(kit, ring_type):
    return device.DeviceRequest(kit.name, WITNESS[ring_type], UNIT["w"], UNIT["l"], UNIT["fingers"])


def ring_cell(kit, name, box, ring_type, device_dir):
    """A ring with one pair unit in the middle of its box, whose body the ring ties.

    signoff's lvs refuses a schematic without a device, and the unit lets it
    check that the ring is the body of what it surrounds. The pair bench also
    takes the unit's current as the reference for the pairs' halves.
    """
    primitive = guard_ring(kit, name, box, ring_type)
    witness = device.load(kit, witness_request(kit, ring_type), f"{device_dir}/{kit.name}")
    net = primitive.pins[0]
    cell = primitive.cell
    cell.place(witness, 0, 0)
    primitive.instances.append(Instance("W", witness, {"d": "d", "g": "g", "s": "s", "b": net}, "witness", 0, 0, "R0"))

    router = Router(kit)
    gate = bounding(witness.gate_pads("top"))
    router.add("metal1", gate)
    sources = witness.terminals["s"]
    for column in sources:
        router.via1(column.cx2, column.cy2, "s")
    half = (kit.rule("via1.size") + 2 * kit.rule("metal2.via1_enclosure_end")) // 2
    strap = router.add("metal2", Rect(sources[0].cx2 // 2, sources[0].cy2 // 2 - half,
                                      sources[-1].cx2 // 2, sources[0].cy2 // 2 + half))
    router.draw(cell)
    cell.pin("metal2", "s", strap)
    cell.pin("metal1", "d", witness.terminals["d"][0])
    cell.pin("metal1", "g", gate)
    primitive.pins = ["d", "g", "s", net]
    primitive.guarded = [rulefile.Group("witness", "sd", ["d"], [net])]
    return primitive


def _ring_check(kit, ring_type, box):
    if ring_type not in WITNESS:
        raise ValueError(f"ring type '{ring_type}' is not one of {sorted(WITNESS)}")


# For each kind of cell: a check of its parameters that runs before any
# drawing, the device requests it needs, and the function that draws it.
KINDS = {
    "pair": (
        lambda kit, p: check(kit, p["kind"], p["w"], p["l"], p["fingers"], p["units"], p["sources"]),
        lambda kit, p: requests(kit, p["kind"], p["w"], p["l"], p["fingers"]),
        lambda kit, name, device_dir, p: common_centroid_pair(kit, name, device_dir=device_dir, **p),
    ),
    "ring": (
        lambda kit, p: _ring_check(kit, **p),
        lambda kit, p: [witness_request(kit, p["ring_type"])],
        lambda kit, name, device_dir, p: ring_cell(kit, name, p["box"], p["ring_type"], device_dir),
    ),
    "mirror": (
        lambda kit, p: mirror.check(kit, **p),
        lambda kit, p: mirror.requests(kit, p["kind"], p["w"], p["l"], p["fingers"]),
        lambda kit, name, device_dir, p: mirror.cascode_mirror(kit, name, device_dir=device_dir, **p),
    ),
    "mim": (
        lambda kit, p: mim.check(kit, p["w"], p["l"], p["size"]),
        lambda kit, p: mim.requests(kit, p["w"], p["l"], p["size"]),
        lambda kit, name, device_dir, p: mim.mim_array(kit, name, device_dir=device_dir, **p),
    ),
    "res": (
        lambda kit, p: resistor.check(kit, **p),
        lambda kit, p: resistor.requests(kit, **p),
        lambda kit, name, device_dir, p: resistor.resistor_string(kit, name, device_dir=device_dir, **p),
    ),
}


def build(kit_name, out="build", only=None):
    kit = get_kit(kit_name)
    device_dir = os.path.join(out, "devices")
    table = {name: spec for name, spec in cells().items() if not only or name in only}

    for name, (kind, params) in table.items():
        if kind not in KINDS:
            raise ValueError(f"{name}: cell kind '{kind}' is not one of {sorted(KINDS)}")
        KINDS[kind][0](kit, params)

    wanted = []
    for kind, params in table.values():
        wanted.extend(KINDS[kind][1](kit, params))
    device.draw_all(kit, wanted, os.path.join(device_dir, kit.name))

    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    for name, (kind, params) in table.items():
        primitive = KINDS[kind][2](kit, name, device_dir, params)
        gds.write(kit, primitive.cell, os.path.join(out, "gds", f"{name}.gds"))
        schematic.write(primitive, os.path.join(out, "spice", f"{name}.spice"))
        rulefile.write(os.path.join(out, "gds", f"{name}.rules.json"), name, kit.name,
                       primitive.groups, primitive.guarded)
        print(f"built {name}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "sky130", only=sys.argv[2:])
