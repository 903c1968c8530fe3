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
RAISE_V = 0.03  # supply step of the record runs
POINT = re.compile(rf"^record (point|latch|raised|raised_latch) cm {NUMBER} vd {NUMBER} top {NUMBER} "
                   rf"pre {NUMBER} latch {NUMBER} phi1a {NUMBER} clock {NUMBER}$")
THRESHOLD = re.compile(rf"^record (threshold|raised_threshold) cm {NUMBER} mv {NUMBER}$")


def vector(name, values):
    """Control lines that fill an ngspice vector without a minus sign inside a list."""
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    return lines


def control(lines):
    return [".control", *lines, ".endc"]


def searched_latch(tag, common_mode):
    """Search at one common mode, then the block run at the threshold found."""
    lines = control([f"let search_cm = {common_mode!r}"])
    lines.append(".include benches/threshold.inc")
    lines += control(["if search_ok = 1",
                      f'  echo "record {tag}threshold cm {common_mode!r} mv $&threshold_mv"',
                      "end"])
    if common_mode == LATCH_COMMON_MODE_V:
        lines += control(["let model_latch_vd = threshold_mv / 1000",
                          f"set model_tag = {tag}latch", *vector("model_cm", (common_mode,)),
                          "let model_vd = vector(1)", "let model_vd[0] = model_latch_vd"])
        lines.append(".include benches/model_blocks.inc")
    return lines


def deck_text(header, netlist, searches, record=False):
    """The run's deck. The circuit part never changes, so every sample draws the same devices.

    A record run adds the block runs and the search at the latch's common mode with the supply
    raised, for the model's supply coupling.
    """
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
                         "let search_stop = 11e-9", "let search_step = 100e-12",
                         "let search_center_mv = 0", "let search_span_mv = 0"])
        for common_mode in COMMON_MODES_V:
            deck += searched_latch("", common_mode)
    if searches and record:
        deck += control([f"let model_raised = @vsupply[dc] + {RAISE_V!r}",
                         "alter vsupply dc = $&model_raised", "set model_tag = raised",
                         *vector("model_cm", (LATCH_COMMON_MODE_V,)),
                         *vector("model_vd", (-SWING_V, 0.0, SWING_V))])
        deck.append(".include benches/model_blocks.inc")
        deck += searched_latch("raised_", LATCH_COMMON_MODE_V)
    deck.append(".end")
    return "\n".join(deck) + "\n"


def parse_log(text, searches, record=False):
    """Runs of the log by kind; raises on a failure line, an unparsed record or a missing run.

    Returns points and raised points {(cm, vd): (top, pre, latch, phi1a, clock)}, thresholds and
    raised thresholds {cm: mV}, and the preamp difference at each threshold (V, None when not run).
    """
    runs = {"point": {}, "raised": {}, "threshold": {}, "raised_threshold": {}, "latch": [], "raised_latch": []}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model:") or line.startswith("search:"):
            raise ValueError(f"the deck reported a failure: {line}")
        if not line.startswith("record "):
            continue
        match = POINT.match(line) or THRESHOLD.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line}")
        kind, cm, *values = match.groups()
        cm = round(float(cm), 6)
        values = [float(value) for value in values]
        if kind in ("threshold", "raised_threshold"):
            runs[kind][cm] = values[0]
        elif kind in ("latch", "raised_latch"):
            runs[kind].append((cm, *values))
        else:
            runs[kind][(cm, round(values[0], 6))] = tuple(values[1:])

    def need(kind, common_modes, swings):
        for common_mode in common_modes:
            for vd in swings:
                if (round(common_mode, 6), round(vd, 6)) not in runs[kind]:
                    raise ValueError(f"no {kind} block figures at {common_mode} V and {vd} V")

    def latch_pre(kind):
        threshold_kind = kind.replace("latch", "threshold")
        if round(LATCH_COMMON_MODE_V, 6) not in runs[threshold_kind]:
            raise ValueError(f"no {threshold_kind} at {LATCH_COMMON_MODE_V} V")
        if len(runs[kind]) != 1:
            raise ValueError(f"{len(runs[kind])} {kind} points instead of one")
        cm, vd, _, pre, *_ = runs[kind][0]
        if abs(cm - LATCH_COMMON_MODE_V) > 1e-6 or abs(1000 * vd - runs[threshold_kind][cm]) > 1e-3:
            raise ValueError(f"the {kind} point ran at {cm} V and {vd} V, not at the threshold")
        return pre

    swings = (-SWING_V, 0.0, SWING_V)
    need("point", COMMON_MODES_V, swings)
    latch = raised_latch = None
    if searches:
        for common_mode in COMMON_MODES_V:
            if round(common_mode, 6) not in runs["threshold"]:
                raise ValueError(f"no threshold at {common_mode} V")
        latch = latch_pre("latch")
    if searches and record:
        need("raised", (LATCH_COMMON_MODE_V,), swings)
        raised_latch = latch_pre("raised_latch")
    return runs["point"], runs["raised"], runs["threshold"], latch, raised_latch


def block_figures(points, common_mode):
    """alpha, e_s, A and Vos_pre at one common mode from the runs at -swing, 0 and +swing."""
    top_low, pre_low = points[(round(common_mode, 6), round(-SWING_V, 6))][:2]
    top_zero, pre_zero = points[(round(common_mode, 6), 0.0)][:2]
    top_high, pre_high = points[(round(common_mode, 6), round(SWING_V, 6))][:2]
    alpha = -(top_high - top_low) / (2 * SWING_V)
    gain = -(pre_high - pre_low) / (top_high - top_low)
    return {
        "common_mode_v": common_mode,
        "alpha": alpha,
        "charge_error_mv": 1000 * top_zero,
        "gain": gain,
        "preamp_offset_mv": 1000 * (-pre_zero / gain - top_zero),
    }


def supply_record(points, raised, latch, raised_latch):
    """Each term's change per volt of vdd at the latch's common mode, and the instants after the clk fall."""
    nominal = block_figures(points, LATCH_COMMON_MODE_V)
    high = block_figures(raised, LATCH_COMMON_MODE_V)
    _, _, latch_s, phi1a_s, clock_s = points[(round(LATCH_COMMON_MODE_V, 6), 0.0)]
    latch_clk_rise_ns = 1e9 * (latch_s - clock_s)
    return {
        "step_v": RAISE_V,
        "charge_error_mv_per_v": (high["charge_error_mv"] - nominal["charge_error_mv"]) / RAISE_V,
        "preamp_offset_mv_per_v": (high["preamp_offset_mv"] - nominal["preamp_offset_mv"]) / RAISE_V,
        "latch_offset_mv_per_v": 1000 * (raised_latch - latch) / RAISE_V,
        "phi1a_fall_ns": 1e9 * (phi1a_s - clock_s),
        "latch_clk_rise_ns": latch_clk_rise_ns,
        "decision_ns": latch_clk_rise_ns + 0.3,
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
    # supply coupling is taken on mismatch samples only, as it is zero by symmetry at nominal
    record_run = environment.get("MODEL_RECORD") == "1" and searches
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {kit / name}\n" for name in OSDI)
        + f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    (folder / "model.sp").write_text(deck_text(header, netlist, searches, record_run))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"model: ngspice exited with {result.returncode}")

    try:
        points, raised, thresholds, latch, raised_latch = parse_log(log, searches, record_run)
    except ValueError as error:
        sys.exit(f"model: {error}")
    record = figures_record(points, thresholds, latch, environment)
    if record_run:
        record["supply"] = supply_record(points, raised, latch, raised_latch)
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
