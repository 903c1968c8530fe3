import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("join_fingers", ROOT / "layout" / "join_fingers.py")
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)

CASE = (Path(__file__).resolve().parent / "cases" / "join_fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    text, fingers, count = join_fingers.join(CASE)
    assert (fingers, count) == (6, 4)
    joined = devices(text)
    assert set(joined) == {"X0", "X2", "X3", "X4", "X6"}
    x0 = parameters(joined["X0"])
    assert joined["X0"].split()[1:6] == ["a", "g1", "b", "vss", "sg13_lv_nmos"]
    assert float(x0["w"]) == pytest.approx(4e-6)
    assert x0["ng"] == "2" and x0["l"] == "0.5u" and x0["pre_layout"] == "0"
    # X1 is drawn with drain and source the other way round, so its as adds to ad
    assert float(x0["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(x0["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(x0["pd"]) == pytest.approx(4e-6 + 9e-6)
    assert float(x0["ps"]) == pytest.approx(6e-6 + 8e-6)


def test_other_length_gate_or_parameters_stay_apart():
    text, _, _ = join_fingers.join(CASE)
    joined = devices(text)
    assert parameters(joined["X2"])["ng"] == "1"
    assert parameters(joined["X3"])["ng"] == "1"
    x4 = parameters(joined["X4"])
    assert x4["ng"] == "2" and float(x4["w"]) == pytest.approx(1e-6)


def test_other_lines_pass_unchanged_in_place():
    text, _, _ = join_fingers.join(CASE)
    lines = text.splitlines()
    assert "X6 a b cap_cmim l=10u w=10u" in lines
    assert lines.index("C0 a vss 1.5e-15") == len(lines) - 2
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("as=2p ps=6u w=2u l=0.5u pre_layout=0\nX1", "ps=6u w=2u l=0.5u pre_layout=0\nX1"),
    lambda text: text.replace("ad=3p", "ad=3q"),
    lambda text: text.replace("pd=8u", "pd="),
    lambda text: text.replace("X3 a g2 b vss", "X3 a g2 b"),
    lambda text: text.replace("l=18u\n+", "l=18u ng=2\n+"),
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(ValueError):
        join_fingers.join(damage(CASE))


def test_command_writes_the_joined_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(CASE)
    target = tmp_path / "out" / "cell.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "join_fingers.py"), str(source), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "6 transistor fingers as 4 devices" in result.stdout
    assert target.read_text().startswith("* cell.spice with parallel fingers joined by layout/join_fingers.py\n")


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "join_fingers.py"), str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "join_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
