import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
NS = 1e-9


def clock(rises, falls, edge=40 * PS, high=1.2, stop=None):
    """Trapezoid clock whose crossings of high/2 sit exactly at the given times."""
    corners = [(0.0, 0.0)]
    events = sorted([(time, 1) for time in rises] + [(time, -1) for time in falls])
    for time, sign in events:
        before, after = (0.0, high) if sign > 0 else (high, 0.0)
        corners += [(time - edge / 2, before), (time + edge / 2, after)]
    if stop is not None:
        corners.append((stop, corners[-1][1]))
    time, value = zip(*corners)
    return np.array(time), np.array(value)


def write_wrdata(path, signals, digits=8):
    """Write PWL signals on their merged time points, in the column layout of ngspice's wrdata."""
    time = np.unique(np.concatenate([signal[0] for signal in signals]))
    columns = []
    for signal_time, signal_value in signals:
        columns += [time, np.interp(time, signal_time, signal_value)]
    with open(path, "w") as handle:
        for row in np.column_stack(columns):
            handle.write("".join(f" {value:.{digits}e} " for value in row) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=30)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# reader

def test_reader_returns_vectors_in_file_order(tmp_path):
    ref = clock([1 * NS], [6 * NS], stop=10 * NS)
    fb = clock([2 * NS], [7 * NS], stop=10 * NS)
    time, vectors = measure.read_wrdata(write_wrdata(tmp_path / "two.dat", [ref, fb]), ["ref", "fb"])
    assert list(vectors) == ["ref", "fb"]
    assert time[0] == 0 and time[-1] == pytest.approx(10 * NS)
    assert np.interp(1.5 * NS, time, vectors["ref"]) == pytest.approx(1.2)
    assert np.interp(1.5 * NS, time, vectors["fb"]) == pytest.approx(0.0)


@pytest.mark.parametrize("case, names, reason", [
    ("missing.dat", ["ref"], "no such file"),
    ("empty.dat", ["ref"], "empty"),
    ("odd_columns.dat", ["ref", "fb"], "odd number of columns"),
    ("non_numeric.dat", ["ref", "fb"], "non-numeric"),
    ("short.dat", ["ref"], "at least"),
    ("time_backwards.dat", ["ref"], "time decreases"),
    ("few_edges.dat", ["ref"], "2 vectors in 4 columns, 1 named"),
])
def test_reader_rejects_bad_files(case, names, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.read_wrdata(CASES / case, names)


def test_reader_rejects_values_that_are_not_finite(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text("".join(f" {k}e-10 {'nan' if k == 2 else '0.5'}\n" for k in range(6)))
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_wrdata(path, ["v"])


def test_reader_rejects_vectors_of_other_runs(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text("".join(f" {k}e-10 0.5 {k + 1}e-10 0.5\n" for k in range(6)))
    with pytest.raises(MeasureError, match="time of vector b differs"):
        measure.read_wrdata(path, ["a", "b"])


# edges

def test_edges_rising_and_falling_on_a_jittered_clock():
    rises = np.array([1.0, 11.02, 20.97, 31.0]) * NS
    falls = rises + np.array([5.01, 4.98, 5.0, 5.03]) * NS
    time, value = clock(rises, falls, stop=40 * NS)
    assert np.allclose(measure.edges(time, value, 0.6, "rise"), rises, rtol=0, atol=1e-18)
    assert np.allclose(measure.edges(time, value, 0.6, "fall"), falls, rtol=0, atol=1e-18)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.edges(time, value, 0.25, "rise") == pytest.approx([0.25 * NS], abs=1e-21)
    assert measure.edges(time, value, 0.25, "fall") == pytest.approx([3.75 * NS], abs=1e-21)


def test_edges_need_the_signal_below_the_level_first():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    value = np.array([1.2, 1.2, 0.0, 0.0, 1.2])
    assert measure.edges(time, value, 0.6, "rise") == pytest.approx([3.5 * NS], abs=1e-21)


def test_hysteresis_counts_a_ringing_edge_once():
    time = np.arange(9) * 100 * PS
    value = np.array([0.0, 0.62, 0.55, 0.66, 1.2, 0.58, 1.2, 0.0, 0.0])
    plain = measure.edges(time, value, 0.6, "rise")
    assert plain.size == 3
    banded = measure.edges(time, value, 0.6, "rise", hysteresis=0.2)
    # the edge is the last crossing of 0.6 before 0.7 is reached
    assert banded == pytest.approx([(200 + 100 * 5 / 11) * PS], abs=1e-21)
    assert measure.edges(time, value, 0.6, "fall", hysteresis=0.2).size == 1


def test_edges_reject_a_bad_direction():
    with pytest.raises(MeasureError, match="rise or fall"):
        measure.edges([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# phase errors

def test_phase_errors_keep_their_sign():
    ref = 1 * NS + np.arange(8) * 10 * NS
    offsets = np.array([30, -20, 15, 0, -45, 60, 5, -5]) * PS
    errors = measure.phase_errors(ref, ref + offsets)
    assert np.allclose(errors, offsets, rtol=0, atol=1e-18)


def test_phase_errors_pair_with_the_nearest_feedback_edge():
    ref = np.arange(6) * 10 * NS
    late = measure.phase_errors(ref, ref + 3 * NS)
    early = measure.phase_errors(ref, ref - 4 * NS)
    assert late[1:] == pytest.approx(np.full(5, 3 * NS), abs=1e-18)
    assert early[:-1] == pytest.approx(np.full(5, -4 * NS), abs=1e-18)


def test_phase_errors_fail_on_a_missing_feedback_edge():
    ref = np.arange(6) * 10 * NS
    fb = np.delete(ref + 50 * PS, 3)
    with pytest.raises(MeasureError, match="at 30.0000 ns has no feedback edge"):
        measure.phase_errors(ref, fb)


def test_phase_errors_fail_when_feedback_runs_at_half_rate():
    ref = np.arange(8) * 10 * NS
    with pytest.raises(MeasureError, match="4 such edges"):
        measure.phase_errors(ref, ref[::2] + 1 * NS)


# lock drift

@pytest.mark.parametrize("order", [1, -1])
def test_lock_drift_spans_only_the_last_ten_cycles(order):
    last = np.array([2, 4, -1, 1, 6, 0, 3, 2, 1, 5])[::order] * PS
    errors = np.concatenate([[300 * PS, -200 * PS], last])
    assert measure.lock_drift(errors) == pytest.approx(7 * PS, abs=1e-18)
    assert measure.lock_drift(errors, cycles=3) == pytest.approx(
        (4 if order > 0 else 5) * PS, abs=1e-18)


def test_lock_drift_needs_ten_cycles():
    with pytest.raises(MeasureError, match="9 phase errors, at least 10"):
        measure.lock_drift(np.zeros(9))


# time interval error

PATTERN = np.array([3.0, 0.0, -4.0, -4.0, 5.0])


@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1], -PATTERN, np.tile(PATTERN, 4)])
def test_tie_against_the_fitted_clock(pattern):
    # the pattern has no mean and no slope, so the fit keeps the ideal clock
    period = 500 * PS
    edges = 2 * NS + np.arange(pattern.size) * period + pattern * PS
    spread, fitted = measure.tie_pp(edges)
    assert spread == pytest.approx(9 * PS, abs=1e-19)
    assert fitted == pytest.approx(period, abs=1e-19)


def test_tie_shows_a_missing_edge_as_a_jump():
    period = 500 * PS
    edges = np.array([0, 1, 2, 4, 5]) * period
    spread, fitted = measure.tie_pp(edges)
    assert spread == pytest.approx(0.7 * period, abs=1e-19)
    assert fitted == pytest.approx(1.3 * period, abs=1e-19)


def test_tie_needs_three_edges():
    with pytest.raises(MeasureError, match="2 edges"):
        measure.tie_pp([0.0, 1 * NS])


# static phase error

def test_static_phase_error_is_the_signed_mean_of_the_last_cycles():
    errors = np.concatenate([[400 * PS] * 5, np.array([-10, -14, -12, -16, -8, -15]) * PS])
    assert measure.static_phase_error(errors, 6) == pytest.approx(-12.5 * PS, abs=1e-18)
    assert measure.static_phase_error(errors, 2) == pytest.approx(-11.5 * PS, abs=1e-18)
    with pytest.raises(MeasureError):
        measure.static_phase_error(errors, 12)


# tone amplitude

def test_tone_amplitude_on_uneven_points_at_the_end_of_the_record():
    frequency = 100e6
    generator = np.random.default_rng(7)
    steps = generator.uniform(1 * PS, 20 * PS, 16000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    settled = time > 100 * NS
    value = (0.6 + 2e-3 * np.sin(2 * np.pi * frequency * time + 0.4)
             + 1e-3 * np.cos(2 * np.pi * 3 * frequency * time)
             + np.where(settled, 0.0, 50e-3 * np.sin(2 * np.pi * frequency * time)))
    periods = int((time[-1] - 110 * NS) * frequency)
    amplitude = measure.tone_amplitude(time, value, frequency, periods)
    assert amplitude == pytest.approx(2e-3, rel=1e-4)
    assert measure.tone_amplitude(time, value, 3 * frequency, 3 * periods) == pytest.approx(
        1e-3, rel=1e-4)


def test_tone_amplitude_of_a_triangle_is_exact():
    # breakpoints at the corners, so the piecewise-linear integral is the true one
    period = 10 * NS
    time = np.arange(0, 41) * period / 4
    value = np.tile([0.0, 1.0, 0.0, -1.0], 11)[:41]
    amplitude = measure.tone_amplitude(time, value, 1 / period, 10)
    assert amplitude == pytest.approx(8 / np.pi**2, rel=1e-12)


def test_tone_amplitude_needs_the_whole_window():
    time = np.linspace(0, 95 * NS, 2000)
    with pytest.raises(MeasureError, match="shorter than 10 periods"):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e8 * time), 100e6, 10)


# spur

@pytest.mark.parametrize("order", [1, -1])
def test_spur_adds_the_paths_in_magnitude(order):
    amplitudes = np.array([1e-3, 2e-4])[::order]
    gains = np.array([2e9, -0.5e9])[::order]
    level = measure.spur_dbc(amplitudes, gains, 100e6)
    # deviation 2.1 MHz, beta 0.021
    assert level == pytest.approx(20 * math.log10(0.0105), abs=1e-9)
    assert level == pytest.approx(-39.576, abs=1e-3)


def test_spur_of_one_path():
    assert measure.spur_dbc([0.4e-3], [1e9], 100e6) == pytest.approx(-53.979, abs=1e-3)


def test_spur_needs_ripple_and_one_gain_a_path():
    with pytest.raises(MeasureError, match="no ripple"):
        measure.spur_dbc([0.0, 0.0], [1e9, 1e9], 100e6)
    with pytest.raises(MeasureError, match="one gain"):
        measure.spur_dbc([1e-3, 1e-3], [1e9], 100e6)


# edge count

def test_count_edges_in_a_half_open_window():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    assert measure.count_edges(edges, 2 * NS, 4 * NS) == 2
    assert measure.count_edges(edges, 2 * NS, 4.001 * NS) == 3
    assert measure.count_edges(edges, 5.5 * NS, 9 * NS) == 0
    with pytest.raises(MeasureError):
        measure.count_edges(edges, 4 * NS, 2 * NS)


# divide counts

def divided_train(ratio, periods, clock_period=1 * NS, delay=540 * PS, first=0.3 * NS):
    """Clock rising edges and the divided clock's rising edges, each `delay` after every ratio-th clock edge."""
    clock_edges = first + np.arange(ratio * (periods + 2)) * clock_period
    return clock_edges, clock_edges[ratio // 2::ratio][:periods + 1] + delay


def test_divide_counts_a_known_train():
    clock_edges, divided = divided_train(10, 4)
    counts = measure.divide_counts(clock_edges, divided)
    assert list(counts) == [10, 10, 10, 10]
    assert measure.miscounted(counts, 10) == 0
    # a ratio of N where N/2 is meant, or one off, flags every period
    assert measure.miscounted(counts, 20) == 4
    assert measure.miscounted(counts, 9) == 4
    assert measure.miscounted(counts, 11) == 4


def test_divide_counts_with_a_delay_longer_than_the_clock_period():
    clock_edges, divided = divided_train(8, 3, clock_period=455 * PS, delay=620 * PS)
    assert list(measure.divide_counts(clock_edges, divided)) == [8, 8, 8]


def test_divide_counts_with_a_delay_near_one_clock_period():
    # a delay that wanders either side of a whole clock period must not move an edge between periods
    clock_edges, divided = divided_train(8, 6, delay=1 * NS)
    wander = divided + np.array([-10, 10, -10, 10, 10, -10, 10]) * PS
    assert list(measure.divide_counts(clock_edges, wander)) == [8] * 6
    wander = divided + np.array([20, -10, -10, -10, -10, -10, -10]) * PS
    assert list(measure.divide_counts(clock_edges, wander)) == [8] * 6


def test_divide_counts_flag_a_missing_or_extra_edge():
    clock_edges, divided = divided_train(9, 4)
    missing = np.delete(clock_edges, np.flatnonzero(clock_edges > divided[1])[3])
    counts = measure.divide_counts(missing, divided)
    assert list(counts) == [9, 8, 9, 9]
    assert measure.miscounted(counts, 9) == 1
    extra = np.sort(np.append(clock_edges, divided[2] + 0.5 * NS))
    counts = measure.divide_counts(extra, divided)
    assert list(counts) == [9, 9, 10, 9]
    assert measure.miscounted(counts, 9) == 1
    # a divided period one clock short, as a wrong modulus gives
    short = np.append(divided[:3], divided[3:] - 1 * NS)
    assert list(measure.divide_counts(clock_edges, short)) == [9, 9, 8, 9]


def test_divide_counts_on_rising_clock_edges_of_a_waveform():
    rises = 0.3 * NS + np.arange(40) * NS
    t, v = clock(rises, rises + 0.5 * NS, stop=41 * NS)
    clock_rises = measure.edges(t, v, 0.6, "rise")
    both = measure.crossings(t, v - 0.6, 0.1)
    divided = rises[4::8][:4] + 540 * PS
    assert list(measure.divide_counts(clock_rises, divided)) == [8, 8, 8]
    assert measure.miscounted(measure.divide_counts(both, divided), 8) == 3


def test_divide_counts_reject_garbled_input():
    clock_edges, divided = divided_train(8, 3)
    with pytest.raises(MeasureError, match="before the first clock edge"):
        measure.divide_counts(divided, clock_edges)
    with pytest.raises(MeasureError, match="before the first clock edge"):
        measure.divide_counts(clock_edges[5:], divided)
    with pytest.raises(MeasureError, match="complete divided periods"):
        measure.divide_counts(clock_edges, divided[:2])
    with pytest.raises(MeasureError, match="complete divided periods"):
        measure.divide_counts(clock_edges, [])
    with pytest.raises(MeasureError, match="complete divided periods"):
        measure.divide_counts(clock_edges, divided, least=4)
    with pytest.raises(MeasureError, match="increasing"):
        measure.divide_counts(clock_edges[::-1], divided)
    with pytest.raises(MeasureError, match="finite"):
        measure.divide_counts(np.append(clock_edges, np.nan), divided)
    with pytest.raises(MeasureError, match="increasing"):
        measure.divide_counts(clock_edges, np.append(divided, divided[-1]))
    with pytest.raises(MeasureError, match="least"):
        measure.divide_counts(clock_edges, divided, least=0)
    with pytest.raises(MeasureError, match="ratio"):
        measure.miscounted([8, 8], 0)
    with pytest.raises(MeasureError, match="ratio"):
        measure.miscounted([8, 8], 8.5)
    with pytest.raises(MeasureError, match="no periods"):
        measure.miscounted([], 8)



def test_miscounted_periods_counts_the_first_periods_and_missing_ones():
    clock_edges, divided = divided_train(10, 4)
    assert measure.miscounted_periods(clock_edges, divided, 10, 2) == 0
    assert measure.miscounted_periods(clock_edges, divided, 20, 2) == 2
    assert measure.miscounted_periods(clock_edges, divided, 5, 3) == 3
    # a bad period after the first two is not judged, within them it is, in either place
    short = np.append(divided[:4], divided[4:] - 1 * NS)
    assert measure.miscounted_periods(clock_edges, short, 10, 2) == 0
    assert measure.miscounted_periods(clock_edges, short, 10, 4) == 1
    late = np.append(divided[:1], divided[1:] + 1 * NS)
    assert measure.miscounted_periods(clock_edges, late, 10, 2) == 1
    # a divider that stops leaves periods out, and each counts
    assert measure.miscounted_periods(clock_edges, divided[:2], 10, 3) == 2
    assert measure.miscounted_periods(clock_edges, divided[:1], 10, 3) == 3
    assert measure.miscounted_periods(clock_edges, [], 10, 2) == 2


def test_miscounted_periods_reject_garbled_input():
    clock_edges, divided = divided_train(10, 4)
    with pytest.raises(MeasureError, match="before the first clock edge"):
        measure.miscounted_periods(divided, clock_edges, 10, 2)
    with pytest.raises(MeasureError, match="finite"):
        measure.miscounted_periods(clock_edges, np.append(divided, np.inf), 10, 2)
    with pytest.raises(MeasureError, match="finite"):
        measure.miscounted_periods([np.nan], [], 10, 2)
    with pytest.raises(MeasureError, match="increasing"):
        measure.miscounted_periods(clock_edges, divided[::-1], 10, 2)
    with pytest.raises(MeasureError, match="periods"):
        measure.miscounted_periods(clock_edges, divided, 10, 0)
    with pytest.raises(MeasureError, match="ratio"):
        measure.miscounted_periods(clock_edges, [], 0, 2)


# command line

@pytest.fixture(scope="module")
def loop_record(tmp_path_factory):
    """ref at 100 MHz, fb with known offsets, and out at 2 GHz with a known TIE pattern."""
    ref_period, out_period = 10 * NS, 500 * PS
    ref = 1 * NS + np.arange(15) * ref_period
    offsets = np.array([150, 120, 90, 70, 50] + [20, 22, 25, 21, 19, 18, 24, 23, 20, 21]) * PS
    fb = ref + offsets
    out = ref[4] + 100 * PS + np.arange(200) * out_period
    out[:] += np.tile(PATTERN, 40) * PS
    stop = 150 * NS
    path = tmp_path_factory.mktemp("loop") / "loop.dat"
    return write_wrdata(path, [
        clock(ref, ref + ref_period / 2, stop=stop),
        clock(fb, fb + ref_period / 2, stop=stop),
        clock(out, out + out_period / 2, edge=30 * PS, stop=stop),
    ])


def test_command_line_phase(loop_record):
    result = run("phase", loop_record, "ref", "fb", "out")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ref_edges"] == 14
    assert values["spe_ps"] == pytest.approx(21.3, abs=1e-3)
    assert values["spe_signed_ps"] == pytest.approx(21.3, abs=1e-3)
    assert values["lock_drift_ps"] == pytest.approx(7.0, abs=1e-3)


def test_command_line_phase_of_an_early_feedback(loop_record):
    values = figures(measure_output("phase", loop_record, "ref", "fb", "out",
                                    "--ref", "fb", "--fb", "ref"))
    assert values["spe_ps"] == pytest.approx(21.3, abs=1e-3)
    assert values["spe_signed_ps"] == pytest.approx(-21.3, abs=1e-3)
    assert values["lock_drift_ps"] == pytest.approx(7.0, abs=1e-3)


def test_command_line_prints_no_noise_in_exponent_form(tmp_path):
    ref = 1 * NS + np.arange(12) * 10 * NS
    fb = ref + np.tile([1e-17, -3e-17], 6)
    path = write_wrdata(tmp_path / "aligned.dat", [
        clock(ref, ref + 5 * NS, stop=125 * NS), clock(fb, fb + 5 * NS, stop=125 * NS)], digits=17)
    output = measure_output("phase", path, "ref", "fb")
    assert "e-" not in output and "-0" not in output
    assert figures(output) == {"ref_edges": 11, "spe_ps": 0, "spe_signed_ps": 0, "lock_drift_ps": 0}


def test_command_line_tie(loop_record):
    result = run("tie", loop_record, "ref", "fb", "out")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"edges": 200, "dj_pp_ps": 9.0, "period_ps": 500.0}, abs=1e-3)


def test_command_line_ratio_sees_a_slipped_count(tmp_path):
    fast = 1 * NS + np.arange(100) * 1 * NS
    fast = np.delete(fast, 55)
    slow = 0.5 * NS + np.arange(11) * 10 * NS
    path = write_wrdata(tmp_path / "divider.dat", [
        clock(fast, fast + 0.5 * NS, stop=110 * NS),
        clock(slow, slow + 5 * NS, stop=110 * NS),
    ])
    assert figures(measure_output("ratio", path, "clk", "fb", "--fast", "clk", "--slow", "fb")) == {
        "ratio_min": 9, "ratio_max": 10}


def test_command_line_spur(tmp_path):
    frequency = 100e6
    time = np.linspace(0, 200 * NS, 16001)
    vprop = 0.9 + 1e-3 * np.sin(2 * np.pi * frequency * time)
    vint = 0.6 + 2e-4 * np.cos(2 * np.pi * frequency * time)
    path = write_wrdata(tmp_path / "ripple.dat", [(time, vprop), (time, vint)])
    values = figures(measure_output("spur", path, "vprop", "vint", "--paths", "vprop,vint",
                                    "--gains", "2e9,0.5e9"))
    assert values["ripple_vprop_mv"] == pytest.approx(1.0, rel=1e-4)
    assert values["ripple_vint_mv"] == pytest.approx(0.2, rel=1e-4)
    assert values["spur_dbc"] == pytest.approx(-39.576, abs=2e-3)


def measure_output(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("case, reason", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty file"),
    ("odd_columns.dat", "odd number of columns"),
    ("non_numeric.dat", "non-numeric"),
    ("few_edges.dat", "too few rising edges on ref"),
])
def test_command_line_fails_on_bad_input(case, reason):
    result = run("phase", CASES / case, "ref", "fb")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert reason in result.stderr


def test_command_line_fails_on_too_few_cycles_for_the_window(loop_record):
    result = run("tie", loop_record, "ref", "fb", "out", "--cycles", "20")
    assert result.returncode != 0
    assert "too few rising edges on ref at 0.6 V (15, at least 21 needed)" in result.stderr
