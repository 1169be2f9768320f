import math

import numpy as np
import pytest

from measure import MeasureError
from pump import balanced_offset, mean_current, reference_spur


def test_balanced_offset_of_a_late_feedback():
    # 0.5 nA a ps through zero at +2.7 ps: -21.35 nA at -40 ps and 18.65 nA at +40 ps
    offset, slope = balanced_offset((-40.0, 40.0), (-21.35e-9, 18.65e-9))
    assert offset == pytest.approx(2.7, abs=1e-9)
    assert slope == pytest.approx(0.5e-9)


def test_balanced_offset_of_an_early_feedback_on_a_falling_line():
    # -0.3 nA a ps through zero at -7 ps: 9.9 nA at -40 ps and -14.1 nA at +40 ps
    offset, slope = balanced_offset((-40.0, 40.0), (9.9e-9, -14.1e-9))
    assert offset == pytest.approx(-7.0, abs=1e-9)
    assert slope == pytest.approx(-0.3e-9)


def test_balanced_offset_in_either_order():
    assert balanced_offset((40.0, -40.0), (18.65e-9, -21.35e-9))[0] == pytest.approx(2.7, abs=1e-9)


@pytest.mark.parametrize("offsets, currents", [
    ((-40.0, 40.0), (1e-9, float("nan"))),
    ((-40.0, 40.0), (1e-9,)),
    ((-40.0, 0.0, 40.0), (1e-9, 2e-9, 3e-9)),
    ((40.0, 40.0), (1e-9, 2e-9)),
    ((-40.0, 40.0), (1e-9, 1e-9)),
])
def test_balanced_offset_rejects_garbled_runs(offsets, currents):
    with pytest.raises(MeasureError):
        balanced_offset(offsets, currents)


def test_mean_current_over_the_held_cycles_only():
    # 1 mA before 10 ns is left out; from 10 to 30 ns the current ramps 0 to 1 uA, a mean of 0.5 uA
    t = np.linspace(0.0, 30e-9, 3001)
    current = np.where(t < 10e-9, 1e-3, 1e-6 * (t - 10e-9) / 20e-9)
    assert mean_current(t, current, 10e-9) == pytest.approx(0.5e-6, rel=1e-9)
    assert mean_current(t, -current, 10e-9) == pytest.approx(-0.5e-6, rel=1e-9)


def test_mean_current_rejects_a_short_or_garbled_record():
    t = np.linspace(0.0, 30e-9, 31)
    with pytest.raises(MeasureError):
        mean_current(t, np.ones(30), 10e-9)
    with pytest.raises(MeasureError):
        mean_current(t, np.ones(31), 30e-9)
    with pytest.raises(MeasureError):
        mean_current(t, np.where(t > 20e-9, np.nan, 1.0), 10e-9)


def control_record(early_int=1e-3):
    """vprop 0.4 mV above vret at 100 MHz, while vret carries its own 0.2 mV; vint 0.1 mV, but 1 mV
    before 30 ns."""
    t = np.arange(0.0, 100e-9 + 1e-15, 5e-12)
    phase = 2 * math.pi * 100e6 * t
    vret = 0.6 + 0.2e-3 * np.sin(phase + 0.3)
    vint = 0.5 + np.where(t < 30e-9, early_int, 0.1e-3) * np.cos(phase)
    return t, {"vprop": vret + 0.4e-3 * np.sin(phase), "vret": vret, "vint": vint}


def test_reference_spur_from_both_paths_over_the_last_cycles():
    # (0.4 + 0.1) mV at 1 GHz/V is 0.5 MHz of deviation, beta 5e-3, 20 log10(2.5e-3) = -52.04 dBc
    t, v = control_record()
    ripple_prop, ripple_int, spur = reference_spur(t, v, 1e9, 100e6, 6)
    assert ripple_prop == pytest.approx(0.4e-3, rel=1e-3)
    assert ripple_int == pytest.approx(0.1e-3, rel=1e-3)
    assert spur == pytest.approx(-52.04, abs=0.01)
    # a gain twice as large raises the spur by 6.02 dB
    assert reference_spur(t, v, 2e9, 100e6, 6)[2] == pytest.approx(-52.04 + 6.02, abs=0.01)


def test_reference_spur_rejects_a_short_record():
    t, v = control_record()
    with pytest.raises(MeasureError):
        reference_spur(t[:1000], {name: values[:1000] for name, values in v.items()}, 1e9, 100e6, 6)
    with pytest.raises(MeasureError):
        reference_spur(t, v, float("nan"), 100e6, 6)
