"""Waveform and figure measurements shared by the benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or figure that cannot give the asked measurement."""


class NotSettled(MeasureError):
    """A waveform that is still outside its tolerance near the end of the simulated time."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns {missing} not in header {header}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: garbled table of shape {data.shape}")
    return {name: data[:, header.index(name)] for name in header}


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or infinity")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    # ngspice writes a breakpoint twice at the same time; the later sample is kept.
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two distinct time points")
    return time[keep], value[keep]


def rising_crossings(time, value, level):
    """Times at which the waveform rises through level, linearly interpolated."""
    time, value = _check_waveform(time, value)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_span(time, value, level, start=None, stop=None, minimum_cycles=3):
    """First and last rising crossing between start and stop, and the whole cycles between them."""
    crossings = rising_crossings(time, value, level)
    if start is not None:
        crossings = crossings[crossings >= start]
    if stop is not None:
        crossings = crossings[crossings <= stop]
    cycles = crossings.size - 1
    if cycles < minimum_cycles:
        raise MeasureError(f"{cycles} whole cycles in the window, {minimum_cycles} needed")
    return crossings[0], crossings[-1], cycles


def frequency(time, value, level, start=None, stop=None, minimum_cycles=3):
    """Mean frequency over the whole rising crossings between start and stop."""
    first, last, cycles = cycle_span(time, value, level, start, stop, minimum_cycles)
    return cycles / (last - first)


def time_average(time, value, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule, with both ends interpolated."""
    time, value = _check_waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    level = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(span)) / (stop - start))


def divided_cycles(time, fast, slow, level, start=None):
    """Rising edges of slow after start, and the periods of fast in each whole period of slow.

    Each slow edge is placed on the cycle number of fast, interpolated between the fast edges around it,
    so the divider's delay drops out. Counted between the slow edges themselves, a delay close to a whole
    fast period reads one edge short or over wherever the ring changes speed and the delay drifts across
    a fast edge. Here that drift moves a period's count by a fraction only, and a lost or extra edge by a
    whole cycle.
    """
    fast_edges = rising_crossings(time, fast, level)
    if fast_edges.size < 2:
        raise MeasureError("fewer than two edges on the fast signal")
    slow_edges = rising_crossings(time, slow, level)
    inside = (slow_edges >= fast_edges[0]) & (slow_edges <= fast_edges[-1])
    if start is not None:
        inside &= slow_edges > start
    slow_edges = slow_edges[inside]
    if slow_edges.size < 2:
        raise MeasureError("fewer than two edges on the divided signal between edges of the fast one")
    return slow_edges, np.diff(np.interp(slow_edges, fast_edges, np.arange(fast_edges.size)))


def divide_counts(time, fast, slow, level, tolerance=0.3):
    """Periods of fast in each whole period of slow, as whole numbers (see divided_cycles). A count
    further than tolerance from a whole number is refused."""
    _, cycles = divided_cycles(time, fast, slow, level)
    counts = np.rint(cycles)
    fraction = np.abs(cycles - counts)
    if np.any(fraction > tolerance):
        raise MeasureError(f"a divided period holds {cycles[np.argmax(fraction)]:.2f} fast periods, "
                           "too far from a whole number to count")
    return counts.astype(int)


def divide_ratio(time, fast, slow, level):
    """Rising edges of fast per period of slow, over the whole periods of slow."""
    return float(np.mean(divide_counts(time, fast, slow, level)))


def settle_time(time, value, level, release, final_hz, tolerance, confirm_cycles=20, window=1):
    """Time from release until every later period lies within tolerance of 1/final_hz.

    The first period after release is never taken as settled, because the ring starts from a parked node.
    With a window of N, each period is the mean of N adjacent ones. A REF edge that breaks the solver's
    step can move a single crossing by a few ps, which reads as a +x%, -x% pair of periods; a window of
    two halves that error and still follows a real change of frequency within two cycles.
    """
    if final_hz <= 0 or tolerance <= 0:
        raise MeasureError("final frequency and tolerance must be positive")
    if window < 1:
        raise MeasureError(f"a window of {window} periods")
    crossings = rising_crossings(time, value, level)
    crossings = crossings[crossings > release]
    if crossings.size < confirm_cycles + window + 2:
        raise MeasureError(f"{max(crossings.size - 1, 0)} periods after release, "
                           f"{confirm_cycles + window + 1} needed")
    periods = (crossings[window:] - crossings[:-window]) / window
    error = np.abs(periods * final_hz - 1.0)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size and outside[-1] >= periods.size - confirm_cycles:
        raise NotSettled("not settled within the simulated time")
    settled_from = outside[-1] + window if outside.size else 0
    return crossings[settled_from] - release


def band_code(wave, time, level):
    """Band code read from the six BAND outputs at the first sample at or after time."""
    index = min(int(np.searchsorted(wave["time"], time)), wave["time"].size - 1)
    return sum(1 << bit for bit in range(6) if wave[f"v(band{bit})"][index] > level)


def half_spans_pct(f_low, f_mid, f_high):
    """Frequency change from mid to each tuning end, as a share of the mid frequency."""
    for figure in (f_low, f_mid, f_high):
        if not math.isfinite(figure) or figure <= 0:
            raise MeasureError(f"frequency {figure} is not a positive number")
    return (f_mid - f_low) / f_mid * 100.0, (f_high - f_mid) / f_mid * 100.0


def worst_transition(currents):
    """Code k whose step to k + 1 is the largest, so the overlap of bands k and k + 1 is the least.

    currents holds the coarse current of all 64 codes, each measured on its own: the DAC footer is shared
    by every group, so a sum of group currents misreads the major carries.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (64,) or not np.all(np.isfinite(currents)):
        raise MeasureError(f"{currents.size} code currents, 64 finite values needed")
    steps = np.diff(currents)
    # Steps of the same carry are equal but for rounding, so the lowest such code is named.
    tied = steps >= steps.max() - 1e-9 * np.abs(steps).max()
    return int(np.flatnonzero(tied)[0])


def overlap_pct(lower_band, upper_band):
    """Overlap of two adjacent bands, each given as (f at the low tuning end, f at the high end)."""
    lower_low, lower_high = lower_band
    upper_low, upper_high = upper_band
    spans = (lower_high - lower_low, upper_high - upper_low)
    if min(spans) <= 0:
        raise MeasureError(f"band spans {spans} are not positive")
    return (lower_high - upper_low) / min(spans) * 100.0
