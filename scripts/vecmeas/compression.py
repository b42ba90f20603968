"""Output 1 dB compression from a power sweep."""

import numpy as np


def op1db_dbm(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value (the first point's gain).

    The compression is interpolated with a parabola through the three points round the crossing, so a
    sweep in 1 dB steps still places a smooth knee to a few hundredths of a dB.
    """
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if pin.size < 3 or pin.shape != pout.shape or not np.all(np.isfinite(pout)) or not np.all(np.isfinite(pin)):
        raise ValueError("need at least three finite points of equal count")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power must rise")
    small_signal = pout[0] - pin[0]
    compression = small_signal - (pout - pin)
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        raise ValueError("the sweep never reaches 1 dB of compression")
    k = above[0]
    if k == 0:
        raise ValueError("compressed at the first point")
    low, high = pin[k - 1], pin[k]
    crossing = low + (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1]) * (high - low)
    around = [k - 1, k, k + 1] if k + 1 < pin.size else [k - 2, k - 1, k]
    if min(around) >= 0:
        curve = np.polyfit(pin[around], compression[around] - 1.0, 2)
        roots = [r.real for r in np.roots(curve) if abs(r.imag) < 1e-9 and low <= r.real <= high]
        if roots:
            crossing = min(roots)
    return float(crossing + small_signal - 1.0)
