import numpy as np
import pytest

from andelo import beats
from andelo.measure import band_rms, detections, gaussian_noise, rising_edges, thd_percent


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


class TestThd:
    def test_pure_sine_has_none(self):
        time = uneven_time(0.1, 20000)
        assert thd_percent(time, np.sin(2 * np.pi * 120 * time), 120, 0.02, 6) < 0.01

    @pytest.mark.parametrize("order", [2, 3, 5])
    def test_one_percent_harmonic(self, order):
        time = uneven_time(0.1, 40000)
        value = 0.4 * np.sin(2 * np.pi * 120 * time) + 0.004 * np.sin(2 * np.pi * 120 * order * time)
        assert thd_percent(time, value, 120, 0.02, 6) == pytest.approx(1.0, rel=0.02)

    def test_two_harmonics_add_in_power(self):
        time = np.linspace(0, 0.1, 40001)
        value = np.sin(2 * np.pi * 120 * time) + 0.03 * np.sin(2 * np.pi * 240 * time) + 0.04 * np.cos(2 * np.pi * 360 * time)
        assert thd_percent(time, value, 120, 0.02, 6) == pytest.approx(5.0, rel=0.01)

    def test_offset_is_not_distortion(self):
        time = np.linspace(0, 0.1, 20001)
        assert thd_percent(time, 1.5 + 0.2 * np.sin(2 * np.pi * 120 * time), 120, 0.02, 6) < 0.01

    def test_window_outside_run(self):
        time = np.linspace(0, 0.05, 1001)
        with pytest.raises(ValueError):
            thd_percent(time, np.sin(2 * np.pi * 120 * time), 120, 0.02, 6)

    def test_silent_output(self):
        time = np.linspace(0, 0.1, 1001)
        with pytest.raises(ValueError):
            thd_percent(time, np.zeros_like(time), 120, 0.02, 6)


def det_wave(edges, width=0.02, stop=2.0, step=1e-4):
    time = np.arange(0, stop, step)
    logic = np.zeros_like(time)
    for edge in edges:
        logic[(time >= edge) & (time < edge + width)] = 1.0
    return time, logic


class TestDetections:
    onsets = beats.onsets(6)

    def test_rising_edges_only(self):
        time, logic = det_wave([0.5, 1.0])
        assert rising_edges(time, logic, 0.5) == pytest.approx([0.5, 1.0], abs=2e-4)
        assert rising_edges(time, 1 - logic, 0.5) == pytest.approx([0.52, 1.02], abs=2e-4)

    def test_one_pulse_per_beat(self):
        time, logic = det_wave(self.onsets + 0.004)
        pulses, latency = detections(time, logic, 0.5, self.onsets, 0.25, 0.3)
        assert pulses == 6
        assert latency == pytest.approx(0.004, abs=2e-4)

    @pytest.mark.parametrize("order", [1, -1])
    def test_worst_latency_in_either_order(self, order):
        delays = np.array([0.002, 0.003, 0.007, 0.004, 0.003, 0.002])[::order]
        time, logic = det_wave(self.onsets + delays)
        assert detections(time, logic, 0.5, self.onsets, 0.25, 0.3)[1] == pytest.approx(0.007, abs=2e-4)

    def test_missed_beat_costs_the_window(self):
        time, logic = det_wave(np.delete(self.onsets, 3) + 0.003)
        pulses, latency = detections(time, logic, 0.5, self.onsets, 0.25, 0.3)
        assert pulses == 5
        assert latency == pytest.approx(0.25)

    def test_double_pulse_and_early_edges(self):
        time, logic = det_wave([0.1, *(self.onsets + 0.003), self.onsets[2] + 0.1])
        pulses, latency = detections(time, logic, 0.5, self.onsets, 0.25, 0.3)
        assert pulses == 7
        assert latency == pytest.approx(0.003, abs=2e-4)

    def test_edge_before_onset_is_not_a_detection(self):
        # Each edge 10 ms early lands in the window before, and the last beat has none of its own.
        time, logic = det_wave(self.onsets - 0.01)
        assert detections(time, logic, 0.5, self.onsets, 0.25, 0.3)[1] == pytest.approx(0.25)
        assert detections(time, logic, 0.5, self.onsets[:-1], 0.25, 0.3)[1] == pytest.approx(0.24, abs=2e-4)


class TestNoise:
    def test_white_band(self):
        frequency = np.geomspace(1, 1e4, 200)
        assert band_rms(frequency, np.full(200, 1e-6), 70, 200) == pytest.approx(1e-6 * np.sqrt(130), rel=1e-3)

    def test_flicker_band(self):
        frequency = np.geomspace(1, 1e4, 200)
        density = 1e-6 / np.sqrt(frequency)
        assert band_rms(frequency, density, 70, 200) == pytest.approx(1e-6 * np.sqrt(np.log(200 / 70)), rel=1e-3)

    def test_band_outside_sweep(self):
        frequency = np.geomspace(100, 1e4, 50)
        with pytest.raises(ValueError):
            band_rms(frequency, np.ones(50), 70, 200)

    def test_nan_density(self):
        frequency = np.geomspace(1, 1e4, 50)
        density = np.ones(50)
        density[10] = np.nan
        with pytest.raises(ValueError):
            band_rms(frequency, density, 70, 200)

    def test_synthesised_noise_has_its_density(self):
        frequency = np.geomspace(0.1, 20e3, 300)
        density = np.where(frequency < 500, 100e-6, 1e-9)
        noise = gaussian_noise(frequency, density, 10e3, 200000, 7)
        assert np.std(noise) == pytest.approx(100e-6 * np.sqrt(500), rel=0.03)
        assert np.array_equal(noise, gaussian_noise(frequency, density, 10e3, 200000, 7))
        assert not np.array_equal(noise, gaussian_noise(frequency, density, 10e3, 200000, 8))
