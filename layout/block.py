#!/usr/bin/env python3
# Drawing on the kit's layers and PCells
import json
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS = os.path.join(ROOT, "build", "layout", "pcells")

# Kit layers (GDS layer, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Cut size, space, enclosure below and above
CUT = {
    "Cont": (0.16, 0.20, 0.10, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

# Ring widths of the rfnmos PCell
GATE_RING = 0.30
GUARD_RING = 0.32

# Wire widths
STUB = 0.39
STACK = 2.1

def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=kind if datatype is None else datatype))

    def place(self, device, x, y, quarter_turns=0):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=quarter_turns * math.pi / 2))

    def cuts(self, cut, x0, y0, x1, y1):
        # Fill the rectangle with a centred array of cuts
        size, space = CUT[cut][:2]
        pitch = size + space
        columns = int((x1 - x0 + space) / pitch + 1e-6)
        rows = int((y1 - y0 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            sys.exit(f"error: no room for {cut} in ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})")
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, lower, upper, x0, y0, x1, y1, top=None):
        # Draw the metals and cuts between two layers; top is a larger TopMetal1 pad
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(metal, *(top if metal == "TopMetal1" and top else (x0, y0, x1, y1)))
        for metal in levels[:-1]:
            cut = VIAS[METALS.index(metal)]
            below, above = CUT[cut][2:]
            cover = top if cut == "TopVia1" and top else (x0, y0, x1, y1)
            self.cuts(cut, max(x0 + below, cover[0] + above), max(y0 + below, cover[1] + above),
                      min(x1 - below, cover[2] - above), min(y1 - below, cover[3] - above))

    def strip_cuts(self, strips, x0, x1, y, parity):
        # Via2 from a strap between x0 and x1 down to every strip of one parity of a cell at y
        for index, (_, strip_y0, _, strip_y1) in enumerate(strips):
            if index % 2 == parity:
                self.cuts("Via2", x0 + 0.05, y + strip_y0, x1 - 0.05, y + strip_y1)

    def gate_pad(self, ring_x0, ring_x1, x, y):
        # A Metal2 pad on the gate ring of a cell at x, from height y, with its Via1
        self.rect("Metal2", x + ring_x0, y, x + ring_x1, y + GATE_RING)
        self.cuts("Via1", x + ring_x0 + 0.05, y + 0.055, x + ring_x1 - 0.05, y + GATE_RING - 0.055)

    def tap(self, x0, y0, x1, y1):
        # Draw a substrate tie
        self.rect("Activ", x0, y0, x1, y1)
        self.rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.rect("Metal1", x0, y0, x1, y1)
        self.cuts("Cont", x0 + 0.10, y0 + 0.10, x1 - 0.10, y1 - 0.10)

    def well_tap(self, x0, y0, x1, y1):
        # Draw an NWell tie; the NWell around it is the caller's
        self.rect("Activ", x0, y0, x1, y1)
        self.rect("Metal1", x0, y0, x1, y1)
        self.cuts("Cont", x0 + 0.10, y0 + 0.10, x1 - 0.10, y1 - 0.10)

    def port(self, net, layer, x, y):
        number = LAYER[layer][0]
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=PIN)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=PIN))

    def load(self, path):
        # Read a PCell without its pins and texts
        source = gdstk.read_gds(path).top_level()[0]
        cell = gdstk.Cell(source.name)
        cell.add(*[polygon for polygon in source.polygons if polygon.datatype != PIN and polygon.layer != 63])
        self.library.add(cell)
        return cell


def pcell_path(pcell, params):
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return os.path.join(PCELLS, re.sub(r"[^A-Za-z0-9]+", "_", f"{pcell}_{tag}").strip("_") + ".gds")


def make_pcells(requests):
    # Generate the PCells not made yet, or made by an older pcells.py, one at a time
    script = os.path.join(ROOT, "layout", "pcells.py")
    missing = [request for request in requests if not os.path.exists(request["out"])
               or os.path.getmtime(request["out"]) < os.path.getmtime(script)]
    if not missing:
        return
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    os.makedirs(PCELLS, exist_ok=True)
    listing = os.path.join(PCELLS, "requests.json")
    with open(listing, "w") as handle:
        json.dump(missing, handle, indent=1)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-r", script, "-rd", f"requests={listing}"]
    subprocess.run(command, check=True, env=dict(os.environ, KLAYOUT_PATH=kit))
    for request in missing:
        if not os.path.exists(request["out"]):
            sys.exit(f"error: KLayout wrote no {request['out']}")


def boxes(cell, layer, corners=4):
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == LAYER[layer] and len(polygon.points) == corners]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in found), key=lambda box: (box[1], box[0]))
