"""Oscillator tuning figures: frequency per window, band overlap, gain and reset timing."""

import numpy as np

from measure import MeasureError, edges


def window_frequency(edge_times, t0, t1, least=3):
    """Mean frequency of the edges that fall in [t0, t1], from the first to the last of them."""
    times = np.asarray(edge_times, dtype=float)
    inside = times[(times >= t0) & (times <= t1)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} edges between {t0:.4g} s and {t1:.4g} s, at least {least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def band_overlap_pct(low, high, stalled=()):
    """Least overlap of adjacent bands as a share of the narrower span, and the band pair it occurs at.

    low[b] and high[b] are band b's frequencies at the lowest and highest control. Band b + 1 may lie
    above or below band b; the overlap is measured whichever way the code runs. A band listed in
    `stalled` did not oscillate at one of its controls, so it covers no range and overlaps nothing."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise MeasureError("band overlap needs two equal lists of at least two bands")
    stalled = set(stalled)
    if any(band not in range(len(low)) for band in stalled):
        raise MeasureError(f"stalled bands {sorted(stalled)} outside bands 0 to {len(low) - 1}")
    running = np.array([band not in stalled for band in range(len(low))])
    if np.any(running & (high <= low)):
        worst = int(np.argmax(running & (high <= low)))
        raise MeasureError(f"band {worst} does not rise with its control ({low[worst]:.4g} to {high[worst]:.4g})")
    worst, least = None, None
    for band in range(len(low) - 1):
        if band in stalled or band + 1 in stalled:
            share = 0.0
        else:
            top = min(high[band], high[band + 1])
            bottom = max(low[band], low[band + 1])
            span = min(high[band] - low[band], high[band + 1] - low[band + 1])
            share = 100.0 * (top - bottom) / span
        if least is None or share < least:
            worst, least = band, share
    return least, worst


def stalled_window(edge_times, t0, t1, record_end):
    """True when the ring gave no edge at all in [t0, t1] of a record that covers it; a window with one
    or two edges, or beyond the record, is no measurement and fails."""
    times = np.asarray(edge_times, dtype=float)
    if record_end < t1:
        raise MeasureError(f"the record ends at {record_end:.4g} s, before the window's end at {t1:.4g} s")
    inside = int(np.count_nonzero((times >= t0) & (times <= t1)))
    if inside in (1, 2):
        raise MeasureError(f"{inside} edges between {t0:.4g} s and {t1:.4g} s: neither running nor stalled")
    return inside == 0


def gain_at(low, high, control_low, control_high, target):
    """The band whose centre lies nearest the target frequency, and its gain over the control range."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if control_high <= control_low:
        raise MeasureError("the control range is empty")
    centre = (low + high) / 2
    band = int(np.argmin(np.abs(centre - target)))
    return band, (high[band] - low[band]) / (control_high - control_low)


def reset_margins(t, reset, previous, threshold, supply, t0, t1, drop=0.3, lead=0.1):
    """Time from each release of a stage's reset to the moment its pair starts to take current.

    The release is the reset node falling `drop` below the supply (its follower then carries almost
    nothing); the pair starts when the previous ramp falls to `lead` above the threshold. Each release
    in [t0, t1] is paired with the nearest such crossing; a positive margin means the reset let go first."""
    released = edges(t, reset - supply + drop, 0.0, "fall")
    started = edges(t, previous - threshold - lead, 0.0, "fall")
    released = released[(released >= t0) & (released <= t1)]
    if len(released) < 2:
        raise MeasureError(f"{len(released)} reset releases between {t0:.4g} s and {t1:.4g} s")
    if not len(started):
        raise MeasureError("the previous ramp never reaches the threshold")
    margins = []
    for moment in released:
        nearest = started[np.argmin(np.abs(started - moment))]
        margins.append(nearest - moment)
    return np.array(margins)


def stall_recovery(t, ramps, threshold, hysteresis=0.05):
    """Time at which the ring completes its first single-ramp cycle, or None if it never does.

    `ramps` lists the four ramps in ring order. A cycle is five falling threshold crossings in a row,
    one by each ramp in turn and the last by the ramp that began it; the cycle ends at the fifth."""
    if len(ramps) != 4:
        raise MeasureError(f"{len(ramps)} ramps given, the ring has 4")
    threshold = np.asarray(threshold, dtype=float)
    events = []
    for stage, ramp in enumerate(ramps):
        ramp = np.asarray(ramp, dtype=float)
        if ramp.shape != threshold.shape:
            raise MeasureError(f"ramp {stage + 1} and the threshold differ in length")
        if not np.all(np.isfinite(ramp)):
            raise MeasureError(f"ramp {stage + 1} has a value that is not finite")
        events += [(moment, stage) for moment in edges(t, ramp - threshold, 0.0, "fall", hysteresis)]
    events.sort()
    for first in range(len(events) - 4):
        stages = [stage for _, stage in events[first:first + 5]]
        if all(stages[step] == (stages[0] + step) % 4 for step in range(5)):
            return events[first + 4][0]
    return None


def reset_error_pct(t, ramp, previous, threshold, window, long_window, hysteresis=0.05):
    """How far the reset leaves a ramp from where a long reset at the same current leaves it, in % of dV1.

    The ramp's distance to the threshold is read where its charge starts, as the previous ramp falls
    through the threshold, and averaged over `window` and over `long_window` (a band whose reset
    lasts long). The result is signed, positive where the short reset leaves the ramp higher."""
    starts = edges(t, np.asarray(previous, dtype=float) - threshold, 0.0, "fall", hysteresis)
    distance = np.asarray(ramp, dtype=float) - threshold

    def mean_distance(span):
        inside = starts[(starts >= span[0]) & (starts <= span[1])]
        if len(inside) < 2:
            raise MeasureError(f"{len(inside)} charge starts between {span[0]:.4g} s and {span[1]:.4g} s")
        return float(np.mean(np.interp(inside, t, distance)))

    short, settled = mean_distance(window), mean_distance(long_window)
    if not settled > 0:
        raise MeasureError(f"the long reset leaves the ramp {settled:.4g} V from the threshold")
    return 100.0 * (short - settled) / settled
