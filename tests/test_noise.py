from pathlib import Path

import pytest

from veecal import noise
from veecal.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# PHASE NOISE

def test_resistor_noise_gives_known_phase_noise():
    # 4kT/R of 1 MOhm at 300 K is 1.6568e-26 A^2/Hz; through 10 MHz/uA it is 1.6568 Hz^2/Hz of
    # frequency noise, and 1.6568 / (2 * (1 MHz)^2) is -120.818 dBc/Hz.
    current_noise = 4 * 1.380649e-23 * 300 / 1e6
    assert noise.phase_noise_dbc(noise.frequency_noise(current_noise, 1e13)) == pytest.approx(-120.818, abs=1e-3)


def test_factors_of_two():
    base = noise.phase_noise_dbc(noise.frequency_noise(1e-24, 1e13))
    assert noise.phase_noise_dbc(noise.frequency_noise(1e-24, 2e13)) - base == pytest.approx(6.021, abs=1e-3)
    assert noise.phase_noise_dbc(noise.frequency_noise(2e-24, 1e13)) - base == pytest.approx(3.010, abs=1e-3)
    assert noise.phase_noise_dbc(noise.frequency_noise(1e-24, 1e13), offset=2e6) - base == pytest.approx(-6.021, abs=1e-3)


def test_no_phase_noise_without_frequency_noise():
    with pytest.raises(MeasureError):
        noise.phase_noise_dbc(0.0)
    with pytest.raises(MeasureError):
        noise.frequency_noise(-1e-24, 1e13)


def test_dominant_in_both_orders():
    assert noise.dominant({"coarse": 2.0, "fine": 1.0, "ring": 0.5}) == "coarse"
    assert noise.dominant({"ring": 0.5, "fine": 1.0, "coarse": 2.0}) == "coarse"
    assert noise.dominant({"coarse": 1.0, "fine": 2.0}) == "fine"
    with pytest.raises(MeasureError):
        noise.dominant({})


# NGSPICE NOISE OUTPUT

def test_generators_whole_not_by_part():
    powers = noise.generators(noise.read_noise(CASES / "noise_stage_ascii.txt"))
    assert powers == pytest.approx({
        "xcore.xring.xstage1.xmpc0.msky130_fd_pr__pfet_01v8_lvt": 4e-24,
        "xcore.xband_dac.xrp3.rbody": 16e-24,
        "xcore.xvtoi.xmnmaster.msky130_fd_pr__nfet_01v8": 1e-24,
        "xvtune.rout": 0.0,
    }, rel=1e-12, abs=1e-40)
    assert noise.by_path(powers) == pytest.approx({"stage": 4e-24, "coarse": 16e-24, "fine": 1e-24})


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_noise(tmp_path / "current_p.raw")


def test_raw_without_total_fails(tmp_path):
    text = (CASES / "noise_stage_ascii.txt").read_text().replace("onoise_spectrum", "onoise_other")
    (tmp_path / "case.raw").write_text(text)
    with pytest.raises(MeasureError):
        noise.read_noise(tmp_path / "case.raw")


def test_raw_with_a_value_short_fails(tmp_path):
    lines = (CASES / "noise_stage_ascii.txt").read_text().splitlines()
    (tmp_path / "case.raw").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        noise.read_noise(tmp_path / "case.raw")


def test_generators_must_sum_to_the_total():
    density = noise.read_noise(CASES / "noise_stage_ascii.txt")
    density["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError):
        noise.generators(density)


def test_generator_outside_every_path_fails():
    with pytest.raises(MeasureError):
        noise.by_path({"xother.xmx.msky130_fd_pr__nfet_01v8": 1e-24})


# STAGE CURRENT

def test_stage_weights_known_and_swapped():
    weight_p, weight_n = noise.stage_weights(30.0, 150.0, 220.0)
    assert weight_p == pytest.approx(0.748299, abs=1e-6)
    assert weight_n == pytest.approx(0.149660, abs=1e-6)
    assert noise.stage_weights(150.0, 30.0, 220.0) == pytest.approx((weight_n, weight_p))
    with pytest.raises(MeasureError):
        noise.stage_weights(30.0, 0.0, 220.0)


def test_stage_noise_with_correlation():
    sides = {
        "current_p": {"one_side": 1.0, "together": 1.0, "opposed": 1.0},
        "current_n": {"one_side": 0.0, "together": 1.0, "opposed": 1.0},
        "current_sum": {"one_side": 1.0, "together": 4.0, "opposed": 0.0},
    }
    powers = noise.stage_noise(sides, 0.7, 0.2)
    assert powers["one_side"] == pytest.approx(0.49)
    assert powers["together"] == pytest.approx(0.81)
    assert powers["opposed"] == pytest.approx(0.25)


def test_stage_noise_needs_the_same_generators():
    sides = {"current_p": {"a": 1.0}, "current_n": {"a": 1.0}, "current_sum": {"b": 1.0}}
    with pytest.raises(MeasureError):
        noise.stage_noise(sides, 0.7, 0.2)


# SENSITIVITY

def point(f_ghz, current_ua, ring_voltage):
    levels = {f"sp{stage}": 0.1 + ring_voltage for stage in (1, 2, 3)}
    levels.update({f"sn{stage}": 0.1 for stage in (1, 2, 3)})
    return {"f_ghz": f_ghz, "stage_current_ua": current_ua, **levels}


def test_slope_known_and_sign():
    low, high = point(2.70, 54.0, 1.250), point(2.76, 56.0, 1.260)
    slope, conductance = noise.slope(low, high)
    assert slope == pytest.approx(3e13)
    assert conductance == pytest.approx(200e-6)
    with pytest.raises(MeasureError):
        noise.slope(high, low)


# ESTIMATE

def test_estimate_path_factors():
    bias = {"f_ghz": 3.0, "stage_current_ua": 50.0}
    edges = {"edge_p": {"xcore.xring.xstage1.xmp.msky130_fd_pr__pfet_01v8": 1e-24},
             "edge_n": {"xcore.xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt": 1e-24}}
    drives = {"edge_p": 100.0, "edge_n": 100.0}
    powers = {"xcore.xband_dac.xrp3.rbody": 1e-24,
              "xcore.xvtoi.xmnmaster.msky130_fd_pr__nfet_01v8": 1e-24,
              "xcore.xring.xstage1.xmpc0.msky130_fd_pr__pfet_01v8_lvt": 3e-24}
    # k = 3e13 * 50 uA / 3 GHz = 0.5
    shares = noise.estimate(powers, edges, drives, bias, 3e13, 2e13)
    assert shares["coarse"] == pytest.approx(900.0)
    assert shares["fine"] == pytest.approx(400.0)
    assert shares["starving"] == pytest.approx(900.0)
    # each device: 3 * (0.5 * 3 GHz / 6)^2 * 1e-24 / (100 uA)^2 = 18.75 Hz^2/Hz
    assert shares["edges"] == pytest.approx(37.5)
    assert shares["ring"] == pytest.approx(937.5)


def test_estimate_needs_the_inverter_noise():
    bias = {"f_ghz": 3.0, "stage_current_ua": 50.0}
    edges = {"edge_p": {"xcore.xring.xstage1.xmp.msky130_fd_pr__pfet_01v8": 1e-24}, "edge_n": {}}
    with pytest.raises(MeasureError):
        noise.estimate({}, edges, {"edge_p": 100.0, "edge_n": 100.0}, bias, 3e13, 2e13)
