import subprocess
import sys
from pathlib import Path

import pytest

from finmatch.extracted import net_of, rewrite

CASE = Path(__file__).parent / "cases" / "extracted_rc.spice"


def lines():
    return CASE.read_text().splitlines()


def elements(out, kind):
    return [line for line in out if line[:1] == kind]


def test_net_of_split_and_bare_nodes():
    assert net_of("a__label1xt0") == "a"
    assert net_of("vss") == "vss"


def test_unchanged_without_options():
    assert rewrite(lines()) == lines()


def test_short_merges_only_that_net():
    out = rewrite(lines(), short=["a"])
    assert elements(out, "R") == ["Rw2 b b__label2xt0 4"]
    assert "X0 a b__label2xt0 vss vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=5.4 as=0.6 ps=2.7 w=2 l=1" in out
    assert "X1 a vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in out
    assert "Cw1 a b__label2xt0 5e-16" in out


def test_short_every_net():
    out = rewrite(lines(), short=["*"])
    assert elements(out, "R") == []
    assert "Cw1 a b 5e-16" in out


def test_drop_removes_capacitors_touching_the_net():
    out = rewrite(lines(), drop=["b"])
    assert elements(out, "C") == ["Cw0 a__label1xt1 vss 2e-15"]
    assert len(elements(out, "R")) == 3


def test_drop_every_capacitor_keeps_devices():
    out = rewrite(lines(), drop=["*"])
    assert elements(out, "C") == []
    assert len(elements(out, "X")) == 2


def test_no_junctions_zeroes_transistors_only():
    out = rewrite(lines(), junctions=False)
    assert "X0 a__label1xt0 b__label2xt0 vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=1" in out
    assert "X1 a__label1xt1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in out


@pytest.mark.parametrize("line, message", [
    ("Rw9 a__label1xt0 b__label2xt0 3", "joins nets a and b"),
    ("Rw9 a__label1xt0", "without a value"),
    ("Cw9 a__label1xt0", "without a value"),
    ("L1 a b 1n", "is not read"),
    ("+ w=3", "continued lines"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(ValueError, match=message):
        rewrite(lines()[:-1] + [line, ".ends pair"])


def test_nothing_to_short_fails():
    with pytest.raises(ValueError, match="no resistor"):
        rewrite([line for line in lines() if not line.startswith("R")], short=["a"])


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "finmatch.extracted", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice"), "--short", "a"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
