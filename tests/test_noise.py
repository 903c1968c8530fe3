import math
from pathlib import Path

from deck import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "standin_noise.spice"
KT = 1.380649e-23 * 300.15


def test_noise_refers_both_parts_to_the_input():
    figures, log = run_bench("noise", STANDIN)
    assert "noise_mv" in figures, log[-3000:]
    sampled = 1000 * math.sqrt(2 * KT / 800e-15) / 0.75
    hold = 1000 * math.sqrt(KT / 75e-15)
    assert abs(figures["gain"] - 5) < 0.01
    assert abs(figures["alpha"] - 0.75) < 0.02
    assert abs(figures["sampled_mv"] / sampled - 1) < 0.05
    assert abs(figures["hold_mv"] / hold - 1) < 0.05
    assert abs(figures["noise_mv"] / math.hypot(sampled, hold) - 1) < 0.05


def test_noise_prints_nothing_when_the_pair_carries_no_current():
    figures, log = run_bench("noise", STANDIN, {"standin_mid": 1.15})
    assert "noise_mv" not in figures
    assert "does not carry its current" in log
