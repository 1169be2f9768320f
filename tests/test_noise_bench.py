import math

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
    assert noise.block_of("r.xosc.xc3.r1") == "timing caps"
    assert noise.block_of("n.xgi.xm1.nsg13_lv_pmos") == "transconductors"
    assert noise.block_of("r.rvr1") is None
    with pytest.raises(MeasureError):
        noise.block_of("n.xosc.xnew1.nsg13_lv_nmos")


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
