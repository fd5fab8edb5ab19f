#!/usr/bin/env python3
"""Low-power split sweep: power at tt against S21, over M3L's fingers and MSKA's share."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SINK = 70                # sink fingers, 7 um each at L = 0.25 um
FOOTER_FINGER = 2.2      # footer finger width, um


def variant_netlists(design, diode, share):
    """Rewrite M3L with DIODE fingers and put SHARE of the sink's fingers on MFTA."""
    def edit(name, rules):
        path = os.path.join(design, name)
        with open(path) as handle:
            text = handle.read()
        for pattern, repl in rules:
            text, count = re.subn(pattern, repl, text, flags=re.M)
            if count != 1:
                sys.exit(f"error: {name}: {pattern!r} matched {count} times")
        with open(path, "w") as handle:
            handle.write(text)

    edit("lna_bias.spice", [(r"^(XM3L d3l vbd vsrc vss sg13_lv_nmos) w=\S+ l=0.13u ng=\d+",
                             rf"\1 w={2 * diode}u l=0.13u ng={diode}")])
    rest = SINK - share
    edit("lna_buf.spice", [
        (r"^(XMSKA sfo vbs ska vss sg13_lv_nmos) w=\S+ l=0.25u ng=\d+", rf"\1 w={7 * share}u l=0.25u ng={share}"),
        (r"^(XMSKB sfo vbs skb vss sg13_lv_nmos) w=\S+ l=0.25u ng=\d+", rf"\1 w={7 * rest}u l=0.25u ng={rest}"),
        (r"^(XMFTA ska on vss vss sg13_lv_nmos) w=\S+ l=0.13u ng=\d+",
         rf"\1 w={FOOTER_FINGER * share:g}u l=0.13u ng={share}"),
        (r"^(XMFTB skb hpon vss vss sg13_lv_nmos) w=\S+ l=0.13u ng=\d+",
         rf"\1 w={FOOTER_FINGER * rest:g}u l=0.13u ng={rest}"),
    ])


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def run_variant(diode, share, corners, keep):
    """{corner: {figure: value}} from the sp bench on a copy of the project."""
    work = tempfile.mkdtemp(prefix=f"lp_split_{diode}_{share}_", dir=keep)
    for entry in os.listdir(ROOT):
        if entry not in ("design", "build", ".git"):
            os.symlink(os.path.join(ROOT, entry), os.path.join(work, entry))
    shutil.copytree(os.path.join(ROOT, "design"), os.path.join(work, "design"))
    os.mkdir(os.path.join(work, "build"))
    for entry in os.listdir(os.path.join(ROOT, "build")):
        os.symlink(os.path.join(ROOT, "build", entry), os.path.join(work, "build", entry))
    variant_netlists(os.path.join(work, "design"), diode, share)
    out = os.path.join(work, "out")
    done = subprocess.run(["signoff", "sim", "signoff/tabwakelna.toml", "sp", "--corner", ",".join(corners),
                           "--samples", "0", "-j", "1", "--out", out],
                          cwd=work, capture_output=True, text=True, timeout=1800)
    result = {}
    for corner in corners:
        logs = [os.path.join(out, "spec", "sp", corner, name) for name in ("run.log", "post.log")]
        if not all(os.path.exists(log) for log in logs):
            sys.exit(f"error: M3L {diode}, MSKA {share}: no sp run at {corner}\n{done.stdout[-2000:]}")
        values = {}
        for log in logs:
            with open(log) as handle:
                values.update(figures(handle.read()))
        for name in ("lp_p_active_mw", "lp_i_core_ma", "lp_i_follower_ma", "lp_s21_db", "lp_s11_max_db",
                     "lp_s22_max_db"):
            if name not in values:
                sys.exit(f"error: M3L {diode}, MSKA {share}: {name} missing at {corner}")
        result[corner] = values
    return result


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--diodes", default="2,3,4", help="M3L fingers to try")
    ap.add_argument("--shares", default="15,20,25,30", help="MSKA fingers (of 70) to try")
    ap.add_argument("-j", type=int, default=4, help="variants at once, one core each")
    ap.add_argument("--keep", default=None, help="folder for the variants' copies (default a temporary one)")
    args = ap.parse_args()
    cases = [(int(d), int(s)) for d in args.diodes.split(",") for s in args.shares.split(",")]
    print(f"lp_split: {len(cases)} variants, sp at {', '.join(CORNERS)}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        runs = dict(zip(cases, pool.map(lambda c: run_variant(*c, CORNERS, args.keep), cases)))

    print("| M3L fingers | MSKA fingers | core, mA (tt) | follower, mA (tt) | P, mW (tt) | S21 at ss_hot, dB "
          "| least S21, dB (corner) | worst S11, dB | worst S22, dB |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (diode, share), run in runs.items():
        least = min(CORNERS, key=lambda c: run[c]["lp_s21_db"])
        print(f"| {diode} | {share} | {run['tt']['lp_i_core_ma']:.2f} | {run['tt']['lp_i_follower_ma']:.2f} "
              f"| {run['tt']['lp_p_active_mw']:.2f} | {run['ss_hot']['lp_s21_db']:.2f} "
              f"| {run[least]['lp_s21_db']:.2f} ({least}) "
              f"| {max(run[c]['lp_s11_max_db'] for c in CORNERS):.2f} "
              f"| {max(run[c]['lp_s22_max_db'] for c in CORNERS):.2f} |")


if __name__ == "__main__":
    main()
