from pathlib import Path

import pytest

from deck import run_bench

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_comparator.spice"
CONTROL = CASES / "standin_control.spice"


def test_ideal_comparator_makes_no_error():
    figures, log = run_bench("function", STANDIN)
    assert figures.get("errors") == 0, log[-2000:]
    assert figures.get("decisions") == 14
    assert 0 <= figures.get("excursion_pct") < 0.01


@pytest.mark.parametrize("threshold_mv, wrong", [(3.0, "0.002"), (-3.0, "-0.002")])
def test_offset_beyond_the_overdrive_misses_one_sign(threshold_mv, wrong):
    figures, log = run_bench("function", STANDIN, {"standin_threshold": threshold_mv / 1000})
    assert figures.get("errors") == 4, log[-2000:]
    assert figures.get("decisions") == 14
    missed = [line for line in log.splitlines() if line.startswith("sequence: cycle")]
    assert len(missed) == 4 and all(f"input {wrong}" in line for line in missed), missed


# The one run of cmp_ctrl's own RTL, co-simulated
def test_long_run_counts_every_judged_cycle():
    figures, log = run_bench("function_long", STANDIN, logic=True)
    assert figures.get("errors") == 0, log[-2000:]
    assert figures.get("decisions") == 29
    assert figures.get("control_errors") == 0


# Stuck on the channel, the control logic is wrong in every cycle but the first judged one, where
# the channel is selected and valid is still low. The six bus cycles also decide the idle channel.
def test_long_run_counts_a_stuck_control_logic():
    figures, log = run_bench("function_long", STANDIN, control=CASES / "standin_control_stuck.spice")
    assert figures.get("control_errors") == 32, log[-2000:]
    assert figures.get("decisions") == 29


# Of the 14 cycles of the function bench, 9 keep the last decision and 5 change it
@pytest.mark.parametrize("glitch_q, glitch_qb", [(0.12, 0.05), (0.05, 0.12)])
def test_held_output_past_a_tenth_of_vdd_is_wrong(glitch_q, glitch_qb):
    figures, log = run_bench("function", STANDIN, {"standin_glitch_q": glitch_q, "standin_glitch_qb": glitch_qb})
    assert figures.get("errors") == 9, log[-2000:]
    assert figures.get("decisions") == 14
    assert abs(figures.get("excursion_pct") - 12.0) < 0.1


def test_held_output_just_inside_a_tenth_of_vdd_is_right():
    figures, log = run_bench("function", STANDIN, {"standin_glitch_q": 0.095, "standin_glitch_qb": 0.095})
    assert figures.get("errors") == 0, log[-2000:]
    assert abs(figures.get("excursion_pct") - 9.5) < 0.1


def test_output_that_crosses_mid_supply_twice_is_wrong():
    figures, log = run_bench("function", STANDIN, {"standin_bounce": 1})
    assert figures.get("errors") == 5, log[-2000:]
    assert figures.get("decisions") == 14
    assert "crossings 3 and 3" in log


# 13 of the 29 judged cycles keep the last decision, the first of them because the unjudged
# cycles before it already decide its +2 mV. The glitch scales with the square wave's supply, so
# the largest is 20% of 1.23 V, which is 20.5% of the nominal 1.2 V.
def test_long_run_counts_a_glitch_on_both_paths():
    figures, log = run_bench("function_long", STANDIN, {"standin_glitch_qb": 0.2}, control=CONTROL)
    assert figures.get("decisions") == 29, log[-2000:]
    assert figures.get("control_errors") == 0
    assert figures.get("errors") == 13
    assert abs(figures.get("excursion_pct") - 20.5) < 0.1


def test_nothing_printed_when_no_output_holds_its_level():
    figures, log = run_bench("function", STANDIN, {"standin_toggle": 1})
    assert "errors" not in figures and "excursion_pct" not in figures
    assert "no judged cycle kept its level" in log


def test_power_counts_the_ip_and_its_bias_current():
    figures, log = run_bench("power", STANDIN, {"standin_load": "12k"})
    assert "power_uw" in figures, log[-2000:]
    assert abs(figures["power_uw"] - 1.2 * (1.2 / 12e3 + 10e-6) * 1e6) < 0.5
