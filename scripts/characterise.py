#!/usr/bin/env python3
# ==============================================================================
# characterise.py  core model parameters at one corner
# ==============================================================================
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_flash  # noqa: E402
import trim_sign  # noqa: E402
from trim_measure import (CODES, LSB, MID_CODE, REFERENCE,  # noqa: E402
                          SIGMA_FILE, TrimError, read_figures, read_sigma,
                          read_tap_gain, signoff_paths)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
JOBS              = 3
LSB_MV            = 1000 * LSB
PERIOD_NS         = 5.0
HALF_PERIOD_NS    = 2.5
# switch aperture at tt, fitted on a sine (KISFAD architecture, Section 3)
APERTURE_NS       = 0.19
FOLD_MODEL        = os.path.join("benches", "fold_model.sp")
NOISE             = os.path.join("benches", "noise.sp")
FLASH             = list(range(1, 16))
COMPARATORS       = [0] + FLASH
SIGNS             = {"plus": 1, "minus": -1}
OTHER             = {"plus": "minus", "minus": "plus"}
FOLD_PERIODS      = 4 * len(trim_flash.LEVELS)    # two periods of each level and sign
CASES             = ["lead", "held", "step", "full_other", "residue", "full_same", "residue_same"]
# bounds outside which a reading is a broken deck, not a circuit
RESIDUE_LIMIT     = 0.5
FEEDTHROUGH_LIMIT = 0.2
LEVEL_TOLERANCE   = 0.01      # share of an LSB
PARTS             = [("fold_model", "fold_model"), ("fold_run", "trim_flash_fold"),
                     ("flash", "trim_flash_"), ("sign", "trim_sign_"), ("noise", "noise")]


# ------------------------------------------------------------------------------
# Residue and feedthrough
# ------------------------------------------------------------------------------
def fold_model_readings(text):
    """Readings of the fold_model deck in volts and seconds, with its step
    cases checked: sample and decision in one period, and a step from the
    sample's own sign to the far full scale."""
    names = ["fold_%s_%s" % (case, sign) for sign in SIGNS for case in CASES]
    for sign in SIGNS:
        names += ["%s_step_%s" % (kind, sign)
                  for kind in ("input_sample", "input_flash", "time_sample", "time_flash")]
        names.append("input_full_other_%s" % sign)
    names += ["t_tr_ns", "t_d_ns"]
    values = read_figures(text, names)

    for sign, polarity in SIGNS.items():
        gap = values["time_flash_step_%s" % sign] - values["time_sample_step_%s" % sign]
        if not 0 < gap < PERIOD_NS * 1e-9:
            raise TrimError("step case %s: sample and decision %.2f ns apart, not in one period"
                            % (sign, gap * 1e9))
        sample = values["input_sample_step_%s" % sign]
        flash = values["input_flash_step_%s" % sign]
        if not (polarity * sample > 0 and polarity * flash < 0):
            raise TrimError("step case %s: input %.4f V at the sample and %.4f V at the decision"
                            % (sign, sample, flash))
        if not polarity * values["input_full_other_%s" % sign] < 0:
            raise TrimError("the full-scale sample ahead of the %s residue has the wrong sign" % sign)
    for name in ("t_tr_ns", "t_d_ns"):
        if not 0 < values[name] < PERIOD_NS:
            raise TrimError("%s = %g lies outside the period" % (name, values[name]))
    return values


def residue_share(lead, held, full, residue):
    """Share of the previous flash input's departure that remains at the
    decision: held follows lead and residue follows full, both samples of
    one value."""
    if not full - lead > 0.1:
        raise TrimError("full-scale reading %.1f mV too near the reading of the first period, %.1f mV"
                        % (1000 * full, 1000 * lead))
    return (residue - held) / (full - lead)


def solve_fold_model(values):
    """Per sign: residue, residue after a sample of the same sign,
    feedthrough, and the held folding transfer at 1 LSB and at full scale
    (V), from the readings of fold_model_readings."""
    result = {}
    for sign, polarity in SIGNS.items():
        def read(case):
            return values["fold_%s_%s" % (case, sign)]
        lead, held = read("lead"), read("held")
        residue = residue_share(lead, held, read("full_other"), read("residue"))
        same = residue_share(lead, held, read("full_same"), read("residue_same"))
        if not abs(residue) < RESIDUE_LIMIT:
            raise TrimError("residue %s %.3f out of bounds" % (sign, residue))

        # (1 - rho) F, the part of each held reading that is the sample's own
        settled = held - residue * lead
        change = polarity * (values["input_flash_step_%s" % sign] - values["input_sample_step_%s" % sign])
        feedthrough = (read("step") - settled - residue * held) / change
        if not abs(feedthrough) < FEEDTHROUGH_LIMIT:
            raise TrimError("feedthrough %s %.4f out of bounds" % (sign, feedthrough))
        result[sign] = {"residue": residue, "residue_same": same, "feedthrough": feedthrough,
                        "fold_lsb": settled / (1 - residue)}

    # full scale of each sign, read ahead of the other sign's residue case
    for sign in SIGNS:
        other = OTHER[sign]
        residue = result[sign]["residue"]
        full = values["fold_full_other_%s" % other]
        before = values["fold_step_%s" % other]
        result[sign]["fold_full"] = (full - residue * before) / (1 - residue)
        result[sign]["input_full"] = abs(values["input_full_other_%s" % other])

    for sign in SIGNS:
        if not (result[sign]["fold_lsb"] > 0 and result[sign]["fold_full"] > 0):
            raise TrimError("folding transfer of sign %s is not positive" % sign)
    return result


# ------------------------------------------------------------------------------
# Folding transfer from the fold run of trim_flash
# ------------------------------------------------------------------------------
def period_names(period):
    return ["model_%s_%d" % (kind, period)
            for kind in ("fold", "sample", "flash", "sample_time", "flash_time")]


def fold_run_deck(header, netlist):
    """trim_flash's fold deck with every period read: the flash input, the
    input at the sample and at the decision, and both times."""
    lines = trim_flash.fold_deck(header, netlist).rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise TrimError("the fold deck does not end with .end")
    extra = ["", "* every period, for the core model", ".save v(level) v(trk)"]
    for period in range(1, FOLD_PERIODS + 1):
        fold, sample, flash, sample_time, flash_time = period_names(period)
        extra += [
            ".meas tran %s find par('v(fp)-v(fn)') when v(phi_f)=v(half) rise=%d" % (fold, period),
            ".meas tran %s find v(level) when v(trk)=v(half) fall=%d" % (sample, period),
            ".meas tran %s find v(level) when v(phi_f)=v(half) rise=%d" % (flash, period),
            ".meas tran %s when v(trk)=v(half) fall=%d" % (sample_time, period),
            ".meas tran %s when v(phi_f)=v(half) rise=%d" % (flash_time, period)]
    return "\n".join(lines[:-1] + extra + [".end"]) + "\n"


def fold_run_periods(text, count=FOLD_PERIODS):
    """(flash input, input at the sample, input at the decision) of every
    period in volts; each sample must come after the previous decision and
    before its own."""
    names = [name for period in range(1, count + 1) for name in period_names(period)]
    values = read_figures(text, names)
    periods, last_decision = [], -math.inf
    for period in range(1, count + 1):
        fold, sample, flash, sample_time, flash_time = period_names(period)
        if not last_decision < values[sample_time] < values[flash_time]:
            raise TrimError("period %d: sample and decision out of order" % period)
        last_decision = values[flash_time]
        periods.append((values[fold], values[sample], values[flash]))
    return periods


def sample_level(sample):
    """Sign name and level in LSB of a sample that lies on a level."""
    level = abs(sample) / LSB
    nearest = round(level)
    if nearest < 1 or abs(level - nearest) > LEVEL_TOLERANCE:
        raise TrimError("sample %.5f V is not on a level" % sample)
    return ("plus" if sample > 0 else "minus"), nearest


def held_fold(periods, solved):
    """Folding transfer in V with the input held, of each (sign, level): the
    model's equation solved for F on every period after the first. Returns
    the estimates from periods that follow a sample of their own value, and
    from those that follow another."""
    own, other = {}, {}
    for index in range(1, len(periods)):
        reading, sample, flash = periods[index]
        sign, level = sample_level(sample)
        residue = solved[sign]["residue"]
        feedthrough = solved[sign]["feedthrough"]
        value = (reading - residue * periods[index - 1][0]
                 - feedthrough * SIGNS[sign] * (flash - sample)) / (1 - residue)
        follows_own = abs(periods[index - 1][1] - sample) < LEVEL_TOLERANCE * LSB
        (own if follows_own else other).setdefault((sign, level), []).append(value)
    return own, other


def fold_points(own, solved, levels=trim_flash.LEVELS):
    """Points (u, F) in mV of each sign, ascending: the fold run's levels,
    with 1 LSB and full scale from the fold_model deck. The fold run reads
    +1 LSB one period after the operating point, before the flash input has
    settled: 0.6 mV above fold_model's later reading at tt."""
    points = {}
    for sign in SIGNS:
        found = sorted(level for (key, level) in own if key == sign)
        missing = [level for level in levels if level not in found]
        if missing:
            raise TrimError("no held reading of sign %s at level %s" % (sign, ", ".join(map(str, missing))))
        table = {level * LSB_MV: 1000 * sum(own[(sign, level)]) / len(own[(sign, level)])
                 for level in found}
        table[LSB_MV] = 1000 * solved[sign]["fold_lsb"]
        full = 1000 * solved[sign]["input_full"]
        if full <= max(table):
            raise TrimError("the full-scale point %.2f mV is not above the last level" % full)
        table[full] = 1000 * solved[sign]["fold_full"]
        points[sign] = sorted(table.items())
    return points


def fold_spread(own, other, solved):
    """Largest difference in V between the estimates of one (sign, level),
    fold_model's 1 LSB reading included."""
    spread = 0.0
    for (sign, level), values in own.items():
        every = values + other.get((sign, level), [])
        if level == 1:
            every.append(solved[sign]["fold_lsb"])
        spread = max(spread, max(every) - min(every))
    return spread


def fold_at(points, u):
    """Folding transfer at u, piecewise linear through (0, 0) and the points."""
    table = [(0.0, 0.0)] + list(points)
    for (u0, f0), (u1, f1) in zip(table, table[1:]):
        if u0 <= u <= u1 and u1 > u0:
            return f0 + (f1 - f0) * (u - u0) / (u1 - u0)
    raise TrimError("no folding point around %g" % u)


# ------------------------------------------------------------------------------
# Thresholds, noise and offset sigma
# ------------------------------------------------------------------------------
def flash_thresholds(errors, tap):
    """Absolute thresholds in mV at the flash input of each comparator: the
    tap difference k * tap (V) plus the search's error at each code (V)."""
    thresholds = {}
    for comparator, values in errors.items():
        if len(values) != len(CODES):
            raise TrimError("comparator %d: %d thresholds" % (comparator, len(values)))
        thresholds[comparator] = [1000 * (comparator * tap + value) for value in values]
    return thresholds


def mid_errors(thresholds, points):
    """Mid-code threshold of each comparator at the ADC input less its ideal
    level, mV: the sign comparator's as it is, each flash comparator's through
    g = F(k LSB) / (k LSB) of the sign that gives the larger error."""
    errors = {0: thresholds[0][MID_CODE]}
    for comparator in FLASH:
        level = comparator * LSB_MV
        worst = None
        for sign in SIGNS:
            gain = fold_at(points[sign], level) / level
            error = thresholds[comparator][MID_CODE] / gain - level
            if worst is None or abs(error) > abs(worst):
                worst = error
        errors[comparator] = worst
    return errors


def input_noise(deck_mv, tap_gain, points):
    """Decision noise at the ADC input, mV: the noise deck refers comparator 1
    through the tap gain, the model through the smaller folding gain at 1 LSB."""
    if not (math.isfinite(deck_mv) and deck_mv > 0):
        raise TrimError("noise %r is not a positive figure" % (deck_mv,))
    gain = min(fold_at(points[sign], LSB_MV) / LSB_MV for sign in SIGNS)
    return deck_mv * tap_gain / gain


def sigma_runs(path):
    """Runs named in the offset sigma file, each with its comparators."""
    runs = {}
    with open(path) as handle:
        rows = [line.rstrip("\n").split("\t") for line in handle
                if line.strip() and not line.startswith("#")]
    for row in rows[1:]:
        if len(row) != 3:
            raise TrimError("%s: garbled row %r" % (path, "\t".join(row)))
        runs.setdefault(row[2], []).append(int(row[0]))
    return runs


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def decimal(value, places):
    """Plain decimal, no exponent; -0 printed as 0."""
    if not math.isfinite(value):
        raise TrimError("value %r is not finite" % (value,))
    text = "%.*f" % (places, value)
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def parameter_text(model, name, note):
    """The parameter file: banner, generated-file note, then one item a line."""
    for key in ("corner", "t_sample_ns", "t_flash_ns", "fold", "residue", "feedthrough",
                "thresholds", "noise_mv", "sigma", "sigma_runs"):
        if key not in model:
            raise TrimError("no %s for the parameter file" % key)
    if not re.fullmatch(r"\w+", model["corner"]):
        raise TrimError("corner name %r" % model["corner"])
    if sorted(model["thresholds"]) != COMPARATORS or sorted(model["sigma"]) != COMPARATORS:
        raise TrimError("thresholds and sigma need comparators 0 to 15")
    levels = {sign: [u for u, _ in model["fold"][sign]] for sign in SIGNS}
    for sign in SIGNS:
        if levels[sign] != sorted(set(levels[sign])):
            raise TrimError("fold_%s levels not ascending" % sign)
        for level in trim_flash.LEVELS:
            if not any(abs(u - level * LSB_MV) < 1e-6 for u in levels[sign]):
                raise TrimError("fold_%s has no point at %d LSB" % (sign, level))

    rule = "# " + "=" * 78
    lines = [rule, "# %s  core model parameters at one corner" % name, rule]
    lines += ["# " + line for line in note]
    lines += ["",
              "%-18s %s" % ("corner", model["corner"]),
              "%-18s %s" % ("lsb_mv", decimal(LSB_MV, 2)),
              "%-18s %s" % ("t_sample_ns", decimal(model["t_sample_ns"], 3)),
              "%-18s %s" % ("t_flash_ns", decimal(model["t_flash_ns"], 3)),
              "",
              "# folding transfer: u mV at the ADC input, f mV at the flash input"]
    for sign in SIGNS:
        for u, f in model["fold"][sign]:
            lines.append("%-18s %-10s %s" % ("fold_" + sign, decimal(u, 4), decimal(f, 4)))
    lines += ["", "# residue and feedthrough"]
    for sign in SIGNS:
        lines.append("%-18s %s" % ("residue_" + sign, decimal(model["residue"][sign], 5)))
    for sign in SIGNS:
        lines.append("%-18s %s" % ("feedthrough_" + sign, decimal(model["feedthrough"][sign], 6)))

    lines += ["", "# thresholds at codes 0 to 31: sign comparator at the ADC input, flash at its input, mV"]
    for comparator in COMPARATORS:
        values = model["thresholds"][comparator]
        if len(values) != len(CODES):
            raise TrimError("comparator %d: %d thresholds" % (comparator, len(values)))
        lines.append("%-18s %-3d %s" % ("threshold", comparator, " ".join(decimal(v, 4) for v in values)))

    lines += ["", "# decision noise, an estimate from .noise",
              "%-18s %s" % ("noise_mv", decimal(model["noise_mv"], 4)), ""]
    for run, comparators in model["sigma_runs"].items():
        lines.append("# offset sigma of comparators %s: %s"
                     % (", ".join(map(str, comparators)), run))
    for comparator in COMPARATORS:
        lines.append("%-18s %-3d %s" % ("sigma", comparator, decimal(model["sigma"][comparator], 2)))
    return "\n".join(lines) + "\n"


def commit_note():
    """Short commit of the project, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if status.strip() else "")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(text, name, folder):
    """One deck through trim_flash's runner, and the CPU seconds it took."""
    before = children_seconds()
    output = trim_flash.run_ngspice(text, name, folder)
    return output, children_seconds() - before


def run_timed(decks, folder, jobs):
    """Outputs and CPU seconds of the named decks, at most jobs at once; the
    first failure stops the rest. Each deck runs from a worker process of its
    own, since the CPU time of children started from threads of one process
    can't be told apart."""
    outputs, seconds = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(timed_run, text, name, folder): name for name, text in decks}
        try:
            for done in concurrent.futures.as_completed(running):
                outputs[running[done]], seconds[running[done]] = done.result()
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return outputs, seconds


def part_minutes(seconds):
    """CPU minutes of each part's runs."""
    minutes = {}
    for part, prefix in PARTS:
        names = [name for name in seconds if name == prefix or
                 (prefix.endswith("_") and name.startswith(prefix) and name[len(prefix):].isdigit())]
        if not names:
            raise TrimError("no run of part %s" % part)
        minutes[part] = sum(seconds[name] for name in names) / 60
    return minutes


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=JOBS, help="decks at once, one thread each")
    parser.add_argument("--out", help="parameter file (default: parameters_CORNER.txt in $SIGNOFF_DIR)")
    parser.add_argument("--run", default="python3 scripts/characterise.py",
                        help="the command to name in the file's note")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_paths()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise TrimError("SIGNOFF_CORNER is not set")
        if options.jobs < 1:
            raise TrimError("at least one deck at once")
        sigma = read_sigma(os.path.join(ROOT, SIGMA_FILE))
        runs = sigma_runs(os.path.join(ROOT, SIGMA_FILE))
        tap_gain = read_tap_gain(os.path.join(ROOT, REFERENCE))

        # decks, the short noise deck first and then the longest
        sign_template = trim_flash.deck_for_signoff(os.path.join(ROOT, trim_sign.DECK), header, netlist)
        parts = trim_sign.shares()
        decks = [("noise", trim_flash.deck_for_signoff(os.path.join(ROOT, NOISE), header, netlist)),
                 ("trim_flash_fold", fold_run_deck(header, netlist)),
                 ("fold_model", trim_flash.deck_for_signoff(os.path.join(ROOT, FOLD_MODEL), header, netlist))]
        decks += [("trim_sign_%d" % index,
                   trim_sign.share_deck(sign_template, trim_sign.searched(parts, index), codes))
                  for index, codes in enumerate(parts)]
        decks += [("trim_flash_%d" % k, trim_flash.search_deck(k, header, netlist)) for k in FLASH]
        outputs, seconds = run_timed(decks, folder, options.jobs)

        # fold
        values = fold_model_readings(outputs["fold_model"])
        solved = solve_fold_model(values)
        own, other = held_fold(fold_run_periods(outputs["trim_flash_fold"]), solved)
        points = fold_points(own, solved)

        # thresholds
        errors = {}
        for k in FLASH:
            errors[k] = trim_flash.thresholds_from_output(outputs["trim_flash_%d" % k])
            trim_flash.check_tracking(errors[k])
        thresholds = flash_thresholds(errors, tap_gain * LSB)
        thresholds[0] = [1000 * value for value in trim_sign.joined_output(outputs, parts)]
        mid = mid_errors(thresholds, points)

        # noise
        deck_noise = read_figures(outputs["noise"], ["noise_mv"])["noise_mv"]
        noise = input_noise(deck_noise, tap_gain, points)

        model = {"corner": corner,
                 "t_sample_ns": values["t_tr_ns"] + APERTURE_NS,
                 "t_flash_ns": HALF_PERIOD_NS + values["t_d_ns"],
                 "fold": points,
                 "residue": {sign: solved[sign]["residue"] for sign in SIGNS},
                 "feedthrough": {sign: solved[sign]["feedthrough"] for sign in SIGNS},
                 "thresholds": thresholds,
                 "noise_mv": noise,
                 "sigma": sigma,
                 "sigma_runs": runs}
        name = "parameters_%s.txt" % corner
        note = ["Generated by scripts/characterise.py; do not edit.",
                "Run: %s --corner %s" % (options.run, corner),
                "Commit: %s" % commit_note()]
        text = parameter_text(model, name, note)
        minutes = part_minutes(seconds)
        out = options.out or os.path.join(folder, name)
        with open(out, "w") as handle:
            handle.write(text)
    except (TrimError, ValueError, OSError) as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1

    # figures
    print("parameter file: %s" % out)
    print("t_tr_ns = %.4f" % values["t_tr_ns"])
    print("t_d_ns = %.4f" % values["t_d_ns"])
    print("t_sample_ns = %.4f" % model["t_sample_ns"])
    print("t_flash_ns = %.4f" % model["t_flash_ns"])
    for sign in SIGNS:
        for u, f in points[sign]:
            print("gain_%s_%s = %.4f" % (sign, decimal(u / LSB_MV, 0), f / u))
    for sign in SIGNS:
        print("fold_lsb_%s_mv = %.4f" % (sign, 1000 * solved[sign]["fold_lsb"]))
        print("residue_%s = %.5f" % (sign, solved[sign]["residue"]))
        print("residue_same_%s = %.5f" % (sign, solved[sign]["residue_same"]))
        print("feedthrough_%s = %.6f" % (sign, solved[sign]["feedthrough"]))
    print("fold_spread_mv = %.4f" % (1000 * fold_spread(own, other, solved)))
    for comparator in COMPARATORS:
        print("mid_error_%d_mv = %.3f" % (comparator, mid[comparator]))
    print("mid_error_mv = %.3f" % max(mid.values(), key=abs))
    print("noise_deck_mv = %.4f" % deck_noise)
    print("noise_mv = %.4f" % noise)
    for part, value in minutes.items():
        print("cpu_%s_minutes = %.2f" % (part, value))
    print("cpu_minutes = %.2f" % sum(minutes.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
