import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from model.comparator import (
    PHASES,
    CommonMode,
    Figures,
    Kick,
    Supply,
    SupplyBench,
    agreement_error_mv,
    agreement_errors_mv,
    decides_high,
    edge_shift_mv,
    latch_referred_mv,
    loop_noise_mv,
    noise_shares_mv,
    phase_shifts_mv,
    preamp_difference_mv,
    sampled_noise_mv,
    static_phase_shift_mv,
    supply_agreement,
    supply_shift_mv,
    systematic_offset_mv,
    threshold_mv,
    top_plate_difference_mv,
    total_noise_mv,
    worst_phase,
    worst_systematic_offset_mv,
)
from model.mismatch import (
    MODELS,
    offset_terms,
    read_devices,
    read_kit,
    referred_sigma_mv,
    sample_thresholds,
    threshold_sigma_mv,
)

CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "model_figures.json"
BOLTZMANN = 1.380649e-23

POINT = CommonMode(common_mode_v=0.35, alpha=0.7, charge_error_mv=0.31, gain=6.1,
                   preamp_offset_mv=-0.42, transistor_threshold_mv=0.62)
KICKS = (Kick("phi1a", 0.2, 0.02, 0.01, -0.05), Kick("phi2", 0.6, -0.03, 0.0, 0.1),
         Kick("latch", 3.0, 0.0, -0.02, 0.3), Kick("regeneration", 3.3, 0.0, 0.0, -0.4))
SUPPLY = Supply(step_v=0.03, charge_error_mv_per_v=1.0, preamp_offset_mv_per_v=2.0, latch_offset_mv_per_v=5.0,
                phi1a_fall_ns=0.2, phi2_rise_ns=0.6, latch_clk_rise_ns=3.0, decision_ns=3.3, kicks=KICKS)


def example():
    return json.loads(EXAMPLE.read_text())


def write(tmp_path, data):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(data))
    return path


# THRESHOLD


def test_threshold_adds_the_three_terms_over_alpha():
    assert threshold_mv(POINT, 3.0) == pytest.approx((0.31 - 0.42 + 3.0 / 6.1) / 0.7, abs=1e-9)
    assert threshold_mv(POINT, 3.0) == pytest.approx(0.545433, abs=1e-6)


@pytest.mark.parametrize("charge, preamp, latch, expected", [
    (0.7, 0.0, 0.0, 1.0),
    (0.0, 0.7, 0.0, 1.0),
    (0.0, 0.0, 6.1 * 0.7, 1.0),
    (-0.7, 0.0, 0.0, -1.0),
])
def test_each_term_moves_the_threshold_up_with_its_own_sign(charge, preamp, latch, expected):
    point = replace(POINT, charge_error_mv=charge, preamp_offset_mv=preamp)
    assert threshold_mv(point, latch) == pytest.approx(expected, abs=1e-9)


def test_decision_flips_at_the_threshold():
    for point in Figures.from_json(EXAMPLE).common_modes:
        threshold = threshold_mv(point, 3.0)
        assert decides_high(point, threshold + 1e-3, 3.0)
        assert not decides_high(point, threshold - 1e-3, 3.0)


def test_signal_path_signs():
    point = replace(POINT, charge_error_mv=0.0, preamp_offset_mv=0.0)
    assert top_plate_difference_mv(point, 10.0) == pytest.approx(-7.0)
    assert preamp_difference_mv(point, 10.0) == pytest.approx(42.7)
    assert decides_high(point, 10.0, 0.0)
    assert not decides_high(point, -10.0, 0.0)


def test_systematic_offset_leaves_out_the_latch():
    assert systematic_offset_mv(POINT) == pytest.approx((0.31 - 0.42) / 0.7, abs=1e-9)


# CHARGE LAW AND PREDICTION


def test_example_charge_law():
    # e_s rises by 0.03 mV while the step falls by 30 mV
    law = Figures.from_json(EXAMPLE).law
    assert law.alpha_difference == pytest.approx(-1e-3, rel=1e-9)
    assert law.frozen_error_mv == pytest.approx(0.23, abs=1e-9)
    assert law.step_slope_mv_per_v == pytest.approx(-100.0, rel=1e-9)
    assert law.step_mv(0.35) == pytest.approx(-35.0, abs=1e-9)
    assert law.charge_error_mv(0.25) == pytest.approx(0.255, abs=1e-9)
    assert law.charge_error_mv(0.45) == pytest.approx(0.275, abs=1e-9)


def test_law_separates_frozen_charge_from_the_alpha_difference():
    data = example()
    data["fit_points"][0].update(charge_error_mv=0.5, step_mv=-10.0)
    data["fit_points"][1].update(charge_error_mv=0.5, step_mv=-40.0)
    law = Figures.from_dict(data).law
    assert law.alpha_difference == pytest.approx(0.0, abs=1e-12)
    assert law.frozen_error_mv == pytest.approx(0.5, abs=1e-12)
    data["fit_points"][0].update(charge_error_mv=0.02, step_mv=10.0)
    data["fit_points"][1].update(charge_error_mv=0.08, step_mv=40.0)
    law = Figures.from_dict(data).law
    assert law.alpha_difference == pytest.approx(2e-3, rel=1e-9)
    assert law.frozen_error_mv == pytest.approx(0.0, abs=1e-12)


def test_prediction_at_a_compared_point():
    figures = Figures.from_json(EXAMPLE)
    point = figures.point_at(0.35)
    assert (point.alpha, point.gain) == (pytest.approx(0.70), pytest.approx(6.1))
    assert point.charge_error_mv == pytest.approx(0.265, abs=1e-9)
    assert point.preamp_offset_mv == pytest.approx(-0.425, abs=1e-9)
    assert threshold_mv(point, 3.0) == pytest.approx((0.265 - 0.425 + 3.0 / 6.1) / 0.7, abs=1e-9)
    assert threshold_mv(point, 3.0) == pytest.approx(0.474005, abs=1e-6)
    point = figures.point_at(0.25)
    assert point.alpha == pytest.approx(0.69 + 0.02 / 6, abs=1e-9)
    assert point.gain == pytest.approx(5.6 + 1.0 / 6, abs=1e-9)


def test_prediction_keeps_to_the_fit_points():
    figures = Figures.from_json(EXAMPLE)
    with pytest.raises(ValueError, match="outside"):
        figures.predict(0.55)
    with pytest.raises(ValueError, match="compared"):
        figures.point_at(0.2)


def test_example_agreement():
    figures = Figures.from_json(EXAMPLE)
    expected = [0.5291796 - 0.66, 0.4740047 - 0.6, 0.4240395 - 0.52]
    assert agreement_errors_mv(figures) == pytest.approx(expected, abs=1e-6)
    assert agreement_error_mv(figures) == pytest.approx(0.66 - 0.5291796, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.1, -0.3, 0.2), (-0.3, 0.1, 0.2), (0.05, 0.2, -0.3)])
def test_agreement_picks_the_largest_error_in_any_order(errors):
    data = example()
    figures = Figures.from_dict(data)
    for entry, error in zip(data["compared"], errors):
        point = figures.predict(entry["common_mode_v"])
        entry["transistor_threshold_mv"] = threshold_mv(point, 3.0) - error
    assert agreement_error_mv(Figures.from_dict(data)) == pytest.approx(0.3, abs=1e-9)


def test_agreement_ignores_the_latch_fit_search():
    data = example()
    data["latch_threshold_mv"] = 40.0
    assert agreement_error_mv(Figures.from_dict(data)) == pytest.approx(0.66 - 0.5291796, abs=1e-6)


def test_agreement_without_a_threshold_fails():
    data = example()
    data["compared"][2]["transistor_threshold_mv"] = None
    with pytest.raises(ValueError, match="0.45"):
        agreement_error_mv(Figures.from_dict(data))
    data = example()
    data["latch_offset_mv"] = None
    with pytest.raises(ValueError, match="latch offset"):
        agreement_error_mv(Figures.from_dict(data))


@pytest.mark.parametrize("charge, expected", [((0.25, 0.28), (0.28 - 0.45) / 0.71),
                                              ((0.65, 0.28), (0.65 - 0.4) / 0.69)])
def test_systematic_offset_is_the_worst_point_in_any_order(charge, expected):
    data = example()
    data["fit_points"][0]["charge_error_mv"], data["fit_points"][1]["charge_error_mv"] = charge
    assert worst_systematic_offset_mv(Figures.from_dict(data)) == pytest.approx(expected, abs=1e-9)


def test_curves_read_the_compared_points():
    figures = Figures.from_json(EXAMPLE)
    assert [point.common_mode_v for point in figures.common_modes] == [0.25, 0.35, 0.45]
    assert [point.transistor_threshold_mv for point in figures.common_modes] == [0.66, 0.6, 0.52]


# FIGURES FILE


def test_example_reads_every_section():
    figures = Figures.from_json(EXAMPLE)
    assert [point.common_mode_v for point in figures.fit_points] == [0.2, 0.5]
    assert figures.supply == SUPPLY
    assert figures.supply_bench == SupplyBench(0.6, {"phi1a": 0.03, "phi2": -0.02, "latch": 0.05,
                                                      "regeneration": -0.1})
    assert figures.noise.latch_mv == 0.149
    assert figures.noise.sampled_mv == 0.197
    assert figures.mismatch is True
    assert figures.latch_common_mode_v == 0.2


@pytest.mark.parametrize("field", ["corner", "vdd_v", "temp_c", "mismatch", "capacitance_ff", "fit_points",
                                   "compared", "latch_offset_mv", "latch_common_mode_v", "latch_threshold_mv"])
def test_missing_field_raises(tmp_path, field):
    data = example()
    del data[field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("field", ["common_mode_v", "alpha", "charge_error_mv", "gain", "preamp_offset_mv", "step_mv"])
def test_missing_fit_point_field_raises(tmp_path, field):
    data = example()
    del data["fit_points"][1][field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("section, field", [
    ("supply", "decision_ns"), ("supply", "phi2_rise_ns"), ("supply", "step_v"), ("noise", "latch_mv"),
    ("noise", "sampled_mv"), ("supply_bench", "regeneration_mv"), ("supply_bench", "quiet_mv"),
])
def test_missing_optional_section_field_raises(tmp_path, section, field):
    data = example()
    del data[section][field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("phase", PHASES)
def test_missing_kick_raises(tmp_path, phase):
    data = example()
    del data["supply"]["kicks"][phase]
    with pytest.raises(ValueError, match=phase):
        Figures.from_json(write(tmp_path, data))


def test_kick_off_its_instant_raises(tmp_path):
    data = example()
    data["supply"]["kicks"]["phi2"]["edge_ns"] = 1.6
    with pytest.raises(ValueError, match="phi2"):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("change", [
    ("alpha", 0), ("alpha", -0.5), ("alpha", 1.2), ("gain", 0), ("gain", -6.1),
    ("charge_error_mv", "0.31"), ("preamp_offset_mv", None), ("step_mv", True),
    ("common_mode_v", [0.5]),
])
def test_garbled_fit_point_raises(tmp_path, change):
    field, value = change
    data = example()
    data["fit_points"][1][field] = value
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


def test_nan_raises(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(EXAMPLE.read_text().replace('"charge_error_mv": 0.25', '"charge_error_mv": NaN'))
    with pytest.raises(ValueError, match="NaN|charge_error_mv"):
        Figures.from_json(path)


def test_infinity_raises(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(EXAMPLE.read_text().replace('"latch_offset_mv": 3.0', '"latch_offset_mv": Infinity'))
    with pytest.raises(ValueError, match="Infinity|latch_offset_mv"):
        Figures.from_json(path)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_number_from_a_dict_raises(value):
    data = example()
    data["fit_points"][0]["gain"] = value
    with pytest.raises(ValueError, match="gain"):
        Figures.from_dict(data)


def test_truncated_file_raises(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(EXAMPLE.read_text()[:200])
    with pytest.raises(ValueError):
        Figures.from_json(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        Figures.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("fit_points", [[], "0.35", [{"common_mode_v": 0.2}]])
def test_garbled_fit_points_raise(tmp_path, fit_points):
    data = example()
    data["fit_points"] = fit_points
    with pytest.raises(ValueError, match="fit_points|missing"):
        Figures.from_json(write(tmp_path, data))


def test_three_fit_points_raise(tmp_path):
    data = example()
    data["fit_points"].append(dict(data["fit_points"][0], common_mode_v=0.3))
    with pytest.raises(ValueError, match="two"):
        Figures.from_json(write(tmp_path, data))


def test_repeated_fit_point_raises(tmp_path):
    data = example()
    data["fit_points"][1]["common_mode_v"] = 0.2
    with pytest.raises(ValueError, match="repeat"):
        Figures.from_json(write(tmp_path, data))


def test_flat_step_raises(tmp_path):
    data = example()
    data["fit_points"][1]["step_mv"] = -20.2
    with pytest.raises(ValueError, match="step"):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("level", [0.2, 0.5, 0.55, 0.1])
def test_compared_point_at_or_beyond_a_fit_point_raises(tmp_path, level):
    data = example()
    data["compared"][1]["common_mode_v"] = level
    with pytest.raises(ValueError, match="between"):
        Figures.from_json(write(tmp_path, data))


def test_repeated_compared_point_raises(tmp_path):
    data = example()
    data["compared"][2]["common_mode_v"] = 0.35
    with pytest.raises(ValueError, match="repeat"):
        Figures.from_json(write(tmp_path, data))


def test_no_compared_point_raises(tmp_path):
    data = example()
    data["compared"] = []
    with pytest.raises(ValueError, match="compared"):
        Figures.from_json(write(tmp_path, data))


def test_latch_off_the_fit_points_raises(tmp_path):
    data = example()
    data["latch_common_mode_v"] = 0.35
    with pytest.raises(ValueError, match="latch_common_mode_v"):
        Figures.from_json(write(tmp_path, data))


def test_misspelt_section_raises(tmp_path):
    data = example()
    data["suply"] = data.pop("supply")
    with pytest.raises(ValueError, match="suply"):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("instants", [(3.0, 0.6, 0.2, 3.3), (0.2, 0.6, 3.3, 3.0), (0.2, 0.6, 3.0, 51.0),
                                      (-0.1, 0.6, 3.0, 3.3), (0.2, 0.1, 3.0, 3.3)])
def test_supply_instants_out_of_order_raise(tmp_path, instants):
    data = example()
    data["supply"].update(zip(["phi1a_fall_ns", "phi2_rise_ns", "latch_clk_rise_ns", "decision_ns"], instants))
    with pytest.raises(ValueError, match="instants"):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("field, value", [("mismatch", 1), ("corner", ""), ("capacitance_ff", 0)])
def test_garbled_top_field_raises(tmp_path, field, value):
    data = copy.deepcopy(example())
    data[field] = value
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


# NOISE


def test_kt_c_terms_match_the_noise_bench_standin():
    # tests/cases/standin_noise.spice: 600 fF, 200 fF a top plate, 27 C
    kt = BOLTZMANN * 300.15
    sampled = 1000 * math.sqrt(2 * kt / 800e-15) / 0.75
    assert sampled_noise_mv(0.75, 600, 27) == pytest.approx(sampled, rel=1e-9)
    assert sampled_noise_mv(0.75, 600, 27) == pytest.approx(0.13571, abs=1e-5)
    assert loop_noise_mv(0.75, 600, 27) == pytest.approx(1000 * math.sqrt(kt / 75e-15), rel=1e-9)
    assert loop_noise_mv(0.75, 600, 27) == pytest.approx(0.23506, abs=1e-5)


def test_kt_c_terms_at_the_fast_cold_noise_run():
    # alpha 0.67 at fast_cold and 125 C (doc/failures.rst, Slower latch after extraction)
    assert sampled_noise_mv(0.67, 600, 125) == pytest.approx(0.16537, abs=1e-5)
    assert loop_noise_mv(0.67, 600, 125) == pytest.approx(0.23564, abs=1e-5)


def test_noise_counts_each_share_once():
    figures = Figures.from_json(EXAMPLE)
    point = figures.point_at(0.35)
    shares = noise_shares_mv(point, 600, figures.noise)
    assert set(shares) == {"sampled", "hold", "latch"}
    assert shares["sampled"] == pytest.approx(sampled_noise_mv(0.7, 600, 125), rel=1e-12)
    assert shares["sampled"] == pytest.approx(0.16179, abs=1e-5)
    assert shares["hold"] == 0.207
    assert shares["latch"] == 0.149
    assert total_noise_mv(shares.values()) == pytest.approx(math.sqrt(0.16179**2 + 0.207**2 + 0.149**2), abs=1e-5)
    assert total_noise_mv(shares.values()) == pytest.approx(0.30204, abs=1e-5)


def test_noise_shares_add_in_power():
    # sampled, hold and latch shares of the fast_cold run at 125 C (README, Results)
    assert total_noise_mv([0.197, 0.207, 0.149]) == pytest.approx(0.322, abs=5e-4)
    assert total_noise_mv([0.3, 0.4]) == pytest.approx(0.5, abs=1e-12)


def test_latch_share_is_referred_through_alpha_and_gain():
    assert latch_referred_mv(2.0, 0.5, 4.0) == pytest.approx(1.0)


def test_loop_noise_needs_a_top_plate_capacitance():
    with pytest.raises(ValueError):
        loop_noise_mv(1.0, 600, 27)


# SUPPLY COUPLING


def test_supply_shift_known_answers():
    latch = 5.0 / 6.1
    shift = supply_shift_mv(POINT, SUPPLY, 0.1, 0.03, -0.03)
    assert shift == pytest.approx(-0.03 * (1.0 + 2.0 + latch) / 0.7, abs=1e-9)
    shift = supply_shift_mv(POINT, SUPPLY, 40.0, 0.03, -0.03)
    assert shift == pytest.approx(0.03 * (1.0 + 2.0 + latch) / 0.7, abs=1e-9)


@pytest.mark.parametrize("instant, sensitivity", [(0.2, 1.0), (3.0, 2.0), (3.3, 5.0 / 6.1)])
def test_an_edge_just_before_an_instant_moves_its_term_and_just_after_does_not(instant, sensitivity):
    before = supply_shift_mv(POINT, SUPPLY, instant - 0.001, 0.03, -0.03)
    after = supply_shift_mv(POINT, SUPPLY, instant + 0.001, 0.03, -0.03)
    assert after - before == pytest.approx(0.06 * sensitivity / 0.7, abs=1e-9)


def test_static_phase_shift_is_the_mean_of_both_sides():
    latch = 5.0 / 6.1
    # phi1a fall, falling: e_s sees either side, Vos_pre and Vos_latch the low side
    assert static_phase_shift_mv(POINT, SUPPLY, "phi1a") == pytest.approx(-0.03 * (2.0 + latch) / 0.7, abs=1e-9)
    # phi2 rise, rising: e_s low, the rest high
    assert static_phase_shift_mv(POINT, SUPPLY, "phi2") == pytest.approx(0.03 * (-1.0 + 2.0 + latch) / 0.7, abs=1e-9)
    # 0.3 ns after latch_clk, rising: e_s and Vos_pre low, Vos_latch on the edge
    assert static_phase_shift_mv(POINT, SUPPLY, "regeneration") == pytest.approx(-0.03 * 3.0 / 0.7, abs=1e-9)


def test_edge_shift_refers_each_term_to_the_input():
    assert edge_shift_mv(POINT, KICKS[0]) == pytest.approx((0.02 + 0.01 - 0.05 / 6.1) / 0.7, abs=1e-9)
    assert edge_shift_mv(POINT, KICKS[3]) == pytest.approx(-0.4 / 6.1 / 0.7, abs=1e-9)
    assert edge_shift_mv(POINT, KICKS[3]) == pytest.approx(-0.093677, abs=1e-6)


def test_phase_shifts_split_static_and_kick():
    shifts = phase_shifts_mv(POINT, SUPPLY)
    assert list(shifts) == list(PHASES)
    for kick in KICKS:
        static, pulse, model = shifts[kick.phase]
        assert model == pytest.approx(edge_shift_mv(POINT, kick), abs=1e-12)
        assert static == pytest.approx(static_phase_shift_mv(POINT, SUPPLY, kick.phase), abs=1e-12)
        assert static + pulse == pytest.approx(model, abs=1e-12)
    assert shifts["regeneration"][1] == pytest.approx(-0.093677 + 0.03 * 3.0 / 0.7, abs=1e-6)


def test_phase_shifts_need_the_kicks():
    with pytest.raises(ValueError, match="kick"):
        phase_shifts_mv(POINT, replace(SUPPLY, kicks=()))


@pytest.mark.parametrize("shifts, expected", [
    ({"phi1a": 0.1, "phi2": -0.3, "latch": 0.2, "regeneration": 0.0}, ("phi2", -0.3)),
    ({"phi1a": 0.0, "phi2": 0.2, "latch": 0.1, "regeneration": -0.3}, ("regeneration", -0.3)),
    ({"phi1a": -0.3, "phi2": 0.2, "latch": 0.1, "regeneration": 0.0}, ("phi1a", -0.3)),
    ({"phi1a": 0.3, "phi2": -0.3, "latch": 0.1, "regeneration": 0.0}, ("phi1a", 0.3)),
])
def test_worst_phase_in_any_order(shifts, expected):
    assert worst_phase(shifts) == expected


def test_supply_agreement_of_the_example():
    figures = Figures.from_json(EXAMPLE)
    point = figures.point_at(0.35)
    rows, model_worst, bench_worst, relative = supply_agreement(point, figures.supply, figures.supply_bench)
    assert rows["regeneration"][0] == pytest.approx(-0.093677, abs=1e-6)
    assert rows["regeneration"][2] == pytest.approx(0.0063232 / 0.1, abs=1e-5)
    assert rows["latch"][1] == 0.05
    assert model_worst[0] == bench_worst[0] == "regeneration"
    assert relative == pytest.approx(0.063232, abs=1e-5)


def test_supply_agreement_compares_magnitudes_of_the_worst():
    figures = Figures.from_json(EXAMPLE)
    point = figures.point_at(0.35)
    bench = SupplyBench(0.6, {"phi1a": 0.12, "phi2": -0.02, "latch": 0.05, "regeneration": 0.0})
    rows, model_worst, bench_worst, relative = supply_agreement(point, figures.supply, bench)
    assert bench_worst == ("phi1a", 0.12)
    assert relative == pytest.approx(abs(0.093677 - 0.12) / 0.12, abs=1e-5)
    assert rows["regeneration"][2] == math.inf


# MISMATCH


def test_kit_mismatch_figures():
    kit = read_kit()
    assert kit.nmos_vt_mv_um == pytest.approx(3.9)
    assert kit.pmos_vt_mv_um == pytest.approx(2.2)
    assert kit.cmim_pct_um == pytest.approx(1.0)
    assert kit.rppd_sheet_pct_um == pytest.approx(1.5)
    assert kit.nmos_cox_ff_um2 == pytest.approx(15.41, abs=0.01)


def test_kit_without_a_figure_raises(tmp_path):
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_parm.lib", "capacitors_mod_mismatch.lib",
                 "resistors_mod_mismatch.lib", "cornerRES.lib"):
        source = MODELS / name
        (tmp_path / name).write_text(source.read_text())
    text = (tmp_path / "resistors_mod_mismatch.lib").read_text()
    (tmp_path / "resistors_mod_mismatch.lib").write_text(text.replace("smm_rsh", "smm_rs"))
    with pytest.raises(ValueError, match="smm_rsh"):
        read_kit(tmp_path)


def test_latch_input_pair_sigma_from_its_size():
    devices = read_devices(Path(__file__).resolve().parent.parent / "circuits" / "strongarm.spice")
    assert threshold_sigma_mv(devices["XMinp"], 3.9) == pytest.approx(3.9 / math.sqrt(6.0), rel=1e-9)


def test_device_line_without_a_size_raises(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block a b\nXM1 a b b b sg13_lv_nmos w=2u\n.ends\n")
    with pytest.raises(ValueError, match="w or l"):
        read_devices(path)


def test_unreadable_size_raises(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("XM1 a b b b sg13_lv_nmos w=2um l=1u\n")
    with pytest.raises(ValueError, match="2um"):
        read_devices(path)


def test_sampled_spread_matches_the_summed_terms():
    terms = offset_terms(read_kit(), 0.7, 6.0, 600)
    expected = math.sqrt(sum(referred_sigma_mv(term, 0.7, 6.0) ** 2 for term in terms))
    thresholds = sample_thresholds(terms, replace(POINT, gain=6.0), 4000, 3)
    mean = sum(thresholds) / len(thresholds)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in thresholds) / (len(thresholds) - 1))
    assert sigma == pytest.approx(expected, rel=0.05)
    assert 1.5 < expected < 3.0


# RECORD FIGURES

NOISE_LOG = "alpha = 0.69\nsampled_mv = 0.197\nhold_mv = 0.207\nlatch_mv = 0.149\nnoise_mv = 0.322\n"
SUPPLY_LOG = ("quiet_mv = 0.601\nshift_phi1a_mv = 0.012\nshift_phi2_mv = -0.024\nshift_latch_mv = 0.061\n"
              "shift_regeneration_mv = -0.11\nshift_mv = 0.11\n")


def test_bench_figures_are_read_from_their_logs(tmp_path):
    from model.records import merge_figures, read_noise_log, read_supply_log

    noise_log, supply_log = tmp_path / "noise.log", tmp_path / "supply.log"
    noise_log.write_text(NOISE_LOG)
    supply_log.write_text(SUPPLY_LOG)
    assert read_noise_log(noise_log) == {"sampled_mv": 0.197, "hold_mv": 0.207, "latch_mv": 0.149, "noise_mv": 0.322}
    assert read_supply_log(supply_log)["shift_regeneration_mv"] == -0.11
    out = tmp_path / "figures.json"
    merge_figures(EXAMPLE, noise_log, 125, out, supply_log)
    data = json.loads(out.read_text())
    assert data["noise"] == {"temp_c": 125, "sampled_mv": 0.197, "hold_mv": 0.207, "latch_mv": 0.149,
                             "transistor_mv": 0.322}
    assert data["supply_bench"] == {"quiet_mv": 0.601, "phi1a_mv": 0.012, "phi2_mv": -0.024, "latch_mv": 0.061,
                                    "regeneration_mv": -0.11}


def test_supply_bench_on_another_draw_fails(tmp_path):
    from model.records import merge_figures

    noise_log, supply_log = tmp_path / "noise.log", tmp_path / "supply.log"
    noise_log.write_text(NOISE_LOG)
    supply_log.write_text(SUPPLY_LOG.replace("quiet_mv = 0.601", "quiet_mv = 1.9"))
    with pytest.raises(ValueError, match="another draw"):
        merge_figures(EXAMPLE, noise_log, 125, tmp_path / "figures.json", supply_log)


@pytest.mark.parametrize("text", [
    "hold_mv = 0.207\nlatch_mv = 0.149\nnoise_mv = 0.3\n",
    "sampled_mv = 0.1\nhold_mv = 0.2\nlatch_mv = x\nnoise_mv = 0.3\n",
    NOISE_LOG + "hold_mv = 0.3\n",
])
def test_missing_or_garbled_noise_log_fails(tmp_path, text):
    from model.records import read_noise_log

    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        read_noise_log(log)


@pytest.mark.parametrize("text", [
    SUPPLY_LOG.replace("shift_phi2_mv = -0.024\n", ""),
    SUPPLY_LOG.replace("-0.11", "nan mV"),
    SUPPLY_LOG.replace("quiet_mv", "quiet"),
])
def test_missing_or_garbled_supply_log_fails(tmp_path, text):
    from model.records import read_supply_log

    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        read_supply_log(log)
