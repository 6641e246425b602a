import numpy as np
import pytest

from veecal import benches, measure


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
