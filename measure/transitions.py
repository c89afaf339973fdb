"""Transition levels about mid-scale from a converter's own codes"""

import math
import re

from measure.spectrum import MeasureError

MSB_CODES = (511, 512)
MSB_LEVEL = 512
LEVELS = (511, 512, 513)
SIDES = ("below", "above")

CONVERSION = re.compile(
    r"^conversion (\d+): level (\S+) uV, code (\d+), "
    r"(dropped|gain|conditioning|history|search (\d+) (below|above))\s*$")


def read_conversions(text):
    """Conversion records from a transition run's log, in order from conversion 0.

    Each record is (level in volts, code, role, k, side), where role is
    'dropped', 'gain', 'conditioning', 'history' or 'search', and k and side
    are set for a search only.
    """
    records = []
    for line in text.splitlines():
        if not line.startswith("conversion "):
            continue
        match = CONVERSION.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable conversion record: {line.strip()!r}")
        number, level, code, role, k, side = match.groups()
        if int(number) != len(records):
            raise MeasureError(f"conversion {number} is out of order")
        try:
            volts = float(level) * 1e-6
        except ValueError:
            raise MeasureError(f"conversion {number}: level {level!r} is not a number") from None
        if not math.isfinite(volts):
            raise MeasureError(f"conversion {number}: level {level!r} is not finite")
        if not 0 <= int(code) < 1024:
            raise MeasureError(f"conversion {number}: code {code} is not a 10-bit code")
        if role.startswith("search"):
            records.append((volts, int(code), "search", int(k), side))
        else:
            records.append((volts, int(code), role, None, None))
    if not records:
        raise MeasureError("the log holds no conversion records")
    return records


def gain_lsb(records, level):
    """LSB in volts from the codes at +level and -level, the same level each time."""
    plus = {code for volts, code, role, _, _ in records if role == "gain" and math.isclose(volts, level, rel_tol=1e-6)}
    minus = {code for volts, code, role, _, _ in records if role == "gain" and math.isclose(volts, -level, rel_tol=1e-6)}
    if len(plus) != 1 or len(minus) != 1:
        raise MeasureError(f"expected one gain code at each of +/-{level} V, got {sorted(plus)} and {sorted(minus)}")
    span = plus.pop() - minus.pop()
    if span <= 0:
        raise MeasureError(f"the code at +{level} V is not above the code at -{level} V")
    return 2 * level / span


def brackets(records):
    """Each level's bracket from each side: the highest input below it and the lowest at or above.

    Every search conversion bounds T(k) for each of 511, 512 and 513, from
    below when the code before it is below k and from above otherwise, whichever
    level it was aimed at. A search record must still name the side that the
    code before it gives, and a search that was aimed at needs a conversion on
    each side of its level; a level only bounded in passing is left out until it
    has both. Gain, conditioning and history conversions bound nothing. At a
    corner T512 sits on 0 V, where a gain conversion read 511 after the +0.4 V
    conversion and a search conversion read 512 after code 513, both from above.
    """
    found = {}
    aimed = set()
    previous = None
    for number, (volts, code, role, k, side) in enumerate(records):
        if role == "search":
            if previous is None:
                raise MeasureError(f"conversion {number} has no conversion before it")
            if (side == "below") != (previous < k):
                raise MeasureError(f"conversion {number} approaches T({k}) from {side}, "
                                   f"but the code before it is {previous}")
            aimed.add((k, side))
            for level in set(LEVELS) | {k}:
                approach = "below" if previous < level else "above"
                low, high = found.setdefault((level, approach), ([], []))
                (high if code >= level else low).append(volts)
        previous = code
    result = {}
    for (k, side), (low, high) in found.items():
        if (not low or not high) and (k, side) not in aimed:
            continue
        if not low or not high:
            raise MeasureError(f"the search for T({k}) from {side} has no conversion on one side")
        if max(low) >= min(high):
            raise MeasureError(f"the search for T({k}) from {side} is not monotonic: "
                               f"{max(low):.6g} V is below it and {min(high):.6g} V at or above it")
        result[(k, side)] = (max(low), min(high))
    return result


def history_codes(records, k=MSB_LEVEL):
    """Codes at each level that the T(k) search probed, split by bit 0 of the code before.

    Every conversion at a probed level counts, whatever its role. Returns
    {level: {1: [codes], 0: [codes]}}, and fails unless every probed level has
    a conversion after a code ending in 1 and one after a code ending in 0.
    """
    probed = []
    for volts, _, role, aimed, _ in records:
        if role == "search" and aimed == k and not any(math.isclose(volts, level, rel_tol=1e-9, abs_tol=1e-12)
                                                       for level in probed):
            probed.append(volts)
    if not probed:
        raise MeasureError(f"no conversion was aimed at T({k})")
    table = {level: {1: [], 0: []} for level in probed}
    for (_, before, _, _, _), (volts, code, _, _, _) in zip(records, records[1:]):
        for level in probed:
            if math.isclose(volts, level, rel_tol=1e-9, abs_tol=1e-12):
                table[level][before % 2].append(code)
    for level, codes in table.items():
        for bit in (1, 0):
            if not codes[bit]:
                raise MeasureError(f"the level {level * 1e6:.6g} uV was never converted after a code ending in {bit}")
    return table


def msb_history(records, k=MSB_LEVEL):
    """Largest code difference at any probed level between the two histories, in LSB."""
    table = history_codes(records, k)
    return max(abs(after_one - after_zero) for codes in table.values()
               for after_one in codes[1] for after_zero in codes[0])


def transition_levels(bracketed, lsb, resolution):
    """Midpoints of the brackets, {side: {k: level}}, each bracket within resolution LSB.

    Every level needs a bracket from each side.
    """
    if not lsb > 0 or not math.isfinite(lsb):
        raise MeasureError(f"the LSB {lsb!r} is not a positive number")
    for side in SIDES:
        for k in LEVELS:
            if (k, side) not in bracketed:
                raise MeasureError(f"no search for T({k}) from {side}")
    levels = {}
    for (k, side), (low, high) in bracketed.items():
        if (high - low) / lsb > resolution:
            raise MeasureError(f"T({k}) from {side} is bracketed to {(high - low) / lsb:.3f} LSB, "
                               f"not {resolution} LSB")
        levels.setdefault(side, {})[k] = (low + high) / 2
    return levels


def msb_figures(levels, lsb):
    """Widths of codes 511 and 512, their worst DNL and the hysteresis between approaches.

    levels is {side: {511: T, 512: T, 513: T}} for one side or more, in volts,
    where T(k) is the input at which the code reaches k. Widths and DNL are in
    LSB of lsb volts. Returns {side: {511: width, 512: width}}, the DNL of
    largest magnitude with its sign, and the largest difference of any level
    between the sides (zero for one side).
    """
    if not lsb > 0 or not math.isfinite(lsb):
        raise MeasureError(f"the LSB {lsb!r} is not a positive number")
    if not levels:
        raise MeasureError("no transition levels")
    widths = {}
    for side, by_code in levels.items():
        missing = [k for k in LEVELS if k not in by_code]
        if missing:
            raise MeasureError(f"levels from {side} lack T({missing[0]})")
        for k in LEVELS:
            if not math.isfinite(by_code[k]):
                raise MeasureError(f"T({k}) from {side} is not a finite number")
        widths[side] = {code: (by_code[code + 1] - by_code[code]) / lsb for code in MSB_CODES}
    errors = [width - 1.0 for by_code in widths.values() for width in by_code.values()]
    dnl = max(errors, key=abs)
    sides = list(levels)
    hysteresis = 0.0
    for first in sides:
        for second in sides:
            for k in LEVELS:
                hysteresis = max(hysteresis, abs(levels[first][k] - levels[second][k]) / lsb)
    return widths, dnl, hysteresis


def read_model_levels(path):
    """Gain codes and transition levels written by the model's testbench.

    Lines are 'gain LEVEL CODE' and 'transition K LEVEL'. Returns ({level: code},
    {k: level}).
    """
    gains, levels = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "gain" and len(fields) == 3:
                    gains[float(fields[1])] = int(fields[2])
                    continue
                if fields[0] == "transition" and len(fields) == 3:
                    levels[int(fields[1])] = float(fields[2])
                    continue
            except ValueError:
                pass
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
    missing = [k for k in LEVELS if k not in levels]
    if missing:
        raise MeasureError(f"{path}: no level for T({missing[0]})")
    if len(gains) != 2:
        raise MeasureError(f"{path}: expected two gain codes, got {len(gains)}")
    return gains, levels


def model_lsb(gains):
    """LSB in volts from the model's codes at two levels."""
    (low, low_code), (high, high_code) = sorted(gains.items())
    if high_code <= low_code:
        raise MeasureError("the model's code at the higher level is not above the lower one")
    return (high - low) / (high_code - low_code)
