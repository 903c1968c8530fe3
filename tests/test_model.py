import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from model.comparator import (
    CommonMode,
    Figures,
    Supply,
    agreement_error_mv,
    decides_high,
    hold_noise_mv,
    latch_referred_mv,
    phase_shifts_mv,
    preamp_difference_mv,
    sampled_noise_mv,
    supply_shift_mv,
    systematic_offset_mv,
    threshold_mv,
    top_plate_difference_mv,
    total_noise_mv,
    worst_supply_shift_mv,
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
SUPPLY = Supply(step_v=0.03, charge_error_mv_per_v=1.0, preamp_offset_mv_per_v=2.0, latch_offset_mv_per_v=5.0,
                phi1a_fall_ns=0.2, latch_clk_rise_ns=3.0, decision_ns=3.3)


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


@pytest.mark.parametrize("errors", [(0.1, -0.3), (-0.3, 0.1), (0.05, 0.3, -0.1)])
def test_agreement_picks_the_largest_error_in_any_order(errors):
    figures = Figures.from_json(EXAMPLE)
    points = []
    for index, error in enumerate(errors):
        point = replace(POINT, common_mode_v=0.2 + 0.1 * index)
        points.append(replace(point, transistor_threshold_mv=threshold_mv(point, 3.0) - error))
    figures = replace(figures, common_modes=tuple(points), latch_offset_mv=3.0)
    assert agreement_error_mv(figures) == pytest.approx(max(abs(error) for error in errors), abs=1e-9)


def test_example_agreement():
    figures = Figures.from_json(EXAMPLE)
    assert agreement_error_mv(figures) == pytest.approx(0.71 - (0.25 - 0.4 + 3.0 / 5.6) / 0.69, abs=1e-6)


# FIGURES FILE


def test_example_reads_every_section():
    figures = Figures.from_json(EXAMPLE)
    assert [point.common_mode_v for point in figures.common_modes] == [0.2, 0.35, 0.5]
    assert figures.point_at(0.35) == POINT
    assert figures.supply == SUPPLY
    assert figures.noise.latch_mv == 0.149
    assert figures.mismatch is True


@pytest.mark.parametrize("field", ["corner", "vdd_v", "temp_c", "mismatch", "capacitance_ff", "common_modes",
                                   "latch_offset_mv", "latch_common_mode_v"])
def test_missing_field_raises(tmp_path, field):
    data = example()
    del data[field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("field", ["common_mode_v", "alpha", "charge_error_mv", "gain", "preamp_offset_mv",
                                   "transistor_threshold_mv"])
def test_missing_common_mode_field_raises(tmp_path, field):
    data = example()
    del data["common_modes"][1][field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("section, field", [
    ("supply", "decision_ns"), ("supply", "step_v"), ("noise", "latch_mv"),
])
def test_missing_optional_section_field_raises(tmp_path, section, field):
    data = example()
    del data[section][field]
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("change", [
    ("alpha", 0), ("alpha", -0.5), ("alpha", 1.2), ("gain", 0), ("gain", -6.1),
    ("charge_error_mv", "0.31"), ("preamp_offset_mv", None), ("transistor_threshold_mv", True),
    ("common_mode_v", [0.35]),
])
def test_garbled_common_mode_raises(tmp_path, change):
    field, value = change
    data = example()
    data["common_modes"][1][field] = value
    with pytest.raises(ValueError, match=field):
        Figures.from_json(write(tmp_path, data))


def test_nan_raises(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(EXAMPLE.read_text().replace('"charge_error_mv": 0.31', '"charge_error_mv": NaN'))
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
    data["common_modes"][0]["gain"] = value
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


@pytest.mark.parametrize("common_modes", [[], "0.35"])
def test_no_common_mode_raises(tmp_path, common_modes):
    data = example()
    data["common_modes"] = common_modes
    with pytest.raises(ValueError, match="common.mode"):
        Figures.from_json(write(tmp_path, data))


def test_repeated_common_mode_raises(tmp_path):
    data = example()
    data["common_modes"][2]["common_mode_v"] = 0.35
    with pytest.raises(ValueError, match="repeat"):
        Figures.from_json(write(tmp_path, data))


def test_misspelt_section_raises(tmp_path):
    data = example()
    data["suply"] = data.pop("supply")
    with pytest.raises(ValueError, match="suply"):
        Figures.from_json(write(tmp_path, data))


@pytest.mark.parametrize("instants", [(3.0, 0.2, 3.3), (0.2, 3.3, 3.0), (0.2, 3.0, 51.0), (-0.1, 3.0, 3.3)])
def test_supply_instants_out_of_order_raise(tmp_path, instants):
    data = example()
    data["supply"].update(zip(["phi1a_fall_ns", "latch_clk_rise_ns", "decision_ns"], instants))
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
    assert hold_noise_mv(0.75, 600, 27) == pytest.approx(1000 * math.sqrt(kt / 75e-15), rel=1e-9)
    assert hold_noise_mv(0.75, 600, 27) == pytest.approx(0.23506, abs=1e-5)


def test_kt_c_terms_at_the_fast_cold_noise_run():
    # alpha 0.67 at fast_cold and 125 C (doc/failures.rst, Slower latch after extraction)
    assert sampled_noise_mv(0.67, 600, 125) == pytest.approx(0.16537, abs=1e-5)
    assert hold_noise_mv(0.67, 600, 125) == pytest.approx(0.23564, abs=1e-5)


def test_noise_shares_add_in_power():
    # sampled, hold and latch shares of the fast_cold run at 125 C (README, Results)
    assert total_noise_mv([0.197, 0.207, 0.149]) == pytest.approx(0.322, abs=5e-4)
    assert total_noise_mv([0.3, 0.4]) == pytest.approx(0.5, abs=1e-12)


def test_latch_share_is_referred_through_alpha_and_gain():
    assert latch_referred_mv(2.0, 0.5, 4.0) == pytest.approx(1.0)


def test_hold_noise_needs_a_top_plate_capacitance():
    with pytest.raises(ValueError):
        hold_noise_mv(1.0, 600, 27)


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


def test_phase_shifts_follow_the_supply_bench_polarities():
    shifts = {name: (early, late) for name, early, late in phase_shifts_mv(POINT, SUPPLY)}
    latch = 5.0 / 6.1
    assert shifts["phi1a fall"][0] == pytest.approx(-0.03 * (3.0 + latch) / 0.7, abs=1e-9)
    assert shifts["phi1a fall"][1] == pytest.approx(0.03 * (1.0 - 2.0 - latch) / 0.7, abs=1e-9)
    assert shifts["phi2 rise"][0] == pytest.approx(0.03 * (-1.0 + 2.0 + latch) / 0.7, abs=1e-9)
    assert shifts["regeneration"][1] == pytest.approx(-0.03 * (3.0 + latch) / 0.7, abs=1e-9)


BETWEEN = {"phi1a fall", "phi2 rise", "latch_clk rise"}
OUTSIDE = {"phi1a fall", "regeneration"}
LATE = {"latch_clk rise", "regeneration"}


# Each worst case appears at two or three phases, so the test takes any of them
@pytest.mark.parametrize("sensitivities, names, expected", [
    ((1.0, 2.0, 5.0), OUTSIDE, 0.03 * (3.0 + 5.0 / 6.1) / 0.7),
    ((10.0, -1.0, 0.0), BETWEEN, 0.03 * 11.0 / 0.7),
    ((-1.0, 10.0, 0.0), BETWEEN, 0.03 * 11.0 / 0.7),
    ((0.0, -1.0, 61.0), LATE, 0.03 * 11.0 / 0.7),
    ((0.0, 1.0, -61.0), LATE, 0.03 * 11.0 / 0.7),
])
def test_worst_supply_phase_in_any_order(sensitivities, names, expected):
    supply = replace(SUPPLY, charge_error_mv_per_v=sensitivities[0], preamp_offset_mv_per_v=sensitivities[1],
                     latch_offset_mv_per_v=sensitivities[2])
    name, shift = worst_supply_shift_mv(POINT, supply)
    assert abs(shift) == pytest.approx(expected, abs=1e-9)
    assert name in names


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
def test_noise_shares_are_read_from_the_noise_log(tmp_path):
    from model.records import merge_figures, read_noise_log

    log = tmp_path / "run.log"
    log.write_text("alpha = 0.69\nsampled_mv = 0.197\nhold_mv = 0.207\nlatch_mv = 0.149\nnoise_mv = 0.322\n")
    assert read_noise_log(log) == {"hold_mv": 0.207, "latch_mv": 0.149, "noise_mv": 0.322}
    out = tmp_path / "figures.json"
    merge_figures(Path(__file__).parent / "cases" / "model_figures.json", log, 125, out)
    noise = json.loads(out.read_text())["noise"]
    assert noise == {"temp_c": 125, "preamp_mv": 0.207, "latch_mv": 0.149, "transistor_mv": 0.322}


@pytest.mark.parametrize("text", ["hold_mv = 0.207\nlatch_mv = 0.149\n", "hold_mv = 0.2\nlatch_mv = x\nnoise_mv = 0.3\n"])
def test_missing_or_garbled_noise_log_fails(tmp_path, text):
    from model.records import read_noise_log

    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        read_noise_log(log)
