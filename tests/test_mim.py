import klayout.db as db
import pytest

from designs.prims import build as prims
from finmatch import gds
from finmatch.geometry import Rect
from finmatch.kit import KitError
from finmatch.primitives.mim import check, mim_array, pattern
from tests.prims import build_refuses

SIZES = {"mim_s": 2, "mim_m": 4, "mim_l": 6}
MIM = (89, 44)
METALS = {"metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}
CUTS = {"via2": (69, 44), "via3": (70, 44)}
LABELS = {"metal2": (69, 16), "metal4": (71, 16)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    prims.build("sky130", out=str(out), only=list(SIZES))
    return out


def draw(kit, built, name):
    _, params = prims.cells()[name]
    return mim_array(kit, name, device_dir=str(built / "devices"), **params)


def dielectric(instance):
    return instance.device.diff.transformed(instance.orientation, instance.x, instance.y)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def boxes(layout, layer):
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


def test_cells_build(built):
    for name in SIZES:
        assert (built / "gds" / f"{name}.gds").stat().st_size > 0
        assert (built / "spice" / f"{name}.spice").stat().st_size > 0


def assert_centroids_coincide(array, size):
    moments = {}
    for group in "AB":
        units = [dielectric(i) for i in array.group(group)]
        assert len(units) == size * size // 2
        area = sum(u.width * u.height for u in units)
        moments[group] = (area, sum(u.width * u.height * u.cx2 for u in units),
                          sum(u.width * u.height * u.cy2 for u in units))

    # exact in integers: first moments over areas, cross-multiplied
    (area_a, x_a, y_a), (area_b, x_b, y_b) = moments["A"], moments["B"]
    assert x_a * area_b == x_b * area_a
    assert y_a * area_b == y_b * area_a


@pytest.mark.parametrize("name", SIZES)
def test_centroids_coincide(kit, built, name):
    assert_centroids_coincide(draw(kit, built, name), SIZES[name])


@pytest.mark.parametrize("size", [2, 4, 6, 8])
def test_pattern_is_common_centroid(size):
    letters = pattern(size)
    for group in "AB":
        cells = [(r, c) for r in range(size) for c in range(size) if letters[r][c] == group]
        assert len(cells) == size * size // 2
        assert sum(r for r, _ in cells) * 2 == (size - 1) * len(cells)
        assert sum(c for _, c in cells) * 2 == (size - 1) * len(cells)
    if size == 2:
        assert letters == [["A", "B"], ["B", "A"]]


def ring_places(instances, size):
    """Each unit's doubled dielectric centre, the column and row centres, and the places of the ring."""
    centres = {i.name: (dielectric(i).cx2, dielectric(i).cy2) for i in instances}
    xs = sorted({x for x, _ in centres.values()})
    ys = sorted({y for _, y in centres.values()})
    assert len(xs) == len(ys) == size + 2
    assert len(centres) == len(set(centres.values())) == (size + 2) ** 2
    border = {(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    return centres, xs, ys, border


@pytest.mark.parametrize("name", SIZES)
def test_dummy_ring(kit, built, name):
    array = draw(kit, built, name)
    size = SIZES[name]
    centres, xs, ys, border = ring_places(array.instances, size)
    dummies = {centres[i.name]: i for i in array.dummies}
    assert set(dummies) == border
    for instance in array.instances:
        if instance.group != "dummy":
            x, y = centres[instance.name]
            assert xs[0] < x < xs[-1] and ys[0] < y < ys[-1]

    # both plates of a dummy on one bottom net, the nets in equal numbers and mirrored left to right
    for (x, y), instance in dummies.items():
        net = instance.nets["c1"]
        assert instance.nets["c0"] == net
        assert dummies[(xs[0] + xs[-1] - x, y)].nets["c1"] == {"c1b": "c2b", "c2b": "c1b"}[net]
    counts = [sum(i.nets["c1"] == net for i in dummies.values()) for net in ("c1b", "c2b")]
    assert counts == [2 * (size + 1)] * 2


@pytest.mark.parametrize("name", SIZES)
def test_layout_matches_instances(kit, built, name):
    array = draw(kit, built, name)
    layout = read(built / "gds" / f"{name}.gds")
    drawn = boxes(layout, MIM)
    listed = sorted((r.x0, r.y0, r.x1, r.y1) for r in map(dielectric, array.instances))
    assert drawn == listed


@pytest.mark.parametrize("name", SIZES)
def test_pins_and_schematic(kit, built, name):
    layout = read(built / "gds" / f"{name}.gds")
    top = layout.top_cell()
    assert top.name == name
    labels = {}
    for metal, layer in LABELS.items():
        drawn = db.Region(top.shapes(layout.layer(*METALS[metal])))
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text_string] = metal
                point = db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
                assert not (drawn & db.Region(point)).is_empty(), shape.text_string
    assert labels == {"c1t": "metal4", "c2t": "metal4", "c1b": "metal2", "c2b": "metal2"}

    lines = (built / "spice" / f"{name}.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {name} c1t c1b c2t c2b"]
    units = [line.split() for line in lines if "sky130_fd_pr__cap_mim_m3_1" in line]
    size = SIZES[name]
    assert len(units) == (size + 2) ** 2
    assert sum(words[1:3] == ["c1t", "c1b"] for words in units) == size * size // 2
    assert sum(words[1:3] == ["c2t", "c2b"] for words in units) == size * size // 2
    assert all(words[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for words in units)


# FOREIGN METAL OVER A DIELECTRIC
def foreign_metal(path, instances):
    """Metal3 and metal4 of each traced net that lies over a unit on none of that net's plates."""
    layout = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    drawn = {**METALS, **CUTS}
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in drawn.items()}
    mim = l2n.make_layer(layout.layer(*MIM), "mim")
    texts = {name: l2n.make_text_layer(layout.layer(*layer), f"{name}_pin") for name, layer in LABELS.items()}

    # via3 on the dielectric reaches the top plate, elsewhere the metal3 plate
    top_cuts = layers["via3"] & mim
    plate_cuts = layers["via3"] - mim
    l2n.register(top_cuts, "via3_top")
    l2n.register(plate_cuts, "via3_plate")
    for layer in (layers["metal2"], layers["metal3"], layers["metal4"], mim):
        l2n.connect(layer)
    l2n.connect(layers["metal2"], layers["via2"])
    l2n.connect(layers["via2"], layers["metal3"])
    l2n.connect(layers["metal3"], plate_cuts)
    l2n.connect(plate_cuts, layers["metal4"])
    l2n.connect(mim, top_cuts)
    l2n.connect(top_cuts, layers["metal4"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    units = []
    for instance in instances:
        box = dielectric(instance)
        units.append((db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)), set(instance.nets.values())))
    (circuit,) = [c for c in l2n.netlist().each_circuit() if c.name == layout.top_cell().name]
    found = []
    for net in circuit.each_net():
        for metal in ("metal3", "metal4"):
            shapes = l2n.shapes_of_net(net, layers[metal], True)
            for box, nets in units:
                if net.name not in nets and not (shapes & box).is_empty():
                    found.append((net.name, metal, box.bbox().center().x, box.bbox().center().y))
    return found


def test_no_foreign_metal_over_dielectric(kit, built):
    array = draw(kit, built, "mim_s")
    assert foreign_metal(built / "gds" / "mim_s.gds", array.instances) == []


def test_foreign_metal_is_found(kit, built, tmp_path):
    """A c1t strap from a C1 top plate down onto the rim of the C2 unit below it must be reported."""
    array = draw(kit, built, "mim_s")
    units = {(dielectric(i).cx2, dielectric(i).cy2): i for i in array.instances}
    victim, above = next((dielectric(i), dielectric(units[key]))
                         for i in array.group("B")
                         for key in units if units[key].group == "A"
                         and key[0] == dielectric(i).cx2 and key[1] > dielectric(i).cy2)

    # clear of the victim's own metal4, which stops 195 nm inside its dielectric
    x = victim.cx2 // 2
    array.cell.add("metal4", Rect(x - 500, victim.y1 - 145, x, above.y0 + 500))
    path = tmp_path / "mim_s.gds"
    gds.write(kit, array.cell, str(path))
    found = foreign_metal(path, array.instances)
    assert found == [("c1t", "metal4", x, victim.cy2 // 2)]


# BAD PARAMETERS
BAD_PARAMETERS = [
    pytest.param({"size": 3}, "array size 3 must be an even whole number of at least 2", id="odd-size"),
    pytest.param({"size": 0}, "array size 0 must be an even whole number of at least 2", id="no-size"),
    pytest.param({"w": 10003}, "width 10003 nm is not on the 5 nm grid", id="off-grid-unit"),
    pytest.param({"l": 1995}, "length 1995 nm is under the kit's minimum of 2000 nm", id="under-2-um"),
    pytest.param({"w": 30005}, "width 30005 nm is over the kit's maximum of 30000 nm", id="over-30-um"),
]


def bad_array(change):
    return dict({"w": 10000, "l": 10000, "size": 2}, **change)


@pytest.mark.parametrize("change, message", BAD_PARAMETERS)
def test_array_refuses(kit, tmp_path, change, message):
    params = bad_array(change)
    with pytest.raises(ValueError, match=message):
        check(kit, params["w"], params["l"], params["size"])
    with pytest.raises(ValueError, match=message):
        mim_array(kit, "mim_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("change, message", BAD_PARAMETERS)
def test_build_refuses(monkeypatch, tmp_path, change, message):
    monkeypatch.setattr(prims, "cells", lambda: {"mim_bad": ("mim", bad_array(change))})
    build_refuses(tmp_path, ValueError, message)


def test_unknown_kit_refused(tmp_path):
    build_refuses(tmp_path, KitError, "unknown kit 'nokit'", kit="nokit", only=["mim_s"])
