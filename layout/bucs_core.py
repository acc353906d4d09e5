# BUCS core layout
#
# Run with: klayout -zz -r layout/bucs_core.py (KLAYOUT_PATH set to the
# kit's libs.tech/klayout). Writes build/gds/bucs_core.gds, or $BUCS_GDS.
#
# Floorplan, left to right: the three MIM capacitors over the net bus, then
# the MOS rows (p-devices above the bus, n-devices below), then the ladder's
# unit resistors (row A above the bus, row B below). Every net has its own
# Metal2 track in the bus. A device pin reaches its track by a Metal3 column
# on a 1 um grid, offset by 0.5 um below the bus, so columns from above and
# below never meet.

import os
import pya

OUT = os.environ.get("BUCS_GDS", "build/gds/bucs_core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bucs_core")

LAYER = {name: layout.layer(*spec) for name, spec in {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "TopMetal1": (126, 0), "Metal2.text": (10, 25)}.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, x, y, mirror=False, **params):
    values = {key: (value if name == "via_stack" else str(value)) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise SystemExit("PCell %s %s was not made" % (name, values))
    trans = pya.Trans(0, bool(mirror), um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, layer_name):
    index = layout.find_layer(*{"Metal1": (8, 0), "GatPoly": (5, 0)}[layer_name])
    boxes = set()
    for shape in cell.shapes(index).each():
        box = shape.bbox()
        boxes.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return sorted(boxes)


def via(x, y, bottom, top_layer, columns=1, rows=1):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer,
          vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)


# Net bus
# Track order puts rfin at the edge, and g between the supplies, away from o.
NETS = ["rfin", "vss", "g", "vdd", "b", "vh", "vl", "o", "doutb", "vm", "ph", "nf", "rt", "rb",
        "en", "enb", "code0", "code1", "code2", "code3", "code4", "top", "t", "bot", "cb",
        "u3", "u2", "u1", "u0", "u0x", "l1", "l2", "l3", "l4",
        "ugate0", "ugate1", "ugate2", "ugate3", "ugate4",
        "lgate0", "lgate1", "lgate2", "lgate3", "lgate4", "band", "bandb", "bgate", "rx", "bm"]
PORTS = ["rfin", "g", "b", "o", "doutb", "vh", "vl", "vm", "code0", "code1", "code2",
         "code3", "code4", "band", "en", "enb", "vdd", "vss"]
SUPPLY_WIDTH = 1.0
TRACK_WIDTH = 0.3

BUS_BOTTOM = 33.0
TRACK = {}
position = BUS_BOTTOM
for net in NETS:
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH
    TRACK[net] = (position + 0.15 + width / 2, width)
    position += width + 0.3
BUS_TOP = position
reach = {}


def track_y(net):
    return TRACK[net][0]


# Column grids
class Grid:
    def __init__(self, offset):
        self.offset = offset
        self.used = set()

    def take(self, start):
        step = int(-(-(start - self.offset) // 1.0))
        while step in self.used:
            step += 1
        self.used.add(step)
        return self.offset + step


UPPER = Grid(0.0)
LOWER = Grid(0.5)


def column(net, x, y, pin_layer):
    """Metal3 from a pin at (x, y) to the net's track."""
    if net is None:
        via(x, y, "Metal1", "Metal3")
        rect("Metal2", x - 0.31, y - 0.12, x + 0.31, y + 0.12)
        return
    ty = track_y(net)
    rect("Metal3", x - 0.1, y, x + 0.1, ty)
    if pin_layer == "Metal1":
        via(x, y, "Metal1", "Metal3")
        rect("Metal2", x - 0.31, y - 0.12, x + 0.31, y + 0.12)
    else:
        via(x, y, "Metal2", "Metal3")
    via(x, ty, "Metal2", "Metal3")
    low, high = reach.get(net, (x, x))
    reach[net] = (min(low, x), max(high, x))


def end_column(net, grid, left, right, y, outward):
    """Column from a free resistor head, by a stub beyond the strip's end."""
    far = y + outward * 0.6
    column_x = grid.take(left - 0.5)
    rect("Metal1", left + 0.02, y, right - 0.02, far)
    rect("Metal1", min(left + 0.02, column_x - 0.145), far - 0.15,
         max(right - 0.02, column_x + 0.145), far + 0.15)
    column(net, column_x, far, "Metal1")
    return column_x


# MOS devices
# Local frame of an n-device: active from y = 0 to the finger width, gate bar
# above it, source bar or rail below. A p-device above the bus is the same
# frame mirrored, so its gate bar faces the bus as well.
RAIL = (-2.0, -1.0)
HEAD = 0.28
SOURCE_BAR = (-0.65, -0.35)


def mos(row, x, kind, w, l, ng, d, g, s, rail_source=True, dummy=False):
    origin_y, mirror, grid = row["y"], row["mirror"], row["grid"]
    sign = -1.0 if mirror else 1.0
    finger = w / ng

    def Y(local):
        return origin_y + sign * local

    def box(layer, x1, y1, x2, y2):
        rect(layer, x1, Y(y1), x2, Y(y2))

    cell = pcell(kind, x, origin_y, mirror=mirror, w="%gu" % w, l="%gu" % l, ng=ng)
    strips = [(x + left, x + right) for left, _, right, _ in shapes_of(cell, "Metal1")]
    gates = [(x + left, x + right) for left, _, right, _ in shapes_of(cell, "GatPoly")]
    right_edge = x + cell.bbox().right / 1000
    sources, drains = strips[0::2], strips[1::2]

    # gate bar with one contact a finger
    bar_low, bar_high = finger + 0.10, finger + 0.50
    box("GatPoly", gates[0][0], bar_low, gates[-1][1], bar_high)
    for left, right in gates:
        via((left + right) / 2, Y(finger + 0.30), "GatPoly", "Metal1")
    pins = []
    gate_x = grid.take(x)
    pins.append(gate_x)
    low = min(gates[0][0] + 0.1, gate_x - 0.145)
    high = max(gates[-1][1] - 0.1, gate_x + 0.145, low + 0.6)
    box("Metal1", low, finger + 0.22, high, finger + 0.38)
    column(g, gate_x, Y(finger + 0.30), "Metal1")

    # drain bar
    if dummy:
        for left, right in drains:
            box("Metal1", left, 0, right, RAIL[1])
    else:
        drain_x = grid.take(gate_x + 1.0)
        pins.append(drain_x)
        centres = [(left + right) / 2 for left, right in drains]
        for centre in centres:
            via(centre, Y(finger / 2), "Metal1", "Metal2")
            box("Metal1", centre - 0.145, finger / 2 - 0.16, centre + 0.145, finger / 2 + 0.16)
        low = min(centres[0], drain_x) - 0.145
        high = max(centres[-1], drain_x, low + 0.8) + 0.145
        box("Metal2", low, finger / 2 - 0.1, high, finger / 2 + 0.1)
        column(d, drain_x, Y(finger / 2), "Metal2")

    # source strips to the rail, or to a bar of their own
    if rail_source:
        for left, right in sources:
            box("Metal1", left, 0, right, RAIL[1])
    else:
        source_x = grid.take(pins[-1] + 1.0)
        pins.append(source_x)
        for left, right in sources:
            box("Metal1", left, 0, right, SOURCE_BAR[0])
        low = min(sources[0][0], source_x - 0.145)
        high = max(sources[-1][1], source_x + 0.145)
        box("Metal1", low, SOURCE_BAR[0], high, SOURCE_BAR[1])
        column(s, source_x, Y(sum(SOURCE_BAR) / 2), "Metal1")
    return max(right_edge, max(pins) + 0.5)


def tie(row, x, net):
    """Column from the row's rail to the supply track."""
    column_x = row["grid"].take(x)
    sign = -1.0 if row["mirror"] else 1.0
    column(net, column_x, row["y"] + sign * sum(RAIL) / 2, "Metal1")
    return column_x + 0.5


def rail(row, x1, x2, tap):
    sign = -1.0 if row["mirror"] else 1.0
    y1, y2 = row["y"] + sign * RAIL[0], row["y"] + sign * RAIL[1]
    rect("Metal1", x1, y1, x2, y2)
    x = x1 + 0.5
    while x + 1.0 < x2:
        pcell(tap, x, min(y1, y2), w="1u", l="1u")
        x += 5.0


# Rows
# Channel length of the main amplifier, its replica and their dummies
AMP_L = 0.35

# Both MOS rows keep their gate bars within 1 um of the bus, so the columns
# of g and o stay short. The 30 um ladder switches have a row of their own
# beyond the ladder.
NMOS_ROW = {"y": BUS_BOTTOM - 5.5, "mirror": False, "grid": LOWER}
PMOS_ROW = {"y": BUS_TOP + 9.5, "mirror": True, "grid": UPPER}
MOS_LEFT = 129.0
GAP = 0.6

# bias resistor from b to g, beside Cfb
x = MOS_LEFT - 3.0
pcell("rppd", x, BUS_TOP + 1.5, w="0.5u", l="48u")
end_column("g", UPPER, x, x + 0.5, BUS_TOP + 1.5 - HEAD, -1)
end_column("b", UPPER, x, x + 0.5, BUS_TOP + 1.5 + 48 + HEAD, 1)

# n-devices: BS-aid, footers and amplifier around the replica, then the generator
x = MOS_LEFT
nmos_start = x
x = tie(NMOS_ROW, x, "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 1, 0.13, 1, "b", "doutb", "vl", rail_source=False) + GAP
x = mos(NMOS_ROW, x, "nmos", 8, 0.13, 2, "nf", "en", "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 4, 0.13, 1, "rb", "vdd", "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 8, 0.13, 2, "nf", "en", "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 2, AMP_L, 1, "vss", "vss", "vss", dummy=True) + GAP
x = mos(NMOS_ROW, x, "nmos", 4, AMP_L, 2, "o", "g", "nf", rail_source=False) + GAP
x = mos(NMOS_ROW, x, "nmos", 2, AMP_L, 1, "vm", "vm", "rb", rail_source=False) + GAP
x = mos(NMOS_ROW, x, "nmos", 4, AMP_L, 2, "o", "g", "nf", rail_source=False) + GAP
x = mos(NMOS_ROW, x, "nmos", 2, AMP_L, 1, "vss", "vss", "vss", dummy=True) + GAP
x = mos(NMOS_ROW, x, "nmos", 0.3, 2, 1, "cb", "vm", "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 1, 0.13, 1, "enb", "en", "vss") + GAP
for bit in range(5):
    x = mos(NMOS_ROW, x, "nmos", 0.3, 0.13, 1, "ugate%d" % bit, "code%d" % bit, "vss") + GAP
    x = mos(NMOS_ROW, x, "nmos", 0.3, 0.13, 1, "lgate%d" % bit, "ugate%d" % bit, "vss") + GAP
# band switch driver
x = mos(NMOS_ROW, x, "nmos", 0.3, 0.13, 1, "bandb", "band", "vss") + GAP
x = mos(NMOS_ROW, x, "nmos", 0.3, 0.13, 1, "bgate", "bandb", "vss") + GAP
x = tie(NMOS_ROW, x, "vss")
nmos_end = x + 0.5
rail(NMOS_ROW, nmos_start, nmos_end, "ptap1")

# p-devices: BS-aid in a well of its own at vh, then as the n-row
x = MOS_LEFT
right = mos(PMOS_ROW, x, "pmos", 4, 0.13, 1, "b", "doutb", "vh", rail_source=False)
pcell("ntap1", x, PMOS_ROW["y"] + 1.0, w="1u", l="1u")
rect("Metal1", x + 0.08, PMOS_ROW["y"] + 1.03, x + 0.3, PMOS_ROW["y"] - SOURCE_BAR[0])
rect("NWell", x - 0.5, PMOS_ROW["y"] + 2.31, x + 1.5, PMOS_ROW["y"] - 4.31)
x = right + 3.0
pmos_start = x
x = tie(PMOS_ROW, x, "vdd") + GAP
x = mos(PMOS_ROW, x, "pmos", 16, 0.13, 2, "ph", "vss", "vdd") + GAP
x = mos(PMOS_ROW, x, "pmos", 8, 0.13, 1, "rt", "enb", "vdd") + GAP
x = mos(PMOS_ROW, x, "pmos", 16, 0.13, 2, "ph", "vss", "vdd") + GAP
x = mos(PMOS_ROW, x, "pmos", 4, AMP_L, 1, "vdd", "vdd", "vdd", dummy=True) + GAP
x = mos(PMOS_ROW, x, "pmos", 16, AMP_L, 4, "o", "g", "ph", rail_source=False) + GAP
x = mos(PMOS_ROW, x, "pmos", 8, AMP_L, 2, "vm", "vm", "rt", rail_source=False) + GAP
x = mos(PMOS_ROW, x, "pmos", 16, AMP_L, 4, "o", "g", "ph", rail_source=False) + GAP
x = mos(PMOS_ROW, x, "pmos", 4, AMP_L, 1, "vdd", "vdd", "vdd", dummy=True) + GAP
x = mos(PMOS_ROW, x, "pmos", 2, 0.13, 1, "top", "enb", "vdd") + GAP
x = mos(PMOS_ROW, x, "pmos", 2, 0.13, 1, "enb", "en", "vdd") + GAP
for bit in range(5):
    x = mos(PMOS_ROW, x, "pmos", 0.5, 0.13, 1, "ugate%d" % bit, "code%d" % bit, "top", rail_source=False) + GAP
    x = mos(PMOS_ROW, x, "pmos", 0.5, 0.13, 1, "lgate%d" % bit, "ugate%d" % bit, "top", rail_source=False) + GAP
x = mos(PMOS_ROW, x, "pmos", 0.5, 0.13, 1, "bandb", "band", "top", rail_source=False) + GAP
x = mos(PMOS_ROW, x, "pmos", 0.5, 0.13, 1, "bgate", "bandb", "top", rail_source=False) + GAP
x = tie(PMOS_ROW, x, "vdd")
pmos_end = x + 0.5
rail(PMOS_ROW, pmos_start, pmos_end, "ntap1")
rect("NWell", pmos_start - 0.5, PMOS_ROW["y"] + 2.31, pmos_end + 0.5, PMOS_ROW["y"] - 8.31)
mos_end = max(nmos_end, pmos_end)

# Ladder unit rows
# The chain runs left to right in row A and back in row B. Every strip has
# its bottom at the row's base, so the two short pieces end the chain.
PITCH = 1.3
UNIT = 19.19
ROW_A = BUS_TOP + 1.5
ROW_B = BUS_BOTTOM - 1.5 - UNIT
CHAIN = [(None, 6.87, 1), ("t", UNIT, 39), ("u3", UNIT, 16), ("u2", UNIT, 8), ("u1", UNIT, 4),
         ("u0", UNIT, 2), ("u0x", UNIT, 1), ("vh", UNIT, 70), ("vl", UNIT, 6), ("l1", UNIT, 1),
         ("l2", UNIT, 2), ("l3", UNIT, 4), ("l4", UNIT, 8), ("bot", UNIT, 16), (None, UNIT, 30),
         (None, 16.115, 1)]
strips = []
for net, length, count in CHAIN:
    for index in range(count):
        strips.append((length, net if index == count - 1 else None))
# Row A must hold an odd number of strips, so that its last strip has a free
# bottom head for the crossing to row B
ROW_A_COUNT = (len(strips) + 1) // 2
assert ROW_A_COUNT % 2 == 1 and len(strips) == 2 * ROW_A_COUNT - 1

# The short pieces sit SHIFT further out, because the contacts of their heads
# must keep 0.2 um from the SalBlock of a full strip beside them.
SHIFT = 0.6


def strip_place(index):
    """Left edge, base and row of a chain strip."""
    if index < ROW_A_COUNT:
        return LADDER_LEFT + PITCH * index - (SHIFT if index == 0 else 0), ROW_A, "A"
    last = index == len(strips) - 1
    return LADDER_LEFT + PITCH * (2 * ROW_A_COUNT - 1 - index) - (SHIFT if last else 0), ROW_B, "B"


LADDER_LEFT = mos_end + 30.0

# reference halves, left of row A
x = mos_end + 4.0
REF_UP, REF_MID, REF_DOWN = 30.58, 22.48, 10.02
references = [("rppd", REF_UP), ("rppd", REF_MID), ("rppd", REF_MID), ("rppd", REF_DOWN)]
reference_x = []
for kind, length in references:
    pcell(kind, x, ROW_A, w="1u", l="%gu" % length)
    reference_x.append(x)
    x += 2.5
x0, x1, x2, x3 = reference_x
rect("Metal1", x0 + 0.02, ROW_A - 0.41, x1 + 0.98, ROW_A - 0.15)
rect("Metal1", x2 + 0.02, ROW_A - 0.41, x3 + 0.98, ROW_A - 0.15)
rect("Metal1", x1 + 0.02, ROW_A + REF_MID + 0.15, x2 + 0.98, ROW_A + REF_MID + 0.41)
end_column("t", UPPER, x0, x0 + 1.0, ROW_A + REF_UP + HEAD, 1)
end_column("vm", UPPER, x1, x1 + 1.0, ROW_A + REF_MID + HEAD, 1)
end_column("bot", UPPER, x3, x3 + 1.0, ROW_A + REF_DOWN + HEAD, 1)
# bm, the joint of the lower halves, for the band switch
column("bm", UPPER.take(x2 + 1.2), ROW_A - 0.28, "Metal1")

# band resistor, from vm to the band switch
BAND = 26.0
pcell("rppd", x, ROW_A, w="1u", l="%gu" % BAND)
end_column("vm", UPPER, x, x + 1.0, ROW_A + BAND + HEAD, 1)
end_column("rx", UPPER, x, x + 1.0, ROW_A - HEAD, -1)
x += 2.5

# rhigh shunt of the copy, three strips in series from cb to vss
SHUNT = 30.0
shunt_x = []
for index in range(3):
    pcell("rhigh", x, ROW_A, w="1u", l="%gu" % SHUNT)
    shunt_x.append(x)
    x += 2.5
rect("Metal1", shunt_x[0] + 0.02, ROW_A + SHUNT + 0.15, shunt_x[1] + 0.98, ROW_A + SHUNT + 0.41)
rect("Metal1", shunt_x[1] + 0.02, ROW_A - 0.41, shunt_x[2] + 0.98, ROW_A - 0.15)
end_column("cb", UPPER, shunt_x[0], shunt_x[0] + 1.0, ROW_A - HEAD, -1)
end_column("vss", UPPER, shunt_x[2], shunt_x[2] + 1.0, ROW_A + SHUNT + HEAD, 1)

# chain strips, dummies and links
for index, (length, _) in enumerate(strips):
    left, base, _ = strip_place(index)
    pcell("rppd", left, base, w="1u", l="%gu" % length)
# dummies at the row ends, both heads tied to a substrate tap on the outer side
for left, base, outward in [(LADDER_LEFT - PITCH - 2 * SHIFT, ROW_A, -1),
                            (LADDER_LEFT + PITCH * ROW_A_COUNT, ROW_A, 1),
                            (LADDER_LEFT - 2 * SHIFT, ROW_B, -1),
                            (LADDER_LEFT + PITCH * ROW_A_COUNT, ROW_B, 1)]:
    pcell("rppd", left, base, w="1u", l="%gu" % UNIT)
    tap_left = left - 2.0 if outward < 0 else left + 2.0
    for y in (base - HEAD, base + UNIT + HEAD):
        pcell("ptap1", tap_left, y - 0.5, w="1u", l="1u")
        rect("Metal1", min(left, tap_left) + 0.02, y - 0.15, max(left, tap_left) + 0.98, y + 0.15)
    rect("Metal1", tap_left - 0.5, base - HEAD - 0.5, tap_left + 1.5, base + UNIT + HEAD + 0.5)
    grid, near = (UPPER, base - HEAD) if base == ROW_A else (LOWER, base + UNIT + HEAD)
    column("vss", grid.take(tap_left - 0.3), near, "Metal1")


def head_y(index, end):
    length, _ = strips[index]
    _, base, _ = strip_place(index)
    return base - HEAD if end == "bottom" else base + length + HEAD


def link_end(index):
    """End of strip index that joins strip index + 1."""
    if index < ROW_A_COUNT - 1:
        return "bottom" if index % 2 == 0 else "top"
    return "bottom" if (index - ROW_A_COUNT) % 2 == 0 else "top"


for index in range(len(strips) - 1):
    if index == ROW_A_COUNT - 1:
        continue
    end = link_end(index)
    a, _, _ = strip_place(index)
    b, _, _ = strip_place(index + 1)
    y = head_y(index, end)
    rect("Metal1", min(a, b) + 0.02, y - 0.15, max(a, b) + 0.98, y + 0.15)

# row A to row B at the right end
last_a = ROW_A_COUNT - 1
left, _, _ = strip_place(last_a)
cross_x = end_column(None, UPPER, left, left + 1.0, head_y(last_a, "bottom"), -1)
far = head_y(last_a + 1, "top") + 0.6
rect("Metal1", left + 0.02, head_y(last_a + 1, "top"), left + 0.98, far)
rect("Metal1", min(left + 0.02, cross_x - 0.145), far - 0.15, max(left + 0.98, cross_x + 0.145), far + 0.15)
via(cross_x, far, "Metal1", "Metal3")
rect("Metal2", cross_x - 0.31, far - 0.12, cross_x + 0.31, far + 0.12)
rect("Metal3", cross_x - 0.1, far, cross_x + 0.1, head_y(last_a, "bottom") - 0.6)

# taps to the bus
end_column("top", UPPER, strip_place(0)[0], strip_place(0)[0] + 1.0, head_y(0, "top"), 1)
last = len(strips) - 1
end_column("cb", LOWER, strip_place(last)[0], strip_place(last)[0] + 1.0, head_y(last, "top"), 1)
for index, (_, net) in enumerate(strips):
    if net is None:
        continue
    left, _, row = strip_place(index)
    end = link_end(index)
    neighbour, _, _ = strip_place(index + 1)
    grid = UPPER if row == "A" else LOWER
    y = head_y(index, end)
    span = (min(left, neighbour), max(left, neighbour) + 1.0)
    column_x = grid.take(span[0] + 0.165)
    if column_x + 0.165 > span[1]:
        raise SystemExit("no free column for tap %s" % net)
    column(net, column_x, y, "Metal1")

# Ladder switches beyond the rows, with vss rails above and below for the
# substrate ties of their 30 um fingers
SWITCH_ROW = {"y": BUS_BOTTOM - 33.5, "mirror": False, "grid": LOWER}
x = LADDER_LEFT + PITCH * (ROW_A_COUNT + 1) + 6.0
switch_start = x
x = tie(SWITCH_ROW, x, "vss") + GAP
SWITCHES = [("t", "ugate4", "u3"), ("u3", "ugate3", "u2"), ("u2", "ugate2", "u1"),
            ("u1", "ugate1", "u0"), ("u0", "ugate0", "u0x"), ("vl", "lgate0", "l1"),
            ("l1", "lgate1", "l2"), ("l2", "lgate2", "l3"), ("l3", "lgate3", "l4"),
            ("l4", "lgate4", "bot"), ("rx", "bgate", "bm")]
for drain, gate, source in SWITCHES:
    x = mos(SWITCH_ROW, x, "nmos", 60, 0.13, 2, drain, gate, source, rail_source=False) + GAP
x = tie(SWITCH_ROW, x, "vss")
switch_end = x + 0.5
rail(SWITCH_ROW, switch_start, switch_end, "ptap1")
upper_rail = {"y": SWITCH_ROW["y"] + 33.0, "mirror": False, "grid": LOWER}
rail(upper_rail, switch_start, switch_end, "ptap1")
rect("Metal1", switch_start, SWITCH_ROW["y"] + RAIL[0], switch_start + 0.5, SWITCH_ROW["y"] + 32.0)
rect("Metal1", switch_end - 0.5, SWITCH_ROW["y"] + RAIL[0], switch_end, SWITCH_ROW["y"] + 32.0)

# MIM capacitors
# Bottom plate on Metal5 reaches its track by a via stack under the plate,
# and the top plate by a TopMetal1 strap to a stack beside it.
# g is Cfb's top plate, away from the substrate.
CAPS = [("vh", "vss", 31.5), ("vl", "vss", 31.5), ("g", "rfin", 37.0)]
x = 10.0
centre = (BUS_BOTTOM + BUS_TOP) / 2
for top_net, bottom_net, size in CAPS:
    y = centre - size / 2
    pcell("cmim", x, y, w="%gu" % size, l="%gu" % size)
    via(x + size / 2, track_y(bottom_net), "Metal2", "Metal5", 3, 1)
    low, high = reach.get(bottom_net, (x + size / 2, x + size / 2))
    reach[bottom_net] = (min(low, x + size / 2), max(high, x + size / 2))
    stack_x = x + size + 1.6
    via(stack_x, track_y(top_net), "Metal2", "TopMetal1", 3, 1)
    rect("TopMetal1", x + size - 1.0, track_y(top_net) - 0.82, stack_x + 0.82, track_y(top_net) + 0.82)
    low, high = reach.get(top_net, (stack_x, stack_x))
    reach[top_net] = (min(low, stack_x), max(high, stack_x))
    x += size + 6.0

# Tracks and port labels
for net, (y, width) in TRACK.items():
    if net not in reach:
        raise SystemExit("net %s has no pin" % net)
    low, high = reach[net]
    rect("Metal2", low - 0.4, y - width / 2, high + 0.4, y + width / 2)
    if net in PORTS:
        top.shapes(LAYER["Metal2.text"]).insert(pya.Text(net, um(low), um(y)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f x %.1f um" % (OUT, top.bbox().width() / 1000, top.bbox().height() / 1000))
