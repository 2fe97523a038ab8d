"""The logic bench around the model: run folders for the grid and the cases, the model's own
best code from its 16-code sweep, and the checks on each search run.

    python3 -m measure.logic prepare --dir RUN_FOLDER
    python3 -m measure.logic judge --dir RUN_FOLDER
"""
import argparse
import csv
import re
import sys
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests" / "cases" / "logic_grid.csv"
CASES = ROOT / "tests" / "cases" / "logic_cases.csv"
MISSES = ROOT / "tests" / "cases" / "logic_misses.csv"

THRESHOLD_PCT = 8.0     # the comparator's threshold: 8 % of VDD
VLO = 1.2               # logic rail of the bench decks
T_LO = 410e-12          # LO period of the bench decks
T_CLK = 16 * T_LO
BUDGET_LO = 700         # the whole search, start rising to done rising
START_AT = 6 * T_CLK + 1e-9
SECOND_START_AT = 60 * T_CLK + 1e-9
PULSE = 2 * T_CLK
COMPARATORS = {"now": "d_cmp_now", "late": "d_cmp_late", "flip": "d_cmp_flip"}
STARTS = ("held", "pulsed")
SEARCH_COLUMNS = ("v(start_s)", "v(done)", "v(b3)", "v(b2)", "v(b1)", "v(b0)")


def csv_rows(path):
    """The rows of a bench input, its blank and comment lines skipped."""
    with open(path, newline="") as stream:
        return list(csv.DictReader(
            line for line in stream if line.strip() and not line.startswith("#")))


def read_grid(path=GRID):
    """Grid points: {name: {"vdd", "temp", "params", "source"}}, params a dict of floats."""
    points = {}
    for row in csv_rows(path):
        try:
            name = row["name"].strip()
            params = {}
            for item in row["params"].split():
                key, value = item.split("=")
                params[key] = float(value)
            point = {"vdd": float(row["vdd"]), "temp": float(row["temp"]),
                     "params": params, "source": row["source"].strip()}
        except (KeyError, ValueError, AttributeError) as error:
            raise MeasureError(f"{path}: row {row} does not read ({error})")
        if not re.fullmatch(r"\w+", name) or name in points:
            raise MeasureError(f"{path}: grid name {name!r} is not a new word")
        points[name] = point
    if not points:
        raise MeasureError(f"{path}: no grid points")
    return points


def read_cases(points, path=CASES):
    """Cases besides the grid: {name: {"point", "start", "comparator"}}."""
    cases = {}
    for row in csv_rows(path):
        name, point = row.get("name", "").strip(), row.get("point", "").strip()
        start, comparator = row.get("start", "").strip(), row.get("comparator", "").strip()
        if (not re.fullmatch(r"\w+", name) or name in cases or point not in points
                or start not in STARTS or comparator not in COMPARATORS):
            raise MeasureError(f"{path}: case {row} does not read")
        cases[name] = {"point": point, "start": start, "comparator": comparator}
    return cases


def read_misses(runs, path=MISSES):
    """Listed misses: {run: reason}. Each names a grid point or a case (case_NAME) of the bench."""
    misses = {}
    for row in csv_rows(path):
        run, reason = (row.get("run") or "").strip(), (row.get("reason") or "").strip()
        if run not in runs or run in misses or not reason:
            raise MeasureError(f"{path}: listed miss {row} does not read")
        misses[run] = reason
    return misses


def point_include(point):
    params = " ".join(f"{key}={value:.6g}" for key, value in point["params"].items())
    return (f".param vdd={point['vdd']:.6g}\n.temp {point['temp']:.6g}\n"
            f".model bzm begzeta_model {params}\n")


def case_include(start, comparator):
    if start == "held":
        stop = 80 * T_CLK
        pwl = f"0 0 {START_AT:.6g} 0 {START_AT + 50e-12:.6g} {VLO}"
    else:
        stop = 110 * T_CLK
        edges = []
        for rise in (START_AT, SECOND_START_AT):
            fall = rise + PULSE
            edges += [f"{rise:.6g} 0 {rise + 50e-12:.6g} {VLO}",
                      f"{fall:.6g} {VLO} {fall + 50e-12:.6g} 0"]
        pwl = "0 0 " + " ".join(edges)
    return (f".param tstop={stop:.6g}\nVstart start_s 0 pwl({pwl})\n"
            f"acmp {COMPARATORS[comparator]} d_cmp pass\n"
            ".model pass d_buffer(rise_delay=1p fall_delay=1p)\n")


def prepare(folder, points, cases):
    """A run folder for each grid point (start held, comparator on time) and each case."""
    folder = Path(folder)
    runs = {name: (point, "held", "now") for name, point in points.items()}
    for name, case in cases.items():
        runs[f"case_{name}"] = (points[case["point"]], case["start"], case["comparator"])
    for name, point in points.items():
        run = folder / f"sweep_{name}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "point.inc").write_text(point_include(point))
    for name, (point, start, comparator) in runs.items():
        run = folder / f"search_{name}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "point.inc").write_text(point_include(point))
        (run / "case.inc").write_text(case_include(start, comparator))
    return sorted(f"sweep_{name}" for name in points) + sorted(f"search_{name}" for name in runs)


def sweep_von(log_text):
    """The turn-on voltage (% of VDD) of codes 0 to 15 from the sweep deck's log."""
    found = dict(re.findall(r"^v\(von(\d+)\) = (\S+)\s*$", log_text, re.MULTILINE))
    von = []
    for code in range(16):
        try:
            von.append(float(found[str(code)]))
        except (KeyError, ValueError):
            raise MeasureError(f"sweep: no turn-on voltage for code {code}")
    return von


def best_code(von):
    """The largest code whose turn-on voltage is below the threshold; None if there is none."""
    below = [code for code, value in enumerate(von) if value < THRESHOLD_PCT]
    return max(below) if below else None


def read_search(path):
    """The search deck's wrdata file: {column: list of floats}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing search data: {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or any(column not in header for column in SEARCH_COLUMNS):
        raise MeasureError(f"{path}: columns {header} lack {SEARCH_COLUMNS}")
    data = {column: [] for column in header}
    for line in lines[1:]:
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(header):
            raise MeasureError(f"{path}: a row of {len(values)} values under {len(header)} columns")
        try:
            for column, value in zip(header, values):
                data[column].append(float(value))
        except ValueError:
            raise MeasureError(f"{path}: row {line!r} does not read")
    if len(data["time"]) < 2:
        raise MeasureError(f"{path}: no samples")
    return data


def rising_edges(time, values, level=VLO / 2):
    return [time[i] for i in range(1, len(time)) if values[i - 1] < level <= values[i]]


def code_at(data, instant):
    """The code on the bank pins at the last sample at or before `instant`."""
    index = max(i for i, t in enumerate(data["time"]) if t <= instant)
    bits = [data[f"v(b{k})"][index] > VLO / 2 for k in (3, 2, 1, 0)]
    return sum(bit << (3 - k) for k, bit in enumerate(bits))


def search_faults(data, expected, start):
    """What is wrong with one search run against the model's best code `expected`."""
    time = data["time"]
    starts = rising_edges(time, data["v(start_s)"])
    dones = rising_edges(time, data["v(done)"])
    wanted = 1 if start == "held" else 2
    if len(starts) != wanted:
        raise MeasureError(f"the run's start rose {len(starts)} times, not {wanted}")
    faults = []
    if len(dones) != wanted:
        faults.append(f"done rose {len(dones)} times, not {wanted}")
    for k, (rise, done) in enumerate(zip(starts, dones)):
        if done < rise:
            faults.append(f"search {k + 1}: done rose before start")
            continue
        cycles = (done - rise) / T_LO
        if cycles >= BUDGET_LO:
            faults.append(f"search {k + 1}: {cycles:.0f} LO cycles, not under {BUDGET_LO}")
        end = starts[k + 1] if k + 1 < len(starts) else time[-1]
        settled = code_at(data, done + T_CLK / 2)
        if settled != expected:
            faults.append(f"search {k + 1}: code {settled}, the model's best is {expected}")
        if code_at(data, end) != settled:
            faults.append(f"search {k + 1}: code moved from {settled} to {code_at(data, end)} "
                          "after done")
    if data["v(done)"][-1] < VLO / 2:
        faults.append("done low at the end of the run")
    return faults


def judge(folder, points, cases, misses=None, log=sys.stderr):
    """Failed checks over the grid and the cases, and the listed misses that still fail. A listed
    miss is reported with its reason and does not count as a failure. A run that left no readable
    output raises."""
    folder = Path(folder)
    misses = misses or {}
    best = {}
    for name in points:
        text = (folder / f"sweep_{name}" / "run.log").read_text(errors="replace")
        best[name] = best_code(sweep_von(text))
    failures, missed = 0, 0
    covered = {code for code in best.values() if code is not None}
    for code in range(16):
        if code not in covered:
            print(f"logic: no grid point puts the model's best code at {code}", file=log)
            failures += 1
    runs = {name: (name, "held") for name in points}
    runs.update({f"case_{name}": (case["point"], case["start"]) for name, case in cases.items()})
    for run, (point, start) in sorted(runs.items()):
        expected = best[point]
        data = read_search(folder / f"search_{run}" / "search.dat")
        if expected is None:
            faults = [f"no code of point {point} is below {THRESHOLD_PCT} %"]
        else:
            faults = search_faults(data, expected, start)
        for fault in faults:
            print(f"logic: {run}: {fault}", file=log)
        if run in misses:
            verdict = "listed miss" if faults else "listed miss, passes now"
            print(f"logic: {run}: model {expected}, {verdict} ({misses[run]})", file=log)
            missed += bool(faults)
            continue
        print(f"logic: {run}: model {expected}, {'FAIL' if faults else 'pass'}", file=log)
        failures += len(faults)
    return failures, missed, best


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic bench around the model")
    parser.add_argument("step", choices=("prepare", "judge"))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--grid", default=str(GRID))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--misses", default=str(MISSES))
    args = parser.parse_args(argv)
    try:
        points = read_grid(args.grid)
        cases = read_cases(points, args.cases)
        if args.step == "prepare":
            print("\n".join(prepare(args.dir, points, cases)))
            return 0
        runs = set(points) | {f"case_{name}" for name in cases}
        failures, missed, best = judge(args.dir, points, cases, read_misses(runs, args.misses))
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("logic: the model's best codes: "
          + ", ".join(f"{name} {code}" for name, code in best.items()), file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
