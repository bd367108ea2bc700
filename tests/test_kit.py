import pytest

from finmatch.kit import KitError, get_kit


def test_sky130_loads():
    kit = get_kit("sky130")
    assert kit.name == "sky130"
    assert kit.grid == 5
    assert kit.layer("metal1").number == 68
    assert kit.rule("mos.min_width") == 420


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match=r"unknown kit 'nokit', known kits: sky130"):
        get_kit("nokit")


def test_unknown_layer(kit):
    with pytest.raises(KeyError, match=r"kit sky130 has no layer 'metal9'"):
        kit.layer("metal9")


def test_unknown_rule(kit):
    with pytest.raises(KeyError, match=r"kit sky130 has no rule 'metal1.pitch'"):
        kit.rule("metal1.pitch")


def test_unknown_device_kind(kit):
    with pytest.raises(KeyError, match=r"no device kind 'npn', known: nmos, pmos"):
        kit.model("npn")
