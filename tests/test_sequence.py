from pathlib import Path

import pytest

from deck import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "standin_comparator.spice"


def test_ideal_comparator_makes_no_error():
    figures, log = run_bench("function", STANDIN)
    assert figures.get("errors") == 0, log[-2000:]
    assert figures.get("decisions") == 8


@pytest.mark.parametrize("threshold_mv, wrong", [(3.0, "0.002"), (-3.0, "-0.002")])
def test_offset_beyond_the_overdrive_misses_one_sign(threshold_mv, wrong):
    figures, log = run_bench("function", STANDIN, {"standin_threshold": threshold_mv / 1000})
    assert figures.get("errors") == 2, log[-2000:]
    assert figures.get("decisions") == 8
    missed = [line for line in log.splitlines() if line.startswith("sequence: cycle")]
    assert len(missed) == 2 and all(f"input {wrong}" in line for line in missed), missed


def test_long_run_counts_every_judged_cycle():
    figures, log = run_bench("function_long", STANDIN)
    assert figures.get("errors") == 0, log[-2000:]
    assert figures.get("decisions") == 24


def test_power_counts_the_ip_and_its_bias_current():
    figures, log = run_bench("power", STANDIN, {"standin_load": "12k"})
    assert "power_uw" in figures, log[-2000:]
    assert abs(figures["power_uw"] - 1.2 * (1.2 / 12e3 + 10e-6) * 1e6) < 0.5
