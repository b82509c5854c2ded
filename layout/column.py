#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column.py: layout of the column's four cells, SKY130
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
# Device rows
# ---------------------------------------------------------------------------
# A strip is one diffusion with gates across it: gates[i] lies between the
# source/drain regions sd[i] and sd[i + 1]. Every gate has its own contact
# above the diffusion, and every terminal a met1 stub up to the met2 track of
# its net in the channel over the row. Nets named local instead run on short
# met2 straps between the diffusion and the taps, and their gates are
# contacted below the diffusion.
STUB_PITCH = 0.45  # source/drain stub to gate stub, 0.16 um apart at a via
PAD_GAP = 0.3       # diffusion to poly contact pad
TRACK_PITCH = 0.56
SPACE = ""          # an empty track in a channel order
STUB = 0.26
STRAP_GAP = 0.5     # diffusion to the first strap
STRAP_GAP_PAD = 0.95  # the same with gate contacts below the diffusion
KINDS = {
    "nfet":  dict(well="p", implant=NSDM, extra=None),
    "nlvt":  dict(well="p", implant=NSDM, extra=LVTN),
    "pfet":  dict(well="n", implant=PSDM, extra=None),
    "plvt":  dict(well="n", implant=PSDM, extra=LVTN),
    "nhv":   dict(well="p", implant=NSDM, extra=HVI),
}


class Strip:
    def __init__(self, kind, w, l, gates, sd, gap=0.6):
        assert len(sd) == len(gates) + 1
        self.kind, self.w, self.l = kind, w, l
        self.gates, self.sd, self.gap = gates, sd, gap
        self.sd_length = max(0.45, 2 * STUB_PITCH - l)
        self.length = len(gates) * l + len(sd) * self.sd_length


def dummy(kind, w, l, rail, gap=0.6):
    """A lone gate with every terminal on the rail, which LVS drops."""
    return Strip(kind, w, l, [rail], [rail, rail], gap)


def device(kind, w, l, d, g, s, nf=1, gap=0.6):
    """One transistor of nf fingers, drain on the first region."""
    sd = [d if i % 2 == 0 else s for i in range(nf + 1)]
    return Strip(kind, w / nf, l, [g] * nf, sd, gap)


class Row:
    """Strips side by side over shared taps, wired in a channel above."""

    def __init__(self, block, x0, y0, local=()):
        self.block, self.x0, self.y0 = block, x0, y0
        # one strap level per entry; the nets of a tuple share a level
        levels = [(entry,) if isinstance(entry, str) else tuple(entry) for entry in local]
        self.level = {net: index for index, nets in enumerate(levels) for net in nets}
        self.levels = len(levels)
        self.pads_below = False
        self.stubs = []          # (net, x, y_bottom, y_top)
        self.reaches = []        # (net, x) that a track must reach
        self.groups = []         # (well, x0, x1)
        self.nets = []
        self.top = y0

    def place(self, strips):
        block = self.block
        x = self.x0
        for strip in strips:
            kind = KINDS[strip.kind]
            x0, y0 = x, self.y0
            x1, y1 = x0 + strip.length, y0 + strip.w
            block.rect(DIFF, x0, y0, x1, y1)
            block.rect(kind["implant"], x0 - 0.3, y0 - 0.125, x1 + 0.3, y1 + 0.125)
            if kind["extra"] is not None:
                # hvi stops 0.2 um under the diffusion: it encloses the
                # diffusion by 0.18 um or more (hvdifftap.22) and keeps 0.25 um
                # or more to the tap strip, at least 0.45 um under the
                # diffusion, where 0.18 um is the least (hvdifftap.23)
                margin = 0.3
                below = 0.2 if kind["extra"] == HVI else 0.3
                block.rect(kind["extra"], x0 - margin, y0 - below, x1 + margin, y1 + PAD_GAP + 0.5)

            # source/drain contacts
            position = x0
            for index, net in enumerate(strip.sd):
                centre = position + strip.sd_length / 2
                count = max(1, int((strip.w - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
                span = (count - 1) * 0.36
                bottom = y0 + strip.w / 2 - span / 2
                for k in range(count):
                    block.box(LICON, centre, bottom + k * 0.36, 0.17, 0.17)
                block.rect(LI, centre - 0.085, bottom - 0.165, centre + 0.085, bottom + span + 0.165)
                for k in range(count):
                    block.box(MCON, centre, bottom + k * 0.36, 0.17, 0.17)
                self.stubs.append((net, centre, bottom - 0.145, bottom + span + 0.145))
                position += strip.sd_length
                if index < len(strip.gates):
                    self._gate(strip, position, strip.gates[index])
                    position += strip.l
            block.rect(NPC, x0 - 0.15, y1 + PAD_GAP - 0.1, x1 + 0.15, y1 + PAD_GAP + 0.43)
            if any(net in self.level for net in strip.gates):
                block.rect(NPC, x0 - 0.15, y0 - PAD_GAP - 0.43, x1 + 0.15, y0 - PAD_GAP + 0.1)
                if kind["extra"] is not None:
                    block.rect(kind["extra"], x0 - 0.3, y0 - PAD_GAP - 0.5, x1 + 0.3, y0)
            self.groups.append((kind["well"], x0, x1, strip))
            x = x1 + strip.gap
        self.x_end = x
        return self

    def _gate(self, strip, x0, net):
        block = self.block
        y0, y1 = self.y0, self.y0 + strip.w
        centre = x0 + strip.l / 2
        pad_w = max(strip.l, 0.33)
        if net in self.level:
            pad_y0 = y0 - PAD_GAP - 0.33
            block.rect(POLY, x0, pad_y0 + 0.33, x0 + strip.l, y1 + 0.13)
            self.pads_below = True
        else:
            pad_y0 = y1 + PAD_GAP
            block.rect(POLY, x0, y0 - 0.13, x0 + strip.l, pad_y0)
        block.rect(POLY, centre - pad_w / 2, pad_y0, centre + pad_w / 2, pad_y0 + 0.33)
        block.box(LICON, centre, pad_y0 + 0.165, 0.17, 0.17)
        block.rect(LI, centre - 0.085, pad_y0, centre + 0.085, pad_y0 + 0.33)
        block.box(MCON, centre, pad_y0 + 0.165, 0.17, 0.17)
        self.stubs.append((net, centre, pad_y0 + 0.02, pad_y0 + 0.31))

    def strap_y(self, level):
        gap = STRAP_GAP_PAD if self.pads_below else STRAP_GAP
        return self.y0 - gap - level * TRACK_PITCH

    def taps(self, vss="VSS", vdd="VDD"):
        """Tap strips under each run of one well type, a well over the n
        runs, and a rail stub at the run's first x."""
        block = self.block
        runs = []
        for well, x0, x1, strip in self.groups:
            if runs and runs[-1][0] == well:
                runs[-1][2] = x1
                runs[-1][3].append(strip)
            else:
                runs.append([well, x0, x1, [strip]])
        tap_y1 = self.y0 - 0.45
        if self.levels:
            tap_y1 = self.strap_y(self.levels - 1) - 0.5
        tap_y0 = tap_y1 - 0.41
        for well, x0, x1, strips in runs:
            net = vss if well == "p" else vdd
            implant = PSDM if well == "p" else NSDM
            block.rect(TAP, x0, tap_y0, x1, tap_y1)
            block.rect(implant, x0 - 0.3, tap_y0 - 0.125, x1 + 0.3, tap_y1 + 0.125)
            block.rect(LI, x0, tap_y0, x1, tap_y1)
            block.cuts(LICON, x0 + 0.12, tap_y0 + 0.12, x1 - 0.12, tap_y1 - 0.12)
            block.cuts(MCON, x0 + 0.1, tap_y0 + 0.05, x1 - 0.1, tap_y1 - 0.05)
            block.rect(MET1, x0, tap_y0, x1, tap_y1)
            self.stubs.append((net, x0 - 0.5, tap_y0, tap_y1))
            block.rect(MET1, x0 - 0.5 - STUB / 2, tap_y0, x0, tap_y1)
            if well == "n":
                top = self.y0 + max(s.w for s in strips)
                block.rect(NWELL, x0 - 0.18 - 0.6, tap_y0 - 0.18, x1 + 0.18, top + 0.18)
        self.tap_y0 = tap_y0

    def reach(self, net, x):
        self.reaches.append((net, x))

    def channel(self, order=None, ports=(), last=(), short=()):
        """One met2 track per net above the row, stubs up to them; local
        nets on their straps below the diffusion."""
        block = self.block
        nets = []
        for net in [n for n, _, _, _ in self.stubs] + [n for n, _ in self.reaches]:
            if net not in nets and net not in self.level:
                nets.append(net)
        if order:
            nets = [n for n in order if n in nets or n == SPACE] + [n for n in nets if n not in order]
        nets = [n for n in nets if n not in last] + [n for n in last if n in nets]
        base = self.y0 + max(s.w for _, _, _, s in self.groups) + PAD_GAP + 0.33 + 0.6
        self.track = {}
        self.extent = {}
        for index, net in enumerate(nets):
            y = base + index * TRACK_PITCH
            if net == SPACE:
                continue
            xs = [x for n, x, _, _ in self.stubs if n == net]
            xs += [x for n, x in self.reaches if n == net]
            self.track[net] = y
            left = min(xs) - 0.2
            right = max(xs) + 0.2
            if net in ports and net not in short:
                left = min(left, self.x0 - 1.5)
            block.rect(MET2, left, y - STUB / 2, right, y + STUB / 2)
            self.extent[net] = (left, right)
            if net in ports:
                block.port(net, MET2, left, y - STUB / 2, left + 0.8, y + STUB / 2)
        spans = {}
        for net, level in self.level.items():
            xs = [x for n, x, _, _ in self.stubs if n == net]
            xs += [x for n, x in self.reaches if n == net]
            if not xs:
                continue
            y = self.strap_y(level)
            left, right = min(xs) - 0.2, max(xs) + 0.2
            for other, (y_other, l_other, r_other) in spans.items():
                assert y_other != y or right + 0.3 < l_other or r_other + 0.3 < left, \
                    f"straps of {net} and {other} overlap"
            spans[net] = (y, left, right)
            self.track[net] = y
            self.extent[net] = (left, right)
            block.rect(MET2, left, y - STUB / 2, right, y + STUB / 2)
        for net, x, y0, y1 in self.stubs:
            y = self.track[net]
            if net in self.level:
                block.rect(MET1, x - STUB / 2, y, x + STUB / 2, y1)
            else:
                block.rect(MET1, x - STUB / 2, y0, x + STUB / 2, y)
            block.box(MET1, x, y, 0.32, 0.32)
            block.box(VIA1, x, y, 0.15, 0.15)
        self.top = base + len(nets) * TRACK_PITCH
        return self.track


# ---------------------------------------------------------------------------
# col_cds: Cs and Cr as interleaved MIM units
# ---------------------------------------------------------------------------
CDS_UNIT = 4.81
CDS_TOP = 0.6
DUMMY_TOP = 2.0
SHIELD_CLEAR = 1.0
SHIELD_SLOT = 3.0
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

    centre = 3 * pitch_x - gap_x / 2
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
            mim(block, x0, y0, unit, top=DUMMY_TOP)
            # met3 bridge to the next dummy and a via3 beside the capm
            # none under the X spine, whose gap the shield leaves open
            beside_spine = x0 + unit < centre < x0 + pitch_x
            if column + 1 < columns and pattern[column + 1] == "D" and not beside_spine:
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
            cx, cy = x0 + unit / 2, y0 + unit / 2
            block.rect(MET4, min(vx, cx) - 0.3, min(vy, cy) - 0.3, max(vx, cx) + 0.3, max(vy, cy) + 0.3)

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
    for row in active_rows:
        x_first = origin[(row, 1)][0]
        x_last = origin[(row, columns - 2)][0] + unit
        y0 = row * pitch_y
        block.rect(MET4, x_first + unit / 2, y0 + unit / 2 - 0.15, x_last - unit / 2, y0 + unit / 2 + 0.15)
    block.rect(MET4, centre - 0.15, -2.5, centre + 0.15, max(active_rows) * pitch_y + unit / 2 + 0.15)
    block.port("X", MET4, centre - 0.3, -2.5, centre + 0.3, -1.7)

    # met5 shield over the array, on the dummy net
    for (row, column), (x0, y0) in origin.items():
        if rows[row][column] == "D":
            block.box(VIA4, x0 + unit / 2, y0 + unit / 2, 0.8, 0.8)
    top_edge = (len(rows) - 1) * pitch_y + unit
    shield = gdstk.rectangle((-0.14, -0.14), (width + 0.14, top_edge + 0.14))
    window = gdstk.rectangle((pitch_x - SHIELD_CLEAR, min(active_rows) * pitch_y - SHIELD_CLEAR),
                             ((columns - 1) * pitch_x - gap_x + SHIELD_CLEAR,
                              max(active_rows) * pitch_y + unit + SHIELD_CLEAR))
    slot = gdstk.rectangle((centre - SHIELD_SLOT / 2, -1.0), (centre + SHIELD_SLOT / 2, pitch_y))
    for shape in gdstk.boolean(shield, [window, slot], "not", layer=MET5[0], datatype=MET5[1]):
        block.cell.add(shape)

    # substrate tie of the dummy net
    tie_x = origin[(0, 0)][0] + unit / 2
    ptap(block, tie_x - 1.0, -3.0, tie_x + 1.0, -2.0)
    block.via(LI, MET3, tie_x - 0.5, -2.9, tie_x + 0.5, -2.1)
    block.rect(MET3, tie_x - 0.5, -2.9, tie_x + 0.5, 0)
    return block


# ---------------------------------------------------------------------------
# Capacitors under a row, wired to the row's channel
# ---------------------------------------------------------------------------
def riser(block, x, y_from, y, layer, rail=False):
    """Riser on met3 (bottom plate) or met4 (top plate) from y_from up or
    down to a met2 track at y, with the via stack there; a rail riser goes
    on down to a tap's met1."""
    step = 0.3 if y > y_from else -0.3
    block.rect(layer, x - 0.3, y_from, x + 0.3, y + step)
    if layer == MET4:
        block.box(VIA3, x, y, 0.2, 0.2)
    block.box(MET3, x, y, 0.6, 0.6)
    block.box(VIA2, x, y, 0.2, 0.2)
    block.box(MET2, x, y, 0.5, 0.4)
    if rail:
        block.box(VIA1, x, y, 0.15, 0.15)


def cap_to_track(block, row, x, y_from, net, layer):
    riser(block, x, y_from, row.track[net], layer)


class CapRow:
    """MIM caps (top net, bottom net, side) left to right with their top
    edges at y_top, each with a riser per plate up to a row's channel."""

    def __init__(self, caps, x0, y_top, gap=1.6):
        self.y_top = y_top
        self.caps = []
        self.points = []
        x = x0
        for top_net, bottom_net, size in caps:
            self.caps.append((x, top_net, bottom_net, size))
            self.points += [(top_net, x + size / 2), (bottom_net, x + size - 0.6)]
            x += size + 0.28 + gap
        self.x_end = x - gap

    def draw(self, block, row):
        y_top = self.y_top
        for x, top_net, bottom_net, size in self.caps:
            y0 = y_top - 0.14 - size
            mim(block, x, y0, size, top=2.0)
            centre = x + size / 2
            block.rect(MET4, centre - 0.3, y0 + size / 2, centre + 0.3, y_top)
            cap_to_track(block, row, centre, y_top, top_net, MET4)
            cap_to_track(block, row, x + size - 0.6, y_top - 0.14, bottom_net, MET3)


def link(block, rows, net, x):
    """Met3 from the net's track in the lowest row channel to the highest."""
    ys = [row.track[net] for row in rows if net in row.track]
    block.rect(MET3, x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3)
    for y in ys:
        block.box(VIA2, x, y, 0.2, 0.2)
        block.box(MET2, x, y, 0.5, 0.4)


def rail_y(row):
    return row.tap_y0 + 0.205


def tap_side(row, x0, size):
    """x of a bottom plate riser near one edge of a cap, over a substrate
    (VSS) tap of the row."""
    for x in (x0 + size - 0.6, x0 + 0.6):
        if any(well == "p" and left + 0.3 < x < right - 0.3 for well, left, right in runs(row)):
            return x
    raise AssertionError("no substrate tap over the cap")


def runs(row):
    result = []
    for well, x0, x1, _ in row.groups:
        if result and result[-1][0] == well:
            result[-1] = (well, result[-1][1], x1)
        else:
            result.append((well, x0, x1))
    return result


class Flipped:
    """Tracks of a row drawn in its own cell and placed mirrored about y."""

    def __init__(self, row, y):
        self.track = {net: snap(y - value) for net, value in row.track.items()}


# ---------------------------------------------------------------------------
# col_sbias: sampling switches, drivers and hold caps
# ---------------------------------------------------------------------------
def col_sbias():
    block = Block("col_sbias")
    n, p = 0.42, 0.84
    strips = [
        device("nfet", n, 0.15, "smpb_inner", "SMP", "VSS"),
        device("nfet", n, 0.15, "smp_gate", "smpb_inner", "VSS"),
        device("nfet", n, 0.15, "smp_inner", "SMPB", "VSS"),
        device("nfet", n, 0.15, "smpb_gate", "smp_inner", "VSS"),
        device("nlvt", n, 0.35, "VB_TAIL", "smp_gate", "VBTH"),
        device("nlvt", n, 0.35, "VB_CS", "smp_gate", "VBCH"),
        device("nlvt", n, 0.35, "VREF", "smp_gate", "VREFH", gap=1.4),
        device("plvt", n, 0.35, "VB_TAIL", "smpb_gate", "VBTH"),
        device("plvt", n, 0.35, "VB_CS", "smpb_gate", "VBCH"),
        device("plvt", n, 0.35, "VREF", "smpb_gate", "VREFH"),
        device("pfet", p, 0.15, "smpb_inner", "SMP", "VDD"),
        device("pfet", p, 0.15, "smp_gate", "smpb_inner", "VDD"),
        device("pfet", p, 0.15, "smp_inner", "SMPB", "VDD"),
        device("pfet", p, 0.15, "smpb_gate", "smp_inner", "VDD"),
    ]
    ports = ["VB_TAIL", "VB_CS", "VREF", "SMP", "SMPB", "VBTH", "VBCH", "VREFH", "VDD", "VSS"]
    row = Row(block, 2.0, 0.0).place(strips)
    row.taps()

    # hold caps under the taps, bottom plates on VSS
    caps = [("VBTH", "VSS", 16.0), ("VBCH", "VSS", 16.0), ("VREFH", "VSS", 16.0)]
    holds = CapRow(caps, 0.5, row.tap_y0 - 1.0)
    for net, x in holds.points:
        row.reach(net, x)
    row.channel(order=["VBTH", "VBCH", "VREFH", "VSS", "VB_TAIL", "VB_CS", "VREF", "VDD"], ports=ports)
    holds.draw(block, row)
    return block


# ---------------------------------------------------------------------------
# col_cmp: auto-zeroed comparator
# ---------------------------------------------------------------------------
def col_cmp():
    block = Block("col_cmp")

    # pair BAAB between dummies, each of XM1 and XM2 as two fingers of 3 um;
    # both XM1 fingers share the middle drain, so out has one region
    pair = [dummy("nlvt", 3.0, 0.5, "VSS", gap=0.3),
            Strip("nlvt", 3.0, 0.5, gates=["VREFH", "X", "X", "VREFH"],
                  sd=["mir", "tail", "out", "tail", "mir"], gap=0.3),
            dummy("nlvt", 3.0, 0.5, "VSS")]
    mirror = [dummy("plvt", 2.0, 2.0, "VDD", gap=0.3),
              Strip("plvt", 2.0, 2.0, gates=["mir", "mir"], sd=["out", "VDD", "mir"], gap=0.3),
              dummy("plvt", 2.0, 2.0, "VDD")]

    # every device on out side by side, out inside XSo and at the inner end
    # of XSc, XSa1, XSa2 and the mirror
    analog = [
        device("nfet", 4.4, 2.0, "VSS", "VBTH", "tail"),
        device("nlvt", 0.42, 0.35, "hold", "az_gate", "out"),
        device("nlvt", 10.0, 0.15, "band_hold", "az_late", "out", nf=4),
        *pair,
        device("nlvt", 0.42, 0.35, "out", "az_gate", "X", gap=1.4),
        device("plvt", 0.42, 0.35, "X", "azb_gate", "out"),
        *mirror,
    ]
    # cs stage about the well edge, gate between XSb1, XSb2 and M5
    output = [
        device("nfet", 0.42, 0.15, "VSS", "az_gate", "CMPO"),
        device("nfet", 2.0, 2.0, "VSS", "VBCH", "sink"),
        device("nlvt", 1.0, 1.0, "sink", "hold", "cs"),
        device("nlvt", 4.0, 0.5, "VDD", "hold", "cs", nf=2),
        device("nfet", 0.42, 1.0, "CMPO", "cs", "VSS"),
        device("nlvt", 0.42, 0.35, "cs", "az_gate", "gate", gap=1.4),
        device("pfet", 0.42, 0.35, "gate", "azb_gate", "cs"),
        device("plvt", 2.0, 1.0, "cs", "gate", "VDD"),
        device("pfet", 2.0, 0.35, "CMPO", "cs", "pn"),
        device("pfet", 2.0, 0.35, "pn", "az_gate", "VDD"),
    ]
    drivers = [
        device("nfet", 0.42, 0.15, "azb_inner", "AZ", "VSS"),
        device("nfet", 0.42, 0.15, "az_gate", "azb_inner", "VSS"),
        device("nfet", 0.42, 0.15, "az_inner", "AZB", "VSS"),
        device("nfet", 0.42, 0.15, "azb_gate", "az_inner", "VSS"),
        device("nfet", 0.42, 1.0, "late_inner", "az_gate", "VSS"),
        device("nfet", 0.42, 4.0, "az_late", "late_inner", "VSS", gap=1.4),
        device("pfet", 0.84, 0.15, "azb_inner", "AZ", "VDD"),
        device("pfet", 0.84, 0.15, "az_gate", "azb_inner", "VDD"),
        device("pfet", 0.84, 0.15, "az_inner", "AZB", "VDD"),
        device("pfet", 0.84, 0.15, "azb_gate", "az_inner", "VDD"),
        device("pfet", 0.42, 1.0, "late_inner", "az_gate", "VDD"),
        device("pfet", 0.42, 1.0, "az_late", "late_inner", "VDD"),
    ]

    # links at the left edge, band_hold on met4 down to XCaz
    links = ["VDD", "VSS", "az_gate", "az_late", "azb_gate", "band_hold"]
    link_x = {net: 0.5 + index * 0.8 for index, net in enumerate(links)}
    start = link_x["band_hold"] + 3.0

    # Analog row on top of the small caps, output row under them drawn
    # mirrored, so out, hold, gate and cs run on straps that face the caps.
    output_cell = Block("col_cmp_output")
    row = Row(block, start, 0.0, local=[("out", "hold")]).place(analog)
    low = Row(output_cell, start, 0.0, local=["cs", (), ("gate", "hold")]).place(output)

    def xs(target, net):
        return [x for n, x, _, _ in target.stubs if n == net]

    # XCh under XSc's hold drain, XCc between the gate devices, XCramp
    # between them under the strap on out
    hold_x = xs(row, "hold")[0]
    gate_x = (min(xs(low, "gate")) + max(xs(low, "gate"))) / 2
    hold_cap = snap(hold_x - 3.5)
    coupling = snap(gate_x - 2.5)
    ramp_cap = snap(hold_cap + 7.0 + 0.28 + 1.6)
    assert ramp_cap + 3.5 + 0.28 + 1.6 <= coupling, "XCramp does not fit between XCh and XCc"
    coupling_riser = coupling + 5.0 - 0.6
    ramp_riser = tap_side(row, ramp_cap, 3.5)
    hold_riser = tap_side(row, hold_cap, 7.0)
    row.reach("out", coupling_riser)
    row.reach("out", ramp_cap + 1.75)
    row.reach("hold", hold_x)
    low.reach("gate", coupling + 2.5)
    low.reach("hold", hold_x)

    # X at the end of the shield needs VSS beside it
    x_end = max(xs(row, "X")) + 0.2
    row.reach("VSS", x_end + 0.6)

    for target in (row, low):
        target.taps()
        present = set(n for n, _, _, _ in target.stubs)
        for net, x in link_x.items():
            if net in present:
                target.reach(net, x)
    # Held biases above VDD and beside the band-limit hold, away from tail
    # and mir, which step when the comparator fires.
    row.channel(order=["X", SPACE, "VSS", "tail", "mir", "VDD", "VREFH", "VBTH", "band_hold"],
                ports=["X", "VREFH", "VBTH", "VSS", "VDD"], short=["X", "VREFH", "VBTH"])
    low.channel(order=["VSS", "VBCH", "VDD", "CMPO", SPACE, "sink"], ports=["VBCH", "CMPO"],
                short=["VBCH", "CMPO"])

    # VDD guard over VREFH, so that az_gate and azb_gate, which pass over the
    # pair on their way to XSa1 and XSa2, never face the held reference
    left, right = row.extent["VREFH"]
    guard_y = row.track["VREFH"] + TRACK_PITCH
    guard_x = right + 0.5
    assert not [n for n, y in row.track.items() if abs(y - guard_y) < 0.1
                and row.extent[n][0] < guard_x + 0.5 and row.extent[n][1] > left - 1.0], "guard on a track"
    block.rect(MET2, left - 0.5, guard_y - STUB / 2, guard_x + 0.16, guard_y + STUB / 2)
    block.rect(MET1, guard_x - STUB / 2, row.track["VDD"], guard_x + STUB / 2, guard_y)
    for y in (row.track["VDD"], guard_y):
        block.box(MET1, guard_x, y, 0.32, 0.32)
        block.box(VIA1, guard_x, y, 0.15, 0.15)

    # small caps with their top edges under the analog row
    cap_top = row.tap_y0 - 1.0
    bottom = cap_top - 0.14 - 7.0
    mim(block, hold_cap, bottom, 7.0, top=2.0)
    mim(block, coupling, cap_top - 0.14 - 5.0, 5.0, top=2.0)
    mim(block, ramp_cap, cap_top - 0.14 - 3.5, 3.5, top=2.0)
    y_low = snap(bottom - 0.14 - 1.0 + low.tap_y0)
    block.cell.add(gdstk.Reference(output_cell.cell, (0, y_low), x_reflection=True))
    lower = Flipped(low, y_low)
    lower_rail = y_low - rail_y(low)

    # XCh joins hold in both rows; its bottom plate and XCramp's go to the
    # analog row's substrate tap
    centre = bottom + 3.5
    riser(block, hold_x, centre, row.track["hold"], MET4)
    riser(block, hold_x, centre, lower.track["hold"], MET4)
    riser(block, hold_riser, cap_top - 0.14, rail_y(row), MET3, rail=True)
    riser(block, ramp_riser, cap_top - 0.14, rail_y(row), MET3, rail=True)
    riser(block, ramp_cap + 1.75, cap_top - 0.14 - 1.75, row.track["out"], MET4)
    riser(block, coupling_riser, cap_top - 0.14, row.track["out"], MET3)
    riser(block, coupling + 2.5, cap_top - 0.14 - 2.5, lower.track["gate"], MET4)

    # drivers over the analog row's channel
    top = Row(block, start, row.top + 1.6).place(drivers)
    top.taps()
    present = set(n for n, _, _, _ in top.stubs)
    for net, x in link_x.items():
        if net in present:
            top.reach(net, x)
    top.channel(ports=["AZ", "AZB"])
    for net in links[:-1]:
        link(block, [row, lower, top], net, link_x[net])

    # XCaz under the output row's channel: bottom plate on the VSS link,
    # top plate on met4 up the left edge to band_hold
    caz_top = min(lower.track.values()) - 1.6
    caz = link_x["VDD"] + 0.5
    mim(block, caz, caz_top - 0.14 - 31.6, 31.6, top=2.0)
    x = link_x["VSS"]
    block.rect(MET3, x - 0.2, caz_top - 0.5, x + 0.2, lower.track["VSS"])
    x = link_x["band_hold"]
    middle = caz + 15.8
    turn = caz_top + 0.6
    block.rect(MET4, middle - 0.3, caz_top - 0.14 - 15.8, middle + 0.3, turn + 0.3)
    block.rect(MET4, x - 0.3, turn - 0.3, middle + 0.3, turn + 0.3)
    riser(block, x, turn - 0.3, row.track["band_hold"], MET4)

    # Met4 shield over X and the VSS track beside it, tied by its own via
    # stack past the end of X. Every cap riser ends under the analog row's
    # diffusion, and the script stops if any met3 or met4 reaches the shield.
    x_left, x_right = row.extent["X"]
    y_x, y_vss = row.track["X"], row.track["VSS"]
    shield = (x_left - 0.5, y_x - 0.45, x_right + 1.0, y_vss + 0.3)
    for layer in (MET3, MET4):
        for polygon in block.cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (px0, py0), (px1, py1) = polygon.bounding_box()
            assert px1 <= shield[0] or px0 >= shield[2] or py1 <= shield[1] or py0 >= shield[3], \
                "riser under the X shield"
    tie = x_right + 0.6
    block.box(MET2, tie, y_vss, 0.5, 0.4)
    block.box(MET3, tie, y_vss, 0.6, 0.6)
    block.box(VIA2, tie, y_vss, 0.2, 0.2)
    block.box(VIA3, tie, y_vss, 0.2, 0.2)
    block.rect(MET4, x_left, y_x - 0.45, tie + 0.3, y_vss + 0.3)
    block.cell.flatten()
    return block


# ---------------------------------------------------------------------------
# col_sink: cascoded column sink, precharge and held gates
# ---------------------------------------------------------------------------
def col_sink():
    block = Block("col_sink")
    n, p = 0.42, 0.84
    strips = [
        device("nfet", n, 0.35, "VBN", "snk_gate", "vbn_hold", gap=1.0),
        device("nfet", 16.0, 4.0, "src_drain", "vbn_hold", "VSS", nf=4, gap=1.0),
        device("nhv", 8.0, 0.5, "COL", "vcas_hold", "src_drain", nf=4),
        device("nhv", 8.0, 0.5, "COL", "PRE", "VSS", nf=2, gap=1.4),
        device("nfet", n, 0.15, "snk_inner", "SNK", "VSS"),
        device("nfet", n, 0.15, "snk_gate", "snk_inner", "VSS", gap=1.4),
        device("pfet", n, 0.35, "VCAS", "snk_inner", "vcas_hold"),
        device("pfet", p, 0.15, "snk_inner", "SNK", "VDD"),
        device("pfet", p, 0.15, "snk_gate", "snk_inner", "VDD"),
    ]
    ports = ["COL", "VBN", "VCAS", "PRE", "SNK", "VDD", "VSS"]
    row = Row(block, 2.0, 0.0).place(strips)
    row.taps()

    # cascode hold cap under the cascode, bottom plate on VSS
    cascode = row.groups[2]
    centre = (cascode[1] + cascode[2]) / 2
    caps = [("vcas_hold", "VSS", 7.0)]
    holds = CapRow(caps, centre - 3.5, row.tap_y0 - 1.0)
    for net, x in holds.points:
        row.reach(net, x)
    row.channel(order=["vbn_hold", "vcas_hold", "VSS", "src_drain", "COL", "PRE",
                       "VBN", "VCAS", "snk_gate", "snk_inner", "SNK", "VDD"], ports=ports)
    holds.draw(block, row)
    return block


# ---------------------------------------------------------------------------
# Column: the cells stacked in the 55 um pitch, for pictures only
# ---------------------------------------------------------------------------
COLUMN_ORDER = ["col_sbias", "col_cmp", "col_cds", "col_sink"]


def column(blocks):
    top = gdstk.Cell("column")
    y = 0.0
    for name in COLUMN_ORDER:
        if name not in blocks:
            continue
        cell = blocks[name].cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        offset = (snap((PITCH - (x1 - x0)) / 2 - x0), snap(y - y0))
        top.add(gdstk.Reference(cell, offset))
        y += (y1 - y0) + 2.0
    top.add(gdstk.rectangle((0, 0), (PITCH, y - 2.0), layer=235, datatype=4))
    return top


CELLS = {"col_cds": col_cds, "col_sbias": col_sbias, "col_cmp": col_cmp, "col_sink": col_sink}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    blocks = {}
    for name, draw in CELLS.items():
        blocks[name] = draw()
        print(blocks[name].save(folder))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = column(blocks)
    library.add(top, *top.dependencies(True))
    path = os.path.join(folder, "column.gds")
    library.write_gds(path)
    print(path)


if __name__ == "__main__":
    main(sys.argv)
