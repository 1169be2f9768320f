#!/usr/bin/env python3
"""Timing figures from ngspice transients written by wrdata."""

import argparse
import math
import re
import sys

import numpy as np

MIN_ROWS = 4
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class MeasureError(ValueError):
    """The input or the signal does not support the measurement."""


# reader

def read_wrdata(path, names):
    """Read `wrdata FILE v(a) v(b) ...` output into its time axis and a dict of the vectors.

    names label the vectors in file order."""
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {' '.join(names)}")
    for name in names:
        if not name or any(character.isspace() for character in name):
            raise MeasureError(f"bad vector name {name!r}")

    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            width = len(fields)
            if width % 2:
                raise MeasureError(f"{path}: line {number} has an odd number of columns ({width})")
            if width != 2 * len(names):
                raise MeasureError(
                    f"{path}: {width // 2} vectors in {width} columns, {len(names)} named")
        elif len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, not {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric entry") from None

    if not rows:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        line = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 1
        raise MeasureError(f"{path}: data row {line} has a value that is not finite")

    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time of vector {names[column // 2]} differs from the first")
    steps = np.diff(time)
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 2
        raise MeasureError(f"{path}: time decreases at data row {line}")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")

    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, vectors


# measurements

def edges(t, v, level, direction="rise", hysteresis=0.0):
    """Times at which v crosses level rising or falling, interpolated linearly between samples.

    An edge must pass level by hysteresis / 2 on both sides, and is timed at its last crossing of level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional and of one length")
    if not math.isfinite(level):
        raise MeasureError("level is not finite")
    if not hysteresis >= 0:
        raise MeasureError("hysteresis must be zero or positive")
    if direction == "fall":
        v = -v
        level = -level
    elif direction != "rise":
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    if t.size < 2:
        return np.empty(0)

    # schmitt state, carried forward through the band
    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis / 2] = -1
    state[v >= level + hysteresis / 2] = 1
    held = np.maximum.accumulate(np.where(state != 0, np.arange(v.size), 0))
    state = state[held]
    confirmed = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1

    # last raw crossing before each confirmation
    crossings = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    before = crossings[np.searchsorted(crossings, confirmed, side="left") - 1]
    rise = v[before + 1] - v[before]
    return t[before] + (level - v[before]) * (t[before + 1] - t[before]) / rise


def crossings(t, v, hysteresis):
    """Every crossing of zero, either way."""
    both = np.concatenate((edges(t, v, 0.0, "rise", hysteresis), edges(t, v, 0.0, "fall", hysteresis)))
    return np.sort(both)


def phase_errors(ref_edges, fb_edges, period=None):
    """Feedback minus reference edge time for each reference edge, positive when fb is late.

    The nearest feedback edge within half a reference period is taken, and its absence is an error."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edges")
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times must be in increasing order")
    if period is None:
        if ref_edges.size < 2:
            raise MeasureError("one reference edge gives no period")
        period = float(np.median(np.diff(ref_edges)))
    if not period > 0:
        raise MeasureError("reference period is not positive")

    following = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        earlier = fb_edges[following - 1]
        later = fb_edges[following]
        take_later = np.abs(later - ref_edges) < np.abs(ref_edges - earlier)
        nearest = np.where(take_later, following, following - 1)
    errors = fb_edges[nearest] - ref_edges

    unpaired = np.flatnonzero(np.abs(errors) > period / 2)
    if unpaired.size:
        edge = ref_edges[unpaired[0]]
        raise MeasureError(
            f"reference edge at {edge * 1e9:.4f} ns has no feedback edge within half a period"
            f" ({unpaired.size} such edges)")
    return errors


def lock_drift(phase_errors, cycles=10):
    """Largest change of phase error over the last cycles values (max minus min)."""
    tail = _last(phase_errors, cycles, "phase errors")
    return float(tail.max() - tail.min())


def tie_pp(edge_times):
    """Peak-to-peak time interval error against a least-squares clock t0 + k T, and T.

    k counts the edges given, so a missing edge shows as a jump."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 3:
        raise MeasureError(f"{edge_times.size} edges, at least 3 needed for a time interval error")
    index = np.arange(edge_times.size) - (edge_times.size - 1) / 2
    offset = edge_times - edge_times.mean()
    period = float(np.dot(index, offset) / np.dot(index, index))
    residual = offset - period * index
    return float(residual.max() - residual.min()), period


def static_phase_error(phase_errors, cycles):
    """Mean of the last cycles phase errors, keeping their sign."""
    return float(_last(phase_errors, cycles, "phase errors").mean())


def tone_amplitude(t, v, frequency, periods):
    """Amplitude of the component at frequency over the last whole periods of the record.

    The integral is exact for the piecewise-linear signal that the time points define."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional and of one length")
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise MeasureError("periods must be a whole number of at least 1")
    window = periods / frequency
    start = t[-1] - window
    if start < t[0]:
        raise MeasureError(
            f"record of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than {periods} periods"
            f" ({window * 1e9:.4g} ns)")
    inside = t > start
    if np.count_nonzero(inside) < 4 * periods:
        raise MeasureError(f"fewer than 4 points a period in the last {periods} periods")

    # cut the record at the window start
    first = np.interp(start, t, v)
    times = np.concatenate(([start], t[inside])) - start
    values = np.concatenate(([first], v[inside]))

    # each segment about its midpoint: v = mean + slope u, u in [-h/2, h/2]
    omega = 2 * np.pi * frequency
    width = np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    mean = (values[1:] + values[:-1]) / 2
    change = np.diff(values)
    x = omega * width / 2
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    sinc = np.where(small, 1 - x**2 / 6 + x**4 / 120, np.sin(safe) / safe)
    odd = np.where(small, 1 / 3 - x**2 / 30 + x**4 / 840,
                   (np.sin(safe) - safe * np.cos(safe)) / safe**3)
    segment = width * (mean * sinc - 0.5j * change * x * odd) * np.exp(-1j * omega * middle)
    return float(2 * abs(segment.sum()) / window)


def spur_dbc(amplitudes_volts, gains_hz_per_volt, f_ref):
    """Narrow-band FM sideband 20 log10(beta / 2) in dBc, beta being the deviation over f_ref.

    The deviation sums each path's amplitude times gain in magnitude, the worst case of tones in phase."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes_volts, dtype=float))
    gains = np.atleast_1d(np.asarray(gains_hz_per_volt, dtype=float))
    if amplitudes.size == 0 or amplitudes.shape != gains.shape:
        raise MeasureError("one gain is needed for each ripple amplitude")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise MeasureError("ripple amplitudes and gains must be finite")
    if not f_ref > 0:
        raise MeasureError("reference frequency must be positive")
    deviation = float(np.sum(np.abs(amplitudes * gains)))
    if deviation == 0:
        raise MeasureError("no ripple on any path, so no spur level")
    beta = deviation / f_ref
    return 20 * math.log10(beta / 2)


def count_edges(edge_times, t0, t1):
    """Number of edges at t0 <= t < t1."""
    if not t1 > t0:
        raise MeasureError("window end must be after its start")
    edge_times = np.asarray(edge_times, dtype=float)
    return int(np.count_nonzero((edge_times >= t0) & (edge_times < t1)))


def divide_counts(clock_edges, divided_edges, least=2):
    """Clock edges in each complete period of the divided clock.

    A divided edge follows the clock edge that made it by the divider's delay, which can come close to
    a whole clock period; a small change of that delay then moves a clock edge across the period's
    bound. So each bound is taken half a clock period after the clock edge that made its divided edge,
    placed by the divided edges' mean phase against the clock. A divided edge before the first clock
    edge means that the two were swapped or the record is cut."""
    clock_edges = rising_times(clock_edges, "clock")
    divided_edges = rising_times(divided_edges, "divided clock")
    if int(least) != least or least < 1:
        raise MeasureError("least must be a whole number of at least 1")
    if divided_edges.size < least + 1:
        raise MeasureError(f"{max(divided_edges.size - 1, 0)} complete divided periods, at least {least} needed")
    if clock_edges.size < 2 or divided_edges[0] < clock_edges[0]:
        raise MeasureError("a divided edge comes before the first clock edge, or the clock has no period")

    period = float(np.median(np.diff(clock_edges)))
    latest = clock_edges[np.searchsorted(clock_edges, divided_edges, side="right") - 1]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (divided_edges - latest) / period))) / (2 * np.pi) % 1
    bounds = divided_edges + (0.5 - phase) * period
    return np.diff(np.searchsorted(clock_edges, bounds, side="left"))


def miscounted(counts, ratio):
    """Number of periods whose count is not the ratio."""
    _whole_ratio(ratio)
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasureError("no periods counted")
    return int(np.count_nonzero(counts != ratio))


def miscounted_periods(clock_edges, divided_edges, ratio, periods):
    """Of the first complete periods of the divided clock, those that do not hold ratio clock edges; a
    period that the record lacks, as when the divider stops, counts as miscounted."""
    if int(periods) != periods or periods < 1:
        raise MeasureError("periods must be a whole number of at least 1")
    divided_edges = rising_times(divided_edges, "divided clock")[:int(periods) + 1]
    if divided_edges.size < 2:
        rising_times(clock_edges, "clock")
        _whole_ratio(ratio)
        return int(periods)
    counts = divide_counts(clock_edges, divided_edges, least=1)
    return miscounted(counts, ratio) + int(periods) - counts.size


def _whole_ratio(ratio):
    if isinstance(ratio, bool) or int(ratio) != ratio or ratio < 1:
        raise MeasureError(f"ratio must be a whole number of at least 1, not {ratio}")


def rising_times(edge_times, what):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1:
        raise MeasureError(f"{what} edges must be one list of times")
    if not np.all(np.isfinite(edge_times)):
        raise MeasureError(f"{what} edges must be finite")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError(f"{what} edges must be in increasing order")
    return edge_times


def _last(values, count, what):
    values = np.asarray(values, dtype=float)
    if int(count) != count or count < 1:
        raise MeasureError("cycles must be a whole number of at least 1")
    if values.size < count:
        raise MeasureError(f"{values.size} {what}, at least {count} needed")
    return values[-int(count):]


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _signal_edges(args, time, vectors, name, level, direction="rise", least=1):
    if name not in vectors:
        raise MeasureError(f"no vector named {name} among {' '.join(vectors)}")
    signal = vectors[name]
    if level is None:
        level = (signal.min() + signal.max()) / 2
    found = edges(time, signal, level, direction, args.hysteresis)
    if found.size < least:
        word = "rising" if direction == "rise" else "falling"
        raise MeasureError(f"too few {word} edges on {name} at {level:.4g} V"
                           f" ({found.size}, at least {least} needed)")
    return found


def _window_edges(edge_times, t0, t1):
    return edge_times[(edge_times >= t0) & (edge_times <= t1)]


# fixed point, so that numerical noise about zero never prints as 1e-10 ps
DECIMALS = {"ps": 4, "ns": 7, "mv": 6, "dbc": 3}


def _print(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            text = f"{value:.{DECIMALS[name.rsplit('_', 1)[-1]]}f}"
            print(f"{name} = {text.lstrip('-') if float(text) == 0 else text}")


def run_edges(args, time, vectors):
    found = _signal_edges(args, time, vectors, args.signal, args.level, args.direction)
    start = time[0] if args.start is None else args.start
    stop = np.nextafter(time[-1], np.inf) if args.stop is None else args.stop
    chosen = found[(found >= start) & (found < stop)]
    figures = {"edges": count_edges(found, start, stop)}
    if chosen.size:
        figures["first_edge_ns"] = chosen[0] * 1e9
        figures["last_edge_ns"] = chosen[-1] * 1e9
    if chosen.size >= 2:
        figures["period_ps"] = (chosen[-1] - chosen[0]) / (chosen.size - 1) * 1e12
    return figures


def run_ratio(args, time, vectors):
    slow = _signal_edges(args, time, vectors, args.slow, args.slow_level, least=args.cycles + 1)
    fast = _signal_edges(args, time, vectors, args.fast, args.fast_level)
    slow = slow[-args.cycles - 1:]
    counts = [count_edges(fast, begin, end) for begin, end in zip(slow[:-1], slow[1:])]
    return {"ratio_min": min(counts), "ratio_max": max(counts)}


def run_phase(args, time, vectors):
    ref = _signal_edges(args, time, vectors, args.ref, args.ref_level, least=2)
    fb = _signal_edges(args, time, vectors, args.fb, args.fb_level)
    period = float(np.median(np.diff(ref)))
    judged = ref[(ref - period / 2 >= time[0]) & (ref + period / 2 <= time[-1])]
    errors = phase_errors(judged, fb, period)
    offset = static_phase_error(errors, args.cycles)
    return {
        "ref_edges": int(errors.size),
        "spe_ps": abs(offset) * 1e12,
        "spe_signed_ps": offset * 1e12,
        "lock_drift_ps": lock_drift(errors, args.cycles) * 1e12,
    }


def run_tie(args, time, vectors):
    ref = _signal_edges(args, time, vectors, args.ref, args.ref_level, least=args.cycles + 1)
    out = _signal_edges(args, time, vectors, args.signal, args.level)
    window = _window_edges(out, ref[-args.cycles - 1], ref[-1])
    spread, period = tie_pp(window)
    return {"edges": int(window.size), "dj_pp_ps": spread * 1e12, "period_ps": period * 1e12}


def run_tone(args, time, vectors):
    if args.signal not in vectors:
        raise MeasureError(f"no vector named {args.signal} among {' '.join(vectors)}")
    amplitude = tone_amplitude(time, vectors[args.signal], args.frequency, args.periods)
    return {"amplitude_mv": amplitude * 1e3}


def run_spur(args, time, vectors):
    paths = args.paths.split(",")
    gains = [_number(gain, "gain") for gain in args.gains.split(",")]
    if len(gains) != len(paths):
        raise MeasureError(f"{len(paths)} paths and {len(gains)} gains")
    figures = {}
    amplitudes = []
    for path in paths:
        if path not in vectors:
            raise MeasureError(f"no vector named {path} among {' '.join(vectors)}")
        if not NAME_PATTERN.match(path):
            raise MeasureError(f"path name {path!r} cannot name a figure")
        amplitudes.append(tone_amplitude(time, vectors[path], args.frequency, args.periods))
        figures[f"ripple_{path}_mv"] = amplitudes[-1] * 1e3
    figures["spur_dbc"] = spur_dbc(amplitudes, gains, args.frequency)
    return figures


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} {text!r} is not finite")
    return value


def _parser():
    parser = Parser(prog="measure.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    def command(name, handler, summary):
        sub = commands.add_parser(name, help=summary, description=summary)
        sub.add_argument("file", help="wrdata output")
        sub.add_argument("vectors", nargs="+", help="names of the written vectors, in file order")
        sub.add_argument("--hysteresis", type=float, default=0.0,
                         help="band around each crossing level, in volts")
        sub.set_defaults(handler=handler)
        return sub

    # a level left out is the middle of that vector's range over the record
    sub = command("edges", run_edges, "count edges of one vector in a window [start, stop)")
    sub.add_argument("--signal", required=True)
    sub.add_argument("--level", type=float)
    sub.add_argument("--direction", choices=("rise", "fall"), default="rise")
    sub.add_argument("--start", type=float, help="window start in seconds")
    sub.add_argument("--stop", type=float, help="window end in seconds")

    sub = command("ratio", run_ratio, "rising edges of a fast clock in each of the last slow cycles")
    sub.add_argument("--fast", required=True)
    sub.add_argument("--slow", required=True)
    sub.add_argument("--fast-level", type=float)
    sub.add_argument("--slow-level", type=float)
    sub.add_argument("--cycles", type=int, default=10)

    sub = command("phase", run_phase,
                  "static phase error (spe_ps as a magnitude, spe_signed_ps positive when fb is late)"
                  " and lock drift of fb against ref over the last cycles; reference edges within"
                  " half a period of either end of the record are not judged")
    sub.add_argument("--ref", default="ref")
    sub.add_argument("--fb", default="fb")
    sub.add_argument("--ref-level", type=float)
    sub.add_argument("--fb-level", type=float)
    sub.add_argument("--cycles", type=int, default=10)

    sub = command("tie", run_tie,
                  "peak-to-peak time interval error of a clock's rising edges over the last"
                  " reference cycles")
    sub.add_argument("--signal", default="out")
    sub.add_argument("--level", type=float)
    sub.add_argument("--ref", default="ref")
    sub.add_argument("--ref-level", type=float)
    sub.add_argument("--cycles", type=int, default=10)

    sub = command("tone", run_tone, "amplitude of one frequency over the last whole periods")
    sub.add_argument("--signal", required=True)
    sub.add_argument("--frequency", type=float, required=True, help="in hertz")
    sub.add_argument("--periods", type=int, default=10)

    sub = command("spur", run_spur, "reference spur from the ripple on each control path")
    sub.add_argument("--paths", required=True, help="comma-separated vector names")
    sub.add_argument("--gains", required=True,
                     help="comma-separated output gains of the paths, in hertz per volt")
    sub.add_argument("--frequency", type=float, default=100e6, help="reference frequency in hertz")
    sub.add_argument("--periods", type=int, default=10)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if getattr(args, "cycles", 1) < 1:
            raise MeasureError("cycles must be at least 1")
        time, vectors = read_wrdata(args.file, args.vectors)
        figures = args.handler(args, time, vectors)
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
