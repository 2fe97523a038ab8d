"""measure/datasheet.py on synthetic inputs: the model sweep of tests/cases/synthetic_sweep.csv, the
chain and band figures as their benches print them in a signoff run folder, and the synthetic
chain runs; each curve is a small PNG naming its run, and a missing or garbled input fails."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from measure import MeasureError  # noqa: E402
from measure.datasheet import (band_curve, chain_curve, corners, model_curve,  # noqa: E402
                               read_printed, read_sweep, read_values)
import synthetic_chain as sc  # noqa: E402

SWEEP = ROOT / "tests" / "cases" / "synthetic_sweep.csv"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def chain_values(corner, shift=0.0):
    figures = {}
    for k in range(16):
        figures[f"pout_dbm_{k}"] = 8.0 + shift - 0.1 * k
        figures[f"von_pct_{k}"] = 1.0 + 1.5 * k
    figures["pout_dbm"] = 8.0 + shift
    return figures


BAND = {"code_2400": 2, "pout_dbm_2400": 8.3, "code_2440": 1, "pout_dbm_2440": 8.1,
        "code_2480": 0, "pout_dbm_2480": 7.6, "pout_flat_db": 0.7}


def write_values(signoff_folder, table):
    """table: {(bench, corner): {figure: value}}, each printed into its run folder's command.log,
    with a message line as the measure writes one."""
    for (bench, corner), figures in table.items():
        folder = signoff_folder / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {int(v) if name.startswith('code') else f'{v:.6g}'}"
                 for name, v in figures.items()]
        lines.append(f"measure.{bench}: not measured: skew_ps: sg never fell")
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def full_table():
    table = {("chain", c): chain_values(c, s) for c, s in zip(CORNERS, (0, -2.5, -4.5, 2.5))}
    table[("band", "tt")] = dict(BAND)
    return table


def test_corners_are_the_locked_ones():
    table = corners()
    assert list(table) == list(CORNERS)
    assert table["ss_hot"] == (0.72, 85.0) and table["ff_cold"] == (0.88, 0.0)


def test_model_curve_takes_the_corner_own_supply_and_temperature():
    rows = read_sweep(SWEEP)
    tt = model_curve(rows, "tt", 0.80, 27)
    assert tt["eff_pct"][3] == pytest.approx(6.3)
    assert tt["von_pct"][15] == pytest.approx(17.0)
    assert model_curve(rows, "ss_hot", 0.72, 85)["pout_dbm"][0] == pytest.approx(3.5)


def test_model_curve_with_a_missing_or_repeated_code_fails():
    rows = read_sweep(SWEEP)
    without = [r for r in rows if not (r["corner"] == "tt" and r["code"] == 7)]
    with pytest.raises(MeasureError, match="codes"):
        model_curve(without, "tt", 0.80, 27)
    repeated = rows + [dict(rows[0])]
    with pytest.raises(MeasureError, match="codes"):
        model_curve(repeated, "tt", 0.80, 27)
    with pytest.raises(MeasureError, match="codes"):
        model_curve(rows, "tt", 0.88, 27)


@pytest.mark.parametrize("text, message", [
    ("corner,vdd,temp,code,pout_dbm,eff_pct,von_pct\ntt,0.8,27,0,8,6,2\n", "missing columns: deff_pct"),
    ("corner,vdd,temp,code,pout_dbm,eff_pct,deff_pct,von_pct\ntt,0.8,27,0,8,six,38,2\n",
     "not a number"),
    ("corner,vdd,temp,code,pout_dbm,eff_pct,deff_pct,von_pct\ntt,0.8,27,0,8,6,38\n", "fields"),
    ("corner,vdd,temp,code,pout_dbm,eff_pct,deff_pct,von_pct\ntt,0.8,27,0,nan,6,38,2\n", "nan"),
    ("corner,vdd,temp,code,pout_dbm,eff_pct,deff_pct,von_pct\n", "no rows"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_sweep(tmp_path / "sweep.csv")


def read_all(signoff_folder):
    return read_values(signoff_folder, ("chain", "band"), CORNERS)


def test_values_known_answers(tmp_path):
    write_values(tmp_path, full_table())
    values = read_all(tmp_path)
    assert set(values) == set(full_table())
    chain = chain_curve(values, "ss_hot")
    assert chain["pout_dbm"][10] == pytest.approx(2.5)
    assert chain["von_pct"][4] == pytest.approx(7.0)
    codes, pout = band_curve(values, "tt")
    assert codes == [2, 1, 0]
    assert list(pout) == pytest.approx([8.3, 8.1, 7.6])


def test_chain_curve_with_a_missing_code_fails(tmp_path):
    table = full_table()
    del table[("chain", "tt")]["von_pct_9"]
    del table[("chain", "ss_cold")]
    write_values(tmp_path, table)
    with pytest.raises(MeasureError, match=r"no von_pct at codes \[9\]"):
        chain_curve(read_all(tmp_path), "tt")
    with pytest.raises(MeasureError, match="no chain run folder at ss_cold"):
        chain_curve(read_all(tmp_path), "ss_cold")


def test_band_curve_with_a_missing_frequency_fails(tmp_path):
    table = full_table()
    del table[("band", "tt")]["pout_dbm_2480"]
    write_values(tmp_path, table)
    with pytest.raises(MeasureError, match="pout_dbm_2480"):
        band_curve(read_all(tmp_path), "tt")


@pytest.mark.parametrize("old, new, message", [
    ("pout_dbm_2400 = 8.3", "pout_dbm_2400 = 8.3.1", "not a number"),
    ("pout_dbm_2400 = 8.3", "pout dbm = 8.3", "garbled"),
    ("pout_dbm_2400 = 8.3", "pout_dbm_2400 = nan", "garbled"),
])
def test_garbled_figure_lines_fail(tmp_path, old, new, message):
    write_values(tmp_path, full_table())
    path = tmp_path / "spec" / "band" / "tt" / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        read_printed(path)


def test_a_run_folder_without_its_log_fails(tmp_path):
    write_values(tmp_path, full_table())
    (tmp_path / "spec" / "chain" / "ss_hot" / "command.log").unlink()
    with pytest.raises(MeasureError, match="command.log: missing"):
        read_all(tmp_path)


def test_a_log_without_figures_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("band: run at 2400 MHz failed\n")
    with pytest.raises(MeasureError, match="no figures"):
        read_printed(path)


def plot(signoff_folder, out, *extra):
    return subprocess.run([sys.executable, "-m", "measure.datasheet", str(signoff_folder),
                           str(SWEEP), str(out), "--run", "synthetic test run", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert len(data) < 150_000
    assert b"synthetic test run" in data
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_script_writes_three_small_pngs_naming_their_run(tmp_path):
    signoff_folder = tmp_path / "signoff"
    write_values(signoff_folder, full_table())
    chain_folder = signoff_folder / "spec" / "chain" / "tt"
    sc.write_runs(chain_folder, sc.sweep_runs(), sc.search_run())
    out = tmp_path / "doc"
    out.mkdir()
    result = plot(signoff_folder, out)
    assert result.returncode == 0, result.stderr
    assert png_size(out / "datasheet_code.png") == (900, 320)
    assert png_size(out / "datasheet_band.png") == (400, 300)
    assert png_size(out / "datasheet_waveforms.png") == (750, 300)


def test_script_fails_without_the_chain_runs(tmp_path):
    signoff_folder = tmp_path / "signoff"
    write_values(signoff_folder, full_table())
    result = plot(signoff_folder, tmp_path, "--only", "waveforms")
    assert result.returncode == 1 and "missing" in result.stderr
    assert not (tmp_path / "datasheet_waveforms.png").exists()


def test_script_fails_without_a_band_run(tmp_path):
    table = full_table()
    del table[("band", "tt")]
    write_values(tmp_path / "signoff", table)
    result = plot(tmp_path / "signoff", tmp_path, "--only", "band")
    assert result.returncode == 1 and "no band run folder" in result.stderr


def test_script_fails_on_a_corner_without_chain_figures(tmp_path):
    table = full_table()
    del table[("chain", "ff_cold")]
    write_values(tmp_path / "signoff", table)
    result = plot(tmp_path / "signoff", tmp_path, "--only", "code")
    assert result.returncode == 1 and "no chain run folder at ff_cold" in result.stderr
    assert not (tmp_path / "datasheet_code.png").exists()
