import argparse
import re
import sys
from pathlib import Path

# The nodes that Newton cannot place from a flat start: the phase generator's and the SR latch's
# logic, the load flip-flops' latches and the core's labelled nets. The kit devices' inner nodes and
# the nets that extraction names by their coordinates are left out, as every layout renames them.
KEPT = re.compile(r"^(xdut\.xphase|xdut\.xsr|xload_qb?|xdut\.xcore)\.(?!net_)[a-z][a-z_0-9]*$")
ROW = re.compile(r"^(\S+)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def read_solution(text):
    """Node voltages of the last initial transient solution in an ngspice log."""
    tables = text.split("Initial Transient Solution")
    if len(tables) < 2:
        raise ValueError("the log holds no initial transient solution")
    lines = tables[-1].splitlines()
    try:
        header = next(index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"])
        start = header + 2
    except StopIteration:
        raise ValueError("the initial transient solution has no table") from None
    nodes = {}
    for line in lines[start:]:
        line = line.strip()
        if not line:
            if nodes:
                break
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unparsed line in the initial transient solution: {line}")
        name, value = match.groups()
        if not name.endswith("#branch"):
            nodes[name] = value
    if not nodes:
        raise ValueError("the initial transient solution is empty")
    return nodes


def nodeset_text(nodes, source):
    kept = sorted(name for name in nodes if KEPT.match(name))
    groups = ("xdut.xphase.", "xdut.xsr.", "xload_q.", "xload_qb.", "xdut.xcore.")
    missing = [group for group in groups if not any(name.startswith(group) for name in kept)]
    if missing:
        raise ValueError(f"the solution has no nodes of {', '.join(missing)}")
    lines = [f"* Written by benches/operating_point.py from {source}",
             "* Newton starts from these guesses, where gmin stepping from a flat start took up to 1.3 s.",
             "* It can need more than the default 100 iterations at slow_cold.",
             ".option noopiter=0 itl1=300"]
    lines += [f".nodeset v({name})={nodes[name]}" for name in kept]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/operating_point.py")
    parser.add_argument("log", help="an ngspice log of a search bench")
    parser.add_argument("--source", required=True, help="the run, as the file's first line names it")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        text = nodeset_text(read_solution(Path(options.log).read_text()), options.source)
    except (OSError, ValueError) as error:
        sys.exit(f"operating_point: {error}")
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
