#!/usr/bin/env python3
"""Real-number model parameters from block simulations at one corner"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# numpy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# binary units switched by bits 8 to 0, and the whole array with its dummy
BITS = range(8, -1, -1)
SWITCHED_UNITS = sum(2 ** bit for bit in BITS)
ARRAY_UNITS = SWITCHED_UNITS + 1

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INTERFACE = (
    ["reference_v", "sampler_a0_v", "sampler_a1", "sampler_a2_per_v", "sampler_a3_per_v2",
     "feedthrough"]
    + [f"weight_p{bit}_v" for bit in BITS]
    + [f"weight_n{bit}_v" for bit in BITS]
    + ["attenuation", "top_capacitance_f", "ktc_v", "unit_capacitance_f", "unit_sigma",
       "comparator_noise_v", "comparator_offset_0v9_v", "comparator_offset_1v35_v",
       "kick_cm_v", "kick_ratio"]
)

# sampler deck: levels for the fit, and each stepped sample with its unstepped twin
SAMPLER_LEVELS = range(1, 10)
SAMPLER_STEPPED = {10: 5, 11: 7}

# comparator deck: evaluations near threshold at each common mode, the two far
# apart, and the last evaluation of each search
KICK_LOW = [12, 13, 14, 15]
KICK_HIGH = [27, 28, 29, 30]
KICK_FAR = [31, 32]
TIMED = {"0v9": 15, "1v35": 30}

# A bit's weight may differ from its binary share of its side's sum by this much.
BINARY_TOLERANCE = 0.25
# The noise grid must reach this many reciprocal windows, where the window's
# response has fallen to its 1/f^2 envelope.
NOISE_KNEE = 20
DECISION_PERIOD = 62.5e-9

# mismatch deck: one run for each comparator, on seeds from FIRST_SEED up, the
# common modes that its searches visit in turn, and the first step and step
# count of the first search and of each later one
COMPARATOR_SAMPLES = 30
FIRST_SEED = 101
COMMON_MODES = [0.8, 0.9, 1.0, 1.125, 1.25, 1.35, 1.45]
SEARCHES = {"first_step": 16e-3, "first_steps": 14, "next_step": 0.25e-3, "next_steps": 7}

# The datasheet's input common-mode range. Every decision of a conversion in it
# must fall inside the offset table, because the model does not extrapolate.
INPUT_COMMON_MODES = (0.80, 1.00)

# The kit widens each side of a MIM capacitor by this much (sw_cap_mim_dw).
MIM_WIDENING_UM = 0.15


class ParameterError(RuntimeError):
    """A simulation, a reading or a parameter that cannot be used."""


# ngspice output

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOG_FAULTS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (r"failed", r"\berror\b", r"timestep too small", r"singular matrix",
                    r"aborted", r"not available or has zero length", r"no such vector")
]


def check_log(text, deck="deck"):
    """Raise on any sign in an ngspice log that a run or a measure failed."""
    for line in text.splitlines():
        for pattern in LOG_FAULTS:
            if pattern.search(line):
                raise ParameterError(f"{deck}: ngspice reported: {line.strip()}")


def read_figures(text, names, deck="deck"):
    """Values printed as 'name = value' for every wanted name, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ParameterError(f"{deck}: {name} is printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise ParameterError(f"{deck}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise ParameterError(f"{deck}: {name} = {value} is not a finite number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{deck}: missing {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequency, output and input noise densities from a wrdata file of two vectors."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read the noise spectrum {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 10:
        raise ParameterError(f"{path}: expected at least 10 rows of four columns")
    frequency, output, frequency_again, density = table.T
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"{path}: a value is not a finite number")
    if not np.array_equal(frequency, frequency_again):
        raise ParameterError(f"{path}: the two vectors are on different frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParameterError(f"{path}: frequencies must be positive and rising")
    if np.any(output <= 0) or np.any(density <= 0):
        raise ParameterError(f"{path}: a noise density is not positive")
    return frequency, output, density


def unit_size(netlist):
    """Width and length (um) shared by every unit capacitor of the cdac subcircuit."""
    block = re.search(r"^\.subckt\s+cdac\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ParameterError("the netlist holds no cdac subcircuit")
    sizes = set()
    for line in block.group(1).splitlines():
        if re.match(r"^xunit\S*\s", line, re.IGNORECASE):
            width = re.search(r"\bw=([0-9.eE+-]+)", line)
            length = re.search(r"\bl=([0-9.eE+-]+)", line)
            if not width or not length:
                raise ParameterError(f"a unit capacitor has no w or l: {line.strip()}")
            sizes.add((float(width.group(1)), float(length.group(1))))
    if not sizes:
        raise ParameterError("the cdac subcircuit holds no unit capacitors")
    if len(sizes) > 1:
        raise ParameterError(f"the unit capacitors differ in size: {sorted(sizes)}")
    return sizes.pop()


def plate_side(netlist):
    """Side (um) of one square MIM capacitor of the cdac top plate's whole area."""
    block = re.search(r"^\.subckt\s+cdac\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ParameterError("the netlist holds no cdac subcircuit")
    area = 0.0
    for line in block.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[1].lower() != "top" or \
                fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        length = re.search(r"\bl=([0-9.eE+-]+)", line)
        if not width or not length:
            raise ParameterError(f"a top-plate capacitor has no w or l: {line.strip()}")
        area += (float(width.group(1)) + MIM_WIDENING_UM) * (float(length.group(1)) + MIM_WIDENING_UM)
    if not area > 0:
        raise ParameterError("the cdac subcircuit has no MIM capacitor on its top plate")
    return math.sqrt(area) - MIM_WIDENING_UM


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and this seed."""
    lines = header.splitlines()
    switches = [i for i, line in enumerate(lines) if re.match(r"^\.param\s+MC_MM_SWITCH\s*=", line, re.IGNORECASE)]
    seeds = [i for i, line in enumerate(lines) if re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE)]
    if len(switches) != 1 or len(seeds) != 1:
        raise ParameterError(f"the corner's header must hold one MC_MM_SWITCH and one seed line, "
                             f"not {len(switches)} and {len(seeds)}")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={seed}"
    return "\n".join(lines) + "\n"


def substitute(template, values):
    """Fill a deck template's $NAME tokens; every token must be known."""
    deck = template
    for token in sorted(values, key=len, reverse=True):
        deck = deck.replace("$" + token, str(values[token]))
    left = re.findall(r"\$[A-Z][A-Z_]+", deck)
    if left:
        raise ParameterError(f"unfilled tokens in a deck: {', '.join(sorted(set(left)))}")
    return deck


# arithmetic

def fit_cubic(source, held):
    """Least-squares cubic a0 + a1 x + a2 x^2 + a3 x^3 and its worst residual."""
    x = np.asarray(source, dtype=float)
    y = np.asarray(held, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ParameterError("the fit needs one held value for each level")
    if len(np.unique(x)) < 5:
        raise ParameterError("the fit needs at least five distinct levels")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParameterError("a level or held value is not a finite number")
    basis = np.vander(x, 4, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = float(np.max(np.abs(basis @ coefficients - y)))
    return [float(value) for value in coefficients], residual


def feedthrough(stepped):
    """Mean held-difference change per volt of input step, less the unstepped drift.

    stepped holds (drift with the step, drift of the same interval without one,
    the step) for each stepped sample.
    """
    ratios = []
    for drift, still, step in stepped:
        if abs(step) < 1e-3:
            raise ParameterError(f"an input step of {step} V is too small to read")
        ratios.append((drift - still) / step)
    if not ratios:
        raise ParameterError("no stepped sample")
    return sum(ratios) / len(ratios)


def bit_weights(held, first_side):
    """Each bit's weight from the held difference at consecutive decision instants.

    held[k] is read at decision k + 1. The bit moved after decision k + 1 is 8 - k,
    on the side first_side for bit 8 and alternating below it. A p bit raises the
    difference and an n bit lowers it; both weights are returned positive if the
    readings are of a real conversion.
    """
    if len(held) != 10:
        raise ParameterError("a conversion needs ten decision readings")
    other = {"p": "n", "n": "p"}
    if first_side not in other:
        raise ParameterError(f"unknown side {first_side}")
    weights = {}
    side = first_side
    for step, bit in enumerate(BITS):
        change = held[step + 1] - held[step]
        weights[f"weight_{side}{bit}_v"] = change if side == "p" else -change
        side = other[side]
    return weights


def check_binary(weights):
    """Every weight positive and within BINARY_TOLERANCE of its binary share."""
    for side in ("p", "n"):
        values = {bit: weights[f"weight_{side}{bit}_v"] for bit in BITS}
        for bit, value in values.items():
            if not value > 0:
                raise ParameterError(f"weight_{side}{bit}_v = {value} is not positive")
        total = sum(values.values())
        for bit, value in values.items():
            share = total * 2 ** bit / SWITCHED_UNITS
            if abs(value / share - 1) > BINARY_TOLERANCE:
                raise ParameterError(f"weight_{side}{bit}_v = {value:.6g} V is not binary: "
                                     f"its share of the side's sum is {share:.6g} V")


def alpha_vref(parameters):
    """Attenuation times the reference: the whole array's step on the top plate."""
    return parameters["attenuation"] * parameters["reference_v"]


def attenuation(weights, reference):
    """Array share of the top-plate capacitance from both sides' weight sums."""
    if not reference > 0:
        raise ParameterError(f"reference {reference} V is not positive")
    sums = [sum(weights[f"weight_{side}{bit}_v"] for bit in BITS) for side in ("p", "n")]
    return (sums[0] + sums[1]) / 2 * ARRAY_UNITS / SWITCHED_UNITS / reference


def ktc_noise(capacitance, temperature_c):
    """rms of a sampled difference across two plates of this capacitance, sqrt(2kT/C)."""
    kelvin = temperature_c + ZERO_CELSIUS
    if not capacitance > 0 or not kelvin > 0:
        raise ParameterError(f"kT/C needs a positive capacitance and temperature, "
                             f"not {capacitance} F at {temperature_c} C")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def unit_sigma(matching, area_um2):
    """Relative sigma of one MIM unit: the kit's matching coefficient over sqrt(area)."""
    if not matching > 0 or not area_um2 > 0:
        raise ParameterError(f"unit sigma needs a positive coefficient and area, "
                             f"not {matching} and {area_um2}")
    return matching / math.sqrt(area_um2)


def window_noise(frequency, output, density, window):
    """Input-referred rms noise of one integration window of length `window`.

    The output density is weighted by the window's response sinc^2(pi f T) and
    referred to the input by the gain at the lowest frequency, where the held
    plates' signal sits. Below the grid's first frequency nothing is counted;
    above its last, the 1/f^2 envelope of the last density is added. For a white
    density e this is e^2/(2T) in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=float)
    density = np.asarray(density, dtype=float)
    if not window > 0:
        raise ParameterError(f"the integration window {window} s is not positive")
    if frequency[-1] < NOISE_KNEE / window:
        raise ParameterError(f"the noise grid ends at {frequency[-1]:.3g} Hz, below "
                             f"{NOISE_KNEE} times the window's reciprocal")
    gain = output[0] / density[0]

    # interpolate the output power on a fine grid, as a power law between points
    log_frequency = np.log(frequency)
    log_power = np.log(output ** 2)

    def power(points):
        return np.exp(np.interp(np.log(points), log_frequency, log_power))

    knee = NOISE_KNEE / window
    near = np.linspace(frequency[0], knee, 400001)
    variance = trapezoid(power(near) * np.sinc(near * window) ** 2, near)
    far = np.geomspace(knee, frequency[-1], 20001)
    variance += trapezoid(power(far) / (2 * (np.pi * far * window) ** 2), far)
    variance += output[-1] ** 2 / (2 * np.pi ** 2 * window ** 2 * frequency[-1])
    return math.sqrt(variance) / gain


def search_schedule(commons, searches=SEARCHES):
    """Tokens of the mismatch deck for one search at each common mode in turn."""
    first, steps = searches["first_steps"], searches["next_steps"]
    points = [f"0 {commons[0]:g}"]
    for j in range(1, len(commons)):
        start = DECISION_PERIOD * (1 + first + steps * (j - 1)) + 2e-9
        points.append(f"{start * 1e9:.6g}n {commons[j - 1]:g} {(start + 1e-9) * 1e9:.6g}n {commons[j]:g}")
    stop = DECISION_PERIOD * (1 + first + steps * (len(commons) - 1)) + 12.5e-9
    return {
        "COMMON_LEVELS": " ".join(points),
        "COMMON_COUNT": len(commons),
        "STOP": f"{stop * 1e9:.6g}n",
        "FIRST_STEP": f"{searches['first_step']:g}",
        "FIRST_STEPS": first,
        "NEXT_STEP": f"{searches['next_step']:g}",
        "NEXT_STEPS": steps,
    }


def decision_commons(weights, input_common):
    """Lowest and highest common mode of a conversion's decisions, as the model places them.

    The MSB is decided at the input's own common mode. Each later decision is
    lifted by half of every bit raised before it, one side for each bit, so the
    last one is at most half the sum of each bit's larger weight higher.
    """
    rise = sum(max(weights[f"weight_p{bit}_v"], weights[f"weight_n{bit}_v"]) for bit in BITS) / 2
    return input_common, input_common + rise


def check_coverage(commons, weights, inputs=INPUT_COMMON_MODES):
    """Raise unless the common modes span every decision over the input range."""
    low = decision_commons(weights, inputs[0])[0]
    high = decision_commons(weights, inputs[1])[1]
    if commons[0] > low + 1e-9 or commons[-1] < high - 1e-9:
        raise ParameterError(f"the offset table's common modes {commons[0]:g} V to {commons[-1]:g} V "
                             f"do not span the decisions' {low:.4g} V to {high:.4g} V")


def offset_row(figures, commons):
    """One comparator's offsets at the common modes, from its mismatch run's figures.

    Every evaluation of a search must decide in time, and every search must end
    inside the range it can reach from where it started (0 V for the first
    common mode, the last offset for the others).
    """
    def reach(step, steps):
        return 2 * step - 4 * step / 2 ** (steps - 1)

    offsets = []
    start = 0.0
    for j, common in enumerate(commons):
        level = figures[f"comparator_common_{j}_v"]
        if abs(level - common) > 1e-6:
            raise ParameterError(f"search {j} ran at {level} V, not {common} V")
        late = figures[f"comparator_late_{j}"]
        if late != 0:
            raise ParameterError(f"the search at {common} V has {late:g} late decisions")
        offset = figures[f"comparator_offset_{j}_v"]
        if j == 0:
            limit = reach(SEARCHES["first_step"], SEARCHES["first_steps"])
        else:
            limit = reach(SEARCHES["next_step"], SEARCHES["next_steps"])
        if abs(offset - start) > limit:
            raise ParameterError(f"the search at {common} V ends at {offset:.6g} V, "
                                 f"out of reach of {start:.6g} V")
        offsets.append(offset)
        start = offset
    return offsets


def offset_shift(table, commons, low=0.9, high=1.35):
    """Each comparator's offset at `high` less its offset at `low`."""
    if low not in commons or high not in commons:
        raise ParameterError(f"the common modes {commons} do not hold {low} V and {high} V")
    if not table:
        raise ParameterError("no comparator to take a shift from")
    first, last = commons.index(low), commons.index(high)
    return [offsets[last] - offsets[first] for offsets in table]


def sample_sigma(values):
    """Standard deviation of samples about their mean, with n - 1 in the denominator."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ParameterError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def worst_magnitude(values):
    """Index and value of the entry of largest magnitude, for a worst case."""
    values = list(values)
    if not values:
        raise ParameterError("no value to pick from")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def largest(values):
    """The largest of several values, for a worst case."""
    values = list(values)
    if not values:
        raise ParameterError("no value to pick from")
    return max(values)


def check_ranges(parameters):
    """Raise on any parameter outside its physical range."""
    missing = [name for name in INTERFACE if name not in parameters]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    for name in INTERFACE:
        if not math.isfinite(parameters[name]):
            raise ParameterError(f"{name} = {parameters[name]} is not a finite number")
    bounds = {
        "reference_v": (0, 10),
        "sampler_a0_v": (-0.1, 0.1),
        "sampler_a1": (0.5, 1.5),
        "feedthrough": (-0.05, 0.05),
        "attenuation": (0, 1),
        "top_capacitance_f": (0, 1e-9),
        "ktc_v": (0, 0.01),
        "unit_capacitance_f": (0, 1e-12),
        "unit_sigma": (0, 0.1),
        "comparator_noise_v": (0, 0.01),
        "comparator_offset_0v9_v": (-0.06, 0.06),
        "comparator_offset_1v35_v": (-0.06, 0.06),
        "kick_cm_v": (-0.1, 0.1),
        "kick_ratio": (-0.1, 0.1),
    }
    for name, (low, high) in bounds.items():
        if not low < parameters[name] < high:
            raise ParameterError(f"{name} = {parameters[name]:.6g} lies outside ({low}, {high})")
    check_binary(parameters)


# simulations

def run_deck(name, folder, values, written=None):
    """Write one deck from its template (as `written` if given), run it, and return its log and run time."""
    template = (DECKS / name).read_text()
    name = written or name
    deck = folder / name
    deck.write_text(substitute(template, values))
    log = folder / (deck.stem + ".log")
    print(f"running {name}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text()
    print(f"{name} took {seconds:.1f} s", flush=True)
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with status {result.returncode}, see {log}")
    check_log(text, name)
    return text, seconds


def top_plate(folder, values, temperature_c):
    text, seconds = run_deck("top_plate.sp", folder, values)
    names = ["unit_nominal_f", "unit_area_um2", "unit_matching_um", "mismatch_switch",
             "temperature_c", "top_capacitance_100k_f", "top_capacitance_1meg_f",
             "unit_instance_f"]
    figures = read_figures(text, names, "top_plate.sp")

    # the plates must be held: a resistive path would make C depend on frequency
    low, high = figures["top_capacitance_100k_f"], figures["top_capacitance_1meg_f"]
    if abs(high / low - 1) > 1e-3:
        raise ParameterError(f"top-plate capacitance {low:.6g} F at 100 kHz and {high:.6g} F "
                             f"at 1 MHz differ: the bottom plates or the switch are not held")
    if abs(figures["temperature_c"] - temperature_c) > 1e-6:
        raise ParameterError(f"the deck ran at {figures['temperature_c']} C, "
                             f"not the corner's {temperature_c} C")

    # without mismatch the kit's own instance must equal the nominal expression
    nominal, instance = figures["unit_nominal_f"], figures["unit_instance_f"]
    if figures["mismatch_switch"] == 0 and abs(instance / nominal - 1) > 1e-6:
        raise ParameterError(f"one kit unit is {instance:.6g} F, the kit's parameters give "
                             f"{nominal:.6g} F")
    return {
        "top_capacitance_f": low,
        "ktc_v": ktc_noise(low, figures["temperature_c"]),
        "unit_capacitance_f": nominal,
        "unit_sigma": unit_sigma(figures["unit_matching_um"], figures["unit_area_um2"]),
    }, seconds


def sampler(folder, values):
    text, seconds = run_deck("sampler.sp", folder, values)
    names = [f"sampler_{kind}_{k}" for k in range(1, 12) for kind in ("source", "held")]
    names += [f"sampler_{kind}_{k}" for pair in SAMPLER_STEPPED.items() for k in pair
              for kind in ("drift", "step")]
    figures = read_figures(text, names, "sampler.sp")
    source = [figures[f"sampler_source_{k}"] for k in SAMPLER_LEVELS]
    held = [figures[f"sampler_held_{k}"] for k in SAMPLER_LEVELS]
    (a0, a1, a2, a3), residual = fit_cubic(source, held)
    stepped = [(figures[f"sampler_drift_{k}"], figures[f"sampler_drift_{still}"],
                figures[f"sampler_step_{k}"]) for k, still in SAMPLER_STEPPED.items()]
    for k, still in SAMPLER_STEPPED.items():
        if abs(figures[f"sampler_step_{still}"]) > 1e-6:
            raise ParameterError(f"sampler.sp: sample {still} is stepped, so it cannot stand "
                                 f"for sample {k} without a step")
    return {
        "sampler_a0_v": a0,
        "sampler_a1": a1,
        "sampler_a2_per_v": a2,
        "sampler_a3_per_v2": a3,
        "feedthrough": feedthrough(stepped),
    }, residual, seconds


def weights(folder, values):
    text, seconds = run_deck("weights.sp", folder, values)
    names = [f"weights_{kind}_{k}" for k in range(1, 11) for kind in ("low", "high", "instant")]
    figures = read_figures(text, names + ["reference_v"], "weights.sp")
    instants = np.array([figures[f"weights_instant_{k}"] for k in range(1, 11)])
    if np.any(np.abs(np.diff(instants) - DECISION_PERIOD) > 0.5e-9):
        raise ParameterError("weights.sp: the decision instants are not one clock period apart")
    parameters = {"reference_v": figures["reference_v"]}
    parameters.update(bit_weights([figures[f"weights_low_{k}"] for k in range(1, 11)], "p"))
    parameters.update(bit_weights([figures[f"weights_high_{k}"] for k in range(1, 11)], "n"))
    check_binary(parameters)
    parameters["attenuation"] = attenuation(parameters, parameters["reference_v"])
    return parameters, seconds


def comparator(folder, values):
    text, seconds = run_deck("comparator.sp", folder, values)
    evaluations = KICK_LOW + KICK_HIGH + KICK_FAR
    names = ["comparator_offset_low_v", "comparator_offset_high_v"]
    names += [f"kick_{kind}_{m}" for m in evaluations for kind in ("common", "spread", "difference")]
    names += [f"integration_{m}" for m in TIMED.values()]
    figures = read_figures(text, names, "comparator.sp")

    # common-mode kick near threshold, over both common modes
    near = KICK_LOW + KICK_HIGH
    kick_cm = sum(figures[f"kick_common_{m}"] for m in near) / len(near)

    # differential kick per volt of plate difference, from the two far evaluations
    plus, minus = KICK_FAR
    spread = figures[f"kick_spread_{plus}"] - figures[f"kick_spread_{minus}"]
    if abs(spread) < 0.1:
        raise ParameterError("comparator.sp: the far evaluations are not far apart")
    ratio = (figures[f"kick_difference_{plus}"] - figures[f"kick_difference_{minus}"]) / spread

    windows = {}
    for common, m in TIMED.items():
        window = figures[f"integration_{m}"]
        if not 0 < window < DECISION_PERIOD / 2:
            raise ParameterError(f"comparator.sp: integration time {window} s at {common} "
                                 f"is not within an evaluation")
        windows[common] = window
    return {
        "comparator_offset_0v9_v": figures["comparator_offset_low_v"],
        "comparator_offset_1v35_v": figures["comparator_offset_high_v"],
        "kick_cm_v": kick_cm,
        "kick_ratio": ratio,
    }, windows, seconds


def comparator_noise(folder, values, windows):
    text, seconds = run_deck("comparator_noise.sp", folder, values)
    if "Using SPARSE 1.3" not in text or "Using KLU" in text:
        raise ParameterError("comparator_noise.sp: the noise runs must use Sparse 1.3, not KLU")
    noise = {}
    for common, window in windows.items():
        frequency, output, density = read_spectrum(folder / f"noise_{common}.txt")
        noise[common] = window_noise(frequency, output, density, window)
    return noise, seconds


def comparator_mismatch(folder, values, header, count=COMPARATOR_SAMPLES, first_seed=FIRST_SEED):
    """Offsets against common mode of `count` comparators under the kit's mismatch, one run each.

    One deck with many comparators would share the model parsing, but its run
    time grows much faster than the count (Design failures).
    """
    side = f"{plate_side(Path(values['SIGNOFF_NETLIST']).read_text()):.4f}"
    names = [f"comparator_{kind}_{j}_v" for j in range(len(COMMON_MODES)) for kind in ("common", "offset")]
    names += [f"comparator_late_{j}" for j in range(len(COMMON_MODES))]
    table = []
    seconds = 0.0
    for k in range(count):
        path = folder / f"mismatch_header_{k}.spice"
        path.write_text(mismatch_header(header, first_seed + k))
        deck_values = dict(values, MISMATCH_HEADER=str(path), PLATE_SIDE=side)
        deck_values.update(search_schedule(COMMON_MODES))
        deck = f"comparator_mismatch_{k}.sp"
        text, run_seconds = run_deck("comparator_mismatch.sp", folder, deck_values, written=deck)
        try:
            table.append(offset_row(read_figures(text, names, deck), COMMON_MODES))
        except ParameterError as error:
            raise ParameterError(f"{deck}: {error}") from None
        seconds += run_seconds
    return table, seconds


def table_lines(table, commons):
    """Lines of the comparators' offset table for the parameter file."""
    lines = [f"comparator_samples = {len(table)}", f"comparator_commons = {len(commons)}"]
    lines += [f"comparator_common_{j}_v = {common:.10g}" for j, common in enumerate(commons)]
    lines += [f"comparator_{k}_offset_{j}_v = {offset:.10g}"
              for k, offsets in enumerate(table) for j, offset in enumerate(offsets)]
    return lines


def check_table(table, commons):
    """Raise on an offset table that the model cannot use."""
    if len(commons) < 3 or any(b <= a for a, b in zip(commons, commons[1:])):
        raise ParameterError(f"the common modes {commons} must be three or more, rising")
    for k, offsets in enumerate(table):
        if len(offsets) != len(commons):
            raise ParameterError(f"comparator {k} has {len(offsets)} offsets for {len(commons)} common modes")
        for offset in offsets:
            if not (math.isfinite(offset) and abs(offset) < 0.06):
                raise ParameterError(f"comparator {k} has an offset of {offset} V")


def main(argv):
    arguments = argv[1:]
    mismatch = "--comparators" in arguments
    arguments = [argument for argument in arguments if argument != "--comparators"]
    if len(arguments) != 1:
        print("usage: parameters.py [--comparators] FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0]).resolve()
    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run inside a signoff command bench",
              file=sys.stderr)
        return 1
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "params.txt").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        temperature_c = float(environment["SIGNOFF_TEMP"])
        width, length = unit_size(Path(environment["SIGNOFF_NETLIST"]).read_text())
        values = {
            "SIGNOFF_HEADER": environment["SIGNOFF_HEADER"],
            "SIGNOFF_NETLIST": environment["SIGNOFF_NETLIST"],
            "ROOT": str(ROOT),
            "UNIT_W": width,
            "UNIT_L": length,
        }
        print(f"model parameters at {environment['SIGNOFF_CORNER']} in {folder}", flush=True)

        # each deck in turn, one ngspice at a time
        parameters = {}
        times = {}
        found, times["top_plate"] = top_plate(folder, values, temperature_c)
        parameters.update(found)
        found, windows, times["comparator"] = comparator(folder, values)
        parameters.update(found)
        noise, times["comparator_noise"] = comparator_noise(folder, values, windows)
        parameters["comparator_noise_v"] = largest(noise.values())
        found, residual, times["sampler"] = sampler(folder, values)
        parameters.update(found)
        found, times["weights"] = weights(folder, values)
        parameters.update(found)
        check_ranges(parameters)

        # mismatched comparators, for the model's draws only
        table = []
        if mismatch:
            check_coverage(COMMON_MODES, parameters)
            header = Path(environment["SIGNOFF_HEADER"]).read_text()
            table, times["comparator_mismatch"] = comparator_mismatch(folder, values, header)
            check_table(table, COMMON_MODES)
            shifts = offset_shift(table, COMMON_MODES)
            worst_index, worst_shift = worst_magnitude(shifts)
    except (OSError, ValueError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # figures beside the parameters
    for common, window in windows.items():
        print(f"integration_{common}_ns = {window * 1e9:.4g}")
        print(f"comparator_noise_{common}_v = {noise[common]:.6g}")
    print(f"sampler_fit_residual_v = {residual:.6g}")
    print(f"alpha_vref_v = {alpha_vref(parameters):.5f}")
    for deck, seconds in times.items():
        print(f"{deck} deck: {seconds:.1f} s")
    print(f"ngspice in all: {sum(times.values()):.1f} s")

    # offset shift of the mismatched comparators from 0.9 V to 1.35 V
    if table:
        print(f"comparator_samples = {len(table)}")
        print(f"comparator_shift_sigma_mv = {1e3 * sample_sigma(shifts):.4f}")
        print(f"comparator_shift_worst_mv = {1e3 * worst_shift:.4f}")
        print(f"comparator_shift_worst_comparator = {worst_index}")

    # The table goes to the file only, to keep the log's figures few.
    lines = [f"{name} = {parameters[name]:.10g}" for name in INTERFACE]
    (folder / "params.txt").write_text("\n".join(lines + table_lines(table, COMMON_MODES)) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
