"""DNL and INL from transition levels"""

import math

from measure.spectrum import MeasureError

CODES = 1024


def linearity(levels, codes=CODES):
    """DNL and INL, in LSB, of a converter given its transition levels.

    levels[k - 1] is the input at which the code changes from k - 1 to k,
    for k = 1 to codes - 1, and must rise with k. The LSB is the endpoint
    one, (T[last] - T[1]) / (codes - 3), so the INL is taken after an
    endpoint fit and is zero at both ends. A level above a later one belongs
    to a missing code: it takes the later level, and that code's DNL is -1.
    Returns (dnl, inl) as lists: dnl[k - 1] is the width error of code k for
    k = 1 to codes - 2, inl[k - 1] the error of level k.
    """
    count = codes - 1
    values = [float(level) for level in levels]
    if len(values) != count:
        raise MeasureError(f"expected {count} transition levels, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a transition level is not a finite number")

    # missing codes
    for index in range(count - 2, -1, -1):
        values[index] = min(values[index], values[index + 1])

    span = values[-1] - values[0]
    if span <= 0.0:
        raise MeasureError("the last transition level is not above the first: the transfer is inverted or flat")
    lsb = span / (count - 1)

    dnl = [(values[index + 1] - values[index]) / lsb - 1.0 for index in range(count - 1)]
    inl = [(values[index] - values[0]) / lsb - index for index in range(count)]
    return dnl, inl


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    if not errors:
        raise MeasureError("no errors to judge")
    index = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return errors[index], index


def read_transitions(path, codes=CODES):
    """Read 'draw k level' lines into one list of levels for each draw, in order."""
    draws = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected 'draw k level', got {line.strip()!r}")
            try:
                draw, k, level = int(fields[0]), int(fields[1]), float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            levels = draws.setdefault(draw, [])
            if k != len(levels) + 1:
                raise MeasureError(f"{path}:{number}: level {k} of draw {draw} is out of order")
            levels.append(level)
    if not draws:
        raise MeasureError(f"{path}: no transition levels")
    for draw, levels in draws.items():
        if len(levels) != codes - 1:
            raise MeasureError(f"{path}: draw {draw} has {len(levels)} of {codes - 1} levels")
    return draws
