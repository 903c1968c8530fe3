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

STANDIN_CELLS = ROOT / "tests" / "cases" / "standin_cells.spice"

TYPICAL = [
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
]
SETTINGS = [".temp 27", ".param vdd=1.2"]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

CONTROL = ".include benches/control.spice"
CONTROL_FILE = ROOT / "benches" / "control.spice"
HARNESS = ROOT / "tests" / "cases" / "standin_control_harness.spice"
LOGIC = ROOT / "build" / "logic" / "cmp_ctrl.vvp"


def logic_lines():
    """benches/control.spice with the project's root in place of $ROOT, for cmp_ctrl's RTL."""
    if not LOGIC.exists():
        raise RuntimeError(f"{LOGIC} is missing, make cosim writes it")
    text = CONTROL_FILE.read_text()
    if "$ROOT/build/logic/cmp_ctrl.vvp" not in text:
        raise RuntimeError(f"{CONTROL_FILE} names no co-simulated cmp_ctrl")
    return text.replace("$ROOT", str(ROOT)).splitlines()


def run_bench(bench, dut, params=None, timeout=600, control=None, strict=True, kit_models=False,
              logic=False):
    """Runs benches/BENCH.sp with the comparator replaced by the stand-in file DUT, and cmp_ctrl by
    the stand-in subcircuit file CONTROL when given.

    The fixture's kit cells are always behavioural stand-ins, and no kit model is loaded unless
    KIT_MODELS asks for the typical model libraries. LOGIC runs cmp_ctrl's RTL co-simulated, as the
    benches do. Returns the figures printed as "name = value" and the whole log. Unless STRICT is
    false, an ngspice error fails the run, as it voids the run in signoff.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include circuits/")]
    if control is not None:
        if CONTROL not in body:
            raise RuntimeError(f"{bench}.sp includes no cmp_ctrl to replace")
        at = body.index(CONTROL)
        body[at:at + 1] = [f".include {Path(control).resolve()}", f".include {HARNESS}"]
    elif CONTROL in body:
        if not logic:
            raise RuntimeError(f"{bench}.sp runs cmp_ctrl's RTL, so it needs logic or a stand-in")
        at = body.index(CONTROL)
        body[at:at + 1] = logic_lines()
    if len(body) == len(lines) - 1:
        raise RuntimeError(f"{bench}.sp includes no circuit to replace")
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [lines[0], *(TYPICAL if kit_models else []), *SETTINGS, f".include {STANDIN_CELLS}",
            f".include {Path(dut).resolve()}", *extra, *body]
    plugins = ("psp103.osdi", "r3_cmc.osdi") if kit_models else ()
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
