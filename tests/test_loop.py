import numpy as np
import pytest

from loop import locked_edges, locked_figures, supply_power
from measure import MeasureError

PERIOD = 10e-9


def reference(count=15):
    return np.arange(count) * PERIOD


def test_locked_edges_span_the_last_ten_reference_cycles():
    # reference edges at 0, 10, ... 140 ns: the window runs from 50 ns to 150 ns
    out = np.arange(0.0, 160e-9, 0.5e-9)
    found = locked_edges(out, reference(), PERIOD)
    assert found[0] == pytest.approx(50e-9)
    assert found[-1] == pytest.approx(150e-9)
    assert found.size == 201


def test_locked_edges_reject_too_few_or_garbled_edges():
    out = np.arange(0.0, 160e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        locked_edges(out, reference(9), PERIOD)
    with pytest.raises(MeasureError):
        locked_edges(out, [*reference(14), float("nan")], PERIOD)
    with pytest.raises(MeasureError):
        locked_edges(out, reference(), 0.0)


def test_locked_figures_leave_out_the_early_cycles():
    # phase errors swing 40 ps in the first 30 cycles and 3 ps (from -1 to +2 ps) in the last 10;
    # output edges every 0.5 ns, 50 ps off at 20 ns and alternately 2 ps either way from 50 ns, a
    # time interval error of 4 ps peak to peak
    errors = np.concatenate([np.tile([-20e-12, 20e-12], 15), [0, 1e-12, -1e-12, 2e-12, 0, 0, 1e-12, 0, 0, 0]])
    out = np.arange(0.0, 160e-9, 0.5e-9)
    out[40] += 50e-12
    late = out >= 50e-9
    out[late] += np.where(np.arange(np.count_nonzero(late)) % 2, 2e-12, -2e-12)
    drift, jitter, period = locked_figures(errors, out, reference(), PERIOD)
    assert drift == pytest.approx(3e-12)
    assert jitter == pytest.approx(4e-12, abs=0.1e-12)
    assert period == pytest.approx(0.5e-9, rel=1e-6)


def test_supply_power_from_the_currents_drawn():
    # 5 mA from the 2.5 V domain counted at 3.3 V is 16.5 mW, and 2 mA at 1.2 V is 2.4 mW
    assert supply_power([-4e-3, -6e-3], [-2e-3, -2e-3], 3.3, 1.2) == pytest.approx(18.9e-3)
    # a supply that takes current back lowers the sum: 16.5 - 1.2 mW
    assert supply_power([-5e-3], [1e-3], 3.3, 1.2) == pytest.approx(15.3e-3)
    with pytest.raises(MeasureError):
        supply_power([], [-2e-3], 3.3, 1.2)
    with pytest.raises(MeasureError):
        supply_power([-5e-3, float("nan")], [-2e-3], 3.3, 1.2)


def test_model_figures_agree_with_the_model_s_own_response(tmp_path, monkeypatch):
    # a settled run that is the model's own answer to a 300 ps step gives no gap, no offset, no shift and
    # that step
    import json

    import loop
    from model.loop import LoopParams, step_response
    params = LoopParams(**json.loads(LOOP_PARAMS))
    monkeypatch.setattr(loop.block_bench, "loop_params", lambda blocks, n, code: params)
    model = step_response(params, 300e-12, 400)
    figures = loop.model_figures({}, 18, 1 / params.f_ref, -model["phase_error"], model["vint"], tmp_path)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["static_offset_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["model_shift_khz"] == pytest.approx(0.0, abs=0.01)
    assert figures["model_step_ps"] == pytest.approx(300.0, abs=1e-3)
    assert 0 < figures["model_settle_cycles"] < 400
    assert (tmp_path / "loop_params.json").exists()

    # a run settled 5 ps late with its vint shifted by a 150 kHz offset: both read back, no gap
    shifted = step_response(params, 295e-12, 400, frequency_offset=150e3)
    figures = loop.model_figures({}, 18, 1 / params.f_ref, -(shifted["phase_error"] + 5e-12), shifted["vint"],
                                 tmp_path)
    assert figures["static_offset_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["model_shift_khz"] == pytest.approx(150.0, rel=1e-4)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-3)

    # vint moving the other way is a gap of 200 % in size and sign (the settled run's last vint, a few
    # nanovolts, reads as a shift of a few hertz)
    flipped = loop.model_figures({}, 18, 1 / params.f_ref, -model["phase_error"], -model["vint"], tmp_path)
    assert flipped["model_vint_gap_pct"] == pytest.approx(200.0, abs=0.5)
    assert flipped["model_error_pct"] == pytest.approx(200.0, abs=0.5)


LOOP_PARAMS = """{"f_ref": 1e8, "n": 20, "kv_prop": 9.5e8, "kv_int": 9.4e8, "icp_prop": 9.8e-05, "icp_int": 1.2e-05,
 "r_p": 1750.0, "c_p": 5.9e-12, "c_i": 5.4e-11, "delay": 1.04e-09, "reset": 2.3e-10}"""


def test_settled_ppm_reads_the_change_between_the_last_two_windows():
    from loop import settled_ppm
    steady = np.arange(0.0, 41e-9, 0.5e-9)
    assert settled_ppm(steady, 40e-9, 10e-9) == pytest.approx(0.0, abs=1e-6)
    # 2 GHz up to 30 ns, then 200 ppm faster: +200, and -200 the other way
    for change in (200e-6, -200e-6):
        first = np.arange(0.0, 30e-9, 0.5e-9)
        later = 30e-9 + np.arange(0, 25) * 0.5e-9 / (1 + change)
        assert settled_ppm(np.concatenate([first, later]), 40e-9, 10e-9) == pytest.approx(change * 1e6, rel=0.02)


def test_settled_ppm_rejects_a_short_or_garbled_record():
    from loop import settled_ppm
    steady = np.arange(0.0, 41e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        settled_ppm(steady, 15e-9, 10e-9)
    with pytest.raises(MeasureError):
        settled_ppm(steady[steady > 25e-9], 40e-9, 10e-9)
    garbled = steady.copy()
    garbled[30] = float("nan")
    with pytest.raises(MeasureError):
        settled_ppm(garbled, 40e-9, 10e-9)


def test_start_gap_reads_the_ring_against_n_reference_periods():
    from loop import start_gap
    # 2 GHz against a reference period of 10 ns: N = 20 periods match
    assert start_gap("check", 2.0e9, 10e-9) == pytest.approx(0.0, abs=1e-9)
    # the ring 8 ppm fast reads +8, 8 ppm slow -8
    assert start_gap("check", 2.0e9 * (1 + 8e-6), 10e-9) == pytest.approx(8.0, rel=1e-6)
    assert start_gap("check", 2.0e9 * (1 - 8e-6), 10e-9) == pytest.approx(-8.0, rel=1e-6)


def test_start_gap_fails_beyond_its_bound_or_on_a_garbled_input():
    from loop import start_gap
    for frequency in (2.0e9 * (1 + 12e-6), 2.0e9 * (1 - 12e-6), float("nan")):
        with pytest.raises(MeasureError, match="settling"):
            start_gap("settling", frequency, 10e-9)
