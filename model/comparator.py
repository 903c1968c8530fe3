import json
import math
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
PERIOD_NS = 50.0  # 20 MHz clock

# FIGURES OF ONE RUN


@dataclass(frozen=True)
class CommonMode:
    common_mode_v: float
    alpha: float
    charge_error_mv: float  # e_s, tp - tn at zero input
    gain: float
    preamp_offset_mv: float  # Vos_pre, at the preamp input
    transistor_threshold_mv: float


@dataclass(frozen=True)
class Supply:
    step_v: float  # the supply sits at +step_v on one side of the edge and -step_v on the other
    charge_error_mv_per_v: float
    preamp_offset_mv_per_v: float
    latch_offset_mv_per_v: float
    phi1a_fall_ns: float
    latch_clk_rise_ns: float
    decision_ns: float


@dataclass(frozen=True)
class Noise:
    temp_c: float
    preamp_mv: float  # input-referred shares of transistor-level .noise runs
    latch_mv: float
    transistor_mv: float  # the noise bench's whole estimate, for comparison


@dataclass(frozen=True)
class Figures:
    corner: str
    vdd_v: float
    temp_c: float
    mismatch: bool
    capacitance_ff: float
    common_modes: tuple
    latch_offset_mv: float  # Vos_latch, at the latch input
    latch_common_mode_v: float
    supply: Supply | None = None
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
        entries = fields.items("common_modes")
        latch_offset_mv = fields.number("latch_offset_mv")
        latch_common_mode_v = fields.number("latch_common_mode_v")
        supply = fields.optional("supply", _read_supply)
        noise = fields.optional("noise", _read_noise)
        fields.finish()

        common_modes = tuple(_read_common_mode(entry, index) for index, entry in enumerate(entries))
        if not common_modes:
            raise ValueError("figures: no common mode")
        levels = [point.common_mode_v for point in common_modes]
        if len(set(levels)) != len(levels):
            raise ValueError(f"figures: common modes repeat: {levels}")
        return cls(corner, vdd_v, temp_c, mismatch, capacitance_ff, common_modes,
                   latch_offset_mv, latch_common_mode_v, supply, noise)

    def point_at(self, common_mode_v):
        for point in self.common_modes:
            if math.isclose(point.common_mode_v, common_mode_v, abs_tol=1e-9):
                return point
        raise ValueError(f"figures: no common mode at {common_mode_v} V")


def _read_common_mode(data, index):
    fields = _Fields(data, f"common_modes[{index}]")
    point = CommonMode(
        common_mode_v=fields.number("common_mode_v"),
        alpha=fields.number("alpha", above=0, at_most=1),
        charge_error_mv=fields.number("charge_error_mv"),
        gain=fields.number("gain", above=0),
        preamp_offset_mv=fields.number("preamp_offset_mv"),
        transistor_threshold_mv=fields.number("transistor_threshold_mv"),
    )
    fields.finish()
    return point


def _read_supply(data):
    fields = _Fields(data, "supply")
    supply = Supply(
        step_v=fields.number("step_v", above=0),
        charge_error_mv_per_v=fields.number("charge_error_mv_per_v"),
        preamp_offset_mv_per_v=fields.number("preamp_offset_mv_per_v"),
        latch_offset_mv_per_v=fields.number("latch_offset_mv_per_v"),
        phi1a_fall_ns=fields.number("phi1a_fall_ns"),
        latch_clk_rise_ns=fields.number("latch_clk_rise_ns"),
        decision_ns=fields.number("decision_ns"),
    )
    fields.finish()
    instants = [supply.phi1a_fall_ns, supply.latch_clk_rise_ns, supply.decision_ns]
    if not 0 <= instants[0] < instants[1] < instants[2] < PERIOD_NS:
        raise ValueError(f"supply: instants {instants} ns are not in order within the {PERIOD_NS} ns period")
    return supply


def _read_noise(data):
    fields = _Fields(data, "noise")
    noise = Noise(
        temp_c=fields.number("temp_c", above=-273.15),
        preamp_mv=fields.number("preamp_mv", above=0),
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

    def _take(self, name):
        if name not in self.data:
            raise ValueError(f"{self.where}: {name} is missing")
        self.read.add(name)
        return self.data[name]

    def number(self, name, above=None, at_most=None):
        value = self._take(name)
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
        value = self._take(name)
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"{self.where}: {name} is not a name: {value!r}")
        return value

    def flag(self, name):
        value = self._take(name)
        if not isinstance(value, bool):
            raise ValueError(f"{self.where}: {name} is not true or false: {value!r}")
        return value

    def items(self, name):
        value = self._take(name)
        if not isinstance(value, list):
            raise ValueError(f"{self.where}: {name} is not a list")
        return value

    def optional(self, name, reader):
        if name not in self.data:
            return None
        return reader(self._take(name))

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


def agreement_error_mv(figures):
    return max(
        abs(threshold_mv(point, figures.latch_offset_mv) - point.transistor_threshold_mv)
        for point in figures.common_modes
    )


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


def hold_noise_mv(alpha, capacitance_ff, temp_c):
    # loop bp-C-tp-Cp-ground-Cp-tn-C-bn closed by S3, noise charge kT*Cs
    parasitic = parasitic_ff(alpha, capacitance_ff)
    if parasitic <= 0:
        raise ValueError("hold noise: alpha of 1 leaves no top-plate capacitance")
    series_f = 1e-15 / (2 / capacitance_ff + 2 / parasitic)
    charge_c = math.sqrt(_thermal_energy(temp_c) * series_f)
    difference_v = 2 * charge_c / (parasitic * 1e-15)
    return 1000 * difference_v / alpha


def latch_referred_mv(latch_input_mv, alpha, gain):
    return latch_input_mv / (alpha * gain)


def noise_shares_mv(point, capacitance_ff, noise):
    return {
        "sampled": sampled_noise_mv(point.alpha, capacitance_ff, noise.temp_c),
        "hold": hold_noise_mv(point.alpha, capacitance_ff, noise.temp_c),
        "preamp": noise.preamp_mv,
        "latch": noise.latch_mv,
    }


def total_noise_mv(shares):
    return math.sqrt(sum(share**2 for share in shares))


def probability_high(input_mv, threshold, noise_mv):
    return 0.5 * (1 + math.erf((input_mv - threshold) / (noise_mv * math.sqrt(2))))


# SUPPLY COUPLING
# Each term takes the supply level at its own instant (e_s at the phi1a fall, Vos_pre at the
# latch_clk rise, Vos_latch at the decision). The model is static. It leaves out the edge's own
# capacitive kick into the floating plates and the regenerating latch, the gain's supply
# dependence and the preamp's settling, so an edge that lands on an instant is judged only by the
# side of it on which it falls.


def supply_shift_mv(point, supply, edge_ns, before_v, after_v):
    def level(instant_ns):
        return after_v if edge_ns < instant_ns else before_v

    charge = supply.charge_error_mv_per_v * level(supply.phi1a_fall_ns)
    preamp = supply.preamp_offset_mv_per_v * level(supply.latch_clk_rise_ns)
    latch = supply.latch_offset_mv_per_v * level(supply.decision_ns)
    return (charge + preamp + latch / point.gain) / point.alpha


def supply_phases(supply):
    # the four edges of the supply bench with their polarities, falling first
    between_ns = (supply.phi1a_fall_ns + supply.latch_clk_rise_ns) / 2
    return [
        ("phi1a fall", supply.phi1a_fall_ns, -1),
        ("phi2 rise", between_ns, +1),
        ("latch_clk rise", supply.latch_clk_rise_ns, -1),
        ("regeneration", supply.decision_ns, +1),
    ]


def phase_shifts_mv(point, supply, margin_ns=0.01):
    shifts = []
    for name, instant_ns, direction in supply_phases(supply):
        before_v = -direction * supply.step_v
        after_v = direction * supply.step_v
        early = supply_shift_mv(point, supply, instant_ns - margin_ns, before_v, after_v)
        late = supply_shift_mv(point, supply, instant_ns + margin_ns, before_v, after_v)
        shifts.append((name, early, late))
    return shifts


# The first phase is kept on a tie, and every worst level occurs at two or three phases
def worst_supply_shift_mv(point, supply):
    worst_name, worst_shift = None, 0.0
    for name, early, late in phase_shifts_mv(point, supply):
        for shift in (early, late):
            if worst_name is None or abs(shift) > abs(worst_shift):
                worst_name, worst_shift = name, shift
    return worst_name, worst_shift
