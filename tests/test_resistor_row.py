import klayout.db as db
import pytest

from finmatch import device, gds, rulefile, rules, schematic
from finmatch.geometry import snap_up
from finmatch.kit import KitError, get_kit
from finmatch.primitives.resistor import check_row, resistor_row, row_requests

BODY = (66, 13)
METAL1_LABEL = (68, 16)

# The COA's bias resistors, left to right: (name, length, upper head, lower head)
COA = [
    ("rcp", 6810, "vdd", "cp"),
    ("rgd", 4910, "gr", "vss"),
    ("rrt", 3550, "rm", "vss"),
    ("rrc", 3550, "rm", "rs"),
]

# a nested inside c on the upper side, p across a lone lower head, and a
# bulk head on each side outside every join
NESTED = [
    ("ra", 1000, "a", "p"),
    ("rb", 2000, "c", "q"),
    ("rc", 1500, "c", "p"),
    ("rd", 1000, "a", "b"),
    ("re", 600, "b", "f"),
]

ROWS = {"coa_res": (COA, "vss"), "nested_res": (NESTED, "b")}


def build_row(kit_name, out, name, resistors, w=350, bulk="vss"):
    """Check, draw the segments, then write GDS, SPICE and rule file as the primitives' build does."""
    kit = get_kit(kit_name)
    check_row(kit, w, resistors, bulk)
    device_dir = out / "devices"
    device.draw_all(kit, row_requests(kit, w, resistors), str(device_dir / kit.name))
    primitive = resistor_row(kit, name, w, resistors, bulk, device_dir=str(device_dir))
    gds.write(kit, primitive.cell, str(out / f"{name}.gds"))
    schematic.write(primitive, str(out / f"{name}.spice"))
    rulefile.write(str(out / f"{name}.rules.json"), name, kit.name, primitive.groups, primitive.guarded)
    return primitive


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("rows")
    rows = {name: build_row("sky130", out, name, resistors, bulk=bulk)
            for name, (resistors, bulk) in ROWS.items()}
    return out, rows


@pytest.fixture(scope="module")
def traces(kit, built):
    out, _ = built
    return {name: rules.Trace(kit, str(out / f"{name}.gds")) for name in ROWS}


def bodies(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*BODY)))
    return sorted((p.bbox() for p in region.each()), key=lambda box: box.left)


def head_net(trace, instance, terminal):
    head = instance.device.terminals[terminal][0].move(instance.x, instance.y)
    net = trace.l2n.probe_net(trace.l2n.layer_by_name("metal1"), db.Point(head.cx2 // 2, head.cy2 // 2))
    assert net is not None
    return net.expanded_name()


# CLEAN ROWS

@pytest.mark.parametrize("name", ROWS)
def test_rules_pass(built, name):
    out, _ = built
    assert rules.check(str(out / f"{name}.gds"), str(out / f"{name}.rules.json")) == []


def test_requests(kit):
    assert [(r.kind, r.w, r.l, r.fingers) for r in row_requests(kit, 350, COA)] == [
        ("res", 350, 6810, 1), ("res", 350, 4910, 1), ("res", 350, 3550, 1)]


@pytest.mark.parametrize("name", ROWS)
def test_bodies_where_instances_are(kit, built, name):
    """A body centred on y = 0 for each instance, at one pitch, and a dummy as long as its neighbour at each end."""
    out, rows = built
    resistors, _ = ROWS[name]
    instances = sorted(rows[name].instances, key=lambda i: i.x)
    drawn = bodies(out / f"{name}.gds")
    assert [(box.center().x, box.center().y) for box in drawn] == [(i.x, 0) for i in instances]
    assert [box.height() for box in drawn] == [i.device.request.l for i in instances]
    assert [box.width() for box in drawn] == [350] * len(instances)

    pitch = snap_up(350 + kit.rule("res.space"), 2 * kit.grid)
    assert [b.x - a.x for a, b in zip(instances, instances[1:])] == [pitch] * (len(resistors) + 1)
    assert [i.group for i in instances] == ["dummy"] + [r[0] for r in resistors] + ["dummy"]
    assert instances[0].device.request.l == resistors[0][1]
    assert instances[-1].device.request.l == resistors[-1][1]


@pytest.mark.parametrize("name", ROWS)
def test_heads_traced(built, traces, name):
    """Each head is on the net of its label, bulk heads and dummies on the ring's net."""
    _, rows = built
    _, bulk = ROWS[name]
    trace = traces[name]
    assert trace.shorts == [] and trace.opens == []
    for instance in rows[name].instances:
        for terminal in ("r0", "r1"):
            assert head_net(trace, instance, terminal) == trace.labels[instance.nets[terminal]], instance.name
    ring = [trace.ring_net("p", polygon) for polygon in trace.taps["p"].each_merged()]
    assert ring == [trace.labels[bulk]]

    # the traced devices carry the same nets as the instance list
    listed = sorted((i.x, sorted(trace.labels[i.nets[t]] for t in ("r0", "r1"))) for i in rows[name].instances)
    traced = sorted((d.box.center().x, sorted(d.nets.values())) for d in trace.devices)
    assert traced == listed


def test_coa_nets(built, traces):
    _, rows = built
    trace = traces["coa_res"]
    by_name = {i.name: i for i in rows["coa_res"].instances}
    vss = trace.labels["vss"]
    assert head_net(trace, by_name["rrt"], "r0") == head_net(trace, by_name["rrc"], "r0") == trace.labels["rm"]
    assert head_net(trace, by_name["rgd"], "r1") == head_net(trace, by_name["rrt"], "r1") == vss
    assert len({trace.labels[net] for net in ("vdd", "cp", "gr", "rm", "rs", "vss")}) == 6


def test_nested_track_outside(kit, traces):
    """The join of a spans the join of c, so its track lies beyond it."""
    trace = traces["nested_res"]
    circuit = trace.l2n.netlist().circuit_by_name("nested_res")
    metal1 = trace.l2n.layer_by_name("metal1")
    tops = {net: trace.l2n.shapes_of_net(circuit.net_by_name(net), metal1, True).bbox().top for net in ("a", "c")}
    assert tops["a"] >= tops["c"] + kit.rule("metal1.space") + 250


@pytest.mark.parametrize("name", ROWS)
def test_members_find_every_resistor(built, traces, name):
    out, rows = built
    _, _, groups, guarded = rulefile.read(str(out / f"{name}.rules.json"))
    assert groups == [] and [g.name for g in guarded] == ["row"]
    found, kind = rules.members(traces[name], guarded[0])
    assert kind == "res"
    centres = {d.box.center().x for chosen in found.values() for d in chosen}
    assert centres == {i.x for i in rows[name].instances if i.group != "dummy"}


def test_rule_file(built):
    out, _ = built
    _, _, groups, guarded = rulefile.read(str(out / "coa_res.rules.json"))
    assert groups == []
    assert guarded == [rulefile.Group("row", "end", ["vdd", "gr", "rm"], ["vss"])]


@pytest.mark.parametrize("name, ports", [("coa_res", "vdd cp gr rm rs vss"), ("nested_res", "a p c q f b")])
def test_pins_and_schematic(built, name, ports):
    out, rows = built
    layout = db.Layout()
    layout.read(str(out / f"{name}.gds"))
    labels = [shape.text_string for shape in layout.top_cell().shapes(layout.layer(*METAL1_LABEL)).each()
              if shape.is_text()]
    assert sorted(labels) == sorted(ports.split())
    assert rows[name].pins == ports.split()

    lines = (out / f"{name}.spice").read_text().splitlines()
    assert lines[0] == f".subckt {name} {ports}"
    if name == "coa_res":
        assert lines[1:-1] == [
            "XDL vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.81",
            "Xrcp vdd cp vss sky130_fd_pr__res_xhigh_po_0p35 l=6.81",
            "Xrgd gr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.91",
            "Xrrt rm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.55",
            "Xrrc rm rs vss sky130_fd_pr__res_xhigh_po_0p35 l=3.55",
            "XDR vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.55",
        ]


# BAD REQUESTS

def changed(index, entry):
    return COA[:index] + [entry] + COA[index + 1:]


BAD_ROWS = [
    pytest.param(changed(2, ("rrt", 3553, "rm", "vss")), 350, ValueError,
                 "length 3553 nm is not on the 5 nm grid", id="off-grid"),
    pytest.param(changed(2, ("rrt", 3555, "rm", "vss")), 350, ValueError,
                 "length 3555 nm of rrt is not a multiple of 10 nm", id="half-grid"),
    pytest.param(changed(2, ("rrt", 505, "rm", "vss")), 350, ValueError,
                 "length 505 nm is under the kit's minimum of 510 nm", id="short"),
    pytest.param(COA, 400, KeyError, "has no res 400 nm wide", id="no-model"),
    pytest.param([], 350, ValueError, "needs at least one resistor", id="empty"),
    pytest.param(changed(3, ("rrt", 3550, "rm", "rs")), 350, ValueError,
                 "resistor name rrt is taken", id="duplicate-name"),
    pytest.param(changed(0, ("DL", 6810, "vdd", "cp")), 350, ValueError,
                 "resistor name DL is taken", id="dummy-name"),
    pytest.param(changed(3, ("rrc", 3550, "rs", "rm")), 350, ValueError,
                 "net rm is on the upper head of rrt and the lower head of rrc", id="both-sides"),
    pytest.param(changed(3, ("rrc", 3550, "rm", "rm")), 350, ValueError,
                 "both heads of rrc are on rm", id="shorted"),
    pytest.param(changed(0, ("rcp", 6810, "vdd")), 350, ValueError,
                 r"must be \(name, length, upper net, lower net\)", id="three-fields"),
    pytest.param([COA[0], COA[2], ("rgd", 4910, "vss", "gr"), COA[3]], 350, ValueError,
                 "the upper head of rgd on vss cannot reach the ring past the join of rm", id="bulk-under-join"),
    pytest.param([("ra", 1000, "a", "x"), ("rb", 1000, "c", "y"), ("rc", 1000, "a", "z"), ("rd", 1000, "c", "w")],
                 350, ValueError, "the upper joins of a and c cross", id="crossing-joins"),
]


@pytest.mark.parametrize("resistors, w, error, message", BAD_ROWS)
def test_row_refuses(kit, tmp_path, resistors, w, error, message):
    with pytest.raises(error, match=message):
        check_row(kit, w, resistors, "vss")
    with pytest.raises(error, match=message):
        resistor_row(kit, "res_bad", w, resistors, "vss", device_dir=str(tmp_path))
    with pytest.raises(error, match=message):
        build_row("sky130", tmp_path, "res_bad", resistors, w)
    assert not list(tmp_path.rglob("*.gds"))


def test_row_refuses_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build_row("nokit", tmp_path, "res_bad", COA)
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("length", [510, 3550, 3560])
def test_lengths_at_the_limits_pass(kit, length):
    check_row(kit, 350, changed(2, ("rrt", length, "rm", "vss")), "vss")
