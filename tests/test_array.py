import re
from fractions import Fraction

import klayout.db as db
import pytest

from designs.coa import groups
from finmatch import device, gds, rulefile, rules
from finmatch.device import DeviceRequest
from finmatch.kit import KitError
from finmatch.primitives.array import Member, check, common_centroid_array, pattern, requests
from finmatch.rulefile import Group

CELLS = ["copies", "cmsink", "cmin", "outn", "loads", "tailc"]
CENTROID = ["copies", "cmsink", "cmin", "outn", "tailc"]     # loads stand side by side
DIFF = (65, 20)
TAP = (65, 44)
METALS = {"metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20)}
LABELS = {"metal1": (68, 16), "metal2": (69, 16), "metal3": (70, 16)}
MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}


def members(counts):
    return [Member(name, units, f"d{name}", f"g{name}", "s") for name, units in zip("abcdef", counts)]


# PATTERN
SETS = [
    pytest.param([4, 4], 1, id="two-1-row"),
    pytest.param([4, 4], 2, id="two-2-rows"),
    pytest.param([4, 4], 4, id="two-4-rows"),
    pytest.param([20, 20, 10, 10, 10, 10], 4, id="copies"),
    pytest.param([4, 4, 2, 2], 2, id="four-2-rows"),
    pytest.param([1, 2, 2], 1, id="odd-1-row"),
    pytest.param([1, 4, 4], 3, id="odd-3-rows"),
]


@pytest.mark.parametrize("counts, rows", SETS)
def test_pattern_is_point_symmetric(counts, rows):
    chosen = members(counts)
    letters = pattern(chosen, rows)
    columns = sum(counts) // rows
    assert len(letters) == rows and all(len(row) == columns for row in letters)
    for r in range(rows):
        for c in range(columns):
            assert letters[r][c] == letters[rows - 1 - r][columns - 1 - c]

    # offsets from the centre in half cells, summed exactly per member
    for member in chosen:
        cells = [(r, c) for r in range(rows) for c in range(columns) if letters[r][c] == member.name]
        assert len(cells) == member.units
        assert sum(2 * c - (columns - 1) for _, c in cells) == 0
        assert sum(2 * r - (rows - 1) for r, _ in cells) == 0
        if member.units % 2:
            assert letters[rows // 2][columns // 2] == member.name


def test_small_patterns():
    assert pattern(members([2, 2]), 1) == [["a", "b", "b", "a"]]
    assert pattern(members([2, 2]), 2) == [["a", "b"], ["b", "a"]]
    assert pattern(members([1, 2, 2]), 1) == [["b", "c", "a", "c", "b"]]


@pytest.mark.parametrize("counts, rows", SETS)
def test_pattern_without_centroid_is_contiguous(counts, rows):
    chosen = members(counts)
    letters = pattern(chosen, rows, centroid=False)
    cells = [name for row in letters for name in row]
    assert cells == [m.name for m in chosen for _ in range(m.units)]


# BAD REQUESTS
UNIT = {"kind": "nmos", "w": 1000, "l": 500, "fingers": 2}
PAIR = [Member("a", 2, "da", "ga", "s"), Member("b", 2, "db", "gb", "s")]
BAD = [
    pytest.param({"members": members([1, 1, 2])}, "members a, b have odd unit counts", id="two-odd"),
    # One odd member makes the total odd, so it never fills an even number of
    # rows or gives an even number of columns. Such a request is refused as
    # units that do not fill the rows.
    pytest.param({"members": members([1, 4, 4]), "rows": 2}, "9 units do not fill 2 rows", id="odd-in-even-rows"),
    pytest.param({"members": members([4, 2]), "rows": 4}, "6 units do not fill 4 rows", id="not-filled"),
    pytest.param({"members": members([0, 2])}, "member a: 0 units must be a whole number of at least 1",
                 id="no-units"),
    pytest.param({"members": members([1.5, 2])}, "member a: 1.5 units must be a whole number", id="fraction"),
    pytest.param({"members": [PAIR[0], Member("b", 2, "da", "gb", "s")]}, "members share a drain net (da, da)",
                 id="shared-drain"),
    pytest.param({"members": [PAIR[0], Member("b", 2, "vss", "gb", "s")]}, "drain net vss is the bulk net",
                 id="bulk-drain"),
    pytest.param({"members": [PAIR[0], Member("b", 2, "db", "gb", "db")]},
                 "member b has its drain and source on one net, db", id="drain-is-source"),
    pytest.param({"kind": "npn"}, "an array is drawn of nmos or pmos units, not npn", id="unknown-kind"),
    pytest.param({"w": 1003}, "width 1003 nm is not on the 5 nm grid", id="off-grid"),
    pytest.param({"l": 145}, "length 145 nm is under the kit's minimum of 150 nm", id="short"),
    pytest.param({"rows": 0}, "0 rows must be a whole number of at least 1", id="no-rows"),
    # units of b would belong to both members of the rule file's sd group
    pytest.param({"members": [Member("a", 2, "x", "g", "vss"), Member("b", 2, "y", "vc", "x")]},
                 "drain net x of a is the source of b", id="stacked"),
    pytest.param({"members": [Member("dummy", 2, "x", "g", "vss"), PAIR[1]]}, "no member may be named dummy",
                 id="named-dummy"),
]


@pytest.mark.parametrize("change, message", BAD)
def test_array_refuses(kit, tmp_path, change, message):
    params = dict(UNIT, members=PAIR, rows=1, bulk="vss")
    params.update(change)
    with pytest.raises(ValueError, match=re.escape(message)):
        check(kit, **params)
    with pytest.raises(ValueError, match=re.escape(message)):
        common_centroid_array(kit, "array_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))


def test_build_refuses_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        groups.build("nokit", out=str(tmp_path), only=["cmin"])
    assert not list(tmp_path.rglob("*.gds"))


def test_requests(kit):
    unit, dummy = requests(kit, "pmos", 1850, 1000, 2)
    assert unit == DeviceRequest("sky130", "pmos", 1850, 1000, 2)
    assert dummy == DeviceRequest("sky130", "pmos", 1850, 1000, 1)


# BUILT COA GROUPS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("coa")
    rows = groups.build("sky130", out=str(out), only=CELLS)
    return out, rows


@pytest.fixture(scope="module")
def sizes():
    return groups.read_sizes(f"{groups.HERE}/sky130.toml")


def drawn(kit, built, sizes, name):
    """The group's primitive drawn again from the built devices, and the group."""
    out, _ = built
    (group,) = [g for g in groups.resolve(sizes) if g.name == name]
    return groups.draw(kit, group, sizes, str(out / "devices")), group


def paths(built, name):
    out, _ = built
    cell = f"coa_{name}"
    return out / "gds" / f"{cell}.gds", out / "gds" / f"{cell}.rules.json", out / "spice" / f"{cell}.spice"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001, abs=1e-12)
    return layout


def body(instance):
    return instance.device.diff.transformed(instance.orientation, instance.x, instance.y)


@pytest.mark.parametrize("name", CELLS)
def test_rules_pass(built, name):
    gds_path, rules_path, _ = paths(built, name)
    assert rules.check(str(gds_path), str(rules_path)) == []


RULE_GROUPS = {
    "copies": ([Group("array", "sd", ["inp", "inn", "ocp", "ocn", "xcp", "xcn"], ["vss"], ratio=[2, 2, 1, 1, 1, 1])],
               []),
    "cmsink": ([Group("array", "sd", ["vcm", "scp", "scn"], ["vss"], ratio=[1, 2, 2])], []),
    "cmin": ([Group("array", "sd", ["el", "vcm"], ["es"], ratio=[1, 1])], []),
    "outn": ([Group("array", "sd", ["dp", "outp", "qp", "dn", "outn", "qn"], ["vss"], ratio=[1] * 6)], []),
    "loads": ([], [Group("array", "sd", ["el", "tl", "vt2"], ["vss"])]),
    "tailc": ([], [Group("array", "sd", ["tail"], ["vss"])]),
}


@pytest.mark.parametrize("name", CELLS)
def test_rule_file(built, name):
    _, rules_path, _ = paths(built, name)
    assert rulefile.read(rules_path) == (f"coa_{name}", "sky130", *RULE_GROUPS[name])


@pytest.mark.parametrize("name", CELLS)
def test_bodies_where_listed(kit, built, sizes, name):
    array, _ = drawn(kit, built, sizes, name)
    layout = read(paths(built, name)[0])
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*DIFF)))
    found = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each()))
    listed = sorted((r.x0, r.y0, r.x1, r.y1) for r in map(body, array.instances))
    assert found == listed


@pytest.mark.parametrize("name", CELLS)
def test_traced_nets_match_instances(kit, built, sizes, name):
    """Every traced finger lies in one listed unit and reaches that unit's gate, drain and source nets."""
    array, _ = drawn(kit, built, sizes, name)
    trace = rules.Trace(kit, str(paths(built, name)[0]))
    fingers = {}
    for finger in trace.devices:
        centre = finger.box.center()
        (instance,) = [i for i in array.instances
                       if body(i).x0 < centre.x < body(i).x1 and body(i).y0 < centre.y < body(i).y1]
        fingers[instance.name] = fingers.get(instance.name, 0) + 1
        assert finger.nets["G"] == instance.nets["g"], instance.name
        assert sorted((finger.nets["S"], finger.nets["D"])) == sorted((instance.nets["s"], instance.nets["d"])), \
            instance.name
    assert fingers == {i.name: i.device.request.fingers for i in array.instances}


@pytest.mark.parametrize("name", CENTROID)
def test_member_centroids_at_origin(kit, built, sizes, name):
    array, group = drawn(kit, built, sizes, name)
    for member in group.devices:
        units = [body(i) for i in array.group(member.name)]
        assert units
        assert sum(u.cx2 for u in units) == 0, member.name
        assert sum(u.cy2 for u in units) == 0, member.name


@pytest.mark.parametrize("name", CELLS)
def test_rows_end_in_dummies(kit, built, sizes, name):
    array, group = drawn(kit, built, sizes, name)
    chosen = [Member(d.name, sizes[d.size]["fingers"] // group.options["fingers"], *d.nets[:3])
              for d in group.devices]
    letters = pattern(chosen, group.options["rows"], group.options.get("centroid", True))
    unit, dummy = requests(kit, group.kind, group.size["w"], group.size["l"], group.options["fingers"])
    bulk = {"d": group.bulk, "g": group.bulk, "s": group.bulk, "b": group.bulk}
    ys = sorted({i.y for i in array.instances})
    assert len(ys) == group.options["rows"]
    for y, expected in zip(ys, letters):
        row = sorted((i for i in array.instances if i.y == y), key=lambda i: i.x)
        assert row[0].group == row[-1].group == "dummy"
        assert row[0].nets == row[-1].nets == bulk
        assert row[0].device.request == row[-1].device.request == dummy
        assert [i.group for i in row[1:-1]] == expected
        assert all(i.device.request == unit for i in row[1:-1])


@pytest.mark.parametrize("name", CELLS)
def test_ring_bar_between_rows(kit, built, sizes, name):
    """The ring's tap is one piece with a hole for each row."""
    array, group = drawn(kit, built, sizes, name)
    layout = read(paths(built, name)[0])
    taps = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*TAP))).merged()
    (ring,) = list(taps.each())
    holes = [db.Polygon(list(ring.each_point_hole(n))) for n in range(ring.holes())]
    assert len(holes) == group.options["rows"]
    for y in sorted({i.y for i in array.instances}):
        row = db.Region()
        for instance in array.instances:
            if instance.y == y:
                rect = body(instance)
                row.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        assert sum((row - db.Region(hole)).is_empty() for hole in holes) == 1, y


@pytest.mark.parametrize("name", CELLS)
def test_schematic(kit, built, sizes, name):
    array, group = drawn(kit, built, sizes, name)
    model = MODELS[group.kind]
    lines = paths(built, name)[2].read_text().splitlines()
    assert lines[0] == f".subckt coa_{name} {' '.join(array.pins)}"
    assert lines[-1] == f".ends coa_{name}"
    devices = [line.split() for line in lines[1:-1]]
    expected = []
    for instance in array.instances:
        nets = [instance.nets[t] for t in "dgsb"]
        request = instance.device.request
        for finger in range(request.fingers):
            expected.append([f"X{instance.name}F{finger}", *nets, model,
                             f"w={request.w / 1000:g}", f"l={request.l / 1000:g}", "nf=1"])
    assert devices == expected


@pytest.mark.parametrize("name", CELLS)
def test_pins_labelled_on_metal(kit, built, sizes, name):
    array, group = drawn(kit, built, sizes, name)
    layout = read(paths(built, name)[0])
    top = layout.top_cell()
    labels = []
    for metal, layer in LABELS.items():
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*METALS[metal])))
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels.append((shape.text_string, metal))
                point = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                assert not (metal_region & point).is_empty(), shape.text_string
    expected = [(pin, "metal1" if pin == group.bulk else "metal2") for pin in array.pins]
    assert sorted(labels) == sorted(expected)


# REPORTED AREA

def test_reported_area_matches_the_gds(built):
    out, rows = built
    line = next(line for line in groups.report(rows).splitlines() if line.startswith("coa_copies "))
    _, width, height, area = line.split()
    layout = read(out / "gds" / "coa_copies.gds")
    box = layout.top_cell().bbox()
    assert next((w, h) for cell, w, h in rows if cell == "coa_copies") == (box.width(), box.height())

    # printed to 10 nm and to the nearest um2 of the box's own product
    assert abs(Fraction(width) * 1000 - box.width()) <= 5
    assert abs(Fraction(height) * 1000 - box.height()) <= 5
    assert int(area) == round(Fraction(box.width() * box.height(), 10 ** 6))
