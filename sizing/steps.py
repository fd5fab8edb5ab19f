#!/usr/bin/env python3
"""Sizing of the tabwakelna input stage."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

K_B = 1.380649e-23
T0 = 290.0
F0 = 2.44e9
W0 = 2 * math.pi * F0
Q_COIL = 15.0

# Budgets and fixed choices (architecture: power budget, bias plan)
I_CORE = 4.5e-3       # core current budget, A
I_REF = 100e-6        # reference current into the bias diode M3, A
WF = 2e-6             # finger width of M1, M2, M3 (mos_rf.sp's reference finger), m
NG_CELL = 9           # fingers of the unit cell of M1 and M2 (one instance: rgo = 40 ohm each)
W_REF = NG_CELL * WF  # width of mos_rf.sp's reference device (one unit cell), m
NF_KNEE_DB = 0.1      # step 1: lowest density whose NFmin is within this of the least NFmin
CDC = 2.5e-12         # DC block lgo-g (cap_cmim): small, since the wake precharge charges it
                      # from the reference (about 4 pF a leg in the wake charge budget); its -26 ohm is tuned out by Lg
CMIM_AREA = 1.5e-15   # cap_cmim, F/um^2 (kit, typical)
CMIM_PERIM = 40e-18   # cap_cmim, F/um

# The five source impedances of mos_rf.sp, in its order
ZS = np.array([(50, 0), (200, 0), (50, 300), (50, -300), (200, 600)], float)

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
OUT = ROOT / "build" / "sizing"

LIBS = (".lib cornerMOSlv.lib mos_tt\n"
        ".lib cornerCAP.lib cap_typ\n"
        ".lib cornerRES.lib res_typ\n"
        ".lib cornerDIO.lib dio_tt\n")


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck):
    """Run a sizing deck at the typical corner, 27 C; return its stdout."""
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (pathlib.Path(pdk_root) / "ihp-sg13g2").is_dir():
        fail("PDK_ROOT does not hold ihp-sg13g2")
    OUT.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (OUT / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"setcs sourcepath = ( $sourcepath {kit}/models )\n"
        + "".join(f"osdi {kit}/osdi/{o}.osdi\n" for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    text = (HERE / deck).read_text()
    title, body = text.split("\n", 1)
    run = OUT / deck
    run.write_text(title + "\n" + LIBS + body)
    proc = subprocess.run(["ngspice", "-b", run.name], cwd=OUT, capture_output=True, text=True, timeout=600)
    (OUT / (deck + ".log")).write_text(proc.stdout + proc.stderr)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines() if l.lower().startswith(("error", "fatal"))]
    if proc.returncode != 0 or bad:
        fail(f"ngspice failed on {deck}: {bad[:3]} (log in {OUT / (deck + '.log')})")
    return proc.stdout


# Noise algebra: the device's noise is a series voltage en and a shunt current in
# at its input. Referred to a source voltage behind a noiseless Zs = R + jX,
#     |v|^2 = Sv + Si |Zs|^2 + 2 Re(Zs C),  C = <en* in>,
# which is linear in (Sv, Si, Re C, Im C); five source impedances give it by least
# squares. With F = 1 + |v|^2 / (4 k T0 R):
#     Xopt = Im(C)/Si,  Ropt = sqrt((Sv - Im(C)^2/Si)/Si),  Fmin = 1 + (2 Si Ropt + 2 Re C)/(4 k T0).
# A noiseless shunt admittance jB ahead of the device (Cex) maps in -> in + jB en:
#     Si' = Si + B^2 Sv + 2 Re(jB C*),  C' = C + jB Sv,  Sv' = Sv,
# which leaves Fmin unchanged and lowers Ropt: that is the technique.
def noise_fit(vn):
    """Least-squares (Sv, Si, C) from input-referred noise voltages at ZS."""
    r, x = ZS[:, 0], ZS[:, 1]
    a = np.column_stack([np.ones(len(r)), r ** 2 + x ** 2, 2 * r, -2 * x])
    (sv, si, cre, cim), *_ = np.linalg.lstsq(a, np.asarray(vn) ** 2, rcond=None)
    resid = np.max(np.abs(a @ (sv, si, cre, cim) - np.asarray(vn) ** 2) / np.asarray(vn) ** 2)
    if resid > 1e-2:
        fail(f"noise fit residual {resid:.1e}: the two-port model does not hold")
    return sv, si, complex(cre, cim)


def noise_params(sv, si, c):
    """(Fmin, Ropt, Xopt, Rn) of a two-port with the noise (Sv, Si, C)."""
    xopt = c.imag / si
    ropt2 = (sv - c.imag ** 2 / si) / si
    ropt = math.sqrt(ropt2) if ropt2 > 0 else float("nan")
    fmin = 1 + (2 * si * ropt + 2 * c.real) / (4 * K_B * T0)
    return fmin, ropt, xopt, sv / (4 * K_B * T0)


def with_shunt(sv, si, c, b):
    """Noise of the device behind a noiseless shunt susceptance b ahead of it."""
    return sv, si + b * b * sv + 2 * (1j * b * c.conjugate()).real, c + 1j * b * sv


def db(f):
    return 10 * math.log10(f)


def cmim_side(c):
    """Side (um) of a square cap_cmim of capacitance c."""
    a, p = CMIM_AREA, 4 * CMIM_PERIM
    return (-p + math.sqrt(p * p + 4 * a * c)) / (2 * a)


def check_core(ncell, cex, cdc):
    """design/lna_core.spice must hold M1 as ncell unit cells and Cex, Cdc as sized here."""
    path = ROOT / "design" / "lna_core.spice"
    if not path.is_file():
        fail(f"{path} is missing")
    cells, caps = [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        par = dict(w.split("=", 1) for w in words if "=" in w)
        if words[0].upper().startswith("XM1"):
            cells.append(par)
        elif words[0].upper() in ("XCEX", "XCDC"):
            caps[words[0].upper()] = par
    si = lambda v: float(v.replace("u", "e-6").replace("p", "e-12"))
    good = [c for c in cells if int(c.get("ng", 0)) == NG_CELL and abs(si(c["w"]) - W_REF) < 1e-9
            and c.get("rfmode") == "1" and c.get("l") == "0.13u"]
    if len(cells) != ncell or len(good) != ncell:
        fail(f"lna_core's M1 has {len(cells)} instances ({len(good)} of 9 x 2 um, rfmode=1); sizing chose {ncell}")
    if set(caps) != {"XCEX", "XCDC"}:
        fail(f"lna_core.spice lacks XCex or XCdc (found {sorted(caps)})")
    for name, want in (("XCEX", cex), ("XCDC", cdc)):
        w, l = si(caps[name]["w"]) * 1e6, si(caps[name]["l"]) * 1e6
        have = CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)
        if abs(have - want) > 0.01 * want:
            fail(f"lna_core's {name[1:].capitalize()} is {have * 1e15:.0f} fF, sizing chose {want * 1e15:.0f} fF")


def main():
    """Run the four steps of power-constrained noise matching, printing every size and why.

    1. Sweep sg13_lv_nmos (rfmode=1, L = 0.13 um) in ngspice (mos_rf.sp) and fit the
       noise parameters at 2.44 GHz; pick the current density that minimises NFmin
       and fix the input width W1 from the core current budget.
    2. Add Cex (cap_cmim) from gate to source until Re{Zopt} = 50 ohm.
    3. Set Ls (coil, Q = 15, in series with the vssrf downbonds) so that Re{Zin} plus
       the gate coil's loss is 50 ohm.
    4. Set Lg to cancel the remaining reactance, Cdc's included.
    Steps 3 and 4 simulate the design's own blocks, awake, with the pads (zin.sp), after
    checking that lna_core holds M1 and Cex as steps 1 and 2 chose them.

    Writes build/sizing/sizes.txt.
    """
    lines = []

    def say(s=""):
        print(s)
        lines.append(s)

    # ---- Step 1: density and W1
    rows = []
    for line in run_ngspice("mos_rf.sp").splitlines():
        if line.startswith("ROW"):
            f = [float(v) for v in line.split()[1:]]
            if len(f) != 9:
                fail(f"unparsed line: {line}")
            rows.append(f)
    if len(rows) < 10:
        fail(f"mos_rf.sp gave {len(rows)} bias points")
    rows = np.array(rows)
    vg, idd, gm, h21 = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    dens = idd / (W_REF * 1e6)                      # A/um
    fits = [noise_fit(r[4:9]) for r in rows]
    par = np.array([noise_params(*f) for f in fits])
    nfmin = np.array([db(p) for p in par[:, 0]])
    say("Step 1: NFmin of sg13_lv_nmos (rfmode=1, L = 0.13 um, 2 um fingers) at 2.44 GHz, Vds = 0.55 V")
    say("  Vgs(V)  J(uA/um)  gm/ID(1/V)  fT(GHz)  NFmin(dB)  Rn*W(ohm*um)")
    for i in range(len(vg)):
        say(f"  {vg[i]:.4f}  {dens[i] * 1e6:8.2f}  {gm[i] / idd[i]:10.2f}  {h21[i] * F0 / 1e9:7.1f}  {nfmin[i]:9.3f}  {par[i, 3] * W_REF * 1e6:12.0f}")
    least = nfmin.min()
    i_knee = int(np.argmax(nfmin <= least + NF_KNEE_DB))
    j_knee = dens[i_knee]
    if i_knee > 0:   # interpolate the knee between grid points, on log density
        i0 = i_knee - 1
        t = (least + NF_KNEE_DB - nfmin[i0]) / (nfmin[i_knee] - nfmin[i0])
        j_knee = math.exp(math.log(dens[i0]) + t * (math.log(dens[i_knee]) - math.log(dens[i0])))
    say(f"  least NFmin {least:.3f} dB at {dens[np.argmin(nfmin)] * 1e6:.1f} uA/um; the curve is flat past its knee,")
    say("  while at a fixed current a higher density means a narrower M1, a larger Rn and a longer gate coil.")
    say(f"  Chosen: the lowest density with NFmin within {NF_KNEE_DB} dB of the least: J = {j_knee * 1e6:.1f} uA/um.")
    ratio = round(I_CORE / I_REF)
    # M1 = ratio x M3 in fingers, and a whole number of unit cells
    n3 = max(1, round(I_REF / (j_knee * WF * 1e6)))
    if (ratio * n3) % NG_CELL:
        fail(f"M1 = {ratio} x {n3} fingers is no whole number of {NG_CELL}-finger cells")
    ng1 = ratio * n3
    ncell = ng1 // NG_CELL
    w1 = ng1 * WF
    j1 = I_CORE / (w1 * 1e6)
    say(f"  W1 from the core budget {I_CORE * 1e3:.1f} mA: M3 (bias diode, {I_REF * 1e6:.0f} uA) = {n3} x {WF * 1e6:.0f} um fingers,")
    say(f"  M1 = {ratio} x M3 = {ng1} fingers of {WF * 1e6:.0f} um = {ncell} unit cells of {NG_CELL}: W1 = {w1 * 1e6:.0f} um,")
    say(f"  J = {j1 * 1e6:.2f} uA/um, mirror ratio N = {ratio}.")

    # interpolate the table at J1 (on log density)
    x = np.log(dens)
    at = lambda arr: float(np.interp(math.log(j1), x, arr))
    vgs1 = at(vg)
    gm1 = at(gm / idd) * I_CORE
    sv = at(np.array([f[0] for f in fits])) * (W_REF / w1)
    si = at(np.array([f[1] for f in fits])) * (w1 / W_REF)
    c = complex(at(np.array([f[2].real for f in fits])), at(np.array([f[2].imag for f in fits])))
    fmin0, ropt0, xopt0, rn0 = noise_params(sv, si, c)
    say(f"  M1 alone: Vgs = {vgs1:.3f} V, gm = {gm1 * 1e3:.1f} mS, NFmin = {db(fmin0):.2f} dB, Rn = {rn0:.1f} ohm,"
        f" Zopt = {ropt0:.1f} {xopt0:+.1f}j ohm")

    # ---- Step 2: Cex for Re{Zopt} = 50 ohm (bisection; Ropt falls as Cex grows)
    if ropt0 <= 50:
        fail(f"Re{{Zopt}} of M1 alone is {ropt0:.1f} ohm: no Cex can raise it; lower W1")
    lo, hi = 0.0, 5e-12
    for _ in range(80):
        mid = (lo + hi) / 2
        r = noise_params(*with_shunt(sv, si, c, W0 * mid))[1]
        lo, hi = (mid, hi) if r > 50 else (lo, mid)
    cex = (lo + hi) / 2
    fmin2, ropt2, xopt2, rn2 = noise_params(*with_shunt(sv, si, c, W0 * cex))
    side = cmim_side(cex)
    say()
    say("Step 2: Cex (cap_cmim, gate to source) until Re{Zopt} = 50 ohm")
    say(f"  Cex = {cex * 1e15:.0f} fF (a cap_cmim of {side:.2f} x {side:.2f} um); NFmin stays {db(fmin2):.2f} dB,"
        f" Zopt = {ropt2:.1f} {xopt2:+.1f}j ohm, Rn = {rn2:.1f} ohm")
    say(f"  The noise match wants a source reactance of {xopt2:+.0f} ohm: Lg + Ls = {xopt2 / W0 * 1e9:.2f} nH.")

    # ---- Steps 3 and 4: Ls and Lg from the simulated Zin of the design's core
    check_core(ncell, cex, CDC)
    zin = []
    id1 = None
    for line in run_ngspice("zin.sp").splitlines():
        if line.startswith("ZIN"):
            zin.append([float(v) for v in line.split()[1:4]])
        elif line.startswith("ID1"):
            id1 = float(line.split()[1])
    if len(zin) < 5 or id1 is None:
        fail("zin.sp gave no impedance table")
    zin = np.array(zin)
    ls_v, zr, zi = zin[:, 0], zin[:, 1], zin[:, 2]
    lg_of = -zi / W0                                # Lg that cancels Im{Zin}, Cdc's and the pad's included
    rtot = zr + W0 * lg_of / Q_COIL                 # Re{Zin} with the gate coil's loss
    if not (rtot.min() < 50 < rtot.max()):
        fail(f"Re{{Zin}} + R(Lg) spans {rtot.min():.1f}..{rtot.max():.1f} ohm: 50 ohm is out of the Ls sweep")
    ls = float(np.interp(50, rtot, ls_v))
    lg = float(np.interp(ls, ls_v, lg_of))
    zr_ls = float(np.interp(ls, ls_v, zr))
    say()
    say(f"Step 3: Ls coil (Q = {Q_COIL:.0f}) in series with the vssrf downbonds, for Re{{Zin}} = 50 ohm at lgo,")
    say("  the pad and the gate coil's series loss included")
    say(f"  lna_core's M1, biased by lna_bias, draws {id1 * 1e3:.2f} mA in zin.sp (budget {I_CORE * 1e3:.1f} mA)")
    say("  coil(nH)  Re{Zin}(ohm)  Im{Zin}(ohm)")
    for i in range(len(ls_v)):
        say(f"  {ls_v[i] * 1e9:5.2f}  {zr[i]:11.1f}  {zi[i]:11.1f}")
    say(f"  Ls coil = {ls * 1e9:.3f} nH: Re{{Zin}} = {zr_ls:.1f} ohm at lgo, + {W0 * lg / Q_COIL:.1f} ohm of Lg's loss")
    say()
    say(f"Step 4: Lg cancels Im{{Zin}} at lgo, with the pad and Cdc ({CDC * 1e12:.1f} pF: {-1 / (W0 * CDC):.1f} ohm)")
    say(f"  Lg = {lg * 1e9:.2f} nH (series loss {W0 * lg / Q_COIL:.1f} ohm)")
    say()
    say("Sizes for design/:")
    say(f"  M1, M2: each {ncell} instances of sg13_lv_nmos rfmode=1 l=0.13u w={W_REF * 1e6:.0f}u ng={NG_CELL}")
    say(f"  M3: sg13_lv_nmos l=0.13u w={n3 * WF * 1e6:.0f}u ng={n3} (mirror ratio {ratio})")
    say(f"  Cex: cap_cmim w=l={side:.2f}u ({cex * 1e15:.0f} fF)")
    say(f"  Cdc: {CDC * 1e12:.1f} pF (cap_cmim w=l={cmim_side(CDC):.2f}u);  Ls coil = {ls * 1e9:.2f} nH;  Lg = {lg * 1e9:.2f} nH")
    (OUT / "sizes.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
