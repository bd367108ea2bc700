"""Proofs of benches/coa on an ideal COA whose figures are known in closed form."""

import cmath
import math
import re
import tomllib
from pathlib import Path

import pytest

from finmatch import spice
from ideal import CASE, run_bench

ROOT = Path(__file__).resolve().parents[1]
REQUIRED = {"op": ("idd_ua", "servo_ua"), "ac": ("aid_db", "ugf_mhz", "pm_deg", "rin_ohm", "servo_ua"),
            "cm": ("servo_ua", "aid_db", "cmrr_db", "cmrr_dc_db"), "noise": ("servo_ua", "in_pa"),
            "psrr": ("servo_ua", "vdd_db", "vss_db")}
BOLTZMANN = 1.380649e-23
ROOM = 300.15                                   # ngspice's default temperature, 27 C
SHARE = 0.7                                     # outp carries more, so a single-ended reading is off


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def zero(model):
    """The zero of a resistor under C1: the first stage flattens from gain to floor_gain above it."""
    return model["gain"] * model["pole1"] / model["floor_gain"] if "floor_gain" in model else math.inf


def response(model, frequency):
    value = model["gain"] * (1 + 1j * frequency / zero(model))
    for name in ("pole1", "pole2", "pole3"):
        value /= 1 + 1j * frequency / model[name]
    ratio = frequency / model["resonance"]
    value += model["peak"] * 1j * ratio / model["quality"] / (1 + 1j * ratio / model["quality"] - ratio ** 2)
    return model["polarity"] * value


def margin(model):
    """180 degrees plus the phase at the first unity gain, counted from DC, for a positive gain and no peak."""
    low, high = 1e3, 1e11
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(model, middle)) > 1 else (low, middle)
    lag = sum(math.degrees(math.atan(low / model[name])) for name in ("pole1", "pole2", "pole3"))
    return 180 - lag + math.degrees(math.atan(low / zero(model)))


def by_hand(model):
    """aid_db, ugf_mhz and pm_deg by the bench's rules, on a fine grid from 10 Hz to 10 GHz."""
    grid = [10 * 10 ** (step / 2000) for step in range(18001)]
    values = [response(model, frequency) for frequency in grid]
    phases = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        turn = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (turn + 180) % 360 - 180)
    shift = 360 * math.floor((phases[4000] + 180) / 360)          # grid[4000] is 1 kHz
    last = max(index for index in range(len(grid) - 1) if abs(values[index]) >= 1 > abs(values[index + 1]))
    low, high = grid[last], grid[last + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(model, middle)) >= 1 else (low, middle)
    turn = math.degrees(cmath.phase(response(model, low))) - phases[last]
    phase = phases[last] + (turn + 180) % 360 - 180 - shift
    return {"aid_db": 20 * math.log10(abs(values[4000])), "ugf_mhz": low / 1e6, "pm_deg": 180 + phase}


def with_margin(model, degrees):
    """The model with equal second and third poles placed for this phase margin."""
    low, high = 1e5, 1e11
    for _ in range(100):
        middle = math.sqrt(low * high)
        trial = dict(model, pole2=middle, pole3=middle)
        low, high = (middle, high) if margin(trial) < degrees else (low, middle)
    return dict(model, pole2=low, pole3=low)


def model(**changes):
    base = {"gain": 4000, "pole1": 4e3, "pole2": 50e6, "pole3": 50e6, "rin": 37, "isupply": 137e-6,
            "ioffset": 0, "polarity": 1, "share": SHARE, "peak": 0, "resonance": 1e9, "quality": 2}
    return base | changes


POLE_4K = with_margin(model(gain=4000, pole1=pole(8e6, 4.8e-12), rin=37), 60)
POLE_6K = with_margin(model(gain=2800, pole1=pole(5.6e6, 4.8e-12), rin=61), 46)


def parse(output, bench):
    """The figures of a run of one of the open-loop benches."""
    return spice.figures(output, REQUIRED[bench])


def run(tmp_path, bench, coa):
    return run_bench(tmp_path, bench, coa)


# SUPPLY AND SERVO

def test_supply_current_counts_reference(tmp_path):
    result = run(tmp_path, "op", model())
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout, "op")
    assert figures["idd_ua"] == pytest.approx(137 + 10, rel=0.01)
    assert figures["servo_ua"] < 1e-6


@pytest.mark.parametrize("bench", ["op", "ac"])
def test_servo_reads_offset(tmp_path, bench):
    result = run(tmp_path, bench, POLE_4K | {"ioffset": 1.3e-6})
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout, bench)["servo_ua"] == pytest.approx(1.3, rel=0.01)


@pytest.mark.parametrize("bench", ["op", "ac"])
def test_servo_is_negative_feedback_of_unit_gain(tmp_path, bench):
    """At a gain of 3 the servo holds back 3/4 of the offset; with its sign swapped it would draw 3/2."""
    result = run(tmp_path, bench, model(gain=3, ioffset=1.3e-6))
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout, bench)["servo_ua"] == pytest.approx(1.3 * 3 / 4, rel=0.01)


def servo_limits():
    """(bench, limit in uA) of every row that holds the servo's current."""
    rows = tomllib.loads((ROOT / "signoff" / "coa_sky130.toml").read_text())["spec"]
    return [(row["figure"].split(".")[0], row["max"]) for row in rows if row["figure"].endswith(".servo_ua")]


def test_servo_rows_without_and_with_mismatch():
    assert sorted(servo_limits()) == [("cm", 3), ("op", 0.2)]


@pytest.mark.parametrize("bench, limit", servo_limits())
@pytest.mark.parametrize("side", [0.99, 1.01])
def test_servo_limit_seen_just_past(tmp_path, bench, limit, side):
    coa = POLE_4K | {"ioffset": side * limit * 1e-6, "cmgain": 0.01, "conversion": 0.05}
    result = run(tmp_path, bench, coa)
    assert result.returncode == 0, result.stderr
    reading = parse(result.stdout, bench)["servo_ua"]
    assert reading == pytest.approx(side * limit, rel=0.002)
    assert (reading > limit) == (side > 1)


# GAIN, MARGIN AND INPUT RESISTANCE

@pytest.mark.parametrize("coa, degrees", [(POLE_4K, 60), (POLE_6K, 46)], ids=["pole_4k", "pole_6k"])
def test_ac_figures(tmp_path, coa, degrees):
    result = run(tmp_path, "ac", coa)
    assert result.returncode == 0, result.stderr
    figures, expected = parse(result.stdout, "ac"), by_hand(coa)
    assert expected["pm_deg"] == pytest.approx(degrees, abs=1e-6)
    assert figures["aid_db"] == pytest.approx(expected["aid_db"], abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(degrees, abs=0.5)
    assert figures["rin_ohm"] == pytest.approx(coa["rin"], rel=0.01)
    assert figures["servo_ua"] < 1e-6


def test_pole_4k_margin_counts_from_dc(tmp_path):
    """Counted from the phase at 1 kHz, this model would read 73.6 degrees."""
    from_1k = margin(POLE_4K) - math.degrees(cmath.phase(response(POLE_4K, 1e3)))
    assert from_1k == pytest.approx(73.6, abs=0.1)
    result = run(tmp_path, "ac", POLE_4K)
    assert parse(result.stdout, "ac")["pm_deg"] < from_1k - 10


def test_pole_6k_fails_margin_row(tmp_path):
    result = run(tmp_path, "ac", POLE_6K)
    assert parse(result.stdout, "ac")["pm_deg"] < 55


def test_last_falling_crossing(tmp_path):
    coa = POLE_4K | {"peak": 4}
    expected = by_hand(coa)
    assert expected["ugf_mhz"] > 100 * by_hand(POLE_4K)["ugf_mhz"]
    result = run(tmp_path, "ac", coa)
    figures = parse(result.stdout, "ac")
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)


def test_phase_shifted_by_whole_turn(tmp_path):
    """Three poles at 10 Hz and a band-pass at 1 kHz: the phase from DC is -360 degrees at 1 kHz."""
    coa = model(pole1=10, pole2=10, pole3=10, peak=10, resonance=1e3)
    assert math.degrees(cmath.phase(response(coa, 1e3))) == pytest.approx(0, abs=1)
    expected = by_hand(coa)
    result = run(tmp_path, "ac", coa)
    figures = parse(result.stdout, "ac")
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)
    assert 0 < figures["pm_deg"] < 180


# GAIN FLOOR

SHUNT = "C1 n1 vss {1 / (6.283185307179586 * pole1)}\n"
SERIES = ("C1 n1 n1_zero {(1 - floor_gain / gain) / (6.283185307179586 * pole1)}\n"
          "RZ n1_zero vss {floor_gain / (gain - floor_gain)} noisy=0\n")
FLOOR_HALF = with_margin(model(floor_gain=0.5), 60)


def run_floored(tmp_path, bench, coa):
    """The ideal COA with a resistor under C1, so that the pole stays at pole1 and gain falls to floor_gain."""
    text = CASE.read_text()
    assert text.count(SHUNT) == 1
    return run_bench(tmp_path, bench, coa, case=text.replace(SHUNT, SERIES))


def assert_crossing(result, expected):
    """UGF within 1 % and margin within 1 degree of the hand values."""
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout, "ac")
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1)


def test_floor_above_unity_fails_run(tmp_path):
    coa = model(floor_gain=2, pole2=1e12, pole3=1e12)
    assert abs(response(coa, 10e9)) == pytest.approx(2, rel=0.001)
    result = run_floored(tmp_path, "ac", coa)
    assert result.returncode == 0, result.stderr
    assert "meas ac ugf when aid_gain=0 fall=last failed" in result.stdout
    printed = re.findall(r"(?m)^(ugf_mhz|pm_deg) =(.*)$", result.stdout)
    assert [(name, value.strip()) for name, value in printed] == [("ugf_mhz", ""), ("pm_deg", "")]
    with pytest.raises(ValueError, match="ugf_mhz has no number"):
        parse(result.stdout, "ac")
    with pytest.raises(ValueError, match="pm_deg has no number"):
        parse(re.sub(r"(?m)^ugf_mhz = .*\n", "", result.stdout), "ac")


def test_floor_below_unity_margin(tmp_path):
    expected = by_hand(FLOOR_HALF)
    assert zero(FLOOR_HALF) == pytest.approx(32e6)
    assert expected["pm_deg"] == pytest.approx(margin(FLOOR_HALF), abs=1e-6)
    assert expected["pm_deg"] == pytest.approx(60, abs=1e-6)
    assert_crossing(run_floored(tmp_path, "ac", FLOOR_HALF), expected)


def test_floor_without_zero_reads_lower_margin(tmp_path):
    """The same poles without the zero cross at 13.1 MHz with 39.3 degrees."""
    coa = {name: value for name, value in FLOOR_HALF.items() if name != "floor_gain"}
    expected = by_hand(coa)
    assert expected["pm_deg"] < by_hand(FLOOR_HALF)["pm_deg"] - 20
    assert_crossing(run(tmp_path, "ac", coa), expected)


# COMMON MODE

def gain_1k(coa):
    return abs(response(coa, 1e3))


def test_cm_figures(tmp_path):
    """Output common mode and conversion unequal, so that a swap of the two is seen."""
    coa = POLE_4K | {"cmgain": 0.01, "conversion": 0.05}
    result = run(tmp_path, "cm", coa)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout, "cm")
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(gain_1k(coa) / 0.01), abs=0.1)
    assert figures["cmrr_dc_db"] == pytest.approx(20 * math.log10(gain_1k(coa) / 0.05), abs=0.1)
    assert figures["aid_db"] == pytest.approx(20 * math.log10(gain_1k(coa)), abs=0.05)


@pytest.mark.parametrize("side", [0.99, 1.01])
def test_cm_gain_seen_just_past_row(tmp_path, side):
    """Aid at 1 kHz 1 % under and over the aid_mismatch row's 60 dB."""
    row = next(row for row in tomllib.loads((ROOT / "signoff" / "coa_sky130.toml").read_text())["spec"]
               if row["name"] == "aid_mismatch")
    target = side * 10 ** (row["min"] / 20)
    coa = POLE_4K | {"cmgain": 0.01, "conversion": 0.05}
    coa["gain"] *= target / gain_1k(coa)
    reading = parse(run(tmp_path, "cm", coa).stdout, "cm")["aid_db"]
    assert reading == pytest.approx(20 * math.log10(target), abs=0.01)
    assert (reading < row["min"]) == (side < 1)


def test_cm_reads_both_outputs(tmp_path):
    """outp alone carries cmgain plus half the conversion, 10.9 dB more than the common mode."""
    coa = POLE_4K | {"cmgain": 0.01, "conversion": 0.05}
    single_ended = 20 * math.log10(gain_1k(coa) / (0.01 + 0.05 / 2))
    figures = parse(run(tmp_path, "cm", coa).stdout, "cm")
    assert abs(figures["cmrr_db"] - single_ended) > 3


# NOISE

@pytest.mark.parametrize("resistance", [1.66e3, 1.66e3 / 4], ids=["source", "source_doubled"])
def test_noise_reads_input_resistor(tmp_path, resistance):
    result = run(tmp_path, "noise", POLE_4K | {"rnoise": resistance})
    assert result.returncode == 0, result.stderr
    expected = math.sqrt(4 * BOLTZMANN * ROOM / resistance) * 1e12
    assert parse(result.stdout, "noise")["in_pa"] == pytest.approx(expected, rel=0.02)


def test_noise_sees_factor_of_two(tmp_path):
    low = parse(run(tmp_path / "low", "noise", POLE_4K | {"rnoise": 1.66e3}).stdout, "noise")["in_pa"]
    high = parse(run(tmp_path / "high", "noise", POLE_4K | {"rnoise": 1.66e3 / 4}).stdout, "noise")["in_pa"]
    assert high / low == pytest.approx(2, rel=0.02)


# SUPPLY REJECTION

@pytest.mark.parametrize("vdd_coupling, vss_coupling", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_psrr_figures(tmp_path, vdd_coupling, vss_coupling):
    coa = POLE_4K | {"vdd_coupling": vdd_coupling, "vss_coupling": vss_coupling}
    result = run(tmp_path, "psrr", coa)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout, "psrr")
    assert figures["vdd_db"] == pytest.approx(20 * math.log10(gain_1k(coa) / (vdd_coupling * 1e3)), abs=0.1)
    assert figures["vss_db"] == pytest.approx(20 * math.log10(gain_1k(coa) / (vss_coupling * 1e3)), abs=0.1)


# POLARITY

def test_inverted_gain_fails_run(tmp_path):
    result = run(tmp_path, "ac", POLE_4K | {"polarity": -1})
    printed = [line.split("=")[0].strip() for line in result.stdout.splitlines() if "=" in line]
    assert "polarity = failed" in result.stdout
    assert "aid_db" not in printed and "pm_deg" not in printed
    with pytest.raises(ValueError, match="polarity"):
        parse(result.stdout, "ac")


# GARBLED OUTPUT

def test_no_crossing_fails_parse(tmp_path):
    result = run(tmp_path, "ac", POLE_4K | {"gain": 0.5})
    with pytest.raises(ValueError, match="ugf_mhz"):
        parse(result.stdout, "ac")


@pytest.fixture(scope="module")
def good_output(tmp_path_factory):
    result = run(tmp_path_factory.mktemp("good"), "ac", POLE_4K)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_missing_figure_fails_parse(good_output):
    output = "\n".join(line for line in good_output.splitlines() if not line.startswith("pm_deg"))
    with pytest.raises(ValueError, match="missing figures: pm_deg"):
        parse(output, "ac")


@pytest.mark.parametrize("value", ["nan", "-inf", "6o.0", "60.0 deg", ""])
def test_unparsed_figure_fails_parse(good_output, value):
    output = re.sub(r"(?m)^pm_deg = .*$", f"pm_deg = {value}", good_output)
    with pytest.raises(ValueError, match="pm_deg has no number"):
        parse(output, "ac")


RIGGED = POLE_4K | {"cmgain": 0.01, "conversion": 0.05, "rnoise": 1.66e3, "vdd_coupling": 2e-4, "vss_coupling": 5e-4}


@pytest.mark.parametrize("bench, figure", [(bench, figure) for bench in ("cm", "noise", "psrr")
                                           for figure in REQUIRED[bench]])
def test_missing_or_garbled_figure_of_each_bench_fails(tmp_path, bench, figure):
    result = run(tmp_path, bench, RIGGED)
    assert result.returncode == 0, result.stderr
    parse(result.stdout, bench)
    with pytest.raises(ValueError, match=f"missing figures: {figure}"):
        parse(re.sub(rf"(?m)^{figure} = .*\n?", "", result.stdout), bench)
    with pytest.raises(ValueError, match=f"{figure} has no number"):
        parse(re.sub(rf"(?m)^{figure} = .*$", f"{figure} = ", result.stdout), bench)
