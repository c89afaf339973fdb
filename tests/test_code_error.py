import math

import pytest

from measure.code_error import code_error, main, read_conversions
from measure.spectrum import MeasureError

LSB = 1.7e-3


def ideal(volts):
    return min(1023, max(0, math.floor(volts / LSB + 512)))


def converter_levels():
    levels, inputs = [], []
    for level in range(8):
        volts = -0.7 + 0.2 * level
        for repeat in range(2):
            levels.append(level)
            inputs.append(volts + repeat * LSB / 2)
    return levels, inputs


def test_ideal_quantizer_is_within_half_an_lsb():
    levels, inputs = converter_levels()
    codes = [ideal(x) for x in inputs]
    worst, _, gain, _ = code_error(levels, inputs, codes)
    assert abs(worst) <= 0.5
    assert gain == pytest.approx(1 / LSB, rel=2e-3)


@pytest.mark.parametrize("shift", [2, -2])
def test_one_bad_conversion_is_not_halved(shift):
    levels, inputs = converter_levels()
    codes = [ideal(x) for x in inputs]
    codes[6] += shift
    worst, index, _, _ = code_error(levels, inputs, codes)
    assert index == 6
    assert math.copysign(1, worst) == math.copysign(1, shift)
    assert 1.5 <= abs(worst) <= 2.5


def test_pair_mean_example():
    # a level at 400.3 LSB above the lowest code, repeated 0.5 LSB higher;
    # the first conversion returns 402 where 400 is right
    levels = [0, 0, 1, 1, 2, 2]
    inputs = [0.3 * LSB, 0.8 * LSB, 400.3 * LSB, 400.8 * LSB, 800.3 * LSB, 800.8 * LSB]
    codes = [0, 0, 402, 400, 800, 800]
    worst, index, _, _ = code_error(levels, inputs, codes, resolution_bits=10)
    assert index == 2
    assert worst == pytest.approx(2.2, abs=0.1)


def test_worst_is_picked_in_both_orders():
    levels, inputs = converter_levels()
    codes = [ideal(x) for x in inputs]
    first = list(codes)
    first[3] += 1
    first[10] -= 2
    second = list(codes)
    second[3] -= 2
    second[10] += 1
    worst, index, _, _ = code_error(levels, inputs, first)
    assert index == 10 and worst < -1.5
    worst, index, _, _ = code_error(levels, inputs, second)
    assert index == 3 and worst < -1.5


def test_inverted_transfer_fails():
    levels, inputs = converter_levels()
    codes = [1023 - ideal(x) for x in inputs]
    with pytest.raises(MeasureError):
        code_error(levels, inputs, codes)


@pytest.mark.parametrize("codes", [[1.5, 2, 3, 4], [0, 1, 2, 1024], [0, 1, 2]])
def test_bad_codes_fail(codes):
    with pytest.raises(MeasureError):
        code_error([0, 0, 1, 1][:len(codes)], [0.0, 0.001, 0.2, 0.201][:len(codes)], codes)


def test_files_missing_or_garbled_fail(tmp_path, capsys):
    levels, inputs = converter_levels()
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{l} {x} {ideal(x)}\n" for l, x in zip(levels, inputs)))
    assert len(read_conversions(good)[2]) == 16
    assert main(["code_error", str(good)]) == 0
    assert "code_error_lsb = " in capsys.readouterr().out
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 -0.7 12\n0 -0.699\n")
    assert main(["code_error", str(garbled)]) == 1
    assert main(["code_error", str(tmp_path / "absent.txt")]) == 1
