import os
import pya

OUT = os.environ.get("GDS_OUT", "build/gds/dac4.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac4")
kit = pya.Library.library_by_name("SG13_dev")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
WIRES = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}


def device(name, **params):
    return layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(name), params))


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


VIAS = {}


def via(bottom, top_layer, x, y):
    key = (bottom, top_layer)
    if key not in VIAS:
        VIAS[key] = device("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1)
    place(VIAS[key], x, y)


def contact(x, y):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.17, y - 0.15, x + 0.17, y + 0.15)


def port(name, metal, x1, y1, x2, y2):
    layer = layout.layer(*PINS[metal])
    rect(layer, x1, y1, x2, y2)
    top.shapes(layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def strips(cell, height):
    """Centres of the source and drain strips of a kit MOS, left to right."""
    found = []
    for shape in cell.shapes(layout.layer(8, 0)).each():
        box = shape.dbbox()
        if abs(box.height() - height) < 1e-3:
            found.append(round(box.center().x, 3))
    return sorted(set(found))


def fingers(cell):
    found = set()
    for shape in cell.shapes(POLY).each():
        box = shape.dbbox()
        found.add((round(box.left, 3), round(box.right, 3)))
    return sorted(found)


# DEVICE TABLE
UNIT_W, UNIT_L = 8.0, 1.0           # every mirror unit, reference and bits alike
REFERENCE_UNITS = 4                 # diode units on iunit
BIT_UNITS = [1, 2, 4, 8]
SWITCH_FINGERS = [1, 2, 4, 8]       # each steering pmos
SWITCH_W = 12.0                     # per finger
INVERTER_P_W, INVERTER_N_W = 1.0, 0.5


# UNIT MIRROR ARRAY
# Two rows, row B the point image of row A about the array centre, so every bit's units
# share one centroid. M is a reference unit, D a dummy, digits are bit numbers. Row A is
# symmetric about its own middle except for the centre group, which holds the units that
# cannot be split evenly; where a device has an odd count its image in row B is a dummy.
def spread(counts):
    """Interleave the items so that each is spread evenly along the sequence."""
    total = sum(counts.values())
    placed = {item: 0 for item in counts}
    sequence = []
    for position in range(total):
        item = max(counts, key=lambda k: (counts[k] * (position + 1) / total - placed[k], counts[k]))
        placed[item] += 1
        sequence.append(item)
    return "".join(sequence)


def unit_rows():
    totals = {"M": REFERENCE_UNITS}
    totals.update({str(bit): count for bit, count in enumerate(BIT_UNITS)})
    per_row = {item: total // 2 for item, total in totals.items()}
    left = spread({item: count // 2 for item, count in sorted(per_row.items(), reverse=True) if count // 2})
    centre = [item for item, count in per_row.items() if count % 2]
    extras = [item for item, total in totals.items() if total % 2]
    row_a = left + "".join(extras + centre) + left[::-1]
    row_b = list(row_a[::-1])
    for offset in range(len(extras)):
        index = len(left) + offset
        row_b[len(row_a) - 1 - index] = "D"
    return row_a, "".join(row_b)


ROW_A, ROW_B = unit_rows()
PITCH = 2.6
GATE_Y = -1.3                       # mirror line of the two rows
CONTACT_Y = -0.85                   # gate contacts of row A, mirrored for row B
BUS_Y = {"vdd": UNIT_W + 0.8}
for bit in range(4):
    BUS_Y[f"d{bit}"] = UNIT_W + 1.7 + 0.8 * bit
BUS_HALF = {"vdd": 0.3, "d0": 0.2, "d1": 0.2, "d2": 0.2, "d3": 0.2}
COLUMNS = len(ROW_A) + 2
MIDDLE = COLUMNS // 2


def column_x(column):
    """Columns are spread by one pitch at the centre, where the middle well taps sit."""
    return column * PITCH + (PITCH if column >= MIDDLE else 0.0)


unit = device("pmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng="1")
source_x, drain_x = strips(unit, UNIT_W)
unit_poly = fingers(unit)[0]
gate_x = (unit_poly[0] + unit_poly[1]) / 2


def row_y(y, lower):
    return 2 * GATE_Y - y if lower else y


dummy_columns = {False: {0, COLUMNS - 1}, True: {0, COLUMNS - 1}}
for lower, pattern in ((False, ROW_A), (True, ROW_B)):
    roles = "D" + pattern + "D"
    for column, role in enumerate(roles):
        x = column_x(column)
        place(unit, x, row_y(0.0, lower), mirror=lower)
        rect(POLY, x + unit_poly[0], row_y(-0.1, lower), x + unit_poly[1], row_y(CONTACT_Y - 0.25, lower))
        contact(x + gate_x, row_y(CONTACT_Y, lower))
        targets = {"D": ("vdd", "vdd"), "M": ("vdd", "gate")}.get(role, ("vdd", "d" + role))
        if role == "D":
            dummy_columns[lower].add(column)
            rect(METAL1, x + source_x - 0.08, row_y(0.0, lower), x + source_x + 0.08, row_y(CONTACT_Y, lower))
            rect(METAL1, x + source_x - 0.08, row_y(CONTACT_Y - 0.15, lower), x + gate_x, row_y(CONTACT_Y + 0.15, lower))
        for strip_x, net in zip((source_x, drain_x), targets):
            if net == "gate":
                rect(METAL1, x + strip_x - 0.08, row_y(0.0, lower), x + strip_x + 0.08, row_y(CONTACT_Y, lower))
                continue
            rect(METAL1, x + strip_x - 0.08, row_y(UNIT_W, lower), x + strip_x + 0.08, row_y(BUS_Y[net] + 0.105, lower))
            via("Metal1", "Metal2", x + strip_x, row_y(BUS_Y[net], lower))

ARRAY_RIGHT = column_x(COLUMNS - 1) + 1.68
TAP_MIDDLE = (column_x(MIDDLE - 1) + 1.68 + column_x(MIDDLE)) / 2 - 0.5
VDD_X = -4.0

# gate lines, one per row, broken at every dummy and joined between live columns
for lower in (False, True):
    y = row_y(CONTACT_Y, lower)
    start = None
    for column in range(COLUMNS + 1):
        live = column < COLUMNS and column not in dummy_columns[lower]
        if live and start is None:
            start = column
        if not live and start is not None:
            rect(METAL1, column_x(start) + 0.4, y - 0.15, column_x(column - 1) + 1.3, y + 0.15)
            start = None
for column in range(1, COLUMNS - 2):
    if not (dummy_columns[True] | dummy_columns[False]) & {column, column + 1}:
        x = column_x(column) + 2.0
        rect(METAL1, x, row_y(CONTACT_Y, False), x + 0.4, row_y(CONTACT_Y, True))

for lower in (False, True):
    for net, y in BUS_Y.items():
        left, right = (VDD_X - 0.3, ARRAY_RIGHT + 2.3) if net == "vdd" else (-0.3, ARRAY_RIGHT + 0.3)
        rect(METAL2, left, row_y(y - BUS_HALF[net], lower), right, row_y(y + BUS_HALF[net], lower))

# well taps at both ends of each row
for lower in (False, True):
    for x in (-2.2, TAP_MIDDLE, ARRAY_RIGHT + 1.0):
        place(device("ntap1", w="1u", l="1u"), x, row_y(1.5 if not lower else 2.5, lower))
        rect(METAL1, x + 0.3, row_y(2.4, lower), x + 0.7, row_y(BUS_Y["vdd"] + 0.105, lower))
        via("Metal1", "Metal2", x + 0.5, row_y(BUS_Y["vdd"], lower))
rect(NWELL, -2.2 - 0.31, row_y(UNIT_W + 0.31, True), ARRAY_RIGHT + 2.0 + 0.31, UNIT_W + 0.31)

# SWITCH PAIRS
# Each bit steers its slice to iout or to vss through two pmos in one well tied to the slice.
SWITCH_Y = row_y(BUS_Y["d3"], True) - 4.3 - SWITCH_W     # iout bus 1.8 um under the lowest slice bus
LOCAL_Y = SWITCH_Y + SWITCH_W + 0.8          # slice bus
VSS_Y = SWITCH_Y + SWITCH_W + 1.6
IOUT_Y = SWITCH_Y + SWITCH_W + 2.5
GATE_PAD_Y = SWITCH_Y - 0.46

bit_x = 0.0
switch_gates = {}
switch_right = 0.0
for bit in range(4):
    count = SWITCH_FINGERS[bit]
    switch = device("pmos", w=f"{SWITCH_W * count}u", l="0.13u", ng=str(count))
    centres = strips(switch, SWITCH_W)
    poly = fingers(switch)
    width = centres[-1] + 0.23
    steer_x = bit_x
    out_x = bit_x + width + 1.2
    tap_x = out_x + width + 1.0

    for x, odd_net, gate in ((steer_x, "vss", f"code{bit}"), (out_x, "iout", f"codeb{bit}")):
        place(switch, x, SWITCH_Y)
        for index, centre in enumerate(centres):
            net_y = LOCAL_Y if index % 2 == 0 else (VSS_Y if odd_net == "vss" else IOUT_Y)
            rect(METAL1, x + centre - 0.08, SWITCH_Y + SWITCH_W, x + centre + 0.08, net_y + 0.105)
            via("Metal1", "Metal2", x + centre, net_y)
        middle = x + (poly[0][0] + poly[-1][1]) / 2
        rect(POLY, x + poly[0][0], SWITCH_Y - 0.1, x + poly[-1][1], SWITCH_Y - 0.62)
        rect(POLY, middle - 0.15, SWITCH_Y - 0.1, middle + 0.15, SWITCH_Y - 0.62)
        contact(middle, GATE_PAD_Y)
        via("Metal1", "Metal2", middle, GATE_PAD_Y)
        switch_gates[gate] = middle

    place(device("ntap1", w="1u", l="1u"), tap_x, SWITCH_Y + SWITCH_W / 2 - 0.5)
    rect(METAL1, tap_x + 0.3, SWITCH_Y + SWITCH_W / 2 + 0.4, tap_x + 0.7, LOCAL_Y + 0.105)
    via("Metal1", "Metal2", tap_x + 0.5, LOCAL_Y)
    rect(METAL2, steer_x - 0.2, LOCAL_Y - 0.2, tap_x + 1.2, LOCAL_Y + 0.2)
    rect(NWELL, steer_x - 0.31, SWITCH_Y - 0.31, tap_x + 1.24, SWITCH_Y + SWITCH_W + 0.31)

    # slice line from both mirror rows down to the switch pair
    drop_x = steer_x + 0.6 + 0.2 * bit
    net = f"d{bit}"
    rect(METAL3, drop_x - 0.2, BUS_Y[net], drop_x + 0.2, LOCAL_Y)
    for y in (BUS_Y[net], row_y(BUS_Y[net], True), LOCAL_Y):
        via("Metal2", "Metal3", drop_x, y)

    switch_right = tap_x + 1.24
    bit_x = switch_right + 1.8 + 0.31 + 0.3

VSS_X = max(switch_right, ARRAY_RIGHT + 2.31) + 1.5
rect(METAL2, -0.3, VSS_Y - 0.2, VSS_X + 0.3, VSS_Y + 0.2)
rect(METAL2, -0.3, IOUT_Y - 0.3, switch_right, IOUT_Y + 0.3)

# CODE INVERTERS
# One inverter under each switch pair, its input on the steering switch and its output on
# the output switch.
INVERTER_P_Y = SWITCH_Y - 5.0
INVERTER_N_Y = INVERTER_P_Y - 2.1
VDD_RAIL = INVERTER_P_Y + 1.7
VSS_RAIL = INVERTER_N_Y - 0.7
JOG_Y = SWITCH_Y - 2.6

inverter_p = device("pmos", w=f"{INVERTER_P_W}u", l="0.13u", ng="1")
inverter_n = device("nmos", w=f"{INVERTER_N_W}u", l="0.13u", ng="1")
p_source, p_drain = strips(inverter_p, INVERTER_P_W)
n_source, n_drain = strips(inverter_n, INVERTER_N_W)
inverter_poly = fingers(inverter_p)[0]
inverter_left = inverter_right = None
for bit in range(4):
    steer = switch_gates[f"code{bit}"]
    out = switch_gates[f"codeb{bit}"]
    x = round((steer + out) / 2 - 0.4, 2)
    place(inverter_p, x, INVERTER_P_Y)
    place(inverter_n, x, INVERTER_N_Y)
    rect(POLY, x + inverter_poly[0], INVERTER_N_Y + 0.4, x + inverter_poly[1], INVERTER_P_Y + 0.1)
    rect(POLY, x - 0.5, INVERTER_P_Y - 0.95, x + inverter_poly[1], INVERTER_P_Y - 0.65)
    contact(x - 0.3, INVERTER_P_Y - 0.8)
    rect(METAL1, x + p_source - 0.08, INVERTER_P_Y + 0.9, x + p_source + 0.08, VDD_RAIL)
    rect(METAL1, x + n_source - 0.08, INVERTER_N_Y + 0.1, x + n_source + 0.08, VSS_RAIL)
    rect(METAL1, x + p_drain - 0.08, INVERTER_N_Y + 0.1, x + p_drain + 0.08, INVERTER_P_Y + 0.9)

    # code in, to the steering gate
    via("Metal1", "Metal2", x - 0.3, INVERTER_P_Y - 0.8)
    rect(METAL2, x - 0.4, INVERTER_P_Y - 0.8, x - 0.2, JOG_Y + 0.1)
    rect(METAL2, steer - 0.1, JOG_Y - 0.1, x - 0.2, JOG_Y + 0.1)
    rect(METAL2, steer - 0.1, JOG_Y - 0.1, steer + 0.1, GATE_PAD_Y)
    port(f"code{bit}", "Metal2", x - 0.4, INVERTER_P_Y - 0.6, x - 0.2, INVERTER_P_Y - 0.2)

    # inverted code, to the output gate
    via("Metal1", "Metal2", x + p_drain, INVERTER_P_Y - 0.8)
    rect(METAL2, x + p_drain - 0.1, INVERTER_P_Y - 0.8, x + p_drain + 0.1, JOG_Y + 0.1)
    rect(METAL2, x + p_drain - 0.1, JOG_Y - 0.1, out + 0.1, JOG_Y + 0.1)
    rect(METAL2, out - 0.1, JOG_Y - 0.1, out + 0.1, GATE_PAD_Y)

    inverter_left = x if inverter_left is None else inverter_left
    inverter_right = x + 0.81

for x in (inverter_left - 2.5, inverter_right + 1.0):
    place(device("ntap1", w="1u", l="1u"), x, INVERTER_P_Y)
    rect(METAL1, x + 0.3, INVERTER_P_Y + 0.9, x + 0.7, VDD_RAIL)
    place(device("ptap1", w="1u", l="1u"), x, INVERTER_N_Y - 0.25)
    rect(METAL1, x + 0.3, INVERTER_N_Y + 0.7, x + 0.7, VSS_RAIL)
rect(NWELL, inverter_left - 2.74, INVERTER_P_Y - 0.31, inverter_right + 2.24, INVERTER_P_Y + 1.31)
rect(METAL1, VDD_X - 0.3, VDD_RAIL - 0.2, inverter_right + 2.3, VDD_RAIL + 0.2)
rect(METAL1, inverter_left - 2.8, VSS_RAIL - 0.2, VSS_X + 0.3, VSS_RAIL + 0.2)

# SUPPLY DROPS
rect(METAL3, VDD_X - 0.2, BUS_Y["vdd"], VDD_X + 0.2, VDD_RAIL)
for y in (BUS_Y["vdd"], row_y(BUS_Y["vdd"], True)):
    via("Metal2", "Metal3", VDD_X, y)
via("Metal1", "Metal3", VDD_X, VDD_RAIL)
rect(METAL2, VDD_X - 0.2, VDD_RAIL - 0.2, VDD_X + 0.2, VDD_RAIL + 0.2)
rect(METAL3, VSS_X - 0.2, VSS_Y, VSS_X + 0.2, VSS_RAIL)
via("Metal2", "Metal3", VSS_X, VSS_Y)
via("Metal1", "Metal3", VSS_X, VSS_RAIL)
rect(METAL2, VSS_X - 0.2, VSS_RAIL - 0.2, VSS_X + 0.2, VSS_RAIL + 0.2)

# PORTS
port("vdd", "Metal2", 0.0, BUS_Y["vdd"] - 0.3, 1.0, BUS_Y["vdd"] + 0.3)
port("vss", "Metal2", switch_right - 1.0, VSS_Y - 0.2, switch_right, VSS_Y + 0.2)
port("iout", "Metal2", switch_right - 1.0, IOUT_Y - 0.3, switch_right, IOUT_Y + 0.3)
port("iunit", "Metal1", column_x(1) + 0.4, CONTACT_Y - 0.15, column_x(1) + 1.3, CONTACT_Y + 0.15)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
