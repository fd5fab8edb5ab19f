"""Missing, empty, truncated and garbled ngspice output: every extractor fails with `error:`."""
import re

import numpy as np
import pytest

import sparamgen
import wakegen
from runners import run_cli
from tabwakelna import noise, sparams, wake
from tabwakelna.common import ExtractError
from tabwakelna.wrdata import read_wrdata

NOISE_DAT = (" frequency       inoise_spectrum onoise_spectrum\n"
             " 2.44000000e+09  1.57185307e-09  3.93896347e-10 \n")


def good_file(module, folder):
    """A file the module reads without complaint, under its default name."""
    if module == "sparams":
        f = np.linspace(0.1e9, 10e9, 991)
        return sparamgen.write_s2p(folder / "sp.s2p", f, sparamgen.pad(f, 6))
    if module == "noise":
        (folder / "noise.dat").write_text(NOISE_DAT)
        return folder / "noise.dat"
    cols = wakegen.waveforms([(15e-9, 75e-9), (90e-9, 150e-9)], 165e-9, rel=wakegen.step(5e-9))
    return wakegen.write(folder / "wake.dat", cols)


def read(module, path):
    """The module's own reading function, as main() uses it."""
    if module == "sparams":
        return sparams.load_s2p(path)
    need = {"noise": ("frequency", "inoise_spectrum"),
            "wake": ("time", "v(en)", "v(src)", "v(rfout)", "v(rfout_ref)")}[module]
    return read_wrdata(path, need)


def header_only(text):
    lines = text.splitlines(keepends=True)
    return "".join(ln for ln in lines if ln.startswith(("!", "#"))) if lines[0].startswith("!") else lines[0]


def garble(text):
    """Spoil one number in the middle of the data."""
    lines = text.splitlines(keepends=True)
    k = len(lines) - 1 if len(lines) < 8 else len(lines) // 2
    lines[k] = re.sub(r"e([+-])", r"e\1\1", lines[k], count=1)     # 1.5e--03
    return "".join(lines)


def drop_field(text):
    """The last line loses its last number but keeps its end of line."""
    lines = text.splitlines(keepends=True)
    lines[-1] = " ".join(lines[-1].split()[:-1]) + "\n"
    return "".join(lines)


def nan_last(text):
    """The last number of the file reads nan."""
    last = list(re.finditer(r"-?\d\.\d+e[+-]\d+", text))[-1]
    return text[:last.start()] + "nan" + text[last.end():]


SPOILS = {
    "empty": lambda text: "",
    "header only": header_only,
    "cut in a number": lambda text: text[:-9],
    "cut at a field": drop_field,
    "garbled number": garble,
    "nan": lambda text: nan_last(text),
}
MODULES = ["sparams", "noise", "wake"]


@pytest.mark.parametrize("module", MODULES)
def test_good_file_passes(tmp_path, module):
    good_file(module, tmp_path)
    res = run_cli(module, env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    assert all(re.fullmatch(r"\w+ = -?[\d.]+(e[+-]\d+)?", ln) for ln in res.stdout.splitlines())


@pytest.mark.parametrize("module", MODULES)
@pytest.mark.parametrize("spoil", list(SPOILS))
def test_spoilt_file_fails(tmp_path, module, spoil):
    path = good_file(module, tmp_path)
    path.write_text(SPOILS[spoil](path.read_text()))
    res = run_cli(module, path)
    assert res.returncode != 0 and res.stderr.startswith("error:") and res.stdout == "", res
    with pytest.raises(ExtractError):
        read(module, path)


@pytest.mark.parametrize("module", MODULES)
def test_missing_file_fails(tmp_path, module):
    for res in (run_cli(module, tmp_path / "absent"),                     # named, absent
                run_cli(module, env={"SIGNOFF_DIR": str(tmp_path)}),      # default name, absent
                run_cli(module)):                                         # no file, no SIGNOFF_DIR
        assert res.returncode != 0 and res.stderr.startswith("error:") and res.stdout == "", res
    with pytest.raises(ExtractError, match="cannot read"):
        read(module, tmp_path / "absent")


@pytest.mark.parametrize("module, old, new", [
    ("noise", "inoise_spectrum", "onoise_total"),
    ("wake", "v(rfout_ref)", "v(rfout_rf)"),
    ("sparams", "# Hz S RI R 50", "# Hz Y RI R 50"),
])
def test_missing_column_fails(tmp_path, module, old, new):
    path = good_file(module, tmp_path)
    path.write_text(path.read_text().replace(old, new, 1))
    res = run_cli(module, path)
    assert res.returncode != 0 and res.stderr.startswith("error:") and res.stdout == ""


def test_wrdata_without_names_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(NOISE_DAT.split("\n", 1)[1])
    with pytest.raises(ExtractError, match="no header"):
        read_wrdata(path)


def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency       v(out)          v(out)         \n"
                    " 1.00000000e+09  5.00000000e-01 -2.50000000e-01 \n")
    cols = read_wrdata(path, ("v(out)",))
    assert cols["v(out)"] == pytest.approx([0.5 - 0.25j])
    with pytest.raises(ExtractError, match="complex"):
        noise.nf_db(cols["frequency"], cols["v(out)"])


def test_bad_option_fails():
    assert wake.main(["--late-ns", "abc"]) == 1
