"""S21, S11, S22, K and mu: ngspice attenuators and ports, synthetic worst-of sweeps."""
import numpy as np
import pytest

import sparamgen
from runners import run_cli, run_deck
from tabwakelna import sparams
from tabwakelna.common import ExtractError

F = np.linspace(0.1e9, 10e9, 991)      # the decks' sweep: 10 MHz steps


def pad_answers(loss_db):
    """Known answers of a matched attenuator, without scikit-rf: |S21|^2 = 1/L."""
    g = 10 ** (-loss_db / 10)
    return {"s21_db": -loss_db, "k_min": (1 + g * g) / (2 * g), "mu_min": 1 / g}


@pytest.mark.parametrize("loss_db", [6, 10])
def test_ngspice_pad(tmp_path, loss_db):
    run_deck("pad_sp.cir", tmp_path, loss_db=loss_db)
    figs = sparams.figures(*sparams.load_s2p(tmp_path / "sp.s2p"))
    want = pad_answers(loss_db)
    assert figs["s21_db"] == pytest.approx(want["s21_db"], abs=1e-4)
    assert figs["k_min"] == pytest.approx(want["k_min"], rel=1e-5)
    assert figs["mu_min"] == pytest.approx(want["mu_min"], rel=1e-5)
    assert figs["s11_max_db"] < -250 and figs["s22_db"] < -250   # matched: only rounding left
    assert figs["s22_max_db"] < -250


def test_ngspice_matched_and_shorted_port(tmp_path):
    run_deck("port_sp.cir", tmp_path / "m", rterm=50)
    run_deck("port_sp.cir", tmp_path / "s", rterm="1u")
    matched = sparams.figures(*sparams.load_s2p(tmp_path / "m" / "sp.s2p"))
    shorted = sparams.figures(*sparams.load_s2p(tmp_path / "s" / "sp.s2p"))
    assert matched["s11_max_db"] == -300.0                       # |S11| = 0 clipped, finite
    assert shorted["s11_max_db"] == pytest.approx(0.0, abs=1e-4)
    assert all(np.isfinite(v) for v in list(matched.values()) + list(shorted.values()))


def test_ngspice_matched_and_shorted_output_port(tmp_path):
    run_deck("port_sp.cir", tmp_path / "m", rterm2=50)
    run_deck("port_sp.cir", tmp_path / "s", rterm2="1u")
    run_deck("port_sp.cir", tmp_path / "h", rterm2=150)
    matched = sparams.figures(*sparams.load_s2p(tmp_path / "m" / "sp.s2p"))
    shorted = sparams.figures(*sparams.load_s2p(tmp_path / "s" / "sp.s2p"))
    high = sparams.figures(*sparams.load_s2p(tmp_path / "h" / "sp.s2p"))
    assert matched["s22_max_db"] == -300.0
    assert shorted["s22_max_db"] == pytest.approx(0.0, abs=1e-4)
    assert high["s22_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)   # (150-50)/(150+50)
    assert shorted["s11_max_db"] == -300.0                       # port 1 untouched


def test_cli_prints_figures(tmp_path):
    run_deck("pad_sp.cir", tmp_path, loss_db=6)
    res = run_cli("sparams", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert list(figs) == ["s21_db", "s11_max_db", "s22_db", "s22_max_db", "k_min", "mu_min"]
    assert float(figs["s21_db"]) == pytest.approx(-6.0, abs=1e-4)


def test_cli_prefix_names_a_second_sweep(tmp_path):
    run_deck("pad_sp.cir", tmp_path, loss_db=6)
    res = run_cli("sparams", "--prefix", "pl0_", str(tmp_path / "sp.s2p"))
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert list(figs) == ["pl0_s21_db", "pl0_s11_max_db", "pl0_s22_db", "pl0_s22_max_db",
                          "pl0_k_min", "pl0_mu_min"]
    assert float(figs["pl0_s21_db"]) == pytest.approx(-6.0, abs=1e-4)


def test_cli_step_from_a_first_sweep(tmp_path):
    run_deck("pad_sp.cir", tmp_path / "hg", loss_db=6)
    run_deck("pad_sp.cir", tmp_path / "lg", loss_db=23)
    res = run_cli("sparams", "--prefix", "lg_", "--step-from", str(tmp_path / "hg" / "sp.s2p"),
                  str(tmp_path / "lg" / "sp.s2p"))
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert list(figs)[-1] == "lg_step_db"
    assert float(figs["lg_s21_db"]) == pytest.approx(-23.0, abs=1e-4)
    assert float(figs["lg_step_db"]) == pytest.approx(17.0, abs=1e-4)


def test_cli_missing_step_reference_fails(tmp_path):
    run_deck("pad_sp.cir", tmp_path, loss_db=6)
    res = run_cli("sparams", "--step-from", str(tmp_path / "nothing.s2p"), str(tmp_path / "sp.s2p"))
    assert res.returncode == 1 and "error:" in res.stderr and not res.stdout


def test_cli_missing_second_sweep_fails(tmp_path):
    res = run_cli("sparams", "--prefix", "pl0_", str(tmp_path / "sp_pl0.s2p"))
    assert res.returncode == 1 and "error:" in res.stderr and not res.stdout


def test_ngspice_unilateral_amplifier(tmp_path):
    run_deck("amp_sp.cir", tmp_path, gm=0.1)
    f, s = sparams.load_s2p(tmp_path / "sp.s2p")
    assert s[:, 1, 0] == pytest.approx(2.5) and np.all(s[:, 0, 1] == 0)
    assert sparams.figures(f, s)["s21_db"] == pytest.approx(20 * np.log10(2.5), abs=1e-5)


def test_s21_and_s12_columns_in_file(tmp_path):
    s = sparamgen.pad(F, 6)
    s[:, 1, 0], s[:, 0, 1] = 5.0 * np.exp(-2j * np.pi * F * 1e-10), 0.01   # 100 ps delay
    s[:, 0, 0] = 0.1 * F / 10e9
    f, s_read = sparams.load_s2p(sparamgen.write_s2p(tmp_path / "sp.s2p", F, s))
    assert s_read == pytest.approx(s, abs=1e-6)
    assert sparams.figures(f, s_read)["s21_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-5)


def test_k_and_mu_of_a_reflective_network():
    # S11 = 0.5j, S22 = 0.3, S21 = S12 = 0.5: D = -0.25 + 0.15j, |D|^2 = 0.085,
    # K = (1 - 0.25 - 0.09 + 0.085) / (2 * 0.25) = 1.49,
    # mu = 0.75 / (|0.3 - D conj(0.5j)| + 0.25) = 0.75 / (|0.225 - 0.125j| + 0.25) = 1.47815.
    s = np.array([[[0.5j, 0.5], [0.5, 0.3]]])
    assert sparams.rollett_k(s)[0] == pytest.approx(1.49, rel=1e-12)
    assert sparams.edwards_mu(s)[0] == pytest.approx(0.75 / (abs(0.225 - 0.125j) + 0.25), rel=1e-12)
    assert sparams.edwards_mu(s)[0] == pytest.approx(1.47815, abs=1e-5)


def test_known_answers_without_files():
    s = sparamgen.pad(F, 6)
    assert sparams.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert sparams.db20(0.0) == -300.0
    k = sparams.rollett_k(s)
    assert k == pytest.approx((1 + 10 ** -1.2) / (2 * 10 ** -0.6), rel=1e-12)
    # A lossless matched line (|S21| = 1) is the edge of stability: K = mu = 1.
    line = sparamgen.pad(F, 0.0)
    assert sparams.rollett_k(line) == pytest.approx(1.0) and sparams.edwards_mu(line) == pytest.approx(1.0)


def test_s21_interpolates_between_points():
    f = np.array([2.43e9, 2.45e9])
    s21 = np.array([0.1, 0.3 + 0.2j])
    assert sparams.interp_complex(f, s21, 2.44e9) == pytest.approx(0.2 + 0.1j)
    with pytest.raises(ExtractError, match="outside the sweep"):
        sparams.interp_complex(f, s21, 2.46e9)


@pytest.mark.parametrize("worst_at", ["low", "high"])
def test_s11_worst_at_either_band_edge(worst_at):
    # |S11| rises linearly towards one band edge, which falls between sweep points:
    # the interpolated edge value is the answer, not the last point inside.
    f = np.arange(2.307e9, 2.6e9, 10e6)       # both edges fall 6.5 to 7 MHz from a sweep point
    lo, hi = sparams.BAND
    ramp = (f - lo) / (hi - lo) if worst_at == "high" else (hi - f) / (hi - lo)
    s11 = -(0.05 + 0.25 * ramp) + 0j          # |S11| 0.05 at one edge, 0.30 at the other
    assert sparams.band_max_db(f, s11) == pytest.approx(20 * np.log10(0.30), abs=1e-9)
    inside = (f >= lo) & (f <= hi)
    assert sparams.band_max_db(f, s11) > np.max(sparams.db20(s11[inside])) + 0.3


@pytest.mark.parametrize("worst_at", ["low", "high"])
def test_s22_worst_at_either_band_edge(worst_at):
    f = np.arange(2.307e9, 2.6e9, 10e6)
    lo, hi = sparams.BAND
    ramp = (f - lo) / (hi - lo) if worst_at == "high" else (hi - f) / (hi - lo)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.1
    s[:, 1, 1] = 0.1 + 0.2 * ramp                              # 0.1 at one edge, 0.3 at the other
    s[:, 0, 0] = 0.9                                           # S11 must not leak into S22
    f_full = np.concatenate([np.arange(0.1e9, 2.3e9, 10e6), f, np.arange(2.6e9, 10.01e9, 10e6)])
    s_full = np.concatenate([np.repeat(s[:1], 220, 0), s, np.repeat(s[-1:], len(f_full) - 220 - len(f), 0)])
    figs = sparams.figures(f_full, s_full)
    assert figs["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-9)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-9)


@pytest.mark.parametrize("at", [0, -1])
def test_k_and_mu_minimum_at_either_end(at):
    s = sparamgen.pad(F, 6)
    s[at, 1, 0] = s[at, 0, 1] = 10 ** (-1 / 20)       # one 1 dB point: K and mu fall there
    figs = sparams.figures(F, s)
    assert figs["k_min"] == pytest.approx(pad_answers(1)["k_min"], rel=1e-12)
    assert figs["mu_min"] == pytest.approx(pad_answers(1)["mu_min"], rel=1e-12)


def test_unstable_point_reads_below_one():
    s = sparamgen.pad(F, 6)
    s[500, 0, 0] = 1.2                                 # reflection gain at one point
    figs = sparams.figures(F, s)
    assert figs["k_min"] < 0.5 and figs["mu_min"] < 0     # a swapped sign would read > 1


@pytest.mark.parametrize("f, match", [
    (np.arange(2.42e9, 10e9 + 1, 10e6), "does not cover"),            # band not covered
    (np.array([0.1e9, 2.39e9, 2.44e9, 2.49e9, 10e9]), "only 1 sweep point"),
    (np.arange(0.1e9, 9.0e9 + 1, 10e6), "does not cover 0.1..10 GHz"),  # K range not covered
])
def test_short_sweeps_fail(f, match):
    with pytest.raises(ExtractError, match=match):
        sparams.figures(f, sparamgen.pad(f, 6))


def test_nan_fails():
    s = sparamgen.pad(F, 6)
    s[10, 1, 0] = np.nan
    with pytest.raises(ExtractError, match="nan"):
        sparams.figures(F, s)


def test_non_50_ohm_reference_fails(tmp_path):
    path = sparamgen.write_s2p(tmp_path / "sp.s2p", F, sparamgen.pad(F, 6))
    path.write_text(path.read_text().replace("# Hz S RI R 50", "# Hz S RI R 75"))
    with pytest.raises(ExtractError, match="50 ohm"):
        sparams.load_s2p(path)
