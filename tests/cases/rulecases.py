"""Small SG13G2 layouts that keep or break LU.b and the wide-line spacing rules"""
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# Substrate tie with its Metal1, at the origin of every case
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (METAL1, (0, 0, 2, 2))]


def nplus(x, y, width=1.0, height=1.0):
    return (ACTIV, (x, y, x + width, y + height))


def pair(layer, width, space, run, x=10.0, y=0.0, shift=0.0, other_width=None):
    """Two vertical lines side by side, the second moved up by SHIFT so that only RUN is shared."""
    other_width = width if other_width is None else other_width
    length = run + shift
    return [(layer, (x, y, x + width, y + length)),
            (layer, (x + width + space, y + shift, x + width + space + other_width, y + shift + length))]


def write(path, shapes, top="case", dbu=0.001, labels=()):
    """SHAPES are (layer, (x1, y1, x2, y2)) boxes in um, drawn in one top cell with LABELS on Metal1."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for k, name in enumerate(labels):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(0.5, 0.5 + 0.2 * k)))
    layout.write(str(path))
    return path


# Each case: shapes past the tie, and the counts that it must give
LU = {
    "n+ 25 um from a tie": ([nplus(27, 0)], {"lub_violations": 1}),
    "n+ 15 um from a tie": ([nplus(17, 0)], {"lub_violations": 0}),
    "n+ reaching 19.9 um": ([nplus(20.9, 0)], {"lub_violations": 0}),
    "n+ reaching 20.1 um": ([nplus(21.1, 0)], {"lub_violations": 1}),
    "n+ reaching 19 um on a diagonal": ([nplus(14.435, 14.435)], {"lub_violations": 0}),
    "n+ reaching 21 um on a diagonal": ([nplus(15.849, 15.849)], {"lub_violations": 1}),
    "n+ in an n-well far from a tie": ([nplus(60, 0), (NWELL, (58, -2, 63, 3))], {"lub_violations": 0}),
    "n+ strip reaching 41 um": ([nplus(3, 0.5, width=40)], {"lub_violations": 1}),
    "two n+ beyond the reach": ([nplus(30, 0), nplus(0, 30)], {"lub_violations": 2}),
    "nSD-blocked active far from a tie": ([nplus(60, 0), (NSD_BLOCK, (59, -1, 62, 2))], {"lub_violations": 0}),
    "p+ far from a tie": ([nplus(60, 0), (PSD, (59, -1, 62, 2))], {"lub_violations": 0}),
    "only tie in an n-well": ([nplus(17, 0), (NWELL, (-2, -2, 4, 4))], {"lub_violations": 1}),
}

WIDE = {
    "metal1 0.4 wide at 0.20": (pair(METAL1, 0.4, 0.20, 5), {"wide_space_metal1": 1}),
    "metal1 0.4 wide at 0.25": (pair(METAL1, 0.4, 0.25, 5), {"wide_space_metal1": 0}),
    "metal1 0.4 wide at 0.22": (pair(METAL1, 0.4, 0.22, 5), {"wide_space_metal1": 0}),
    "metal1 0.28 wide at 0.20": (pair(METAL1, 0.28, 0.20, 5), {"wide_space_metal1": 0}),
    "metal1 0.30 wide at 0.20": (pair(METAL1, 0.30, 0.20, 5), {"wide_space_metal1": 0}),
    "metal1 wide beside narrow at 0.20": (pair(METAL1, 0.4, 0.20, 5, other_width=0.2), {"wide_space_metal1": 1}),
    "metal1 run of 0.8 at 0.20": (pair(METAL1, 0.4, 0.20, 0.8, shift=4.2), {"wide_space_metal1": 0}),
    "metal1 run of 1.0 at 0.20": (pair(METAL1, 0.4, 0.20, 1.0, shift=4.0), {"wide_space_metal1": 0}),
    "metal1 run of 1.2 at 0.20": (pair(METAL1, 0.4, 0.20, 1.2, shift=3.8), {"wide_space_metal1": 1}),
    "metal2 0.4 wide at 0.23": (pair(METAL2, 0.4, 0.23, 5), {"wide_space_metal2": 1}),
    "metal2 0.4 wide at 0.25": (pair(METAL2, 0.4, 0.25, 5), {"wide_space_metal2": 0}),
    "metal2 0.4 wide at 0.24": (pair(METAL2, 0.4, 0.24, 5), {"wide_space_metal2": 0}),
    "metal2 0.35 wide at 0.23": (pair(METAL2, 0.35, 0.23, 5), {"wide_space_metal2": 0}),
    "metal3 0.4 wide at 0.23": (pair(METAL3, 0.4, 0.23, 5), {"wide_space_metal3": 1}),
    "metal4 0.4 wide at 0.23": (pair(METAL4, 0.4, 0.23, 5), {"wide_space_metal4": 1}),
    "metal5 0.4 wide at 0.23": (pair(METAL5, 0.4, 0.23, 5), {"wide_space_metal5": 1}),
    "topmetal1 0.4 wide at 0.23": (pair(TOPMETAL1, 0.4, 0.23, 5), {}),
    "metal1 12 wide over 12 at 0.5": (pair(METAL1, 12, 0.5, 12), {"wide_space_metal1": 1}),
    "metal1 12 wide over 12 at 0.7": (pair(METAL1, 12, 0.7, 12), {"wide_space_metal1": 0}),
    "metal1 12 wide over 8 at 0.5": (pair(METAL1, 12, 0.5, 8, shift=12), {"wide_space_metal1": 0}),
    "metal1 9 wide over 12 at 0.5": (pair(METAL1, 9, 0.5, 12), {"wide_space_metal1": 0}),
    "metal3 12 wide over 12 at 0.5": (pair(METAL3, 12, 0.5, 12), {"wide_space_metal3": 1}),
    "metal3 12 wide over 12 at 0.7": (pair(METAL3, 12, 0.7, 12), {"wide_space_metal3": 0}),
    "topmetal2 6 wide over 60 at 4": (pair(TOPMETAL2, 6, 4, 60), {"wide_space_topmetal2": 1}),
    "topmetal2 6 wide over 60 at 6": (pair(TOPMETAL2, 6, 6, 60), {"wide_space_topmetal2": 0}),
    "topmetal2 6 wide over 40 at 4": (pair(TOPMETAL2, 6, 4, 40), {"wide_space_topmetal2": 0}),
    "topmetal2 4.5 wide over 60 at 4": (pair(TOPMETAL2, 4.5, 4, 60), {"wide_space_topmetal2": 0}),
}

FIGURES = ["lub_violations", "wide_space_metal1", "wide_space_metal2", "wide_space_metal3",
           "wide_space_metal4", "wide_space_metal5", "wide_space_topmetal2", "wide_space_violations"]


def expected(counts):
    """Every figure of a case, zero unless named, with the spacing total."""
    full = dict.fromkeys(FIGURES, 0)
    full.update(counts)
    full["wide_space_violations"] = sum(v for k, v in full.items()
                                        if k.startswith("wide_space_") and k != "wide_space_violations")
    return full


def combined():
    """Every case side by side, 200 um apart, with one tie each."""
    shapes, total = [], dict.fromkeys(FIGURES, 0)
    for k, (case, counts) in enumerate([*LU.values(), *WIDE.values()]):
        dx = 200.0 * k
        for layer, (x1, y1, x2, y2) in [*TIE, *case]:
            shapes.append((layer, (x1 + dx, y1, x2 + dx, y2)))
        for name, value in counts.items():
            total[name] += value
    return shapes, expected(total)
