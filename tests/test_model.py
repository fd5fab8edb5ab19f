"""The model bench: its logs, IIP3 of the transistor and two-tone files, and the compiled
model against its equations."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from twotonegen import two_tone, write_wrdata

from tabwakelna import model, modelfit
from tabwakelna.common import ExtractError
from tabwakelna.noise import K_B, T0

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = {"rin": 46.0, "lin": 9.8e-9, "cin": 0.43e-12, "en": 0.52e-9, "in": 6e-12, "gm": 0.028,
          "gm3": 0.3, "imax": 6e-3, "rt": 206.0, "lt": 3.55e-9, "ct": 1.18e-12, "av": 0.74,
          "av3": 0.5, "vmax": 0.63, "ro": 10.0, "rbt": 26.8, "cout": 7.6e-12}


def test_error_in_log_fails():
    with pytest.raises(ExtractError, match="no such vector"):
        model.check_log("No. of Data Rows : 926\nError: measure oii integ(TRIG) : no such vector as 'oi'\n", "x")
    with pytest.raises(ExtractError, match="too small"):
        model.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "x")
    model.check_log("No. of Data Rows : 926\n", "x")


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
    assert got["iip3_core_tran_dbm"] == pytest.approx(float(modelfit.dbm_of_amplitude(np.sqrt(4 / 1.5))), abs=0.01)
    assert got["iip3_tran_dbm"] == pytest.approx(float(modelfit.dbm_of_amplitude(np.sqrt(4 / 6))), abs=0.01)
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
    want = float(modelfit.dbm_of_amplitude(np.sqrt(4 / (3 * c))))
    assert modelfit.iip3_of_files(paths) == pytest.approx(want, abs=0.01)


def test_iip3_of_files_wrong_slope_fails(tmp_path):
    # A fixed product whatever the drive: its slope is 1, not 3
    paths = {level: write_wrdata(tmp_path / f"two_tone_{level}",
                                 *two_tone(im_low=1e-6, a=np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))))
             for level in model.TWO_TONE}
    with pytest.raises(ExtractError, match="third-order slope"):
        modelfit.iip3_of_files(paths)


def test_iip3_of_garbled_file_fails(tmp_path):
    paths = {}
    for level in model.TWO_TONE:
        paths[level] = write_wrdata(tmp_path / f"two_tone_{level}", *two_tone(c3=2.0, t1=12e-9))
    text = paths[model.TWO_TONE[0]].read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    paths[model.TWO_TONE[0]].write_text("\n".join(text))
    with pytest.raises(ExtractError, match="garbled"):
        modelfit.iip3_of_files(paths)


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
    k = int(np.argmin(abs(f - modelfit.F0)))
    assert s[k, 1, 0] == pytest.approx(modelfit.model_s21(PARAMS, modelfit.F0), rel=1e-4)   # phase too
    noise = model.read_wrdata(model_dir / "model_noise.dat", ("frequency", "inoise_spectrum"))
    vn2 = PARAMS["en"] ** 2 + (PARAMS["in"] * 50) ** 2
    want = 10 * np.log10(1 + vn2 / (4 * K_B * T0 * 50))
    assert model.nf_db(noise["frequency"], noise["inoise_spectrum"]) == pytest.approx(want, abs=1e-4)


def chain_iip3(p):
    """IIP3 (dBm available) of the model's equations at F0: the two stages' cubics add,
    the follower's referred to nc through the gain to the tank."""
    w0 = 2 * np.pi * modelfit.F0
    h_nc = 1 / abs((50 + modelfit.series_rlc(modelfit.F0, p["rin"], p["lin"], p["cin"])) * w0 * p["cin"])
    g_tank = p["gm"] * abs(modelfit.parallel_rlc(modelfit.F0, p["rt"], p["lt"], p["ct"]))
    scale_core, scale_buf = 2 * p["imax"] / np.pi, 2 * p["vmax"] / np.pi
    c_core = p["gm"] ** 2 / (3 * scale_core ** 2) - p["gm3"] / p["gm"]
    c_buf = p["av"] ** 2 / (3 * scale_buf ** 2) - p["av3"] / p["av"]
    c = c_core + g_tank ** 2 * c_buf
    return float(modelfit.dbm_of_amplitude(np.sqrt(4 / (3 * c)) / h_nc))


def test_compiled_model_two_tone(model_dir):
    tones = {"F1": f"{modelfit.TONES[0]:g}", "F2": f"{modelfit.TONES[1]:g}",
             "TSTART": f"{modelfit.TWO_TONE_WINDOW[0]:g}", "TSTOP": f"{modelfit.TWO_TONE_WINDOW[1]:g}"}
    model.run_ngspice(model.deck("model_tran.sp", model_dir, PARAMS=model_dir / "params.spice",
                                 LEVELS="-40", TWO_TONE=" ".join(map(str, model.TWO_TONE)), **tones))
    got = modelfit.iip3_of_files({p: model_dir / f"two_tone_{p}" for p in model.TWO_TONE})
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
