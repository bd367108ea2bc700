import re

import klayout.db as db
import pytest

from designs.prims import build as prims
from finmatch import device, gds, rulefile, rules, schematic
from finmatch.kit import KitError
from finmatch.primitives.mim import check, mim_array, requests
from tests.prims import build_refuses
from tests.test_mim import LABELS, METALS, assert_centroids_coincide, dielectric, foreign_metal, read, ring_places

# name: size, capacitors
CELLS = {"cb_2": (2, 2), "cb_6": (6, 2), "one_1": (1, 1), "one_2": (2, 1)}
SHARED = [name for name, (_, capacitors) in CELLS.items() if capacitors == 2]
SINGLE = [name for name, (_, capacitors) in CELLS.items() if capacitors == 1]
JOINED = "label cb stands on pieces of metal that are not joined"


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("patterns")
    device.draw_all(kit, requests(kit, 10000, 10000, 2), str(out / "devices" / kit.name))
    cells = {}
    for name, (size, capacitors) in CELLS.items():
        primitive = mim_array(kit, name, size=size, bottom="shared", capacitors=capacitors,
                              device_dir=str(out / "devices"))
        gds.write(kit, primitive.cell, str(out / f"{name}.gds"))
        schematic.write(primitive, str(out / f"{name}.spice"))
        rulefile.write(str(out / f"{name}.rules.json"), name, kit.name, primitive.groups, primitive.guarded)
        cells[name] = primitive
    return out, cells


def judge(folder, name):
    return rules.check(str(folder / f"{name}.gds"), str(folder / f"{name}.rules.json"))


# LAYOUT RULES AND RULE FILES

@pytest.mark.parametrize("name", CELLS)
def test_layout_rules_pass(built, name):
    folder, _ = built
    assert judge(folder, name) == []


@pytest.mark.parametrize("name", CELLS)
def test_rule_file(built, name):
    folder, _ = built
    cell, kit, groups, guarded = rulefile.read(folder / f"{name}.rules.json")
    assert (cell, kit) == (name, "sky130")
    matched = [(g.name, g.split, g.members, g.rails) for g in groups]
    ringed = [(g.name, g.split, g.members, g.rails) for g in guarded]
    if name in SHARED:
        assert (matched, ringed) == ([("array", "top", ["c1t", "c2t"], ["cb"])], [])
    else:
        assert (matched, ringed) == ([], [("array", "top", ["c1t"], ["cb"])])


# PINS AND SCHEMATIC

@pytest.mark.parametrize("name", CELLS)
def test_pins_and_schematic(built, name):
    folder, cells = built
    size, capacitors = CELLS[name]
    layout = read(folder / f"{name}.gds")
    top = layout.top_cell()
    labels = []
    for metal, layer in LABELS.items():
        drawn = db.Region(top.shapes(layout.layer(*METALS[metal])))
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels.append((shape.text_string, metal))
                point = db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
                assert not (drawn & db.Region(point)).is_empty(), shape.text_string

    # one cb label on each bottom bus
    if capacitors == 2:
        assert sorted(labels) == [("c1t", "metal4"), ("c2t", "metal4"), ("cb", "metal2"), ("cb", "metal2")]
        ports = "c1t c2t cb"
    else:
        assert sorted(labels) == [("c1t", "metal4"), ("cb", "metal2")]
        ports = "c1t cb"
    assert cells[name].pins == ports.split()

    lines = (folder / f"{name}.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {name} {ports}"]
    units = [line.split() for line in lines if "sky130_fd_pr__cap_mim_m3_1" in line]
    assert len(units) == (size + 2) ** 2
    assert all(words[2] == "cb" for words in units)
    assert all(words[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for words in units)
    tops = [words[1] for words in units]
    if capacitors == 2:
        assert (tops.count("c1t"), tops.count("c2t")) == (size * size // 2, size * size // 2)
    else:
        assert tops.count("c1t") == size * size
    assert tops.count("cb") == (size + 2) ** 2 - size * size


@pytest.mark.parametrize("name", CELLS)
def test_layout_matches_instances(built, name):
    folder, cells = built
    layout = read(folder / f"{name}.gds")
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(89, 44)))
    drawn = sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))
    listed = sorted((r.x0, r.y0, r.x1, r.y1) for r in map(dielectric, cells[name].instances))
    assert drawn == listed


# PLACEMENT

@pytest.mark.parametrize("name", SHARED)
def test_centroids_coincide(built, name):
    _, cells = built
    assert_centroids_coincide(cells[name], CELLS[name][0])


@pytest.mark.parametrize("name", CELLS)
def test_dummy_ring_is_closed(built, name):
    _, cells = built
    size, capacitors = CELLS[name]
    primitive = cells[name]
    centres, _, _, border = ring_places(primitive.instances, size)
    assert {centres[i.name] for i in primitive.dummies} == border
    assert all(i.nets == {"c0": "cb", "c1": "cb"} for i in primitive.dummies)
    active = [i for i in primitive.instances if i.group != "dummy"]
    assert {i.group for i in active} == ({"A", "B"} if capacitors == 2 else {"A"})
    assert all(i.nets["c1"] == "cb" for i in active)


@pytest.mark.parametrize("name", SHARED)
def test_bottom_metal_turns_onto_itself(built, name):
    """C1's lines rise and C2's fall, so the metal2 turned about the array's centre is the same metal2."""
    _, cells = built
    primitive = cells[name]
    boxes = [dielectric(i) for i in primitive.instances]
    cx2 = min(b.x0 for b in boxes) + max(b.x1 for b in boxes)
    cy2 = min(b.y0 for b in boxes) + max(b.y1 for b in boxes)
    metal = {rect for layer, rect in primitive.cell.rects if layer == "metal2"}
    turned = {rect.transformed("R180", cx2, cy2) for rect in metal}
    assert turned == metal


# ONE BOTTOM NET

@pytest.mark.parametrize("name", CELLS)
def test_bottom_net_is_one_piece(kit, built, name):
    folder, _ = built
    size, capacitors = CELLS[name]
    trace = rules.Trace(kit, str(folder / f"{name}.gds"))
    assert trace.opens == [] and trace.shorts == []
    assert len(trace.devices) == (size + 2) ** 2
    assert {d.nets["B"] for d in trace.devices} == {trace.labels["cb"]}
    tops = [d.nets["A"] for d in trace.devices]
    for net in ("c1t", "c2t")[:capacitors]:
        assert tops.count(trace.labels[net]) == size * size // capacitors


def test_cut_join_is_found(kit, built, tmp_path):
    """The shared array is the split one plus the joins; without them cb is two pieces."""
    folder, cells = built
    split = mim_array(kit, "cb_2", size=2, device_dir=str(folder / "devices"))
    shared = mim_array(kit, "cb_2", size=2, bottom="shared", device_dir=str(folder / "devices"))
    joins = [entry for entry in shared.cell.rects if entry not in split.cell.rects]
    assert len(joins) == 4 and all(layer == "metal2" for layer, _ in joins)

    shared.cell.rects = [entry for entry in shared.cell.rects if entry not in joins]
    gds.write(kit, shared.cell, str(tmp_path / "cb_2.gds"))
    rulefile.write(str(tmp_path / "cb_2.rules.json"), "cb_2", kit.name, shared.groups, shared.guarded)
    assert JOINED in judge(tmp_path, "cb_2")
    assert JOINED not in judge(folder, "cb_2")


@pytest.mark.parametrize("name", CELLS)
def test_no_foreign_metal_over_dielectric(built, name):
    folder, cells = built
    assert foreign_metal(folder / f"{name}.gds", cells[name].instances) == []


# BAD PARAMETERS

SHARED_UNIT = {"w": 10000, "l": 10000, "size": 2, "bottom": "shared", "capacitors": 2}
SINGLE_UNIT = dict(SHARED_UNIT, size=1, capacitors=1)
BAD_PARAMETERS = [
    pytest.param(SHARED_UNIT, {"capacitors": 3}, "capacitors 3 must be 1 or 2", id="three-capacitors"),
    pytest.param(SHARED_UNIT, {"capacitors": 0}, "capacitors 0 must be 1 or 2", id="no-capacitor"),
    pytest.param(SHARED_UNIT, {"bottom": "both"}, "bottom 'both' is not one of split, shared", id="unknown-bottom"),
    pytest.param(SINGLE_UNIT, {"bottom": "split"}, "a single capacitor needs bottom='shared'", id="single-split"),
    pytest.param(SHARED_UNIT, {"size": 3}, "array size 3 must be an even whole number of at least 2",
                 id="shared-odd-size"),
    pytest.param(SHARED_UNIT, {"size": 0}, "array size 0 must be an even whole number of at least 2",
                 id="shared-no-size"),
    pytest.param(SINGLE_UNIT, {"size": 0}, "array size 0 must be a whole number of at least 1", id="single-no-size"),
    pytest.param(SINGLE_UNIT, {"size": 1.5}, "array size 1.5 must be a whole number of at least 1",
                 id="single-part-size"),
    pytest.param(SHARED_UNIT, {"w": 10003}, "width 10003 nm is not on the 5 nm grid", id="shared-off-grid"),
    pytest.param(SINGLE_UNIT, {"w": 10003}, "width 10003 nm is not on the 5 nm grid", id="single-off-grid"),
    pytest.param(SHARED_UNIT, {"l": 1995}, "length 1995 nm is under the kit's minimum of 2000 nm",
                 id="shared-under-2-um"),
    pytest.param(SINGLE_UNIT, {"l": 1995}, "length 1995 nm is under the kit's minimum of 2000 nm",
                 id="single-under-2-um"),
    pytest.param(SINGLE_UNIT, {"w": 30005}, "width 30005 nm is over the kit's maximum of 30000 nm",
                 id="single-over-30-um"),
]


@pytest.mark.parametrize("unit, change, message", BAD_PARAMETERS)
def test_pattern_refuses(kit, tmp_path, unit, change, message):
    params = dict(unit, **change)
    with pytest.raises(ValueError, match=re.escape(message)):
        check(kit, params["w"], params["l"], params["size"], params["bottom"], params["capacitors"])
    with pytest.raises(ValueError, match=re.escape(message)):
        mim_array(kit, "mim_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))


def test_unknown_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(prims, "cells", lambda: {"cb_6": ("mim", dict(SHARED_UNIT, size=6))})
    build_refuses(tmp_path, KitError, "unknown kit 'nokit'", kit="nokit")
