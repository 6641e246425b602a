"""Frequency of the core against band code and tuning voltage, fitted from block runs at one corner."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from veecal import measure, search
from veecal.benches import BENCHES, SimulationError, environment, report, simulate, supply

DECK = BENCHES / "model_core.sp"
CODES = 64
BITS = 6
SEARCH_VTUNE = 0.9
FIT_POINTS = ((0, 0.9), (16, 0.9), (32, 0.9), (48, 0.9), (63, 0.9), (32, 0.6), (32, 1.2))
# Between the fit codes at 0.9 V, and the two ends of the current range, where the fine step adds to
# the band's own distance from the fitted currents. The bench adds the band that the model picks.
CHECK_POINTS = ((24, 0.9), (40, 0.9), (8, 0.6), (56, 1.2))
CURVE_ORDER = 3
WINDOW_START = 12e-9        # as the deck's transients save them
MINIMUM_CYCLES = 6          # 1 ps on a crossing is 0.03% of 6 cycles at 1.3 GHz
WEIGHT_BOUNDS = (0.05, 5.0)


# EQUATIONS

def band_bits(code):
    return np.array([code >> bit & 1 for bit in range(BITS)], dtype=float)


def group_currents(band_current):
    """Base and group currents that best give the 64 band currents as I_base + sum of b_k * I_k.

    The groups are not taken as binary, so a faulty or mismatched group shows in its own current.
    Returns (base, groups, worst relative residual over the codes).
    """
    band_current = np.asarray(band_current, dtype=float)
    if band_current.shape != (CODES,) or not np.all(np.isfinite(band_current)) or np.any(band_current <= 0):
        raise measure.MeasureError(f"{band_current.size} band currents, {CODES} positive values needed")
    design = np.column_stack([np.ones(CODES), np.array([band_bits(code) for code in range(CODES)])])
    solution, *_ = np.linalg.lstsq(design, band_current, rcond=None)
    residual = np.max(np.abs(design @ solution / band_current - 1))
    return solution[0], solution[1:], residual


@dataclass(frozen=True)
class Curve:
    """ln f = P(ln I), a polynomial (highest power first) between the fitted currents, and beyond them
    the power law of the nearer end, so that f keeps rising at the rate it had there."""

    coefficients: tuple
    low: float                  # ln I of the least fitted current
    high: float

    def log_frequency(self, current):
        x = np.log(current)
        end = np.clip(x, self.low, self.high)
        return np.polyval(self.coefficients, end) + self.exponent(current) * (x - end)

    def exponent(self, current):
        """k = d ln f / d ln I"""
        end = np.clip(np.log(current), self.low, self.high)
        return np.polyval(np.polyder(self.coefficients), end)

    def frequency(self, current):
        return np.exp(self.log_frequency(current))

    def slope(self, current):
        """df/dI in Hz per A."""
        return self.frequency(current) * self.exponent(current) / current


def fit_curve(current, frequency, order=CURVE_ORDER):
    """F by least squares on ln f against ln I; it must rise over the fitted currents."""
    current = np.asarray(current, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if current.shape != frequency.shape or current.ndim != 1:
        raise measure.MeasureError("currents and frequencies of a curve fit must be equal 1-D arrays")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError("a current or frequency of the curve fit is not a finite number")
    if np.any(current <= 0) or np.any(frequency <= 0):
        raise measure.MeasureError("currents and frequencies of a curve fit must be positive")
    if np.unique(current).size < order + 1:
        raise measure.MeasureError(f"fewer than {order + 1} distinct currents for a curve of order {order}")
    x = np.log(current)
    curve = Curve(tuple(np.polyfit(x, np.log(frequency), order)), float(x.min()), float(x.max()))
    if np.any(curve.exponent(np.exp(np.linspace(curve.low, curve.high, 200))) <= 0):
        raise measure.MeasureError("the fitted f does not rise with current over the fitted range")
    return curve


def fit_weight(curve, band_current, fine_step, frequency, bounds=WEIGHT_BOUNDS):
    """w that best gives f = F(I_band + w * dI_fine) at points off the curve's tuning voltage."""
    band_current = np.asarray(band_current, dtype=float)
    fine_step = np.asarray(fine_step, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if not np.any(fine_step != 0):
        raise measure.MeasureError("no point away from the curve's tuning voltage to fit w on")

    def squared_error(weight):
        current = band_current + weight * fine_step
        if np.any(current <= 0):
            return np.inf
        return np.sum((curve.log_frequency(current) - np.log(frequency)) ** 2)

    result = optimize.minimize_scalar(squared_error, bounds=bounds, method="bounded",
                                      options={"xatol": 1e-6})
    if not result.success or not np.isfinite(result.fun):
        raise measure.MeasureError("the fit of w did not converge")
    if min(abs(result.x - bound) for bound in bounds) < 1e-3:
        raise measure.MeasureError(f"w = {result.x:.4f} ran to the end of its range {bounds}")
    return float(result.x)


class Model:
    """f(code, vtune) = F(I), with I = I_c(code) + w * I_f(vtune) and I_c(code) = I_band(code) - w * I_f(0.9 V).

    I_band is the starving current of one ring stage at each band with 0.9 V tuning, and I_f the part
    of it that VTUNE adds over 0 V, both from the core's operating points. F is fitted to transients of
    the core with its buffer at 0.9 V tuning, where the band search runs, and w to transients at other
    tuning voltages.
    """

    def __init__(self, band_current, tuning, fine_current, curve, weight, points=None):
        self.points = dict(points or {})    # the transistors' f at the fit points
        self.band_current = np.asarray(band_current, dtype=float)
        self.tuning = np.asarray(tuning, dtype=float)
        self.fine_current = np.asarray(fine_current, dtype=float)
        self.curve = curve
        self.weight = float(weight)
        if self.band_current.shape != (CODES,):
            raise measure.MeasureError(f"{self.band_current.size} band currents, {CODES} needed")
        if self.tuning.ndim != 1 or self.tuning.shape != self.fine_current.shape or self.tuning.size < 4:
            raise measure.MeasureError("the fine current needs a sweep of four tuning voltages or more")
        if np.any(np.diff(self.tuning) <= 0):
            raise measure.MeasureError("the tuning sweep must rise")
        self._fine = interpolate.PchipInterpolator(self.tuning, self.fine_current, extrapolate=False)

    def fine(self, vtune):
        value = self._fine(vtune)
        if np.any(np.isnan(value)):
            raise ValueError(f"vtune {vtune} V is outside the swept {self.tuning[0]} to {self.tuning[-1]} V")
        return value

    def coarse(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"band code {code} is outside 0 to {CODES - 1}")
        return self.band_current[code] - self.weight * self.fine(SEARCH_VTUNE)

    def current(self, code, vtune):
        return self.coarse(code) + self.weight * self.fine(vtune)

    def frequency(self, code, vtune):
        return float(self.curve.frequency(self.current(code, vtune)))

    def table(self, vtune=SEARCH_VTUNE):
        return [self.frequency(code, vtune) for code in range(CODES)]

    def sensitivity(self, code, vtune):
        """(df/dI_c, df/dI_f) in Hz per A, for a current common to the three stages.

        I_c is the coarse part of a stage's starving current and I_f its fine part. A current that moves
        one stage alone moves f about a third as much.
        """
        slope = float(self.curve.slope(self.current(code, vtune)))
        return slope, self.weight * slope

    def fine_share(self, code, vtune=SEARCH_VTUNE):
        return float(self.weight * self.fine(vtune) / self.current(code, vtune))

    def residual(self):
        """The fit's own worst relative error over its points, in percent."""
        return worst_error({point: self.frequency(*point) for point in self.points}, self.points)[0]


def fit_model(band_current, tuning, fine_current, frequencies):
    """The model from the operating points and f at the fit points ({(code, vtune): Hz}).

    F comes from the points at 0.9 V alone, and w from the others with F held.
    """
    band_current = np.asarray(band_current, dtype=float)
    if band_current.shape != (CODES,):
        raise measure.MeasureError(f"{band_current.size} band currents, {CODES} needed")
    on_curve = [point for point in frequencies if np.isclose(point[1], SEARCH_VTUNE)]
    off_curve = [point for point in frequencies if not np.isclose(point[1], SEARCH_VTUNE)]
    curve = fit_curve([band_current[code] for code, _ in on_curve], [frequencies[point] for point in on_curve])
    provisional = Model(band_current, tuning, fine_current, curve, 1.0)
    steps = [provisional.fine(vtune) - provisional.fine(SEARCH_VTUNE) for _, vtune in off_curve]
    weight = fit_weight(curve, [band_current[code] for code, _ in off_curve], steps,
                        [frequencies[point] for point in off_curve])
    return Model(band_current, tuning, fine_current, curve, weight, frequencies)


def worst_error(model_hz, core_hz):
    """Largest |model - core| / core in percent over the points of core_hz, and its point."""
    if not core_hz:
        raise measure.MeasureError("no points to compare")
    missing = [point for point in core_hz if point not in model_hz]
    if missing:
        raise measure.MeasureError(f"the model gives no frequency at {missing}")
    errors = {point: abs(model_hz[point] - core_hz[point]) / core_hz[point] * 100 for point in core_hz}
    if not all(np.isfinite(value) for value in errors.values()):
        raise measure.MeasureError("a frequency is not a finite number")
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def model_band(model, target_hz=search.TARGET_HZ):
    """The band that the search's rules pick on the model's counts at 0.9 V."""
    return search.band_search(lambda code: search.window_count(model.frequency(code, SEARCH_VTUNE)),
                              target_hz)


# RUNS

def point_control(points, operating_points=True):
    """The deck's control block with its point lists replaced, and its operating points on or off."""
    lines = DECK.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    control = lines[start + 1:stop]
    replaced = {"point_codes": "compose point_codes values " + " ".join(str(code) for code, _ in points),
                "point_vtunes": "compose point_vtunes values " + " ".join(f"{vtune:g}" for _, vtune in points),
                "operating_points": f"let operating_points = {int(operating_points)}"}
    for i, line in enumerate(control):
        words = line.split()
        if len(words) > 1 and words[0] in ("compose", "let") and words[1] in replaced:
            control[i] = replaced.pop(words[1])
    if replaced:
        raise SimulationError(f"{DECK.name} sets no {sorted(replaced)} in its control block")
    return "\n".join(control)


@dataclass
class Currents:
    band_current: np.ndarray    # stage current at each code, 0.9 V tuning (A)
    tuning: np.ndarray          # VTUNE sweep (V)
    fine_current: np.ndarray    # stage current added by VTUNE over the sweep (A)


def read_currents(figures, folder):
    try:
        band_current = np.array([figures[f"stage_current_{code}"] for code in range(CODES)])
    except KeyError as missing:
        raise measure.MeasureError(f"the run printed no {missing}") from None
    sweep = measure.read_wrdata(Path(folder) / "tuning.txt", ["v-sweep", "stage_current"])
    if sweep["v-sweep"][0] != 0:
        raise measure.MeasureError(f"the tuning sweep starts at {sweep['v-sweep'][0]} V, not 0 V")
    return Currents(band_current, sweep["v-sweep"], sweep["stage_current"] - sweep["stage_current"][0])


def read_frequencies(figures, folder, points, level):
    """f at each point, from the run's waveforms, after checking that each ran where it was asked."""
    frequencies = {}
    for index, (code, vtune) in enumerate(points):
        ran = (figures.get(f"point_{index}_code"), figures.get(f"point_{index}_vtune"))
        if ran[0] != code or ran[1] is None or abs(ran[1] - vtune) > 1e-9:
            raise measure.MeasureError(f"point {index} ran at {ran}, ({code}, {vtune}) was asked")
        wave = measure.read_wrdata(Path(folder) / f"wave_{index}.txt", ["v(out)"])
        frequencies[(code, vtune)] = measure.frequency(wave["time"], wave["v(out)"], level,
                                                       start=WINDOW_START, minimum_cycles=MINIMUM_CYCLES)
    return frequencies


def run_points(points, folder, operating_points=True):
    figures, path = simulate(DECK, folder, {"code": 0, "vtune": SEARCH_VTUNE, "hold_ohms": 1},
                             control=point_control(points, operating_points))
    currents = read_currents(figures, path) if operating_points else None
    return currents, read_frequencies(figures, path, points, supply() / 2)


def fit(folder="model_fit"):
    """The model from the block runs at the corner that signoff sets, run in folder."""
    currents, frequencies = run_points(FIT_POINTS, folder)
    return fit_model(currents.band_current, currents.tuning, currents.fine_current, frequencies)


def core_netlist():
    """The netlist's own line on the core cell, such as 'core, extracted by Magic'."""
    for line in Path(environment("SIGNOFF_NETLIST")).read_text().splitlines():
        if re.match(r"\*\s*core\b", line):
            return line.lstrip("* ").strip()
    raise SimulationError(f"{environment('SIGNOFF_NETLIST')} holds no core")


# BENCH

def bench_agreement(arguments):
    model = fit()
    base, groups, group_residual = group_currents([model.coarse(code) for code in range(CODES)])
    band = model_band(model).code
    band_point = (band, SEARCH_VTUNE)

    checks = list(CHECK_POINTS)
    if band_point not in checks and band_point not in model.points:
        checks.append(band_point)
    _, core_hz = run_points(checks, "model_check", operating_points=False)
    model_hz = {point: model.frequency(*point) for point in core_hz}
    error, worst = worst_error(model_hz, core_hz)
    band_hz = {**model.points, **core_hz}[band_point]
    band_error, _ = worst_error({band_point: model.frequency(*band_point)}, {band_point: band_hz})

    report(f"model fitted at {environment('SIGNOFF_CORNER')}; f of the {core_netlist()}, with the buffer as load")
    report("currents: stage 3's PMOS starving current with out held low, from the core's operating points")
    if band_point in model.points:
        report(f"band {band} is a fit point, so its error is the fit's own")
    for point in core_hz:
        report(f"code {point[0]}, {point[1]:g} V: model {model_hz[point] / 1e9:.5f} GHz, "
               f"core {core_hz[point] / 1e9:.5f} GHz")
    print(f"freq_error_pct = {error:.4f}")
    print(f"worst_code = {worst[0]}")
    print(f"worst_vtune = {worst[1]:g}")
    print(f"fit_residual_pct = {model.residual():.4f}")
    print(f"model_band = {band}")
    print(f"model_band_ghz = {model.frequency(*band_point) / 1e9:.5f}")
    print(f"core_band_ghz = {band_hz / 1e9:.5f}")
    print(f"band_error_pct = {band_error:.4f}")
    print(f"base_ua = {base * 1e6:.4f}")
    for bit, current in enumerate(groups):
        print(f"group{bit}_ua = {current * 1e6:.4f}")
    print(f"group_residual_pct = {group_residual * 100:.4f}")
    print(f"fine_ua = {model.fine(SEARCH_VTUNE) * 1e6:.4f}")
    print(f"fine_weight = {model.weight:.4f}")
    print(f"fine_share_pct = {model.fine_share(band) * 100:.3f}")


def bench_table(arguments):
    """Write the model's 64 frequencies at one tuning voltage as the search bench reads them."""
    model = fit()
    corner = environment("SIGNOFF_CORNER")
    out = Path(arguments.out) if arguments.out else Path(environment("SIGNOFF_DIR")) / f"model_table_{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    table = {"corner": corner, "vtune": arguments.vtune, "f_hz": model.table(arguments.vtune),
             "source": f"generated by make model-table: veecal.model fitted at {corner} on block runs "
                       f"of the {core_netlist()}, with the buffer as load"}
    out.write_text(json.dumps(table, indent=1) + "\n")
    report(f"table written to {out}")
    print(f"fit_residual_pct = {model.residual():.4f}")
    print(f"model_band = {model_band(model).code}")


COMMANDS = {"agreement": bench_agreement, "table": bench_table}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--vtune", type=float, default=SEARCH_VTUNE, help="tuning voltage of the table")
    parser.add_argument("--out", help="table file (default: model_table_CORNER.json in the run folder)")
    arguments = parser.parse_args(argv)
    try:
        COMMANDS[arguments.bench](arguments)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
