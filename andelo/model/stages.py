"""The channel's stages as transfer functions, from measured gm, capacitance and unit counts.

Every unit is a transconductance whose mirrors lag as one pole, gm(s) = gm wp / (s + wp), and an
output conductance go. A node's admittance is the gm of the units whose INN sits on it (loads),
the go of every unit whose output sits on it, and its capacitance: cap_cmim plates, wiring and
the gates of the unit inputs on it.
"""

from dataclasses import dataclass, field

import control
import numpy as np

RANGES = ("hi", "lo")
TWO_PI = 2 * np.pi


def polynomial(*coefficients):
    return np.poly1d(coefficients)


S = polynomial(1.0, 0.0)


def transfer(numerator, denominator):
    """A TransferFunction from numpy polynomials, normalised to a monic denominator."""
    numerator, denominator = np.poly1d(numerator), np.poly1d(denominator)
    leading = denominator.coeffs[0]
    return control.TransferFunction(numerator.coeffs / leading, denominator.coeffs / leading)


def scalars(*values):
    """Plain floats: a numpy scalar on the left of a poly1d turns the product into a bare array."""
    return [float(value) for value in values]


@dataclass
class Unit:
    """One unit on its bias line: gm and go (S), input capacitance (F), mirror pole (Hz)."""
    gm: float
    go: float
    cin: float
    pole: float

    def __post_init__(self):
        self.gm, self.go, self.cin, self.pole = scalars(self.gm, self.go, self.cin, self.pole)

    @property
    def wp(self):
        return TWO_PI * self.pole

    @property
    def lag(self):
        """s + wp: gm(s) = gm wp / lag."""
        return S + self.wp


def gain_in(unit, inputs, loads, units, capacitance):
    """Input stage: `inputs` units into a node held by `loads` units wired as 1/gm, with `capacitance`.

    H = N gm(s) / (L gm(s) + n go + s C); midband N / L.
    """
    inputs, loads, units, capacitance = scalars(inputs, loads, units, capacitance)
    wp, lag = unit.wp, unit.lag
    numerator = polynomial(inputs * unit.gm * wp)
    denominator = loads * unit.gm * wp + (units * unit.go + capacitance * S) * lag
    return transfer(numerator, denominator)


def biquad(unit, gm1, gm2, gm3, gm4, c1, c2, bp_units=3, lp_units=1):
    """Gm-C biquad, BP output (C1). gm1 drives BP, gm3 damps it, gm4 integrates BP onto LP (C2), gm2 feeds LP back.

    gm1..gm4 are unit counts. With ideal units f0 = gm sqrt(n2 n4 / (C1 C2)) / 2 pi, Q = sqrt(n2 n4 C1 / C2) / n3,
    and the gain at f0 is K = n1 / n3.
    """
    gm1, gm2, gm3, gm4, c1, c2, bp_units, lp_units = scalars(gm1, gm2, gm3, gm4, c1, c2, bp_units, lp_units)
    g, wp, lag = unit.gm, unit.wp, unit.lag
    go_bp, go_lp = bp_units * unit.go, lp_units * unit.go
    lp_node = c2 * S + go_lp
    bp_node = (c1 * S + go_bp) * lag + gm3 * g * wp
    numerator = gm1 * g * wp * lag * lp_node
    denominator = bp_node * lp_node * lag + gm2 * gm4 * (g * wp) ** 2
    return transfer(numerator, denominator)


def biquad_f0(gm, c1, c2, gm2=1, gm4=1):
    """Centre frequency of the ideal biquad (Hz): gm sqrt(n2 n4 / (C1 C2)) / 2 pi."""
    return gm * np.sqrt(gm2 * gm4 / (c1 * c2)) / TWO_PI


def biquad_q(c1, c2, gm2=1, gm3=1, gm4=1):
    """Quality factor of the ideal biquad: sqrt(n2 n4 C1 / C2) / n3."""
    return np.sqrt(gm2 * gm4 * c1 / c2) / gm3


def servo_stage(unit, inputs, loads, units, capacitance, injection, injection_unit, servo_gm, servo_capacitance,
                servo_poles=()):
    """A gain stage whose output a DC servo integrates onto C_S and feeds back through `injection` units.

    Output node: (s C + n go + L gm(s)) v = N gm(s) v_in + I gm_i(s) v_S, and the servo
    s C_S v_S = -gm_S(s) v, so the stage high-passes near I gm_i gm_S / (2 pi L gm C_S) and has a
    midband gain of N / L. `servo_poles` (Hz) are the lag of the servo's mirrors, gm_S(s) = gm_S / prod(1 + s / wk).
    """
    inputs, loads, units, capacitance, injection, servo_gm, servo_capacitance = scalars(
        inputs, loads, units, capacitance, injection, servo_gm, servo_capacitance)
    g, wp, lag = unit.gm, unit.wp, unit.lag
    injected = injection * injection_unit.gm * injection_unit.wp * servo_gm
    servo_lag = polynomial(1.0)
    for pole in servo_poles:
        servo_lag = servo_lag * (S + TWO_PI * float(pole))
        injected = injected * TWO_PI * float(pole)
    # terms over lag * injection lag, the product of the two units' lags
    node = ((capacitance * S + units * unit.go) * lag + loads * g * wp) * injection_unit.lag
    numerator = inputs * g * wp * injection_unit.lag * servo_capacitance * S * servo_lag
    denominator = node * servo_capacitance * S * servo_lag + injected * lag
    return transfer(numerator, denominator)


def comparator(dth, trip, release, rest):
    """AOUT's excursions above its own rest at which DET goes high and low again.

    The comparator trips with its input `trip` above VTH = VREF + dth and releases `release` above
    it (negative), and AOUT rests `rest` above VREF (servo B's offset).
    """
    return dth + trip - rest, dth + release - rest


def unit_of(parameters, line):
    return Unit(*(parameters[f"{figure}_{line}"] for figure in ("gm", "go", "cin", "pole")))


def gain_in_of(parameters):
    unit = unit_of(parameters, "gain")
    gates = parameters["gain_in_gates_narrow"] * unit.cin
    return gain_in(unit, parameters["gain_in_inputs"], parameters["gain_in_loads"], parameters["gain_in_units"],
                   parameters["gain_in_capacitance"] + gates)


def biquad_of(parameters):
    unit = unit_of(parameters, "filter")
    c1 = parameters["filter_c1"] + parameters["filter_bp_gates_narrow"] * unit.cin
    c2 = parameters["filter_c2"] + parameters["filter_lp_gates_narrow"] * unit.cin
    return biquad(unit, parameters["filter_gm1"], parameters["filter_gm2"], parameters["filter_gm3"],
                  parameters["filter_gm4"], c1, c2, parameters["filter_bp_units"], parameters["filter_lp_units"])


def stage_a_of(parameters, range_name):
    """Stage A: the loads on the amplifier's line, and in the low range the slices as well."""
    unit, wide = unit_of(parameters, "amp_narrow"), unit_of(parameters, "amp_wide")
    loads = parameters["stage_a_loads"] + (parameters["stage_a_slices"] if range_name == "lo" else 0)
    capacitance = (parameters["stage_a_capacitance"] + parameters["stage_a_gates_narrow"] * unit.cin
                   + parameters["stage_a_gates_wide"] * wide.cin)
    return servo_stage(unit, parameters["stage_a_inputs"], loads, parameters["stage_a_units"], capacitance,
                       parameters["stage_a_injection"], unit, parameters[f"servo_a_gm_{range_name}"],
                       parameters["servo_a_capacitance"])


def stage_b_of(parameters, range_name):
    """Stage B: wide units, its capacitance with the comparator's input and the load outside."""
    unit = unit_of(parameters, "amp_wide")
    capacitance = (parameters["stage_b_capacitance"] + parameters["stage_b_gates_wide"] * unit.cin
                   + parameters["cmp_input_capacitance"])
    return servo_stage(unit, parameters["stage_b_inputs"], parameters["stage_b_loads"], parameters["stage_b_units"],
                       capacitance, parameters["stage_b_injection"], unit, parameters[f"servo_b_gm_{range_name}"],
                       parameters["servo_b_capacitance"],
                       (parameters[f"servo_b_pole1_{range_name}"], parameters[f"servo_b_pole2_{range_name}"]))


@dataclass
class Channel:
    range_name: str
    transfer: control.TransferFunction
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    trip: float
    release: float
    output_linear: np.ndarray
    output_actual: np.ndarray
    stages: dict = field(default_factory=dict)


def output_curve(parameters):
    """Stage B's static compression: AOUT's linear excursion against its actual one.

    The inputs' current balances the wide load's measured DC transfer and the other units' go; the
    linear excursion is that current over the small-signal admittance. Only the rising part of
    the load's transfer is kept, so the curve is monotonic.
    """
    excursion = np.asarray(parameters["wide_load_excursion"], float)
    current = np.asarray(parameters["wide_load_current"], float)
    others = (parameters["stage_b_units"] - parameters["stage_b_loads"]) * parameters["go_amp_wide"]
    total = parameters["stage_b_loads"] * current + others * excursion
    rest = int(np.argmin(np.abs(excursion)))
    slope = np.gradient(total, excursion)
    admittance = slope[rest]
    rising = slope > 1e-3 * admittance
    start, stop = rest, rest
    while start > 0 and rising[start - 1]:
        start -= 1
    while stop < rising.size - 1 and rising[stop + 1]:
        stop += 1
    total = total - np.interp(0.0, excursion, total)
    return total[start:stop + 1] / admittance, excursion[start:stop + 1]


def stage_transfers(parameters, range_name):
    return {"gain_in": gain_in_of(parameters), "biquad": biquad_of(parameters),
            "stage_a": stage_a_of(parameters, range_name), "stage_b": stage_b_of(parameters, range_name)}


def channel(parameters, range_name):
    """The channel of one range ('hi' or 'lo') at the parameters' corner."""
    if range_name not in RANGES:
        raise ValueError(f"range {range_name!r}: use 'hi' or 'lo'")
    parts = stage_transfers(parameters, range_name)
    whole = parts["gain_in"] * parts["biquad"] * parts["stage_a"] * parts["stage_b"]
    trip, release = comparator(parameters["dth"], parameters["cmp_trip"], parameters["cmp_release"],
                               parameters[f"aout_rest_{range_name}"])
    linear, actual = output_curve(parameters)
    return Channel(range_name, whole, np.asarray(parameters["noise_frequency"], float),
                   np.asarray(parameters[f"noise_density_{range_name}"], float), trip, release, linear, actual, parts)


def response(system, frequency):
    """Complex response of a TransferFunction at `frequency` (Hz)."""
    return np.asarray(system(1j * TWO_PI * np.asarray(frequency, float)), complex)
