#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tia1.py    klayout.db drawing of the tia1 core
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db


class Mos:
    """A schematic device: w is the total width of nf fingers, m copies."""

    def __init__(self, w, l, nf, m):
        self.w, self.l, self.nf, self.m = w, l, nf, m
        self.finger_w = round(w / nf, 3)
        self.fingers = nf * m


# ------------------------------------------------------------------------------
# Sizes, as in ip/tia1.spice
# ------------------------------------------------------------------------------

#                  w      l     nf    m
INPUT       = Mos(3840,  0.35, 768,  1)     # XM1
CASCODE     = Mos(800,   0.25, 160,  1)     # XM2
LOAD        = Mos(2080,  0.5,  1040, 1)     # XM3
LOAD_CASC   = Mos(1280,  0.5,  256,  1)     # XM4
SWITCH_N    = Mos(16,    0.15, 4,    1)     # XSL, XS*N
CLAMP       = Mos(20,    0.15, 4,    1)     # XCLP
SWITCH_P    = Mos(10,    0.35, 2,    1)     # XSLP
DRIVER_N    = Mos(1,     0.15, 1,    1)     # XI**N
DRIVER_P    = Mos(2,     0.15, 1,    1)     # XI**P
SUPPLY_CAP  = Mos(20,    20,   1,    3)     # XCSW

RES_W            = 1.41                 # res_high_po unit
RES_L            = 16.7
LOAD_RES_UNITS   = 112                  # XR3
RF_UNITS         = 9                    # XRF*
RL_UNITS         = 13                   # XRL*
RP_UNITS         = 13                   # XRP*
SEGMENT_UNITS    = (1, 2, 4, 8)         # XRS0* to XRS3*
SUPPLY_RES_L     = 250.0                # XRSW
SUPPLY_RES_UNITS = 10

MIM_W     = 7.07                        # cap_mim_m3_1 unit
MIM_L     = 7.07
CL_UNITS  = 40                          # XCL
CF_UNITS  = 7                           # XCF
CFL_UNITS = 5                           # XCFL
CPZ_UNITS = 12                          # XCPZ

# arrangement
INPUT_ROWS     = 8
CASCODE_ROWS   = 2
LOAD_ROWS      = 10
LOAD_CASC_ROWS = 3
LOAD_RES_ROWS  = 2
MIM_COLUMNS    = 8

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44),
}
PIN_TEXT = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# cut: size, space, enclosure by the metals on both sides
CUTS = {
    "licon": (0.17, 0.17, 0.0),
    "mcon":  (0.17, 0.19, 0.06),
    "via1":  (0.15, 0.17, 0.085),
    "via2":  (0.20, 0.20, 0.085),
    "via3":  (0.20, 0.20, 0.09),
}
VIA_BETWEEN = {("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
METALS = ["met1", "met2", "met3", "met4"]

SD         = 0.29     # source/drain contact column
ROW_GAP    = 0.45     # between the poly of stacked rows
RING_GAP   = 0.7      # guard ring to the devices
STRIP_GAP  = 0.6      # tap strip to the rows beside it
TAP_W      = 0.34
STRAP_W    = 0.5
STRAP_STEP = 1.0
TRACK_W    = 0.5
TRACK_STEP = 1.0

RES_HEAD   = 2.08     # contact head of a res_high_po unit
RES_GAP    = 0.48
MIM_ENC    = 0.2      # met3 around capm
MIM_GAP    = 1.25     # between bottom plates


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def nm(value):
    return int(round(value * 1000))


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.straps = {}          # net: Box of its met2 strap, in this cell
        self.bottom = 0.0

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        assert box.width > 0 and box.height > 0, (layer, x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(box.x1), nm(box.y1), nm(box.x2), nm(box.y2)))
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x1, box.y1, box.x2, box.y2)

    def cuts(self, cut, box, margin_x=None, margin_y=None, pitch=None):
        """Fill box, less the margins, with as many centred cuts as fit."""
        size, space, enclosure = CUTS[cut]
        margin_x = enclosure if margin_x is None else margin_x
        margin_y = margin_x if margin_y is None else margin_y
        step = pitch or size + space
        placed = []
        for axis in (0, 1):
            low, high = (box.x1, box.x2) if axis == 0 else (box.y1, box.y2)
            margin = margin_x if axis == 0 else margin_y
            room = high - low - 2 * margin
            count = int((room - size) / step + 1e-6) + 1
            assert room >= size - 1e-6, f"no room for {cut} in {low}..{high}"
            span = (count - 1) * step + size
            start = math.floor((low + (high - low - span) / 2) / 0.005 + 1e-6) * 0.005
            placed.append([start + k * step for k in range(count)])
        for x in placed[0]:
            for y in placed[1]:
                self.rect(cut, x, y, x + size, y + size)

    def via(self, lower, upper, box):
        """Cuts from metal lower up to metal upper over box, with both metals drawn there."""
        first, last = METALS.index(lower), METALS.index(upper)
        for low, high in zip(METALS[first:last], METALS[first + 1:last + 1]):
            self.box(low, box)
            self.box(high, box)
            self.cuts(VIA_BETWEEN[(low, high)], box)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(nm(x), nm(y))))

    def label(self, layer, box, text):
        number = PIN_TEXT[layer]
        self.cell.shapes(self.layout.layer(number, 16)).insert(
            db.Box(nm(box.x1), nm(box.y1), nm(box.x2), nm(box.y2)))
        centre = db.Trans(nm((box.x1 + box.x2) / 2), nm((box.y1 + box.y2) / 2))
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(text, centre))


def cut_column(cell, cut, x1, x2, y1, y2, margin):
    cell.cuts(cut, Box(x1, y1, x2, y2), 0.0, margin)


# ------------------------------------------------------------------------------
# MOS row: fingers with shared diffusion, gates joined by a poly bar on top
# ------------------------------------------------------------------------------

def mos_row(layout, name, kind, finger_w, l, nf, dummies=0, lvt=False):
    cell = Cell(layout, name)
    row = SimpleNamespace()
    pitch = l + SD
    count = nf + 2 * dummies
    x_end = snap(count * pitch + SD)
    w = finger_w
    assert dummies in (0, 1) and (dummies == 0 or nf % 2 == 0)

    cell.rect("diff", 0, 0, x_end, w)
    cell.rect("nsdm" if kind == "n" else "psdm", -0.125, -0.125, x_end + 0.125, w + 0.125)
    if lvt:
        cell.rect("lvtn", -0.18, -0.18, x_end + 0.18, w + 0.18)

    # source and drain columns
    bus = snap(min(w / 2 - 0.1, 2.4))
    row.s_bus, row.d_bus = (0.0, bus), (snap(w - bus), w)
    cell.rect("met1", 0, 0, x_end, bus)
    cell.rect("met1", 0, w - bus, x_end, w)
    for index in range(count + 1):
        x = snap(index * pitch)
        outer = index < dummies or index > count - dummies
        real = index - dummies
        source = outer or real % 2 == 0
        cell.rect("li", x + 0.06, -0.42 if outer else -0.02, x + 0.23, w + 0.02)
        cut_column(cell, "licon", x + 0.06, x + 0.23, 0, w, 0.12)
        y1, y2 = row.s_bus if source else row.d_bus
        cut_column(cell, "mcon", x + 0.06, x + 0.23, y1, y2, 0.06)

    # gates
    first = snap(dummies * pitch + SD)
    last = snap((dummies + nf - 1) * pitch + SD + l)
    for finger in range(dummies, dummies + nf):
        x = snap(finger * pitch + SD)
        cell.rect("poly", x, -0.13, x + l, w + 0.13)
    if last - first < 0.4:
        middle = (first + last) / 2
        first, last = snap(middle - 0.2), snap(middle + 0.2)
    cell.rect("poly", first, w + 0.13, last, w + 0.52)
    contacts = Box(first, w + 0.25, last, w + 0.42)
    cell.cuts("licon", contacts, 0.08, 0.0)
    cell.rect("npc", first - 0.02, w + 0.13, last + 0.02, w + 0.52)
    cell.box("li", contacts)
    cell.cuts("mcon", contacts, 0.06, 0.0, pitch=0.36)
    cell.rect("met1", first, w + 0.19, last, w + 0.48)
    row.g_bar = (snap(w + 0.19), snap(w + 0.48))
    row.g_span = (first, last)

    # dummy gates, tied to the outer source
    for finger in ([0, count - 1] if dummies else []):
        x = snap(finger * pitch + SD)
        middle = x + l / 2
        cell.rect("poly", x, -0.52, x + l, w + 0.13)
        if l < 0.33:
            cell.rect("poly", middle - 0.165, -0.52, middle + 0.165, -0.13)
        cell.rect("licon", middle - 0.085, -0.42, middle + 0.085, -0.25)
        cell.rect("npc", middle - 0.185, -0.52, middle + 0.185, -0.13)
        if finger == 0:
            cell.rect("li", 0.06, -0.42, middle + 0.165, -0.25)
        else:
            cell.rect("li", middle - 0.165, -0.42, x_end - 0.06, -0.25)

    row.cell, row.width = cell, x_end
    row.low = -0.52 if dummies else -0.13
    row.high = snap(w + 0.52)
    return row


# ------------------------------------------------------------------------------
# Guard ring and straps
# ------------------------------------------------------------------------------

def guard_ring(cell, inner, kind):
    """A tap ring around inner, p taps for kind n; met1 on its bottom and top sides."""
    outer = inner.grown(TAP_W)
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    implant = "psdm" if kind == "n" else "nsdm"
    for index, side in enumerate(sides):
        cell.box("tap", side)
        cell.box("li", side)
        cell.box(implant, side.grown(0.125))
        if index < 2:
            cell.cuts("licon", side, 0.15, 0.085)
            cell.box("met1", side)
            cell.cuts("mcon", side, 0.15, 0.085, pitch=0.36)
        else:
            cell.cuts("licon", Box(side.x1, side.y1 + 0.2, side.x2, side.y2 - 0.2), 0.085, 0.0)
    if kind == "p":
        cell.box("nwell", outer.grown(0.18))
    return outer


def add_straps(cell, nets_left, nets_right, left, right, bottom, top):
    """Vertical met2 straps beside a block, innermost first."""
    for side, nets, edge in ((-1, nets_left, left), (1, nets_right, right)):
        for index, net in enumerate(nets):
            near = edge + side * (0.6 + index * STRAP_STEP)
            far = near + side * STRAP_W
            cell.straps[net] = cell.rect("met2", near, bottom, far, top)


def tie(cell, net, y1, y2, reach):
    """Run met1 from a horizontal bus at y1..y2 out to the strap of net, and via down to it."""
    strap = cell.straps[net]
    if strap.x2 <= reach:
        cell.rect("met1", strap.x1, y1, reach, y2)
    else:
        cell.rect("met1", reach, y1, strap.x2, y2)
    middle, half = (y1 + y2) / 2, max(y2 - y1, 0.34) / 2
    cell.via("met1", "met2", Box(strap.x1, middle - half, strap.x2, middle + half))


# ------------------------------------------------------------------------------
# MOS block: rows of fingers in a guard ring, each terminal on a strap
# ------------------------------------------------------------------------------

def mos_block(layout, name, kind, rows, ring_net, left, right):
    """rows: (Row, {"s": net, "d": net, "g": net}); left and right: strap nets, innermost first."""
    cell = Cell(layout, name)
    placed, strips, y = [], [], 0.0
    for index, (row, nets) in enumerate(rows):
        if index:
            # a tap strip between rows keeps every diffusion within latch-up reach of a tap
            strips.append(snap(y + STRIP_GAP - ROW_GAP))
            y = snap(strips[-1] + TAP_W + STRIP_GAP)
        y = snap(y - row.low)
        cell.place(row.cell, 0, y)
        placed.append((row, nets, y))
        y = snap(y + row.high + ROW_GAP)
    width = max(row.width for row, _, _ in placed)
    inner = Box(0, placed[0][2] + placed[0][0].low, width, y - ROW_GAP).grown(RING_GAP)
    outer = guard_ring(cell, inner, kind)
    for strip in strips:
        side = Box(inner.x1, strip, inner.x2, strip + TAP_W)
        cell.box("tap", side)
        cell.box("li", side)
        cell.box("psdm" if kind == "n" else "nsdm", side.grown(0.125))
        cell.cuts("licon", side, 0.15, 0.085)
    bottom, top = outer.y1 - (0.18 if kind == "p" else 0), outer.y2
    add_straps(cell, left, right, outer.x1 - (0.18 if kind == "p" else 0),
               outer.x2 + (0.18 if kind == "p" else 0), bottom, top)

    for row, nets, y in placed:
        for terminal, (y1, y2) in (("s", row.s_bus), ("d", row.d_bus), ("g", row.g_bar)):
            low, high = row.g_span if terminal == "g" else (0.0, row.width)
            reach = low if cell.straps[nets[terminal]].x2 <= 0 else high
            tie(cell, nets[terminal], y + y1, y + y2, reach)
    for y1, y2 in ((outer.y1, inner.y1), (inner.y2, outer.y2)):
        reach = outer.x1 if cell.straps[ring_net].x2 <= 0 else outer.x2
        tie(cell, ring_net, y1, y2, reach)
    cell.bottom = bottom
    return cell


def split(total, parts, even):
    """Finger counts of parts rows, as equal as possible; even counts where asked."""
    unit = 2 if even else 1
    groups = total // unit
    counts = [(groups // parts + (1 if index < groups % parts else 0)) * unit for index in range(parts)]
    assert sum(counts) == total, (total, parts)
    return counts


# ------------------------------------------------------------------------------
# res_high_po units in a row, in a p tap ring
# ------------------------------------------------------------------------------

def res_unit(layout, name, w, l):
    cell = Cell(layout, name)
    length = snap(2 * RES_HEAD + l)
    cell.rect("poly", 0, 0, w, length)
    cell.rect("npc", -0.095, -0.095, w + 0.095, length + 0.095)
    cell.rect("polyres", 0, RES_HEAD, w, RES_HEAD + l)
    cell.length = length
    cell.heads = (Box(0.05, 0.03, w - 0.05, RES_HEAD + 0.055),
                  Box(0.05, length - RES_HEAD - 0.055, w - 0.05, length - 0.03))

    # contact heads, slots of 0.19 x 2 um as the kit draws them
    slots = max(1, int((w - 0.51 + 0.52) / 0.71 + 1e-6))
    gap = (w - 2 * 0.255 - slots * 0.19) / max(1, slots - 1) if slots > 1 else 0
    for head, (y1, y2) in zip(cell.heads, ((0.08, RES_HEAD), (length - RES_HEAD, length - 0.08))):
        for index in range(slots):
            x = snap(0.255 + index * (0.19 + gap)) if slots > 1 else snap((w - 0.19) / 2)
            cell.rect("licon", x, y1, x + 0.19, y2)
        cell.rect("li", 0, y1 - 0.08, w, y2 + 0.08)
        cell.box("met1", head)
        cell.cuts("mcon", head, 0.08, 0.08, pitch=0.36)
    return cell


def res_row(cell, unit, count, x0, y0):
    """count units side by side from x0; returns their x."""
    w = RES_W
    step = snap(w + RES_GAP)
    xs = [snap(x0 + index * step) for index in range(count)]
    for x in xs:
        cell.place(unit, x, y0)
    body = Box(xs[0], y0, xs[-1] + w, y0 + unit.length)
    cell.box("rpm", body.grown(0.2))
    cell.box("psdm", body.grown(0.4))
    return xs


# ------------------------------------------------------------------------------
# MIM units: bottom plates on met3, top plates on met4
# ------------------------------------------------------------------------------

def mim_unit(layout, name):
    cell = Cell(layout, name)
    cell.rect("capm", 0, 0, MIM_W, MIM_L)
    cell.rect("met3", -MIM_ENC, -MIM_ENC, MIM_W + MIM_ENC, MIM_L + MIM_ENC)
    cell.rect("met4", 0.15, 0.15, MIM_W - 0.15, MIM_L - 0.15)
    cell.cuts("via3", Box(0, 0, MIM_W, MIM_L), 0.4, 0.4, pitch=0.8)
    return cell


def res_block(layout, name, unit, rows, per_row):
    """rows of per_row units with a dummy at each end, in a p tap ring on vss."""
    cell = Cell(layout, name)
    placed = []
    for index in range(rows):
        y = snap(index * (unit.length + 1.5))
        xs = res_row(cell, unit, per_row + 2, 0.0, y)
        placed.append((xs[1:-1], y))
    body = Box(0.0, 0.0, xs[-1] + RES_W, placed[-1][1] + unit.length)
    inner = body.grown(0.8)
    outer = guard_ring(cell, inner, "n")
    cell.box("psdm", outer.grown(0.125))

    # dummies tied to the ring
    for x in (xs[0], xs[-1]):
        cell.rect("met1", x + 0.05, outer.y1, x + RES_W - 0.05, outer.y2)
    cell.via("met1", "met2", Box(outer.x1 + 0.3, outer.y1, outer.x1 + 0.8, inner.y1))
    cell.straps["vss"] = Box(outer.x1 + 0.3, outer.y1, outer.x1 + 0.8, inner.y1)
    cell.bottom, cell.outer, cell.rows = outer.y1, outer, placed
    return cell


def res_string(layout, name, unit, count, taps):
    """count units in series, turning at alternate ends; taps: {boundary: net}, 0 to count."""
    cell = res_block(layout, name, unit, 1, count)
    xs, y = cell.rows[0]
    bottom, top = (head.moved(0, y) for head in unit.heads)
    for index in range(1, count):
        head = top if index % 2 else bottom
        cell.rect("met1", xs[index - 1] + head.x1, head.y1, xs[index] + head.x2, head.y2)
    for boundary, net in taps.items():
        if boundary in (0, count):
            unit_index = 0 if boundary == 0 else count - 1
            middle = xs[unit_index] + RES_W / 2
            at_top = (count - 1) % 2 == 0 if boundary == count else False
        else:
            middle = xs[boundary] - RES_GAP / 2
            at_top = boundary % 2 == 1
        head = top if at_top else bottom
        contact = Box(middle - STRAP_W / 2, head.y1 + 0.3, middle + STRAP_W / 2, head.y2 - 0.3)
        cell.via("met1", "met2", contact)
        cell.straps[net] = cell.rect("met2", contact.x1, cell.bottom, contact.x2, contact.y2)
    return cell


def res_parallel(layout, name, unit, rows, per_row, net_top, net_bottom):
    cell = res_block(layout, name, unit, rows, per_row)
    x_bottom, x_top = None, None
    for xs, y in cell.rows:
        bottom, top = (head.moved(0, y) for head in unit.heads)
        for head, net in ((bottom, net_bottom), (top, net_top)):
            cell.rect("met1", xs[0] + head.x1, head.y1, xs[-1] + head.x2, head.y2)
        x_bottom, x_top = xs[1] + RES_W / 2, xs[4] + RES_W / 2
        for head, middle in ((bottom, x_bottom), (top, x_top)):
            cell.via("met1", "met2", Box(middle - STRAP_W / 2, head.y1 + 0.3, middle + STRAP_W / 2, head.y2 - 0.3))
    last = cell.rows[-1][1]
    for net, middle, head in ((net_bottom, x_bottom, unit.heads[0]), (net_top, x_top, unit.heads[1])):
        cell.straps[net] = cell.rect("met2", middle - STRAP_W / 2, cell.bottom, middle + STRAP_W / 2,
                                     last + head.y2 - 0.3)
    return cell


# ------------------------------------------------------------------------------
# MIM array: neighbours with the same plate nets are joined
# ------------------------------------------------------------------------------

def mim_block(layout, name, unit, groups, columns):
    """groups: (count, top net, bottom net), filled in rows from the bottom left."""
    cell = Cell(layout, name)
    step = snap(MIM_W + 2 * MIM_ENC + MIM_GAP)
    grid = {}
    index = 0
    for count, top, bottom in groups:
        for _ in range(count):
            grid[(index // columns, index % columns)] = (top, bottom)
            index += 1
    for (row, column) in grid:
        cell.place(unit, column * step, row * step)

    for (row, column), (top, bottom) in grid.items():
        x, y = column * step, row * step
        for neighbour, horizontal in (((row, column + 1), True), ((row + 1, column), False)):
            if neighbour not in grid:
                continue
            other_top, other_bottom = grid[neighbour]
            if other_bottom == bottom:
                if horizontal:
                    cell.rect("met3", x + MIM_W, y - MIM_ENC, x + step, y + MIM_L + MIM_ENC)
                else:
                    cell.rect("met3", x - MIM_ENC, y + MIM_L, x + MIM_W + MIM_ENC, y + step)
            if other_top == top:
                if horizontal:
                    cell.rect("met4", x + MIM_W - 0.2, y + 2.5, x + step + 0.2, y + MIM_L - 2.5)
                else:
                    cell.rect("met4", x + 2.5, y + MIM_L - 0.2, x + MIM_W - 2.5, y + step + 0.2)

    # plates out to straps on the left, bottoms on met3 near the top of a row, tops on met4 near its foot
    nets = []
    for count, top, bottom in groups:
        for net, layer in ((bottom, "met3"), (top, "met4")):
            if (net, layer) not in nets:
                nets.append((net, layer))
    used = set()
    for index, (net, layer) in enumerate(nets):
        rows = [r for (r, c), plates in grid.items() if c == 0 and plates[1 if layer == "met3" else 0] == net]
        assert rows, f"{net} has no unit in the first column of {name}"
        row = min(rows)
        assert (row, layer) not in used, f"two {layer} taps in row {row} of {name}"
        used.add((row, layer))
        y = row * step
        band = (y + MIM_L + MIM_ENC - 1.0, y + MIM_L + MIM_ENC) if layer == "met3" else (y + 0.15, y + 1.15)
        strap_x = -(2.0 + index * STRAP_STEP)
        cell.rect(layer, strap_x - STRAP_W, band[0], 0.5 if layer == "met4" else 0.0, band[1])
        cell.via("met2", layer, Box(strap_x - STRAP_W, band[0], strap_x, band[1]))
        cell.straps[net] = cell.rect("met2", strap_x - STRAP_W, -MIM_ENC, strap_x, band[1])
    cell.bottom = -MIM_ENC
    return cell


# ------------------------------------------------------------------------------
# Blocks of tia1
# ------------------------------------------------------------------------------

BITS = [("low_gain", "low_n", "low_on", "low_off")] + [
    (f"pz{bit}", f"pz{bit}_n", f"pz{bit}_t", f"pz{bit}_b") for bit in range(4)]
SWITCHES = [("lowf", "pre", "low_on", "low_off"), ("seg0", "seg1", "pz0_b", "pz0_t"),
            ("seg1", "seg2", "pz1_b", "pz1_t"), ("seg2", "seg3", "pz2_b", "pz2_t"),
            ("seg3", "pzo", "pz3_b", "pz3_t")]
QUIET = ["in", "pre", "pzo", "lowf", "seg0", "seg1", "seg2", "seg3", "vpb", "vcp", "vcn", "lsrc"]
SUPPLIES = ["vdd_fe", "vdd", "vdd_sw", "vss"]
PORTS = ["in", "pre", "pzo", "vpb", "vcp", "vcn", "low_gain", "pz0", "pz1", "pz2", "pz3",
         "vdd_fe", "vdd", "vss"]


def rows_of(layout, name, kind, device, rows, nets, dummies=0, lvt=False):
    counts = split(device.fingers, rows, even=dummies > 0)
    cells = {}
    for count in sorted(set(counts)):
        cells[count] = mos_row(layout, f"{name}_{count}", kind, device.finger_w, device.l, count, dummies, lvt)
    return [(cells[count], nets) for count in counts]


def input_block(layout):
    rows = rows_of(layout, "input_row", "n", INPUT, INPUT_ROWS, {"s": "vss", "d": "casc", "g": "in"}, dummies=1)
    rows += rows_of(layout, "cascode_row", "n", CASCODE, CASCODE_ROWS, {"s": "casc", "d": "pre", "g": "vcn"})
    return mos_block(layout, "input", "n", rows, "vss", ["vss", "in", "vcn"], ["casc", "pre"])


def load_block(layout):
    rows = rows_of(layout, "load_row", "p", LOAD, LOAD_ROWS, {"s": "lsrc", "d": "ldrn", "g": "vpb"}, lvt=True)
    rows += rows_of(layout, "load_casc_row", "p", LOAD_CASC, LOAD_CASC_ROWS,
                    {"s": "ldrn", "d": "pre", "g": "vcp"}, lvt=True)
    return mos_block(layout, "load", "p", rows, "vdd_fe", ["vdd_fe", "vpb", "vcp", "lsrc"], ["ldrn", "pre"])


def switch_blocks(layout):
    row_n = mos_row(layout, "switch_n_row", "n", SWITCH_N.finger_w, SWITCH_N.l, SWITCH_N.fingers)
    row_p = mos_row(layout, "switch_p_row", "p", SWITCH_P.finger_w, SWITCH_P.l, SWITCH_P.fingers, lvt=True)
    sides = []
    for first, second, _, _ in SWITCHES:
        sides += [net for net in (first, second) if net not in sides]
    # only the range switch is a transmission gate, the string's are nfets
    blocks = []
    for name, kind, row, gate, ring, chosen in (("switch_n", "n", row_n, 2, "vss", SWITCHES),
                                                ("switch_p", "p", row_p, 3, "vdd_sw", SWITCHES[:1])):
        rows = [(row, {"d": item[0], "s": item[1], "g": item[gate]}) for item in chosen]
        blocks.append(mos_block(layout, name, kind, rows, ring, [ring] + [item[gate] for item in chosen],
                                [net for net in sides if any(net in item[:2] for item in chosen)]))
    return blocks


def driver_blocks(layout):
    row_n = mos_row(layout, "driver_n_row", "n", DRIVER_N.finger_w, DRIVER_N.l, DRIVER_N.fingers)
    row_p = mos_row(layout, "driver_p_row", "p", DRIVER_P.finger_w, DRIVER_P.l, DRIVER_P.fingers)
    rows_n, rows_vdd, rows_sw = [], [], []
    for pin, inverted, true, complement in BITS:
        for source, drain in ((pin, inverted), (inverted, true), (true, complement)):
            rows_n.append((row_n, {"s": "vss", "g": source, "d": drain}))
        rows_vdd.append((row_p, {"s": "vdd", "g": pin, "d": inverted}))
        rows_sw += [(row_p, {"s": "vdd_sw", "g": inverted, "d": true}),
                    (row_p, {"s": "vdd_sw", "g": true, "d": complement})]
    pins = [bit[0] for bit in BITS]
    inverted = [bit[1] for bit in BITS]
    outputs = [net for bit in BITS for net in bit[2:]]
    return [mos_block(layout, "driver_n", "n", rows_n, "vss", ["vss"] + pins + inverted, outputs),
            mos_block(layout, "driver_vdd", "p", rows_vdd, "vdd", ["vdd"] + pins, inverted),
            mos_block(layout, "driver_sw", "p", rows_sw, "vdd_sw", ["vdd_sw"] + inverted, outputs)]


def clamp_block(layout):
    row = mos_row(layout, "clamp_row", "n", CLAMP.finger_w, CLAMP.l, CLAMP.fingers, lvt=True)
    return mos_block(layout, "clamp", "n", [(row, {"s": "in", "d": "pre", "g": "pre"})], "vss",
                     ["vss", "in"], ["pre"])


def feedback_block(layout, unit):
    chain = [("lowf", RL_UNITS), ("in", RF_UNITS), ("pre", RP_UNITS)]
    chain += [(f"seg{bit}", units) for bit, units in enumerate(SEGMENT_UNITS)] + [("pzo", 0)]
    taps, boundary = {}, 0
    for net, units in chain:
        taps[boundary] = net
        boundary += units
    return res_string(layout, "feedback", unit, boundary, taps)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "tia1")
    unit = res_unit(layout, "res_unit", RES_W, RES_L)
    supply_unit = res_unit(layout, "res_supply_unit", RES_W, snap(SUPPLY_RES_L / SUPPLY_RES_UNITS))
    mim = mim_unit(layout, "mim_unit")
    cap_row = mos_row(layout, "supply_cap_row", "n", SUPPLY_CAP.finger_w, SUPPLY_CAP.l, SUPPLY_CAP.fingers)

    blocks = [
        mim_block(layout, "mim", mim, [(CFL_UNITS, "lowf", "in"), (CF_UNITS, "pre", "in"),
                                       (CPZ_UNITS, "pre", "pzo"), (CL_UNITS, "pre", "vss")], MIM_COLUMNS),
        feedback_block(layout, unit),
        clamp_block(layout),
        input_block(layout),
        load_block(layout),
        res_parallel(layout, "load_res", unit, LOAD_RES_ROWS, LOAD_RES_UNITS // LOAD_RES_ROWS, "vdd_fe", "lsrc"),
        *switch_blocks(layout),
        *driver_blocks(layout),
        res_string(layout, "supply_res", supply_unit, SUPPLY_RES_UNITS, {0: "vdd", SUPPLY_RES_UNITS: "vdd_sw"}),
        mos_block(layout, "supply_cap", "n", [(cap_row, {"s": "vss", "d": "vss", "g": "vdd_sw"})], "vss",
                  ["vss"], ["vdd_sw"]),
    ]

    # blocks in one row above the routing channel
    stubs, x = {}, 0.0
    for block in blocks:
        box = block.cell.dbbox()
        dx, dy = snap(x - box.left), snap(-block.bottom)
        top.place(block, dx, dy)
        for net, strap in block.straps.items():
            stubs.setdefault(net, []).append(strap.moved(dx, dy))
        x = snap(x + box.width() + 3.0)

    # channel, one met3 track a net, the amplifier's own nets nearest the blocks
    routed = [net for net in stubs if len(stubs[net]) > 1 or net in PORTS]
    routed.sort(key=lambda net: (net in SUPPLIES, net not in QUIET, min(stub.x1 for stub in stubs[net])))
    for index, net in enumerate(routed):
        y2 = snap(-1.5 - index * TRACK_STEP)
        y1 = snap(y2 - TRACK_W)
        x1 = min(stub.x1 for stub in stubs[net])
        top.rect("met3", x1, y1, max(stub.x2 for stub in stubs[net]), y2)
        for stub in stubs[net]:
            top.rect("met2", stub.x1, y1, stub.x2, stub.y1 + 0.5)
            top.via("met2", "met3", Box(stub.x1, y1, stub.x2, y2))
        if net in PORTS:
            top.label("met3", Box(x1, y1, x1 + 1.0, y2), net)
    for net in PORTS:
        assert net in stubs, f"port {net} is not drawn"

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia1.gds"))
