import dataclasses

import gdstk
import pytest

from finmatch import device
from finmatch.device import DeviceError, DeviceRequest
from finmatch.kit import KitError

REQUESTS = {kind: DeviceRequest("sky130", kind, 1000, 500, 2) for kind in ("nmos", "pmos")}

# Read with klayout.db from the files Magic drew (metal1 68/20, diff 65/20), in nm
TERMINALS = {
    "nmos": {
        "s": [(-905, -500, -675, 500), (675, -500, 905, 500)],
        "d": [(-115, -500, 115, 500)],
        "g": [(-625, -890, -165, -660), (-625, 660, -165, 890),
              (165, -890, 625, -660), (165, 660, 625, 890)],
    },
    "pmos": {
        "s": [(-905, -500, -675, 500), (675, -500, 905, 500)],
        "d": [(-115, -500, 115, 500)],
        "g": [(-625, -935, -165, -705), (-625, 705, -165, 935),
              (165, -935, 625, -705), (165, 705, 625, 935)],
    },
}
DIFF = (-935, -500, 935, 500)
MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}

# One MiM unit of 10 um x 10 um, read with klayout.db from the file Magic drew
# (metal4 71/20, capm 89/44, metal3 70/20), in nm
CAP = DeviceRequest("sky130", "cap", 10000, 10000, 1)
CAP_TERMINALS = {
    "c0": [(-5535, -4805, 4075, 4805)],
    "c1": [(5430, -5140, 5910, 5140)],
}
CAP_DIELECTRIC = (-5730, -5000, 4270, 5000)
CAP_PLATE = (-5930, -5200, 5930, 5200)


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    outdir = tmp_path_factory.mktemp("devices")
    device.draw_all(kit, list(REQUESTS.values()) + [CAP], str(outdir))
    return outdir


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_terminal_map(kit, drawn, kind):
    loaded = device.load(kit, REQUESTS[kind], str(drawn))
    found = {terminal: sorted(dataclasses.astuple(rect) for rect in rects)
             for terminal, rects in loaded.terminals.items()}
    assert found == TERMINALS[kind]
    assert dataclasses.astuple(loaded.diff) == DIFF
    assert loaded.model == MODELS[kind]


def test_cap_terminal_map(kit, drawn):
    loaded = device.load(kit, CAP, str(drawn))
    found = {terminal: sorted(dataclasses.astuple(rect) for rect in rects)
             for terminal, rects in loaded.terminals.items()}
    assert found == CAP_TERMINALS
    assert dataclasses.astuple(loaded.diff) == CAP_DIELECTRIC
    assert dataclasses.astuple(loaded.plate) == CAP_PLATE
    assert loaded.model == "sky130_fd_pr__cap_mim_m3_1"


def test_missing_gds(kit, tmp_path):
    with pytest.raises(DeviceError, match="is missing"):
        device.load(kit, REQUESTS["nmos"], str(tmp_path))


def test_garbled_gds(kit, tmp_path):
    wanted = REQUESTS["nmos"]
    with open(device.gds_path(wanted, str(tmp_path)), "w") as handle:
        handle.write("not a GDS file\n")
    with pytest.raises(DeviceError, match="cannot be read"):
        device.load(kit, wanted, str(tmp_path))


def test_two_top_cells(kit, tmp_path):
    wanted = REQUESTS["nmos"]
    library = gdstk.Library()
    for name in ("first", "second"):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=20))
    library.write_gds(device.gds_path(wanted, str(tmp_path)))
    with pytest.raises(DeviceError, match="holds 2 top cells"):
        device.load(kit, wanted, str(tmp_path))


def test_draw_in_empty_home(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    device.draw_all(kit, [REQUESTS["nmos"]], str(tmp_path / "devices"))
    assert device.load(kit, REQUESTS["nmos"], str(tmp_path / "devices")).diff


def test_draw_without_pdk_root(kit, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        device.draw_all(kit, [REQUESTS["nmos"]], str(tmp_path / "devices"))
    assert not list(tmp_path.rglob("*.gds"))


# BAD SIZES
BAD_SIZES = [
    pytest.param(1003, 500, "width 1003 nm is not on the 5 nm grid", id="off-grid-width"),
    pytest.param(415, 500, "width 415 nm is under the kit's minimum of 420 nm", id="narrow"),
    pytest.param(1000, 145, "length 145 nm is under the kit's minimum of 150 nm", id="short"),
]


@pytest.mark.parametrize("width, length, message", BAD_SIZES)
def test_validate_refuses(kit, width, length, message):
    with pytest.raises(ValueError, match=message):
        device.validate(kit, "nmos", width, length, 2)


@pytest.mark.parametrize("width, length, message", BAD_SIZES)
def test_draw_all_refuses(kit, tmp_path, width, length, message):
    with pytest.raises(ValueError, match=message):
        device.draw_all(kit, [DeviceRequest("sky130", "nmos", width, length, 2)], str(tmp_path))
    assert not list(tmp_path.rglob("*.gds"))


# RESISTOR SEGMENTS
# Read with klayout.db from the files Magic drew (metal1 68/20, body 66/13), in nm.
# The p+ body comes from the same generator under its own marker and model.
SEGMENTS = {
    "xhigh": (DeviceRequest("sky130", "res", 690, 5000, 1),
              {"r0": [(-295, 2445, 295, 4550)], "r1": [(-295, -4550, 295, -2445)]},
              (-345, -2500, 345, 2500), "sky130_fd_pr__res_xhigh_po_0p69"),
    "p_plus": (DeviceRequest("sky130", "res_p", 2850, 5800, 1),
               {"r0": [(-1405, 2875, 1405, 4920)], "r1": [(-1405, -4920, 1405, -2875)]},
               (-1425, -2900, 1425, 2900), "sky130_fd_pr__res_high_po_2p85"),
}


@pytest.mark.parametrize("body", sorted(SEGMENTS))
def test_resistor_terminal_map(kit, tmp_path, body):
    request, terminals, diff, model = SEGMENTS[body]
    device.draw_all(kit, [request], str(tmp_path))
    loaded = device.load(kit, request, str(tmp_path))
    found = {terminal: [dataclasses.astuple(rect) for rect in rects]
             for terminal, rects in loaded.terminals.items()}
    assert found == terminals
    assert dataclasses.astuple(loaded.diff) == diff
    assert loaded.model == model


def test_resistor_bodies_have_their_own_cells():
    assert (DeviceRequest("sky130", "res_p", 2850, 5800, 1).name
            != DeviceRequest("sky130", "res", 2850, 5800, 1).name)


BAD_SEGMENTS = [
    pytest.param("res", 400, 5000, 1, KeyError, "has no res 400 nm wide", id="no-model"),
    pytest.param("res", 690, 5003, 1, ValueError, "length 5003 nm is not on the 5 nm grid", id="off-grid-length"),
    pytest.param("res", 690, 505, 1, ValueError, "length 505 nm is under the kit's minimum of 510 nm",
                 id="short"),
    pytest.param("res", 690, 5000, 2, ValueError, "a res request has one finger, not 2", id="two-fingers"),
    pytest.param("res_p", 400, 5000, 1, KeyError, "has no res_p 400 nm wide", id="no-p-plus-model"),
    pytest.param("diode", 690, 5000, 1, KeyError, "has no device kind 'diode'", id="unknown-kind"),
]


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the generator was started")
    monkeypatch.setattr(device.subprocess, "run", refuse)


@pytest.mark.parametrize("kind, width, length, fingers, error, message", BAD_SEGMENTS)
def test_validate_refuses_segment(kit, kind, width, length, fingers, error, message):
    with pytest.raises(error, match=message):
        device.validate(kit, kind, width, length, fingers)


@pytest.mark.parametrize("kind, width, length, fingers, error, message", BAD_SEGMENTS)
def test_draw_all_refuses_segment(kit, tmp_path, no_magic, kind, width, length, fingers, error, message):
    with pytest.raises(error, match=message):
        device.draw_all(kit, [SEGMENTS["xhigh"][0], DeviceRequest("sky130", kind, width, length, fingers)], str(tmp_path))
    assert not list(tmp_path.rglob("*.gds"))


BAD_CAPS = [
    pytest.param(10003, 10000, 1, "width 10003 nm is not on the 5 nm grid", id="off-grid"),
    pytest.param(10000, 1995, 1, "length 1995 nm is under the kit's minimum of 2000 nm", id="under-minimum"),
    pytest.param(30005, 10000, 1, "width 30005 nm is over the kit's maximum of 30000 nm", id="over-maximum"),
    pytest.param(10000, 10000, 2, "a cap request has one finger, not 2", id="two-fingers"),
]


@pytest.mark.parametrize("width, length", [(2000, 30000), (30000, 2000)])
def test_validate_takes_cap_bounds(kit, width, length):
    device.validate(kit, "cap", width, length, 1)


@pytest.mark.parametrize("width, length, fingers, message", BAD_CAPS)
def test_validate_refuses_cap(kit, width, length, fingers, message):
    with pytest.raises(ValueError, match=message):
        device.validate(kit, "cap", width, length, fingers)


@pytest.mark.parametrize("width, length, fingers, message", BAD_CAPS)
def test_draw_all_refuses_cap(kit, tmp_path, monkeypatch, width, length, fingers, message):
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic started")

    monkeypatch.setattr(device.subprocess, "run", no_magic)
    good = DeviceRequest("sky130", "cap", 10000, 10000, 1)
    with pytest.raises(ValueError, match=message):
        device.draw_all(kit, [good, DeviceRequest("sky130", "cap", width, length, fingers)], str(tmp_path))
    assert not list(tmp_path.rglob("*.gds"))
