import argparse
import math
import random
import re
import statistics
import sys
from pathlib import Path

from model.comparator import probability_high

BITS = 7
CODES = 2**BITS
MIDDLE_CODE = 64
KELVIN = 273.15

# RECORD DEFAULTS
# Untrimmed sigma and noise are the offset bench's and the noise record's worst figures; the step is
# the trim bench's typical one, and the residual limit the trim_residual row's
OFFSET_SIGMA_MV = 2.5
NOISE_MV = (0.27, 0.32)
STEP_MV = 0.3
RESIDUAL_LIMIT_MV = 0.3
VOTES = (1, 4, 7, 8)
SAMPLES = 4000
SEED = 11


# THE TRIM'S TERM
# The trim is a current steered between the preamp's load nodes. Its one term at the input is
# (I_n - I_p) / (gm * alpha): current into pre_n looks like a negative input and raises the
# threshold. The model's other terms are read at the middle code, where this term is zero.


def current_difference_ua(code, half, unit_ua):
    """I_n - I_p of code and half unit: a set bit sends its group to pre_n, and the half unit goes
    to pre_p unless half is set, so the middle code gives zero."""
    if not 0 <= code < CODES or half not in (0, 1):
        raise ValueError(f"no trim code {code} with half {half}")
    return unit_ua * (2 * code - 2 * MIDDLE_CODE + half)


def trim_term_mv(current_difference, transconductance_us, alpha):
    """The threshold's shift in mV for a current difference in uA, the pair's gm in uS and alpha."""
    if transconductance_us <= 0 or alpha <= 0:
        raise ValueError("gm and alpha must be positive")
    return 1000 * current_difference / (transconductance_us * alpha)


def threshold_with_trim_mv(untrimmed_mv, code, half, step_mv):
    """The threshold with a code, where a code step moves it by step_mv (two units' term)."""
    return untrimmed_mv + step_mv * current_difference_ua(code, half, 0.5)


# CALIBRATION
def majority(decide, code, half, votes):
    """1 when more than half of the decisions are 1. A tie, which only an even count allows, goes
    the way of the last decision, as in cmp_ctrl."""
    decisions = [decide(code, half) for _ in range(votes)]
    ones = sum(decisions)
    if 2 * ones == votes:
        return decisions[-1]
    return int(2 * ones > votes)


def calibrate(decide, votes):
    """Successive approximation from the MSB, then the decision half a step above the code."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code + 2**bit
        if majority(decide, trial, 0, votes):
            code = trial
    if majority(decide, code, 1, votes) and code < CODES - 1:
        code += 1
    return code


def residuals_mv(offsets_mv, step_mv, noise_mv, votes, seed):
    """Residual thresholds after calibration with input-referred noise, one a sample."""
    generator = random.Random(seed)
    results = []
    for untrimmed in offsets_mv:
        def decide(code, half):
            threshold = threshold_with_trim_mv(untrimmed, code, half, step_mv)
            if noise_mv == 0:
                return int(threshold < 0)
            return int(generator.random() < probability_high(0.0, threshold, noise_mv))
        code = calibrate(decide, votes)
        results.append(threshold_with_trim_mv(untrimmed, code, 0, step_mv))
    return results


def residual_summary(residuals, step_mv, limit_mv=RESIDUAL_LIMIT_MV):
    return {
        "mean_mv": statistics.fmean(residuals),
        "rms_mv": math.sqrt(statistics.fmean(value**2 for value in residuals)),
        "worst_mv": max(residuals, key=abs),
        "within_half_step": sum(abs(value) <= step_mv / 2 for value in residuals) / len(residuals),
        "within_limit": sum(abs(value) <= limit_mv for value in residuals) / len(residuals),
    }


# DRIFT AFTER CALIBRATION
def drift_mv(code, step_mv, calibrated_c, now_c):
    """The trim's change since calibration. Its step grows as absolute temperature, since the pair's
    gm is I / (n kT / q) in weak inversion. The untrimmed threshold's own drift is not in it."""
    scale = (now_c + KELVIN) / (calibrated_c + KELVIN)
    return (code - MIDDLE_CODE) * step_mv * (scale - 1)


# RECORDS
def residual_record(offset_sigma_mv, step_mv, noises_mv, votes_list, samples, seed):
    generator = random.Random(seed)
    offsets = [generator.gauss(0.0, offset_sigma_mv) for _ in range(samples)]
    offsets = [value for value in offsets if abs(value) < (MIDDLE_CODE - 1) * step_mv]
    lines = [f"residual after calibration: {len(offsets)} offsets of sigma {offset_sigma_mv} mV within the range, "
             f"step {step_mv} mV"]
    for noise in noises_mv:
        for votes in votes_list:
            summary = residual_summary(residuals_mv(offsets, step_mv, noise, votes, seed + votes), step_mv)
            lines.append(f"noise {noise:.2f} mV, N {votes}: mean {summary['mean_mv']:.4f} mV, "
                         f"rms {summary['rms_mv']:.4f} mV, worst {summary['worst_mv']:.4f} mV, "
                         f"within half a step {100 * summary['within_half_step']:.1f}%, "
                         f"within {RESIDUAL_LIMIT_MV} mV {100 * summary['within_limit']:.1f}%")
    return lines


def drift_record(step_mv, calibrated_c, offsets_mv, temperatures_c):
    lines = [f"drift after calibration at {calibrated_c} C, step {step_mv} mV there, mV"]
    lines.append("untrimmed offset | " + " | ".join(f"{value:+.0f} C" for value in temperatures_c))
    for offset in offsets_mv:
        code = MIDDLE_CODE - round(offset / step_mv)
        drifts = [drift_mv(code, step_mv, calibrated_c, value) for value in temperatures_c]
        lines.append(f"{offset:+.1f} mV (code {code}) | " + " | ".join(f"{value:+.3f}" for value in drifts))
    return lines


# OFFSET BEFORE AND AFTER CALIBRATION
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def sample_figures(folder, log_name, figure):
    """{(corner, sample): value} of one printed figure in every sample folder of a bench's runs."""
    values = {}
    folders = sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []
    for sample in folders:
        match = SAMPLE_FOLDER.match(sample.name)
        if not match:
            continue
        log = sample / log_name
        if not log.exists():
            raise ValueError(f"{log} is missing")
        found = [float(line_match.group(2)) for line in log.read_text().splitlines()
                 if (line_match := FIGURE_LINE.match(line.strip())) and line_match.group(1) == figure]
        if len(found) != 1:
            raise ValueError(f"{log} prints {figure} {len(found)} times")
        values[(match.group(1), int(match.group(2)))] = found[0]
    if not values:
        raise ValueError(f"{folder} holds no sample of {figure}")
    return values


def histogram_record(run, out):
    """The offset bench's thresholds before calibration against the trim bench's after it, from the
    spec folder of a signoff run."""
    before = sample_figures(Path(run) / "offset", "run.log", "offset_mv")
    after = sample_figures(Path(run) / "trim", "command.log", "residual_mv")
    lines = [f"before: {len(before)} samples, sigma {statistics.stdev(before.values()):.3f} mV, "
             f"worst {max(before.values(), key=abs):.3f} mV",
             f"after: {len(after)} samples, mean {statistics.fmean(after.values()):.3f} mV, "
             f"worst {max(after.values(), key=abs):.3f} mV"]
    if out:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        pyplot.rcParams.update({"font.size": 8})
        figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5.5, 4.2))
        top.hist(list(before.values()), bins=30, color="0.6")
        top.set_title(f"before calibration: offset bench, {len(before)} samples at four corners")
        bottom.hist(list(after.values()), bins=15, color="0.3")
        bottom.set_title(f"after calibration: trim bench, {len(after)} samples at four corners")
        bottom.set_xlabel("threshold at 0.35 V (mV)")
        for axes in (top, bottom):
            axes.set_ylabel("samples")
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        figure.text(0.01, 0.01, f"Extracted core, signoff run in {run}. Drawn by python3 -m model.trim "
                    "--histogram.", fontsize=6, color="0.3")
        figure.savefig(out, dpi=100, metadata={"Software": "python3 -m model.trim --histogram"})
        pyplot.close(figure)
        lines.append(f"wrote {out}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim")
    parser.add_argument("--sigma", type=float, default=OFFSET_SIGMA_MV, help="untrimmed offset sigma, mV")
    parser.add_argument("--step", type=float, default=STEP_MV, help="trim step at the input, mV")
    parser.add_argument("--noise", type=float, nargs="+", default=list(NOISE_MV), help="input noise, mV rms")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--histogram", nargs=2, metavar=("SPEC_FOLDER", "PNG"),
                        help="offset before and after calibration from a signoff run's spec folder")
    options = parser.parse_args(arguments)
    if options.histogram:
        print("\n".join(histogram_record(*options.histogram)))
        return 0
    lines = residual_record(options.sigma, options.step, options.noise, VOTES, options.samples, SEED)
    lines += drift_record(options.step, 27.0, (-7.5, -2.5, 2.5, 7.5), (-40.0, 0.0, 85.0, 125.0))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
