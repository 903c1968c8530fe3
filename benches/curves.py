import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparator import Figures, threshold_mv  # noqa: E402
from model.records import load_pyplot, save  # noqa: E402

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CURVE_POINT = re.compile(rf"^curve point {NUMBER} {NUMBER}$")
CURVE_THRESHOLD = re.compile(rf"^curve threshold {NUMBER}$")


def read_delay_log(path):
    """Threshold (mV) and [(overdrive mV, delay ns)] of a delay_curve run; raises on a gap."""
    threshold = None
    points = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("curve:") or line.startswith("search:"):
            raise ValueError(f"{path}: the deck reported a failure: {line}")
        if line.startswith("curve point"):
            match = CURVE_POINT.match(line)
            if not match:
                raise ValueError(f"{path}: unparsed line: {line}")
            points.append((float(match.group(1)), float(match.group(2))))
        elif line.startswith("curve threshold"):
            match = CURVE_THRESHOLD.match(line)
            if not match:
                raise ValueError(f"{path}: unparsed line: {line}")
            threshold = float(match.group(1))
    if threshold is None or len(points) < 2:
        raise ValueError(f"{path}: no threshold or fewer than two points")
    return threshold, points


def delay_curve(log, corner, out):
    threshold, points = read_delay_log(log)
    for overdrive, delay in points:
        print(f"overdrive {overdrive:g} mV: {delay:.3f} ns")
    plot = load_pyplot()
    figure, axes = plot.subplots(figsize=(5.0, 3.0))
    axes.semilogx([p[0] for p in points], [p[1] for p in points], "o-")
    axes.axhline(3.0, color="0.5", linewidth=0.8, linestyle="--", label="specification, 3 ns at 2 mV")
    axes.axvline(2.0, color="0.7", linewidth=0.6)
    axes.set_xlabel("overdrive beyond the rising threshold (mV)")
    axes.set_ylabel("latch_clk to q (ns)")
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption = (f"Extracted core, {corner}, 0.35 V common mode, threshold {threshold:.3f} mV, "
               f"each point after -300 mV")
    save(plot, figure, out, caption, "curves", "benches/curves.py")


def threshold_curve(paths, out):
    plot = load_pyplot()
    figure, axes = plot.subplots(figsize=(5.0, 3.0))
    for index, path in enumerate(paths):
        figures = Figures.from_json(path)
        common = [point.common_mode_v for point in figures.common_modes]
        model = [threshold_mv(point, figures.latch_offset_mv) for point in figures.common_modes]
        transistors = [point.transistor_threshold_mv for point in figures.common_modes]
        for cm, modelled, measured in zip(common, model, transistors):
            print(f"sample {index + 1}, {cm:g} V: model {modelled:.4f} mV, transistors {measured:.4f} mV")
        line, = axes.plot(common, model, "-", label=f"sample {index + 1}, model")
        axes.plot(common, transistors, "o", color=line.get_color(), label=f"sample {index + 1}, transistors")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("threshold (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption = f"Model bench, extracted core, {figures.corner}, mismatch samples 1 to {len(paths)}"
    save(plot, figure, out, caption, "curves", "benches/curves.py")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/curves.py")
    commands = parser.add_subparsers(dest="curve", required=True)
    delay = commands.add_parser("delay")
    delay.add_argument("--log", required=True)
    delay.add_argument("--corner", required=True)
    delay.add_argument("--out", required=True)
    threshold = commands.add_parser("threshold")
    threshold.add_argument("--figures", nargs="+", required=True)
    threshold.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    if options.curve == "delay":
        delay_curve(options.log, options.corner, options.out)
    else:
        threshold_curve(options.figures, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
