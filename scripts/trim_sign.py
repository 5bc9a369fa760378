#!/usr/bin/env python3
# ==============================================================================
# trim_sign.py  sign comparator trim in parallel shares of codes
# ==============================================================================
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim_flash import deck_for_signoff, run_all  # noqa: E402
from trim_measure import (CODES, MID_CODE, SIGMA_FILE, TrimError,  # noqa: E402
                          read_figures, read_sigma, signoff_paths)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim_sign_post  # noqa: E402

DECK = os.path.join("benches", "trim_sign.sp")

# ------------------------------------------------------------------------------
# Search settings, as in the serial deck
# ------------------------------------------------------------------------------
PERIOD_NS     = 5.0
FIRST_STEPS   = [0.0] + [0.128 / 2 ** n for n in range(12)]   # wide search, reach 256 mV
TRACK_STEPS   = [0.008 / 2 ** n for n in range(8)]            # from the last code, reach 16 mV
CHANGE_NS     = 0.30      # step and code lines change this long before a period ends
EDGE_NS       = 0.05
SHARES        = 4
LEAD_CODES    = 2         # codes searched ahead of a later share, not read
JOBS          = 4
# serial deck statements that the shares write again
SEARCH_NAMES  = {"vstep", "vst0", "vst1", "vst2", "vst3", "vst4", ".tran", ".meas", ".end"}


# ------------------------------------------------------------------------------
# Schedule of one share
# ------------------------------------------------------------------------------
def shares(count=SHARES):
    """Consecutive codes of each share, as even as the count allows."""
    if not 1 <= count <= len(CODES):
        raise TrimError("shares must number 1 to %d" % len(CODES))
    size, extra = divmod(len(CODES), count)
    result, start = [], 0
    for index in range(count):
        length = size + (1 if index < extra else 0)
        result.append(CODES[start:start + length])
        start += length
    return result


def searched(parts, index):
    """Codes one share's deck searches: after the first share, the previous
    share's last LEAD_CODES codes lead, so that each reported code is tracked
    from its neighbour as in the serial deck. At ff_hot the code that follows
    a wide search read up to 1.5 mV from its tracked threshold."""
    before = [code for codes in parts[:index] for code in codes]
    lead = before[-LEAD_CODES:] if index > 0 else []
    return lead + list(parts[index])


def schedule(codes):
    """(code, step in V) of every period: a wide search at the first code,
    then a tracking search at each later one."""
    periods = []
    for index, code in enumerate(codes):
        steps = FIRST_STEPS if index == 0 else TRACK_STEPS
        periods += [(code, step) for step in steps]
    return periods


def read_times(codes):
    """Time in ns at which each code's threshold is read: the end of its
    last period, after the code lines have moved on."""
    periods = schedule(codes)
    ends = {}
    for index, (code, _) in enumerate(periods):
        ends[code] = (index + 1) * PERIOD_NS
    return [ends[code] for code in codes]


def number(value):
    return ("%.6g" % value).replace("e-0", "e-")


def step_source(codes):
    periods = schedule(codes)
    points = ["0 %sm" % number(1000 * periods[0][1])]
    for index in range(1, len(periods)):
        end = index * PERIOD_NS
        points.append("%.2fn %sm" % (end - CHANGE_NS, number(1000 * periods[index - 1][1])))
        points.append("%.2fn %sm" % (end - CHANGE_NS + EDGE_NS, number(1000 * periods[index][1])))
    return "vstep  step  0  pwl(\n+ " + "\n+ ".join(
        "  ".join(points[n:n + 4]) for n in range(0, len(points), 4)) + ")"


def code_sources(codes):
    """The five code lines, each from 100 ohm as in the serial deck."""
    ends = read_times(codes)
    lines = []
    for bit in range(5):
        level = (codes[0] >> bit) & 1
        points = ["0 %s" % ("{hi}" if level else "0")]
        for end, code in zip(ends[:-1], codes[1:]):
            new = (code >> bit) & 1
            if new != level:
                old_value, new_value = ("{hi}" if level else "0"), ("{hi}" if new else "0")
                points.append("%.2fn %s  %.2fn %s" % (end - CHANGE_NS, old_value,
                                                      end - CHANGE_NS + EDGE_NS, new_value))
                level = new
        if len(points) == 1:
            lines.append("vst%d  st%d_source  0  %s" % (bit, bit, points[0].split()[1]))
        else:
            lines.append("vst%d  st%d_source  0  pwl(\n+ %s)" % (bit, bit, "  ".join(points)))
        lines.append("rst%d  st%d_source  st%d  100" % (bit, bit, bit))
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def statements(text):
    """Lines of a deck grouped with their continuation lines."""
    grouped = []
    for line in text.splitlines():
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def circuit(text):
    """The serial deck less its search schedule, code lines and figures."""
    kept = []
    for group in statements(text):
        words = group[0].split()
        name = words[0].lower() if words else ""
        if name in SEARCH_NAMES or re.fullmatch(r"rst[0-4]", name):
            continue
        kept += group
    return kept


def share_deck(template, codes, reported=None):
    """The serial deck's circuit with the schedule of one share of codes;
    thresholds are read of the reported codes (all by default)."""
    reported = list(codes) if reported is None else list(reported)
    if not set(reported) <= set(codes):
        raise TrimError("reported codes outside the share")
    lines = circuit(template)
    if not lines or not lines[0].startswith("*"):
        raise TrimError("%s: no title line" % DECK)
    lines[0] = "* trim_sign share, codes %d to %d" % (codes[0], codes[-1])
    lines += ["", step_source(codes)] + code_sources(codes)
    lines += ["", ".control", "set num_threads=1",
              "tran 100p %.1fn" % (read_times(codes)[-1] + 1.0)]
    for code, time in zip(codes, read_times(codes)):
        if code in reported:
            lines.append("meas tran threshold_%d find v(level) at=%.1fn" % (code, time))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def share_thresholds(text, codes):
    names = ["threshold_%d" % code for code in codes]
    values = read_figures(text, names)
    return [values[name] for name in names]


def check_tracking(thresholds, parts):
    """A search that ran out of reach has lost its threshold."""
    first_reach = sum(FIRST_STEPS)
    track_reach = sum(TRACK_STEPS)
    first = parts[0][0]
    if abs(thresholds[first]) > 0.98 * first_reach:
        raise TrimError("code %d threshold %.1f mV at the edge of the search"
                        % (first, 1000 * thresholds[first]))
    # later shares track their first code from the previous share's last
    for codes in parts:
        for code in codes:
            if code == first:
                continue
            if abs(thresholds[code] - thresholds[code - 1]) > 0.98 * track_reach:
                raise TrimError("search lost the threshold at code %d" % code)


def deck_figures(thresholds):
    """Range and largest step in mV, as the serial deck measures them."""
    if len(thresholds) != len(CODES):
        raise TrimError("expected %d thresholds, got %d" % (len(CODES), len(thresholds)))
    low = abs(thresholds[0] - thresholds[MID_CODE]) * 1000
    high = abs(thresholds[-1] - thresholds[MID_CODE]) * 1000
    step = max(abs(thresholds[code + 1] - thresholds[code]) for code in CODES[:-1]) * 1000
    return {"range_low": low, "range_high": high, "range_mv": min(low, high), "step_mv": step}


def joined_output(outputs, parts):
    """Thresholds of every code, in code order, from the shares' outputs."""
    thresholds = {}
    for index, codes in enumerate(parts):
        name = "trim_sign_%d" % index
        if name not in outputs:
            raise TrimError("no output of %s" % name)
        for code, value in zip(codes, share_thresholds(outputs[name], codes)):
            if code in thresholds:
                raise TrimError("code %d searched twice" % code)
            thresholds[code] = value
    missing = [code for code in CODES if code not in thresholds]
    if missing:
        raise TrimError("no threshold of code %s" % ", ".join(map(str, missing)))
    joined = [thresholds[code] for code in CODES]
    check_tracking(joined, parts)
    return joined


def printed(thresholds):
    return "\n".join("threshold_%d = %.6e" % (code, value) for code, value in enumerate(thresholds))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=JOBS, help="decks at once, one thread each")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_paths()
        if not 1 <= options.jobs <= JOBS:
            raise TrimError("at most %d decks at once" % JOBS)
        sigma = read_sigma(os.path.join(ROOT, SIGMA_FILE))
        template = deck_for_signoff(os.path.join(ROOT, DECK), header, netlist)
        parts = shares()
        decks = [("trim_sign_%d" % index, share_deck(template, searched(parts, index), codes))
                 for index, codes in enumerate(parts)]
        outputs = run_all(decks, folder, options.jobs)
        thresholds = joined_output(outputs, parts)
        text = printed(thresholds)
        figures = deck_figures(thresholds)
        figures.update(trim_sign_post.sign_figures(text, sigma[trim_sign_post.SIGN]))
    except (TrimError, ValueError, OSError) as error:
        print("trim_sign: %s" % error, file=sys.stderr)
        return 1

    # figures
    print(text)
    for name, value in figures.items():
        print("%s = %.3f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
