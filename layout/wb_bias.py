#!/usr/bin/env python3
# ============================================================================
# wb_bias.py    wb_bias layout from a placement table
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, HEAD, LI, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, PSDM, RING, RPM,
                     TAP, LICON, cuts, gate_contact, gate_top, island, island_gates, island_width,
                     label, mim, rect, resistor, resistor_tap, ring, ring_tie, snap, stack, via1)

ROOT = Path(__file__).resolve().parent.parent

PORTS = ["AVDD", "AVSS", "VREF", "BIAS_EN", "VBN", "VCN", "VBP", "VCP", "VCPC", "BIAS_OK"]
RAILS = {"n": "AVSS", "p": "AVDD", "w": "RM"}
PLATES = ["SU", "BOOST"]
DNWELL = (64, 18)

# BIAS_OK divider: units per segment, and the segments above the tap T
DIVIDER_UNITS = 10
DIVIDER_UPPER = 2


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def read_sizes(path):
    sizes = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):].split("$")[0]
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body):
            sizes[name] = float(value)
    return sizes


# ----------------------------------------------------------------------------
# Placement table
# ----------------------------------------------------------------------------
# An island lists its source and drain nets from left to right and one gate
# net, or one gate net for each gate. Rows are listed from the bottom. MOS
# rows are wired to the channel above, a resistor array to the channel its
# direction names. A row marked beside shares the band of the row before it,
# to its right.

def mos(nets, gates, width, length):
    lengths = length if isinstance(length, list) else [length] * (len(nets) - 1)
    gates = gates if isinstance(gates, list) else [gates] * len(lengths)
    return {"nets": nets, "gates": gates, "width": width, "lengths": lengths}


def dummy(rail, width, length):
    return mos([rail, rail], rail, width, length)


def fingers(outer, inner, count):
    return [outer if k % 2 == 0 else inner for k in range(count + 1)]


def bar(left, right, width, length):
    return {"nets": [left, right], "width": width, "length": length}


def divider_bars(s):
    """Units of XRD1 to XRD5 from the bottom. The units above and below T
    alternate in periods of lower, upper, lower, upper, lower, so both sides
    of the tap share one centroid."""
    width = s["bias_w_div"]
    length = snap(s["bias_l_div"] / DIVIDER_UNITS)
    count = 5 * DIVIDER_UNITS
    upper = DIVIDER_UPPER * DIVIDER_UNITS
    tap = upper

    def node(k):
        if k == 0:
            return "AVDD"
        if k == count:
            return "DB"
        return "T" if k == tap else f"RD_{k}"

    # upper units run down from the top, lower units up from the bottom
    upper_places = sorted((p for p in range(count) if p % 5 in (1, 3)), reverse=True)
    lower_places = sorted(p for p in range(count) if p % 5 in (0, 2, 4))
    place = upper_places + lower_places
    bars = [None] * count
    for unit in range(count):
        ends = (node(unit), node(unit + 1))
        bars[place[unit]] = bar(*(ends if unit % 2 == 0 else ends[::-1]), width, length)
    edge = bar("AVSS", "AVSS", width, length)
    return [edge] + bars + [edge]


def reference_bars(s):
    """Reference, VBP source and VCPC units in one array, symmetric about XRBP."""
    width, length = s["bias_w_res"], s["bias_l_res"]

    def rcp(unit):
        lower = "VCPC" if unit == 1 else f"RCP{unit - 1}"
        upper = "VCP" if unit == 14 else f"RCP{unit}"
        return bar(*((lower, upper) if unit % 2 else (upper, lower)), width, length)

    edge = bar("AVSS", "AVSS", width, length)
    return ([edge] + [rcp(k) for k in (1, 2, 3, 4)] + [bar("RS", "RM", width, length)]
            + [rcp(k) for k in (5, 6, 7)] + [bar("AVDD", "SBP", width, length)]
            + [rcp(k) for k in (8, 9, 10)] + [bar("AVSS", "RM", width, length)]
            + [rcp(k) for k in (11, 12, 13, 14)] + [edge])


def placement(s):
    # reference pair and K copies, 8 fingers each; XMN1 in halves
    w_ref, l_ref = s["bias_w_ref"] / s["bias_nf_ref"], s["bias_l_ref"]
    count = round(s["bias_nf_ref"])
    kbp = mos(fingers("AVSS", "VBP", count), "N", w_ref, l_ref)
    mn1 = mos(fingers("AVSS", "N", count // 2), "N", w_ref, l_ref)
    mn2 = mos(fingers("RS", "P", count), "N", w_ref, l_ref)
    edge_ref = dummy("AVSS", w_ref, l_ref)
    edge_well = dummy("RM", w_ref, l_ref)

    # PMOS mirror and VBP diodes at one density
    w_pu, l_pu = s["bias_w_pu"], s["bias_l_pu"]
    dbp = mos(["SBP", "VBP"], "VBP", s["bias_w_bpd"], s["bias_l_bpd"])
    edge_pu = dummy("AVDD", w_pu, l_pu)
    mirror = [edge_pu, dbp,
              mos(["AVDD", "N"], "P", w_pu, l_pu), dbp,
              mos(["AVDD", "VBN"], "P", w_pu, l_pu), dbp,
              mos(["AVDD", "P"], "P", w_pu, l_pu), dbp, edge_pu]

    # start-up pull-up and the BIAS_OK copy
    pullup = [mos(["AVDD"] + [f"SU{k}" for k in range(1, 8)] + ["SU"], "ENB",
                  s["bias_w_supu"], s["bias_l_supu"]),
              mos(["SBP", "D"], "VBP", s["bias_w_okp"], s["bias_l_okp"])]

    # PMOS lines, comparator loads and logic
    w_lp, l_lp = s["bias_w_logp"], s["bias_l_logp"]
    w_cl, l_cl = s["bias_w_cmpl"], s["bias_l_cmpl"]
    w_sp, l_sp = s["bias_w_swp"], s["bias_l_swp"]
    pmos = [mos(["BOOST", "BO1", "AVDD", "O1", "O2", "BIAS_OK"], ["ENB", "D", "DN", "CO", "ENB"],
                w_lp, l_lp),
            mos(["ENB", "AVDD", "DN"], ["BIAS_EN", "D"], w_lp, l_lp),
            mos(["CH", "CO", "AVDD"], ["BIAS_OK", "BIAS_EN"], w_lp, l_lp),
            mos(["CH", "CH2", "CH1", "AVDD", "CL", "CO"], "CP", w_cl, l_cl),
            mos(["CP", "AVDD", "TD"], "CP", w_cl, l_cl),
            mos(["P", "AVDD", "VBP"], "BIAS_EN", w_sp, l_sp),
            mos(["AVDD", "VCP"], "BIAS_EN", w_sp, l_sp),
            mos(["VCN", "AVDD"], "P", s["bias_w_cnf"], s["bias_l_cnf"]),
            mos(["VCPC", "CP1", "AVDD"], "VCP", s["bias_w_cpd"], s["bias_l_cpd"])]

    # NMOS comparator, logic and switches
    w_ln, l_ln = s["bias_w_logn"], s["bias_l_logn"]
    w_sn, l_sn = s["bias_w_swn"], s["bias_l_swn"]
    nmos = [mos(["VBP", "BBP"], "BOOST", w_sn, l_sn),
            mos(["BBP", "AVSS"], "VBN", s["bias_w_bst"], s["bias_l_bst"]),
            mos(["VCP", "BCP", "AVSS"], ["BOOST", "VBN"], s["bias_w_cbst"],
                [s["bias_l_swn"], s["bias_l_cbst"]]),
            mos(["N", "AVSS", "VBN"], "ENB", w_sn, l_sn),
            mos(["VCN", "AVSS", "SU"], "ENB", w_sn, l_sn),
            mos(["P", "AVSS"], "SU", s["bias_w_inj"], s["bias_l_inj"]),
            mos(["DB", "AVSS"], "BIAS_EN", s["bias_w_dsw"], s["bias_l_dsw"]),
            mos(["AVSS", "CB", "AVSS", "CP"], "N", s["bias_w_cmps"], s["bias_l_cmps"]),
            mos(["CB", "CP"], "BOOST", w_sn, l_sn),
            mos(["AVDD", "CT", "CO"], ["VREF", "T"], s["bias_w_cmpi"], s["bias_l_cmpi"]),
            mos(["AVSS", "CT", "AVSS", "TD"], "TD", s["bias_w_cmpt"], s["bias_l_cmpt"]),
            mos(["D", "AVSS"], "ENB", w_sn, l_sn),
            mos(["ENB", "AVSS", "DN"], ["BIAS_EN", "D"], w_ln, l_ln),
            mos(["AVSS", "BIAS_OK", "AVSS", "BIAS_OK"], ["DN", "CO", "ENB"], w_ln, l_ln),
            mos(["AVSS", "BOOST", "AVSS"], ["D", "ENB"], w_ln, l_ln)]

    # VCP feed, start-up sense and VBN diode, beside the divider
    column = [mos(["VCP", "AVSS"], "N", s["bias_w_cps"], s["bias_l_cps"]),
              mos(["SU", "AVSS"], "N", s["bias_w_sus"], s["bias_l_sus"]),
              mos(["VBN", "AVSS"], "VBN", s["bias_w_nu"], s["bias_l_nu"])]

    # VCN diodes and the BIAS_OK sink on either side of the lower K copies
    flanks = (mos(["VCN", "CN1", "AVSS"], "VCN", s["bias_w_cnd"], s["bias_l_cnd"]),
              mos(["D", "OK1", "AVSS"], "VBN", s["bias_w_okn"], s["bias_l_okn"]))
    reference = [edge_ref, kbp, mn1, kbp, edge_ref]

    return [
        ("divider",   "s", divider_bars(s), {"direction": "up"}),
        ("column",    "n", column, {"beside": True}),
        ("nmos",      "n", nmos),
        ("pmos",      "p", pmos, {"beside": True}),
        ("pullup",    "p", pullup),
        ("mirror",    "p", mirror),
        ("ref_low",   "n", [flanks[0]] + reference + [flanks[1]]),
        ("ref_well",  "w", [edge_well, mn2, mn2, mn2, mn2, edge_well]),
        ("ref_high",  "n", reference),
        ("reference", "s", reference_bars(s), {"direction": "down"}),
    ]


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------
# Each row is drawn in its own cell from the outer corner of its tap ring. A
# terminal (net, x, y, direction) is where a met1 stub starts that ends on
# the net's track in the channel above or below the row.

CLEAR = 0.4     # diffusion to the inner edge of the ring
GAP   = 0.7     # between islands, for 0.38 um of implant spacing
WELL  = 0.18    # n-well beyond the n-tap ring


def mos_row(name, kind, items, local):
    cell = gdstk.Cell(name)
    terms = []
    rail = RAILS[kind]
    device = "p" if kind == "p" else "n"
    y = RING + CLEAR
    x = RING + CLEAR
    for item in items:
        width, lengths, gates = item["width"], item["lengths"], item["gates"]
        if len(set(gates)) == 1:
            stripes, centres = island(cell, x, y, width, lengths, device)
            runs = [(gates[0], centres[0])]
        else:
            stripes, runs = island_gates(cell, x, y, width, lengths, gates, device)
        for net, gx in runs:
            gate_contact(cell, gx, y + width, device)
            terms.append((net, gx, y + width + 0.2, "up"))
        for stripe, net in zip(stripes, item["nets"]):
            if net not in local:
                terms.append((net, stripe, y + 0.1, "up"))
            else:
                # a narrow stripe without a stub is short of met1 area
                rect(cell, MET1, stripe - 0.13, y + width / 2 - 0.18, stripe + 0.13, y + width / 2 + 0.18)
        x += island_width(lengths) + GAP

    inner_top = y + max(item["width"] for item in items) + gate_top(device) + 0.26
    outer = ring(cell, RING, RING, x - GAP + CLEAR, inner_top, device)
    ring_tie(cell, RING / 2, inner_top + RING / 2)
    terms.append((rail, RING / 2, inner_top + RING / 2, "up"))
    margin = WELL if kind == "p" else 0
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms,
            "below": margin, "above": margin}


# ----------------------------------------------------------------------------
# Isolated p-well
# ----------------------------------------------------------------------------
# The row of XMN2A to XMN2D keeps its p-tap ring on RM, inside an n-well ring
# on AVDD over deep n-well. The n-well covers the deep n-well edge from 1.03
# um inside to 0.4 um outside, with some margin on both.

WELL_EDGE   = 0.5     # deep n-well edge inside the n-well's outer edge
WELL_INSIDE = 1.2     # n-well inside the deep n-well edge
WELL_GAP    = 0.6     # n-well to the p-tap ring
NTAP_INSET  = 0.35    # n-tap from the inner edge of the n-well


def isolated(row):
    inner = row["cell"]
    cell = gdstk.Cell(f"{inner.name}_well")
    hole = WELL_EDGE + WELL_INSIDE
    offset = hole + WELL_GAP
    cell.add(gdstk.Reference(inner, (offset, offset)))
    width, height = row["width"] + 2 * offset, row["height"] + 2 * offset

    rect(cell, DNWELL, WELL_EDGE, WELL_EDGE, width - WELL_EDGE, height - WELL_EDGE)
    for box in [(0, 0, width, hole), (0, height - hole, width, height),
                (0, hole, hole, height - hole), (width - hole, hole, width, height - hole)]:
        rect(cell, NWELL, *box)

    # n-tap ring inside the n-well
    out = hole - NTAP_INSET
    low = out - RING
    sides = [(low, low, width - low, out), (low, height - out, width - low, height - low),
             (low, out, out, height - out), (width - out, out, width - low, height - out)]
    for index, (x0, y0, x1, y1) in enumerate(sides):
        rect(cell, TAP, x0, y0, x1, y1)
        rect(cell, LI, x0, y0, x1, y1)
        rect(cell, NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if index < 2:
            cuts(cell, LICON, x0 + 0.5, y0 + 0.12, x1 - 0.5, y1 - 0.12, 0.17, 0.17)
        else:
            cuts(cell, LICON, x0 + 0.12, y0 + 0.3, x1 - 0.12, y1 - 0.3, 0.17, 0.17)

    tie = (low + RING / 2, height - low - RING / 2)
    ring_tie(cell, *tie)
    terms = [(net, offset + x, offset + y, direction) for net, x, y, direction in row["terms"]]
    terms.append(("AVDD", tie[0], tie[1], "up"))
    return {"cell": cell, "width": width, "height": height, "terms": terms, "below": 0, "above": 0}


# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------
# Horizontal bars stacked upwards. The series nets are joined inside the row
# by met1 wires along a head column, and nets used elsewhere leave it in the
# row's direction. Every wire has its own slot along the head wherever it
# overlaps another, and the heads are lengthened in li when the slots run
# past the contact. Heads on AVSS are joined to the ring in li.

BAR_CLEAR = 1.0
TAP_PITCH = 0.42
BAR_GAP   = 0.4


def slot_wires(bars, outside, direction):
    """(side, net, rows, low, high, direction, slot); low and high are bar
    indices, -1 and len(bars) standing for the bottom and top edges."""
    heads = {}
    for index, item in enumerate(bars):
        for side, net in zip(("left", "right"), item["nets"]):
            if net != "AVSS":
                heads.setdefault((side, net), []).append(index)

    wires = []
    for (side, net), rows in heads.items():
        leaves = direction if net in outside else None
        low = -1 if leaves == "down" else min(rows)
        high = len(bars) if leaves == "up" else max(rows)
        wires.append([side, net, rows, low, high, leaves])

    slots = {"left": [], "right": []}
    for wire in sorted(wires, key=lambda wire: (wire[3], wire[4])):
        ends = slots[wire[0]]
        for slot, end in enumerate(ends):
            if wire[3] > end:
                ends[slot] = wire[4]
                wire.append(slot)
                break
        else:
            ends.append(wire[4])
            wire.append(len(ends) - 1)
    return wires, {side: max(1, len(ends)) for side, ends in slots.items()}


def string_row(name, bars, outside, direction):
    cell = gdstk.Cell(name)
    terms = []
    width = max(item["width"] for item in bars)
    length = max(item["length"] for item in bars)
    pitch = width + BAR_GAP
    wires, counts = slot_wires(bars, outside, direction)
    reach = {side: max(HEAD, 0.365 + TAP_PITCH * (count - 1)) for side, count in counts.items()}

    x_body = RING + BAR_CLEAR + reach["left"]
    x_left, x_right = x_body - reach["left"], x_body + length + reach["right"]
    y_first = RING + BAR_CLEAR + width / 2
    for index, item in enumerate(bars):
        y = y_first + index * pitch
        resistor(cell, x_body, y, item["width"], item["length"])
        rect(cell, LI, x_left, y - width / 2, x_body + 0.08, y + width / 2)
        rect(cell, LI, x_body + length - 0.08, y - width / 2, x_right, y + width / 2)
        if item["nets"][0] == "AVSS":
            rect(cell, LI, RING - 0.1, y - width / 2, x_left, y + width / 2)
        if item["nets"][1] == "AVSS":
            rect(cell, LI, x_right, y - width / 2, x_right + BAR_CLEAR + 0.1, y + width / 2)

    for side, net, rows, low, high, leaves, slot in wires:
        offset = 0.2 + TAP_PITCH * slot
        x = x_body - offset if side == "left" else x_body + length + offset
        ys = [y_first + index * pitch for index in rows]
        for y in ys:
            resistor_tap(cell, x, y)
        rect(cell, MET1, x - 0.13, min(ys) - 0.175, x + 0.13, max(ys) + 0.175)
        if leaves:
            terms.append((net, x, max(ys) if leaves == "up" else min(ys), leaves))

    # implants over the whole array
    y_last = y_first + (len(bars) - 1) * pitch
    x_end = x_body + length + HEAD
    low, high = y_first - width / 2, y_last + width / 2
    rect(cell, RPM, x_body - HEAD - 0.2, low - 0.29, x_end + 0.2, high + 0.29)
    rect(cell, NPC, x_body - HEAD - 0.095, low - 0.095, x_end + 0.095, high + 0.095)
    rect(cell, PSDM, x_body - HEAD - 0.3, low - 0.4, x_end + 0.3, high + 0.4)

    inner_top = high + BAR_CLEAR
    outer = ring(cell, RING, RING, x_right + BAR_CLEAR, inner_top, "n")
    if direction == "up":
        tie = (RING / 2, inner_top + RING / 2)
    else:
        tie = (RING / 2, RING / 2)
    ring_tie(cell, *tie)
    terms.append(("AVSS", tie[0], tie[1], direction))
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms,
            "below": 0, "above": 0, "shift": True}


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

SIDE_GAP = 1.5


def beside(first, second):
    """Second row to the right of the first, both hung from the top of the band."""
    cell = gdstk.Cell(f"{first['cell'].name}_{second['cell'].name}")
    height = max(first["height"], second["height"])
    x_second = first["width"] + SIDE_GAP
    terms, below = [], 0.0
    for row, x in ((first, 0.0), (second, x_second)):
        y = height - row["height"]
        cell.add(gdstk.Reference(row["cell"], (x, y)))
        terms += [(net, x + tx, y + ty, direction) for net, tx, ty, direction in row["terms"]]
        below = max(below, row["below"] - y)
    return {"cell": cell, "width": x_second + second["width"], "height": height, "terms": terms,
            "below": below, "above": max(first["above"], second["above"]),
            "shift": first.get("shift") or second.get("shift")}


# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# Channels hold met2 tracks. Nets that reach more than one channel, ports and
# the capacitor plates run on met1 spines at the sides, and spines whose
# channels do not meet share a column. AVSS and AVDD are met2 rails at the
# left and right edges, and their tracks run into them.

PITCH       = 0.6
TRACK       = 0.3
SPINE       = 0.4
SPINE_PITCH = 0.9
RAIL        = 2.0
STUB_CLEAR  = 0.45
PAD         = 0.6


def local_nets(rows):
    """Nets that stay inside one island need no stub."""
    places = {}
    for row_index, (_, _, items, _) in enumerate(rows):
        for index, item in enumerate(items):
            for net in item["nets"] + item.get("gates", []):
                places.setdefault(net, set()).add((row_index, index))
    return {net for net, where in places.items() if len(where) == 1 and net not in PORTS}


def nets_elsewhere(rows, index):
    """Ports and the nets that rows other than this one use."""
    nets = set(PORTS)
    for other, (_, _, items, _) in enumerate(rows):
        if other != index:
            for item in items:
                nets.update(item["nets"] + item.get("gates", []))
    return nets


def pack(intervals):
    """Left-edge packing of (low, high, net); returns net -> slot and the slot count."""
    ends, slots = [], {}
    for low, high, net in sorted(intervals):
        for slot, end in enumerate(ends):
            if low > end + 0.5:
                ends[slot] = high
                slots[net] = slot
                break
        else:
            slots[net] = len(ends)
            ends.append(high)
    return slots, len(ends)


def columns(spans):
    """Column of each spine, from the core outwards; spans are channel ranges."""
    ends, column = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if low > end:
                ends[index] = high
                column[net] = index
                break
        else:
            column[net] = len(ends)
            ends.append(high)
    return column, len(ends)


def stub_clear(built, index, x):
    """True when no stub of the row at x meets a stub that a neighbouring
    row sends into the same channel."""
    row = built[index]
    others = {"down": [], "up": []}
    if index > 0:
        below = built[index - 1]
        others["down"] = [below["x"] + tx for _, tx, _, side in below["terms"] if side == "up"]
    if index + 1 < len(built):
        above = built[index + 1]
        others["up"] = [above["x"] + tx for _, tx, _, side in above["terms"] if side == "down"]
    return all(abs(x + tx - other) >= STUB_CLEAR
               for _, tx, _, side in row["terms"] for other in others[side])


def clear_shift(built, index):
    for step in range(2000):
        x = snap(built[index]["x"] + (step + 1) // 2 * (1 if step % 2 else -1) * 0.05)
        if stub_clear(built, index, x):
            return x
    raise SystemExit(f"wb_bias: no clear place for the stubs of row {index}")


# ----------------------------------------------------------------------------
# Start-up kick capacitor
# ----------------------------------------------------------------------------
# One MIM unit on a met3 plate over the right spines, level with the bottom
# band. SU, the bottom plate, has the outermost spine and BOOST the one next
# to it, under the top plate's met4 bar.

def kick(top, sizes, su_x, boost_x, y_top_plate):
    width, length = sizes["bias_w_kick"], sizes["bias_l_kick"]
    x0 = snap(su_x + 1.0 - width - 0.6)
    y0 = snap(y_top_plate - length - 0.6)
    middle = mim(top, x0 + 0.3, y0 + 0.3, width, length)
    rect(top, MET3, x0, y0, x0 + width + 0.6, y0 + length + 0.6)

    su_y, boost_y = snap(y0 - 1.5), snap(y0 - 3.0)
    rect(top, MET3, su_x - 0.25, su_y - 0.25, su_x + 0.25, y0 + 0.1)
    stack(top, su_x, su_y, MET3)
    rect(top, MET4, boost_x - 0.25, boost_y - 0.25, boost_x + 0.25, middle + 0.4)
    stack(top, boost_x, boost_y, MET4)
    return {"SU": su_y, "BOOST": boost_y}


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def build(sizes):
    rows = [(name, kind, items, options[0] if options else {})
            for name, kind, items, *options in placement(sizes)]
    local = local_nets(rows)
    built = []
    for index, (name, kind, items, options) in enumerate(rows):
        if kind == "s":
            row = string_row(name, items, nets_elsewhere(rows, index), options.get("direction", "up"))
        else:
            row = mos_row(name, kind, items, local)
            if kind == "w":
                row = isolated(row)
        if options.get("beside"):
            built[-1] = beside(built[-1], row)
        else:
            built.append(row)

    # rows centred on one axis; channel k above row k, channel -1 below row 0
    core_width = max(row["width"] for row in built)
    for row in built:
        row["x"] = snap((core_width - row["width"]) / 2)
    for index, row in enumerate(built):
        if row.get("shift") and not stub_clear(built, index, row["x"]):
            row["x"] = clear_shift(built, index)
    for index in range(len(built)):
        if not stub_clear(built, index, built[index]["x"]):
            raise SystemExit(f"wb_bias: stubs of row {index} meet those of a neighbour")

    channel_nets = {}
    for index, row in enumerate(built):
        for net, x, _, direction in row["terms"]:
            channel = index if direction == "up" else index - 1
            channel_nets.setdefault(channel, {}).setdefault(net, []).append(row["x"] + x)

    reach = {}
    for channel, nets in channel_nets.items():
        for net, xs in nets.items():
            reach.setdefault(net, {})[channel] = xs
    top_channel = len(built)
    spans, sides = {}, {}
    for net, where in reach.items():
        if net in ("AVDD", "AVSS"):
            continue
        if len(where) == 1 and net not in PORTS and net not in PLATES:
            continue
        low, high = min(where), max(where)
        if net in PORTS:
            high = top_channel
        if net in PLATES:
            low = -1
        spans[net] = (low, high)
        xs = [x for channel_xs in where.values() for x in channel_xs]
        sides[net] = "right" if net in PLATES or sum(xs) / len(xs) > core_width / 2 else "left"

    # spine columns, the plates outermost on the right
    spine_x, edges = {}, {}
    for side in ("left", "right"):
        nets = {net: span for net, span in spans.items() if sides[net] == side and net not in PLATES}
        column, count = columns(nets)
        if side == "right":
            for offset, net in enumerate(("BOOST", "SU")):
                column[net] = count + offset
            count += 2
        for net, index in column.items():
            distance = 1.5 + SPINE / 2 + index * SPINE_PITCH
            spine_x[net] = snap(-distance if side == "left" else core_width + distance)
        edges[side] = 1.5 + count * SPINE_PITCH + 0.5
    rail_x = {"AVSS": snap(-edges["left"] - RAIL / 2), "AVDD": snap(core_width + edges["right"] + RAIL / 2)}
    left_edge = rail_x["AVSS"] - RAIL / 2 - 0.5
    right_edge = rail_x["AVDD"] + RAIL / 2 + 0.5

    # tracks
    slots, counts = {}, {}
    for channel, nets in channel_nets.items():
        intervals = []
        for net, xs in nets.items():
            points = xs + ([spine_x[net]] if net in spine_x else []) + ([rail_x[net]] if net in rail_x else [])
            if len(points) > 1:
                intervals.append((min(points) - 0.2, max(points) + 0.2, net))
        slots[channel], counts[channel] = pack(intervals)

    # heights
    y = 0.0
    track_y = {}
    for index in range(-1, len(built)):
        if index >= 0:
            row = built[index]
            row["y"] = snap(y + row["below"])
            y += row["below"] + row["height"] + row["above"]
        for net, slot in slots.get(index, {}).items():
            track_y[(index, net)] = snap(y + 0.55 + slot * PITCH)
        y += max(2.0, counts.get(index, 0) * PITCH + 0.8)
    y_top = snap(y + 1.0)

    body = gdstk.Cell("wb_bias_body")
    for row in built:
        body.add(gdstk.Reference(row["cell"], (row["x"], row["y"])))

    # stubs
    for index, row in enumerate(built):
        for net, x, y, direction in row["terms"]:
            key = (index if direction == "up" else index - 1, net)
            if key not in track_y:
                continue
            x, y = row["x"] + x, row["y"] + y
            end = track_y[key] + (0.16 if direction == "up" else -0.16)
            rect(body, MET1, x - 0.13, y, x + 0.13, end)
            via1(body, x, track_y[key])

    # tracks, with a via on their spine
    spine_span = {}
    for (channel, net), ty in track_y.items():
        xs = list(channel_nets[channel][net])
        if net in spine_x:
            xs.append(spine_x[net])
            via1(body, spine_x[net], ty)
            spine_span.setdefault(net, []).append(ty)
        if net in rail_x:
            xs.append(rail_x[net])
        rect(body, MET2, min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)

    # start-up kick capacitor, level with the top of the bottom band
    plate_top = built[0]["y"] + built[0]["height"] - 1.0
    for net, y in kick(body, sizes, spine_x["SU"], spine_x["BOOST"], plate_top).items():
        spine_span.setdefault(net, []).append(y)

    # spines; ports run up to a met2 pad on the top edge
    for net, ys in spine_span.items():
        x = spine_x[net]
        low, high = min(ys) - 0.16, max(ys) + 0.16
        if net in PORTS:
            high = y_top - PAD / 2 + 0.16
            via1(body, x, y_top - PAD / 2)
            rect(body, MET2, x - PAD / 2, y_top - PAD, x + PAD / 2, y_top)
            label(body, MET2, net, x, y_top - PAD / 2)
        rect(body, MET1, x - SPINE / 2, low, x + SPINE / 2, high)

    # supply rails
    for net, x in rail_x.items():
        rect(body, MET2, x - RAIL / 2, 0, x + RAIL / 2, y_top)
        label(body, MET2, net, x, y_top - 1.0)
    rect(body, BOUNDARY, left_edge, 0, right_edge, y_top)

    top = gdstk.Cell("wb_bias")
    top.add(gdstk.Reference(body, (-left_edge, 0)))
    top.flatten()
    ports = {net: (snap(spine_x.get(net, rail_x.get(net, 0)) - left_edge), y_top) for net in PORTS}
    return top, (right_edge - left_edge, y_top), ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws wb_bias into a GDS file.")
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "wb_sizes.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "wb_bias.gds"))
    parser.add_argument("--ports", action="store_true", help="print the port positions")
    args = parser.parse_args(argv)

    top, (width, height), ports = build(read_sizes(args.sizes))
    library = gdstk.Library("wb_bias", unit=1e-6, precision=5e-9)
    library.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wb_bias: {width:.1f} x {height:.1f} um, wrote {args.out}")
    if args.ports:
        for net, (x, y) in ports.items():
            print(f"{net:8s} met2 {x:8.2f} {y:8.2f}")


if __name__ == "__main__":
    sys.exit(main())
