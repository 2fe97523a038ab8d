"""The model over code, supply, temperature and corner, for the datasheet's curves.

    python3 model/sweep.py --config signoff/begzeta.toml --osdi build/model/begzeta.osdi \
        --out build/sweep/sweep.csv

For each corner and temperature the model bench's block runs give the parameters (signoff sim,
MODEL_BLOCKS_ONLY=1); the model is then run over codes 0 to 15 and VDD 0.72 to 0.88 V.
"""
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TEMPERATURES = (0, 27, 85)
SUPPLIES = [round(0.72 + 0.02 * i, 2) for i in range(9)]
CODES = range(16)
COLUMNS = ("corner", "vdd", "temp", "code", "pout_dbm", "eff_pct", "deff_pct", "von_pct")
OUTPUTS = (("pout", "pout_dbm"), ("eff", "eff_pct"), ("deff", "deff_pct"), ("von", "von_pct"))


def block_parameters(config, corner, temp, folder):
    """The model card from the block runs at one corner and temperature."""
    card = folder / f"{corner}_{temp}.spice"
    card.unlink(missing_ok=True)
    env = dict(os.environ, MODEL_BLOCKS_ONLY="1", MODEL_PARAMS_OUT=str(card))
    done = subprocess.run(["signoff", "sim", config, "model", "--corner", corner,
                           "--at", f"temp={temp}"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    (folder / f"{corner}_{temp}.log").write_text(done.stdout + done.stderr)
    if not card.is_file():
        raise RuntimeError(f"{corner} at {temp} C: the block runs wrote no parameters "
                           f"(see {folder / f'{corner}_{temp}.log'})")
    return card


def model_deck(card, osdi):
    lines = ["Begzeta model sweep", f".include {card}", "Vvdd vdd 0 0.8", "Vhi hi 0 1.2"]
    for k in CODES:
        bits = " ".join("hi" if (k >> b) & 1 else "0" for b in (3, 2, 1, 0))
        lines.append(f"N{k} {bits} vdd pout{k} eff{k} deff{k} von{k} begzeta")
    vectors = " ".join(f"v({name}{k})" for k in CODES for name, _ in OUTPUTS)
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1",
              f"dc vvdd {SUPPLIES[0]} {SUPPLIES[-1]} 0.02", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"wrdata sweep.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(card, osdi, folder):
    run = folder / card.stem
    run.mkdir(exist_ok=True)
    (run / "deck.sp").write_text(model_deck(card.resolve(), osdi.resolve()))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, check=True, capture_output=True)
    text = (run / "sweep.dat").read_text().splitlines()
    names = text[0].split()
    rows = [dict(zip(names, map(float, line.split()))) for line in text[1:] if line.strip()]
    if len(rows) != len(SUPPLIES):
        raise RuntimeError(f"{run}: {len(rows)} supply points, {len(SUPPLIES)} expected")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--config", default="signoff/begzeta.toml")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build/model/begzeta.osdi")
    parser.add_argument("--out", type=Path, default=ROOT / "build/sweep/sweep.csv")
    parser.add_argument("--jobs", type=int, default=1, help="block runs at once (each runs two "
                        "ngspice runs)")
    args = parser.parse_args(argv)
    folder = args.out.parent
    folder.mkdir(parents=True, exist_ok=True)
    points = [(c, t) for c in CORNERS for t in TEMPERATURES]
    with ThreadPoolExecutor(args.jobs) as pool:
        cards = list(pool.map(lambda p: block_parameters(args.config, *p, folder), points))
    with open(args.out, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(COLUMNS)
        for (corner, temp), card in zip(points, cards):
            for row in run_model(card, args.osdi, folder):
                vdd = row.get("v-sweep", row.get(next(iter(row))))
                for k in CODES:
                    out.writerow([corner, f"{vdd:.2f}", temp, k]
                                 + [f"{row[f'v({name}{k})']:.4f}" for name, _ in OUTPUTS])
    print(f"sweep: {len(points)} corner and temperature points, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
