import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMAND = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", COMMAND)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_known_counts():
    assert logic.read_summary(case("logic_known.log"), "cmp_ctrl_tb") == (534, 3)
    assert logic.read_summary(case("logic_reset_known.log"), "cmp_ctrl_reset_tb") == (748, 5)


def test_residual_lines_are_no_summary():
    assert logic.read_summary(case("logic_calibration_known.log"), "cmp_ctrl_cal_tb") == (29772, 4)


def test_failures_of_every_bench_add(monkeypatch, capsys, tmp_path):
    logs = {"cmp_ctrl_tb": "logic_known.log", "cmp_ctrl_reset_tb": "logic_reset_known.log",
            "cmp_ctrl_cal_tb": "logic_calibration_known.log"}
    assert logs.keys() == logic.BENCHES.keys()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_bench",
                        lambda bench, source, folder: logic.read_summary(case(logs[bench]), bench))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 12"


@pytest.mark.parametrize("name", ["logic_no_summary.log", "logic_garbled.log", "logic_miscounted.log"])
def test_bad_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_summary(case(name), "cmp_ctrl_tb")


def test_summary_of_another_bench_fails():
    with pytest.raises(logic.BenchError):
        logic.read_summary(case("logic_known.log"), "cmp_ctrl_reset_tb")


def test_bad_log_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_bench",
                        lambda bench, source, folder: logic.read_summary(case("logic_garbled.log"), bench))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n    initial $display(\"summary\"\nendmodule\n")
    with pytest.raises(logic.BenchError, match="compile failed"):
        logic.run_bench("broken_tb", source, tmp_path)


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run([sys.executable, str(COMMAND)], capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_real_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(COMMAND)], capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "failures = 0"
    for bench in logic.BENCHES:
        match = re.search(rf"^{bench}: 0 of (\d+) checks failed$", result.stdout, re.MULTILINE)
        assert match and int(match.group(1)) > 300, result.stdout
