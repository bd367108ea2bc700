import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from finmatch import rulefile, rules
from finmatch.kit import get_kit
from finmatch.rulefile import Group, RuleError
from tests.test_cells import NAMES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"

# Each case: a patch of the library, the cell built with it, and a line the
# rules must print for that cell. The displaced cases move one unit of a
# member by 5 nm, so that member's centroid moves by 5 nm times the unit's
# share of the member's gate, plate or body area.
PLANTED = [
    # pair_m: A has 8 fingers, one unit is 2 of them, 5 * 2/8
    ("pair_displaced", "pair_m", "centroid of ga and gb differ by 1.25 nm in x (group pair)"),
    ("pair_displaced", "spair_m", "centroid of da and db differ by 1.25 nm in x (group pair)"),
    # AAAB over BBBA puts A at 3/4 of +Y and 1/4 of -Y, B the reverse: they differ by Y, the row's centre line
    ("pair_scrambled", "pair_m", "centroid of ga and gb differ by 3000 nm in y (group pair)"),
    ("pair_scrambled", "spair_m", "centroid of da and db differ by 4290 nm in y (group pair)"),
    # the mirror row's reference member has 2 units of 2 fingers, 5 * 2/4
    ("mirror_displaced", "mirror_m", "centroid of iref and iout differ by 2.5 nm in y (group mirror)"),
    # R R O O O O: the two R units average 0.5 pitches from the left end and the four O 3.5, at a
    # pitch of 3.14 um (a unit's diffusion of 2.87 um and 0.27 um of diffusion space)
    ("mirror_scrambled", "mirror_m", "centroid of iref and iout differ by 9420 nm in x (group mirror)"),
    ("mirror_scrambled", "mirror_m", "centroid of iref and iout differ by 9420 nm in x (group cascode)"),
    # each row alone is R R O O O O or its reverse, while whole stacks share one centroid
    ("mirror_rows_cancel", "mirror_m", "centroid of iref and iout differ by 9420 nm in x (group mirror)"),
    ("mirror_rows_cancel", "mirror_m", "centroid of iref and iout differ by 9420 nm in x (group cascode)"),
    # C1 of mim_m has 8 units, 5/8
    ("mim_displaced", "mim_m", "centroid of c1t and c2t differ by 0.625 nm in x (group array)"),
    # C1 in columns 0 and 1, C2 in columns 2 and 3, at a column pitch of 15.98 um
    ("mim_scrambled", "mim_m", "centroid of c1t and c2t differ by 31960 nm in x (group array)"),
    # R1 of res_m has 4 segments, 5/4
    ("res_displaced", "res_m", "centroid of r1a and r2a differ by 1.25 nm in x (group string)"),
    # R1 in segments 0 to 3, R2 in 4 to 7, at a pitch of 1.17 um
    ("res_scrambled", "res_m", "centroid of r1a and r2a differ by 4680 nm in x (group string)"),
    # mea of coa_cmin has 4 units of 2 fingers, 5 * 2/8
    ("array_displaced", "coa_cmin", "centroid of el and vcm differ by 1.25 nm in x (group array)"),
    # sorted, mea fills the lower row and meb the upper one, a row pitch apart: 1290 nm of source and
    # drain tracks (es 660 nm, el 330 nm, 300 nm space), 300 nm margin, the 2860 nm unit, 300 nm
    # margin, one 330 nm gate track, 2 x 300 nm margin and the 410 nm tap bar
    ("array_scrambled", "coa_cmin", "centroid of el and vcm differ by 6090 nm in y (group array)"),
    ("ring_open", "pair_m", "guard ring around group pair is not closed"),
    ("ring_wrong_type", "pair_pmos_m", "guard ring of group pair is P+ in the substrate, where PMOS needs N+ in an N-well"),
    ("res_dummy_on_signal", "res_m",
     "dummy at the right end of the row at y = 0 um of group string is tied to net r1b of member r1a by its head"),
    ("mirror_dummy_missing", "mirror_m", "no dummy at the right end of the row at y = 6.66 um of group cascode"),
    ("pair_dummy_floating", "pair_m", "dummy at the left end of the row at y = 3 um of group pair has its gate on no rail"),
    ("mim_dummy_missing", "mim_m", "no dummy at the left end of the row at y = -17.31 um of group array"),
    # A's centroid stays put, but two of the row's gaps grow by 5 nm and two shrink
    ("pair_spread", "pair_m", "the units of the row at y = 3 um of group pair are not evenly spaced, gaps of 270 to 275 nm"),
    ("pair_row_gap", "pair_m", "the units of the row at y = 3 um of group pair are not evenly spaced, gaps of 270 to 8270 nm"),
    ("pair_dummy_off_row", "pair_m", "the nearest device at the left end of the row at y = 3 um of group pair "
                                     "covers 50 nm of its 1000 nm across"),
    ("pmos_well_apart", "pair_pmos_m", "20 of the 20 devices of group pair sit in an N-well that is not its ring's"),
    ("pair_small_dummies", "pair_m", "the nearest device at the left end of the row at y = 3 um of group pair "
                                     "covers 420 nm of its 1000 nm across"),
    # "" asks for any line at all, None for none
    ("ring_metal_cut", "pair_m", ""),
    ("res_inner_label", "res_m", None),
]

# Cases that the rules judge wrongly, kept in and listed with the reason
MISSES = {
    "ring_metal_cut": "only the tap of a ring is judged, and its metal is still one net the other way round",
    "res_inner_label": "follow stops at every labelled net, so a probe label on a join cuts R1's chain",
    "turned": "rows are searched along x only; the library places cells in R0, MX, MY and R180",
}

EDITS = tomllib.loads((CASES / "edits.toml").read_text())["edit"]


def build_patched(built, tmp_path, patch, cell):
    """The cell built by a copy of the library with the patch applied, next to the session's devices.

    A COA group cell (coa_<group>) is built by the COA's groups.py, which
    draws its own devices into the build folder.
    """
    tree = tmp_path / "tree"
    for part in ("finmatch", "designs"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(patch)], check=True)
    out = tmp_path / "build"
    out.mkdir()
    if cell.startswith("coa_"):
        command = [str(tree / "designs" / "coa" / "groups.py"), "--out", str(out), "sky130",
                   cell.removeprefix("coa_")]
    else:
        (out / "devices").symlink_to(built / "devices")
        command = [str(tree / "designs" / "prims" / "build.py"), "sky130", cell]
    result = subprocess.run([sys.executable] + command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / "gds" / f"{cell}.gds", out / "gds" / f"{cell}.rules.json"


def judge(folder, cell):
    return rules.check(str(folder / f"{cell}.gds"), str(folder / f"{cell}.rules.json"))


# CLEAN CELLS

@pytest.mark.parametrize("name", NAMES)
def test_clean_cell_passes(built, name):
    assert judge(built / "gds", name) == []


def test_rule_files_name_the_groups(built):
    expected = {
        "pair_m": [("pair", "g", ["ga", "gb"])],
        "spair_m": [("pair", "sd", ["da", "db"])],
        "mirror_m": [("mirror", "sd", ["iref", "iout"]), ("cascode", "sd", ["iref", "iout"])],
        "mim_m": [("array", "top", ["c1t", "c2t"])],
        "res_m": [("string", "end", ["r1a", "r2a"])],
        "ring_n_m": [("witness", "sd", ["d"])],
    }
    for cell, groups in expected.items():
        name, kit, found, guarded = rulefile.read(built / "gds" / f"{cell}.rules.json")
        assert (name, kit) == (cell, "sky130")
        assert [(g.name, g.split, g.members) for g in found + guarded] == groups


def test_make_rules_passes_on_the_sign_off_cells(built, capsys):
    assert rules.main([str(built / "gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"rules: {len(NAMES)} layouts, 0 failed"


# PLANTED CASES

def judged_as(messages, line):
    if line is None:
        return messages == []
    if line == "":
        return messages != []
    return line in messages


def listed(cases, name):
    """Parameters of each case, a listed miss marked so that it runs and must still miss."""
    return [pytest.param(*case, marks=pytest.mark.xfail(reason=MISSES[name(case)], strict=True))
            if name(case) in MISSES else pytest.param(*case) for case in cases]


@pytest.mark.parametrize("patch, cell, line", listed(PLANTED, lambda case: case[0]),
                         ids=[f"{p}-{c}-{i}" for i, (p, c, _) in enumerate(PLANTED)])
def test_planted_case(built, tmp_path, patch, cell, line):
    gds_path, rules_path = build_patched(built, tmp_path, CASES / f"{patch}.patch", cell)
    assert judged_as(rules.check(str(gds_path), str(rules_path)), line)


def edited(built, folder, edit):
    """A copy of a built cell with the edit applied to its flattened top cell."""
    for suffix in (".gds", ".rules.json"):
        shutil.copy(built / "gds" / f"{edit['cell']}{suffix}", folder / f"{edit['cell']}{suffix}")
    path = str(folder / f"{edit['cell']}.gds")
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    for change in edit.get("remove", []):
        index = layout.layer(*change["layer"])
        region = db.Region(top.shapes(index)) - db.Region(db.Box(*change["box"]))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    for change in edit.get("add", []):
        top.shapes(layout.layer(*change["layer"])).insert(db.Box(*change["box"]))
    for text in edit.get("texts", []):
        top.shapes(layout.layer(*text["layer"])).insert(db.Text(text["text"], db.Trans(db.Point(*text["at"]))))
    if edit.get("turn"):
        top.transform(db.Trans(db.Trans.R90))
    layout.write(path)
    return folder


@pytest.mark.parametrize("edit", listed([(edit,) for edit in EDITS], lambda case: case[0]["name"]),
                         ids=[edit["name"] for edit in EDITS])
def test_edited_cell(built, tmp_path, edit):
    messages = judge(edited(built, tmp_path, edit), edit["cell"])
    assert judged_as(messages, edit.get("says"))


def test_whole_stacks_miss_rows_that_cancel(built, tmp_path):
    """Why the mirror's rows are two groups: one group of whole stacks passes mirror_rows_cancel."""
    gds_path, rules_path = build_patched(built, tmp_path, CASES / "mirror_rows_cancel.patch", "mirror_m")
    name, kit, groups, _ = rulefile.read(rules_path)
    rulefile.write(rules_path, name, kit, [Group("stacks", "sd", ["iref", "iout"], ["b"], follow=True, ratio=[1, 2])])
    assert rules.check(str(gds_path), str(rules_path)) == []


def test_every_case_patch_is_planted():
    assert sorted(p.stem for p in CASES.glob("*.patch")) == sorted({patch for patch, _, _ in PLANTED})


def test_case_patches_say_they_are_test_bugs():
    for path in list(CASES.glob("*.patch")) + [ROOT / "tests" / "faults" / "ring_missing.patch"]:
        assert path.read_text().startswith("Deliberate test bug:"), path.name


def test_ring_missing_fault(built, tmp_path, capsys):
    gds_path, _ = build_patched(built, tmp_path, ROOT / "tests" / "faults" / "ring_missing.patch", "pair_m")
    assert rules.main([str(gds_path.parent)]) == 1
    assert "pair_m: guard ring missing around group pair" in capsys.readouterr().out.splitlines()


# INPUTS THAT CANNOT BE JUDGED

@pytest.fixture
def pair_copy(built, tmp_path):
    """A folder holding a copy of pair_m's layout and rule file."""
    for suffix in (".gds", ".rules.json"):
        shutil.copy(built / "gds" / f"pair_m{suffix}", tmp_path / f"pair_m{suffix}")
    return tmp_path


def edit_rules(folder, change):
    path = folder / "pair_m.rules.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_unreadable_layout_fails(pair_copy):
    (pair_copy / "pair_m.gds").write_bytes(b"not a layout")
    with pytest.raises(RuleError, match="cannot read"):
        judge(pair_copy, "pair_m")


def test_missing_rule_file_fails(pair_copy):
    (pair_copy / "pair_m.rules.json").unlink()
    with pytest.raises(RuleError, match="cannot read rule file"):
        judge(pair_copy, "pair_m")


def test_garbled_rule_file_fails(pair_copy):
    (pair_copy / "pair_m.rules.json").write_text('{"cell": "pair_m", "kit": ')
    with pytest.raises(RuleError, match="not JSON"):
        judge(pair_copy, "pair_m")


@pytest.mark.parametrize("change, match", [
    (lambda d: d.pop("kit"), "exactly the keys"),
    (lambda d: d["groups"][0].update(sides=2), r"unknown keys \['sides'\]"),
    (lambda d: d["groups"][0].pop("rails"), r"missing keys \['rails'\]"),
    (lambda d: d["groups"][0].update(split="drain"), "split 'drain' is not one of"),
    (lambda d: d["groups"][0].update(members=[]), "members must be a list of net names"),
    (lambda d: d["groups"][0].update(members=["ga", "ga"]), "names a net twice"),
    (lambda d: d["groups"][0].update(follow="yes"), "follow must be true or false"),
    (lambda d: d["groups"][0].update(only={"drain": "da"}), "only must map a terminal to a net"),
    (lambda d: d["groups"].append(dict(d["groups"][0])), "names a group twice"),
    (lambda d: d["groups"][0].update(members=["ga"]), "group pair has one member, and a matched group needs two"),
    (lambda d: d.update(groups=[]), "names no group"),
    (lambda d: d.pop("guarded"), "exactly the keys"),
    (lambda d: d["groups"][0].update(ratio=[1]), "ratio must give a whole number above zero for each member"),
    (lambda d: d["groups"][0].update(ratio=[1, 0]), "ratio must give a whole number above zero for each member"),
    (lambda d: d.update(guarded=[dict(d["groups"][0], ratio=[1, 1])]), "needs only a ring, so it takes no ratio"),
    (lambda d: d["groups"][0].update(box=[0, 0, 10]), "box must be four whole nanometres"),
    (lambda d: d["groups"][0].update(box=[5, 0, 5, 10]), "box must be four whole nanometres"),
    (lambda d: d["groups"][0].update(box=[0, 0, 1.5, 10]), "box must be four whole nanometres"),
])
def test_bad_rule_file_entry_fails(pair_copy, change, match):
    edit_rules(pair_copy, change)
    with pytest.raises(RuleError, match=match):
        judge(pair_copy, "pair_m")


@pytest.mark.parametrize("change, match", [
    (lambda d: d["groups"][0].update(members=["ga", "gx"]), "group pair names net gx, which is not in the layout"),
    (lambda d: d["groups"][0].update(rails=["vss"]), "group pair: rails names net vss, which is not in the layout"),
    (lambda d: d["groups"][0].update(only={"g": "vcas"}), "group pair names net vcas, which is not in the layout"),
    (lambda d: d["groups"][0].update(split="sd"), "group pair finds no device for member ga"),
    (lambda d: d["groups"][0].update(split="top"), "group pair finds no device for member ga"),
    (lambda d: d["groups"][0].update(only={"g": "gb"}), "group pair finds no device for member ga"),
    (lambda d: d.update(kit="nokit"), "unknown kit 'nokit', known kits: sky130"),
    (lambda d: d.update(cell="pair_l"), "is for cell pair_l, the layout's top cell is pair_m"),
    # a box beside the pair, which holds none of its devices
    (lambda d: d["groups"][0].update(box=[10 ** 6, 10 ** 6, 2 * 10 ** 6, 2 * 10 ** 6]),
     "group pair finds no device for member ga"),
])
def test_rule_file_that_finds_nothing_fails(pair_copy, change, match):
    edit_rules(pair_copy, change)
    with pytest.raises(RuleError, match=match):
        judge(pair_copy, "pair_m")


def test_box_around_the_cell_keeps_every_device(pair_copy):
    edit_rules(pair_copy, lambda d: d["groups"][0].update(box=[-10 ** 6, -10 ** 6, 10 ** 6, 10 ** 6]))
    assert judge(pair_copy, "pair_m") == []


@pytest.mark.parametrize("inset, line", [
    ((0, 0), None),
    ((1, 0), "no dummy at the left end of the row at y = 3 um of group pair"),
    ((0, 1), "no dummy at the right end of the row at y = 3 um of group pair"),
])
def test_box_keeps_only_whole_devices(pair_copy, inset, line):
    # a box just around every device keeps them all; 1 nm in from either side drops that end's dummies
    trace = rules.Trace(get_kit("sky130"), str(pair_copy / "pair_m.gds"))
    box = [min(d.box.left for d in trace.devices) + inset[0], min(d.box.bottom for d in trace.devices),
           max(d.box.right for d in trace.devices) - inset[1], max(d.box.top for d in trace.devices)]
    edit_rules(pair_copy, lambda d: d["groups"][0].update(box=box))
    assert judged_as(judge(pair_copy, "pair_m"), line)


def test_member_areas_in_the_wrong_ratio_fail(built, tmp_path):
    # a mirror unit is two fingers of 1 um by 1 um: the two reference units make 4 um2, the four outputs 8 um2
    for suffix in (".gds", ".rules.json"):
        shutil.copy(built / "gds" / f"mirror_m{suffix}", tmp_path / f"mirror_m{suffix}")
    path = tmp_path / "mirror_m.rules.json"
    data = json.loads(path.read_text())
    data["groups"][0]["ratio"] = [1, 1]
    path.write_text(json.dumps(data))
    assert judge(tmp_path, "mirror_m") == ["areas of iref and iout are 4 and 8 um2, not 1 to 1 (group mirror)"]
    data["groups"][0]["ratio"] = [2, 1]
    path.write_text(json.dumps(data))
    assert judge(tmp_path, "mirror_m") == ["areas of iref and iout are 4 and 8 um2, not 2 to 1 (group mirror)"]


def test_ring_and_dummies_off_the_rails_fail(pair_copy):
    edit_rules(pair_copy, lambda d: d["groups"][0].update(rails=["s"]))
    messages = judge(pair_copy, "pair_m")
    assert "guard ring of group pair is on net b, which is no rail" in messages
    assert "dummy at the left end of the row at y = 3 um of group pair is tied to signal net b by its gate" in messages


def rewrite_layout(folder, change):
    path = str(folder / "pair_m.gds")
    layout = db.Layout()
    layout.read(path)
    change(layout)
    layout.write(path)


def test_two_top_cells_fail(pair_copy):
    rewrite_layout(pair_copy, lambda layout: layout.create_cell("stray"))
    with pytest.raises(RuleError, match="2 top cells, not one"):
        judge(pair_copy, "pair_m")


def test_other_database_unit_fails(pair_copy):
    rewrite_layout(pair_copy, lambda layout: setattr(layout, "dbu", 0.0005))
    with pytest.raises(RuleError, match="database unit"):
        judge(pair_copy, "pair_m")


def test_two_labels_on_one_net_are_a_short(pair_copy):
    def relabel(layout):
        top = layout.top_cell()
        pins = layout.layer(68, 16)
        (label,) = [s for s in top.shapes(pins).each() if s.is_text() and s.text_string == "b"]
        top.shapes(pins).insert(db.Text("gx", label.text_trans))
    rewrite_layout(pair_copy, relabel)
    assert "nets b and gx are shorted" in judge(pair_copy, "pair_m")


def test_gate_of_no_kind_is_reported(pair_copy):
    def stray(layout):
        top = layout.top_cell()
        top.shapes(layout.layer(65, 20)).insert(db.Box(40000, 0, 41000, 1000))
        top.shapes(layout.layer(66, 20)).insert(db.Box(40400, -200, 40600, 1200))
    rewrite_layout(pair_copy, stray)
    assert "poly crosses diffusion that is neither NMOS nor PMOS near (40.5, 0.5) um" in judge(pair_copy, "pair_m")


def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    assert rules.main([str(tmp_path)]) == 1
    assert "no layout" in capsys.readouterr().out


def test_main_fails_on_a_rule_file_with_no_layout(pair_copy, capsys):
    shutil.copy(pair_copy / "pair_m.rules.json", pair_copy / "pair_x.rules.json")
    assert rules.main([str(pair_copy)]) == 1
    assert "pair_x.rules.json: a rule file with no layout" in capsys.readouterr().out


def test_main_prints_one_line_per_violation(pair_copy, capsys):
    edit_rules(pair_copy, lambda d: d["groups"][0].update(rails=["s"]))
    assert rules.main([str(pair_copy)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: 1 layouts, 1 failed"
    # four end dummies with their diffusion and gate on b, and the ring on b
    assert all(line.startswith("pair_m: ") for line in lines[:-1]) and len(lines) == 4 * 2 + 1 + 1


def test_rule_file_round_trip(tmp_path):
    groups = [Group("mirror", "sd", ["iref", "iout"], ["b"], follow=True, only={"g": "iref"}, ratio=[1, 2])]
    guarded = [Group("witness", "sd", ["d"], ["vss"])]
    rulefile.write(tmp_path / "x.rules.json", "x", "sky130", groups, guarded)
    assert rulefile.read(tmp_path / "x.rules.json") == ("x", "sky130", groups, guarded)


# CENTROID ARITHMETIC

def rectangle(x0, y0, x1, y1):
    return db.Polygon(db.Box(x0, y0, x1, y1))


def test_moments_of_a_rectangle():
    # area 6 x 4 = 24 nm2 around (4, 3): twice the area, then 6 A x and 6 A y
    assert rules.moments(rectangle(1, 1, 7, 5)) == (48, 6 * 24 * 4, 6 * 24 * 3)


def test_moments_of_a_ring_and_an_l():
    ring = db.Polygon(db.Box(0, 0, 10, 10))
    ring.insert_hole(db.Box(0, 0, 4, 4).moved(3, 3))
    area2, sx, sy = rules.moments(ring)
    assert area2 == 2 * (100 - 16) and sx == 6 * 84 * 5 and sy == 6 * 84 * 5
    # an L of a 4 x 2 bar and a 2 x 2 square above its left end: area 12, centroid (5/3, 5/3)
    shape = db.Polygon([db.Point(0, 0), db.Point(4, 0), db.Point(4, 2), db.Point(2, 2), db.Point(2, 4), db.Point(0, 4)])
    assert rules.moments(shape) == (24, 6 * 12 * 5 // 3, 6 * 12 * 5 // 3)


def unit(kind, nets, x0, y0, x1, y1):
    polygon = rectangle(x0, y0, x1, y1)
    return rules.Device(kind, nets, polygon.bbox(), rules.moments(polygon))


def test_centroids_compared_exactly_in_both_orders():
    group = Group("g", "g", ["a", "b"], ["r"])
    a = [unit("nmos", {}, 0, 0, 10, 10), unit("nmos", {}, 30, 0, 40, 10)]
    b = [unit("nmos", {}, 10, 0, 20, 10), unit("nmos", {}, 20, 0, 30, 10)]
    assert rules.centroid(group, {"a": a, "b": b}) == []
    a[1] = unit("nmos", {}, 35, 0, 45, 10)
    assert rules.centroid(group, {"a": a, "b": b}) == ["centroid of a and b differ by 2.5 nm in x (group g)"]
    assert rules.centroid(group, {"b": b, "a": a}) == ["centroid of b and a differ by 2.5 nm in x (group g)"]


def test_a_fraction_of_a_nanometre_is_a_difference():
    group = Group("g", "g", ["a", "b"], ["r"])
    # eight equal units, one of them 5 nm higher: 5/8 nm
    a = [unit("nmos", {}, 0, 0, 10, 10) for _ in range(7)] + [unit("nmos", {}, 0, 5, 10, 15)]
    b = [unit("nmos", {}, 0, 0, 10, 10) for _ in range(8)]
    assert rules.centroid(group, {"a": a, "b": b}) == ["centroid of a and b differ by 0.625 nm in y (group g)"]


def test_device_in_two_members_is_reported():
    group = Group("g", "sd", ["a", "b"], ["r"])
    both = unit("nmos", {"S": "a", "D": "b", "G": "$g"}, 0, 0, 10, 10)
    assert rules.centroid(group, {"a": [both], "b": [both]}) == ["1 devices belong to more than one member of group g"]


def test_shorted_member_devices_are_counted():
    group = Group("g", "sd", ["a", "b"], ["r"])
    found = {"a": [unit("nmos", {"S": "a", "D": "a", "G": "$g"}, 0, 0, 10, 10),
                   unit("nmos", {"S": "a", "D": "$d", "G": "$g"}, 20, 0, 30, 10)],
             "b": [unit("res", {"A": "b", "B": "$5"}, 0, 0, 10, 10)]}
    assert rules.shorted(group, found) == [
        "1 of the 2 devices of member a in group g have their source and drain on one net"]


# DUMMIES AND RING ON A TRACE MADE HERE

class Drawn:
    """Devices and taps given directly, in the place of a traced layout."""

    def __init__(self, devices, taps=None, ring_nets=("r",)):
        self.devices = devices
        self.labels = {"a": "a", "b": "b", "r": "r", "s": "s"}
        self.taps = {kind: db.Region() for kind in rules.TAPS}
        self.taps.update(taps or {})
        self.ring_nets = ring_nets

    def labelled(self, net):
        return not net.startswith("$")

    def ring_net(self, kind, polygon):
        return self.ring_nets[0]

    def well_net(self, device):
        return self.ring_nets[-1]


def mos(net, x, gate="$g"):
    return unit("nmos", {"S": net, "D": net, "G": gate}, x, 0, x + 100, 1000)


def row(dummy_left, dummy_right, extra=()):
    """ABBA at a pitch of 300 nm, gaps of 200 nm between gates, and the dummies given."""
    found = {"a": [mos("a", 0), mos("a", 900)], "b": [mos("b", 300), mos("b", 600)]}
    devices = [d for chosen in found.values() for d in chosen] + list(extra)
    for x in (dummy_left, dummy_right):
        if x is not None:
            devices.append(mos("r", x, gate="r"))
    return found, devices


def test_dummies_at_the_row_pitch_pass():
    found, devices = row(-300, 1200)
    messages, ends = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == [] and len(ends) == 2


def test_dummy_just_past_the_pitch_fails():
    found, devices = row(-305, 1200)
    messages, _ = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == ["the nearest device at the left end of the row at y = 0.5 um of group g "
                        "is 5 nm farther out than the units are from each other"]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_device_is_the_dummy_in_either_order(order):
    # a floating device beyond the tied dummy must not be taken for it, nor the other way round
    found, devices = row(None, 1200, extra=[mos("r", -300, gate="r"), mos("$f", -600)][::order])
    messages, ends = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == [] and ends[0].box.left == -300
    found, devices = row(None, 1200, extra=[mos("$f", -300), mos("r", -600, gate="r")][::order])
    messages, _ = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == ["dummy at the left end of the row at y = 0.5 um of group g has its diffusion on no rail",
                        "dummy at the left end of the row at y = 0.5 um of group g has its gate on no rail"]


@pytest.mark.parametrize("gate, line", [
    ("a", "is tied to net a of member a by its gate"),
    # the gate net of every unit belongs to both members
    ("$g", "has its gate on no rail"),
    ("s", "is tied to signal net s by its gate"),
])
def test_dummy_on_a_member_net_names_the_member(gate, line):
    found, devices = row(-300, None, extra=[mos("r", 1200, gate=gate)])
    messages, _ = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == [f"dummy at the right end of the row at y = 0.5 um of group g {line}"]


@pytest.mark.parametrize("gate, count", [("r", 2), ("s", 3)])
@pytest.mark.parametrize("x, side", [(-300, "left"), (1200, "right")])
def test_device_gated_by_a_rail_is_a_dummy(gate, count, x, side):
    # a device on a's net at one end of the row, as members() takes it: off when gated by the rail
    taken = mos("a", x, gate=gate)
    found, devices = row(*{"left": (None, 1200), "right": (-300, None)}[side], extra=[taken])
    found["a"].append(taken)
    group = Group("g", "sd", ["a", "b"], ["r"])
    kept = rules.switched_off(Drawn(devices), group, found, "nmos")
    assert len(kept["a"]) == count and len(kept["b"]) == 2
    if gate == "r":
        messages, ends = rules.dummies(Drawn(devices), group, kept, "nmos")
        assert messages == [f"dummy at the {side} end of the row at y = 0.5 um of group g "
                            f"is tied to net a of member a by its diffusion"]
        assert any(end is taken for end in ends)


def test_member_with_every_device_gated_by_a_rail_fails():
    found = {"a": [mos("a", 0, gate="r")], "b": [mos("b", 300)]}
    with pytest.raises(RuleError, match="every device of member a has its gate on a rail"):
        rules.switched_off(Drawn([]), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")


def test_resistors_are_never_switched_off():
    found = {"a": [unit("res", {"A": "r", "B": "a"}, 0, 0, 100, 1000)],
             "b": [unit("res", {"A": "r", "B": "b"}, 300, 0, 400, 1000)]}
    assert rules.switched_off(Drawn([]), Group("g", "end", ["a", "b"], ["r"]), found, "res") == found


def test_dummy_across_two_rails_fails():
    found, devices = row(-300, None, extra=[unit("nmos", {"S": "r", "D": "s", "G": "r"}, 1200, 0, 1300, 1000)])
    messages, _ = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r", "s"]), found, "nmos")
    assert messages == ["dummy at the right end of the row at y = 0.5 um of group g joins rails r and s"]


def test_rows_of_one_unit_cannot_be_judged():
    found = {"a": [mos("a", 0)], "b": [unit("nmos", {"S": "b", "D": "b", "G": "$g"}, 0, 2000, 100, 3000)]}
    devices = [d for chosen in found.values() for d in chosen]
    messages, _ = rules.dummies(Drawn(devices), Group("g", "sd", ["a", "b"], ["r"]), found, "nmos")
    assert messages == ["no row of group g holds two units, so its dummies cannot be judged"]


def plate(net, x, y):
    return unit("cap", {"A": net, "B": "r"}, x, y, x + 100, y + 100)


def array(missing=()):
    """C1 and C2 in a 2 x 2 checkerboard at a pitch of 200 nm, in a ring of dummy plates."""
    found = {"a": [plate("a", 0, 0), plate("a", 200, 200)], "b": [plate("b", 200, 0), plate("b", 0, 200)]}
    devices = [d for chosen in found.values() for d in chosen]
    for x in (-200, 0, 200, 400):
        for y in (-200, 0, 200, 400):
            if (x in (-200, 400) or y in (-200, 400)) and (x, y) not in missing:
                devices.append(plate("r", x, y))
    return found, devices


def test_mim_ring_of_dummies_passes():
    found, devices = array()
    messages, ends = rules.dummies(Drawn(devices), Group("g", "top", ["a", "b"], ["r"]), found, "cap")
    assert messages == [] and len(ends) == 12


def test_mim_dummy_missing_from_a_column_and_a_corner():
    found, devices = array(missing=[(0, 400), (400, -200)])
    messages, _ = rules.dummies(Drawn(devices), Group("g", "top", ["a", "b"], ["r"]), found, "cap")
    assert messages == ["no dummy at the top end of the column at x = 0.05 um of group g",
                        "no dummy at the lower right corner of group g"]


def ring_region(inner, width=200):
    outer = db.Region(inner.enlarged(width, width))
    return outer - db.Region(inner)


GROUP_BOX = db.Box(0, 0, 1000, 1000)


def ring_of(kind, taps, ring_nets=("r",)):
    devices = [unit(kind, {}, 0, 0, 1000, 1000)]
    return rules.ring(Drawn(devices, taps, ring_nets), Group("g", "sd", ["a"], ["r"]), kind, devices)


def test_closed_ring_of_the_right_kind_passes():
    assert ring_of("nmos", {"p": ring_region(GROUP_BOX.enlarged(300, 300))}) == []
    assert ring_of("pmos", {"n": ring_region(GROUP_BOX.enlarged(300, 300))}) == []
    assert ring_of("cap", {}) == []


def test_ring_of_the_wrong_kind_fails():
    assert ring_of("nmos", {"n": ring_region(GROUP_BOX.enlarged(300, 300))}) == [
        "guard ring of group g is N+ in an N-well, where NMOS needs P+ in the substrate"]
    assert ring_of("res", {"n_in_substrate": ring_region(GROUP_BOX.enlarged(300, 300))}) == [
        "guard ring of group g is N+ in the substrate, where RES needs P+ in the substrate"]


def test_ring_touching_the_group_does_not_enclose_it():
    assert ring_of("nmos", {"p": ring_region(GROUP_BOX.enlarged(-5, -5))}) == ["guard ring around group g is not closed"]


@pytest.mark.parametrize("start, line", [
    (-301, None),
    (-300, "guard ring around group g is not closed"),
    (-299, "guard ring around group g is not closed"),
])
def test_ring_sides_must_join_along_an_edge(start, line):
    # the upper left corner left out and the top side begun at x = start: a 1 nm joint, one vertex, a 1 nm gap
    inner, outer = GROUP_BOX.enlarged(300, 300), GROUP_BOX.enlarged(500, 500)
    tap = ring_region(inner) - db.Region(db.Box(outer.left, inner.top, outer.right, outer.top))
    tap.insert(db.Box(start, inner.top, outer.right, outer.top))
    assert judged_as(ring_of("nmos", {"p": tap}), line)


def test_pmos_in_another_well_than_its_ring_fails():
    taps = {"n": ring_region(GROUP_BOX.enlarged(300, 300))}
    assert ring_of("pmos", taps, ring_nets=("r", "$7")) == [
        "1 of the 1 devices of group g sit in an N-well that is not its ring's"]


def test_ring_on_no_rail_fails():
    assert ring_of("nmos", {"p": ring_region(GROUP_BOX.enlarged(300, 300))}, ring_nets=("s",)) == [
        "guard ring of group g is on net s, which is no rail"]


@pytest.mark.parametrize("gap, line", [
    (rules.OPEN_REACH, "guard ring around group g is not closed"),
    (rules.OPEN_REACH + 5, "guard ring missing around group g"),
])
def test_open_or_missing_by_distance(gap, line):
    piece = db.Region(db.Box(1000 + gap, 0, 1200 + gap, 1000))
    assert ring_of("nmos", {"p": piece}) == [line]
