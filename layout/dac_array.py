import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLY_RES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, RPM, LVTN = (93, 44), (94, 20), (95, 20), (86, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# UNIT RESISTOR
BARS = 10                  # ten bars of 34 um make a slot as wide as four switch cells
BODY = 34.0
HEAD = 2.08                # poly beyond the body, which holds the 2 um contact slot
BAR_PITCH = 2.4
COLUMN = BARS * BAR_PITCH
ROW = 40.0
TERMINAL = 1.08            # stub height above a row's foot

# SWITCH CELL
CELL = 6.0
CELL_HEIGHT = 26.0
SWITCH_Y = 19.0
X_JOIN = 24.6              # met2 that joins the drains, under the x track's via2
VDD_RAIL, VSS_RAIL = 0.9, 10.405
LOGIC_X = 2.6
LEFT = {"gp": 0.3, "gn": 0.8, "sel": 1.3, "selb": 1.8}
RIGHT = {"gn": 3.95, "gp": 4.45, "selb": 4.95, "vss": 5.45, "vdd": 5.45}
JOINS = {"selb": 9.7, "gn": 12.7, "gp": 15.85}

# FLOORPLAN
TRACK = {"up": 0.75, "down": 2.25, "hairpin": 3.75, "riser": 5.25}
FOOT = 20.0                # bottom of the switch row, above the lower half of the reference plates
ARRAY = FOOT + CELL_HEIGHT + 3.0
PLATE = (0.0, FOOT + CELL_HEIGHT + 0.5)
BUSES = ["lad0", "lad1", "lad2", "lad3", "lad4", "sum"]


def grid(value):
    return round(value * 200) / 200


class Pen:
    """Draws rectangles and labels into one cell, in um."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.cell.layout().layer(*layer)).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.cell.layout().layer(*LABEL[layer])).insert(db.DText(text, grid(x), grid(y)))


# CONTACTS
def via1(pen, x, y):
    pen.square(VIA1, x, y, 0.075)
    pen.square(MET1, x, y, 0.16)
    pen.square(MET2, x, y, 0.16)


def via2(pen, x, y):
    pen.square(VIA2, x, y, 0.1)
    pen.square(MET2, x, y, 0.185)
    pen.square(MET3, x, y, 0.3)


def via3(pen, x, y):
    pen.square(VIA3, x, y, 0.1)
    pen.square(MET3, x, y, 0.3)
    pen.square(MET4, x, y, 0.2)


def to_met2(pen, x, y):
    """li pad, mcon and via1, where an li strip meets a met2 spine."""
    pen.square(LI, x, y, 0.125)
    pen.square(MCON, x, y, 0.085)
    via1(pen, x, y)


def poly_contact(pen, x, y):
    pen.box(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    pen.square(LICON, x, y, 0.085)
    pen.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def spread(low, high, pitch, size):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, int((high - low - size) / pitch) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


# UNIT RESISTOR
def bar(pen, x, y):
    """One res_high_po bar, 0.69 um wide, poly from y upwards. rpm and psdm cover the whole array."""
    top = y + BODY + 2 * HEAD
    pen.box(POLY, x - 0.345, y, x + 0.345, top)
    pen.box(POLY_RES, x - 0.345, y + HEAD, x + 0.345, top - HEAD)
    pen.box(NPC, x - 0.44, y - 0.095, x + 0.44, top + 0.095)
    for end, sign in ((y + HEAD, -1), (top - HEAD, 1)):
        pen.box(LICON, x - 0.095, end, x + 0.095, end + sign * 2.0)
        pen.box(LI, x - 0.345, end - sign * 0.08, x + 0.345, end + sign * 2.08)
        pen.box(MET1, x - 0.295, end - sign * 0.055, x + 0.295, end + sign * 2.05)
        for row in range(6):
            for side in (-0.18, 0.18):
                pen.square(MCON, x + side, end + sign * (0.1 + row * 0.36), 0.085)


def bar_x(x0, n):
    return x0 + BAR_PITCH / 2 + n * BAR_PITCH


def unit(pen, x0, y0):
    """Ten bars in series, strapped at alternate ends, with both ends at the foot."""
    top = y0 + BODY + 2 * HEAD
    for n in range(BARS):
        bar(pen, bar_x(x0, n), y0)
    for n in range(BARS - 1):
        y1, y2 = (top - 2.05, top - 0.055) if n % 2 == 0 else (y0 + 0.055, y0 + 2.05)
        pen.box(MET1, bar_x(x0, n) - 0.295, y1, bar_x(x0, n + 1) + 0.295, y2)


def bar_vias(pen, x, y):
    for dy in (-0.16, 0.16):
        pen.square(VIA1, x, y + dy, 0.075)


def track_vias(pen, x, y):
    for dy in (-0.2, 0.2):
        pen.square(VIA2, x, y + dy, 0.1)
    pen.box(MET3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def stub(pen, x_bar, x_track, y):
    """met2 from a bar's end pad to a met3 track, ending just past the vias at either end."""
    ends = sorted([(x_bar, 0.16), (x_track, 0.185)])
    pen.box(MET2, ends[0][0] - ends[0][1], y - 0.4, ends[1][0] + ends[1][1], y + 0.4)
    bar_vias(pen, x_bar, y)
    track_vias(pen, x_track, y)


# TRANSISTORS
def switch_fet(pen, x0, y0, width, gates, lvt):
    """NMOS with vertical poly fingers over a diffusion `width` tall, joined below by a poly bar with one contact.

    Every source and drain column carries a met1 strip. Returns the columns' x, the strips' extent and the gate contact."""
    columns, x = [], x0
    for n in range(gates + 1):
        outer = n in (0, gates)
        columns.append(x + (0.145 if n == 0 else 0.215))
        x += 0.36 if outer else 0.43
        if n < gates:
            pen.box(POLY, x, y0 - 0.6, x + 0.15, y0 + width + 0.13)
            x += 0.15
    pen.box(DIFF, x0, y0, x, y0 + width)
    pen.box(NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    if lvt:
        pen.box(LVTN, x0 - 0.2, y0 - 0.2, x + 0.2, y0 + width + 0.2)
    gate = (x0 + 0.435, y0 - 0.425)
    pen.box(POLY, gate[0] - 0.175, y0 - 0.6, max(gate[0] + 0.175, x0 + 0.36 + gates * 0.58 - 0.43), y0 - 0.25)
    pen.square(LICON, *gate, 0.085)
    pen.square(NPC, *gate, 0.185)
    pen.box(LI, gate[0] - 0.085, gate[1] - 0.165, gate[0] + 0.085, gate[1] + 0.165)
    pen.square(MCON, *gate, 0.085)
    pen.square(MET1, *gate, 0.16)
    licons = spread(y0 + 0.2, y0 + width - 0.2, 0.34, 0.17)
    mcons = spread(y0 + 0.25, y0 + width - 0.25, 0.36, 0.17)
    strip = (mcons[0] - 0.145, mcons[-1] + 0.145)
    for column in columns:
        for y in licons:
            pen.square(LICON, column, y, 0.085)
        pen.box(LI, column - 0.085, licons[0] - 0.165, column + 0.085, licons[-1] + 0.165)
        for y in mcons:
            pen.square(MCON, column, y, 0.085)
        pen.box(MET1, column - 0.16, strip[0], column + 0.16, strip[1])
    return columns, strip, gate


def column_to_met2(pen, x, strip, top):
    """via1 along a column's met1 strip, and met2 from there up to top."""
    for y in spread(strip[0] + 0.085, strip[1] - 0.085, 0.32, 0.15):
        pen.square(VIA1, x, y, 0.075)
    pen.box(MET2, x - 0.16, strip[0], x + 0.16, top)


def stack(pen, x0, y0, width, rows, implant=NSDM, lvt=False):
    """Transistors in series along y over one diffusion `width` wide, gates horizontal and contacted at their left end.

    rows runs upwards: ('c', net) is a contacted source or drain, ('g', length, net) a gate, ('n',) a node
    between two gates. Each contact row reaches its net's spine on the right in li, each gate the one on the left.
    Returns (net, side, y) for every spine that it reaches."""
    y, pads, ends = y0, [], []
    for n, row in enumerate(rows):
        if row[0] == "c":
            height = 0.36 if n in (0, len(rows) - 1) else 0.43
            centre = y + (0.145 if n == 0 else height - 0.145 if n == len(rows) - 1 else height / 2)
            xs = spread(x0 + 0.06, x0 + width - 0.06, 0.34, 0.17)
            for x in xs:
                pen.square(LICON, x, centre, 0.085)
            pen.box(LI, xs[0] - 0.165, centre - 0.085, RIGHT[row[1]], centre + 0.085)
            to_met2(pen, RIGHT[row[1]], centre)
            ends.append((row[1], "right", centre))
        elif row[0] == "g":
            height = row[1]
            centre = y + height / 2
            pen.box(POLY, x0 - 0.4, y, x0 + width + 0.13, y + height)
            poly_contact(pen, x0 - 0.4, centre)
            pen.box(LI, LEFT[row[2]], centre - 0.085, x0 - 0.4, centre + 0.085)
            to_met2(pen, LEFT[row[2]], centre)
            pads.append(centre)
            ends.append((row[2], "left", centre))
        else:
            height = 0.3
        y += height
    pen.box(DIFF, x0, y0, x0 + width, y)
    if implant:
        pen.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y + 0.125)
    pen.box(NPC, x0 - 0.585, min(pads) - 0.185, x0 - 0.215, max(pads) + 0.185)
    if lvt:
        pen.box(LVTN, x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y + 0.2)
    return ends


# SWITCH CELLS
# The rails, taps, n-well and reference plates are drawn along the whole row.
def sw_half(layout, fingers):
    cell = layout.create_cell(f"sw_half_{fingers}")
    pen = Pen(cell)

    # SWITCHES
    # Sources join above the diffusion and climb to the plates; drains rise in met2 to the join under the x track.
    positive, strip_p, gate_p = switch_fet(pen, 0.35, SWITCH_Y, 4.0, fingers, lvt=True)
    negative, strip_n, gate_n = switch_fet(pen, 3.35, SWITCH_Y, 2.05, fingers, lvt=False)
    for columns, strip in ((positive, strip_p), (negative, strip_n)):
        sources, drain = columns[0::2], columns[1]
        bar_y = strip[1] + 0.6
        pen.box(MET1, sources[0] - 0.16, bar_y - 0.3, sources[-1] + 0.16, bar_y + 0.3)
        for x in sources:
            pen.box(MET1, x - 0.16, strip[1] - 0.1, x + 0.16, bar_y)
            reference_via(pen, x, bar_y)
        column_to_met2(pen, drain, strip, X_JOIN + 0.2)
    pen.box(MET2, positive[1] - 0.16, X_JOIN - 0.2, negative[1] + 0.16, X_JOIN + 0.2)
    via2(pen, TRACK["down"], X_JOIN)
    hole = vrefn_pad(pen, strip_n[1] + 0.6)

    # LOGIC
    # NMOS latch pair, select pair and inverter above the vss rail; the NOR pair's PMOS stack and the
    # inverter's PMOS below it in the row's n-well strip.
    devices = [
        stack(pen, LOGIC_X, 11.3, 1.0, [("c", "vss"), ("g", 0.15, "sel"), ("c", "selb")]),
        stack(pen, LOGIC_X, 13.2, 0.42, [("c", "gp"), ("g", 0.5, "selb"), ("c", "vss"), ("g", 0.5, "sel"), ("c", "gn")]),
        stack(pen, LOGIC_X, 16.35, 1.0, [("c", "gp"), ("g", 0.15, "gn"), ("c", "vss"), ("g", 0.15, "gp"), ("c", "gn")], lvt=True),
        stack(pen, LOGIC_X, 3.5, 0.42, [("c", "gp"), ("g", 1.0, "gn"), ("n",), ("g", 1.0, "selb"), ("c", "vdd"),
                                        ("g", 1.0, "sel"), ("n",), ("g", 1.0, "gp"), ("c", "gn")], implant=None),
        stack(pen, LOGIC_X, 1.8, 1.0, [("c", "vdd"), ("g", 0.5, "sel"), ("c", "selb")], implant=None),
    ]
    pen.box(PSDM, LOGIC_X - 0.125, 1.675, LOGIC_X + 1.125, 9.375)
    ends = {}
    for net, side, y in (end for device in devices for end in device):
        ends.setdefault((net, side), []).append(y)

    # SPINES
    pen.box(MET1, LEFT["gp"] - 0.16, gate_p[1] - 0.16, gate_p[0] + 0.16, gate_p[1] + 0.16)
    via1(pen, LEFT["gp"], gate_p[1])
    ends["gp", "left"].append(gate_p[1])
    pen.box(MET1, gate_n[0] - 0.16, gate_n[1] - 0.16, RIGHT["gn"] + 0.16, gate_n[1] + 0.16)
    via1(pen, RIGHT["gn"], gate_n[1])
    ends["gn", "right"].append(gate_n[1])
    ends["sel", "left"].append(0.0)
    ends["vss", "right"].append(VSS_RAIL)
    ends["vdd", "right"].append(VDD_RAIL)
    via1(pen, RIGHT["vss"], VSS_RAIL)
    via1(pen, RIGHT["vdd"], VDD_RAIL)
    for net, y in JOINS.items():
        pen.box(MET1, LEFT[net] - 0.16, y - 0.16, RIGHT[net] + 0.16, y + 0.16)
        for side, x in (("left", LEFT[net]), ("right", RIGHT[net])):
            via1(pen, x, y)
            ends[net, side].append(y)
    for (net, side), ys in ends.items():
        x = (LEFT if side == "left" else RIGHT)[net]
        pen.box(MET2, x - 0.16, min(ys) - 0.16, x + 0.16, max(ys) + 0.16)
    return cell, hole


def reference_via(pen, x, y):
    """Source bar up to met4: the vrefp plate, or the vrefn pad in a hole of that plate."""
    pen.square(VIA1, x, y, 0.075)
    pen.box(MET2, x - 0.185, y - 0.2, x + 0.185, y + 0.2)
    pen.square(VIA2, x, y, 0.1)
    pen.square(MET3, x, y, 0.3)
    pen.square(VIA3, x, y, 0.1)


def vrefn_pad(pen, y):
    """met4 landing for via4 up to the vrefn plate. Returns the hole that the vrefp plate leaves around it."""
    pen.box(MET4, 2.905, y - 0.59, 5.245, y + 0.59)
    pen.square(VIA4, 4.075, y, 0.4)
    return db.DBox(2.505, y - 0.99, 5.645, y + 0.99)


def on_switch(layout):
    """Always-on series switch: lad_k to the unit's on_series node, gate at vdd."""
    cell = layout.create_cell("on_switch")
    pen = Pen(cell)
    (ladder, node), strip, gate = switch_fet(pen, 0.35, SWITCH_Y, 4.0, 1, lvt=True)
    column_to_met2(pen, node, strip, X_JOIN + 0.2)
    pen.box(MET2, node - 0.16, X_JOIN - 0.2, TRACK["down"] + 0.185, X_JOIN + 0.2)
    via2(pen, TRACK["down"], X_JOIN)
    column_to_met2(pen, ladder, strip, X_JOIN + 0.8)
    pen.box(MET2, ladder - 0.16, X_JOIN + 0.4, TRACK["riser"] + 0.185, X_JOIN + 0.8)
    via2(pen, TRACK["riser"], X_JOIN + 0.6)
    pen.box(MET1, LEFT["gp"] - 0.16, gate[1] - 0.16, gate[0] + 0.16, gate[1] + 0.16)
    via1(pen, LEFT["gp"], gate[1])
    via1(pen, LEFT["gp"], VDD_RAIL)
    pen.box(MET2, LEFT["gp"] - 0.16, VDD_RAIL - 0.16, LEFT["gp"] + 0.16, gate[1] + 0.16)
    return cell


# SWITCH ROW
def switch_row(pen, x1, x2):
    """Rails on their taps, and the n-well strip that the PMOS devices of every cell share."""
    for y, implant in ((FOOT + VDD_RAIL, NSDM), (FOOT + VSS_RAIL, PSDM)):
        pen.box(TAP, x1, y - 0.205, x2, y + 0.205)
        pen.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        xs = spread(x1 + 0.2, x2 - 0.2, 0.6, 0.17)
        for x in xs:
            pen.square(LICON, x, y, 0.085)
            pen.square(MCON, x, y, 0.085)
        pen.box(LI, x1, y - 0.085, x2, y + 0.085)
        pen.box(MET1, x1, y - 0.3, x2, y + 0.3)
    pen.box(NWELL, x1 - 0.4, FOOT + 0.2, x2 + 0.4, FOOT + 9.55)


# FLOORPLAN
# Slots (row, column) of the left half and of the middle column's lower rows. Each unit's partner sits at the
# point image (5 - row, 18 - column), so that a linear gradient cancels in every pair. A ladder leg or the
# termination takes two slots side by side; its image has them in the other order.
HALF = {
    (4, 1): ("seg", 1), (4, 2): ("seg", 3), (4, 3): ("seg", 5), (4, 4): ("seg", 7),
    (4, 5): ("seg", 9), (4, 6): ("seg", 11), (4, 7): ("seg", 13), (4, 8): ("seg", 15),
    (3, 1): ("seg", 2), (3, 2): ("seg", 4), (3, 3): ("seg", 6), (3, 4): ("seg", 8),
    (3, 5): ("seg", 10), (3, 6): ("seg", 12), (3, 7): ("seg", 14), (3, 8): ("series", 0),
    (2, 1): ("bit", 1), (2, 3): ("bit", 3), (2, 5): ("bit", 5), (2, 7): ("series", 1), (2, 8): ("series", 2), (2, 9): ("series", 3),
    (1, 1): ("bit", 0), (1, 3): ("bit", 2), (1, 5): ("bit", 4), (1, 7): ("term", 0), (1, 9): ("series", 4),
}
ROWS, COLUMNS = 6, 19


def units():
    """Every active unit: {(row, column): (kind, number, half, part, mirrored)}.

    part is 1 or 2 for the two units of a ladder leg (1 at the ladder node, 2 at the switch), 0 otherwise.
    Halves alternate between the left and right side from one pair to the next."""
    slots = {}
    for (row, column), (kind, number) in HALF.items():
        first = "ab"[(number + (kind == "seg")) % 2]
        second = "b" if first == "a" else "a"
        image = (ROWS - 1 - row, COLUMNS - 1 - column)
        if kind in ("bit", "term"):
            slots[row, column], slots[row, column + 1] = (kind, number, first, 1, False), (kind, number, first, 2, False)
            slots[image], slots[image[0], image[1] - 1] = (kind, number, second, 1, True), (kind, number, second, 2, True)
        else:
            slots[row, column], slots[image] = (kind, number, first, 0, False), (kind, number, second, 0, True)
    return slots


def switch_of(kind, number, half):
    """(net at the unit's far end, select port, switch cell, ladder node that an always-on switch rises to)."""
    if kind == "seg":
        return "sum", f"seg_{half}{number}", "sw_half_2", None
    if kind == "bit":
        return ("sum" if number == 5 else f"lad{number}"), f"bit_{half}{number}", "sw_half_1", None
    if kind == "term":
        return "lad0", None, "sw_half_1", None
    return ("sum" if number == 4 else f"lad{number + 1}"), None, "on_switch", f"lad{number}"


def column_x(column):
    return column * COLUMN


def row_y(row):
    return ARRAY + row * ROW


def bus_y(name):
    top = row_y(ROWS - 1) + BODY + 2 * HEAD
    return top + 3.0 + 2.5 * BUSES.index(name) + (3.75 if name == "sum" else 0.0)


def track(pen, x, y1, y2):
    pen.box(MET3, x - 0.5, min(y1, y2) - 0.3, x + 0.5, max(y1, y2) + 0.3)


def dac_array(layout):
    top = layout.create_cell("dac_array")
    pen = Pen(top)
    cells = {"sw_half_2": sw_half(layout, 2), "sw_half_1": sw_half(layout, 1), "on_switch": (on_switch(layout), None)}
    width = COLUMNS * COLUMN

    # RESISTORS
    for row in range(ROWS):
        for column in range(COLUMNS):
            unit(pen, column_x(column), row_y(row))
    outer = (bar_x(0, 0) - 0.345, row_y(0), bar_x(column_x(COLUMNS - 1), BARS - 1) + 0.345, row_y(ROWS - 1) + BODY + 2 * HEAD)
    pen.box(RPM, outer[0] - 0.29, outer[1] - 0.2, outer[2] + 0.29, outer[3] + 0.2)
    pen.box(PSDM, outer[0] - 0.11, outer[1] - 0.11, outer[2] + 0.11, outer[3] + 0.11)

    # DUMMIES
    # The ring's units have both ends on vss: rows 0 and 5 on met2 lines along the rows, the end columns on
    # stubs to a met3 track in each, which also carries vss down to the switch row's rail.
    sides = [column_x(0) + COLUMN / 2, column_x(COLUMNS - 1) + COLUMN / 2]
    for row in range(ROWS):
        y = row_y(row) + TERMINAL
        for column in range(COLUMNS):
            if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
                for n in (0, BARS - 1):
                    bar_vias(pen, bar_x(column_x(column), n), y)
        if row in (0, ROWS - 1):
            pen.box(MET2, 0.0, y - 0.4, width, y + 0.4)
        for x in sides:
            if row not in (0, ROWS - 1):
                pen.box(MET2, x - COLUMN / 2 + 0.8, y - 0.4, x + COLUMN / 2 - 0.8, y + 0.4)
            track_vias(pen, x, y)
    for x in sides:
        track(pen, x, FOOT + VSS_RAIL, row_y(ROWS - 1) + TERMINAL)
        via2(pen, x, FOOT + VSS_RAIL)
        via1(pen, x, FOOT + VSS_RAIL)

    # ACTIVE UNITS
    # A unit in row r owns lane r - 1 of its column: four met3 tracks and the switch cell below them.
    # Its first bar goes up to its ladder node or sum, its last bar down to the switch; a mirrored leg swaps them.
    wires = []
    for (row, column), (kind, number, half, part, mirrored) in units().items():
        up, select, cell, riser = switch_of(kind, number, half)
        x0, lane, y = column_x(column), column_x(column) + (row - 1) * CELL, row_y(row) + TERMINAL
        first, last = bar_x(x0, 0), bar_x(x0, BARS - 1)
        if mirrored and part:
            first, last = last, first
        if part == 1:
            strap = min(last, last + (BAR_PITCH if not mirrored else -BAR_PITCH))
            pen.box(MET1, strap - 0.295, row_y(row) + 0.055, strap + BAR_PITCH + 0.295, row_y(row) + 2.05)
        if part != 2:
            stub(pen, first, lane + TRACK["up"], y)
            track(pen, lane + TRACK["up"], y, bus_y(up))
            via3(pen, lane + TRACK["up"], bus_y(up))
        if part != 1:
            wires.append((lane, last, y, cell, select, riser))

    # X WIRES AND SWITCHES
    # Every x wire climbs its hairpin track before it drops to the switch, so that all are of one length.
    entry, holes = FOOT + X_JOIN, []
    straight = [abs(x - lane - TRACK["hairpin"]) + TRACK["hairpin"] - TRACK["down"] + y - entry for lane, x, y, *_ in wires]
    length = max(straight) + 2.0
    for (lane, x, y, cell, select, riser), base in zip(wires, straight):
        turn = grid(y + (length - base) / 2)
        stub(pen, x, lane + TRACK["hairpin"], y)
        track(pen, lane + TRACK["hairpin"], y, turn)
        pen.box(MET3, lane + TRACK["down"] - 0.5, turn - 0.5, lane + TRACK["hairpin"] + 0.5, turn + 0.5)
        track(pen, lane + TRACK["down"], entry, turn)
        child, hole = cells[cell]
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(lane, FOOT)))
        if hole:
            holes.append(hole.moved(lane, FOOT))
        if riser:
            track(pen, lane + TRACK["riser"], entry + 0.6, bus_y(riser))
            via3(pen, lane + TRACK["riser"], bus_y(riser))
        elif select:
            pen.label(MET2, select, lane + LEFT["sel"], FOOT + 0.2)
        else:
            via1(pen, lane + LEFT["sel"], FOOT + VSS_RAIL)
    print(f"x wire {length:.2f} um from each unit's end to its switch's drain join", file=sys.stderr)

    # BUSES
    # The sum pin is in the middle, where the buffer's wire leaves the array.
    for name in BUSES:
        half = 4.0 if name == "sum" else 0.75
        pen.box(MET4, column_x(1) - 1.0, bus_y(name) - half, column_x(COLUMNS - 1) + 1.0, bus_y(name) + half)
    pen.label(MET4, "sum", width / 2, bus_y("sum"))

    # SWITCH ROW AND REFERENCE PLATES
    # Each plate has its pin at both ends, so that the farthest switch sits halfway along it.
    switch_row(pen, 0.0, width)
    plate = db.Region(db.DBox(-20.0, PLATE[0], width + 20.0, PLATE[1]).to_itype(0.001))
    plate -= db.Region([hole.to_itype(0.001) for hole in holes])
    top.shapes(layout.layer(*MET4)).insert(plate)
    pen.box(MET5, -20.0, PLATE[0], width + 20.0, PLATE[1])
    for x in (-18.0, width + 18.0):
        pen.label(MET4, "vrefp", x, sum(PLATE) / 2)
        pen.label(MET5, "vrefn", x, sum(PLATE) / 2)
    pen.label(MET1, "vdd", 1.0, FOOT + VDD_RAIL)
    pen.label(MET1, "vss", 1.0, FOOT + VSS_RAIL)
    return top


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    dac_array(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_array.gds")
