"""Proofs of benches/coa/tran.sp on the ideal COA, against figures worked out in closed form."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from finmatch import spice
from ideal import CASE, run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "coa" / "tran.sp"
REQUIRED = ("start_mv", "start_idd_pct", "start_ok", "settle_dm_pct", "settle_bias_pct")

# ROWS
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "coa_sky130.toml").read_text())["spec"]}
SETTLE_DM_MAX = ROWS["settle_dm"]["max"]        # %
SETTLE_BIAS_MAX = ROWS["settle_bias"]["max"]    # %

# BENCH, as benches/coa/tran.sp sets it
CROSSOVER = 200e3
WINDOW = 10 / (2 * math.pi * CROSSOVER)
SPAN = 0.5 / CROSSOVER
RAMP = 10e-6
EDGE = 10e-9
STEP_IN = 1e-6
STEP_IREF = 0.5e-6
STEP_VDD = 0.02
START_MV_MAX = 10
START_IDD_PCT_MAX = 1
FLOOR = 1e-3
CHECK = RAMP + WINDOW
IREF_TIME = CHECK + WINDOW + SPAN
VDD_TIME = IREF_TIME + WINDOW + SPAN
STOP = VDD_TIME + WINDOW + SPAN

# IDEAL COA, its defaults in tests/cases/ideal_coa.spice
VDD = 1.8
REFERENCE = 10e3                                # RREF, volts on iref per ampere
NODES = {"a": 1, "b": 1, "tail": 0.3, "x1p": 0.6, "x1n": 0.6}
CM = {"cm_margin": 60, "cm_iref": 6, "cm_vdd": 0.2, "cm_at_x1": 0}
SLOW = {"pole1": 10e6, "pole2": 10e9, "pole3": 10e9}


def parse(output):
    """The figures of a run. start_ok must be 0 or 1."""
    figures = spice.figures(output, REQUIRED)
    if figures["start_ok"] not in (0, 1):
        raise ValueError(f"start_ok is {figures['start_ok']}, not 0 or 1")
    return figures


def run(folder, coa, case=None):
    result = run_bench(folder, "tran", coa, case, VDD, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figures_of(tmp_path, **coa):
    return parse(run(tmp_path, coa))


# HAND VALUES
# The common-mode loop is an integrator and one pole, so its closed-loop
# response to a ramp has a closed form. The reference is piecewise linear, and
# the nets follow the sum of one ramp response per change of slope.

def ramp_response(delay, margin):
    ratio = math.tan(math.radians(90 - margin))
    pole = 2 * math.pi * CROSSOVER / ratio
    integrator = 2 * math.pi * CROSSOVER * math.sqrt(1 + ratio ** 2)
    gain = integrator * pole
    first, second = np.roots([1, pole, gain]).astype(complex)
    delay = np.maximum(delay, 0)
    value = (delay + 1 / first + 1 / second + gain / (first ** 2 * (first - second)) * np.exp(first * delay)
             + gain / (second ** 2 * (second - first)) * np.exp(second * delay))
    return np.real(value)


def by_hand(cm_margin, cm_iref, cm_vdd, cm_at_x1):
    """start_mv and settle_bias_pct by the bench's rules, on a 0.1 ns grid."""
    corners = [0, RAMP, IREF_TIME, IREF_TIME + EDGE, VDD_TIME, VDD_TIME + EDGE, STOP]

    def still(time):
        iref = np.interp(time, [0, IREF_TIME, IREF_TIME + EDGE], [10e-6, 10e-6, 10e-6 + STEP_IREF])
        supply = np.interp(time, [0, RAMP, VDD_TIME, VDD_TIME + EDGE], [0, VDD, VDD, VDD + STEP_VDD])
        return cm_iref * REFERENCE * iref + cm_vdd * supply

    time = np.union1d(np.linspace(0, STOP, 600001), [CHECK, IREF_TIME + WINDOW, VDD_TIME + WINDOW])
    levels = [float(still(corner)) for corner in corners]
    slopes = [0] + [(levels[index + 1] - levels[index]) / (corners[index + 1] - corners[index])
                    for index in range(len(corners) - 1)] + [0]
    ring = np.full_like(time, levels[0])
    for index, corner in enumerate(corners):
        ring += (slopes[index + 1] - slopes[index]) * ramp_response(time - corner, cm_margin)
    near = cm_at_x1 * still(time) + (1 - cm_at_x1) * ring
    far = cm_at_x1 * ring + (1 - cm_at_x1) * still(time)
    waves = {name: scale * (far if name.startswith("x1") else near) for name, scale in NODES.items()}

    before = (time >= CHECK - SPAN) & (time <= CHECK)
    start_mv = max(1e3 * np.abs(wave - scale * still(CHECK))[before].max()
                   for wave, scale in zip(waves.values(), NODES.values()))
    settle = 0
    for step in (IREF_TIME, VDD_TIME):
        during = (time >= step) & (time < step + WINDOW)
        late = (time >= step + WINDOW) & (time <= step + WINDOW + SPAN)
        for wave, scale in zip(waves.values(), NODES.values()):
            deviation = np.abs(wave - scale * still(step + WINDOW))
            settle = max(settle, 100 * deviation[late].max() / max(deviation[during].max(), FLOOR))
    return start_mv, settle


def test_bench_sets_the_timing_of_the_hand_values():
    text = BENCH.read_text()
    for line in (".param crossover = 0.2meg", ".param ramp = 10u", ".param edge = 10n", ".param step_in = 1u",
                 ".param step_iref = 0.5u", ".param step_vdd = 20m", ".param start_mv_max = 10",
                 ".param start_idd_pct_max = 1", ".param excursion_floor = 1m",
                 ".param window = {10 / (6.283185307179586 * crossover)}", ".param span = {0.5 / crossover}"):
        assert line in text.splitlines(), line


# A SETTLED BLOCK

def test_settled_ideal(tmp_path):
    """60 degrees at the crossover: 0.0102 % after the window, and a differential loop at 15.5 MHz reads 0."""
    figures = figures_of(tmp_path)
    start_mv, settle = by_hand(**CM)
    assert start_mv == pytest.approx(0.0277, abs=1e-4)
    assert settle == pytest.approx(0.0102, abs=1e-4)
    assert figures["start_ok"] == 1
    assert figures["start_mv"] == pytest.approx(start_mv, rel=0.05)
    assert figures["start_idd_pct"] < 1e-6
    assert figures["settle_dm_pct"] < 1e-4
    assert figures["settle_bias_pct"] == pytest.approx(settle, rel=0.15)


# RINGING COMMON-MODE LOOP

@pytest.mark.parametrize("margin, hand, passes", [(20, 14.12, False), (40, 1.108, False), (42, 0.786, True),
                                                  (60, 0.0102, True)])
def test_common_mode_margin(tmp_path, margin, hand, passes):
    """The row's 1 % lies between 40 and 42 degrees for a loop that crosses over at the bench's crossover."""
    start_mv, settle = by_hand(**CM | {"cm_margin": margin})
    assert settle == pytest.approx(hand, rel=1e-3)
    figures = figures_of(tmp_path, cm_margin=margin)
    assert figures["settle_bias_pct"] == pytest.approx(hand, rel=0.04 if margin < 60 else 0.15)
    assert (figures["settle_bias_pct"] <= SETTLE_BIAS_MAX) == passes
    assert figures["start_mv"] == pytest.approx(start_mv, rel=0.05)
    assert figures["start_ok"] == 1


@pytest.mark.parametrize("changes, hand", [({"cm_vdd": 0}, 14.34), ({"cm_iref": 0}, 14.04), ({"cm_at_x1": 1}, 14.12)],
                         ids=["iref_step_only", "vdd_step_only", "ring_on_m1_drains"])
def test_worst_step_and_node(tmp_path, changes, hand):
    """The ring read after either step, and on A, B and the tail or on M1's drains alone."""
    coa = CM | {"cm_margin": 20} | changes
    assert by_hand(**coa)[1] == pytest.approx(hand, rel=1e-3)
    figures = figures_of(tmp_path, **coa)
    assert figures["settle_bias_pct"] == pytest.approx(hand, rel=0.04)
    assert figures["settle_bias_pct"] > SETTLE_BIAS_MAX


@pytest.mark.parametrize("cm_vdd, excursion_mv, hand", [(0.055, 1.1, 14.04), (0.045, 0.9, 12.74)])
def test_excursion_floor(tmp_path, cm_vdd, excursion_mv, hand):
    """Only the vdd step moves A, by cm_vdd times 20 mV; under 1 mV the ratio is taken per 1 mV."""
    coa = CM | {"cm_margin": 20, "cm_iref": 0, "cm_vdd": cm_vdd}
    assert cm_vdd * STEP_VDD * 1e3 == pytest.approx(excursion_mv)
    assert by_hand(**coa)[1] == pytest.approx(hand, rel=1e-3)
    assert figures_of(tmp_path, **coa)["settle_bias_pct"] == pytest.approx(hand, rel=0.04)


# START-UP

def test_latched_off(tmp_path):
    """Off after the ramp: A at 0 V against 0.96 V in op, 10 of 147 uA, and no differential response."""
    figures = figures_of(tmp_path, latch=1)
    assert figures["start_ok"] == 0
    assert figures["start_mv"] == pytest.approx(960, rel=1e-3)
    assert figures["start_idd_pct"] == pytest.approx(100 * 137 / 147, rel=1e-4)
    assert figures["settle_dm_pct"] == pytest.approx(100 * 4000 / 4001, rel=1e-4)
    assert figures["settle_bias_pct"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("changes, start_mv, start_idd_pct, start_ok", [
    ({"latch_nodes": 0.0109, "latch_supply": 0}, 960 * 0.0109, 0, 0),
    ({"latch_nodes": 0.0099, "latch_supply": 0}, 960 * 0.0099, 0, 1),
    ({"latch_nodes": 0, "latch_supply": 0.0118}, 0, 100 * 0.0118 * 137 / 147, 0),
    ({"latch_nodes": 0, "latch_supply": 0.0097}, 0, 100 * 0.0097 * 137 / 147, 1),
    ({"latch_nodes": 0, "latch_supply": 0, "latch_inputs": 0.05}, 50, 0, 0),
], ids=["nodes_past", "nodes_inside", "supply_past", "supply_inside", "inputs_only"])
def test_start_limits(tmp_path, changes, start_mv, start_idd_pct, start_ok):
    """Each start-up tolerance on either side, and the deviation on the first or the last nodes checked."""
    figures = figures_of(tmp_path, latch=1, **changes)
    assert figures["start_mv"] == pytest.approx(start_mv, abs=0.05)
    assert figures["start_idd_pct"] == pytest.approx(start_idd_pct, abs=1e-4)
    assert figures["start_ok"] == start_ok


# DIFFERENTIAL STEP

@pytest.mark.parametrize("gain, passes", [(9, False), (88, False), (110, True)])
def test_gain_error(tmp_path, gain, passes):
    """gain in the window, 4000 at DC: the step reads 100 (4000/4001 - gain/(gain + 1)) % short.

    The slow path adds under 0.003 points over the span, so the hand values are
    9.975 %, 1.099 % and 0.876 %.
    """
    hand = 100 * (4000 / 4001 - gain / (gain + 1))
    figures = figures_of(tmp_path, gain=gain, slow_gain=4000 - gain, **SLOW)
    assert figures["settle_dm_pct"] == pytest.approx(hand, abs=0.005)
    assert (figures["settle_dm_pct"] <= SETTLE_DM_MAX) == passes
    assert figures["start_ok"] == 1


# GARBLED OUTPUT

@pytest.fixture(scope="module")
def good_output(tmp_path_factory):
    return run(tmp_path_factory.mktemp("good"), {})


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_figure_fails_parse(good_output, name):
    output = "\n".join(line for line in good_output.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=f"missing figures: {name}"):
        parse(output)


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "0.5 %", ""])
def test_unparsed_figure_fails_parse(good_output, value):
    output = re.sub(r"(?m)^settle_bias_pct = .*$", f"settle_bias_pct = {value}", good_output)
    with pytest.raises(ValueError, match="settle_bias_pct has no number"):
        parse(output)


def test_start_ok_other_than_0_or_1_fails_parse(good_output):
    output = re.sub(r"(?m)^start_ok = .*$", "start_ok = 0.5", good_output)
    with pytest.raises(ValueError, match="start_ok is 0.5"):
        parse(output)


def test_figure_printed_twice_fails_parse(good_output):
    with pytest.raises(ValueError, match="printed twice"):
        parse(good_output + "\nsettle_dm_pct = 0\n")


def test_block_without_internal_nets_fails_parse(tmp_path):
    """The ideal COA without its section for this bench: no a, b, tail, x1p or x1n to probe."""
    text = CASE.read_text()
    bare = text[:text.index("* TRANSIENT BENCH\n")] + ".ends coa\n"
    with pytest.raises(ValueError, match="has no number"):
        parse(run(tmp_path, {}, case=bare))
