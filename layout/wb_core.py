#!/usr/bin/env python3
# ============================================================================
# wb_core.py    wb_core layout from a placement table
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, HEAD, LI, MET1, MET2, MET3, MET4, NPC, PSDM, RING, RPM,
                     gate_contact, gate_top, island, island_width, label, mim, rect,
                     resistor, resistor_tap, ring, ring_tie, snap, stack, via1)

ROOT = Path(__file__).resolve().parent.parent

PORTS = ["AVDD", "AVSS", "INP", "INN", "OUT", "VREF", "BIAS_EN", "VBN", "VCN", "VBP", "VCP", "VCPC",
         "GP_O", "GP_G", "GN_O", "GN_G", "SEL4", "SEL4_N", "SEL8", "SEL8_N", "SEL16", "SEL16_N"]
EDGE = {"SEL4", "SEL4_N", "SEL8", "SEL8_N", "SEL16", "SEL16_N"}
RAILS = {"n": "AVSS", "p": "AVDD", "r": "AVSS"}
PLATES = ["A", "B", "RZP", "RZN", "CMP_P", "CMP_N"]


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
# An island lists its source and drain nets from left to right and has one
# gate net. OTA nets carry the instance letter (P.FN is node FN of XOTAP).
# Rows are listed from the bottom. MOS rows are wired to the channel above,
# except for the stripes an island lists as down; a resistor bar goes to the
# channel above or below, as its group says. A row marked beside shares the
# band of the row before it, to its right.

def mos(nets, gate, width, length, down=()):
    """down names the stripes wired to the channel below the row."""
    return {"nets": nets, "gate": gate, "width": width, "lengths": [length] * (len(nets) - 1),
            "down": set(down)}


def dummy(kind, width, length):
    rail = RAILS[kind]
    return mos([rail, rail], rail, width, length)


def bar(first, second, width, length, direction=None):
    return {"nets": [first, second], "width": width, "length": length, "direction": direction}


def placement(s):
    # input pairs, eight two-finger units each
    w_in, l_in = s["ota_w_in"] / 16, s["ota_l_in"]
    m1p = mos(["P.TAIL", "P.FN", "P.TAIL"], "A", w_in, l_in)
    m2p = mos(["P.TAIL", "CMP_P", "P.TAIL"], "INP", w_in, l_in)
    m1n = mos(["N.TAIL", "N.FN", "N.TAIL"], "B", w_in, l_in)
    m2n = mos(["N.TAIL", "CMP_N", "N.TAIL"], "INN", w_in, l_in)
    edge_in = dummy("n", w_in, l_in)
    input_outer = [edge_in, m1p, m2p, m1n, m2n, m2n, m1n, m2p, m1p, edge_in]
    input_inner = [edge_in, m1n, m2n, m1p, m2p, m2p, m1p, m2n, m1n, edge_in]

    # sinks and subtracting mirror in halves, with the tails
    w_sink, l_sink = s["core_w_sink"] / 2, s["core_l_sink"]
    w_mn, l_mn = s["core_w_mn"] / 2, s["core_l_mn"]
    edge_sink = dummy("n", w_sink, l_sink)
    m0p = mos(["P.TAIL", "AVSS"], "VBN", s["ota_w_tail"], s["ota_l_tail"])
    m0n = mos(["N.TAIL", "AVSS"], "VBN", s["ota_w_tail"], s["ota_l_tail"])
    sink_a = [edge_sink, mos(["SA", "AVSS", "SB"], "VBN", w_sink, l_sink),
              mos(["SD", "AVSS", "SM"], "ND", w_mn, l_mn), edge_sink, m0p]
    sink_b = [edge_sink, mos(["SB", "AVSS", "SA"], "VBN", w_sink, l_sink),
              mos(["SM", "AVSS", "SD"], "ND", w_mn, l_mn), edge_sink, m0n]

    # OTA output mirrors, three in series
    w_mir, l_mir = s["ota_w_mir"], s["ota_l_mir"]
    m9p = mos(["P.S9", "P.M9A", "P.M9B", "P.R9"], "P.DN", w_mir, l_mir)
    m10p = mos(["P.S10", "P.M10A", "P.M10B", "P.R10"], "P.DN", w_mir, l_mir, down=["P.R10"])
    m9n = mos(["N.S9", "N.M9A", "N.M9B", "N.R9"], "N.DN", w_mir, l_mir, down=["N.R9"])
    m10n = mos(["N.S10", "N.M10A", "N.M10B", "N.R10"], "N.DN", w_mir, l_mir)

    # wake-up keepers, one shared AVDD drain per OTA
    w_keep, l_keep = s["ota_w_keep"], s["ota_l_keep"]
    keepers = [mos(["P.FN", "AVDD", "CMP_P"], "VBP", w_keep, l_keep),
               mos(["N.FN", "AVDD", "CMP_N"], "VBP", w_keep, l_keep)]

    # NMOS cascodes
    w_snc, l_snc = s["core_w_snc"], s["core_l_snc"]
    w_mnc, l_mnc = s["core_w_mnc"], s["core_l_mnc"]
    w_nc, l_nc = s["ota_w_nc"], s["ota_l_nc"]
    edge_snc = dummy("n", w_snc, l_snc)
    edge_nc = dummy("n", w_nc, l_nc)
    cascode_core = [edge_snc,
                    mos(["A", "SA"], "VCN", w_snc, l_snc),
                    mos(["B", "SB"], "VCN", w_snc, l_snc),
                    mos(["ND", "SD"], "VCN", w_mnc, l_mnc),
                    mos(["ION", "SM"], "VCN", w_mnc, l_mnc, down=["ION"]),
                    edge_snc]
    cascode_ota = [edge_nc,
                   mos(["P.DN", "P.S9"], "VCN", w_nc, l_nc),
                   mos(["N.DN", "N.S9"], "VCN", w_nc, l_nc),
                   mos(["GP_O", "P.S10"], "VCN", w_nc, l_nc),
                   mos(["GN_O", "N.S10"], "VCN", w_nc, l_nc),
                   edge_nc] + keepers

    # OTA folding sources, two in series. They are drawn in halves in two
    # rows, because a 32 um diffusion puts its middle beyond the 15 um that
    # LU.3 allows from the n-tap ring.
    w_fold, l_fold = s["ota_w_fold"] / 2, s["ota_l_fold"]
    folding = [mos(["P.R5", "P.F5", "P.FN"], "VBP", w_fold, l_fold),
               mos(["N.R5", "N.F5", "N.FN"], "VBP", w_fold, l_fold),
               mos(["N.R6", "N.F6", "CMP_N"], "VBP", w_fold, l_fold),
               mos(["P.R6", "P.F6", "CMP_P"], "VBP", w_fold, l_fold)]

    # main devices and copies in quarters (LU.3, as above), their four islands
    # twice over, then the PMOS cascodes and switches
    w_mp, l_mp = s["core_w_mp"] / 4, s["core_l_mp"]
    w_mpc, l_mpc = s["core_w_mpc"] / 2, s["core_l_mpc"]
    w_pc, l_pc = s["ota_w_pc"], s["ota_l_pc"]
    w_sw, l_sw = s["core_w_sw"], s["core_l_sw"]
    edge_mp = dummy("p", w_mp, l_mp)
    main = [mos(["XA", "AVDD", "XA2"], "GP_G", w_mp, l_mp),
            mos(["XB", "AVDD", "XB2"], "GN_G", w_mp, l_mp),
            mos(["XB2", "AVDD", "XB"], "GN_G", w_mp, l_mp),
            mos(["XA2", "AVDD", "XA"], "GP_G", w_mp, l_mp)]
    main_p = [edge_mp] + main + main + [edge_mp,
              dummy("p", w_mpc, l_mpc),
              mos(["A", "XA", "A"], "VCPC", w_mpc, l_mpc),
              mos(["B", "XB", "B"], "VCPC", w_mpc, l_mpc),
              mos(["IOP", "XA2", "IOP"], "VCPC", w_mpc, l_mpc),
              mos(["ND", "XB2", "ND"], "VCPC", w_mpc, l_mpc),
              mos(["P.DN", "P.FN"], "VCP", w_pc, l_pc),
              mos(["N.DN", "N.FN"], "VCP", w_pc, l_pc),
              mos(["GP_O", "CMP_P"], "VCP", w_pc, l_pc),
              mos(["GN_O", "CMP_N"], "VCP", w_pc, l_pc),
              dummy("p", w_pc, l_pc),
              mos(["GP_G", "AVDD"], "BIAS_EN", w_sw, l_sw),
              mos(["GN_G", "AVDD"], "BIAS_EN", w_sw, l_sw),
              mos(["A", "AVDD"], "BIAS_EN", w_sw, l_sw),
              mos(["B", "AVDD"], "BIAS_EN", w_sw, l_sw),
              mos(["CMP_P", "AVDD"], "BIAS_EN", w_sw, l_sw),
              mos(["CMP_N", "AVDD"], "BIAS_EN", w_sw, l_sw)]

    # Ro string from VREF, tapped after the unit counts listed
    w_res, l_res, l_rz = s["core_w_res"], s["core_l_res"], s["core_l_rz"]
    taps = {4: "TAP4", 8: "TAP8", 16: "TAP16"}

    def node(count):
        return "VREF" if count == 0 else taps.get(count, f"RO{count}")

    # Odd nodes go on the left heads, so each series net stays in one column.
    def ro(unit):
        lower, upper = node(unit - 1), node(unit)
        return bar(*((upper, lower) if unit % 2 else (lower, upper)), w_res, l_res)

    # Sixteen Ro and four Rg units with a dummy at each end, from the bottom.
    # Rg, Ro 1-4, Ro 5-8 and Ro 9-16 are each symmetric about the middle, so a
    # linear gradient leaves 2 n R_unit / Rg unchanged at every tap.
    edge_res = bar("AVSS", "AVSS", w_res, l_res)
    gain = [edge_res,
            ro(11),
            ro(12),
            bar("A", "B", w_res, l_res),
            ro(1),
            ro(6),
            ro(7),
            ro(10),
            bar("A", "B", w_res, l_res),
            ro(2),
            ro(13),
            ro(14),
            ro(3),
            bar("A", "B", w_res, l_res),
            ro(9),
            ro(8),
            ro(5),
            ro(4),
            bar("A", "B", w_res, l_res),
            ro(15),
            ro(16),
            edge_res]

    # tap steering and sense, beside the top of the string
    switch_n, switch_p = [], []
    for count in (4, 8, 16):
        tap, select = f"TAP{count}", f"SEL{count}"
        switch_n += [mos(["ION", tap], select, s["core_w_stn"], s["core_l_stn"]),
                     mos(["OUT", tap], select, s["core_w_snn"], s["core_l_snn"])]
        switch_p += [mos(["IOP", tap, "IOP"], f"{select}_N", s["core_w_stp"] / 2, s["core_l_stp"]),
                     mos(["OUT", tap, "OUT"], f"{select}_N", s["core_w_snp"] / 2, s["core_l_snp"])]

    nulling = [bar("RZP", "GP_G", w_res, l_rz, "down"),
               bar("RZN", "GN_G", w_res, l_rz, "down")]

    # OTA degeneration in one array, fold units in the middle, the two OTAs
    # interleaved about its centre, with a dummy at each end
    w_deg, l_deg = s["ota_w_deg"], s["ota_l_deg"]
    degeneration = [bar("AVSS", "AVSS", w_deg, l_deg, "down"),
                    bar("P.R9", "AVSS", w_deg, l_deg, "down"),
                    bar("N.R10", "AVSS", w_deg, l_deg, "down"),
                    bar("AVDD", "P.R5", w_deg, l_deg, "down"),
                    bar("AVDD", "N.R5", w_deg, l_deg, "down"),
                    bar("AVDD", "N.R6", w_deg, l_deg, "up"),
                    bar("AVDD", "P.R6", w_deg, l_deg, "up"),
                    bar("N.R9", "AVSS", w_deg, l_deg, "up"),
                    bar("P.R10", "AVSS", w_deg, l_deg, "up"),
                    bar("AVSS", "AVSS", w_deg, l_deg, "up")]

    return [
        ("nulling",      "r", nulling),
        ("gain",         "s", gain),
        ("switch_n",     "n", switch_n, "beside"),
        ("switch_p",     "p", switch_p, "beside"),
        ("mirror_a",     "n", [m9p, m10n] + cascode_core),
        ("degeneration", "r", degeneration),
        ("mirror_b",     "n", [m10p, m9n] + cascode_ota),
        ("sink_a",       "n", sink_a),
        ("sink_b",       "n", sink_b),
        ("input_0",      "n", input_outer),
        ("input_1",      "n", input_inner),
        ("input_2",      "n", input_inner),
        ("input_3",      "n", input_outer),
        ("folding_a",    "p", folding),
        ("folding_b",    "p", folding[::-1]),
        ("main_p",       "p", main_p),
    ]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each row is drawn in its own cell from the outer corner of its tap ring. A
# terminal (net, x, y, direction) is where a met1 stub starts that ends on
# the net's track in the channel above or below the row.

CLEAR     = 0.4     # diffusion to the inner edge of the ring
GAP       = 0.7     # between islands, for 0.38 um of implant spacing
WELL      = 0.18    # n-well beyond the n-tap ring
BAR_PITCH = 2.0
BAR_CLEAR = 1.0
TAP_PITCH = 0.42
TAP_SLOTS = 5


def local_nets(rows):
    """Nets that stay inside one island need no stub."""
    places = {}
    for row_index, (_, _, items, *_) in enumerate(rows):
        for index, item in enumerate(items):
            for net in item["nets"]:
                places.setdefault(net, set()).add((row_index, index))
    return {net for net, where in places.items() if len(where) == 1 and net not in PORTS}


def nets_elsewhere(rows, index):
    """Ports and the nets that rows other than this one use."""
    nets = set(PORTS)
    for other, (_, _, items, *_) in enumerate(rows):
        if other != index:
            for item in items:
                nets.update(item["nets"] + [item.get("gate")])
    return nets


def mos_row(name, kind, items, local):
    cell = gdstk.Cell(name)
    terms = []
    y = RING + CLEAR
    x = RING + CLEAR
    for item in items:
        width = item["width"]
        stripes, gates = island(cell, x, y, width, item["lengths"], kind)
        gate_contact(cell, gates[0], y + width, kind)
        terms.append((item["gate"], gates[0], y + width + 0.2, "up"))
        for stripe, net in zip(stripes, item["nets"]):
            if net in item["down"]:
                terms.append((net, stripe, y + width / 2, "down"))
            elif net not in local:
                terms.append((net, stripe, y + 0.1, "up"))
        x += island_width(item["lengths"]) + GAP

    inner_top = y + max(item["width"] for item in items) + gate_top(kind) + 0.26
    outer = ring(cell, RING, RING, x - GAP + CLEAR, inner_top, kind)
    ring_tie(cell, RING / 2, inner_top + RING / 2)
    terms.append((RAILS[kind], RING / 2, inner_top + RING / 2, "up"))
    margin = WELL if kind == "p" else 0
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms,
            "below": margin, "above": margin}


def res_row(name, bars):
    """Horizontal bars stacked upwards. Each stub crosses the heads of the bars
    between its own and the channel, so every bar of a group taps its heads
    at its own slot along the head."""
    cell = gdstk.Cell(name)
    terms = []
    width = max(item["width"] for item in bars)
    x_body = RING + BAR_CLEAR + HEAD
    y_first = RING + BAR_CLEAR + width / 2
    upper = sum(item["direction"] == "up" for item in bars)
    if max(upper, len(bars) - upper) > TAP_SLOTS:
        raise SystemExit(f"wb_core: row {name} has more than {TAP_SLOTS} bars in one group")

    seen = {"up": 0, "down": 0}
    for index, item in enumerate(bars):
        y = y_first + index * BAR_PITCH
        heads = resistor(cell, x_body, y, item["width"], item["length"])
        direction = item["direction"]
        slot = seen[direction] if direction == "down" else upper - 1 - seen[direction]
        seen[direction] += 1
        for start, net in zip(heads, item["nets"]):
            tap = start + 0.2 + TAP_PITCH * slot
            resistor_tap(cell, tap, y)
            terms.append((net, tap, y, item["direction"]))

    # implants over the whole array
    y_last = y_first + (len(bars) - 1) * BAR_PITCH
    x_end = x_body + max(item["length"] for item in bars) + HEAD
    low, high = y_first - width / 2, y_last + width / 2
    rect(cell, RPM, x_body - HEAD - 0.2, low - 0.29, x_end + 0.2, high + 0.29)
    rect(cell, NPC, x_body - HEAD - 0.095, low - 0.095, x_end + 0.095, high + 0.095)
    rect(cell, PSDM, x_body - HEAD - 0.3, low - 0.4, x_end + 0.3, high + 0.4)

    inner_top = high + BAR_CLEAR
    outer = ring(cell, RING, RING, x_end + BAR_CLEAR, inner_top, "n")
    tie = inner_top + RING / 2 if upper else RING / 2
    ring_tie(cell, RING / 2, tie)
    terms.append(("AVSS", RING / 2, tie, "up" if upper else "down"))
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms,
            "below": 0, "above": 0, "resistor": True}


# ----------------------------------------------------------------------------
# Resistor string
# ----------------------------------------------------------------------------
# The series nets of a string are joined inside the row by met1 wires along a
# head column, and only nets used elsewhere leave it, downwards if listed in
# STRING_DOWN and upwards otherwise. Every wire has its own slot along the
# head wherever it overlaps another, and the heads are lengthened in li when
# the slots run past the contact.

STRING_PITCH = 1.2
STRING_DOWN  = {"VREF", "A", "B"}


def slot_wires(bars, outside):
    """(side, net, rows, low, high, direction) with a slot each; low and high
    are bar indices, -1 and len(bars) standing for the bottom and top edges."""
    heads = {}
    for index, item in enumerate(bars):
        for side, net in zip(("left", "right"), item["nets"]):
            heads.setdefault((side, net), []).append(index)

    wires = []
    for (side, net), rows in heads.items():
        if net in RAILS.values():
            # dummies reach their rail at the nearer edge, one head at a time
            for index in rows:
                if index >= len(bars) / 2:
                    wires.append([side, net, [index], index, len(bars), "up"])
                else:
                    wires.append([side, net, [index], -1, index, "down"])
            continue
        direction = None
        if net in outside:
            direction = "down" if net in STRING_DOWN else "up"
        low = -1 if direction == "down" else min(rows)
        high = len(bars) if direction == "up" else max(rows)
        wires.append([side, net, rows, low, high, direction])

    slots = {}
    for wire in sorted(wires, key=lambda wire: (wire[3], wire[4])):
        ends = slots.setdefault(wire[0], [])
        for slot, end in enumerate(ends):
            if wire[3] > end:
                ends[slot] = wire[4]
                wire.append(slot)
                break
        else:
            ends.append(wire[4])
            wire.append(len(ends) - 1)
    return wires, {side: len(ends) for side, ends in slots.items()}


def string_row(name, bars, outside):
    cell = gdstk.Cell(name)
    terms = []
    width = max(item["width"] for item in bars)
    length = max(item["length"] for item in bars)
    wires, counts = slot_wires(bars, outside)
    reach = {side: max(HEAD, 0.365 + TAP_PITCH * (count - 1)) for side, count in counts.items()}

    x_body = RING + BAR_CLEAR + reach["left"]
    y_first = RING + BAR_CLEAR + width / 2
    for index, item in enumerate(bars):
        y = y_first + index * STRING_PITCH
        resistor(cell, x_body, y, item["width"], item["length"])
        rect(cell, LI, x_body - reach["left"], y - width / 2, x_body + 0.08, y + width / 2)
        rect(cell, LI, x_body + length - 0.08, y - width / 2, x_body + length + reach["right"], y + width / 2)

    for side, net, rows, low, high, direction, slot in wires:
        offset = 0.2 + TAP_PITCH * slot
        x = x_body - offset if side == "left" else x_body + length + offset
        ys = [y_first + index * STRING_PITCH for index in rows]
        for y in ys:
            resistor_tap(cell, x, y)
        rect(cell, MET1, x - 0.13, min(ys) - 0.175, x + 0.13, max(ys) + 0.175)
        if direction:
            terms.append((net, x, max(ys) if direction == "up" else min(ys), direction))

    # implants over the whole array
    y_last = y_first + (len(bars) - 1) * STRING_PITCH
    x_end = x_body + length + HEAD
    low, high = y_first - width / 2, y_last + width / 2
    rect(cell, RPM, x_body - HEAD - 0.2, low - 0.29, x_end + 0.2, high + 0.29)
    rect(cell, NPC, x_body - HEAD - 0.095, low - 0.095, x_end + 0.095, high + 0.095)
    rect(cell, PSDM, x_body - HEAD - 0.3, low - 0.4, x_end + 0.3, high + 0.4)

    inner_top = high + BAR_CLEAR
    outer = ring(cell, RING, RING, x_body + length + reach["right"] + BAR_CLEAR, inner_top, "n")
    ring_tie(cell, RING / 2, inner_top + RING / 2)
    terms.append(("AVSS", RING / 2, inner_top + RING / 2, "up"))
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms,
            "below": 0, "above": 0, "resistor": True}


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
            "resistor": first.get("resistor") or second.get("resistor")}


# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# Channels hold met2 tracks; nets that reach more than one channel, ports and
# capacitor plates run on met1 spines at the sides. Power spines are outermost.

PITCH = 0.6
TRACK = 0.3
SPINE = 0.4
POWER = 1.0
LEFT = {"A", "INP", "GP_O", "GP_G", "CMP_P", "RZP", "XA", "XA2", "SA", "SD", "VBN", "VBP", "AVSS"}


def spine_width(net):
    return POWER if net in RAILS.values() else SPINE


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


def spine_columns(nets, core_width):
    x = {}
    left = [net for net in nets if net in LEFT or net.startswith("P.")]
    right = [net for net in nets if net not in left]
    order = lambda net: (net in RAILS.values(), net)
    cursor = -1.5
    for net in sorted(left, key=order):
        x[net] = snap(cursor - spine_width(net) / 2)
        cursor -= spine_width(net) + 0.5
    left_edge = cursor - 1.0
    cursor = core_width + 1.5
    for net in sorted(right, key=order):
        x[net] = snap(cursor + spine_width(net) / 2)
        cursor += spine_width(net) + 0.5
    return x, left_edge, cursor + 1.0


# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------
# Each capacitor is an array of equal MIM units on one met3 plate. The top
# plates are joined by met4 bars along each row of units and at both sides.
# Straps run in met3 or met4 to the spines, each in a row band where the
# spine column carries no met2.
#
# The Miller capacitors are cross-coupled, so each half holds a top plate of
# A and one of B. The right half is stacked upside down from the left, which
# puts the two B plates level with each other, and the two A plates too. Each
# pair is joined by a short met4 link across the middle gap, and only one
# plate of the pair is strapped to its spine.

UNIT_SPACE = 1.0


def grid(count):
    """Columns and rows of an array, columns the largest divisor up to the root."""
    columns = max(d for d in range(1, int(count ** 0.5) + 1) if count % d == 0)
    return columns, count // columns


def cap_array(cell, x, y, columns, rows, size):
    width = columns * size + (columns - 1) * UNIT_SPACE
    height = rows * size + (rows - 1) * UNIT_SPACE
    for j in range(rows):
        for i in range(columns):
            middle = mim(cell, x + i * (size + UNIT_SPACE), y + j * (size + UNIT_SPACE), size, size)
        rect(cell, MET4, x + 0.2, middle - 0.4, x + width - 0.2, middle + 0.4)
    rect(cell, MET3, x - 0.3, y - 0.3, x + width + 0.3, y + height + 0.3)
    rect(cell, MET4, x + 0.2, y + 0.2, x + 1.7, y + height - 0.2)
    rect(cell, MET4, x + width - 1.7, y + 0.2, x + width - 0.2, y + height - 0.2)


def pick_band(bands, low, high, used):
    for band in bands:
        if band not in used and band[0] >= low and band[1] <= high and band[1] - band[0] >= 3.0:
            used.add(band)
            return band
    raise SystemExit(f"wb_core: no free row band between y = {low:.1f} and {high:.1f} um")


def place_caps(top, sizes, core_width, core_height, bands, spine_x, spine_span):
    """Both capacitors of a buffer on its own half."""
    arrays = {}
    for kind in ("cc", "ck"):
        size = sizes[f"core_w_{kind}"]
        columns, rows = grid(round(sizes[f"core_n_{kind}"]))
        arrays[kind] = (size, columns, rows,
                        columns * size + (columns - 1) * UNIT_SPACE,
                        rows * size + (rows - 1) * UNIT_SPACE)
    ceiling = core_height - 3.0
    half = core_width / 2

    # (kind, top plate, bottom plate, strap the top plate) from the top down
    halves = {"left":  [("cc", "B", "RZP", False), ("ck", "A", "CMP_P", True)],
              "right": [("ck", "B", "CMP_N", True), ("cc", "A", "RZN", False)]}
    boxes = {}
    for side, order in halves.items():
        y = ceiling
        used = set()
        for kind, top_net, bottom_net, strap_top in order:
            size, columns, rows, width, height = arrays[kind]
            y -= height
            x = half - 1.5 - width if side == "left" else half + 1.5
            cap_array(top, x, y, columns, rows, size)
            boxes[(side, top_net)] = (y, y + height)

            straps = [(bottom_net, MET3)] + ([(top_net, MET4)] if strap_top else [])
            for net, layer in straps:
                band = pick_band(bands, y + 1.0, y + height - 1.0, used)
                y_strap = snap((band[0] + band[1]) / 2)
                x_spine = spine_x[net]
                edge = x + 0.2 if side == "left" else x + width - 0.2
                rect(top, layer, min(x_spine, edge) - 0.25, y_strap - 1.0,
                     max(x_spine, edge) + 0.25, y_strap + 1.0)
                stack(top, x_spine, y_strap, layer)
                spine_span.setdefault(net, []).append(y_strap)
            y -= 4.0

    # links across the middle gap
    links = set()
    for net in ("A", "B"):
        low = max(boxes[("left", net)][0], boxes[("right", net)][0])
        high = min(boxes[("left", net)][1], boxes[("right", net)][1])
        band = pick_band(bands, low + 1.0, high - 1.0, links)
        y_link = snap((band[0] + band[1]) / 2)
        rect(top, MET4, half - 2.0, y_link - 1.0, half + 2.0, y_link + 1.0)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

STUB_CLEAR = 0.45


def clear_shift(built, index):
    """x of a resistor row, moved off centre until none of its tap stubs
    meets a stub that a neighbouring row sends into the same channel."""
    row = built[index]
    others = {"down": [], "up": []}
    if index > 0:
        below = built[index - 1]
        others["down"] = [below["x"] + x for _, x, _, side in below["terms"] if side == "up"]
    if index + 1 < len(built):
        above = built[index + 1]
        others["up"] = [above["x"] + x for _, x, _, side in above["terms"] if side == "down"]
    for step in range(400):
        x = snap(row["x"] + (step + 1) // 2 * (1 if step % 2 else -1) * 0.05)
        if all(abs(x + tap - other) >= STUB_CLEAR
               for _, tap, _, side in row["terms"] for other in others[side]):
            return x
    raise SystemExit(f"wb_core: no clear place for the taps of resistor row {index}")


def build(sizes):
    rows = placement(sizes)
    local = local_nets(rows)
    built = []
    for index, (name, kind, items, *place) in enumerate(rows):
        if kind == "r":
            row = res_row(name, items)
        elif kind == "s":
            row = string_row(name, items, nets_elsewhere(rows, index))
        else:
            row = mos_row(name, kind, items, local)
        if place:
            built[-1] = beside(built[-1], row)
        else:
            built.append(row)

    # rows centred on one axis; channel k above row k, channel -1 below row 0
    core_width = max(row["width"] for row in built)
    for row in built:
        row["x"] = snap((core_width - row["width"]) / 2)
    for index, row in enumerate(built):
        if row.get("resistor"):
            row["x"] = clear_shift(built, index)

    channel_nets = {}
    for index, row in enumerate(built):
        for net, x, _, direction in row["terms"]:
            channel = index if direction == "up" else index - 1
            channel_nets.setdefault(channel, {}).setdefault(net, []).append(row["x"] + x)

    reach = {}
    for channel, nets in channel_nets.items():
        for net in nets:
            reach.setdefault(net, set()).add(channel)
    spined = [net for net in reach
              if net not in EDGE and (len(reach[net]) > 1 or net in PORTS or net in PLATES)]
    spine_x, left_edge, right_edge = spine_columns(spined, core_width)

    # Edge ports run on their met2 track across the spines to the right edge,
    # so that they take no spine column.
    edge_x = snap(right_edge - 0.5)

    # tracks
    slots, counts = {}, {}
    for channel, nets in channel_nets.items():
        intervals = []
        for net, xs in nets.items():
            points = xs + ([spine_x[net]] if net in spine_x else []) + ([edge_x] if net in EDGE else [])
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
    core_height = y

    top = gdstk.Cell("wb_core")
    for row in built:
        top.add(gdstk.Reference(row["cell"], (row["x"], row["y"])))

    # stubs
    for index, row in enumerate(built):
        for net, x, y, direction in row["terms"]:
            key = (index if direction == "up" else index - 1, net)
            if key not in track_y:
                continue
            x, y = row["x"] + x, row["y"] + y
            end = track_y[key] + (0.16 if direction == "up" else -0.16)
            rect(top, MET1, x - 0.13, y, x + 0.13, end)
            via1(top, x, track_y[key])

    # tracks, with a via on their spine
    spine_span = {}
    for (channel, net), ty in track_y.items():
        xs = list(channel_nets[channel][net])
        if net in spine_x:
            xs.append(spine_x[net])
            via1(top, spine_x[net], ty)
            spine_span.setdefault(net, []).append(ty)
        if net in EDGE:
            xs.append(edge_x)
            label(top, MET2, net, edge_x, ty)
        rect(top, MET2, min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)

    # compensation over the rows
    bands = [(row["y"] + 1.0, row["y"] + row["height"] - 1.0) for row in built]
    place_caps(top, sizes, core_width, core_height, bands, spine_x, spine_span)

    # spines, ports run up to the top edge for their labels
    for net, ys in spine_span.items():
        x, half = spine_x[net], spine_width(net) / 2
        low, high = min(ys) - 0.16, max(ys) + 0.16
        if net in PORTS:
            high = max(high, core_height - 0.5)
            label(top, MET1, net, x, high - 0.3)
        rect(top, MET1, x - half, low, x + half, high)

    top.flatten()
    rect(top, BOUNDARY, left_edge, -1.0, right_edge, core_height + 1.0)
    return top, (right_edge - left_edge, core_height + 2.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws wb_core into a GDS file.")
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "wb_sizes.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "wb_core.gds"))
    args = parser.parse_args(argv)

    top, (width, height) = build(read_sizes(args.sizes))
    library = gdstk.Library("wb_core", unit=1e-6, precision=5e-9)
    library.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wb_core: {width:.1f} x {height:.1f} um, wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
