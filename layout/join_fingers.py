import sys
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value with an optional scale letter."""
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise ValueError(f"not a number: {text!r}")


def unfold(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, terminals, model, parameters) of a kit transistor line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    models = [i for i, word in enumerate(words) if word in TRANSISTORS]
    if not models:
        return None
    if models != [5]:
        raise ValueError(f"transistor with other than four terminals: {line}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value or key in parameters:
            raise ValueError(f"garbled parameter {word!r}: {line}")
        parameters[key] = value
    missing = {"w", "l", *JUNCTIONS} - set(parameters)
    if missing:
        raise ValueError(f"missing {', '.join(sorted(missing))}: {line}")
    if "ng" in parameters or "m" in parameters:
        raise ValueError(f"fingers or multiplier already given: {line}")
    return words[0], words[1:5], words[5], parameters


def join(text):
    """Magic's netlist with every set of parallel fingers of one shape written as one device.

    Fingers are parallel when they share model, gate, bulk, the pair of drain and source nets in
    either order, w, l and every other parameter. The joined device keeps the first finger's name
    and orientation, takes ng and the summed width, and sums the junction areas and perimeters,
    swapping drain and source of fingers drawn the other way round.
    """
    out, groups = [], {}
    for line in unfold(text):
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS))
        key = (model, gate, bulk, tuple(sorted((drain, source))), others)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, drain, source, parameters))

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        name, drain, source, parameters = fingers[0]
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for _, finger_drain, _, finger in fingers:
            for key in JUNCTIONS:
                sums[key] += number(finger[key if finger_drain == drain else SWAPPED[key]])
        width = number(parameters["w"]) * len(fingers)
        rest = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in JUNCTIONS + ("w",))
        junctions = " ".join(f"{key}={sums[key]:.6g}" for key in JUNCTIONS)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {junctions} w={width:.6g} ng={len(fingers)} {rest}".rstrip())
    return "\n".join(lines) + "\n", sum(len(fingers) for fingers in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        print("usage: join_fingers.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    joined, fingers, devices = join(source.read_text())
    if ".subckt" not in joined or ".ends" not in joined or devices == 0:
        raise ValueError(f"{source}: no subcircuit with transistors")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers joined by layout/join_fingers.py\n" + joined)
    print(f"{target}: {fingers} transistor fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
