"""SPICE subcircuits written from the same instance list as the layout."""

from finmatch.device import RESISTORS

# Terminal order of each kind's model, the MiM unit's top plate first
TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "cap": ("c0", "c1"),
    "res": ("r0", "r1", "b"),
    "res_p": ("r0", "r1", "b"),
}


def micrometres(nm):
    return f"{nm / 1000:g}"


def finger_lines(name, nets, model, w, l, fingers):
    """One instance a finger, as Magic extracts them.

    At the kit's ss and ff corners a unit written as nf=2 draws about 1.6 %
    more or less current than its two fingers do.
    """
    return [f"X{name}F{finger} {nets} {model} w={micrometres(w)} l={micrometres(l)} nf=1"
            for finger in range(fingers)]


def device_lines(instance):
    request = instance.device.request
    try:
        order = TERMINALS[request.kind]
    except KeyError:
        raise KeyError(f"instance {instance.name}: no schematic for device kind '{request.kind}'") from None
    nets = " ".join(instance.nets[t] for t in order)
    model = instance.device.model
    if request.kind == "cap":
        return [f"X{instance.name} {nets} {model} w={micrometres(request.w)} l={micrometres(request.l)}"]
    if request.kind in RESISTORS:
        # the model's width is in its name; it takes the body's length only
        return [f"X{instance.name} {nets} {model} l={micrometres(request.l)}"]
    return finger_lines(instance.name, nets, model, request.w, request.l, request.fingers)


def subcircuit(primitive, ports=None):
    ports = ports or primitive.pins
    lines = [f".subckt {primitive.cell.name} {' '.join(ports)}"]
    for instance in primitive.instances:
        lines.extend(device_lines(instance))
    lines.append(f".ends {primitive.cell.name}")
    return "\n".join(lines) + "\n"


def write(primitive, path, ports=None):
    with open(path, "w") as handle:
        handle.write(subcircuit(primitive, ports))
