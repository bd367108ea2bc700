"""Tests of designs/coa/score.py on canned cm outputs, with no ngspice run of the COA."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "designs" / "coa"), str(ROOT)]

import score  # noqa: E402
import sizing  # noqa: E402

# ngspice's output of benches/coa/cm.sp at ff_cold, seed 9248, netlist md5 a509b3198433b992280251ad82d731b5
CASE = ROOT / "tests" / "cases" / "coa_score_cm.txt"
NETLIST = ROOT / "tests" / "cases" / "ideal_coa.spice"
CORNERS, LIMIT = score.read_limits(score.LIMITS)
GAIN = score.gain_limit(score.LIMITS)


def samples(cmrr, conversion=None, servo=None, aid=None):
    count = len(cmrr)
    conversion = conversion or [30.0] * count
    servo = servo or [1.0] * count
    aid = aid or [72.0] * count
    return [{"seed": 9001 + index, "cmrr_db": cmrr[index], "cmrr_dc_db": conversion[index],
             "aid_db": aid[index], "servo_ua": servo[index]} for index in range(count)]


# PARSING

def test_canned_output_is_read():
    assert score.sample(9248, CASE.read_text()) == {"seed": 9248, "cmrr_db": 93.776, "cmrr_dc_db": 32.4784,
                                                     "aid_db": 73.1463, "servo_ua": 0.457471}


@pytest.mark.parametrize("figure", score.FIGURES)
def test_missing_figure_fails(figure):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(f"{figure} ="))
    with pytest.raises(ValueError, match=f"missing figures: {figure}"):
        score.sample(9248, text)


@pytest.mark.parametrize("value", ["7.05815e+01dB", "7.0.5", "nan", "inf", ""])
def test_garbled_figure_fails(value):
    text = CASE.read_text().replace("cmrr_db = 93.776", f"cmrr_db = {value}")
    with pytest.raises(ValueError, match="cmrr_db has no number"):
        score.sample(9248, text)


# LIMITS AND SEEDS

def edited_limits(tmp_path, old, new):
    """A copy of the locked limits with one row's lines replaced."""
    path = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "coa_sky130.limits.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_limit_is_the_rows_minimum(tmp_path):
    path = edited_limits(tmp_path, 'figure = "cm.cmrr_db"\nmin = 70', 'figure = "cm.cmrr_db"\nmin = 65.5')
    corners, limit = score.read_limits(path)
    assert limit == 65.5
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold"]


def test_row_without_minimum_fails(tmp_path):
    path = edited_limits(tmp_path, 'figure = "cm.cmrr_db"\nmin = 70', 'figure = "cm.cmrr_db"\nmax = 70')
    with pytest.raises(ValueError, match="no lower limit"):
        score.read_limits(path)


def test_seed_range():
    assert list(score.seed_range("9124-9124")) == [9124]
    assert len(score.seed_range(score.SEEDS)) == 300


@pytest.mark.parametrize("text", ["9300-9001", "9124-9123"])
def test_empty_seed_range_fails(text):
    with pytest.raises(ValueError, match="empty"):
        score.seed_range(text)


@pytest.mark.parametrize("text", ["9124", "0-3", "a-b", ""])
def test_garbled_seed_range_fails(text):
    with pytest.raises(ValueError):
        score.seed_range(text)


def test_empty_seed_range_fails_the_score(tmp_path):
    with pytest.raises(SystemExit) as exit:
        score.main(["--seeds", "9300-9001", "--out", str(tmp_path)])
    assert exit.value.code != 0


# SUMMARY

@pytest.mark.parametrize("values", [[72.0, 69.5, 70.6, 75.0], [75.0, 70.6, 69.5, 72.0]])
def test_worst_and_next_worst(values):
    cmrr = score.summarise(samples(values), LIMIT, GAIN)["cmrr_db"]
    seeds = {value: 9001 + index for index, value in enumerate(values)}
    assert (cmrr["worst"], cmrr["worst_seed"]) == (69.5, seeds[69.5])
    assert (cmrr["next"], cmrr["next_seed"]) == (70.6, seeds[70.6])


def test_mean_and_sigma():
    cmrr = score.summarise(samples([69.0, 71.0]), LIMIT, GAIN)["cmrr_db"]
    assert cmrr["mean"] == pytest.approx(70.0)
    assert cmrr["sigma"] == pytest.approx(math.sqrt(2))     # checked by hand, n - 1 in the divisor


def test_count_just_past_the_limit():
    cmrr = score.summarise(samples([LIMIT - 0.01, LIMIT, LIMIT + 0.01]), LIMIT, GAIN)["cmrr_db"]
    assert cmrr["under"] == 1


@pytest.mark.parametrize("values", [[0.4, 1.3, 0.9], [0.9, 1.3, 0.4]])
def test_servo_worst_is_greatest(values):
    summary = score.summarise(samples([75.0] * 3, servo=values), LIMIT, GAIN)
    assert summary["servo_ua"]["worst"] == 1.3
    assert summary["servo_ua"]["worst_seed"] == 9001 + values.index(1.3)
    assert summary["servo_ua"]["mean"] == pytest.approx(2.6 / 3)


@pytest.mark.parametrize("values", [[31.0, 26.2, 40.0], [40.0, 26.2, 31.0]])
def test_conversion_worst_is_least(values):
    summary = score.summarise(samples([75.0] * 3, conversion=values), LIMIT, GAIN)
    assert summary["cmrr_dc_db"]["worst"] == 26.2


@pytest.mark.parametrize("values", [[72.5, 38.9, 48.9], [48.9, 38.9, 72.5]])
def test_gain_worst_is_least(values):
    aid = score.summarise(samples([75.0] * 3, aid=values), LIMIT, GAIN)["aid_db"]
    assert (aid["worst"], aid["worst_seed"]) == (38.9, 9001 + values.index(38.9))
    assert aid["mean"] == pytest.approx((72.5 + 38.9 + 48.9) / 3)


def test_gain_count_just_past_the_limit():
    aid = score.summarise(samples([75.0] * 3, aid=[GAIN - 0.01, GAIN, GAIN + 0.01]), LIMIT, GAIN)["aid_db"]
    assert aid["under"] == 1


def test_gain_limit_is_the_aid_rows_minimum(tmp_path):
    path = edited_limits(tmp_path, 'figure = "ac.aid_db"\nmin = 60', 'figure = "ac.aid_db"\nmin = 61.5')
    assert score.gain_limit(path) == 61.5


@pytest.mark.parametrize("row, figure, reads", [("aid", "ac.aid_db", "ac.pm_deg"), ("cmrr", "cm.cmrr_db", "cm.cmrr_dc_db")])
def test_row_of_another_figure_fails(tmp_path, row, figure, reads):
    path = edited_limits(tmp_path, f'name = "{row}"\nfigure = "{figure}"', f'name = "{row}"\nfigure = "{reads}"')
    with pytest.raises(ValueError, match=f"row {row} reads '{reads}', not {figure}"):
        score.gain_limit(path) if row == "aid" else score.read_limits(path)


def test_gain_row_without_minimum_fails(tmp_path):
    path = edited_limits(tmp_path, 'figure = "ac.aid_db"\nmin = 60', 'figure = "ac.aid_db"\nmax = 60')
    with pytest.raises(ValueError, match="row aid has no lower limit"):
        score.gain_limit(path)


def test_one_sample_has_no_next_worst_or_sigma():
    summary = score.summarise(samples([69.51]), LIMIT, GAIN)
    assert summary["cmrr_db"]["next"] is None and summary["cmrr_db"]["sigma"] is None
    row = score.table({"ff_cold": summary}, LIMIT, GAIN)[-1]
    assert row.startswith("| ff_cold | 1 | 69.51 (9001) | - |")


def test_no_samples_fail():
    with pytest.raises(ValueError, match="no samples"):
        score.summarise([], LIMIT, GAIN)


def test_sample_without_number_fails():
    broken = samples([72.0, 71.0])
    broken[1]["servo_ua"] = float("nan")
    with pytest.raises(ValueError, match="seed 9002: servo_ua"):
        score.summarise(broken, LIMIT, GAIN)


# RUNS

def canned_runs(monkeypatch, outputs):
    """ngspice replaced by canned outputs by seed; an exception in place of an output is raised."""
    def run_ngspice(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        output = outputs[int(Path(folder).name.removeprefix("seed"))]
        if isinstance(output, Exception):
            raise output
        return output
    monkeypatch.setattr(sizing, "run_ngspice", run_ngspice)


def score_main(tmp_path, seeds):
    return score.main(["--netlist", str(NETLIST), "--seeds", seeds, "--corner", "ff_cold", "--workers", "1",
                       "--out", str(tmp_path), "--report", str(tmp_path / "score.md")])


def test_report_is_written(tmp_path, monkeypatch, capsys):
    canned_runs(monkeypatch, {9124: CASE.read_text().replace("73.1463", "59.99"),
                              9125: CASE.read_text().replace("93.776", "69.99")})
    assert score_main(tmp_path, "9124-9125") == 0
    text = (tmp_path / "score.md").read_text()
    assert "| ff_cold | 2 | 69.99 (9125) | 93.78 (9124) |" in text
    assert "| 59.99 (9124) | 66.57 | 1 |" in text
    assert text in capsys.readouterr().out


@pytest.mark.parametrize("failure, message", [
    (RuntimeError("ngspice failed on cm.sp"), "ngspice failed on cm.sp"),
    ("servo_ua = 1.0\ncmrr_db = 71.0\naid_db = 72.0\n", "missing figures: cmrr_dc_db"),
    ("servo_ua = 1.0\ncmrr_db = 7l.0\ncmrr_dc_db = 30.0\naid_db = 72.0\n", "cmrr_db has no number"),
], ids=["ngspice", "missing", "garbled"])
def test_failed_run_fails_the_score(tmp_path, monkeypatch, capsys, failure, message):
    canned_runs(monkeypatch, {9124: CASE.read_text(), 9125: failure})
    assert score_main(tmp_path, "9124-9125") == 1
    assert not (tmp_path / "score.md").exists()
    errors = capsys.readouterr().err
    assert "ff_cold seed 9125 failed: " in errors and message in errors and "seed 9124" not in errors


# SOLVER OPTIONS

def test_options_of_a_configuration_reach_every_deck(tmp_path):
    config = tmp_path / "coa.toml"
    config.write_text('[spice]\noptions = "klu gminfactor=3"\n')
    table = score.jobs(sizing.get_kit(sizing.KIT), CORNERS[:1], str(NETLIST), range(9001, 9003), str(tmp_path),
                       score.solver_options(config))
    for _, deck, _ in table:
        title, body = deck.split("\n", 1)
        assert title.startswith("finmatch COA") and body.startswith(".options klu gminfactor=3\n")
    plain = score.jobs(sizing.get_kit(sizing.KIT), CORNERS[:1], str(NETLIST), range(9001, 9002), str(tmp_path))
    assert ".options" not in plain[0][1]


@pytest.mark.parametrize("text", ["", "[spice]\n", '[spice]\noptions = ""\n', "[spice]\noptions = 3\n"],
                         ids=["empty", "no-options", "blank", "number"])
def test_configuration_without_options_fails(tmp_path, text):
    config = tmp_path / "coa.toml"
    config.write_text(text)
    with pytest.raises(ValueError, match="gives no \\[spice\\] options"):
        score.solver_options(config)


def test_unreadable_configuration_fails_the_score(tmp_path, capsys):
    config = tmp_path / "coa.toml"
    config.write_text("[spice\n")
    with pytest.raises(SystemExit):
        score.main(["--netlist", str(NETLIST), "--seeds", "9001-9001", "--config", str(config),
                    "--out", str(tmp_path)])
    assert "coa.toml cannot be read" in capsys.readouterr().err
