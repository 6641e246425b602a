import numpy as np
import pytest

from veecal import measure, post


def write_wave(folder, divide):
    """A 2.4 GHz clock and its divided copy, written as ngspice's wrdata writes them."""
    time = np.linspace(0.0, 40e-9, 40001)
    clock = np.where(np.sin(2 * np.pi * 2.4e9 * time) > 0, 1.8, 0.0)
    divided = np.where(np.sin(2 * np.pi * 2.4e9 / divide * time) > 0, 1.8, 0.0)
    rows = ["time v(clk_out) v(div_out)"] + [f"{t:.6e} {c:.3f} {d:.3f}" for t, c, d in zip(time, clock, divided)]
    (folder / "wave.txt").write_text("\n".join(rows) + "\n")


def test_divide_prints_exact_ratio(tmp_path, capsys):
    write_wave(tmp_path, 16)
    post.divide(tmp_path, 1.8)
    printed = capsys.readouterr().out
    assert "ratio = 16.0000" in printed
    assert "ratio_error_pct = 0.0000" in printed


def test_divide_catches_divide_by_eight(tmp_path, capsys):
    write_wave(tmp_path, 8)
    post.divide(tmp_path, 1.8)
    assert "ratio_error_pct = 50.0000" in capsys.readouterr().out


def test_divide_without_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.divide(tmp_path, 1.8)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["divide"]) == 1


def write_wake(folder, case, settle, band=40):
    """A clock that runs 4% slow for settle after the release and at 2.4 GHz after it, band held."""
    name, release = post.WAKE_CASES[case]
    step = 5e-12
    time = np.arange(release - 20e-9, release + 300e-9, step)
    frequency = np.where(time < release + settle, 2.304e9, 2.4e9)
    phase = np.cumsum(frequency) * step
    clock = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    bits = [1.8 if band >> bit & 1 else 0.0 for bit in range(6)]
    header = "time v(clk_out) " + " ".join(f"v(band{bit})" for bit in range(6))
    rows = [header] + [f"{t:.6e} {c:.2f} " + " ".join(f"{b:.1f}" for b in bits) for t, c in zip(time, clock)]
    (folder / name).write_text("\n".join(rows) + "\n")


def test_wake_prints_the_worse_case(tmp_path, capsys):
    write_wake(tmp_path, "short", 30e-9)
    write_wake(tmp_path, "long", 80e-9)
    post.wake(tmp_path, 1.8)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 29 < float(printed["settle_short_ns"]) < 32
    assert 79 < float(printed["settle_long_ns"]) < 82
    assert printed["settle_ns"] == printed["settle_long_ns"]
    assert printed["code_changes"] == "0"


def test_wake_refuses_a_band_that_was_not_loaded(tmp_path):
    write_wake(tmp_path, "short", 30e-9, band=41)
    write_wake(tmp_path, "long", 30e-9)
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path, 1.8)


def test_wake_without_the_long_case_fails(tmp_path):
    write_wake(tmp_path, "short", 30e-9)
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path, 1.8)


def test_wake_case_that_never_settles_reads_its_whole_window(tmp_path, capsys):
    write_wake(tmp_path, "short", 30e-9)
    write_wake(tmp_path, "long", 400e-9)
    post.wake(tmp_path, 1.8)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["settled_long"] == "0"
    assert float(printed["settle_long_ns"]) > 290
    assert printed["settle_ns"] == printed["settle_long_ns"]
