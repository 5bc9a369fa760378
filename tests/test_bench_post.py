# ==============================================================================
# test_bench_post.py  whole-converter post scripts on made-up records
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import shuffled_levels  # noqa: E402

VDD    = 1.8
PERIOD = 5e-9


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def clock(time):
    phase = np.mod(time, PERIOD)
    return np.where((phase > 0.05e-9) & (phase < 2.55e-9), VDD, 0.0)


def gray_bits(time, change_times, codes):
    """Gray bits that take code k at change_times[k]."""
    index = np.searchsorted(change_times, time, side="right") - 1
    values = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    gray = values ^ (values >> 1)
    return [np.where((gray >> bit) & 1, VDD, 0.0) for bit in range(5)]


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Convert
# ------------------------------------------------------------------------------
def convert_record(folder, code_shift=0, sine_delay=120e-12):
    time = np.arange(0, 516e-9, 10e-12)
    source = np.zeros_like(time)
    for step in range(64):
        start = (8 + step - 1) * PERIOD + 2.5e-9
        source[time >= start] = -0.5 + (step + 0.5) / 64
    sine_start = 71 * PERIOD + 2.5e-9
    sine = 0.472 * np.sin(2 * np.pi * 13 / 30 / PERIOD * (time - sine_start))
    source = np.where(time >= sine_start, sine, source)

    track = np.where(np.mod(time, PERIOD) < 1.3e-9, VDD, 0.0)
    delayed = np.interp(time - sine_delay, time, source)
    track_end = np.floor(time / PERIOD) * PERIOD + 1.3e-9
    held = np.where(track > 0, delayed, np.interp(track_end, time, delayed))
    samples = np.arange(8, 102)
    instants = samples * PERIOD + 1.3e-9
    ideal = measure.ideal_code(np.interp(instants - sine_delay, time, source))
    codes = np.clip(ideal + code_shift, 0, 31)
    updates = samples * PERIOD + 1.5 * PERIOD
    bits = gray_bits(time, updates, codes)

    columns = {"time": time, "v(source_p)": 0.9 + source / 2, "v(source_n)": 0.9 - source / 2,
               "v(clk)": clock(time), "v(xdut.xcore.trk)": track,
               "v(xdut.xcore.xfold.csp)": 0.9 + held / 2, "v(xdut.xcore.xfold.csn)": 0.9 - held / 2}
    for bit, wave in enumerate(bits):
        columns[f"v(gray{bit})"] = wave
    columns.update({"v(vdda)": np.full_like(time, VDD), "v(vddd)": np.full_like(time, VDD),
                    "v(refp_source)": np.full_like(time, 1.1), "v(refn_source)": np.full_like(time, 0.7),
                    "i(vvdda)": np.full_like(time, -1e-3), "i(vvddd)": np.full_like(time, -0.2e-3),
                    "i(vrefp)": np.full_like(time, -40e-6), "i(vrefn)": np.full_like(time, 40e-6)})
    write_table(folder / "convert.dat", columns)


def test_convert_known_record(tmp_path):
    convert_record(tmp_path)
    result = run_post("convert_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_error_lsb"] == 0
    assert values["aperture_ps"] == pytest.approx(120, abs=6)
    assert values["power_mw"] == pytest.approx(1.2 * 1.8 + 0.016, rel=1e-3)


def test_convert_sees_shifted_codes(tmp_path):
    convert_record(tmp_path, code_shift=2)
    values = figures(run_post("convert_post.py", tmp_path).stdout)
    assert values["code_error_lsb"] == 2


def test_convert_missing_record_fails(tmp_path):
    assert run_post("convert_post.py", tmp_path).returncode != 0


# ------------------------------------------------------------------------------
# Shuffled levels
# ------------------------------------------------------------------------------
def toggles(time, first, delay):
    """A latch output that changes delay after each phi_f rise (3.75 ns into each period)."""
    count = np.floor((time - 3.75e-9 - delay) / PERIOD) + 1
    return np.where((count > 0) & (np.mod(count, 2) == 1), VDD, 0.0) if first else np.zeros_like(time)


def shuffled_record(folder, errors=None, track_end=2.3e-9, latency=1.5, stop=366e-9, latches=(0.4e-9, 2.0e-9)):
    """The generator's input, tracked until track_end in each period, with
    the ideal code of each level (plus errors[sample]) on gray after latency.
    phi_f rises 1.2 ns after each clock fall; q1 and q15 change latches[0]
    and latches[1] after it."""
    time = np.arange(0, stop, 10e-12)
    corners = np.array(shuffled_levels.table())
    source = np.interp(time, corners[:, 0], corners[:, 1])
    track = np.where(np.mod(time, PERIOD) < track_end, VDD, 0.0)
    starts = (shuffled_levels.FIRST + np.arange(64)) * PERIOD
    codes = measure.ideal_code(np.interp(starts + track_end, time, source))
    for sample, error in (errors or {}).items():
        codes[sample] += error
    bits = gray_bits(time, starts + latency * PERIOD, codes)
    phase = np.mod(time, PERIOD)
    columns = {"time": time, "v(level_p)": 0.9 + source / 2, "v(level_n)": 0.9 - source / 2,
               "v(clk)": clock(time), "v(xdut.xcore.trk)": track,
               "v(xdut.phi_f)": np.where((phase > 3.75e-9) | (phase < 1.25e-9), VDD, 0.0)}
    columns["v(xdut.phi_f)"][time < 1e-9] = 0.0
    for bit, wave in enumerate(bits):
        columns[f"v(gray{bit})"] = wave
    for comparator in range(1, 16):
        delay = {1: latches[0], 15: latches[1]}.get(comparator, 0.0)
        columns[f"v(xdut.q{comparator})"] = toggles(time, comparator in (1, 15), delay)
    # the sign latch takes the next sample 3.1 ns after phi_f
    columns["v(xdut.sign_q)"] = toggles(time, True, 3.1e-9)
    write_table(folder / "shuffled.dat", columns)


def test_shuffled_known_record(tmp_path):
    shuffled_record(tmp_path)
    result = run_post("shuffled_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_error_lsb"] == 0
    assert values["wrong_codes"] == 0
    # each level settles 0.2 ns after the clock rise
    assert values["flat_ns"] == pytest.approx(2.1, abs=0.02)
    assert values["phi_f_delay_ns"] == pytest.approx(1.2, abs=0.02)
    assert values["latch_earliest_ns"] == pytest.approx(0.4, abs=0.02)
    assert values["latch_latest_ns"] == pytest.approx(2.0, abs=0.02)
    assert values["sign_earliest_ns"] == pytest.approx(3.1, abs=0.02)
    assert values["sign_latest_ns"] == pytest.approx(3.1, abs=0.02)


def test_shuffled_latch_timing_in_other_order(tmp_path):
    shuffled_record(tmp_path, latches=(2.0e-9, 0.4e-9))
    values = figures(run_post("shuffled_post.py", tmp_path).stdout)
    assert values["latch_earliest_ns"] == pytest.approx(0.4, abs=0.02)
    assert values["latch_latest_ns"] == pytest.approx(2.0, abs=0.02)


def test_shuffled_without_latch_changes_fails(tmp_path):
    shuffled_record(tmp_path, latches=(0.4e-9, 2.0e-9))
    lines = (tmp_path / "shuffled.dat").read_text().splitlines()
    names = lines[0].split()
    columns = [names.index("v(xdut.q1)"), names.index("v(xdut.q15)")]
    rows = []
    for line in lines[1:]:
        values = line.split()
        for column in columns:
            values[column] = "0"
        rows.append(" ".join(values))
    (tmp_path / "shuffled.dat").write_text("\n".join([lines[0]] + rows) + "\n")
    result = run_post("shuffled_post.py", tmp_path)
    assert result.returncode != 0
    assert "do not change" in result.stderr


@pytest.mark.parametrize("errors, worst, wrong", [({4: 3}, 3, 1), ({4: -1, 9: 2}, 2, 2), ({4: 2, 9: -1}, 2, 2)])
def test_shuffled_takes_largest_error(tmp_path, errors, worst, wrong):
    shuffled_record(tmp_path, errors)
    result = run_post("shuffled_post.py", tmp_path)
    values = figures(result.stdout)
    assert values["code_error_lsb"] == worst
    assert values["wrong_codes"] == wrong
    assert result.stdout.count("note: level") == wrong


def test_shuffled_sees_codes_a_period_late(tmp_path):
    shuffled_record(tmp_path, latency=2.5, stop=372e-9)
    assert figures(run_post("shuffled_post.py", tmp_path).stdout)["code_error_lsb"] >= 4


def test_shuffled_sees_a_level_moving_at_the_instant(tmp_path):
    # track ending 0.15 ns after the clock rise, before the level has settled
    shuffled_record(tmp_path, track_end=0.15e-9)
    result = run_post("shuffled_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["flat_ns"] < 0.1


def test_shuffled_short_record_fails(tmp_path):
    shuffled_record(tmp_path, stop=300e-9)
    assert run_post("shuffled_post.py", tmp_path).returncode != 0


def test_shuffled_missing_or_garbled_record_fails(tmp_path):
    assert run_post("shuffled_post.py", tmp_path).returncode != 0
    shuffled_record(tmp_path)
    lines = (tmp_path / "shuffled.dat").read_text().splitlines()
    (tmp_path / "shuffled.dat").write_text("\n".join([lines[0].replace("v(gray3)", "v(grey3)")] + lines[1:]))
    assert run_post("shuffled_post.py", tmp_path).returncode != 0


def test_shuffled_levels_file_is_the_generators():
    assert (ROOT / "benches" / "shuffled_levels.spice").read_text() == shuffled_levels.deck_text()


def test_shuffled_levels_two_a_code_a_quarter_lsb_from_thresholds():
    levels = shuffled_levels.levels()
    codes = measure.ideal_code(levels)
    assert np.array_equal(np.bincount(codes), np.full(32, 2))
    offsets = np.mod(levels / measure.LSB, 1.0)
    assert np.allclose(np.sort(np.unique(np.round(offsets, 9))), [0.25, 0.75])
    assert sorted(shuffled_levels.order()) == list(range(64))


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
LEVELS = [16, 24, 30]
STARTS = [20.5e-9, 22e-9, 23.5e-9]


HELD_EDGES = [3e-9, 45e-9, 85.5e-9, 120.5e-9, 161.7e-9, 196.7e-9, 238e-9, 273e-9, 314.2e-9,
              346.5e-9, 351.5e-9, 377.6e-9, 379.4e-9]


def enable_wave(time, edges):
    """High after the first edge, toggling at each further one."""
    return np.where(np.searchsorted(edges, time) % 2 == 1, VDD, 0.0)


def wake_record(path, enable, codes_at, stop=95e-9, edges=None):
    """Gray updated at each clock fall to codes_at(fall time); the gated
    clock keeps a period whose rise saw en high 7 ns before it."""
    time = np.arange(0, stop, 20e-12)
    falls = np.arange(2.5e-9, stop, PERIOD) + 0.05e-9
    bits = gray_bits(time, falls, [codes_at(fall) for fall in falls])
    edges = edges or [enable]
    rise = np.floor((time - 0.05e-9) / PERIOD) * PERIOD + 0.05e-9
    awake = enable_wave(rise - 7e-9, edges)
    columns = {"time": time, "v(clk)": clock(time),
               "v(xdut.clk_gated)": np.where(awake > 0, clock(time), 0.0),
               "v(en)": enable_wave(time, edges)}
    for bit, wave in enumerate(bits):
        columns[f"v(gray{bit})"] = wave
    write_table(path, columns)


def held_record(folder, strays=(), edges=HELD_EDGES):
    """Code 22 from 30 ns on; strays maps a clock fall index to its code."""
    strays = dict.fromkeys(strays, 25) if not isinstance(strays, dict) else strays
    def held(fall):
        index = int(round((fall - 2.55e-9) / PERIOD))
        return strays.get(index, 22 if fall > 30e-9 else 0)
    wake_record(folder / "wake-held.dat", None, held, stop=390e-9, edges=edges)


def wake_records(folder, lags, strays=()):
    def awake(fall):
        if fall < 40e-9:
            return 0
        return LEVELS[0] if fall < 62e-9 else LEVELS[1] if fall < 97e-9 else LEVELS[2]
    wake_record(folder / "wake-awake.dat", 3e-9, awake, stop=130e-9)
    for case, (code, enable, lag) in enumerate(zip(LEVELS, STARTS, lags), start=1):
        first = enable + lag * PERIOD
        wake_record(folder / f"wake-{case}.dat", enable,
                    lambda fall, first=first, code=code: code if fall >= first else 0)
    held_record(folder, strays)


def test_wake_takes_worst_case(tmp_path):
    wake_records(tmp_path, [4.0, 6.0, 4.0])
    result = run_post("wake_post.py", tmp_path, "cases")
    assert result.returncode == 0, result.stderr
    assert 6.0 <= figures(result.stdout)["wake_cycles"] < 7.0


def test_wake_worst_case_in_other_order(tmp_path):
    wake_records(tmp_path, [6.0, 4.0, 5.0])
    assert 6.0 <= figures(run_post("wake_post.py", tmp_path, "cases").stdout)["wake_cycles"] < 7.0


def test_wake_never_waking_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 40.0])
    assert run_post("wake_post.py", tmp_path, "cases").returncode != 0


def test_wake_missing_case_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    (tmp_path / "wake-2.dat").unlink()
    assert run_post("wake_post.py", tmp_path, "cases").returncode != 0


# Clock fall k lies at 2.55 + 5k ns, and the gated clock follows en about
# 7 ns late: fall 9 is the entry of the first sleep, 21 and 52 follow the
# wakes at 85.5 and 238 ns, 70 lies in the one-period low at 346.5 ns and 72
# after it (fall 71 is not gated), 76 follows the short glitch at 377.6 ns.
def test_wake_held_counts_strays_in_sleep_after_wakes_and_glitches(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0], strays=(9, 21, 52, 70, 76))
    result = run_post("wake_post.py", tmp_path, "held")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wrong_codes"] == 5


def test_wake_held_ignores_strays_the_gated_clock_never_loads(tmp_path):
    # falls 12 and 17 lie in the first sleep with the gated clock stopped
    wake_records(tmp_path, [4.0, 4.0, 4.0], strays=(12, 17))
    assert figures(run_post("wake_post.py", tmp_path, "held").stdout)["wrong_codes"] == 0


def test_wake_held_counts_code_held_through_sleep_in_sleep_only(tmp_path):
    # 31 from the sleep entry (two gated falls) until after the wake
    wake_records(tmp_path, [4.0, 4.0, 4.0], strays=dict.fromkeys(range(9, 20), 31))
    result = run_post("wake_post.py", tmp_path, "held")
    assert figures(result.stdout)["wrong_codes"] == 2
    assert "while low [31, 31], after [31, 22" in result.stdout


def test_wake_held_counts_code_kept_after_a_glitch(tmp_path):
    # after a glitch only the code before it may stay, not one it left
    wake_records(tmp_path, [4.0, 4.0, 4.0], strays={70: 25, 71: 25, 72: 25, 73: 25})
    assert figures(run_post("wake_post.py", tmp_path, "held").stdout)["wrong_codes"] == 3


def test_wake_held_input_without_strays(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    assert figures(run_post("wake_post.py", tmp_path, "held").stdout)["wrong_codes"] == 0


def test_wake_held_without_glitches_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    held_record(tmp_path, edges=HELD_EDGES[:-4])
    assert run_post("wake_post.py", tmp_path, "held").returncode != 0


def test_wake_held_without_gated_clock_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    path = tmp_path / "wake-held.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(xdut.clk_gated)")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column)
            for line in lines]
    path.write_text("\n".join(kept) + "\n")
    assert run_post("wake_post.py", tmp_path, "held").returncode != 0


def test_wake_missing_held_record_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    (tmp_path / "wake-held.dat").unlink()
    assert run_post("wake_post.py", tmp_path, "held").returncode != 0


def test_wake_without_mode_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    assert run_post("wake_post.py", tmp_path).returncode != 0
