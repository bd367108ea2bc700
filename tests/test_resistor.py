import klayout.db as db
import pytest

from designs.prims import build as prims
from finmatch import device, gds
from finmatch.kit import KitError
from finmatch.primitives import resistor
from finmatch.primitives.resistor import check, resistor_string
from tests.prims import build_refuses

NAMES = ["res_s", "res_m", "res_l"]
ORDERS = {
    "res_s": "D ABBA D",
    "res_m": "D ABBAABBA D",
    "res_l": "D ABBAABBAABBAABBA D",
}
PINS = {"r1a", "r1b", "r2a", "r2b", "b"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    prims.build("sky130", out=str(out), only=NAMES)
    return out


@pytest.fixture(scope="module")
def strings(kit, built):
    table = prims.cells()
    return {name: resistor_string(kit, name, device_dir=str(built / "devices"), **table[name][1])
            for name in NAMES}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_cells_are_built(built):
    for name in NAMES:
        assert (built / "gds" / f"{name}.gds").exists()
        assert (built / "spice" / f"{name}.spice").exists()


@pytest.mark.parametrize("name", NAMES)
def test_order(strings, name):
    row = sorted(strings[name].instances, key=lambda i: i.x)
    letters = "".join("D" if i.group == "dummy" else i.group for i in row)
    assert letters == ORDERS[name].replace(" ", "")
    assert len({i.y for i in row}) == 1
    assert len({b.x - a.x for a, b in zip(row, row[1:])}) == 1
    assert len({i.device.name for i in row}) == 1


@pytest.mark.parametrize("name", NAMES)
def test_centroids(strings, name):
    string = strings[name]
    first, second = string.group("A"), string.group("B")
    assert len(first) == len(second) == (len(ORDERS[name]) - 4) // 2
    assert sum(i.x for i in first) == sum(i.x for i in second)
    assert sum(i.y for i in first) == sum(i.y for i in second)


@pytest.mark.parametrize("name", NAMES)
def test_bodies_where_instances_are(built, strings, name):
    """The drawn bodies sit where the instance list says, so the centroids hold in the GDS."""
    layout = read(built / "gds" / f"{name}.gds")
    bodies = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(66, 13)))
    centres = sorted((box.center().x, box.center().y) for box in (p.bbox() for p in bodies.each()))
    string = strings[name]
    body = string.instances[0].device.diff
    assert centres == sorted((i.x + body.cx2 // 2, i.y + body.cy2 // 2) for i in string.instances)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("group, prefix", [("A", "r1"), ("B", "r2")])
def test_series_chain(strings, name, group, prefix):
    members = strings[name].group(group)
    left = {i.name: i for i in members}
    net, walked = f"{prefix}a", []
    while left:
        (step,) = [i for i in left.values() if net in (i.nets["r0"], i.nets["r1"])]
        net = step.nets["r1"] if step.nets["r0"] == net else step.nets["r0"]
        walked.append(left.pop(step.name).x)
    assert net == f"{prefix}b"
    assert walked == sorted(walked)
    assert {i.nets["b"] for i in members} == {"b"}


def test_dummies_on_ring(strings):
    for string in strings.values():
        assert [i.nets for i in string.dummies] == [{"r0": "b", "r1": "b", "b": "b"}] * 2


@pytest.mark.parametrize("segments", [4, 8, 16])
def test_joins_alike(segments):
    """Both resistors have as many joins in each channel, and joins on one level never overlap."""
    _, joins = resistor.chains(resistor.row_pattern(segments))
    for side in ("upper", "lower"):
        counts = [sum(1 for j in joins if j[0] == side and j[3].startswith(p)) for p in ("r1", "r2")]
        assert counts[0] == counts[1]
    levels = resistor.levels(joins)
    for a in joins:
        for b in joins:
            if a != b and a[0] == b[0] and levels[a] == levels[b]:
                assert a[2] < b[1] or b[2] < a[1]


@pytest.mark.parametrize("name", NAMES)
def test_pins(built, name):
    layout = read(built / "gds" / f"{name}.gds")
    top = layout.top_cell()
    labels = {shape.text_string: shape.text_pos.x
              for shape in top.shapes(layout.layer(68, 16)).each() if shape.is_text()}
    assert set(labels) == PINS
    assert labels["r1a"] < 0 and labels["r2a"] < 0
    assert labels["r1b"] > 0 and labels["r2b"] > 0
    lines = (built / "spice" / f"{name}.spice").read_text().splitlines()
    assert lines[0] == f".subckt {name} r1a r1b r2a r2b b"
    assert len([line for line in lines if line.startswith("X")]) == len(ORDERS[name].replace(" ", ""))


# BAD PARAMETERS
BAD_PARAMETERS = [
    pytest.param({"segments": 3}, ValueError, "3 segments cannot form ABBA", id="three"),
    pytest.param({"segments": 6}, ValueError, "6 segments cannot form ABBA", id="six"),
    pytest.param({"segments": 0}, ValueError, "0 segments cannot form ABBA", id="none"),
    pytest.param({"w": 400}, KeyError, "has no res 400 nm wide", id="no-model"),
    pytest.param({"l": 5003}, ValueError, "length 5003 nm is not on the 5 nm grid", id="off-grid-length"),
    pytest.param({"l": 505}, ValueError, "length 505 nm is under the kit's minimum of 510 nm", id="short"),
    # drawn 5010 nm long against a netlist of 5005
    pytest.param({"l": 5005}, ValueError, "length 5005 nm is not a multiple of 10 nm", id="half-grid"),
]


def bad_string(change):
    return dict({"w": 690, "l": 5000, "segments": 4}, **change)


@pytest.mark.parametrize("change, error, message", BAD_PARAMETERS)
def test_string_refuses(kit, tmp_path, change, error, message):
    params = bad_string(change)
    with pytest.raises(error, match=message):
        check(kit, **params)
    with pytest.raises(error, match=message):
        resistor_string(kit, "res_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("change, error, message", BAD_PARAMETERS)
def test_build_refuses(monkeypatch, tmp_path, change, error, message):
    monkeypatch.setattr(prims, "cells", lambda: {"res_bad": ("res", bad_string(change))})
    build_refuses(tmp_path, error, message)


def test_build_refuses_unknown_kit(tmp_path):
    build_refuses(tmp_path, KitError, "unknown kit 'nokit'", kit="nokit", only=NAMES)


# IMPLANT MARKERS
# A 2.85 um segment's marker reaches 0.2 um past its body, so at the poly
# pitch neighbours stand 0.08 um apart, under the 0.84 um of urpm.2 and
# rpm.2; the 0.69 um segments' markers overlap.
MARKERS = {"res": (79, 20), "res_p": (86, 20)}


def marker_pieces(path, kind):
    layout = read(path)
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MARKERS[kind]))).merged().count()


@pytest.mark.parametrize("kind, w, l, resistors", [
    ("res", 2850, 1060, None),
    ("res", 2850, 0, [("ra", 1060, "a", "b"), ("rb", 2000, "c", "d")]),
    ("res", 690, 5000, None),
    ("res_p", 2850, 5800, None),
    ("res_p", 2850, 0, [("ra", 5800, "a", "b"), ("rb", 2000, "c", "d")]),
])
def test_wide_markers_merge(kit, tmp_path, kind, w, l, resistors):
    wanted = (resistor.row_requests(kit, w, resistors, kind) if resistors
              else resistor.requests(kit, w, l, 4, kind))
    device.draw_all(kit, wanted, str(tmp_path / "sky130"))
    if resistors:
        drawn = resistor.resistor_row(kit, "wide", w, resistors, device_dir=str(tmp_path), kind=kind)
    else:
        drawn = resistor_string(kit, "wide", w=w, l=l, segments=4, device_dir=str(tmp_path), kind=kind)
    marker = resistor.marker_layer(kit, kind)
    bridges = [rect for layer, rect in drawn.cell.rects if layer == marker]
    assert bool(bridges) == (w == 2850)
    gds.write(kit, drawn.cell, str(tmp_path / "wide.gds"))
    assert marker_pieces(tmp_path / "wide.gds", kind) == 1
    other = next(k for k in MARKERS if k != kind)
    assert marker_pieces(tmp_path / "wide.gds", other) == 0


# The p+ body's segments carry its own model name in the netlist
def test_p_plus_segments_in_netlist(kit, tmp_path):
    device.draw_all(kit, resistor.requests(kit, 2850, 5800, 4, "res_p"), str(tmp_path / "sky130"))
    drawn = resistor_string(kit, "plus", w=2850, l=5800, segments=4, device_dir=str(tmp_path), kind="res_p")
    models = {i.device.model for i in drawn.instances}
    assert models == {"sky130_fd_pr__res_high_po_2p85"}


def test_string_refuses_a_kind_that_is_no_resistor(kit):
    with pytest.raises(ValueError, match="cap is no resistor kind"):
        check(kit, 2850, 5800, 4, "cap")


def test_row_refuses_a_kind_that_is_no_resistor(kit):
    with pytest.raises(ValueError, match="nmos is no resistor kind"):
        resistor.check_row(kit, 350, [("ra", 5000, "a", "b")], kind="nmos")
