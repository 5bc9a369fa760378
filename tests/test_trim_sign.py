# ==============================================================================
# test_trim_sign.py  tests of the sign trim search in shares
# ==============================================================================
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_sign  # noqa: E402
from trim_measure import TrimError  # noqa: E402

SERIAL = (ROOT / "benches" / "trim_sign.sp").read_text()


def linear(step_v, offset_v=0.0):
    """Thresholds falling by step_v per code, offset_v at mid-code."""
    return [offset_v + (16 - code) * step_v for code in range(32)]


def share_outputs(thresholds, parts):
    return {"trim_sign_%d" % index: "\n".join("threshold_%-2d        =  %.6e" % (code, thresholds[code])
                                              for code in codes)
            for index, codes in enumerate(parts)}


def source_points(statement):
    """(time in fs, value in nV) of a pwl source, {hi} as 1 V."""
    body = statement[statement.index("pwl(") + 4:statement.rindex(")")].replace("\n+", " ")
    words = body.replace("{hi}", "1").split()
    scale = {"n": 1e-9, "m": 1e-3}

    def value(word):
        return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
    return [(round(value(words[n]) * 1e15), round(value(words[n + 1]) * 1e9))
            for n in range(0, len(words), 2)]


def serial_statement(name):
    for group in trim_sign.statements(SERIAL):
        if group[0].split() and group[0].split()[0] == name:
            return "\n".join(group)
    raise AssertionError("no %s in the serial deck" % name)


# ------------------------------------------------------------------------------
# Schedule against the serial deck
# ------------------------------------------------------------------------------
def test_one_share_is_the_serial_schedule():
    codes = list(range(32))
    assert source_points(trim_sign.step_source(codes)) == source_points(serial_statement("vstep"))
    lines = trim_sign.code_sources(codes)
    for bit in range(5):
        assert source_points(lines[2 * bit]) == source_points(serial_statement("vst%d" % bit))


def test_one_share_reads_where_the_serial_deck_reads():
    serial = [float(time) for time in re.findall(r"find v\(level\) at=([\d.]+)n", SERIAL)]
    assert trim_sign.read_times(list(range(32))) == pytest.approx(serial)


def test_share_starts_with_a_wide_search():
    # 13 periods for the first code, 8 for each later one
    assert trim_sign.read_times(list(range(8, 16))) == pytest.approx([65 + 40 * n for n in range(8)])
    points = source_points(trim_sign.step_source(list(range(8, 16))))
    assert points[2][1] == 128e6
    assert points[26][1] == 8e6


def test_code_lines_start_at_the_share():
    lines = trim_sign.code_sources(list(range(24, 32)))
    # code 24 is 11000: bits 3 and 4 high throughout
    assert lines[6] == "vst3  st3_source  0  {hi}"
    assert lines[8] == "vst4  st4_source  0  {hi}"
    assert source_points(lines[0])[:3] == [(0, 0), (64_700_000, 0), (64_750_000, 1e9)]


def test_later_shares_lead_with_the_previous_last_codes():
    parts = trim_sign.shares()
    assert trim_sign.searched(parts, 0) == list(range(8))
    assert trim_sign.searched(parts, 1) == [6, 7] + list(range(8, 16))
    assert trim_sign.searched(parts, 3) == [22, 23] + list(range(24, 32))


def test_lead_codes_are_searched_but_not_read():
    deck = trim_sign.share_deck(SERIAL, [6, 7] + list(range(8, 16)), list(range(8, 16)))
    assert "threshold_6 " not in deck and "threshold_7 " not in deck
    # leads: 13 periods and 8; code 8 tracked for 8 more
    assert "threshold_8 find v(level) at=145.0n" in deck
    assert "threshold_15 find v(level) at=425.0n" in deck
    with pytest.raises(TrimError):
        trim_sign.share_deck(SERIAL, list(range(8, 16)), [7])


def test_four_shares_of_eight():
    parts = trim_sign.shares()
    assert [len(codes) for codes in parts] == [8, 8, 8, 8]
    assert sum(parts, []) == list(range(32))


@pytest.mark.parametrize("count", [0, 33])
def test_share_count_out_of_range_fails(count):
    with pytest.raises(TrimError):
        trim_sign.shares(count)


def test_share_deck_keeps_the_circuit_and_its_settings():
    deck = trim_sign.share_deck(SERIAL, list(range(16, 24)))
    assert ".option reltol=1e-4" in deck
    assert ".options klu" in deck
    assert "xfold  inp inn" in deck
    assert ".nodeset v(xfold.dp)" in deck
    assert "1306n" not in deck
    assert "tran 100p 346.0n" in deck
    assert "threshold_16 find v(level) at=65.0n" in deck
    assert "threshold_15" not in deck and "threshold_24" not in deck
    assert deck.count("rst4") == 1 and deck.count("vstep") == 1


# ------------------------------------------------------------------------------
# Figures, known answers
# ------------------------------------------------------------------------------
def test_known_answer():
    # 4 mV a code: 64 mV down, 60 mV up; a 7 mV carry at 15 to 16
    thresholds = linear(0.004)
    for code in range(16, 32):
        thresholds[code] -= 0.003
    figures = trim_sign.deck_figures(thresholds)
    assert figures["range_low"] == pytest.approx(67.0)
    assert figures["range_high"] == pytest.approx(60.0)
    assert figures["range_mv"] == pytest.approx(60.0)
    assert figures["step_mv"] == pytest.approx(7.0)


@pytest.mark.parametrize("short_side", ["low", "high"])
def test_shorter_side_is_the_range(short_side):
    thresholds = linear(0.004)
    if short_side == "low":
        thresholds[0] -= 0.010
    else:
        thresholds[31] += 0.010
    figures = trim_sign.deck_figures(thresholds)
    assert figures["range_mv"] == pytest.approx(54.0 if short_side == "low" else 50.0)


def test_short_curve_fails():
    with pytest.raises(TrimError):
        trim_sign.deck_figures(linear(0.004)[:31])


# ------------------------------------------------------------------------------
# Joining the shares
# ------------------------------------------------------------------------------
def test_shares_join_in_code_order():
    parts = trim_sign.shares()
    thresholds = linear(0.004, 0.002)
    outputs = share_outputs(thresholds, parts)
    reversed_outputs = dict(reversed(list(outputs.items())))
    assert trim_sign.joined_output(reversed_outputs, parts) == pytest.approx(thresholds)


def test_missing_share_fails():
    parts = trim_sign.shares()
    outputs = share_outputs(linear(0.004), parts)
    del outputs["trim_sign_2"]
    with pytest.raises(TrimError):
        trim_sign.joined_output(outputs, parts)


def test_missing_threshold_fails():
    parts = trim_sign.shares()
    outputs = share_outputs(linear(0.004), parts)
    outputs["trim_sign_1"] = re.sub(r"threshold_12 .*\n", "", outputs["trim_sign_1"])
    with pytest.raises(TrimError):
        trim_sign.joined_output(outputs, parts)


def test_garbled_threshold_fails():
    parts = trim_sign.shares()
    outputs = share_outputs(linear(0.004), parts)
    outputs["trim_sign_3"] = outputs["trim_sign_3"].replace("threshold_30        =  ", "threshold_30        =  failed")
    with pytest.raises(TrimError):
        trim_sign.joined_output(outputs, parts)


def test_lost_search_within_a_share_fails():
    parts = trim_sign.shares()
    thresholds = linear(0.004)
    for code in range(13, 32):
        thresholds[code] -= 0.016
    with pytest.raises(TrimError):
        trim_sign.joined_output(share_outputs(thresholds, parts), parts)


def test_lost_search_at_a_share_start_fails():
    # code 16 is tracked from code 15, so a 20 mV carry there is lost
    parts = trim_sign.shares()
    thresholds = linear(0.004)
    for code in range(16, 32):
        thresholds[code] -= 0.016
    with pytest.raises(TrimError):
        trim_sign.joined_output(share_outputs(thresholds, parts), parts)


def test_wide_search_at_its_edge_fails():
    parts = trim_sign.shares()
    thresholds = linear(0.004)
    thresholds[0] = 0.255
    thresholds[1] = 0.250
    with pytest.raises(TrimError):
        trim_sign.joined_output(share_outputs(thresholds, parts), parts)


# ------------------------------------------------------------------------------
# Command, with a stand-in for ngspice
# ------------------------------------------------------------------------------
FAKE_NGSPICE = """#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
if "FAIL" in deck:
    sys.exit(1)
for code in re.findall(r"meas tran threshold_(\\d+)", deck):
    print("threshold_%s = %.6e" % (code, (16 - int(code)) * 0.004 + 0.002))
"""


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", "%s%s%s" % (binary, os.pathsep, os.environ["PATH"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_command_prints_figures(signoff_folder, capsys):
    assert trim_sign.main(["--jobs", "2"]) == 0
    out = capsys.readouterr().out
    assert "range_mv = 60.000" in out
    assert "step_mv = 4.000" in out
    assert "min_step_mv = 4.000" in out
    assert "mid_error_mv = 2.000" in out
    assert sorted(path.name for path in signoff_folder.glob("trim_sign_*")) == \
        ["trim_sign_0", "trim_sign_1", "trim_sign_2", "trim_sign_3"]


def test_command_fails_when_a_deck_fails(signoff_folder, monkeypatch, capsys):
    monkeypatch.setattr(trim_sign, "share_deck", lambda template, codes, reported: "* FAIL\n")
    assert trim_sign.main([]) == 1


def test_command_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_sign.main([]) == 1


@pytest.mark.parametrize("jobs", ["0", "5"])
def test_jobs_out_of_range_fail(signoff_folder, jobs):
    assert trim_sign.main(["--jobs", jobs]) == 1
