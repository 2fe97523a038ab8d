"""The chain bench's figures from the run folder that benches/chain.sh fills.

    python3 -m measure.chain [--dir RUN_FOLDER] [--f0 HZ]
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from . import cycles
from .waveform import CHAIN_COLUMNS, N_CODES, SEARCH_COLUMNS, read_ac, read_chain

F0 = 2.44e9
IDLE_CYCLES = 10
VON_THRESHOLD_PCT = 8.0
MIN_ROWS_PER_CYCLE = 20     # a coarser grid cannot place a 0.7 V crossing to a few ps
MAX_CAP_F = 1e-9            # F: far above any shunt capacitance of this core
RAILS = (("vdd", "ivdd"), ("vgd", "ivgd"), ("vlo", "ivlo"))


FIGURES = ("pout_dbm", "pdc_mw", "pvgd_mw", "pvlo_mw", "eff_pct", "drain_eff_pct", "von_pct",
           "von_mid_pct", "code_ref", "code_search", "code_cmp", "code_error_lsb", "saturated",
           "vds_peak_v", "cd_ff", "c1_ff", "cd_share", "zvs_share", "skew_ps", "duty_pct")
PER_CODE = ("von_pct", "pout_dbm", "cmp", "cbank_ff", "qbank")
INTEGER_FIGURES = {"code_ref", "code_search", "code_cmp", "code_error_lsb", "saturated"} \
    | {f"cmp_{k}" for k in range(N_CODES)}


def code_at(wf, instants):
    """The 4-bit code on the code pins at each instant (bits against vlo/2)."""
    t = wf["time"]
    half = np.interp(instants, t, wf["vlo"]) / 2
    code = np.zeros(np.size(instants), int)
    for bit in range(4):
        code += (np.interp(instants, t, wf[f"code{bit}"]) > half).astype(int) << bit
    return code


def first_rise_after(wf, name, t_after):
    """First instant after t_after at which a logic pin rises through vlo/2, or None."""
    rises = cycles.crossings(wf["time"], wf[name], wf["vlo"] / 2, "rise")
    rises = rises[rises > t_after]
    return rises[0] if rises.size else None


def check_grid(wf, what, f0):
    t = wf["time"]
    if t.size < MIN_ROWS_PER_CYCLE * t[-1] * f0:
        raise MeasureError(f"{what}: too few rows: {t.size} for {t[-1] * f0:.0f} LO cycles "
                           f"(at least {MIN_ROWS_PER_CYCLE} a cycle)")


def window(wf, t_from, what, f0):
    """The last whole LO cycles of a run after t_from."""
    check_grid(wf, what, f0)
    turn_ons = cycles.turn_on_instants(wf["time"], wf["gate"])
    return cycles.whole_cycles(turn_ons, t_from, wf["time"][-1], what, 1.0 / f0)


def turn_on_pct(wf, cyc):
    """Mean drain voltage at the turn-on instants closing the cycles, % of the mean v(vdd)."""
    t = wf["time"]
    vdd = cycles.mean(t, wf["vdd"], cyc[0], cyc[-1])
    return 100.0 * np.interp(cyc[1:], t, wf["drain"]).mean() / vdd


def power_figures(wf, cyc, f0):
    """Pout, each rail's DC power and the efficiencies over the window's cycles."""
    t, a, b = wf["time"], cyc[0], cyc[-1]
    pout = cycles.power_into_load(cycles.fourier_amplitude(t, wf["out"], a, b, f0))
    rail = {v: cycles.mean(t, wf[v] * wf[i], a, b) for v, i in RAILS}
    pdc = sum(rail.values())
    if pout <= 0 or pdc <= 0 or rail["vdd"] <= 0:
        raise MeasureError(f"Pout {pout:g} W, DC power {pdc:g} W, vdd's {rail['vdd']:g} W: "
                           "no power to measure")
    return {"pout_w": pout, "vdd_v": cycles.mean(t, wf["vdd"], a, b),
            "pout_dbm": 10.0 * math.log10(pout / 1e-3), "pdc_mw": pdc * 1e3,
            "pvgd_mw": rail["vgd"] * 1e3, "pvlo_mw": rail["vlo"] * 1e3,
            "eff_pct": 100.0 * pout / pdc, "drain_eff_pct": 100.0 * pout / rail["vdd"]}


def forced(wf, k, f0):
    """Figures of the run at forced code k; fails if the code pins did not hold k."""
    what = f"code {k}"
    cyc = window(wf, IDLE_CYCLES / f0, what, f0)
    held = code_at(wf, cyc)
    if np.any(held != k):
        raise MeasureError(f"{what}: the code pins read {held[held != k][0]} at "
                           f"{cyc[0] * 1e9:.3f} ns: the forced code did not hold")
    power = power_figures(wf, cyc, f0)
    t = wf["time"]
    return {f"von_pct_{k}": turn_on_pct(wf, cyc), f"pout_dbm_{k}": power["pout_dbm"],
            f"cmp_{k}": int(wf["cmp"][-1] > wf["vlo"][-1] / 2),
            f"vds_peak_v_{k}": float(np.max(wf["drain"][t <= cyc[-1]]))}


def searched(wf, f0):
    """The searched code and the figures of the window at it, and a message for each figure
    that cannot be measured there."""
    t = wf["time"]
    t_start = first_rise_after(wf, "start", t[0])
    if t_start is None:
        raise MeasureError("code_search: start never rose: the search was not started")
    t_done = first_rise_after(wf, "done", t_start)
    if t_done is None:
        raise MeasureError("code_search: done never rose after start: the search did not "
                           "finish (is the compiled search linked into the run folder?)")
    if wf["done"][-1] < wf["vlo"][-1] / 2:
        raise MeasureError("code_search: done is low at the end of the run")
    cyc = window(wf, t_done, "search window", f0)
    code = int(code_at(wf, t[-1:])[0])
    held = code_at(wf, cyc)
    if np.any(held != code):
        raise MeasureError(f"search window: the code pins moved ({held[held != code][0]} "
                           f"against {code} at the end): no steady window at the searched code")
    figures = {"code_search": code, "saturated": int(code in (0, N_CODES - 1)),
               "von_pct": turn_on_pct(wf, cyc), "vds_peak_v_search": float(np.max(wf["drain"]))}
    errors = []
    try:
        figures.update(power_figures(wf, cyc, f0))
    except MeasureError as err:
        errors.append(f"pout_dbm, pdc_mw: search window: {err}")
    try:
        closes = cycles.crossings(t, wf["sg"], wf["vlo"] / 2, "fall")
        skew = cycles.nearest(closes, cyc[1:], 0.25 / f0, "skew_ps: sg falling through vlo/2")
        figures["skew_ps"] = float(np.mean(skew)) * 1e12
    except MeasureError as err:
        errors.append(str(err))
    duty = [cycles.time_above(t, wf["gate"], wf["vgd"] / 2, cyc[j], cyc[j + 1])
            / (cyc[j + 1] - cyc[j]) for j in range(cyc.size - 1)]
    figures["duty_pct"] = 100.0 * float(np.mean(duty))
    return figures, errors


def code_ref(von):
    """The largest code whose turn-on voltage is below the threshold (none fails)."""
    below = [k for k in range(N_CODES) if von[k] < VON_THRESHOLD_PCT]
    if not below:
        raise MeasureError(f"code_ref: no code has a turn-on voltage below {VON_THRESHOLD_PCT} % "
                           f"of VDD (lowest {min(von.values()):.3g} %): the bank cannot reach "
                           "zero-voltage switching")
    return max(below)


def check_ac(ac):
    """The .ac results must be capacitances of this core and positive Q: a failed `let` in the
    deck can leave another value behind (ngspice's constant c is the speed of light)."""
    for name in ["cd_f"] + [f"cbank_f_{k}" for k in range(N_CODES)]:
        if not 0 < ac[name] < MAX_CAP_F:
            raise MeasureError(f"ac.dat: {name} = {ac[name]:g} F is no capacitance of this core "
                               f"(0 to {MAX_CAP_F:g} F): did the deck's .ac measure fail?")
    for name in [f"qbank_{k}" for k in range(N_CODES)]:
        if not ac[name] > 0:
            raise MeasureError(f"ac.dat: {name} = {ac[name]:g}: a bank's Q must be positive")


def measure_chain(code_runs, search, ac, f0=F0):
    """All figures that can be measured, and a message for each that cannot. code_runs maps each
    code to its run's waveforms."""
    figures, errors = {}, []
    figures["cd_ff"] = ac["cd_f"] * 1e15
    for k in range(N_CODES):
        figures[f"cbank_ff_{k}"] = ac[f"cbank_f_{k}"] * 1e15
        figures[f"qbank_{k}"] = ac[f"qbank_{k}"]
        try:
            figures.update(forced(code_runs[k], k, f0))
        except MeasureError as err:
            errors.append(str(err))
    try:
        found, found_errors = searched(search, f0)
        figures.update(found)
        errors += found_errors
    except MeasureError as err:
        errors.append(str(err))

    def needs(name, *inputs):
        lacking = [i for i in inputs if i not in figures]
        if lacking:
            errors.append(f"{name}: not measured, needs {', '.join(lacking)}")
        return not lacking

    von_names = [f"von_pct_{k}" for k in range(N_CODES)]
    peaks = [f"vds_peak_v_{k}" for k in range(N_CODES)] + ["vds_peak_v_search"]
    if needs("vds_peak_v", *peaks):
        figures["vds_peak_v"] = max(figures[p] for p in peaks)
    if needs("von_mid_pct", "von_pct_8"):
        figures["von_mid_pct"] = figures["von_pct_8"]
    if needs("code_ref", *von_names):
        try:
            figures["code_ref"] = code_ref({k: figures[f"von_pct_{k}"] for k in range(N_CODES)})
        except MeasureError as err:
            errors.append(str(err))
    cmp_names = [f"cmp_{k}" for k in range(N_CODES)]
    if needs("code_cmp", *cmp_names):
        below = [k for k in range(N_CODES) if figures[f"cmp_{k}"]]
        if below:
            figures["code_cmp"] = max(below)
        else:
            errors.append("code_cmp: the comparator said 'above' at every forced code")
    if needs("code_error_lsb", "code_ref", "code_search"):
        figures["code_error_lsb"] = abs(figures["code_search"] - figures["code_ref"])
    if needs("zvs_share", "code_ref"):
        figures["zvs_share"] = ac["cd_f"] / (ac["cd_f"] + ac[f"cbank_f_{figures['code_ref']}"])
    if needs("cd_share", "pout_dbm"):
        # the specification's C1 = Pout / (pi w VDD^2), Pout and VDD of the search window
        c1 = figures["pout_w"] / (math.pi * 2 * math.pi * f0 * figures["vdd_v"] ** 2)
        figures["c1_ff"] = c1 * 1e15
        figures["cd_share"] = ac["cd_f"] / c1
    return figures, errors


def format_figures(figures):
    names = list(FIGURES) + [f"{p}_{k}" for k in range(N_CODES) for p in PER_CODE]
    lines = []
    for name in names:
        if name in figures:
            value = figures[name]
            lines.append(f"{name} = {int(value)}" if name in INTEGER_FIGURES
                         else f"{name} = {value:.6g}")
    return lines


def read_runs(run):
    code_runs = {k: read_chain(run / f"code_{k}.dat", CHAIN_COLUMNS) for k in range(N_CODES)}
    search = read_chain(run / "search.dat", SEARCH_COLUMNS)
    ac = read_ac(run / "ac.dat")
    check_ac(ac)
    return code_runs, search, ac


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chain", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=F0, help="LO frequency in Hz (2.44e9)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure.chain: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    try:
        code_runs, search, ac = read_runs(Path(args.dir))
    except MeasureError as err:
        print(f"measure.chain: {err}", file=sys.stderr)
        return 1
    figures, errors = measure_chain(code_runs, search, ac, args.f0)
    for line in format_figures(figures):
        print(line)
    for err in errors:
        print(f"measure.chain: not measured: {err}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
