# ==============================================================================
# test_trim_flash.py  tests of the flash trim range, steps and coverage
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import trim_flash  # noqa: E402
from trim_flash import TrimError  # noqa: E402

SIGMA = {k: 16.3 for k in range(16)}


@pytest.fixture(autouse=True)
def taps_for_gain_0_8(monkeypatch):
    """Known answers below take the taps at 25 mV a comparator (gain 0.8),
    whatever the project's reference file holds."""
    monkeypatch.setattr(trim_flash, "tap_step", lambda: 0.025)


def linear(step_v, offset_v=0.0):
    """Thresholds falling by step_v per code, offset_v at mid-code."""
    return [offset_v + (16 - code) * step_v for code in range(32)]


def flat_gains(gain):
    return {level: (gain, gain) for level in trim_flash.LEVELS}


def printed(thresholds):
    return "\n".join("th_%d                =  %.6e" % (code, value) for code, value in enumerate(thresholds))


def printed_gains(gains):
    return "\n".join("gain_plus_%d = %.6f\ngain_minus_%d = %.6f" % (level, plus, level, minus)
                     for level, (plus, minus) in gains.items())


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ------------------------------------------------------------------------------
# Range and steps, known answers
# ------------------------------------------------------------------------------
def test_known_answer():
    # 5 mV a code: 80 mV down and 75 mV up at the flash, so 75 / 0.8 and 5 / 0.7
    gains = flat_gains(0.75)
    gains[1] = (0.8, 0.7)
    figures, _ = trim_flash.trim_figures({1: linear(0.005)}, gains, SIGMA)
    assert figures["range_mv"] == pytest.approx(93.75, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(7.142857, abs=1e-5)
    assert figures["min_step_mv"] == pytest.approx(6.25, abs=1e-9)


def test_largest_step_found_at_a_carry():
    thresholds = linear(0.004)
    for code in range(16, 32):
        thresholds[code] -= 0.003
    figures, _ = trim_flash.trim_figures({8: thresholds}, flat_gains(1.0), SIGMA)
    assert figures["step_mv"] == pytest.approx(7.0, abs=1e-9)
    assert figures["range_mv"] == pytest.approx(60.0, abs=1e-9)
    assert figures["min_step_mv"] == pytest.approx(4.0, abs=1e-9)


def test_reversed_step_at_a_carry_is_negative():
    thresholds = linear(0.004)
    for code in range(16, 32):
        thresholds[code] += 0.006
    figures, per_comparator = trim_flash.trim_figures({8: thresholds}, flat_gains(0.5), SIGMA)
    assert figures["min_step_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(8.0, abs=1e-9)
    assert per_comparator[8]["min_step"] == pytest.approx(-4.0, abs=1e-9)


def test_trim_that_runs_the_wrong_way_gives_a_negative_range():
    rising = [-value for value in linear(0.005)]
    figures, _ = trim_flash.trim_figures({1: rising}, flat_gains(0.8), SIGMA)
    assert figures["range_mv"] < 0
    assert figures["min_step_mv"] == pytest.approx(-6.25)


# ------------------------------------------------------------------------------
# Coverage, known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv, error_mv, reach_mv", [(8, 10, 93.75), (-8, -10, 100)])
def test_coverage_takes_the_side_that_corrects(offset_mv, error_mv, reach_mv):
    # mid-code 8 mV high at the flash is 10 mV high at gain 0.8: codes 16 to 31
    # give 15 steps of 6.25 mV; 8 mV low takes codes 0 to 16, 16 steps
    _, per_comparator = trim_flash.trim_figures({1: linear(0.005, offset_mv / 1000)},
                                                flat_gains(0.8), SIGMA)
    assert per_comparator[1]["mid_error"] == pytest.approx(error_mv)
    assert per_comparator[1]["reach"] == pytest.approx(reach_mv)
    assert per_comparator[1]["coverage"] == pytest.approx(reach_mv - 10 - 4 * 16.3)


def test_coverage_uses_the_gain_of_its_level():
    # taps set for 0.8 meet 0.85 on comparator 15: 375 / 0.85 - 468.75 mV
    gains = flat_gains(0.8)
    gains[15] = (0.85, 0.85)
    sigma = {**SIGMA, 15: 10.0}
    figures, per_comparator = trim_flash.trim_figures({15: linear(0.005)}, gains, sigma)
    error = 375 / 0.85 - 468.75
    assert per_comparator[15]["mid_error"] == pytest.approx(error)
    assert per_comparator[15]["reach"] == pytest.approx(80 / 0.85)
    assert figures["coverage_mv"] == pytest.approx(80 / 0.85 + error - 40)


@pytest.mark.parametrize("pair", [(0.8, 0.85), (0.85, 0.8)])
def test_coverage_worst_sign_either_order(pair):
    gains = flat_gains(0.8)
    gains[15] = pair
    _, per_comparator = trim_flash.trim_figures({15: linear(0.005)}, gains, SIGMA)
    assert per_comparator[15]["mid_error"] == pytest.approx(375 / 0.85 - 468.75)


@pytest.mark.parametrize("order", [(1, 15), (15, 1)])
def test_worst_coverage_either_order(order):
    curves = {1: linear(0.005, 0.004), 15: linear(0.005, 0.012)}
    ordered = {key: curves[key] for key in order}
    figures, per_comparator = trim_flash.trim_figures(ordered, flat_gains(0.8), SIGMA)
    assert figures["coverage_mv"] == pytest.approx(per_comparator[15]["coverage"])
    assert figures["coverage_mv"] == pytest.approx(75 / 0.8 - 15 - 4 * 16.3)


def test_coverage_takes_each_comparators_sigma():
    sigma = {**SIGMA, 1: 10.0}
    _, per_comparator = trim_flash.trim_figures({1: linear(0.005)}, flat_gains(0.8), sigma)
    assert per_comparator[1]["coverage"] == pytest.approx(100 - 40)


# ------------------------------------------------------------------------------
# Worst over comparators and gains, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1, 15), (15, 1)])
def test_worst_comparator_either_order(order):
    curves = {1: linear(0.004), 15: linear(0.006)}
    ordered = {key: curves[key] for key in order}
    figures, per_comparator = trim_flash.trim_figures(ordered, flat_gains(0.8), SIGMA)
    assert figures["range_mv"] == pytest.approx(15 * 4 / 0.8)
    assert figures["step_mv"] == pytest.approx(6 / 0.8)
    assert figures["min_step_mv"] == pytest.approx(4 / 0.8)
    assert per_comparator[1]["range"] < per_comparator[15]["range"]


@pytest.mark.parametrize("pair", [(0.9, 0.7), (0.7, 0.9)])
def test_signs_either_order(pair):
    gains = flat_gains(0.8)
    gains[1] = pair
    figures, _ = trim_flash.trim_figures({1: linear(0.005)}, gains, SIGMA)
    assert figures["range_mv"] == pytest.approx(75 / 0.9)
    assert figures["step_mv"] == pytest.approx(5 / 0.7)


def test_each_comparator_takes_the_gain_of_its_level():
    gains = flat_gains(0.8)
    gains[15] = (0.5, 0.5)
    figures, per_comparator = trim_flash.trim_figures({1: linear(0.005)}, gains, SIGMA)
    assert figures["step_mv"] == pytest.approx(5 / 0.8)
    assert per_comparator[1]["range"] == pytest.approx(75 / 0.8)


def test_gain_between_levels_is_interpolated():
    # comparator 11 lies three sevenths of the way from level 8 to level 15
    gains = flat_gains(0.8)
    gains[15] = (0.87, 0.94)
    assert trim_flash.level_gains(gains, 11) == pytest.approx((0.83, 0.86))
    figures, _ = trim_flash.trim_figures({11: linear(0.005)}, gains, SIGMA)
    assert figures["step_mv"] == pytest.approx(5 / 0.83)
    assert figures["range_mv"] == pytest.approx(75 / 0.86)


@pytest.mark.parametrize("comparator", [0, 16])
def test_gain_outside_the_levels_fails(comparator):
    with pytest.raises(TrimError):
        trim_flash.level_gains(flat_gains(0.8), comparator)


@pytest.mark.parametrize("short_side", ["down", "up"])
def test_shorter_side_is_the_range(short_side):
    thresholds = linear(0.005)
    if short_side == "down":
        thresholds[0] -= 0.020
    else:
        thresholds[31] += 0.020
    figures, _ = trim_flash.trim_figures({1: thresholds}, flat_gains(1.0), SIGMA)
    assert figures["range_mv"] == pytest.approx(55.0 if short_side == "up" else 60.0)


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def test_reads_printed_thresholds():
    thresholds = linear(0.005, 0.001)
    assert trim_flash.thresholds_from_output(printed(thresholds)) == pytest.approx(thresholds)


def test_reads_printed_gains():
    gains = {level: (0.8 + level / 1000, 0.7 + level / 1000) for level in trim_flash.LEVELS}
    read = trim_flash.gains_from_output(printed_gains(gains))
    assert sorted(read) == trim_flash.LEVELS
    for level in gains:
        assert read[level] == pytest.approx(gains[level])


def test_missing_threshold_fails():
    text = printed(linear(0.005)).replace("th_17 ", "th_x ")
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output(text)


@pytest.mark.parametrize("word", ["1.2.3e", "failed"])
def test_garbled_threshold_fails(word):
    text = printed(linear(0.005)).replace("th_5                =  ", "th_5                =  " + word)
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output(text)


def test_empty_output_fails():
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output("")


def test_missing_gain_fails():
    text = printed_gains(flat_gains(0.8)).replace("gain_minus_8 ", "gain_x ")
    with pytest.raises(TrimError):
        trim_flash.gains_from_output(text)


def test_negative_gain_fails():
    gains = flat_gains(0.8)
    gains[4] = (0.8, -0.8)
    with pytest.raises(TrimError):
        trim_flash.gains_from_output(printed_gains(gains))


def test_no_comparator_fails():
    with pytest.raises(TrimError):
        trim_flash.trim_figures({}, flat_gains(0.8), SIGMA)


def test_comparator_without_sigma_fails():
    sigma = {k: 16.3 for k in range(15)}
    with pytest.raises(TrimError):
        trim_flash.trim_figures({15: linear(0.005)}, flat_gains(0.8), sigma)


def test_lost_search_fails():
    thresholds = linear(0.005)
    thresholds[20] -= 0.030
    with pytest.raises(TrimError):
        trim_flash.check_tracking(thresholds)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_missing_fold_deck_fails(signoff_folder, monkeypatch):
    (signoff_folder / "benches").mkdir()
    (signoff_folder / "benches" / "offset_sigma.tsv").write_text(
        "comparator\tsigma_mv\trun\n" + "".join("%d\t16.3\ttest\n" % k for k in range(16)))
    monkeypatch.setattr(trim_flash, "ROOT", str(signoff_folder))
    assert trim_flash.main(["--comparators", "1"]) != 0


def test_missing_sigma_file_fails(signoff_folder, monkeypatch):
    monkeypatch.setattr(trim_flash, "ROOT", str(signoff_folder))
    assert trim_flash.main(["--gain", "0.8", "--comparators", "1"]) != 0


def test_failing_simulation_fails(signoff_folder):
    assert trim_flash.main(["--gain", "0.8", "--comparators", "1", "--jobs", "2"]) != 0


def test_more_than_four_decks_at_once_fails(signoff_folder):
    assert trim_flash.main(["--gain", "0.8", "--comparators", "1", "--jobs", "5"]) != 0


def test_search_deck_takes_the_comparators_own_sizes():
    deck = trim_flash.search_deck(12, "header.spice", "cells.spice")
    assert "unit_l={flash_unit_l_12}" in deck
    assert "pair_l={flash_pair_l_12}" in deck
    assert "flash_pair_l_2}" not in deck


# ------------------------------------------------------------------------------
# Running a deck, with a stand-in for ngspice
# ------------------------------------------------------------------------------
ECHO_ROOT = """#!/usr/bin/env python3
import os
print("root = " + os.environ.get("ROOT", "unset"))
"""


def test_deck_runs_with_the_project_root(tmp_path, monkeypatch):
    # fold_circuit.spice, which trim_flash_fold.sp includes, names $ROOT
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(ECHO_ROOT)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", "%s%s%s" % (binary, os.pathsep, os.environ["PATH"]))
    monkeypatch.delenv("ROOT", raising=False)
    output = trim_flash.run_ngspice("* deck\n.end\n", "one", str(tmp_path))
    assert output.strip() == "root = " + trim_flash.ROOT
