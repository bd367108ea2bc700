import re

import klayout.db as db
import pytest

from designs.prims import build as prims
from finmatch import gds
from finmatch.kit import KitError
from finmatch.primitives.pair import check, common_centroid_pair
from tests.prims import build_refuses

NAMES = [
    "pair_s", "pair_m", "pair_l", "spair_s", "spair_m", "spair_l", "pair_pmos_m", "spair_pmos_m",
    "ring_p_s", "ring_p_m", "ring_p_l", "ring_n_s", "ring_n_m", "ring_n_l",
    "mirror_s", "mirror_m", "mirror_l", "mirror_pmos_m",
    "mim_s", "mim_m", "mim_l",
    "res_s", "res_m", "res_l",
]
PAIRS = [name for name in NAMES if "pair" in name]
PORTS = {
    "pair": "da db ga gb s b",
    "spair": "da db sa sb g b",
    "pair_pmos": "da db ga gb s b",
    "spair_pmos": "da db sa sb g b",
    "ring_p": "d g s vss",
    "ring_n": "d g s vdd",
    "mirror": "iref iout vcas s b",
    "mirror_pmos": "iref iout vcas s b",
    "mim": "c1t c1b c2t c2b",
    "res": "r1a r1b r2a r2b b",
}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def points(layout):
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    yield cell.name, shape.text_pos
                else:
                    for edge in shape.polygon.each_edge():
                        yield cell.name, edge.p1
        for instance in cell.each_inst():
            yield cell.name, instance.trans.disp


def test_every_cell_is_built(built):
    assert sorted(path.stem for path in (built / "gds").glob("*.gds")) == sorted(NAMES)
    assert sorted(path.stem for path in (built / "spice").glob("*.spice")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_on_grid(built, name):
    layout = read(built / "gds" / f"{name}.gds")
    assert layout.dbu == pytest.approx(0.001)
    assert layout.cells() > 1
    off = [(cell, point.x, point.y) for cell, point in points(layout) if point.x % 5 or point.y % 5]
    assert off == []


def test_builds_are_identical(built, tmp_path):
    prims.build("sky130", out=str(tmp_path))
    for name in NAMES:
        first = (built / "gds" / f"{name}.gds").read_bytes()
        assert (tmp_path / "gds" / f"{name}.gds").read_bytes() == first, name


@pytest.mark.parametrize("name", NAMES)
def test_spice_ports(built, name):
    lines = (built / "spice" / f"{name}.spice").read_text().splitlines()
    ports = PORTS[name.rsplit("_", 1)[0]]
    assert [line for line in lines if line.lower().startswith(".subckt")] == [f".subckt {name} {ports}"]
    assert [line for line in lines if re.search(r"\bm=", line)] == []


@pytest.mark.parametrize("name", PAIRS)
def test_pair_groups(kit, built, name):
    _, params = prims.cells()[name]
    pair = common_centroid_pair(kit, name, device_dir=str(built / "devices"), **params)
    units = params["units"]
    first, second = pair.group("A"), pair.group("B")
    assert len(first) == len(second) == units
    assert len(pair.dummies) == 4

    # dummies at both ends of both rows
    rows = sorted({instance.y for instance in pair.instances})
    assert len(rows) == 2
    for y in rows:
        row = sorted((i for i in pair.instances if i.y == y), key=lambda i: i.x)
        assert [i.group for i in row].count("dummy") == 2
        assert row[0].group == row[-1].group == "dummy"

    # equal counts, so equal sums mean equal centroids
    assert sum(i.x for i in first) == sum(i.x for i in second)
    assert sum(i.y for i in first) == sum(i.y for i in second)


@pytest.mark.parametrize("name, well, implant", [
    ("pair_m", None, (94, 20)),
    ("pair_pmos_m", (64, 20), (93, 44)),
    ("mirror_m", None, (94, 20)),
    ("mirror_pmos_m", (64, 20), (93, 44)),
])
def test_ring_type_follows_devices(built, name, well, implant):
    layout = read(built / "gds" / f"{name}.gds")
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    tap, diff = region((65, 44)), region((65, 20))
    assert (tap - region(implant)).is_empty()
    if well:
        assert (tap - region(well)).is_empty()
        assert (diff - region(well)).is_empty()
    else:
        assert region((64, 20)).is_empty()


def test_cut_ring_gap(kit, built, tmp_path):
    _, params = prims.cells()["pair_m"]
    holes = {}
    diffs = {}
    for case, gap in (("default", None), ("cut", kit.rule("tap.diff_space") - 5)):
        pair = common_centroid_pair(kit, f"pair_{case}", ring_gap=gap,
                                    device_dir=str(built / "devices"), **params)
        path = tmp_path / f"pair_{case}.gds"
        gds.write(kit, pair.cell, str(path))
        layout = read(path)
        top = layout.top_cell()
        tap = db.Region(top.shapes(layout.layer(65, 44))).merged()
        assert tap.count() == 1
        (hole,) = [polygon.bbox() for polygon in tap.holes().each()]
        holes[case] = hole
        diffs[case] = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).bbox()

    default, cut = holes["default"], holes["cut"]
    assert diffs["cut"] == diffs["default"]
    assert (cut.left, cut.right) == (default.left + 5, default.right - 5)
    assert (cut.bottom, cut.top) == (default.bottom, default.top)
    assert diffs["default"].left - default.left == 270
    assert diffs["cut"].left - cut.left == 265


# BAD PARAMETERS
BAD_PARAMETERS = [
    pytest.param({"w": 1003}, "width 1003 nm is not on the 5 nm grid", id="off-grid-width"),
    pytest.param({"w": 415}, "width 415 nm is under the kit's minimum of 420 nm", id="narrow"),
    pytest.param({"l": 145}, "length 145 nm is under the kit's minimum of 150 nm", id="short"),
    pytest.param({"units": 0}, "0 units per device cannot form ABBA over BAAB", id="no-units"),
    pytest.param({"units": 3}, "3 units per device cannot form ABBA over BAAB", id="odd-units"),
    pytest.param({"sources": "shared"}, "sources 'shared' is not one of", id="unknown-sources"),
]


def bad_pair(change):
    params = dict(prims.UNIT, kind="nmos", units=4, sources="merged")
    params.update(change)
    return params


@pytest.mark.parametrize("change, message", BAD_PARAMETERS)
def test_pair_refuses(kit, tmp_path, change, message):
    params = bad_pair(change)
    with pytest.raises(ValueError, match=message):
        check(kit, params["kind"], params["w"], params["l"], params["fingers"],
              params["units"], params["sources"])
    with pytest.raises(ValueError, match=message):
        common_centroid_pair(kit, "pair_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("change, message", BAD_PARAMETERS)
def test_build_refuses(monkeypatch, tmp_path, change, message):
    monkeypatch.setattr(prims, "cells", lambda: {"pair_bad": ("pair", bad_pair(change))})
    build_refuses(tmp_path, ValueError, message)


def test_build_refuses_unknown_kit(tmp_path):
    build_refuses(tmp_path, KitError, "known kits: sky130", kit="nokit")
