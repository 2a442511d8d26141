# ============================================================================
# devices.py    SKY130 device and via shapes for gdstk
# ============================================================================

import math

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLYRES  = (66, 13)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)
RPM      = (86, 20)
NPC      = (95, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
BOUNDARY = (235, 4)

LABEL    = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN      = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box (the box already holds the enclosure)."""
    pitch = size + space
    count_x = max(1, int(math.floor((x1 - x0 + space) / pitch + 1e-9)))
    count_y = max(1, int(math.floor((y1 - y0 + space) / pitch + 1e-9)))
    start_x = snap((x0 + x1) / 2 - (count_x * pitch - space) / 2)
    start_y = snap((y0 + y1) / 2 - (count_y * pitch - space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            cx = start_x + i * pitch
            cy = start_y + j * pitch
            rect(cell, layer, cx, cy, cx + size, cy + size)


def label(cell, layer, text, x, y):
    """Text on both the label and the pin purpose of a metal."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via1(cell, x, y):
    """met1 to met2 at a centre; both metals get their end enclosure in y."""
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(cell, x, y, top):
    """Via stack from met1 up to met3 or met4, centred on a point."""
    via1(cell, x, y)
    rect(cell, MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via2(cell, x, y)
    if top == MET4:
        via3(cell, x, y)


# ----------------------------------------------------------------------------
# MOS island
# ----------------------------------------------------------------------------
# One diffusion strip with its gates side by side. Every source/drain stripe
# is contacted on li and met1, and every gate has its contact above the
# diffusion on one li strap, so all gates of an island share a net.

SD = 0.29
GATE_GAP = {"n": 0.19, "p": 0.235}


def gate_top(kind):
    """Top of the gate poly above the diffusion."""
    return GATE_GAP[kind] + 0.25


def stripe_width(lengths):
    """Short gates get wider stripes, so that gate and stripe stubs keep apart."""
    if min(lengths) < 0.3:
        return 0.7
    return SD if min(lengths) >= 1 else 0.5


def island_width(lengths):
    return stripe_width(lengths) * (len(lengths) + 1) + sum(lengths)


def island(cell, x, y, width, lengths, kind):
    """Draws the island; returns stripe centres and gate centres."""
    sd = stripe_width(lengths)
    stripes, gates = [x + sd / 2], []
    gap = GATE_GAP[kind]
    cursor = x + sd
    for length in lengths:
        gates.append(cursor + length / 2)
        rect(cell, POLY, cursor, y - 0.13, cursor + length, y + width + gap + 0.25)
        if length < 0.27:
            # a gate narrower than its contact gets a landing pad off the diffusion
            rect(cell, POLY, cursor + length / 2 - 0.135, y + width + gap - 0.08,
                 cursor + length / 2 + 0.135, y + width + gap + 0.25)
        rect(cell, LICON, cursor + length / 2 - 0.085, y + width + gap,
             cursor + length / 2 + 0.085, y + width + gap + 0.17)
        cursor += length
        stripes.append(cursor + sd / 2)
        cursor += sd
    rect(cell, DIFF, x, y, cursor, y + width)
    rect(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, cursor + 0.125, y + width + 0.125)

    # gate strap
    rect(cell, NPC, gates[0] - 0.185, y + width + gap - 0.1, gates[-1] + 0.185, y + width + gap + 0.27)
    rect(cell, LI, gates[0] - 0.175, y + width + gap, gates[-1] + 0.175, y + width + gap + 0.17)

    # source and drain stripes
    count = int(math.floor((width - 0.12 + 0.17) / 0.34))
    offset = snap((width - (count * 0.34 - 0.17)) / 2)
    first = snap(y + offset)
    last = first + (count - 1) * 0.34 + 0.17
    for sx in stripes:
        for k in range(count):
            cy = first + k * 0.34
            rect(cell, LICON, sx - 0.085, cy, sx + 0.085, cy + 0.17)
        rect(cell, LI, sx - 0.085, first - 0.08, sx + 0.085, last + 0.08)
        cuts(cell, MCON, sx - 0.085, first, sx + 0.085, last, 0.17, 0.19)
        rect(cell, MET1, sx - 0.13, first - 0.06, sx + 0.13, last + 0.06)
    return stripes, gates


def gate_contact(cell, gx, top, kind):
    """mcon on the gate strap at gate centre gx; top is the diffusion top."""
    gap = GATE_GAP[kind]
    rect(cell, MCON, gx - 0.085, top + gap, gx + 0.085, top + gap + 0.17)
    rect(cell, MET1, gx - 0.13, top + gap - 0.06, gx + 0.13, top + gap + 0.23)


# ----------------------------------------------------------------------------
# Tap ring
# ----------------------------------------------------------------------------
# Tap, li and licons only, so that stubs can cross it in met1. A ring is
# tied to its rail by a stub from ring_tie.

RING = 0.41


def ring(cell, x0, y0, x1, y1, kind):
    """Ring whose inner edge is the box (x0, y0, x1, y1); kind of the devices inside."""
    implant = PSDM if kind == "n" else NSDM
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI, sx0, sy0, sx1, sy1)
    rect(cell, implant, outer[0] - 0.125, outer[1] - 0.125, x0 + 0.125, outer[3] + 0.125)
    rect(cell, implant, x1 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    rect(cell, implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    rect(cell, implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts(cell, LICON, sx0 + 0.5, sy0 + 0.12, sx1 - 0.5, sy1 - 0.12, 0.17, 0.17)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts(cell, LICON, sx0 + 0.12, sy0 + 0.3, sx1 - 0.12, sy1 - 0.3, 0.17, 0.17)
    if kind == "p":
        rect(cell, NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


def ring_tie(cell, x, y):
    """mcon and met1 pad on a ring's li at a centre point."""
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, MET1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)


# ----------------------------------------------------------------------------
# res_high_po unit
# ----------------------------------------------------------------------------
# Straight body along x, with the kit's 2.16 um contact heads at both ends.

HEAD = 2.08


def resistor(cell, x, y, width, length):
    """Body from x to x + length, centred on y; returns the two head starts.

    RPM, NPC and PSDM are left to the caller, which covers a whole array with
    one box of each (0.2 um beyond the poly ends, 0.29 um beside the bars)."""
    half = width / 2
    rect(cell, POLY, x - HEAD, y - half, x + length + HEAD, y + half)
    rect(cell, POLYRES, x, y - half, x + length, y + half)
    heads = []
    for start in (x - 2.0, x + length):
        rect(cell, LICON, start, y - 0.095, start + 2.0, y + 0.095)
        rect(cell, LI, start - 0.08, y - half, start + 2.08, y + half)
        heads.append(start)
    return heads


def resistor_tap(cell, x, y):
    """mcon and met1 pad on a resistor head."""
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, MET1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)


# ----------------------------------------------------------------------------
# MIM unit
# ----------------------------------------------------------------------------

def mim(cell, x, y, width, length):
    """capm from (x, y), with via3 columns under met4 stripes and one met4 bar
    across them at mid height; the met3 plate is the caller's.

    The top plate is met4 stripes, not a full sheet, because Magic counts
    met4 over capm as met4 to met3 wiring capacitance on top of the MIM."""
    rect(cell, CAPM, x, y, x + width, y + length)
    columns = int(math.floor((width - 0.8) / 4.0)) + 1
    rows = int(math.floor((length - 0.8) / 2.0)) + 1
    start_x = snap(x + (width - (columns - 1) * 4.0) / 2)
    start_y = snap(y + (length - (rows - 1) * 2.0) / 2)
    for i in range(columns):
        cx = start_x + i * 4.0
        for j in range(rows):
            cy = start_y + j * 2.0
            rect(cell, VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        rect(cell, MET4, cx - 0.4, start_y - 0.4, cx + 0.4, start_y + (rows - 1) * 2.0 + 0.4)
    middle = snap(y + length / 2)
    rect(cell, MET4, start_x - 0.4, middle - 0.4, start_x + (columns - 1) * 4.0 + 0.4, middle + 0.4)
    return middle


# ----------------------------------------------------------------------------
# MOS island with gates of several nets
# ----------------------------------------------------------------------------
# Series stacks and gates of different nets share one diffusion. Each run of
# neighbouring gates on one net gets its own li strap.

def island_gates(cell, x, y, width, lengths, gates, kind, sd=None):
    """Draws the island; returns stripe centres and (net, x) of the first gate of each run.

    sd can narrow the stripes of short gates, but a stripe stub then passes
    too close to a gate contact above the diffusion, so the caller contacts
    such a strap beside the island instead."""
    sd = sd or stripe_width(lengths)
    stripes, centres = [x + sd / 2], []
    gap = GATE_GAP[kind]
    strap = y + width + gap
    cursor = x + sd
    for length in lengths:
        centre = cursor + length / 2
        centres.append(centre)
        rect(cell, POLY, cursor, y - 0.13, cursor + length, strap + 0.25)
        if length < 0.27:
            rect(cell, POLY, centre - 0.135, strap - 0.08, centre + 0.135, strap + 0.25)
        rect(cell, LICON, centre - 0.085, strap, centre + 0.085, strap + 0.17)
        cursor += length
        stripes.append(cursor + sd / 2)
        cursor += sd
    rect(cell, DIFF, x, y, cursor, y + width)
    rect(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, cursor + 0.125, y + width + 0.125)

    # gate straps, one for each run
    rect(cell, NPC, centres[0] - 0.185, strap - 0.1, centres[-1] + 0.185, strap + 0.27)
    runs = []
    for index, net in enumerate(gates):
        if index and gates[index - 1] == net:
            runs[-1][2] = centres[index]
        else:
            runs.append([net, centres[index], centres[index]])
    for net, first, last in runs:
        rect(cell, LI, first - 0.175, strap, last + 0.175, strap + 0.17)

    # source and drain stripes
    count = int(math.floor((width - 0.12 + 0.17) / 0.34))
    offset = snap((width - (count * 0.34 - 0.17)) / 2)
    first = snap(y + offset)
    last = first + (count - 1) * 0.34 + 0.17
    for sx in stripes:
        for k in range(count):
            cy = first + k * 0.34
            rect(cell, LICON, sx - 0.085, cy, sx + 0.085, cy + 0.17)
        rect(cell, LI, sx - 0.085, first - 0.08, sx + 0.085, last + 0.08)
        cuts(cell, MCON, sx - 0.085, first, sx + 0.085, last, 0.17, 0.19)
        rect(cell, MET1, sx - 0.13, first - 0.06, sx + 0.13, last + 0.06)
    return stripes, [(net, first_x) for net, first_x, _ in runs]
