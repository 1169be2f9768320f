#!/usr/bin/env python3
"""Tuning figures of the oscillator bench from its wrdata record."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, edges, read_wrdata  # noqa: E402
from stress import devices, margins, read_raw, report  # noqa: E402
from tuning import (band_overlap_pct, gain_at, reset_error_pct, reset_margins, stall_recovery,  # noqa: E402
                    stalled_window, window_frequency)

DECK = Path(__file__).resolve().parent / "osc.sp"
BANDS = 16
TARGET_HZ = 2.0e9
# five periods of a 1 GHz ring, and at least three falling edges down to 0.6 GHz, below the slowest band
MEASURED_NS = 5.0
STALLS = ("ramps 2 and 4", "ramps 1 and 3")


def parameters(deck):
    """The schedule and control levels from the deck's own .param line."""
    values = {}
    text = " ".join(re.findall(r"(?m)^\.param (.*)$", deck.read_text()))
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)(n?)(?=\s|$)", text):
        values[name] = float(number) * (1e-9 if unit == "n" else 1)
    for name in ("twin", "tfirst", "vlow", "vhigh", "tstall", "tforce", "tcase"):
        if name not in values:
            raise MeasureError(f"{deck} has no .param {name}")
    return values


def band_windows(first, width, bands=BANDS, measured=MEASURED_NS * 1e-9):
    """(band, control, start, end) of each measured window: the bands in turn at the high control, then
    at the low; window `bands` carries the control step and is not measured."""
    if not width > measured or not first >= 0:
        raise MeasureError(f"windows of {width:.4g} s cannot hold {measured:.4g} s measured")
    found = []
    for window in [*range(bands), *range(bands + 1, 2 * bands + 1)]:
        end = first + (window + 1) * width
        found.append((window % bands, "high" if window < bands else "low", end - measured, end))
    return found


def tuning_range(low, high):
    """Lowest frequency over the bands at the low control and highest at the high control."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size == 0:
        raise MeasureError("one low and one high frequency are needed for each band")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0) or np.any(high <= 0):
        raise MeasureError("band frequencies must be positive and finite")
    return float(low.min()), float(high.max())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = parameters(DECK)
    # judged first, since they stand whether or not the ring runs in every band
    stress(folder)
    t, v = read_wrdata(folder / "osc.dat", ["ramp1", "ramp2", "ramp3", "ramp4", "reset1", "thr", "vdd25"])
    recovery(t, v, values)
    crossings = edges(t, v["ramp1"] - v["ramp3"], 0.0, "fall", hysteresis=0.05)

    low, high = [0.0] * BANDS, [0.0] * BANDS
    stalled = set()
    for band, control, start, end in band_windows(values["tfirst"], values["twin"]):
        if stalled_window(crossings, start, end, t[-1]):
            stalled.add(band)
            print(f"stalled: no oscillation in band {band} at the {control} control, "
                  f"{start * 1e9:.1f} to {end * 1e9:.1f} ns")
            continue
        frequency = window_frequency(crossings, start, end)
        if control == "high":
            high[band] = frequency
        else:
            low[band] = frequency

    overlap, worst = band_overlap_pct(low, high, stalled)
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_worst_band = {worst}")
    if stalled:
        # the range and the gain need every band running
        print(f"stalled_bands = {len(stalled)}")
        return

    band, gain = gain_at(low, high, values["vlow"], values["vhigh"], TARGET_HZ)
    gain0 = (high[0] - low[0]) / (values["vhigh"] - values["vlow"])
    end = values["tfirst"] + values["twin"]
    resets = reset_margins(t, v["reset1"], v["ramp4"], v["thr"], v["vdd25"], end - MEASURED_NS * 1e-9, end)

    for code in range(BANDS):
        print(f"band{code}_low_ghz = {low[code] / 1e9:.4f}")
        print(f"band{code}_high_ghz = {high[code] / 1e9:.4f}")
    bottom, top = tuning_range(low, high)
    print(f"fmin_ghz = {bottom / 1e9:.4f}")
    print(f"fmax_ghz = {top / 1e9:.4f}")
    print(f"band_2ghz = {band}")
    print(f"kv_ghz_per_v = {gain / 1e9:.4f}")
    print(f"kv_band0_ghz_per_v = {gain0 / 1e9:.4f}")
    print(f"reset_margin_ps = {resets.min() * 1e12:.2f}")

    # band 15 at the same control carries the same tail current and has the longest reset
    settled_end = values["tfirst"] + BANDS * values["twin"]
    error = reset_error_pct(t, v["ramp1"], v["ramp4"], v["thr"], (end - MEASURED_NS * 1e-9, end),
                            (settled_end - MEASURED_NS * 1e-9, settled_end))
    print(f"reset_error_pct = {abs(error):.2f}")
    print(f"reset_error_signed_pct = {error:.2f}")


def recovery(t, v, values):
    """Time from the release of each forced stall to the ring's first single-ramp cycle; the worst is the
    figure, and a case that never recovers leaves the figure out, so that its row fails."""
    last_window = values["tfirst"] + (2 * BANDS + 1) * values["twin"]
    if values["tstall"] < last_window:
        raise MeasureError(f"the stall cases start at {values['tstall'] * 1e9:.1f} ns, inside the tuning windows")
    worst, stuck = 0.0, False
    ramps = [v[f"ramp{stage}"] for stage in range(1, 5)]
    for case, held in enumerate(STALLS):
        release = values["tstall"] + (case + 1) * values["tforce"] + case * values["tcase"]
        end = release + values["tcase"]
        # the record's last point may fall a rounding short of the deck's stop time
        if t[-1] < end - 1e-12:
            raise MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the stall case ends at {end * 1e9:.1f} ns")
        inside = (t >= release) & (t <= end)
        moment = stall_recovery(t[inside], [ramp[inside] for ramp in ramps], v["thr"][inside])
        if moment is None:
            stuck = True
            print(f"stall: held with {held} low, the ring ran no single-ramp cycle in {values['tcase'] * 1e9:.0f} ns")
            continue
        print(f"stall{case + 1}_recovery_ns = {(moment - release) * 1e9:.3f}")
        worst = max(worst, moment - release)
    if not stuck:
        print(f"stall_recovery_ns = {worst * 1e9:.3f}")


def stress(folder):
    """Device voltages against their ratings over the whole run, stall cases included; the raw file is
    large and is removed."""
    raw = folder / "stress.raw"
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).exists():
            raise MeasureError(f"{folder / name}: no such file")
    found = devices((folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
    try:
        _, vectors = read_raw(raw)
    finally:
        raw.unlink(missing_ok=True)
    report(margins(found, vectors))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
