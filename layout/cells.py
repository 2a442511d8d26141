# ============================================================================
# cells.py    rows of small MOS devices with their wiring
# ============================================================================

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, GATE_GAP, LI, MET1, MET2, RING, gate_contact, gate_top,
                     island_gates, island_width, label, rect, ring, ring_tie, snap, via1)
from wb_core import pack, read_sizes

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Devices and rows
# ----------------------------------------------------------------------------
# A device lists its source and drain nets from left to right and one gate
# net for each finger between them. A row holds the devices of one kind in
# one tap ring, and a PMOS row names the supply of its n-well.

def mos(nets, gates, width, length, stripe=None):
    """stripe narrows the source and drain stripes of a single-gate island."""
    fingers = len(nets) - 1
    if isinstance(gates, str):
        gates = [gates] * fingers
    if isinstance(length, (int, float)):
        length = [length] * fingers
    return {"nets": list(nets), "gates": list(gates), "width": width, "lengths": list(length),
            "stripe": stripe}


def fingers(first, second, gate, count, width, length, stripe=None):
    """count fingers of one device, its two nets alternating."""
    nets = [first if index % 2 == 0 else second for index in range(count + 1)]
    return mos(nets, gate, width, length, stripe)


def row(kind, supply, devices):
    return {"kind": kind, "supply": supply, "devices": devices}


# ----------------------------------------------------------------------------
# Row cells
# ----------------------------------------------------------------------------
# A terminal (net, x, y, direction) is where a met1 stub starts. Stubs go up
# to the met2 tracks of the channel above every row, and supply stubs go
# down to the met1 buses below.

CLEAR = 0.4     # diffusion to the inner edge of the ring
GAP   = 0.7     # between islands, for 0.38 um of implant spacing
WELL  = 0.18    # n-well beyond the n-tap ring
SIDE_CONTACT = 0.35


def row_cell(name, spec, local, supplies):
    cell = gdstk.Cell(name)
    kind = spec["kind"]
    terms = []
    y = RING + CLEAR
    x = RING + CLEAR
    for device in spec["devices"]:
        width, lengths, stripe = device["width"], device["lengths"], device["stripe"]
        if stripe:
            x += SIDE_CONTACT
        stripes, runs = island_gates(cell, x, y, width, lengths, device["gates"], kind, stripe)
        if stripe:
            if len(runs) > 1:
                raise SystemExit(f"cells: {name} has narrow stripes under gates of several nets")
            # strap led out to a contact beside the island
            strap = y + width + GATE_GAP[kind]
            rect(cell, LI, x - SIDE_CONTACT - 0.175, strap, runs[0][1], strap + 0.17)
            runs = [(runs[0][0], x - SIDE_CONTACT)]
        for net, gx in runs:
            gate_contact(cell, gx, y + width, kind)
            terms.append((net, gx, y + width + 0.2, "up"))
        for centre, net in zip(stripes, device["nets"]):
            if net in supplies:
                terms.append((net, centre, y + width / 2, "down"))
            elif net not in local:
                terms.append((net, centre, y + 0.1, "up"))
            else:
                # an inner node alone keeps met1 of at least the minimum area
                rect(cell, MET1, centre - 0.13, y + width / 2 - 0.17, centre + 0.13, y + width / 2 + 0.17)
        x += (stripe * (len(lengths) + 1) + sum(lengths) if stripe else island_width(lengths)) + GAP

    inner_top = y + max(device["width"] for device in spec["devices"]) + gate_top(kind) + 0.26
    outer = ring(cell, RING, RING, x - GAP + CLEAR, inner_top, kind)
    ring_tie(cell, RING / 2, RING / 2)
    terms.append((spec["supply"], RING / 2, RING / 2, "down"))
    margin = WELL if kind == "p" else 0.0
    return {"cell": cell, "width": outer[2], "height": outer[3], "terms": terms, "margin": margin}


def local_nets(rows, ports):
    """Nets on one stripe and no gate need no stub (inner nodes of stacks)."""
    count = {}
    for spec in rows:
        for device in spec["devices"]:
            for net in device["nets"]:
                count[net] = count.get(net, 0) + 1
            for net in device["gates"]:
                count[net] = count.get(net, 0) + 2
    return {net for net, seen in count.items() if seen == 1 and net not in ports}


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
# Rows stand side by side on one base line, NMOS and PMOS in turn, so two
# n-wells are never neighbours. Supply rails are met2 columns at
# the block's sides, listed from the outside in. Supply buses run in met1
# below the rows and cross the rails of other nets to reach their own. The
# channel above the rows holds the signal tracks, port tracks uppermost,
# and each port rises in met1 from its track to a met2 pad at the top edge.

RAIL       = 2.0
RAIL_SPACE = 0.6
RAIL_CLEAR = 0.8      # inner rail to the nearest row
ROW_GAP    = 1.0      # n-tap ring to p-tap ring
BUS        = 0.4
BUS_PITCH  = 0.8
TRACK      = 0.3
TRACK_GAP  = 0.3
STUB       = 0.26
STUB_CLEAR = 0.40     # centre spacing of two met1 stubs
PAD        = 0.6


def bus_levels(buses, downs):
    """Level of each bus, 0 next to the rows. A bus that runs under another
    net's down stub lies below that net's bus, and buses that do not overlap
    share a level."""
    under = {net: set() for net in buses}
    for net, (low, high) in buses.items():
        for other, x in downs:
            if other != net and low - 0.4 < x < high + 0.4:
                under[net].add(other)
    levels = {}
    while len(levels) < len(buses):
        ready = sorted(net for net in buses if net not in levels and under[net] <= set(levels))
        if not ready:
            raise SystemExit(f"cells: supply buses cross each other: {sorted(buses)}")
        for net in ready:
            level = max((levels[other] + 1 for other in under[net]), default=0)
            low, high = buses[net]
            while any(levels[other] == level and buses[other][0] < high + 1.0
                      and low < buses[other][1] + 1.0 for other in levels):
                level += 1
            levels[net] = level
    return levels


def pad_width(net, widths):
    return max(PAD, widths.get(net, 0.0))


def choose_risers(ports, track_y, ups, spans, widths):
    """x of each port riser, one of its own stubs where possible."""
    risers = {}
    blocked = [(net, x, track_y[net]) for net, x in ups]

    def clear(net, x):
        for other, ox, oy in blocked:
            if other != net and oy >= track_y[net] - 0.3 and abs(ox - x) < STUB_CLEAR:
                return False
        return all(abs(rx - x) >= (pad_width(net, widths) + pad_width(other, widths)) / 2 + 0.14
                   for other, rx in risers.items())

    for net in sorted(ports, key=lambda net: (len([1 for n, _ in ups if n == net]), net)):
        own = sorted({x for other, x in ups if other == net})
        low, high = spans[net]
        grid = [snap(low + 0.2 + step * 0.05) for step in range(int((high - low - 0.4) / 0.05) + 1)]
        for x in own + grid:
            if clear(net, x):
                risers[net] = x
                blocked.append((net, x, track_y[net]))
                break
        else:
            raise SystemExit(f"cells: no clear column for the riser of port {net}")
    return risers


def block(name, rows, ports, left, right, widths=None):
    """Draws the block; returns the top cell, its size and its port places."""
    widths = widths or {}
    rails = left + right
    local = local_nets(rows, set(ports) | set(rails))
    built = [row_cell(f"{name}_row{index}", spec, local, set(rails)) for index, spec in enumerate(rows)]

    # rails and rows along x
    rail_x = {}
    cursor = 0.0
    for net in left:
        rail_x[net] = cursor + RAIL / 2
        cursor += RAIL + RAIL_SPACE
    cursor += RAIL_CLEAR - RAIL_SPACE
    for index, row_data in enumerate(built):
        if index:
            if rows[index - 1]["kind"] == rows[index]["kind"]:
                raise SystemExit(f"cells: {name} has two neighbouring rows of one kind")
            cursor += ROW_GAP
        row_data["x"] = snap(cursor)
        cursor += row_data["width"]
    cursor += RAIL_CLEAR
    for net in reversed(right):
        rail_x[net] = cursor + RAIL / 2
        cursor += RAIL + RAIL_SPACE
    width = snap(cursor - (RAIL_SPACE if right else 0.0))
    innermost = {left[-1] if left else None, right[0] if right else None}

    ups, downs = [], []
    for row_data in built:
        for net, x, y, direction in row_data["terms"]:
            (ups if direction == "up" else downs).append((net, row_data["x"] + x))

    # supply buses below the rows
    buses = {}
    for net, x in downs:
        low, high = buses.get(net, (rail_x[net], rail_x[net]))
        buses[net] = (min(low, x), max(high, x))
    levels = bus_levels(buses, downs)
    upper_bus = 0.5 + BUS / 2 + max(levels.values()) * BUS_PITCH
    bus_y = {net: snap(upper_bus - level * BUS_PITCH) for net, level in levels.items()}
    base = snap(upper_bus + BUS / 2 + 0.4)

    # channel tracks, ports uppermost
    spans = {}
    for net, x in ups:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        low, high = spans[net]
        if net in rails:
            if net not in innermost:
                raise SystemExit(f"cells: {net} has a channel track but its rail is not innermost")
            low, high = min(low, rail_x[net]), max(high, rail_x[net])
        spans[net] = (low - 0.2, high + 0.2)
    lower = {net: span for net, span in spans.items() if net not in ports}
    upper = {net: span for net, span in spans.items() if net in ports}
    lower_slots, lower_count = pack([(low, high, net) for net, (low, high) in lower.items()])
    upper_slots, upper_count = pack([(low, high, net) for net, (low, high) in upper.items()])
    slots = dict(lower_slots)
    slots.update({net: slot + lower_count for net, slot in upper_slots.items()})
    slot_width = [TRACK] * (lower_count + upper_count)
    for net, slot in slots.items():
        slot_width[slot] = max(slot_width[slot], widths.get(net, TRACK))

    rows_top = base + max(row_data["height"] + row_data["margin"] for row_data in built)
    slot_y, y = [], rows_top + 0.3
    for slot, track in enumerate(slot_width):
        y += track / 2 + (TRACK_GAP if slot else 0.0)
        slot_y.append(snap(y))
        y += track / 2
    track_y = {net: slot_y[slot] for net, slot in slots.items()}
    height = snap(y + 0.35 + PAD)

    missing = [net for net in ports if net not in rails and net not in track_y]
    if missing:
        raise SystemExit(f"cells: ports with no terminal: {missing}")
    risers = choose_risers([net for net in ports if net not in rails], track_y, ups, spans, widths)

    # assembly
    top = gdstk.Cell(name)
    for row_data in built:
        top.add(gdstk.Reference(row_data["cell"], (row_data["x"], base)))

    for row_data in built:
        for net, x, y, direction in row_data["terms"]:
            x, y = row_data["x"] + x, base + y
            if direction == "up":
                end = track_y[net] + 0.16
                rect(top, MET1, x - STUB / 2, y, x + STUB / 2, end)
                via1(top, x, track_y[net])
            else:
                rect(top, MET1, x - STUB / 2, bus_y[net] - BUS / 2, x + STUB / 2, y)

    for net, ty in track_y.items():
        half = widths.get(net, TRACK) / 2
        low, high = spans[net]
        rect(top, MET2, low, ty - half, high, ty + half)

    for net, (low, high) in buses.items():
        y = bus_y[net]
        rect(top, MET1, low - 0.2, y - BUS / 2, high + 0.2, y + BUS / 2)
        for offset in (-0.5, 0.0, 0.5):
            via1(top, rail_x[net] + offset, y)

    # rails and ports at the top edge
    places = {}
    for net, x in rail_x.items():
        rect(top, MET2, x - RAIL / 2, 0.0, x + RAIL / 2, height)
        label(top, MET2, net, x, height - 0.3)
        places[net] = (x, height - 0.3)
    for net, x in risers.items():
        rect(top, MET1, x - STUB / 2, track_y[net] - 0.16, x + STUB / 2, height - 0.3)
        via1(top, x, height - 0.3)
        pad = pad_width(net, widths) / 2
        rect(top, MET2, x - pad, height - PAD, x + pad, height)
        label(top, MET2, net, x, height - 0.3)
        places[net] = (x, height - 0.3)

    top.flatten()
    rect(top, BOUNDARY, 0.0, 0.0, width, height)
    return top, (width, height), places


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(name, placement, argv=None):
    parser = argparse.ArgumentParser(description=f"Draws {name} into a GDS file.")
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "wb_sizes.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{name}.gds"))
    args = parser.parse_args(argv)

    top, (width, height), places = block(name, **placement(read_sizes(args.sizes)))
    library = gdstk.Library(name, unit=1e-6, precision=5e-9)
    library.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"{name}: {width:.3f} x {height:.3f} um, wrote {args.out}")
    for net, (x, y) in places.items():
        print(f"  {net:<10} met2  {x:8.3f} {y:8.3f}")
    return 0
