"""Jitter from a sine on a supply that modulates the oscillator's frequency inside the loop."""

import numpy as np

from .loop import _frequencies, error_transfer


def ripple_jitter_pp(p, f, sensitivity, amplitude):
    """Peak-to-peak output jitter (s) for a sine of `amplitude` (V) at each frequency f (Hz).

    `sensitivity` is the fractional frequency change per volt (df/f per V) at f. The sine moves the
    output's phase by (df/f) A / (2 pi f) seconds open loop, and the loop passes that through its
    high-pass 1 / (1 + L)."""
    f = _frequencies(f)
    sensitivity = np.asarray(sensitivity)
    if sensitivity.shape != f.shape or not np.all(np.isfinite(sensitivity)):
        raise ValueError("one finite sensitivity is needed for each frequency")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"amplitude {amplitude} is not positive")
    swing = np.abs(sensitivity) * amplitude / (2 * np.pi * f)
    return 2 * swing * np.abs(error_transfer(p, f))
