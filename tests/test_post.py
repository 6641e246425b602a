import numpy as np
import pytest

from veecal import measure, post


def write_wave(folder, divide, stop=40e-9, swallow_after=None):
    """A 2.4 GHz clock and its divided copy, written as ngspice's wrdata writes them.

    With swallow_after, the divider loses one input edge after that many input periods.
    """
    time = np.linspace(0.0, stop, int(stop / 1e-12) + 1)
    phase = 2.4e9 * time
    if swallow_after is not None:
        phase = np.where(phase > swallow_after, phase + 1, phase)
    clock = np.where(np.sin(2 * np.pi * 2.4e9 * time) > 0, 1.8, 0.0)
    divided = np.where(np.sin(2 * np.pi * phase / divide) > 0, 1.8, 0.0)
    rows = ["time v(clk_out) v(div_out)"] + [f"{t:.6e} {c:.3f} {d:.3f}" for t, c, d in zip(time, clock, divided)]
    (folder / "wave.txt").write_text("\n".join(rows) + "\n")


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_divide_prints_exact_ratio(tmp_path, capsys):
    write_wave(tmp_path, 16)
    post.divide(tmp_path, 1.8)
    printed = printed_figures(capsys)
    assert printed["ratio"] == "16.0000"
    assert printed["ratio_error_pct"] == "0.0000"
    assert printed["periods_off"] == "0"
    assert int(printed["periods"]) >= 4
    assert float(printed["f_ghz"]) == pytest.approx(2.4, rel=1e-3)


def test_divide_catches_divide_by_eight(tmp_path, capsys):
    write_wave(tmp_path, 8)
    post.divide(tmp_path, 1.8)
    assert printed_figures(capsys)["ratio_error_pct"] == "50.0000"


def test_divide_reads_one_lost_edge_as_a_whole_period_wrong(tmp_path, capsys):
    # A lost edge in eight periods moves the mean by 0.8% only; its own period is off by 1/16.
    write_wave(tmp_path, 16, stop=60e-9, swallow_after=70.3)
    post.divide(tmp_path, 1.8)
    printed = printed_figures(capsys)
    assert printed["periods_off"] == "1"
    assert printed["worst_count"] == "15"
    assert printed["ratio_error_pct"] == "6.2500"
    assert 15.8 < float(printed["ratio"]) < 16


def test_divide_needs_four_periods(tmp_path):
    write_wave(tmp_path, 16, stop=25e-9)
    with pytest.raises(measure.MeasureError):
        post.divide(tmp_path, 1.8)


def test_divide_without_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.divide(tmp_path, 1.8)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["divide"]) == 1
