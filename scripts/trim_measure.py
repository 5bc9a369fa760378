# ==============================================================================
# trim_measure.py  trim range, steps and coverage of one comparator
# ==============================================================================
import math
import os
import re

CODES       = list(range(32))
MID_CODE    = 16
LSB         = 0.03125     # V at the ADC input
SIGMA_FILE  = "benches/offset_sigma.tsv"
SIGMA_HEAD  = ["comparator", "sigma_mv", "run"]
REFERENCE   = "benches/reference.spice"
COMPARATORS = list(range(16))     # 0 is the sign comparator
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Signoff environment
# ------------------------------------------------------------------------------
def signoff_paths():
    """Header, netlist and run folder that signoff passes a command."""
    try:
        return tuple(os.path.abspath(os.environ[name])
                     for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise TrimError("%s is not set" % missing)


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def read_figures(text, names):
    """Values printed as 'name = number'; every name must be there."""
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


def read_thresholds(text, prefix):
    """Thresholds printed as PREFIX0 to PREFIX31, in code order."""
    names = ["%s%d" % (prefix, code) for code in CODES]
    values = read_figures(text, names)
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Range and steps
# ------------------------------------------------------------------------------
def check_curve(thresholds):
    if len(thresholds) != len(CODES):
        raise TrimError("expected %d thresholds, got %d" % (len(CODES), len(thresholds)))


def trim_range(thresholds):
    """Smaller shift from mid-code to either end code. A higher code lowers
    the threshold, so a trim that runs the other way gives a negative range."""
    check_curve(thresholds)
    down = thresholds[0] - thresholds[MID_CODE]
    up = thresholds[MID_CODE] - thresholds[-1]
    return min(down, up)


def trim_steps(thresholds):
    """Step of each code to the next, positive in the direction of the trim."""
    check_curve(thresholds)
    return [thresholds[code] - thresholds[code + 1] for code in CODES[:-1]]


def largest_step(thresholds):
    return max(abs(step) for step in trim_steps(thresholds))


def smallest_step(thresholds):
    """Negative where a step runs against the trim."""
    return min(trim_steps(thresholds))


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
def coverage(thresholds, ideal, sigma):
    """Mid-code error S, range R towards the ideal threshold and the margin
    R - |S| - 4 sigma, all in the unit of the arguments (thresholds at the
    ADC input). A threshold above the ideal needs the higher codes."""
    check_curve(thresholds)
    if not sigma > 0:
        raise TrimError("sigma must be positive, got %r" % (sigma,))
    error = thresholds[MID_CODE] - ideal
    if error > 0:
        reach = thresholds[MID_CODE] - thresholds[-1]
    else:
        reach = thresholds[0] - thresholds[MID_CODE]
    return error, reach, reach - abs(error) - 4 * sigma


# ------------------------------------------------------------------------------
# Tap spacing
# ------------------------------------------------------------------------------
def read_tap_gain(path):
    """The folding gain that the ladder taps are set for, from the benches'
    reference file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError("no reference file: %s" % error)
    found = re.findall(r"^\.param\s+tap_gain\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise TrimError("%s: expected one numeric .param tap_gain" % path)
    value = float(found[0])
    if not 0.5 < value < 1.0:
        raise TrimError("%s: tap_gain %g is not a folding gain" % (path, value))
    return value


# ------------------------------------------------------------------------------
# Offset sigma of each comparator
# ------------------------------------------------------------------------------
def read_sigma(path):
    """Sigma in mV of comparators 0 to 15, each named with its run."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TrimError("no offset sigma file: %s" % error)
    if not lines or lines[0].split("\t") != SIGMA_HEAD:
        raise TrimError("%s: header must be %s" % (path, "<TAB>".join(SIGMA_HEAD)))
    sigma = {}
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != 3 or not fields[2].strip():
            raise TrimError("%s: garbled row %r" % (path, line))
        if not re.fullmatch(r"\d+", fields[0]) or not re.fullmatch(NUMBER, fields[1]):
            raise TrimError("%s: garbled row %r" % (path, line))
        comparator, value = int(fields[0]), float(fields[1])
        if comparator not in COMPARATORS or comparator in sigma:
            raise TrimError("%s: comparator %d unknown or repeated" % (path, comparator))
        if not (math.isfinite(value) and value > 0):
            raise TrimError("%s: sigma of comparator %d must be positive" % (path, comparator))
        sigma[comparator] = value
    missing = [k for k in COMPARATORS if k not in sigma]
    if missing:
        raise TrimError("%s: no sigma for comparator %s" % (path, ", ".join(map(str, missing))))
    return sigma
