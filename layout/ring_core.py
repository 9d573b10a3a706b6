# Ring core layout

import os

import pya

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OUTPUT = os.environ.get("RING_CORE_GDS", "build/layout/ring_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# bank unit, cap_cmim w = l in um
BANK_UNIT = 6.07

# row pitches
NPN_PITCH = 7.1
TAIL_PITCH = 7.52
SLOTS = 34
ROW_WIDTH = SLOTS * NPN_PITCH
MIDDLE = ROW_WIDTH / 2

# npn13G2 lanes, from the emitter centre
COLLECTOR_LANES = (1.6, 3.6)
BASE_LANES = (-1.65, -3.4)
LANE_WIDTH = 0.3

# side straps, distances outside the row span
SPINE_OFFSETS = (38.0, 42.0)
SHIELD_OFFSETS = (36.0, 40.0, 44.0)
SPINE_WIDTH = 0.4
STRAPS = {"vcc": 48.0, "vss": 52.0, "vbn": 56.0, "vtn": 59.0, "b0": 62.0, "b1": 64.5, "b2": 67.0, "b3": 69.5, "b4": 72.0}
STRAP_WIDTHS = {"vcc": 2.0, "vss": 2.0}

# the I half is drawn above the centre line and mirrored below it for the Q half
HALVES = {
    "i": {"mirror": False, "inp": "ip", "inn": "in", "outp": "qp", "outn": "qn", "base_p": "base_ip",
          "base_n": "base_in", "collector_p": "collector_ip", "collector_n": "collector_in", "emitter": "dbl_p",
          "latch": "latch_i"},
    "q": {"mirror": True, "inp": "qp", "inn": "qn", "outp": "in", "outn": "ip", "base_p": "base_qp",
          "base_n": "base_qn", "collector_p": "collector_qp", "collector_n": "collector_qn", "emitter": "dbl_n",
          "latch": "latch_q"},
}
SIDE = {"ip": -1, "qp": -1, "in": 1, "qn": 1}
SPINE = {"ip": 0, "qp": 1, "in": 0, "qn": 1}


class Builder:
    """Draws into the top cell through the transform of the half being drawn."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pins = {name: self.layout.layer(number[0], 2) for name, number in LAYERS.items() if name in METALS + ["TopMetal1"]}
        self.texts = {name: self.layout.layer(number[0], 25) for name, number in LAYERS.items() if name in METALS + ["TopMetal1"]}
        self.transform = pya.DTrans()
        self.cells = {}
        self.npn = None

    def mirrored(self, mirror):
        self.transform = pya.DTrans(pya.DTrans.M0) if mirror else pya.DTrans()

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.transform)
        self.top.shapes(self.layers[layer]).insert(shape)

    def label(self, layer, x, y, text, half=0.3):
        shape = pya.DBox(x - half, y - half, x + half, y + half).transformed(self.transform)
        self.top.shapes(self.pins[layer]).insert(shape)
        centre = shape.center()
        self.top.shapes(self.texts[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(centre.x, centre.y))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.cells[key] is None:
                raise RuntimeError(f"PCell {name} {params} not made")
        placed = self.transform * pya.DTrans(pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), placed))

    def transistor(self, x, y):
        if self.npn is None:
            library = pya.Layout()
            library.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            source = library.cell("npn13G2")
            self.npn = self.layout.create_cell("npn13G2")
            self.npn.copy_tree(source)
        placed = self.transform * pya.DTrans(pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(self.npn.cell_index(), placed))


B = Builder()


# Vias and wires

def cut(level, x, y):
    """One via between Metal(level) and Metal(level + 1), with square pads on both metals."""
    half = 0.095
    B.box(CUTS[level - 1], x - half, y - half, x + half, y + half)
    low = 0.31 if level == 1 else 0.39
    B.box(METALS[level - 1], x - low / 2, y - low / 2, x + low / 2, y + low / 2)
    B.box(METALS[level], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def stack(x, y, low, high, pair=False):
    """Vias from Metal(low) up to Metal(high) at one point; pair adds a second column."""
    for level in range(low, high):
        for dx in ((-0.21, 0.21) if pair else (0,)):
            cut(level, x + dx, y)
        if pair:
            B.box(METALS[level - 1], x - 0.36, y - 0.2, x + 0.36, y + 0.2)
            B.box(METALS[level], x - 0.36, y - 0.2, x + 0.36, y + 0.2)


def top_via(x, y):
    """TopVia1 from Metal5 to TopMetal1."""
    B.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    B.box("Metal5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    B.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def hline(layer, x1, x2, y, width):
    B.box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    B.box(layer, x - width / 2, y1, x + width / 2, y2)


def side_x(side, offset):
    """x of a side feature offset um outside the row span, left (-1) or right (1)."""
    return -offset if side < 0 else ROW_WIDTH + offset


def spine_x(net):
    return side_x(SIDE[net], SPINE_OFFSETS[SPINE[net]])


def to_spine(net, x_end, y, layer="Metal2"):
    """Run a lane from x_end out to the net's spine and drop onto it."""
    x = spine_x(net)
    hline(layer, min(x, x_end), max(x, x_end), y, LANE_WIDTH)
    stack(x, y, METALS.index(layer) + 1, 4)


def to_strap(net, x_end, y, side=-1, layer="Metal2", width=LANE_WIDTH):
    """Run a lane out to a supply, bias or bit strap and drop onto it."""
    x = side_x(side, STRAPS[net])
    hline(layer, min(x, x_end), max(x, x_end), y, width)
    stack(x, y, METALS.index(layer) + 1, 4, pair=width >= 0.7)


# npn13G2 rows

def slot_x(slot):
    return (slot + 0.5) * NPN_PITCH


def npn_row(yc, units, collector_lanes, base_lanes, first_slot=0, twist=False, flips=(False, False)):
    """A row of unit npn13G2, one a slot; units holds (collector, base) nets, or None for a shorted dummy.

    Each side of the row has two lanes, the first net's nearer the emitters. With twist the two nets trade
    lanes at the middle of the row, so both see the same wiring, and flips mirrors the crossing of the
    collector and of the base lanes. Returns {net: [(x_left, x_right, y_left, y_right)]} of the lanes drawn,
    and the emitter strap's span.
    """
    middle = (slot_x(first_slot) + slot_x(first_slot + len(units) - 1)) / 2
    for index, unit in enumerate(units):
        x = slot_x(first_slot + index)
        B.transistor(x, yc)
        if unit is None:
            # tie the dummy's collector, base and emitter to the substrate tap below
            B.box("Metal1", x - 0.3, yc - 4.3, x + 0.3, yc + 1.25)
            continue
        collector, base = unit
        for net, lane_list, bar, offsets in ((collector, collector_lanes, 1.13, COLLECTOR_LANES),
                                             (base, base_lanes, -1.14, BASE_LANES)):
            lane = lane_list.index(net)
            if twist and x > middle:
                lane = 1 - lane
            y = yc + offsets[lane]
            B.box("Metal1", x - 0.155, yc + bar, x + 0.155, y)
            cut(1, x, y)

        # emitter pad up to the strap
        for dx in (-0.21, 0.21):
            B.box("Via2", x + dx - 0.095, yc - 0.095, x + dx + 0.095, yc + 0.095)
    active = [slot_x(first_slot + index) for index, unit in enumerate(units) if unit is not None]
    B.box("Metal3", min(active) - 0.5, yc - 0.3, max(active) + 0.5, yc + 0.3)

    # lanes along the whole row
    found = {}
    low, high = slot_x(first_slot) - 0.3, slot_x(first_slot + len(units) - 1) + 0.3
    for (first, second), offsets, flip in zip((collector_lanes, base_lanes), (COLLECTOR_LANES, BASE_LANES), flips):
        inner, outer = yc + offsets[0], yc + offsets[1]
        if not twist:
            hline("Metal2", low, high, inner, LANE_WIDTH)
            hline("Metal2", low, high, outer, LANE_WIDTH)
            found.setdefault(first, []).append((low, high, inner, inner))
            found.setdefault(second, []).append((low, high, outer, outer))
            continue

        # One net steps out over the other on Metal3, the other steps in under it on Metal1. Unflipped the
        # first net takes Metal3; a flipped crossing is the mirror image, where the second net does.
        sign = -1 if flip else 1
        start, end = (low, high) if sign > 0 else (high, low)
        down, up, jump = middle - sign * 1.0, middle + sign * 1.0, middle - sign * 1.7
        hline("Metal2", start, jump, inner, LANE_WIDTH)
        cut(2, jump, inner)
        hline("Metal3", jump, up, inner, LANE_WIDTH)
        vline("Metal3", up, min(inner, outer), max(inner, outer), LANE_WIDTH)
        cut(2, up, outer)
        hline("Metal2", up, end, outer, LANE_WIDTH)
        hline("Metal2", start, down, outer, LANE_WIDTH)
        cut(1, down, outer)
        vline("Metal1", down, min(inner, outer), max(inner, outer), 0.31)
        cut(1, down, inner)
        hline("Metal2", down, end, inner, LANE_WIDTH)
        found.setdefault(first, []).append((low, high, inner, outer))
        found.setdefault(second, []).append((low, high, outer, inner))
    tap_strip(slot_x(first_slot) - 3.2, slot_x(first_slot + len(units) - 1) + 3.2, yc - 4.47)
    return found, (min(active) - 0.5, max(active) + 0.5)


def tap_strip(x1, x2, y_bottom, height=0.8):
    """Substrate tie to vss along a row."""
    B.pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{height:.2f}u"}, x1, y_bottom)


def abba(first, second, count=16):
    """count units of each side in common-centroid order, A B B A on the left half and B A A B on the right.

    The row is then its own mirror image with the two sides exchanged, as the twisted lanes are.
    """
    repeats = count // 4
    return [first, second, second, first] * repeats + [second, first, first, second] * repeats


# Tail rows of sg13_hv_nmos w=24u l=1.5u ng=4

TAIL = {"w": "24u", "l": "1.5u", "ng": 4}
SOURCE_FINGERS = (0.15, 3.91, 7.67)
DRAIN_FINGERS = (2.03, 5.79)
TAIL_LANES = {"source": 0.7, "drain_a": 2.6, "drain_b": 4.8}
GATE_LANES = (-1.45, -2.35)


def tail_row(y0, units, drains, gates, x0=0.0):
    """Unit tails abutted on shared sources; units holds (gate, drain) nets, or None for a shorted dummy.

    drains names the nets of the two drain lanes, gates the nets of the two gate lanes.
    Returns {net: (x_left, x_right, y, y)} of the lanes drawn.
    """
    lanes = {}

    def extend(net, x, y):
        low, high, _ = lanes.get(net, (x, x, y))
        lanes[net] = (min(low, x), max(high, x), y)

    for index, unit in enumerate(units):
        x = x0 + index * TAIL_PITCH
        B.pcell("nmosHV", TAIL, x, y0)
        gate, drain = unit if unit else ("vss", "vss")
        # gate strap along the fingers' lower ends
        B.box("GatPoly", x + 0.34, y0 - 0.6, x + 7.48, y0 - 0.18)
        for contact in range(14):
            cx = x + 0.6 + contact * 0.49
            B.box("Cont", cx - 0.08, y0 - 0.47, cx + 0.08, y0 - 0.31)
        B.box("Metal1", x + 0.47, y0 - 0.52, x + 7.35, y0 - 0.26)
        for finger in SOURCE_FINGERS:
            finger_via(x + finger, y0 + TAIL_LANES["source"])
        extend("vss", x, y0 + TAIL_LANES["source"])
        extend("vss", x + 7.67, y0 + TAIL_LANES["source"])
        if unit is None:
            # a dummy has its drains and gate on vss
            for finger in DRAIN_FINGERS:
                finger_via(x + finger, y0 + TAIL_LANES["source"])
            B.box("Metal1", x + 3.76, y0 - 0.52, x + 4.06, y0 + 0.4)
            continue
        lane = "drain_a" if drains[0] == drain else "drain_b"
        for finger in DRAIN_FINGERS:
            finger_via(x + finger, y0 + TAIL_LANES[lane])
        extend(drain, x + DRAIN_FINGERS[0], y0 + TAIL_LANES[lane])
        extend(drain, x + DRAIN_FINGERS[1], y0 + TAIL_LANES[lane])
        gate_y = y0 + GATE_LANES[gates.index(gate)]
        B.box("Metal1", x + 3.76, gate_y, x + 4.06, y0 - 0.26)
        cut(1, x + 3.91, gate_y)
        extend(gate, x + 3.91, gate_y)
    found = {}
    for net, (low, high, y) in lanes.items():
        width = 0.8 if y > y0 else LANE_WIDTH
        hline("Metal2", low - 0.3, high + 0.3, y, width)
        found[net] = (low - 0.3, high + 0.3, y, y)
    last = x0 + (len(units) - 1) * TAIL_PITCH
    B.box("ThickGateOx", x0 - 0.27, y0 - 0.9, last + 8.09, y0 + 6.52)
    return found


def finger_via(x, y):
    """Two Via1 on one source or drain finger, with a widened Metal1 pad."""
    B.box("Metal1", x - 0.155, y - 0.35, x + 0.155, y + 0.35)
    for dy in (-0.205, 0.205):
        B.box("Via1", x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)


def join_lanes(x, points, width=1.0):
    """A Metal4 riser at x through the given (y, metal level) points, with via stacks at each."""
    ys = [y for y, _ in points]
    vline("Metal4", x, min(ys) - 0.4, max(ys) + 0.4, width)
    for y, level in points:
        stack(x, y, level, 4, pair=True)


SPINE_POINTS = {net: [] for net in SIDE}


def phase_lane(net, x_near, y):
    """Carry a phase lane out to its spine and note the point."""
    to_spine(net, x_near, y)
    SPINE_POINTS[net].append(B.transform * pya.DPoint(0, y))


def by_side(first, second):
    """Two phase nets with the one whose spine is on the left first, so each leaves its row on the inner lane."""
    return (first, second) if SIDE[first] < SIDE[second] else (second, first)


def outward(lane, side):
    """The end of a lane nearer the given side, as (x, y)."""
    low, high, y_low, y_high = lane
    return (low, y_low) if side < 0 else (high, y_high)


# Ring stage

RING_PAIR_Y = 77.9
RING_LATCH_Y = 86.9
LOAD_TAP_Y = RING_LATCH_Y + 4.4
LOAD_Y = RING_LATCH_Y + 6.6
LOAD_WIDTH, LOAD_LENGTH = 8.0, 14.4
RING_LOAD = {"w": f"{LOAD_WIDTH:g}u", "l": f"{LOAD_LENGTH:g}u", "b": 0}
LOAD_PITCH = 9.0
LOAD_TAPS = (2.5, 6.5)
VCC_STRIP = 6.0


def ring_stage(half):
    inp, inn, outp, outn = half["inp"], half["inn"], half["outp"], half["outn"]

    # input pair, 16 units a side in ABBA order between dummies
    pair = [None] + abba((outn, inp), (outp, inn)) + [None]
    lanes, _ = npn_row(RING_PAIR_Y, pair, by_side(outp, outn), by_side(inp, inn), twist=True, flips=(False, True))
    for net in (outp, outn, inp, inn):
        for lane in lanes[net]:
            phase_lane(net, *outward(lane, SIDE[net]))
    tap_to_vss(RING_PAIR_Y)

    # latch for the extra phase
    latch = [None] + abba((outn, outp), (outp, outn)) + [None]
    lanes, _ = npn_row(RING_LATCH_Y, latch, by_side(outp, outn), by_side(outp, outn), twist=True, flips=(True, False))
    for net in (outp, outn):
        for lane in lanes[net]:
            phase_lane(net, *outward(lane, SIDE[net]))
    tap_to_vss(RING_LATCH_Y)

    # loads above the latch, tails above the loads
    load_row(by_side(outp, outn))
    ring_tails()


def load_row(nets):
    """Both loads in one row of rppd segments above the latch, A B B A A B B A between two dummies.

    Each segment drops onto the latch row's collector lane of its net. The lanes trade places at the middle,
    so each net reaches the inner lane from two segments and the outer lane from the other two.
    """
    first, second = nets
    order = [None] + abba(first, second, 4) + [None]
    left = MIDDLE - len(order) * LOAD_PITCH / 2
    top = LOAD_Y + LOAD_LENGTH + 0.28
    bottom = LOAD_Y - 0.28
    tap_strip(left, left + len(order) * LOAD_PITCH, LOAD_TAP_Y)
    for index, net in enumerate(order):
        x = left + index * LOAD_PITCH
        body = x + (LOAD_PITCH - LOAD_WIDTH) / 2
        B.pcell("rppd", RING_LOAD, body, LOAD_Y)
        if net is None:
            # Tie both ends of a dummy to the tap strip below. With all three terminals on vss the match
            # and scripts/reduce_extracted.py drop it, as they drop the shorted npn13G2 dummies.
            middle = body + LOAD_WIDTH / 2
            B.box("Metal1", middle - 0.3, LOAD_TAP_Y + 0.1, middle + 0.3, top)
            continue
        for dx in LOAD_TAPS:
            lane = nets.index(net)
            if x + dx > MIDDLE:
                lane = 1 - lane
            lane_y = RING_LATCH_Y + COLLECTOR_LANES[lane]
            stack(x + dx, bottom, 1, 3)
            vline("Metal3", x + dx, lane_y, bottom, 0.4)
            cut(2, x + dx, lane_y)
            stack(x + dx, top, 1, 5)
            top_via(x + dx, top)

    # The segments take vcc from a wide TopMetal1 strip fed at both ends. A narrow strip would drop a
    # different voltage at the inner and outer segments, which ABBA does not cancel.
    strip = (top - VCC_STRIP + 1.0, top + 1.0)
    B.box("TopMetal1", side_x(-1, STRAPS["vcc"]) - 0.82, strip[0], side_x(1, STRAPS["vcc"]) + 0.82, strip[1])
    for side in (-1, 1):
        x = side_x(side, STRAPS["vcc"])
        for y in (strip[0] + 1.2, (strip[0] + strip[1]) / 2, strip[1] - 1.2):
            top_via(x, y)
            stack(x, y, 4, 5, pair=True)


# tail counts of one stage, in units of sg13_hv_nmos w=24u l=1.5u ng=4
PAIR_TAILS = 60
LATCH_TAILS = 52
TUNE_TAILS = 54
TAIL_ROW_UNITS = 32
RING_TAIL_Y = 111.5
TAIL_ROW_PITCH = 10.6
TAIL_RISERS = {"pair_tail": (RING_PAIR_Y, (30.0, 60.0, 93.7, 120.7, 147.7, 181.4, 211.4)),
               "latch_tail": (RING_LATCH_Y, (111.7, 129.7))}


def tail_rows():
    """The tails filled into rows in order; in a row of two kinds the smaller group sits in the middle."""
    units = ([("vbn", "pair_tail")] * PAIR_TAILS + [("vbn", "latch_tail")] * LATCH_TAILS
             + [("vtn", "pair_tail")] * TUNE_TAILS)
    rows = []
    for start in range(0, len(units), TAIL_ROW_UNITS):
        row = units[start:start + TAIL_ROW_UNITS]
        groups = []
        for unit in row:
            if groups and groups[-1][0] == unit:
                groups[-1][1] += 1
            else:
                groups.append([unit, 1])
        if len(groups) == 2:
            (small, few), (large, many) = sorted(groups, key=lambda group: group[1])
            row = [large] * (many // 2) + [small] * few + [large] * (many - many // 2)
        rows.append(row)
    return rows


TAIL_ROWS = tail_rows()
TAIL_TOP = RING_TAIL_Y + (len(TAIL_ROWS) - 1) * TAIL_ROW_PITCH


def ring_tails():
    tail_lanes = []
    for row, units in enumerate(TAIL_ROWS):
        y0 = RING_TAIL_Y + row * TAIL_ROW_PITCH
        x0 = (TAIL_ROW_UNITS - len(units)) * TAIL_PITCH / 2
        lanes = tail_row(y0, units, ("pair_tail", "latch_tail"), ("vbn", "vtn"), x0)
        tail_lanes.append(lanes)
        for net in ("vbn", "vtn"):
            for side in (-1, 1):
                if net in lanes:
                    to_strap(net, *outward(lanes[net], side), side)
        for side in (-1, 1):
            to_strap("vss", *outward(lanes["vss"], side), side, width=0.8)
        last = x0 + (len(units) - 1) * TAIL_PITCH + 7.82
        tap_strip(x0, last, y0 + 6.9)
        for side, x in ((-1, x0 + 0.5), (1, last - 0.5)):
            cut(1, x, y0 + 7.3)
            to_strap("vss", x, y0 + 7.3, side)

    # tail currents up to the emitter straps, with every row reached
    for net, (strap_y, positions) in TAIL_RISERS.items():
        reached = set()
        for x in positions:
            points = [(strap_y, 3)]
            for row, lanes in enumerate(tail_lanes):
                if net in lanes and lanes[net][0] <= x - 0.5 and x + 0.5 <= lanes[net][1]:
                    points.append((lanes[net][2], 2))
                    reached.add(row)
            join_lanes(x, points)
        missed = [row for row, lanes in enumerate(tail_lanes) if net in lanes and row not in reached]
        if missed:
            raise RuntimeError(f"no {net} riser reaches tail rows {missed}: move TAIL_RISERS")


def tap_to_vss(yc, first_slot=0, count=SLOTS):
    """Carry the tap strip under an npn13G2 row out to the vss straps on both sides."""
    for side, x in ((-1, slot_x(first_slot) - 2.9), (1, slot_x(first_slot + count - 1) + 2.9)):
        cut(1, x, yc - 4.07)
        to_strap("vss", x, yc - 4.07, side)


# Capacitor bank

BANK_Y = 38.0
UNIT = {"w": f"{BANK_UNIT}u", "l": f"{BANK_UNIT}u"}
UNIT_PITCH = BANK_UNIT + 1.05
GROUP_GAP = 1.0
BANK_MIDDLE_GAP = 3.0
SWITCHES = {4: ("79.68u", 8), 3: ("39.84u", 4), 2: ("19.92u", 2), 1: ("9.96u", 1), 0: ("4.98u", 1)}
BLEED = {"w": "0.5u", "l": "20u", "b": 0}
SWITCH_Y = BANK_Y + 5.6
BLEED_Y = BANK_Y + 1.8


def bit_lane(bit):
    return BANK_Y + 1.6 + 0.7 * bit


def cell_boxes(name, params, layer):
    """Boxes of one layer of a kit PCell, in its own coordinates."""
    key = (name, tuple(sorted(params.items())))
    if key not in B.cells:
        B.cells[key] = B.layout.create_cell(name, "SG13_dev", params)
    cell = B.cells[key]
    boxes = []
    iterator = cell.begin_shapes_rec(B.layers[layer])
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def switch(x, params, plate_y, vss_y, gate_y):
    """One bank switch with its gate strapped below the fingers; returns the span of its drain strips."""
    B.pcell("nmos", params, x, SWITCH_Y)
    height = float(params["w"].rstrip("u")) / params["ng"]
    strips = sorted((box for box in cell_boxes("nmos", params, "Metal1") if box.height() > height - 0.01),
                    key=lambda box: box.left)
    drains = []
    for index, strip in enumerate(strips):
        centre = x + strip.center().x
        y = vss_y if index % 2 == 0 else plate_y
        B.box("Metal1", centre - 0.155, SWITCH_Y + y - 0.25, centre + 0.155, SWITCH_Y + y + 0.25)
        B.box("Via1", centre - 0.095, SWITCH_Y + y - 0.095, centre + 0.095, SWITCH_Y + y + 0.095)
        if index % 2:
            drains.append(centre)
    polys = cell_boxes("nmos", params, "GatPoly")
    left, right = x + min(box.left for box in polys) - 0.1, x + max(box.right for box in polys) + 0.1
    B.box("GatPoly", left, SWITCH_Y - 0.6, right, SWITCH_Y - 0.18)
    count = max(1, int((right - left - 0.14) // 0.5))
    first = (left + right) / 2 - (count - 1) * 0.25
    for index in range(count):
        cx = first + index * 0.5
        B.box("Cont", cx - 0.08, SWITCH_Y - 0.47, cx + 0.08, SWITCH_Y - 0.31)
    B.box("Metal1", first - 0.13, SWITCH_Y - 0.52, first + (count - 1) * 0.5 + 0.13, SWITCH_Y - 0.26)
    middle = (left + right) / 2
    B.box("Metal1", middle - 0.155, gate_y, middle + 0.155, SWITCH_Y - 0.26)
    cut(1, middle, gate_y)
    active = cell_boxes("nmos", params, "Activ")
    width = max(box.right for box in active) - min(box.left for box in active)
    return min(drains), max(drains), middle, width


def cap_bank(half):
    """Each net of the bank fills both capacitor rows on its own spine's side, drawn once and mirrored.

    With the two sides mirror images of each other, both plates and both top plates see the same
    neighbours, as the pair row's twisted lanes and the tail risers above them are mirrored too.
    """
    base = B.transform
    for net in sorted((half["outp"], half["outn"]), key=lambda net: SIDE[net]):
        if SIDE[net] > 0:
            B.transform = base * pya.DTrans(pya.DTrans.M90, pya.DVector(ROW_WIDTH, 0))
        bank_side(net)
    B.transform = base


def bank_side(net):
    """One net's half of the bank, drawn on the left of the middle."""
    rows = (BANK_Y + 23.0, BANK_Y + 26.7 + BANK_UNIT)

    # groups from the middle outward, bit 0 in the lower row only
    x = MIDDLE - BANK_MIDDLE_GAP / 2 - BANK_UNIT
    groups = []
    for bit in (0, 1, 2, 3, 4):
        count = max(1, (1 << bit) // 2)
        last = x + BANK_UNIT
        x -= (count - 1) * UNIT_PITCH
        groups.append((bit, x, last, count))
        x -= UNIT_PITCH + GROUP_GAP
    groups.reverse()

    # units, with the top plates of each row joined on TopMetal1 out to the spine
    spine = side_x(-1, SPINE_OFFSETS[SPINE[net]])
    plate = cell_boxes("cmim", UNIT, "TopMetal1")[0]
    for row, y in enumerate(rows):
        inner = None
        for bit, first, last, count in groups:
            if bit == 0 and row:
                continue
            for index in range(count):
                B.pcell("cmim", UNIT, first + index * UNIT_PITCH, y)
            inner = last
        centre = y + BANK_UNIT / 2
        B.box("TopMetal1", spine - 0.82, y + plate.bottom, inner - BANK_UNIT + plate.right, y + plate.top)
        top_via(spine, centre)
        stack(spine, centre, 4, 5)
        SPINE_POINTS[net].append(B.transform * pya.DPoint(0, centre))

    # switch and bleed resistor under each group, the plate riser through both rows
    vss_low, gate_ends = None, {}
    for bit, first, last, count in groups:
        width_text, fingers = SWITCHES[bit]
        params = {"w": width_text, "l": "0.13u", "ng": fingers}
        height = float(width_text.rstrip("u")) / fingers
        active = cell_boxes("nmos", params, "Activ")
        width = max(box.right for box in active) - min(box.left for box in active)
        x = (first + last) / 2 - (width + 0.8 + 0.5) / 2
        plate_y = height - 0.55
        low, high, gate_x, width = switch(x, params, plate_y, 0.55, bit_lane(bit))
        vss_low = x if vss_low is None else min(vss_low, x)
        gate_ends[bit] = gate_x
        bleed = x + width + 0.8
        B.pcell("rppd", BLEED, bleed, BLEED_Y)
        B.box("Metal1", bleed + 0.02, BANK_Y + 0.3, bleed + 0.48, BLEED_Y - 0.2)
        riser = bleed + 0.25
        hline("Metal2", low - 0.2, riser + 0.2, SWITCH_Y + plate_y, 0.5)
        stack(riser, SWITCH_Y + plate_y, 2, 4)
        stack(riser, BLEED_Y + 20.28, 1, 4)
        reached = rows if bit else rows[:1]
        vline("Metal4", riser, SWITCH_Y + plate_y, reached[-1] - 0.3, 0.4)
        for y in reached:
            stack(riser, y - 0.3, 4, 5)

    # sources, substrate and bits out to the strap, each lane meeting its mirror image at the middle
    low = vss_low - 0.3
    hline("Metal2", low, MIDDLE, SWITCH_Y + 0.55, 0.5)
    to_strap("vss", low, SWITCH_Y + 0.55, -1)
    tap_strip(low - 1.0, MIDDLE - 0.5, BANK_Y)
    cut(1, low - 0.7, BANK_Y + 0.4)
    to_strap("vss", low - 0.7, BANK_Y + 0.4, -1)
    for bit, gate_x in gate_ends.items():
        hline("Metal2", gate_x, MIDDLE, bit_lane(bit), 0.3)
        to_strap(f"b{bit}", gate_x, bit_lane(bit), -1, width=0.3)


# Doubler

DOUBLER_TAIL_Y = 3.6
DOUBLER_LATCH_Y = 15.0
DOUBLER_PAIR_Y = (24.0, 33.0)
DOUBLER_LATCH_SLOTS = 18
DOUBLER_LATCH_SLOT = (SLOTS - DOUBLER_LATCH_SLOTS) // 2
COUPLE = {"w": "28u", "l": "28u"}
COUPLE_Y = 5.0
DOUBLER_LOAD = {"w": "2u", "l": "1.4u", "b": 0}
BIAS = {"w": "0.5u", "l": "1.9u", "b": 0}
DOUBLER_TAIL_UNITS = 27
DOUBLER_TAIL_X = MIDDLE - 3.91 - (DOUBLER_TAIL_UNITS // 2) * TAIL_PITCH
REFERENCE_X = MIDDLE - 3 * TAIL_PITCH
EMITTER_RISERS = (30.0, 45.0, ROW_WIDTH - 45.0, ROW_WIDTH - 30.0)
LATCH_RISER = MIDDLE
COLLECTOR_RISERS = {0: (70.0, ROW_WIDTH - 75.0), 1: (75.0, ROW_WIDTH - 70.0)}


def doubler(half):
    base_p, base_n = half["base_p"], half["base_n"]
    collector_p, collector_n = half["collector_p"], half["collector_n"]
    emitter, latch = half["emitter"], half["latch"]
    phase_p, phase_n = half["inp"], half["inn"]

    # pair in two rows of 16 + 16 between dummies, ABBA in the inner row and BAAB in the outer
    side_p, side_n = (collector_p, base_p), (collector_n, base_n)
    pair_lanes = []
    for y, (first, second), flip in zip(DOUBLER_PAIR_Y, ((side_p, side_n), (side_n, side_p)), (True, False)):
        units = [None] + abba(first, second) + [None]
        lanes, _ = npn_row(y, units, (collector_p, collector_n), (base_p, base_n), twist=True, flips=(flip, flip))
        pair_lanes.append(lanes)
        tap_to_vss(y)
    B.label("Metal3", MIDDLE, DOUBLER_PAIR_Y[0], emitter)

    # latch, 8 + 8 units
    units = abba((collector_p, collector_n), (collector_n, collector_p), 8)
    last_slot = DOUBLER_LATCH_SLOT + DOUBLER_LATCH_SLOTS - 1
    latch_lanes, _ = npn_row(DOUBLER_LATCH_Y, [None] + units + [None], (collector_p, collector_n),
                             (collector_n, collector_p), first_slot=DOUBLER_LATCH_SLOT, twist=True)
    tap_to_vss(DOUBLER_LATCH_Y, DOUBLER_LATCH_SLOT, DOUBLER_LATCH_SLOTS)

    # loads beside the latch row, each on its collector lane's inner end
    for net, x, side in ((collector_p, slot_x(DOUBLER_LATCH_SLOT) - 8.8, -1), (collector_n, slot_x(last_slot) + 6.8, 1)):
        B.pcell("rppd", DOUBLER_LOAD, x, DOUBLER_LATCH_Y - 0.7)
        end, lane_y = outward(latch_lanes[net][0], side)
        B.box("Metal1", x + 0.85, DOUBLER_LATCH_Y + 0.9, x + 1.15, lane_y)
        cut(1, x + 1.0, lane_y)
        hline("Metal2", min(x + 1.0, end), max(x + 1.0, end), lane_y, LANE_WIDTH)
        stack(x + 1.0, DOUBLER_LATCH_Y - 0.98, 1, 3)
        to_strap("vcc", x + 1.0, DOUBLER_LATCH_Y - 0.98, side, "Metal3", 0.4)

    # tails, the latch's in the middle between the reference unit and a shorted dummy
    pair_tail, latch_tail = ("vbn", emitter), ("vbn", latch)
    reference = None if half["mirror"] else ("vbn", "reference")
    units = [pair_tail] * 10 + [reference] + [latch_tail] * 5 + [None] + [pair_tail] * 10
    lanes = tail_row(DOUBLER_TAIL_Y, units, (emitter, latch), ("vbn", "vtn"), DOUBLER_TAIL_X)
    for side in (-1, 1):
        to_strap("vbn", *outward(lanes["vbn"], side), side)
    for side in (-1, 1):
        to_strap("vss", *outward(lanes["vss"], side), side, width=0.8)
    if "reference" in lanes:
        y = lanes["reference"][2]
        stack(REFERENCE_X, y, 2, 4)
        vline("Metal4", REFERENCE_X, 0.0, y, 0.6)

    # risers between the rows
    for x in EMITTER_RISERS:
        join_lanes(x, [(y, 3) for y in DOUBLER_PAIR_Y] + [(lanes[emitter][2], 2)])
    join_lanes(LATCH_RISER, [(DOUBLER_LATCH_Y, 3), (lanes[latch][2], 2)])
    for lane, positions in COLLECTOR_RISERS.items():
        for x in positions:
            swapped = int(x > MIDDLE)
            points = [(y + COLLECTOR_LANES[lane ^ swapped], 2) for y in DOUBLER_PAIR_Y]
            points += [(DOUBLER_LATCH_Y + COLLECTOR_LANES[lane ^ swapped], 2),
                       (DOUBLER_LATCH_Y + BASE_LANES[1 - lane ^ swapped], 2)]
            join_lanes(x, points)

    # coupling capacitors at the row ends, top plates to the spines
    for phase, base in ((phase_p, base_p), (phase_n, base_n)):
        side = SIDE[phase]
        x = -32.0 if side < 0 else ROW_WIDTH + 4.0
        B.pcell("cmim", COUPLE, x, COUPLE_Y)
        edge = -3.7 if side < 0 else ROW_WIDTH + 3.7
        for lanes in pair_lanes:
            end, y = outward(lanes[base][0], side)
            hline("Metal2", min(edge, end), max(edge, end), y, LANE_WIDTH)
            stack(edge, y, 2, 5)
        spine = spine_x(phase)
        inner = x + 2.5 if side < 0 else x + 25.5
        B.box("TopMetal1", min(spine, inner) - 0.82, 17.0, max(spine, inner) + 0.82, 21.0)
        top_via(spine, 19.0)
        stack(spine, 19.0, 4, 5)
        SPINE_POINTS[phase].append(B.transform * pya.DPoint(0, 19.0))

        # bias resistor from the centre line's reference to the bottom plate
        resistor = -20.25 if side < 0 else ROW_WIDTH + 19.75
        B.pcell("rppd", BIAS, resistor, 1.0)
        stack(resistor + 0.25, 0.72, 1, 3)
        vline("Metal3", resistor + 0.25, 0.0, 0.72, 0.4)
        stack(resistor + 0.25, 3.18, 1, 5)
        vline("Metal5", resistor + 0.25, 3.18, COUPLE_Y, 0.4)


# Centre line: reference, its hold capacitor and load

HOLD_TAB = 15.5
REFERENCE_LOAD_X = 229.75


def centre():
    """The reference line, fed only at its middle so that the bias resistors at its ends see equal drops.

    The tail, the load and the hold capacitor join a Metal4 feeder over the line, and one via stack at
    the middle joins the feeder to the line.
    """
    hline("Metal3", -20.3, ROW_WIDTH + 20.3, 0.0, 0.6)
    stack(MIDDLE, 0.0, 3, 4, pair=True)
    hline("Metal4", REFERENCE_X - 0.3, REFERENCE_LOAD_X + 0.25, 0.0, 1.0)

    # hold capacitor over the doubler tails, its plate on the tails' source lanes
    B.pcell("cmim", {"w": "25u", "l": "25u"}, MIDDLE - 12.5, -12.5)
    for side in (-1, 1):
        tab = MIDDLE + side * HOLD_TAB
        B.box("TopMetal1", tab, -1.0, MIDDLE + side * 11.5, 1.0)
        top_via(tab, 0.0)
        stack(tab, 0.0, 4, 5)
        for y in (-1, 1):
            stack(MIDDLE + side * 8.0, y * (DOUBLER_TAIL_Y + TAIL_LANES["source"]), 2, 5, pair=True)

    # reference load to vcc on the right
    x = REFERENCE_LOAD_X + 0.25
    B.pcell("rppd", {"w": "0.5u", "l": "5.8u", "b": 0}, REFERENCE_LOAD_X, 1.4)
    stack(x, 1.12, 1, 4)
    vline("Metal4", x, 0.0, 1.12, 0.4)
    stack(x, 7.48, 1, 3)
    to_strap("vcc", x, 7.48, 1, "Metal3", 0.4)

    # Draw the same vcc lane out to the left strap as well, so that both coupling capacitors' base plates
    # have a vcc wire under them.
    to_strap("vcc", ROW_WIDTH - x, 7.48, -1, "Metal3", 0.4)


# Spines, shields and straps

EDGE = TAIL_TOP + 10.2


def spines_and_straps():
    for net, y in (("vcc", EDGE - 2.0), ("vcc", -EDGE + 2.0), ("vss", EDGE - 4.0), ("vss", -EDGE + 4.0)):
        hline("Metal5", side_x(-1, STRAPS[net]) - 1.0, side_x(1, STRAPS[net]) + 1.0, y, 1.0)
    for net, points in SPINE_POINTS.items():
        ys = [point.y for point in points]
        x = spine_x(net)
        vline("Metal4", x, min(ys) - 0.4, max(ys) + 0.4, SPINE_WIDTH)
        B.label("Metal4", x, (min(ys) + max(ys)) / 2, net, 0.15)
    for side in (-1, 1):
        vss = side_x(side, STRAPS["vss"])
        for offset in SHIELD_OFFSETS:
            x = side_x(side, offset)
            vline("Metal4", x, -EDGE, EDGE, 0.4)
            for y in (-EDGE + 0.4, EDGE - 0.4):
                stack(x, y, 4, 5)
        for y in (-EDGE + 0.4, EDGE - 0.4):
            hline("Metal5", min(vss, side_x(side, SHIELD_OFFSETS[0])), max(vss, side_x(side, SHIELD_OFFSETS[0])), y, 0.6)
            stack(vss, y, 4, 5)
        for net, offset in STRAPS.items():
            if net in ("vcc", "vss"):
                for y in (-EDGE + 2.0, EDGE - 2.0) if net == "vcc" else (-EDGE + 4.0, EDGE - 4.0):
                    stack(side_x(side, offset), y, 4, 5, pair=True)
            x = side_x(side, offset)
            vline("Metal4", x, -EDGE, EDGE, STRAP_WIDTHS.get(net, 1.0))
            B.label("Metal4", x, EDGE - 3.0 if side < 0 else -EDGE + 3.0, net, 0.3)


def main():
    print("ring_core: drawing the I and Q halves", flush=True)
    for key in ("i", "q"):
        half = HALVES[key]
        B.mirrored(half["mirror"])
        ring_stage(half)
        cap_bank(half)
        doubler(half)
    B.mirrored(False)
    centre()
    spines_and_straps()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    B.layout.write(OUTPUT)
    box = B.top.dbbox()
    print(f"ring_core: {box.width():.1f} um by {box.height():.1f} um, written to {OUTPUT}", flush=True)


main()
