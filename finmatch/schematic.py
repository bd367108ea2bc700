"""SPICE subcircuits written from the same instance list as the layout."""


def micrometres(nm):
    return f"{nm / 1000:g}"


def finger_lines(name, nets, model, w, l, fingers):
    """One instance a finger, as Magic extracts them.

    At the kit's ss and ff corners a unit written as nf=2 draws about 1.6 %
    more or less current than its two fingers do.
    """
    return [f"X{name}F{finger} {nets} {model} w={micrometres(w)} l={micrometres(l)} nf=1"
            for finger in range(fingers)]


def subcircuit(primitive, ports=None):
    ports = ports or primitive.pins
    lines = [f".subckt {primitive.cell.name} {' '.join(ports)}"]
    for instance in primitive.instances:
        request = instance.device.request
        nets = " ".join(instance.nets[t] for t in ("d", "g", "s", "b"))
        lines.extend(finger_lines(instance.name, nets, instance.device.model,
                                  request.w, request.l, request.fingers))
    lines.append(f".ends {primitive.cell.name}")
    return "\n".join(lines) + "\n"


def write(primitive, path, ports=None):
    with open(path, "w") as handle:
        handle.write(subcircuit(primitive, ports))
