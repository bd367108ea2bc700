"""Device cells drawn by the kit's own generator, with their terminal maps."""

import hashlib
import os
import subprocess
import tempfile
from dataclasses import dataclass

import gdstk

from finmatch.geometry import Rect, bounding

TRANSISTORS = ("nmos", "pmos")
RESISTORS = ("res", "res_p")
PASSIVES = ("cap",) + RESISTORS

# Options that leave rings and wiring to the library. The MiM generator draws
# no ring and has no other metal to add, so it takes none.
GENERATOR_OPTIONS = {"guard": 0, "full_metal": 1}
OPTIONS = {"nmos": GENERATOR_OPTIONS, "pmos": GENERATOR_OPTIONS, "res": GENERATOR_OPTIONS,
           "res_p": GENERATOR_OPTIONS, "cap": {}}


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceRequest:
    kit: str
    kind: str       # "nmos", "pmos", "cap", or "res" and "res_p", the kit's two poly resistors
    w: int          # nm: one finger's width, a MiM unit's width, a resistor body's width
    l: int          # nm: channel length, a MiM unit's length, a resistor body's length
    fingers: int    # 1 for a passive

    @property
    def name(self):
        options = sorted(OPTIONS.get(self.kind, GENERATOR_OPTIONS).items())
        text = f"{self.kit} {self.kind} {self.w} {self.l} {self.fingers} {options}"
        return f"{self.kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


@dataclass
class Device:
    """A drawn device and the rectangles of its terminals on its top contact layer.

    Terminals: a transistor's "s", "d" and "g" on metal1; a MiM unit's top
    plate "c0" and bottom plate "c1", both on metal4, where the kit's
    generator brings the bottom plate up beside the top one; a resistor's
    heads "r0" (upper) and "r1" (lower) on metal1. The names of the passives
    are those of the kit's model pins.
    """

    request: DeviceRequest
    model: str
    cell: gdstk.Cell
    terminals: dict     # terminal -> list of rectangles
    diff: Rect          # a transistor's active area, a MiM unit's dielectric, a resistor's body
    bbox: Rect          # every drawn shape
    plate: Rect = None  # a MiM unit's metal3 bottom plate

    @property
    def name(self):
        return self.request.name

    def gate_pads(self, side):
        """Gate contacts above ("top") or below ("bottom") the channel."""
        middle = self.diff.cy2
        pads = [r for r in self.terminals["g"] if (r.cy2 > middle) == (side == "top")]
        return sorted(pads, key=lambda r: r.x0)

    def columns(self):
        """Source and drain metal columns from left to right, with their terminal."""
        cols = [("s", r) for r in self.terminals["s"]] + [("d", r) for r in self.terminals["d"]]
        return sorted(cols, key=lambda item: item[1].x0)


def model_name(kit, kind, w):
    """The kit's model of a request; a resistor's model follows its width."""
    if kind == "cap":
        return kit.passive("cap")
    if kind in RESISTORS:
        return kit.passive(kind, w)
    return kit.model(kind)


def validate(kit, kind, w, l, fingers):
    if kind not in TRANSISTORS + PASSIVES:
        known = ", ".join(sorted(TRANSISTORS + PASSIVES))
        raise KeyError(f"kit {kit.name} has no device kind '{kind}', known: {known}")
    model_name(kit, kind, w)
    for value, what in ((w, "width"), (l, "length")):
        if not isinstance(value, int) or value % kit.grid:
            raise ValueError(f"{what} {value} nm is not on the {kit.grid} nm grid")
    if kind in TRANSISTORS:
        bounds = {"width": (w, kit.rule("mos.min_width"), None), "length": (l, kit.rule("mos.min_length"), None)}
    elif kind == "cap":
        least, most = kit.rule("mim.min_size"), kit.rule("mim.max_size")
        bounds = {"width": (w, least, most), "length": (l, least, most)}
    else:
        bounds = {"length": (l, kit.rule("res.min_length"), None)}
    for what, (value, least, most) in bounds.items():
        if value < least:
            raise ValueError(f"{what} {value} nm is under the kit's minimum of {least} nm")
        if most is not None and value > most:
            raise ValueError(f"{what} {value} nm is over the kit's maximum of {most} nm")
    if kind in PASSIVES:
        if fingers != 1:
            raise ValueError(f"a {kind} request has one finger, not {fingers}")
    elif not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"finger count {fingers} must be a whole number of at least 1")


def _magic_script(kit, requests, outdir):
    lines = []
    for request in requests:
        model = model_name(kit, request.kind, request.w)
        lines.append(f"set p [{kit.procedures}{model}_defaults]")
        params = {"w": request.w / 1000, "l": request.l / 1000}
        if request.kind in TRANSISTORS:
            params["nf"] = request.fingers
        elif request.kind == "cap":
            params.update(nx=1, ny=1)
        else:
            params["nx"] = 1
        params.update(OPTIONS[request.kind])
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"load {request.name} -silent")
        lines.append(f"{kit.procedures}{model}_draw $p")
        lines.append(f"gds write {os.path.join(outdir, request.name)}.part.gds")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def draw_all(kit, requests, outdir):
    """Draw every request not drawn yet in one generator process."""
    for request in requests:
        validate(kit, request.kind, request.w, request.l, request.fingers)
    os.makedirs(outdir, exist_ok=True)
    missing = sorted({r for r in requests if not os.path.exists(gds_path(r, outdir))},
                     key=lambda r: r.name)
    if not missing:
        return
    if kit.generator != "magic":
        raise DeviceError(f"kit {kit.name}: generator {kit.generator} is not supported yet")
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "draw.tcl")
        with open(script, "w") as handle:
            handle.write(_magic_script(kit, missing, os.path.abspath(outdir)))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.path("magicrc"), script]
        # the kit's magicrc finds the kit through PDK_ROOT, and looks under HOME without it
        environment = dict(os.environ, PDK_ROOT=kit.root())
        try:
            # the script ends in quit, and no input reaches a prompt
            result = subprocess.run(command, cwd=work, env=environment, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise DeviceError("magic is not on the PATH") from None
        if result.returncode != 0:
            raise DeviceError(f"magic exited with {result.returncode}:\n{result.stderr[-2000:]}")
    for request in missing:
        part = gds_path(request, outdir)[:-4] + ".part.gds"
        if not os.path.exists(part):
            raise DeviceError(f"magic wrote no GDS for {request}")
        os.replace(part, gds_path(request, outdir))


def gds_path(request, outdir):
    return os.path.join(outdir, request.name + ".gds")


def _rects(cell, layer):
    rects = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != (layer.number, layer.datatype):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        rect = Rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        if len(polygon.points) != 4 or abs(polygon.area() * 1e6 - rect.width * rect.height) > 1:
            raise DeviceError(f"{cell.name}: a shape on {layer} is not a rectangle")
        rects.append(rect)
    return rects


def _transistor(kit, request, cell, path):
    diffs = _rects(cell, kit.layer("diff"))
    metal = _rects(cell, kit.layer("metal1"))
    if len(diffs) != 1 or not metal:
        raise DeviceError(f"device GDS {path} has {len(diffs)} active areas and {len(metal)} metal1 shapes")
    diff = diffs[0]
    columns = sorted((r for r in metal if r.overlaps(diff)), key=lambda r: r.x0)
    gates = sorted((r for r in metal if not r.overlaps(diff)), key=lambda r: (r.y0, r.x0))
    if len(columns) != request.fingers + 1 or len(gates) != 2 * request.fingers:
        raise DeviceError(f"device GDS {path}: {len(columns)} source/drain columns and "
                          f"{len(gates)} gate contacts for {request.fingers} fingers")
    return {"s": columns[0::2], "d": columns[1::2], "g": gates}, diff, None


def _capacitor(kit, request, cell, path):
    """The top plate's metal4 lies over the dielectric, the bottom plate's beside it."""
    mims = _rects(cell, kit.layer("mim"))
    metal = _rects(cell, kit.layer("metal4"))
    plates = _rects(cell, kit.layer("metal3"))
    if len(mims) != 1 or len(plates) != 1:
        raise DeviceError(f"device GDS {path} has {len(mims)} MiM areas and {len(plates)} metal3 plates, not one each")
    mim = mims[0]
    top = [r for r in metal if r.overlaps(mim)]
    bottom = [r for r in metal if not r.overlaps(mim)]
    if len(top) != 1 or len(bottom) != 1:
        raise DeviceError(f"device GDS {path}: {len(top)} metal4 shapes over the MiM area and "
                          f"{len(bottom)} beside it, not one each")
    return {"c0": top, "c1": bottom}, mim, plates[0]


def _resistor(kit, request, cell, path):
    """One metal1 head at each end of the body, r0 the upper one."""
    bodies = _rects(cell, kit.layer("poly_res"))
    heads = sorted(_rects(cell, kit.layer("metal1")), key=lambda r: r.y0)
    if len(bodies) != 1 or len(heads) != 2:
        raise DeviceError(f"device GDS {path} has {len(bodies)} resistor bodies and "
                          f"{len(heads)} metal1 heads, not one and two")
    body = bodies[0]
    if not heads[0].cy2 < 2 * body.y0 < 2 * body.y1 < heads[1].cy2:
        raise DeviceError(f"device GDS {path}: the metal1 heads are not at the two ends of the body")
    return {"r0": [heads[1]], "r1": [heads[0]]}, body, None


TERMINALS = {"nmos": _transistor, "pmos": _transistor, "cap": _capacitor, "res": _resistor, "res_p": _resistor}


def load(kit, request, outdir):
    """Read a drawn device and find its terminals from the written shapes."""
    path = gds_path(request, outdir)
    if not os.path.exists(path):
        raise DeviceError(f"device GDS {path} is missing")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise DeviceError(f"device GDS {path} cannot be read: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise DeviceError(f"device GDS {path} holds {len(tops)} top cells, not one")
    cell = tops[0]
    cell.name = request.name

    terminals, core, plate = TERMINALS[request.kind](kit, request, cell, path)
    shapes = [Rect(round(a * 1000), round(b * 1000), round(c * 1000), round(d * 1000))
              for (a, b), (c, d) in (p.bounding_box() for p in cell.polygons)]
    model = model_name(kit, request.kind, request.w)
    return Device(request, model, cell, terminals, core, bounding(shapes), plate)
