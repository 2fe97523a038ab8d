"""The model bench's figures from the run folder that benches/model.sh fills.

    python3 -m measure.model parameters --dir RUN_FOLDER [--write PARAMS.spice]
    python3 -m measure.model compare --dir RUN_FOLDER --codes 4 8 12
"""
import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError
from . import chain
from .waveform import CHAIN_COLUMNS, read_ac, read_chain

F0 = 2.44e9
W0 = 2 * math.pi * F0
FEED_DC_VOLTS = 0.1           # across the feed in the DC run of the blocks deck
SLOPE_SPAN = 0.01             # the series branch is read at (1 -+ SLOPE_SPAN) f0

BLOCK_NAMES = ("vdd_v", "ron_ohm", "ron_mid_ohm", "isat_a", "isat_mid_a", "vgate_mid_v", "vgate_high_v",
               "feed_dc_current_a", "cgd_f", "cgd_on_f", "cdrain_zero_f", "cdrain_f", "cdrain_high_f",
               "cbank0_f", "gbank0_s", "cbank1_f", "gbank1_s", "cbank15_f", "gbank15_s",
               "rload_low_ohm", "xload_low_ohm", "rload_ohm", "xload_ohm", "rload_high_ohm",
               "xload_high_ohm", "pload_in_w", "pload_antenna_w", "gfeed_s", "bfeed_s")
GATE_NAMES = ("gate_rise_s", "gate_fall_s", "gate_duty", "gate_max_v", "gate_min_v",
              "gate_power_w")
MODEL_FIGURES = ("pout_dbm", "eff_pct", "deff_pct", "von_pct")

# printed name, model parameter, scale to the printed unit
PRINTED = (("ron_ohm", "ron", 1), ("vth_v", "vth", 1), ("isat_ma", "isat", 1e3),
           ("alpha", "alpha", 1), ("vgate_v", "vgate", 1),
           ("cgd_ff", "cgd", 1e15), ("cchannel_ff", "cchannel", 1e15),
           ("cdrain_ff", "cdrain", 1e15), ("cdrain_zero_ff", "cdrain_zero", 1e15),
           ("cdrain_high_ff", "cdrain_high", 1e15), ("cbank_ff", "cbank", 1e15),
           ("cunit_ff", "cunit", 1e15), ("qbank", "qbank", 1), ("qunit", "qunit", 1),
           ("lfeed_nh", "lfeed", 1e9), ("rfeed_ohm", "rfeed", 1),
           ("rfeed_parallel_ohm", "rfeed_parallel", 1), ("rload_ohm", "rload", 1),
           ("xload_ohm", "xload", 1), ("lload_nh", "lload", 1e9),
           ("load_efficiency", "load_efficiency", 1), ("trise_ps", "trise", 1e12),
           ("tfall_ps", "tfall", 1e12), ("duty_pct", "duty", 100), ("pgate_mw", "pgate", 1e3))


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} = {value:g}: must be positive")
    return value


def threshold(ron_high, ron_mid, v_high, v_mid):
    """The gate voltage at which the triode conductance, linear in the gate voltage, reaches zero,
    from the on-resistance at two gate voltages."""
    g_high, g_mid = 1 / positive("ron", ron_high), 1 / positive("ron_mid", ron_mid)
    if not g_mid < g_high or not v_mid < v_high:
        raise MeasureError(f"on-resistance {ron_mid:g} ohm at {v_mid:g} V against {ron_high:g} ohm "
                           f"at {v_high:g} V: the switch must conduct more at the higher gate")
    return (g_mid * v_high - g_high * v_mid) / (g_mid - g_high)


def alpha_power(isat_high, isat_mid, vth, v_high, v_mid):
    """The exponent of the alpha-power law from the saturation current at two gate voltages."""
    positive("isat", isat_high)
    positive("isat_mid", isat_mid)
    if not isat_mid < isat_high or not vth < v_mid < v_high:
        raise MeasureError(f"saturation current {isat_mid:g} A at {v_mid:g} V against "
                           f"{isat_high:g} A at {v_high:g} V (threshold {vth:g} V): the switch "
                           "must carry more at the higher gate, both gates above threshold")
    alpha = math.log(isat_high / isat_mid) / math.log((v_high - vth) / (v_mid - vth))
    if not 1 <= alpha <= 2:
        raise MeasureError(f"alpha-power exponent {alpha:g}: outside the law's 1 to 2")
    return alpha


def feed(dc_conductance, admittance, w=W0, iterations=50):
    """Series DC resistance, inductance and parallel loss resistance of the feed (a series R-L
    with a parallel R), from its DC conductance and its admittance at w."""
    positive("feed DC conductance", dc_conductance)
    if not admittance.imag < 0 or not admittance.real > 0:
        raise MeasureError(f"feed admittance {admittance:g} S is not inductive with loss")
    g_parallel = 0.0
    for _ in range(iterations):
        r_series = 1 / positive("feed series conductance", dc_conductance - g_parallel)
        # Im(1/(r + jwL)) = -wL/(r^2 + (wL)^2) = b: the larger root is the inductor's reactance
        b = -admittance.imag
        disc = 1 - 4 * (b * r_series) ** 2
        if disc < 0:
            raise MeasureError(f"feed: no inductance gives {admittance:g} S with {r_series:g} ohm")
        x = (1 + math.sqrt(disc)) / (2 * b)
        g_parallel = admittance.real - r_series / (r_series ** 2 + x ** 2)
        if g_parallel < 0:
            g_parallel = 0.0
    r_parallel = 1 / g_parallel if g_parallel > 0 else 1e12
    return r_series, x / w, r_parallel


def series_branch(blocks, w=W0, span=SLOPE_SPAN):
    """R, X, the effective series inductance (X and dX/dw of a series L-C) and the share of the
    branch's power that reaches the antenna."""
    w_low, w_high = w * (1 - span), w * (1 + span)
    slope = (blocks["xload_high_ohm"] - blocks["xload_low_ohm"]) / (w_high - w_low)
    x = blocks["xload_ohm"]
    inductance = (x / w + slope) / 2
    if not inductance > x / w:
        raise MeasureError(f"series branch: X = {x:g} ohm with dX/dw = {slope:g} H is no series "
                           "L-C (its capacitance would be negative)")
    share = blocks["pload_antenna_w"] / positive("pload_in_w", blocks["pload_in_w"])
    if not 0 < share <= 1:
        raise MeasureError(f"series branch: {share:g} of its power reaches the antenna")
    return positive("rload_ohm", blocks["rload_ohm"]), x, inductance, share


def parameters(blocks, gate, w=W0):
    """The model's parameters from the block runs."""
    ron = positive("ron_ohm", blocks["ron_ohm"])
    vth = threshold(ron, blocks["ron_mid_ohm"], blocks["vgate_high_v"], blocks["vgate_mid_v"])
    alpha = alpha_power(blocks["isat_a"], blocks["isat_mid_a"], vth, blocks["vgate_high_v"],
                        blocks["vgate_mid_v"])
    # the drain takes half of the channel's charge (gate to drain, on less off)
    cchannel = 2 * positive("channel's drain share (cgd on - cgd off)",
                            blocks["cgd_on_f"] - blocks["cgd_f"])
    cb0 = positive("cbank0_f", blocks["cbank0_f"])
    cunit = positive("bank unit (code 1 - code 0)", blocks["cbank1_f"] - cb0)
    cswitched = positive("switched bank (code 15 - code 0)", blocks["cbank15_f"] - cb0)
    qbank = w * cb0 / positive("gbank0_s", blocks["gbank0_s"])
    qunit = w * cswitched / positive("switched bank loss", blocks["gbank15_s"] - blocks["gbank0_s"])
    rfeed, lfeed, rpar = feed(blocks["feed_dc_current_a"] / FEED_DC_VOLTS,
                              complex(blocks["gfeed_s"], blocks["bfeed_s"]), w)
    rload, xload, lload, share = series_branch(blocks, w)
    duty = gate["gate_duty"]
    if not 0 < duty < 1:
        raise MeasureError(f"gate duty {duty:g}: not a share of the period")
    return {
        "vdd": positive("vdd_v", blocks["vdd_v"]),
        "ron": ron, "vth": vth, "isat": blocks["isat_a"], "alpha": alpha,
        "vgate": positive("vgate_high_v", blocks["vgate_high_v"]),
        "cgd": positive("cgd_f", blocks["cgd_f"]), "cchannel": cchannel,
        "cdrain": positive("cdrain_f", blocks["cdrain_f"]),
        "cdrain_zero": positive("cdrain_zero_f", blocks["cdrain_zero_f"]),
        "cdrain_high": positive("cdrain_high_f", blocks["cdrain_high_f"]),
        "vcdrain": blocks["vdd_v"], "vcdrain_high": 3 * blocks["vdd_v"],
        "cbank": cb0, "cunit": cunit, "qbank": positive("qbank", qbank),
        "qunit": positive("qunit", qunit),
        "lfeed": lfeed, "rfeed": rfeed, "rfeed_parallel": rpar,
        "rload": rload, "xload": xload, "lload": lload, "load_efficiency": share,
        "trise": positive("gate_rise_s", gate["gate_rise_s"]),
        "tfall": positive("gate_fall_s", gate["gate_fall_s"]), "duty": duty,
        "pgate": positive("gate_power_w", gate["gate_power_w"]),
    }


def params_deck(params):
    """The model card and the supply for the model's deck."""
    names = [n for n in params if n != "vdd"]
    lines = [f".param vdd={params['vdd']:.6g}", ".model begzeta begzeta_model ("]
    lines += [f"+ {n}={params[n]:.9g}" for n in names]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def transistor_figures(wf, code, f0=F0):
    """Pout, efficiencies and turn-on voltage of a forced-code chain run."""
    held = chain.forced(wf, code, f0)
    cyc = chain.window(wf, chain.IDLE_CYCLES / f0, f"code {code}", f0)
    power = chain.power_figures(wf, cyc, f0)
    return {"pout_dbm": held[f"pout_dbm_{code}"], "von_pct": held[f"von_pct_{code}"],
            "eff_pct": power["eff_pct"], "deff_pct": power["drain_eff_pct"]}


def compare(model, transistors, codes):
    """Per-code figures of both, and the worst |model - transistors| of Pout and turn-on voltage.
    model maps 'NAME_K' to the model's figure; transistors maps K to its figures."""
    figures = {}
    for k in codes:
        for name in MODEL_FIGURES:
            key = f"{name}_{k}"
            if key not in model:
                raise MeasureError(f"model: {key} missing")
            base, unit = name.rsplit("_", 1)
            figures[f"{base}_model_{unit}_{k}"] = model[key]
            figures[f"{base}_tr_{unit}_{k}"] = transistors[k][name]
    figures["pout_error_db"] = max(abs(model[f"pout_dbm_{k}"] - transistors[k]["pout_dbm"])
                                   for k in codes)
    figures["von_error_pct"] = max(abs(model[f"von_pct_{k}"] - transistors[k]["von_pct"])
                                   for k in codes)
    return figures


def read_blocks(run):
    return read_ac(run / "blocks.dat", BLOCK_NAMES), read_ac(run / "gate.dat", GATE_NAMES)


def print_parameters(params):
    for printed, name, scale in PRINTED:
        print(f"{printed} = {params[name] * scale:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", choices=("parameters", "compare"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write", help="model card for the model's deck")
    parser.add_argument("--codes", type=int, nargs="+", default=[4, 8, 12])
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure.model: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    run = Path(args.dir)
    try:
        params = parameters(*read_blocks(run))
        if args.step == "parameters":
            if args.write:
                Path(args.write).write_text(params_deck(params))
            print_parameters(params)
            return 0
        model = read_ac(run / "model.dat", [f"{n}_{k}" for k in args.codes for n in MODEL_FIGURES])
        transistors = {k: transistor_figures(read_chain(run / f"code_{k}.dat", CHAIN_COLUMNS), k)
                       for k in args.codes}
        figures = compare(model, transistors, args.codes)
    except MeasureError as err:
        print(f"measure.model: {err}", file=sys.stderr)
        return 1
    print_parameters(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
