# ==============================================================================
# test_bench_post.py  convert and wake post scripts on made-up records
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
# Wake
# ------------------------------------------------------------------------------
LEVELS = [16, 24, 30]
STARTS = [20.5e-9, 22e-9, 23.5e-9]


HELD_EDGES = [3e-9, 45e-9, 85.5e-9, 120.5e-9, 161.7e-9, 196.7e-9, 238e-9, 273e-9, 314.2e-9]


def enable_wave(time, edges):
    """High after the first edge, toggling at each further one."""
    return np.where(np.searchsorted(edges, time) % 2 == 1, VDD, 0.0)


def wake_record(path, enable, codes_at, stop=95e-9, edges=None):
    """Gray updated at each clock fall to codes_at(fall time)."""
    time = np.arange(0, stop, 20e-12)
    falls = np.arange(2.5e-9, stop, PERIOD) + 0.05e-9
    bits = gray_bits(time, falls, [codes_at(fall) for fall in falls])
    columns = {"time": time, "v(clk)": clock(time),
               "v(en)": enable_wave(time, edges or [enable])}
    for bit, wave in enumerate(bits):
        columns[f"v(gray{bit})"] = wave
    write_table(path, columns)


def held_record(folder, strays=()):
    """Code 22 from 30 ns on, with a stray code 25 at each given fall index."""
    def held(fall):
        index = int(round((fall - 2.55e-9) / PERIOD))
        return 25 if index in strays else 22 if fall > 30e-9 else 0
    wake_record(folder / "wake-held.dat", None, held, stop=350e-9, edges=HELD_EDGES)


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


def test_wake_counts_wrong_codes_after_wakes(tmp_path):
    # falls 17 and 48 follow the wakes at 85.5 and 238 ns; 12 lies in sleep
    wake_records(tmp_path, [4.0, 4.0, 4.0], strays=(12, 17, 48))
    result = run_post("wake_post.py", tmp_path, "held")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wrong_codes"] == 2


def test_wake_held_input_without_strays(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    assert figures(run_post("wake_post.py", tmp_path, "held").stdout)["wrong_codes"] == 0


def test_wake_missing_held_record_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    (tmp_path / "wake-held.dat").unlink()
    assert run_post("wake_post.py", tmp_path, "held").returncode != 0



def test_wake_without_mode_fails(tmp_path):
    wake_records(tmp_path, [4.0, 4.0, 4.0])
    assert run_post("wake_post.py", tmp_path).returncode != 0
