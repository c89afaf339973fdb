"""Sampler figures from the held top-plate difference"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.drift import drift_figures  # noqa: E402
from measure.spectrum import MeasureError, coherent_figures, read_record  # noqa: E402

CYCLES = 57
SAMPLES = 128
INSTANTS = 10


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        first = read_record(os.path.join(folder, "held_first.txt"))
        tenth = read_record(os.path.join(folder, "held_tenth.txt"))
        if len(first) != SAMPLES or len(tenth) != SAMPLES:
            raise MeasureError(f"expected {SAMPLES} held samples, got {len(first)} and {len(tenth)}")

        every = read_record(os.path.join(folder, "held_every.txt"))
        if len(every) != SAMPLES * INSTANTS:
            raise MeasureError(f"expected {SAMPLES * INSTANTS} held values, got {len(every)}")
        if abs(every[0] - first[0]) > 1e-9 or abs(every[INSTANTS - 1] - tenth[0]) > 1e-9:
            raise MeasureError("the record of every instant does not start at the first and tenth ones")
        over_all = drift_figures(every, INSTANTS)

        # spectrum at the MSB decision instant
        print(f"reading {SAMPLES} held samples from {folder}")
        figures = coherent_figures(first, CYCLES)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"thd_db = {figures['thd_db']:.2f}")
    print(f"held_amplitude_v = {figures['amplitude']:.5f}")

    # feedthrough drift to the tenth decision
    # The common step of the MSB and any fixed offset are removed with the mean.
    drift = [b - a for a, b in zip(first, tenth)]
    mean = sum(drift) / len(drift)
    rms = math.sqrt(sum((d - mean) ** 2 for d in drift) / len(drift))
    print(f"feedthrough_uv_rms = {rms * 1e6:.2f}")
    print(f"feedthrough_uv_max = {max(abs(d - mean) for d in drift) * 1e6:.2f}")

    # drift over every decision instant after the first
    print(f"feedthrough_all_uv_rms = {over_all['rms'] * 1e6:.2f}")
    print(f"feedthrough_all_uv_max = {over_all['peak'] * 1e6:.2f}")
    print(f"largest drift at decision {over_all['peak_instant']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
