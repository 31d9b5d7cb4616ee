from pathlib import Path

import numpy as np
import pytest

from andelo import beats, post
from andelo.mc import beat_peak, trip_point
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
    assert float(out.split("latency_ms = ")[1]) == pytest.approx(5.0, abs=0.2)


def test_post_thd_prints_figure(tmp_path, capsys):
    time = np.linspace(0, 0.4, 40001)
    out = 1.5 + 0.4 * np.sin(2 * np.pi * 120 * time) + 0.002 * np.sin(2 * np.pi * 360 * time)
    path = tmp_path / "thd.txt"
    np.savetxt(path, np.column_stack([time, np.full_like(time, 1.5), time, out]))
    assert post.main(["thd", str(path), "--frequency", "120", "--start", "0.35", "--periods", "6"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.5, rel=0.02)


def test_beat_peak_follows_gain_and_sign():
    frequency = np.geomspace(0.01, 1e4, 400)
    flat = np.ones_like(frequency, dtype=complex)
    assert beat_peak(frequency, flat) == pytest.approx(1.0, rel=0.01)
    assert beat_peak(frequency, 200 * flat) == pytest.approx(200, rel=0.01)
    assert beat_peak(frequency, -flat) < 0.05


def test_beat_peak_of_a_lowpass_is_lower():
    frequency = np.geomspace(0.01, 1e4, 400)
    lowpass = 1 / (1 + 1j * frequency / 50)
    assert 0.3 < beat_peak(frequency, lowpass) < 0.95


def test_trip_point_on_falling_sweep():
    sweep = np.linspace(0.035, -0.015, 251)
    det = np.where(sweep < 0.0121, 3.0, 0.0)
    assert trip_point(sweep, det, np.full_like(sweep, 3.0)) == pytest.approx(0.012, abs=2e-4)


def test_trip_point_needs_a_switch():
    sweep = np.linspace(0.035, -0.015, 251)
    with pytest.raises(SimulationError):
        trip_point(sweep, np.zeros_like(sweep), np.full_like(sweep, 3.0))
    with pytest.raises(SimulationError):
        trip_point(sweep, np.full_like(sweep, 3.0), np.full_like(sweep, 3.0))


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
