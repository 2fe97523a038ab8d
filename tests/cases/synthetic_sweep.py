"""Writes tests/cases/synthetic_sweep.csv: a made-up model sweep in the model sweep's columns, for
the datasheet's plot tests. Its figures are smooth functions of code with known values, not the
model's.

    python3 tests/cases/synthetic_sweep.py
"""
import csv
from pathlib import Path

CORNERS = {"tt": (0.80, 27), "ss_cold": (0.72, 0), "ss_hot": (0.72, 85), "ff_cold": (0.88, 0)}
OFFSET_DB = {"tt": 0.0, "ss_cold": -2.5, "ss_hot": -4.5, "ff_cold": 2.5}


def rows():
    for corner, (vdd, temp) in CORNERS.items():
        for code in range(16):
            pout = 8.0 + OFFSET_DB[corner] - 0.05 * code
            yield {"corner": corner, "vdd": vdd, "temp": temp, "code": code,
                   "pout_dbm": round(pout, 4), "eff_pct": round(6.0 + 0.1 * code, 4),
                   "deff_pct": round(38.0 - 0.2 * code, 4), "von_pct": round(2.0 + code, 4)}
        # a second supply at tt, which the datasheet's curves must leave out
        if corner == "tt":
            for code in range(16):
                yield {"corner": corner, "vdd": 0.72, "temp": temp, "code": code,
                       "pout_dbm": 0.0, "eff_pct": 0.0, "deff_pct": 0.0, "von_pct": 99.0}


def main():
    path = Path(__file__).with_name("synthetic_sweep.csv")
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=["corner", "vdd", "temp", "code", "pout_dbm",
                                               "eff_pct", "deff_pct", "von_pct"])
        writer.writeheader()
        writer.writerows(rows())


if __name__ == "__main__":
    main()
