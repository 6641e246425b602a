import json

import pytest

from veecal import flow


REPORT = """OpenROAD 26Q2
worst slack max 28.8042
worst slack min -0.0150
Warning: There are 8 input ports missing set_input_delay.
"""


def test_slacks_read_setup_and_hold():
    assert flow.slacks(REPORT) == (28.8042, -0.015)


def test_slacks_in_either_order():
    swapped = "worst slack min 0.2134\nworst slack max 3.5\n"
    assert flow.slacks(swapped) == (3.5, 0.2134)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack max 1.0\nworst slack min INF?\n",
                                  "worst slack max INF\nworst slack min INF\n"])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_route_violations(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(metrics) == 3


def test_route_violations_missing_count_fails(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 1}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)
