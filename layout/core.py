# MACSEL core layout

import argparse
import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}

# cut size, space, enclosure below, enclosure above
CUT_RULES = {
    0: (0.16, 0.18, 0.07, 0.05),
    1: (0.19, 0.22, 0.05, 0.05),
    2: (0.19, 0.22, 0.05, 0.05),
    3: (0.19, 0.22, 0.05, 0.05),
    4: (0.19, 0.22, 0.05, 0.05),
    5: (0.42, 0.42, 0.10, 0.42),
    6: (0.90, 1.06, 0.50, 0.50),
}

# pass array
UNIT_W = 6.0
PASS_L = 0.5
PITCH = PASS_L + 0.38
GATES = 54
CENTRE_X = GATES / 2 * PITCH
ROW_LEFT = -0.15
ROW_RIGHT = GATES * PITCH + 0.15
SOURCE_CHANNEL = 2.3
DRAIN_CHANNEL = 3.0
SENSE_CHANNEL = 4.9
SENSE_STRIPE = 26
TAP_STRIPE = 24
BAR = (-0.90, -0.40)
BUS_LEFT = -0.70
BUS_RIGHT = 2 * CENTRE_X - BUS_LEFT
SPINE = (-2.10, -1.00)
COLUMNS = 24
COLUMN_PITCH = 2.0
STRAP_HALF = 3.0
TOP_STRAPS = 7
TOP_STRAP_W = 5.0
TOP_STRAP_GAP = 2.3

# OTA side
OTA_X = 52.0
KELVIN_RISER = (50.0, 50.5)
SENSE_RISER = (51.0, 51.5)
LANE_X = 67.0
LANES = ["OA", "EQO", "T", "VSS", "NB", "LS", "EQG", "ISNS", "VIN"]

# sense-line tracks in the central drain channel, from row 4's drain edge
VOUT4_BUS = (0.55, 1.35)
KELVIN4 = (1.60, 2.00)
SD_LINE = (2.25, 2.65)


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, level, x0, y0, x1, y1, space=None):
        """Fill a box with cuts of one level, centred, each enclosed by the box."""
        size, rule_space, _, _ = CUT_RULES[level]
        space = space or rule_space
        layer = CONT if level == 0 else CUT[level]
        nx = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-6))
        ny = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-6))
        # Via arrays beyond 3 x 3 need a wider space.
        if nx > 3 and ny > 3 and level in (1, 2, 3, 4):
            space = max(space, 0.29)
            nx = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-6))
            ny = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-6))
        start_x = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        start_y = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(start_x + i * (size + space))
                y = snap(start_y + j * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal pads from level low to high on one box, with every via between."""
        for level in range(low, high + 1):
            self.rect(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            inset = max(CUT_RULES[level][2], CUT_RULES[level][3])
            self.cuts(level, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def label(self, level, text, x0, y0, x1, y1):
        """A pin shape over a piece of metal, named at its centre."""
        layer, _ = METAL[level]
        self.rect((layer, 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=2))


def pass_row(name, gate_kinds):
    """One row of unit fingers, drains up, sources and the gate bar down.

    gate_kinds holds one letter a gate: P pass, S sense, D dummy tied to VIN.
    """
    row = Layout(name)
    stripe_net = ["S"] * (GATES + 1)
    active = [k in "PS" for k in gate_kinds]
    first = active.index(True)
    last = GATES - 1 - active[::-1].index(True)
    for j in range(first + 1, last + 1):
        stripe_net[j] = "S" if (j - first) % 2 == 0 else "D"
    for j, kind in enumerate(gate_kinds):
        if kind == "S":
            stripe_net[j + 1] = "X"
    sense_row = "S" in gate_kinds

    # diffusion and implant
    row.rect(ACTIV, ROW_LEFT, 0, ROW_RIGHT, UNIT_W)
    row.rect(PSD, ROW_LEFT - 0.18, -0.45, ROW_RIGHT + 0.18, UNIT_W + 0.45)

    # gates and the gate bar
    row.rect(POLY, -2.25, BAR[0], 2 * CENTRE_X + 2.25, BAR[1])
    for j, kind in enumerate(gate_kinds):
        x0 = j * PITCH + 0.19
        if kind == "D":
            row.rect(POLY, x0, -0.18, x0 + PASS_L, UNIT_W + 0.38)
            centre = x0 + PASS_L / 2
            row.rect(CONT, centre - 0.08, UNIT_W + 0.15, centre + 0.08, UNIT_W + 0.31)
            row.rect(METAL[1], centre - 0.08, UNIT_W + 0.10, centre + 0.08, UNIT_W + 0.36)
        else:
            row.rect(POLY, x0, BAR[0], x0 + PASS_L, UNIT_W + 0.18)

    # gate bar contacts at both ends
    for mirror in (False, True):
        def x(value):
            return 2 * CENTRE_X - value if mirror else value
        for i in range(3):
            row.rect(CONT, x(-2.05 + 0.34 * i), -0.73, x(-1.89 + 0.34 * i), -0.57)
        row.rect(METAL[1], x(-2.10), -0.78, x(-1.16), -0.52)
        row.cuts(1, min(x(-2.10), x(-1.16)) + 0.05, -0.745, max(x(-2.10), x(-1.16)) - 0.05, -0.555)

    # stripes
    for j, net in enumerate(stripe_net):
        centre = j * PITCH
        row.cuts(0, centre - 0.08, 0.07, centre + 0.08, UNIT_W - 0.07)
        low, high = 0.15, UNIT_W - 0.15
        if net == "S":
            low = -1.34
            neighbours = [gate_kinds[g] for g in (j - 1, j) if 0 <= g < GATES]
            if "D" in neighbours:
                high = UNIT_W + 0.36
        elif net == "D" and not sense_row:
            high = UNIT_W + DRAIN_CHANNEL / 2
            for y in (0.65, 1.06):
                row.rect(CUT[1], centre - 0.095, UNIT_W + y, centre + 0.095, UNIT_W + y + 0.19)
        elif net == "D":
            high = UNIT_W + 1.25
            for y in (0.60, 1.01):
                row.rect(CUT[1], centre - 0.095, UNIT_W + y, centre + 0.095, UNIT_W + y + 0.19)
            if j == TAP_STRIPE:
                high = UNIT_W + KELVIN4[1] + 0.05
                via = sum(KELVIN4) / 2
                row.rect(CUT[1], centre - 0.095, UNIT_W + via - 0.095, centre + 0.095, UNIT_W + via + 0.095)
        else:
            high = UNIT_W + SD_LINE[1] - 0.05
            via = sum(SD_LINE) / 2
            row.rect(CUT[1], centre - 0.095, UNIT_W + via - 0.095, centre + 0.095, UNIT_W + via + 0.095)
        row.rect(METAL[1], centre - 0.14, low, centre + 0.14, high)

    # dummy gates tied to the next source stripe
    for j, kind in enumerate(gate_kinds):
        if kind != "D":
            continue
        centre = j * PITCH + 0.44
        for stripe in (j, j + 1):
            if stripe_net[stripe] == "S":
                row.rect(METAL[1], centre, UNIT_W + 0.10, stripe * PITCH, UNIT_W + 0.36)
                row.rect(METAL[1], stripe * PITCH - 0.14, UNIT_W + 0.10, stripe * PITCH + 0.14, UNIT_W + 0.36)
    return row


def small_mos(draw, x0, y0, width, length, nets, p_type=False):
    """Fingers side by side on one active, returning the stripe centres and gate spans."""
    pitch = length + 0.38
    stripes = [x0 + 0.15 + j * pitch for j in range(len(nets))]
    gates = [(x + 0.19, x + 0.19 + length) for x in stripes[:-1]]
    draw.rect(ACTIV, x0, y0, stripes[-1] + 0.15, y0 + width)
    if p_type:
        draw.rect(PSD, x0 - 0.18, y0 - 0.45, stripes[-1] + 0.33, y0 + width + 0.45)
    for x in stripes:
        draw.cuts(0, x - 0.08, y0 + 0.07, x + 0.08, y0 + width - 0.07)
        draw.rect(METAL[1], x - 0.14, y0, x + 0.14, y0 + width)
    for left, right in gates:
        draw.rect(POLY, left, y0 - 0.18, right, y0 + width + 0.18)
    return stripes, gates


def gate_head(draw, left, right, edge, up):
    """Poly head with contacts just beyond one active edge, returning its Metal1 box."""
    sign = 1 if up else -1
    near, far = edge + sign * 0.15, edge + sign * 0.31
    low, high = sorted((near, far))
    draw.rect(POLY, left, min(edge, low - 0.07), right, max(edge, high + 0.07))
    draw.cuts(0, left + 0.35, low, right - 0.35, high)
    box = (left + 0.30, low - 0.05, right - 0.30, high + 0.05)
    draw.rect(METAL[1], *box)
    return box


def via1_at(draw, x, y):
    draw.rect(CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2_at(draw, x, y):
    draw.rect(CUT[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def regular_kinds():
    return ["D", "D"] + ["P"] * 50 + ["D", "D"]


def sense_kinds():
    kinds = ["D"] + ["P"] * 52 + ["D"]
    kinds[SENSE_STRIPE - 1] = "S"
    kinds[SENSE_STRIPE] = "D"
    return kinds


class Core:
    def __init__(self):
        self.top = Layout("core")
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.rows = []
        self.source_channels = []
        self.drain_channels = []

    def place_rows(self):
        regular = pass_row("pass_row", regular_kinds())
        sense = pass_row("sense_row", sense_kinds())
        y = 0.0
        for index in range(10):
            cell = sense if index in (4, 5) else regular
            rotated = index % 2 == 1
            if rotated:
                origin = (2 * CENTRE_X, y + UNIT_W)
                self.top.cell.add(gdstk.Reference(cell.cell, origin, rotation=math.pi))
            else:
                self.top.cell.add(gdstk.Reference(cell.cell, (0, y)))
            self.rows.append((y, y + UNIT_W))
            if index == 9:
                break
            if index % 2 == 0:
                channel = SENSE_CHANNEL if index == 4 else DRAIN_CHANNEL
                self.drain_channels.append((y + UNIT_W, y + UNIT_W + channel))
            else:
                channel = SOURCE_CHANNEL
                self.source_channels.append((y + UNIT_W, y + UNIT_W + channel))
            y += UNIT_W + channel
        bottom = self.rows[0][0]
        top = self.rows[-1][1]
        self.source_channels.insert(0, (bottom - SOURCE_CHANNEL, bottom))
        self.source_channels.append((top, top + SOURCE_CHANNEL))
        self.centre_y = (bottom + top) / 2

    def columns(self, parity=None):
        for i in range(COLUMNS):
            if parity is None or i % 2 == parity:
                yield CENTRE_X + (i - (COLUMNS - 1) / 2) * COLUMN_PITCH

    def column_stack(self, x, y, height=0.9):
        self.top.stack(2, 6, x - 0.45, y - height / 2, x + 0.45, y + height / 2)

    def source_channel(self, index, c0):
        draw = self.top
        edge = index in (0, len(self.source_channels) - 1)

        # well tie under the source bus
        draw.rect(ACTIV, ROW_LEFT, c0 + 1.00, ROW_RIGHT, c0 + 1.30)
        draw.cuts(0, ROW_LEFT + 0.07, c0 + 1.07, ROW_RIGHT - 0.07, c0 + 1.23)
        draw.rect(METAL[1], ROW_LEFT, c0 + 0.96, ROW_RIGHT, c0 + 1.34)
        draw.cuts(1, ROW_LEFT + 0.10, c0 + 1.055, ROW_RIGHT - 0.10, c0 + 1.245, space=0.31)
        draw.rect(METAL[2], BUS_LEFT, c0 + 0.60, BUS_RIGHT, c0 + 1.70)

        # gate pads on the spines
        for left, right in (SPINE, (2 * CENTRE_X - SPINE[1], 2 * CENTRE_X - SPINE[0])):
            draw.rect(METAL[2], left, c0 + 0.40, right, c0 + 1.90)
            draw.cuts(2, left + 0.05, c0 + 0.45, right - 0.05, c0 + 1.85)

        # VIN stacks, every other column in an edge channel, which feeds one row
        parity = None
        if edge:
            parity = 0 if index == 0 else 1
        for x in self.columns(parity):
            self.column_stack(x, c0 + 1.15)
        draw.rect(METAL[6], BUS_LEFT, c0 + 1.15 - STRAP_HALF, BUS_RIGHT, c0 + 1.15 + STRAP_HALF)
        return c0 + 1.15

    def drain_channel(self, d0, d1):
        draw = self.top
        if d1 - d0 < SENSE_CHANNEL - 1e-6:
            draw.rect(METAL[2], BUS_LEFT, d0 + 0.60, BUS_RIGHT, d1 - 0.60)
            for x in self.columns():
                self.column_stack(x, (d0 + d1) / 2)
        else:
            draw.rect(METAL[2], BUS_LEFT, d0 + VOUT4_BUS[0], BUS_RIGHT, d0 + VOUT4_BUS[1])
            draw.rect(METAL[2], BUS_LEFT, d1 - VOUT4_BUS[1], BUS_RIGHT, d1 - VOUT4_BUS[0])
            for x in self.columns(0):
                self.column_stack(x, d0 + sum(VOUT4_BUS) / 2, 0.8)
            for x in self.columns(1):
                self.column_stack(x, d1 - sum(VOUT4_BUS) / 2, 0.8)
        centre = (d0 + d1) / 2
        draw.rect(METAL[6], BUS_LEFT, centre - STRAP_HALF, BUS_RIGHT, centre + STRAP_HALF)
        return centre

    def power_grid(self):
        draw = self.top
        vin_straps = [self.source_channel(i, c0) for i, (c0, _) in enumerate(self.source_channels)]
        vout_straps = [self.drain_channel(d0, d1) for d0, d1 in self.drain_channels]

        # TopMetal2 straps: VIN on even straps, VOUT on odd ones
        span = TOP_STRAPS * TOP_STRAP_W + (TOP_STRAPS - 1) * TOP_STRAP_GAP
        left = CENTRE_X - span / 2
        self.vin_bar = (vin_straps[-1] + STRAP_HALF, vin_straps[-1] + STRAP_HALF + 4.0)
        self.vout_bar = (vin_straps[0] - STRAP_HALF - 6.5, vin_straps[0] - STRAP_HALF - 2.5)
        for i in range(TOP_STRAPS):
            x0 = left + i * (TOP_STRAP_W + TOP_STRAP_GAP)
            x1 = x0 + TOP_STRAP_W
            if i % 2 == 0:
                draw.rect(METAL[7], x0, vin_straps[0] - STRAP_HALF, x1, self.vin_bar[1])
                straps = vin_straps
            else:
                draw.rect(METAL[7], x0, self.vout_bar[0], x1, vout_straps[-1] + STRAP_HALF)
                straps = vout_straps
            for y in straps:
                draw.cuts(6, x0 + 0.5, y - STRAP_HALF + 0.5, x1 - 0.5, y + STRAP_HALF - 0.5)
        draw.rect(METAL[7], left, self.vin_bar[0], left + span, self.vin_bar[1])
        draw.rect(METAL[7], left, self.vout_bar[0], left + span, self.vout_bar[1])
        draw.label(7, "VIN", left, self.vin_bar[0], left + span, self.vin_bar[1])
        draw.label(7, "VOUT", left, self.vout_bar[0], left + span, self.vout_bar[1])

    def gate_spines(self):
        draw = self.top
        low = self.source_channels[0][0] + 0.40
        high = self.source_channels[-1][0] + 1.90
        bar = (low - 1.5, low - 0.7)
        for left, right in (SPINE, (2 * CENTRE_X - SPINE[1], 2 * CENTRE_X - SPINE[0])):
            draw.rect(METAL[3], left, bar[0], right, high)
        draw.rect(METAL[3], SPINE[0], bar[0], 2 * CENTRE_X - SPINE[0], bar[1])
        draw.label(3, "GATE", SPINE[0], bar[0], 2 * CENTRE_X - SPINE[0], bar[1])

    def sense_lines(self):
        """Kelvin and sense-drain lines from the central drain channel to the OTA."""
        draw = self.top
        d0 = self.rows[4][1]
        start = TAP_STRIPE * PITCH - 0.30
        self.kelvin = [(d0 + KELVIN4[0], d0 + KELVIN4[1]), (d0 + SENSE_CHANNEL - KELVIN4[1], d0 + SENSE_CHANNEL - KELVIN4[0])]
        self.sense = (d0 + SD_LINE[0], d0 + SD_LINE[1])
        for low, high in self.kelvin:
            draw.rect(METAL[2], start, low, KELVIN_RISER[1], high)
            via2_at(draw, sum(KELVIN_RISER) / 2, (low + high) / 2)
        draw.rect(METAL[2], start, self.sense[0], SENSE_RISER[1], self.sense[1])
        via2_at(draw, sum(SENSE_RISER) / 2, sum(self.sense) / 2)

    def ota(self):
        draw = self.top
        yc = self.centre_y
        lane = {name: (LANE_X + 1.0 * i, LANE_X + 1.0 * i + 0.5) for i, name in enumerate(LANES)}
        lane["VIN"] = (lane["VIN"][0], lane["VIN"][0] + 0.8)

        def track(net, x_from, low, high):
            right = lane[net][1]
            draw.rect(METAL[2], x_from, low, right, high)
            via2_at(draw, sum(lane[net]) / 2, (low + high) / 2)

        def tie(stripe, low, high):
            via1_at(draw, stripe, (low + high) / 2)

        # drain-equalizing OTA pair, A B B A with tail-tied dummies at the ends
        print("core: drawing the OTA, follower and drain equalizer", file=sys.stderr)
        pair_nets = ["T", "T", "OA", "T", "EQO", "T", "EQO", "T", "OA", "T", "T"]
        y0 = yc - 1.25
        stripes, gates = small_mos(draw, OTA_X, y0, 2.5, 1.0, pair_nets)
        top, bottom = y0 + 2.5, y0
        rows = {"OA": (yc - 1.05, yc - 0.65), "EQO": (yc - 0.20, yc + 0.20), "T": (yc + 0.65, yc + 1.05)}
        for x, net in zip(stripes, pair_nets):
            tie(x, *rows[net])
        track("OA", stripes[2] - 0.2, *rows["OA"])
        track("EQO", stripes[4] - 0.2, *rows["EQO"])
        track("T", stripes[0] - 0.2, *rows["T"])
        a_gates = [gates[i] for i in (1, 2, 7, 8)]
        b_gates = [gates[i] for i in (3, 4, 5, 6)]
        for left, right in a_gates:
            draw.rect(POLY, left, top, right, top + 0.90)
        for left, right in b_gates:
            draw.rect(POLY, left, bottom - 0.90, right, bottom)
        a_bar = (a_gates[0][0], a_gates[-1][1])
        b_bar = (b_gates[0][0], b_gates[-1][1])
        draw.rect(POLY, a_bar[0], top + 0.40, a_bar[1], top + 0.90)
        draw.rect(POLY, b_bar[0], bottom - 0.90, b_bar[1], bottom - 0.40)
        draw.cuts(0, a_bar[0] + 0.2, top + 0.57, a_bar[1] - 0.2, top + 0.73)
        draw.cuts(0, b_bar[0] + 0.2, bottom - 0.73, b_bar[1] - 0.2, bottom - 0.57)
        draw.rect(METAL[1], a_bar[0] + 0.2, top + 0.50, a_bar[1] - 0.2, top + 0.80)
        draw.rect(METAL[1], b_bar[0] + 0.2, bottom - 0.80, b_bar[1] - 0.2, bottom - 0.50)
        for index, (first, second) in ((0, (0, 1)), (9, (9, 10))):
            left, right = gates[index]
            gate_head(draw, left, right, top, True)
            draw.rect(METAL[1], stripes[first] - 0.14, top + 0.10, stripes[second] + 0.14, top + 0.36)
            for stripe in (first, second):
                draw.rect(METAL[1], stripes[stripe] - 0.14, top, stripes[stripe] + 0.14, top + 0.36)

        # pair inputs: the Kelvin lines rise to the A bar, the sense line drops to the B bar
        draw.rect(METAL[3], KELVIN_RISER[0], self.kelvin[0][0], KELVIN_RISER[1], top + 0.85)
        draw.rect(METAL[2], KELVIN_RISER[0], top + 0.45, a_bar[0] + 1.0, top + 0.85)
        via2_at(draw, sum(KELVIN_RISER) / 2, top + 0.65)
        via1_at(draw, a_bar[0] + 0.6, top + 0.65)
        draw.rect(METAL[2], SENSE_RISER[0], bottom - 0.85, b_bar[0] + 1.0, bottom - 0.45)
        via2_at(draw, sum(SENSE_RISER) / 2, bottom - 0.65)
        via1_at(draw, b_bar[0] + 0.6, bottom - 0.65)

        # PMOS mirror loads in a VIN well, gates on a bar below
        y0 = yc + 4.15
        x0 = OTA_X + 4.0
        mirror_nets = ["OA", "VIN", "EQO"]
        stripes, gates = small_mos(draw, x0, y0, 4.0, 2.0, mirror_nets, p_type=True)
        bar = (gates[0][0], gates[-1][1])
        for left, right in gates:
            draw.rect(POLY, left, y0 - 0.90, right, y0)
        draw.rect(POLY, bar[0], y0 - 0.90, bar[1], y0 - 0.40)
        draw.cuts(0, bar[0] + 0.2, y0 - 0.73, bar[1] - 0.2, y0 - 0.57)
        draw.rect(METAL[1], stripes[0] - 0.14, y0 - 0.80, bar[1] - 0.2, y0 - 0.50)
        draw.rect(METAL[1], stripes[0] - 0.14, y0 - 0.80, stripes[0] + 0.14, y0)
        rows = {"OA": (y0 + 0.30, y0 + 0.70), "EQO": (y0 + 1.10, y0 + 1.50), "VIN": (y0 + 1.90, y0 + 2.30)}
        for x, net in zip(stripes, mirror_nets):
            tie(x, *rows[net])
        tap = x0 - 1.0
        draw.rect(ACTIV, tap, y0, tap + 0.30, y0 + 4.0)
        draw.cuts(0, tap + 0.07, y0 + 0.07, tap + 0.23, y0 + 3.93)
        draw.rect(METAL[1], tap + 0.01, y0, tap + 0.29, y0 + 4.0)
        tie(tap + 0.15, *rows["VIN"])
        track("OA", stripes[0] - 0.2, *rows["OA"])
        track("EQO", stripes[2] - 0.2, *rows["EQO"])
        track("VIN", tap - 0.05, *rows["VIN"])
        draw.rect(NWELL, tap - 0.7, y0 - 1.0, stripes[-1] + 1.1, y0 + 5.0)

        # tail, sink and follower share one band of tracks
        y0 = yc - 8.05
        rows = {"T": (y0 + 3.30, y0 + 3.70), "VSS": (y0 + 2.50, y0 + 2.90), "LS": (y0 + 1.70, y0 + 2.10), "VIN": (y0 + 0.90, y0 + 1.30)}
        nb_row = (y0 + 4.05, y0 + 4.45)
        tail, (tail_gate,) = small_mos(draw, OTA_X + 2.0, y0, 4.0, 2.0, ["T", "VSS"])
        sink, (sink_gate,) = small_mos(draw, OTA_X + 7.0, y0 - 4.0, 8.0, 2.0, ["LS", "VSS"])
        follower, (follower_gate,) = small_mos(draw, OTA_X + 11.0, y0, 4.0, 1.0, ["VIN", "LS"])
        for stripes, nets in ((tail, ["T", "VSS"]), (sink, ["LS", "VSS"]), (follower, ["VIN", "LS"])):
            for x, net in zip(stripes, nets):
                tie(x, *rows[net])
        track("T", tail[0] - 0.2, *rows["T"])
        track("VSS", tail[1] - 0.2, *rows["VSS"])
        track("LS", sink[0] - 0.2, *rows["LS"])
        track("VIN", follower[0] - 0.2, *rows["VIN"])
        for left, right in (tail_gate, sink_gate):
            box = gate_head(draw, left, right, y0 + 4.0, True)
            via1_at(draw, (box[0] + box[2]) / 2, sum(nb_row) / 2)
        track("NB", tail_gate[0], *nb_row)
        box = gate_head(draw, *follower_gate, y0, False)
        eqg_row = ((box[1] + box[3]) / 2 - 0.2, (box[1] + box[3]) / 2 + 0.2)
        via1_at(draw, (box[0] + box[2]) / 2, sum(eqg_row) / 2)
        track("EQG", follower_gate[0], *eqg_row)

        # substrate tie
        y0 = yc - 13.55
        draw.rect(ACTIV, OTA_X + 1.0, y0, OTA_X + 14.0, y0 + 0.30)
        draw.rect(PSD, OTA_X + 0.97, y0 - 0.03, OTA_X + 14.03, y0 + 0.33)
        draw.cuts(0, OTA_X + 1.07, y0 + 0.07, OTA_X + 13.93, y0 + 0.23)
        draw.rect(METAL[1], OTA_X + 1.0, y0 - 0.05, lane["VSS"][1], y0 + 0.35)
        draw.rect(METAL[2], lane["VSS"][0], y0 - 0.05, lane["VSS"][1], y0 + 0.35)
        via1_at(draw, sum(lane["VSS"]) / 2, y0 + 0.15)
        via2_at(draw, sum(lane["VSS"]) / 2, y0 + 0.15)

        # drain equalizer in its own well, tied to SD
        y0 = yc - 31.05
        x0 = OTA_X + 1.0
        m4_nets = ["SD", "ISNS", "SD", "ISNS", "SD"]
        stripes, gates = small_mos(draw, x0, y0, 10.0, 0.5, m4_nets, p_type=True)
        rows = {"SD": (y0 + 2.0, y0 + 2.8), "ISNS": (y0 + 6.0, y0 + 6.8)}
        for x, net in zip(stripes, m4_nets):
            tie(x, *rows[net])
        bar = (gates[0][0], gates[-1][1])
        for left, right in gates:
            draw.rect(POLY, left, y0 + 10.0, right, y0 + 10.9)
        draw.rect(POLY, bar[0], y0 + 10.40, bar[1], y0 + 10.90)
        draw.cuts(0, bar[0] + 0.1, y0 + 10.57, bar[1] - 0.1, y0 + 10.73)
        draw.rect(METAL[1], bar[0] + 0.05, y0 + 10.50, bar[1] - 0.05, y0 + 10.80)
        ls_row = (y0 + 10.45, y0 + 10.85)
        via1_at(draw, bar[0] + 0.3, sum(ls_row) / 2)
        track("LS", bar[0] + 0.05, *ls_row)
        tap = x0 - 0.8
        draw.rect(ACTIV, tap, y0, tap + 0.30, y0 + 10.0)
        draw.cuts(0, tap + 0.07, y0 + 0.07, tap + 0.23, y0 + 9.93)
        draw.rect(METAL[1], tap + 0.01, y0, tap + 0.29, y0 + 10.0)
        tie(tap + 0.15, *rows["SD"])
        draw.rect(METAL[2], SENSE_RISER[0], rows["SD"][0], stripes[-1] + 0.2, rows["SD"][1])
        via2_at(draw, sum(SENSE_RISER) / 2, sum(rows["SD"]) / 2)
        draw.rect(METAL[3], SENSE_RISER[0], rows["SD"][0], SENSE_RISER[1], self.sense[1])
        track("ISNS", stripes[1] - 0.2, *rows["ISNS"])
        draw.rect(NWELL, tap - 0.7, y0 - 1.0, stripes[-1] + 0.8, y0 + 11.6)

        # OTA output capacitor: MIM over a VSS Metal5 plate, EQO on TopMetal1
        x0, y0 = OTA_X + 1.6, yc + 15.55
        side = 26.0
        draw.rect(MIM, x0, y0, x0 + side, y0 + side)
        draw.rect(METAL[5], x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
        draw.rect(METAL[6], x0, y0, x0 + side, y0 + side)
        count = math.floor((side - 0.72 + 0.84) / 1.26)
        offset = (side - count * 1.26 + 0.84) / 2
        for i in range(count):
            for j in range(count):
                vx, vy = x0 + offset + 1.26 * i, y0 + offset + 1.26 * j
                draw.rect(VMIM, vx, vy, vx + 0.42, vy + 0.42)
        eqo = sum(lane["EQO"]) / 2
        island = (y0 - 3.6, y0 - 1.6)
        draw.rect(METAL[6], eqo - 1.0, island[0], eqo + 1.0, y0 + 1.0)
        draw.rect(METAL[5], eqo - 1.0, island[0], eqo + 1.0, island[1])
        draw.cuts(5, eqo - 0.5, island[0] + 0.5, eqo + 0.5, island[1] - 0.5)
        draw.rect(METAL[4], eqo - 0.35, island[0] + 0.5, eqo + 0.35, island[1] - 0.5)
        draw.cuts(4, eqo - 0.3, island[0] + 0.55, eqo + 0.3, island[1] - 0.55)
        draw.cuts(3, lane["EQO"][0], island[0] + 0.55, lane["EQO"][1], island[1] - 0.55)
        draw.rect(METAL[3], lane["EQO"][0], yc - 0.20, lane["EQO"][1], island[1] - 0.5)
        vss = sum(lane["VSS"]) / 2
        draw.rect(METAL[4], vss - 0.35, y0 - 0.6, vss + 0.35, y0 - 0.05)
        draw.cuts(4, vss - 0.3, y0 - 0.55, vss + 0.3, y0 - 0.10)
        draw.cuts(3, lane["VSS"][0], y0 - 0.55, lane["VSS"][1], y0 - 0.10)

        # lanes
        ends = {"OA": (yc - 1.05, yc + 4.85), "T": (yc - 4.75, yc + 1.05), "VSS": (yc - 13.60, y0 - 0.05),
                "NB": (yc - 4.0, yc - 1.5), "LS": (yc - 20.65, yc - 5.95), "EQG": (yc - 8.55, yc - 6.0),
                "ISNS": (yc - 25.05, yc - 22.0), "VIN": (yc - 7.15, self.vin_bar[1] - 0.5)}
        for net, (low, high) in ends.items():
            draw.rect(METAL[3], lane[net][0], low, lane[net][1], high)
        for net in ("VSS", "NB", "EQG", "ISNS", "EQO"):
            low = ends[net][0] if net in ends else yc - 0.2
            draw.label(3, net, lane[net][0], low, lane[net][1], low + 0.5)

        # VIN from the TopMetal2 bar down to its lane
        x = sum(lane["VIN"]) / 2
        draw.rect(METAL[7], 2 * CENTRE_X, self.vin_bar[0], x + 1.5, self.vin_bar[1])
        draw.stack(3, 7, x - 1.0, self.vin_bar[1] - 2.5, x + 1.0, self.vin_bar[1] - 0.5)
        self.ota_right = x0 + side + 0.6

    def wells(self):
        draw = self.top
        low = self.source_channels[0][0]
        high = self.source_channels[-1][1]
        draw.rect(NWELL, ROW_LEFT - 1.0, low, ROW_RIGHT + 1.0, high)
        draw.rect(THICK_OXIDE, -2.6, low - 0.5, LANE_X - 0.5, high + 0.5)

    def build(self):
        self.place_rows()
        self.wells()
        self.power_grid()
        self.gate_spines()
        self.sense_lines()
        self.ota()
        self.top.cell.flatten()
        self.library.add(self.top.cell)
        return self.library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core")
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args(argv)
    print("core: drawing the pass array", file=sys.stderr)
    library = Core().build()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"core: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
