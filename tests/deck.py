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

TYPICAL = [
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
    ".temp 27",
    ".param vdd=1.2",
]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


CONTROL = ".include build/logic/cmp_ctrl.spice"


def run_bench(bench, dut, params=None, timeout=600, control=None, strict=True):
    """Runs benches/BENCH.sp with the comparator replaced by the stand-in file DUT, and cmp_ctrl by
    the file CONTROL when given.

    Returns the figures printed as "name = value" and the whole log. Unless STRICT is false, an
    ngspice error fails the run, as it voids the run in signoff.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include circuits/")]
    if control is not None:
        if CONTROL not in body:
            raise RuntimeError(f"{bench}.sp includes no cmp_ctrl to replace")
        body[body.index(CONTROL)] = f".include {Path(control).resolve()}"
    if len(body) == len(lines) - 1:
        raise RuntimeError(f"{bench}.sp includes no circuit to replace")
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [lines[0], *TYPICAL, f".include {CELLS}", f".include {Path(dut).resolve()}", *extra, *body]
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            + "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "r3_cmc.osdi"))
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
