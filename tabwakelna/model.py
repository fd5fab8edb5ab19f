"""Verilog-A model of tabwakelna: block runs, fit and comparison with the transistors."""
import concurrent.futures
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .common import ExtractError, format_figures, read_text
from .noise import nf_db
from .sparams import db20, interp_complex, load_s2p
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
F0 = 2.44e9
RS = 50.0
RS_HIGH = 100.0              # second source resistance of the noise fit
ZIN_TOL = 0.03               # |Zin fit - Zin| at F0, share of |Zin|
SLOPE_TOL = 0.5              # dB: IIP3 from the two two-tone levels must agree
CORE_LEVELS = "-40 -22 -19 -16 -13 -10 -7 -4 -1"          # dBm available
BUF_LEVELS = "0.01 0.3 0.45 0.6 0.75 0.9 1.1 1.3 1.6"     # V at the tank
MODEL_LEVELS = "-40 -30 -26 -23 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0"
TWO_TONE = (-40, -35)        # dBm available per tone, model
CORE_TWO_TONE = -35          # dBm available per tone, transistors
BUF_TWO_TONE = 0.1           # V per tone at the tank, transistors
TONES = (2.42e9, 2.46e9)     # about F0, 40 MHz apart
TWO_TONE_WINDOW = (5e-9, 55e-9)   # two beats after 5 ns to settle
FLOOR_MARGIN = 30.0          # dB, IM3 above the run's floor at F0
IM5_MARGIN = 20.0            # dB, IM3 above the fifth-order products
KNEE_TOL = 0.5               # dB, how far a stage's knee may lie below the law's softest
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
BAD_LOG = ("error", "fatal", "no such", "not available", "too small", "singular", "aborted")
TIME_LIMIT = 600             # s, a hung run fails


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Fits

def fit_series_rlc(f, z, f0=F0):
    """(R, L, C) of a series R-L-C fitted to Z(f): R from Re Z at F0, L and C from Im Z
    by least squares over the sweep. Fails when the fit misses Z(F0) by more than ZIN_TOL."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    _check_sweep(f, z, "Zin")
    w0, x = 2 * np.pi * f0, f / f0
    (xl, xc), *_ = np.linalg.lstsq(np.column_stack([x, -1.0 / x]), z.imag, rcond=None)
    l, inv_c = xl / w0, xc * w0
    r = float(interp_complex(f, z, f0).real)
    if r <= 0 or l <= 0 or inv_c <= 0:
        raise ExtractError(f"series R-L-C fit gives R = {r:.3g}, L = {l:.3g}, 1/C = {inv_c:.3g}: "
                           "not a series resonance")
    z0, zfit = interp_complex(f, z, f0), series_rlc(f0, r, l, 1.0 / inv_c)
    if abs(zfit - z0) > ZIN_TOL * abs(z0):
        raise ExtractError(f"series R-L-C misses Zin at {f0 / 1e9:g} GHz: {zfit:.4g} against {z0:.4g} ohm")
    return r, float(l), float(1.0 / inv_c)


def series_rlc(f, r, l, c):
    w = 2 * np.pi * np.asarray(f, float)
    return r + 1j * w * l + 1.0 / (1j * w * c)


def fit_parallel_rlc(f, z, f0=F0):
    """(R, L, C) of a parallel R-L-C fitted to Z(f) through Y = 1/Z: R from Re Y at F0,
    L and C from Im Y by least squares. Fails when the fit misses Z(F0) by more than ZIN_TOL."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    _check_sweep(f, z, "tank impedance")
    y = 1.0 / z
    w0, x = 2 * np.pi * f0, f / f0
    (bc, bl), *_ = np.linalg.lstsq(np.column_stack([x, -1.0 / x]), y.imag, rcond=None)
    c, inv_l = bc / w0, bl * w0
    g = float((1.0 / interp_complex(f, z, f0)).real)
    if g <= 0 or c <= 0 or inv_l <= 0:
        raise ExtractError(f"parallel R-L-C fit gives G = {g:.3g}, C = {c:.3g}, 1/L = {inv_l:.3g}: "
                           "not a parallel resonance")
    z0, zfit = interp_complex(f, z, f0), parallel_rlc(f0, 1.0 / g, 1.0 / inv_l, c)
    if abs(zfit - z0) > ZIN_TOL * abs(z0):
        raise ExtractError(f"parallel R-L-C misses the tank at {f0 / 1e9:g} GHz: {zfit:.4g} against {z0:.4g} ohm")
    return 1.0 / g, float(1.0 / inv_l), float(c)


def fit_series_rc(f, z, f0=F0):
    """(R, C) of a series R-C fitted to Z(f): R from Re Z at F0, C from Im Z by least squares."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    _check_sweep(f, z, "series R-C")
    w0, x = 2 * np.pi * f0, f / f0
    (xc,), *_ = np.linalg.lstsq((-1.0 / x)[:, None], z.imag, rcond=None)
    inv_c = xc * w0
    r = float(interp_complex(f, z, f0).real)
    if r <= 0 or inv_c <= 0:
        raise ExtractError(f"series R-C fit gives R = {r:.3g}, 1/C = {inv_c:.3g}")
    return r, float(1.0 / inv_c)


def parallel_rlc(f, r, l, c):
    w = 2 * np.pi * np.asarray(f, float)
    return 1.0 / (1.0 / r + 1j * w * c + 1.0 / (1j * w * l))


def _check_sweep(f, z, what):
    if f.size < 3 or f.shape != z.shape:
        raise ExtractError(f"{what}: need three or more points of one sweep")
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{what}: frequencies do not rise")
    if not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ExtractError(f"{what}: zero, nan or inf in the sweep")


def fit_noise(vn_low, vn_high, r_low=RS, r_high=RS_HIGH):
    """(en, in) of uncorrelated input sources from the input-referred noise voltage at two
    source resistances: vn^2 = en^2 + in^2 Rs^2. A negative in^2 (correlated noise that
    two uncorrelated sources cannot hold) keeps in = 0 and en from the first resistance."""
    if not (vn_low > 0 and vn_high > 0) or r_high <= r_low:
        raise ExtractError(f"noise fit needs positive noise at two rising source resistances "
                           f"({vn_low}, {vn_high} at {r_low}, {r_high} ohm)")
    in2 = (vn_high ** 2 - vn_low ** 2) / (r_high ** 2 - r_low ** 2)
    if in2 < 0:
        return float(vn_low), 0.0
    en2 = vn_low ** 2 - in2 * r_low ** 2
    if en2 < 0:
        return 0.0, float(vn_low / r_low)
    return float(math.sqrt(en2)), float(math.sqrt(in2))


# Compression

def law(x, beta=0.0):
    """Normalised stage law s(x) = atan(x + beta x^3): a cubic term under an arctangent
    limit. Its small-signal cubic is beta - 1/3, and it limits at pi/2."""
    x = np.asarray(x, float)
    return np.arctan(x + beta * x ** 3)


def law_gain(u, beta=0.0):
    """Fundamental of s(u sin t) over u: the describing function of the law."""
    theta = (np.arange(4096) + 0.5) * (2 * np.pi / 4096)
    u = np.atleast_1d(np.asarray(u, float))
    out = np.array([np.mean(law(x * np.sin(theta), beta) * np.sin(theta)) * 2 / x if x > 0 else 1.0
                    for x in u])
    return out if out.size > 1 else float(out[0])


def law_u1db(beta=0.0):
    """Normalised drive u at which the law's fundamental gain is 1 dB down."""
    lo, hi, target = 0.1, 3.0, 10 ** (-1 / 20)
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if law_gain(mid, beta) > target else (lo, mid)
    return 0.5 * (lo + hi)


def law_ip3_over_1db(beta):
    """Input IP3 over the 1 dB point of the law (dB of input amplitude). The law's
    small-signal cubic is (beta - 1/3) x^3, so its IP3 amplitude is 2 / sqrt(1 - 3 beta)."""
    return float(20 * np.log10(2 / math.sqrt(1 - 3 * beta) / law_u1db(beta)))


@functools.lru_cache(maxsize=1)
def law_softest():
    """Beta at which the law's IP3 lies least above its 1 dB point (about 0.06, 8.60 dB)."""
    lo, hi = 0.0, 0.2
    for _ in range(40):
        a, b = lo + (hi - lo) / 3, hi - (hi - lo) / 3
        lo, hi = (lo, b) if law_ip3_over_1db(a) < law_ip3_over_1db(b) else (a, hi)
    return 0.5 * (lo + hi)


def fit_law(ip3_over_1db_db):
    """(beta, u1) of the law whose IP3 lies IP3_OVER_1DB_DB above its 1 dB point. Beta
    runs from the softest knee (law_softest) towards 1/3, where no cubic is left; a stage
    with a softer knee than that fails."""
    r = float(ip3_over_1db_db)
    lo, hi = law_softest(), 1.0 / 3
    least = law_ip3_over_1db(lo)
    if not math.isfinite(r) or r <= least:
        raise ExtractError(f"IIP3 {r:.2f} dB above the 1 dB point: the law holds no less than "
                           f"{least:.2f} dB")
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if law_ip3_over_1db(mid) < r else (lo, mid)
    beta = 0.5 * (lo + hi)
    return beta, law_u1db(beta)


def stage_law(gain, x1, ip3_over_1db_db):
    """(limit, cubic) of y = (2 limit / pi) atan(pi (gain x + cubic x^3) / (2 limit)) whose
    1 dB input amplitude is X1 and whose IP3 lies IP3_OVER_1DB_DB above it. A stage whose
    knee is softer than the law's softest by up to KNEE_TOL dB gets the softest knee with
    its IP3 kept, so the law's 1 dB point lies that much below X1."""
    ratio = float(ip3_over_1db_db)
    least = law_ip3_over_1db(law_softest())
    if least - KNEE_TOL <= ratio <= least:
        x1, ratio = x1 * 10 ** ((ratio - least) / 20), least + 1e-9
    beta, u1 = fit_law(ratio)
    scale = gain * x1 / u1
    return math.pi / 2 * scale, beta * gain ** 3 / scale ** 2


def compression_point(x_db, y_db):
    """X (dB) where the gain Y - X has fallen 1 dB below its value at the first, lowest
    level; linear between the two levels around it. Fails when it never falls 1 dB."""
    x, y = np.asarray(x_db, float), np.asarray(y_db, float)
    if x.size < 2 or x.shape != y.shape or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise ExtractError("compression needs two or more rising levels with finite outputs")
    comp = (y[0] - x[0]) - (y - x)
    above = np.nonzero(comp >= 1.0)[0]
    if above.size == 0:
        raise ExtractError(f"the gain fell {comp.max():.2f} dB by the last level, not 1 dB")
    k = int(above[0])
    if k == 0:
        raise ExtractError("the first level is already compressed")
    return float(x[k - 1] + (x[k] - x[k - 1]) * (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1]))


def parse_levels(text, path, least=3):
    """Rows (level, source amplitude, tank, output) of the LEVEL lines of an ngspice log."""
    rows = []
    for line in text.splitlines():
        if line.startswith("LEVEL"):
            words = line.split()
            try:
                if len(words) != 5:
                    raise ValueError
                rows.append([float(w) for w in words[1:]])
            except ValueError:
                raise ExtractError(f"{path}: garbled line '{line.strip()}'") from None
    if len(rows) < least:
        raise ExtractError(f"{path}: {len(rows)} LEVEL lines, need {least} or more")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1] <= 0):
        raise ExtractError(f"{path}: nan, inf or a level without drive")
    return rows


def dbm_of_amplitude(a, r=RS):
    """Available power (dBm) of a source of open-circuit amplitude A behind R."""
    return 10 * np.log10(np.asarray(a, float) ** 2 / (8 * r) / 1e-3)


# Two-tone

def tone_amplitudes(t, v, freqs, window):
    """Amplitudes of V at FREQS over WINDOW (s) of a uniform grid; the window must hold
    whole cycles of every frequency."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    t0, t1 = window
    inside = (t >= t0 - 1e-15) & (t < t1 - 1e-15)
    ts, vs = t[inside], v[inside]
    if ts.size < 16 or ts[0] > t0 + 1e-15 or t[-1] < t1 - 1e-12:
        raise ExtractError(f"the run does not cover {t0 * 1e9:g} to {t1 * 1e9:g} ns")
    dt = np.diff(ts)
    if np.max(np.abs(dt - dt.mean())) > 1e-3 * dt.mean():
        raise ExtractError("time points are not on a uniform grid (linearize)")
    span = ts.size * dt.mean()
    out = []
    for f in freqs:
        cycles = f * (t1 - t0)
        if abs(cycles - round(cycles)) > 1e-6 or abs(span - (t1 - t0)) > 0.5 * dt.mean():
            raise ExtractError(f"{t1 - t0:g} s is not whole cycles of {f:g} Hz")
        out.append(2 * abs(np.mean(vs * np.exp(-2j * np.pi * f * ts))))
    return np.array(out)


def iip3_dbm(pin_dbm, fund, im3):
    """Input IP3 (dBm) from the available power a tone, the two fundamentals and the
    two third-order products: the weaker fundamental against the stronger product."""
    f, p = min(fund), max(im3)
    if not (f > 0 and p > 0):
        raise ExtractError("a fundamental or a third-order product is zero")
    return float(pin_dbm + 10 * np.log10(f / p))


def two_tone_products(t, v, window=TWO_TONE_WINDOW):
    """(weaker fundamental, stronger third-order product) of a two-tone run at TONES.
    Fails when the product is within FLOOR_MARGIN dB of the run's floor at F0, where no
    product of low order falls, or within IM5_MARGIN dB of the fifth-order products,
    where the level is too high to give a small-signal coefficient."""
    f1, f2 = TONES
    freqs = (f1, f2, 2 * f1 - f2, 2 * f2 - f1, 3 * f1 - 2 * f2, 3 * f2 - 2 * f1, F0)
    amp = tone_amplitudes(t, v, freqs, window)
    fund, im3, im5, floor = min(amp[:2]), max(amp[2:4]), max(amp[4:6]), amp[6]
    if not im3 > 0 or im3 < floor * 10 ** (FLOOR_MARGIN / 20):
        raise ExtractError(f"third-order product {im3:.3g} within {FLOOR_MARGIN:g} dB of the run's "
                           f"floor {floor:.3g}")
    if im3 < im5 * 10 ** (IM5_MARGIN / 20):
        raise ExtractError(f"third-order product {im3:.3g} within {IM5_MARGIN:g} dB of the fifth-order "
                           f"{im5:.3g}: the level is too high")
    return float(fund), float(im3)


def oip3_dbm(fund, im3, r=RS):
    """Output IP3 (dBm into R) from a fundamental and a third-order product amplitude."""
    return float(10 * np.log10(fund ** 2 / (2 * r) / 1e-3) + 10 * np.log10(fund / im3))


def iip3_of_files(paths_by_level):
    """IIP3 at the lowest two-tone level; the levels must agree within SLOPE_TOL dB."""
    results = []
    for level in sorted(paths_by_level):
        cols = read_wrdata(paths_by_level[level], ("time", "v(rfout)"))
        fund, im3 = two_tone_products(cols["time"], cols["v(rfout)"])
        results.append(iip3_dbm(level, [fund], [im3]))
    if len(results) < 2 or max(results) - min(results) > SLOPE_TOL:
        raise ExtractError(f"IIP3 from the two-tone levels {sorted(paths_by_level)}: {results} "
                           f"(they must agree within {SLOPE_TOL} dB: not a third-order slope)")
    return results[0]


# Model S21 by hand

def model_s21(p, f):
    """S21 of the model's small-signal equations between 50 ohm ports."""
    w = 2 * np.pi * np.asarray(f, float)
    zin = series_rlc(f, p["rin"], p["lin"], p["cin"])
    vc = 1.0 / (RS + zin) / (1j * w * p["cin"])
    vtank = -p["gm"] * parallel_rlc(f, p["rt"], p["lt"], p["ct"]) * vc
    zout = p["ro"] + p["rbt"] + 1.0 / (1j * w * p["cout"])
    return 2 * p["av"] * vtank * RS / (RS + zout)


# Runs

def check_log(text, path):
    bad = [l.strip() for l in text.splitlines() if any(b in l.lower() for b in BAD_LOG)]
    if bad:
        raise ExtractError(f"ngspice on {path}: {bad[:3]}")


def deck(name, run_dir, **subst):
    """Write model/NAME with its @KEY@ fields filled into RUN_DIR; return the path."""
    text = (MODEL / name).read_text()
    for key, value in subst.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ExtractError(f"model/{name}: unfilled {left}")
    path = run_dir / name
    path.write_text(text)
    return path


def run_ngspice(path):
    start = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                              text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"ngspice on {path.name}: no end after {TIME_LIMIT} s") from None
    log = proc.stdout + proc.stderr
    path.with_suffix(".log").write_text(log)
    if proc.returncode != 0:
        raise ExtractError(f"ngspice on {path.name} exit {proc.returncode} (log {path.with_suffix('.log')})")
    check_log(log, path.name)
    say(f"{path.name} done in {time.monotonic() - start:.0f} s")
    return log


def compile_model(run_dir):
    if shutil.which("openvaf") is None:
        raise ExtractError("openvaf is not on PATH")
    osdi = run_dir / "tabwakelna.osdi"
    proc = subprocess.run(["openvaf", str(MODEL / "tabwakelna.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=TIME_LIMIT)
    (run_dir / "openvaf.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not osdi.is_file():
        raise ExtractError(f"openvaf failed on model/tabwakelna.va (log {run_dir / 'openvaf.log'})")
    return osdi


def write_spiceinit(run_dir, osdi):
    pdk = os.environ.get("PDK_ROOT")
    kit = Path(pdk or "") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not pdk or not kit.is_dir():
        raise ExtractError("PDK_ROOT does not hold ihp-sg13g2")
    lines = ["* generated by python3 -m tabwakelna.model", "set num_threads=1", "set ng_nomodcheck",
             "set numdgt=10", f"setcs sourcepath = ( $sourcepath {kit}/models {ROOT} )"]
    lines += [f"osdi {kit}/osdi/{name}.osdi" for name in KIT_OSDI] + [f"osdi {osdi}"]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_params(path, corner, p):
    lines = [f"* tabwakelna model parameters at {corner}, generated by python3 -m tabwakelna.model",
             ".model tabwakelna_fit tabwakelna"]
    lines += [f"+ {key}={value:.9g}" for key, value in p.items()]
    path.write_text("\n".join(lines) + "\n")


def fit(run_dir):
    """Model parameters and the transistor figures from the block and whole-circuit runs."""
    src = read_wrdata(run_dir / "core_src.dat", ("frequency", "v(rfin)", "v(tank)", "v(rfout)"))
    f = src["frequency"]
    iin = (1.0 - src["v(rfin)"]) / RS
    zin = src["v(rfin)"] / iin
    transfer = src["v(tank)"] / iin
    tank = read_wrdata(run_dir / "core_tank.dat", ("frequency", "v(tank)"))
    if not np.array_equal(tank["frequency"], f):
        raise ExtractError("core_tank.dat and core_src.dat are not the same sweep")

    # Fit the input and the tank, then gm at F0
    rin, lin, cin = fit_series_rlc(f, zin)
    rt, lt, ct = fit_parallel_rlc(f, tank["v(tank)"])
    w0 = 2 * np.pi * F0
    gm = abs(interp_complex(f, transfer, F0)) * w0 * cin / abs(parallel_rlc(F0, rt, lt, ct))

    # Fit the follower: Rbt and Cout from the drop across them, then its own resistance
    gain = read_wrdata(run_dir / "buf_gain.dat", ("frequency", "v(rfout)", "v(xbuf.sfo)"))
    zout = read_wrdata(run_dir / "buf_zout.dat", ("frequency", "v(rfout)", "v(xbuf.sfo)"))
    fb = zout["frequency"]
    into = 1.0 - zout["v(rfout)"] / RS
    rbt, cout = fit_series_rc(fb, (zout["v(rfout)"] - zout["v(xbuf.sfo)"]) / into)
    z_follower = interp_complex(fb, zout["v(xbuf.sfo)"] / into, F0)
    ro = z_follower.real
    if ro <= 0:
        raise ExtractError(f"follower output resistance {ro:.3g} ohm is not positive")
    h0 = abs(interp_complex(gain["frequency"], gain["v(rfout)"], F0))
    av = h0 * abs(RS + ro + rbt + 1.0 / (1j * w0 * cout)) / RS

    # Fit the noise sources
    vn = [read_wrdata(run_dir / name, ("frequency", "inoise_spectrum"))["inoise_spectrum"][0]
          for name in ("core_noise50.dat", "core_noise100.dat")]
    en, inn = fit_noise(*vn)

    # Take each stage's 1 dB point and its IIP3 from the two tones
    core = parse_levels(read_text(run_dir / "core_tran.log"), "core_tran.log")
    p_tank = compression_point(core[:, 0], db20(core[:, 2]))
    buf = parse_levels(read_text(run_dir / "buf_tran.log"), "buf_tran.log")
    a_buf = 10 ** (compression_point(db20(buf[:, 1]), db20(buf[:, 3])) / 20)
    ip3 = transistor_ip3(run_dir)

    # Fit one law a stage, at the nc amplitude of the tank's 1 dB point and at the tank
    vs1 = 10 ** ((p_tank - core[0, 0]) / 20) * core[0, 1]
    vc1 = vs1 / abs(RS + series_rlc(F0, rin, lin, cin)) / (w0 * cin)
    imax, gm3 = stage_law(gm, vc1, ip3["iip3_core_tran_dbm"] - p_tank)
    vmax, av3 = stage_law(av, a_buf, db20(ip3["buf_aip3_v"] / a_buf))

    params = {"rin": rin, "lin": lin, "cin": cin, "en": en, "in": inn, "gm": gm, "gm3": gm3,
              "imax": imax, "rt": rt, "lt": lt, "ct": ct, "av": av, "av3": av3, "vmax": vmax,
              "ro": ro, "rbt": rbt, "cout": cout}
    if not all(math.isfinite(v) and v >= 0 for v in params.values()):
        raise ExtractError(f"fit gave a negative or non-finite parameter: {params}")

    # Take the transistors' figures. The input P1dB comes from core_tran's output: that deck
    # wires the four leaf cells as the top level does, with the buffer into 50 ohm, so it is
    # the whole chain. core_ac's source sweep gives the block chain's S21 as a cross-check.
    whole = read_wrdata(run_dir / "whole_ac.dat", ("frequency", "v(rfout)"))
    noise = read_wrdata(run_dir / "whole_noise.dat", ("frequency", "inoise_spectrum"))
    blocks_noise = read_wrdata(run_dir / "core_noise50.dat", ("frequency", "inoise_spectrum"))
    tran = {
        "s21_tran_db": float(db20(2 * interp_complex(whole["frequency"], whole["v(rfout)"], F0))),
        "s21_blocks_db": float(db20(2 * interp_complex(f, src["v(rfout)"], F0))),
        "nf_tran_db": nf_db(noise["frequency"], noise["inoise_spectrum"]),
        "nf_blocks_db": nf_db(blocks_noise["frequency"], blocks_noise["inoise_spectrum"]),
        "ip1db_tran_dbm": compression_point(core[:, 0], db20(core[:, 3])),
        "tank_p1db_dbm": p_tank,
        "buf_a1db_v": a_buf,
        **ip3,
    }
    return params, tran


def transistor_ip3(run_dir):
    """IIP3 of the core at the tank and of the whole chain (dBm available), and the
    buffer's input IP3 amplitude (V at the tank) and OIP3 (dBm into 50 ohm)."""
    core = read_wrdata(run_dir / "core_two.dat", ("time", "v(tank)", "v(rfout)"))
    buf = read_wrdata(run_dir / "buf_two.dat", ("time", "v(rfout)"))
    tank = two_tone_products(core["time"], core["v(tank)"])
    whole = two_tone_products(core["time"], core["v(rfout)"])
    fund, im3 = two_tone_products(buf["time"], buf["v(rfout)"])
    return {
        "iip3_tran_dbm": iip3_dbm(CORE_TWO_TONE, [whole[0]], [whole[1]]),
        "iip3_core_tran_dbm": iip3_dbm(CORE_TWO_TONE, [tank[0]], [tank[1]]),
        "oip3_buf_tran_dbm": oip3_dbm(fund, im3),
        "buf_aip3_v": float(BUF_TWO_TONE * math.sqrt(fund / im3)),
    }


def model_figures(run_dir, params):
    s2p = load_s2p(run_dir / "model.s2p")
    s21 = interp_complex(s2p[0], s2p[1][:, 1, 0], F0)
    by_hand = model_s21(params, F0)
    if abs(db20(s21) - db20(by_hand)) > 0.01:
        raise ExtractError(f"the compiled model's S21 {db20(s21):.3f} dB differs from its equations' "
                           f"{db20(by_hand):.3f} dB")
    noise = read_wrdata(run_dir / "model_noise.dat", ("frequency", "inoise_spectrum"))
    levels = parse_levels(read_text(run_dir / "model_tran.log"), "model_tran.log")
    two_tone = {p: run_dir / f"two_tone_{p}" for p in TWO_TONE}
    return {
        "s21_model_db": float(db20(s21)),
        "nf_model_db": nf_db(noise["frequency"], noise["inoise_spectrum"]),
        "ip1db_model_dbm": compression_point(levels[:, 0], db20(levels[:, 3])),
        "iip3_dbm": iip3_of_files(two_tone),
    }


def main():
    start = time.monotonic()
    try:
        env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise ExtractError(f"{', '.join(missing)} not set: run through signoff")
        if shutil.which("ngspice") is None:
            raise ExtractError("ngspice is not on PATH")
        run_dir = Path(env["SIGNOFF_DIR"]).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "?")

        # Compile the model and set up the run folder
        osdi = compile_model(run_dir)
        write_spiceinit(run_dir, osdi)
        say(f"compiled {osdi.name}; block and whole-circuit runs at {corner}")

        # Run the transistor decks, two at a time, the longest first
        common = {"HEADER": Path(env["SIGNOFF_HEADER"]).resolve(),
                  "NETLIST": Path(env["SIGNOFF_NETLIST"]).resolve(), "ROOT": ROOT}
        tones = {"F1": f"{TONES[0]:g}", "F2": f"{TONES[1]:g}", "TSTART": f"{TWO_TONE_WINDOW[0]:g}",
                 "TSTOP": f"{TWO_TONE_WINDOW[1]:g}"}
        decks = [deck("core_tran.sp", run_dir, LEVELS=CORE_LEVELS, **common),
                 deck("core_two.sp", run_dir, LEVEL=CORE_TWO_TONE, **tones, **common),
                 deck("buf_two.sp", run_dir, LEVEL=BUF_TWO_TONE, **tones, **common),
                 deck("buf_tran.sp", run_dir, LEVELS=BUF_LEVELS, **common),
                 deck("core_ac.sp", run_dir, **common), deck("buf_ac.sp", run_dir, **common),
                 deck("whole.sp", run_dir, **common)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for job in [pool.submit(run_ngspice, d) for d in decks]:
                job.result()

        # Fit, then run the model
        params, figs = fit(run_dir)
        write_params(run_dir / "tabwakelna_params.spice", corner, params)
        say("fitted: " + ", ".join(f"{k} {v:.4g}" for k, v in params.items()))
        paths = {"PARAMS": run_dir / "tabwakelna_params.spice"}
        for name, extra in (("model_sp.sp", {}), ("model_noise.sp", {}),
                            ("model_tran.sp", {"LEVELS": MODEL_LEVELS, **tones,
                                               "TWO_TONE": " ".join(map(str, TWO_TONE))})):
            run_ngspice(deck(name, run_dir, **paths, **extra))
        figs.update(model_figures(run_dir, params))
        figs["s21_err_db"] = abs(figs["s21_model_db"] - figs["s21_tran_db"])
        figs["nf_err_db"] = abs(figs["nf_model_db"] - figs["nf_tran_db"])
        figs["ip1db_err_db"] = abs(figs["ip1db_model_dbm"] - figs["ip1db_tran_dbm"])
        figs["iip3_err_db"] = abs(figs["iip3_dbm"] - figs["iip3_tran_dbm"])
        order = ["s21_err_db", "iip3_dbm", "s21_model_db", "s21_tran_db", "s21_blocks_db",
                 "nf_model_db", "nf_tran_db", "nf_blocks_db", "nf_err_db", "ip1db_model_dbm",
                 "ip1db_tran_dbm", "ip1db_err_db", "iip3_tran_dbm", "iip3_err_db", "tank_p1db_dbm",
                 "iip3_core_tran_dbm", "buf_a1db_v", "buf_aip3_v", "oip3_buf_tran_dbm"]
        text = format_figures({k: figs[k] for k in order})
    except ExtractError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    say(f"done in {time.monotonic() - start:.0f} s")
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
