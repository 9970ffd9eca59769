"""Hulmux behavioural model"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from hulmux import measure

COMPARATORS = measure.CODES - 1
SEGMENTS = measure.CODES
YIELD_DNL_LSB = 0.75

# kit mismatch coefficients, sg13_lv MOS (sg13g2_lv_*_delvto_mm, _factuo_mm, _dw_mm, _dl_mm)
# The kit draws delvto and factuo with coefficient / sqrt(W*L in um2) and dw, dl as absolute widths and lengths.
MOS_MISMATCH = {
    "pmos": {"delvto": 2.2e-3, "factuo": 3.3e-3, "dw": 4e-9, "dl": 2e-9},
    "nmos": {"delvto": 3.9e-3, "factuo": 5.0e-3, "dw": 4e-9, "dl": 2e-9},
}

# kit mismatch coefficients, rppd (smm_rsh in % um, smm_w and smm_l in um^1.5)
# r3_cmc draws the sheet resistance with smm_rsh / sqrt(W*L), the width with smm_w / sqrt(L) and the length
# with smm_l / sqrt(W), all in um.
RPPD_MISMATCH = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}

# long coherent sine record for the ENOB, 1855 cycles in 4096 samples, 90.58 MHz at 200 MS/s
# The cycles are odd, so prime to the length. On 64 samples the figure moves by a tenth of a bit or more with
# the sampling instant alone, so the draws use this record.
RECORD_SAMPLES = 4096
RECORD_CYCLES = 1855

# short record of the power and sine benches, 29 cycles in 64 samples
# Its input phases repeat when the first instant moves by 1/29 of a clock period, so 200 steps over one period
# land on 200 distinct points of that pattern.
SHORT_SAMPLES = 64
SHORT_CYCLES = 29
INSTANT_STEPS = 200

# slow ramp for the static figures
# 256 samples an LSB read every DNL within 0.004 LSB, so a draw at 0.74 LSB and one at 0.76 fall on their own
# sides of the yield's limit; at 64 an LSB both can read 0.75.
RAMP_SAMPLES_PER_LSB = 256
RAMP_MARGIN_LSB = 2

DEFAULT_SEED = 1729

REQUIRED = {
    "vrefn_v": float, "vrefp_v": float, "fclk_hz": float,
    "ladder_bottom_v": float, "ladder_top_v": float, "taps_v": list, "segments": list,
    "preamp_gain": float, "pole_hz": list, "noise_v": float,
    "nominal_offset_v": float, "offset_terms": list,
}
TERM_KEYS = {"device": str, "kind": str, "type": str, "w_m": float, "l_m": float,
             "perturbation": float, "shift_v": float}
KINDS = {"threshold", "width", "length", "resistance"}


class ModelError(ValueError):
    """A parameter file or a request that the model cannot work from."""


# parameter file
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _checked(record, keys, where):
    if not isinstance(record, dict):
        raise ModelError(f"{where}: expected a table")
    result = {}
    for key, kind in keys.items():
        if key not in record:
            raise ModelError(f"{where}: key {key} is missing")
        value = record[key]
        if kind is float:
            result[key] = _number(value, f"{where} {key}")
        elif not isinstance(value, kind):
            raise ModelError(f"{where} {key}: expected {kind.__name__}")
        else:
            result[key] = value
    return result


def check_parameters(record, where="parameters"):
    """Block figures with every key present, every number finite and every list of its length."""
    parameters = _checked(record, REQUIRED, where)
    parameters["taps_v"] = np.array([_number(value, f"{where} taps_v") for value in parameters["taps_v"]])
    if len(parameters["taps_v"]) != COMPARATORS:
        raise ModelError(f"{where}: {len(parameters['taps_v'])} taps, expected {COMPARATORS}")
    parameters["pole_hz"] = np.array([_number(value, f"{where} pole_hz") for value in parameters["pole_hz"]])
    if len(parameters["pole_hz"]) != COMPARATORS or np.any(parameters["pole_hz"] <= 0):
        raise ModelError(f"{where}: pole_hz needs {COMPARATORS} positive poles")
    segments = [_checked(segment, {"w_m": float, "l_m": float}, f"{where} segment")
                for segment in parameters["segments"]]
    if len(segments) != SEGMENTS:
        raise ModelError(f"{where}: {len(segments)} ladder segments, expected {SEGMENTS}")
    parameters["segments"] = segments
    terms = [_checked(term, TERM_KEYS, f"{where} term") for term in parameters["offset_terms"]]
    for term in terms:
        if term["kind"] not in KINDS or term["type"] not in ("pmos", "nmos", "rppd"):
            raise ModelError(f"{where}: term {term['device']} of kind {term['kind']} on {term['type']}")
        if term["perturbation"] == 0:
            raise ModelError(f"{where}: term {term['device']} {term['kind']} has no perturbation")
    parameters["offset_terms"] = terms
    if not parameters["ladder_bottom_v"] < parameters["taps_v"][0] or \
            not np.all(np.diff(parameters["taps_v"]) > 0) or not parameters["taps_v"][-1] < parameters["ladder_top_v"]:
        raise ModelError(f"{where}: the ladder voltages do not rise from bottom to top")
    if parameters["noise_v"] < 0 or parameters["fclk_hz"] <= 0 or parameters["vrefp_v"] <= parameters["vrefn_v"]:
        raise ModelError(f"{where}: noise, clock or references out of range")
    return parameters


def read_parameters(path):
    """Block figures from the file that the bench wrote, checked."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise ModelError(f"{path}: not a valid parameter file ({error})") from error
    return check_parameters(record, str(path))


def write_parameters(path, parameters):
    """Write block figures; lists of numbers become plain lists."""
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in parameters.items()}
    check_parameters(json.loads(json.dumps(record)), str(path))
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


# ladder
def segment_sigma(w_m, l_m):
    """Relative sigma of one rppd segment's resistance.

    Sheet, width and length terms are all applied to the whole segment, contacts included, which
    overstates the mismatch of a short segment a little.
    """
    w, l = w_m * 1e6, l_m * 1e6
    sheet = RPPD_MISMATCH["smm_rsh"] / 100 / math.sqrt(w * l)
    width = RPPD_MISMATCH["smm_w"] / math.sqrt(l) / w
    length = RPPD_MISMATCH["smm_l"] / math.sqrt(w) / l
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def ladder_taps(bottom, top, resistances):
    """Tap voltages of a string of resistances between its two end voltages.

    The ends are held at their nominal voltages, so a change of total resistance does not move them;
    the reference and switch resistances in series make that a common gain error, which DNL ignores.
    """
    resistances = np.asarray(resistances, float)
    share = np.cumsum(resistances, axis=-1)[..., :-1] / np.sum(resistances, axis=-1, keepdims=True)
    return bottom + (top - bottom) * share


def nominal_resistances(parameters):
    """Segment resistances in proportion, from the drops of the nominal DC run."""
    voltages = np.concatenate(([parameters["ladder_bottom_v"]], parameters["taps_v"], [parameters["ladder_top_v"]]))
    return np.diff(voltages)


# comparator offset
def term_sigmas(term):
    """Kit sigmas of one term in the units of its perturbation."""
    w_um, l_um = term["w_m"] * 1e6, term["l_m"] * 1e6
    if term["kind"] == "resistance":
        return [segment_sigma(term["w_m"], term["l_m"])]
    kit = MOS_MISMATCH[term["type"]]
    area = math.sqrt(w_um * l_um)
    if term["kind"] == "threshold":
        return [kit["delvto"] / area]
    if term["kind"] == "width":
        # the run scales the width, which stands for both the current factor and the width draw
        return [kit["factuo"] / area, kit["dw"] / term["w_m"]]
    return [kit["dl"]]


def offset_contributions(terms):
    """Threshold sigma of each term's device, in volts: sensitivity times kit sigma."""
    result = {}
    for term in terms:
        sensitivity = term["shift_v"] / term["perturbation"]
        for index, sigma in enumerate(term_sigmas(term)):
            name = f"{term['device']}.{term['kind']}" + (".dw" if index else "")
            result[name] = abs(sensitivity) * sigma
    return result


def offset_sigma(terms):
    """Comparator offset sigma, every term in quadrature.

    Each term is one side of a matched pair, so its mirror adds the same variance.
    """
    if not terms:
        raise ModelError("no offset terms to sum")
    contributions = np.array(list(offset_contributions(terms).values()))
    return float(np.sqrt(2 * np.sum(contributions ** 2)))


# converter
def encode(thermometer):
    """Backward successive selection of a thermometer code, comparators along the last axis.

    Each bit picks the next line half way up the remaining range, as the encoder's TCMUX tree does,
    so a bubble gives the encoder's code and not a count of ones.
    """
    thermometer = np.asarray(thermometer, bool)
    code = np.zeros(thermometer.shape[:-1], int)
    for weight in (8, 4, 2, 1):
        line = np.take_along_axis(thermometer, (code + weight - 1)[..., None], axis=-1)[..., 0]
        code = code + weight * line
    return code


def ramp_levels(parameters):
    """Input levels of a slow ramp from below vrefn to above vrefp."""
    lsb = (parameters["vrefp_v"] - parameters["vrefn_v"]) / measure.CODES
    start = parameters["vrefn_v"] - RAMP_MARGIN_LSB * lsb
    stop = parameters["vrefp_v"] + RAMP_MARGIN_LSB * lsb
    count = int(round((stop - start) / lsb * RAMP_SAMPLES_PER_LSB))
    return np.linspace(start, stop, count)


def static_figures(thresholds, levels):
    """Missing codes and DNL of codes 1 to 14 from a slow ramp, as the ramp bench reads them."""
    codes = encode(levels[:, None] > thresholds[None, :])
    missing = measure.missing_codes(codes)
    transitions = measure.transition_levels(levels, codes)
    return missing, measure.dnl(transitions)


def sine_at(parameters, instants, frequency):
    """Input seen by each comparator's decision at the given instants, after its preamp pole, samples by comparators.

    The sine spans vrefn to vrefp with zero phase at time zero, as the sine bench's source does. A single
    pole in steady state scales and delays it, and the tap on the other input is DC.
    """
    middle = 0.5 * (parameters["vrefp_v"] + parameters["vrefn_v"])
    amplitude = 0.5 * (parameters["vrefp_v"] - parameters["vrefn_v"])
    ratio = frequency / parameters["pole_hz"]
    gain = 1 / np.sqrt(1 + ratio ** 2)
    delay = np.arctan(ratio)
    phase = 2 * np.pi * frequency * np.asarray(instants, float)
    return middle + amplitude * gain[None, :] * np.sin(phase[:, None] - delay[None, :])


def record(parameters, samples=RECORD_SAMPLES, cycles=RECORD_CYCLES, start=0.0):
    """Comparator inputs of a coherent record, one sample a clock period from start."""
    period = 1 / parameters["fclk_hz"]
    return sine_at(parameters, start + period * np.arange(samples), cycles / samples * parameters["fclk_hz"])


def dynamic_enob(thresholds, filtered, noise_v, generator, cycles=RECORD_CYCLES):
    """ENOB of a coherent record with each decision's own noise."""
    noise = noise_v * generator.standard_normal(filtered.shape)
    codes = encode(filtered + noise > thresholds[None, :])
    return measure.coherent_enob(codes, cycles)


def nominal_enob(parameters, samples=RECORD_SAMPLES, cycles=RECORD_CYCLES, start=0.0):
    """ENOB of the model without mismatch or noise on a coherent record."""
    codes = encode(record(parameters, samples, cycles, start) > nominal_levels(parameters)[None, :])
    return measure.coherent_enob(codes, cycles)


def short_record_spread(parameters, steps=INSTANT_STEPS):
    """Least and greatest nominal ENOB of the short record, its first instant swept over one clock period."""
    period = 1 / parameters["fclk_hz"]
    starts = period * np.arange(steps) / steps
    enobs = [nominal_enob(parameters, SHORT_SAMPLES, SHORT_CYCLES, start) for start in starts]
    return min(enobs), max(enobs)


def enob_at(parameters, instants, cycles=SHORT_CYCLES):
    """ENOB of the nominal model, without noise, on the sine bench's input sampled at the given instants.

    The instants are a transistor run's own sampling edges, so that both sides read the same input levels.
    The input holds the given cycles over the record at the parameters' clock, as in the sine bench.
    """
    instants = np.asarray(instants, float)
    if instants.ndim != 1 or len(instants) < 16 or not np.all(np.isfinite(instants)):
        raise ModelError("the record needs at least 16 finite sampling instants")
    steps = np.diff(instants) * parameters["fclk_hz"]
    if np.any(np.abs(steps - 1) > 0.01):
        raise ModelError("the sampling instants are not one clock period apart")
    frequency = cycles / len(instants) * parameters["fclk_hz"]
    codes = encode(sine_at(parameters, instants, frequency) > nominal_levels(parameters)[None, :])
    return measure.coherent_enob(codes, cycles)


def read_instants(path):
    """Sampling instants and codes of a sine bench's record (time, input level and code on each line)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise ModelError(f"{path}: not a record of sampling instants ({error})") from error
    if table.shape[1] != 3 or len(table) < 16:
        raise ModelError(f"{path}: expected at least 16 lines of time, input level and code")
    return table[:, 0], table[:, 2].astype(int)


def seed():
    """Fixed seed, moved by the run's sample seed where one is set."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return DEFAULT_SEED
    try:
        return DEFAULT_SEED + int(text)
    except ValueError as error:
        raise ModelError(f"SIGNOFF_SEED {text!r} is not an integer") from error


def draw(parameters, generator, sigma_v):
    """Thresholds of one draw of ladder segment resistances and comparator offsets."""
    sigmas = np.array([segment_sigma(segment["w_m"], segment["l_m"]) for segment in parameters["segments"]])
    drawn = nominal_resistances(parameters) * (1 + sigmas * generator.standard_normal(SEGMENTS))
    taps = ladder_taps(parameters["ladder_bottom_v"], parameters["ladder_top_v"], drawn)
    return taps + parameters["nominal_offset_v"] + sigma_v * generator.standard_normal(COMPARATORS)


def judged(thresholds, levels):
    """Worst |DNL| of a draw, and whether it counts towards the yield."""
    missing, dnl = static_figures(thresholds, levels)
    largest = float(np.max(np.abs(dnl)))
    return largest, missing == 0 and largest <= YIELD_DNL_LSB


def monte_carlo(parameters, draws, random_seed, sigma_v=None):
    """Draws of ladder and offset mismatch: yield, median ENOB and the median draw's worst DNL."""
    if draws < 1:
        raise ModelError("the model needs at least one draw")
    generator = np.random.default_rng(random_seed)
    sigma_v = offset_sigma(parameters["offset_terms"]) if sigma_v is None else sigma_v
    levels = ramp_levels(parameters)
    filtered = record(parameters)

    good, enobs, worst = 0, [], []
    for _ in range(draws):
        thresholds = draw(parameters, generator, sigma_v)

        # measure the static and dynamic figures
        largest, passed = judged(thresholds, levels)
        good += passed
        worst.append(largest)
        enobs.append(dynamic_enob(thresholds, filtered, parameters["noise_v"], generator))

    return {"yield_pct": 100.0 * good / draws, "draws": draws, "sigma_v": sigma_v,
            "enob_median": float(np.median(enobs)), "dnl_median_lsb": float(np.median(worst))}


def nominal_levels(parameters):
    """Transition levels without mismatch: nominal taps plus the nominal comparator offset."""
    return parameters["taps_v"] + parameters["nominal_offset_v"]


def pole_response(times, values, when, pole_hz):
    """A piecewise-linear input through single poles, read at the given times, one column a pole.

    The response starts settled at the first value, and the input holds its last value after the last time.
    Each linear piece is solved exactly, so the result does not depend on a time step.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    when, tau = np.asarray(when, float), 1 / (2 * np.pi * np.asarray(pole_hz, float))
    if len(times) < 2 or len(times) != len(values) or np.any(np.diff(times) <= 0):
        raise ModelError("the input needs rising times with one value each")
    if len(when) == 0 or np.any(np.diff(when) < 0) or when[0] < times[0]:
        raise ModelError("the read times must rise and start inside the input")

    grid = np.union1d(times, when)
    inputs = np.interp(grid, times, values)
    output = np.full(tau.shape, inputs[0])
    result = np.empty((len(when), len(tau)))
    reads = np.searchsorted(grid, when)
    for index in range(len(grid)):
        if index:
            span = grid[index] - grid[index - 1]
            slope = (inputs[index] - inputs[index - 1]) / span
            lag = slope * tau
            output = inputs[index] - lag + (output - inputs[index - 1] + lag) * np.exp(-span / tau)
        result[reads == index] = output
    return result


def nominal_codes(parameters, times, values, when):
    """Codes of the converter without mismatch or noise for a piecewise-linear input, decided at the given times."""
    filtered = pole_response(times, values, when, parameters["pole_hz"])
    return encode(filtered > nominal_levels(parameters)[None, :])


def show(name, value):
    print(f"{name} = {value:.6g}")


def report(parameters, draws, random_seed):
    """Print the model's figures."""
    for name, value in sorted(offset_contributions(parameters["offset_terms"]).items(), key=lambda item: -item[1]):
        print(f"offset term {name}: {1e3 * value:.4f} mV (one side of its pair)")
    result = monte_carlo(parameters, draws, random_seed)
    print(f"seed {random_seed}, {draws} draws")
    print("noise: an estimate from .noise of the preamp into its latch; ngspice has no periodic noise analysis "
          "and its devices are silent in transient, so the latch's own noise is not included")
    print(f"ENOB: median over the draws of a {RECORD_SAMPLES}-sample coherent record, {RECORD_CYCLES} cycles "
          f"({1e-6 * RECORD_CYCLES / RECORD_SAMPLES * parameters['fclk_hz']:.2f} MHz), full scale; the short record "
          f"of {SHORT_SAMPLES} samples on the nominal model, its first instant swept over a clock period in "
          f"{INSTANT_STEPS} steps")
    shortest, longest = short_record_spread(parameters)
    show("nominal_offset_mv", 1e3 * parameters["nominal_offset_v"])
    show("offset_sigma_mv", 1e3 * result["sigma_v"])
    show("noise_mv", 1e3 * parameters["noise_v"])
    show("yield_pct", result["yield_pct"])
    show("draws", result["draws"])
    show("enob_bits", result["enob_median"])
    show("enob_nominal_bits", nominal_enob(parameters))
    show("enob64_min_bits", shortest)
    show("enob64_max_bits", longest)
    show("dnl_max_lsb_median", result["dnl_median_lsb"])
    return result


def compare(parameters, path):
    """Print the model's ENOB at a transistor record's own instants beside that record's ENOB."""
    instants, codes = read_instants(path)
    print(f"{len(instants)} sampling instants from {path}, {SHORT_CYCLES} cycles")
    show("transistor_enob_bits", measure.coherent_enob(codes, SHORT_CYCLES))
    show("model_enob_at_instants_bits", enob_at(parameters, instants))


def main(argv):
    if len(argv) != 2 and not (len(argv) == 3 and argv[1] == "--at"):
        print("usage: python3 -m hulmux.model PARAMETER_FILE DRAWS\n"
              "       python3 -m hulmux.model PARAMETER_FILE --at SINE_CODES", file=sys.stderr)
        return 2
    try:
        if len(argv) == 3:
            compare(read_parameters(argv[0]), argv[2])
        else:
            report(read_parameters(argv[0]), int(argv[1]), seed())
    except (ModelError, measure.MeasureError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
