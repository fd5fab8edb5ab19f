"""Test runners for ngspice decks and extractors."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent


def run_deck(name, folder, temp=None, **params):
    """Copy CASES/NAME into FOLDER with PARAMS and TEMP set, run it, return FOLDER.

    The deck's `.param NAME = ...` and `.temp` lines are replaced. A missing ngspice
    is a failure, not a skip."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / name).read_text()
    for key, value in params.items():
        text, n = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", text, flags=re.M)
        assert n == 1, f"{name} has no '.param {key} = ' line"
    if temp is not None:
        text, n = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        assert n == 1, f"{name} has no .temp line"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    res = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    if res.returncode != 0 or "rror" in res.stdout + res.stderr:
        pytest.fail(f"ngspice failed on {name}:\n{res.stdout}\n{res.stderr}")
    return folder


def run_cli(module, *args, env=None):
    """`python3 -m tabwakelna.MODULE ARGS` from the project's root, SIGNOFF_DIR only from ENV."""
    root = CASES.parent.parent
    full = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    full["PYTHONPATH"] = str(root)
    full.update(env or {})
    return subprocess.run([sys.executable, "-m", f"tabwakelna.{module}", *map(str, args)],
                          cwd=root, env=full, capture_output=True, text=True, timeout=120)
