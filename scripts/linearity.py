# =============================================================================
# linearity.py  DNL and INL of every code from a ramp's histogram
# =============================================================================

import numpy as np


class MeasurementError(Exception):
    pass


def histogram_linearity(codes, bits=10):
    """DNL and INL in LSB of codes 1 to 2**bits - 2 from a slow, even ramp.

    The ramp must run past both ends of the range, so the end codes hold the
    overflow and are left out. The INL is the running sum of the DNL, taken
    against the line through its own end points.
    """
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if codes.size < 4 * 2 ** bits:
        raise MeasurementError(f"{codes.size} conversions, fewer than 4 a code")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be integers")
    if codes.min() < 0 or codes.max() > top:
        raise MeasurementError(f"a code outside 0 to {top}")
    if codes.min() != 0 or codes.max() != top:
        raise MeasurementError("the ramp does not reach both end codes")
    counts = np.bincount(codes, minlength=top + 1)[1:top].astype(float)
    mean = counts.mean()
    dnl = counts / mean - 1.0
    running = np.concatenate(([0.0], np.cumsum(dnl)))
    line = np.linspace(running[0], running[-1], running.size)
    inl = (running - line)[1:]
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])
