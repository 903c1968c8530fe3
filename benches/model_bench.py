"""Model bench: block figures and transistor thresholds of one sample, and the model beside them."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparator import Figures, agreement_error_mv, systematic_offset_mv, threshold_mv  # noqa: E402

COMMON_MODES_V = (0.2, 0.35, 0.5)
LATCH_COMMON_MODE_V = 0.35
SWING_V = 0.005
CAPACITANCE_FF = 600.0  # four 150 fF units a side
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
POINT = re.compile(rf"^record (point|latch) cm {NUMBER} vd {NUMBER} top {NUMBER} pre {NUMBER} latch {NUMBER}$")
THRESHOLD = re.compile(rf"^record threshold cm {NUMBER} mv {NUMBER}$")


def vector(name, values):
    """Control lines that fill an ngspice vector without a minus sign inside a list."""
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    return lines


def control(lines):
    return [".control", *lines, ".endc"]


def deck_text(header, netlist, searches):
    """The run's deck. The circuit part never changes, so every sample draws the same devices."""
    deck = [
        "model: block figures and thresholds at three common modes",
        f".include {header}",
        f".include {netlist}",
        ".include benches/fixture.spice",
        ".include benches/selects.spice",
        ".include circuits/comparator.spice",
    ]
    deck += control(["set model_tag = point", *vector("model_cm", COMMON_MODES_V),
                     *vector("model_vd", (-SWING_V, 0.0, SWING_V))])
    deck.append(".include benches/model_blocks.inc")
    if searches:
        deck += control(["set search_p = vinp", "set search_n = vinn",
                         "let search_stop = 11e-9", "let search_step = 100e-12"])
        for common_mode in COMMON_MODES_V:
            deck += control([f"let search_cm = {common_mode!r}"])
            deck.append(".include benches/threshold.inc")
            deck += control(["if search_ok = 1",
                             f'  echo "record threshold cm {common_mode!r} mv $&threshold_mv"',
                             "end"])
            if common_mode == LATCH_COMMON_MODE_V:
                deck += control(["let model_latch_vd = threshold_mv / 1000",
                                 "set model_tag = latch", *vector("model_cm", (common_mode,)),
                                 "let model_vd = vector(1)", "let model_vd[0] = model_latch_vd"])
                deck.append(".include benches/model_blocks.inc")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def parse_log(text, searches):
    """Points, thresholds and the latch point from the ngspice log; raises on anything missing."""
    points = {}
    thresholds = {}
    latch = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model:") or line.startswith("search:"):
            raise ValueError(f"the deck reported a failure: {line}")
        if line.startswith("record point") or line.startswith("record latch"):
            match = POINT.match(line)
            if not match:
                raise ValueError(f"unparsed line: {line}")
            kind, cm, vd, top, pre, _ = match.groups()
            if kind == "latch":
                latch = (float(cm), float(vd), float(pre))
            else:
                points[(round(float(cm), 6), round(float(vd), 6))] = (float(top), float(pre))
        elif line.startswith("record threshold"):
            match = THRESHOLD.match(line)
            if not match:
                raise ValueError(f"unparsed line: {line}")
            thresholds[round(float(match.group(1)), 6)] = float(match.group(2))
    for common_mode in COMMON_MODES_V:
        for vd in (-SWING_V, 0.0, SWING_V):
            if (round(common_mode, 6), round(vd, 6)) not in points:
                raise ValueError(f"no block figures at {common_mode} V and {vd} V")
        if searches and round(common_mode, 6) not in thresholds:
            raise ValueError(f"no threshold at {common_mode} V")
    if not searches:
        return points, thresholds, None
    if latch is None:
        raise ValueError("no latch point")
    cm, vd, pre = latch
    if abs(cm - LATCH_COMMON_MODE_V) > 1e-6 or abs(1000 * vd - thresholds[round(cm, 6)]) > 1e-3:
        raise ValueError(f"the latch point ran at {cm} V and {vd} V, not at the threshold")
    return points, thresholds, pre


def block_figures(points, common_mode):
    """alpha, e_s, A and Vos_pre at one common mode from the runs at -swing, 0 and +swing."""
    top_low, pre_low = points[(round(common_mode, 6), round(-SWING_V, 6))]
    top_zero, pre_zero = points[(round(common_mode, 6), 0.0)]
    top_high, pre_high = points[(round(common_mode, 6), round(SWING_V, 6))]
    alpha = -(top_high - top_low) / (2 * SWING_V)
    gain = -(pre_high - pre_low) / (top_high - top_low)
    return {
        "common_mode_v": common_mode,
        "alpha": alpha,
        "charge_error_mv": 1000 * top_zero,
        "gain": gain,
        "preamp_offset_mv": 1000 * (-pre_zero / gain - top_zero),
    }


def figures_record(points, thresholds, latch, environment):
    record = {
        "corner": environment.get("SIGNOFF_CORNER", "typical"),
        "vdd_v": float(environment.get("SIGNOFF_VDD", "1.2")),
        "temp_c": float(environment.get("SIGNOFF_TEMP", "27")),
        "mismatch": bool(environment.get("SIGNOFF_SEED")),
        "capacitance_ff": CAPACITANCE_FF,
        "common_modes": [],
        "latch_offset_mv": 1000 * latch if latch is not None else 0.0,
        "latch_common_mode_v": LATCH_COMMON_MODE_V,
    }
    for common_mode in COMMON_MODES_V:
        point = block_figures(points, common_mode)
        point["transistor_threshold_mv"] = thresholds.get(round(common_mode, 6), 0.0)
        record["common_modes"].append(point)
    return record


def label(common_mode):
    return f"{common_mode:.2f}".replace(".", "v")


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    header = environment.get("SIGNOFF_HEADER")
    netlist = environment.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and cells")
    searches = bool(environment.get("SIGNOFF_SEED"))
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {kit / name}\n" for name in OSDI)
        + f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    (folder / "model.sp").write_text(deck_text(header, netlist, searches))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"model: ngspice exited with {result.returncode}")

    try:
        points, thresholds, latch = parse_log(log, searches)
    except ValueError as error:
        sys.exit(f"model: {error}")
    record = figures_record(points, thresholds, latch, environment)
    path = folder / "model_figures.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    figures = Figures.from_json(path)

    # TERMS
    for point in figures.common_modes:
        name = label(point.common_mode_v)
        print(f"alpha_{name} = {point.alpha:.4f}")
        print(f"gain_{name} = {point.gain:.3f}")
        print(f"charge_error_{name}_mv = {point.charge_error_mv:.4f}")
        print(f"preamp_offset_{name}_mv = {point.preamp_offset_mv:.4f}")
        if searches:
            print(f"model_threshold_{name}_mv = {threshold_mv(point, figures.latch_offset_mv):.4f}")
            print(f"threshold_{name}_mv = {point.transistor_threshold_mv:.4f}")

    # FIGURES
    # The systematic offset is judged at nominal only, and the agreement on mismatch samples only
    if searches:
        print(f"latch_offset_mv = {figures.latch_offset_mv:.4f}")
        print(f"error_mv = {agreement_error_mv(figures):.4f}")
    else:
        worst = max(abs(systematic_offset_mv(point)) for point in figures.common_modes)
        if not math.isfinite(worst):
            sys.exit("model: the systematic offset is not finite")
        print(f"systematic_offset_mv = {worst:.4f}")


if __name__ == "__main__":
    main()
