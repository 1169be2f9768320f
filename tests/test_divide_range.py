import re

import numpy as np
import pytest

from divide_range import DIVIDES, PERIODS, RING_GHZ, SWING, count_step, ramps, step_deck, steps_ghz
from measure import MeasureError

NS = 1e-9


def square(rises, period, t):
    """1.2 V clock high for half a period after each rise, with 20 ps edges."""
    phase = np.full(t.shape, np.inf)
    for rise in rises:
        phase = np.where(t >= rise - 10e-12, t - rise, phase)
    return np.interp(phase, [-10e-12, 10e-12, period / 2 - 10e-12, period / 2 + 10e-12], [0, 1.2, 1.2, 0],
                     left=0, right=0)


def write_step(path, ratios, clock_period=1 * NS, stop=50 * NS):
    t = np.arange(0, stop, 5e-12)
    columns = []
    for n in DIVIDES:
        clocks = 0.4 * NS + np.arange(int(stop / clock_period) + 1) * clock_period
        ratio = ratios.get(n, n // 2)
        divided = clocks[::ratio] + 0.54 * NS
        columns += [square(clocks, clock_period, t), square(divided, ratio * clock_period, t)]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]))


def test_count_step_on_known_trains(tmp_path):
    write_step(tmp_path / "step.dat", {})
    assert count_step(tmp_path, "step.dat", 1.2) == {16: 0, 18: 0, 20: 0}


def test_count_step_flags_a_wrong_modulus_at_one_ratio(tmp_path):
    write_step(tmp_path / "step.dat", {18: 10})
    assert count_step(tmp_path, "step.dat", 1.2) == {16: 0, 18: PERIODS, 20: 0}
    write_step(tmp_path / "step.dat", {16: 16, 20: 9})
    assert count_step(tmp_path, "step.dat", 1.2) == {16: PERIODS, 18: 0, 20: PERIODS}


def test_count_step_counts_a_stopped_divider(tmp_path):
    write_step(tmp_path / "step.dat", {20: 200})
    assert count_step(tmp_path, "step.dat", 1.2) == {16: 0, 18: 0, 20: PERIODS}


def test_count_step_fails_without_its_record(tmp_path):
    with pytest.raises(MeasureError):
        count_step(tmp_path, "step.dat", 1.2)
    (tmp_path / "step.dat").write_text("0 0 0 0\n")
    with pytest.raises(MeasureError):
        count_step(tmp_path, "step.dat", 1.2)


def pulse(line, t):
    """ngspice's pulse source of one deck line at the times t."""
    v1, v2, delay, rise, fall, width, period = map(float, re.search(r"pulse\((.*)\)", line)[1].split())
    u = np.where(t < delay, -1.0, (t - delay) % period)
    return np.select([u < 0, u < rise, u < rise + width, u < rise + width + fall],
                     [v1, v1 + (v2 - v1) * u / rise, v2, v2 + (v1 - v2) * (u - rise - width) / fall], v1)


def test_ramps_half_a_period_apart_with_a_short_reset():
    for ghz in (0.7, 4.6):
        period = 1e-9 / ghz
        two, four = ramps(period)
        t = np.linspace(period, 4 * period, 4001)
        assert pulse(four, t) == pytest.approx(pulse(two, t - period / 2), abs=1e-4)

        # ramp2 at its top and ramp4 at its bottom at the operating point
        assert pulse(two, np.zeros(1))[0] == 0 and pulse(four, np.zeros(1))[0] == pytest.approx(-SWING)

        # a slow fall and a reset of 100 ps, or a fifth of the period
        fall = np.diff(pulse(two, t)) < 0
        assert fall.mean() == pytest.approx(0.45, abs=0.01)
        rise = np.diff(pulse(two, t)) > 0
        assert rise.mean() * period == pytest.approx(min(100e-12, period / 5), rel=0.05)


def test_step_deck_sets_each_modulus_and_saves_every_chain():
    deck = step_deck("* header\n", 2.0, "step2000.dat")
    levels = dict(re.findall(r"(?m)^V(ns\d_\d+) \S+ 0 (\S+)$", deck))
    assert [levels[f"ns1_{n}"] for n in DIVIDES] == ["0", "0", "{vdd}"]
    assert [levels[f"ns0_{n}"] for n in DIVIDES] == ["0", "{vdd}", "0"]
    for n in DIVIDES:
        assert f"Xdivn{n} vdd12 0 clk{n} ns1_{n} ns0_{n} fb{n} div_tspc" in deck
        assert f"v(clk{n}) v(fb{n})" in deck
    assert "wrdata step2000.dat" in deck
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)$", deck)[1])
    assert stop > (PERIODS * max(DIVIDES) + 2) * 0.5e-9


def test_steps_reach_past_the_ring_at_each_corner():
    for corner, (low, high) in RING_GHZ.items():
        steps = steps_ghz(corner)
        assert steps == sorted(steps) and len(set(steps)) == len(steps) >= 3
        assert steps[0] < low and steps[0] > 0.8 * low
        assert steps[-1] > high and steps[-1] < 1.2 * high
    union = steps_ghz("slow_cold")
    assert union[0] < RING_GHZ["slow"][0] and union[-1] > RING_GHZ["fast"][1]


def test_count_step_leaves_the_first_fb_period_out(tmp_path):
    t = np.arange(0, 60 * NS, 5e-12)
    clocks = 0.4 * NS + np.arange(60) * NS
    columns = []
    for n in DIVIDES:
        divided = clocks[::n // 2] + 0.54 * NS
        # the first fb edge one clk period early, as a starting state can give
        divided[0] = 0.3 * NS + 0.54 * NS
        columns += [square(clocks, 1 * NS, t), square(divided, 2 * NS, t)]
    np.savetxt(tmp_path / "step.dat", np.column_stack([x for column in columns for x in (t, column)]))
    assert count_step(tmp_path, "step.dat", 1.2) == {16: 0, 18: 0, 20: 0}
