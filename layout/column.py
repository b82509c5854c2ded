#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column.py: column core layout of the bank, SKY130
# ---------------------------------------------------------------------------
import os
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
VIA4  = (71, 44)
MET5  = (72, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
HVI   = (75, 20)

PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16),
       MET4: (71, 16), MET5: (72, 16)}
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5),
        MET4: (71, 5), MET5: (72, 5)}

# cut size, cut spacing, enclosure below, enclosure above
CUTS = {
    LICON: (0.17, 0.17, 0.06, 0.08),
    MCON:  (0.17, 0.19, 0.0,  0.06),
    VIA1:  (0.15, 0.17, 0.085, 0.085),
    VIA2:  (0.20, 0.20, 0.085, 0.065),
    VIA3:  (0.20, 0.20, 0.09, 0.065),
    VIA4:  (0.80, 0.80, 0.19, 0.31),
}
STACK = [LI, MET1, MET2, MET3, MET4, MET5]
CUT_ABOVE = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3, MET4: VIA4}

GRID = 0.005
PITCH = 55.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def box(self, layer, cx, cy, width, height):
        return self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def port(self, name, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(PIN[layer], x0, y0, x1, y1)
        cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (cx, cy), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a region with an array of cuts, centred."""
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(cut, sx + i * pitch, sy + j * pitch, size, size)
        return nx * ny

    def via(self, low, high, x0, y0, x1, y1):
        """Contact stack from metal layer low up to high over a region; the
        region is the smallest metal shape and must hold at least one cut."""
        start, stop = STACK.index(low), STACK.index(high)
        for level in range(start, stop):
            layer = STACK[level]
            cut = CUT_ABOVE[layer]
            size, _, below, above = CUTS[cut]
            margin = max(below, above)
            self.rect(layer, x0, y0, x1, y1)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        self.rect(high, x0, y0, x1, y1)

    def save(self, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path = os.path.join(folder, self.name + ".gds")
        library.write_gds(path)
        return path


def mim(block, x0, y0, size, top=None):
    """One MIM unit, capm square at (x0, y0): met3 bottom plate, capm, and a
    via3 field under a met4 pad of side top (the capm's side if None)."""
    top = size if top is None else top
    centre_x, centre_y = x0 + size / 2, y0 + size / 2
    block.rect(CAPM, x0, y0, x0 + size, y0 + size)
    block.rect(MET3, x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    block.box(MET4, centre_x, centre_y, top, top)
    field = min(top, size - 0.28) / 2 - 0.07
    block.cuts(VIA3, centre_x - field, centre_y - field, centre_x + field, centre_y + field)


def ptap(block, x0, y0, x1, y1):
    """Substrate tap with li over it."""
    block.rect(TAP, x0, y0, x1, y1)
    block.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    block.rect(LI, x0, y0, x1, y1)
    block.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


# ---------------------------------------------------------------------------
# col_cds: Cs and Cr as interleaved MIM units
# ---------------------------------------------------------------------------
CDS_UNIT = 4.81
CDS_TOP = 1.4
CDS_PATTERN = ["DDDDDD",
               "DSRRSD",
               "DRSSRD",
               "DDDDDD"]


def col_cds():
    block = Block("col_cds")
    unit = CDS_UNIT
    gap_x = 1.6
    gap_y = 2.9
    pitch_x = unit + gap_x
    pitch_y = unit + gap_y
    rows = CDS_PATTERN[::-1]
    columns = len(rows[0])
    width = columns * unit + (columns - 1) * gap_x

    # tracks of the channel under each active row, measured from its capm edge
    track = {"S": (-0.60, -0.90), "R": (-1.20, -1.50)}
    track_net = {"S": "COL", "R": "RAMP"}
    bus_left = -3.0
    bus_right = width + 3.0

    origin = {}
    for row, pattern in enumerate(rows):
        for column, kind in enumerate(pattern):
            origin[(row, column)] = (column * pitch_x, row * pitch_y)

    # dummies: top plate to own bottom plate, plates of a row merged on met3
    for row, pattern in enumerate(rows):
        for column, kind in enumerate(pattern):
            if kind != "D":
                continue
            x0, y0 = origin[(row, column)]
            mim(block, x0, y0, unit)
            # met3 bridge to the next dummy and a via3 beside the capm
            if column + 1 < columns and pattern[column + 1] == "D":
                block.rect(MET3, x0 + unit, y0 - 0.14, x0 + pitch_x, y0 + unit + 0.14)
            if row + 1 < len(rows) and rows[row + 1][column] == "D":
                block.rect(MET3, x0 - 0.14, y0 + unit, x0 + unit + 0.14, y0 + pitch_y)
            # via3 beside the capm, on the side away from the active units
            if row == 0 or row == len(rows) - 1:
                vx = x0 + unit / 2
                vy = y0 - 0.45 if row == 0 else y0 + unit + 0.45
            else:
                vx = x0 - 0.45 if column == 0 else x0 + unit + 0.45
                vy = y0 + unit / 2
            block.box(VIA3, vx, vy, 0.2, 0.2)
            block.rect(MET3, min(vx - 0.3, x0), min(vy - 0.3, y0), max(vx + 0.3, x0 + unit), max(vy + 0.3, y0 + unit))
            block.rect(MET4, min(vx - 0.3, x0), min(vy - 0.3, y0), max(vx + 0.3, x0 + unit), max(vy + 0.3, y0 + unit))

    # dummy columns joined on met3 past the channels
    for column in (0, columns - 1):
        x0 = origin[(0, column)][0]
        block.rect(MET3, x0 - 0.14, 0, x0 + unit + 0.14, (len(rows) - 1) * pitch_y + unit)

    # active units with their tabs down to the channel tracks
    for row, pattern in enumerate(rows):
        for column, kind in enumerate(pattern):
            if kind == "D":
                continue
            x0, y0 = origin[(row, column)]
            top, bottom = track[kind]
            mim(block, x0, y0, unit, top=CDS_TOP)
            tab_x = x0 + unit / 2 + (0.8 if kind == "S" else -0.8)
            block.rect(MET3, tab_x - 0.3, y0, tab_x + 0.3, y0 + bottom - 0.015)
            block.box(VIA2, tab_x, y0 + (top + bottom) / 2, 0.2, 0.2)

    # channel tracks on met2, to a bus on each side
    active_rows = [row for row, pattern in enumerate(rows) if "S" in pattern]
    for row in active_rows:
        y0 = row * pitch_y
        for kind in "SR":
            top, bottom = track[kind]
            if kind == "S":
                block.rect(MET2, bus_left, y0 + bottom, width - 0.5, y0 + top)
            else:
                block.rect(MET2, 0.5, y0 + bottom, bus_right, y0 + top)
    low = min(active_rows) * pitch_y - 1.5
    high = max(active_rows) * pitch_y
    block.rect(MET2, bus_left - 0.6, low - 2.0, bus_left, high - 0.6)
    block.rect(MET2, bus_right, low - 2.0, bus_right + 0.6, high - 0.6)
    block.port("COL", MET2, bus_left - 0.6, low - 2.0, bus_left, low - 1.0)
    block.port("RAMP", MET2, bus_right, low - 2.0, bus_right + 0.6, low - 1.0)

    # X: met4 across each active row, a spine through the centre gap
    centre = 3 * pitch_x - gap_x / 2
    for row in active_rows:
        x_first = origin[(row, 1)][0]
        x_last = origin[(row, columns - 2)][0] + unit
        y0 = row * pitch_y
        block.rect(MET4, x_first + unit / 2, y0 + unit / 2 - 0.3, x_last - unit / 2, y0 + unit / 2 + 0.3)
    block.rect(MET4, centre - 0.3, -2.5, centre + 0.3, max(active_rows) * pitch_y + unit / 2 + 0.3)
    block.port("X", MET4, centre - 0.3, -2.5, centre + 0.3, -1.7)

    # met5 shield over the array, on the dummy net
    for (row, column), (x0, y0) in origin.items():
        if rows[row][column] == "D":
            block.box(VIA4, x0 + unit / 2, y0 + unit / 2, 0.8, 0.8)
    top_edge = (len(rows) - 1) * pitch_y + unit
    block.rect(MET5, -0.14, -0.14, width + 0.14, top_edge + 0.14)

    # substrate tie of the dummy net
    tie_x = origin[(0, 0)][0] + unit / 2
    ptap(block, tie_x - 1.0, -3.0, tie_x + 1.0, -2.0)
    block.via(LI, MET3, tie_x - 0.5, -2.9, tie_x + 0.5, -2.1)
    block.rect(MET3, tie_x - 0.5, -2.9, tie_x + 0.5, 0)
    return block


CELLS = {"col_cds": col_cds}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    for name, draw in CELLS.items():
        print(draw().save(folder))


if __name__ == "__main__":
    main(sys.argv)
