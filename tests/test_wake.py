"""Wake-up extractor on synthetic sleep-wake-sleep-wake runs."""
import numpy as np
import pytest

import wakegen as g
from runners import run_cli, run_deck
from tabwakelna import wake
from tabwakelna.common import ExtractError
from tabwakelna.wrdata import read_wrdata

CYCLE = 1 / g.F0                               # one carrier cycle, 0.41 ns
WAKES = [(15e-9, 75e-9), (90e-9, 150e-9)]      # two 60 ns wakes, 15 ns sleeps
T_END = 165e-9
IN_BAND = np.log(1 / (1 - 10 ** (-1 / 20)))     # 1 - exp(-x) reaches -1 dB at x = 2.2165


def extract(tmp_path, wakes=WAKES, t_end=T_END, ref="v(rfout_ref)", late=wake.LATE, **kw):
    """Write the case as ngspice would, read it back, and run the extractor's functions."""
    cols = read_wrdata(g.write(tmp_path / "wake.dat", g.waveforms(wakes, t_end, **kw)))
    return wake.analyse(cols["time"], cols["v(en)"], cols["v(src)"], cols["v(rfout)"], cols[ref],
                        late=late)


def test_clean_step(tmp_path):
    figs = extract(tmp_path, rel=g.step(5e-9))
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)
    assert figs["wake2_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)
    assert figs["gain_db"] == pytest.approx(g.GAIN_DB, abs=0.01)   # 2 A_out / A_src, not A_out / A_src
    assert figs["final_diff_db"] < 0.01
    assert figs["sleep_db"] == -300.0                               # silent sleep prints finite


def test_baseline_step_is_not_tone(tmp_path):
    # A 100 mV DC step at each rise (4.5x the tone's peak), decaying with 0.3 ns, is no
    # tone: the I/Q envelope still waits for the tone at 5 ns.
    figs = extract(tmp_path, rel=g.step(5e-9), baseline=(0.1, 0.3e-9))
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)
    assert figs["wake2_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)


def test_sleep_level_is_reported(tmp_path):
    figs = extract(tmp_path, rel=g.step(5e-9), sleep_rel=10 ** (-14 / 20))
    assert figs["sleep_db"] == pytest.approx(-14.0, abs=0.05)
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)


@pytest.mark.parametrize("taus, worst", [((10e-9, 5e-9), "wake1_ns"), ((5e-9, 10e-9), "wake2_ns")])
def test_worse_wake_either_order(tmp_path, taus, worst):
    figs = extract(tmp_path, rel=g.exp_rise(*taus))
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(taus[0] * IN_BAND, abs=CYCLE)
    assert figs["wake2_ns"] * 1e-9 == pytest.approx(taus[1] * IN_BAND, abs=CYCLE)
    assert figs["wake_ns"] == figs[worst] == max(figs["wake1_ns"], figs["wake2_ns"])
    # final_diff_db is the worse wake's too: the late window is 40..60 ns after each rise,
    # where 1 - exp(-x/tau) averages 1 - (tau/20 ns)(exp(-40 ns/tau) - exp(-60 ns/tau)).
    slow = max(taus)
    want = -20 * np.log10(1 - slow / 20e-9 * (np.exp(-40e-9 / slow) - np.exp(-60e-9 / slow)))
    assert figs["final_diff_db"] == pytest.approx(want, abs=0.005)      # 0.069 dB; the fast wake 0.0003


def test_overshoot_that_returns(tmp_path):
    # Lands 6 dB high and decays: the last entry into +-1 dB counts, not the first (~0.3 ns).
    figs = extract(tmp_path, rel=g.overshoot(1.0, 5e-9))
    want = 5e-9 * np.log(1.0 / (10 ** (1 / 20) - 1))             # 10.52 ns
    assert figs["wake_ns"] * 1e-9 == pytest.approx(want, abs=CYCLE)


def test_slow_bias_tail(tmp_path):
    # Precharge 62 ns, then 1.6 dB low decaying over 400 ns; en falls 220 ns after precharge.
    # Against the reference the output enters -1 dB at 62 + 400 ln 1.6 = 250 ns, and its own
    # late window still reads ~0.95 dB low, drifting only 0.05 dB.
    case = dict(wakes=[(15e-9, 297e-9), (340e-9, None)], t_end=622e-9, rel=g.slow_tail())
    figs = extract(tmp_path, **case)
    assert figs["wake1_ns"] == pytest.approx(250.0, abs=3.0)
    assert figs["wake2_ns"] == pytest.approx(250.0, abs=3.0)
    u = np.linspace(200e-9, 220e-9, 2001)                         # the late window, after precharge
    late_db = -20 * np.log10(np.mean(10 ** (-1.6 * np.exp(-u / 400e-9) / 20)))
    assert figs["final_diff_db"] == pytest.approx(late_db, abs=0.01)
    assert 0.9 < figs["final_diff_db"] < 1.0
    # What a final level taken from the circuit's own late window would have said:
    own = extract(tmp_path, ref="v(rfout)", **case)
    assert own["wake_ns"] == pytest.approx(62.0, abs=1.0)


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_ngspice_rc_wake(tmp_path, tau):
    # ngspice's own transient output (uneven steps): the tone's amplitude follows en through tau.
    run_deck("wake_rc.cir", tmp_path, tau=f"{tau * 1e9:g}n")
    res = run_cli("wake", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in res.stdout.splitlines())}
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(tau * IN_BAND, abs=CYCLE)
    assert figs["wake2_ns"] * 1e-9 == pytest.approx(tau * IN_BAND, abs=CYCLE)
    assert figs["gain_db"] + figs["final_diff_db"] == pytest.approx(g.GAIN_DB, abs=0.01)


def test_dead_circuit_fails(tmp_path):
    with pytest.raises(ExtractError, match="dead circuit"):
        extract(tmp_path, rel=lambda x, i: 0 * x, ref_rel=lambda t: 0 * t)


def test_dead_output_with_live_reference_fails(tmp_path):
    with pytest.raises(ExtractError, match="never settles"):
        extract(tmp_path, rel=lambda x, i: 0 * x)


@pytest.mark.parametrize("sleep_db, fails", [(-8.0, True), (-12.0, False)])
def test_sleep_must_be_10db_below(tmp_path, sleep_db, fails):
    kw = dict(rel=g.step(5e-9), sleep_rel=10 ** (sleep_db / 20))
    if fails:
        with pytest.raises(ExtractError, match="sleep level"):
            extract(tmp_path, **kw)
    else:
        assert extract(tmp_path, **kw)["sleep_db"] == pytest.approx(sleep_db, abs=0.05)


@pytest.mark.parametrize("dbc, fails", [(-15.0, True), (-30.0, False)])
def test_off_tone_spur(tmp_path, dbc, fails):
    kw = dict(rel=g.step(5e-9), spur=(2.0e9, dbc))
    if fails:
        with pytest.raises(ExtractError, match="off-tone power"):
            extract(tmp_path, **kw)
    else:
        assert extract(tmp_path, **kw)["gain_db"] == pytest.approx(g.GAIN_DB, abs=0.02)


@pytest.mark.parametrize("db_per_20ns, fails", [(0.4, True), (0.1, False)])
def test_reference_drift(tmp_path, db_per_20ns, fails):
    # The halves of the 20 ns window differ by half the slope: 0.2 dB fails, 0.05 dB passes.
    ramp = lambda t: 10 ** (db_per_20ns * (t - T_END) / 20e-9 / 20)
    if fails:
        with pytest.raises(ExtractError, match="reference not settled"):
            extract(tmp_path, rel=g.step(5e-9), ref_rel=ramp)
    else:
        extract(tmp_path, rel=g.step(5e-9), ref_rel=ramp)


def test_one_wake_fails(tmp_path):
    with pytest.raises(ExtractError, match="needs 2 wakes"):
        extract(tmp_path, wakes=[(15e-9, 150e-9)], rel=g.step(5e-9))


def test_one_wake_where_the_bench_has_one(tmp_path):
    cols = read_wrdata(g.write(tmp_path / "wake.dat", g.waveforms([(15e-9, 150e-9)], T_END, rel=g.step(5e-9))))
    figs = wake.analyse(cols["time"], cols["v(en)"], cols["v(src)"], cols["v(rfout)"], cols["v(rfout_ref)"],
                        wakes_needed=1)
    assert figs["wake_ns"] == figs["wake1_ns"] and "wake2_ns" not in figs
    assert figs["wake_ns"] * 1e-9 == pytest.approx(5e-9, abs=1e-9)


def test_edges_are_not_swapped():
    t = np.linspace(0, 200e-9, 200001)
    rise, fall = wake.edges(t, g.enable(t, [(15e-9, 75e-9), (90e-9, 170e-9)]))
    assert rise == pytest.approx([15e-9, 90e-9], abs=1e-12)
    assert fall == pytest.approx([75e-9, 170e-9], abs=1e-12)


def test_wake_counted_from_rising_edge(tmp_path):
    # Sleeps of 15 and 25 ns, wakes of 60 ns: counted from the falling edges the wakes
    # would read 20 ns off, or fail; the output wakes 5 ns after each rise.
    figs = extract(tmp_path, wakes=[(15e-9, 75e-9), (100e-9, 160e-9)], t_end=170e-9,
                   rel=g.step(5e-9))
    assert figs["wake1_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)
    assert figs["wake2_ns"] * 1e-9 == pytest.approx(5e-9, abs=CYCLE)


def test_output_awake_while_en_low_fails(tmp_path):
    # An inverted enable: the output lives while en is low; en high 0-30, 90-120, 180-240 ns.
    cols = g.waveforms([(30e-9, 90e-9), (120e-9, 180e-9)], 240e-9, rel=g.step(5e-9))
    cols["v(en)"] = g.VDD - cols["v(en)"]
    cols = read_wrdata(g.write(tmp_path / "wake.dat", cols))
    with pytest.raises(ExtractError, match="never settles|sleep level"):
        wake.analyse(*(cols[n] for n in g.NAMES))


def test_wake_too_short_fails(tmp_path):
    with pytest.raises(ExtractError, match="shorter than the late window"):
        extract(tmp_path, wakes=[(15e-9, 75e-9), (90e-9, 111e-9)], t_end=130e-9, rel=g.step(1e-9))


def test_no_sleep_before_first_wake_fails(tmp_path):
    with pytest.raises(ExtractError, match="of run before en rises"):
        extract(tmp_path, wakes=[(5e-9, 75e-9), (90e-9, 150e-9)], rel=g.step(1e-9))


def test_shorter_late_window_option(tmp_path):
    cols = g.waveforms(WAKES, T_END, rel=g.exp_rise(10e-9, 10e-9))
    g.write(tmp_path / "wake.dat", cols)
    res = run_cli("wake", "--late-ns", "10", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in res.stdout.splitlines())}
    assert list(figs) == ["wake1_ns", "wake2_ns", "wake_ns", "gain_db", "final_diff_db", "sleep_db"]
    assert figs["wake_ns"] * 1e-9 == pytest.approx(10e-9 * IN_BAND, abs=CYCLE)


def test_renamed_columns(tmp_path):
    names = ("time", "v(a)", "v(b)", "v(c)", "v(d)")
    cols = g.waveforms(WAKES, T_END, rel=g.step(5e-9))
    g.write(tmp_path / "w.dat", dict(zip(names, (cols[n] for n in g.NAMES))), names)
    res = run_cli("wake", tmp_path / "w.dat", "--en", "v(a)", "--src", "v(b)", "--out", "v(c)",
                  "--ref", "v(d)")
    assert res.returncode == 0, res.stderr
    bad = run_cli("wake", tmp_path / "w.dat")                  # default names are not there
    assert bad.returncode != 0 and bad.stderr.startswith("error:") and bad.stdout == ""
