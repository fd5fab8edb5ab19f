#!/usr/bin/env python3
"""Gate netlist of lna_seq on the kit's standard cells, as a SPICE subcircuit."""
import argparse
import os
import re
import sys

PORTS = ["clk", "rst_n", "en", "lp_req", "iok", "on", "pre", "lp", "rdy"]
SUPPLIES = ["vdd", "vss"]
KIT_SPICE = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LEF = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
# Fill and decap cells have no signal pin; the flow places no tap cell on this kit.
PHYSICAL = re.compile(r"^sg13g2_(fill|decap)_\d+$")

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE."""
    ports = {}
    with open(path, encoding="ascii") as fh:
        for line in fh:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        fail(f"{path} has no subcircuit")
    return ports


def kit_outputs(path):
    """Output pins of every macro in the kit's LEF."""
    outputs = {}
    macro = pin = None
    with open(path, encoding="ascii") as fh:
        for line in fh:
            words = line.split()
            if len(words) > 1 and words[0] == "MACRO":
                macro = words[1]
                outputs[macro] = set()
            elif len(words) > 1 and words[0] == "PIN" and macro:
                pin = words[1]
            elif words[:2] == ["DIRECTION", "OUTPUT"] and macro and pin:
                outputs[macro].add(pin)
            elif len(words) > 1 and words[0] == "END" and words[1] in (macro, pin):
                if words[1] == macro:
                    macro = None
                pin = None
    if not outputs:
        fail(f"{path} has no macro")
    return outputs


def node(name):
    """A SPICE node for a Verilog net (escaped names and bit selects made plain)."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_netlist(path):
    """(module body, instances as (cell, name, {pin: net}))."""
    with open(path, encoding="ascii") as fh:
        text = re.sub(r"/\*.*?\*/", "", fh.read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if modules != ["lna_seq"]:
        fail(f"{path}: expected the one flat module lna_seq, found {modules}")
    if re.search(r"^\s*assign\b", text, re.M):
        fail(f"{path}: an assign statement; only cell instances are translated")
    body = text[text.index(";") + 1:text.index("endmodule")]
    instances = []
    for cell, name, pins in INSTANCE.findall(body):
        if cell in ("input", "output", "inout", "wire"):
            continue
        instances.append((cell, name.strip(), dict(PIN.findall(pins))))
    return body, instances


def translate(netlist, kit, outputs, command):
    body, instances = read_netlist(netlist)
    for port in PORTS:
        if not re.search(rf"^\s*(input|output)\s+{port}\s*;", body, re.M):
            fail(f"{netlist}: no port {port}")

    lines = []
    counts = {}
    left_out = 0
    open_pins = 0
    nets = {}
    for cell, name, pins in instances:
        if PHYSICAL.match(cell):
            left_out += 1
            continue
        if cell not in kit:
            fail(f"{netlist}: {cell} ({name}) is not in the kit's SPICE")
        nodes = []
        for port in kit[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            elif pins.get(port):
                net = pins[port]
                if re.match(r"^\d+'[bh]", net):
                    fail(f"{netlist}: {name}.{port} is tied to {net}, not to a tie cell")
                plain = node(net)
                if nets.setdefault(plain, net.strip()) != net.strip():
                    fail(f"{netlist}: nets {nets[plain]} and {net.strip()} both become node {plain}")
                nodes.append(plain)
            elif port in outputs.get(cell, ()):
                # Give an unused output (a flop's Q_N) a node of its own
                plain = f"open_{node(name)}_{port}"
                if plain in nets:
                    fail(f"{netlist}: node {plain} for the open {name}.{port} is a net's")
                nets[plain] = plain
                nodes.append(plain)
                open_pins += 1
            else:
                fail(f"{netlist}: {name}.{port} is not connected")
        unknown = set(pins) - set(kit[cell])
        if unknown:
            fail(f"{netlist}: {name} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"X{node(name)} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    if not lines:
        fail(f"{netlist}: no logic cell")
    head = [
        f"* lna_seq gate netlist on sg13g2_stdcell",
        f"* Generated by flow/gate_spice.py from the flow's {os.path.basename(netlist)}; do not edit.",
        f"* Command: {command}",
        f"* {len(lines)} cells; {left_out} fill and decap cells left out (no logic, no signal pin).",
        f"* Unused outputs on nodes of their own (open_*): {open_pins}.",
        f"* The kit's cells come from sg13g2_stdcell.spice, included by the deck.",
        "",
        f".subckt lna_seq {' '.join(PORTS + SUPPLIES)}",
    ]
    return "\n".join(head + lines + [".ends lna_seq", ""]), counts, left_out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="the flow's final Verilog (6_final.v)")
    ap.add_argument("output", help="SPICE file to write")
    args = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")

    # Translate cell by cell in the kit's port order
    kit = kit_ports(os.path.join(pdk, KIT_SPICE))
    outputs = kit_outputs(os.path.join(pdk, KIT_LEF))
    command = f"python3 flow/gate_spice.py {args.netlist} {args.output}"
    text, counts, left_out = translate(args.netlist, kit, outputs, command)
    with open(args.output, "w", encoding="ascii") as fh:
        fh.write(text)
    summary = ", ".join(f"{n} {c}" for c, n in sorted(counts.items()))
    print(f"gate_spice: {args.output}: {summary}; {left_out} fill and decap cells left out")


if __name__ == "__main__":
    main()
