import math
from pathlib import Path

import pytest

from deck import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "standin_noise.spice"
KT = 1.380649e-23 * 300.15


# The bench takes the latch's PMOS threshold from a kit device, so every run loads the kit's models
def run_noise(params=None, **options):
    return run_bench("noise", STANDIN, params, kit_models=True, **options)


def test_noise_refers_both_parts_to_the_input():
    figures, log = run_noise()
    assert "noise_mv" in figures, log[-3000:]
    sampled = 1000 * math.sqrt(2 * KT / 800e-15) / 0.75
    hold = 1000 * math.sqrt(KT / 75e-15)
    assert abs(figures["gain"] - 5) < 0.01
    assert abs(figures["alpha"] - 0.75) < 0.02
    assert abs(figures["sampled_mv"] / sampled - 1) < 0.05
    assert abs(figures["hold_mv"] / hold - 1) < 0.05
    assert abs(figures["noise_mv"] / math.hypot(sampled, hold) - 1) < 0.05


def test_noise_prints_nothing_when_the_pair_carries_no_current():
    figures, log = run_noise({"standin_mid": 1.15})
    assert "noise_mv" not in figures
    assert "does not carry its current" in log


def test_latch_share_is_the_integration_of_its_input_density():
    resistance = 1e3
    figures, log = run_noise({"standin_latch_r": resistance})
    assert "noise_mv" in figures, log[-3000:]
    threshold = figures["latch_threshold_v"]
    assert 0.2 < threshold < 0.6
    latch_time = 20e-15 * threshold / 100e-6
    assert abs(figures["latch_time_ps"] / (1e12 * latch_time) - 1) < 0.03
    band = 1 / (2 * latch_time) - 1e3
    latch = 1000 * math.sqrt(8 * KT * resistance * band) / (0.75 * 5)
    assert abs(figures["latch_mv"] / latch - 1) < 0.05
    total = math.sqrt(figures["sampled_mv"] ** 2 + figures["hold_mv"] ** 2 + latch**2)
    assert abs(figures["noise_mv"] / total - 1) < 0.02


def test_noise_prints_nothing_without_an_operating_point():
    figures, log = run_noise({"standin_unsolvable": 1}, timeout=300, strict=False)
    assert "noise_mv" not in figures
    assert "Transient op started" not in log
    assert "found no operating point" in log


def test_noise_prints_nothing_when_the_latch_never_falls():
    figures, log = run_noise({"standin_latch_current": 0}, strict=False)
    assert "noise_mv" not in figures
    assert "no output fall" in log


def test_kit_device_without_the_kit_models_fails():
    with pytest.raises(RuntimeError, match="unknown subckt"):
        run_bench("noise", STANDIN)
