"""Reader for ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`."""
import numpy as np

from .common import ExtractError, read_text


def read_wrdata(path, needed=()):
    """Columns of PATH as {name: array}; complex vectors come back complex.

    Fails on a missing, empty or cut file, a missing header, a line with the wrong
    number of fields, a garbled or non-finite number, or a missing NEEDED name.

    ngspice 45 writes one header line of names, each as ' %-15s' (the scale first:
    `time` or `frequency`), then one line per point of numbers as '% .8e ' and a
    newline. A complex vector takes two columns under the same name (real, imag).
    """
    lines = read_text(path).split("\n")[:-1]
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise ExtractError(f"{path}: no header of vector names (set wr_vecnames)")
    rows = [ln.split() for ln in lines[1:]]
    if not rows:
        raise ExtractError(f"{path}: header only, no data")
    for i, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ExtractError(f"{path} line {i}: {len(row)} fields, header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        bad = next(i for i, row in enumerate(rows, start=2) if not all(map(_is_number, row)))
        raise ExtractError(f"{path} line {bad}: garbled number") from None
    if not np.all(np.isfinite(data)):
        bad = 2 + int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise ExtractError(f"{path} line {bad}: nan or inf")

    cols, k = {}, 0
    while k < len(names):
        name = names[k]
        if name in cols:
            raise ExtractError(f"{path}: vector {name} appears twice (set wr_singlescale)")
        if k + 1 < len(names) and names[k + 1] == name:
            cols[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            cols[name] = data[:, k]
            k += 1
    missing = [n for n in needed if n not in cols]
    if missing:
        raise ExtractError(f"{path}: no column {', '.join(missing)} (has {', '.join(cols)})")
    return cols


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
