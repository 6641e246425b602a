import numpy as np
import pytest

from veecal import measure, wake

STEP = 5e-12
VDD = 1.8


def clock_wave(release, settle, stop=300e-9, final=2.4e9, slow=0.04, opening=150e-9, bypass_step=0.0,
               slip_at=None, peak_ma=3.0, band=0):
    """A clock slow by `slow` until release + settle, then at final, with f stepping by bypass_step (a
    fraction) when the bypass falls at release + opening; DIV_OUT is the clock over 16, with one cycle
    slipped at slip_at."""
    time = np.arange(0.0, stop, STEP)
    frequency = np.where(time < release + settle, final * (1 - slow), final)
    frequency = np.where(time >= release + opening, frequency * (1 + bypass_step), frequency)
    frequency = np.where(time < release, 0.0, frequency)
    phase = np.cumsum(frequency) * STEP
    clock = np.where((phase % 1.0) < 0.5, VDD, 0.0) * (time >= release)
    divided_phase = (phase - (1.0 if slip_at is None else (time >= slip_at) * 1.0)) / 16
    divided = np.where((divided_phase % 1.0) < 0.5, VDD, 0.0) * (time >= release)
    bypass = np.where(time < release + opening, VDD, 0.0)
    current = np.where((time > release) & (time < release + 2e-9), peak_ma * 1e-3, 1e-3)
    bits = {f"v(band{bit})": np.full_like(time, VDD if band >> bit & 1 else 0.0) for bit in range(6)}
    return {"time": time, "v(clk_out)": clock, "v(div_out)": divided, "v(xdut.bypass)": bypass,
            "i(vdd)": -current, **bits}


def write(folder, name, wave):
    columns = list(wave)
    rows = [" ".join(columns)]
    rows += [" ".join(f"{wave[column][index]:.6e}" for column in columns) for index in range(wave["time"].size)]
    (folder / wake.CASES[name].wave).write_text("\n".join(rows) + "\n")


def test_settle_and_bypass_opening_read_as_built():
    release = 60e-9
    figures = wake.case_figures(clock_wave(release, 40e-9), release, VDD)
    assert 39 < figures["settle_ns"] < 42
    assert figures["settled"] == 1
    assert figures["bypass_open_ns"] == pytest.approx(150, abs=0.1)
    assert figures["f_final_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert figures["code_changes"] == 0


def test_bypass_step_has_its_sign_and_size():
    release = 60e-9
    up = wake.case_figures(clock_wave(release, 40e-9, bypass_step=0.003), release, VDD)
    down = wake.case_figures(clock_wave(release, 40e-9, bypass_step=-0.003), release, VDD)
    assert up["bypass_step_pct"] == pytest.approx(0.3, abs=0.03)
    assert down["bypass_step_pct"] == pytest.approx(-0.3, abs=0.03)


def test_division_exact_only_after_a_slipped_edge():
    release = 60e-9
    clean = wake.case_figures(clock_wave(release, 40e-9), release, VDD)
    slipped = wake.case_figures(clock_wave(release, 40e-9, slip_at=release + 60e-9), release, VDD)
    assert clean["divide_exact_ns"] < 8
    assert 60 < slipped["divide_exact_ns"] < 60 + 8


def test_division_by_eight_never_reads_exact():
    release = 60e-9
    wave = clock_wave(release, 40e-9)
    phase = np.cumsum(np.where(wave["time"] < release, 0, 2.4e9)) * STEP
    wave["v(div_out)"] = np.where(((phase / 8) % 1.0) < 0.5, VDD, 0.0) * (wave["time"] >= release)
    with pytest.raises(measure.NotSettled):
        wake.case_figures(wave, release, VDD)


def test_peak_supply_current_in_milliamperes():
    release = 60e-9
    figures = wake.case_figures(clock_wave(release, 40e-9, peak_ma=5.0), release, VDD)
    assert figures["peak_supply_ma"] == pytest.approx(5.0, rel=1e-6)


def test_unloaded_band_fails():
    release = 60e-9
    with pytest.raises(measure.MeasureError):
        wake.case_figures(clock_wave(release, 40e-9, band=1), release, VDD)


def test_bypass_that_never_opens_fails():
    release = 60e-9
    with pytest.raises(measure.MeasureError):
        wake.case_figures(clock_wave(release, 40e-9, opening=400e-9), release, VDD)


def test_case_that_never_settles_reads_its_whole_window():
    release = 60e-9
    figures = wake.case_figures(clock_wave(release, 235e-9, opening=150e-9), release, VDD)
    assert figures["settled"] == 0
    assert figures["settle_ns"] == pytest.approx(240, abs=0.1)


@pytest.mark.parametrize("settles", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_report_prints_the_worse_case(tmp_path, capsys, settles):
    write(tmp_path, "parked", clock_wave(60e-9, settles[0]))
    write(tmp_path, "interrupted", clock_wave(50e-9, settles[1], stop=290e-9))
    wake.report(tmp_path, ["parked", "interrupted"], VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 69 < float(printed["settle_ns"]) < 72
    assert printed["code_changes"] == "0"


def test_report_without_a_waveform_fails(tmp_path):
    write(tmp_path, "parked", clock_wave(60e-9, 30e-9))
    with pytest.raises(measure.MeasureError):
        wake.report(tmp_path, ["parked", "interrupted"], VDD)
