"""LU.b and wide-line spacing on small drawn cases, and the script's refusals"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import rulecases
from rulecases import ACTIV, METAL1, METAL2, TIE

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(*args):
    res = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                         capture_output=True, text=True, timeout=120)
    print(res.stdout, res.stderr)
    return res


def figures(res):
    assert res.returncode == 0, res.stderr
    return {name: int(value) for name, value in FIGURE.findall(res.stdout)}


def places(res, rule):
    """(x, y, value) of each violation line of RULE."""
    pattern = rf"^  {re.escape(rule)}  x (\S+)  y (\S+)  (?:space )?(\S+)"
    return [tuple(float(v) if v != "no" else None for v in m)
            for m in re.findall(pattern, res.stdout, re.M)]


# Check every case alone
@pytest.mark.parametrize("name", [*rulecases.LU, *rulecases.WIDE])
def test_case(tmp_path, name):
    shapes, counts = {**rulecases.LU, **rulecases.WIDE}[name]
    gds = rulecases.write(tmp_path / "case.gds", [*TIE, *shapes])
    assert figures(run(gds)) == rulecases.expected(counts)


def test_all_cases_together(tmp_path):
    shapes, total = rulecases.combined()
    gds = rulecases.write(tmp_path / "all.gds", shapes)
    found = figures(run(gds))
    assert found == total
    assert found["lub_violations"] == 7 and found["wide_space_violations"] == 10


# Check the places and values printed
def test_far_end_of_strip(tmp_path):
    shapes, _ = rulecases.LU["n+ strip reaching 41 um"]
    res = run(rulecases.write(tmp_path / "strip.gds", [*TIE, *shapes]))
    [(x, y, distance)] = places(res, "LU.b")
    assert x == pytest.approx(43.0, abs=1e-3)
    assert 0.5 <= y <= 1.5
    assert distance == pytest.approx(41.0, abs=1e-3)


def test_diagonal_distance(tmp_path):
    shapes, _ = rulecases.LU["n+ reaching 21 um on a diagonal"]
    res = run(rulecases.write(tmp_path / "diagonal.gds", [*TIE, *shapes]))
    [(x, y, distance)] = places(res, "LU.b")
    assert (x, y) == pytest.approx((16.849, 16.849), abs=1e-3)
    assert distance == pytest.approx(21.0, abs=2e-3)


def test_no_tie(tmp_path):
    shapes, _ = rulecases.LU["only tie in an n-well"]
    res = run(rulecases.write(tmp_path / "notie.gds", [*TIE, *shapes]))
    assert re.search(r"^  LU\.b  x \S+  y \S+  no tie$", res.stdout, re.M)


def test_metal1_gap_place(tmp_path):
    shapes, _ = rulecases.WIDE["metal1 0.4 wide at 0.20"]
    res = run(rulecases.write(tmp_path / "m1.gds", [*TIE, *shapes]))
    assert places(res, "M1.e") == [pytest.approx((10.5, 2.5, 0.2), abs=1e-3)]
    assert "over 5.000 um" in res.stdout


def test_run_length(tmp_path):
    shapes, _ = rulecases.WIDE["metal1 run of 1.2 at 0.20"]
    res = run(rulecases.write(tmp_path / "run.gds", [*TIE, *shapes]))
    assert places(res, "M1.e") == [pytest.approx((10.5, 4.4, 0.2), abs=1e-3)]
    assert "over 1.200 um" in res.stdout


def test_topmetal2_gap_place(tmp_path):
    shapes, _ = rulecases.WIDE["topmetal2 6 wide over 60 at 4"]
    res = run(rulecases.write(tmp_path / "tm2.gds", [*TIE, *shapes]))
    assert places(res, "TM2.bR") == [pytest.approx((18.0, 30.0, 4.0), abs=1e-3)]


def test_wide_rule_named(tmp_path):
    shapes, _ = rulecases.WIDE["metal1 12 wide over 12 at 0.5"]
    res = run(rulecases.write(tmp_path / "m1f.gds", [*TIE, *shapes]))
    assert len(places(res, "M1.f")) == 1 and places(res, "M1.e") == []


def test_cell_option(tmp_path):
    shapes, _ = rulecases.WIDE["metal2 0.4 wide at 0.23"]
    gds = rulecases.write(tmp_path / "named.gds", [*TIE, *shapes], top="lna_core")
    assert figures(run(gds, "--cell", "lna_core"))["wide_space_metal2"] == 1


@pytest.mark.parametrize("name", ["n+ reaching 20.1 um", "metal1 0.4 wide at 0.20", "metal1 run of 1.0 at 0.20",
                                  "metal2 0.4 wide at 0.24", "topmetal2 6 wide over 60 at 4"])
def test_five_nm_grid(tmp_path, name):
    shapes, counts = {**rulecases.LU, **rulecases.WIDE}[name]
    gds = rulecases.write(tmp_path / "grid.gds", [*TIE, *shapes], dbu=0.005)
    assert figures(run(gds)) == rulecases.expected(counts)


# Match the layout to its netlist
NETLIST = """* core
.subckt lna_core lgo g src
+ tank vss params: w=1u
r1 lgo g 1k
.ends
"""


def test_netlist_ports_labelled(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    gds = rulecases.write(tmp_path / "core.gds", TIE, top="lna_core", labels=["lgo", "G", "src", "tank", "vss"])
    res = run(gds, "--netlist", tmp_path / "core.spice")
    assert figures(res)["lub_violations"] == 0
    assert "all labelled (lgo g src tank vss)" in res.stdout


# Refuse what cannot be measured
def refused(res):
    assert res.returncode != 0
    assert FIGURE.search(res.stdout) is None
    return res.stderr


def good(tmp_path):
    shapes, _ = rulecases.WIDE["metal2 0.4 wide at 0.23"]
    return rulecases.write(tmp_path / "good.gds", [*TIE, *shapes])


def test_missing_file(tmp_path):
    assert "cannot read" in refused(run(tmp_path / "absent.gds"))


def test_empty_file(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    refused(run(tmp_path / "empty.gds"))


def test_text_file(tmp_path):
    (tmp_path / "text.gds").write_text("* not a layout\n.end\n")
    refused(run(tmp_path / "text.gds"))


def test_truncated_file(tmp_path):
    data = good(tmp_path).read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2])
    refused(run(tmp_path / "cut.gds"))


def test_garbled_file(tmp_path):
    data = bytearray(good(tmp_path).read_bytes())
    data[len(data) // 2:len(data) // 2 + 16] = b"\xff" * 16
    (tmp_path / "garbled.gds").write_bytes(bytes(data))
    refused(run(tmp_path / "garbled.gds"))


def test_two_top_cells(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(good(tmp_path)))
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    assert "one top cell" in refused(run(tmp_path / "two.gds"))


def test_unknown_cell(tmp_path):
    refused(run(good(tmp_path), "--cell", "nocell"))


def test_no_activ(tmp_path):
    gds = rulecases.write(tmp_path / "metal.gds", [(METAL1, (0, 0, 2, 2)), (METAL2, (0, 0, 2, 2))])
    assert "no Activ" in refused(run(gds))


def test_no_metal1(tmp_path):
    gds = rulecases.write(tmp_path / "activ.gds", [(ACTIV, (0, 0, 2, 2))])
    assert "no Metal1" in refused(run(gds))


def test_netlist_port_unlabelled(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    gds = rulecases.write(tmp_path / "core.gds", TIE, top="lna_core", labels=["lgo", "g", "src", "vss"])
    assert "no label for port tank" in refused(run(gds, "--netlist", tmp_path / "core.spice"))


def test_netlist_of_other_cell(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST.replace("lna_core", "lna_buf"))
    gds = rulecases.write(tmp_path / "core.gds", TIE, top="lna_core", labels=["lgo", "g", "src", "tank", "vss"])
    assert "no subcircuit lna_core" in refused(run(gds, "--netlist", tmp_path / "core.spice"))


def test_netlist_missing(tmp_path):
    assert "cannot read" in refused(run(good(tmp_path), "--netlist", tmp_path / "absent.spice"))


def test_other_layer_map(tmp_path):
    shapes = [((layer, datatype + 1), box) for (layer, datatype), box in [*TIE, (METAL1, (10, 0, 10.4, 5))]]
    refused(run(rulecases.write(tmp_path / "shifted.gds", shapes)))
