"""Converter code error from the transistor-level run"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.code_error import code_error  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

CONVERSIONS = 16


def read_wrdata(path):
    """Read ngspice wrdata columns: a scale and a value for each vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise MeasureError(f"{path}:{number}: expected 6 columns, got {len(fields)}")
            try:
                rows.append([float(fields[index]) for index in (1, 3, 5)])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = read_wrdata(os.path.join(folder, "conversions.txt"))
        if len(rows) != CONVERSIONS:
            raise MeasureError(f"expected {CONVERSIONS} conversions, got {len(rows)}")
        levels = [int(round(row[0])) for row in rows]
        inputs = [row[1] for row in rows]
        codes = [row[2] for row in rows]

        # print the codes
        print(f"reading {len(rows)} conversions from {folder}")
        for index, (level, volts, code) in enumerate(zip(levels, inputs, codes)):
            print(f"conversion {index + 1}: level {level}, input {volts * 1e3:+.3f} mV, code {code:.0f}")
        worst, index, gain, offset = code_error(levels, inputs, codes)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {abs(worst):.3f}")
    print(f"worst_conversion = {index + 1}")
    print(f"lsb_mv = {1e3 / gain:.4f}")
    print(f"offset_codes = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
