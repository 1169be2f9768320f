import numpy as np
import pytest

from measure import MeasureError
from tuning import stall_recovery

PERIOD = 0.5e-9
THRESHOLD = 1.3
T = np.arange(0, 20e-9, 1e-12)


def sawtooth(phase, start=0.0, held=None):
    """A ramp falling 0.6 V through the threshold once a period, half a period after each reset."""
    fraction = ((T - start - phase) / PERIOD) % 1.0
    ramp = THRESHOLD + 0.3 - 0.6 * fraction
    if held is not None:
        ramp[T < start + phase] = held
    return ramp


def ring(start=0.0, low=(), order=(0, 1, 2, 3)):
    """Four ramps a quarter period apart in ring order; before `start` the ramps in `low` sit below the
    threshold and the others at the top."""
    ramps = []
    for stage in range(4):
        held = THRESHOLD - 0.1 if stage in low else THRESHOLD + 0.3
        ramps.append(sawtooth(order[stage] * PERIOD / 4, start, held))
    return ramps


def test_a_running_ring_completes_its_first_cycle_after_a_period_and_a_half():
    # ramp1 crosses at half a period, and ramp1 again one period later ends the cycle
    assert stall_recovery(T, ring(), np.full(T.size, THRESHOLD)) == pytest.approx(1.5 * PERIOD, abs=2e-12)


def test_a_stall_counts_until_the_ring_runs():
    ramps = ring(start=7e-9, low=(1, 3))
    assert stall_recovery(T, ramps, np.full(T.size, THRESHOLD)) == pytest.approx(7e-9 + 1.5 * PERIOD, abs=2e-12)


def test_the_ring_may_start_at_any_stage():
    # ramp2 crosses first here, and its next crossing ends the cycle
    ramps = ring(order=(3, 0, 1, 2))
    assert stall_recovery(T, ramps, np.full(T.size, THRESHOLD)) == pytest.approx(1.5 * PERIOD, abs=2e-12)


def test_reversed_order_is_no_cycle():
    assert stall_recovery(T, ring(order=(3, 2, 1, 0)), np.full(T.size, THRESHOLD)) is None


def test_two_ramps_at_once_are_no_cycle():
    assert stall_recovery(T, ring(order=(0, 1, 0, 1)), np.full(T.size, THRESHOLD)) is None


def test_a_ring_that_stays_stalled_never_recovers():
    ramps = ring(start=30e-9, low=(0, 2))
    assert stall_recovery(T, ramps, np.full(T.size, THRESHOLD)) is None


def test_bad_input_fails():
    threshold = np.full(T.size, THRESHOLD)
    with pytest.raises(MeasureError):
        stall_recovery(T, ring()[:3], threshold)
    with pytest.raises(MeasureError):
        stall_recovery(T, ring(), threshold[:-1])
    broken = ring()
    broken[2][100] = np.nan
    with pytest.raises(MeasureError):
        stall_recovery(T, broken, threshold)
