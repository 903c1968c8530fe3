from pathlib import Path

import pytest

from deck import run_bench

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_comparator.spice"


@pytest.mark.parametrize("known_mv", [3.217, -7.5])
def test_search_finds_known_threshold(known_mv):
    figures, log = run_bench("offset", STANDIN, {"standin_threshold": known_mv / 1000})
    assert "offset_mv" in figures, log[-2000:]
    assert abs(figures["offset_mv"] - known_mv) < 0.020


def test_search_prints_nothing_when_q_never_flips():
    figures, log = run_bench("offset", CASES / "standin_stuck.spice")
    assert "offset_mv" not in figures
    assert "+25 mV did not give q = 1" in log


def test_search_prints_nothing_without_a_decision():
    figures, log = run_bench("offset", CASES / "standin_undecided.spice")
    assert "offset_mv" not in figures
    assert "no decision" in log


# Known thresholds sit between the search's 12.2 uV grid points, where the stand-in decides cleanly
@pytest.mark.parametrize("slope", [0.0105, -0.0105])
def test_common_mode_shift_takes_the_spread_either_way(slope):
    figures, log = run_bench("cm_shift", STANDIN, {"standin_threshold": 0.001102, "standin_slope": slope})
    assert abs(figures["threshold_0v20_mv"] - (1.102 - 0.15 * slope * 1000)) < 0.02, log[-2000:]
    assert abs(figures["threshold_0v50_mv"] - (1.102 + 0.15 * slope * 1000)) < 0.02
    assert abs(figures["shift_mv"] - 3.15) < 0.03


@pytest.mark.parametrize("bus_offset_mv", [0.415, -0.415])
def test_test_bus_difference_is_the_path_offset(bus_offset_mv):
    figures, log = run_bench("testbus", STANDIN, {"standin_threshold": -0.002006,
                                                  "standin_bus_offset": bus_offset_mv / 1000})
    assert abs(figures["channel_mv"] + 2.006) < 0.02, log[-2000:]
    assert abs(figures["bus_mv"] - (bus_offset_mv - 2.006)) < 0.02
    assert abs(figures["difference_mv"] - 0.415) < 0.03


@pytest.mark.parametrize("up, down", [(0.046, 0.022), (0.022, 0.046)])
def test_supply_shift_takes_the_larger_edge_either_way(up, down):
    figures, log = run_bench("supply", STANDIN, {"standin_threshold": 0.001102,
                                                 "standin_supply_up": up, "standin_supply_down": down})
    assert abs(figures["quiet_mv"] - 1.102) < 0.02, log[-2000:]
    assert abs(figures["shift_phi1a_mv"] + 30 * down) < 0.03
    assert abs(figures["shift_phi2_mv"] - 30 * up) < 0.03
    assert abs(figures["shift_mv"] - 30 * max(up, down)) < 0.03
