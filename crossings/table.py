"""Crossings table: doc/crossings.md from the runs of `make crossings`."""
import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

TITLE = "# Crossings"


def load(path, seen=()):
    """The configuration at PATH with its includes: (corners, specs, cells) in file order."""
    path = Path(path)
    if path in seen:
        raise SystemExit(f"error: {path} includes itself")
    with open(path, "rb") as fh:
        conf = tomllib.load(fh)
    corners, specs, cells = [], [], []
    if "include" in conf:
        inner = load(conf["include"], seen + (path,))
        corners += inner[0]
        specs += inner[1]
        cells += inner[2]
    corners += conf.get("corner", [])
    specs += conf.get("spec", [])
    cells += conf.get("cell", [])
    return corners, specs, cells


def netlist_words(cells):
    """What each block is simulated as, from the configuration's [[cell]] entries."""
    words = []
    for cell in cells:
        if cell.get("extracted") or cell.get("parasitics"):
            words.append(f"`{cell['name']}` is its extracted layout")
        elif cell.get("netlist"):
            words.append(f"`{cell['name']}` is `{cell['netlist']}`")
    return words


def read_table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its header."""
    lines = [l.strip() for l in path.read_text().splitlines() if l.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    cells = lambda line: [c.strip() for c in line.strip("|").split("|")]
    head = cells(lines[0])
    for need in ("Row", "Limit", "Worst", "Status"):
        if need not in head:
            raise ValueError(f"{path}: no column {need}")
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(head):
            raise ValueError(f"{path}: unreadable line: {line}")
        rows.append(dict(zip(head, values)))
    return rows


def verdict(status):
    """The status word(s) before 'on the ...', and the netlist named after it."""
    word, _, netlist = status.partition(" on the ")
    return word, netlist.split(" (")[0]


def git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 crossings/table.py", description=__doc__)
    ap.add_argument("--config", default="crossings/tabwakelna.toml")
    ap.add_argument("--runs", default="build/crossings", help="folder of one run folder a corner")
    ap.add_argument("--benches", required=True, help="benches run at each corner, space-separated")
    ap.add_argument("--command", default="make crossings", help="the command that made the runs")
    ap.add_argument("--out", default="doc/crossings.md")
    ap.add_argument("corners", nargs="+")
    args = ap.parse_args(argv)
    args.command = " ".join(args.command.split())
    benches = args.benches.split()

    # Read the corners and rows of the configuration
    corners, specs, cell_entries = load(args.config)
    known = {c["name"]: c for c in corners}
    for name in args.corners:
        if name not in known:
            raise SystemExit(f"error: corner {name} is not in {args.config}")
    # Mismatch rows are left out: the runs take no samples
    specs = [s for s in specs if s["figure"].split(".")[0] in benches and not s.get("samples")]
    print(f"crossings: {len(specs)} rows of {', '.join(benches)} at {len(args.corners)} corners")

    # Read each corner's table as signoff wrote and judged it
    cells, failures, misses, records, netlists = {}, [], [], [], set()
    by_about = {s.get("about", s["name"]): s for s in specs}
    for corner in args.corners:
        table = Path(args.runs) / corner / "spec" / "table.md"
        try:
            rows = read_table(table)
        except (OSError, ValueError) as err:
            print(f"crossings: {corner}: {err}")
            failures.append(f"`{corner}`: no table from signoff ({err}); see {args.runs}/{corner}.log")
            continue
        print(f"crossings: {corner}: {len(rows)} rows from {table}")
        for row in rows:
            spec = by_about.get(row["Row"])
            if spec is None:
                continue
            word, netlist = verdict(row["Status"])
            if netlist:
                netlists.add(netlist)
            cells[spec["name"], corner] = (row["Worst"], word, row["Limit"])
            if word == "met" or spec.get("stretch"):
                continue
            if "corners" in spec and word == "missed":
                records.append((spec, corner, row))
            else:
                misses.append((spec, corner, row))

    # Mark rows that a corner did not print
    for spec in specs:
        for corner in args.corners:
            if (spec["name"], corner) not in cells and not any(f.startswith(f"`{corner}`") for f in failures):
                failures.append(f"`{spec['name']}` at `{corner}`: not in the corner's table")

    # Write the document
    out = [TITLE, ""]
    out.append(f"This file is generated by `crossings/table.py` from the runs of `{args.command}`. "
               "Edit the configuration or the script, not this file.")
    out.append("")
    out.append("The locked corners pair slow transistors with the worst-case passives at low supply, "
               "and fast transistors with the best-case passives at high supply. The corners below "
               "cross those ranges. Slow and cold is the locked corner `ss_cold`, which every "
               "sign-off run covers, so it is not repeated here.")
    out.append("")
    out.append("| corner | process | supply (V) | temperature (C) | resistors | capacitors |")
    out.append("|---|---|---|---|---|---|")
    for name in args.corners:
        c = known[name]
        out.append(f"| `{name}` | {c['process']} | {c['vdd']:g} | {c['temp']:g} | "
                   f"{c.get('res', 'typ')} | {c.get('cap', 'typ')} |")
    out.append("")
    out.append(f"Each corner runs the benches {', '.join(benches)} once, without mismatch samples, "
               f"through `signoff sim {args.config}`, which judges each row against its locked "
               "limit. The mismatch rows are left out. A row that the limits state at fewer "
               "corners (see the column \"locked at\") is judged here too, as a record, and "
               "stretch rows gate nothing.")
    out.append("")

    out.append("## Results")
    out.append("")
    out.append("| row | limit | locked at | " + " | ".join(f"`{c}`" for c in args.corners) + " |")
    out.append("|---|---|---|" + "---|" * len(args.corners))
    for spec in specs:
        unit = f" ({spec['unit']})" if spec.get("unit") else ""
        stretch = " (stretch)" if spec.get("stretch") else ""
        limit = next((cells[spec["name"], c][2] for c in args.corners if (spec["name"], c) in cells), "")
        where = ", ".join(spec["corners"]) if "corners" in spec else "every corner"
        row = [f"`{spec['name']}`{unit}{stretch}", limit, where]
        for corner in args.corners:
            figure, word, _ = cells.get((spec["name"], corner), ("", "no run", ""))
            row.append(f"{figure} {word}".strip())
        out.append("| " + " | ".join(row) + " |")
    out.append("")
    if netlists:
        text = f"signoff labels the figures \"on the {' and the '.join(sorted(netlists))}\""
        words = netlist_words(cell_entries)
        if words:
            text += f": {'; '.join(words)}; the other blocks are their schematics"
        out.append(text + ".")
        out.append("")

    out.append("## Misses")
    out.append("")
    def line(spec, corner, row):
        figure = f"{row['Worst']} {spec.get('unit', '')}".strip() if row["Worst"] else "no figure"
        return f"- `{spec['name']}` at `{corner}`: {figure} ({row['Limit']}), {row['Status']}."

    if not misses and not failures:
        out.append("No row is missed at any crossing, and every bench ran.")
    out += [line(*miss) for miss in misses]
    out += [f"- {failure}." for failure in failures]
    out.append("")
    if records:
        out.append("Missed outside the corners where the limits state the row (a record, not a miss):")
        out.append("")
        out += [line(*record) for record in records]
        out.append("")

    out.append("## Runs")
    out.append("")
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "design", "benches", "signoff", "crossings")
    state = " with uncommitted changes in design/, benches/, signoff/ or crossings/" if dirty else ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out.append(f"Made by `{args.command}` on commit {commit or 'unknown'}{state}; the table "
               f"was written at {stamp}. Each corner's logs and decks are in "
               f"`{args.runs}/CORNER/spec/`.")
    out.append("")

    Path(args.out).write_text("\n".join(out))
    print(f"crossings: wrote {args.out}: {len(misses)} misses, {len(failures)} runs or rows missing")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
