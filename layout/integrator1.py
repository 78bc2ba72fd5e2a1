#!/usr/bin/env python3
# ==============================================================================
# integrator1.py  --  drawn core of integrator1
# ==============================================================================

import json
import math
import os
import subprocess
import sys
from pathlib import Path

# The PCell pass runs in KLayout's own Python, which has no gdstk.
try:
    import gdstk
except ImportError:
    gdstk = None

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
CELLS = OUT / "cells"

# ------------------------------------------------------------------------------
# Devices, mirrored from spice/integrator1.sp
# ------------------------------------------------------------------------------
# MOS nets are d g s b, rppd nets are the two ends, cmim nets are top and bottom
DEVICES = {
    "XMB":   ("pmos", 15,   1,    5,  "ib   ib   vdd  vdd"),
    "XMT":   ("pmos", 48,   1,    16, "ts   ib   vdd  vdd"),
    "XMSP":  ("pmos", 45,   1,    15, "outp ib   vdd  vdd"),
    "XMSN":  ("pmos", 45,   1,    15, "outn ib   vdd  vdd"),
    "XMRF":  ("pmos", 6,    1,    2,  "cmtr ib   vdd  vdd"),
    "XMRC":  ("pmos", 6,    1,    2,  "tr   ib   vdd  vdd"),
    "XMIP":  ("pmos", 30,   0.93, 8,  "o1p  inp  ts   vdd"),
    "XMIN":  ("pmos", 30,   0.93, 8,  "o1n  inn  ts   vdd"),
    "XMCP":  ("nmos", 40,   3,    16, "o1p  vcn  sp   vss"),
    "XMCN":  ("nmos", 40,   3,    16, "o1n  vcn  sn   vss"),
    "XMXP":  ("pmos", 0.9,  1.4,  1,  "o1p  o1n  tx   vdd"),
    "XMXN":  ("pmos", 0.9,  1.4,  1,  "o1n  o1p  tx   vdd"),
    "XMXT":  ("pmos", 0.95, 2,    1,  "tx   ib   vdd  vdd"),
    "XMTPP": ("nmos", 2,    8,    1,  "sp   cmtp vss  vss"),
    "XMTPN": ("nmos", 2,    8,    1,  "sp   cmtn vss  vss"),
    "XMTNP": ("nmos", 2,    8,    1,  "sn   cmtp vss  vss"),
    "XMTNN": ("nmos", 2,    8,    1,  "sn   cmtn vss  vss"),
    "XMRS":  ("pmos", 1.2,  0.5,  1,  "vss  vcmi cmtr cmtr"),
    "XMRI":  ("pmos", 7.5,  0.93, 2,  "vcn  vcmi tr   vdd"),
    "XMRR":  ("nmos", 10,   3,    4,  "vcn  vcn  sr   vss"),
    "XMRT1": ("nmos", 2,    8,    1,  "sr   cmtr sr2  vss"),
    "XMRT2": ("nmos", 2,    8,    1,  "sr2  cmtr vss  vss"),
    "XKOP1": ("nmos", 2,    0.13, 1,  "o1p  ck   gp   vss"),
    "XKON1": ("nmos", 2,    0.13, 1,  "o1n  ck   gn   vss"),
    "XKOP2": ("nmos", 2,    0.13, 1,  "o1p  ckb  gn   vss"),
    "XKON2": ("nmos", 2,    0.13, 1,  "o1n  ckb  gp   vss"),
    "XRZP":  ("rppd", 1,    19,   1,  "gp   ccp"),
    "XRZN":  ("rppd", 1,    19,   1,  "gn   ccn"),
    "XRTP":  ("rppd", 0.5,  10,   1,  "fbp  cmtp"),
    "XRTN":  ("rppd", 0.5,  10,   1,  "fbn  cmtn"),
    "XCCP1": ("cmim", 50,   50,   1,  "ccp  vss"),
    "XCCP2": ("cmim", 50,   50,   1,  "ccp  vss"),
    "XCCN1": ("cmim", 50,   50,   1,  "ccn  vss"),
    "XCCN2": ("cmim", 50,   50,   1,  "ccn  vss"),
    "XMFP":  ("pmos", 80,   0.5,  8,  "vss  gp   outp outp"),
    "XMFN":  ("pmos", 80,   0.5,  8,  "vss  gn   outn outn"),
    "XKIA1": ("nmos", 0.5,  0.13, 1,  "inp  ck   pa   vss"),
    "XKIB1": ("nmos", 0.5,  0.13, 1,  "inn  ck   pb   vss"),
    "XKIA2": ("nmos", 0.5,  0.13, 1,  "inp  ckb  pb   vss"),
    "XKIB2": ("nmos", 0.5,  0.13, 1,  "inn  ckb  pa   vss"),
    "XCIP":  ("cmim", 18.4, 18.4, 1,  "inp  vss"),
    "XCIN":  ("cmim", 18.4, 18.4, 1,  "inn  vss"),
    "XRIP":  ("nmos", 2,    0.13, 1,  "inp  rst  vcmi vss"),
    "XRIN":  ("nmos", 2,    0.13, 1,  "inn  rst  vcmi vss"),
    "XRPL":  ("nmos", 2,    0.13, 1,  "pa   rst  pb   vss"),
    "XRGT":  ("nmos", 4,    0.13, 1,  "gp   rst  gn   vss"),
}
for unit in range(1, 13):
    DEVICES[f"XC1A{unit:02d}"] = ("cmim", 74.5, 74.5, 1, "pa   fbp")
    DEVICES[f"XC1B{unit:02d}"] = ("cmim", 74.5, 74.5, 1, "pb   fbn")

# devices drawn as equal units, so they can be interleaved
UNITS = {"XMIP": 4, "XMIN": 4, "XMCP": 2, "XMCN": 2}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Each group sits in one guard ring: (tap, ring net, units left to right). The
# left half is drawn p side, and the right half is its mirror image with every
# device replaced by its partner. The center groups run left to right, and the
# one at AXIS is centered on the array's axis.
CENTER = [
    ("ntap", "cmtr", ["XMRS"]),
    ("ntap", "vdd",  ["XMRI", "XMRC", "XMB", "XMIP.1", "XMIN.1", "XMIN.2",
                      "XMIP.2", "XMIP.3", "XMIN.3", "XMIN.4", "XMIP.4", "XMT",
                      "XMRF", "XMXT"]),
    ("ntap", "vdd",  ["XMXP", "XMXN"]),
    ("ptap", "vss",  ["XRPL", "XMRR", "XMRT1", "XMCP.1", "XMCN.1", "XMCN.2",
                      "XMCP.2", "XMTPP", "XMTNP", "XMTNN", "XMTPN", "XMRT2", "XRGT"]),
]
AXIS = 2

# XMXP is drawn as the mirror image of XMXN, so the pair meets at tx on the
# axis and o1p and o1n see the same wiring.
FLIPPED = {"XMXP"}

LEFT = [
    ("ptap", "vss",  ["XKIA1", "XKIB2", "XRIP", "XKOP1", "XKON2"]),
    ("ptap", "vss",  ["XRTP", "XRZP"]),
    ("ntap", "vdd",  ["XMSP"]),
    ("ntap", "outp", ["XMFP"]),
]
PARTNER = {"XKIA1": "XKIB1", "XKIB2": "XKIA2", "XRIP": "XRIN", "XKOP1": "XKON1",
           "XKON2": "XKOP2", "XRTP": "XRTN", "XRZP": "XRZN", "XMSP": "XMSN",
           "XMFP": "XMFN"}
NET_PARTNER = {"outp": "outn"}

# Clock and reset gates leave upwards to a channel of their own, so no clock
# line crosses the island nets below the row.
CLOCKS = ["ck", "ckb", "rst"]

# Bottom channel, nearest the row first. A capacitance on the chopped gm-stage
# outputs o1p and o1n is switched across at every chopper edge and leaks the
# integrator, so they are kept apart by vdd, with empty slots against the wide
# vdd track and below o1n. The island nets pa and pb sit between vss and vcmi,
# so both see the same load.
TRACKS = ["o1p", "", "vdd", "", "o1n", "", "vcn", "ts", "tx", "sp", "cmtr", "sn",
          "sr", "sr2", "tr", "cmtp", "cmtn", "gp", "ccp", "ccn", "gn", "outn",
          "outp", "ib", "inp", "inn", "vss", "pb", "pa", "vcmi", "fbn", "fbp"]
WIDE = {"vdd": 3.0, "vss": 3.0}

# The o1p drops run on past their track to the o1n track, so the drops of both
# outputs have the same length and the same neighbours.
LONG_DROPS = {"o1p": "o1n"}

PORTS = ["inp", "inn", "outp", "outn", "fbp", "fbn", "ck", "ckb", "rst", "ib",
         "vcmi", "vdd", "vss", "cmtp", "cmtn", "cmtr"]

# C1 units seen from above, A on pa/fbp and B on pb/fbn
C1_PATTERN = [
    "ABABAB",
    "BABABA",
    "ABABAB",
    "BABABA",
]

# ------------------------------------------------------------------------------
# Rules and pitches, um
# ------------------------------------------------------------------------------
UNIT_GAP = 0.6         # between the exit vias of neighbouring units
EXIT = 0.7             # exit via beyond a device edge
RING_MARGIN = 1.2      # device to the inner edge of its ring
GROUP_GAP = 4.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
DROP_WIDTH = 0.3
CHANNEL_MARGIN = 2.0
C1_GAP_X = 6.0         # MIM bottom plates, room for one column track
C1_SPLIT = 5.0         # extra in the middle gap, which holds two
C1_GAP_Y = 2.5
CI_GAP = 3.0           # input capacitors to the array's guard
GUARD_WIDTH = 4.0

CORNER_GAP = 0.3       # between the tap pieces of a ring
GRID = 0.005           # drawing grid

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.pin": (50, 2),
}
LABEL = (50, 25)


# ------------------------------------------------------------------------------
# Kit PCells, one at a time through KLayout's Python module
# ------------------------------------------------------------------------------
def write_pcells(requests):
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(tech), str(tech / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    for path, kind, params in requests:
        layout = db.Layout()
        layout.dbu = 0.001
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            sys.exit(f"PCell {kind} {params} was not created")
        top = layout.create_cell(Path(path).stem)
        top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        top.flatten(True)
        if top.bbox().empty():
            sys.exit(f"PCell {kind} {params} drew nothing")
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_this_cell(top.cell_index())
        layout.write(path, options)


def pcells(requests):
    missing = [r for r in requests if not Path(r[0]).exists()]
    if missing:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("PYTHON_EXE is not set; it must name the Python that has the klayout module")
        job = OUT / "pcells.json"
        job.write_text(json.dumps(missing))
        subprocess.run([python, __file__, "--pcells", str(job)], check=True)
    cells = {}
    for path, kind, params in requests:
        library = gdstk.read_gds(path)
        cell = library[Path(path).stem]
        cell.remove(*cell.labels)
        cells[path] = cell
    return cells


def number(value):
    return f"{value:g}u"


def request(kind, **params):
    key = "_".join([kind] + [f"{k}{v}" for k, v in sorted(params.items())])
    key = key.replace(".", "p").replace("-", "m")
    return (str(CELLS / f"{key}.gds"), kind, params)


def device_request(name):
    kind, w, l, ng, _ = DEVICES[name.split(".")[0]]
    units = UNITS.get(name.split(".")[0], 1)
    if kind in ("nmos", "pmos"):
        return request(kind, w=number(w / units), l=number(l), ng=str(ng // units))
    if kind == "rppd":
        return request(kind, w=number(w), l=number(l), b="0")
    return request(kind, w=number(w), l=number(l))


VIAS = {
    "m1m2": ("Metal1", "Metal2"), "m2m3": ("Metal2", "Metal3"),
    "m3m4": ("Metal3", "Metal4"), "m1m3": ("Metal1", "Metal3"),
    "m4t1": ("Metal4", "TopMetal1"),
    "m4m5": ("Metal4", "Metal5"),
}


def via_requests():
    return {name: request("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=1, vn_rows=1)
            for name, (bottom, top) in VIAS.items()}


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    number_, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number_, datatype=datatype))


def boxes(cell, layer):
    # The PCells draw some shapes twice, so boxes are compared as a set.
    number_, datatype = LAYERS[layer]
    found = set()
    for polygon in cell.polygons:
        if polygon.layer == number_ and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def ring_thickness(tap):
    # ntap1 draws nBuLay around its diffusion, which is too narrow under 1 um (NBL.a)
    return 1.0 if tap == "ntap" else 0.5


def ring_pieces(tap, box):
    x0, y0, x1, y1 = box
    t = ring_thickness(tap)
    kind = "ntap1" if tap == "ntap" else "ptap1"
    horizontal = request(kind, w=number(round(x1 - x0, 3)), l=number(t))
    vertical = request(kind, w=number(t), l=number(round(y1 - y0 - 2 * t - 2 * CORNER_GAP, 3)))
    placements = [(horizontal, (x0, y0)), (horizontal, (x0, y1 - t)),
                  (vertical, (x0, y0 + t + CORNER_GAP)), (vertical, (x1 - t, y0 + t + CORNER_GAP))]
    return [horizontal, vertical], placements


def draw_ring(cell, tap, box):
    x0, y0, x1, y1 = box
    t = ring_thickness(tap)
    inset = 0.12
    for a, b, c, d in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
                       (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        rect(cell, "Metal1", a + inset, b + inset, c - inset, d - inset)
        if tap == "ptap":
            rect(cell, "pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
    if tap == "ntap":
        rect(cell, "NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


class Unit:
    """One kit device with its gate strap, source and drain straps and exits."""

    def __init__(self, name, library, devices, vias):
        self.name = name
        self.device = name.split(".")[0]
        kind, w, l, ng, nets = DEVICES[self.device]
        self.kind = kind
        nets = nets.split()
        self.cell = gdstk.Cell(name.replace(".", "_"))
        library.add(self.cell)
        pcell = devices[device_request(name)[0]]
        self.cell.add(gdstk.Reference(pcell))
        self.pins = []       # net, x, y
        (x0, y0), (x1, y1) = pcell.bounding_box()

        if kind == "rppd":
            pads = boxes(pcell, "Metal1")
            low, high = sorted(pads, key=lambda b: b[1])
            self.strap(vias, nets[0], low, x0 - EXIT)
            self.strap(vias, nets[1], high, x1 + EXIT)
        elif kind in ("nmos", "pmos"):
            drain, gate, source = nets[:3]
            units = UNITS.get(self.device, 1)
            ng //= units
            width = w / units / ng
            fingers = boxes(pcell, "GatPoly")
            stripes = [b for b in boxes(pcell, "Metal1") if b[3] - b[1] > 0.5 * width]
            self.gate(vias, gate, fingers, width, gate in CLOCKS)
            if ng == 1:
                heights = (width / 2, width / 2)
            else:
                heights = (0.25 * width, 0.75 * width)

            # Snap the straps to the grid, because a finger width that is no
            # multiple of 20 nm puts its quarter points off grid.
            heights = tuple(round(round(h / GRID) * GRID, 3) for h in heights)
            for index, net, exit_x, height in ((0, source, x0 - EXIT, heights[0]),
                                               (1, drain, x1 + EXIT, heights[1])):
                own = stripes[index::2]
                xs = [(b[0] + b[2]) / 2 for b in own]
                for x in xs:
                    self.cell.add(gdstk.Reference(vias["m1m2"], (x, height)))
                rect(self.cell, "Metal2", min(xs + [exit_x]) - 0.145, height - 0.1,
                     max(xs + [exit_x]) + 0.145, height + 0.1)
                self.cell.add(gdstk.Reference(vias["m2m3"], (exit_x, height)))
                self.pins.append((net, exit_x, height))
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()

    def strap(self, vias, net, pad, exit_x):
        x = (pad[0] + pad[2]) / 2
        y = (pad[1] + pad[3]) / 2
        self.cell.add(gdstk.Reference(vias["m1m2"], (x, y)))
        rect(self.cell, "Metal2", min(x, exit_x) - 0.145, y - 0.1, max(x, exit_x) + 0.145, y + 0.1)
        self.cell.add(gdstk.Reference(vias["m2m3"], (exit_x, y)))
        self.pins.append((net, exit_x, y))

    def gate(self, vias, net, fingers, width, above):
        centers = [(b[0] + b[2]) / 2 for b in fingers]
        left = min(fingers[0][0], centers[0] - 0.15)
        right = max(fingers[-1][2], centers[-1] + 0.15)
        if above:
            bar = (width + 0.18, width + 0.48)
        else:
            bar = (-0.48, -0.18)
        rect(self.cell, "GatPoly", left, bar[0], right, bar[1])
        middle = (bar[0] + bar[1]) / 2
        for x in centers:
            rect(self.cell, "Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        strip = (min(centers[0] - 0.13, (left + right) / 2 - 0.2),
                 max(centers[-1] + 0.13, (left + right) / 2 + 0.2))
        rect(self.cell, "Metal1", strip[0], middle - 0.13, strip[1], middle + 0.13)
        x = (left + right) / 2
        self.cell.add(gdstk.Reference(vias["m1m3"], (x, middle)))
        rect(self.cell, "Metal2", x - 0.21, middle - 0.21, x + 0.21, middle + 0.21)
        self.pins.append((net, x, middle))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def build():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set; it must hold ihp-sg13g2")
    if gdstk is None:
        sys.exit("gdstk is missing; run make setup")
    CELLS.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("integrator1", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("integrator1")
    library.add(top)

    names = [f"{n}.{i}" if n in UNITS else n
             for n in DEVICES for i in range(1, UNITS.get(n, 1) + 1)
             if DEVICES[n][0] != "cmim"]
    vias = via_requests()
    c1 = device_request("XC1A01")
    cc = device_request("XCCP1")
    ci = device_request("XCIP")
    cells = pcells([device_request(n) for n in names] + list(vias.values()) + [c1, cc, ci])
    for cell in cells.values():
        library.add(cell)
    vias = {name: cells[r[0]] for name, r in vias.items()}

    # units
    units = {}
    for name in names:
        if DEVICES[name.split(".")[0]][0] in ("nmos", "pmos", "rppd"):
            units[name] = Unit(name, library, cells, vias)

    # groups along the row, center first, then the left half and its mirror
    def ring_size(members, tap):
        inner = sum(units[m].x1 - units[m].x0 for m in members) + UNIT_GAP * (len(members) - 1)
        return inner + 2 * (RING_MARGIN + ring_thickness(tap))

    sizes = [ring_size(members, tap) for tap, _, members in CENTER]
    layout = []          # tap, ring net, units left to right, ring's left edge, mirrored
    x = -sizes[AXIS] / 2 - sum(sizes[:AXIS]) - GROUP_GAP * AXIS
    for (tap, net, members), size in zip(CENTER, sizes):
        layout.append((tap, net, members, x, False))
        x += size + GROUP_GAP
    x = -max(-layout[0][3], x - GROUP_GAP) - GROUP_GAP
    for tap, net, members in LEFT:
        size = ring_size(members, tap)
        x -= size
        layout.append((tap, net, list(reversed(members)), x, False))
        layout.append((tap, NET_PARTNER.get(net, net), [PARTNER[m] for m in members],
                       -x - size, True))
        x -= GROUP_GAP

    pins = []
    rings = []
    for tap, net, members, ring_x, mirrored in layout:
        thickness = ring_thickness(tap)
        inner = ring_x + thickness + RING_MARGIN
        for member in members:
            unit = units[member]
            if mirrored != (member in FLIPPED):
                origin = inner + unit.x1
                top.add(gdstk.Reference(unit.cell, (origin, 0), rotation=math.pi,
                                        x_reflection=True))
                pins += [(n, origin - x, y) for n, x, y in unit.pins]
            else:
                origin = inner - unit.x0
                top.add(gdstk.Reference(unit.cell, (origin, 0)))
                pins += [(n, origin + x, y) for n, x, y in unit.pins]
            inner += unit.x1 - unit.x0 + UNIT_GAP
        low = min(units[m].y0 for m in members) - RING_MARGIN - thickness
        high = max(units[m].y1 for m in members) + RING_MARGIN + thickness
        rings.append((tap, net, (ring_x, low, ring_x + ring_size(members, tap), high)))

    ring_requests = []
    for tap, net, box in rings:
        ring_requests += ring_pieces(tap, box)[0]
    ring_cells = pcells(ring_requests)
    for cell in ring_cells.values():
        if cell.name not in [c.name for c in library.cells]:
            library.add(cell)
    for tap, net, box in rings:
        for request_, origin in ring_pieces(tap, box)[1]:
            top.add(gdstk.Reference(ring_cells[request_[0]], origin))
        draw_ring(top, tap, box)
        x = box[0] + ring_thickness(tap) / 2
        y = box[1] + ring_thickness(tap) / 2
        top.add(gdstk.Reference(vias["m1m3"], (x, y)))
        rect(top, "Metal2", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        pins.append((net, x, y))

    # channels
    ring_low = min(box[1] for _, _, box in rings)
    ring_high = max(box[3] for _, _, box in rings)
    track_y = {}
    y = ring_low - CHANNEL_MARGIN
    for net in TRACKS:
        width = WIDE.get(net, TRACK_WIDTH)
        y -= width / 2
        if net:
            track_y[net] = y
        y -= width / 2 + TRACK_PITCH - TRACK_WIDTH
    channel_low = y
    y = ring_high + CHANNEL_MARGIN
    for net in CLOCKS:
        track_y[net] = y
        y += TRACK_PITCH

    # drops from every pin to its track
    spans = {}
    for net, x, y in pins:
        target = track_y[net]
        end = track_y[LONG_DROPS.get(net, net)]
        rect(top, "Metal3", x - DROP_WIDTH / 2, min(y, end), x + DROP_WIDTH / 2, max(y, target))
        top.add(gdstk.Reference(vias["m3m4"], (x, target)))
        spans.setdefault(net, []).append(x)

    # C1 array below the channel, Cc beside it
    c1_cell = cells[c1[0]]
    cc_cell = cells[cc[0]]
    (px0, py0), (px1, py1) = c1_cell.bounding_box()
    plate = px1 - px0
    mim = DEVICES["XC1A01"][1]
    pitch_y = plate + C1_GAP_Y
    rows, columns = len(C1_PATTERN), len(C1_PATTERN[0])
    half = columns // 2
    width = columns * plate + (columns - 1) * C1_GAP_X + C1_SPLIT
    lefts = [-width / 2 + column * (plate + C1_GAP_X) + (C1_SPLIT if column >= half else 0)
             for column in range(columns)]

    # input capacitors in a band above the array, one over each middle column
    ci_cell = cells[ci[0]]
    (rx0, ry0), (rx1, ry1) = ci_cell.bounding_box()
    mim = DEVICES["XCIP"][1]
    band_top = channel_low - 2 * CHANNEL_MARGIN
    band_low = band_top - (ry1 - ry0) - CI_GAP
    y = band_top - ry1
    offset = -(lefts[half - 1] + plate / 2)
    for sign, net in ((-1, "inp"), (1, "inn")):
        x = sign * offset
        if sign < 0:
            top.add(gdstk.Reference(ci_cell, (x - mim / 2, y)))
        else:
            top.add(gdstk.Reference(ci_cell, (x + mim / 2, y), rotation=math.pi,
                                    x_reflection=True))
        rect(top, "Metal5", x - 1, band_low, x + 1, y + ry0 + 1)

        # The inn strip runs on to the inp track, so each island strip
        # crosses the other island's track once.
        rect(top, "TopMetal1", x - 1, y + mim / 2, x + 1, track_y["inp"] + 1)
        top.add(gdstk.Reference(vias["m4t1"], (x, track_y[net])))
        spans[net].append(x)
    array_top = band_low - C1_GAP_Y - GUARD_WIDTH

    # Column tracks alternate A and B. The middle gap holds one of each, so the
    # right half of the array is the mirror image of the left with A and B
    # exchanged, like the row above it.
    swap = {"A": "B", "B": "A"}
    sides = [("A", "B") if column % 2 == 0 else ("B", "A") for column in range(half)]
    sides += [(swap[right], swap[left]) for left, right in reversed(sides)]
    tracks = {}
    for column in range(columns):
        tracks[round(lefts[column] - C1_GAP_X / 2, 3)] = sides[column][0]
        tracks[round(lefts[column] + plate + C1_GAP_X / 2, 3)] = sides[column][1]
    for row in range(rows):
        for column in range(columns):
            x = lefts[column] - px0
            y = array_top - (row + 1) * plate - row * C1_GAP_Y - py0
            top.add(gdstk.Reference(c1_cell, (x, y)))
            to_left = sides[column][0] == C1_PATTERN[row][column]
            track = lefts[column] + (-C1_GAP_X / 2 if to_left else plate + C1_GAP_X / 2)
            stub = (y + mim / 4, y + 3 * mim / 4)
            edge = x + (0.5 if to_left else mim - 0.5)
            rect(top, "TopMetal1", edge, stub[0], track, stub[1])
            rect(top, "Metal5", x + (px0 if to_left else px1), stub[0], track, stub[1])
    array_low = array_top - rows * plate - (rows - 1) * C1_GAP_Y

    # guard of plate metal on vss around the array, broken where the column
    # tracks leave, so the outer units see the same neighbours as the inner ones
    guard_top = (array_top + C1_GAP_Y, array_top + C1_GAP_Y + GUARD_WIDTH)
    guard_low = (array_low - C1_GAP_Y - GUARD_WIDTH, array_low - C1_GAP_Y)
    guard_left = min(tracks) - C1_GAP_X / 2
    guard_right = max(tracks) + C1_GAP_X / 2
    for y0, y1 in (guard_top, guard_low):
        for column in range(columns):
            x0 = lefts[column]
            for layer in ("Metal5", "TopMetal1"):
                rect(top, layer, x0, y0, x0 + plate, y1)
            top.add(gdstk.Reference(vias["m4t1"], (x0 + plate / 2, (y0 + y1) / 2)))
        rect(top, "Metal4", guard_left - GUARD_WIDTH, y0, guard_right + GUARD_WIDTH, y1)
    for x0 in (guard_left - GUARD_WIDTH, guard_right):
        for layer in ("Metal4", "Metal5", "TopMetal1"):
            rect(top, layer, x0, guard_low[0], x0 + GUARD_WIDTH, guard_top[1])
        for row in range(rows + 1):
            y = array_low - C1_GAP_Y / 2 + row * pitch_y
            top.add(gdstk.Reference(vias["m4t1"], (x0 + GUARD_WIDTH / 2, y)))
    for x in (guard_left - GUARD_WIDTH / 2, guard_right + GUARD_WIDTH / 2):
        rect(top, "Metal5", x - 1, guard_top[0], x + 1, track_y["vss"] + 0.31)
        top.add(gdstk.Reference(vias["m4m5"], (x, track_y["vss"])))
        spans["vss"].append(x)
    for x, letter in tracks.items():
        top_net, bottom_net = ("pa", "fbp") if letter == "A" else ("pb", "fbn")
        rect(top, "TopMetal1", x - 1, array_low, x + 1, track_y[top_net] + 1)
        top.add(gdstk.Reference(vias["m4t1"], (x, track_y[top_net])))
        rect(top, "Metal5", x - 1, array_low, x + 1, track_y[bottom_net] + 0.31)
        top.add(gdstk.Reference(vias["m4m5"], (x, track_y[bottom_net])))
        spans.setdefault(top_net, []).append(x)
        spans.setdefault(bottom_net, []).append(x)

    # Cc, two units a side beside the array, bottom plates on vss
    (qx0, qy0), (qx1, qy1) = cc_cell.bounding_box()
    mim = DEVICES["XCCP1"][1]
    for sign, net in ((-1, "ccp"), (1, "ccn")):
        for index in range(2):
            edge = -guard_left + GUARD_WIDTH + C1_GAP_X + index * (qx1 - qx0 + C1_GAP_X)
            x = sign * edge - (qx0 if sign > 0 else qx1)
            y = array_top - (qy1 - qy0) - qy0
            top.add(gdstk.Reference(cc_cell, (x, y)))
            middle = x + mim / 2
            rect(top, "TopMetal1", middle - 1, y + mim / 5, middle + 1, track_y[net] + 1)
            top.add(gdstk.Reference(vias["m4t1"], (middle, track_y[net])))
            spans[net].append(middle)
            ground = x + (qx0 - 2.4 if sign < 0 else qx1 + 2.4)
            rect(top, "Metal5", middle, y + mim / 5, ground, y + mim / 5 + 2)
            rect(top, "Metal5", ground - 1, y + mim / 5, ground + 1, track_y["vss"] + 0.31)
            top.add(gdstk.Reference(vias["m4m5"], (ground, track_y["vss"])))
            spans["vss"].append(ground)

    # tracks
    for net, xs in spans.items():
        width = WIDE.get(net, TRACK_WIDTH)
        y = track_y[net]
        rect(top, "Metal4", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)

    # labels
    for net in PORTS:
        x = min(spans[net])
        y = track_y[net]
        rect(top, "Metal4.pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        top.add(gdstk.Label(net, (x, y), layer=LABEL[0], texttype=LABEL[1]))

    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT / "integrator1.gds")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--pcells":
        write_pcells(json.loads(Path(sys.argv[2]).read_text()))
    else:
        build()
