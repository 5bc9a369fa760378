# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = measure.read_table(path, ["v(b)"])
    assert list(table["v(b)"]) == [2, 4, 6]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat", ["v(a)"])


def test_table_garbled_line_fails(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(a)"])


def test_table_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(b)"])


def test_table_empty_fails(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(a)"])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 2e-9) & (time < 7e-9), 1.8, 0.0)
    rise = measure.crossings(time, wave, 0.9, "rise")
    fall = measure.crossings(time, wave, 0.9, "fall")
    assert rise == pytest.approx([2.005e-9], abs=1e-11)
    assert fall == pytest.approx([6.995e-9], abs=1e-11)


def test_value_outside_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, [2.0])


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def test_gray_round_trip():
    for value in range(32):
        assert measure.gray_to_binary(measure.binary_to_gray(value)) == value


def test_gray_known_values():
    assert measure.gray_to_binary(0b11000) == 16
    assert measure.gray_to_binary(0b01000) == 15
    assert measure.gray_to_binary(0b10000) == 31


def test_ideal_code_thresholds_and_sign():
    assert list(measure.ideal_code([0.001, -0.001, 0.0320, -0.0320])) == [16, 15, 17, 14]
    assert list(measure.ideal_code([0.6, -0.6])) == [31, 0]


def test_read_codes_decodes_gray_bits():
    time = np.array([0.0, 1.0])
    code = 21
    gray = measure.binary_to_gray(code)
    bits = [np.full(2, 1.8 if (gray >> bit) & 1 else 0.0) for bit in range(5)]
    assert list(measure.read_codes(time, bits, [0.5], 0.9)) == [code]


def test_read_codes_undecided_bit_fails():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 0.9)] + [np.zeros(2)] * 4
    with pytest.raises(measure.MeasureError):
        measure.read_codes(time, bits, [0.5], 0.9)


def test_code_error_takes_largest_either_sign():
    assert measure.code_error([3, 5, 9], [3, 7, 8]) == 2
    assert measure.code_error([3, 7, 8], [3, 5, 9]) == 2


def test_code_error_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_error([], [])


# ------------------------------------------------------------------------------
# Aperture
# ------------------------------------------------------------------------------
def test_aperture_recovers_known_delay_and_sign():
    time = np.linspace(0, 200e-9, 200001)
    frequency = 86.67e6
    source = 0.47 * np.sin(2 * math.pi * frequency * time)
    instants = 10e-9 + 5e-9 * np.arange(30)
    for delay in (80e-12, 150e-12):
        held = 0.98 * np.interp(instants - delay, time, source)
        assert measure.fit_aperture(time, source, instants, held) == pytest.approx(delay, abs=2e-12)


def test_aperture_on_limit_fails():
    time = np.linspace(0, 200e-9, 200001)
    source = 0.47 * np.sin(2 * math.pi * 86.67e6 * time)
    instants = 10e-9 + 5e-9 * np.arange(30)
    held = np.interp(instants - 1e-9, time, source)
    with pytest.raises(measure.MeasureError):
        measure.fit_aperture(time, source, instants, held)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.full_like(time, 1.8)
    current = np.full_like(time, -1e-3)
    assert measure.average_power(time, [(voltage, current)], 0, 10e-9) == pytest.approx(1.8e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0, 20e-9)


def test_power_counts_sinking_reference_negative():
    time = np.linspace(0, 10e-9, 101)
    high = (np.full_like(time, 1.1), np.full_like(time, -40e-6))
    low = (np.full_like(time, 0.7), np.full_like(time, 40e-6))
    assert measure.average_power(time, [high, low], 0, 10e-9) == pytest.approx(16e-6)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def test_wake_counts_from_enable_to_first_lasting_code():
    updates = 7.5e-9 + 5e-9 * np.arange(12)
    codes = [3, 3, 3, 3, 9, 20, 20, 20, 20, 20, 20, 20]
    assert measure.wake_cycles(1e-9, updates, codes, 20, 5e-9) == pytest.approx(6.3)


def test_wake_ignores_correct_code_that_does_not_last():
    updates = 7.5e-9 + 5e-9 * np.arange(8)
    codes = [3, 20, 19, 20, 20, 20, 20, 20]
    assert measure.wake_cycles(1e-9, updates, codes, 20, 5e-9) == pytest.approx(4.3)


def test_wake_never_settled_fails():
    updates = 7.5e-9 + 5e-9 * np.arange(4)
    with pytest.raises(measure.MeasureError):
        measure.wake_cycles(1e-9, updates, [3, 3, 3, 3], 20, 5e-9)


def test_wake_with_unchanged_input_fails():
    updates = 7.5e-9 + 5e-9 * np.arange(4)
    with pytest.raises(measure.MeasureError):
        measure.wake_cycles(10e-9, updates, [20, 20, 20, 20], 20, 5e-9)


# sleep from 20 to 50 ns, glitch from 90 to 95 ns, correct code 22
HELD_UPDATES = 1e-9 * np.array([2.5, 7.5, 12.5, 17.5, 22.5, 57.5, 62.5, 67.5, 72.5, 77.5,
                                82.5, 87.5, 92.5, 97.5, 102.5, 107.5])


def held_codes(falls=(20e-9, 90e-9), rises=(50e-9, 95e-9), **changes):
    codes = np.full(HELD_UPDATES.size, 22)
    for index, code in changes.items():
        codes[int(index[1:])] = code
    return measure.wrong_held_codes(falls, rises, HELD_UPDATES, codes, 22, 10e-9)


def test_wrong_held_codes_counts_each_window():
    # 31 registered in sleep and held, 23 after the wake, 25 after the glitch
    assert held_codes(u4=31, u5=31, u6=23, u12=25) == 3


def test_wrong_held_codes_keeps_code_after_sleep_not_after_glitch():
    assert held_codes(u4=31, u5=31) == 1
    assert held_codes(u12=25, u13=25) == 2


def test_wrong_held_codes_in_either_order():
    # the glitch first, from 10 to 15 ns, then a sleep from 70 to 100 ns
    codes = dict(u2=25, u3=25, u15=26)
    assert held_codes(falls=(10e-9, 70e-9), rises=(15e-9, 100e-9), **codes) == 3


def test_wrong_held_codes_accepts_code_before_the_low():
    assert held_codes(u3=21, u4=21, u5=21) == 0


def test_wrong_held_codes_without_fall_fails():
    with pytest.raises(measure.MeasureError):
        held_codes(falls=(), rises=(50e-9,))


def test_wrong_held_codes_low_at_the_end_fails():
    with pytest.raises(measure.MeasureError):
        held_codes(falls=(20e-9, 90e-9), rises=(50e-9,))


def test_wrong_held_codes_without_code_before_fails():
    with pytest.raises(measure.MeasureError):
        held_codes(falls=(1e-9, 90e-9), rises=(50e-9, 95e-9))


def test_wrong_held_codes_without_code_after_rise_fails():
    with pytest.raises(measure.MeasureError):
        held_codes(falls=(20e-9, 90e-9), rises=(50e-9, 110e-9))


def test_wrong_held_codes_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.wrong_held_codes([20e-9], [50e-9], HELD_UPDATES, [22] * 3, 22, 10e-9)
