"""The only place where nanometres become micrometres."""

import datetime

import gdstk

from finmatch.geometry import GeometryError, snap_down

# A fixed stamp, so that two builds write the same bytes
STAMP = datetime.datetime(2000, 1, 1)

_ROTATION = {"R0": (0.0, False), "MX": (0.0, True), "MY": (3.141592653589793, True), "R180": (3.141592653589793, False)}


def _um(value, grid):
    if value % grid:
        raise GeometryError(f"coordinate {value} nm is off the {grid} nm grid")
    return value / 1000


def to_gdstk(kit, cell, devices):
    out = gdstk.Cell(cell.name)
    for layer_name, rect in cell.rects:
        layer = kit.layer(layer_name)
        out.add(gdstk.rectangle((_um(rect.x0, kit.grid), _um(rect.y0, kit.grid)),
                                (_um(rect.x1, kit.grid), _um(rect.y1, kit.grid)),
                                layer=layer.number, datatype=layer.datatype))
    for device, x, y, orientation in cell.refs:
        rotation, reflection = _ROTATION[orientation]
        devices[device.name] = device.cell
        out.add(gdstk.Reference(device.cell, (_um(x, kit.grid), _um(y, kit.grid)),
                                rotation=rotation, x_reflection=reflection))
    for layer_name, text, rect in cell.pins:
        layer = kit.layer(layer_name)
        if layer.pin < 0:
            raise GeometryError(f"layer {layer_name} takes no pin")
        out.add(gdstk.rectangle((_um(rect.x0, kit.grid), _um(rect.y0, kit.grid)),
                                (_um(rect.x1, kit.grid), _um(rect.y1, kit.grid)),
                                layer=layer.number, datatype=layer.pin))
        out.add(_label(kit, text, rect, layer.number, layer.pin))
    for layer_name, text, rect in cell.labels:
        layer = kit.layer(layer_name)
        if layer.label < 0:
            raise GeometryError(f"layer {layer_name} takes no label")
        out.add(_label(kit, text, rect, layer.number, layer.label))
    return out


def _label(kit, text, rect, number, texttype):
    x = snap_down(rect.cx2 // 2, kit.grid)
    y = snap_down(rect.cy2 // 2, kit.grid)
    return gdstk.Label(text, (_um(x, kit.grid), _um(y, kit.grid)), layer=number, texttype=texttype)


def write(kit, cell, path):
    devices = {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = to_gdstk(kit, cell, devices)
    for name in sorted(devices):
        library.add(devices[name])
    library.add(top)
    library.write_gds(path, timestamp=STAMP)
