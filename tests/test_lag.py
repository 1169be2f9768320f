import math

import numpy as np
import pytest

from lag import STEP_AT, STOP, creep, phase_at, step_response
from measure import MeasureError

F0 = 2.0e9
CHANGE = 40e6


def half_periods(response, change=CHANGE, f0=F0, stop=STOP + 1e-9):
    """Crossing times every half cycle of a ring whose frequency moves by change * response(t - STEP_AT)."""
    t = np.linspace(0, stop, 400001)
    moved = np.where(t > STEP_AT, response(np.maximum(t - STEP_AT, 0)), 0.0)
    frequency = f0 + change * moved
    cycles = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    return np.interp(np.arange(0.25, 2 * cycles[-1] - 1) / 2, cycles, t)


def delayed(delay):
    return lambda t: (t >= delay).astype(float)


def single_pole(delay, tau):
    return lambda t: np.where(t >= delay, 1 - np.exp(-(t - delay) / tau), 0.0)


HELD = half_periods(lambda t: np.zeros_like(t))


def test_a_pure_delay_reads_itself():
    for delay in (1e-9, 2e-9, 5e-9):
        result = step_response(HELD, half_periods(delayed(delay)), STEP_AT, STOP)
        assert result["delay"] == pytest.approx(delay, abs=0.03e-9)
        assert result["change"] == pytest.approx(CHANGE, rel=1e-3)
        assert result["to_5"] == pytest.approx(delay, abs=0.6e-9)
        assert result["to_90"] == pytest.approx(delay, abs=0.6e-9)


def test_a_pole_adds_its_time_constant():
    # the first moment of a delay of 1 ns and a pole of 3 ns is 4 ns; 90 % comes after ln(10) tau
    result = step_response(HELD, half_periods(single_pole(1e-9, 3e-9)), STEP_AT, STOP)
    assert result["delay"] == pytest.approx(4e-9, abs=0.05e-9)
    assert result["to_90"] == pytest.approx(1e-9 + 3e-9 * math.log(10), abs=0.5e-9)
    assert result["peak"] == pytest.approx(1.0, abs=0.02)


def test_an_overshoot_shortens_the_delay_and_shows_its_peak():
    def ringing(t):
        return np.where(t >= 2e-9, 1 - np.exp(-(t - 2e-9) / 2e-9) + 0.3 * np.exp(-(t - 2e-9) / 4e-9)
                        * (1 - np.exp(-(t - 2e-9) / 1e-9)), 0.0)
    result = step_response(HELD, half_periods(ringing), STEP_AT, STOP)
    # first moment: 2 + 2 - 0.3 (4 - 4 / 5) ns
    assert result["delay"] == pytest.approx(4e-9 - 0.3 * (4e-9 - 4e-9 / 5), abs=0.05e-9)
    assert result["peak"] == pytest.approx(ringing(np.linspace(0, 40e-9, 4001)).max(), abs=0.005)
    assert result["peak"] > 1.015


def test_a_falling_step_gives_the_same_delay_and_a_negative_change():
    result = step_response(HELD, half_periods(delayed(3e-9), change=-CHANGE), STEP_AT, STOP)
    assert result["delay"] == pytest.approx(3e-9, abs=0.03e-9)
    assert result["change"] == pytest.approx(-CHANGE, rel=1e-3)


def test_the_delay_counts_from_the_step():
    at_once = step_response(HELD, half_periods(delayed(0)), STEP_AT, STOP)
    assert abs(at_once["delay"]) < 0.05e-9
    # the same record read against a step 2 ns later: the two runs part before it
    with pytest.raises(MeasureError):
        step_response(HELD, half_periods(delayed(0)), STEP_AT + 2e-9, STOP)
    # and against a step 2 ns earlier the delay is 2 ns longer
    earlier = step_response(HELD, half_periods(delayed(1e-9)), STEP_AT - 2e-9, STOP)
    assert earlier["delay"] == pytest.approx(3e-9, abs=0.05e-9)


def test_phase_of_a_delay():
    assert phase_at(5e-9, 2e6) == pytest.approx(-3.6)
    assert phase_at(2.5e-9, 2e6) == pytest.approx(-1.8)


def test_creep_of_a_ring_that_drifts():
    def slow(t):
        return t / (STOP - STEP_AT)
    # frequency rising 1 MHz over the run from 20 ns on, a known ppm between the windows
    drifting = half_periods(lambda t: np.zeros_like(t))
    assert creep(drifting) == pytest.approx(0.0, abs=1e-7)
    moving = half_periods(slow, change=2e6)
    expected = (2e6 * ((STOP - 5e-9 - STEP_AT) / (STOP - STEP_AT))) / F0
    assert creep(moving) == pytest.approx(expected, rel=0.05)


def test_garbled_records_fail():
    stepped = half_periods(delayed(2e-9))
    with pytest.raises(MeasureError):
        step_response(HELD, stepped[:5], STEP_AT, STOP)
    broken = stepped.copy()
    broken[100] = float("nan")
    with pytest.raises(MeasureError):
        step_response(HELD, broken, STEP_AT, STOP)
    swapped = stepped.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError):
        step_response(HELD, swapped, STEP_AT, STOP)
    # a record that ends before the settled tail, a run that differs before the step, no step at all
    with pytest.raises(MeasureError):
        step_response(HELD, stepped[stepped < STOP - 10e-9], STEP_AT, STOP)
    with pytest.raises(MeasureError):
        step_response(HELD, stepped + 2e-12, STEP_AT, STOP)
    with pytest.raises(MeasureError):
        step_response(HELD, HELD, STEP_AT, STOP)
    with pytest.raises(MeasureError):
        creep(HELD[:4])
