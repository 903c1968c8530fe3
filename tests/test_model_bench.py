import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


TIMES = "latch 4.5E-09 phi1a 1.3E-09 clock 1.1E-09"


def point_lines(alpha=0.7, gain=6.0, charge_error=0.4e-3, preamp_offset=-0.3e-3, kind="point",
                common_modes=model_bench.COMMON_MODES_V):
    """Log lines of an ideal linear sampler and preamp with the given terms."""
    lines = []
    for cm in common_modes:
        for vd in (-model_bench.SWING_V, 0.0, model_bench.SWING_V):
            top = -alpha * vd + charge_error
            pre = gain * (-top - preamp_offset)
            lines.append(f"record {kind} cm {cm} vd {vd} top {top:.9e} pre {pre:.9e} {TIMES}")
    return lines


def search_lines(threshold_mv=1.25, latch_pre=0.002, prefix="", common_modes=model_bench.COMMON_MODES_V):
    lines = [f"record {prefix}threshold cm {cm} mv {threshold_mv}" for cm in common_modes]
    lines.append(f"record {prefix}latch cm 0.35 vd {threshold_mv / 1000} top 0 pre {latch_pre} {TIMES}")
    return lines


# BLOCK FIGURES
def test_terms_of_a_known_sampler_and_preamp():
    points, *_ = model_bench.parse_log("\n".join(point_lines()), searches=False)
    figures = model_bench.block_figures(points, 0.35)
    assert figures["alpha"] == pytest.approx(0.7, rel=1e-6)
    assert figures["gain"] == pytest.approx(6.0, rel=1e-6)
    assert figures["charge_error_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["preamp_offset_mv"] == pytest.approx(-0.3, rel=1e-6)


def test_signs_of_the_terms_follow_the_nodes():
    points, *_ = model_bench.parse_log(
        "\n".join(point_lines(charge_error=-0.4e-3, preamp_offset=0.3e-3)), searches=False)
    figures = model_bench.block_figures(points, 0.2)
    assert figures["charge_error_mv"] == pytest.approx(-0.4, rel=1e-6)
    assert figures["preamp_offset_mv"] == pytest.approx(0.3, rel=1e-6)


def test_latch_offset_is_read_at_the_threshold():
    text = "\n".join(point_lines() + search_lines(threshold_mv=1.25, latch_pre=0.0021))
    _, _, thresholds, latch, _ = model_bench.parse_log(text, searches=True)
    assert latch == pytest.approx(0.0021)
    assert thresholds[0.5] == pytest.approx(1.25)


# FAILURES
@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["record point cm 0.2 vd 0 top  pre  latch phi1a clock"],
    lambda lines: lines + ["model: transient stopped at 3e-09 s"],
    lambda lines: lines + ["search: +25 mV did not give q = 1"],
])
def test_missing_or_garbled_log_fails(damage):
    lines = point_lines()
    with pytest.raises(ValueError):
        model_bench.parse_log("\n".join(damage(lines)), searches=False)


def test_missing_threshold_fails():
    lines = point_lines() + search_lines()
    lines = [line for line in lines if not line.startswith("record threshold cm 0.5")]
    with pytest.raises(ValueError):
        model_bench.parse_log("\n".join(lines), searches=True)


def test_latch_point_off_the_threshold_fails():
    lines = point_lines() + search_lines(threshold_mv=1.25)
    lines[-1] = f"record latch cm 0.5 vd 0.005 top 0 pre 0.02 {TIMES}"
    with pytest.raises(ValueError):
        model_bench.parse_log("\n".join(lines), searches=True)


# SUPPLY COUPLING
def test_supply_coupling_of_known_terms():
    lines = point_lines() + search_lines(latch_pre=0.002)
    lines += point_lines(charge_error=0.43e-3, preamp_offset=-0.36e-3, kind="raised", common_modes=(0.35,))
    lines += search_lines(latch_pre=0.0026, prefix="raised_", common_modes=(0.35,))
    points, raised, _, latch, raised_latch = model_bench.parse_log("\n".join(lines), searches=True, record=True)
    supply = model_bench.supply_record(points, raised, latch, raised_latch)
    assert supply["charge_error_mv_per_v"] == pytest.approx(1.0, rel=1e-4)
    assert supply["preamp_offset_mv_per_v"] == pytest.approx(-2.0, rel=1e-4)
    assert supply["latch_offset_mv_per_v"] == pytest.approx(20.0, rel=1e-4)
    assert supply["phi1a_fall_ns"] == pytest.approx(0.2)
    assert supply["latch_clk_rise_ns"] == pytest.approx(3.4)


def test_record_run_without_raised_search_fails():
    lines = point_lines() + search_lines()
    lines += point_lines(kind="raised", common_modes=(0.35,))
    with pytest.raises(ValueError):
        model_bench.parse_log("\n".join(lines), searches=True, record=True)
