"""Runs of the COA benches on an ideal COA, put together as signoff puts a run together."""

import subprocess
from pathlib import Path

from finmatch import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "coa"
CASE = ROOT / "tests" / "cases" / "ideal_coa.spice"


def run_bench(folder, bench, coa, case=None, vdd=1.8, timeout=60):
    """Title, the vdd parameter, the cells with the overrides in coa, then the deck's body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, body = spice.read_deck(BENCHES / f"{bench}.sp")
    overrides = "".join(f".param {name} = {value!r}\n" for name, value in coa.items())
    (folder / "cells.spice").write_text((case or CASE.read_text()) + overrides)
    (folder / "bench.sp").write_text(f"{title}\n.param vdd = {vdd}\n.include cells.spice\n{body}")
    return subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
