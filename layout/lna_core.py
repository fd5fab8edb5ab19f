#!/usr/bin/env python3
# lna_core layout
import os
import re
import sys

from block import GATE_RING, GUARD_RING, STACK, STUB, Block, boxes, make_pcells, pcell_path, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "design", "lna_core.spice")
OUT = os.path.join(ROOT, "build", "layout", "lna_core.gds")

# Heights of the src and g buses under the array (um, bottom and top)
SRC_BUS = (-3.0, -0.6)
G_BUS = (-6.3, -3.9)


def parse_si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        sys.exit(f"error: cannot read the value {text!r} in {NETLIST}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0]] = {key: parse_si(value) if key in ("w", "l") else value
                             for key, value in params.items()}
    return devices


def main():
    print(f"reading {os.path.relpath(NETLIST, ROOT)}")
    devices = read_devices(NETLIST)
    inputs = sorted(name for name in devices if re.fullmatch(r"XM1[a-z]+", name))
    cascodes = sorted(name for name in devices if re.fullmatch(r"XM2[a-z]+", name))
    units = {(devices[name]["w"], devices[name]["l"], devices[name]["ng"]) for name in inputs + cascodes}
    if len(units) != 1 or len(inputs) != len(cascodes):
        sys.exit("error: M1 and M2 must be equal unit cells, as many of each")
    width, length, fingers = units.pop()

    def size(name):
        return devices[name]["w"] * 1e6, devices[name]["l"] * 1e6

    # Request the PCells
    request = {"M": ("rfnmos", {"w": f"{width * 1e6:g}u", "l": f"{length * 1e6:g}u", "ng": fingers})}
    for name in ("XCex", "XCdc", "XCT", "XCcas", "XCb"):
        w, l = size(name)
        request[name] = ("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    for name, pcell in (("XRt", "rppd"), ("XRts", "rsil"), ("XRsh", "rppd"), ("XRpu", "rhigh"),
                        ("XRlp", "rppd")):
        w, l = size(name)
        request[name] = (pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "b": devices[name].get("b", "0")})
    for name, pcell in (("XMN", "nmos"), ("XMPR", "pmos")):
        w, l = size(name)
        request[name] = (pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": devices[name]["ng"]})
    for name, (pcell, params) in request.items():
        print(f"{name}: {pcell} {params}")
    make_pcells([{"pcell": pcell, "params": params, "out": pcell_path(pcell, params)}
                 for pcell, params in request.values()])
    block = Block("lna_core")
    cells = {name: block.load(pcell_path(*request[name])) for name in request}

    # Measure the unit cell
    (cell_x0, cell_y0), (pitch_x, pitch_y) = cells["M"].bounding_box()
    if abs(cell_x0) > 1e-6 or abs(cell_y0) > 1e-6:
        sys.exit("error: the rfnmos PCell does not start at the origin")

    # Source strips are the even ones, drain strips the odd ones
    strips = boxes(cells["M"], "Metal2")
    strip_x0, strip_x1 = strips[0][0], strips[0][2]
    guard = boxes(cells["M"], "Activ", corners=10)[0][0]
    ring_x0, ring_y0, ring_x1, ring_y1 = boxes(cells["M"], "Metal1", corners=10)[0]

    # Split the strips between two straps 0.28 um apart, as wide Metal3 needs 0.24 um
    strap = snap((strip_x1 - strip_x0 - 0.28) / 2)
    columns = len(inputs) + 2
    top = 2 * pitch_y
    centre = snap(columns * pitch_x / 2)
    first = pitch_x
    last = (columns - 2) * pitch_x
    print(f"array: {columns} columns of {pitch_x:.2f} x {top:.2f} um, the two end columns dummies")

    # Place M1 below M2, a column for each pair, dummies at both ends
    for column in range(columns):
        for row in range(2):
            block.place(cells["M"], column * pitch_x, row * pitch_y)

    # Merge the guard rings of neighbouring cells
    for layer in ("Activ", "Metal1"):
        for column in range(1, columns):
            x = column * pitch_x
            block.rect(layer, x - guard - GUARD_RING, guard, x + guard + GUARD_RING, top - guard)
        block.rect(layer, guard, pitch_y - guard - GUARD_RING, columns * pitch_x - guard,
                   pitch_y + guard + GUARD_RING)

    def strip_cuts(x0, x1, y, parity):
        block.strip_cuts(strips, x0, x1, y, parity)

    def gate_pad(x, y):
        block.gate_pad(ring_x0, ring_x1, x, y)

    # Tie the dummies to the guard ring
    for x in (0.0, (columns - 1) * pitch_x):
        for y in (0.0, pitch_y):
            gate_pad(x, y + ring_y0)
            block.rect("Metal2", x + ring_x0, y + guard, x + ring_x1, y + ring_y0 + GATE_RING)
            block.cuts("Via1", x + ring_x0 + 0.05, y + guard + 0.065, x + ring_x1 - 0.05,
                       y + guard + GUARD_RING - 0.065)
            block.rect("Metal3", x + strip_x0, y + ring_y0, x + strip_x1, y + strips[-1][3] + 0.05)
            strip_cuts(x + strip_x0, x + strip_x1, y, 0)
            strip_cuts(x + strip_x0, x + strip_x1, y, 1)
            block.cuts("Via2", x + strip_x0 + 0.05, y + ring_y0 + 0.055, x + strip_x1 - 0.05,
                       y + ring_y0 + GATE_RING - 0.055)

    # Bus heights
    src_bus = SRC_BUS
    g_bus = G_BUS
    vcas_bus = (top + 0.6, top + 2.1)
    tank_bus = (top + 3.0, top + 5.4)

    # Wire every pair alike
    for column in range(1, columns - 1):
        x = column * pitch_x
        left = (x + strip_x0, x + strip_x0 + strap)
        right = (x + strip_x1 - strap, x + strip_x1)

        # M1 gate to the g bus
        gate_pad(x, ring_y0)
        block.rect("Metal2", x + ring_x0, g_bus[0], x + ring_x0 + STUB, ring_y0 + GATE_RING)
        block.rect("Metal2", x + ring_x1 - STUB, g_bus[0], x + ring_x1, ring_y0 + GATE_RING)

        # M1 sources to the src bus
        block.rect("Metal3", left[0], src_bus[0], left[1], strips[-2][3] + 0.05)
        strip_cuts(*left, 0.0, 0)

        # M1 drains and M2 sources
        block.rect("Metal3", right[0], strips[1][1] - 0.05, right[1], pitch_y + strips[-2][3] + 0.05)
        strip_cuts(*right, 0.0, 1)
        strip_cuts(*right, pitch_y, 0)

        # M2 drains to the tank bus
        block.rect("Metal3", left[0], pitch_y + strips[1][1] - 0.05, left[1], tank_bus[1])
        strip_cuts(*left, pitch_y, 1)

        # M2 gate to the vcas bus
        gate_pad(x, pitch_y + ring_y1 - GATE_RING)
        block.rect("Metal2", x + ring_x0, pitch_y + ring_y1 - GATE_RING, x + ring_x0 + STUB, vcas_bus[1])
        block.rect("Metal2", x + ring_x1 - STUB, pitch_y + ring_y1 - GATE_RING, x + ring_x1, vcas_bus[1])

    # Draw the buses
    vcas_end = columns * pitch_x + 3.0
    block.stack("Metal3", "Metal4", first + strip_x0, src_bus[0], last + strip_x0 + strap, src_bus[1])
    block.rect("Metal2", first + ring_x0, g_bus[0], last + ring_x1, g_bus[1])
    block.rect("Metal2", first + ring_x0, vcas_bus[0], vcas_end, vcas_bus[1])
    block.rect("Metal3", first + strip_x0, tank_bus[0], last + strip_x0 + strap, tank_bus[1])
    block.rect("Metal3", first + strip_x1 - strap, pitch_y - 0.45, last + strip_x1, pitch_y + 0.45)

    # Place Cex under the array centre and Cdc left of it
    plate_top = g_bus[0] - 2.5
    cex_w, cex_l = size("XCex")
    cex_x, cex_y = centre - cex_w / 2, plate_top - 0.6 - cex_l
    block.place(cells["XCex"], cex_x, cex_y)
    cdc_w, cdc_l = size("XCdc")
    cdc_right = cex_x - 0.6 - 2.0 - 0.6
    cdc_x, cdc_y = cdc_right - cdc_w, plate_top - 0.6 - cdc_l
    block.place(cells["XCdc"], cdc_x, cdc_y)

    # Keep the g strap within the top plate of Cex, as TopMetal1 is 1.64 um wide at least
    g_x0 = max(centre - 2.45, cex_x + 0.06)
    g_x1 = min(g_x0 + STACK, cex_x + cex_w - 0.06)
    src_x0 = max(centre + 0.35, g_x1 + 0.5)
    src_x1 = src_x0 + STACK

    # Join the top plate of Cex to the g bus
    block.stack("Metal2", "TopMetal1", g_x0, g_bus[0], g_x1, g_bus[1],
                top=(g_x0, cex_y + cex_l - 0.5, g_x1, g_bus[1]))

    # Join the bottom plate of Cex to the src bus
    block.stack("Metal4", "Metal5", src_x0, src_bus[0], src_x1, src_bus[1])
    block.rect("Metal5", src_x0, plate_top - 0.5, src_x1, src_bus[1])

    # Join the bottom plate of Cdc to the g bus
    block.stack("Metal2", "Metal5", cdc_right + 0.6 - 2.6, g_bus[0], cdc_right + 0.6 - 0.5, g_bus[1])
    block.rect("Metal5", cdc_right + 0.6 - 2.6, plate_top - 0.5, cdc_right + 0.6 - 0.5, g_bus[1])

    # Place CT past the array under the tank bus, and Rt on the bus above CT
    ct_w, ct_l = size("XCT")
    ct_x, ct_y = vcas_end + STACK, tank_bus[0] - 1.0 - 0.6 - ct_l
    block.place(cells["XCT"], ct_x, ct_y)
    rt_w, rt_l = size("XRt")
    rt_x, rt_y = ct_x + 1.0, tank_bus[1] - 0.07
    block.place(cells["XRt"], rt_x, rt_y)
    tank_x = snap(ct_x + ct_w - 1.0)
    if rt_x + rt_w + 0.5 > tank_x - STACK:
        sys.exit("error: Rt is too wide to sit beside the tank strap of CT")

    # Lay Rts on its side left of Rt, 1 um clear of it, centred on Rt's top contact
    rts_w, rts_l = size("XRts")
    rts_head = -cells["XRts"].bounding_box()[0][1]
    rts_x = rt_x - 0.2 - 1.0 - rts_head
    rts_y = rt_y + rt_l + 0.28 - rts_w / 2
    vdd_x = rts_x - rts_l
    block.place(cells["XRts"], rts_x, rts_y, quarter_turns=1)

    # Place Ccas right of Cex, under the vcas strap, and below CT where they would meet
    cas_w, cas_l = size("XCcas")
    cas_x = max(cex_x + cex_w + 0.6 + 3.0 + 0.6, vcas_end + 0.5 - cas_w)
    cas_top = plate_top
    if cas_x + cas_w + 0.6 + 3.0 > ct_x - 0.6:
        cas_top = min(plate_top, ct_y - 0.6 - 3.0)
    cas_y = cas_top - 0.6 - cas_l
    block.place(cells["XCcas"], cas_x, cas_y)

    # Run the tank bus on over CT
    block.rect("Metal3", last, tank_bus[0], ct_x + ct_w, tank_bus[1])

    # Join Rt to the tank bus
    block.stack("Metal1", "Metal3", rt_x + 0.02, rt_y - 0.43, rt_x + rt_w - 0.02, rt_y - 0.13)

    # Join Rt's top contact to the near head of Rts (rtm)
    block.rect("Metal1", rts_x + 0.07, rt_y + rt_l + 0.13, rt_x + rt_w - 0.02, rt_y + rt_l + 0.43)

    # Place Rlp upright left of the far head of Rts (rx), and MPR left of Rlp
    rlp_w, rlp_l = size("XRlp")
    mpr = cells["XMPR"]
    p_strips = sorted({(round(b[0], 3), round(b[2], 3)) for b in boxes(mpr, "Metal1") if b[3] - b[1] > 1.0})
    p_act = max(boxes(mpr, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    p_poly = boxes(mpr, "GatPoly")
    p_w, p_h = p_act[2], p_act[3]
    lp_x = snap(vdd_x - rts_head - 1.0 - rlp_w - 0.2)
    mp_x, mp_y = snap(lp_x - 0.2 - 1.0 - 0.31 - p_w), snap(tank_bus[1] + 1.0)
    lp_y = snap(mp_y + 0.9)
    block.place(cells["XRlp"], lp_x, lp_y)
    block.place(mpr, mp_x, mp_y)
    rx_strap = (mp_y + 0.3, mp_y + 2.3)       # drains, Rlp's lower head, Rts: Metal2
    vdd_strap = (mp_y + 2.7, mp_y + 4.7)      # sources, well tie, Rlp's upper head: Metal2
    if lp_y - 0.43 < rx_strap[0] or lp_y + rlp_l + 0.43 > vdd_strap[1]:
        sys.exit("error: Rlp's heads do not meet the drain and source straps of MPR")

    # Join MPR's drains to rx and its sources to vdd, strip by strip
    for index, (x0, x1) in enumerate(p_strips):
        middle = mp_x + (x0 + x1) / 2
        y0, y1 = rx_strap if index % 2 else vdd_strap
        block.rect("Metal1", middle - 0.145, y0, middle + 0.145, y1)
        block.cuts("Via1", middle - 0.095, y0 + 0.05, middle + 0.095, y1 - 0.05)
    block.rect("Metal2", mp_x, rx_strap[0], vdd_x - 0.07, rx_strap[1])
    block.rect("Metal2", mp_x - 1.5, vdd_strap[0], lp_x + rlp_w - 0.02, vdd_strap[1])
    block.cuts("Via1", lp_x + 0.07, lp_y - 0.38, lp_x + rlp_w - 0.07, lp_y - 0.18)
    block.cuts("Via1", lp_x + 0.07, lp_y + rlp_l + 0.18, lp_x + rlp_w - 0.07, lp_y + rlp_l + 0.38)

    # Join the far head of Rts to the drain strap (rx)
    strap_y0, strap_y1 = rts_y + 0.02, rts_y + rts_w - 0.02
    head_x0 = snap(lp_x + rlp_w + 0.3)
    block.rect("Metal1", head_x0, strap_y0, vdd_x - 0.07, strap_y1)
    block.cuts("Via1", head_x0 + 0.05, strap_y0 + 0.05, vdd_x - 0.12, rx_strap[1] - 0.05)

    # Draw MPR's NWell, with a tie to vdd on its left
    well = (mp_x - 1.74, mp_y - 0.31, mp_x + p_w + 0.31, mp_y + p_h + 0.31)
    block.rect("NWell", *well)
    block.well_tap(mp_x - 1.5, mp_y, mp_x - 0.5, mp_y + p_h)
    block.cuts("Via1", mp_x - 1.45, vdd_strap[0] + 0.05, mp_x - 0.55, vdd_strap[1] - 0.05)

    # Join MPR's gates under it, and take lpon left
    gate_x0, gate_x1 = mp_x + min(b[0] for b in p_poly), mp_x + max(b[2] for b in p_poly)
    block.rect("GatPoly", gate_x0, mp_y - 0.80, gate_x1, mp_y - 0.10)
    block.rect("Metal1", gate_x0, mp_y - 0.65, gate_x1, mp_y - 0.25)
    block.cuts("Cont", gate_x0 + 0.2, mp_y - 0.60, gate_x1 - 0.2, mp_y - 0.30)
    block.cuts("Via1", gate_x0 + 0.05, mp_y - 0.60, gate_x0 + 0.95, mp_y - 0.30)
    lpon_x = snap(mp_x - 2.6)
    lpon_y = (mp_y + 3.0, mp_y + 3.4)
    block.rect("Metal2", lpon_x, mp_y - 0.65, gate_x0 + 1.0, mp_y - 0.25)
    block.rect("Metal2", lpon_x, mp_y - 0.65, lpon_x + 0.4, lpon_y[1])
    if lpon_x < first:
        sys.exit("error: Rts, Rlp and MPR are too long to lie over the array beside Rt")

    # Join the sources and Rlp's upper head to the bottom plate of CT (vdd), over Rts and Rt
    block.stack("Metal2", "Metal5", lp_x + 0.02, vdd_strap[0], lp_x + 0.02 + STACK, vdd_strap[1])
    block.rect("Metal5", lp_x + 0.02, strap_y0, lp_x + 0.02 + STACK, vdd_strap[1])
    block.rect("Metal5", lp_x + 0.02, strap_y0, rt_x + rt_w - 0.02, strap_y1)
    block.rect("Metal5", rt_x + 0.02, ct_y + ct_l, rt_x + rt_w - 0.02, strap_y1)

    # Join the top plate of CT to the tank bus
    block.stack("Metal3", "TopMetal1", tank_x - STACK, tank_bus[0], tank_x, tank_bus[1],
                top=(tank_x - STACK, ct_y + ct_l - 1.0, tank_x, tank_bus[1]))

    # Join the top plate of Ccas to the vcas bus
    block.stack("Metal2", "TopMetal1", vcas_end - STACK, vcas_bus[0], vcas_end, vcas_bus[1],
                top=(vcas_end - STACK, cas_y + cas_l - 1.0, vcas_end, vcas_bus[1]))

    # Place Cb above Rts and MPR's well, flush right with Ccas, its top plate joined to the tank bus
    cb_w, cb_l = size("XCb")
    cb_x, cb_y = snap(cas_x + cas_w - cb_w), snap(max(strap_y1 + 1.5, well[3] + 0.3) + 0.6)
    block.place(cells["XCb"], cb_x, cb_y)
    block.stack("Metal3", "TopMetal1", cb_x + 1.0, tank_bus[0], cb_x + 1.0 + STACK, tank_bus[1],
                top=(cb_x + 1.0, tank_bus[0], cb_x + 1.0 + STACK, cb_y + 1.0))

    # Rsh left of Cb: its upper head on Cb's bottom plate (x), its lower head to MN (y)
    rsh_w, rsh_l = size("XRsh")
    rx, ry = snap(cb_x - 0.6 - 1.5 - rsh_w - 0.2), snap(cb_y + 1.0)
    block.place(cells["XRsh"], rx, ry)
    x_head = (ry + rsh_l + 0.13, ry + rsh_l + 0.43)
    y_head = (ry - 0.43, ry - 0.13)
    block.stack("Metal1", "Metal5", rx + rsh_w - 0.02 - STACK, x_head[0], rx + rsh_w - 0.02, x_head[1])
    block.rect("Metal5", rx + rsh_w - 0.02 - STACK, x_head[0], cb_x, x_head[1] + 1.5)

    # MN left of Rsh: drains to the lower head (y), sources to vss, its gates joined
    mn = cells["XMN"]
    n_strips = sorted({(round(b[0], 3), round(b[2], 3)) for b in boxes(mn, "Metal1") if b[3] - b[1] > 1.0})
    n_act = max(boxes(mn, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    n_poly = boxes(mn, "GatPoly")
    n_w, n_h = n_act[2], n_act[3]
    nx, ny = snap(rx - 2.0 - n_w), snap(ry - 2.3)
    block.place(mn, nx, ny)
    d_strap = (ny + 0.3, ny + 2.3)            # drains: Metal2, to Rsh's lower head
    s_strap = (ny + 2.7, ny + 4.7)            # sources: Metal2, to vss
    for index, (x0, x1) in enumerate(n_strips):
        centre = (x0 + x1) / 2
        y0, y1 = d_strap if index % 2 else s_strap
        block.rect("Metal1", nx + centre - 0.145, y0, nx + centre + 0.145, y1)
        block.cuts("Via1", nx + centre - 0.095, y0 + 0.05, nx + centre + 0.095, y1 - 0.05)
    block.rect("Metal2", nx, d_strap[0], rx + rsh_w / 2, d_strap[1])
    block.cuts("Via1", rx + 0.07, y_head[0] + 0.05, rx + rsh_w / 2 - 0.1, y_head[1] - 0.05)
    block.rect("Metal2", nx, s_strap[0], nx + n_w, s_strap[1])
    gate_x0, gate_x1 = nx + min(b[0] for b in n_poly), nx + max(b[2] for b in n_poly)
    block.rect("GatPoly", gate_x0, ny + n_h + 0.10, gate_x1, ny + n_h + 0.80)
    block.rect("Metal1", gate_x0, ny + n_h + 0.25, gate_x1, ny + n_h + 0.65)
    block.cuts("Cont", gate_x0 + 0.2, ny + n_h + 0.30, gate_x1 - 0.2, ny + n_h + 0.60)
    block.rect("Metal2", gate_x0, ny + n_h + 0.25, gate_x0 + 1.0, ny + n_h + 0.65)
    block.cuts("Via1", gate_x0 + 0.05, ny + n_h + 0.30, gate_x0 + 0.95, ny + n_h + 0.60)
    lgon_at = (gate_x0 + 0.5, ny + n_h + 0.45)

    # A substrate tie beside MN, on its source strap
    block.tap(nx - 1.6, ny, nx - 0.6, ny + n_h)
    block.rect("Metal2", nx - 1.6, s_strap[0], nx, s_strap[1])
    block.cuts("Via1", nx - 1.55, s_strap[0] + 0.05, nx - 0.65, s_strap[1] - 0.05)

    # Rpu left of the tie, upright: its lower head to y, its upper head hg
    px, py = snap(nx - 1.6 - 1.5 - 0.7), snap(ny + 0.6)
    block.place(cells["XRpu"], px, py)
    block.rect("Metal1", px + 0.02, py - 0.75, px + 0.48, py - 0.15)
    block.rect("Metal2", px - 0.1, py - 0.75, px + 0.6, d_strap[0] + 0.4)
    block.cuts("Via1", px + 0.07, py - 0.70, px + 0.43, py - 0.25)
    block.rect("Metal2", px - 0.1, d_strap[0], nx, d_strap[0] + 0.4)
    rpu_l = size("XRpu")[1]
    block.rect("Metal1", px + 0.02, py + rpu_l + 0.15, px + 0.48, py + rpu_l + 0.75)
    block.rect("Metal2", px - 0.1, py + rpu_l + 0.3, px + 0.6, py + rpu_l + 0.9)
    block.cuts("Via1", px + 0.07, py + rpu_l + 0.35, px + 0.43, py + rpu_l + 0.70)
    hg_at = (px + 0.25, py + rpu_l + 0.6)

    # Ring the block with a substrate tie
    (low_x, low_y), (high_x, high_y) = block.cell.bounding_box()
    ring_x0, ring_y0 = snap(low_x - 3.0), snap(low_y - 3.0)
    ring_x1, ring_y1 = snap(high_x + 3.0), snap(high_y + 3.0)
    block.tap(ring_x0, ring_y0, ring_x1, ring_y0 + 1.0)
    block.tap(ring_x0, ring_y1 - 1.0, ring_x1, ring_y1)
    block.tap(ring_x0, ring_y0 + 1.0, ring_x0 + 1.0, ring_y1 - 1.0)
    block.tap(ring_x1 - 1.0, ring_y0 + 1.0, ring_x1, ring_y1 - 1.0)

    # Tie the guard rings of the array to the ring
    for y in (pitch_y / 2, 1.5 * pitch_y):
        block.rect("Metal1", ring_x0 + 0.5, y - 0.5, guard + GUARD_RING, y + 0.5)
        block.rect("Metal1", columns * pitch_x - guard - GUARD_RING, y - 0.5, ring_x1 - 0.5, y + 0.5)

    # Tie MN's sources and their substrate tie to the ring
    block.rect("Metal2", ring_x0 + 0.1, s_strap[0], nx - 1.6, s_strap[1])
    block.cuts("Via1", ring_x0 + 0.15, s_strap[0] + 0.05, ring_x0 + 0.95, s_strap[1] - 0.05)

    # Take lpon to the left edge
    block.rect("Metal2", ring_x0 + 0.1, lpon_y[0], lpon_x + 0.4, lpon_y[1])

    # Tie the bottom plate of Ccas to the ring
    cas_middle = cas_y + cas_l / 2
    block.rect("Metal5", cas_x + cas_w, cas_middle - 1.0, ring_x1, cas_middle + 1.0)
    block.stack("Metal1", "Metal5", ring_x1 - 1.0, cas_middle - 1.0, ring_x1, cas_middle + 1.0)

    # Label the ports
    label_x = (first + last + pitch_x) / 2 - 6.0
    block.port("lgo", "TopMetal1", cdc_x + cdc_w / 2, cdc_y + cdc_l / 2)
    block.port("g", "Metal2", label_x, sum(g_bus) / 2)
    block.port("src", "Metal3", label_x, sum(src_bus) / 2)
    block.port("tank", "Metal3", label_x, sum(tank_bus) / 2)
    block.port("vcas", "Metal2", label_x, sum(vcas_bus) / 2)
    block.port("lgon", "Metal2", *lgon_at)
    block.port("hg", "Metal2", *hg_at)
    block.port("lpon", "Metal2", ring_x0 + 1.5, sum(lpon_y) / 2)
    block.port("vdd", "Metal5", rt_x + rt_w / 2, ct_y + ct_l + 0.3)
    block.port("vss", "Metal1", (ring_x0 + ring_x1) / 2, ring_y0 + 0.5)

    # Write the GDS
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    block.library.write_gds(OUT)
    print(f"core: {ring_x1 - ring_x0:.2f} x {ring_y1 - ring_y0:.2f} um = "
          f"{(ring_x1 - ring_x0) * (ring_y1 - ring_y0):.0f} um2")
    print(f"wrote {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    main()
