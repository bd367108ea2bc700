"""Build the primitives' sign-off cells: GDS and SPICE under build/."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import UNIT, cells  # noqa: E402

from finmatch import device, gds, schematic  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402
from finmatch.primitives import Instance  # noqa: E402
from finmatch.primitives.guard import guard_ring  # noqa: E402
from finmatch.primitives.pair import common_centroid_pair, requests  # noqa: E402

WITNESS = {"p": "nmos", "n": "pmos"}


def witness_request(kit, ring_type):
    return device.DeviceRequest(kit.name, WITNESS[ring_type], UNIT["w"], UNIT["l"], 1)


def ring_cell(kit, name, box, ring_type, device_dir):
    """A ring with one transistor in the middle of its box, whose body the ring ties.

    signoff's lvs refuses a schematic without a device, and the transistor
    lets it check that the ring is the body of what it surrounds.
    """
    primitive = guard_ring(kit, name, box, ring_type)
    witness = device.load(kit, witness_request(kit, ring_type), f"{device_dir}/{kit.name}")
    net = primitive.pins[0]
    primitive.cell.place(witness, 0, 0)
    primitive.instances.append(Instance("W", witness, {"d": "d", "g": "g", "s": "s", "b": net}, "witness", 0, 0, "R0"))
    (source,), (drain,) = witness.terminals["s"], witness.terminals["d"]
    primitive.cell.label("metal1", "s", source)
    primitive.cell.label("metal1", "d", drain)
    primitive.cell.label("metal1", "g", witness.gate_pads("top")[0])
    primitive.pins = ["d", "g", "s", net]
    return primitive


def build(kit_name, out="build", only=None):
    kit = get_kit(kit_name)
    device_dir = os.path.join(out, "devices")
    table = {name: spec for name, spec in cells().items() if not only or name in only}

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
