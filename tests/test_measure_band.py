"""The band bench's figures on synthetic search runs with known answers (tests/cases/
synthetic_chain.py, its time axis scaled to each LO frequency), in memory and through
`python3 -m measure.band` on files."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from measure import MeasureError  # noqa: E402
from measure.band import measure_band, pout_spread  # noqa: E402
import synthetic_chain as sc  # noqa: E402

PDC_MW = 35.1       # the synthetic rails: 0.8 V x 30 mA + 1.65 V x 6 mA + 1.2 V x 1 mA


def search_at(mhz, pout_dbm=10.0, **kw):
    """A synthetic search run at mhz with Pout = pout_dbm (1 V at out is 10 dBm)."""
    kw.setdefault("amplitude", 10 ** ((pout_dbm - 10.0) / 20))
    cols = sc.search_run(**kw)
    cols["time"] = cols["time"] * sc.F0 / (mhz * 1e6)
    return cols


@pytest.fixture(scope="module")
def band():
    return {2400: search_at(2400, 10.0, code=9), 2440: search_at(2440, 9.5, code=10),
            2480: search_at(2480, 9.0, code=11, von=5.0)}


def test_known_answers(band):
    fig, errors = measure_band(band)
    assert errors == []
    assert (fig["code_2400"], fig["code_2440"], fig["code_2480"]) == (9, 10, 11)
    assert fig["pout_dbm_2400"] == pytest.approx(10.0, abs=0.01)
    assert fig["pout_dbm_2440"] == pytest.approx(9.5, abs=0.01)
    assert fig["pout_dbm_2480"] == pytest.approx(9.0, abs=0.01)
    assert fig["pout_flat_db"] == pytest.approx(1.0, abs=0.01)
    assert fig["eff_pct_2400"] == pytest.approx(100 * 10.0 / PDC_MW, abs=0.05)
    assert fig["von_pct_2440"] == pytest.approx(6.5, abs=1e-6)
    assert fig["von_pct_2480"] == pytest.approx(5.0, abs=1e-6)


def test_pout_that_halves_at_one_edge_spreads_3_db(band):
    runs = {**band, 2400: search_at(2400, 9.5 - 10 * math.log10(2), code=9)}
    fig, errors = measure_band(runs)
    assert errors == []
    assert fig["pout_flat_db"] == pytest.approx(3.01, abs=0.02)


@pytest.mark.parametrize("pouts", [(10.0, 9.5, 9.2), (9.2, 9.5, 10.0), (9.5, 10.0, 9.2)])
def test_spread_is_highest_minus_lowest_in_any_order(pouts):
    runs = {m: search_at(m, p) for m, p in zip((2400, 2440, 2480), pouts)}
    fig, errors = measure_band(runs)
    assert errors == []
    assert fig["pout_flat_db"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("pouts, spread", [([3.0, 1.0], 2.0), ([1.0, 3.0], 2.0),
                                           ([1.0, -1.5, 0.5], 2.5), ([-1.5, 1.0, 0.5], 2.5)])
def test_pout_spread_both_orders(pouts, spread):
    assert pout_spread(pouts) == pytest.approx(spread)


def test_pout_spread_needs_two_frequencies():
    with pytest.raises(MeasureError, match="two at least"):
        pout_spread([9.0])


def test_a_run_at_the_wrong_frequency_is_not_read_as_the_right_one(band):
    runs = {**band, 2400: band[2480]}
    fig, errors = measure_band(runs)
    assert errors or abs(fig["pout_dbm_2400"] - 9.0) > 0.5


def test_missing_frequency_fails_and_leaves_the_spread_out(band):
    runs = {m: band[m] for m in (2400, 2440)}
    fig, errors = measure_band(runs)
    assert errors == ["2480 MHz: no search run"]
    assert "pout_flat_db" not in fig and fig["code_2400"] == 9


def test_search_that_never_finished_fails(band):
    runs = {**band, 2440: search_at(2440, done_cycles=None)}
    fig, errors = measure_band(runs)
    assert len(errors) == 1 and errors[0].startswith("2440 MHz: code_search: done never rose")
    assert "pout_flat_db" not in fig


def test_no_output_fails_pout(band):
    runs = {**band, 2480: search_at(2480, amplitude=0.0)}
    fig, errors = measure_band(runs)
    assert len(errors) == 1 and errors[0].startswith("2480 MHz: pout_dbm")
    assert "pout_flat_db" not in fig and "pout_dbm_2480" not in fig


def write_band(folder, runs):
    for mhz, cols in runs.items():
        (folder / f"run_{mhz}").mkdir(parents=True, exist_ok=True)
        sc.write_chain(folder / f"run_{mhz}" / "search.dat", cols, sc.SEARCH_COLUMNS)


def post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "-m", "measure.band"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


def test_script_prints_every_figure(tmp_path, band):
    write_band(tmp_path, band)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    fig = printed(result.stdout)
    assert len(fig) == 13
    assert fig["pout_flat_db"] == pytest.approx(1.0, abs=0.01)
    assert fig["code_2480"] == 11 and fig["pout_dbm_2440"] == pytest.approx(9.5, abs=0.01)


def test_script_fails_on_a_missing_run(tmp_path, band):
    write_band(tmp_path, {m: band[m] for m in (2400, 2480)})
    result = post(tmp_path)
    assert result.returncode == 1
    assert "2440 MHz" in result.stderr and "missing" in result.stderr
    assert "pout_flat_db" not in result.stdout


def test_script_fails_on_a_garbled_run(tmp_path, band):
    write_band(tmp_path, band)
    path = tmp_path / "run_2400" / "search.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("".join(lines))
    result = post(tmp_path)
    assert result.returncode == 1
    assert "2400 MHz" in result.stderr and "not a number" in result.stderr
    assert "pout_flat_db" not in result.stdout


def test_script_fails_on_a_truncated_run(tmp_path, band):
    write_band(tmp_path, band)
    path = tmp_path / "run_2480" / "search.dat"
    path.write_text(path.read_text()[:-30])
    result = post(tmp_path)
    assert result.returncode == 1 and "2480 MHz" in result.stderr


def test_script_fails_without_a_run_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.band"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "no run folder" in result.stderr
