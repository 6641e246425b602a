import pytest

from veecal import search


def linear_ring(f_zero, step_pct):
    """Frequency of each code for a ring whose step is a fixed share of f at code 0."""
    return lambda code: f_zero * (1 + step_pct / 100 * code)


def counter(frequency_of_code):
    return lambda code: search.window_count(frequency_of_code(code))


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


def test_search_slow_ring_faults_high():
    result = search.band_search(counter(linear_ring(1.0e9, 0.5)))
    assert result.code == 63 and result.fault


def test_search_fast_ring_faults_low():
    result = search.band_search(counter(linear_ring(3.0e9, 0.5)))
    assert result.code == 0 and result.fault


def test_search_dead_ring_faults():
    result = search.band_search(lambda code: 0)
    assert result.code == 63 and result.fault


def test_search_first_trial_is_msb():
    result = search.band_search(counter(linear_ring(2.0e9, 0.8)))
    assert result.trials[0][0] == 32


def test_window_count_rejects_garbage():
    with pytest.raises(ValueError):
        search.window_count(float("nan"))
    with pytest.raises(ValueError):
        search.window_count(-1.0)
