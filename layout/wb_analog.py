#!/usr/bin/env python3
# ============================================================================
# wb_analog.py    wb_analog hard macro from the drawn blocks
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, CAPM, LABEL, MET1, MET2, MET3, MET4, PIN, VIA1, VIA2, VIA3, cuts,
                     label, rect, snap, stack, via2, via3)

ROOT = Path(__file__).resolve().parent.parent

# macro pins, in the order of the subcircuit
PINS = {
    "AVDD":        {"direction": "INOUT",  "use": "POWER"},
    "AVSS":        {"direction": "INOUT",  "use": "GROUND"},
    "DVDD":        {"direction": "INOUT",  "use": "POWER"},
    "INP":         {"direction": "INPUT",  "use": "SIGNAL"},
    "INN":         {"direction": "INPUT",  "use": "SIGNAL"},
    "OUT":         {"direction": "OUTPUT", "use": "SIGNAL"},
    "VREF":        {"direction": "INPUT",  "use": "SIGNAL"},
    "BIAS_EN_D":   {"direction": "INPUT",  "use": "SIGNAL"},
    "CLAMP_D":     {"direction": "INPUT",  "use": "SIGNAL"},
    "BIAS_OK_D":   {"direction": "OUTPUT", "use": "SIGNAL"},
    "GAIN_SEL1_D": {"direction": "INPUT",  "use": "SIGNAL"},
    "GAIN_SEL0_D": {"direction": "INPUT",  "use": "SIGNAL"},
}
RISERS    = ["INP", "INN", "OUT", "VREF"]
LEFT_PINS = ["DVDD", "BIAS_EN_D", "CLAMP_D", "BIAS_OK_D", "GAIN_SEL1_D", "GAIN_SEL0_D"]

# row of small blocks above the core, left to right, ports up
ROW = [
    ("Xshift_ok",    "wb_lvlshift_ok", "R0"),
    ("Xshift_en",    "wb_lvlshift",    "R0"),
    ("Xshift_clamp", "wb_lvlshift",    "R0"),
    ("Xshift_sel1",  "wb_lvlshift",    "R0"),
    ("Xshift_sel0",  "wb_lvlshift",    "R0"),
    ("Xtapsel",      "wb_tapsel",      "R0"),
    ("Xclamp",       "wb_clamp",       "MY"),
]
BIAS_TURN = "MX"

SUPPLIES = {"AVDD", "AVSS", "DVDD"}
LOOPS    = [("GP_O", "GP_G"), ("GN_O", "GN_G")]
STRAIGHT = {"INP", "INN"}

# outline, from the boundary inwards (um)
EDGE       = 1.0
RING_WIDTH = 2.0
RING_GAP   = 1.0
CLEAR      = 2.0
INSET      = EDGE + 2 * RING_WIDTH + RING_GAP + CLEAR

# block gaps and channel pitches (um)
ROW_GAP    = 3.0
ROW_LIFT   = 2.5
STACK_LIFT = 0.75
TRACK      = 0.4
TRACK_GAP  = 0.6
RAIL       = 2.0
RAIL_GAP   = 0.8
END_GAP    = 1.0
DROP_CLEAR = 0.5
WIRE       = 0.4
SEL_PITCH  = 1.0
SEL_OFFSET = 0.8
BIAS_STEP  = 0.5

ORIENTATIONS = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
                "MX": (0, True), "MY": (180, True)}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subckt_ports(cells):
    ports = {}
    for path in sorted(cells.glob("*.spice")):
        for line in spice_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def connections(cells, top):
    """{net: [(instance, port)]}, {instance: cell} and the top's own ports."""
    ports = subckt_ports(cells)
    nets, instances, inside = {}, {}, False
    for line in spice_lines(cells / f"{top}.spice"):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == top:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            name, child, wires = words[0], words[-1], words[1:-1]
            if len(wires) != len(ports[child]):
                raise SystemExit(f"wb_analog: {name} has {len(wires)} nets for {len(ports[child])} ports")
            instances[name] = child
            for port, net in zip(ports[child], wires):
                nets.setdefault(net, []).append((name, port))
        elif inside:
            raise SystemExit(f"wb_analog: {top} holds {words[0]}, which has no layout")
    return nets, instances, ports[top]


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each block is copied flat into a cell of its own name and loses its
# labels, so that no block label names a net of the macro. Its ports are
# read first, each as the metal under its label nearest to a block edge.

def box_of(shape):
    (x0, y0), (x1, y1) = shape.bounding_box()
    return (x0, y0, x1, y1)


def load_block(path, name):
    library = gdstk.read_gds(str(path))
    source = next((cell for cell in library.cells if cell.name == name), None)
    if source is None:
        raise SystemExit(f"wb_analog: {path} holds no cell {name}")
    cell = source.copy(name, deep_copy=True)
    cell.flatten()
    outline = [box_of(p) for p in cell.polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(outline) != 1:
        raise SystemExit(f"wb_analog: {name} needs exactly one boundary box")
    box = outline[0]

    ports = {}
    distance = {"top": lambda b: box[3] - b[3], "right": lambda b: box[2] - b[2]}
    for text in source.labels:
        layer = next((metal for metal, purpose in LABEL.items()
                      if (text.layer, text.texttype) == purpose), None)
        if layer is None:
            continue
        hits = [box_of(p) for p in cell.polygons
                if (p.layer, p.datatype) == layer and p.contain(text.origin)]
        if not hits:
            raise SystemExit(f"wb_analog: the label {text.text} of {name} lies on no metal")
        edge = min(distance, key=lambda side: min(distance[side](hit) for hit in hits))
        pad = min(hits, key=lambda hit: (distance[edge](hit), hit[0] - hit[2]))
        ports[text.text] = {"layer": layer, "box": pad, "edge": edge}
    cell.remove(*cell.labels)

    shielded = [box_of(p) for p in cell.polygons if (p.layer, p.datatype) in (MET3, MET4, CAPM)]
    return {"cell": cell, "box": box, "ports": ports, "shielded": shielded,
            "width": box[2] - box[0], "height": box[3] - box[1]}


class Placed:
    """A block turned and moved so that its boundary starts at (x, y)."""

    def __init__(self, name, block, orientation, x, y):
        self.name, self.block = name, block
        self.rotation, self.mirror = ORIENTATIONS[orientation]
        corners = [self.turn(px, py) for px in block["box"][0::2] for py in block["box"][1::2]]
        self.origin = (snap(x - min(c[0] for c in corners)), snap(y - min(c[1] for c in corners)))

    def turn(self, x, y):
        if self.mirror:
            y = -y
        for _ in range(self.rotation // 90):
            x, y = -y, x
        return x, y

    def area(self, box):
        (ax, ay), (bx, by) = self.turn(box[0], box[1]), self.turn(box[2], box[3])
        ox, oy = self.origin
        return (snap(min(ax, bx) + ox), snap(min(ay, by) + oy), snap(max(ax, bx) + ox), snap(max(ay, by) + oy))

    @property
    def box(self):
        return self.area(self.block["box"])

    def port(self, name):
        return self.area(self.block["ports"][name]["box"])

    def reference(self):
        return gdstk.Reference(self.block["cell"], self.origin, rotation=math.radians(self.rotation),
                               x_reflection=self.mirror)


# ----------------------------------------------------------------------------
# Vias over an area
# ----------------------------------------------------------------------------

def via_area(cell, cut, x0, y0, x1, y1):
    """Cut array over the overlap of two metals that are already drawn."""
    size, space = {VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2)}[cut]
    cuts(cell, cut, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, size, space)


def via_column(cell, x0, y0, x1, y1, low, high):
    order = [MET1, MET2, MET3, MET4]
    between = {MET1: VIA1, MET2: VIA2, MET3: VIA3}
    for metal in order[order.index(low):order.index(high) + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in order[order.index(low):order.index(high)]:
        via_area(cell, between[metal], x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# One horizontal channel between the row of small blocks and the bias block
# holds every inter-block net as a met3 track. Drops reach their track in
# met2 from the block pads below and above, or in met4 from the core. A met2
# drop from above must land above every met2 drop from below that it would
# otherwise meet, so those pairs order the tracks. Rows are then packed from
# the bottom, taking nets in that order and by their left ends.

class Channel:

    def __init__(self, wide):
        self.drops, self.extents, self.wide = [], {}, set(wide)

    def drop(self, net, x0, x1, y, side, layer):
        self.drops.append({"net": net, "x0": x0, "x1": x1, "y": y, "side": side, "layer": layer})

    def extend(self, net, x0, x1):
        low, high = self.extents.get(net, (x0, x1))
        self.extents[net] = (min(low, x0), max(high, x1))

    def span(self, net):
        xs = [x for d in self.drops if d["net"] == net for x in (d["x0"], d["x1"])]
        xs += list(self.extents.get(net, ()))
        return min(xs) - 0.25, max(xs) + 0.25

    def half(self, net):
        return (RAIL if net in self.wide else TRACK) / 2

    def assign(self, bottom):
        """Track rows from the bottom; False if the drops cannot be ordered."""
        nets = sorted({d["net"] for d in self.drops} | set(self.extents))
        below = {net: set() for net in nets}
        for low in self.drops:
            for high in self.drops:
                if (low["side"], high["side"], low["layer"], high["layer"]) != ("below", "above", MET2, MET2):
                    continue
                if low["net"] != high["net"] and low["x0"] - DROP_CLEAR < high["x1"] \
                        and high["x0"] < low["x1"] + DROP_CLEAR:
                    below[high["net"]].add(low["net"])

        rows, placed, waiting = [], {}, set(nets)
        while waiting:
            ready = [net for net in waiting if below[net] <= set(placed)]
            if not ready:
                return False
            net = min(ready, key=lambda name: (self.span(name)[0], name))
            waiting.remove(net)
            low, high = self.span(net)
            wide = net in self.wide
            index = max((placed[other] + 1 for other in below[net]), default=0)
            while True:
                if index == len(rows):
                    rows.append({"wide": wide, "spans": []})
                row = rows[index]
                fits = all(high + END_GAP <= a or low >= b + END_GAP for a, b in row["spans"])
                if row["wide"] == wide and fits and not (wide and row["spans"]):
                    row["spans"].append((low, high))
                    placed[net] = index
                    break
                index += 1

        # centres, with wider gaps beside the supply rows
        y, self.centres, previous = bottom, [], None
        for row in rows:
            height = RAIL if row["wide"] else TRACK
            if previous is not None:
                y += RAIL_GAP if row["wide"] or previous["wide"] else TRACK_GAP
            self.centres.append(snap(y + height / 2))
            y += height
            previous = row
        self.placed, self.top = placed, y
        return True

    def track_y(self, net):
        return self.centres[self.placed[net]]

    def draw(self, cell):
        for net in self.placed:
            y, half = self.track_y(net), self.half(net)
            low, high = self.span(net)
            rect(cell, MET3, low, y - half, high, y + half)

        landings = {}
        for d in self.drops:
            y, half = self.track_y(d["net"]), self.half(d["net"])
            if d["layer"] == MET4:
                x = (d["x0"] + d["x1"]) / 2
                rect(cell, MET4, x - WIRE / 2, min(d["y"], y - 0.25), x + WIRE / 2, max(d["y"], y + 0.25))
                via3(cell, x, y)
                continue
            end = y - half if d["side"] == "below" else y + half
            rect(cell, MET2, d["x0"], min(d["y"], end), d["x1"], max(d["y"], end))
            landings.setdefault(d["net"], []).append([d["x0"], d["x1"]])

        # Drops of one net that meet share one landing, so that their cut
        # arrays never overlap.
        for net, spans in landings.items():
            y, half = self.track_y(net), self.half(net)
            merged = []
            for low, high in sorted(spans):
                if merged and low <= merged[-1][1] + DROP_CLEAR:
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high])
            for low, high in merged:
                if high - low > 1.0:
                    rect(cell, MET2, low, y - half, high, y + half)
                    via_area(cell, VIA2, low, y - half, high, y + half)
                else:
                    rect(cell, MET2, low, y - 0.25, high, y + 0.25)
                    via2(cell, (low + high) / 2, y)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the core, its via stacks, the row of small blocks with
# their pads up, the channel, and the bias block mirrored so that its pads
# face the channel. The core's SEL tracks leave its right side and rise in
# met4 beside it. Two rings (AVSS outside, AVDD inside) run around it all.

def sel_riser(core_box, index):
    return snap(core_box[2] + SEL_OFFSET + SEL_PITCH * index)


def floorplan(blocks):
    core, bias = blocks["wb_core"], blocks["wb_bias"]
    placed = {"Xcore": Placed("Xcore", core, "R0", INSET, INSET)}
    core_box = placed["Xcore"].box
    sel_ports = sorted((name for name, port in core["ports"].items() if port["edge"] == "right"),
                       key=lambda name: core["ports"][name]["box"][1])

    # row of small blocks, tops aligned, spread over the core's width
    widths = [blocks[cell]["width"] for _, cell, _ in ROW]
    gap = max(ROW_GAP, (core_box[2] - core_box[0] - sum(widths)) / (len(ROW) - 1))
    row_top = core_box[3] + ROW_LIFT + max(blocks[cell]["height"] for _, cell, _ in ROW)
    x = core_box[0]
    for (name, cell, orientation), width in zip(ROW, widths):
        placed[name] = Placed(name, blocks[cell], orientation, x, row_top - blocks[cell]["height"])
        x += width + gap

    inner = max(sel_riser(core_box, len(sel_ports) - 1) + WIRE / 2, x - gap, core_box[0] + bias["width"])
    return placed, sel_ports, row_top, snap(inner + INSET)


def rings(width, height):
    inner = EDGE + RING_WIDTH + RING_GAP
    return {"AVSS": (EDGE, width - EDGE, EDGE, height - EDGE),
            "AVDD": (inner, width - inner, inner, height - inner)}


def channel_for(nets, placed, sel_ports, stack_y, ring, bias):
    channel = Channel(SUPPLIES)
    core_box = placed["Xcore"].box
    for net, ends in nets.items():
        if net in STRAIGHT or all(any(port in pair for pair in LOOPS) for _, port in ends):
            continue
        for instance, port in ends:
            if instance == "Xcore" and net in SUPPLIES:
                continue
            box = (bias if instance == "Xbias" else placed[instance]).port(port)
            if instance == "Xbias":
                channel.drop(net, box[0], box[2], box[1] + 0.3, "above", MET2)
            elif instance == "Xcore" and port in sel_ports:
                x = sel_riser(core_box, sel_ports.index(port))
                channel.drop(net, x - WIRE / 2, x + WIRE / 2, (box[1] + box[3]) / 2, "below", MET4)
            elif instance == "Xcore":
                x = (box[0] + box[2]) / 2
                channel.drop(net, x - WIRE / 2, x + WIRE / 2, stack_y, "below", MET4)
            else:
                channel.drop(net, box[0], box[2], box[3] - 0.3, "below", MET2)

    # supplies run from ring to ring, the logic nets out to the left edge
    for net, (left, right, _, _) in ring.items():
        channel.extend(net, left + 0.25, right - 0.25)
    for net in LEFT_PINS:
        channel.extend(net, 0.25, 0.25)
    return channel


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def pin(cell, layer, name, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label(cell, layer, name, (x0 + x1) / 2, (y0 + y1) / 2)


def build(gds, cells):
    nets, instances, ports = connections(cells, "wb_analog")
    if ports != list(PINS):
        raise SystemExit(f"wb_analog: the subcircuit's ports {ports} are not the macro pins")
    if {name for name, _, _ in ROW} | {"Xcore", "Xbias"} != set(instances):
        raise SystemExit("wb_analog: the floorplan does not place every instance of the schematic")
    blocks = {cell: load_block(gds / f"{cell}.gds", cell) for cell in sorted(set(instances.values()))}

    placed, sel_ports, row_top, width = floorplan(blocks)
    core_box = placed["Xcore"].box
    stack_y = core_box[3] + STACK_LIFT

    # The bias block is moved right in small steps until every channel drop
    # can be ordered; its height does not depend on where it sits.
    bias = blocks["wb_bias"]
    ring = rings(width, 0.0)
    room = width - INSET - core_box[0] - bias["width"]
    for step in range(int(room / BIAS_STEP) + 1):
        x_bias = core_box[0] + step * BIAS_STEP
        channel = channel_for(nets, placed, sel_ports, stack_y, ring,
                              Placed("Xbias", bias, BIAS_TURN, x_bias, 0.0))
        if channel.assign(row_top + 0.5):
            break
    else:
        raise SystemExit("wb_analog: no place of the bias block lets the channel drops be ordered")
    bias_y = snap(channel.top + 0.5)
    placed["Xbias"] = Placed("Xbias", bias, BIAS_TURN, x_bias, bias_y)
    for drop in channel.drops:
        if drop["side"] == "above":
            drop["y"] = bias_y + 0.3
    height = snap(placed["Xbias"].box[3] + INSET)
    ring = rings(width, height)

    top = gdstk.Cell("wb_analog")
    for name in sorted(placed):
        top.add(placed[name].reference())
    channel.draw(top)

    # loop breaks joined just above the core
    for first, second in LOOPS:
        low, high = sorted((placed["Xcore"].port(first), placed["Xcore"].port(second)))
        for box in (low, high):
            rect(top, MET1, box[0], box[3] - 0.1, box[2], stack_y + 0.2)
        rect(top, MET1, low[0], stack_y - 0.2, high[2], stack_y + 0.2)

    # other core ports stacked up to met4
    for port, info in blocks["wb_core"]["ports"].items():
        if info["edge"] != "top" or port in SUPPLIES or any(port in pair for pair in LOOPS):
            continue
        box = placed["Xcore"].port(port)
        rect(top, MET1, box[0], box[3] - 0.1, box[2], stack_y + 0.2)
        stack(top, (box[0] + box[2]) / 2, stack_y, MET4)

    # core supplies strapped to their rings in met3
    for net in ("AVSS", "AVDD"):
        box = placed["Xcore"].port(net)
        y0, y1 = stack_y - 0.5, stack_y + 0.5
        rect(top, MET1, box[0], box[3] - 0.1, box[2], y1)
        via_column(top, box[0], y0, box[2], y1, MET1, MET3)
        left, right, _, _ = ring[net]
        side = left if (box[0] + box[2]) / 2 < (core_box[0] + core_box[2]) / 2 else right - RING_WIDTH
        rect(top, MET3, min(side, box[0]), y0, max(side + RING_WIDTH, box[2]), y1)
        via_area(top, VIA3, side, y0, side + RING_WIDTH, y1)

    # SEL tracks carried out of the core to their risers
    for index, port in enumerate(sel_ports):
        box = placed["Xcore"].port(port)
        x, y = sel_riser(core_box, index), (box[1] + box[3]) / 2
        rect(top, MET2, box[2] - 0.3, box[1], x + 0.25, box[3])
        via2(top, x, y)
        via3(top, x, y)

    # rings, met3 along the bottom and top, met4 up the sides
    for net, (left, right, bottom, upper) in ring.items():
        rect(top, MET3, left, bottom, right, bottom + RING_WIDTH)
        rect(top, MET3, left, upper - RING_WIDTH, right, upper)
        rect(top, MET4, left, bottom, left + RING_WIDTH, upper)
        rect(top, MET4, right - RING_WIDTH, bottom, right, upper)
        y = channel.track_y(net)
        for x in (left, right - RING_WIDTH):
            for y0 in (bottom, upper - RING_WIDTH, y - RAIL / 2):
                via_area(top, VIA3, x, y0, x + RING_WIDTH, y0 + RING_WIDTH)

    # supply pins on the top edge, from their rings
    x_pin = INSET + 2.0
    for net in ("AVSS", "AVDD"):
        _, _, _, upper = ring[net]
        pin(top, MET4, net, x_pin, upper - RING_WIDTH, x_pin + 3.0, height)
        via_area(top, VIA3, x_pin, upper - RING_WIDTH, x_pin + 3.0, upper)
        x_pin += 5.0

    # analog pins on the top edge, rising in met4 clear of block metal above them
    for net in RISERS:
        box = placed["Xcore"].port(net)
        x = (box[0] + box[2]) / 2
        start = stack_y if net in STRAIGHT else channel.track_y(net)
        for other in placed.values():
            for shape in other.block["shielded"]:
                shape = other.area(shape)
                if shape[0] - 0.5 < x + WIRE / 2 and x - WIRE / 2 < shape[2] + 0.5 and shape[3] > start:
                    raise SystemExit(f"wb_analog: the {net} riser crosses met3 or met4 of {other.name}")
        rect(top, MET4, x - WIRE / 2, start - 0.25, x + WIRE / 2, height)
        pin(top, MET4, net, x - WIRE / 2, height - 1.0, x + WIRE / 2, height)

    # logic pins and DVDD on the left edge, on their own tracks
    for net in LEFT_PINS:
        y, half = channel.track_y(net), channel.half(net)
        pin(top, MET3, net, 0.0, y - half, 1.5, y + half)

    rect(top, BOUNDARY, 0, 0, width, height)
    return top, (width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assembles wb_analog from the block layouts.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the block layouts")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "wb_analog.gds"))
    args = parser.parse_args(argv)

    top, (width, height) = build(Path(args.gds), Path(args.cells))
    library = gdstk.Library("wb_analog", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wb_analog: {width:.2f} x {height:.2f} um, wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
