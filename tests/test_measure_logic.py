"""measure/logic.py: the model's best code, the search checks and the bench's inputs."""
import io

import pytest

from measure import MeasureError, logic
from measure.logic import T_CLK, T_LO, VLO


def sweep_log(von):
    return "".join(f"v(von{code}) = {value:.6e}\n" for code, value in enumerate(von))


def test_best_code_is_the_largest_below_the_threshold():
    rising = [-20 + 3 * code for code in range(16)]          # below 8 % up to code 9
    assert logic.best_code(rising) == 9
    assert logic.best_code(list(reversed(rising))) == 15
    assert logic.best_code([8.0] * 16) is None               # 8 % itself is not below
    assert logic.best_code([9.0] * 15 + [7.9]) == 15
    assert logic.best_code([7.9] + [9.0] * 15) == 0


def test_sweep_reads_every_code():
    von = [0.5 * code - 3 for code in range(16)]
    assert logic.sweep_von("ngspice banner\n" + sweep_log(von)) == pytest.approx(von)


def test_sweep_with_a_missing_or_garbled_code_fails():
    von = [float(code) for code in range(16)]
    with pytest.raises(MeasureError, match="code 7"):
        logic.sweep_von(sweep_log(von).replace("v(von7)", "v(vonx)"))
    with pytest.raises(MeasureError, match="code 3"):
        logic.sweep_von(sweep_log(von).replace("3.000000e+00", "nan(ind)"))


def search_data(codes, starts, dones, stop=80 * T_CLK):
    """A search run on a 0.1 ns grid: codes is [(instant, code)], starts and dones rising edges."""
    data = {column: [] for column in ("time",) + logic.SEARCH_COLUMNS}
    steps = int(stop / 1e-10)
    for i in range(steps + 1):
        t = i * 1e-10
        code = [c for at, c in codes if at <= t][-1]
        data["time"].append(t)
        data["v(start_s)"].append(VLO if any(t >= s for s in starts) else 0.0)
        data["v(done)"].append(VLO if any(t >= d for d in dones) else 0.0)
        for k in range(4):
            data[f"v(b{k})"].append(VLO if code >> k & 1 else 0.0)
    return data


START = 6 * T_CLK


def test_a_search_that_ends_at_the_model_code_passes():
    done = START + 600 * T_LO
    data = search_data([(0, 0), (START + T_CLK, 8), (done - T_CLK, 10)], [START], [done])
    assert logic.search_faults(data, 10, "held") == []


def test_a_wrong_code_a_slow_search_and_a_second_done_fail():
    done = START + 600 * T_LO
    data = search_data([(0, 0), (done - T_CLK, 11)], [START], [done])
    assert logic.search_faults(data, 10, "held") == [
        "search 1: code 11, the model's best is 10"]
    slow = START + 720 * T_LO
    data = search_data([(0, 0), (slow - T_CLK, 10)], [START], [slow])
    assert logic.search_faults(data, 10, "held") == [
        "search 1: 720 LO cycles, not under 700"]
    data = search_data([(0, 0), (done, 10), (done + 5 * T_CLK, 9)], [START], [done])
    assert logic.search_faults(data, 10, "held") == [
        "search 1: code moved from 10 to 9 after done"]


def test_no_done_fails():
    data = search_data([(0, 0)], [START], [])
    assert logic.search_faults(data, 0, "held") == [
        "done rose 0 times, not 1", "done low at the end of the run"]


def test_a_start_that_did_not_rise_is_an_error():
    data = search_data([(0, 0)], [], [])
    with pytest.raises(MeasureError, match="start rose 0 times"):
        logic.search_faults(data, 0, "held")


def test_garbled_search_data_fails(tmp_path):
    path = tmp_path / "search.dat"
    with pytest.raises(MeasureError, match="missing"):
        logic.read_search(path)
    header = "time " + " ".join(logic.SEARCH_COLUMNS)
    path.write_text(header + "\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="a row of 6 values"):
        logic.read_search(path)
    path.write_text("time v(done)\n0 0\n")
    with pytest.raises(MeasureError, match="lack"):
        logic.read_search(path)


def test_grid_and_cases_read_and_garbled_rows_fail(tmp_path):
    grid = tmp_path / "grid.csv"
    grid.write_text("# note\nname,aim,vdd,temp,params,source\n"
                    "a,3,0.8,27,ron=4.41 cbank=8.42e-13,moved\nb,15,0.72,0,,typical\n")
    points = logic.read_grid(grid)
    assert points["a"]["params"] == {"ron": 4.41, "cbank": 8.42e-13}
    assert points["b"] == {"vdd": 0.72, "temp": 0.0, "params": {}, "source": "typical"}
    cases = tmp_path / "cases.csv"
    cases.write_text("name,point,start,comparator\nlate_a,a,held,late\n")
    assert logic.read_cases(points, cases) == {
        "late_a": {"point": "a", "start": "held", "comparator": "late"}}
    cases.write_text("name,point,start,comparator\nlate_a,c,held,late\n")
    with pytest.raises(MeasureError):
        logic.read_cases(points, cases)
    grid.write_text("name,aim,vdd,temp,params,source\na,3,0.8V,27,,moved\n")
    with pytest.raises(MeasureError):
        logic.read_grid(grid)


def test_the_project_grid_reads():
    points = logic.read_grid()
    assert len(points) >= 16
    assert set(logic.read_cases(points)) >= {"late_10", "flip_10", "pulsed_10"}


def test_a_listed_miss_is_reported_and_not_counted(tmp_path, monkeypatch):
    points = {"p": {"vdd": 0.8, "temp": 27, "params": {}, "source": ""}}
    monkeypatch.setattr(logic, "sweep_von", lambda text: [1.0] * 16)
    monkeypatch.setattr(logic, "read_search", lambda path: path.parent.name)
    monkeypatch.setattr(logic, "search_faults",
                        lambda data, expected, start: ["wrong code"] if data == "search_p" else [])
    (tmp_path / "sweep_p").mkdir()
    (tmp_path / "sweep_p" / "run.log").write_text("")
    log = io.StringIO()
    failures, missed, best = logic.judge(tmp_path, points, {}, {"p": "known"}, log=log)
    assert (missed, best["p"]) == (1, 15)
    assert failures == 15          # codes 0 to 14 uncovered; the listed miss itself is not counted
    assert "listed miss (known)" in log.getvalue()
    failures, missed, _ = logic.judge(tmp_path, points, {}, {}, log=io.StringIO())
    assert (failures, missed) == (16, 0)


def test_listed_misses_read_and_garbled_rows_fail(tmp_path):
    good = tmp_path / "misses.csv"
    good.write_text("# comment\nrun,reason\ncode15,\"U-shaped, reads above\"\n")
    assert logic.read_misses({"code15"}, good) == {"code15": "U-shaped, reads above"}
    for text in ("run,reason\nnowhere,reason\n", "run,reason\ncode15,\n",
                 "run,reason\ncode15,a\ncode15,b\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            logic.read_misses({"code15"}, bad)
