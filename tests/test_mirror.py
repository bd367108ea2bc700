import pytest

from designs.prims import build as prims
from designs.prims.cells import MIRROR_UNIT
from finmatch.primitives.mirror import check, cascode_mirror, row_pattern

MIRRORS = ["mirror_s", "mirror_m", "mirror_l", "mirror_pmos_m"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    prims.build("sky130", out=str(out), only=MIRRORS)
    return out


def drawn(kit, built, name):
    _, params = prims.cells()[name]
    return cascode_mirror(kit, name, device_dir=str(built / "devices"), **params), params["ratio"]


@pytest.mark.parametrize("ratio, pattern", [
    (1, "ORRO"),
    (2, "OROORO"),
    (3, "OOROOROO"),
    (4, "OOROOOOROO"),
])
def test_row_pattern(ratio, pattern):
    assert "".join(row_pattern(ratio)) == pattern


@pytest.mark.parametrize("name", MIRRORS)
def test_rows(kit, built, name):
    mirror, ratio = drawn(kit, built, name)
    rows = sorted({instance.y for instance in mirror.instances})
    assert len(rows) == 2
    orders = []
    for y in rows:
        row = sorted((i for i in mirror.instances if i.y == y), key=lambda i: i.x)
        assert row[0].group == row[-1].group == "dummy"
        assert all(i.nets == {"d": "b", "g": "b", "s": "b", "b": "b"} for i in row if i.group == "dummy")
        orders.append("".join(i.group for i in row[1:-1]))
    assert orders == ["".join(row_pattern(ratio))] * 2


@pytest.mark.parametrize("name", MIRRORS)
def test_nets_and_centroids(kit, built, name):
    mirror, ratio = drawn(kit, built, name)
    lower = min(i.y for i in mirror.instances)
    drains = {}
    for instance in mirror.instances:
        if instance.group == "dummy":
            continue
        row = "mirror" if instance.y == lower else "cascode"
        drains.setdefault((row, instance.nets["d"]), []).append(instance)
    assert sorted(drains) == [("cascode", "iout"), ("cascode", "iref"), ("mirror", "xo"), ("mirror", "xr")]
    for row, reference, output in (("mirror", "xr", "xo"), ("cascode", "iref", "iout")):
        references, outputs = drains[(row, reference)], drains[(row, output)]
        assert (len(references), len(outputs)) == (2, 2 * ratio)
        # centroids equal exactly: the sums of x cross-multiplied by the counts
        assert sum(i.x for i in references) * len(outputs) == sum(i.x for i in outputs) * len(references)
    for instance in drains[("mirror", "xr")] + drains[("mirror", "xo")]:
        assert instance.nets["g"] == "iref" and instance.nets["s"] == "s"
    for instance in drains[("cascode", "iref")] + drains[("cascode", "iout")]:
        assert instance.nets["g"] == "vcas"


# BAD PARAMETERS
BAD = [
    pytest.param({"fingers": 3}, ValueError, "3 fingers leave a drain at the unit's edge", id="odd-fingers"),
    pytest.param({"ratio": 0}, ValueError, "ratio 0 must be a whole number of at least 1", id="no-ratio"),
    pytest.param({"ratio": 1.5}, ValueError, "ratio 1.5 must be a whole number", id="fraction"),
    pytest.param({"w": 1003}, ValueError, "width 1003 nm is not on the 5 nm grid", id="off-grid"),
    pytest.param({"l": 145}, ValueError, "length 145 nm is under the kit's minimum", id="short"),
    pytest.param({"kind": "cap"}, ValueError, "a mirror is drawn of nmos or pmos units, not cap", id="passive"),
    pytest.param({"kind": "npn"}, ValueError, "nmos or pmos units, not npn", id="unknown-kind"),
]


@pytest.mark.parametrize("change, error, message", BAD)
def test_mirror_refuses(kit, tmp_path, change, error, message):
    params = dict(MIRROR_UNIT, kind="nmos", ratio=2)
    params.update(change)
    with pytest.raises(error, match=message):
        check(kit, **params)
    with pytest.raises(error, match=message):
        cascode_mirror(kit, "mirror_bad", device_dir=str(tmp_path), **params)
    assert not list(tmp_path.rglob("*.gds"))
