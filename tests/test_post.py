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
