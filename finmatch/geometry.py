"""Rectangles in integer nanometres."""

from dataclasses import dataclass, field

ORIENTATIONS = ("R0", "MX", "MY", "R180")


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise GeometryError(f"rectangle with negative size: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx2(self):
        return self.x0 + self.x1     # twice the centre, to stay integer

    @property
    def cy2(self):
        return self.y0 + self.y1

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def move(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def transformed(self, orientation, dx, dy):
        x0, y0, x1, y1 = self.x0, self.y0, self.x1, self.y1
        if orientation == "MX":
            y0, y1 = -y1, -y0
        elif orientation == "MY":
            x0, x1 = -x1, -x0
        elif orientation == "R180":
            x0, x1, y0, y1 = -x1, -x0, -y1, -y0
        elif orientation != "R0":
            raise GeometryError(f"orientation {orientation} is not one of {ORIENTATIONS}")
        return Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def bounding(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def centred(centre_x2, centre_y2, width, height):
    """A rectangle of the given size around a centre given doubled."""
    if (centre_x2 - width) % 2 or (centre_y2 - height) % 2:
        raise GeometryError("centred rectangle falls between nanometres")
    x0 = (centre_x2 - width) // 2
    y0 = (centre_y2 - height) // 2
    return Rect(x0, y0, x0 + width, y0 + height)


def cut_array(box, size, space, enclosure):
    """Square cuts of `size` at `space`, centred in `box` shrunk by `enclosure`.

    The array is centred on the 5 nm grid, so a leftover of an odd number of
    grid steps goes to the high side.
    """
    inner = box.grow(-enclosure)
    if inner.width < size or inner.height < size:
        return []
    pitch = size + space
    nx = (inner.width - size) // pitch + 1
    ny = (inner.height - size) // pitch + 1
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = inner.x0 + snap_down((inner.width - span_x) // 2, 5)
    y0 = inner.y0 + snap_down((inner.height - span_y) // 2, 5)
    return [Rect(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for j in range(ny) for i in range(nx)]


def snap_down(value, grid):
    return (value // grid) * grid


def snap_up(value, grid):
    return -((-value) // grid) * grid


@dataclass
class Cell:
    """A layout cell: own rectangles by logical layer, placed device cells and pins."""

    name: str
    rects: list = field(default_factory=list)      # (layer, Rect)
    refs: list = field(default_factory=list)       # (device, x, y, orientation)
    pins: list = field(default_factory=list)       # (layer, text, Rect)
    labels: list = field(default_factory=list)     # (layer, text, Rect), not ports

    def add(self, layer, rect):
        self.rects.append((layer, rect))
        return rect

    def place(self, device, x, y, orientation="R0"):
        if orientation not in ORIENTATIONS:
            raise GeometryError(f"orientation {orientation} is not one of {ORIENTATIONS}")
        self.refs.append((device, x, y, orientation))

    def pin(self, layer, text, rect):
        """A pin over a drawn rectangle, labelled at its centre."""
        self.pins.append((layer, text, rect))

    def label(self, layer, text, rect):
        """A plain label at the centre of a drawn rectangle, which names a net but makes no port."""
        self.labels.append((layer, text, rect))

    def extent(self):
        """The box around every own rectangle and every placed device."""
        boxes = [rect for _, rect in self.rects]
        boxes += [device.bbox.transformed(orientation, x, y) for device, x, y, orientation in self.refs]
        return bounding(boxes)
