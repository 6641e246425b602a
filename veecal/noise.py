import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

from veecal import model
from veecal.benches import BENCHES, SimulationError, environment, report, simulate
from veecal.measure import MeasureError

OFFSET = 1e6            # Hz
STAGES = 3
EDGES = 2 * STAGES
VTUNE = 0.9
VTUNE_STEP = 0.05       # V either side of the bias for df/dI_f
CONSISTENCY = 1e-6      # relative power: generators against the analysis total
RESERVOIRS = ("sp1", "sn1", "sp2", "sn2", "sp3", "sn3")
RUNNING = ("f_ghz", "stage_current_ua") + RESERVOIRS
SIDES = ("current_p", "current_n", "current_sum")
HELD = ("conductance_p_us", "conductance_n_us", "drive_current_p_ua", "drive_current_n_ua")

# Noise generators by instance, first match. Stage 1's inverter devices reach the held reservoirs in
# the stage-current analyses but move no stage current there, so they are counted from the edge
# analyses alone.
PATHS = (
    ("xcore.xring.xstage1.xmp.", "held"),
    ("xcore.xring.xstage1.xmn.", "held"),
    ("xcore.xring.xstage", "stage"),
    ("xcore.xring.", "ring"),
    ("xmload_", "ring"),
    ("xcore.xband_dac.", "coarse"),
    ("xibias.", "coarse"),
    ("xcode.", "coarse"),
    ("xcore.xvtoi.", "fine"),
    ("xvtune.", "fine"),
)
FILTER_RESISTORS = ("xcore.xband_dac.xrp", "xcore.xband_dac.xrn")
DRIVERS = {"edge_p": ("xcore.xring.xstage1.xmp.", "drive_current_p_ua"),
           "edge_n": ("xcore.xring.xstage1.xmn.", "drive_current_n_ua")}


# PHASE NOISE

def frequency_noise(current_noise, slope):
    """S_f = (df/dI)^2 S_I, with S_I in A^2/Hz and df/dI in Hz/A."""
    if not current_noise >= 0:
        raise MeasureError(f"current noise {current_noise} A^2/Hz is not a power")
    return slope ** 2 * current_noise


def phase_noise_dbc(frequency_noise, offset=OFFSET):
    """Narrowband FM of a one-sided frequency noise S_f in Hz^2/Hz:

        L(fm) = 10 log10( S_f(fm) / (2 fm^2) )
    """
    if not (frequency_noise > 0 and offset > 0):
        raise MeasureError(f"no phase noise from S_f = {frequency_noise} Hz^2/Hz at {offset} Hz")
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def dominant(shares):
    """The path with the largest frequency noise."""
    if not shares:
        raise MeasureError("no path to compare")
    return max(shares, key=lambda path: shares[path])


# NGSPICE NOISE OUTPUT

def read_noise(path, offset=OFFSET):
    """Densities of a one-point ngspice ASCII raw file from .noise, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise file")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if "No. Points: 1" not in lines[:start]:
        raise MeasureError(f"{path}: not a one-point analysis")
    names = [line.split()[1] for line in lines[start + 1:values] if line.strip()]
    try:
        numbers = [float(line.split()[-1]) for line in lines[values + 1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if len(numbers) != len(names):
        raise MeasureError(f"{path}: {len(names)} vectors but {len(numbers)} values")
    density = dict(zip(names, numbers))
    if density.get("frequency") != offset or "onoise_spectrum" not in density:
        raise MeasureError(f"{path}: no output noise at {offset:g} Hz")
    return density


def generators(density):
    """Output noise power of each generator by instance, checked against the analysis total.

    ngspice lists a device whole and again by part (thermal, flicker, ...); a part is a name that
    extends a listed one, and is skipped.
    """
    names = {name for name in density if name.startswith("onoise") and name != "onoise_spectrum"}
    powers = {}
    for name in names:
        if name[:name.rfind(".")] in names or name[:name.rfind("_")] in names:
            continue
        value = density[name]
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"generator {name} gives {value}")
        instance = name[len("onoise") + 1:]
        if instance[1:2] == ".":
            instance = instance[2:]
        powers[instance] = value ** 2
    total = density["onoise_spectrum"] ** 2
    if not powers or abs(sum(powers.values()) - total) > CONSISTENCY * total:
        raise MeasureError(f"the generators sum to {math.sqrt(sum(powers.values())):.4e}, "
                           f"the analysis to {math.sqrt(total):.4e}")
    return powers


def path_of(instance):
    for prefix, path in PATHS:
        if instance.startswith(prefix):
            return path
    raise MeasureError(f"noise generator {instance} belongs to no path")


# STAGE CURRENT

def stage_weights(conductance_p, conductance_n, ring_conductance):
    """Shares of the starving sides' short-circuit currents that reach the stage current.

    The running ring draws I = G (v_sp - v_sn) from its reservoirs, and the starving sides have the
    output conductances g_p and g_n, so short-circuit currents i_p into sp and i_n out of sn give
    I = a_p i_p + a_n i_n with

        a_p = (G / g_p) / (1 + G / g_p + G / g_n),  a_n = (G / g_n) / (1 + G / g_p + G / g_n)
    """
    if not (conductance_p > 0 and conductance_n > 0 and ring_conductance > 0):
        raise MeasureError(f"conductances {conductance_p}, {conductance_n} and {ring_conductance} "
                           "must be positive")
    denominator = 1 + ring_conductance / conductance_p + ring_conductance / conductance_n
    return (ring_conductance / conductance_p / denominator,
            ring_conductance / conductance_n / denominator)


def stage_noise(sides, weight_p, weight_n):
    """Each generator's stage current noise power from its powers in i_p, i_n and i_p + i_n:

        |a_p H_p + a_n H_n|^2 = a_p^2 |H_p|^2 + a_n^2 |H_n|^2
                                + a_p a_n (|H_p + H_n|^2 - |H_p|^2 - |H_n|^2)
    """
    p, n, both = (sides[name] for name in SIDES)
    if set(p) != set(n) or set(p) != set(both):
        raise MeasureError("the stage-current analyses list different generators")
    powers = {}
    for instance in p:
        cross = both[instance] - p[instance] - n[instance]
        power = weight_p ** 2 * p[instance] + weight_n ** 2 * n[instance] + weight_p * weight_n * cross
        if power < -CONSISTENCY * (p[instance] + n[instance] + both[instance]):
            raise MeasureError(f"{instance}: its i_p and i_n correlate beyond one")
        powers[instance] = max(power, 0.0)
    return powers


def by_path(powers):
    totals = {}
    for instance, power in powers.items():
        path = path_of(instance)
        totals[path] = totals.get(path, 0.0) + power
    return totals


# SENSITIVITY

def ring_voltage(point):
    return sum(point[f"sp{stage}"] - point[f"sn{stage}"] for stage in range(1, STAGES + 1)) / STAGES


def slope(low, high):
    """df/dI and the ring's conductance G = dI/dV between two running points, low below high."""
    current = (high["stage_current_ua"] - low["stage_current_ua"]) * 1e-6
    frequency = (high["f_ghz"] - low["f_ghz"]) * 1e9
    voltage = ring_voltage(high) - ring_voltage(low)
    if not (current > 0 and frequency > 0 and voltage > 0):
        raise MeasureError(f"f, stage current and ring voltage must all rise from the lower point: "
                           f"{frequency:.4g} Hz, {current:.4g} A, {voltage:.4g} V")
    return frequency / current, current / voltage


# ESTIMATE

def estimate(stage_powers, edge_powers, drive_currents, bias, coarse_slope, fine_slope):
    """Frequency noise of each path in Hz^2/Hz.

    Chain, converter and the ring's shared switches move every stage's current together, so
    S_f = (df/dI)^2 S_I. A stage's own devices move one stage of three, so its S_f is
    (df/dI / 3)^2 S_I, three times over. An inverter device sets one of the six edges; with the
    stage current held by the starving devices, a relative change of its drive moves f by
    (1 - k) / 6 of it, where k = (I / f) df/dI, so S_f = ((1 - k) f / 6)^2 S_I / I_drive^2,
    three times over.
    """
    paths = by_path(stage_powers)
    frequency = bias["f_ghz"] * 1e9
    current = bias["stage_current_ua"] * 1e-6
    exponent = coarse_slope * current / frequency
    if not 0 < exponent < 1:
        raise MeasureError(f"k = {exponent:.3f} lies outside 0 to 1")

    starving = frequency_noise(paths.get("stage", 0.0), coarse_slope / STAGES) * STAGES
    edges = 0.0
    for name, (prefix, _) in DRIVERS.items():
        power = sum(value for instance, value in edge_powers[name].items() if instance.startswith(prefix))
        if not power > 0:
            raise MeasureError(f"{name}: stage 1's inverter device gave no noise")
        drive = drive_currents[name] * 1e-6
        if not drive > 0:
            raise MeasureError(f"{name}: drive current {drive} A")
        edges += STAGES * ((1 - exponent) * frequency / EDGES) ** 2 * power / drive ** 2
    return {
        "coarse": frequency_noise(paths.get("coarse", 0.0), coarse_slope),
        "fine": frequency_noise(paths.get("fine", 0.0), fine_slope),
        "ring": frequency_noise(paths.get("ring", 0.0), coarse_slope) + starving + edges,
        "starving": starving,
        "edges": edges,
    }


# RUNS

@contextmanager
def schematic_blocks():
    """The noise decks include the core's schematic blocks themselves, so they take no extracted cell."""
    empty = Path(environment("SIGNOFF_DIR")) / "no_cells.spice"
    empty.write_text("* none: the deck includes blocks/core.sp\n")
    extracted = environment("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = str(empty)
    try:
        yield
    finally:
        os.environ["SIGNOFF_NETLIST"] = extracted


def required(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{run} printed no {', '.join(missing)}")
    return figures


def running_point(code, vtune):
    figures, _ = simulate(BENCHES / "noise_slope.sp", f"slope_code{code}_vtune{vtune:g}",
                          {"code": code, "vtune": vtune})
    point = required(figures, RUNNING, f"the running ring at code {code}, {vtune:g} V")
    report(f"code {code}, {vtune:g} V: {point['f_ghz']:.5f} GHz, {point['stage_current_ua']:.4f} uA a stage, "
           f"ring voltage {ring_voltage(point):.5f} V")
    return point


def held_noise(code, vtune, bias):
    parameters = {"code": code, "vtune": vtune}
    parameters.update({name: f"{bias[name]:.9g}" for name in RESERVOIRS})
    figures, folder = simulate(BENCHES / "noise.sp", "noise", parameters)
    required(figures, HELD, "the noise run")
    if "Using KLU" in (folder / "run.log").read_text():
        raise SimulationError("the noise run used KLU, which breaks .noise")
    sides = {name: generators(read_noise(folder / f"{name}.raw")) for name in SIDES}
    edges = {name: generators(read_noise(folder / f"{name}.raw")) for name in DRIVERS}
    return figures, sides, edges


def bench_noise(arguments):
    vtune = arguments.vtune
    report("estimate from .noise at 1 MHz: ngspice has no periodic noise analysis, and its devices are "
           "silent in transient")

    # BAND AND FREQUENCY
    # The band and its frequency come from the model on the extracted core. The schematic runs faster
    # at the same current, so its df/dI is scaled by the frequency ratio, which keeps its k = (I/f) df/dI.
    fitted = model.fit("model")
    code = model.model_band(fitted).code if arguments.code is None else arguments.code
    if not 0 < code < 63:
        raise MeasureError(f"code {code} has no neighbour on both sides")
    f_extracted = fitted.frequency(code, vtune)
    report(f"band {code}: {f_extracted / 1e9:.5f} GHz by the model on the {model.core_netlist()}")
    report("noise from the schematic blocks (blocks/core.sp); df/dI from runs of the same schematic, scaled")

    with schematic_blocks():
        bias = running_point(code, vtune)
        coarse_slope, coarse_conductance = slope(running_point(code - 1, vtune), running_point(code + 1, vtune))
        fine_slope, fine_conductance = slope(running_point(code, vtune - VTUNE_STEP),
                                             running_point(code, vtune + VTUNE_STEP))
        held, sides, edges = held_noise(code, vtune, bias)
    ring_conductance = (coarse_conductance + fine_conductance) / 2
    f_schematic = bias["f_ghz"] * 1e9
    scale = f_extracted / f_schematic
    coarse_slope *= scale
    fine_slope *= scale
    bias = dict(bias, f_ghz=f_extracted / 1e9)

    weight_p, weight_n = stage_weights(held["conductance_p_us"], held["conductance_n_us"], ring_conductance * 1e6)
    stage_powers = stage_noise(sides, weight_p, weight_n)
    filter_power = sum(power for instance, power in stage_powers.items() if instance.startswith(FILTER_RESISTORS))
    if not filter_power > 0:
        raise MeasureError("the filter resistors make no noise in .noise")
    drive_currents = {name: held[figure] for name, (_, figure) in DRIVERS.items()}
    shares = estimate(stage_powers, edges, drive_currents, bias, coarse_slope, fine_slope)
    total = shares["coarse"] + shares["fine"] + shares["ring"]
    report(f"largest share: {dominant({path: shares[path] for path in ('coarse', 'fine', 'ring')})}")

    print(f"code = {code}")
    print(f"f_ghz = {bias['f_ghz']:.5f}")
    print(f"f_schematic_ghz = {f_schematic / 1e9:.5f}")
    print(f"stage_current_ua = {bias['stage_current_ua']:.4f}")
    print(f"coarse_slope_mhz_per_ua = {coarse_slope * 1e-12:.4f}")
    print(f"fine_slope_mhz_per_ua = {fine_slope * 1e-12:.4f}")
    print(f"coarse_conductance_us = {coarse_conductance * 1e6:.2f}")
    print(f"fine_conductance_us = {fine_conductance * 1e6:.2f}")
    print(f"weight_p = {weight_p:.4f}")
    print(f"weight_n = {weight_n:.4f}")
    print(f"filter_resistor_pct = {100 * filter_power / by_path(stage_powers)['coarse']:.2f}")
    print(f"pn_starving_dbc = {phase_noise_dbc(shares['starving']):.2f}")
    print(f"pn_edges_dbc = {phase_noise_dbc(shares['edges']):.2f}")
    print(f"pn_coarse_dbc = {phase_noise_dbc(shares['coarse']):.2f}")
    print(f"pn_fine_dbc = {phase_noise_dbc(shares['fine']):.2f}")
    print(f"pn_ring_dbc = {phase_noise_dbc(shares['ring']):.2f}")
    print(f"pn_1mhz_dbc = {phase_noise_dbc(total):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise at 1 MHz, estimated from .noise")
    parser.add_argument("--code", type=int, help="band code (default: the band that the model picks)")
    parser.add_argument("--vtune", type=float, default=VTUNE)
    arguments = parser.parse_args(argv)
    try:
        bench_noise(arguments)
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
