"""Tests of designs/coa/loops.py: Tian's probe on ideal two-pole loops, the margin rules and the netlist rewrite."""

import cmath
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "designs" / "coa"), str(ROOT)]

import loops  # noqa: E402
import schematic  # noqa: E402
import topology  # noqa: E402

from finmatch import spice  # noqa: E402
from finmatch.kit import KitError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "two_pole_loop.spice"
HEADER = ".param vdd = 1.8\n"
IDEAL = [loops.Loop("a", "fa", ("ampa",)), loops.Loop("b", "fb", ("ampb",))]
CORNERS = tomllib.loads((ROOT / "signoff" / "coa_sky130.limits.toml").read_text())["corner"]
TT = next(corner for corner in CORNERS if corner["name"] == "tt")

# CASE VALUES
GM, R1, C1, ROUT, RGATE = 1e-3, 100e3, 159.15e-12, 10e3, 30e3
GATES = 3                                        # two ampa fingers and one copya finger on fa


# HAND ANALYSIS

def hand(cgate, gain=1.0):
    """DC gain, poles, crossover and margin of one loop of the case, from its components."""
    gates = RGATE / GATES
    dc = gain * 2 * GM * R1 * gates / (ROUT + gates)
    pole1 = 1 / (2 * math.pi * R1 * C1)
    pole2 = 1 / (2 * math.pi * GATES * cgate * ROUT * gates / (ROUT + gates))

    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return {"dc_db": 20 * math.log10(dc), "crossover_hz": crossover, "margin_deg": margin,
            "gain_db": 20 * math.log10(dc / abs((1 + 1j * loops.GAIN_AT / pole1) * (1 + 1j * loops.GAIN_AT / pole2)))}


def cgate_for(degrees):
    """Gate capacitance that gives a loop of the case this margin."""
    low, high = 1e-15, 1e-9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if hand(middle)["margin_deg"] > degrees else (low, middle)
    return low


def case(tmp_path, **values):
    path = tmp_path / "case.spice"
    path.write_text(CASE.read_text() + "".join(f".param {name} = {value!r}\n" for name, value in values.items()))
    return path


def run(tmp_path, **values):
    return loops.measure(HEADER, str(case(tmp_path, **values)), str(tmp_path / "run"), IDEAL)


# IDEAL LOOPS

@pytest.mark.parametrize("degrees", [45, 60])
def test_reads_ideal_loop(tmp_path, degrees):
    cgate = cgate_for(degrees)
    expected = hand(cgate)
    assert expected["margin_deg"] == pytest.approx(degrees, abs=1e-6)
    assert expected["dc_db"] == pytest.approx(40, abs=1e-9)
    result = run(tmp_path, cgate_a=cgate)["a"]
    assert result["margin_deg"] == pytest.approx(degrees, abs=0.5)
    assert result["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=0.01)
    assert result["gain_db"] == pytest.approx(expected["gain_db"], abs=0.05)


@pytest.mark.parametrize("first, second", [(60, 30), (30, 60)])
def test_two_loops_in_either_order(tmp_path, first, second):
    result = run(tmp_path, cgate_a=cgate_for(first), cgate_b=cgate_for(second))
    assert result["a"]["margin_deg"] == pytest.approx(first, abs=0.5)
    assert result["b"]["margin_deg"] == pytest.approx(second, abs=0.5)
    rows = [{"loop": name, "corner": "tt", **values} for name, values in result.items()]
    assert loops.worst(rows)["margin_deg"] == pytest.approx(30, abs=0.5)
    assert [row["loop"] for row in loops.under(rows)] == ["b" if second == 30 else "a"]


def test_plain_voltage_break_reads_case_wrong(tmp_path):
    """The voltage run alone keeps a floor of the driver's over the load's gate impedance, 6 dB here."""
    run(tmp_path, cgate_a=cgate_for(60))
    frequency, (drive, load, _) = loops.read_run(str(tmp_path / "run" / "a_voltage.txt"))
    with pytest.raises(ValueError, match="top of the sweep"):
        loops.margin(frequency, -drive / load)


def test_sign_inverted_loop_raises(tmp_path):
    with pytest.raises(ValueError, match="loop a .*no negative feedback"):
        run(tmp_path, cgate_a=cgate_for(60), gain_a=-1.0)


def test_loop_under_unity_raises(tmp_path):
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        run(tmp_path, gain_a=0.005)


def test_failed_simulation_raises(tmp_path):
    path = case(tmp_path)
    path.write_text(path.read_text().replace("ROUTA ea fa {rout}", "ROUTA ea fa {undefined_resistance}"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        loops.measure(HEADER, str(path), str(tmp_path / "run"), IDEAL)


# MARGIN RULES

def synthetic(dc, poles, frequency=None):
    frequency = np.logspace(1, 10, 901) if frequency is None else frequency
    gain = np.full(frequency.shape, dc, complex)
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    return frequency, gain


def test_margin_of_two_pole_function():
    frequency, gain = synthetic(100, [1e4, 1e6])
    result = loops.margin(frequency, gain)
    assert result["gain_db"] == pytest.approx(40, abs=0.01)
    crossover = result["crossover_hz"]
    assert abs(100 / ((1 + 1j * crossover / 1e4) * (1 + 1j * crossover / 1e6))) == pytest.approx(1, abs=0.01)
    expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 1e6))
    assert result["margin_deg"] == pytest.approx(expected, abs=0.05)


def resonant(poles):
    """Two poles and a band-pass near 1 GHz, which crosses 0 dB a second time."""
    def function(frequency):
        value = 100 + 0j
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        ratio = frequency / 1e9
        return value + 4 * ratio / 2 / (1 + 1j * ratio / 2 - ratio ** 2)
    return function


def by_hand(function, low=10, high=1e10, last=True):
    """Crossover and margin at the first or last falling 0 dB crossing, on a grid of 2000 points a decade."""
    steps = round(2000 * math.log10(high / low))
    grid = [low * (high / low) ** (step / steps) for step in range(steps + 1)]
    values = [function(frequency) for frequency in grid]
    phases = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        turn = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (turn + 180) % 360 - 180)
    falls = [index for index in range(steps) if abs(values[index]) >= 1 > abs(values[index + 1])]
    index = falls[-1] if last else falls[0]
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) >= 1 else (low, middle)
    turn = math.degrees(cmath.phase(function(low))) - phases[index]
    return low, 180 + phases[index] + (turn + 180) % 360 - 180


@pytest.mark.parametrize("poles, late_is_less", [((1e4, 1e7), True), ((1e4, 1e4), False)])
def test_last_falling_crossing(poles, late_is_less):
    """The crossing near 1 GHz is read, whether its margin is less or more than the first crossing's."""
    function = resonant(poles)
    crossover, degrees = by_hand(function)
    _, first = by_hand(function, last=False)
    assert (degrees < first) == late_is_less
    frequency = np.logspace(1, 10, 901)
    result = loops.margin(frequency, np.array([function(value) for value in frequency]))
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["margin_deg"] == pytest.approx(degrees, abs=0.5)


def test_phase_counted_from_the_low_end():
    """Five poles put the crossing past -360 degrees, which a phase folded into +-180 would hide."""
    poles = (1e2, 1e3, 1e3, 1e3, 1e3)
    crossover, degrees = by_hand(lambda frequency: 1e6 / np.prod([1 + 1j * frequency / pole for pole in poles]))
    assert degrees < -180
    result = loops.margin(*synthetic(1e6, poles))
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["margin_deg"] == pytest.approx(degrees, abs=0.5)


@pytest.mark.parametrize("phase, fails", [(89.9, False), (90.1, True), (-89.9, False), (-90.1, True), (180, True)])
def test_negative_feedback_at_the_low_end(phase, fails):
    frequency, gain = synthetic(100, [1e6])
    gain = gain * np.exp(1j * math.radians(phase)) * np.exp(-1j * np.angle(gain[0]))
    if fails:
        with pytest.raises(ValueError, match="no negative feedback"):
            loops.margin(frequency, gain)
    else:
        loops.margin(frequency, gain)


@pytest.mark.parametrize("dc, fails", [(0.99, True), (1.01, False)])
def test_loop_just_under_unity_raises(dc, fails):
    frequency, gain = synthetic(dc, [1e4, 1e6])
    if fails:
        with pytest.raises(ValueError, match="never falls through 0 dB"):
            loops.margin(frequency, gain)
    else:
        assert loops.margin(frequency, gain)["crossover_hz"] < 2e3


@pytest.mark.parametrize("top, fails", [(1.02, True), (0.98, False)])
def test_gain_back_over_unity_at_top_raises(top, fails):
    """After falling through 0 dB near 1 MHz the gain rises again to about `top` at 10 GHz."""
    frequency, gain = synthetic(100, [1e4, 1e6])
    gain = gain + 1j * top * frequency / frequency[-1]
    if fails:
        with pytest.raises(ValueError, match="top of the sweep"):
            loops.margin(frequency, gain)
    else:
        assert loops.margin(frequency, gain)["crossover_hz"] < 1e7


def test_gain_point_outside_sweep_raises():
    frequency, gain = synthetic(100, [1e4, 1e6], np.logspace(2, 10, 801))
    with pytest.raises(ValueError, match="outside the sweep"):
        loops.margin(frequency, gain)


@pytest.mark.parametrize("margins, expected", [((45.01, 44.99), [44.99]), ((44.99, 45.01), [44.99])])
def test_worst_and_under_target(margins, expected):
    rows = [{"loop": f"l{index}", "corner": "tt", "margin_deg": value} for index, value in enumerate(margins)]
    assert loops.worst(rows)["margin_deg"] == 44.99
    assert [row["margin_deg"] for row in loops.under(rows)] == expected
    with pytest.raises(ValueError):
        loops.worst([])


# OUTPUT FILES

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    result = loops.measure(HEADER, str(case(folder, cgate_a=cgate_for(60))), str(folder / "run"), IDEAL)
    assert result["a"]["margin_deg"] == pytest.approx(60, abs=0.5)
    return folder / "run"


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "unparsed line"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "columns"),
    (lambda lines: lines[:5] + [" ".join(["nan"] + lines[5].split()[1:])] + lines[6:], "not finite"),
    (lambda lines: lines[:1], "holds 1 points"),
    (lambda lines: [], "holds 0 points"),
    (lambda lines: lines[1:2] + lines[:1] + lines[2:], "do not rise"),
])
def test_garbled_output_raises(good_run, tmp_path, change, message):
    lines = (good_run / "a_voltage.txt").read_text().splitlines()
    path = tmp_path / "a_voltage.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ValueError, match=message):
        loops.read_run(str(path))


def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="wrote no"):
        loops.read_run(str(tmp_path / "a_voltage.txt"))


def test_runs_on_other_frequencies_raise(good_run):
    voltage = loops.read_run(str(good_run / "a_voltage.txt"))
    frequency, vectors = loops.read_run(str(good_run / "a_current.txt"))
    with pytest.raises(ValueError, match="different frequencies"):
        loops.loop_gain(voltage, (frequency * 1.001, vectors))


# NETLIST REWRITE

def test_rewrite_moves_only_named_fingers():
    text = loops.break_loops(CASE.read_text(), IDEAL[:1])
    assert text.count(" fa_load ") == 2 + 1                 # two ampa gates and the probe source
    assert "XcopyaF0 ca fa vss" in text
    assert "Vloop_a fa_load fa dc 0 ac 0" in text and "Iloop_a 0 fa dc 0 ac 0" in text
    assert text.index("Iloop_a") < text.index(".ends coa")


@pytest.mark.parametrize("loop, message", [
    (loops.Loop("a", "fa", ("ampz",)), "no finger of ampz"),
    (loops.Loop("a", "fz", ("ampa",)), "net fz is not in"),
    (loops.Loop("a", "fa", ("ampb",)), "gate of XampbF0 is fb, not fa"),
    (loops.Loop("a", "fa", ()), "names no load"),
    (loops.Loop("a-1", "fa", ("ampa",)), "no SPICE name"),
])
def test_rewrite_raises(loop, message):
    with pytest.raises(ValueError, match=message):
        loops.break_loops(CASE.read_text(), [loop])


def test_rewrite_raises_on_taken_load_net():
    with pytest.raises(ValueError, match="fa_load is already"):
        loops.break_loops(CASE.read_text().replace("RCOPYA ca vss", "RCOPYA ca fa_load"), IDEAL[:1])


def test_rewrite_raises_without_driver():
    text = CASE.read_text().replace("ROUTA ea fa {rout}", "ROUTA ea vss {rout}")
    with pytest.raises(ValueError, match="nothing is left on the driver side"):
        loops.break_loops(text, [loops.Loop("a", "fa", ("ampa", "copya"))])


def test_rewrite_raises_without_block():
    with pytest.raises(ValueError, match="no complete subcircuit coa"):
        loops.break_loops(CASE.read_text().replace(".ends coa", ""), IDEAL)


def test_loops_apply_to_schematic(kit):
    sizes = schematic.read_sizes(str(ROOT / "designs" / "coa" / "sky130.toml"))
    text = schematic.subcircuit(kit, sizes)
    broken = loops.break_loops(text, loops.LOOPS)
    size = {device.name: device.size for device in topology.devices()}
    for loop in loops.LOOPS:
        fingers = sum(sizes[size[name]]["fingers"] for name in loop.loads)
        assert broken.count(f" {loops.load_net(loop)} ") == fingers + 1


@pytest.mark.parametrize("line", ["XDUT inp inn outp outn iref vdd vss coa", ".param servo_corner = 1e-4"])
def test_bench_without_instance_or_servo_raises(tmp_path, monkeypatch, line):
    for name in ("ac.sp", "open_loop.inc"):
        text = (ROOT / "benches" / "coa" / name).read_text()
        (tmp_path / name).write_text(text.replace(line, ""))
    assert line not in spice.read_deck(tmp_path / "ac.sp")[1]
    monkeypatch.setattr(loops, "BENCH", str(tmp_path / "ac.sp"))
    with pytest.raises(ValueError, match="no instance|no servo_corner"):
        loops.deck(HEADER, str(CASE), IDEAL)


def test_bench_drive_is_quiet():
    body = loops.deck(HEADER, str(CASE), IDEAL)
    assert "IDRIVE drive_n drive_p dc 0\n" in body
    assert loops._quiet("V1 a 0 dc 1 ac 1 90 sin(0 1 1k)") == "V1 a 0 dc 1 sin(0 1 1k)"


# CORNERS AND KITS

def test_unknown_kit_raises(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        loops.margins("nokit", [TT], str(CASE), str(tmp_path))


def test_no_corner_raises(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        loops.margins("sky130", [], str(CASE), str(tmp_path))


def test_schematic_at_tt(kit, tmp_path):
    """The four loops of the schematic at tt: one row each, the two followers alike."""
    netlist = tmp_path / "coa.spice"
    netlist.write_text(schematic.subcircuit(kit, schematic.read_sizes(str(ROOT / "designs" / "coa" / "sky130.toml"))))
    rows = loops.margins(kit, [TT], str(netlist), str(tmp_path))
    assert [row["loop"] for row in rows] == [loop.name for loop in loops.LOOPS]
    assert all(row["corner"] == "tt" and row["crossover_hz"] > 0 and row["gain_db"] > 0 for row in rows)
    follower = {row["loop"]: row for row in rows if row["loop"].startswith("follower")}
    assert follower["follower_p"]["margin_deg"] == pytest.approx(follower["follower_n"]["margin_deg"], abs=0.1)
    assert follower["follower_p"]["crossover_hz"] == pytest.approx(follower["follower_n"]["crossover_hz"], rel=0.001)
