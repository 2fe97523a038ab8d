"""The chain bench's figures on synthetic runs with known answers (tests/cases/synthetic_chain.py),
in memory and through `python3 -m measure.chain` on files."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from measure import MeasureError  # noqa: E402
from measure.chain import check_ac, code_ref, measure_chain  # noqa: E402
import synthetic_chain as sc  # noqa: E402

T = sc.T


@pytest.fixture(scope="module")
def sweep():
    return sc.sweep_runs()


@pytest.fixture(scope="module")
def search():
    return sc.search_run()


def measured(runs, search, ac=sc.AC):
    return measure_chain({k: dict(v) for k, v in runs.items()}, dict(search), ac, sc.F0)


def test_known_answers(sweep, search):
    fig, errors = measured(sweep, search)
    assert errors == []
    assert fig["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert fig["pdc_mw"] == pytest.approx(35.1, abs=0.01)
    assert fig["pvgd_mw"] == pytest.approx(9.9, abs=0.01)
    assert fig["pvlo_mw"] == pytest.approx(1.2, abs=0.01)
    assert fig["eff_pct"] == pytest.approx(100 * 10 / 35.1, abs=0.05)
    assert fig["drain_eff_pct"] == pytest.approx(100 * 10 / 24, abs=0.05)
    assert fig["von_pct"] == pytest.approx(6.5, abs=1e-6)
    assert fig["von_mid_pct"] == pytest.approx(6.0, abs=1e-6)
    for k, v in enumerate(sc.SWEEP):
        assert fig[f"von_pct_{k}"] == pytest.approx(v, abs=1e-6)
        assert fig[f"pout_dbm_{k}"] == pytest.approx(10.0, abs=0.01)
        assert fig[f"cmp_{k}"] == int(v < 8.0)
    assert fig["code_ref"] == 10 and fig["code_search"] == 10 and fig["code_cmp"] == 10
    assert fig["code_error_lsb"] == 0 and fig["saturated"] == 0
    assert fig["skew_ps"] == pytest.approx(3.0, abs=0.01)
    assert fig["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert fig["vds_peak_v"] == pytest.approx(0.21 * 0.8 + 2.5, abs=0.01)
    assert fig["cd_ff"] == pytest.approx(100)
    c1 = 0.01 / (math.pi * 2 * math.pi * sc.F0 * 0.8 ** 2)
    assert fig["c1_ff"] == pytest.approx(c1 * 1e15, rel=2e-3)
    assert fig["cd_share"] == pytest.approx(100e-15 / c1, rel=2e-3)
    assert fig["zvs_share"] == pytest.approx(100 / (100 + 250))       # cbank at code_ref 10
    assert fig["cbank_ff_3"] == pytest.approx(180) and fig["qbank_3"] == pytest.approx(23)


def test_cd_share_doubles_when_pout_halves(sweep):
    fig, errors = measured(sweep, sc.search_run(amplitude=1 / math.sqrt(2)))
    assert errors == []
    base, _ = measured(sweep, sc.search_run())
    assert fig["cd_share"] == pytest.approx(2 * base["cd_share"], rel=1e-3)


@pytest.mark.parametrize("skew", [4e-12, -4e-12])
def test_skew_sign(sweep, skew):
    fig, errors = measured(sweep, sc.search_run(skew=skew))
    assert errors == []
    assert fig["skew_ps"] == pytest.approx(skew * 1e12, abs=0.01)


def test_duty_is_the_gate_high_share(sweep):
    fig, errors = measured(sweep, sc.search_run(duty=0.44))
    assert errors == []
    assert fig["duty_pct"] == pytest.approx(44.0, abs=0.01)


def test_a_rail_taking_power_counts_negative(sweep, search):
    # vlo's current reversed: its 1.2 mW is taken, not delivered: 24 + 9.9 - 1.2 mW
    cols = dict(search)
    cols["ivlo"] = -cols["ivlo"]
    fig, _ = measured(sweep, cols)
    assert fig["pdc_mw"] == pytest.approx(32.7, abs=0.01)
    assert fig["drain_eff_pct"] == pytest.approx(100 * 10 / 24, abs=0.05)


@pytest.mark.parametrize("in_sweep, in_search", [(3.3, 3.1), (3.1, 3.3)])
def test_vds_peak_is_the_highest_of_every_run(sweep, search, in_sweep, in_search):
    runs = dict(sweep)
    runs[4] = dict(runs[4])
    runs[4]["drain"] = runs[4]["drain"].copy()
    runs[4]["drain"][np.searchsorted(runs[4]["time"], 11 * T)] = in_sweep     # burst start
    cols = dict(search)
    cols["drain"] = cols["drain"].copy()
    cols["drain"][np.searchsorted(cols["time"], 760 * T)] = in_search          # window
    fig, _ = measured(runs, cols)
    assert fig["vds_peak_v"] == pytest.approx(3.3)


@pytest.mark.parametrize("von, ref", [
    ({2: 5.0, 9: 7.0, 5: 1.0}, 9),
    ({9: 1.0, 2: 7.9, 5: 3.0}, 9),
    ({0: 7.99, 15: 0.5}, 15),
    ({15: 7.0, 0: 1.0}, 15),
    ({0: 2.0}, 0),
    ({4: 7.99, 3: 2.0, 11: 6.0, 12: 8.0}, 11),
])
def test_code_ref_is_the_largest_code_below_threshold(von, ref):
    full = {k: 12.0 + k for k in range(16)}          # above 8 % unless listed
    full.update(von)
    assert code_ref(full) == ref
    assert code_ref(dict(reversed(list(full.items())))) == ref


def test_code_ref_fails_when_no_code_is_below_threshold():
    with pytest.raises(MeasureError, match="code_ref: no code .* below 8.0 %"):
        code_ref({k: 8.0 + k for k in range(16)})


@pytest.mark.parametrize("cmp, want", [
    ([1] * 7 + [0] * 9, 6),
    ([0] * 9 + [1] * 7, 15),
    ([1, 0, 1, 0] + [0] * 12, 2),
])
def test_code_cmp_is_the_largest_code_the_comparator_calls_below(search, cmp, want):
    fig, _ = measured(sc.sweep_runs(cmp=cmp), search)
    assert fig["code_cmp"] == want
    for k in range(16):
        assert fig[f"cmp_{k}"] == cmp[k]


def test_comparator_above_everywhere_leaves_code_cmp_unmeasured(search):
    fig, errors = measured(sc.sweep_runs(cmp=[0] * 16), search)
    assert "code_cmp" not in fig
    assert "code_cmp: the comparator said 'above' at every forced code" in errors


def test_reversed_sweep_moves_code_ref_and_error(search):
    fig, errors = measured(sc.sweep_runs(list(reversed(sc.SWEEP))), search)
    assert errors == []
    assert fig["code_ref"] == 15
    assert fig["code_search"] == 10 and fig["code_error_lsb"] == 5


@pytest.mark.parametrize("code, saturated", [(0, 1), (15, 1), (14, 0), (1, 0)])
def test_saturated_at_bank_ends(sweep, code, saturated):
    fig, errors = measured(sweep, sc.search_run(code=code))
    assert errors == []
    assert fig["code_search"] == code and fig["saturated"] == saturated
    assert fig["code_error_lsb"] == abs(code - 10)


def test_no_code_below_threshold_fails(search):
    fig, errors = measured(sc.sweep_runs([9.0 + k for k in range(16)]), search)
    assert any(e.startswith("code_ref: no code") for e in errors)
    for name in ("code_ref", "code_error_lsb", "zvs_share"):
        assert name not in fig
    assert "pout_dbm" in fig and "cd_share" in fig          # the rest is still measured


def test_done_never_rose_fails(sweep):
    fig, errors = measured(sweep, sc.search_run(done_cycles=None))
    assert any("done never rose after start" in e for e in errors)
    for name in ("code_search", "code_error_lsb", "pout_dbm", "von_pct", "skew_ps", "cd_share"):
        assert name not in fig
    assert fig["code_ref"] == 10                             # the sweep is still measured


def test_done_before_start_does_not_count(sweep):
    run = sc.Run(searched=True, end_cycles=770)
    cols = run.waveforms()
    cols["done"] = run.level(cols["time"], [15 * T])         # rose before start (20 T)
    _, errors = measured(sweep, cols)
    assert any("done never rose after start" in e for e in errors)


def test_forced_code_not_held_fails(sweep, search):
    runs = dict(sweep)
    runs[5] = dict(runs[5])
    t = runs[5]["time"]
    runs[5]["code2"] = np.where(t > 40 * T, 0.0, runs[5]["code2"])      # code 5 reads as 1
    fig, errors = measured(runs, search)
    assert any(e.startswith("code 5: the code pins read 1") for e in errors)
    assert "von_pct_5" not in fig and "code_ref" not in fig and "vds_peak_v" not in fig


def test_run_cut_short_fails(sweep, search):
    cols = {k: v[: v.size * 20 // 770] for k, v in search.items()}     # ends at 20 T
    fig, errors = measured(sweep, cols)
    assert any(e.startswith("code_search: start never rose") for e in errors)


def test_coarse_grid_fails(sweep, search):
    runs = dict(sweep)
    runs[3] = {k: v[::4] for k, v in runs[3].items()}                   # 10 rows a cycle
    fig, errors = measured(runs, search)
    assert any(e.startswith("code 3: too few rows") for e in errors)


@pytest.mark.parametrize("name, value, message", [
    ("cbank_f_0", 2.99792e8, "cbank_f_0 = 2.99792e\\+08 F is no capacitance"),
    ("cd_f", -1e-15, "cd_f = -1e-15 F is no capacitance"),
    ("cbank_f_15", 0.0, "cbank_f_15 = 0 F is no capacitance"),
    ("qbank_4", -3.0, "qbank_4 = -3: a bank's Q must be positive"),
])
def test_implausible_ac_values_fail(name, value, message):
    check_ac(sc.AC)
    with pytest.raises(MeasureError, match=message):
        check_ac(dict(sc.AC, **{name: value}))


def test_sg_that_never_falls_fails_skew_only(sweep, search):
    cols = dict(search)
    cols["sg"] = np.full_like(cols["sg"], 1.2)
    fig, errors = measured(sweep, cols)
    assert errors == ["skew_ps: sg falling through vlo/2: no event at all"]
    assert fig["pout_dbm"] == pytest.approx(10.0, abs=0.01) and fig["code_search"] == 10


def test_no_output_fails_pout(sweep, search):
    cols = dict(search)
    cols["out"] = np.zeros_like(cols["out"])
    fig, errors = measured(sweep, cols)
    assert any(e.startswith("pout_dbm, pdc_mw: search window: Pout 0 W") for e in errors)
    assert "cd_share: not measured, needs pout_dbm" in errors
    for name in ("pout_dbm", "eff_pct", "drain_eff_pct", "cd_share"):
        assert name not in fig


def post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "-m", "measure.chain"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(stdout):
    lines = [ln.split(" = ") for ln in stdout.splitlines()]
    assert all(len(parts) == 2 for parts in lines), stdout
    return {name: float(value) for name, value in lines}


def test_post_script_prints_every_figure(tmp_path, sweep, search):
    sc.write_runs(tmp_path, sweep, search)
    res = post(tmp_path)
    assert res.returncode == 0, res.stderr
    assert res.stderr == ""
    fig = printed(res.stdout)
    assert len(fig) == 20 + 5 * 16
    assert fig["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert fig["code_ref"] == 10 and fig["code_search"] == 10
    assert fig["von_pct_15"] == pytest.approx(21.0, abs=1e-4)
    assert "code_ref = 10\n" in res.stdout


def test_post_script_names_what_it_could_not_measure(tmp_path, search):
    sc.write_runs(tmp_path, sc.sweep_runs([9.0 + k for k in range(16)]), search)
    res = post(tmp_path)
    assert res.returncode == 0
    assert "not measured: code_ref: no code" in res.stderr
    assert "code_ref" not in printed(res.stdout)


def test_post_script_fails_on_missing_or_garbled_files(tmp_path, sweep, search):
    res = post(tmp_path)
    assert res.returncode != 0
    assert "code_0.dat: missing" in res.stderr and res.stdout == ""
    sc.write_runs(tmp_path, sweep, search)
    (tmp_path / "search.dat").unlink()
    res = post(tmp_path)
    assert res.returncode != 0
    assert "search.dat: missing" in res.stderr and res.stdout == ""
    sc.write_runs(tmp_path, sweep, search, dict(sc.AC, cbank_f_3=2.99792e8))
    res = post(tmp_path)
    assert res.returncode != 0
    assert "cbank_f_3 = 2.99792e+08 F is no capacitance" in res.stderr and res.stdout == ""
    sc.write_runs(tmp_path, sweep, search)
    text = (tmp_path / "code_7.dat").read_text()
    (tmp_path / "code_7.dat").write_text(text[: len(text) // 2])
    res = post(tmp_path)
    assert res.returncode != 0
    assert "code_7.dat: last line cut off" in res.stderr and res.stdout == ""


def test_post_script_fails_without_a_run_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, "-m", "measure.chain"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and "SIGNOFF_DIR" in res.stderr
