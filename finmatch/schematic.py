"""SPICE subcircuits written from the same instance list as the layout."""


def _number(nm):
    return f"{nm / 1000:g}"


def subcircuit(primitive, ports=None):
    ports = ports or primitive.pins
    lines = [f".subckt {primitive.cell.name} {' '.join(ports)}"]
    for instance in primitive.instances:
        request = instance.device.request
        nets = " ".join(instance.nets[t] for t in ("d", "g", "s", "b"))
        # One line a finger, as Magic extracts them: at the kit's ss and ff
        # corners a unit written as nf=2 draws about 1.6 % more or less
        # current than its two fingers do
        for finger in range(request.fingers):
            lines.append(f"X{instance.name}F{finger} {nets} {instance.device.model} "
                         f"w={_number(request.w)} l={_number(request.l)} nf=1")
    lines.append(f".ends {primitive.cell.name}")
    return "\n".join(lines) + "\n"


def write(primitive, path, ports=None):
    with open(path, "w") as handle:
        handle.write(subcircuit(primitive, ports))
