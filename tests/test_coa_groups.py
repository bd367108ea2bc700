import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "designs" / "coa"), str(ROOT)]

import groups  # noqa: E402
import topology  # noqa: E402
from schematic import read_sizes  # noqa: E402

from finmatch.kit import KitError  # noqa: E402

SIZES = read_sizes(ROOT / "designs" / "coa" / "sky130.toml")

# Groups that hold the two sides of a ratio that sets a row, each side's
# devices with the other side's in one centroid
ACROSS = ["input", "copies", "ib", "ibc", "pmirror", "pmirrorc", "copyc", "cmsource", "cmsourcec",
          "cmsink", "cmsinkc", "gain", "foldsource", "fold", "outn", "outp", "rz", "cc"]


def with_change(change):
    table = {name: (primitive, list(members), dict(options))
             for name, (primitive, members, options) in groups.GROUPS.items()}
    change(table)
    return table


# COVERAGE

def test_every_device_in_exactly_one_group():
    assert groups.coverage() == ([], {}, [])
    names = sorted(d.name for d in topology.devices())
    grouped = sorted(member for _, members, _ in groups.GROUPS.values() for member in members)
    assert grouped == names


def test_device_in_no_group_fails():
    table = with_change(lambda t: t["copies"][1].remove("mcxn"))
    assert groups.coverage(table) == (["mcxn"], {}, [])
    with pytest.raises(ValueError, match="in no group: mcxn"):
        groups.resolve(SIZES, table)


def test_device_in_two_groups_fails():
    table = with_change(lambda t: t["loads"][1].append("mem"))
    assert groups.coverage(table) == ([], {"mem": ["cmsink", "loads"]}, [])
    with pytest.raises(ValueError, match=r"in two groups: mem \(cmsink and loads\)"):
        groups.resolve(SIZES, table)


def test_name_that_is_no_device_fails():
    table = with_change(lambda t: t["loads"][1].append("m99"))
    with pytest.raises(ValueError, match="not in the topology: m99"):
        groups.resolve(SIZES, table)


@pytest.mark.parametrize("name", ACROSS)
def test_matched_groups_hold_both_sides(name):
    """Every sided device of the group has its image on the other side in the same group."""
    _, members, _ = groups.GROUPS[name]
    sided = {template[0].format(s=side): (template[0], side) for template in topology.SIDED for side in "pn"}
    images = [member for member in members if member in sided]
    pairs = {"m15": "m16", "m16": "m15"}
    for member in members:
        if member in sided:
            template, side = sided[member]
            assert template.format(s=topology.OTHER[side]) in members, member
        else:
            assert member in pairs or name == "cmsink", member
    assert images or name == "gain"


# SIZES AND NETS

def test_resolved_groups_take_one_size():
    resolved = groups.resolve(SIZES)
    assert len(resolved) == len(groups.GROUPS)
    for group in resolved:
        assert group.size == SIZES[group.devices[0].size]
        assert group.cell == f"coa_{group.name}"


def test_bulk_nets():
    bulks = {group.name: group.bulk for group in groups.resolve(SIZES)}
    assert bulks["cmin"] == "es"
    assert {bulks[name] for name in ("auxin", "ib", "pmirror", "pbias", "outp")} == {"vdd"}
    assert {bulks[name] for name in ("input", "copies", "outn", "nbias", "rz", "rbias", "cc", "ct")} == {"vss"}


def test_devices_of_two_sizes_fail():
    table = with_change(lambda t: (t["input"][1].append("mt2"), t["tailc"][1].remove("mt2")))
    with pytest.raises(ValueError, match="group input: m1p, m1n, mt2 are not all of one kind, width and length"):
        groups.resolve(SIZES, table)


def test_devices_on_two_bulks_fail():
    # auxin and cmin units are alike in size, but cmin's well is es
    table = with_change(lambda t: (t["auxin"][1].append("mea"), t["cmin"][1].remove("mea")))
    with pytest.raises(ValueError, match="group auxin: mta, mtb, mea are not on one bulk net"):
        groups.resolve(SIZES, table)


def test_fingers_that_make_no_whole_unit_fail(kit, tmp_path):
    sizes = dict(SIZES, gain=dict(SIZES["gain"], fingers=3))
    (group,) = [g for g in groups.resolve(sizes) if g.name == "gain"]
    with pytest.raises(ValueError, match="group gain: 3 fingers are no whole number of 2-finger units"):
        groups.draw(kit, group, sizes, str(tmp_path))


def test_capacitors_that_fill_no_square_fail(kit, tmp_path):
    sizes = dict(SIZES, cc=dict(SIZES["cc"], units=17))
    (group,) = [g for g in groups.resolve(sizes) if g.name == "cc"]
    with pytest.raises(ValueError, match="group cc: 2 x 17 units fill no square array"):
        groups.requests(kit, group, sizes)


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        groups.build("nokit", out=str(tmp_path))
    assert not list(tmp_path.rglob("*.gds"))


# AREAS

def test_report_sums_the_cells():
    rows = [("coa_a", 12000, 5000), ("coa_b", 3000, 4000)]
    lines = groups.report(rows).splitlines()
    assert lines[1].split() == ["coa_a", "12.00", "5.00", "60"]
    assert lines[2].split() == ["coa_b", "3.00", "4.00", "12"]
    assert lines[-1].split() == ["sum", "72"]


def test_built_group_cells(tmp_path):
    rows = groups.build("sky130", out=str(tmp_path), only=["cmsink", "gain"])
    assert [cell for cell, _, _ in rows] == ["coa_cmsink", "coa_gain"]
    for cell, width, height in rows:
        assert (tmp_path / "gds" / f"{cell}.gds").exists()
        assert (tmp_path / "gds" / f"{cell}.rules.json").exists()
        spice = (tmp_path / "spice" / f"{cell}.spice").read_text()
        assert spice.startswith(f".subckt {cell} ")
        assert width > 0 and height > 0
    ports = (tmp_path / "spice" / "coa_gain.spice").read_text().splitlines()[0].split()[2:]
    assert ports == ["fp", "fn", "a", "b", "tail", "vss"]
