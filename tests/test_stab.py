import numpy as np
import pytest

from andelo.spice import SimulationError, StateError
from andelo.stab import broken, check_state, crossover, phase_margin, resting_drift, worst
from andelo.waveform import WaveformError

FREQUENCY = np.logspace(-2, 6, 1601)


def response(*poles, gain=1000.0, integrator=None):
    s = 2j * np.pi * FREQUENCY
    loop = np.full(FREQUENCY.shape, gain, dtype=complex)
    if integrator is not None:
        loop = 2 * np.pi * integrator / s
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


class TestPhaseMargin:
    def test_single_pole(self):
        # 1000 / (1 + s/p): crossover near 1000 p, margin 90 degrees plus atan(1/999)
        loop = response(10.0)
        margin = phase_margin(FREQUENCY, loop)
        assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.1)
        assert crossover(FREQUENCY, loop) == pytest.approx(10 * np.sqrt(1000**2 - 1), rel=0.01)

    def test_integrator_with_pole_at_crossover(self):
        # 2 pi fc / s over (1 + s / 2 pi fc): |T| = 1 at fc / 1.272, margin 51.8 degrees
        loop = response(5.0, integrator=5.0)
        unity = 5.0 * np.sqrt((np.sqrt(5) - 1) / 2)
        expected = 90 - np.degrees(np.arctan(unity / 5.0))
        assert phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.2)
        assert crossover(FREQUENCY, loop) == pytest.approx(unity, rel=0.01)

    def test_second_pole_lowers_margin(self):
        # poles at 10 Hz and 10 kHz, gain 1000: crossover near 7.86 kHz, margin 51.8 degrees
        loop = response(10.0, 1e4)
        assert phase_margin(FREQUENCY, loop) == pytest.approx(51.8, abs=0.3)

    def test_three_poles_unstable(self):
        loop = response(10.0, 100.0, 1000.0)
        assert phase_margin(FREQUENCY, loop) < 0

    def test_open_loop_is_refused(self):
        with pytest.raises(ValueError):
            phase_margin(FREQUENCY, response(10.0, gain=0.5))

    def test_no_crossover_is_refused(self):
        with pytest.raises(ValueError):
            phase_margin(FREQUENCY[:200], response(10.0)[:200])

    def test_garbled_input_is_refused(self):
        loop = response(10.0)
        loop[100] = np.nan
        with pytest.raises(ValueError):
            phase_margin(FREQUENCY, loop)
        with pytest.raises(ValueError):
            phase_margin(FREQUENCY[::-1], response(10.0))
        with pytest.raises(ValueError):
            phase_margin(FREQUENCY[:10], response(10.0))


class TestWorst:
    def test_smallest_in_both_orders(self):
        assert worst({"stage_a_hi": 75.0, "servo_b_lo": 62.0}) == ("servo_b_lo", 62.0)
        assert worst({"servo_b_lo": 62.0, "stage_a_hi": 75.0}) == ("servo_b_lo", 62.0)

    def test_nothing_measured(self):
        with pytest.raises(ValueError):
            worst({})


NETLIST = """.subckt amp IN OUT VREF VDD VSS
XAL1 VREF OA OA VB VDD VSS ota_narrow
XAL2 VREF OA OA VBX VDD VSS ota_narrow
XAI SA VREF OA VB VDD VSS ota_narrow
.ends amp
"""


class TestBroken:
    def test_moves_the_pin_and_adds_the_source(self):
        text = broken(NETLIST, ["XAL1", "XAL2"], 2, "OA")
        assert "XAL1 VREF OA_LOOP OA VB VDD VSS ota_narrow" in text
        assert "XAL2 VREF OA_LOOP OA VBX VDD VSS ota_narrow" in text
        assert "XAI SA VREF OA VB VDD VSS ota_narrow" in text
        lines = text.splitlines()
        assert lines.index("VLOOP OA_LOOP OA dc 0 ac 1") == lines.index(".ends amp") - 1

    def test_wrong_pin_is_refused(self):
        with pytest.raises(ValueError):
            broken(NETLIST, ["XAI"], 2, "SA")

    def test_missing_instance_is_refused(self):
        with pytest.raises(ValueError):
            broken(NETLIST, ["XAL1", "XAL9"], 2, "OA")


class TestServoHeldLoad:
    def test_load_loop_under_a_servo(self):
        # gain 1000, a pole at 10 Hz and a 100 Hz high-pass from the servo: |T| = 0.1 at 0.01 Hz,
        # crossover near 10 kHz with 90 + 0.06 - 0.57 degrees of margin
        s = 2j * np.pi * FREQUENCY
        loop = response(10.0) * (s / (2 * np.pi * 100.0)) / (1 + s / (2 * np.pi * 100.0))
        assert abs(loop[0]) < 1
        assert phase_margin(FREQUENCY, loop) == pytest.approx(90.6, abs=0.2)

    def test_inverted_loop_has_no_margin(self):
        assert phase_margin(FREQUENCY, -response(10.0)) == pytest.approx(-89.94, abs=0.1)


class TestState:
    def test_channel_state_passes(self):
        assert check_state("aout_rest = -0.0012\n") == pytest.approx(-0.0012)

    @pytest.mark.parametrize("rest", ["0.0712", "-0.0712"])
    def test_far_from_vref_is_refused(self, rest):
        with pytest.raises(StateError, match="from VREF"):
            check_state(f"aout_rest = {rest}\n")

    def test_fallback_is_refused(self):
        with pytest.raises(StateError, match="transient operating point"):
            check_state("Note: Transient op started\naout_rest = 0.0001\n")

    def test_missing_rest_is_refused(self):
        with pytest.raises(SimulationError):
            check_state("chain_gain = 200\n")


class TestRest:
    def test_drift_over_the_last_50_ms(self):
        # 10 mV exp(-t / 0.1): moves 10 (exp(-5.5) - exp(-6)) mV from 0.55 to 0.6 s
        time = np.linspace(0, 0.6, 6001)
        aout = 0.01 * np.exp(-time / 0.1)
        assert resting_drift(time, aout) == pytest.approx(0.01 * (np.exp(-5.5) - np.exp(-6.0)), rel=1e-2)
        assert resting_drift(time, -aout) == pytest.approx(resting_drift(time, aout))

    def test_a_late_step_counts(self):
        time = np.linspace(0, 0.6, 6001)
        aout = np.where(time > 0.58, 2e-3, 0.0)
        assert resting_drift(time, aout) == pytest.approx(2e-3)
        assert resting_drift(time, aout, span=0.01) == 0

    def test_short_run_is_refused(self):
        time = np.linspace(0, 0.03, 31)
        with pytest.raises(WaveformError):
            resting_drift(time, np.zeros_like(time))
