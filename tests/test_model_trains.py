import dataclasses

import control
import numpy as np
import pytest
from scipy import signal

from andelo import beats
from andelo.model import __main__ as command
from andelo.model import distortion, trains
from andelo.model.stages import Channel


def stand_in(range_name="hi", density=0.6e-6):
    """200 V/V from 70 to 200 Hz with two 5 Hz high-passes, flat noise over the band."""
    s = control.tf("s")
    band = 2 * np.pi * 130
    centre = (2 * np.pi) ** 2 * 70 * 200
    transfer = 200 * band * s / (s ** 2 + band * s + centre) * (s / (s + 2 * np.pi * 5)) ** 2
    return Channel(range_name, transfer, np.array([70.0, 200.0]), np.full(2, density), 14e-3, 7.5e-3,
                   np.array([-1.5, 1.5]), np.array([-1.5, 1.5]))


def quiet():
    return stand_in(density=0.0)


class TestDiscretise:
    def test_gain_in_the_band(self):
        channel = stand_in()
        sections = trains.discretise(channel.transfer)
        for frequency in (70.0, 120.0, 200.0):
            _, response = signal.sosfreqz(sections, [frequency], fs=trains.RATE)
            exact = abs(channel.transfer(2j * np.pi * frequency))
            assert abs(response[0]) == pytest.approx(exact, rel=2e-3)

    def test_beat_response_against_continuous(self):
        channel = stand_in()
        time, unit = trains.unit_train(2)
        discrete = signal.sosfilt(trains.discretise(channel.transfer), unit)
        continuous = control.forced_response(channel.transfer, time, unit).outputs
        assert np.max(np.abs(discrete - continuous)) < 0.01 * np.max(np.abs(continuous))

    def test_unstable_transfer_fails(self):
        s = control.tf("s")
        with pytest.raises(ValueError, match="pole"):
            trains.discretise(1 / (s - 10))

    def test_improper_transfer_fails(self):
        s = control.tf("s")
        with pytest.raises(ValueError, match="proper"):
            trains.discretise(s ** 2 / (s + 10))


class TestUnitTrain:
    def test_known_answer(self):
        time, unit = trains.unit_train(6)
        assert time[-1] == pytest.approx(beats.FIRST + 6 * beats.PERIOD)
        for index, onset in enumerate(beats.onsets(6)):
            rise = beats.RISES[index]
            assert np.interp(onset + rise, time, unit) == pytest.approx(1.0)
            assert np.interp(onset + rise + beats.FALL / 2, time, unit) == pytest.approx(0.5)
        assert np.all(unit[time < beats.FIRST] == 0)


class TestComparator:
    def test_hysteresis_holds_between_the_levels(self):
        # up through trip, back to between release and trip, up again: one pulse
        excursion = np.array([0, 15, 10, 15, 0, 0]) * 1e-3
        det = trains.comparator(excursion, 14e-3, 7.5e-3)
        assert det.tolist() == [False, True, True, True, False, False]
        assert trains.rising_edges(det).tolist() == [1]

    def test_no_pulse_between_the_levels(self):
        excursion = np.array([0, 10, 13, 10, 0]) * 1e-3
        assert not trains.comparator(excursion, 14e-3, 7.5e-3).any()

    def test_release_ends_the_pulse(self):
        excursion = np.array([0, 15, 7, 15, 0]) * 1e-3
        assert trains.rising_edges(trains.comparator(excursion, 14e-3, 7.5e-3)).tolist() == [1, 3]

    def test_starting_level_carries(self):
        excursion = np.array([10, 10, 0]) * 1e-3
        assert trains.comparator(excursion, 14e-3, 7.5e-3, level=True).tolist() == [True, True, False]
        assert trains.rising_edges(np.array([True, False]), level=False).tolist() == [0]
        assert trains.rising_edges(np.array([True, False]), level=True).tolist() == []

    @pytest.mark.parametrize("trip, release", [(7.5e-3, 14e-3), (10e-3, 10e-3), (float("nan"), 7.5e-3)])
    def test_bad_levels_fail(self, trip, release):
        with pytest.raises(ValueError, match="trip"):
            trains.comparator(np.zeros(4), trip, release)


class TestSlots:
    def test_known_answer(self):
        first, period = round(beats.FIRST * trains.RATE), round(beats.PERIOD * trains.RATE)
        edges = [first - 1, first + 30, first + period + 5, first + period + 900, first + 3 * period + 2,
                 first + 4 * period]
        assert trains.slot_counts(edges, 4).tolist() == [1, 2, 0, 1]


class TestTrain:
    def test_noiseless_beats_well_above_the_trip(self):
        train = trains.Train(quiet(), 6, seed=1)
        assert train.counts(600e-6).tolist() == [1] * 6
        assert trains.detection_rate(quiet(), [600e-6], 6, seed=1).tolist() == [1.0]

    def test_noiseless_beats_well_below_the_trip(self):
        train = trains.Train(quiet(), 6, seed=1)
        assert train.counts(40e-6).tolist() == [0] * 6
        assert trains.detection_rate(quiet(), [40e-6], 6, seed=1).tolist() == [0.0]

    def test_second_pulse_is_a_miss(self):
        # at 4 mV the band-pass's ringing after each beat trips DET a second time
        assert trains.Train(quiet(), 6, seed=1).counts(4e-3).tolist() == [2] * 6
        assert trains.detection_rate(quiet(), [4e-3], 6, seed=1).tolist() == [0.0]

    def test_threshold_brackets_detection(self):
        train = trains.Train(quiet(), 6, seed=1)
        threshold = train.threshold()
        assert train.counts(1.02 * threshold).tolist() == [1] * 6
        assert 0 in train.counts(0.98 * threshold).tolist()

    def test_threshold_follows_the_trip_level(self):
        low = trains.Train(quiet(), 6, seed=1).threshold()
        high = trains.Train(dataclasses.replace(quiet(), trip=28e-3), 6, seed=1).threshold()
        assert high / low == pytest.approx(2.0)

    def test_noise_at_aout(self):
        channel = stand_in()
        train = trains.Train(channel, 400, seed=3)
        frequency = np.linspace(70, 200, 2001)
        gain = np.abs(channel.transfer(2j * np.pi * frequency))
        expected = np.sqrt(np.trapezoid((0.6e-6 * gain) ** 2, frequency))
        assert train.noise.std() == pytest.approx(expected, rel=0.03)

    def test_seed_sets_the_noise(self):
        first = trains.Train(stand_in(), 20, seed=1).noise
        assert np.array_equal(first, trains.Train(stand_in(), 20, seed=1).noise)
        assert not np.array_equal(first, trains.Train(stand_in(), 20, seed=2).noise)

    def test_swapped_channel_levels_fail(self):
        with pytest.raises(ValueError, match="trip"):
            trains.Train(dataclasses.replace(stand_in(), trip=7.5e-3, release=14e-3), 6, seed=1)

    def test_garbled_noise_fails(self):
        with pytest.raises(ValueError, match="noise"):
            trains.Train(dataclasses.replace(stand_in(), noise_density=np.array([1e-6])), 6, seed=1)
        with pytest.raises(ValueError, match="noise"):
            trains.Train(dataclasses.replace(stand_in(), noise_frequency=np.array([200.0, 70.0])), 6, seed=1)

    def test_falling_output_curve_fails(self):
        with pytest.raises(ValueError, match="output curve"):
            trains.Train(dataclasses.replace(stand_in(), output_actual=np.array([1.5, -1.5])), 6, seed=1)

    @pytest.mark.parametrize("count", [0, -3, 2.5])
    def test_bad_beat_count_fails(self, count):
        with pytest.raises(ValueError, match="beat count"):
            trains.Train(stand_in(), count, seed=1)

    def test_compression_lowers_the_excursion(self):
        # an output that gives half its linear excursion needs twice the beat
        channel = dataclasses.replace(quiet(), output_actual=np.array([-0.75, 0.75]))
        train = trains.Train(channel, 6, seed=1)
        assert train.threshold() / trains.Train(quiet(), 6, seed=1).threshold() == pytest.approx(2.0)


class TestSpan:
    def test_known_answer(self):
        amplitudes = [1, 2, 3, 4, 5, 6]
        rates = [0.0, 0.5, 0.99, 1.0, 0.98, 1.0]
        assert trains.span(amplitudes, rates) == (3.0, 4.0)

    def test_either_order(self):
        assert trains.span([6, 5, 4, 3, 2, 1], [1.0, 0.98, 1.0, 0.99, 0.5, 0.0]) == (3.0, 4.0)

    def test_to_the_top(self):
        assert trains.span([1, 2, 3], [0.2, 0.995, 1.0]) == (2.0, 3.0)

    def test_nothing_detected(self):
        low, high = trains.span([1, 2], [0.0, 0.5])
        assert np.isnan(low) and np.isnan(high)


class TestDynamicRange:
    def test_rate_rises_through_the_threshold(self):
        channel = stand_in()
        threshold = trains.Train(quiet(), 6, seed=1).threshold()
        amplitudes = threshold * np.linspace(0.6, 1.6, 11)
        rates = trains.detection_rate(channel, amplitudes, 400, seed=5)
        assert np.all(np.diff(rates) >= 0)
        assert rates[0] < 0.05 and rates[-1] == 1.0

    def test_span_on_the_stand_in(self):
        channel = stand_in()
        amplitudes, rates, low, high = trains.sweep(channel, 400, seed=5)
        threshold = trains.Train(quiet(), 6, seed=1).threshold()
        assert threshold < low < 1.5 * threshold
        assert low < high <= trains.LARGEST["hi"]
        assert (low, high) == trains.dynamic_range(channel, 400, seed=5)

        # each end sits within 1% of a failing amplitude
        ends = trains.detection_rate(channel, [low / 1.01, low, high, high * 1.01], 400, seed=5)
        assert ends[0] < 0.99 <= ends[1]
        assert ends[2] >= 0.99
        if high < trains.LARGEST["hi"]:
            assert ends[3] < 0.99

    def test_unknown_range_fails(self):
        with pytest.raises(ValueError, match="range"):
            trains.dynamic_range(stand_in(range_name="mid"), 10, seed=1)


class TestDistortion:
    def linear_peak(self, channel, amplitude):
        return amplitude * abs(channel.transfer(2j * np.pi * 120))

    def test_cubic_output_curve(self):
        channel = stand_in()
        for amplitude, cubic in ((2e-3, 0.25), (1e-3, 0.5)):
            peak = self.linear_peak(channel, amplitude)
            linear = np.linspace(-1.5, 1.5, 3001)
            curved = dataclasses.replace(channel, output_linear=linear, output_actual=linear + cubic * linear ** 3)
            assert distortion.thd(curved, amplitude) == pytest.approx(100 * cubic * peak ** 2 / 4, rel=0.05)

    def test_square_output_curve(self):
        channel = stand_in()
        linear = np.linspace(-1.5, 1.5, 3001)
        curved = dataclasses.replace(channel, output_linear=linear, output_actual=linear + 0.1 * linear ** 2)
        assert distortion.thd(curved, 1e-3) == pytest.approx(100 * 0.1 * self.linear_peak(channel, 1e-3) / 2, rel=0.02)

    def test_straight_output_curve(self):
        assert distortion.thd(stand_in(), 2e-3) < 1e-6

    def test_clipping(self):
        clipped = dataclasses.replace(stand_in(), output_linear=np.array([-0.2, 0.2]), output_actual=np.array([-0.2, 0.2]))
        assert distortion.thd(clipped, 2e-3) > 5

    @pytest.mark.parametrize("amplitude", [0.0, -1e-3, float("nan")])
    def test_bad_amplitude_fails(self, amplitude):
        with pytest.raises(ValueError, match="amplitude"):
            distortion.thd(stand_in(), amplitude)


def run(argv, capsys):
    try:
        code = command.main(argv)
    except SystemExit as exit:
        code = exit.code
    return code, capsys.readouterr()


class TestCommand:
    @pytest.mark.parametrize("text, value", [("300u", 300e-6), ("1.2m", 1.2e-3), ("0.0003", 300e-6), ("300e-6", 300e-6),
                                             ("2mV", 2e-3)])
    def test_amplitude_suffixes(self, text, value):
        assert command.amplitude(text) == pytest.approx(value)

    @pytest.mark.parametrize("argv", [
        ["--range", "mid", "--amp", "300u", "--beats", "10"],
        ["--range", "hi", "--amp=-300u", "--beats", "10"],
        ["--range", "hi", "--amp", "-300u", "--beats", "10"],
        ["--range", "hi", "--amp", "0", "--beats", "10"],
        ["--range", "hi", "--amp", "3x", "--beats", "10"],
        ["--range", "hi", "--amp", "abc", "--beats", "10"],
        ["--range", "hi", "--amp", "300u", "--beats", "0"],
        ["--range", "hi", "--amp", "300u", "--beats", "-5"],
        ["--range", "hi", "--amp", "300u", "--beats", "2.5"],
        ["--range", "hi", "--amp", "300u", "--beats", "10", "--seed", "-1"],
        ["--range", "hi", "--amp", "300u", "--beats", "10", "--corner", "../tt"],
        ["--range", "hi", "--amp", "300u", "--beats", "10", "--fresh", "--parameters", "tt.json"],
    ])
    def test_bad_input_fails(self, argv, capsys):
        code, output = run(argv, capsys)
        assert code != 0
        assert "error" in output.err
        assert output.out == ""

    def test_missing_parameter_file_fails(self, tmp_path, capsys):
        path = tmp_path / "absent.json"
        code, output = run(["--range", "hi", "--amp", "300u", "--beats", "10", "--parameters", str(path)], capsys)
        assert code == 1
        assert str(path) in output.err
        assert output.out == ""

    def test_parameter_error_fails(self, tmp_path, monkeypatch, capsys):
        path = tmp_path / "garbled.json"
        path.write_text("{")

        def garbled(path, range_name):
            raise ValueError(f"{path}: not JSON")

        monkeypatch.setattr(command, "build_channel", garbled)
        code, output = run(["--range", "hi", "--amp", "300u", "--beats", "10", "--parameters", str(path)], capsys)
        assert code == 1
        assert "not JSON" in output.err
        assert output.out == ""

    def test_failed_model_bench_fails(self, monkeypatch, capsys):
        monkeypatch.setattr(command.subprocess, "run", lambda *args, **kwargs: command.subprocess.CompletedProcess(args, 3))
        code, output = run(["--range", "hi", "--amp", "300u", "--beats", "10", "--corner", "nokit_tt", "--fresh"], capsys)
        assert code == 1
        assert "model bench failed at nokit_tt (exit 3)" in output.err
        assert output.out == ""

    def test_missing_signoff_fails(self, monkeypatch, capsys):
        def absent(*args, **kwargs):
            raise FileNotFoundError("signoff")

        monkeypatch.setattr(command.subprocess, "run", absent)
        code, output = run(["--range", "lo", "--amp", "1.2m", "--beats", "10", "--fresh"], capsys)
        assert code == 1
        assert "cannot run signoff" in output.err

    def test_table_and_span(self, tmp_path, monkeypatch, capsys):
        path = tmp_path / "tt.json"
        path.write_text("{}")
        monkeypatch.setattr(command, "build_channel", lambda path, range_name: ({"corner": "tt"}, stand_in(range_name)))
        code, output = run(["--range", "hi", "--amp", "300u", "--beats", "200", "--seed", "4", "--parameters", str(path)], capsys)
        assert code == 0
        lines = output.out.splitlines()
        assert "seed 4, 200 beats" in output.out
        assert f"{path} (corner tt)" in output.out
        assert "model" in lines[0] and any("not from transistors" in line for line in lines)
        assert "300 uV" in next(line for line in lines if "(--amp)" in line)
        assert float(next(line for line in lines if "(--amp)" in line).split()[2]) == 1.0
        summary = lines[-1]
        assert summary.startswith("dynamic range") and summary.endswith("dB")
