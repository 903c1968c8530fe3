import math
import os
import random
import re
from dataclasses import dataclass, replace
from pathlib import Path

from model.comparator import threshold_mv

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
VACUUM_F_PER_M = 8.8541878128e-12
BIAS_UA = 10.0  # ibias, and the current of every tail unit
CROSS_PAIR_WEIGHT = 0.7  # share of the NMOS cross pair's threshold mismatch at the latch input


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Kit:
    nmos_vt_mv_um: float
    pmos_vt_mv_um: float
    nmos_factor_pct_um: float
    length_nm: float
    width_nm: float
    nmos_oxide_nm: float
    oxide_permittivity: float
    cmim_pct_um: float
    rppd_sheet_pct_um: float
    rppd_width_um15: float
    rppd_length_um15: float
    rppd_width_bias_um: float
    rppd_sheet_ohm: float

    @property
    def nmos_cox_ff_um2(self):
        return self.oxide_permittivity * VACUUM_F_PER_M / (self.nmos_oxide_nm * 1e-9) * 1e3


@dataclass(frozen=True)
class Term:
    name: str
    block: str  # charge (tp - tn), preamp (preamp input) or latch (latch input)
    sigma_mv: float


# DEVICE SIZES

_SIZE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(u?)$", re.IGNORECASE)


def _length_um(text, where):
    match = _SIZE.match(text)
    if not match:
        raise ValueError(f"{where}: cannot read the size {text!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_devices(path):
    devices = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        where = f"{path}:{number}"
        tokens = line.split()
        if not tokens[0].upper().startswith("X"):
            raise ValueError(f"{where}: not a device line: {line!r}")
        named = [token for token in tokens[1:] if "=" in token]
        nodes = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in named)
        if not nodes or "w" not in params or "l" not in params:
            raise ValueError(f"{where}: no model, w or l: {line!r}")
        width, length = _length_um(params["w"], where), _length_um(params["l"], where)
        devices[tokens[0]] = Device(tokens[0], nodes[-1], width, length)
    return devices


def _pick(devices, names):
    missing = [name for name in names if name not in devices]
    if missing:
        raise ValueError(f"devices not found: {missing}")
    return [devices[name] for name in names]


# KIT FIGURES


def _number(text, pattern, where):
    match = re.search(pattern, text)
    if not match:
        raise ValueError(f"{where}: no match for {pattern!r}")
    return float(match.group(1))


def _block(text, start, end, where):
    begin = text.find(start)
    if begin < 0:
        raise ValueError(f"{where}: {start!r} not found")
    finish = text.find(end, begin)
    return text[begin : finish if finish > 0 else len(text)]


def read_kit(models=MODELS):
    models = Path(models)
    value = r"\s*=\s*'?([-+0-9.eE]+)"

    mos_path = models / "sg13g2_moslv_mismatch.lib"
    mos = mos_path.read_text()
    parm_path = models / "sg13g2_moslv_parm.lib"
    parm = parm_path.read_text()
    cap_path = models / "capacitors_mod_mismatch.lib"
    cap = _block(cap_path.read_text(), ".subckt cap_cmim", ".ends", cap_path)
    res_path = models / "resistors_mod_mismatch.lib"
    res = _block(res_path.read_text(), ".subckt rppd", ".ends", res_path)
    corner_path = models / "cornerRES.lib"
    corner = _block(corner_path.read_text(), ".LIB res_typ", ".ENDL", corner_path)

    return Kit(
        nmos_vt_mv_um=1000 * _number(mos, r"sg13g2_lv_nmos_delvto_mm" + value, mos_path),
        pmos_vt_mv_um=1000 * _number(mos, r"sg13g2_lv_pmos_delvto_mm" + value, mos_path),
        nmos_factor_pct_um=100 * _number(mos, r"sg13g2_lv_nmos_factuo_mm" + value, mos_path),
        length_nm=1e9 * _number(mos, r"sg13g2_lv_nmos_dl_mm" + value, mos_path),
        width_nm=1e9 * _number(mos, r"sg13g2_lv_nmos_dw_mm" + value, mos_path),
        nmos_oxide_nm=1e9 * _number(parm, r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", parm_path),
        oxide_permittivity=_number(parm, r"epsroxo" + value, parm_path),
        cmim_pct_um=100 * _number(cap, r"agauss\(1,\s*([0-9.eE+-]+)", cap_path),
        rppd_sheet_pct_um=_number(res, r"smm_rsh" + value, res_path),
        rppd_width_um15=_number(res, r"smm_w" + value, res_path),
        rppd_length_um15=_number(res, r"smm_l" + value, res_path),
        rppd_width_bias_um=1e6 * _number(res, r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", res_path),
        rppd_sheet_ohm=_number(corner, r"rsh_rppd" + value, corner_path),
    )


# PELGROM SIGMAS
# One sigma of a device's own parameter, for the kit's per-device mismatch model


def threshold_sigma_mv(device, vt_mv_um):
    return vt_mv_um / math.sqrt(device.w_um * device.l_um)


def _pair(sigma_p, sigma_n):
    return math.hypot(sigma_p, sigma_n)


def _side(sigmas):
    # devices in parallel at equal current average their errors
    return math.sqrt(sum(sigma**2 for sigma in sigmas)) / len(sigmas)


def resistor_sigma(device, kit):
    width = device.w_um + kit.rppd_width_bias_um
    sheet = kit.rppd_sheet_pct_um / 100 / math.sqrt(width * device.l_um)
    narrow = kit.rppd_width_um15 / math.sqrt(device.l_um) / width
    short = kit.rppd_length_um15 / math.sqrt(width) / device.l_um
    return math.sqrt(sheet**2 + narrow**2 + short**2)


def capacitor_sigma(devices, kit):
    # every unit has its own draw, so a side averages like one capacitor of the summed area
    area = sum(device.w_um * device.l_um for device in devices)
    return kit.cmim_pct_um / 100 / math.sqrt(area)


# OFFSET TERMS


def _channel_charge_mv(device, kit, share, plate_ff):
    sigma = threshold_sigma_mv(device, kit.nmos_vt_mv_um)
    return share * kit.nmos_cox_ff_um2 * device.w_um * device.l_um * sigma / plate_ff


def offset_terms(kit, alpha, gain, capacitance_ff, circuits=CIRCUITS):
    sampler = read_devices(Path(circuits) / "sampler.spice")
    preamp = read_devices(Path(circuits) / "preamp.spice")
    strongarm = read_devices(Path(circuits) / "strongarm.spice")
    plate_ff = capacitance_ff / alpha
    terms = []

    # S2 opening, half of each channel to its top plate
    charges = [_channel_charge_mv(device, kit, 0.5, plate_ff) for device in _pick(sampler, ["XS2P", "XS2N"])]
    terms.append(Term("S2 threshold", "charge", _pair(*charges)))

    # phi2 dummies, whole channel from the top plate
    charges = [_channel_charge_mv(device, kit, 1.0, plate_ff) for device in _pick(sampler, ["XDTP", "XDTN"])]
    terms.append(Term("phi2 dummy threshold", "charge", _pair(*charges)))

    # Preamp pair and loads
    # The current per gm is taken as the load drop over the gain, which the pair's output
    # conductance makes a little high.
    side_p = _pick(preamp, ["XM1", "XM3", "XM5"])
    side_n = _pick(preamp, ["XM2", "XM4", "XM6"])
    pair_names = {device.name for device in side_p + side_n}
    tails = [device for device in preamp.values()
             if device.model.endswith("nmos") and device.name not in pair_names]
    load_p, load_n = _pick(preamp, ["XR1", "XR2"])
    load_ohm = kit.rppd_sheet_ohm * load_p.l_um / (load_p.w_um + kit.rppd_width_bias_um)
    load_drop_mv = 1e-3 * BIAS_UA * len(tails) / 2 * load_ohm
    current_per_gm_mv = load_drop_mv / gain

    def pair_sigma(per_device):
        return _pair(_side(list(map(per_device, side_p))), _side(list(map(per_device, side_n))))

    def threshold(device):
        return threshold_sigma_mv(device, kit.nmos_vt_mv_um)

    def current_factor(device):
        return kit.nmos_factor_pct_um / 100 / math.sqrt(device.w_um * device.l_um)

    def length_and_width(device):
        return math.hypot(1e-3 * kit.length_nm / device.l_um, 1e-3 * kit.width_nm / device.w_um)

    terms.append(Term("pair threshold", "preamp", pair_sigma(threshold)))
    terms.append(Term("pair current factor", "preamp", current_per_gm_mv * pair_sigma(current_factor)))
    terms.append(Term("pair length and width", "preamp", current_per_gm_mv * pair_sigma(length_and_width)))
    loads = _pair(resistor_sigma(load_p, kit), resistor_sigma(load_n, kit))
    terms.append(Term("load resistors", "preamp", current_per_gm_mv * loads))

    # StrongARM
    inputs = _pick(strongarm, ["XMinp", "XMinn"])
    terms.append(Term("latch input pair threshold", "latch", _pair(*map(threshold, inputs))))
    crossed = _pick(strongarm, ["XMnp", "XMnn"])
    crossed_sigma = CROSS_PAIR_WEIGHT * _pair(*map(threshold, crossed))
    terms.append(Term("latch NMOS cross pair threshold", "latch", crossed_sigma))
    return terms


def referred_sigma_mv(term, alpha, gain):
    scale = {"charge": 1 / alpha, "preamp": 1 / alpha, "latch": 1 / (alpha * gain)}
    return term.sigma_mv * scale[term.block]


def sample_thresholds(terms, point, count, seed):
    generator = random.Random(seed)
    thresholds = []
    for _ in range(count):
        sums = {"charge": 0.0, "preamp": 0.0, "latch": 0.0}
        for term in terms:
            sums[term.block] += generator.gauss(0.0, term.sigma_mv)
        sample = replace(point, charge_error_mv=sums["charge"], preamp_offset_mv=sums["preamp"])
        thresholds.append(threshold_mv(sample, sums["latch"]))
    return thresholds
