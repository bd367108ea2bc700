"""Proofs of benches/prims/res.sp on strings of ideal resistors whose ratio is known by hand."""

from pathlib import Path

import pytest

from finmatch import spice
from tests.prims import measure as measure_bench
from tests.prims import run_bench, without_cell

CASES = Path(__file__).resolve().parent / "cases"
SIZES = ("s", "m", "l")
FIGURES = [f"ratio_err_{size}_pct" for size in SIZES]


def measure(tmp_path, cells):
    return measure_bench(tmp_path, "res", cells, FIGURES)


@pytest.mark.parametrize("case, expected", [("res_r1_high", 1.000), ("res_r2_high", 0.990)])
def test_both_orders(tmp_path, case, expected):
    figures = measure(tmp_path, (CASES / f"{case}.spice").read_text())
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected, abs=0.0005)


def test_equal_reads_zero(tmp_path):
    figures = measure(tmp_path, (CASES / "res_equal.spice").read_text())
    for name in FIGURES:
        assert figures[name] < 1e-9


@pytest.mark.parametrize("size", SIZES)
def test_each_figure_reads_its_own_cell(tmp_path, size):
    cells = (CASES / "res_equal.spice").read_text()
    start = cells.index(f".subckt res_{size}")
    cells = cells[:start] + cells[start:].replace("R1 r1a r1b 10k", "R1 r1a r1b 10.1k", 1)
    figures = measure(tmp_path, cells)
    for other in SIZES:
        expected = 1.000 if other == size else 0
        assert figures[f"ratio_err_{other}_pct"] == pytest.approx(expected, abs=0.0005)


def test_missing_cell_fails(tmp_path):
    result = run_bench(tmp_path, "res", without_cell((CASES / "res_r1_high.spice").read_text(), "res_m"))
    assert "res_m" in result.stdout + result.stderr
    with pytest.raises(ValueError, match="missing figures"):
        spice.figures(result.stdout, FIGURES)


def test_garbled_output_fails(tmp_path):
    result = run_bench(tmp_path, "res", (CASES / "res_r1_high.spice").read_text())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    (index,) = [k for k, line in enumerate(lines) if line.startswith("ratio_err_m_pct")]
    lines[index] = "ratio_err_m_pct = 1.00e-"
    with pytest.raises(ValueError):
        spice.figures("\n".join(lines), FIGURES)


# R1 of 10.049 and 10.051 kOhm against 10.000 read 0.49 and 0.51 %, on either side of the 0.5 % row
@pytest.mark.parametrize("r1, expected", [("10.049k", 0.49), ("10.051k", 0.51)])
def test_either_side_of_the_row(tmp_path, r1, expected):
    cells = (CASES / "res_r1_high.spice").read_text().replace("R1 r1a r1b 10.1k", f"R1 r1a r1b {r1}")
    figures = measure(tmp_path, cells)
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected, abs=1e-4)
