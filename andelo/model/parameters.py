"""The model's parameter file: one corner's measured figures and the netlist's counts, as JSON."""

import json
import math
from pathlib import Path

# unit small-signal figures, each per bias line: gm and output conductance (S), input capacitance (F),
# and the pole of the unit's mirrors (Hz)
LINES = ("gain", "filter", "amp_narrow", "amp_wide")
UNIT_FIGURES = ("gm", "go", "cin", "pole")

SCALARS = (
    # passives
    "cap_area", "cap_perimeter", "parasitic_scale", "cmp_input_capacitance",
    # gain_in
    "gain_in_inputs", "gain_in_loads", "gain_in_units", "gain_in_gates_narrow", "gain_in_capacitance",
    # biquad
    "filter_gm1", "filter_gm2", "filter_gm3", "filter_gm4", "filter_bp_units", "filter_lp_units",
    "filter_bp_gates_narrow", "filter_lp_gates_narrow", "filter_c1", "filter_c2",
    # stage A and servo A
    "stage_a_inputs", "stage_a_loads", "stage_a_slices", "stage_a_injection", "stage_a_units",
    "stage_a_gates_narrow", "stage_a_gates_wide", "stage_a_capacitance", "servo_a_capacitance",
    "servo_a_gm_hi", "servo_a_gm_lo",
    # stage B and servo B
    "stage_b_inputs", "stage_b_loads", "stage_b_injection", "stage_b_units", "stage_b_gates_wide",
    "stage_b_capacitance", "servo_b_capacitance", "servo_b_gm_hi", "servo_b_gm_lo",
    "servo_b_pole1_hi", "servo_b_pole2_hi", "servo_b_pole1_lo", "servo_b_pole2_lo",
    # comparator and threshold
    "dth", "cmp_trip", "cmp_release", "aout_rest_hi", "aout_rest_lo",
)
ARRAYS = ("wide_load_excursion", "wide_load_current", "noise_frequency", "noise_density_hi", "noise_density_lo",
          "aout_noise_hi", "aout_noise_lo")
KEYS = tuple(f"{figure}_{line}" for line in LINES for figure in UNIT_FIGURES) + SCALARS + ARRAYS


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable, incomplete or holds a value that is not a finite number."""


def check(parameters, source="parameters"):
    """Raise ParameterError unless `parameters` holds the corner and every key with finite values."""
    if not isinstance(parameters, dict):
        raise ParameterError(f"{source}: not a JSON object")
    if not isinstance(parameters.get("corner"), str) or not parameters["corner"]:
        raise ParameterError(f"{source}: no corner name")
    for key in KEYS:
        if key not in parameters:
            raise ParameterError(f"{source}: no value for {key}")
        item = parameters[key]
        values = item if key in ARRAYS else [item]
        if key in ARRAYS and (not isinstance(item, list) or len(item) < 2):
            raise ParameterError(f"{source}: {key} must be a list of two or more numbers")
        for number in values:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ParameterError(f"{source}: {key} holds {number!r}, not a finite number")
    for first, second in (("wide_load_excursion", "wide_load_current"), ("noise_frequency", "noise_density_hi"),
                          ("noise_frequency", "noise_density_lo"), ("noise_frequency", "aout_noise_hi"),
                          ("noise_frequency", "aout_noise_lo")):
        if len(parameters[first]) != len(parameters[second]):
            raise ParameterError(f"{source}: {first} and {second} differ in length")
    return parameters


def load(path):
    """The parameters of one corner, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        # NaN and Infinity are JSON extensions that Python would read as numbers
        parameters = json.loads(text, parse_constant=lambda name: float("nan"))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(parameters, str(path))


def save(path, parameters):
    """Write checked parameters as JSON."""
    check(parameters, str(path))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(parameters, indent=1, sort_keys=True, allow_nan=False) + "\n")
