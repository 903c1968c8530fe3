import pytest

from model import trim


def test_current_difference_is_zero_at_the_middle_code():
    assert trim.current_difference_ua(64, 0, 0.05) == 0
    assert trim.current_difference_ua(65, 0, 0.05) == pytest.approx(0.1)
    assert trim.current_difference_ua(63, 0, 0.05) == pytest.approx(-0.1)
    assert trim.current_difference_ua(64, 1, 0.05) == pytest.approx(0.05)
    assert trim.current_difference_ua(0, 0, 0.05) == pytest.approx(-6.4)
    assert trim.current_difference_ua(127, 0, 0.05) == pytest.approx(6.3)


@pytest.mark.parametrize("code, half", [(128, 0), (-1, 0), (64, 2)])
def test_no_such_code_fails(code, half):
    with pytest.raises(ValueError):
        trim.current_difference_ua(code, half, 0.05)


def test_trim_term_known_answer():
    assert trim.trim_term_mv(0.18, 600.0, 0.7) == pytest.approx(0.42857, rel=1e-4)
    assert trim.trim_term_mv(-0.18, 600.0, 0.7) == pytest.approx(-0.42857, rel=1e-4)
    with pytest.raises(ValueError):
        trim.trim_term_mv(0.18, 0.0, 0.7)


def test_noiseless_calibration_leaves_half_a_step():
    offsets = [value / 100 for value in range(-1200, 1201, 7)]
    for step in (0.2, 0.3, 0.4):
        residuals = trim.residuals_mv(offsets, step, 0.0, 1, seed=1)
        assert max(abs(value) for value in residuals) <= step / 2 + 1e-9


def test_calibration_finds_the_code_that_cancels_the_offset():
    def decide(code, half):
        return int(trim.threshold_with_trim_mv(-5.1, code, half, 0.3) < 0)
    assert trim.calibrate(decide, 1) == 81
    def decide_other(code, half):
        return int(trim.threshold_with_trim_mv(5.1, code, half, 0.3) < 0)
    assert trim.calibrate(decide_other, 4) == 47


def test_tie_goes_the_way_of_the_last_decision():
    answers = iter([1, 0, 1, 0])
    assert trim.majority(lambda code, half: next(answers), 64, 0, 4) == 0
    answers = iter([0, 1, 0, 1])
    assert trim.majority(lambda code, half: next(answers), 64, 0, 4) == 1
    answers = iter([1, 1, 1, 0])
    assert trim.majority(lambda code, half: next(answers), 64, 0, 4) == 1
    answers = iter([1, 0, 0, 0])
    assert trim.majority(lambda code, half: next(answers), 64, 0, 4) == 0


def test_drift_grows_with_absolute_temperature():
    assert trim.drift_mv(74, 0.3, 27.0, 127.0) == pytest.approx(3 * 100 / 300.15, rel=1e-6)
    assert trim.drift_mv(54, 0.3, 27.0, 127.0) == pytest.approx(-3 * 100 / 300.15, rel=1e-6)
    assert trim.drift_mv(74, 0.3, 27.0, 27.0) == 0


def test_summary_takes_the_worst_of_either_sign_in_either_order():
    for residuals in ([0.1, -0.25, 0.2], [0.2, 0.1, -0.25]):
        summary = trim.residual_summary(residuals, 0.3)
        assert summary["worst_mv"] == pytest.approx(-0.25)
        assert summary["within_half_step"] == pytest.approx(1 / 3)
        assert summary["within_limit"] == 1


def test_noise_widens_the_residual_and_votes_narrow_it():
    offsets = [value / 10 for value in range(-50, 51)]
    one = trim.residual_summary(trim.residuals_mv(offsets, 0.3, 0.3, 1, seed=3), 0.3)
    eight = trim.residual_summary(trim.residuals_mv(offsets, 0.3, 0.3, 8, seed=3), 0.3)
    assert one["rms_mv"] > eight["rms_mv"]
    assert one["rms_mv"] > 0.3 / 12**0.5


def write_sample(folder, name, log_name, text):
    sample = folder / name
    sample.mkdir(parents=True)
    (sample / log_name).write_text(text)


def test_sample_figures_read_each_sample(tmp_path):
    write_sample(tmp_path, "typical_sample_1", "run.log", "noise line\noffset_mv = -1.25\n")
    write_sample(tmp_path, "slow_hot_sample_12", "run.log", "offset_mv = 2.5e-1\n")
    assert trim.sample_figures(tmp_path, "run.log", "offset_mv") == {("typical", 1): -1.25,
                                                                      ("slow_hot", 12): 0.25}


@pytest.mark.parametrize("text", ["offset_mv = 1\noffset_mv = 2\n", "offset = 1\n", "offset_mv = x\n"])
def test_sample_figures_fail_on_a_missing_or_doubled_figure(tmp_path, text):
    write_sample(tmp_path, "typical_sample_1", "run.log", text)
    with pytest.raises(ValueError):
        trim.sample_figures(tmp_path, "run.log", "offset_mv")


def test_sample_figures_fail_without_samples_or_logs(tmp_path):
    with pytest.raises(ValueError):
        trim.sample_figures(tmp_path / "none", "run.log", "offset_mv")
    (tmp_path / "typical_sample_1").mkdir()
    with pytest.raises(ValueError):
        trim.sample_figures(tmp_path, "run.log", "offset_mv")
