import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

STANDIN_CELLS = ROOT / "tests" / "cases" / "standin_cells.spice"

TYPICAL = [
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
]
SETTINGS = [".temp 27", ".param vdd=1.2"]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", re.MULTILINE | re.DOTALL | re.IGNORECASE)

CONTROL = ".include build/logic/cmp_ctrl.spice"
CONTROL_NETLIST = ROOT / "build" / "logic" / "cmp_ctrl.spice"


def kit_subcircuits():
    """The kit's subcircuits that cmp_ctrl's netlist instantiates."""
    if not CONTROL_NETLIST.exists():
        raise RuntimeError(f"{CONTROL_NETLIST} is missing, make netlist writes it")
    library = {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(CELLS.read_text())}
    standins = {match.group(1) for match in SUBCIRCUIT.finditer(STANDIN_CELLS.read_text())}
    netlist = re.sub(r"\n\+", " ", CONTROL_NETLIST.read_text())
    used = {line.split()[-1] for line in netlist.splitlines() if line[:1].lower() == "x"}
    if not used:
        raise RuntimeError(f"{CONTROL_NETLIST} instantiates no cell")

    # A kit cell under the name of a fixture stand-in would be defined twice
    if used & standins:
        raise RuntimeError(f"cmp_ctrl uses {sorted(used & standins)}, which the fixture's stand-ins replace")
    if used - library.keys():
        raise RuntimeError(f"cmp_ctrl uses {sorted(used - library.keys())}, which the kit does not hold")
    return [library[name] for name in sorted(used)]


def run_bench(bench, dut, params=None, timeout=600, control=None, strict=True, kit_models=False,
              kit_cells=False):
    """Runs benches/BENCH.sp with the comparator replaced by the stand-in file DUT, and cmp_ctrl by
    the file CONTROL when given.

    The fixture's kit cells are always behavioural stand-ins, and no kit model is loaded unless
    KIT_MODELS asks for the typical model libraries, or KIT_CELLS for them and the kit cells of
    cmp_ctrl's own netlist. Returns the figures printed as "name = value" and the whole log. Unless
    STRICT is false, an ngspice error fails the run, as it voids the run in signoff.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include circuits/")]
    if control is not None:
        if CONTROL not in body:
            raise RuntimeError(f"{bench}.sp includes no cmp_ctrl to replace")
        body[body.index(CONTROL)] = f".include {Path(control).resolve()}"
    elif CONTROL in body and not kit_cells:
        raise RuntimeError(f"{bench}.sp runs cmp_ctrl in kit cells, so it needs kit_cells or a stand-in")
    if len(body) == len(lines) - 1:
        raise RuntimeError(f"{bench}.sp includes no circuit to replace")
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    models = kit_models or kit_cells
    deck = [lines[0], *(TYPICAL if models else []), *SETTINGS, f".include {STANDIN_CELLS}",
            *(kit_subcircuits() if kit_cells else []), f".include {Path(dut).resolve()}", *extra, *body]
    plugins = ("psp103.osdi", "r3_cmc.osdi") if models else ()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            + "".join(f"osdi {OSDI}/{name}\n" for name in plugins)
            + f"setcs sourcepath = ( $sourcepath {ROOT} )\n"
        )
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    log = result.stdout + result.stderr
    # signoff voids a run on any ngspice error, so the stand-in runs do too
    errors = [line for line in log.splitlines() if "not available or has zero length" in line
              or line.startswith("Error:")]
    if strict and errors:
        raise RuntimeError(f"ngspice reported errors in {bench}: {errors[:3]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, log
