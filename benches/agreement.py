"""Gap between the transistor loop and the loop model after a phase step."""

import math

import numpy as np

from measure import MeasureError


def _trajectory(values, what, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{what}: at least two cycles are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: a value is not finite")
    if length is not None and values.size != length:
        raise MeasureError(f"{what}: {values.size} cycles, {length} expected")
    return values


def model_gap(late, vint, model_late, model_vint, offset=0.0):
    """Worse of the two gaps between transistors and model, as shares (1.0 is 100 %).

    late is the reference's lag behind feedback at each reference edge, and vint the change of vint from
    its value before the first edge, both from the transistor run; model_late and model_vint are the
    model's answer to a step of model_late[0]. The transistor loop settles to its static offset where
    the model settles to zero, so offset is added to the model's phase. The phase gap is the largest
    difference as a share of the step, the vint gap the largest difference as a share of the model's
    largest change, so that a change of the wrong sign counts twice its size."""
    late = _trajectory(late, "phase errors")
    vint = _trajectory(vint, "vint changes", late.size)
    model_late = _trajectory(model_late, "model phase errors", late.size)
    model_vint = _trajectory(model_vint, "model vint changes", late.size)
    if not math.isfinite(offset):
        raise MeasureError("static offset is not finite")

    step = model_late[0]
    if step == 0:
        raise MeasureError("the model was given no phase step")
    swing = np.max(np.abs(model_vint))
    if swing == 0:
        raise MeasureError("vint does not move in the model, so its gap has no scale")

    phase = np.abs(late - (model_late + offset)) / abs(step)
    change = np.abs(vint - model_vint) / swing
    worst_phase = int(np.argmax(phase))
    worst_vint = int(np.argmax(change))
    return {
        "phase": float(phase[worst_phase]),
        "phase_cycle": worst_phase,
        "vint": float(change[worst_vint]),
        "vint_cycle": worst_vint,
        "worse": float(max(phase[worst_phase], change[worst_vint])),
    }


def vint_changes(t, vint, ref_edges, period):
    """vint half a reference period before each reference edge, less its value before the first.

    Half a period ahead no pump pulse of the coming edge has begun and the last one has ended."""
    t = np.asarray(t, dtype=float)
    vint = np.asarray(vint, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if t.shape != vint.shape or t.ndim != 1:
        raise MeasureError("time and vint must be one-dimensional and of one length")
    if ref_edges.size < 2:
        raise MeasureError("at least two reference edges are needed")
    moments = ref_edges - period / 2
    if moments[0] < t[0] or ref_edges[-1] > t[-1]:
        raise MeasureError("the record does not cover half a period before every reference edge")
    sampled = np.interp(moments, t, vint)
    return sampled - sampled[0]


def settled_shift(changes, respond, kv_int, cycles=10, rounds=4):
    """Frequency offset (Hz) that the integral path of the transistor loop has taken over by its end: its
    settled vint change, less what the model still has left there, times Kv of vint, with the sign that
    cancels it.

    respond(offset) gives the model's vint changes with that frequency offset; the estimate is refined a
    few rounds. The loop must have settled, so that its last cycles hold the shift alone."""
    changes = _trajectory(changes, "vint changes")
    if changes.size < cycles + 1:
        raise MeasureError(f"{changes.size} vint changes, more than {cycles} needed")
    if not math.isfinite(kv_int) or not kv_int > 0:
        raise MeasureError(f"Kv of vint is {kv_int}")
    settled = float(np.mean(changes[-cycles:]))
    shift = -kv_int * settled
    for _ in range(rounds):
        model = _trajectory(respond(shift), "model vint changes", changes.size)
        shift -= kv_int * (settled - float(np.mean(model[-cycles:])))
    return shift


def settled_offset(late, respond, cycles=10, rounds=4):
    """Static offset of the transistor loop: the mean of its last cycles less what the model still has
    left of the step there.

    respond(step) gives the model's phase errors for a step from the first edge; the step is the first
    error less the offset, so the estimate is refined a few rounds."""
    late = _trajectory(late, "phase errors")
    if late.size < cycles + 1:
        raise MeasureError(f"{late.size} phase errors, more than {cycles} needed")
    settled = float(np.mean(late[-cycles:]))
    offset = settled
    for _ in range(rounds):
        model = _trajectory(respond(late[0] - offset), "model phase errors", late.size)
        offset = settled - float(np.mean(model[-cycles:]))
    return offset
