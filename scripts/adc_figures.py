#!/usr/bin/env python3
# ==============================================================================
# adc_figures.py  INL, DNL, SNDR and misses of the model's dies
# ==============================================================================
import argparse
import sys

import numpy as np

CODES     = 32
SEARCHED  = 16
MID       = 16


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the bench's record
# ------------------------------------------------------------------------------
def gray_to_binary(gray):
    gray = np.asarray(gray, dtype=int)
    binary = gray.copy()
    shift = gray >> 1
    while np.any(shift):
        binary ^= shift
        shift >>= 1
    return binary


def whole_numbers(words, what):
    try:
        values = [int(word) for word in words]
    except ValueError:
        raise FigureError("%s holds a field that is not a whole number" % what) from None
    return values


def read_record(text):
    """{die: {"codes", "misses", "ramp", "sine"}} from the lines of adc_tb."""
    dies = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        where = "line %d (%s)" % (number, kind)
        if kind not in ("codes", "misses", "ramp", "sine") or len(words) < 3:
            raise FigureError("%s: not a line of the bench's record" % where)
        die = whole_numbers(words[1:2], where)[0]
        entry = dies.setdefault(die, {})
        if kind in entry:
            raise FigureError("%s: die %d has a second %s line" % (where, die, kind))
        if kind in ("codes", "misses"):
            values = whole_numbers(words[2:], where)
            if len(values) != SEARCHED:
                raise FigureError("%s: %d values, expected %d" % (where, len(values), SEARCHED))
            entry[kind] = values
        elif kind == "ramp":
            try:
                start, step = float(words[2]), float(words[3])
            except (ValueError, IndexError):
                raise FigureError("%s: no start and step" % where) from None
            entry[kind] = (start, step, np.array(whole_numbers(words[4:], where)))
        else:
            cycles, samples = whole_numbers(words[2:4], where)
            codes = np.array(whole_numbers(words[4:], where))
            if codes.size != samples:
                raise FigureError("%s: %d codes, expected %d" % (where, codes.size, samples))
            entry[kind] = (cycles, codes)
    if not dies:
        raise FigureError("the record holds no die")
    for die, entry in dies.items():
        missing = {"codes", "misses", "ramp", "sine"} - set(entry)
        if missing:
            raise FigureError("die %d has no %s line" % (die, ", ".join(sorted(missing))))
    return dies


# ------------------------------------------------------------------------------
# Linearity from a slow ramp
# ------------------------------------------------------------------------------
def transition_levels(start, step, codes):
    """Input level of each transition k-1 to k (k = 1..31): midway between
    the last ramp sample below code k and the next, counted as the number of
    samples below code k. The ramp must start at code 0 and end at code 31."""
    codes = np.asarray(codes)
    if codes.size == 0 or step <= 0:
        raise FigureError("the ramp is empty or does not rise")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise FigureError("the ramp does not reach both end codes (%d to %d)" % (codes[0], codes[-1]))
    below = np.array([np.count_nonzero(codes < k) for k in range(1, CODES)])
    return start + step * (below - 0.5)


def linearity(levels, lsb):
    """INL of every transition and DNL of codes 1 to 30, in LSB, against the
    ideal grid with no gain or offset correction."""
    levels = np.asarray(levels, dtype=float)
    ideal = (np.arange(1, CODES) - MID) * lsb
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


# ------------------------------------------------------------------------------
# SNDR of a coherent sine
# ------------------------------------------------------------------------------
def sndr_db(codes, cycles):
    """Signal against everything else but DC, from the FFT of the codes taken
    as levels of the ideal quantiser."""
    levels = np.asarray(codes, dtype=float) - (CODES - 1) / 2.0
    samples = levels.size
    if samples < 2 * cycles or cycles < 1:
        raise FigureError("%d samples can't hold %d cycles" % (samples, cycles))
    power = np.abs(np.fft.rfft(levels)) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise FigureError("the record holds no signal at bin %d" % cycles)
    if rest <= 0:
        return float("inf")
    return 10.0 * np.log10(signal / rest)


# ------------------------------------------------------------------------------
# All dies
# ------------------------------------------------------------------------------
def figures(dies, lsb):
    """Worst INL, DNL and SNDR over the dies, the misses and a line a die."""
    worst_inl = worst_dnl = 0.0
    worst_sndr = None
    misses = []
    notes = []
    for die in sorted(dies):
        entry = dies[die]
        start, step, ramp = entry["ramp"]
        levels = transition_levels(start, step, gray_to_binary(ramp))
        inl, dnl = linearity(levels, lsb)
        cycles, sine = entry["sine"]
        sndr = sndr_db(gray_to_binary(sine), cycles)
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
        worst_sndr = sndr if worst_sndr is None else min(worst_sndr, sndr)
        for comparator, missed in enumerate(entry["misses"]):
            if missed not in (0, 1):
                raise FigureError("die %d: miss flag %d of comparator %d" % (die, missed, comparator))
            if missed:
                misses.append((die, comparator))
        notes.append("die %d: inl %.3f, dnl %.3f LSB, sndr %.2f dB, codes %s"
                     % (die, np.max(np.abs(inl)), np.max(np.abs(dnl)), sndr,
                        " ".join(str(code) for code in entry["codes"])))
    return {"inl_lsb": worst_inl, "dnl_lsb": worst_dnl, "sndr_db": worst_sndr,
            "search_misses": len(misses)}, misses, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the adc bench's record")
    parser.add_argument("record")
    parser.add_argument("--lsb-mv", type=float, default=31.25)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.record) as handle:
            dies = read_record(handle.read())
        values, misses, notes = figures(dies, arguments.lsb_mv)
    except (OSError, FigureError) as error:
        print("adc_figures: %s" % error, file=sys.stderr)
        return 1
    for note in notes:
        print("note: " + note)
    for die, comparator in misses:
        print("miss: die %d comparator %d" % (die, comparator))
    print("dies = %d" % len(dies))
    for name in ("inl_lsb", "dnl_lsb", "sndr_db"):
        print("%s = %.3f" % (name, values[name]))
    print("search_misses = %d" % values["search_misses"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
