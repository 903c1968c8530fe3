import argparse
import json
import math
import statistics
import sys
import textwrap
from pathlib import Path

from model.comparator import (
    PERIOD_NS,
    PHASE_NAMES,
    PHASES,
    Figures,
    loop_noise_mv,
    noise_shares_mv,
    phase_shifts_mv,
    probability_high,
    supply_agreement,
    supply_instants,
    supply_shift_mv,
    threshold_mv,
    total_noise_mv,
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
RECORD_COMMON_MODE_V = 0.35  # the supply and noise benches' common mode, a compared point
NOISE_AGREEMENT = 0.10
SUPPLY_AGREEMENT = 0.30
SAME_DRAW_MV = 0.02  # the supply bench's quiet threshold against the model bench's at 0.35 V


def _print(name, value):
    print(f"{name} = {value:.4f}")


def _source(path, figures):
    if Path(path).resolve() == EXAMPLE.resolve():
        origin = f"the typed example {EXAMPLE.relative_to(ROOT)}, not a bench run"
    else:
        origin = str(path)
    return f"{figures.corner}, {figures.vdd_v:g} V, {figures.temp_c:g} C, figures from {origin}"


def _point(figures):
    return figures.point_at(RECORD_COMMON_MODE_V)


def _verdict(relative, limit):
    return f"within {100 * limit:.0f}%" if relative <= limit else f"NOT within {100 * limit:.0f}%"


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
    noise = figures.noise
    shares = noise_shares_mv(point, figures.capacitance_ff, noise)
    model_noise = total_noise_mv(shares.values())
    transistor_noise = noise.transistor_mv
    model_threshold = threshold_mv(point, figures.latch_offset_mv)
    transistor_threshold = point.transistor_threshold_mv

    caption = (f"S-curve at {point.common_mode_v:g} V common mode, noise at {noise.temp_c:g} C; "
               f"{_source(path, figures)}")
    print(caption)
    _print("threshold_model_mv", model_threshold)
    _print("threshold_transistor_mv", transistor_threshold)
    bench = {"sampled": noise.sampled_mv, "hold": noise.hold_mv, "latch": noise.latch_mv}
    for name, share in shares.items():
        print(f"noise_{name}: model {share:.4f} mV, noise bench {bench[name]:.4f} mV")
    print(f"S3 loop alone, whole kT/Cs before the preamp's bandwidth: "
          f"{loop_noise_mv(point.alpha, figures.capacitance_ff, noise.temp_c):.4f} mV (inside the hold share)")
    _print("noise_model_mv", model_noise)
    _print("noise_transistor_mv", transistor_noise)
    relative = abs(model_noise - transistor_noise) / transistor_noise
    print(f"noise: model against noise bench {100 * relative:.1f}%, {_verdict(relative, NOISE_AGREEMENT)}")
    # 10% to 90% of a Gaussian s-curve is 2.563 sigma
    _print("width_10_90_model_mv", 2.563 * model_noise)
    _print("width_10_90_transistor_mv", 2.563 * transistor_noise)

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
    if figures.supply is None or not figures.supply.kicks:
        raise ValueError("figures: the supply sweep needs the supply section with its kick terms")
    if figures.supply_bench is None:
        raise ValueError("figures: the supply sweep needs the supply bench's shifts")
    point = _point(figures)
    supply = figures.supply
    step = supply.step_v
    edges = [PERIOD_NS * index / 10000 for index in range(10000)]
    falling = [supply_shift_mv(point, supply, edge, step, -step) for edge in edges]
    rising = [supply_shift_mv(point, supply, edge, -step, step) for edge in edges]
    shifts = phase_shifts_mv(point, supply)
    rows, model_worst, bench_worst, worst_relative = supply_agreement(point, supply, figures.supply_bench)

    caption = (f"+/-{1000 * step:g} mV supply edge, {point.common_mode_v:g} V common mode, model against the "
               f"supply bench on the same sample (quiet threshold {figures.supply_bench.quiet_mv:.4f} mV "
               f"there, {point.transistor_threshold_mv:.4f} mV in the model bench); {_source(path, figures)}")
    print(caption)
    print("phase: static, kick, model, supply bench (mV), model against bench")
    for phase in PHASES:
        static, kick, model = shifts[phase]
        measured, relative = rows[phase][1], rows[phase][2]
        print(f"{PHASE_NAMES[phase]}: {static:.4f}, {kick:.4f}, {model:.4f}, {measured:.4f}, "
              f"{100 * relative:.0f}% {_verdict(relative, SUPPLY_AGREEMENT)}")
    print(f"worst: model {abs(model_worst[1]):.4f} mV at the {PHASE_NAMES[model_worst[0]]}, supply bench "
          f"{abs(bench_worst[1]):.4f} mV at the {PHASE_NAMES[bench_worst[0]]}, {100 * worst_relative:.0f}% "
          f"{_verdict(worst_relative, SUPPLY_AGREEMENT)}")
    _print("shift_mv", abs(model_worst[1]))

    instants = supply_instants(supply)
    pyplot = load_pyplot()
    figure, (whole, detail) = pyplot.subplots(1, 2, figsize=(6.5, 3.0), gridspec_kw={"width_ratios": [3, 2]})
    for axes in (whole, detail):
        axes.plot(edges, falling, linewidth=0.8, label="static, falling edge")
        axes.plot(edges, rising, "--", linewidth=0.8, label="static, rising edge")
        axes.plot([instants[phase] for phase in PHASES], [shifts[phase][2] for phase in PHASES], "o",
                  label="model with kick")
        axes.plot([instants[phase] for phase in PHASES], [rows[phase][1] for phase in PHASES], "x",
                  color="k", label="supply bench")
        for phase in PHASES:
            axes.axvline(instants[phase], color="0.6", linewidth=0.6)
        axes.set_xlabel("edge time after the clk fall (ns)")
        axes.grid(alpha=0.3)
    whole.set_xlim(0, PERIOD_NS)
    whole.set_ylabel("threshold shift (mV)")
    whole.legend(loc="center right", fontsize=6)
    detail.set_xlim(max(0.0, instants["phi1a"] - 0.5), instants["regeneration"] + 0.5)
    detail.set_title("phi1a fall, phi2 rise, latch_clk rise, +0.3 ns", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(pyplot, figure, out, caption, "supply_sweep")


# FIGURES OF A RECORD RUN

NOISE_NAMES = ("sampled_mv", "hold_mv", "latch_mv", "noise_mv")
SUPPLY_NAMES = ("quiet_mv", *(f"shift_{phase}_mv" for phase in PHASES))


def read_figures_log(path, names):
    """Figures printed as "name = value" in a bench's run log; each name once."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if equals and name in names:
            if name in values:
                raise ValueError(f"{path}: {name} is printed twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}: unparsed figure: {line}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def read_noise_log(path):
    return read_figures_log(path, NOISE_NAMES)


def read_supply_log(path):
    return read_figures_log(path, SUPPLY_NAMES)


def merge_figures(model_path, noise_path, temp_c, out, supply_path=None):
    data = json.loads(Path(model_path).read_text())
    noise = read_noise_log(noise_path)
    data["noise"] = {"temp_c": temp_c, "sampled_mv": noise["sampled_mv"], "hold_mv": noise["hold_mv"],
                     "latch_mv": noise["latch_mv"], "transistor_mv": noise["noise_mv"]}
    if supply_path is not None:
        supply = read_supply_log(supply_path)
        data["supply_bench"] = {"quiet_mv": supply["quiet_mv"],
                                **{f"{phase}_mv": supply[f"shift_{phase}_mv"] for phase in PHASES}}
    figures = Figures.from_dict(data)
    if figures.supply_bench is not None:
        # Both benches must have drawn the same devices, or their shifts are not comparable
        model_threshold = figures.point_at(RECORD_COMMON_MODE_V).transistor_threshold_mv
        if model_threshold is None or abs(figures.supply_bench.quiet_mv - model_threshold) > SAME_DRAW_MV:
            raise ValueError(f"the supply bench's quiet threshold {figures.supply_bench.quiet_mv} mV is not the "
                             f"model bench's {model_threshold} mV at {RECORD_COMMON_MODE_V} V: another draw")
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
        parser.add_argument("--supply-log", help="the supply bench's run log on the model's sample")
        parser.add_argument("--out", required=True)
        options = parser.parse_args(arguments[1:])
        merge_figures(options.model, options.noise_log, options.temp, options.out, options.supply_log)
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
