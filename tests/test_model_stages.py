import json
from pathlib import Path

import numpy as np
import pytest

from andelo.model import parameters, stages
from andelo.model.bench import corners, crossing, servo_fit
from andelo.model.netlist import Netlist, NetlistError, value
from andelo.model.parameters import ParameterError
from andelo.waveform import WaveformError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# a unit whose mirrors are far faster than anything here, with no output conductance
IDEAL = stages.Unit(gm=57e-9, go=0.0, cin=0.0, pole=1e7)


def slow_pair(system):
    """Centre frequency (Hz) and Q of the two slowest poles, real or complex."""
    first, second = sorted(system.poles(), key=abs)[:2]
    return np.sqrt((first * second).real) / (2 * np.pi), np.sqrt((first * second).real) / -(first + second).real


def magnitude(system, frequency):
    return float(np.abs(stages.response(system, [frequency])[0]))


def ideal_parameters():
    """A complete parameter set of ideal units: gains are unit ratios, corners far from 120 Hz."""
    found = {"corner": "tt", "dth": 0.014}
    for line in parameters.LINES:
        found.update({f"gm_{line}": 100e-9, f"go_{line}": 0.0, f"cin_{line}": 0.0, f"pole_{line}": 1e9})
    found["gm_filter"] = 57e-9
    cu = 57e-9 / (2 * np.pi * 120 * np.sqrt(30))
    found.update({
        "cap_area": 1.5e-3, "cap_perimeter": 0.0, "parasitic_scale": 1.0, "cmp_input_capacitance": 0.0,
        "gain_in_inputs": 5, "gain_in_loads": 1, "gain_in_units": 6, "gain_in_gates_narrow": 1,
        "gain_in_capacitance": 1e-13,
        "filter_gm1": 1, "filter_gm2": 1, "filter_gm3": 1, "filter_gm4": 1, "filter_bp_units": 3,
        "filter_lp_units": 1, "filter_bp_gates_narrow": 7, "filter_lp_gates_narrow": 1,
        "filter_c1": 5 * cu, "filter_c2": 6 * cu,
        "stage_a_inputs": 5, "stage_a_loads": 1, "stage_a_slices": 3, "stage_a_injection": 1, "stage_a_units": 10,
        "stage_a_gates_narrow": 4, "stage_a_gates_wide": 8, "stage_a_capacitance": 1e-13,
        "servo_a_capacitance": 7.5e-12, "servo_a_gm_hi": 1e-12, "servo_a_gm_lo": 4e-12,
        "stage_b_inputs": 8, "stage_b_loads": 1, "stage_b_injection": 1, "stage_b_units": 10,
        "stage_b_gates_wide": 1, "stage_b_capacitance": 1e-13, "servo_b_capacitance": 7.5e-12,
        "servo_b_gm_hi": 1e-12, "servo_b_gm_lo": 1e-12, "servo_b_pole1_hi": 10.0, "servo_b_pole2_hi": 100.0,
        "servo_b_pole1_lo": 10.0, "servo_b_pole2_lo": 100.0,
        "cmp_trip": 0.5e-3, "cmp_release": -6e-3, "aout_rest_hi": 1e-3, "aout_rest_lo": -1e-3,
    })
    excursion = np.linspace(-1, 1, 201)
    found["wide_load_excursion"] = excursion.tolist()
    found["wide_load_current"] = (15e-9 * np.tanh(excursion * 100e-9 / 15e-9)).tolist()
    found["noise_frequency"] = [1.0, 10.0, 100.0, 1000.0]
    for key in ("noise_density_hi", "noise_density_lo", "aout_noise_hi", "aout_noise_lo"):
        found[key] = [1e-6, 1e-6, 1e-6, 1e-6]
    return found


class TestBiquad:
    def test_centre_frequency_and_q_from_gm_and_c(self):
        # f0 = gm / (Cu sqrt 30) / 2 pi, Q = sqrt(5/6), with C1 = 5 Cu and C2 = 6 Cu
        cu = 14e-12
        system = stages.biquad(IDEAL, 1, 1, 1, 1, 5 * cu, 6 * cu, bp_units=3, lp_units=1)
        f0 = 57e-9 / (cu * np.sqrt(30)) / (2 * np.pi)
        assert stages.biquad_f0(57e-9, 5 * cu, 6 * cu) == pytest.approx(f0, rel=1e-12)
        assert stages.biquad_q(5 * cu, 6 * cu) == pytest.approx(np.sqrt(5 / 6), rel=1e-12)
        centre, q = slow_pair(system)
        assert centre == pytest.approx(f0, rel=1e-4)
        assert q == pytest.approx(np.sqrt(5 / 6), rel=1e-4)
        assert all(pole.real < 0 for pole in system.poles())

    def test_gain_at_centre_is_k_in_phase(self):
        # K = gm1 / gm3: twice the input units give twice the peak, which stays in phase
        cu = 14e-12
        f0 = stages.biquad_f0(57e-9, 5 * cu, 6 * cu)
        for gm1 in (1, 2):
            system = stages.biquad(IDEAL, gm1, 1, 1, 1, 5 * cu, 6 * cu)
            value = stages.response(system, [f0])[0]
            assert abs(value) == pytest.approx(gm1, rel=1e-4)
            assert abs(np.angle(value)) < 1e-3

    def test_double_damping_halves_q(self):
        cu = 14e-12
        single = stages.biquad(IDEAL, 1, 1, 1, 1, 5 * cu, 6 * cu)
        double = stages.biquad(IDEAL, 1, 1, 2, 1, 5 * cu, 6 * cu)
        assert slow_pair(double)[1] == pytest.approx(slow_pair(single)[1] / 2, rel=1e-4)
        assert slow_pair(double)[0] == pytest.approx(slow_pair(single)[0], rel=1e-4)


class TestStages:
    def test_gain_in_midband_is_the_count_ratio(self):
        system = stages.gain_in(IDEAL, 5, 1, 6, 15e-12)
        assert magnitude(system, 1.0) == pytest.approx(5.0, rel=1e-4)
        # band limit gm / 2 pi C, 3 dB down
        assert magnitude(system, 57e-9 / (2 * np.pi * 15e-12)) == pytest.approx(5 / np.sqrt(2), rel=1e-3)

    @pytest.mark.parametrize("loads, gain", [(1, 5.0), (4, 1.25)])
    def test_servo_stage_midband_from_counts(self, loads, gain):
        system = stages.servo_stage(IDEAL, 5, loads, 7, 1e-13, 1, IDEAL, 1e-12 * loads, 7.5e-12)
        assert magnitude(system, 120.0) == pytest.approx(gain, rel=1e-3)
        # the servo's high-pass: I gm_S / (2 pi L C_S), 3 dB down there
        corner = 1e-12 * loads / (2 * np.pi * loads * 7.5e-12)
        assert magnitude(system, corner) == pytest.approx(gain / np.sqrt(2), rel=1e-3)
        assert magnitude(system, corner / 100) < 0.02 * gain

    def test_output_conductance_lowers_gain(self):
        leaky = stages.Unit(gm=100e-9, go=1e-9, cin=0.0, pole=1e9)
        system = stages.gain_in(leaky, 5, 1, 6, 1e-13)
        assert magnitude(system, 1.0) == pytest.approx(5 * 100 / (100 + 6), rel=1e-4)

    def test_comparator_levels_from_rest(self):
        trip, release = stages.comparator(0.014, 0.5e-3, -6e-3, 1e-3)
        assert trip == pytest.approx(0.0135) and release == pytest.approx(0.007)
        assert trip > release


class TestChannel:
    @pytest.mark.parametrize("range_name, gain", [("hi", 200.0), ("lo", 50.0)])
    def test_midband_of_the_chain(self, range_name, gain):
        channel = stages.channel(ideal_parameters(), range_name)
        assert magnitude(channel.transfer, 120.0) == pytest.approx(gain, rel=0.02)
        assert channel.trip > channel.release
        assert channel.noise_frequency.size == channel.noise_density.size

    def test_unknown_range(self):
        with pytest.raises(ValueError):
            stages.channel(ideal_parameters(), "mid")

    def test_output_curve_is_monotonic_and_compresses(self):
        channel = stages.channel(ideal_parameters(), "hi")
        assert np.all(np.diff(channel.output_linear) > 0) and np.all(np.diff(channel.output_actual) > 0)
        # tanh load: at 0.1 V linear nearly equal; the load saturates at 0.15 V of linear excursion
        assert np.interp(0.01, channel.output_linear, channel.output_actual) == pytest.approx(0.01, rel=1e-2)
        assert channel.output_linear.max() < 0.151


class TestParameterFile:
    def test_round_trip(self, tmp_path):
        parameters.save(tmp_path / "tt.json", ideal_parameters())
        assert parameters.load(tmp_path / "tt.json")["filter_gm1"] == 1

    def test_missing_file(self, tmp_path):
        with pytest.raises(ParameterError):
            parameters.load(tmp_path / "none.json")

    def test_bad_json(self, tmp_path):
        (tmp_path / "bad.json").write_text('{"corner": "tt", ')
        with pytest.raises(ParameterError):
            parameters.load(tmp_path / "bad.json")

    def test_missing_key(self, tmp_path):
        found = ideal_parameters()
        del found["servo_b_gm_hi"]
        (tmp_path / "short.json").write_text(json.dumps(found))
        with pytest.raises(ParameterError, match="servo_b_gm_hi"):
            parameters.load(tmp_path / "short.json")

    @pytest.mark.parametrize("text", ["NaN", "Infinity", '"1e-9"'])
    def test_not_a_finite_number(self, tmp_path, text):
        found = json.dumps(ideal_parameters()).replace('"gm_gain": 1e-07', f'"gm_gain": {text}')
        assert text in found
        (tmp_path / "nan.json").write_text(found)
        with pytest.raises(ParameterError, match="gm_gain"):
            parameters.load(tmp_path / "nan.json")

    def test_nan_in_a_list(self, tmp_path):
        found = ideal_parameters()
        found["noise_density_hi"][1] = float("nan")
        with pytest.raises(ParameterError):
            parameters.save(tmp_path / "nan.json", found)

    def test_is_a_value_error(self):
        assert issubclass(ParameterError, ValueError)


class TestNetlist:
    def test_counts_by_pin_and_line(self):
        netlist = Netlist([CASES / "model_netlist.spice"])
        assert netlist.count("stage", "ota_narrow", INP="IN", INN="VREF", OUT="OUT") == 3
        assert netlist.count("stage", "ota_narrow", INN="OUT", OUT="OUT") == 2
        assert netlist.count("stage", "ota_narrow", INN="OUT", OUT="OUT", VB="VB") == 1
        assert netlist.count("stage", "ota_narrow", OUT="OUT") == 5

    def test_units_and_capacitors_down_the_hierarchy(self):
        netlist = Netlist([CASES / "model_netlist.spice"])
        found = netlist.units("top", "MID")
        assert found[("ota_narrow", "OUT")] == 5 and found[("ota_narrow", "INN")] == 2
        assert found[("ota_wide", "INP")] == 1
        caps = netlist.capacitors("top", "MID")
        assert caps["plates"] == 2
        assert caps["area"] == pytest.approx(300e-12)
        assert caps["perimeter"] == pytest.approx(100e-6)
        assert caps["parasitic"] == pytest.approx(20e-15) and caps["plain"] == pytest.approx(5e-15)
        assert netlist.capacitors("", "OUT")["plain"] == pytest.approx(0.5e-12)

    def test_first_definition_wins(self, tmp_path):
        (tmp_path / "other.spice").write_text(".subckt stage IN OUT VREF VB VDD VSS\n.ends stage\n")
        netlist = Netlist([tmp_path / "other.spice", CASES / "model_netlist.spice"])
        assert netlist.count("stage", "ota_narrow") == 0

    def test_missing_file_and_subcircuit(self, tmp_path):
        with pytest.raises(NetlistError):
            Netlist([tmp_path / "none.spice"])
        with pytest.raises(NetlistError):
            Netlist([CASES / "model_netlist.spice"]).count("nocell", "ota_narrow")

    def test_values(self):
        assert value("66.5u") == pytest.approx(66.5e-6)
        assert value("1meg") == pytest.approx(1e6)
        assert value("20f") == pytest.approx(20e-15)
        with pytest.raises(NetlistError):
            value("w")


class TestMeasurements:
    def test_corners_of_a_bandpass(self):
        # second-order bandpass: corners f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)
        f0, q = 120.0, 0.9
        frequency = np.geomspace(1, 1e4, 20000)
        x = frequency / f0
        magnitude_ = 1 / np.sqrt(1 + q ** 2 * (x - 1 / x) ** 2)
        low, high = corners(frequency, magnitude_)
        root = np.sqrt(1 + 1 / (4 * q ** 2))
        assert low == pytest.approx(f0 * (root - 1 / (2 * q)), rel=1e-4)
        assert high == pytest.approx(f0 * (root + 1 / (2 * q)), rel=1e-4)

    def test_corners_need_both_sides(self):
        frequency = np.geomspace(1, 100, 100)
        with pytest.raises(ValueError):
            corners(frequency, 1 / np.sqrt(1 + (frequency / 1e4) ** 2))

    def test_crossing_both_ways(self):
        sweep = np.linspace(-10e-3, 5e-3, 301)
        rising = (sweep > 0.2e-3).astype(float)
        assert crossing(sweep, rising, True) == pytest.approx(0.2e-3, abs=0.05e-3)
        falling = sweep[::-1]
        assert crossing(falling, (falling > -6e-3).astype(float), False) == pytest.approx(-6e-3, abs=0.05e-3)
        with pytest.raises(WaveformError):
            crossing(sweep, np.zeros(sweep.size), True)
        with pytest.raises(WaveformError):
            crossing(sweep, rising, False)

    @pytest.mark.parametrize("poles", [(12.0, 120.0), (120.0, 12.0)])
    def test_servo_fit_recovers_gm_and_poles(self, poles):
        frequency = np.geomspace(0.1, 1e3, 81)
        admittance = 280e-12 / ((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))
        (gm, *found), error = servo_fit(frequency, admittance, 2)
        assert gm == pytest.approx(280e-12, rel=1e-4)
        assert sorted(found) == pytest.approx(sorted(poles), rel=1e-3)
        assert error < 1e-4


class TestPlantedGainInFault:
    """The planted gain_in fault moves the model's unit count, and so its gain, with the chain's."""

    def test_patch_leaves_four_input_units(self, tmp_path):
        import shutil
        import subprocess
        from andelo.model.netlist import Netlist
        root = Path(__file__).resolve().parent.parent
        (tmp_path / "cells").mkdir()
        shutil.copy(root / "cells" / "gain_in.spice", tmp_path / "cells")
        before = Netlist([tmp_path / "cells" / "gain_in.spice"]).count("gain_in", "ota_narrow", INP="INP", INN="INN",
                                                                        OUT="OUT")
        subprocess.run(["git", "apply", str(root / "tests" / "faults" / "gain_in_unit_short.patch")], cwd=tmp_path,
                       check=True)
        after = Netlist([tmp_path / "cells" / "gain_in.spice"]).count("gain_in", "ota_narrow", INP="INP", INN="INN",
                                                                       OUT="OUT")
        assert (before, after) == (5, 4)
