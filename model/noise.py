"""Random-jitter budget: each source's phase noise shaped by the loop and integrated over the band.

A table row is one source. Its single-sideband phase noise is

    L(f) = l_floor + l_pink / f + l_white / f**2 + l_flicker / f**3        (1/Hz, linear)

Oscillator sources give the free-running oscillator's L and pass through 1/(1 + G). Input sources give
L referred to the phase detector's input and pass through N G / (1 + G). The figure is an estimate."""

import math

import numpy as np

COLUMNS = ("source", "block", "path", "l_floor", "l_pink", "l_white", "l_flicker")
PATHS = ("oscillator", "input")
POINTS = 4000


class NoiseTableError(ValueError):
    """The noise table cannot be used."""


def check(table):
    """Every row has every column, a known path, and finite densities that are not negative."""
    if not table:
        raise NoiseTableError("the noise table is empty")
    seen = set()
    for number, row in enumerate(table):
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise NoiseTableError(f"row {number} lacks {', '.join(missing)}")
        name = row["source"]
        if not isinstance(name, str) or not name:
            raise NoiseTableError(f"row {number} has no source name")
        if name in seen:
            raise NoiseTableError(f"source {name} appears twice")
        seen.add(name)
        if row["path"] not in PATHS:
            raise NoiseTableError(f"{name}: path {row['path']!r} is neither of {', '.join(PATHS)}")
        for column in COLUMNS[3:]:
            value = row[column]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise NoiseTableError(f"{name}: {column} is not a number")
            if not math.isfinite(value):
                raise NoiseTableError(f"{name}: {column} is not finite")
            if value < 0:
                raise NoiseTableError(f"{name}: {column} is negative ({value:g})")


def phase_noise(row, f):
    """Unshaped L(f) of one source (1/Hz)."""
    f = np.asarray(f, dtype=float)
    return row["l_floor"] + row["l_pink"] / f + row["l_white"] / f ** 2 + row["l_flicker"] / f ** 3


def shaped(row, h_osc, h_in, f):
    """L(f) of one source at the output, after the loop."""
    transfer = h_osc if row["path"] == "oscillator" else h_in
    gain = np.abs(np.asarray(transfer(f), dtype=complex)) ** 2
    if gain.shape != np.shape(f) or not np.all(np.isfinite(gain)):
        raise NoiseTableError(f"{row['source']}: the {row['path']} transfer gave no finite value at every frequency")
    return phase_noise(row, f) * gain


def rms_jitter_ps(density, f, f_out):
    """sqrt(2 integral of L) over f, as time at f_out, in ps."""
    area = np.trapezoid(density, f)
    return math.sqrt(2 * area) / (2 * math.pi * f_out) * 1e12


def budget(table, h_osc, h_in, f_out, band=(1e4, 50e6)):
    """Random jitter (ps rms) integrated over the band, and each source's own share in ps."""
    check(table)
    low, high = band
    if not 0 < low < high:
        raise NoiseTableError(f"band {low:g} to {high:g} Hz is not a band")
    if not f_out > 0:
        raise NoiseTableError("the output frequency must be positive")
    f = np.geomspace(low, high, POINTS)
    total = np.zeros_like(f)
    by_source = {}
    for row in table:
        density = shaped(row, h_osc, h_in, f)
        total += density
        by_source[row["source"]] = rms_jitter_ps(density, f, f_out)
    return rms_jitter_ps(total, f, f_out), by_source


def by_block(table, by_source):
    """Sources' jitter summed in power per block (ps)."""
    blocks = {}
    for row in table:
        blocks[row["block"]] = blocks.get(row["block"], 0.0) + by_source[row["source"]] ** 2
    return {block: math.sqrt(power) for block, power in blocks.items()}


def free_running_dbc(table, f, without=("pumps",)):
    """Phase noise of the free-running oscillator (dBc/Hz) at f: every oscillator source outside the
    blocks named in `without`, unshaped."""
    check(table)
    chosen = [row for row in table if row["path"] == "oscillator" and row["block"] not in without]
    if not chosen:
        raise NoiseTableError("the table has no oscillator source")
    if not f > 0:
        raise NoiseTableError("the offset must be positive")
    total = sum(phase_noise(row, f) for row in chosen)
    if not total > 0:
        raise NoiseTableError("the oscillator's sources add up to no noise")
    return 10 * math.log10(total)
