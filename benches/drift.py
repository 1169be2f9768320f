#!/usr/bin/env python3
"""Calibration held over temperature: the band picked at one end, the control the other end needs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import SUPPLIES, header, oscillator, run_attempts, solver_options  # noqa: E402
from measure import MeasureError, edges, read_wrdata  # noqa: E402
from stress import devices, margins, read_raw, report, save_lines  # noqa: E402
from tuning import window_frequency  # noqa: E402

BANDS = 16
TARGETS_HZ = (1.6e9, 1.8e9, 2.0e9)
KV_TARGET_HZ = 2.0e9
COLD_C, HOT_C = -40, 125
RANGE_V = (0.3, 0.9)
# the gain trim's presets lie 0.15 V either side of vcm
TRIM_V = 0.15
# the tune path settles slowly after a control step (self-heating of the HBTs and gm_int's cascode
# bias, about 10 ns at -40 C), while a band step settles in two or three cycles; so each control
# level is held while the bands are stepped under it
START_S = 12e-9
LEVEL_S = 8e-9
BAND_SETTLE_S = 1e-9
# 5 ps moved vint_margin_v by 0.4 mV and the gain ratio by 0.4 % from 2.5 ps at typical, for 60 % of the CPU
STEP = "5p"
# bounds on the period of band 0 and band 15 over the corners, so that every band window holds two whole
# periods after its settling time; the periods rise faster than the band code in the upper bands (at slow
# and 0.3 V, band 2 near 1.48 GHz and band 15 near 0.70 GHz with the ramps' floorplan loads)
PERIOD_BOUNDS_S = (0.65e-9, 1.6e-9)
EDGE_S = 50e-12
# KLU misses the held ring's operating point at some corners, where the sparse solver finds it
SOLVERS = (True, False)


# measurements

def nearest_band(frequencies, target):
    """The band whose frequency at vcm lies nearest the target, as the band search keeps it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 1:
        raise MeasureError("no band frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("band frequencies must be positive and finite")
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    return int(np.argmin(np.abs(frequencies - target)))


def control_for(controls, frequencies, target):
    """The control at which a band reaches the target, by linear interpolation between the measured
    points; beyond the outermost points the end segment is extended, so a target out of reach gives
    a control past the range."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != frequencies.shape or controls.ndim != 1 or controls.size < 2:
        raise MeasureError("one frequency is needed at each of at least two controls")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("controls and frequencies must be finite")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0):
        raise MeasureError("two points share a control")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency does not rise with the control at every point")
    segment = int(np.clip(np.searchsorted(frequencies, target) - 1, 0, controls.size - 2))
    slope = (frequencies[segment + 1] - frequencies[segment]) / (controls[segment + 1] - controls[segment])
    return float(controls[segment] + (target - frequencies[segment]) / slope)


def range_margin(controls, low=RANGE_V[0], high=RANGE_V[1]):
    """Least distance of the controls from the ends of [low, high], negative outside, and its index."""
    controls = np.asarray(controls, dtype=float)
    if controls.ndim != 1 or controls.size < 1:
        raise MeasureError("no controls")
    if not np.all(np.isfinite(controls)):
        raise MeasureError("controls must be finite")
    if not high > low:
        raise MeasureError("the control range is empty")
    distance = np.minimum(controls - low, high - controls)
    worst = int(np.argmin(distance))
    return float(distance[worst]), worst


def fixed_code_pct(cold, hot):
    """Largest change of frequency between the ends at fixed codes, as a share of the cold value, and its index."""
    cold = np.asarray(cold, dtype=float)
    hot = np.asarray(hot, dtype=float)
    if cold.shape != hot.shape or cold.ndim != 1 or cold.size < 1:
        raise MeasureError("one hot frequency is needed for each cold one")
    if not (np.all(np.isfinite(cold)) and np.all(np.isfinite(hot))) or np.any(cold <= 0) or np.any(hot <= 0):
        raise MeasureError("frequencies must be positive and finite")
    change = 100.0 * np.abs(hot - cold) / cold
    worst = int(np.argmax(change))
    return float(change[worst]), worst


def gain_over_centre(below, centre, above, step):
    """Kv / f0 per volt: the slope between vcm - step and vcm + step over the frequency at vcm."""
    values = np.array([below, centre, above, step], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("gain inputs must be finite")
    if not step > 0 or not centre > 0:
        raise MeasureError("the step and the centre frequency must be positive")
    if not above > below:
        raise MeasureError(f"the frequency does not rise with the control ({below:.6g} to {above:.6g})")
    return (above - below) / (2 * step) / centre


def band_gain(at, sweep, band, vcm, step=TRIM_V):
    """Kv / f0 of a band from its frequencies at vcm - step and vcm + step (`at`, keyed by band and
    control) and at vcm (`sweep`, one a band)."""
    return gain_over_centre(at[(band, vcm - step)], sweep[band], at[(band, vcm + step)], step)


def gain_ratio(cold, hot):
    """Kv / f0 at the hot end over Kv / f0 at the cold end."""
    if not (math.isfinite(cold) and math.isfinite(hot)) or not cold > 0 or not hot > 0:
        raise MeasureError(f"gains {cold:.6g} and {hot:.6g} per volt must be positive and finite")
    return hot / cold


# bench

def steps(levels, widths):
    """A PWL source text that holds each window's level, with an edge of EDGE_S at each window's start."""
    points = [(0.0, levels[0])]
    start = 0.0
    for index in range(1, len(levels)):
        start += widths[index - 1]
        points += [(start, levels[index - 1]), (start + EDGE_S, levels[index])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def schedule_deck(folder, temperature, windows, vdd, klu=True):
    """The oscillator with its loads at one temperature, one window for each (band, vint, width, settle) in turn."""
    widths = [width for _, _, width, _ in windows]
    bands = "".join(f"Vb{bit} b{bit}_s 0 {steps([vdd if band >> bit & 1 else 0.0 for band, *_ in windows], widths)}\n"
                    f"Rb{bit} b{bit}_s b{bit} 1k\n" for bit in range(4))
    control = steps([vint for _, vint, *_ in windows], widths)
    stop = sum(widths)
    settings = "".join(f"{card}\n" for card in (f".temp {temperature}", solver_options(True, klu)) if card)
    netlist = oscillator(f"Vctl ctl 0 {control}\n", bands, wires=True, bias_wires=True, half=("hp", "hn"),
                         clock="Cclk clk 0 9f\n")
    return f"""* drift over temperature
{header([], folder)}{settings}{SUPPLIES}
{netlist}.tran {STEP} {stop:.6g}
.control
set num_threads=1
save v(ramp1) v(ramp3)
run
wrdata drift.dat v(ramp1) v(ramp3)
set filetype=binary
write stress.raw
rusage everything
.endc
.end
"""


def measure_windows(folder, name, temperature, windows, vdd):
    """Frequency of the ring in each window after its settling time, the analysis's CPU seconds, and
    the devices' margins to their ratings over the run."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    rated = devices(schedule_deck(folder, temperature, windows, vdd), cells)
    saves = save_lines(rated)

    def deck(klu):
        return schedule_deck(folder, temperature, windows, vdd, klu).replace("\n.tran ", "\n" + saves + ".tran ", 1)

    text = run_attempts(deck, SOLVERS, name, folder)[0]
    t, v = read_wrdata(folder / "drift.dat", ["ramp1", "ramp3"])
    crossings = edges(t, v["ramp1"] - v["ramp3"], 0.0, "fall", hysteresis=0.05)
    ends = np.cumsum([width for _, _, width, _ in windows])
    found = re.search(r"(?m)^Transient analysis time\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"{name}: ngspice printed no analysis time")
    raw = folder / "stress.raw"
    try:
        _, vectors = read_raw(raw)
    finally:
        raw.unlink(missing_ok=True)
    frequencies = [window_frequency(crossings, end - width + settle, end, least=2)
                   for end, (_, _, width, settle) in zip(ends, windows)]
    judged = [(margin, f"{device} at {temperature} C", what) for margin, device, what in margins(rated, vectors)]
    return frequencies, float(found[1]), judged


def band_window(band):
    """Width of a band's window: its settling time and two periods at the longest period it can have."""
    shortest, longest = PERIOD_BOUNDS_S
    return BAND_SETTLE_S + 2 * (shortest + (longest - shortest) * band / (BANDS - 1))


def sweep(band_list, vint, settle, first=None):
    """A settling window at vint, then one window for each band."""
    held = [(band_list[0] if first is None else first, vint, settle, settle - 2 * PERIOD_BOUNDS_S[1])]
    return held + [(band, vint, band_window(band), BAND_SETTLE_S) for band in band_list]


def levels(band_list, points, settle):
    return [window for vint in points for window in sweep(band_list, vint, settle)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = vdd / 2
    points = (RANGE_V[0], vcm - TRIM_V, vcm + TRIM_V, RANGE_V[1])
    every = list(range(BANDS))
    seconds = 0.0

    def measured(windows, found):
        return {(band, vint): value for (band, vint, _, settle), value in zip(windows, found) if settle == BAND_SETTLE_S}

    # band search at the cold end
    windows = sweep(every, vcm, START_S, first=BANDS // 2)
    found, cpu, stress = measure_windows(folder, "cold_search", COLD_C, windows, vdd)
    seconds += cpu
    cold_at = measured(windows, found)
    cold_sweep = [cold_at[(band, vcm)] for band in every]
    cold_picks = [nearest_band(cold_sweep, target) for target in TARGETS_HZ]
    kv_band = nearest_band(cold_sweep, KV_TARGET_HZ)

    # band search at the hot end, then the cold picks at each control level there
    cold_bands = sorted(set(cold_picks))
    windows = sweep(every, vcm, START_S, first=BANDS // 2) + levels(cold_bands, points, LEVEL_S)
    found, cpu, hot_stress = measure_windows(folder, "hot", HOT_C, windows, vdd)
    seconds += cpu
    stress += hot_stress
    hot_at = measured(windows, found)
    hot_sweep = [hot_at[(band, vcm)] for band in every]
    hot_picks = [nearest_band(hot_sweep, target) for target in TARGETS_HZ]

    # the hot picks and the gain band at each control level at the cold end
    hot_bands = sorted(set(hot_picks) | {kv_band})
    lead = START_S - LEVEL_S
    windows = [(hot_bands[0], points[0], lead, lead - 2 * PERIOD_BOUNDS_S[1])] + levels(hot_bands, points, LEVEL_S)
    found, cpu, cold_stress = measure_windows(folder, "cold", COLD_C, windows, vdd)
    seconds += cpu
    stress += cold_stress
    cold_at.update(measured(windows, found))

    def curve(at, band):
        controls = [*points, vcm]
        return controls, [at[(band, vint)] for vint in controls]

    needed = []
    for target, band in zip(TARGETS_HZ, cold_picks):
        needed.append(("cold", target, band, control_for(*curve(hot_at, band), target)))
    for target, band in zip(TARGETS_HZ, hot_picks):
        needed.append(("hot", target, band, control_for(*curve(cold_at, band), target)))
    margin, worst = range_margin([entry[3] for entry in needed])

    bands = sorted(set(cold_picks) | set(hot_picks))
    drift, moved = fixed_code_pct([cold_sweep[band] for band in bands], [hot_sweep[band] for band in bands])

    cold_gain = band_gain(cold_at, cold_sweep, kv_band, vcm)
    hot_gain = band_gain(hot_at, hot_sweep, kv_band, vcm)
    for end, sweep_values in (("cold", cold_sweep), ("hot", hot_sweep)):
        for band in range(BANDS):
            print(f"{end}_band{band}_ghz = {sweep_values[band] / 1e9:.5f}")
    for end, target, band, vint in needed:
        label = f"{end}_cal_{round(target / 1e8)}"
        print(f"{label}_band = {band}")
        print(f"{label}_vint_v = {vint:.4f}")
    print(f"vint_margin_v = {margin:.4f}")
    print(f"fixed_code_pct = {drift:.3f}")
    print(f"fixed_code_band = {bands[moved]}")
    print(f"kv_band = {kv_band}")
    print(f"kv_over_f0_cold_per_v = {cold_gain:.5f}")
    print(f"kv_over_f0_hot_per_v = {hot_gain:.5f}")
    print(f"kv_over_f0_ratio = {gain_ratio(cold_gain, hot_gain):.4f}")
    print(f"drift_cpu_s = {seconds:.1f}")
    report(sorted(stress))
    end, target, band, vint = needed[worst]
    print(f"drift: least margin calibrated {end} for {target / 1e9:.1f} GHz in band {band}, vint {vint:.4f} V")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
