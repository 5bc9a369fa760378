# ==============================================================================
# test_trim_measure.py  sign trim figures and the offset sigma file
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import trim_measure  # noqa: E402
import trim_sign_post  # noqa: E402
from trim_measure import TrimError  # noqa: E402

HEADER = "comparator\tsigma_mv\trun\n"


def linear(step_v, offset_v=0.0):
    return [offset_v + (16 - code) * step_v for code in range(32)]


def printed(thresholds):
    return "\n".join("threshold_%-2d        =  %.6e" % (code, value) for code, value in enumerate(thresholds))


def sigma_rows(values):
    return HEADER + "".join("%d\t%s\tstep 1, test\n" % (k, value) for k, value in values.items())


# ------------------------------------------------------------------------------
# Sign trim figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv, reach_mv", [(5, 60), (-5, 64)])
def test_sign_known_answer(offset_mv, reach_mv):
    # 4 mV a code; 5 mV high needs codes 16 to 31, 5 mV low codes 0 to 16
    figures = trim_sign_post.sign_figures(printed(linear(0.004, offset_mv / 1000)), 12.0)
    assert figures["min_step_mv"] == pytest.approx(4.0)
    assert figures["mid_error_mv"] == pytest.approx(offset_mv)
    assert figures["reach_mv"] == pytest.approx(reach_mv)
    assert figures["coverage_mv"] == pytest.approx(reach_mv - 5 - 48)


def test_sign_reversed_carry():
    # the step 15 to 16 of the first cut: +4.99 mV to +5.26 mV
    thresholds = linear(0.0055, 0.0)
    thresholds[15] = 0.00499
    thresholds[16] = 0.00526
    figures = trim_sign_post.sign_figures(printed(thresholds), 16.3)
    assert figures["min_step_mv"] == pytest.approx(-0.27)


def test_sign_garbled_threshold_fails():
    text = printed(linear(0.004)).replace("threshold_7         =  ", "threshold_7         =  nan")
    with pytest.raises(TrimError):
        trim_sign_post.sign_figures(text, 16.3)


def test_sign_post_without_bench_output_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_sign_post.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0


def test_sign_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(printed(linear(0.004)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_sign_post.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0
    assert "min_step_mv = 4.000" in result.stdout
    assert "coverage_mv = " in result.stdout


def test_zero_sigma_fails():
    with pytest.raises(TrimError):
        trim_measure.coverage(linear(0.004), 0.0, 0.0)


# ------------------------------------------------------------------------------
# Offset sigma file
# ------------------------------------------------------------------------------
def test_reads_sigma(tmp_path):
    path = tmp_path / "sigma.tsv"
    path.write_text(sigma_rows({k: 10 + k / 10 for k in range(16)}))
    sigma = trim_measure.read_sigma(path)
    assert sigma[0] == pytest.approx(10.0)
    assert sigma[15] == pytest.approx(11.5)


def test_project_sigma_file_reads():
    sigma = trim_measure.read_sigma(ROOT / trim_measure.SIGMA_FILE)
    assert sorted(sigma) == list(range(16))


def test_missing_sigma_file_fails(tmp_path):
    with pytest.raises(TrimError):
        trim_measure.read_sigma(tmp_path / "none.tsv")


def test_missing_sigma_row_fails(tmp_path):
    path = tmp_path / "sigma.tsv"
    path.write_text(sigma_rows({k: 16.3 for k in range(16) if k != 9}))
    with pytest.raises(TrimError):
        trim_measure.read_sigma(path)


@pytest.mark.parametrize("value", ["16,3", "x", "-16.3", "0", "inf"])
def test_garbled_sigma_fails(tmp_path, value):
    rows = {k: 16.3 for k in range(16)}
    rows[4] = value
    path = tmp_path / "sigma.tsv"
    path.write_text(sigma_rows(rows))
    with pytest.raises(TrimError):
        trim_measure.read_sigma(path)


@pytest.mark.parametrize("text", [
    "comparator sigma_mv run\n" + "".join("%d\t16.3\tr\n" % k for k in range(16)),
    HEADER + "".join("%d\t16.3\tr\n" % k for k in range(16)) + "3\t16.3\tr\n",
    HEADER + "".join("%d\t16.3\tr\n" % k for k in range(16)) + "16\t16.3\tr\n",
    HEADER + "".join("%d\t16.3\n" % k for k in range(16)),
])
def test_bad_header_repeat_or_short_row_fails(tmp_path, text):
    path = tmp_path / "sigma.tsv"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim_measure.read_sigma(path)


# ------------------------------------------------------------------------------
# Tap gain of the reference file
# ------------------------------------------------------------------------------
def test_tap_gain_is_read(tmp_path):
    path = tmp_path / "reference.spice"
    path.write_text("* banner\n.param tap_gain = 0.86\n.param ref_half = {tap_gain / 4}\n")
    assert trim_measure.read_tap_gain(path) == pytest.approx(0.86)


def test_tap_gain_missing_fails(tmp_path):
    path = tmp_path / "reference.spice"
    path.write_text(".param ref_half = 0.2\n")
    with pytest.raises(trim_measure.TrimError):
        trim_measure.read_tap_gain(path)


def test_tap_gain_garbled_fails(tmp_path):
    path = tmp_path / "reference.spice"
    path.write_text(".param tap_gain = {0.8 * 1.1}\n")
    with pytest.raises(trim_measure.TrimError):
        trim_measure.read_tap_gain(path)


def test_project_reference_holds_a_gain():
    assert 0.7 < trim_measure.read_tap_gain(ROOT / trim_measure.REFERENCE) < 0.95


def test_sigma_file_comments_are_skipped(tmp_path):
    path = tmp_path / "sigma.tsv"
    rows = "".join("%d\t10.0\trun\n" % k for k in range(16))
    path.write_text("# generated\ncomparator\tsigma_mv\trun\n" + rows)
    assert trim_measure.read_sigma(path)[15] == pytest.approx(10.0)


# ------------------------------------------------------------------------------
# Signoff environment
# ------------------------------------------------------------------------------
def test_signoff_paths_in_order(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    assert trim_measure.signoff_paths() == (str(tmp_path / "header.spice"),
                                            str(tmp_path / "netlist.spice"),
                                            str(tmp_path / "run"))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_paths_missing_fails(monkeypatch, name):
    for each in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(each, "x")
    monkeypatch.delenv(name)
    with pytest.raises(TrimError):
        trim_measure.signoff_paths()
