"""Coherent spectrum figures"""

import math
import sys

import numpy as np


class MeasureError(ValueError):
    """Raised for a record that cannot be measured."""


def _record(samples):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise MeasureError("a record needs at least 16 samples in one dimension")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a value that is not a finite number")
    return record


def coherent_figures(samples, cycles, repeated=False):
    """SFDR, SNDR and THD of a coherently sampled tone.

    The tone must sit exactly in bin `cycles`, so no window is used. DC is
    left out, and the signal is that one bin. Harmonics are folded into the
    first Nyquist zone for the THD (second to fifth). With `repeated`, the
    record may repeat a shorter coherent pattern (cycles and samples then
    share a factor), so its deterministic errors fall on that pattern's bins
    while noise spreads over all of them.
    """
    record = _record(samples)
    count = record.size
    if not 0 < cycles < count / 2:
        raise MeasureError("the tone's bin must lie between DC and Nyquist")
    if not repeated and math.gcd(int(cycles), count) != 1:
        raise MeasureError("cycles and samples must be coprime for a coherent record")
    if repeated and (count // math.gcd(int(cycles), count)) < 16:
        raise MeasureError("the repeated pattern is shorter than 16 samples")

    # one-sided power spectrum
    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0

    signal = power[cycles]
    if signal <= 0.0:
        raise MeasureError("no power in the tone's bin")
    rest = power.copy()
    rest[cycles] = 0.0
    spur_bin = int(np.argmax(rest))
    spur = rest[spur_bin]
    noise_and_distortion = rest.sum()

    # fold harmonics
    harmonic_power = 0.0
    for order in range(2, 6):
        folded = (order * cycles) % count
        if folded > count // 2:
            folded = count - folded
        harmonic_power += power[folded]

    floor = signal * 1e-30
    return {
        "sfdr_db": 10.0 * math.log10(signal / max(spur, floor)),
        "sndr_db": 10.0 * math.log10(signal / max(noise_and_distortion, floor)),
        "thd_db": 10.0 * math.log10(max(harmonic_power, floor) / signal),
        "spur_bin": spur_bin,
        "amplitude": 2.0 * math.sqrt(signal) / count,
    }


def read_record(path):
    """Read one number a line; blank lines and '#' comments are skipped."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values.append(float(text.split()[-1]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
    return values


def read_draws(path, samples):
    """Read 'draw index code' lines into one record of codes for each draw, in order."""
    draws = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected 'draw index code', got {line.strip()!r}")
            try:
                draw, index, code = (int(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not an integer") from None
            record = draws.setdefault(draw, [])
            if index != len(record):
                raise MeasureError(f"{path}:{number}: sample {index} of draw {draw} is out of order")
            record.append(code)
    if not draws:
        raise MeasureError(f"{path}: no codes")
    for draw, record in draws.items():
        if len(record) != samples:
            raise MeasureError(f"{path}: draw {draw} has {len(record)} of {samples} samples")
    return draws


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.spectrum RECORD CYCLES", file=sys.stderr)
        return 2
    try:
        figures = coherent_figures(read_record(argv[1]), int(argv[2]))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("sfdr_db", "sndr_db", "thd_db"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
