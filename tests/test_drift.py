import numpy as np
import pytest

from drift import control_for, fixed_code_pct, gain_over_centre, nearest_band, range_margin, steps
from measure import MeasureError


def test_nearest_band_as_the_search_keeps_it():
    bands = [2.9e9, 2.7e9, 2.5e9, 2.3e9, 2.1e9, 1.95e9, 1.8e9]
    assert nearest_band(bands, 2.0e9) == 5
    assert nearest_band(bands, 2.24e9) == 3
    assert nearest_band(bands[::-1], 2.0e9) == 1


def test_nearest_band_rejects_bad_input():
    with pytest.raises(MeasureError):
        nearest_band([], 2e9)
    with pytest.raises(MeasureError):
        nearest_band([2e9, float("nan")], 2e9)
    with pytest.raises(MeasureError):
        nearest_band([2e9, -1e9], 2e9)


def test_control_interpolates_between_points():
    # 1 GHz/V from 0.3 to 0.6 V, 0.5 GHz/V above
    controls = [0.3, 0.6, 0.9]
    frequencies = [1.7e9, 2.0e9, 2.15e9]
    assert control_for(controls, frequencies, 1.9e9) == pytest.approx(0.5)
    assert control_for(controls, frequencies, 2.1e9) == pytest.approx(0.8)
    # the points may come in any order
    assert control_for(controls[::-1], frequencies[::-1], 2.1e9) == pytest.approx(0.8)


def test_control_extends_the_end_segments_past_the_range():
    controls = [0.3, 0.6, 0.9]
    frequencies = [1.7e9, 2.0e9, 2.15e9]
    assert control_for(controls, frequencies, 2.2e9) == pytest.approx(1.0)
    assert control_for(controls, frequencies, 1.6e9) == pytest.approx(0.2)


def test_control_rejects_a_falling_or_short_curve():
    with pytest.raises(MeasureError):
        control_for([0.3, 0.6, 0.9], [2.0e9, 1.9e9, 2.1e9], 2.0e9)
    with pytest.raises(MeasureError):
        control_for([0.3], [2.0e9], 2.0e9)
    with pytest.raises(MeasureError):
        control_for([0.3, 0.3], [1.9e9, 2.0e9], 2.0e9)
    with pytest.raises(MeasureError):
        control_for([0.3, 0.6], [1.9e9, float("inf")], 2.0e9)


def test_range_margin_from_either_end():
    assert range_margin([0.5, 0.36, 0.7]) == (pytest.approx(0.06), 1)
    assert range_margin([0.5, 0.88, 0.7]) == (pytest.approx(0.02), 1)
    assert range_margin([0.25, 0.6]) == (pytest.approx(-0.05), 0)
    assert range_margin([0.6, 0.95]) == (pytest.approx(-0.05), 1)


def test_range_margin_rejects_bad_input():
    with pytest.raises(MeasureError):
        range_margin([])
    with pytest.raises(MeasureError):
        range_margin([0.5, float("nan")])
    with pytest.raises(MeasureError):
        range_margin([0.5], 0.9, 0.3)


def test_fixed_code_change_is_a_share_of_the_cold_value():
    change, worst = fixed_code_pct([2.0e9, 1.8e9], [2.1e9, 1.8e9])
    assert change == pytest.approx(5.0)
    assert worst == 0
    # a fall counts as much as a rise, and the larger wins in either order
    change, worst = fixed_code_pct([2.0e9, 1.6e9], [1.8e9, 1.68e9])
    assert change == pytest.approx(10.0)
    assert worst == 0
    change, worst = fixed_code_pct([1.6e9, 2.0e9], [1.68e9, 1.8e9])
    assert change == pytest.approx(10.0)
    assert worst == 1


def test_fixed_code_rejects_bad_input():
    with pytest.raises(MeasureError):
        fixed_code_pct([2e9], [2e9, 1e9])
    with pytest.raises(MeasureError):
        fixed_code_pct([0.0], [2e9])


def test_gain_over_centre_known_answer():
    # 0.3 GHz over 0.3 V at 2 GHz is 0.5 per volt
    assert gain_over_centre(1.85e9, 2.0e9, 2.15e9, 0.15) == pytest.approx(0.5)
    assert gain_over_centre(1.85e9, 1.0e9, 2.15e9, 0.15) == pytest.approx(1.0)


def test_gain_over_centre_rejects_a_falling_or_bad_curve():
    with pytest.raises(MeasureError):
        gain_over_centre(2.15e9, 2.0e9, 1.85e9, 0.15)
    with pytest.raises(MeasureError):
        gain_over_centre(1.85e9, 2.0e9, 2.15e9, 0.0)
    with pytest.raises(MeasureError):
        gain_over_centre(1.85e9, float("nan"), 2.15e9, 0.15)


def test_steps_hold_each_level_for_its_window():
    text = steps([0.3, 0.9, 0.6], [2e-9, 3e-9, 1e-9])
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(1.9e-9, times, levels) == pytest.approx(0.3)
    assert np.interp(2.2e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(4.9e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(5.5e-9, times, levels) == pytest.approx(0.6)


def test_band_windows_hold_two_of_the_longest_periods():
    from drift import BAND_SETTLE_S, PERIOD_BOUNDS_S, band_window

    assert band_window(0) == pytest.approx(BAND_SETTLE_S + 2 * PERIOD_BOUNDS_S[0])
    assert band_window(15) == pytest.approx(BAND_SETTLE_S + 2 * PERIOD_BOUNDS_S[1])
    widths = [band_window(band) for band in range(16)]
    assert all(later > earlier for earlier, later in zip(widths, widths[1:]))


def trim_points(vcm=0.6):
    """Band 4 at the range's ends and the trim points: 2 GHz at vcm, 1.85 and 2.15 GHz at vcm -+ 0.15 V,
    and a steeper 1.5 and 2.5 GHz at 0.3 and 0.9 V."""
    at = {(4, 0.3): 1.5e9, (4, vcm - 0.15): 1.85e9, (4, vcm + 0.15): 2.15e9, (4, 0.9): 2.5e9}
    sweep = [0.0] * 4 + [2.0e9]
    return at, sweep


def test_band_gain_between_the_trim_points():
    # (2.15 - 1.85) GHz over 0.3 V at 2 GHz is 0.5 per volt
    from drift import band_gain
    at, sweep = trim_points()
    assert band_gain(at, sweep, 4, 0.6) == pytest.approx(0.5)
    with pytest.raises(KeyError):
        band_gain(at, sweep, 3, 0.6)


def test_gain_ratio_is_hot_over_cold():
    # 0.45 per volt hot over 0.5 cold is 0.9, and 1.111 the other way
    from drift import gain_ratio
    assert gain_ratio(0.5, 0.45) == pytest.approx(0.9)
    assert gain_ratio(0.45, 0.5) == pytest.approx(1 / 0.9)
    with pytest.raises(MeasureError):
        gain_ratio(0.5, float("nan"))
    with pytest.raises(MeasureError):
        gain_ratio(0.0, 0.5)
    with pytest.raises(MeasureError):
        gain_ratio(0.5, -0.45)
