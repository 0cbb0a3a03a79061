"""Code to input voltage

The single place for the transfer of the whole converter: I_sig / I_ref = 0.30 + 0.95 u and
code = F u + c, with F and c from the ideal loop.
"""

import functools
import math

from phadc import loop

V_REF = 1.2
FIXED = 0.30
STEERED = 0.95
SEGMENT_SHARE = 0.0006


@functools.lru_cache(maxsize=None)
def full_scale():
    return loop.full_scale()


def tap_ratio(gain_code):
    """R_tap / R_ref at a gain code, from the nominal string (segment 0.06% of R_ref)."""
    if not -64 <= gain_code <= 63:
        raise ValueError(f"gain code {gain_code} is out of range")
    return 1.0 + SEGMENT_SHARE * gain_code


def input_ratio(code):
    slope, offset = full_scale()
    if not math.isfinite(code):
        raise ValueError("the code is not a number")
    return (code - offset) / slope


def voltage(code, gain_code=0, v_ref=V_REF):
    """Input voltage estimated from a code."""
    return v_ref * tap_ratio(gain_code) * (FIXED + STEERED * input_ratio(code))


def ideal_code(v_in, gain_code=0, v_ref=V_REF):
    """Code of an ideal converter for an input, before quantization."""
    slope, offset = full_scale()
    u = (v_in / (v_ref * tap_ratio(gain_code)) - FIXED) / STEERED
    return slope * u + offset


def lsb_mv(v_ref=V_REF):
    return 1000.0 * v_ref * STEERED / full_scale()[0]
