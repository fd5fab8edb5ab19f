"""Gain-step settling extractor on synthetic runs with lg toggled while awake."""
import numpy as np
import pytest

import lgstepgen as g
from runners import run_cli
from tabwakelna import lgstep
from tabwakelna.common import ExtractError
from tabwakelna.wrdata import read_wrdata

CYCLE = 1 / g.F0
DB1 = 10 ** (1 / 20) - 1                        # 1 dB above a level, as a fraction of it


def extract(tmp_path, **kw):
    """Write the case as ngspice would, read it back, and run the extractor's function."""
    cols = read_wrdata(g.write(tmp_path / "lgstep.dat", g.waveforms(**kw), g.NAMES))
    return lgstep.analyse(*(cols[n] for n in g.NAMES))


def test_instant_step(tmp_path):
    figs = extract(tmp_path)
    # The output follows after DELAY, and the envelope's window (two cycles) straddles the
    # change: in band within about a cycle of it.
    assert figs["settle_down_ns"] * 1e-9 == pytest.approx(g.DELAY, abs=1.5 * CYCLE)
    assert figs["settle_up_ns"] * 1e-9 == pytest.approx(g.DELAY, abs=1.5 * CYCLE)
    assert figs["settle_ns"] == max(figs["settle_down_ns"], figs["settle_up_ns"])
    assert figs["step_db"] == pytest.approx(g.STEP_DB, abs=0.01)
    assert figs["final_diff_db"] < 0.01


@pytest.mark.parametrize("tau_down, tau_up", [(3e-9, 1e-9), (1e-9, 4e-9)])
def test_exponential_settling_either_way(tmp_path, tau_down, tau_up):
    figs = extract(tmp_path, down=g.exp_settle(tau_down), up=g.exp_settle(tau_up))
    ratio = 10 ** (g.STEP_DB / 20)
    # Down: A_LG + (A_HG - A_LG) e^(-x/tau) enters A_LG (1 + DB1) at tau ln((ratio - 1) / DB1).
    want_down = tau_down * np.log((ratio - 1) / DB1)
    # Up: A_HG - (A_HG - A_LG) e^(-x/tau) enters A_HG 10^(-1/20) at tau ln((1 - 1/ratio) / (1 - 10^(-1/20))).
    want_up = tau_up * np.log((1 - 1 / ratio) / (1 - 10 ** (-1 / 20)))
    assert figs["settle_down_ns"] * 1e-9 == pytest.approx(g.DELAY + want_down, abs=CYCLE)
    assert figs["settle_up_ns"] * 1e-9 == pytest.approx(g.DELAY + want_up, abs=CYCLE)
    assert figs["settle_ns"] == max(figs["settle_down_ns"], figs["settle_up_ns"])


def test_low_level_never_reached(tmp_path):
    # Low gain ends 2 dB above its held copy: outside +-1 dB in the late window.
    with pytest.raises(ExtractError, match="after the first edge.*never settles"):
        extract(tmp_path, lg_end=10 ** (2 / 20))


def test_small_offset_is_reported(tmp_path):
    figs = extract(tmp_path, lg_end=10 ** (0.5 / 20))
    assert figs["final_diff_db"] == pytest.approx(0.5, abs=0.01)


def test_held_copy_not_settled(tmp_path):
    # The high-gain copy still rises 0.3 dB over its last 20 ns
    ramp = lambda t: 10 ** (0.3 * np.clip((t - 140e-9) / 20e-9, 0, 1) / 20)
    with pytest.raises(ExtractError, match="high gain copy not settled"):
        extract(tmp_path, hg_ref=ramp)


def test_spur_fails(tmp_path):
    with pytest.raises(ExtractError, match="off-tone power"):
        extract(tmp_path, spur=(1.9e9, -15.0))


@pytest.mark.parametrize("edges, match", [((g.T_UP,), "1 rise"),
                                          ((g.T_UP, 70e-9, 80e-9), "2 rise")])
def test_edges_must_be_one_rise_then_one_fall(tmp_path, edges, match):
    with pytest.raises(ExtractError, match=match):
        extract(tmp_path, edges=edges)


def test_short_part_fails(tmp_path):
    with pytest.raises(ExtractError, match="shorter than the late window"):
        extract(tmp_path, edges=(g.T_UP, g.T_UP + 15e-9))


def test_cli_reads_the_file(tmp_path):
    g.write(tmp_path / "lgstep.dat", g.waveforms(down=g.exp_settle(2e-9)), g.NAMES)
    res = run_cli("lgstep", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert list(figs) == ["settle_down_ns", "settle_up_ns", "settle_ns", "step_db", "final_diff_db"]


def test_cli_missing_column_fails(tmp_path):
    cols = g.waveforms()
    g.write(tmp_path / "lgstep.dat", cols, g.NAMES[:-1])
    res = run_cli("lgstep", str(tmp_path / "lgstep.dat"))
    assert res.returncode == 1 and "error:" in res.stderr and not res.stdout
