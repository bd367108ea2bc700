"""ngspice model headers of a kit's corners."""

import math
import os
import re

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(kit, process, temp, vdd, res="nom", cap="nom", seed=None):
    """Models of one corner. A seed of 1 or more draws one mismatch sample."""
    if res not in RESCAP or cap not in RESCAP:
        raise ValueError(f"res and cap must be nom, high or low, not {res} and {cap}")
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise ValueError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    names = {"process": process, "res": res, "cap": cap, "mismatch": int(seed is not None),
             "rescap_res": RESCAP[res], "rescap_cap": RESCAP[cap]}
    folder = kit.path("models")
    lines = []
    for entry in kit.models:
        if entry.startswith("."):
            lines.append(entry.format(**names))
            continue
        path = os.path.join(folder, entry.format(**names))
        if not os.path.exists(path):
            raise FileNotFoundError(f"kit {kit.name} has no model file {path} (process {process})")
        lines.append(f'.include "{path}"')
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd = {vdd}"]
    return "\n".join(lines) + "\n"


def corner_header(kit, corner, seed=None):
    """Header for a corner as the locked limits give it."""
    return header(kit, corner["process"], corner["temp"], corner["vdd"],
                  corner.get("res", "nom"), corner.get("cap", "nom"), seed)


def read_deck(path):
    """(title, body) of a bench deck, with the .include files beside it read in, as signoff reads them."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    return title, _inlined(body, folder, (os.path.abspath(path),))


def _inlined(text, folder, parents):
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1].strip("\"'")):
            name = os.path.abspath(os.path.join(folder, words[1].strip("\"'")))
            if not os.path.isfile(name):
                raise FileNotFoundError(f"no file {name} to include")
            if name in parents:
                raise ValueError(f"{name} includes itself")
            with open(name) as handle:
                lines.append(_inlined(handle.read(), os.path.dirname(name), parents + (name,)))
            continue
        lines.append(line)
    return "\n".join(lines)


def figures(output, required=()):
    """{name: value} of the 'name = value' lines of a run. A value that is not one finite
    number, a name printed twice or a required figure that is missing is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise ValueError(f"{name} has no number: {line.strip()!r}")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = float(text)
    if missing := [name for name in required if name not in found]:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found
