"""The Verilog-A model compiles with OpenVAF and answers at known class-E points."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
W0 = 2 * math.pi * F0


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "begzeta.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model" / "begzeta.va"),
                    "-o", str(out)], check=True, capture_output=True, text=True)
    return out


def run_model(osdi, folder, params, code=0, vdd=0.8):
    card = " ".join(f"{n}={v:.9g}" for n, v in params.items())
    bits = [(code >> b) & 1 for b in (3, 2, 1, 0)]
    deck = "\n".join([
        "model answers",
        f".model bz begzeta_model ({card})",
        *[f"Vb{b} b{b} 0 {1.2 * bit}" for b, bit in zip((3, 2, 1, 0), bits)],
        f"Vdd vdd 0 {vdd}",
        "N1 b3 b2 b1 b0 vdd pout eff deff von bz",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "op",
        "print v(pout) v(eff) v(deff) v(von)",
        ".endc",
        ".end", ""])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    values = dict(re.findall(r"^v\((\w+)\) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"pout", "eff", "deff", "von"}, done.stdout + done.stderr
    return {n: float(v) for n, v in values.items()}


def ideal(r=10.0, vdd=0.8, ron=0.05):
    """Raab's optimum with a nearly ideal switch and choke: shunt B = 0.1836/R, X = 1.1525 R, a
    series branch of loaded Q 20, a 1 uH lossless feed, a 50 % square gate."""
    return {"ron": ron, "vth": 0.0, "isat": 100.0, "alpha": 2.0, "cgd": 0.0, "cchannel": 0.0,
            "vgate": 1.0, "trise": 1e-12, "tfall": 1e-12, "duty": 0.5,
            "cdrain": 1e-18, "cdrain_zero": 1e-18, "cdrain_high": 1e-18,
            "cbank": 0.1836 / (W0 * r), "cunit": 0.0, "qbank": 1e9, "qunit": 1e9,
            "lfeed": 1e-6, "rfeed": 0.0, "rfeed_parallel": 1e12,
            "rload": r, "xload": 1.1525 * r, "lload": 20 * r / W0, "load_efficiency": 1.0,
            "pgate": 0.0}


def test_ideal_class_e_point(osdi, tmp_path):
    got = run_model(osdi, tmp_path, ideal())
    # R = 0.5768 VDD^2 / P: 36.9 mW (15.67 dBm) from 0.8 V into 10 ohm
    assert got["pout"] == pytest.approx(10 * math.log10(0.5768 * 0.64 / 10 / 1e-3), abs=0.2)
    assert got["deff"] > 97
    assert got["eff"] == pytest.approx(got["deff"], rel=1e-6)
    assert abs(got["von"]) < 3


def test_power_scales_with_the_square_of_vdd(osdi, tmp_path):
    low = run_model(osdi, tmp_path, ideal(), vdd=0.4)
    high = run_model(osdi, tmp_path, ideal(), vdd=0.8)
    assert high["pout"] - low["pout"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gate_power_lowers_only_the_overall_efficiency(osdi, tmp_path):
    params = dict(ideal(), pgate=36.9e-3)
    got = run_model(osdi, tmp_path, params)
    assert got["deff"] > 97
    assert got["eff"] == pytest.approx(got["deff"] / 2, rel=0.03)


def test_shunt_capacitance_past_the_optimum_loses_zero_voltage_switching(osdi, tmp_path):
    # each code adds 10 % of the optimum's C: at code 8 the drain no longer falls to zero. The
    # threshold sits just below the 0.7 V turn-on level, so the switch closes at that instant.
    params = dict(ideal(), cunit=0.1 * 0.1836 / (W0 * 10.0), vth=0.69)
    low = run_model(osdi, tmp_path, params, code=0)
    high = run_model(osdi, tmp_path, params, code=8)
    assert abs(low["von"]) < 3
    assert high["von"] > 10
