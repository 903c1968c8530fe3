import sys

import pya

OUTPUT = globals().get("output", "build/gds/comparator_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

PAIRS = [("outp", "outn"), ("side_p", "side_n"), ("pre_p", "pre_n"), ("tp", "tn"), ("bp", "bn"),
         ("inp", "inn"), ("tbp", "tbn")]
PARTNER = {**dict(PAIRS), **{n: p for p, n in PAIRS}}

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator_core")
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("comparator_core: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")


def box(name, x0, y0, x1, y1):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*LAYERS[name])).insert(shape)


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, x, y, net):
    top.shapes(layout.layer(*LAYERS[metal + ".text"])).insert(pya.DText(net, pya.DTrans(x, y)))
    box(metal + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pcell(name, **parameters):
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        sys.exit(f"comparator_core: the kit has no PCell {name}")
    cell = layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))
    if cell is None or cell.bbox().empty():
        sys.exit(f"comparator_core: PCell {name} {parameters} drew nothing")
    return cell


def shapes_of(cell, name, transformation=pya.DTrans()):
    found = set()
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not iterator.at_end():
        b = iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(transformation)
        found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        iterator.next()
    return sorted(found)


def place(cell, transformation):
    top.insert(pya.DCellInstArray(cell.cell_index(), transformation))


# CHANNELS
# A channel lies between two rows of devices. Gates of the row above drop on Metal2 to its upper
# tracks, and strips of the row below rise to its lower tracks, so drops and lifts never meet.
# A net has one Metal3 track a side, and Metal4 trunks join the tracks of a net. A name with a
# star is a shield on that net across the whole channel. Each pair of a differential net lies
# side by side between the same neighbours, so both see the same coupling.
class Channel:
    def __init__(self, upper=(), lower=(), start=0.9):
        self.upper, self.lower, self.start = list(upper), list(lower), start
        self.track, self.shields, self.reach, self.ends = {}, [], {}, []

    def height(self):
        return max(2.6, (len(self.upper) + len(self.lower)) * TRACK_PITCH + self.start + 1.3)

    def place(self, bottom):
        self.bottom = bottom
        y = bottom + self.start + TRACK_WIDTH / 2
        for side, nets in (("lower", self.lower), ("upper", self.upper)):
            for net in nets:
                if net.endswith("*"):
                    self.shields.append((net[:-1], y))
                else:
                    self.track[(side, net)] = y
                y += TRACK_PITCH

    def connect(self, side, net, x, via="Via2"):
        y = self.track[(side, net)]
        self.reach.setdefault((side, net), []).append(x)
        cut(via, x, y)
        return y

    def heights(self, net):
        return [y for (side, name), y in self.track.items() if name == net] + [y for name, y in self.shields if name == net]

    def draw(self):
        for (side, net), xs in self.reach.items():
            y = self.track[(side, net)]
            xs = xs + self.reach.get((side, PARTNER.get(net)), [])
            left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
            box("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        everything = [x for xs in self.reach.values() for x in xs] + self.ends
        for net, y in self.shields:
            box("Metal3", min(everything) - 0.15, y - TRACK_WIDTH / 2, max(everything) + 0.15, y + TRACK_WIDTH / 2)


def trunk(net, x, channels, extra=()):
    """A Metal4 trunk at x through every track and shield of one net and the heights in extra."""
    ys = list(extra)
    for channel in channels:
        for side in ("lower", "upper"):
            if (side, net) in channel.track:
                ys.append(channel.connect(side, net, x, "Via3"))
            if (side, PARTNER.get(net)) in channel.track:
                ys.append(channel.track[(side, PARTNER[net])])
        for name, y in channel.shields:
            if name == net:
                cut("Via3", x, y)
                channel.ends.append(x)
                ys.append(y)
    if len(ys) < 2:
        sys.exit(f"comparator_core: the trunk of {net} joins nothing")
    box("Metal4", x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, max(ys) + 0.2)
    return (min(ys) + max(ys)) / 2


# DEVICES
# A device is one kit PCell with its strips named left to right. Its gates are joined by a poly
# bar below the active area.
class Device:
    def __init__(self, kind, w, l, ng, gate, strips):
        self.gate, self.strips = gate, strips
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.fingers = shapes_of(self.cell, "GatPoly")
        self.metal = shapes_of(self.cell, "Metal1")
        if len(self.fingers) != ng or len(self.metal) != ng + 1 or len(strips) != ng + 1:
            sys.exit(f"comparator_core: {kind} w={w} l={l} ng={ng} drew {len(self.fingers)} gates and {len(self.metal)} strips")
        self.width = self.metal[-1][2] + 0.07
        self.height = self.metal[0][3]

    def place(self, x, y, above, below):
        place(self.cell, pya.DTrans(x, y))

        # gate bar and drop
        left = x + self.fingers[0][0] - 0.1
        right = x + self.fingers[-1][2] + 0.1
        centre = round((left + right) / 2, 3)
        left, right = min(left, centre - 0.25), max(right, centre + 0.25)
        box("GatPoly", left, y - 0.48, right, y - 0.18)
        for finger in self.fingers:
            middle = x + (finger[0] + finger[2]) / 2
            box("Cont", middle - 0.08, y - 0.41, middle + 0.08, y - 0.25)
        box("Metal1", left, y - 0.46, right, y - 0.20)
        cut("Via1", centre, y - 0.33)
        track = below.connect("upper", self.gate, centre)
        box("Metal2", centre - 0.1, track - 0.15, centre + 0.1, y - 0.18)

        # strip lifts
        for strip, net in zip(self.metal, self.strips):
            middle = x + (strip[0] + strip[2]) / 2
            top_of_strip = y + self.height
            box("Metal1", middle - 0.08, top_of_strip - 0.1, middle + 0.08, top_of_strip + 0.3)
            box("Metal1", middle - 0.15, top_of_strip + 0.3, middle + 0.15, top_of_strip + 0.6)
            cut("Via1", middle, top_of_strip + 0.45)
            track = above.connect("lower", net, middle)
            box("Metal2", middle - 0.1, top_of_strip + 0.3, middle + 0.1, track + 0.15)


def nmos(w, l, ng, gate, strips):
    return Device("nmos", w, l, ng, gate, strips)


def pmos(w, l, ng, gate, strips):
    return Device("pmos", w, l, ng, gate, strips)


def row(devices, centre, y, above, below, gap=1.0):
    """Places the devices left to right about x = centre with their active areas from y."""
    width = sum(device.width for device in devices) + gap * (len(devices) - 1)
    x = centre - width / 2
    for device in devices:
        device.place(x, y, above, below)
        x += device.width + gap
    return centre - width / 2, centre + width / 2


def tie_to_trunk(metal_box, x_trunk):
    """Extends a tie's Metal1 to its trunk and stacks vias up to Metal4 there."""
    y = (metal_box[1] + metal_box[3]) / 2
    box("Metal1", x_trunk - 0.2, metal_box[1], metal_box[0] + 0.5, metal_box[3])
    box("Metal1", x_trunk - 0.2, y - 0.2, x_trunk + 0.2, y + 0.2)
    for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
        cut(via, x_trunk, y)
        box(metal, x_trunk - 0.2, y - 0.2, x_trunk + 0.2, y + 0.2)
    return y


def substrate_tie(x0, x1, y, x_trunk):
    tie = pcell("ptap1", w=f"{x1 - x0:.2f}u", l="0.6u")
    place(tie, pya.DTrans(x0, y))
    metal = max(shapes_of(tie, "Metal1", pya.DTrans(x0, y)), key=lambda b: b[3] - b[1])
    return tie_to_trunk(metal, x_trunk)


def well_tie(x0, x1, y, x_trunk):
    tie = pcell("ntap1", w=f"{x1 - x0:.2f}u", l="1u")
    place(tie, pya.DTrans(x0, y))
    metal = max(shapes_of(tie, "Metal1", pya.DTrans(x0, y)), key=lambda b: b[3] - b[1])
    return tie_to_trunk(metal, x_trunk)


def resistor(length, x, y, ends, above, below):
    """An rppd strip lying along x from x at height y, its end contacts joined to ends = (left, right).

    Each end is (net, "up") or (net, "down"): it rises to the channel above or drops to the one below.
    """
    cell = pcell("rppd", w="0.5u", l=f"{length}u", b="0")
    rotation = pya.DTrans(pya.DTrans.R270, x, y)
    place(cell, rotation)
    contacts = sorted(shapes_of(cell, "Metal1", rotation))
    if len(contacts) != 2:
        sys.exit("comparator_core: rppd drew no two end contacts")
    for contact, (net, way) in zip(contacts, ends):
        middle = round((contact[0] + contact[2]) / 2, 3)
        height = round((contact[1] + contact[3]) / 2, 3)
        cut("Via1", middle, height)
        if way == "up":
            track = above.connect("lower", net, middle)
            box("Metal2", middle - 0.1, height - 0.15, middle + 0.1, track + 0.15)
        else:
            track = below.connect("upper", net, middle)
            box("Metal2", middle - 0.1, track - 0.15, middle + 0.1, height + 0.15)


# CAPACITOR ARRAY
# Eight 150 fF units, ABBA over BAAB, in a ring of dummy units on vss. The tp route (TopMetal1)
# and the bp route (Metal5 below it) share their centre lines, and the tn and bn routes are
# their mirror image about the axis between the rows, except that the jumper into the inner pair
# sits in the other outer gap. So the two routes have equal lengths and need no crossing.
UNIT = 10.0
PITCH = 16.0
AXIS_GAP = 22.0     # room for both exits between the rows

def array(x0, y0):
    columns = {c: x0 + (c + 1) * PITCH for c in range(-1, 5)}
    rows = {-1: y0, 0: y0 + PITCH, 1: y0 + PITCH + AXIS_GAP, 2: y0 + 2 * PITCH + AXIS_GAP}
    working = {(0, 1), (3, 1), (1, 0), (2, 0), (1, 1), (2, 1), (0, 0), (3, 0)}
    unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for c in columns:
        for r in rows:
            place(unit, pya.DTrans(columns[c], rows[r]))

    def route(points, width_top, width_bottom):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            for name, half in (("TopMetal1", width_top / 2), ("Metal5", width_bottom / 2)):
                box(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    gap = {c: columns[c] + UNIT + (PITCH - UNIT) / 2 for c in columns}
    axis = (rows[0] + UNIT + rows[1]) / 2
    line_top = rows[1] + UNIT + (PITCH - UNIT) / 2
    line_bottom = rows[0] - (PITCH - UNIT) / 2
    middle = {c: columns[c] + UNIT / 2 for c in columns}
    lanes = {"a": axis + 2.5, "b": axis - 2.5}

    # a side: top line, outer pair, jumper into the inner pair, exit
    route([(gap[-1], line_top), (middle[3], line_top)], 2.0, 1.0)
    for c in (0, 3):
        route([(middle[c], line_top), (middle[c], rows[1] + 8)], 2.0, 1.0)
    route([(gap[0], line_top), (gap[0], rows[0] + 5), (columns[1] + 3, rows[0] + 5)], 2.0, 1.0)
    route([(middle[1], rows[0] + 5), (middle[2], rows[0] + 5)], 2.0, 1.0)
    route([(gap[-1], line_top), (gap[-1], lanes["a"])], 2.0, 1.0)

    # b side: the mirror image, with its jumper in the right outer gap
    route([(gap[-1], line_bottom), (middle[3], line_bottom)], 2.0, 1.0)
    for c in (0, 3):
        route([(middle[c], line_bottom), (middle[c], rows[0] + 2)], 2.0, 1.0)
    route([(gap[2], line_bottom), (gap[2], rows[1] + 5), (columns[2] + 7, rows[1] + 5)], 2.0, 1.0)
    route([(middle[1], rows[1] + 5), (middle[2], rows[1] + 5)], 2.0, 1.0)
    route([(gap[-1], line_bottom), (gap[-1], lanes["b"])], 2.0, 1.0)

    # dummy ring joins, open between the rows where the exits leave
    ring = [(c, r) for c in columns for r in rows if (c, r) not in working]
    for c, r in ring:
        if (c + 1, r) in ring and r in (-1, 2):
            route([(middle[c], rows[r] + UNIT / 2), (middle[c + 1], rows[r] + UNIT / 2)], 2.0, 1.0)
        if (c, r + 1) in ring and c in (-1, 4) and (c, r) != (-1, 0):
            route([(middle[c], rows[r] + UNIT / 2), (middle[c], rows[r + 1] + UNIT / 2)], 2.0, 1.0)
    cut("TopVia1", gap[0], rows[-1] + UNIT / 2, 0.42)

    return {"lanes": lanes, "exit": gap[-1], "vss": (columns[-1], rows[-1] + UNIT / 2)}


# FLOORPLAN
# Rows from the bottom: sampler switches, preamp tail, the preamp pair in two rows, loads,
# StrongARM NMOS and PMOS. Trunks stand left of the rows, except the n trunk of each pair, which
# mirrors its p trunk on the right, and the plate trunks beyond it next to the capacitor array.
def main():
    c7 = Channel(upper=["phi1_chan", "phi1_bus", "phi2", "phi1a"])
    c6 = Channel(upper=["vbn"], lower=["vss*", "inp", "inn", "vss*", "tbp", "tbn", "vss*", "bp", "bn", "vss*",
                                       "tp", "tn", "vss*", "vcm"])
    c5 = Channel(upper=["vss*", "tp", "tn", "vss*", "vss"], lower=["vss", "tail"])
    c4 = Channel(upper=["vss*", "tp", "tn", "vss*", "vss"], lower=["tail", "vss*", "pre_p", "pre_n", "vss*", "vss"])
    c3 = Channel(upper=["vss*", "pre_n", "vss*", "vss", "vdd"], lower=["tail", "vss*", "pre_p", "pre_n", "vss*", "vss"])
    c2 = Channel(upper=["vss*", "pre_p", "pre_n", "vss*", "outn", "outp", "vss*", "latch_clk"],
                 lower=["vdd", "vss", "vss*", "pre_p", "vss*"])
    c1 = Channel(upper=["latch_clk", "vss*", "outn", "outp", "vss*"],
                 lower=["vss", "tail_sa", "vss*", "side_p", "side_n", "vss*", "outp", "outn", "vss*"])
    c0 = Channel(lower=["vdd", "vdd*", "side_p", "side_n", "vdd*", "outp", "outn", "vdd*"], start=2.8)     # above the well tie
    channels = [c7, c6, c5, c4, c3, c2, c1, c0]

    # SAMPLER
    sampler = [
        nmos(14, 0.5, 2, "phi1_chan", ["bp", "inp", "bp"]),     # S1AP
        nmos(14, 0.5, 2, "phi1_bus", ["bp", "tbp", "bp"]),      # S1BP
        nmos(2, 0.5, 1, "phi2", ["bp", "bp"]),                  # DBP
        nmos(8, 0.5, 2, "phi1a", ["vcm", "tp", "vcm"]),         # S2P
        nmos(4, 0.5, 1, "phi2", ["tp", "tp"]),                  # DTP
        nmos(8, 0.5, 1, "phi2", ["bp", "bn"]),                  # S3
        nmos(4, 0.5, 1, "phi2", ["tn", "tn"]),                  # DTN
        nmos(8, 0.5, 2, "phi1a", ["vcm", "tn", "vcm"]),         # S2N
        nmos(2, 0.5, 1, "phi2", ["bn", "bn"]),                  # DBN
        nmos(14, 0.5, 2, "phi1_bus", ["bn", "tbn", "bn"]),      # S1BN
        nmos(14, 0.5, 2, "phi1_chan", ["bn", "inn", "bn"]),     # S1AN
    ]

    # PREAMP
    tail = [nmos(40, 2, 2, "vbn", ["vss", "tail", "vss"]) for _ in range(6)]

    def half(side):
        if side == "dummy":
            return nmos(6, 0.5, 1, "vss", ["vss", "vss"])
        if side == "a":
            return nmos(6, 0.5, 1, "tp", ["tail", "pre_p"])
        return nmos(6, 0.5, 1, "tn", ["pre_n", "tail"])

    pair_lower = [half(side) for side in ["dummy", "b", "a", "b", "a", "b", "a", "dummy"]]
    pair_upper = [half(side) for side in ["dummy", "a", "b", "a", "b", "a", "b", "dummy"]]

    # STRONGARM
    latch_n = [
        nmos(8, 0.4, 4, "outn", ["side_p", "outp", "side_p", "outp", "side_p"]),            # Mnp
        nmos(10, 0.3, 5, "pre_p", ["tail_sa", "side_n"] * 3),                              # Minp, first half
        nmos(10, 0.3, 5, "pre_n", ["tail_sa", "side_p"] * 3),                              # Minn, first half
        nmos(4, 0.13, 2, "latch_clk", ["vss", "tail_sa", "vss"]),                          # Mtail
        nmos(10, 0.3, 5, "pre_n", ["side_p", "tail_sa"] * 3),                              # Minn, second half
        nmos(10, 0.3, 5, "pre_p", ["side_n", "tail_sa"] * 3),                              # Minp, second half
        nmos(8, 0.4, 4, "outp", ["side_n", "outn", "side_n", "outn", "side_n"]),           # Mnn
    ]
    latch_p = [
        pmos(1, 0.13, 1, "latch_clk", ["vdd", "outp"]),          # Mrp
        pmos(1, 0.13, 1, "latch_clk", ["vdd", "side_p"]),        # Msp
        pmos(3, 0.3, 2, "outn", ["vdd", "outp", "vdd"]),         # Mpp
        pmos(3, 0.3, 2, "outp", ["vdd", "outn", "vdd"]),         # Mpn
        pmos(1, 0.13, 1, "latch_clk", ["side_n", "vdd"]),        # Msn
        pmos(1, 0.13, 1, "latch_clk", ["outn", "vdd"]),          # Mrn
    ]

    # ROWS, BOTTOM UP
    centre = 0.0
    y = 0.0
    spans = []
    load_length = 21.5
    sequence = [
        (c7, None), ("row", sampler), (c6, None), ("row", tail), (c5, None), ("row", pair_lower),
        (c4, None), ("row", pair_upper), (c3, None), ("loads", None), (c2, None), ("row", latch_n),
        (c1, None), ("prow", latch_p), (c0, None),
    ]
    heights = []
    for kind, devices in sequence:
        if isinstance(kind, Channel):
            kind.place(y)
            heights.append(kind.height())
        elif kind == "loads":
            heights.append(5 * 2.0)
        else:
            heights.append(max(device.height for device in devices))
        y += heights[-1]
    y = 0.0
    for index, (kind, devices) in enumerate(sequence):
        if isinstance(kind, Channel):
            y += heights[index]
            continue
        above, below = sequence[index + 1][0], sequence[index - 1][0]
        if kind == "loads":
            pitch = 2.0
            resistor(load_length + 4, centre - load_length / 2 - 2, y + 4 * pitch, [("vss", "up")] * 2, above, below)
            resistor(load_length, centre - load_length / 2, y + 3 * pitch, [("vdd", "up"), ("pre_p", "up")], above, below)
            resistor(load_length, centre - load_length / 2, y + 2 * pitch, [("pre_n", "down"), ("vdd", "down")], above, below)
            resistor(load_length + 4, centre - load_length / 2 - 2, y + pitch, [("vss", "down")] * 2, above, below)
        else:
            spans.append((kind, row(devices, centre, y, above, below), y, heights[index]))
        y += heights[index]
    block_top = y

    # TRUNKS AND TIES
    left = min(span[1][0] for span in spans) - 3.0
    right = max(span[1][1] for span in spans) + 3.0
    # The n trunk of each pair mirrors its p trunk about the centre line, so the pair's tracks
    # are mirror images too
    left_nets = ["pre_p", "side_p", "outp", "tail", "vdd", "latch_clk", "vss"]
    x_trunk = {net: left - index * TRUNK_PITCH for index, net in enumerate(left_nets)}
    for net in ("pre_n", "side_n", "outn"):
        x_trunk[net] = -x_trunk[net.replace("_n", "_p").replace("outn", "outp")]
    plates = right + 3 * TRUNK_PITCH + 3.0
    # bp and bn stand outside tp and tn, and their exits step out to pass the plate drops
    for index, net in enumerate(["tp", "tn", "bp", "bn"]):
        x_trunk[net] = plates + [1.2, 3.2, 0.0, 4.4][index]
    extra = {net: [] for net in x_trunk}
    for kind, (row_left, row_right), row_y, height in spans:
        if kind == "row":
            extra["vss"].append(substrate_tie(row_left - 1.0, row_right + 1.0, row_y - 1.4, x_trunk["vss"]))
        else:
            tie_y = row_y + height + 1.0
            extra["vdd"].append(well_tie(row_left - 1.0, row_right + 1.0, tie_y, x_trunk["vdd"]))
            box("NWell", row_left - 1.5, row_y - 0.7, row_right + 1.5, tie_y + 1.3)

    # CAPACITOR ARRAY AND ITS EXITS
    # The array sits beside the tail row so that its vss line crosses no track
    tail_span = [span for span in spans if span[0] == "row" and span[3] > 10][0]
    ends = array(plates + 8.0, tail_span[2] + tail_span[3] / 2 - UNIT / 2)
    for net, lane in (("tp", "a"), ("tn", "b")):
        x, y = x_trunk[net], ends["lanes"][lane]
        box("TopMetal1", x - 0.82, y - 1.0, ends["exit"], y + 1.0)
        cut("TopVia1", x, y, 0.42)
        box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        cut("Via4", x, y)
        box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        extra[net].append(y)
    for net, lane, step in (("bp", "a", 1.3), ("bn", "b", -1.3)):
        x, y = x_trunk[net], ends["lanes"][lane]
        turn = plates + 5.0
        box("Metal5", turn - 0.5, y - 0.5, ends["exit"], y + 0.5)
        box("Metal5", turn - 0.5, y - 0.5, turn + 0.5, y + step + 0.5 * (1 if step > 0 else -1))
        box("Metal5", x - 0.5, y + step - 0.5, turn + 0.5, y + step + 0.5)
        cut("Via4", x, y + step)
        box("Metal4", x - 0.2, y + step - 0.2, x + 0.2, y + step + 0.2)
        extra[net].append(y + step)

    ring_x, ring_y = ends["vss"]
    box("Metal5", ring_x - 2.0, ring_y - 0.5, ring_x, ring_y + 0.5)
    cut("Via4", ring_x - 1.5, ring_y)
    box("Metal4", ring_x - 1.75, ring_y - 0.25, ring_x - 1.25, ring_y + 0.25)
    cut("Via3", ring_x - 1.5, ring_y)
    box("Metal3", x_trunk["vss"] - 0.2, ring_y - 0.2, ring_x - 1.25, ring_y + 0.2)
    cut("Via3", x_trunk["vss"], ring_y)
    extra["vss"].append(ring_y)

    middle = {net: trunk(net, x_trunk[net], channels, extra[net]) for net in x_trunk}

    for channel in channels:
        channel.draw()

    # PORTS
    for net in ("vss", "vdd", "latch_clk", "outp", "outn"):
        label("Metal4", x_trunk[net], middle[net], net)
    for channel, side, nets in ((c6, "lower", ["inp", "inn", "tbp", "tbn", "vcm"]), (c6, "upper", ["vbn"]),
                                (c7, "upper", ["phi1_chan", "phi1_bus", "phi1a", "phi2"])):
        for net in nets:
            label("Metal3", min(channel.reach[(side, net)]), channel.track[(side, net)], net)

    layout.write(OUTPUT)
    print(f"comparator_core: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
