"""The one-cell comparison's readers: Magic's capacitors and the model's Y parameters"""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("one_cell", ROOT / "layout" / "one_cell.py")
one_cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(one_cell)

FF = 1e-15
W = 2 * math.pi * one_cell.F0


def network(caps, gm=0.0):
    """Y of linear capacitors between g, d, s, b, with a transconductance from g to d."""
    y = {(j, k): 0j for j in "gdsb" for k in "gdsb"}
    for (a, b), c in caps.items():
        for j, k in ((a, b), (b, a)):
            y[j, k] -= 1j * W * c
            y[j, j] += 1j * W * c
    y["d", "g"] += gm
    y["d", "s"] -= gm
    return y


def lines(y):
    return "\n".join(f"Y {j} {k} {v.real:.9e} {v.imag:.9e}" for (j, k), v in y.items())


# Read a known netlist: strips of one terminal join, their own coupling drops out
def test_magic_known():
    caps, fingers = one_cell.read_magic(str(CASES / "one_cell_magic.spice"))
    assert fingers == 2
    want = {("g", "s"): 2.0, ("g", "d"): 0.25, ("d", "s"): 2.0, ("g", "b"): 3.0,
            ("s", "b"): 0.1, ("d", "b"): 0.04}
    assert caps.keys() == want.keys()
    for pair, value in want.items():
        assert caps[pair] == pytest.approx(value * FF, rel=1e-9)


# Refuse a stray net, a cut netlist and a missing file
@pytest.mark.parametrize("name", ["one_cell_magic_stray.spice", "one_cell_magic_cut.spice", "none.spice"])
def test_magic_refused(name):
    with pytest.raises(SystemExit):
        one_cell.read_magic(str(CASES / name))


# Recover each capacitor of a linear network from its Y parameters
def test_capacitances_known():
    want = {("g", "s"): 10 * FF, ("g", "d"): 3 * FF, ("g", "b"): 1 * FF,
            ("d", "s"): 2 * FF, ("s", "b"): 4 * FF, ("d", "b"): 5 * FF}
    caps = one_cell.capacitances(one_cell.read_y(lines(network(want, gm=3e-3))))
    for pair, value in want.items():
        assert caps[pair] == pytest.approx(value, rel=1e-6)
    assert caps["g", "all"] == pytest.approx(14 * FF, rel=1e-6)


# Take gate pairs from the gate's row, whichever row is larger
@pytest.mark.parametrize("gate_row, other_row", [(12, 6), (6, 12)])
def test_capacitances_gate_row(gate_row, other_row):
    y = network({("g", "s"): gate_row * FF})
    y["s", "g"] = -1j * W * other_row * FF
    caps = one_cell.capacitances(y)
    assert caps["g", "s"] == pytest.approx(gate_row * FF, rel=1e-6)


# Average the other pairs over both rows, in either order
@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_capacitances_symmetric(first, second):
    y = network({})
    y["d", "s"] = -1j * W * first * FF
    y["s", "d"] = -1j * W * second * FF
    assert one_cell.capacitances(y)["d", "s"] == pytest.approx(4 * FF, rel=1e-6)


# Refuse a missing entry and a garbled line
def test_y_refused():
    text = lines(network({("g", "s"): FF}))
    with pytest.raises(SystemExit):
        one_cell.read_y("\n".join(text.splitlines()[:-1]))
    with pytest.raises(SystemExit):
        one_cell.read_y(text + "\nY g x 1 2")
