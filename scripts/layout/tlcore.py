# Drawn translinear core, run as: klayout -zz -r scripts/layout/tlcore.py (from the project root)

import math
import os
import re
import sys

import pya

NETLIST = globals().get("netlist", "cells/tlcore.sp")
OUTPUT = globals().get("output", "build/layout/tlcore.gds")

# Unit order along a row. The bottom row is the top row reversed, so every
# device in a well has its centroid at the middle of the well's array. M0 takes
# the middle column of the VDD well.
VDD_WELL = ["MB1", "MO1", "MB2", "M0", "MB3", "MO2", "MO3"]
N0_WELL = ["MC1", "MC2", "MC3"]
P_WELLS = {"P1": "MA1", "P2": "MA2", "P3": "MA3"}

GAP = 0.6           # activ to activ between units
WIRE = 0.3          # Metal2 and Metal3 tracks
STRIP = 0.29        # Metal1 over source and drain, just below the 0.3 um wide-line width
VIA = 0.19
GATE_PITCH = 0.8
WELL_GAP = 4.0
RING_MARGIN = 2.0


def fail(message):
    print(f"tlcore layout: {message}", file=sys.stderr)
    sys.exit(1)


def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}.get(match.group(2).lower()[:1])
    if scale is None:
        fail(f"cannot read the unit of {text!r}")
    return float(match.group(1)) * scale


def read_devices(path):
    if not os.path.isfile(path):
        fail(f"no netlist at {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())

    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "tlcore":
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            drain, gate, source, bulk, model = words[1:6]
            if model != "sg13_lv_pmos":
                fail(f"{words[0]} is a {model}, the script draws sg13_lv_pmos only")
            values = dict(word.split("=", 1) for word in words[6:])
            devices[words[0][1:].upper()] = {
                "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                "w": microns(values["w"]), "l": microns(values["l"]), "ng": int(values.get("ng", "1")),
            }
    expected = set(VDD_WELL + N0_WELL + list(P_WELLS.values()))
    if set(devices) != expected:
        fail(f"{path} holds {sorted(devices)}, the layout places {sorted(expected)}")
    return devices


devices = read_devices(NETLIST)

# layers from the kit's layer table
if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
with open(kit) as handle:
    table = {name: (int(number), int(datatype)) for name, number, datatype in
             re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)</source>", handle.read())}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tlcore")
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")


def layer(name):
    return layout.layer(*table[name])


ACTIV, POLY, CONT = layer("Activ.drawing"), layer("GatPoly.drawing"), layer("Cont.drawing")
PSD, NWELL = layer("pSD.drawing"), layer("NWell.drawing")
M1, V1, M2, V2, M3 = (layer(name) for name in
                      ["Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"])
M3_PIN, M3_TEXT = layer("Metal3.pin"), layer("Metal3.text")


def grid(value):
    return round(value / 0.005) * 0.005


def box(target, x0, y0, x1, y1):
    top.shapes(target).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(target, x, y):
    box(target, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in parameters.items()})
    if cell is None or cell.bbox().empty():
        fail(f"the kit's {name} PCell gave nothing for {parameters}")
    return cell


def place(cell, x, y, rotation=0, mirror=False):
    """Places a cell so that its Activ starts at (x, y)."""
    transform = pya.DCplxTrans(1, rotation, mirror, 0, 0)
    extent = pya.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu).transformed(transform)
    transform = pya.DCplxTrans(x - extent.left, y - extent.bottom) * transform
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


# unit finger, measured from the kit's own cell
units = {(round(d["w"] / d["ng"], 3), d["l"]) for d in devices.values()}
if len(units) != 1:
    fail(f"every device must have the same finger, found {sorted(units)}")
finger, length = units.pop()
if round(finger * 100) != finger * 100:
    fail(f"a finger of {finger} um is no multiple of 10 nm, so the PCell draws no contacts")
unit = pcell("pmos", w=finger, l=length, ng="1")
activ = pya.Region(unit.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
strips = sorted((shape.bbox().center().x for shape in
                 pya.Region(unit.begin_shapes_rec(M1)).merged().each()))
poly = pya.Region(unit.begin_shapes_rec(POLY)).bbox().to_dtype(layout.dbu)
AW, AH = activ.width(), activ.height()
STRIP_X = (strips[0] * layout.dbu - activ.left, strips[-1] * layout.dbu - activ.left)
POLY_X = (poly.left - activ.left, poly.right - activ.left)
PITCH = AW + GAP


def rows_of(order, ng):
    """Two point-symmetric rows: the top row alternates the order, the bottom row is its reverse."""
    for name in order:
        if ng[name] % 2:
            fail(f"{name} has {ng[name]} fingers, common centroid needs an even number")
    row = []
    for k in range(max(ng.values()) // 2):
        names = [name for name in order if ng[name] // 2 > k]
        row += names if k % 2 == 0 else names[::-1]
    return [row[::-1], row]


centres = {}


class Block:
    """One well: rows of unit fingers with a dummy at each end, an ntap row, tracks and spines."""

    def __init__(self, well, rows, left, bottom, spines, gate_tracks):
        self.well, self.tracks, self.spines = well, [], {}
        self.columns = len(rows[0]) + 2
        self.left, self.bottom = left, bottom
        self.right = left + self.columns * PITCH - GAP

        # ntap row in the middle, so every finger lies well within 20 um of it (LU.a)
        y = bottom + 0.5
        for index, names in enumerate(rows):
            if index == len(rows) // 2:
                tap = pcell("ntap1", w=1.0, l=round(self.right - left, 3))
                place(tap, left, y, rotation=90)
                self.track(well, y + 0.5, [left + (i + 0.5) * PITCH for i in range(self.columns)])
                y += 2.2
            self.row(["dummy"] + names + ["dummy"], y, gate_tracks, index % 2)
            y += AH + 1.0 + len(gate_tracks) * GATE_PITCH + 0.9
        self.top = max(track_y for _, track_y, _ in self.tracks) + 0.5
        box(NWELL, left - 0.31, bottom, self.right + 0.31, self.top)

        gaps = [left - GAP / 2 + i * PITCH for i in range(self.columns + 1)]
        for net, indexes in spines.items():
            self.spines[net] = [gaps[index] for index in indexes]

    def track(self, net, y, xs):
        y = grid(y)
        self.tracks.append((net, y, list(xs)))
        for x in xs:
            via(V1, x, y)

    def row(self, names, y, gate_tracks, flip_middle):
        nets = {}
        for column, name in enumerate(names):
            x = self.left + column * PITCH
            # With an odd column count the middle finger is mirrored in one row only, so
            # its two fingers keep the point symmetry of source and drain.
            mirrored = column > (len(names) - 1) / 2 or (column == (len(names) - 1) / 2 and flip_middle)
            place(unit, x, y, mirror=mirrored)
            device = devices.get(name, {"source": self.well, "drain": self.well, "gate": None})
            centres.setdefault(name, []).append((x + AW / 2, y + AH / 2))
            left_net, right_net = ((device["drain"], device["source"]) if mirrored
                                   else (device["source"], device["drain"]))
            for offset, net in zip(STRIP_X, (left_net, right_net)):
                box(M1, x + offset - STRIP / 2, y, x + offset + STRIP / 2, y + AH)
                nets.setdefault(net, []).append(x + offset)

            # gate contact row above the channel, then a Metal1 stub up to the gate's track
            x0, x1 = x + POLY_X[0], x + POLY_X[1]
            box(POLY, x0, y + AH, x1, y + AH + 0.55)
            count = int((x1 - x0 - 0.4 - 0.16) / 0.4) + 1
            start = (x0 + x1) / 2 - (count - 1) * 0.2 - 0.08
            for k in range(count):
                box(CONT, start + k * 0.4, y + AH + 0.25, start + k * 0.4 + 0.16, y + AH + 0.41)
            box(M1, start - 0.05, y + AH + 0.2, start + (count - 1) * 0.4 + 0.21, y + AH + 0.46)
            last = start + (count - 1) * 0.4 + 0.16
            if device["gate"] is None:
                # dummy gate strapped to the outer strip, which is on the well's own net
                if column == 0:
                    box(M1, x + STRIP_X[0] - STRIP / 2, y + AH - 0.3, start, y + AH + 0.46)
                else:
                    box(M1, last, y + AH - 0.3, x + STRIP_X[1] + STRIP / 2, y + AH + 0.46)
                continue
            gate_y = y + AH + 1.0 + gate_tracks.index(device["gate"]) * GATE_PITCH
            gate_x = grid((x0 + x1) / 2)
            box(M1, gate_x - STRIP / 2, y + AH + 0.2, gate_x + STRIP / 2, gate_y + VIA / 2 + 0.05)
            self.track(device["gate"], gate_y, [gate_x])

        box(PSD, self.left - 0.18, y - 0.3, self.right + 0.18, y + AH + 0.3)

        # source and drain tracks over the row
        pitch = min(1.2, (AH - 0.6) / len(nets))
        if pitch < WIRE + 0.21:
            fail(f"{len(nets)} tracks do not fit over a {AH} um finger")
        for k, (net, xs) in enumerate(sorted(nets.items())):
            self.track(net, y + AH / 2 + (k - (len(nets) - 1) / 2) * pitch, xs)


# blocks: the VDD well on top, the N0 well below it with P1 and P2 on either side
# and P3 beside P2
ng = {name: device["ng"] for name, device in devices.items()}
vdd_rows = rows_of(VDD_WELL, ng)
n0_rows = rows_of(N0_WELL, ng)
p_rows = {well: rows_of([name], ng) for well, name in P_WELLS.items()}


def width(rows):
    return (len(rows[0]) + 2) * PITCH - GAP


def middle(rows, offsets):
    """Spines sit in the gaps between columns, counted from the block's middle gap."""
    columns = len(rows[0]) + 2
    return {net: [columns // 2 + k for k in ks] for net, ks in offsets.items()}


centre = width(p_rows["P1"]) + WELL_GAP + width(n0_rows) / 2
n0_block = Block("N0", n0_rows, centre - width(n0_rows) / 2, 0.0,
                 middle(n0_rows, {"N0": [0], "DC": [-1, 1], "Q1": [-2], "Q2": [2], "Q3": [3]}),
                 ["Q1", "Q2", "Q3"])
p1_spines = middle(p_rows["P1"], {"P1": [-1], "Q1": [1]})
p1_block = Block("P1", p_rows["P1"], 0.0, 0.0, p1_spines, ["Q1"])
p_columns = len(p_rows["P1"][0]) + 2
p_blocks = [p1_block]
for well, gate in (("P2", "Q2"), ("P3", "Q3")):
    left = p_blocks[-1].right + WELL_GAP if well == "P3" else centre + width(n0_rows) / 2 + WELL_GAP
    p_blocks.append(Block(well, p_rows[well], left, 0.0,
                          {well: [p_columns - p1_spines["P1"][0]], gate: [p_columns - p1_spines["Q1"][0]]},
                          [gate]))
BUS = ["Q1", "P1", "N0", "P2", "Q2", "P3", "Q3"]
bus_bottom = max(block.top for block in [n0_block] + p_blocks) + 1.5
vdd_block = Block("VDD", vdd_rows, grid(centre - width(vdd_rows) / 2), bus_bottom + len(BUS) * 0.6 + 2.0,
                  middle(vdd_rows, {"N0": [0], "P1": [-1], "P2": [1], "O1": [-2], "O3": [2],
                                    "VDD": [-3, 3], "O2": [-4, 4], "P3": [5], "DM0": [-5]}),
                  ["P1", "P2", "P3", "N0"])
blocks = [n0_block, vdd_block] + p_blocks

# bus between the wells
bus_y = {net: bus_bottom + (k + 0.5) * 0.6 for k, net in enumerate(BUS)}
spines = []
for block in blocks:
    for net, xs in block.spines.items():
        ys = [y for track_net, y, _ in block.tracks if track_net == net]
        if net in bus_y:
            ys.append(bus_y[net])
        for x in xs:
            spines.append((net, x, min(ys), max(ys)))
for net, y in bus_y.items():
    xs = [x for spine_net, x, _, _ in spines if spine_net == net]
    box(M2, min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)
    for x in set(xs):
        via(V2, x, y)

# tracks run from their first to their last via, spines included
for block in blocks:
    for net, y, xs in block.tracks:
        crossings = [x for spine_net, x, low, high in spines if spine_net == net and low <= y <= high
                     and block.left - 1 < x < block.right + 1]
        if not crossings:
            fail(f"a {net} track of the {block.well} well meets no spine")
        xs = xs + crossings
        box(M2, min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)
        for x in crossings:
            via(V2, x, y)

for net, x, low, high in spines:
    for other, x_other, low_other, high_other in spines:
        if other != net and abs(x - x_other) < WIRE + 0.21 and low < high_other and low_other < high:
            fail(f"the {net} and {other} spines cross at x = {x:.2f}")
    box(M3, x - WIRE / 2, low - 0.25, x + WIRE / 2, high + 0.25)


# every copy must share M0's centroid, MC2 and MC3 MC1's, and MA2 must mirror MA1
def centroid(name):
    points = centres[name]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


offsets = [(name, centroid(name), centroid(reference)) for names, reference in
           ((VDD_WELL, "M0"), (N0_WELL, "MC1")) for name in names]
offsets.append(("MA2", centroid("MA2"), (2 * centre - centroid("MA1")[0], centroid("MA1")[1])))
worst = max(math.hypot(a[0] - b[0], a[1] - b[1]) for _, a, b in offsets)
if worst > 0.001:
    fail(f"centroids differ by up to {worst:.3f} um")

# ports on Metal3
for net in ["VDD", "Q1", "Q2", "Q3", "DC", "O1", "O2", "O3", "N0", "DM0"]:
    _, x, low, high = next(spine for spine in spines if spine[0] == net)
    box(M3_PIN, x - WIRE / 2, low - 0.25, x + WIRE / 2, high + 0.25)
    top.shapes(M3_TEXT).insert(pya.DText(net, x, (low + high) / 2))

# ptap ring around the wells
wells = pya.Region(top.begin_shapes_rec(NWELL)).bbox().to_dtype(layout.dbu)
x0, y0 = wells.left - RING_MARGIN - 1.0, wells.bottom - RING_MARGIN - 1.0
x1, y1 = wells.right + RING_MARGIN + 1.0, wells.top + RING_MARGIN + 1.0
across = pcell("ptap1", w=1.0, l=round(x1 - x0, 3))
side = pcell("ptap1", w=1.0, l=round(y1 - y0 - 2.6, 3))
place(across, x0, y0, rotation=90)
place(across, x0, y1 - 1.0, rotation=90)
place(side, x0, y0 + 1.3)
place(side, x1 - 1.0, y0 + 1.3)
for left in (x0, x1 - 1.0):
    for outer, inward in ((y0, 1), (y1, -1)):
        box(ACTIV, left, outer + inward * 0.5, left + 1.0, outer + inward * 1.8)
        box(PSD, left - 0.03, outer + inward * 0.47, left + 1.03, outer + inward * 1.83)
        box(M1, left + 0.08, outer + inward * 0.08, left + 0.92, outer + inward * 2.3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
extent = top.dbbox()
print(f"tlcore layout: {OUTPUT}, {extent.width():.2f} x {extent.height():.2f} um, "
      f"{sum(ng.values())} fingers in {len(devices)} devices, centroids shared within {worst * 1000:.1f} nm")
