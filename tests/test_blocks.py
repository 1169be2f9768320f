import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import blocks

from blocks import (admittance_rc, control_for, crossings, detector_gain, figure, nearest_band, pump_current,
                    stage_delay, steps, worst_ratio)
from measure import MeasureError
from model.trim import TrimError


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


def detector_record(count=6, period=10e-9):
    """Held current with a 1 ns pulse just after each offset's first and second reference edge; the
    second cycle's pulse carries (k + 1) fC, the first cycle's 100 fC."""
    t = np.arange(0.0, 2e-9 + 2 * count * period + 1e-15, 5e-12)
    current = np.zeros_like(t)
    for index in range(count):
        for repeat, charge in ((0, 100e-15), (1, (index + 1) * 1e-15)):
            edge = 2e-9 + (2 * index + repeat) * period
            current[(t >= edge + 0.1e-9) & (t < edge + 1.1e-9)] = charge / 1e-9
    return t, current


def test_offset_charges_take_each_offset_s_second_cycle():
    # 1, 2, ... 6 fC, each within one 5 ps sample's charge
    from blocks import offset_charges
    t, current = detector_record()
    charges = offset_charges(t, current, 6, 10e-9)
    assert charges == pytest.approx(np.arange(1, 7) * 1e-15, abs=0.05e-15)
    assert offset_charges(t, -current, 6, 10e-9) == pytest.approx(-np.arange(1, 7) * 1e-15, abs=0.05e-15)


def test_offset_charges_reject_a_short_or_garbled_record():
    from blocks import offset_charges
    t, current = detector_record()
    with pytest.raises(MeasureError):
        offset_charges(t[: t.size // 2], current[: t.size // 2], 6, 10e-9)
    with pytest.raises(MeasureError):
        offset_charges(t, current[:-1], 6, 10e-9)
    current[np.argmax(t >= 55e-9)] = np.nan
    with pytest.raises(MeasureError):
        offset_charges(t, current, 6, 10e-9)


def zero_offset_edges(cycles, period=10e-9):
    """Reference and feedback together at each cycle's edge; up rises 300 ps after the reference and
    is 250 ps wide, down rises 340 ps after the feedback and is 270 ps wide."""
    clock = np.array([2e-9 + cycle * period for cycle in cycles])
    return ((clock + 300e-12, clock + 550e-12, clock), (clock + 340e-12, clock + 610e-12, clock))


def test_pulse_timing_means_over_both_pumps():
    # widths (250 + 270) / 2 = 260 ps, delays (300 + 340) / 2 = 320 ps
    from blocks import pulse_timing
    reset, delay = pulse_timing(zero_offset_edges((1, 11)), (1, 11), 10e-9)
    assert reset == pytest.approx(260e-12)
    assert delay == pytest.approx(320e-12)


def test_pulse_timing_needs_a_pulse_in_every_cycle():
    from blocks import pulse_timing
    with pytest.raises(MeasureError):
        pulse_timing(zero_offset_edges((1,)), (1, 11), 10e-9)
    with pytest.raises(MeasureError):
        pulse_timing(zero_offset_edges((1, 11)), (), 10e-9)


def test_gain_ratios_against_the_static_current():
    # wide 12.5 uA over 10 uA is 1.25; near 12 uA over wide 12.5 uA is 0.96
    from blocks import gain_ratios
    assert gain_ratios(12e-6, 12.5e-6, 10e-6) == (pytest.approx(1.25), pytest.approx(0.96))
    assert gain_ratios(12.5e-6, 12e-6, 10e-6) == (pytest.approx(1.2), pytest.approx(12.5 / 12))
    with pytest.raises(MeasureError):
        gain_ratios(12e-6, float("nan"), 10e-6)
    with pytest.raises(MeasureError):
        gain_ratios(12e-6, 12.5e-6, 0.0)


TUNE_WINDOWS = [(0.45, 0.595), (0.6, 0.595), (0.6, 0.645), (0.6, 0.595), (0.75, 0.595)]


def test_tune_gains_from_the_presets_and_the_proportional_step():
    # vint: (2.15 - 1.85) GHz over 0.3 V is 1 GHz/V; vprop: 2.06 GHz against the mean of 2.00 and
    # 2.01 GHz, 0.055 GHz over 0.05 V, is 1.1 GHz/V
    from blocks import tune_gains
    kv_int, kv_prop = tune_gains([1.85e9, 2.0e9, 2.06e9, 2.01e9, 2.15e9], TUNE_WINDOWS)
    assert kv_int == pytest.approx(1.0e9)
    assert kv_prop == pytest.approx(1.1e9)
    # a frequency that falls with the control gives negative gains, which read_tuning rejects
    kv_int, kv_prop = tune_gains([2.15e9, 2.0e9, 1.94e9, 1.99e9, 1.85e9], TUNE_WINDOWS)
    assert kv_int == pytest.approx(-1.0e9)
    assert kv_prop == pytest.approx(-1.1e9)


def test_tune_gains_reject_garbled_windows():
    from blocks import tune_gains
    with pytest.raises(MeasureError):
        tune_gains([1.85e9, 2.0e9, 2.06e9, 2.01e9], TUNE_WINDOWS)
    with pytest.raises(MeasureError):
        tune_gains([1.85e9, 2.0e9, float("nan"), 2.01e9, 2.15e9], TUNE_WINDOWS)
    with pytest.raises(MeasureError):
        tune_gains([1.85e9, 2.0e9, 2.06e9, 2.01e9, 2.15e9], [(0.6, 0.595)] * 5)


def test_supply_sensitivity_tune_path_less_level_share():
    # tune: 2 uA/V over gm 100 uA/V is 0.02 V/V, times 1 GHz/V over 2 GHz gives 0.01 per volt;
    # dV1: 1 mV/V over 0.2 V is 0.005 per volt; 0.01 - 0.005 = 0.005 per volt
    # second frequency: 1j uA/V through the tune path alone gives 0.005j per volt
    from blocks import supply_sensitivity
    tune = np.array([2e-6, 1e-6j])
    level = np.array([1e-3, 0.0])
    found = supply_sensitivity(tune, level, 1e-4, 0.2, 1e9, 2e9)
    assert found == pytest.approx(np.array([0.005, 0.005j]))
    # dV1 falling with the supply adds to the tune path: 0.01 + 0.005
    assert supply_sensitivity(tune, -level, 1e-4, 0.2, 1e9, 2e9)[0] == pytest.approx(0.015)
    # a larger tune current: 0.03 - 0.005
    assert supply_sensitivity(3 * tune, level, 1e-4, 0.2, 1e9, 2e9)[0] == pytest.approx(0.025)


def test_supply_sensitivity_rejects_garbled_input():
    from blocks import supply_sensitivity
    tune = np.array([2e-6, 1e-6j])
    level = np.array([1e-3, 0.0])
    with pytest.raises(MeasureError):
        supply_sensitivity(tune, level[:1], 1e-4, 0.2, 1e9, 2e9)
    with pytest.raises(MeasureError):
        supply_sensitivity(tune, level, 0.0, 0.2, 1e9, 2e9)
    with pytest.raises(MeasureError):
        supply_sensitivity(tune, level, 1e-4, 0.0, 1e9, 2e9)
    with pytest.raises(MeasureError):
        supply_sensitivity(tune, level, 1e-4, -0.2, 1e9, 2e9)
    with pytest.raises(MeasureError):
        supply_sensitivity(tune, level, 1e-4, 0.2, float("nan"), 2e9)
    with pytest.raises(MeasureError):
        supply_sensitivity(np.array([]), np.array([]), 1e-4, 0.2, 1e9, 2e9)


@pytest.mark.parametrize("results", [
    [(2.2e6, 0.6), (2.4e6, 0.5), (2.0e6, 0.7)],
    [(2.0e6, 0.7), (2.4e6, 0.5), (2.2e6, 0.6)],
    [(2.4e6, 0.5), (2.0e6, 0.7), (2.2e6, 0.6)],
])
def test_model_figures_lowest_and_highest_in_any_order(results):
    # lowest bandwidth 2.0 MHz, highest 2.4 MHz, highest peaking 0.7 dB, each at another N
    from blocks import model_figures
    assert model_figures(results) == {"bw_min_mhz": pytest.approx(2.0), "bw_max_mhz": pytest.approx(2.4),
                                      "peaking_db": pytest.approx(0.7)}


def test_model_figures_reject_garbled_results():
    from blocks import model_figures
    with pytest.raises(MeasureError):
        model_figures([])
    with pytest.raises(MeasureError):
        model_figures([(2.0e6, float("nan"))])
    with pytest.raises(MeasureError):
        model_figures([(2.0e6,), (2.2e6,)])


def test_worst_code_and_worst_ripple_in_either_order():
    # codes 12 and 22 lie 4 and 6 from 16; ripple 3 ps is the largest
    from blocks import worst_code, worst_ripple
    assert worst_code([16, 12, 22]) == 22
    assert worst_code([22, 12, 16]) == 22
    assert worst_code([20, 9]) == 9
    assert worst_code([9, 20]) == 9
    assert worst_ripple([1e-12, 3e-12, 2e-12]) == 1
    assert worst_ripple([2e-12, 1e-12, 3e-12]) == 2
    with pytest.raises(MeasureError):
        worst_code([])
    with pytest.raises(MeasureError):
        worst_ripple([])
    with pytest.raises(MeasureError):
        worst_ripple([1e-12, float("nan")])


def loop_blocks():
    return {"f_ref": 100e6, "tuning": {20: {"kv_prop": 1.1e9, "kv_int": 0.9e9, "divider_delay": 500e-12}},
            "cp_prop": {0: 50e-6, 16: 100e-6, 31: 130e-6}, "cp_int": {0: 6e-6, 16: 12e-6, 31: 16e-6},
            "pd_gain_prop_ratio": 1.2, "pd_gain_int_ratio": 1.1, "r_p": 2000.0, "c_p": 6.5e-12,
            "c_i": 60e-12, "detector_delay": 300e-12, "reset": 150e-12, "lag_prop": 4.8e-9, "lag_int": 4.6e-9}


def test_loop_params_pair_each_pump_with_its_own_gains():
    # code 16: 100 uA x 1.2 = 120 uA with Kv_p 1.1 GHz/V, 12 uA x 1.1 = 13.2 uA with Kv_i 0.9 GHz/V;
    # delay 500 + 300 = 800 ps; K = 120 uA x 2 kOhm x 1.1 GHz/V / 20 = 13.2e6 rad/s
    from blocks import loop_params
    p = loop_params(loop_blocks(), 20, 16)
    assert (p.kv_prop, p.kv_int) == (pytest.approx(1.1e9), pytest.approx(0.9e9))
    assert (p.icp_prop, p.icp_int) == (pytest.approx(120e-6), pytest.approx(13.2e-6))
    assert p.delay == pytest.approx(800e-12)
    assert (p.lag_prop, p.lag_int) == (pytest.approx(4.8e-9), pytest.approx(4.6e-9))
    assert (p.r_p, p.c_p, p.c_i, p.reset, p.n) == (2000.0, 6.5e-12, 60e-12, 150e-12, 20)
    assert p.crossover == pytest.approx(13.2e6)


def test_loop_params_at_another_code():
    # code 8 lies halfway from 0 to 16: 75 uA x 1.2 = 90 uA and 9 uA x 1.1 = 9.9 uA
    from blocks import loop_params
    p = loop_params(loop_blocks(), 20, 8)
    assert (p.icp_prop, p.icp_int) == (pytest.approx(90e-6), pytest.approx(9.9e-6))


def test_loop_params_reject_a_garbled_block():
    from blocks import loop_params
    blocks = loop_blocks()
    blocks["tuning"][20]["kv_int"] = float("nan")
    with pytest.raises(ValueError):
        loop_params(blocks, 20, 16)
    with pytest.raises(KeyError):
        loop_params(loop_blocks(), 18, 16)


def test_count_division_on_known_waveforms(tmp_path, monkeypatch):
    from blocks import Bench, count_division, division_figures
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_tuning(tmp_path, [1.85e9, 2.0e9, 2.05e9, 2.0e9, 2.15e9], (80e-12, 200e-12, 540e-12))
    counts = count_division(Bench(tmp_path, ""), 20)
    assert len(counts) >= 3 and set(counts) == {10}
    figures, failed = division_figures({"divide_counts": {20: counts}})
    assert figures == {"divide_count_ok_n20": 1, "divide_periods_n20": len(counts)}
    assert failed is None

    # the same record read as N = 18 holds ten clock edges a period, not nine
    (tmp_path / "tune18.dat").write_bytes((tmp_path / "tune20.dat").read_bytes())
    wrong = count_division(Bench(tmp_path, ""), 18)
    figures, failed = division_figures({"divide_counts": {20: counts, 18: wrong}})
    assert figures["divide_count_ok_n20"] == 1 and figures["divide_count_ok_n18"] == 0
    assert "N = 18" in failed and "N = 20" not in failed


def test_division_figures_flag_one_bad_period_in_either_place():
    from blocks import division_figures
    for counts in ([8, 8, 7], [9, 8, 8]):
        figures, failed = division_figures({"divide_counts": {16: counts}})
        assert figures["divide_count_ok_n16"] == 0
        assert "1 of 3" in failed


def test_count_division_fails_without_its_record(tmp_path, monkeypatch):
    from blocks import Bench, count_division
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        count_division(Bench(tmp_path, ""), 16)
    (tmp_path / "tune16.dat").write_text("1e-9 0.1 1e-9\n")
    with pytest.raises(MeasureError):
        count_division(Bench(tmp_path, ""), 16)


class EchoBench:
    header = "* typical\n"

    def __init__(self, text):
        self.text = text

    def run(self, deck, name):
        return self.text


def ripple_text(tune, dv1, gm, level=0.3, frequency=1e6):
    lines = [f"dv1_dc = {level}", f"f0 = {frequency}", f"gm0_re = {gm.real}", f"gm0_im = {gm.imag}"]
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
    # a sweep that ran at another frequency than asked
    with pytest.raises(MeasureError):
        measure_ripple(EchoBench(ripple_text(1e-6, 3e-3, 1e-3, frequency=1.1e6)), 4, 0.57, tuning, frequencies=[1e6])


def picked(code, cal_fail=0):
    return {"band": 4, "code": code, "count_band": 256, "count_low": 947, "count_high": 1101,
            "cal_fail": cal_fail, "lock": 1 - cal_fail}


def test_trim_takes_the_logic_s_code():
    assert blocks.trim({"calibration": {18: picked(9), 20: picked(13)}}, 20) == 13
    assert blocks.trim({"calibration": {18: picked(9), 20: picked(13)}}, 18) == 9


def test_trim_raises_with_the_logic_s_code_where_calibration_fails():
    with pytest.raises(TrimError) as raised:
        blocks.trim({"calibration": {20: picked(31, cal_fail=1)}}, 20)
    assert raised.value.code == 31


def test_python_trim_is_the_emulation_on_the_tune_counts():
    measured = {"f_ref": 100e6, "tuning": {20: {"f_low": 1.85e9, "f_high": 2.15e9}},
                "cp_prop": {0: 50e-6, 8: 75e-6, 16: 100e-6, 24: 125e-6, 31: 146.875e-6}}
    code, factor = blocks.python_trim(measured, 20)
    # counts 947 and 1100 give a difference of 153 against the nominal 127.8
    assert factor == pytest.approx(blocks.nominal_difference(100e6) / 153)
    assert code == round(32 * factor - 16) == 11
