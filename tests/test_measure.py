import numpy as np
import pytest

from veecal import measure
from veecal.measure import MeasureError


def square(frequency, stop, step=1e-12, delay=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    value = np.where((phase % 1.0) < 0.5, high, 0.0)
    value[time < delay] = 0.0
    return time, value


def sine(frequency, stop, points_per_cycle=200):
    time = np.linspace(0.0, stop, int(stop * frequency * points_per_cycle))
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)


# FREQUENCY

def test_frequency_of_known_sine():
    time, value = sine(2.44e9, 20e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(2.44e9, rel=1e-4)


def test_frequency_window_and_factor_of_two():
    time, value = square(1.22e9, 30e-9)
    found = measure.frequency(time, value, 0.9, start=5e-9, stop=25e-9)
    assert found == pytest.approx(1.22e9, rel=1e-3)
    assert abs(found - 2.44e9) > 1e9


def test_frequency_needs_cycles():
    time, value = square(1e8, 20e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9)


def test_crossings_are_rising_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.rising_crossings(time, value, 1.0) == pytest.approx([0.5, 2.5])


def test_repeated_breakpoint_sample_is_merged():
    time = [0.0, 1.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.4, 0.6, 2.0, 0.0]
    assert measure.rising_crossings(time, value, 1.0) == pytest.approx([1.0 + 0.4 / 1.4])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 0.5, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([1.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0], [0.0]),
    ([], []),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        measure.rising_crossings(time, value, 0.5)


# DIVIDE RATIO

def test_divide_ratio_sixteen():
    time, fast = square(2.4e9, 60e-9, step=2e-12)
    _, slow = square(2.4e9 / 16, 60e-9, step=2e-12)
    assert measure.divide_ratio(time, fast, slow, 0.9) == pytest.approx(16.0, abs=1e-9)


def test_divide_ratio_catches_eight():
    time, fast = square(2.4e9, 60e-9, step=2e-12)
    _, slow = square(2.4e9 / 8, 60e-9, step=2e-12)
    assert measure.divide_ratio(time, fast, slow, 0.9) == pytest.approx(8.0, abs=1e-9)


def test_divide_ratio_swapped_inputs_differ():
    time, fast = square(2.4e9, 60e-9, step=2e-12)
    _, slow = square(2.4e9 / 16, 60e-9, step=2e-12)
    assert measure.divide_ratio(time, slow, fast, 0.9) < 1.0


def test_divide_ratio_with_a_whole_period_delay_and_drift():
    # The divider's delay is a little over the input period at the first divided edge and under it at
    # the last, so a count from the divided edges themselves reads 111 input edges in seven periods.
    step = 0.5e-12
    time = np.arange(0.0, 100e-9, step)
    frequency = 1.33e9 * (1 - 0.06 * time / 100e-9)
    phase = np.cumsum(frequency) * step
    fast = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    delay = 0.7605e-9
    delayed = np.interp(time - delay, time, phase, left=0.0)
    slow = np.where(((delayed / 16) % 1.0) < 0.5, 1.8, 0.0)
    assert measure.divide_ratio(time, fast, slow, 0.9) == pytest.approx(16.0, abs=1e-9)


def test_divide_ratio_catches_a_swallowed_edge():
    time, fast = square(2.4e9, 60e-9, step=2e-12)
    phase = np.cumsum(np.full(time.size, 2.4e9)) * 2e-12
    swallowed = np.where(phase > 20, phase - 1, phase)
    slow = np.where(((swallowed / 16) % 1.0) < 0.5, 1.8, 0.0)
    assert measure.divide_ratio(time, fast, slow, 0.9) > 16.016


def test_divide_ratio_needs_divided_edges():
    time, fast = square(2.4e9, 5e-9)
    with pytest.raises(MeasureError):
        measure.divide_ratio(time, fast, np.zeros_like(fast), 0.9)
    with pytest.raises(MeasureError):
        measure.divide_counts(time, np.zeros_like(fast), fast, 0.9)


# SETTLE TIME

def chirp_after_release(release, slow_until, f_start, f_final, stop, step=0.5e-12):
    """Square wave parked until release, at f_start until slow_until, then at f_final."""
    time = np.arange(0.0, stop, step)
    frequency = np.where(time < slow_until, f_start, f_final)
    phase = np.cumsum(np.where(time > release, frequency, 0.0)) * step
    value = np.where((phase % 1.0) >= 0.5, 1.8, 0.0)
    return time, value


def test_settle_time_of_known_step():
    time, value = chirp_after_release(10e-9, 40e-9, 2.0e9, 2.44e9, 80e-9)
    settle = measure.settle_time(time, value, 0.9, 10e-9, 2.44e9, 0.005)
    assert 29e-9 < settle < 31.5e-9


def test_settle_time_immediate_is_first_period():
    time, value = chirp_after_release(10e-9, 0.0, 2.44e9, 2.44e9, 40e-9)
    settle = measure.settle_time(time, value, 0.9, 10e-9, 2.44e9, 0.005)
    assert settle < 1.0e-9


def test_settle_time_unsettled_fails():
    time, value = chirp_after_release(10e-9, 75e-9, 2.0e9, 2.44e9, 80e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.9, 10e-9, 2.44e9, 0.005)


def test_settle_time_dead_ring_fails():
    time = np.arange(0.0, 50e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.9, 10e-9, 2.44e9, 0.005)


# HALF-SPANS

def test_half_spans_order_and_sign():
    low, high = measure.half_spans_pct(2.30e9, 2.44e9, 2.60e9)
    assert low == pytest.approx(140 / 2440 * 100)
    assert high == pytest.approx(160 / 2440 * 100)
    swapped_low, swapped_high = measure.half_spans_pct(2.60e9, 2.44e9, 2.30e9)
    assert swapped_low < 0 and swapped_high < 0


def test_half_spans_reject_missing():
    with pytest.raises(MeasureError):
        measure.half_spans_pct(float("nan"), 2.44e9, 2.6e9)
    with pytest.raises(MeasureError):
        measure.half_spans_pct(0.0, 2.44e9, 2.6e9)


# WORST TRANSITION AND OVERLAP

IDEAL = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]



def code_currents(base, groups):
    """Coarse current of every code from the base current and the six group currents (LSB first)."""
    groups = list(groups)
    if len(groups) != 6:
        raise MeasureError(f"{len(groups)} group currents, 6 needed")
    return np.array([base + sum(groups[bit] for bit in range(6) if code >> bit & 1) for code in range(64)])

def test_worst_transition_planted_unit_in_sixteen_group():
    groups = list(IDEAL)
    groups[4] = 16.5                 # one unit of the 16 group at +50%
    assert measure.worst_transition(code_currents(80.0, groups)) == 15


@pytest.mark.parametrize("msb, bit4, worst", [(32.4, 16.0, 31), (31.6, 16.4, 15)])
def test_worst_transition_major_carries_both_orders(msb, bit4, worst):
    groups = list(IDEAL)
    groups[5] = msb
    groups[4] = bit4
    assert measure.worst_transition(code_currents(80.0, groups)) == worst


def test_worst_transition_picks_largest_either_way():
    first = list(IDEAL)
    first[3], first[2] = 8.6, 4.2
    second = list(IDEAL)
    second[3], second[2] = 8.2, 4.6
    assert measure.worst_transition(code_currents(80.0, first)) == 7
    assert measure.worst_transition(code_currents(80.0, second)) == 3


@pytest.mark.parametrize("currents", [np.arange(63.0), np.append(np.arange(63.0), np.nan)])
def test_worst_transition_needs_every_code(currents):
    with pytest.raises(MeasureError):
        measure.worst_transition(currents)


def test_overlap_known_case():
    assert measure.overlap_pct((2.30e9, 2.60e9), (2.33e9, 2.63e9)) == pytest.approx(90.0)


def test_overlap_uses_smaller_span_and_order():
    wide_then_narrow = measure.overlap_pct((2.30e9, 2.60e9), (2.33e9, 2.53e9))
    narrow_then_wide = measure.overlap_pct((2.30e9, 2.50e9), (2.33e9, 2.63e9))
    assert wide_then_narrow == pytest.approx(135.0)
    assert narrow_then_wide == pytest.approx(85.0)
    assert measure.overlap_pct((2.30e9, 2.60e9), (2.65e9, 2.95e9)) < 0


def test_overlap_rejects_inverted_band():
    with pytest.raises(MeasureError):
        measure.overlap_pct((2.60e9, 2.30e9), (2.33e9, 2.63e9))


# WRDATA

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0\n")
    columns = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert columns["v(a)"][1] == 1.8 and columns["time"][1] == 1e-9


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n 1e-9 x\n", " time v(c)\n 0 0\n 1 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def jittered_clock(single_edge_shift):
    """2.5 GHz clock whose 30th edge after release is moved, as a solver step at a REF edge moves it."""
    period = 0.4e-9
    edges = np.arange(200) * period + 0.05e-9
    edges[30] += single_edge_shift
    time = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + period / 2]))
    value = np.zeros_like(time)
    for edge in edges:
        value[(time > edge) & (time < edge + period / 2)] = 1.8
    return time, value, 1 / period


def test_paired_settle_ignores_a_single_moved_edge():
    time, value, final = jittered_clock(3.2e-12)
    single = measure.settle_time(time, value, 0.9, 0.0, final, 0.005)
    paired = measure.settle_time(time, value, 0.9, 0.0, final, 0.005, window=2)
    assert single > 11e-9
    assert paired < 1e-9


def test_paired_settle_follows_a_real_step():
    time = np.linspace(0, 60e-9, 600001)
    phase = np.cumsum(np.where(time < 20e-9, 2.4e9, 2.5e9)) * (time[1] - time[0])
    value = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    settle = measure.settle_time(time, value, 0.9, 0.0, 2.5e9, 0.005, window=2)
    assert 19.5e-9 < settle < 21.5e-9


def test_wide_window_reads_a_slow_drift_late():
    time = np.linspace(0, 60e-9, 600001)
    frequency = np.where(time < 20e-9, 2.4e9, 2.5e9)
    phase = np.cumsum(frequency) * (time[1] - time[0])
    value = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    narrow = measure.settle_time(time, value, 0.9, 0.0, 2.5e9, 0.001, window=1)
    wide = measure.settle_time(time, value, 0.9, 0.0, 2.5e9, 0.001, window=16)
    assert 19.5e-9 < narrow < 21e-9
    assert wide > narrow + 5e-9


def test_settle_window_must_be_positive():
    time, value, final = jittered_clock(0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.9, 0.0, final, 0.005, window=0)


# WINDOWS AND AVERAGES

def test_cycle_span_counts_whole_cycles():
    time, value = square(2.0e9, 20e-9, delay=0.1e-9)
    first, last, cycles = measure.cycle_span(time, value, 0.9, start=5e-9, stop=15e-9)
    assert cycles == 19
    assert cycles / (last - first) == pytest.approx(2.0e9, rel=1e-3)
    assert first == pytest.approx(5.1e-9, abs=2e-12) and last == pytest.approx(14.6e-9, abs=2e-12)


def test_time_average_of_known_pulse():
    time = np.linspace(0.0, 10e-9, 10001)
    current = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert measure.time_average(time, current, 2e-9, 8e-9) == pytest.approx(1e-3, rel=2e-3)
    assert measure.time_average(time, 2 * current, 2e-9, 8e-9) == pytest.approx(2e-3, rel=2e-3)


def test_time_average_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 1.0, 2.0])
    assert measure.time_average(time, ramp, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.time_average(time, ramp, 0.25, 0.75) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 3.0), (1.5, 1.5), (1.5, 0.5)])
def test_time_average_window_outside_fails(start, stop):
    with pytest.raises(MeasureError):
        measure.time_average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


# COUNTS PER PERIOD

def divided_clock(frequency, stop, edit=None, step=2e-12, delay=0.3e-9):
    """A clock and its copy divided by 16 after delay; edit(phase) moves the divider's count."""
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(np.full(time.size, frequency)) * step
    fast = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    counted = np.interp(time - delay, time, phase, left=0.0)
    if edit is not None:
        counted = edit(counted)
    slow = np.where(((counted / 16) % 1.0) < 0.5, 1.8, 0.0)
    return time, fast, slow


def test_divide_counts_sixteen_in_every_period():
    time, fast, slow = divided_clock(2.4e9, 60e-9)
    counts = measure.divide_counts(time, fast, slow, 0.9)
    assert counts.size >= 7
    assert np.all(counts == 16)


@pytest.mark.parametrize("shift, expected", [(1.0, 15), (-1.0, 17)])
def test_divide_counts_mark_the_wrong_period(shift, expected):
    # The divider swallows (or adds) one input edge between its third and fourth output edges.
    time, fast, slow = divided_clock(2.4e9, 60e-9, edit=lambda counted: np.where(counted > 56, counted + shift, counted))
    counts = measure.divide_counts(time, fast, slow, 0.9)
    assert np.count_nonzero(counts != 16) == 1
    assert counts[counts != 16][0] == expected
    assert measure.divide_ratio(time, fast, slow, 0.9) == pytest.approx(np.mean(counts))


def test_divide_counts_follow_a_ring_that_slows_under_a_fixed_delay():
    # As at code 0 after BAND_LOAD: the period grows from 450 to 750 ps under a 575 ps divider delay, so
    # the delay slides across a whole input edge, and a count between the divided edges reads 15 once.
    step = 1e-12
    time = np.arange(0.0, 90e-9, step)
    phase = np.cumsum(1 / (750e-12 - 300e-12 * np.exp(-time / 20e-9))) * step
    fast = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    delayed = np.interp(time - 575e-12, time, phase, left=0.0)
    slow = np.where(((delayed / 16) % 1.0) < 0.5, 1.8, 0.0)
    fast_edges = measure.rising_crossings(time, fast, 0.9)
    slow_edges = measure.rising_crossings(time, slow, 0.9)
    assert 15 in np.diff(np.searchsorted(fast_edges, slow_edges))
    assert np.all(measure.divide_counts(time, fast, slow, 0.9) == 16)


def test_divide_counts_refuse_a_fractional_ratio():
    time, fast, _ = divided_clock(2.4e9, 60e-9)
    slow = np.where((time * 2.4e9 / 16.5) % 1.0 < 0.5, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.divide_counts(time, fast, slow, 0.9)
