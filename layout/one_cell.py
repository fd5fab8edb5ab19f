#!/usr/bin/env python3
# One M1 cell: Magic against the model's pre_layout
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lna_core as core  # noqa: E402

ROOT = core.ROOT
OUT = os.path.join(ROOT, "build", "one_cell")
DECK = os.path.join(ROOT, "benches", "one_cell.sp")
F0 = 2.44e9
CELLS = 15
PAIRS = [("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("s", "b"), ("d", "b")]
LIBS = ".lib cornerMOSlv.lib mos_tt\n"

# The RF nMOS card's three terms that pre_layout sets: CV length, overlap and outer fringe
PARTS = {
    "dlq": ("-((1-pre_layout)*2e-08 )+rfmode", "-((1-part_pre_layout)*2e-08 )+rfmode"),
    "lov": ("'2.9423e-08 -((1-pre_layout)*9e-09 )'", "'2.9423e-08 -((1-part_pre_layout)*9e-09 )'"),
    "cfrw": ("pre_layout * (ng>0 ? 3.8525e-17", "part_pre_layout * (ng>0 ? 3.8525e-17"),
}


def fail(message):
    print(f"one_cell: error: {message}", file=sys.stderr)
    sys.exit(1)


def unit_cell():
    """M1's unit cell as design/lna_core.spice holds it (XM1a)."""
    devices = core.read_devices(core.NETLIST)
    if "XM1a" not in devices:
        fail(f"{core.NETLIST} has no XM1a")
    return devices["XM1a"]


def draw(unit):
    """Write the bare PCell and the cell wired as lna_core.py wires an M1 column."""
    params = {"w": f"{unit['w'] * 1e6:g}u", "l": f"{unit['l'] * 1e6:g}u", "ng": unit["ng"]}
    path = core.pcell_path("rfnmos", params)
    core.make_pcells([{"pcell": "rfnmos", "params": params, "out": path}])
    written = {}
    for name in ("pcell", "drawn"):
        block = core.Block(f"m1_{name}")
        cell = block.load(path)
        block.place(cell, 0, 0)
        (_, _), (pitch_x, pitch_y) = cell.bounding_box()
        strips = core.boxes(cell, "Metal2")
        strip_x0, strip_x1 = strips[0][0], strips[0][2]
        ring_x0, ring_y0, ring_x1, _ = core.boxes(cell, "Metal1", corners=10)[0]
        guard = core.boxes(cell, "Activ", corners=10)[0][0]

        # Label the PCell's own terminals: even strips source, odd strips drain, each strip on its own
        block.port("b", "Metal1", pitch_x / 2, guard + core.GUARD_RING / 2)
        if name == "pcell":
            for index, (_, y0, _, y1) in enumerate(strips):
                block.port(f"{'sd'[index % 2]}{index // 2}", "Metal2", (strip_x0 + strip_x1) / 2, (y0 + y1) / 2)
            block.port("g", "Metal1", ring_x0 + core.GATE_RING / 2, pitch_y / 2)
            written[name] = write(block, name)
            continue

        # Wire it as one column of M1 in the core, with the column's share of each bus
        strap = core.snap((strip_x1 - strip_x0 - 0.28) / 2)
        left = (strip_x0, strip_x0 + strap)
        right = (strip_x1 - strap, strip_x1)
        src_bus, g_bus = core.SRC_BUS, core.G_BUS

        def strip_cuts(x0, x1, parity):
            block.strip_cuts(strips, x0, x1, 0.0, parity)

        # Gate pad and stubs to the g bus
        block.gate_pad(ring_x0, ring_x1, 0.0, ring_y0)
        block.rect("Metal2", ring_x0, g_bus[0], ring_x0 + core.STUB, ring_y0 + core.GATE_RING)
        block.rect("Metal2", ring_x1 - core.STUB, g_bus[0], ring_x1, ring_y0 + core.GATE_RING)
        block.rect("Metal2", ring_x0, g_bus[0], ring_x0 + pitch_x, g_bus[1])

        # Source strap and the src bus
        block.rect("Metal3", left[0], src_bus[0], left[1], strips[-2][3] + 0.05)
        strip_cuts(*left, 0)
        block.stack("Metal3", "Metal4", left[0], src_bus[0], left[0] + pitch_x, src_bus[1])

        # Drain strap, ended at the cell's edge where M2 would begin, with its share of the mid bar
        block.rect("Metal3", right[0], strips[1][1] - 0.05, right[1], pitch_y)
        strip_cuts(*right, 1)
        block.rect("Metal3", right[0], pitch_y - 0.45, right[0] + pitch_x, pitch_y)

        block.port("g", "Metal2", ring_x0 + pitch_x / 2, sum(g_bus) / 2)
        block.port("s", "Metal3", left[0] + pitch_x / 2, sum(src_bus) / 2)
        block.port("d", "Metal3", sum(right) / 2, pitch_y - 0.2)
        written[name] = write(block, name)
    return written


def write(block, name):
    os.makedirs(os.path.join(OUT, name), exist_ok=True)
    path = os.path.join(OUT, name, f"{block.cell.name}.gds")
    block.library.write_gds(path)
    print(f"one_cell: drew {os.path.relpath(path, ROOT)}")
    return path


def extract(gds):
    """Extract gds with Magic, capacitance only, and read it."""
    if shutil.which("magic") is None:
        fail("magic is not on PATH")
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not os.path.isfile(rc):
        fail(f"{rc} is missing")
    folder = os.path.dirname(gds)
    top = os.path.splitext(os.path.basename(gds))[0]
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(f"""crashbackups stop
drc off
gds read {os.path.basename(gds)}
load {top}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {top}.spice
puts "EXTRACTED"
quit -noprompt
""")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "extract.log"), "w") as handle:
        handle.write(proc.stdout + proc.stderr)
    netlist = os.path.join(folder, f"{top}.spice")
    if "EXTRACTED" not in proc.stdout or not os.path.isfile(netlist):
        fail(f"Magic did not finish; see {os.path.join(folder, 'extract.log')}")
    return read_magic(netlist)


def read_magic(netlist):
    """Magic's capacitors of one cell between g, s, d and b: {(net, net): farads}, and its fingers."""
    if not os.path.isfile(netlist):
        fail(f"{netlist} is missing")

    # Join the strips of one terminal (s0, s1, ...); any other net is an error
    def net(name):
        match = re.fullmatch(r"([gsdb])\d*", name)
        if not match:
            fail(f"Magic's net {name} in {netlist} is none of g, s, d, b")
        return match.group(1)

    caps, fingers, ends = {}, 0, 0
    for line in open(netlist).read().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ends += 1
        elif words[0][0] in "Cc":
            if len(words) < 4:
                fail(f"unreadable capacitor in {netlist}: {line}")
            a, b = net(words[1]), net(words[2])
            if a != b:
                key = tuple(sorted((a, b), key="gdsb".index))
                caps[key] = caps.get(key, 0.0) + number(words[3])
        elif words[0][0] in "Xx":
            if len(words) < 6 or words[5] != "sg13_lv_nmos":
                fail(f"a device other than sg13_lv_nmos in {netlist}: {line}")
            if {net(words[1]), net(words[3])} != {"s", "d"} or net(words[2]) != "g" or net(words[4]) != "b":
                fail(f"a finger that is not between s and d: {line}")
            fingers += 1
    if fingers == 0 or ends != 1:
        fail(f"{netlist} holds {fingers} fingers and {ends} .ends: no whole extraction")
    return caps, fingers


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not m:
        fail(f"unreadable value {text!r}")
    return float(m.group(1)) * {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def operating_point(log):
    """M1's Vgs, Vds and Vsb and the core current from the sp bench's log."""
    if not os.path.isfile(log):
        fail(f"{log} is missing (run the sp bench first)")
    found = dict(re.findall(r"^(m1_vgs_v|m1_vds_v|m1_vsb_v|i_core_ma) = ([-+0-9.eE]+)\s*$", open(log).read(), re.M))
    need = ("m1_vgs_v", "m1_vds_v", "m1_vsb_v", "i_core_ma")
    if any(name not in found for name in need):
        fail(f"{log} lacks {[n for n in need if n not in found]}")
    return {name: float(found[name]) for name in need}


def split_library(folder, kit, part):
    """Copy the kit's lv MOS models into folder with one of the RF nMOS's pre_layout terms on its own switch."""
    source = os.path.join(kit, "models")
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib"):
        shutil.copy(os.path.join(source, name), folder)
    text = open(os.path.join(source, "sg13g2_moslv_parm.lib")).read()
    start = text.index(".model sg13g2_lv_nmos_psp_rf")
    end = text.index(".model", start + 1)
    block = text[start:end]
    changed = block.replace(*PARTS[part])
    if changed == block:
        fail(f"the kit's RF nMOS card has no {part} term that depends on pre_layout")
    with open(os.path.join(folder, "sg13g2_moslv_parm.lib"), "w") as handle:
        handle.write(text[:start] + changed + text[end:])
    mod = os.path.join(folder, "sg13g2_moslv_mod.lib")
    text = open(mod).read()
    head = ".subckt sg13_lv_nmos d g s b\n+ w=0.35u l=0.34u"
    if head not in text:
        fail("the kit's sg13_lv_nmos has another header")
    with open(mod, "w") as handle:
        handle.write(text.replace(head, head.replace("\n+ ", "\n+ part_pre_layout=1 "), 1))


def model(op, unit, pre_layout, part=None):
    """The model's capacitance of one cell at op: {(net, net): farads} and its drain current.

    With part, pre_layout stays 1 and only that term of the RF nMOS card takes the setting."""
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(kit):
        fail("PDK_ROOT does not hold ihp-sg13g2")
    folder = os.path.join(OUT, f"model_{part}{pre_layout}" if part else f"model_pl{pre_layout}")
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith(".lib"):
            os.remove(os.path.join(folder, name))
    if part:
        split_library(folder, kit, part)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                     f"setcs sourcepath = ( $sourcepath {kit}/models )\n"
                     + "".join(f"osdi {kit}/osdi/{o}.osdi\n" for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    title, body = open(DECK).read().split("\n", 1)
    params = (f".param vgs={op['m1_vgs_v']} vds={op['m1_vds_v']} vsb={op['m1_vsb_v']} pl={1 if part else pre_layout}\n"
              f".param cell_w={unit['w']} cell_l={unit['l']} cell_ng={unit['ng']} cell_as={unit['as']}"
              f" cell_ad={unit['ad']} cell_ps={unit['ps']} cell_pd={unit['pd']}\n")
    if part:
        body = body.replace("pre_layout={pl}", f"pre_layout=1 part_pre_layout={pre_layout}")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + LIBS + params + body)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    if proc.returncode != 0 or re.search(r"^(error|fatal)", text, re.M | re.I):
        fail(f"ngspice failed; see {folder}/run.log")

    ids = re.search(r"^id_a = ([-+0-9.eE]+)\s*$", text, re.M)
    if not ids:
        fail(f"the deck printed no drain current; see {folder}/run.log")
    return capacitances(read_y(text)), float(ids.group(1))


def read_y(text):
    """{(j, k): Y} from the deck's lines "Y j k re im": the current into j for 1 V at k."""
    y = {}
    for line in text.splitlines():
        if line.startswith("Y "):
            match = re.fullmatch(r"Y ([gdsb]) ([gdsb]) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*", line)
            if not match:
                fail(f"unparsed line: {line}")
            y[match.group(1), match.group(2)] = complex(float(match.group(3)), float(match.group(4)))
    if len(y) != 16:
        fail(f"the deck gave {len(y)} of the 16 Y entries")
    return y


def capacitances(y):
    """Capacitance of each pair at F0: gate pairs from the gate's row, the others symmetric; Cgg as (g, all)."""
    omega = 2 * math.pi * F0
    caps = {(a, b): -(y[a, b].imag if a == "g" else (y[a, b].imag + y[b, a].imag) / 2) / omega for a, b in PAIRS}
    caps["g", "all"] = y["g", "g"].imag / omega
    return caps


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 layout/one_cell.py", description="one M1 cell, Magic against pre_layout")
    ap.add_argument("--op", required=True, help="run.log of the sp bench at tt")
    args = ap.parse_args(argv)

    op = operating_point(args.op)
    print(f"one_cell: M1's operating point from {os.path.relpath(args.op, ROOT)}: Vgs {op['m1_vgs_v']:.4f} V,"
          f" Vds {op['m1_vds_v']:.4f} V, Vsb {op['m1_vsb_v']:.4f} V, core {op['i_core_ma']:.3f} mA")
    unit = unit_cell()
    gds = draw(unit)
    magic = {}
    for name, path in gds.items():
        magic[name], live = extract(path)
        print(f"one_cell: Magic extracted {name}: {live} fingers")
    runs = {pl: model(op, unit, pl) for pl in (1, 0)}
    for pl, (_, ids) in runs.items():
        print(f"one_cell: model at pre_layout={pl}: {ids * 1e3:.4f} mA a cell"
              f" (the core's {op['i_core_ma'] / CELLS:.4f} mA)")

    # Print the table
    print()
    print(f"One M1 cell at tt, capacitance in fF; the model's from its Y parameters at {F0 / 1e9:g} GHz")
    print("(gate pairs from the gate's row, -Im(Ygk)/w; the other pairs symmetric; Cgg = Im(Ygg)/w)")
    print(f"{'pair':5} {'Magic, PCell':>13} {'Magic, wired':>13} {'model =1':>9} {'model =0':>9} {'delta':>7}")
    for a, b in PAIRS + [("g", "all")]:
        if b == "all":
            row = [sum(magic[name].get(p, 0.0) for p in PAIRS if "g" in p) for name in ("pcell", "drawn")]
        else:
            row = [magic["pcell"].get((a, b), 0.0), magic["drawn"].get((a, b), 0.0)]
        row += [runs[1][0][a, b], runs[0][0][a, b]]
        label = "Cgg" if b == "all" else f"{a}-{b}"
        print(f"{label:5} " + " ".join(f"{v * 1e15:{w}.2f}" for v, w in zip(row, (13, 13, 9, 9)))
              + f" {(row[2] - row[3]) * 1e15:7.2f}")

    # Split the delta between the card's three terms
    print()
    print("Shares of the delta, each term alone at pre_layout=0 (fF)")
    print(f"{'term':5} {'g-s':>7} {'g-d':>7} {'g-b':>7} {'Cgg':>7}")
    for part in PARTS:
        caps, _ = model(op, unit, 0, part)
        print(f"{part:5} " + " ".join(f"{(runs[1][0][p] - caps[p]) * 1e15:7.2f}"
                                       for p in (("g", "s"), ("g", "d"), ("g", "b"), ("g", "all"))))

    # Judge on the gate's pairs: pre_layout=0 leaves out delta - Magic, pre_layout=1 counts Magic twice
    pcell = sum(magic["pcell"].get(p, 0.0) for p in PAIRS[:2])
    delta = sum(runs[1][0][p] - runs[0][0][p] for p in PAIRS[:2])
    print()
    print(f"gate to source and drain: the model's delta {delta * 1e15:.2f} fF, Magic inside the PCell {pcell * 1e15:.2f} fF")
    print(f"  pre_layout=0 with Magic: {(pcell - delta) * 1e15:+.2f} fF against the model's own device")
    print(f"  pre_layout=1 with Magic: {pcell * 1e15:+.2f} fF against the model's own device")
    print(f"setting: pre_layout={1 if abs(pcell) < abs(pcell - delta) else 0} (the smaller error)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
