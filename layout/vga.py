import math
import os

import pya

OUT = os.environ.get("GDS_OUT", "build/gds/vga.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga")
kit = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def device(name, **params):
    return layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(name), params))


def place(cell, x, y, into=None, mirror=False, flip=False):
    """mirror turns the cell about its y axis, flip about its x axis."""
    turn = pya.DTrans.M90 if mirror else pya.DTrans.M0 if flip else pya.DTrans.R0
    trans = pya.DTrans(turn, pya.DVector(x, y))
    (into or top).insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(layer, x1, y1, x2, y2, into=None):
    (into or top).shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


VIAS = {}


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(bottom, upper, x, y, into=None, columns=1, rows=1):
    key = (bottom, upper, columns, rows)
    if key not in VIAS:
        VIAS[key] = device("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    place(VIAS[key], x, y, into)
    # the stack's inner pads alone are under the minimum metal area
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, into)


def contact(x, y, into=None):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, into)
    rect("Metal1", x - 0.17, y - 0.15, x + 0.17, y + 0.15, into)


def port(name, layer, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def strips(cell, height):
    """Centres of the source and drain strips of a kit MOS, left to right."""
    found = set()
    for shape in cell.shapes(LAYER["Metal1"]).each():
        box = shape.dbbox()
        if abs(box.height() - height) < 1e-3:
            found.add(round(box.center().x, 3))
    return sorted(found)


def fingers(cell):
    return sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(LAYER["GatPoly"]).each()})


# DEVICE TABLE
# Sizes as the schematic gives them, in um; the split counts set the array shapes below.
SPLIT = 6                           # npn13G2 Nx=1 per output transistor
SPLIT_ROWS = 1
EMITTER_R = (2.0, 22.0)             # rsil w, l under each split device
EMITTER_BYPASS = 15.0               # cmim side from each emitter to vss, or None
SWITCH = (400.0, 40)                # emitter switch w, fingers
KEEP_ALIVE = (0.15, 8.0)            # sink on the switched emitters, w, l, or None
BASE_R = (3.0, 4.5)                 # rppd w, l from the line
COUPLING = 20.0                     # cmim side
REFERENCE_SPLIT = 1
REFERENCE_R = (2.0, 22.0)
# The idac devices sit last, next to the reference and the columns, to keep idac short.
LOOP_RESISTORS = [
    (0.6, 4.5, "line", "refb"), (1.0, 120.0, "line", "vss"), (1.0, 28.0, "line", "lpx"),
    (1.0, 12.5, "idac", "mil"), (0.5, 15.0, "idac", "rep"), (0.5, 75.0, "sbx", "sbm"), (0.5, 75.0, "sbm", "idac"),
]
LOOP_CAPACITORS = [(10.0, "line", "refb"), (10.0, "line", "vss"), (3.0, "end", "vss"), (3.0, "enf", "vss"), (36.0, "line", "mil")]

# name, w, l, fingers, drain, gate, source; the loop devices come last, nearest the net columns
PMOS = [
    ("MEP1", 1.0, 0.13, 1, "enb", "en", "vdd"),
    ("MEP2", 1.2, 1.0, 1, "end", "enb", "vdd"),
    ("MEP3", 0.3, 1.0, 1, "enf", "en", "vdd"),
    ("MIP1", 1.0, 0.13, 1, "stbyb", "stby", "vdd"),
    ("MIP2", 1.0, 0.13, 1, "signb", "sign", "vdd"),
    ("MNPA0", 3.0, 0.13, 1, "cuta", "en", "vdd"),
    ("MNPA1", 3.0, 0.13, 1, "cuta", "stbyb", "vdd"),
    ("MNPA2", 3.0, 0.13, 1, "cuta", "signb", "vdd"),
    ("MDPA", 48.0, 0.13, 12, "ga", "cuta", "vdd"),
    ("MNPB0", 3.0, 0.13, 1, "cutb", "en", "vdd"),
    ("MNPB1", 3.0, 0.13, 1, "cutb", "stbyb", "vdd"),
    ("MNPB2", 3.0, 0.13, 1, "cutb", "sign", "vdd"),
    ("MDPB", 48.0, 0.13, 12, "gb", "cutb", "vdd"),
    ("MHD", 2.5, 1.0, 1, "ibf", "ibf", "vdd"),
    ("MHS", 4.5, 1.0, 1, "hold", "ibf", "vdd"),
    ("MHF", 2.0, 0.13, 1, "vss", "enf", "hold"),
    ("MHE", 2.0, 0.13, 1, "idac", "end", "hold"),
    ("MSX", 1.0, 0.13, 1, "sbx", "stbyb", "vdd"),
    ("MSP", 32.0, 0.13, 8, "ps", "stby", "vdd"),
    ("MYRa", 1.5, 0.13, 1, "rep", "drive", "vdd"),
    ("MYRb", 7.5, 0.13, 5, "rep", "drive", "ps"),
    ("MYa", 1.5, 0.13, 1, "drive", "drive", "vdd"),
    ("MYb", 7.5, 0.13, 5, "drive", "drive", "ps"),
    ("MPa", 3.0, 0.13, 2, "line", "drive", "vdd"),
    ("MPb", 15.0, 0.13, 10, "line", "drive", "ps"),
]
NMOS = [
    ("MEN1", 0.5, 0.13, 1, "enb", "en", "vss"),
    ("MEN2", 1.0, 0.13, 1, "end", "enb", "vss"),
    ("MEN3", 1.0, 0.13, 1, "enf", "en", "vss"),
    ("MIN1", 0.5, 0.13, 1, "stbyb", "stby", "vss"),
    ("MIN2", 0.5, 0.13, 1, "signb", "sign", "vss"),
    ("MNNA0", 4.5, 0.13, 1, "cuta", "en", "na1"),
    ("MNNA1", 4.5, 0.13, 1, "na1", "stbyb", "na2"),
    ("MNNA2", 4.5, 0.13, 1, "na2", "signb", "vss"),
    ("MDNA", 24.0, 0.13, 6, "ga", "cuta", "vss"),
    ("MNNB0", 4.5, 0.13, 1, "cutb", "en", "nb1"),
    ("MNNB1", 4.5, 0.13, 1, "nb1", "stbyb", "nb2"),
    ("MNNB2", 4.5, 0.13, 1, "nb2", "sign", "vss"),
    ("MDNB", 24.0, 0.13, 6, "gb", "cutb", "vss"),
    ("MSR", 80.0, 0.13, 8, "refs", "vdd", "vss"),
    ("MPX", 4.0, 0.13, 2, "lpx", "stbyb", "vss"),
    ("MSN", 8.0, 0.13, 4, "ns", "stbyb", "vss"),
    ("MRPa", 0.875, 1.0, 1, "rep", "rep", "vss"),
    ("MRPb", 4.375, 1.0, 5, "rep", "rep", "ns"),
    ("MCL", 0.15, 1.5, 1, "vdd", "drive", "idac"),
    ("MNa", 0.875, 1.0, 1, "drive", "idac", "vss"),
    ("MNb", 4.375, 1.0, 5, "drive", "idac", "ns"),
]


# SIGN HALF
# One weighting half: coupling capacitor, base resistor, the split npn13G2 with their own rsil
# emitter resistors and bypass capacitors, the emitter switch and its keep-alive sink. Drawn once and placed four
# times, mirrored on the B side, so the two output halves are images about the axis.
half = layout.create_cell("sign_half")

switch = device("nmos", w=f"{SWITCH[0]}u", l="0.13u", ng=str(SWITCH[1]))
emitter_resistor = device("rsil", w=f"{EMITTER_R[0]}u", l=f"{EMITTER_R[1]}u", b="0")
base_resistor = device("rppd", w=f"{BASE_R[0]}u", l=f"{BASE_R[1]}u", b="0")
coupling = device("cmim", w=f"{COUPLING}u", l=f"{COUPLING}u")
npn = device("npn13G2", Nx=1)

# Each npn column serves one group of SPLIT_ROWS resistors, so its emitters drop straight down
# or jog by one resistor pitch.
COLUMNS = -(-SPLIT // SPLIT_ROWS)
RESISTOR_PITCH = max(EMITTER_R[0] + 1.0, 9.0 / SPLIT_ROWS)
GROUP_PITCH = SPLIT_ROWS * RESISTOR_PITCH
VSS_BUS_Y = -1.6
GATE_PIN_Y = -3.2
FINGER_W = SWITCH[0] / SWITCH[1]
SUM_Y = FINGER_W + 2.2              # emitter sum bar under the resistors
SUM_RIGHT = (SPLIT - 1) * RESISTOR_PITCH + EMITTER_R[0] - 0.02
RESISTOR_Y = SUM_Y + 0.2
RESISTOR_TOP_Y = RESISTOR_Y + EMITTER_R[1] + 0.2
BYPASS_Y = RESISTOR_TOP_Y + 2.0
BYPASS_GAP = 6.0                    # between the two capacitor rows, for the top-plate stacks
BYPASS_HEIGHT = 2.0 + 2 * EMITTER_BYPASS + BYPASS_GAP + 2.0 if EMITTER_BYPASS else 0.0
NPN_Y = [RESISTOR_TOP_Y + 5.4 + BYPASS_HEIGHT + 7.6 * row for row in range(SPLIT_ROWS)]
NPN_X = [GROUP_PITCH * column + (SPLIT_ROWS - 1) / 2 * RESISTOR_PITCH + EMITTER_R[0] / 2 for column in range(COLUMNS)]
COLLECTOR_X = math.ceil(2 * (max(SUM_RIGHT, NPN_X[-1] + 3.35) + 1.5)) / 2
BASE_X = -1.5
BASE_RESISTOR_Y = NPN_Y[-1] + 5.8
COUPLING_X, COUPLING_Y = 8.0, BASE_RESISTOR_Y + 1.0
LINE_X = BASE_R[0] / 2
HALF_TOP = COUPLING_Y + COUPLING + 0.6

# emitter switch, even strips to vss, odd strips up to the sum bar
place(switch, 0.0, 0.0, half)
switch_strips = strips(switch, FINGER_W)
switch_poly = fingers(switch)
switch_right = switch.dbbox().right
for index, centre in enumerate(switch_strips):
    if index % 2:
        rect("Metal1", centre - 0.08, FINGER_W, centre + 0.08, SUM_Y, half)
    else:
        rect("Metal1", centre - 0.08, 0.0, centre + 0.08, VSS_BUS_Y, half)
        via("Metal1", "Metal2", centre, VSS_BUS_Y, half)
GATE_CONTACTS = (switch_poly[0][0] - 1.0, switch_poly[-1][1] + 1.0)
rect("GatPoly", GATE_CONTACTS[0] - 0.4, -0.62, GATE_CONTACTS[1] + 0.4, -0.1, half)
for x in GATE_CONTACTS:
    contact(x, -0.36, half)
    via("Metal1", "Metal3", x, -0.36, half)
    rect("Metal3", x - 0.2, -0.36, x + 0.2, GATE_PIN_Y, half)
rect("Metal2", -0.8, VSS_BUS_Y - 0.3, COLLECTOR_X + 0.3, VSS_BUS_Y + 0.3, half)

# substrate taps under the vss strips
ptap = device("ptap1", w="1u", l="1u")
TAP_Y = -3.0
for index in (4, 2 * (SWITCH[1] // 4), SWITCH[1] - 4):
    centre = switch_strips[index]
    place(ptap, centre - 0.5, TAP_Y, half)
    rect("Metal1", centre - 0.08, TAP_Y + 0.5, centre + 0.08, VSS_BUS_Y, half)

# keep-alive sink, its gate riser between two npn columns, clear of the emitter pads
VDD_RISERS = [COLLECTOR_X]
if KEEP_ALIVE:
    keep = device("nmos", w=f"{KEEP_ALIVE[0]}u", l=f"{KEEP_ALIVE[1]}u", ng="1")
    keep_poly = fingers(keep)[0]
    keep_strips = strips(keep, 0.26)
    keep_offset = (keep_poly[0] + keep_poly[1]) / 2
    gaps = [(left + right) / 2 for left, right in zip(NPN_X, NPN_X[1:])]
    KEEP_GATE_X = min(gap for gap in gaps if gap - keep_offset >= switch_right + 1.4)
    KEEP_X, KEEP_Y = KEEP_GATE_X - keep_offset, 4.0
    place(keep, KEEP_X, KEEP_Y, half)
    keep_source, keep_drain = (KEEP_X + strip for strip in keep_strips)
    rect("Metal1", keep_source - 0.08, KEEP_Y + 0.02, keep_source + 0.08, SUM_Y, half)
    rect("Metal1", keep_drain - 0.08, KEEP_Y + 0.02, keep_drain + 0.08, VSS_BUS_Y, half)
    via("Metal1", "Metal2", keep_drain, VSS_BUS_Y, half)
    place(ptap, keep_drain - 0.5, TAP_Y, half)
    rect("Metal1", keep_drain - 0.08, TAP_Y + 0.5, keep_drain + 0.08, VSS_BUS_Y, half)
    rect("GatPoly", KEEP_GATE_X - 0.2, KEEP_Y + 0.3, KEEP_GATE_X + 0.2, KEEP_Y + 1.1, half)
    contact(KEEP_GATE_X, KEEP_Y + 0.85, half)
    via("Metal1", "Metal2", KEEP_GATE_X, KEEP_Y + 0.85, half)
    rect("Metal2", KEEP_GATE_X - 0.2, KEEP_Y + 0.85, KEEP_GATE_X + 0.2, HALF_TOP, half)
    VDD_RISERS.append(KEEP_GATE_X)

# emitter resistors on one sum bar
rect("Metal1", 0.02, SUM_Y - 0.13, SUM_RIGHT, SUM_Y + 0.13, half)
for index in range(SPLIT):
    place(emitter_resistor, RESISTOR_PITCH * index, RESISTOR_Y, half)

# emitter bypass capacitors in two rows, each column over a pair of emitter drops: the lower
# capacitor takes the left drop and the upper one the right, both through a stack in the gap
# between the rows; the bottom plates are joined on Metal5 and go down to the vss bus on Metal4
if EMITTER_BYPASS:
    assert SPLIT_ROWS == 1 and EMITTER_BYPASS <= 2 * RESISTOR_PITCH - 3.0
    bypass = device("cmim", w=f"{EMITTER_BYPASS}u", l=f"{EMITTER_BYPASS}u")
    side = EMITTER_BYPASS
    rows_y = (BYPASS_Y, BYPASS_Y + side + BYPASS_GAP)
    stack_y = BYPASS_Y + side + BYPASS_GAP / 2
    plates = []
    for index in range(SPLIT):
        column, upper = divmod(index, 2)
        drop_x = NPN_X[index]
        left = NPN_X[2 * column] - 0.5
        y = rows_y[upper]
        place(bypass, left, y, half)
        plates.append((left - 0.6, left + side + 0.6))
        if upper:
            rect("TopMetal1", drop_x - 1.0, stack_y - 1.0, drop_x + 1.0, y + 1.0, half)
        else:
            rect("TopMetal1", drop_x - 1.0, y + side - 1.0, drop_x + 1.0, stack_y + 1.0, half)
        via("Metal3", "TopMetal1", drop_x, stack_y, half)
        if upper or index == SPLIT - 1:
            middle = left + side / 2
            rect("Metal5", middle - 1.0, rows_y[0] + side, middle + 1.0, rows_y[-1], half)
    joins = sorted(set(plates))
    for (_, right), (next_left, _) in zip(joins, joins[1:]):
        rect("Metal5", right - 0.1, BYPASS_Y + 4.0, next_left + 0.1, BYPASS_Y + side - 4.0, half)
    riser_x = (joins[0][1] + joins[1][0]) / 2
    via("Metal2", "Metal4", riser_x, VSS_BUS_Y, half)
    rect("Metal4", riser_x - 0.3, VSS_BUS_Y, riser_x + 0.3, BYPASS_Y + side / 2, half)
    via("Metal4", "Metal5", riser_x, BYPASS_Y + side / 2, half)

# npn array, emitters down to their own resistors: rows below the middle jog left on Metal3,
# rows above it jog right on Metal3, and a middle row drops straight on Metal4 past the jogs
# under it (a single row drops straight on Metal3)
for row, y in enumerate(NPN_Y):
    row_x = [x for column, x in enumerate(NPN_X) if SPLIT_ROWS * column + row < SPLIT]
    for column, x in enumerate(row_x):
        place(npn, x, y, half)
        target = RESISTOR_PITCH * (SPLIT_ROWS * column + row) + EMITTER_R[0] / 2
        metal = "Metal4" if abs(target - x) < 1e-6 and row > 0 else "Metal3"
        via("Metal2", metal, x, y, half)
        rect(metal, x, y - 0.2, target, y + 0.2, half)
        rect(metal, target - 0.2, y + 0.2, target + 0.2, RESISTOR_TOP_Y, half)
        via("Metal1", metal, target, RESISTOR_TOP_Y, half)
    rect("Metal1", row_x[0] - 0.9, y + 1.01, COLLECTOR_X + 0.15, y + 1.25, half)
    via("Metal1", "Metal2", COLLECTOR_X, y + 1.13, half)
    rect("Metal1", BASE_X - 0.15, y - 1.26, row_x[-1] + 0.95, y - 1.02, half)
    via("Metal1", "Metal2", BASE_X, y - 1.14, half)
rect("Metal2", COLLECTOR_X - 0.3, NPN_Y[0] + 0.8, COLLECTOR_X + 0.3, HALF_TOP, half)

# base resistor from the line, coupling capacitor from the input
BOTTOM_PLATE_Y = COUPLING_Y + min(8.0, COUPLING / 2)
place(base_resistor, 0.0, BASE_RESISTOR_Y, half)
rect("Metal1", BASE_X - 0.15, BASE_RESISTOR_Y - 0.43, BASE_R[0] - 0.02, BASE_RESISTOR_Y - 0.13, half)
via("Metal1", "Metal2", BASE_X, BASE_RESISTOR_Y - 0.28, half)
rect("Metal2", BASE_X - 0.3, NPN_Y[0] - 1.5, BASE_X + 0.3, BOTTOM_PLATE_Y + 0.5, half)
via("Metal1", "Metal3", LINE_X, BASE_RESISTOR_Y + BASE_R[1] + 0.28, half)
rect("Metal3", LINE_X - 0.3, BASE_RESISTOR_Y + BASE_R[1] + 0.28, LINE_X + 0.3, HALF_TOP, half)
place(coupling, COUPLING_X, COUPLING_Y, half)
rect("Metal5", BASE_X - 0.5, BOTTOM_PLATE_Y - 0.5, COUPLING_X, BOTTOM_PLATE_Y + 0.5, half)
via("Metal2", "Metal5", BASE_X, BOTTOM_PLATE_Y, half, 2, 2)

# TOP LEVEL
# An, Ap | axis | Bn, Bp: the output halves Ap and Bn are images about the axis, so both
# reach out over the same length.
EDGE = 2.5                          # left edge of a half's drawing from its origin
HALF_W = COLLECTOR_X + 3.0
AXIS = 2 * (HALF_W + 1.5) + 2.5
HALVES = [
    ("An", EDGE, False, "vdd", "inn", "ga"),
    ("Ap", EDGE + HALF_W + 1.5, False, "out", "inp", "ga"),
    ("Bn", 2 * AXIS - EDGE - HALF_W - 1.5, True, "out", "inn", "gb"),
    ("Bp", 2 * AXIS - EDGE, True, "vdd", "inp", "gb"),
]
OUT_Y = HALF_TOP + 1.6
VDD_Y = HALF_TOP + 3.6
LINE_Y = HALF_TOP + 5.6
INP_Y = HALF_TOP + 10.0
INN_Y = HALF_TOP + 15.0
GATE_BUS_Y = GATE_PIN_Y - 0.3
RIGHT = 2 * AXIS


def local(origin, mirror, x):
    return origin - x if mirror else origin + x


gate_span = {}
for name, origin, mirror, collector, source, gate in HALVES:
    place(half, origin, 0.0, mirror=mirror)
    collector_x = local(origin, mirror, COLLECTOR_X)
    bus_y = OUT_Y if collector == "out" else VDD_Y
    rect("Metal2", collector_x - 0.3, HALF_TOP, collector_x + 0.3, bus_y + 0.4)
    for riser_x in VDD_RISERS[1:]:
        keep_x = local(origin, mirror, riser_x)
        rect("Metal2", keep_x - 0.2, HALF_TOP, keep_x + 0.2, VDD_Y + 0.4)
    line_x = local(origin, mirror, LINE_X)
    rect("Metal3", line_x - 0.3, HALF_TOP, line_x + 0.3, LINE_Y + 0.3)

    # the first split device's emitter keeps the schematic's name for the operating-point probes
    emitter_x = local(origin, mirror, EMITTER_R[0] / 2)
    top.shapes(layout.layer(LAYERS["Metal3"][0], 25)).insert(
        pya.DText("e" + name.lower(), emitter_x, (NPN_Y[0] + RESISTOR_TOP_Y) / 2))

    # input straps from the capacitor top plates
    strap_x = local(origin, mirror, COUPLING_X + COUPLING / 2)
    if source == "inp":
        rect("TopMetal1", strap_x - 1.5, COUPLING_Y + COUPLING - 2.0, strap_x + 1.5, INP_Y + 1.5)
    else:
        rect("TopMetal1", strap_x - 1.5, COUPLING_Y + COUPLING - 2.0, strap_x + 1.5, INP_Y - 3.5)
        via("TopMetal1", "TopMetal2", strap_x, INP_Y - 5.0)
        rect("TopMetal2", strap_x - 1.5, INP_Y - 6.0, strap_x + 1.5, INN_Y + 1.5)

    for x in GATE_CONTACTS:
        gate_x = local(origin, mirror, x)
        low, high = gate_span.get(gate, (gate_x, gate_x))
        gate_span[gate] = (min(low, gate_x), max(high, gate_x))

left_collector = local(HALVES[1][1], False, COLLECTOR_X)
right_collector = local(HALVES[2][1], True, COLLECTOR_X)
rect("Metal2", left_collector - 0.3, OUT_Y - 0.4, right_collector + 0.3, OUT_Y + 0.4)
rect("Metal2", local(EDGE, False, min(VDD_RISERS)) - 0.3, VDD_Y - 0.4, local(HALVES[3][1], True, COLLECTOR_X) + 0.3, VDD_Y + 0.4)
rect("Metal3", local(EDGE, False, LINE_X) - 0.3, LINE_Y - 0.3, local(HALVES[3][1], True, LINE_X) + 0.3, LINE_Y + 0.3)
rect("TopMetal1", local(HALVES[1][1], False, COUPLING_X + COUPLING / 2 - 1.5), INP_Y - 1.5, local(HALVES[3][1], True, COUPLING_X + COUPLING / 2 - 1.5), INP_Y + 1.5)
rect("TopMetal2", local(EDGE, False, COUPLING_X + COUPLING / 2 - 1.5), INN_Y - 1.5, local(HALVES[2][1], True, COUPLING_X + COUPLING / 2 - 1.5), INN_Y + 1.5)
rect("Metal2", 0.0, VSS_BUS_Y - 0.3, RIGHT, VSS_BUS_Y + 0.3)
for gate, (low, high) in gate_span.items():
    rect("Metal3", low - 0.2, GATE_BUS_Y - 0.3, high + 0.2, GATE_BUS_Y + 0.3)

# CONTROL ROWS
# PMOS above and NMOS below a channel of gate tracks. Every net has one Metal2 track in each
# group that uses it and one Metal3 column at the right, where the groups meet.
TRACK = 0.8
CONTROL_TOP = -7.0
CONTROL_X = 2 * AXIS + 6.0           # right of the halves


def ordered(nets):
    return list(dict.fromkeys(nets))


PMOS_NETS = ordered(net for row in PMOS for net in (row[4], row[6]))
GATE_NETS = ordered(row[5] for row in PMOS + NMOS)
NMOS_NETS = ordered(net for row in NMOS for net in (row[4], row[6]))
# Loop and hold-delay nets keep a wide gap to their neighbours. Coupling on drive and idac
# lowers the loop's second pole, and enf falling pulled end below VSS and stretched the hold.
QUIET = {"drive": 1.2, "idac": 1.2, "end": 1.2, "enf": 1.2}


def stack(nets, top):
    """Track heights from top down, and the height below the last track."""
    heights = {}
    for net in nets:
        top -= QUIET.get(net, 0.0)
        heights[net] = top
        top -= TRACK + QUIET.get(net, 0.0)
    return heights, top


PMOS_TRACK_Y, PMOS_TRACKS_END = stack(PMOS_NETS, CONTROL_TOP)
PMOS_FINGER = max(row[1] / row[3] for row in PMOS)
NMOS_FINGER = max(row[1] / row[3] for row in NMOS)
PMOS_Y = PMOS_TRACKS_END - PMOS_FINGER - 0.5       # PMOS activ bottom
GATE_TRACK_Y, GATE_TRACKS_END = stack(GATE_NETS, PMOS_Y - 1.4)
NMOS_TOP = GATE_TRACKS_END - 1.0    # NMOS activ top
NMOS_TRACK_Y, CONTROL_BOTTOM = stack(NMOS_NETS, NMOS_TOP - NMOS_FINGER - 1.0)

reach = {}                          # net: [lowest y, highest y, leftmost x] of its tracks


def touch(net, x, y):
    low, high, left = reach.get(net, (y, y, x))
    reach[net] = (min(low, y), max(high, y), min(left, x))


PMOS_GATES = []


def mos(kind, width, length, count, x, nets, lower):
    cell = device(kind, w=f"{width}u", l=f"{length}u", ng=str(count))
    metal1 = [shape.dbbox() for shape in cell.shapes(LAYER["Metal1"]).each()]
    centres = sorted({round(box.center().x, 3) for box in metal1})
    strip_top = max(box.top for box in metal1)
    poly = fingers(cell)

    def y_of(local):
        return NMOS_TOP - local if lower else PMOS_Y + local

    # an NMOS gate riser must not meet a PMOS one in the gate channel
    offset = (poly[0][0] + poly[-1][1]) / 2
    for step in range(10):
        if not lower or all(abs(x + offset - other) >= 0.7 for other in PMOS_GATES):
            break
        x += 0.2
    if not lower:
        PMOS_GATES.append(x + offset)

    place(cell, x, NMOS_TOP if lower else PMOS_Y, flip=lower)
    drain, gate, source = nets
    tracks = NMOS_TRACK_Y if lower else PMOS_TRACK_Y
    for index, centre in enumerate(centres):
        net = source if index % 2 == 0 else drain
        rect("Metal1", x + centre - 0.08, y_of(strip_top - 0.1), x + centre + 0.08, tracks[net])
        via("Metal1", "Metal2", x + centre, tracks[net])
        touch(net, x + centre, tracks[net])
    middle = x + (poly[0][0] + poly[-1][1]) / 2
    rect("GatPoly", min(x + poly[0][0], middle - 0.15), y_of(-0.1), max(x + poly[-1][1], middle + 0.15), y_of(-0.62))
    contact(middle, y_of(-0.46))
    rect("Metal1", middle - 0.08, y_of(-0.46), middle + 0.08, GATE_TRACK_Y[gate])
    via("Metal1", "Metal2", middle, GATE_TRACK_Y[gate])
    touch(gate, middle, GATE_TRACK_Y[gate])
    return x + centres[-1] + 0.23


# taps within 20 um of every device, as latch-up asks
ntap = device("ntap1", w="1u", l="1u")
ptap = device("ptap1", w="1u", l="1u")
TAP_EVERY = 16.0


def tap(lower, tap_x):
    if lower:
        place(ptap, tap_x, NMOS_TOP - 1.0)
        rect("Metal1", tap_x + 0.3, NMOS_TOP - 0.5, tap_x + 0.7, NMOS_TRACK_Y["vss"])
        via("Metal1", "Metal2", tap_x + 0.5, NMOS_TRACK_Y["vss"])
        touch("vss", tap_x + 0.5, NMOS_TRACK_Y["vss"])
    else:
        tap_y = PMOS_Y + PMOS_FINGER / 2 - 0.75
        place(ntap, tap_x, tap_y)
        rect("Metal1", tap_x + 0.3, tap_y + 0.5, tap_x + 0.7, PMOS_TRACK_Y["vdd"])
        via("Metal1", "Metal2", tap_x + 0.5, PMOS_TRACK_Y["vdd"])
        touch("vdd", tap_x + 0.5, PMOS_TRACK_Y["vdd"])
    return tap_x + 1.0 + 1.2


right = {}
for lower, devices in ((False, PMOS), (True, NMOS)):
    x = tap(lower, CONTROL_X)
    last_tap = x
    for name, width, length, count, drain, gate, source in devices:
        if x - last_tap > TAP_EVERY:
            x = tap(lower, x)
            last_tap = x
        x = mos("nmos" if lower else "pmos", width, length, count, x, (drain, gate, source), lower) + 1.2
    right[lower] = tap(lower, x)
rect("NWell", CONTROL_X - 0.24, PMOS_Y - 0.31, right[False] - 1.2 + 0.24, PMOS_Y + PMOS_FINGER + 0.31)

# REFERENCE
# The reference npn13G2 with its emitter resistor over the always-on switch, the line's loop
# network and the enable delay capacitors, under a group of their own tracks.
REFERENCE_NETS = ["idac", "refb", "refs", "line", "mil", "rep", "lpx", "sbx", "sbm", "vss", "end", "enf"]
REFERENCE_TRACK_Y, REFERENCE_TRACKS_END = stack(REFERENCE_NETS, CONTROL_BOTTOM - 1.5)
REFERENCE_TOP = REFERENCE_TRACKS_END - 1.0


def riser(net, x, y):
    """Metal1 from a terminal up to the net's track."""
    rect("Metal1", x - 0.15, y, x + 0.15, REFERENCE_TRACK_Y[net])
    via("Metal1", "Metal2", x, REFERENCE_TRACK_Y[net])
    touch(net, x, REFERENCE_TRACK_Y[net])


x = CONTROL_X + 3.0
# capacitors: top plate on TopMetal1 at the left, bottom plate on Metal5 at the right
for size, upper, lower_net in LOOP_CAPACITORS:
    cap = device("cmim", w=f"{size}u", l=f"{size}u")
    y = REFERENCE_TOP - 3.0 - size
    place(cap, x, y)
    rect("TopMetal1", x + 0.55, y + size - 2.2, x + 2.55, REFERENCE_TOP - 0.5)
    via("Metal1", "TopMetal1", x + 1.55, REFERENCE_TOP - 1.5, columns=2, rows=2)
    riser(upper, x + 1.55, REFERENCE_TOP - 1.5)
    rect("Metal5", x + size - 0.4, y + size - 1.0, x + size + 1.6, REFERENCE_TOP - 0.5)
    via("Metal1", "Metal5", x + size + 0.6, REFERENCE_TOP - 1.5, columns=2, rows=2)
    riser(lower_net, x + size + 0.6, REFERENCE_TOP - 1.5)
    x += size + 4.0

# resistors: top terminal straight up, bottom terminal beside the body
for width, length, upper, lower_net in LOOP_RESISTORS:
    resistor = device("rppd", w=f"{width}u", l=f"{length}u", b="0")
    y = REFERENCE_TOP - length - 0.5
    place(resistor, x, y)
    riser(upper, x + width / 2, y + length + 0.28)
    rect("Metal1", x + 0.02, y - 0.43, x + width + 1.0, y - 0.13)
    riser(lower_net, x + width + 0.85, y - 0.43)
    x += width + 3.0

# replica npn13G2 with emitter resistors below
reference_x = x + 3.0
reference_npn_y = REFERENCE_TOP - 4.0
resistor_top = reference_npn_y - 5.0
reference_resistor = device("rsil", w=f"{REFERENCE_R[0]}u", l=f"{REFERENCE_R[1]}u", b="0")
for index in range(REFERENCE_SPLIT):
    x = reference_x + 9.0 * index
    place(npn, x, reference_npn_y)
    rect("Metal1", x - 0.9, reference_npn_y + 1.01, x + 0.9, reference_npn_y + 1.25)
    riser("idac", x, reference_npn_y + 1.13)
    rect("Metal1", x - 2.2, reference_npn_y - 1.26, x + 0.95, reference_npn_y - 1.02)
    riser("refb", x - 2.05, reference_npn_y - 1.26)
    via("Metal2", "Metal3", x, reference_npn_y)
    rect("Metal3", x - 0.2, reference_npn_y, x + 0.2, resistor_top)
    via("Metal1", "Metal3", x, resistor_top)
    place(reference_resistor, x - REFERENCE_R[0] / 2, resistor_top - REFERENCE_R[1] - 0.2)
sum_y = resistor_top - REFERENCE_R[1] - 0.4
rect("Metal1", reference_x - 3.5, sum_y - 0.13, reference_x + 9.0 * (REFERENCE_SPLIT - 1) + REFERENCE_R[0] / 2, sum_y + 0.13)
via("Metal1", "Metal3", reference_x - 3.5, sum_y)
rect("Metal3", reference_x - 3.7, sum_y, reference_x - 3.3, REFERENCE_TRACK_Y["refs"])
via("Metal2", "Metal3", reference_x - 3.5, REFERENCE_TRACK_Y["refs"])
touch("refs", reference_x - 3.5, REFERENCE_TRACK_Y["refs"])

x = reference_x + 9.0 * (REFERENCE_SPLIT - 1) + 3.0

# net columns
COLUMN_X0 = max(max(right.values()), x) + 3.0
COLUMN_X = {}
column_x = COLUMN_X0
for group in (PMOS_TRACK_Y, GATE_TRACK_Y, NMOS_TRACK_Y, REFERENCE_TRACK_Y):
    for net in group:
        if net not in COLUMN_X:
            gap = 2 * QUIET.get(net, 0.0)
            COLUMN_X[net] = column_x + gap
            column_x += 0.8 + 2 * gap
for group in (PMOS_TRACK_Y, GATE_TRACK_Y, NMOS_TRACK_Y, REFERENCE_TRACK_Y):
    for net, y in group.items():
        rect("Metal2", reach[net][2] - 0.2, y - 0.2, COLUMN_X[net] + 0.2, y + 0.2)
        via("Metal2", "Metal3", COLUMN_X[net], y)
for net, column in COLUMN_X.items():
    low, high, _ = reach[net]
    rect("Metal3", column - 0.2, low - 0.2, column + 0.2, high + 0.2)

# CONTROL TO HALVES
# Supplies and the line go up the columns to the halves' buses; the gate drives cross to the
# gate lines on Metal4, one level each, over the other's riser.
for net, y, metal in (("vdd", VDD_Y, "Metal2"), ("vss", VSS_BUS_Y, "Metal2"), ("line", LINE_Y, "Metal3")):
    column = COLUMN_X[net]
    rect("Metal3", column - 0.2, reach[net][1], column + 0.2, y)
    if metal == "Metal2":
        via("Metal2", "Metal3", column, y)
    rect(metal, RIGHT - HALF_W - 1.5, y - 0.3, column + 0.3, y + 0.3)
for net, y, target in (("ga", GATE_BUS_Y - 1.0, gate_span["ga"][1] - 1.0), ("gb", GATE_BUS_Y - 2.0, gate_span["gb"][1] - 1.0)):
    column = COLUMN_X[net]
    rect("Metal3", column - 0.2, reach[net][1], column + 0.2, y)
    via("Metal3", "Metal4", column, y)
    rect("Metal4", target - 0.2, y - 0.2, column + 0.2, y + 0.2)
    via("Metal3", "Metal4", target, y)
    rect("Metal3", target - 0.2, y, target + 0.2, GATE_BUS_Y)

# PORTS
port("out", "Metal2", AXIS - 1.0, OUT_Y - 0.4, AXIS + 1.0, OUT_Y + 0.4)
port("vdd", "Metal2", AXIS - 1.0, VDD_Y - 0.4, AXIS + 1.0, VDD_Y + 0.4)
port("vss", "Metal2", AXIS - 1.0, VSS_BUS_Y - 0.3, AXIS + 1.0, VSS_BUS_Y + 0.3)
port("inp", "TopMetal1", AXIS - 1.0, INP_Y - 1.5, AXIS + 1.0, INP_Y + 1.5)
port("inn", "TopMetal2", AXIS - 1.0, INN_Y - 1.5, AXIS + 1.0, INN_Y + 1.5)
for net in ("idac", "sign", "en", "ibf", "stby"):
    column = COLUMN_X[net]
    port(net, "Metal3", column - 0.2, reach[net][0] - 0.2, column + 0.2, reach[net][0] + 0.2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
