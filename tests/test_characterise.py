# ==============================================================================
# test_characterise.py  tests of the core model characterisation
# ==============================================================================
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import characterise  # noqa: E402
import trim_flash  # noqa: E402
from trim_measure import TrimError  # noqa: E402

LSB = 0.03125
FS = 0.5


# ------------------------------------------------------------------------------
# Readings of the fold_model deck
# ------------------------------------------------------------------------------
# Plus: F = 30 mV, rho = 0.05, phi = 0.01, rho after the same sign 0.08.
# Minus: F = 25 mV, rho = 0.04, phi = 0.012. Each reading follows the model's
# equation from the one before it.
READINGS = {
    "fold_lead_plus":          0.040,
    "fold_held_plus":          0.0305,
    "fold_step_plus":          0.0247125,
    "fold_full_other_plus":    0.430,
    "fold_residue_plus":       0.050,
    "fold_full_same_plus":     0.420,
    "fold_residue_same_plus":  0.0609,
    "fold_lead_minus":         0.035,
    "fold_held_minus":         0.0254,
    "fold_step_minus":         0.018641,
    "fold_full_other_minus":   0.440,
    "fold_residue_minus":      0.0416,
    "fold_full_same_minus":    0.400,
    "fold_residue_same_minus": 0.0254 + 0.02 * (0.400 - 0.035),
    "input_sample_step_plus":  LSB,
    "input_flash_step_plus":   -FS,
    "time_sample_step_plus":   16.0e-9,
    "time_flash_step_plus":    18.6e-9,
    "input_sample_step_minus": -LSB,
    "input_flash_step_minus":  FS,
    "time_sample_step_minus":  41.0e-9,
    "time_flash_step_minus":   43.6e-9,
    "input_full_other_plus":   -FS,
    "input_full_other_minus":  FS,
    "t_tr_ns":                 0.95,
    "t_d_ns":                  1.02,
}


def printed(values):
    return "\n".join("%-28s=  %.9e" % (name, value) for name, value in values.items()) + "\n"


def test_fold_model_known_answer():
    values = characterise.fold_model_readings(printed(READINGS))
    solved = characterise.solve_fold_model(values)
    plus, minus = solved["plus"], solved["minus"]
    assert plus["residue"] == pytest.approx(0.05, abs=1e-9)
    assert plus["fold_lsb"] == pytest.approx(0.030, abs=1e-9)
    assert plus["feedthrough"] == pytest.approx(0.01, abs=1e-9)
    assert plus["residue_same"] == pytest.approx(0.08, abs=1e-9)
    assert minus["residue"] == pytest.approx(0.04, abs=1e-9)
    assert minus["fold_lsb"] == pytest.approx(0.025, abs=1e-9)
    assert minus["feedthrough"] == pytest.approx(0.012, abs=1e-9)
    assert minus["residue_same"] == pytest.approx(0.02, abs=1e-9)


def test_full_scale_takes_the_residue_of_its_own_sign():
    # the -fs reading ahead of the plus residue, after the plus step reading
    solved = characterise.solve_fold_model(characterise.fold_model_readings(printed(READINGS)))
    assert solved["minus"]["fold_full"] == pytest.approx(0.44688698, abs=1e-8)
    assert solved["plus"]["fold_full"] == pytest.approx(0.46217679, abs=1e-8)
    assert solved["plus"]["input_full"] == pytest.approx(0.5)


def test_feedthrough_is_taken_in_the_direction_of_the_sample():
    # a step towards the sample's own sign lifts the reading: same phi
    values = dict(READINGS)
    values["input_flash_step_minus"] = -FS
    values["fold_step_minus"] = 0.025 + 0.04 * 0.0004 + 0.012 * (FS - LSB)
    with pytest.raises(TrimError):
        characterise.fold_model_readings(printed(values))
    solved = characterise.solve_fold_model(values)
    assert solved["minus"]["feedthrough"] == pytest.approx(0.012, abs=1e-9)


def test_feedthrough_that_lowers_the_magnitude_is_positive_for_both_signs():
    values = characterise.fold_model_readings(printed(READINGS))
    solved = characterise.solve_fold_model(values)
    assert solved["plus"]["feedthrough"] > 0 and solved["minus"]["feedthrough"] > 0


def test_missing_reading_fails():
    values = dict(READINGS)
    del values["fold_residue_minus"]
    with pytest.raises(TrimError, match="fold_residue_minus"):
        characterise.fold_model_readings(printed(values))


def test_garbled_reading_fails():
    text = printed(READINGS).replace("fold_held_plus              =  3.050000000e-02",
                                     "fold_held_plus              =  failed")
    assert "failed" in text
    with pytest.raises(TrimError, match="fold_held_plus"):
        characterise.fold_model_readings(text)


def test_step_case_across_two_periods_fails():
    values = dict(READINGS)
    values["time_sample_step_plus"] = 11.0e-9
    with pytest.raises(TrimError, match="one period"):
        characterise.fold_model_readings(printed(values))


def test_step_case_that_does_not_cross_fails():
    values = dict(READINGS)
    values["input_flash_step_plus"] = LSB
    with pytest.raises(TrimError, match="step case plus"):
        characterise.fold_model_readings(printed(values))


def test_full_scale_reading_near_the_lead_fails():
    values = dict(READINGS)
    values["fold_full_other_plus"] = 0.045
    with pytest.raises(TrimError, match="too near"):
        characterise.solve_fold_model(values)


def test_residue_out_of_bounds_fails():
    values = dict(READINGS)
    values["fold_residue_plus"] = 0.0305 + 0.6 * 0.39
    with pytest.raises(TrimError, match="residue plus"):
        characterise.solve_fold_model(values)


# ------------------------------------------------------------------------------
# Fold run of trim_flash, every period
# ------------------------------------------------------------------------------
HELD = {("plus", level): 0.95 * level * LSB - 0.0005 * level ** 2 for level in trim_flash.LEVELS}
HELD.update({("minus", level): 0.85 * level * LSB - 0.0004 * level ** 2 for level in trim_flash.LEVELS})
SOLVED = {"plus": {"residue": 0.05, "feedthrough": 0.01, "fold_full": 0.44, "input_full": FS,
                   "fold_lsb": HELD[("plus", 1)]},
          "minus": {"residue": 0.04, "feedthrough": 0.012, "fold_full": 0.42, "input_full": FS,
                    "fold_lsb": HELD[("minus", 1)]}}


def fold_schedule():
    """Samples of trim_flash_fold: each level two periods a sign, the input
    moving to the next level before the second period's decision."""
    samples = [sign * level * LSB for level in trim_flash.LEVELS for sign in (1, 1, -1, -1)]
    decisions = [samples[min(index + 1, len(samples) - 1)] if index % 2 else samples[index]
                 for index in range(len(samples))]
    return samples, decisions


def fold_run_text(held=HELD, solved=SOLVED, first=0.01):
    samples, decisions = fold_schedule()
    lines, previous = [], first
    for index, (sample, decision) in enumerate(zip(samples, decisions)):
        sign = "plus" if sample > 0 else "minus"
        polarity = 1 if sample > 0 else -1
        held_value = held[(sign, round(abs(sample) / LSB))]
        reading = (held_value + solved[sign]["residue"] * (previous - held_value)
                   + solved[sign]["feedthrough"] * polarity * (decision - sample))
        period = index + 1
        start = 5e-9 * index
        lines += ["model_fold_%d = %.12e" % (period, reading),
                  "model_sample_%d = %.12e" % (period, sample),
                  "model_flash_%d = %.12e" % (period, decision),
                  "model_sample_time_%d = %.12e" % (period, start + 1.0e-9),
                  "model_flash_time_%d = %.12e" % (period, start + 3.6e-9)]
        previous = reading
    return "\n".join(lines) + "\n"


def test_fold_run_recovers_the_held_transfer():
    periods = characterise.fold_run_periods(fold_run_text())
    own, other = characterise.held_fold(periods, SOLVED)
    for key, value in HELD.items():
        assert own[key] == [pytest.approx(value, abs=1e-12)]
    # the first period of each pair follows another level and agrees
    assert other[("minus", 15)] == [pytest.approx(HELD[("minus", 15)], abs=1e-12)]
    assert ("plus", 1) not in other
    assert characterise.fold_spread(own, other, SOLVED) == pytest.approx(0, abs=1e-12)


def test_fold_run_with_the_wrong_feedthrough_spreads():
    periods = characterise.fold_run_periods(fold_run_text())
    wrong = {sign: dict(values) for sign, values in SOLVED.items()}
    wrong["plus"]["feedthrough"] = 0.02
    own, other = characterise.held_fold(periods, wrong)
    # +15 LSB read with the input at -15 LSB: 30 LSB times 0.01 too much, over 0.95
    assert own[("plus", 15)][0] - HELD[("plus", 15)] == pytest.approx(0.01 * 30 * LSB / 0.95, abs=1e-12)
    assert characterise.fold_spread(own, other, wrong) == pytest.approx(0.01 * 30 * LSB / 0.95, abs=1e-12)


def test_fold_points_ascend_to_full_scale():
    own, _ = characterise.held_fold(characterise.fold_run_periods(fold_run_text()), SOLVED)
    points = characterise.fold_points(own, SOLVED)
    assert [u for u, _ in points["plus"]] == pytest.approx([31.25, 62.5, 125, 250, 468.75, 500])
    assert points["plus"][1][1] == pytest.approx(1000 * HELD[("plus", 2)])
    assert points["minus"][-1] == (pytest.approx(500), pytest.approx(420))


def test_fold_points_take_one_lsb_from_the_fold_model_deck():
    # the fold run's +1 LSB reading comes one period after the operating point
    own, other = characterise.held_fold(characterise.fold_run_periods(fold_run_text()), SOLVED)
    solved = {sign: dict(values) for sign, values in SOLVED.items()}
    solved["plus"]["fold_lsb"] = HELD[("plus", 1)] - 0.0006
    points = characterise.fold_points(own, solved)
    assert points["plus"][0] == (pytest.approx(31.25), pytest.approx(1000 * HELD[("plus", 1)] - 0.6))
    assert points["minus"][0][1] == pytest.approx(1000 * HELD[("minus", 1)])
    assert characterise.fold_spread(own, other, solved) == pytest.approx(0.0006, abs=1e-12)


def test_fold_points_missing_a_level_fail():
    own, _ = characterise.held_fold(characterise.fold_run_periods(fold_run_text()), SOLVED)
    del own[("minus", 8)]
    with pytest.raises(TrimError, match="level 8"):
        characterise.fold_points(own, SOLVED)


def test_fold_run_out_of_order_fails():
    text = fold_run_text().replace("model_sample_time_3 = 1.100000000000e-08",
                                   "model_sample_time_3 = 1.400000000000e-08")
    assert "1.400000000000e-08" in text
    with pytest.raises(TrimError, match="period 3"):
        characterise.fold_run_periods(text)


def test_fold_run_missing_period_fails():
    text = "\n".join(line for line in fold_run_text().splitlines() if not line.startswith("model_fold_20 "))
    with pytest.raises(TrimError, match="model_fold_20"):
        characterise.fold_run_periods(text)


def test_sample_off_the_levels_fails():
    with pytest.raises(TrimError, match="not on a level"):
        characterise.sample_level(1.5 * LSB)
    assert characterise.sample_level(-15 * LSB) == ("minus", 15)


def test_fold_run_deck_reads_every_period(monkeypatch):
    monkeypatch.setattr(trim_flash, "fold_deck", lambda header, netlist: "title\n.tran 1n 10n\n.end\n")
    deck = characterise.fold_run_deck("h", "n")
    lines = deck.splitlines()
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert sum(line.startswith(".meas") for line in lines) == 5 * characterise.FOLD_PERIODS
    assert ".meas tran model_fold_20 find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=20" in lines


def test_fold_run_deck_without_end_fails(monkeypatch):
    monkeypatch.setattr(trim_flash, "fold_deck", lambda header, netlist: "title\n.tran 1n 10n\n")
    with pytest.raises(TrimError, match=".end"):
        characterise.fold_run_deck("h", "n")


def test_fold_at_interpolates_through_zero():
    points = [(31.25, 30.0), (62.5, 58.0)]
    assert characterise.fold_at(points, 46.875) == pytest.approx(44.0)
    assert characterise.fold_at(points, 15.625) == pytest.approx(15.0)
    with pytest.raises(TrimError):
        characterise.fold_at(points, 70.0)


# ------------------------------------------------------------------------------
# Thresholds and noise
# ------------------------------------------------------------------------------
def linear_points(gain):
    return [(level * 31.25, gain * level * 31.25) for level in (1, 2, 4, 8, 15, 16)]


def test_flash_thresholds_add_the_tap_difference():
    errors = [(16 - code) * 0.004 + 0.002 for code in range(32)]
    thresholds = characterise.flash_thresholds({3: errors}, 0.85 * LSB)
    assert thresholds[3][16] == pytest.approx(3 * 0.85 * 31.25 + 2.0)
    assert thresholds[3][0] == pytest.approx(3 * 0.85 * 31.25 + 66.0)
    assert thresholds[3][31] == pytest.approx(3 * 0.85 * 31.25 - 58.0)


def test_flash_thresholds_of_a_short_curve_fail():
    with pytest.raises(TrimError):
        characterise.flash_thresholds({3: [0.0] * 31}, 0.85 * LSB)


def mid_thresholds(sign_mid=1.5):
    thresholds = {k: [0.85 * k * 31.25] * 32 for k in range(1, 16)}
    thresholds[0] = [sign_mid] * 32
    return thresholds


@pytest.mark.parametrize("plus, minus", [(0.9, 0.8), (0.8, 0.9)])
def test_mid_error_takes_the_worse_sign_either_order(plus, minus):
    points = {"plus": linear_points(plus), "minus": linear_points(minus)}
    errors = characterise.mid_errors(mid_thresholds(), points)
    assert errors[0] == pytest.approx(1.5)
    # 0.85 / 0.8 of the level, against -0.056 of it through 0.9
    assert errors[1] == pytest.approx(0.0625 * 31.25)
    assert errors[15] == pytest.approx(0.0625 * 15 * 31.25)


def test_mid_error_keeps_its_sign():
    points = {"plus": linear_points(0.95), "minus": linear_points(0.9)}
    errors = characterise.mid_errors(mid_thresholds(), points)
    assert errors[4] == pytest.approx((0.85 / 0.95 - 1) * 4 * 31.25)


@pytest.mark.parametrize("plus, minus", [(0.9, 0.8), (0.8, 0.9)])
def test_noise_through_the_smaller_gain(plus, minus):
    points = {"plus": linear_points(plus), "minus": linear_points(minus)}
    assert characterise.input_noise(0.5, 0.85, points) == pytest.approx(0.5 * 0.85 / 0.8)


@pytest.mark.parametrize("value", [0.0, -0.4, math.nan])
def test_noise_that_is_no_figure_fails(value):
    points = {"plus": linear_points(0.9), "minus": linear_points(0.8)}
    with pytest.raises(TrimError):
        characterise.input_noise(value, 0.85, points)


# ------------------------------------------------------------------------------
# Offset sigma runs and CPU time
# ------------------------------------------------------------------------------
def test_sigma_runs_group_comparators(tmp_path):
    path = tmp_path / "sigma.tsv"
    path.write_text("# generated\ncomparator\tsigma_mv\trun\n0\t7.7\trun a\n1\t11.1\trun b\n2\t10.4\trun a\n")
    assert characterise.sigma_runs(str(path)) == {"run a": [0, 2], "run b": [1]}


def test_sigma_runs_garbled_row_fails(tmp_path):
    path = tmp_path / "sigma.tsv"
    path.write_text("comparator\tsigma_mv\trun\n0\t7.7\n")
    with pytest.raises(TrimError, match="garbled"):
        characterise.sigma_runs(str(path))


def test_part_minutes_sum_their_runs():
    seconds = {"fold_model": 60.0, "trim_flash_fold": 90.0, "trim_flash_1": 30.0, "trim_flash_15": 90.0,
               "trim_sign_0": 120.0, "trim_sign_3": 60.0, "noise": 6.0}
    minutes = characterise.part_minutes(seconds)
    assert minutes == {"fold_model": 1.0, "fold_run": 1.5, "flash": 2.0, "sign": 3.0, "noise": 0.1}
    del seconds["noise"]
    with pytest.raises(TrimError, match="noise"):
        characterise.part_minutes(seconds)


def busy_runner(loops):
    """A stand-in for ngspice: a child process that spends CPU."""
    def run(text, name, folder):
        if text == "fail":
            raise TrimError("ngspice failed on %s" % name)
        subprocess.run([sys.executable, "-c", "sum(range(%d))" % loops], check=True)
        return "%s done" % name
    return run


def test_timed_run_counts_its_child(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_flash, "run_ngspice", busy_runner(2 * 10 ** 7))
    output, seconds = characterise.timed_run("deck", "busy", str(tmp_path))
    assert output == "busy done"
    assert 0.05 < seconds < 30


def test_run_timed_reports_every_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_flash, "run_ngspice", busy_runner(10 ** 6))
    outputs, seconds = characterise.run_timed([("a", "deck"), ("b", "deck"), ("c", "deck")], str(tmp_path), 2)
    assert outputs == {"a": "a done", "b": "b done", "c": "c done"}
    assert sorted(seconds) == ["a", "b", "c"] and all(value > 0 for value in seconds.values())


def test_run_timed_fails_with_a_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_flash, "run_ngspice", busy_runner(10 ** 5))
    with pytest.raises(TrimError, match="failed on b"):
        characterise.run_timed([("a", "deck"), ("b", "fail")], str(tmp_path), 2)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def model():
    thresholds = {k: [0.85 * k * 31.25 + 4 * (16 - code) for code in range(32)] for k in range(1, 16)}
    thresholds[0] = [4.0 * (16 - code) - 2.5 for code in range(32)]
    return {"corner": "tt", "t_sample_ns": 1.14, "t_flash_ns": 3.52,
            "fold": {"plus": linear_points(0.9), "minus": linear_points(0.8)},
            "residue": {"plus": 0.05, "minus": 0.04},
            "feedthrough": {"plus": 0.01, "minus": 0.012},
            "thresholds": thresholds, "noise_mv": 0.53,
            "sigma": {k: 10.0 + k / 10 for k in range(16)},
            "sigma_runs": {"make sigma, 50 samples": list(range(16))}}


def items(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]


def test_parameter_file_known_answer():
    text = characterise.parameter_text(model(), "parameters_tt.txt", ["Generated; do not edit."])
    lines = text.splitlines()
    assert lines[1] == "# parameters_tt.txt  core model parameters at one corner"
    assert lines[3] == "# Generated; do not edit."
    rows = items(text)
    assert rows[0] == ["corner", "tt"]
    assert rows[1] == ["lsb_mv", "31.25"]
    assert ["t_sample_ns", "1.140"] in rows and ["t_flash_ns", "3.520"] in rows
    plus = [row[1:] for row in rows if row[0] == "fold_plus"]
    assert plus[0] == ["31.2500", "28.1250"] and plus[-1] == ["500.0000", "450.0000"]
    assert len([row for row in rows if row[0] == "fold_minus"]) == 6
    assert ["residue_plus", "0.05000"] in rows and ["feedthrough_minus", "0.012000"] in rows
    thresholds = {int(row[1]): [float(v) for v in row[2:]] for row in rows if row[0] == "threshold"}
    assert sorted(thresholds) == list(range(16))
    assert all(len(values) == 32 for values in thresholds.values())
    assert thresholds[0][16] == pytest.approx(-2.5) and thresholds[7][0] == pytest.approx(0.85 * 7 * 31.25 + 64)
    assert ["noise_mv", "0.5300"] in rows
    assert ["sigma", "15", "11.50"] in rows
    assert "# offset sigma of comparators 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15: make sigma, 50 samples" in lines
    assert "e" not in "".join("".join(row[1:]) for row in rows if row[0] != "corner")


def test_parameter_file_prints_no_negative_zero():
    values = model()
    values["thresholds"][0][3] = -0.00001
    rows = items(characterise.parameter_text(values, "p.txt", []))
    assert [row for row in rows if row[:2] == ["threshold", "0"]][0][5] == "0.0000"


@pytest.mark.parametrize("damage", ["comparator", "nan", "level", "order", "key"])
def test_parameter_file_incomplete_fails(damage):
    values = model()
    if damage == "comparator":
        del values["thresholds"][9]
    elif damage == "nan":
        values["feedthrough"]["minus"] = math.nan
    elif damage == "level":
        del values["fold"]["minus"][3]
    elif damage == "order":
        values["fold"]["plus"].reverse()
    else:
        del values["noise_mv"]
    with pytest.raises(TrimError):
        characterise.parameter_text(values, "p.txt", [])


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main([]) == 1
    assert "SIGNOFF_" in capsys.readouterr().err
