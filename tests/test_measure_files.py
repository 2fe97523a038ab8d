"""Reading chain.dat and ac.dat: a good file reads; a missing, truncated or garbled one fails
with a message that names the fault."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from measure import MeasureError  # noqa: E402
from measure.waveform import AC_NAMES, CHAIN_COLUMNS, read_ac, read_chain  # noqa: E402
import synthetic_chain as sc  # noqa: E402


def small_chain(path, rows=50, columns=CHAIN_COLUMNS):
    """A short wrdata-style file: time in 4 ps steps, column j holding j + row / 1000."""
    cols = {c: j + np.arange(rows) / 1000.0 for j, c in enumerate(columns)}
    cols["time"] = np.arange(rows) * 4e-12
    sc.write_chain(path, cols, columns)
    return cols


def test_chain_reads_every_column(tmp_path):
    cols = small_chain(tmp_path / "chain.dat")
    wf = read_chain(tmp_path / "chain.dat")
    assert set(wf) == set(CHAIN_COLUMNS)
    for name in ("time", "ivdd", "cmp"):
        assert wf[name] == pytest.approx(cols[name], rel=1e-7)


def test_chain_with_a_repeated_time_keeps_the_last_row(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    lines = p.read_text().splitlines(keepends=True)
    # a repeated time point: the row after it takes row 5's time with other values
    fields = lines[7].split()
    fields[0] = lines[6].split()[0]
    lines[7] = " ".join(fields) + "\n"
    p.write_text("".join(lines))
    wf = read_chain(p)
    assert wf["time"].size == 49
    assert wf["gate"][5] == pytest.approx(1.006)


def test_chain_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="chain.dat: missing"):
        read_chain(tmp_path / "chain.dat")


def test_chain_missing_column_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p, columns=tuple(c for c in CHAIN_COLUMNS if c != "ivgd"))
    with pytest.raises(MeasureError, match="missing columns: ivgd"):
        read_chain(p)


def test_chain_header_without_time_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    text = p.read_text()
    p.write_text(text.replace("time", "tine", 1))
    with pytest.raises(MeasureError, match="header must start with 'time'"):
        read_chain(p)


def test_chain_repeated_name_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    text = p.read_text()
    p.write_text(text.replace("drain", "gate", 1))
    with pytest.raises(MeasureError, match="repeated: gate"):
        read_chain(p)


def test_chain_truncated_last_line_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    text = p.read_text()
    p.write_text(text[:-40])          # cut inside the last row: no line end
    with pytest.raises(MeasureError, match="truncated"):
        read_chain(p)


def test_chain_short_row_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    lines = p.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])      # a last row with three numbers missing
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 51: 13 numbers, header has 16 names"):
        read_chain(p)


@pytest.mark.parametrize("garble", ["abc", "1.2e-3x", "--", "1,5"])
def test_chain_non_numeric_text_fails(tmp_path, garble):
    p = tmp_path / "chain.dat"
    small_chain(p)
    lines = p.read_text().splitlines()
    fields = lines[20].split()
    fields[4] = garble
    lines[20] = " ".join(fields)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"line 21: not a number: '{garble}'"):
        read_chain(p)


def test_chain_nan_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    lines = p.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "nan"
    lines[10] = " ".join(fields)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 11 holds nan"):
        read_chain(p)


def test_chain_too_few_rows_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p, rows=1)
    with pytest.raises(MeasureError, match="too few rows: 1"):
        read_chain(p)
    small_chain(p, rows=30)
    with pytest.raises(MeasureError, match="too few rows: 30"):
        read_chain(p, min_rows=100)
    p.write_text(p.read_text().splitlines()[0] + "\n")     # the header alone
    with pytest.raises(MeasureError, match="too few rows: 0"):
        read_chain(p)


def test_chain_empty_file_fails(tmp_path):
    p = tmp_path / "chain.dat"
    p.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_chain(p)


def test_chain_time_running_backwards_fails(tmp_path):
    p = tmp_path / "chain.dat"
    small_chain(p)
    lines = p.read_text().splitlines()
    lines[12], lines[13] = lines[13], lines[12]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="time runs backwards at line 14"):
        read_chain(p)


# ac.dat

def test_ac_reads_every_name(tmp_path):
    p = tmp_path / "ac.dat"
    sc.write_ac(p)
    ac = read_ac(p)
    assert set(ac) == set(AC_NAMES)
    assert ac["cd_f"] == pytest.approx(100e-15)
    assert ac["cbank_f_15"] == pytest.approx(300e-15)
    assert ac["qbank_7"] == pytest.approx(27.0)


def test_ac_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ac.dat: missing"):
        read_ac(tmp_path / "ac.dat")


@pytest.mark.parametrize("name", ["cd_f", "cbank_f_0", "qbank_7", "cbank_f_15"])
def test_ac_missing_name_fails(tmp_path, name):
    p = tmp_path / "ac.dat"
    sc.write_ac(p, {k: v for k, v in sc.AC.items() if k != name})
    with pytest.raises(MeasureError, match=f"missing: {name}$"):
        read_ac(p)


@pytest.mark.parametrize("line, message", [
    ("qbank_3 2O.5", "qbank_3: not a number"),
    ("qbank_3", "expected 'name value'"),
    ("qbank_3 20.5 extra", "expected 'name value'"),
    ("qbank_3 nan", "qbank_3 = nan"),
])
def test_ac_garbled_line_fails(tmp_path, line, message):
    p = tmp_path / "ac.dat"
    sc.write_ac(p)
    lines = [ln if not ln.startswith("qbank_3 ") else line for ln in p.read_text().splitlines()]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_ac(p)


def test_ac_name_given_twice_fails(tmp_path):
    p = tmp_path / "ac.dat"
    sc.write_ac(p)
    p.write_text(p.read_text() + "cd_f 1e-13\n")
    with pytest.raises(MeasureError, match="cd_f given twice"):
        read_ac(p)


def test_ac_truncated_last_line_fails(tmp_path):
    p = tmp_path / "ac.dat"
    sc.write_ac(p)
    p.write_text(p.read_text()[:-5])
    with pytest.raises(MeasureError, match="truncated"):
        read_ac(p)
