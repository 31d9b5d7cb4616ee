from pathlib import Path

import numpy as np
import pytest

from andelo import beats, post
from andelo.spice import SimulationError, printed
from andelo.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_missing_file():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "absent.txt", 2)


def test_garbled_file():
    with pytest.raises(WaveformError, match="not a table"):
        read_wrdata(CASES / "garbled.txt", 2)


def test_wrong_column_count():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "one_vector.txt", 2)


def test_post_fails_on_missing_file(capsys):
    assert post.main(["detect", str(CASES / "absent.txt"), "--first", "0.35", "--period", "0.25", "--beats", "6", "--count-from", "0.3"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_post_detect_prints_figures(tmp_path, capsys):
    time = np.arange(0, 1.9, 1e-4)
    det = np.zeros_like(time)
    for onset in beats.onsets(6):
        det[(time >= onset + 0.005) & (time < onset + 0.02)] = 3.0
    path = tmp_path / "beats.txt"
    np.savetxt(path, np.column_stack([time, det, time, np.full_like(time, 3.0)]))
    assert post.main(["detect", str(path), "--first", "0.35", "--period", "0.25", "--beats", "6", "--count-from", "0.3"]) == 0
    out = capsys.readouterr().out
    assert "pulses = 6" in out
    assert float(out.split("latency_ms = ")[1].split()[0]) == pytest.approx(5.0, abs=0.2)
    assert "early_edges = 0" in out
    assert float(out.split("last_early_edge_ms = ")[1]) == 0


def test_post_detect_names_edges_while_settling(tmp_path, capsys):
    time = np.arange(0, 1.9, 1e-4)
    det = np.zeros_like(time)
    det[(time >= 0.001) & (time < 0.002)] = 3.0
    det[(time >= 0.120) & (time < 0.135)] = 3.0
    path = tmp_path / "beats.txt"
    np.savetxt(path, np.column_stack([time, det, time, np.full_like(time, 3.0)]))
    assert post.main(["detect", str(path), "--first", "0.35", "--period", "0.25", "--beats", "6", "--count-from", "0.3"]) == 0
    out = capsys.readouterr().out
    assert "pulses = 0" in out
    assert "early_edges = 2" in out
    # the last edge is the fall at 135 ms, not the rise at 120 ms
    assert float(out.split("last_early_edge_ms = ")[1]) == pytest.approx(135.0, abs=0.2)


def test_early_edges_order():
    time = np.linspace(0, 1, 10001)
    logic = ((time > 0.2) & (time < 0.25)) | ((time > 0.5) & (time < 0.6))
    count, last = post.early_edges(time, logic.astype(float), 0.55)
    assert count == 2 and last == pytest.approx(0.5, abs=1e-3)
    count, last = post.early_edges(time, logic.astype(float), 0.7)
    assert count == 2 and last == pytest.approx(0.6, abs=1e-3)


def sine_file(tmp_path, gain, phase=0.0, rest=0.0, shift=0.0):
    time = np.linspace(0, 0.4, 40001)
    on = time >= 0.1
    source = 1.5 + 0.002 * np.sin(2 * np.pi * 120 * time) * on
    out = 1.5 + rest + (gain * 0.002 * np.sin(2 * np.pi * 120 * time + phase) + 0.002 * np.sin(2 * np.pi * 360 * time) + shift) * on
    path = tmp_path / "sine.txt"
    np.savetxt(path, np.column_stack([time, np.full_like(time, 1.5), time, out, time, source]))
    return path


def test_post_thd_prints_figure(tmp_path, capsys):
    assert post.main(["thd", str(sine_file(tmp_path, 200)), "--frequency", "120", "--start", "0.35", "--periods", "6",
                      "--rest", "0.05", "0.1"]) == 0
    assert figure(capsys.readouterr().out, "thd_pct") == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("gain, phase", [(200, 0.0), (50, 2.0), (100, -1.0)])
def test_post_gain_prints_figure(tmp_path, capsys, gain, phase):
    path = sine_file(tmp_path, gain, phase)
    assert post.main(["gain", str(path), "--frequency", "120", "--start", "0.35", "--periods", "6", "--rest", "0.05", "0.1"]) == 0
    assert figure(capsys.readouterr().out, "gain") == pytest.approx(gain, rel=1e-3)


def test_post_sine_needs_three_vectors(capsys):
    assert post.main(["gain", str(CASES / "one_vector.txt"), "--frequency", "120", "--start", "0.35", "--periods", "6",
                      "--rest", "0.05", "0.1"]) == 1


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


@pytest.mark.parametrize("rest, shift", [(0.001, 0.004), (0.004, -0.003), (-0.002, 0.0)])
def test_post_thd_prints_aout_mean(tmp_path, capsys, rest, shift):
    path = sine_file(tmp_path, 200, rest=rest, shift=shift)
    assert post.main(["thd", str(path), "--frequency", "120", "--start", "0.35", "--periods", "6", "--rest", "0.05", "0.1"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "aout_rest_mv") == pytest.approx(1e3 * rest, abs=1e-3)
    assert figure(out, "aout_mean_mv") == pytest.approx(1e3 * (rest + shift), abs=1e-3)
    assert figure(out, "aout_shift_mv") == pytest.approx(1e3 * shift, abs=1e-3)


def test_post_rest_outside_run(tmp_path, capsys):
    path = sine_file(tmp_path, 200)
    assert post.main(["thd", str(path), "--frequency", "120", "--start", "0.35", "--periods", "6", "--rest", "0.35", "0.45"]) == 1
    assert "outside the run" in capsys.readouterr().err


def test_printed_value():
    log = "aout_rest = 1.000e-03\nnoise\naout_rest = 2.5e-03\n"
    assert printed(log, "aout_rest") == pytest.approx(2.5e-3)
    with pytest.raises(SimulationError):
        printed(log, "gain")
    with pytest.raises(SimulationError):
        printed("gain = failed\n", "gain")


def test_beat_train_corners():
    points = beats.pwl_points([1.0, 0.25])
    assert points[1:4] == [(0.35, 0.0), pytest.approx((0.352, 1.0)), pytest.approx((0.365, 0.0))]
    assert points[5][1] == 0.25
    assert points[5][0] == pytest.approx(0.6 + 2.2e-3)
