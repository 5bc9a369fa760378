# ==============================================================================
# shuffled_post.py  code errors of the shuffled-levels bench
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD     = 5e-9
FIRST      = 8         # period of the first level
SAMPLES    = 64
LATENCY    = 1.5       # periods from the sampling clock rise to the update
READ_DELAY = 1.5e-9    # after the update edge, before the next one
FLAT       = 1e-3      # V, a thirtieth of an LSB

SOURCES = ["v(level_p)", "v(level_n)", "v(clk)", "v(xdut.xcore.trk)", "v(xdut.phi_f)", "v(xdut.sign_q)"]
BITS    = [f"v(gray{bit})" for bit in range(5)]
LATCHES = [f"v(xdut.q{comparator})" for comparator in range(1, 16)]


def figures(table):
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    source = table["v(level_p)"] - table["v(level_n)"]

    # sampling instants
    rises = measure.crossings(time, table["v(clk)"], supply / 2, "rise")
    starts = rises[rises > (FIRST - 0.5) * PERIOD][:SAMPLES]
    if starts.size < SAMPLES:
        raise measure.MeasureError("the record holds fewer clock periods than the bench needs")
    track_ends = measure.crossings(time, table["v(xdut.xcore.trk)"], supply / 2, "fall")
    instants = []
    for start in starts:
        ends = track_ends[(track_ends > start) & (track_ends < start + PERIOD)]
        if ends.size != 1:
            raise measure.MeasureError(f"track ends {ends.size} times in the period at {start:.3e} s")
        instants.append(ends[0])
    instants = np.array(instants)

    # The input must lie flat, within FLAT, from its step to the end of track.
    held = measure.value_at(time, source, instants)
    flat = []
    for instant, level in zip(instants, held):
        moving = time[(time < instant) & (np.abs(source - level) > FLAT)]
        if moving.size == 0:
            raise measure.MeasureError(f"no step ahead of the sampling instant at {instant:.3e} s")
        flat.append(instant - moving[-1])

    # codes
    reads = starts + LATENCY * PERIOD + READ_DELAY
    if reads[-1] > time[-1]:
        raise measure.MeasureError("the record ends before the last code is read")
    codes = measure.read_codes(time, [table[name] for name in BITS], reads, supply / 2)
    ideal = measure.ideal_code(held)
    return codes, ideal, min(flat), latch_timing(table, starts[0], starts[-1] + PERIOD)


def latch_timing(table, start, stop):
    """phi_f after the clock fall (median), and the earliest and the latest
    change of the flash latch outputs, and of the sign latch, after the phi_f
    rise before it."""
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    strobes = measure.crossings(time, table["v(xdut.phi_f)"], supply / 2, "rise")
    strobes = strobes[(strobes > start) & (strobes < stop)]
    falls = measure.crossings(time, table["v(clk)"], supply / 2, "fall")
    if strobes.size < 2 or not np.any(falls < strobes[0]):
        raise measure.MeasureError("phi_f does not rise once a period after a clock fall")
    delay = np.median([strobe - falls[falls < strobe][-1] for strobe in strobes])

    windows = []
    for names in (LATCHES, ["v(xdut.sign_q)"]):
        changes = np.sort(np.concatenate([measure.crossings(time, table[name], supply / 2, edge)
                                          for name in names for edge in ("rise", "fall")]))
        changes = changes[(changes > strobes[0]) & (changes < strobes[-1])]
        if changes.size == 0:
            raise measure.MeasureError(f"{names[0]} and its kind do not change between the phi_f rises")
        after = changes - strobes[np.searchsorted(strobes, changes) - 1]
        windows.append((float(np.min(after)), float(np.max(after))))
    return delay, windows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "shuffled.dat", SOURCES + BITS + LATCHES)
    codes, ideal, flat, (delay, ((earliest, latest), (sign_earliest, sign_latest))) = figures(table)
    print(f"code_error_lsb = {measure.code_error(codes, ideal)}")
    print(f"wrong_codes = {int(np.sum(codes != ideal))}")
    print(f"flat_ns = {flat * 1e9:.3f}")
    print(f"phi_f_delay_ns = {delay * 1e9:.3f}")
    print(f"latch_earliest_ns = {earliest * 1e9:.3f}")
    print(f"latch_latest_ns = {latest * 1e9:.3f}")
    print(f"sign_earliest_ns = {sign_earliest * 1e9:.3f}")
    print(f"sign_latest_ns = {sign_latest * 1e9:.3f}")
    for index, (code, expected) in enumerate(zip(codes, ideal)):
        if code != expected:
            print(f"note: level {index} gave code {code}, ideal {expected}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"shuffled_post: {error}")
