"""Tests of designs/coa/equations.py on a fixed operating point, with no ngspice run."""

import math
import re
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "designs" / "coa"), str(ROOT)]

import equations  # noqa: E402
import sizing  # noqa: E402

from finmatch import spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "coa_equations_op.txt"
FINGERS = {device: 2 if device in ("m1p", "m1n") else 1 for device in equations.DEVICES}
CORNERS = [{"name": "tt"}, {"name": "ss_hot"}]


def point():
    return equations.parse_operating_point(CASE.read_text(), FINGERS)


# PARSING

def test_fingers_are_summed():
    op = point()
    assert op["m1p"]["gm"] == pytest.approx(200e-6)
    assert op["m1p"]["gds"] == pytest.approx(1e-6)
    assert op["m1p"]["id"] == pytest.approx(25e-6)
    assert op["m1p"]["vds"] == pytest.approx(0.4)


def test_pmos_current_is_a_magnitude():
    assert point()["mibp"]["id"] == pytest.approx(25e-6)


def test_missing_device_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("opq mcxn "))
    with pytest.raises(ValueError, match="no operating point for mcxn"):
        equations.parse_operating_point(text, FINGERS)


def test_missing_finger_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("opq m1n 1 "))
    with pytest.raises(ValueError, match=r"m1n fingers \[1\]"):
        equations.parse_operating_point(text, FINGERS)


def test_device_absent_from_netlist_fails():
    fingers = {device: count for device, count in FINGERS.items() if device != "m15"}
    with pytest.raises(ValueError):
        equations.parse_operating_point(CASE.read_text(), fingers)


@pytest.mark.parametrize("value", ["1.2.3E-06", "nan", "inf", "2.0E-04S", ""])
def test_garbled_value_fails(value):
    text = re.sub(r"(?m)^(opq m2p 0) \S+", rf"\1 {value}", CASE.read_text())
    with pytest.raises(ValueError, match="unparsed|no number"):
        equations.parse_operating_point(text, FINGERS)


def test_empty_probe_fails():
    """What ngspice echoes for a device it does not know."""
    text = CASE.read_text() + "opq m2p 0    \n"
    with pytest.raises(ValueError, match="unparsed"):
        equations.parse_operating_point(text, FINGERS)


def test_repeated_line_fails():
    line = next(line for line in CASE.read_text().splitlines() if line.startswith("opq m15 "))
    with pytest.raises(ValueError, match="twice"):
        equations.parse_operating_point(CASE.read_text() + line + "\n", FINGERS)


def test_finger_beyond_count_fails():
    text = CASE.read_text() + "opq m15 1 1E-4 1E-6 2E-5 5E-6 0.6\n"
    with pytest.raises(ValueError, match="unknown finger"):
        equations.parse_operating_point(text, FINGERS)


def test_figures_parse():
    figures = spice.figures(CASE.read_text(), ("idd_ua", "servo_ua"))
    assert figures == {"idd_ua": 180.2, "servo_ua": 4.1e-10}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing figures: cmrr_db"):
        spice.figures(CASE.read_text(), ("cmrr_db",))


def test_failed_figure_fails():
    with pytest.raises(ValueError, match="polarity has no number"):
        spice.figures("aid_db = 73.9\nrin_ohm = 21.8\npolarity = failed\n", ("aid_db", "rin_ohm"))


def test_finger_counts():
    text = "Xm1pF0 a b c d nfet\nXm1pF1 a b c d nfet\nXm15F0 a b c d nfet\n"
    assert equations.finger_counts(text) == {"m1p": 2, "m15": 1}


def test_finger_gap_fails():
    with pytest.raises(ValueError, match="fingers"):
        equations.finger_counts("Xm1pF0 a b c d nfet\nXm1pF2 a b c d nfet\n")


# EXPRESSIONS, against hand values from the case's numbers

def node_resistance_by_hand():
    own_mirror = 2e-6 * 1e-6 / (2e-6 + 1e-6 + 150e-6 + 15e-6)
    cross_copy = 1e-6 * 1e-6 / (1e-6 + 1e-6 + 180e-6 + 36e-6)
    fixed_source = 0.5e-6 * 0.25e-6 / (0.5e-6 + 0.25e-6 + 50e-6 + 5e-6)
    sink = 1e-6 * 0.5e-6 / (1e-6 + 0.5e-6 + 45e-6 + 9e-6)
    return 1 / (own_mirror + cross_copy + fixed_source + sink)


def tail_by_hand():
    boost = 30e-6 / (0.1e-6 + 0.2e-6)
    return 5e5 + 1e6 + (100e-6 * (1 + boost) + 20e-6) * 5e5 * 1e6


def test_node_resistance():
    assert equations.node_resistance(point(), "p") == pytest.approx(node_resistance_by_hand(), rel=1e-9)


def test_tail_resistance():
    assert equations.tail_resistance(point()) == pytest.approx(5.0615e9, rel=1e-9)
    assert tail_by_hand() == pytest.approx(5.0615e9, rel=1e-9)


def test_eq4():
    terms = equations.paper_terms(point(), "p")
    assert terms["lambda1"] == pytest.approx(0.475)
    assert terms["lambda2"] == pytest.approx(1.05)
    assert terms["lambda3"] == pytest.approx(1.02)
    assert terms["lambda4"] == pytest.approx(1.05)
    expected = (0.475 + 1.05 * 1 * 200e-6 / 400e-6) * node_resistance_by_hand() * 106e-6 * (1.02 + 1.02 * 1.05)
    assert equations.eq4(terms) == pytest.approx(expected, rel=1e-9)


def test_eq6():
    terms = equations.paper_terms(point(), "p")
    inputs = (0.475 + 0.525) / (0.475 - 0.525)
    outputs = (1.02 + 1.02 * 1.05) / (1.02 - 1.02 * 1.05)
    expected = abs(inputs * (1 + 2 * 106e-6 * tail_by_hand()) * outputs)
    assert equations.eq6(terms) == pytest.approx(expected, rel=1e-9)


def test_eq6_unbounded_on_exact_cancellation():
    terms = equations.paper_terms(point(), "p") | {"lambda2": 0.95}
    assert equations.eq6(terms) == math.inf


def test_eq3():
    assert equations.eq3(point(), "p") == pytest.approx(1 / 200e-6 - 1 / 400e-6)
    assert equations.differential(equations.eq3, point()) == pytest.approx(5000)


def test_rin_loop():
    source = 2e-6 * 3e-6 / (2e-6 + 3e-6 + 150e-6 + 30e-6)
    per_side = (1e-6 + source) / ((200e-6 + 40e-6) * 400e-6)
    assert equations.rin_loop(point(), "n") == pytest.approx(per_side, rel=1e-9)
    assert equations.differential(equations.rin_loop, point()) == pytest.approx(2 * per_side, rel=1e-9)


# MISMATCH TERM

def scaled(op, device, factor, what="id"):
    return op | {device: op[device] | {what: op[device][what] * factor}}


def test_matched_point_has_no_mismatch():
    result = equations.mismatch(point())
    assert result["x"] == 0 and result["y"] == 0
    assert result["cmrr"] == math.inf


def test_mismatch_by_hand():
    op = scaled(scaled(point(), "mcxp", 1.02), "monp", 1.02)
    x = (1.01 - 1.0) / ((1.01 + 1.0) / 2)
    y = (2.02 - 2.0) / ((2.02 + 2.0) / 2)
    result = equations.mismatch(op)
    assert result["x"] == pytest.approx(x, rel=1e-9)
    assert result["y"] == pytest.approx(y, rel=1e-9)
    assert result["cmrr"] == pytest.approx(4 / (x * y), rel=1e-9)
    assert result["conversion"] == pytest.approx(1 / x, rel=1e-9)


def test_mismatch_other_side_flips_signs_only():
    forward = equations.mismatch(scaled(scaled(point(), "mcxp", 1.02), "monp", 1.02))
    backward = equations.mismatch(scaled(scaled(point(), "mcxn", 1.02), "monn", 1.02))
    assert backward["x"] == pytest.approx(-forward["x"])
    assert backward["y"] == pytest.approx(-forward["y"])
    assert backward["cmrr"] == pytest.approx(forward["cmrr"])


def test_cross_coupled_mirror_feeds_other_output():
    """The PMOS mirror of side n sources into outp, so raising it raises output p's gain."""
    assert equations.mismatch(scaled(point(), "mopn", 1.02))["y"] > 0
    assert equations.mismatch(scaled(point(), "mopp", 1.02))["y"] < 0


def test_mismatch_from_gm():
    op = scaled(scaled(point(), "mcdp", 1.02, "gm"), "mqdn", 1.02, "gm")
    own = 200e-6 * 1.02 / 400e-6 * 168e-6 / 160e-6
    copy_p, copy_n = own + 190e-6 / 400e-6, 200e-6 / 400e-6 * 168e-6 / 160e-6 + 190e-6 / 400e-6
    out_p = 102e-6 / 100e-6 + 100e-6 / 100e-6 * 84e-6 / (80e-6 * 1.02)
    out_n = 102e-6 / 100e-6 + 100e-6 / 100e-6 * 84e-6 / 80e-6
    x = (copy_p - copy_n) / ((copy_p + copy_n) / 2)
    y = (out_p - out_n) / ((out_p + out_n) / 2)
    result = equations.mismatch(op, "gm")
    assert result["x"] == pytest.approx(x, rel=1e-9)
    assert result["y"] == pytest.approx(y, rel=1e-9)


@pytest.mark.parametrize("values", [[70.0, 80.0], [80.0, 70.0]])
def test_summary_worst_in_either_order(values):
    assert equations.summary(values) == {"worst": 70.0, "mean": 75.0}


@pytest.mark.parametrize("values", [[], [70.0, float("nan")], [70.0, "80"]])
def test_summary_of_garbled_samples_fails(values):
    with pytest.raises(ValueError):
        equations.summary(values)


def sample(seed, x, y, bench, conversion):
    term = {"x": x, "y": y, "cmrr": 4 / abs(x * y), "conversion": 1 / abs(x)}
    return {"seed": seed, "current": term, "gm": term, "cmrr_db": bench, "cmrr_dc_db": conversion}


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_each_worst(order):
    samples = [sample(1, 0.01, 0.04, 81.0, 41.0), sample(2, 0.02, 0.01, 79.0, 33.0)][::order]
    compared = equations.compare(samples, "cmrr")
    assert compared["current"]["worst"] == pytest.approx(20 * math.log10(4 / (0.01 * 0.04)))
    assert compared["bench"]["worst"] == 79.0
    conversion = equations.compare(samples, "conversion")
    assert conversion["current"]["worst"] == pytest.approx(20 * math.log10(1 / 0.02))
    assert conversion["bench"]["worst"] == 33.0


# TOLERANCES

@pytest.mark.parametrize("predicted, simulated, expected", [
    (61.0, 60.0, False), (61.01, 60.0, True), (59.0, 60.0, False), (58.99, 60.0, True)])
def test_gain_tolerance(predicted, simulated, expected):
    assert equations.missed(predicted, simulated) is expected


@pytest.mark.parametrize("predicted, expected", [(24.0, False), (24.01, True), (16.0, False), (15.99, True)])
def test_resistance_tolerance(predicted, expected):
    assert equations.missed(predicted, 20.0, in_db=False) is expected


def test_gain_reason_names_pole():
    result = {"eq4": 10 ** (75 / 20), "ac": {"aid_db": 73.5, "aid_10hz_db": 74.8, "aid_phase_1k_deg": -30.0}}
    reasons = equations.gain_reason("tt", result)
    assert len(reasons) == 1
    assert "1.73 kHz" in reasons[0] and "+0.20 dB off" in reasons[0]


def test_gain_within_tolerance_needs_no_reason():
    result = {"eq4": 10 ** (75 / 20), "ac": {"aid_db": 74.0, "aid_10hz_db": 74.8, "aid_phase_1k_deg": -30.0}}
    assert equations.gain_reason("tt", result) == []


# DECKS

def test_bench_deck_places_probes_and_seed(kit):
    deck = sizing.bench_deck(kit, {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}, "coa.spice", "cm",
                                seed=7, after_op=["echo probe"], before_end=["echo last"])
    lines = deck.splitlines()
    assert ".option seed=7" in lines
    assert lines[lines.index("op") + 1] == "echo probe"
    assert lines[lines.index(".endc") - 1] == "echo last"
    assert "set num_threads=1" in lines
    assert any(line.upper().startswith("XDUT ") for line in lines)
    assert not any(line.lower().startswith(".include open_loop") for line in lines)


def test_bench_without_op_fails(kit, tmp_path, monkeypatch):
    (tmp_path / "bad.sp").write_text("title\nR1 a 0 1k\n.control\nset num_threads=1\nac lin 1 1k 1k\n.endc\n.end\n")
    monkeypatch.setattr(sizing, "BENCHES", str(tmp_path))
    with pytest.raises(ValueError, match="no 'op' line"):
        sizing.bench_deck(kit, {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}, "coa.spice", "bad",
                             after_op=["echo probe"])


# LOOPS, with a stand-in for designs/coa/loops.py

def rows(margins):
    return [{"loop": loop, "corner": corner["name"], "crossover_hz": 1e6, "margin_deg": margin, "gain_db": 40.0}
            for loop, margin in margins for corner in CORNERS]


def stand_in(monkeypatch, result):
    module = types.SimpleNamespace(margins=lambda kit, corners, netlist, out: result)
    monkeypatch.setitem(sys.modules, "loops", module)


@pytest.mark.parametrize("margins", [[("cm", 45.0), ("tail", 44.99)], [("tail", 44.99), ("cm", 45.0)]])
def test_loop_under_target_is_listed(monkeypatch, margins):
    stand_in(monkeypatch, rows(margins))
    found = equations.loop_margins(None, CORNERS, "coa.spice", "build")
    lines, short = equations.loops_section(found)
    assert {row["loop"] for row in short} == {"tail"}
    assert "Under the target: tail at tt (44.99 degrees), tail at ss_hot (44.99 degrees)." in lines


def test_loops_at_target_pass(monkeypatch):
    stand_in(monkeypatch, rows([("cm", 45.0)]))
    lines, short = equations.loops_section(equations.loop_margins(None, CORNERS, "coa.spice", "build"))
    assert short == [] and "Every loop meets the target" in "\n".join(lines)


def test_missing_loops_module_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "loops", None)
    with pytest.raises(RuntimeError, match="loop margins cannot be read"):
        equations.loop_margins(None, CORNERS, "coa.spice", "build")


@pytest.mark.parametrize("change", [{"margin_deg": "n/a"}, {"margin_deg": float("nan")}, {"gain_db": None}])
def test_garbled_loop_row_fails(monkeypatch, change):
    result = rows([("cm", 60.0)])
    result[0] = result[0] | change
    stand_in(monkeypatch, result)
    with pytest.raises(ValueError, match="has no number"):
        equations.loop_margins(None, CORNERS, "coa.spice", "build")


def test_loop_row_without_key_fails(monkeypatch):
    result = rows([("cm", 60.0)])
    del result[1]["crossover_hz"]
    stand_in(monkeypatch, result)
    with pytest.raises(ValueError, match="crossover_hz"):
        equations.loop_margins(None, CORNERS, "coa.spice", "build")


def test_loop_missing_at_a_corner_fails(monkeypatch):
    stand_in(monkeypatch, rows([("cm", 60.0)])[:1])
    with pytest.raises(ValueError, match="missing"):
        equations.loop_margins(None, CORNERS, "coa.spice", "build")


def test_no_loop_rows_fails(monkeypatch):
    stand_in(monkeypatch, [])
    with pytest.raises(ValueError, match="no rows"):
        equations.loop_margins(None, CORNERS, "coa.spice", "build")


# REPORT

def outputs(seeds):
    text = CASE.read_text()
    shifted = re.sub(r"(?m)^(opq mcxp 0 \S+ \S+ \S+) \S+", r"\1 1.275000E-05", text)
    shifted = re.sub(r"(?m)^(opq monp 0 \S+ \S+ \S+) \S+", r"\1 5.100000E-06", shifted)
    table = {}
    for corner in CORNERS:
        name = corner["name"]
        table[(name, "op")] = text
        table[(name, "ac")] = "aid_db = 73.9\nrin_ohm = 21.8\naid_10hz_db = 75.4\naid_phase_1k_deg = -32.6\n"
        table[(name, "cm")] = "cmrr_db = 223.5\ncmrr_dc_db = 242.1\na_cm_ohm = 2735\n"
        for seed in seeds:
            table[(name, seed)] = shifted + "cmrr_db = 90.0\ncmrr_dc_db = 45.0\n"
    return table


RUN = {"commit": "0" * 40, "changed": [], "date": "today", "netlist": "coa.spice", "runs": 10, "seconds": 1.0,
       "workers": 3, "loop_seconds": 1.0}


def test_report_is_marked_generated(monkeypatch):
    results = equations.evaluate(outputs([1, 2]), FINGERS, CORNERS, [1, 2])
    stand_in(monkeypatch, rows([("tail", 44.0)]))
    loop_rows = equations.loop_margins(None, CORNERS, "coa.spice", "build")
    text = equations.report(results, CORNERS, RUN, loop_rows)
    assert text.splitlines()[0].startswith("<!-- Generated by designs/coa/equations.py")
    assert "Under the target: tail at tt (44.00 degrees)" in text
    assert "| tt | 4/\\|x y\\| from currents, against `cmrr_db` | 92.1 | 90.0 | 2.1 |" in text


def test_report_without_loops_says_failed():
    results = equations.evaluate(outputs([1]), FINGERS, CORNERS, [1])
    text = equations.report(results, CORNERS, RUN, None, "RuntimeError: no loops")
    assert "This run has no loop margins, so it failed: RuntimeError: no loops" in text


def test_evaluate_fails_on_missing_sample():
    table = outputs([1])
    del table[("ss_hot", 1)]
    with pytest.raises(KeyError):
        equations.evaluate(table, FINGERS, CORNERS, [1])


@pytest.mark.parametrize("order", [1, -1])
def test_floor_reason_lists_samples_past_three_db(order):
    """Seed 1 sits 3.01 dB under its prediction and is listed, seed 2 sits 2.99 dB under and is not."""
    first = sample(1, 0.001, 0.04, 20 * math.log10(4 / (0.001 * 0.04)) - 3.01, 50.0)
    second = sample(2, 0.002, 0.04, 20 * math.log10(4 / (0.002 * 0.04)) - 2.99, 52.0)
    result = {"samples": [first, second][::order], "terms": {"p": equations.paper_terms(point(), "p")}}
    reasons = [text for text in equations.mismatch_reason("tt", result) if "prediction from gm in" in text]
    assert len(reasons) == 1
    assert "3.0 dB under the prediction from gm in seed 1, where |x| from gm is 0.0010 " in reasons[0]


def test_span():
    assert equations.span([8.04, 7.96], ".1f") == "8.0"
    assert equations.span([3.0, 9.8], ".1f") == "3.0 to 9.8"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_reason(order):
    """The worst bench sample, 1.5 dB under its prediction, is named; the better one, 0.5 dB under, is not."""
    worst = sample(4, 0.02, 0.05, 20 * math.log10(4 / (0.02 * 0.05)) - 1.5, 34.0)
    better = sample(5, 0.01, 0.02, 20 * math.log10(4 / (0.01 * 0.02)) - 0.5, 40.0)
    result = {"samples": [worst, better][::order], "terms": {"p": equations.paper_terms(point(), "p")}}
    reasons = [text for text in equations.mismatch_reason("tt", result) if "worst sample (seed" in text]
    predicted = 20 * math.log10(4 / (0.02 * 0.05))
    extra = -20 * math.log10(10 ** (-(predicted - 1.5) / 20) - 10 ** (-predicted / 20))
    assert len(reasons) == 1
    assert "(seed 4) reads 1.5 dB under" in reasons[0] and f"gave {extra:.0f} dB" in reasons[0]
