"""Runs of the primitive benches on cells whose answer is known, put together as signoff puts a run together."""

import subprocess
from pathlib import Path

import pytest

from designs.prims import build as prims
from finmatch import spice
from finmatch.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "prims"
TT = {"process": "tt", "temp": 27, "vdd": 1.8}


def run_bench(folder, bench, cells, corner=TT, timeout=120):
    """Title, the corner's models, the cells, then the deck's body; returns the finished ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, body = spice.read_deck(BENCHES / f"{bench}.sp")
    (folder / "cells.spice").write_text(cells)
    header = spice.corner_header(get_kit("sky130"), corner)
    (folder / "bench.sp").write_text(f"{title}\n{header}.include cells.spice\n{body}")
    return subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)


def measure(folder, bench, cells, required):
    """The figures of a run that ends cleanly and prints every required one."""
    result = run_bench(folder, bench, cells)
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout, required)


def without_cell(cells, name):
    """The cells' text with one subcircuit left out."""
    start = cells.index(f".subckt {name} ")
    end = cells.index(f".ends {name}") + len(f".ends {name}")
    return cells[:start] + cells[end:]


def build_refuses(tmp_path, error, message, kit="sky130", only=None):
    """The build stops with the error before any GDS is written."""
    with pytest.raises(error, match=message):
        prims.build(kit, out=str(tmp_path), only=only)
    assert not list(tmp_path.rglob("*.gds"))
