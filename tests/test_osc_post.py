import numpy as np
import pytest

from measure import MeasureError
from osc_post import recovery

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
