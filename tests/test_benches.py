import numpy as np
import pytest

from andelo import beats, linear, mc, noise, post, spice, tbn
from andelo.measure import gaussian_noise, rising_edges, settling, spectral_moments, upcrossing_rate
from andelo.spice import StateError, check_chain_gain
from andelo.waveform import WaveformError

from test_files import CASES


class TestChainGain:
    @pytest.mark.parametrize("gain", [100.0, 222.2, 400.0])
    def test_channel_state_passes(self, gain):
        assert check_chain_gain(gain) == gain

    @pytest.mark.parametrize("gain", [8e-6, 99.0, 401.0, 55.0, -222.0])
    def test_other_states_are_refused(self, gain):
        with pytest.raises(StateError, match="not the channel's"):
            check_chain_gain(gain)

    def test_fallback_is_named(self):
        with pytest.raises(StateError, match="transient operating point"):
            check_chain_gain(8e-6, "Warning: Transient op started\nTransient op finished successfully\n")


def fake_run(log, files, folder):
    """A stand-in for spice.run that writes recorded results and returns a recorded log."""
    def run(name, deck, where):
        for file_name, text in files.items():
            (folder / file_name).write_text(text)
        return log
    return run


def quiet_power_up(rest, det_end=0.0):
    """A stand-in for mc.power_up: AOUT falls from 40 mV to `rest` above VREF, DET ends at `det_end`."""
    def power_up(folder, range_level=1, settle=mc.SETTLE):
        time = np.linspace(0, settle, 4001)
        aout = rest + 0.04 * np.exp(-time / 0.05)
        det = np.where(time > 0.9 * settle, det_end, 0.0)
        return ".nodeset v(aout)=1.5", (time, aout, det)
    return power_up


class TestDeadStateFailsTheBench:
    """The recorded ff_hot noise run (schematic): the operating point fell back to a dead state of chain gain 8e-6."""

    @pytest.fixture
    def dead(self, tmp_path, monkeypatch):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_DTH", "0.014")
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        log = (CASES / "dead_state_ngspice.txt").read_text()
        spectrum = (CASES / "dead_state_noise.txt").read_text()
        files = {"noise.txt": spectrum, "aout_noise.txt": spectrum}
        for module in (spice, noise, tbn, mc):
            monkeypatch.setattr(module, "run", fake_run(log, files, tmp_path), raising=False)
        for module in (spice, noise, tbn):
            monkeypatch.setattr(module, "settled_nodesets", lambda *args: ".nodeset v(aout)=1.5")
        monkeypatch.setattr(mc, "power_up", quiet_power_up(0.5e-3))
        return tmp_path

    @pytest.mark.parametrize("bench", [noise, tbn, mc])
    def test_refused_with_a_message(self, dead, bench, capsys):
        assert bench.main() == 1
        captured = capsys.readouterr()
        assert "not the channel's" in captured.err
        # mc stops at its operating point's fallback, before any gain is measured
        assert ("transient operating point" if bench is mc else "8.146e-06 V/V") in captured.err
        assert "vn_uvrms" not in captured.out and "pulses" not in captured.out and "thr_uv" not in captured.out


class TestRice:
    def flat(self, band, density=1e-3):
        frequency = np.linspace(0.01, band, 4001)
        return frequency, np.full_like(frequency, density)

    def test_moments_of_a_flat_band(self):
        m0, m2 = spectral_moments(*self.flat(1000.0))
        assert m0 == pytest.approx(1e-6 * 1000, rel=1e-3)
        assert m2 == pytest.approx(1e-6 * 1000 ** 3 / 3, rel=1e-3)

    def test_zero_level_rate_of_a_flat_band(self):
        # band-limited white noise crosses its mean upwards B / sqrt(3) times a second
        assert upcrossing_rate(*self.flat(1000.0), 0.0) == pytest.approx(1000 / np.sqrt(3), rel=1e-3)

    def test_rate_at_two_sigma(self):
        frequency, density = self.flat(300.0)
        sigma = 1e-3 * np.sqrt(300)
        assert upcrossing_rate(frequency, density, 2 * sigma) == pytest.approx(300 / np.sqrt(3) * np.exp(-2), rel=1e-3)
        assert upcrossing_rate(frequency, density, 2 * sigma) < upcrossing_rate(frequency, density, sigma)

    def test_against_counted_crossings(self):
        frequency = np.geomspace(0.1, 20e3, 400)
        density = np.where(frequency < 400, 100e-6, 1e-12)
        record = gaussian_noise(frequency, density, 10e3, 400000, 3)
        level = np.std(record)
        counted = rising_edges(np.arange(record.size) / 10e3, record, level).size / 40.0
        assert counted == pytest.approx(upcrossing_rate(frequency, density, level), rel=0.08)

    def test_garbled_spectrum(self):
        frequency, density = self.flat(100.0)
        density[5] = np.nan
        with pytest.raises(ValueError):
            upcrossing_rate(frequency, density, 0.0)
        with pytest.raises(ValueError):
            upcrossing_rate(frequency[::-1], density[::-1], 0.0)

    def test_false_crossings_skip_full_beats(self):
        frequency, density = self.flat(300.0)
        time = np.linspace(0, 1.0, 10001)
        aout = np.full_like(time, 1.5)
        rate = upcrossing_rate(frequency, density, 0.014)
        everywhere = tbn.false_crossings(time, aout, 1.5, 0.014, frequency, density, [], count_from=0.3)
        assert everywhere == pytest.approx(0.7 * rate, rel=1e-3)
        beside = tbn.false_crossings(time, aout, 1.5, 0.014, frequency, density, [0.4, 0.6], count_from=0.3)
        assert beside == pytest.approx(0.6 * rate, rel=2e-3)

    def test_false_crossings_grow_near_the_threshold(self):
        frequency, density = self.flat(300.0)
        time = np.linspace(0, 1.0, 10001)
        quiet = np.full_like(time, 1.5)
        quarter = quiet + 0.007 * np.exp(-((time - 0.8) / 0.01) ** 2)
        far = tbn.false_crossings(time, quiet, 1.5, 0.014, frequency, density, [])
        near = tbn.false_crossings(time, quarter, 1.5, 0.014, frequency, density, [])
        assert near > far


class TestBeatGain:
    band = np.geomspace(0.05, 20e3, 600)

    def test_flat_response(self):
        assert linear.beat_gain(self.band, np.full(self.band.size, 200.0 + 0j)) == pytest.approx(200.0, rel=0.01)

    def test_first_order_high_pass(self):
        # a ramp of 2.5 ms into a 1 ms high-pass peaks at tau / rise (1 - exp(-rise / tau))
        tau = 1e-3
        s = 2j * np.pi * self.band
        response = s * tau / (1 + s * tau)
        expected = tau / 2.5e-3 * (1 - np.exp(-2.5))
        assert linear.beat_gain(self.band, response) == pytest.approx(expected, rel=0.02)

    def test_inverting_response_has_no_positive_peak(self):
        assert linear.beat_gain(self.band, np.full(self.band.size, -1.0 + 0j)) < 0.05

    def test_midband(self):
        s = 2j * np.pi * self.band
        assert linear.midband(self.band, 200 * s / (s + 2 * np.pi * 10)) == pytest.approx(200 / np.sqrt(1 + (10 / 120) ** 2), rel=1e-3)

    def test_bad_sweep(self):
        with pytest.raises(ValueError):
            linear.beat_gain(self.band[::-1], np.ones(self.band.size, complex))
        with pytest.raises(ValueError):
            linear.beat_gain(self.band, np.zeros(self.band.size, complex))


class TestMcThreshold:
    def sweep(self, trip, high=0.03, low=-0.03, step=1e-4):
        levels = np.arange(high, low - step / 2, -step)
        det = np.where(levels < trip, 3.0, 0.0)
        return levels, det, np.full_like(levels, 3.0)

    @pytest.mark.parametrize("trip", [-1.23e-3, 2.5e-3, 0.0])
    def test_trip_level(self, trip):
        assert mc.trip_level(*self.sweep(trip)) == pytest.approx(trip, abs=1e-4)

    def test_upward_sweep_is_refused(self):
        levels, det, supply = self.sweep(0.0)
        with pytest.raises(WaveformError):
            mc.trip_level(levels[::-1], det[::-1], supply)

    def test_no_switch(self):
        levels, det, supply = self.sweep(-0.1)
        with pytest.raises(WaveformError, match="did not switch"):
            mc.trip_level(levels, det, supply)
        with pytest.raises(WaveformError, match="already high"):
            mc.trip_level(levels, np.full_like(det, 3.0), supply)

    def test_threshold(self):
        assert mc.threshold(0.014, 0.001, 90.0) == pytest.approx(0.013 / 90.0)
        assert mc.threshold(0.014, -0.002, 90.0) > mc.threshold(0.014, 0.002, 90.0)
        with pytest.raises(ValueError):
            mc.threshold(0.014, 0.015, 90.0)
        with pytest.raises(ValueError):
            mc.threshold(0.014, 0.001, -90.0)

    def det(self, edges):
        time = np.arange(0, mc.STOP, 1e-4)
        det = np.zeros_like(time)
        for edge in edges:
            det[(time >= edge) & (time < edge + 0.01)] = 3.0
        return time, det, np.full_like(time, 3.0)

    @pytest.mark.parametrize("edges, confirmed", [
        ([0.153], 1),
        ([0.153, 0.353], 0),
        ([], 0),
        ([0.353], 0),
        ([0.153, 0.19], 0),
    ])
    def test_confirm(self, edges, confirmed):
        assert mc.confirms(*self.det(edges)) == confirmed


class TestMcRelease:
    def sweep(self, release, low=-0.006, high=0.013, step=1e-4):
        levels = np.arange(low, high + step / 2, step)
        det = np.where(levels < release, 3.0, 0.0)
        return levels, det, np.full_like(levels, 3.0)

    @pytest.mark.parametrize("release", [7.3e-3, 4.1e-3, 0.0])
    def test_release_level(self, release):
        assert mc.release_level(*self.sweep(release)) == pytest.approx(release, abs=1e-4)

    def test_downward_sweep_is_refused(self):
        levels, det, supply = self.sweep(0.005)
        with pytest.raises(WaveformError, match="upwards"):
            mc.release_level(levels[::-1], det[::-1], supply)

    def test_no_release(self):
        levels, det, supply = self.sweep(0.05)
        with pytest.raises(WaveformError, match="did not release"):
            mc.release_level(levels, det, supply)
        with pytest.raises(WaveformError, match="already low"):
            mc.release_level(levels, np.zeros_like(det), supply)


class TestMcPowerUp:
    def test_largest_excursion_from_10_ms(self):
        time = np.linspace(0, 0.4, 4001)
        aout = -1.2 * (time < 0.005) + 0.03 * np.exp(-((time - 0.15) / 0.02) ** 2) + 0.002 * (time > 0.3)
        assert mc.largest_excursion(time, aout) == pytest.approx(0.03, rel=1e-3)
        assert mc.largest_excursion(time, aout, start=0.25) == pytest.approx(0.002, rel=1e-3)

    def test_excursion_of_a_short_run(self):
        time = np.linspace(0, 0.008, 81)
        with pytest.raises(WaveformError, match="before"):
            mc.largest_excursion(time, np.zeros_like(time))

    def test_stop_windows(self):
        assert mc.stop_windows([0.127]) == [pytest.approx((0.125, 0.135))]
        # unequal stops in either order give the same windows, merged where they meet
        assert mc.stop_windows([0.2, 0.127]) == mc.stop_windows([0.127, 0.2])
        assert mc.stop_windows([0.127, 0.133]) == [pytest.approx((0.125, 0.141))]
        # a stop just after the power-up's window (to 15 ms) starts at its end
        assert mc.stop_windows([0.016]) == [pytest.approx((0.015, 0.024))]

    def attempts(self, tmp_path, monkeypatch, stops):
        for name, value in (("HEADER", str(tmp_path / "header.spice")), ("NETLIST", str(tmp_path / "cells.spice")),
                            ("VDD", "3.0"), ("IBIAS", "2e-08")):
            monkeypatch.setenv(f"SIGNOFF_{name}", value)
        decks = []

        def run(name, deck, folder):
            decks.append(deck)
            if len(decks) <= len(stops):
                stop = stops[len(decks) - 1]
                text = (f"doAnalyses: TRAN:  Timestep too small; time = {stop}, timestep = 6.25e-16"
                        if stop is not None else "Error: unknown subckt: andelo")
                (folder / f"{name}.log").write_text(text)
                raise spice.SimulationError(f"{name}: ngspice failed: {text}")
            (folder / "settled.txt").write_text("".join(f".ic v(n{k}) = 1.5\n" for k in range(12)) + ".ic v(steps) = 0\n")
            time = np.linspace(0, mc.SETTLE, 401)
            np.savetxt(folder / "power_up.txt", np.column_stack([time, 0.01 * np.exp(-time / 0.05), time, 0 * time]))
            return ""
        monkeypatch.setattr(mc, "run", run)
        return decks

    def test_a_stop_runs_again_with_corners_there(self, tmp_path, monkeypatch, capsys):
        decks = self.attempts(tmp_path, monkeypatch, [0.127])
        nodesets, (time, aout, det) = mc.power_up(tmp_path)
        assert nodesets.count(".nodeset") == 12 and "steps" not in nodesets
        assert len(decks) == 2
        assert "+ 0.1255 0" not in decks[0] and "+ 0.1255 0" in decks[1] and "+ 0.1345 0" in decks[1]
        assert "+ 0.0149 0" in decks[0] and "+ 0.0151 0" not in decks[0]
        assert "uic" in decks[1] and "alter @vdd[pwl]" in decks[1] and "threshold.spice" in decks[1]
        err = capsys.readouterr().err
        # the run that counts is the second: none of the first one's ngspice messages is passed on
        assert "127 ms" in err and "Timestep" not in err and "rror" not in err
        assert aout[0] == pytest.approx(0.01)

    def test_every_attempt_stopping_fails(self, tmp_path, monkeypatch):
        decks = self.attempts(tmp_path, monkeypatch, [0.127, 0.2, 0.3])
        with pytest.raises(spice.SimulationError, match="Timestep too small"):
            mc.power_up(tmp_path)
        assert len(decks) == mc.ATTEMPTS
        assert "+ 0.1255 0" in decks[2] and "+ 0.1985 0" in decks[2]

    def test_a_stop_inside_a_window_is_not_retried(self, tmp_path, monkeypatch):
        decks = self.attempts(tmp_path, monkeypatch, [0.0074])
        with pytest.raises(spice.SimulationError, match="Timestep too small"):
            mc.power_up(tmp_path)
        assert len(decks) == 1

    def test_other_errors_are_not_retried(self, tmp_path, monkeypatch):
        decks = self.attempts(tmp_path, monkeypatch, [None])
        with pytest.raises(spice.SimulationError, match="unknown subckt"):
            mc.power_up(tmp_path)
        assert len(decks) == 1


class TestStartup:
    def wave(self, tau=0.04, kick=-0.2, stop=0.5):
        time = np.linspace(0, stop, 5001)
        return time, 0.001 + kick * np.exp(-time / tau)

    def test_exponential(self):
        # |kick| exp(-t / tau) = 2 mV at t = tau ln(100)
        time, value = self.wave()
        settle, level = settling(time, value, 2e-3, 0.05)
        assert settle == pytest.approx(0.04 * np.log(100), rel=1e-3)
        assert level == pytest.approx(0.001, abs=1e-5)

    @pytest.mark.parametrize("kick", [0.2, -0.2])
    def test_either_sign(self, kick):
        time, value = self.wave(kick=kick)
        assert settling(time, value, 2e-3, 0.05)[0] == pytest.approx(0.04 * np.log(100), rel=1e-3)

    def test_late_excursion_counts(self):
        time, value = self.wave()
        value = value + 0.005 * ((time > 0.3) & (time < 0.31))
        assert settling(time, value, 2e-3, 0.05)[0] == pytest.approx(0.31, abs=2e-4)

    def test_run_too_short(self):
        time, value = self.wave(tau=0.2)
        with pytest.raises(ValueError, match="settles"):
            settling(time, value, 2e-3, 0.05)

    def files(self, tmp_path, tau_high, tau_low):
        paths = []
        for name, tau in (("hi", tau_high), ("lo", tau_low)):
            time, value = self.wave(tau=tau)
            path = tmp_path / f"startup_{name}.txt"
            reference = np.full_like(time, 1.5)
            np.savetxt(path, np.column_stack([time, 1.5 + value, time, reference, time, reference + 0.01,
                                              time, reference - 0.02]))
            paths.append(str(path))
        return paths

    @pytest.mark.parametrize("taus, worst", [((0.03, 0.04), 0.04), ((0.04, 0.03), 0.04)])
    def test_post_prints_the_worse_range(self, tmp_path, capsys, taus, worst):
        arguments = ["startup", *self.files(tmp_path, *taus), "--band", "2e-3", "--quiet", "0.05", "--probe", "1e-3",
                     "--after", "0.01"]
        assert post.main(arguments) == 0
        out = capsys.readouterr().out
        assert float(out.split("settle_ms = ")[-1].split()[0]) == pytest.approx(1e3 * worst * np.log(100), rel=1e-3)
        assert float(out.split("sa_hi_mv = ")[1].split()[0]) == pytest.approx(10.0, rel=1e-3)
        assert float(out.split("sb_lo_mv = ")[1].split()[0]) == pytest.approx(-20.0, rel=1e-3)

    def test_post_missing_file(self, tmp_path, capsys):
        arguments = ["startup", str(tmp_path / "absent.txt"), str(tmp_path / "absent.txt"), "--band", "2e-3",
                     "--quiet", "0.05", "--probe", "1e-3", "--after", "0.01"]
        assert post.main(arguments) == 1

    @pytest.mark.parametrize("bumps, worst", [((0.006, 0.003), 6.0), ((0.003, 0.006), 6.0)])
    def test_post_prints_the_largest_excursion(self, tmp_path, capsys, bumps, worst):
        paths = self.files(tmp_path, 0.03, 0.03)
        for path, bump in zip(paths, bumps):
            data = np.loadtxt(path)
            time = data[:, 0]
            # a 20 mV rise before 10 ms does not count, the later bump does
            data[:, 1] += 0.02 * (time < 0.009) + bump * ((time > 0.3) & (time < 0.302))
            np.savetxt(path, data)
        arguments = ["startup", *paths, "--band", "2e-3", "--quiet", "0.05", "--probe", "1e-3", "--after", "0.01"]
        assert post.main(arguments) == 0
        out = capsys.readouterr().out
        # the wave approaches +1 mV from below, so each peak is the bump on top of about +1 mV
        assert float(out.split("aout_peak_hi_mv = ")[1].split()[0]) == pytest.approx(1e3 * bumps[0] + 1, abs=0.05)
        assert float(out.split("aout_peak_lo_mv = ")[1].split()[0]) == pytest.approx(1e3 * bumps[1] + 1, abs=0.05)
        assert float(out.split("aout_peak_mv = ")[1].split()[0]) == pytest.approx(worst + 1, abs=0.05)

    def test_post_run_shorter_than_the_window(self, tmp_path, capsys):
        paths = self.files(tmp_path, 0.03, 0.03)
        arguments = ["startup", *paths, "--band", "2e-3", "--quiet", "0.05", "--probe", "1e-3", "--after", "0.6"]
        assert post.main(arguments) == 1


class TestSettle:
    def runs(self, tmp_path, monkeypatch, failures):
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_VDD", "2.7")
        monkeypatch.setenv("SIGNOFF_IBIAS", "1.82e-08")
        decks = []

        def run(name, deck, folder):
            decks.append(deck)
            if len(decks) <= failures:
                raise spice.SimulationError("settle: ngspice failed: Timestep too small")
            (tmp_path / "settled.txt").write_text("".join(f".ic v(n{k}) = 1.5\n" for k in range(12)))
            return ""
        monkeypatch.setattr(spice, "run", run)
        return decks

    def test_stalled_power_up_runs_again(self, tmp_path, monkeypatch, capsys):
        decks = self.runs(tmp_path, monkeypatch, 1)
        assert spice.settled_nodesets(tmp_path, 1).count(".nodeset") == 12
        assert len(decks) == 2 and "0.0005 uic" in decks[0] and "0.0004 uic" in decks[1]
        assert "stalled" in capsys.readouterr().err

    def test_slow_supply_ramp_then_bias(self, tmp_path, monkeypatch):
        decks = self.runs(tmp_path, monkeypatch, 0)
        spice.settled_nodesets(tmp_path, 0)
        assert "alter @vdd[pwl] = [ 0 0 0.005 2.7 ]" in decks[0]
        assert "alter @vmid[pwl] = [ 0 0 0.005 1.35 ]" in decks[0]
        assert "alter @vrange[pwl] = [ 0 0 0.005 0 ]" in decks[0]
        assert "alter @ibias[pwl] = [ 0 0 0.005 0 0.0051 1.82e-08 ]" in decks[0]
        assert decks[0].index("alter @vdd") < decks[0].index("tran ")

    def test_two_stalls_fail(self, tmp_path, monkeypatch):
        self.runs(tmp_path, monkeypatch, 2)
        with pytest.raises(spice.SimulationError):
            spice.settled_nodesets(tmp_path, 1)


class TestMcConfirmStart:
    """A sample whose operating point or confirming run leaves the state its power-up reached is refused."""

    def recorded(self, tmp_path, monkeypatch, start_offset, det_level=1e-10, settled=-1e-3, det_end=0.0,
                 sweep_rest=-1e-3, sweep_note="", sweep_stops=0, confirm_stops=()):
        for name, value in (("DIR", str(tmp_path)), ("DTH", "0.014"), ("VDD", "3.0"), ("IBIAS", "2e-08"),
                            ("HEADER", str(tmp_path / "header.spice")), ("NETLIST", str(tmp_path / "cells.spice"))):
            monkeypatch.setenv(f"SIGNOFF_{name}", value)
        frequency = np.geomspace(0.1, 20e3, 107)
        s = 2j * np.pi * frequency
        response = 220 * s / (s + 2 * np.pi * 5) / (1 + s / (2 * np.pi * 2e3))
        levels = np.arange(0.005, -0.007, -1e-4)
        rising = np.arange(-0.007, 0.012, 1e-4)
        time = np.arange(0, mc.STOP, 1e-4)
        rest = -1e-3
        aout = 1.5 + rest + start_offset * np.exp(-time / 0.05)
        files = {
            "response.txt": "\n".join(f"{f} {z.real} {f} {z.imag}" for f, z in zip(frequency, response)),
            "sweep.txt": "\n".join(f"{x} {3.0 if x < rest else 0.0} {x} 3.0" for x in levels),
            "release.txt": "\n".join(f"{x} {3.0 if x < rest + 0.0065 else 0.0} {x} 3.0" for x in rising),
            "operating.txt": ".ic v(aout) = 1.499\n",
            "settled.txt": ".ic v(aout) = 1.4989\n.ic v(steps) = 0\n",
            "confirm.txt": "\n".join(f"{t} 0 {t} 3.0 {t} {a} {t} 1.5" for t, a in zip(time, aout)),
        }
        point = f"aout_rest = -0.001\nservo_b = -0.001\ndet_level = {det_level}\nchain_gain = 221.0\n"
        logs = {"mc_point": point, "mc_sweep": f"{sweep_note}sweep_rest = {sweep_rest}\n", "mc_confirm": ""}
        self.decks = []

        def run(name, deck, folder):
            self.decks.append(deck)
            if name.startswith("mc_sweep") and int(name[-1]) <= sweep_stops:
                raise spice.SimulationError(f"{name}: ngspice failed: doAnalyses: DC:  Timestep too small")
            confirms = [deck for deck in self.decks if "beats at 1.1 and 0.9 times" in deck]
            if name.startswith("mc_confirm") and len(confirms) <= len(confirm_stops):
                stop = confirm_stops[len(confirms) - 1]
                (folder / f"{name}.log").write_text(f"doAnalyses: TRAN:  Timestep too small; time = {stop}, "
                                                    "timestep = 6.25e-16: trouble with node \"vref\"\n")
                raise spice.SimulationError(f"{name}: ngspice failed: doAnalyses: TRAN:  Timestep too small")
            for file_name, text in files.items():
                (folder / file_name).write_text(text)
            return logs[name.rstrip("_123")]
        monkeypatch.setattr(mc, "run", run)
        monkeypatch.setattr(mc, "power_up", quiet_power_up(settled, det_end))

    def test_start_away_from_rest_is_refused(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, -0.275)
        assert mc.main() == 1
        assert "before the first beat" in capsys.readouterr().err

    def test_start_at_rest_gives_figures(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0)
        assert mc.main() == 0
        out = capsys.readouterr().out
        assert "confirm = 0" in out
        # the confirming run starts from the power-up's last state, not from the operating point
        confirm = self.decks[-1]
        # corners 20 us apart through the 1.1 times beat's trip and release, 3.5 and 5.3 ms after onset
        assert "+ 0.15352 0" in confirm and "+ 0.15532 0" in confirm and "+ 0.15652 0" not in confirm
        assert ".ic v(aout) = 1.4989" in confirm and "1.499\n" not in confirm and "v(steps) = 0" not in confirm
        assert float(out.split("thr_uv = ")[1].split()[0]) == pytest.approx(
            (0.014 + 1e-3 + 0.05e-3) / float(out.split("beat_gain = ")[1].split()[0]) * 1e6, rel=0.01)
        # trip 1 mV under MID and release 6.5 mV above the trip: 6.5 mV of hysteresis
        assert float(out.split("hysteresis_mv = ")[1].split()[0]) == pytest.approx(6.5, abs=0.15)
        assert float(out.split("trip_mv = ")[1].split()[0]) == pytest.approx(14.0, abs=0.15)
        assert float(out.split("release_mv = ")[1].split()[0]) == pytest.approx(7.5, abs=0.15)
        # the power-up's AOUT falls from 29 mV at 15 ms
        assert float(out.split("settle_peak_mv = ")[1].split()[0]) == pytest.approx(
            1e3 * (-1e-3 + 0.04 * np.exp(-0.3)), rel=0.01)

    def test_confirming_run_that_stops_runs_again_with_close_corners(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, confirm_stops=(0.155531,))
        assert mc.main() == 0
        confirms = [deck for deck in self.decks if "beats at 1.1 and 0.9 times" in deck]
        assert len(confirms) == 2
        # corners 5 us apart from 0.3 ms before the stop to 0.2 ms after it, only in the second run
        assert "+ 0.155231 0" in confirms[1] and "+ 0.155236 0" in confirms[1] and "+ 0.155731 0" in confirms[1]
        assert "+ 0.155736 0" not in confirms[1] and "+ 0.155226 0" not in confirms[1]
        assert "+ 0.155236 0" not in confirms[0]
        assert "every 5 us from 155.23 to 155.73 ms" in confirms[1]
        captured = capsys.readouterr()
        assert "ended at 155.531 ms (mc_confirm.log)" in captured.err and "confirm = 0" in captured.out

    def test_confirming_run_stopping_again_in_its_window_fails(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, confirm_stops=(0.155531, 0.1556))
        assert mc.main() == 1
        assert "Timestep too small" in capsys.readouterr().err

    def test_confirming_run_stopping_three_times_fails(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, confirm_stops=(0.155531, 0.36, 0.38))
        assert mc.main() == 1
        err = capsys.readouterr().err
        assert "ended at 360 ms (mc_confirm_2.log)" in err and "Timestep too small" in err

    def test_det_high_at_the_operating_point_is_refused(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, det_level=1.0)
        assert mc.main() == 1
        err = capsys.readouterr().err
        assert "DET is high at the operating point" in err and "left it low" in err

    def test_power_up_ending_with_det_high_is_refused(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, det_end=1.0)
        assert mc.main() == 1
        assert "power-up left DET high" in capsys.readouterr().err

    @pytest.mark.parametrize("settled", [-4e-3, 2e-3])
    def test_operating_point_away_from_the_power_up_is_refused(self, tmp_path, monkeypatch, capsys, settled):
        self.recorded(tmp_path, monkeypatch, 0.0, settled=settled)
        assert mc.main() == 1
        assert "end of the power-up" in capsys.readouterr().err

    def test_sweeps_from_another_state_are_refused(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, sweep_rest=0.0005)
        assert mc.main() == 1
        assert "the sweeps start with AOUT" in capsys.readouterr().err

    def test_sweep_fallback_is_refused(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, sweep_note="Note: Transient op started\n")
        assert mc.main() == 1
        assert "VTH sweeps fell back" in capsys.readouterr().err

    def test_sweeps_run_first_on_klu(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0)
        assert mc.main() == 0
        sweeps = [deck for deck in self.decks if "comparator trip and release" in deck]
        assert len(sweeps) == 1
        assert "reltol=1e-4" in sweeps[0] and "optran 1 0 0 0 0 0" in sweeps[0] and ".options klu" in sweeps[0]
        assert "gminsteps=0 srcsteps=0" in sweeps[0] and "channel.spice" not in sweeps[0]

    def test_sweeps_that_stop_on_klu_run_again_on_sparse(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, sweep_stops=1)
        assert mc.main() == 0
        sweeps = [deck for deck in self.decks if "comparator trip and release" in deck]
        assert len(sweeps) == 2
        assert ".options klu" in sweeps[0] and ".options klu" not in sweeps[1]
        assert "reltol=1e-4" in sweeps[1] and "optran 1 0 0 0 0 0" in sweeps[1]
        captured = capsys.readouterr()
        assert "mc_sweep_1.log), so they run again on Sparse" in captured.err
        assert "thr_uv = " in captured.out

    def test_sweeps_that_stop_twice_run_again_on_the_small_signal_deck(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, sweep_stops=2)
        assert mc.main() == 0
        sweeps = [deck for deck in self.decks if "comparator trip and release" in deck]
        assert len(sweeps) == 3
        assert "srcsteps=0" in sweeps[2] and "reltol=1e-4" not in sweeps[2] and "optran" not in sweeps[2]
        assert not any("channel.spice" in deck for deck in sweeps) and ".options klu" not in sweeps[2]
        assert all("itl2=500" in deck for deck in sweeps)
        captured = capsys.readouterr()
        assert "mc_sweep_2.log), so they run again on the small-signal deck" in captured.err
        assert "Timestep" not in captured.err and "rror" not in captured.err
        assert "thr_uv = " in captured.out

    def test_sweeps_stopping_on_every_deck_fail(self, tmp_path, monkeypatch, capsys):
        self.recorded(tmp_path, monkeypatch, 0.0, sweep_stops=3)
        assert mc.main() == 1
        captured = capsys.readouterr()
        assert "Timestep too small" in captured.err and "thr_uv" not in captured.out
