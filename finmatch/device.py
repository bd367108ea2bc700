"""Device cells drawn by the kit's own generator, with their terminal maps."""

import hashlib
import os
import subprocess
import tempfile
from dataclasses import dataclass

import gdstk

from finmatch.geometry import Rect, bounding

GENERATOR_OPTIONS = {"guard": 0, "full_metal": 1}


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceRequest:
    kit: str
    kind: str
    w: int          # one finger's width, nm
    l: int          # nm
    fingers: int

    @property
    def name(self):
        text = f"{self.kit} {self.kind} {self.w} {self.l} {self.fingers} {sorted(GENERATOR_OPTIONS.items())}"
        return f"{self.kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


@dataclass
class Device:
    request: DeviceRequest
    model: str
    cell: gdstk.Cell
    terminals: dict     # "s", "d", "g" -> list of metal1 rectangles
    diff: Rect          # active area
    bbox: Rect          # every drawn shape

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


def validate(kit, kind, w, l, fingers):
    kit.model(kind)
    for value, what in ((w, "width"), (l, "length")):
        if not isinstance(value, int) or value % kit.grid:
            raise ValueError(f"{what} {value} nm is not on the {kit.grid} nm grid")
    if w < kit.rule("mos.min_width"):
        raise ValueError(f"width {w} nm is under the kit's minimum of {kit.rule('mos.min_width')} nm")
    if l < kit.rule("mos.min_length"):
        raise ValueError(f"length {l} nm is under the kit's minimum of {kit.rule('mos.min_length')} nm")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"finger count {fingers} must be a whole number of at least 1")


def _magic_script(kit, requests, outdir):
    lines = []
    for request in requests:
        model = kit.model(request.kind)
        lines.append(f"set p [{kit.procedures}{model}_defaults]")
        params = {"w": request.w / 1000, "l": request.l / 1000, "nf": request.fingers}
        params.update(GENERATOR_OPTIONS)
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
            result = subprocess.run(command, cwd=work, env=environment, capture_output=True,
                                    text=True, timeout=600)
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
    terminals = {"s": columns[0::2], "d": columns[1::2], "g": gates}

    shapes = [Rect(round(a * 1000), round(b * 1000), round(c * 1000), round(d * 1000))
              for (a, b), (c, d) in (p.bounding_box() for p in cell.polygons)]
    return Device(request, kit.model(request.kind), cell, terminals, diff, bounding(shapes))
