from pathlib import Path

import pytest

from deck import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "standin_kickback.spice"
VDD = 1.2
SOURCE = 1e3
SLEW = VDD / 100e-12
SAMPLE = 600e-15
ALPHA = 0.75
COMMON_MODES = {"0v20": 0.2, "0v35": 0.35, "0v50": 0.5}
KICKS = ("sample", "short", "latch")
# Unequal kicks on inp and inn in both orders, a worst common mode at either end, and the largest
# peak in the latch window (LATCH_BIG) or in the phi2 window (LATCH_SMALL)
LATCH_BIG = {"standin_sample_p": 3e-15, "standin_sample_n": 1e-15, "standin_short_p": 2e-15,
             "standin_short_n": 5e-15, "standin_latch_p": 8e-15, "standin_latch_n": 3e-15,
             "standin_cm_slope": 2}
LATCH_SMALL = {"standin_sample_p": 1e-15, "standin_sample_n": 3e-15, "standin_short_p": 5e-15,
               "standin_short_n": 2e-15, "standin_latch_p": 1e-15, "standin_latch_n": 2.5e-15,
               "standin_cm_slope": -2}


def expected(params, cm):
    """Charges (fC, drawn from the source) and peaks (mV) of the stand-in at one common mode.

    Returns the figures printed for each common mode and those printed only as the worst."""
    scale = 1 + params["standin_cm_slope"] * (cm - 0.35)
    kicks = {edge: (params[f"standin_{edge}_p"], params[f"standin_{edge}_n"]) for edge in KICKS}
    kicks["latch"] = (scale * kicks["latch"][0], scale * kicks["latch"][1])
    loads = [sum(params[f"standin_{edge}_{side}"] for edge in KICKS) for side in ("p", "n")]
    each_mode, worst_only = {}, {}
    for condition, held_p in (("overload", -0.15), ("normal", 0.001)):
        # Tracking moves the bottom plate from the held common mode to the new input, +1 mV, and S2
        # takes the top plate's share of the held difference back through the capacitor
        track_p = SAMPLE * 0.001 - SAMPLE * ALPHA * held_p
        charges = {edge: (-VDD * kick_p, -VDD * kick_n) for edge, (kick_p, kick_n) in kicks.items()}
        charges["track"] = (VDD * sum(kick[0] for kick in kicks.values()) + track_p,
                            VDD * sum(kick[1] for kick in kicks.values()) - track_p)
        for edge, (charge_p, charge_n) in charges.items():
            each_mode[f"{condition}_{edge}_common_fc"] = 1e15 * (charge_p + charge_n) / 2
            each_mode[f"{condition}_{edge}_differential_fc"] = 1e15 * (charge_p - charge_n)

        # A ramp through C holds the input C slew times 1 kOhm off its source. The track window
        # holds the three falls, and after an overload the top-plate step that S2 makes.
        peaks = {edge: (1e3 * SOURCE * SLEW * (p + n) / 2, 1e3 * SOURCE * SLEW * abs(p - n))
                 for edge, (p, n) in kicks.items()}
        track_differential = max(peak[1] for peak in peaks.values())
        if condition == "overload":
            jump = ALPHA * (0.001 - held_p)
            track_differential = max(track_differential,
                                     1e3 * sum(jump * SAMPLE / (SAMPLE + load) for load in loads))
        peaks["track"] = (max(peak[0] for peak in peaks.values()), track_differential)
        for edge, (common, differential) in peaks.items():
            worst_only[f"{condition}_{edge}_peak_common_mv"] = common
            worst_only[f"{condition}_{edge}_peak_differential_mv"] = differential
        each_mode[f"{condition}_peak_common_mv"] = max(peak[0] for peak in peaks.values())
        each_mode[f"{condition}_peak_differential_mv"] = max(peak[1] for peak in peaks.values())
    return each_mode, worst_only


# Peaks read up to 4% high at the stand-in's sharp ramp corners, so they get 6%
def near(name, printed, value):
    if name.endswith("_mv"):
        return printed == pytest.approx(value, rel=0.06)
    return printed == pytest.approx(value, rel=0.02, abs=0.05)


def check(figures, log, params):
    answers = {tag: expected(params, cm) for tag, cm in COMMON_MODES.items()}
    for tag, (each_mode, _) in answers.items():
        for name, value in each_mode.items():
            printed = name.replace("_fc", f"_{tag}_fc").replace("_mv", f"_{tag}_mv")
            assert printed in figures, log[-3000:]
            assert near(printed, figures[printed], value), (printed, figures[printed], value)

    # worst over the common modes, signed
    names = list(answers["0v35"][0]) + list(answers["0v35"][1])
    for name in names:
        worst = max([(each_mode | worst_only)[name] for each_mode, worst_only in answers.values()],
                    key=abs)
        assert name in figures, log[-3000:]
        assert near(name, figures[name], worst), (name, figures[name], worst)


@pytest.mark.parametrize("params", [LATCH_BIG, LATCH_SMALL], ids=["latch_big", "latch_small"])
def test_kickback_gives_the_stand_in_charges_and_peaks(params):
    figures, log = run_bench("kickback", STANDIN, params)
    check(figures, log, params)
    big = params is LATCH_BIG

    # 2 x 68.1 fC from the sampler, and 1.2 V times the kicks' p - n at 0.5 V (5.5 fF big,
    # -0.05 fF small)
    track = 142.8 if big else 136.14
    assert figures["overload_track_differential_fc"] == pytest.approx(track, rel=0.01)

    # latch kick at its worst common mode, 0.5 V (big) or 0.2 V (small)
    worst = "0v50" if big else "0v20"
    latch = -1.2 * 1.3 * (5.5 if big else 1.75)
    assert figures["normal_latch_common_fc"] == pytest.approx(latch, rel=0.02)
    assert figures["normal_latch_common_fc"] == figures[f"normal_latch_common_{worst}_fc"]

    # largest common-mode peak: the latch ramp at 0.5 V (big), the phi2 ramp (small)
    peak = 12 * 1.3 * 5.5 if big else 12 * 3.5
    assert figures["normal_peak_common_mv"] == pytest.approx(peak, rel=0.06)


def test_kickback_prints_nothing_without_a_latch_edge():
    figures, log = run_bench("kickback", STANDIN, {"standin_latch_swing": 0}, strict=False)
    assert not any(name.endswith(("_fc", "_mv")) for name in figures)
    assert "phases missing or out of order" in log
