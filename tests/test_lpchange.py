"""Power-mode extractor on synthetic runs: a wake into low power, then lp_req down and up."""
import pytest

import lpchangegen as g
from runners import run_cli
from tabwakelna import lpchange
from tabwakelna.common import ExtractError
from tabwakelna.wrdata import read_wrdata

CYCLE = 1 / g.F0


def extract(tmp_path, **kw):
    """Write the case as ngspice would, read it back, and run the extractor's function."""
    cols = read_wrdata(g.write(tmp_path / "lpchange.dat", g.waveforms(**kw), g.NAMES))
    return lpchange.analyse(*(cols[n] for n in g.NAMES))


def test_steps_from_the_clock_edge(tmp_path):
    figs = extract(tmp_path)
    # Each level arrives at once, so each time is the step's delay within about a cycle
    # (the envelope's window of two cycles straddles it).
    assert figs["wake_ns"] * 1e-9 == pytest.approx(g.WAKE, abs=1.5 * CYCLE)
    assert figs["settle_hp_ns"] * 1e-9 == pytest.approx(g.CHANGE, abs=1.5 * CYCLE)
    assert figs["settle_lp_ns"] * 1e-9 == pytest.approx(g.CHANGE, abs=1.5 * CYCLE)
    assert figs["settle_ns"] == max(figs["settle_hp_ns"], figs["settle_lp_ns"])
    assert figs["step_db"] == pytest.approx(-g.STEP_DB, abs=0.01)
    assert figs["sleep_db"] < -50


def test_a_request_between_edges_counts_from_its_clock_edge(tmp_path):
    # lp_req falls 10 ns after the edge: the time still counts from that edge
    figs = extract(tmp_path, t_down=g.T_DOWN + 8e-9)
    assert figs["settle_hp_ns"] * 1e-9 == pytest.approx(g.CHANGE + 8e-9, abs=1.5 * CYCLE)


def test_low_power_never_reached_again(tmp_path):
    with pytest.raises(ExtractError, match="after the second edge.*never settles"):
        extract(tmp_path, lp_end=10 ** (2 / 20))


def test_two_wakes_are_refused(tmp_path):
    with pytest.raises(ExtractError, match="en rises 2 time"):
        extract(tmp_path, en_twice=True)


def test_cli(tmp_path):
    g.write(tmp_path / "lpchange.dat", g.waveforms(), g.NAMES)
    res = run_cli("lpchange", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    assert "settle_ns = " in res.stdout and "wake_ns = " in res.stdout
