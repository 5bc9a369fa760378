# ==============================================================================
# test_adc_figures.py  INL, DNL, SNDR and misses of the adc record
# ==============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_figures  # noqa: E402

LSB = 31.25


# ------------------------------------------------------------------------------
# Made-up converters
# ------------------------------------------------------------------------------
def binary_to_gray(codes):
    codes = np.asarray(codes, dtype=int)
    return codes ^ (codes >> 1)


def quantise(levels_mv, transitions_mv):
    """Code of each level for transitions k-1 to k at transitions_mv[k-1]."""
    return np.searchsorted(np.asarray(transitions_mv), np.asarray(levels_mv), side="right")


def ideal_transitions(lsb=LSB):
    return (np.arange(1, 32) - 16) * lsb


def ramp_codes(transitions, per_lsb=64, reach=17.0):
    start = -reach * LSB
    step = LSB / per_lsb
    count = int(2 * reach * per_lsb) + 1
    levels = start + step * np.arange(count)
    return start, step, quantise(levels, transitions)


def sine_codes(transitions, cycles=2039, samples=4096, amplitude_db=-0.5):
    amplitude = 500.0 * 10 ** (amplitude_db / 20)
    levels = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    return quantise(levels, transitions)


def record_line(kind, die, values, head=()):
    return " ".join([kind, str(die)] + [str(item) for item in head] + [str(int(v)) for v in values])


def record(dies):
    """Text of the bench's record for {die: (transitions, misses)}."""
    lines = ["# made-up record"]
    for die, (transitions, misses) in dies.items():
        start, step, ramp = ramp_codes(transitions)
        lines.append(record_line("codes", die, [16] * 16))
        lines.append(record_line("misses", die, misses))
        lines.append(record_line("ramp", die, binary_to_gray(ramp), ("%.6f" % start, "%.6f" % step)))
        lines.append(record_line("sine", die, binary_to_gray(sine_codes(transitions)), (2039, 4096)))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Gray code
# ------------------------------------------------------------------------------
def test_gray_to_binary_known_codes():
    assert list(adc_figures.gray_to_binary([0, 1, 3, 2, 6, 16, 24])) == [0, 1, 2, 3, 4, 31, 16]


def test_gray_to_binary_inverts_every_code():
    codes = np.arange(32)
    assert np.array_equal(adc_figures.gray_to_binary(binary_to_gray(codes)), codes)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_ideal_ramp_is_linear():
    start, step, codes = ramp_codes(ideal_transitions())
    inl, dnl = adc_figures.linearity(adc_figures.transition_levels(start, step, codes), LSB)
    assert np.max(np.abs(inl)) < 0.01
    assert np.max(np.abs(dnl)) < 0.02


def test_one_late_transition_gives_signed_inl_and_dnl():
    transitions = ideal_transitions()
    transitions[19] += 10.0                       # transition 19 to 20, 0.32 LSB late
    start, step, codes = ramp_codes(transitions)
    inl, dnl = adc_figures.linearity(adc_figures.transition_levels(start, step, codes), LSB)
    assert inl[19] == pytest.approx(0.32, abs=0.02)
    assert dnl[18] == pytest.approx(0.32, abs=0.02)    # code 19 wider
    assert dnl[19] == pytest.approx(-0.32, abs=0.02)   # code 20 narrower
    assert np.max(np.abs(np.delete(inl, 19))) < 0.01


def test_half_size_steps_show_as_inl():
    start, step, codes = ramp_codes(ideal_transitions(LSB / 2))
    inl, _ = adc_figures.linearity(adc_figures.transition_levels(start, step, codes), LSB)
    assert inl[0] == pytest.approx(7.5, abs=0.05)      # transition 1 at -7.5 LSB, not -15
    assert inl[-1] == pytest.approx(-7.5, abs=0.05)


def test_ramp_short_of_an_end_code_fails():
    start, step, codes = ramp_codes(ideal_transitions())
    with pytest.raises(adc_figures.FigureError):
        adc_figures.transition_levels(start, step, codes[codes < 31])
    with pytest.raises(adc_figures.FigureError):
        adc_figures.transition_levels(start, -step, codes)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
def test_ideal_five_bit_sine():
    # 6.02 N + 1.76 dB less the 0.5 dB of back-off
    sndr = adc_figures.sndr_db(sine_codes(ideal_transitions()), 2039)
    assert sndr == pytest.approx(6.02 * 5 + 1.76 - 0.5, abs=0.6)


def test_four_bit_sine_is_six_db_worse():
    five = adc_figures.sndr_db(sine_codes(ideal_transitions()), 2039)
    # 15 transitions two LSB apart, the other 16 far below: a 4-bit quantiser
    coarse = np.sort(np.concatenate([(np.arange(1, 16) - 8) * 2 * LSB, [-1e6] * 16]))
    four = adc_figures.sndr_db(sine_codes(coarse), 2039)
    assert five - four == pytest.approx(6.0, abs=1.0)


def test_sine_in_the_wrong_bin_fails_or_reads_low():
    codes = sine_codes(ideal_transitions())
    with pytest.raises(adc_figures.FigureError):
        adc_figures.sndr_db(codes, 2038)          # an empty bin
    assert adc_figures.sndr_db(sine_codes(ideal_transitions(), cycles=1021), 2039) < 0
    with pytest.raises(adc_figures.FigureError):
        adc_figures.sndr_db(codes[:100], 2039)


# ------------------------------------------------------------------------------
# Record and worst over dies
# ------------------------------------------------------------------------------
def test_worst_over_dies_in_both_orders():
    good = ideal_transitions()
    bad = ideal_transitions()
    bad[10] += 12.5                               # 0.4 LSB
    misses = [0] * 16
    for order in ([(1, good), (2, bad)], [(1, bad), (2, good)]):
        dies = adc_figures.read_record(record({die: (t, misses) for die, t in order}))
        values, found, notes = adc_figures.figures(dies, LSB)
        assert values["inl_lsb"] == pytest.approx(0.4, abs=0.02)
        assert values["dnl_lsb"] == pytest.approx(0.4, abs=0.03)
        assert found == []
        assert len(notes) == 2


def test_misses_are_listed_by_die_and_comparator():
    misses_one = [0] * 16
    misses_two = [0] * 16
    misses_two[7] = 1
    misses_two[15] = 1
    dies = adc_figures.read_record(record({1: (ideal_transitions(), misses_one),
                                           2: (ideal_transitions(), misses_two)}))
    values, found, _ = adc_figures.figures(dies, LSB)
    assert values["search_misses"] == 2
    assert found == [(2, 7), (2, 15)]


@pytest.mark.parametrize("damage", ["drop_sine", "garble", "short_codes", "empty", "repeat"])
def test_damaged_record_fails(damage):
    text = record({1: (ideal_transitions(), [0] * 16)})
    lines = text.splitlines()
    if damage == "drop_sine":
        text = "\n".join(line for line in lines if not line.startswith("sine"))
    elif damage == "garble":
        text = text.replace("misses 1 0", "misses 1 x")
    elif damage == "short_codes":
        text = "\n".join(line if not line.startswith("codes") else "codes 1 16 16" for line in lines)
    elif damage == "empty":
        text = "# nothing\n"
    else:
        text = text + lines[1] + "\n"
    with pytest.raises(adc_figures.FigureError):
        adc_figures.figures(adc_figures.read_record(text), LSB)


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text(record({1: (ideal_transitions(), [0] * 16)}))
    assert adc_figures.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "search_misses = 0" in printed
    sndr = float(printed.split("sndr_db = ")[1].split()[0])
    assert math.isfinite(sndr) and sndr > 29


def test_main_fails_on_a_missing_record(tmp_path):
    assert adc_figures.main([str(tmp_path / "absent.txt")]) == 1
