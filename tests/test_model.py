"""Tests of the real-number model in Icarus"""

import math
import os
import random
import subprocess

import pytest

from benches import model as model_bench
from measure.linearity import read_transitions
from measure.spectrum import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, name) for name in ("model/hoysar_model.sv", "model/model_tb.sv", "rtl/sar_logic.sv")]
IDEAL_LSB = 1.6 / 1024

# Parameters that the model bench wrote at tt_27C_1v80, with its 30 mismatched
# comparators, on the sources of the commit that added the comparators' offset
# table (extracted switch, schematic DAC, comparator and clock phases)
MEASURED = os.path.join(ROOT, "tests/cases/model_params_tt.txt")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + SOURCES, check=True)
    return path


def convert(image, folder, inputs, parameters=None):
    """Codes of the model for DC input differences, noise off."""
    inputs_path = folder / "inputs.txt"
    outputs_path = folder / "outputs.txt"
    inputs_path.write_text("".join(f"{value:.9e}\n" for value in inputs))
    command = ["vvp", "-n", str(image), f"+inputs={inputs_path}", f"+outputs={outputs_path}"]
    if parameters:
        command.append(f"+params={parameters}")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [int(line.split()[1]) for line in outputs_path.read_text().splitlines()]


def read_parameters(path):
    values = {}
    for line in open(path):
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} = {value:.12g}\n" for name, value in values.items()))


def test_ideal_model_follows_the_ideal_transfer(image, tmp_path):
    generator = random.Random(11)
    inputs = []
    while len(inputs) < 40:
        value = generator.uniform(-0.95, 0.95)
        if abs(value / IDEAL_LSB - round(value / IDEAL_LSB)) > 0.01:
            inputs.append(value)
    expected = [min(1023, max(0, math.floor(value / IDEAL_LSB) + 512)) for value in inputs]
    assert convert(image, tmp_path, inputs) == expected


def test_missing_parameter_stops_the_model(image, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("reference_v = 1.2\nsampler_a1 = 1.0\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}", f"+inputs={path}",
                             f"+outputs={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "parameters" in result.stdout + result.stderr


def test_margin_method_finds_the_bisection_levels(image, tmp_path):
    # One draw of the mismatched model, capacitors and comparator, its levels found both ways
    parameters = MEASURED
    found = {}
    for method in ("margin", "bisect"):
        folder = tmp_path / method
        folder.mkdir()
        command = ["vvp", "-n", str(image), f"+params={parameters}", "+draws=1", "+samples=16",
                   f"+codes={folder / 'codes.txt'}", f"+transitions={folder / 'levels.txt'}",
                   f"+comparators={folder / 'comparators.txt'}"]
        if method == "bisect":
            command.append("+bisect")
        subprocess.run(command, check=True, capture_output=True)
        found[method] = read_transitions(folder / "levels.txt")[0]
    lsb = (found["margin"][-1] - found["margin"][0]) / 1022
    worst = max(abs(a - b) for a, b in zip(found["margin"], found["bisect"]))
    assert worst < 1e-4 * lsb


def test_ten_femtofarads_on_the_top_plates_move_the_top_code(image, tmp_path):
    # More top-plate capacitance attenuates every DAC step by C / (C + 10 fF),
    # and the held charge stays, so the code at +0.7 V must move by 1 LSB or more.
    measured = read_parameters(MEASURED)
    loaded = dict(measured)
    capacitance = measured["top_capacitance_f"]
    for name in measured:
        if name.startswith("weight_"):
            loaded[name] = measured[name] * capacitance / (capacitance + 10e-15)
    write_parameters(tmp_path / "measured.txt", measured)
    write_parameters(tmp_path / "loaded.txt", loaded)
    before = convert(image, tmp_path, [0.7], tmp_path / "measured.txt")[0]
    after = convert(image, tmp_path, [0.7], tmp_path / "loaded.txt")[0]
    assert after - before >= 1


# mismatched comparators

def ideal_parameters():
    """Parameters of an ideal converter, as the model's defaults give it."""
    values = {
        "reference_v": 1.2, "sampler_a0_v": 0.0, "sampler_a1": 1.0, "sampler_a2_per_v": 0.0,
        "sampler_a3_per_v2": 0.0, "feedthrough": 0.0, "attenuation": 1.0,
        "top_capacitance_f": 3.9e-12, "ktc_v": 0.0, "unit_capacitance_f": 5.445e-15,
        "unit_sigma": 0.0, "comparator_noise_v": 0.0, "comparator_offset_0v9_v": 0.0,
        "comparator_offset_1v35_v": 0.0, "kick_cm_v": 0.0, "kick_ratio": 0.0,
    }
    for bit in range(9):
        values[f"weight_p{bit}_v"] = 2 ** bit * IDEAL_LSB
        values[f"weight_n{bit}_v"] = 2 ** bit * IDEAL_LSB
    return values


def with_table(values, commons, table):
    values = dict(values)
    values["comparator_samples"] = len(table)
    values["comparator_commons"] = len(commons)
    for j, common in enumerate(commons):
        values[f"comparator_common_{j}_v"] = common
    for k, offsets in enumerate(table):
        for j, offset in enumerate(offsets):
            values[f"comparator_{k}_offset_{j}_v"] = offset
    return values


def draw_levels(image, folder, parameters, draws=1):
    """Transition levels and comparators of the model's draws."""
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+draws={draws}", "+samples=16",
               f"+codes={folder / 'codes.txt'}", f"+transitions={folder / 'levels.txt'}",
               f"+comparators={folder / 'comparators.txt'}"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    taken = [int(line.split()[1]) for line in (folder / "comparators.txt").read_text().splitlines()]
    return read_transitions(folder / "levels.txt"), taken


# a comparator whose offset rises 1 mV from 0.9 V to 1.35 V, most of it below 1.125 V
RISING = [0.9, 1.125, 1.35], [-1.0e-3, -0.2e-3, 0.0]


def interpolated(common, commons, offsets):
    for j in range(1, len(commons)):
        if common <= commons[j] or j == len(commons) - 1:
            return offsets[j - 1] + (offsets[j] - offsets[j - 1]) * (common - commons[j - 1]) \
                / (commons[j] - commons[j - 1])


def test_offset_against_common_mode_moves_each_transition(image, tmp_path):
    commons, offsets = RISING
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, with_table(ideal_parameters(), commons, [offsets]))
    levels, taken = draw_levels(image, tmp_path, parameters)
    assert taken == [0]

    # Transition k is set by the decision of its lowest set bit. Before decision m,
    # the m highest bits have each moved one side, which lifts the common mode by
    # half their weight.
    for k in range(1, 1024):
        low_bit = (k & -k).bit_length() - 1
        decision = 9 - low_bit
        common = 0.9 + 0.5 * sum(2 ** bit * IDEAL_LSB for bit in range(9 - decision, 9))
        expected = (k - 512) * IDEAL_LSB + interpolated(common, commons, offsets)
        assert levels[0][k - 1] == pytest.approx(expected, abs=1e-8), k

    # The MSB transition moves down by the whole 1 mV, and the one below it,
    # decided last at 1.299 V, by 0.045 mV, so code 511 is 0.955 mV narrower.
    assert levels[0][511] == pytest.approx(-1.0e-3, abs=1e-8)
    assert levels[0][510] + IDEAL_LSB == pytest.approx(-0.0452e-3, abs=1e-7)
    assert (levels[0][511] - levels[0][510]) - IDEAL_LSB == pytest.approx(-0.9548e-3, abs=1e-7)


def test_draws_take_the_comparators_in_turn(image, tmp_path):
    commons = [0.9, 1.125, 1.35]
    table = [[0.0, 0.0, 0.0], [0.5e-3, 0.5e-3, 0.5e-3]]
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, with_table(ideal_parameters(), commons, table))
    levels, taken = draw_levels(image, tmp_path, parameters, draws=3)
    assert taken == [0, 1, 0]
    assert levels[0][511] == pytest.approx(0.0, abs=1e-8)
    assert levels[1][511] == pytest.approx(0.5e-3, abs=1e-8)
    assert levels[2][511] == pytest.approx(0.0, abs=1e-8)


@pytest.mark.parametrize("change", ["missing", "garbled value", "garbled name", "one sample short",
                                    "no count"])
def test_a_damaged_offset_table_stops_the_model(image, tmp_path, change):
    commons, offsets = RISING
    values = with_table(ideal_parameters(), commons, [offsets, offsets])
    text = "".join(f"{name} = {value:.12g}\n" for name, value in values.items())
    if change == "missing":
        text = text.replace("comparator_1_offset_2_v = 0\n", "")
    elif change == "garbled value":
        text = text.replace("comparator_1_offset_1_v = -0.0002", "comparator_1_offset_1_v = -0.0002x")
    elif change == "garbled name":
        text = text.replace("comparator_1_offset_1_v", "comparator_1_ofset_1_v")
    elif change == "one sample short":
        text = text.replace("comparator_samples = 2", "comparator_samples = 1")
    else:
        text = text.replace("comparator_commons = 3\n", "")
    assert text != "".join(f"{name} = {value:.12g}\n" for name, value in values.items())
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+inputs={parameters}",
                             f"+outputs={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "model:" in result.stdout + result.stderr


@pytest.mark.parametrize("commons", [[0.95, 1.125, 1.35], [0.9, 1.0, 1.25]])
def test_a_decision_outside_the_offset_table_stops_the_model(image, tmp_path, commons):
    # ideal weights put the decisions of an input at 0.9 V between 0.9 V and 1.299 V
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, with_table(ideal_parameters(), commons, [[0.0, 0.0, 0.0]]))
    command = ["vvp", "-n", str(image), f"+params={parameters}", "+draws=1", "+samples=16",
               f"+codes={tmp_path / 'codes.txt'}", f"+transitions={tmp_path / 'levels.txt'}",
               f"+comparators={tmp_path / 'comparators.txt'}"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "outside the offset table" in result.stdout + result.stderr


def test_draws_need_a_measured_comparator(image, tmp_path):
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, with_table(ideal_parameters(), [0.9, 1.125, 1.35], []))
    command = ["vvp", "-n", str(image), f"+params={parameters}", "+draws=1", "+samples=16",
               f"+codes={tmp_path / 'codes.txt'}", f"+transitions={tmp_path / 'levels.txt'}",
               f"+comparators={tmp_path / 'comparators.txt'}"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no mismatched comparator" in result.stdout + result.stderr


# the model bench's worst draws

def test_the_comparator_of_each_draw_is_read(tmp_path):
    path = tmp_path / "comparators.txt"
    path.write_text("0 0\n1 1\n2 0\n")
    assert model_bench.read_comparators(str(path), draws=3) == {0: 0, 1: 1, 2: 0}


@pytest.mark.parametrize("text", ["0 0\n2 0\n", "0 0\n1 x\n2 0\n", "0 0\n1 1 1\n2 0\n", "0 0\n0 1\n1 0\n2 0\n"])
def test_a_damaged_comparator_record_fails(tmp_path, text):
    path = tmp_path / "comparators.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_comparators(str(path), draws=3)


@pytest.mark.parametrize("dnl, sndr, worst_dnl, worst_sndr", [
    ((0.31, 0.74, 0.52), (58.2, 59.4, 57.9), 1, 2),
    ((0.52, 0.74, 0.31), (57.9, 59.4, 58.2), 1, 0),
    ((0.74, 0.31), (59.4, 58.2), 0, 1),
    ((0.31, 0.74), (58.2, 59.4), 1, 0)])
def test_the_worst_draw_is_picked_in_either_order(dnl, sndr, worst_dnl, worst_sndr):
    figures = {draw: {"dnl_lsb": d, "sndr_db": s} for draw, (d, s) in enumerate(zip(dnl, sndr))}
    assert model_bench.worst_draw(figures, "dnl_lsb") == worst_dnl
    assert model_bench.worst_draw(figures, "sndr_db", lowest=True) == worst_sndr


def test_dc_conversions_need_no_mismatched_comparator(image, tmp_path):
    # The agreement bench's parameter file holds an empty table.
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, with_table(ideal_parameters(), [0.9, 1.0, 1.125, 1.25, 1.35], []))
    inputs = [-0.3 + 0.0017, 0.0008, 0.4 + 0.0005]
    expected = [math.floor(value / IDEAL_LSB) + 512 for value in inputs]
    assert convert(image, tmp_path, inputs, parameters) == expected


# the model bench's levels about mid-scale

def write_msb_levels(path, t511, t512, t513, plus=751, minus=272):
    lsb = 0.8 / (plus - minus)
    path.write_text(f"gain -4.0e-01 {minus}\ngain 4.0e-01 {plus}\n"
                    f"transition 512 {t512 * lsb:.9e}\ntransition 511 {t511 * lsb:.9e}\n"
                    f"transition 513 {t513 * lsb:.9e}\n")


@pytest.mark.parametrize("levels, widths, signed", [
    ((-1.2, 0.1, 1.0), ("1.3000", "0.9000"), "0.3000"),
    ((-0.9, 0.0, 1.3), ("0.9000", "1.3000"), "0.3000"),
    ((-0.6, 0.0, 1.2), ("0.6000", "1.2000"), "-0.4000")])
def test_msb_record_gives_the_widths_and_the_worst_dnl(tmp_path, levels, widths, signed):
    path = tmp_path / "model_levels.txt"
    write_msb_levels(path, *levels)
    figures = model_bench.msb_record(str(path))
    assert figures["model_t511_lsb"] == f"{levels[0]:.4f}"
    assert figures["model_t513_lsb"] == f"{levels[2]:.4f}"
    assert (figures["model_width_511_lsb"], figures["model_width_512_lsb"]) == widths
    assert figures["model_msb_dnl_signed_lsb"] == signed
    assert figures["model_msb_dnl_lsb"] == signed.lstrip("-")
    assert figures["model_lsb_mv"] == f"{0.8 / 479 * 1e3:.5f}"


def test_msb_record_takes_the_lsb_from_the_gain_codes(tmp_path):
    # The same levels in volts, with half the code span between the gain levels, read half as wide.
    step = 0.8 / 479
    path = tmp_path / "model_levels.txt"
    path.write_text(f"gain -4.0e-01 512\ngain 4.0e-01 751\ntransition 511 {-step:.9e}\n"
                    f"transition 512 0\ntransition 513 {step:.9e}\n")
    figures = model_bench.msb_record(str(path))
    assert figures["model_width_511_lsb"] == f"{239 / 479:.4f}"
    assert figures["model_lsb_mv"] == f"{0.8 / 239 * 1e3:.5f}"


@pytest.mark.parametrize("text", ["gain -4.0e-01 272\ngain 4.0e-01 751\ntransition 512 0\ntransition 511 -1e-3\n",
                                  "gain -4.0e-01 272\ngain 4.0e-01 x\ntransition 512 0\n"])
def test_a_damaged_msb_record_fails(tmp_path, text):
    path = tmp_path / "model_levels.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.msb_record(str(path))


def test_ideal_model_gives_codes_of_one_lsb_about_mid_scale(image, tmp_path):
    path = tmp_path / "model_levels.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+msb={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model_bench.msb_record(str(path))
    # The gain codes span 513 codes over 0.8 V, so one ideal LSB reads 1.6 * 513 / 1024 / 0.8 of theirs.
    assert float(figures["model_width_511_lsb"]) == pytest.approx(513 / 512, abs=1e-4)
    assert float(figures["model_width_512_lsb"]) == pytest.approx(513 / 512, abs=1e-4)
    assert float(figures["model_t512_lsb"]) == pytest.approx(0.0, abs=1e-4)
