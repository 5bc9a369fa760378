# ==============================================================================
# wake_post.py  wake-up cycles and held-input codes of the wake benches
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD        = 5e-9
READ_DELAY    = 1.5e-9     # after the clock fall that updates gray
SAMPLE_AGE    = 6.2e-9     # a read shows the input this long before it
REFERENCE     = 3          # last awake codes of a level that must agree
SETTLED       = 10e-9      # reset is over and the circuit still asleep
CHANGES       = [0.0, 57.5e-9, 92.5e-9, 130e-9]   # input steps of the awake run
BITS          = [f"v(gray{bit})" for bit in range(5)]
GATED         = "v(xdut.clk_gated)"
HELD_SLEEPS   = 4          # lows of en in the held-input run: sleeps first
HELD_GLITCHES = 2
GLITCH        = 2 * PERIOD # a shorter low of en is a glitch


def codes_after_falls(table, after, clock="v(clk)"):
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    falls = measure.crossings(time, table[clock], supply / 2, "fall")
    falls = falls[(falls > after) & (falls + READ_DELAY < time[-1])]
    bits = [table[name] for name in BITS]
    return falls, measure.read_codes(time, bits, falls + READ_DELAY, supply / 2)


def reference_codes(path):
    """Settled code of each level in the run that stays awake."""
    table = measure.read_table(path, ["v(clk)", "v(en)"] + BITS)
    falls, codes = codes_after_falls(table, SETTLED)
    seen = falls + READ_DELAY - SAMPLE_AGE
    references = []
    for low, high in zip(CHANGES[:-1], CHANGES[1:]):
        last = codes[(seen > low) & (seen < high)][-REFERENCE:]
        if last.size < REFERENCE or np.any(last != last[0]):
            raise measure.MeasureError(f"{path.name}: the awake codes do not settle ({list(last)})")
        references.append(int(last[0]))
    return references


def wake_cases(folder):
    """Worst wake-up of the three wake runs, in cycles."""
    references = reference_codes(folder / "wake-awake.dat")
    worst = None
    for case, reference in enumerate(references, start=1):
        path = folder / f"wake-{case}.dat"
        table = measure.read_table(path, ["v(clk)", "v(en)"] + BITS)
        supply = float(np.max(table["v(clk)"]))
        enable = measure.crossings(table["time"], table["v(en)"], supply / 2, "rise")
        if enable.size != 1:
            raise measure.MeasureError(f"{path.name}: enable rises {enable.size} times")
        falls, codes = codes_after_falls(table, SETTLED)
        cycles = measure.wake_cycles(enable[0], falls, codes, reference, PERIOD)
        print(f"note: case {case}, enable at {enable[0] * 1e9:.2f} ns: code {reference} after {cycles:.2f} cycles")
        worst = cycles if worst is None else max(worst, cycles)
    return worst


def held_input_wrong_codes(path):
    """Codes of the held-input run, one after each fall of the gated clock,
    that are neither correct nor a code the circuit may keep through a low
    of en; the correct code is the one the first awake stretch settles to."""
    table = measure.read_table(path, ["v(clk)", GATED, "v(en)"] + BITS)
    supply = float(np.max(table["v(clk)"]))
    rises = measure.crossings(table["time"], table["v(en)"], supply / 2, "rise")
    falls = measure.crossings(table["time"], table["v(en)"], supply / 2, "fall")
    if rises.size != falls.size + 1 or falls.size == 0:
        raise measure.MeasureError(f"{path.name}: enable rises {rises.size} and falls {falls.size} times")
    lows = rises[1:] - falls
    sleeps, glitches = np.count_nonzero(lows >= GLITCH), np.count_nonzero(lows < GLITCH)
    if sleeps != HELD_SLEEPS or glitches != HELD_GLITCHES or np.any(lows[:HELD_SLEEPS] < GLITCH):
        raise measure.MeasureError(f"{path.name}: {sleeps} sleeps and {glitches} glitches of enable, "
                                   f"not {HELD_SLEEPS} sleeps and then {HELD_GLITCHES} glitches")

    updates, codes = codes_after_falls(table, SETTLED, GATED)
    settled = codes[updates < falls[0]][-REFERENCE:]
    if settled.size < REFERENCE or np.any(settled != settled[0]):
        raise measure.MeasureError(f"{path.name}: the held input does not settle ({list(settled)})")
    correct = int(settled[0])
    wrong = measure.wrong_held_codes(falls, rises[1:], updates, codes, correct, GLITCH)

    # codes around each low of en, for the log
    ends = np.append(falls[1:], np.inf)
    for fall, rise, end in zip(falls, rises[1:], ends):
        kind = "glitch" if rise - fall < GLITCH else "sleep"
        low = codes[(updates > fall) & (updates < rise)]
        after = codes[(updates > rise) & (updates < end)]
        print(f"note: {kind} {fall * 1e9:.1f} to {rise * 1e9:.1f} ns: "
              f"while low {low.tolist()}, after {after.tolist()}")
    print(f"note: held input at code {correct}, {HELD_SLEEPS} sleeps and "
          f"{HELD_GLITCHES} glitches: {wrong} wrong codes")
    return wrong


def main(argv):
    """'cases' for the wake bench, 'held' for the held-input bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv == ["cases"]:
        print(f"wake_cycles = {wake_cases(folder):.2f}")
    elif argv == ["held"]:
        print(f"wrong_codes = {held_input_wrong_codes(folder / 'wake-held.dat')}")
    else:
        raise measure.MeasureError("usage: wake_post.py cases|held")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
