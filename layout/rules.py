"""Latch-up and wide-line spacing rules on a drawn SG13G2 layout"""
import argparse
import math
import re
import sys

import klayout.db as db

# SG13G2 drawing layers (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from a substrate tie, um
TIE_REACH = 20.0

# Wide-line spacing: rule, layer, line wider than, run above, least space (um)
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Draw the reach as a disc of this many corners on its circle. It falls short by 6 nm
# at most, which errs toward a violation.
DISC_CORNERS = 128


class RuleError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} must hold one top cell (found: {names}); name it with --cell")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
        for k in range(DISC_CORNERS)
    ])


def tie_distance(point, tie_edges):
    return min((edge.euclidian_distance(point) for edge in tie_edges.each()), default=math.inf)


def check_netlist(path, layout, top):
    try:
        with open(path) as file:
            text = re.sub(r"\n\s*\+", " ", file.read())
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    found = re.search(rf"^\s*\.subckt\s+{re.escape(top.name)}\s(.*)$", text, re.I | re.M)
    if found is None:
        raise RuleError(f"{path} defines no subcircuit {top.name}")
    ports = []
    for word in found.group(1).split():
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)

    # Find every port among the top cell's labels, to be sure this layout is the circuit's
    labels = {shape.text_string.lower()
              for index in layout.layer_indexes()
              for shape in top.shapes(index).each(db.Shapes.STexts)}
    missing = [port for port in ports if port.lower() not in labels]
    if missing:
        raise RuleError(f"cell {top.name} has no label for port {' '.join(missing)} of {path}")
    print(f"netlist: {path}, ports of {top.name} all labelled ({' '.join(ports)})")


def check_latchup(layout, top):
    dbu = layout.dbu
    extent = db.Region(top.bbox())
    substrate = extent - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # Derive N+ active and p+ ties as the kit's deck does
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & substrate
    ties = (activ & psd) & substrate
    print(f"LU.b: {nplus.count()} N+ active areas outside NWell, {ties.count()} substrate ties")

    # Keep every part of N+ active beyond the reach of every tie
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)).merged() if not ties.is_empty() else db.Region()
    beyond = (nplus - reach).merged()

    tie_edges = ties.edges()
    for piece in beyond.each():
        far, distance = max(((point, tie_distance(point, tie_edges)) for point in piece.each_point_hull()),
                            key=lambda item: item[1])
        text = "no tie" if math.isinf(distance) else f"{distance * dbu:.3f} um from the nearest tie"
        print(f"  LU.b  x {far.x * dbu:.3f}  y {far.y * dbu:.3f}  {text}")
    return beyond.count()


def check_wide_space(layout, top, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Turn shielding off, because the wide part lies on its own line's edges and would hide them
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)

    # Count each gap once, since a gap between two wide lines is seen from both
    markers = pairs.polygons().merged()
    for marker in markers.each():
        inside = [pair for pair in pairs.each() if marker.inside(pair.bbox().center())]
        gap = min(pair.distance() for pair in inside)
        length = max(max(pair.first.length(), pair.second.length()) for pair in inside)
        centre = marker.bbox().center()
        print(f"  {rule}  x {centre.x * dbu:.3f}  y {centre.y * dbu:.3f}  "
              f"space {gap * dbu:.3f} um over {length * dbu:.3f} um (least {space} um)")
    return markers.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a drawn SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the one top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of that cell must have its ports labelled")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        print(f"rules: {args.gds}, cell {top.name}, {layout.dbu * 1000:g} nm grid")

        # Refuse a layout without active or first metal, which is no drawn block or has another layer map
        for name, layer in (("Activ", ACTIV), ("Metal1", METALS["Metal1"])):
            if region(layout, top, layer).is_empty():
                raise RuleError(f"cell {top.name} has no {name} ({layer[0]}/{layer[1]})")

        if args.netlist:
            check_netlist(args.netlist, layout, top)

        lub = check_latchup(layout, top)

        # Tally spacing by layer
        by_layer = dict.fromkeys(METALS, 0)
        for rule, layer, width, run, space in WIDE_SPACE:
            by_layer[layer] += check_wide_space(layout, top, rule, layer, width, run, space)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"lub_violations = {lub}")
    for layer, count in by_layer.items():
        print(f"wide_space_{layer.lower()} = {count}")
    print(f"wide_space_violations = {sum(by_layer.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
