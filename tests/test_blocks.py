import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

from blocks import (admittance_rc, control_for, crossings, detector_gain, figure, nearest_band, pump_current,
                    stage_delay, steps, worst_ratio)
from measure import MeasureError


def test_figure_reads_an_echo():
    text = "Note: something\nvret = 0.594615\nvcm = 6.0E-01\n"
    assert figure(text, "vret") == pytest.approx(0.594615)
    assert figure(text, "vcm") == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        figure(text, "vint")
    with pytest.raises(MeasureError):
        figure("vret = nan\n", "vret")
    with pytest.raises(MeasureError):
        figure("vret = ***\n", "vret")


def test_pump_current_is_the_mean_of_up_and_down():
    assert pump_current(1e-9, 101e-6, -99e-6) == pytest.approx(100e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        pump_current(0.0, -100e-6, 100e-6)
    with pytest.raises(MeasureError):
        pump_current(0.0, 100e-6, 100e-6)


def test_admittance_gives_parallel_r_and_c():
    r, c, f = 1950.0, 6.5e-12, 12.6e6
    y = 1 / r + 2j * math.pi * f * c
    assert admittance_rc(f, y) == (pytest.approx(r), pytest.approx(c))
    with pytest.raises(MeasureError):
        admittance_rc(f, -1 / r + 1j * 2 * math.pi * f * c)
    with pytest.raises(MeasureError):
        admittance_rc(0.0, y)
    with pytest.raises(MeasureError):
        admittance_rc(f, complex(1 / r, -1e-3))


def test_stage_delay_from_the_latest_input_edge():
    inputs = np.arange(20) * 250e-12
    outputs = inputs[1::2] + 60e-12
    assert stage_delay(inputs, outputs) == pytest.approx(60e-12)
    # an output before any input is left out
    assert stage_delay(inputs + 100e-12, np.concatenate(([10e-12], outputs + 100e-12))) == pytest.approx(60e-12)
    with pytest.raises(MeasureError):
        stage_delay([1e-9], outputs)
    with pytest.raises(MeasureError):
        stage_delay(inputs + 10e-9, outputs)


def test_crossings_both_ways():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.1)
    found = crossings(t, v, 0.1)
    expected = (np.arange(1, 9) * np.pi - 0.1) / (2 * np.pi * 1e9)
    assert found == pytest.approx(expected, abs=1e-13)


def test_detector_gain_near_zero_and_wide():
    offsets = np.array([0, -20, -5, 5, 20, 0]) * 1e-12
    # 12.6 uA a second of offset, a 3 ps dead zone and a fixed charge offset
    live = np.sign(offsets) * np.maximum(np.abs(offsets) - 3e-12, 0)
    charges = 12.6e-6 * live + 1e-16
    near, wide = detector_gain(offsets, charges)
    assert wide == pytest.approx(12.6e-6 * 17 / 20)
    assert near == pytest.approx(12.6e-6 * 2 / 5)
    # a swapped sign shows as a negative gain
    assert detector_gain(offsets, -charges)[1] < 0
    with pytest.raises(MeasureError):
        detector_gain(offsets, charges[:-1])
    with pytest.raises(MeasureError):
        detector_gain(np.array([0, 5, 20]) * 1e-12, [0, 1e-16, 2e-16])


def test_worst_ratio_either_side_and_order():
    assert worst_ratio([1.1, 0.8, 1.2]) == pytest.approx(0.8)
    assert worst_ratio([1.2, 0.8, 1.1]) == pytest.approx(0.8)
    assert worst_ratio([0.9, 1.3]) == pytest.approx(1.3)
    assert worst_ratio([1.3, 0.9]) == pytest.approx(1.3)
    with pytest.raises(MeasureError):
        worst_ratio([1.0, float("nan")])
    with pytest.raises(MeasureError):
        worst_ratio([])


def test_nearest_band_by_count():
    bands = [2.73e9, 2.56e9, 2.41e9, 2.03e9, 1.93e9, 1.83e9, 1.78e9, 1.62e9, 1.54e9]
    assert nearest_band(bands, 2.0e9, n=20) == 3
    assert nearest_band(bands[::-1], 2.0e9, n=20) == 5
    # counts 260 and 253 against 256
    assert nearest_band(bands, 1.8e9, n=18) == 6
    assert nearest_band(bands, 1.6e9, n=16) == 7
    with pytest.raises(MeasureError):
        nearest_band([2e9, float("nan")], 2e9, n=20)


def test_control_for_the_target_on_a_quadratic():
    controls = [0.45, 0.6, 0.75]
    frequencies = [1.9e9 + 1e9 * (c - 0.45) - 0.5e9 * (c - 0.45) ** 2 for c in controls]
    target = 1.9e9 + 1e9 * 0.2 - 0.5e9 * 0.2**2
    assert control_for(controls, frequencies, target) == pytest.approx(0.65, abs=1e-6)
    with pytest.raises(MeasureError):
        control_for(controls, frequencies[::-1], target)
    with pytest.raises(MeasureError):
        control_for(controls[:2], frequencies[:2], target)


def test_steps_hold_each_level_for_its_window():
    text = steps([0.6, 0.45, 0.75], 2e-9, 7e-9)
    assert text.startswith("pwl(0 0.600000 ")
    assert "9.000000e-09 0.600000 9.050000e-09 0.450000" in text
    assert "1.600000e-08 0.450000 1.605000e-08 0.750000" in text


def test_c_i_from_its_admittance():
    r, c = admittance_rc(1e5, complex(1e-9, 3.78e-5))
    assert r == pytest.approx(1e9)
    assert c == pytest.approx(60.16e-12, rel=1e-3)


def write_tuning(folder, frequencies, delays):
    """Ring, divide-by-2, clock and feedback with known frequencies per window and stage delays."""
    from blocks import TUNE_START, TUNE_WIDTH
    t = np.arange(0, TUNE_START + len(frequencies) * TUNE_WIDTH, 2.5e-12)
    window = np.clip(((t - TUNE_START) // TUNE_WIDTH).astype(int), 0, len(frequencies) - 1)
    phase = np.concatenate(([0], np.cumsum(np.array(frequencies)[window][:-1] * np.diff(t))))
    ring = np.sin(2 * np.pi * phase)

    def toggles(times, delay, t):
        return np.searchsorted(np.sort(times) + delay, t)

    ring_rises = np.interp(np.arange(1, int(phase[-1]) + 1), phase, t)
    half = np.where(toggles(ring_rises, delays[0], t) % 2, 0.3, -0.3)
    half_edges = ring_rises + delays[0]
    clock_count = toggles(half_edges, delays[1], t)
    clk = np.where(clock_count % 2, 1.2, 0.0)
    clock_rises = (half_edges + delays[1])[::2]
    fb = np.where(toggles(clock_rises, delays[2], t) // 5 % 2, 1.2, 0.0)
    columns = [ring, np.zeros_like(t), ring, np.zeros_like(t), half / 2, -half / 2, clk, fb]
    data = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(folder / "tune20.dat", data)


def test_read_tuning_on_known_waveforms(tmp_path, monkeypatch):
    from blocks import Bench, read_tuning
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pumps = {"vcm": 0.6, "vret": 0.5946, "vpreset_low": 0.45, "vpreset_high": 0.75}
    write_tuning(tmp_path, [1.85e9, 2.0e9, 2.05e9, 2.0e9, 2.15e9], (80e-12, 200e-12, 540e-12))
    tuning = read_tuning(Bench(tmp_path, ""), 20, pumps)
    assert tuning["f_centre"] == pytest.approx(2.0e9, rel=1e-4)
    assert tuning["f_low"] == pytest.approx(1.85e9, rel=1e-4)
    assert tuning["kv_int"] == pytest.approx(1e9, rel=2e-3)
    assert tuning["kv_prop"] == pytest.approx(1e9, rel=5e-3)
    # a linear drift through the three middle windows leaves vprop's gain alone
    write_tuning(tmp_path, [1.85e9, 2.0e9, 2.045e9, 1.99e9, 2.15e9], (80e-12, 200e-12, 540e-12))
    assert read_tuning(Bench(tmp_path, ""), 20, pumps)["kv_prop"] == pytest.approx(1e9, rel=5e-3)
    assert tuning["delay_div2"] == pytest.approx(80e-12, abs=3e-12)
    assert tuning["delay_cml2cmos"] == pytest.approx(200e-12, abs=3e-12)
    assert tuning["delay_tspc"] == pytest.approx(540e-12, abs=3e-12)
    assert tuning["divider_delay"] == pytest.approx(820e-12, abs=6e-12)


def test_read_tuning_rejects_a_falling_gain(tmp_path, monkeypatch):
    from blocks import Bench, read_tuning
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pumps = {"vcm": 0.6, "vret": 0.5946, "vpreset_low": 0.45, "vpreset_high": 0.75}
    write_tuning(tmp_path, [2.15e9, 2.0e9, 2.05e9, 2.0e9, 1.85e9], (80e-12, 200e-12, 540e-12))
    with pytest.raises(MeasureError):
        read_tuning(Bench(tmp_path, ""), 20, pumps)
    (tmp_path / "tune20.dat").write_text("")
    with pytest.raises(MeasureError):
        read_tuning(Bench(tmp_path, ""), 20, pumps)


class EchoBench:
    header = "* typical\n"

    def __init__(self, text):
        self.text = text

    def run(self, deck, name):
        return self.text


def ripple_text(tune, dv1, gm, level=0.3):
    lines = [f"dv1_dc = {level}", f"gm0_re = {gm.real}", f"gm0_im = {gm.imag}"]
    for name, value in (("tune", tune), ("dv1", dv1)):
        lines += [f"{name}0_re = {value.real}", f"{name}0_im = {value.imag}"]
    return "\n".join(lines) + "\n"


def test_ripple_adds_the_tune_path_and_the_level():
    from blocks import measure_ripple
    tuning = {"kv_int": 1e9, "f_centre": 2e9}
    # 1 uA of itune a volt at gm 1 mA/V is 1 mV of vint, 0.05 % of f; dV1 up 3 mV in 0.3 V lowers f by 1 %
    found = measure_ripple(EchoBench(ripple_text(1e-6, 3e-3, 1e-3)), 4, 0.57, tuning, frequencies=[1e6])
    assert found[0] == pytest.approx(0.5e-3 - 1e-2)
    found = measure_ripple(EchoBench(ripple_text(1e-6, -3e-3, 1e-3)), 4, 0.57, tuning, frequencies=[1e6])
    assert found[0] == pytest.approx(0.5e-3 + 1e-2)


def test_ripple_fails_without_a_level():
    from blocks import measure_ripple
    tuning = {"kv_int": 1e9, "f_centre": 2e9}
    with pytest.raises(MeasureError):
        measure_ripple(EchoBench(ripple_text(1e-6, 3e-3, 1e-3, level=0.0)), 4, 0.57, tuning, frequencies=[1e6])
    with pytest.raises(MeasureError):
        measure_ripple(EchoBench(ripple_text(1e-6, 3e-3, 1e-3).replace("dv1_dc", "bosc_dc")), 4, 0.57, tuning,
                       frequencies=[1e6])
