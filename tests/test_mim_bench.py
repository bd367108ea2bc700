"""Proofs of benches/prims/mim.sp on arrays of ideal capacitors whose ratio is known by hand."""

from pathlib import Path

import pytest

from finmatch import spice
from tests.prims import measure as measure_bench
from tests.prims import run_bench, without_cell

CASE = Path(__file__).resolve().parent / "cases" / "mim_ratio.spice"
SIZES = ("s", "m", "l")
REQUIRED = tuple(f"ratio_err_{size}_pct" for size in SIZES)


def swapped(cells):
    """The same arrays with C1 and C2 exchanged."""
    cells = cells.replace("C1 c1t c1b 1.00p", "C1 c1t c1b 1.01p")
    return cells.replace("C2 c2t c2b 1.01p", "C2 c2t c2b 1.00p")


def measure(folder, cells):
    return measure_bench(folder, "mim", cells, REQUIRED)


# 100 |C1/C2 - 1| with C1 = 1.00 pF and C2 = 1.01 pF is 0.990 %, and 1.000 % the other way
@pytest.mark.parametrize("order, expected", [("c2_larger", 0.990), ("c1_larger", 1.000)])
def test_ratio_error(tmp_path, order, expected):
    cells = CASE.read_text()
    if order == "c1_larger":
        cells = swapped(cells)
    assert cells.count("1.01p") == 3
    figures = measure(tmp_path, cells)
    for name in REQUIRED:
        assert figures[name] == pytest.approx(expected, abs=0.0005)


def test_equal_capacitors_read_zero(tmp_path):
    figures = measure(tmp_path, CASE.read_text().replace("1.01p", "1.00p"))
    for name in REQUIRED:
        assert figures[name] < 1e-9


def test_one_array_differs(tmp_path):
    """Only the medium array is unequal, so a figure read from the wrong array shows."""
    cells = CASE.read_text().replace("1.01p", "1.00p")
    start = cells.index(".subckt mim_m")
    cells = cells[:start] + cells[start:].replace("C2 c2t c2b 1.00p", "C2 c2t c2b 1.01p", 1)
    figures = measure(tmp_path, cells)
    assert figures["ratio_err_m_pct"] == pytest.approx(0.990, abs=0.0005)
    assert figures["ratio_err_s_pct"] < 1e-9
    assert figures["ratio_err_l_pct"] < 1e-9


def test_missing_cell_fails(tmp_path):
    result = run_bench(tmp_path, "mim", without_cell(CASE.read_text(), "mim_m"))
    assert "mim_m" in result.stdout + result.stderr
    with pytest.raises(ValueError, match="missing figures"):
        spice.figures(result.stdout, REQUIRED)


def test_garbled_output_fails(tmp_path):
    result = run_bench(tmp_path, "mim", CASE.read_text())
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("ratio_err_m_pct"))
    broken = result.stdout.replace(line, line[:-3] + "#.x")
    with pytest.raises(ValueError, match="ratio_err_m_pct has no number"):
        spice.figures(broken, REQUIRED)


# C1 of 1.0049 and 1.0051 pF against 1.00 pF read 0.49 and 0.51 %, on either side of the 0.5 % row
@pytest.mark.parametrize("c1, expected", [("1.0049p", 0.49), ("1.0051p", 0.51)])
def test_either_side_of_the_row(tmp_path, c1, expected):
    cells = CASE.read_text().replace("C2 c2t c2b 1.01p", "C2 c2t c2b 1.00p")
    cells = cells.replace("C1 c1t c1b 1.00p", f"C1 c1t c1b {c1}")
    figures = measure(tmp_path, cells)
    for name in REQUIRED:
        assert figures[name] == pytest.approx(expected, abs=1e-4)
