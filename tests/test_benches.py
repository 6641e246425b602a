import numpy as np
import pytest

from veecal import benches, measure, search


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def test_parameters_lead_the_body(signoff_environment):
    template = signoff_environment / "deck.sp"
    template.write_text("title\n.include benches/harness.sp\nXband a b c d e f band_source\n"
                        ".tran 1p 1n\n.control\nrun\n.endc\n.end\n")
    lines = benches.deck_text(template, {"code": 40, "vtune": 0.6}).splitlines()
    assert lines[0] == "title"
    parameter_line = lines.index(".param code=40 vtune=0.6")
    assert parameter_line < lines.index("Xband a b c d e f band_source")
    assert parameter_line < lines.index(".include benches/harness.sp")


def test_control_replaced_and_tran_kept(signoff_environment):
    template = signoff_environment / "deck.sp"
    template.write_text("title\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n")
    text = benches.deck_text(template, {"code": 1}, control="op\nprint all")
    assert ".tran 1p 1n" in text
    assert "op\nprint all" in text and "\nrun\n" not in text


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    template = tmp_path / "deck.sp"
    template.write_text("title\n.end\n")
    with pytest.raises(benches.SimulationError):
        benches.deck_text(template, {})


def bits_wave(codes, times):
    """Band outputs holding each code from its time on."""
    time = np.linspace(0.0, 10e-9, 1001)
    wave = {"time": time}
    for bit in range(6):
        level = np.zeros_like(time)
        for code, start in zip(codes, times):
            level[time >= start] = 1.8 if code >> bit & 1 else 0.0
        wave[f"v(band{bit})"] = level
    return wave


@pytest.mark.parametrize("code", [0, 1, 32, 40, 63])
def test_band_code_reads_each_bit(code):
    wave = bits_wave([code], [0.0])
    assert measure.band_code(wave, 5e-9, 0.9) == code


def test_band_code_follows_time_both_orders():
    rising = bits_wave([9, 40], [0.0, 5e-9])
    falling = bits_wave([40, 9], [0.0, 5e-9])
    assert measure.band_code(rising, 2e-9, 0.9) == 9 and measure.band_code(rising, 8e-9, 0.9) == 40
    assert measure.band_code(falling, 2e-9, 0.9) == 40 and measure.band_code(falling, 8e-9, 0.9) == 9


# OVERLAP

def write_clock(path, frequency, stop=20e-9, extra=(), node="v(clk_out)"):
    time = np.linspace(0.0, stop, int(stop / 2e-12) + 1)
    columns = {node: np.where(np.sin(2 * np.pi * frequency * time) > 0, 1.8, 0.0), **dict(extra)}
    header = "time " + " ".join(columns)
    rows = [header] + [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def sample_run(monkeypatch, folder, currents, picked, edges, redraw=1.0):
    def simulate(template, name, parameters, control=None, seconds=None):
        for (band, end), frequency in edges.items():
            write_clock(folder / f"wave_{band}_{end}.txt", frequency, stop=8e-9, node="v(out)")
        figures = {f"supply_current_{code}": current for code, current in enumerate(currents)}
        figures["worst_code"] = float(picked)
        figures["reparsed_current"] = currents[min(picked, len(currents) - 1)] * redraw
        return figures, folder

    monkeypatch.setattr(benches, "simulate", simulate)


EDGES = {("lower", "low"): 2.30e9, ("lower", "high"): 2.60e9, ("upper", "low"): 2.33e9, ("upper", "high"): 2.63e9}


def dac_currents(step_of_code):
    return list(np.cumsum([300e-6] + [step_of_code(code) for code in range(63)]))


def test_overlap_of_known_bands(signoff_environment, monkeypatch, capsys):
    currents = dac_currents(lambda code: 1.5e-6 if code == 15 else 1e-6)
    sample_run(monkeypatch, signoff_environment, currents, 15, EDGES)
    benches.bench_overlap(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert printed["worst_code"] == "15"
    assert float(printed["worst_pct"]) == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("first, second, deck_pick", [(1.6e-6, 1.4e-6, 31), (1.4e-6, 1.6e-6, 7)])
def test_overlap_refuses_a_deck_pick_that_the_currents_do_not_give(signoff_environment, monkeypatch, first, second,
                                                                   deck_pick):
    currents = dac_currents(lambda code: {7: first, 31: second}.get(code, 1e-6))
    sample_run(monkeypatch, signoff_environment, currents, deck_pick, EDGES)
    with pytest.raises(benches.SimulationError):
        benches.bench_overlap(None)


def test_overlap_refuses_a_sample_whose_draw_moved(signoff_environment, monkeypatch):
    currents = dac_currents(lambda code: 1.5e-6 if code == 15 else 1e-6)
    sample_run(monkeypatch, signoff_environment, currents, 15, EDGES, redraw=1.001)
    with pytest.raises(benches.SimulationError):
        benches.bench_overlap(None)


def test_overlap_without_a_code_current_fails(signoff_environment, monkeypatch):
    sample_run(monkeypatch, signoff_environment, dac_currents(lambda code: 1e-6)[:63], 0, EDGES)
    with pytest.raises(benches.SimulationError):
        benches.bench_overlap(None)


def test_overlap_without_a_band_edge_fails(signoff_environment, monkeypatch):
    edges = {key: value for key, value in EDGES.items() if key != ("upper", "high")}
    sample_run(monkeypatch, signoff_environment, dac_currents(lambda code: 1e-6), 0, edges)
    with pytest.raises(measure.MeasureError):
        benches.bench_overlap(None)


# WHOLE

def test_whole_power_over_the_clock_window(signoff_environment, monkeypatch, capsys):
    # 1.2 mA, with 0.8 mA more in the first quarter of every period: 2.16 + 0.36 = 2.52 mW.
    frequency = 2.44e9
    time = np.linspace(0.0, 45e-9, int(45e-9 / 2e-12) + 1)
    current = -(1.2e-3 + np.where((time * frequency) % 1.0 < 0.25, 0.8e-3, 0.0))
    extra = {"v(div_out)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8), "i(vdd)": current}
    write_clock(signoff_environment / "wave.txt", frequency, stop=45e-9, extra=extra)
    monkeypatch.setattr(benches, "trim_search", lambda: (search.SearchResult(code=29, fault=False), {}))
    monkeypatch.setattr(benches, "whole_run", lambda code, vtune: ({}, signoff_environment))
    benches.bench_whole(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["band"] == "29"
    assert float(printed["f_out_ghz"]) == pytest.approx(2.44, rel=1e-3)
    assert float(printed["active_mw"]) == pytest.approx(2.52, rel=2e-3)


def test_whole_without_supply_current_fails(signoff_environment, monkeypatch):
    write_clock(signoff_environment / "wave.txt", 2.44e9, stop=45e-9)
    monkeypatch.setattr(benches, "trim_search", lambda: (search.SearchResult(code=29, fault=False), {}))
    monkeypatch.setattr(benches, "whole_run", lambda code, vtune: ({}, signoff_environment))
    with pytest.raises(measure.MeasureError):
        benches.bench_whole(None)
