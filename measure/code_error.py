"""Code error after an endpoint fit"""

import sys

from measure.spectrum import MeasureError


def code_error(levels, inputs, codes, resolution_bits=10):
    """Worst single-conversion error, in LSB, against an endpoint line.

    Each conversion has a level number, its input and its code. The lowest
    and highest levels' mean input and mean code fix the line. Every
    conversion is then compared with the line at its own input, so an error
    in one conversion of a level is not averaged away by the others.
    Returns (worst error with its sign, index of that conversion, gain in
    codes per volt, offset in codes).
    """
    if not len(levels) == len(inputs) == len(codes):
        raise MeasureError("every conversion needs a level, an input and a code")
    if len(codes) < 4:
        raise MeasureError("need at least four conversions")
    full = 2 ** resolution_bits
    for code in codes:
        if code != int(code) or not 0 <= code < full:
            raise MeasureError(f"code {code!r} is not a {resolution_bits}-bit code")

    # endpoint levels
    low_level, high_level = min(levels), max(levels)
    if low_level == high_level:
        raise MeasureError("the endpoints need conversions at two different levels")
    low = [(x, c) for level, x, c in zip(levels, inputs, codes) if level == low_level]
    high = [(x, c) for level, x, c in zip(levels, inputs, codes) if level == high_level]

    # endpoint line
    low_input = sum(x for x, _ in low) / len(low)
    low_code = sum(c for _, c in low) / len(low)
    high_input = sum(x for x, _ in high) / len(high)
    high_code = sum(c for _, c in high) / len(high)
    if high_input <= low_input:
        raise MeasureError("the highest level's input is not above the lowest level's")
    gain = (high_code - low_code) / (high_input - low_input)
    if gain <= 0:
        raise MeasureError("the codes fall as the input rises: the transfer is inverted")
    offset = low_code - gain * low_input

    # worst single error
    worst, worst_index = 0.0, 0
    for index, (x, c) in enumerate(zip(inputs, codes)):
        error = c - (offset + gain * x)
        if abs(error) > abs(worst):
            worst, worst_index = error, index
    return worst, worst_index, gain, offset


def read_conversions(path):
    """Read 'level input_volts code' lines, one conversion a line."""
    levels, inputs, codes = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected 'level input code', got {text!r}")
            try:
                levels.append(int(fields[0]))
                inputs.append(float(fields[1]))
                codes.append(float(fields[2]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
    return levels, inputs, codes


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.code_error CONVERSIONS", file=sys.stderr)
        return 2
    try:
        worst, index, gain, offset = code_error(*read_conversions(argv[1]))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {abs(worst):.4f}")
    print(f"worst_conversion = {index}")
    print(f"gain_codes_per_v = {gain:.3f}")
    print(f"offset_codes = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
