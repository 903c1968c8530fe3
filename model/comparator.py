import json
import math
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
PERIOD_NS = 50.0  # 20 MHz clock
PHASES = ("phi1a", "phi2", "latch", "regeneration")  # edges of the supply bench, in its order
PHASE_NAMES = {"phi1a": "phi1a fall", "phi2": "phi2 rise", "latch": "latch_clk rise",
               "regeneration": "0.3 ns after latch_clk"}
PHASE_DIRECTIONS = {"phi1a": -1, "phi2": +1, "latch": -1, "regeneration": +1}

# FIGURES OF ONE RUN


@dataclass(frozen=True)
class FitPoint:
    common_mode_v: float
    alpha: float
    charge_error_mv: float  # e_s, tp - tn at zero input
    gain: float
    preamp_offset_mv: float  # Vos_pre, at the preamp input
    step_mv: float  # bottom plates after the S3 short, less the input common mode


@dataclass(frozen=True)
class CommonMode:
    common_mode_v: float
    alpha: float
    charge_error_mv: float
    gain: float
    preamp_offset_mv: float
    transistor_threshold_mv: float | None = None


@dataclass(frozen=True)
class Kick:
    phase: str
    edge_ns: float  # 50% point of the edge
    charge_error_mv: float  # change of each term with the edge, against the quiet supply
    preamp_offset_mv: float
    latch_offset_mv: float


@dataclass(frozen=True)
class Supply:
    step_v: float  # the supply sits at +step_v on one side of an edge and -step_v on the other
    charge_error_mv_per_v: float
    preamp_offset_mv_per_v: float
    latch_offset_mv_per_v: float
    phi1a_fall_ns: float
    phi2_rise_ns: float
    latch_clk_rise_ns: float
    decision_ns: float
    kicks: tuple = ()


@dataclass(frozen=True)
class SupplyBench:
    quiet_mv: float  # the supply bench's own threshold without an edge
    shifts_mv: dict  # by phase


@dataclass(frozen=True)
class Noise:
    temp_c: float
    sampled_mv: float  # the noise bench's shares, input-referred
    hold_mv: float
    latch_mv: float
    transistor_mv: float


@dataclass(frozen=True)
class ChargeLaw:
    """e_s(Vcm) = e_0 + (alpha_p - alpha_n) * s(Vcm).

    After phi1a the top-plate charge is frozen, so a top plate follows its bottom plate by alpha.
    At the S3 short both bottom plates land on one level, which sits s below or above the input
    common mode by the charge that S1 leaves and that S3 and the dummies take back. Both charges
    follow the switches' gate drive, vdd - Vcm - Vt(Vcm), which is close to linear in Vcm over the
    input range, so s is linear in Vcm. An alpha difference between the sides turns s into a
    differential error, and e_0 is the frozen charge's own difference (S2 and the top dummies).
    """

    low: FitPoint
    high: FitPoint

    def weight(self, common_mode_v):
        return (common_mode_v - self.low.common_mode_v) / (self.high.common_mode_v - self.low.common_mode_v)

    def step_mv(self, common_mode_v):
        return self.low.step_mv + (self.high.step_mv - self.low.step_mv) * self.weight(common_mode_v)

    @property
    def step_slope_mv_per_v(self):
        return (self.high.step_mv - self.low.step_mv) / (self.high.common_mode_v - self.low.common_mode_v)

    @property
    def alpha_difference(self):
        return (self.high.charge_error_mv - self.low.charge_error_mv) / (self.high.step_mv - self.low.step_mv)

    @property
    def frozen_error_mv(self):
        return self.low.charge_error_mv - self.alpha_difference * self.low.step_mv

    def charge_error_mv(self, common_mode_v):
        return self.frozen_error_mv + self.alpha_difference * self.step_mv(common_mode_v)


MINIMUM_STEP_CHANGE_MV = 0.5  # below this the law's alpha difference is not defined


@dataclass(frozen=True)
class Figures:
    corner: str
    vdd_v: float
    temp_c: float
    mismatch: bool
    capacitance_ff: float
    fit_points: tuple  # low and high common mode
    compared: tuple  # (common mode, transistor threshold or None)
    latch_offset_mv: float | None  # Vos_latch, at the latch input
    latch_common_mode_v: float
    latch_threshold_mv: float | None  # the transistors' threshold where Vos_latch is read
    supply: Supply | None = None
    supply_bench: SupplyBench | None = None
    noise: Noise | None = None

    @classmethod
    def from_json(cls, path):
        text = Path(path).read_text()
        return cls.from_dict(json.loads(text, parse_constant=_reject_constant))

    @classmethod
    def from_dict(cls, data):
        fields = _Fields(data, "figures")
        corner = fields.text("corner")
        vdd_v = fields.number("vdd_v", above=0)
        temp_c = fields.number("temp_c", above=-273.15)
        mismatch = fields.flag("mismatch")
        capacitance_ff = fields.number("capacitance_ff", above=0)
        fit_entries = fields.items("fit_points")
        compared_entries = fields.items("compared")
        latch_offset_mv = fields.number("latch_offset_mv", empty=True)
        latch_common_mode_v = fields.number("latch_common_mode_v")
        latch_threshold_mv = fields.number("latch_threshold_mv", empty=True)
        supply = fields.optional("supply", _read_supply)
        supply_bench = fields.optional("supply_bench", _read_supply_bench)
        noise = fields.optional("noise", _read_noise)
        fields.finish()

        fit_points = tuple(sorted((_read_fit_point(entry, index) for index, entry in enumerate(fit_entries)),
                                  key=lambda point: point.common_mode_v))
        if len(fit_points) != 2:
            raise ValueError(f"figures: fit_points holds {len(fit_points)} points instead of two")
        low, high = fit_points
        if not high.common_mode_v > low.common_mode_v:
            raise ValueError(f"figures: fit_points repeat {low.common_mode_v} V")
        if abs(high.step_mv - low.step_mv) < MINIMUM_STEP_CHANGE_MV:
            raise ValueError(f"figures: the bottom-plate step moves by {high.step_mv - low.step_mv:.4f} mV "
                             f"between the fit points, too little for the charge law")
        compared = tuple(_read_compared(entry, index) for index, entry in enumerate(compared_entries))
        if not compared:
            raise ValueError("figures: no compared common mode")
        levels = [level for level, _ in compared]
        if len(set(levels)) != len(levels):
            raise ValueError(f"figures: compared common modes repeat: {levels}")
        for level in levels:
            if not low.common_mode_v < level < high.common_mode_v:
                raise ValueError(f"figures: compared common mode {level} V is not strictly between the fit points")
        if not any(math.isclose(latch_common_mode_v, point.common_mode_v, abs_tol=1e-9) for point in fit_points):
            raise ValueError(f"figures: latch_common_mode_v {latch_common_mode_v} V is not a fit point")
        return cls(corner, vdd_v, temp_c, mismatch, capacitance_ff, fit_points, compared, latch_offset_mv,
                   latch_common_mode_v, latch_threshold_mv, supply, supply_bench, noise)

    @property
    def law(self):
        return ChargeLaw(*self.fit_points)

    def predict(self, common_mode_v, transistor_threshold_mv=None):
        """The model's terms at a common mode between the fit points.

        e_s follows the charge law. alpha, A and Vos_pre are interpolated linearly in Vcm, because the
        preamp sees the input common mode only through the top plates, which move with the step.
        """
        low, high = self.fit_points
        if not low.common_mode_v <= common_mode_v <= high.common_mode_v:
            raise ValueError(f"figures: {common_mode_v} V lies outside the fit points")
        weight = self.law.weight(common_mode_v)

        def between(name):
            return getattr(low, name) + (getattr(high, name) - getattr(low, name)) * weight

        return CommonMode(common_mode_v=common_mode_v, alpha=between("alpha"),
                          charge_error_mv=self.law.charge_error_mv(common_mode_v), gain=between("gain"),
                          preamp_offset_mv=between("preamp_offset_mv"),
                          transistor_threshold_mv=transistor_threshold_mv)

    @property
    def common_modes(self):
        """The model at the compared common modes, with the transistors' thresholds there."""
        return tuple(self.predict(level, threshold) for level, threshold in self.compared)

    def point_at(self, common_mode_v):
        for point in self.common_modes:
            if math.isclose(point.common_mode_v, common_mode_v, abs_tol=1e-9):
                return point
        raise ValueError(f"figures: no compared common mode at {common_mode_v} V")


def _read_fit_point(data, index):
    fields = _Fields(data, f"fit_points[{index}]")
    point = FitPoint(
        common_mode_v=fields.number("common_mode_v"),
        alpha=fields.number("alpha", above=0, at_most=1),
        charge_error_mv=fields.number("charge_error_mv"),
        gain=fields.number("gain", above=0),
        preamp_offset_mv=fields.number("preamp_offset_mv"),
        step_mv=fields.number("step_mv"),
    )
    fields.finish()
    return point


def _read_compared(data, index):
    fields = _Fields(data, f"compared[{index}]")
    entry = (fields.number("common_mode_v"), fields.number("transistor_threshold_mv", empty=True))
    fields.finish()
    return entry


def _read_kick(data, phase):
    fields = _Fields(data, f"supply.kicks.{phase}")
    kick = Kick(
        phase=phase,
        edge_ns=fields.number("edge_ns"),
        charge_error_mv=fields.number("charge_error_mv"),
        preamp_offset_mv=fields.number("preamp_offset_mv"),
        latch_offset_mv=fields.number("latch_offset_mv"),
    )
    fields.finish()
    return kick


def _read_kicks(data):
    fields = _Fields(data, "supply.kicks")
    kicks = tuple(_read_kick(fields.take(phase), phase) for phase in PHASES)
    fields.finish()
    return kicks


def _read_supply(data):
    fields = _Fields(data, "supply")
    supply = Supply(
        step_v=fields.number("step_v", above=0),
        charge_error_mv_per_v=fields.number("charge_error_mv_per_v"),
        preamp_offset_mv_per_v=fields.number("preamp_offset_mv_per_v"),
        latch_offset_mv_per_v=fields.number("latch_offset_mv_per_v"),
        phi1a_fall_ns=fields.number("phi1a_fall_ns"),
        phi2_rise_ns=fields.number("phi2_rise_ns"),
        latch_clk_rise_ns=fields.number("latch_clk_rise_ns"),
        decision_ns=fields.number("decision_ns"),
        kicks=fields.optional("kicks", _read_kicks) or (),
    )
    fields.finish()
    instants = [supply.phi1a_fall_ns, supply.phi2_rise_ns, supply.latch_clk_rise_ns, supply.decision_ns]
    if not 0 <= instants[0] < instants[1] < instants[2] < instants[3] < PERIOD_NS:
        raise ValueError(f"supply: instants {instants} ns are not in order within the {PERIOD_NS} ns period")
    for kick, instant in zip(supply.kicks, supply_instants(supply).values()):
        if abs(kick.edge_ns - instant) > 0.05:
            raise ValueError(f"supply: the {kick.phase} edge at {kick.edge_ns} ns is not at its instant {instant} ns")
    return supply


def _read_supply_bench(data):
    fields = _Fields(data, "supply_bench")
    bench = SupplyBench(quiet_mv=fields.number("quiet_mv"),
                        shifts_mv={phase: fields.number(f"{phase}_mv") for phase in PHASES})
    fields.finish()
    return bench


def _read_noise(data):
    fields = _Fields(data, "noise")
    noise = Noise(
        temp_c=fields.number("temp_c", above=-273.15),
        sampled_mv=fields.number("sampled_mv", above=0),
        hold_mv=fields.number("hold_mv", above=0),
        latch_mv=fields.number("latch_mv", above=0),
        transistor_mv=fields.number("transistor_mv", above=0),
    )
    fields.finish()
    return noise


def _reject_constant(name):
    raise ValueError(f"figures: {name} is not a number")


class _Fields:
    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise ValueError(f"{where}: expected an object, found {type(data).__name__}")
        self.data = data
        self.where = where
        self.read = set()

    def take(self, name):
        if name not in self.data:
            raise ValueError(f"{self.where}: {name} is missing")
        self.read.add(name)
        return self.data[name]

    def number(self, name, above=None, at_most=None, empty=False):
        value = self.take(name)
        if empty and value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{self.where}: {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{self.where}: {name} is not finite")
        if above is not None and value <= above:
            raise ValueError(f"{self.where}: {name} = {value} must exceed {above}")
        if at_most is not None and value > at_most:
            raise ValueError(f"{self.where}: {name} = {value} must not exceed {at_most}")
        return value

    def text(self, name):
        value = self.take(name)
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"{self.where}: {name} is not a name: {value!r}")
        return value

    def flag(self, name):
        value = self.take(name)
        if not isinstance(value, bool):
            raise ValueError(f"{self.where}: {name} is not true or false: {value!r}")
        return value

    def items(self, name):
        value = self.take(name)
        if not isinstance(value, list):
            raise ValueError(f"{self.where}: {name} is not a list")
        return value

    def optional(self, name, reader):
        if name not in self.data:
            return None
        return reader(self.take(name))

    def finish(self):
        # An unknown key is refused, because a misspelt optional section would otherwise be skipped
        unknown = sorted(set(self.data) - self.read)
        if unknown:
            raise ValueError(f"{self.where}: unknown fields {unknown}")


# SIGNAL PATH
# Voltages in mV. Vd = inp - inn at the input.


def top_plate_difference_mv(point, input_mv):
    return -point.alpha * input_mv + point.charge_error_mv


def preamp_difference_mv(point, input_mv):
    return point.gain * (-top_plate_difference_mv(point, input_mv) - point.preamp_offset_mv)


def decides_high(point, input_mv, latch_offset_mv):
    return preamp_difference_mv(point, input_mv) > latch_offset_mv


# THRESHOLD


def threshold_mv(point, latch_offset_mv):
    return (point.charge_error_mv + point.preamp_offset_mv + latch_offset_mv / point.gain) / point.alpha


def systematic_offset_mv(point):
    return (point.charge_error_mv + point.preamp_offset_mv) / point.alpha


def agreement_errors_mv(figures):
    """Model less transistors at each compared common mode."""
    if figures.latch_offset_mv is None:
        raise ValueError("figures: no latch offset, so no threshold to compare")
    errors = []
    for point in figures.common_modes:
        if point.transistor_threshold_mv is None:
            raise ValueError(f"figures: no transistor threshold at {point.common_mode_v} V")
        errors.append(threshold_mv(point, figures.latch_offset_mv) - point.transistor_threshold_mv)
    return errors


def agreement_error_mv(figures):
    return max(abs(error) for error in agreement_errors_mv(figures))


def worst_systematic_offset_mv(figures):
    """Worst over the fit points and the compared common modes."""
    points = [figures.predict(point.common_mode_v) for point in figures.fit_points] + list(figures.common_modes)
    return max((systematic_offset_mv(point) for point in points), key=abs)


# NOISE
# Input-referred rms in mV. Cp is the top plate's capacitance to ground that gives the measured alpha.


def parasitic_ff(alpha, capacitance_ff):
    return capacitance_ff * (1 / alpha - 1)


def _thermal_energy(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def sampled_noise_mv(alpha, capacitance_ff, temp_c):
    # each top plate keeps kT/(C + Cp) when S2 opens
    plate_ff = capacitance_ff + parasitic_ff(alpha, capacitance_ff)
    difference_v = math.sqrt(2 * _thermal_energy(temp_c) / (plate_ff * 1e-15))
    return 1000 * difference_v / alpha


def loop_noise_mv(alpha, capacitance_ff, temp_c):
    # loop bp-C-tp-Cp-ground-Cp-tn-C-bn closed by S3, noise charge kT*Cs over all frequencies
    parasitic = parasitic_ff(alpha, capacitance_ff)
    if parasitic <= 0:
        raise ValueError("loop noise: alpha of 1 leaves no top-plate capacitance")
    series_f = 1e-15 / (2 / capacitance_ff + 2 / parasitic)
    charge_c = math.sqrt(_thermal_energy(temp_c) * series_f)
    difference_v = 2 * charge_c / (parasitic * 1e-15)
    return 1000 * difference_v / alpha


def latch_referred_mv(latch_input_mv, alpha, gain):
    return latch_input_mv / (alpha * gain)


def noise_shares_mv(point, capacitance_ff, noise):
    """Each share once.

    The hold share is the noise bench's preamp output with S3 closed, which holds the S3 loop as
    the preamp passes it together with the preamp's own noise. The loop's whole kT/Cs is no
    separate share, as the preamp's bandwidth passes only part of it.
    """
    return {
        "sampled": sampled_noise_mv(point.alpha, capacitance_ff, noise.temp_c),
        "hold": noise.hold_mv,
        "latch": noise.latch_mv,
    }


def total_noise_mv(shares):
    return math.sqrt(sum(share**2 for share in shares))


def probability_high(input_mv, threshold, noise_mv):
    return 0.5 * (1 + math.erf((input_mv - threshold) / (noise_mv * math.sqrt(2))))


# SUPPLY COUPLING
# The static terms take the supply level at their own instants (e_s at the phi1a fall, Vos_pre at
# the latch_clk rise, Vos_latch at the decision). The kick of an edge at one of the supply bench's
# four phases comes from block runs with that edge, which hold the static change as well.


def supply_instants(supply):
    return {"phi1a": supply.phi1a_fall_ns, "phi2": supply.phi2_rise_ns,
            "latch": supply.latch_clk_rise_ns, "regeneration": supply.decision_ns}


def supply_shift_mv(point, supply, edge_ns, before_v, after_v):
    def level(instant_ns):
        return after_v if edge_ns < instant_ns else before_v

    charge = supply.charge_error_mv_per_v * level(supply.phi1a_fall_ns)
    preamp = supply.preamp_offset_mv_per_v * level(supply.latch_clk_rise_ns)
    latch = supply.latch_offset_mv_per_v * level(supply.decision_ns)
    return (charge + preamp + latch / point.gain) / point.alpha


def static_phase_shift_mv(point, supply, phase, margin_ns=0.01):
    """Static model at an edge centred on its instant: the mean of the edge just before and just after."""
    instant_ns = supply_instants(supply)[phase]
    direction = PHASE_DIRECTIONS[phase]
    before_v, after_v = -direction * supply.step_v, direction * supply.step_v
    early = supply_shift_mv(point, supply, instant_ns - margin_ns, before_v, after_v)
    late = supply_shift_mv(point, supply, instant_ns + margin_ns, before_v, after_v)
    return (early + late) / 2


def edge_shift_mv(point, kick):
    return (kick.charge_error_mv + kick.preamp_offset_mv + kick.latch_offset_mv / point.gain) / point.alpha


def phase_shifts_mv(point, supply):
    """{phase: (static, kick, model)} in mV, where model = static + kick is the edge runs' shift."""
    if len(supply.kicks) != len(PHASES):
        raise ValueError("supply: the kick terms are missing")
    shifts = {}
    for kick in supply.kicks:
        model = edge_shift_mv(point, kick)
        static = static_phase_shift_mv(point, supply, kick.phase)
        shifts[kick.phase] = (static, model - static, model)
    return shifts


def worst_phase(shifts):
    """(phase, shift) of the largest magnitude in {phase: shift}; the first phase wins a tie."""
    worst = None
    for phase in PHASES:
        if phase in shifts and (worst is None or abs(shifts[phase]) > abs(worst[1])):
            worst = (phase, shifts[phase])
    if worst is None:
        raise ValueError("supply: no phase to compare")
    return worst


def supply_agreement(point, supply, bench):
    """Per phase (model, bench, relative difference), and the worst of each."""
    model = {phase: values[2] for phase, values in phase_shifts_mv(point, supply).items()}
    rows = {}
    for phase in PHASES:
        measured = bench.shifts_mv[phase]
        relative = abs(model[phase] - measured) / abs(measured) if measured else math.inf
        rows[phase] = (model[phase], measured, relative)
    model_worst = worst_phase(model)
    bench_worst = worst_phase(bench.shifts_mv)
    relative = abs(abs(model_worst[1]) - abs(bench_worst[1])) / abs(bench_worst[1]) if bench_worst[1] else math.inf
    return rows, model_worst, bench_worst, relative
