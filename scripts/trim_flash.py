#!/usr/bin/env python3
# ==============================================================================
# trim_flash.py  flash comparator trim range and step
# ==============================================================================
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------
PERIOD_NS      = 5.0
CODES          = list(range(32))
MID_CODE       = 16
FIRST_PERIODS  = 14        # wide search at code 0, reach 256 mV
FIRST_STEP     = 0.128
TRACK_PERIODS  = 9         # tracking search from the previous code, reach 16 mV
TRACK_STEP     = 0.008
DEFAULT_SEARCH = [1, 8, 15]
GAIN_NAMES     = ["gain_inner", "gain_middle", "gain_outer"]
NUMBER         = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def read_figures(text, names):
    """Values printed as 'name = number'; every name must be there exactly."""
    values = {}
    for name in names:
        match = re.search(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
        if match is None:
            raise TrimError("no value printed for %s" % name)
        word = match.group(1)
        if not re.fullmatch(NUMBER, word):
            raise TrimError("garbled value for %s: %r" % (name, word))
        value = float(word)
        if not math.isfinite(value):
            raise TrimError("value for %s is not finite" % name)
        values[name] = value
    return values


def thresholds_from_output(text):
    """Threshold error in volts at the flash input, for each code."""
    names = ["th_%d" % code for code in CODES]
    values = read_figures(text, names)
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Range and step
# ------------------------------------------------------------------------------
def comparator_trim(thresholds):
    """Range and step in volts at the flash input. A higher code lowers the
    threshold, so a trim that runs the other way gives a negative range."""
    if len(thresholds) != len(CODES):
        raise TrimError("expected %d thresholds, got %d" % (len(CODES), len(thresholds)))
    down = thresholds[0] - thresholds[MID_CODE]
    up = thresholds[MID_CODE] - thresholds[-1]
    steps = [abs(thresholds[code + 1] - thresholds[code]) for code in CODES[:-1]]
    return min(down, up), max(steps)


def trim_figures(thresholds_by_comparator, gains):
    """Worst range and step at the ADC input, in mV. The range is divided by
    the largest folding gain and the step by the smallest."""
    if not thresholds_by_comparator:
        raise TrimError("no comparator was searched")
    if len(gains) != 3 or min(gains) <= 0:
        raise TrimError("three positive folding gains are needed, got %r" % (gains,))
    largest, smallest = max(gains), min(gains)
    per_comparator = {}
    for comparator, thresholds in thresholds_by_comparator.items():
        trim_range, step = comparator_trim(thresholds)
        per_comparator[comparator] = (1000 * trim_range / largest, 1000 * step / smallest)
    range_mv = min(value[0] for value in per_comparator.values())
    step_mv = max(value[1] for value in per_comparator.values())
    return range_mv, step_mv, per_comparator


def check_tracking(thresholds):
    """A tracking search that ran out of reach has lost its threshold."""
    first_reach = 2 * FIRST_STEP * (1 - 0.5 ** FIRST_PERIODS)
    track_reach = 2 * TRACK_STEP * (1 - 0.5 ** TRACK_PERIODS)
    if abs(thresholds[0]) > 0.98 * first_reach:
        raise TrimError("code 0 threshold %.1f mV at the edge of the search" % (1000 * thresholds[0]))
    for code in CODES[1:]:
        if abs(thresholds[code] - thresholds[code - 1]) > 0.98 * track_reach:
            raise TrimError("search lost the threshold at code %d" % code)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def schedule():
    """(code, step) of every period."""
    periods = []
    for index, code in enumerate(CODES):
        count, first = (FIRST_PERIODS, FIRST_STEP) if index == 0 else (TRACK_PERIODS, TRACK_STEP)
        periods += [(code, first / 2 ** n) for n in range(count)]
    return periods


def pwl(points):
    return " ".join("%.4gn %.6g" % point for point in points)


def search_deck(comparator, header, netlist):
    periods = schedule()
    lines = ["trim_flash search of flash comparator %d" % comparator,
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s" % os.path.join(ROOT, "spice", "flash.spice"),
             "",
             ".param vcm = {vdd/2}",
             "v_vdda   vdda    0 {vdd}",
             "v_vddd   vddd    0 {vdd}",
             "v_phi    phi_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)",
             "r_phi    phi_src phi 50",
             "v_tp     tp      0 {vcm + %d * 12.5m}" % comparator,
             "v_tn     tn      0 {vcm - %d * 12.5m}" % comparator,
             ""]

    # code lines, changed early in reset
    for bit in range(5):
        level = (periods[0][0] >> bit) & 1
        points = [(0, level)]
        for index, (code, _) in enumerate(periods):
            new = (code >> bit) & 1
            if new != level:
                start = index * PERIOD_NS + 0.2
                points += [(start, level), (start + 0.1, new)]
                level = new
        lines.append("v_code%d  code%d_n 0 pwl(%s)" % (bit, bit, pwl(points)))
        lines.append("b_code%d  code%d   0 v = {vdd} * v(code%d_n)" % (bit, bit, bit))

    # search loop, stepped in reset
    points = [(0, periods[0][1])]
    for index, (_, step) in enumerate(periods[1:], start=1):
        start = index * PERIOD_NS + 3.0
        points += [(start, periods[index - 1][1]), (start + 0.1, step)]
    lines += ["",
              "v_window window 0 pulse(0 1 3.8n 100p 100p 1.9n 5n)",
              "v_step   step   0 pwl(%s)" % pwl(points),
              "b_search error 0 i = 1p * v(window) * v(step) / 2n * (v(q) > {vdd/2} ? 1 : -1)",
              "c_search error 0 1p",
              "r_search error 0 1t",
              "b_fp     fp_src 0 v = {vcm} + (%d * 25m + v(error)) / 2" % comparator,
              "b_fn     fn_src 0 v = {vcm} - (%d * 25m + v(error)) / 2" % comparator,
              "r_fp     fp_src fp 50",
              "r_fn     fn_src fn 50",
              "c_fp     fp 0 650f",
              "c_fn     fn 0 650f",
              "",
              "x_slice  fp fn tp tn phi code0 code1 code2 code3 code4 q vdda vddd 0 flash_slice",
              "+        unit_w={flash_unit_w} unit_l={flash_unit_l_%d}" % comparator,
              "x_load   q 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1",
              "",
              ".control",
              "save v(error)",
              "tran 50p %.4gn" % (len(periods) * PERIOD_NS + 1.0)]

    # each code read after the update of its last decision
    last = {}
    for index, (code, _) in enumerate(periods):
        last[code] = index
    for code in CODES:
        lines.append("meas tran th_%d find v(error) at=%.4gn" % (code, (last[code] + 1) * PERIOD_NS + 0.95))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_for_signoff(path, header, netlist):
    """A signoff deck made runnable: its title, then the header and the cell
    netlist, then its own lines less any model or cell netlist it loads."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".lib") or (word.startswith(".include") and "$root" not in word):
            continue
        kept.append(line.replace("$ROOT", ROOT))
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % netlist] + kept) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def run_ngspice(deck_text, name, folder):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError("ngspice failed on %s (exit %d), see %s" % (name, result.returncode, log))
    if re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise TrimError("ngspice reported an error on %s, see %s" % (name, log))
    return result.stdout


def folding_gains(options, header, netlist, folder):
    if options.gains:
        values = [float(word) for word in options.gains.split(",")]
        print("folding gains from the command line, for trials only")
        return values
    fold_deck = os.path.join(ROOT, "benches", "trim_flash_fold.sp")
    if not os.path.exists(fold_deck):
        raise TrimError("benches/trim_flash_fold.sp is missing, so there are no folding gains")
    output = run_ngspice(deck_for_signoff(fold_deck, header, netlist), "trim_flash_fold", folder)
    values = read_figures(output, GAIN_NAMES)
    return [values[name] for name in GAIN_NAMES]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparators", default=",".join(str(k) for k in DEFAULT_SEARCH))
    parser.add_argument("--gains", help="inner,middle,outer gains, for trials without the fold deck")
    options = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print("trim_flash: %s is not set" % missing, file=sys.stderr)
        return 1
    try:
        comparators = [int(word) for word in options.comparators.split(",")]
        if any(k < 1 or k > 15 for k in comparators):
            raise TrimError("comparators are numbered 1 to 15")
        gains = folding_gains(options, header, netlist, folder)

        # searches
        thresholds = {}
        for comparator in comparators:
            output = run_ngspice(search_deck(comparator, header, netlist), "trim_flash_%d" % comparator, folder)
            thresholds[comparator] = thresholds_from_output(output)
            check_tracking(thresholds[comparator])

        range_mv, step_mv, per_comparator = trim_figures(thresholds, gains)
    except (TrimError, ValueError, OSError) as error:
        print("trim_flash: %s" % error, file=sys.stderr)
        return 1

    # figures
    print("searched comparators: %s" % ", ".join(str(k) for k in comparators))
    for name, value in zip(GAIN_NAMES, gains):
        print("%s = %.4f" % (name, value))
    for comparator in comparators:
        trim_range, step = per_comparator[comparator]
        print("range_%d_mv = %.3f" % (comparator, trim_range))
        print("step_%d_mv = %.3f" % (comparator, step))
    print("range_mv = %.3f" % range_mv)
    print("step_mv = %.3f" % step_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
