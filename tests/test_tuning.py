import numpy as np
import pytest

from measure import MeasureError
from tuning import band_overlap_pct, gain_at, reset_error_pct, reset_margins, stalled_window, window_frequency


def test_window_frequency_counts_only_edges_inside():
    edges = np.arange(0, 100) * 0.5e-9
    assert window_frequency(edges, 10e-9, 20e-9) == pytest.approx(2e9)
    assert window_frequency(edges[::2], 10e-9, 20e-9) == pytest.approx(1e9)


def test_window_frequency_needs_edges():
    with pytest.raises(MeasureError):
        window_frequency([1e-9, 2e-9], 0, 3e-9)
    with pytest.raises(MeasureError):
        window_frequency(np.arange(10) * 1e-9, 20e-9, 30e-9)


def test_overlap_is_share_of_narrower_band():
    # band 0 spans 2.0 to 3.0, band 1 spans 1.8 to 2.2: overlap 0.2 of the narrower 0.4
    least, worst = band_overlap_pct([2.0, 1.8], [3.0, 2.2])
    assert least == pytest.approx(50.0)
    assert worst == 0


def test_overlap_picks_the_worst_pair_in_either_order():
    low = [3.0, 2.0, 1.5]
    high = [4.0, 3.5, 2.1]
    least, worst = band_overlap_pct(low, high)
    assert least == pytest.approx(100 * 0.1 / 0.6)
    assert worst == 1
    least, worst = band_overlap_pct(low[::-1], high[::-1])
    assert least == pytest.approx(100 * 0.1 / 0.6)
    assert worst == 0


def test_overlap_goes_negative_for_a_gap():
    least, _ = band_overlap_pct([2.0, 1.0], [3.0, 1.5])
    assert least == pytest.approx(-100.0)


def test_overlap_rejects_a_band_that_falls_with_control():
    with pytest.raises(MeasureError):
        band_overlap_pct([2.0, 1.0], [1.9, 1.5])
    with pytest.raises(MeasureError):
        band_overlap_pct([2.0], [3.0])


def test_gain_at_the_band_nearest_the_target():
    band, gain = gain_at([2.4, 1.8, 1.2], [3.0, 2.2, 1.6], 0.3, 0.9, 2.0e0)
    assert band == 1
    assert gain == pytest.approx(0.4 / 0.6)
    with pytest.raises(MeasureError):
        gain_at([1.0], [2.0], 0.9, 0.3, 1.5)


def ramps(release_shift):
    """A reset falling once a nanosecond and a previous ramp crossing the threshold 30 ps later."""
    t = np.linspace(0, 10e-9, 100001)
    phase = (t % 1e-9) / 1e-9
    supply = np.full_like(t, 2.5)
    reset = np.where(phase < 0.5 + release_shift, 2.5, 1.7)
    previous = 1.8 - 0.6 * np.clip((phase - 0.5) / 0.3, 0, 1) + 0.6 * (phase > 0.9)
    threshold = np.full_like(t, 1.4)
    return t, reset, previous, threshold, supply


def test_reset_margin_sign_and_size():
    # the previous ramp reaches threshold + 0.1 at 0.5 + 0.3 * (0.3 / 0.6) = 0.65 of the cycle
    t, reset, previous, threshold, supply = ramps(0.0)
    margins = reset_margins(t, reset, previous, threshold, supply, 2e-9, 8e-9)
    assert margins.min() == pytest.approx(150e-12, abs=2e-12)
    t, reset, previous, threshold, supply = ramps(0.25)
    margins = reset_margins(t, reset, previous, threshold, supply, 2e-9, 8e-9)
    assert margins.max() == pytest.approx(-100e-12, abs=2e-12)


def test_reset_margin_needs_releases():
    t, reset, previous, threshold, supply = ramps(0.0)
    with pytest.raises(MeasureError):
        reset_margins(t, np.full_like(t, 2.5), previous, threshold, supply, 2e-9, 8e-9)


def test_stalled_band_overlaps_nothing():
    low, high = [3.0, 2.0, 1.5], [4.0, 3.5, 2.1]
    least, worst = band_overlap_pct(low, high, stalled={2})
    assert least == 0.0
    assert worst == 1
    # a worse pair elsewhere still wins, in either order
    least, worst = band_overlap_pct([3.0, 1.0, 0.0], [4.0, 2.0, 0.0], stalled={2})
    assert least < 0
    assert worst == 0
    least, worst = band_overlap_pct([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], stalled={0})
    assert least < 0
    assert worst == 1


def test_stalled_band_outside_the_list_fails():
    with pytest.raises(MeasureError):
        band_overlap_pct([2.0, 1.0], [3.0, 1.5], stalled={2})


def test_running_band_must_still_rise():
    with pytest.raises(MeasureError):
        band_overlap_pct([2.0, 1.0, 0.0], [1.9, 1.5, 0.0], stalled={2})


def test_stalled_window_needs_no_edges_in_a_covered_window():
    running = np.arange(0, 100) * 0.5e-9
    assert not stalled_window(running, 10e-9, 20e-9, 50e-9)
    assert stalled_window(running[running < 8e-9], 10e-9, 20e-9, 50e-9)
    with pytest.raises(MeasureError):
        stalled_window([11e-9, 12e-9], 10e-9, 20e-9, 50e-9)
    with pytest.raises(MeasureError):
        stalled_window([], 10e-9, 20e-9, 15e-9)


def charges(levels, period=0.5e-9):
    """ramp4 falls through a 1.3 V threshold every period; ramp1 stands at the given level above it
    in each of two windows, 0 to 10 ns and 10 to 20 ns."""
    t = np.arange(0, 20e-9, 1e-12)
    previous = 1.3 + 0.3 - 0.6 * ((t / period) % 1.0)
    ramp = 1.3 + np.where(t < 10e-9, levels[0], levels[1])
    return t, ramp, previous, np.full(t.size, 1.3)


def test_reset_error_is_a_signed_share_of_the_long_reset():
    t, ramp, previous, threshold = charges((0.32, 0.30))
    assert reset_error_pct(t, ramp, previous, threshold, (1e-9, 9e-9), (11e-9, 19e-9)) == pytest.approx(100 * 0.02 / 0.30)
    # the windows swapped give another figure of the other sign
    assert reset_error_pct(t, ramp, previous, threshold, (11e-9, 19e-9), (1e-9, 9e-9)) == pytest.approx(-100 * 0.02 / 0.32)


def test_reset_error_needs_charge_starts_and_a_positive_distance():
    t, ramp, previous, threshold = charges((0.32, 0.30))
    with pytest.raises(MeasureError):
        reset_error_pct(t, ramp, previous, threshold, (1e-9, 1.2e-9), (11e-9, 19e-9))
    t, ramp, previous, threshold = charges((0.32, -0.01))
    with pytest.raises(MeasureError):
        reset_error_pct(t, ramp, previous, threshold, (1e-9, 9e-9), (11e-9, 19e-9))
