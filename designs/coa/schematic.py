"""Write the COA's SPICE schematic from the topology and a kit's size table."""

import argparse
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(os.path.dirname(HERE))]

import topology  # noqa: E402

from finmatch.kit import get_kit  # noqa: E402
from finmatch.schematic import finger_lines, micrometres  # noqa: E402


def read_sizes(path):
    with open(path, "rb") as handle:
        sizes = tomllib.load(handle)
    missing = [key for key in topology.size_keys() if key not in sizes]
    if missing:
        raise KeyError(f"{path} has no size for: {', '.join(missing)}")
    return sizes


def _transistor(kit, device, size):
    if size.get("kind") != device.kind:
        raise ValueError(f"size '{device.size}' is for {size.get('kind')}, device {device.name} is {device.kind}")
    return finger_lines(device.name, " ".join(device.nets), kit.model(device.kind),
                        size["w"], size["l"], size["fingers"])


def _resistor(kit, device, size):
    model = kit.passive(size["kind"], size["w"])
    top, bottom, body = device.nets
    segments = size.get("segments", 1)
    ends = [top] + [f"{device.name}_{index}" for index in range(1, segments)] + [bottom]
    return [f"X{device.name}S{index} {ends[index]} {ends[index + 1]} {body} {model} l={micrometres(size['l'])}"
            for index in range(segments)]


def _capacitor(kit, device, size):
    model = kit.passive("cap")
    top, bottom = device.nets
    return [f"X{device.name}U{unit} {top} {bottom} {model} w={micrometres(size['w'])} l={micrometres(size['l'])}"
            for unit in range(size.get("units", 1))]


def scaled_length(length, factor, grid=10):
    return int(round(length * factor / grid)) * grid


def resistors_at(kit, sizes, temp, grid=10, res="nom"):
    """The size table with every poly resistor whose temperature coefficients ngspice leaves out of the
    kit's model lengthened by the kit's temperature factor at temp, so that a run at a hot or cold corner
    sees the resistor it will get. A resistor whose model applies them keeps its length.
    """
    return {key: dict(size, l=scaled_length(size["l"], kit.resistor_factor(temp, size["kind"], res), grid))
            if size.get("kind") in kit.dropped_tc else size
            for key, size in sizes.items()}


WRITERS = {"nmos": _transistor, "pmos": _transistor, "res": _resistor, "res_p": _resistor, "cap": _capacitor}


def subcircuit(kit, sizes, name="coa"):
    lines = [f".subckt {name} {' '.join(topology.PORTS)}"]
    for device in topology.devices():
        lines.append(f"* {device.role}")
        lines.extend(WRITERS[device.kind](kit, device, sizes[device.size]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(kit_name, sizes_path, out="build", resistor_temp=None, resistor_corner="nom"):
    kit = get_kit(kit_name)
    sizes = read_sizes(sizes_path)
    if resistor_temp is not None:
        sizes = resistors_at(kit, sizes, resistor_temp, res=resistor_corner)
    text = subcircuit(kit, sizes)
    folder = os.path.join(out, "spice", kit_name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "coa.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--sizes", help="size table, designs/coa/<kit>.toml by default")
    parser.add_argument("--out", default="build")
    parser.add_argument("--resistor-temp", type=float,
                        help="lengthen the poly resistors whose temperature coefficients ngspice leaves out "
                             "by the kit's temperature factor at this temperature in C")
    parser.add_argument("--resistor-corner", default="nom",
                        help="resistor corner whose sheet resistance sets that factor: nom, low or high")
    args = parser.parse_args()
    sizes = args.sizes or os.path.join(HERE, f"{args.kit}.toml")
    print(write(args.kit, sizes, args.out, args.resistor_temp, args.resistor_corner))


if __name__ == "__main__":
    main()
