import numpy as np
import pytest

from agreement import model_gap, settled_offset, settled_shift, vint_changes
from measure import MeasureError

PS = 1e-12
CYCLES = np.arange(40)
STEP = 300 * PS


def model():
    late = STEP * np.exp(-CYCLES / 6.0) * np.cos(CYCLES / 9.0)
    vint = -0.5e-3 * (1 - np.exp(-CYCLES / 8.0))
    return late, vint


def test_identical_runs_agree():
    late, vint = model()
    gap = model_gap(late, vint, late, vint)
    assert gap["worse"] == 0


def test_static_offset_is_added_to_the_model():
    late, vint = model()
    offset = 40 * PS
    assert model_gap(late + offset, vint, late, vint, offset)["worse"] == pytest.approx(0, abs=1e-12)
    # left out, the offset is 40 / 300 of the step
    assert model_gap(late + offset, vint, late, vint)["phase"] == pytest.approx(40 / 300)


def test_known_phase_gap():
    late, vint = model()
    measured = late.copy()
    measured[12] += 30 * PS
    gap = model_gap(measured, vint, late, vint)
    assert gap["phase"] == pytest.approx(0.10)
    assert gap["phase_cycle"] == 12
    assert gap["vint"] == 0
    assert gap["worse"] == pytest.approx(0.10)


def test_vint_gap_is_a_share_of_the_largest_model_change():
    late, vint = model()
    gap = model_gap(late, 1.2 * vint, late, vint)
    assert gap["vint"] == pytest.approx(0.2)
    assert gap["vint_cycle"] == 39
    # half the change is a 50 % gap, twice the change a 100 % gap
    assert model_gap(late, 0.5 * vint, late, vint)["vint"] == pytest.approx(0.5)
    assert model_gap(late, 2.0 * vint, late, vint)["vint"] == pytest.approx(1.0)


def test_vint_of_the_wrong_sign_is_a_large_gap():
    late, vint = model()
    gap = model_gap(late, -vint, late, vint)
    assert gap["vint"] == pytest.approx(2.0)
    assert gap["worse"] == pytest.approx(2.0)


def test_phase_of_the_wrong_sign_is_a_large_gap():
    late, vint = model()
    measured = late.copy()
    measured[1:] = -late[1:]
    assert model_gap(measured, vint, late, vint)["phase"] > 1.0


def test_worse_gap_is_taken_in_both_orders():
    late, vint = model()
    phase_first = late.copy()
    phase_first[5] += 45 * PS
    gap = model_gap(phase_first, 1.05 * vint, late, vint)
    assert gap["phase"] == pytest.approx(0.15)
    assert gap["vint"] == pytest.approx(0.05)
    assert gap["worse"] == pytest.approx(0.15)

    vint_first = late.copy()
    vint_first[5] += 15 * PS
    gap = model_gap(vint_first, 1.15 * vint, late, vint)
    assert gap["phase"] == pytest.approx(0.05)
    assert gap["vint"] == pytest.approx(0.15)
    assert gap["worse"] == pytest.approx(0.15)


@pytest.mark.parametrize("change", ["nan", "short", "empty", "matrix"])
def test_garbled_trajectories_fail(change):
    late, vint = model()
    if change == "nan":
        vint = vint.copy()
        vint[3] = np.nan
    elif change == "short":
        vint = vint[:-1]
    elif change == "empty":
        late = []
    else:
        vint = np.vstack([vint, vint])
    with pytest.raises(MeasureError):
        model_gap(late, vint, late if len(late) else model()[0], model()[1])


def test_model_without_step_or_vint_fails():
    late, vint = model()
    with pytest.raises(MeasureError, match="no phase step"):
        model_gap(late, vint, np.zeros_like(late), vint)
    with pytest.raises(MeasureError, match="does not move"):
        model_gap(late, vint, late, np.zeros_like(vint))
    with pytest.raises(MeasureError, match="offset"):
        model_gap(late, vint, late, vint, float("nan"))


def test_vint_sampled_half_a_period_before_each_edge():
    period = 10e-9
    t = np.linspace(0, 100e-9, 10001)
    # a ramp of 1 mV per period, and a pump pulse that the sampling must miss
    vint = 0.6 + 1e-3 * t / period
    edges = 15e-9 + period * np.arange(8)
    vint = vint + np.where(np.abs((t - 15e-9) % period) < 0.3e-9, 5e-3, 0.0)
    change = vint_changes(t, vint, edges, period)
    assert change == pytest.approx(1e-3 * np.arange(8), abs=1e-9)


def test_vint_record_too_short_fails():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError, match="does not cover"):
        vint_changes(t, np.zeros_like(t), [3e-9, 13e-9], 10e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        vint_changes(t, np.zeros_like(t), [20e-9, 60e-9], 10e-9)
    with pytest.raises(MeasureError):
        vint_changes(t, np.zeros(5), [20e-9, 30e-9], 10e-9)


def linear_model(step):
    return step * np.exp(-CYCLES / 15.0)


def test_settled_offset_removes_the_model_tail():
    offset = -35 * PS
    late = offset + linear_model(320 * PS)
    # the tail left over the last ten cycles is about 8 % of the step
    assert np.mean(late[-10:]) - offset > 20 * PS
    assert settled_offset(late, linear_model) == pytest.approx(offset, abs=0.01 * PS)


def test_settled_offset_of_either_sign():
    for offset in (-50 * PS, 50 * PS):
        late = offset + linear_model(-280 * PS)
        assert settled_offset(late, linear_model) == pytest.approx(offset, abs=0.01 * PS)


def test_settled_offset_needs_enough_cycles_and_a_whole_model():
    with pytest.raises(MeasureError):
        settled_offset(np.ones(8) * PS, linear_model)
    late = linear_model(300 * PS)
    with pytest.raises(MeasureError):
        settled_offset(late, lambda step: linear_model(step)[:-1])
    with pytest.raises(MeasureError):
        settled_offset(late, lambda step: np.full(CYCLES.size, np.nan))


# frequency shift taken over by vint

KV = 0.97e9
LONG = np.arange(120)


def shifted_vint(shift):
    """vint of a loop after a step and a frequency shift: the step's swing returns, the shift's stays."""
    return -0.6e-3 * np.exp(-LONG / 30.0) * np.sin(LONG / 12.0) - shift / KV * (1 - np.exp(-LONG / 15.0))


def test_settled_shift_recovers_a_known_shift_of_either_sign():
    for shift in (200e3, -150e3):
        assert settled_shift(shifted_vint(shift), shifted_vint, KV) == pytest.approx(shift, rel=1e-6)


def test_settled_shift_counts_only_what_the_model_has_not_left():
    # a run whose vint has not yet come back from the step: the model's own remainder is not taken as shift
    def slow(shift):
        return -0.6e-3 * np.exp(-LONG / 60.0) - shift / KV * (1 - np.exp(-LONG / 15.0))
    assert abs(slow(0.0)[-1]) > 0.05e-3
    assert settled_shift(slow(80e3), slow, KV) == pytest.approx(80e3, rel=1e-6)


def test_settled_shift_fails_on_bad_input():
    with pytest.raises(MeasureError):
        settled_shift(shifted_vint(0.0)[:8], shifted_vint, KV)
    with pytest.raises(MeasureError):
        settled_shift(shifted_vint(1e5), shifted_vint, 0.0)
    with pytest.raises(MeasureError):
        settled_shift(shifted_vint(1e5), lambda shift: shifted_vint(shift)[:-1], KV)
    with pytest.raises(MeasureError):
        settled_shift(np.full(LONG.size, np.nan), shifted_vint, KV)
