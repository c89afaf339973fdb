"""Tests of the real-number model in Icarus"""

import math
import os
import random
import subprocess

import pytest

from measure.linearity import read_transitions

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, name) for name in ("model/hoysar_model.sv", "model/model_tb.sv", "rtl/sar_logic.sv")]
IDEAL_LSB = 1.6 / 1024

# Parameters that model/parameters.py wrote at tt_27C_1v80 on commit d21a593
# (extracted switch, schematic DAC, comparator and clock phases)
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
    # One draw of the mismatched model, its levels found both ways
    parameters = MEASURED
    found = {}
    for method in ("margin", "bisect"):
        folder = tmp_path / method
        folder.mkdir()
        command = ["vvp", "-n", str(image), f"+params={parameters}", "+draws=1", "+samples=16",
                   f"+codes={folder / 'codes.txt'}", f"+transitions={folder / 'levels.txt'}"]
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
