import argparse
import json
import math
import statistics
import sys
import textwrap
from pathlib import Path

from model.comparator import (
    PERIOD_NS,
    Figures,
    noise_shares_mv,
    phase_shifts_mv,
    probability_high,
    supply_shift_mv,
    threshold_mv,
    total_noise_mv,
    worst_supply_shift_mv,
)
from model.mismatch import (
    ROOT,
    capacitor_sigma,
    offset_terms,
    read_devices,
    read_kit,
    referred_sigma_mv,
    sample_thresholds,
)

EXAMPLE = ROOT / "tests" / "cases" / "model_figures.json"
SAMPLES = 1000
SEED = 20


def _print(name, value):
    print(f"{name} = {value:.4f}")


def _source(path, figures):
    if Path(path).resolve() == EXAMPLE.resolve():
        origin = f"the typed example {EXAMPLE.relative_to(ROOT)}, not a bench run"
    else:
        origin = str(path)
    return f"{figures.corner}, {figures.vdd_v:g} V, {figures.temp_c:g} C, figures from {origin}"


def _point(figures):
    return figures.point_at(figures.latch_common_mode_v)


def load_pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8})
    return pyplot


def save(pyplot, figure, out, caption, record, script="model/records.py"):
    caption = f"{caption}. Drawn by make {record}."
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 130)), fontsize=6, color="0.3")
    figure.savefig(out, dpi=100, metadata={"Software": f"make {record} ({script})"})
    pyplot.close(figure)
    size_kb = Path(out).stat().st_size / 1024
    print(f"wrote {out} ({size_kb:.0f} kB)")
    if size_kb >= 60:
        raise SystemExit(f"{out} is {size_kb:.0f} kB, over 60 kB")


# S-CURVE


def scurve(figures, path, out):
    if figures.noise is None:
        raise ValueError("figures: the s-curve needs the noise section")
    point = _point(figures)
    shares = noise_shares_mv(point, figures.capacitance_ff, figures.noise)
    model_noise = total_noise_mv(shares.values())
    transistor_noise = figures.noise.transistor_mv
    model_threshold = threshold_mv(point, figures.latch_offset_mv)
    transistor_threshold = point.transistor_threshold_mv

    caption = (f"S-curve at {point.common_mode_v:g} V common mode, noise at {figures.noise.temp_c:g} C; "
               f"{_source(path, figures)}")
    print(caption)
    _print("threshold_model_mv", model_threshold)
    _print("threshold_transistor_mv", transistor_threshold)
    for name, share in shares.items():
        _print(f"noise_{name}_mv", share)
    _print("noise_model_mv", model_noise)
    _print("noise_transistor_mv", transistor_noise)
    # 10% to 90% of a Gaussian s-curve is 2.563 sigma
    _print("width_10_90_model_mv", 2.563 * model_noise)
    _print("width_10_90_transistor_mv", 2.563 * transistor_noise)
    print("The hold term is the S3 loop's whole kT/Cs, before the preamp's bandwidth. A preamp share taken")
    print("from the noise bench's hold analysis already holds the part of the loop that the preamp passes.")

    spread = 4 * max(model_noise, transistor_noise)
    low = min(model_threshold, transistor_threshold) - spread
    high = max(model_threshold, transistor_threshold) + spread
    inputs = [low + (high - low) * index / 400 for index in range(401)]
    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    axes.plot(inputs, [probability_high(x, model_threshold, model_noise) for x in inputs],
              label=f"model, {model_noise:.3f} mV rms")
    axes.plot(inputs, [probability_high(x, transistor_threshold, transistor_noise) for x in inputs], "--",
              label=f"transistor threshold, noise bench {transistor_noise:.3f} mV rms")
    axes.set_xlabel("inp - inn (mV)")
    axes.set_ylabel("P(q = 1)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(pyplot, figure, out, caption, "scurve")


# OFFSET HISTOGRAM


def histogram(figures, path, out):
    point = _point(figures)
    kit = read_kit()
    terms = offset_terms(kit, point.alpha, point.gain, figures.capacitance_ff)
    thresholds = sample_thresholds(terms, point, SAMPLES, SEED)
    sigma_model = math.sqrt(sum(referred_sigma_mv(term, point.alpha, point.gain) ** 2 for term in terms))
    mean = statistics.fmean(thresholds)
    sigma_samples = statistics.stdev(thresholds)

    caption = (f"{SAMPLES} model samples at {point.common_mode_v:g} V common mode, alpha {point.alpha:g}, "
               f"gain {point.gain:g}; {_source(path, figures)}")
    print(caption)
    for term in terms:
        print(f"{term.name}: {term.sigma_mv:.3f} mV at the {term.block} node, "
              f"{referred_sigma_mv(term, point.alpha, point.gain):.3f} mV at the input")
    sampler = read_devices(ROOT / "circuits" / "sampler.spice")
    sides = [[sampler[f"XC{side}{unit}"] for unit in range(1, 5)] for side in "PN"]
    capacitors = math.hypot(*(capacitor_sigma(side, kit) for side in sides))
    print(f"capacitor ratio: {100 * capacitors:.3f}% a pair, a gain error left out of the offset")
    print("Left out: the StrongARM's PMOS cross pair and its current-factor, length and width terms, whose")
    print("share at the latch input no bench has measured, and the length and width terms of S2 and the dummies.")
    _print("sigma_model_mv", sigma_model)
    _print("sigma_samples_mv", sigma_samples)
    _print("mean_samples_mv", mean)

    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    axes.hist(thresholds, bins=40, density=True, color="0.7",
              label=f"{SAMPLES} samples, sigma {sigma_samples:.2f} mV")
    edge = 4 * sigma_model
    inputs = [-edge + 2 * edge * index / 200 for index in range(201)]
    scale = 1 / (sigma_model * math.sqrt(2 * math.pi))
    density = [scale * math.exp(-0.5 * (x / sigma_model) ** 2) for x in inputs]
    axes.plot(inputs, density, label=f"sum of the terms, sigma {sigma_model:.2f} mV")
    axes.set_xlabel("threshold from mismatch (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_ylim(0, 1.3 * axes.get_ylim()[1])
    axes.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(pyplot, figure, out, caption, "histogram")


# SUPPLY EDGE SWEEP


def supply_sweep(figures, path, out):
    if figures.supply is None:
        raise ValueError("figures: the supply sweep needs the supply section")
    point = _point(figures)
    supply = figures.supply
    step = supply.step_v
    edges = [PERIOD_NS * index / 10000 for index in range(10000)]
    falling = [supply_shift_mv(point, supply, edge, step, -step) for edge in edges]
    rising = [supply_shift_mv(point, supply, edge, -step, step) for edge in edges]

    caption = (f"Static model, +/-{1000 * step:g} mV supply edge, {point.common_mode_v:g} V common mode; "
               f"{_source(path, figures)}")
    print(caption)
    print("The static model leaves out the edge's own capacitive kick, the gain's supply dependence and")
    print("the preamp's settling, so an edge on an instant is shown on both sides of it.")
    for name, early, late in phase_shifts_mv(point, supply):
        print(f"{name}: {early:.4f} mV with the edge just before, {late:.4f} mV just after")
    worst_name, worst_shift = worst_supply_shift_mv(point, supply)
    print(f"worst: {worst_shift:.4f} mV at the {worst_name} edge")
    _print("shift_mv", abs(worst_shift))

    pyplot = load_pyplot()
    figure, (whole, detail) = pyplot.subplots(1, 2, figsize=(6.5, 3.0), gridspec_kw={"width_ratios": [3, 2]})
    for axes in (whole, detail):
        axes.plot(edges, falling, label="falling edge")
        axes.plot(edges, rising, "--", label="rising edge")
        for instant in (supply.phi1a_fall_ns, supply.latch_clk_rise_ns, supply.decision_ns):
            axes.axvline(instant, color="0.6", linewidth=0.6)
        axes.set_xlabel("edge time in the period (ns)")
        axes.grid(alpha=0.3)
    whole.set_xlim(0, PERIOD_NS)
    whole.set_ylabel("threshold shift (mV)")
    whole.legend(loc="center right")
    detail.set_xlim(max(0.0, supply.phi1a_fall_ns - 0.5), supply.decision_ns + 0.5)
    detail.set_title("phi1a fall, latch_clk rise, decision", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(pyplot, figure, out, caption, "supply_sweep")


# FIGURES OF A RECORD RUN
# The noise bench's hold share holds the S3 loop as the preamp passes it, and stands in for the
# preamp's own share, so the model's noise is an upper bound.

NOISE_NAMES = ("hold_mv", "latch_mv", "noise_mv")


def read_noise_log(path):
    """The noise bench's shares from its run log, printed as "name = value"."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in NOISE_NAMES:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}: unparsed figure: {line}") from None
    missing = [name for name in NOISE_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def merge_figures(model_path, noise_path, temp_c, out):
    data = json.loads(Path(model_path).read_text())
    noise = read_noise_log(noise_path)
    data["noise"] = {"temp_c": temp_c, "preamp_mv": noise["hold_mv"], "latch_mv": noise["latch_mv"],
                     "transistor_mv": noise["noise_mv"]}
    Figures.from_dict(data)
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")


# COMMAND LINE

RECORDS = {"scurve": scurve, "histogram": histogram, "supply_sweep": supply_sweep}


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    if arguments[:1] == ["figures"]:
        parser = argparse.ArgumentParser(prog="python3 -m model.records figures")
        parser.add_argument("--model", required=True, help="the model bench's JSON of a record run")
        parser.add_argument("--noise-log", required=True, help="the noise bench's run log")
        parser.add_argument("--temp", type=float, required=True, help="the noise run's temperature, C")
        parser.add_argument("--out", required=True)
        options = parser.parse_args(arguments[1:])
        merge_figures(options.model, options.noise_log, options.temp, options.out)
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--figures", default=str(EXAMPLE), help="the model bench's JSON figures")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)
    figures = Figures.from_json(options.figures)
    RECORDS[options.record](figures, options.figures, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
