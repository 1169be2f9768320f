import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

from model.loop import (LoopParams, bandwidth_peaking, closed_loop, error_transfer, open_loop, phase_margin,
                        step_response)
from model.supply import ripple_jitter_pp
from model.trim import (TrimError, code_ratio, code_transfer, count, nominal_difference, target_factor,
                        trim_code)

NOMINAL = dict(f_ref=100e6, n=20, kv_prop=1e9, kv_int=1e9, icp_prop=100e-6, icp_int=12.6e-6, r_p=1950,
               c_p=6.5e-12, c_i=60e-12, delay=300e-12, reset=150e-12)
LINEAR = {code: (16 + code) / 32 * 100e-6 for code in range(32)}


def second_order(crossover, zero):
    """A loop sampled so fast, with C_p so small, that it is the textbook K (s + wz) / s^2."""
    icp_int = zero * crossover * 20 * 60e-12 / 1e9
    return LoopParams(f_ref=1e13, n=20, kv_prop=1e9, kv_int=1e9, icp_prop=crossover * 20 / (1e9 * 1000),
                      icp_int=icp_int, r_p=1000, c_p=1e-21, c_i=60e-12, delay=0, reset=0)


def analytic(crossover, zero):
    natural = math.sqrt(crossover * zero)
    damping = crossover / (2 * natural)
    a = 1 + 2 * damping**2
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    b = 4 * damping**2
    x = (-1 + math.sqrt(1 + 2 * b)) / b
    peak = (1 + b * x) / ((1 - x) ** 2 + b * x)
    return bandwidth, 10 * math.log10(peak)


@pytest.mark.parametrize("ratio", [4.0, 9.0, 25.0])
def test_second_order_bandwidth_and_peaking(ratio):
    crossover = 2 * math.pi * 1.55e6
    bandwidth, peaking = bandwidth_peaking(second_order(crossover, crossover / ratio))
    expected_bandwidth, expected_peaking = analytic(crossover, crossover / ratio)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3)
    assert peaking == pytest.approx(expected_peaking, rel=5e-3)


def test_nominal_loop_matches_the_design_table():
    p = LoopParams(**NOMINAL)
    assert p.crossover / (2 * math.pi) == pytest.approx(1.55e6, rel=0.01)
    assert p.zero == pytest.approx(p.crossover / 9, rel=0.01)
    bandwidth, peaking = bandwidth_peaking(p)
    assert 1.9e6 < bandwidth < 2.3e6
    assert 0.5 < peaking < 1.0


def test_loop_gain_delay_and_sampling():
    p = LoopParams(**NOMINAL)
    late = replace(p, delay=2e-9)
    f = np.array([1e5, 1e6, 1e7])
    assert np.abs(open_loop(late, f)) == pytest.approx(np.abs(open_loop(p, f)))
    lag = np.angle(open_loop(p, f) / open_loop(late, f))
    assert lag == pytest.approx(2 * np.pi * f * 1.7e-9)
    # the detector acts once a cycle: nothing passes at the reference frequency
    assert abs(open_loop(p, [100e6])[0]) < 1e-9
    assert closed_loop(p, f) + error_transfer(p, f) == pytest.approx(np.ones(3))
    assert abs(closed_loop(p, [1e3])[0]) == pytest.approx(1, abs=1e-4)


def test_more_delay_means_less_margin_and_more_peaking():
    p = LoopParams(**NOMINAL)
    crossing, margin = phase_margin(p)
    _, later = phase_margin(replace(p, delay=3e-9))
    assert later < margin
    assert crossing / 1e6 == pytest.approx(1.57, abs=0.05)
    assert bandwidth_peaking(replace(p, delay=3e-9))[1] > bandwidth_peaking(p)[1]


def test_tune_path_lag_turns_each_path_by_its_own_delay():
    p = LoopParams(**NOMINAL)
    f = np.array([1e4, 2e6])
    both = replace(p, lag_prop=5e-9, lag_int=5e-9)
    assert np.angle(open_loop(p, f) / open_loop(both, f)) == pytest.approx(2 * np.pi * f * 5e-9)
    assert np.abs(open_loop(both, f)) == pytest.approx(np.abs(open_loop(p, f)))
    # the proportional path sets the crossover: its lag costs margin there, the integral path's far less
    _, margin = phase_margin(p)
    _, prop = phase_margin(replace(p, lag_prop=5e-9))
    _, integral = phase_margin(replace(p, lag_int=5e-9))
    assert margin - prop == pytest.approx(360 * 1.57e6 * 5e-9, rel=0.25)
    assert 0 < margin - integral < (margin - prop) / 3
    assert bandwidth_peaking(replace(p, lag_prop=5e-9))[1] > bandwidth_peaking(p)[1]


@pytest.mark.parametrize("step", [300e-12, -120e-12])
def test_equal_lags_answer_as_a_longer_delay(step):
    p = LoopParams(**NOMINAL)
    lagged = step_response(replace(p, lag_prop=4e-9, lag_int=4e-9), step, 30)
    delayed = step_response(replace(p, delay=p.delay + 4e-9), step, 30)
    assert lagged["phase_error"] == pytest.approx(delayed["phase_error"], rel=1e-12, abs=1e-18)
    assert lagged["vint"] == pytest.approx(delayed["vint"], rel=1e-12, abs=1e-15)
    # and a lag slows the correction: after the first cycle the error is larger than without it
    plain = step_response(p, step, 30)
    assert abs(lagged["phase_error"][2]) > abs(plain["phase_error"][2])


def test_lag_of_one_path_alone():
    # a lag on the integral path alone moves more of the first pulse's integral share to the edge after
    # next; C_i's charge from that pulse is the same
    p = LoopParams(**NOMINAL)
    only = step_response(replace(p, lag_int=6e-9), 300e-12, 5)
    plain = step_response(p, 300e-12, 5)
    assert only["vint"][1] == pytest.approx(plain["vint"][1], rel=1e-12)
    assert abs(only["phase_error"][1]) > abs(plain["phase_error"][1])


def test_unstable_loop_fails():
    with pytest.raises(ValueError):
        bandwidth_peaking(replace(LoopParams(**NOMINAL), icp_int=12.6e-6 * 400, icp_prop=1e-6))


def proportional_only(delay=0.0, c_p=1e-21):
    return LoopParams(**{**NOMINAL, "icp_int": 0.0, "delay": delay, "c_p": c_p})


@pytest.mark.parametrize("step", [100e-12, -60e-12])
@pytest.mark.parametrize("delay", [0.0, 2e-9])
def test_first_order_loop_decays_by_one_minus_k_t(step, delay):
    p = proportional_only(delay)
    response = step_response(p, step, 12)
    decay = 1 - p.crossover * p.period
    assert response["phase_error"] == pytest.approx(step * decay ** np.arange(12), rel=1e-9)
    assert np.all(response["vint"] == 0)
    assert list(response["cycle"]) == list(range(12))


def test_fast_rp_cp_pole_holds_the_first_order_decay():
    # tau = T/100: the node has settled long before the next edge
    p = proportional_only(c_p=10e-9 / 100 / 1950)
    response = step_response(p, 100e-12, 6)
    assert response["phase_error"] == pytest.approx(100e-12 * (1 - p.crossover * p.period) ** np.arange(6),
                                                    rel=1e-6)


def test_slow_rp_cp_pole_passes_its_tail_to_later_cycles():
    # tau = T: the first edge sees 1 - e^-1 of the pulse's effect, the rest comes later
    p = proportional_only(c_p=10e-9 / 1950)
    response = step_response(p, 100e-12, 200)
    first = 100e-12 - response["phase_error"][1]
    assert first == pytest.approx(100e-12 * p.crossover * p.period * (1 - math.exp(-1)), rel=1e-3)
    assert abs(response["phase_error"][-1]) < 1e-15


def test_integral_path_charges_c_i_and_turns_the_phase():
    p = LoopParams(**{**NOMINAL, "icp_prop": 0.0, "delay": 0.0})
    step = 100e-12
    response = step_response(p, step, 3)
    change = -p.icp_int * step / p.c_i
    assert response["vint"][1] == pytest.approx(change)
    assert response["vint"][0] == 0
    # vint ramps during the pulse, then holds for the rest of the cycle
    advance = p.kv_int / p.n * change * (p.period - step / 2)
    assert response["phase_error"][1] == pytest.approx(step + p.period * advance)
    assert response["phase_error"][1] < step


def test_step_response_settles_and_vint_returns():
    p = LoopParams(**NOMINAL)
    response = step_response(p, 100e-12, 1500)
    assert abs(response["phase_error"][-1]) < 0.01e-12
    # a phase step needs no lasting frequency change
    assert abs(response["vint"][-1]) < 1e-6
    assert response["vint"][5] < 0
    late = step_response(p, -100e-12, 40)
    assert late["phase_error"] == pytest.approx(-step_response(p, 100e-12, 40)["phase_error"])


def test_frequency_offset_is_taken_over_by_the_integral_path():
    p = LoopParams(**NOMINAL)
    for offset in (200e3, -150e3):
        response = step_response(p, 0.0, 1500, frequency_offset=offset)
        # no pulse at the first edge, so the ring gains offset T / N of a cycle by the second:
        # 200 kHz x (10 ns)^2 / 20 = 1 ps, feedback early, so the reference reads late
        assert response["phase_error"][1] == pytest.approx(offset * p.period**2 / p.n, rel=1e-9)
        # the integral path cancels it for good and the phase returns
        assert response["vint"][-1] == pytest.approx(-offset / p.kv_int, rel=1e-3)
        assert abs(response["phase_error"][-1]) < 0.01e-12
    with pytest.raises(ValueError):
        step_response(p, 0.0, 10, frequency_offset=float("nan"))


def test_step_response_rejects_a_cycle_slip_and_garbage():
    p = LoopParams(**NOMINAL)
    with pytest.raises(ValueError):
        step_response(p, 9.8e-9, 5)
    with pytest.raises(ValueError):
        step_response(p, float("nan"), 5)
    with pytest.raises(ValueError):
        step_response(p, 100e-12, 0)


@pytest.mark.parametrize("field, value", [("c_i", float("nan")), ("c_p", -6.5e-12), ("kv_prop", float("inf")),
                                          ("r_p", "1950"), ("n", 0), ("f_ref", None), ("delay", 10e-9),
                                          ("reset", 6e-9), ("c_i", 0.0), ("lag_int", -1e-9),
                                          ("lag_prop", float("nan")), ("lag_prop", 9.8e-9)])
def test_garbled_parameters_fail(field, value):
    with pytest.raises(ValueError):
        LoopParams(**{**NOMINAL, field: value})


def test_missing_parameter_fails():
    params = dict(NOMINAL)
    del params["c_p"]
    with pytest.raises(TypeError):
        LoopParams(**params)


def test_frequencies_must_be_positive():
    with pytest.raises(ValueError):
        open_loop(LoopParams(**NOMINAL), [0.0, 1e6])


def test_nominal_count_difference():
    # 1024 cycles times Kv/N = 2 pi 1.37 MHz / (0.172 V x 1.14 x 1.055) = 41.6 MHz/V times 0.3 V over 100 MHz
    assert nominal_difference(100e6) == pytest.approx(127.8, abs=0.1)
    # the detector's gain and vprop's larger Kv each divide the Kv of vint that the trim aims at
    assert nominal_difference(100e6, detector=1.0) == pytest.approx(145.7, abs=0.1)
    assert nominal_difference(100e6, prop_over_int=1.0) == pytest.approx(134.8, abs=0.1)


def test_count_takes_whole_edges():
    assert count(2.0e9, 20, 100e6) == 1024
    assert count(2.0015e9, 20, 100e6) == 1024
    assert count(1.6e9, 16, 100e6) == 1024
    assert count(1.8e9 * 1.01, 20, 100e6) == 930
    with pytest.raises(ValueError):
        count(float("nan"), 20, 100e6)
    with pytest.raises(ValueError):
        count(2e9, 0, 100e6)


def test_trim_on_known_counts():
    assert trim_code(1000, 1153, 153.0, LINEAR) == (16, pytest.approx(1.0))
    # Kv/N at 0.8 of nominal needs 1.25 of the nominal current: (16 + 24) / 32
    code, factor = trim_code(1000, 1000 + 122.4, 153.0, LINEAR)
    assert factor == pytest.approx(1.25)
    assert code == 24
    code, factor = trim_code(900, 900 + 204, 153.0, LINEAR)
    assert factor == pytest.approx(0.75)
    assert code == 8


def test_trim_goes_through_the_measured_transfer():
    # a pump that gives more than linear above nominal: 1.25 is reached at code 20
    bent = {0: 50e-6, 8: 75e-6, 16: 100e-6, 24: 150e-6, 31: 180e-6}
    code, factor = trim_code(1000, 1122.4, 153.0, bent)
    assert code == 20
    assert code_ratio(code, bent) == pytest.approx(1.25)
    assert code_transfer(bent)[4] == pytest.approx(62.5e-6)


def test_trim_saturation_fails():
    with pytest.raises(TrimError) as high:
        trim_code(1000, 1000 + 153 / 1.6, 153.0, LINEAR)
    assert high.value.code == 31
    assert high.value.factor == pytest.approx(1.6)
    with pytest.raises(TrimError) as low:
        trim_code(1000, 1000 + 153 / 0.45, 153.0, LINEAR)
    assert low.value.code == 0
    # within half a step of the end code is still reached
    assert trim_code(1000, 1000 + 153 / 1.48, 153.0, LINEAR)[0] == 31


def test_trim_rejects_garbled_counts_and_transfers():
    with pytest.raises(ValueError):
        trim_code(1153, 1000, 153.0, LINEAR)
    with pytest.raises(ValueError):
        trim_code(float("nan"), 1153, 153.0, LINEAR)
    with pytest.raises(ValueError):
        target_factor(1000, 1153, -153.0)
    with pytest.raises(ValueError):
        trim_code(1000, 1153, 153.0, {0: 50e-6, 31: 150e-6})
    with pytest.raises(ValueError):
        trim_code(1000, 1153, 153.0, {0: 150e-6, 16: 100e-6, 31: 50e-6})
    with pytest.raises(ValueError):
        trim_code(1000, 1153, 153.0, {0: 50e-6, 16: float("nan"), 31: 150e-6})
    with pytest.raises(ValueError):
        trim_code(1000, 1153, 153.0, [50e-6, 100e-6, 150e-6])


def test_ripple_above_the_loop_is_the_open_loop_fm():
    # df/f of 0.25 per volt, 1 mV at 40 MHz: 0.25e-3 / (2 pi 40 MHz) each way
    p = LoopParams(**{**NOMINAL, "icp_prop": 1e-9, "icp_int": 1e-12})
    jitter = ripple_jitter_pp(p, [40e6], [0.25], 1e-3)
    assert jitter[0] == pytest.approx(2 * 0.25e-3 / (2 * math.pi * 40e6), rel=1e-3)


def test_ripple_inside_the_loop_is_suppressed():
    p = second_order(2 * math.pi * 1.55e6, 2 * math.pi * 1.55e6 / 9)
    f = 10e3
    jitter = ripple_jitter_pp(p, [f], [0.25 + 0.1j], 1e-3)
    omega = 2 * math.pi * f
    suppression = omega**2 / (p.crossover * p.zero)
    open_loop_pp = 2 * abs(0.25 + 0.1j) * 1e-3 / omega
    assert jitter[0] == pytest.approx(open_loop_pp * suppression, rel=0.02)


def test_ripple_rejects_garbage():
    p = LoopParams(**NOMINAL)
    with pytest.raises(ValueError):
        ripple_jitter_pp(p, [1e6, 2e6], [0.1], 1e-3)
    with pytest.raises(ValueError):
        ripple_jitter_pp(p, [1e6], [float("nan")], 1e-3)
    with pytest.raises(ValueError):
        ripple_jitter_pp(p, [1e6], [0.1], -1e-3)
