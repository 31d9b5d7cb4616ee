"""model: the model's parameters from block simulations at the corner, and its gain against the chain's.

Units, the wide load's DC transfer and the comparator are simulated as blocks on the real bias
tree. The servos have no pins of their own, so their transconductance comes from the chain's .ac
at its operating point: the current into the servo capacitor per volt at the stage output.

ngspice CPU at tt, one thread (signoff sim model --corner tt): unit deck 7 s, load sweep 4 s,
comparator sweeps 4 s, power-up 43 s, high range .ac and .noise 12 s, low range operating point
30 s, low range .ac and .noise 10 s; 110 s in all.
"""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..measure import band_rms
from ..spice import (BENCHES, CELLS, CHAIN_UNSHUNTED, ROOT, SMALL_SIGNAL, SimulationError, StateError, check_chain_gain,
                     corner_deck, node_voltages, printed, run, settled_nodesets, setting)
from ..waveform import WaveformError, read_wrdata
from . import stages
from .netlist import Netlist, NetlistError
from .parameters import ParameterError, save

# bias line, its reference output of the bias tree, and the sizing measured on it
UNIT_LINES = {"gain": ("IGAIN", "ota_narrow"), "filter": ("IBPF", "ota_narrow"),
              "amp_narrow": ("IAMP", "ota_narrow"), "amp_wide": ("IAMP", "ota_wide")}

# gm is read where the unit's mirrors lag by well under a degree, and their pole from the lag at
# a frequency under it
LOW, HIGH = 1.0, 1e3
CAP_PROBE = 1e3
CAP_TEST = ((70e-6, 70e-6), (10e-6, 10e-6))

# wide load's DC transfer: its output swept from VREF, in the load orientation (INN on OUT)
LOAD_SWEEP = (-1.0, 1.0, 5e-3)

# comparator input against VTH: up from under the release, then down from over the trip
CMP_SWEEP = (-15e-3, 5e-3, 0.05e-3)

# .ac and .noise of the chain, wide enough for the servos' corners and the band limits
SWEEP = "dec 20 0.1 10k"
NOISE_BAND = (70.0, 200.0)
RANGES = {"hi": 1, "lo": 0}


def unit_deck():
    """One unit of each line on the real bias tree, each with its own source, and the passives."""
    lines = ["* model: units on their bias lines, cap_cmim and cparasitic",
             "VDD VDD 0 {vdd}", "VREF REF 0 {vdd/2}", "IB IBIAS 0 {ibias}",
             "XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD 0 bias", "",
             "* each block's VB diode, two tail devices"]
    for line in ("IGAIN", "IBPF", "IAMP", "ICMP"):
        lines += [f"XD{line}A {line} {line} VDD VDD sg13_hv_pmos w=2u l=10u",
                  f"XD{line}B {line} {line} VDD VDD sg13_hv_pmos w=2u l=10u"]
    lines += ["XDSA ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u", "XDSB ISRVB ISRVB VDD VDD sg13_hv_pmos w=4u l=20u", ""]
    for name, (line, sizing) in UNIT_LINES.items():
        lines += [f"* {name}: gm with the output held at VREF, then the output conductance",
                  f"VD_{name} D_{name} REF dc 0 ac 1",
                  f"XU_{name} D_{name} REF O_{name} {line} VDD 0 {sizing}",
                  f"VO_{name} O_{name} REF 0",
                  f"VG_{name} G_{name} REF dc 0 ac 1",
                  f"XG_{name} REF REF G_{name} {line} VDD 0 {sizing}", ""]
    lines += ["* passives at the corner"]
    for index, (width, length) in enumerate(CAP_TEST):
        lines += [f"VC{index} C{index} 0 dc 0 ac 1", f"XC{index} C{index} 0 cap_cmim w={width:g} l={length:g}"]
    lines += ["VCP CP 0 dc 0 ac 1", "XCP CP 0 cparasitic c=1p", ""]
    vectors = []
    for name in UNIT_LINES:
        vectors += [f"real(i(vo_{name}))", f"imag(i(vo_{name}))", f"real(i(vg_{name}))", f"imag(i(vd_{name}))"]
    passives = [f"imag(i(vc{index}))" for index in range(len(CAP_TEST))] + ["imag(i(vcp))"]
    lines += [".options reltol=1e-5 abstol=1e-16", ".control", "set num_threads=1", "op",
              f"ac dec 3 {LOW:g} {HIGH:g}",
              f"wrdata units.txt {' '.join(vectors)}",
              f"wrdata passives.txt {' '.join(passives)}", ".endc"]
    return "\n".join(lines)


def load_deck():
    """The wide unit as stage B's load (INN on its output) on the amplifier's line, output swept from VREF."""
    start, stop, step = LOAD_SWEEP
    return f"""* model: DC transfer of the wide unit as stage B's load
VDD VDD 0 {{vdd}}
VREF REF 0 {{vdd/2}}
IB IBIAS 0 {{ibias}}
XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD 0 bias
XDGA IGAIN IGAIN VDD VDD sg13_hv_pmos w=2u l=10u
XDFA IBPF IBPF VDD VDD sg13_hv_pmos w=2u l=10u
XDCA ICMP ICMP VDD VDD sg13_hv_pmos w=2u l=10u
XDAA IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XDAB IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XDSA ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XDSB ISRVB ISRVB VDD VDD sg13_hv_pmos w=4u l=20u
VL LW REF dc 0
XL REF LW LW IAMP VDD 0 ota_wide
.options reltol=1e-4 abstol=1e-15
.control
set num_threads=1
dc VL {start:g} {stop:g} {step:g}
wrdata load.txt i(vl)
.endc"""


def unit_figures(folder):
    """gm, go, input capacitance and mirror pole of each line's unit; the wide load's DC transfer; passives."""
    names = list(UNIT_LINES)
    frequency, columns = read_wrdata(folder / "units.txt", 4 * len(names))
    low = int(np.argmin(abs(frequency - LOW)))
    high = int(np.argmin(abs(frequency - HIGH)))
    figures = {}
    for index, name in enumerate(names):
        gm_real, gm_imag, go_real, input_imag = columns[4 * index:4 * index + 4]
        gm = gm_real[low]
        lag = -gm_imag[high] / gm_real[high]
        if gm <= 0 or lag <= 0:
            raise WaveformError(f"the {name} unit gives gm {gm:.3g} S and a lag of {lag:.3g} at {HIGH:g} Hz")
        figures[f"gm_{name}"] = float(gm)
        figures[f"go_{name}"] = float(-go_real[low])
        figures[f"cin_{name}"] = float(-input_imag[high] / (2 * np.pi * frequency[high]))
        figures[f"pole_{name}"] = float(frequency[high] / lag)

    frequency, columns = read_wrdata(folder / "passives.txt", len(CAP_TEST) + 1)
    probe = int(np.argmin(abs(frequency - CAP_PROBE)))
    measured = [-column[probe] / (2 * np.pi * frequency[probe]) for column in columns]
    (area_big, perimeter_big), (area_small, perimeter_small) = [(w * l, 2 * (w + l)) for w, l in CAP_TEST]
    # C = area density * area + edge density * perimeter, from two plates
    matrix = np.array([[area_big, perimeter_big], [area_small, perimeter_small]])
    density, edge = np.linalg.solve(matrix, measured[:2])
    figures["cap_area"], figures["cap_perimeter"] = float(density), float(edge)
    figures["parasitic_scale"] = float(measured[2] / 1e-12)
    return figures


def load_figures(folder):
    """The wide load's current out of AOUT against AOUT's excursion from VREF."""
    excursion, (current,) = read_wrdata(folder / "load.txt", 1)
    # i(VL) is the current the load sources into its output, so it sinks as the output rises
    return {"wide_load_excursion": excursion.tolist(), "wide_load_current": (-current).tolist()}


def comparator_deck():
    start, stop, step = CMP_SWEEP
    return f"""* model: comparator trip and release against VTH, and its input capacitance
VDD VDD 0 {{vdd}}
VREF REF 0 {{vdd/2}}
IB IBIAS 0 {{ibias}}
XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD 0 bias
XDG IGAIN IGAIN VDD VDD sg13_hv_pmos w=2u l=10u
XDF IBPF IBPF VDD VDD sg13_hv_pmos w=2u l=10u
XDA IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XDSA ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XDSB ISRVB ISRVB VDD VDD sg13_hv_pmos w=4u l=20u
VRANGE RANGE 0 {{vdd}}
VTH VTH REF {{dth}}
VIN IN VTH dc {start:g} ac 1
XCMP IN VTH DET RANGE RANGEB ICMP VDD 0 cmp
CDET DET 0 100f
.options reltol=1e-5 abstol=1e-16 itl2=500
.control
set num_threads=1
op
ac lin 1 120 120
let cin = imag(-i(vin)) / (2*pi*120)
echo cmp_input_capacitance = $&cin
dc VIN {start:g} {stop:g} {step:g}
wrdata rising.txt v(det) v(vdd)
dc VIN {stop:g} {start:g} {-step:g}
wrdata falling.txt v(det) v(vdd)
.endc"""


def crossing(sweep, level, rising):
    """The input at which `level` (DET over VDD) first crosses one half, upwards or downwards."""
    above = level > 0.5
    if above[0] == rising or above[-1] != rising:
        raise WaveformError(f"DET does not {'rise' if rising else 'fall'} over the comparator's sweep")
    index = int(np.nonzero(above != above[0])[0][0])
    share = (0.5 - level[index - 1]) / (level[index] - level[index - 1])
    return float(sweep[index - 1] + share * (sweep[index] - sweep[index - 1]))


def comparator_figures(folder, log):
    sweep, (det, supply) = read_wrdata(folder / "rising.txt", 2)
    trip = crossing(sweep, det / supply, True)
    sweep, (det, supply) = read_wrdata(folder / "falling.txt", 2, falling=True)
    release = crossing(sweep, det / supply, False)
    return {"cmp_trip": trip, "cmp_release": release, "cmp_input_capacitance": printed(log, "cmp_input_capacitance")}


STAGE_NODES = {"gout": "xdut.gout", "bp": "xdut.bp", "lp": "xdut.lp", "oa": "xdut.xamp.oa", "sa": "xdut.xamp.sa",
               "sb": "xdut.xamp.sb"}
GAIN_LOW_RANGE = (25.0, 100.0)


def chain_deck(name, range_level, nodesets):
    """The unshunted channel from `nodesets`: operating point, .ac of AOUT and each stage node, .noise."""
    nodes = " ".join(f"real(v({node})-v(vref)) imag(v({node})-v(vref))" for node in STAGE_NODES.values())
    return corner_deck(f"""* model: the chain's .ac and .noise, range level {range_level}
.param range_level={range_level}
.include {BENCHES / 'threshold_parked.spice'}
Vsig ESIG VREF dc 0 ac 1
{nodesets}
{SMALL_SIGNAL}
.control
set num_threads=1
op
let rest = v(aout) - v(vref)
echo aout_rest = $&rest
wrnodev operating_{name}.txt
ac {SWEEP}
let response = v(aout) - v(vref)
wrdata chain_{name}.txt real(response) imag(response)
wrdata stages_{name}.txt {nodes}
noise v(aout,vref) Vsig {SWEEP}
setplot noise1
wrdata noise_{name}.txt onoise_spectrum inoise_spectrum
.endc""", chain=CHAIN_UNSHUNTED)


def chain_response(folder, name):
    frequency, (real, imaginary) = read_wrdata(folder / f"chain_{name}.txt", 2)
    return frequency, real + 1j * imaginary


def stage_responses(folder, name):
    frequency, columns = read_wrdata(folder / f"stages_{name}.txt", 2 * len(STAGE_NODES))
    return frequency, {node: columns[2 * k] + 1j * columns[2 * k + 1] for k, node in enumerate(STAGE_NODES)}


def operating_deck(range_level, nodesets):
    return corner_deck(f"""* model: the chain's operating point, range level {range_level}
.param range_level={range_level}
.include {BENCHES / 'threshold_parked.spice'}
Vsig ESIG VREF dc 0
{nodesets}
{SMALL_SIGNAL}
.control
set num_threads=1
op
wrnodev low_range.txt
.endc""", chain=CHAIN_UNSHUNTED)


def simulate_chain(folder):
    """Both ranges' .ac and .noise from settled operating points.

    The low range's operating point is found from the high range's: Newton gets there with gmin
    stepping (about 25 s at tt), which ngspice would repeat for the .ac and the .noise, so the
    point is found once on its own and its node voltages seed the low range's deck. A low range
    power-up of its own is the fallback.
    """
    logs = {}
    nodesets = settled_nodesets(folder, RANGES["hi"])
    logs["hi"] = run("chain_hi", chain_deck("hi", RANGES["hi"], nodesets), folder)
    check_state("hi", folder, logs["hi"])
    try:
        operating = "\n".join(node_voltages(folder / "operating_hi.txt", ".nodeset"))
        log = run("operating_lo", operating_deck(RANGES["lo"], operating), folder)
        if "Transient op" in log:
            raise StateError("ngspice fell back to a transient operating point")
        nodesets = "\n".join(node_voltages(folder / "low_range.txt", ".nodeset"))
        logs["lo"] = run("chain_lo", chain_deck("lo", RANGES["lo"], nodesets), folder)
        check_state("lo", folder, logs["lo"])
    except SimulationError as error:
        print(f"model: the low range from the high range's operating point failed ({error}); "
              "it powers up on its own", file=sys.stderr)
        nodesets = settled_nodesets(folder, RANGES["lo"])
        logs["lo"] = run("chain_lo_settled", chain_deck("lo", RANGES["lo"], nodesets), folder)
        check_state("lo", folder, logs["lo"])
    return logs


def check_state(name, folder, log):
    if "Transient op" in log:
        raise StateError(f"{name}: ngspice fell back to a transient operating point, which is not the channel's")
    frequency, response = chain_response(folder, name)
    gain = float(np.interp(np.log(120.0), np.log(frequency), np.abs(response)))
    if name == "hi":
        check_chain_gain(gain, log)
    elif not GAIN_LOW_RANGE[0] <= gain <= GAIN_LOW_RANGE[1]:
        raise StateError(f"the chain gain at 120 Hz is {gain:.4g} V/V in the low range, outside "
                         f"{GAIN_LOW_RANGE[0]:g} to {GAIN_LOW_RANGE[1]:g} V/V: the operating point is not the channel's")


def netlist_parameters(netlist, core, passives):
    """Unit counts and fixed capacitance of every stage, from the netlist the chain decks simulate.

    `core` holds the filter core with its units: the simulated one where it is a schematic, its
    schematic where the simulated one is its flat extraction (LVS holds the two together). Wiring
    and the extraction's own capacitors count with the plates.
    """
    narrow, wide = "ota_narrow", "ota_wide"

    def fixed(subcircuit, node):
        found = netlist.capacitors(subcircuit, node)
        return (found["area"] * passives["cap_area"] + found["perimeter"] * passives["cap_perimeter"]
                + found["parasitic"] * passives["parasitic_scale"] + found["plain"])

    def gates(found, sizing):
        return found[(sizing, "INP")] + found[(sizing, "INN")]

    flat = netlist.count("bpf_core", narrow) == 0
    filter_gates = {node: gates(core.units("bpf_core", node), narrow) if flat else 0 for node in ("BP", "LP")}
    counts = {
        "gain_in_inputs": netlist.count("gain_in", narrow, INP="INP", INN="INN", OUT="OUT"),
        "gain_in_loads": netlist.count("gain_in", narrow, INP="VREF", INN="OUT", OUT="OUT"),
        "gain_in_units": netlist.count("gain_in", narrow, OUT="OUT"),
        "gain_in_gates_narrow": gates(netlist.units("andelo", "GOUT"), narrow),
        "gain_in_capacitance": fixed("andelo", "GOUT"),

        "filter_gm1": core.count("bpf_core", narrow, INP="IN", INN="VREF", OUT="BP"),
        "filter_gm2": core.count("bpf_core", narrow, INP="VREF", INN="LP", OUT="BP"),
        "filter_gm3": core.count("bpf_core", narrow, INP="VREF", INN="BP", OUT="BP"),
        "filter_gm4": core.count("bpf_core", narrow, INP="BP", INN="VREF", OUT="LP"),
        "filter_bp_units": core.count("bpf_core", narrow, OUT="BP"),
        "filter_lp_units": core.count("bpf_core", narrow, OUT="LP"),
        "filter_bp_gates_narrow": gates(netlist.units("andelo", "BP"), narrow) + filter_gates["BP"],
        "filter_lp_gates_narrow": gates(netlist.units("andelo", "LP"), narrow) + filter_gates["LP"],
        "filter_c1": fixed("andelo", "BP"),
        "filter_c2": fixed("andelo", "LP"),

        "stage_a_inputs": netlist.count("amp", narrow, INP="IN", INN="VREF", OUT="OA"),
        "stage_a_loads": netlist.count("amp", narrow, INP="VREF", INN="OA", OUT="OA", VB="IREF"),
        "stage_a_slices": netlist.count("amp", narrow, INP="VREF", INN="OA", OUT="OA", VB="VBX"),
        "stage_a_injection": netlist.count("amp", narrow, INP="SA", INN="VREF", OUT="OA"),
        "stage_a_units": netlist.count("amp", narrow, OUT="OA"),
        "stage_a_gates_narrow": gates(netlist.units("amp", "OA"), narrow),
        "stage_a_gates_wide": gates(netlist.units("amp", "OA"), wide),
        "stage_a_capacitance": fixed("amp", "OA"),
        "servo_a_capacitance": fixed("amp", "SA") + gates(netlist.units("amp", "SA"), narrow) * passives["cin_amp_narrow"],

        "stage_b_inputs": netlist.count("amp", wide, INP="OA", INN="VREF", OUT="AOUT"),
        "stage_b_loads": netlist.count("amp", wide, INP="VREF", INN="AOUT", OUT="AOUT"),
        "stage_b_injection": netlist.count("amp", wide, INP="SB", INN="VREF", OUT="AOUT"),
        "stage_b_units": netlist.count("amp", wide, OUT="AOUT"),
        "stage_b_gates_wide": gates(netlist.units("", "AOUT"), wide),
        # the deck's top level holds the load outside the IP
        "stage_b_capacitance": fixed("", "AOUT"),
        "servo_b_capacitance": fixed("amp", "SB") + gates(netlist.units("amp", "SB"), wide) * passives["cin_amp_wide"],
    }
    for key in ("gain_in_inputs", "gain_in_loads", "filter_gm1", "filter_gm2", "filter_gm3", "filter_gm4",
                "stage_a_inputs", "stage_a_loads", "stage_a_injection", "stage_b_inputs", "stage_b_loads",
                "stage_b_injection"):
        if counts[key] == 0:
            raise NetlistError(f"the netlist has no unit for {key}")
    return {key: float(number) for key, number in counts.items()}


def servo_admittance(frequency, servo, stage, capacitance):
    """The servo's output current per volt of its stage's output: -j w C_S v(S) / v(stage)."""
    return -1j * 2 * np.pi * frequency * capacitance * servo / stage


def servo_fit(frequency, admittance, poles, top=100.0):
    """gm and the mirror poles (Hz) of gm / prod(1 + j f / pk), least squares up to `top` Hz, relative error."""
    chosen = frequency <= top
    frequency, admittance = frequency[chosen], admittance[chosen]

    def shape(values):
        result = values[0] * np.ones(frequency.shape, complex)
        for pole in values[1:]:
            result = result / (1 + 1j * frequency / pole)
        return result

    def residual(values):
        error = (shape(values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = [float(admittance[0].real), *(10.0 * 10 ** k for k in range(poles))]
    fit = least_squares(residual, start, x_scale=np.abs(start), bounds=(0, np.inf))
    if not fit.success:
        raise WaveformError(f"the servo's admittance could not be fitted: {fit.message}")
    return [float(value) for value in fit.x], float(np.max(np.abs(shape(fit.x) / admittance - 1)))


def chain_parameters(folder, logs, counts):
    """Servo gm (and servo B's poles), AOUT's rest and the noise densities of both ranges."""
    figures = {}
    noise_frequency = None
    for name in RANGES:
        frequency, response = chain_response(folder, name)
        _, nodes = stage_responses(folder, name)
        servo_a = servo_admittance(frequency, nodes["sa"], nodes["oa"], counts["servo_a_capacitance"])
        servo_b = servo_admittance(frequency, nodes["sb"], response, counts["servo_b_capacitance"])
        (figures[f"servo_a_gm_{name}"],), error_a = servo_fit(frequency, servo_a, 0)
        (figures[f"servo_b_gm_{name}"], figures[f"servo_b_pole1_{name}"], figures[f"servo_b_pole2_{name}"]), error_b = \
            servo_fit(frequency, servo_b, 2)
        print(f"servo_fit_error_{name}_pct = {100 * max(error_a, error_b):.4g}")
        figures[f"aout_rest_{name}"] = printed(logs[name], "aout_rest")
        noise_frequency, (output, inputs) = read_wrdata(folder / f"noise_{name}.txt", 2)
        figures[f"noise_density_{name}"] = inputs.tolist()
        figures[f"aout_noise_{name}"] = output.tolist()
    figures["noise_frequency"] = noise_frequency.tolist()
    return figures


def corners(frequency, magnitude):
    """The -3 dB corners below and above the response's peak (Hz), interpolated in log-log."""
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError("the response does not fall 3 dB on both sides of its peak within the sweep")

    def cross(first, second):
        share = np.log(level / magnitude[first]) / np.log(magnitude[second] / magnitude[first])
        return float(np.exp(np.log(frequency[first]) + share * np.log(frequency[second] / frequency[first])))

    low = below[-1]
    high = peak + above[0]
    return cross(low, low + 1), cross(high - 1, high)


def at_120(frequency, magnitude):
    return float(np.exp(np.interp(np.log(120.0), np.log(frequency), np.log(magnitude))))


def compare(parameters, folder):
    """The model's gain, corners and input noise against the chain's, per range; figures to print."""
    figures = {}
    errors = []
    dense = np.geomspace(1.0, 5e3, 4000)
    for name in RANGES:
        model = stages.channel(parameters, name)
        frequency, response = chain_response(folder, name)
        chain_magnitude = np.abs(response)
        model_magnitude = np.abs(stages.response(model.transfer, dense))
        model_gain, chain_gain = at_120(dense, model_magnitude), at_120(frequency, chain_magnitude)
        errors.append(abs(20 * np.log10(model_gain / chain_gain)))
        model_low, model_high = corners(dense, model_magnitude)
        fine = np.geomspace(frequency[0], frequency[-1], 4000)
        chain_low, chain_high = corners(fine, np.exp(np.interp(np.log(fine), np.log(frequency),
                                                               np.log(chain_magnitude))))
        noise_frequency = np.asarray(parameters["noise_frequency"])
        output = np.asarray(parameters[f"aout_noise_{name}"])
        model_density = output / np.abs(stages.response(model.transfer, noise_frequency))
        figures.update({
            f"model_gain_{name}": model_gain, f"chain_gain_{name}": chain_gain,
            f"gain_err_{name}_db": errors[-1],
            f"model_f_lo_hz_{name}": model_low, f"chain_f_lo_hz_{name}": chain_low,
            f"model_f_hi_hz_{name}": model_high, f"chain_f_hi_hz_{name}": chain_high,
            f"model_vn_uvrms_{name}": band_rms(noise_frequency, model_density, *NOISE_BAND) * 1e6,
            f"chain_vn_uvrms_{name}": band_rms(noise_frequency, model.noise_density, *NOISE_BAND) * 1e6,
        })
        # each stage's gain at 120 Hz, the model's against the chain's node ratios
        _, nodes = stage_responses(folder, name)
        chain_stages = {"gain_in": nodes["gout"], "biquad": nodes["bp"] / nodes["gout"],
                        "stage_a": nodes["oa"] / nodes["bp"], "stage_b": response / nodes["oa"]}
        for stage, system in model.stages.items():
            figures[f"{stage}_err_{name}_db"] = 20 * np.log10(
                at_120(dense, np.abs(stages.response(system, dense))) / at_120(frequency, np.abs(chain_stages[stage])))
    figures["gain_err_db"] = max(errors)
    # unsuffixed figures are the high range's
    for key in ("model_gain", "chain_gain", "model_f_lo_hz", "chain_f_lo_hz", "model_f_hi_hz", "chain_f_hi_hz",
                "model_vn_uvrms", "chain_vn_uvrms"):
        figures[key] = figures[f"{key}_hi"]
    return figures


def main():
    folder = Path(setting("DIR"))
    corner = setting("CORNER")
    try:
        netlist = Netlist([setting("NETLIST"), *CHAIN_UNSHUNTED])
        core = netlist
        if netlist.count("bpf_core", "ota_narrow") == 0:
            core = Netlist([CELLS / "units.spice", CELLS / "bpf_core.spice"])
        parameters = {"corner": corner, "dth": float(setting("DTH"))}

        run("units", corner_deck(unit_deck(), chain=[CELLS / "units.spice"]), folder)
        parameters.update(unit_figures(folder))
        run("load", corner_deck(load_deck(), chain=[CELLS / "units.spice"]), folder)
        parameters.update(load_figures(folder))
        log = run("comparator", corner_deck(comparator_deck(), chain=[CELLS / "units.spice"]), folder)
        parameters.update(comparator_figures(folder, log))
        parameters.update(netlist_parameters(netlist, core, parameters))

        logs = simulate_chain(folder)
        parameters.update(chain_parameters(folder, logs, parameters))
        save(folder / "model_parameters.json", parameters)
        save(ROOT / "build" / "model" / f"{corner}.json", parameters)
        figures = compare(parameters, folder)
    except (SimulationError, WaveformError, NetlistError, ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
