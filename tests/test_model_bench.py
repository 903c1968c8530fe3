import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

from model.comparator import Figures, threshold_mv  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMES = "latch 4.5E-09 phi1a 1.3E-09 phi2 1.7E-09 clock 1.1E-09"
FIT = model_bench.FIT_COMMON_MODES_V
COMPARED = model_bench.COMPARED_COMMON_MODES_V
SWINGS = (-model_bench.SWING_V, 0.0, model_bench.SWING_V)


def point_lines(alpha=(0.7, 0.72), gain=(6.0, 6.6), charge_error=(0.4e-3, 0.43e-3), preamp_offset=(-0.3e-3, -0.36e-3),
                step=(-0.02, -0.05)):
    """Log lines of an ideal linear sampler and preamp with the given terms at the two fit points."""
    lines = []
    for index, cm in enumerate(FIT):
        for vd in SWINGS:
            top = -alpha[index] * vd + charge_error[index]
            pre = gain[index] * (-top - preamp_offset[index])
            bottom = cm + step[index]
            lines.append(f"record point cm {cm} vd {vd} top {top:.9e} pre {pre:.9e} bottom {bottom:.9e} {TIMES}")
    return lines


def search_lines(thresholds=(1.25, 1.2, 1.15, 1.1), latch_pre=0.002):
    levels = (model_bench.LATCH_COMMON_MODE_V, *COMPARED)
    lines = [f"record threshold cm {cm} mv {value}" for cm, value in zip(levels, thresholds)]
    lines.insert(1, f"record latch cm 0.2 vd {thresholds[0] / 1000} top 0 pre {latch_pre} bottom 0.18 {TIMES}")
    return lines


def log(*groups):
    return "\n".join(line for group in groups for line in group)


# BLOCK FIGURES


def test_terms_of_a_known_sampler_and_preamp():
    runs = model_bench.parse_log(log(point_lines()), searches=False)
    low = model_bench.block_figures(runs.points, 0.2)
    high = model_bench.block_figures(runs.points, 0.5)
    assert low["alpha"] == pytest.approx(0.7, rel=1e-6)
    assert low["gain"] == pytest.approx(6.0, rel=1e-6)
    assert low["charge_error_mv"] == pytest.approx(0.4, rel=1e-6)
    assert low["preamp_offset_mv"] == pytest.approx(-0.3, rel=1e-6)
    assert low["step_mv"] == pytest.approx(-20.0, rel=1e-6)
    assert high["alpha"] == pytest.approx(0.72, rel=1e-6)
    assert high["step_mv"] == pytest.approx(-50.0, rel=1e-6)


def test_signs_of_the_terms_follow_the_nodes():
    lines = point_lines(charge_error=(-0.4e-3, -0.4e-3), preamp_offset=(0.3e-3, 0.3e-3), step=(0.01, 0.03))
    figures = model_bench.block_figures(model_bench.parse_log(log(lines), searches=False).points, 0.2)
    assert figures["charge_error_mv"] == pytest.approx(-0.4, rel=1e-6)
    assert figures["preamp_offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(10.0, rel=1e-6)


def test_charge_law_of_a_known_log():
    # e_s rises by 0.03 mV while the step falls by 30 mV: alpha_p - alpha_n = -1000 ppm, e_0 = 0.38 mV
    runs = model_bench.parse_log(log(point_lines(), search_lines()), searches=True)
    figures = Figures.from_dict(model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"}))
    assert figures.law.alpha_difference == pytest.approx(-1e-3, rel=1e-5)
    assert figures.law.frozen_error_mv == pytest.approx(0.38, abs=1e-6)
    assert figures.law.step_slope_mv_per_v == pytest.approx(-100.0, rel=1e-6)
    assert figures.law.charge_error_mv(0.35) == pytest.approx(0.415, abs=1e-6)


def test_prediction_at_a_compared_point():
    runs = model_bench.parse_log(log(point_lines(), search_lines(latch_pre=0.003)), searches=True)
    figures = Figures.from_dict(model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"}))
    point = figures.point_at(0.35)
    assert point.alpha == pytest.approx(0.71, rel=1e-6)
    assert point.gain == pytest.approx(6.3, rel=1e-6)
    assert point.preamp_offset_mv == pytest.approx(-0.33, rel=1e-6)
    assert figures.latch_offset_mv == pytest.approx(3.0)
    expected = (0.415 - 0.33 + 3.0 / 6.3) / 0.71
    assert threshold_mv(point, 3.0) == pytest.approx(expected, abs=1e-6)
    assert threshold_mv(point, 3.0) == pytest.approx(0.790409, abs=1e-6)
    assert point.transistor_threshold_mv == pytest.approx(1.15)


def test_report_prints_the_error_at_the_compared_points_only():
    # the fit search at 0.2 V is far off and must not count
    thresholds = (9.0, 0.74, 0.7903, 0.86)
    runs = model_bench.parse_log(log(point_lines(), search_lines(thresholds, latch_pre=0.003)), searches=True)
    figures = Figures.from_dict(model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"}))
    lines = model_bench.report(figures, searches=True)
    printed = dict(line.split(" = ") for line in lines)
    model = {cm: threshold_mv(figures.point_at(cm), 3.0) for cm in COMPARED}
    assert float(printed["error_mv"]) == pytest.approx(max(abs(model[cm] - value) for cm, value in
                                                           zip(COMPARED, thresholds[1:])), abs=1e-4)
    assert float(printed["error_mv"]) == pytest.approx(0.1113, abs=2e-4)
    assert "systematic_offset_mv" not in printed
    assert {"model_threshold_0v25_mv", "threshold_0v45_mv", "alpha_difference_ppm", "step_0v50_mv"} <= set(printed)
    assert "model_threshold_0v20_mv" not in printed


def test_systematic_offset_at_nominal_is_the_worst_point():
    lines = point_lines(charge_error=(0.1e-3, 0.9e-3), preamp_offset=(0.0, 0.0))
    runs = model_bench.parse_log(log(lines), searches=False)
    figures = Figures.from_dict(model_bench.figures_record(runs, {}))
    printed = dict(line.split(" = ") for line in model_bench.report(figures, searches=False))
    assert float(printed["systematic_offset_mv"]) == pytest.approx(0.9 / 0.72, abs=1e-4)
    assert "error_mv" not in printed
    lines = point_lines(charge_error=(-0.9e-3, 0.1e-3), preamp_offset=(0.0, 0.0))
    figures = Figures.from_dict(model_bench.figures_record(model_bench.parse_log(log(lines), searches=False), {}))
    printed = dict(line.split(" = ") for line in model_bench.report(figures, searches=False))
    assert float(printed["systematic_offset_mv"]) == pytest.approx(0.9 / 0.7, abs=1e-4)


# DECK


def test_block_runs_take_no_figure_at_a_compared_point():
    text = model_bench.deck_text("header.spice", "cells.spice", searches=True, record=False)
    levels = {float(value) for value in re.findall(r"let model_cm\[\d\] = (\S+)", text)}
    assert levels == set(FIT)
    assert not levels & set(COMPARED)


def test_every_search_sets_its_bracket_and_only_the_first_is_wide():
    text = model_bench.deck_text("header.spice", "cells.spice", searches=True, record=True)
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if line == ".include benches/threshold.inc"]
    assert len(includes) == 1 + len(COMPARED)
    spans = []
    for index in includes:
        before = lines[max(0, index - 6):index]
        center = [line for line in before if line.startswith("let search_center_mv = ")]
        span = [line for line in before if line.startswith("let search_span_mv = ")]
        assert center and span, before
        spans.append(float(span[-1].split(" = ")[1]))
    assert spans == [0.0, 0.5, 0.5, 0.5]
    assert text.count("let search_center_mv = model_first_mv") == len(COMPARED)


def test_first_search_runs_at_the_latch_fit_point():
    text = model_bench.deck_text("header.spice", "cells.spice", searches=True)
    first = text.index(".include benches/threshold.inc")
    assert "let search_cm = 0.2\n" in text[:first]
    assert model_bench.LATCH_COMMON_MODE_V in FIT


def test_nominal_deck_has_no_search():
    text = model_bench.deck_text("header.spice", "cells.spice", searches=False)
    assert "threshold.inc" not in text


# FAILURES


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines + ["record point cm 0.2 vd 0 top  pre  bottom latch phi1a phi2 clock"],
    lambda lines: lines + ["record point cm 0.2 vd 0 top 1e-3 pre 2e-3 latch 4e-9 phi1a 1e-9 phi2 2e-9 clock 1e-9"],
    lambda lines: lines + ["record pointe cm 0.2 vd 0 top 1e-3 pre 2e-3 bottom 0.2 " + TIMES],
    lambda lines: lines + [lines[0]],
    lambda lines: lines + ["model: transient stopped at 3e-09 s"],
    lambda lines: lines + ["search: +25 mV did not give q = 1"],
    lambda lines: [line.replace("cm 0.5", "cm 0.35") for line in lines],
])
def test_missing_or_garbled_log_fails(damage):
    with pytest.raises(ValueError):
        model_bench.parse_log(log(damage(point_lines())), searches=False)


def test_a_widened_bracket_is_no_failure():
    lines = point_lines() + ["search: the bracket around -0.43335 mV did not hold, widening to -25/+25 mV"]
    model_bench.parse_log(log(lines, search_lines()), searches=True)
    lines = point_lines() + ["search: the bracket around -0.43335 mV did not hold, widening to -25/+25 mV later"]
    with pytest.raises(ValueError, match="failure"):
        model_bench.parse_log(log(lines, search_lines()), searches=True)


@pytest.mark.parametrize("cm", [0.2, 0.25, 0.35, 0.45])
def test_missing_threshold_fails(cm):
    lines = [line for line in search_lines() if not line.startswith(f"record threshold cm {cm} ")]
    with pytest.raises(ValueError, match="threshold"):
        model_bench.parse_log(log(point_lines(), lines), searches=True)


def test_threshold_where_none_was_searched_fails():
    lines = search_lines() + ["record threshold cm 0.5 mv 1.0"]
    with pytest.raises(ValueError, match="none was searched"):
        model_bench.parse_log(log(point_lines(), lines), searches=True)


def test_repeated_threshold_fails():
    lines = search_lines() + ["record threshold cm 0.35 mv 1.0"]
    with pytest.raises(ValueError, match="two thresholds"):
        model_bench.parse_log(log(point_lines(), lines), searches=True)


@pytest.mark.parametrize("latch", [
    f"record latch cm 0.2 vd 0.005 top 0 pre 0.02 bottom 0.2 {TIMES}",
    f"record latch cm 0.35 vd 0.00125 top 0 pre 0.02 bottom 0.2 {TIMES}",
])
def test_latch_point_off_the_threshold_fails(latch):
    lines = search_lines()
    lines[1] = latch
    with pytest.raises(ValueError, match="latch point"):
        model_bench.parse_log(log(point_lines(), lines), searches=True)


def test_missing_latch_point_fails():
    lines = [line for line in search_lines() if not line.startswith("record latch")]
    with pytest.raises(ValueError, match="latch points"):
        model_bench.parse_log(log(point_lines(), lines), searches=True)


def test_flat_step_fails():
    runs = model_bench.parse_log(log(point_lines(step=(-0.03, -0.03)), search_lines()), searches=True)
    with pytest.raises(ValueError, match="step"):
        Figures.from_dict(model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"}))


# SUPPLY RECORD
# A latch whose output difference at every offset is its input's distance from a balance point
# times a growing gain, so the balance is exact at every offset.

CENTER = 1.15e-3  # the threshold at 0.35 V in search_lines
HALF = model_bench.PAIR_HALF_V
OFFSETS = model_bench.OUTPUT_OFFSETS_S


def pair_lines(tag, top=1e-4, pre_at_center=2e-3, pre_per_v=-4.0, balance=2.0e-3, scale=3.0, growth=1.5):
    """Two runs at CENTER -+ HALF: top and pre at the latch_clk rise, outp - outn at each offset."""
    lines = []
    for vd in (CENTER - HALF, CENTER + HALF):
        pre = pre_at_center + pre_per_v * (vd - CENTER)
        outputs = [f"{scale * growth**index * (pre - balance):.9e}" for index in range(len(OFFSETS))]
        lines.append(f"record {tag} cm 0.35 vd {vd!r} top {top:.9e} pre {pre:.9e} bottom 0.33 {TIMES} "
                     f"out {' '.join(outputs)}")
    return lines


def edge_lines(latch=4.5e-9, phi1a=1.3e-9, phi2=1.7e-9):
    lead = model_bench.EDGE_LEAD_S
    starts = {"phi1a": phi1a - lead, "phi2": phi2 - lead, "latch": latch - lead,
              "regeneration": latch + model_bench.REGENERATION_DELAY_S - lead}
    return [f"record edge {phase} start {start!r}" for phase, start in starts.items()]


def record_log(**changes):
    pairs = {"quiet": {}, "raised": {"top": 1.3e-4, "pre_at_center": 1.7e-3, "balance": 2.6e-3},
             "edge_phi1a": {"top": 1.5e-4}, "edge_phi2": {"pre_at_center": 2.4e-3},
             "edge_latch": {"balance": 1.5e-3}, "edge_regeneration": {"balance": 2.3e-3}}
    for tag, values in changes.items():
        pairs[tag] = values
    lines = point_lines() + search_lines()
    for tag, values in pairs.items():
        if values is not None:
            lines += pair_lines(tag, **values)
    return log(lines, edge_lines())


def test_latch_balance_of_a_known_pair():
    runs = model_bench.parse_log(record_log(), searches=True, record=True)
    for index in range(len(OFFSETS)):
        assert model_bench.latch_balance_v(runs.pairs["quiet"], index) == pytest.approx(2.0e-3, abs=1e-12)
        assert model_bench.latch_balance_v(runs.pairs["raised"], index) == pytest.approx(2.6e-3, abs=1e-12)


def test_output_offset_is_the_latest_below_the_limit():
    # quiet: 3 mV * 1.5^i * 1 mV stays within 0.25 V up to i = 10, raised (1.9 mV away) up to i = 9
    runs = model_bench.parse_log(record_log(), searches=True, record=True)
    assert model_bench.output_index(runs.pairs["quiet"]) == 10
    assert model_bench.output_index(runs.pairs["raised"]) == 9
    assert model_bench.output_index(runs.pairs["quiet"], runs.pairs["raised"]) == 9
    assert model_bench.output_index(runs.pairs["raised"], runs.pairs["quiet"]) == 9


def test_output_offset_is_never_before_the_edges_settle():
    # within the limit only at 0.3 to 0.5 ns
    runs = model_bench.parse_log(record_log(quiet={"scale": 160.0, "growth": 1.2}), searches=True, record=True)
    with pytest.raises(ValueError, match="straddle"):
        model_bench.output_index(runs.pairs["quiet"])


def test_pair_that_does_not_straddle_the_balance_fails():
    runs = model_bench.parse_log(record_log(edge_latch={"balance": 3.5e-3}), searches=True, record=True)
    with pytest.raises(ValueError, match="straddle"):
        model_bench.output_index(runs.pairs["quiet"], runs.pairs["edge_latch"])


def test_supply_record_of_known_pairs():
    runs = model_bench.parse_log(record_log(), searches=True, record=True)
    figures = Figures.from_dict(model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"}))
    point = figures.point_at(0.35)
    gain = point.gain
    supply = model_bench.supply_record(runs, point)
    # raised: top +0.03 mV, pre -0.3 mV, balance +0.6 mV for 30 mV of supply
    assert supply["charge_error_mv_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert supply["preamp_offset_mv_per_v"] == pytest.approx((0.3 / gain - 0.03) / 0.03, rel=1e-6)
    assert supply["latch_offset_mv_per_v"] == pytest.approx(20.0, rel=1e-6)
    kicks = supply["kicks"]
    assert kicks["phi1a"]["charge_error_mv"] == pytest.approx(0.05, abs=1e-9)
    assert kicks["phi1a"]["preamp_offset_mv"] == pytest.approx(-0.05, abs=1e-9)
    assert kicks["phi2"]["preamp_offset_mv"] == pytest.approx(-0.4 / gain, abs=1e-9)
    assert kicks["latch"]["latch_offset_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert kicks["regeneration"]["latch_offset_mv"] == pytest.approx(0.3, abs=1e-9)
    assert supply["phi1a_fall_ns"] == pytest.approx(0.2)
    assert supply["phi2_rise_ns"] == pytest.approx(0.6)
    assert supply["latch_clk_rise_ns"] == pytest.approx(3.4)
    assert supply["decision_ns"] == pytest.approx(3.7)
    assert kicks["regeneration"]["edge_ns"] == pytest.approx(3.7)
    record = model_bench.figures_record(runs, {"SIGNOFF_SEED": "1"})
    record["supply"] = supply
    assert len(Figures.from_dict(record).supply.kicks) == 4


@pytest.mark.parametrize("tag", model_bench.PAIR_TAGS)
def test_record_run_without_a_pair_fails(tag):
    with pytest.raises(ValueError, match=tag):
        model_bench.parse_log(record_log(**{tag: None}), searches=True, record=True)


def test_record_pair_off_the_threshold_fails():
    text = record_log().replace(f"record edge_phi2 cm 0.35 vd {CENTER - HALF!r}", "record edge_phi2 cm 0.35 vd 0.001")
    with pytest.raises(ValueError, match="edge_phi2"):
        model_bench.parse_log(text, searches=True, record=True)


def test_record_edge_off_its_instant_fails():
    text = re.sub(r"record edge latch start \S+", "record edge latch start 1e-10", record_log())
    with pytest.raises(ValueError, match="latch edge"):
        model_bench.parse_log(text, searches=True, record=True)


def test_record_pair_without_outputs_fails():
    text = re.sub(r"( out [^\n]*)", "", record_log(), count=1)
    with pytest.raises(ValueError, match="output"):
        model_bench.parse_log(text, searches=True, record=True)


def test_pairs_outside_a_record_run_fail():
    with pytest.raises(ValueError, match="record"):
        model_bench.parse_log(record_log(), searches=True, record=False)
