# ==============================================================================
# test_model_parameters.py  the model's parameter file and folding transfer
# ==============================================================================
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SYNTHETIC = os.path.join(ROOT, "tests", "cases", "model_parameters_synthetic.txt")
SOURCES = [os.path.join(ROOT, "tests", "model_loader_tb.sv"),
           os.path.join(ROOT, "model", "kisfad_core_model.sv")]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("loader") / "loader.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, check=True,
                   capture_output=True, text=True)
    return binary


def load(bench, path):
    result = subprocess.run(["vvp", "-n", bench, "+parameters=%s" % path],
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in values.items()}


def test_synthetic_file_reads_back(bench):
    code, values = load(bench, SYNTHETIC)
    assert code == 0
    assert values["fold_plus_half"] == pytest.approx(0.85 * 15.625, abs=1e-3)
    assert values["fold_plus_3"] == pytest.approx(0.85 * 93.75, abs=1e-3)
    assert values["fold_minus_20"] == pytest.approx(0.85 * 625.0, abs=1e-2)   # past the last point
    assert values["fold_plus_negative"] == pytest.approx(-0.85 * 93.75, abs=1e-3)
    assert values["gain_minus_15"] == pytest.approx(0.85, abs=1e-4)
    assert values["threshold_7_3"] == pytest.approx(0.85 * 7 * 31.25 + 13 * 5.0, abs=1e-3)
    assert values["sigma_15"] == pytest.approx(9.39)


def test_bent_transfer_is_interpolated(bench, tmp_path):
    text = open(SYNTHETIC).read()
    # gain 1.0 at 2 LSB and 0.5 at 4 LSB on the plus side
    text = text.replace("fold_plus      62.500 53.125", "fold_plus      62.500 62.500")
    text = text.replace("fold_plus      125.000 106.250", "fold_plus      125.000 62.500")
    path = tmp_path / "bent.txt"
    path.write_text(text)
    code, values = load(bench, path)
    assert code == 0
    assert values["fold_plus_3"] == pytest.approx(62.5, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing_threshold", "garbled", "short_line", "unknown",
                                    "missing_noise", "descending_fold", "absent"])
def test_damaged_file_fails(bench, tmp_path, damage):
    lines = open(SYNTHETIC).read().splitlines()
    if damage == "missing_threshold":
        lines = [line for line in lines if not line.startswith("threshold 9 ")]
    elif damage == "garbled":
        lines = [line.replace("0.6", "0.6x") if line.startswith("noise_mv") else line for line in lines]
    elif damage == "short_line":
        lines = [line.rsplit(" ", 1)[0] if line.startswith("threshold 4 ") else line for line in lines]
    elif damage == "unknown":
        lines.append("gain_plus 0.8")
    elif damage == "missing_noise":
        lines = [line for line in lines if not line.startswith("noise_mv")]
    elif damage == "descending_fold":
        lines = [line.replace("fold_minus     125.000", "fold_minus     12.000") for line in lines]
    path = tmp_path / "damaged.txt"
    if damage != "absent":
        path.write_text("\n".join(lines) + "\n")
    code, _ = load(bench, path)
    assert code != 0
