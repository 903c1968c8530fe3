import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparator import (  # noqa: E402
    PHASE_DIRECTIONS,
    PHASES,
    Figures,
    agreement_errors_mv,
    threshold_mv,
    worst_systematic_offset_mv,
)

FIT_COMMON_MODES_V = (0.2, 0.5)
COMPARED_COMMON_MODES_V = (0.25, 0.35, 0.45)
LATCH_COMMON_MODE_V = 0.2  # a fit point, where the first search runs
SUPPLY_COMMON_MODE_V = 0.35  # the supply bench's, for the record runs
SWING_V = 0.005
NARROW_SPAN_MV = 0.5  # searches after the first, around its threshold
CAPACITANCE_FF = 600.0  # four 150 fF units a side
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
BLOCK_STOP_S = 7e-9

# SUPPLY RECORD
# Pairs of runs just below and above the threshold at the supply bench's common mode, quiet, with
# the supply raised, and with each of the supply bench's edges
RAISE_V = 0.03
EDGE_V = 0.03
EDGE_LEAD_S = 50e-12  # the edge starts this much before its instant, as in the supply bench
REGENERATION_DELAY_S = 0.3e-9
PAIR_HALF_V = 0.25e-3
PAIR_STOP_S = 9e-9
OUTPUT_OFFSETS_S = tuple(step / 1e10 for step in range(3, 17))  # 0.3 to 1.6 ns
EARLIEST_OUTPUT_S = 0.6e-9  # after the last edge has settled
OUTPUT_LIMIT_V = 0.25  # outp - outn still grows in proportion to the latch input below this
PAIR_TAGS = ("quiet", "raised") + tuple(f"edge_{phase}" for phase in PHASES)

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
POINT = re.compile(rf"^record (\w+) cm {NUMBER} vd {NUMBER} top {NUMBER} pre {NUMBER} bottom {NUMBER} "
                   rf"latch {NUMBER} phi1a {NUMBER} phi2 {NUMBER} clock {NUMBER}"
                   rf"(?: out((?: {NUMBER[1:-1]})+))?$")
THRESHOLD = re.compile(rf"^record threshold cm {NUMBER} mv {NUMBER}$")
EDGE = re.compile(rf"^record edge ({'|'.join(PHASES)}) start {NUMBER}$")
# a narrow bracket that failed its check, after which the search runs from -25/+25 mV
WIDENING = re.compile(rf"^search: the bracket around {NUMBER} mV did not hold, widening to -25/\+25 mV$")


@dataclass(frozen=True)
class BlockRun:
    common_mode_v: float
    input_v: float
    top_v: float  # tp - tn at the latch_clk rise
    pre_v: float  # pre_p - pre_n at the latch_clk rise
    bottom_v: float  # (bp + bn) / 2 at the latch_clk rise
    latch_s: float
    phi1a_s: float
    phi2_s: float
    clock_s: float
    outputs_v: tuple  # outp - outn at OUTPUT_OFFSETS_S after the latch_clk rise, record runs only


@dataclass
class Runs:
    points: dict  # (cm, vd): BlockRun
    thresholds: dict  # cm: mV
    latch: BlockRun | None
    pairs: dict  # tag: [BlockRun, BlockRun], low input first
    edges: dict  # phase: start of the edge, s


def _key(value):
    return round(value, 6)


def vector(name, values):
    """Control lines that fill an ngspice vector without a minus sign inside a list."""
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    return lines


def control(lines):
    return [".control", *lines, ".endc"]


def blocks(tag, common_modes, inputs=None, outputs=False):
    """Block runs; inputs are values or the names of vectors already set."""
    lines = [f"set model_tag = {tag}", *vector("model_cm", common_modes)]
    if inputs is not None:
        lines += vector("model_vd", inputs)
    lines += [f"let model_outputs = {int(outputs)}", f"let model_stop = {PAIR_STOP_S if outputs else BLOCK_STOP_S!r}"]
    return control(lines) + [".include benches/model_blocks.inc"]


def search(common_mode, center=None):
    """A search at one common mode, from +-25 mV or from a narrow bracket about a vector's value."""
    lines = [f"let search_cm = {common_mode!r}"]
    if center is None:
        lines += ["let search_center_mv = 0", "let search_span_mv = 0"]
    else:
        lines += [f"let search_center_mv = {center}", f"let search_span_mv = {NARROW_SPAN_MV!r}"]
    deck = control(lines)
    deck.append(".include benches/threshold.inc")
    deck += control(["if search_ok = 1",
                     f'  echo "record threshold cm {common_mode!r} mv $&threshold_mv"',
                     "end"])
    return deck


def supply_runs():
    """The record's pairs at the supply bench's common mode, about the threshold found there."""
    deck = control([f"let model_pair_low = model_supply_mv / 1000 - {PAIR_HALF_V!r}",
                    f"let model_pair_high = model_supply_mv / 1000 + {PAIR_HALF_V!r}",
                    "let model_vd = vector(2)", "let model_vd[0] = model_pair_low",
                    "let model_vd[1] = model_pair_high", "let model_nominal = @vsupply[dc]",
                    *vector("model_offsets", OUTPUT_OFFSETS_S)])
    deck += blocks("quiet", (SUPPLY_COMMON_MODE_V,), outputs=True)

    # instants of the quiet decision, from its last run
    deck += control(["let model_instant_phi1a = $model_phi1a_value",
                     "let model_instant_phi2 = $model_phi2_value",
                     "let model_instant_latch = $model_latch_value",
                     f"let model_instant_regeneration = model_instant_latch + {REGENERATION_DELAY_S!r}",
                     f"let model_raised = model_nominal + {RAISE_V!r}",
                     "alter vsupply dc = $&model_raised"])
    deck += blocks("raised", (SUPPLY_COMMON_MODE_V,), outputs=True)
    deck += control(["alter vsupply dc = $&model_nominal"])

    for phase in PHASES:
        levels = [f"{level!r}" if level > 0 else f"({level!r})"
                  for level in (-PHASE_DIRECTIONS[phase] * EDGE_V, PHASE_DIRECTIONS[phase] * EDGE_V)]
        deck += control([f"let model_edge_start = model_instant_{phase} - {EDGE_LEAD_S!r}",
                         f"alter vsupply_step pulse = [ {levels[0]} {levels[1]} $&model_edge_start 100p 100p 1 2 ]",
                         f'echo "record edge {phase} start $&model_edge_start"'])
        deck += blocks(f"edge_{phase}", (SUPPLY_COMMON_MODE_V,), outputs=True)
    deck += control(["alter vsupply_step pulse = [ 0 0 1 100p 100p 1 2 ]"])
    return deck


def deck_text(header, netlist, searches, record=False):
    """The run's deck. The circuit part never changes, so every sample draws the same devices.

    The block runs take the model's figures at the fit points only. The first search runs at the
    latch's fit point, and the searches at the compared common modes start from its threshold.
    """
    deck = [
        "model: block figures at two common modes, thresholds at three others",
        f".include {header}",
        f".include {netlist}",
        ".include benches/fixture.spice",
        ".include benches/operating_point.spice",
        ".include benches/selects.spice",
        ".include circuits/comparator.spice",
    ]
    deck += blocks("point", FIT_COMMON_MODES_V, (-SWING_V, 0.0, SWING_V))
    if searches:
        deck += control(["set search_p = vinp", "set search_n = vinn",
                         "let search_stop = 9.5e-9", "let search_step = 100e-12"])
        deck += search(LATCH_COMMON_MODE_V)
        deck += control(["let model_first_mv = threshold_mv", "let model_vd = vector(1)",
                         "let model_vd[0] = threshold_mv / 1000"])
        deck += blocks("latch", (LATCH_COMMON_MODE_V,))
        for common_mode in COMPARED_COMMON_MODES_V:
            deck += search(common_mode, center="model_first_mv")
            if common_mode == SUPPLY_COMMON_MODE_V:
                deck += control(["let model_supply_mv = threshold_mv"])
    if searches and record:
        deck += supply_runs()
    deck.append(".end")
    return "\n".join(deck) + "\n"


# READING THE LOG


def _block_run(match):
    tag, *numbers, outputs = match.groups()
    values = [float(value) for value in numbers]
    outputs = tuple(float(value) for value in outputs.split()) if outputs else ()
    return tag, BlockRun(_key(values[0]), values[1], *values[2:], outputs)


def parse_log(text, searches, record=False):
    """Runs of the log by kind; raises on a failure line, an unparsed record or a missing run."""
    runs = Runs(points={}, thresholds={}, latch=None, pairs={}, edges={})
    latches = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("search:") and WIDENING.match(line):
            continue
        if line.startswith("model:") or line.startswith("search:"):
            raise ValueError(f"the deck reported a failure: {line}")
        if not line.startswith("record "):
            continue
        if match := THRESHOLD.match(line):
            common_mode = _key(float(match.group(1)))
            if common_mode in runs.thresholds:
                raise ValueError(f"two thresholds at {common_mode} V")
            runs.thresholds[common_mode] = float(match.group(2))
        elif match := EDGE.match(line):
            runs.edges[match.group(1)] = float(match.group(2))
        elif match := POINT.match(line):
            tag, run = _block_run(match)
            if tag == "point":
                key = (run.common_mode_v, _key(run.input_v))
                if key in runs.points:
                    raise ValueError(f"two block runs at {key[0]} V and {key[1]} V")
                runs.points[key] = run
            elif tag == "latch":
                latches.append(run)
            elif tag in PAIR_TAGS:
                runs.pairs.setdefault(tag, []).append(run)
            else:
                raise ValueError(f"unknown record: {line}")
        else:
            raise ValueError(f"unparsed line: {line}")

    for common_mode in FIT_COMMON_MODES_V:
        for swing in (-SWING_V, 0.0, SWING_V):
            if (_key(common_mode), _key(swing)) not in runs.points:
                raise ValueError(f"no block figures at {common_mode} V and {swing} V")
    expected = {_key(level) for level in (LATCH_COMMON_MODE_V, *COMPARED_COMMON_MODES_V)} if searches else set()
    if set(runs.thresholds) - expected:
        raise ValueError(f"thresholds at {sorted(set(runs.thresholds) - expected)} V, where none was searched")
    if searches:
        for common_mode in sorted(expected - set(runs.thresholds)):
            raise ValueError(f"no threshold at {common_mode} V")
        if len(latches) != 1:
            raise ValueError(f"{len(latches)} latch points instead of one")
        latch = latches[0]
        found = runs.thresholds[_key(LATCH_COMMON_MODE_V)]
        if latch.common_mode_v != _key(LATCH_COMMON_MODE_V) or abs(1000 * latch.input_v - found) > 1e-3:
            raise ValueError(f"the latch point ran at {latch.common_mode_v} V and {latch.input_v} V, "
                             f"not at the threshold")
        runs.latch = latch
    elif latches:
        raise ValueError("a latch point without a search")
    if searches and record:
        _check_supply_runs(runs)
    elif runs.pairs or runs.edges:
        raise ValueError("supply record runs outside a record run")
    return runs


def _check_supply_runs(runs):
    center = runs.thresholds[_key(SUPPLY_COMMON_MODE_V)] / 1000
    for tag in PAIR_TAGS:
        pair = runs.pairs.get(tag, [])
        inputs = [run.input_v for run in pair]
        if len(pair) != 2 or any(abs(value - expected) > 1e-9 for value, expected in
                                 zip(inputs, (center - PAIR_HALF_V, center + PAIR_HALF_V))):
            raise ValueError(f"the {tag} pair ran at {inputs} V, not at {center} V +- {PAIR_HALF_V} V")
        for run in pair:
            if run.common_mode_v != _key(SUPPLY_COMMON_MODE_V) or len(run.outputs_v) != len(OUTPUT_OFFSETS_S):
                raise ValueError(f"the {tag} pair has no output differences at {SUPPLY_COMMON_MODE_V} V")
            if any(abs(value) > 2 for value in run.outputs_v):
                raise ValueError(f"the {tag} pair ends before its last output offset")
    quiet = runs.pairs["quiet"][-1]
    instants = {"phi1a": quiet.phi1a_s, "phi2": quiet.phi2_s, "latch": quiet.latch_s,
                "regeneration": quiet.latch_s + REGENERATION_DELAY_S}
    for phase in PHASES:
        if phase not in runs.edges:
            raise ValueError(f"no {phase} edge")
        if abs(runs.edges[phase] - (instants[phase] - EDGE_LEAD_S)) > 1e-12:
            raise ValueError(f"the {phase} edge started at {runs.edges[phase]} s, not before its instant")


# FIGURES


def block_figures(points, common_mode):
    """alpha, e_s, A, Vos_pre and the bottom-plate step at one common mode from -swing, 0 and +swing."""
    low = points[(_key(common_mode), _key(-SWING_V))]
    zero = points[(_key(common_mode), 0.0)]
    high = points[(_key(common_mode), _key(SWING_V))]
    alpha = -(high.top_v - low.top_v) / (2 * SWING_V)
    gain = -(high.pre_v - low.pre_v) / (high.top_v - low.top_v)
    return {
        "common_mode_v": common_mode,
        "alpha": alpha,
        "charge_error_mv": 1000 * zero.top_v,
        "gain": gain,
        "preamp_offset_mv": 1000 * (-zero.pre_v / gain - zero.top_v),
        "step_mv": 1000 * (zero.bottom_v - common_mode),
    }


def figures_record(runs, environment):
    latch = runs.latch
    return {
        "corner": environment.get("SIGNOFF_CORNER", "typical"),
        "vdd_v": float(environment.get("SIGNOFF_VDD", "1.2")),
        "temp_c": float(environment.get("SIGNOFF_TEMP", "27")),
        "mismatch": bool(environment.get("SIGNOFF_SEED")),
        "capacitance_ff": CAPACITANCE_FF,
        "fit_points": [block_figures(runs.points, level) for level in FIT_COMMON_MODES_V],
        "compared": [{"common_mode_v": level, "transistor_threshold_mv": runs.thresholds.get(_key(level))}
                     for level in COMPARED_COMMON_MODES_V],
        "latch_offset_mv": 1000 * latch.pre_v if latch is not None else None,
        "latch_common_mode_v": LATCH_COMMON_MODE_V,
        "latch_threshold_mv": runs.thresholds.get(_key(LATCH_COMMON_MODE_V)),
    }


def output_index(*pairs):
    """The latest output offset at which every run of the pairs is still small and each pair straddles zero.

    outp - outn at a fixed time after the latch_clk rise grows with the latch's input, first by
    integration and then by regeneration. Late enough, the regenerating part alone sets its sign,
    and below OUTPUT_LIMIT_V it is still in proportion to the input. Pairs that are compared are
    read at one offset, so what is left of the integration cancels between them.
    """
    for index in reversed(range(len(OUTPUT_OFFSETS_S))):
        if OUTPUT_OFFSETS_S[index] < EARLIEST_OUTPUT_S - 1e-15:
            break
        values = [[run.outputs_v[index] for run in pair] for pair in pairs]
        if all(max(map(abs, pair)) <= OUTPUT_LIMIT_V and pair[0] * pair[1] < 0 for pair in values):
            return index
    raise ValueError(f"the outputs of the pairs at {[pair[0].input_v for pair in pairs]} V do not straddle zero "
                     f"within {OUTPUT_LIMIT_V} V at any offset from {EARLIEST_OUTPUT_S} s")


def latch_balance_v(pair, index):
    """The preamp difference at which the StrongARM balances, where the line through the pair's
    outp - outn at one offset crosses zero."""
    low, high = pair
    first, second = low.outputs_v[index], high.outputs_v[index]
    return low.pre_v + (high.pre_v - low.pre_v) * first / (first - second)


def pair_terms(pair, gain, index):
    """e_s, Vos_pre and Vos_latch of a pair in mV, each at the pair's mean input."""
    top = sum(run.top_v for run in pair) / 2
    pre = sum(run.pre_v for run in pair) / 2
    return {"charge_error_mv": 1000 * top, "preamp_offset_mv": 1000 * (-pre / gain - top),
            "latch_offset_mv": 1000 * latch_balance_v(pair, index)}


def term_changes(pairs, tag, gain):
    """Each term with the tag's supply less the quiet one."""
    quiet, other = pairs["quiet"], pairs[tag]
    index = output_index(quiet, other)
    before, after = pair_terms(quiet, gain, index), pair_terms(other, gain, index)
    return {name: after[name] - before[name] for name in before}


def supply_record(runs, point):
    """Static terms per volt from the raised pair, and each edge's change of the terms (its kick
    together with its static part), at the model's point at the supply bench's common mode."""
    reference = runs.pairs["quiet"][-1]

    def after_clock(seconds):
        return 1e9 * (seconds - reference.clock_s)

    instants = {"phi1a": reference.phi1a_s, "phi2": reference.phi2_s, "latch": reference.latch_s,
                "regeneration": reference.latch_s + REGENERATION_DELAY_S}
    raised = term_changes(runs.pairs, "raised", point.gain)
    kicks = {phase: {"edge_ns": after_clock(instants[phase]), **term_changes(runs.pairs, f"edge_{phase}", point.gain)}
             for phase in PHASES}
    return {
        "step_v": RAISE_V,
        **{f"{name}_per_v": change / RAISE_V for name, change in raised.items()},
        "phi1a_fall_ns": after_clock(instants["phi1a"]),
        "phi2_rise_ns": after_clock(instants["phi2"]),
        "latch_clk_rise_ns": after_clock(instants["latch"]),
        "decision_ns": after_clock(instants["regeneration"]),
        "kicks": kicks,
    }


def label(common_mode):
    return f"{common_mode:.2f}".replace(".", "v")


def report(figures, searches):
    """The bench's printed figures."""
    lines = []

    def show(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}f}")

    # FIT POINTS
    for point in figures.fit_points:
        name = label(point.common_mode_v)
        show(f"alpha_{name}", point.alpha)
        show(f"gain_{name}", point.gain, 3)
        show(f"charge_error_{name}_mv", point.charge_error_mv)
        show(f"preamp_offset_{name}_mv", point.preamp_offset_mv)
        show(f"step_{name}_mv", point.step_mv, 3)

    # CHARGE LAW
    law = figures.law
    show("step_slope_mv_per_v", law.step_slope_mv_per_v, 3)
    show("alpha_difference_ppm", 1e6 * law.alpha_difference, 1)
    show("frozen_error_mv", law.frozen_error_mv)

    # PREDICTED POINTS
    for point in figures.common_modes:
        name = label(point.common_mode_v)
        show(f"charge_error_{name}_mv", point.charge_error_mv)
        show(f"preamp_offset_{name}_mv", point.preamp_offset_mv)
        if searches:
            show(f"model_threshold_{name}_mv", threshold_mv(point, figures.latch_offset_mv))
            show(f"threshold_{name}_mv", point.transistor_threshold_mv)

    # FIGURES
    # The systematic offset is judged at nominal only, and the agreement on mismatch samples only
    if searches:
        show("latch_offset_mv", figures.latch_offset_mv)
        show(f"latch_threshold_{label(figures.latch_common_mode_v)}_mv", figures.latch_threshold_mv)
        show("error_mv", max(abs(error) for error in agreement_errors_mv(figures)))
    else:
        show("systematic_offset_mv", abs(worst_systematic_offset_mv(figures)))
    return lines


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
        runs = parse_log(log, searches, record_run)
        record = figures_record(runs, environment)
        figures = Figures.from_dict(record)
        if record_run:
            record["supply"] = supply_record(runs, figures.point_at(SUPPLY_COMMON_MODE_V))
            figures = Figures.from_dict(record)
        lines = report(figures, searches)
    except ValueError as error:
        sys.exit(f"model: {error}")
    (folder / "model_figures.json").write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
