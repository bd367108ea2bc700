"""Proofs of benches/prims/array.sp on stand-ins of the COA's array cells whose ratios are known by hand."""

import sys

import pytest

from finmatch import spice
from tests.prims import ROOT, measure, run_bench, without_cell

sys.path[:0] = [str(ROOT / "designs" / "coa")]

import groups  # noqa: E402

KIT = ROOT / "tests" / "cases" / "array_kit.spice"
IDEAL = ROOT / "tests" / "cases" / "array_ideal.spice"
FIGURES = ["copies_err_pct", "outn_err_pct", "nbias_err_pct"]
CELLS = {"coa_copies": "copies_err_pct", "coa_outn": "outn_err_pct", "coa_nbias": "nbias_err_pct"}
PORTS = {
    "coa_copies": "x1p x1n inp inn ocp ocn xcp xcn vss",
    "coa_outn": "dp dn outp qp outn qn vss",
    "coa_nbias": "iref t1 pc vcasp vss",
}
MEMBERS = {
    "coa_copies": ["m2p", "m2n", "mcdp", "mcdn", "mcxp", "mcxn"],
    "coa_outn": ["mndp", "monp", "mocp", "mndn", "monn", "mocn"],
    "coa_nbias": ["mbn", "mt1", "mbp", "mbc"],
}


def figures(tmp_path, cells):
    return measure(tmp_path, "array", cells, FIGURES)


def ideal(**errors):
    """The ideal cells with every member's error, zero unless given."""
    unknown = set(errors) - {member for members in MEMBERS.values() for member in members}
    assert not unknown, unknown
    values = " ".join(f"error_{member} = {errors.get(member, 0)}"
                      for members in MEMBERS.values() for member in members)
    return IDEAL.read_text() + f".param {values}\n"


def with_finger(cells, cell, line):
    """The kit cells with one more instance in one cell."""
    end = cells.index(f".ends {cell}")
    return cells[:end] + line + "\n" + cells[end:]


def other_figures_zero(found, figure, limit=1e-6):
    for name in FIGURES:
        if name != figure:
            assert found[name] < limit, name


# EXACT COUNTS
def test_kit_cells_read_zero(tmp_path):
    found = figures(tmp_path, KIT.read_text())
    for name in FIGURES:
        assert found[name] < 1e-4


def test_ideal_cells_read_zero(tmp_path):
    found = figures(tmp_path, ideal())
    for name in FIGURES:
        assert found[name] < 1e-9


# ONE EXTRA KIT FINGER
# A finger added to a member of n fingers raises its current by 1/n, since
# every finger sits at the same gate and drain voltage. On a copy or mirror
# that is the figure. On a reference of n fingers the members mirrored from it
# read n/(n + 1) of their current. M2n of 20 fingers also reads 21/20 against
# M2p, which is the larger. The forced diode currents of coa_outn do not move,
# so an extra finger on mndp leaves monp at 4/5 and monn reads 5/4 of it.
EXTRA = [
    ("coa_copies", "ocp x1p vss vss copy_finger", 100 / 10),
    ("coa_copies", "xcn x1n vss vss copy_finger", 100 / 10),
    ("coa_copies", "inp x1p vss vss copy_finger", 100 / 21),
    ("coa_copies", "inn x1n vss vss copy_finger", 100 / 20),
    ("coa_outn", "outp dp vss vss out_finger", 100 / 4),
    ("coa_outn", "qn dn vss vss out_finger", 100 / 4),
    ("coa_outn", "dp dp vss vss out_finger", 100 / 4),
    ("coa_nbias", "t1 iref vss vss bias_finger", 100 / 8),
    ("coa_nbias", "pc iref vss vss bias_finger", 100 / 4),
    ("coa_nbias", "vcasp iref vss vss bias_finger", 100 / 4),
    ("coa_nbias", "iref iref vss vss bias_finger", 100 / 9),
]


@pytest.mark.parametrize("cell, finger, expected", EXTRA, ids=[f"{c}-{f.split()[0]}" for c, f, _ in EXTRA])
def test_extra_finger(tmp_path, cell, finger, expected):
    found = figures(tmp_path, with_finger(KIT.read_text(), cell, f"XEXTRA {finger}"))
    assert found[CELLS[cell]] == pytest.approx(expected, abs=1e-3)
    other_figures_zero(found, CELLS[cell], limit=1e-4)


# EITHER SIDE OF THE ROW
# A copy whose gain is off by 0.49 or 0.51 %, too strong or too weak, reads
# exactly that against the 0.5 % row.
@pytest.mark.parametrize("member", ["mcdp", "mocp", "mt1"])
@pytest.mark.parametrize("error", [0.0049, 0.0051, -0.0049, -0.0051])
def test_either_side_of_the_row(tmp_path, member, error):
    cell = next(cell for cell, members in MEMBERS.items() if member in members)
    found = figures(tmp_path, ideal(**{member: error}))
    assert found[CELLS[cell]] == pytest.approx(100 * abs(error), abs=1e-6)
    assert (found[CELLS[cell]] > 0.5) == (abs(error) > 0.005)
    other_figures_zero(found, CELLS[cell])


# EVERY MEMBER
# A gain error e on a copy or mirror reads |e|. On a reference the members
# mirrored from it read |1/(1 + e) - 1|, and M2n also reads |e| against M2p.
# The coa_outn diodes take the forced current whatever their gain, and monn
# against monp reads |e| for an error on mndp or monn and |1/(1 + e) - 1| for
# one on mndn or monp.
def hand_value(member, error):
    mirrored = abs(1 / (1 + error) - 1)
    if member in ("m2p", "mndn", "mbn"):
        return 100 * mirrored
    if member in ("m2n", "mndp", "monp"):
        return 100 * max(abs(error), mirrored)
    return 100 * abs(error)


@pytest.mark.parametrize("member", [member for members in MEMBERS.values() for member in members])
@pytest.mark.parametrize("error", [0.02, -0.02])
def test_every_member(tmp_path, member, error):
    cell = next(cell for cell, members in MEMBERS.items() if member in members)
    found = figures(tmp_path, ideal(**{member: error}))
    assert found[CELLS[cell]] == pytest.approx(hand_value(member, error), abs=1e-5)
    other_figures_zero(found, CELLS[cell])


# The first and the last term of each worst case, one at 0.3 % and the other at
# 0.8 %, in both orders, read 0.8 %. In coa_outn monn against monp reads at
# most 0.8 % then, since the two errors partly cancel.
ENDS = [("coa_copies", "mcdp", "m2n"), ("coa_outn", "monp", "monn"), ("coa_nbias", "mt1", "mbc")]


@pytest.mark.parametrize("cell, first, last", ENDS)
@pytest.mark.parametrize("worse", ["first", "last"])
def test_worst_in_both_orders(tmp_path, cell, first, last, worse):
    errors = {first: 0.008, last: 0.003} if worse == "first" else {first: 0.003, last: 0.008}
    found = figures(tmp_path, ideal(**errors))
    assert found[CELLS[cell]] == pytest.approx(0.8, abs=1e-6)
    other_figures_zero(found, CELLS[cell])


# FAILURES
@pytest.mark.parametrize("cell", list(CELLS))
def test_missing_cell_fails(tmp_path, cell):
    result = run_bench(tmp_path, "array", without_cell(ideal(), cell))
    assert cell in result.stdout + result.stderr
    with pytest.raises(ValueError, match="missing figures"):
        spice.figures(result.stdout, FIGURES)


@pytest.mark.parametrize("figure", FIGURES)
def test_missing_figure_fails(tmp_path, figure):
    result = run_bench(tmp_path, "array", ideal())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    kept = [line for line in lines if not line.startswith(f"{figure} =")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(ValueError, match=f"missing figures: {figure}"):
        spice.figures("\n".join(kept), FIGURES)


def test_garbled_figure_fails(tmp_path):
    result = run_bench(tmp_path, "array", ideal())
    garbled = result.stdout.replace("outn_err_pct = ", "outn_err_pct = 0.1.2 ")
    with pytest.raises(ValueError, match="outn_err_pct has no number"):
        spice.figures(garbled, FIGURES)


# DRAWN CELLS
# The deck's instances must follow the ports that the build writes. On the
# drawn schematics, without wiring, every member sees its reference's bias.
def test_drawn_schematics(tmp_path):
    groups.build("sky130", out=str(tmp_path / "build"), only=["copies", "outn", "nbias"])
    cells = ""
    for cell, ports in PORTS.items():
        text = (tmp_path / "build" / "spice" / f"{cell}.spice").read_text()
        assert text.splitlines()[0] == f".subckt {cell} {ports}"
        cells += text
    found = figures(tmp_path / "run", cells)
    for name in FIGURES:
        assert found[name] < 1e-6
