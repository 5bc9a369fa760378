# ==============================================================================
# wake_post.py  wake-up cycles of the wake bench
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD     = 5e-9
LEVELS     = ["0.0156", "0.2656", "0.4531"]
STARTS     = ["20.5n", "22n", "23.5n"]
READ_DELAY = 1.5e-9     # after the clock fall that updates gray
REFERENCE  = 3          # last awake codes that must agree
SETTLED    = 10e-9      # reset is over and the circuit still asleep
BITS       = [f"v(gray{bit})" for bit in range(5)]


def codes_after_falls(table, after):
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    falls = measure.crossings(time, table["v(clk)"], supply / 2, "fall")
    falls = falls[(falls > after) & (falls + READ_DELAY < time[-1])]
    bits = [table[name] for name in BITS]
    return falls, measure.read_codes(time, bits, falls + READ_DELAY, supply / 2)


def reference_code(path):
    table = measure.read_table(path, ["v(clk)", "v(en)"] + BITS)
    _, codes = codes_after_falls(table, SETTLED)
    last = codes[-REFERENCE:]
    if last.size < REFERENCE or np.any(last != last[0]):
        raise measure.MeasureError(f"{path.name}: the awake codes do not settle ({list(last)})")
    return int(last[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = None
    for level in LEVELS:
        reference = reference_code(folder / f"wake-{level}-awake.dat")
        for start in STARTS:
            path = folder / f"wake-{level}-{start}.dat"
            table = measure.read_table(path, ["v(clk)", "v(en)"] + BITS)
            supply = float(np.max(table["v(clk)"]))
            enable = measure.crossings(table["time"], table["v(en)"], supply / 2, "rise")
            if enable.size != 1:
                raise measure.MeasureError(f"{path.name}: enable rises {enable.size} times")
            falls, codes = codes_after_falls(table, SETTLED)
            cycles = measure.wake_cycles(enable[0], falls, codes, reference, PERIOD)
            print(f"note: level {level} V, enable at {start}: code {reference} after {cycles:.2f} cycles")
            worst = cycles if worst is None else max(worst, cycles)
    print(f"wake_cycles = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
