"""Lag of the tune path: the ring's frequency after a step of vint or of vprop against the same run held."""

import numpy as np

from measure import MeasureError, crossings, read_wrdata, rising_times
from tuning import window_frequency

STEP_V = 0.04
# the held run is taken from the stepped one, so the ring's start and warming cancel and the step need
# not wait for them
STEP_AT = 12e-9
STOP = 44e-9
# the response is taken as settled over its last 12 ns, from 20 ns after the step
TAIL = 12e-9
# before the step the runs differ only by the solver's rounding
SAME_BEFORE = 0.5e-12
SAVED = "v(ramp1) v(ramp3)"
CONTROLS = {"vint": "int", "vprop": "prop"}


# pure measurements

def _edges(times, what):
    times = rising_times(times, what)
    if times.size < 8:
        raise MeasureError(f"{what}: at least 8 crossings are needed")
    return times


def step_response(held, stepped, step_at, stop, tail=TAIL, same_before=SAME_BEFORE):
    """Equivalent delay and settled frequency change of a run stepped at `step_at` against the same run
    held, from the half-period crossings of each.

    The stepped run's phase lead over the held run, in cycles, is taken at the held run's crossings; a
    line through its last `tail` seconds gives the settled change (its slope) and meets zero one
    equivalent delay after the step, which is the first moment of the response: a pure delay D reads D,
    a single pole of time constant tau reads tau, and an overshoot shortens it. The response read cycle
    by cycle (the change of each period's frequency as a share of the settled change) gives the times
    to 5 % and 90 % and the peak."""
    held = _edges(held, "held run")
    stepped = _edges(stepped, "stepped run")
    if not 0 < step_at < stop - tail:
        raise MeasureError("the step must come before the settled tail")
    if held[-1] < stop - tail / 4 or stepped[-1] < stop - tail / 4:
        raise MeasureError("a record ends before the settled tail")
    before = held[held < step_at]
    if before.size < 4 or stepped.size < before.size:
        raise MeasureError("too few crossings before the step")
    if np.max(np.abs(stepped[:before.size] - before)) > same_before:
        raise MeasureError("the two runs differ before the step")

    cycles = np.arange(stepped.size) / 2
    inside = (held > step_at) & (held < stepped[-1])
    lead = np.interp(held[inside], stepped, cycles) - np.arange(held.size)[inside] / 2
    t = held[inside]
    settled = t >= stop - tail
    if np.count_nonzero(settled) < 8:
        raise MeasureError("too few crossings in the settled tail")
    slope, intercept = np.polyfit(t[settled], lead[settled], 1)
    frequency = np.mean(1 / np.diff(held[held > step_at][::2]))
    if abs(slope) < 1e-4 * frequency:
        raise MeasureError(f"the step moves the frequency by {slope:.4g} Hz only")
    delay = -intercept / slope - step_at

    # frequency of each whole period, the held run's read at the stepped run's instants
    def periods(edges):
        return (edges[2:] + edges[:-2]) / 2, 1 / (edges[2:] - edges[:-2])

    middle, f_stepped = periods(stepped)
    held_middle, f_held = periods(held)
    keep = (middle > step_at) & (middle < held_middle[-1])
    response = (f_stepped[keep] - np.interp(middle[keep], held_middle, f_held)) / slope
    after = middle[keep] - step_at

    def first(share):
        crossed = np.nonzero(response >= share)[0]
        if not crossed.size:
            raise MeasureError(f"the response never reaches {share:.0%} of its settled change")
        return float(after[crossed[0]])

    return {"delay": float(delay), "change": float(slope), "to_5": first(0.05), "to_90": first(0.9),
            "peak": float(response.max()), "frequency": float(frequency)}


def creep(held, early=(STEP_AT - 10e-9, STEP_AT), late=(STOP - 10e-9, STOP)):
    """The held run's change of frequency from an early window to the last, as a share."""
    # crossings of one direction only, since the two half periods of a cycle differ a little
    held = _edges(held, "held run")[::2]
    return window_frequency(held, *late) / window_frequency(held, *early) - 1


def phase_at(delay, frequency):
    """Phase in degrees that a delay costs at a frequency."""
    return -360.0 * frequency * delay


# decks

def levels(held, stepped):
    """PWL at `held` with the step's breakpoints, up to `stepped` after it; the held run keeps the same
    breakpoints so that both runs take the same time steps up to the step."""
    return (f"pwl(0 {held:.6f} {STEP_AT:.6e} {held:.6f} {STEP_AT + 50e-12:.6e} {stepped:.6f})")


def decks(deck, vint, vret, controls, step=STEP_V):
    """(run name, deck(attempt)) of the held run and of a step of each control, for the oscillator deck of
    the blocks bench, which takes (body, stop, data) and the attempt."""
    jobs = []
    for name in ("held", *controls):
        body = (f"Vctl ctl 0 {levels(vint, vint + (step if name == 'vint' else 0))}\n"
                f"Vctlp ctlp 0 {levels(vret, vret + (step if name == 'vprop' else 0))}\n")
        jobs.append((deck(body, STOP, f"lag_{name}.dat"), f"lag_{name}"))
    return jobs


def read(folder, name):
    t, v = read_wrdata(folder / f"lag_{name}.dat", ["ramp1", "ramp3"])
    # ramp3 is ramp1 half a period later, so ramp1 - ramp3 crosses zero every half period
    return crossings(t, v["ramp1"] - v["ramp3"], 0.05)


def measure(bench, deck, vint, vret, controls=("vint", "vprop")):
    """Run the held deck and a stepped deck for each control and read each path's response; returns
    lag_int or lag_prop in seconds and the responses."""
    unknown = set(controls) - set(CONTROLS)
    if not controls or unknown:
        raise MeasureError(f"controls {sorted(controls)}: each must be one of {sorted(CONTROLS)}")
    bench.run_all(decks(deck, vint, vret, controls))
    held = read(bench.folder, "held")
    result = {}
    for name in controls:
        response = step_response(held, read(bench.folder, name), STEP_AT, STOP)
        result[f"lag_{CONTROLS[name]}"] = response["delay"]
        result[f"lag_{CONTROLS[name]}_response"] = response
    result["lag_creep"] = creep(held)
    return result


def figures(blocks, crossover=2e6):
    """Printed figures of the lag at the lock band."""
    shown = {}
    for control, path in CONTROLS.items():
        if f"lag_{path}_response" not in blocks:
            continue
        response = blocks[f"lag_{path}_response"]
        shown[f"lag_{control}_ns"] = response["delay"] * 1e9
        shown[f"lag_{control}_to5_ns"] = response["to_5"] * 1e9
        shown[f"lag_{control}_to90_ns"] = response["to_90"] * 1e9
        shown[f"lag_{control}_peak"] = response["peak"]
        shown[f"lag_{control}_kv_ghz_per_v"] = response["change"] / STEP_V / 1e9
        shown[f"lag_{control}_deg_at_2mhz"] = phase_at(response["delay"], crossover)
    shown["lag_held_creep_ppm"] = blocks["lag_creep"] * 1e6
    shown["cpu_lag_s"] = blocks["cpu_lag_s"]
    return shown
