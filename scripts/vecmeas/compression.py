"""Output 1 dB compression from a power sweep."""

import numpy as np


def op1db_dbm(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value."""
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if pin.size < 3 or pin.shape != pout.shape or not np.all(np.isfinite(pout)):
        raise ValueError("need at least three finite points of equal count")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power must rise")
    compression = (pout[0] - pin[0]) - (pout - pin)
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        raise ValueError("the sweep never reaches 1 dB of compression")
    k = above[0]
    if k == 0:
        raise ValueError("compressed at the first point")
    fraction = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(pout[k - 1] + fraction * (pout[k] - pout[k - 1]))
