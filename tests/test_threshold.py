from pathlib import Path

import pytest

from deck import run_bench

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_comparator.spice"


def runs(log):
    return log.count("Initial Transient Solution")


# The measure of the ideal stand-in grows in proportion to the input, so the search takes two
# bracket runs, a few interior runs and the repeat
@pytest.mark.parametrize("known_mv", [3.217, -7.5])
def test_search_finds_known_threshold(known_mv):
    figures, log = run_bench("offset", STANDIN, {"standin_threshold": known_mv / 1000})
    assert "offset_mv" in figures, log[-2000:]
    assert abs(figures["offset_mv"] - known_mv) < 0.002
    assert runs(log) <= 10


# A latch that regenerates fifteen times faster than its common mode falls gives a measure that
# is nearly flat away from the threshold, so regula falsi stalls and the bisection must take over
@pytest.mark.parametrize("known_mv", [3.217, -7.5])
def test_search_finds_threshold_when_the_measure_saturates(known_mv):
    figures, log = run_bench("offset", STANDIN, {"standin_threshold": known_mv / 1000,
                                                 "standin_regeneration": "0.01n"})
    assert "offset_mv" in figures, log[-2000:]
    assert abs(figures["offset_mv"] - known_mv) < 0.004
    assert runs(log) > 10


def test_search_prints_nothing_when_the_measure_is_not_monotonic():
    figures, log = run_bench("offset", STANDIN, {"standin_threshold": 0.003217, "standin_bump": 0.01})
    assert "offset_mv" not in figures
    assert "not monotonic" in log


def test_search_prints_nothing_when_q_never_flips():
    figures, log = run_bench("offset", CASES / "standin_stuck.spice")
    assert "offset_mv" not in figures
    assert "+25 mV did not give q = 1" in log


def test_search_prints_nothing_without_a_decision():
    figures, log = run_bench("offset", CASES / "standin_undecided.spice")
    assert "offset_mv" not in figures
    assert "no decision" in log


# Known thresholds sit between the search's 1 uV grid points. The 0.35 and 0.5 V searches start
# within 0.5 mV of the 0.2 V threshold, which holds for the small slope and fails for the large one.
@pytest.mark.parametrize("slope", [0.0105, -0.0105, 0.0011])
def test_common_mode_shift_takes_the_spread_either_way(slope):
    figures, log = run_bench("cm_shift", STANDIN, {"standin_threshold": 0.0011024, "standin_slope": slope})
    assert abs(figures["threshold_0v20_mv"] - (1.1024 - 0.15 * slope * 1000)) < 0.002, log[-2000:]
    assert abs(figures["threshold_0v50_mv"] - (1.1024 + 0.15 * slope * 1000)) < 0.002
    assert abs(figures["shift_mv"] - 300 * abs(slope)) < 0.003
    widened = log.count("did not hold, widening")
    assert widened == (2 if abs(slope) > 0.01 else 0)
    if widened == 0:
        assert runs(log) <= 22


@pytest.mark.parametrize("bus_offset_mv", [0.415, -0.415])
def test_test_bus_difference_is_the_path_offset(bus_offset_mv):
    figures, log = run_bench("testbus", STANDIN, {"standin_threshold": -0.002006,
                                                  "standin_bus_offset": bus_offset_mv / 1000})
    assert abs(figures["channel_mv"] + 2.006) < 0.002, log[-2000:]
    assert abs(figures["bus_mv"] - (bus_offset_mv - 2.006)) < 0.002
    assert abs(figures["difference_mv"] - 0.415) < 0.003


@pytest.mark.parametrize("up, down", [(0.046, 0.022), (0.022, 0.046)])
def test_supply_shift_takes_the_larger_edge_either_way(up, down):
    figures, log = run_bench("supply", STANDIN, {"standin_threshold": 0.001102,
                                                 "standin_supply_up": up, "standin_supply_down": down})
    assert abs(figures["quiet_mv"] - 1.102) < 0.002, log[-2000:]
    assert abs(figures["shift_phi1a_mv"] + 30 * down) < 0.003
    assert abs(figures["shift_phi2_mv"] - 30 * up) < 0.003
    assert abs(figures["shift_mv"] - 30 * max(up, down)) < 0.003
