"""Noise contributors at 2.44 GHz from ngspice's per-device output noise."""
import os
import re

from .common import ExtractError, file_body, read_text, run

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")   # names may hold spaces ("nr1_body 1/f noise")

# Group of a device, by its instance path inside the IP (first match wins);
# the core's M1, M2 and Rt come from their nets first.
CORE = "xdut.xcore."
GROUPS = (
    ("lg", r"^xdut\.xlg(\.|$)"),
    ("ls", r"^xdut\.xls(\.|$)"),
    ("lt", r"^xdut\.xlt(\.|$)"),
    ("rb", r"^xdut\.xbias\.xrb"),
    ("bias", r"^xdut\.xbias\."),
    ("buf", r"^xdut\.xbuf\."),
    ("pdwake", r"^xdut\.xpd\."),
    ("other", r""),
)
ROLES = ("m1", "m2", "rt")
RESISTORS = ("rppd", "rsil")


def core_roles(netlist):
    """{instance name (lower case): 'm1' | 'm2' | 'rt'} of lna_core's devices in NETLIST text."""
    roles, resistors, ports, inside = {}, {}, set(), False
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
            if inside:
                ports = set(words[2:])
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] in ("g", "vcas"):
            roles[words[0]] = "m1" if words[2] == "g" else "m2"
        elif len(words) > 4 and words[4] in RESISTORS:
            resistors[words[0]] = {words[1], words[2]}

    # Rt: resistors in series from tank to vdd, each inner net (not a port) on two of them
    for first, nets in resistors.items():
        if "tank" not in nets:
            continue
        chain, name, net = [], first, "tank"
        while name is not None:
            chain.append(name)
            net = next(iter(resistors[name] - {net}), net)
            if net == "vdd" or net in ports:
                break
            along = [other for other, pair in resistors.items() if net in pair and other not in chain]
            touching = [other for other, pair in resistors.items() if net in pair]
            name = along[0] if len(along) == 1 and len(touching) == 2 else None
        if net == "vdd":
            roles.update((member, "rt") for member in chain)
    found = set(roles.values())
    if found != set(ROLES):
        raise ExtractError(f"the netlist's lna_core has no {', '.join(sorted(set(ROLES) - found))}")
    return roles


def parse(text):
    """{name: value} of every `name = value` line; any other line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line)
        if not m:
            raise ExtractError(f"line {number} is not 'name = value': {line.strip()[:60]}")
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ExtractError(f"line {number}: {m.group(2)!r} is not a number") from None
    return values


def instance(name):
    """'onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos' -> 'xdut.xcore.xm1a'; 'onoise_rb' -> 'rb'."""
    body = name[len("onoise_"):]
    parts = body.split(".")
    if len(parts) == 1:
        return body
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[1]


def group_of(where, roles):
    """The group of the device at instance path WHERE."""
    if where.startswith(CORE):
        role = roles.get(where[len(CORE):].split(".")[0])
        if role:
            return role
    return next(g for g, pattern in GROUPS if re.search(pattern, where))


def shares(values, roles):
    """Percent of the summed device noise power, by group, and M1's gate-resistance share."""
    if "onoise_spectrum" not in values:
        raise ExtractError("no onoise_spectrum: not a noise plot")
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = [n for n in names if not any(n.startswith(o + "_") for o in names if o != n)]
    if not devices:
        raise ExtractError("no per-device noise: run .noise with a summary point (ptsprsum = 1)")
    power = {n: values[n] ** 2 for n in devices}
    total = sum(power.values())
    if not total > 0:
        raise ExtractError("the devices' noise adds up to zero")
    figs = {f"noise_{g}_pct": 0.0 for g in ROLES + tuple(g for g, _ in GROUPS)}
    for n, p in power.items():
        figs[f"noise_{group_of(instance(n), roles)}_pct"] += 100.0 * p / total
    rgate = [n for n in names if n.endswith("_rgate") and group_of(instance(n), roles) == "m1"]
    if not rgate:
        raise ExtractError("no gate-resistance noise of M1 (rfmode=1 gives it)")
    figs["m1_rgate_pct"] = 100.0 * sum(values[n] ** 2 for n in rgate) / total
    return figs


def figures(path):
    """Shares from the print-out at PATH and the netlist cells.spice in the same folder.

    The noise bench runs `.noise ... lin 1 2.44g 2.44g 1` (a summary point, so that
    ngspice keeps each device's output noise) and then `print all > noise_parts.txt`
    in the noise plot: one `name = value` line a vector, for example

        onoise_spectrum = 2.1452883221e-09
        onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos = 2.8510441489e-10
        onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos_rgate = 1.4552909874e-10
        onoise_rb = 9.6319e-10

    A device's own line is its output noise (V/sqrt(Hz)); lines that extend a
    device's name by `_PART` are its parts (channel, gate resistance, ...). Each
    group's share is its noise power over the sum of all devices' noise power, in
    percent (ngspice's total also holds the correlation of a device's own channel
    and gate noise, so the shares are of the uncorrelated sum, and say so).
    Prints noise_<group>_pct for every group below and m1_rgate_pct, the share of
    M1's gate resistance.

    The core's devices are told apart by their nets in the run's netlist
    (cells.spice beside the print-out), since an extracted core numbers its
    fingers X0, X1, ...: a MOS with its gate on `g` is M1, on `vcas` M2, and Rt is
    the rppd or rsil resistors in series from `tank` to `vdd`, each inner net (rtm, rx,
    whatever the extraction calls them) on no other resistor and on no port.
    """
    netlist = os.path.join(os.path.dirname(os.path.abspath(path)), "cells.spice")
    return shares(parse(read_text(path)), core_roles(read_text(netlist)))


def main(argv=None):
    return run(file_body("noise_parts", __doc__, "noise_parts.txt", "print-all file", figures), argv)


if __name__ == "__main__":
    raise SystemExit(main())
