"""The datasheet's curves from a signoff run folder and the model's sweep.

    python3 -m measure.datasheet SIGNOFF_FOLDER SWEEP_CSV OUT_FOLDER --run "what made the runs"

SIGNOFF_FOLDER is the folder that `signoff run` (or `signoff sim`) leaves: spec/BENCH/CORNER/ holds
each run folder, with what the bench printed in its command.log (the chain and band figures) and,
for the chain, its runs. SWEEP_CSV is the model's sweep (columns corner, vdd, temp, code, pout_dbm,
eff_pct, deff_pct, von_pct).
"""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import MeasureError
from .band import FREQUENCIES_MHZ
from .chain import VON_THRESHOLD_PCT, read_runs
from .plot import chain_figure
from .waveform import N_CODES

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "begzeta.limits.toml"
SWEEP_COLUMNS = ("corner", "vdd", "temp", "code", "pout_dbm", "eff_pct", "deff_pct", "von_pct")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_cold": "tab:green"}
FIGURES = ("code", "band", "waveforms")


def corners(limits=LIMITS):
    """{name: (vdd, temp)} of the locked corners, in their order."""
    with open(limits, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: (float(c["vdd"]), float(c["temp"])) for c in table["corner"]}


def read_printed(path):
    """The "name = number" lines that a bench printed (its command.log) as {name: value}; lines
    without " = " are the bench's messages and hold no figure."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the bench did not run there)")
    figures = {}
    for num, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if " = " not in line:
            continue
        name, _, word = line.partition(" = ")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: line {num}: {name.strip()}: not a number: "
                               f"{word!r}") from None
        if not name.strip().isidentifier() or not math.isfinite(value):
            raise MeasureError(f"{path}: line {num}: garbled figure line {line[:60]!r}")
        figures[name.strip()] = value
    if not figures:
        raise MeasureError(f"{path}: no figures printed")
    return figures


def read_values(signoff_folder, benches, corner_names):
    """{(bench, corner): figures} for each bench and corner that has a run folder under spec/."""
    values = {}
    for bench in benches:
        for corner in corner_names:
            folder = Path(signoff_folder) / "spec" / bench / corner
            if folder.is_dir():
                values[(bench, corner)] = read_printed(folder / "command.log")
    return values


def read_sweep(path):
    """The model's sweep as a list of rows of floats (corner kept as its name)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the model's sweep was not run)")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        lacking = [c for c in SWEEP_COLUMNS if c not in (reader.fieldnames or [])]
        if lacking:
            raise MeasureError(f"{path}: missing columns: {', '.join(lacking)}")
        rows = []
        for num, row in enumerate(reader, 2):
            if None in row or None in row.values():
                raise MeasureError(f"{path}: line {num}: number of fields differs from the header")
            parsed = {"corner": row["corner"]}
            for name in SWEEP_COLUMNS[1:]:
                try:
                    parsed[name] = float(row[name])
                except ValueError:
                    raise MeasureError(f"{path}: line {num}: {name}: not a number: "
                                       f"{row[name]!r}") from None
                if not math.isfinite(parsed[name]):
                    raise MeasureError(f"{path}: line {num}: {name} = {row[name]}")
            rows.append(parsed)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def model_curve(rows, corner, vdd, temp):
    """The model's figures at each code, at the corner's own vdd and temperature; every code must
    be there exactly once."""
    picked = [r for r in rows if r["corner"] == corner and math.isclose(r["vdd"], vdd, abs_tol=1e-6)
              and math.isclose(r["temp"], temp, abs_tol=1e-6)]
    codes = sorted(int(r["code"]) for r in picked)
    if codes != list(range(N_CODES)):
        raise MeasureError(f"model sweep: {corner} at {vdd:g} V, {temp:g} C: codes {codes}, "
                           f"each of 0 to {N_CODES - 1} needed once")
    picked.sort(key=lambda r: r["code"])
    return {name: np.array([r[name] for r in picked]) for name in SWEEP_COLUMNS[4:]}


def chain_curve(values, corner):
    """The chain's Pout and turn-on voltage at each forced code of one corner."""
    figures = values.get(("chain", corner))
    if figures is None:
        raise MeasureError(f"no chain run folder at {corner}")
    curve = {}
    for name in ("pout_dbm", "von_pct"):
        lacking = [k for k in range(N_CODES) if f"{name}_{k}" not in figures]
        if lacking:
            raise MeasureError(f"chain at {corner}: no {name} at codes {lacking}")
        curve[name] = np.array([figures[f"{name}_{k}"] for k in range(N_CODES)])
    return curve


def band_curve(values, corner):
    """The band bench's searched code and Pout at each LO frequency of one corner."""
    figures = values.get(("band", corner), {})
    names = [f"{p}_{m}" for m in FREQUENCIES_MHZ for p in ("code", "pout_dbm")]
    lacking = [n for n in names if n not in figures]
    if lacking:
        raise MeasureError(f"band at {corner}: missing {', '.join(lacking)}")
    return ([int(figures[f"code_{m}"]) for m in FREQUENCIES_MHZ],
            np.array([figures[f"pout_dbm_{m}"] for m in FREQUENCIES_MHZ]))


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, out_png, title, run, top=1.0):
    note = f"generated by measure/datasheet.py from {run}"
    fig.text(0.995, 0.005, note, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, top))
    fig.savefig(out_png, metadata={"Title": title, "Description": note})


def code_figure(values, sweep, corner_table, out_png, run):
    """Pout, efficiency and turn-on voltage against code at each corner: the chain's forced codes
    (transistors) beside the model."""
    chain = {c: chain_curve(values, c) for c in corner_table}
    model = {c: model_curve(sweep, c, *corner_table[c]) for c in corner_table}
    plt = _pyplot()
    from matplotlib.lines import Line2D
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 3.2), dpi=100)
    codes = np.arange(N_CODES)
    panels = (("pout_dbm", "Pout (dBm)"), ("eff_pct", "overall efficiency (%)"),
              ("von_pct", "turn-on voltage (% of VDD)"))
    for ax, (name, label) in zip(axes, panels):
        for c in corner_table:
            colour = COLOURS.get(c, "k")
            if name in chain[c]:
                ax.plot(codes, chain[c][name], "o-", color=colour, ms=2.5, lw=1.0)
            ax.plot(codes, model[c][name], "--", color=colour, lw=1.0)
        if name == "von_pct":
            ax.axhline(VON_THRESHOLD_PCT, color="grey", ls=":", lw=0.8)
        ax.set_xlabel("code")
        ax.set_ylabel(label)
        ax.grid(alpha=0.3)
    axes[1].set_title("model only", fontsize=8)
    handles = [Line2D([], [], color=COLOURS.get(c, "k"), lw=2, label=c) for c in corner_table]
    handles += [Line2D([], [], color="k", marker="o", ms=2.5, lw=1, label="transistors"),
                Line2D([], [], color="k", ls="--", lw=1, label="model")]
    fig.legend(handles=handles, loc="upper center", ncol=len(handles), fontsize=7, frameon=False)
    _save(fig, out_png, "Begzeta against code", run, top=0.92)
    plt.close(fig)


def band_figure(values, corner_table, out_png, run):
    """Pout after the search against LO frequency, with the searched code at each point, at each
    corner that the band bench ran (transistors)."""
    curves = {c: band_curve(values, c) for c in corner_table if ("band", c) in values}
    if not curves:
        raise MeasureError("no band run folder at any corner")
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    ghz = np.array(FREQUENCIES_MHZ) / 1e3
    for c, (codes, pout) in curves.items():
        ax.plot(ghz, pout, "o-", color=COLOURS.get(c, "k"), ms=4, lw=1.0,
                label=f"{c}, transistors, spread {np.ptp(pout):.2f} dB")
        for f, p, k in zip(ghz, pout, codes):
            ax.annotate(f"code {k}", (f, p), textcoords="offset points", xytext=(0, 6),
                        ha="center", fontsize=6)
    ax.set_xlabel("LO frequency (GHz)")
    ax.set_ylabel("Pout after the search (dBm)")
    ax.set_xticks(ghz)
    ax.margins(x=0.12, y=0.3)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    _save(fig, out_png, "Begzeta Pout against frequency", run)
    plt.close(fig)


def waveform_figure(signoff_folder, out_png, run, corner="tt"):
    """Gate and drain over the last LO cycles at the searched code, beside the forced-code sweep
    (the chain's figure of measure/plot.py)."""
    code_runs, search, _ = read_runs(Path(signoff_folder) / "spec" / "chain" / corner)
    chain_figure(code_runs, search, out_png, f"{run}, {corner}, transistors")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("signoff_folder")
    parser.add_argument("sweep_csv")
    parser.add_argument("out_folder")
    parser.add_argument("--run", required=True,
                        help="what made the runs, written on each figure (e.g. the CI run)")
    parser.add_argument("--only", choices=FIGURES, action="append",
                        help="make this figure alone (repeatable; default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out_folder)
    wanted = args.only or list(FIGURES)
    try:
        corner_table = corners()
        values = read_values(args.signoff_folder, ("chain", "band"), corner_table)
        if "code" in wanted:
            code_figure(values, read_sweep(args.sweep_csv), corner_table,
                        out / "datasheet_code.png", args.run)
        if "band" in wanted:
            band_figure(values, corner_table, out / "datasheet_band.png", args.run)
        if "waveforms" in wanted:
            waveform_figure(args.signoff_folder, out / "datasheet_waveforms.png", args.run)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"measure.datasheet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
