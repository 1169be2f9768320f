import pytest

from measure import MeasureError
from osc_post import band_windows, tuning_range


def test_band_windows_high_control_then_low():
    # windows of 5 ns from 2 ns, the last 4 ns measured; window 16 holds the control step
    windows = band_windows(2e-9, 5e-9)
    assert len(windows) == 32
    band, control, start, end = windows[0]
    assert (band, control) == (0, "high")
    assert (start, end) == (pytest.approx(3e-9), pytest.approx(7e-9))
    assert windows[15][:2] == (15, "high")
    # window 17 is band 1 at the low control, ending at 2 + 18 x 5 = 92 ns
    band, control, start, end = windows[16]
    assert (band, control) == (1, "low")
    assert (start, end) == (pytest.approx(88e-9), pytest.approx(92e-9))
    # window 32 is band 0 at the low control, ending at 2 + 33 x 5 = 167 ns
    assert windows[31][:2] == (0, "low")
    assert windows[31][3] == pytest.approx(167e-9)
    assert sorted(window[:2] for window in windows) == sorted(
        (band, control) for band in range(16) for control in ("high", "low"))


def test_band_windows_reject_a_window_shorter_than_the_measurement():
    with pytest.raises(MeasureError):
        band_windows(2e-9, 3e-9)


@pytest.mark.parametrize("low, high", [
    ([1.3e9, 1.2e9, 1.4e9], [2.0e9, 2.2e9, 2.1e9]),
    ([1.4e9, 1.3e9, 1.2e9], [2.1e9, 2.0e9, 2.2e9]),
    ([1.2e9, 1.4e9, 1.3e9], [2.2e9, 2.1e9, 2.0e9]),
])
def test_tuning_range_lowest_low_and_highest_high(low, high):
    # the lowest frequency at the low control is 1.2 GHz, the highest at the high control 2.2 GHz
    assert tuning_range(low, high) == (pytest.approx(1.2e9), pytest.approx(2.2e9))


def test_tuning_range_rejects_garbled_bands():
    with pytest.raises(MeasureError):
        tuning_range([], [])
    with pytest.raises(MeasureError):
        tuning_range([1.2e9, 1.3e9], [2.0e9])
    with pytest.raises(MeasureError):
        tuning_range([1.2e9, float("nan")], [2.0e9, 2.1e9])
    with pytest.raises(MeasureError):
        tuning_range([1.2e9, 0.0], [2.0e9, 2.1e9])
