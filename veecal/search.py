"""Band search rules: successive approximation over six bits, then the nearer of the result and the code above."""

import math
from dataclasses import dataclass, field

REF_HZ = 32e6
WINDOW_CYCLES = 28
DIVIDE = 16
TARGET_HZ = 2.44e9
BITS = 6
RESET_CODE = 32


def window_count(frequency_hz, ref_hz=REF_HZ, cycles=WINDOW_CYCLES, divide=DIVIDE):
    """Both edges of DIV_OUT counted over the window, as the counter sees them (whole edges only)."""
    if not math.isfinite(frequency_hz) or frequency_hz < 0:
        raise ValueError(f"frequency {frequency_hz} is not a non-negative number")
    return math.floor(2.0 * frequency_hz / divide * cycles / ref_hz)


def target_count(target_hz=TARGET_HZ):
    return 2.0 * target_hz / DIVIDE * WINDOW_CYCLES / REF_HZ


class DeadRing(Exception):
    """A window with no DIV_OUT edge, which ends the search."""


@dataclass
class SearchResult:
    code: int
    fault: bool
    trials: list = field(default_factory=list)   # (code, count) in the order run


def band_search(measure_count, target_hz=TARGET_HZ, previous=RESET_CODE):
    """Pick the code whose count is nearest the target's; measure_count(code) runs one window.

    previous is the band register's code, which a dead ring leaves in place."""
    goal = target_count(target_hz)
    trials = []

    def run(code):
        count = measure_count(code)
        trials.append((code, count))
        if count == 0:
            raise DeadRing
        return count

    try:
        # SUCCESSIVE APPROXIMATION
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | 1 << bit
            if run(trial) <= goal:
                code = trial

        # NEIGHBOUR WINDOW
        # The result and the code above it are compared. Both were counted by the trials, except code 0
        # after every bit was dropped, which gets a window of its own.
        known = dict(trials)
        candidates = [code] + ([code + 1] if code + 1 < 1 << BITS else [])
        counts = {candidate: known[candidate] if candidate in known else run(candidate)
                  for candidate in candidates}
    except DeadRing:
        return SearchResult(code=previous, fault=True, trials=trials)

    code = min(candidates, key=lambda candidate: (abs(counts[candidate] - goal), candidate))
    count = counts[code]
    fault = (code == (1 << BITS) - 1 and count < goal - 1) or (code == 0 and count > goal + 1)
    return SearchResult(code=code, fault=fault, trials=trials)
