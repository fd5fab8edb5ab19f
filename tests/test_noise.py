"""NF of a matched attenuator through ngspice, at 27 C and 105 C."""
import numpy as np
import pytest

from runners import run_cli, run_deck
from tabwakelna import noise
from tabwakelna.common import ExtractError


def pad_nf_db(loss_db, temp_c):
    """Known answer: a matched pad of loss L at T against a 290 K source, F = 1 + (L-1) T / 290 K."""
    loss = 10 ** (loss_db / 10)
    return 10 * np.log10(1 + (loss - 1) * (temp_c + 273.15) / 290.0)


@pytest.mark.parametrize("loss_db", [6, 10])
@pytest.mark.parametrize("temp_c", [27, 105])
def test_ngspice_pad(tmp_path, loss_db, temp_c):
    run_deck("pad_noise.cir", tmp_path, temp=temp_c, loss_db=loss_db)
    res = run_cli("noise", tmp_path / "noise.dat")
    assert res.returncode == 0, res.stderr
    name, value = res.stdout.strip().split(" = ")
    assert name == "nf_db"
    # 0.003 dB: the 290 K vs 300 K source (0.11..0.15 dB here) or a factor of 2 fails.
    assert float(value) == pytest.approx(pad_nf_db(loss_db, temp_c), abs=3e-3)


def test_noise_factor_known_answer():
    # 4 k 290 K 50 ohm = 8.0075642e-19 V^2/Hz: inoise of that square root adds F by 1 (NF 3.0103 dB).
    v = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise.noise_factor(v) == pytest.approx(2.0, rel=1e-12)
    assert noise.nf_db([2.44e9], [v]) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise.nf_db([2.44e9], [v], rs=25.0) == pytest.approx(10 * np.log10(3), abs=1e-9)
    assert noise.nf_db([2.44e9], [0.0]) == 0.0


def test_picks_2g44_among_points():
    f = np.array([2.0e9, 2.44e9, 3.0e9])
    v = np.sqrt(4 * 1.380649e-23 * 290 * 50) * np.array([3.0, 1.0, 3.0])
    assert noise.nf_db(f, v) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_missing_2g44_fails():
    with pytest.raises(ExtractError, match="no point at 2.44 GHz"):
        noise.nf_db(np.array([2.43e9, 2.45e9]), np.array([1e-9, 1e-9]))


def test_cli_prefix_names_a_second_run(tmp_path):
    run_deck("pad_noise.cir", tmp_path, temp=27, loss_db=6)
    res = run_cli("noise", "--prefix", "lg_", tmp_path / "noise.dat")
    assert res.returncode == 0, res.stderr
    name, value = res.stdout.strip().split(" = ")
    assert name == "lg_nf_db"
    assert float(value) == pytest.approx(pad_nf_db(6, 27), abs=3e-3)
