import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("reader", [plots.read_noise, plots.read_chain])
def test_garbled_file_fails(reader):
    with pytest.raises(plots.PlotError, match="not a table"):
        reader(CASES / "garbled.txt")


def test_one_vector_file_fails():
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_noise(CASES / "one_vector.txt")


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no noise/tt/noise.txt"):
        plots.run_file([tmp_path], "noise", "tt", "noise.txt")


def test_chain_is_complex(tmp_path):
    path = tmp_path / "chain_hi.txt"
    frequency = np.array([10.0, 120.0, 1000.0])
    np.savetxt(path, np.column_stack([frequency, [1.0, 0.0, -2.0], frequency, [0.0, 200.0, 0.0]]))
    _, response = plots.read_chain(path)
    assert response == pytest.approx([1.0, 200j, -2.0])


def test_noise_takes_the_input_column(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = np.array([1.0, 10.0, 100.0])
    np.savetxt(path, np.column_stack([frequency, [1e-3, 2e-3, 3e-3], frequency, [1e-6, 2e-6, 3e-6]]))
    _, density = plots.read_noise(path)
    assert density == pytest.approx([1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("text, value", [("300u", 300e-6), ("1.2m", 1.2e-3), ("8m", 8e-3), ("2meg", 2e6), ("1e-3", 1e-3), ("0", 0.0)])
def test_spice_number(text, value):
    assert plots.spice_number(text) == pytest.approx(value)


def test_spice_number_fails_on_text():
    with pytest.raises(plots.PlotError):
        plots.spice_number("peak")


def test_deck_amplitudes():
    assert plots.deck_parameter("benches/tb_hi.sp", "peak") == pytest.approx(300e-6)
    assert plots.deck_parameter("benches/tb8_lo.sp", "peak") == pytest.approx(8e-3)
    assert plots.deck_parameter("benches/tb8_lo.sp", "range_level") == 0


def pulse_train(pulses, stop=1.85):
    time = np.linspace(0, stop, round(stop / 1e-4) + 1)
    det = np.zeros_like(time)
    for rise, fall in pulses:
        det[(time >= rise) & (time < fall)] = 1.0
    return time, det


def test_detection_rate_counts_rising_edges_per_beat():
    onsets = 0.35 + 0.25 * np.arange(6)
    pulses = [
        (onsets[0] + 0.003, onsets[0] + 0.008),
        # beat 1: none; beat 2: two
        (onsets[2] + 0.003, onsets[2] + 0.006), (onsets[2] + 0.010, onsets[2] + 0.012),
        # beat 3 rises late in its own window and falls in beat 4's
        (onsets[3] + 0.240, onsets[4] + 0.001),
        (onsets[4] + 0.003, onsets[4] + 0.008),
        (onsets[5] + 0.003, onsets[5] + 0.008),
    ]
    time, det = pulse_train(pulses)
    assert plots.detection_rate(time, det, onsets, 0.25) == pytest.approx(4 / 6)


def test_detection_rate_needs_the_whole_last_window():
    time, det = pulse_train([], stop=1.7)
    with pytest.raises(plots.PlotError, match="ends"):
        plots.detection_rate(time, det, 0.35 + 0.25 * np.arange(6), 0.25)


def test_model_curves_that_cannot_be_drawn_fail(tmp_path, capsys):
    frequency = np.geomspace(0.1, 10e3, 50)
    for corner in plots.corners():
        folder = tmp_path / "run" / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        np.savetxt(folder / "noise.txt", np.column_stack([frequency, np.full(50, 1e-4), frequency, np.full(50, 6e-7)]))
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc")]) == 1
    assert (tmp_path / "doc" / "noise.png").is_file()
    assert not (tmp_path / "doc" / "gain_phase.png").exists()
    err = capsys.readouterr().err
    for name in ("gain_phase.png", "thd.png", "detection.png"):
        assert f"{name} not drawn" in err
    assert "3 of 4 plots not drawn" in err
