# ==============================================================================
# test_trim_flash.py  tests of the flash trim range and step
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import trim_flash  # noqa: E402
from trim_flash import TrimError  # noqa: E402


def linear(step_v, offset_v=0.0):
    """Thresholds falling by step_v per code, zero at mid-code."""
    return [offset_v + (16 - code) * step_v for code in range(32)]


def printed(thresholds):
    return "\n".join("th_%d                =  %.6e" % (code, value) for code, value in enumerate(thresholds))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_answer():
    # 5 mV a code: 80 mV down and 75 mV up at the flash, so 75 / 0.8 and 5 / 0.7
    range_mv, step_mv, _ = trim_flash.trim_figures({1: linear(0.005)}, [0.8, 0.75, 0.7])
    assert range_mv == pytest.approx(93.75, abs=1e-9)
    assert step_mv == pytest.approx(7.142857, abs=1e-5)


def test_largest_step_found_at_a_carry():
    thresholds = linear(0.004)
    for code in range(16, 32):
        thresholds[code] -= 0.003
    range_mv, step_mv, _ = trim_flash.trim_figures({8: thresholds}, [1.0, 1.0, 1.0])
    assert step_mv == pytest.approx(7.0, abs=1e-9)
    assert range_mv == pytest.approx(60.0, abs=1e-9)


def test_trim_that_runs_the_wrong_way_gives_a_negative_range():
    rising = [-value for value in linear(0.005)]
    range_mv, _, _ = trim_flash.trim_figures({1: rising}, [0.8, 0.8, 0.8])
    assert range_mv < 0


# ------------------------------------------------------------------------------
# Worst over comparators and gains, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1, 15), (15, 1)])
def test_worst_comparator_either_order(order):
    curves = {1: linear(0.004), 15: linear(0.006)}
    ordered = {key: curves[key] for key in order}
    range_mv, step_mv, per_comparator = trim_flash.trim_figures(ordered, [0.8, 0.8, 0.8])
    assert range_mv == pytest.approx(15 * 4 / 0.8)
    assert step_mv == pytest.approx(6 / 0.8)
    assert per_comparator[1][0] < per_comparator[15][0]


@pytest.mark.parametrize("gains", [[0.9, 0.8, 0.7], [0.7, 0.8, 0.9]])
def test_gains_either_order(gains):
    range_mv, step_mv, _ = trim_flash.trim_figures({1: linear(0.005)}, gains)
    assert range_mv == pytest.approx(75 / 0.9)
    assert step_mv == pytest.approx(5 / 0.7)


@pytest.mark.parametrize("short_side", ["down", "up"])
def test_shorter_side_is_the_range(short_side):
    thresholds = linear(0.005)
    if short_side == "down":
        thresholds[0] -= 0.020
    else:
        thresholds[31] += 0.020
    range_mv, _, _ = trim_flash.trim_figures({1: thresholds}, [1.0, 1.0, 1.0])
    assert range_mv == pytest.approx(55.0 if short_side == "up" else 60.0)


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def test_reads_printed_thresholds():
    thresholds = linear(0.005, 0.001)
    assert trim_flash.thresholds_from_output(printed(thresholds)) == pytest.approx(thresholds)


def test_missing_threshold_fails():
    text = printed(linear(0.005)).replace("th_17 ", "th_x ")
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output(text)


def test_garbled_threshold_fails():
    text = printed(linear(0.005)).replace("th_5                =  ", "th_5                =  1.2.3e")
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output(text)


def test_empty_output_fails():
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output("")


def test_failed_measure_fails():
    text = printed(linear(0.005)).replace("th_9                =  ", "th_9                =  failed")
    with pytest.raises(TrimError):
        trim_flash.thresholds_from_output(text)


def test_missing_gain_fails():
    with pytest.raises(TrimError):
        trim_flash.read_figures("gain_inner = 0.8\ngain_outer = 0.78\n", trim_flash.GAIN_NAMES)


def test_no_comparator_fails():
    with pytest.raises(TrimError):
        trim_flash.trim_figures({}, [0.8, 0.8, 0.8])


def test_lost_search_fails():
    thresholds = linear(0.005)
    thresholds[20] -= 0.030
    with pytest.raises(TrimError):
        trim_flash.check_tracking(thresholds)


def test_missing_fold_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_flash, "ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_flash.main([]) != 0


def test_failing_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_flash.main(["--gains", "0.8,0.8,0.8", "--comparators", "1"]) != 0
