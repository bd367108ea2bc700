"""ngspice model headers of a kit's corners."""

import os

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(kit, process, temp, vdd, res="nom", cap="nom"):
    if res not in RESCAP or cap not in RESCAP:
        raise ValueError(f"res and cap must be nom, high or low, not {res} and {cap}")
    names = {"process": process, "res": res, "cap": cap,
             "rescap_res": RESCAP[res], "rescap_cap": RESCAP[cap]}
    folder = kit.path("models")
    lines = []
    for entry in kit.models:
        if entry.startswith("."):
            lines.append(entry)
            continue
        path = os.path.join(folder, entry.format(**names))
        if not os.path.exists(path):
            raise FileNotFoundError(f"kit {kit.name} has no model file {path} (process {process})")
        lines.append(f'.include "{path}"')
    lines += [f".temp {temp}", f".param vdd = {vdd}"]
    return "\n".join(lines) + "\n"


def corner_header(kit, corner):
    """Header for a corner as the locked limits give it."""
    return header(kit, corner["process"], corner["temp"], corner["vdd"],
                  corner.get("res", "nom"), corner.get("cap", "nom"))
