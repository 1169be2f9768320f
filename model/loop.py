"""Dual-path charge-pump loop in the phase domain: loop gain, closed loop and a cycle-by-cycle step response.

Phases are times at the detector. The proportional pump drives R_p parallel C_p, the integral pump drives
C_i, and each control voltage moves the oscillator by its own Kv:

    L(s) = [Icp_p Kv_p R_p e^(-s lag_p) / (1 + s R_p C_p) / s + Icp_i Kv_i e^(-s lag_i) / (C_i s^2)] / N
           * e^(-s delay) * H(s)

with H(s) = (1 - e^(-s T)) / (s T) for the detector, which acts once a reference cycle T. With C_p and the
sampling left out, the crossover is K = Icp_p R_p Kv_p / N and the zero K wz = Icp_i Kv_i / (N C_i).

The tune path does not move the frequency at once: after a step of vprop or vint the ring follows some
nanoseconds later and settles over some tens, and each path can carry that lag as the equivalent delay
the blocks bench measures (the first moment of its step response), which is exact at frequencies well
below the inverse of its settling time and so at the loop's crossover.
"""

import math
from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class LoopParams:
    f_ref: float
    n: float
    kv_prop: float
    kv_int: float
    icp_prop: float
    icp_int: float
    r_p: float
    c_p: float
    c_i: float
    delay: float
    reset: float
    lag_prop: float = 0.0
    lag_int: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} is {value}")
            if value < 0:
                raise ValueError(f"{field.name} is negative ({value})")
        for name in ("f_ref", "n"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} is zero")
        if self.icp_int > 0 and self.c_i == 0:
            raise ValueError("the integral pump has no C_i")
        if self.icp_prop * self.kv_prop * self.r_p == 0 and self.icp_int * self.kv_int == 0:
            raise ValueError("neither path has any gain")
        if self.delay + max(self.lag_prop, self.lag_int) >= self.period:
            raise ValueError(f"delay {self.delay:.3g} s and the tune path's lag are not shorter than the "
                             "reference period")
        if self.reset >= self.period / 2:
            raise ValueError(f"reset {self.reset:.3g} s is not shorter than half the reference period")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def crossover(self):
        """K in rad/s: the proportional path's gain with the sampling and C_p left out."""
        return self.icp_prop * self.r_p * self.kv_prop / self.n

    @property
    def zero(self):
        """wz in rad/s, from K wz = Icp_i Kv_i / (N C_i)."""
        return self.icp_int * self.kv_int / (self.n * self.c_i) / self.crossover


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


def open_loop(p, f):
    """Complex loop gain at the frequencies f (Hz)."""
    s = 2j * np.pi * _frequencies(f)
    filter_prop = p.icp_prop * p.kv_prop * p.r_p / (1 + s * p.r_p * p.c_p) / s * np.exp(-s * p.lag_prop)
    filter_int = p.icp_int * p.kv_int / (p.c_i * s**2) * np.exp(-s * p.lag_int) if p.icp_int > 0 else 0
    sampling = (1 - np.exp(-s * p.period)) / (s * p.period)
    return (filter_prop + filter_int) / p.n * np.exp(-s * p.delay) * sampling


def closed_loop(p, f):
    """Reference phase to feedback phase (output phase over N)."""
    gain = open_loop(p, f)
    return gain / (1 + gain)


def error_transfer(p, f):
    """Phase injected at the oscillator to output phase: the loop's high-pass."""
    return 1 / (1 + open_loop(p, f))


def _grid(p):
    """Frequencies from well below the loop's corners to half the reference, 400 a decade."""
    scale = max(p.icp_prop * p.r_p * p.kv_prop / p.n,
                math.sqrt(p.icp_int * p.kv_int / (p.n * p.c_i)) if p.icp_int > 0 else 0.0)
    low = min(scale / (2 * math.pi) / 1e4, p.f_ref / 1e3)
    return np.geomspace(low, p.f_ref / 2, int(400 * math.log10(p.f_ref / 2 / low)) + 1)


def phase_margin(p):
    """Crossover frequency (Hz) of the loop gain and its phase margin in degrees."""
    f = _grid(p)
    gain = open_loop(p, f)
    magnitude = np.abs(gain)
    # the phase starts between -90 and -180 degrees and is followed up the grid past -180
    phase = np.unwrap(np.angle(gain))
    if phase[0] > 0:
        phase -= 2 * np.pi
    above = np.nonzero(magnitude >= 1)[0]
    if not len(above) or above[-1] == len(f) - 1:
        raise ValueError("the loop gain does not cross unity below half the reference frequency")
    low, high = f[above[-1]], f[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(p, [middle])[0]) >= 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    index = above[-1]
    turn = np.angle(open_loop(p, [crossing])[0] / gain[index])
    return crossing, 180 + math.degrees(phase[index] + turn)


def bandwidth_peaking(p):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    _, margin = phase_margin(p)
    if margin <= 0:
        raise ValueError(f"the loop is unstable (phase margin {margin:.1f} degrees)")
    f = _grid(p)
    magnitude = np.abs(closed_loop(p, f))
    half = 1 / math.sqrt(2)
    below = np.nonzero(magnitude < half)[0]
    if not len(below):
        raise ValueError("the closed loop does not fall 3 dB below half the reference frequency")
    low, high = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(p, [middle])[0]) >= half:
            low = middle
        else:
            high = middle
    peak = 20 * math.log10(max(1.0, magnitude.max()))
    return math.sqrt(low * high), peak


def _prop_integral(start, current, width, r, tau, t):
    """Integral over [0, t] of the R_p C_p node's voltage, and its voltage at t, for a current pulse
    over [0, width] starting from `start`."""
    if tau == 0:
        return current * r * min(width, t), (current * r if t < width else 0.0)
    drive = current * r
    pulse = min(width, t)
    area = drive * pulse + (start - drive) * tau * (1 - math.exp(-pulse / tau))
    level = drive + (start - drive) * math.exp(-pulse / tau)
    if t > width:
        area += level * tau * (1 - math.exp(-(t - width) / tau))
        level *= math.exp(-(t - width) / tau)
    return area, level


def _int_integral(start, change, width, t):
    """Integral over [0, t] of C_i's voltage, which ramps by `change` over [0, width]."""
    if t >= width:
        return start * t + change * (t - width / 2)
    return start * t + change * t * t / (2 * width)


def step_response(p, phase_step, cycles, frequency_offset=0.0):
    """Phase error (s) at each reference edge after the reference steps `phase_step` late, and the change
    of vint (V) from its locked value at each edge, before that edge's pump pulse. `frequency_offset` (Hz)
    moves the oscillator from the first edge on, as the proportional path's mean shift does once the
    detector starts and the pumps' mismatch charge reaches R_p; the integral path takes it over.

    Each cycle the pumps deliver a pulse as wide as the phase error (the reset pulse has both pumps on and
    cancels), which charges C_i and R_p C_p exactly; the oscillator integrates Kv_prop vprop + Kv_int vint.
    A feedback edge reflects the oscillator's phase `delay` before it reaches the detector, and the
    frequency follows each control its path's lag later, so the part of a cycle after T - delay - lag
    counts towards the edge after next. A positive error means the reference is late, which the down
    pump answers."""
    if not math.isfinite(phase_step) or not math.isfinite(frequency_offset):
        raise ValueError("the phase step or the frequency offset is not finite")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    period = p.period
    seen_prop = period - p.delay - p.lag_prop
    seen_int = period - p.delay - p.lag_int
    tau = p.r_p * p.c_p
    errors = np.empty(cycles)
    vint = np.empty(cycles)
    phase = 0.0
    carried = 0.0
    vprop = 0.0
    level = 0.0
    for cycle in range(cycles):
        error = phase_step + period * phase
        errors[cycle] = error
        vint[cycle] = level
        width = abs(error)
        if width >= min(seen_prop, seen_int):
            raise ValueError(f"cycle {cycle}: phase error {error:.3g} s slips a cycle")
        sign = -1.0 if error > 0 else 1.0
        change = sign * p.icp_int * width / p.c_i if p.icp_int > 0 else 0.0

        # the part the next edge sees, and the rest
        area_prop, _ = _prop_integral(vprop, sign * p.icp_prop, width, p.r_p, tau, seen_prop)
        whole_prop, vprop = _prop_integral(vprop, sign * p.icp_prop, width, p.r_p, tau, period)
        area_int = _int_integral(level, change, width, seen_int)
        whole_int = _int_integral(level, change, width, period)
        phase += carried + (p.kv_prop * area_prop + p.kv_int * area_int + frequency_offset * period) / p.n
        carried = (p.kv_prop * (whole_prop - area_prop) + p.kv_int * (whole_int - area_int)) / p.n
        level += change
    return {"cycle": np.arange(cycles), "phase_error": errors, "vint": vint}
