import json
import math

import pytest

from veecal import search, search_bench


def geometric_table(f_32=2.51e9, step=0.009):
    return [f_32 * (1 + step) ** (code - 32) for code in range(64)]


def write_table(folder, frequencies=None, **changes):
    table = {"corner": "tt", "vtune": 0.9, "f_hz": frequencies or geometric_table(), "source": "test ring"}
    table.update(changes)
    path = folder / "table.json"
    path.write_text(json.dumps(table))
    return path


# TABLE

def test_read_table(tmp_path):
    table = search_bench.read_table(write_table(tmp_path))
    assert table["f_hz"][32] == pytest.approx(2.51e9)
    assert len(table["f_hz"]) == 64


@pytest.mark.parametrize("changes", [
    {"f_hz": geometric_table()[:63]},
    {"f_hz": geometric_table()[:32] + [float("nan")] + geometric_table()[33:]},
    {"f_hz": geometric_table()[:5] + [-1.0] + geometric_table()[6:]},
    {"f_hz": geometric_table()[:5] + ["2.4e9"] + geometric_table()[6:]},
    {"f_hz": geometric_table()[:5] + [True] + geometric_table()[6:]},
    {"corner": None},
    {"vtune": "0.9"},
])
def test_garbled_table_fails(tmp_path, changes):
    with pytest.raises(search_bench.TableError):
        search_bench.read_table(write_table(tmp_path, **changes))


def test_unreadable_table_fails(tmp_path):
    with pytest.raises(search_bench.TableError):
        search_bench.read_table(tmp_path / "missing.json")
    (tmp_path / "broken.json").write_text('{"corner": "tt", "f_hz": [1e9,')
    with pytest.raises(search_bench.TableError):
        search_bench.read_table(tmp_path / "broken.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(search_bench.TableError):
        search_bench.read_table(tmp_path / "list.json")


def test_scaled_table():
    table = geometric_table()
    low = search_bench.scaled(table, 1, 2.44e9)
    assert low[1] == pytest.approx(2.44e9)
    assert low[40] / low[20] == pytest.approx(table[40] / table[20])
    assert search_bench.nearest(low) == 1
    assert search_bench.nearest(search_bench.scaled(table, 62, 2.44e9)) == 62


def test_one_count():
    assert search_bench.one_count_hz() == pytest.approx(2.44e9 / 266.875)


@pytest.mark.parametrize("code", [20, 22])
def test_acceptable_both_sides(code):
    # Codes 2% apart around the target at 21: a neighbour is 2.2 counts off the best, so only the pick passes.
    table = [2.44e9 * (1 + 0.02 * (code - 21)) for code in range(64)]
    assert search_bench.acceptable(21, 21, table)
    assert not search_bench.acceptable(code, 21, table)
    assert search_bench.acceptable(code, code, table)


def test_acceptable_within_one_count():
    table = [2.44e9 * (1 + 0.003 * (code - 21)) for code in range(64)]
    assert search_bench.acceptable(22, 21, table)
    assert search_bench.acceptable(20, 21, table)
    assert not search_bench.acceptable(23, 21, table)


# REPLAY OF THE RTL'S COUNTS

TRIALS = [(32, 260), (48, 280), (40, 270), (36, 264), (38, 266), (39, 268)]


def test_replay_matches_band_search():
    result = search_bench.replay(TRIALS)
    assert (result.code, result.fault) == (38, False)


@pytest.mark.parametrize("trials, wording", [
    (TRIALS[:3] + [(37, 264)] + TRIALS[4:], "where the RTL counted code 37"),
    (TRIALS[:5], "after the RTL's last window"),
    (TRIALS + [(0, 270)], r"window\(s\) more"),
])
def test_replay_refuses_other_trials(trials, wording):
    with pytest.raises(search_bench.TableError, match=wording):
        search_bench.replay(trials)


def test_replay_dead_ring_keeps_code():
    result = search_bench.replay([(32, 0)], previous=40)
    assert (result.code, result.fault) == (40, True)


# RING MODEL

def test_settling_steady_ring():
    law = search_bench.Settling(2.4e9, 2.4e9, 7.0)
    assert law.half_periods(0.0, 10.0) == pytest.approx(3.0)
    assert law.time_after(5.0, 3.0) == pytest.approx(15.0)


@pytest.mark.parametrize("start_hz, end_hz", [(2.0e9, 2.6e9), (2.6e9, 2.0e9)])
def test_settling_integral(start_hz, end_hz):
    law = search_bench.Settling(start_hz, end_hz, 7.0, anchor_ns=3.0)
    assert law.frequency(3.0) == pytest.approx(start_hz)
    assert law.frequency(3.0 + 7.0) == pytest.approx(end_hz + (start_hz - end_hz) / math.e)
    steps = 20000
    numeric = sum(law.frequency(4.0 + (index + 0.5) * 30.0 / steps) for index in range(steps)) * 30.0 / steps
    assert law.half_periods(4.0, 34.0) == pytest.approx(numeric * 1e-9 / 8, rel=1e-6)
    stop = law.time_after(4.0, 2.5)
    assert law.half_periods(4.0, stop) == pytest.approx(2.5, rel=1e-9)


# RESULTS

def test_summary_counts_missing_and_failed_cases():
    names = ["table_as_given", "dead_ring", "div_phases"]
    records = [{"name": "table_as_given", "passed": True, "cycles": 203, "band": 29, "fault": 0},
               {"name": "dead_ring", "passed": True, "cycles": 37, "band": 40, "fault": 1}]
    result = search_bench.summarise(names, {"table_as_given": True, "dead_ring": False}, records)
    assert result.failures == 2
    assert (result.cycles, result.band, result.fault) == (203, 29, False)
    assert result.crashed


@pytest.mark.parametrize("cycles", [(203, 235), (235, 203)])
def test_summary_worst_cycles(cycles):
    names = ["table_as_given", "target_at_code_1"]
    records = [{"name": name, "passed": True, "cycles": value, "band": 29, "fault": 0}
               for name, value in zip(names, cycles)]
    result = search_bench.summarise(names, dict.fromkeys(names, True), records)
    assert (result.failures, result.cycles, result.crashed) == (0, 235, False)


def test_summary_without_the_given_table_reports_no_band():
    result = search_bench.summarise(["table_as_given"], {}, [])
    assert (result.failures, result.band, result.fault) == (1, -1, True)


def test_results_files(tmp_path):
    (tmp_path / "cases.jsonl").write_text('{"name": "a", "passed": true}\nnot json\n{"passed": true}\n')
    assert [record["name"] for record in search_bench.case_records(tmp_path / "cases.jsonl")] == ["a"]
    assert search_bench.case_records(tmp_path / "missing.jsonl") == []
    (tmp_path / "results.xml").write_text(
        '<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
        '</testsuite></testsuites>')
    assert search_bench.xml_outcomes(tmp_path / "results.xml") == {"a": True, "b": False}
    (tmp_path / "broken.xml").write_text("<testsuites><testcase")
    assert search_bench.xml_outcomes(tmp_path / "broken.xml") == {}


def test_case_names():
    names = search_bench.case_names()
    assert names[0] == "table_as_given"
    assert {"dead_ring", "div_phases", "pd_during_search", "band_load_during_search"} <= set(names)
    assert "search_after_reset" not in names


# WHOLE BENCH

def test_bench_on_a_geometric_ring(tmp_path):
    # 0.9% a code with 2.51 GHz at code 32: code 29 runs at 2.4434 GHz and code 28 at 2.4216 GHz.
    result = search_bench.run(write_table(tmp_path), tmp_path / "build")
    assert (result.failures, result.crashed) == (0, False)
    assert (result.band, result.fault) == (29, False)
    assert 190 <= result.cycles <= 256
    assert len(result.cases) == len(search_bench.case_names())


def test_bench_refuses_a_garbled_table(tmp_path):
    with pytest.raises(search_bench.TableError):
        search_bench.run(write_table(tmp_path, f_hz=[1e9] * 10), tmp_path / "build")
