import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULTS = "results/ihp-sg13g2/cmp_ctrl/base"
ROUTE_METRICS = "logs/ihp-sg13g2/cmp_ctrl/base/5_2_route.json"

# One corner a session, with the committed SDC and its derate, on the routed and extracted result
STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


# PARSERS
def parse_slack(text):
    """Returns (setup, hold) worst slack in ns from one corner's report."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst slack {kind} is reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ReportError(f"worst slack {kind} is not a number: {value}") from None
        if not math.isfinite(found[kind]):
            raise ReportError(f"worst slack {kind} is not a finite figure: {value}")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst slack {kind} in the report")
    return found["max"], found["min"]


def parse_violations(text):
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no detailed-route violation count: {error}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"detailed-route violation count is not a count: {count!r}")
    return count


def worst(corner_slacks):
    """Worst setup and hold over the corners, from {corner: (setup, hold)}."""
    if not corner_slacks:
        raise ReportError("no corner was timed")
    return (min(setup for setup, _ in corner_slacks.values()),
            min(hold for _, hold in corner_slacks.values()))


# RUN
def time_corner(work, corner):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=CORNERS[corner], results=work / RESULTS,
                                        sdc=ROOT / "flow/constraint.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"sta_{corner}.rpt").write_text(log)
    if result.returncode != 0 or "[ERROR" in log:
        raise ReportError(f"OpenSTA failed at the {corner} corner, see {work}/sta_{corner}.rpt")


def read_figures(work):
    """Returns ({corner: (setup, hold)}, violations) from the reports in the folder WORK."""
    try:
        slacks = {corner: parse_slack((work / f"sta_{corner}.rpt").read_text()) for corner in CORNERS}
        violations = parse_violations((work / ROUTE_METRICS).read_text())
    except OSError as error:
        raise ReportError(f"missing report: {error}") from None
    return slacks, violations


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    if subprocess.run([str(ROOT / "flow/run.sh"), str(work)]).returncode != 0:
        print("the flow failed")
        return 1
    try:
        for corner in CORNERS:
            time_corner(work, corner)
        slacks, violations = read_figures(work)
    except (OSError, subprocess.SubprocessError, ReportError) as error:
        print(f"no figures: {error}")
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
