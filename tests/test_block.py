import re

import gdstk
import klayout.db as db
import pytest

from finmatch import device, gds, rules
from finmatch.block import EDGE, Block, Pair, RouteError, compose, point, port_resistance
from finmatch.geometry import ORIENTATIONS, Cell, Rect
from finmatch.primitives import Primitive
from finmatch.primitives.array import Member, common_centroid_array, requests

UNIT = {"kind": "nmos", "w": 1000, "l": 500, "fingers": 2}
SHEET = 0.047           # metal4, ohms a square

# The second group takes the first one's drains on its gates and the reverse,
# in the same track order, so both pairs come out equal in length
FIRST = [Member("a", 2, "outp", "xp", "vss"), Member("b", 2, "outn", "xn", "vss")]
SECOND = [Member("a", 2, "xp", "outp", "vss"), Member("b", 2, "xn", "outn", "vss")]
SUPPLY = 9000           # vss columns at either side, past both cells
SUPPLY_WIDTH = 1000


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    wanted = requests(kit, UNIT["kind"], UNIT["w"], UNIT["l"], UNIT["fingers"])
    device.draw_all(kit, list(wanted), str(out / kit.name))
    first = common_centroid_array(kit, "blk_first", members=FIRST, bulk="vss", device_dir=str(out), **UNIT)
    second = common_centroid_array(kit, "blk_second", members=SECOND, bulk="vss", device_dir=str(out), **UNIT)
    return first, second


def floorplan(kit, drawn, tolerance=0, pairs=True, supply=True):
    first, second = drawn
    block = Block(kit, "blk", tolerance=tolerance)
    block.row(first)
    block.row(second)
    if pairs:
        block.crossing("outp", "outn", -1, port="column")
        block.side("xp", "xn", 3)
    if supply:
        block.route("vss", [-SUPPLY, SUPPLY], width=SUPPLY_WIDTH, reach="all", port="column")
    return block


# BUILT BLOCK

def test_block_builds_matched_and_traces_clean(kit, drawn, tmp_path):
    block = floorplan(kit, drawn)
    cell, report = block.build()
    for first, second in (("outp", "outn"), ("xp", "xn")):
        assert abs(report[first]["length"] - report[second]["length"]) <= block.tolerance
        assert report[first]["vias"] == report[second]["vias"] == 2
    assert report["vss"]["vias"] == 8      # source track and ring of each cell, from both columns

    path = tmp_path / "blk.gds"
    gds.write(kit, cell, str(path))
    trace = rules.Trace(kit, str(path))
    assert trace.shorts == [] and trace.opens == []
    assert sorted(trace.labels) == ["outn", "outp", "vss", "xn", "xp"]

    # the same layout without its via3 must show the signal nets open
    cut = Cell(cell.name, [(layer, rect) for layer, rect in cell.rects if layer != "via3"], cell.refs,
               cell.pins, cell.labels)
    gds.write(kit, cut, str(tmp_path / "cut.gds"))
    assert {"outp", "outn", "xp", "xn"} <= set(rules.Trace(kit, str(tmp_path / "cut.gds")).opens)


# REFUSED ROUTES

def test_unrouted_net_named(kit, drawn):
    block = floorplan(kit, drawn, supply=False)
    with pytest.raises(RouteError, match=re.escape("nets not routed: vss")):
        block.build()


def test_two_nets_on_one_track(kit, drawn):
    block = floorplan(kit, drawn, pairs=False)
    block.crossing("outp", "outn", -1)
    block.route("xp", [block.track(3)])
    block.route("xn", [block.track(3)])
    with pytest.raises(RouteError, match="nets xp and xn on one track"):
        block.build()


def test_crossing_on_tracks_apart(kit, drawn):
    block = floorplan(kit, drawn, pairs=False)
    block.side("xp", "xn", 3)
    block.route("outp", [block.track(-1)])
    block.route("outn", [block.track(1)])
    block.pairs.append(Pair("outp", "outn", crossing=True))
    with pytest.raises(RouteError, match="crossing pair outp and outn is not on two adjacent tracks"):
        block.build()


def test_side_pair_tolerance(kit, drawn):
    """Pins at the bottom take both columns down to one floor, so the pair differs by its top landings."""
    def build(tolerance):
        block = floorplan(kit, drawn, tolerance=tolerance, pairs=False)
        block.crossing("outp", "outn", -1)
        block.side("xp", "xn", 3, port="bottom")
        return block.build()

    _, report = build(10 ** 6)
    difference = abs(report["xp"]["length"] - report["xn"]["length"])
    assert difference > 0
    build(difference)
    with pytest.raises(RouteError, match="pair xp and xn: lengths .* differ by more than"):
        build(difference - kit.grid)


# PORT RESISTANCE

def test_port_resistance(kit, drawn):
    first, _ = drawn
    width, far = 2000, -6000
    block = floorplan(kit, drawn, pairs=False)
    block.crossing("outp", "outn", -1)
    block.route("xn", [block.track(3)])
    near = block.track(-4)
    block.route("xp", [near, far], width=width, port="bottom", jogs=[(0, 0, far, near)],
                attach={"blk_second": 1})
    _, report = block.build()

    # the xp gate track of the first cell, in the block, where that cell's bottom edge is at y = 0
    pin = next(rect for _, net, rect in first.cell.pins if net == "xp")
    track = next(rect for layer, rect in first.cell.rects
                 if layer == "metal3" and pin.y0 <= rect.y0 and rect.y1 <= pin.y1)
    landing = track.cy2 / 2 - first.cell.extent().y0
    heights = [y for name, index, y, _ in report["xp"]["sites"] if name == "blk_first" and index == 0]
    assert min(heights) == landing

    column = report["xp"]["columns"][0]
    assert column.width == width
    assert column.y0 == -EDGE
    ohms = SHEET * (landing - (column.y0 + width / 2)) / width
    assert port_resistance(kit, report, "xp", "blk_first") == pytest.approx(ohms, rel=1e-9)

    # the second cell is reached from the far column only
    with pytest.raises(RouteError, match="net xp does not land on blk_second"):
        port_resistance(kit, report, "xp", "blk_second")

    # xn has a label and no pin, so it has no pin to measure from
    with pytest.raises(RouteError, match="net xn has no pin at the bottom"):
        port_resistance(kit, report, "xn", "blk_first")


# ORIENTATIONS

def test_compose_is_the_group_of_flips():
    shape = Rect(100, 200, 700, 500)
    for outer in ORIENTATIONS:
        assert compose(outer, "R0") == compose("R0", outer) == outer
        assert compose(outer, outer) == "R0"
        for inner in ORIENTATIONS:
            both = shape.transformed(inner, 0, 0).transformed(outer, 0, 0)
            assert shape.transformed(compose(outer, inner), 0, 0) == both, (outer, inner)
        spot = Rect(300, -700, 300, -700).transformed(outer, 0, 0)
        assert point(outer, 300, -700) == (spot.x0, spot.y0)
    assert compose("MX", "MY") == compose("MY", "MX") == "R180"
    assert compose("R180", "MX") == "MY"


@pytest.mark.parametrize("outer", ORIENTATIONS)
def test_device_through_a_turned_cell(kit, tmp_path, outer):
    # an off-centre body, so that every flip moves it
    body = Rect(200, 100, 900, 400)
    diff = kit.layer("diff")
    probe = gdstk.Cell("blk_probe")
    probe.add(gdstk.rectangle((0.2, 0.1), (0.9, 0.4), layer=diff.number, datatype=diff.datatype))
    unit = device.Device(device.DeviceRequest(kit.name, "probe", 700, 300, 1), "probe", probe, {}, body, body)

    inner = Cell("blk_turned")
    refs = [(3000, 500, "MY"), (-4000, 1500, "R180"), (0, -2000, "R0"), (2000, 3000, "MX")]
    for x, y, orientation in refs:
        inner.place(unit, x, y, orientation)
    offset = 5000
    block = Block(kit, "blk_turned_block")
    block.row((Primitive(cell=inner, pins=[]), offset, outer))
    cell, _ = block.build()
    gds.write(kit, cell, str(tmp_path / "turned.gds"))

    # the block puts the turned cell's bottom edge at y = 0
    lift = -inner.extent().transformed(outer, 0, 0).y0
    bodies = [body.transformed(orientation, x, y).transformed(outer, offset, lift) for x, y, orientation in refs]
    layout = db.Layout()
    layout.read(str(tmp_path / "turned.gds"))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(diff.number, diff.datatype)))
    found = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.merged().each()))
    assert found == sorted((r.x0, r.y0, r.x1, r.y1) for r in bodies)


def test_traced_keeps_the_drawing_order():
    # a chain of touching metal3 strips with a via2 down to metal2, drawn out of position order: the
    # pieces come back in the cell's drawing order, whatever the run's string hashing
    # (a set's order once changed the order of the block's GDS from run to run)
    from finmatch.block import traced
    cell = Cell("chain")
    strips = [Rect(1000 * i, 0, 1000 * i + 1000, 500) for i in (7, 2, 9, 0, 5, 3, 8, 1, 6, 4)]
    for strip in strips:
        cell.add("metal3", strip)
    cell.add("metal1", Rect(0, 2000, 500, 2500))         # apart, not traced
    cell.add("metal2", Rect(4000, 0, 4400, 400))
    cell.add("via2", Rect(4100, 100, 4300, 300))
    pieces = traced(cell, "metal3", strips[3])
    assert pieces["metal3"] == strips
    assert pieces["via2"] == [Rect(4100, 100, 4300, 300)]
    assert pieces["metal2"] == [Rect(4000, 0, 4400, 400)]
    assert "metal1" not in pieces
