"""Model fits, compression and IIP3 extraction: synthetic inputs with known answers."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tabwakelna import model
from tabwakelna.common import ExtractError
from tabwakelna.noise import K_B, T0

CASES = Path(__file__).resolve().parent / "cases"
F = np.linspace(2.3e9, 2.6e9, 31)
PARAMS = {"rin": 46.0, "lin": 9.8e-9, "cin": 0.43e-12, "en": 0.52e-9, "in": 6e-12, "gm": 0.028,
          "gm3": 0.3, "imax": 6e-3, "rt": 206.0, "lt": 3.55e-9, "ct": 1.18e-12, "av": 0.74,
          "av3": 0.5, "vmax": 0.63, "ro": 10.0, "rbt": 26.8, "cout": 7.6e-12}


# Fits

def test_series_rlc_recovered():
    z = model.series_rlc(F, 46.0, 9.8e-9, 0.43e-12)
    r, l, c = model.fit_series_rlc(F, z)
    assert (r, l, c) == pytest.approx((46.0, 9.8e-9, 0.43e-12), rel=1e-9)


def test_series_rlc_with_a_sloped_real_part():
    # Re Z rises 10% over the sweep: R is the value at 2.44 GHz, L and C still fit Im Z
    z = model.series_rlc(F, 46.0, 9.8e-9, 0.43e-12) + 4.6 * (F - 2.44e9) / 0.3e9
    r, l, c = model.fit_series_rlc(F, z)
    assert r == pytest.approx(46.0, rel=1e-9)
    assert (l, c) == pytest.approx((9.8e-9, 0.43e-12), rel=1e-9)


def test_series_rlc_with_swapped_sign_fails():
    z = np.conj(model.series_rlc(F, 46.0, 9.8e-9, 0.43e-12))
    with pytest.raises(ExtractError, match="not a series resonance"):
        model.fit_series_rlc(F, z)


def test_series_rlc_that_misses_f0_fails():
    z = model.series_rlc(F, 46.0, 9.8e-9, 0.43e-12) + 1j * 8.0 * np.cos(2 * np.pi * (F - 2.3e9) / 0.1e9)
    with pytest.raises(ExtractError, match="misses Zin"):
        model.fit_series_rlc(F, z)


def test_parallel_rlc_recovered():
    z = model.parallel_rlc(F, 206.0, 3.55e-9, 1.18e-12)
    assert model.fit_parallel_rlc(F, z) == pytest.approx((206.0, 3.55e-9, 1.18e-12), rel=1e-9)
    with pytest.raises(ExtractError, match="not a parallel resonance"):
        model.fit_parallel_rlc(F, np.conj(z))


def test_series_rc_recovered():
    z = 26.8 + 1.0 / (2j * np.pi * F * 7.6e-12)
    assert model.fit_series_rc(F, z) == pytest.approx((26.8, 7.6e-12), rel=1e-9)
    with pytest.raises(ExtractError, match="series R-C"):
        model.fit_series_rc(F, np.conj(z))


def test_sweep_with_nan_fails():
    z = model.series_rlc(F, 46.0, 9.8e-9, 0.43e-12)
    z[3] = np.nan
    with pytest.raises(ExtractError, match="nan"):
        model.fit_series_rlc(F, z)


def test_noise_sources_recovered():
    en, i_n = 0.52e-9, 6e-12
    vn = [np.sqrt(en ** 2 + (i_n * r) ** 2) for r in (50.0, 100.0)]
    assert model.fit_noise(*vn) == pytest.approx((en, i_n), rel=1e-9)


def test_noise_falling_with_source_resistance_keeps_en_alone():
    assert model.fit_noise(0.6e-9, 0.5e-9) == (pytest.approx(0.6e-9), 0.0)


# Compression

@pytest.mark.parametrize("beta, u1", [(0.0, 0.7400), (0.2, 1.0805)])
def test_law_one_db_point(beta, u1):
    got = model.law_u1db(beta)
    theta = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    x = got * np.sin(theta)
    fundamental = 2 * abs(np.mean(np.arctan(x + beta * x ** 3) * np.exp(-1j * theta)))
    assert 20 * np.log10(fundamental / got) == pytest.approx(-1.0, abs=1e-5)
    assert got == pytest.approx(u1, abs=1e-4)


def test_law_small_drive():
    # atan(x + b x^3) ~ x + (b - 1/3) x^3, so the gain is 1 + (3/4)(b - 1/3) u^2
    assert model.law_gain(0.05) == pytest.approx(1 - 0.05 ** 2 / 4, abs=1e-6)
    assert model.law_gain(0.05, 0.2) == pytest.approx(1 - 0.75 * (1 / 3 - 0.2) * 0.05 ** 2, abs=1e-6)


def test_law_ip3_over_one_db():
    # atan: IP3 amplitude 2, 1 dB at 0.7400, so 8.64 dB apart; the softest knee is
    # 8.60 dB near beta 0.06
    assert model.law_ip3_over_1db(0.0) == pytest.approx(20 * np.log10(2 / 0.7400), abs=1e-3)
    assert model.law_softest() == pytest.approx(0.06, abs=0.005)
    assert model.law_ip3_over_1db(model.law_softest()) == pytest.approx(8.597, abs=0.002)
    assert model.fit_law(model.law_ip3_over_1db(0.2))[0] == pytest.approx(0.2, abs=1e-6)
    assert model.fit_law(8.76)[0] > model.law_softest()


@pytest.mark.parametrize("ratio", [8.5, 3.0, float("nan")])
def test_law_softer_than_the_softest_knee_fails(ratio):
    with pytest.raises(ExtractError, match="no less than"):
        model.fit_law(ratio)


def stage(x, gain, limit, cubic):
    return 2 * limit / np.pi * np.arctan(np.pi * (gain * x + cubic * x ** 3) / (2 * limit))


def test_stage_law_recovered():
    # A follower of gain 0.74 under the law: its 1 dB point from a fine level sweep, its
    # IP3 from a two-tone run; the fit gives the limit and the cubic back. Near the
    # softest knee the limit moves about five times as much as the 1 dB point, so the
    # bench's coarser levels (0.15 V apart) leave it some 3% off; this case holds the
    # inversion itself to 1% with levels 0.01 V apart.
    av, vmax, av3 = 0.74, 0.7, 0.3
    a = np.concatenate(([0.01], np.arange(0.3, 0.9, 0.01)))
    scale = 2 * vmax / np.pi
    beta = av3 * scale ** 2 / av ** 3
    out = av * a * model.law_gain(av * a / scale, beta)
    a1 = 10 ** (model.compression_point(20 * np.log10(a), 20 * np.log10(out)) / 20)
    level = 0.02
    t, x = two_tone(a=level)
    fund, im3 = model.two_tone_products(t, stage(x, av, vmax, av3))
    aip3 = level * np.sqrt(fund / im3)
    limit, cubic = model.stage_law(av, a1, 20 * np.log10(aip3 / a1))
    assert limit == pytest.approx(vmax, rel=0.01)
    assert cubic == pytest.approx(av3, rel=0.02)


def law_points(gain, limit, cubic):
    """(1 dB point, IP3) input amplitudes of a stage under the law."""
    scale = 2 * limit / np.pi
    beta = cubic * scale ** 2 / gain ** 3
    return (model.law_u1db(beta) * scale / gain,
            2 / np.sqrt(1 - 3 * beta) * scale / gain)


def test_stage_law_softer_knee_keeps_ip3():
    # 0.3 dB softer than the law's softest knee: the IP3 is kept at 8.30 dB above the
    # stage's 1 dB point of 0.5 V, and the law's own 1 dB point falls 0.3 dB below it
    least = model.law_ip3_over_1db(model.law_softest())
    ratio = least - 0.3
    limit, cubic = model.stage_law(0.74, 0.5, ratio)
    x1, xip3 = law_points(0.74, limit, cubic)
    assert xip3 == pytest.approx(0.5 * 10 ** (ratio / 20), rel=1e-3)
    assert 20 * np.log10(x1 / 0.5) == pytest.approx(-0.3, abs=0.01)


def test_stage_law_at_a_normal_knee_keeps_both_points():
    limit, cubic = model.stage_law(0.74, 0.5, 9.0)
    x1, xip3 = law_points(0.74, limit, cubic)
    assert x1 == pytest.approx(0.5, rel=1e-3)
    assert xip3 == pytest.approx(0.5 * 10 ** (9.0 / 20), rel=1e-3)


def test_stage_law_far_softer_knee_fails():
    least = model.law_ip3_over_1db(model.law_softest())
    with pytest.raises(ExtractError, match="no less than"):
        model.stage_law(0.74, 0.5, least - model.KNEE_TOL - 0.05)


def test_compression_point_interpolates():
    x = np.array([-40.0, -20.0, -10.0])
    y = x + 10 - np.array([0.0, 0.5, 1.5])
    assert model.compression_point(x, y) == pytest.approx(-15.0)


@pytest.mark.parametrize("x, comp, match", [
    ([-40, -20, -10], [0, 0.2, 0.9], "not 1 dB"),
    ([-40, -10, -20], [0, 0.5, 1.5], "rising"),
    ([-40, -20, -10], [0, -1.2, -0.5], "not 1 dB"),     # expansion is no compression
])
def test_compression_point_fails(x, comp, match):
    with pytest.raises(ExtractError, match=match):
        model.compression_point(np.array(x, float), np.array(x, float) - np.array(comp))


def test_levels_from_log():
    rows = model.parse_levels((CASES / "model_levels_ok.log").read_text(), "ok")
    assert rows.shape == (5, 4) and rows[2, 0] == -19 and rows[-1, 3] == pytest.approx(0.293034)
    # the output of this log falls 1 dB between -22 and -19 dBm
    assert -22 < model.compression_point(rows[:, 0], 20 * np.log10(rows[:, 3])) < -19


@pytest.mark.parametrize("name, match", [
    ("model_levels_garbled.log", "garbled"),
    ("model_levels_short_line.log", "garbled"),
    ("model_levels_cut.log", "1 LEVEL lines"),
])
def test_bad_level_logs_fail(name, match):
    with pytest.raises(ExtractError, match=match):
        model.parse_levels((CASES / name).read_text(), name)


def test_error_in_log_fails():
    with pytest.raises(ExtractError, match="no such vector"):
        model.check_log("No. of Data Rows : 926\nError: measure oii integ(TRIG) : no such vector as 'oi'\n", "x")
    with pytest.raises(ExtractError, match="too small"):
        model.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "x")
    model.check_log("No. of Data Rows : 926\n", "x")


# Two-tone

def two_tone(c3=0.0, im_low=0.0, im_high=0.0, a=1.0, dt=2e-12, t1=model.TWO_TONE_WINDOW[1], extra=()):
    """Uniform time grid and the output of y = x - c3 x^3 for two equal tones of A, plus
    extra products at 2f1 - f2 and 2f2 - f1 and EXTRA (frequency, amplitude) pairs."""
    t = np.arange(0, t1 + dt / 2, dt)
    f1, f2 = model.TONES
    x = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = x - c3 * x ** 3
    y += im_low * np.cos(2 * np.pi * (2 * f1 - f2) * t) + im_high * np.cos(2 * np.pi * (2 * f2 - f1) * t)
    for f, amp in extra:
        y += amp * np.cos(2 * np.pi * f * t)
    return t, y


def freqs():
    f1, f2 = model.TONES
    return (f1, f2, 2 * f1 - f2, 2 * f2 - f1)


def test_tone_amplitudes_known():
    t, y = two_tone(im_low=0.01, im_high=0.002)
    amp = model.tone_amplitudes(t, y, freqs(), model.TWO_TONE_WINDOW)
    assert amp == pytest.approx([1.0, 1.0, 0.01, 0.002], abs=1e-9)


def test_cubic_iip3():
    # x = a (cos w1 t + cos w2 t), y = x - c x^3: each IM3 is (3/4) c a^3, each fundamental
    # a - (9/4) c a^3, so the extrapolated input amplitude is sqrt(4 / (3 c)).
    c, a = 2.0, 1e-3
    t, y = two_tone(c3=c, a=a)
    amp = model.tone_amplitudes(t, y, freqs(), model.TWO_TONE_WINDOW)
    pin = float(model.dbm_of_amplitude(a))
    want = float(model.dbm_of_amplitude(np.sqrt(4 / (3 * c))))
    assert model.iip3_dbm(pin, amp[:2], amp[2:]) == pytest.approx(want, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.01, 0.001), (0.001, 0.01)])
def test_iip3_takes_the_stronger_product(low, high):
    t, y = two_tone(im_low=low, im_high=high)
    amp = model.tone_amplitudes(t, y, freqs(), model.TWO_TONE_WINDOW)
    assert model.iip3_dbm(-40.0, amp[:2], amp[2:]) == pytest.approx(-40.0 + 20.0, abs=1e-6)


def test_window_of_broken_cycles_fails():
    # one beat of 25 ns is 60.5 cycles of each tone
    t, y = two_tone()
    with pytest.raises(ExtractError, match="whole cycles"):
        model.tone_amplitudes(t, y, freqs(), (5e-9, 30e-9))


def test_uneven_grid_fails():
    t, y = two_tone()
    t[1:-1:2] += 0.3e-12
    with pytest.raises(ExtractError, match="uniform"):
        model.tone_amplitudes(t, y, freqs(), model.TWO_TONE_WINDOW)


def test_short_run_fails():
    t, y = two_tone(t1=45e-9)
    with pytest.raises(ExtractError, match="does not cover"):
        model.tone_amplitudes(t, y, freqs(), model.TWO_TONE_WINDOW)


@pytest.mark.parametrize("c", [2.0, 4.0, -2.0])
def test_two_tone_products_known(c):
    # y = x - c x^3: the fundamental a - (9/4) c a^3, the product (3/4) |c| a^3 at
    # either side; a factor of 2 in c moves IIP3 by 1.5 dB
    a = 1e-3
    fund, im3 = model.two_tone_products(*two_tone(c3=c, a=a))
    assert im3 == pytest.approx(0.75 * abs(c) * a ** 3, rel=1e-6)
    assert fund == pytest.approx(a - 2.25 * c * a ** 3, rel=1e-9)
    want = float(model.dbm_of_amplitude(np.sqrt(4 / (3 * abs(c)))))
    assert model.iip3_dbm(-40.0, [fund], [im3]) == pytest.approx(-40.0 + want - float(model.dbm_of_amplitude(a)),
                                                                 abs=0.01)


def test_oip3_known():
    # a stage of gain 0.4 and c = 2: OIP3 amplitude 0.4 sqrt(2/3) V into 50 ohm
    a, gain, c = 1e-3, 0.4, 2.0
    t, y = two_tone(c3=c, a=a)
    fund, im3 = model.two_tone_products(t, gain * y)
    want = 10 * np.log10((gain * np.sqrt(4 / (3 * c))) ** 2 / 100 / 1e-3)
    assert model.oip3_dbm(fund, im3) == pytest.approx(want, abs=0.01)


def test_two_tone_product_under_the_floor_fails():
    # a drift through the window puts a floor under the product at F0
    t, y = two_tone(c3=2.0, a=1e-3, extra=[(model.F0, 1e-10)])
    with pytest.raises(ExtractError, match="floor"):
        model.two_tone_products(t, y)
    t, y = two_tone(c3=2.0, a=1e-3)
    with pytest.raises(ExtractError, match="floor"):
        model.two_tone_products(t, y + 1e-4 * t / t[-1])


def test_two_tone_with_strong_fifth_order_fails():
    f1, f2 = model.TONES
    t, y = two_tone(im_high=1e-3, extra=[(3 * f1 - 2 * f2, 2e-4)])
    with pytest.raises(ExtractError, match="too high"):
        model.two_tone_products(t, y)


def test_law_two_tone_has_a_cubic_slope():
    # the law's IM3 grows 3 dB per dB at low drive, and its IP3 amplitude is 2 / sqrt(1 - 3 b)
    beta = 0.2
    got = []
    for a in (0.01, 0.02):
        t, x = two_tone(a=a)
        fund, im3 = model.two_tone_products(t, model.law(x, beta))
        got.append(20 * np.log10(a * np.sqrt(fund / im3)))
    assert got == pytest.approx([20 * np.log10(2 / np.sqrt(1 - 3 * beta))] * 2, abs=0.02)


def write_wrdata(path, t, *columns, names=("v(rfout)",)):
    lines = [" ".join(f" {n:<15}" for n in ("time",) + tuple(names))]
    lines += [" ".join(f" {x: .8e}" for x in row) + " " for row in zip(t, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def transistor_files(run_dir, c_tank=0.5, c_whole=2.0, c_buf=0.05):
    """core_two.dat and buf_two.dat of cubic stages at the bench's levels."""
    a = float(np.sqrt(8 * 50 * 1e-3 * 10 ** (model.CORE_TWO_TONE / 10)))
    t, tank = two_tone(c3=c_tank, a=a)
    _, whole = two_tone(c3=c_whole, a=a)
    write_wrdata(run_dir / "core_two.dat", t, 3 * tank, 0.4 * whole, names=("v(tank)", "v(rfout)"))
    _, buf = two_tone(c3=c_buf, a=model.BUF_TWO_TONE)
    write_wrdata(run_dir / "buf_two.dat", t, 0.4 * buf)
    return a


def test_transistor_ip3_known(tmp_path):
    transistor_files(tmp_path)
    got = model.transistor_ip3(tmp_path)
    assert got["iip3_core_tran_dbm"] == pytest.approx(float(model.dbm_of_amplitude(np.sqrt(4 / 1.5))), abs=0.01)
    assert got["iip3_tran_dbm"] == pytest.approx(float(model.dbm_of_amplitude(np.sqrt(4 / 6))), abs=0.01)
    assert got["buf_aip3_v"] == pytest.approx(np.sqrt(4 / 0.15), rel=0.005)
    want = 10 * np.log10((0.4 * np.sqrt(4 / 0.15)) ** 2 / 100 / 1e-3)
    assert got["oip3_buf_tran_dbm"] == pytest.approx(want, abs=0.02)


def test_transistor_ip3_of_missing_or_garbled_file_fails(tmp_path):
    transistor_files(tmp_path)
    (tmp_path / "buf_two.dat").unlink()
    with pytest.raises(ExtractError, match="buf_two.dat"):
        model.transistor_ip3(tmp_path)
    transistor_files(tmp_path)
    path = tmp_path / "core_two.dat"
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "#", 1)
    path.write_text("\n".join(text))
    with pytest.raises(ExtractError, match="garbled"):
        model.transistor_ip3(tmp_path)
    transistor_files(tmp_path)
    path.write_text("\n".join(path.read_text().split("\n")[:5000]) + "\n")
    with pytest.raises(ExtractError, match="does not cover"):
        model.transistor_ip3(tmp_path)


def test_iip3_of_files(tmp_path):
    c = 2.0
    paths = {}
    for level in model.TWO_TONE:
        a = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        paths[level] = write_wrdata(tmp_path / f"two_tone_{level}", *two_tone(c3=c, a=a))
    want = float(model.dbm_of_amplitude(np.sqrt(4 / (3 * c))))
    assert model.iip3_of_files(paths) == pytest.approx(want, abs=0.01)


def test_iip3_of_files_wrong_slope_fails(tmp_path):
    # A fixed product whatever the drive: its slope is 1, not 3
    paths = {level: write_wrdata(tmp_path / f"two_tone_{level}",
                                 *two_tone(im_low=1e-6, a=np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))))
             for level in model.TWO_TONE}
    with pytest.raises(ExtractError, match="third-order slope"):
        model.iip3_of_files(paths)


def test_iip3_of_garbled_file_fails(tmp_path):
    paths = {}
    for level in model.TWO_TONE:
        paths[level] = write_wrdata(tmp_path / f"two_tone_{level}", *two_tone(c3=2.0, t1=12e-9))
    text = paths[model.TWO_TONE[0]].read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    paths[model.TWO_TONE[0]].write_text("\n".join(text))
    with pytest.raises(ExtractError, match="garbled"):
        model.iip3_of_files(paths)


# The compiled model against its equations

@pytest.fixture
def model_dir(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = model.compile_model(tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    model.write_params(tmp_path / "params.spice", "test", PARAMS)
    return tmp_path


def test_compiled_model_s21_and_noise(model_dir):
    for name in ("model_sp.sp", "model_noise.sp"):
        model.run_ngspice(model.deck(name, model_dir, PARAMS=model_dir / "params.spice"))
    f, s = model.load_s2p(model_dir / "model.s2p")
    k = int(np.argmin(abs(f - model.F0)))
    assert s[k, 1, 0] == pytest.approx(model.model_s21(PARAMS, model.F0), rel=1e-4)   # phase too
    noise = model.read_wrdata(model_dir / "model_noise.dat", ("frequency", "inoise_spectrum"))
    vn2 = PARAMS["en"] ** 2 + (PARAMS["in"] * 50) ** 2
    want = 10 * np.log10(1 + vn2 / (4 * K_B * T0 * 50))
    assert model.nf_db(noise["frequency"], noise["inoise_spectrum"]) == pytest.approx(want, abs=1e-4)


def chain_iip3(p):
    """IIP3 (dBm available) of the model's equations at F0: the two stages' cubics add,
    the follower's referred to nc through the gain to the tank."""
    w0 = 2 * np.pi * model.F0
    h_nc = 1 / abs((50 + model.series_rlc(model.F0, p["rin"], p["lin"], p["cin"])) * w0 * p["cin"])
    g_tank = p["gm"] * abs(model.parallel_rlc(model.F0, p["rt"], p["lt"], p["ct"]))
    scale_core, scale_buf = 2 * p["imax"] / np.pi, 2 * p["vmax"] / np.pi
    c_core = p["gm"] ** 2 / (3 * scale_core ** 2) - p["gm3"] / p["gm"]
    c_buf = p["av"] ** 2 / (3 * scale_buf ** 2) - p["av3"] / p["av"]
    c = c_core + g_tank ** 2 * c_buf
    return float(model.dbm_of_amplitude(np.sqrt(4 / (3 * c)) / h_nc))


def test_compiled_model_two_tone(model_dir):
    tones = {"F1": f"{model.TONES[0]:g}", "F2": f"{model.TONES[1]:g}",
             "TSTART": f"{model.TWO_TONE_WINDOW[0]:g}", "TSTOP": f"{model.TWO_TONE_WINDOW[1]:g}"}
    model.run_ngspice(model.deck("model_tran.sp", model_dir, PARAMS=model_dir / "params.spice",
                                 LEVELS="-40", TWO_TONE=" ".join(map(str, model.TWO_TONE)), **tones))
    got = model.iip3_of_files({p: model_dir / f"two_tone_{p}" for p in model.TWO_TONE})
    assert got == pytest.approx(chain_iip3(PARAMS), abs=0.2)
    # the cubic terms sharpen the knee: without them IIP3 is 3 dB or more lower
    assert got > chain_iip3(dict(PARAMS, gm3=0.0, av3=0.0)) + 3.0


def test_deck_with_an_unfilled_field_fails(tmp_path):
    with pytest.raises(ExtractError, match="unfilled"):
        model.deck("model_sp.sp", tmp_path)


def test_command_without_signoff_fails():
    res = subprocess.run(["python3", "-m", "tabwakelna.model"], cwd=CASES.parent.parent,
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin"}, capture_output=True, text=True,
                         timeout=60)
    assert res.returncode != 0 and "SIGNOFF_DIR" in res.stderr
