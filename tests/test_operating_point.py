import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("operating_point", ROOT / "benches" / "operating_point.py")
operating_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(operating_point)

LOG = (Path(__file__).resolve().parent / "cases" / "operating_point.log").read_text()


def test_last_solution_gives_the_named_nodes():
    text = operating_point.nodeset_text(operating_point.read_solution(LOG), "a typed log")
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert lines == [
        ".nodeset v(xdut.xcore.tp)=0.434007",
        ".nodeset v(xdut.xphase.phi1)=1.19",
        ".nodeset v(xdut.xsr.set_n)=1.2",
        ".nodeset v(xload_q.net5)=-2.5648e-07",
        ".nodeset v(xload_qb.net1)=1.2",
    ]
    assert text.startswith("* Written by benches/operating_point.py from a typed log\n")
    assert ".option noopiter=0 itl1=300" in text


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Initial Transient Solution", "Initial Solution"),
    lambda text: text.replace("0.434007", "0.43.4007"),
    lambda text: text.replace("Node                                   Voltage", "Node"),
])
def test_missing_or_garbled_solution_fails(damage):
    with pytest.raises(ValueError):
        operating_point.nodeset_text(operating_point.read_solution(damage(LOG)), "a typed log")


def test_solution_without_a_block_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("xdut.xsr."))
    with pytest.raises(ValueError, match="xdut.xsr"):
        operating_point.nodeset_text(operating_point.read_solution(text), "a typed log")


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        operating_point.main([str(tmp_path / "none.log"), "--source", "x", "--out", str(tmp_path / "out.spice")])
    assert "operating_point:" in str(raised.value)
    assert not (tmp_path / "out.spice").exists()
