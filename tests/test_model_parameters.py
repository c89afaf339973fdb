import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from model import parameters
from model.parameters import ParameterError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model_parameters")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def ideal_weights(lsb_p, lsb_n):
    weights = {}
    for bit in parameters.BITS:
        weights[f"weight_p{bit}_v"] = lsb_p * 2 ** bit
        weights[f"weight_n{bit}_v"] = lsb_n * 2 ** bit
    return weights


def conversion(start, weights, first_side):
    """Held differences at ten decision instants of a conversion with these weights."""
    held = [start]
    side = first_side
    for bit in parameters.BITS:
        weight = weights[f"weight_{side}{bit}_v"]
        held.append(held[-1] + (weight if side == "p" else -weight))
        side = "n" if side == "p" else "p"
    return held


def valid_parameters():
    values = {name: 0.0 for name in parameters.INTERFACE}
    values.update(ideal_weights(1.6729e-3, 1.6731e-3))
    values.update({
        "reference_v": 1.2, "sampler_a1": 0.9998, "attenuation": 0.7138,
        "top_capacitance_f": 3.905e-12, "ktc_v": 4.6e-5, "unit_capacitance_f": 5.445e-15,
        "unit_sigma": 2.85e-3, "comparator_noise_v": 2.9e-4, "kick_cm_v": -1.6e-3,
        "kick_ratio": -1.6e-3,
    })
    return values


# sampler fit

def test_cubic_fit_returns_known_coefficients_with_their_signs():
    source = np.linspace(-0.8, 0.8, 9)
    held = 1e-4 + 0.9998 * source - 2e-3 * source ** 2 + 5e-3 * source ** 3
    (a0, a1, a2, a3), residual = parameters.fit_cubic(source, held)
    assert a0 == pytest.approx(1e-4, abs=1e-12)
    assert a1 == pytest.approx(0.9998, abs=1e-12)
    assert a2 == pytest.approx(-2e-3, abs=1e-12)
    assert a3 == pytest.approx(5e-3, abs=1e-12)
    assert residual < 1e-12


def test_cubic_fit_worst_residual_sees_one_bad_level():
    source = np.linspace(-0.8, 0.8, 9)
    held = 0.9998 * source
    held[4] += 10e-6
    _, residual = parameters.fit_cubic(source, held)
    assert 5e-6 < residual < 10e-6


def test_cubic_fit_needs_five_levels():
    with pytest.raises(ParameterError):
        parameters.fit_cubic([-0.8, -0.4, 0.4, 0.8], [-0.8, -0.4, 0.4, 0.8])


def test_cubic_fit_refuses_a_value_that_is_not_a_number():
    source = np.linspace(-0.8, 0.8, 9)
    held = source.copy()
    held[3] = math.nan
    with pytest.raises(ParameterError):
        parameters.fit_cubic(source, held)


# feedthrough

def test_feedthrough_per_volt_less_the_unstepped_drift():
    # +0.4 V and -0.4 V steps with 4.8e-4 of feedthrough on drifts of their own
    stepped = [(-5e-7 + 4.8e-4 * 0.4, -5e-7, 0.4), (3e-7 - 4.8e-4 * 0.4, 3e-7, -0.4)]
    assert parameters.feedthrough(stepped) == pytest.approx(4.8e-4, rel=1e-9)


def test_feedthrough_keeps_its_sign():
    stepped = [(-2e-4, 0.0, 0.4), (2e-4, 0.0, -0.4)]
    assert parameters.feedthrough(stepped) == pytest.approx(-5e-4, rel=1e-9)


def test_feedthrough_refuses_a_missing_step():
    with pytest.raises(ParameterError):
        parameters.feedthrough([(1e-4, 0.0, 0.0)])


# bit weights

def test_weights_from_both_conversions():
    known = ideal_weights(1.6729e-3, 1.6731e-3)
    known["weight_p8_v"] *= 1.001
    known["weight_n3_v"] *= 0.999
    found = parameters.bit_weights(conversion(-0.286, known, "p"), "p")
    found.update(parameters.bit_weights(conversion(0.286, known, "n"), "n"))
    assert set(found) == set(known)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-9)


def test_weights_of_the_wrong_path_are_negative_and_refused():
    known = ideal_weights(1.6729e-3, 1.6729e-3)
    found = parameters.bit_weights(conversion(-0.286, known, "p"), "n")
    found.update(parameters.bit_weights(conversion(0.286, known, "n"), "p"))
    assert found["weight_n8_v"] < 0
    with pytest.raises(ParameterError):
        parameters.check_binary(found)


def test_weights_need_ten_readings():
    with pytest.raises(ParameterError):
        parameters.bit_weights([0.0] * 9, "p")


def test_binary_weights_pass():
    parameters.check_binary(ideal_weights(1.6729e-3, 1.6731e-3))


@pytest.mark.parametrize("name, factor", [("weight_p5_v", 2.0), ("weight_n0_v", 0.5),
                                          ("weight_n7_v", 0.0)])
def test_weights_that_are_not_binary_fail(name, factor):
    weights = ideal_weights(1.6729e-3, 1.6731e-3)
    weights[name] *= factor
    with pytest.raises(ParameterError):
        parameters.check_binary(weights)


def test_attenuation_of_ideal_weights():
    alpha = 0.7138
    lsb = alpha * 1.2 / parameters.ARRAY_UNITS
    assert parameters.attenuation(ideal_weights(lsb, lsb), 1.2) == pytest.approx(alpha, rel=1e-12)


def test_attenuation_is_the_mean_of_both_sides():
    lsb = 0.7 * 1.2 / 512
    weights = ideal_weights(lsb * 0.99, lsb * 1.01)
    assert parameters.attenuation(weights, 1.2) == pytest.approx(0.7, rel=1e-12)


# capacitors

def test_ktc_of_two_plates():
    # sqrt(2 k T / C) at 27 C and 3.905 pF
    assert parameters.ktc_noise(3.905e-12, 27) == pytest.approx(4.606969e-5, rel=1e-6)


def test_ktc_falls_with_capacitance_and_rises_with_temperature():
    assert parameters.ktc_noise(4e-12, 27) == pytest.approx(
        parameters.ktc_noise(1e-12, 27) / 2, rel=1e-12)
    assert parameters.ktc_noise(4e-12, 85) > parameters.ktc_noise(4e-12, -40)


def test_ktc_refuses_a_capacitance_that_is_not_positive():
    with pytest.raises(ParameterError):
        parameters.ktc_noise(-3.9e-12, 27)


def test_unit_sigma_of_a_drawn_unit():
    # 0.47 %um over the square root of 1.65 um by 1.65 um
    assert parameters.unit_sigma(4.7e-3, 1.65 * 1.65) == pytest.approx(2.848485e-3, rel=1e-6)


def test_unit_sigma_refuses_no_area():
    with pytest.raises(ParameterError):
        parameters.unit_sigma(4.7e-3, 0.0)


def test_unit_size_from_the_cdac_netlist():
    with open(os.path.join(ROOT, "circuit", "cdac.sp")) as handle:
        assert parameters.unit_size(handle.read()) == (1.5, 1.5)


def test_unit_size_refuses_units_of_two_sizes():
    netlist = (".subckt cdac top b vss\n"
               "xunit0_0 top b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5\n"
               "xunit0_1 top b sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5\n"
               ".ends cdac\n")
    with pytest.raises(ParameterError):
        parameters.unit_size(netlist)


def test_unit_size_refuses_a_netlist_without_the_array():
    with pytest.raises(ParameterError):
        parameters.unit_size(".subckt comparator inp inn\n.ends comparator\n")


# comparator noise

def white_spectrum(density, gain):
    frequency = np.geomspace(1e3, 1e11, 161)
    return frequency, np.full(frequency.size, density * gain), np.full(frequency.size, density)


def test_white_noise_over_the_window_bandwidth():
    window = 4.7e-9
    frequency, output, density = white_spectrum(16.5e-9, 227.0)
    expected = 16.5e-9 * math.sqrt(1 / (2 * window))
    assert parameters.window_noise(frequency, output, density, window) == pytest.approx(
        expected, rel=3e-3)


def test_flicker_adds_to_the_window_noise():
    window = 4.7e-9
    frequency, output, density = white_spectrum(16.5e-9, 227.0)
    flicker = np.sqrt(1 + 1e8 / frequency)
    white = parameters.window_noise(frequency, output, density, window)
    assert parameters.window_noise(frequency, output * flicker, density * flicker,
                                   window) > 1.5 * white


def test_window_noise_is_referred_by_the_low_frequency_gain():
    window = 2e-9
    frequency, output, density = white_spectrum(12e-9, 425.0)
    referred = parameters.window_noise(frequency, output, density, window)
    assert parameters.window_noise(frequency, 2 * output, 2 * density, window) == pytest.approx(
        2 * referred, rel=1e-12)
    assert parameters.window_noise(frequency, 2 * output, density, window) == pytest.approx(
        referred, rel=1e-12)

    # a gain that rises far above the window's bandwidth does not refer the noise
    rising = np.where(frequency > 1e10, density / 4, density)
    assert parameters.window_noise(frequency, output, rising, window) == pytest.approx(
        referred, rel=1e-12)


def test_window_noise_needs_a_grid_past_the_window():
    frequency = np.geomspace(1e3, 1e9, 121)
    output = np.full(frequency.size, 1e-6)
    with pytest.raises(ParameterError):
        parameters.window_noise(frequency, output, output / 200, 4.7e-9)


@pytest.mark.parametrize("values", [[2.5e-4, 2.9e-4], [2.9e-4, 2.5e-4]])
def test_the_larger_noise_is_picked_in_either_order(values):
    assert parameters.largest(values) == 2.9e-4


def test_noise_spectrum_is_read():
    frequency, output, density = parameters.read_spectrum(os.path.join(CASES, "noise_spectrum.txt"))
    assert frequency.size == 12
    assert frequency[0] == 1e3
    assert output[0] / density[0] == pytest.approx(227.07, rel=1e-4)


def test_garbled_noise_spectrum_fails():
    with pytest.raises(ParameterError):
        parameters.read_spectrum(os.path.join(CASES, "noise_spectrum_garbled.txt"))


def test_short_or_missing_noise_spectrum_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(case("noise_spectrum.txt").splitlines(keepends=True)[:5]))
    with pytest.raises(ParameterError):
        parameters.read_spectrum(short)
    with pytest.raises(ParameterError):
        parameters.read_spectrum(tmp_path / "absent.txt")


# ngspice output

def test_figures_are_read_from_a_run():
    figures = parameters.read_figures(case("weights_run.log"),
                                      ["weights_low_1", "weights_high_10", "reference_v"])
    assert figures == {"weights_low_1": -0.2859368, "weights_high_10": -1.795667e-4,
                       "reference_v": 1.2}


def test_a_run_is_clean():
    parameters.check_log(case("weights_run.log"))


def test_a_failed_measure_fails():
    with pytest.raises(ParameterError):
        parameters.check_log(case("weights_failed_measure.log"))


@pytest.mark.parametrize("line", ["Error: Can't evaluate \"held\"",
                                  "Warning from checkvalid: vector x is not available or has zero length.",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06"])
def test_ngspice_errors_fail(line):
    with pytest.raises(ParameterError):
        parameters.check_log("weights_low_1 = 1.0\n" + line + "\n")


def test_a_missing_figure_fails():
    with pytest.raises(ParameterError):
        parameters.read_figures(case("weights_run.log"), ["weights_low_11"])


@pytest.mark.parametrize("value", ["1.0,0.0", "nan", "1.2.3"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ParameterError):
        parameters.read_figures(f"reference_v = {value}\n", ["reference_v"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(ParameterError):
        parameters.read_figures("reference_v = 1.2\nreference_v = 1.3\n", ["reference_v"])


# decks and parameters

def test_tokens_are_filled_and_unknown_ones_fail():
    deck = parameters.substitute(".include $SIGNOFF_HEADER\nw=$UNIT_W\n",
                                 {"SIGNOFF_HEADER": "/tmp/h.spice", "UNIT_W": 1.5})
    assert deck == ".include /tmp/h.spice\nw=1.5\n"
    with pytest.raises(ParameterError):
        parameters.substitute(".include $SIGNOFF_NETLIST\n", {"SIGNOFF_HEADER": "/tmp/h.spice"})


@pytest.mark.parametrize("name", sorted(os.listdir(os.path.join(ROOT, "model", "decks"))))
def test_each_deck_has_a_title_the_cells_and_one_thread(name):
    with open(os.path.join(ROOT, "model", "decks", name)) as handle:
        text = handle.read()
    assert text.startswith("* ")
    header = "$MISMATCH_HEADER" if name == "comparator_mismatch.sp" else "$SIGNOFF_HEADER"
    assert f".include {header}" in text and ".include $SIGNOFF_NETLIST" in text
    assert "set num_threads=1" in text


def test_the_noise_deck_leaves_klu_off():
    with open(os.path.join(ROOT, "model", "decks", "comparator_noise.sp")) as handle:
        assert ".options sparse" in handle.read()


def test_the_interface_has_every_name_once():
    assert len(parameters.INTERFACE) == len(set(parameters.INTERFACE)) == 34


def test_valid_parameters_pass():
    parameters.check_ranges(valid_parameters())


@pytest.mark.parametrize("name, value", [("top_capacitance_f", -3.9e-12), ("unit_sigma", 0.0),
                                         ("comparator_noise_v", math.nan), ("attenuation", 1.3),
                                         ("weight_p0_v", -1.6e-3)])
def test_parameters_out_of_range_fail(name, value):
    values = valid_parameters()
    values[name] = value
    with pytest.raises(ParameterError):
        parameters.check_ranges(values)


def test_a_missing_parameter_fails():
    values = valid_parameters()
    del values["kick_ratio"]
    with pytest.raises(ParameterError):
        parameters.check_ranges(values)


def test_the_command_fails_outside_a_bench(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "parameters.py"),
                             str(tmp_path)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "params.txt").exists()


# mismatched comparators

HEADER = """* tt_27C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /pdk/parameters_fet_tt.spice
.option seed=1 
.temp 27
"""


def test_the_mismatch_header_switches_mismatch_on_with_its_own_seed():
    text = parameters.mismatch_header(HEADER, 15)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=15\n" in text and "seed=1 " not in text
    assert ".param MC_PR_SWITCH=0" in text and ".temp 27" in text


@pytest.mark.parametrize("line", [".param MC_MM_SWITCH=0\n", ".option seed=1 \n"])
def test_a_header_without_its_mismatch_lines_fails(line):
    with pytest.raises(ParameterError):
        parameters.mismatch_header(HEADER.replace(line, ""), 15)


def test_the_plate_is_as_large_as_the_top_plate_capacitors():
    netlist = (".subckt cdac top b0 vss\n"
               + "".join(f"xunit{i} top b0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5\n" for i in range(3))
               + "xdummy top vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5\n"
               + "xother b0 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n"
               + "cwire_top top vss 15f\n.ends\n")
    # four units of 1.65 um by 1.65 um once widened, so one of 3.3 um less the widening
    assert parameters.plate_side(netlist) == pytest.approx(3.15, abs=1e-9)


def test_the_plate_needs_the_array():
    with pytest.raises(ParameterError):
        parameters.plate_side(".subckt cdac top vss\ncwire top vss 15f\n.ends\n")


def test_the_schedule_of_five_common_modes_is_the_earlier_deck():
    searches = {"first_step": 16e-3, "first_steps": 14, "next_step": 2e-3, "next_steps": 11}
    tokens = parameters.search_schedule([0.9, 1.0, 1.125, 1.25, 1.35], searches)
    assert tokens["COMMON_LEVELS"] == ("0 0.9 939.5n 0.9 940.5n 1 1627n 1 1628n 1.125 "
                                       "2314.5n 1.125 2315.5n 1.25 3002n 1.25 3003n 1.35")
    assert tokens["STOP"] == "3700n"
    assert tokens["COMMON_COUNT"] == 5
    assert (tokens["FIRST_STEP"], tokens["FIRST_STEPS"]) == ("0.016", 14)
    assert (tokens["NEXT_STEP"], tokens["NEXT_STEPS"]) == ("0.002", 11)


def test_the_schedule_moves_each_common_mode_after_its_search():
    searches = {"first_step": 16e-3, "first_steps": 14, "next_step": 0.5e-3, "next_steps": 8}
    tokens = parameters.search_schedule([0.8, 0.9, 1.45], searches)
    # changes 2 ns into cycles 15 and 23; the last offset is read in cycle 31
    assert tokens["COMMON_LEVELS"] == "0 0.8 939.5n 0.8 940.5n 0.9 1439.5n 0.9 1440.5n 1.45"
    assert tokens["STOP"] == "1950n"


def test_the_filled_deck_searches_as_the_script_expects():
    with open(os.path.join(ROOT, "model", "decks", "comparator_mismatch.sp")) as handle:
        template = handle.read()
    values = {"MISMATCH_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "PLATE_SIDE": "40"}
    values.update(parameters.search_schedule(parameters.COMMON_MODES))
    text = parameters.substitute(template, values)
    found = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))
    for name, value in parameters.SEARCHES.items():
        assert float(found[name]) == pytest.approx(value), name
    assert text.count(f"while j < {len(parameters.COMMON_MODES)}\n") == 2


def mismatch_run(offsets, commons=parameters.COMMON_MODES, late=None):
    """Figures of one comparator's mismatch run, as its deck prints them."""
    late = late or [0] * len(commons)
    return "".join(f"comparator_late_{j} = {count!r}\n" for j, count in enumerate(late)) + \
        "".join(f"comparator_common_{j}_v = {common!r}\ncomparator_offset_{j}_v = {offset!r}\n"
                for j, (common, offset) in enumerate(zip(commons, offsets)))


NAMES = [f"comparator_{kind}_{j}_v" for j in range(len(parameters.COMMON_MODES))
         for kind in ("common", "offset")] + \
    [f"comparator_late_{j}" for j in range(len(parameters.COMMON_MODES))]
# comparator 0 (seed 101) at tt_27C_1v80, as its run printed them
RUN_LOG_OFFSETS = [-2.742821e-3, -2.754539e-3, -2.768211e-3, -2.781889e-3, -2.803376e-3, -2.817052e-3,
                   -2.846347e-3]
TABLE = [[9.012e-3, 9.289e-3, 9.565e-3, 9.901e-3, 10.219e-3, 10.482e-3, 10.701e-3],
         [-1.562e-3, -1.474e-3, -1.375e-3, -1.257e-3, -1.145e-3, -1.056e-3, -0.981e-3]]


def test_the_offset_table_is_read_from_the_runs():
    table = [parameters.offset_row(parameters.read_figures(mismatch_run(offsets), NAMES),
                                   parameters.COMMON_MODES) for offsets in TABLE]
    assert table == TABLE
    shifts = parameters.offset_shift(table, parameters.COMMON_MODES)
    assert shifts == pytest.approx([1.193e-3, 0.418e-3], abs=1e-12)


def test_a_run_log_gives_its_offsets():
    figures = parameters.read_figures(case("comparator_mismatch_run.log"), NAMES)
    offsets = parameters.offset_row(figures, parameters.COMMON_MODES)
    assert offsets == pytest.approx(RUN_LOG_OFFSETS, abs=1e-12)


def test_the_five_point_log_of_the_earlier_deck_fails():
    with pytest.raises(ParameterError):
        parameters.read_figures(case("comparator_mismatch_run_five.log"), NAMES)


@pytest.mark.parametrize("j", [0, 3, 6])
def test_a_late_decision_fails(j):
    late = [0] * len(parameters.COMMON_MODES)
    late[j] = 1
    figures = parameters.read_figures(mismatch_run(TABLE[1], late=late), NAMES)
    with pytest.raises(ParameterError, match="late"):
        parameters.offset_row(figures, parameters.COMMON_MODES)


def test_a_missing_sample_fails():
    text = mismatch_run(TABLE[1]).replace("comparator_offset_4_v = -0.001145\n", "")
    with pytest.raises(ParameterError):
        parameters.read_figures(text, NAMES)


@pytest.mark.parametrize("value", ["-0.001145x", "nan", "inf"])
def test_a_garbled_sample_fails(value):
    text = mismatch_run(TABLE[1]).replace("comparator_offset_4_v = -0.001145",
                                          f"comparator_offset_3_v = {value}")
    with pytest.raises(ParameterError):
        parameters.read_figures(text, NAMES)


@pytest.mark.parametrize("j, value", [(0, 31.999e-3), (0, -31.999e-3), (2, -1.474e-3 + 0.999e-3),
                                      (2, -1.474e-3 - 0.999e-3)])
def test_a_search_out_of_reach_fails(j, value):
    offsets = list(TABLE[1])
    offsets[j] = value
    figures = parameters.read_figures(mismatch_run(offsets), NAMES)
    with pytest.raises(ParameterError):
        parameters.offset_row(figures, parameters.COMMON_MODES)


def test_a_search_at_the_wrong_common_mode_fails():
    commons = list(parameters.COMMON_MODES)
    commons[3] = 1.15
    figures = parameters.read_figures(mismatch_run(TABLE[0], commons), NAMES)
    with pytest.raises(ParameterError):
        parameters.offset_row(figures, parameters.COMMON_MODES)


@pytest.mark.parametrize("values, index", [([0.4e-3, -1.2e-3, 0.9e-3], 1), ([0.9e-3, -1.2e-3, 0.4e-3], 1),
                                           ([1.2e-3, -0.4e-3], 0), ([-0.4e-3, 1.2e-3], 1)])
def test_the_worst_shift_is_the_largest_magnitude_in_either_order(values, index):
    assert parameters.worst_magnitude(values) == (index, values[index])


def test_the_table_lines_hold_every_entry():
    lines = parameters.table_lines(TABLE, parameters.COMMON_MODES)
    assert lines[:2] == ["comparator_samples = 2", "comparator_commons = 7"]
    assert "comparator_common_0_v = 0.8" in lines and "comparator_common_6_v = 1.45" in lines
    assert "comparator_1_offset_5_v = -0.001056" in lines
    assert len(lines) == 2 + 7 + 14
    assert parameters.table_lines([], parameters.COMMON_MODES)[0] == "comparator_samples = 0"


@pytest.mark.parametrize("table, commons", [([[1e-3, 1e-3]], [0.9, 1.35]),
                                            ([[1e-3, 1e-3, 0.07]], [0.9, 1.125, 1.35]),
                                            ([[1e-3, 1e-3, 1e-3]], [0.9, 1.35, 1.125])])
def test_an_unusable_table_fails(table, commons):
    with pytest.raises(ParameterError):
        parameters.check_table(table, commons)


def test_the_decisions_span_half_the_larger_weights_above_the_input():
    weights = ideal_weights(1.6729e-3, 1.6731e-3)
    low, high = parameters.decision_commons(weights, 1.0)
    assert low == 1.0
    assert high == pytest.approx(1.0 + 511 * 1.6731e-3 / 2, abs=1e-12)


def test_a_table_over_the_input_range_passes():
    weights = ideal_weights(1.6729e-3, 1.6731e-3)
    parameters.check_coverage(parameters.COMMON_MODES, weights)


@pytest.mark.parametrize("commons", [[0.9, 1.0, 1.125, 1.25, 1.35], [0.8, 0.9, 1.35, 1.42],
                                     [0.81, 0.9, 1.45]])
def test_a_table_short_of_the_input_range_fails(commons):
    # the last decision at an input of 1.0 V sits at 1.4275 V
    weights = ideal_weights(1.6729e-3, 1.6731e-3)
    with pytest.raises(ParameterError, match="do not span"):
        parameters.check_coverage(commons, weights)


def test_alpha_vref_is_the_attenuation_times_the_reference():
    assert parameters.alpha_vref({"attenuation": 0.7138, "reference_v": 1.2}) == pytest.approx(0.85656)


def test_the_shift_sigma_of_known_samples():
    assert parameters.sample_sigma([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(1.1547e-3, rel=1e-4)
    assert parameters.sample_sigma([2e-3, 2e-3 + 0.4e-3]) == pytest.approx(0.28284e-3, rel=1e-4)


@pytest.mark.parametrize("values", [[1e-3], [1e-3, math.nan]])
def test_a_shift_sigma_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(ParameterError):
        parameters.sample_sigma(values)
