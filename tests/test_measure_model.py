"""The model bench's measurements (measure/model.py) on inputs with known answers."""
import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from measure import MeasureError  # noqa: E402
from measure import model  # noqa: E402
import synthetic_chain as sc  # noqa: E402

W0 = model.W0


def series_x(w, inductance, capacitance):
    return w * inductance - 1 / (w * capacitance)


def blocks(**changes):
    """Block-run figures of a known stage: switch 2.7 ohm at 1.65 V, threshold 0.6 V; bank
    600 fF at code 0 with 25 fF units, Q 500 and 20; feed 1.89 ohm, 5.54 nH, 1910 ohm; series
    branch 11.8 ohm, 3 nH and X = 21 ohm, 70 % of its power to the antenna."""
    r_feed, l_feed, r_par = 1.89, 5.54e-9, 1910.0
    y_feed = 1 / complex(r_feed, W0 * l_feed) + 1 / r_par
    c_series = 1 / (W0 * (W0 * 3e-9 - 21.0))
    values = {
        "vdd_v": 0.8, "ron_ohm": 2.7, "vgate_high_v": 1.65, "vgate_mid_v": 1.175,
        "ron_mid_ohm": 2.7 * (1.65 - 0.6) / (1.175 - 0.6),
        "isat_a": 0.13, "isat_mid_a": 0.13 * (0.575 / 1.05) ** 1.5,
        "feed_dc_current_a": model.FEED_DC_VOLTS * (1 / r_feed + 1 / r_par),
        "cgd_f": 250e-15, "cgd_on_f": 1.0e-12,
        "cdrain_zero_f": 650e-15, "cdrain_f": 600e-15, "cdrain_high_f": 540e-15,
        "cbank0_f": 600e-15, "gbank0_s": W0 * 600e-15 / 500,
        "cbank1_f": 625e-15, "gbank1_s": W0 * 600e-15 / 500 + W0 * 25e-15 / 20,
        "cbank15_f": 975e-15, "gbank15_s": W0 * 600e-15 / 500 + W0 * 375e-15 / 20,
        "rload_ohm": 11.8, "xload_ohm": 21.0, "pload_in_w": 1e-3, "pload_antenna_w": 0.7e-3,
        "gfeed_s": y_feed.real, "bfeed_s": y_feed.imag,
    }
    for name, w in (("low", W0 * (1 - model.SLOPE_SPAN)), ("high", W0 * (1 + model.SLOPE_SPAN))):
        values[f"rload_{name}_ohm"] = 11.8
        values[f"xload_{name}_ohm"] = series_x(w, 3e-9, c_series)
    values.update(changes)
    return values


GATE = {"gate_rise_s": 80e-12, "gate_fall_s": 60e-12, "gate_duty": 0.48, "gate_max_v": 1.65,
        "gate_min_v": -0.01, "gate_power_w": 82e-3}


def test_known_parameters():
    p = model.parameters(blocks(), GATE)
    assert p["vth"] == pytest.approx(0.6, abs=1e-9)
    assert p["alpha"] == pytest.approx(1.5)
    assert p["cgd"] == 250e-15
    assert p["cchannel"] == pytest.approx(1.5e-12)
    assert p["isat"] == 0.13
    assert p["ron"] == 2.7
    assert p["cbank"] == pytest.approx(600e-15)
    assert p["cunit"] == pytest.approx(25e-15)
    assert p["qbank"] == pytest.approx(500)
    assert p["qunit"] == pytest.approx(20)
    assert p["rfeed"] == pytest.approx(1.89, rel=1e-6)
    assert p["lfeed"] == pytest.approx(5.54e-9, rel=1e-6)
    assert p["rfeed_parallel"] == pytest.approx(1910, rel=1e-4)
    assert p["rload"] == 11.8
    assert p["xload"] == 21.0
    assert p["lload"] == pytest.approx(3e-9, rel=1e-3)
    assert p["load_efficiency"] == pytest.approx(0.7)
    assert p["duty"] == 0.48
    assert p["vcdrain_high"] == pytest.approx(2.4)


def test_unit_is_the_first_bit_alone():
    # a short bit 3 moves code 15 (and the switched Q) but not the unit
    p = model.parameters(blocks(cbank15_f=875e-15), GATE)
    assert p["cunit"] == pytest.approx(25e-15)
    assert p["qunit"] == pytest.approx(20 * 275 / 375)


def test_threshold_needs_more_conduction_at_the_higher_gate():
    with pytest.raises(MeasureError, match="conduct more"):
        model.threshold(5.0, 2.7, 1.65, 1.175)
    assert model.threshold(2.7, 2.7 * 1.05 / 0.575, 1.65, 1.175) == pytest.approx(0.6)


def test_alpha_power_needs_more_current_at_the_higher_gate():
    with pytest.raises(MeasureError, match="carry more"):
        model.alpha_power(0.05, 0.13, 0.6, 1.65, 1.175)
    with pytest.raises(MeasureError, match="outside"):
        model.alpha_power(0.13, 0.01, 0.6, 1.65, 1.175)


def test_feed_without_parallel_loss():
    y = 1 / complex(2.0, W0 * 4e-9)
    r, inductance, r_par = model.feed(1 / 2.0, y)
    assert r == pytest.approx(2.0)
    assert inductance == pytest.approx(4e-9)
    assert r_par >= 1e9


def test_capacitive_feed_fails():
    with pytest.raises(MeasureError, match="not inductive"):
        model.feed(0.5, complex(1e-3, 5e-3))


def test_series_branch_with_negative_capacitance_fails():
    b = blocks(xload_low_ohm=21.1, xload_high_ohm=20.9)
    with pytest.raises(MeasureError, match="no series"):
        model.series_branch(b)


def test_bank_unit_below_zero_fails():
    with pytest.raises(MeasureError, match="bank unit"):
        model.parameters(blocks(cbank1_f=590e-15), GATE)


def test_params_deck_names_are_the_models_parameters():
    source = (ROOT / "model" / "begzeta.va").read_text()
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", source))
    deck = model.params_deck(model.parameters(blocks(), GATE))
    given = re.findall(r"^\+ (\w+)=", deck, re.M)
    assert given and set(given) <= declared
    assert deck.startswith(".param vdd=0.8\n")


@pytest.fixture(scope="module")
def forced_run():
    return sc.Run(von=6.5, code=8, end_cycles=48).waveforms()


def test_transistor_figures(forced_run):
    f = model.transistor_figures(dict(forced_run), 8)
    assert f["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert f["von_pct"] == pytest.approx(6.5, abs=0.01)
    assert f["eff_pct"] == pytest.approx(100 * 10 / 35.1, abs=0.05)
    assert f["deff_pct"] == pytest.approx(100 * 10 / 24.0, abs=0.05)


def test_transistor_run_at_another_code_fails(forced_run):
    with pytest.raises(MeasureError, match="did not hold"):
        model.transistor_figures(dict(forced_run), 4)


def model_and_transistors(pout_errors, von_errors, codes=(4, 8, 12)):
    tr = {k: {"pout_dbm": 8.0, "von_pct": 10.0, "eff_pct": 7.0, "deff_pct": 40.0} for k in codes}
    m = {}
    for k, dp, dv in zip(codes, pout_errors, von_errors):
        m.update({f"pout_dbm_{k}": 8.0 + dp, f"von_pct_{k}": 10.0 + dv, f"eff_pct_{k}": 7.5,
                  f"deff_pct_{k}": 41.0})
    return m, tr


@pytest.mark.parametrize("pout_errors, von_errors, worst_pout, worst_von", [
    ((0.1, -0.4, 0.2), (1.0, -3.0, 2.0), 0.4, 3.0),
    ((0.2, 0.4, -0.1), (-2.0, 3.0, 1.0), 0.4, 3.0),
    ((-0.6, 0.1, 0.0), (0.0, 0.5, -4.5), 0.6, 4.5),
    ((0.0, 0.1, -0.6), (-4.5, 0.5, 0.0), 0.6, 4.5),
])
def test_worst_error_in_both_orders(pout_errors, von_errors, worst_pout, worst_von):
    m, tr = model_and_transistors(pout_errors, von_errors)
    f = model.compare(m, tr, (4, 8, 12))
    assert f["pout_error_db"] == pytest.approx(worst_pout)
    assert f["von_error_pct"] == pytest.approx(worst_von)
    assert f["pout_model_dbm_8"] == pytest.approx(8.0 + pout_errors[1])
    assert f["pout_tr_dbm_8"] == 8.0
    assert f["von_model_pct_12"] == pytest.approx(10.0 + von_errors[2])
    assert f["deff_tr_pct_4"] == 40.0


def test_model_figure_missing_fails():
    m, tr = model_and_transistors((0, 0, 0), (0, 0, 0))
    del m["von_pct_8"]
    with pytest.raises(MeasureError, match="von_pct_8"):
        model.compare(m, tr, (4, 8, 12))


def write_values(path, values):
    path.write_text("".join(f"{n} {v:.9e}\n" for n, v in values.items()))


def test_parameters_from_files(tmp_path, capsys):
    write_values(tmp_path / "blocks.dat", blocks())
    write_values(tmp_path / "gate.dat", GATE)
    assert model.main(["parameters", "--dir", str(tmp_path), "--write",
                       str(tmp_path / "p.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vth_v"]) == pytest.approx(0.6)
    assert float(printed["cunit_ff"]) == pytest.approx(25.0)
    assert "lload=" in (tmp_path / "p.spice").read_text()


@pytest.mark.parametrize("damage", ["missing name", "garbled", "no file", "cut short"])
def test_damaged_block_file_fails(tmp_path, damage):
    values = blocks()
    write_values(tmp_path / "gate.dat", GATE)
    if damage == "missing name":
        del values["cbank1_f"]
        write_values(tmp_path / "blocks.dat", values)
    elif damage == "garbled":
        write_values(tmp_path / "blocks.dat", values)
        text = (tmp_path / "blocks.dat").read_text().replace("cdrain_f 6", "cdrain_f x6")
        (tmp_path / "blocks.dat").write_text(text)
    elif damage == "cut short":
        write_values(tmp_path / "blocks.dat", values)
        text = (tmp_path / "blocks.dat").read_text()
        (tmp_path / "blocks.dat").write_text(text[:-5])
    assert model.main(["parameters", "--dir", str(tmp_path)]) == 1


def test_compare_without_transistor_runs_fails(tmp_path):
    write_values(tmp_path / "blocks.dat", blocks())
    write_values(tmp_path / "gate.dat", GATE)
    m, _ = model_and_transistors((0, 0, 0), (0, 0, 0))
    write_values(tmp_path / "model.dat", m)
    assert model.main(["compare", "--dir", str(tmp_path)]) == 1
