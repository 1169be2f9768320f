import math
import re
from pathlib import Path

import numpy as np
import pytest

import noise
from measure import MeasureError

PERIOD = 500e-12


def kicked_ring(shifts):
    """Quadrature ramps whose edges move late by the given shifts after each kick."""
    times = noise.kick_times(PERIOD, noise.SETTLE_S + noise.CLEAN * PERIOD)
    t = np.arange(0, times[-1] + 4 * PERIOD, 0.5e-12)
    delay = np.zeros_like(t)
    for moment, shift in zip(times, shifts):
        delay[t > moment + noise.KICK_WIDTH] += shift
    phase = 2 * math.pi * (t - delay) / PERIOD
    v = {"ramp1": np.sin(phase), "ramp3": np.zeros_like(t), "ramp2": np.cos(phase), "ramp4": np.zeros_like(t)}
    return t, v, times


def test_kick_shifts_recovered_with_sign():
    count = noise.KICKS * len(noise.KICKED)
    shifts = 1e-12 * np.linspace(-2, 3, count)
    t, v, times = kicked_ring(shifts)
    period, found, reference, residual = noise.fit_shifts(t, v, times, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.max(np.abs(found - shifts)) < 0.02e-12
    assert residual < 0.01e-12
    # a late edge means a negative phase per charge
    kicked = noise.kick_phases(times, reference, period)
    weights = noise.ramp_weights(kicked[:noise.KICKS], kicked, found, period)
    expected = -2 * math.pi * found[:noise.KICKS] / (period * noise.KICK_CHARGE)
    assert np.allclose(weights[:, 0], expected, rtol=1e-6)


def test_wrong_period_fails():
    count = noise.KICKS * len(noise.KICKED)
    t, v, times = kicked_ring(np.zeros(count))
    with pytest.raises(MeasureError):
        noise.fit_shifts(t, v, times, 2 * PERIOD)


def test_half_cycle_for_the_unkicked_nodes():
    phases = np.arange(noise.KICKS) / noise.KICKS
    shifts = np.concatenate([np.where(phases < 0.5, 1e-12, 0.0), np.where(phases < 0.25, 2e-12, 0.0)])
    kicked = np.concatenate([phases, phases])
    weights = noise.ramp_weights(np.array([0.1, 0.6]), kicked, shifts, PERIOD)
    assert weights[0, 0] < 0 and weights[0, 2] == pytest.approx(0.0)
    assert weights[1, 0] == pytest.approx(0.0) and weights[1, 2] < 0
    assert weights[0, 1] == pytest.approx(2 * weights[0, 0])


def test_white_and_flicker_split():
    white, corner = 3e-20, 3e-20 * 1e5
    density = np.array([white + corner / noise.F_LOW, white + corner / noise.F_HIGH])
    found_white, found_corner = noise.split(density)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_corner == pytest.approx(corner, rel=1e-9)


def test_device_totals_leave_out_parts():
    vectors = {"frequency": 0, "inoise_spectrum": 0, "onoise_spectrum": 0,
               "onoise_n.xosc.xmt1.nsg13_hv_nmos": 1, "onoise_n.xosc.xmt1.nsg13_hv_nmos_flicker": 2,
               "onoise_q.xosc.xqch1.qnpn13g2": 3, "onoise_q.xosc.xqch1.qnpn13g2_ic": 4,
               "onoise_r.xosc.xqch1.rsub": 5, "onoise_r.xosc.xqch1.rsub_thermal": 6}
    assert set(noise.device_totals(vectors)) == {"n.xosc.xmt1.nsg13_hv_nmos", "q.xosc.xqch1.qnpn13g2",
                                                 "r.xosc.xqch1.rsub"}


def test_blocks():
    assert noise.block_of("q.xosc.xqch1.qnpn13g2") == "pairs"
    assert noise.block_of("n.xosc.xrt4.nr1") == "tails"
    assert noise.block_of("n.xosc.xrthr.nr1") == "threshold"
    assert noise.block_of("n.xosc.xmb2.nsg13_lv_pmos") == "threshold"
    assert noise.block_of("n.xosc.xrlev.nr1") == "threshold"
    assert noise.block_of("r.xosc.xc3.r1") == "timing caps"
    assert noise.block_of("n.xgi.xm1.nsg13_lv_pmos") == "transconductors"
    assert noise.block_of("r.rvr1") is None
    with pytest.raises(MeasureError):
        noise.block_of("n.xosc.xnew1.nsg13_lv_nmos")


def test_every_oscillator_device_has_a_group():
    schematic = Path(__file__).resolve().parents[1] / "cells" / "osc_core.sch"
    names = re.findall(r"^C \{sg13g2_pr/\S+\} .*?\{name=(\w+)", schematic.read_text(), re.MULTILINE)
    assert len(names) > 50
    for name in names:
        assert noise.block_of(f"n.xosc.x{name.lower()}.dev") is not None, name
    assert noise.block_of("r.xosc.xcr1.r1") == "reset"


def test_raw_reader(tmp_path):
    text = ("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_r.x1.nr1_body 1/f noise\tvoltage-density\n"
            "Values:\n 0\t1e3\n\t2e-9\n\n 1\t1e4\n\t1e-9\n")
    good = tmp_path / "good.raw"
    good.write_text(text)
    vectors = noise.read_raw(good)
    assert list(vectors["onoise_r.x1.nr1_body 1/f noise"]) == [2e-9, 1e-9]
    short = tmp_path / "short.raw"
    short.write_text(text.replace("\t1e-9\n", ""))
    with pytest.raises(MeasureError):
        noise.read_raw(short)
    with pytest.raises(MeasureError):
        noise.read_raw(_write(tmp_path, "plain.raw", "1 2 3\n"))


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_crossing_slew():
    t = np.arange(0, 20e-9, 1e-12)
    signal = np.sin(2 * math.pi * 1e9 * t)
    assert noise.crossing_slew(t, signal, 0.0) == pytest.approx(2 * math.pi * 1e9, rel=1e-3)


def frozen_ring(delay):
    """ramp2 and ramp4 in antiphase, the limiter's output following their difference `delay` later."""
    t = np.arange(0, noise.SETTLE_S + 4e-9, 1e-12)
    phase = 2 * math.pi * t / PERIOD
    v = {"ramp1": 0.5 + 0.2 * np.sin(phase), "ramp3": 0.5 - 0.2 * np.sin(phase),
         "ramp2": 0.5 + 0.2 * np.cos(phase), "ramp4": 0.5 - 0.2 * np.cos(phase)}
    late = 2 * math.pi * (t - delay) / PERIOD
    v["xdiv.ck"], v["xdiv.ckb"] = 0.1 * np.cos(late), -0.1 * np.cos(late)
    for k, reset in enumerate(noise.RESETS, start=1):
        v[reset] = np.full_like(t, 1.0 + 0.1 * k)
    return t, v


def test_limiter_point_at_the_input_crossing():
    t, v = frozen_ring(60e-12)
    point = noise.limiter_point(t, v, t[-1])
    assert point["ramp2"] == pytest.approx(point["ramp4"], abs=2e-3)
    # ramp2 rises through ramp4 before the rising limiter edge, where ramp1 sits at its low peak
    assert point["ramp1"] == pytest.approx(0.3, abs=2e-3)
    assert point["xosc.reset3"] == pytest.approx(1.3)


def test_limiter_point_needs_clean_edges():
    t, v = frozen_ring(60e-12)
    with pytest.raises(MeasureError):
        noise.limiter_point(t, v, noise.SETTLE_S)
    del v["xdiv.ckb"]
    with pytest.raises(KeyError):
        noise.limiter_point(t, v, t[-1])


def test_holds_every_ramp_and_reset():
    point = {node: 0.1 * index for index, node in enumerate(noise.RAMPS + noise.RESETS)}
    text = noise.holds(point)
    assert text.count("noisy=0") == 8
    assert f"Vr3 r3 0 dc {point['xosc.reset3']:.6f}" in text
    assert "Rh2 h2 ramp2" in text


def detector_pulses(ref_at, up_at, up_width, dn_at, dn_width, vdd=1.2):
    t = np.arange(0, 20e-9, 1e-12)

    def pulse(start, width):
        return vdd * ((t > start) & (t < start + width)).astype(float)
    return t, {"ref": pulse(ref_at, 5e-9), "up": pulse(up_at, up_width), "dn": pulse(dn_at, dn_width)}


def test_detector_timing_known_answer():
    t, v = detector_pulses(12e-9, 12.30e-9, 310e-12, 12.32e-9, 290e-12)
    width, delay = noise.detector_timing(t, v, 1.2, 7e-9)
    assert width == pytest.approx(310e-12, abs=2e-12)
    assert delay == pytest.approx(300e-12, abs=2e-12)
    # the wider pulse wins in either order
    t, v = detector_pulses(12e-9, 12.30e-9, 290e-12, 12.32e-9, 310e-12)
    assert noise.detector_timing(t, v, 1.2, 7e-9)[0] == pytest.approx(310e-12, abs=2e-12)


def test_detector_timing_fails_without_a_pulse():
    t, v = detector_pulses(12e-9, 12.30e-9, 310e-12, 12.32e-9, 290e-12)
    v["dn"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        noise.detector_timing(t, v, 1.2, 7e-9)
    t, v = detector_pulses(12e-9, 12.30e-9, 310e-12, 12.32e-9, 290e-12)
    with pytest.raises(MeasureError):
        noise.detector_timing(t, v, 1.2, 18e-9)


LOOP_FIGURES = {"icp_prop_ua": 100.0, "icp_int_ua": 12.6, "detector_delay_ps": 300.0, "reset_width_ps": 310.0}


def test_trimmed_loop_meets_the_crossover():
    # half the pump current or twice Kv give the same trimmed loop
    for figures, kv in ((LOOP_FIGURES, 1e9), ({**LOOP_FIGURES, "icp_prop_ua": 50.0, "icp_int_ua": 6.3}, 1e9),
                        (LOOP_FIGURES, 2e9)):
        h_osc, h_in = noise.trimmed_loop(figures, kv, 20)
        well_inside = np.array([1e4])
        assert abs(h_in(well_inside)[0]) == pytest.approx(20, rel=0.01)
        assert abs(h_osc(well_inside)[0]) < 0.01
        assert abs(h_osc(np.array([40e6]))[0]) == pytest.approx(1, abs=0.1)
        # |G| is about K / w near the crossover, so |1 + G| there is near sqrt(2) or more
        assert 0.5 < abs(h_osc(np.array([1.55e6]))[0]) < 1.0


def test_trimmed_loop_keeps_the_zero():
    low = noise.trimmed_loop({**LOOP_FIGURES, "icp_int_ua": 6.3}, 1e9, 20)[0]
    nominal = noise.trimmed_loop(LOOP_FIGURES, 1e9, 20)[0]
    # half the integral current lets twice as much oscillator noise through at 50 kHz
    ratio = abs(low(np.array([50e3]))[0]) / abs(nominal(np.array([50e3]))[0])
    assert 1.6 < ratio < 2.2


def test_trimmed_loop_needs_its_figures():
    for broken in ({k: v for k, v in LOOP_FIGURES.items() if k != "reset_width_ps"},
                   {**LOOP_FIGURES, "icp_prop_ua": "n/a"}, {**LOOP_FIGURES, "detector_delay_ps": -5.0}):
        with pytest.raises(MeasureError):
            noise.trimmed_loop(broken, 1e9, 20)


def test_printed_values():
    text = "share1 = 9.9e-01\nother = 3\nshare1 = 8.5e-01\nshare10 = 2\n"
    assert noise.printed(text, "share1") == [0.99, 0.85]
    assert noise.printed(text, "share1", 2) == [0.99, 0.85]
    with pytest.raises(MeasureError):
        noise.printed(text, "share1", 3)
    with pytest.raises(MeasureError):
        noise.printed("share1 = Note: Starting dynamic gmin stepping\nshare1 = 0.9\n", "share1")
    with pytest.raises(MeasureError):
        noise.printed("sharNote: Starting dynamic gmin stepping\n", "share1")


def ring_edges(frequency, stop=62e-9, step=1e-12):
    """Falling-edge times of a ring whose frequency follows frequency(t)."""
    t = np.arange(0, stop, step)
    cycles = np.cumsum(frequency(t)) * step
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


STARTS = [2e-9, 32e-9]


def test_settled_gain_known_answer():
    def frequency(t):
        return np.where(t < 32e-9, 1.9e9, 2.05e9 - 0.15e9 * np.exp(-(t - 32e-9) / 3e-9))
    control, gain = noise.settled_gain(ring_edges(frequency), STARTS, 1.2, 2e9)
    assert gain == pytest.approx(0.15e9 / (0.16 * 1.2), rel=0.01)
    assert control == pytest.approx(0.42 * 1.2 + 0.1e9 / gain, abs=2e-3)


def test_settled_gain_refuses_a_ring_still_moving():
    def creeping(t):
        return np.where(t < 32e-9, 1.9e9, 1.95e9 + 3e15 * (t - 32e-9))
    with pytest.raises(MeasureError):
        noise.settled_gain(ring_edges(creeping), STARTS, 1.2, 2e9)


def test_settled_gain_needs_a_rising_step():
    def falling(t):
        return np.where(t < 32e-9, 2.05e9, 1.9e9)
    with pytest.raises(MeasureError):
        noise.settled_gain(ring_edges(falling), STARTS, 1.2, 2e9)
    with pytest.raises(MeasureError):
        noise.settled_gain(ring_edges(lambda t: np.full_like(t, 2e9), stop=40e-9), STARTS, 1.2, 2e9)


def test_run_fails_at_once_on_a_failed_operating_point(tmp_path, monkeypatch):
    decks = []

    def fake(text, name, folder):
        decks.append(text)
        raise MeasureError(f"{name}: no operating point in the state run")
    monkeypatch.setattr(noise, "run_once", fake)
    with pytest.raises(MeasureError, match="frozen: no operating point"):
        noise.run("* t\n.option rshunt=1e10\nR1 a 0 1k\n.end\n", "frozen", tmp_path)
    assert len(decks) == 1


def test_run_does_not_retry_other_failures(tmp_path, monkeypatch):
    def fake(text, name, folder):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt: osc_core\n")
        raise MeasureError("netlist")
    monkeypatch.setattr(noise, "run_once", fake)
    with pytest.raises(MeasureError):
        noise.run("* t\n.option rshunt=1e10\n.end\n", "frozen", tmp_path)


def test_coverage_gap_of_evenly_spread_kicks():
    even = np.tile(np.arange(noise.KICKS) / noise.KICKS, 2)
    assert noise.coverage_gap(even) == pytest.approx(1 / noise.KICKS)
    # the gap across the cycle's end counts too
    shifted = (even + 0.93) % 1.0
    assert noise.coverage_gap(shifted) == pytest.approx(1 / noise.KICKS)


def test_coverage_gap_takes_the_worse_node_in_either_order():
    even = np.arange(noise.KICKS) / noise.KICKS
    half = even / 2
    assert noise.coverage_gap(np.concatenate([even, half])) == pytest.approx(0.5 + 0.5 / noise.KICKS)
    assert noise.coverage_gap(np.concatenate([half, even])) == pytest.approx(0.5 + 0.5 / noise.KICKS)


def test_coverage_gap_rejects_a_garbled_list():
    with pytest.raises(MeasureError):
        noise.coverage_gap(np.arange(noise.KICKS) / noise.KICKS)
    broken = np.tile(np.arange(noise.KICKS) / noise.KICKS, 2)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        noise.coverage_gap(broken)


def test_kicks_by_a_wrong_period_fall_at_one_phase():
    first = noise.SETTLE_S + noise.CLEAN * PERIOD
    times = noise.kick_times(PERIOD, first)
    limit = noise.COVERAGE_STEPS / noise.KICKS
    assert noise.coverage_gap(((times - first) / PERIOD) % 1.0) <= limit
    # a ring 1 / (3 KICKS) slower than the guess sees every kick of a node at one phase
    slower = PERIOD / (1 - 1 / (3 * noise.KICKS))
    assert noise.coverage_gap(((times - first) / slower) % 1.0) > 0.9
    # placed again by the ring's own period, they cover the cycle
    again = noise.kick_times(slower, first)
    assert noise.coverage_gap(((again - first) / slower) % 1.0) <= limit


def test_frozen_deck_writes_every_point():
    point = {node: 1.5 for node in noise.RAMPS + noise.RESETS}
    text = noise.frozen_deck("* header\n", 4, 0.6, [point] * 3, np.ones((3, 4)))
    assert [f"write frozen{index}.raw" in text for index in range(4)] == [True, True, True, False]
