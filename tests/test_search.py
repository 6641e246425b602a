import pytest

from veecal import search


def linear_ring(f_zero, step_pct):
    """Frequency of each code for a ring whose step is a fixed share of f at code 0."""
    return lambda code: f_zero * (1 + step_pct / 100 * code)


def counter(frequency_of_code):
    return lambda code: search.window_count(frequency_of_code(code))


def table_counter(counts, default=300):
    """Counts from a table by code; codes not listed count as a fast ring."""
    return lambda code: counts.get(code, default)


def test_target_count():
    assert search.target_count() == pytest.approx(266.875)
    assert search.window_count(2.44e9) == 266
    assert search.window_count(1.22e9) == 133


@pytest.mark.parametrize("f_zero", [1.8e9, 2.0e9, 2.2e9, 2.4e9])
def test_search_lands_nearest_code(f_zero):
    ring = linear_ring(f_zero, 0.8)
    result = search.band_search(counter(ring))
    assert not result.fault
    best = min(range(64), key=lambda code: abs(ring(code) - 2.44e9))
    assert abs(result.code - best) <= 1
    assert abs(ring(result.code) / 2.44e9 - 1) < 0.006
    assert len(result.trials) <= 7


def test_search_every_code_reachable_both_ways():
    for wanted in (0, 1, 31, 32, 62, 63):
        ring = lambda code, wanted=wanted: 2.44e9 * (1 + 0.01 * (code - wanted))
        assert search.band_search(counter(ring)).code == wanted


def test_search_trial_order():
    # 266 keeps a bit and 267 drops it: 32 kept, 48 dropped, 40 dropped, 36 kept, 38 kept, 39 dropped.
    counts = {32: 260, 48: 280, 40: 270, 36: 264, 38: 266, 39: 268}
    result = search.band_search(table_counter(counts))
    assert [code for code, _ in result.trials] == [32, 48, 40, 36, 38, 39]


# The result and the code above it are both counted by the trials: 38 (266, 0.875 below the goal) against
# 39, nearer at 267 and farther at 268. Ties go to the lower code.
@pytest.mark.parametrize("upper_count, expected", [(267, 39), (268, 38)])
def test_neighbour_nearer_code(upper_count, expected):
    counts = {32: 260, 48: 280, 40: 270, 36: 264, 38: 266, 39: upper_count}
    result = search.band_search(table_counter(counts))
    assert result.code == expected
    assert len(result.trials) == 6


@pytest.mark.parametrize("lower_count, upper_count, expected", [(264, 269, 39), (265, 269, 38)])
def test_neighbour_both_orders(lower_count, upper_count, expected):
    # 38 kept at bit 1 and 39 dropped at bit 0: distances 2.875 or 1.875 below against 2.125 above.
    counts = {32: 260, 48: 280, 40: 270, 36: 262, 38: lower_count, 39: upper_count}
    assert search.band_search(table_counter(counts)).code == expected


def test_neighbour_tie_goes_low():
    # Equal counts on codes 0 and 1, both fast: equal distance, code 0 is kept.
    counts = {code: 269 for code in (32, 16, 8, 4, 2, 1, 0)}
    result = search.band_search(table_counter(counts))
    assert result.code == 0
    assert result.trials[-1] == (0, 269)


@pytest.mark.parametrize("zero_count, expected, fault", [(266, 0, False), (265, 1, False), (268, 0, True),
                                                        (267, 0, False)])
def test_window_on_code_zero(zero_count, expected, fault):
    # Every bit dropped: code 1 counts 268 (1.125 above), code 0 gets its own window.
    counts = {32: 300, 16: 290, 8: 280, 4: 275, 2: 270, 1: 268, 0: zero_count}
    result = search.band_search(table_counter(counts))
    assert (result.code, result.fault) == (expected, fault)
    assert [code for code, _ in result.trials] == [32, 16, 8, 4, 2, 1, 0]


@pytest.mark.parametrize("top_count, fault", [(265, True), (266, False)])
def test_fault_high_threshold(top_count, fault):
    counts = {code: 200 for code in (32, 48, 56, 60, 62)}
    counts[63] = top_count
    result = search.band_search(table_counter(counts))
    assert result.code == 63 and result.fault == fault
    assert len(result.trials) == 6


def test_search_slow_ring_faults_high():
    result = search.band_search(counter(linear_ring(1.0e9, 0.5)))
    assert result.code == 63 and result.fault


def test_search_fast_ring_faults_low():
    result = search.band_search(counter(linear_ring(3.0e9, 0.5)))
    assert result.code == 0 and result.fault


def test_search_dead_ring_keeps_code():
    result = search.band_search(lambda code: 0, previous=40)
    assert (result.code, result.fault) == (40, True)
    assert result.trials == [(32, 0)]
    assert search.band_search(lambda code: 0).code == search.RESET_CODE


def test_ring_dying_mid_search():
    counts = {32: 280, 16: 0}
    result = search.band_search(table_counter(counts), previous=7)
    assert (result.code, result.fault) == (7, True)
    assert result.trials == [(32, 280), (16, 0)]


def test_search_first_trial_is_msb():
    result = search.band_search(counter(linear_ring(2.0e9, 0.8)))
    assert result.trials[0][0] == 32


def test_window_count_rejects_garbage():
    with pytest.raises(ValueError):
        search.window_count(float("nan"))
    with pytest.raises(ValueError):
        search.window_count(-1.0)
