#!/usr/bin/env python3
# ==============================================================================
# trim_flash.py  flash comparator trim range, steps and coverage
# ==============================================================================
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim_measure import (CODES, LSB, REFERENCE, SIGMA_FILE, TrimError,  # noqa: E402
                          coverage, largest_step, read_figures, read_sigma,
                          read_tap_gain, read_thresholds, signoff_paths, smallest_step,
                          trim_range)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------
PERIOD_NS      = 5.0
FIRST_PERIODS  = 14        # wide search at code 0, reach 256 mV
FIRST_STEP     = 0.128
TRACK_PERIODS  = 9         # tracking search from the previous code, reach 16 mV
TRACK_STEP     = 0.008
LEVELS         = [1, 2, 4, 8, 15]      # levels of the fold run
DEFAULT_SEARCH = [1, 8, 15]
JOBS           = 4
GAIN_NAMES     = ["gain_inner", "gain_middle", "gain_outer"]


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def thresholds_from_output(text):
    """Threshold error in volts at the flash input, for each code."""
    return read_thresholds(text, "th_")


def gains_from_output(text):
    """Folding gain of each level of the fold run for both signs:
    {level: (plus, minus)}."""
    names = ["gain_%s_%d" % (sign, level) for level in LEVELS for sign in ("plus", "minus")]
    values = read_figures(text, names)
    gains = {level: (values["gain_plus_%d" % level], values["gain_minus_%d" % level])
             for level in LEVELS}
    if min(min(pair) for pair in gains.values()) <= 0:
        raise TrimError("a folding gain is not positive")
    return gains


def level_gains(gains, comparator):
    """Gains of both signs at the threshold of a comparator, interpolated
    linearly between the measured levels on either side."""
    levels = sorted(gains)
    if not levels or comparator < levels[0] or comparator > levels[-1]:
        raise TrimError("no folding gain around level %d" % comparator)
    if comparator in gains:
        return gains[comparator]
    upper = min(level for level in levels if level > comparator)
    lower = max(level for level in levels if level < comparator)
    share = (comparator - lower) / (upper - lower)
    return tuple(low + share * (high - low) for low, high in zip(gains[lower], gains[upper]))


# ------------------------------------------------------------------------------
# Range, steps and coverage
# ------------------------------------------------------------------------------
def tap_step():
    """Tap difference per comparator, V at the flash input."""
    return read_tap_gain(os.path.join(ROOT, REFERENCE)) * LSB


def comparator_trim(thresholds):
    """Range, largest step and smallest step in volts at the flash input."""
    return trim_range(thresholds), largest_step(thresholds), smallest_step(thresholds)


def comparator_coverage(comparator, thresholds, pair, sigma_mv):
    """Worst coverage over the gains of both signs at its level, at the ADC
    input, in mV: (S, R_dir, coverage)."""
    worst = None
    for gain in pair:
        at_input = [(comparator * tap_step() + value) / gain for value in thresholds]
        result = coverage(at_input, comparator * LSB, sigma_mv / 1000)
        if worst is None or result[2] < worst[2]:
            worst = result
    return tuple(1000 * value for value in worst)


def trim_figures(thresholds_by_comparator, gains, sigma):
    """Figures at the ADC input, in mV, each comparator through the folding
    gain at its own threshold: range and smallest step through the larger
    gain of the two signs, largest step through the smaller, coverage
    through the worse."""
    if not thresholds_by_comparator:
        raise TrimError("no comparator was searched")
    per_comparator = {}
    for comparator, thresholds in thresholds_by_comparator.items():
        if comparator not in sigma:
            raise TrimError("no offset sigma for comparator %d" % comparator)
        pair = level_gains(gains, comparator)
        if min(pair) <= 0:
            raise TrimError("folding gain of level %d is not positive" % comparator)
        trim, step, least = comparator_trim(thresholds)
        error, reach, margin = comparator_coverage(comparator, thresholds, pair, sigma[comparator])
        per_comparator[comparator] = {
            "range":     1000 * trim / max(pair),
            "step":      1000 * step / min(pair),
            "min_step":  1000 * least / max(pair),
            "mid_error": error,
            "reach":     reach,
            "coverage":  margin,
        }
    figures = {
        "range_mv":    min(value["range"] for value in per_comparator.values()),
        "step_mv":     max(value["step"] for value in per_comparator.values()),
        "min_step_mv": min(value["min_step"] for value in per_comparator.values()),
        "coverage_mv": min(value["coverage"] for value in per_comparator.values()),
    }
    return figures, per_comparator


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
    """Times in ns to 1 ps: four significant digits merged the 100 ps edges
    past 1000 ns into single time points."""
    return " ".join("%.3fn %.6g" % point for point in points)


def search_deck(comparator, header, netlist):
    periods = schedule()
    lines = ["trim_flash search of flash comparator %d" % comparator,
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s" % os.path.join(ROOT, "spice", "flash.spice"),
             ".include %s" % os.path.join(ROOT, REFERENCE),
             "",
             ".param vcm = {vdd/2}",
             "v_vdda   vdda    0 {vdd}",
             "v_vddd   vddd    0 {vdd}",
             "v_phi    phi_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)",
             "r_phi    phi_src phi 50",
             "v_tp     tp      0 {vcm + %d * tap_unit}" % comparator,
             "v_tn     tn      0 {vcm - %d * tap_unit}" % comparator,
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
              "b_fp     fp_src 0 v = {vcm} + (%d * {2 * tap_unit} + v(error)) / 2" % comparator,
              "b_fn     fn_src 0 v = {vcm} - (%d * {2 * tap_unit} + v(error)) / 2" % comparator,
              "r_fp     fp_src fp 50",
              "r_fn     fn_src fn 50",
              "c_fp     fp 0 650f",
              "c_fn     fn 0 650f",
              "",
              "x_slice  fp fn tp tn phi code0 code1 code2 code3 code4 q vdda vddd 0 flash_slice",
              "+        unit_w={flash_unit_w} unit_l={flash_unit_l_%d}" % comparator,
              "+        pair_w={flash_pair_w} pair_l={flash_pair_l_%d}" % comparator,
              "x_load   q 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1",
              "",
              "* solver error moved single thresholds by up to 4 mV at 1e-3",
              ".option reltol=1e-4",
              "",
              ".control",
              "set num_threads=1",
              "save v(error)",
              "tran 50p %.3fn" % (len(periods) * PERIOD_NS + 1.0)]

    # each code read after the update of its last decision
    last = {}
    for index, (code, _) in enumerate(periods):
        last[code] = index
    for code in CODES:
        lines.append("meas tran th_%d find v(error) at=%.3fn" % (code, (last[code] + 1) * PERIOD_NS + 0.95))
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
    """One deck in its own run folder. A .spiceinit there would hide the one
    that signoff gives, with one thread and its compatibility mode."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    deck = os.path.join(run_folder, name + ".sp")
    log = os.path.join(run_folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    # decks include files that name the project root as $ROOT
    environment = dict(os.environ, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=run_folder, env=environment)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError("ngspice failed on %s (exit %d), see %s" % (name, result.returncode, log))
    if re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise TrimError("ngspice reported an error on %s, see %s" % (name, log))
    return result.stdout


def fold_deck(header, netlist):
    path = os.path.join(ROOT, "benches", "trim_flash_fold.sp")
    if not os.path.exists(path):
        raise TrimError("benches/trim_flash_fold.sp is missing, so there are no folding gains")
    return deck_for_signoff(path, header, netlist)


def run_all(decks, folder, jobs):
    """Outputs of the named decks, at most jobs at once; the first failure
    stops the rest."""
    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(run_ngspice, text, name, folder): name for name, text in decks}
        try:
            for done in concurrent.futures.as_completed(running):
                outputs[running[done]] = done.result()
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return outputs


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparators", default=",".join(str(k) for k in DEFAULT_SEARCH))
    parser.add_argument("--gain", type=float, help="one folding gain for every level, for trials without the fold deck")
    parser.add_argument("--jobs", type=int, default=JOBS, help="decks at once, one thread each")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_paths()
        comparators = [int(word) for word in options.comparators.split(",")]
        if any(k < 1 or k > 15 for k in comparators):
            raise TrimError("comparators are numbered 1 to 15")
        if not 1 <= options.jobs <= JOBS:
            raise TrimError("at most %d decks at once" % JOBS)
        sigma = read_sigma(os.path.join(ROOT, SIGMA_FILE))

        # fold run and searches
        decks = [("trim_flash_%d" % k, search_deck(k, header, netlist)) for k in comparators]
        if options.gain is None:
            decks.insert(0, ("trim_flash_fold", fold_deck(header, netlist)))
        outputs = run_all(decks, folder, options.jobs)
        if options.gain is None:
            gains = gains_from_output(outputs["trim_flash_fold"])
        else:
            print("folding gain from the command line, for trials only")
            gains = {level: (options.gain, options.gain) for level in LEVELS}
        thresholds = {}
        for comparator in comparators:
            thresholds[comparator] = thresholds_from_output(outputs["trim_flash_%d" % comparator])
            check_tracking(thresholds[comparator])

        figures, per_comparator = trim_figures(thresholds, gains, sigma)
    except (TrimError, ValueError, OSError) as error:
        print("trim_flash: %s" % error, file=sys.stderr)
        return 1

    # figures
    print("searched comparators: %s" % ", ".join(str(k) for k in comparators))
    for level in LEVELS:
        print("gain_plus_%d = %.4f" % (level, gains[level][0]))
        print("gain_minus_%d = %.4f" % (level, gains[level][1]))
    for name, level in zip(GAIN_NAMES, (1, 8, 15)):
        print("%s = %.4f" % (name, min(gains[level])))
    for comparator in comparators:
        values = per_comparator[comparator]
        for key in ("range", "step", "min_step", "mid_error", "reach", "coverage"):
            print("%s_%d_mv = %.3f" % (key, comparator, values[key]))
    for name in ("range_mv", "step_mv", "min_step_mv", "coverage_mv"):
        print("%s = %.3f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
