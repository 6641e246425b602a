import json
import re

import numpy as np
import pytest

from veecal import measure, model, search

BASE = 40e-6
GROUPS = np.array([0.9e-6, 1.9e-6, 3.7e-6, 7.6e-6, 15.0e-6, 30.3e-6])    # not binary on purpose
TUNING = np.linspace(0.0, 1.8, 37)


def band_currents(base=BASE, groups=GROUPS):
    return np.array([base + model.band_bits(code) @ groups for code in range(model.CODES)])


def fine_currents(tuning=TUNING):
    return 20e-6 * np.clip(tuning - 0.4, 0.0, None) ** 1.5


def power_law(current, exponent=0.5):
    return 2.44e9 * (current / 60e-6) ** exponent


def true_frequency(code, vtune, weight=0.8, exponent=0.5):
    fine = np.interp(vtune, TUNING, fine_currents()) - np.interp(0.9, TUNING, fine_currents())
    return float(power_law(band_currents()[code] + weight * fine, exponent))


def known_model(weight=0.8, exponent=0.5):
    points = {point: true_frequency(*point, weight, exponent) for point in model.FIT_POINTS}
    return model.fit_model(band_currents(), TUNING, fine_currents(), points)


# EQUATIONS

def test_group_currents_recovered_without_assuming_binary():
    base, groups, residual = model.group_currents(band_currents())
    assert base == pytest.approx(BASE, rel=1e-9)
    assert groups == pytest.approx(GROUPS, rel=1e-9)
    assert residual < 1e-12


def test_a_dead_group_shows_in_its_own_current():
    faulty = GROUPS.copy()
    faulty[4] = 0.0
    _, groups, _ = model.group_currents(band_currents(groups=faulty))
    assert groups[4] == pytest.approx(0.0, abs=1e-12)
    assert groups[5] == pytest.approx(GROUPS[5], rel=1e-9)


@pytest.mark.parametrize("currents", [band_currents()[:63], np.append(band_currents()[:63], np.nan),
                                      np.append(band_currents()[:63], -1e-6)])
def test_group_currents_refuse_a_garbled_table(currents):
    with pytest.raises(measure.MeasureError):
        model.group_currents(currents)


@pytest.mark.parametrize("exponent", [0.5, 1.0])
def test_power_law_recovered_from_exact_points(exponent):
    current = np.array([40e-6, 55e-6, 70e-6, 85e-6, 100e-6])
    curve = model.fit_curve(current, power_law(current, exponent))
    assert curve.exponent(62e-6) == pytest.approx(exponent, rel=1e-6)
    assert curve.frequency(62e-6) == pytest.approx(power_law(62e-6, exponent), rel=1e-9)
    assert curve.slope(62e-6) == pytest.approx(exponent * power_law(62e-6, exponent) / 62e-6, rel=1e-6)


def test_curve_continues_as_the_power_law_of_its_end():
    current = np.array([40e-6, 55e-6, 70e-6, 85e-6, 100e-6])
    frequency = power_law(current) * (1 + 0.02 * ((current - 70e-6) / 30e-6) ** 2)
    curve = model.fit_curve(current, frequency)
    end = curve.exponent(100e-6)
    assert curve.exponent(150e-6) == pytest.approx(end, rel=1e-12)
    assert curve.frequency(150e-6) == pytest.approx(curve.frequency(100e-6) * 1.5 ** end, rel=1e-9)


def test_curve_refuses_a_falling_or_short_fit():
    current = np.array([40e-6, 55e-6, 70e-6, 85e-6, 100e-6])
    with pytest.raises(measure.MeasureError):
        model.fit_curve(current, power_law(current)[::-1])
    with pytest.raises(measure.MeasureError):
        model.fit_curve(current[:3], power_law(current[:3]))


@pytest.mark.parametrize("weight", [0.8, 1.6])
def test_weight_recovered(weight):
    fitted = known_model(weight)
    assert fitted.weight == pytest.approx(weight, rel=1e-4)
    assert fitted.residual() < 1e-3
    for point in model.CHECK_POINTS:
        assert fitted.frequency(*point) == pytest.approx(true_frequency(*point, weight), rel=1e-5)


def test_sensitivity_of_a_power_law():
    fitted = known_model(weight=0.8)
    current = fitted.current(29, 0.9)
    coarse, fine = fitted.sensitivity(29, 0.9)
    assert coarse == pytest.approx(0.5 * fitted.frequency(29, 0.9) / current, rel=1e-4)
    assert fine == pytest.approx(0.8 * coarse, rel=1e-4)


def test_table_and_tuning_range():
    fitted = known_model()
    table = fitted.table()
    assert len(table) == 64 and np.all(np.diff(table) > 0)
    assert table[29] == pytest.approx(true_frequency(29, 0.9), rel=1e-5)
    assert fitted.frequency(29, 1.2) > fitted.frequency(29, 0.9) > fitted.frequency(29, 0.6)
    with pytest.raises(ValueError):
        fitted.frequency(29, 1.9)
    with pytest.raises(ValueError):
        fitted.frequency(64, 0.9)


def test_model_band_follows_the_search_rules():
    fitted = known_model()
    band = model.model_band(fitted).code
    counts = {code: search.window_count(true_frequency(code, 0.9)) for code in range(64)}
    assert band == search.band_search(counts.get).code
    best = min(abs(true_frequency(code, 0.9) / 2.44e9 - 1) for code in range(64))
    assert abs(true_frequency(band, 0.9) / 2.44e9 - 1) < best + 0.0037


# FIGURE

@pytest.mark.parametrize("errors, worst", [((1.0, -2.0), (8, 0.6)), ((-2.0, 1.0), (40, 0.9))])
def test_worst_error_either_order_and_sign(errors, worst):
    core = {(8, 0.6): 2.0e9, (40, 0.9): 2.5e9}
    predicted = {point: core[point] * (1 + error / 100) for point, error in zip(((40, 0.9), (8, 0.6)), errors)}
    error, point = model.worst_error(predicted, core)
    assert error == pytest.approx(2.0, rel=1e-9)
    assert point == worst


def test_worst_error_needs_every_point():
    with pytest.raises(measure.MeasureError):
        model.worst_error({(8, 0.6): 2e9}, {(8, 0.6): 2e9, (40, 0.9): 2.5e9})
    with pytest.raises(measure.MeasureError):
        model.worst_error({}, {})


# RUNS

def test_control_block_of_the_deck_runs_the_fit_points():
    own = model.point_control(model.FIT_POINTS)
    text = model.DECK.read_text()
    assert own == text[text.index(".control\n") + len(".control\n"):text.index(".endc")].rstrip("\n")
    check = model.point_control([(8, 0.6), (56, 1.2)], operating_points=False)
    assert "compose point_codes values 8 56" in check
    assert "compose point_vtunes values 0.6 1.2" in check
    assert "let operating_points = 0" in check


def write_table(path, columns):
    header = " ".join(columns)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_wave(path, frequency, start=12e-9, stop=18e-9):
    time = np.linspace(start, stop, int((stop - start) / 2e-12) + 1)
    write_table(path, {"time": time, "v(out)": 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)})


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* core, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def fake_runs(monkeypatch, root, truth, drop=None):
    """A stand-in for ngspice: operating points and waveforms of a core whose f is truth(code, vtune)."""

    def simulate(template, name, parameters, control=None, seconds=None):
        folder = root / name
        folder.mkdir()
        codes = [int(word) for word in re.search(r"compose point_codes values (.*)", control).group(1).split()]
        vtunes = [float(word) for word in re.search(r"compose point_vtunes values (.*)", control).group(1).split()]
        figures = {}
        if "let operating_points = 1" in control:
            figures.update({f"stage_current_{code}": current for code, current in enumerate(band_currents())})
            write_table(folder / "tuning.txt", {"v-sweep": TUNING, "stage_current": 60e-6 + fine_currents()})
        for index, (code, vtune) in enumerate(zip(codes, vtunes)):
            figures[f"point_{index}_code"] = float(code)
            figures[f"point_{index}_vtune"] = vtune
            write_wave(folder / f"wave_{index}.txt", truth(code, vtune))
        if drop:
            drop(folder, figures)
        return figures, folder

    monkeypatch.setattr(model, "simulate", simulate)


def printed_figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if not line.startswith("#"))


def test_bench_prints_the_worst_check_point(signoff_environment, monkeypatch, capsys):
    def truth(code, vtune):
        return true_frequency(code, vtune) * (1.02 if (code, vtune) == (56, 1.2) else 1.0)

    fake_runs(monkeypatch, signoff_environment, truth)
    model.bench_agreement(None)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["freq_error_pct"]) == pytest.approx(100 * (1 - 1 / 1.02), abs=0.002)
    assert (printed["worst_code"], printed["worst_vtune"]) == ("56", "1.2")
    assert float(printed["fine_weight"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["group3_ua"]) == pytest.approx(7.6, rel=1e-4)
    coarse_base = BASE - 0.8 * np.interp(0.9, TUNING, fine_currents())
    assert float(printed["base_ua"]) == pytest.approx(coarse_base * 1e6, rel=1e-3)
    assert float(printed["band_error_pct"]) < 0.002


def test_bench_fails_on_a_missing_stage_current(signoff_environment, monkeypatch):
    fake_runs(monkeypatch, signoff_environment, true_frequency,
              drop=lambda folder, figures: figures.pop("stage_current_17", None))
    with pytest.raises(measure.MeasureError):
        model.bench_agreement(None)


def test_bench_fails_on_a_missing_waveform(signoff_environment, monkeypatch):
    def drop(folder, figures):
        if folder.name == "model_check":
            (folder / "wave_3.txt").unlink()

    fake_runs(monkeypatch, signoff_environment, true_frequency, drop=drop)
    with pytest.raises(measure.MeasureError):
        model.bench_agreement(None)


def test_bench_fails_on_a_garbled_sweep(signoff_environment, monkeypatch):
    def drop(folder, figures):
        if folder.name == "model_fit":
            text = (folder / "tuning.txt").read_text().splitlines()
            (folder / "tuning.txt").write_text("\n".join(text[:5] + ["0.3 nan?"] + text[6:]) + "\n")

    fake_runs(monkeypatch, signoff_environment, true_frequency, drop=drop)
    with pytest.raises(measure.MeasureError):
        model.bench_agreement(None)


def test_bench_fails_on_a_point_run_at_another_code(signoff_environment, monkeypatch):
    def drop(folder, figures):
        figures["point_2_code"] += 1

    fake_runs(monkeypatch, signoff_environment, true_frequency, drop=drop)
    with pytest.raises(measure.MeasureError):
        model.bench_agreement(None)


def test_bench_fails_on_a_short_window(signoff_environment, monkeypatch):
    fake_runs(monkeypatch, signoff_environment, lambda code, vtune: 0.5e9)
    with pytest.raises(measure.MeasureError):
        model.bench_agreement(None)


def test_table_command_writes_the_search_table(signoff_environment, monkeypatch, capsys):
    fake_runs(monkeypatch, signoff_environment, true_frequency)
    out = signoff_environment / "table.json"
    assert model.main(["table", "--out", str(out)]) == 0
    table = json.loads(out.read_text())
    assert table["corner"] == "tt" and table["vtune"] == 0.9
    assert table["f_hz"] == pytest.approx([true_frequency(code, 0.9) for code in range(64)], rel=1e-4)
    assert "extracted by Magic" in table["source"]
    assert printed_figures(capsys.readouterr().out)["model_band"] == str(model.model_band(known_model()).code)
