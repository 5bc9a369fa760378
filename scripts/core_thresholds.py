#!/usr/bin/env python3
# ==============================================================================
# core_thresholds.py  mid-code thresholds seen through the analog core
# ==============================================================================
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------
PERIOD_NS  = 5.0
LSB        = 0.03125
STEPS      = [0.032 / 2 ** n for n in range(11)]   # reach 64 mV, last 0.03 mV
START_NS   = 10.0                                   # two periods before the first step
WORKERS    = 4
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CoreError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------
def read_value(text, name):
    """The one value printed as 'name = number'."""
    found = re.findall(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
    if len(found) != 1:
        raise CoreError("expected one value for %s, found %d" % (name, len(found)))
    if not re.fullmatch(NUMBER, found[0]):
        raise CoreError("garbled value for %s: %r" % (name, found[0]))
    value = float(found[0])
    if not math.isfinite(value):
        raise CoreError("value for %s is not finite" % name)
    return value


def threshold_error_mv(comparator, level):
    """Error of a found input level from the ideal threshold, in mV at the
    ADC input; comparator 0 is the sign comparator."""
    if not 0 <= comparator <= 15:
        raise CoreError("comparators are numbered 0 to 15")
    return 1000 * (level - comparator * LSB)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def pwl(points):
    return " ".join("%.4gn %.6g" % point for point in points)


def search_deck(comparator, header, netlist):
    """Analog core at mid-code, input level tracked on one comparator."""
    watched = "sign_q" if comparator == 0 else "q%d" % comparator
    window = 3.0 if comparator == 0 else 5.5
    steps = [(0, STEPS[0])]
    for index, step in enumerate(STEPS[1:], start=1):
        change = START_NS + index * PERIOD_NS + window - 0.5
        steps += [(change, STEPS[index - 1]), (change + 0.1, step)]
    stop = START_NS + len(STEPS) * PERIOD_NS + window + 1.0
    flash_codes = " ".join(["code_low"] * 4 + ["code_high"]) + " "
    lines = [
        "core_thresholds search on comparator %d" % comparator,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "flash.spice"),
        ".include %s" % os.path.join(ROOT, "benches", "reference.spice"),
        "",
        "* supplies and references",
        ".param vcm = {vdd/2}",
        "v_vdda   vdda        0 {vdd}",
        "v_vddd   vddd        0 {vdd}",
        "v_refp   refp_source 0 {vcm + ref_half}",
        "v_refn   refn_source 0 {vcm - ref_half}",
        "r_refp   refp_source refp 10",
        "r_refn   refn_source refn 10",
        "v_awake  awake_source 0 {vdd}",
        "r_awake  awake_source awake 100",
        "v_cal    cal 0 0",
        "v_half   half 0 {vcm}",
        "v_high   code_high 0 {vdd}",
        "v_low    code_low 0 0",
        "",
        "* clock and phases",
        "v_clk    clk_source 0 pulse(0 {vdd} 0.05n 0.1n 0.1n 2.4n 5n)",
        "r_clk    clk_source clk 50",
        "x_clock  clk awake awake cal trk trkb ctrk ctrkb rst rstb phi_s phi_f vdda 0 clkgen",
        "",
        "* tracking search on the input level",
        "* The level moves once a period against the watched decision, by steps",
        "* that halve from 32 mV, while the comparator holds its last decision.",
        "v_window window 0 pulse(0 1 %.4gn 10p 10p 0.49n 5n)" % (START_NS + window),
        "v_step   step   0 pwl(%s)" % pwl(steps),
        "c_level  level  0 1p",
        "b_update 0 level i = v(window) * v(step) * 1p / 0.5n * (v(%s) > v(half) ? -1 : 1)" % watched,
        ".ic v(level) = %.6g" % (comparator * LSB),
        "b_inp    inp_source 0 v = v(half) + v(level) / 2",
        "b_inn    inn_source 0 v = v(half) - v(level) / 2",
        "r_inp    inp_source inp 50",
        "r_inn    inn_source inn 50",
        "r_calp   half calp 50",
        "r_caln   half caln 50",
        "",
        "* analog core at mid-code",
        "x_ladder refp refn awake mid",
        "+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15",
        "+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 0 ladder",
        "x_fold   inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid",
        "+ code_low code_low code_low code_low code_high fp fn sign_q vdda vddd 0 fold_stage",
        "x_flash  fp fn phi_f",
        "+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15",
        "+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15",
    ]
    lines += ["+ " + flash_codes * 3 for _ in range(5)]
    lines += [
        "+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vddd 0 flash",
        "",
        ".option reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save v(level) v(fp) v(fn) v(phi_f) v(half)",
        "tran 100p %.4gn" % stop,
        "meas tran level find v(level) at=%.4gn" % (stop - 0.2),
        "let common = (v(fp) + v(fn)) / 2 - v(half)",
        "meas tran common_mode find common when v(phi_f)=v(half) rise=last",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def run_search(comparator, header, netlist, folder):
    name = "core_%d" % comparator
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(search_deck(comparator, header, netlist))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise CoreError("ngspice failed on %s, see %s.log" % (name, name))
    return read_value(text, "level"), read_value(text, "common_mode")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparators", default=",".join(str(k) for k in range(16)))
    options = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print("core_thresholds: %s is not set" % missing, file=sys.stderr)
        return 1
    try:
        comparators = [int(word) for word in options.comparators.split(",")]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {k: pool.submit(run_search, k, header, netlist, folder) for k in comparators}
            results = {k: future.result() for k, future in futures.items()}
        errors = {k: threshold_error_mv(k, results[k][0]) for k in comparators}
    except (CoreError, ValueError, OSError) as error:
        print("core_thresholds: %s" % error, file=sys.stderr)
        return 1

    for comparator in comparators:
        print("error_%d_mv = %.3f" % (comparator, errors[comparator]))
        print("common_mode_%d_mv = %.2f" % (comparator, 1000 * results[comparator][1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
