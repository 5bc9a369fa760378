# ==============================================================================
# convert_post.py  code errors and power of the convert bench
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD       = 5e-9
RAMP_FIRST   = 8         # sample index of the first ramp step
RAMP_SAMPLES = 64
SINE_SAMPLES = 30
LATENCY      = 1.5       # periods from the sampling clock rise to the update
READ_DELAY   = 1.5e-9    # after the update edge, before the next one
HELD_DELAY   = 0.25e-9   # after the track edge: switch open, chopper not yet on

SOURCES = ["v(source_p)", "v(source_n)", "v(clk)", "v(xdut.xcore.trk)",
           "v(xdut.xcore.xfold.csp)", "v(xdut.xcore.xfold.csn)"]
BITS    = [f"v(gray{bit})" for bit in range(5)]
POWER   = [("v(vdda)", "i(vvdda)"), ("v(vddd)", "i(vvddd)"),
           ("v(refp_source)", "i(vrefp)"), ("v(refn_source)", "i(vrefn)")]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = SOURCES + BITS + [name for pair in POWER for name in pair]
    table = measure.read_table(folder / "convert.dat", names)
    time = table["time"]
    supply = float(np.median(table["v(vdda)"]))
    source = table["v(source_p)"] - table["v(source_n)"]

    # sampling instants
    rises = measure.crossings(time, table["v(clk)"], supply / 2, "rise")
    track_ends = measure.crossings(time, table["v(xdut.xcore.trk)"], supply / 2, "fall")
    first, count = RAMP_FIRST, RAMP_SAMPLES + SINE_SAMPLES
    if rises.size < first + count:
        raise measure.MeasureError("the record holds fewer clock periods than the bench needs")
    starts = rises[first:first + count]
    instants = np.array([track_ends[(track_ends > start) & (track_ends < start + PERIOD)][0]
                         for start in starts])

    # codes
    reads = starts + LATENCY * PERIOD + READ_DELAY
    bits = [table[name] for name in BITS]
    codes = measure.read_codes(time, bits, reads, supply / 2)

    # ramp: the input is flat around each instant
    ramp = slice(0, RAMP_SAMPLES)
    ramp_ideal = measure.ideal_code(measure.value_at(time, source, instants[ramp]))
    ramp_error = measure.code_error(codes[ramp], ramp_ideal)

    # Sine: the ideal quantiser sees the source at the effective sampling
    # instant, which the switch sets and the track edge only approximates.
    sine = slice(RAMP_SAMPLES, RAMP_SAMPLES + SINE_SAMPLES)
    held = (measure.value_at(time, table["v(xdut.xcore.xfold.csp)"], instants[sine] + HELD_DELAY)
            - measure.value_at(time, table["v(xdut.xcore.xfold.csn)"], instants[sine] + HELD_DELAY))
    aperture = measure.fit_aperture(time, source, instants[sine], held)
    sine_ideal = measure.ideal_code(measure.value_at(time, source, instants[sine] - aperture))
    sine_error = measure.code_error(codes[sine], sine_ideal)

    # power over the sine
    window = (starts[RAMP_SAMPLES], starts[RAMP_SAMPLES] + SINE_SAMPLES * PERIOD)
    supplies = [(table[voltage], table[current]) for voltage, current in POWER]
    power = measure.average_power(time, supplies, *window)

    print(f"ramp_error_lsb = {ramp_error}")
    print(f"sine_error_lsb = {sine_error}")
    print(f"code_error_lsb = {max(ramp_error, sine_error)}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")
    for index, (code, ideal) in enumerate(zip(codes, np.concatenate((ramp_ideal, sine_ideal)))):
        if code != ideal:
            print(f"note: sample {index} gave code {code}, ideal {ideal}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
