"""Readers of the chain runs' wrdata tables and name-value files; a partial file fails."""
import io
import math
from pathlib import Path

import numpy as np

from . import MeasureError

# the wrdata vectors of a chain run (currents: delivered by each supply, > 0 = the rail delivers
# power); the search run adds its start and done pins
CHAIN_COLUMNS = (
    "time", "gate", "drain", "sg", "out", "vdd", "ivdd", "vgd", "ivgd", "vlo", "ivlo",
    "code0", "code1", "code2", "code3", "cmp",
)
SEARCH_COLUMNS = CHAIN_COLUMNS + ("start", "done")

# the deck's .ac results: switch drain capacitance, bank capacitance and Q per code
N_CODES = 16
AC_NAMES = ("cd_f",) + tuple(f"cbank_f_{k}" for k in range(N_CODES)) \
    + tuple(f"qbank_{k}" for k in range(N_CODES))


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the deck did not write it)")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line cut off (no line end): the file is truncated")
    return path, text


def _first_bad_line(body, width):
    """The first data line that is short or not numeric, for the error message."""
    for num, line in enumerate(body.splitlines(), 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return (f"line {num}: {len(fields)} numbers, header has {width} names: "
                    "row short or garbled")
        for word in fields:
            try:
                float(word)
            except ValueError:
                return f"line {num}: not a number: {word!r}"
    return "a data line is not numeric"


def read_chain(path, columns=CHAIN_COLUMNS, min_rows=2):
    """Columns of a wrdata file as {name: array}. Rows at a repeated time keep the last one."""
    path, text = _text(path)
    header, _, body = text.partition("\n")
    names = header.split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time' (wr_vecnames), "
                           f"got {header[:60]!r}")
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise MeasureError(f"{path}: header names repeated: {', '.join(repeated)}")
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns: {', '.join(missing)}")
    if not body.strip():
        raise MeasureError(f"{path}: too few rows: 0 (at least {min_rows} needed)")
    try:
        data = np.loadtxt(io.StringIO(body), dtype=float, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: {_first_bad_line(body, len(names))}") from None
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path}: too few rows: {data.shape[0]} (at least {min_rows} needed)")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} numbers a row, header has {len(names)} names")
    # file line numbers below: the header is line 1, data row i is line i + 2
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0] + 2} holds nan or inf")
    t = data[:, 0]
    back = np.nonzero(np.diff(t) < 0)[0]
    if back.size:
        raise MeasureError(f"{path}: time runs backwards at line {back[0] + 3}")
    keep = np.append(np.diff(t) > 0, True)
    data = data[keep]
    return {n: data[:, i].copy() for i, n in enumerate(names) if n in columns}


def read_ac(path, names=AC_NAMES):
    """The `name value` lines of ac.dat as {name: float}; every name in `names` must be there."""
    path, text = _text(path)
    values = {}
    for num, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {num}: expected 'name value', got {line[:60]!r}")
        name, word = fields
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: line {num}: {name}: not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {num}: {name} = {word}")
        if name in values:
            raise MeasureError(f"{path}: line {num}: {name} given twice")
        values[name] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"{path}: missing: {', '.join(missing)}")
    return values
