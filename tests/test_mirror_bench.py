"""Proofs of benches/prims/mirror.sp on mirrors whose ratio error is known by hand."""

import pytest

from finmatch import spice
from tests.prims import ROOT, measure, run_bench, without_cell

EXTRA = ROOT / "tests" / "cases" / "mirror_extra_finger.spice"
IDEAL = ROOT / "tests" / "cases" / "mirror_ideal.spice"
FIGURES = [f"ratio_err_{size}_pct" for size in ("s", "m", "l", "pmos_m")]

# one extra finger in both rows of the output side reads 1/(4m); of the reference side 1/5 of every ratio
OUTPUT_SIDE = {"s": 25.0, "m": 12.5, "l": 6.25, "pmos_m": 12.5}
REFERENCE_SIDE = {"s": 20.0, "m": 20.0, "l": 20.0, "pmos_m": 20.0}


def figures(tmp_path, cells):
    return measure(tmp_path, "mirror", cells, FIGURES)


@pytest.mark.parametrize("side, expected", [("output", OUTPUT_SIDE), ("reference", REFERENCE_SIDE)])
def test_extra_finger(tmp_path, side, expected):
    cells = EXTRA.read_text()
    if side == "reference":
        cells = (cells.replace("XEXTRA xo iref", "XEXTRA xr iref")
                      .replace("XEXTRAC iout vcas xo", "XEXTRAC iref vcas xr"))
    found = figures(tmp_path, cells)
    for size, value in expected.items():
        # the kit's devices add the few hundredths of a percent that the cascode leaves
        assert found[f"ratio_err_{size}_pct"] == pytest.approx(value, abs=0.1)


# A resistance in the source of mirror_l's outputs carries four times the
# reference's current; 3 Ohm stays under the 0.5 % row and 12 Ohm passes it.
@pytest.mark.parametrize("ohms, over", [(3, False), (12, True)])
def test_source_resistance_of_the_outputs(tmp_path, ohms, over):
    cells = "\n".join(line for line in EXTRA.read_text().splitlines() if not line.startswith("XEXTRA"))
    start = cells.index(".subckt mirror_l")
    end = cells.index(".ends mirror_l")
    body = cells[start:end].replace("xo iref s b unit", "xo iref so b unit") + f"RSOURCE so s {ohms}\n"
    found = figures(tmp_path, cells[:start] + body + cells[end:])
    assert (found["ratio_err_l_pct"] > 0.5) == over
    assert found["ratio_err_s_pct"] < 0.1


@pytest.mark.parametrize("gain_error", [0.01, -0.01])
def test_ideal_mirror_in_both_senses(tmp_path, gain_error):
    found = figures(tmp_path, IDEAL.read_text() + f".param gain_error = {gain_error}\n")
    for name in FIGURES:
        assert found[name] == pytest.approx(1.0, abs=1e-6)


# gain errors of 0.49 and 0.51 % in either sense read on either side of the 0.5 % row
@pytest.mark.parametrize("gain_error", [0.0049, 0.0051, -0.0049, -0.0051])
def test_either_side_of_the_row(tmp_path, gain_error):
    found = figures(tmp_path, IDEAL.read_text() + f".param gain_error = {gain_error}\n")
    for name in FIGURES:
        assert found[name] == pytest.approx(100 * abs(gain_error), abs=1e-6)


def test_exact_ratio_reads_zero(tmp_path):
    found = figures(tmp_path, IDEAL.read_text() + ".param gain_error = 0\n")
    for name in FIGURES:
        assert found[name] < 1e-9


def test_missing_cell_fails(tmp_path):
    cells = IDEAL.read_text() + ".param gain_error = 0\n"
    result = run_bench(tmp_path, "mirror", without_cell(cells, "mirror_m"))
    assert "mirror_m" in result.stdout + result.stderr
    with pytest.raises(ValueError, match="missing figures"):
        spice.figures(result.stdout, FIGURES)


def test_garbled_output_fails(tmp_path):
    result = run_bench(tmp_path, "mirror", IDEAL.read_text() + ".param gain_error = 0\n")
    garbled = result.stdout.replace("ratio_err_m_pct = ", "ratio_err_m_pct = 1.2.3 ")
    with pytest.raises(ValueError, match="ratio_err_m_pct has no number"):
        spice.figures(garbled, FIGURES)
