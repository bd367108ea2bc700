"""Copies of a Magic RC-extracted netlist with chosen parasitics taken out, to find which of them moves a figure."""

import argparse
import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")
FET = re.compile(r"_[np]fet_")


def net_of(node):
    """The net a node belongs to; Magic names the nodes of a split net NET__labelNxtM."""
    return node.split("__", 1)[0]


def rewrite(lines, short=(), drop=(), junctions=True):
    """Lines of the netlist with the resistors of `short` merged, the capacitors touching `drop` removed
    and, unless `junctions`, every transistor's diffusion areas and perimeters set to 0.

    "*" in `short` or `drop` stands for every net."""
    short, drop = set(short), set(drop)

    def merged(net):
        return "*" in short or net in short

    def shorted(node):
        return net_of(node) if merged(net_of(node)) else node

    def dropped(net):
        return "*" in drop or net in drop

    out, resistors, capacitors, fets = [], 0, 0, 0
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        fields = text.split()
        if not fields or text.startswith(("*", ".")):
            out.append(text)
            continue
        if text.startswith("+"):
            raise ValueError(f"line {number}: continued lines are not read")
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise ValueError(f"line {number}: resistor without a value: {text}")
            first, second = fields[1], fields[2]
            if net_of(first) != net_of(second):
                raise ValueError(f"line {number}: resistor joins nets {net_of(first)} and {net_of(second)}")
            resistors += 1
            if not merged(net_of(first)):
                out.append(text)
            continue
        if kind == "C":
            if len(fields) < 4:
                raise ValueError(f"line {number}: capacitor without a value: {text}")
            capacitors += 1
            if dropped(net_of(fields[1])) or dropped(net_of(fields[2])):
                continue
            fields[1:3] = [shorted(node) for node in fields[1:3]]
            out.append(" ".join(fields))
            continue
        if kind == "X":
            split = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
            nodes = [shorted(node) for node in fields[1:split - 1]]
            params = fields[split:]
            if FET.search(fields[split - 1]):
                fets += 1
                if not junctions:
                    params = [f"{key}=0" if key in JUNCTION else f"{key}={value}"
                              for key, value in (param.split("=", 1) for param in params)]
            out.append(" ".join([fields[0], *nodes, fields[split - 1], *params]))
            continue
        raise ValueError(f"line {number}: element {fields[0]} is not read: {text}")
    if not resistors and short:
        raise ValueError("no resistor in the netlist to short")
    if not capacitors and drop:
        raise ValueError("no capacitor in the netlist to drop")
    if not fets and not junctions:
        raise ValueError("no transistor in the netlist")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--short", nargs="*", default=[], metavar="NET", help="merge the net's resistors ('*' for all)")
    parser.add_argument("--drop", nargs="*", default=[], metavar="NET", help="remove capacitors touching the net ('*' for all)")
    parser.add_argument("--no-junctions", action="store_true", help="set ad, as, pd and ps of every transistor to 0")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = rewrite(handle, args.short, args.drop, not args.no_junctions)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.netlist}: {error}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
