"""Build the primitives' sign-off cells: GDS and SPICE under build/."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]

from cells import UNIT, cells  # noqa: E402

from finmatch import device, gds, schematic  # noqa: E402
from finmatch.geometry import Rect, bounding  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402
from finmatch.primitives import Instance  # noqa: E402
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
    return primitive


def build(kit_name, out="build", only=None):
    kit = get_kit(kit_name)
    device_dir = os.path.join(out, "devices")
    table = {name: spec for name, spec in cells().items() if not only or name in only}

    for name, (kind, params) in table.items():
        if kind == "pair":
            check(kit, params["kind"], params["w"], params["l"], params["fingers"], params["units"], params["sources"])
        elif params["ring_type"] not in WITNESS:
            raise ValueError(f"{name}: ring type '{params['ring_type']}' is not one of {sorted(WITNESS)}")

    wanted = []
    for kind, params in table.values():
        if kind == "pair":
            wanted.extend(requests(kit, params["kind"], params["w"], params["l"], params["fingers"]))
        else:
            wanted.append(witness_request(kit, params["ring_type"]))
    device.draw_all(kit, wanted, os.path.join(device_dir, kit.name))

    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    for name, (kind, params) in table.items():
        if kind == "pair":
            primitive = common_centroid_pair(kit, name, device_dir=device_dir, **params)
        else:
            primitive = ring_cell(kit, name, params["box"], params["ring_type"], device_dir)
        gds.write(kit, primitive.cell, os.path.join(out, "gds", f"{name}.gds"))
        schematic.write(primitive, os.path.join(out, "spice", f"{name}.spice"))
        print(f"built {name}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "sky130", only=sys.argv[2:])
