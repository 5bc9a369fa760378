# ==============================================================================
# test_offset_sigma.py  per-comparator sigma from offset bench logs
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import offset_sigma  # noqa: E402


def log_text(offsets):
    return "".join("offset_%d_mv = %.6e\n" % (k, value) for k, value in enumerate(offsets))


def write_samples(folder, count, spread):
    """Sample n puts comparator k at +-spread[k] mV, alternating."""
    for sample in range(1, count + 1):
        sign = 1 if sample % 2 else -1
        path = folder / ("tt_sample_%d" % sample)
        path.mkdir()
        (path / "run.log").write_text(log_text([sign * value for value in spread]))


def test_sigma_known_answer():
    assert offset_sigma.sample_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(2 / 3 ** 0.5)


def test_sigma_of_each_comparator_kept_apart():
    spread = [2.0] * 15 + [20.0]
    samples = [[value * (1 if n % 2 else -1) for value in spread] for n in range(50)]
    values = offset_sigma.sigmas(samples)
    assert values[15] == pytest.approx(10 * values[0])


def test_sample_is_read_in_comparator_order():
    text = log_text([float(k) for k in range(16)])
    assert offset_sigma.offsets_of_sample(text)[7] == pytest.approx(7.0)


def test_missing_comparator_fails():
    text = log_text([1.0] * 16).replace("offset_9_mv", "offset_x_mv")
    with pytest.raises(offset_sigma.SigmaError):
        offset_sigma.offsets_of_sample(text)


def test_garbled_value_fails():
    text = log_text([1.0] * 16).replace("1.000000e+00\noffset_3", "nan\noffset_3")
    with pytest.raises(offset_sigma.SigmaError):
        offset_sigma.offsets_of_sample(text)


def test_writes_constants(tmp_path):
    write_samples(tmp_path, 50, [3.0] * 16)
    output = tmp_path / "sigma.tsv"
    assert offset_sigma.main([str(tmp_path), "--run", "test", "-o", str(output)]) == 0
    rows = [line.split("\t") for line in output.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["comparator", "sigma_mv", "run"]
    assert float(rows[16][1]) == pytest.approx(3.03, abs=0.01)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, 20, [3.0] * 16)
    assert offset_sigma.main([str(tmp_path), "--run", "test", "-o", str(tmp_path / "out")]) != 0
