import pytest

from veecal import measure, sleep


def figures(current, ibias=0.001, vbias=1.89):
    return {"case_ua": current, "ibias_ua": ibias, "vbias_v": vbias}


def results(currents):
    return {case: figures(current) for case, current in zip(sleep.CASES, currents)}


def test_summary_takes_the_worst_case_and_refs_share():
    currents = [0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.35]
    got = sleep.summary(results(currents))
    assert got["idd_ua"] == 0.35
    assert got["idd_ref_running_ua"] == 0.35
    assert got["idd_ref_stopped_ua"] == 0.30


@pytest.mark.parametrize("currents", [[0.9, 0.2, 0.2, 0.2, 0.2, 0.2, 0.3], [0.2, 0.2, 0.2, 0.2, 0.2, 0.3, 0.9]])
def test_summary_worst_in_either_place(currents):
    assert sleep.summary(results(currents))["idd_ua"] == 0.9


def test_summary_without_the_running_case_fails():
    incomplete = results([0.2] * 7)
    del incomplete[sleep.RUNNING]
    with pytest.raises(measure.MeasureError):
        sleep.summary(incomplete)


def test_summary_without_the_matching_stopped_case_fails():
    incomplete = results([0.2] * 7)
    del incomplete[sleep.Case(sleep.RUNNING.rail, sleep.RUNNING.divider, 0)]
    with pytest.raises(measure.MeasureError):
        sleep.summary(incomplete)
