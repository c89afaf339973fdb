"""Drift of a held value over the decision instants"""

import math

from measure.spectrum import MeasureError


def drift_figures(held, instants):
    """Rms and peak drift of a held value from its first decision instant.

    `held` lists every sample's value at each instant in turn (sample-major).
    For each later instant the drift from the first instant is taken over all
    samples, and its mean (the common step and any fixed offset) is removed.
    Returns the rms over every later instant and sample, the largest magnitude,
    and the instant (counted from 1) where that largest drift falls.
    """
    if instants < 2:
        raise MeasureError("drift needs at least two decision instants")
    if len(held) == 0 or len(held) % instants:
        raise MeasureError(f"{len(held)} held values do not divide into {instants} instants")
    samples = len(held) // instants
    if samples < 2:
        raise MeasureError("drift needs at least two samples")
    rows = [held[k * instants:(k + 1) * instants] for k in range(samples)]
    total = 0.0
    peak = (0.0, 1)
    for instant in range(1, instants):
        drift = [row[instant] - row[0] for row in rows]
        mean = sum(drift) / samples
        for value in drift:
            total += (value - mean) ** 2
            if abs(value - mean) > peak[0]:
                peak = (abs(value - mean), instant + 1)
    rms = math.sqrt(total / (samples * (instants - 1)))
    return {"rms": rms, "peak": peak[0], "peak_instant": peak[1]}
