"""The extracted core regrouped into its drawn cells: RF fingers, plain MOS fingers, strays."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """.subckt lna_core a g b vss
XM1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XMN b sw vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends lna_core
"""

EXTRACTED = """.subckt lna_core a g b vss sw
X1 a g b vss sg13_lv_nmos w=2u l=0.13u as=1p ad=1p ps=1u pd=1u rfmode=1
X2 b g a vss sg13_lv_nmos w=2u l=0.13u as=1p ad=1p ps=1u pd=1u rfmode=1
X3 b sw vss vss sg13_lv_nmos w=5u l=0.13u as=1p ad=1p ps=1u pd=1u
X4 vss sw b vss sg13_lv_nmos w=5u l=0.13u as=1p ad=1p ps=1u pd=1u
{stray}C1 a vss 1f
.ends lna_core
"""


def run(tmp_path, stray=""):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    (tmp_path / "e.spice").write_text(EXTRACTED.format(stray=stray))
    return subprocess.run([sys.executable, str(ROOT / "layout" / "cells_netlist.py"),
                           "--schematic", str(tmp_path / "s.spice"),
                           "--extracted", str(tmp_path / "e.spice"),
                           "--out", str(tmp_path / "out.spice")],
                          capture_output=True, text=True, cwd=tmp_path)


def test_rf_cell_regrouped_and_plain_fingers_kept(tmp_path):
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    rf = [ln for ln in lines if ln.startswith("XM1 ")]
    assert len(rf) == 1 and "w=4u" in rf[0] and "ng=2" in rf[0] and "rfmode=1" in rf[0]
    assert sum(ln.startswith(("X3 ", "X4 ")) for ln in lines) == 2     # as Magic wrote them
    assert any(ln.startswith("C1 ") for ln in lines)


def test_stray_mos_fails(tmp_path):
    res = run(tmp_path, stray="X5 a b vss vss sg13_lv_nmos w=1u l=0.13u\n")
    assert res.returncode == 1
    assert "neither an RF finger, a plain device's finger nor a dummy" in res.stderr
