import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cmp_ctrl.sv"]
BENCHES = {
    "cmp_ctrl_tb": ROOT / "benches" / "logic" / "cmp_ctrl_tb.sv",
    "cmp_ctrl_reset_tb": ROOT / "benches" / "logic" / "cmp_ctrl_reset_tb.sv",
    "cmp_ctrl_cal_tb": ROOT / "benches" / "logic" / "cmp_ctrl_cal_tb.sv",
}

# Each bench stops itself at a watchdog counted in clock periods. These limits only catch a
# simulator that hangs outside simulated time.
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600

SUMMARY = re.compile(r"summary: (\w+) checks=(\d+) failures=(\d+)")


class BenchError(Exception):
    pass


def read_summary(log, bench):
    """Returns the failed checks of a bench's log, or raises BenchError."""
    lines = [line.strip() for line in log.splitlines()]
    summaries = [line for line in lines if line.startswith("summary")]
    if not summaries:
        raise BenchError(f"{bench}: no summary line")
    if len(summaries) > 1:
        raise BenchError(f"{bench}: {len(summaries)} summary lines")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise BenchError(f"{bench}: garbled summary: {summaries[0]}")
    name, checks, failures = match.group(1), int(match.group(2)), int(match.group(3))
    if name != bench:
        raise BenchError(f"{bench}: summary names {name}")
    if checks == 0 or failures > checks:
        raise BenchError(f"{bench}: {failures} failures of {checks} checks")

    failed_lines = sum(line.startswith("FAIL") for line in lines)
    if failed_lines != failures:
        raise BenchError(f"{bench}: summary counts {failures} failures, the log shows {failed_lines}")
    return checks, failures


def run(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s")
    return result.returncode, result.stdout + result.stderr


def run_bench(bench, source, folder):
    program = folder / f"{bench}.vvp"
    program.unlink(missing_ok=True)
    code, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(program),
                     str(source), *map(str, SOURCES)], folder, COMPILE_TIMEOUT_S, f"{bench} compile")
    (folder / f"{bench}.compile.log").write_text(log)
    if code != 0 or not program.exists():
        raise BenchError(f"{bench}: compile failed (exit {code})\n{log}")

    code, log = run(["vvp", "-n", str(program)], folder, RUN_TIMEOUT_S, f"{bench} run")
    (folder / f"{bench}.log").write_text(log)
    if code != 0:
        raise BenchError(f"{bench}: vvp exit {code}\n{log[-2000:]}")
    return read_summary(log, bench)


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"error: {', '.join(missing)} not found", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for bench, source in BENCHES.items():
            checks, failures = run_bench(bench, source, folder)
            print(f"{bench}: {failures} of {checks} checks failed")
            total += failures
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
