# ==============================================================================
# measure.py  figures from ngspice waveform tables
# ==============================================================================
import math

import numpy as np

LSB = 0.03125          # V, 1.0 Vpp differential over 32 codes
CODES = 32


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------
def read_table(path, names):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no table {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"table {path} has no data")

    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"table {path} has a line that is not numbers") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"table {path} has ragged rows")

    table = {}
    for name in ["time"] + list(names):
        if name.lower() not in header:
            raise MeasureError(f"table {path} has no column {name}")
        table[name] = rows[:, header.index(name.lower())]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"table {path} has time going backwards")
    return table


def value_at(time, wave, instants):
    """Linear interpolation that refuses instants outside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def crossings(time, wave, level, edge):
    """Times where wave crosses level, 'rise' or 'fall', by interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def gray_to_binary(gray):
    value = 0
    bit = 0
    for position in range(4, -1, -1):
        bit ^= (gray >> position) & 1
        value |= bit << position
    return value


def binary_to_gray(value):
    return value ^ (value >> 1)


def ideal_code(differential):
    """Offset-binary code of an ideal 5-bit quantiser, thresholds at k LSB."""
    code = np.floor(np.asarray(differential, dtype=float) / LSB) + CODES // 2
    return np.clip(code, 0, CODES - 1).astype(int)


def read_codes(time, bits, instants, level):
    """Gray bits (bit 0 first) sampled at instants, decoded to binary codes."""
    codes = []
    for instant in np.atleast_1d(instants):
        gray = 0
        for position, wave in enumerate(bits):
            sample = value_at(time, wave, instant)[0]
            if abs(sample - level) < 0.2 * level:
                raise MeasureError(f"gray bit {position} is undecided at {instant:.3e} s")
            gray |= int(sample > level) << position
        codes.append(gray_to_binary(gray))
    return np.array(codes, dtype=int)


def code_error(codes, ideal):
    codes = np.asarray(codes)
    ideal = np.asarray(ideal)
    if codes.size == 0 or codes.shape != ideal.shape:
        raise MeasureError("codes and ideal codes differ in number or are empty")
    return int(np.max(np.abs(codes - ideal)))


# ------------------------------------------------------------------------------
# Aperture
# ------------------------------------------------------------------------------
def fit_aperture(time, source, instants, held, low=-400e-12, high=400e-12, steps=801):
    """Delay that best maps the source onto the held samples, with a fitted gain."""
    held = np.asarray(held, dtype=float)
    best_delay, best_residue = None, math.inf
    for delay in np.linspace(low, high, steps):
        wave = value_at(time, source, np.asarray(instants) - delay)
        power = float(np.dot(wave, wave))
        if power == 0.0:
            raise MeasureError("the source is zero at every instant")
        gain = float(np.dot(wave, held)) / power
        residue = float(np.sum((held - gain * wave) ** 2))
        if residue < best_residue:
            best_delay, best_residue = delay, residue
    if best_delay in (low, high):
        raise MeasureError("the aperture fit ended on its search limit")
    return best_delay


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def average_power(time, supplies, start, stop):
    """Mean power delivered by sources given as (voltage, current into +) pairs."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the simulated time")
    grid = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], grid, [stop]))
    total = np.zeros_like(grid)
    for voltage, current in supplies:
        total += -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wake_cycles(enable_time, update_times, codes, reference, period):
    """Periods from enable to the output update that starts the correct run."""
    codes = np.asarray(codes)
    update_times = np.asarray(update_times, dtype=float)
    if codes.size == 0 or codes.shape != update_times.shape:
        raise MeasureError("codes and update times differ in number or are empty")
    if codes[-1] != reference:
        raise MeasureError("the last code is not the reference: the circuit never settled")
    wrong = np.nonzero(codes != reference)[0]
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    if update_times[first] < enable_time:
        raise MeasureError("the output was correct before enable: the input did not change")
    return (update_times[first] - enable_time) / period


def wrong_held_codes(falls, rises, update_times, codes, correct, glitch):
    """Codes read with the input held that are neither the correct code nor
    one the circuit may keep. Through a low of en and up to the next fall,
    that is the code read before en fell; after a sleep it is the code held
    through the sleep instead. A low shorter than glitch is a glitch."""
    codes = np.asarray(codes)
    update_times = np.asarray(update_times, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if codes.size == 0 or codes.shape != update_times.shape:
        raise MeasureError("codes and update times differ in number or are empty")
    if falls.size == 0:
        raise MeasureError("enable never falls")

    def last_before(instant):
        before = np.nonzero(update_times < instant)[0]
        if before.size == 0:
            raise MeasureError("no code is read before enable falls")
        return codes[before[-1]]

    def count(low, high, allowed):
        window = codes[(update_times > low) & (update_times < high)]
        return int(np.count_nonzero(~np.isin(window, allowed)))

    wrong = 0
    for index, fall in enumerate(falls):
        later = rises[rises > fall]
        if later.size == 0:
            raise MeasureError("enable stays low at the end of the record")
        rise = later[0]
        end = falls[index + 1] if index + 1 < falls.size else np.inf
        if end < rise:
            raise MeasureError("enable falls twice without rising")
        if not np.any((update_times > rise) & (update_times < end)):
            raise MeasureError("no code is read between enable rising and falling")
        before = last_before(fall)
        if rise - fall < glitch:
            wrong += count(fall, end, [before, correct])
        else:
            wrong += count(fall, rise, [before, correct])
            wrong += count(rise, end, [last_before(rise), correct])
    return wrong
