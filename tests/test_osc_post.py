import numpy as np
import pytest

from measure import MeasureError
from osc_post import band_windows, recovery, tuning_range


def test_band_windows_high_control_then_low():
    # windows of 6 ns from 2 ns, the last 5 ns measured; window 16 holds the control step
    windows = band_windows(2e-9, 6e-9)
    assert len(windows) == 32
    band, control, start, end = windows[0]
    assert (band, control) == (0, "high")
    assert (start, end) == (pytest.approx(3e-9), pytest.approx(8e-9))
    assert windows[15][:2] == (15, "high")
    # window 17 is band 1 at the low control, ending at 2 + 18 x 6 = 110 ns
    band, control, start, end = windows[16]
    assert (band, control) == (1, "low")
    assert (start, end) == (pytest.approx(105e-9), pytest.approx(110e-9))
    # window 32 is band 0 at the low control, ending at 2 + 33 x 6 = 200 ns
    assert windows[31][:2] == (0, "low")
    assert windows[31][3] == pytest.approx(200e-9)
    assert sorted(window[:2] for window in windows) == sorted(
        (band, control) for band in range(16) for control in ("high", "low"))


def test_band_windows_reject_a_window_shorter_than_the_measurement():
    with pytest.raises(MeasureError):
        band_windows(2e-9, 3e-9)
    with pytest.raises(MeasureError):
        band_windows(2e-9, 5e-9)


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


PERIOD = 0.5e-9
THRESHOLD = 1.3
VALUES = {"tfirst": 2e-9, "twin": 5e-9, "tstall": 168e-9, "tforce": 1e-9, "tcase": 30e-9}
T = np.arange(160e-9, 230e-9 + 1e-12, 2e-12)


def ramp(phase, runs):
    """A sawtooth a quarter period per stage apart wherever `runs` is true, held low elsewhere."""
    fraction = ((T - phase) / PERIOD) % 1.0
    return np.where(runs, THRESHOLD + 0.3 - 0.6 * fraction, THRESHOLD - 0.1)


def record(first_start, second_start):
    """The ring stalled from each case's release until the given start, or for good where None."""
    first_release, second_release = 169e-9, 200e-9
    runs = T < first_release - 1e-9
    if first_start is not None:
        runs |= (T >= first_start) & (T < second_release - 1e-9)
    if second_start is not None:
        runs |= T >= second_start
    v = {f"ramp{stage + 1}": ramp(stage * PERIOD / 4, runs) for stage in range(4)}
    v["thr"] = np.full(T.size, THRESHOLD)
    return v


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_each_case_counts_from_its_own_release(capsys):
    recovery(T, record(172e-9, 210e-9), VALUES)
    printed = figures(capsys.readouterr().out)
    # ramp4, a quarter period into its fall at the start, crosses first and again 1.25 periods later
    assert float(printed["stall1_recovery_ns"]) == pytest.approx(3 + 0.625, abs=0.01)
    assert float(printed["stall2_recovery_ns"]) == pytest.approx(10 + 0.625, abs=0.01)
    assert float(printed["stall_recovery_ns"]) == pytest.approx(10.625, abs=0.01)


def test_the_worst_case_is_the_figure_in_either_order(capsys):
    recovery(T, record(180e-9, 202e-9), VALUES)
    assert float(figures(capsys.readouterr().out)["stall_recovery_ns"]) == pytest.approx(11.625, abs=0.01)


def test_a_case_that_never_recovers_leaves_the_figure_out(capsys):
    recovery(T, record(172e-9, None), VALUES)
    out = capsys.readouterr().out
    assert "stall_recovery_ns" not in figures(out)
    assert "ramps 1 and 3" in out


def test_a_short_record_or_an_early_stall_fails():
    short = T < 220e-9
    with pytest.raises(MeasureError):
        recovery(T[short], {name: values[short] for name, values in record(172e-9, 210e-9).items()}, VALUES)
    with pytest.raises(MeasureError):
        recovery(T, record(172e-9, 210e-9), {**VALUES, "tstall": 150e-9})
