"""Model fits, compression law and two-tone extraction: synthetic inputs with known answers."""
from pathlib import Path

import numpy as np
import pytest
from twotonegen import two_tone

from tabwakelna import modelfit
from tabwakelna.common import ExtractError

CASES = Path(__file__).resolve().parent / "cases"
F = np.linspace(2.3e9, 2.6e9, 31)


# Fits

def test_series_rlc_recovered():
    z = modelfit.series_rlc(F, 46.0, 9.8e-9, 0.43e-12)
    r, l, c = modelfit.fit_series_rlc(F, z)
    assert (r, l, c) == pytest.approx((46.0, 9.8e-9, 0.43e-12), rel=1e-9)


def test_series_rlc_with_a_sloped_real_part():
    # Re Z rises 10% over the sweep: R is the value at 2.44 GHz, L and C still fit Im Z
    z = modelfit.series_rlc(F, 46.0, 9.8e-9, 0.43e-12) + 4.6 * (F - 2.44e9) / 0.3e9
    r, l, c = modelfit.fit_series_rlc(F, z)
    assert r == pytest.approx(46.0, rel=1e-9)
    assert (l, c) == pytest.approx((9.8e-9, 0.43e-12), rel=1e-9)


def test_series_rlc_with_swapped_sign_fails():
    z = np.conj(modelfit.series_rlc(F, 46.0, 9.8e-9, 0.43e-12))
    with pytest.raises(ExtractError, match="not a series resonance"):
        modelfit.fit_series_rlc(F, z)


def test_series_rlc_that_misses_f0_fails():
    z = modelfit.series_rlc(F, 46.0, 9.8e-9, 0.43e-12) + 1j * 8.0 * np.cos(2 * np.pi * (F - 2.3e9) / 0.1e9)
    with pytest.raises(ExtractError, match="misses Zin"):
        modelfit.fit_series_rlc(F, z)


def test_parallel_rlc_recovered():
    z = modelfit.parallel_rlc(F, 206.0, 3.55e-9, 1.18e-12)
    assert modelfit.fit_parallel_rlc(F, z) == pytest.approx((206.0, 3.55e-9, 1.18e-12), rel=1e-9)
    with pytest.raises(ExtractError, match="not a parallel resonance"):
        modelfit.fit_parallel_rlc(F, np.conj(z))


def test_series_rc_recovered():
    z = 26.8 + 1.0 / (2j * np.pi * F * 7.6e-12)
    assert modelfit.fit_series_rc(F, z) == pytest.approx((26.8, 7.6e-12), rel=1e-9)
    with pytest.raises(ExtractError, match="series R-C"):
        modelfit.fit_series_rc(F, np.conj(z))


def test_sweep_with_nan_fails():
    z = modelfit.series_rlc(F, 46.0, 9.8e-9, 0.43e-12)
    z[3] = np.nan
    with pytest.raises(ExtractError, match="nan"):
        modelfit.fit_series_rlc(F, z)


def test_noise_sources_recovered():
    en, i_n = 0.52e-9, 6e-12
    vn = [np.sqrt(en ** 2 + (i_n * r) ** 2) for r in (50.0, 100.0)]
    assert modelfit.fit_noise(*vn) == pytest.approx((en, i_n), rel=1e-9)


def test_noise_falling_with_source_resistance_keeps_en_alone():
    assert modelfit.fit_noise(0.6e-9, 0.5e-9) == (pytest.approx(0.6e-9), 0.0)


# Compression

@pytest.mark.parametrize("beta, u1", [(0.0, 0.7400), (0.2, 1.0805)])
def test_law_one_db_point(beta, u1):
    got = modelfit.law_u1db(beta)
    theta = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    x = got * np.sin(theta)
    fundamental = 2 * abs(np.mean(np.arctan(x + beta * x ** 3) * np.exp(-1j * theta)))
    assert 20 * np.log10(fundamental / got) == pytest.approx(-1.0, abs=1e-5)
    assert got == pytest.approx(u1, abs=1e-4)


def test_law_small_drive():
    # atan(x + b x^3) ~ x + (b - 1/3) x^3, so the gain is 1 + (3/4)(b - 1/3) u^2
    assert modelfit.law_gain(0.05) == pytest.approx(1 - 0.05 ** 2 / 4, abs=1e-6)
    assert modelfit.law_gain(0.05, 0.2) == pytest.approx(1 - 0.75 * (1 / 3 - 0.2) * 0.05 ** 2, abs=1e-6)


def test_law_ip3_over_one_db():
    # atan: IP3 amplitude 2, 1 dB at 0.7400, so 8.64 dB apart; the softest knee is
    # 8.60 dB near beta 0.06
    assert modelfit.law_ip3_over_1db(0.0) == pytest.approx(20 * np.log10(2 / 0.7400), abs=1e-3)
    assert modelfit.law_softest() == pytest.approx(0.06, abs=0.005)
    assert modelfit.law_ip3_over_1db(modelfit.law_softest()) == pytest.approx(8.597, abs=0.002)
    assert modelfit.fit_law(modelfit.law_ip3_over_1db(0.2))[0] == pytest.approx(0.2, abs=1e-6)
    assert modelfit.fit_law(8.76)[0] > modelfit.law_softest()


@pytest.mark.parametrize("ratio", [8.5, 3.0, float("nan")])
def test_law_softer_than_the_softest_knee_fails(ratio):
    with pytest.raises(ExtractError, match="no less than"):
        modelfit.fit_law(ratio)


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
    out = av * a * modelfit.law_gain(av * a / scale, beta)
    a1 = 10 ** (modelfit.compression_point(20 * np.log10(a), 20 * np.log10(out)) / 20)
    level = 0.02
    t, x = two_tone(a=level)
    fund, im3 = modelfit.two_tone_products(t, stage(x, av, vmax, av3))
    aip3 = level * np.sqrt(fund / im3)
    limit, cubic = modelfit.stage_law(av, a1, 20 * np.log10(aip3 / a1))
    assert limit == pytest.approx(vmax, rel=0.01)
    assert cubic == pytest.approx(av3, rel=0.02)


def law_points(gain, limit, cubic):
    """(1 dB point, IP3) input amplitudes of a stage under the law."""
    scale = 2 * limit / np.pi
    beta = cubic * scale ** 2 / gain ** 3
    return (modelfit.law_u1db(beta) * scale / gain,
            2 / np.sqrt(1 - 3 * beta) * scale / gain)


def test_stage_law_softer_knee_keeps_ip3():
    # 0.3 dB softer than the law's softest knee: the IP3 is kept at 8.30 dB above the
    # stage's 1 dB point of 0.5 V, and the law's own 1 dB point falls 0.3 dB below it
    least = modelfit.law_ip3_over_1db(modelfit.law_softest())
    ratio = least - 0.3
    limit, cubic = modelfit.stage_law(0.74, 0.5, ratio)
    x1, xip3 = law_points(0.74, limit, cubic)
    assert xip3 == pytest.approx(0.5 * 10 ** (ratio / 20), rel=1e-3)
    assert 20 * np.log10(x1 / 0.5) == pytest.approx(-0.3, abs=0.01)


def test_stage_law_at_a_normal_knee_keeps_both_points():
    limit, cubic = modelfit.stage_law(0.74, 0.5, 9.0)
    x1, xip3 = law_points(0.74, limit, cubic)
    assert x1 == pytest.approx(0.5, rel=1e-3)
    assert xip3 == pytest.approx(0.5 * 10 ** (9.0 / 20), rel=1e-3)


def test_stage_law_far_softer_knee_fails():
    least = modelfit.law_ip3_over_1db(modelfit.law_softest())
    with pytest.raises(ExtractError, match="no less than"):
        modelfit.stage_law(0.74, 0.5, least - modelfit.KNEE_TOL - 0.05)


def test_compression_point_interpolates():
    x = np.array([-40.0, -20.0, -10.0])
    y = x + 10 - np.array([0.0, 0.5, 1.5])
    assert modelfit.compression_point(x, y) == pytest.approx(-15.0)


@pytest.mark.parametrize("x, comp, match", [
    ([-40, -20, -10], [0, 0.2, 0.9], "not 1 dB"),
    ([-40, -10, -20], [0, 0.5, 1.5], "rising"),
    ([-40, -20, -10], [0, -1.2, -0.5], "not 1 dB"),     # expansion is no compression
])
def test_compression_point_fails(x, comp, match):
    with pytest.raises(ExtractError, match=match):
        modelfit.compression_point(np.array(x, float), np.array(x, float) - np.array(comp))


def test_levels_from_log():
    rows = modelfit.parse_levels((CASES / "model_levels_ok.log").read_text(), "ok")
    assert rows.shape == (5, 4) and rows[2, 0] == -19 and rows[-1, 3] == pytest.approx(0.293034)
    # the output of this log falls 1 dB between -22 and -19 dBm
    assert -22 < modelfit.compression_point(rows[:, 0], 20 * np.log10(rows[:, 3])) < -19


@pytest.mark.parametrize("name, match", [
    ("model_levels_garbled.log", "garbled"),
    ("model_levels_short_line.log", "garbled"),
    ("model_levels_cut.log", "1 LEVEL lines"),
])
def test_bad_level_logs_fail(name, match):
    with pytest.raises(ExtractError, match=match):
        modelfit.parse_levels((CASES / name).read_text(), name)


# Two-tone

def freqs():
    f1, f2 = modelfit.TONES
    return (f1, f2, 2 * f1 - f2, 2 * f2 - f1)


def test_tone_amplitudes_known():
    t, y = two_tone(im_low=0.01, im_high=0.002)
    amp = modelfit.tone_amplitudes(t, y, freqs(), modelfit.TWO_TONE_WINDOW)
    assert amp == pytest.approx([1.0, 1.0, 0.01, 0.002], abs=1e-9)


def test_cubic_iip3():
    # x = a (cos w1 t + cos w2 t), y = x - c x^3: each IM3 is (3/4) c a^3, each fundamental
    # a - (9/4) c a^3, so the extrapolated input amplitude is sqrt(4 / (3 c)).
    c, a = 2.0, 1e-3
    t, y = two_tone(c3=c, a=a)
    amp = modelfit.tone_amplitudes(t, y, freqs(), modelfit.TWO_TONE_WINDOW)
    pin = float(modelfit.dbm_of_amplitude(a))
    want = float(modelfit.dbm_of_amplitude(np.sqrt(4 / (3 * c))))
    assert modelfit.iip3_dbm(pin, amp[:2], amp[2:]) == pytest.approx(want, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.01, 0.001), (0.001, 0.01)])
def test_iip3_takes_the_stronger_product(low, high):
    t, y = two_tone(im_low=low, im_high=high)
    amp = modelfit.tone_amplitudes(t, y, freqs(), modelfit.TWO_TONE_WINDOW)
    assert modelfit.iip3_dbm(-40.0, amp[:2], amp[2:]) == pytest.approx(-40.0 + 20.0, abs=1e-6)


def test_window_of_broken_cycles_fails():
    # one beat of 25 ns is 60.5 cycles of each tone
    t, y = two_tone()
    with pytest.raises(ExtractError, match="whole cycles"):
        modelfit.tone_amplitudes(t, y, freqs(), (5e-9, 30e-9))


def test_uneven_grid_fails():
    t, y = two_tone()
    t[1:-1:2] += 0.3e-12
    with pytest.raises(ExtractError, match="uniform"):
        modelfit.tone_amplitudes(t, y, freqs(), modelfit.TWO_TONE_WINDOW)


def test_short_run_fails():
    t, y = two_tone(t1=45e-9)
    with pytest.raises(ExtractError, match="does not cover"):
        modelfit.tone_amplitudes(t, y, freqs(), modelfit.TWO_TONE_WINDOW)


@pytest.mark.parametrize("c", [2.0, 4.0, -2.0])
def test_two_tone_products_known(c):
    # y = x - c x^3: the fundamental a - (9/4) c a^3, the product (3/4) |c| a^3 at
    # either side; a factor of 2 in c moves IIP3 by 1.5 dB
    a = 1e-3
    fund, im3 = modelfit.two_tone_products(*two_tone(c3=c, a=a))
    assert im3 == pytest.approx(0.75 * abs(c) * a ** 3, rel=1e-6)
    assert fund == pytest.approx(a - 2.25 * c * a ** 3, rel=1e-9)
    want = float(modelfit.dbm_of_amplitude(np.sqrt(4 / (3 * abs(c)))))
    assert modelfit.iip3_dbm(-40.0, [fund], [im3]) == pytest.approx(-40.0 + want - float(modelfit.dbm_of_amplitude(a)),
                                                                 abs=0.01)


def test_oip3_known():
    # a stage of gain 0.4 and c = 2: OIP3 amplitude 0.4 sqrt(2/3) V into 50 ohm
    a, gain, c = 1e-3, 0.4, 2.0
    t, y = two_tone(c3=c, a=a)
    fund, im3 = modelfit.two_tone_products(t, gain * y)
    want = 10 * np.log10((gain * np.sqrt(4 / (3 * c))) ** 2 / 100 / 1e-3)
    assert modelfit.oip3_dbm(fund, im3) == pytest.approx(want, abs=0.01)


def test_two_tone_product_under_the_floor_fails():
    # a drift through the window puts a floor under the product at F0
    t, y = two_tone(c3=2.0, a=1e-3, extra=[(modelfit.F0, 1e-10)])
    with pytest.raises(ExtractError, match="floor"):
        modelfit.two_tone_products(t, y)
    t, y = two_tone(c3=2.0, a=1e-3)
    with pytest.raises(ExtractError, match="floor"):
        modelfit.two_tone_products(t, y + 1e-4 * t / t[-1])


def test_two_tone_with_strong_fifth_order_fails():
    f1, f2 = modelfit.TONES
    t, y = two_tone(im_high=1e-3, extra=[(3 * f1 - 2 * f2, 2e-4)])
    with pytest.raises(ExtractError, match="too high"):
        modelfit.two_tone_products(t, y)


def test_law_two_tone_has_a_cubic_slope():
    # the law's IM3 grows 3 dB per dB at low drive, and its IP3 amplitude is 2 / sqrt(1 - 3 b)
    beta = 0.2
    got = []
    for a in (0.01, 0.02):
        t, x = two_tone(a=a)
        fund, im3 = modelfit.two_tone_products(t, modelfit.law(x, beta))
        got.append(20 * np.log10(a * np.sqrt(fund / im3)))
    assert got == pytest.approx([20 * np.log10(2 / np.sqrt(1 - 3 * beta))] * 2, abs=0.02)
