# ==============================================================================
# test_core_thresholds.py  reading and referring the core threshold search
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import core_thresholds  # noqa: E402


def test_error_of_flash_comparator_is_level_less_ideal():
    assert core_thresholds.threshold_error_mv(3, 0.1) == pytest.approx(6.25)


def test_error_keeps_sign_below_ideal():
    assert core_thresholds.threshold_error_mv(15, 0.45) == pytest.approx(-18.75)


def test_sign_comparator_error_is_the_level():
    assert core_thresholds.threshold_error_mv(0, -0.0021) == pytest.approx(-2.1)


def test_unknown_comparator_fails():
    with pytest.raises(core_thresholds.CoreError):
        core_thresholds.threshold_error_mv(16, 0.5)


def test_value_is_read():
    text = "level               =  1.234500e-01 at= 7.1e-08\n"
    assert core_thresholds.read_value(text, "level") == pytest.approx(0.12345)


def test_missing_value_fails():
    with pytest.raises(core_thresholds.CoreError):
        core_thresholds.read_value("common_mode = 1e-3\n", "level")


def test_garbled_value_fails():
    with pytest.raises(core_thresholds.CoreError):
        core_thresholds.read_value("level = failed\n", "level")


def test_deck_watches_the_chosen_comparator():
    deck = core_thresholds.search_deck(7, "header.spice", "cells.spice")
    assert "(v(q7) > v(half) ? -1 : 1)" in deck
    assert ".ic v(level) = 0.21875" in deck
