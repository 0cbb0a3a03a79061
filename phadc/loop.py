"""Ideal incremental loop

The continuous-time loop of the modulator, integrated exactly period by period:
x1 integrates u - d, x2 integrates x1, and the comparator decides on x2 + b x1 at the
start of every period. States are in units of one period's full DAC step.
"""

import math

DECISIONS = 127
FEEDFORWARD = 2.5
FIT_LOW = 0.214
FIT_HIGH = 0.753
FIT_POINTS = 1001


def weights(decisions=DECISIONS):
    """Weights of the two cascaded accumulators: decision k counts decisions + 1 - k times."""
    return [decisions + 1 - k for k in range(1, decisions + 1)]


def count(bits, decisions=DECISIONS):
    """Code of one conversion from its decisions, first decision first."""
    bits = list(bits)
    if len(bits) != decisions:
        raise ValueError(f"a conversion has {decisions} decisions, got {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    return sum(weight * bit for weight, bit in zip(weights(decisions), bits))


def run(u, decisions=DECISIONS, feedforward=FEEDFORWARD, offset=0.0):
    """Decisions and peak states of one conversion of the normalized input u."""
    if not math.isfinite(u):
        raise ValueError("the input is not a number")
    x1 = x2 = 0.0
    peak_x1 = peak_x2 = 0.0
    bits = []
    for _ in range(decisions):
        d = 1 if x2 + feedforward * x1 > offset else 0
        x2 += x1 + (u - d) / 2.0
        x1 += u - d
        peak_x1 = max(peak_x1, abs(x1))
        peak_x2 = max(peak_x2, abs(x2))
        bits.append(d)
    return bits, peak_x1, peak_x2


def full_scale(decisions=DECISIONS, feedforward=FEEDFORWARD):
    """Slope and offset of the code against u, a least-squares line over the loop's range."""
    inputs = [FIT_LOW + (FIT_HIGH - FIT_LOW) * index / (FIT_POINTS - 1) for index in range(FIT_POINTS)]
    codes = [count(run(u, decisions, feedforward)[0], decisions) for u in inputs]
    mean_u = sum(inputs) / len(inputs)
    mean_code = sum(codes) / len(codes)
    slope = sum((u - mean_u) * (c - mean_code) for u, c in zip(inputs, codes)) / sum((u - mean_u) ** 2 for u in inputs)
    return slope, mean_code - slope * mean_u
