"""Figures of the loop bench's two runs: the behavioural ring and dividers fitted for the settling run, how
long it runs, and the count and correction of the check run on transistors."""

import math

import numpy as np

from measure import MeasureError


# settling run's fit

def frequency_fit(currents, frequencies):
    """Quadratic of frequency against tune current through three points, taken about the middle one:
    (f0, i0, gain, curve) with f = f0 + gain (i - i0) + curve (i - i0)^2.

    The frequency must rise with the current over the whole span, or the fit does not describe a ring
    that the loop can tune."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != (3,) or frequencies.shape != (3,):
        raise MeasureError("three currents and three frequencies are needed")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a current or a frequency is not finite")
    if np.any(np.diff(currents) <= 0):
        raise MeasureError(f"the tune current does not rise along the control ({currents} A)")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"the frequency does not rise with the tune current ({frequencies} Hz)")
    i0 = currents[1]
    curve, gain, f0 = np.polyfit(currents - i0, frequencies, 2)
    for end in currents - i0:
        if not gain + 2 * curve * end > 0:
            raise MeasureError("the fitted frequency falls with the current inside the measured span")
    return float(f0), float(i0), float(gain), float(curve)


def fitted_frequency(fit, current):
    f0, i0, gain, curve = fit
    return f0 + gain * (current - i0) + curve * (current - i0) ** 2


def settle_cycles(errors, within):
    """Reference cycles from the step until the phase error stays within `within` for good: the index of
    the first error after the last one outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be finite, at least two")
    if not within > 0:
        raise MeasureError("the settling bound must be positive")
    outside = np.nonzero(np.abs(errors) > within)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasureError(f"the phase error is still {errors[-1] * 1e12:.3g} ps after {errors.size} cycles")
    return int(outside[-1] + 1) if outside.size else 0


# check run

def counts_per_period(fb_edges, clock_edges):
    """Clock edges in each feedback period, from one rising feedback edge up to the next.

    The clock must cover every period, so that a stopped clock shows as a short count and not as a
    period left out."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if fb_edges.ndim != 1 or clock_edges.ndim != 1:
        raise MeasureError("edge times must be one-dimensional")
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} feedback edges, at least 2 needed for a period")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times must be in increasing order")
    if clock_edges.size == 0 or clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise MeasureError("the clock's record does not cover every feedback period")
    return np.diff(np.searchsorted(clock_edges, fb_edges, side="left"))


def correction_sign(errors, vint_changes, least_phase, least_vint):
    """+1 when the loop corrects a planted phase error the right way, else -1.

    errors are feedback minus reference at each reference edge, and vint_changes vint before each edge
    less its value before the first. An early feedback edge (a negative error) must be answered by a
    falling vint, which slows the ring, and the error must then shrink towards zero; a late one the
    other way. Each must move by at least its least amount, so that a loop that stands still is not
    taken for one that corrects."""
    errors = np.asarray(errors, dtype=float)
    vint_changes = np.asarray(vint_changes, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or vint_changes.shape != errors.shape:
        raise MeasureError("one vint change is needed for each of at least two phase errors")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(vint_changes)):
        raise MeasureError("a phase error or a vint change is not finite")
    if not least_phase > 0 or not least_vint > 0:
        raise MeasureError("the least moves must be positive")
    planted = errors[0]
    if abs(planted) < least_phase:
        raise MeasureError(f"the planted error ({planted * 1e12:.2f} ps) is smaller than the least move")
    direction = math.copysign(1.0, planted)
    shrinks = -direction * (errors[-1] - planted) >= least_phase
    follows = direction * vint_changes[-1] >= least_vint
    return 1 if shrinks and follows else -1
