# ==============================================================================
# trim_sign_post.py  smallest step and coverage of the sign trim
# ==============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure  # noqa: E402

SIGN = 0     # comparator index of the sign comparator


def sign_figures(text, sigma_mv):
    """Smallest step and coverage in mV; thresholds at the ADC input, ideal 0."""
    thresholds = trim_measure.read_thresholds(text, "threshold_")
    least = trim_measure.smallest_step(thresholds)
    error, reach, margin = trim_measure.coverage(thresholds, 0.0, sigma_mv / 1000)
    return {"min_step_mv": 1000 * least, "mid_error_mv": 1000 * error,
            "reach_mv": 1000 * reach, "sigma_mv": sigma_mv, "coverage_mv": 1000 * margin}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise trim_measure.TrimError("no bench output: %s" % error)
    sigma = trim_measure.read_sigma(ROOT / trim_measure.SIGMA_FILE)
    for name, value in sign_figures(text, sigma[SIGN]).items():
        print("%s = %.3f" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except trim_measure.TrimError as error:
        print("trim_sign_post: %s" % error, file=sys.stderr)
        sys.exit(1)
