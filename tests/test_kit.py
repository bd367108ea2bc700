import pytest

from finmatch import spice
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


# PASSIVES, TEMPERATURE FACTOR AND MODEL HEADERS

def test_passive_models(kit):
    assert kit.passive("res", 350) == "sky130_fd_pr__res_xhigh_po_0p35"
    assert kit.passive("res_p", 2850) == "sky130_fd_pr__res_high_po_2p85"
    assert kit.passive("cap") == "sky130_fd_pr__cap_mim_m3_1"


@pytest.mark.parametrize("kind, width", [("res", 400), ("inductor", 0)])
def test_unknown_passive_fails(kit, kind, width):
    with pytest.raises(KeyError):
        kit.passive(kind, width)


# tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 at the nominal sheet, -2.62e-3 at the high one
@pytest.mark.parametrize("temp, res, factor", [
    (25, "nom", 1.0),
    (125, "nom", 1 - 0.247 + 0.027),
    (-40, "nom", 1 + 0.16055 + 0.0114075),
    (-40, "high", 1 + 0.1703 + 0.0114075),
    (125, "low", 1 - 0.232 + 0.027),
])
def test_resistor_factor_by_hand(kit, temp, res, factor):
    assert kit.resistor_factor(temp, "res", res) == pytest.approx(factor, abs=1e-9)


def test_resistor_factor_of_an_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="no resistor corner 'typical'"):
        kit.resistor_factor(125, "res", "typical")


# ngspice applies the p+ body's own coefficients, so no length is scaled
@pytest.mark.parametrize("temp", [-40, 125])
def test_resistor_factor_of_a_modelled_kind(kit, temp):
    assert kit.resistor_factor(temp, "res_p") == 1.0


def test_header_names_corner_files(kit):
    text = spice.header(kit, "ss", 125, 1.62, "high", "high")
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd = 1.62" in text


def test_header_without_seed_has_no_mismatch(kit):
    text = spice.header(kit, "tt", 27, 1.8)
    assert ".param MC_MM_SWITCH=0" in text and ".option seed" not in text


def test_header_with_seed_draws_mismatch(kit):
    text = spice.header(kit, "ff", -40, 1.98, "low", "low", seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text


@pytest.mark.parametrize("seed", [0, -1, 2.5, "3"])
def test_header_with_bad_seed_fails(kit, seed):
    with pytest.raises(ValueError, match="mismatch seed"):
        spice.header(kit, "tt", 27, 1.8, seed=seed)


def test_header_of_unknown_process_fails(kit):
    with pytest.raises(FileNotFoundError, match="process xx"):
        spice.header(kit, "xx", 27, 1.8)


def test_header_of_unknown_resistor_corner_fails(kit):
    with pytest.raises(ValueError, match="nom, high or low"):
        spice.header(kit, "tt", 27, 1.8, res="typical")


# BENCH DECKS

def test_deck_reads_includes_beside_it(tmp_path):
    (tmp_path / "part.inc").write_text("R1 a 0 1k\n.include inner.inc\n")
    (tmp_path / "inner.inc").write_text("C1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("title\n.include part.inc\n.include \"/abs/models.spice\"\n.end\n")
    title, body = spice.read_deck(tmp_path / "deck.sp")
    assert title == "title"
    assert [line for line in body.split("\n") if line] == ["R1 a 0 1k", "C1 a 0 1p", '.include "/abs/models.spice"', ".end"]


def test_deck_with_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.inc\n.end\n")
    with pytest.raises(FileNotFoundError, match="gone.inc"):
        spice.read_deck(tmp_path / "deck.sp")


def test_deck_that_includes_itself_fails(tmp_path):
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    (tmp_path / "deck.sp").write_text("title\n.include loop.inc\n.end\n")
    with pytest.raises(ValueError, match="includes itself"):
        spice.read_deck(tmp_path / "deck.sp")
