import numpy as np
import pytest

from veecal import calibration, measure


def square(frequency, stop=100e-9, drift=0.0, points_per_cycle=40):
    """A 0 to 1.8 V square wave whose frequency grows by drift (relative) over the run."""
    time = np.linspace(0, stop, int(frequency * stop * points_per_cycle))
    phase = frequency * (time + drift * time ** 2 / (2 * stop))
    return time, np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)


def test_settled_frequency_reads_a_steady_clock():
    time, clock = square(2.44e9)
    assert calibration.settled_frequency(time, clock, 0.9) == pytest.approx(2.44e9, rel=2e-3)


def test_settled_frequency_tells_a_factor_of_two():
    time, clock = square(1.22e9)
    assert calibration.settled_frequency(time, clock, 0.9) == pytest.approx(1.22e9, rel=2e-3)


@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_a_drifting_clock_is_not_settled(drift):
    time, clock = square(2.44e9, drift=drift)
    with pytest.raises(measure.NotSettled):
        calibration.settled_frequency(time, clock, 0.9)


def test_a_dead_clock_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(measure.MeasureError):
        calibration.settled_frequency(time, np.zeros_like(time), 0.9)
