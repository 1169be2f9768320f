import numpy as np
import pytest

from measure import MeasureError
from two_run import correction_sign, counts_per_period, fitted_frequency, frequency_fit, settle_cycles

PS = 1e-12
UV = 1e-6


# frequency against tune current

def test_fit_recovers_a_known_quadratic():
    currents = np.array([400e-6, 460e-6, 520e-6])
    frequencies = 1.97e9 + 3.9e12 * (currents - 460e-6) - 7e15 * (currents - 460e-6) ** 2
    f0, i0, gain, curve = frequency_fit(currents, frequencies)
    assert f0 == pytest.approx(1.97e9)
    assert i0 == pytest.approx(460e-6)
    assert gain == pytest.approx(3.9e12)
    assert curve == pytest.approx(-7e15)
    assert fitted_frequency((f0, i0, gain, curve), 520e-6) == pytest.approx(frequencies[2])


def test_fit_of_a_straight_line_has_no_curve():
    currents = np.array([300e-6, 450e-6, 600e-6])
    f0, _, gain, curve = frequency_fit(currents, 4e12 * currents)
    assert gain == pytest.approx(4e12)
    assert f0 == pytest.approx(1.8e9)
    assert curve == pytest.approx(0, abs=1e3)


@pytest.mark.parametrize("currents, frequencies", [
    ([400e-6, 380e-6, 520e-6], [1.8e9, 1.9e9, 2.0e9]),
    ([400e-6, 460e-6, 520e-6], [2.0e9, 1.9e9, 1.8e9]),
    ([400e-6, 460e-6, 520e-6], [1.8e9, 1.9e9]),
    ([400e-6, 460e-6, 520e-6], [1.8e9, np.nan, 2.0e9]),
    # rises at every point but turns over inside the span
    ([400e-6, 460e-6, 520e-6], [1.0e9, 1.99e9, 2.0e9]),
])
def test_fit_fails_on_a_ring_it_cannot_describe(currents, frequencies):
    with pytest.raises(MeasureError):
        frequency_fit(currents, frequencies)


# settling time

def test_settle_cycles_of_a_decaying_tail():
    # 300 ps halving each cycle: 300, 150, 75, ... 1.17 ps at cycle 8, 0.59 ps at cycle 9
    errors = 300 * PS * 0.5 ** np.arange(20)
    assert settle_cycles(errors, 1 * PS) == 9
    assert settle_cycles(errors, 2 * PS) == 8


def test_settle_cycles_counts_a_late_excursion_of_either_sign():
    errors = np.zeros(30)
    errors[0] = 300 * PS
    assert settle_cycles(errors, 1 * PS) == 1
    errors[17] = -1.5 * PS
    assert settle_cycles(errors, 1 * PS) == 18
    errors[17] = 1.5 * PS
    assert settle_cycles(errors, 1 * PS) == 18


def test_settle_cycles_of_a_run_that_starts_settled():
    assert settle_cycles(np.full(5, 0.2 * PS), 1 * PS) == 0


@pytest.mark.parametrize("errors, within", [
    (300 * PS * 0.9 ** np.arange(20), 1 * PS),
    ([0.5 * PS], 1 * PS),
    ([0.5 * PS, np.nan, 0.1 * PS], 1 * PS),
    ([0.5 * PS, 0.1 * PS], 0.0),
])
def test_settle_cycles_fail_on_a_tail_that_never_settles_or_bad_input(errors, within):
    with pytest.raises(MeasureError):
        settle_cycles(errors, within)


# count per feedback period

def clock(periods, missing=()):
    ring = np.arange(20 * periods + 5) * 0.5e-9 + 0.1e-9
    return np.delete(ring, list(missing)), ring[::20][:periods + 1] + 0.2e-9


def test_divide_by_20_counts_20_in_every_period():
    ring, fb = clock(10)
    counts = counts_per_period(fb, ring)
    assert counts.size == 10
    assert np.all(counts == 20)


@pytest.mark.parametrize("missing, period, count", [((45,), 2, 19), ((5,), 0, 19), ((199,), 9, 19)])
def test_a_missing_ring_edge_shows_in_its_period(missing, period, count):
    ring, fb = clock(10, missing)
    counts = counts_per_period(fb, ring)
    assert counts[period] == count
    assert np.count_nonzero(counts != 20) == 1


def test_a_divide_by_10_counts_10():
    ring, _ = clock(10)
    fb = ring[::10][:11] + 0.2e-9
    assert np.all(counts_per_period(fb, ring) == 10)


@pytest.mark.parametrize("case", ["one fb edge", "clock stops early", "clock starts late", "unsorted", "2d"])
def test_counts_fail_on_garbled_edges(case):
    ring, fb = clock(10)
    if case == "one fb edge":
        fb = fb[:1]
    elif case == "clock stops early":
        ring = ring[ring < fb[-2]]
    elif case == "clock starts late":
        ring = ring[ring > fb[1]]
    elif case == "unsorted":
        fb = fb[::-1]
    else:
        fb = fb.reshape(1, -1)
    with pytest.raises(MeasureError):
        counts_per_period(fb, ring)


# correction sign

def response(planted, cycles=10, shrink=0.9, vint_per_ps=1.35 * UV):
    """Phase errors that decay from the planted one, and vint moving by the accumulated error."""
    errors = planted * shrink ** np.arange(cycles)
    changes = np.concatenate([[0.0], np.cumsum(errors[:-1])]) / PS * vint_per_ps
    return errors, changes


@pytest.mark.parametrize("planted", [-60 * PS, 60 * PS])
def test_a_correcting_loop_gives_plus_one_either_way(planted):
    errors, changes = response(planted)
    assert correction_sign(errors, changes, 15 * PS, 20 * UV) == 1


@pytest.mark.parametrize("planted", [-60 * PS, 60 * PS])
def test_vint_moving_the_wrong_way_gives_minus_one(planted):
    errors, changes = response(planted)
    assert correction_sign(errors, -changes, 15 * PS, 20 * UV) == -1


@pytest.mark.parametrize("planted", [-60 * PS, 60 * PS])
def test_a_growing_error_gives_minus_one(planted):
    errors, changes = response(planted, shrink=1.08)
    assert correction_sign(errors, changes, 15 * PS, 20 * UV) == -1


def test_a_loop_that_stands_still_gives_minus_one():
    errors = np.full(10, -60 * PS) + np.linspace(0, 2, 10) * PS
    changes = -np.linspace(0, 5, 10) * UV
    assert correction_sign(errors, changes, 15 * PS, 20 * UV) == -1


def test_the_sign_reads_the_last_cycle_and_not_the_first():
    errors, changes = response(-60 * PS)
    late = errors.copy()
    late[-1] = -60 * PS
    assert correction_sign(late, changes, 15 * PS, 20 * UV) == -1
    early = errors.copy()
    early[1] = -60 * PS
    assert correction_sign(early, changes, 15 * PS, 20 * UV) == 1


@pytest.mark.parametrize("case", ["too small", "lengths", "nan", "one cycle", "no least"])
def test_correction_fails_on_garbled_input(case):
    errors, changes = response(-60 * PS)
    least = 15 * PS
    if case == "too small":
        errors = errors / 10
    elif case == "lengths":
        changes = changes[:-1]
    elif case == "nan":
        changes[3] = np.nan
    elif case == "one cycle":
        errors, changes = errors[:1], changes[:1]
    else:
        least = 0
    with pytest.raises(MeasureError):
        correction_sign(errors, changes, least, 20 * UV)
