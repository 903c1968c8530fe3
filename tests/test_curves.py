import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("curves", ROOT / "benches" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

LOG = """curve threshold -0.238037
curve_latch         =  5.568624e-08
curve point 0.5 2.0314
curve point 2 1.6
curve point 10 1.05
"""


def test_delay_log_gives_threshold_and_points(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    threshold, points = curves.read_delay_log(log)
    assert threshold == pytest.approx(-0.238037)
    assert points == [(0.5, 2.0314), (2.0, 1.6), (10.0, 1.05)]


@pytest.mark.parametrize("text", [
    LOG.replace("curve threshold -0.238037\n", ""),
    LOG + "curve point 20 \n",
    LOG + "curve: q did not rise at 0.1 mV of overdrive\n",
    "curve threshold 0.1\ncurve point 2 1.6\n",
])
def test_missing_or_garbled_delay_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        curves.read_delay_log(log)
