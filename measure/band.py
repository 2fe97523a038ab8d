"""The band bench's figures: the searched code and Pout at each LO frequency, from the run
folder that benches/band.sh fills, and the spread of Pout over the band.

    python3 -m measure.band [--dir RUN_FOLDER]
"""
import argparse
import os
import sys
from pathlib import Path

from . import MeasureError
from .chain import searched
from .waveform import SEARCH_COLUMNS, read_chain

FREQUENCIES_MHZ = (2400, 2440, 2480)
PER_FREQUENCY = ("code", "pout_dbm", "eff_pct", "von_pct")


def at_frequency(wf, mhz):
    """The searched code and the window's figures at one LO frequency; a run without Pout fails."""
    found, errors = searched(wf, mhz * 1e6)
    if "pout_dbm" not in found:
        lost = [e for e in errors if e.startswith("pout_dbm")] or errors
        raise MeasureError("; ".join(lost))
    return {f"code_{mhz}": found["code_search"], f"pout_dbm_{mhz}": found["pout_dbm"],
            f"eff_pct_{mhz}": found["eff_pct"], f"von_pct_{mhz}": found["von_pct"]}


def pout_spread(pouts):
    """Highest minus lowest Pout, dB; needs two frequencies at least."""
    if len(pouts) < 2:
        raise MeasureError(f"pout_flat_db: {len(pouts)} frequency measured, two at least needed")
    return max(pouts) - min(pouts)


def measure_band(runs, frequencies=FREQUENCIES_MHZ):
    """Figures of each frequency ({MHz: waveforms} in `runs`) and a message for each frequency
    that cannot be measured; pout_flat_db only when every frequency is measured."""
    figures, errors = {}, []
    for mhz in frequencies:
        if mhz not in runs:
            errors.append(f"{mhz} MHz: no search run")
            continue
        try:
            figures.update(at_frequency(runs[mhz], mhz))
        except MeasureError as err:
            errors.append(f"{mhz} MHz: {err}")
    if not errors:
        figures["pout_flat_db"] = pout_spread([figures[f"pout_dbm_{m}"] for m in frequencies])
    return figures, errors


def read_runs(folder, frequencies=FREQUENCIES_MHZ):
    runs, errors = {}, []
    for mhz in frequencies:
        try:
            runs[mhz] = read_chain(folder / f"run_{mhz}" / "search.dat", SEARCH_COLUMNS)
        except MeasureError as err:
            errors.append(f"{mhz} MHz: {err}")
    return runs, errors


def format_figures(figures):
    names = ["pout_flat_db"] + [f"{p}_{m}" for m in FREQUENCIES_MHZ for p in PER_FREQUENCY]
    return [f"{n} = {int(figures[n])}" if n.startswith("code_") else f"{n} = {figures[n]:.6g}"
            for n in names if n in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.band", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure.band: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    runs, errors = read_runs(Path(args.dir))
    figures, measure_errors = measure_band(runs)
    errors += [e for e in measure_errors if not e.endswith(": no search run")]
    for line in format_figures(figures):
        print(line)
    for err in errors:
        print(f"measure.band: not measured: {err}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
