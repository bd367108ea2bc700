"""Proofs of benches/prims/pair.sp on pairs whose answer is known by hand."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "prims" / "pair.sp"
CASE = ROOT / "tests" / "cases" / "pair_extra_finger.spice"
MODELS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
EXPECTED = {"s": 25.0, "m": 12.5, "l": 6.25}     # one finger over 4, 8 and 16


def run(tmp_path, cells, control=None):
    """Run the bench as signoff would, with the models and cells added."""
    deck = BENCH.read_text()
    title, body = deck.split("\n", 1)
    if control is not None:
        body = body[:body.index(".control")] + control
    (tmp_path / "cells.spice").write_text(cells)
    header = f".param vdd = 1.8\n.lib \"{MODELS}\" tt\n.include cells.spice\n"
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def on_b(cells):
    return (cells.replace("XEXTRA da ga s b finger", "XEXTRA db gb s b finger")
                 .replace("XEXTRA da g sa b finger", "XEXTRA db g sb b finger"))


@pytest.mark.parametrize("variant", ["a", "b"])
def test_greater_half_is_reported(tmp_path, variant):
    cells = CASE.read_text()
    if variant == "b":
        cells = on_b(cells)
    result, figures = run(tmp_path, cells)
    assert result.returncode == 0, result.stderr
    for size, expected in EXPECTED.items():
        assert figures[f"ierr_{size}_pct"] == pytest.approx(expected, abs=0.01)
        assert figures[f"sierr_{size}_pct"] == pytest.approx(expected, abs=0.01)


def test_equal_halves_read_zero(tmp_path):
    cells = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XEXTRA"))
    result, figures = run(tmp_path, cells)
    assert result.returncode == 0, result.stderr
    for size in EXPECTED:
        assert figures[f"ierr_{size}_pct"] < 1e-6
        assert figures[f"sierr_{size}_pct"] < 1e-6
        assert figures[f"offset_{size}_uv"] < 1e-3


def test_offset_against_balance_sweep(tmp_path):
    """The linear offset against the gate step that balances the two drains."""
    cells = CASE.read_text()
    _, figures = run(tmp_path, cells)
    sweep = (".control\nset num_threads=1\ndc vidl -30m 30m 0.05m\n"
             "let unbalance = i(voal) - i(vobl)\n"
             "meas dc balance when unbalance = 0\n"
             "echo \"balance_uv = $&balance\"\n.endc\n.end\n")
    result, swept = run(tmp_path, cells, control=sweep)
    assert result.returncode == 0, result.stderr
    balance = abs(swept["balance_uv"]) * 1e6
    assert balance > 1000                       # one finger in sixteen is millivolts
    assert figures["offset_l_uv"] == pytest.approx(balance, rel=0.03)


def test_missing_cell_fails(tmp_path):
    cells = CASE.read_text()
    start = cells.index(".subckt pair_m")
    end = cells.index(".ends pair_m") + len(".ends pair_m")
    result, figures = run(tmp_path, cells[:start] + cells[end:])
    assert "pair_m" in result.stdout + result.stderr
    assert "ierr_m_pct" not in figures
