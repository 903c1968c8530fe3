from pathlib import Path

import pytest

from deck import run_bench

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_latch.spice"


# Known thresholds sit between the search's 1 uV grid points, as the ideal latch stalls the solver
# on a decision that balances on its edge
@pytest.mark.parametrize("rise_ns, fall_ns, hysteresis_mv",
                         [(0.7, 0.4, 0.4), (0.4, 0.7, 0.4), (0.7, 0.4, -0.4)])
def test_delay_takes_the_slower_edge_and_the_hysteresis_size(rise_ns, fall_ns, hysteresis_mv):
    figures, log = run_bench("delay", STANDIN, {
        "standin_threshold": 0.0011104, "standin_hysteresis": hysteresis_mv / 1000,
        "standin_rise_delay": rise_ns * 1e-9, "standin_fall_delay": fall_ns * 1e-9})
    assert "delay_ns" in figures, log[-3000:]
    assert abs(figures["delay_ns"] - max(rise_ns, fall_ns)) < 0.02
    assert abs(figures["hysteresis_mv"] - abs(hysteresis_mv)) < 0.03


# An overdrive of half the intended 2 mV leaves a threshold of 4 mV undecided from either side
@pytest.mark.parametrize("threshold_mv", [4.0004, -4.0004])
def test_overdrive_is_two_millivolts_beyond_a_large_threshold(threshold_mv):
    figures, log = run_bench("delay", STANDIN, {
        "standin_threshold": threshold_mv / 1000, "standin_hysteresis": 0,
        "standin_rise_delay": 0.5e-9, "standin_fall_delay": 0.5e-9})
    assert "delay_ns" in figures, log[-3000:]
    assert abs(figures["delay_ns"] - 0.5) < 0.02


# The clk fall to q figure is the phase delay plus the slower edge, not the latch delay alone
@pytest.mark.parametrize("phase_ns, rise_ns, fall_ns",
                         [(1.5, 0.7, 0.4), (1.5, 0.4, 0.7), (3.0, 0.4, 0.7)])
def test_clk_to_q_adds_the_phase_delay_to_the_slower_edge(phase_ns, rise_ns, fall_ns):
    figures, log = run_bench("delay", STANDIN, {
        "standin_threshold": 0.0011104, "standin_hysteresis": 0,
        "standin_phase_delay": phase_ns * 1e-9,
        "standin_rise_delay": rise_ns * 1e-9, "standin_fall_delay": fall_ns * 1e-9})
    assert "clk_to_q_ns" in figures, log[-3000:]
    assert abs(figures["clk_to_q_ns"] - (phase_ns + max(rise_ns, fall_ns))) < 0.03
    assert abs(figures["delay_ns"] - max(rise_ns, fall_ns)) < 0.02


def test_comparator_that_never_flips_gives_no_delay():
    figures, log = run_bench("delay", CASES / "standin_stuck.spice", strict=False)
    assert "delay_ns" not in figures
    assert "clk_to_q_ns" not in figures
